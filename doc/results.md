# abceff results

## 1. Arc tables against the kit and against ngspice

The figures below come from `make run` on a fresh clone of commit 752aa2d on 2026-12-22, with an empty cache and six ngspice processes: `bin/abceff lib`, `bin/abceff sample` (served from the cache), `signoff run signoff/abceff.toml`, which ended in SIGNOFF PASS, and `bin/abceff report signoff`. The table was printed by `bin/abceff report signoff -markdown 1` from that run's `build/signoff/abceff/report.json` and `models/reference.CORNER.csv`. The files it wrote equal those committed at 752aa2d byte for byte, and later commits changed only their stamp lines, because the characteriser sources changed without a change of table.

The kit median is the median of |own - kit| / kit over every delay and transition entry of the own tables, with the kit table looked up bilinearly at the same input slew and load. This is the convention of signoff's reference check, which bounds the median at 25% for the plain netlist. The worst errors are signoff's own ngspice runs against the written tables, at its chosen grid point and at its point between grid points, for delay and transition together. The arc bound is 5% or 2 ps, whichever is larger.

| corner | cell | kit median (%) | entries | worst on grid (%, ps) | worst between points (%, ps) |
|---|---|---|---|---|---|
| tt | all cells | 9.2 | | | |
| tt | clkbuf_8 | 18.7 | 238 | 0.57, 0.19 | 2.79, 1.34 |
| tt | nand3_1 | 7.3 | 1364 | 0.59, 0.95 | 1.33, 0.57 |
| tt | xnor2_1 | 10.7 | 1162 | 0.76, 0.14 | 1.97, 1.90 |
| ss | all cells | 21.1 | | | |
| ss | clkbuf_8 | 23.1 | 320 | 0.45, 0.92 | 2.55, 2.52 |
| ss | nand3_1 | 18.6 | 1818 | 0.66, 4.14 | 2.42, 3.93 |
| ss | xnor2_1 | 22.2 | 1510 | 0.87, 0.77 | 1.21, 4.81 |

The own tables are faster than the kit's, most at small loads and fast input slews, because the kit netlist used here carries no wiring parasitics. At ss clkbuf_8 lies within 2 points of the 25% bound.

Note that the median is taken over the entries of the own tables, so it depends on where refinement added points. The same cells on the grids of commit c34df2c, which split both intervals of a missed tile, gave 7.6%, 18.6% and 12.6% at tt and 22.1%, 23.7% and 23.0% at ss for nand3_1, clkbuf_8 and xnor2_1.

## 2. Kit median of each file

Each file is one cell at one corner, so `abceff lib` applies the 25% bound to each cell's own median, with the convention above, before it writes the file. A cell above the bound is left out and named with its row for `signoff/pending`. No cell of this run was left out. `bin/abceff report signoff` computes the median of every judged file again with the same code and compares it with the median of that file's rows in signoff's reference table. In the run above the six files agreed within 0.01 points, the rounding of the six digits that the reference table carries.

## 3. Refinement

Every table starts on the kit grid of its arc. The grid points and the centre of every tile are run. Where a tile's centre misses bilinear interpolation by more than 2.5% or 1 ps, the midpoint of its slew interval on its lower load line and the midpoint of its load interval on its lower slew line are run as well. The slew interval is split when the slew midpoint misses, the load interval when the load midpoint misses, and the axis of the larger miss when neither misses alone. After at most two rounds the centre of every tile of the final grid has been run, and an arc whose final table misses one of them by more than the arc bound is left out of the library. No arc of this run was left out.

## 4. Pin capacitance and max_capacitance

The table below gives the input capacitances and max_capacitance of every pin of the committed files, with the kit's figures beside them. Pin capacitance is the charge that the input source delivers over a full swing divided by the swing, at the sensitizing state with the largest charge, at the grid's third input slew and smallest load. max_capacitance is the least load, over every transition table of the output and every row whose input slew is at or below default_max_transition (1.5 ns at both corners), at which the row reaches 1.5 ns, found by linear interpolation between loads. Where no row reaches the limit within the grid, the value is held at the largest characterised load, which is the case of clkbuf_8 at tt.

