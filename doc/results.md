# abceff results

## 1. Arc tables against the kit and against ngspice

The figures below come from `make run` on a fresh clone of commit 1dd07a2 on 2026-12-23, with an empty cache, on six cores of an AMD EPYC machine: `bin/abceff lib`, `bin/abceff sample` (served from the cache), `signoff run signoff/abceff.toml` and `bin/abceff report signoff`. The table was printed by `bin/abceff report signoff -markdown 1` from that run's `build/signoff/abceff/report.json` and `models/reference.CORNER.csv`. signoff ended in SIGNOFF OPEN: its liberty check fails only on the four cell-corners that `abceff lib` left out, each listed in `signoff/pending` (section 2), and every other check passed, with its five faults caught.

The kit median of this table is signoff's: the median of |own - kit| / |kit| over every delay and transition entry of the own tables, refined points included, with the kit table looked up bilinearly at the same input slew and load. signoff bounds it at 25% for each corner of the plain netlist. The worst errors are signoff's own ngspice runs against the written tables, at its chosen grid point and at its point between grid points, for delay and transition together. signoff gives for each item the least and the greatest value over the side states of the group. Each table holds the largest value of its own kind over the states (architecture section 6), so a delay and a slew are both judged against the greatest. The arc bound is 5% or 2 ps, whichever is larger.

| corner | cell | kit median (%) | entries | worst on grid (%, ps) | worst between points (%, ps) |
|---|---|---|---|---|---|
| tt | all cells | 9.9 | | | |
| tt | a221oi_2 | 6.2 | 1592 | 0.32, 0.15 | 1.73, 2.92 |
| tt | buf_1 | 12.1 | 238 | 0.83, 0.27 | 0.85, 2.34 |
| tt | clkbuf_8 | 18.7 | 238 | 0.57, 0.19 | 2.79, 1.34 |
| tt | fa_1 | 17.5 | 1974 | 3.14, 11.97 | 2.59, 9.73 |
| tt | inv_1 | 9.5 | 722 | 0.75, 0.46 | 1.21, 0.21 |
| tt | nand2_1 | 6.5 | 1068 | 0.55, 0.79 | 2.10, 1.49 |
| tt | nand3_1 | 7.3 | 1364 | 0.59, 0.95 | 1.33, 0.57 |
| tt | xnor2_1 | 10.7 | 1162 | 0.76, 0.14 | 1.97, 1.90 |
| ss | all cells | 19.1 | | | |
| ss | a221oi_2 | 17.8 | 2146 | 0.36, 1.85 | 3.92, 49.00 |
| ss | buf_1 | 20.7 | 332 | 0.96, 0.25 | 2.78, 1.71 |
| ss | inv_1 | 19.1 | 1004 | 0.61, 0.71 | 1.55, 33.50 |
| ss | nand2_1 | 16.7 | 1440 | 0.69, 1.65 | 1.01, 2.45 |
| ss | nand3_1 | 18.6 | 1818 | 0.66, 4.14 | 2.42, 3.93 |
| ss | xnor2_1 | 22.2 | 1510 | 0.87, 0.77 | 1.21, 4.81 |

The own tables are faster than the kit's, most at small loads and fast input slews, because the kit netlist used here carries no wiring parasitics. The supporting cells inv_1, buf_1 and nand2_1 are characterised by the same method and judged with the six. The cells have groups of up to nine side states (a221oi_2 C1), and signoff's items show how far apart the states lie: at ss a221oi_2 C1 to Y rising spans 381 ps to 651 ps at one grid point, and the table gives 650.4 ps.

## 2. Kit median of each cell, and the cells left out

Every cell is now built from the kit layout extracted with capacitance only (`tests/fixtures/extracted/`, written by `signoff extract`), and `abceff lib` leaves out a cell whose median on the kit grid lies above the 10% bound of an extracted netlist (architecture section 7). The table below gives per cell and corner the median on the kit grid with the plain netlist, from `make run` of commit 1dd07a2 (the run of the earlier version of this section), and with the extracted netlist, from `bin/abceff lib -jobs 6` at commit 9da30ce's tree on 2026-12-24 (36,066 runs, 9,119 s of CPU, 28 minutes on six cores from an empty cache), with the median over every own entry that the same run printed beside it and the count of kit entries beyond 10% from `bin/abceff report kitdiff` served from its cache. A cell within half a point of the bound is flagged by `abceff lib` (design review R36).

| corner | cell | plain, kit grid | extracted, kit grid | extracted, every own entry | entries beyond 10% | library |
|---|---|---:|---:|---:|---:|---|
| tt | nand3_1 | 8.2% | 9.51% | 9.11% | 267 of 588 | written, flagged |
| tt | a221oi_2 | 9.0% | 5.25% | 5.97% | 161 of 980 | written |
| tt | mux2i_4 | 25.9% | 15.01% | 14.01% | 573 of 784 | left out |
| tt | xnor2_1 | 12.9% | 1.81% | 1.72% | 2 of 784 | written |
| tt | fa_1 | 18.1% | 8.93% | 9.04% | 748 of 1764 | written |
| tt | clkbuf_8 | 19.3% | 5.47% | 5.16% | 61 of 196 | written |
| tt | inv_1 | 12.9% | 8.66% | 4.96% | 94 of 196 | written |
| tt | buf_1 | 12.2% | 9.98% | 10.22% | 98 of 196 | written, flagged |
| tt | nand2_1 | 8.0% | 8.90% | 7.43% | 184 of 392 | written |
| ss | nand3_1 | 22.2% | 8.83% | 8.85% | 270 of 588 | written |
| ss | a221oi_2 | 20.1% | 11.45% | 12.13% | 597 of 980 | left out |
| ss | mux2i_4 | 32.9% | 26.27% | 25.24% | 695 of 784 | left out |
| ss | xnor2_1 | 23.9% | 10.17% | 10.40% | 412 of 784 | left out, flagged |
| ss | fa_1 | 29.2% | 7.73% | 6.77% | 779 of 1764 | written |
| ss | clkbuf_8 | 26.5% | 14.07% | 14.08% | 146 of 196 | left out |
| ss | inv_1 | 19.2% | 18.9% | | 157 of 196 | left out: Y fall misses the arc bound between grid points (5.25%, 3.14 ps at 4.597 ns and 1.015 fF) |
| ss | buf_1 | 21.2% | 6.87% | 6.93% | 78 of 196 | written |
| ss | nand2_1 | 18.3% | 9.63% | 10.76% | 195 of 392 | written, flagged |

The missing junction and wiring capacitance of the plain netlist made most of the earlier difference at both corners. What extraction leaves beyond 10% is the kit's own difference, and the findings for the kit maintainer are given below, each from `build/kit_differences.csv` of the same kitdiff run (slew in ns, load in pF, own - kit in ns).

| corner | cell | where the largest differences lie | worst entry | table with the largest median error |
|---|---|---|---|---|
| tt | mux2i_4 | S to Y transitions at the fastest slews and smallest loads, own faster | S-Y fall_transition 29.1% at 0.023, 0.0005 (-0.0095) | S-Y rise_transition, 24.1% |
| ss | mux2i_4 | A0 and A1 to Y falling delay at the 5 ns slew and smallest loads, own faster | A1-Y cell_fall 59.1% at 5.0, 0.0005 (-0.348) | A1-Y cell_fall, 31.6% |
| ss | a221oi_2 | C1 to Y falling delay at the 5 ns slew and smallest loads, own faster | C1-Y cell_fall 95.0% at 5.0, 0.0005 (-0.323) | A2-Y cell_fall, 18.1% |
| ss | xnor2_1 | A and B to Y falling delay at the 5 ns slew and smallest loads, own faster | B-Y cell_fall 71.5% at 5.0, 0.0005 (-0.414) | B-Y fall_transition, 20.4% |
| ss | clkbuf_8 | A to X rising transition over the whole grid, own faster | A-X rise_transition 28.5% at 0.224, 1.991 (-1.429) | A-X rise_transition, 21.2% |
| ss | inv_1 | A to Y delay at the 5 ns slew and smallest loads, own slower on rise and faster on fall | A-Y cell_rise 179.9% at 5.0, 0.0005 (+0.489) | A-Y cell_fall, 21.2% |

Apart from clkbuf_8, the largest differences at ss lie at the 5 ns slew, above the kit header's 1.5 ns default_max_transition, where a design that meets the library's limits never drives a pin. The medians are taken over the whole grid, as signoff's reference check takes them.

Sections 1, 3, 5, 7 and 8 of this document, apart from section 8's verdict pointer, and `doc/benchmarks.md` section 1 still give the runs of the plain netlist that they name; their figures are to be renewed from the extracted runs. Sections 4 and 6 give the committed files.

