"""avtrunc prove: the proof bench of one driver cell at one corner, as a command."""

import os
from dataclasses import dataclass, field, replace
from pathlib import Path

from .. import config as configuration
from .. import kit, liberty
from ..cases.generate import netlist_capacitance
from ..cli import Parser
from ..errors import InputError
from ..parasitics.network import Held, join
from ..parasitics.spef import read_spef
from ..spice.measure import Thresholds
from . import pending as pending_list
from .arcs import check_arc, check_arcs
from .bench import Bench
from .decks import Decks, receiver_arcs
from .holding import measure_holding
from ..checks import figures
from .models import NAMES, kinds as model_kinds
from ..liberty.axes import driver_grid
from .points import grid_points, outside_grid, sample_points, stress_points
from .records import summarise, table, write_csv


def bench_parser(prog, description, records):
    """The options that every bench of one driver at one corner takes, from signoff's variables by default."""
    parser = Parser(prog=prog, description=description)
    parser.add_argument("--driver", required=True)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--vdd", type=float, default=float(os.environ["SIGNOFF_VDD"]) if os.environ.get("SIGNOFF_VDD") else None)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--case", action="append", help="case name (default: every case of the configuration)")
    parser.add_argument("--spef", action="append", help="read the net from this SPEF instead of tests/cases/CASE.spef")
    parser.add_argument("--cases-dir", default="tests/cases")
    parser.add_argument("--config", default=None)
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--records", default=records, help="folder of the records that the report reads")
    parser.add_argument("--points", choices=("sample", "nine"), default="sample",
                        help="the configuration's CI sample (default), or the nine points of its intervals")
    parser.add_argument("--slew-intervals", type=int, nargs="+", help="with --load-intervals, every pairing of these")
    parser.add_argument("--load-intervals", type=int, nargs="+")
    parser.add_argument("--no-stress", action="store_true", help="leave the configuration's stress points out")
    parser.add_argument("--cache", default="build", help="folder whose cache/ holds the ngspice results")
    parser.add_argument("--table", action="store_true", help="print every sink and edge of every point")
    return parser


def parse(parser, argv):
    args = parser.parse_args(argv)
    if not args.corner:
        parser.error("no corner: give --corner or run under signoff (SIGNOFF_CORNER)")
    if args.spef and len(args.spef) != len(args.case or []):
        parser.error("give one --spef for each --case")
    if bool(args.slew_intervals) != bool(args.load_intervals):
        parser.error("give --slew-intervals and --load-intervals together")
    return args


def arguments(argv):
    parser = bench_parser("avtrunc prove", "prove the reduced models of every case net behind one driver",
                          "build/proof")
    parser.add_argument("--models", default=None, help="folder for the written models (default DIR/models)")
    return parse(parser, argv)


def span(cfg, driver, past):
    if past:
        raise InputError(cfg.path, None, f"the grid of {driver} does not span the cases (R13): "
                                         + "; ".join(dict.fromkeys(past)))


def strongest_hold(units, holding):
    """Of one net's held states, the one whose aggressors are held through the least resistance.

    An uncoupled net has a single unit and no holding resistance.
    """
    return min(units, key=lambda net: holding.get(net.name, 0.0))


def held_units(nets):
    """{case net: its units}, a unit being the net itself or one held state of a coupled net."""
    units = {}
    for net in nets:
        units.setdefault(net.base, []).append(net)
    return units


def unit_passes(summary, net):
    """Whether a net, or one held state of it, passes at its grid points and its own stress points."""
    own = [worst for label, worst in summary.worst.items() if label == net.name or label.startswith(f"{net.name}@")]
    return bool(own) and all(worst.passes for worst in own)


