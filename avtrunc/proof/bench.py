"""Proof bench: reduced models against the full net behind one driver cell at one corner.

Every case net is simulated with the same driver, receivers and input ramp, once as its full RC
netlist and once for each model kind. Both output edges come from one pulse. The window of each
edge is sized from the full net, and a model that has not finished an edge by the end of its
window is judged by the least error it can have.
"""

import math
from dataclasses import dataclass
from pathlib import Path

from ..errors import SimulationError
from ..parasitics.network import port_nodes, spice_node
from ..spice import engine, steps
from ..spice.measure import Edge, NotCrossed, charge_over_swing, off_rail
from ..checks import REFUSED_RATIO, check_models
from .measurement import Comparison, compare, measure
from .points import by_load

# added to the wire's Elmore guess for the cell's own delay in the first window
CELL_GUESS = 1e-9


@dataclass
class Outcome:
    """One model, point, sink and edge against the full net."""

    model: str
    label: str
    net: str
    slew: float
    load: float
    sink: str
    rising: bool
    full_delay: float
    full_slew: float
    comparison: Comparison
    stress: str = ""

    @property
    def delay_ratio(self):
        return self.comparison.delay_ratio

    @property
    def slew_ratio(self):
        return self.comparison.slew_ratio


def first_window(net, point, ramp, factor):
    """First window of an edge: the ramp, then factor times the wire's whole R·C under the point's
    load plus a nanosecond for the cell."""
    guess = net.total_resistance() * (net.total_capacitance() + point.load)
    return ramp + factor * (guess + CELL_GUESS)


def point_loads(net, sink_load, pins):
    """{sink: load} that a model is fitted for: the point's load and its receiver pin at each sink, the
    receiver pin alone at each quiet sink."""
    loads = {pin: sink_load + pins[pin] for pin in net.sinks}
    loads.update({pin: pins[pin] for pin in net.quiet_sinks})
    return loads


def next_window(window, needed):
    """Window of the next try: doubled, or what the slowest edge needs if that is more."""
    return max(2 * window, needed)


