# Benchmarks

The scripts in `benchmarks/` measure speed, memory and model order in one run each and print
counts and ratios. None of them runs in CI. The figures below come from runs on 2026-12-22 on the
8-core development machine, on the tree committed as 62e2b27 (the benchmark scripts themselves
had small changes to their output since), with the core pinning given for each run.

## PRIMA on large RC trees

`benchmarks/prima_trees.py --repeats 5`, pinned to one core (`taskset -c 5`), one BLAS thread.
Each tree is random with seed 1, has Metal2-like sections and 8 sinks, and is reduced with
2 blocks (18 reduced nodes). Every model matched the full net's Y(s) to within 1e-6 at a frequency
below the net's slowest pole, and Y(0)·1 stayed at round-off.

| nodes | stamp (s) | reduce_prima (s) | peak memory over baseline (MB) |
|---|---|---|---|
| 1,000 | 0.0019 | 0.0085 | 3.9 |
| 10,000 | 0.0093 | 0.0320 | 15.8 |
| 100,000 | 0.1126 | 0.3576 | 134.2 |

From 10,000 to 100,000 nodes the reduction time grows as n^1.05 and the memory as n^0.93, so
both are linear, as sparse LU of a tree should be. The 1,000-node figures are mostly fixed
first-use costs. `reduce_prima` stamps the net itself, so its time includes a second stamp.

## Alter against reloading

`benchmarks/alter_sweep.py --repeats 5`, one ngspice worker pinned to one core (`taskset -c 4`),
machine load 0.3. The 9 grid points of sg13g2_inv_1 into ladder_metal2_2mm at tt_1p20V_25C were
run once as `alter` runs of one loaded deck and once as 9 decks, each with a cold cache. The median
times were 3.65 s and 5.76 s, so `alter` gives 1.5 times the throughput (repeats from 1.24 to
1.63). Both modes gave identical delays. The worker start and the first model load are in both.

## PRIMA order

`benchmarks/least_blocks.py --most 3 --jobs 3`, run on the tree committed as 62e2b27 before its
last edits to printing. It proves every case with PRIMA alone at 1, 2 and 3 blocks. The table
gives the least block count that passes (worst delay and slew ratio at or below 1), and the worst
ratios at one block.

| case | driver | tt_1p20V_25C | ss_1p08V_125C | tt_0p75V_25C | ss_0p675V_125C |
|---|---|---|---|---|---|
| ladder_metal1_5mm | sg13g2_inv_1 | 2 (1.033 / 1.469) | 1 | 1 | 1 |
| ladder_metal1_5mm | sg13g2_buf_8 | 2 (0.337 / 3.348) | 2 (0.391 / 2.859) | 2 (0.713 / 2.426) | 2 (0.830 / 1.358) |
| ladder_metal2_2mm | sg13g2_inv_1 | 1 | 1 | 1 | 1 |
| ladder_metal2_2mm | sg13g2_buf_8 | 2 (0.378 / 1.901) | 2 (0.462 / 1.287) | 1 | 1 |
| tree_metal2_4sinks | sg13g2_inv_1 | 1 | 1 | 1 | 1 |
| tree_metal2_4sinks | sg13g2_buf_8 | 1 | 1 | 1 | 1 |
| tree_metal2_4sinks@heavy_sinks | sg13g2_buf_8 | 1 | 1 | 1 | 1 |

One block keeps Y(0) and the first moment, which is the Elmore delay but not the slew of a long
line behind a strong driver. Two blocks pass everywhere with a worst ratio of 0.014 (delay,
ladder_metal1_5mm behind buf_8 at tt_1p20V_25C), so `[prima] blocks = 2`.

## Proof cost

`doc/proof_cost.md` holds the ngspice runs and seconds of the CI sample for each driver, case and
corner, from `benchmarks/proof_cost.py --points sample` on cores 6 and 7 of the 8-core machine.
It ran on the tree of commit dc2d4e3 before that commit was made, while other proof runs used
the other six cores. Each case is proven alone with a cold cache, so the pin and holding runs are
paid once a case rather than once a bench.

| item | count | cost | measured by |
|---|---|---|---|
| CI sample, inv_1 | 548 ngspice runs over 4 corners and 5 cases | 238 s of 2 cores | `proof_cost.py` |
| CI sample, buf_8 (the heavy_sinks stress point included) | 467 | 221 s | `proof_cost.py` |
| CI sample, nand3_1 | 599 | 315 s | `proof_cost.py` |
| CI sample, a221oi_1 | 620 | 402 s | `proof_cost.py` |
| CI sample, mux2_2 | 495 | 333 s | `proof_cost.py` |
| CI sample, xnor2_1 | 606 | 374 s | `proof_cost.py` |
| CI sample, six drivers | 3335 | 1882 s of 2 cores, each case alone | `proof_cost.py` |
| the six benches inside `signoff run` | the same sample, corners side by side | 1018 s | clean-clone `.ci/run` at 9046a33, pinned to 2 cores |
| `make proof`, nine points | 6682 decks over six drivers and four corners | 14.9 min on 6 jobs (77 min of CPU) | run on the uncommitted tree of dc2d4e3, unpinned on 8 cores |
| whole CI | pytest (867 tests, 145 s), demo, sign-off with its fault run (60 s) | 1253 s | clean-clone `.ci/run` at 9046a33, pinned to 2 cores |