@dataclass
class Setup:
    """Everything that a bench of one driver at one corner reads and measures before its runs."""

    args: object
    cfg: object
    corner: object
    names: list
    kinds: list
    header: object
    slews: list
    loads: list
    grid: list
    sample: list
    excluded: set
    folder: Path
    decks: object
    bench: object
    nets: list = field(default_factory=list)
    subckts: dict = field(default_factory=dict)
    wires: dict = field(default_factory=dict)
    holding: dict = field(default_factory=dict)
    points_of: dict = field(default_factory=dict)
    receivers_of: dict = field(default_factory=dict)    # case net -> {sink: receiver arc}
    pins: dict = field(default_factory=dict)            # net -> {sink or quiet sink: receiver pin in F}
    receivers: dict = field(default_factory=dict)       # (cell, pin, side) -> pin capacitance in F


def receiver_key(arc):
    return arc.cell, arc.input, tuple(sorted(arc.side.items()))


def read_case_net(spef, name):
    """One net of a SPEF file, joined to the nets it couples to."""
    everything = read_spef(spef)
    found = [net for net in everything if net.name == name]
    if not found:
        raise InputError(spef, None, f"no net named {name}")
    return join(found[0], everything)


def read_nets(cfg, names, spefs, cases_dir):
    """The case nets joined to their aggressors, their full netlists and wire capacitance."""
    nets, subckts, wires = [], {}, {}
    for name, spef in zip(names, spefs):
        net = read_case_net(spef, name)
        spec = cfg.case(name)
        if bool(net.quiet) != spec.coupled:
            raise InputError(spef, None, f"net {name} is {'' if net.quiet else 'not '}coupled to another net, "
                                         f"and its case says the opposite")
        nets.append(net)
        full = Path(cases_dir) / f"{name}.sp"
        if not full.is_file():
            raise InputError(full, None, "missing full netlist of the case")
        subckts[name] = (name, full.read_text())
        wires[name] = netlist_capacitance(full)
    return nets, subckts, wires


