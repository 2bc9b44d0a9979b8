"""avtrunc characterize: driver Liberty from ngspice runs of each cell's netlist copy."""

import os
from dataclasses import dataclass
from pathlib import Path

from .. import config as configuration
from .. import kit, liberty
from ..cli import Parser
from ..errors import InputError, SimulationError
from ..liberty.cut import keep_cells
from ..liberty.writer import Writer, kit_header
from ..spice.measure import Thresholds
from .cells import load_cell
from .grid import grid_key, library_grid, read_grids, write_grids
from .refine import additions, probes
from .runs import Runs, arc_leakage


@dataclass
class ArcTables:
    arc: object
    slews: list
    loads: list
    points: dict            # {(slew, load): Measured}


@dataclass
class Tables:
    cell: object
    arcs: list              # [ArcTables]
    pins: dict              # {pin: (rise capacitance, fall capacitance)}
    leakage: dict           # {input vector: watts}

    def conditional(self, arc):
        return sum(1 for other in self.arcs if other.arc.pin == arc.pin) > 1


def arguments(argv):
    parser = Parser(prog="avtrunc characterize", description="write the driver Liberty of one corner")
    parser.add_argument("--corner", help="corner to write (not with --refine)")
    parser.add_argument("--refine", action="store_true",
                        help="refine the grids of the cells at every corner and write the grids file instead")
    parser.add_argument("--cell", action="append", help="cell to characterise (default: [library] cells)")
    parser.add_argument("--sample", action="store_true",
                        help="the CI sample: the cells of [library] sample into OUT/sample, and the committed "
                             "file cut to the same cells into OUT/committed")
    parser.add_argument("--out", default=None, help="folder of the Liberty file (default liberty, "
                                                    "build/liberty with --sample)")
    parser.add_argument("--cells-dir", default="build/cells", help="folder of the netlist copies")
    parser.add_argument("--dir", default=None, help="run folder (default build/characterize/CORNER)")
    parser.add_argument("--cache", default="build", help="folder whose cache/ holds the ngspice results")
    parser.add_argument("--config", default=None)
    parser.add_argument("--run", default="", help="words naming the run, for the file's comment")
    args = parser.parse_args(argv)
    if bool(args.corner) == args.refine:
        parser.error("give either --corner or --refine")
    if args.sample and (args.cell or args.refine):
        parser.error("--sample takes the cells of [library] sample and no --cell or --refine")
    return args


def library_name(corner):
    return f"avtrunc_sg13g2_{corner.name}"


def thresholds():
    header = liberty.read_header()
    if len({header.input_rise, header.input_fall, header.output_rise, header.output_fall}) != 1:
        raise InputError(header.path, None, "the input and output delay thresholds differ; we take one")
    if header.slew_lower_rise != header.slew_lower_fall or header.slew_upper_rise != header.slew_upper_fall:
        raise InputError(header.path, None, "the rise and fall slew thresholds differ; we take one pair")
    return header, Thresholds(header.input_rise, header.slew_lower_rise, header.slew_upper_rise)


def jobs_of(cfg, runs, cells, grids, leakage, extra=None):
    """One job for each arc of every cell: its grid points (and extra(slews, loads) points), pilot and leakage."""
    jobs = []
    for cell in cells:
        for arc in cell.arcs():
            slews, loads = library_grid(cfg, arc, runs.corner, grids)
            points = [(slew, load) for slew in slews for load in loads]
            if extra:
                points += extra(slews, loads)
            jobs.append((cell, arc, points, (slews[0], loads[-1]),
                         arc_leakage(cell, arc, leakage[cell.name], runs.vdd)))
    return jobs


def characterise(cfg, runs, cells, grids):
    """Tables of every cell: leakage first, then every arc on its grid, and each pin's capacitance."""
    leakage = {cell.name: runs.leakage(cell) for cell in cells}
    jobs = jobs_of(cfg, runs, cells, grids, leakage)
    measured = runs.arcs(jobs)

    tables = []
    for cell in cells:
        arcs = []
        for (owner, arc, *_), points in zip(jobs, measured):
            if owner is cell:
                slews, loads = library_grid(cfg, arc, runs.corner, grids)
                arcs.append(ArcTables(arc, slews, loads, points))
        pins = {}
        for entry in arcs:
            if entry.arc.pin not in pins:
                pins[entry.arc.pin] = runs.pin_capacitance(cell, entry.arc, (entry.slews[0], entry.loads[-1]))
        multiple = sorted({entry.arc.pin for entry in arcs
                           if sum(other.arc.pin == entry.arc.pin for other in arcs) > 1})
        if multiple:
            raise InputError(cell.netlist, None, f"{cell.name}: pins {', '.join(multiple)} switch the output in "
                                                 f"more than one side state, which the writer does not take yet")
        tables.append(Tables(cell, arcs, pins, leakage[cell.name]))
    return tables


def rounded(value):
    """A grid value as the grids file keeps it, to six significant digits."""
    return float(f"{value:.6g}")


