from pathlib import Path

import pytest

from avtrunc.cases import magic
from avtrunc.cases.generate import netlist_capacitance
from avtrunc.cases.magic import (
    BARE, CASE, MagicError, comparison_markdown, metal_comparison, node_capacitance, read_extracted, run_magic,
    series_resistance, series_sections, spice_value, write_case,
)
from avtrunc.errors import InputError
from avtrunc.parasitics.spef import read_spef

CASES = Path(__file__).parent / "cases"
FOLDER = CASES / CASE
SCRIPT = FOLDER / "draw.tcl"

# Metal3 in the kit: sheet resistance from the ITF, area and perimeter capacitance from Magic's rules
SHEET_OHM = 0.088
AREA_AF_UM2 = 11.994
PERIMETER_AF_UM = 31.352


def write(path, text):
    path.write_text(text)
    return path


def netlist(tmp_path, body, name="n.spice"):
    return write(tmp_path / name, f"* SPICE3 file\n.option scale=10n\n{body}")


@pytest.fixture(scope="module")
def extracted():
    return read_extracted(FOLDER / f"{CASE}.spice")


@pytest.fixture(scope="module")
def bare():
    return read_extracted(FOLDER / f"{BARE}.spice")


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    return run_magic(SCRIPT, tmp_path_factory.mktemp("magic"))


# Magic in batch

def test_script_reproduces_committed_netlists(run):
    assert run.version == "8.3.629"
    assert {path.name for path in run.netlists} == {f"{CASE}.spice", f"{BARE}.spice"}
    for cell in (CASE, BARE):
        fresh = read_extracted(run.folder / f"{cell}.spice")
        committed = read_extracted(FOLDER / f"{cell}.spice")
        assert (fresh.name, fresh.ports) == (committed.name, committed.ports)
        assert len(fresh.elements) == len(committed.elements)
        for new, old in zip(fresh.elements, committed.elements):
            assert (new.name, new.a, new.b) == (old.name, old.a, old.b)
            assert new.value == pytest.approx(old.value, rel=1e-6)


def test_script_is_clean_and_keeps_every_resistor(run):
    assert magic.drc_counts(run) == {CASE: 0, BARE: 0}
    for cell in (CASE, BARE):
        magic.check_resistors(read_extracted(run.folder / f"{cell}.spice"), run.folder / f"{cell}.res.ext")


def test_dropped_resistor_is_caught(tmp_path, extracted):
    res_ext = write(tmp_path / "w.res.ext", 'scale 1000 1 1\nresist "ld1_A" "drv_Z" 696.066\n'
                                             'resist "ld1_A" "mid" 10\n')
    with pytest.raises(InputError, match="1 resistors, but w.res.ext has 2"):
        magic.check_resistors(extracted, res_ext)
    write(res_ext, 'resist "ld1_A" "drv_Z" 600\n')
    with pytest.raises(InputError, match=r"w\.res\.ext:1: resistor drv_Z ld1_A 600"):
        magic.check_resistors(extracted, res_ext)
    write(res_ext, 'scale 1000 1 1\n')
    with pytest.raises(InputError, match="extresist wrote no resistor"):
        magic.check_resistors(extracted, res_ext)
    write(res_ext, 'resist "ld1_A" "drv_Z" many\n')
    with pytest.raises(InputError, match=r"w\.res\.ext:1: unreadable resist line"):
        magic.check_resistors(extracted, res_ext)


def test_missing_tech_file_names_it(tmp_path):
    tech = tmp_path / "nokit" / "libs.tech" / "magic" / "nokit.tech"
    with pytest.raises(InputError, match=f"{tech}: the Magic technology file is missing"):
        run_magic(SCRIPT, tmp_path / "run", tech=tech)


def test_missing_tech_file_of_the_kit_names_it(tmp_path, monkeypatch):
    root = tmp_path / "nokit"
    (root / "ihp-sg13g2" / "libs.tech" / "magic").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(root))
    expected = root / "ihp-sg13g2" / magic.MAGIC_TECH
    with pytest.raises(InputError, match=f"{expected}: the Magic technology file is missing"):
        magic.regenerate(tmp_path / "run", tmp_path / "cases")
    assert not (tmp_path / "cases").exists()


