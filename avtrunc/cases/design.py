# A mapped design's nets as detailed SPEF from kit metal data

import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import config as configuration
from .. import kit
from ..errors import InputError
from ..liberty import read_library
from ..parasitics.spef import header as spef_header
from .generate import Sections

# Every net is drawn as a trunk from its driver to one branch point, and from there a
# branch to each sink. The k-th sink (k = 1, 2, ...) gets a branch of k * BRANCH_UM, so
# a net of n sinks carries TRUNK_UM + BRANCH_UM * n (n + 1) / 2 of wire in all.
# Sinks are counted in netlist order: instances as the file lists them, each instance's
# pins as it lists them, and the top-level output port last.
# Nets take neighbouring Metal2 tracks in SPEF order, SPACING_UM apart, and each trunk starts
# half a trunk further along than the one before. So the first half of a trunk runs beside
# the previous net's trunk and its second half beside the next net's, and two neighbours
# couple over half a trunk. A net that reaches a flop's clock or reset pin (SPACED_PINS) is
# routed on its own, as clock and reset trees are, and takes no track in that order.
# A half trunk beside a neighbour takes coupled_rc's ground capacitance, and its coupling is
# split between the two pairs of facing nodes, like its ground capacitance.
LAYER = "Metal2"
WIDTH_UM = 0.2
TRUNK_UM = 50.0
BRANCH_UM = 50.0
SECTION_UM = 50.0
# the Metal2 pitch of 0.48 um in the kit's sg13g2_tech.lef, less the width
SPACING_UM = 0.28
SPACED_PINS = ("CLK", "RESET_B")

DIRECTION = {"input": "I", "output": "O", "inout": "B"}


@dataclass
class Connection:
    """One pin of a net: a cell pin (instance and pin) or a top-level port (pin is None)."""

    instance: str
    pin: str
    cell: str
    direction: str
    line: int

    @property
    def is_port(self):
        return self.pin is None


@dataclass
class Design:
    name: str
    path: Path
    ports: dict                                           # port -> (direction, line)
    nets: dict = field(default_factory=dict)              # net -> [Connection]
    cells: dict = field(default_factory=dict)             # instance -> (cell, line)


# Liberty pin directions

def cell_pins(path=None):
    """Direction (I, O or B) of every signal pin of every cell of a Liberty file."""
    library = read_library(Path(path) if path else kit.kit_file(kit.TYPICAL_LIBERTY))
    return {name: {pin.name: DIRECTION[pin.direction] for pin in cell.pins.values() if pin.direction in DIRECTION}
            for name, cell in library.cells.items()}


# Structural Verilog as Yosys writes it

TOKEN = re.compile(r"""
    (?P<escaped>\\\S+)
  | (?P<number>\d+'[bodhBODH][0-9a-fA-FxzXZ_]+|\d+)
  | (?P<word>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]:;,.{}=])
""", re.VERBOSE)


def _tokens(path, text):
    """(kind, text, line) for each token; comments are dropped."""
    tokens = []
    for number, line in enumerate(text.splitlines(), 1):
        position = 0
        while position < len(line):
            if line[position].isspace():
                position += 1
                continue
            if line.startswith("//", position):
                break
            if line.startswith("/*", position):
                end = line.find("*/", position + 2)
                if end < 0:
                    raise InputError(path, number, "a /* comment that runs past its line is not supported")
                position = end + 2
                continue
            match = TOKEN.match(line, position)
            if not match:
                raise InputError(path, number, f"cannot read '{line[position:].strip()}'")
            kind = match.lastgroup
            value = match.group()
            if kind == "escaped":
                value = value[1:]
            tokens.append((kind, value, number))
            position = match.end()
    return tokens


class _Parser:
    def __init__(self, path, text):
        self.path = path
        self.tokens = _tokens(path, text)
        self.position = 0

    def fail(self, message, line=None):
        if line is None:
            line = self.tokens[min(self.position, len(self.tokens) - 1)][2] if self.tokens else 1
        raise InputError(self.path, line, message)

    def peek(self):
        if self.position >= len(self.tokens):
            return None, None, None
        return self.tokens[self.position]

    def take(self, expected=None):
        if self.position >= len(self.tokens):
            last = self.tokens[-1][2] if self.tokens else 1
            raise InputError(self.path, last, f"the file ends where {expected or 'more'} belongs")
        kind, value, line = self.tokens[self.position]
        if expected and value != expected:
            self.fail(f"'{value}' where '{expected}' belongs")
        self.position += 1
        return kind, value, line

    def name(self, what):
        kind, value, line = self.take()
        if kind not in ("word", "escaped"):
            self.fail(f"'{value}' where {what} belongs", line)
        return value, line

    def integer(self):
        kind, value, line = self.take()
        if kind != "number" or not value.isdigit():
            self.fail(f"'{value}' where a bit index belongs", line)
        return int(value)


