"""Proof points at the geometric middle of grid intervals."""

import math


def extend(index, extra):
    """Grid points: the kit's index values and our own added points, sorted and unique."""
    values = sorted(set(float(x) for x in list(index) + list(extra)))
    if len(values) < 2 or values[0] <= 0:
        raise ValueError(f"a grid needs two or more positive points, got {values}")
    return values


def middles(grid, intervals):
    """Geometric middle of each chosen interval; -1 is the last, as in Python."""
    count = len(grid) - 1
    chosen = []
    for number in intervals:
        if not -count <= number < count:
            raise ValueError(f"interval {number} is outside a grid of {count} intervals")
        chosen.append(number % count)
    return [math.sqrt(grid[k] * grid[k + 1]) for k in sorted(set(chosen))]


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
