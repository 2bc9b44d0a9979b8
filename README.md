# avtrunc

avtrunc reduces RC nets of IHP SG13G2 designs to O'Brien and Savarino pi models and to PRIMA
models, and proves in ngspice, behind real SG13G2 cells, that each model keeps the delay and slew
of the full net. The pi is written as `*R_NET` SPEF and as an OpenSTA Tcl file that sets the same
pi for both output edges. A PRIMA model keeps every pin of the net as a node and is written as an
ngspice subcircuit of resistors and capacitors (some of them negative).

## Set-up

    make demo    # installs, then proves ladder_metal2_2mm behind sg13g2_inv_1 at tt_1p20V_25C
    make test    # installs, runs the tests and the demo, then the sign-off
    make proof   # every driver at every corner on nine points, then reports/proof.md
    make library # refines the table grids, then writes the driver Liberty of every corner

The project needs the ihp-sg13g2 kit in `$PDK_ROOT`, ngspice 45 with libngspice, OpenSTA (`sta`),
Yosys, Magic 8.3, and the sign-off command `signoff`. `make test` runs `signoff run signoff/drivers.toml`
and `signoff run signoff/nets.toml`, and only the last line `SIGNOFF PASS` of each is signed off. `SIGNOFF OPEN` means that everything that failed
stands in `signoff/pending`, which `make test` prints.

The demo prints, for every proof point, sink and edge, the full net's and the pi's delay and slew
in ps, the error in ps and in %, and the ratio of the error to its allowance (5 % of the full net's
value or 2 ps, whichever is larger). A ratio of 1 or less passes.

## Commands

| verb | does |
|---|---|
| `avtrunc cases` | writes the test nets into `tests/cases/` from kit metal data, as SPEF and SPICE |
| `avtrunc cases --design NETLIST` | writes the detailed SPEF of a mapped netlist (`tests/cases/counter/`) |
| `avtrunc reduce SPEF --out FILE` | writes each net's pi as `*R_NET` SPEF in FILE and as OpenSTA Tcl beside it, and each coupled net that gets no pi as its `*D_NET` |
| `avtrunc reduce SPEF --out FILE --method prima` | writes each net's PRIMA model as an ngspice subcircuit in FILE (`--blocks N` sets the order) |
| `avtrunc prove --driver CELL --corner NAME` | proves the models of every case net behind one driver cell |
| `avtrunc bt-check` | reduces every case net by balanced truncation and measures each model against its Hankel bound on a frequency grid (`--order N` overrides `[bt] order`) |
| `avtrunc report` | writes `reports/proof.md` from the proof records (`--missing` prints a `signoff/pending` row for each unlisted miss instead) |
| `avtrunc paths --driver CELL --corner NAME` | times driver and wire of every case net in OpenSTA with our Liberty and pi, against the same path in ngspice |
| `avtrunc paths-report` | writes `reports/paths.md` from the paths records (`--missing` as for `avtrunc report`) |
| `avtrunc characterize --corner NAME` | writes `liberty/avtrunc_sg13g2_NAME.lib` from ngspice runs of the library cells (`--cell` picks cells) |
| `avtrunc characterize --refine` | adds grid points where interpolation misses, at every corner, into `config/library_grids.toml`, then probes every grid cell's centre into `config/library_probe.toml` and lists each cell it leaves out in `signoff/pending`; with `--cell` it rewrites only the entries of the named cells |
| `avtrunc characterize --probe` | runs the final probe alone on the grids of `config/library_grids.toml`, at every corner, into `config/library_probe.toml`, and lists the cells it leaves out as `--refine` does |
| `avtrunc settled-probe --corner NAME` | runs every timing group of a corner's Liberty from the operating point at four grid-cell centres a table and prints each cell's worst ratio to the tables (bench `settled_start` of `signoff/drivers.toml`) |
| `avtrunc axes` | reads the largest sink slew of each corner from the records of `make proof`, and measures the heaviest net, for `[grid]` |
| `avtrunc liberty-report --run TEXT` | writes `reports/liberty.md` from signoff's report of `signoff/drivers.toml` |
| `avtrunc pending` | fails when an accuracy row stands on `signoff/pending` |

