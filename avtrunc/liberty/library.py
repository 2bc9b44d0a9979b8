import bisect
import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit
from ..errors import InputError
from .function import parse_function
from .reader import Header, _strip_comments, read_header

LIBERTY_DIR = "libs.ref/sg13g2_stdcell/lib"

DIRECTIONS = ("input", "output", "inout", "internal")

SEQUENTIAL = ("ff", "latch", "ff_bank", "latch_bank", "statetable")

# pin attributes that hold a Boolean function
FUNCTIONS = ("function", "three_state", "state_function")

TOKEN = re.compile(r"""
    (?P<space>\s+|\\[ \t]*\n)
  | (?P<string>"(?:[^"\\\n]|\\.)*")
  | (?P<open_string>")
  | (?P<punct>[(){}:;,])
  | (?P<word>[^\s(){}:;,"]+)
""", re.VERBOSE | re.DOTALL)


@dataclass
class Group:
    kind: str
    names: list
    line: int
    attributes: dict = field(default_factory=dict)     # simple attribute -> (text, line), first one kept
    groups: list = field(default_factory=list)
    complex: dict = field(default_factory=dict)        # complex attribute -> ([(value, line)], line), first one kept


@dataclass(frozen=True)
class Timing:
    related: tuple            # related_pin, which may name several pins
    sense: str                # timing_sense; None where the group gives none
    kind: str                 # timing_type; None where the group gives none
    when: str                 # None for an unconditional arc
    line: int


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    capacitance: float        # farad, None where the pin gives none
    line: int
    function: str = None
    three_state: str = None
    state_function: str = None
    lines: dict = field(default_factory=dict, compare=False)      # function attribute -> line
    timing: tuple = field(default=(), compare=False)
    rise_capacitance: float = None    # farad, None where the pin gives none
    fall_capacitance: float = None
    max_capacitance: float = None     # farad, None where the pin gives none
    max_transition: float = None      # second, None where the pin gives none


@dataclass(frozen=True)
class Cell:
    name: str
    line: int
    pins: dict
    sequential: bool = False
    states: tuple = ()        # state variables of its ff, latch or statetable groups
    area: float = None        # in the library's own area unit; None where the cell gives none
    storage: tuple = ()       # (kind, line, {attribute: (text, line)}) of each ff, latch or statetable


@dataclass(frozen=True)
class Library:
    path: str
    header: Header
    cells: dict

    def cell(self, name):
        if name not in self.cells:
            raise InputError(self.path, None, f"no cell named {name}")
        return self.cells[name]

    def pin(self, cell, pin):
        found = self.cell(cell)
        if pin not in found.pins:
            raise InputError(self.path, found.line, f"cell {cell} has no pin {pin}")
        return found.pins[pin]

    def pin_capacitance(self, cell, pin):
        found = self.pin(cell, pin)
        if found.capacitance is None:
            raise InputError(self.path, found.line, f"pin {pin} of cell {cell} gives no capacitance")
        return found.capacitance

    def function(self, cell, pin, attribute="function"):
        """The parsed function, three_state or state_function of a pin; None where the pin gives none."""
        if attribute not in FUNCTIONS:
            raise ValueError(f"{attribute!r} is not a function attribute (they are {', '.join(FUNCTIONS)})")
        found = self.pin(cell, pin)
        text = getattr(found, attribute)
        if text is None:
            return None
        owner = self.cells[cell]
        return parse_function(text, [*owner.pins, *owner.states], self.path,
                              found.lines.get(attribute, found.line), f"cell {cell} pin {pin} {attribute}")


def _tokens(path, text):
    """(kind, text, line) of every token; a string may run over several lines."""
    breaks = [position for position, char in enumerate(text) if char == "\n"]
    tokens = []
    for match in TOKEN.finditer(text):
        kind = match.lastgroup
        if kind == "space":
            continue
        line = bisect.bisect_right(breaks, match.start()) + 1
        if kind == "open_string":
            raise InputError(path, line, "string that is never closed")
        tokens.append((kind, match.group(), line))
    return tokens


def _unquote(text):
    return text[1:-1] if text.startswith('"') else text


