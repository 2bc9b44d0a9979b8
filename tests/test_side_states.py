"""Side states of a221oi_1, mux2_2 and xnor2_1: the arcs of each input, the slowest-state arc without
when, the largest pin capacitance and the Liberty groups written for them."""

import re
from pathlib import Path

import pytest

from avtrunc import cli, config, kit, liberty
from avtrunc.characterize.cells import load_cell
from avtrunc.characterize.command import ArcTables, PinCapacitance, Tables, largest_capacitance, with_slowest
from avtrunc.characterize.runs import Measured, Transition
from avtrunc.characterize.slowest import slowest, slowest_arc
from avtrunc.errors import InputError
from avtrunc.liberty.writer import Writer, kit_header
from avtrunc.proof.arcs import check_arcs, check_written

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "characterize"
PS, FF = 1e-12, 1e-15
NEG, POS = "negative_unate", "positive_unate"


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cells")
    return {name: load_cell(name, folder) for name in ("sg13g2_a221oi_1", "sg13g2_mux2_2", "sg13g2_xnor2_1")}


def states(cell, pin):
    return sorted((tuple(sorted(arc.levels.items())), arc.sense) for arc in cell.states(pin))


def expected(listed, sense):
    return sorted((tuple(sorted(levels.items())), sense) for levels in listed)


# side states, listed by reading each function

# Y = !((A1 & A2) | (B1 & B2) | C1): an AND pair switches Y while its partner is 1, the other pair
# is not both 1 and C1 is 0; C1 switches Y while neither pair is both 1
PAIR_OFF = [(0, 0), (0, 1), (1, 0)]
A221OI = {
    "A1": [{"A2": 1, "B1": b1, "B2": b2, "C1": 0} for b1, b2 in PAIR_OFF],
    "A2": [{"A1": 1, "B1": b1, "B2": b2, "C1": 0} for b1, b2 in PAIR_OFF],
    "B1": [{"A1": a1, "A2": a2, "B2": 1, "C1": 0} for a1, a2 in PAIR_OFF],
    "B2": [{"A1": a1, "A2": a2, "B1": 1, "C1": 0} for a1, a2 in PAIR_OFF],
    "C1": [{"A1": a1, "A2": a2, "B1": b1, "B2": b2} for a1, a2 in PAIR_OFF for b1, b2 in PAIR_OFF],
}


@pytest.mark.parametrize("pin", sorted(A221OI))
def test_a221oi_side_states(cells, pin):
    cell = cells["sg13g2_a221oi_1"]
    assert states(cell, pin) == expected(A221OI[pin], NEG)
    assert all(arc.shared and arc.grid_when == "" for arc in cell.states(pin))


# X = (!S & A0) | (S & A1): a data input passes while S selects it, whatever the other one holds;
# S switches X only where the two data inputs differ, inverting where A0 is the 1
@pytest.mark.parametrize("pin, listed", [
    ("A0", [({"A1": 0, "S": 0}, POS), ({"A1": 1, "S": 0}, POS)]),
    ("A1", [({"A0": 0, "S": 1}, POS), ({"A0": 1, "S": 1}, POS)]),
    ("S", [({"A0": 1, "A1": 0}, NEG), ({"A0": 0, "A1": 1}, POS)]),
])
def test_mux2_side_states(cells, pin, listed):
    assert states(cells["sg13g2_mux2_2"], pin) == sorted((tuple(sorted(levels.items())), sense)
                                                         for levels, sense in listed)


@pytest.mark.parametrize("pin, other", [("A", "B"), ("B", "A")])
def test_xnor2_side_states(cells, pin, other):
    cell = cells["sg13g2_xnor2_1"]
    assert states(cell, pin) == sorted([(((other, 0),), NEG), (((other, 1),), POS)])
    assert {arc.when for arc in cell.states(pin)} == {other, f"!{other}"}


def test_the_arc_without_when_of_a_non_unate_pin(cells):
    cell = cells["sg13g2_xnor2_1"]
    assert slowest_arc(cell.states("A")).sense == "non_unate"
    assert slowest_arc(cells["sg13g2_mux2_2"].states("A0")).sense == POS
    assert slowest_arc(cells["sg13g2_a221oi_1"].states("C1")).sense == NEG
    with pytest.raises(ValueError, match="two or more side states"):
        slowest_arc(cell.states("A")[:1])
    with pytest.raises(ValueError, match="not of one input"):
        slowest_arc([cell.states("A")[0], cell.states("B")[0]])