| corner | cell | pin | rise / fall capacitance (fF) | kit capacitance (fF) | max_capacitance (pF) | kit max_capacitance (pF) |
|---|---|---|---|---|---|---|
| tt | nand3_1 | A | 2.056 / 2.057 | 2.301 | | |
| tt | nand3_1 | B | 2.022 / 1.990 | 2.395 | | |
| tt | nand3_1 | C | 2.017 / 1.983 | 2.355 | | |
| tt | nand3_1 | Y | | | 0.1387 | 0.1465 |
| tt | clkbuf_8 | A | 3.412 / 3.375 | 3.917 | | |
| tt | clkbuf_8 | X | | | 0.9091 (largest load) | 0.9091 |
| tt | xnor2_1 | A | 3.814 / 3.810 | 4.508 | | |
| tt | xnor2_1 | B | 3.455 / 3.449 | 4.562 | | |
| tt | xnor2_1 | Y | | | 0.06945 | 0.06959 |
| ss | nand3_1 | A | 2.005 / 2.005 | 2.317 | | |
| ss | nand3_1 | B | 1.974 / 1.936 | 2.401 | | |
| ss | nand3_1 | C | 1.970 / 1.928 | 2.363 | | |
| ss | nand3_1 | Y | | | 0.08439 | 0.06318 |
| ss | clkbuf_8 | A | 3.324 / 3.300 | 3.935 | | |
| ss | clkbuf_8 | X | | | 0.8300 | 0.5859 |
| ss | xnor2_1 | A | 3.720 / 3.712 | 4.435 | | |
| ss | xnor2_1 | B | 3.399 / 3.373 | 4.449 | | |
| ss | xnor2_1 | Y | | | 0.04842 | 0.04029 |

At ss the own max_capacitance lies 20% to 42% above the kit's, because the own tables are faster there. The tests `hand-maxcap-1` and `hand-maxcap-2` in `tests/hand.test` interpolate the committed transition rows of nand3_1 Y by hand at the written value.

A second deck written in `tests/hand.test` (`hand-pincap-1` and `-2`) measures pin A of nand3_1 with a 0 V ammeter in series and a trapezoid integral over windows in which input and output settle. It gives 2.0564 fF rise and fall at tt and 2.0051 fF at ss, within 0.025% of the committed figures.

On pins B and C of nand3_1 rise and fall differ by 1.6% to 2.2%. The same kind of deck driving B up and then down in one run at tt gives 2.0216 fF rise and 1.9978 fF fall, so the difference lies in the cell and not in the bench's charge window. Its fall starts from the state that its rise left, not from the operating point that the bench starts from, which may explain the 0.4% between its fall and the committed 1.990 fF. No test compares pins B and C yet.

## 5. Pi of the SPEF fixtures, ab::pi against OpenSTA

The figures below come from `bin/abceff check spef -markdown 1` on commit e74cb48 on 2026-12-22, at both corners. Each fixture of `tests/cases/spef` (a two-section ladder, a pure capacitance, a fanout-3 star of met1 and met2 and a fanout-8 comb of li1) was written afresh from its tree, once as a D_NET and once as the R_NET of ab::pi's rise pi. OpenSTA 3.1.0 read the kit Liberty first and the corner's own Liberty last, linked the fixture's netlist, read the file with `read_spef` (without `-pin_cap_included`) and printed the pi of the driver's first input arc with `report_dcalc`. ab::pi was computed from the tree in memory, with the receivers' pin capacitance from the own library for nand3_1, xnor2_1 and clkbuf_8 and from the kit Liberty for inv_1, buf_1 and nand2_1, for the edge at the receivers. The bounds are 0.1% for C2 + C1 against y1 and 1% for C2, Rpi and C1 each.

Every D_NET and every rising R_NET agrees within 1.5e-5%, which is the single precision that OpenSTA keeps. OpenSTA reduces a pure capacitance to C1 with Rpi 0, and ab::pi to C_near, so only the sum and a zero Rpi are judged for the lumped net. OpenSTA keeps the one pi of an R_NET under the rising output only, so on a falling output it times the net with the receivers' pin capacitance alone (2.06 fF against y1 22.06 fF on the ladder at tt). These rows are listed in `signoff/pending` as `own:spefcheck:*/*/rnet/fall`, and the timed paths cannot take a falling stage from an R_NET.

The table gives ab::pi's value and then OpenSTA's for each element of the pi, and in its last column the largest difference of the row in percent.

