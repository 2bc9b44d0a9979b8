import dataclasses

import numpy
import pytest

from avtrunc import config, kit
from avtrunc.config import Arc
from avtrunc.errors import InputError, SimulationError
from avtrunc.liberty.holding import IMPEDANCE, LEVEL
from avtrunc.proof.holding import STATES, holding_deck, input_level, measure_holding
from avtrunc.spice import engine

CELL = "sg13g2_inv_1"
SWEEP = 1e-3


@pytest.fixture(scope="module")
def cfg():
    return config.load()


def simulator(folder):
    def run(tasks):
        return engine.run_tasks(tasks, jobs=2, root=folder, spiceinit=kit.kit_root() / kit.SPICEINIT,
                                env=kit.environment(), runs=folder / "run")
    return run


def kit_files(folder, corner):
    header = folder / f"{corner.name}.lib"
    header.write_text(kit.model_header(corner))
    netlist = folder / f"{CELL}.sp"
    netlist.write_text(kit.cell_subckt(CELL))
    return header, netlist


@pytest.fixture(scope="module")
def measured(cfg, tmp_path_factory):
    """Holding resistance of inv_1 at the nominal and the low typical supply."""
    folder = tmp_path_factory.mktemp("holding")
    found = {}
    for name in ("tt_1p20V_25C", "tt_0p75V_25C"):
        corner = cfg.corner(name)
        header, netlist = kit_files(folder, corner)
        found[name] = measure_holding(cfg, CELL, corner.vdd, header, netlist, simulator(folder))
    return found


# second method: a DC sweep of a voltage source on the output

def swept_resistance(folder, corner, state):
    """dV/dI of the output over a sweep of +-1 mV about its rail, the input tied by hand."""
    assert kit.cell_ports(CELL) == ["Y", "A", "VDD", "VSS"]
    header, netlist = kit_files(folder, corner)
    held = corner.vdd if state == "held_high" else 0.0
    tied = "vss" if state == "held_high" else "vdd"
    deck = "\n".join([
        f"* {CELL} {state} output swept about {held} V",
        f".include {header}",
        f".include {netlist}",
        f"Vdd vdd 0 {corner.vdd}",
        "Vss vss 0 0",
        f"Vlevel mid 0 {held}",
        "Vforce out mid 0",
        f"Xcell out {tied} vdd vss {CELL}",
        ".end", ""])
    run = engine.Run([], f"dc vforce {-SWEEP} {SWEEP} {SWEEP}", ["v-sweep", "v(out)", "vforce#branch"])
    result = simulator(folder)([engine.Task(deck, [run])])[0][0]
    assert result.ok, result.error

    sweep = result.vectors["v-sweep"]
    assert sweep[0] == pytest.approx(-SWEEP, rel=1e-9) and sweep[-1] == pytest.approx(SWEEP, rel=1e-9)
    volts = result.vectors["v(out)"]
    # vforce#branch flows from out through the source, so the cell takes its negative
    current = -result.vectors["vforce#branch"]
    return (volts[-1] - volts[0]) / (current[-1] - current[0])


@pytest.mark.parametrize("state", STATES)
def test_tf_matches_a_dc_sweep_at_nominal(cfg, measured, tmp_path, state):
    swept = swept_resistance(tmp_path, cfg.corner("tt_1p20V_25C"), state)
    assert swept > 0
    assert measured["tt_1p20V_25C"][state] == pytest.approx(swept, rel=0.02)


def test_states_differ_and_rise_at_the_lower_supply(measured):
    nominal, low = measured["tt_1p20V_25C"], measured["tt_0p75V_25C"]
    assert nominal["held_low"] != pytest.approx(nominal["held_high"], rel=0.02)
    for state in STATES:
        assert low[state] > nominal[state]


# failures

def test_a_netlist_without_the_cell_fails(cfg, tmp_path, fake_engine):
    corner = cfg.corner("tt_1p20V_25C")
    header, _ = kit_files(tmp_path, corner)
    empty = tmp_path / "empty.sp"
    empty.write_text("* no cells here\n")
    with pytest.raises(SimulationError, match=rf"{CELL} held_low at 1.2 V: the run failed"):
        measure_holding(cfg, CELL, corner.vdd, header, empty, simulator(tmp_path), states=("held_low",))


def answering(impedance, level):
    """A simulate that answers every deck with the given vectors, None leaving one out."""
    def run(tasks):
        found = []
        for _ in tasks:
            tf = {} if impedance is None else {IMPEDANCE: numpy.array(impedance, dtype=float)}
            op = {} if level is None else {LEVEL: numpy.array(level, dtype=float)}
            found.append([engine.Result(True, "", tf), engine.Result(True, "", op)])
        return found
    return run


@pytest.mark.parametrize("impedance", [None, [], [1e3, 1e3], [numpy.nan], [numpy.inf], [0.0], [-1e3]])
def test_a_missing_or_garbled_impedance_fails(cfg, tmp_path, impedance):
    with pytest.raises(SimulationError, match=rf"{CELL} held_low at 1.2 V: "):
        measure_holding(cfg, CELL, 1.2, tmp_path / "h", tmp_path / "n", answering(impedance, [0.0]),
                        states=("held_low",))


