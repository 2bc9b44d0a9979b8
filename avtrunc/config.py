import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .errors import InputError, line_in, line_of
from .spice import steps

ROOT = Path(__file__).resolve().parent.parent
DEFAULT = ROOT / "config" / "avtrunc.toml"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    kit_tables: bool
    liberty: str = None          # the kit's Liberty file of this corner, where it ships one

    @property
    def mos(self):
        return f"mos_{self.process}"


@dataclass(frozen=True)
class Arc:
    cell: str
    input: str
    output: str
    sense: str
    side: dict

    @property
    def inverting(self):
        return self.sense == "negative_unate"


@dataclass(frozen=True)
class Branch:
    """A wire of a case. A sink branch ends in its receiver's pin. The receiver is the [receiver] cell
    on its [driver.X] input unless the branch names a cell, pin or side levels of its own, and
    receiver is empty where it names none."""

    name: str
    parent: str
    length_um: float
    sink: bool
    pin: str = "A"
    receiver: str = ""
    side: tuple = ()             # (pin, level) pairs of the receiver's other inputs


@dataclass(frozen=True)
class CaseSpec:
    """A test net drawn from metal data, or one drawn and extracted by a Magic script.

    A coupled case runs a quiet aggressor beside its one straight branch at spacing_um, held by
    the cell holder in each of the states held.
    """

    name: str
    layer: str = ""
    width_um: float = 0.0
    section_um: float = 0.0
    branches: tuple = ()
    spacing_um: float = 0.0
    holder: str = ""
    held: tuple = ()
    magic: str = ""

    @property
    def coupled(self):
        return self.spacing_um > 0


@dataclass(frozen=True)
class Receiver:
    cell: str
    pin_slew: float
    pin_window: float
    pin_time_points: int


@dataclass(frozen=True)
class StressPoint:
    name: str
    driver: str
    case: str
    slew: float
    sink_load: float


@dataclass(frozen=True)
class Prima:
    """Block count of the PRIMA Krylov space, per net where given, and the deflation tolerance."""

    blocks: int
    deflation: float
    by_net: dict

    def blocks_for(self, net):
        return self.by_net.get(net, self.blocks)


@dataclass(frozen=True)
class Balanced:
    """Order of balanced truncation, per net where given, the pre-reduction and the frequency band."""

    order: int
    by_net: dict
    most_states: int
    pre_states: int
    band: tuple                     # Hz

    def order_for(self, net):
        return self.by_net.get(net, self.order)


@dataclass
class Config:
    path: Path
    nominal: float
    low: float
    corners: list
    drivers: dict
    proof: dict
    slew_extra_ns: list             # extra slew points of every driver, ns
    load_extra_pf: dict             # extra load points of each driver, pF
    cases: list
    receiver: Receiver = None
    stress: list = field(default_factory=list)
    reduce: dict = field(default_factory=dict)
    seeds: dict = field(default_factory=dict)
    prima: Prima = None
    library: dict = field(default_factory=dict)
    sink_slew_ns: dict = field(default_factory=dict)     # largest sink slew of the proof at each corner
    heaviest_net_pf: float = 0.0                          # wire and receiver pins of the heaviest case
    bt: Balanced = None

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise InputError(self.path, None, f"no corner named {name!r} (the corners are "
                                          f"{', '.join(corner.name for corner in self.corners)})")

    def case(self, name):
        for case in self.cases:
            if case.name == name:
                return case
        raise InputError(self.path, None, f"no case named {name!r} (the cases are "
                                          f"{', '.join(case.name for case in self.cases)})")

    def receiver_arc(self, case_name, sink):
        """Arc of the receiver at a sink pin of a case (ld3:C), the [receiver] cell's own where no
        branch names one."""
        default = self.drivers[self.receiver.cell]
        found = re.fullmatch(r"ld([1-9][0-9]*):(.+)", sink)
        sinks = [branch for branch in self.case(case_name).branches if branch.sink]
        if not found or int(found.group(1)) > len(sinks):
            return default
        branch = sinks[int(found.group(1)) - 1]
        if not branch.receiver:
            return default
        if found.group(2) != branch.pin:
            raise InputError(self.path, _branch_line(self.path, case_name, branch.name),
                             f"case {case_name}: sink {sink} is not the pin of branch {branch.name}, whose "
                             f"{branch.receiver} takes its net at {branch.pin}")
        arc = self.drivers[branch.receiver]
        return Arc(branch.receiver, branch.pin, arc.output, arc.sense, dict(branch.side))