`avtrunc reduce` takes each net's driver cell from the `*D` entry of its driver pin and each sink's
load from its pin capacitance in the corner's Liberty (`--corner`, default `tt_1p20V_25C`). The kit
ships Liberty for the two 1.2 V-class corners only. At tt_0p75V_25C and ss_0p675V_125C reduce
measures each sink pin in ngspice instead, by charge over swing as for the proof's receiver: a
pulse of `[receiver] pin_slew_ns` into the cell alone, with its other inputs in the first state (in
binary order) in which an output follows the pin, and a flop or latch first cleared, preset or
loaded and then held so that the pulse cannot change it. Each output is checked at its rail before,
at the turn and after. The cell functions and the Tcl file's units come from the kit's typical
Liberty, and the runs are cached under `--cache`. A clock gate as a sink is not measured yet (its
storage is a statetable) and stops the run with an error at its net. `--liberty` takes a Liberty
file instead. A top-level output port takes `[reduce] port_load_ff` from `config/avtrunc.toml`.
`--sink-ff` and `--port-ff` override the loads. Pin names in the Tcl file are OpenSTA's own, and the
values are in the units of the Liberty that gave the loads.

Every net of the file is written, and a routed design is coupled almost everywhere. A net without
coupling gets its pi. A coupled net gets a held pi when its coupling share (coupling over the net's
own capacitance) is at most `[reduce] coupled_pi_max_share`. For that pi the victim is joined with
the nets it couples to, one level deep, and each aggressor's driver pin is tied to ground through
the holding resistance of its own `*D` cell at the corner, in the state with the lower resistance.
That resistance is measured with ngspice `tf` once per cell pin, state and corner, and cached under
`--cache` (default `build`). A combinational cell is held by the first input vector, in binary
order, that its Liberty function maps to the level, and a flop by the state that an operating point
with every input at ground gives it. Couplings of an aggressor to a third net, and to a net that
the file does not hold, go to ground. Every other coupled net, and every net with an aggressor
driven by a top-level input port, is written unchanged as its `*D_NET`, so OpenSTA reduces it as it
does the raw file. The limit is the share of the largest-share coupled case whose pi passes behind
every proof driver at every corner. Neither coupled case passes, so the limit is 0 and reduce writes
a pi for uncoupled nets only: at a share of 0.852 (coupled_metal2_1mm) the held pi misses behind
every driver, and at 0.450 (coupled_metal2_1mm_spaced, the routed gcd's 90th percentile) it still
misses on slew behind sg13g2_buf_8 at three corners, by up to 2.35 times the allowance, and behind
sg13g2_mux2_2 at tt_1p20V_25C (`reports/proof.md`, the steps of `make proof` on 2026-12-23 at commit
0d0b656). There the pi's sink slew is too fast (0.0631 ns against the full net's 0.0715 ns behind
buf_8 at tt_1p20V_25C, aggressor held high), while the PRIMA model of the same pair passes with a
worst ratio of 0.0024. A coupling of exactly 0 is dropped as the
file is read and counted in the summary, and a net whose only couplings are 0 is uncoupled.

The last lines give the counts of pin and holding runs and one summary line. On the counter design
(`tests/cases/counter/counter.spef`) at tt_1p20V_25C, with the limit raised to 0.3 as
`tests/test_design.py` sets it, a run with an empty cache prints:

    holding resistance of 2 cell pins at tt_1p20V_25C: 6 ngspice runs, 0 from the cache
    summary: 6 nets reduced (2 uncoupled, 4 held), 9 passed through (8 with coupling share above 0.3, 1 with a port-driven aggressor), 5 aggressors held by a measured resistance, 14 couplings grounded, 0 zero couplings dropped as read (0 nets had no other)

and at ss_0p675V_125C with the configured limit of 0:

    sink pin capacitance of 2 cell pins at ss_0p675V_125C by charge over swing: 2 ngspice runs, 0 from the cache
    summary: 2 nets reduced (2 uncoupled, 0 held), 13 passed through (13 with coupling share above 0, 0 with a port-driven aggressor), 0 aggressors held by a measured resistance, 0 couplings grounded, 0 zero couplings dropped as read (0 nets had no other)

A coupling listed by both of its nets must give the same value in both, and a negative value or an
aggressor cell that the Liberty does not hold is an error at its line.

