"""Balanced truncation of a net's port admittance, after the Variational Balanced Truncation paper, Section II.

The direct terms stay outside the reduction and are kept exactly. With the ports driven by voltage
and the internal state shifted by K = C_ii⁻¹C_ip,

    Y(s) = D + s·E + C_o (sI − A)⁻¹ B

with D = G_pp − G_pi K − Kᵀ G_ip + Kᵀ G_ii K and E = C_pp − C_pi K. After the similarity by
C_ii^(1/2), A = −C_ii^(-1/2) G_ii C_ii^(-1/2) is symmetric and C_o = −Bᵀ, so both grammians are
the same matrix. We solve it in the eigenbasis of A.

balance() is the one routine that takes a grammian pair. The positive-real and frequency-weighted
forms only supply their own grammians.
"""

from dataclasses import dataclass, field

import numpy

from ..errors import net_error
from ..parasitics import mna
from . import prima

EPS = numpy.finfo(float).eps

# relative asymmetry of G, C or A that the symmetric route accepts as round-off
SYMMETRY = 1e-12

# smallest eigenvalue of C_ii, relative to its largest, that still counts as a capacitance
SINGULAR = 1e-12


@dataclass
class StateSpace:
    """Y(s) = D + s·E + C (sI − A)⁻¹ B over the ports, in S and F."""

    net: str
    ports: list
    A: numpy.ndarray
    B: numpy.ndarray
    C: numpy.ndarray
    D: numpy.ndarray
    E: numpy.ndarray
    source: str = ""

    @property
    def states(self):
        return self.A.shape[0]

    def admittance(self, s):
        Y = (self.D + s * self.E).astype(complex)
        if self.states == 0:
            return Y
        return Y + self.C @ numpy.linalg.solve(s * numpy.eye(self.states) - self.A, self.B)

    def poles(self):
        if self.states == 0:
            return numpy.zeros(0, dtype=complex)
        return numpy.sort_complex(numpy.linalg.eigvals(self.A).astype(complex))


@dataclass
class Balanced:
    """A balanced-truncation model with the facts its report needs."""

    model: StateSpace
    hankel: numpy.ndarray          # the reduced system's Hankel values, descending
    order: int                     # states asked for
    threshold: float               # values below it count as zero
    zeros: int                     # values below the threshold
    bound: float                   # twice the sum of the values past the order
    exact: bool = False            # no more states than the order: the net itself
    full_states: int = 0           # states of the net before any reduction
    pre_reduced: int = 0           # states of the PRIMA model the bound is taken on, or 0
    notes: list = field(default_factory=list)


def _dense(matrix):
    return matrix.toarray() if hasattr(matrix, "toarray") else numpy.asarray(matrix, dtype=float)


def _asymmetry(matrix):
    scale = numpy.max(numpy.abs(matrix)) if matrix.size else 0.0
    return numpy.max(numpy.abs(matrix - matrix.T)) / scale if scale > 0 else 0.0


def proper_part(system, net):
    """State space of a net's MNA system, inner nodes without capacitance removed first.

    net names the net in errors. The system's G and C must be symmetric.
    """
    system = mna.remove_capless(system)
    Gpp, Gpi, Gip, Gii, Cpp, Cpi, Cip, Cii = (_dense(part) for part in system.split())
    ports = system.names[:system.ports]
    for name, matrix in (("G", _dense(system.G)), ("C", _dense(system.C))):
        if _asymmetry(matrix) > SYMMETRY:
            raise net_error(net, f"its {name} matrix is not symmetric, which the symmetric Lyapunov route needs")
    n = Gii.shape[0]
    if n == 0:
        empty = numpy.zeros((0, len(ports)))
        return StateSpace(system_name(net), ports, numpy.zeros((0, 0)), empty, empty.T, Gpp, Cpp, system.source)

    # C_ii^(-1/2), straight from the diagonal where nothing couples two inner nodes
    if not numpy.any(Cii - numpy.diag(numpy.diag(Cii))):
        values, vectors = numpy.diag(Cii).copy(), None
    else:
        values, vectors = numpy.linalg.eigh(Cii)
    if not values.min() > SINGULAR * values.max():
        raise net_error(net, "its inner capacitance matrix is singular: an inner node has no capacitance "
                             "of its own to ground or to a pin")

    K = numpy.linalg.solve(Cii, Cip) if numpy.any(Cip) else numpy.zeros_like(Cip)
    if vectors is None:
        scale = values ** -0.5
        A = -(scale[:, None] * Gii * scale[None, :])
        B = scale[:, None] * (Gii @ K - Gip)
    else:
        root = (vectors * values ** -0.5) @ vectors.T
        A = -root @ Gii @ root
        B = root @ (Gii @ K - Gip)
    A = 0.5 * (A + A.T)
    D = Gpp - Gpi @ K - K.T @ Gip + K.T @ Gii @ K
    E = Cpp - Cpi @ K
    return StateSpace(system_name(net), ports, A, B, -B.T, 0.5 * (D + D.T), 0.5 * (E + E.T), system.source)


def system_name(net):
    return getattr(net, "name", None) or getattr(net, "net", "")


def symmetric_grammian(space, net):
    """The grammian of A·P + P·A + B·Bᵀ = 0 for symmetric A, solved in A's eigenbasis."""
    A, B = space.A, space.B
    if _asymmetry(A) > SYMMETRY:
        raise net_error(net, "its state matrix is not symmetric, which the symmetric Lyapunov route needs")
    values, vectors = numpy.linalg.eigh(A)
    if not values.max() < 0:
        raise net_error(net, f"its state matrix has an eigenvalue at {values.max():.4g}, not left of zero: "
                             "G_ii is singular")
    projected = vectors.T @ B
    inner = -(projected @ projected.T) / (values[:, None] + values[None, :])
    grammian = vectors @ inner @ vectors.T
    return 0.5 * (grammian + grammian.T)