def prepare(args, default_folder):
    """Read every input and measure the holders and receivers; nothing is written before the inputs are read."""
    cfg = configuration.load(args.config)
    corner = cfg.corner(args.corner)
    if args.driver not in cfg.proof["drivers"]:
        raise InputError(cfg.path, None, f"{args.driver} is not a proof driver (the proof drivers are "
                                         f"{', '.join(cfg.proof['drivers'])})")
    names = args.case or [case.name for case in cfg.cases]
    for name in names:
        cfg.case(name)
    unknown = [name for name in cfg.proof["models"] if name not in NAMES]
    if unknown:
        raise InputError(cfg.path, None, f"unknown proof model {', '.join(unknown)} (the models are {', '.join(NAMES)})")
    kinds = model_kinds(cfg, cfg.proof["models"])
    holders = [cfg.case(name).holder for name in names if cfg.case(name).coupled]
    check_arcs(cfg, [args.driver, cfg.receiver.cell, *holders])
    for given in (args.header, args.netlist):
        if given and not Path(given).is_file():
            raise InputError(given, None, "missing file")

    spefs = args.spef or [Path(args.cases_dir) / f"{name}.spef" for name in names]
    nets, subckts, wires = read_nets(cfg, names, spefs, args.cases_dir)
    receivers_of = {net.name: receiver_arcs(cfg, net) for net in nets}
    own = {receiver_key(arc): arc for arcs in receivers_of.values() for arc in arcs.values()
           if arc != cfg.drivers[arc.cell]}
    for arc in own.values():
        check_arc(cfg, arc.cell, arc=arc)

    header = liberty.read_header()
    if header.input_rise != header.output_rise:
        raise InputError(header.path, None, "input and output delay thresholds differ; the bench takes one")
    thresholds = Thresholds(header.input_rise, header.slew_lower_rise, header.slew_upper_rise)

    slews, loads = driver_grid(cfg, args.driver, corner)
    intervals = cfg.proof["intervals"]
    try:
        sample = sample_points(slews, loads, cfg.proof["sample"])
        if args.slew_intervals:
            grid = grid_points(slews, loads, args.slew_intervals, args.load_intervals)
        elif args.points == "nine":
            grid = grid_points(slews, loads, intervals, intervals)
        else:
            grid = sample
    except ValueError as error:
        raise InputError(cfg.path, None, f"proof points of {args.driver}: {error}") from None
    excluded = pending_list.exclusions(args.pending)

    # run folder, and the kit's own files where signoff hands none
    folder = Path(args.dir or default_folder)
    folder.mkdir(parents=True, exist_ok=True)
    if args.header:
        model_header = Path(args.header)
    else:
        model_header = folder / "header.sp"
        model_header.write_text(kit.model_header(corner, cfg.seeds.get("ngspice", 1)))
    if args.netlist:
        netlist = Path(args.netlist)
    else:
        netlist = folder / "cells.sp"
        cells = {args.driver, cfg.receiver.cell} | {cfg.case(name).holder for name in names if cfg.case(name).coupled}
        cells |= {arc.cell for arcs in receivers_of.values() for arc in arcs.values()}
        netlist.write_text("\n".join(kit.cell_subckt(cell) for cell in sorted(cells)) + "\n")

    vdd = args.vdd if args.vdd is not None else corner.vdd
    decks = Decks(cfg, args.driver, vdd, model_header.resolve(), netlist.resolve(), thresholds)
    bench = Bench(cfg, corner, args.driver, decks, folder, kit.kit_root() / kit.SPICEINIT, kit.environment(),
                  root=Path(args.cache))
    setup = Setup(args, cfg, corner, names, kinds, header, slews, loads, grid, sample, excluded, folder, decks, bench,
                  receivers_of=receivers_of)

    # each coupled net once for every held state of its aggressors, at this corner's holding resistance
    for net in nets:
        spec = cfg.case(net.name)
        if not net.quiet:
            setup.nets.append(net)
            continue
        ohms = measure_holding(cfg, spec.holder, vdd, model_header.resolve(), netlist.resolve(), bench.simulate,
                               spec.held)
        for state in spec.held:
            unit = replace(net, name=f"{net.name}@{state}",
                           held=Held(state, spec.holder, {pin: ohms[state] for pin in net.quiet}))
            setup.nets.append(unit)
            subckts[unit.name] = subckts[net.name]
            wires[unit.name] = wires[net.name]
            setup.holding[unit.name] = ohms[state]
    setup.subckts, setup.wires = subckts, wires
    setup.points_of = {net.name: grid + ([] if args.no_stress else stress_points(cfg.stress, args.driver, net))
                       for net in setup.nets}

    # receiver pins by charge over swing, each kind of receiver once
    default = cfg.drivers[cfg.receiver.cell]
    for net in setup.nets:
        arcs = receivers_of[net.base]
        for arc in [*arcs.values(), default]:
            key = receiver_key(arc)
            if key not in setup.receivers:
                setup.receivers[key] = bench.pin_capacitance(arc)
        setup.pins[net.name] = {sink: setup.receivers[receiver_key(arcs[sink])] for sink in net.sinks}
        setup.pins[net.name].update({sink: setup.receivers[receiver_key(default)] for sink in net.quiet_sinks})
    return setup


def full_nets(setup):
    """The full nets behind the driver, with the R13 span checked on the loads before and the slews after."""
    cfg, driver = setup.cfg, setup.args.driver
    span(cfg, driver, [problem for net in setup.nets for point in setup.grid
                       for problem in outside_grid(net, setup.wires[net.name], point, setup.pins[net.name], [],
                                                   setup.slews, setup.loads)])
    window, references = setup.bench.full(setup.nets, setup.points_of, setup.subckts)
    span(cfg, driver, [problem for net in setup.nets for point in setup.grid
                       for problem in outside_grid(net, setup.wires[net.name], point, setup.pins[net.name],
                                                   [edge.slew for edge in references[net.name, point].values()],
                                                   setup.slews, setup.loads)])
    return window, references


def receiver_text(setup):
    return ", ".join(f"{cell} {pin} {farad * 1e15:.3f} fF" for (cell, pin, _), farad in setup.receivers.items())


