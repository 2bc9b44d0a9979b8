# Balanced truncation

We reduce a net by balanced truncation after the Variational Balanced Truncation paper (Section
II). Every pin of the net is a port driven by voltage, a quiet aggressor's pins included, and only
the inner nodes are reduced. The code is `avtrunc/reduce/bt.py`, and the frequency bench that
holds each model to its bound is `avtrunc bt-check` (`avtrunc/proof/frequency.py`). The models are
not played back in ngspice yet. That comes with the realisation (`unbuilt:bt:realisation`).

## State space

Inner nodes without capacitance are removed first by a Schur complement of G. With the inner
state shifted by K = C_ii⁻¹C_ip, the port admittance is

    Y(s) = D + s·E + C (sI − A)⁻¹ B
    D = G_pp − G_pi·K − Kᵀ·G_ip + Kᵀ·G_ii·K,   E = C_pp − C_pi·K

and after the similarity by C_ii^(1/2) we get A = −C_ii^(-1/2)·G_ii·C_ii^(-1/2) and C = −Bᵀ. D
and E are kept exactly and never reduced. A is symmetric and negative definite, so the
controllability and observability grammians are the same matrix P, and the Hankel values are its
eigenvalues. A net whose G or C is not symmetric, whose C_ii is singular (an inner node with no
capacitance of its own) or whose A has an eigenvalue at or right of zero is an error that names
the net and its SPEF line.

## Grammian and balancing

P solves A·P + P·A + B·Bᵀ = 0. We solve it in the eigenbasis of A. With A = U·Λ·Uᵀ and
B̃ = Uᵀ·B, the solution is P̃_jk = −(B̃·B̃ᵀ)_jk / (λ_j + λ_k) and P = U·P̃·Uᵀ. scipy's
`solve_continuous_lyapunov` is the second route in the tests and in `benchmarks/bt_dense.py`.

`balance()` takes a grammian pair, so that the positive-real and frequency-weighted forms only
have to supply their own. Both grammians are factored by symmetric eigendecompositions with
negative round-off clipped to zero, never by Cholesky. Where the pair is one matrix, as on every
RC net, its eigenvectors already balance the system (P and Q both become the diagonal of Hankel
values), so the transform is orthogonal and every state, zero values included, stays in the
balanced system. For two different grammians the square-root method keeps only the states whose
Hankel value is above the zero threshold, and truncates the others before the cut.

Hankel values below n·ε·σ1 (n states) count as zero, and the bench prints how many there were. On
the 99-state ladders 60 values are below it.

## The cut and residualisation

The states of the `[bt] order` largest Hankel values are kept (4 by default, `[bt.order_by_net]`
for single nets). The others are residualised, so their derivatives are set to zero:

    A_r = A11 − A12·A22⁻¹·A21,   B_r = B1 − A12·A22⁻¹·B2
    C_r = C1 − C2·A22⁻¹·A21,     D_r = D − C2·A22⁻¹·B2

This keeps Y(0) of the net. A plain cut does not. On two 1 kΩ sections with 1 pF each and one
port, the Hankel values are 0.4363 and 0.0637 mS, and residualising the second state changes the
direct term from 1 mS to 0.8727 mS. `tests/test_bt.py` works this case out by hand.

A net with no more states than the order is kept exactly, with a bound of 0. magic_metal3_wire
and short_metal2_4sinks have no inner node at all, so they are kept at every order. A configured
order below 1 is an error.

A net above `[bt] most_states` (1000) is first reduced by PRIMA to at most `[bt] pre_states`
(300) states. The bound is then that of the PRIMA model, and the report says so. No case net is
that large today.

## The bound and the frequency bench

The a-priori bound is twice the sum of the Hankel values past the order, above the zero
threshold, taken from the values of the reduced system sorted in descending order. It is never
taken from the states that the cut says it dropped, so a wrong cut gives a model that fails its
bound instead of a bound that follows the model.