def test_tech_file_of_another_kit_fails(tmp_path):
    tech = write(tmp_path / "nokit.tech", "tech\n  format 35\n  nokit\nend\n")
    with pytest.raises(MagicError, match="failed with exit status 2.*does not load as ihp-sg13g2"):
        run_magic(SCRIPT, tmp_path / "run", tech=tech)


def test_run_without_netlist_fails(tmp_path):
    script = write(tmp_path / "idle.tcl", "quit -noprompt\n")
    with pytest.raises(MagicError, match="wrote no netlist"):
        run_magic(script, tmp_path / "run")


def test_stale_netlist_is_not_taken_as_written(tmp_path):
    write(tmp_path / "old.spice", ".subckt old a\n.ends\n")
    script = write(tmp_path / "idle.tcl", "quit -noprompt\n")
    with pytest.raises(MagicError, match="wrote no netlist"):
        run_magic(script, tmp_path)


def test_run_that_prints_an_error_fails(tmp_path):
    script = write(tmp_path / "noisy.tcl", 'puts stderr "Error: something broke"\nquit -noprompt\n')
    with pytest.raises(MagicError, match="Magic reported: Error: something broke"):
        run_magic(script, tmp_path / "run")


def test_hung_run_fails(tmp_path):
    script = write(tmp_path / "hang.tcl", "after 20000\nquit -noprompt\n")
    with pytest.raises(MagicError, match="did not finish within 1 s"):
        run_magic(script, tmp_path / "run", timeout=1)


def test_missing_magic_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MagicError, match="magic is not on PATH"):
        run_magic(SCRIPT, tmp_path / "run")


def test_missing_script_names_it(tmp_path):
    with pytest.raises(InputError, match="nodraw.tcl: no such Magic script"):
        run_magic(tmp_path / "nodraw.tcl", tmp_path / "run")


# Netlist reader

def test_reader_takes_magic_netlist(extracted):
    assert extracted.name == CASE
    assert extracted.ports == ["drv_Z", "ld1_A"]
    assert [(element.name, element.a, element.b) for element in extracted.elements] == [
        ("R0", "ld1_A", "drv_Z"), ("C0", "ld1_A", "SUB")]
    assert extracted.capacitors[0].text == "97.9323f"
    assert extracted.total_capacitance() == pytest.approx(97.9323e-15, rel=1e-12)


@pytest.mark.parametrize("line, message", [
    ("X1 a b c", "not an R or C element"),
    ("R1 a b 1.2x", "value 1.2x is not a SPICE number"),
    ("R1 a b 0", "resistance 0 is not positive"),
    ("C1 a SUB -1f", "negative capacitance -1f"),
    ("C1 a SUB 1f **FLOATING", "four fields, this has 5"),
    ("+ 1f", "not an R or C element"),
    (".option gmin=1e-12", "only .option scale"),
    (".subckt again a", "a second .subckt"),
])
def test_reader_names_file_and_line_of_a_garbled_line(tmp_path, line, message):
    path = netlist(tmp_path, f".subckt w a b\nR1 a b 10\n{line}\n.ends\n")
    with pytest.raises(InputError, match=f"{path}:5: .*{message}"):
        read_extracted(path)


def test_reader_faults_outside_the_elements(tmp_path):
    with pytest.raises(InputError, match=r"n\.spice:3: element outside the subcircuit"):
        read_extracted(netlist(tmp_path, "R1 a b 10\n"))
    with pytest.raises(InputError, match=r"n\.spice:5: subcircuit w has no \.ends"):
        read_extracted(netlist(tmp_path, ".subckt w a b\nR1 a b 10\nC1 a SUB 1f\n"))
    with pytest.raises(InputError, match=r"n\.spice: no \.subckt"):
        read_extracted(netlist(tmp_path, ""))
    with pytest.raises(InputError, match=r"n\.spice:5: second element named R1"):
        read_extracted(netlist(tmp_path, ".subckt w a b\nR1 a b 10\nR1 a b 10\n.ends\n"))
    with pytest.raises(InputError, match=r"n\.spice:5: element outside the subcircuit"):
        read_extracted(netlist(tmp_path, ".subckt w a b\n.ends\nR1 a b 10\n"))
    with pytest.raises(InputError, match=r"absent\.spice: cannot read the netlist"):
        read_extracted(tmp_path / "absent.spice")