def refine(cfg, cells, grids, args, levels):
    """Grids with every interval midpoint that misses added, arc by arc and corner by corner, pass
    after pass. Returns the grids, the worst miss left of each arc and corner, and whether every
    grid settled within the passes."""
    percent = cfg.proof["allowance_pct"] / 2
    floor = cfg.proof["allowance_ps"] * 1e-12 / 2
    # Every run starts from the proof grids, so that make library gives the same grids each time.
    grids = dict(grids)
    for corner in cfg.corners:
        for cell in cells:
            for arc in cell.arcs():
                grids[grid_key(arc, corner)] = library_grid(cfg, arc, corner, {})
    open_grids = set(grids)
    left = {}

    runs_of = {}
    for corner in cfg.corners:
        folder = Path(args.dir or "build/characterize") / "refine" / corner.name
        folder.mkdir(parents=True, exist_ok=True)
        models = folder / "header.sp"
        models.write_text(kit.model_header(corner, cfg.seeds.get("ngspice", 1)))
        runs_of[corner.name] = Runs(cfg, corner, models.resolve(), levels, folder, root=Path(args.cache))

    for number in range(1, cfg.library["refine_passes"] + 1):
        for corner in cfg.corners:
            runs = runs_of[corner.name]
            leakage = {cell.name: runs.leakage(cell) for cell in cells}
            jobs = [job for job in jobs_of(cfg, runs, cells, grids, leakage, probes)
                    if grid_key(job[1], corner) in open_grids]
            for job, measured in zip(jobs, runs.arcs(jobs) if jobs else []):
                key = grid_key(job[1], corner)
                slews, loads = grids[key]
                label = f"{job[1].label} at {corner.name}"
                more_slews, more_loads, miss = additions([(label, measured)], slews, loads, percent, floor)
                left[key] = miss
                if more_slews or more_loads:
                    grids[key] = (sorted(set(slews) | {rounded(x) for x in more_slews}),
                                  sorted(set(loads) | {rounded(x) for x in more_loads}))
                    print(f"pass {number} {label}: {len(more_slews)} slews and {len(more_loads)} loads added, "
                          f"worst {miss.ratio:.2f} of the bound ({miss.where})", flush=True)
                else:
                    open_grids.discard(key)
            print(f"pass {number} {corner.name}: {runs.simulated} simulated, {runs.cached} from the cache",
                  flush=True)
        if not open_grids:
            return grids, left, True
    return grids, {key: left[key] for key in open_grids}, False


def write_atomic(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    temporary.write_text(text)
    temporary.replace(path)


def main(argv=None):
    args = arguments(argv)

    # every input read before any run
    cfg = configuration.load(args.config)
    corner = cfg.corner(args.corner) if args.corner else None
    names = args.cell or list(cfg.library["sample" if args.sample else "cells"])
    if len(set(names)) != len(names):
        raise InputError(cfg.path, None, f"a cell is named twice in {', '.join(names)}")
    header, levels = thresholds()
    copied = kit_header()
    cells = [load_cell(name, args.cells_dir) for name in names]
    grids = read_grids(cfg.library["grids"])
    if args.sample:
        committed = keep_cells(Path("liberty") / f"{library_name(corner)}.lib", [cell.name for cell in cells])

    if args.refine:
        grids, left, settled = refine(cfg, cells, grids, args, levels)
        notes = [f"{' '.join(part for part in key if part)}: {left[key].ratio:.2f} of the refinement bound in the "
                 f"last pass, {left[key].where}" for key in sorted(left)]
        write_grids(configuration.ROOT / cfg.library["grids"], grids, args.run or "no run named", notes)
        for key in sorted(grids):
            slews, loads = grids[key]
            miss = left.get(key)
            state = f", still {miss.ratio:.2f} of the bound ({miss.where})" if miss else ""
            print(f"{' '.join(part for part in key if part)}: {len(slews)}x{len(loads)} grid{state}")
        if not settled:
            print(f"{len(left)} grids still missed in the last of {cfg.library['refine_passes']} passes")
        return 0

    folder = Path(args.dir or f"build/characterize/{corner.name}")
    folder.mkdir(parents=True, exist_ok=True)
    models = folder / "header.sp"
    models.write_text(kit.model_header(corner, cfg.seeds.get("ngspice", 1)))
    runs = Runs(cfg, corner, models.resolve(), levels, folder, root=Path(args.cache))
    try:
        tables = characterise(cfg, runs, cells, grids)
    except SimulationError as error:
        raise SimulationError(f"{error}\nno Liberty written for {corner.name}") from None

    name = library_name(corner)
    comment = f"avtrunc characterize, ngspice runs of the kit's cell netlists at {corner.name}"
    writer = Writer(name, corner, comment, copied, (header.time, header.capacitance, header.voltage))
    run = f" ({args.run})" if args.run else ""
    text = writer.text(tables, f"Generated by avtrunc characterize{run} from ngspice runs; make library writes it")
    if args.sample:
        folder = Path(args.out or "build/liberty")
        out = folder / "sample" / f"{name}.lib"
        write_atomic(folder / "committed" / f"{name}.lib", committed)
    else:
        out = Path(args.out or "liberty") / f"{name}.lib"
    write_atomic(out, text)

    print(f"{out}: {len(tables)} cells at {corner.name}")
    for tables_of in tables:
        for entry in tables_of.arcs:
            print(f"  {entry.arc.label}: {len(entry.slews)}x{len(entry.loads)} grid")
    for label, count in runs.by_arc.items():
        print(f"  runs of {label}: {count}")
    print(f"ngspice runs: {runs.simulated} simulated, {runs.cached} from the cache")
    return 0
