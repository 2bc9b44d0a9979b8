import dataclasses
import re
import subprocess
import sys
from pathlib import Path

import pytest

from avtrunc import cli, config, kit, liberty
from avtrunc.characterize import command, probe
from avtrunc.characterize.cells import cell_area, load_cell
from avtrunc.characterize.command import ArcTables, PinCapacitance, Tables
from avtrunc.characterize.grid import interpolate, library_grid, read_grid_entries, read_grids, write_grids
from avtrunc.liberty.axes import driver_grid
from avtrunc.characterize.refine import additions, probes
from avtrunc.characterize.runs import Measured, Transition
from avtrunc.errors import InputError
from avtrunc.liberty.writer import Writer, kit_header, power_unit

CASES = Path(__file__).parent / "cases" / "characterize"

PS = 1e-12
FF = 1e-15


# table reader

SLEWS = [1.0, 2.0, 4.0]
LOADS = [10.0, 20.0, 40.0, 80.0]
TABLE = [[3.0, 5.0, 11.0, 20.0],
         [4.0, 9.0, 13.0, 26.0],
         [7.0, 10.0, 17.0, 31.0]]


def test_interpolate_inside_a_cell():
    # slew 1.25 is u = 0.25 into [1, 2], load 35 is v = 0.75 into [20, 40]
    hand = 0.75 * 0.25 * 5 + 0.25 * 0.25 * 9 + 0.75 * 0.75 * 11 + 0.25 * 0.75 * 13
    assert hand == pytest.approx(10.125)
    assert interpolate(SLEWS, LOADS, TABLE, 1.25, 35.0) == pytest.approx(hand)


def test_interpolate_in_the_last_intervals():
    # slew 3.5 is u = 0.75 into [2, 4], load 50 is v = 0.25 into [40, 80]
    hand = 0.25 * 0.75 * 13 + 0.75 * 0.75 * 17 + 0.25 * 0.25 * 26 + 0.75 * 0.25 * 31
    assert hand == pytest.approx(19.4375)
    assert interpolate(SLEWS, LOADS, TABLE, 3.5, 50.0) == pytest.approx(hand)


def test_interpolate_on_grid_nodes():
    assert interpolate(SLEWS, LOADS, TABLE, 2.0, 40.0) == pytest.approx(13.0)
    assert interpolate(SLEWS, LOADS, TABLE, 4.0, 80.0) == pytest.approx(31.0)


def test_interpolate_refuses_a_table_of_the_wrong_shape():
    with pytest.raises(ValueError):
        interpolate(SLEWS, LOADS, [row[:3] for row in TABLE], 1.5, 15.0)
    with pytest.raises(ValueError):
        interpolate(LOADS, SLEWS, TABLE, 15.0, 1.5)


# refinement

GRID_SLEWS = [10 * PS, 30 * PS, 90 * PS]
GRID_LOADS = [1 * FF, 5 * FF, 20 * FF]
PERCENT = 1.0
FLOOR = 1 * PS


def measured(slews, loads, misses):
    """Grid and probe points of a cell that is linear in slew and load, its rise delay off by misses.

    Every value stays below 25 ps, so the 1 ps floor is the bound and a miss of 1.02 ps is a
    ratio of 1.02.
    """
    found = {}
    for point in [(slew, load) for slew in slews for load in loads] + probes(slews, loads):
        slew, load = point
        base = 5 * PS + 0.05 * slew + 100 * load
        rise = Transition(base + misses.get(point, 0.0), 2 * base, 0.0, True)
        fall = Transition(base / 2, base, 0.0, False)
        found[point] = Measured(rise, fall, 1e-9)
    return found


def middle(axis, index):
    return (axis[index] + axis[index + 1]) / 2


def test_a_slew_midpoint_just_past_the_bound_is_added():
    misses = {(middle(GRID_SLEWS, 0), GRID_LOADS[1]): 1.02 * PS,
              (middle(GRID_SLEWS, 1), GRID_LOADS[0]): 0.98 * PS}
    slews, loads, worst = additions([("arc", measured(GRID_SLEWS, GRID_LOADS, misses))],
                                    GRID_SLEWS, GRID_LOADS, PERCENT, FLOOR)
    assert slews == [middle(GRID_SLEWS, 0)] and loads == []
    assert worst.ratio == pytest.approx(1.02, rel=1e-6)


