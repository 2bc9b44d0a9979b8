"""What the characteriser knows of a cell: ports, function, area and its arcs with their side states."""

import dataclasses
import itertools
import re
from dataclasses import dataclass
from pathlib import Path

from .. import config as configuration
from .. import kit, liberty
from ..errors import InputError
from ..liberty.verilog import first_difference, truth_table

LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}


@dataclass(frozen=True)
class Arc:
    """One input pin to the output, with every other input held at a level that lets it switch."""

    cell: str
    pin: str
    output: str
    side: tuple               # ((pin, level), ...) in port order
    sense: str                # negative_unate or positive_unate under this side state
    shared: bool = False      # the pin switches the output in more than one side state

    @property
    def grid_when(self):
        """The when of the arc's grid: the side states of one pin share a grid, named by an empty
        when; a pin with one side state keeps its grid under that state."""
        return "" if self.shared else self.when

    @property
    def inverting(self):
        return self.sense == "negative_unate"

    @property
    def levels(self):
        return dict(self.side)

    @property
    def when(self):
        """The side state as a Liberty condition; empty for an arc with no side inputs."""
        return "&".join(name if level else f"!{name}" for name, level in self.side)

    @property
    def label(self):
        state = " ".join(f"{name}={level}" for name, level in self.side)
        return f"{self.cell} {self.pin}->{self.output}" + (f" ({state})" if state else "")


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple              # subcircuit port order of the netlist copy
    inputs: tuple
    output: str
    function: object          # liberty.Function of the output
    area: float               # square microns
    netlist: Path
    kit_netlist: bool         # the copy still equals the kit's subcircuit

    def arcs(self):
        """Every input's arcs, one for each side state in which the output follows it."""
        found = []
        for pin in self.inputs:
            others = [name for name in self.inputs if name != pin]
            for levels in itertools.product((0, 1), repeat=len(others)):
                side = tuple(zip(others, levels))
                sense = switching_sense(self, pin, dict(side))
                if sense:
                    found.append(Arc(self.name, pin, self.output, side, sense))
        counts = {pin: sum(arc.pin == pin for arc in found) for pin in self.inputs}
        return [dataclasses.replace(arc, shared=counts[arc.pin] > 1) for arc in found]

    def states(self, pin):
        """The arcs of one input, one for each side state in which the output follows it."""
        return [arc for arc in self.arcs() if arc.pin == pin]

    def arc(self, pin, side):
        """The arc of pin under the given side levels, which must let the output switch."""
        if pin not in self.inputs:
            raise InputError(self.netlist, None, f"{self.name} has no input {pin}")
        others = [name for name in self.inputs if name != pin]
        if sorted(side) != sorted(others):
            raise InputError(self.netlist, None, f"{self.name} pin {pin}: side levels are given for "
                                                 f"{', '.join(sorted(side)) or 'no pin'}, the side inputs are "
                                                 f"{', '.join(others) or 'none'}")
        sense = switching_sense(self, pin, side)
        if not sense:
            state = " ".join(f"{name}={level}" for name, level in side.items())
            raise InputError(self.netlist, None, f"{self.name} pin {pin} cannot switch output {self.output} "
                                                 f"with {state} (function \"{self.function.text}\")")
        return Arc(self.name, pin, self.output, tuple((name, side[name]) for name in others), sense,
                   len(self.states(pin)) > 1)


def switching_sense(cell, pin, side):
    for name, level in side.items():
        if type(level) is not int or level not in (0, 1):
            raise InputError(cell.netlist, None, f"{cell.name}: side input {name} is held at {level!r}, not 0 or 1")
    low = cell.function.evaluate({**side, pin: 0})
    high = cell.function.evaluate({**side, pin: 1})
    if low == high:
        return None
    return "positive_unate" if high > low else "negative_unate"