The stacked cells take 0.53 s to 0.67 s a run against 0.43 s to 0.47 s for inv_1 and buf_8. Behind
inv_1 and buf_8 the sample takes 1015 runs and 458 s, against 2001 runs and 701 s for their nine
points in the earlier table at commit 8db3c57. That is about half the runs and two thirds of the
time, not 4/9, because the pin, holding and window runs of a case do not shrink with its point
count. `make proof` at 77 min of CPU comes to about 39 min on
two cores, over the 35 min that the plan gives it. At 1253 s the whole CI run is inside its
45 min budget. The window settle check added at 5cc2a3d cost `make proof` 113 new ngspice runs
(the longer windows of some full nets and the playback of their models), under 2 % of its 6694
decks.

## Time step

Most of CI's cost is the transient step, so `benchmarks/time_step.py` runs the CI sample at
several step settings against a run at 8000 time points a window. The proof side runs all six
benches at the four corners (3520 records of delay and slew ratios), and the characterisation
side runs inv_1 and nand3_1 at the four corners on the committed grids. Each setting has its own
cold cache, and its cost is the CPU time of its commands and their ngspice workers. The study ran
on 2026-12-23 at commit afcbff7, unpinned on the 8-core machine with up to eight commands side by
side (`time_step.py proof --parallel 5` and `time_step.py library --parallel 3` at the same time).

A setting passes when every proof ratio moves by at most 0.02 (2 % of its allowance) and every
table value by at most 0.1 % or 0.05 ps, a tenth of the `[[rebuilt]]` tolerance. Energy tables
have no time floor, so an energy entry is held to 0.1 % of its table's largest value.

| proof `time_points` | ngspice runs | CPU s | runs a second and core | largest ratio change | largest change of a bench figure |
|---|---|---|---|---|---|
| 8000 | 2891 | 9545 | 0.30 | | |
| 2000 (the setting in use) | 2882 | 3589 | 0.80 | 0.057 (mux2_2, tt_1p20V_25C, slew 113 ns) | 0.011 |
| 1500 | 2886 | 2550 | 1.13 | 0.088 (mux2_2, tt_1p20V_25C, slew 113 ns) | 0.014 |
| 1000 | 2877 | 1917 | 1.50 | 0.071 (mux2_2, tt_0p75V_25C, slew 113 ns) | 0.044 |
| 500 | 2852 | 1294 | 2.20 | 0.30 (buf_8, ss_1p08V_125C, slew 28 ns) | 0.20 |
| 250 | 2857 | 1149 | 2.49 | 1.49 (buf_8, tt_1p20V_25C, slew 28 ns) | 1.20 |
| ngspice's own control | | | | inv_1 at ss_0p675V_125C never settled in 6 doublings | |

| library `time_points` | ngspice runs | CPU s | runs a second and core | largest change over its bound | largest change over the 5 % or 2 ps allowance |
|---|---|---|---|---|---|
| 8000 | 6873 | 12199 | 0.56 | | |
| 2000 | 6873 | 3991 | 1.72 | 29 (inv_1 rise_power, ss_0p675V_125C) | 0.51 |
| 1000 (the setting in use) | 6873 | 2691 | 2.55 | 91 (nand3_1 C->Y cell_rise, tt_1p20V_25C) | 2.28 |
| 500 | 6873 | 2125 | 3.23 | 188 | 4.70 |
| 250 | 6873 | 1708 | 4.02 | 1089 | 27.2 |
| ngspice's own control | | | | nand3_1 at tt_1p20V_25C stopped the corner | |

No setting up to 2000 passes on either side, so the study picks none and both settings stay as
they were. The cost falls with the step as expected (1000 points cost 0.53 of 2000 in the proof),
but the figures do not hold. The proof's misses at 2000 all sit at the slowest slew interval
(113 ns), where the window is mostly the input ramp and the delay allowance is the 2 ps floor, so
a step of a window over 2000 is about 0.1 ns against an allowance of 2 ps. At 1000 points the fast
slews move too (17 records at 42 ps). With ngspice's own step control the step over the flat parts
grows so large that windows never settle, and where they did settle the ratios came out up to
5000 off. A step sized from the output's edge rather than the window is the next thing to try.

The study is also the benchmark of simulation speed. A proof run at 2000 points takes 1.25 s of a
core on average, a characterisation run at 1000 points 0.39 s.

On the characterisation side the setting missed the arcs allowance itself on the grids of that
day, whose slew axes ran to 160 ns at every corner. Against 8000 points, 4 of 8988 timing entries
of nand3_1 at tt_1p20V_25C and 1 of 6048 at ss_1p08V_125C moved by more than 5 % or 2 ps, all
where a slow input drives a light load and the rising delay passes through zero.

On the per-corner grids of `make library` at f7b9801, whose slew axes end at 20 ns and 40 ns at
the 1.2 V-class corners, `benchmarks/time_step.py committed` (2026-12-23, run on the Liberty of
commit aee148e, 9706 s of CPU for the twelve cells and corners at 8000 points) characterised every
committed cell again at 8000 points a window and compared each time-table entry of the committed
files, written at 1000:

| corner | cell | time entries | over 0.1 % or 0.05 ps | over the allowance | worst over the allowance | where |
|---|---|---|---|---|---|---|
| tt_1p20V_25C | sg13g2_inv_1 | 1064 | 9 | 0 | 0.03 | Y<-A cell_rise row 17 column 0: 41.75 ps in the file, 41.70 ps at 8000 |
| tt_1p20V_25C | sg13g2_buf_8 | 400 | 76 | 0 | 0.23 | X<-A rise_transition row 9 column 2: 332.71 ps in the file, 328.87 ps at 8000 |
| tt_1p20V_25C | sg13g2_nand3_1 | 3544 | 133 | 0 | 0.30 | Y<-B cell_rise row 18 column 0: -44.24 ps in the file, -43.58 ps at 8000 |
| ss_1p08V_125C | sg13g2_inv_1 | 1176 | 2 | 0 | 0.02 | Y<-A rise_transition row 19 column 0: 2089.54 ps in the file, 2087.17 ps at 8000 |
| ss_1p08V_125C | sg13g2_buf_8 | 440 | 78 | 0 | 0.23 | X<-A rise_transition row 10 column 1: 634.22 ps in the file, 627.03 ps at 8000 |
| ss_1p08V_125C | sg13g2_nand3_1 | 3960 | 157 | 0 | 0.60 | Y<-B cell_rise row 18 column 0: -46.36 ps in the file, -45.02 ps at 8000 |
| tt_0p75V_25C | sg13g2_inv_1 | 1320 | 27 | 0 | 0.04 | Y<-A cell_fall row 3 column 13: 9138.78 ps in the file, 9155.70 ps at 8000 |
| tt_0p75V_25C | sg13g2_buf_8 | 640 | 102 | 0 | 0.08 | X<-A fall_transition row 15 column 6: 2411.53 ps in the file, 2401.33 ps at 8000 |
| tt_0p75V_25C | sg13g2_nand3_1 | 3360 | 130 | 0 | 0.10 | Y<-C cell_rise row 0 column 6: 667.93 ps in the file, 671.14 ps at 8000 |
| ss_0p675V_125C | sg13g2_inv_1 | 2000 | 33 | 0 | 0.09 | Y<-A cell_rise row 24 column 2: 167.37 ps in the file, 168.12 ps at 8000 |
| ss_0p675V_125C | sg13g2_buf_8 | 720 | 121 | 0 | 0.07 | X<-A fall_transition row 16 column 7: 4629.94 ps in the file, 4612.86 ps at 8000 |
| ss_0p675V_125C | sg13g2_nand3_1 | 3844 | 172 | 0 | 0.11 | Y<-A cell_rise row 3 column 11: 7646.04 ps in the file, 7689.91 ps at 8000 |

No entry moves by more than 0.60 of the 5 % or 2 ps allowance, so the setting of 1000 holds for
the committed files. Many entries still move by more than the study's own 0.1 % or 0.05 ps, so a
lower setting stays out of reach.

## CI cost

Each step of `make test` prints its wall time. The figures below come from a clean-clone
`CI=true taskset -c 0,1 bash .ci/run` at commit ce356fc on 2026-12-25, two cores of the 8-core
machine, with the other cores idle, beside those of the same command at commit 9cd2c6c on
2026-12-24.

| item | wall time on 2 cores at 9cd2c6c | at ce356fc | CPU time at ce356fc |
|---|---|---|---|
| pytest | 234 s (1326 tests) | 291 s (1408 tests) | 452 s |
| demo | 6 s | 6 s | 7 s |
| CI characterisation sample, inv_1 at four corners and nand3_1 at ss_0p675V_125C | 199 s (2418 runs) | 309 s (4833 runs) | 576 s |
| `signoff run signoff/drivers.toml`, its fault run included | 52 s | 343 s | 594 s |
| the same, bench `settled_start` at four corners | | 291 s of spec | |
| `signoff run signoff/nets.toml` whole | 1798 s (spec 1679 s) | 2244 s (spec 1936 s, faults 308 s) | 4012 s |
| whole CI | 2318 s | 3227 s | |

Each output edge of the characteriser has its own run since a4bf746, so the sample takes twice the
runs, each about half as long. The drivers sign-off gained the settled-start bench, which runs
every written arc at four points a table at every corner, a221oi_1 at three of them. The nets
sign-off gained the a221oi_1 paths at tt_0p75V_25C and ss_0p675V_125C, and its two fault runs
copy a build folder that has grown to 920 MB, most of it the result cache. The whole run is
inside the 60 min limit on this host by 373 s and over its 30 min budget by 1427 s. Most of it is
still the proof benches at 2000 time points a window.

## Driver library cost

`make library`'s steps ran on 2026-12-23 at commit f7b9801 on the 8-core machine: the refinement
with 5 workers while `make proof` ran 3 jobs beside it, then the four corner files side by side.
The CI figures come from the clean-clone `CI=true taskset -c 0,1 bash .ci/run` at commit aee148e
on the same day, pinned to cores 0 and 1 while another study ran on cores 4 to 7.

| item | count | cost | plan |
|---|---|---|---|
| CI sample: inv_1 at four corners, nand3_1 at ss_0p675V_125C, cold cache | 2418 ngspice runs (275, 303 and 340 for inv_1 at tt_1p20V_25C, ss_1p08V_125C and tt_0p75V_25C; 1500 for both cells at ss_0p675V_125C) | 261 s of 2 cores, 481 s of CPU | 4 min |
| `signoff run signoff/drivers.toml`, its fault run included | 232 arcs items; the fault rebuilds inv_1 at ss_0p675V_125C alone | 50 s, of which the fault run 40 s | 1 min, and the fault within the 3 min of all faults |
| `make library`, refinement and final probe from the proof grids, cold cache | 21,337 ngspice runs in 8 passes (4741, 5295, 5046 and 6255 from tt_1p20V_25C to ss_0p675V_125C); the final probe and the corner files took every grid point and centre from the cache | 27 min on 5 workers | 10 min of 2 cores a corner |

