# abceff benchmarks

## 1. CI on two cores

On two cores (`taskset -c 0,1`), `.ci/run` on a clean clone of commit 5bd2a7c, with an empty HOME and cache, took 2,924 s (48 min 44 s), within the 60 minutes, and was green with 875 tests passed, SIGNOFF OPEN on the four listed cell-corners only and faults 6 of 6. The make run of section 2 and the full playback of section 5 used the other cores for most of it. The steps are given below.

| step | runs | CPU (s) | ngspice wall (s) | model loading (s) | wall (s) |
|---|---|---|---|---|---|
| test suites (`tests/all.tcl`, 875 tests) | not counted | | | | 245 |
| CI sample, `bin/abceff sample` | 12,666 | 2,495 | 2,536 | 615 (24%) | 1,303 |
| all-state check, `bin/abceff check states` | not counted | | | | 267 |
| OpenSTA pi check, `bin/abceff check spef` | none | | | | 11 |
| MAC check, `bin/abceff check mac` | none | | | | 24 |
| case nets drawn afresh, `bin/abceff check nets` (pins of nine cells at two corners, 307 nets) | not counted | | | | 197 |
| playback sample (114 points) and the fixture chain (6 points) | 114 and 6 | 254 | 255 | 124 (49%) | 146 |
| `signoff run signoff/abceff.toml` with its six faults, and `bin/abceff report signoff` | signoff's own | | | | 731, of which 717 for the faults |
| whole of `.ci/run` | | | | | 2,924 (48 min 44 s) |

The earlier runs below are kept for comparison.

The machine changed on 2026-12-23 from a 2.0 GHz Xeon to an AMD EPYC, which takes about half the CPU a run. The figures below come from one run of `.ci/run` on a clean clone of commit 1dd07a2 on the EPYC, pinned to two cores with `taskset -c 0,1` and an empty HOME and cache, while the `make run` of section 2 used the other six cores for its first 35 minutes. It was green, with 731 tests passed and SIGNOFF OPEN on the four listed rows only.

| step | runs | batches | CPU (s) | model loading (s) | wall (s) |
|---|---|---|---|---|---|
| test suites (`tests/all.tcl`, 731 tests) | not counted | not counted | not counted | not counted | 287 |
| CI sample, `bin/abceff sample` (nand3_1 at tt and ss, a221oi_2 at ss) | 12,666 | 122 | 2,348 | 548 | 1,232 |
| all-state check, `bin/abceff check states` | not counted | | | | 261 |
| OpenSTA pi check, `bin/abceff check spef` | none | | | | 11 |
| MAC check, `bin/abceff check mac` (testbench, three maps, mapping check, gate-level testbench and proof at both corners) | none | | | | 27 |
| `signoff run signoff/abceff.toml` with its five faults, and `bin/abceff report signoff` | signoff's own, and 3,530 of the fa_1 fault build | | | | 744, of which 726 for the faults |
| whole of `.ci/run` | | | | | 2,562 (42 min 42 s) |

The model loading of this run is a wall time, summed over the ngspice processes, and is not a share of the CPU beside it. From commit 152d842 the bench totals set it against the wall time of the same processes (section 2 and section 5).

The MAC step holds the synthesis and proof times below, from the same run. Each map is one Yosys process, and each proof one Yosys process that builds the miter and one yosys-abc process that runs `dprove`, of which abc took about 0.1 s.

| MAC step | wall (s) |
|---|---|
| testbench on the source (Icarus Verilog, 2,031 checks) | 0.1 |
| kit map at tt | 2.4 |
| own map at tt, remade | 2.6 |
| own map at ss, remade | 3.1 |
| proof of the own map at tt | 3.4 |
| proof of the own map at ss | 3.7 |

