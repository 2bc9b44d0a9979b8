"""Truth tables of the kit's Verilog cell models, to check Liberty functions against."""

import itertools
import os
import re
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from ..errors import InputError

STDCELL_VERILOG = "libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v"
UDP_VERILOG = "libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v"

TOKEN = re.compile(r"""
    (?P<newline>\n)
  | (?P<space>[ \t\r\f\v]+)
  | (?P<comment>//[^\n]*)
  | (?P<block>/\*.*?\*/)
  | (?P<open_block>/\*)
  | (?P<directive>`[A-Za-z_]\w*)
  | (?P<string>"(?:[^"\\\n]|\\.)*")
  | (?P<number>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ?_]+|\d+)
  | (?P<name>[A-Za-z_][\w$]*|\\\S+)
  | (?P<system>\$[A-Za-z_][\w$]*)
  | (?P<other>.)
""", re.VERBOSE | re.DOTALL)

GATES = {
    "and": lambda levels: int(all(levels)),
    "nand": lambda levels: 1 - all(levels),
    "or": lambda levels: int(any(levels)),
    "nor": lambda levels: 1 - any(levels),
    "xor": lambda levels: sum(levels) % 2,
    "xnor": lambda levels: 1 - sum(levels) % 2,
    "buf": lambda levels: levels[0],
    "not": lambda levels: 1 - levels[0],
}

CONSTANTS = {"0": 0, "1": 1, "1'b0": 0, "1'b1": 1, "'b0": 0, "'b1": 1}

# Words that can never name a net; the gate and three-state primitives among them still start an instance.
KEYWORDS = frozenset("""
    module macromodule endmodule primitive endprimitive input output inout wire reg table endtable
    specify endspecify assign initial always begin end supply0 supply1 tri parameter localparam
    defparam specparam function endfunction task endtask generate endgenerate integer genvar
    and or nand nor xor xnor not buf bufif0 bufif1 notif0 notif1
""".split())
PRIMITIVES = frozenset(GATES) | {"bufif0", "bufif1", "notif0", "notif1"}

IGNORED_DIRECTIVES = ("timescale", "celldefine", "endcelldefine", "resetall", "default_nettype",
                      "unconnected_drive", "nounconnected_drive")


@dataclass(frozen=True)
class TruthTable:
    cell: str
    output: str
    inputs: tuple             # input ports in port-list order
    values: tuple             # output of every vector, the first input most significant
    path: str
    line: int

    def evaluate(self, levels):
        """0 or 1 for levels, a mapping of every input to 0 or 1."""
        index = 0
        for name in self.inputs:
            if name not in levels:
                raise ValueError(f"cell {self.cell} needs a level for {name}")
            level = levels[name]
            if level not in (0, 1):
                raise ValueError(f"cell {self.cell}: {name} is {level!r}, not 0 or 1")
            index = 2 * index + int(level)
        return self.values[index]


def first_difference(function, table):
    """The first vector (a dict, in counting order) where a Liberty function and a truth table differ, or None."""
    unknown = [name for name in function.names if name not in table.inputs]
    if unknown:
        raise InputError(table.path, table.line,
                         f"cell {table.cell} has no input {', '.join(unknown)}, which the Liberty function "
                         f"\"{function.text}\" of pin {table.output} uses")
    for levels in itertools.product((0, 1), repeat=len(table.inputs)):
        vector = dict(zip(table.inputs, levels))
        if function.evaluate(vector) != table.evaluate(vector):
            return vector
    return None


def truth_table(cell, output, verilog=None, udp=None):
    """The TruthTable of one output of a combinational cell's Verilog model."""
    verilog = Path(verilog) if verilog else kit.kit_file(STDCELL_VERILOG)
    source = _source(verilog)
    if cell not in source.modules:
        raise InputError(verilog, None, f"no module named {cell}")
    module = _parse_module(source, cell)
    direction, _ = module.directions.get(output, (None, None))
    if direction != "output":
        raise InputError(verilog, module.line, f"cell {cell} has no output {output}")
    inputs = tuple(port for port in module.ports if module.directions[port][0] == "input")

    # instance kinds and drivers
    udps = {}
    drivers = {}
    for instance in module.instances:
        if instance.kind in GATES:
            if not instance.inputs:
                raise InputError(verilog, instance.line, f"{instance.kind} instance has no input")
        elif instance.kind not in udps:
            udps[instance.kind] = _find_udp(instance, cell, source, udp)
        if instance.kind in udps and len(instance.inputs) != len(udps[instance.kind].inputs):
            raise InputError(verilog, instance.line,
                             f"{instance.kind} instance has {len(instance.inputs)} inputs, "
                             f"the UDP has {len(udps[instance.kind].inputs)}")
        for net in instance.outputs:
            if net in drivers:
                raise InputError(verilog, instance.line,
                                 f"net {net} is driven twice (also on line {drivers[net].line})")
            if module.directions.get(net, ("",))[0] == "input":
                raise InputError(verilog, instance.line, f"{instance.kind} instance drives the input {net}")
            drivers[net] = instance

    values = tuple(_walk(module, output, dict(zip(inputs, levels)), drivers, udps, verilog)
                   for levels in itertools.product((0, 1), repeat=len(inputs)))
    return TruthTable(cell, output, inputs, values, str(verilog), module.line)