def test_a_load_midpoint_just_past_the_bound_is_added():
    misses = {(GRID_SLEWS[1], middle(GRID_LOADS, 0)): 0.98 * PS,
              (GRID_SLEWS[2], middle(GRID_LOADS, 1)): 1.02 * PS}
    slews, loads, worst = additions([("arc", measured(GRID_SLEWS, GRID_LOADS, misses))],
                                    GRID_SLEWS, GRID_LOADS, PERCENT, FLOOR)
    assert slews == [] and loads == [middle(GRID_LOADS, 1)]
    assert worst.ratio == pytest.approx(1.02, rel=1e-6)


@pytest.mark.parametrize("slew_miss, load_miss, added", [(0.6, 0.4, "slew"), (0.4, 0.6, "load")])
def test_a_centre_miss_adds_the_axis_that_misses_more(slew_miss, load_miss, added):
    slews, loads = GRID_SLEWS[:2], GRID_LOADS[:2]
    centre = (middle(slews, 0), middle(loads, 0))
    misses = {centre: 1.5 * PS,
              (centre[0], loads[0]): slew_miss * PS,
              (slews[0], centre[1]): load_miss * PS}
    more_slews, more_loads, worst = additions([("arc", measured(slews, loads, misses))], slews, loads, PERCENT, FLOOR)
    if added == "slew":
        assert more_slews == [centre[0]] and more_loads == []
    else:
        assert more_slews == [] and more_loads == [centre[1]]
    assert worst.ratio == pytest.approx(1.5, rel=1e-6)


@pytest.mark.parametrize("slew_miss, load_miss, where", [(1.3, 1.6, "0.09 ns, 0.0125 pF"),
                                                         (1.6, 1.3, "0.02 ns, 0.005 pF")])
def test_the_worst_miss_is_the_largest(slew_miss, load_miss, where):
    misses = {(middle(GRID_SLEWS, 0), GRID_LOADS[1]): slew_miss * PS,
              (GRID_SLEWS[2], middle(GRID_LOADS, 1)): load_miss * PS}
    slews, loads, worst = additions([("arc", measured(GRID_SLEWS, GRID_LOADS, misses))],
                                    GRID_SLEWS, GRID_LOADS, PERCENT, FLOOR)
    assert slews == [middle(GRID_SLEWS, 0)] and loads == [middle(GRID_LOADS, 1)]
    assert worst.ratio == pytest.approx(1.6, rel=1e-6)
    assert f"arc rise delay at {where}" in worst.where


# grids file

def test_a_missing_grids_file_is_empty(tmp_path):
    assert read_grids(tmp_path / "nokit_grids.toml") == {}


ENTRY = '[[grid]]\ncell = "sg13g2_inv_1"\npin = "A"\nwhen = ""\ncorner = "tt_1p20V_25C"\nrun = "a test run"\n'


@pytest.mark.parametrize("text, line", [
    ("# grids\n" + ENTRY + "slew_ns = = [0.1, 0.5]\nload_pf = [0.01, 0.1]\n", None),
    ("# grids\n" + ENTRY + "slew_ns = [0.1, 0.5]\nload_pf = [0.01, 0.1]\nwindow = 2.0\n", 2),
    ("# grids\n" + ENTRY + "slew_ns = [0.5, 0.1]\nload_pf = [0.01, 0.1]\n", 2),
    ("# grids\n" + ENTRY + "slew_ns = [0.1, 0.5]\nload_pf = [0.01]\n", 2),
    ("# grids\n" + ENTRY + "slew_ns = [0.1, 0.5]\nload_pf = [-0.01, 0.1]\n", 2),
    ("# grids\n" + ENTRY + "slew_ns = [0.1, inf]\nload_pf = [0.01, 0.1]\n", 2),
    ("# grids\n" + ENTRY + "slew_ns = [0.1, 0.5]\nload_pf = [0.01, 0.1]\n\n" + ENTRY
     + "slew_ns = [0.1, 0.6]\nload_pf = [0.01, 0.1]\n", 11),
    ("# grids\n" + ENTRY.replace('run = "a test run"\n', "") + "slew_ns = [0.1, 0.5]\nload_pf = [0.01, 0.1]\n", 2),
    ("# grids\n" + ENTRY.replace('"a test run"', "3") + "slew_ns = [0.1, 0.5]\nload_pf = [0.01, 0.1]\n", 2),
    ("# grids\n[sg13g2_inv_1]\nslew_ns = [0.1, 0.5]\nload_pf = [0.01, 0.1]\n", None),
], ids=["garbled", "extra_key", "falling", "one_point", "negative", "infinite", "twice", "no_run", "run_number",
        "old_form"])
