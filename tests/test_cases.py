from pathlib import Path

import pytest

from avtrunc import config, kit
from avtrunc.cases.command import write_all
from avtrunc.cases.generate import write_case
from avtrunc.config import Branch, CaseSpec
from avtrunc.errors import InputError
from avtrunc.parasitics.network import spice_node

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cases")
    cfg = config.load()
    drawn = [spec for spec in cfg.cases if not spec.magic]
    return {spec.name: (spec, *paths) for spec, paths in zip(drawn, write_all(cfg, folder), strict=True)}


def read_spef(path):
    """Pins, resistors and capacitors (SI) of the one net in a generated SPEF file."""
    pins, resistors, capacitors = [], [], []
    section = None
    total = None
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or line.startswith("//"):
            continue
        if words[0] == "*D_NET":
            total = float(words[2]) * 1e-15
        if words[0] in ("*CONN", "*CAP", "*RES", "*END"):
            section = words[0]
        elif section == "*CONN":
            pins.append((words[1], words[2]))
        elif section == "*CAP":
            capacitors.append((words[1], float(words[2]) * 1e-15))
        elif section == "*RES":
            resistors.append((words[1], words[2], float(words[3])))
    return pins, resistors, capacitors, total


def read_spice(path):
    ports, resistors, capacitors = None, [], []
    for line in path.read_text().splitlines():
        words = line.split()
        if words[0] == ".subckt":
            ports = words[2:]
        elif words[0].startswith("R"):
            resistors.append((words[1], words[2], float(words[3])))
        elif words[0].startswith("C"):
            assert words[2] == "0"
            capacitors.append((words[1], float(words[3])))
    return ports, resistors, capacitors


def branch_totals(spec):
    ohm = farad = 0.0
    for branch in spec.branches:
        r, c = kit.wire_rc(spec.layer, spec.width_um, branch.length_um)
        ohm += r
        farad += c
    return ohm, farad


@pytest.mark.parametrize("name", ["ladder_metal1_5mm", "ladder_metal2_2mm", "tree_metal2_4sinks",
                                  "short_metal2_4sinks"])
def test_totals_equal_wire_rc(written, name):
    spec, spef, spice = written[name]
    ohm, farad = branch_totals(spec)
    _, resistors, capacitors, total = read_spef(spef)
    assert sum(r for *_, r in resistors) == pytest.approx(ohm, rel=1e-9, abs=0)
    assert sum(c for _, c in capacitors) == pytest.approx(farad, rel=1e-9, abs=0)
    assert total == pytest.approx(farad, rel=1e-9, abs=0)
    _, resistors, capacitors = read_spice(spice)
    assert sum(r for *_, r in resistors) == pytest.approx(ohm, rel=1e-7, abs=0)
    assert sum(c for _, c in capacitors) == pytest.approx(farad, rel=1e-7, abs=0)


def test_case_totals_by_hand(written):
    # 0.110 * 5000 / 0.16, 5000 * 84.7724 aF, 0.088 * 2000 / 0.2, 2000 * 73.232 aF, 2060 * 73.232 aF
    assert branch_totals(written["ladder_metal1_5mm"][0]) == pytest.approx((3437.5, 423.862e-15), rel=1e-6, abs=0)
    assert branch_totals(written["ladder_metal2_2mm"][0]) == pytest.approx((880.0, 146.464e-15), rel=1e-6, abs=0)
    assert branch_totals(written["tree_metal2_4sinks"][0]) == pytest.approx((906.4, 150.85792e-15), rel=1e-6, abs=0)


@pytest.mark.parametrize("name", ["ladder_metal1_5mm", "ladder_metal2_2mm", "tree_metal2_4sinks",
                                  "short_metal2_4sinks"])
def test_spef_and_spice_hold_the_same_elements(written, name):
    _, spef, spice = written[name]
    pins, spef_r, spef_c, _ = read_spef(spef)
    ports, spice_r, spice_c = read_spice(spice)
    assert ports == [spice_node(pin) for pin, _ in pins]
    assert len(spef_r) == len(spice_r) and len(spef_c) == len(spice_c)
    for (a, b, value), (c, d, other) in zip(spef_r, spice_r):
        assert (spice_node(a), spice_node(b)) == (c, d)
        assert other == pytest.approx(value, rel=1e-7, abs=0)
    for (node, value), (other_node, other) in zip(spef_c, spice_c):
        assert spice_node(node) == other_node
        assert other == pytest.approx(value, rel=1e-7, abs=0)


def test_metal1_ladder_sections(written):
    # 100 sections of 50 um: 34.375 ohm and 4.23862 fF, half of it at either end
    _, spef, _ = written["ladder_metal1_5mm"]
    pins, resistors, capacitors, _ = read_spef(spef)
    assert pins == [("drv:Z", "O"), ("ld1:A", "I")]
    assert len(resistors) == 100
    assert all(r == pytest.approx(34.375) for *_, r in resistors)
    assert resistors[0][:2] == ("drv:Z", "ladder_metal1_5mm:1")
    assert resistors[-1][:2] == ("ladder_metal1_5mm:99", "ld1:A")
    caps = dict(capacitors)
    assert caps["drv:Z"] == pytest.approx(2.11931e-15, rel=1e-6, abs=0)
    assert caps["ld1:A"] == pytest.approx(2.11931e-15, rel=1e-6, abs=0)
    assert caps["ladder_metal1_5mm:50"] == pytest.approx(4.23862e-15, rel=1e-6, abs=0)