def _walk(module, output, levels, drivers, udps, path):
    values = dict(levels)
    path_nets = []

    def value(net, line):
        if net in values:
            return values[net]
        if net in path_nets:
            loop = " -> ".join(path_nets[path_nets.index(net):] + [net])
            raise InputError(path, line, f"cell {module.name} has a combinational loop ({loop})")
        driver = drivers.get(net)
        if driver is None:
            raise InputError(path, line, f"net {net} of cell {module.name} has no driver")
        path_nets.append(net)
        # Every input is evaluated, without short cuts, so a loop or an undriven net shows on the first vector.
        inputs = [term if isinstance(term, int) else value(term, driver.line) for term in driver.inputs]
        path_nets.pop()
        if driver.kind in GATES:
            result = GATES[driver.kind](inputs)
        else:
            result = udps[driver.kind].output(inputs, module.name)
        for name in driver.outputs:
            values[name] = result
        return result

    return value(output, module.directions[output][1])


# Netlist

@dataclass(frozen=True)
class _Instance:
    kind: str
    outputs: tuple
    inputs: tuple             # net names, or 0 and 1 for constants
    line: int


@dataclass
class _Module:
    name: str
    line: int
    ports: tuple
    directions: dict          # port -> (direction, line)
    instances: list


def _parse_module(source, name):
    reader = _Reader(source, source.modules[name])
    start = reader.take()
    reader.take()
    ports = reader.port_list(name)
    directions = {}
    instances = []
    while True:
        token = reader.take()
        word = token.text
        if token.kind == "end":
            raise InputError(source.path, start.line, f"module {name} has no endmodule")
        if word == "endmodule":
            break
        if word in ("input", "output", "inout"):
            for net in reader.names(word):
                if net in directions:
                    raise InputError(source.path, token.line, f"{net} is declared twice in module {name}")
                if net not in ports:
                    raise InputError(source.path, token.line, f"{net} is declared {word} but is no port of {name}")
                directions[net] = (word, token.line)
        elif word in ("wire", "reg"):
            reader.names(word)
        elif word == "specify":
            reader.skip_to("endspecify", token)
        elif token.kind == "name" and (word in PRIMITIVES or word not in KEYWORDS):
            instances += reader.instances(word, token.line)
        else:
            raise InputError(source.path, token.line, f"'{word}' is not supported in a cell model")
    for port in ports:
        if port not in directions:
            raise InputError(source.path, start.line, f"port {port} of {name} has no direction")
    return _Module(name, start.line, ports, directions, instances)


# User-defined primitives

@dataclass(frozen=True)
class _Udp:
    name: str
    path: str
    inputs: tuple
    rows: tuple               # (input symbols, output symbol, line)
    table_line: int

    def output(self, levels, cell):
        chosen = None
        for symbols, result, line in self.rows:
            if all(symbol in "?b" or symbol == str(level) for symbol, level in zip(symbols, levels)):
                if chosen is None:
                    chosen = (result, line)
                elif chosen[0] != result:
                    raise InputError(self.path, line, f"{self.name} rows on lines {chosen[1]} and {line} "
                                                      f"disagree for {self.vector(levels)} (cell {cell})")
        if chosen is None:
            raise InputError(self.path, self.table_line,
                             f"no row of {self.name}'s table matches {self.vector(levels)} (cell {cell})")
        if chosen[0] == "x":
            raise InputError(self.path, chosen[1], f"{self.name} gives x for {self.vector(levels)} (cell {cell})")
        return int(chosen[0])

    def vector(self, levels):
        return " ".join(f"{name}={level}" for name, level in zip(self.inputs, levels))


def _find_udp(instance, cell, source, udp):
    # The cell file is searched too, so a small model can carry its own primitives.
    path = Path(udp) if udp else kit.kit_file(UDP_VERILOG)
    for candidate in (_source(path), source):
        if instance.kind in candidate.primitives:
            return _parse_udp(candidate, instance.kind, cell)
    raise InputError(source.path, instance.line,
                     f"{instance.kind} is neither a gate primitive ({', '.join(GATES)}) nor a UDP in {path}")