def test_a_bad_grids_file_names_the_file(tmp_path, text, line):
    path = tmp_path / "grids.toml"
    path.write_text(text)
    with pytest.raises(InputError) as error:
        read_grids(path)
    assert error.value.path == str(path)
    assert error.value.line == line


def test_grids_round_trip(tmp_path):
    grids = {("sg13g2_inv_1", "A", "", "tt_1p20V_25C"): ([0.05e-9, 0.2e-9, 1.5e-9], [0.002e-12, 0.01e-12, 0.6e-12]),
             ("sg13g2_nand3_1", "B", "A&C", "ss_0p675V_125C"): ([0.05e-9, 40e-9],
                                                                [0.003e-12, 0.05e-12, 0.4e-12, 1.5e-12])}
    path = tmp_path / "grids.toml"
    keys = sorted(grids)
    write_grids(path, grids, {keys[0]: "a first test run", keys[1]: "a second test run"})
    assert path.read_text().splitlines()[0].startswith("# Generated by avtrunc characterize")
    found = read_grids(path)
    assert sorted(found) == sorted(grids)
    assert {key: run for key, (_, run) in read_grid_entries(path).items()} == \
        {keys[0]: "a first test run", keys[1]: "a second test run"}
    for key, (slews, loads) in grids.items():
        assert found[key][0] == pytest.approx(slews, rel=1e-12)
        assert found[key][1] == pytest.approx(loads, rel=1e-12)


def test_an_arc_without_a_refined_grid_takes_the_proof_grid(tmp_path):
    cfg = config.load()
    corner = cfg.corner("tt_1p20V_25C")
    arc = load_cell("sg13g2_inv_1", folder=tmp_path).arcs()[0]
    refined = ([0.05e-9, 0.2e-9], [0.002e-12, 0.6e-12])
    assert library_grid(cfg, arc, corner, {("sg13g2_inv_1", "A", "", "tt_1p20V_25C"): refined}) == refined
    assert library_grid(cfg, arc, corner, {("sg13g2_inv_1", "A", "", "ss_1p08V_125C"): refined}) == \
        tuple(driver_grid(cfg, "sg13g2_inv_1", corner))


# side states

@pytest.fixture
def nand3(tmp_path):
    return load_cell("sg13g2_nand3_1", folder=tmp_path)


def test_nand3_has_one_arc_for_each_input(nand3):
    found = [(arc.pin, arc.side, arc.sense) for arc in nand3.arcs()]
    assert found == [("A", (("B", 1), ("C", 1)), "negative_unate"),
                     ("B", (("A", 1), ("C", 1)), "negative_unate"),
                     ("C", (("A", 1), ("B", 1)), "negative_unate")]


@pytest.mark.parametrize("side", [{"B": 1, "C": 0}, {"B": 1, "D": 1}, {"B": 2, "C": 1}, {"B": 1}],
                         ids=["blocking", "wrong_pin", "level_2", "missing_pin"])
def test_a_bad_side_state_is_refused(nand3, side):
    with pytest.raises(InputError) as error:
        nand3.arc("A", side)
    assert error.value.path == str(nand3.netlist)


