"""Holding resistance of any kit cell's output, each held state from the cell's own Liberty function."""

import itertools
import math
import os
import shutil
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy

from .. import kit
from ..errors import InputError, SimulationError
from ..spice import engine

TEMPLATE = Path(__file__).resolve().parent.parent / "spice" / "decks" / "hold_cell.sp"

STATES = ("held_low", "held_high")

# the held output may sit this fraction of the supply away from its rail
LEVEL_MARGIN = 0.01

IMPEDANCE = "output_impedance_at_v(out)"
LEVEL = "v(out)"

RUNS = (engine.Run([], "tf v(out) itest", [IMPEDANCE]), engine.Run([], "op", [LEVEL]))


@dataclass(frozen=True)
class Hold:
    cell: str
    pin: str
    state: str                # held_low or held_high
    ohms: float
    inputs: dict              # input pin -> 0 or 1 as applied


class Counted(dict):
    """A dict of results with the runs simulated and the runs answered from the cache."""

    def __init__(self, *args, **kwargs):
        super().__init__(*args, **kwargs)
        self.simulated = 0
        self.cached = 0


class Holds(Counted):
    """{(cell, pin): [Hold, ...]}"""


@dataclass(frozen=True)
class _Deck:
    cell: str
    pin: str
    state: str                # None where the operating point picks it
    inputs: dict
    text: str


def lower_hold(holds):
    """The hold with the lower resistance; of equal ones, the first."""
    holds = list(holds)
    if not holds:
        raise ValueError("no holds to choose from")
    lowest = holds[0]
    for hold in holds[1:]:
        if hold.ohms < lowest.ohms:
            lowest = hold
    return lowest


# held states

def _supply(port):
    return {"VDD": "vdd", "VSS": "vss"}.get(port.upper())


def _check_output(library, cell, pin):
    """Refuses a pin that is no output or has no function that parses, before the kit is read."""
    found = library.pin(cell, pin)
    if found.direction != "output":
        raise InputError(library.path, found.line, f"pin {pin} of cell {cell} is not an output")
    attribute = "function"
    if found.function is None and found.state_function is not None and library.cell(cell).sequential:
        attribute = "state_function"
    if library.function(cell, pin, attribute) is None:
        raise InputError(library.path, found.line, f"output {pin} of {cell} has no function")
    # parsed for its errors alone
    library.function(cell, pin, "three_state")


def cell_pins(library, cell):
    """The cell's kit ports, and its input and output pins in kit port order."""
    found = library.cell(cell)
    ports = kit.cell_ports(cell)
    inputs, outputs = [], []
    for port in ports:
        if _supply(port):
            continue
        if port not in found.pins:
            raise InputError(library.path, found.line, f"kit port {port} of {cell} is not a pin of its Liberty cell")
        direction = found.pins[port].direction
        if direction == "input":
            inputs.append(port)
        elif direction in ("output", "inout"):
            outputs.append(port)
        else:
            raise InputError(library.path, found.pins[port].line,
                             f"kit port {port} of {cell} is an {direction} pin in its Liberty cell")
    missing = [name for name, entry in found.pins.items() if entry.direction == "input" and name not in ports]
    if missing:
        raise InputError(library.path, found.line,
                         f"input {', '.join(missing)} of {cell} is not a port of its kit subcircuit")
    return ports, inputs, outputs


def _inputs(library, cell, pin):
    """The cell's input pins in kit port order, and the node of every port with the inputs left blank."""
    ports, inputs, outputs = cell_pins(library, cell)
    if pin not in ports:
        raise InputError(library.path, library.pin(cell, pin).line,
                         f"pin {pin} of {cell} is not a port of its kit subcircuit")
    nodes = {}
    for number, port in enumerate(ports):
        if _supply(port):
            nodes[port] = _supply(port)
        elif port == pin:
            nodes[port] = "out"
        elif port in outputs:
            # other outputs float on nodes of their own
            nodes[port] = f"open{number}"
    return ports, inputs, nodes


def held_states(library, cell, pin, inputs):
    """{state: input vector} of a combinational output, the first vector in binary counting order for each.

    The first input is the most significant digit. Where the pin has a three_state function,
    only vectors that drive the output count.
    """
    found = library.pin(cell, pin)
    function = library.function(cell, pin)
    if function is None:
        raise InputError(library.path, found.line, f"output {pin} of {cell} has no function")
    enable = library.function(cell, pin, "three_state")
    for attribute, named in (("function", function), ("three_state", enable)):
        strangers = [name for name in (named.names if named else ()) if name not in inputs]
        if strangers:
            raise InputError(library.path, found.lines.get(attribute, found.line),
                             f"cell {cell} pin {pin} {attribute} \"{named.text}\" names {', '.join(strangers)}, "
                             f"which is no input")

    vectors = {}
    for levels in itertools.product((0, 1), repeat=len(inputs)):
        vector = dict(zip(inputs, levels))
        if enable is not None and enable.evaluate(vector):
            continue
        vectors.setdefault(STATES[function.evaluate(vector)], vector)
    if not vectors:
        raise InputError(library.path, found.line, f"output {pin} of {cell} is never driven")
    return {state: vectors[state] for state in STATES if state in vectors}


# decks