`avtrunc bt-check` reduces every case net and evaluates the full net (sparse MNA) and the model on
a logarithmic grid of 100 points a decade over `[bt] band` (10 MHz to 100 GHz) and a decade on
each side, 601 points from 1 MHz to 1 THz. The grid starts below the slowest pole of every case
net (1.08 GHz on ladder_metal1_5mm, the lowest), which a test checks. It prints:

| figure | meaning | row |
|---|---|---|
| `bt_bound_ratio` | largest singular value of Y(jω) − Y_r(jω) on the grid over the allowance, worst net | `bt_bound`, at most 1 |
| `unstable_poles` | poles of the models whose real part is not below −10⁻⁹·\|p\| | `bt_unstable_poles`, at most 0 |
| `dc_leak_ratio` | largest DC port current of a model with every port at 1 V, over that of a 1 GΩ leak | `bt_dc_leak`, at most 1 |

The allowance is the bound, except where the bound is below a round-off floor of 1e-9 times the
largest singular value of the net's own Y(jω) on the grid. There the floor is the allowance. A
bound of 0 (a net kept exactly, or every discarded value below the zero threshold) is therefore
held to 1e-9 of the net's admittance, since the full net and the model are computed by different
routes and round-off is all that should part them. The tests take an error of 0.99 and 1.01
times the floor.

`signoff` runs the bench once as `bt_frequency` with `no_corners`, and its three rows name
tt_1p20V_25C with the reason, because `signoff` would otherwise run them at every corner.

## Figures of the case nets

From `avtrunc bt-check --order N` at commit f1cdbfd on 2026-12-24. Each cell gives the bound and
the measured error in mS, and their ratio. magic_metal3_wire and short_metal2_4sinks are kept
exactly (bound 0, error 0) at every order and are left out.

| net | order 1 | order 2 | order 4 |
|---|---|---|---|
| ladder_metal1_5mm | 36.78, 19.10, 0.519 | 15.97, 4.39, 0.275 | 5.90, 1.88, 0.318 |
| ladder_metal2_2mm | 143.7, 27.5, 0.192 | 62.4, 15.3, 0.245 | 23.05, 4.42, 0.192 |
| tree_metal2_4sinks | 456.6, 28.3, 0.062 | 375.3, 27.1, 0.072 | 213.7, 25.8, 0.121 |
| coupled_metal2_1mm | 364.1, 60.9, 0.167 | 282.8, 60.9, 0.215 | 120.2, 15.5, 0.129 |
| coupled_metal2_1mm_spaced | 364.1, 33.4, 0.092 | 282.8, 33.4, 0.118 | 120.2, 15.5, 0.129 |

Every model has its poles left of zero, and the largest DC leak is 1.3e-6 of a 1 GΩ leak. The
Hankel values of the two-port ladders come in near-equal pairs (10.41 and 10.41 mS, then 2.52 and
2.51 mS on ladder_metal1_5mm), so an odd order splits a pair. The coupled pair has the same values
at both spacings. Being symmetric, the pair splits into an even and an odd mode, each a single
line whose capacitance is scaled (ground alone, or ground plus twice the coupling), and Hankel
values do not change when the capacitance is scaled.

## The planted fault

`tests/faults/bt_smallest_hankel.patch` keeps the states of the smallest Hankel values instead of
the largest, while the bound still comes from the sorted values. At the configured order 4 it
gives `bt_bound_ratio` 3.33 on ladder_metal1_5mm and 1.27 on ladder_metal2_2mm, so `bt_bound`
fails. Run by hand at the other orders on the same commit, it gives 1.23 at order 2, and 0.53 at
order 1, where the ladders' bound is loose enough to hold the faulty model. The residualised
faulty model still has Y(0) right and stays near the net's direct part, so its error (19.6 mS on
ladder_metal1_5mm) hardly depends on the order.

The a-priori bound is loose on the multi-port nets. On tree_metal2_4sinks the error is a tenth of
the bound, and the faulty model passes there at every order (0.144 at order 4). The fault is
caught by the ladders alone.
