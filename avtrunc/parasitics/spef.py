"""SPEF reading (detailed and reduced nets) and writing of reduced nets with their OpenSTA Tcl."""

import math
import re
from pathlib import Path

from avtrunc import __version__
from avtrunc.errors import InputError
from avtrunc.parasitics.network import Net, ReducedNet

UNITS = {
    "*T_UNIT": {"PS": 1e-12, "NS": 1e-9, "US": 1e-6},
    "*C_UNIT": {"FF": 1e-15, "PF": 1e-12},
    "*R_UNIT": {"OHM": 1.0, "KOHM": 1e3},
    "*L_UNIT": {"HENRY": 1.0, "MH": 1e-3, "UH": 1e-6, "NH": 1e-9},
}

HEADER = {
    "*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW",
    "*DIVIDER", "*DELIMITER", "*BUS_DELIMITER",
}

DIRECTIONS = {"I", "O", "B"}

NET_KINDS = {"*D_NET", "*R_NET"}

# a name map reference such as *12, *12:3 or *12:A
MAPPED = re.compile(r"\*(\d+)(.*)")

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")

# the standard's pos_integer after NET: in an internal node name
INTERNAL = re.compile(r"\d+")

# total capacitance against the sum of the parts
CAP_RELATIVE = 0.01
CAP_ABSOLUTE = 1e-18


def _tokens(text):
    """Split a line into tokens, dropping a // comment that is neither quoted nor escaped."""
    quoted = False
    escaped = False
    for position, char in enumerate(text):
        if escaped:
            escaped = False
        elif char == "\\":
            escaped = True
        elif char == '"':
            quoted = not quoted
        elif not quoted and text.startswith("//", position):
            text = text[:position]
            break
    return text.split()


def _is_keyword(token):
    return token.startswith("*") and not MAPPED.fullmatch(token)


