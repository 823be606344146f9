==========================
Design review of the plan
==========================

The plan was read for ordinary operation, for limits, errors and mode changes, and for the budgets. Each finding below gives the failing case, its severity, the fix in the plan, and the test or run that covers it in this tree. A finding whose part is not built yet names its row in ``signoff/pending``.

1. Findings of the first review
===============================

The table below holds findings R1 to R12.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - OpenSTA prints the first library's name but times a cell with the last library read that holds it, so a path can be timed from the kit's table.
     - high
     - Kit Liberty read first, own Liberty last; each stage's value compared with the own table; libraries named ``abceff_CELL_CORNER``.
     - Library names: every file written by ``abceff lib``, read together by signoff's liberty check with no complaint. Read-order test not built (``own:check:read-order``).
   * - R2
     - OpenSTA's arrival holds the launch and its own input slew, so it cannot be compared with a whole-path ngspice run.
     - high
     - Three-stage segment delay, ngspice's first ramp at OpenSTA's slew; gated paths on near-lumped and moderate nets only.
     - Not built (``own:usecase:timed-paths``).
   * - R3
     - The budget counted one side state a group and no refinement.
     - high
     - Sample of nand3_1 and a221oi_2, fa_1 fault at tt only, cache key without path or time, budget recounted.
     - ``tests/check.sh`` prints the time of each CI step and ``abceff lib`` the run count and CPU; ``doc/benchmarks.md`` compares them with the budget. Refinement splits only the axis that a missed tile's edge midpoints show (``grid-refine-6`` to ``-10`` in ``tests/grid.test``, ``arc-plan-5`` and ``-6`` in ``tests/arc.test``). nand3_1 still takes about twice the planned runs (``own:budget:refinement-runs``). The sample is nand3_1 at tt and ss and a221oi_2 at ss, with a221oi_2 at tt standing in where ss leaves it out, and a ``[[rebuilt]]`` entry for each file (R25). Side states are pruned per tile (``side-corners-*`` in ``tests/side.test``, ``arc-plan-10`` in ``tests/arc.test``), which cut the library from 38,108 to about 35,700 runs; a221oi_2 still takes several times the planned runs. The fa_1 fault rebuilds fa_1 at tt only, and its build takes every processor, since ``ab::bench slots`` ignores the ``OMP_NUM_THREADS=1`` that signoff sets for it (``bench-slots-1`` in ``tests/bench.test``).
   * - R4
     - Classing by largest path resistance calls a lumped fanout-8 star strongly shielded.
     - medium
     - rho = R_pi / R_drv, path ratio as a second column, li1 for moderate and above.
     - rho of a one-resistor net by hand (``shield-ratio-1`` in ``tests/shield.test``) and the class bounds (``shield-class-1``); a class no li1 chain reaches is unreachable (``cases-layer-3`` in ``tests/cases.test``). The verdict writes the path ratio, the largest resistance from the driver to a load pin over R_drv, beside rho in ``verdict.csv`` (``pi-star-4`` in ``tests/pi.test`` by hand, ``verdict-points-1`` in ``tests/verdict.test``, ``judge-csv-2`` in ``tests/judge.test``). The C1 and C2 swap is the pi fault of signoff's fault list, caught by ``abceff check playback`` on the fanout-1 li1 chain ``nand3_1_Y_012``. A set with no failing net gives "at least" the largest rho covered (``trust-ratio-5`` in ``tests/trust.test``), and the hand-built three-net set gives its trust ratio and failing rho (``trust-table-1`` to ``-3``).
   * - R5
     - ngspice keeps every transient of a batch in memory.
     - medium
     - ``destroy all`` after every point, batches capped by nodes times points.
     - ``bench-memory-1`` in ``tests/bench.test``: 50 fa_1 points in one batch below 200 MB peak resident size.
   * - R6
     - A broken characteriser leaves old committed tables standing while the rebuilt sample passes.
     - medium
     - A stamp of sources, templates, netlist text and model section in every committed Liberty.
     - ``stamp-1`` and ``stamp-2`` in ``tests/stamp.test``.
   * - R7
     - Taking every input slew of the ss grid pulls max_capacitance far below the loads the kit uses.
     - low
     - Only input slews at or below default_max_transition set max_capacitance.
     - ``hand-maxcap-1`` and ``hand-maxcap-2`` in ``tests/hand.test``, and the maxcap cases of ``tests/grid.test``.
   * - R8
     - ``dfflibmap`` with the own library leaves the accumulator's registers unmapped.
     - high
     - abc maps to the own library, ``dfflibmap`` to the kit Liberty of the corner.
     - ``bin/abceff check mac`` in CI, at each corner: the committed own map holds no internal Yosys cell and no cell outside the own library and the kit's flip-flops, links in OpenSTA with no warning and every endpoint timed, passes the testbench on the kit's cell models and is proved equal to the source. ``mac-check-*`` in ``tests/mac.test`` (a ``$_DFF_P_`` cell left unmapped fails with its name) and ``proof-equal-*`` in ``tests/proof.test``.
   * - R9
     - A cell or arc left out at ss breaks the path gate there.
     - high
     - Paths chosen for each corner from that corner's written library.
     - Not built (``own:check:three-paths``).
   * - R10
     - Shielding classes filled at tt are nearly empty at ss.
     - medium
     - Classes taken for each corner and edge, set extended to four nets a class.
     - ``abceff nets`` draws for each driver output, corner, edge and class until the class holds four counted nets and fails the run on a reachable class that stays short (``cases-layer-4`` and ``-5`` in ``tests/cases.test``). ``cases-committed-3`` counts the committed set: every written driver, corner, edge and reachable class holds four nets. Five classes are unreachable, all strongly shielded at ss (``tests/cases/nets/index.csv``, for example nand3_1 falling with a largest rho of 1.85).
   * - R11
     - Pin capacitance counted twice between SPEF and OpenSTA.
     - medium
     - SPEF holds wire capacitance only, no ``-pin_cap_included``.
     - ``abceff check spef`` in every CI run: OpenSTA's C2 + C1 of each SPEF fixture at both corners and edges equals y1 of ab::pi within 0.1%, and C2, Rpi and C1 each within 1% (``spefcheck-sta-1`` in ``tests/spefcheck.test``, limits in ``spefcheck-judge-2`` to ``-8``). ab::pi adds each receiver once (``pi-ladder-4`` in ``tests/pi.test``) with the edge's rise_capacitance or fall_capacitance, which is what OpenSTA adds (``pi-loads-1``). The R_NET pi of a falling output is a listed miss of OpenSTA itself (``own:spefcheck:*/*/rnet/fall``).
   * - R12
     - A cache key that misses nested model files serves stale results.
     - low
     - The key hashes the content of every file the deck reads, through ``.lib`` sections and nested ``.include`` lines.
     - ``cache-key-1`` and ``cache-files-1`` in ``tests/cache.test``: a nested ss parameter file changed without a change in size misses the cache, and a copy of the model tree gives the same key.

The table below holds findings R13 to R21, from the reviews of the verdict change and of the kit-median rule.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - R13
     - The held state of a receiver's other inputs moves d_real by about 64 ps on a fanout-8 nand3_1 net at ss.
     - high
     - Every transistor receiver holds the state that sensitizes the driven pin.
     - The tree bench holds every other input of each receiver through its own source and writes the state into the deck (``play-deck-1`` and ``play-r13-1`` in ``tests/play.test``). In ``play-r13-1`` at ss a nand3_1 receiver draws 1.610 fF a volt up to its 50% point on a falling input (0.65 ns edge) with B = C = 1 and 1.147 with B at 0. On a rising input (0.53 ns edge) it draws 1.881 and 1.740, which misses the test's 10% and is listed (``own:check:r13-rise``, case ``play-r13-2`` under the listedMiss constraint). The playback holds each receiver in the state of ``pins.csv``, the one its capacitance was measured in. The verdict takes d_real from the playback of the same point, so its receivers hold the same states.
   * - R14
     - Kit pin capacitances in the pi and own ones in d_tree make a near-lumped net fail by bookkeeping.
     - high
     - The pi, d_tree and Ceff take the same measured pin capacitances for both table sources.
     - ``tests/cases/nets/pins.csv`` holds every input pin of the nine cells at both corners, measured by the arc bench whether or not the cell is written (``pins-measure-*`` in ``tests/pins.test``, nand2_1 against its written capacitances within 0.1%). The case nets, the tree copy and the pi of the playback read only that file, and ``cases-committed-4`` shows that removing nand2_1's Liberty leaves the nand3_1 nets unchanged. The verdict's two table sources share the point, its pi and d_tree, and their Ceff differs only through the transition table read (``judge-predict-6`` in ``tests/judge.test``: with the same tables the kit source gives the own source's Ceff, and another transition table alone moves it). In the full verdict of ``doc/verdict.md`` no trust ratio of either source is "none": every lowest-rho point passes its resistive bound.
   * - R15
     - The open top class sends clkbuf_8 to 6 mm of li1.
     - high
     - Strongly shielded nets drawn at rho 2 to 4, sections of 10 um.
     - ``cases-committed-2`` in ``tests/cases.test``: every strongly shielded clkbuf_8 net of the committed set has rho at most 4 and fewer than 2,000 nodes. A net above 4 at another corner or edge is not counted there (``ab::shield drawn``, ``shield-*`` in ``tests/shield.test``).
   * - R16
     - Nets drawn at tt exceed the ss max_capacitance.
     - medium
     - A net counts at a corner only within that corner's max_capacitance.
     - ``cases-committed-1`` in ``tests/cases.test``: no committed net counted at a corner exceeds the max_capacitance of its driver in that corner's written library.
   * - R17
     - Transistor receivers grow the verdict budget.
     - low
     - The budget carries the new row.
     - Tree batches count the receivers' transistor nodes and the net nodes of all three copies against a cap of 60,000 node-points (``play-cap-1`` to ``-3`` in ``tests/play.test``). In CI, ``abceff playback -sample 1`` and ``abceff verdict -sample 1`` each print their runs, cache hits and CPU, and ``tests/check.sh`` the wall time of each step; ``doc/benchmarks.md`` sections 5 and 6 give the playback and verdict samples on two cores (220 lumped replays, 50 s of CPU, 35 s of wall time for the verdict step). The timed-path steps do not exist yet (``own:check:budget-steps``).
   * - R18
     - A cell above the kit median bound ships whenever its corner passes.
     - high
     - ``abceff lib`` judges every file by its own median and leaves out a cell above the bound.
     - ``kitdiff-judge-1`` and ``-2`` in ``tests/kitdiff.test`` (25.0% written, just above left out, two cells above in both orders), ``cli-left-1`` in ``tests/cli.test`` (the left-out file is removed and named with its pending row). The median is taken on the kit grid, each kit entry against the own value at its point (``kitdiff-grid-1`` to ``-6``), and ``kitdiff-signoff-2`` computes it again from signoff's reference rows at the kit points. ``kitdiff-signoff-1`` and the per-file agreement printed by ``abceff report signoff`` in every CI run check the median over every own entry, which is signoff's figure. In the run of this landing mux2i_4 at both corners and clkbuf_8 at ss lie above the bound on the kit grid and are left out (``doc/kit_differences.md``).
   * - R19
     - A corner dropped for a difference of convention would cut cells within the bound.
     - medium
     - The run fails with the figures instead.
     - ``kitdiff-judge-5`` in ``tests/kitdiff.test`` and ``cli-left-2`` in ``tests/cli.test`` (no file changes).
   * - R20
     - A left-out cell still feeds the verdict and the class counts.
     - high
     - A left-out cell leaves its own-table figures; CI rebuilds only the sample cells and corners that the committed library holds.
     - The sample part: ``cli-sample-3`` to ``-5`` in ``tests/cli.test`` and ``sample-list-*`` in ``tests/sample.test``; the CI sample rebuilds only cell-corners that the committed library holds. The verdict part: ``cli-verdict-4`` in ``tests/cli.test`` (clkbuf_8 at ss, left out, gets kit-table predictions only and is named with its pending row); the CI sample's verdict prints that row for clkbuf_8's kit-only nets at ss.
   * - R21
     - One own-library MAC map for two libraries, and paths swapped away.
     - medium
     - One own-library netlist for each corner; path lists only grow.
     - Not built (``own:design:mac``).

The table below holds findings R22 to R26, from the review of the side-state rule, the falling pi and the budget.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - R22
     - The state behind each entry lived in build records, so a timed stage or a verdict point of a multi-state cell outside the CI sample had no state to hold.
     - high
     - ``liberty/CORNER/CELL.states.csv`` beside each Liberty, under the same stamp, written for a left-out cell too.
     - ``arc-plan-8`` and ``-9`` in ``tests/arc.test`` (the state of each entry, and the file's rows by hand), ``states-format-*`` and ``states-read-*`` in ``tests/states.test``, ``stamp-3`` and ``-4`` in ``tests/stamp.test`` (a states file with the tree's stamp for every cell and corner), and signoff's rebuilt check, whose ``[[rebuilt]]`` entries name the sample's states files (``sample-signoff-1`` in ``tests/sample.test``). The verdict reads the file for the driver's held state and the paired transition (``verdict-state-*`` in ``tests/verdict.test``, ``judge-predict-2`` in ``tests/judge.test``); the timed stage that reads it is not built (``own:usecase:timed-paths``).
   * - R23
     - The falling pi set in the wrong unit, or its Elmore delays lost.
     - medium to high
     - SI units, each falling pi before its Elmore delays, read back within 0.1%.
     - Not built (``own:usecase:timed-paths``).
   * - R24
     - signoff passes a transition anywhere within the range of the states, so a table built from the delay state, or with its largest state pruned away, passes.
     - high
     - Each table takes its own largest over the states, and an own check runs every state of two a221oi_2 groups at each tile centre.
     - ``abceff check states`` in every CI run (groups from A2 and C1, both edges); ``statecheck-judge-*`` for its limits and orders, ``statecheck-real-1`` on the committed file and ``statecheck-real-2`` on a copy whose A2 transition tables take the delay state's transition, which must fail, in ``tests/statecheck.test``; ``side-extremes-1`` in ``tests/side.test`` and ``arc-plan-8`` for the rule; ``maxcap-states-1`` in ``tests/maxcap.test`` for max_capacitance against the largest transition of every state.
   * - R25
     - A fixed ``[[rebuilt]]`` entry names a missing file once its cell is left out, and deleting it takes the groups of three and nine states out of CI.
     - medium
     - One sample list in ab::kit with a stand-in corner, entries named file by file, coverage of group sizes required.
     - ``sample-list-1`` to ``-5`` and ``sample-signoff-1`` to ``-4`` in ``tests/sample.test`` (the sample moves to tt in a copy without a221oi_2 at ss, an unknown cell fails, the entries and the sense fault agree with the committed library, groups of one, three and nine held), ``cli-sample-3`` to ``-5`` in ``tests/cli.test``.
   * - R26
     - Delay and transition from two states mix in the verdict's Ceff error.
     - medium
     - The lumped replay takes the delay state's own transition, and the gap is booked as table error.
     - The delay state's own transition is written in the states file (R22). ``judge-predict-2`` in ``tests/judge.test``: a two-state own entry whose transitions differ iterates the replay's Ceff on the paired transition, the prediction reads the written tables and the row is marked paired, so the table error carries the gap; ``judge-predict-3`` and ``-4`` (a kit prediction is never paired, a missing paired table fails). ``lookup-paired-*`` in ``tests/lookup.test`` build the paired table from a states file.

The table below holds findings R27 to R37, from the reviews of the path plan, the slew rule, the extracted netlists and the documents.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - R27
     - Most chosen paths end at a dfxtp_1 D pin that ``pins.csv`` does not hold, and the ss reset net has no class.
     - high
     - dfxtp_1 D measured with CLK low and held so; only segments whose three nets the generator can draw are eligible.
     - Not built (``own:usecase:timed-paths``).
   * - R28
     - A stage on the path held in the state of ``pins.csv`` can block its arc (fa_1 CIN) or time the other sense (xnor2_1 A).
     - high
     - A stage on the path takes its stage's delay state from ``CELL.states.csv``; only receivers off the path take the state of ``pins.csv``.
     - Not built (``own:usecase:timed-paths``).
   * - R29
     - The SDF wire delay from a step runs 18% to 29% short of a ramp's.
     - medium
     - INTERCONNECT is the lag of the sink's 50% point for a ramp of the predicted driver slew into a one-pole response of D2M / ln 2.
     - Not built (``own:check:opensta-spef-sdf``).
   * - R30
     - Nets counted against the own max_capacitance alone lie above the kit's, so the kit tables would be judged at loads that the kit's limits forbid.
     - medium
     - A net counts at a corner only at or below the smaller of the own and the kit max_capacitance of its driving pin.
     - ``shield-drive-2`` and ``shield-bounded-1`` in ``tests/shield.test`` (nand3_1 takes the own limit at tt and the kit's at ss, and synthetic limits in both orders), ``cases-limit-1`` and ``-2`` in ``tests/cases.test`` (a net between the limits is not counted, and the generator fills its classes below the smaller), ``cases-committed-1`` on the committed set.
   * - R31
     - Path rows keyed on instance names of a map that is remade name stale instances.
     - high
     - Each row carries the digest of its map, and only the present map's rows are timed.
     - Not built (``own:usecase:timed-paths``).
   * - R32
     - A left-out driver draws no case net, so its kit tables are never judged on a resistive net.
     - high
     - Every driver draws its nets at every corner, a left-out one with the kit's max_capacitance and slope, its rows marked kit-only and skipped by the class counts.
     - ``shield-drive-1`` and ``shield-kit-1`` in ``tests/shield.test``, ``cases-committed-5`` in ``tests/cases.test`` (mux2i_4 at both corners and a221oi_2, xnor2_1, clkbuf_8 and inv_1 at ss hold kit-only nets), and ``cases-left-1`` for a copy without nand3_1 at ss, a listed miss (``own:check:r32-left-out-nets``).
   * - R33
     - The fa_1 fault patch rewrites a line of the plain netlist that the extracted fa_1 lacks, and a strong fault would push fa_1 out of the library.
     - high
     - The patch finds the SUM pull-down of whichever netlist fa_1 is built from by its nets and changes exactly one line; the fault's build runs ``abceff lib -require 1``, which fails when fa_1 is left out.
     - The ``fa_1_pulldown`` fault of ``signoff/abceff.toml``, run by signoff in every CI, whose arcs check must fail; ``cli-left-3`` in ``tests/cli.test`` for ``-require 1``.
   * - R34
     - The sense fault stays at ss after a221oi_2 leaves ss, so its rebuild writes nothing and CI runs long.
     - medium to high
     - The fault builds a221oi_2 at the corner where the sample holds it and expects the senses item of that corner.
     - ``sample-signoff-2`` and ``-2b`` in ``tests/sample.test``: the committed fault's build and expected item name the sample's corner, and a fault at the other corner fails the check.
   * - R35
     - Extraction made on demand collides with the parallel suites and is never renewed.
     - medium to high
     - The extractions are committed fixtures with the command that wrote them, and an own check extracts afresh into a folder of its own and requires them equal.
     - ``abceff check extracted`` in CI; ``extraction-compare-1`` to ``-4`` and ``extraction-command-2`` in ``tests/extraction.test`` (a fixture changed by one character, a missing fixture and a missing written file fail); ``kit-netlist-3`` to ``-8`` in ``tests/kit.test`` (a missing, garbled or misported extraction fails in one line and no plain netlist stands in).
   * - R36
     - Cells on the bound flip with the median's convention.
     - medium
     - The kit-grid median is the bounded figure; the median over every own entry is printed beside it, and a cell within half a point of the bound is flagged.
     - ``kitdiff-judge-1`` in ``tests/kitdiff.test`` (exactly 10.0% is written and 10.01% left out), ``kitdiff-near-1`` (the flag at 9.5% and 10.5% and not at 9.49% or 10.51%), ``cli-left-1`` in ``tests/cli.test`` (both medians printed).
   * - R37
     - The trust ratio read as a bound for any net, though nets below it missed; a point's rho was unnamed.
     - medium
     - README and verdict report confine it to the case nets; a point takes its arc's R_drv at its slew.
     - words only

2. Cases of the second review
=============================

The second review read the plan and the specification without simulating. Both cases below hold for the plan. The rule of case 1 is built with the case nets, and the rule of case 2 with the trust ratio of the verdict report.

.. list-table::
   :header-rows: 1
   :widths: 6 40 27 27

   * - case
     - what holds
     - rule for the part
     - covered by
   * - 1
     - A strong driver such as clkbuf_8 reaches the upper shielding classes in li1 with a few femtofarads of wire, where any Ceff passes the 2 ps floor, so its trust ratio would rest on stubs while its metal nets are never tried.
     - Draw nets in metal wherever metal reaches the class within max_capacitance, in li1 otherwise, and put two of each class's four nets near the largest total capacitance that class allows.
     - ``abceff nets`` takes metal where a fanout-1 met1 chain at max_capacitance reaches the class's lower bound, li1 where an li1 chain does, and reports the class unreachable with that largest rho otherwise (``cases-layer-1`` to ``-3`` in ``tests/cases.test``). Two of each class's four nets lie within 20% of the largest total capacitance found over the four shapes at fanouts 1, 2, 4, 8, 16 and 35 (``cases-largest-*``, ``cases-layer-4``). clkbuf_8 at tt draws all four classes in metal, at up to its 909 fF max_capacitance.
   * - 2
     - "The largest rho below which every net passes" returns the rho of the first failing net, a ratio at which a failure was just measured, and a value even when the lowest net fails.
     - Report the largest passing rho below the lowest failing rho, print that failing rho beside it, and report "none" when the lowest net fails.
     - ``ab::trust ratio`` in ``tests/trust.test``: passing and failing nets in rising and falling rho (``trust-ratio-1`` and ``-2``), a pass above the lowest failure that does not count (``-3``), "none" when the lowest net fails (``-4``), "at least" when none fails (``-5``), a pass at the rho of the lowest failure (``-6``), and the three-net set worked beside the test (``trust-table-1`` to ``-4``). ``abceff report verdict`` prints each ratio with its lowest failing rho and point (``doc/verdict.md`` section 2).
