"""avtrunc characterize: driver Liberty from ngspice runs of each cell's netlist copy."""

import os
from dataclasses import dataclass
from pathlib import Path

from .. import config as configuration
from .. import kit, liberty
from ..cli import Parser
from ..errors import InputError, SimulationError
from ..liberty.axes import driver_grid
from ..liberty.cut import keep_cells
from ..liberty.writer import Writer, kit_header
from ..proof.arcs import check_written
from ..spice.measure import Thresholds
from . import probe
from .cells import load_cell
from .grid import grid_key, library_grid, read_grid_entries, read_grids, write_grids
from .refine import final_probe, refine_grids
from .runs import Runs, arc_leakage
from .slowest import slowest, slowest_arc


@dataclass
class ArcTables:
    arc: object
    slews: list
    loads: list
    points: dict            # {(slew, load): Measured}


@dataclass
class Tables:
    cell: object
    arcs: list              # [ArcTables]: each side state, then the arc without when of each input that has several
    pins: dict              # {pin: PinCapacitance}
    leakage: dict           # {input vector: watts}


@dataclass(frozen=True)
class PinCapacitance:
    """An input's capacitance as written: each figure the largest over the side states that let the
    pin switch the output."""

    rise: float
    fall: float
    capacitance: float      # the largest mean of rise and fall


def largest_capacitance(states):
    """PinCapacitance of [(rise, fall)], one for each side state of an input."""
    states = list(states)
    if not states:
        raise ValueError("an input's capacitance needs one side state or more")
    return PinCapacitance(max(rise for rise, _ in states), max(fall for _, fall in states),
                          max((rise + fall) / 2 for rise, fall in states))


def with_slowest(arcs, tables):
    """[(arc, table)] of each side state of one input, and of its arc without when where there are
    several."""
    found = list(zip(arcs, tables))
    if len(found) > 1:
        found.append((slowest_arc(arcs), slowest(list(tables))))
    return found


def groups_of(cells, corners):
    """{grid key: (cell, [arcs])}: the side states of each input at each corner, which share a grid."""
    found = {}
    for corner in corners:
        for cell in cells:
            for arc in cell.arcs():
                found.setdefault(grid_key(arc, corner), (cell, []))[1].append(arc)
    return found


def arguments(argv):
    parser = Parser(prog="avtrunc characterize", description="write the driver Liberty of one corner")
    parser.add_argument("--corner", help="corner to write (not with --refine)")
    parser.add_argument("--refine", action="store_true",
                        help="refine the grids of the cells at every corner and write the grids file instead")
    parser.add_argument("--probe", action="store_true",
                        help="run the final probe alone on the grids of the grids file, at every corner, and "
                             "write its results instead")
    parser.add_argument("--cell", action="append", help="cell to characterise (default: [library] cells)")
    parser.add_argument("--sample", action="store_true",
                        help="the CI sample: the corner's cells of [library.sample] into OUT/sample, and the "
                             "committed file cut to the same cells into OUT/committed")
    parser.add_argument("--pending", default="signoff/pending",
                        help="pending list that --refine keeps the rows of left-out cells in")
    parser.add_argument("--out", default=None, help="folder of the Liberty file (default liberty, "
                                                    "build/liberty with --sample)")
    parser.add_argument("--cells-dir", default="build/cells", help="folder of the netlist copies")
    parser.add_argument("--dir", default=None, help="run folder (default build/characterize/CORNER)")
    parser.add_argument("--cache", default="build", help="folder whose cache/ holds the ngspice results")
    parser.add_argument("--config", default=None)
    parser.add_argument("--run", default="", help="words naming the run, for the file's comment")
    args = parser.parse_args(argv)
    if [bool(args.corner), args.refine, args.probe].count(True) != 1:
        parser.error("give one of --corner, --refine and --probe")
    if args.sample and (args.cell or args.refine or args.probe):
        parser.error("--sample takes the cells of [library] sample and no --cell, --refine or --probe")
    return args


def library_name(corner):
    return f"avtrunc_sg13g2_{corner.name}"