class _Reader:
    def __init__(self, path):
        self.path = Path(path)
        self.names = {}
        self.units = {}
        self.seen_net = False
        self.line = 0
        try:
            text = self.path.read_text()
        except OSError as error:
            raise InputError(path, None, f"cannot read SPEF: {error.strerror}") from error
        except UnicodeDecodeError as error:
            raise InputError(path, None, "SPEF is not a text file") from error
        self.lines = [(number, _tokens(line)) for number, line in enumerate(text.splitlines(), 1)]
        self.last_line = len(self.lines)
        self.lines = [(number, tokens) for number, tokens in self.lines if tokens]
        self.position = 0

    def fail(self, message, line=None):
        raise InputError(self.path, line or self.line, message)

    def next(self):
        if self.position >= len(self.lines):
            return None
        self.line, tokens = self.lines[self.position]
        self.position += 1
        return tokens

    def peek_keyword(self):
        """The keyword that opens the next line, or None when the line is an entry or absent."""
        if self.position >= len(self.lines):
            return None
        first = self.lines[self.position][1][0]
        return first if _is_keyword(first) else None

    # values and names

    def number(self, token, what):
        if not NUMBER.fullmatch(token):
            self.fail(f"{what} '{token}' is not a number")
        return float(token)

    def value(self, token, unit, what):
        if unit not in self.units:
            self.fail(f"{what} needs {unit}, which the header does not give")
        value = self.number(token, what)
        if value < 0:
            self.fail(f"negative {what} {token}")
        return value * self.units[unit]

    def name(self, token):
        match = MAPPED.fullmatch(token)
        if not match:
            if token.startswith("*"):
                self.fail(f"'{token}' is a keyword where a name belongs")
            return token
        index = int(match.group(1))
        if index not in self.names:
            self.fail(f"name map reference *{index} is not defined")
        return self.names[index] + match.group(2)

    # header

    def header(self, tokens):
        keyword = tokens[0]
        if keyword not in HEADER | set(UNITS) | {"*NAME_MAP", "*PORTS"}:
            self.fail(f"unknown keyword {keyword}")
        if self.seen_net:
            self.fail(f"{keyword} after the first net")
        if keyword in UNITS:
            self.unit(tokens)
        elif keyword == "*DELIMITER":
            if tokens[1:] != [":"]:
                self.fail("only ':' is supported as *DELIMITER")
        elif keyword == "*NAME_MAP":
            self.name_map()
        elif keyword == "*PORTS":
            self.ports()

    def unit(self, tokens):
        keyword = tokens[0]
        if len(tokens) != 3:
            self.fail(f"{keyword} needs a value and a unit word")
        scale = self.number(tokens[1], keyword)
        if scale <= 0:
            self.fail(f"{keyword} value {tokens[1]} must be positive")
        words = UNITS[keyword]
        word = tokens[2].upper()
        if word not in words:
            self.fail(f"unknown unit word {tokens[2]} for {keyword} (expected {' '.join(words)})")
        self.units[keyword] = scale * words[word]

    def name_map(self):
        while self.position < len(self.lines) and MAPPED.fullmatch(self.lines[self.position][1][0]):
            tokens = self.next()
            index = int(MAPPED.fullmatch(tokens[0]).group(1))
            if len(tokens) != 2 or MAPPED.fullmatch(tokens[0]).group(2):
                self.fail("a name map entry is *INDEX NAME")
            if index in self.names:
                self.fail(f"name map index *{index} defined twice")
            self.names[index] = tokens[1]

    def ports(self):
        while self.position < len(self.lines) and not self.peek_keyword():
            tokens = self.next()
            self.name(tokens[0])
            if len(tokens) < 2 or tokens[1] not in DIRECTIONS:
                self.fail("a port entry is NAME DIRECTION with direction I, O or B")
            self.attributes(tokens[2:])

    def attributes(self, tokens):
        """Optional *C x y, *L cap, *S rise fall and *D cell after a port or pin; gives the *D cell."""
        counts = {"*C": 2, "*L": 1, "*S": 2, "*D": 1}
        cell = None
        index = 0
        while index < len(tokens):
            keyword = tokens[index]
            if keyword not in counts:
                self.fail(f"unknown connection attribute {keyword}")
            values = tokens[index + 1:index + 1 + counts[keyword]]
            if len(values) < counts[keyword]:
                self.fail(f"{keyword} needs {counts[keyword]} value(s)")
            if keyword == "*L":
                self.value(values[0], "*C_UNIT", "pin capacitance")
            elif keyword in ("*C", "*S"):
                for value in values:
                    self.number(value, keyword)
            elif cell is not None:
                self.fail("*D given twice")
            else:
                cell = values[0]
            index += 1 + counts[keyword]
        return cell

    # document

    def read(self, kinds):
        """Read the header and yield the opening tokens of each net of the given kinds.

        A net of the other kind is passed over, since avtrunc reduce writes both kinds in one file.
        """
        if not self.lines:
            raise InputError(self.path, 1, "file is empty")
        while True:
            tokens = self.next()
            if tokens is None:
                break
            keyword = tokens[0]
            if keyword in kinds:
                self.seen_net = True
                yield keyword, tokens
            elif keyword in NET_KINDS:
                self.seen_net = True
                self.pass_over(tokens)
            elif not _is_keyword(keyword):
                self.fail(f"unexpected '{' '.join(tokens)}' outside a net")
            else:
                self.header(tokens)

    def pass_over(self, tokens):
        """Lines up to the *END of a net that is not read."""
        start = self.line
        while True:
            entry = self.next()
            if entry is None:
                self.fail(f"net {tokens[1] if len(tokens) > 1 else ''} has no *END "
                          f"(the file ends at line {self.last_line})", start)
            if entry[0] == "*END":
                return

    def section(self):
        """Entry lines up to the next keyword."""
        while self.position < len(self.lines) and not self.peek_keyword():
            yield self.next()


def split_pin(name):
    """NAME:SUFFIX split at the last unescaped colon, or (None, name) for a bare name."""
    colon = None
    escaped = False
    for position, char in enumerate(name):
        if escaped:
            escaped = False
        elif char == "\\":
            escaped = True
        elif char == ":" and position > 0:
            colon = position
    if colon is None:
        return None, name
    return name[:colon], name[colon + 1:]


