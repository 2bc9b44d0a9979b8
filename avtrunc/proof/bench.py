"""Proof bench: the pi model against the full net behind one driver cell at one corner.

Every case net is simulated with the same driver, receivers and input ramp, once with its full
RC netlist and once with the pi model refitted for the point's sink loads. Both output edges come
from one pulse. The window of each edge is sized from the full net, and a model that has not
crossed by the end of its window reports its error as a lower bound, so a grossly wrong model fails
its row by value and the bench still ends normally.
"""

import argparse
import csv
import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from .. import config as configuration
from .. import kit, liberty
from ..errors import InputError, SimulationError
from ..parasitics.network import spice_node
from ..parasitics.spef import read_spef, write_pi_tcl, write_rnet
from ..realize.subckt import pi_subckt
from ..reduce.pi import fit_pi
from ..spice import engine
from ..spice.measure import NotCrossed, Thresholds, allowance, measure_edge
from . import pending as pending_list
from .points import extend, middles

DECKS = Path(__file__).resolve().parent.parent / "spice" / "decks"
RECEIVER = "sg13g2_inv_1"


@dataclass
class Point:
    slew: float
    cload: float


@dataclass
class Outcome:
    """One net, point, sink and edge: full against model."""

    net: str
    slew: float
    cload: float
    sink: str
    rising: bool
    full_delay: float
    full_slew: float
    model_delay: float = math.nan
    model_slew: float = math.nan
    delay_ratio: float = math.nan
    slew_ratio: float = math.nan
    bound: bool = False          # model did not cross: the ratios are lower bounds


