"""avtrunc settled-probe: the tables of a written driver Liberty against runs that start from the
operating point, where every inner node of the cell has settled as after a long hold."""

import os
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from .. import config as configuration
from .. import kit
from ..cli import Parser
from ..errors import InputError, SimulationError
from ..liberty.library import read_timing
from ..proof.points import interval
from ..spice import engine
from ..spice.measure import NotCrossed, Thresholds, measure_edge, off_rail
from .cells import load_cell, netlist_ports
from .command import header_thresholds
from .grid import interpolate
from .probe import ratio

TEMPLATE = Path(__file__).resolve().parent.parent / "spice" / "decks" / "settled.sp"
VECTORS = ["time", "v(in)", "v(out)"]

# [slew interval, load interval] of the grid cells whose centres are run, as in [proof] sample
PATTERN = ((0, 0), ("middle", 0), (-1, 0), (0, -1))

# table -> (output rising, what it holds)
MEASURES = {"cell_rise": (True, "delay"), "rise_transition": (True, "slew"),
            "cell_fall": (False, "delay"), "fall_transition": (False, "slew")}


@dataclass(frozen=True)
class Claim:
    """A timing group of the file and the side states it stands for: one state, or every state of
    a pin for its group without when, which claims the slowest of them."""

    pin: str
    when: str
    group: object             # liberty.library.TimingTables
    arcs: tuple

    @property
    def label(self):
        return self.pin + (f" when {self.when}" if self.when else "")


@dataclass(frozen=True)
class Check:
    """One table at one point: the table's value by bilinear interpolation against the direct run."""

    cell: str
    pin: str
    when: str
    table: str
    slew: float
    load: float
    tabled: float
    direct: float
    ratio: float

    @property
    def arc(self):
        return self.pin + (f" when {self.when}" if self.when else "")


def arguments(argv):
    parser = Parser(prog="avtrunc settled-probe",
                    description="run every arc of a driver Liberty from the operating point against its tables")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER") or None)
    parser.add_argument("--liberty", default=None,
                        help="Liberty file to probe (default liberty/avtrunc_sg13g2_CORNER.lib)")
    parser.add_argument("--cell", action="append", help="cell to probe (default: every cell of the file)")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER") or None,
                        help="model lines of the corner (default: the kit's, written into DIR)")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST") or None,
                        help="subcircuits of the cells (default: the kit's, written into DIR)")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR") or None,
                        help="run folder (default build/settled/CORNER)")
    parser.add_argument("--cache", default="build", help="folder whose cache/ holds the ngspice results")
    parser.add_argument("--config", default=None)
    args = parser.parse_args(argv)
    if not args.corner:
        parser.error("no corner: give --corner or run under signoff (SIGNOFF_CORNER)")
    if args.cell and len(set(args.cell)) != len(args.cell):
        parser.error(f"a cell is named twice in {', '.join(args.cell)}")
    return args


def literals(when):
    return frozenset(term.strip() for term in when.split("&") if term.strip())


