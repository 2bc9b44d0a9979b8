import math
import re
from pathlib import Path

import numpy
import pytest

from avtrunc import cli, config, kit, liberty
from avtrunc.errors import InputError, SimulationError
from avtrunc.liberty import pins
from avtrunc.liberty.library import function_corner
from avtrunc.spice import engine

ROOT = Path(__file__).resolve().parent.parent
OUR_LOW = ROOT / "liberty" / "avtrunc_sg13g2_ss_0p675V_125C.lib"
COUNTER = Path(__file__).parent / "cases" / "counter" / "counter.spef"
FLOP = "sg13g2_dfrbpq_1"


@pytest.fixture(scope="module")
def cfg():
    return config.load()


@pytest.fixture(scope="module")
def library(cfg):
    """The cell functions: the kit's Liberty of the first corner that has one."""
    return liberty.read_library(liberty.kit_liberty(function_corner(cfg)))


@pytest.fixture(scope="module")
def low(cfg, library, tmp_path_factory):
    """inv_1 A and the flop's D and CLK at ss_0p675V_125C, in ngspice."""
    return pins.measure_pins([("sg13g2_inv_1", "A"), (FLOP, "D"), (FLOP, "CLK")], cfg.corner("ss_0p675V_125C"),
                             library, cfg, root=tmp_path_factory.mktemp("pins"), jobs=2)


# against our Liberty and the kit's tables

def test_inv_1_at_the_low_corner_matches_our_liberty(low):
    # our Liberty's pin capacitance comes from the characterisation deck, a second simulation
    ours = liberty.read_library(OUR_LOW).cells["sg13g2_inv_1"].pins["A"].capacitance
    assert low["sg13g2_inv_1", "A"].capacitance == pytest.approx(ours, rel=0.01, abs=0)


def test_flop_pins_are_measured_in_a_known_state(low):
    # RESET_B clears IQ before the pin moves, and CLK stays low while D moves
    assert low[FLOP, "D"].state == "IQ=0 set by RESET_B, CLK=0 RESET_B=1"
    assert low[FLOP, "CLK"].state == "IQ=0 set by RESET_B, D=0 RESET_B=1"
    for pin in ("D", "CLK"):
        assert 0.5e-15 < low[FLOP, pin].capacitance < 10e-15


def test_flop_pins_within_a_factor_root_2_of_the_kit_table(cfg, library, tmp_path):
    # the kit's typical table is a second source: close enough to catch a factor of 2, not
    # equal, since the kit measures between thresholds and we over the full swing
    corner = cfg.corner("tt_1p20V_25C")
    found = pins.measure_pins([(FLOP, "D"), (FLOP, "CLK")], corner, library, cfg, root=tmp_path, jobs=2)
    for pin in ("D", "CLK"):
        ratio = found[FLOP, pin].capacitance / library.cells[FLOP].pins[pin].capacitance
        assert 1 / math.sqrt(2) < ratio < math.sqrt(2), (pin, ratio)


def test_a_second_call_is_answered_from_the_cache(cfg, library, tmp_path):
    corner = cfg.corner("ss_0p675V_125C")
    first = pins.measure_pins([("sg13g2_inv_1", "A")], corner, library, cfg, root=tmp_path, jobs=1)
    again = pins.measure_pins([("sg13g2_inv_1", "A"), ("sg13g2_inv_1", "A")], corner, library, cfg,
                              root=tmp_path, jobs=1)
    assert (first.simulated, first.cached) == (1, 0)
    assert (again.simulated, again.cached) == (0, 1)
    assert again["sg13g2_inv_1", "A"] == first["sg13g2_inv_1", "A"]


# plans

@pytest.mark.parametrize("cell, pin, state", [
    ("sg13g2_inv_1", "A", "no side inputs"),
    ("sg13g2_nand3_1", "B", "A=1 C=1"),
    ("sg13g2_a21o_1", "B1", "A1=0 A2=0"),
    ("sg13g2_a21o_1", "A2", "A1=1 B1=0"),
    ("sg13g2_xor2_1", "A", "B=0"),
])
def test_combinational_plans_take_the_first_side_state_that_passes_the_pin(library, cell, pin, state):
    found = pins.plan(library, cell, pin)
    assert found.state == state
    assert not found.sequential
    (levels,) = found.expected.values()
    assert levels[0] != levels[1] and levels[0] == levels[2]


