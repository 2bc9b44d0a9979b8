"""Input capacitance of any kit cell pin by charge over swing, for sink loads at corners the kit has no Liberty for."""

import itertools
import math
import shutil
import tempfile
from dataclasses import dataclass, replace
from pathlib import Path

import numpy

from .. import kit
from ..errors import InputError, SimulationError
from ..spice import engine
from ..spice.measure import charge_over_swing
from .function import parse_function
from .holding import Counted, _supply, _write, cell_pins

TEMPLATE = Path(__file__).resolve().parent.parent / "spice" / "decks" / "sink_pin.sp"

# storage group attributes: (trigger, data) of a flop and of a latch
STORAGE = {"ff": ("clocked_on", "next_state"), "latch": ("enable", "data_in")}


@dataclass(frozen=True)
class PinLoad:
    cell: str
    pin: str
    rise: float
    fall: float
    state: str                # the state the pin was measured in, as applied

    @property
    def capacitance(self):
        """The mean of both edges, the figure the driver library writes for one side state."""
        return (self.rise + self.fall) / 2


class PinLoads(Counted):
    """{(cell, pin): PinLoad}"""


@dataclass(frozen=True)
class _Plan:
    cell: str
    pin: str
    ports: list               # kit port order
    levels: dict              # every other input -> 0 or 1, held after the start
    outputs: dict             # output port -> its node
    expected: dict            # output port -> (level at the start, at the turn, at the end), None where unchecked
    state: str
    sequential: bool
    first: object = None      # (input, level while it sets the state) of a sequential cell, or None


# plans

def _ports(library, cell, pin):
    """Kit ports, the cell's inputs in kit order and its outputs in kit order."""
    entry = library.pin(cell, pin)
    if entry.direction != "input":
        raise InputError(library.path, entry.line, f"pin {pin} of cell {cell} is not an input")
    ports, inputs, outputs = cell_pins(library, cell)
    if pin not in inputs:
        raise InputError(library.path, entry.line, f"pin {pin} of {cell} is not a port of its kit subcircuit")
    if not outputs:
        raise InputError(library.path, library.cell(cell).line, f"cell {cell} has no output to check the state by")
    return ports, inputs, outputs


def _output_function(library, cell, port):
    found = library.pin(cell, port)
    attribute = "function" if found.function is not None else "state_function"
    function = library.function(cell, port, attribute)
    if function is None:
        raise InputError(library.path, found.line, f"output {port} of {cell} has no function")
    return function, library.function(cell, port, "three_state")


def _level(function, levels):
    return None if function is None else function.evaluate(levels)


def _counting(names):
    """Every vector over names in binary counting order, the first name the most significant digit."""
    for values in itertools.product((0, 1), repeat=len(names)):
        yield dict(zip(names, values))


def _combinational(library, cell, pin, ports, inputs, outputs):
    """The first side state in which some output follows the pin."""
    functions = {port: _output_function(library, cell, port) for port in outputs}
    others = [name for name in inputs if name != pin]
    for side in _counting(others):
        expected = {}
        for port, (function, enable) in functions.items():
            low, high = {**side, pin: 0}, {**side, pin: 1}
            if _level(enable, low) == 0 or _level(enable, high) == 0:
                expected[port] = None
                continue
            expected[port] = (function.evaluate(low), function.evaluate(high), function.evaluate(low))
        if any(levels and levels[0] != levels[1] for levels in expected.values()):
            state = " ".join(f"{name}={level}" for name, level in side.items()) or "no side inputs"
            return _Plan(cell, pin, ports, side, {}, expected, state, False)
    raise InputError(library.path, library.pin(cell, pin).line, f"no state of {cell} lets {pin} switch an output")


def _storage(library, cell):
    """(kind, trigger, data, clear, preset) of the cell's one flop or latch, as parsed functions."""
    found = library.cell(cell)
    if len(found.storage) != 1 or found.storage[0][0] not in STORAGE:
        kinds = ", ".join(kind for kind, _, _ in found.storage) or "none"
        raise InputError(library.path, found.line, f"cell {cell} has storage {kinds}; the pin load is measured "
                                                   "for one ff or one latch only")
    kind, line, attributes = found.storage[0]
    names = [*found.pins, *found.states]

    def parsed(attribute, needed):
        if attribute not in attributes:
            if needed:
                raise InputError(library.path, line, f"the {kind} of {cell} has no {attribute}")
            return None
        text, at = attributes[attribute]
        return parse_function(text, names, library.path, at, f"cell {cell} {kind} {attribute}")

    trigger, data = (parsed(attribute, True) for attribute in STORAGE[kind])
    return kind, trigger, data, parsed("clear", False), parsed("preset", False)


def _asserting(function, name):
    """The level of a one-pin function's pin that makes it 1."""
    return next(level for level in (0, 1) if function.evaluate({name: level}))