On all eight cores of the EPYC, alone, `.ci/run` on a clean clone of commit b921634, which changes only documents after 1dd07a2, took 1,227 s (20 min 27 s) and was green: tests 288 s, sample 472 s (2,676 s of CPU), all-state check 92 s, pi check 9 s, MAC check 25 s and signoff 341 s. That missed the 20 minutes of architecture section 12 by 27 s. The test suites then ran one after another in one process and took as long on eight cores as on two.

On all eight cores, alone, `.ci/run` on a clean clone of commit cef429a, which adds the case nets, their playback sample, the pi fault and the parallel test suites, took 1,087 s (18 min 7 s) with an empty HOME and cache and was green, with 853 tests passed and SIGNOFF OPEN on the four listed cell-corners only. The steps are given below.

| step | runs | CPU (s) | wall (s) |
|---|---|---|---|
| test suites (`tests/all.tcl`, 853 tests, eight suites at once) | not counted | not counted | 93 |
| CI sample, `bin/abceff sample` | 12,666 | 2,594 | 457 |
| all-state check, `bin/abceff check states` | not counted | | 76 |
| OpenSTA pi check, `bin/abceff check spef` | none | | 8 |
| MAC check, `bin/abceff check mac` | none | | 20 |
| case nets drawn afresh, `bin/abceff check nets` (pins of nine cells at two corners, 236 nets) | not counted | | 118 |
| playback sample (109 points) and the fixture chain (6 points) | not counted | | 46 |
| `signoff run signoff/abceff.toml` with its six faults, and `bin/abceff report signoff` | signoff's own | | 269, of which 262 for the faults |
| whole of `.ci/run` | | | 1,087 (18 min 7 s) |

The parallel test suites took the step from 288 s to 93 s, which brings CI within the 20 minutes of architecture section 12 with the new steps.

On two cores (`taskset -c 0,1`), `.ci/run` on a clean clone of commit 406fb89, which adds only the bench totals of the playback and documents to cef429a, took 2,897 s (48 min 17 s) with an empty HOME and cache, within the 60 minutes, and was green with 853 tests passed. A `make run` of the same commit used the other six cores for its first 37 minutes. The steps took: tests 233 s, sample 1,363 s (2,583 s of CPU), all-state check 280 s, SPEF check 9 s, MAC check 22 s, `check nets` 158 s, playback sample and chain 120 s, and signoff 712 s, of which 694 s for its six faults. The case nets and the playback sample together took 4 min 38 s against the 9 minutes that architecture section 12 plans for them.

The earlier figures that follow were taken on the Xeon.

The figures below come from one run of `.ci/run` on a clean clone of commit 17f7478, pinned to two cores with `taskset -c 0,1` and with an empty HOME, on 2026-12-23, while the `make run` of commit 17f7478 in section 2 used the other six cores for its first 62 minutes. The cache started empty. Model loading is the time from the start of each ngspice process to the end of its `.lib` and netlist parsing, summed over processes. The processors of this machine (Xeon at 2.0 GHz) took about twice the CPU a run of the machine that ran the earlier figures: nand3_1 at tt took 290 s of CPU against 152 s for the same 1,482 runs.

| step | runs | batches | CPU (s) | model loading (s) | wall (s) |
|---|---|---|---|---|---|
| test suites (`tests/all.tcl`, 625 tests, with about 600 runs of `maxcap-states-1` and 270 of `statecheck-real-1`) | not counted | not counted | not counted | not counted | 414 |
| CI sample, `bin/abceff sample` (nand3_1 at tt and ss, a221oi_2 at ss) | 12,666 | 122 | 4,528 | 1,041 (23%) | 2,393 |
| all-state check, `bin/abceff check states` (a221oi_2 at ss, groups from A2 and C1) | 2,601, of which 270 from the cache of the test suites | | | | 512 |
| OpenSTA pi check, `bin/abceff check spef` | none | | | | 16 |
| `signoff run signoff/abceff.toml`, with its four faults, and `bin/abceff report signoff` | signoff's own, and 3,530 of the fa_1 fault build | | | | 1,139, of which 1,114 for the faults |
| whole of `.ci/run` | | | | | 4,474 (74 min 34 s) |