def test_flop_plan_holds_the_output(library):
    found = pins.plan(library, FLOP, "D")
    assert found.first == ("RESET_B", 0)
    assert found.levels == {"CLK": 0, "RESET_B": 1}
    assert found.expected == {"Q": (0, 0, 0)}
    # RESET_B is part of the clear, so its own first pulse sets the state
    found = pins.plan(library, FLOP, "RESET_B")
    assert found.first is None
    assert found.state == "IQ=0 set by RESET_B's first pulse, CLK=0 D=0"


def test_a_pin_of_the_preset_sets_the_state_its_pulse_gives(library):
    # SET_B low presets the flop, so its pulse up and down leaves IQ at 1 whatever RESET_B does
    found = pins.plan(library, "sg13g2_sdfbbp_1", "SET_B")
    assert found.first is None
    assert found.state == "IQ=1 set by SET_B's first pulse, CLK=0 D=0 RESET_B=1 SCD=0 SCE=0"
    assert found.expected == {"Q": (1, 1, 1), "Q_N": (0, 0, 0)}


def test_a_latch_without_a_clear_is_set_through_its_enable(library):
    found = pins.plan(library, "sg13g2_dlhq_1", "D")
    assert found.first == ("GATE", 1)
    assert found.levels == {"GATE": 0}
    assert found.state == "IQ=0 set by GATE, GATE=0"


def test_a_flop_without_a_clear_cannot_be_set_before_its_data_moves(library, tmp_path):
    text = Path(library.path).read_text()
    start = text.index("cell (sg13g2_dfrbpq_1)")
    clear = text.index('clear : "!RESET_B";', start)
    assert clear < text.index("cell (sg13g2_dfrbpq_2)")
    edited = tmp_path / "no_clear.lib"
    edited.write_text(text[:clear] + text[clear + len('clear : "!RESET_B";'):])
    with pytest.raises(InputError, match="nothing sets the ff of sg13g2_dfrbpq_1 before D moves"):
        pins.plan(liberty.read_library(edited), FLOP, "D")
    # its clock still can: the first pulse stores D
    assert pins.plan(liberty.read_library(edited), FLOP, "CLK").state == "IQ=0 set by CLK's first pulse, D=0 RESET_B=0"


def test_flop_deck_asserts_the_clear_before_the_pin_moves(cfg, library):
    found = pins.plan(library, FLOP, "CLK")
    text, start = pins.deck(found, "models.lib", "cell.sp", 0.675, cfg.receiver, 0.6)
    assert start == 3 * cfg.receiver.pin_window
    assert "Vfirst first 0 PWL(0 0 'wnd/2' 0 'wnd/2+ramp' 0.675)" in text
    assert "Xsink o1 in vss first vdd vss sg13g2_dfrbpq_1" in text


@pytest.mark.parametrize("cell, pin, message", [
    ("sg13g2_inv_1", "Y", "pin Y of cell sg13g2_inv_1 is not an input"),
    ("sg13g2_inv_1", "B", "sg13g2_inv_1 has no pin B"),
    ("nokit_inv_1", "A", "nokit_inv_1"),
    ("sg13g2_lgcp_1", "GATE", "sg13g2_lgcp_1 has storage statetable"),
])
def test_pins_that_cannot_be_planned_fail(library, cell, pin, message):
    with pytest.raises(InputError, match=message):
        pins.plan(library, cell, pin)


# one run's result by hand: a constant current on each edge of the measured pulse

VDD = 0.675
SPAN = 0.6


def result(cfg, rise_amps, fall_amps, output=None, drop=None):
    settings = cfg.receiver
    ramp = settings.pin_slew / SPAN
    turn = ramp + settings.pin_window
    time = numpy.linspace(0.0, 2 * ramp + 2 * settings.pin_window, 40001)
    current = numpy.zeros_like(time)
    # the source sinks the current that charges the pin, so its branch current is negative on the rise
    current[(time > ramp) & (time < 2 * ramp)] = -rise_amps
    current[(time > turn) & (time < turn + ramp)] = fall_amps
    level = numpy.where((time > 1.5 * ramp) & (time < turn + 0.5 * ramp), 0.0, VDD)
    if output is not None:
        level = level + output
    vectors = {"time": time, "vin#branch": current, "v(o1)": level}
    if drop:
        del vectors[drop]
    return engine.Result(True, "", vectors)


def measured_inv(cfg, library, answer):
    found = pins.plan(library, "sg13g2_inv_1", "A")
    return pins.measured(found, answer, 0.0, cfg.receiver, SPAN, VDD, 0.005, "inv_1 A")