def zero_threshold(values, states):
    """Hankel values below n·ε·σ1 count as zero."""
    return states * EPS * (values[0] if len(values) else 0.0)


def error_bound(hankel, order, threshold):
    """Twice the sum of the Hankel values past the order, from the values sorted in descending order."""
    values = numpy.sort(numpy.asarray(hankel, dtype=float))[::-1]
    past = values[order:]
    return 2.0 * float(numpy.sum(past[past >= threshold]))


def balance(space, P, Q, order):
    """Square-root balancing of a grammian pair, the cut at order and the residualised model.

    Returns (model, Hankel values descending, threshold). Where Q is P, as on every RC net, the
    eigenvectors of P balance the system alone and the zero values keep their states, so every
    discarded state is residualised. Otherwise the states of the zero values are truncated first.
    """
    n = space.states
    if Q is P:
        values, vectors = numpy.linalg.eigh(P)
        values = numpy.clip(values, 0.0, None)
        descending = numpy.argsort(-values, kind="stable")
        hankel = values[descending]
        right = vectors[:, descending]
        left = right.T
    else:
        p_values, p_vectors = numpy.linalg.eigh(P)
        q_values, q_vectors = numpy.linalg.eigh(Q)
        p_root = p_vectors * numpy.sqrt(numpy.clip(p_values, 0.0, None))
        q_root = q_vectors * numpy.sqrt(numpy.clip(q_values, 0.0, None))
        u, hankel, vt = numpy.linalg.svd(q_root.T @ p_root)
        nonzero = hankel >= zero_threshold(hankel, n)
        scale = hankel[nonzero] ** -0.5
        right = (p_root @ vt[nonzero].T) * scale
        left = (scale[:, None] * u[:, nonzero].T) @ q_root.T
    threshold = zero_threshold(hankel, n)

    A = left @ space.A @ right
    B = left @ space.B
    C = space.C @ right
    kept = numpy.arange(A.shape[0])[:order]
    dropped = numpy.setdiff1d(numpy.arange(A.shape[0]), kept)
    return residualise(space, A, B, C, kept, dropped), hankel, threshold


def residualise(space, A, B, C, kept, dropped):
    """Singular perturbation: the dropped states are held at their DC value, so Y(0) stays."""
    A11, A12 = A[numpy.ix_(kept, kept)], A[numpy.ix_(kept, dropped)]
    A21, A22 = A[numpy.ix_(dropped, kept)], A[numpy.ix_(dropped, dropped)]
    B1, B2 = B[kept], B[dropped]
    C1, C2 = C[:, kept], C[:, dropped]
    if dropped.size == 0:
        return StateSpace(space.net, space.ports, A11, B1, C1, space.D.copy(), space.E.copy(), space.source)
    solved = numpy.linalg.solve(A22, numpy.hstack((A21, B2)))
    to_kept, to_input = solved[:, :len(kept)], solved[:, len(kept):]
    return StateSpace(space.net, space.ports, A11 - A12 @ to_kept, B1 - A12 @ to_input, C1 - C2 @ to_kept,
                      space.D - C2 @ to_input, space.E.copy(), space.source)


def pre_reduce(net, most_states):
    """PRIMA model of at most most_states reduced nodes, as an MNA system."""
    system = mna.stamp(net)
    _, _, Gip, _, _, _, Cip, _ = system.split()
    columns = Gip.shape[1] + int(numpy.count_nonzero(abs(Cip).sum(axis=0)))
    blocks = most_states // columns
    if blocks < 1:
        raise net_error(net, f"{columns} Krylov columns a block leave no room under {most_states} states "
                             "for the pre-reduction by PRIMA")
    model = prima.reduce_prima(net, blocks)
    return prima.model_system(model)


def reduce_bt(net, order, most_states=1000, pre_states=300):
    """Balanced truncation of a net with every pin a port, residualised so that Y(0) is kept."""
    if isinstance(order, bool) or not isinstance(order, int) or order < 1:
        raise net_error(net, f"balanced truncation needs an order of at least 1, not {order!r}")
    system = mna.stamp(net)
    full = mna.remove_capless(system)
    full_states = len(full.names) - full.ports
    notes, pre = [], 0
    if full_states > most_states:
        system = pre_reduce(net, pre_states)
        pre = len(system.names) - system.ports
        notes.append(f"above {most_states} states, so first reduced by PRIMA from {full_states} to {pre} "
                     f"states; the bound is that of the PRIMA model")
    space = proper_part(system, net)

    if space.states <= order:
        notes.append(f"{space.states} states, no more than the order {order}, so the net is kept exactly "
                     "with a bound of 0")
        return Balanced(space, numpy.zeros(0), order, 0.0, 0, 0.0, True, full_states, pre, notes)

    grammian = symmetric_grammian(space, net)
    model, hankel, threshold = balance(space, grammian, grammian, order)
    zeros = int(numpy.count_nonzero(hankel < threshold))
    bound = error_bound(hankel, order, threshold)
    if zeros:
        notes.append(f"{zeros} Hankel values below {threshold:.3g} counted as zero")
    return Balanced(model, hankel, order, threshold, zeros, bound, False, full_states, pre, notes)

