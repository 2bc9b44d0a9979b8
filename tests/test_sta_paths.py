import re
from pathlib import Path

import pytest

from avtrunc.sta import paths
from avtrunc.sta.run import StaError

CASES = Path(__file__).parent / "cases" / "paths"
LIBERTY = Path(__file__).parents[1] / "liberty" / "avtrunc_sg13g2_tt_1p20V_25C.lib"
NETLIST = CASES / "paths.v"
PINS = ["ld1/A"]
ARCS = [("drv/A", "drv/Y")]

# C2 + C1 of paths.spef and paths_pi.tcl
PI_TOTAL = 10e-15


def timing(folder, name, **parasitics):
    return paths.time_paths(folder, name, LIBERTY, NETLIST, "paths", {"in": 50e-12}, {}, PINS, ARCS, **parasitics)


@pytest.fixture(scope="module")
def loaded(tmp_path_factory):
    folder = tmp_path_factory.mktemp("paths")
    return folder / "loaded.log", timing(folder, "loaded", spef=[CASES / "paths.spef"], tcl=[CASES / "paths_pi.tcl"])


# Real runs

def test_both_edges_are_read(loaded):
    _, found = loaded
    assert found.units == {"time": "1ns", "capacitance": "1pF"}
    assert found.warnings == [] and found.all_warnings == []
    assert list(found.arrival) == list(found.slew) == ["ld1/A", "drv/Y"]
    for pin in found.arrival:
        assert min(found.arrival[pin]) > 0 and min(found.slew[pin]) > 0
    # the Elmore delay lies between the driver and the receiver
    for edge in (0, 1):
        assert found.arrival["ld1/A"][edge] > found.arrival["drv/Y"][edge]


def test_rnet_loads_the_rising_edge_only(tmp_path, loaded):
    # OpenSTA 3.1.0 keeps the pi of an *R_NET under the rising edge only, so the falling
    # edge gets its pi from the Tcl file.
    _, both = loaded
    alone = timing(tmp_path, "spef", spef=[CASES / "paths.spef"])
    assert alone.arrival["ld1/A"][0] == both.arrival["ld1/A"][0]
    assert alone.arrival["ld1/A"][1] < both.arrival["ld1/A"][1]
    ceff = {arc.to_edge: arc.ceff for arc in alone.arcs[ARCS[0]]}
    assert ceff["rise"] > 0 and ceff["fall"] is None


def test_dcalc_arcs(loaded):
    log, found = loaded
    arcs = found.arcs[ARCS[0]]
    assert [(arc.sense, arc.from_edge, arc.to_edge) for arc in arcs] == [
        ("negative_unate", "rise", "fall"), ("negative_unate", "fall", "rise")]
    printed = [float(value) * 1e-12 for value in re.findall(r"Ceff=(\S+)", log.read_text())]
    assert [arc.ceff for arc in arcs] == printed
    for arc in arcs:
        assert 0 < arc.ceff < PI_TOTAL and arc.slew > 0
    # the input arrives at 0, so each arc delay is the driver output arrival
    rise, fall = found.arrival["drv/Y"]
    assert [arc.delay for arc in arcs] == [fall, rise]


def test_load_past_the_table_fails(tmp_path):
    with pytest.raises(StaError, match=r"drv/Y max capacitance 3\.004000 pF over its limit 1\.500000 pF"):
        timing(tmp_path, "heavy", tcl=[CASES / "paths_heavy.tcl"])


# Reader on edited copies of a real log

def edited(lines, pattern, replace):
    """The lines with the first one matching pattern replaced (None drops it), and its line number."""
    index = next(index for index, line in enumerate(lines) if re.search(pattern, line))
    lines = list(lines)
    if replace is None:
        del lines[index]
    else:
        lines[index] = replace(lines[index])
    return lines, index + 1


# (pattern of the edited line, replacement, words of the error, line of the error: an offset from the
# edited line, or the pattern of another line)
EDITS = [
    (r"^ r ", None, "sta printed no arrival at ld1/A", -1),
    (r"^ r ", lambda line: line.replace(".", "x", 1), "cannot read the arrival at ld1/A", 0),
    (r"^ time 1ns$", lambda line: " time 1us", "unknown time unit 1us", 0),
    (r"^ capacitance 1pF$", lambda line: " capacitance 1nF", "unknown capacitance unit 1nF", 0),
    (r"^ld1/A \^", lambda line: line.replace("ld1/A", "ld9/A"), "slew report for ld9/A where ld1/A", 0),
    (r"^Delay = ", lambda line: line.replace("=", "= 0.0x"), "cannot read the delay calculation line", 0),
    (r"^Slew = ", None, "has no Slew line", r"^A \^ -> Y v$"),
    (r"^@paths units$", lambda line: "Error: 1234 something", "sta reported Error: 1234", 0),
    (r"^@paths limits$", None, "no limits report", None),
]


@pytest.mark.parametrize("pattern, replace, words, offset", EDITS)
def test_reader_fails_on_edits(loaded, pattern, replace, words, offset):
    log, _ = loaded
    lines, number = edited(log.read_text().splitlines(), pattern, replace)
    with pytest.raises(StaError) as raised:
        paths.read_report(lines, PINS, ARCS, log)
    if isinstance(offset, str):
        number, offset = edited(lines, offset, str)[1], 0
    where = f"{log}:{number + offset}: " if offset is not None else f"{log}: "
    assert str(raised.value).startswith(where)
    assert words in str(raised.value)


def test_reader_counts_parasitic_warnings(loaded):
    log, _ = loaded
    early = "Warning 1: paths.v line 1, something before the parasitics."
    late = "Warning 1650: paths.spef line 9, net n9 not found."
    lines, _ = edited(log.read_text().splitlines(), r"^@paths parasitics$", lambda line: f"{early}\n{line}\n{late}")
    found = paths.read_report("\n".join(lines).splitlines(), PINS, ARCS, log)
    assert found.warnings == [late]
    assert found.all_warnings == [early, late]
