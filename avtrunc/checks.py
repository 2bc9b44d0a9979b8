"""Checks made on every reduced model before it is played back or written.

dc_leak_ratio is the largest DC current at a held port, with every held port at the supply, over
the current of a 1 GΩ leak at the same supply. unstable_poles counts the poles whose real part is
not below -1e-9·|p|. A model that fails either is not simulated and not written.
"""

import math
from dataclasses import dataclass, field

import numpy

from .errors import SimulationError
from .parasitics.network import port_nodes
from .spice import engine

LEAK_OHMS = 1e9
STABILITY = 1e-9

# the playback ratio of a model that its checks refused; no simulation stands behind it
REFUSED_RATIO = 1000.0


@dataclass(frozen=True)
class ModelCheck:
    model: str
    net: str
    what: str                    # the loads the model was fitted for, or "" where none
    leak_ratio: float
    unstable: int
    fitted: object = field(default=None, compare=False, repr=False)

    @property
    def passes(self):
        return self.leak_ratio <= 1.0 and self.unstable == 0

    def reason(self):
        found = []
        if not self.leak_ratio <= 1.0:
            found.append(f"dc_leak_ratio {self.leak_ratio:.4g}")
        if self.unstable:
            found.append(f"{self.unstable} unstable poles")
        return ", ".join(found)


def unstable_count(poles):
    """Poles p whose real part is not below -STABILITY·|p|; a pole at 0 or a NaN counts."""
    values = numpy.asarray(poles, dtype=complex).ravel()
    stable = values.real < -STABILITY * numpy.abs(values)
    return int(numpy.count_nonzero(~stable))


def leak_ratio(currents, vdd):
    """Largest |current| over the current of a 1 GΩ leak at vdd."""
    values = [float(value) for value in currents]
    if not values:
        raise SimulationError("no port current to judge the DC leak by")
    if not all(math.isfinite(value) for value in values):
        raise SimulationError(f"a DC port current is not a number: {values}")
    if not vdd > 0:
        raise SimulationError(f"supply {vdd} V is not positive")
    return max(abs(value) for value in values) / (vdd / LEAK_OHMS)


def leak_deck(kind, model, name, vdd):
    """An operating point of the written subcircuit alone, its held ports at the supply.

    Ports that the model drives itself (a pi's sinks) are left open.
    """
    nodes = port_nodes(model.ports)
    held = set(kind.held_ports(model))
    lines = [f"* avtrunc DC leak of the {kind.name} model of {model.net}", kind.subckt(model, name).rstrip()]
    sources = []
    for number, (pin, node) in enumerate(zip(model.ports, nodes)):
        if pin in held:
            sources.append(f"vhold{number}")
            lines.append(f"Vhold{number} {node} 0 {vdd:.6g}")
    lines += [f"Xmodel {' '.join(nodes)} {name}", ".end"]
    return "\n".join(lines) + "\n", [f"{source}#branch" for source in sources]


def measure_leaks(kind, models, vdd, simulate):
    """dc_leak_ratio of each model from an ngspice operating point of its subcircuit."""
    tasks, vectors = [], []
    for number, model in enumerate(models):
        deck, names = leak_deck(kind, model, f"leak{number}", vdd)
        tasks.append(engine.Task(deck, [engine.Run([], "op", names)]))
        vectors.append(names)
    ratios = []
    for model, names, runs in zip(models, vectors, simulate(tasks)):
        result = runs[0]
        if not result.ok:
            raise SimulationError(f"DC leak run of the {kind.name} model of {model.net} failed: {result.error}")
        ratios.append(leak_ratio([result.vectors[name][0] for name in names], vdd))
    return ratios


def check_models(kind, models, labels, vdd, simulate):
    """ModelCheck of every model: its DC leak in ngspice and its poles."""
    leaks = measure_leaks(kind, models, vdd, simulate) if models else []
    return [ModelCheck(kind.name, model.net, label, leak, unstable_count(kind.poles(model)), model)
            for model, label, leak in zip(models, labels, leaks)]


def figures(checks):
    """(dc_leak_ratio, unstable_poles) over every check; a bench that checked nothing has none."""
    if not checks:
        raise SimulationError("no model was checked")
    return max(check.leak_ratio for check in checks), sum(check.unstable for check in checks)