@dataclass
class Bench:
    cfg: configuration.Config
    corner: configuration.Corner
    driver: str
    vdd: float
    header: Path
    netlist: Path
    folder: Path
    thresholds: Thresholds
    root: Path = Path("build")
    spiceinit: Path = None
    env: dict = field(default_factory=dict)
    log: object = sys.stderr

    def say(self, text):
        print(text, file=self.log, flush=True)

    # decks

    def driver_line(self, node_in, node_out):
        arc = self.cfg.drivers[self.driver]
        nodes = []
        for port in kit.cell_ports(self.driver):
            if port == arc.input:
                nodes.append(node_in)
            elif port == arc.output:
                nodes.append(node_out)
            elif port in arc.side:
                nodes.append("vdd" if arc.side[port] else "vss")
            elif port.upper() == "VDD":
                nodes.append("vdd")
            elif port.upper() == "VSS":
                nodes.append("vss")
            else:
                raise InputError(self.cfg.path, None, f"{self.driver}: port {port} has no level in its arc")
        return f"Xdrv {' '.join(nodes)} {self.driver}"

    def receiver_line(self, name, node_in):
        arc = self.cfg.drivers[RECEIVER]
        nodes = []
        for port in kit.cell_ports(RECEIVER):
            if port == arc.input:
                nodes.append(node_in)
            elif port == arc.output:
                nodes.append(f"{name}_out")
            elif port.upper() == "VDD":
                nodes.append("vdd")
            else:
                nodes.append("vss")
        return f"X{name} {' '.join(nodes)} {RECEIVER}"

    def proof_deck(self, net, model, subckt_name, subckt_text, point, window):
        sinks = [spice_node(pin) for pin in net.sinks]
        lines = []
        for number, node in enumerate(sinks, 1):
            lines.append(self.receiver_line(f"r{number}", node))
            lines.append(f"Cl{number} {node} 0 'cload'")
        template = (DECKS / "proof.sp").read_text()
        return template.format(
            driver=self.driver, net=net.name, model=model,
            header=self.header, netlist=self.netlist, net_text=subckt_text,
            slew=f"{point.slew:.6g}", cload=f"{point.cload:.6g}", window=f"{window:.6g}",
            slew_span=f"{self.thresholds.slew_high - self.thresholds.slew_low:.6g}",
            vdd=f"{self.vdd:.6g}", v0="0", v1=f"{self.vdd:.6g}",
            driver_line=self.driver_line("in", spice_node(net.driver)),
            net_nodes=" ".join([spice_node(net.driver)] + sinks), subckt=subckt_name,
            sink_lines="\n".join(lines))

    # runs

    def simulate(self, tasks):
        results = engine.run_tasks(tasks, root=self.root, spiceinit=self.spiceinit, env=self.env,
                                   runs=self.folder.resolve() / "run")
        return results

    def analysis(self, point, window):
        ramp = point.slew / (self.thresholds.slew_high - self.thresholds.slew_low)
        stop = ramp + 2 * window + ramp
        step = window / self.cfg.proof["time_points"]
        return f"tran {step:.6g} {stop:.6g} 0 {step:.6g}", ramp

    def run(self, net, point, window):
        """One point on a loaded deck: its slew, load and window altered, then the transient."""
        analysis, _ = self.analysis(point, window)
        alters = [f"alterparam slew={point.slew:.6g}", f"alterparam cload={point.cload:.6g}",
                  f"alterparam wnd={window:.6g}", "reset"]
        return engine.Run(alters, analysis, self.vectors(net))

    def vectors(self, net):
        return ["time", "v(in)"] + [f"v({spice_node(pin)})" for pin in net.sinks]

    def edges(self, net, result, point, window, ramp):
        """Both output edges of every sink: (sink, rising) -> Edge, or NotCrossed."""
        arc = self.cfg.drivers[self.driver]
        time = result.vectors["time"]
        vin = result.vectors["v(in)"]
        found = {}
        for number, (input_rising, start) in enumerate([(True, 0.0), (False, ramp + window)]):
            stop = start + window + (ramp if number else ramp)
            output_rising = input_rising != arc.inverting
            for pin in net.sinks:
                vout = result.vectors[f"v({spice_node(pin)})"]
                try:
                    found[pin, output_rising] = measure_edge(
                        time, vin, vout, self.vdd, self.thresholds,
                        input_rising, output_rising, start, stop)
                except NotCrossed as error:
                    found[pin, output_rising] = (error, time, vin, vout, input_rising, start, stop)
        return found

    def pin_capacitance(self):
        """Receiver input capacitance by charge over swing, the mean of both edges."""
        slew = 0.1e-9
        window = 2e-9
        arc = self.cfg.drivers[RECEIVER]
        nodes = []
        for port in kit.cell_ports(RECEIVER):
            nodes.append({arc.input: "in", arc.output: "y"}.get(port, "vdd" if port.upper() == "VDD" else "vss"))
        deck = (DECKS / "pin.sp").read_text().format(
            cell=RECEIVER, pin=arc.input, header=self.header, netlist=self.netlist,
            slew=f"{slew:.6g}", window=f"{window:.6g}",
            slew_span=f"{self.thresholds.slew_high - self.thresholds.slew_low:.6g}",
            vdd=f"{self.vdd:.6g}", cell_line=f"Xpin {' '.join(nodes)} {RECEIVER}")
        ramp = slew / (self.thresholds.slew_high - self.thresholds.slew_low)
        stop = 2 * ramp + 2 * window
        run = engine.Run([], f"tran {window / 2000:.6g} {stop:.6g} 0 {window / 2000:.6g}", ["time", "vin#branch"])
        result = self.simulate([engine.Task(deck, [run])])[0][0]
        if not result.ok:
            raise SimulationError(f"receiver pin capacitance run failed: {result.error}")
        time = result.vectors["time"]
        current = result.vectors["vin#branch"]
        middle = ramp + window
        charges = []
        for low, high in [(0.0, middle), (middle, stop)]:
            keep = (time >= low) & (time <= high)
            charges.append(abs(numpy.trapezoid(current[keep], time[keep])))
        return sum(charges) / len(charges) / self.vdd

    def prove(self, nets, subckts, points, excluded):
        """Run every point of every net; returns the outcomes and the pi models fitted at pin load."""
        c_pin = self.pin_capacitance()
        self.say(f"receiver {RECEIVER} pin capacitance {c_pin * 1e15:.3f} fF")
        factor = self.cfg.proof["window_factor"]
        outcomes = []

        # full nets, window doubled until every sink settles well inside it
        window = {}
        full = {}
        for net in nets:
            elmore_guess = net.total_resistance() * (net.total_capacitance() + len(net.sinks) * max(p.cload for p in points))
            for point in points:
                ramp = point.slew / (self.thresholds.slew_high - self.thresholds.slew_low)
                window[net.name, point.slew, point.cload] = ramp + factor * (elmore_guess + 1e-9)
        initial = dict(window)
        pending = [(net, point) for net in nets for point in points]
        for attempt in range(self.cfg.proof["stop_doublings"] + 1):
            if not pending:
                break
            tasks, order = [], []
            for net in nets:
                mine = [point for other, point in pending if other is net]
                if not mine:
                    continue
                name, text = subckts[net.name]
                deck = self.proof_deck(net, "full", name, text, points[0], initial[net.name, points[0].slew, points[0].cload])
                tasks.append(engine.Task(deck, [self.run(net, point, window[net.name, point.slew, point.cload])
                                                for point in mine]))
                order += [(net, point) for point in mine]
            results = [result for runs in self.simulate(tasks) for result in runs]
            still = []
            for (net, point), result in zip(order, results):
                key = net.name, point.slew, point.cload
                if not result.ok:
                    raise SimulationError(f"full net {net.name} at slew {point.slew:.4g} s, load {point.cload:.4g} F failed: {result.error}")
                _, ramp = self.analysis(point, window[key])
                edges = self.edges(net, result, point, window[key], ramp)
                crossed = all(not isinstance(edge, tuple) for edge in edges.values())
                slowest = max((edge.delay for edge in edges.values() if not isinstance(edge, tuple)), default=math.inf)
                needed = ramp + factor * slowest
                if crossed and window[key] >= needed:
                    full[key] = edges
                else:
                    window[key] = max(2 * window[key], needed if math.isfinite(needed) else 0)
                    still.append((net, point))
            pending = still
        if pending:
            names = ", ".join(f"{net.name} at slew {point.slew:.4g} s, load {point.cload:.4g} F" for net, point in pending)
            raise SimulationError(f"full net never settled after {self.cfg.proof['stop_doublings']} doublings: {names}")

        # pi models, refitted for each set of sink loads; one deck a load, the slews altered
        tasks = []
        order = []
        for net in nets:
            for cload in dict.fromkeys(point.cload for point in points):
                mine = [point for point in points if point.cload == cload]
                loads = {pin: cload + c_pin for pin in net.sinks}
                model = fit_pi(net, loads, cell=self.driver)
                name = f"{net.name}_pi"
                deck = self.proof_deck(net, "pi", name, pi_subckt(model, name), mine[0],
                                       window[net.name, mine[0].slew, cload])
                tasks.append(engine.Task(deck, [self.run(net, point, window[net.name, point.slew, cload])
                                                for point in mine]))
                order += [(net, point) for point in mine]
        results = [result for runs in self.simulate(tasks) for result in runs]
        allowance_pct = self.cfg.proof["allowance_pct"]
        allowance_s = self.cfg.proof["allowance_ps"] * 1e-12
        for (net, point), result in zip(order, results):
            key = net.name, point.slew, point.cload
            if not result.ok:
                raise SimulationError(f"pi model of {net.name} failed to simulate: {result.error}")
            _, ramp = self.analysis(point, window[key])
            edges = self.edges(net, result, point, window[key], ramp)
            for (pin, rising), reference in full[key].items():
                outcome = Outcome(net.name, point.slew, point.cload, pin, rising, reference.delay, reference.slew)
                edge = edges[pin, rising]
                if isinstance(edge, tuple):
                    _, time, vin, vout, input_rising, start, stop = edge
                    bound_delay, bound_slew = lower_bounds(time, vin, vout, self.vdd, self.thresholds,
                                                           input_rising, rising, start, stop, reference)
                    outcome.bound = True
                    outcome.delay_ratio = bound_delay / allowance(reference.delay, allowance_pct, allowance_s)
                    outcome.slew_ratio = bound_slew / allowance(reference.slew, allowance_pct, allowance_s)
                else:
                    outcome.model_delay = edge.delay
                    outcome.model_slew = edge.slew
                    outcome.delay_ratio = abs(edge.delay - reference.delay) / allowance(reference.delay, allowance_pct, allowance_s)
                    outcome.slew_ratio = abs(edge.slew - reference.slew) / allowance(reference.slew, allowance_pct, allowance_s)
                outcomes.append(outcome)

        written = {net.name: fit_pi(net, {pin: c_pin for pin in net.sinks}, cell=self.driver) for net in nets}
        return outcomes, written, c_pin