def test_a_function_that_cannot_be_parsed_names_the_cell(capsys, tmp_path, monkeypatch):
    path = CASES / "garbled_function.lib"
    monkeypatch.setattr(kit, "TYPICAL_LIBERTY", str(path))
    line = path.read_text().splitlines().index('      function : "!(A^^B)";') + 1
    code = cli.main(["characterize", "--corner", "tt_1p20V_25C", "--cell", "sg13g2_xnor2_1",
                     "--out", str(tmp_path / "liberty"), "--cells-dir", str(tmp_path / "cells"),
                     "--dir", str(tmp_path / "run"), "--cache", str(tmp_path / "cache")])
    err = capsys.readouterr().err
    assert code == 1 and len(err.strip().splitlines()) == 1
    assert f"{path}:{line}: cell sg13g2_xnor2_1 pin Y function \"!(A^^B)\"" in err
    assert not (tmp_path / "liberty").exists()


# the slowest side state, point by point

def edge(delay, slew, energy, rising):
    return Transition(delay * PS, slew * PS, energy * 1e-15, rising)


def point(rise, fall):
    return Measured(edge(*rise, True), edge(*fall, False), 1e-9)


# At the first point the first state has the larger delay and the second the larger slew; at the
# second point it is the other way round. Rise and fall differ so that a swapped edge shows.
FIRST = {(1, 1): point((30, 10, 1.0), (20, 40, 2.0)), (2, 1): point((50, 70, 3.0), (60, 15, 4.0))}
SECOND = {(1, 1): point((25, 12, 5.0), (24, 35, 6.0)), (2, 1): point((55, 65, 7.0), (58, 18, 8.0))}


@pytest.mark.parametrize("order", [(FIRST, SECOND), (SECOND, FIRST)], ids=["first_second", "second_first"])
def test_the_slowest_state_takes_delay_and_slew_apart(order):
    found = slowest(list(order))
    # the energy is that of the state with the larger delay
    assert found[1, 1].rise == edge(30, 12, 1.0, True)
    assert found[1, 1].fall == edge(24, 40, 6.0, False)
    assert found[2, 1].rise == edge(55, 70, 7.0, True)
    assert found[2, 1].fall == edge(60, 18, 4.0, False)


def test_a_negative_delay_is_faster_than_a_small_positive_one():
    fast = {(1, 1): point((-4, 10, 1.0), (20, 40, 2.0))}
    slow = {(1, 1): point((1, 10, 1.0), (20, 40, 2.0))}
    for order in ([fast, slow], [slow, fast]):
        assert slowest(order)[1, 1].rise.delay == 1 * PS


def test_states_at_different_points_are_refused():
    with pytest.raises(ValueError, match="different points"):
        slowest([FIRST, {(1, 1): FIRST[1, 1]}])
    with pytest.raises(ValueError, match="two or more"):
        slowest([FIRST])


# pin capacitance over the side states

@pytest.mark.parametrize("order", [[(2.0, 3.1), (2.6, 2.2)], [(2.6, 2.2), (2.0, 3.1)]], ids=["a_b", "b_a"])
def test_the_largest_pin_capacitance_in_either_order(order):
    found = largest_capacitance((rise * FF, fall * FF) for rise, fall in order)
    assert found.rise == 2.6 * FF and found.fall == 3.1 * FF
    assert found.capacitance == pytest.approx(2.55 * FF)


def test_a_pin_with_no_side_state_has_no_capacitance():
    with pytest.raises(ValueError, match="one side state or more"):
        largest_capacitance([])


# the groups written for a pin with several side states

SLEWS, LOADS = [20 * PS, 100 * PS], [1 * FF, 4 * FF]


def constant(rise_delay, rise_slew, fall_delay, fall_slew):
    return {(slew, load): point((rise_delay, rise_slew, 1.0), (fall_delay, fall_slew, 2.0))
            for slew in SLEWS for load in LOADS}