`.ci/run` on a clean clone of commit cf718c2, which changes only documents, ran alone on the same two cores with nothing else on the machine and took 4,272 s (71 min 12 s): tests 357 s, sample 2,295 s, all-state check 463 s, pi check 15 s and signoff 1,142 s. On all eight cores, alone, `.ci/run` on a clean clone of commit da154e5 took 1,614 s (26 min 54 s): tests 424 s, sample 670 s, all-state check 115 s, pi check 11 s and signoff 393 s, against the 20 minutes of the same section. The two-core runs on the Xeon missed the 60 minutes of architecture section 12. The steps that grew are the sample, whose runs fell from 13,040 to 12,666 while its wall time grew from 1,305 s to 2,393 s on this slower and shared machine, the fa_1 fault build (633 s to 1,114 s), and the new all-state check and max_capacitance test, about 650 s together. The planned all-state check was about 950 runs, and the grids of the two a221oi_2 groups at ss give 2,601.

The table below gives the steps of `.ci/run` on clean clones of commit a026253 from the earlier machine, once on two cores while a `make run` used the other six and once alone on all eight. That commit leaves the tables of 9347679 unchanged.

| step | two cores, wall (s) | eight cores, wall (s) |
|---|---|---|
| test suites (506 tests) | 116 | 126 |
| CI sample | 1,305 | 415 |
| OpenSTA pi check | 11 | 8 |
| signoff with its four faults, and `bin/abceff report signoff` | 711 | 221 |
| whole of `.ci/run` | 2,143 (35 min 43 s) | 770 (12 min 50 s) |

## 2. The main job, before and after pruning

`make run` on a fresh clone of commit 2c23d2d, the first run of the library from the kit's extracted netlists, on six cores (`taskset -c 2-7`) with an empty HOME and cache, beside a two-core CI, took 36,066 runs, 9,802 s of CPU and 35 min 22 s of wall time. Its ngspice processes took 9,994 s of wall time, of which 2,291 s (23%) was model loading. It ended in SIGNOFF OPEN with the five lines that the README gives, faults 6 of 6, and left the clone without a changed file. The same build by `bin/abceff lib -jobs 6` on the tree of commit 9da30ce, alone on six cores, took 36,066 runs and 9,119 s of CPU in 28 minutes. The extracted netlists take 4,732 fewer runs than the plain ones (40,798); the split of that difference by cell and round was not taken. The runs below are those of the plain netlist.

`make run` on a fresh clone of commit 5bd2a7c, on six cores (`taskset -c 2-7`) with an empty HOME and cache, beside the two-core CI below, took 40,798 runs, 9,862 s of CPU and 35 min 44 s of wall time. Its ngspice processes took 9,963 s of wall time, of which 2,207 s (22%) was model loading. It ended in SIGNOFF OPEN with the five lines that the README gives, faults 6 of 6, and left the clone without a changed file.

`make run` on a fresh clone of commit 152d842, on six cores (`taskset -c 2-7`) with an empty HOME and cache, beside the unit suites and `abceff nets` on the other two cores, took 40,798 runs, 9,540 s of CPU and 36 min 28 s of wall time. The ngspice processes took 9,792 s of wall time in all, of which 2,191 s (22%) was model loading, the time from the start of each process to its `@loaded` line. Both are wall times, so the share no longer divides a wall time by a CPU time. It ended in SIGNOFF OPEN with the five lines that the README gives, faults 6 of 6. That commit moved the package into its folders and so changed the stamp, and the run rewrote the 32 committed Liberty and states files with only their stamp line changed, which commit c5924eb took into the tree.

`make run` on a fresh clone of commit 406fb89, on six cores beside the two-core CI of section 1, took 40,798 runs, 10,010 s of CPU and 2,197 s (36 min 37 s) of wall time, and left the clone without a changed file. The figures below are from earlier runs.