# SPICE numbers

@pytest.mark.parametrize("text, value", [
    ("40.1f", 40.1e-15), ("0.2p", 0.2e-12), ("3n", 3e-9), ("7u", 7e-6), ("5m", 5e-3),
    ("1.2k", 1.2e3), ("2meg", 2e6), ("4g", 4e9), ("6t", 6e12),
    ("40.1F", 40.1e-15), ("2MEG", 2e6), ("5M", 5e-3), ("1.2K", 1.2e3),
    ("696.067", 696.067), ("1e-15", 1e-15), (".5", 0.5), ("-2.5e3k", -2.5e6),
])
def test_spice_value_scales_each_suffix(text, value):
    assert spice_value(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["1.2x", "1.2fF", "f", "1..2", "", "1.2 f", "1e", "meg", "1mil", "nan"])
def test_spice_value_refuses_a_bad_number(text):
    assert spice_value(text) is None


def test_netlist_capacitance_reads_suffixes(tmp_path):
    path = write(tmp_path / "w.sp", "* w\n.subckt w a b\nR1 a b 1.2k\nC1 a 0 40.1f\nC2 b 0 0.2p\n"
                                    "C3 b 0 1e-15\n.ends\n")
    assert netlist_capacitance(path) == pytest.approx(40.1e-15 + 0.2e-12 + 1e-15, rel=1e-12)


@pytest.mark.parametrize("line, message", [
    ("C9 a 0 4x", "capacitance 4x is not a SPICE number"),
    ("C9 a 0 -4f", "negative capacitance -4f"),
    ("C9 a 0 4f 5", "not a line of a case netlist"),
    ("L9 a b 1n", "not a line of a case netlist"),
])
def test_netlist_capacitance_keeps_its_errors(tmp_path, line, message):
    path = write(tmp_path / "w.sp", f"* w\n.subckt w a b\n{line}\n.ends\n")
    with pytest.raises(InputError, match=f"{path}:3: {message}"):
        netlist_capacitance(path)


def test_netlist_capacitance_of_committed_case():
    assert netlist_capacitance(CASES / f"{CASE}.sp") == pytest.approx(97.9323e-15, rel=1e-12)


# Case files

def test_spef_keeps_path_resistance_and_total_capacitance(tmp_path, extracted):
    spef, _ = write_case(extracted, tmp_path, version="8.3.629")
    net, = read_spef(spef)
    assert net.driver == "drv:Z" and net.sinks == ["ld1:A"]
    ohm = series_resistance(net.resistors, "drv:Z", "ld1:A")
    assert ohm == pytest.approx(magic.path_resistance(extracted), rel=1e-9)
    assert net.ground_capacitance() == pytest.approx(extracted.total_capacitance(), rel=1e-9)
    assert spef.read_text().splitlines()[0].startswith(
        "// generated by avtrunc cases from Magic's extraction by draw.tcl")


def test_spice_holds_magic_lines_with_ports_and_ground(tmp_path, extracted):
    _, spice = write_case(extracted, tmp_path, version="8.3.629")
    lines = spice.read_text().splitlines()
    assert lines[0].startswith("* generated by avtrunc cases from draw.tcl (Magic 8.3.629")
    assert lines[1:] == [f".subckt {CASE} drv_Z ld1_A", "R0 ld1_A drv_Z 696.067", "C0 ld1_A 0 97.9323f", ".ends"]


def test_committed_case_files_match_the_generator(extracted):
    spef, spice = magic.case_texts(extracted, CASE, "tests/cases/magic_metal3_wire/draw.tcl", "8.3.629")
    assert (CASES / f"{CASE}.spef").read_text() == spef
    assert (CASES / f"{CASE}.sp").read_text() == spice
    markdown = comparison_markdown(metal_comparison(extracted, read_extracted(FOLDER / f"{BARE}.spice")),
                                   "draw.tcl", "8.3.629")
    assert (FOLDER / "metal_comparison.md").read_text() == markdown


