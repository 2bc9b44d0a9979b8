"""PRIMA with the ports kept as nodes, after the Wavelet-Based Passivity Preserving paper, Section 2.1.

The ports are driven by voltage and only the internal nodes are projected: V = diag(I, V_i), with
V_i an orthonormal basis of the block Krylov space of G_ii⁻¹C_ii started from G_ii⁻¹[G_ip C_ip].
The inner voltages are x = −(G_ii + sC_ii)⁻¹(G_ip + sC_ip)v_p = Σ sᵏXₖ with X₀ = −G_ii⁻¹G_ip,
X₁ = −G_ii⁻¹(C_ii X₀ + C_ip) and Xₖ = −G_ii⁻¹C_ii Xₖ₋₁ after that, so q blocks span X₀ .. X_(q−1).
A pin with capacitance to an inner node needs its C_ip column in the start for X₁; a pin without
adds nothing and is left out. The DC solution leads the first block, so Y(0) is exact, and q
blocks match Y(s) moments 0 to 2q−1 because G and C are symmetric. Each block has one column per
pin and one per pin with capacitance to an inner node, less any deflated. Congruence keeps G and C
symmetric and positive semi-definite, so the model is passive.
"""

from dataclasses import dataclass, field

import numpy
import scipy.linalg
import scipy.sparse
import scipy.sparse.linalg

from ..errors import net_error
from ..parasitics.mna import System, stamp

# a column whose norm after orthogonalisation falls below this fraction of its block's largest
# starting column is deflated
DEFLATION = 1e-10

# how nearly the all-ones vector must lie in the basis for rail_basis
RAIL_TOLERANCE = 1e-9


@dataclass
class PrimaModel:
    """Reduced G and C over the net's pins (first) and the reduced nodes, in S and F."""

    net: str
    driver: str
    sinks: list
    G: numpy.ndarray
    C: numpy.ndarray
    blocks: int                                       # Krylov blocks asked for
    deflated: int = 0
    cell: str = ""
    source: str = ""
    quiet: list = field(default_factory=list)         # quiet aggressors' pins, after the sinks

    @property
    def ports(self):
        return [self.driver, *self.sinks, *self.quiet]

    @property
    def states(self):
        return self.G.shape[0] - len(self.ports)

    def split(self):
        p = len(self.ports)
        return (self.G[:p, :p], self.G[:p, p:], self.G[p:, :p], self.G[p:, p:],
                self.C[:p, :p], self.C[:p, p:], self.C[p:, :p], self.C[p:, p:])


def block_arnoldi(solve, C_ii, start, blocks, tolerance=DEFLATION):
    """Orthonormal basis of span{R, A·R, ..., A^(blocks-1)·R} with A·x = solve(C_ii·x) and R = start.

    Modified Gram-Schmidt with one reorthogonalisation. Returns the basis and the count of
    deflated columns.
    """
    size = start.shape[0]
    basis = numpy.zeros((size, 0))
    deflated = 0
    block = numpy.asarray(start, dtype=float)
    for _ in range(blocks):
        if basis.shape[1] >= size:
            break
        largest = max((numpy.linalg.norm(column) for column in block.T), default=0.0)
        kept = []
        for column in block.T:
            w = column.copy()
            for _ in range(2):
                for q in list(basis.T) + kept:
                    w -= (q @ w) * q
            norm = numpy.linalg.norm(w)
            if largest == 0.0 or norm <= tolerance * largest or len(kept) + basis.shape[1] >= size:
                deflated += 1
                continue
            kept.append(w / norm)
        if not kept:
            break
        new = numpy.column_stack(kept)
        basis = numpy.hstack((basis, new))
        block = solve(C_ii @ new)
    return basis, deflated


def starting_block(solve, G_ip, C_ip):
    """G_ii⁻¹[G_ip C_ip] with solve(b) = G_ii⁻¹b, keeping only the columns of C_ip that are not zero.

    The DC columns come first, so rail_basis finds the all-ones vector in the first block.
    """
    dc = solve(G_ip.toarray())
    coupled = numpy.flatnonzero(numpy.asarray(abs(C_ip).sum(axis=0)).ravel())
    if coupled.size == 0:
        return dc
    charge = solve(C_ip[:, coupled].toarray())
    # Scale the C_ip part to the largest DC column. Its columns are in seconds against plain
    # numbers, so deflation would otherwise drop every one of them.
    largest_dc = numpy.linalg.norm(dc, axis=0).max()
    largest_charge = numpy.linalg.norm(charge, axis=0).max()
    if largest_dc > 0.0 and largest_charge > 0.0:
        charge *= largest_dc / largest_charge
    return numpy.hstack((dc, charge))