def path_resistance(resistors, start):
    """Resistance from start to every node of a tree."""
    neighbours = {}
    for a, b, value in resistors:
        neighbours.setdefault(a, []).append((b, value))
        neighbours.setdefault(b, []).append((a, value))
    distance = {start: 0.0}
    todo = [start]
    while todo:
        node = todo.pop()
        for other, value in neighbours[node]:
            if other not in distance:
                distance[other] = distance[node] + value
                todo.append(other)
    return distance


def test_tree_has_four_sinks_at_their_depths(written):
    _, spef, _ = written["tree_metal2_4sinks"]
    pins, resistors, _, _ = read_spef(spef)
    assert [pin for pin, direction in pins if direction == "I"] == ["ld1:A", "ld2:A", "ld3:A", "ld4:A"]
    assert [direction for _, direction in pins] == ["O", "I", "I", "I", "I"]
    # 0.088 / 0.2 ohm per um over 360, 800, 1100 and 1700 um
    for pin, length in [("ld1:A", 360), ("ld2:A", 800), ("ld3:A", 1100), ("ld4:A", 1700)]:
        assert path_resistance(resistors, "drv:Z")[pin] == pytest.approx(0.44 * length)


def test_short_line_has_its_receiver_pins_every_5_um(written):
    _, spef, _ = written["short_metal2_4sinks"]
    pins, resistors, capacitors, total = read_spef(spef)
    assert [pin for pin, _ in pins] == ["drv:Z", "ld1:A", "ld2:A", "ld3:C", "ld4:A"]
    for pin, length in [("ld1:A", 5), ("ld2:A", 10), ("ld3:C", 15), ("ld4:A", 20)]:
        assert path_resistance(resistors, "drv:Z")[pin] == pytest.approx(0.44 * length)

    # the whole 20 um in one call, against the generator's 5 um sections
    _, farad = kit.wire_rc("Metal2", 0.2, 20.0)
    assert sum(c for _, c in capacitors) == pytest.approx(farad, rel=1e-9, abs=0)
    assert total == pytest.approx(farad, rel=1e-9, abs=0)


def test_file_headers(written):
    _, spef, spice = written["ladder_metal2_2mm"]
    lines = spef.read_text().splitlines()
    assert lines[0] == "// generated by avtrunc cases from kit metal data; do not edit"
    for expected in ['*SPEF "IEEE 1481-1998"', '*DESIGN "ladder_metal2_2mm"', "*DIVIDER /", "*DELIMITER :",
                     "*BUS_DELIMITER [ ]", "*T_UNIT 1 NS", "*C_UNIT 1 FF", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY",
                     "*D_NET ladder_metal2_2mm 146.464", "*END"]:
        assert expected in lines
    lines = spice.read_text().splitlines()
    assert lines[0] == "* generated by avtrunc cases from kit metal data; do not edit"
    assert lines[1] == ".subckt ladder_metal2_2mm drv_Z ld1_A"
    assert lines[2] == "R1 drv_Z ladder_metal2_2mm_1 8.8000000e+00"
    assert lines[-1] == ".ends"


def test_spef_numbers_keep_eight_digits(tmp_path):
    # 1 um sections of 0.16 um Metal1: 0.6875 ohm and 84.7724 aF
    spec = CaseSpec("short", "Metal1", 0.16, 1.0, (Branch("line", "driver", 3.0, True),))
    spef, spice = write_case(spec, tmp_path)
    _, resistors, capacitors, _ = read_spef(spef)
    assert [r for *_, r in resistors] == [0.6875] * 3
    assert dict(capacitors)["short:1"] == pytest.approx(84.7724e-18, rel=1e-9, abs=0)
    assert "C2 short_1 0 8.4772400e-17" in spice.read_text().splitlines()


@pytest.mark.parametrize("length, sections", [(9.9, 1), (10.1, 1), (29.9, 1), (30.1, 2), (50.1, 3)])
def test_section_count_rounds(tmp_path, length, sections):
    spec = CaseSpec("round", "Metal2", 0.2, 20.0, (Branch("line", "driver", length, True),))
    spef, _ = write_case(spec, tmp_path)
    _, resistors, _, _ = read_spef(spef)
    assert len(resistors) == sections


def test_sink_branch_with_children(tmp_path):
    branches = (Branch("first", "driver", 40.0, True), Branch("second", "first", 20.0, True))
    spec = CaseSpec("chain", "Metal2", 0.2, 20.0, branches)
    spef, _ = write_case(spec, tmp_path)
    pins, resistors, _, _ = read_spef(spef)
    assert [pin for pin, _ in pins] == ["drv:Z", "ld1:A", "ld2:A"]
    assert [r[:2] for r in resistors] == [("drv:Z", "chain:1"), ("chain:1", "ld1:A"), ("ld1:A", "ld2:A")]


def test_unknown_layer(tmp_path):
    spec = CaseSpec("bad", "Metal9", 0.2, 20.0, (Branch("line", "driver", 100.0, True),))
    with pytest.raises(InputError, match="Metal9"):
        write_case(spec, tmp_path)
    assert not (tmp_path / "bad.spef").exists()


def test_case_without_sink(tmp_path):
    spec = CaseSpec("open", "Metal2", 0.2, 20.0, (Branch("line", "driver", 100.0, False),))
    with pytest.raises(InputError, match="no sink"):
        write_case(spec, tmp_path)


@pytest.mark.parametrize("name", ["ladder_metal1_5mm", "ladder_metal2_2mm", "tree_metal2_4sinks",
                                  "short_metal2_4sinks"])
def test_committed_cases_are_current(written, name):
    _, spef, spice = written[name]
    assert (CASES / spef.name).read_text() == spef.read_text()
    assert (CASES / spice.name).read_text() == spice.read_text()