The sample is 21 s over its plan. Its grids are what the refinement needed to settle: inv_1
holds 19 by 14 to 25 by 20 points and nand3_1 at ss_0p675V_125C 22 by 14 to 23 by 15 points an
arc. `make library` was not run pinned to two cores; by run count it is about 5,300 runs a corner,
against the CI sample's 9 runs a second on two cores about 10 min of two cores a corner.

The three cells of side states (a221oi_1, mux2_2, xnor2_1) were refined by
`avtrunc characterize --refine --cell sg13g2_a221oi_1 --cell sg13g2_mux2_2 --cell sg13g2_xnor2_1`
on 2026-12-24 at commit d2c197b, with 8 workers on the otherwise idle 8-core machine from a cold
cache. The corner files of the five cells that the final probe kept were then written at commit
376489d, first from that cache and then once more for the table below, each corner alone on two
cores (`taskset -c` with `AVTRUNC_JOBS=2`) from a cold cache of its own. The first three ran side
by side on cores 0 to 5 while the step probe ran on cores 6 and 7, and ss_0p675V_125C ran on
cores 6 and 7 after it, with short signoff and pytest runs on cores 0 to 5. Each file came out
equal to the one from the warm cache but for its first line. The committed files leave
a221oi_1 out at three corners since (Step probe), which takes 5,157 to 6,521 runs off those
corners.

| item | ngspice runs | cost | plan |
|---|---|---|---|
| refinement and final probe of the three cells, four corners | 128,989 (27,670, 31,283, 33,193 and 36,843 from tt_1p20V_25C to ss_0p675V_125C) in 6 passes; the final probe took every centre from the cache | 2 h 15 min on 8 workers | |
| corner file of tt_1p20V_25C, inv_1, buf_8, nand3_1, a221oi_1 and xnor2_1, cold cache | 7,304 | 28.0 min of 2 cores (1679 s), 3301 s of CPU | 10 min of 2 cores |
| corner file of ss_1p08V_125C, the same five cells | 7,727 | 30.2 min of 2 cores (1813 s), 3562 s of CPU | 10 min of 2 cores |
| corner file of tt_0p75V_25C, the same five cells | 8,402 | 34.8 min of 2 cores (2090 s), 4113 s of CPU | 10 min of 2 cores |
| corner file of ss_0p675V_125C, the same five cells, run alone | 9,574 | 41.2 min of 2 cores (2474 s), 4887 s of CPU | 10 min of 2 cores |

The corner files are far over their budget of 10 minutes of two cores a corner. Side states
multiply the runs: a221oi_1 holds 21 arcs, each on its pin's grid, and its runs make up 68 % to
71 % of a corner. mux2_2 is left out at every corner, so it is not counted; its grids hold 1,544
to 2,200 points a corner.

Since commit a4bf746 each output edge of a grid point has its own run from the operating point,
so a point takes two runs, each about half as long as the pulse it replaces. The files were
rebuilt on the same grids: `avtrunc characterize --probe` ran the final probe of inv_1, buf_8,
nand3_1, a221oi_1 and xnor2_1 on 2026-12-24 and 25 with 7 workers on the 8-core machine from a
cold cache, with other runs beside it, and the corner files then took every grid point from its
cache. The CI sample now takes 4,833 runs (547, 603 and 677 for inv_1 at tt_1p20V_25C,
ss_1p08V_125C and tt_0p75V_25C, 3,006 for both cells at ss_0p675V_125C).

| item | ngspice runs | cost |
|---|---|---|
| final probe alone at tt_1p20V_25C, five cells | 26,788 | 28 min on 7 workers |
| the same at ss_1p08V_125C | 28,336 | 30 min on 7 workers |
| the same at tt_0p75V_25C | 30,868 | 25 min on 7 workers |
| the same at ss_0p675V_125C | 35,378 | 51 min on 7 workers, with the nets sign-off on the same cores |
| corner files, from tt_1p20V_25C to ss_0p675V_125C (a221oi_1 left out at the first) | 4,271, 15,394, 16,738 and 19,082, all but 30 from the cache | |

## Driver library grids

Each arc's grid at each corner starts from the proof grid of its driver at that corner (the slew
axis to 20, 40, 80 and 160 ns from tt_1p20V_25C to ss_0p675V_125C, the load axis to 1.5 pF, 2.4
pF for buf_8) and is refined until every interval midpoint and grid cell centre lies within 2.5 %
or 1 ps of ngspice, with at most `[library] refine_passes` (8) passes and `refine_most_points`
(40) points an axis. In `make library` at f7b9801 every grid settled. The buf_8 grids gained their
last points in pass 3 or 4, the nand3_1 grids in pass 3 to 6, and inv_1 at ss_0p675V_125C in
pass 7, one load a pass from pass 5 on; pass 8 found it settled.