`make run` on a fresh clone of commit 1dd07a2, pinned to six cores with `taskset -c 2-7` and an empty HOME on the EPYC, characterised the six cells and the three supporting cells at both corners from an empty cache in 40,798 runs and 9,062 s of CPU, of which 2,032 s were model loading, rebuilt the sample from the cache and ended in SIGNOFF OPEN (`doc/results.md` section 1) in 34 min 34 s of wall time, beside the CI run of section 1. The committed Liberty and states files were written again byte for byte. The supporting cells took 5,113 of the runs: inv_1 763 at tt and 1,070 at ss, buf_1 233 and 367, nand2_1 1,130 and 1,550. The runs of the six cells equal those of commit 17f7478 below, which ran on the Xeon.

`make run` on a fresh clone of commit 17f7478, pinned to six cores with `taskset -c 2-7` and an empty HOME, characterised the six cells at both corners from an empty cache, rebuilt the sample from the cache and ended in SIGNOFF OPEN (section 1 of `doc/results.md`) in 62 min 13 s of wall time, beside the CI run of section 1. The committed Liberty and states files were written again byte for byte.

The run before pruning is `bin/abceff lib -jobs 4` on a clean clone of commit 1b5b48a on the same machine on the same day, pinned to four cores with `taskset -c 4-7` while other tests used the rest. It wrote the committed files of that commit byte for byte in 80 min 49 s. The runs and CPU of each cell and corner below are summed from the manifests of both runs. The CPU figures of the two runs are comparable only roughly, because the load beside them differed, while the run counts are exact.

| cell | corner | runs before | runs after | change | CPU before (s) | CPU after (s) |
|---|---|---:|---:|---:|---:|---:|
| nand3_1 | tt | 1,482 | 1,482 | 0% | 272 | 290 |
| nand3_1 | ss | 1,988 | 1,988 | 0% | 377 | 406 |
| a221oi_2 | tt | 7,730 | 6,403 | -17% | 2,878 | 2,724 |
| a221oi_2 | ss | 9,570 | 9,196 | -4% | 4,061 | 3,926 |
| mux2i_4 | tt | 2,302 | 2,218 | -4% | 1,394 | 1,397 |
| mux2i_4 | ss | 3,342 | 3,174 | -5% | 2,142 | 1,990 |
| xnor2_1 | tt | 1,194 | 1,194 | 0% | 309 | 328 |
| xnor2_1 | ss | 1,669 | 1,669 | 0% | 446 | 474 |
| fa_1 | tt | 3,542 | 3,530 | 0% | 2,251 | 2,169 |
| fa_1 | ss | 4,695 | 4,237 | -10% | 3,097 | 2,901 |
| clkbuf_8 | tt | 238 | 238 | 0% | 104 | 131 |
| clkbuf_8 | ss | 356 | 356 | 0% | 161 | 192 |
| all | | 38,108 | 35,685 | -6% | 17,492 | 16,926 |

Cells whose groups hold one state each (nand3_1, xnor2_1, clkbuf_8) run the same points as before and give the same tables. Pruning saves little on the others, because their states lie within 5% of each other in delay or in transition at one corner of most tiles. The transition test keeps more states than the delay test alone would: a state far below the slowest in delay is often near the largest in transition. A round of refinement now takes three batches of runs instead of two, so the run has nine rounds of batches at most instead of six.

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

Architecture section 12 plans about 760 runs for nand3_1 at one corner, 1,800 for a221oi_2 and 3,200 for fa_1, and 19,000 runs for the library. nand3_1 takes 1,482 runs at tt and 1,988 at ss, a221oi_2 6,403 and 9,196, and fa_1 3,530 and 4,237, 35,685 in all for the six cells (section 2) and 40,798 with the supporting cells in the make run of 152d842. Refinement is the cause: most intervals of the kit grid miss the 2.5% split bound on one axis or both, and every added slew or load adds a whole row or column of runs for every state kept. The miss stands in `signoff/pending` as `own:budget:refinement-runs`.

