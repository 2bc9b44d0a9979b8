# Each output edge of a grid point comes from its own run, started from the operating point

import re
from pathlib import Path

import numpy
import pytest

from avtrunc import config
from avtrunc.characterize.cells import Arc
from avtrunc.characterize.runs import Runs
from avtrunc.spice import engine
from avtrunc.spice.measure import Thresholds

CORNER = "tt_1p20V_25C"
SLEW, LOAD, WINDOW = 0.06e-9, 2e-15, 1e-9


@pytest.fixture
def runs(tmp_path):
    cfg = config.load()
    return Runs(cfg, cfg.corner(CORNER), Path("/dev/null"), Thresholds(0.5, 0.2, 0.8), tmp_path)


def inverting():
    return Arc("sg13g2_inv_1", "A", "Y", (), "negative_unate")


def edge_run(runs, input_rising, tau, end_off=0.0, start_off=0.0, points=20001):
    """One run's vectors: the input ramps from its first rail after one ramp, and an inverting output
    follows from the input's 50 % crossing with time constant tau, ending end_off of the supply short
    of its rail."""
    vdd = runs.vdd
    ramp = runs.ramp(SLEW)
    time = numpy.linspace(0.0, ramp + WINDOW, points)
    first, last = (0.0, vdd) if input_rising else (vdd, 0.0)
    vin = numpy.interp(time, [0.0, ramp, 2 * ramp], [first, first, last])
    moved = 1.0 - numpy.exp(-numpy.maximum(time - 1.5 * ramp, 0.0) / tau)
    out_first, out_last = (vdd, 0.0) if input_rising else (0.0, vdd)
    start = out_first + (out_last - out_first) * start_off
    target = out_last + (out_first - out_last) * end_off
    vout = start + (target - start) * moved * (time >= 1.5 * ramp)
    vout[-1] = target
    supply = numpy.zeros_like(time)
    return engine.Result(True, "", {"time": time, "v(in)": vin, "v(out)": vout, "vdd#branch": supply,
                                    "vin#branch": supply})


def test_a_point_takes_two_runs_from_each_first_level(runs):
    rising, falling = runs.point_runs(SLEW, LOAD, WINDOW)
    words = [dict(re.findall(r"alterparam (\w+)=(\S+)", " ".join(run.alters))) for run in (rising, falling)]
    assert (float(words[0]["vstart"]), float(words[0]["vend"])) == (0.0, pytest.approx(runs.vdd))
    assert (float(words[1]["vstart"]), float(words[1]["vend"])) == (pytest.approx(runs.vdd), 0.0)
    assert rising.alters[-1] == falling.alters[-1] == "reset"

    # one edge a run: the run stops a window after its ramp starts
    stop = float(rising.analysis.split()[2])
    assert stop == pytest.approx(runs.ramp(SLEW) + WINDOW, rel=1e-5)


def test_each_edge_is_read_from_its_own_run(runs):
    arc = inverting()
    fall_run = edge_run(runs, True, 20e-12)
    rise_run = edge_run(runs, False, 60e-12)
    measured = runs.measured(arc, [fall_run, rise_run], SLEW, LOAD, WINDOW, (0.0, 0.0))

    # the inverter's output falls in the rising-input run, with the shorter time constant
    assert measured.fall.slew == pytest.approx(20e-12 * numpy.log(4), rel=0.01)
    assert measured.rise.slew == pytest.approx(60e-12 * numpy.log(4), rel=0.01)
    assert measured.rise.rising and not measured.fall.rising
    assert measured.window == WINDOW


@pytest.mark.parametrize("which", [0, 1])
@pytest.mark.parametrize("end_off, settled", [(0.0051, False), (0.0049, True)])
def test_a_point_settles_only_when_both_runs_end_at_their_rail(runs, which, end_off, settled):
    arc = inverting()
    pair = [edge_run(runs, True, 20e-12), edge_run(runs, False, 20e-12)]
    pair[which] = edge_run(runs, which == 0, 20e-12, end_off=end_off)
    assert runs.settled(arc, pair, SLEW) is settled


def test_a_run_that_starts_off_its_rail_is_not_settled(runs):
    arc = inverting()
    pair = [edge_run(runs, True, 20e-12, start_off=0.02), edge_run(runs, False, 20e-12)]
    assert runs.settled(arc, pair, SLEW) is False


def test_the_swapped_sense_is_not_settled(runs):
    # a buffer's output rises with its input, so the inverter's runs sit a whole supply off
    arc = Arc("sg13g2_buf_8", "A", "X", (), "positive_unate")
    pair = [edge_run(runs, True, 20e-12), edge_run(runs, False, 20e-12)]
    assert runs.settled(arc, pair, SLEW) is False
