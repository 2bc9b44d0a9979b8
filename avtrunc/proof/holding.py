"""Holding resistance of a quiet aggressor's driver cell, from ngspice's tf at the held point."""

import math

from ..errors import SimulationError
from ..liberty.holding import LEVEL, LEVEL_MARGIN, RUNS, answered, resistance, single_value
from ..spice import engine
from .decks import STATES, TEMPLATES, cell_line, holder_arc, input_level


def holding_deck(cfg, cell, state, header, netlist, vdd):
    arc = holder_arc(cfg, cell)
    rail = "vdd" if input_level(cfg, cell, state) else "vss"
    line = cell_line("hold", arc, {arc.input: rail, arc.output: "out"}, cfg.path)
    return (TEMPLATES / "hold.sp").read_text().format(
        cell=cell, state=state, pin=arc.input, rail=rail, header=header, netlist=netlist,
        vdd=f"{vdd:.6g}", cell_line=line)


def measure_holding(cfg, cell, vdd, header, netlist, simulate, states=STATES):
    """{state: ohm} of the cell's held output at supply vdd."""
    if not states or len(set(states)) != len(states):
        raise ValueError(f"expected distinct holding states, got {tuple(states)!r}")
    if not (math.isfinite(vdd) and vdd > 0):
        raise SimulationError(f"holding resistance of {cell}: supply {vdd} V is not positive")

    runs = list(RUNS)
    tasks = [engine.Task(holding_deck(cfg, cell, state, header, netlist, vdd), runs) for state in states]
    results = list(simulate(tasks))
    if len(results) != len(tasks):
        raise SimulationError(f"holding resistance of {cell} at {vdd:.6g} V: {len(results)} results "
                              f"for {len(tasks)} decks")

    found = {}
    for state, answers in zip(states, results):
        where = f"holding resistance of {cell} {state} at {vdd:.6g} V"
        impedance, level = answered(answers, where)

        # A wrong sense or side input leaves the output off its rail, and that must not pass as a value.
        rail = vdd if state == "held_high" else 0.0
        output = single_value(level, LEVEL, where)
        if not abs(output - rail) <= LEVEL_MARGIN * vdd:
            raise SimulationError(f"{where}: the output sits at {output:.6g} V, not at its rail {rail:.6g} V "
                                  f"(check the arc's sense and side inputs)")

        found[state] = resistance(impedance, where)
    return found