def _need(table, key, path, where, kind=None):
    if key not in table:
        raise InputError(path, line_of(path, where), f"{where}: missing key {key!r}")
    value = table[key]
    if kind is not None and not isinstance(value, kind):
        raise InputError(path, line_of(path, key), f"{where}.{key} has the wrong type ({type(value).__name__})")
    return value


def _branch_line(path, case_name, name):
    """Line of a branch inside its case, since branch names repeat from case to case."""
    start = line_of(path, f'name = "{case_name}"')
    try:
        lines = Path(path).read_text().splitlines()
    except OSError:
        return start
    for number, text in enumerate(lines[start or 0:], (start or 0) + 1):
        if f'name = "{name}"' in text:
            return number
    return start


def _sink_receiver(branch, where, drivers, default, path, at):
    """(pin, receiver, side pairs) of a branch, the receiver empty where the branch names none."""
    named = [key for key in ("receiver", "pin", "side") if key in branch]
    if not named:
        return default.input, "", ()
    name = branch["name"]
    if not branch.get("sink", False):
        raise InputError(path, at, f"{where}: branch {name} is no sink and may not name a "
                                   f"{', '.join(named)}")
    cell = branch.get("receiver", default.cell)
    if not isinstance(cell, str) or cell not in drivers:
        raise InputError(path, at, f"{where}: receiver {cell} of branch {name} has no [driver.{cell}] arc")
    arc = drivers[cell]
    pin = branch.get("pin", arc.input)
    if not isinstance(pin, str) or not pin:
        raise InputError(path, at, f"{where}: pin of branch {name} must be a pin name")
    side = branch.get("side")
    if side is None:
        if pin == arc.input:
            # the cell's own [driver.X] arc, left to the arcs check like every driver's
            return pin, cell, tuple(arc.side.items())
        side = arc.side
    if not isinstance(side, dict):
        raise InputError(path, at, f"{where}: side of branch {name} must be a table of pin = level")
    for other, level in side.items():
        if type(level) is not int or level not in (0, 1):
            raise InputError(path, at, f"{where}: branch {name} sets side input {other} to {level!r}, "
                                       f"where a level is 0 or 1")
    if pin in side:
        # a side taken from [driver.X] for another pin of the cell (nand3_1 C) may hold this one
        raise InputError(path, at, f"{where}: side of branch {name} holds {pin}, the receiver's own pin; "
                                   f"give the levels of the other inputs")
    return pin, cell, tuple(side.items())


def _interval(value):
    return value == "middle" or (isinstance(value, int) and not isinstance(value, bool))


def _left_out(entries, cells, corners, receiver, path):
    """{(cell, corner): reason} of [[library.left_out]]: cells left out at a corner for a miss that
    the final probe does not see, each with its measured error in the reason."""
    headers = [number for number, line in enumerate(Path(path).read_text().splitlines(), 1)
               if line.strip() == "[[library.left_out]]"]
    where = headers[0] if headers else line_of(path, "left_out")
    if not isinstance(entries, list):
        raise InputError(path, where, "[[library.left_out]] must be an array of tables")
    names = {corner.name for corner in corners}
    found = {}
    for index, entry in enumerate(entries):
        # the entry's own header line, where the file gives one header for each entry
        at = headers[index] if len(headers) == len(entries) else where
        if not isinstance(entry, dict):
            raise InputError(path, at, "[[library.left_out]] must be an array of tables")
        unknown = sorted(set(entry) - {"cell", "corner", "reason"})
        if unknown:
            raise InputError(path, at, f"[[library.left_out]] has the unknown key {', '.join(unknown)}")
        cell, corner, reason = entry.get("cell"), entry.get("corner"), entry.get("reason")
        if cell not in cells:
            raise InputError(path, at, f"[[library.left_out]] cell {cell!r} is not among [library] cells")
        if cell == receiver.cell:
            raise InputError(path, at, f"[[library.left_out]] may not leave out {cell}, the receiver and "
                                                f"holder of every proof")
        if corner not in names:
            raise InputError(path, at, f"[[library.left_out]] corner {corner!r} of {cell} is not a corner")
        if not isinstance(reason, str) or not reason.strip():
            raise InputError(path, at, f"[[library.left_out]] {cell} at {corner} needs a reason with its "
                                                f"measured error")
        if (cell, corner) in found:
            raise InputError(path, at, f"[[library.left_out]] lists {cell} at {corner} twice")
        found[cell, corner] = reason.strip()
    return found