def _sequential(library, cell, pin, ports, inputs, outputs):
    """A known stored state first, then every other input held so that the pin's pulse cannot change it.

    A clear or preset that the pin is not part of sets the state before the pin moves. The pin
    itself pulses once before the measured pulse, so that whatever that pulse could store is
    stored already.
    """
    kind, trigger, data, clear, preset = _storage(library, cell)
    found = library.cell(cell)
    states = list(found.states)
    functions = {port: _output_function(library, cell, port) for port in outputs}

    # the stored state: what the pin's own clear or preset sets, else what a one-pin clear or
    # preset sets from the start, else for a latch what its enable stores from the start
    first, target, data_first = None, 0, False
    own = [value for function, value in ((clear, 0), (preset, 1)) if function is not None and pin in function.names]
    if own:
        target = own[0]
    else:
        for function, value in ((clear, 0), (preset, 1)):
            if function is not None and len(function.names) == 1:
                name = function.names[0]
                first, target = (name, _asserting(function, name)), value
                break
        else:
            if kind == "latch" and len(trigger.names) == 1 and pin not in trigger.names:
                name = trigger.names[0]
                first, data_first = (name, _asserting(trigger, name)), True
            elif pin not in trigger.names:
                raise InputError(library.path, found.line, f"nothing sets the {kind} of {cell} before {pin} moves")

    others = [name for name in inputs if name != pin]
    for side in _counting(others):
        good = not data_first or data.evaluate({**side, pin: 0}) == target
        for level in (0, 1):
            levels = {**side, pin: level}
            for function in (clear, preset):
                if function is not None and pin not in function.names and function.evaluate(levels):
                    good = False
            if pin in trigger.names:
                good = good and data.evaluate(levels) == target
            elif trigger.evaluate(levels):
                good = False
        if good:
            break
    else:
        raise InputError(library.path, found.line, f"no state of {cell} holds its {kind} while {pin} moves")

    stored = {states[0]: target, **({states[1]: 1 - target} if len(states) > 1 else {})}
    expected = {}
    for port, (function, enable) in functions.items():
        by_time = []
        for level in (0, 1, 0):
            levels = {**side, pin: level, **stored}
            by_time.append(None if _level(enable, levels) == 0 else function.evaluate(levels))
        expected[port] = None if None in by_time else tuple(by_time)
    held = " ".join(f"{name}={level}" for name, level in side.items())
    by = f"set by {first[0]}" if first else f"set by {pin}'s first pulse"
    return _Plan(cell, pin, ports, side, {}, expected, f"{states[0]}={target} {by}, {held}".rstrip(", "),
                 True, first)


def plan(library, cell, pin):
    ports, inputs, outputs = _ports(library, cell, pin)
    if library.cell(cell).sequential:
        found = _sequential(library, cell, pin, ports, inputs, outputs)
    else:
        found = _combinational(library, cell, pin, ports, inputs, outputs)
    return replace(found, outputs={port: f"o{number}" for number, port in enumerate(outputs, 1)})


# decks

def _pulses(sequential, vdd):
    """The pin's source: a pulse up and back down, after a first pulse for a sequential cell."""
    measured = [("'start+ramp'", 0), ("'start+2*ramp'", vdd), ("'start+ramp+wnd'", vdd), ("'start+2*ramp+wnd'", 0)]
    before = [("0", 0)]
    if sequential:
        before += [("'wnd'", 0), ("'wnd+ramp'", vdd), ("'1.5*wnd'", vdd), ("'1.5*wnd+ramp'", 0)]
    return " ".join(f"{time} {level:.6g}" for time, level in before + measured)


def deck(plan_, header, netlist, vdd, settings, slew_span):
    nodes, sources = {}, []
    for port in plan_.ports:
        if _supply(port):
            nodes[port] = _supply(port)
        elif port == plan_.pin:
            nodes[port] = "in"
        elif port in plan_.outputs:
            nodes[port] = plan_.outputs[port]
        elif plan_.first and port == plan_.first[0]:
            # asserted from the start, released before the pin's first pulse
            nodes[port] = "first"
            asserted, released = plan_.first[1] * vdd, plan_.levels[port] * vdd
            sources.append(f"Vfirst first 0 PWL(0 {asserted:.6g} 'wnd/2' {asserted:.6g} "
                           f"'wnd/2+ramp' {released:.6g})")
        else:
            nodes[port] = "vdd" if plan_.levels[port] else "vss"
    start = 3 * settings.pin_window if plan_.sequential else 0.0
    text = TEMPLATE.read_text().format(
        cell=plan_.cell, pin=plan_.pin, state=plan_.state, header=header, netlist=netlist,
        slew=f"{settings.pin_slew:.6g}", window=f"{settings.pin_window:.6g}", start=f"{start:.6g}",
        slew_span=f"{slew_span:.6g}", vdd=f"{vdd:.6g}", pulses=_pulses(plan_.sequential, vdd),
        sources="\n".join(sources), cell_line=f"Xsink {' '.join(nodes[port] for port in plan_.ports)} {plan_.cell}")
    return text, start