`--method prima` writes one subcircuit for each net that no earlier subcircuit holds, joined with the
nets it couples to that no earlier subcircuit holds, whose pins stay ports. Couplings to any other
net go to ground.

The PRIMA order is a number of Krylov blocks. Each block has one column a pin, and one more for
each pin with capacitance to an inner node of the net (common once coupled nets are joined), so a
net with p pins, c of them such, and q blocks has at most (p + c)·q reduced nodes. `[prima] blocks` in `config/avtrunc.toml` sets it for
every net, and `[prima.blocks_by_net]` for single nets. Two blocks pass every case behind all six
proof drivers at all four corners, with a worst ratio of 0.0154 (buf_8 on ladder_metal1_5mm at
tt_1p20V_25C) over the nine points of the steps of `make proof` on 2026-12-23 at commit 0d0b656 in
`reports/proof.md`. One block misses on the
ladders behind sg13g2_buf_8 (`benchmarks/least_blocks.py`, run behind inv_1 and buf_8 only).

## Balanced truncation

`avtrunc/reduce/bt.py` reduces a net by balanced truncation with every pin a port and keeps Y(0)
by residualising the discarded states. `[bt] order` sets the states kept (4), and
`[bt.order_by_net]` sets it for single nets. `avtrunc bt-check` is the frequency bench that
`signoff` runs once (`bt_frequency`), and its rows `bt_bound`, `bt_unstable_poles` and `bt_dc_leak`
name tt_1p20V_25C with the reason. The models are not played back in ngspice yet
(`unbuilt:bt:realisation`). The method, the bound, its rule at zero and the figures of the case
nets are in `doc/balanced_truncation.md`.

## Proof

`avtrunc prove` runs inside `signoff` as one command bench a driver, and can be run alone with
`--case` to pick nets, `--slew-intervals` and `--load-intervals` to pick grid intervals, and
`--table` for the per-point table. Every verb takes `--help`. Each driver reaches the net through
the arc declared in `config/avtrunc.toml`, with its other inputs tied to the levels given there:

| driver | arc | side inputs | sense |
|---|---|---|---|
| sg13g2_inv_1 | A to Y | | negative_unate |
| sg13g2_buf_8 | A to X | | positive_unate |
| sg13g2_nand3_1 | A to Y | B = 1, C = 1 | negative_unate |
| sg13g2_a221oi_1 | A1 to Y | A2 = 1, B1 = 0, B2 = 0, C1 = 0 | negative_unate |
| sg13g2_mux2_2 | A0 to X | A1 = 0, S = 0 | positive_unate |
| sg13g2_xnor2_1 | A to Y | B = 0 | negative_unate |

In the proof each sink of a pi follows the pi's driver pin through a transfer matched to the
sink's first two moments (three, with a zero, where two give no stable pair of poles, and the
Elmore pole where neither does). The SPEF and Tcl files carry the pi and each sink's Elmore delay
alone, so OpenSTA forms each sink from one Elmore pole, which `avtrunc paths` checks.

Before anything runs, the arc of the driver, of the receiver and of each holder is held against
the kit's typical Liberty. The pins must exist, every other input must have a level, the declared
sense must equal the `timing_sense` of the kit's timing group whose `when` holds under the side
levels (or of the group without `when`), and the pin's function must switch with the input in that
sense. xnor2_1 with B = 0 takes the kit's `when : "!B"` group, which is negative_unate.

A driver's grid is its kit index values and the extra points of `[grid]`, up to where the proof
needs them (`avtrunc/liberty/axes.py`). The slew axis is set per corner, the same for every
driver, and ends at the first point at or above the largest sink slew that the proof's grid
points produce at that corner behind any driver (`[grid.sink_slew_ns]`), since the next cell is
timed with that slew. `avtrunc axes` reads those slews from the records of `make proof` and
`reports/proof.md` lists them. The load axis of a driver is the same at every corner and ends at
the first point that holds the heaviest net (wire and receiver pins, `heaviest_net_pf`) plus the
receiver load of the heaviest proof point, so that every case's whole load lies inside it (R13).
Proof points sit at the geometric middle of grid intervals. Each point's window is at least five
times the full net's slowest 50 % delay, and is doubled until every sink of the full net sits
within 0.5 % of the supply of its rail when the input turns and at the end (`[proof]
settle_pct`). The largest time step is the window over `[proof] time_points` (2000), or over
`[library] time_points` (1000) in characterisation. `"ngspice"` there leaves the step to
ngspice, which the time-step study in `doc/benchmarks.md` found unusable.