def test_the_nand3_arc_under_its_side_state(nand3):
    arc = nand3.arc("A", {"C": 1, "B": 1})
    assert arc.side == (("B", 1), ("C", 1)) and arc.inverting and arc.when == "B&C"


# command input

@pytest.fixture
def no_runs(monkeypatch):
    def refuse(*words, **options):
        pytest.fail("the command started ngspice runs")

    monkeypatch.setattr(command, "Runs", refuse)


def characterize(capsys, tmp_path, *words):
    code = cli.main(["characterize", *words, "--out", str(tmp_path / "liberty"), "--cells-dir", str(tmp_path / "cells"),
                     "--dir", str(tmp_path / "run"), "--cache", str(tmp_path / "cache")])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def assert_stopped(code, out, err, tmp_path, exit_code=1):
    assert code == exit_code and out == ""
    assert err.startswith("avtrunc characterize: ") and len(err.strip().splitlines()) == 1
    assert not (tmp_path / "liberty").exists() and not (tmp_path / "run").exists()


def test_an_unknown_corner(capsys, tmp_path, no_runs):
    code, out, err = characterize(capsys, tmp_path, "--corner", "nokit_corner")
    assert_stopped(code, out, err, tmp_path)
    assert f"{config.DEFAULT}: no corner named 'nokit_corner'" in err


def test_a_cell_the_kit_lacks(capsys, tmp_path, no_runs):
    code, out, err = characterize(capsys, tmp_path, "--corner", "tt_1p20V_25C", "--cell", "nokit_inv_1")
    assert_stopped(code, out, err, tmp_path)
    assert "sg13g2_stdcell.spice: no subcircuit named nokit_inv_1" in err


def test_a_missing_kit_netlist(capsys, tmp_path, no_runs, monkeypatch):
    monkeypatch.setattr(kit, "STDCELL_SPICE", "libs.ref/nokit/spice/nokit.spice")
    code, out, err = characterize(capsys, tmp_path, "--corner", "tt_1p20V_25C", "--cell", "sg13g2_inv_1")
    assert_stopped(code, out, err, tmp_path)
    assert "nokit.spice: the kit ihp-sg13g2 has no such file" in err


def test_a_cell_with_no_function(capsys, tmp_path, no_runs, monkeypatch):
    path = CASES / "no_function.lib"
    monkeypatch.setattr(kit, "TYPICAL_LIBERTY", str(path))
    line = path.read_text().splitlines().index("    pin (Y) {") + 1
    code, out, err = characterize(capsys, tmp_path, "--corner", "tt_1p20V_25C", "--cell", "sg13g2_inv_1")
    assert_stopped(code, out, err, tmp_path)
    assert f"{path}:{line}: cell sg13g2_inv_1 pin Y has no function" in err


@pytest.mark.parametrize("words", [["--corner", "tt_1p20V_25C", "--refine"], ["--corner", "tt_1p20V_25C", "--probe"],
                                   ["--refine", "--probe"], []],
                         ids=["corner and refine", "corner and probe", "refine and probe", "none"])
def test_one_of_corner_refine_and_probe(capsys, tmp_path, no_runs, words):
    code, out, err = characterize(capsys, tmp_path, *words)
    assert_stopped(code, out, err, tmp_path, exit_code=2)
    assert "give one of --corner, --refine and --probe" in err


def test_the_probe_alone_needs_a_refined_grid(tmp_path, no_runs):
    # the final probe alone runs on the grids file, so an arc without a grid there is an error
    cfg = config.load()
    cell = load_cell("sg13g2_inv_1", tmp_path / "cells")
    grids = {key: axes for key, axes in read_grids(cfg.library["grids"]).items()
             if not (key[0] == "sg13g2_inv_1" and key[3] == "ss_1p08V_125C")}
    args = command.arguments(["--probe", "--dir", str(tmp_path / "run"), "--cache", str(tmp_path / "cache")])
    with pytest.raises(InputError, match=r"library_grids.toml: no grid for sg13g2_inv_1 A ss_1p08V_125C"):
        command.probe_grids(cfg, [cell], args, None, grids)


