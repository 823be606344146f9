# abceff benchmarks

## 1. CI on two cores

The figures below come from one run of `.ci/run` on a clean clone of commit e74cb48, pinned to two cores with `taskset -c 0,1` and with an empty HOME, on 2026-12-22. The cache started empty. Model loading is the time from the start of each ngspice process to the end of its `.lib` and netlist parsing, summed over processes.

| step | runs | batches | CPU (s) | model loading (s) | wall (s) |
|---|---|---|---|---|---|
| test suites (`tests/all.tcl`, 456 tests) | not counted | not counted | not counted | not counted | 99 |
| CI sample, `bin/abceff sample` (nand3_1 at tt and ss) | 3,470 | 29 | 323 | 115 (36%) | 173 |
| OpenSTA pi check, `bin/abceff check spef` (4 fixtures, 2 forms, 2 corners: 16 OpenSTA runs) | none | | | | 7 |
| `signoff run signoff/abceff.toml`, with the rise and fall fault and the SPEF resistance fault, and `bin/abceff report signoff` | signoff's own | | | | 19 |
| whole of `.ci/run` | | | 439 (user) | | 298 |

The suites that simulate are `tests/bench.test`, `tests/cache.test` and `tests/hand.test`. The fault copy rebuilds nand3_1 at tt from the copied cache, so it adds no ngspice run of the project's. The SPEF resistance fault runs the OpenSTA pi check once more in its copy. The run of commit 752aa2d, before the SPEF check, took 279 s with the same steps otherwise, while `make run` used the other six cores.

## 2. The main job

`make run` on a fresh clone of commit 752aa2d, pinned to six cores with `taskset -c 2-7` and run with `JOBS=6` and an empty HOME, characterised the three cells at both corners from an empty cache, rebuilt the sample from the cache and ended in SIGNOFF PASS in 201 s of wall time. The table below gives the runs and CPU of each cell and corner, summed from the manifest of that run.

| cell | corner | runs | batches | CPU (s) |
|---|---|---|---|---|
| nand3_1 | tt | 1,482 | 13 | 148 |
| nand3_1 | ss | 1,988 | 16 | 202 |
| clkbuf_8 | tt | 238 | 3 | 53 |
| clkbuf_8 | ss | 356 | 5 | 92 |
| xnor2_1 | tt | 1,194 | 11 | 150 |
| xnor2_1 | ss | 1,669 | 15 | 237 |
| all | | 6,927 | 63 | 882, of which 267 (30%) model loading |

## 3. Refinement by axis

Until commit c34df2c a tile whose centre missed by more than 2.5% or 1 ps had both of its intervals split. From commit 752aa2d the midpoints of its slew and load intervals are run first, and only the axis that misses is split (`doc/results.md` section 3). The table below compares the runs of both, each from an empty cache on this machine on 2026-12-22: `bin/abceff lib -jobs 6` on a clean clone of c34df2c, which rewrote the committed files of that commit byte for byte, and the run of section 2. Both libraries passed signoff's arcs check, with worst errors between grid points of 2.15% at c34df2c and 2.79% at 752aa2d.

| cell | corner | runs, c34df2c | runs, 752aa2d | change |
|---|---|---|---|---|
| nand3_1 | tt | 1,585 | 1,482 | -6% |
| nand3_1 | ss | 2,402 | 1,988 | -17% |
| clkbuf_8 | tt | 360 | 238 | -34% |
| clkbuf_8 | ss | 536 | 356 | -34% |
| xnor2_1 | tt | 1,522 | 1,194 | -22% |
| xnor2_1 | ss | 2,370 | 1,669 | -30% |
| all | | 8,775 | 6,927 | -21% |

The run of c34df2c took 67 batches and 1,149 s of CPU with six processes, against 63 batches and 882 s.

## 4. Against the budget

Architecture section 12 plans about 760 runs for nand3_1 at one corner and 1,400 s of CPU for a sample of nand3_1 and a221oi_2 at two corners. nand3_1 takes 1,482 runs at tt and 1,988 at ss, about twice the plan, because most intervals of the kit grid miss the 2.5% split bound on one axis or both. The final nand3_1 tables at tt hold 10 to 12 input slews and 8 to 12 loads where the kit's hold 7 and 7, and each added slew or load adds a whole row or column of runs. The miss stands in `signoff/pending` as `own:budget:refinement-runs`. The CI sample of nand3_1 alone ends in three minutes on two cores. a221oi_2 joins the sample with the second three cells, and the budget is to be measured again then.