The benches in CI run a fixed sample, `[proof] sample`: the lightest-load interval at the first,
middle and last slew interval, and the fastest slew at the heaviest load. Every `[[stress]]` point
of the driver joins it. `make proof` runs every driver at every corner on the nine points of
`[proof] intervals` (first, middle and last in each axis, `avtrunc prove --points nine`, with
`PROOF_JOBS` runs side by side) and writes `reports/proof.md`, which names the run. Where a model
that the sample passes misses at one of the other points, the report gives the worst such point
for each model, net and driver as a `[[stress]]` entry to add. A model is written at a corner only where every point of its net passes,
stress points included.

Every model that a bench plays back or writes is checked first. `dc_leak_ratio` is its largest DC
pin current in an ngspice operating point, with its pins held at the supply, over the current of a
1 GΩ leak, and must be at most 1. `unstable_poles` counts the poles whose real part is not below
−10⁻⁹·|p|, and must be 0. A model that fails either is not simulated, its points take a ratio of
1000, and it is not written. `avtrunc reduce --method prima` makes the same two checks on the
model's matrices and refuses to write a model that fails.

## Paths in OpenSTA

`avtrunc paths` runs inside `signoff` as one command bench a driver (`paths_CELL` in
`signoff/nets.toml`), on the same points as the proof bench of that driver. For every case net and
point it places one copy of the path in a Verilog netlist: the driver, with its side inputs on
ports held by `set_case_analysis` at the proof arc's levels, and at each sink the receiver that
the case names, with its other inputs tied to constants. The copy's net gets our pi, fitted at the
point's loads as the proof fits it, written both as `*R_NET` SPEF and as a Tcl file. OpenSTA reads
our Liberty of the corner, takes the point's slew with `set_input_transition`, and reports the
arrival (`report_arrival`), the slew (`report_slews`) and the driver arc (`report_dcalc`) at every
receiver pin. Rising outputs come from a run with the SPEF alone and falling outputs from a run with
the Tcl file, since OpenSTA 3.1.0 keeps an `*R_NET` pi under the rising edge only. The ngspice side
is the proof's own run of the full net with the transistor-level driver and receivers, read back
from the cache where the proof bench ran first.

| figure | meaning | bound |
|---|---|---|
| `path_ratio` | worst path delay error over 10 % of the ngspice delay | at most 1 |
| `path_slew_ratio` | worst receiver-pin slew error over 5 % or 2 ps | at most 1 |
| `path_stale_exclusions` | listed paths that pass | 0 |
| `spef_warnings` | OpenSTA warnings and errors while the SPEF and Tcl files are read | 0 |
| `spef_tcl_delta` | largest difference of rising arrival between the SPEF alone and the Tcl file, in ps | at most 0.5 |

Every OpenSTA run ends with `report_check_types -max_slew -max_capacitance -violators`, and any
violation fails the bench, because OpenSTA extrapolates past the last table index without a
warning. A point whose whole load lies past the driver's `max_capacitance`, or whose input slew lies
past its `max_transition`, is not timed at all. It counts as a miss with a ratio of 1000 and its
reason (the `heavy_sinks` stress point behind sg13g2_buf_8 puts 7.6 pF on a table that ends at
2.4 pF). A net that misses is listed in `signoff/pending` as `excluded:path:NET:CORNER:DRIVER`,
which leaves out both figures, or as `excluded:path_slew:NET:CORNER:DRIVER` where only its slew
misses. The paths bench writes the pi only of the nets that pass both, and of those the proof keeps.
A cell left out of our Liberty at a corner has no path rows there: sg13g2_mux2_2 has no paths bench,
and the rows of sg13g2_a221oi_1 leave out tt_1p20V_25C.