def _range(parser):
    """Bits of an optional [msb:lsb] range, or None for a scalar."""
    if parser.peek()[1] != "[":
        return None
    parser.take("[")
    first = parser.integer()
    parser.take(":")
    last = parser.integer()
    parser.take("]")
    step = 1 if last >= first else -1
    return list(range(first, last + step, step))


def read_netlist(path, liberty=None):
    """The one module of a flat netlist of library cells, with every net's pins."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise InputError(path, None, f"cannot read the netlist ({error.strerror})") from None
    pins = cell_pins(liberty)
    parser = _Parser(path, text)

    parser.take("module")
    top, _ = parser.name("the module name")
    parser.take("(")
    header_ports = []
    while parser.peek()[1] != ")":
        name, name_line = parser.name("a port name")
        if name in DIRECTION or name == "wire":
            parser.fail("port declarations inside the module header are not supported", name_line)
        header_ports.append((name, name_line))
        if parser.peek()[1] != ")":
            parser.take(",")
    parser.take(")")
    parser.take(";")

    design = Design(top, path, {})
    widths = {}                                           # declared name -> bits or None
    order = []                                            # net bits in declaration order

    while True:
        if parser.peek()[0] is None:
            parser.fail("the file ends before endmodule")
        kind, word, line = parser.take()
        if word == "endmodule":
            break
        if word in ("input", "output", "inout", "wire"):
            bits = _range(parser)
            while True:
                name, name_line = parser.name("a signal name")
                if word != "wire":
                    if name in design.ports:
                        parser.fail(f"port {name} declared twice", name_line)
                    design.ports[name] = (DIRECTION[word], name_line)
                elif name in widths and widths[name] != bits:
                    parser.fail(f"{name} is declared again with other bits", name_line)
                if name not in widths:
                    widths[name] = bits
                    order += [name] if bits is None else [f"{name}[{index}]" for index in bits]
                if parser.peek()[1] != ",":
                    break
                parser.take(",")
            parser.take(";")
        elif word in ("assign", "always", "initial", "reg", "parameter", "module"):
            parser.fail(f"'{word}' is not supported in a mapped netlist", line)
        elif kind in ("word", "escaped"):
            _instance(parser, design, pins, word, line, widths)
        else:
            parser.fail(f"'{word}' where a declaration or an instance belongs", line)
    if parser.peek()[0] is not None:
        parser.fail("only one module per netlist is supported")

    for name, name_line in header_ports:
        if name not in design.ports:
            raise InputError(path, name_line, f"port {name} has no input or output declaration")
    listed = {name for name, _ in header_ports}
    for name, (_, name_line) in design.ports.items():
        if name not in listed:
            raise InputError(path, name_line, f"{name} is declared as a port but is not in the module header")

    # top-level ports join their nets
    for name, (direction, name_line) in design.ports.items():
        bits = widths[name]
        for bit in ([name] if bits is None else [f"{name}[{index}]" for index in bits]):
            design.nets.setdefault(bit, []).append(Connection(bit, None, None, direction, name_line))

    # every net that has pins needs one driver and a sink; a bare wire bit is not a net
    ordered = {}
    for bit in order:
        connections = design.nets.get(bit)
        if not connections:
            continue
        if any(c.direction == "B" for c in connections):
            inout = next(c for c in connections if c.direction == "B")
            raise InputError(path, inout.line, f"net {bit} has the inout pin {_describe(inout)}, which is not supported")
        drivers = [c for c in connections if (c.is_port and c.direction == "I") or
                   (not c.is_port and c.direction == "O")]
        port = next((c for c in connections if c.is_port), None)
        if port and len(connections) == 1:
            raise InputError(path, port.line, f"port {bit} connects nowhere")
        if len(drivers) != 1:
            found = ", ".join(_describe(c) for c in drivers) or "none"
            where = drivers[1].line if drivers else connections[0].line
            raise InputError(path, where, f"net {bit} needs exactly one driver, found {found}")
        if len(connections) == 1:
            raise InputError(path, drivers[0].line, f"net {bit} has a driver but no sink")
        ordered[bit] = drivers + [c for c in connections if c not in drivers]
    design.nets = ordered
    return design


def _describe(connection):
    return connection.instance if connection.is_port else f"{connection.instance}/{connection.pin}"


def _instance(parser, design, pins, cell, line, widths):
    name, name_line = parser.name("an instance name")
    if cell not in pins:
        parser.fail(f"instance {name} is of the unknown cell {cell}", line)
    if name in design.cells:
        parser.fail(f"instance {name} defined twice (first on line {design.cells[name][1]})", name_line)
    design.cells[name] = (cell, line)
    parser.take("(")
    seen = set()
    while parser.peek()[1] != ")":
        parser.take(".")
        pin, pin_line = parser.name("a pin name")
        if pin not in pins[cell]:
            parser.fail(f"cell {cell} has no pin {pin} (instance {name})", pin_line)
        if pin in seen:
            parser.fail(f"pin {pin} of {name} connected twice", pin_line)
        seen.add(pin)
        parser.take("(")
        if parser.peek()[1] != ")":
            net = _net_bit(parser, widths, f"{name}/{pin}")
            design.nets.setdefault(net, []).append(Connection(name, pin, cell, pins[cell][pin], pin_line))
        parser.take(")")
        if parser.peek()[1] == ",":
            parser.take(",")
    parser.take(")")
    parser.take(";")


def _net_bit(parser, widths, where):
    kind, value, line = parser.take()
    if kind == "number":
        parser.fail(f"{where} is tied to the constant {value}; tie it with a tie cell", line)
    if kind not in ("word", "escaped"):
        parser.fail(f"'{value}' on {where} is not a net", line)
    if value not in widths:
        parser.fail(f"{where} connects to {value}, which is not declared", line)
    bits = widths[value]
    if parser.peek()[1] == "[":
        parser.take("[")
        index = parser.integer()
        parser.take("]")
        if bits is None or index not in bits:
            parser.fail(f"{where} connects to {value}[{index}], which is outside its declaration", line)
        return f"{value}[{index}]"
    if bits is not None:
        if len(bits) != 1:
            parser.fail(f"{where} connects to all {len(bits)} bits of {value}", line)
        return f"{value}[{bits[0]}]"
    return value


# SPEF names

def escape(name):
    """An instance name as SPEF writes it: every character but letters, digits and _ escaped."""
    return "".join(char if char.isalnum() or char == "_" else "\\" + char for char in name)


def escape_net(name):
    """A net or port name: a closing bus bit [N] keeps its brackets, the rest is escaped."""
    match = re.fullmatch(r"(.*)\[(\d+)\]", name)
    if match:
        return f"{escape(match.group(1))}[{match.group(2)}]"
    return escape(name)


def spef_pin(connection):
    if connection.is_port:
        return escape_net(connection.instance)
    return f"{escape(connection.instance)}:{connection.pin}"


# RC trees

def branch_lengths(sinks):
    """Trunk length and each sink's branch length in micrometres, by the rule above."""
    return TRUNK_UM, [BRANCH_UM * place for place in range(1, sinks + 1)]


