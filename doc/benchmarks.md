# abceff benchmarks

## 1. CI on two cores

The figures below come from one run of `.ci/run` on a clean clone of commit 9347679, pinned to two cores with `taskset -c 0,1` and with an empty HOME, on 2026-12-23, while the `make run` of section 2 used the other six cores. The cache started empty. Model loading is the time from the start of each ngspice process to the end of its `.lib` and netlist parsing, summed over processes.

| step | runs | batches | CPU (s) | model loading (s) | wall (s) |
|---|---|---|---|---|---|
| test suites (`tests/all.tcl`, 499 tests) | not counted | not counted | not counted | not counted | 95 |
| CI sample, `bin/abceff sample` (nand3_1 at tt and ss, a221oi_2 at ss) | 13,040 | 122 | 2,572 | 586 (23%) | 1,335 |
| OpenSTA pi check, `bin/abceff check spef` (4 fixtures, 2 forms, 2 corners) | none | | | | 12 |
| `signoff run signoff/abceff.toml`, with its four faults, and `bin/abceff report signoff` | signoff's own, and 3,462 of the fa_1 fault build | 52 | 1,117 (the fault build) | 235 | 645 |
| whole of `.ci/run` | | | | | 2,088 (34 min 48 s) |

a221oi_2 is left out at tt, so the sample rebuilds it at ss only (architecture section 7). The fa_1 fault rebuilds fa_1 at tt from its changed netlist, which no cache entry holds, and takes 633 s of the signoff step on two processes; the other fault copies rebuild from the copied cache and add no run. The a221oi_2 sample alone takes 9,570 runs and about 2,200 s of CPU. CI ends within the 60 minutes of architecture section 12 on two cores, and the sample and the fault build together take 3,689 s of CPU against the plan's 2,700 s.

Architecture section 12 also bounds CI at 20 minutes on eight cores. The table below gives the steps of `.ci/run` on clean clones of commit a026253 on 2026-12-23, each with an empty HOME and cache, once on two cores while a `make run` used the other six and once alone on all eight. That commit leaves the tables of 9347679 unchanged.

| step | two cores, wall (s) | eight cores, wall (s) |
|---|---|---|
| test suites (506 tests) | 116 | 126 |
| CI sample | 1,305 | 415 |
| OpenSTA pi check | 11 | 8 |
| signoff with its four faults, and `bin/abceff report signoff` | 711 | 221 |
| whole of `.ci/run` | 2,143 (35 min 43 s) | 770 (12 min 50 s) |

## 2. The main job

`make run` on a fresh clone of commit 9347679, pinned to six cores with `taskset -c 2-7` and run with `JOBS=6` and an empty HOME, characterised the six cells at both corners from an empty cache, rebuilt the sample from the cache and ended in SIGNOFF OPEN (section 1 of `doc/results.md`) in 33 min 31 s of wall time: 29 min for `abceff lib`, 11 s for the sample and 4 min 21 s for signoff, whose fa_1 fault build ran on the same six cores. The committed Liberty files were written again byte for byte. The table below gives the runs and CPU of each cell and corner, summed from the manifest of that run.

| cell | corner | runs | batches | CPU (s) |
|---|---|---|---|---|
| nand3_1 | tt | 1,482 | 13 | 152 |
| nand3_1 | ss | 1,988 | 16 | 191 |
| a221oi_2 | tt | 7,730 | 75 | 1,793 |
| a221oi_2 | ss | 9,570 | 93 | 2,200 |
| mux2i_4 | tt | 2,302 | 22 | 750 |
| mux2i_4 | ss | 3,342 | 33 | 1,117 |
| xnor2_1 | tt | 1,194 | 11 | 153 |
| xnor2_1 | ss | 1,669 | 15 | 239 |
| fa_1 | tt | 3,542 | 53 | 1,194 |
| fa_1 | ss | 4,695 | 69 | 1,824 |
| clkbuf_8 | tt | 238 | 3 | 52 |
| clkbuf_8 | ss | 356 | 5 | 88 |
| all | | 38,108 | 408 | 9,753, of which 1,944 (20%) model loading |

A cell left out of the library was characterised as fully as one that was written. fa_1 takes 0.34 s to 0.39 s of CPU a run and mux2i_4 0.33 s, against 0.23 s for a221oi_2 and 0.10 s for nand3_1.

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

Architecture section 12 plans about 760 runs for nand3_1 at one corner, 1,800 for a221oi_2 and 3,200 for fa_1, and 1,400 s of CPU for a sample of nand3_1 and a221oi_2 at two corners. nand3_1 takes 1,482 runs at tt and 1,988 at ss, a221oi_2 7,730 and 9,570, and fa_1 3,542 and 4,695. Refinement is the cause: most intervals of the kit grid miss the 2.5% split bound on one axis or both, and every added slew or load adds a whole row or column of runs for every side state kept after screening. After screening, a221oi_2 keeps 33 of its 42 states and edges at each corner, and fa_1 34 of 36 at tt, because their states lie within 5% of each other in delay at some screened point (counted from the cache of the same tree). The full library of six cells at two corners takes 38,108 runs and 9,753 s of CPU, against the plan's 19,000 runs and 4,600 s for nine cells. The miss stands in `signoff/pending` as `own:budget:refinement-runs`. CI still ends in 35 minutes on two cores, because the sample holds a221oi_2 at one corner only.
