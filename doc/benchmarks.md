# abceff benchmarks

## 1. CI on two cores

The figures below come from one run of `.ci/run` on a clean clone of commit 85bab2a, pinned to two cores with `taskset -c 0,1` and with an empty HOME, on 2026-12-22. The cache started empty. Model loading is the time from the start of each ngspice process to the end of its `.lib` and netlist parsing, summed over processes.

| step | runs | batches | CPU (s) | model loading (s) | wall (s) |
|---|---|---|---|---|---|
| test suites (`tests/all.tcl`, 247 tests) | about 110 | not counted | not counted | not counted | 87 |
| CI sample, nand3_1 at tt and ss | 3,987 | 30 | 570 | 196 (34%) | 300 |
| `signoff run signoff/abceff.toml`, with the rise and fall fault | signoff's own | | | | 13 |
| whole of `.ci/run` | | | 670 (user) | | 400 |

The run counts of the test suites are those of `tests/bench.test` and `tests/hand.test`, which simulate. The fault copy rebuilds nand3_1 at tt from the copied cache, so it adds no ngspice run of the project's.

## 2. The main job on eight cores

`bin/abceff lib -jobs 8` from an empty cache characterised the three cells at both corners on this machine (8 cores) on 2026-12-22, with the deck template of commit 85bab2a and a characteriser that differed from it only in the function parser's XOR precedence, the unit and split checks and the shared header lists. The rebuilds after those changes were served from the cache and changed nothing in the written files but their stamps. It took 316 s of wall time. The table below gives the runs and CPU of each cell and corner, summed from the manifest of that run.

| cell | corner | runs | batches | CPU (s) |
|---|---|---|---|---|
| nand3_1 | tt | 1,585 | 12 | 260 |
| nand3_1 | ss | 2,402 | 18 | 384 |
| clkbuf_8 | tt | 360 | 2 | 132 |
| clkbuf_8 | ss | 536 | 4 | 211 |
| xnor2_1 | tt | 1,522 | 13 | 347 |
| xnor2_1 | ss | 2,370 | 18 | 542 |
| all | | 8,775 | 67 | 1,875, of which 598 (32%) model loading |

With eight processes at once, model loading took 8 s to 9 s a process instead of the 5 s to 6 s of a lone process, and a point took 0.13 s to 0.2 s of CPU instead of 0.08 s.

## 3. Against the budget

Architecture section 12 plans about 760 runs for nand3_1 at one corner and 1,400 s of CPU for a sample of nand3_1 and a221oi_2 at two corners. nand3_1 alone took 1,585 runs at tt and 2,402 at ss, two to three times the plan, because a grid cell whose centre misses by more than 2.5% or 1 ps has both of its intervals split. In the first round of nand3_1 the missed centres lie mostly in the delay tables, in the three slowest input-slew intervals and at small to middle loads, where delay bends with input slew (counted from the run's cached results by replaying the first refinement round). Each such miss splits the load interval too, so part of the added load points may not be needed. Splitting only the axis that bends would cost fewer runs, and was not tried. The plan counted one split of the last slew interval. The CI sample of nand3_1 alone still ends in five minutes on two cores. a221oi_2 joins the sample with the second three cells, and the budget is to be measured again then.