@dataclass
class Bench:
    cfg: object
    corner: object
    driver: str
    decks: object
    folder: Path
    spiceinit: Path
    env: dict
    root: Path = Path("build")
    simulated: int = 0
    cached: int = 0

    @property
    def vdd(self):
        return self.decks.vdd

    @property
    def thresholds(self):
        return self.decks.thresholds

    def simulate(self, tasks):
        results = engine.run_tasks(tasks, root=self.root, spiceinit=self.spiceinit, env=self.env,
                                   runs=self.folder.resolve() / "run")
        simulated, cached = engine.tally(results)
        self.simulated += simulated
        self.cached += cached
        return results

    def transient(self, point, window):
        stop = 2 * self.decks.ramp(point.slew) + 2 * window
        return steps.transient(window, stop, self.cfg.proof["time_points"])

    def run(self, net, point, window):
        """One point on a loaded deck: its slew, sink load and window altered, then the transient."""
        alters = [f"alterparam slew={point.slew:.6g}", f"alterparam cload={point.sink_load(net):.6g}",
                  f"alterparam wnd={window:.6g}", "reset"]
        nodes = port_nodes(net.ports)
        return engine.Run(alters, self.transient(point, window), ["time", "v(in)"] + [f"v({node})" for node in nodes[1:]])

    def sink_edges(self, net, result, point, window):
        """{(sink, output rising): Edge or Unfinished} for both edges of every sink."""
        arc = self.cfg.drivers[self.driver]
        ramp = self.decks.ramp(point.slew)
        time = result.vectors["time"]
        vin = result.vectors["v(in)"]
        nodes = port_nodes(net.ports)
        found = {}
        for input_rising, start in ((True, 0.0), (False, ramp + window)):
            stop = start + window + ramp
            output_rising = input_rising != arc.inverting
            for pin, node in zip(net.sinks, nodes[1:]):
                try:
                    found[pin, output_rising] = measure(time, vin, result.vectors[f"v({node})"], self.vdd,
                                                        self.thresholds, input_rising, output_rising, start, stop)
                except NotCrossed as error:
                    raise SimulationError(f"{net.name}: the driver input never crossed ({error})") from None
        return found

    def settled(self, net, result, point, window):
        """Every sink within [proof] settle_pct of the supply of its rail when the input turns and at
        the end, so that neither edge starts from the tail of the one before."""
        arc = self.cfg.drivers[self.driver]
        turn = self.decks.ramp(point.slew) + window
        limit = self.cfg.proof["settle_pct"] / 100.0
        return all(off_rail(result.vectors["time"], result.vectors[f"v({node})"], self.vdd, turn, not arc.inverting)
                   <= limit for node in port_nodes(net.ports)[1:])

    def pin_capacitance(self, arc=None):
        """Receiver input capacitance by charge over swing, the mean of both edges."""
        settings = self.cfg.receiver
        ramp = self.decks.ramp(settings.pin_slew)
        stop = 2 * ramp + 2 * settings.pin_window
        step = settings.pin_window / settings.pin_time_points
        run = engine.Run([], f"tran {step:.6g} {stop:.6g} 0 {step:.6g}", ["time", "vin#branch"])
        result = self.simulate([engine.Task(self.decks.pin(arc), [run])])[0][0]
        if not result.ok:
            raise SimulationError(f"receiver pin capacitance run failed: {result.error}")
        rise, fall = charge_over_swing(result.vectors["time"], result.vectors["vin#branch"],
                                       ramp + settings.pin_window, self.vdd)
        return (rise + fall) / 2

    def full(self, nets, points_of, subckts):
        """Windows and measured edges of the full nets, each window doubled until every sink settles."""
        factor = self.cfg.proof["window_factor"]
        window = {}
        for net in nets:
            for point in points_of[net.name]:
                window[net.name, point] = first_window(net, point, self.decks.ramp(point.slew), factor)
        initial = dict(window)
        references = {}
        pending = [(net, point) for net in nets for point in points_of[net.name]]
        for _ in range(self.cfg.proof["stop_doublings"] + 1):
            if not pending:
                break
            tasks, order = [], []
            for net in nets:
                mine = [point for other, point in pending if other is net]
                if not mine:
                    continue
                first = points_of[net.name][0]
                name, text = subckts[net.name]
                deck = self.decks.proof(net, "full", name, text, first, initial[net.name, first], net.pins)
                tasks.append(engine.Task(deck, [self.run(net, point, window[net.name, point]) for point in mine]))
                order += [(net, point) for point in mine]
            results = [result for runs in self.simulate(tasks) for result in runs]
            still = []
            for (net, point), result in zip(order, results):
                key = net.name, point
                if not result.ok:
                    raise SimulationError(f"full net {net.name} at slew {point.slew:.4g} s, load {point.load:.4g} F "
                                          f"failed: {result.error}")
                edges = self.sink_edges(net, result, point, window[key])
                measured = [edge for edge in edges.values() if isinstance(edge, Edge)]
                slowest = max((edge.delay for edge in measured), default=math.inf)
                needed = self.decks.ramp(point.slew) + factor * slowest
                if len(measured) == len(edges) and window[key] >= needed and self.settled(net, result, point, window[key]):
                    references[key] = edges
                else:
                    window[key] = next_window(window[key], needed if math.isfinite(needed) else 0.0)
                    still.append((net, point))
            pending = still
        if pending:
            names = ", ".join(f"{net.name} at slew {point.slew:.4g} s, load {point.load:.4g} F" for net, point in pending)
            raise SimulationError(f"full net never settled after {self.cfg.proof['stop_doublings']} doublings: {names}")
        return window, references

    def check(self, kind, models, labels):
        """ModelCheck of each model: its DC leak in ngspice and its poles."""
        return check_models(kind, models, labels, self.vdd, self.simulate)

    def model(self, kind, nets, points_of, pins, window, references):
        """Outcomes and checks of one model kind on every point, fitted once a load or once a net.

        A model that fails its checks is not simulated, and its points take REFUSED_RATIO.
        """
        fitted = []
        for net in nets:
            points = points_of[net.name]
            groups = by_load(points).values() if kind.refit_per_load else [points]
            for group in groups:
                loads = point_loads(net, group[0].sink_load(net), pins[net.name])
                what = f"{group[0].sink_load(net) * 1e15:.4g} fF at each sink" if kind.refit_per_load else ""
                fitted.append((net, list(group), kind.fit(net, loads, self.driver), what))
        checks = self.check(kind, [model for _, _, model, _ in fitted], [what for *_, what in fitted])

        tasks, order, refused = [], [], []
        for (net, group, fitted_model, _), check in zip(fitted, checks):
            if not check.passes:
                refused += [(net, point, check) for point in group]
                continue
            name = spice_node(f"{net.name}_{kind.name}")
            deck = self.decks.proof(net, kind.name, name, kind.subckt(fitted_model, name), group[0],
                                    window[net.name, group[0]], fitted_model.ports)
            tasks.append(engine.Task(deck, [self.run(net, point, window[net.name, point]) for point in group]))
            order += [(net, point) for point in group]
        results = [result for runs in self.simulate(tasks) for result in runs] if tasks else []

        percent = self.cfg.proof["allowance_pct"]
        floor = self.cfg.proof["allowance_ps"] * 1e-12
        outcomes = []
        for (net, point), result in zip(order, results):
            key = net.name, point
            if not result.ok:
                raise SimulationError(f"{kind.name} model of {net.name} failed to simulate: {result.error}")
            edges = self.sink_edges(net, result, point, window[key])
            for (pin, rising), reference in references[key].items():
                outcomes.append(Outcome(kind.name, point.label(net), net.base, point.slew, point.load, pin, rising,
                                        reference.delay, reference.slew,
                                        compare(reference, edges[pin, rising], percent, floor), point.stress))
        for net, point, check in refused:
            for (pin, rising), reference in references[net.name, point].items():
                outcomes.append(Outcome(kind.name, point.label(net), net.base, point.slew, point.load, pin, rising,
                                        reference.delay, reference.slew,
                                        Comparison(REFUSED_RATIO, REFUSED_RATIO, refused=check.reason()), point.stress))
        return outcomes, checks
