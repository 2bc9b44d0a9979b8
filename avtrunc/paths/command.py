"""avtrunc paths: driver and wire timed by OpenSTA against the same path in ngspice, behind one driver."""

import math
from pathlib import Path

from .. import config as configuration
from ..checks import REFUSED_RATIO
from ..errors import InputError, SimulationError
from ..liberty import kit_liberty, read_header, read_library
from ..parasitics.spef import write_pi_tcl, write_rnet
from ..proof import pending as pending_list
from ..proof.command import (bench_parser, full_nets, held_units, parse, prepare, receiver_text,
                             strongest_hold)
from ..proof.bench import point_loads
from ..proof.models import PiKind
from ..reduce.pi import fit_pi
from ..spice.measure import allowance
from ..sta.paths import time_paths
from .design import Copy, detailed_copy, driver_arc_pins, reduced_copy, write_verilog
from .records import PathOutcome, summarise, write_csv

# the whole path's delay is held to this share of the ngspice path delay
PATH_PCT = 10.0

# OpenSTA's own reductions of the detailed net, by the delay calculator that reduces it. The
# detailed file is read whole: read_spef -reduce under dmp_ceff_two_pole gives every load pin the
# driver's own arrival, with no wire delay at all.
REDUCTIONS = {"pi_elmore": "dmp_ceff_elmore", "two_pole": "dmp_ceff_two_pole"}


def arguments(argv):
    parser = bench_parser("avtrunc paths", "time driver and wire in OpenSTA against ngspice, behind one driver",
                          "build/paths")
    parser.add_argument("--liberty-dir", default="liberty", help="folder of our avtrunc_sg13g2_CORNER.lib files")
    return parse(parser, argv)


def liberty_file(folder, corner):
    return Path(folder) / f"avtrunc_sg13g2_{corner}.lib"


def kept(library, cells, path, corner):
    """Stop where a cell of the paths is left out of our Liberty at the corner."""
    missing = sorted(cell for cell in cells if cell not in library.cells)
    if missing:
        raise InputError(path, None, f"{', '.join(missing)} left out of our Liberty at {corner}, so its paths are "
                                     f"left out there with it (drivers:liberty:CELL/{corner}/present)")


def past_limits(library, arc, copy):
    """Why a path lies past our Liberty's max_capacitance or max_transition, or an empty string."""
    pins = library.cells[arc.cell].pins
    most_load, most_slew = pins[arc.output].max_capacitance, pins[arc.input].max_transition
    if most_load is None or most_slew is None:
        raise InputError(library.path, pins[arc.output].line, f"{arc.cell} gives no max_capacitance on "
                                                              f"{arc.output} or no max_transition on {arc.input}")
    reasons = []
    whole = copy.model.total_capacitance
    if whole > most_load:
        reasons.append(f"whole load {whole * 1e12:.4g} pF past max_capacitance {most_load * 1e12:.4g} pF")
    if copy.point.slew > most_slew:
        reasons.append(f"input slew {copy.point.slew * 1e9:.4g} ns past max_transition {most_slew * 1e9:.4g} ns")
    return "; ".join(reasons)


def refused(copies, past, references):
    """The paths past the tables' limits, each a miss by REFUSED_RATIO with its reason."""
    found = []
    for copy in copies:
        if copy.index not in past:
            continue
        for (sink, rising), reference in references[copy.net.name, copy.point].items():
            found.append(PathOutcome(copy.label, copy.net.base, copy.point.slew, copy.point.load, sink, rising,
                                     reference.delay, reference.slew, math.nan, math.nan, REFUSED_RATIO,
                                     REFUSED_RATIO, math.nan, math.nan, math.nan, math.nan, copy.model.elmore[sink],
                                     refused=f"not timed: {past[copy.index]}"))
    return found


def path_ratio(reference, delay):
    return abs(delay - reference) / (PATH_PCT / 100.0 * reference)


