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