def test_inner_nodes_are_named_in_spef_and_kept_in_spice(tmp_path):
    path = netlist(tmp_path, ".subckt w drv_Z ld1_A\nR1 drv_Z w.n1 10\nR2 w.n1 ld1_A 20\n"
                             "C1 w.n1 SUB 2f\nC2 ld1_A 0 1f\nC3 w.n1 SUB 1f\n.ends\n")
    spef, spice = write_case(read_extracted(path), tmp_path, name="w")
    text = spef.read_text()
    assert "*D_NET w 4\n" in text
    assert "1 w:1 3\n2 ld1:A 1\n" in text
    assert "1 drv:Z w:1 10\n2 w:1 ld1:A 20\n" in text
    assert "R1 drv_Z w.n1 10\nR2 w.n1 ld1_A 20\nC1 w.n1 0 2f\n" in spice.read_text()


@pytest.mark.parametrize("body, message", [
    (".subckt w drv_Z\nR1 drv_Z x 10\n.ends\n", "ports drv_Z, not exactly drv_Z ld1_A"),
    (".subckt w drv_Z ld1_A tap\nR1 drv_Z ld1_A 10\n.ends\n", "not exactly drv_Z ld1_A"),
    (".subckt w drv_Z ld1_A\nR1 drv_Z ld1_A 10\nC1 drv_Z ld1_A 1f\n.ends\n", "5: capacitor C1 does not tie"),
    (".subckt w drv_Z ld1_A\nR1 drv_Z ld1_A 10\nC1 drv_Z w_n10# 1f\n.ends\n", "5: capacitor C1 does not tie"),
    (".subckt w drv_Z ld1_A\nR1 drv_Z ld1_A 10\nR2 drv_Z SUB 5\n.ends\n", "5: resistor R2 touches ground"),
    (".subckt w drv_Z ld1_A\nR1 drv_Z ld1_A 10\nC1 far SUB 1f\n.ends\n", "5: node far has no resistor path"),
    (".subckt w drv_Z ld1_A\nR1 drv_Z x 10\nC1 ld1_A SUB 1f\n.ends\n", "5: node ld1_A has no resistor path"),
    (".subckt w drv_Z ld1_A\nR1 drv_Z x 10\n.ends\n", "no resistor path from drv_Z to ld1_A"),
    (".subckt w drv_Z ld1_A\nR1 drv_Z a(1) 10\nR2 a(1) ld1_A 10\n.ends\n", "4: node name a\\(1\\) is not safe"),
])
def test_case_refuses_a_net_it_cannot_map(tmp_path, body, message):
    path = netlist(tmp_path, body)
    with pytest.raises(InputError, match=message):
        write_case(read_extracted(path), tmp_path / "out", name="w")
    assert not (tmp_path / "out").exists()


def test_series_resistance_of_paths_and_parallel_branches():
    assert series_resistance([("a", "b", 10.0), ("b", "c", 20.0)], "a", "c") == pytest.approx(30.0)
    assert series_resistance([("c", "b", 20.0), ("b", "a", 10.0)], "a", "c") == pytest.approx(30.0)
    assert series_resistance([("a", "b", 10.0), ("a", "b", 30.0)], "a", "b") == pytest.approx(7.5)
    assert series_resistance([("a", "b", 10.0), ("b", "c", 20.0), ("b", "d", 5.0)], "a", "c") == pytest.approx(30.0)
    with pytest.raises(InputError, match="no resistor path from a to c"):
        series_resistance([("a", "b", 10.0), ("c", "d", 1.0)], "a", "c")


# Distributed net

def test_sections_and_node_capacitance_of_a_chain(tmp_path):
    path = netlist(tmp_path, ".subckt w drv_Z ld1_A\nR1 drv_Z w.n1 10\nR2 w.n1 w.n2 10\nR3 w.n2 ld1_A 10\n"
                             "R4 w.n1 w.n3 5\nC1 w.n1 SUB 2f\nC2 w.n2 SUB 1f\nC3 w.n1 0 1f\nC4 ld1_A SUB 0.5f\n.ends\n")
    extracted = read_extracted(path)
    assert series_sections(extracted) == 3
    assert node_capacitance(extracted) == pytest.approx(
        {"drv_Z": 0.0, "ld1_A": 0.5e-15, "w.n1": 3e-15, "w.n2": 1e-15, "w.n3": 0.0}, rel=1e-12)
    broken = read_extracted(netlist(tmp_path, ".subckt w drv_Z ld1_A\nR1 drv_Z x 10\n.ends\n", "b.spice"))
    with pytest.raises(InputError, match="b.spice: no resistor path from drv_Z to ld1_A"):
        series_sections(broken)