@pytest.fixture
def xnor2_text(cells, tmp_path):
    cell = cells["sg13g2_xnor2_1"]
    arcs = []
    for pin in cell.inputs:
        high, low = sorted(cell.states(pin), key=lambda arc: arc.when.startswith("!"))
        # the state with the other input high is slower on delay, the other one on slew
        tables = [constant(40, 10, 30, 12), constant(20, 25, 10, 22)]
        arcs += [ArcTables(arc, SLEWS, LOADS, table) for arc, table in with_slowest([high, low], tables)]
    pins = {pin: PinCapacitance(5 * FF, 6 * FF, 5.5 * FF) for pin in cell.inputs}
    leakage = {(a, b): 1e-9 for a in (0, 1) for b in (0, 1)}
    header = liberty.read_header()
    writer = Writer("avtrunc_test", config.load().corner("tt_0p75V_25C"), "side-state test", kit_header(),
                    (header.time, header.capacitance, header.voltage))
    path = tmp_path / "xnor2.lib"
    path.write_text(writer.text([Tables(cell, arcs, pins, leakage)], "Generated by the side-state test"))
    return path


def timing_groups(text, pin):
    found = []
    for body in re.findall(r"      timing \(\) \{(.*?)\n      \}", text, flags=re.S):
        if f'related_pin : "{pin}";' in body:
            when = re.search(r'when : "([^"]*)";', body)
            sense = re.search(r"timing_sense : (\w+);", body).group(1)
            first = {table: float(re.search(rf'{table} \(\w+\) \{{.*?values \( \\\s*"([-\d.e+]+)', body,
                                            flags=re.S).group(1))
                     for table in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}
            found.append((when.group(1) if when else None, sense, first))
    return found


def test_the_written_groups_of_a_non_unate_pin(xnor2_text):
    text = xnor2_text.read_text()
    library = liberty.read_library(xnor2_text)
    groups = timing_groups(text, "A")
    assert [(when, sense) for when, sense, _ in groups] == [("B", POS), ("!B", NEG), (None, "non_unate")]
    # when B the first constant table, when !B the second, and without when the larger of each entry
    # in the kit's time unit, ns
    assert groups[0][2] == {"cell_rise": 0.040, "rise_transition": 0.010, "cell_fall": 0.030, "fall_transition": 0.012}
    assert groups[1][2] == {"cell_rise": 0.020, "rise_transition": 0.025, "cell_fall": 0.010, "fall_transition": 0.022}
    assert groups[2][2] == {"cell_rise": 0.040, "rise_transition": 0.025, "cell_fall": 0.030, "fall_transition": 0.022}
    # energy only under a when, so that each transition is counted once
    powers = re.findall(r'internal_power \(\) \{\s*related_pin : "A";\s*(when : "[^"]*";)?', text)
    assert sorted(powers) == ['when : "!B";', 'when : "B";']
    # one template a pin
    assert len(re.findall(r"lu_table_template \(delay_sg13g2_xnor2_1_\d+\)", text)) == 2
    senses = sorted(group.sense for group in library.cells["sg13g2_xnor2_1"].pins["Y"].timing)
    assert senses == sorted([NEG, POS, "non_unate"] * 2)


# the proof arc among the written arcs

def test_the_proof_arc_of_xnor2_is_its_when_not_b_group(xnor2_text):
    cfg = config.load()
    group = check_written(cfg, "sg13g2_xnor2_1", liberty.read_library(xnor2_text))
    assert (group.when, group.sense) == ("!B", NEG)


@pytest.mark.parametrize("old, new, needle", [
    ('when : "!B";\n        timing_sense : negative_unate;', 'when : "!B";\n        timing_sense : positive_unate;',
     "is positive_unate there, but [driver.sg13g2_xnor2_1]"),
    ('when : "!B";', 'when : "B";', "0 timing groups hold at the side levels B=0"),
    ('when : "B";', 'when : "!B";', "2 timing groups hold at the side levels B=0"),
])
def test_a_proof_arc_that_is_not_written_fails(xnor2_text, tmp_path, old, new, needle):
    text = xnor2_text.read_text()
    assert old in text
    path = tmp_path / "changed.lib"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(InputError, match=re.escape(needle)) as caught:
        check_written(config.load(), "sg13g2_xnor2_1", liberty.read_library(path))
    assert str(caught.value).startswith(f"{path}:")


def test_every_written_proof_arc_is_a_written_arc_with_the_kit_sense():
    cfg = config.load()
    kit_senses = check_arcs(cfg, cfg.proof["drivers"])
    for corner in cfg.corners:
        library = liberty.read_library(ROOT / "liberty" / f"avtrunc_sg13g2_{corner.name}.lib")
        for cell in cfg.proof["drivers"]:
            if cell in library.cells:
                assert check_written(cfg, cell, library).sense == kit_senses[cell] == cfg.drivers[cell].sense
