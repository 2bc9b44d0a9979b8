"""Threshold crossings, delay and slew of sampled waveforms.

A waveform that rings is measured at its last crossing in the window, because the level has
settled after it. Thresholds are fractions of the supply, read from the kit's Liberty header.
"""

from dataclasses import dataclass

import numpy


class NotCrossed(Exception):
    """The waveform never reached the level inside the window."""


def crossings(time, value, level, rising):
    """Times where value passes level in the given sense, by linear interpolation."""
    time = numpy.asarray(time, dtype=float)
    value = numpy.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise ValueError("time and value must be equal-length arrays of two or more samples")
    below = value < level
    if rising:
        index = numpy.nonzero(below[:-1] & ~below[1:])[0]
    else:
        index = numpy.nonzero(~below[:-1] & below[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def last_crossing(time, value, level, rising, start, stop):
    found = crossings(time, value, level, rising)
    found = found[(found >= start) & (found <= stop)]
    if found.size == 0:
        raise NotCrossed(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} V "
                         f"between {start:.4g} s and {stop:.4g} s")
    return float(found[-1])


@dataclass(frozen=True)
class Thresholds:
    delay: float            # fraction of the supply, input and output
    slew_low: float
    slew_high: float


@dataclass(frozen=True)
class Edge:
    """One output edge: its 50 % delay from the input and its slew between the slew thresholds."""

    delay: float
    slew: float
    rising: bool
    settle: float           # last threshold crossing, from the window start


def measure_edge(time, vin, vout, vdd, thresholds, input_rising, output_rising, start, stop):
    """Delay and slew of one edge inside [start, stop]."""
    t_in = last_crossing(time, vin, thresholds.delay * vdd, input_rising, start, stop)
    t_out = last_crossing(time, vout, thresholds.delay * vdd, output_rising, start, stop)
    t_low = last_crossing(time, vout, thresholds.slew_low * vdd, output_rising, start, stop)
    t_high = last_crossing(time, vout, thresholds.slew_high * vdd, output_rising, start, stop)
    slew = t_high - t_low if output_rising else t_low - t_high
    settle = max(t_out, t_low, t_high) - start
    return Edge(t_out - t_in, slew, output_rising, settle)


def allowance(full_value, percent, floor):
    """Allowed error: percent of the full net's value or the floor, whichever is larger."""
    return max(abs(full_value) * percent / 100.0, floor)


def charge_over_swing(time, current, turn, swing):
    """Input capacitance of a pulse's first and second edge: the charge of its source current
    before and after the turn, over the swing."""
    time = numpy.asarray(time, dtype=float)
    current = numpy.asarray(current, dtype=float)
    if time.shape != current.shape or not time[0] < turn < time[-1]:
        raise ValueError("the run must hold samples on both sides of the turn")
    found = []
    for keep in (time <= turn, time >= turn):
        found.append(abs(float(numpy.trapezoid(current[keep], time[keep]))) / swing)
    return tuple(found)


def off_rail(time, vout, vdd, turn, first_rising):
    """How far a sink sits from the rail it should have reached, over the supply: the larger of the
    offset when the input turns and at the end of the run."""
    before = numpy.nonzero(time <= turn)[0]
    if before.size == 0:
        raise ValueError(f"the run holds no sample before the input turns at {turn:.4g} s")
    first, last = (1.0, 0.0) if first_rising else (0.0, 1.0)
    return max(abs(vout[before[-1]] / vdd - first), abs(vout[-1] / vdd - last))