The same points are also timed, for comparison only, from the detailed SPEF of the case with the
point's load at each sink, reduced by OpenSTA's delay calculators dmp_ceff_elmore and
dmp_ceff_two_pole (OpenSTA 3.1.0 has no `read_spef -reduce_to`, and `read_spef -reduce` under
dmp_ceff_two_pole gives each load pin the driver's own arrival, so the file is read whole). At the
two kit corners our pi is also timed with the kit's Liberty. `avtrunc paths-report` sets these
beside ours in `reports/paths.md`.

In `reports/paths.md` (`signoff run signoff/nets.toml --only spec` on 2026-12-25 at commit a4bf746,
on the rebuilt Liberty) the rows pass behind every driver at every corner where its Liberty is
written, but only because 48 paths are listed for delay and 67 more for slew alone. The short
net misses in delay behind every driver but sg13g2_buf_8, by 1.57 to 2.57 of the 10 % allowance, and is always
late: the receivers' lumped pins, taken by charge over the whole edge, load the driver more than
the real gates do before the 50 % point. Its slew misses behind every driver (1.15 to 5.19 of the
allowance), short at the 1.2 V-class corners and either way at the low-supply ones. Behind
sg13g2_a221oi_1 every net misses on the rising receiver-pin slew, where OpenSTA is about a fifth
slow (ladder_metal1_5mm at tt_0p75V_25C, 17.98 ns against 14.60 ns) although the driver's own
table agrees with ngspice there. The wire that
Magic extracts as one resistor and one capacitor misses in delay behind sg13g2_buf_8 at every
corner (up to 3.14) and behind inv_1 and nand3_1 at tt_1p20V_25C. Its pi has no near capacitance
(C2 = 0), and there OpenSTA's arrival and `report_dcalc` also disagree by about 0.2 ns. Most of
the other misses are slews, since OpenSTA puts one Elmore pole between the driver and each sink
(ladder_metal1_5mm, 2.36 of the allowance behind sg13g2_inv_1 at tt_1p20V_25C). On the uncoupled nets OpenSTA's own pi and Elmore
reduction of the detailed net comes within 0.03 of our pi in delay ratio and 0.06 in slew ratio,
which checks the numbers of our SPEF and Tcl files. On the coupled pair that reduction grounds the
coupling and is up to 10.4 of the allowance late behind sg13g2_inv_1, against 2.5 for our pi held
as in the proof.

## Driver library

`avtrunc characterize --corner NAME` writes `liberty/avtrunc_sg13g2_NAME.lib` for the cells of
`[library] cells` in `config/avtrunc.toml` (the six proof drivers), from our own ngspice runs. Each
cell's netlist is copied from the kit into `build/cells/` first and characterised from the copy,
while `signoff` simulates the kit's own netlist. The function comes from the kit's typical Liberty
and must agree with the kit's Verilog model on every input vector. The area comes from the kit's
LEF, and the units and thresholds from the kit's Liberty header. No number of a kit table goes
into the file.

Every input pin is an arc for each state of the other inputs in which the output follows it, read
off the function. For nand3_1 that is A with B = C = 1, B with A = C = 1 and C with A = B = 1, each
negative unate. a221oi_1 has three side states for each of A1, A2, B1 and B2 and nine for C1.
mux2_2 has two for each input, and S is positive unate with A0 = 0, A1 = 1 and negative unate with
A0 = 1, A1 = 0. xnor2_1 A follows B = 1 and inverts with B = 0, and B likewise. A side level that
keeps the output from switching is an error. One deck is loaded for each arc and corner, and each
grid point alters its slew, load and window, as in the proof. The input is a straight ramp. Each
output edge has its own run, which starts from the operating point with the switching input at its
first level, so the inner nodes of the series stacks have settled as after a long hold. An edge
taken after a short hold is faster. a221oi_1 A1 with A2 = 1 at ss_1p08V_125C, 0.0576 ns and 2.4 fF,
gives a rising delay of 144.9 ps after 1 ns of hold, 152.2 ps after 10 ns, 157.4 ps after 100 ns and
159.4 ps from the operating point (batch ngspice on the deck of `tests/test_characterize_spice.py`,
on 2026-12-24, which holds the first and last of these as a test). The window of each point is
doubled until the output of both runs sits within `[proof] settle_pct` of its first rail before
the input moves and of the other rail at the end. A run that fails, or a window that never
settles, stops the corner, and its file is left as it was.

A pin with one side state gets one timing group without `when`. A pin with several gets a group
for each state, with its `when` and the sense that the state gives, and a group without `when` that
takes at every grid point the largest delay over the states and, apart from it, the largest slew.
That group is `non_unate` where the states' senses differ (xnor2_1 A and B, mux2_2 S). Its
internal energy is left to the states' own `internal_power` groups, so each transition is counted
once. The input capacitance is measured in every side state and the largest rise, fall and mean
are written. After a corner's file is written, each proof driver's arc of `[driver.CELL]` must be
one of its groups, the one whose `when` holds at the side levels, with the declared sense.

| figure | how it is measured |
|---|---|
| `cell_rise`, `cell_fall` | 50 % of the input to 50 % of the output |
| `rise_transition`, `fall_transition` | 20 % to 80 % of the output |
| `rise_power`, `fall_power` | supply charge over the edge's window times the supply, less the load capacitor's charge where the output rises, less the static leakage of the state before and after the input's 50 % crossing |
| `rise_capacitance`, `fall_capacitance` | charge over swing on the input, 0.1 ns ramp, output unloaded, the largest over the side states; `capacitance` is the largest mean of the two |
| `leakage_power` | supply current times supply in an operating point, for every input state; `cell_leakage_power` is their mean |

A falling output's internal energy can be negative at fast input slews. The input's rise couples
charge into the supply through the PMOS gate, and that charge comes back on the other edge.

Each pin has its own grid at each corner, which all its side states share. It starts from the
cell's proof grid at that corner, and `make library` refines it with `avtrunc characterize --refine`. Each pass simulates the
midpoint of every interval along both axes and the centre of every grid cell, and adds a midpoint
where linear interpolation of the ends misses ngspice by more than half of the allowance (2.5 %
or 1 ps) in any side state or in the group without `when`. Refinement stops when every grid settles, after `[library] refine_passes` passes (8), or
where a pass would take an axis past `[library] refine_most_points` points (40). Then every grid
cell's centre is simulated once more, the final probe, and its worst ratio over the 5 % or 2 ps
allowance for each arc, corner and table goes into `config/library_probe.toml` with the grid cell
that holds it. A cell with an arc whose final probe misses anywhere is left out of that corner's
file and listed in `signoff/pending` as `drivers:liberty:CELL/CORNER/present` with its worst
ratio, table and grid cell. sg13g2_inv_1, the receiver and holder of every proof, may not be left
out: `make library` fails if its final probe misses. A miss that the final probe cannot see, because
its own runs share the fault, is entered in `[[library.left_out]]` with the cell, the corner and the
measured error. The corner files leave such a cell out as well, and `make library` lists it in
`signoff/pending` under the same key, with that reason. Every refinement starts again from the proof
grids, so a second `make library` with a warm cache gives the same grids. The refinement uses
every core (`AVTRUNC_JOBS`), and the corner files are then written `LIBRARY_JOBS` at a time. In
`make library` at commit f7b9801 the last points were added in pass 7, pass 8 found every grid
settled, and the worst final-probe ratio was 0.50. a221oi_1, mux2_2 and xnor2_1 were refined on
their own at commit d2c197b (`--refine --cell`). Their grids settled by pass 6 with a worst
final-probe ratio of 0.50, except mux2_2 S, whose final probe misses by up to 3.85 at every
corner, so mux2_2 is left out of all four files (`doc/benchmarks.md`, Driver library grids).
Those grids were refined on runs of one pulse a point. When each edge got its own run, the grids
were kept, and `avtrunc characterize --probe` ran the final probe of inv_1, buf_8, nand3_1,
a221oi_1 and xnor2_1 again on them at commit a4bf746. Every cell passed at every corner, with a
worst ratio of 0.50. The corner files were then written from the same runs. mux2_2's grids and final probe are still those of the pulse runs.

The final probe compares the tables with runs of the same kind, so it cannot see a fault that
both share. Two probes of our own run the tables against runs of another kind. The first,
`benchmarks/step_probe.py`, runs the slowest points of each arc again with a time step 16 times
finer. Behind a slow input, the window over 1000 is too coarse a step for a fast output edge or a
short delay. There it finds mux2_2 S's rising slew 57 % long at tt_1p20V_25C (81.6 ps against
52.0 ps) and a221oi_1 C1's falling delay 5.7 ps short, so a221oi_1 is left out there too
(`doc/benchmarks.md`, Step probe). Every left-out cell and corner is listed in `signoff/pending`
with its figure.

