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

`doc/proof_cost.md` holds the ngspice runs and seconds of each driver, case and corner on two
pinned cores, from `benchmarks/proof_cost.py` at commit 8db3c57. Over two drivers, four corners and
five cases there were 2001 runs in 701 s, so a driver costs about 5.8 minutes of two cores. The
coupled pair counts twice, once for each held state of its aggressor, and takes 69 to 111 runs a
driver and corner against 33 to 55 for a ladder. Four more drivers would add about 23 minutes to a
2-core CI run. The clean-clone CI run at 8db3c57 took 635 s on two cores.