def lower_bounds(time, vin, vout, vdd, thresholds, input_rising, output_rising, start, stop, reference):
    """Least possible delay and slew error of a model that did not finish its edge by stop."""
    from .. spice.measure import last_crossing
    t_in = last_crossing(time, vin, thresholds.delay * vdd, input_rising, start, stop)
    delay_bound = 0.0
    try:
        last_crossing(time, vout, thresholds.delay * vdd, output_rising, start, stop)
    except NotCrossed:
        delay_bound = max(0.0, (stop - t_in) - reference.delay)
    first = thresholds.slew_low if output_rising else thresholds.slew_high
    slew_bound = 0.0
    try:
        t_first = last_crossing(time, vout, first * vdd, output_rising, start, stop)
        slew_bound = max(0.0, (stop - t_first) - reference.slew)
    except NotCrossed:
        pass
    return delay_bound, slew_bound


def summarise(outcomes, corner, driver, excluded):
    """Worst ratios over nets that are not excluded, per-net worst, and stale exclusions."""
    per_net = {}
    for outcome in outcomes:
        entry = per_net.setdefault(outcome.net, {"delay": (-1.0, None), "slew": (-1.0, None)})
        if outcome.delay_ratio > entry["delay"][0]:
            entry["delay"] = (outcome.delay_ratio, outcome)
        if outcome.slew_ratio > entry["slew"][0]:
            entry["slew"] = (outcome.slew_ratio, outcome)
    if not per_net:
        raise SimulationError("the bench measured nothing")
    counted = [name for name in per_net if (name, corner, driver) not in excluded]
    delay = max((per_net[name]["delay"][0] for name in counted), default=0.0)
    slew = max((per_net[name]["slew"][0] for name in counted), default=0.0)
    stale = [name for name in per_net if (name, corner, driver) in excluded
             and max(per_net[name]["delay"][0], per_net[name]["slew"][0]) <= 1.0]
    missing = [key for key in excluded if key[1] == corner and key[2] == driver and key[0] not in per_net]
    return delay, slew, per_net, stale + [f"{name} (not proven here)" for name, _, _ in missing]