def header_thresholds(header):
    """The one delay threshold and slew pair of a Liberty header, which must give rise and fall alike."""
    if len({header.input_rise, header.input_fall, header.output_rise, header.output_fall}) != 1:
        raise InputError(header.path, None, "the input and output delay thresholds differ; we take one")
    if header.slew_lower_rise != header.slew_lower_fall or header.slew_upper_rise != header.slew_upper_fall:
        raise InputError(header.path, None, "the rise and fall slew thresholds differ; we take one pair")
    return Thresholds(header.input_rise, header.slew_lower_rise, header.slew_upper_rise)


def thresholds():
    header = liberty.read_header()
    return header, header_thresholds(header)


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
    """Tables of every cell: leakage first, then every arc on its grid, and each pin's capacitance in
    each side state that lets it switch the output."""
    leakage = {cell.name: runs.leakage(cell) for cell in cells}
    jobs = jobs_of(cfg, runs, cells, grids, leakage)
    measured = runs.arcs(jobs)

    tables = []
    for cell in cells:
        arcs, pins = [], {}
        for pin in cell.inputs:
            mine = [(arc, points) for (owner, arc, *_), points in zip(jobs, measured)
                    if owner is cell and arc.pin == pin]
            if not mine:
                raise InputError(cell.netlist, None, f"{cell.name}: input {pin} switches the output in no side state")
            slews, loads = library_grid(cfg, mine[0][0], runs.corner, grids)
            for arc, points in with_slowest([arc for arc, _ in mine], [points for _, points in mine]):
                arcs.append(ArcTables(arc, slews, loads, points))
            pins[pin] = largest_capacitance(runs.pin_capacitance(cell, arc, (slews[0], loads[-1]))
                                            for arc, _ in mine)
        tables.append(Tables(cell, arcs, pins, leakage[cell.name]))
    return tables


def measurer(cfg, cells, corners, args, levels):
    """(measure(grids, extra) for refine_grids and final_probe, the grid keys): each grid's side
    states simulated at its grid points and at extra(slews, loads), corner by corner, in one run
    folder a corner, with the arc without when of an input that has several."""
    groups = groups_of(cells, corners)
    runs_of = {}
    for corner in corners:
        folder = Path(args.dir or "build/characterize") / "refine" / corner.name
        folder.mkdir(parents=True, exist_ok=True)
        models = folder / "header.sp"
        models.write_text(kit.model_header(corner, cfg.seeds.get("ngspice", 1)))
        runs_of[corner.name] = Runs(cfg, corner, models.resolve(), levels, folder, root=Path(args.cache))

    def measure(grids, extra):
        found = {}
        for corner in corners:
            runs = runs_of[corner.name]
            mine = [key for key in grids if key[3] == corner.name]
            if not mine:
                continue
            before = runs.simulated, runs.cached
            leakage, jobs, owners = {}, [], []
            for key in mine:
                cell, arcs = groups[key]
                if cell.name not in leakage:
                    leakage[cell.name] = runs.leakage(cell)
                slews, loads = grids[key]
                points = [(slew, load) for slew in slews for load in loads] + extra(slews, loads)
                for arc in arcs:
                    jobs.append((cell, arc, points, (slews[0], loads[-1]),
                                 arc_leakage(cell, arc, leakage[cell.name], runs.vdd)))
                    owners.append(key)
            tables = runs.arcs(jobs)
            for key in mine:
                arcs = groups[key][1]
                found[key] = with_slowest(arcs, [table for owner, table in zip(owners, tables) if owner == key])
            print(f"{corner.name}: {runs.simulated - before[0]} simulated, {runs.cached - before[1]} from the cache",
                  flush=True)
        return found

    return measure, groups


def refine(cfg, cells, args, levels):
    """Refined grids of every arc and corner, from the proof grids, and their final probe."""
    corners = list(cfg.corners)
    measure, groups = measurer(cfg, cells, corners, args, levels)
    # Every run starts from the proof grids, so that make library gives the same grids each time.
    grids = {key: driver_grid(cfg, cell.name, key[3]) for key, (cell, _) in groups.items()}
    percent, floor = cfg.proof["allowance_pct"], cfg.proof["allowance_ps"] * 1e-12
    refined = refine_grids(grids, measure, cfg.library["refine_passes"], cfg.library["refine_most_points"],
                           percent / 2, floor / 2, label=lambda key, arc: f"{arc.label} at {key[3]}")
    print(f"final probe of every grid cell's centre after {refined.passes} passes", flush=True)
    results = final_probe(refined.grids, measure, lambda key: key[3], percent, floor)
    return refined, results