The largest differences lie at the slowest input slew and the smallest load, for every cell: nand3_1 at ss, A to Y falling at 5 ns and 0.5 fF, gives 47 ps where the kit gives 628 ps. The kit header declares its input waveform as a normalized_driver_waveform named ramp, which each of the nine cells names for both input edges, and which reaches half the swing at slew / 1.2 and the whole swing at slew / 0.6 at every index slew. That is the straight ramp from rail to rail that the bench drives (architecture section 6), and the bench refuses a kit whose waveform differs from that ramp by more than 1e-5 of the ramp time. Near zero a kit delay can be negative: a221oi_2 C1 to Y falling at tt and slew 1.5 ns gives -13.3 ps and -2.0 ps at the two smallest loads, against -44.0 ps and -29.0 ps here, so the error of 1352% stands for a difference of 27 ps. The error takes the magnitude of the kit value for this reason, and a kit value of zero fails the comparison.

A cell with an arc that misses the arc bound between grid points is left out too, and in this run no arc of any cell missed it. Until commit fc40506 a transition table took the transition of the state that gave the delay. a221oi_2 at tt then missed on Y from A2 falling by 13.56% (3.47 ps) at slew 0.0198 ns and load 0.00076 pF, where two side states (B1 and B2 both 0, and B1 at 1 with B2 at 0) lie within 0.2% in delay and have transitions of 25 ps and 32 ps, so the table jumped between them from one grid point to the next. fa_1 at ss missed in the same way on SUM from A (9.99%) and COUT from CIN (5.34%). Each table now takes the largest value of its own kind over the states (architecture section 6), a221oi_2 is written at tt, and fa_1 at ss meets the arc bound but stays out on its kit median of 29.2%. The state behind every entry is written beside each Liberty in `CELL.states.csv`.

`bin/abceff check states` runs every state of the a221oi_2 groups from A2 (three states) and C1 (nine states) at each tile centre of the committed ss file, with no pruning. In the CI run of commit 17f7478 (`doc/benchmarks.md` section 1) it took 2,601 runs at 381 centres, and the largest miss was 0.76 of the arc bound (C1 to Y falling, delay, at slew 4.597 ns and load 0.00196 pF). The same check of the file of commit 1b5b48a, whose transition tables took the delay state's transition, failed at 36 of the 90 centres of A2 falling, by up to 3.90 times the bound (45.09 ps in the table against 56.02 ps for the state with B1 at 1).

## 3. Refinement

Every table starts on the kit grid of its arc. The grid points and the centre of every tile are run. Where a tile's centre misses bilinear interpolation by more than 2.5% or 1 ps, the midpoint of its slew interval on its lower load line and the midpoint of its load interval on its lower slew line are run as well. The slew interval is split when the slew midpoint misses, the load interval when the load midpoint misses, and the axis of the larger miss when neither misses alone. After at most two rounds the centre of every tile of the final grid has been run, and an arc whose final table misses one of them by more than the arc bound is left out of the library, with its cell (section 2).

Side states are screened at the four corners and the centre of the kit grid, and every state within 5% of the slowest there in delay or in transition is run on the kit grid. Every point added by refinement runs only the states within 5% of the slowest at one corner of the tile that it was added in. Because a tile centre waits for its corners, a round of refinement takes three batches of runs instead of two. The runs before and after are compared in `doc/benchmarks.md` section 2.

## 4. Pin capacitance and max_capacitance

The table below gives the input capacitances and max_capacitance of every pin of the committed files in `liberty/tt` and `liberty/ss`, read from those files, with the figures of the kit Liberty of the same corner beside them. The files were written from the kit's extracted netlists by `bin/abceff lib -jobs 6` at the tree of commit 9da30ce (section 2), and the `make run` of commit 2c23d2d wrote them again unchanged. Pin capacitance is the charge that the input source delivers over a full swing divided by the swing, at the sensitizing state with the largest charge, at the grid's third input slew and smallest load. max_capacitance is the least load, over every transition table of the output and every row whose input slew is at or below default_max_transition (1.5 ns at both corners), at which the row reaches 1.5 ns, found by linear interpolation between loads. Where no row reaches the limit within the grid, the value is held at the largest characterised load, which is the case of clkbuf_8 at tt.

| corner | cell | pin | rise / fall capacitance (fF) | kit capacitance (fF) | max_capacitance (pF) | kit max_capacitance (pF) |
|---|---|---|---|---|---|---|
| tt | nand3_1 | A | 2.496 / 2.495 | 2.301 | | |
| tt | nand3_1 | B | 2.581 / 2.550 | 2.395 | | |
| tt | nand3_1 | C | 2.461 / 2.428 | 2.355 | | |
| tt | nand3_1 | Y | | | 0.1368 | 0.1465 |
| tt | clkbuf_8 | A | 4.246 / 4.218 | 3.917 | | |
| tt | clkbuf_8 | X | | | 0.9091 (largest load) | 0.9091 |
| tt | xnor2_1 | A | 4.497 / 4.482 | 4.508 | | |
| tt | xnor2_1 | B | 4.591 / 4.604 | 4.562 | | |
| tt | xnor2_1 | Y | | | 0.06807 | 0.06959 |
| tt | fa_1 | A | 7.678 / 7.496 | 6.729 | | |
| tt | fa_1 | B | 6.589 / 6.406 | 6.026 | | |
| tt | fa_1 | CIN | 5.070 / 5.017 | 4.523 | | |
| tt | fa_1 | COUT | | | 0.141 | 0.1566 |
| tt | fa_1 | SUM | | | 0.1408 | 0.1557 |
| tt | a221oi_2 | A1 | 4.590 / 4.650 | 4.306 | | |
| tt | a221oi_2 | A2 | 5.010 / 5.055 | 4.766 | | |
| tt | a221oi_2 | B1 | 4.619 / 4.663 | 4.276 | | |
| tt | a221oi_2 | B2 | 5.060 / 5.081 | 4.758 | | |
| tt | a221oi_2 | C1 | 4.766 / 4.766 | 4.293 | | |
| tt | a221oi_2 | Y | | | 0.08604 | 0.09614 |
| tt | inv_1 | A | 2.423 / 2.423 | 2.302 | | |
| tt | inv_1 | Y | | | 0.1379 | 0.1813 |
| tt | buf_1 | A | 2.235 / 2.233 | 2.103 | | |
| tt | buf_1 | X | | | 0.1123 | 0.13 |
| tt | nand2_1 | A | 2.484 / 2.484 | 2.315 | | |
| tt | nand2_1 | B | 2.427 / 2.395 | 2.324 | | |
| tt | nand2_1 | Y | | | 0.1373 | 0.1666 |
| ss | nand3_1 | A | 2.444 / 2.445 | 2.317 | | |
| ss | nand3_1 | B | 2.533 / 2.496 | 2.401 | | |
| ss | nand3_1 | C | 2.414 / 2.373 | 2.363 | | |
| ss | nand3_1 | Y | | | 0.08273 | 0.06318 |
| ss | fa_1 | A | 7.513 / 7.335 | 6.499 | | |
| ss | fa_1 | B | 6.454 / 6.274 | 5.852 | | |
| ss | fa_1 | CIN | 4.965 / 4.908 | 4.398 | | |
| ss | fa_1 | COUT | | | 0.1024 | 0.1007 |
| ss | fa_1 | SUM | | | 0.1023 | 0.0998 |
| ss | buf_1 | A | 2.189 / 2.187 | 2.061 | | |
| ss | buf_1 | X | | | 0.08028 | 0.08149 |
| ss | nand2_1 | A | 2.432 / 2.432 | 2.316 | | |
| ss | nand2_1 | B | 2.378 / 2.340 | 2.327 | | |
| ss | nand2_1 | Y | | | 0.1019 | 0.09339 |

At tt the own max_capacitance lies below the kit's on every output but clkbuf_8 X, where both equal the largest load of the grid: by 2.2% on xnor2_1 Y, 6.6% on nand3_1 Y, 9.6% and 10.0% on fa_1 SUM and COUT, 10.5% on a221oi_2 Y, 13.6% on buf_1 X, 17.6% on nand2_1 Y and 23.9% on inv_1 Y. At ss it lies 30.9% above the kit's on nand3_1 Y, 9.1% above on nand2_1 Y, 1.7% and 2.5% above on fa_1 COUT and SUM, and 1.5% below on buf_1 X. Every own input capacitance lies above the kit's but those of xnor2_1 at tt, which lie from 0.6% below to 0.9% above it. fa_1 lies furthest above, by 6.3% to 14.1% at tt and 7.2% to 15.6% at ss, and a221oi_2 at tt by 5.1% to 11.0%. The rows of the cells that `abceff lib` left out (section 2) are not given, because no file holds them. The tests `hand-maxcap-1` and `hand-maxcap-2` in `tests/hand.test` interpolate the committed transition rows of nand3_1 Y by hand at the written value. `maxcap-states-1` in `tests/maxcap.test` runs every state of every a221oi_2 group at the sample corner, on each row at or below 1.5 ns, at the two loads around the written max_capacitance, and requires the largest transition interpolated by hand there to reach 1.5 ns within 0.1% and no row to pass it, so a state lost to pruning cannot leave max_capacitance too high.

