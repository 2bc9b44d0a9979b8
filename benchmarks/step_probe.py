"""Step probe: each arc's slowest grid points at the library's time step against a step 16 times finer.

    python benchmarks/step_probe.py --cell sg13g2_mux2_2 [--corner NAME ...] [--dir build/step_probe]

The largest time step of a characterisation run is its window over [library] time_points, and the
window grows with the input ramp. Behind a slow input the step can then be as long as a fast output
edge, which a buffered output (mux2_2, buf_8) still gives, and the edge's 20 % to 80 % slew is read
off a few steps. For every arc of each named cell, at the two slowest slews of its grid at the
lightest load and at the slowest slew at the second-lightest load, this runs the same points with
time_points 16 times larger and prints each edge's delay and slew from both, with the change over
the 5 % or 2 ps allowance. The grid, pilot and windows are those of the characteriser, so the runs
at the library's step are the table entries themselves and come from the shared cache. The fine
runs take a cache folder of their own.
"""

import argparse
import copy
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from avtrunc import config, kit  # noqa: E402
from avtrunc.characterize.cells import load_cell  # noqa: E402
from avtrunc.characterize.command import thresholds  # noqa: E402
from avtrunc.characterize.grid import library_grid, read_grids  # noqa: E402
from avtrunc.characterize.probe import ratio as probe_ratio  # noqa: E402
from avtrunc.characterize.runs import Runs, arc_leakage  # noqa: E402

FINER = 16
ALLOWANCE_PCT = 5.0
ALLOWANCE_PS = 2.0


def ratio(value, reference):
    """|value - reference| over 5 % of the reference or 2 ps, whichever is larger (seconds in)."""
    for number in (value, reference):
        if not isinstance(number, (int, float)) or number != number:
            raise ValueError(f"step probe: {number!r} is not a measured time")
    return probe_ratio(reference, value, ALLOWANCE_PCT, ALLOWANCE_PS * 1e-12)


def changes(coarse, fine):
    """[(ratio, edge, figure, coarse, fine)] of both edges' delay and slew, the largest first."""
    found = []
    for edge in ("rise", "fall"):
        for figure in ("delay", "slew"):
            at_step = getattr(getattr(coarse, edge), figure)
            finer = getattr(getattr(fine, edge), figure)
            found.append((ratio(at_step, finer), edge, figure, at_step, finer))
    return sorted(found, key=lambda entry: entry[0], reverse=True)


def probe_points(slews, loads):
    if len(slews) < 2 or len(loads) < 2:
        raise ValueError(f"step probe: a grid of {len(slews)} by {len(loads)} points has no slowest pair")
    return [(slews[-1], loads[0]), (slews[-2], loads[0]), (slews[-1], loads[1])]


def probe(cfg, corner, cells, folder, cache):
    _, levels = thresholds()
    fine_cfg = copy.deepcopy(cfg)
    fine_cfg.library["time_points"] = cfg.library["time_points"] * FINER
    header = folder / corner.name / "header.sp"
    header.parent.mkdir(parents=True, exist_ok=True)
    header.write_text(kit.model_header(corner, cfg.seeds.get("ngspice", 1)))
    at_step = Runs(cfg, corner, header.resolve(), levels, folder / corner.name / "step", root=Path(cache))
    finer = Runs(fine_cfg, corner, header.resolve(), levels, folder / corner.name / "fine", root=folder / "cache")
    grids = read_grids(cfg.library["grids"])
    rows = []
    for name in cells:
        cell = load_cell(name, folder / "cells")
        leakage = at_step.leakage(cell)
        jobs = []
        for arc in cell.arcs():
            slews, loads = library_grid(cfg, arc, corner, grids)
            points = probe_points(slews, loads)
            # the characteriser's window takes the lightest load of the whole grid, which is loads[0] here too
            jobs.append((cell, arc, points, (slews[0], loads[-1]), arc_leakage(cell, arc, leakage, corner.vdd)))
        for (cell, arc, points, *_), coarse, fine in zip(jobs, at_step.arcs(jobs), finer.arcs(jobs)):
            for point in points:
                rows.append((corner.name, arc.label, point, changes(coarse[point], fine[point])[0]))
    return rows, at_step, finer


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cell", action="append", required=True)
    parser.add_argument("--corner", action="append")
    parser.add_argument("--dir", default="build/step_probe")
    parser.add_argument("--cache", default="build", help="folder whose cache/ holds the characteriser's runs")
    args = parser.parse_args(argv)
    cfg = config.load()
    corners = [cfg.corner(name) for name in args.corner] if args.corner else cfg.corners
    folder = Path(args.dir).resolve()
    print(f"| corner | arc | slew ns | load pF | worst | at time_points {cfg.library['time_points']} ps "
          f"| at {cfg.library['time_points'] * FINER} ps | change over the allowance |")
    print("|---|---|---|---|---|---|---|---|")
    for corner in corners:
        rows, at_step, finer = probe(cfg, corner, args.cell, folder, args.cache)
        for name, label, (slew, load), (share, edge, figure, coarse, fine) in rows:
            print(f"| {name} | {label} | {slew * 1e9:.4g} | {load * 1e12:.4g} | {edge} {figure} "
                  f"| {coarse * 1e12:.2f} | {fine * 1e12:.2f} | {share:.2f} |")
        print(f"<!-- {corner.name}: {at_step.simulated} runs at the library's step simulated, {at_step.cached} "
              f"from the cache; {finer.simulated} fine runs simulated, {finer.cached} from the cache -->")
    return 0


if __name__ == "__main__":
    sys.exit(main())