def _parse_udp(source, name, cell):
    reader = _Reader(source, source.primitives[name])
    start = reader.take()
    reader.take()
    ports = reader.port_list(name)

    def sequential(reason):
        return f"{name} is a sequential UDP ({reason}), so cell {cell} has no truth table"

    directions = {}
    rows = None
    table_line = None
    while True:
        token = reader.take()
        word = token.text
        if token.kind == "end":
            raise InputError(source.path, start.line, f"primitive {name} has no endprimitive")
        if word == "endprimitive":
            break
        if word in ("input", "output"):
            for net in reader.names(word):
                if net in directions or net not in ports:
                    raise InputError(source.path, token.line, f"{net} of primitive {name} is declared twice "
                                                              f"or is no port")
                directions[net] = word
        elif word in ("reg", "initial"):
            reason = "its output is a reg" if word == "reg" else "it has an initial statement"
            raise InputError(source.path, token.line, sequential(reason))
        elif word == "table" and rows is None:
            table_line = token.line
            rows = reader.table_rows(len(ports) - 1, name, sequential)
        else:
            raise InputError(source.path, token.line, f"'{word}' is not supported in a primitive")

    if not ports or [directions.get(port) for port in ports] != ["output"] + ["input"] * (len(ports) - 1):
        raise InputError(source.path, start.line, f"primitive {name} must list its output first, then inputs only")
    if rows is None:
        raise InputError(source.path, start.line, f"primitive {name} has no table")
    # Table columns follow the port list, whatever order the input declaration gives.
    return _Udp(name, str(source.path), tuple(ports[1:]), rows, table_line)


# Tokens

@dataclass(frozen=True)
class _Token:
    kind: str
    text: str
    line: int


@dataclass(frozen=True)
class _Source:
    path: Path
    tokens: tuple
    modules: dict             # name -> index of its module keyword
    primitives: dict


class _Reader:
    def __init__(self, source, index):
        self.path = source.path
        self.tokens = source.tokens
        self.index = index

    def peek(self):
        if self.index < len(self.tokens):
            return self.tokens[self.index]
        return _Token("end", "the end of the file", self.tokens[-1].line if self.tokens else 1)

    def take(self):
        token = self.peek()
        self.index += 1
        return token

    def fail(self, token, message):
        raise InputError(self.path, token.line, message)

    def expect(self, text, where):
        token = self.take()
        if token.text != text:
            self.fail(token, f"expected '{text}' {where}, found '{token.text}'")
        return token

    def net(self, where):
        token = self.take()
        if token.kind != "name" or token.text in KEYWORDS:
            self.fail(token, f"expected a net name {where}, found '{token.text}'")
        return token.text

    def port_list(self, name):
        ports = []
        if self.peek().text == "(":
            self.take()
            if self.peek().text == ")":
                self.take()
            else:
                while True:
                    ports.append(self.net(f"in the ports of {name}"))
                    if self.take_separator(f"in the ports of {name}") == ")":
                        break
        self.expect(";", f"after the ports of {name}")
        return tuple(ports)

    def take_separator(self, where):
        token = self.take()
        if token.text not in (",", ")"):
            self.fail(token, f"expected ',' or ')' {where}, found '{token.text}'")
        return token.text

    def names(self, word):
        names = [self.net(f"after {word}")]
        while True:
            token = self.take()
            if token.text == ";":
                return names
            if token.text != ",":
                # A missing ';' is reported on the line of the statement, not on the line that follows it.
                self.fail(self.tokens[self.index - 2],
                          f"expected ',' or ';' after {word} {names[-1]}, found '{token.text}'")
            names.append(self.net(f"after {word}"))

    def skip_to(self, word, start):
        while True:
            token = self.take()
            if token.kind == "end":
                self.fail(start, f"{start.text} has no {word}")
            if token.text == word:
                return

    def instances(self, kind, line):
        if self.peek().text == "#":
            self.fail(self.peek(), f"delays on the {kind} instance are not supported")
        found = []
        while True:
            if self.peek().kind == "name":
                self.take()
            self.expect("(", f"after {kind}")
            terms = []
            while True:
                terms.append(self.terminal(kind))
                if self.take_separator(f"in the {kind} instance") == ")":
                    break
            count = len(terms) - 1 if kind in ("buf", "not") else 1
            outputs = terms[:count]
            if any(isinstance(term, int) for term in outputs):
                self.fail(self.tokens[self.index - 1], f"the {kind} instance drives a constant")
            found.append(_Instance(kind, tuple(outputs), tuple(terms[count:]), line))
            token = self.take()
            if token.text == ";":
                return found
            if token.text != ",":
                self.fail(self.tokens[self.index - 2], f"expected ';' after the {kind} instance, found '{token.text}'")

    def terminal(self, kind):
        token = self.take()
        if token.kind == "number":
            if token.text.lower() not in CONSTANTS:
                self.fail(token, f"the constant {token.text} on the {kind} instance is not 0 or 1")
            return CONSTANTS[token.text.lower()]
        if token.kind != "name" or token.text in KEYWORDS:
            self.fail(token, f"expected a net or a constant in the {kind} instance, found '{token.text}'")
        return token.text

    def table_rows(self, width, name, sequential):
        rows = []
        while True:
            first = self.peek()
            if first.kind == "end":
                self.fail(first, f"the table of {name} has no endtable")
            if first.text == "endtable":
                self.take()
                return tuple(rows)
            texts = []
            while self.peek().text != ";":
                token = self.take()
                if token.kind == "end" or token.text == "endtable":
                    self.fail(first, f"a row of the table of {name} has no ';'")
                texts.append(token.text)
            self.take()
            # Each level is one character wherever the spaces fall, so the row is read as one string.
            row = "".join(texts).lower()
            parts = row.split(":")
            if len(parts) == 3 or any(symbol in row for symbol in "()rfpn*-"):
                self.fail(first, sequential("a row has a state column or an edge"))
            if len(parts) != 2 or len(parts[1]) != 1 or parts[1] not in "01x":
                self.fail(first, f"a row of the table of {name} is not 'inputs : output;'")
            symbols = parts[0]
            if any(symbol not in "01x?b" for symbol in symbols):
                self.fail(first, f"a row of the table of {name} has a level other than 0 1 x ? b")
            if len(symbols) != width:
                self.fail(first, f"a row of the table of {name} has {len(symbols)} inputs, not {width}")
            rows.append((symbols, parts[1], first.line))


