import re
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from ..errors import InputError

@dataclass(frozen=True)
class Header:
    """Units as SI scale factors and thresholds as fractions of the swing."""

    path: str
    time: float
    capacitance: float
    resistance: float
    voltage: float
    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    slew_lower_rise: float
    slew_lower_fall: float
    slew_upper_rise: float
    slew_upper_fall: float
    slew_derate: float = 1.0


PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "M": 1e6}

UNITS = {
    "time_unit": "s",
    "capacitive_load_unit": "f",
    "pulling_resistance_unit": "ohm",
    "voltage_unit": "v",
}

THRESHOLDS = {
    "input_rise": "input_threshold_pct_rise",
    "input_fall": "input_threshold_pct_fall",
    "output_rise": "output_threshold_pct_rise",
    "output_fall": "output_threshold_pct_fall",
    "slew_lower_rise": "slew_lower_threshold_pct_rise",
    "slew_lower_fall": "slew_lower_threshold_pct_fall",
    "slew_upper_rise": "slew_upper_threshold_pct_rise",
    "slew_upper_fall": "slew_upper_threshold_pct_fall",
}


def _strip_comments(lines):
    """Liberty lines with /* */ comments blanked, keeping line numbers."""
    inside = False
    for line in lines:
        kept = ""
        while line:
            if inside:
                end = line.find("*/")
                if end < 0:
                    line = ""
                else:
                    inside = False
                    line = line[end + 2:]
            else:
                start = line.find("/*")
                if start < 0:
                    kept += line
                    line = ""
                else:
                    kept += line[:start]
                    inside = True
                    line = line[start + 2:]
        yield kept


def _liberty_header_lines(path):
    """(line number, text, brace depth before the line) of the library header."""
    depth = 0
    for number, text in enumerate(_strip_comments(kit.read_lines(path)), 1):
        if re.match(r"\s*cell\s*\(", text):
            return
        yield number, text, depth
        depth += text.count("{") - text.count("}")


def _unit(path, number, attribute, text):
    base = UNITS[attribute]
    if attribute == "capacitive_load_unit":
        match = re.fullmatch(r"\(\s*([0-9.eE+-]+)\s*,\s*([a-zA-Z]+)\s*\)\s*;?", text)
    else:
        match = re.fullmatch(r":\s*\"?\s*([0-9.eE+-]+)\s*([a-zA-Z]+)\s*\"?\s*;?", text)
    if match:
        try:
            scale = float(match.group(1))
        except ValueError:
            scale = None
        unit = match.group(2)
        # Liberty writes the capacitance prefix in lower case (pf, ff) and the others as customary
        if attribute == "capacitive_load_unit":
            unit = unit.lower()
        if scale is not None and unit.lower().endswith(base):
            prefix = unit[: len(unit) - len(base)]
            if prefix in PREFIX:
                return scale * PREFIX[prefix]
    raise InputError(path, number, f"{attribute} has a value that cannot be read: {text.strip()}")


def _percent(path, number, attribute, text):
    match = re.fullmatch(r":\s*([0-9.eE+-]+)\s*;?", text)
    try:
        value = float(match.group(1)) if match else None
    except ValueError:
        value = None
    if value is None or not 0 < value < 100:
        raise InputError(path, number, f"{attribute} has a value that cannot be read: {text.strip()}")
    return value / 100


