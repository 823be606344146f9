# abceff

abceff asks whether the shipped sky130_fd_sc_hd timing tables still give the right delay when a cell drives a resistive net instead of a lumped load. It characterises its own Liberty for the cells it studies with ngspice, on the kit's grids refined where bilinear interpolation misses, and has every file it writes judged by the `signoff` command. It reads and writes nets as SPEF and reduces them to the pi of their first three moments, which OpenSTA must reproduce. It maps a Q8.8 multiply-accumulate (`rtl/mac_q88.v`) with Yosys to the kit library and to its own library of each corner, proves each own map equal to the source, and counts the fanout and receivers of the kit map, from which the case nets will be drawn. For each counted case net it predicts the driver's delay and output slew from the own and from the kit's tables through the pi and the effective capacitance, and gives against ngspice how far off that prediction is, split into receiver, pi, Ceff and table errors (`abceff verdict`), and gives each cell, arc, edge, corner and table source the largest rho (wire-to-driver resistance ratio) at which its tables held on every case net below the first one that failed, with error histograms of each cell and class (`abceff report verdict`, `doc/verdict.md`). The timed paths are a later part of the design and are listed in `signoff/pending` until they exist.

The specification names six cells of sky130_fd_sc_hd, nand3_1, a221oi_2, mux2i_4, xnor2_1, fa_1 and clkbuf_8, at the corners tt (1.80 V, 25 C) and ss (1.60 V, 100 C). All six, and the supporting cells inv_1, buf_1 and nand2_1 that a mapped design needs, are characterised at both corners. Every cell is characterised from the kit layout extracted with capacitance only, the netlist that signoff simulates. The committed library holds every cell but mux2i_4 at tt, and nand3_1, fa_1, buf_1 and nand2_1 at ss. The other six cell-corners are left out, each with its measured error in `signoff/pending`: mux2i_4 at both corners and a221oi_2, xnor2_1 and clkbuf_8 at ss lie above the 10% kit median bound of an extracted netlist, and inv_1 at ss misses the arc bound between grid points at a slew of 4.6 ns. The own map of the MAC at ss therefore takes the kit's inv_1, as it takes the kit's flip-flops. `doc/kit_differences.md` compares every kit table entry with the own value, for the left-out cells too.

## 1. Set-up on a fresh machine

Two commands are needed. Each installs the Debian packages it uses (tcl8.6, tcllib, time, patch, iverilog, gnuplot-nox) when they are missing.

| command | what it does |
|---|---|
| `make run` | characterises the six cells and the supporting cells at both corners into `liberty/`, rebuilds the CI sample into `build/liberty/` from the cache, runs `signoff run signoff/abceff.toml` and prints each corner's kit median and worst arc error |
| `make test` | runs the tcltest suites, checks the committed extractions against a fresh `signoff extract` (`abceff check extracted`), rebuilds the CI sample (nand3_1 at tt and ss, and a221oi_2 at ss or, where the committed library leaves it out there as it does now, at tt) into `build/liberty/`, runs the all-state check of the a221oi_2 sample, runs the OpenSTA pi check of the SPEF fixtures at both corners, runs `abceff check mac` (maps, mapping check, testbench and proof of the MAC), draws the case nets afresh against the committed set (`abceff check nets`), plays the CI sample of the case nets (nand3_1, clkbuf_8 and at each corner the first of xnor2_1, fa_1 and mux2i_4 that its library holds, so fa_1 at ss) and the fixture chain of the pi (`abceff playback -sample 1`, `abceff check playback`), runs the verdict of the same sample with both table sources (`abceff verdict -sample 1`) and writes its trust ratios and histograms, checking their counts against the verdict (`abceff report verdict -sample 1`), runs `signoff run signoff/abceff.toml` whole, prints `signoff/pending` and ends with a line `N passed, N failed` |

`.ci/run` calls `make test`. Both take `JOBS=N` to set the number of ngspice processes. Without it `abceff` takes the processors the job may use (`nproc` with `OMP_NUM_THREADS` unset, because that variable bounds the threads of one program and each ngspice process here runs one thread).

The tcltest suites run as separate tclsh processes, as many at once as there are processors by the same count, or `ABCEFF_SUITES` when it is set. The output of each file is held and printed whole, in file-name order.