def main(argv=None):
    args = arguments(argv)
    setup = prepare(args, f"build/prove/{args.corner}/{args.driver}")
    cfg, corner, bench, folder = setup.cfg, setup.corner, setup.bench, setup.folder
    kinds, nets, names, excluded = setup.kinds, setup.nets, setup.names, setup.excluded
    points_of, grid, header, holding = setup.points_of, setup.grid, setup.header, setup.holding
    window, references = full_nets(setup)

    outcomes, checks = [], []
    for kind in kinds:
        found, checked = bench.model(kind, nets, points_of, setup.pins, window, references)
        outcomes += found
        checks += checked
    marks = {(point.slew, point.load) for point in setup.sample}
    sinks = {net.base: len(net.sinks) for net in nets}
    write_csv(folder / "proof.csv", outcomes, marks, sinks)
    write_csv(Path(args.records) / corner.name / f"{args.driver}.csv", outcomes, marks, sinks)
    summaries = [summarise(outcomes, kind.name, corner.name, args.driver, excluded, set(names))
                 for kind in kinds]

    # A net's model is written where every point of it passes, stress points included, and the
    # written model itself passes its checks. The pi is fitted again for the receivers' pins alone,
    # while a model that serves every load is written as it was played back. A coupled net is
    # written only where it passes in every held state, and its pi is the one fitted for the
    # strongest hold, which keeps the victim slowest.
    out = Path(args.models) if args.models else folder / "models"
    states = held_units(nets)
    for kind, summary in zip(kinds, summaries):
        passed = [units for units in states.values() if all(unit_passes(summary, net) for net in units)]
        if kind.refit_per_load:
            chosen = [strongest_hold(units, holding) for units in passed]
            models = [kind.fit(net, setup.pins[net.name], args.driver) for net in chosen]
            written = bench.check(kind, models, ["written"] * len(models))
            checks += written
        else:
            chosen_names = {units[0].name for units in passed}
            written = [check for check in checks if check.model == kind.name and check.net in chosen_names]
        keep = [check.fitted for check in written if check.passes]
        if keep:
            out.mkdir(parents=True, exist_ok=True)
            kind.write(out, keep, args.driver, header)
    leak, unstable = figures(checks)

    if args.table:
        print(table(outcomes, cfg.proof["allowance_pct"], cfg.proof["allowance_ps"]))
        print()
    print(f"proof behind {args.driver} at {corner.name}: {len(grid)} grid points and "
          f"{sum(len(points) for points in points_of.values()) - len(grid) * len(nets)} stress points, "
          f"receiver pins {receiver_text(setup)}")
    for label, ohms in holding.items():
        print(f"{label}: aggressor held through {ohms:.1f} ohm")
    print(f"ngspice runs: {bench.simulated} simulated, {bench.cached} from the cache")
    for summary in summaries:
        print(f"{'model':6} {'net or stress point':34} {'worst delay':>12} {'worst slew':>12}  listed")
        for label, worst in summary.worst.items():
            listed = "yes" if (summary.model, label, corner.name, args.driver) in excluded else "no"
            marks = [" (at least)" if outcome.comparison.bound else "" for outcome in (worst.delay, worst.slew)]
            print(f"{summary.model:6} {label:34} {worst.delay.delay_ratio:12.4f}{marks[0]} "
                  f"{worst.slew.slew_ratio:12.4f}{marks[1]}  {listed}")
        for label in summary.stale:
            print(f"listed in {args.pending} but passes: {summary.model} {label}")
    for check in checks:
        if not check.passes:
            print(f"refused: {check.model} model of {check.net} {check.what}: {check.reason()}")
    for summary in summaries:
        print(f"{summary.model}_delay_ratio = {summary.delay_ratio:.4f}")
        print(f"{summary.model}_slew_ratio = {summary.slew_ratio:.4f}")
        print(f"{summary.model}_stale_exclusions = {len(summary.stale)}")
    print(f"dc_leak_ratio = {leak:.4g}")
    print(f"unstable_poles = {unstable}")
    return 0