A second deck in `tests/hand.test` measures pins A and B of nand3_1, on its extracted netlist, with a 0 V ammeter in series and a trapezoid integral of its current (`hand-pincap-1` to `-6`), and requires each committed figure to lie within 0.1% of the deck's. These tests passed in the `.ci/run` of commit 6d42a44. The committed figures of pin A are 2.496 fF rise and 2.495 fF fall at tt and 2.444 and 2.445 fF at ss. On pin B rise and fall differ by 1.2% at tt (2.581 and 2.550 fF) and by 1.5% at ss (2.533 and 2.496 fF), more than the tolerance, so a swap of rise_capacitance and fall_capacitance fails the test.

With B falling, the node between the A and B transistors goes on charging below threshold through A for microseconds and draws charge through the gate of B all that time. Probe decks of the same kind on the kit's plain netlist, at the grid's third input slew and 0.5 fF, run in a scratch folder and not committed, gave the figures that follow; they were not repeated on the extracted netlist. Integrated to 1 ns the fall of B gave 1.9978 fF at tt, to 100 ns 2.0115 fF and to 1 us 2.0174 fF, while the rise was 2.0216 fF at every one of these times. The figure therefore depends on where the integral ends. The arc bench ends it four 20% to 80% spans after the output's last threshold crossing, plus 20 ps, and the second deck ends each edge at the same point, found from its own waveform. The charge drawn after that window does not load the output edge that the tables describe.

## 5. Pi of the SPEF fixtures, ab::pi against OpenSTA

The figures below come from `bin/abceff check spef -markdown 1` in the clone of commit 1dd07a2 of section 1 on 2026-12-23, at both corners. Each fixture of `tests/cases/spef` (a two-section ladder, a pure capacitance, a fanout-3 star of met1 and met2 and a fanout-8 comb of li1) was written afresh from its tree, once as a D_NET and once as the R_NET of ab::pi's rise pi. OpenSTA 3.1.0 read the kit Liberty first and the corner's own Liberty last, linked the fixture's netlist, read the file with `read_spef` (without `-pin_cap_included`) and printed the pi of the driver's first input arc with `report_dcalc`. ab::pi was computed from the tree in memory, with the receivers' pin capacitance from the corner's own library where it holds the cell (every receiver at tt, and all but clkbuf_8 at ss) and from the kit Liberty otherwise (clkbuf_8 at ss), for the edge at the receivers. The comb and the star therefore differ from the runs before commit 627f5fc, when inv_1, buf_1 and nand2_1 took the kit's pin capacitance. The bounds are 0.1% for C2 + C1 against y1 and 1% for C2, Rpi and C1 each.

Every D_NET and every rising R_NET agrees within 1.5e-5%, which is the single precision that OpenSTA keeps. OpenSTA reduces a pure capacitance to C1 with Rpi 0, and ab::pi to C_near, so only the sum and a zero Rpi are judged for the lumped net. OpenSTA keeps the one pi of an R_NET under the rising output only, so on a falling output it times the net with the receivers' pin capacitance alone (2.06 fF against y1 22.06 fF on the ladder at tt). These rows are listed in `signoff/pending` as `own:spefcheck:*/*/rnet/fall`, and the timed paths cannot take a falling stage from an R_NET.

The table gives ab::pi's value and then OpenSTA's for each element of the pi, and in its last column the largest difference of the row in percent.

| net | corner | form | edge | y1 (fF) | C_near / C2 (fF) | R_pi / Rpi (ohm) | C_far / C1 (fF) | worst (%) |
|---|---|---|---|---:|---:|---:|---:|---:|
| ladder | tt | dnet | fall | 22.0565 | 2.2631 / 2.2631 | 900.16 / 900.16 | 19.7935 / 19.7935 | 1.2e-05 |
| ladder | tt | dnet | rise | 22.0563 | 2.2631 / 2.2631 | 900.16 / 900.16 | 19.7932 / 19.7932 | -9.1e-06 |
| ladder | tt | rnet | fall | 22.0565 | 2.2631 / none | 900.16 / none | 19.7935 / none | no pi |
| ladder | tt | rnet | rise | 22.0563 | 2.2631 / 2.2631 | 900.16 / 900.16 | 19.7932 / 19.7932 | -9.1e-06 |
| lumped | tt | dnet | rise | 37.1521 | 37.1521 / 0.0000 | 0.00 / 0.00 | 0.0000 / 37.1521 | 1.2e-06 |
| lumped | tt | dnet | fall | 37.1437 | 37.1437 / 0.0000 | 0.00 / 0.00 | 0.0000 / 37.1437 | 3.3e-06 |
| lumped | tt | rnet | rise | 37.1521 | 37.1521 / 37.1521 | 0.00 / 0.00 | 0.0000 / 0.0000 | 1.2e-06 |
| lumped | tt | rnet | fall | 37.1437 | 37.1437 / none | 0.00 / none | 0.0000 / none | no pi |
| star | tt | dnet | rise | 58.4717 | 10.3965 / 10.3965 | 138.20 / 138.20 | 48.0752 / 48.0752 | -9.7e-06 |
| star | tt | dnet | fall | 58.4374 | 10.3922 / 10.3922 | 138.28 / 138.28 | 48.0452 / 48.0452 | 2.2e-06 |
| star | tt | rnet | rise | 58.4717 | 10.3965 / 10.3965 | 138.20 / 138.20 | 48.0752 / 48.0752 | 4.5e-06 |
| star | tt | rnet | fall | 58.4374 | 10.3922 / none | 138.28 / none | 48.0452 / none | no pi |
| comb | tt | dnet | fall | 30.1227 | 3.6080 / 3.6080 | 3468.99 / 3468.99 | 26.5148 / 26.5148 | 6.2e-06 |
| comb | tt | dnet | rise | 30.2642 | 3.6217 / 3.6218 | 3472.56 / 3472.56 | 26.6424 / 26.6424 | 6.5e-06 |
| comb | tt | rnet | fall | 30.1227 | 3.6080 / none | 3468.99 / none | 26.5148 / none | no pi |
| comb | tt | rnet | rise | 30.2642 | 3.6217 / 3.6218 | 3472.56 / 3472.56 | 26.6424 / 26.6424 | 6.5e-06 |
| ladder | ss | dnet | fall | 22.0048 | 2.2593 / 2.2593 | 899.21 / 899.21 | 19.7455 / 19.7455 | -1.1e-05 |
| ladder | ss | dnet | rise | 22.0046 | 2.2592 / 2.2592 | 899.21 / 899.21 | 19.7454 / 19.7454 | -1.4e-05 |
| ladder | ss | rnet | fall | 22.0048 | 2.2593 / none | 899.21 / none | 19.7455 / none | no pi |
| ladder | ss | rnet | rise | 22.0046 | 2.2592 / 2.2592 | 899.21 / 899.21 | 19.7454 / 19.7454 | -1.4e-05 |
| lumped | ss | dnet | rise | 36.9982 | 36.9982 / 0.0000 | 0.00 / 0.00 | 0.0000 / 36.9982 | -4.1e-06 |
| lumped | ss | dnet | fall | 36.9709 | 36.9709 / 0.0000 | 0.00 / 0.00 | 0.0000 / 36.9709 | -7.1e-06 |
| lumped | ss | rnet | rise | 36.9982 | 36.9982 / 36.9982 | 0.00 / 0.00 | 0.0000 / 0.0000 | 6.8e-06 |
| lumped | ss | rnet | fall | 36.9709 | 36.9709 / none | 0.00 / none | 0.0000 / none | no pi |
| star | ss | dnet | rise | 58.3218 | 10.3721 / 10.3721 | 138.20 / 138.20 | 47.9497 / 47.9497 | -5.0e-06 |
| star | ss | dnet | fall | 58.2795 | 10.3667 / 10.3667 | 138.30 / 138.30 | 47.9128 / 47.9128 | -9.4e-06 |
| star | ss | rnet | rise | 58.3218 | 10.3721 / 10.3721 | 138.20 / 138.20 | 47.9497 / 47.9497 | -4.1e-06 |
| star | ss | rnet | fall | 58.2795 | 10.3667 / none | 138.30 / none | 47.9128 / none | no pi |
| comb | ss | dnet | fall | 30.0567 | 3.5515 / 3.5515 | 3461.70 / 3461.70 | 26.5052 / 26.5052 | -1.2e-05 |
| comb | ss | dnet | rise | 30.6171 | 3.5615 / 3.5615 | 3460.25 / 3460.25 | 27.0556 / 27.0556 | 1.2e-05 |
| comb | ss | rnet | fall | 30.0567 | 3.5515 / none | 3461.70 / none | 26.5052 / none | no pi |
| comb | ss | rnet | rise | 30.6171 | 3.5615 / 3.5615 | 3460.25 / 3460.25 | 27.0556 / 27.0556 | 1.2e-05 |