def test_the_probe_alone_replaces_the_results_of_the_named_cells_only(tmp_path, monkeypatch):
    cfg = config.load()
    path = tmp_path / "probe.toml"
    old = [probe.Result("sg13g2_inv_1", "A", "", "tt_1p20V_25C", "cell_rise", 0.40, (0.1, 0.2), (0.001, 0.002),
                        10.0, 10.1),
           probe.Result("sg13g2_buf_8", "A", "", "tt_1p20V_25C", "cell_rise", 0.30, (0.1, 0.2), (0.001, 0.002),
                        20.0, 20.1)]
    probe.write_results(path, old, "the first run")
    monkeypatch.setitem(cfg.library, "probe", str(path))
    new = [dataclasses.replace(old[0], ratio=0.45)]
    command.merge_probe(cfg, ["sg13g2_inv_1"], new, "the second run")

    runs = {}
    found = {(result.cell, result.ratio) for result in probe.read_results(path, runs)}
    assert found == {("sg13g2_inv_1", 0.45), ("sg13g2_buf_8", 0.30)}
    assert runs == {("sg13g2_inv_1", "tt_1p20V_25C"): "the second run",
                    ("sg13g2_buf_8", "tt_1p20V_25C"): "the first run"}


def test_an_unknown_corner_from_a_shell_prints_no_traceback(tmp_path):
    done = subprocess.run([sys.executable, "-m", "avtrunc", "characterize", "--corner", "nokit_corner",
                           "--out", str(tmp_path / "liberty"), "--dir", str(tmp_path / "run")],
                          capture_output=True, text=True)
    assert done.returncode == 1 and "Traceback" not in done.stderr
    assert done.stderr.startswith("avtrunc characterize: ") and len(done.stderr.strip().splitlines()) == 1
    assert not (tmp_path / "liberty").exists()


# writer

# 2x3 tables, rows by slew and columns by load
SLEWS_OF_TABLE = [20 * PS, 100 * PS]
LOADS_OF_TABLE = [1 * FF, 4 * FF, 16 * FF]
RISE_DELAY = [[18.0, 25.0, 51.0], [43.0, 52.0, 88.0]]
RISE_SLEW = [[14.0, 31.0, 97.0], [22.0, 38.0, 104.0]]
FALL_DELAY = [[11.0, 16.0, 35.0], [27.0, 33.0, 57.0]]
FALL_SLEW = [[9.0, 21.0, 66.0], [17.0, 28.0, 73.0]]
RISE_ENERGY = [[1.1, 1.3, 1.9], [1.6, 1.7, 2.4]]
FALL_ENERGY = [[0.8, 0.9, 1.4], [1.2, 1.5, 2.0]]


def table_values(text, cell, group):
    """Rows of the first group table of a cell in our written Liberty."""
    start = text.index(f"cell ({cell})")
    body = text[text.index(f"{group} (", start):]
    body = body[body.index("values ("):]
    body = body[:body.index(");")]
    return [[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]*)"', body)]


@pytest.fixture
def written(tmp_path):
    cell = load_cell("sg13g2_inv_1", folder=tmp_path / "cells")
    (arc,) = cell.arcs()
    points = {}
    for i, slew in enumerate(SLEWS_OF_TABLE):
        for j, load in enumerate(LOADS_OF_TABLE):
            rise = Transition(RISE_DELAY[i][j] * PS, RISE_SLEW[i][j] * PS, RISE_ENERGY[i][j] * 1e-15, True)
            fall = Transition(FALL_DELAY[i][j] * PS, FALL_SLEW[i][j] * PS, FALL_ENERGY[i][j] * 1e-15, False)
            points[slew, load] = Measured(rise, fall, 1e-9)
    tables = Tables(cell, [ArcTables(arc, SLEWS_OF_TABLE, LOADS_OF_TABLE, points)], {"A": PinCapacitance(2.0 * FF, 2.4 * FF, 2.2 * FF)},
                    {(0,): 3.5 * PS, (1,): 7.25 * PS})
    header = liberty.read_header()
    writer = Writer("avtrunc_test", config.load().corner("tt_1p20V_25C"), "writer test", kit_header(),
                    (header.time, header.capacitance, header.voltage))
    path = tmp_path / "avtrunc_test.lib"
    path.write_text(writer.text([tables], "Generated by the writer test"))
    return path


