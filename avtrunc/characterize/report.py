"""Report of the driver Liberty, from signoff's output for signoff/drivers.toml and the kit's pin capacitance."""

import csv
import json
import math
import re
import statistics
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .. import config as configuration
from ..errors import InputError, line_of
from ..liberty import read_library
from ..liberty.library import kit_liberty

HEADER = ["cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"]
ALLOWANCE_PCT = 5.0
ALLOWANCE_PS = 2.0


@dataclass
class Arc:
    name: str
    table_ps: float
    ngspice_ps: float

    @property
    def error_pct(self):
        # a stacked cell's delay can be negative, or zero, under a slow input
        if self.ngspice_ps == 0:
            return math.inf
        return abs(self.table_ps - self.ngspice_ps) / abs(self.ngspice_ps) * 100

    @property
    def ratio(self):
        return abs(self.table_ps - self.ngspice_ps) / allowance(self.ngspice_ps)


@dataclass
class Row:
    cell: str
    corner: str
    arcs: list = field(default_factory=list)
    failed: int = 0


def allowance(ngspice_ps):
    return max(ALLOWANCE_PCT / 100 * abs(ngspice_ps), ALLOWANCE_PS)


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def worst(arcs):
    """The arc furthest over its allowance, so that a miss near a zero delay is not ranked by percent."""
    return max(arcs, key=lambda arc: arc.ratio, default=None)


def median_error(entries):
    """Median of |own - kit| / kit in %, the figure signoff gives a corner."""
    return statistics.median(abs(own - kit) / kit * 100 for own, kit in entries)


# signoff report

def read_report(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise InputError(path, None, f"cannot read the signoff report ({error.strerror}); run signoff first") from None
    try:
        report = json.loads(text)
    except json.JSONDecodeError as error:
        raise InputError(path, error.lineno, f"not JSON ({error.msg} at column {error.colno})") from None
    except UnicodeDecodeError:
        raise InputError(path, None, "not JSON (not UTF-8 text)") from None
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict):
        raise InputError(path, None, "the signoff report has no checks")
    for name in ("arcs", "reference"):
        check = report["checks"].get(name)
        if not isinstance(check, dict) or not isinstance(check.get("items"), list):
            raise InputError(path, None, f"the signoff report has no {name} check")
        for item in check["items"]:
            if not isinstance(item, dict) or not isinstance(item.get("name"), str):
                raise InputError(path, None, f"an item of the {name} check has no name")
    return report


def ngspice_value(item, slowest=False):
    """The ngspice figure that the table entry of an arcs item is judged against.

    For the arc without `when` of a pin with side states, signoff gives the least and the greatest
    over the states, and the table must give the slowest state: the greatest. Otherwise the runs in
    ngspice_ps normally agree, and where they do not we take the one furthest from the table, so
    that a miss is never hidden behind the closer run.
    """
    if slowest:
        return max(item["ngspice_ps"])
    return max(item["ngspice_ps"], key=lambda value: abs(item["table_ps"] - value))


def slowest_arcs(names):
    """The names of the items that belong to the arc without `when` of a pin with side states:
    CELL/CORNER/KIND/ARC/... whose ARC has no @ while an item CELL/CORNER/KIND/ARC@STATE/... exists."""
    split = {name: name.split("/") for name in names}
    with_when = {(*parts[:3], parts[3].split("@", 1)[0]) for parts in split.values()
                 if len(parts) >= 4 and "@" in parts[3]}
    return {name for name, parts in split.items() if len(parts) >= 4 and tuple(parts[:4]) in with_when}


def read_arcs(path, report):
    """A Row for each cell and corner named in the arcs check, in the order signoff lists them."""
    rows = {}
    slowest = slowest_arcs([item.get("name", "") for item in report["checks"]["arcs"]["items"]])
    for item in report["checks"]["arcs"]["items"]:
        name = item["name"]
        parts = name.split("/")
        if len(parts) < 3 or not all(parts[:2]):
            raise InputError(path, line_of(path, f'"{name}"'), f"arcs item {name} is not named CELL/CORNER/...")
        row = rows.setdefault((parts[0], parts[1]), Row(parts[0], parts[1]))
        row.failed += item.get("status") == "fail"
        if not item.get("gate"):
            continue

        spice = item.get("ngspice_ps")
        if not is_number(item.get("table_ps")):
            raise InputError(path, line_of(path, f'"{name}"'), f"arcs item {name} has no numeric table_ps")
        if not isinstance(spice, list) or not spice or not all(is_number(value) for value in spice):
            raise InputError(path, line_of(path, f'"{name}"'), f"arcs item {name} has no ngspice_ps list of numbers")
        row.arcs.append(Arc(name, item["table_ps"], ngspice_value(item, name in slowest)))
    if not rows:
        raise InputError(path, None, "the arcs check names no cells")
    return list(rows.values())


def reference_corners(report):
    return list(dict.fromkeys(item["name"].split("/")[0] for item in report["checks"]["reference"]["items"]))


