Design review findings
======================

A reduced model can look right and still time a path wrong. The risks we track are a model that
leaks at DC, which a weak cell at 0.75 V cannot pull to the rail; a pi that OpenSTA applies to
one edge only, or to the wrong pins; loads and slews that leave the Liberty grid, so that the
proof judges points that no table holds; and a fault in our SPEF reader that the proof cannot see
because it reads the same file. Each row gives a case that fails, its severity, the fix and the
test or sign-off row that covers it. A finding for a part that is not built yet points at its row
in ``signoff/pending``.

The R rows come from the first reading of the plan and the C rows from the second. The D rows
were found by running ``avtrunc reduce`` on the SPEF of a routed SG13G2 design, by using the
command line as a new user would, and in the proof runs of the same issue. The E rows come from
the third reading of the plan, after a routed design showed that ``avtrunc reduce`` stopped at
its first coupled net. The F rows were found in the proof runs behind the four stacked drivers,
and the G rows while the driver Liberty was built, G6 in the time-step study and G7 in a probe
from the operating point. The H rows come from the fourth reading of the plan, after a probe of
every grid cell found misses between grid points at the 1.2 V corners. The J rows come from the
fifth reading, before balanced truncation was built.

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
     - ``tests/test_mna.py`` (ladder_metal2_2mm poles below zero, Y(0) = 0); ``tests/test_prima.py``
       (PRIMA of ladder_metal2_2mm at 2, 3 and 4 blocks: every pole left of zero, no DC current);
       rows ``dc_leak_*`` and ``unstable_poles_*``
   * - R2
     - A pi fitted at 3 fF is driven at 30 fF
     - high
     - The pi is refitted for every set of sink loads in the proof
     - ``tests/test_pi.py`` (3 fF against 30 fF); rows ``pi_delay_*`` and ``pi_slew_*``
   * - R3
     - OpenSTA keeps a SPEF pi for rising outputs only; C2 is the near capacitance
     - high
     - ``*C2_R1_C1`` is written with C2 at the driver, and a Tcl file sets both edges
     - ``tests/test_design.py`` (OpenSTA on our counter: rising arrivals from the SPEF and from the
       Tcl file agree, and a falling output sees the pi); the path rows wait in
       ``unbuilt:opensta:paths``
   * - R4
     - No one-port pi matches the coupled pair
     - high
     - The quiet aggressor is held by its own sg13g2_inv_1, input at a rail, in the full net's run
       and in every playback, in both held states. PRIMA keeps all four pins of the pair as ports,
       so the aggressor's cell and receiver terminate it in playback as in the full net. The pi,
       fitted with the measured holding resistance, misses behind every driver at the 1.2 V-class
       corners and behind inv_1, buf_8, nand3_1 and mux2_2 at all four, and stands in the list by
       name
     - ``tests/test_coupled.py``; rows ``prima_delay_*`` and ``prima_slew_*``, which take
       ``coupled_metal2_1mm@held_low`` and ``@held_high``; the 36 rows
       ``excluded:pi:coupled_metal2_1mm@...`` with their measured errors
   * - R5
     - Plain block Arnoldi loses the port nodes
     - high
     - V = diag(I, V_i), with V_i from the block Krylov space of the inner nodes started from the
       DC solution
     - ``tests/test_prima.py`` (the subcircuit's port nodes are the net's pins, G and C are
       symmetric, and the written elements give back G and C); rows ``prima_delay_*`` and
       ``prima_slew_*``
   * - R6
     - The pF fault ends the bench instead of failing a figure
     - high
     - The window is sized from the full net, and a model that has not finished its edge reports
       the least error it can have
     - ``tests/test_proof_runs.py`` (ladder_metal1_5mm read in pF behind inv_1 at ss_0p675V_125C:
       the bench ends normally with ``pi_delay_ratio`` above 1); ``[[fault]]`` entry for
       ``tests/faults/spef_pf.patch`` on ``pi_delay_inv_1``
   * - R7
     - Nothing catches the Lur'e sign fault
     - high
     - ``unstable_poles`` is counted for every pi and PRIMA model a bench plays back or writes, and a
       model that fails it is not simulated and its rows take a ratio of 1000; the positive-real
       solver and its fault are not built yet
     - ``tests/test_checks.py`` (a refused model is not simulated and its rows fail by value); rows
       ``unstable_poles_*``; ``unbuilt:fault:lure-sign``
   * - R8
     - Balanced truncation fails on ordinary nets
     - high
     - The grammian of an RC net is solved in the eigenbasis of the symmetric A, balancing uses
       symmetric eigendecompositions with negative round-off clipped, and a net with no more states
       than the order is kept exactly
     - ``tests/test_bt.py`` (every case net at orders 1, 2 and 4); row ``bt_bound``
   * - R9
     - The doubled-length fault cannot fail ``reference``
     - medium
     - The fault is judged by ``arcs``, which simulates the kit's own netlist against tables
       characterised from the damaged copy. XN0 of inv_1 at 260 nm for 130 nm moves the fall slew
       by 8.9 % to 29.9 % at the 1.2 V-class corners and the fall delay by 18.3 % to 20.7 %
       (faster) at the low-supply ones, at the first, the middle and the last grid point
       (``benchmarks/doubled_length.py``, in ``doc/benchmarks.md``)
     - ``[[fault]]`` doubled_length in ``signoff/drivers.toml``
   * - R10
     - CI over budget
     - high
     - Proofs run once, inside the sign-off benches; decks are loaded once a net and load and the
       points altered; results are cached under the expanded deck
     - the time printed by ``.ci/run``; the count-and-cost table in ``doc/proof_cost.md``
   * - R11
     - Dense solves at 3000 states are too slow
     - high
     - Two symmetric eigendecompositions (of A and of the grammian) in place of a Bartels-Stewart
       solve. A net above ``[bt] most_states`` is first reduced by PRIMA
     - ``benchmarks/bt_dense.py`` (Dense balanced truncation in ``doc/benchmarks.md``);
       ``tests/test_bt.py`` (pre-reduction)
   * - R12
     - Proof points 1 % off the grid hide interpolation error
     - medium
     - Points sit at the geometric middle of grid intervals, the first, the middle and the last in
       both axes, and the bench refuses a point within a quarter interval of the grid
     - ``tests/test_points.py``
   * - R13
     - Test loads exceed the kit's index range
     - medium
     - Grids gain points (slews to 40 ns, and to 160 ns behind the four stacked cells, loads to
       1.5 pF behind every driver but buf_8), and the bench refuses a grid point whose whole load
       or output slew lies past its driver's grid
     - ``tests/test_proof_runs.py`` (whole load of every case at the heaviest point, and the output
       slews of every case at ss_0p675V_125C, behind each of the six drivers)
   * - C1
     - OpenSTA's sink slew is never compared with SPICE
     - high
     - Not built yet; the path rows are to hold the receiver-pin slew to 5 % or 2 ps as well
     - ``unbuilt:opensta:path-slew``
   * - C2
     - The coupled pair's pi, fitted with ideal rails, can never pass
     - high
     - The pi is fitted with the aggressor's driver pin tied to ground through the holding
       resistance of its cell in that state at that corner, from ngspice's ``tf`` at the held
       point (967 Ω held low and 1713 Ω held high at tt_1p20V_25C, up to 6.66 kΩ at
       ss_0p675V_125C), and with a receiver's pin at the aggressor's sink. ``avtrunc reduce``
       refuses to write a pi for a coupled net, since it does not measure that resistance
     - ``tests/test_holding.py`` (against a DC sweep of the output, within 0.04 %);
       ``tests/test_coupled.py`` (0 Ω equals the grounded aggressor, the held moments against the
       two-port form, a huge hold against the floating aggressor); ``unbuilt:reduce:coupled-pi``
   * - C3
     - Balanced truncation leaks to ground at DC
     - high
     - The discarded states are residualised, so Y(0) of the model is that of the net. s = 0 is
       to be among the spectral zeros, which are not built yet
     - ``tests/test_bt.py`` (Y(0) of every case net to 1e-9, and plain truncation fails the same
       check); row ``bt_dc_leak``; ``unbuilt:spectral-zeros:selection``
   * - C4
     - An exclusion that does not name the driver fails CI either way
     - high
     - The key is ``excluded:MODEL:NET:CORNER:DRIVER`` and staleness is judged per driver
     - ``tests/test_pending.py``
   * - C5
     - D + Dᵀ is singular on the RLC line, so the Riccati form fails
     - high
     - Not built yet; the Lur'e equations are to be solved by deflating subspaces there
     - ``unbuilt:bt:positive-real``
   * - D1
     - The Tcl file named a Yosys flop pin as SPEF does (``u\.count\[3\]\$_DFFE_PP_:Q``); OpenSTA
       found no such pin, and since that was the first line, sourcing the file applied nothing
     - high
     - Pin names in the Tcl file are OpenSTA's own: escapes removed, ``INST/PIN``, braced for Tcl
     - ``tests/test_spef.py`` (names), ``tests/test_design.py`` (OpenSTA sources our Tcl file for the
       counter with no error)
   * - D2
     - ``avtrunc reduce --cell`` named one driver cell for every net of a design
     - high
     - Each net's cell comes from the ``*D`` entry of its driver pin; an unknown cell is an error
       naming the net, the cell and the SPEF line
     - ``tests/test_reduce.py`` (``nokit_inv_1``)
   * - D3
     - ``avtrunc reduce --sink-ff`` put one load on every sink pin
     - high
     - Each sink takes its pin capacitance from the corner's Liberty and a top-level port the load of
       ``[reduce] port_load_ff``; ``--sink-ff`` and ``--port-ff`` are optional overrides
     - ``tests/test_reduce.py``
   * - D4
     - A node joined a net when its name began with the net's name, so an instance named like a net
       could join it
     - medium
     - A node of net N is a pin in N's ``*CONN`` or an internal node ``N:integer``
     - ``tests/test_spef.py``
   * - D5
     - The proof put a point's whole load at every sink, four times the grid's load on
       tree_metal2_4sinks (1.86 pF at each sink behind buf_8, whose grid ends at 2.4 pF)
     - medium
     - A point's load is the net's total receiver load, shared among its sinks; the missed point
       stays as the stress point ``heavy_sinks``, judged under its own label
     - ``tests/test_proof_runs.py`` (R13), ``tests/test_pending.py`` (a stress miss leaves the
       net's grid points on the row); the stress point in every buf_8 bench
   * - D6
     - On tree_metal2_4sinks behind buf_8 the near tap ld1:A fell with a slew 17.5 % short at
       tt_1p20V_25C (1.86 pF over four sinks, sign-off run at commit 04c089e, before the fix), and
       the slew missed at every grid load. Two moments give it no stable pair of poles (m2 > m1²),
       and one Elmore pole misses its fast start and slow tail
     - high
     - Such a sink takes two poles and a zero matched to three moments
     - ``tests/test_pi.py`` (the transfer by hand and just past its limit), ``tests/test_subckt.py``
       (the realised transfer in an ngspice AC run); rows ``pi_delay_buf_8`` and ``pi_slew_buf_8``
   * - D7
     - A bad corner, case or option printed argparse's usage text or a traceback, and ``prove``
       made its run folder before reading its inputs
     - low
     - One-line errors that list the valid corners and cases; every input is read before anything
       is written
     - ``tests/test_prove_command.py``, ``tests/test_reduce.py``
   * - D8
     - PRIMA's orthonormal basis wrote ladder_metal1_5mm with 33 Ω from the driver pin to ground and
       a web of negative resistors whose currents cancel at DC only to the digits written (2 blocks,
       tt_1p20V_25C bench run during this work)
     - medium
     - The basis is changed, within the same span, so that its columns sum to the all-ones vector;
       the reduced G then keeps zero row sums, and the subcircuit has no resistor to ground
     - ``tests/test_prima.py`` (no resistor to ground in the written tree model); rows ``dc_leak_*``
   * - D9
     - The plan gives 56 fF to ground on each line of the coupled pair, which keeps about half of
       the facing edge's fringe. Magic's extraction of the same pair (``tests/cases/coupled_pair_magic.tcl``)
       gives 40.1 fF to ground and 227.7 fF of coupling, so the facing fringe is nearly all shielded
     - low
     - The generator keeps the area term, the outer edge's fringe and the part of the facing
       edge's fringe that Magic's fringe halo lets past the neighbour, (2/pi) atan(0.02 a s) with a
       the area capacitance in aF/um^2 and s the spacing in um: 40.12 fF at 0.28 um, against
       Magic's 40.14 fF, and 46.86 fF for the spaced pair at 1.1 um, against 46.88 fF. The coupling
       is the kit's side-wall rule as written, 231.5 fF and 38.41 fF, which Magic gives 1.7 % and
       0.3 % lower
     - ``tests/test_coupled.py`` (both totals of both pairs against a hand calculation from the
       rules, and against Magic's extraction of each pair)
   * - D10
     - With a huge holding resistance the held pi does not take the floating aggressor's moments.
       Y(0) and y1 stay those of the grounded aggressor at any finite resistance, because the
       aggressor sits at its rail at DC. Only C_near tends to the floating net's capacitance,
       while C_far hangs behind a resistance that tends to the hold
     - low
     - None needed. The limit is stated in the test, which holds C_near to the floating y1
       within 1e-9 at 1e15 Ω
     - ``tests/test_coupled.py``
   * - D11
     - Magic 8.3.629's ``extresist`` merges series resistors and leaves the whole ground
       capacitance on one node, so magic_metal3_wire is one resistor and one capacitor at the
       sink. ``extresist`` also crashes when one net has two ports
     - medium
     - The script extracts the resistance with the driver as the only port, then makes the sink a
       port and extracts again without resistance. The proof of this case therefore exercises a
       lumped RC only. The metal comparison still holds, within 0.3 % in C and 5.5 % in R (the
       via stacks add 36 Ω)
     - ``tests/test_magic.py``; ``tests/cases/magic_metal3_wire/metal_comparison.md``
   * - E1
     - A routed design would get the coupled pi that the proof lists as failing. A routed gcd has
       427 coupled nets among its 430, and coupled_metal2_1mm, the only coupled case proven, misses
       with the held pi in all 16 of its rows, by 28 % in delay behind inv_1 at ss_0p675V_125C.
       Grounding an aggressor driven from a port would time two equal wires 1.7 times apart
     - high
     - ``avtrunc reduce`` writes a coupled net as a held pi only where its coupling share is at
       most ``[reduce] coupled_pi_max_share``. That limit is the share of a coupled case whose pi
       passes behind every proof driver, and it stays 0 until one does. Every other coupled net,
       and every net with an aggressor driven by a top-level input port, is passed through as its
       ``*D_NET`` and counted
     - ``tests/test_reduce_held.py`` (the share rule just past its limit both ways, and the pass-through
       of an aggressor driven from a port), ``tests/test_design.py`` (OpenSTA accepts the reduced
       counter design). The second pair, coupled_metal2_1mm_spaced at the design's 90th-percentile
       share (0.450), misses too: on slew behind buf_8 at three corners, by up to 2.35 times the
       allowance, and behind mux2_2 at tt_1p20V_25C (its rows in ``signoff/pending``), so the limit
       stays 0
   * - E2
     - Reduce and the OpenSTA acceptance could not run at the low-supply corners. A sink's pin
       capacitance comes from the corner's Liberty, and the kit ships none at 0.75 V and 0.675 V,
       while our own Liberty holds only six cells
     - high
     - At those corners ``avtrunc reduce`` measures each sink pin in ngspice as charge over swing,
       in a state that the cell's Liberty function gives and that its outputs are checked to hold,
       and caches the runs. A clock gate as a sink is not measured yet
       (``unbuilt:reduce:statetable-sink-pins``). A design's OpenSTA acceptance runs at the two kit
       corners
     - ``tests/test_pins.py`` (inv_1 at ss_0p675V_125C within 1 % of our Liberty, the flop's pins
       in a known state and within a factor of root 2 of the kit's table, a hand calculation of one
       run), ``tests/test_reduce.py`` (the loads written are the measured ones)
   * - E3
     - The CI budget did not close. Its sums came to 53 min for Release 1 and about 68 min with
       Release 2, against 45 min
     - high
     - ``make proof`` runs the nine configured points, and only a miss of a written model becomes a
       stress point, the worst for each model, net and driver. Release 2 models are played back in
       CI behind one driver at two corners. Each item has one budget, and all of them stand in one
       table
     - The CI time printed by ``.ci/run`` on a clean clone pinned to two cores, and the
       count-and-cost table under Proof cost in ``doc/benchmarks.md`` (six drivers, the CI sample
       and ``make proof``), with each case's runs in ``doc/proof_cost.md``.
       ``make proof`` lists its stress point candidates in ``reports/proof.md``
       (``tests/test_report.py``)
   * - E4
     - A diagonal CI sample missed where the errors sit. Of the 192 worst figures in the proof
       report, 82 lie off the diagonal, most of them at the lightest load
     - medium
     - The CI sample takes the lightest-load interval at the first, middle and last slew interval,
       and the fastest slew at the heaviest load. These points hold 173 of the 192
     - ``[proof] sample`` in ``config/avtrunc.toml``, run by every bench in
       ``signoff/nets.toml``. ``tests/test_points.py`` checks that it is those four points, on a
       10 by 7 grid, and that a stress point joins it
   * - F1
     - A full net's window of five times its slowest 50 % delay could end with a sink still on the
       tail of its edge. A coupled victim sat up to 2.1 % of the supply off its rail when the input
       turned (behind mux2_2 at tt_0p75V_25C, aggressor held low), so the second edge started from
       the first one's tail. Behind buf_8 at ss_0p675V_125C, held low, the pi's worst delay ratio
       read 1.80 with that tail and 1.09 once the window was long enough
     - medium
     - Every sink of the full net must sit within ``[proof] settle_pct`` (0.5 %) of the supply of
       its rail when the input turns and at the end of the run, or the window doubles
     - ``tests/test_settle.py``, and the settle check of the batch second simulation in
       ``tests/test_second_simulation.py``
   * - G1
     - With a slow input the stacked cells' output crosses 50 % close to the input, so the delay
       passes through zero and the 2 ps floor is the whole allowance. Behind nand3_1 at
       tt_1p20V_25C and a 25 ns slew the delay runs from -378 ps at 1 fF to 235 ps at 12.2 fF, and
       linear interpolation at 6.6 fF missed by 30 ps
     - high
     - Each arc and corner gets its own grid, refined where an interval's midpoint or a grid cell's
       centre misses by more than 2.5 % or 1 ps, until every grid settles. The slew axes end per
       corner at the largest sink slew of the proof (20 ns and 40 ns at the 1.2 V-class corners,
       where they ran to 160 ns). In ``make library`` at f7b9801 every grid settled within 8
       passes, and the final probe of every grid cell's centre found no cell over 0.50 of the
       allowance. A cell whose final probe misses is left out of its corner's file and listed
     - the final probe (``config/library_probe.toml``) and ``tests/test_refine_probe.py``, which
       fails on a written cell without a result or with one over 1; ``benchmarks/grid_misses.py``
       in ``doc/benchmarks.md``; the ``arcs`` check of ``signoff/drivers.toml``
   * - G2
     - A 0 V source in series with the load, put there to integrate the load's charge, stopped
       ngspice with "Timestep too small" on node vload#branch behind nand3_1 at one point
     - high
     - The load's charge is its capacitance times the output's voltage step over the window
     - ``tests/test_characterize_spice.py`` works out the energy of one edge by hand
   * - G3
     - ``[[rebuilt]]`` compares whole files, and the CI sample holds two of the three cells
     - medium
     - The committed file is cut to the sample's cells (``avtrunc/liberty/cut.py``) beside the
       rebuilt one
     - ``tests/test_cut.py``, and the ``rebuilt`` check
   * - G4
     - Yosys's ABC maps only onto a library with a two-input AND, NAND, OR or NOR, and our cells
       have none, so ``abc -liberty`` stopped on an assertion
     - medium
     - The mapping run adds a pseudo-cell, nand3_1 with two inputs joined, in its own folder, and
       a techmap turns it back into nand3_1 before the cell check and the equivalence proof
     - ``tests/test_mapping.py``
   * - G5
     - The CI sample of the driver Liberty outgrew its budget. With four refinement passes the
       nand3_1 grids at the 1.2 V-class corners held up to 1440 points an arc, the sample took
       1200 s of two cores against the plan's 5 min, and the whole CI 2697 s against 45 min
     - high
     - 1000 time steps a window, and the fault run writes inv_1 alone. With the per-corner grids
       of H3 the sample became inv_1 at four corners and nand3_1 at ss_0p675V_125C: 2418 runs and
       261 s of two cores in the clean-clone run at aee148e, 21 s over its 4 min plan, and 176 s
       at f090b6a on a quieter machine
     - the time printed by ``.ci/run``; the Driver library cost table in ``doc/benchmarks.md``
   * - G6
     - The step of a window over its time points is set by the window, and at a slow input the
       window is mostly the ramp. At 113 ns the proof's step is about 0.1 ns against the 2 ps
       floor of the allowance, and against 8000 points the proof at 2000 moved 11 records by up to
       0.057 of their allowance. Characterisation at 1000 moved a nand3_1 delay at tt_1p20V_25C
       from -6.77 ps to -11.33 ps, 2.28 times the allowance
     - high
     - No cheaper setting passes, so the proof stays at 2000 and characterisation at 1000 points a
       window. On the per-corner grids of H3 no committed entry moves by more than 0.60 of the
       allowance against 8000 points (``time_step.py committed``). A step sized from the output
       edge is open
     - ``benchmarks/time_step.py`` and its ``committed`` mode, the Time step section of
       ``doc/benchmarks.md``; ``tests/test_steps.py`` and ``tests/test_time_step.py``
   * - G7
     - A pulse's second edge starts after a short hold. a221oi_1 A1's table at ss_1p08V_125C gave
       142.2 ps where a run from the operating point gives 159.5 ps
     - high
     - Each edge runs from the operating point
     - ``tests/test_characterize_spice.py``; the ``settled_start_*`` rows of ``signoff/drivers.toml``
   * - H1
     - A pin capacitance matched to a stage's delay would fail sign-off. inv_1 A at ss_0p675V_125C
       matches at 2.05 fF to 2.24 fF depending on the stage, while ``signoff`` measures 3.318 fF
       by charge over swing and accepts down to 2.46 fF
     - high
     - The pin capacitance stays charge over swing, the measure ``signoff`` uses, and no
       delay-matched measure is built
     - the ``arcs`` check of ``signoff/drivers.toml`` (pin capacitance within a factor of 1.35);
       the table of our capacitance beside the kit's in ``reports/liberty.md`` comes with issue 27
   * - H2
     - No single lumped capacitance holds a real receiver on a short net. Behind nand3_1 at
       tt_1p20V_25C with four inv_1 receivers, the capacitance that matches the fall delay gives a
       driver-output slew about a third short of the real receivers'
     - high
     - No gate on a lumped match. The short net becomes a case of the path proof, where delay is
       held to 10 % and a slew miss is listed with its figure
     - issue 28 (``short_metal2_4sinks`` and the path rows); until then the rows
       ``unbuilt:opensta:paths`` and ``unbuilt:opensta:path-slew`` of ``signoff/pending``
   * - H3
     - Per-corner axes as first written broke the proof's point rule: ending inv_1's load axis at
       ladder_metal1_5mm with its receiver (0.427 pF) puts the heaviest point's whole load at
       0.785 pF, past the axis. OpenSTA also times past a table's last index without a warning
     - high
     - The load axis of each driver ends at the first index that holds the heaviest net plus the
       heaviest point's receiver load, the same at every corner. The slew axis of every driver
       ends per corner at the first index at or above the largest sink slew of the proof's grid
       points (``avtrunc axes``). The last indices are written as ``max_transition`` and
       ``max_capacitance``
     - ``tests/test_axes.py`` (both rules, the records reader, the configured figures against
       ``reports/proof.md``); the R13 tests in ``tests/test_proof_runs.py``; the bench's own R13
       refusal in every proof run. The OpenSTA check of ``max_slew`` and ``max_capacitance`` comes
       with issue 28
   * - H4
     - The CI budget did not add up: the rows summed to 60 min before installation and the demo
     - medium
     - Each row carries its measured cost. The CI characterisation sample becomes inv_1 at four
       corners and nand3_1 at ss_0p675V_125C, and the doubled-length fault writes the one corner
       its ``fails`` names
     - the whole CI time pinned to two cores, in the CI cost section of ``doc/benchmarks.md``
   * - H5
     - A cell left out at one corner would break the parts that need it: the CI sample would write
       the cell that the committed file lacks, so ``[[rebuilt]]`` would fail
     - medium
     - The CI sample reads the committed final-probe results and leaves out the same cells.
       sg13g2_inv_1, the receiver and holder of every proof, may not be left out, and ``make
       library`` fails if its final probe misses. The path rows of a left-out cell wait for
       issue 28
     - ``tests/test_refine_probe.py`` (the sample's cell list and the written cells against the
       probe results, every written cell within the allowance)
   * - J1
     - A net with no internal state broke the order rules. magic_metal3_wire is one resistor
       between its two pins, so an order of 1 would stop the frequency bench there, and
       ``reduce --method bt`` at the first short net of a routed design
     - high
     - A net with no more states than the order is kept exactly with a bound of 0, and the report
       says so. Such a bound is held to a round-off floor of 1e-9 of the net's largest admittance
       on the grid
     - the frequency bench over every case net (magic_metal3_wire and short_metal2_4sinks are kept
       exactly); ``tests/test_bt.py`` (the nets kept exactly by name, an order at and above the
       state count, the floor just inside and just past)
   * - J2
     - Rows that hold at one corner ran at all four. ``no_corners`` only drops the check that a
       bench read the corner's header, so the frequency bench would run four times and one-corner
       playback rows would find no value at the other three
     - high
     - The frequency rows name tt_1p20V_25C with the reason. Playback rows come with the
       realisation
     - the nets sign-off in CI (rows ``bt_bound``, ``bt_unstable_poles`` and ``bt_dc_leak``, and the
       fault run on ``bt_bound``)
   * - J3
     - The budget had no room for the frequency bench, and its dense figure was a guess
     - medium
     - The frequency bench with its fault run has 1 min, and the dense route is measured
     - ``benchmarks/bt_dense.py`` (Dense balanced truncation in ``doc/benchmarks.md``); the whole CI
       time in the CI cost section of ``doc/benchmarks.md``