def _write(path, text):
    """Writes text where the file differs, through a temporary file so a reader never sees half of it."""
    if path.is_file() and path.read_text() == text:
        return path
    temporary = path.with_name(f"{path.name}.{os.getpid()}.tmp")
    temporary.write_text(text)
    temporary.replace(path)
    return path


def _deck(cell, pin, state, vector, ports, nodes, header, netlist, vdd):
    connected = [nodes[port] if port in nodes else ("vdd" if vector[port] else "vss") for port in ports]
    applied = " ".join(f"{name}={level}" for name, level in vector.items())
    text = TEMPLATE.read_text().format(
        cell=cell, pin=pin, state=state or "in its operating-point state",
        inputs=f"inputs {applied}" if vector else "no inputs",
        header=header, netlist=netlist, vdd=f"{vdd:.6g}",
        cell_line=f"Xhold {' '.join(connected)} {cell}")
    return _Deck(cell, pin, state, vector, text)


def _held(library, cell, pin):
    """Kit ports, fixed nodes and {state: input vector} of one output; state None for a sequential cell."""
    _check_output(library, cell, pin)
    ports, inputs, nodes = _inputs(library, cell, pin)
    if library.cell(cell).sequential:
        return ports, nodes, {None: {name: 0 for name in inputs}}
    return ports, nodes, held_states(library, cell, pin, inputs)


# results

def single_value(result, name, where):
    if name not in result.vectors:
        raise SimulationError(f"{where}: ngspice gave no vector {name}")
    values = numpy.asarray(result.vectors[name], dtype=float).ravel()
    if values.size != 1 or not math.isfinite(values[0]):
        raise SimulationError(f"{where}: {name} is not one finite value ({values.tolist()})")
    return float(values[0])


def answered(answers, where):
    """The tf and op results of one holding deck, each run present and ok."""
    if len(answers) != len(RUNS):
        raise SimulationError(f"{where}: {len(answers)} results for {len(RUNS)} runs")
    for result in answers:
        if not result.ok:
            raise SimulationError(f"{where}: the run failed: {result.error}")
    return answers


def resistance(impedance, where):
    """The output impedance that tf gave, one positive value."""
    ohms = single_value(impedance, IMPEDANCE, where)
    if not ohms > 0:
        raise SimulationError(f"{where}: {IMPEDANCE} is {ohms:.6g} ohm, not positive")
    return ohms


def _hold(deck, answers, corner):
    label = deck.state or "at its operating point"
    where = f"holding resistance of {deck.cell} pin {deck.pin} {label} at {corner.name}"
    impedance, level = answered(answers, where)

    output = single_value(level, LEVEL, where)
    margin = LEVEL_MARGIN * corner.vdd
    if deck.state is None:
        # A sequential cell's state is whatever its operating point settles into.
        near = [state for state, rail in zip(STATES, (0.0, corner.vdd)) if abs(output - rail) <= margin]
        if not near:
            raise SimulationError(f"{where}: the output sits at {output:.6g} V, at neither rail of "
                                  f"{corner.vdd:.6g} V")
        state = near[0]
    else:
        state = deck.state
        rail = corner.vdd if state == "held_high" else 0.0
        if not abs(output - rail) <= margin:
            raise SimulationError(f"{where}: the output sits at {output:.6g} V, not at its rail {rail:.6g} V")

    return Hold(deck.cell, deck.pin, state, resistance(impedance, where), dict(deck.inputs))


def measure_holds(requests, corner, library, root="build", seed=1, jobs=None):
    """{(cell, output pin): [Hold, ...]} at the corner, one Hold for each state the output can be held in.

    library gives the cell functions. Decks and their kit files go to ROOT/holding/CORNER and the
    results to the engine's cache in ROOT/cache.
    """
    requests = list(dict.fromkeys((cell, pin) for cell, pin in requests))
    if not (math.isfinite(corner.vdd) and corner.vdd > 0):
        raise SimulationError(f"holding resistance at {corner.name}: supply {corner.vdd} V is not positive")
    plans = [(cell, pin, *_held(library, cell, pin)) for cell, pin in requests]

    # kit files and decks
    root = Path(root).resolve()
    folder = root / "holding" / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    header = _write(folder / f"models_seed{int(seed)}.lib", kit.model_header(corner, seed))
    decks = []
    for cell, pin, ports, nodes, states in plans:
        netlist = _write(folder / f"{cell}.sp",
                         f"* {cell} from the kit's sg13g2_stdcell.spice\n" + kit.cell_subckt(cell))
        for state, vector in states.items():
            decks.append(_deck(cell, pin, state, vector, ports, nodes, header, netlist, corner.vdd))

    runs = Path(tempfile.mkdtemp(prefix="run-", dir=folder))
    try:
        results = engine.run_tasks([engine.Task(deck.text, list(RUNS)) for deck in decks], jobs=jobs, root=root,
                                   spiceinit=kit.kit_root() / kit.SPICEINIT, env=kit.environment(), runs=runs)
    finally:
        shutil.rmtree(runs, ignore_errors=True)
    if len(results) != len(decks):
        raise SimulationError(f"holding resistance at {corner.name}: {len(results)} results for {len(decks)} decks")

    holds = Holds({request: [] for request in requests})
    for deck, answers in zip(decks, results):
        holds[deck.cell, deck.pin].append(_hold(deck, answers, corner))
        for result in answers:
            if result.cached:
                holds.cached += 1
            else:
                holds.simulated += 1
    return holds