def write_csv(path, outcomes):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["net", "slew_ns", "cload_pf", "sink", "edge", "full_delay_ns", "model_delay_ns",
                         "full_slew_ns", "model_slew_ns", "delay_ratio", "slew_ratio", "lower_bound"])
        for o in outcomes:
            writer.writerow([o.net, f"{o.slew * 1e9:.6g}", f"{o.cload * 1e12:.6g}", o.sink,
                             "rise" if o.rising else "fall", f"{o.full_delay * 1e9:.6g}", f"{o.model_delay * 1e9:.6g}",
                             f"{o.full_slew * 1e9:.6g}", f"{o.model_slew * 1e9:.6g}",
                             f"{o.delay_ratio:.6g}", f"{o.slew_ratio:.6g}", int(o.bound)])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="avtrunc prove", description="prove the pi model of each case net behind one driver")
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
    parser.add_argument("--slew-intervals", type=int, nargs="+")
    parser.add_argument("--load-intervals", type=int, nargs="+")
    parser.add_argument("--models", default=None, help="folder for the written pi models (default DIR/models)")
    args = parser.parse_args(argv)

    cfg = configuration.load(args.config)
    if not args.corner:
        parser.error("no corner: give --corner or run under signoff (SIGNOFF_CORNER)")
    corner = cfg.corner(args.corner)
    if args.driver not in cfg.proof["drivers"]:
        raise InputError(cfg.path, None, f"{args.driver} is not a proof driver of the configuration")
    vdd = args.vdd if args.vdd is not None else corner.vdd
    folder = Path(args.dir or f"build/prove/{corner.name}/{args.driver}")
    folder.mkdir(parents=True, exist_ok=True)

    header = Path(args.header) if args.header else None
    if header is None:
        header = folder / "header.sp"
        header.write_text(kit.model_header(corner, cfg.seeds.get("ngspice", 1)))
    netlist = Path(args.netlist) if args.netlist else None
    if netlist is None:
        netlist = folder / "cells.sp"
        netlist.write_text("\n".join(kit.cell_subckt(cell) for cell in sorted({args.driver, RECEIVER})) + "\n")
    for path in (header, netlist):
        if not path.is_file():
            raise InputError(path, None, "missing file")

    liberty = liberty.read_header()
    if liberty.input_rise != liberty.output_rise:
        raise InputError(liberty.path, None, "input and output delay thresholds differ; the bench takes one")
    thresholds = Thresholds(liberty.input_rise, liberty.slew_lower_rise, liberty.slew_upper_rise)

    cases = args.case or [case.name for case in cfg.cases]
    spefs = args.spef or [Path(args.cases_dir) / f"{name}.spef" for name in cases]
    if len(spefs) != len(cases):
        parser.error("give one --spef for each --case")
    nets, subckts = [], {}
    for name, spef in zip(cases, spefs):
        found = [net for net in read_spef(spef) if net.name == name]
        if not found:
            raise InputError(spef, None, f"no net named {name}")
        nets.append(found[0])
        full = Path(args.cases_dir) / f"{name}.sp"
        if not full.is_file():
            raise InputError(full, None, "missing full netlist of the case")
        subckts[name] = (name, full.read_text())

    slews_index, loads_index = liberty.index_grid(args.driver)
    slews = extend(slews_index, [x * 1e-9 for x in cfg.slew_extra_ns])
    loads = extend(loads_index, [x * 1e-12 for x in cfg.load_extra_pf.get(args.driver, [])])
    intervals = cfg.proof["intervals"]
    points = [Point(s, c) for s in middles(slews, args.slew_intervals or intervals)
              for c in middles(loads, args.load_intervals or intervals)]

    excluded = pending_list.exclusions(args.pending)
    spiceinit = kit.kit_root() / kit.SPICEINIT
    bench = Bench(cfg, corner, args.driver, vdd, header.resolve(), netlist.resolve(), folder, thresholds,
                  root=Path("build"), spiceinit=spiceinit, env=kit.environment())
    outcomes, models, c_pin = bench.prove(nets, subckts, points, excluded)
    write_csv(folder / "proof.csv", outcomes)
    record = Path("build/proof") / corner.name / f"{args.driver}.csv"
    write_csv(record, outcomes)

    delay, slew, per_net, stale = summarise(outcomes, corner.name, args.driver, excluded)

    # passing nets are written, missing ones are not
    out = Path(args.models) if args.models else folder / "models"
    keep = [models[name].to_reduced(args.driver) for name in per_net
            if max(per_net[name]["delay"][0], per_net[name]["slew"][0]) <= 1.0]
    if keep:
        out.mkdir(parents=True, exist_ok=True)
        write_rnet(out / "pi.spef", keep)
        write_pi_tcl(out / "pi.tcl", keep)

    print(f"proof of the pi model behind {args.driver} at {corner.name}, {len(points)} points, "
          f"receiver pin {c_pin * 1e15:.2f} fF")
    print(f"{'net':24} {'worst delay':>12} {'worst slew':>12}  listed")
    for name, entry in per_net.items():
        listed = "yes" if (name, corner.name, args.driver) in excluded else "no"
        marks = ["", ""]
        for index, kind in enumerate(("delay", "slew")):
            if entry[kind][1] is not None and entry[kind][1].bound:
                marks[index] = " (at least)"
        print(f"{name:24} {entry['delay'][0]:12.3f}{marks[0]} {entry['slew'][0]:12.3f}{marks[1]}  {listed}")
    for name in stale:
        print(f"listed in {args.pending} but passes: {name}")
    print(f"pi_delay_ratio = {delay:.4f}")
    print(f"pi_slew_ratio = {slew:.4f}")
    print(f"pi_stale_exclusions = {len(stale)}")
    return 0
