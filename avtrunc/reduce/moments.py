"""Moments of a loaded net seen from its driver."""

import numpy
import scipy.linalg

from ..parasitics.mna import stamp


def _expansion(net, sink_loads, count):
    """Taylor terms x_0 .. x_count of the node voltages for a unit driver voltage.

    Only the driver is a port here, so every sink is an internal node carrying its load.
    """
    system = stamp(net, sink_loads, ports=[net.driver])
    _, _, Gip, Gii, _, _, Cip, Cii = system.split()
    factors = scipy.linalg.lu_factor(Gii)

    terms = [scipy.linalg.lu_solve(factors, -Gip[:, 0])]
    for k in range(count):
        rhs = -Cii @ terms[-1]
        if k == 0:
            rhs -= Cip[:, 0]
        terms.append(scipy.linalg.lu_solve(factors, rhs))
    return system, terms


def transfer_moments(net, sink_loads, order=2):
    """Moments m1 .. m_order of V_sink/V_driver for every sink."""
    system, terms = _expansion(net, sink_loads, order)
    offset = system.ports
    moments = {}
    for sink in net.sinks:
        row = system.names.index(sink) - offset
        moments[sink] = [float(terms[k][row]) for k in range(1, order + 1)]
    return moments


def elmore(net, sink_loads):
    return {sink: -values[0] for sink, values in transfer_moments(net, sink_loads, 1).items()}


def admittance_moments(net, sink_loads):
    """(y1, y2, y3) of the driving-point admittance Y(s) = y1 s + y2 s² + y3 s³ + ..."""
    system, terms = _expansion(net, sink_loads, 1)
    C = system.C

    # G and C are symmetric and G·x0 = 0, so y_(k+1) = x0ᵀ·C·x_k and y3 = x1ᵀ·C·x1.
    # These forms keep y1 at the total capacitance to round-off and y1·y3 >= y2².
    x0 = numpy.concatenate(([1.0], terms[0]))
    x1 = numpy.concatenate(([0.0], terms[1]))
    y1 = float(x0 @ C @ x0)
    y2 = float(x0 @ C @ x1)
    y3 = float(x1 @ C @ x1)
    return y1, y2, y3
