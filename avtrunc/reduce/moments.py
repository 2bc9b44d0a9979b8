"""Moments of a loaded net seen from its driver, from one factorisation of G_ii."""

from dataclasses import dataclass

import numpy
import scipy.linalg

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
    # Only the driver is a port here, so every sink is an internal node carrying its load.
    system = stamp(net, sink_loads, ports=[net.driver])
    _, _, Gip, Gii, _, _, Cip, Cii = system.split()
    factors = scipy.linalg.lu_factor(Gii)

    # node voltages x_0 .. x_3 of the Taylor series for a unit driver voltage
    terms = [scipy.linalg.lu_solve(factors, -Gip[:, 0])]
    for k in range(3):
        rhs = -Cii @ terms[-1]
        if k == 0:
            rhs -= Cip[:, 0]
        terms.append(scipy.linalg.lu_solve(factors, rhs))

    # G and C are symmetric and G·x0 = 0, so y_(k+1) = x0ᵀ·C·x_k and y3 = x1ᵀ·C·x1.
    # These forms keep y1 at the total capacitance to round-off and y1·y3 >= y2².
    C = system.C
    x0 = numpy.concatenate(([1.0], terms[0]))
    x1 = numpy.concatenate(([0.0], terms[1]))
    admittance = (float(x0 @ C @ x0), float(x0 @ C @ x1), float(x1 @ C @ x1))

    transfers = {}
    for sink in net.sinks:
        row = system.names.index(sink) - system.ports
        transfers[sink] = [float(terms[k][row]) for k in (1, 2, 3)]
    return DriverMoments(admittance, transfers)