## 6. The MAC

`rtl/mac_q88.v` is a signed Q8.8 by Q8.8 multiply-accumulate with registered operands and enable and a 32-bit Q16.16 accumulator that wraps, with a synchronous reset. Its maps in `tests/cases/mac/` were written by `bin/abceff nets mac`: the kit map and the own tt map on 2026-12-23 from the library of commit 627f5fc, which the run of the same command on the library of the extracted netlists (commit 9da30ce) wrote again unchanged, and the own ss map in that run of commit 9da30ce. The cell counts below are read from the committed netlists. `bin/abceff check mac` remade each committed map line for line in the green `.ci/run` of commit 6d42a44.

The table below gives the cells of each map by kind.

| map | cells | flip-flops | combinational cells by type |
|---|---:|---|---|
| kit, tt | 1,776 | dfxtp_1 65 | 43 types: xnor2_1 388, nand2_1 268, nor2_1 163, xor2_1 161, maj3_1 151, a21oi_1 76, o21ai_0 68, nor2b_1 55, clkinv_1 50, nand3_1 36, and 33 others with 31 or fewer |
| own, tt | 1,508 | dfxtp_1 65 | nand2_1 481, inv_1 459, fa_1 306, xnor2_1 116, nand3_1 81 |
| own, ss | 1,745 | dfxtp_1 65 | nand2_1 659, kit inv_1 577, fa_1 306, nand3_1 138 |

Yosys merges the multiply and the accumulate into one `$macc` cell and builds its adders as gates, so the own map finds the full adders again with `extract_fa` and maps them to fa_1, which the library of each corner holds: 306 at each corner. The committed ss library holds buf_1, fa_1, nand2_1 and nand3_1 and no inverter, so abc is given the kit's inv_1 there, which takes 577 cells of the ss map. abc uses no a221oi_2, clkbuf_8 or buf_1 at tt and no buf_1 at ss, so the timed paths of architecture section 10 will find no a221oi_2 stage in these maps.

The kit map holds 1,811 nets that a cell or input port drives. `tests/cases/mac/fanout.csv` counts 1,808 of them by fanout from 1 to 40: 579 nets of fanout 1, 1,028 of fanout 2, 88 of 3, 60 of 4 and 16 from 5 to 8, and 37 from 12 to 35, most of them the operand register bits that feed the partial products. The largest fanout within the range is 35. Three nets lie above 40 and are listed in comment lines: clk (65), rst (63) and en_q (59). An output port counts as one sink. `tests/cases/mac/receivers.csv` gives the share of each receiver pin over the 4,007 sinks of the nets of fanout 1 to 40. xnor2_1 A and B take 9.7% each and nand2_1 A and B 6.7% each. Of the own and supporting cells, only xnor2_1, nand2_1 and nand3_1 receive in the kit map.

In the `.ci/run` of commit 6d42a44 the mapping check passed at both corners: no internal Yosys cell, no cell outside the own library, the kit's flip-flops and, at ss, the kit's inv_1, and OpenSTA linked each own map, with the kit Liberty read first and the own files last, with no warning and timed all 97 endpoints (65 flip-flops and 32 output bits). The testbench passed its 2,031 checks on the source and on each own map with the kit's Verilog cell models, and abc `dprove` proved each own map equal to the source. The times of the maps and proofs are in `doc/benchmarks.md` section 1. With the accumulator cut to 31 bits (`tests/faults/mac_acc31.patch`) the testbench fails at cycle 4, where -128.0 squared reads as -2^30, and the proof of each committed own map against the patched source fails on value.

## 7. Case nets and their playback

At commit be3318c `tests/cases/nets/` held 307 case nets of seed 1, written by `bin/abceff nets` there. Every driver output of the nine cells draws its nets at both corners. A driver that the written library leaves out (mux2i_4 at both corners, fa_1 and clkbuf_8 at ss) draws them with the kit's max_capacitance and the kit table's slope for R_drv, and `index.csv` marks it kit-only in `tables_CORNER`. A net counts at a corner only at or below the smaller of the own and the kit max_capacitance of its driving pin. At ss this bounds nand3_1 Y at the kit's 63.2 fF in place of the own 84.4 fF, and xnor2_1 Y at 40.3 fF in place of 48.4 fF. Every written driver, corner, edge and reachable class holds at least four counted nets, two of them within 20% of the largest total capacitance the class allows, and so does every kit-only one. Six classes are unreachable, because an li1 chain of fanout 1 at the limit stays below rho 2. They are given below with that largest rho.

| driver | corner | edge | class | largest rho |
|---|---|---|---|---:|
| nand3_1 Y | ss | rise | strongly shielded | 1.77 |
| nand3_1 Y | ss | fall | strongly shielded | 1.39 |
| a221oi_2 Y | ss | rise | strongly shielded | 0.98 |
| xnor2_1 Y | ss | rise | strongly shielded | 1.13 |
| xnor2_1 Y | ss | fall | strongly shielded | 1.30 |
| buf_1 X | ss | rise | strongly shielded | 1.78 |

The redraw took the ss counts from 205 counted net and edge pairs to 346, of which 141 are kit-only, and the tt counts from 427 to 536, because the nets that fa_1 and clkbuf_8 draw for ss count at tt too. Under the smaller limit nand3_1 at ss lost its strongly shielded rising class (four nets before) and keeps four nets in each other class. The fixture chain of the pi fault, `nand3_1_Y_012`, is drawn as before (fanout 1, li1, rho 0.94 at ss falling).

`tests/cases/nets/pins.csv` holds the measured capacitance of every input pin of the nine cells at both corners, with the state of the other inputs that drew the largest charge. It is unchanged by the redraw. The receivers of the case nets are xnor2_1, nand2_1 and nand3_1, the own and supporting cells that receive in the MAC's kit map.

The tables below come from `bin/abceff playback -jobs 6` in a clone of commit be3318c, which played every counted net, kit-only ones included, for every arc of its driver, edge and both playback slews: 5,380 points, each one ngspice run of the real, tree and pi copies. The playback slews are the second point of each delay table's index_1 and its largest point below the 1.5 ns default_max_transition, so the slow slew at ss is 1.20 ns for the own tables (1.49 ns for inv_1) and 0.63 ns for the kit's, where it was 3.39 to 4.19 ns before. A kit-only net plays with the arcs and slews of the kit's tables. The receiver error is d_tree against d_real at the driver pin, and the pi errors are d_pi against d_tree and s_pi against s_tree. The worst sink is the largest difference in ps between the tree copy and the real copy at any one sink. A finding is a point with any of these beyond 5% or 2 ps, whichever is larger. Worst values are the largest in magnitude, with their sign.

The table below gives the tt corner, 3,286 points (488 kit-only) and 1,368 findings (196 kit-only).