class Wire(Sections):
    """Sections of one net, some of which may run beside a neighbour's wire."""

    def run_beside(self, start, length_um, spacing_um):
        """One section from start to a new inner node with a neighbour at spacing_um; gives the node."""
        resistance, ground, _ = kit.coupled_rc(self.layer, self.width_um, spacing_um, length_um)
        self.counter += 1
        far = f"{self.name}:{self.counter}"
        self.resistors.append((start, far, resistance))
        for node in (start, far):
            self.capacitors[node] = self.capacitors.get(node, 0.0) + ground / 2
        return far


def net_elements(net, connections, beside=(False, False), layer=LAYER, width_um=WIDTH_UM):
    """Resistors (a, b, ohm), ground capacitors (node, farad) and trunk nodes of one net's tree.

    beside says whether the first and the second half of the trunk run beside a neighbour. The
    trunk nodes are the driver, the middle of a halved trunk and the branch point.
    """
    name = escape_net(net)
    driver, *sinks = [spef_pin(c) for c in connections]
    trunk, branches = branch_lengths(len(sinks))
    wire = Wire(name, layer, width_um, SECTION_UM)
    if any(beside):
        trunk_nodes = [driver]
        for coupled in beside:
            start = trunk_nodes[-1]
            if coupled:
                trunk_nodes.append(wire.run_beside(start, trunk / 2, SPACING_UM))
            else:
                trunk_nodes.append(wire.run(start, None, trunk / 2))
    else:
        trunk_nodes = [driver, wire.run(driver, None, trunk)]
    for sink, length in zip(sinks, branches):
        wire.run(trunk_nodes[-1], sink, length)
    return wire.resistors, list(wire.capacitors.items()), trunk_nodes