@pytest.mark.parametrize("level", [None, [numpy.nan], [0.0, 0.0]])
def test_a_missing_or_garbled_level_fails(cfg, tmp_path, level):
    with pytest.raises(SimulationError, match=rf"{CELL} held_high at 1.2 V: "):
        measure_holding(cfg, CELL, 1.2, tmp_path / "h", tmp_path / "n", answering([1e3], level),
                        states=("held_high",))


@pytest.mark.parametrize("state, inside, outside", [("held_low", 0.0119988, 0.0120012),
                                                    ("held_high", 1.1880012, 1.1879988)])
def test_output_just_off_its_rail_fails(cfg, tmp_path, state, inside, outside):
    args = (cfg, CELL, 1.2, tmp_path / "h", tmp_path / "n")
    assert measure_holding(*args, answering([1e3], [inside]), states=(state,)) == {state: 1e3}
    with pytest.raises(SimulationError, match="not at its rail"):
        measure_holding(*args, answering([1e3], [outside]), states=(state,))


def test_smallest_positive_resistance_passes(cfg, tmp_path):
    found = measure_holding(cfg, CELL, 1.2, tmp_path / "h", tmp_path / "n", answering([1e-300], [0.0]),
                            states=("held_low",))
    assert found == {"held_low": 1e-300}


def test_a_failed_run_or_short_answer_fails(cfg, tmp_path):
    args = (cfg, CELL, 0.75, tmp_path / "h", tmp_path / "n")

    def failed(tasks):
        return [[engine.Result(False, "no convergence"), engine.Result(True, "", {LEVEL: numpy.array([0.0])})]
                for _ in tasks]
    with pytest.raises(SimulationError, match=rf"{CELL} held_low at 0.75 V: the run failed: no convergence"):
        measure_holding(*args, failed)
    with pytest.raises(SimulationError, match="1 results for 2 decks"):
        measure_holding(*args, lambda tasks: answering([1e3], [0.0])(tasks)[:1])
    with pytest.raises(SimulationError, match="held_low at 0.75 V: 1 results for 2 runs"):
        measure_holding(*args, lambda tasks: [runs[:1] for runs in answering([1e3], [0.0])(tasks)])


@pytest.mark.parametrize("vdd", [0.0, -1.2, float("nan")])
def test_a_supply_that_is_not_positive_fails(cfg, tmp_path, vdd):
    with pytest.raises(SimulationError, match="not positive"):
        measure_holding(cfg, CELL, vdd, tmp_path / "h", tmp_path / "n", answering([1e3], [0.0]))


@pytest.mark.parametrize("states", [(), ("held_low", "held_low"), ("held_middle",)])
def test_bad_states_fail(cfg, tmp_path, states):
    with pytest.raises(ValueError):
        measure_holding(cfg, CELL, 1.2, tmp_path / "h", tmp_path / "n", answering([1e3], [0.0]), states=states)


# input levels and decks

def test_input_level_from_the_sense(cfg):
    assert cfg.drivers["sg13g2_inv_1"].inverting and not cfg.drivers["sg13g2_buf_8"].inverting
    assert input_level(cfg, "sg13g2_inv_1", "held_low") == 1
    assert input_level(cfg, "sg13g2_inv_1", "held_high") == 0
    assert input_level(cfg, "sg13g2_buf_8", "held_low") == 0
    assert input_level(cfg, "sg13g2_buf_8", "held_high") == 1


def test_input_level_refuses_unknown_states_cells_and_senses(cfg):
    with pytest.raises(ValueError, match="held_middle"):
        input_level(cfg, CELL, "held_middle")
    with pytest.raises(InputError, match="nokit_inv_1"):
        input_level(cfg, "nokit_inv_1", "held_low")
    odd = dataclasses.replace(cfg, drivers={**cfg.drivers, "sg13g2_xor2_1": Arc("sg13g2_xor2_1", "A", "X",
                                                                                    "non_unate", {"B": 0})})
    with pytest.raises(InputError, match=rf"{odd.path}.*non_unate arc cannot be held"):
        input_level(odd, "sg13g2_xor2_1", "held_low")


def test_decks_tie_the_input_to_the_rail(cfg, tmp_path):
    low = holding_deck(cfg, "sg13g2_inv_1", "held_low", tmp_path / "h", tmp_path / "n", 1.2)
    assert "Xhold out vdd vdd vss sg13g2_inv_1" in low.splitlines()
    high = holding_deck(cfg, "sg13g2_buf_8", "held_high", tmp_path / "h", tmp_path / "n", 0.75)
    assert "Xhold out vdd vdd vss sg13g2_buf_8" in high.splitlines()
    assert "Vdd vdd 0 0.75" in high.splitlines()
    side = holding_deck(cfg, "sg13g2_nand3_1", "held_high", tmp_path / "h", tmp_path / "n", 1.2)
    assert side.splitlines()[0] == "* avtrunc holding resistance: sg13g2_nand3_1 held_high, input A at vss"
    assert "Xhold out vss vdd vdd vdd vss sg13g2_nand3_1" in side.splitlines()