| cell | tables | class | points | receiver % median / worst | pi delay % median / worst | pi transition % median / worst | worst sink ps | findings |
|---|---|---|---:|---:|---:|---:|---:|---:|
| nand3_1 | own | near-lumped | 72 | 0.23 / 14.98 | 0.00 / 0.00 | 0.00 / -0.00 | 110.4 | 27 |
| nand3_1 | own | moderate | 72 | 0.94 / 18.51 | -0.00 / -0.16 | 0.00 / 0.13 | 133.4 | 48 |
| nand3_1 | own | shielded | 72 | 0.00 / 16.24 | 0.12 / 19.99 | -2.80 / -19.94 | -217.8 | 38 |
| nand3_1 | own | strongly-shielded | 60 | 0.00 / 0.70 | 24.11 / 111.07 | -9.77 / -26.62 | -194.0 | 60 |
| a221oi_2 | own | near-lumped | 190 | -0.36 / 10.62 | 0.00 / 0.04 | -0.00 / 0.03 | -68.7 | 31 |
| a221oi_2 | own | moderate | 140 | 0.62 / 14.91 | 0.00 / 0.19 | 0.00 / 0.41 | -82.3 | 29 |
| a221oi_2 | own | shielded | 190 | 0.23 / 10.18 | -0.03 / 18.08 | -0.34 / -18.35 | -66.6 | 67 |
| a221oi_2 | own | strongly-shielded | 90 | 0.00 / 4.82 | 4.27 / 21.45 | -6.35 / -19.20 | -77.8 | 57 |
| mux2i_4 | kit-only | near-lumped | 120 | -0.01 / 10.88 | 0.00 / 0.05 | 0.00 / -0.03 | -42.2 | 18 |
| mux2i_4 | kit-only | moderate | 152 | 0.08 / 4.18 | -0.00 / -2.78 | 0.00 / -1.12 | -80.6 | 16 |
| mux2i_4 | kit-only | shielded | 144 | 0.05 / 10.00 | 0.67 / 35.58 | -3.32 / -23.39 | -134.9 | 107 |
| mux2i_4 | kit-only | strongly-shielded | 72 | 0.00 / 4.84 | 5.31 / 40.77 | -2.89 / -20.84 | -131.3 | 55 |
| xnor2_1 | own | near-lumped | 128 | 0.17 / 5.63 | 0.00 / 0.01 | 0.00 / -0.01 | -23.7 | 2 |
| xnor2_1 | own | moderate | 88 | 1.75 / 16.55 | 0.00 / -0.20 | 0.00 / -0.17 | -85.1 | 40 |
| xnor2_1 | own | shielded | 136 | 0.15 / 4.34 | -0.01 / 18.62 | -1.00 / -21.70 | -65.5 | 38 |
| xnor2_1 | own | strongly-shielded | 64 | 0.00 / 0.01 | 10.99 / 64.63 | -10.38 / -25.43 | -39.1 | 52 |
| fa_1 | own | near-lumped | 264 | -0.08 / 8.05 | 0.00 / 0.01 | 0.00 / 0.01 | -73.3 | 21 |
| fa_1 | own | moderate | 234 | 0.35 / 7.67 | -0.00 / -0.30 | 0.01 / 0.46 | -106.2 | 45 |
| fa_1 | own | shielded | 258 | 0.14 / 4.56 | -0.01 / 29.86 | -1.83 / -23.25 | -173.8 | 125 |
| fa_1 | own | strongly-shielded | 228 | 0.00 / 0.15 | 13.45 / 56.37 | -16.62 / -26.99 | -185.6 | 228 |
| clkbuf_8 | own | near-lumped | 24 | 0.41 / 2.37 | 0.00 / -0.00 | 0.00 / -0.00 | 11.5 | 0 |
| clkbuf_8 | own | moderate | 24 | 0.10 / 2.39 | -0.01 / -0.80 | 0.00 / -0.65 | -15.9 | 0 |
| clkbuf_8 | own | shielded | 24 | 0.00 / 0.10 | 1.18 / 34.70 | -4.11 / -31.22 | -15.8 | 13 |
| clkbuf_8 | own | strongly-shielded | 28 | 0.00 / -0.04 | 17.42 / 46.27 | -16.49 / -25.91 | -42.7 | 28 |
| inv_1 | own | near-lumped | 32 | -0.47 / 17.25 | 0.00 / 0.01 | 0.00 / -0.01 | -95.3 | 8 |
| inv_1 | own | moderate | 26 | 0.80 / 22.85 | 0.00 / -0.47 | -0.00 / 0.53 | -123.1 | 10 |
| inv_1 | own | shielded | 30 | 0.05 / 7.86 | -0.01 / 63.60 | -2.19 / -32.20 | -73.5 | 14 |
| inv_1 | own | strongly-shielded | 24 | 0.00 / 1.03 | 16.09 / 154.36 | -10.38 / -27.98 | -192.5 | 20 |
| buf_1 | own | near-lumped | 26 | 0.38 / 5.09 | 0.00 / 0.00 | 0.00 / 0.01 | -13.8 | 1 |
| buf_1 | own | moderate | 26 | 0.45 / 9.29 | -0.01 / -0.78 | 0.03 / -0.73 | -204.2 | 10 |
| buf_1 | own | shielded | 30 | 0.01 / 13.74 | -0.44 / 22.27 | -2.68 / -23.23 | -80.2 | 17 |
| buf_1 | own | strongly-shielded | 22 | 0.00 / 0.02 | 26.35 / 76.09 | -19.47 / -26.45 | -104.4 | 22 |
| nand2_1 | own | near-lumped | 40 | 0.38 / 14.37 | 0.00 / 0.00 | 0.00 / -0.00 | 88.2 | 12 |
| nand2_1 | own | moderate | 52 | 0.54 / 18.90 | -0.00 / -0.36 | 0.00 / 0.42 | -97.9 | 30 |
| nand2_1 | own | shielded | 60 | 0.00 / 15.98 | 0.28 / 30.57 | -3.29 / -25.76 | -323.3 | 36 |
| nand2_1 | own | strongly-shielded | 44 | 0.00 / 12.90 | 22.15 / 112.96 | -11.10 / -28.25 | -192.9 | 43 |

The table below gives the ss corner, 2,094 points (1,082 kit-only) and 627 findings (387 kit-only).

| cell | tables | class | points | receiver % median / worst | pi delay % median / worst | pi transition % median / worst | worst sink ps | findings |
|---|---|---|---:|---:|---:|---:|---:|---:|
| nand3_1 | own | near-lumped | 48 | 0.72 / 14.01 | 0.00 / 0.00 | 0.00 / 0.00 | 94.3 | 16 |
| nand3_1 | own | moderate | 48 | 0.94 / 15.79 | 0.01 / -0.10 | 0.01 / 0.62 | 95.7 | 16 |
| nand3_1 | own | shielded | 48 | 0.00 / 0.81 | 0.05 / 16.44 | -2.70 / -17.79 | -22.7 | 12 |
| a221oi_2 | own | near-lumped | 120 | 0.20 / -3.04 | 0.00 / 0.02 | 0.00 / 0.02 | -44.8 | 0 |
| a221oi_2 | own | moderate | 130 | 0.42 / 14.13 | 0.00 / -0.27 | 0.01 / 0.33 | -69.9 | 26 |
| a221oi_2 | own | shielded | 90 | 0.71 / 10.65 | -0.29 / 4.47 | -0.32 / -5.45 | 50.9 | 21 |
| a221oi_2 | own | strongly-shielded | 40 | 0.37 / 0.97 | 0.44 / 36.58 | -2.09 / -13.88 | 20.5 | 12 |
| mux2i_4 | kit-only | near-lumped | 88 | 0.15 / 2.39 | -0.00 / 0.02 | 0.00 / 0.03 | 5.0 | 0 |
| mux2i_4 | kit-only | moderate | 64 | 0.21 / 3.85 | 0.00 / 0.16 | 0.01 / 0.35 | -51.1 | 7 |
| mux2i_4 | kit-only | shielded | 104 | 0.01 / 11.49 | 0.59 / 26.48 | -2.55 / -17.00 | -110.7 | 54 |
| mux2i_4 | kit-only | strongly-shielded | 64 | 0.00 / 0.51 | 13.38 / 48.03 | -0.76 / 10.27 | -92.6 | 57 |
| xnor2_1 | own | near-lumped | 64 | 0.24 / 5.22 | 0.00 / 0.00 | 0.00 / 0.00 | -22.9 | 2 |
| xnor2_1 | own | moderate | 80 | 1.66 / 8.04 | -0.00 / -0.24 | 0.00 / -0.25 | 34.3 | 7 |
| xnor2_1 | own | shielded | 64 | 0.05 / 1.22 | -0.25 / -3.48 | -0.77 / -5.28 | -18.9 | 1 |
| fa_1 | kit-only | near-lumped | 144 | 0.17 / 3.80 | 0.00 / 0.00 | 0.00 / 0.00 | 33.0 | 0 |
| fa_1 | kit-only | moderate | 210 | 0.41 / 1.78 | -0.00 / -0.07 | 0.04 / 0.39 | -50.4 | 0 |
| fa_1 | kit-only | shielded | 174 | 0.00 / 2.19 | -0.01 / 16.90 | -1.72 / -26.32 | 49.0 | 78 |
| fa_1 | kit-only | strongly-shielded | 162 | 0.00 / 0.04 | 8.30 / 31.41 | -7.10 / -27.08 | -66.3 | 160 |
| clkbuf_8 | kit-only | near-lumped | 20 | 0.29 / 2.26 | -0.00 / -0.00 | 0.00 / 0.00 | 16.9 | 0 |
| clkbuf_8 | kit-only | moderate | 16 | 0.03 / 2.73 | -0.00 / -0.78 | 0.01 / -0.49 | 18.5 | 0 |
| clkbuf_8 | kit-only | shielded | 20 | 0.00 / 0.01 | 4.71 / 15.50 | -15.99 / -24.08 | -26.1 | 18 |
| clkbuf_8 | kit-only | strongly-shielded | 16 | 0.00 / 0.12 | 5.96 / 38.78 | -5.84 / -19.02 | -118.8 | 13 |
| inv_1 | own | near-lumped | 20 | -0.23 / 16.10 | 0.00 / 0.01 | 0.00 / 0.01 | 80.5 | 5 |
| inv_1 | own | moderate | 18 | 0.62 / 20.67 | 0.00 / -0.40 | 0.00 / 0.66 | 91.4 | 8 |
| inv_1 | own | shielded | 24 | 0.04 / 8.05 | 0.05 / 27.31 | -3.50 / -22.91 | 43.6 | 11 |
| inv_1 | own | strongly-shielded | 18 | 0.00 / -0.38 | 22.59 / 97.09 | -13.57 / -29.02 | -112.7 | 15 |
| buf_1 | own | near-lumped | 18 | 0.66 / 6.41 | 0.00 / 0.01 | 0.00 / 0.01 | 13.3 | 2 |
| buf_1 | own | moderate | 18 | 0.58 / 12.71 | -0.00 / -0.43 | 0.06 / 0.49 | -71.8 | 5 |
| buf_1 | own | shielded | 20 | 0.01 / 0.18 | -0.53 / 14.01 | -2.27 / -20.22 | -23.3 | 9 |
| buf_1 | own | strongly-shielded | 8 | 0.00 / 0.00 | 11.63 / 31.18 | -17.24 / -21.51 | 20.9 | 8 |
| nand2_1 | own | near-lumped | 32 | 0.56 / 14.08 | 0.00 / 0.02 | 0.00 / 0.01 | 82.1 | 8 |
| nand2_1 | own | moderate | 36 | 0.54 / 13.12 | -0.00 / -0.13 | 0.00 / 0.38 | 73.7 | 12 |
| nand2_1 | own | shielded | 36 | 0.08 / 8.74 | 0.12 / 13.63 | -3.01 / -12.85 | -118.4 | 12 |
| nand2_1 | own | strongly-shielded | 32 | 0.00 / 0.01 | 19.63 / 70.14 | -15.43 / -26.27 | -37.9 | 32 |

