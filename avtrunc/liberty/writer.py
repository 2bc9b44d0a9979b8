"""Liberty text of characterised cells, in the units and thresholds of the kit's own header."""

import re

from .. import kit
from ..characterize.slowest import Slowest
from ..errors import InputError
from .reader import PREFIX, _liberty_header_lines

# copied from the kit's header as written there
HEADER_ATTRIBUTES = (
    "time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit",
    "capacitive_load_unit",
    "input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_derate_from_library",
)


def kit_header(path=None):
    """{attribute: (text, line)} of the header attributes we copy, each one required."""
    path = path or kit.kit_file(kit.TYPICAL_LIBERTY)
    found = {}
    for number, text, depth in _liberty_header_lines(path):
        match = re.match(r"\s*([a-z_]+)\s*([:(].*)$", text)
        if depth == 1 and match and match.group(1) in HEADER_ATTRIBUTES and match.group(1) not in found:
            found[match.group(1)] = (match.group(2).strip(), number)
    missing = [name for name in HEADER_ATTRIBUTES if name not in found]
    if missing:
        raise InputError(path, None, f"the library header has no {', '.join(missing)}")
    return path, found


def power_unit(path, header):
    """Watts of one leakage_power_unit."""
    text, line = header["leakage_power_unit"]
    match = re.fullmatch(r":\s*\"?\s*([0-9.eE+-]+)\s*([a-zA-Z]?)W\s*\"?\s*;?", text)
    if not match or match.group(2) not in PREFIX:
        raise InputError(path, line, f"leakage_power_unit cannot be read: {text}")
    return float(match.group(1)) * PREFIX[match.group(2)]


def _list(values, scale):
    return ", ".join(f"{value / scale:.6g}" for value in values)


def _table(indent, kind, template, slews, loads, rows, units):
    time, capacitance, scale = units
    pad = " " * indent
    lines = [f"{pad}{kind} ({template}) {{",
             f"{pad}  index_1 (\"{_list(slews, time)}\");",
             f"{pad}  index_2 (\"{_list(loads, capacitance)}\");",
             f"{pad}  values ( \\"]
    for number, row in enumerate(rows):
        end = ", \\" if number < len(rows) - 1 else " \\"
        lines.append(f"{pad}    \"{_list(row, scale)}\"{end}")
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def template(kind, cell, number):
    """Name of the delay or energy template of a cell's arc; cut.py finds the cell from it."""
    return f"{kind}_{cell}_{number}"


