import os
import re
import shutil
from dataclasses import dataclass
from pathlib import Path

from . import config as configuration
from .errors import InputError

KIT = "ihp-sg13g2"
DEFAULT_PDK_ROOT = "/opt/pdk"

STDCELL_SPICE = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
TYPICAL_LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
SPICEINIT = "libs.tech/ngspice/.spiceinit"
MODELS = "libs.tech/ngspice/models"
ITF = "libs.tech/parasitics/itf/sg13g2_typ.itf"
MAGIC_EXTRACT = "libs.tech/magic/ihp-sg13g2-extract.tech"

# Magic calls the two top metals metal6 and metal7 (their resist values match the ITF's RPSQ)
MAGIC_LAYER = {
    "Metal1": "metal1",
    "Metal2": "metal2",
    "Metal3": "metal3",
    "Metal4": "metal4",
    "Metal5": "metal5",
    "TopMetal1": "metal6",
    "TopMetal2": "metal7",
}


def pdk_root():
    return Path(os.environ.get("PDK_ROOT") or DEFAULT_PDK_ROOT)


def kit_root(name=KIT):
    root = pdk_root() / name
    if not root.is_dir():
        raise InputError(root, None, f"kit {name} is not installed here (PDK_ROOT={pdk_root()})")
    if name != KIT:
        raise InputError(root, None, f"kit {name} is not supported; avtrunc works with {KIT} only")
    return root


def kit_file(relative):
    path = kit_root() / relative
    if not path.is_file():
        raise InputError(path, None, f"the kit {KIT} has no such file")
    return path


def _read_lines(path):
    try:
        return Path(path).read_text().splitlines()
    except OSError as error:
        raise InputError(path, None, f"cannot read the file ({error.strerror})") from None


# Model libraries

def _number(value):
    value = float(value)
    return str(int(value)) if value.is_integer() else repr(value)


def model_header(corner, seed=None):
    """The model lines that signoff hands a command bench as $SIGNOFF_HEADER."""
    if seed is None:
        settings = configuration.load()
        if "ngspice" not in settings.seeds:
            raise InputError(settings.path, None, "[seeds] has no ngspice entry")
        seed = settings.seeds["ngspice"]
    models = kit_root() / MODELS
    # The diode library has only tt, ss and ff sections, so signoff takes dio_tt for the skewed corners.
    diode = corner.process if corner.process in ("tt", "ss", "ff") else "tt"
    lines = [
        f"* {corner.name}",
        f".lib {models}/cornerMOSlv.lib mos_{corner.process}",
        f".lib {models}/cornerMOShv.lib mos_{corner.process}",
        f".lib {models}/cornerRES.lib res_typ",
        f".lib {models}/cornerCAP.lib cap_typ",
        f".lib {models}/cornerHBT.lib hbt_typ",
        f".lib {models}/cornerDIO.lib dio_{diode}",
        f".include {models}/sg13g2_bondpad.lib",
        f".option seed={int(seed)}",
        f".temp {_number(corner.temp)}",
        f".param vdd={_number(corner.vdd)}",
    ]
    return "\n".join(lines) + "\n"


def environment():
    """What the kit's .spiceinit needs to find the OSDI models."""
    return {"PDK_ROOT": str(pdk_root()), "PDK": KIT}