def _net_keyword(reader, name, net_line):
    """The next section keyword inside a net; a cut-off file or a stray entry is an error."""
    keyword = reader.peek_keyword()
    if keyword is None:
        if reader.position >= len(reader.lines):
            reader.fail(f"net {name} has no *END (the file ends at line {reader.last_line})", net_line)
        reader.next()
        reader.fail(f"entry outside a section in net {name}")
    return keyword


def _read_d_net(reader, tokens, nets_seen):
    net_line = reader.line
    source = f"{reader.path}:{net_line}"
    if len(tokens) != 3:
        reader.fail("*D_NET needs a net name and a total capacitance")
    for unit in ("*C_UNIT", "*R_UNIT"):
        if unit not in reader.units:
            reader.fail(f"{unit} missing before the first *D_NET")
    name = reader.name(tokens[1])
    if name in nets_seen:
        reader.fail(f"net {name} defined twice (first at {nets_seen[name]})")
    nets_seen[name] = source
    total = reader.value(tokens[2], "*C_UNIT", "total capacitance")

    connections = []
    ground, coupled, resistors, inductors = [], [], [], []
    ended = False
    while not ended:
        keyword = _net_keyword(reader, name, net_line)
        reader.next()
        if keyword == "*END":
            ended = True
        elif keyword == "*CONN":
            _read_conn(reader, connections)
        elif keyword == "*CAP":
            for entry in reader.section():
                if len(entry) not in (3, 4):
                    reader.fail("a *CAP entry is ID NODE VALUE or ID NODE OTHER VALUE")
                nodes = [reader.name(token) for token in entry[1:-1]]
                value = reader.value(entry[-1], "*C_UNIT", "capacitance")
                (ground if len(nodes) == 1 else coupled).append((reader.line, nodes, value))
        elif keyword in ("*RES", "*INDUC"):
            unit = "*R_UNIT" if keyword == "*RES" else "*L_UNIT"
            what = "resistance" if keyword == "*RES" else "inductance"
            for entry in reader.section():
                if len(entry) != 4:
                    reader.fail(f"a {keyword} entry is ID NODE NODE VALUE")
                nodes = [reader.name(token) for token in entry[1:3]]
                value = reader.value(entry[3], unit, what)
                (resistors if keyword == "*RES" else inductors).append((reader.line, nodes, value))
        else:
            reader.fail(f"unknown keyword {keyword} in net {name}")

    # membership of every node
    pins = {pin for _, pin, _, _, _ in connections}

    def own(node):
        owner, suffix = split_pin(node)
        return node in pins or (owner == name and INTERNAL.fullmatch(suffix) is not None)

    def check(line, nodes, what):
        for node in nodes:
            if not own(node):
                reader.fail(f"{what} names node {node}, which is not in net {name}", line)

    for line, nodes, _ in ground:
        check(line, nodes, "capacitor")
    for line, nodes, _ in resistors:
        check(line, nodes, "resistor")
    for line, nodes, _ in inductors:
        check(line, nodes, "inductor")
    # A coupling of exactly 0 is no element. It is kept aside only so that the other net's
    # listing of the same pair can still be checked against it.
    couplings, coupling_lines, zeros = [], [], []
    for line, (first, second), value in coupled:
        if own(first) and own(second):
            reader.fail(f"coupling capacitor joins two nodes of net {name}", line)
        if own(first):
            pair = (first, second)
        elif own(second):
            pair = (second, first)
        else:
            reader.fail(f"coupling capacitor touches no node of net {name}", line)
        if value == 0:
            zeros.append((*pair, line))
            continue
        couplings.append((*pair, value))
        coupling_lines.append(line)

    # driver and sinks
    drivers = [pin for _, pin, kind, direction, _ in connections
               if (kind, direction) in (("*I", "O"), ("*P", "I"))]
    if len(drivers) != 1:
        found = ", ".join(drivers) if drivers else "none"
        reader.fail(f"net {name} needs exactly one driver (*I with O or *P with I), found {found}",
                    net_line)
    sinks = [pin for _, pin, _, _, _ in connections if pin != drivers[0]]

    parts = sum(value for _, _, value in ground) + sum(value for _, _, value in coupled)
    if abs(total - parts) > CAP_RELATIVE * parts + CAP_ABSOLUTE:
        reader.fail(f"net {name} total capacitance {total:.6g} F differs from the sum of its "
                    f"*CAP entries {parts:.6g} F by more than 1 %", net_line)

    return Net(
        name=name,
        driver=drivers[0],
        sinks=sinks,
        resistors=[(a, b, value) for _, (a, b), value in resistors],
        capacitors=[(node, value) for _, (node,), value in ground],
        couplings=couplings,
        inductors=[(a, b, value) for _, (a, b), value in inductors],
        source=source,
        cells={pin: cell for _, pin, _, _, cell in connections if cell is not None},
        pin_lines={pin: line for line, pin, _, _, _ in connections},
        directions={pin: direction for _, pin, _, direction, _ in connections},
        coupling_lines=coupling_lines,
        zero_couplings=zeros,
    )