`make run` on a fresh clone ends with the lines below. In the run of commit 2c23d2d on 2026-12-24 it took 36,066 ngspice runs and 35 min 22 s of wall time on six cores of an AMD EPYC machine, beside a CI run on the other two, and left the clone without a changed file. The lock check is not applicable in a clone that has no `../shared` beside it. Only SIGNOFF PASS is signed off. This job ends in SIGNOFF OPEN, which is not signed off: signoff's liberty check fails on the six cell-corners that `abceff lib` left out, and each stands in `signoff/pending` with its measured error. The job exits 0 on PASS, and on OPEN when `signoff/pending` holds no accuracy gate, and 1 on any other verdict.

```
SIGNOFF OPEN abceff (not signed off): 6 passed; open: liberty; not applicable: spec, goals
per-file kit median agrees with signoff's reference rows within 0.01 points (12 files)
tt: kit median 6.7%, worst arc error 4.73% (12.28 ps, sky130_fd_sc_hd__a221oi_2/tt/slew/C1-Y/fall/between)
ss: kit median 8.1%, worst arc error 2.65% (31.71 ps, sky130_fd_sc_hd__fa_1/ss/delay/B-SUM~neg/rise/between)
signoff verdict: OPEN (not signed off: every failure stands in signoff/pending)
```

The kit median is a median of |own - kit| / |kit| over delay and transition entries. signoff takes it over every entry of the own tables, refined points included, with the kit table looked up at the same input slew and load, and bounds it at 10% at each corner for a library built from the kit's extracted netlists (`parasitics = "c"` in `signoff/abceff.toml`). `abceff lib` applies the same bound to each cell, taken over the entries of the kit grid, each kit entry against the own value at its point, and leaves out a cell whose median lies above it. It prints the median over every own entry beside it, and flags a cell whose kit-grid median lies within half a point of the bound.

## 2. Tools

The tools below must be on PATH. `tests/deps.sh` checks them and stops with a plain message when one is missing.