def slew_ratio(reference, slew, percent, floor):
    return abs(slew - reference) / allowance(reference, percent, floor)


def edge_index(rising):
    return 0 if rising else 1


def main(argv=None):
    args = arguments(argv)

    # our Liberty of the corner holds every cell of the paths, and the kit's where it ships one
    cfg = configuration.load(args.config)
    corner = cfg.corner(args.corner)
    ours = liberty_file(args.liberty_dir, corner.name)
    if not ours.is_file():
        raise InputError(ours, None, f"missing Liberty of corner {corner.name}")
    library = read_library(ours)
    units = read_header(ours)
    kit_path = kit_liberty(corner) if corner.liberty else None
    kept(library, [args.driver], ours, corner.name)

    setup = prepare(args, f"build/paths/{corner.name}/{args.driver}")
    arc = cfg.drivers[args.driver]
    receivers_of = {net.name: setup.receivers_of[net.base] for net in setup.nets}
    cells = {args.driver} | {receiver.cell for arcs in receivers_of.values() for receiver in arcs.values()}
    kept(library, cells, ours, corner.name)
    if kit_path:
        kept(read_library(kit_path), cells, kit_path, corner.name)
    window, references = full_nets(setup)

    # one copy of driver, net and receivers for every net and point, with the pi fitted there
    copies = []
    for net in setup.nets:
        for point in setup.points_of[net.name]:
            loads = point_loads(net, point.sink_load(net), setup.pins[net.name])
            copies.append(Copy(len(copies) + 1, net, point, fit_pi(net, loads, cell=args.driver)))

    # OpenSTA extrapolates past the tables without a word, so such a path is not timed and misses
    past = {copy.index: reason for copy in copies if (reason := past_limits(library, arc, copy))}
    timed_copies = [copy for copy in copies if copy.index not in past]
    if not timed_copies:
        raise SimulationError(f"every path behind {args.driver} at {corner.name} lies past our tables' limits")

    folder = setup.folder / "sta"
    folder.mkdir(parents=True, exist_ok=True)
    verilog = folder / "paths.v"
    cases = write_verilog(verilog, timed_copies, library, arc, receivers_of)
    reduced = [reduced_copy(copy, arc) for copy in timed_copies]
    spef, tcl, detailed = folder / "paths.spef", folder / "paths.tcl", folder / "detailed.spef"
    write_rnet(spef, reduced, design="paths", program="avtrunc paths")
    write_pi_tcl(tcl, reduced, units)
    write_rnet(detailed, [], design="paths", program="avtrunc paths",
               detailed=[detailed_copy(copy, arc) for copy in timed_copies])

    transitions = {copy.port: copy.point.slew for copy in timed_copies}
    pins = [pin for copy in timed_copies for pin in copy.sinks.values()]
    arcs = [driver_arc_pins(copy, arc) for copy in timed_copies]

    def timed(name, liberty, **options):
        return time_paths(folder, name, liberty, verilog, "paths", transitions, cases, pins, arcs, **options)

    # rising outputs from the SPEF alone, both edges from the Tcl file
    runs = {"spef": timed("spef", ours, spef=[spef]), "tcl": timed("tcl", ours, tcl=[tcl])}
    for name, calculator in REDUCTIONS.items():
        runs[name] = timed(name, ours, spef=[detailed], calculator=calculator)
    if kit_path:
        runs["kit"] = timed("kit", kit_path, tcl=[tcl], limits="report")

    outcomes = collect(cfg, timed_copies, references, runs, arc)
    outcomes += refused(copies, past, references)
    excluded = pending_list.exclusions(args.pending)
    summary = summarise(outcomes, corner.name, args.driver, excluded, set(setup.names))
    write_csv(setup.folder / "paths.csv", outcomes)
    write_csv(Path(args.records) / corner.name / f"{args.driver}.csv", outcomes)

    # the pi of a net is written where the proof keeps it and every path of the net passes
    passed = [units_of for units_of in held_units(setup.nets).values()
              if all(summary.passes(net.name) for net in units_of)]
    models = [fit_pi(net, setup.pins[net.name], cell=args.driver)
              for net in (strongest_hold(units_of, setup.holding) for units_of in passed)]
    if models:
        out = setup.folder / "models"
        out.mkdir(parents=True, exist_ok=True)
        PiKind(cfg).write(out, models, args.driver, units)

    warnings = runs["spef"].warnings + runs["tcl"].warnings
    delta = max(abs(runs["spef"].arrival[pin][0] - runs["tcl"].arrival[pin][0]) for pin in pins)

    if args.table:
        for outcome in outcomes:
            print(outcome.line())
        print()
    print(f"paths behind {args.driver} at {corner.name}: {len(copies)} paths of {len(setup.nets)} nets, "
          f"receiver pins {receiver_text(setup)}")
    print(f"ngspice runs: {setup.bench.simulated} simulated, {setup.bench.cached} from the cache")
    for line in warnings:
        print(f"OpenSTA: {line}")
    for name, run in runs.items():
        for violation in run.violations:
            print(f"{name}: past the library's limits, so extrapolated: {violation}")
    print(summary.text())
    print(f"path_ratio = {summary.delay_ratio:.4f}")
    print(f"path_slew_ratio = {summary.slew_ratio:.4f}")
    print(f"path_stale_exclusions = {len(summary.stale)}")
    print(f"spef_warnings = {len(warnings)}")
    print(f"spef_tcl_delta = {delta * 1e12:.4f}")
    return 0