A transistor receiver draws less charge before the driver's 50% point than its measured capacitance over a full swing, so d_tree lies above d_real. The median receiver error stays below 2% in every class, and the worst reaches 23% (inv_1 at tt, moderate), on high-fanout nets driven by a slow edge. It falls to nearly nothing in the shielded classes, where the wire hides the receivers from the driver. The pi of three moments holds the driver's delay within 3% in the near-lumped and moderate classes. From the shielded class up it gives the driver pin a slower delay (worst 154%, inv_1 at tt) and a faster transition (worst -32%) than the tree, most at the fast playback slew. The sinks move by up to 323 ps between the two receiver models on the long li1 nets.

At ss the own-table points moved with the slow slew, which now lies within the library's limit. Their receiver error rose where a faster edge meets many receivers (nand3_1 near-lumped worst 8.6% to 14.0%, moderate 11.4% to 15.8%), and the worst sink difference fell on the long li1 nets (inv_1 near-lumped 140 ps to 81 ps). The own-table ss points hold 240 findings against 247 before.

## 8. The Ceff verdict of every case net

The verdict was run again on the library and case nets of the extracted netlists: `bin/abceff verdict -jobs 6 -markdown 1` at commit 9da30ce (with the test edits of the next commit in the tree) from an empty cache on 2026-12-24, 35 min 23 s on six cores, 14,915 ngspice runs and 11,904 s of CPU, 6,244 points at tt with 3,604 findings and 3,202 points at ss with 2,172 findings. `doc/verdict.md` is written from that run by `bin/abceff report verdict`. The figures in the rest of this section are those of the plain-netlist run that they name, until they are renewed from the new run.

The figures below come from `bin/abceff verdict -jobs 6` in the tree of commit 257a072 with an empty cache, on six cores of an AMD EPYC machine: every counted case net of the nine cells at both corners, every arc of its driver, both edges and both playback slews, each with the own and the kit tables. It took 35 min 28 s of wall time, 14,547 ngspice runs (the 5,380 playback points and 9,167 lumped replays) and 11,916 s of CPU. The table was then printed by `bin/abceff verdict -jobs 6 -markdown 1` at commit 4fefde8 from that run's cache: every run came from the cache, and every figure of both `verdict.csv` files equalled the first run's, which lacked only the path ratio column. tt holds 6,084 points (2,798 own-table, 2,798 kit-table and 488 kit-table points of the kit-only drivers) and 4,137 findings; ss holds 3,106 points (1,012, 1,012 and 1,082) and 2,456 findings. The run wrote no own-table verdict for mux2i_4 at either corner, nor for fa_1 and clkbuf_8 at ss, and named each with its row of `signoff/pending`. The CSV files stay in `build/verdict/` and are not committed.

Each figure follows architecture section 9.4. The total error is d_pred against d_real: the table's prediction at Ceff against the driver into the full tree with transistor receivers. The resistive error is d_lump against d_tree, the pi and Ceff errors together, which is what the net adds to the table's own error at a lumped load. Medians are signed. The worst values are the largest in magnitude with their sign, taken in % and in ps separately, so the worst % and the worst ps of a row may come from two points. A finding is a point whose resistive or total error lies beyond 5% or 2 ps, whichever is larger.

What the run shows:

- On near-lumped nets the own tables predict the driver within a median of 0.63% at tt and 0.42% at ss for every cell, and the resistive error stays within a median of 0.17%. The worst total errors of up to 17% there are receiver errors, d_tree against d_real, which the playback of section 7 gives.
- The kit tables differ from the own ones by their kit difference (section 2), which the table error carries: the kit-table total median on near-lumped nets runs from -18.3% (inv_1) to +29.6% (mux2i_4) at tt and from -12.5% to +50.5% at ss. The plain netlist's missing parasitics make most of that difference.
- The resistive error grows with the shielding class. On moderate and shielded nets its own-table median lies between -7.5% and -0.5%, because the Ceff of architecture section 9.3 falls short: the single ramp of the table's transition reaches its 50% point before the far capacitance has charged. The worst is nand2_1_Y_022 at tt, a moderate li1 H-tree of 16 receivers (rho 0.44) with a fast input: Ceff converges to 11.4 fF of 76.5 fF in 29 of the 30 steps, and d_lump lies 60% below d_pi. On strongly shielded nets the pi error of section 7 dominates, with resistive medians of +4.9% to +26.5% at tt.
- The trust ratios, the error histograms of each cell and class and every group of findings are in `doc/verdict.md`, written by `bin/abceff report verdict` from the same points run again from the cache at commit cc43960. The own-table trust ratios run from 0.10 (clkbuf_8 rising at tt) to 0.58 (a221oi_2 from A2, falling at ss). Three kit-table ratios have no failing point and are "at least 0.83" (a221oi_2 rising at ss), and no trust ratio of either source is "none".
- 584 points at tt (a221oi_2 and fa_1) and 68 at ss (a221oi_2) are paired: their entry takes its transition from another state than its delay, so the lumped replay iterates on the delay state's own transition and the table error carries the gap (design review R26).