def probe_grids(cfg, cells, args, levels, grids):
    """The final probe of every arc and corner on the grids of the grids file, which every grid key
    of the cells must have."""
    corners = list(cfg.corners)
    missing = sorted(key for key in groups_of(cells, corners) if key not in grids)
    if missing:
        raise InputError(configuration.ROOT / cfg.library["grids"], None,
                         f"no grid for {', '.join(' '.join(part for part in key if part) for key in missing)}; "
                         f"the final probe alone runs on refined grids")
    measure, groups = measurer(cfg, cells, corners, args, levels)
    percent, floor = cfg.proof["allowance_pct"], cfg.proof["allowance_ps"] * 1e-12
    return final_probe({key: grids[key] for key in groups}, measure, lambda key: key[3], percent, floor)


def merge_probe(cfg, names, results, run):
    """The final probe's results with the entries of the named cells replaced by this run's; the
    grids file is left as it is."""
    path = configuration.ROOT / cfg.library["probe"]
    runs = {}
    old = probe.read_results(path, runs) if path.is_file() else []
    named = set(names)
    runs = {key: value for key, value in runs.items() if key[0] not in named}
    runs.update({(result.cell, result.corner): run for result in results})
    probe.write_results(path, [result for result in old if result.cell not in named] + results, runs)


def merge(cfg, names, refined, results, run, notes):
    """The grids file and the final probe's results with the entries of the named cells replaced by
    this run's, and every other cell's entries, notes and runs kept as they were."""
    grids_path = configuration.ROOT / cfg.library["grids"]
    probe_path = configuration.ROOT / cfg.library["probe"]
    named = set(names)
    entries = read_grid_entries(grids_path)
    grids = {key: axes for key, (axes, _) in entries.items() if key[0] not in named}
    grid_runs = {key: old for key, (_, old) in entries.items() if key[0] not in named}
    kept_notes = []
    if grids_path.is_file():
        kept_notes = [line[4:] for line in grids_path.read_text().splitlines()
                      if line.startswith("#   ") and line[4:].split(" ", 1)[0] not in named]
    probe_runs = {}
    old_results = probe.read_results(probe_path, probe_runs) if probe_path.is_file() else []
    kept = [result for result in old_results if result.cell not in named]
    grids.update(refined.grids)
    grid_runs.update({key: run for key in refined.grids})
    probe_runs = {key: old for key, old in probe_runs.items() if key[0] not in named}
    probe_runs.update({(result.cell, result.corner): run for result in results})
    write_grids(grids_path, grids, grid_runs, kept_notes + notes)
    probe.write_results(probe_path, kept + results, probe_runs)


