"""Proof points: geometric middles of the driver's grid intervals, and the named stress points."""

import math
from dataclasses import dataclass


@dataclass(frozen=True)
class Point:
    """An input slew and the net's total receiver load, shared equally among its sinks."""

    slew: float
    load: float
    stress: str = ""             # name of a stress point; empty for a grid point

    def sink_load(self, net):
        return self.load / len(net.sinks)

    def label(self, net):
        """The name a point's outcomes are judged and listed under."""
        return f"{net.name}@{self.stress}" if self.stress else net.name


def interval(number, count):
    """Interval number from 0 of a grid of count intervals; -1 is the last and "middle" is count // 2."""
    if number == "middle":
        return count // 2
    if isinstance(number, bool) or not isinstance(number, int) or not -count <= number < count:
        raise ValueError(f"interval {number!r} is outside a grid of {count} intervals")
    return number % count


def middle(grid, number):
    chosen = interval(number, len(grid) - 1)
    return math.sqrt(grid[chosen] * grid[chosen + 1])


def middles(grid, intervals):
    """Geometric middle of each chosen interval, in grid order and each once."""
    count = len(grid) - 1
    chosen = sorted({interval(number, count) for number in intervals})
    return [math.sqrt(grid[k] * grid[k + 1]) for k in chosen]


def offset(value, grid):
    """Distance from value to its nearest grid point, in shares of its own interval (log scale).

    A geometric middle gives 0.5. A value outside the grid is an error.
    """
    if not grid[0] < value < grid[-1]:
        raise ValueError(f"{value:.4g} lies outside the grid {grid[0]:.4g} to {grid[-1]:.4g}")
    for low, high in zip(grid, grid[1:]):
        if low <= value <= high:
            share = math.log(value / low) / math.log(high / low)
            return min(share, 1.0 - share)
    raise AssertionError("unreachable")


def grid_points(slews, loads, slew_intervals, load_intervals):
    """Every pairing of the chosen slew and load middles, each at least a quarter interval off the grid."""
    points = []
    for slew in middles(slews, slew_intervals):
        for load in middles(loads, load_intervals):
            for value, grid, axis in ((slew, slews, "slew"), (load, loads, "load")):
                if offset(value, grid) < 0.25:
                    raise ValueError(f"{axis} point {value:.4g} lies within a quarter interval of the grid")
            points.append(Point(slew, load))
    return points


def sample_points(slews, loads, pairs):
    """The points of (slew interval, load interval) pairs, each once, in the order given."""
    points = []
    for slew_number, load_number in pairs:
        point = Point(middle(slews, slew_number), middle(loads, load_number))
        if point not in points:
            points.append(point)
    return points


def stress_points(stress, driver, net):
    """The configuration's stress points of this driver and net, at their own load at each sink."""
    return [Point(entry.slew, entry.sink_load * len(net.sinks), entry.name)
            for entry in stress if entry.driver == driver and entry.case == net.base]


def by_load(points):
    """Points grouped by load, in first-seen order: {load: [points]}."""
    groups = {}
    for point in points:
        groups.setdefault(point.load, []).append(point)
    return groups


def outside_grid(net, wire, point, receiver_pin, slews_seen, slews, loads):
    """Why a grid point of a net leaves the driver's grid, or an empty list.

    The driver's whole load is the wire, the point's receiver load and every receiver's pin (one
    capacitance for all, or a sink's own from a dict), and
    every output slew seen at the net's sinks must lie inside the slew axis too (R13).
    """
    problems = []
    if isinstance(receiver_pin, dict):
        pins = sum(receiver_pin[sink] for sink in net.sinks)
    else:
        pins = len(net.sinks) * receiver_pin
    whole = wire + point.load + pins
    if whole > loads[-1]:
        problems.append(f"{net.name}: whole load {whole * 1e12:.4g} pF at the point of "
                        f"{point.load * 1e12:.4g} pF lies past the last grid load {loads[-1] * 1e12:.4g} pF")
    if slews_seen:
        worst = max(slews_seen)
        if worst > slews[-1]:
            problems.append(f"{net.name}: output slew {worst * 1e9:.4g} ns at the point of "
                            f"{point.slew * 1e9:.4g} ns, {point.load * 1e12:.4g} pF lies past the last grid "
                            f"slew {slews[-1] * 1e9:.4g} ns")
    return problems