# A chain of ten even sections puts a tenth of the capacitance on each inner node. A fifth leaves room
# for the pads and via stacks at the ends and still fails a net that parks its capacitance at one node.
@pytest.mark.xfail(strict=True, reason="listed miss unbuilt:case:magic-distributed: extresist in Magic 8.3.629 "
                                       "leaves the whole capacitance on ld1_A")
def test_committed_case_is_distributed(extracted):
    assert series_sections(extracted) >= 10
    capacitance = node_capacitance(extracted)
    assert max(capacitance.values()) <= extracted.total_capacitance() / 5


# Comparison with the generator

def test_generator_figures_match_a_hand_calculation(extracted, bare):
    comparison = metal_comparison(extracted, bare)
    ohm = SHEET_OHM * 1500 / 0.2
    farad = 1500 * (0.2 * AREA_AF_UM2 + 2 * PERIMETER_AF_UM) * 1e-18
    assert comparison.generator[0] == pytest.approx(ohm, rel=1e-6)
    assert comparison.generator[1] == pytest.approx(farad, rel=1e-6)
    east, north = comparison.segments
    assert east[:2] == ("east", 1000.0) and north[:2] == ("north", 500.0)
    assert east[2] == pytest.approx(SHEET_OHM * 1000 / 0.2, rel=1e-6)
    assert east[3] == pytest.approx(1000 * (0.2 * AREA_AF_UM2 + 2 * PERIMETER_AF_UM) * 1e-18, rel=1e-6)
    assert north[2] == pytest.approx(SHEET_OHM * 500 / 0.2, rel=1e-6)
    assert north[3] == pytest.approx(500 * (0.2 * AREA_AF_UM2 + 2 * PERIMETER_AF_UM) * 1e-18, rel=1e-6)


def test_magic_figures_come_from_the_netlists(extracted, bare):
    comparison = metal_comparison(extracted, bare)
    assert comparison.magic == pytest.approx((696.067, 97.9323e-15), rel=1e-12)
    assert comparison.bare == pytest.approx((659.957, 97.68629e-15), rel=1e-12)
    assert comparison.stacks == pytest.approx((696.067 - 659.957, (97.9323 - 97.68629) * 1e-15), rel=1e-9)
    assert (comparison.nodes, comparison.resistors, comparison.capacitors) == (2, 1, 1)
    assert comparison.sections == 1
    assert comparison.largest == ("ld1_A", pytest.approx(97.9323e-15, rel=1e-12))
    assert comparison.over_limit() == []


def comparison_with(magic_ohm, bare_ohm):
    return magic.Comparison(segments=[], generator=(100.0, 1e-15), magic=(magic_ohm, 1e-15),
                            bare=(bare_ohm, 1e-15), nodes=2, resistors=1, capacitors=1, sections=1,
                            largest=("ld1_A", 1e-15))


def test_difference_just_past_the_limit_is_listed():
    assert comparison_with(110.0, 100.0).over_limit() == []
    assert comparison_with(90.0, 100.0).over_limit() == []
    (quantity, extraction, difference, why), = comparison_with(110.01, 100.0).over_limit()
    assert (quantity, extraction) == ("R", "wire with via stacks")
    assert difference == pytest.approx(10.01)
    assert why == "the via stacks and pads add +10.01 % to the Metal3 alone"
    (_, _, difference, _), = comparison_with(89.99, 100.0).over_limit()
    assert difference == pytest.approx(-10.01)


def test_difference_of_the_bare_wire_is_not_explained():
    listed = comparison_with(120.0, 110.5).over_limit()
    assert listed == [("R", "Metal3 alone", pytest.approx(10.5), "not explained"),
                      ("R", "wire with via stacks", pytest.approx(20.0), "not explained")]
    markdown = comparison_markdown(comparison_with(120.0, 110.5))
    assert "| R | Metal3 alone | +10.50 % | not explained |" in markdown
    assert "None." not in markdown