def claims(cell, groups, path, line=None):
    """[Claim] of every timing group of a cell, each matched to the side states of its pin.

    A pin with several side states has a group for each, whose when is the state, and one group
    without when; a pin with one state has the group without when alone. A group that is missing,
    given twice, of the wrong sense or of no side state is an error.
    """
    by_pin = {}
    for group in groups:
        where = f"{cell.name}: a timing group of pin {group.pin}"
        if group.pin != cell.output:
            raise InputError(path, group.line, f"{where} is not on the output {cell.output}")
        if group.kind not in (None, "combinational"):
            raise InputError(path, group.line, f"{where} is of type {group.kind}; the probe takes combinational arcs")
        if len(group.related) != 1 or group.related[0] not in cell.inputs:
            raise InputError(path, group.line, f"{where} is related to {' '.join(group.related) or 'no pin'}, "
                                               f"not to one input of {', '.join(cell.inputs)}")
        by_pin.setdefault(group.related[0], []).append(group)

    found = []
    for pin in cell.inputs:
        states = cell.states(pin)
        mine = list(by_pin.get(pin, []))
        wanted = [(arc.when, (arc,)) for arc in states] if len(states) > 1 else []
        if states:
            wanted.append(("", tuple(states)))
        for when, arcs in wanted:
            matched = [group for group in mine if literals(group.when) == literals(when)]
            arc_name = f"{cell.name} pin {pin}" + (f" when {when}" if when else " without when")
            if not matched:
                raise InputError(path, line, f"the file has no timing group of {arc_name}")
            if len(matched) > 1:
                raise InputError(path, matched[1].line, f"a second timing group of {arc_name}")
            group = matched[0]
            mine.remove(group)
            senses = {arc.sense for arc in arcs}
            sense = senses.pop() if len(senses) == 1 else "non_unate"
            if group.sense != sense:
                raise InputError(path, group.line, f"the timing group of {arc_name} is {group.sense}, and its side "
                                                   f"states make it {sense}")
            found.append(Claim(pin, when, group, arcs))
        if mine:
            raise InputError(path, mine[0].line, f"the timing group of {cell.name} pin {pin} when "
                                                 f"{mine[0].when or '(none)'} is no side state in which {pin} "
                                                 f"switches {cell.output}")
    return found


def centres(slews, loads, pattern=PATTERN):
    """Arithmetic centres of the grid cells of a pattern, each once, in the pattern's order."""
    found = []
    for slew_number, load_number in pattern:
        i = interval(slew_number, len(slews) - 1)
        j = interval(load_number, len(loads) - 1)
        point = ((slews[i] + slews[i + 1]) / 2, (loads[j] + loads[j + 1]) / 2)
        if point not in found:
            found.append(point)
    return found


def table_points(path, cell, claim, name, pattern=PATTERN):
    table = claim.group.tables[name]
    try:
        return centres(table.slews, table.loads, pattern)
    except ValueError as error:
        raise InputError(path, table.line, f"{name} of {cell} pin {claim.label} has {len(table.slews)} by "
                                           f"{len(table.loads)} points and no grid cell to probe ({error})") from None


def claim_points(path, cell, claim, pattern=PATTERN):
    return list(dict.fromkeys(point for name in MEASURES for point in table_points(path, cell, claim, name, pattern)))


def direct_value(states, table, point):
    """What a table must hold at a point: the largest delay or slew of its output edge over the side
    states given, one state or every state of a pin."""
    rising, measure = MEASURES[table]
    return max(getattr(state[point][rising], measure) for state in states)


def compare(path, cell, claims_of, measured, percent, floor, pattern=PATTERN):
    """[Check] of every table of every claim at its points; measured maps each arc to
    {point: {output rising: Edge}}."""
    checks = []
    for claim in claims_of:
        states = [measured[arc] for arc in claim.arcs]
        for name in MEASURES:
            table = claim.group.tables[name]
            for point in table_points(path, cell, claim, name, pattern):
                tabled = interpolate(table.slews, table.loads, table.values, *point)
                direct = direct_value(states, name, point)
                checks.append(Check(cell, claim.pin, claim.when, name, *point, tabled, direct,
                                    ratio(direct, tabled, percent, floor)))
    return checks


def worst(checks):
    found = None
    for check in checks:
        if found is None or check.ratio > found.ratio:
            found = check
    if found is None:
        raise ValueError("no table was compared")
    return found


