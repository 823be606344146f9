# abceff results

## 1. Arc tables against the kit and against ngspice

The tables below come from one run on this machine on 2026-12-22, with the deck template of commit 85bab2a and a characteriser that differed from it only in changes that left every table as it was (only the stamps changed when the files were rewritten from the cache): `bin/abceff lib -jobs 8` from an empty cache, `bin/abceff lib -cells nand3_1 -out build/liberty`, then `signoff run signoff/abceff.toml`, which ended in SIGNOFF PASS. The rows were printed by `bin/abceff report signoff -markdown 1` from that run's `build/signoff/abceff/report.json` and `models/reference.CORNER.csv`. The CI run of commit 85bab2a on a clean clone printed the same kit medians and worst errors.

The kit median is the median of |own - kit| / kit over every delay and transition entry on the kit's grid, the figure that signoff's reference check bounds at 25% for the plain netlist. The worst errors are signoff's own ngspice runs against the written tables, at its chosen grid point and at its point between grid points, for delay and transition together. The arc bound is 5% or 2 ps, whichever is larger.

| corner | cell | kit median (%) | entries | worst on grid (%, ps) | worst between points (%, ps) |
|---|---|---|---|---|---|
| tt | all cells | 10.4 | | | |
| tt | clkbuf_8 | 18.6 | 358 | 0.57, 0.19 | 0.73, 3.29 |
| tt | nand3_1 | 7.6 | 1608 | 0.60, 1.06 | 2.15, 0.70 |
| tt | xnor2_1 | 12.6 | 1540 | 0.76, 0.14 | 1.93, 1.82 |
| ss | all cells | 22.5 | | | |
| ss | clkbuf_8 | 23.7 | 526 | 0.74, 0.80 | 1.54, 1.13 |
| ss | nand3_1 | 22.1 | 2306 | 0.63, 1.62 | 1.88, 6.55 |
| ss | xnor2_1 | 23.0 | 2318 | 0.69, 0.23 | 1.77, 0.51 |

The own tables are faster than the kit's, most at small loads and fast input slews, because the kit netlist used here carries no wiring parasitics. At ss the median comes within 2.5 points of the 25% bound, so a change that slows the own tables there by a few percent, or a cell with more internal wiring, can reach it.

## 2. Refinement

Every table starts on the kit grid of its arc. The centre of every grid cell is run, and a cell whose bilinear value misses the run by more than 2.5% or 1 ps has both of its intervals split. After at most two rounds the centre of every cell of the final grid has been run, and an arc whose final table misses one of them by more than the arc bound is left out of the library. No arc of this run was left out. The final grids hold 10 to 15 points on each axis where the kit's hold 7.

## 3. max_capacitance

max_capacitance of each output is the load at which the first transition row, over input slews at or below default_max_transition (1.5 ns at both corners), reaches 1.5 ns. The run gave 0.1387 pF at tt and 0.0844 pF at ss for nand3_1 Y. The tests `hand-maxcap-1` and `hand-maxcap-2` in `tests/hand.test` interpolate the committed transition rows at the written value.
