import tomllib
from pathlib import Path

import pytest

from avtrunc import cli, config, kit, liberty
from avtrunc.characterize import settled
from avtrunc.characterize.cells import load_cell
from avtrunc.characterize.command import header_thresholds
from avtrunc.errors import InputError
from avtrunc.liberty.library import read_timing
from avtrunc.spice.measure import Edge
from proving import batch_meas

CASES = Path(__file__).parent / "cases" / "settled"
TABLES = CASES / "tables.lib"
XNOR = CASES / "xnor2_1_tt_0p75V_25C.lib"
CORNER = "tt_0p75V_25C"
ROOT = Path(__file__).resolve().parent.parent

# agreement of the probe with batch ngspice, relative
TOLERANCE = 0.005


def line_number(path, needle):
    return next(n for n, text in enumerate(Path(path).read_text().splitlines(), 1) if needle in text)


def edited(tmp_path, old, new, source=TABLES):
    text = source.read_text()
    assert old in text
    path = tmp_path / source.name
    path.write_text(text.replace(old, new, 1))
    return path


# timing tables

def test_tables_read_in_si():
    timings = read_timing(TABLES)
    (group,) = timings.cells["made_up_nand2"]
    assert (group.pin, group.related, group.when, group.sense, group.kind) == \
        ("Y", ("A",), "B", "negative_unate", "combinational")
    assert group.line == line_number(TABLES, "timing ()")
    assert timings.lines["made_up_nand2"] == line_number(TABLES, "cell (made_up_nand2)")

    # the table's own index_1 wins over the template's, whose index_2 stands
    rise = group.tables["cell_rise"]
    assert rise.slews == pytest.approx((15e-12, 30e-12))
    assert rise.loads == pytest.approx((1e-15, 2e-15, 4e-15))
    assert rise.values[0] == pytest.approx((100e-12, 110e-12, 130e-12))
    assert rise.values[1] == pytest.approx((150e-12, 160e-12, 180e-12))
    assert rise.line == line_number(TABLES, "cell_rise (by_slew)")
    assert group.tables["rise_transition"].slews == pytest.approx((10e-12, 20e-12))

    # a template with the load first gives a row for each load, read here as a row for each slew
    fall = group.tables["cell_fall"]
    assert fall.slews == pytest.approx((10e-12, 20e-12))
    assert fall.loads == pytest.approx((1e-15, 2e-15, 4e-15))
    assert fall.values[0] == pytest.approx((90e-12, 100e-12, 120e-12))
    assert fall.values[1] == pytest.approx((95e-12, 105e-12, 125e-12))


def test_missing_table(tmp_path):
    start = TABLES.read_text().index("        fall_transition (by_slew) {")
    end = TABLES.read_text().index("        }\n", start) + len("        }\n")
    path = tmp_path / "tables.lib"
    path.write_text(TABLES.read_text()[:start] + TABLES.read_text()[end:])
    with pytest.raises(InputError, match="has no fall_transition") as error:
        read_timing(path)
    assert error.value.path == str(path) and error.value.line == line_number(path, "timing ()")


def test_values_row_of_the_wrong_length(tmp_path):
    path = edited(tmp_path, '"70, 80, 100"', '"70, 80"')
    with pytest.raises(InputError, match="holds 2 values for the 3 points of index_2") as error:
        read_timing(path)
    assert error.value.path == str(path) and error.value.line == line_number(path, '"70, 80"')


def test_garbled_number(tmp_path):
    path = edited(tmp_path, '"150, 160, 180"', '"150, 16O, 180"')
    with pytest.raises(InputError, match="cannot be read") as error:
        read_timing(path)
    assert error.value.path == str(path) and error.value.line == line_number(path, "16O")


def test_missing_index(tmp_path):
    path = edited(tmp_path, '    index_2 ("1, 2, 4");\n  }\n  lu_table_template (by_load)',
                  '  }\n  lu_table_template (by_load)')
    with pytest.raises(InputError, match="cell_rise .* has no index_2") as error:
        read_timing(path)
    assert error.value.path == str(path) and error.value.line == line_number(path, "cell_rise (by_slew)")