def run(plan_, start, settings, slew_span):
    ramp = settings.pin_slew / slew_span
    step = settings.pin_window / settings.pin_time_points
    stop = start + 2 * ramp + 2 * settings.pin_window
    vectors = ["time", "vin#branch", *(f"v({node})" for node in plan_.outputs.values())]
    return engine.Run([], f"tran {step:.6g} {stop:.6g} 0 {step:.6g}", vectors)


# results

def _value_at(time, values, when):
    index = numpy.nonzero(time <= when)[0]
    if index.size == 0:
        raise SimulationError(f"no sample at or before {when:.4g} s")
    return float(values[index[-1]])


def measured(plan_, result, start, settings, slew_span, vdd, limit, where):
    """PinLoad of one run, each checked output at its rail at the start, the turn and the end."""
    if not result.ok:
        raise SimulationError(f"{where}: the run failed: {result.error}")
    names = ["time", "vin#branch", *(f"v({plan_.outputs[port]})" for port in plan_.expected)]
    missing = [name for name in names if name not in result.vectors]
    if missing:
        raise SimulationError(f"{where}: the run gave no vector {', '.join(missing)}")
    vectors = {name: numpy.asarray(result.vectors[name], dtype=float) for name in names}
    for name, values in vectors.items():
        if values.ndim != 1 or values.size < 2 or values.size != vectors["time"].size:
            raise SimulationError(f"{where}: vector {name} has {values.size} samples for {vectors['time'].size} times")
        if not numpy.all(numpy.isfinite(values)):
            raise SimulationError(f"{where}: vector {name} holds a value that is not finite")
    time = vectors["time"]
    ramp = settings.pin_slew / slew_span
    turn = start + ramp + settings.pin_window
    moments = (("the start", start), ("the turn", turn), ("the end", time[-1]))
    for port, levels in plan_.expected.items():
        if levels is None:
            continue
        values = vectors[f"v({plan_.outputs[port]})"]
        for (moment, when), level in zip(moments, levels):
            if moment == "the start" and not plan_.sequential:
                continue
            off = abs(_value_at(time, values, when) / vdd - level)
            if not off <= limit:
                raise SimulationError(f"{where}: output {port} sits {off:.3g} of the supply off its rail {level} "
                                      f"at {moment} ({plan_.state})")
    keep = time >= start
    try:
        rise, fall = charge_over_swing(time[keep], vectors["vin#branch"][keep], turn, vdd)
    except ValueError as error:
        raise SimulationError(f"{where}: {error}") from None
    for value, edge in ((rise, "rise"), (fall, "fall")):
        if not (math.isfinite(value) and value > 0):
            raise SimulationError(f"{where}: the {edge} capacitance is {value:.6g} F, not positive")
    return PinLoad(plan_.cell, plan_.pin, rise, fall, plan_.state)


def measure_pins(requests, corner, library, cfg, root="build", jobs=None):
    """{(cell, pin): PinLoad} at the corner. library gives the cell functions and the slew thresholds.

    Decks and their kit files go to ROOT/pins/CORNER and the results to the engine's cache in
    ROOT/cache.
    """
    requests = list(dict.fromkeys(requests))
    if not (math.isfinite(corner.vdd) and corner.vdd > 0):
        raise SimulationError(f"pin capacitance at {corner.name}: supply {corner.vdd} V is not positive")
    header_of = library.header
    slew_span = header_of.slew_upper_rise - header_of.slew_lower_rise
    plans = [plan(library, cell, pin) for cell, pin in requests]

    root = Path(root).resolve()
    folder = root / "pins" / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    header = _write(folder / f"models_seed{int(cfg.seeds.get('ngspice', 1))}.lib",
                    kit.model_header(corner, cfg.seeds.get("ngspice", 1)))
    settings = cfg.receiver
    tasks, starts = [], []
    for found in plans:
        netlist = _write(folder / f"{found.cell}.sp",
                         f"* {found.cell} from the kit's sg13g2_stdcell.spice\n" + kit.cell_subckt(found.cell))
        text, start = deck(found, header, netlist, corner.vdd, settings, slew_span)
        tasks.append(engine.Task(text, [run(found, start, settings, slew_span)]))
        starts.append(start)

    runs = Path(tempfile.mkdtemp(prefix="run-", dir=folder))
    try:
        results = engine.run_tasks(tasks, jobs=jobs, root=root, spiceinit=kit.kit_root() / kit.SPICEINIT,
                                   env=kit.environment(), runs=runs)
    finally:
        shutil.rmtree(runs, ignore_errors=True)
    if len(results) != len(plans):
        raise SimulationError(f"pin capacitance at {corner.name}: {len(results)} results for {len(plans)} decks")

    limit = cfg.proof["settle_pct"] / 100.0
    loads = PinLoads()
    for found, start, answers in zip(plans, starts, results):
        where = f"pin capacitance of {found.cell} pin {found.pin} at {corner.name}"
        if len(answers) != 1:
            raise SimulationError(f"{where}: {len(answers)} results for one run")
        loads[found.cell, found.pin] = measured(found, answers[0], start, settings, slew_span, corner.vdd, limit, where)
        if answers[0].cached:
            loads.cached += 1
        else:
            loads.simulated += 1
    return loads
