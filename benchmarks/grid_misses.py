"""Share of grid cells whose centre misses the allowance (5 % or 2 ps) in each arc's tables, at
every corner, on the committed grids. The centres are simulated (or read from the cache) with the
characteriser's own runs."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from avtrunc import config, kit  # noqa: E402
from avtrunc.characterize.cells import load_cell  # noqa: E402
from avtrunc.characterize.command import jobs_of, thresholds  # noqa: E402
from avtrunc.characterize.grid import interpolate, library_grid, read_grids  # noqa: E402
from avtrunc.characterize.probe import TABLES, centres, left_out, ratio, read_results  # noqa: E402
from avtrunc.characterize.runs import Runs  # noqa: E402


def worst_at(measured, slews, loads, point, percent, floor):
    """Largest error over the allowance of the four timing tables at one point."""
    found = 0.0
    for edge, field in TABLES:
        table = [[getattr(getattr(measured[slew, load], edge), field) for load in loads] for slew in slews]
        simulated = getattr(getattr(measured[point], edge), field)
        found = max(found, ratio(simulated, interpolate(slews, loads, table, *point), percent, floor))
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default="build/grid_misses")
    args = parser.parse_args()

    cfg = config.load()
    _, levels = thresholds()
    percent, floor = cfg.proof["allowance_pct"], cfg.proof["allowance_ps"] * 1e-12
    grids = read_grids(cfg.library["grids"])
    cells = [load_cell(name) for name in cfg.library["cells"]]
    results = read_results(cfg.library["probe"])
    print("| corner | arc | written | grid cells | over the allowance | over half of it | worst |")
    print("|---|---|---|---|---|---|---|")
    for corner in cfg.corners:
        folder = Path(args.dir) / corner.name
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.sp"
        header.write_text(kit.model_header(corner, cfg.seeds["ngspice"]))
        runs = Runs(cfg, corner, header.resolve(), levels, folder)
        leakage = {cell.name: runs.leakage(cell) for cell in cells}
        jobs = jobs_of(cfg, runs, cells, grids, leakage, centres)
        out = left_out(results, [cell.name for cell in cells], corner.name)
        for job, measured in zip(jobs, runs.arcs(jobs)):
            slews, loads = library_grid(cfg, job[1], corner, grids)
            ratios = [worst_at(measured, slews, loads, point, percent, floor) for point in centres(slews, loads)]
            over = sum(value > 1 for value in ratios)
            half = sum(value > 0.5 for value in ratios)
            written = "left out" if job[0].name in out else "yes"
            print(f"| {corner.name} | {job[1].label} | {written} | {len(ratios)} | {over} "
                  f"({100 * over / len(ratios):.1f} %) | {half} | {max(ratios):.2f} |")
        print(f"<!-- {corner.name}: {runs.simulated} ngspice runs simulated, {runs.cached} from the cache -->")


if __name__ == "__main__":
    main()