| net | corner | form | edge | y1 (fF) | C_near / C2 (fF) | R_pi / Rpi (ohm) | C_far / C1 (fF) | worst (%) |
|---|---|---|---|---:|---:|---:|---:|---:|
| ladder | tt | dnet | fall | 22.0565 | 2.2631 / 2.2631 | 900.16 / 900.16 | 19.7935 / 19.7935 | 1.2e-05 |
| ladder | tt | dnet | rise | 22.0563 | 2.2631 / 2.2631 | 900.16 / 900.16 | 19.7932 / 19.7932 | -9.1e-06 |
| ladder | tt | rnet | fall | 22.0565 | 2.2631 / none | 900.16 / none | 19.7935 / none | no pi |
| ladder | tt | rnet | rise | 22.0563 | 2.2631 / 2.2631 | 900.16 / 900.16 | 19.7932 / 19.7932 | -9.1e-06 |
| lumped | tt | dnet | rise | 38.0361 | 38.0361 / 0.0000 | 0.00 / 0.00 | 0.0000 / 38.0361 | -6.4e-06 |
| lumped | tt | dnet | fall | 37.6775 | 37.6775 / 0.0000 | 0.00 / 0.00 | 0.0000 / 37.6775 | -4.4e-06 |
| lumped | tt | rnet | rise | 38.0361 | 38.0361 / 38.0361 | 0.00 / 0.00 | 0.0000 / 0.0000 | -6.4e-06 |
| lumped | tt | rnet | fall | 37.6775 | 37.6775 / none | 0.00 / none | 0.0000 / none | no pi |
| star | tt | dnet | rise | 59.1241 | 10.5186 / 10.5186 | 138.97 / 138.97 | 48.6055 / 48.6055 | -6.7e-06 |
| star | tt | dnet | fall | 58.7928 | 10.4438 / 10.4438 | 138.51 / 138.51 | 48.3490 / 48.3490 | -7.0e-06 |
| star | tt | rnet | rise | 59.1241 | 10.5186 / 10.5186 | 138.97 / 138.97 | 48.6055 / 48.6055 | -6.7e-06 |
| star | tt | rnet | fall | 58.7928 | 10.4438 / none | 138.51 / none | 48.3490 / none | no pi |
| comb | tt | dnet | fall | 30.8867 | 3.6806 / 3.6806 | 3520.47 / 3520.47 | 27.2062 / 27.2062 | 4.7e-06 |
| comb | tt | dnet | rise | 31.5544 | 3.7390 / 3.7390 | 3555.50 / 3555.50 | 27.8154 / 27.8154 | -5.5e-06 |
| comb | tt | rnet | fall | 30.8867 | 3.6806 / none | 3520.47 / none | 27.2062 / none | no pi |
| comb | tt | rnet | rise | 31.5544 | 3.7390 / 3.7390 | 3555.50 / 3555.50 | 27.8154 / 27.8154 | -5.5e-06 |
| ladder | ss | dnet | fall | 22.0048 | 2.2593 / 2.2593 | 899.21 / 899.21 | 19.7455 / 19.7455 | -1.1e-05 |
| ladder | ss | dnet | rise | 22.0046 | 2.2592 / 2.2592 | 899.21 / 899.21 | 19.7454 / 19.7454 | -1.4e-05 |
| ladder | ss | rnet | fall | 22.0048 | 2.2593 / none | 899.21 / none | 19.7455 / none | no pi |
| ladder | ss | rnet | rise | 22.0046 | 2.2592 / 2.2592 | 899.21 / 899.21 | 19.7454 / 19.7454 | -1.4e-05 |
| lumped | ss | dnet | rise | 37.8299 | 37.8299 / 0.0000 | 0.00 / 0.00 | 0.0000 / 37.8299 | 6.6e-06 |
| lumped | ss | dnet | fall | 37.5430 | 37.5430 / 0.0000 | 0.00 / 0.00 | 0.0000 / 37.5430 | 0.0e+00 |
| lumped | ss | rnet | rise | 37.8299 | 37.8299 / 37.8299 | 0.00 / 0.00 | 0.0000 / 0.0000 | -4.0e-06 |
| lumped | ss | rnet | fall | 37.5430 | 37.5430 / none | 0.00 / none | 0.0000 / none | no pi |
| star | ss | dnet | rise | 58.9848 | 10.4725 / 10.4725 | 138.68 / 138.68 | 48.5124 / 48.5124 | 5.0e-06 |
| star | ss | dnet | fall | 58.7094 | 10.4157 / 10.4157 | 138.40 / 138.40 | 48.2937 / 48.2937 | 1.1e-05 |
| star | ss | rnet | rise | 58.9848 | 10.4725 / 10.4725 | 138.68 / 138.68 | 48.5124 / 48.5124 | -5.8e-06 |
| star | ss | rnet | fall | 58.7094 | 10.4157 / none | 138.40 / none | 48.2937 / none | no pi |
| comb | ss | dnet | fall | 30.5055 | 3.6438 / 3.6438 | 3529.27 / 3529.27 | 26.8617 / 26.8617 | 1.4e-05 |
| comb | ss | dnet | rise | 31.0685 | 3.6966 / 3.6966 | 3559.12 / 3559.12 | 27.3719 / 27.3719 | 5.2e-06 |
| comb | ss | rnet | fall | 30.5055 | 3.6438 / none | 3529.27 / none | 26.8617 / none | no pi |
| comb | ss | rnet | rise | 31.0685 | 3.6966 / 3.6966 | 3559.12 / 3559.12 | 27.3719 / 27.3719 | 5.2e-06 |