# kit comparison

def read_reference(path):
    """{cell: [(own_ps, kit_ps)]} from one corner's reference CSV."""
    path = Path(path)
    try:
        handle = open(path, newline="")
    except OSError as error:
        raise InputError(path, None, f"cannot read the kit comparison ({error.strerror})") from None
    entries = {}
    with handle:
        reader = csv.reader(handle)
        if next(reader, None) != HEADER:
            raise InputError(path, 1, f"the header must be {','.join(HEADER)}")
        for fields in reader:
            if not fields:
                continue
            if len(fields) != len(HEADER):
                raise InputError(path, reader.line_num, f"{len(fields)} fields where {len(HEADER)} are expected")
            row = dict(zip(HEADER, fields))
            values = []
            for column in ("own_ps", "kit_ps"):
                try:
                    values.append(float(row[column]))
                except ValueError:
                    raise InputError(path, reader.line_num, f"{column} {row[column]!r} is not a number") from None
            own, kit = values
            if not (math.isfinite(own) and math.isfinite(kit) and kit > 0):
                raise InputError(path, reader.line_num, "own_ps and kit_ps must be finite and kit_ps positive")
            entries.setdefault(row["cell"], []).append((own, kit))
    return entries


def kit_tables(models, corners):
    return {corner: read_reference(Path(models) / f"reference.{corner}.csv") for corner in corners}


# input pins

@dataclass
class PinRow:
    cell: str
    corner: str
    pin: str = None           # None where our Liberty lacks the cell
    own: float = None         # farad
    rise: float = None
    fall: float = None


def library_cells(path):
    """The [library] cells of a signoff file or of the first file it includes that gives them; None without."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise InputError(path, None, f"cannot read the signoff file ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        found = re.search(r"at line (\d+)", str(error))
        raise InputError(path, int(found.group(1)) if found else None, f"not valid TOML: {error}") from None
    if "library" in data:
        cells = data["library"].get("cells") if isinstance(data["library"], dict) else None
        if not cells or not isinstance(cells, list) or not all(isinstance(cell, str) for cell in cells):
            raise InputError(path, line_of(path, "cells ="), "[library] cells must be a list of cell names")
        return cells

    # signoff names its includes from the repository root
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        name = Path(name)
        cells = library_cells(name if name.is_absolute() else configuration.ROOT / name)
        if cells:
            return cells
    return None


def driver_cells(path):
    cells = library_cells(path)
    if not cells:
        raise InputError(path, None, "neither the file nor its includes give [library] cells")
    return cells


def kit_inputs(path, cells):
    """{cell: (line, {pin: (rise, fall)})} of the inputs in the kit's Liberty, in farads, for the cells named."""
    library = read_library(path)
    found = {}
    for name in cells:
        if name not in library.cells:
            continue
        cell = library.cells[name]
        pins = {}
        for pin in cell.pins.values():
            if pin.direction != "input":
                continue
            values = (pin.rise_capacitance, pin.fall_capacitance)
            for attribute, value in zip(("rise_capacitance", "fall_capacitance"), values):
                if value is None or not value > 0:
                    raise InputError(library.path, pin.line, f"pin {pin.name} of {name} gives no positive {attribute}")
            pins[pin.name] = values
        found[name] = (cell.line, pins)
    return found


def pin_rows(cells, corners, own_folder, kit_folder=None):
    """A PinRow for every input of every cell at the corners, ours against the kit's."""
    rows = []
    for corner in corners:
        kit_path = Path(kit_folder) / corner.liberty if kit_folder else kit_liberty(corner)
        ours = read_library(Path(own_folder) / f"avtrunc_sg13g2_{corner.name}.lib")
        kit_cells = kit_inputs(kit_path, cells)
        for cell in cells:
            if cell not in ours.cells:
                rows.append(PinRow(cell, corner.name))
                continue
            if cell not in kit_cells:
                raise InputError(kit_path, None, f"no cell named {cell}")
            line, kit_pins = kit_cells[cell]
            own_inputs = [pin.name for pin in ours.cell(cell).pins.values() if pin.direction == "input"]
            for pin in own_inputs:
                if pin not in kit_pins:
                    raise InputError(kit_path, line, f"cell {cell} has no input pin {pin}")

            # kit pin order, and pin_capacitance stops at our file when it lacks a kit input
            for pin, (rise, fall) in kit_pins.items():
                rows.append(PinRow(cell, corner.name, pin, ours.pin_capacitance(cell, pin), rise, fall))

    order = [corner.name for corner in corners]
    return sorted(rows, key=lambda row: (cells.index(row.cell), order.index(row.corner)))


