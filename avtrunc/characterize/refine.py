"""make library: grid points added where linear interpolation between grid points misses ngspice,
pass after pass up to the configured counts, then the final probe of every grid cell's centre."""

from dataclasses import dataclass

from .grid import interpolate, midpoints
from .probe import TABLES, centres, ratio, worst_cells


@dataclass
class Miss:
    """The worst probe of one interval midpoint: its error over the refinement bound."""

    ratio: float
    where: str


def probes(slews, loads):
    """Midpoints of every slew interval at each load, of every load interval at each slew, and cell centres."""
    slew_mids, load_mids = midpoints(slews), midpoints(loads)
    points = [(slew, load) for slew in slew_mids for load in loads]
    points += [(slew, load) for slew in slews for load in load_mids]
    points += [(slew, load) for slew in slew_mids for load in load_mids]
    return points


def worst(measured, slews, loads, point, percent, floor, label):
    """Largest error over the bound of the four timing tables at one probe point."""
    found = Miss(0.0, "")
    for edge, field in TABLES:
        table = [[getattr(getattr(measured[slew, load], edge), field) for load in loads] for slew in slews]
        simulated = getattr(getattr(measured[point], edge), field)
        value = ratio(simulated, interpolate(slews, loads, table, *point), percent, floor)
        if value > found.ratio:
            found = Miss(value, f"{label} {edge} {field} at {point[0] * 1e9:.4g} ns, {point[1] * 1e12:.4g} pF: "
                                f"table {interpolate(slews, loads, table, *point) * 1e12:.1f} ps, "
                                f"ngspice {simulated * 1e12:.1f} ps")
    return found


def additions(results, slews, loads, percent, floor):
    """Slew and load midpoints to add, from [(label, {(slew, load): Measured})] over every arc and corner.

    An axis midpoint that misses adds itself. A cell centre that misses while neither of its
    intervals is added adds the interval whose midpoints on the cell's own edges miss by more.
    """
    slew_mids, load_mids = midpoints(slews), midpoints(loads)
    none = Miss(0.0, "")
    edge_slew, edge_load, centre = {}, {}, {}

    def keep(table, key, found):
        if found.ratio > table.get(key, none).ratio:
            table[key] = found

    for label, measured in results:
        for i, slew in enumerate(slew_mids):
            for j, load in enumerate(loads):
                keep(edge_slew, (i, j), worst(measured, slews, loads, (slew, load), percent, floor, label))
        for j, load in enumerate(load_mids):
            for i, slew in enumerate(slews):
                keep(edge_load, (i, j), worst(measured, slews, loads, (slew, load), percent, floor, label))
        for i, slew in enumerate(slew_mids):
            for j, load in enumerate(load_mids):
                keep(centre, (i, j), worst(measured, slews, loads, (slew, load), percent, floor, label))

    add_slews = {i for (i, _), miss in edge_slew.items() if miss.ratio > 1}
    add_loads = {j for (_, j), miss in edge_load.items() if miss.ratio > 1}
    for (i, j), miss in centre.items():
        if miss.ratio > 1 and i not in add_slews and j not in add_loads:
            slew_side = max(edge_slew.get((i, j), none).ratio, edge_slew.get((i, j + 1), none).ratio)
            load_side = max(edge_load.get((i, j), none).ratio, edge_load.get((i + 1, j), none).ratio)
            if slew_side >= load_side:
                add_slews.add(i)
            else:
                add_loads.add(j)
    found = [miss for table in (edge_slew, edge_load, centre) for miss in table.values() if miss.ratio > 1]
    return ([slew_mids[i] for i in sorted(add_slews)], [load_mids[j] for j in sorted(add_loads)],
            max(found, key=lambda miss: miss.ratio, default=None))


def rounded(value):
    """A grid value as the grids file keeps it, to six significant digits."""
    return float(f"{value:.6g}")


@dataclass
class Refined:
    grids: dict             # {key: (slews, loads)}
    left: dict              # {key: Miss} of the grids that missed the bound when refinement ended
    why: dict               # {key: why refinement ended for that grid before it settled}
    passes: int             # passes run


def refine_grids(grids, measure, passes, most, percent, floor, label=lambda key, arc: arc.label, say=print):
    """Grids with every probed interval midpoint and cell centre that misses percent or floor added,
    pass after pass, until every grid settles, passes run out or an axis would pass most points.

    measure(grids, extra) simulates each grid of {key: (slews, loads)} at its grid points and at
    extra(slews, loads), returning {key: [(arc, {(slew, load): Measured})]}, one entry for each arc
    that the grid carries: the side states of an input and their arc without when share one grid,
    and a midpoint is added where any of them misses. label(key, arc) names an arc in the
    messages. A grid that would grow past most points on an axis keeps the points it has and stops,
    with its miss.
    """
    def name(key):
        return " ".join(part for part in key if part)

    grids = dict(grids)
    open_keys = sorted(grids)
    left, why = {}, {}
    number = 0
    for number in range(1, passes + 1):
        if not open_keys:
            number -= 1
            break
        measured = measure({key: grids[key] for key in open_keys}, probes)
        still = []
        for key in open_keys:
            slews, loads = grids[key]
            more_slews, more_loads, miss = additions([(label(key, arc), table) for arc, table in measured[key]],
                                                     slews, loads, percent, floor)
            if not (more_slews or more_loads):
                left.pop(key, None)
                continue
            left[key] = miss
            grown = (sorted(set(slews) | {rounded(x) for x in more_slews}),
                     sorted(set(loads) | {rounded(x) for x in more_loads}))
            if max(len(grown[0]), len(grown[1])) > most:
                why[key] = (f"pass {number} would take its grid to {len(grown[0])}x{len(grown[1])}, past "
                            f"{most} points on an axis")
                say(f"pass {number} {name(key)}: stopped, {why[key]}; worst {miss.ratio:.2f} of the bound "
                    f"({miss.where})")
                continue
            grids[key] = grown
            still.append(key)
            say(f"pass {number} {name(key)}: {len(more_slews)} slews and {len(more_loads)} loads added, "
                f"worst {miss.ratio:.2f} of the bound ({miss.where})")
        open_keys = still
    for key in open_keys:
        why[key] = (f"the points that pass {number} added were not probed again" if number
                    else "no refinement pass ran")
    return Refined(grids, {key: left[key] for key in why if key in left}, why, number)


def final_probe(grids, measure, corner_of, percent, floor):
    """[probe.Result] of every table of every arc of every grid: its worst cell centre against the
    allowance.

    measure is as for refine_grids; corner_of(key) names the corner.
    """
    keys = sorted(grids)
    measured = measure(grids, centres)
    results = []
    for key in keys:
        slews, loads = grids[key]
        for arc, table in measured[key]:
            results += worst_cells(arc, corner_of(key), table, slews, loads, percent, floor)
    return results