def _read_conn(reader, connections):
    while reader.peek_keyword() in (None, "*P", "*I") and reader.position < len(reader.lines):
        entry = reader.next()
        kind = entry[0]
        if kind not in ("*P", "*I"):
            reader.fail(f"'{kind}' where *P or *I belongs in *CONN")
        if len(entry) < 3:
            reader.fail(f"a {kind} entry needs a name and a direction")
        pin = reader.name(entry[1])
        if entry[2] not in DIRECTIONS:
            reader.fail(f"direction {entry[2]} of {pin} is not I, O or B")
        if kind == "*I" and split_pin(pin)[0] is None:
            reader.fail(f"*I pin {pin} is not INST:PIN")
        if any(pin == seen for _, seen, _, _, _ in connections):
            reader.fail(f"pin {pin} connected twice")
        cell = reader.attributes(entry[3:])
        connections.append((reader.line, pin, kind, entry[2], cell))


def read_spef(path, reduced=False):
    """Detailed nets (*D_NET) of a SPEF file, in SI units.

    A reduced net (*R_NET) is an error, since a file of ours read back into avtrunc reduce would
    lose its pi nets without a word. With reduced, such nets are passed over.
    """
    reader = _Reader(path)
    nets = []
    seen = {}
    for keyword, tokens in reader.read({"*D_NET", "*R_NET"}):
        if keyword == "*R_NET":
            if not reduced:
                reader.fail(f"reduced net {' '.join(tokens[1:2])} (*R_NET) where only detailed nets are read")
            reader.pass_over(tokens)
            continue
        nets.append(_read_d_net(reader, tokens, seen))
    if not nets:
        raise InputError(path, reader.last_line, "no *D_NET in the file")
    return nets


def _read_r_net(reader, tokens, seen):
    net_line = reader.line
    if len(tokens) != 3:
        reader.fail("*R_NET needs a net name and a total capacitance")
    for unit in ("*C_UNIT", "*R_UNIT", "*T_UNIT"):
        if unit not in reader.units:
            reader.fail(f"{unit} missing before the first *R_NET")
    name = reader.name(tokens[1])
    if name in seen:
        reader.fail(f"net {name} defined twice")
    seen.add(name)
    total = reader.value(tokens[2], "*C_UNIT", "total capacitance")

    fields = {}
    elmore = {}
    while True:
        keyword = _net_keyword(reader, name, net_line)
        entry = reader.next()
        if keyword == "*END":
            if "*LOADS" not in fields:
                reader.fail(f"net {name} ends before *LOADS")
            break
        if keyword in fields or "*LOADS" in fields:
            reader.fail(f"{keyword} out of place in net {name} (one driver per net is read)")
        if keyword in ("*DRIVER", "*CELL"):
            if len(entry) != 2:
                reader.fail(f"{keyword} needs one name")
            fields[keyword] = reader.name(entry[1])
        elif keyword == "*C2_R1_C1":
            if len(entry) != 4:
                reader.fail("*C2_R1_C1 needs three values")
            fields[keyword] = (
                reader.value(entry[1], "*C_UNIT", "C2"),
                reader.value(entry[2], "*R_UNIT", "R1"),
                reader.value(entry[3], "*C_UNIT", "C1"),
            )
        elif keyword == "*LOADS":
            missing = [key for key in ("*DRIVER", "*CELL", "*C2_R1_C1") if key not in fields]
            if missing:
                reader.fail(f"*LOADS before {' '.join(missing)} in net {name}")
            fields[keyword] = True
            while reader.peek_keyword() == "*RC":
                load = reader.next()
                if len(load) != 3:
                    reader.fail("an *RC entry is *RC PIN DELAY")
                pin = reader.name(load[1])
                if pin in elmore:
                    reader.fail(f"load {pin} listed twice")
                elmore[pin] = reader.value(load[2], "*T_UNIT", "Elmore delay")
        else:
            reader.fail(f"unknown keyword {keyword} in net {name}")

    c_near, r, c_far = fields["*C2_R1_C1"]
    if abs(total - (c_near + c_far)) > CAP_RELATIVE * (c_near + c_far) + CAP_ABSOLUTE:
        reader.fail(f"net {name} total capacitance differs from C2 + C1 by more than 1 %", net_line)
    return ReducedNet(name=name, driver=fields["*DRIVER"], cell=fields["*CELL"],
                      c_near=c_near, r=r, c_far=c_far, elmore=elmore)