| arc | tt_1p20V_25C | ss_1p08V_125C | tt_0p75V_25C | ss_0p675V_125C |
|---|---|---|---|---|
| sg13g2_inv_1 A->Y, grid before and after | 10x9, 19x14 | 11x9, 21x14 | 12x9, 22x15 | 13x9, 25x20 |
| sg13g2_buf_8 A->X | 10x7, 10x10 | 11x7, 11x10 | 12x7, 16x10 | 13x7, 18x10 |
| sg13g2_nand3_1 A->Y (B=1 C=1) | 10x9, 20x19 | 11x9, 24x19 | 12x9, 21x14 | 13x9, 23x15 |
| sg13g2_nand3_1 B->Y (A=1 C=1) | 10x9, 19x15 | 11x9, 20x15 | 12x9, 21x13 | 13x9, 22x14 |
| sg13g2_nand3_1 C->Y (A=1 B=1) | 10x9, 17x13 | 11x9, 18x13 | 12x9, 21x13 | 13x9, 22x14 |

The final probe, every grid cell's centre simulated once more, is committed in
`config/library_probe.toml`. Its worst ratio over the 5 % or 2 ps allowance is 0.50 (inv_1
fall_transition at ss_1p08V_125C), so no cell is left out at any corner.

The three cells of side states were refined on 2026-12-24 at commit d2c197b (Driver library
cost). Each pin has one grid that all its side states share, and a point is added where any state
or the arc without `when` misses. Every grid settled by pass 6 except mux2_2 S, which grew at
every pass until the next would have taken an axis past 40 points.

| pin | side states | tt_1p20V_25C | ss_1p08V_125C | tt_0p75V_25C | ss_0p675V_125C |
|---|---|---|---|---|---|
| sg13g2_a221oi_1 A1->Y | 3 | 10x9, 14x13 | 11x9, 14x13 | 12x9, 20x13 | 13x9, 21x13 |
| sg13g2_a221oi_1 A2->Y | 3 | 10x9, 14x11 | 11x9, 16x11 | 12x9, 17x13 | 13x9, 18x13 |
| sg13g2_a221oi_1 B1->Y | 3 | 10x9, 14x13 | 11x9, 14x13 | 12x9, 20x13 | 13x9, 21x13 |
| sg13g2_a221oi_1 B2->Y | 3 | 10x9, 17x11 | 11x9, 17x11 | 12x9, 17x13 | 13x9, 21x13 |
| sg13g2_a221oi_1 C1->Y | 9 | 10x9, 21x15 | 11x9, 21x15 | 12x9, 22x14 | 13x9, 23x15 |
| sg13g2_mux2_2 A0->X | 2 | 10x8, 10x12 | 11x8, 12x12 | 12x8, 13x12 | 13x8, 17x13 |
| sg13g2_mux2_2 A1->X | 2 | 10x8, 10x12 | 11x8, 12x12 | 12x8, 13x12 | 13x8, 17x13 |
| sg13g2_mux2_2 S->X, not settled | 2 | 10x8, 28x19 | 11x8, 29x28 | 12x8, 32x21 | 13x8, 30x19 |
| sg13g2_xnor2_1 A->Y | 2 | 10x9, 12x13 | 11x9, 14x13 | 12x9, 16x15 | 13x9, 19x15 |
| sg13g2_xnor2_1 B->Y | 2 | 10x9, 18x14 | 11x9, 19x17 | 12x9, 20x15 | 13x9, 23x16 |

The worst final-probe ratio over the 5 % or 2 ps allowance of each cell and corner, from
`config/library_probe.toml` (inv_1, buf_8 and nand3_1 from `make library` at f7b9801, the other
three from the refinement above):

| cell | tt_1p20V_25C | ss_1p08V_125C | tt_0p75V_25C | ss_0p675V_125C |
|---|---|---|---|---|
| sg13g2_inv_1 | 0.48 | 0.50 | 0.49 | 0.47 |
| sg13g2_buf_8 | 0.45 | 0.48 | 0.48 | 0.48 |
| sg13g2_nand3_1 | 0.49 | 0.49 | 0.48 | 0.49 |
| sg13g2_a221oi_1 | 0.49 | 0.50 | 0.48 | 0.50 |
| sg13g2_mux2_2 | 3.85, left out | 3.33, left out | 3.60, left out | 1.64, left out |
| sg13g2_xnor2_1 | 0.50 | 0.49 | 0.48 | 0.50 |

Every miss of mux2_2 is the rise_transition of S with A0 = 1 and A1 = 0 at the slowest slews and
the lightest loads. There the grid does not settle because the table's own runs are wrong: the
step probe below finds the fault. A final probe that passes shows only that the table
interpolates its own runs, not that those runs are right.

`benchmarks/grid_misses.py`, run on the same grids on 2026-12-23 at commit aee148e with every run
from the cache, gives the same picture table by table:

| corner | arc | grid cells | over the allowance | over half of it | worst |
|---|---|---|---|---|---|
| tt_1p20V_25C | sg13g2_inv_1 A->Y | 234 | 0 (0.0 %) | 0 | 0.48 |
| tt_1p20V_25C | sg13g2_buf_8 A->X | 81 | 0 (0.0 %) | 0 | 0.45 |
| tt_1p20V_25C | sg13g2_nand3_1 A->Y (B=1 C=1) | 342 | 0 (0.0 %) | 0 | 0.48 |
| tt_1p20V_25C | sg13g2_nand3_1 B->Y (A=1 C=1) | 252 | 0 (0.0 %) | 0 | 0.48 |
| tt_1p20V_25C | sg13g2_nand3_1 C->Y (A=1 B=1) | 192 | 0 (0.0 %) | 0 | 0.49 |
| ss_1p08V_125C | sg13g2_inv_1 A->Y | 260 | 0 (0.0 %) | 0 | 0.50 |
| ss_1p08V_125C | sg13g2_buf_8 A->X | 90 | 0 (0.0 %) | 0 | 0.48 |
| ss_1p08V_125C | sg13g2_nand3_1 A->Y (B=1 C=1) | 414 | 0 (0.0 %) | 0 | 0.49 |
| ss_1p08V_125C | sg13g2_nand3_1 B->Y (A=1 C=1) | 266 | 0 (0.0 %) | 0 | 0.49 |
| ss_1p08V_125C | sg13g2_nand3_1 C->Y (A=1 B=1) | 204 | 0 (0.0 %) | 0 | 0.48 |
| tt_0p75V_25C | sg13g2_inv_1 A->Y | 294 | 0 (0.0 %) | 0 | 0.49 |
| tt_0p75V_25C | sg13g2_buf_8 A->X | 135 | 0 (0.0 %) | 0 | 0.48 |
| tt_0p75V_25C | sg13g2_nand3_1 A->Y (B=1 C=1) | 260 | 0 (0.0 %) | 0 | 0.48 |
| tt_0p75V_25C | sg13g2_nand3_1 B->Y (A=1 C=1) | 240 | 0 (0.0 %) | 0 | 0.48 |
| tt_0p75V_25C | sg13g2_nand3_1 C->Y (A=1 B=1) | 240 | 0 (0.0 %) | 0 | 0.47 |
| ss_0p675V_125C | sg13g2_inv_1 A->Y | 456 | 0 (0.0 %) | 0 | 0.47 |
| ss_0p675V_125C | sg13g2_buf_8 A->X | 153 | 0 (0.0 %) | 0 | 0.48 |
| ss_0p675V_125C | sg13g2_nand3_1 A->Y (B=1 C=1) | 308 | 0 (0.0 %) | 0 | 0.49 |
| ss_0p675V_125C | sg13g2_nand3_1 B->Y (A=1 C=1) | 273 | 0 (0.0 %) | 0 | 0.47 |
| ss_0p675V_125C | sg13g2_nand3_1 C->Y (A=1 B=1) | 273 | 0 (0.0 %) | 0 | 0.42 |

On the grids of the previous run (commit 370b764, one slew axis to 160 ns at every corner and
three passes), 41 grid cells of nand3_1 and one of inv_1 at the two 1.2 V-class corners missed by
up to 3.89 times, where a slow input met a light load and the rising delay passed through zero.
The 1.2 V-class slew axes now end at 20 ns and 40 ns, and refinement goes on until it settles.

## Step probe

The largest time step of a characterisation run is its window over `[library] time_points`
(1000), and the window is at least twice the input ramp. Behind a slow input the step is then tens
of picoseconds at the 1.2 V-class corners and hundreds at the low-supply ones. A buffered output
can still switch in a few such steps, and a delay that is short against the input ramp spans
only one or two. `benchmarks/step_probe.py` runs the slowest points of every arc of
a221oi_1, mux2_2 and xnor2_1 at the library's step and at a step 16 times finer: the two slowest
slews at the lightest load and the slowest slew at the second-lightest load. The windows, pilots
and decks are the characteriser's, so the runs at the library's step are the table entries
themselves, from the cache.

It ran on 2026-12-24 on the grids of commit 376489d, with the script not yet committed
(296 to 360 fine runs a corner). Its first pass over tt_1p20V_25C took the proof grid, whose
slowest slew and lightest load are those of the refined grid, and a second pass took the refined
grid; the table gives the second. mux2_2 and a221oi_1 ran again at every corner on 2026-12-24
and 25 at commit a4bf746, where each output edge has its own run from the operating point
(Driver library in README), and their rows give that run. a221oi_1 came out as before at the
1.2 V-class corners, whose worst edges a pulse took first. The xnor2_1 rows are from the first run. The worst change of each cell and corner over the 5 % or 2 ps allowance, the
fine run taken as the truth:

| cell | corner | worst | where | at 1000 points | at 16000 points |
|---|---|---|---|---|---|
| sg13g2_a221oi_1 | tt_1p20V_25C | 2.26 | C1->Y (A1=0 A2=1 B1=1 B2=0) fall delay at 20 ns, 0.001 pF | 44.37 ps | 50.03 ps |
| sg13g2_a221oi_1 | ss_1p08V_125C | 0.55 | C1->Y (A1=1 A2=0 B1=0 B2=1) fall delay at 40 ns, 0.001 pF | 241.45 ps | 248.23 ps |
| sg13g2_a221oi_1 | tt_0p75V_25C | 0.03 | C1->Y (A1=1 A2=0 B1=1 B2=0) fall delay at 80 ns, 0.001 pF | 6078.63 ps | 6070.60 ps |
| sg13g2_a221oi_1 | ss_0p675V_125C | 0.03 | B1->Y (A1=0 A2=1 B2=1 C1=0) rise delay at 160 ns, 0.001 pF | 4722.13 ps | 4716.01 ps |
| sg13g2_mux2_2 | tt_1p20V_25C | 11.39 | S->X (A0=1 A1=0) rise slew at 20 ns, 0.001 pF | 81.64 ps | 52.01 ps |
| sg13g2_mux2_2 | ss_1p08V_125C | 13.73 | S->X (A0=1 A1=0) rise slew at 40 ns, 0.001 pF | 166.59 ps | 98.78 ps |
| sg13g2_mux2_2 | tt_0p75V_25C | 8.39 | S->X (A0=1 A1=0) rise slew at 77.5 ns, 0.001 pF | 314.25 ps | 221.41 ps |
| sg13g2_mux2_2 | ss_0p675V_125C | 6.02 | S->X (A0=1 A1=0) rise slew at 160 ns, 0.001 pF | 647.89 ps | 497.96 ps |
| sg13g2_xnor2_1 | tt_1p20V_25C | 0.52 | A->Y (B=1) rise slew at 20 ns, 0.0038 pF | 249.64 ps | 243.26 ps |
| sg13g2_xnor2_1 | ss_1p08V_125C | 0.48 | A->Y (B=1) rise slew at 40 ns, 0.001 pF | 439.48 ps | 429.18 ps |
| sg13g2_xnor2_1 | tt_0p75V_25C | 0.13 | A->Y (B=1) rise slew at 80 ns, 0.0038 pF | 1463.85 ps | 1454.09 ps |
| sg13g2_xnor2_1 | ss_0p675V_125C | 0.12 | A->Y (B=1) rise slew at 160 ns, 0.001 pF | 2952.48 ps | 2934.34 ps |