def test_written_cell_and_pins(written):
    library = liberty.read_library(written)
    assert list(library.cells) == ["sg13g2_inv_1"]
    pins = library.cells["sg13g2_inv_1"].pins
    assert {name: pin.direction for name, pin in pins.items()} == {"A": "input", "Y": "output"}
    assert pins["Y"].function == "!(A)"
    assert library.function("sg13g2_inv_1", "Y").evaluate({"A": 0}) == 1
    assert pins["A"].capacitance == pytest.approx(2.2 * FF, rel=1e-6)


def test_written_leakage_in_the_kit_power_unit(written):
    text = written.read_text()
    unit = power_unit(*kit_header())
    assert unit == pytest.approx(1e-12)
    value = re.search(r'when : "A";\s*value : ([^;]+);', text).group(1)
    assert float(value) * unit == pytest.approx(7.25 * PS, rel=1e-6)


def test_written_delay_rows_are_slews(written):
    text = written.read_text()
    assert liberty.index_grid("sg13g2_inv_1", written) == (pytest.approx(SLEWS_OF_TABLE), pytest.approx(LOADS_OF_TABLE))
    rows = table_values(text, "sg13g2_inv_1", "cell_rise")
    assert len(rows) == 2 and all(len(row) == 3 for row in rows)
    # slew 100 ps, load 1 fF; swapped rows and columns would give 25 ps here
    assert rows[1][0] * 1e-9 == pytest.approx(43.0 * PS, rel=1e-6)
    assert rows[0][2] * 1e-9 == pytest.approx(51.0 * PS, rel=1e-6)


def test_written_templates_name_their_slew_axis(written):
    text = written.read_text()
    assert re.search(r"lu_table_template \(delay_sg13g2_inv_1_0\) \{\s*variable_1 : input_net_transition;", text)
    assert re.search(r"power_lut_template \(energy_sg13g2_inv_1_0\) \{\s*variable_1 : input_transition_time;", text)


def test_written_header_is_the_kit_header(written):
    assert written.read_text().splitlines()[0] == "/* Generated by the writer test */"
    ours = liberty.read_header(written)
    theirs = liberty.read_header()
    assert dataclasses.replace(ours, path=theirs.path) == theirs


# area

def test_inverter_area_from_the_kit_lef():
    assert cell_area("sg13g2_inv_1") == pytest.approx(1.44 * 3.78, rel=1e-9)


def test_a_garbled_size_line(tmp_path):
    lef = tmp_path / "cells.lef"
    lef.write_text("MACRO sg13g2_inv_1\n  CLASS CORE ;\n  SIZE 1.44 BY ;\nEND sg13g2_inv_1\n")
    with pytest.raises(InputError) as error:
        cell_area("sg13g2_inv_1", lef)
    assert (error.value.path, error.value.line) == (str(lef), 3)


def test_an_unknown_macro():
    with pytest.raises(InputError, match="no macro named nokit_inv_1"):
        cell_area("nokit_inv_1")


def test_a_function_that_differs_from_the_kit_verilog(capsys, tmp_path, no_runs, monkeypatch):
    # the inverter written as a buffer: the kit's Verilog model gives !A
    wrong = tmp_path / "buffer_inv.lib"
    text = (CASES / "no_function.lib").read_text()
    wrong.write_text(text.replace('      direction : output;\n', '      direction : output;\n      function : "A";\n'))
    monkeypatch.setattr(kit, "TYPICAL_LIBERTY", str(wrong))
    line = wrong.read_text().splitlines().index('      function : "A";') + 1
    code, out, err = characterize(capsys, tmp_path, "--corner", "tt_1p20V_25C", "--cell", "sg13g2_inv_1")
    assert_stopped(code, out, err, tmp_path)
    assert f"{wrong}:{line}: sg13g2_inv_1 function \"A\" differs from the kit's Verilog model at A=0" in err