def _parse(path, tokens):
    """The group tree of a Liberty file; an empty root holds its top groups."""
    root = Group("", [], 0)
    stack = [root]
    index = 0
    count = len(tokens)

    def token(at, what):
        if at >= count:
            raise InputError(path, tokens[-1][2], f"the file ends inside {what}")
        return tokens[at]

    while index < count:
        kind, text, line = tokens[index]
        if text == "}" and kind == "punct":
            if len(stack) == 1:
                raise InputError(path, line, "'}' closes no group")
            stack.pop()
            index += 1
            continue
        if text == ";" and kind == "punct":
            index += 1
            continue
        if kind != "word":
            raise InputError(path, line, f"'{text}' where an attribute or group name belongs")
        name = text
        _, mark, _ = token(index + 1, f"{name}")
        if mark == ":":
            # the value runs to ';' or, where that is missing, to the end of the line
            index += 2
            values = []
            while index < count:
                kind, text, at = tokens[index]
                if text == ";" and kind == "punct":
                    index += 1
                    break
                if (kind == "punct" and text in "{}") or (values and at != line):
                    break
                values.append(text)
                index += 1
            if not values:
                raise InputError(path, line, f"attribute {name} has no value")
            stack[-1].attributes.setdefault(name, (" ".join(values), line))
        elif mark == "(":
            index += 2
            names, value_lines = [], []
            while True:
                kind, text, at = token(index, f"the parentheses of {name}")
                index += 1
                if kind == "punct" and text == ")":
                    break
                if kind == "punct" and text != ",":
                    raise InputError(path, line, f"'{text}' inside the parentheses of {name}")
                if text != ",":
                    names.append(_unquote(text))
                    value_lines.append(at)
            if index < count and tokens[index][1] == "{" and tokens[index][0] == "punct":
                group = Group(name, names, line)
                stack[-1].groups.append(group)
                stack.append(group)
                index += 1
            else:
                stack[-1].complex.setdefault(name, (list(zip(names, value_lines)), line))
        else:
            raise InputError(path, line, f"{name} is followed by '{mark}', not ':' or '('")
    if len(stack) > 1:
        raise InputError(path, stack[-1].line, f"group {stack[-1].kind} is never closed")
    return root


def _pin_groups(cell):
    """The pin groups of a cell group, those inside its buses and bundles too."""
    groups = list(cell.groups)
    while groups:
        group = groups.pop(0)
        if group.kind in ("bus", "bundle"):
            groups.extend(group.groups)
        if group.kind == "pin":
            yield group


def _pins(path, header, cell):
    pins = {}
    for group in _pin_groups(cell):
        direction = None
        if "direction" in group.attributes:
            text, line = group.attributes["direction"]
            direction = _unquote(text)
            if direction not in DIRECTIONS:
                raise InputError(path, line, f"pin {' '.join(group.names)} of {cell.names[0]} has the "
                                             f"unknown direction {text}")
        figures = {}
        for attribute in ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance", "max_transition"):
            figures[attribute] = None
            if attribute not in group.attributes:
                continue
            text, line = group.attributes[attribute]
            unit = header.time if attribute == "max_transition" else header.capacitance
            try:
                value = float(_unquote(text)) * unit
            except ValueError:
                value = -1.0
            if not value >= 0 or value == float("inf"):
                raise InputError(path, line, f"{attribute} of pin {' '.join(group.names)} of "
                                             f"{cell.names[0]} cannot be read: {text}")
            figures[attribute] = value
        texts, lines = {}, {}
        for attribute in FUNCTIONS:
            if attribute in group.attributes:
                text, lines[attribute] = group.attributes[attribute]
                texts[attribute] = _unquote(text)
        timing = tuple(_timing(child) for child in group.groups if child.kind == "timing")
        for name in group.names:
            if name in pins:
                raise InputError(path, group.line, f"cell {cell.names[0]} has pin {name} twice")
            pins[name] = Pin(name, direction, figures["capacitance"], group.line, lines=dict(lines), timing=timing,
                             rise_capacitance=figures["rise_capacitance"],
                             fall_capacitance=figures["fall_capacitance"],
                             max_capacitance=figures["max_capacitance"], max_transition=figures["max_transition"],
                             **texts)
    return pins


def _timing(group):
    def attribute(name):
        text = group.attributes.get(name)
        return _unquote(text[0]) if text else None

    related = attribute("related_pin")
    return Timing(tuple(related.split()) if related else (), attribute("timing_sense"),
                  attribute("timing_type"), attribute("when"), group.line)