The second, `avtrunc settled-probe`, is the bench `settled_start` of `signoff/drivers.toml`, with
one row for each written cell (at most 1). It reads a corner's file and runs every timing group of
every cell from the operating point on the kit's netlist that signoff hands it, at the centres of
the grid cells [0, 0], ["middle", 0], [-1, 0] and [0, -1] of each table, both edges, with a deck
of its own and a step four times finer than the library's. A group without `when` is held to the
slowest of its states there. On the files built with one pulse a point, as committed at a4bf746,
it missed by up to 2.16 of the allowance: a221oi_1 A1 when `A2&!B1&!B2&!C1` cell_rise at
ss_1p08V_125C (142.2 ps in the table against 159.4 ps), and xnor2_1 B when `A` cell_fall by 1.38
at tt_0p75V_25C and 1.60 at ss_0p675V_125C. On the rebuilt files every row passes in `signoff run
signoff/drivers.toml` on 2026-12-25. a221oi_1 is at most 0.43 and xnor2_1 at most 0.46. The worst
is 0.74, nand3_1 B cell_rise at ss_1p08V_125C under the slowest slew, where the delay is about
-30 ps and the 2 ps floor is the whole allowance.

A table from the settled start is not the slowest for every figure. After a short hold the
output's edge starts sooner but is slower, so the pulse's second edge gave transitions up to 2.67
of the allowance longer than the rebuilt tables (a221oi_1 A1 rise_transition at ss_1p08V_125C).
signoff's own runs of a `when` group agree with the settled start. The slower slew of a short hold
is listed in `signoff/pending` as `unbuilt:liberty:short-hold-slew`.