def read_header(path=None):
    path = Path(path) if path else kit.kit_file(kit.TYPICAL_LIBERTY)
    found = {}
    library = None
    for number, text, depth in _liberty_header_lines(path):
        if depth == 0 and library is None and re.match(r"\s*library\s*\(", text):
            library = number
        if depth != 1:
            continue
        match = re.match(r"\s*([a-z_]+)\s*([:(].*)$", text)
        if match and match.group(1) not in found:
            found[match.group(1)] = (number, match.group(2).strip())
    if library is None:
        raise InputError(path, None, "no library group before the first cell")

    values = {}
    for field, attribute in [(name, name) for name in UNITS] + list(THRESHOLDS.items()):
        if attribute not in found:
            raise InputError(path, library, f"the library header has no {attribute}")
        number, text = found[attribute]
        read = _unit if attribute in UNITS else _percent
        values[field] = read(path, number, attribute, text)

    derate = 1.0
    if "slew_derate_from_library" in found:
        number, text = found["slew_derate_from_library"]
        match = re.fullmatch(r":\s*([0-9.eE+-]+)\s*;?", text)
        try:
            derate = float(match.group(1))
        except (AttributeError, ValueError):
            derate = 0.0
        if not 0 < derate <= 1:
            raise InputError(path, number, f"slew_derate_from_library has a value that cannot be read: {text}")

    return Header(str(path), values["time_unit"], values["capacitive_load_unit"],
                  values["pulling_resistance_unit"], values["voltage_unit"],
                  **{field: values[field] for field in THRESHOLDS}, slew_derate=derate)


def _index(path, number, text):
    match = re.search(r"\(\s*\"([^\"]*)\"\s*\)", text)
    try:
        values = [float(item) for item in match.group(1).split(",")] if match else []
    except ValueError:
        values = []
    if not values:
        raise InputError(path, number, f"index that cannot be read: {text.strip()}")
    return values


def _group(lines, start):
    """Lines of the brace group that opens on line index start."""
    depth = 0
    opened = False
    for index in range(start, len(lines)):
        depth += lines[index].count("{") - lines[index].count("}")
        opened = opened or "{" in lines[index]
        yield index, lines[index]
        if opened and depth <= 0:
            return


def _table(path, lines, start):
    """Template name, variables and indexes of a table group starting at line index start."""
    name = re.search(r"\(\s*([^)\s]*)\s*\)", lines[start])
    table = {"template": name.group(1) if name else ""}
    for index, text in _group(lines, start):
        match = re.match(r"\s*(variable_[12]|index_[12])\s*[:(]", text)
        if match and match.group(1) not in table:
            key = match.group(1)
            if key.startswith("index"):
                table[key] = _index(path, index + 1, text)
            else:
                table[key] = text.split(":", 1)[1].strip().rstrip(";").strip()
        if re.match(r"\s*values\s*\(", text):
            break
    return table


def index_grid(cell, path=None):
    """Input slews and output loads (SI) of the cell's first cell_rise table."""
    path = Path(path) if path else kit.kit_file(kit.TYPICAL_LIBERTY)
    header = read_header(path)
    lines = list(_strip_comments(kit.read_lines(path)))

    cell_line = None
    for index, text in enumerate(lines):
        if re.match(rf"\s*cell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)", text):
            cell_line = index
            break
    if cell_line is None:
        raise InputError(path, None, f"no cell named {cell}")
    table_line = None
    for index, text in _group(lines, cell_line):
        if re.match(r"\s*cell_rise\s*\(", text):
            table_line = index
            break
    if table_line is None:
        raise InputError(path, cell_line + 1, f"cell {cell} has no cell_rise table")
    table = _table(path, lines, table_line)

    template = {}
    for index, text in enumerate(lines):
        if re.match(rf"\s*lu_table_template\s*\(\s*\"?{re.escape(table['template'])}\"?\s*\)", text):
            template = _table(path, lines, index)
            break
    else:
        raise InputError(path, table_line + 1, f"cell_rise of {cell} names the unknown template {table['template']!r}")

    axes = {}
    for number in ("1", "2"):
        variable = template.get(f"variable_{number}")
        values = table.get(f"index_{number}", template.get(f"index_{number}"))
        if variable is None or values is None:
            raise InputError(path, table_line + 1, f"cell_rise of {cell} has no variable_{number} or index_{number}")
        axes[variable] = values
    try:
        slews = axes["input_net_transition"]
        loads = axes["total_output_net_capacitance"]
    except KeyError:
        raise InputError(path, table_line + 1,
                         f"cell_rise of {cell} is not indexed by input_net_transition and "
                         f"total_output_net_capacitance ({', '.join(axes)})") from None
    return [value * header.time for value in slews], [value * header.capacitance for value in loads]
