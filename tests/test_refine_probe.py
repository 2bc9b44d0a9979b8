"""Refinement to its count limits, the final probe, its results file, and the cells it leaves out."""

import math
import re
from pathlib import Path

import pytest

from avtrunc import config
from avtrunc.characterize import command, probe
from avtrunc.characterize.cells import Arc
from avtrunc.characterize.grid import read_grids
from avtrunc.characterize.refine import additions, final_probe, probes, refine_grids
from avtrunc.characterize.runs import Measured, Transition
from avtrunc.errors import InputError
from avtrunc.liberty.axes import driver_grid
from avtrunc.liberty.library import read_library

PS, FF, NS = 1e-12, 1e-15, 1e-9
FLOOR = 1 * PS
PERCENT = 1.0
ROOT = Path(__file__).resolve().parent.parent


def flat(points, value):
    """Measured at points: a rise delay of value(slew, load), other tables at zero."""
    zero = 0.0
    return {point: Measured(Transition(value(*point), zero, zero, True), Transition(zero, zero, zero, False), 1e-9)
            for point in points}


# the refinement bound at exactly 1 (a fault draw turned "ratio > 1" into ">= 1")

@pytest.mark.parametrize("where", ["slew midpoint", "cell centre"])
@pytest.mark.parametrize("miss, added", [(1.0, False), (1.0001, True)])
def test_a_probe_at_exactly_the_bound_adds_nothing(miss, added, where):
    slews, loads = [10 * PS, 30 * PS], [1 * FF, 5 * FF]
    point = (20 * PS, loads[0]) if where == "slew midpoint" else probe.centres(slews, loads)[0]
    points = [(s, c) for s in slews for c in loads] + probes(slews, loads)
    # every table is zero, so the interpolated value is exactly 0 and the ratio is miss exactly
    measured = flat(points, lambda s, c: FLOOR * miss if (s, c) == point else 0.0)
    more_slews, more_loads, worst = additions([("arc", measured)], slews, loads, PERCENT, FLOOR)
    assert worst is None if not added else worst.ratio == pytest.approx(miss)
    # a centre whose edges do not miss adds its slew interval
    assert more_slews == ([point[0]] if added else []) and more_loads == []


# refinement that never settles

STEP = 25.123 * PS      # a step in the slew axis: no grid point ever lands on it


def stepped(slew, load):
    return 10 * PS if slew >= STEP else 0.0


def fake_measure(calls):
    def measure(grids, extra):
        calls.append(sorted(grids))
        found = {}
        for key, (slews, loads) in grids.items():
            points = [(s, c) for s in slews for c in loads] + extra(slews, loads)
            found[key] = [(ARC, flat(points, stepped))]
        return found
    return measure


KEY = ("made_up_cell", "A", "", "made_up_corner")
ARC = Arc("made_up_cell", "A", "Y", (), "negative_unate")


def test_refinement_stops_at_its_pass_limit():
    calls = []
    refined = refine_grids({KEY: ([10 * PS, 40 * PS], [1 * FF, 5 * FF])}, fake_measure(calls), 3, 40,
                           PERCENT, FLOOR, say=lambda text: None)
    assert refined.passes == 3 and len(calls) == 3
    assert len(refined.grids[KEY][0]) == 5            # one midpoint a pass
    assert "pass 3 added were not probed again" in refined.why[KEY]
    assert refined.left[KEY].ratio > 1


def test_refinement_stops_at_its_point_limit():
    calls = []
    refined = refine_grids({KEY: ([10 * PS, 40 * PS], [1 * FF, 5 * FF])}, fake_measure(calls), 10, 4,
                           PERCENT, FLOOR, say=lambda text: None)
    assert len(refined.grids[KEY][0]) == 4            # the pass that would make 5 stops it
    assert refined.passes == 3
    assert "past 4 points on an axis" in refined.why[KEY]


def test_a_grid_that_settles_stops_early():
    calls = []

    def linear(grids, extra):
        return {key: [(ARC, flat([(s, c) for s in slews for c in loads] + extra(slews, loads),
                                 lambda s, c: s + 1e3 * c))]
                for key, (slews, loads) in grids.items()}

    refined = refine_grids({KEY: ([10 * PS, 40 * PS], [1 * FF, 5 * FF])}, linear, 5, 40, PERCENT, FLOOR,
                           say=lambda text: None)
    assert refined.passes == 1 and refined.why == {} and refined.left == {}