@dataclass
class Probe:
    cfg: object
    corner: object
    header: Path
    netlist: Path
    thresholds: Thresholds
    folder: Path
    root: Path = Path("build")
    simulated: int = 0
    cached: int = 0
    by_cell: dict = field(default_factory=dict)

    @property
    def vdd(self):
        return self.corner.vdd

    def ramp(self, slew):
        return slew / (self.thresholds.slew_high - self.thresholds.slew_low)

    def window(self, group, point):
        """First window of a point: twice the ramp and window_factor times the table's own delay plus
        slew there, on the slower output edge."""
        tables = group.tables
        guess = max(interpolate(tables[delay].slews, tables[delay].loads, tables[delay].values, *point)
                    + interpolate(tables[slew].slews, tables[slew].loads, tables[slew].values, *point)
                    for delay, slew in (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition")))
        return 2 * self.ramp(point[0]) + self.cfg.library["window_factor"] * max(guess, 0.0)

    def deck(self, cell, arc):
        ports = netlist_ports(self.netlist, cell.name)
        missing = [pin for pin in (*cell.inputs, cell.output, "VDD", "VSS") if pin not in ports]
        if missing:
            raise InputError(self.netlist, None, f"subcircuit {cell.name} has no port {', '.join(missing)}")
        nodes = []
        for port in ports:
            if port == arc.pin:
                nodes.append("in")
            elif port == arc.output:
                nodes.append("out")
            elif port in ("VDD", "VSS"):
                nodes.append(port.lower())
            elif port in arc.levels:
                nodes.append("vdd" if arc.levels[port] else "vss")
            else:
                raise InputError(self.netlist, None, f"{cell.name}: port {port} is no pin of the cell")
        state = ", ".join(f"{name} at {level}" for name, level in arc.side) or "no side inputs"
        return TEMPLATE.read_text().format(
            cell=cell.name, pin=arc.pin, output=arc.output, state=state, header=self.header.resolve(),
            netlist=self.netlist.resolve(), vdd=f"{self.vdd:.6g}",
            slew_span=f"{self.thresholds.slew_high - self.thresholds.slew_low:.6g}",
            cell_line=f"Xdut {' '.join(nodes)} {cell.name}")

    def point_runs(self, slew, load, window):
        """Input rising, then input falling, each from the operating point with the input at its
        first level. The step is a quarter of the characteriser's."""
        step = window / (4 * self.cfg.library["time_points"])
        stop = self.ramp(slew) + window
        found = []
        for start, end in ((0.0, self.vdd), (self.vdd, 0.0)):
            alters = [f"alterparam slew={slew:.9g}", f"alterparam cload={load:.9g}",
                      f"alterparam vstart={start:.6g}", f"alterparam vend={end:.6g}", "reset"]
            found.append(engine.Run(alters, f"tran {step:.6g} {stop:.6g} 0 {step:.6g}", list(VECTORS)))
        return found

    def simulate(self, tasks):
        results = engine.run_tasks(tasks, root=self.root, spiceinit=kit.kit_root() / kit.SPICEINIT,
                                   env=kit.environment(), runs=self.folder.resolve() / "run")
        simulated, cached = engine.tally(results)
        self.simulated += simulated
        self.cached += cached
        return results

    def edges(self, arc, pair, slew, window, where):
        """{output rising: Edge} of a point's two runs, or None where an output has not reached
        its other rail by the end. An output off its first rail before the input moves is an error,
        since a longer window cannot help it."""
        limit = self.cfg.proof["settle_pct"] / 100.0
        ramp = self.ramp(slew)
        settled = True
        for result, input_rising in zip(pair, (True, False)):
            output_rising = input_rising != arc.inverting
            time, vout = result.vectors["time"], result.vectors["v(out)"]
            before = numpy.nonzero(time <= ramp)[0]
            start = vout[before[-1]] / self.vdd if before.size else None
            if start is None or abs(start - (0.0 if output_rising else 1.0)) > limit:
                raise SimulationError(f"{where}: the output is not at its first rail before the input "
                                      f"{'rises' if input_rising else 'falls'}")
            if off_rail(time, vout, self.vdd, ramp, not output_rising) > limit:
                settled = False
        if not settled:
            return None
        found = {}
        for result, input_rising in zip(pair, (True, False)):
            output_rising = input_rising != arc.inverting
            vectors = result.vectors
            try:
                found[output_rising] = measure_edge(vectors["time"], vectors["v(in)"], vectors["v(out)"], self.vdd,
                                                    self.thresholds, input_rising, output_rising, 0.0, ramp + window)
            except NotCrossed as error:
                raise SimulationError(f"{where}: {error}") from None
        return found

    def measure(self, jobs):
        """[{point: {output rising: Edge}}] of each job (cell, arc, points, first windows); every
        window that the output does not settle in is doubled, up to [proof] stop_doublings times."""
        decks = [self.deck(cell, arc) for cell, arc, _, _ in jobs]
        found = [{} for _ in jobs]
        pending = {(number, point): window for number, (_, _, points, windows) in enumerate(jobs)
                   for point, window in zip(points, windows)}
        doublings = self.cfg.proof["stop_doublings"]
        for _ in range(doublings + 1):
            if not pending:
                break
            tasks, order = [], []
            for number in dict.fromkeys(number for number, _ in pending):
                mine = [(point, window) for (other, point), window in pending.items() if other == number]
                tasks.append(engine.Task(decks[number], [run for point, window in mine
                                                         for run in self.point_runs(*point, window)]))
                order.append((number, mine))
            results = self.simulate(tasks)
            still = {}
            for (number, mine), answers in zip(order, results):
                cell, arc, _, _ = jobs[number]
                self.by_cell[cell.name] = self.by_cell.get(cell.name, 0) + len(answers)
                for index, (point, window) in enumerate(mine):
                    pair = answers[2 * index:2 * index + 2]
                    where = f"{arc.label} at slew {point[0]:.4g} s, load {point[1]:.4g} F"
                    failed = [result for result in pair if not result.ok]
                    if failed:
                        raise SimulationError(f"{where}: {failed[0].error}")
                    edges = self.edges(arc, pair, point[0], window, where)
                    if edges is None:
                        still[number, point] = 2 * window
                    else:
                        found[number][point] = edges
            pending = still
        if pending:
            where = "; ".join(f"{jobs[number][1].label} at slew {point[0]:.4g} s, load {point[1]:.4g} F"
                              for number, point in pending)
            raise SimulationError(f"the output never settled after {doublings} doublings of the window: {where}")
        return found


def probe_cells(probe, path, cells, claims_of, pattern=PATTERN, pins=None):
    """{cell: [Check]} of the cells, each arc run at the points of every claim it stands in. pins,
    where given, keeps the claims of those pins alone."""
    jobs = []
    kept = {}
    for cell in cells:
        mine = [claim for claim in claims_of[cell.name] if pins is None or claim.pin in pins]
        kept[cell.name] = mine
        for arc in dict.fromkeys(arc for claim in mine for arc in claim.arcs):
            points = list(dict.fromkeys(point for claim in mine if arc in claim.arcs
                                        for point in claim_points(path, cell.name, claim, pattern)))
            own = next(claim for claim in mine if claim.arcs == (arc,))
            jobs.append((cell, arc, points, [probe.window(own.group, point) for point in points]))
    measured = {job[1]: found for job, found in zip(jobs, probe.measure(jobs))}
    percent, floor = probe.cfg.proof["allowance_pct"], probe.cfg.proof["allowance_ps"] * 1e-12
    return {cell.name: compare(path, cell.name, kept[cell.name], measured, percent, floor, pattern)
            for cell in cells}


def short_name(cell):
    return cell.removeprefix("sg13g2_")


def row(check, misses, count):
    return (f"{check.cell:18} {check.arc:26} {check.table:16} {check.slew * 1e9:9.4g} {check.load * 1e12:9.4g} "
            f"{check.tabled * 1e12:10.2f} {check.direct * 1e12:10.2f} {check.ratio:7.3f} {misses:>4}/{count}")


def main(argv=None):
    args = arguments(argv)

    # every input read before anything is written
    cfg = configuration.load(args.config)
    corner = cfg.corner(args.corner)
    path = Path(args.liberty) if args.liberty else configuration.ROOT / "liberty" / f"avtrunc_sg13g2_{corner.name}.lib"
    timings = read_timing(path)
    levels = header_thresholds(timings.header)
    if "nom_voltage" in timings.attributes:
        text, line = timings.attributes["nom_voltage"]
        try:
            nominal = float(text.strip('"'))
        except ValueError:
            raise InputError(path, line, f"nom_voltage cannot be read: {text}") from None
        if abs(nominal - corner.vdd) > 1e-6:
            raise InputError(path, line, f"nom_voltage is {nominal:g} V, and corner {corner.name} runs at "
                                         f"{corner.vdd:g} V")
    names = args.cell or list(timings.cells)
    lacking = [name for name in names if name not in timings.cells]
    if lacking:
        raise InputError(path, None, f"the file holds no cell {', '.join(lacking)} (it holds "
                                     f"{', '.join(timings.cells) or 'none'})")
    if not names:
        raise InputError(path, None, "the file holds no cell to probe")
    absent = [name for name in cfg.library["cells"] if name not in timings.cells and not args.cell]
    for given in (args.header, args.netlist):
        if given and not Path(given).is_file():
            raise InputError(given, None, "missing file")
    if not isinstance(cfg.library["time_points"], int):
        raise InputError(cfg.path, None, "[library] time_points must be a count of points for the settled probe")
    if "ngspice" not in cfg.seeds:
        raise InputError(cfg.path, None, "[seeds] has no ngspice entry")

    folder = Path(args.dir or f"build/settled/{corner.name}")
    folder.mkdir(parents=True, exist_ok=True)
    cells = [load_cell(name, (folder / "cells").resolve()) for name in names]
    claims_of = {cell.name: claims(cell, timings.cells[cell.name], path, timings.lines[cell.name]) for cell in cells}
    if args.header:
        header = Path(args.header)
    else:
        header = folder / "header.sp"
        header.write_text(kit.model_header(corner, cfg.seeds["ngspice"]))
    if args.netlist:
        netlist = Path(args.netlist)
    else:
        netlist = folder / "cells.sp"
        netlist.write_text("".join(kit.cell_subckt(name) for name in names))

    probe = Probe(cfg, corner, header, netlist, levels, folder, root=Path(args.cache))
    checks = probe_cells(probe, path, cells, claims_of)

    pattern = ", ".join(f"[{slew}, {load}]" for slew, load in PATTERN)
    print(f"settled-start probe of {path} at {corner.name}: {sum(len(found) for found in claims_of.values())} "
          f"timing groups of {len(cells)} cells at the centres of the grid cells {pattern}")
    print(f"{'cell':18} {'worst arc':26} {'table':16} {'slew ns':>9} {'load pF':>9} {'table ps':>10} "
          f"{'direct ps':>10} {'ratio':>7} over 1")
    for cell in cells:
        found = checks[cell.name]
        print(row(worst(found), sum(check.ratio > 1 for check in found), len(found)))
    for cell in cells:
        for check in sorted((check for check in checks[cell.name] if check.ratio > 1), key=lambda check: -check.ratio):
            print(f"over 1: {check.cell} {check.arc} {check.table} at {check.slew * 1e9:.4g} ns, "
                  f"{check.load * 1e12:.4g} pF: {check.tabled * 1e12:.2f} ps in the table against "
                  f"{check.direct * 1e12:.2f} ps from the operating point, {check.ratio:.2f} of the allowance")
    for name in absent:
        print(f"note: {name} is not in {path}, so it has no figure at {corner.name}")
    for cell in cells:
        print(f"worst_ratio_{short_name(cell.name)} = {worst(checks[cell.name]).ratio:.4f}")
    for cell in cells:
        print(f"runs of {cell.name}: {probe.by_cell.get(cell.name, 0)}")
    print(f"ngspice runs: {probe.simulated} simulated, {probe.cached} from the cache")
    return 0
