import math

import numpy
import pytest

from avtrunc.spice.measure import (NotCrossed, Thresholds, allowance, charge_over_swing, crossings, last_crossing,
                                   measure_edge)

LIBERTY = Thresholds(0.5, 0.2, 0.8)


def ramp_and_response(tau, rising_output=True):
    time = numpy.linspace(0, 20e-9, 200001)
    vin = numpy.clip((time - 1e-9) / 1e-9, 0, 1)
    start = 1.5e-9
    rise = numpy.where(time > start, 1 - numpy.exp(-(time - start) / tau), 0.0)
    return time, vin, (rise if rising_output else 1 - rise)


def test_crossing_of_a_line():
    found = crossings([0, 1, 2], [0, 1, 2], 0.25, rising=True)
    assert found == pytest.approx([0.25])
    assert crossings([0, 1, 2], [0, 1, 2], 0.25, rising=False).size == 0


def test_last_crossing_of_a_ringing_wave():
    time = numpy.array([0, 1, 2, 3, 4.0])
    value = numpy.array([0, 1, 0.4, 0.8, 0.7])
    assert last_crossing(time, value, 0.5, True, 0, 4) == pytest.approx(2.25)
    assert last_crossing(time, value, 0.5, True, 0, 2) == pytest.approx(0.5)


def test_edge_against_hand_calculation():
    tau = 2e-9
    time, vin, vout = ramp_and_response(tau)
    edge = measure_edge(time, vin, vout, 1.0, LIBERTY, True, True, 0, 20e-9)
    # input crosses 50 % at 1.5 ns, so the delay is tau ln 2 and the slew tau ln 4
    assert edge.delay == pytest.approx(tau * math.log(2), rel=1e-4, abs=0)
    assert edge.slew == pytest.approx(tau * math.log(4), rel=1e-4, abs=0)


def test_falling_edge_and_swapped_sense():
    tau = 1e-9
    time, vin, vout = ramp_and_response(tau, rising_output=False)
    edge = measure_edge(time, vin, vout, 1.0, LIBERTY, True, False, 0, 20e-9)
    assert edge.slew == pytest.approx(tau * math.log(4), rel=1e-4, abs=0)
    with pytest.raises(NotCrossed):
        measure_edge(time, vin, vout, 1.0, LIBERTY, True, True, 0, 20e-9)


def test_supply_scales_the_levels():
    tau = 1e-9
    time, vin, vout = ramp_and_response(tau)
    edge = measure_edge(time, 0.75 * vin, 0.75 * vout, 0.75, LIBERTY, True, True, 0, 20e-9)
    assert edge.delay == pytest.approx(tau * math.log(2), rel=1e-4, abs=0)


def test_not_crossed_inside_the_window():
    tau = 2e-9
    time, vin, vout = ramp_and_response(tau)
    with pytest.raises(NotCrossed):
        measure_edge(time, vin, vout, 1.0, LIBERTY, True, True, 0, 2e-9)


def test_garbled_waveform_fails():
    with pytest.raises(ValueError):
        crossings([0, 1], [0, 1, 2], 0.5, True)
    with pytest.raises(ValueError):
        crossings([0], [0], 0.5, True)


def test_allowance_limits():
    # 5 % of 1 ns is 50 ps; 5 % of 20 ps is 1 ps, under the 2 ps floor
    assert allowance(1e-9, 5, 2e-12) == pytest.approx(50e-12, rel=1e-6, abs=0)
    assert allowance(-1e-9, 5, 2e-12) == pytest.approx(50e-12, rel=1e-6, abs=0)
    assert allowance(40e-12, 5, 2e-12) == pytest.approx(2e-12, rel=1e-6, abs=0)
    assert allowance(40.1e-12, 5, 2e-12) > 2e-12
    assert allowance(20e-12, 5, 2e-12) == 2e-12


def test_charge_over_swing_of_each_edge():
    # 3 fF charged over 1 V on the rise, 2 fF given back on the fall, as a source current
    time = numpy.linspace(0, 4e-9, 4001)
    current = numpy.where(time < 1e-9, -3e-15 / 1e-9, 0.0) + numpy.where((time > 2e-9) & (time < 3e-9), 2e-15 / 1e-9, 0.0)
    rise, fall = charge_over_swing(time, current, 2e-9, 1.0)
    assert rise == pytest.approx(3e-15, rel=2e-3) and fall == pytest.approx(2e-15, rel=2e-3)
    # unequal edges in the other order, and a swing of 2 V halves both
    assert charge_over_swing(time, current[::-1], 2e-9, 2.0) == pytest.approx((1e-15, 1.5e-15), rel=2e-3)


def test_charge_over_swing_needs_the_turn_inside_the_run():
    time = numpy.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError, match="both sides of the turn"):
        charge_over_swing(time, numpy.zeros(11), 2e-9, 1.0)
    with pytest.raises(ValueError):
        charge_over_swing(time, numpy.zeros(10), 0.5e-9, 1.0)