def _states(cell):
    """State variables of a cell's storage groups: ff (IQ, IQN), ff_bank (IQ, IQN, 4), statetable's nodes."""
    names = []
    for group in cell.groups:
        if group.kind == "statetable":
            names += " ".join(group.names[1:2]).split()
        elif group.kind in SEQUENTIAL:
            names += group.names[:2]
    return tuple(dict.fromkeys(names))


def _storage(cell):
    return tuple((group.kind, group.line, {name: (_unquote(text), line) for name, (text, line) in group.attributes.items()})
                 for group in cell.groups if group.kind in SEQUENTIAL)


def _area(path, cell):
    if "area" not in cell.attributes:
        return None
    text, line = cell.attributes["area"]
    try:
        area = float(_unquote(text))
    except ValueError:
        area = -1.0
    if not 0 <= area < float("inf"):
        raise InputError(path, line, f"area of cell {cell.names[0]} cannot be read: {text}")
    return area


def _library_group(path):
    """(header, library group) of a Liberty file."""
    header = read_header(path)
    text = "\n".join(_strip_comments(kit.read_lines(path)))
    root = _parse(path, _tokens(path, text))
    libraries = [group for group in root.groups if group.kind == "library"]
    if not libraries:
        raise InputError(path, None, "no library group")
    return header, libraries[0]


_CACHE = {}


def read_library(path):
    """Cells and pins of a Liberty file, capacitance in farads, kept while the file is unchanged."""
    path = Path(path)
    try:
        status = os.stat(path)
    except OSError as error:
        raise InputError(path, None, f"cannot read the Liberty file ({error.strerror})") from None
    key = str(path.resolve())
    signature = (status.st_mtime_ns, status.st_size, status.st_ino)
    cached = _CACHE.get(key)
    if cached and cached[0] == signature:
        return cached[1]

    header, top = _library_group(path)
    cells = {}
    for group in top.groups:
        if group.kind != "cell":
            continue
        if len(group.names) != 1:
            raise InputError(path, group.line, "a cell group takes one name")
        name = group.names[0]
        if name in cells:
            raise InputError(path, group.line, f"cell {name} is defined twice (first at line {cells[name].line})")
        cells[name] = Cell(name, group.line, _pins(path, header, group),
                           any(child.kind in SEQUENTIAL for child in group.groups), _states(group),
                           _area(path, group), _storage(group))
    if not cells:
        raise InputError(path, top.line, "the library has no cells")

    library = Library(str(path), header, cells)
    _CACHE[key] = (signature, library)
    return library


# Timing tables

DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
AXES = ("input_net_transition", "total_output_net_capacitance")


@dataclass(frozen=True)
class Table:
    """A delay or slew table in seconds, one row for each input slew."""

    slews: tuple              # seconds
    loads: tuple              # farads
    values: tuple
    line: int


@dataclass(frozen=True)
class TimingTables:
    """A timing group of an output pin with its delay and slew tables."""

    pin: str
    related: tuple            # related_pin, which may name several pins
    when: str                 # empty for a group without when
    sense: str                # timing_sense; None where the group gives none
    kind: str                 # timing_type; None where the group gives none
    line: int
    tables: dict              # cell_rise, rise_transition, cell_fall, fall_transition -> Table


@dataclass(frozen=True)
class Timings:
    path: str
    header: Header
    attributes: dict          # simple attributes of the library group -> (text, line)
    cells: dict               # cell -> (TimingTables, ...)
    lines: dict               # cell -> line of its group


def _numbers(path, line, text, what):
    try:
        values = [float(item) for item in text.split(",")]
    except ValueError:
        values = []
    if not values or not all(math.isfinite(value) for value in values):
        raise InputError(path, line, f"{what} holds a number that cannot be read: \"{text}\"")
    return values


def _axis(path, group, name, what):
    """The values of a group's index_1 or index_2; None where the group gives none."""
    if name not in group.complex:
        return None
    items, line = group.complex[name]
    if len(items) != 1:
        raise InputError(path, line, f"{name} of {what} takes one quoted list, not {len(items)}")
    text, at = items[0]
    values = _numbers(path, at, text, f"{name} of {what}")
    if any(high <= low for low, high in zip(values, values[1:])):
        raise InputError(path, at, f"{name} of {what} does not rise: \"{text}\"")
    return values