CI rebuilds the cells of `[library.sample]` (inv_1 at the four corners and nand3_1 at
ss_0p675V_125C), less those that the committed final probe leaves out (`make library-sample`), and
`signoff run signoff/drivers.toml` compares them with the committed files (`[[rebuilt]]`, 1 % or
0.5 ps). The check compares whole files, so the committed files are cut to the same cells first.
The same run re-simulates every table of the committed files and compares the two kit corners with
the kit's tables. `avtrunc liberty-report` writes `reports/liberty.md` from its report. In
`signoff run signoff/drivers.toml` on 2026-12-25 on the rebuilt files, all 1105 arcs items passed,
and read as `reports/liberty.md` reads them, the worst was 0.93 of the allowance (a221oi_1 C1 rise
delay between grid points at ss_1p08V_125C, 26.1 ps or 4.64 %) and every other cell's at most 0.48.
The median error against the kit's tables was 3.15 % at tt_1p20V_25C and 3.74 % at ss_1p08V_125C
(bound 25 % for a plain netlist).

The planted fault `doubled_length` (`tests/faults/doubled_length.sh`) doubles the length of the
NMOS of the inv_1 copy and writes the file of ss_0p675V_125C again, with inv_1 alone, from it.
signoff's `arcs` must then fail at inv_1. In the same run it failed on the fall delay at
ss_0p675V_125C, 434 ps in the table against 538 ps in ngspice at one grid point.

`tests/test_mapping.py` maps two small designs with Yosys onto each of our Liberty files and
proves each netlist equal to its RTL: `tests/cases/mapping/parity_vote.v`, which uses inv_1, buf_8
and nand3_1, and `tests/cases/mapping/select_aoi.v` (a word select and an and-or-invert), which
must use at least one of a221oi_1, mux2_2 and xnor2_1. Each new cell must be in the file, unless
the corner leaves it out and lists it. The kit's own Liberty, cut to the six cells, is mapped the
same way. ABC needs a two-input AND, NAND, OR or NOR, which our cells lack, so the run folder gets a pseudo-cell
(nand3_1 with two inputs joined) that a techmap turns back into nand3_1.

## Test cases

`avtrunc cases` writes each case of `config/avtrunc.toml` twice, as SPEF for avtrunc to read and as
a SPICE netlist of the full network for the proof, from the kit's Metal data (sheet resistance from
the ITF, area, fringe and side-wall capacitance from the Magic extraction rules).

