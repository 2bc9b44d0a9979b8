"""ngspice runs of one cell at one corner: arcs on the grid, input pins and leakage states."""

import itertools
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from .. import kit
from ..errors import SimulationError
from ..spice import engine, steps
from ..spice.measure import NotCrossed, charge_over_swing, last_crossing, measure_edge, off_rail
from .cells import Arc

TEMPLATES = Path(__file__).resolve().parent.parent / "spice" / "decks"
CHUNK = 16
VECTORS = ["time", "v(in)", "v(out)", "vdd#branch", "vin#branch"]


@dataclass(frozen=True)
class Transition:
    """One output edge at one grid point: 50 % delay, slew between the slew thresholds, internal energy."""

    delay: float
    slew: float
    energy: float
    rising: bool


@dataclass(frozen=True)
class Measured:
    rise: Transition
    fall: Transition
    window: float


@dataclass
class Runs:
    cfg: object
    corner: object
    header: Path
    thresholds: object
    folder: Path
    root: Path = Path("build")
    simulated: int = 0
    cached: int = 0
    by_arc: dict = field(default_factory=dict)

    @property
    def vdd(self):
        return self.corner.vdd

    @property
    def slew_span(self):
        return self.thresholds.slew_high - self.thresholds.slew_low

    def ramp(self, slew):
        return slew / self.slew_span

    def simulate(self, tasks, label=None):
        results = engine.run_tasks(tasks, root=self.root, spiceinit=kit.kit_root() / kit.SPICEINIT,
                                   env=kit.environment(), runs=self.folder.resolve() / "run")
        simulated, cached = engine.tally(results)
        self.simulated += simulated
        self.cached += cached
        if label is not None:
            self.by_arc[label] = self.by_arc.get(label, 0) + simulated + cached
        return results

    # decks

    def cell_line(self, cell, arc, nodes):
        connected = []
        for port in cell.ports:
            if port in nodes:
                connected.append(nodes[port])
            elif port == "VDD":
                connected.append("vdd")
            elif port == "VSS":
                connected.append("vss")
            elif port in arc.levels:
                connected.append("vdd" if arc.levels[port] else "vss")
            else:
                raise SimulationError(f"{arc.label}: port {port} has no node")
        return f"Xdut {' '.join(connected)} {cell.name}"

    def arc_deck(self, cell, arc, slew, load, window):
        state = ", ".join(f"{name} at {level}" for name, level in arc.side) or "no side inputs"
        return (TEMPLATES / "arc.sp").read_text().format(
            cell=cell.name, pin=arc.pin, output=arc.output, state=state,
            header=self.header, netlist=cell.netlist.resolve(),
            slew=f"{slew:.6g}", cload=f"{load:.6g}", window=f"{window:.6g}",
            slew_span=f"{self.slew_span:.6g}", vdd=f"{self.vdd:.6g}",
            cell_line=self.cell_line(cell, arc, {arc.pin: "in", arc.output: "out"}))

    def transient(self, slew, window):
        return steps.transient(window, self.ramp(slew) + window, self.cfg.library["time_points"])

    def point_runs(self, slew, load, window):
        """The two runs of a grid point, input rising then input falling. Each starts from the
        operating point with the input at its first level, so the cell's inner nodes have settled
        as after a long hold, and stops one window after the edge starts."""
        found = []
        for start, end in ((0.0, self.vdd), (self.vdd, 0.0)):
            alters = [f"alterparam slew={slew:.6g}", f"alterparam cload={load:.6g}", f"alterparam wnd={window:.6g}",
                      f"alterparam vstart={start:.6g}", f"alterparam vend={end:.6g}", "reset"]
            found.append(engine.Run(alters, self.transient(slew, window), list(VECTORS)))
        return found

    # measurement

    def edge(self, vectors, start, stop, input_rising, output_rising, load, leakage):
        """Delay, slew and internal energy of the output edge inside [start, stop].

        The energy is what the supply gave less the charge that went into the load capacitor on a
        rising output, and less the leakage. leakage is the static supply current (before, after)
        the input crossing.
        """
        time = vectors["time"]
        vin, vout = vectors["v(in)"], vectors["v(out)"]
        edge = measure_edge(time, vin, vout, self.vdd, self.thresholds, input_rising, output_rising, start, stop)
        t_in = last_crossing(time, vin, self.thresholds.delay * self.vdd, input_rising, start, stop)

        keep = numpy.nonzero((time >= start) & (time <= stop))[0]
        supply = -vectors["vdd#branch"]
        charge = numpy.trapezoid(supply[keep], time[keep])
        if output_rising:
            charge -= load * (vout[keep[-1]] - vout[keep[0]])
        before, after = leakage
        leak = before * (t_in - time[keep[0]]) + after * (time[keep[-1]] - t_in)
        return Transition(edge.delay, edge.slew, self.vdd * (charge - leak), output_rising)

    def measured(self, arc, results, slew, load, window, leakage):
        """Both edges of a point from its two runs, input rising then falling; leakage is the
        static supply current with the pin low and high."""
        ramp = self.ramp(slew)
        low, high = leakage
        edges = {}
        for result, input_rising, static in zip(results, (True, False), ((low, high), (high, low))):
            output_rising = input_rising != arc.inverting
            edges[output_rising] = self.edge(result.vectors, 0.0, ramp + window, input_rising, output_rising,
                                             load, static)
        return Measured(edges[True], edges[False], window)

    def settled(self, arc, results, slew):
        """Whether the output of both runs of a point sits at its first rail before the input
        moves and within settle_pct of the other rail at the end."""
        limit = self.cfg.proof["settle_pct"] / 100.0
        for result, input_rising in zip(results, (True, False)):
            output_rising = input_rising != arc.inverting
            if off_rail(result.vectors["time"], result.vectors["v(out)"], self.vdd, self.ramp(slew),
                        not output_rising) > limit:
                return False
        return True

    def pulse_settled(self, arc, result, slew, window):
        """Whether the output of a pulse run sits at its rail when the input turns and at the end."""
        limit = self.cfg.proof["settle_pct"] / 100.0
        turn = self.ramp(slew) + window
        return off_rail(result.vectors["time"], result.vectors["v(out)"], self.vdd, turn, not arc.inverting) <= limit

    # arcs

    def arcs(self, jobs):
        """[{(slew, load): Measured}] of each job (cell, arc, points, pilot, leakage), every window
        doubled until the output settles.

        pilot is the (slew, load) whose deck parameters every run alters, so that the deck text,
        and with it the cache key, stays the same when points are added. leakage is the static
        supply current with the pin low and high. The runs of one arc are split into tasks of
        CHUNK runs, so that the workers share an arc.
        """
        factor = self.cfg.library["window_factor"]
        pilots = self._pilots(jobs)
        window, decks = {}, {}
        for number, ((cell, arc, points, pilot, _), first) in enumerate(zip(jobs, pilots)):
            slew0, load0 = pilot
            lightest = min(load for _, load in points)
            guess = max(first.rise.delay + first.rise.slew, first.fall.delay + first.fall.slew)
            for slew, load in points:
                window[number, slew, load] = 2 * self.ramp(slew) + factor * guess * (load + lightest) / (load0 + lightest)
            decks[number] = self.arc_deck(cell, arc, slew0, load0, 1e-9)

        found = [{} for _ in jobs]
        pending = [(number, point) for number, job in enumerate(jobs) for point in dict.fromkeys(job[2])]
        for _ in range(self.cfg.proof["stop_doublings"] + 1):
            if not pending:
                break
            tasks, order = [], []
            for number in dict.fromkeys(number for number, _ in pending):
                mine = [point for other, point in pending if other == number]
                for chunk in range(0, len(mine), CHUNK // 2):
                    part = mine[chunk:chunk + CHUNK // 2]
                    tasks.append(engine.Task(decks[number], [run for point in part
                                                             for run in self.point_runs(*point, window[(number, *point)])]))
                    order.append((number, part))
            results = self.simulate(tasks)
            still = []
            for (number, part), answers in zip(order, results):
                cell, arc, _, _, leakage = jobs[number]
                self.by_arc[arc.label] = self.by_arc.get(arc.label, 0) + len(answers)
                for index, point in enumerate(part):
                    pair = answers[2 * index:2 * index + 2]
                    where = f"{arc.label} at slew {point[0]:.4g} s, load {point[1]:.4g} F"
                    failed = [result for result in pair if not result.ok]
                    if failed:
                        raise SimulationError(f"{where}: {failed[0].error}")
                    key = (number, *point)
                    if not self.settled(arc, pair, point[0]):
                        window[key] *= 2
                        still.append((number, point))
                        continue
                    try:
                        found[number][point] = self.measured(arc, pair, *point, window[key], leakage)
                    except NotCrossed as error:
                        raise SimulationError(f"{where}: {error}") from None
            pending = still
        if pending:
            labels = ", ".join(sorted({jobs[number][1].label for number, _ in pending}))
            raise SimulationError(f"the output never settled after {self.cfg.proof['stop_doublings']} doublings "
                                  f"at {len(pending)} points of {labels}")
        return found

    def _pilots(self, jobs):
        """Measured pilot point of each job, its window doubled from a nanosecond until the output settles."""
        window = {number: 2 * self.ramp(job[3][0]) + 1e-9 for number, job in enumerate(jobs)}
        found = {}
        pending = list(range(len(jobs)))
        for _ in range(self.cfg.proof["stop_doublings"] + 4):
            if not pending:
                break
            tasks = []
            for number in pending:
                cell, arc, _, (slew, load), _ = jobs[number]
                tasks.append(engine.Task(self.arc_deck(cell, arc, slew, load, 1e-9),
                                         self.point_runs(slew, load, window[number])))
            results = self.simulate(tasks)
            still = []
            for number, answers in zip(pending, results):
                cell, arc, _, (slew, load), leakage = jobs[number]
                self.by_arc[arc.label] = self.by_arc.get(arc.label, 0) + len(answers)
                failed = [result for result in answers if not result.ok]
                if failed:
                    raise SimulationError(f"{arc.label} at its pilot point: {failed[0].error}")
                if not self.settled(arc, answers, slew):
                    window[number] *= 2
                    still.append(number)
                    continue
                try:
                    found[number] = self.measured(arc, answers, slew, load, window[number], leakage)
                except NotCrossed as error:
                    raise SimulationError(f"{arc.label} at its pilot point: {error}") from None
            pending = still
        if pending:
            labels = ", ".join(jobs[number][1].label for number in pending)
            raise SimulationError(f"the output never settled at the pilot point of {labels}")
        return [found[number] for number in range(len(jobs))]

    # pins

    def pin_capacitance(self, cell, arc, pilot):
        """Rise and fall input capacitance of the arc's pin by charge over swing, the output unloaded."""
        settings = self.cfg.receiver
        slew0, load0 = pilot
        deck = self.arc_deck(cell, arc, slew0, load0, 1e-9)
        ramp = self.ramp(settings.pin_slew)
        window = settings.pin_window
        step = window / settings.pin_time_points
        run = engine.Run([f"alterparam slew={settings.pin_slew:.6g}", "alterparam cload=0",
                          f"alterparam wnd={window:.6g}", "alterparam vstart=0",
                          f"alterparam vend={self.vdd:.6g}", "reset"],
                         f"tran {step:.6g} {2 * ramp + 2 * window:.6g} 0 {step:.6g}", list(VECTORS))
        result = self.simulate([engine.Task(deck, [run])], f"{arc.label} pin")[0][0]
        if not result.ok:
            raise SimulationError(f"{arc.label}: input capacitance run failed: {result.error}")
        if not self.pulse_settled(arc, result, settings.pin_slew, window):
            raise SimulationError(f"{arc.label}: the unloaded output did not settle in the pin window "
                                  f"of {window:.4g} s ([receiver] pin_window_ns)")
        return charge_over_swing(result.vectors["time"], result.vectors["vin#branch"], ramp + window, self.vdd)

    # leakage

    def leakage(self, cell):
        """{input vector: watts} of every input state, from the supply current at the operating point."""
        names = {pin: f"lv{number}" for number, pin in enumerate(cell.inputs)}
        sources = "\n".join(f"V{pin} in_{pin} 0 '{names[pin]}'" for pin in cell.inputs)
        nodes = {pin: f"in_{pin}" for pin in cell.inputs}
        nodes[cell.output] = "out"
        line = self.cell_line(cell, Arc(cell.name, "", cell.output, (), ""), nodes)
        deck = (TEMPLATES / "leak.sp").read_text().format(
            cell=cell.name, header=self.header, netlist=cell.netlist.resolve(),
            levels=" ".join(f"{name}=0" for name in names.values()), vdd=f"{self.vdd:.6g}",
            sources=sources, cell_line=line)
        vectors = list(itertools.product((0, 1), repeat=len(cell.inputs)))
        runs = []
        for vector in vectors:
            alters = [f"alterparam {names[pin]}={level * self.vdd:.6g}" for pin, level in zip(cell.inputs, vector)]
            runs.append(engine.Run(alters + ["reset"], "op", ["vdd#branch", "v(out)"]))
        results = self.simulate([engine.Task(deck, runs)], f"{cell.name} leakage")[0]
        found = {}
        for vector, result in zip(vectors, results):
            state = " ".join(f"{pin}={level}" for pin, level in zip(cell.inputs, vector))
            if not result.ok:
                raise SimulationError(f"{cell.name} leakage with {state}: {result.error}")
            expected = cell.function.evaluate(dict(zip(cell.inputs, vector)))
            level = float(result.vectors["v(out)"][0]) / self.vdd
            if abs(level - expected) > self.cfg.proof["settle_pct"] / 100.0:
                raise SimulationError(f"{cell.name} with {state}: the output sits at {level:.3f} of the supply, "
                                      f"where the function gives {expected}")
            current = -float(result.vectors["vdd#branch"][0])
            if not math.isfinite(current):
                raise SimulationError(f"{cell.name} leakage with {state}: no finite supply current")
            found[vector] = current * self.vdd
        return found


def arc_leakage(cell, arc, leakage, vdd):
    """Static supply current of the arc's side state with its pin low and high, from the leakage runs."""
    found = []
    for level in (0, 1):
        levels = {**arc.levels, arc.pin: level}
        found.append(leakage[tuple(levels[pin] for pin in cell.inputs)] / vdd)
    return tuple(found)