def cell_arc(timing, pins, rising):
    """The delay that report_dcalc gives the driver arc into this output edge, the one nearest OpenSTA's
    arrival at the driver output where it prints several (a pin with when arcs)."""
    arrival = timing.arrival[pins[1]][edge_index(rising)]
    edge = "rise" if rising else "fall"
    found = [item.delay for item in timing.arcs[pins] if item.to_edge == edge]
    if not found:
        raise SimulationError(f"report_dcalc from {pins[0]} gives no {edge} arc into {pins[1]}")
    return min(found, key=lambda delay: abs(delay - arrival))


def collect(cfg, copies, references, runs, arc):
    """One outcome a copy, sink and output edge: ours from the SPEF (rising) or the Tcl file (falling)."""
    percent, floor = cfg.proof["allowance_pct"], cfg.proof["allowance_ps"] * 1e-12
    kit = runs.get("kit")
    outcomes = []
    for copy in copies:
        past = kit is not None and any(item.startswith(f"{copy.prefix}_") for item in kit.violations)
        pins = driver_arc_pins(copy, arc)
        driver_pin = pins[1]
        for sink, pin in copy.sinks.items():
            for rising in (True, False):
                reference = references[copy.net.name, copy.point][sink, rising]
                index = edge_index(rising)
                ours = runs["spef" if rising else "tcl"]
                delay, slew = ours.arrival[pin][index], ours.slew[pin][index]
                cell = ours.arrival[driver_pin][index], cell_arc(ours, pins, rising)
                others = {}
                for name in (*REDUCTIONS, "kit"):
                    run = runs.get(name)
                    if run is None or pin not in run.arrival:
                        continue
                    found = run.arrival[pin][index], run.slew[pin][index]
                    others[name] = (*found, path_ratio(reference.delay, found[0]),
                                    slew_ratio(reference.slew, found[1], percent, floor))
                outcomes.append(PathOutcome(
                    copy.label, copy.net.base, copy.point.slew, copy.point.load, sink, rising,
                    reference.delay, reference.slew, delay, slew,
                    path_ratio(reference.delay, delay), slew_ratio(reference.slew, slew, percent, floor),
                    *cell, runs["spef"].arrival[pin][0], runs["tcl"].arrival[pin][0],
                    copy.model.elmore[sink], others, past))
    return outcomes

