import math
import os
import re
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


def read_lines(path):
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


# Cell netlists

def _subckt_lines(cell):
    path = kit_file(STDCELL_SPICE)
    lines = read_lines(path)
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
    for number, text in enumerate(read_lines(path), 1):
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
    for number, text in enumerate(read_lines(path), 1):
        words = text.split("#", 1)[0].split()
        if not words:
            continue
        if words[0] == "units":
            units = words[1:]
        elif words[0] == "variants":
            nominal = "()" in "".join(words[1:]).split(",") or words[1:] == ["*"]
        elif words[0] in ("defaultareacap", "defaultperimeter", "defaultsidewall") and name in words[1:3]:
            # types, plane and one value each (two for a sidewall)
            needed = 5 if words[0] == "defaultsidewall" else 4
            if len(words) < needed:
                raise InputError(path, number, f"{words[0]} of {name} has {len(words)} words, fewer than {needed}")
            if not nominal or words[2] != name or words[0] in found:
                continue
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


def facing_fringe(layer, spacing_um):
    """The part of a wire's fringe that still reaches the substrate past a neighbour at spacing_um.

    This is Magic's fringe halo: a neighbour at distance d blocks all but (2/pi) atan(0.02 a d)
    of the facing edge's fringe, with a the layer's area capacitance in aF/um2 and d in um.
    """
    data = metal(layer)
    area = data.area_cap * 1e-12 / 1e-18
    return 2 / math.pi * math.atan(0.02 * area * spacing_um)


def coupled_rc(layer, width_um, spacing_um, length_um):
    """Resistance, ground capacitance and coupling of one of two parallel wires.

    The outer edge keeps its whole fringe to ground and the facing edge the part that the
    neighbour does not block (facing_fringe).
    """
    data = metal(layer)
    width = width_um * 1e-6
    length = length_um * 1e-6
    fringe = data.fringe_cap * (1 + facing_fringe(layer, spacing_um))
    return (data.sheet_resistance * length / width,
            length * (data.area_cap * width + fringe),
            sidewall_cap(layer, spacing_um, length_um))
