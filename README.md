# abceff

abceff asks whether the shipped sky130_fd_sc_hd timing tables still give the right delay when a cell drives a resistive net instead of a lumped load. It characterises its own Liberty for the cells it studies with ngspice, on the kit's grids refined where bilinear interpolation misses, and has every file it writes judged by the `signoff` command. The net verdict and the timed paths, which use these tables, are later parts of the design and are listed in `signoff/pending` until they exist.

This landing builds the arc tables of sky130_fd_sc_hd__nand3_1, __clkbuf_8 and __xnor2_1 at the corners tt (1.80 V, 25 C) and ss (1.60 V, 100 C).

## 1. Set-up on a fresh machine

Two commands are needed. Each installs the Debian packages it uses (tcl8.6, tcllib, time, patch) when they are missing.

| command | what it does |
|---|---|
| `make run` | characterises the three cells at both corners into `liberty/`, runs `signoff run signoff/abceff.toml` and prints each corner's kit median and worst arc error from signoff's report |
| `make test` | runs the tcltest suites, rebuilds the CI sample (nand3_1 at both corners) into `build/liberty/`, runs `signoff run signoff/abceff.toml` whole, prints `signoff/pending` and ends with a line `N passed, N failed` |

`.ci/run` calls `make test`. Both take `JOBS=N` to set the number of ngspice processes, which defaults to `nproc`.

## 2. Tools

The tools below must be on PATH. `tests/deps.sh` checks them and stops with a plain message when one is missing.

| tool | used for |
|---|---|
| ngspice 45 | every simulation, in batch mode, one thread a run |
| OpenSTA (`sta`) | reading every Liberty file written |
| Yosys | reading the Liberty files, and later the MAC maps |
| Tcl 8.6 with tcllib | the package and its command line (`json`, `tcltest`) |
| `signoff` | the project's sign-off; its last line is the verdict, and only SIGNOFF PASS is signed off |

The kit is sky130A under `$PDK_ROOT`. Device models come from `libs.tech/combined/sky130.lib.spice` and cell netlists from `libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice`, the plain netlist without parasitics.

## 3. Command line

| command | what it does |
|---|---|
| `bin/abceff lib ?-corner C? ?-cells LIST? ?-out DIR? ?-jobs N?` | writes `DIR/CORNER/sky130_fd_sc_hd__CELL.lib`, one library `abceff_CELL_CORNER` per cell and corner, and prints a progress line per batch |
| `bin/abceff report signoff ?-from DIR? ?-markdown 1?` | kit median and worst arc errors of the last signoff run, per corner or as a Markdown table |

A cell whose tables miss the arc bound between grid points is not written, and `abceff lib` names the arc and its error. Such a cell stands in `signoff/pending` as `abceff:liberty:CELL/CORNER/present` with that error.

## 4. Layout

| path | contents |
|---|---|
| `lib/abceff/` | the Tcl package: `kit.tcl`, `liberty.tcl`, `bench.tcl`, `arc.tcl`, `report.tcl` |
| `decks/arc.sp` | the ngspice deck template of an arc run |
| `liberty/CORNER/` | committed Liberty, written by `abceff lib` |
| `signoff/` | the signoff configuration, the locked limits and the list of unmet figures |
| `tests/` | tcltest suites, the test and dependency scripts, deliberate test bugs in `tests/faults/` |
| `doc/` | results, benchmarks and the design review table |
| `build/` | everything generated and never committed: cache, run folders, logs, signoff's output |

## 5. Results

The kit median and the worst arc errors of each cell and corner are in `doc/results.md`, and the run counts and times in `doc/benchmarks.md`. Each names the run that made it.