def keep_rows(path, cells, corners, rows):
    """The pending list with its rows drivers:liberty:CELL/CORNER/present of the given cells and
    corners replaced by rows; every other line stays as it was."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise InputError(path, None, f"cannot read the pending list ({error.strerror})") from None
    ours = {probe.pending_key(cell, corner) for cell in cells for corner in corners}
    kept, at = [], None
    for line in lines:
        words = line.split(None, 1)
        if words and words[0] in ours:
            at = len(kept) if at is None else at
            continue
        kept.append(line)
    at = len(kept) if at is None else at
    text = "\n".join(kept[:at] + list(rows) + kept[at:]) + "\n"
    write_atomic(path, text)


def kept_cells(cfg, names, corner, results):
    """(the named cells kept at a corner, {cell: worst Result} of those that the final probe's
    results leave out, {cell: reason} of those that [[library.left_out]] leaves out). The receiver
    may not be left out."""
    where = configuration.ROOT / cfg.library["probe"]
    out = probe.left_out(results, names, corner.name, where)
    if cfg.receiver.cell in out:
        raise InputError(where, None, f"the final probe of {cfg.receiver.cell} misses at {corner.name}, "
                                      f"and it may not be left out")
    listed = {name: cfg.library["left_out"][name, corner.name] for name in names
              if (name, corner.name) in cfg.library["left_out"] and name not in out}
    return [name for name in names if name not in out and name not in listed], out, listed


# a cell's rows in nets.toml stand under the same key as the cell
PATHS_TOO = "; its path rows in signoff/nets.toml are left out at this corner with it"


def left_rows(cfg, names, corner, results):
    """[(cell, pending row, worst Result or None)] of the named cells left out at a corner: by the
    final probe, with any [[library.left_out]] reason added to its row, else by that list alone."""
    out = probe.left_out(results, names, corner)
    found = []
    for cell in names:
        reason = cfg.library["left_out"].get((cell, corner))
        if cell in out:
            row = probe.pending_row(out[cell]) + (f"; also {reason}" if reason else "")
            found.append((cell, row + PATHS_TOO, out[cell]))
        elif reason is not None:
            found.append((cell, f"{probe.pending_key(cell, corner)}  {reason}{PATHS_TOO}", None))
    return found


def sample_cells(cfg, corner, results):
    """The cells that the CI sample rebuilds at a corner: its [library.sample] cells less those
    that the final probe's results leave out there."""
    return kept_cells(cfg, cfg.library["sample"][corner.name], corner, results)[0]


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
    if args.sample:
        names = list(cfg.library["sample"][corner.name])
    else:
        names = args.cell or list(cfg.library["cells"])
    if len(set(names)) != len(names):
        raise InputError(cfg.path, None, f"a cell is named twice in {', '.join(names)}")
    header, levels = thresholds()
    copied = kit_header()
    cells = [load_cell(name, args.cells_dir) for name in names]
    grids = read_grids(cfg.library["grids"])

    if args.refine or args.probe:
        run = args.run or "no run named"
        if args.refine:
            refined, results = refine(cfg, cells, args, levels)
            notes = [f"{' '.join(part for part in key if part)}: {refined.why[key]}"
                     + (f"; {refined.left[key].ratio:.2f} of the refinement bound at its last probe, "
                        f"{refined.left[key].where}" if key in refined.left else "") for key in sorted(refined.why)]
            merge(cfg, names, refined, results, run, notes)
            for key in sorted(refined.grids):
                slews, loads = refined.grids[key]
                state = f", {refined.why[key]}" if key in refined.why else ", settled"
                print(f"{' '.join(part for part in key if part)}: {len(slews)}x{len(loads)} grid{state}")
        else:
            results = probe_grids(cfg, cells, args, levels, grids)
            merge_probe(cfg, names, results, run)
        rows, missed = [], []
        for corner_of in cfg.corners:
            for cell, row, worst in left_rows(cfg, names, corner_of.name, results):
                rows.append(row)
                if worst is None:
                    print(f"left out: {cell} at {corner_of.name} by [[library.left_out]]")
                    continue
                missed.append(cell)
                print(f"left out: {cell} at {corner_of.name}, {worst.ratio:.2f} of the allowance, {worst.where()}")
        for result in results:
            print(f"final probe {result.cell} {result.pin}{' when ' + result.when if result.when else ''} "
                  f"{result.corner} {result.table}: {result.ratio:.3f}")
        keep_rows(args.pending, names, [corner_of.name for corner_of in cfg.corners], rows)
        if cfg.receiver.cell in missed:
            raise SimulationError(f"the final probe of {cfg.receiver.cell}, the receiver and holder of every proof, "
                                  f"misses, and it may not be left out; see {args.pending}")
        return 0

    names, left, listed = kept_cells(cfg, names, corner,
                                     probe.read_results(configuration.ROOT / cfg.library["probe"]))
    for cell, worst in left.items():
        print(f"left out: {cell} at {corner.name}, {worst.ratio:.2f} of the allowance in the final probe")
    for cell in listed:
        print(f"left out: {cell} at {corner.name} by [[library.left_out]]")
    left = {**left, **listed}
    cells = [cell for cell in cells if cell.name not in left]
    if args.sample:
        committed = keep_cells(Path("liberty") / f"{library_name(corner)}.lib", names)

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

    # each proof driver's arc must be among the arcs written
    written = liberty.read_library(out)
    for cell in cfg.proof["drivers"]:
        if cell in written.cells:
            check_written(cfg, cell, written)

    print(f"{out}: {len(tables)} cells at {corner.name}")
    for tables_of in tables:
        for entry in tables_of.arcs:
            print(f"  {entry.arc.label}: {len(entry.slews)}x{len(entry.loads)} grid")
    for label, count in runs.by_arc.items():
        print(f"  runs of {label}: {count}")
    print(f"ngspice runs: {runs.simulated} simulated, {runs.cached} from the cache")
    return 0