def read_rnet(path):
    """Reduced nets (*R_NET) of a SPEF file as written by write_rnet, in SI units."""
    reader = _Reader(path)
    nets = []
    seen = set()
    for _, tokens in reader.read({"*R_NET"}):
        nets.append(_read_r_net(reader, tokens, seen))
    if not nets:
        raise InputError(path, reader.last_line, "no *R_NET in the file")
    return nets


# writers

def _number(value, what):
    if not math.isfinite(value) or value < 0:
        raise ValueError(f"{what} is {value}, which cannot be written")
    return f"{value:.9g}"


def _pi_text(net, farad, ohm):
    return (
        _number(net.c_near * farad, f"c_near of {net.name}"),
        _number(net.r * ohm, f"r of {net.name}"),
        _number(net.c_far * farad, f"c_far of {net.name}"),
    )


def _elmore_text(net):
    return [(pin, _number(delay * 1e9, f"Elmore delay of {net.name} to {pin}"))
            for pin, delay in net.elmore.items()]


def header(design, program, flow):
    """SPEF header lines in the units that every file of ours is written in (ns, fF, ohm, henry)."""
    return [
        '*SPEF "IEEE 1481-1998"',
        f'*DESIGN "{design}"',
        '*DATE ""',
        '*VENDOR "avtrunc"',
        f'*PROGRAM "{program}"',
        f'*VERSION "{__version__}"',
        f'*DESIGN_FLOW "{flow}"',
        "*DIVIDER /",
        "*DELIMITER :",
        "*BUS_DELIMITER [ ]",
        "*T_UNIT 1 NS",
        "*C_UNIT 1 FF",
        "*R_UNIT 1 OHM",
        "*L_UNIT 1 HENRY",
    ]


def write_rnet(path, reduced_nets, design="avtrunc", header_lines=(), detailed=(), program="avtrunc reduce"):
    """One *R_NET per reduced net, and each net of detailed passed through as its *D_NET.

    header_lines become comments under the first line.
    """
    lines = [f"// generated by {program}"]
    lines += [line if line.startswith("//") else f"// {line}" for line in header_lines]
    lines += header(design, program, "NAME_SCOPE LOCAL") + [""]
    for net in detailed:
        lines += _dnet_lines(net)
    for net in reduced_nets:
        near, r, far = _pi_text(net, 1e15, 1.0)
        total = _number(net.total_capacitance * 1e15, f"total capacitance of {net.name}")
        lines += [
            f"*R_NET {net.name} {total}",
            f"*DRIVER {net.driver}",
            f"*CELL {net.cell}",
            f"*C2_R1_C1 {near} {r} {far}",
            "*LOADS",
        ]
        lines += [f"*RC {pin} {delay}" for pin, delay in _elmore_text(net)]
        lines += ["*END", ""]
    Path(path).write_text("\n".join(lines))


