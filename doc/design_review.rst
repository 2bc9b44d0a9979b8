Design review findings
======================

The plan was reviewed once before design work (R1 to R13) and read again later for five more cases
(C1 to C5). Each row gives the failing case, its severity, what we did and what covers it. A finding
for a part that is not built yet points at its row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - R1
     - In the impedance form the RC pole at s = 0 comes out at round-off, on either side of zero
     - high
     - Pins are ports driven by voltage and internal nodes are reduced, so G_ii is non-singular
     - ``tests/test_mna.py`` (ladder_metal2_2mm poles below zero, Y(0) = 0); PRIMA and ``dc_leak_ratio``
       wait in ``unbuilt:prima:reduction`` and ``unbuilt:checks:dc-leak``
   * - R2
     - A pi fitted at 3 fF is driven at 30 fF
     - high
     - The pi is refitted for every set of sink loads in the proof
     - ``tests/test_pi.py`` (3 fF against 30 fF); rows ``pi_delay_*`` and ``pi_slew_*``
   * - R3
     - OpenSTA keeps a SPEF pi for rising outputs only; C2 is the near capacitance
     - high
     - ``*C2_R1_C1`` is written with C2 at the driver, and a Tcl file sets both edges
     - ``tests/test_spef.py`` (writer, units); the path rows wait in ``unbuilt:opensta:paths``
       and ``unbuilt:opensta:spef-tcl-agreement``
   * - R4
     - No one-port pi matches the coupled pair
     - high
     - Not built yet
     - ``unbuilt:case:coupled_metal2_1mm``
   * - R5
     - Plain block Arnoldi loses the port nodes
     - high
     - Not built yet
     - ``unbuilt:prima:reduction``
   * - R6
     - The pF fault ends the bench instead of failing a figure
     - high
     - The window is sized from the full net; a model that has not crossed reports a lower bound
     - ``[[fault]]`` entry for ``tests/faults/spef_pf.patch`` on ``pi_delay_inv_1``; the unit test
       with capacitance scaled by 1000 is not written yet
   * - R7
     - Nothing catches the Lur'e sign fault
     - high
     - Not built yet
     - ``unbuilt:fault:lure-sign``, ``unbuilt:checks:unstable-poles``
   * - R8
     - Balanced truncation fails on ordinary nets
     - high
     - Not built yet
     - ``unbuilt:bt:lyapunov``
   * - R9
     - The doubled-length fault cannot fail ``reference``
     - medium
     - Not built yet
     - ``unbuilt:fault:doubled-length``
   * - R10
     - CI over budget
     - high
     - Proofs run once, inside the sign-off benches; decks are loaded once a net and load and the
       points altered; results are cached under the expanded deck
     - the time printed by ``.ci/run``
   * - R11
     - Dense solves at 3000 states are too slow
     - high
     - Not built yet
     - ``unbuilt:bt:lyapunov``
   * - R12
     - Proof points 1 % off the grid hide interpolation error
     - medium
     - Points sit at the geometric middle of grid intervals 0, 3 and the last, in both axes
     - ``tests/test_points.py``
   * - R13
     - Test loads exceed the kit's index range
     - medium
     - Grids gain points (slews to 40 ns, inv_1 loads to 0.6 pF)
     - a test of each case's load and slew against the grids is not written yet
   * - C1
     - OpenSTA's sink slew is never compared with SPICE
     - high
     - Not built yet; the path rows are to hold the receiver-pin slew to 5 % or 2 ps as well
     - ``unbuilt:opensta:path-slew``
   * - C2
     - The coupled pair's pi, fitted with ideal rails, can never pass
     - high
     - Not built yet; the pi is to be fitted with the aggressor held by its simulated driver
     - ``unbuilt:case:coupled_metal2_1mm``
   * - C3
     - Balanced truncation leaks to ground at DC
     - high
     - Not built yet; the discarded states are to be residualised, and s = 0 added to spectral zeros
     - ``unbuilt:bt:dc-preserving``, ``unbuilt:spectral-zeros:selection``
   * - C4
     - An exclusion that does not name the driver fails CI either way
     - high
     - The key is ``excluded:pi:NET:CORNER:DRIVER`` and staleness is judged per driver
     - ``tests/test_pending.py``
   * - C5
     - D + Dᵀ is singular on the RLC line, so the Riccati form fails
     - high
     - Not built yet; the Lur'e equations are to be solved by deflating subspaces there
     - ``unbuilt:bt:positive-real``