# Scanning, with comments and compiler directives taken out

_CACHE = {}


def _source(path):
    path = Path(path)
    try:
        status = os.stat(path)
    except OSError as error:
        raise InputError(path, None, f"cannot read the Verilog file ({error.strerror})") from None
    key = str(path.resolve())
    signature = (status.st_mtime_ns, status.st_size, status.st_ino)
    cached = _CACHE.get(key)
    if cached and cached[0] == signature:
        return cached[1]

    tokens = _scan(path, "\n".join(kit.read_lines(path)))
    found = {"module": {}, "macromodule": {}, "primitive": {}}
    for index, token in enumerate(tokens[:-1]):
        if token.text in found and token.kind == "name" and tokens[index + 1].kind == "name":
            name = tokens[index + 1].text
            table = found["primitive" if token.text == "primitive" else "module"]
            if name in table:
                first = tokens[table[name]].line
                raise InputError(path, token.line, f"{name} is defined twice (first on line {first})")
            table[name] = index
    source = _Source(path, tokens, found["module"], found["primitive"])
    _CACHE[key] = (signature, source)
    return source


def _scan(path, text):
    tokens = []
    defined = set()
    branches = []             # [active, taken, line] of every open `ifdef
    line = 1
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        kind, value = match.lastgroup, match.group()
        position = match.end()
        active = all(branch[0] for branch in branches)
        if kind == "open_block":
            raise InputError(path, line, "a /* comment is never closed")
        if kind == "directive":
            end = _line_end(text, position)
            words = text[position:end].split("//")[0].split()
            _directive(path, line, value[1:], words, active, defined, branches)
            line += text.count("\n", position, end)
            position = end
        elif active and kind not in ("newline", "space", "comment", "block"):
            tokens.append(_Token(kind, value, line))
        line += value.count("\n")
    if branches:
        raise InputError(path, branches[-1][2], "`ifdef has no `endif")
    return tuple(tokens)


def _line_end(text, position):
    """End of a directive's line, following backslash continuations of a `define."""
    while True:
        end = text.find("\n", position)
        if end < 0:
            return len(text)
        if not text[position:end].rstrip().endswith("\\"):
            return end
        position = end + 1


def _directive(path, line, name, words, active, defined, branches):
    if name in ("ifdef", "ifndef", "elsif", "define", "undef") and not words:
        raise InputError(path, line, f"`{name} has no macro name")
    if name in ("ifdef", "ifndef"):
        taken = (words[0] in defined) != (name == "ifndef")
        branches.append([taken, taken, line])
    elif name in ("elsif", "else", "endif"):
        if not branches:
            raise InputError(path, line, f"`{name} has no `ifdef")
        branch = branches[-1]
        if name == "endif":
            branches.pop()
        else:
            branch[0] = not branch[1] and (name == "else" or words[0] in defined)
            branch[1] = branch[1] or branch[0]
    elif not active or name in IGNORED_DIRECTIVES:
        return
    elif name == "define":
        defined.add(words[0])
    elif name == "undef":
        defined.discard(words[0])
    else:
        raise InputError(path, line, f"`{name} is not supported")