def _time_points(table, path, where):
    lines = Path(path).read_text().splitlines()
    header = next((number for number, line in enumerate(lines, 1) if line.strip() == where), None)
    if "time_points" not in table:
        raise InputError(path, header, f"{where}: missing key 'time_points'")
    try:
        return steps.parse(table["time_points"])
    except ValueError as error:
        # both sections hold the key, so take the first one after this section's header
        found = next((number for number, line in enumerate(lines, 1)
                      if number > (header or 0) and line.strip().startswith("time_points")), header)
        raise InputError(path, found, f"{where} {error}") from None


def _by_corner(table, header, nothing, corners, path):
    """The (corner, value) pairs of a table that gives every corner and nothing else."""
    for corner in corners:
        if corner.name not in table:
            raise InputError(path, line_of(path, header), f"{header} gives {nothing} for corner {corner.name}")
    names = {corner.name for corner in corners}
    for name in table:
        if name not in names:
            raise InputError(path, line_in(path, header, f"{name} = ") or line_of(path, header),
                             f"{header} names {name}, which is no corner")
    return list(table.items())


def load(path=None):
    path = Path(path or DEFAULT)
    try:
        text = path.read_text()
    except OSError as error:
        raise InputError(path, None, f"cannot read the configuration ({error.strerror})") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        found = re.search(r"at line (\d+)", str(error))
        raise InputError(path, int(found.group(1)) if found else None, f"not valid TOML: {error}") from None

    number = (int, float)
    supplies = _need(data, "supplies", path, "[supplies]", dict)

    corners = []
    for entry in _need(data, "corner", path, "[[corner]]", list):
        name = _need(entry, "name", path, "[[corner]]", str)
        where = f"corner {name}"
        process = _need(entry, "process", path, where, str)
        if process not in ("tt", "ss", "ff", "sf", "fs"):
            raise InputError(path, line_of(path, f'"{name}"'), f"{where}: unknown process {process!r}")
        vdd = float(_need(entry, "vdd", path, where, number))
        if not 0.3 <= vdd <= 1.65:
            raise InputError(path, line_of(path, f'"{name}"'), f"{where}: supply {vdd} V is outside 0.3 V to 1.65 V")
        liberty = entry.get("liberty")
        if liberty is not None and not isinstance(liberty, str):
            raise InputError(path, line_of(path, f'"{name}"'), f"{where}: liberty must be a file name")
        corners.append(Corner(name, process, vdd,
                              float(_need(entry, "temp", path, where, number)),
                              bool(entry.get("kit_tables", False)), liberty))

    drivers = {}
    for cell, entry in _need(data, "driver", path, "[driver]", dict).items():
        where = f"driver.{cell}"
        if not isinstance(entry.get("side", {}), dict):
            raise InputError(path, line_of(path, f"[{where}]"), f"[{where}] side must be a table of pin = level")
        drivers[cell] = Arc(cell,
                            _need(entry, "input", path, where, str),
                            _need(entry, "output", path, where, str),
                            _need(entry, "sense", path, where, str),
                            dict(entry.get("side", {})))

    proof = _need(data, "proof", path, "[proof]", dict)
    for cell in _need(proof, "drivers", path, "[proof]", list):
        if cell not in drivers:
            raise InputError(path, line_of(path, "drivers ="), f"proof driver {cell} has no [driver.{cell}] arc")

    proof["time_points"] = _time_points(proof, path, "[proof]")

    settle = _need(proof, "settle_pct", path, "[proof]", number)
    if isinstance(settle, bool) or not 0 < settle < 50:
        raise InputError(path, line_of(path, "settle_pct ="), "[proof] settle_pct must lie between 0 and 50")

    grid = _need(data, "grid", path, "[grid]", dict)
    where = line_of(path, "[grid]")
    unknown = sorted(set(grid) - {"slew_extra_ns", "heaviest_net_pf", "sink_slew_ns", "load_extra_pf"})
    if unknown:
        raise InputError(path, where, f"[grid] has the unknown key {', '.join(unknown)}")

    def positive(value):
        return isinstance(value, number) and not isinstance(value, bool) and value > 0

    slew_extra = _need(grid, "slew_extra_ns", path, "[grid]", list)
    if not all(positive(x) for x in slew_extra):
        raise InputError(path, line_of(path, "slew_extra_ns =") or where,
                         "[grid] slew_extra_ns must be a list of positive numbers")
    heaviest = _need(grid, "heaviest_net_pf", path, "[grid]", number)
    if not positive(heaviest):
        raise InputError(path, line_of(path, "heaviest_net_pf =") or where,
                         "[grid] heaviest_net_pf must be a positive number")
    sink_slews = _need(grid, "sink_slew_ns", path, "[grid]", dict)
    for name, value in _by_corner(sink_slews, "[grid.sink_slew_ns]", "nothing", corners, path):
        if not positive(value):
            raise InputError(path, line_in(path, "[grid.sink_slew_ns]", f"{name} = ")
                             or line_of(path, "[grid.sink_slew_ns]"),
                             f"[grid.sink_slew_ns] {name} must be a positive number")
    loads = _need(grid, "load_extra_pf", path, "[grid]", dict)
    for cell in proof["drivers"]:
        if cell not in loads:
            raise InputError(path, line_of(path, "[grid.load_extra_pf]"),
                             f"[grid.load_extra_pf] gives nothing for proof driver {cell}")
    for cell, values in loads.items():
        if not isinstance(values, list) or not all(positive(x) for x in values):
            raise InputError(path, line_in(path, "[grid.load_extra_pf]", f"{cell} = ")
                             or line_of(path, "[grid.load_extra_pf]"),
                             f"[grid.load_extra_pf] {cell} must be a list of positive numbers")
    axes = {"slew_extra_ns": [float(x) for x in slew_extra], "heaviest_net_pf": float(heaviest),
            "sink_slew_ns": {name: float(value) for name, value in sink_slews.items()},
            "load_extra_pf": {cell: [float(x) for x in values] for cell, values in loads.items()}}

    for key, shape in (("intervals", "a list of intervals"), ("sample", "a list of [slew interval, load interval] pairs")):
        value = _need(proof, key, path, "[proof]", list)
        entries = [value] if key == "intervals" else value
        if not value or not all(isinstance(entry, list) and entry and all(_interval(x) for x in entry)
                                and (key == "intervals" or len(entry) == 2) for entry in entries):
            raise InputError(path, line_of(path, f"{key} ="), f"[proof] {key} must be {shape}, each a whole number "
                                                              f"or \"middle\"")

    table = _need(data, "receiver", path, "[receiver]", dict)
    receiver = Receiver(_need(table, "cell", path, "[receiver]", str),
                        float(_need(table, "pin_slew_ns", path, "[receiver]", number)) * 1e-9,
                        float(_need(table, "pin_window_ns", path, "[receiver]", number)) * 1e-9,
                        _need(table, "pin_time_points", path, "[receiver]", int))
    if receiver.cell not in drivers:
        raise InputError(path, line_of(path, "[receiver]"), f"receiver {receiver.cell} has no [driver.{receiver.cell}] arc")
    if min(receiver.pin_slew, receiver.pin_window) <= 0 or receiver.pin_time_points < 10:
        raise InputError(path, line_of(path, "[receiver]"), "[receiver] needs a positive slew and window and 10 or more time points")

    cases = []
    for entry in _need(data, "case", path, "[[case]]", list):
        name = _need(entry, "name", path, "[[case]]", str)
        where = f"case {name}"
        line = line_of(path, f'name = "{name}"')
        if "magic" in entry:
            script = _need(entry, "magic", path, where, str)
            extra = sorted(set(entry) - {"name", "magic"})
            if extra:
                raise InputError(path, line, f"{where}: a Magic case takes no {', '.join(extra)}")
            cases.append(CaseSpec(name, magic=script))
            continue
        branches = []
        known = {"driver"}
        for branch in _need(entry, "branches", path, where, list):
            bname = _need(branch, "name", path, where, str)
            at = _branch_line(path, name, bname)
            unknown = sorted(set(branch) - {"name", "from", "length_um", "sink", "receiver", "pin", "side"})
            if unknown:
                raise InputError(path, at, f"{where}: branch {bname} has the unknown key {', '.join(unknown)}")
            parent = _need(branch, "from", path, where, str)
            if parent not in known:
                raise InputError(path, at,
                                 f"{where}: branch {bname} starts from {parent!r}, which is not an earlier branch")
            length = float(_need(branch, "length_um", path, where, number))
            if length <= 0:
                raise InputError(path, at, f"{where}: branch {bname} has no length")
            known.add(bname)
            pin, cell, side = _sink_receiver(branch, where, drivers, drivers[receiver.cell], path, at)
            branches.append(Branch(bname, parent, length, bool(branch.get("sink", False)), pin, cell, side))
        spacing, holder, held = 0.0, "", ()
        if "spacing_um" in entry:
            spacing = float(_need(entry, "spacing_um", path, where, number))
            holder = _need(entry, "holder", path, where, str)
            held = tuple(_need(entry, "held", path, where, list))
            if spacing <= 0:
                raise InputError(path, line, f"{where}: spacing_um must be positive")
            if len(branches) != 1 or not branches[0].sink:
                raise InputError(path, line, f"{where}: a coupled case has one straight branch that ends in a sink")
            if holder not in drivers:
                raise InputError(path, line, f"{where}: holder {holder} has no [driver.{holder}] arc")
            if branches[0].receiver:
                raise InputError(path, line, f"{where}: a coupled case takes the [receiver] cell at its sink")
            if not held or any(state not in ("held_low", "held_high") for state in held) or len(set(held)) != len(held):
                raise InputError(path, line, f"{where}: held takes held_low and held_high, each once")
        cases.append(CaseSpec(name, _need(entry, "layer", path, where, str),
                              float(_need(entry, "width_um", path, where, number)),
                              float(_need(entry, "section_um", path, where, number)),
                              tuple(branches), spacing, holder, held))

    names = {case.name for case in cases}
    stress = []
    for entry in data.get("stress", []):
        name = _need(entry, "name", path, "[[stress]]", str)
        where = f"stress point {name}"
        point = StressPoint(name, _need(entry, "driver", path, where, str), _need(entry, "case", path, where, str),
                            float(_need(entry, "slew_ns", path, where, number)) * 1e-9,
                            float(_need(entry, "sink_load_pf", path, where, number)) * 1e-12)
        line = line_of(path, f'name = "{name}"')
        if point.driver not in drivers:
            raise InputError(path, line, f"{where}: unknown driver {point.driver}")
        if point.case not in names:
            raise InputError(path, line, f"{where}: unknown case {point.case}")
        if point.slew <= 0 or point.sink_load < 0:
            raise InputError(path, line, f"{where}: needs a positive slew and a load of zero or more")
        if any(other.name == name for other in stress):
            raise InputError(path, line, f"{where} is named twice")
        stress.append(point)

    reduce = dict(data.get("reduce", {}))
    port_load = reduce.get("port_load_ff")
    if not isinstance(port_load, number) or port_load <= 0:
        raise InputError(path, line_of(path, "[reduce]") or line_of(path, "port_load_ff"),
                         "[reduce] needs port_load_ff, a load above zero in fF")
    share = reduce.get("coupled_pi_max_share")
    if isinstance(share, bool) or not isinstance(share, number) or not 0 <= share <= 1:
        raise InputError(path, line_of(path, "coupled_pi_max_share") or line_of(path, "[reduce]"),
                         "[reduce] needs coupled_pi_max_share, a coupling share from 0 to 1")
    reduce["coupled_pi_max_share"] = float(share)

    table = data.get("prima", {})
    where = line_of(path, "[prima]")
    blocks = table.get("blocks", 2)
    deflation = table.get("deflation", 1e-10)
    by_net = table.get("blocks_by_net", {})
    if not isinstance(by_net, dict):
        raise InputError(path, line_of(path, "blocks_by_net") or where, "[prima] blocks_by_net must be a table of net = blocks")
    for net, count in [("", blocks), *by_net.items()]:
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            what = f"blocks of {net}" if net else "blocks"
            raise InputError(path, line_of(path, f"{net} =" if net else "blocks =") or where,
                             f"[prima] {what} must be a whole number of at least 1, not {count!r}")
    if isinstance(deflation, bool) or not isinstance(deflation, number) or not 0 < deflation < 1:
        raise InputError(path, line_of(path, "deflation =") or where, "[prima] deflation must lie between 0 and 1")
    prima = Prima(blocks, float(deflation), dict(by_net))
    bt = _balanced(data, path)

    library = _need(data, "library", path, "[library]", dict)
    where = line_of(path, "[library]")
    unknown = sorted(set(library) - {"cells", "sample", "grids", "probe", "window_factor", "refine_passes",
                                     "refine_most_points", "time_points", "left_out"})
    if unknown:
        raise InputError(path, where, f"[library] has the unknown key {', '.join(unknown)}")
    cells = _need(library, "cells", path, "[library]", list)
    if not all(isinstance(cell, str) for cell in cells) or len(set(cells)) != len(cells):
        raise InputError(path, line_of(path, "cells =") or where, "[library] cells must be a list of cell names, each once")
    sample = _need(library, "sample", path, "[library]", dict)
    for name, listed in _by_corner(sample, "[library.sample]", "no cells", corners, path):
        at = line_in(path, "[library.sample]", f"{name} = ") or line_of(path, "[library.sample]") or where
        if not isinstance(listed, list) or not all(isinstance(cell, str) for cell in listed) \
                or len(set(listed)) != len(listed):
            raise InputError(path, at, f"[library.sample] {name} must be a list of cell names, each once")
        outside = [cell for cell in listed if cell not in cells]
        if outside:
            raise InputError(path, at, f"[library.sample] {name} names {', '.join(outside)}, which is not among "
                                       f"[library] cells")
    library["left_out"] = _left_out(library.get("left_out", []), cells, corners, receiver, path)
    _need(library, "probe", path, "[library]", str)
    _need(library, "grids", path, "[library]", str)
    factor = _need(library, "window_factor", path, "[library]", number)
    if isinstance(factor, bool) or not factor >= 1:
        raise InputError(path, line_of(path, "window_factor =") or where, "[library] window_factor must be 1 or more")
    library["time_points"] = _time_points(library, path, "[library]")
    for key, least, most in (("refine_passes", 0, 20), ("refine_most_points", 2, 200)):
        count = _need(library, key, path, "[library]", int)
        if isinstance(count, bool) or not least <= count <= most:
            raise InputError(path, line_of(path, f"{key} =") or where, f"[library] {key} must be {least} to {most}")

    return Config(path, float(_need(supplies, "nominal", path, "[supplies]", number)),
                  float(_need(supplies, "low", path, "[supplies]", number)),
                  corners, drivers, proof,
                  axes["slew_extra_ns"], axes["load_extra_pf"],
                  cases, receiver, stress, reduce, dict(data.get("seeds", {})), prima, dict(library),
                  axes["sink_slew_ns"], axes["heaviest_net_pf"], bt)


