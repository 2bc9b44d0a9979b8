"""Edges of a proof run and their comparison with the full net.

An edge is either measured (spice.measure.Edge) or unfinished: the waveform had not passed its
thresholds by the end of its window. An unfinished edge still bounds the model's delay and slew
from below, so a grossly wrong model fails its row by value and the bench ends normally.
"""

import math
from dataclasses import dataclass

from ..spice.measure import Edge, NotCrossed, allowance, last_crossing, measure_edge


@dataclass(frozen=True)
class Unfinished:
    """An edge cut off by the end of its window, with the least delay and slew it can have."""

    rising: bool
    delay_at_least: float
    slew_at_least: float


@dataclass(frozen=True)
class Comparison:
    delay_ratio: float
    slew_ratio: float
    model_delay: float = math.nan
    model_slew: float = math.nan
    bound: bool = False          # the ratios are lower bounds from an unfinished edge
    refused: str = ""            # why the model's checks kept it from being simulated


def measure(time, vin, vout, vdd, thresholds, input_rising, output_rising, start, stop):
    """Edge or Unfinished of one output edge inside [start, stop]; the input must have crossed."""
    try:
        return measure_edge(time, vin, vout, vdd, thresholds, input_rising, output_rising, start, stop)
    except NotCrossed:
        pass

    t_in = last_crossing(time, vin, thresholds.delay * vdd, input_rising, start, stop)
    try:
        delay = last_crossing(time, vout, thresholds.delay * vdd, output_rising, start, stop) - t_in
    except NotCrossed:
        delay = stop - t_in
    first = thresholds.slew_low if output_rising else thresholds.slew_high
    try:
        slew = stop - last_crossing(time, vout, first * vdd, output_rising, start, stop)
    except NotCrossed:
        slew = 0.0
    return Unfinished(output_rising, max(delay, 0.0), max(slew, 0.0))


def compare(reference, model, percent, floor):
    """Errors of a model edge over the allowance (percent of the full net's value or floor)."""
    if not isinstance(reference, Edge):
        raise TypeError("the full net's edge must be measured")
    if reference.rising != model.rising:
        raise ValueError("a model edge is compared with the full net's edge of the same sense")
    delay_allowed = allowance(reference.delay, percent, floor)
    slew_allowed = allowance(reference.slew, percent, floor)
    if isinstance(model, Unfinished):
        return Comparison(max(0.0, model.delay_at_least - reference.delay) / delay_allowed,
                          max(0.0, model.slew_at_least - reference.slew) / slew_allowed, bound=True)
    return Comparison(abs(model.delay - reference.delay) / delay_allowed,
                      abs(model.slew - reference.slew) / slew_allowed, model.delay, model.slew)
