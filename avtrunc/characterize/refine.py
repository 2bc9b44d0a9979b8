"""make library: grid points added where linear interpolation between grid points misses ngspice."""

from dataclasses import dataclass

from .grid import interpolate, midpoints

TABLES = (("rise", "delay"), ("rise", "slew"), ("fall", "delay"), ("fall", "slew"))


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


def ratio(simulated, interpolated, percent, floor):
    return abs(interpolated - simulated) / max(abs(simulated) * percent / 100.0, floor)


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
