"""O'Brien and Savarino pi model of a loaded net, with a transfer to every sink."""

from dataclasses import dataclass

import numpy

from ..errors import net_error
from ..parasitics.network import ReducedNet
from .moments import driver_moments


ROUND_OFF = 1e-12


@dataclass(frozen=True)
class Transfer:
    """H(s) = (1 + a1·s)/(1 + b1·s + b2·s²), with b2 = 0 for a single pole and a1 = 0 for no zero."""

    b1: float
    b2: float
    a1: float = 0.0


@dataclass
class PiModel:
    net: str
    driver: str
    sinks: list
    c_near: float
    r: float
    c_far: float
    sink_loads: dict
    transfers: dict
    elmore: dict
    cell: str = ""
    source: str = ""

    @property
    def ports(self):
        return [self.driver, *self.sinks]

    @property
    def total_capacitance(self):
        return self.c_near + self.c_far

    def to_reduced(self, cell=None):
        return ReducedNet(self.net, self.driver, self.cell if cell is None else cell,
                          self.c_near, self.r, self.c_far, dict(self.elmore))


def choose_transfer(m1, m2, m3=None):
    """The sink's transfer from its moments m1, m2 (and m3).

    Two poles matched to m1 and m2 where they are stable. A sink near the driver on a branch
    (m2 > m1²) rises fast and then slowly with the far wire, which no pair of poles on two moments
    gives, so it takes two poles and a zero matched to m1, m2 and m3 where all three lie in the
    left half plane. Else the Elmore pole.
    """
    b1 = -m1
    b2 = m1 * m1 - m2
    if b1 > 0 and b2 > 0:
        return Transfer(b1, b2)
    if m3 is not None and m2 != m1 * m1:
        c1 = (m1 * m2 - m3) / (m2 - m1 * m1)
        c2 = -c1 * m1 - m2
        a1 = c1 + m1
        if c1 > 0 and c2 > 0 and a1 > 0:
            return Transfer(c1, c2, a1)
    return Transfer(b1, 0.0)


def fit_pi(net, sink_loads, cell=""):
    """The pi of a loaded net. A net joined to quiet aggressors needs their held state, since an
    ideal rail in place of the holding cell can make the victim twice as slow."""
    sink_loads = dict(sink_loads or {})
    stray = set(sink_loads) - set(net.sinks) - set(net.quiet_sinks)
    if stray:
        raise net_error(net, f"sink load given for {' '.join(sorted(stray))}, which is not a sink of the net")
    if net.quiet and net.held is None:
        raise net_error(net, "is coupled to quiet aggressors, and its pi needs their held state and holding resistance")
    loads = {sink: float(sink_loads.get(sink, 0.0)) for sink in net.sinks + net.quiet_sinks}

    # pi from the driver's admittance
    moments = driver_moments(net, loads)
    y1, y2, y3 = moments.admittance
    if not (y2 < 0 and y3 > 0):
        raise net_error(net, f"no valid pi model (y2 = {y2:.6g}, y3 = {y3:.6g})")
    # y1·y3 >= y2², so C_near >= 0; a net whose capacitance sits behind one resistor gives
    # C_near = 0, which comes out a few round-off units below zero
    c_far = y2 * y2 / y3
    c_near = y1 - c_far
    if -ROUND_OFF * y1 <= c_near < 0:
        c_near = 0.0
    if c_near < 0:
        raise net_error(net, f"no valid pi model (C_near = {c_near:.6g} F from y1 = {y1:.6g})")
    r = -y3 * y3 / y2 ** 3

    # transfers to the sinks
    transfers = {}
    delays = {}
    for sink, (m1, m2, m3) in moments.transfers.items():
        if m1 > 0:
            raise net_error(net, f"sink {sink} has a negative Elmore delay ({-m1:.6g} s)")
        transfers[sink] = choose_transfer(m1, m2, m3)
        delays[sink] = -m1

    return PiModel(net.name, net.driver, list(net.sinks), c_near, r, c_far,
                   {sink: loads[sink] for sink in net.sinks},
                   transfers, delays, cell, net.source)


def pi_poles(model):
    """Poles of a pi model: the driving point's -1/(R·C_far) and the roots of each sink's
    1 + b1·s + b2·s²."""
    found = []
    if model.r != 0 and model.c_far != 0:
        found.append(-1.0 / (model.r * model.c_far))
    for transfer in model.transfers.values():
        if transfer.b2 != 0:
            found.extend(numpy.roots([transfer.b2, transfer.b1, 1.0]))
        elif transfer.b1 != 0:
            found.append(-1.0 / transfer.b1)
    return numpy.array(found, dtype=complex)