def test_complex_attributes_leave_the_pin_reader_as_it_was():
    library = liberty.read_library(TABLES)
    assert sorted(library.cells["made_up_nand2"].pins) == ["A", "B", "Y"]
    assert [timing.when for timing in library.cells["made_up_nand2"].pins["Y"].timing] == ["B"]


# worst pick and slowest state

def check(ratio, table="cell_fall"):
    return settled.Check("sg13g2_xnor2_1", "B", "A", table, 5.76e-11, 2.4e-15, 1e-10, 1e-10, ratio)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_takes_the_larger_ratio(order):
    pair = [check(0.7, "cell_rise"), check(1.3, "fall_transition")]
    picked = settled.worst([pair[index] for index in order])
    assert picked.ratio == 1.3 and picked.table == "fall_transition"


def edge(delay, slew, rising):
    return Edge(delay, slew, rising, delay + slew)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slowest_state_by_delay_and_by_slew_apart(order):
    point = (5.76e-11, 2.4e-15)
    # the first state is slower on delay, the second on slew, on both output edges
    first = {point: {True: edge(300e-12, 90e-12, True), False: edge(280e-12, 140e-12, False)}}
    second = {point: {True: edge(250e-12, 160e-12, True), False: edge(260e-12, 150e-12, False)}}
    states = [[first, second][index] for index in order]
    assert settled.direct_value(states, "cell_rise", point) == 300e-12
    assert settled.direct_value(states, "rise_transition", point) == 160e-12
    assert settled.direct_value(states, "cell_fall", point) == 280e-12
    assert settled.direct_value(states, "fall_transition", point) == 150e-12


# the ratio against the row's bound

def row_bound():
    rows = tomllib.loads((ROOT / "signoff" / "drivers.toml").read_text())["spec"]
    bounds = {row["max"] for row in rows if row["figure"].startswith("settled_start.")}
    assert len(bounds) == 1
    return bounds.pop()


@pytest.mark.parametrize("direct, over", [(200e-12, 10.1e-12), (20e-12, 2.02e-12)])
def test_ratio_just_past_the_limit(direct, over):
    cfg = config.load()
    percent, floor = cfg.proof["allowance_pct"], cfg.proof["allowance_ps"] * 1e-12
    bound = row_bound()
    for sign in (1, -1):
        past = settled.ratio(direct, direct + sign * over, percent, floor)
        short = settled.ratio(direct, direct + sign * over * 0.99 / 1.01, percent, floor)
        assert past == pytest.approx(1.01) and past > bound
        assert short == pytest.approx(0.99) and short <= bound


# xnor2_1 pin B at the first grid cell of the committed tables at tt_0p75V_25C, run for real

@pytest.fixture(scope="module")
def xnor_b(tmp_path_factory):
    folder = tmp_path_factory.mktemp("settled")
    cfg = config.load()
    corner = cfg.corner(CORNER)
    timings = read_timing(XNOR)
    cell = load_cell("sg13g2_xnor2_1", folder / "cells")
    claims = settled.claims(cell, timings.cells[cell.name], XNOR, timings.lines[cell.name])
    header = folder / "header.sp"
    header.write_text(kit.model_header(corner, cfg.seeds["ngspice"]))
    netlist = folder / "cells.sp"
    netlist.write_text(kit.cell_subckt(cell.name))
    probe = settled.Probe(cfg, corner, header, netlist, header_thresholds(timings.header), folder, root=folder)
    checks = settled.probe_cells(probe, XNOR, [cell], {cell.name: claims}, pattern=[(0, 0)], pins=["B"])
    return {"corner": corner, "checks": checks[cell.name], "probe": probe, "folder": folder}


def found(checks, when, table):
    (picked,) = [entry for entry in checks if entry.pin == "B" and entry.when == when and entry.table == table]
    return picked


def test_pin_b_runs_once_for_each_edge_and_state(xnor_b):
    # two side states, one point, input rising and falling
    assert (xnor_b["probe"].simulated, xnor_b["probe"].cached) == (4, 0)
    (point,) = {(entry.slew, entry.load) for entry in xnor_b["checks"]}
    assert point == pytest.approx((0.0576e-9, 0.0024e-12))
    assert {entry.when for entry in xnor_b["checks"]} == {"!A", "A", ""}