def test_an_arc_that_never_settles_is_left_out_with_its_pending_row():
    refined = refine_grids({KEY: ([10 * PS, 40 * PS], [1 * FF, 5 * FF])}, fake_measure([]), 2, 40,
                           PERCENT, FLOOR, say=lambda text: None)
    results = final_probe(refined.grids, fake_measure([]), lambda key: key[3], 5.0, 2 * PS)
    assert {result.table for result in results} == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
    out = probe.left_out(results, ["made_up_cell"], "made_up_corner")
    worst = out["made_up_cell"]
    # the step of 10 ps sits inside one grid cell: its centre is 5 ps off the table, 2.5 of 2 ps
    assert worst.table == "cell_rise" and worst.ratio == pytest.approx(2.5)
    assert worst.slew_ns[0] * NS < STEP < worst.slew_ns[1] * NS
    row = probe.pending_row(worst)
    assert row.startswith("drivers:liberty:made_up_cell/made_up_corner/present  ")
    assert "2.50 of the 5 % or 2 ps allowance" in row and "cell_rise" in row


# the worst cell of a table and the worst result of a cell

@pytest.mark.parametrize("first, second", [(3 * PS, 1.5 * PS), (1.5 * PS, 3 * PS)])
def test_the_worst_grid_cell_is_the_largest_in_either_order(first, second):
    slews, loads = [10 * PS, 30 * PS, 90 * PS], [1 * FF, 5 * FF]
    centres = probe.centres(slews, loads)
    misses = {centres[0]: first, centres[1]: second}
    points = [(s, c) for s in slews for c in loads] + centres
    measured = flat(points, lambda s, c: misses.get((s, c), 0.0))
    [rise, *_] = probe.worst_cells(ARC, "made_up_corner", measured, slews, loads, 5.0, 2 * PS)
    assert rise.table == "cell_rise"
    assert rise.ratio == pytest.approx(1.5)
    assert rise.slew_ns == ((10e-3, 30e-3) if first > second else (30e-3, 90e-3))


def result(cell="sg13g2_inv_1", corner="tt_1p20V_25C", table="cell_rise", ratio=0.5, pin="A"):
    return probe.Result(cell, pin, "", corner, table, ratio, (0.1, 0.2), (0.001, 0.002), 10.0, 10.5)


@pytest.mark.parametrize("ratios", [(0.7, 0.9), (0.9, 0.7)])
def test_the_worst_result_of_a_cell_in_either_order(ratios):
    results = [result(table="cell_rise", ratio=ratios[0]), result(table="cell_fall", ratio=ratios[1])]
    worst = probe.worst_of(results, "sg13g2_inv_1", "tt_1p20V_25C")
    assert worst.ratio == 0.9
    assert worst.table == ("cell_fall" if ratios == (0.7, 0.9) else "cell_rise")


# the results file

def test_results_read_back_and_a_ratio_of_exactly_1_passes(tmp_path):
    path = tmp_path / "probe.toml"
    probe.write_results(path, [result(ratio=1.0), result(cell="sg13g2_nand3_1", ratio=1.0001)], "a test run")
    assert path.read_text().startswith("# Generated by avtrunc characterize --refine;")
    runs = {}
    found = probe.read_results(path, runs)
    assert runs == {("sg13g2_inv_1", "tt_1p20V_25C"): "a test run", ("sg13g2_nand3_1", "tt_1p20V_25C"): "a test run"}
    assert probe.left_out(found, ["sg13g2_inv_1"], "tt_1p20V_25C") == {}
    assert list(probe.left_out(found, ["sg13g2_inv_1", "sg13g2_nand3_1"], "tt_1p20V_25C")) == ["sg13g2_nand3_1"]


def test_a_missing_results_file_fails(tmp_path):
    with pytest.raises(InputError, match="cannot read the final probe's results"):
        probe.read_results(tmp_path / "none.toml")


@pytest.mark.parametrize("old, new, needle", [
    ("ratio = 0.5000", "ratio = half", "not valid TOML"),
    ("ratio = 0.5000", "ratio = -0.5", "ratio must be a number of 0 or more"),
    ('table = "cell_rise"', 'table = "cell_up"', "unknown table"),
    ("slew_ns = [0.1, 0.2]", "slew_ns = [0.2, 0.1]", "two positive values in rising order"),
    ("table_ps = 10.000\n", "", "gives exactly"),
])
def test_a_garbled_results_file_fails_at_its_line(tmp_path, old, new, needle):
    path = tmp_path / "probe.toml"
    probe.write_results(path, [result()], "a test run")
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(InputError) as caught:
        probe.read_results(path)
    assert needle in str(caught.value) and str(caught.value).startswith(f"{path}:")
    if needle != "not valid TOML":
        assert ":8:" in str(caught.value)        # the [[probe]] line of the entry