| tool | used for |
|---|---|
| ngspice 45 | every simulation, in batch mode, one thread a run |
| OpenSTA (`sta`) | reading every Liberty file written, through signoff, and the pi of every SPEF fixture (`abceff check spef`) |
| Yosys with `yosys-abc` | reading the Liberty files, through signoff, the MAC maps and the equivalence proof of each own map (`abceff nets mac`, `abceff check mac`) |
| Icarus Verilog (`iverilog`, `vvp`) | the MAC testbench (`abceff check mac`) |
| gnuplot (Debian's `gnuplot-nox`) | the SVG sheets of the verdict's error histograms (`abceff report verdict`) |
| Tcl 8.6 with tcllib | the package and its command line (`cmdline`, `json`, `tcltest`) |
| `signoff` | the project's sign-off; its last line is the verdict, and only SIGNOFF PASS is signed off |

The MAC tests compare the cells left out of the kit map with the sky130hd platform of the OpenROAD flow scripts, so `FLOW_HOME` must name the flow folder that holds `platforms/sky130hd/config.mk`, and `tests/deps.sh` stops with a plain message when it does not.

The kit is sky130A under `$PDK_ROOT`. Device models come from `libs.tech/combined/sky130.lib.spice`. Every deck (arc bench, pin capacitance, playback driver and receivers, lumped replay) takes each cell's netlist from `tests/fixtures/extracted/`: the kit layout extracted by `signoff extract` with capacitance only, which is the netlist that signoff's arcs check simulates. The files are committed with the command that wrote them, `abceff check extracted` requires a fresh extraction to equal them, and a cell without its file fails in one line and never falls back to the plain netlist `libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice`, whose ports each extraction must match in order.

## 3. Command line

The subcommands are listed below. A mistake in a command (an unknown cell, corner, option or folder, or a `PDK_ROOT` without the kit) prints one line that names it and what is accepted, exits with status 1 and writes nothing.

| command | what it does |
|---|---|
| `bin/abceff lib ?-corner LIST? ?-cells LIST? ?-out DIR? ?-jobs N? ?-require 1?` | writes `DIR/CORNER/sky130_fd_sc_hd__CELL.lib`, one library `abceff_CELL_CORNER` per cell and corner, and beside it `sky130_fd_sc_hd__CELL.states.csv`, and prints a progress line per batch |
| `bin/abceff sample ?-out DIR? ?-jobs N?` | rebuilds the CI sample into `DIR` (default `build/liberty`): nand3_1 at tt and ss and a221oi_2 at ss, with a221oi_2 at tt standing in where `liberty/` leaves it out at ss. A cell-corner that `liberty/` does not hold is skipped, and the command fails when what is left holds no group of one, three or nine side states |
| `bin/abceff report signoff ?-from DIR? ?-lib DIR? ?-markdown 1?` | kit median and worst arc errors of the last signoff run, and whether each file's kit median equals the one from signoff's reference rows; exits 1 unless both hold and the verdict is PASS, or OPEN with a `signoff/pending` that holds no accuracy gate |
| `bin/abceff report kitdiff ?-corner LIST? ?-cells LIST? ?-out FILE? ?-csv FILE? ?-jobs N?` | every entry of every kit table against the own value at the same point, for every cell, arc, edge and corner, left-out cells included: writes `doc/kit_differences.md` (per cell and corner the median, and the entries beyond 10% as findings, largest first) and `build/kit_differences.csv` (every entry). It characterises the cells as `lib` does, from the cache after `make run` |
| `bin/abceff report verdict ?-from DIR? ?-out FILE? ?-sample 1?` | from the `verdict.csv` of every corner in `DIR` (default `build/verdict`), writes `FILE` (default `doc/verdict.md`): per cell, corner, class and table source the points, findings and the median and worst receiver, total and resistive errors, the trust ratio of every cell, arc, edge, corner and table source with its lowest failing rho, the error histograms and the findings, largest first. Beside it, it writes `NAME_histograms.csv` and one SVG sheet of each corner and table source (`NAME_CORNER_SOURCE.svg`, drawn by gnuplot). It fails when a cell of the specification has no row at a corner, when a left-out cell has no pending row, or when a histogram does not count the rows of its cell and class. `-sample 1` takes the cells of the CI sample |
| `bin/abceff pi FILE... ?-corner C? ?-lib own\|kit? ?-edge rise\|fall?` | one line for each D_NET of the SPEF files: net, driver cell and pin, fanout, y1 (fF), y2 (fF ohm), y3 (fF ohm^2), C_near (fF), R_pi (ohm) and C_far (fF) |
| `bin/abceff reduce FILE ?-corner C? ?-lib own\|kit? ?-edge rise\|fall? ?-out FILE?` | writes the R_NET form of every D_NET of FILE (default `build/reduced/NAME.rnet.spef`) |
| `bin/abceff check spef ?-corner LIST? ?-out DIR? ?-markdown 1?` | OpenSTA's pi of every SPEF fixture in `tests/cases/spef` against ab::pi, with each net's worst difference; exits 1 on a failure that `signoff/pending` does not list |
| `bin/abceff check states ?-corner C? ?-lib DIR? ?-out DIR? ?-jobs N?` | every sensitizing state of the a221oi_2 groups from A2 and C1, both edges, run at each tile centre of the file in `DIR/CORNER` (by default `liberty` at the corner where the CI sample holds a221oi_2), with each delay table required within the arc bound of the slowest state's delay and each transition table within it of the largest transition. It writes `build/statecheck/CORNER.csv` and exits 1 on a miss, a missing file or group, or a failed run |
| `bin/abceff nets mac ?-out DIR?` | maps the MAC with the kit library at tt and with the own library of each corner, and writes into `DIR` (default `tests/cases/mac`) the three netlists `mac_q88_kit_tt.v`, `mac_q88_own_tt.v` and `mac_q88_own_ss.v`, and from the kit map `fanout.csv` (the nets of each fanout from 1 to 40, the nets above 40 in comment lines) and `receivers.csv` (the count and share of each receiver cell and pin over the nets of fanout 1 to 40). `make mac` runs it |
| `bin/abceff check extracted` | runs `signoff extract signoff/abceff.toml` on every cell of `tests/fixtures/extracted` into a temporary folder of its own and requires each written netlist to equal the committed one byte for byte; it prints one line a cell and exits 1 on a difference, a missing file or a failed extraction |
| `bin/abceff check mac ?-corner LIST?` | runs the testbench `tests/bench/mac_q88_tb.v` on `rtl/mac_q88.v`; at each corner remakes the own map into `build/mac/CORNER/` and requires it to equal the committed netlist below its header lines, runs the mapping check on the committed netlist, runs the testbench on it with the kit's Verilog cell models and proves it equal to the source; remakes the kit map and recounts `fanout.csv` and `receivers.csv` against the committed files. It prints one line a step and exits 1 on any failure |
| `bin/abceff nets ?-seed N? ?-cells LIST? ?-out DIR? ?-jobs N?` | measures the pin capacitance of every input of the nine cells at both corners, draws the case nets of every output of CELLS (default all) at both corners, from the kit's tables and marked kit-only in `index.csv` where the written library leaves the cell out, and writes into `DIR` (default `tests/cases/nets`) `NAME.spef` and `NAME.v` of each net, `index.csv` and `pins.csv`. It prints one line for each driver, corner, edge and shielding class, and fails when a reachable class holds fewer than four nets |
| `bin/abceff check nets ?-jobs N?` | draws the case nets afresh from the seed in `tests/cases/nets/index.csv` and exits 1 unless every file equals the committed one |
| `bin/abceff playback ?-corner LIST? ?-cells LIST? ?-nets LIST? ?-sample 1? ?-out DIR? ?-jobs N?` | runs each counted case net (or the case nets and SPEF files of `-nets`) in ngspice three ways, for every arc of its driver, edge and playback slew: into the tree with transistor receivers (d_real), into the tree with the receivers as their measured capacitance (d_tree) and into its pi (d_pi). A net of a driver that the written library leaves out plays with the arcs and slews of the kit's tables, marked kit-only in the column `tables`. A net of another SPEF file must have a `*D` cell type of the nine cells on its driver and receivers, and is named in the CSV as FILE:NET. It writes `DIR/CORNER/playback.csv` (default `build/verdict`), prints the median and worst receiver and pi errors of each cell, corner and class, and a finding line for every point beyond 5% or 2 ps. Findings never fail the run; a failed simulation does. `-sample 1` plays the CI sample |
| `bin/abceff check playback ?-jobs N?` | plays the fanout-1 li1 chain `nand3_1_Y_012` at ss, falling, whose rho is near 1, and exits 1 when its pi misses the tree's delay or transition at the driver by more than 5% or 2 ps |
| `bin/abceff verdict ?-corner LIST? ?-cells LIST? ?-nets LIST? ?-lib own\|kit\|both? ?-slews LIST? ?-sample 1? ?-out DIR? ?-jobs N? ?-markdown 1?` | for every playback point (as `playback` takes them; `-slews` sets the input slews in ns in place of the two playback slews) and each table source, iterates the effective capacitance of the net's pi on that source's tables, predicts delay and slew from the tables at it (d_pred, s_pred), replays the driver on the arc bench into a capacitor of that Ceff (d_lump, s_lump), and writes `DIR/CORNER/verdict.csv` (default `build/verdict`), one row a point with rho, the path ratio (the largest resistance from the driver to a load pin over R_drv, design review R4), Ceff, every figure in ns and the receiver, pi, Ceff, table, resistive and total errors in % and ps, and `DIR/CORNER/findings.csv`, the points beyond 5% or 2 ps, whichever is larger, in their resistive or total error. It prints the median and worst total and resistive error of each cell, class and source (as a Markdown table with `-markdown 1`), and a line for each finding. The first two lines of each CSV name the command and the commit of the tree that ran. Findings never fail the run; a failed simulation, a missing figure or a Ceff that has not converged in 30 steps does. A cell left out at a corner gets no own-table verdict there and is named with its pending row; its kit-table verdict goes on. `-sample 1` judges the playback's CI sample |

The SPEF reader takes any unit that IEEE 1481 allows, a name map, ports and the files that OpenRCX writes, and refuses, with file and line, anything it cannot read exactly: a coupling capacitor, a resistor loop, a node that no resistor joins to the driver, a net with no driver or two, a negative value, a `*DESIGN_FLOW` of any `PIN_CAP` but `NONE` or a garbled line. A SPEF holds wire capacitance only. `pi` and `reduce` add each receiver's pin capacitance once, from the corner's own library where it holds the cell and from the kit Liberty otherwise (`-lib kit` takes the kit's for every cell), with rise_capacitance for a rising edge at the receivers and fall_capacitance for a falling one, as OpenSTA does. An R_NET holds one pi, and OpenSTA 3.1.0 keeps it for the rising output only, so `reduce` writes the rise pi by default.

A cell is left out of the written library when one of its arcs misses the arc bound (5% or 2 ps) between grid points, or when its kit median on the kit grid lies above 10%. `abceff lib` prints the cell with its error and the row `abceff:liberty:CELL/CORNER/present` that must then stand in `signoff/pending`, removes any old file of the cell from the output folder and exits 0, or 1 with `-require 1`, which a fault's build sets so that the fault never leaves its cell out unseen.

Each table entry holds the slowest side state of its group, taken for each table on its own: a delay table the largest delay over the states run at that point, a transition table the largest transition. The states file names, for every group, output edge and entry (refined points included), the state that gave the delay, the state that gave the transition and the delay state's own transition, under the same stamp as the Liberty. It is written for a left-out cell too. Screening at the four corners and the centre of the kit grid keeps every state within 5% of the slowest in delay or in transition at one of them, and the kit grid runs those. A point added by refinement runs only the states within 5% of the slowest at one corner of its tile, and `abceff check states` runs every state of two a221oi_2 groups to judge that pruning.

The MAC is mapped twice by Yosys from the templates in `synth/`. The kit map takes the whole kit Liberty of the corner less the probe and lpflow cells that the sky130hd platform of the OpenROAD flow scripts keeps out of synthesis. The own map hands the logic to abc with the own library of the corner, which is every `liberty/CORNER/*.lib` found at run time, merged into one file in the map's folder because abc refuses a library of one cell. abc also needs an inverter. Where the corner's library holds none, abc is given the kit's inv_1 as well, in a file of that one cell cut from the kit Liberty into the map's build folder, and the netlist's first line names it beside the kit flip-flops. A library without an inverter fails only when the kit Liberty lacks inv_1 too. Full adders go to fa_1 through `synth/fa_map.v` only where the corner's library holds fa_1, and `dfflibmap` maps the registers with the kit Liberty of the same corner. The own library holds no tie cell, so a constant stays a literal on the cell pin, which OpenSTA links with no warning. Yosys keeps the `signed` keyword of the source's ports, which OpenSTA 3.1 cannot read, so it is dropped from the written netlist. The mapping check refuses an internal Yosys cell, a cell outside the own library of the corner and the kit's flip-flops, and any OpenSTA warning. The kit's inv_1 is accepted only where the own library holds no inverter. OpenSTA reads the kit Liberty first and the own files last and must time every flip-flop and every output bit. The proof takes the source through the coarse passes of Yosys `synth`, builds a miter with the gate netlist, whose cells take their function from the kit Liberty, and runs abc `dprove` with every limit a count; an undecided proof fails. Both designs start from the state that one reset cycle leaves, which is all zeros. The proof shares Yosys's coarse passes with the map, so the testbench also runs each committed netlist on the kit's cell models.

A case net is an RC tree from the driver pin with one sink for each receiver pin, in one of four shapes (star, chain, comb, H-tree), of li1, met1 or met2 cut into sections of at most 10 um, with resistance and capacitance per micrometre from the kit's technology LEF. Fanouts come from the MAC histogram and receivers from its mix, among the own and supporting cells (xnor2_1, nand2_1 and nand3_1 receive in the kit map). The shielding ratio rho is R_pi of the net over R_drv, the slope of the own delay table against load at the net's total capacitance over ln 2. A net's class takes the smallest R_drv over the arcs of the output and their playback slews, which gives its largest rho. A verdict point takes the R_drv of its own arc at its own slew. The playback slews of an arc are the second point of its delay table's index_1 and the largest point below default_max_transition of the kit header (1.5 ns at both corners), because the ss grid runs to 5 ns and a slower slew never reaches a pin of a design within the library's limits. The classes are near-lumped (below 0.1), moderate (to 0.5), shielded (to 2) and strongly shielded (2 and above, drawn at 2 to 4). A net counts at a corner and edge only at or below the smaller of the own and the kit max_capacitance of its driving pin and, in the top class, at rho 4 or less, because the verdict judges both tables and a design within the kit's limits never loads the pin more. A driver that the written library leaves out at a corner still draws its nets there, with the kit's max_capacitance and the kit table's slope, and `index.csv` marks it kit-only in the column `tables_CORNER`: the kit-table verdict judges those nets, and the class count of four nets skips them. So a left-out cell's kit tables are still judged on resistive nets. Each driver, corner and edge draws from a stream of its own, seeded from the seed, so a driver left out at one corner leaves every other driver's nets as they were. A class is drawn in metal where a fanout-1 met1 chain at max_capacitance reaches its lower bound, in li1 where an li1 chain does, and is unreachable otherwise; two of its four nets lie within 20% of the largest total capacitance the class allows. The receivers of a playback hold their other inputs in the state that `pins.csv` names, the one in which their capacitance was measured, and the driver's side inputs take the delay state of the nearest entry of its states file.

The verdict's figures follow architecture section 9.4: d_real into the tree with transistor receivers, d_tree into the tree with the receivers as their measured capacitance, d_pi into the pi, d_lump into a capacitor of Ceff, and d_pred from the table. The receiver error is d_tree against d_real, the pi error d_pi against d_tree, the Ceff error d_lump against d_pi, the table error d_pred against d_lump, the resistive error d_lump against d_tree (pi and Ceff together) and the total error d_pred against d_real; each is signed, in % of its reference and in ps. Ceff starts at the net's total capacitance y1 and becomes at each step the capacitance that draws the same charge as the pi up to the delay threshold of a rail-to-rail ramp, whose length comes from the table's transition at the present Ceff and the header's slew thresholds (architecture section 9.3), until two steps differ by less than 0.01% or 0.001 fF. The tables are read by bilinear lookup on input slew and load, extrapolated from the nearest two points outside the grid. Where the own table entry nearest the point takes its transition from another side state than its delay, the prediction reads the written tables, as an STA tool would, the lumped replay iterates its Ceff on the delay state's own transition, and the gap falls in the table error; the row is marked `paired`.

## 4. Layout

The folders of the repository are given below.

| path | contents |
|---|---|
| `bin/` | `abceff`, the command line (usage, option checks and main), and `commands/`, its subcommands: `library.tcl` (lib, sample), `report.tcl` (report signoff, report kitdiff, report verdict), `nets.tcl` (pi, reduce, check spef), `check.tcl` (check, check states), `mac.tcl` (nets mac, check mac), `cases.tcl` (nets, check nets), `playback.tcl` (playback, check playback) and `verdict.tcl` (verdict) |
| `lib/abceff/core/` | what every line of work uses, one namespace a file: `common`, `function` (Liberty functions), `kit`, `liberty`, `cache`, `bench` (decks, batches, worker pool), `sta` (OpenSTA runs) and `report` (signoff summaries, medians) |
| `lib/abceff/char/` | arc characterisation: `grid`, `deck`, `side` (slowest state, screening, pruning), `states` (the states file), `arc`, `plan` (screening, refinement and final tables of an arc), `statecheck`, `kitdiff` and `kitreport` |
| `lib/abceff/net/` | nets and their playback: `tree`, `spef`, `spefnet`, `spefwrite`, `net`, `pi`, `spefcheck`, `pins` (measured receiver capacitance), `shield` (driver tables, R_drv and classes), `cases` (the generator), `verdict` (points, errors, findings), `play` (the tree bench), `lookup` (table lookup), `ceff` (effective capacitance), `lump` (the lumped replay), `judge` (the verdict's errors, findings and CSV), `histogram`, `trust` (trust ratios) and `verdictdoc` (the verdict report) |
| `lib/abceff/mac/` | the MAC: `verilog` (structural Verilog reader), `netlist` (fanout and receivers), `mac` (Yosys maps), `maccheck` (mapping check) and `proof` (testbench and equivalence proof) |
| `lib/abceff/pkgIndex.tcl` | sources the four folders in this order |
| `decks/` | the ngspice deck templates of an arc run (`arc.sp`) and of a playback (`tree.sp`) |
| `sta/` | the OpenSTA scripts of the pi check (`pi.tcl`), of the mapping check (`link.tcl`) and of one cell's table values at a set slew and load (`dcalc.tcl`, which the tests compare with the verdict's lookup) |
| `synth/` | the Yosys script templates of the kit map (`mac_kit.ys`) and the own map (`mac_own.ys`), and the full-adder map `fa_map.v` |
| `tests/cases/spef/` | the SPEF fixtures and their Verilog, written by `generate.tcl` in the same folder (`make fixtures`) |
| `rtl/` | the MAC source `mac_q88.v` |
| `tests/cases/mac/` | the kit map and the two own maps of the MAC, `fanout.csv` and `receivers.csv`, written by `abceff nets mac` (`make mac`) |
| `tests/cases/nets/` | the case nets, `index.csv` and `pins.csv`, written by `abceff nets` |
| `liberty/CORNER/` | committed Liberty and states files, written by `abceff lib` |
| `signoff/` | the signoff configuration, the locked limits and the list of unmet figures |
| `tests/` | tcltest suites, the test and dependency scripts, the MAC testbench in `tests/bench/`, fixtures, deliberate test bugs in `tests/faults/` |
| `doc/` | results, benchmarks, the design review table and `kit_differences.md`, written by `bin/abceff report kitdiff` |
| `build/` | everything generated and never committed: cache, run folders, logs, signoff's output |

## 5. Results

The kit median, the worst arc errors, pin capacitance and max_capacitance of each cell and corner, the MAC maps and proof, and the receiver and pi errors of the case nets, are in `doc/results.md`, and the run counts and times in `doc/benchmarks.md`. Each names the run that made it.