def _delay_table(path, header, group, templates, what):
    what = f"{group.kind} of {what}"
    name = group.names[0] if group.names else ""
    template = templates.get(name)
    if template is None:
        raise InputError(path, group.line, f"{what} names the unknown template {name!r}")
    variables = [_unquote(template.attributes[key][0]) if key in template.attributes else None
                 for key in ("variable_1", "variable_2")]
    if sorted(str(variable) for variable in variables) != sorted(AXES):
        raise InputError(path, template.line, f"template {name} is not indexed by {' and '.join(AXES)} "
                                              f"({', '.join(str(variable) for variable in variables)})")

    axes = []
    for key in ("index_1", "index_2"):
        values = _axis(path, group, key, what)
        if values is None:
            values = _axis(path, template, key, f"template {name}")
        if values is None:
            raise InputError(path, group.line, f"{what} has no {key}, and neither has its template {name}")
        axes.append(values)
    if "values" not in group.complex:
        raise InputError(path, group.line, f"{what} has no values")
    items, line = group.complex["values"]
    if len(items) != len(axes[0]):
        raise InputError(path, line, f"{what} has {len(items)} rows of values for the {len(axes[0])} "
                                     f"points of index_1")
    rows = []
    for text, at in items:
        row = _numbers(path, at, text, f"a row of {what}")
        if len(row) != len(axes[1]):
            raise InputError(path, at, f"a row of {what} holds {len(row)} values for the {len(axes[1])} "
                                       f"points of index_2")
        rows.append(row)

    # a template that puts the load first has a row for each load
    if variables[0] != AXES[0]:
        axes.reverse()
        rows = [list(column) for column in zip(*rows)]
    slews, loads = axes
    return Table(tuple(value * header.time for value in slews), tuple(value * header.capacitance for value in loads),
                 tuple(tuple(value * header.time for value in row) for row in rows), group.line)


def _timing_tables(path, header, cell, pin, group, templates):
    def attribute(name):
        text = group.attributes.get(name)
        return _unquote(text[0]) if text else None

    related = tuple((attribute("related_pin") or "").split())
    when = attribute("when") or ""
    what = f"cell {cell} pin {pin} related to {' '.join(related) or 'no pin'}" + (f" when {when}" if when else "")
    tables = {}
    for child in group.groups:
        if child.kind not in DELAY_TABLES:
            continue
        if child.kind in tables:
            raise InputError(path, child.line, f"{what} has a second {child.kind}")
        tables[child.kind] = _delay_table(path, header, child, templates, what)
    missing = [name for name in DELAY_TABLES if name not in tables]
    if missing:
        raise InputError(path, group.line, f"{what} has no {', '.join(missing)}")
    return TimingTables(pin, related, when, attribute("timing_sense"), attribute("timing_type"), group.line, tables)


def read_timing(path):
    """The timing groups of every cell of a Liberty file, each with its four delay and slew tables in
    SI units. A group without one of them, a table whose values do not fit its index, or a number
    that cannot be read is an error that names the file and line."""
    path = Path(path)
    try:
        os.stat(path)
    except OSError as error:
        raise InputError(path, None, f"cannot read the Liberty file ({error.strerror})") from None
    header, top = _library_group(path)
    templates = {}
    for group in top.groups:
        if group.kind == "lu_table_template" and group.names:
            templates.setdefault(group.names[0], group)

    cells, lines = {}, {}
    for group in top.groups:
        if group.kind != "cell" or not group.names:
            continue
        name = group.names[0]
        if name in cells:
            raise InputError(path, group.line, f"cell {name} is defined twice (first at line {lines[name]})")
        lines[name] = group.line
        found = []
        for child in _pin_groups(group):
            for timing in (item for item in child.groups if item.kind == "timing"):
                for pin in child.names:
                    found.append(_timing_tables(path, header, name, pin, timing, templates))
        cells[name] = tuple(found)
    return Timings(str(path), header, dict(top.attributes), cells, lines)


def kit_liberty(corner):
    """The kit's Liberty file of a configured corner."""
    if not corner.liberty:
        raise InputError(kit.kit_root() / LIBERTY_DIR, None,
                         f"the kit ships no Liberty for corner {corner.name}; give --liberty")
    return kit.kit_file(f"{LIBERTY_DIR}/{corner.liberty}")


def function_corner(settings):
    """The first configured corner with a kit Liberty: the cell functions and units at a corner without one."""
    for corner in settings.corners:
        if corner.liberty:
            return corner
    raise InputError(settings.path, None, "no configured corner has a kit Liberty to read the cell functions from")