def test_a_result_given_twice_fails(tmp_path):
    path = tmp_path / "probe.toml"
    probe.write_results(path, [result()], "a test run")
    path.write_text(path.read_text() + "\n" + path.read_text().split("\n\n", 1)[1])
    with pytest.raises(InputError, match="a second result for sg13g2_inv_1 A tt_1p20V_25C cell_rise"):
        probe.read_results(path)


def test_a_cell_the_file_does_not_hold_fails(tmp_path):
    with pytest.raises(InputError, match="no final-probe result for sg13g2_buf_8 at tt_1p20V_25C"):
        probe.left_out([result()], ["sg13g2_inv_1", "sg13g2_buf_8"], "tt_1p20V_25C")
    with pytest.raises(InputError, match="no final-probe result for sg13g2_inv_1 at ss_1p08V_125C"):
        probe.worst_of([result()], "sg13g2_inv_1", "ss_1p08V_125C")


# the pending rows that make library keeps

def test_the_pending_rows_of_characterised_cells_are_replaced(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# a comment\n"
                    "unbuilt:x:y  not built\n"
                    "drivers:liberty:sg13g2_nand3_1/tt_1p20V_25C/present  old figure 3.1\n"
                    "drivers:liberty:sg13g2_xnor2_1/tt_1p20V_25C/present  not characterised yet\n"
                    "drivers:liberty:sg13g2_inv_1/ss_1p08V_125C/present  old figure 1.2\n"
                    "excluded:pi:a:b:c  1.5\n")
    row = probe.pending_row(result(cell="sg13g2_nand3_1", corner="ss_1p08V_125C", ratio=1.2))
    command.keep_rows(path, ["sg13g2_inv_1", "sg13g2_nand3_1"], ["tt_1p20V_25C", "ss_1p08V_125C"], [row])
    assert path.read_text().splitlines() == [
        "# a comment", "unbuilt:x:y  not built", row,
        "drivers:liberty:sg13g2_xnor2_1/tt_1p20V_25C/present  not characterised yet",
        "excluded:pi:a:b:c  1.5"]


def test_a_listed_cell_is_left_out_beside_those_the_final_probe_leaves_out(monkeypatch):
    cfg = config.load()
    corner = cfg.corner("tt_1p20V_25C")
    monkeypatch.setitem(cfg.library, "left_out", {("sg13g2_buf_8", "tt_1p20V_25C"): "made-up miss, 3.1 ps"})
    results = [result(), result(cell="sg13g2_buf_8"), result(cell="sg13g2_nand3_1", ratio=1.2)]
    kept, out, listed = command.kept_cells(cfg, ["sg13g2_inv_1", "sg13g2_buf_8", "sg13g2_nand3_1"], corner, results)
    assert kept == ["sg13g2_inv_1"]
    assert list(out) == ["sg13g2_nand3_1"] and listed == {"sg13g2_buf_8": "made-up miss, 3.1 ps"}
    rows = command.left_rows(cfg, ["sg13g2_inv_1", "sg13g2_buf_8", "sg13g2_nand3_1"], "tt_1p20V_25C", results)
    assert [(cell, worst is None) for cell, _, worst in rows] == [("sg13g2_buf_8", True), ("sg13g2_nand3_1", False)]
    assert rows[0][1] == "drivers:liberty:sg13g2_buf_8/tt_1p20V_25C/present  made-up miss, 3.1 ps" + command.PATHS_TOO
    assert rows[1][1] == probe.pending_row(out["sg13g2_nand3_1"]) + command.PATHS_TOO
    # a cell that both leave out keeps the final probe's row, with the listed reason added
    monkeypatch.setitem(cfg.library, "left_out", {("sg13g2_nand3_1", "tt_1p20V_25C"): "made-up miss, 4.2 ps"})
    rows = command.left_rows(cfg, ["sg13g2_inv_1", "sg13g2_nand3_1"], "tt_1p20V_25C", results)
    assert [row for _, row, _ in rows] == [probe.pending_row(out["sg13g2_nand3_1"]) + "; also made-up miss, 4.2 ps"
                                           + command.PATHS_TOO]
    # at another corner the entry leaves nothing out
    other = [result(corner="ss_1p08V_125C"), result(cell="sg13g2_buf_8", corner="ss_1p08V_125C")]
    assert command.kept_cells(cfg, ["sg13g2_inv_1", "sg13g2_buf_8"], cfg.corner("ss_1p08V_125C"), other)[0] == \
        ["sg13g2_inv_1", "sg13g2_buf_8"]