def prepare_run_folder(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(kit_file(SPICEINIT), folder / ".spiceinit")
    return environment()


# Cell netlists

def _subckt_lines(cell):
    path = kit_file(STDCELL_SPICE)
    lines = _read_lines(path)
    start = None
    for number, line in enumerate(lines):
        words = line.split()
        if start is None:
            if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
                start = number
        elif words and words[0].lower() == ".ends":
            return path, start, lines[start:number + 1]
    if start is not None:
        raise InputError(path, start + 1, f"subcircuit {cell} has no .ends")
    raise InputError(path, None, f"no subcircuit named {cell}")


def cell_subckt(cell):
    _, _, lines = _subckt_lines(cell)
    return "\n".join(lines) + "\n"


def cell_ports(cell):
    _, _, lines = _subckt_lines(cell)
    words = lines[0].split()[2:]
    for line in lines[1:]:
        if not line.startswith("+"):
            break
        words += line[1:].split()
    return [word for word in words if "=" not in word]


def copy_cells(cells, dest="build/cells"):
    dest = Path(dest)
    if not dest.is_absolute():
        dest = configuration.ROOT / dest
    dest.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in cells:
        path = dest / f"{cell}.sp"
        path.write_text(f"* {cell} from the kit's sg13g2_stdcell.spice\n" + cell_subckt(cell))
        written.append(path)
    return written


# Liberty header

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
    for number, text in enumerate(_strip_comments(_read_lines(path)), 1):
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


def liberty_header(path=None):
    path = Path(path) if path else kit_file(TYPICAL_LIBERTY)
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
    path = Path(path) if path else kit_file(TYPICAL_LIBERTY)
    header = liberty_header(path)
    lines = list(_strip_comments(_read_lines(path)))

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


# Metal data

@dataclass(frozen=True)
class Metal:
    """One routing layer in SI units: ohm per square, F/m², F/m per edge, F and m for the sidewall."""

    layer: str
    sheet_resistance: float
    area_cap: float
    fringe_cap: float
    sidewall: float
    sidewall_offset: float


def _itf_sheet_resistance(layer):
    path = kit_file(ITF)
    for number, text in enumerate(_read_lines(path), 1):
        match = re.match(r"\s*CONDUCTOR\s+(\S+)\s*\{(.*)\}", text)
        if match and match.group(1) == layer:
            value = re.search(r"\bRPSQ\s*=\s*([0-9.eE+-]+)", match.group(2))
            try:
                return float(value.group(1))
            except (AttributeError, ValueError):
                raise InputError(path, number, f"CONDUCTOR {layer} has no readable RPSQ") from None
    raise InputError(path, None, f"no CONDUCTOR block for {layer}")


def _magic_caps(layer):
    """Area (aF/µm²), perimeter (aF/µm) and sidewall (aF, µm) of the nominal variant."""
    path = kit_file(MAGIC_EXTRACT)
    name = MAGIC_LAYER[layer]
    units = None
    nominal = True
    found = {}
    for number, text in enumerate(_read_lines(path), 1):
        words = text.split("#", 1)[0].split()
        if not words:
            continue
        if words[0] == "units":
            units = words[1:]
        elif words[0] == "variants":
            nominal = "()" in "".join(words[1:]).split(",") or words[1:] == ["*"]
        elif nominal and words[0] in ("defaultareacap", "defaultperimeter", "defaultsidewall") \
                and len(words) > 2 and words[2] == name and words[0] not in found:
            try:
                found[words[0]] = [float(word) for word in words[3:]]
            except ValueError:
                raise InputError(path, number, f"{words[0]} of {name} cannot be read") from None
            expected = 2 if words[0] == "defaultsidewall" else 1
            if len(found[words[0]]) != expected:
                raise InputError(path, number, f"{words[0]} of {name} has {len(found[words[0]])} values")
    # The capacitance rules are per micron only when the extract section says so.
    if units != ["microns"]:
        raise InputError(path, None, f"the extract section does not give its units in microns ({units})")
    for key in ("defaultareacap", "defaultperimeter", "defaultsidewall"):
        if key not in found:
            raise InputError(path, None, f"no {key} for {name} ({layer})")
    return found["defaultareacap"][0], found["defaultperimeter"][0], found["defaultsidewall"]


def metal(layer):
    if layer not in MAGIC_LAYER:
        raise InputError(kit_root() / ITF, None,
                         f"unknown routing layer {layer!r} (known: {', '.join(MAGIC_LAYER)})")
    sheet = _itf_sheet_resistance(layer)
    area, perimeter, (sidewall, offset) = _magic_caps(layer)
    return Metal(layer, sheet, area * 1e-18 / 1e-12, perimeter * 1e-18 / 1e-6, sidewall * 1e-18, offset * 1e-6)


def wire_rc(layer, width_um, length_um):
    """Resistance and ground capacitance of an isolated straight wire."""
    data = metal(layer)
    width = width_um * 1e-6
    length = length_um * 1e-6
    return (data.sheet_resistance * length / width,
            length * (data.area_cap * width + 2 * data.fringe_cap))


def sidewall_cap(layer, spacing_um, length_um):
    data = metal(layer)
    return length_um * 1e-6 * data.sidewall / (spacing_um * 1e-6 + data.sidewall_offset)