@pytest.mark.parametrize("rise_amps, fall_amps", [(2e-5, 3e-5), (3e-5, 2e-5)])
def test_charge_over_swing_by_hand(cfg, library, rise_amps, fall_amps):
    ramp = cfg.receiver.pin_slew / SPAN
    found = measured_inv(cfg, library, result(cfg, rise_amps, fall_amps))
    # charge of each edge, I times the ramp, over the swing; the samples fall on the ramp ends
    # to within one step of 1e-4 of the ramp
    assert found.rise == pytest.approx(rise_amps * ramp / VDD, rel=2e-3, abs=0)
    assert found.fall == pytest.approx(fall_amps * ramp / VDD, rel=2e-3, abs=0)
    assert found.capacitance == pytest.approx((rise_amps + fall_amps) / 2 * ramp / VDD, rel=2e-3, abs=0)


@pytest.mark.parametrize("off, passes", [(0.004999, True), (0.005001, False)])
def test_output_off_its_rail_at_the_limit(cfg, library, off, passes):
    answer = result(cfg, 2e-5, 2e-5, output=off * VDD)
    if passes:
        measured_inv(cfg, library, answer)
    else:
        with pytest.raises(SimulationError, match="output Y sits 0.005 of the supply off its rail"):
            measured_inv(cfg, library, answer)


@pytest.mark.parametrize("drop", ["time", "vin#branch", "v(o1)"])
def test_a_missing_vector_fails(cfg, library, drop):
    with pytest.raises(SimulationError, match=re.escape(f"no vector {drop}")):
        measured_inv(cfg, library, result(cfg, 2e-5, 2e-5, drop=drop))


def test_garbled_results_fail(cfg, library):
    with pytest.raises(SimulationError, match="the run failed: no convergence"):
        measured_inv(cfg, library, engine.Result(False, "no convergence"))
    answer = result(cfg, 2e-5, 2e-5)
    answer.vectors["vin#branch"][100] = numpy.nan
    with pytest.raises(SimulationError, match="vin#branch holds a value that is not finite"):
        measured_inv(cfg, library, answer)
    answer = result(cfg, 2e-5, 2e-5)
    answer.vectors["v(o1)"] = answer.vectors["v(o1)"][:-1]
    with pytest.raises(SimulationError, match="v\\(o1\\) has 40000 samples for 40001 times"):
        measured_inv(cfg, library, answer)
    with pytest.raises(SimulationError, match="the rise capacitance is 0 F, not positive"):
        measured_inv(cfg, library, result(cfg, 0.0, 2e-5))


def test_a_supply_that_is_not_positive_fails(cfg, library, tmp_path):
    corner = cfg.corner("ss_0p675V_125C")
    for vdd in (0.0, -0.675, float("nan")):
        bad = type(corner)(**{**corner.__dict__, "vdd": vdd})
        with pytest.raises(SimulationError, match="is not positive"):
            pins.measure_pins([("sg13g2_inv_1", "A")], bad, library, cfg, root=tmp_path)


# reduce at the corners the kit has no Liberty for

@pytest.mark.parametrize("corner", ["ss_0p675V_125C", "tt_0p75V_25C"])
def test_reduce_measures_the_sink_pins_at_a_low_supply_corner(corner, tmp_path, capsys):
    out = tmp_path / "counter_pi.spef"
    assert cli.main(["reduce", str(COUNTER), "--out", str(out), "--corner", corner,
                     "--cache", str(tmp_path / "build")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-3] == (f"sink pin capacitance of 2 cell pins at {corner} by charge over swing: "
                         "2 ngspice runs, 0 from the cache")
    assert lines[-2].startswith("summary: 2 nets reduced (2 uncoupled, 0 held), 13 passed through")
    assert f"// corner {corner}, pin loads of 2 cell pins measured in ngspice" in out.read_text()


def test_a_sink_cell_outside_the_kit_names_its_net(tmp_path, capsys):
    spef = tmp_path / "counter.spef"
    text = COUNTER.read_text()
    first = text.index("*D sg13g2_dfrbpq_1")
    assert text.rindex("*D_NET clk ", 0, first) > text.rfind("*END", 0, first)
    spef.write_text(text.replace("*D sg13g2_dfrbpq_1", "*D nokit_inv_1", 1))
    code = cli.main(["reduce", str(spef), "--out", str(tmp_path / "out.spef"), "--corner", "ss_0p675V_125C",
                     "--cache", str(tmp_path / "build")])
    error = capsys.readouterr().err.strip().splitlines()
    assert code == 1
    assert len(error) == 1
    assert error[0].startswith(f"avtrunc reduce: {spef}:29:"), error
    assert "net clk: sink cell nokit_inv_1 of" in error[0]
    assert not (tmp_path / "out.spef").exists()
