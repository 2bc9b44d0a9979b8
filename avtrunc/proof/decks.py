"""Proof and pin-capacitance decks from the templates in spice/decks."""

from dataclasses import dataclass
from pathlib import Path

from .. import kit
from ..errors import InputError, line_of
from ..parasitics.network import port_nodes

TEMPLATES = Path(__file__).resolve().parent.parent / "spice" / "decks"


def supply_node(port):
    upper = port.upper()
    if upper == "VDD":
        return "vdd"
    if upper == "VSS":
        return "vss"
    return None


def cell_line(instance, arc, connect, where):
    """An instance of the arc's cell with its input and output on the given nodes.

    Side inputs take their levels from the arc; any other port is an error.
    """
    nodes = []
    for port in kit.cell_ports(arc.cell):
        if port in connect:
            nodes.append(connect[port])
        elif port in arc.side:
            nodes.append("vdd" if arc.side[port] else "vss")
        elif supply_node(port):
            nodes.append(supply_node(port))
        else:
            raise InputError(where, None, f"{arc.cell}: port {port} has no level in its arc")
    return f"X{instance} {' '.join(nodes)} {arc.cell}"


STATES = ("held_low", "held_high")


def receiver_arcs(cfg, net):
    """{sink: receiver arc} of a net's sinks; a sink that its case gives no cell takes the [receiver] cell."""
    known = any(case.name == net.base for case in cfg.cases)
    default = cfg.drivers[cfg.receiver.cell]
    return {sink: cfg.receiver_arc(net.base, sink) if known else default for sink in net.sinks}


def holder_arc(cfg, cell):
    if cell not in cfg.drivers:
        raise InputError(cfg.path, None, f"{cell} has no [driver.{cell}] arc")
    return cfg.drivers[cell]


def input_level(cfg, cell, state):
    """1 where the arc's input must sit at vdd to hold the output in this state, 0 where at ground."""
    if state not in STATES:
        raise ValueError(f"unknown holding state {state!r} (the states are {', '.join(STATES)})")
    arc = holder_arc(cfg, cell)
    if arc.sense not in ("negative_unate", "positive_unate"):
        raise InputError(cfg.path, line_of(cfg.path, f"[driver.{cell}]"),
                         f"{cell}: a {arc.sense} arc cannot be held by its input level")
    return int((state == "held_high") != arc.inverting)


@dataclass
class Decks:
    cfg: object
    driver: str
    vdd: float
    header: Path
    netlist: Path
    thresholds: object

    @property
    def slew_span(self):
        return self.thresholds.slew_high - self.thresholds.slew_low

    def ramp(self, slew):
        """Full swing time of a straight ramp whose slew-threshold span takes `slew`."""
        return slew / self.slew_span

    def proof(self, net, kind, subckt_name, subckt_text, point, window, pins=None):
        """The net behind the driver, one receiver and one load at each sink, both edges from one pulse.

        pins are the subcircuit's pins, the net's own by default. Where they take in a quiet
        aggressor's pins, its holder cell holds its driver pin in the net's held state and a
        receiver sits at each of its sinks.
        """
        arc = self.cfg.drivers[self.driver]
        receiver = self.cfg.drivers[self.cfg.receiver.cell]
        receivers = receiver_arcs(self.cfg, net)
        pins = list(net.ports if pins is None else pins)
        all_nodes = port_nodes(pins, f"net {net.name}: ")
        node_of = dict(zip(pins, all_nodes))
        nodes = [node_of[pin] for pin in net.ports]
        lines = []
        for number, (sink, node) in enumerate(zip(net.ports[1:], nodes[1:]), 1):
            cell = receivers[sink]
            lines.append(cell_line(f"r{number}", cell, {cell.input: node, cell.output: f"r{number}_out"},
                                   self.cfg.path))
            lines.append(f"Cl{number} {node} 0 'cload'")
        quiet = [pin for pin in pins if pin in net.quiet]
        if quiet and net.held is None:
            raise InputError(self.cfg.path, None, f"net {net.name}: its aggressors have no held state")
        for number, pin in enumerate(quiet, 1):
            holder = self.cfg.drivers[net.held.cell]
            level = "vdd" if input_level(self.cfg, net.held.cell, net.held.state) else "vss"
            lines.append(cell_line(f"hold{number}", holder, {holder.input: level, holder.output: node_of[pin]},
                                   self.cfg.path))
            for count, sink in enumerate(net.quiet[pin], 1):
                lines.append(cell_line(f"q{number}_{count}", receiver,
                                       {receiver.input: node_of[sink], receiver.output: f"q{number}_{count}_out"},
                                       self.cfg.path))
        return (TEMPLATES / "proof.sp").read_text().format(
            driver=self.driver, net=net.name, model=kind,
            header=self.header, netlist=self.netlist, net_text=subckt_text,
            slew=f"{point.slew:.6g}", cload=f"{point.sink_load(net):.6g}", window=f"{window:.6g}",
            slew_span=f"{self.slew_span:.6g}", vdd=f"{self.vdd:.6g}", v0="0", v1=f"{self.vdd:.6g}",
            driver_line=cell_line("drv", arc, {arc.input: "in", arc.output: nodes[0]}, self.cfg.path),
            net_nodes=" ".join(all_nodes), subckt=subckt_name, sink_lines="\n".join(lines))

    def pin(self, arc=None):
        """A receiver alone on a ramp up and back down, for its input charge (the [receiver] cell by default)."""
        settings = self.cfg.receiver
        arc = arc or self.cfg.drivers[settings.cell]
        return (TEMPLATES / "pin.sp").read_text().format(
            cell=arc.cell, pin=arc.input, header=self.header, netlist=self.netlist,
            slew=f"{settings.pin_slew:.6g}", window=f"{settings.pin_window:.6g}",
            slew_span=f"{self.slew_span:.6g}", vdd=f"{self.vdd:.6g}",
            cell_line=cell_line("pin", arc, {arc.input: "in", arc.output: "y"}, self.cfg.path))