def cell_area(name, lef=None):
    """Width times height of the cell's LEF macro, in square microns."""
    path = Path(lef) if lef else kit.kit_file(LEF)
    inside = False
    for number, text in enumerate(kit.read_lines(path), 1):
        words = text.split()
        if words[:2] == ["MACRO", name]:
            inside = True
        elif inside and words[:1] == ["END"] and words[1:2] == [name]:
            break
        elif inside and words[:1] == ["SIZE"]:
            match = re.fullmatch(r"SIZE\s+([0-9.eE+-]+)\s+BY\s+([0-9.eE+-]+)\s*;", text.strip())
            try:
                width, height = float(match.group(1)), float(match.group(2))
            except (AttributeError, ValueError):
                raise InputError(path, number, f"SIZE of {name} cannot be read: {text.strip()}") from None
            if not (width > 0 and height > 0):
                raise InputError(path, number, f"SIZE of {name} is not positive: {text.strip()}")
            return width * height
    if inside:
        raise InputError(path, None, f"macro {name} has no SIZE")
    raise InputError(path, None, f"no macro named {name}")


def netlist_ports(path, name):
    """Port names of the subcircuit in a netlist file."""
    lines = kit.read_lines(path)
    for number, text in enumerate(lines):
        words = text.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            ports = words[2:]
            for more in lines[number + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return tuple(word for word in ports if "=" not in word)
    raise InputError(path, None, f"no subcircuit named {name}")


def cell_copy(name, folder="build/cells"):
    """The cell's netlist in folder, copied from the kit where it is missing, and whether it is unchanged."""
    kit_text = f"* {name} from the kit's sg13g2_stdcell.spice\n" + kit.cell_subckt(name)
    folder = Path(folder)
    if not folder.is_absolute():
        folder = configuration.ROOT / folder
    path = folder / f"{name}.sp"
    if not path.is_file():
        kit.copy_cells([name], folder)
    return path, path.read_text() == kit_text


def load_cell(name, folder="build/cells", library=None, lef=None, verilog=None):
    """A combinational cell with one output, its function taken from the kit's typical Liberty and
    checked against the kit's Verilog model."""
    netlist, unchanged = cell_copy(name, folder)
    library = library or liberty.read_library(kit.kit_file(kit.TYPICAL_LIBERTY))
    if name not in library.cells:
        raise InputError(library.path, None, f"the kit's Liberty has no cell {name}")
    found = library.cells[name]
    if found.sequential:
        raise InputError(library.path, found.line, f"{name} is sequential; the characteriser takes combinational cells")
    outputs = [pin for pin in found.pins.values() if pin.direction == "output"]
    if len(outputs) != 1:
        raise InputError(library.path, found.line, f"{name} has {len(outputs)} outputs; the characteriser takes one")
    output = outputs[0]
    function = library.function(name, output.name)
    if function is None:
        raise InputError(library.path, output.line, f"cell {name} pin {output.name} has no function")

    ports = netlist_ports(netlist, name)
    inputs = tuple(port for port in ports if port in found.pins and found.pins[port].direction == "input")
    for port in ports:
        if port not in SUPPLIES and port != output.name and port not in inputs:
            raise InputError(netlist, None, f"{name}: port {port} is neither a supply nor a pin of the kit's Liberty")
    missing = [pin.name for pin in found.pins.values() if pin.name not in ports]
    if missing or output.name not in ports:
        raise InputError(netlist, None, f"{name}: the netlist has no port {', '.join(missing or [output.name])}")
    unknown = [pin for pin in function.names if pin not in inputs]
    if unknown:
        raise InputError(library.path, output.line, f"{name} function \"{function.text}\" names "
                                                    f"{', '.join(unknown)}, which are no inputs")

    # the kit's Verilog model is its other logic view, and the two must agree
    table = truth_table(name, output.name, verilog)
    if sorted(table.inputs) != sorted(inputs):
        raise InputError(table.path, table.line, f"{name}: the Verilog inputs {', '.join(table.inputs)} differ from "
                                                 f"the netlist's {', '.join(inputs)}")
    differs = first_difference(function, table)
    if differs is not None:
        state = " ".join(f"{pin}={level}" for pin, level in differs.items())
        raise InputError(library.path, output.lines.get("function", output.line),
                         f"{name} function \"{function.text}\" differs from the kit's Verilog model at {state}")
    return Cell(name, ports, inputs, output.name, function, cell_area(name, lef), netlist, unchanged)