def test_pin_b_misses_when_a_is_high(xnor_b):
    # the case: 283.4 ps in the table
    miss = found(xnor_b["checks"], "A", "cell_fall")
    assert miss.tabled == pytest.approx(283.36e-12, rel=1e-4)
    assert miss.ratio > 1
    assert settled.worst(xnor_b["checks"]).ratio == miss.ratio

    # the group without when claims the same slowest fall
    assert found(xnor_b["checks"], "", "cell_fall").direct == miss.direct


def batch_edges(folder, corner, slew, load):
    """Delay and slew of Y as B rises and as B falls with A held high, each from the operating
    point, by ngspice's own .meas."""
    cfg = config.load()
    header = liberty.read_header(XNOR)
    vdd = corner.vdd
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "models.sp").write_text(kit.model_header(corner, cfg.seeds["ngspice"]))
    (folder / "cell.sp").write_text(kit.cell_subckt("sg13g2_xnor2_1"))
    ramp = slew / (header.slew_upper_rise - header.slew_lower_rise)
    lead, end = 1e-9, 4e-9
    half = header.input_rise * vdd
    low, high = header.slew_lower_rise * vdd, header.slew_upper_rise * vdd
    found = {}
    for edge, first, last in (("rise", 0, vdd), ("fall", vdd, 0)):
        word = edge.upper()
        lines = [
            f"* xnor2_1 pin B {edge} with A high at {corner.name}, measured by ngspice itself",
            ".include models.sp",
            ".include cell.sp",
            f"vsupply vdd 0 {vdd}",
            f"va a 0 {vdd}",
            f"vb b 0 pwl(0 {first} {lead:.6e} {first} {lead + ramp:.6e} {last})",
            "xdut y a b vdd 0 sg13g2_xnor2_1",
            f"cload y 0 {load:.6e}",
            f".tran 1p {end:.6e} 0 {ramp / 500:.6e}",
            f".meas tran {edge}_delay TRIG v(b) VAL={half} {word}=1 TARG v(y) VAL={half} {word}=1",
            f".meas tran {edge}_slew TRIG v(y) VAL={low if edge == 'rise' else high} {word}=1 "
            f"TARG v(y) VAL={high if edge == 'rise' else low} {word}=1",
            ".end",
        ]
        found.update(batch_meas(folder, f"{edge}.sp", lines, [f"{edge}_delay", f"{edge}_slew"]))
    assert all(value > 0 for value in found.values())
    return found


def test_direct_runs_agree_with_batch_ngspice(tmp_path, xnor_b):
    checks = xnor_b["checks"]
    probe = {table: found(checks, "A", table).direct
             for table in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}
    point = found(checks, "A", "cell_rise")
    batch = batch_edges(tmp_path / "batch", xnor_b["corner"], point.slew, point.load)
    assert probe["cell_rise"] == pytest.approx(batch["rise_delay"], rel=TOLERANCE)
    assert probe["cell_fall"] == pytest.approx(batch["fall_delay"], rel=TOLERANCE)
    assert probe["rise_transition"] == pytest.approx(batch["rise_slew"], rel=TOLERANCE)
    assert probe["fall_transition"] == pytest.approx(batch["fall_slew"], rel=TOLERANCE)

    # a swapped edge or a factor of 2 would not pass
    assert probe["cell_rise"] != pytest.approx(batch["fall_delay"], rel=TOLERANCE)
    assert probe["rise_transition"] != pytest.approx(batch["fall_slew"], rel=TOLERANCE)
    assert 2 * probe["cell_fall"] != pytest.approx(batch["fall_delay"], rel=TOLERANCE)
    assert 2 * probe["fall_transition"] != pytest.approx(batch["fall_slew"], rel=TOLERANCE)


def test_printed_figures(tmp_path, monkeypatch, capsys, xnor_b):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setattr(settled, "probe_cells",
                        lambda probe, path, cells, claims, **_: {cells[0].name: xnor_b["checks"]})
    folder = tmp_path / "run"
    code = cli.main(["settled-probe", "--corner", CORNER, "--liberty", str(XNOR), "--dir", str(folder)])
    out = capsys.readouterr().out
    assert code == 0
    figures = [line for line in out.splitlines() if " = " in line]
    miss = found(xnor_b["checks"], "A", "cell_fall")
    assert figures == [f"worst_ratio_xnor2_1 = {miss.ratio:.4f}"]
    assert [line.split(" at ")[0] for line in out.splitlines() if line.startswith("over 1:")] == \
        ["over 1: sg13g2_xnor2_1 B when A cell_fall", "over 1: sg13g2_xnor2_1 B cell_fall"]
    assert "note: sg13g2_inv_1 is not in" in out
    cfg = config.load()
    assert (folder / "header.sp").read_text() == kit.model_header(cfg.corner(CORNER), cfg.seeds["ngspice"])
    assert "subckt sg13g2_xnor2_1" in (folder / "cells.sp").read_text().lower()