class Writer:
    """One library file: a header for the corner, then each cell's tables."""

    def __init__(self, name, corner, comment, header, units):
        self.name = name
        self.corner = corner
        self.comment = comment
        self.path, self.header = header
        self.time, self.capacitance, self.voltage = units
        self.power = power_unit(self.path, self.header)
        self.energy = self.capacitance * self.voltage ** 2

    def templates(self, cells):
        """One delay and one energy template a pin of each cell: the side states of a pin share its grid."""
        lines = []
        for tables in cells:
            for number, entry in enumerate(pin_entries(tables)):
                # Liberty names the slew axis of a power template input_transition_time, as the kit does.
                for kind, prefix, slew in (("lu_table_template", "delay", "input_net_transition"),
                                           ("power_lut_template", "energy", "input_transition_time")):
                    lines += [f"  {kind} ({template(prefix, tables.cell.name, number)}) {{",
                              f"    variable_1 : {slew};",
                              "    variable_2 : total_output_net_capacitance;",
                              f"    index_1 (\"{_list(entry.slews, self.time)}\");",
                              f"    index_2 (\"{_list(entry.loads, self.capacitance)}\");",
                              "  }"]
        return lines

    def text(self, cells, generated):
        corner = self.corner
        lines = [f"/* {generated} */", f"library ({self.name}) {{",
                 f"  comment : \"{self.comment}\";",
                 "  delay_model : table_lookup;"]
        for attribute in HEADER_ATTRIBUTES:
            text, _ = self.header[attribute]
            lines.append(f"  {attribute} {text.rstrip(';').rstrip()};")
        lines += [f"  nom_process : 1;",
                  f"  nom_temperature : {corner.temp:g};",
                  f"  nom_voltage : {corner.vdd:g};",
                  f"  voltage_map (VDD, {corner.vdd:g});",
                  "  voltage_map (VSS, 0);",
                  f"  operating_conditions ({corner.name}) {{",
                  "    process : 1;",
                  f"    temperature : {corner.temp:g};",
                  f"    voltage : {corner.vdd:g};",
                  "  }",
                  f"  default_operating_conditions : {corner.name};"]
        lines += self.templates(cells)
        for tables in cells:
            lines += self.cell(tables)
        lines.append("}")
        return "\n".join(lines) + "\n"

    def cell(self, tables):
        cell = tables.cell
        name = cell.name
        leakage = [(vector, watts) for vector, watts in sorted(tables.leakage.items())]
        mean = sum(watts for _, watts in leakage) / len(leakage)
        netlist = "the kit's netlist" if cell.kit_netlist else f"a changed copy ({cell.netlist.name}) of the kit's netlist"
        lines = [f"  cell ({name}) {{",
                 f"    /* characterised from {netlist} */",
                 f"    area : {cell.area:.6g};",
                 f"    cell_leakage_power : {mean / self.power:.6g};",
                 "    pg_pin (VDD) {", "      voltage_name : VDD;", "      pg_type : primary_power;", "    }",
                 "    pg_pin (VSS) {", "      voltage_name : VSS;", "      pg_type : primary_ground;", "    }"]
        for vector, watts in leakage:
            when = "&".join(pin if level else f"!{pin}" for pin, level in zip(cell.inputs, vector))
            lines += ["    leakage_power () {", f"      when : \"{when}\";", f"      value : {watts / self.power:.6g};",
                      "      related_pg_pin : VDD;", "    }"]
        for pin in cell.inputs:
            figures = tables.pins[pin]
            lines += [f"    pin ({pin}) {{",
                      "      direction : input;",
                      "      related_power_pin : VDD;",
                      "      related_ground_pin : VSS;",
                      f"      capacitance : {figures.capacitance / self.capacitance:.6g};",
                      f"      rise_capacitance : {figures.rise / self.capacitance:.6g};",
                      f"      fall_capacitance : {figures.fall / self.capacitance:.6g};",
                      f"      max_transition : {min(entry.slews[-1] for entry in tables.arcs if entry.arc.pin == pin) / self.time:.6g};",
                      "    }"]
        lines += [f"    pin ({cell.output}) {{",
                  "      direction : output;",
                  f"      function : \"{cell.function.text}\";",
                  "      related_power_pin : VDD;",
                  "      related_ground_pin : VSS;",
                  f"      max_capacitance : {min(entry.loads[-1] for entry in tables.arcs) / self.capacitance:.6g};"]
        units = (self.time, self.capacitance)
        numbers = {entry.arc.pin: number for number, entry in enumerate(pin_entries(tables))}
        for entry in tables.arcs:
            arc, points, slews, loads = entry.arc, entry.points, entry.slews, entry.loads
            number = numbers[arc.pin]
            rows = {key: [[getattr(getattr(points[slew, load], edge), field) for load in loads] for slew in slews]
                    for key, edge, field in (("cell_rise", "rise", "delay"), ("rise_transition", "rise", "slew"),
                                             ("cell_fall", "fall", "delay"), ("fall_transition", "fall", "slew"),
                                             ("rise_power", "rise", "energy"), ("fall_power", "fall", "energy"))}
            # A side state of a pin that has several carries its when; the arc without when of such a
            # pin is the slowest state, and its energy stands in the states' own internal_power groups.
            conditional = getattr(arc, "shared", False)
            when = [f"        when : \"{arc.when}\";"] if conditional else []
            lines += ["      timing () {", f"        related_pin : \"{arc.pin}\";", *when,
                      f"        timing_sense : {arc.sense};", "        timing_type : combinational;"]
            for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                lines += _table(8, key, template("delay", name, number), slews, loads, rows[key], (*units, self.time))
            lines.append("      }")
            if isinstance(arc, Slowest):
                continue
            lines += ["      internal_power () {", f"        related_pin : \"{arc.pin}\";", *when]
            for key in ("rise_power", "fall_power"):
                lines += _table(8, key, template("energy", name, number), slews, loads, rows[key],
                                (*units, self.energy))
            lines.append("      }")
        lines += ["    }", "  }"]
        return lines


def pin_entries(tables):
    """The first arc table of each input, in the cell's input order; every arc of a pin shares its grid."""
    first = {}
    for entry in tables.arcs:
        held = first.setdefault(entry.arc.pin, entry)
        if (list(held.slews), list(held.loads)) != (list(entry.slews), list(entry.loads)):
            raise ValueError(f"{entry.arc.label}: the arcs of pin {entry.arc.pin} are on different grids")
    return [first[pin] for pin in tables.cell.inputs if pin in first]