A batch `ngspice -b` deck written outside the characteriser gave the same picture for mux2_2 S at tt_1p20V_25C,
A0 = 1, A1 = 0, 1 fF: the falling output's slew at input slews of 15 to 20 ns is 47.9, 49.6,
51.2, 52.7 and 54.3 ps with a 2 ps largest step, and 73.0, 76.3, 77.0, 72.0 and 63.4 ps with a
60 ps step, close to the library's step there.

The probe's misses are left out (`[[library.left_out]]` in `config/avtrunc.toml`) and listed in
`signoff/pending`: a221oi_1 at tt_1p20V_25C, where the C1 fall delay with one input of each AND
pair high is 50 ps under a 20 ns input and the table has it 5.7 ps short, and mux2_2 at every corner, where the final probe leaves it out as well. signoff's
own arcs check passed a221oi_1 at tt_1p20V_25C (its sample points lie elsewhere), so only our
probe sees that miss. The probe covers three points an arc. A step bounded by the output's own
edge, not only by the window, would remove the fault; that changes every table at the slow end
and needs the whole library refined again, so it is not done here. The committed files of inv_1,
buf_8 and nand3_1 were checked at every entry against 8000 points a window (Time step, the study
on the Liberty of aee148e) and moved by at most 0.60 of the allowance.

## Doubled-length fault

`benchmarks/doubled_length.py`, run on 2026-12-23 on the tree of commit 01e2d12 with the script
added, characterises sg13g2_inv_1 from the kit's netlist and from a copy whose NMOS XN0 is 260 nm
long for 130 nm, at the first, the middle and the last point of each corner's refined grid. The
table gives how far the damaged copy moves each figure.

| corner | point | fall delay | fall slew | rise delay | rise slew |
|---|---|---|---|---|---|
| tt_1p20V_25C | 0.0186 ns, 0.001 pF | +8.1 % | +21.1 % | +4.3 % | -1.9 % |
| tt_1p20V_25C | 1.263 ns, 0.0648 pF | -11.0 % | +11.6 % | +2.0 % | -2.5 % |
| tt_1p20V_25C | 40 ns, 1.5 pF | -15.1 % | +8.9 % | +3.1 % | -3.2 % |
| ss_1p08V_125C | 0.0186 ns, 0.001 pF | +14.7 % | +29.9 % | +5.7 % | -0.0 % |
| ss_1p08V_125C | 1.263 ns, 0.0648 pF | -3.9 % | +18.6 % | +0.8 % | -1.3 % |
| ss_1p08V_125C | 40 ns, 1.5 pF | -7.6 % | +16.1 % | +1.2 % | -1.8 % |
| tt_0p75V_25C | 0.0186 ns, 0.001 pF | -18.3 % | -22.7 % | +3.1 % | -0.0 % |
| tt_0p75V_25C | 1.885 ns, 0.0648 pF | -18.6 % | -7.1 % | +0.0 % | -0.0 % |
| tt_0p75V_25C | 40 ns, 1.5 pF | -18.5 % | -8.6 % | +0.0 % | -0.0 % |
| ss_0p675V_125C | 0.0186 ns, 0.001 pF | -20.1 % | -23.9 % | +4.4 % | -0.0 % |
| ss_0p675V_125C | 1.885 ns, 0.0648 pF | -20.4 % | -21.5 % | +0.1 % | -0.0 % |
| ss_0p675V_125C | 40 ns, 1.5 pF | -20.7 % | -22.2 % | +0.0 % | -0.0 % |

The fall slew moves by more than 5 % at every point of the 1.2 V-class corners and the fall delay
by more than 18 % at every point of the low-supply ones, where the longer NMOS switches faster.
The fault's `[[fault]]` entry in `signoff/drivers.toml` names the fall delay item at
ss_0p675V_125C.

## avtrunc reduce on a generated design