def test_a_missing_pending_list_fails(tmp_path):
    with pytest.raises(InputError, match="cannot read the pending list"):
        command.keep_rows(tmp_path / "none", ["sg13g2_inv_1"], ["tt_1p20V_25C"], [])


# the committed files

def committed():
    cfg = config.load()
    return cfg, probe.read_results(ROOT / cfg.library["probe"])


def test_every_written_cell_has_a_final_probe_result_within_the_allowance():
    cfg, results = committed()
    for corner in cfg.corners:
        written = read_library(ROOT / "liberty" / f"avtrunc_sg13g2_{corner.name}.lib").cells
        for cell in written:
            assert probe.worst_of(results, cell, corner.name).ratio <= 1.0, (cell, corner.name)


def test_the_written_cells_are_those_the_final_probe_keeps():
    cfg, results = committed()
    for corner in cfg.corners:
        written = set(read_library(ROOT / "liberty" / f"avtrunc_sg13g2_{corner.name}.lib").cells)
        kept = set(cfg.library["cells"]) - set(probe.left_out(results, cfg.library["cells"], corner.name))
        kept -= {cell for cell, at in cfg.library["left_out"] if at == corner.name}
        assert written & set(cfg.library["cells"]) == kept, corner.name
        assert cfg.receiver.cell in kept


def test_the_ci_sample_leaves_out_what_the_final_probe_leaves_out():
    cfg, results = committed()
    for corner in cfg.corners:
        cells = command.sample_cells(cfg, corner, results)
        listed = cfg.library["sample"][corner.name]
        out = set(probe.left_out(results, listed, corner.name))
        out |= {cell for cell, at in cfg.library["left_out"] if at == corner.name}
        assert cells == [cell for cell in listed if cell not in out]
        assert cfg.receiver.cell in cells
    # nand3_1 is sampled at the slow low-supply corner only
    assert [corner.name for corner in cfg.corners if "sg13g2_nand3_1" in cfg.library["sample"][corner.name]] \
        == ["ss_0p675V_125C"]


def test_the_committed_grids_and_results_cover_the_same_arcs():
    cfg, results = committed()
    grids = read_grids(cfg.library["grids"])
    # the side states of a pin that has several share the grid whose when is empty, and the pin's
    # arc without when has its own results under that empty when
    whens = {}
    for r in results:
        whens.setdefault((r.cell, r.pin, r.corner), set()).add(r.when)
    held = set()
    for (cell, pin, corner), found in whens.items():
        assert len(found) == 1 or "" in found, (cell, pin, corner, found)
        held.add((cell, pin, found.pop() if len(found) == 1 else "", corner))
    assert held == set(grids)
    assert all(math.isfinite(r.ratio) for r in results)


def test_max_transition_and_max_capacitance_are_each_corner_s_last_indices():
    cfg = config.load()
    for corner in cfg.corners:
        text = (ROOT / "liberty" / f"avtrunc_sg13g2_{corner.name}.lib").read_text()
        cells = re.split(r"^  cell \(", text, flags=re.M)[1:]
        assert cells
        for block in cells:
            name = block.split(")", 1)[0]
            slews, loads = driver_grid(cfg, name, corner)
            pins = re.findall(r"^    pin \((\w+)\) \{(.*?)^    \}", block, flags=re.M | re.S)
            inputs = [body for _, body in pins if "direction : input" in body]
            outputs = [body for _, body in pins if "direction : output" in body]
            assert inputs and outputs, name
            for body in inputs:
                assert float(re.search(r"max_transition : ([\d.e+-]+);", body).group(1)) == \
                    pytest.approx(slews[-1] / 1e-9, rel=1e-6), (name, corner.name)
            for body in outputs:
                assert float(re.search(r"max_capacitance : ([\d.e+-]+);", body).group(1)) == \
                    pytest.approx(loads[-1] / 1e-12, rel=1e-6), (name, corner.name)
