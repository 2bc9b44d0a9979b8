from dataclasses import dataclass, field

import networkx

from ..errors import InputError, locate, net_error

# relative agreement of a coupling listed by both of its nets
COUPLING_MATCH = 1e-9


@dataclass
class Net:
    """One parasitic net in SI units (ohm, farad, henry).

    Node names are SPEF names: pins as INST:PIN (or a top port name), inner nodes as NET:N.
    A coupling capacitor ties a node of this net to a node of another net. Where that node
    belongs to a quiet aggressor joined into this net (see join), the capacitor lies between the
    two nodes. Otherwise the other node is taken as an ideal rail.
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
    quiet: dict = field(default_factory=dict)          # aggressor driver pin -> its sink pins
    held: object = None                                # Held state of the aggressors, where chosen
    directions: dict = field(default_factory=dict)     # pin -> I, O or B from its *CONN entry
    coupling_lines: list = field(default_factory=list)  # SPEF line of each coupling, where read
    zero_couplings: list = field(default_factory=list)  # (node, other_net_node, line) of each 0 dropped

    @property
    def ports(self):
        return [self.driver, *self.sinks]

    @property
    def quiet_pins(self):
        return [pin for driver, sinks in self.quiet.items() for pin in (driver, *sinks)]

    @property
    def quiet_sinks(self):
        return [pin for sinks in self.quiet.values() for pin in sinks]

    @property
    def pins(self):
        """Every pin: the victim's driver and sinks, then each aggressor's driver and sinks."""
        return self.ports + self.quiet_pins

    @property
    def base(self):
        return base_name(self.name)

    def nodes(self):
        seen = dict.fromkeys(self.pins)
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

    def coupling_share(self):
        """Coupling over the net's own capacitance, pins' loads left out."""
        total = self.total_capacitance()
        return self.coupling_capacitance() / total if total > 0 else 0.0


def base_name(name):
    """A net's own name, without the held state that a proof adds to it."""
    return name.split("@", 1)[0]


@dataclass(frozen=True)
class Held:
    """A quiet aggressor state: each aggressor driver's cell holds its pin at one rail.

    ohms gives the small-signal resistance from each aggressor driver pin to its rail. The proof
    holds every aggressor with one cell in one state. avtrunc reduce holds each aggressor with
    its own cell in its own lower-resistance state, and names neither here.
    """

    state: str                                         # held_low or held_high
    cell: str
    ohms: dict


def owners(nets):
    """The net that holds each node, pins included."""
    found = {}
    for net in nets:
        for node in net.nodes():
            found[node] = net
    return found


def aggressors(victim, owner):
    """The nets that the victim couples to, in the order of its couplings."""
    found = []
    for _, other, _ in victim.couplings:
        net = owner.get(other)
        if net is not None and net.name != victim.name and net not in found:
            found.append(net)
    return found


def _coupling_line(net, index):
    return net.coupling_lines[index] if index < len(net.coupling_lines) else None


def check_couplings(nets):
    """A coupling listed by two nets must give the same value in both, also where one of them
    lists it as 0 and dropped it."""
    listed = {}
    for net in nets:
        entries = [(node, other, value, _coupling_line(net, index))
                   for index, (node, other, value) in enumerate(net.couplings)]
        entries += [(node, other, 0.0, line) for node, other, line in net.zero_couplings]
        for node, other, value, line in entries:
            key = frozenset((node, other))
            if key not in listed:
                listed[key] = (net, line, value)
                continue
            first, at, first_value = listed[key]
            if abs(first_value - value) > COUPLING_MATCH * max(abs(first_value), abs(value)):
                raise InputError(locate(net.source, net.name)[0], line or locate(net.source, net.name)[1],
                                 f"net {net.name}: coupling {node} to {other} is {value * 1e15:.6g} fF here and "
                                 f"{first_value * 1e15:.6g} fF in net {first.name}" + (f" (line {at})" if at else ""))


def zero_couplings(nets):
    """Coupling entries of exactly 0 dropped as the file was read, and the nets that listed only such."""
    entries = sum(len(net.zero_couplings) for net in nets)
    only = sum(1 for net in nets if net.zero_couplings and not net.couplings)
    return entries, only


def join(victim, others):
    """The victim with every net of others that it couples to joined in as a quiet aggressor,
    one level deep. An aggressor's couplings to a third net stay listed, and the stamp takes
    their far node as a rail.

    A coupling listed by both nets must give the same value in both; it is stamped once.
    """
    return join_aggressors(victim, aggressors(victim, owners(net for net in others if net.name != victim.name)))


def join_aggressors(victim, needed):
    """The victim with each net of needed joined in as a quiet aggressor."""
    if not needed:
        return victim

    joined = Net(victim.name, victim.driver, list(victim.sinks), list(victim.resistors),
                 list(victim.capacitors), [], list(victim.inductors), victim.source,
                 dict(victim.cells), dict(victim.pin_lines), directions=dict(victim.directions))
    check_couplings([victim, *needed])
    pairs = {}
    for node, other, value in victim.couplings:
        pairs[frozenset((node, other))] = (node, other, value)
    for aggressor in needed:
        if aggressor.quiet:
            raise net_error(aggressor, "is already joined to another net")
        joined.quiet[aggressor.driver] = list(aggressor.sinks)
        joined.resistors += aggressor.resistors
        joined.capacitors += aggressor.capacitors
        joined.inductors += aggressor.inductors
        joined.cells.update(aggressor.cells)
        joined.pin_lines.update(aggressor.pin_lines)
        joined.directions.update(aggressor.directions)
        for node, other, value in aggressor.couplings:
            pairs.setdefault(frozenset((node, other)), (node, other, value))
    joined.couplings = list(pairs.values())
    return joined


def grounded_couplings(net):
    """Couplings of a net whose far node is not in it, which the stamp takes as a rail."""
    nodes = set(net.nodes())
    return sum(1 for _, other, _ in net.couplings if other not in nodes)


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