def rail_basis(basis):
    """The same span with columns that sum to the all-ones vector, where it lies in the span.

    A net with no resistor to ground has G·1 = 0, and the DC block holds 1 over the inner nodes.
    With V_i·1 = 1 the reduced G keeps zero row sums, so the subcircuit has no resistor to ground
    and every reduced node sits at the rail when every pin does.
    """
    if basis.shape[1] == 0:
        return basis
    ones = numpy.ones(basis.shape[0])
    weights = basis.T @ ones
    if numpy.linalg.norm(basis @ weights - ones) > RAIL_TOLERANCE * numpy.linalg.norm(ones):
        return basis
    k = int(numpy.argmax(numpy.abs(weights)))
    transform = numpy.eye(basis.shape[1])
    transform[:, k] += weights - 1.0
    return basis @ transform


def project(system, basis):
    """Reduced dense G and C of V = diag(I, basis)."""
    Gpp, Gpi, Gip, Gii, Cpp, Cpi, Cip, Cii = system.split()

    def reduce(pp, pi, ip, ii):
        matrix = numpy.block([[pp.toarray(), numpy.asarray(pi @ basis)],
                              [numpy.asarray((ip.T @ basis).T), basis.T @ numpy.asarray(ii @ basis)]])
        # symmetric by construction, up to round-off
        return 0.5 * (matrix + matrix.T)

    return reduce(Gpp, Gpi, Gip, Gii), reduce(Cpp, Cpi, Cip, Cii)


def reduce_prima(net, blocks, tolerance=DEFLATION, cell=""):
    """PRIMA model of a net with every pin kept as a port and no receiver load inside.

    A quiet aggressor's pins are ports too, so its own cells terminate them in playback.
    """
    if not (isinstance(blocks, int) and blocks >= 1):
        raise net_error(net, f"PRIMA needs a whole number of blocks of at least 1, not {blocks!r}")
    system = stamp(net)
    _, _, Gip, Gii, _, _, Cip, Cii = system.split()
    if Gii.shape[0] == 0:
        basis, deflated = numpy.zeros((0, 0)), 0
    else:
        # one sparse factorisation of G_ii serves every block
        factors = scipy.sparse.linalg.splu(Gii.tocsc())
        basis, deflated = block_arnoldi(factors.solve, Cii, starting_block(factors.solve, Gip, Cip),
                                        blocks, tolerance)
    G, C = project(system, rail_basis(basis))
    return PrimaModel(net.name, net.driver, list(net.sinks), G, C, blocks, deflated, cell, net.source,
                      net.quiet_pins)


def admittance(model, s):
    """Y(s) of the reduced model at its ports."""
    Gpp, Gpi, Gip, Gii, Cpp, Cpi, Cip, Cii = model.split()
    Y = (Gpp + s * Cpp).astype(complex)
    if Gii.shape[0] == 0:
        return Y
    return Y - (Gpi + s * Cpi) @ numpy.linalg.solve(Gii + s * Cii, Gip + s * Cip)


def poles(model):
    """Eigenvalues of the reduced pencil G_ii + s·C_ii, with the ports driven by voltage."""
    _, _, _, Gii, _, _, _, Cii = model.split()
    if Gii.shape[0] == 0:
        return numpy.zeros(0, dtype=complex)
    values = scipy.linalg.eigvals(-Gii, Cii)
    return numpy.sort_complex(values[numpy.isfinite(values)])


def model_system(model, sink_loads=None, driver_only=False):
    """The reduced model as an MNA System, with loads at its sinks. With driver_only the sinks
    become inner nodes, as the driver's moments take them."""
    names = model.ports + [f"q{k + 1}" for k in range(model.states)]
    C = model.C.copy()
    for pin, value in (sink_loads or {}).items():
        C[names.index(pin), names.index(pin)] += value
    return System(names, 1 if driver_only else len(model.ports),
                  scipy.sparse.csr_matrix(model.G), scipy.sparse.csr_matrix(C), model.source)