def _balanced(data, path):
    table = _need(data, "bt", path, "[bt]", dict)
    where = line_of(path, "[bt]")
    unknown = sorted(set(table) - {"order", "order_by_net", "most_states", "pre_states", "band"})
    if unknown:
        raise InputError(path, where, f"[bt] has the unknown key {', '.join(unknown)}")

    def whole(value, least):
        return isinstance(value, int) and not isinstance(value, bool) and value >= least

    order = _need(table, "order", path, "[bt]")
    by_net = _need(table, "order_by_net", path, "[bt]", dict)
    for net, count in [("", order), *by_net.items()]:
        if not whole(count, 1):
            what = f"order of {net}" if net else "order"
            at = line_in(path, "[bt.order_by_net]", f"{net} =") if net else line_in(path, "[bt]", "order =")
            raise InputError(path, at or where, f"[bt] {what} must be a whole number of at least 1, not {count!r}")
    most = _need(table, "most_states", path, "[bt]")
    pre = _need(table, "pre_states", path, "[bt]")
    if not whole(most, 1) or not whole(pre, 1) or pre > most:
        raise InputError(path, line_in(path, "[bt]", "states =") or where,
                         "[bt] most_states and pre_states must be whole numbers of at least 1, pre_states "
                         "no more than most_states")
    band = _need(table, "band", path, "[bt]", list)
    if len(band) != 2 or not all(isinstance(x, (int, float)) and not isinstance(x, bool) for x in band) \
            or not 0 < band[0] < band[1]:
        raise InputError(path, line_in(path, "[bt]", "band =") or where,
                         "[bt] band must be [lowest, highest] frequency in Hz, both above zero")
    return Balanced(order, dict(by_net), most, pre, (float(band[0]), float(band[1])))