def test_deck_includes_the_netlist_given(tmp_path, xnor_b):
    probe = xnor_b["probe"]
    cell = load_cell("sg13g2_xnor2_1", tmp_path / "cells")
    (arc,) = [arc for arc in cell.states("B") if arc.levels == {"A": 1}]
    deck = probe.deck(cell, arc)
    lines = deck.splitlines()
    assert lines[0].startswith("* avtrunc settled-start probe: sg13g2_xnor2_1 pin B to Y")
    assert f".include {probe.netlist.resolve()}" in lines and f".include {probe.header.resolve()}" in lines
    assert "Xdut out vdd in vdd vss sg13g2_xnor2_1" in lines


# claims against the cell

def xnor_claims(path, folder):
    cell = load_cell("sg13g2_xnor2_1", folder / "cells")
    timings = read_timing(path)
    return settled.claims(cell, timings.cells[cell.name], path, timings.lines[cell.name])


def test_claims_of_xnor2(tmp_path):
    found_claims = xnor_claims(XNOR, tmp_path)
    assert [(claim.pin, claim.when, len(claim.arcs)) for claim in found_claims] == \
        [("A", "!B", 1), ("A", "B", 1), ("A", "", 2), ("B", "!A", 1), ("B", "A", 1), ("B", "", 2)]
    assert [claim.group.sense for claim in found_claims if not claim.when] == ["non_unate", "non_unate"]


def test_missing_group_names_the_file_and_cell(tmp_path):
    text = XNOR.read_text()
    at = text.index('related_pin : "B";\n        when : "A";')
    path = tmp_path / XNOR.name
    path.write_text(text[:at] + text[at:].replace('        when : "A";\n', "", 1))
    with pytest.raises(InputError, match="no timing group of sg13g2_xnor2_1 pin B when A") as error:
        xnor_claims(path, tmp_path)
    assert error.value.path == str(path) and error.value.line == line_number(path, "cell (sg13g2_xnor2_1)")


def test_wrong_sense(tmp_path):
    text = XNOR.read_text()
    old = 'related_pin : "B";\n        when : "A";\n        timing_sense : positive_unate;'
    path = edited(tmp_path, old, old.replace("positive_unate", "negative_unate"), XNOR)
    with pytest.raises(InputError, match="is negative_unate, and its side states make it positive_unate") as error:
        xnor_claims(path, tmp_path)
    assert error.value.line == text[:text.index(old)].count("\n")


# bad input of the verb

@pytest.mark.parametrize("words, code, needle", [
    ([], 2, "no corner"),
    (["--corner", "nokit"], 1, "no corner named 'nokit'"),
    (["--corner", CORNER, "--liberty", "MISSING"], 1, "MISSING: cannot read the Liberty file"),
    (["--corner", CORNER, "--liberty", str(XNOR), "--cell", "sg13g2_inv_1"], 1,
     f"{XNOR}: the file holds no cell sg13g2_inv_1"),
    (["--corner", CORNER, "--liberty", str(XNOR), "--cell", "sg13g2_xnor2_1", "--cell", "sg13g2_xnor2_1"], 2,
     "named twice"),
])
def test_bad_input(tmp_path, monkeypatch, capsys, words, code, needle):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "header.sp").write_text("* kept\n")
    words = [word.replace("MISSING", str(tmp_path / "none.lib")) for word in words]
    assert cli.main(["settled-probe", *words, "--dir", str(folder)]) == code
    captured = capsys.readouterr()
    assert needle.replace("MISSING", str(tmp_path / "none.lib")) in captured.err
    assert captured.out == ""
    assert sorted(path.name for path in folder.iterdir()) == ["header.sp"]
    assert (folder / "header.sp").read_text() == "* kept\n"
