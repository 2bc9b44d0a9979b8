# A full net's window must leave every sink at its rail before the next input edge

import math
import re
from pathlib import Path

import numpy
import pytest

from avtrunc import config
from avtrunc.parasitics.network import Net
from avtrunc.proof.bench import Bench
from avtrunc.spice.measure import off_rail
from avtrunc.proof.points import Point
from avtrunc.spice import engine
from avtrunc.spice.measure import Thresholds

VDD = 1.2


def wave(turn, stop, first_rising, tau, points=4001):
    """Time and a sink that moves to its first rail from 0 and back after turn, each with time constant tau."""
    time = numpy.linspace(0.0, stop, points)
    first, last = (1.0, 0.0) if first_rising else (0.0, 1.0)
    start = 1.0 - first
    level = numpy.where(time <= turn, first + (start - first) * numpy.exp(-time / tau), 0.0)
    at_turn = first + (start - first) * math.exp(-turn / tau)
    after = last + (at_turn - last) * numpy.exp(-(time - turn) / tau)
    return time, VDD * numpy.where(time <= turn, level, after)


def test_off_rail_of_a_settled_sink():
    time, vout = wave(1e-9, 2e-9, True, 1e-11)
    assert off_rail(time, vout, VDD, 1e-9, True) == pytest.approx(0.0, abs=1e-12)
    time, vout = wave(1e-9, 2e-9, False, 1e-11)
    assert off_rail(time, vout, VDD, 1e-9, False) == pytest.approx(0.0, abs=1e-12)
    # the swapped sense is a whole supply off
    assert off_rail(time, vout, VDD, 1e-9, True) == pytest.approx(1.0)


@pytest.mark.parametrize("turn_off, end_off", [(0.0051, 0.0010), (0.0010, 0.0051), (0.0049, 0.0010), (0.0010, 0.0049)])
def test_off_rail_takes_the_larger_offset(turn_off, end_off):
    time = numpy.array([0.0, 1.0, 2.0, 3.0])
    vout = VDD * numpy.array([0.0, 1.0 - turn_off, 0.5, end_off])
    assert off_rail(time, vout, VDD, 1.5, True) == pytest.approx(max(turn_off, end_off))
    assert (off_rail(time, vout, VDD, 1.5, True) <= 0.005) == (max(turn_off, end_off) < 0.005)


def test_off_rail_needs_a_sample_before_the_turn():
    with pytest.raises(ValueError, match="no sample before the input turns"):
        off_rail(numpy.array([1.0, 2.0]), numpy.array([0.0, 0.0]), VDD, 0.5, True)


class Decks:
    """The bench's view of its decks: a ramp, the supply and thresholds, and a deck text per window."""

    vdd = VDD
    thresholds = Thresholds(0.5, 0.2, 0.8)

    def ramp(self, slew):
        return slew / 0.6

    def proof(self, net, kind, name, text, point, window, pins=None):
        return f"* deck of {net.name}\n"


def test_a_window_with_an_unsettled_tail_is_doubled(tmp_path, monkeypatch):
    # A sink with a 0.2 ns delay and a slow 20 ns tail: five times the delay leaves it far off its
    # rail, so the window must grow until the tail has died to 0.5 % of the supply.
    cfg = config.load()
    assert cfg.proof["settle_pct"] == 0.5
    tau_fast, tau_slow, share = 0.29e-9, 20e-9, 0.2
    windows = []

    def simulate(tasks):
        results = []
        for task in tasks:
            for run in task.runs:
                window = float(re.search(r"wnd=(\S+)", " ".join(run.alters)).group(1))
                windows.append(window)
                ramp = decks.ramp(point.slew)
                turn, stop = ramp + window, 2 * ramp + 2 * window
                time = numpy.linspace(0.0, stop, 20001)
                vin = numpy.interp(time, [0, ramp, 2 * ramp, turn, turn + ramp], [0, 0, VDD, VDD, 0])

                def response(t):
                    # input crosses 50 % half a ramp after it starts; the inverting sink falls
                    t = numpy.maximum(t - 1.5 * ramp, 0.0)
                    return (1 - share) * numpy.exp(-t / tau_fast) + share * numpy.exp(-t / tau_slow)

                at_turn = response(numpy.array([turn]))[0]
                after = numpy.maximum(time - turn, 0.0) + 1.5 * ramp
                vout = numpy.where(time <= turn, response(time), 1 - (1 - at_turn) * response(after))
                results.append([engine.Result(True, "", {"time": time, "v(in)": vin, "v(ld1_A)": VDD * vout})])
        return results

    decks = Decks()
    bench = Bench(cfg, cfg.corner("tt_1p20V_25C"), "sg13g2_inv_1", decks, tmp_path, Path("/dev/null"), {})
    monkeypatch.setattr(bench, "simulate", simulate)
    net = Net("line", "drv:Z", ["ld1:A"])
    point = Point(0.1e-9, 1e-15)
    window, references = bench.full([net], {net.name: [point]}, {net.name: ("line", "")})

    final = window[net.name, point]
    assert len(windows) > 1 and final == pytest.approx(windows[-1], rel=1e-5)
    assert final >= 2 * windows[-2] * 0.999
    # the tail is at or below 0.5 % of the supply at the turn, and was not one window before
    assert share * math.exp(-(final - 1.5 * decks.ramp(point.slew)) / tau_slow) <= 0.005
    assert share * math.exp(-(windows[-2] - 1.5 * decks.ramp(point.slew)) / tau_slow) > 0.005
    assert set(references[net.name, point]) == {("ld1:A", False), ("ld1:A", True)}
