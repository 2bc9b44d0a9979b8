"""Moments of a loaded net seen from its driver, from one factorisation of G_ii."""

from dataclasses import dataclass

import numpy
import scipy.sparse.linalg

from ..errors import InputError, locate
from ..parasitics.mna import stamp


@dataclass(frozen=True)
class DriverMoments:
    """y1, y2, y3 of the driving-point admittance Y(s) = y1 s + y2 s² + y3 s³ + ..., and
    m1, m2, m3 of V_sink/V_driver for every sink."""

    admittance: tuple
    transfers: dict

    def elmore(self):
        return {sink: -values[0] for sink, values in self.transfers.items()}


def driver_moments(net, sink_loads):
    """Only the driver is a port here, so every sink is an internal node carrying its load.

    A quiet aggressor is held through its driver's resistance in the net's held state, and its
    sinks take their loads from sink_loads too.
    """
    holds = net.held.ohms if net.held is not None else None
    return system_moments(stamp(net, sink_loads, ports=[net.driver], holds=holds), net.sinks)


def system_moments(system, sinks):
    """DriverMoments of a system whose one port is the driver, for the named inner nodes.

    The forms of y below need G·x0 = 0: no conductance to ground from the nodes that follow the
    driver at DC. A held aggressor sits at 0 V at DC, so its holds do not count.
    """
    _, _, Gip, Gii, _, _, Cip, Cii = system.split()
    factors = scipy.sparse.linalg.splu(Gii.tocsc())

    # node voltages x_0 .. x_3 of the Taylor series for a unit driver voltage
    terms = [factors.solve(-Gip[:, [0]].toarray()[:, 0])]
    for k in range(3):
        rhs = -(Cii @ terms[-1])
        if k == 0:
            rhs -= Cip[:, [0]].toarray()[:, 0]
        terms.append(factors.solve(rhs))

    # G and C are symmetric and G·x0 = 0, so y_(k+1) = x0ᵀ·C·x_k and y3 = x1ᵀ·C·x1.
    # These forms keep y1 at the total capacitance to round-off and y1·y3 >= y2².
    C = system.C
    x0 = numpy.concatenate(([1.0], terms[0]))
    x1 = numpy.concatenate(([0.0], terms[1]))
    leak = numpy.abs(system.G @ x0).max()
    if leak > 1e-9 * abs(system.G).max():
        raise InputError(*locate(system.source, "?"), "the driver's net conducts to ground at DC, "
                         "so its moments do not take the forms used here")
    admittance = (float(x0 @ C @ x0), float(x0 @ C @ x1), float(x1 @ C @ x1))

    transfers = {}
    for sink in sinks:
        row = system.names.index(sink) - system.ports
        transfers[sink] = [float(terms[k][row]) for k in (1, 2, 3)]
    return DriverMoments(admittance, transfers)


def port_moments(system, count):
    """Y_0 .. Y_(count-1) of the whole port admittance Y(s) = Σ Y_k·s^k, from one factorisation."""
    Gpp, Gpi, Gip, Gii, Cpp, Cpi, Cip, Cii = system.split()
    factors = scipy.sparse.linalg.splu(Gii.tocsc())
    X = factors.solve(-Gip.toarray())
    found = [Gpp.toarray() + Gpi @ X]
    for k in range(1, count):
        rhs = -(Cii @ X) - (Cip.toarray() if k == 1 else 0.0)
        following = factors.solve(rhs)
        found.append((Cpp.toarray() if k == 1 else 0.0) + Gpi @ following + Cpi @ X)
        X = following
    return found
