"""Modified nodal analysis of a parasitic net with voltage-driven ports, on sparse matrices."""

from dataclasses import dataclass

import numpy
import scipy.linalg
import scipy.sparse
import scipy.sparse.csgraph
import scipy.sparse.linalg

from ..errors import net_error

# poles() works on dense matrices
DENSE_LIMIT = 4000


@dataclass
class System:
    """G and C in CSR form over names, the ports first."""

    names: list
    ports: int
    G: scipy.sparse.csr_matrix
    C: scipy.sparse.csr_matrix
    source: str = ""

    def split(self):
        p = self.ports
        G, C = self.G, self.C
        return (G[:p, :p], G[:p, p:], G[p:, :p], G[p:, p:],
                C[:p, :p], C[:p, p:], C[p:, :p], C[p:, p:])


def _matrix(rows, columns, values, size):
    return scipy.sparse.coo_matrix((values, (rows, columns)), shape=(size, size)).tocsr()


def stamp(net, sink_loads=None, ports=None, holds=None):
    """G and C of a net over its nodes, ports first.

    ports defaults to every pin of the net, a quiet aggressor's pins too. The moments pass only
    the driver, so the sinks become internal nodes that carry their loads. holds ties pins that
    are not ports to ground through a resistance, and a pin held through 0 ohm is ground itself.
    """
    ports = list(net.pins if ports is None else ports)
    sink_loads = dict(sink_loads or {})
    holds = dict(holds or {})

    if net.inductors:
        raise net_error(net, "inductors are not supported by the RC reductions yet")
    loadable = set(net.sinks) | set(net.quiet_sinks)
    for pin, value in sink_loads.items():
        if pin not in loadable:
            raise net_error(net, f"sink load given for {pin}, which is not a sink of the net")
        if not value >= 0:
            raise net_error(net, f"sink load {value} F at {pin} is not a capacitance")
    for pin, value in holds.items():
        if pin not in net.quiet or pin in ports:
            raise net_error(net, f"holding resistance given for {pin}, which is not a quiet aggressor's driver "
                                 "outside the ports")
        if not value >= 0:
            raise net_error(net, f"holding resistance {value} ohm at {pin} is not a resistance")
    for a, b, value in net.resistors:
        if not value > 0:
            raise net_error(net, f"resistor {a} to {b} has value {value} ohm")

    # node order
    port_set = set(ports)
    names = ports + [node for node in net.nodes() if node not in port_set]
    index = {name: k for k, name in enumerate(names)}
    size = len(names)

    # conductances, the holds on the diagonal
    first = numpy.array([index[a] for a, b, _ in net.resistors if a != b], dtype=numpy.int64)
    second = numpy.array([index[b] for a, b, _ in net.resistors if a != b], dtype=numpy.int64)
    g = numpy.array([1.0 / value for a, b, value in net.resistors if a != b])
    held = [index[pin] for pin, value in holds.items() if value > 0]
    G = _matrix(numpy.concatenate((first, second, first, second, held)),
                numpy.concatenate((first, second, second, first, held)),
                numpy.concatenate((g, g, -g, -g, [1.0 / holds[names[k]] for k in held])), size)

    # connectivity through resistors: every island needs a port or a held pin
    touched = numpy.zeros(size, dtype=bool)
    touched[first] = True
    touched[second] = True
    bare = [pin for pin in ports if not touched[index[pin]]]
    if bare:
        raise net_error(net, f"port with no resistor: {' '.join(bare)}")
    count, labels = scipy.sparse.csgraph.connected_components(G, directed=False)
    reached = set(labels[:len(ports)]) | {labels[index[pin]] for pin in holds}
    if len(reached) < count:
        stranded = min(label for label in range(count) if label not in reached)
        nodes = " ".join(sorted(names[k] for k in numpy.flatnonzero(labels == stranded)))
        raise net_error(net, f"internal island with no resistive path to a port: {nodes}")

    # capacitors to ground, loads, and couplings: between two nodes of the net, else to a rail
    rows = [index[node] for node, _ in net.capacitors] + [index[pin] for pin in sink_loads]
    values = [value for _, value in net.capacitors] + list(sink_loads.values())
    columns = list(rows)
    for node, other, value in net.couplings:
        if other in index:
            a, b = index[node], index[other]
            rows += [a, b, a, b]
            columns += [a, b, b, a]
            values += [value, value, -value, -value]
        else:
            rows.append(index[node])
            columns.append(index[node])
            values.append(value)
    C = _matrix(rows, columns, values, size)

    # a pin held through 0 ohm is ground
    grounded = {index[pin] for pin, value in holds.items() if value == 0}
    if grounded:
        keep = [k for k in range(size) if k not in grounded]
        G = G[keep, :][:, keep].tocsr()
        C = C[keep, :][:, keep].tocsr()
        names = [names[k] for k in keep]

    return System(names, len(ports), G, C, net.source)


def remove_capless(system):
    """Eliminate internal nodes without capacitance by a Schur complement of G."""
    p = system.ports
    C = system.C.tocsr()
    present = (abs(C).sum(axis=0).A1 + abs(C).sum(axis=1).A1) != 0
    empty = [k for k in range(p, len(system.names)) if not present[k]]
    if not empty:
        return system
    dropped = set(empty)
    keep = [k for k in range(len(system.names)) if k not in dropped]

    G = system.G.tocsc()
    G_kk = G[keep, :][:, keep]
    G_ke = G[keep, :][:, empty]
    G_ee = G[empty, :][:, empty]
    G_ek = G[empty, :][:, keep]
    eliminated = scipy.sparse.linalg.splu(G_ee.tocsc()).solve(G_ek.toarray())
    reduced = scipy.sparse.csr_matrix(G_kk - G_ke @ eliminated)
    return System([system.names[k] for k in keep], p, reduced, C[keep, :][:, keep], system.source)


def admittance(system, s):
    """Port admittance matrix Y(s) for a complex frequency s, dense p by p."""
    Gpp, Gpi, Gip, Gii, Cpp, Cpi, Cip, Cii = system.split()
    Y = (Gpp + s * Cpp).toarray().astype(complex)
    if Gii.shape[0] == 0:
        return Y
    factors = scipy.sparse.linalg.splu((Gii + s * Cii).astype(complex).tocsc())
    inner = factors.solve((Gip + s * Cip).toarray().astype(complex))
    return Y - (Gpi + s * Cpi) @ inner


def poles(system):
    """Finite eigenvalues of the pencil Gii + s·Cii, sorted. Dense, so for small systems only."""
    reduced = remove_capless(system)
    _, _, _, Gii, _, _, _, Cii = reduced.split()
    if Gii.shape[0] == 0:
        return numpy.zeros(0, dtype=complex)
    if Gii.shape[0] > DENSE_LIMIT:
        raise ValueError(f"{Gii.shape[0]} internal nodes are too many for dense poles (limit {DENSE_LIMIT})")
    values = scipy.linalg.eigvals(-Gii.toarray(), Cii.toarray())
    return numpy.sort_complex(values[numpy.isfinite(values)])
