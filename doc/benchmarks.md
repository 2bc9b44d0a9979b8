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

On the characterisation side the setting in use misses the arcs allowance itself. Against 8000
points, 4 of 8988 timing entries of nand3_1 at tt_1p20V_25C and 1 of 6048 at ss_1p08V_125C move by
more than 5 % or 2 ps, all where a slow input drives a light load and the rising delay passes
through zero. inv_1 and the two low-supply corners stay within 0.11 of the allowance. The two
misses stand on `signoff/pending` until a cell that misses can be left out of its corner's file.

## CI cost

Each step of `make test` prints its wall time. The figures below come from a clean-clone
`CI=true taskset -c 0,1 bash .ci/run` at commit 1387a6c on 2026-12-23, two cores of the 8-core
machine with no other heavy work on it for its first 40 minutes.

| item | ngspice runs | wall time on 2 cores | CPU time |
|---|---|---|---|
| install, pending check and proof report | | 32 s | |
| pytest (1039 tests) | | 162 s | 259 s |
| demo | 17, and 3 from the cache | 10 s | 12 s |
| CI characterisation sample, inv_1 and nand3_1 at four corners | 6863, and 10 from the cache | 1041 s | 2043 s |
| `signoff run signoff/drivers.toml`, its fault run included | | 118 s, of which the fault 106 s | 197 s |
| `signoff run signoff/nets.toml`, six benches at four corners | 2882 | spec 1434 s | |
| the same, the pF fault at one corner | 360 | 91 s | |
| `signoff run signoff/nets.toml` whole | 3242 | 1526 s | 2907 s |
| whole CI | | 2888 s | |

The same sample took 800 s and the nets benches 1074 s in the clean-clone run at 2f62851 with the
same run counts, so this host ran about 1.3 to 1.4 times slower that day. The whole run is over
its 30 min budget on either figure.

## Driver library cost

The CI figures come from a clean-clone `.ci/run` at commit 2f62851, pinned to cores 0 and 1 of
the 8-core machine with the other cores idle, on 2026-12-23. `make library` ran unpinned.

| item | count | cost | plan |
|---|---|---|---|
| CI sample, inv_1 and nand3_1 at four corners, cold cache | 6873 ngspice runs (2558, 1826, 1217 and 1272 from tt_1p20V_25C to ss_0p675V_125C) | 800 s of 2 cores (323, 218, 123 and 135 s) | 5 min |
| `signoff run signoff/drivers.toml`, its fault run included | 232 arcs items, the fault rebuilds inv_1 at four corners | 96 s, of which the fault run 86 s | 5 min, and 4 min for the fault |
| `make library`, refinement from the proof grids, cold cache | 20,684 ngspice runs in three passes (27,322 in four) | four passes took 14.3 min on 7 jobs and 86 min of CPU, so three take about 65 min of CPU by run count, 8 min of 2 cores a corner | 10 min of 2 cores a corner |
| `make library` again with a warm cache | 0 simulated, every run from the cache | about 1 min | |
| whole CI | pytest (990 tests, 172 s), demo, CI sample, both sign-off runs (the nets benches 1074 s) | 2242 s | 45 min |

A nand3_1 run takes about 0.25 s of one core and an inv_1 run about 0.1 s, both at 1000 time
steps a window (`[library] time_points`). The sample is nearly three times its plan, because the
refined nand3_1 grids at the 1.2 V-class corners hold 384 to 875 points an arc and corner against
the plan's 8 by 8. With four refinement passes the sample took 1200 s and the whole CI 2697 s
(clean clone at 01e2d12), so the grids stop at three passes.

## Driver library grids

`benchmarks/grid_misses.py`, run on 2026-12-23 at commit 370b764, simulates the centre of every
grid cell of every arc on the committed grids (`config/library_grids.toml`, three refinement
passes) and compares each of the four timing tables' bilinear interpolation there with ngspice.
The runs came from the cache of `make library`, whose refinement had probed the same centres.

| corner | arc | grid cells | over the allowance | over half of it | worst |
|---|---|---|---|---|---|
| tt_1p20V_25C | sg13g2_inv_1 A->Y | 240 | 1 (0.4 %) | 11 | 1.17 |
| tt_1p20V_25C | sg13g2_buf_8 A->X | 90 | 0 (0.0 %) | 0 | 0.45 |
| tt_1p20V_25C | sg13g2_nand3_1 A->Y (B=1 C=1) | 816 | 9 (1.1 %) | 24 | 1.84 |
| tt_1p20V_25C | sg13g2_nand3_1 B->Y (A=1 C=1) | 736 | 11 (1.5 %) | 18 | 1.82 |
| tt_1p20V_25C | sg13g2_nand3_1 C->Y (A=1 B=1) | 532 | 3 (0.6 %) | 8 | 1.52 |
| ss_1p08V_125C | sg13g2_inv_1 A->Y | 240 | 0 (0.0 %) | 8 | 0.61 |
| ss_1p08V_125C | sg13g2_buf_8 A->X | 90 | 0 (0.0 %) | 0 | 0.48 |
| ss_1p08V_125C | sg13g2_nand3_1 A->Y (B=1 C=1) | 609 | 7 (1.1 %) | 17 | 2.99 |
| ss_1p08V_125C | sg13g2_nand3_1 B->Y (A=1 C=1) | 425 | 7 (1.6 %) | 12 | 3.35 |
| ss_1p08V_125C | sg13g2_nand3_1 C->Y (A=1 B=1) | 345 | 4 (1.2 %) | 7 | 3.89 |
| tt_0p75V_25C | sg13g2_inv_1 A->Y | 234 | 0 (0.0 %) | 8 | 0.72 |
| tt_0p75V_25C | sg13g2_buf_8 A->X | 99 | 0 (0.0 %) | 2 | 0.55 |
| tt_0p75V_25C | sg13g2_nand3_1 A->Y (B=1 C=1) | 273 | 0 (0.0 %) | 3 | 0.69 |
| tt_0p75V_25C | sg13g2_nand3_1 B->Y (A=1 C=1) | 264 | 0 (0.0 %) | 0 | 0.48 |
| tt_0p75V_25C | sg13g2_nand3_1 C->Y (A=1 B=1) | 264 | 0 (0.0 %) | 0 | 0.47 |
| ss_0p675V_125C | sg13g2_inv_1 A->Y | 252 | 0 (0.0 %) | 7 | 0.71 |
| ss_0p675V_125C | sg13g2_buf_8 A->X | 99 | 0 (0.0 %) | 2 | 0.59 |
| ss_0p675V_125C | sg13g2_nand3_1 A->Y (B=1 C=1) | 286 | 0 (0.0 %) | 2 | 0.59 |
| ss_0p675V_125C | sg13g2_nand3_1 B->Y (A=1 C=1) | 273 | 0 (0.0 %) | 0 | 0.47 |
| ss_0p675V_125C | sg13g2_nand3_1 C->Y (A=1 B=1) | 273 | 0 (0.0 %) | 0 | 0.42 |

The misses lie at input slews of 11 ns to 150 ns and loads of 2.4 fF to 62 fF, along the line
where the rising delay of nand3_1 passes through zero (or, for inv_1, comes near it) and the 2 ps
floor is the whole allowance. The slower the input, the heavier the load at which the delay
crosses zero. The low-supply corners have none. A fourth pass left 14 grids missing the refinement bound, by up to
7.8 times, and made the CI sample about 5 minutes longer, so `[library] refine_passes` is 3.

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