def _dnet_lines(net):
    """A detailed net as read, in the units of header(); couplings keep their far node."""
    total = _number(net.total_capacitance() * 1e15, f"total capacitance of {net.name}")
    lines = [f"*D_NET {net.name} {total}", "*CONN"]
    for pin in net.ports:
        kind = "*P" if split_pin(pin)[0] is None else "*I"
        direction = net.directions.get(pin) or ("O" if (pin == net.driver) == (kind == "*I") else "I")
        cell = net.cells.get(pin)
        lines.append(f"{kind} {pin} {direction}" + (f" *D {cell}" if cell else ""))
    entries = [f"{node} {_number(value * 1e15, f'capacitance of {net.name}')}" for node, value in net.capacitors]
    entries += [f"{node} {other} {_number(value * 1e15, f'coupling of {net.name}')}"
                for node, other, value in net.couplings]
    lines.append("*CAP")
    lines += [f"{number} {entry}" for number, entry in enumerate(entries, 1)]
    lines.append("*RES")
    lines += [f"{number} {a} {b} {_number(value, f'resistance of {net.name}')}"
              for number, (a, b, value) in enumerate(net.resistors, 1)]
    if net.inductors:
        lines.append("*INDUC")
        lines += [f"{number} {a} {b} {_number(value, f'inductance of {net.name}')}"
                  for number, (a, b, value) in enumerate(net.inductors, 1)]
    return lines + ["*END", ""]


def sta_name(name):
    r"""A SPEF pin or port name as OpenSTA names it, with INST:PIN as INST/PIN.

    SPEF escapes go, except before '/' and '\', which OpenSTA keeps escaped in its own names
    (the Yosys instance '\blk/u1 ' is 'blk\/u1' there, where 'blk/u1' could also name a hierarchy).
    """
    def plain(text):
        out = []
        escaped = False
        for char in text:
            if escaped:
                out.append("\\" + char if char in "/\\" else char)
                escaped = False
            elif char == "\\":
                escaped = True
            else:
                out.append(char)
        return "".join(out)

    owner, pin = split_pin(name)
    return plain(pin) if owner is None else f"{plain(owner)}/{plain(pin)}"


TCL_SPECIAL = re.compile(r'[\s\[\]{}$;"\\]')


def _braces_balance(text):
    depth = 0
    escaped = False
    for char in text:
        if escaped:
            escaped = False
        elif char == "\\":
            escaped = True
        elif char in "{}":
            depth += 1 if char == "{" else -1
            if depth < 0:
                return False
    return depth == 0 and not escaped


def tcl_word(text):
    """One Tcl word for a name: braced when it holds a Tcl special, backslashed where braces cannot be."""
    if not TCL_SPECIAL.search(text):
        return text
    if _braces_balance(text):
        return "{" + text + "}"
    return TCL_SPECIAL.sub(lambda match: "\\" + match.group(0), text)


def write_pi_tcl(path, reduced_nets, units=None):
    """The same pi and Elmore values as OpenSTA commands for both transitions.

    OpenSTA takes these numbers in the units of the Liberty file it has read, so units is that
    file's header (avtrunc.liberty.read_header); without it the kit's typical Liberty gives them.
    """
    if units is None:
        from ..liberty import read_header
        units = read_header()
    lines = [
        "# generated by avtrunc reduce",
        f"# units of {Path(units.path).name}: {units.capacitance:g} F, {units.resistance:g} ohm, {units.time:g} s",
    ]
    for net in reduced_nets:
        driver = tcl_word(sta_name(net.driver))
        near = _number(net.c_near / units.capacitance, f"c_near of {net.name}")
        r = _number(net.r / units.resistance, f"r of {net.name}")
        far = _number(net.c_far / units.capacitance, f"c_far of {net.name}")
        lines.append(f"sta::set_pi_model {driver} {near} {r} {far}")
        for pin, delay in net.elmore.items():
            value = _number(delay / units.time, f"Elmore delay of {net.name} to {pin}")
            lines.append(f"sta::set_elmore {driver} {tcl_word(sta_name(pin))} {value}")
    Path(path).write_text("\n".join(lines) + "\n")