| corner | cell | class | table source | points | findings | total median % | total worst % | total worst ps | resistive median % | resistive worst % | resistive worst ps |
|---|---|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| tt | nand3_1 | near-lumped | own | 72 | 25 | -0.01 | 14.99 | 110.12 | 0.01 | -0.53 | -4.86 |
| tt | nand3_1 | near-lumped | kit | 72 | 48 | -5.82 | -18.41 | -216.54 | -0.03 | -1.46 | -13.32 |
| tt | nand3_1 | moderate | own | 72 | 47 | -1.81 | -19.11 | -137.25 | -3.25 | -19.40 | -139.74 |
| tt | nand3_1 | moderate | kit | 72 | 58 | -4.67 | -37.00 | -272.87 | -3.49 | -29.08 | -215.04 |
| tt | nand3_1 | shielded | own | 72 | 61 | -7.20 | -45.13 | -84.25 | -7.18 | -44.80 | -92.59 |
| tt | nand3_1 | shielded | kit | 72 | 67 | -10.29 | -44.28 | -139.10 | -7.18 | -44.42 | -99.64 |
| tt | nand3_1 | strongly-shielded | own | 60 | 46 | 21.89 | 113.32 | 94.47 | 21.75 | 112.67 | 94.21 |
| tt | nand3_1 | strongly-shielded | kit | 60 | 56 | 21.81 | 109.82 | 93.14 | 21.79 | 111.90 | 93.59 |
| tt | a221oi_2 | near-lumped | own | 190 | 22 | -0.41 | 10.61 | -68.72 | 0.01 | 0.69 | -2.24 |
| tt | a221oi_2 | near-lumped | kit | 190 | 99 | 4.12 | 27.17 | 127.15 | 0.04 | 1.74 | 6.33 |
| tt | a221oi_2 | moderate | own | 140 | 33 | -1.02 | -16.61 | -128.92 | -1.08 | -16.40 | -127.14 |
| tt | a221oi_2 | moderate | kit | 140 | 89 | 0.19 | 32.74 | 116.00 | -0.65 | -12.88 | -100.77 |
| tt | a221oi_2 | shielded | own | 190 | 117 | -4.43 | -28.41 | -131.19 | -4.91 | -28.20 | -129.89 |
| tt | a221oi_2 | shielded | kit | 190 | 172 | 5.59 | 47.34 | 124.81 | -2.30 | 27.33 | -98.56 |
| tt | a221oi_2 | strongly-shielded | own | 90 | 70 | 4.77 | -23.68 | 59.23 | 4.89 | -23.93 | 59.32 |
| tt | a221oi_2 | strongly-shielded | kit | 90 | 83 | 14.45 | 51.24 | 135.10 | 6.74 | 26.52 | 69.91 |
| tt | mux2i_4 | near-lumped | kit | 120 | 120 | 29.64 | 53.12 | 298.52 | 0.89 | 2.88 | 19.56 |
| tt | mux2i_4 | moderate | kit | 152 | 148 | 25.27 | 67.28 | 283.80 | 1.99 | 9.61 | 31.96 |
| tt | mux2i_4 | shielded | kit | 144 | 143 | 42.23 | 128.00 | 183.05 | 6.56 | 50.02 | 52.89 |
| tt | mux2i_4 | strongly-shielded | kit | 72 | 72 | 38.78 | 116.96 | 169.60 | 8.46 | 50.06 | 60.17 |
| tt | xnor2_1 | near-lumped | own | 128 | 2 | -0.11 | 5.62 | -23.78 | -0.00 | -0.12 | 0.70 |
| tt | xnor2_1 | near-lumped | kit | 128 | 69 | 5.48 | 18.74 | 64.73 | 0.00 | 0.17 | 1.07 |
| tt | xnor2_1 | moderate | own | 88 | 46 | -1.18 | -35.05 | -56.78 | -2.93 | -38.92 | -61.05 |
| tt | xnor2_1 | moderate | kit | 88 | 70 | 7.57 | 42.63 | 61.69 | -2.35 | -34.51 | -48.10 |
| tt | xnor2_1 | shielded | own | 136 | 94 | -7.21 | -42.71 | -107.13 | -7.36 | -42.83 | -107.05 |
| tt | xnor2_1 | shielded | kit | 136 | 131 | 8.75 | 41.64 | -89.87 | -5.93 | -36.59 | -104.22 |
| tt | xnor2_1 | strongly-shielded | own | 64 | 44 | 10.71 | 65.81 | -66.68 | 10.80 | 65.82 | -57.45 |
| tt | xnor2_1 | strongly-shielded | kit | 64 | 53 | 31.61 | 77.08 | 98.20 | 11.52 | 66.44 | -52.24 |
| tt | fa_1 | near-lumped | own | 264 | 21 | -0.24 | 7.98 | -73.83 | -0.09 | -0.58 | -3.86 |
| tt | fa_1 | near-lumped | kit | 264 | 177 | 7.18 | 39.58 | 232.59 | -0.07 | -0.80 | -7.63 |
| tt | fa_1 | moderate | own | 234 | 90 | -3.27 | -45.61 | -191.95 | -3.31 | -46.51 | -203.25 |
| tt | fa_1 | moderate | kit | 234 | 221 | 15.88 | 46.09 | -242.40 | -3.25 | -47.98 | -269.31 |
| tt | fa_1 | shielded | own | 258 | 125 | -2.55 | -48.48 | -148.53 | -3.03 | -48.66 | -149.72 |
| tt | fa_1 | shielded | kit | 258 | 258 | 23.67 | 51.55 | 188.58 | -1.21 | -48.96 | -150.64 |
| tt | fa_1 | strongly-shielded | own | 228 | 170 | 13.44 | 57.01 | 93.88 | 13.46 | 57.13 | 93.97 |
| tt | fa_1 | strongly-shielded | kit | 228 | 228 | 40.15 | 76.00 | 250.91 | 13.43 | 56.44 | 92.92 |
| tt | clkbuf_8 | near-lumped | own | 24 | 0 | 0.17 | 2.32 | 11.43 | -0.01 | -0.16 | -0.24 |
| tt | clkbuf_8 | near-lumped | kit | 24 | 22 | 19.28 | 30.97 | 238.82 | 0.02 | 0.24 | 0.27 |
| tt | clkbuf_8 | moderate | own | 24 | 13 | -6.43 | -30.91 | -85.98 | -6.11 | -32.23 | -87.17 |
| tt | clkbuf_8 | moderate | kit | 24 | 20 | 17.31 | 30.05 | 170.66 | -0.84 | -21.64 | -58.53 |
| tt | clkbuf_8 | shielded | own | 24 | 14 | -0.73 | -52.84 | -199.91 | -0.53 | -52.78 | -199.65 |
| tt | clkbuf_8 | shielded | kit | 24 | 23 | 21.02 | 80.58 | 132.08 | 1.23 | 41.94 | -114.30 |
| tt | clkbuf_8 | strongly-shielded | own | 28 | 25 | 17.22 | 46.94 | 72.71 | 17.43 | 47.11 | 72.97 |
| tt | clkbuf_8 | strongly-shielded | kit | 28 | 28 | 39.89 | 92.10 | 153.47 | 19.19 | 51.17 | 79.25 |
| tt | inv_1 | near-lumped | own | 32 | 7 | -0.63 | 17.20 | -71.20 | -0.06 | -1.18 | -7.78 |
| tt | inv_1 | near-lumped | kit | 32 | 28 | -18.32 | -30.74 | -298.75 | -0.16 | -4.53 | -29.76 |
| tt | inv_1 | moderate | own | 26 | 13 | -0.85 | -22.73 | -105.66 | -2.06 | -22.38 | -103.59 |
| tt | inv_1 | moderate | kit | 26 | 21 | 0.55 | 52.03 | -287.88 | -3.38 | -38.39 | -177.69 |
| tt | inv_1 | shielded | own | 30 | 25 | -7.02 | 65.22 | -101.25 | -6.81 | 65.28 | -97.79 |
| tt | inv_1 | shielded | kit | 30 | 30 | -13.58 | -42.51 | -224.12 | -7.67 | 58.38 | -109.89 |
| tt | inv_1 | strongly-shielded | own | 24 | 21 | 15.24 | 155.11 | 104.11 | 15.37 | 155.16 | 104.08 |
| tt | inv_1 | strongly-shielded | kit | 24 | 24 | 7.10 | 179.93 | -146.58 | 16.48 | 158.01 | 100.22 |
| tt | buf_1 | near-lumped | own | 26 | 1 | -0.08 | 5.08 | -14.06 | -0.17 | -0.72 | -3.47 |
| tt | buf_1 | near-lumped | kit | 26 | 17 | 2.01 | 35.97 | -147.32 | -0.31 | -0.70 | -6.57 |
| tt | buf_1 | moderate | own | 26 | 15 | -6.55 | -19.35 | -140.86 | -6.35 | -21.91 | -120.20 |
| tt | buf_1 | moderate | kit | 26 | 23 | -11.81 | -36.07 | -261.56 | -8.50 | -26.54 | -179.96 |
| tt | buf_1 | shielded | own | 30 | 23 | -2.76 | 23.13 | 29.52 | -4.52 | 23.23 | 29.65 |
| tt | buf_1 | shielded | kit | 30 | 25 | 5.22 | 31.60 | 56.38 | -4.94 | -21.77 | -31.25 |
| tt | buf_1 | strongly-shielded | own | 22 | 16 | 26.34 | 77.56 | 99.04 | 26.45 | 77.56 | 99.04 |
| tt | buf_1 | strongly-shielded | kit | 22 | 20 | 44.19 | 64.42 | 114.98 | 27.20 | 75.32 | 96.18 |
| tt | nand2_1 | near-lumped | own | 40 | 11 | 0.10 | 14.37 | 87.25 | -0.00 | -0.43 | -3.74 |
| tt | nand2_1 | near-lumped | kit | 40 | 25 | -8.33 | -22.37 | -255.36 | -0.03 | -1.41 | -12.96 |
| tt | nand2_1 | moderate | own | 52 | 43 | -6.96 | -54.56 | -127.82 | -7.50 | -59.87 | -168.90 |
| tt | nand2_1 | moderate | kit | 52 | 51 | -17.87 | -55.93 | -281.99 | -10.14 | -60.58 | -208.38 |
| tt | nand2_1 | shielded | own | 60 | 47 | -4.87 | 41.71 | -135.91 | -4.51 | 31.11 | -133.99 |
| tt | nand2_1 | shielded | kit | 60 | 57 | -11.69 | 40.33 | -221.18 | -4.72 | 30.44 | -144.46 |
| tt | nand2_1 | strongly-shielded | own | 44 | 34 | 20.96 | 114.87 | 96.39 | 21.17 | 114.87 | 96.41 |
| tt | nand2_1 | strongly-shielded | kit | 44 | 40 | 18.57 | 91.86 | -77.69 | 21.10 | 111.80 | 93.83 |
| ss | nand3_1 | near-lumped | own | 48 | 16 | 0.26 | 14.02 | 94.24 | 0.01 | -0.54 | -0.80 |
| ss | nand3_1 | near-lumped | kit | 48 | 31 | 24.84 | 63.08 | 433.96 | 0.03 | 2.49 | 4.00 |
| ss | nand3_1 | moderate | own | 48 | 25 | -1.74 | -39.94 | -140.64 | -4.58 | -39.26 | -136.76 |
| ss | nand3_1 | moderate | kit | 48 | 39 | 27.84 | 60.65 | 396.34 | 0.02 | -29.74 | -103.60 |
| ss | nand3_1 | shielded | own | 48 | 33 | -6.75 | 17.53 | -85.23 | -6.03 | 17.58 | -80.22 |
| ss | nand3_1 | shielded | kit | 48 | 44 | 23.24 | 72.58 | 208.50 | -1.01 | 23.30 | 48.54 |
| ss | a221oi_2 | near-lumped | own | 120 | 0 | 0.25 | -2.87 | -31.93 | 0.03 | 0.63 | 2.36 |
| ss | a221oi_2 | near-lumped | kit | 120 | 116 | 23.66 | 48.42 | 315.50 | 0.20 | 1.53 | 12.19 |
| ss | a221oi_2 | moderate | own | 130 | 40 | -1.34 | -13.68 | -105.45 | -1.58 | -13.65 | -105.23 |
| ss | a221oi_2 | moderate | kit | 130 | 126 | 26.66 | 53.34 | 287.39 | 0.97 | 9.83 | -27.18 |
| ss | a221oi_2 | shielded | own | 90 | 61 | -4.11 | 19.12 | -76.81 | -6.22 | -13.92 | -75.24 |
| ss | a221oi_2 | shielded | kit | 90 | 86 | 29.89 | 61.26 | 217.79 | 0.43 | 21.12 | 32.93 |
| ss | a221oi_2 | strongly-shielded | own | 40 | 27 | -3.63 | 43.28 | -40.45 | -4.66 | 43.36 | -42.99 |
| ss | a221oi_2 | strongly-shielded | kit | 40 | 40 | 40.84 | 90.11 | 130.65 | 2.71 | 49.19 | -35.32 |
| ss | mux2i_4 | near-lumped | kit | 88 | 88 | 50.51 | 69.49 | 476.54 | 1.09 | 4.22 | 15.34 |
| ss | mux2i_4 | moderate | kit | 64 | 64 | 55.07 | 91.45 | 438.86 | 3.31 | 9.13 | 46.77 |
| ss | mux2i_4 | shielded | kit | 104 | 104 | 65.35 | 139.04 | 339.81 | 8.35 | 38.77 | 64.30 |
| ss | mux2i_4 | strongly-shielded | kit | 64 | 64 | 73.07 | 162.98 | 316.66 | 14.83 | 57.85 | 70.94 |
| ss | xnor2_1 | near-lumped | own | 64 | 2 | 0.14 | 5.22 | -23.36 | 0.00 | 0.05 | 0.37 |
| ss | xnor2_1 | near-lumped | kit | 64 | 64 | 26.36 | 44.26 | 226.34 | 0.05 | 0.32 | 1.39 |
| ss | xnor2_1 | moderate | own | 80 | 29 | -0.96 | -16.45 | -43.92 | -1.60 | -20.62 | -54.78 |
| ss | xnor2_1 | moderate | kit | 80 | 80 | 34.41 | 70.80 | 211.40 | 0.30 | -9.82 | -35.15 |
| ss | xnor2_1 | shielded | own | 64 | 36 | -5.64 | -13.56 | -86.19 | -5.53 | -13.64 | -83.62 |
| ss | xnor2_1 | shielded | kit | 64 | 64 | 26.84 | 59.48 | 211.19 | -0.68 | 13.88 | -32.76 |
| ss | fa_1 | near-lumped | kit | 144 | 144 | 47.76 | 84.41 | 703.06 | 0.05 | 0.68 | 7.39 |
| ss | fa_1 | moderate | kit | 210 | 210 | 48.28 | 104.09 | 663.71 | 0.18 | -39.06 | -254.13 |
| ss | fa_1 | shielded | kit | 174 | 174 | 57.96 | 106.57 | 627.21 | 0.99 | 18.81 | 53.97 |
| ss | fa_1 | strongly-shielded | kit | 162 | 162 | 69.16 | 115.53 | 615.32 | 9.12 | 33.07 | 89.33 |
| ss | clkbuf_8 | near-lumped | kit | 20 | 20 | 32.44 | 44.41 | 395.28 | 0.04 | 0.41 | 0.66 |
| ss | clkbuf_8 | moderate | kit | 16 | 16 | 33.02 | 47.99 | 323.19 | 0.70 | -5.53 | -30.97 |
| ss | clkbuf_8 | shielded | kit | 20 | 20 | 44.82 | 75.74 | 220.07 | 8.50 | 23.09 | 56.52 |
| ss | clkbuf_8 | strongly-shielded | kit | 16 | 16 | 47.99 | 101.74 | 181.76 | 7.36 | 41.43 | 60.29 |
| ss | inv_1 | near-lumped | own | 20 | 4 | -0.42 | 16.08 | 75.82 | -0.01 | -0.58 | -5.29 |
| ss | inv_1 | near-lumped | kit | 20 | 19 | -12.49 | 48.98 | 296.24 | -0.01 | -1.94 | -17.67 |
| ss | inv_1 | moderate | own | 18 | 10 | -0.34 | -17.06 | -104.85 | -2.39 | -17.16 | -105.18 |
| ss | inv_1 | moderate | kit | 18 | 18 | -13.75 | 74.99 | 283.44 | -0.72 | -25.54 | -176.60 |
| ss | inv_1 | shielded | own | 24 | 21 | -5.92 | 28.09 | -124.25 | -5.85 | 28.05 | -120.43 |
| ss | inv_1 | shielded | kit | 24 | 24 | 6.21 | 73.57 | -251.31 | -4.34 | 27.20 | -116.52 |
| ss | inv_1 | strongly-shielded | own | 18 | 14 | 21.50 | 98.24 | 83.23 | 21.64 | 98.25 | 83.26 |
| ss | inv_1 | strongly-shielded | kit | 18 | 18 | 30.60 | 176.93 | 166.63 | 20.96 | 107.51 | 79.47 |
| ss | buf_1 | near-lumped | own | 18 | 2 | 0.31 | 6.05 | 12.45 | -0.05 | -0.39 | -2.13 |
| ss | buf_1 | near-lumped | kit | 18 | 16 | 20.48 | 63.98 | 181.85 | 0.10 | 0.67 | 3.61 |
| ss | buf_1 | moderate | own | 18 | 11 | -4.51 | -18.35 | -60.60 | -6.86 | -18.69 | -62.53 |
| ss | buf_1 | moderate | kit | 18 | 17 | 20.93 | 43.66 | 170.03 | -2.20 | -15.69 | -51.23 |
| ss | buf_1 | shielded | own | 20 | 11 | -2.93 | -25.46 | -102.53 | -2.91 | -25.56 | -103.09 |
| ss | buf_1 | shielded | kit | 20 | 20 | 25.17 | 69.12 | 193.61 | 0.75 | -23.73 | -95.65 |
| ss | buf_1 | strongly-shielded | own | 8 | 6 | 11.38 | 31.35 | 38.45 | 11.51 | 31.38 | 38.49 |
| ss | buf_1 | strongly-shielded | kit | 8 | 8 | 47.74 | 88.14 | 118.66 | 14.19 | 34.99 | 42.91 |
| ss | nand2_1 | near-lumped | own | 32 | 8 | 0.11 | 13.26 | 75.79 | 0.01 | -0.77 | -5.83 |
| ss | nand2_1 | near-lumped | kit | 32 | 21 | 11.88 | 53.96 | 385.64 | 0.06 | 1.95 | 15.52 |
| ss | nand2_1 | moderate | own | 36 | 23 | -3.49 | -16.03 | -96.05 | -5.17 | -23.42 | -110.96 |
| ss | nand2_1 | moderate | kit | 36 | 34 | 3.96 | 57.83 | 295.57 | -0.25 | -16.09 | -97.71 |
| ss | nand2_1 | shielded | own | 36 | 27 | -5.28 | 22.46 | -62.89 | -6.05 | 13.32 | -72.28 |
| ss | nand2_1 | shielded | kit | 36 | 33 | 17.90 | 84.07 | 177.70 | -3.37 | 26.28 | -49.64 |
| ss | nand2_1 | strongly-shielded | own | 32 | 18 | 17.73 | 71.31 | 76.86 | 18.37 | 71.35 | 76.91 |
| ss | nand2_1 | strongly-shielded | kit | 32 | 32 | 38.17 | 143.19 | 206.09 | 19.54 | 79.37 | 85.56 |