def pin_lines(rows):
    lines = ["| cell | corner | pin | ours (fF) | kit rise (fF) | kit fall (fF) | ours / kit rise | ours / kit fall |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        if row.pin is None:
            lines.append(f"| {row.cell} | {row.corner} | | not in our Liberty at this corner | | | | |")
            continue
        values = [f"{value / 1e-15:#.3g}" for value in (row.own, row.rise, row.fall)]
        ratios = [f"{row.own / value:#.3g}" for value in (row.rise, row.fall)]
        lines.append(f"| {row.cell} | {row.corner} | {row.pin} | " + " | ".join(values + ratios) + " |")
    return lines


# report

def figure_of(report, corner):
    figures = report.get("figures")
    value = figures.get(f"kit_median_error_{corner}_plain_pct") if isinstance(figures, dict) else None
    return value if is_number(value) else None


def table_lines(rows, kit):
    lines = ["| cell | corner | kit median error | worst arc error | ratio | worst arc | failed items |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        if row.corner not in kit:
            median = "no kit table"
        elif row.cell not in kit[row.corner]:
            median = "not in the kit table"
        else:
            median = f"{median_error(kit[row.corner][row.cell]):.2f} %"
        top = worst(row.arcs)
        if top:
            arc = top.name.split("/", 2)[2]
            error = abs(top.table_ps - top.ngspice_ps)
            cells = [f"{error:.3g} ps ({top.error_pct:.2f} %)", f"{top.ratio:.2f}", arc]
        else:
            cells = ["none", "", ""]
        lines.append(f"| {row.cell} | {row.corner} | {median} | " + " | ".join(cells) + f" | {row.failed} |")
    return lines


def render(report, rows, kit, run, source, pins):
    corners = list(dict.fromkeys(row.corner for row in rows))
    lines = [
        f"<!-- generated by `avtrunc liberty-report` for {run}; do not edit -->",
        "# Driver Liberty",
        "",
        f"Signoff {report.get('version', '(no version)')} gave the verdict {report.get('verdict', 'none')} "
        f"in `{source}`.",
        "",
        "The kit median error is the median of |own - kit| / kit over the table entries of the cell that",
        "signoff compared with the kit's Liberty. The worst arc is the delay or slew item of the arcs check",
        "whose error |table - ngspice| is the largest share of its allowance, "
        f"{ALLOWANCE_PCT:g} % or {ALLOWANCE_PS:g} ps, whichever is larger.",
        "Its ratio passes at 1 or less. For the arc without `when` of a pin with side states, signoff",
        "gives the least and the greatest over the states, and the table is judged against the greatest,",
        "the slowest state. Where signoff's runs of one item differ otherwise, the run furthest from the",
        "table is taken, so a ratio over 1 can stand beside an item that signoff passes. The failed items",
        "are signoff's own, counted over the whole arcs check, so leakage, capacitance and energy are",
        "included.",
        "",
        *table_lines(sorted(rows, key=lambda row: (row.cell, corners.index(row.corner))), kit),
        "",
        "## Median kit error of each corner",
        "",
    ]
    for corner in corners:
        figure = figure_of(report, corner)
        if figure is None:
            lines.append(f"- {corner}: signoff gives no figure.")
        else:
            lines.append(f"- {corner}: {figure:.4f} % (kit_median_error_{corner}_plain_pct)")
    lines += [
        "",
        "## Input pin capacitance",
        "",
        "Each input pin of the driver cells is compared with the kit's Liberty at the corners the kit",
        "ships one for. Our capacitance is charge over swing in ngspice, the mean of the rising and falling",
        "edges, taken as the largest over the side states that let the pin switch the output. It is divided",
        "by the kit's rise_capacitance and by its fall_capacitance in turn. The ratios are for comparison",
        "only, and no limit is placed on them.",
        "",
        *pin_lines(pins),
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    from ..cli import Parser
    parser = Parser(prog="avtrunc liberty-report", description="write the driver Liberty report from signoff's output")
    parser.add_argument("--signoff-report", default="build/signoff/drivers/report.json")
    parser.add_argument("--models", default=None,
                        help="folder of the reference.CORNER.csv files (default: models beside the signoff report)")
    parser.add_argument("--out", default="reports/liberty.md")
    parser.add_argument("--run", required=True, help="words naming the run that made the signoff report")
    parser.add_argument("--drivers", default="signoff/drivers.toml",
                        help="signoff file whose [library] cells are compared")
    parser.add_argument("--liberty", default="liberty", help="folder of our avtrunc_sg13g2_CORNER.lib files")
    parser.add_argument("--kit-liberty", default=None,
                        help="folder of the kit's Liberty files (default: the kit's own folder)")
    args = parser.parse_args(argv)

    source = Path(args.signoff_report)
    report = read_report(source)
    rows = read_arcs(source, report)
    kit = kit_tables(args.models or source.parent / "models", reference_corners(report))
    corners = [corner for corner in configuration.load().corners if corner.kit_tables and corner.liberty]
    pins = pin_rows(driver_cells(args.drivers), corners, args.liberty, args.kit_liberty)
    text = render(report, rows, kit, args.run, source, pins)

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"wrote {out}")
    return 0