`benchmarks/reduce_design.py --cores 6 7 --repeats 5 --profile`, run on 2026-12-22 on the tree
committed as b60fc91. Each `avtrunc reduce` ran as a fresh process pinned to cores 6 and 7
(`taskset -c 6,7`), with one BLAS thread and `AVTRUNC_JOBS=2`, while other work ran on the
remaining cores at a load of about 2.4. The design is a chain of 500 cells drawn with seed 1 from sg13g2_inv_1,
sg13g2_buf_1, sg13g2_nand2_1, sg13g2_and2_1 and sg13g2_xor2_1, with five sg13g2_dfrbpq_1 flops on a
clock and a reset port, and its SPEF comes from `write_design_spef`. All nets but the clock and
reset are coupled. A time is wall seconds from process start to exit, the median of 5 repeats, and
the spread is the slowest repeat less the fastest. The share limit 1 runs use a configuration copy
with `coupled_pi_max_share = 1.0`, and the cold run empties the cache before each repeat.

| nets | coupled nets | run | median (s) | spread (s) | ngspice runs |
|---|---|---|---|---|---|
| 504 | 502 | pi, share limit 0 | 0.982 | 0.152 | none |
| 504 | 502 | pi, share limit 1, cold cache | 3.410 | 0.846 | 22 simulated, 0 from the cache |
| 504 | 502 | pi, share limit 1, warm cache | 1.832 | 0.583 | 0 simulated, 22 from the cache |
| 504 | 502 | prima | 1.759 | 0.736 | none |

At share limit 0, reduce writes a pi for the clock and reset nets and passes the other 502 through.
At share limit 1, it writes 499 held pi models and passes through the two data-port nets and the
output net, each of which couples to a port-driven net. The six aggressor driver pins take 22
ngspice runs, which cost about 1.6 s cold and come from the cache when warm. PRIMA writes 253 models for the 504 nets, with 251 aggressors kept
with their victims.

The warm held-pi median of 1.83 s meets the 2 s goal, but one repeat took 2.21 s. Profiled once with
cProfile, the run took 2.69 s. Below `reduce.command.main` (2.37 s), the top three functions by
cumulative time are `pi.fit_pi` (1.10 s for 501 nets), `moments.driver_moments` (1.09 s) and
`moments.system_moments` (0.72 s). Imports take another 0.64 s.

## Dense balanced truncation

`benchmarks/bt_dense.py` times the dense route of `avtrunc/reduce/bt.py` against scipy's
Lyapunov solver on the same state space. Our route is `mna.stamp`, `bt.proper_part`,
`bt.symmetric_grammian` and `bt.balance` at order 4, which gives the Hankel values. Scipy's route
is `scipy.linalg.solve_continuous_lyapunov(A, -B·Bᵀ)` followed by `numpy.linalg.eigvalsh` of the
grammian. On an RC net A is symmetric and C = −Bᵀ, so both grammians are the same matrix and its
eigenvalues are the Hankel values. Each route and net runs in its own child process with one BLAS
thread, and the peak memory is that child's whole resident peak (`ru_maxrss`), imports included.

The two nets are built in the script from Metal2-like sections (8.8 Ω and 1.5 fF):

- a ladder of 3000 equal sections from the driver pin to one far-end sink, with 3000 states,
- a random tree of 1000 inner nodes (seed 1) with 6 sink pins, each on its own section, with
  1000 states.

The Hankel values of the two routes are compared wherever either is at or above the zero
threshold n·ε·σ1 of `bt.zero_threshold`. The largest difference must stay within 1e-8 of σ1,
otherwise the script fails. The largest difference relative to each value is printed for
information only, because values near the threshold carry round-off of order ε·σ1. The
3000-state ladder must take at most 20 s and 2 GB (2·10⁹ bytes) on one core by our route.

The figures come from `taskset -c 6 .venv/bin/python benchmarks/bt_dense.py`, run on 2026-12-24
at commit f1cdbfd. The run was pinned to core 6 of the 8-core machine, with one BLAS thread
(OpenBLAS 0.3.31, numpy 2.4.6, scipy 1.17.1). A MB below is 1024 kB.

| net | states | route | time (s) | peak memory (MB) | values above the threshold |
|---|---|---|---|---|---|
| ladder | 3000 | ours | 16.11 | 562.1 | 73 |
| ladder | 3000 | scipy | 212.78 | 640.4 | 73 |
| tree | 1000 | ours | 0.61 | 138.1 | 160 |
| tree | 1000 | scipy | 2.91 | 147.7 | 160 |

About 70 MB of each peak is the child after its imports and the net. For the ladder, our 16.11 s
splits into 0.005 s of stamp, 0.71 s of `proper_part`, 7.69 s of `symmetric_grammian` and 7.70 s
of `balance`. Scipy's 212.78 s is 210.82 s of the Lyapunov solve and 1.96 s of `eigvalsh`. The
time of scipy's route leaves out the stamp and `proper_part` that build its state space.

| net | threshold | values compared | largest \|Δσ\|/σ1 | largest \|Δσᵢ\|/σᵢ |
|---|---|---|---|---|
| ladder, 3000 states | 2.71e-14 | 73 | 1.11e-13 | 1.8e-05 |
| tree, 1000 states | 1.7e-14 | 160 | 1.1e-13 | 7.47e-05 |

Both nets agree to about 1e-13 of σ1, well within 1e-8. The ladder meets its specification at
16.11 s and 562 MB, against scipy's 213 s, with 3.9 s to spare on time. Note that
`reduce_bt` sends a net of more than `[bt] most_states` (1000) states through PRIMA first, so in
normal use the dense route never sees the 3000-state ladder whole.
