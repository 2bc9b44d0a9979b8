"""Modified nodal analysis of a parasitic net with voltage-driven ports."""

from dataclasses import dataclass

import networkx
import numpy
import scipy.linalg

from ..errors import net_error


@dataclass
class System:
    names: list
    ports: int
    G: numpy.ndarray
    C: numpy.ndarray
    source: str = ""

    def split(self):
        p = self.ports
        G, C = self.G, self.C
        return (G[:p, :p], G[:p, p:], G[p:, :p], G[p:, p:],
                C[:p, :p], C[:p, p:], C[p:, :p], C[p:, p:])


def stamp(net, sink_loads=None, ports=None):
    """G and C of a net over its nodes, ports first.

    ports defaults to every pin of the net. The moments pass only the driver, so the sinks
    become internal nodes that carry their loads.
    """
    ports = list(net.ports if ports is None else ports)
    sink_loads = dict(sink_loads or {})

    if net.inductors:
        raise net_error(net, "inductors are not supported by the pi path yet")
    for pin, value in sink_loads.items():
        if pin not in net.sinks:
            raise net_error(net, f"sink load given for {pin}, which is not a sink of the net")
        if not value >= 0:
            raise net_error(net, f"sink load {value} F at {pin} is not a capacitance")
    for a, b, value in net.resistors:
        if not value > 0:
            raise net_error(net, f"resistor {a} to {b} has value {value} ohm")

    # connectivity through resistors
    graph = networkx.Graph()
    graph.add_nodes_from(net.nodes())
    graph.add_edges_from((a, b) for a, b, _ in net.resistors if a != b)
    bare = [pin for pin in ports if graph.degree(pin) == 0]
    if bare:
        raise net_error(net, f"port with no resistor: {' '.join(bare)}")
    port_set = set(ports)
    for component in networkx.connected_components(graph):
        if not component & port_set:
            nodes = " ".join(sorted(component))
            raise net_error(net, f"internal island with no resistive path to a port: {nodes}")

    # node order
    names = ports + [node for node in net.nodes() if node not in port_set]
    index = {name: k for k, name in enumerate(names)}
    size = len(names)
    G = numpy.zeros((size, size))
    C = numpy.zeros((size, size))

    for a, b, value in net.resistors:
        if a == b:
            continue
        i, j = index[a], index[b]
        g = 1.0 / value
        G[i, i] += g
        G[j, j] += g
        G[i, j] -= g
        G[j, i] -= g

    # couplings see the other net as an ideal rail
    for node, value in net.capacitors:
        C[index[node], index[node]] += value
    for node, _, value in net.couplings:
        C[index[node], index[node]] += value
    for pin, value in sink_loads.items():
        C[index[pin], index[pin]] += value

    return System(names, len(ports), G, C, net.source)


def remove_capless(system):
    """Eliminate internal nodes without capacitance by a Schur complement of G."""
    p = system.ports
    internal = numpy.arange(p, len(system.names))
    empty = [k for k in internal
             if not system.C[k, :].any() and not system.C[:, k].any()]
    if not empty:
        return system
    dropped = set(empty)
    keep = [k for k in range(len(system.names)) if k not in dropped]

    G = system.G
    G_kk = G[numpy.ix_(keep, keep)]
    G_ke = G[numpy.ix_(keep, empty)]
    G_ee = G[numpy.ix_(empty, empty)]
    G_ek = G[numpy.ix_(empty, keep)]
    reduced = G_kk - G_ke @ numpy.linalg.solve(G_ee, G_ek)
    return System([system.names[k] for k in keep], p, reduced,
                  system.C[numpy.ix_(keep, keep)].copy(), system.source)


def admittance(system, s):
    """Port admittance matrix Y(s) for a complex frequency s."""
    Gpp, Gpi, Gip, Gii, Cpp, Cpi, Cip, Cii = system.split()
    Y = Gpp + s * Cpp
    if Gii.shape[0] == 0:
        return Y.astype(complex)
    inner = numpy.linalg.solve(Gii + s * Cii, Gip + s * Cip)
    return Y - (Gpi + s * Cpi) @ inner


def poles(system):
    """Finite eigenvalues of the pencil Gii + s·Cii, sorted."""
    reduced = remove_capless(system)
    _, _, _, Gii, _, _, _, Cii = reduced.split()
    if Gii.shape[0] == 0:
        return numpy.zeros(0, dtype=complex)
    values = scipy.linalg.eigvals(-Gii, Cii)
    return numpy.sort_complex(values[numpy.isfinite(values)])