| case | what it exercises |
|---|---|
| ladder_metal1_5mm | a long minimum-width Metal1 line (3.44 kΩ, 0.42 pF) |
| ladder_metal2_2mm | a long Metal2 line (880 Ω, 146 fF) |
| tree_metal2_4sinks | a branching net with sinks at different depths |
| coupled_metal2_1mm | two Metal2 lines 0.21 µm apart (231.5 fF coupling, 38.4 fF to ground on each) |
| coupled_metal2_1mm_spaced | the same pair 1.1 µm apart, a coupling share of 0.450 |
| short_metal2_4sinks | 20 µm of Metal2 (1.46 fF) into sg13g2_inv_1 A, sg13g2_nand3_1 A, sg13g2_nand3_1 C and sg13g2_buf_8 A, one every 5 µm, so the receivers' pins are most of the load |
| magic_metal3_wire | a bent Metal3 wire with via stacks to Metal1, drawn and extracted by Magic |

Every case names its driver pin `drv:Z` (and the coupled pairs their aggressor's `agg:Z`), a
placeholder that no kit cell has, and the demo's `pi.spef` and `pi.tcl` keep it, so rename it to
the driver's output pin (`drv:Y` or `drv:X`) before reading them onto a netlist.

A sink branch names its receiver (`receiver`, `pin` and `side` for the levels of its other
inputs), and takes the `[receiver]` cell otherwise. Each receiver's pin capacitance is measured by
charge over swing in the proof, and each receiver arc is held against the kit's Liberty like a
driver arc.

In the coupled pair, the victim is driven by the proof driver and the aggressor beside it is held
quiet by its own sg13g2_inv_1 with its input at a rail, once with its output low and once high. The
proof judges each held state apart, as `coupled_metal2_1mm@held_low` and `@held_high`. The victim's
pi is fitted with the aggressor's driver pin tied to ground through the holding resistance of that
inv_1 in that state at that corner, measured in ngspice (`tf` at the held point), because an ideal
rail there would make the victim up to twice as slow. PRIMA keeps all four pins of the pair, and its
playback holds the aggressor with the same cell as the full net's run. `avtrunc reduce` writes
PRIMA models of coupled nets this way. The pair's pi misses behind every driver at the two
1.2 V-class corners, and behind inv_1, buf_8, nand3_1 and mux2_2 at the low-supply corners too.
It passes in both held states only behind a221oi_1 and xnor2_1 at tt_0p75V_25C and
ss_0p675V_125C (`reports/proof.md`). So no coupled case yet sets how far `avtrunc reduce` writes a
held pi.

`avtrunc cases --magic SCRATCH` runs `tests/cases/magic_metal3_wire/draw.tcl` in Magic
(`magic -dnull -noconsole`) with the kit's technology file, and writes the layout, Magic's netlist,
the SPEF made from it and `metal_comparison.md`, which sets Magic's totals beside the generator's.

## Cross-check and benchmarks

The test suite runs one proof deck (sg13g2_inv_1 driving ladder_metal2_2mm at tt_1p20V_25C)
through InSpice 1.5, a PySpice fork, in its own process, and the delay and slew of both output
edges must match our ctypes engine within 0.1 %. Both load the same libngspice, so this checks our
binding to ngspice rather than the simulator. InSpice is pinned at 1.5 because the 1.6 releases
served for Python 3.11 use syntax that needs Python 3.12.

`benchmarks/` holds measurements that print counts and ratios from one run, never timed tests:

| script | measures |
|---|---|
| `prima_trees.py` | PRIMA on generated RC trees of 1,000, 10,000 and 100,000 nodes: time and peak memory, and how both grow |
| `alter_sweep.py` | a proof sweep with `alter` in one loaded deck against reloading the deck for every point |
| `least_blocks.py` | the least PRIMA block count at which each case passes, behind each driver at each corner |
| `proof_cost.py` | ngspice runs and seconds for each driver, case and corner, on pinned cores with a cold cache |
| `time_step.py` | the CI sample's figures and cost at several transient step settings against 8000 points a window; `committed` compares every committed Liberty entry with a run at 8000 |
| `step_probe.py` | the slowest points of each arc of the named cells at the library's time step against a step 16 times finer |
| `reduce_design.py` | `avtrunc reduce` on a generated design of 500 cells, pi and PRIMA, with a cold and a warm holding cache |