def neighbours(design):
    """Previous and next net on the tracks of every net, None where there is none."""
    tracks = [net for net, connections in design.nets.items()
              if not any(not c.is_port and c.pin in SPACED_PINS for c in connections)]
    found = dict.fromkeys(design.nets, (None, None))
    for place, net in enumerate(tracks):
        before = tracks[place - 1] if place > 0 else None
        after = tracks[place + 1] if place + 1 < len(tracks) else None
        found[net] = (before, after)
    return found


def facing_couplings(first, second, layer=LAYER, width_um=WIDTH_UM):
    """Couplings (node of first, node of second, farad) of two trunks, given as their trunk nodes,
    where the second half of the first faces the first half of the second."""
    _, _, coupling = kit.coupled_rc(layer, width_um, SPACING_UM, TRUNK_UM / 2)
    return [(first[1], second[0], coupling / 2), (first[2], second[1], coupling / 2)]


def design_elements(design):
    """Resistors, ground capacitors and couplings (own node, other node, farad) of every net."""
    sides = neighbours(design)
    trees = {net: net_elements(net, connections, [other is not None for other in sides[net]])
             for net, connections in design.nets.items()}
    couplings = {net: [] for net in design.nets}
    for net, (_, after) in sides.items():
        if after is None:
            continue
        _, _, trunk = trees[net]
        _, _, next_trunk = trees[after]
        for own, other, value in facing_couplings(trunk, next_trunk):
            couplings[net].append((own, other, value))
            couplings[after].append((other, own, value))
    return {net: (resistors, capacitors, couplings[net]) for net, (resistors, capacitors, _) in trees.items()}


def _relative(path):
    path = Path(path).resolve()
    try:
        return path.relative_to(configuration.ROOT)
    except ValueError:
        return Path(path.name)


def write_design_spef(netlist, folder=None, liberty=None):
    """SPEF of every net of a mapped netlist, written beside it unless a folder is given."""
    design = read_netlist(netlist, liberty)
    folder = Path(folder) if folder else Path(netlist).parent
    folder.mkdir(parents=True, exist_ok=True)

    lines = [
        f"// generated by avtrunc cases --design {_relative(netlist)} from kit metal data; do not edit",
        *spef_header(design.name, "avtrunc cases", "PIN_CAP NONE"),
        "",
        "*PORTS",
    ]
    lines += [f"{escape_net(bit)} {direction}" for bit, direction in _port_bits(design)]
    elements = design_elements(design)
    for net, connections in design.nets.items():
        resistors, capacitors, couplings = elements[net]
        total = sum(value for _, value in capacitors) + sum(value for *_, value in couplings)
        lines += ["", f"*D_NET {escape_net(net)} {total * 1e15:.10g}", "*CONN"]
        for connection in connections:
            if connection.is_port:
                lines.append(f"*P {spef_pin(connection)} {connection.direction}")
            else:
                lines.append(f"*I {spef_pin(connection)} {connection.direction} *D {connection.cell}")
        lines.append("*CAP")
        entries = [f"{node} {value * 1e15:.10g}" for node, value in capacitors]
        entries += [f"{own} {other} {value * 1e15:.10g}" for own, other, value in couplings]
        lines += [f"{n} {entry}" for n, entry in enumerate(entries, 1)]
        lines.append("*RES")
        lines += [f"{n} {a} {b} {value:.10g}" for n, (a, b, value) in enumerate(resistors, 1)]
        lines.append("*END")
    lines.append("")

    path = folder / f"{design.name}.spef"
    path.write_text("\n".join(lines))
    return path


def _port_bits(design):
    for net, connections in design.nets.items():
        for connection in connections:
            if connection.is_port:
                yield net, connection.direction
