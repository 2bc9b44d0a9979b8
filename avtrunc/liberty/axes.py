"""Table axes of a driver, shared by the proof and the Liberty: the kit's index values and our
own extra points, up to where the proof needs them.

The slew axis is set per corner and ends at the first candidate at or above the largest sink
slew that the proof's grid points produce at that corner, since the next cell is timed with that
slew. The load axis is the same at every corner and ends at the first candidate that holds the
whole load (wire, receiver pins and the point's receiver load) of the proof's heaviest point,
which is the geometric middle of the last load interval (R13).
"""

import math

from ..errors import InputError, line_in, line_of
from .reader import index_grid


def extend(index, extra):
    """Grid points: the kit's index values and our own added points, sorted and unique."""
    values = sorted(set(float(x) for x in list(index) + list(extra)))
    if len(values) < 2 or values[0] <= 0:
        raise ValueError(f"a grid needs two or more positive points, got {values}")
    return values


def _candidates(index, extra):
    """Each axis that keeps every kit index value and the extra points up to one end, shortest first."""
    values = extend(index, extra)
    last = max(index)
    return [extend(index, [x for x in extra if x <= end]) for end in values if end >= last]


def slew_axis(index, extra, largest):
    """The slew axis that ends at the first candidate at or above the largest sink slew."""
    for axis in _candidates(index, extra):
        if axis[-1] >= largest:
            return axis
    raise ValueError(f"no slew index or extra point reaches the largest sink slew {largest * 1e9:.4g} ns "
                     f"(the last is {extend(index, extra)[-1] * 1e9:.4g} ns)")


def heaviest_point(axis):
    """Receiver load of the heaviest proof point on a load axis: the last interval's geometric middle."""
    return math.sqrt(axis[-2] * axis[-1])


def load_axis(index, extra, heaviest_net):
    """The shortest load axis whose end holds the heaviest net (wire and receiver pins) plus the
    receiver load of the heaviest proof point on that axis."""
    for axis in _candidates(index, extra):
        if heaviest_net + heaviest_point(axis) <= axis[-1]:
            return axis
    axis = extend(index, extra)
    raise ValueError(f"no load index or extra point holds the heaviest whole load: "
                     f"{(heaviest_net + heaviest_point(axis)) * 1e12:.4g} pF against the last "
                     f"{axis[-1] * 1e12:.4g} pF")


def driver_grid(cfg, driver, corner, liberty_path=None):
    """Slew and load axes of a driver's tables at a corner, in seconds and farads."""
    name = getattr(corner, "name", corner)
    if name not in cfg.sink_slew_ns:
        raise InputError(cfg.path, line_of(cfg.path, "[grid.sink_slew_ns]"),
                         f"[grid.sink_slew_ns] gives no largest sink slew for corner {name}")
    if driver not in cfg.load_extra_pf:
        raise InputError(cfg.path, line_of(cfg.path, "[grid.load_extra_pf]"),
                         f"[grid.load_extra_pf] gives no load points for driver {driver}")
    slews_index, loads_index = index_grid(driver, liberty_path)
    try:
        slews = slew_axis(slews_index, [x * 1e-9 for x in cfg.slew_extra_ns], cfg.sink_slew_ns[name] * 1e-9)
    except ValueError as error:
        raise InputError(cfg.path, line_of(cfg.path, "slew_extra_ns ="), f"{driver} at {name}: {error}") from None
    try:
        loads = load_axis(loads_index, [x * 1e-12 for x in cfg.load_extra_pf[driver]], cfg.heaviest_net_pf * 1e-12)
    except ValueError as error:
        raise InputError(cfg.path, line_in(cfg.path, "[grid.load_extra_pf]", f"{driver} = "),
                         f"{driver}: {error}") from None
    return slews, loads
