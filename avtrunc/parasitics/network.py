from dataclasses import dataclass, field

import networkx


@dataclass
class Net:
    """One parasitic net in SI units (ohm, farad, henry).

    Node names are SPEF names: pins as INST:PIN (or a top port name), inner nodes as NET:N.
    A coupling capacitor ties a node of this net to a node of another net; the one-port pi
    sees that other node as an ideal rail.
    """

    name: str
    driver: str
    sinks: list
    resistors: list = field(default_factory=list)      # (node_a, node_b, ohm)
    capacitors: list = field(default_factory=list)     # (node, farad) to ground
    couplings: list = field(default_factory=list)      # (node, other_net_node, farad)
    inductors: list = field(default_factory=list)      # (node_a, node_b, henry)
    source: str = ""                                   # FILE:LINE of the *D_NET, for messages
    cells: dict = field(default_factory=dict)          # pin -> cell type from its *D entry
    pin_lines: dict = field(default_factory=dict)      # pin -> SPEF line of its *CONN entry

    @property
    def ports(self):
        return [self.driver, *self.sinks]

    def nodes(self):
        seen = dict.fromkeys(self.ports)
        for a, b, _ in self.resistors + self.inductors:
            seen.setdefault(a)
            seen.setdefault(b)
        for node, _ in self.capacitors:
            seen.setdefault(node)
        for node, _, _ in self.couplings:
            seen.setdefault(node)
        return list(seen)

    def graph(self):
        graph = networkx.MultiGraph()
        graph.add_nodes_from(self.nodes())
        for a, b, value in self.resistors:
            graph.add_edge(a, b, kind="R", value=value)
        for a, b, value in self.inductors:
            graph.add_edge(a, b, kind="L", value=value)
        return graph

    def ground_capacitance(self):
        return sum(value for _, value in self.capacitors)

    def coupling_capacitance(self):
        return sum(value for _, _, value in self.couplings)

    def total_capacitance(self):
        return self.ground_capacitance() + self.coupling_capacitance()

    def total_resistance(self):
        return sum(value for _, _, value in self.resistors)


def unescape(name):
    """A SPEF name with its backslash escapes removed, as OpenSTA and Verilog name it."""
    out = []
    escaped = False
    for char in name:
        if escaped or char != "\\":
            out.append(char)
            escaped = False
        else:
            escaped = True
    return "".join(out)


def spice_node(name):
    """A SPEF node name as an ngspice node name."""
    plain = unescape(name)
    return "".join(char if char.isalnum() or char == "_" else "_" for char in plain)


def port_nodes(pins, where=""):
    """ngspice node of each pin, in order; two pins that map onto one node are an error."""
    nodes = [spice_node(pin) for pin in pins]
    seen = {}
    for pin, node in zip(pins, nodes):
        if node in seen:
            raise ValueError(f"{where}pins {seen[node]} and {pin} map onto the same ngspice node {node}")
        seen[node] = pin
    return nodes


@dataclass
class ReducedNet:
    """A net as OpenSTA reads it: the driver's pi and each load's Elmore delay (SI units).

    c_near is the capacitance at the driver (SPEF's C2), c_far the one behind r (SPEF's C1).
    """

    name: str
    driver: str
    cell: str
    c_near: float
    r: float
    c_far: float
    elmore: dict                                       # sink pin -> seconds

    @property
    def total_capacitance(self):
        return self.c_near + self.c_far