## 5. Playback of the case nets

A playback point is one ngspice run of the driver into the real, tree and pi copies of one net, so every point counts as one run. The full playback below is `bin/abceff playback -jobs 6` in a clone of commit be3318c with an empty cache and HOME, beside the make run of commit 152d842 for its first minutes and the unit suites. The peak resident size is the largest of any ngspice process, from `build/run/manifest.tsv`. Model loading is the wall time from the start of each ngspice process to its `@loaded` line, summed over processes and set against the wall time of the same processes.

| run | points | batches | CPU (s) | CPU a point (s) | ngspice wall (s) | model loading (s) | peak RSS (kB) | wall |
|---|---:|---:|---:|---:|---:|---:|---:|---|
| full playback, tt | 3,286 | | 6,649 | 2.02 | | | | |
| full playback, ss | 2,094 | | 3,293 | 1.57 | | | | |
| full playback, both corners | 5,380 | 481 | 9,942 | 1.85 | 10,681 | 2,730 (26%) | 283,360 | 30 min 44 s |

The redrawn set plays 5,380 points against 3,514 before (commit bbf6c54, 5,252 s of CPU), mostly because the kit-only nets of mux2i_4, fa_1 and clkbuf_8 add 1,570 points.

Architecture section 12 plans about 430 runs and 9 minutes on two cores for the case nets and the playback sample of CI. The sample plays 114 points (three cells, the first net of each class, both edges and corners, the first playback slew, and now clkbuf_8's kit-only nets at ss) in 25 batches. Run with `taskset -c 0,1` in the tree of commit be3318c, beside the full playback, it took 214.8 s of CPU, and its ngspice processes 232.5 s of wall time, of which 113.2 s (49%) was model loading, because each batch holds one net. The earlier figure of 47% divided a wall time by a CPU time. The pins of `abceff check nets` take the arc bench's capacitance points of nine cells at two corners.

## 6. The Ceff verdict

A verdict point is one playback point with the predictions of both table sources; its tree, real and pi copies are the playback's runs, and each table source adds one lumped replay into its Ceff on the arc bench. The full verdict below is `bin/abceff verdict -jobs 6` in the tree of commit 257a072 with an empty cache, on cores 2 to 7, beside the unit suites and the sample runs below on the other two (`doc/results.md` section 8 gives its figures). The CPU and peak resident size come from `build/run/manifest.tsv`.

| run | points or replays | batches | CPU (s) | CPU a run (s) | peak RSS (kB) | wall |
|---|---:|---:|---:|---:|---:|---|
| playback copies of every counted case net, both corners | 5,380 | 481 | 9,828 | 1.83 | 284,236 | |
| lumped replays, own and kit tables, both corners | 9,167 | 94 | 2,087 | 0.23 | 80,388 | |
| whole run | 14,547 | 575 | 11,916 | | | 35 min 28 s |

The lumped replays run on the arc bench, many points a deck, so a replay costs an eighth of a playback point. Run again from its cache at commit 4fefde8, the whole verdict took 1 min 30 s, all of it Tcl.

The CI step `bin/abceff verdict -sample 1` judges the points of the playback sample (section 5) with both table sources, after `bin/abceff playback -sample 1` in the same tree, so its 114 playback runs come from the cache. Run with `taskset -c 0,1` in a clean clone of commit 57de02d with an empty cache and HOME, after the playback sample, it took 35.4 s of wall time for 220 lumped replays in 31 batches: 50.2 s of CPU and 50.9 s of ngspice wall time, of which 32.3 s was model loading, and 134 MB peak resident size for the command itself.

`bin/abceff report verdict` reads the CSV files, takes the trust ratios and histograms and writes the report and its four SVG sheets in 1.8 s for the full run (143 MB peak resident size) and in 0.3 s for the CI sample, one core of the same machine at commit 83705f9, so its CI step adds nothing to the budget.
