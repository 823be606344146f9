# ------------------------------------------------------------------------------
# grid.test    tiles, refinement and max_capacitance
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*

source [file join [file dirname [file normalize [info script]]] common.tcl]

# ==============================================================================
# Axes and tiles
# ==============================================================================

test grid-midpoint-1 {midpoints of the first and last interval} -body {
    list [ab::grid midpoint {0.01 0.1 1.5} 0] [ab::grid midpoint {0.01 0.1 1.5} 1]
} -match near -result {0.055 0.8}

test grid-midpoint-2 {an interval past the end or before the start fails} -body {
    list [catch {ab::grid midpoint {0.01 0.1 1.5} 2} message] $message \
        [catch {ab::grid midpoint {0.01 0.1 1.5} -1}] [catch {ab::grid midpoint {0.01 0.1 1.5} x}]
} -result {1 {interval 2 lies outside an axis of 3 points} 1 1}

test grid-tiles-1 {tiles of a 3 by 4 grid, slew first} -body {
    ab::grid tiles {1 2 3} {1 2 3 4}
} -result {{0 0} {0 1} {0 2} {1 0} {1 1} {1 2}}

test grid-tiles-2 {an axis of one point has no tile} -body {
    ab::grid tiles {1} {1 2 3}
} -result {}

test grid-fresh-1 {a split slew interval makes new tiles across every load} -body {
    ab::grid fresh {1 2 3} {1 2 3} {1 2 2.5 3} {1 2 3}
} -result {{1 0} {1 1} {2 0} {2 1}}

test grid-fresh-2 {a split load interval makes new tiles across every slew} -body {
    ab::grid fresh {1 2 3} {1 2 3} {1 2 3} {1 1.5 2 3}
} -result {{0 0} {0 1} {1 0} {1 1}}

test grid-fresh-3 {unchanged axes make no tile} -body {
    ab::grid fresh {1 2 3} {1 2 3} {1 2 3} {1 2 3}
} -result {}

test grid-divide-1 {intervals split at their midpoints} -body {
    list [ab::grid divide {0.01 0.1 1.5} 0] [ab::grid divide {0.01 0.1 1.5} 1] \
        [ab::grid divide {0.01 0.1 1.5} {0 1}] [ab::grid divide {0.01 0.1 1.5} {}]
} -match near -result {{0.01 0.055 0.1 1.5} {0.01 0.1 0.8 1.5} {0.01 0.055 0.1 0.8 1.5} {0.01 0.1 1.5}}

test grid-divide-2 {an interval past the end fails} -body {
    ab::grid divide {0.01 0.1 1.5} 2
} -returnCodes error -match glob -result {*outside an axis*}

test grid-divide-3 {an interval before the start fails} -body {
    ab::grid divide {0.01 0.1 1.5} -1
} -returnCodes error -match glob -result {*outside an axis*}

test grid-place-1 {centre, slew midpoint on the lower load, load midpoint on the lower slew} -body {
    set table {index_1 {0.1 0.5 1.5} index_2 {0.01 0.03 0.07}}
    list [ab::grid place $table {1 0} centre] [ab::grid place $table {1 0} slew] \
        [ab::grid place $table {1 0} load]
} -match near -result {{1.0 0.02} {1.0 0.01} {0.5 0.02}}

test grid-place-2 {an unknown place fails} -body {
    ab::grid place {index_1 {0.1 0.5} index_2 {0.01 0.03}} {0 0} corner
} -returnCodes error -match glob -result {*unknown place corner*}

# ==============================================================================
# Refinement
# ==============================================================================
# The grid is the lookup grid of liberty.test. The bilinear centres of its
# four tiles are (1+2+3+5)/4 = 2.75, (2+4+5+9)/4 = 5.0, (3+5+6+11)/4 = 6.25
# and (5+9+11+20)/4 = 11.25. Tile 1 0 has its slew midpoint at (1.0, 0.01),
# bilinear (3+6)/2 = 4.5, and its load midpoint at (0.5, 0.02), bilinear
# (3+5)/2 = 4.0.

set delay {
    index_1 {0.1 0.5 1.5}
    index_2 {0.01 0.03 0.07}
    values  {{1.0  2.0  4.0}
             {3.0  5.0  9.0}
             {6.0 11.0 20.0}}
}
set exact {{0 0} {centre {delay 2.75}} {0 1} {centre {delay 5.0}}
           {1 0} {centre {delay 6.25}} {1 1} {centre {delay 11.25}}}

# tiles with the given runs: TILE PLACE RUN ...
proc Tiles {args} {
    set tiles $::exact
    foreach {tile place run} $args {
        dict set tiles $tile $place delay $run
    }
    return $tiles
}

proc Decision {decision} {
    list [dict get $decision missed] [dict get $decision split_1] [dict get $decision split_2]
}

proc Refine {tiles args} {
    Decision [ab::grid refine [dict create delay $::delay] $tiles {*}$args]
}

test grid-refine-1 {exact centres miss nothing} -body {
    Refine $exact
} -result {{} {} {}}

test grid-refine-2 {a centre just past 2.5% above misses, and without edge runs splits nothing} -body {
    # error 6.411 - 6.25 = 0.161, bound 0.025 * 6.411 = 0.160275
    Refine [Tiles {1 0} centre 6.411]
} -result {{{1 0}} {} {}}

test grid-refine-3 {a centre just under 2.5% above does not miss} -body {
    # error 6.4095 - 6.25 = 0.1595, bound 0.025 * 6.4095 = 0.1602375
    Refine [Tiles {1 0} centre 6.4095]
} -result {{} {} {}}

test grid-refine-4 {a centre just past 2.5% below misses} -body {
    # error 5.0 - 4.8775 = 0.1225, bound 0.025 * 4.8775 = 0.1219375
    Refine [Tiles {0 1} centre 4.8775]
} -result {{{0 1}} {} {}}

test grid-refine-5 {a centre just under 2.5% below does not miss} -body {
    # error 5.0 - 4.8785 = 0.1215, bound 0.025 * 4.8785 = 0.1219625
    Refine [Tiles {0 1} centre 4.8785]
} -result {{} {} {}}

test grid-refine-6 {a slew midpoint that misses splits the slew interval only} -body {
    # 4.62 is 2.6% above 4.5
    Refine [Tiles {1 0} centre 6.5 {1 0} slew 4.62 {1 0} load 4.0]
} -result {{{1 0}} 1 {}}

test grid-refine-7 {a load midpoint that misses splits the load interval only} -body {
    # 4.11 is 2.7% above 4.0
    Refine [Tiles {1 0} centre 6.5 {1 0} slew 4.5 {1 0} load 4.11]
} -result {{{1 0}} {} 0}

test grid-refine-8 {both midpoints missing split both intervals} -body {
    Refine [Tiles {1 0} centre 6.5 {1 0} slew 4.62 {1 0} load 4.11]
} -result {{{1 0}} 1 0}

test grid-refine-9 {edges within the bound split the axis of the larger miss, in both orders} -body {
    # slew 4.55 is 1.1% off, load 4.08 is 2.0% off, and the other way round
    list [Refine [Tiles {1 0} centre 6.5 {1 0} slew 4.55 {1 0} load 4.08]] \
        [Refine [Tiles {1 0} centre 6.5 {1 0} slew 4.6 {1 0} load 4.04]]
} -result {{{{1 0}} {} 0} {{{1 0}} 1 {}}}

test grid-refine-10 {edges that do not miss at all split the slew interval} -body {
    Refine [Tiles {1 0} centre 6.5 {1 0} slew 4.5 {1 0} load 4.0]
} -result {{{1 0}} 1 {}}

test grid-refine-11 {edge runs of a tile whose centre holds split nothing} -body {
    Refine [Tiles {1 0} slew 4.62 {1 0} load 4.11]
} -result {{} {} {}}

test grid-refine-12 {the worst tile and its share of the bound} -body {
    # ratio 0.161 / 0.160275, percent 100 * 0.161 / 6.411
    set worst [dict get [ab::grid refine [dict create delay $delay] [Tiles {1 0} centre 6.411]] worst]
    list [dict get $worst tile] [dict get $worst kind] [dict get $worst ratio] \
        [dict get $worst percent] [dict get $worst absolute] [dict get $worst slew] [dict get $worst load]
} -match near -result {{1 0} delay 1.004523475 2.511308688 0.161 1.0 0.02}

test grid-refine-13 {the worst is the larger miss, in both orders} -body {
    list [dict get [ab::grid refine [dict create delay $delay] [Tiles {0 0} centre 2.9 {1 1} centre 12.0]] worst tile] \
        [dict get [ab::grid refine [dict create delay $delay] [Tiles {0 0} centre 3.1 {1 1} centre 11.4]] worst tile]
} -result {{1 1} {0 0}}

test grid-refine-14 {a wider bound keeps a 3% miss} -body {
    # error 6.45 - 6.25 = 0.2, 3.1% of the run
    list [Refine [Tiles {1 0} centre 6.45]] [Refine [Tiles {1 0} centre 6.45] -percent 5]
} -result {{{{1 0}} {} {}} {{} {} {}}}

test grid-refine-15 {each kind is judged on its own table} -body {
    set transition [dict merge $delay {values {{0.5 0.7 1.0} {0.9 1.2 1.6} {1.7 2.1 2.8}}}]
    # transition tile 0 1 centre (0.7+1.0+1.2+1.6)/4 = 1.125, run 1.2 is 6.25% above
    set tiles $exact
    dict set tiles {0 1} centre transition 1.2
    dict set tiles {1 0} centre transition 1.475
    dict set tiles {1 1} centre transition 1.925
    dict set tiles {0 0} centre transition 0.825
    Decision [ab::grid refine [dict create delay $delay transition $transition] $tiles]
} -result {{{0 1}} {} {}}

# Edge runs just past and just within the bound: slew 4.616 misses 4.5 by
# 0.116 against 0.1154 and 4.615 by 0.115 against 0.115375, load 4.103
# misses 4.0 by 0.103 against 0.102575 and 4.102 by 0.102 against 0.10255.

test grid-refine-23 {a missed tile with only its slew run splits slew when that edge misses} -body {
    list [Refine [Tiles {1 0} centre 6.5 {1 0} slew 4.616]] \
        [Refine [Tiles {1 0} centre 6.5 {1 0} slew 4.615]]
} -result {{{{1 0}} 1 {}} {{{1 0}} {} {}}}

test grid-refine-24 {a missed tile with only its load run splits load when that edge misses} -body {
    list [Refine [Tiles {1 0} centre 6.5 {1 0} load 4.103]] \
        [Refine [Tiles {1 0} centre 6.5 {1 0} load 4.102]]
} -result {{{{1 0}} {} 0} {{{1 0}} {} {}}}

test grid-refine-25 {the larger of two edges just within the bound, in both orders} -body {
    # slew 0.9967 against load 0.9946, then slew 0.8696 against load 0.9946
    list [Refine [Tiles {1 0} centre 6.5 {1 0} slew 4.615 {1 0} load 4.102]] \
        [Refine [Tiles {1 0} centre 6.5 {1 0} slew 4.6 {1 0} load 4.102]]
} -result {{{{1 0}} 1 {}} {{{1 0}} {} 0}}

test grid-refine-26 {the larger of two edges just past the bound splits its axis only, in both orders} -body {
    # slew 1.0052 against load 0.7843, then slew 0.4396 against load 1.0041
    list [Refine [Tiles {1 0} centre 6.5 {1 0} slew 4.616 {1 0} load 4.08]] \
        [Refine [Tiles {1 0} centre 6.5 {1 0} slew 4.55 {1 0} load 4.103]]
} -result {{{{1 0}} 1 {}} {{{1 0}} {} 0}}

test grid-refine-27 {two edges past the bound split both axes, in both orders} -body {
    list [Refine [Tiles {1 0} centre 6.5 {1 0} slew 4.7 {1 0} load 4.103]] \
        [Refine [Tiles {1 0} centre 6.5 {1 0} slew 4.616 {1 0} load 4.2]]
} -result {{{{1 0}} 1 0} {{{1 0}} 1 0}}

test grid-refine-28 {a garbled run fails at the centre, at an edge and on a tile that holds} -body {
    list [catch {Refine [Tiles {1 0} centre 6.5x]} first] $first \
        [catch {Refine [Tiles {1 0} centre 6.5 {1 0} slew {}]} second] $second \
        [catch {Refine [Tiles {0 0} load NaN]} third] $third
} -result {1 {ab::grid refine: delay run '6.5x' at the centre of tile 1 0 is not a number} 1 {ab::grid refine: delay run '' at the slew of tile 1 0 is not a number} 1 {ab::grid refine: delay run 'NaN' at the load of tile 0 0 is not a number}}

test grid-refine-29 {a run of a kind without a table fails} -body {
    set tiles $exact
    dict set tiles {0 0} centre transition 1.0
    ab::grid refine [dict create delay $delay] $tiles
} -returnCodes error -result {ab::grid refine: tile 0 0 has a transition run but there is no transition table}

# floor table, tile 0 0 centre (0.008+0.010+0.010+0.012)/4 = 0.010
set small {
    index_1 {0.1 0.5 1.5}
    index_2 {0.01 0.03 0.07}
    values  {{0.008 0.010 0.015}
             {0.010 0.012 0.018}
             {0.013 0.016 0.024}}
}

proc Small {run args} {
    Decision [ab::grid refine [dict create delay $::small] [dict create {0 0} [dict create centre [dict create delay $run]]] {*}$args]
}

test grid-refine-16 {the 1 ps floor keeps an error of 0.9 ps} -body {
    list [Small 0.0109 -floor 0.001] [Small 0.0091 -floor 0.001]
} -result {{{} {} {}} {{} {} {}}}

test grid-refine-17 {an error of 1.1 ps misses past the floor} -body {
    list [Small 0.0111 -floor 0.001] [Small 0.0089 -floor 0.001]
} -result {{{{0 0}} {} {}} {{{0 0}} {} {}}}

test grid-refine-18 {without the floor 0.9 ps on 10 ps misses} -body {
    Small 0.0109 -floor 0
} -result {{{0 0}} {} {}}

test grid-refine-19 {a tile past the last interval fails} -body {
    list [catch {ab::grid refine [dict create delay $delay] {{2 0} {centre {delay 1.0}}}} first] $first \
        [catch {ab::grid refine [dict create delay $delay] {{0 2} {centre {delay 1.0}}}}] \
        [catch {ab::grid refine [dict create delay $delay] {{-1 0} {centre {delay 1.0}}}}]
} -result {1 {interval 2 lies outside an axis of 3 points} 1 1}

test grid-refine-20 {a tile without its centre run fails} -body {
    ab::grid refine [dict create delay $delay] {{0 0} {slew {delay 1.0}}}
} -returnCodes error -result {ab::grid refine: tile 0 0 has no centre run}

test grid-refine-21 {an unknown option fails} -body {
    ab::grid refine [dict create delay $delay] $exact -percnt 5
} -returnCodes error -match glob -result {*unknown option -percnt*}

test grid-refine-22 {an option value that is not a number fails} -body {
    ab::grid refine [dict create delay $delay] $exact -percent five
} -returnCodes error -match glob -result {*-percent*five*}

# ==============================================================================
# max_capacitance
# ==============================================================================
# Loads 0.001 0.01 0.05 0.1 and a limit of 1.5. The slew of 5.0 lies above
# the limit, so its row is ignored although it starts above the limit.

set transition {
    index_1 {0.01 0.5 1.5 5.0}
    index_2 {0.001 0.01 0.05 0.1}
    values  {{0.02 0.2 0.9 1.8}
             {0.3  0.5 1.2 2.4}
             {1.0  1.2 1.6 3.0}
             {3.0  3.2 3.6 5.0}}
}

test grid-maxcap-1 {the least crossing over the rows} -body {
    # rows cross at 0.05 + 0.6*0.05/0.9 = 0.0833, 0.05 + 0.3*0.05/1.2 = 0.0625
    # and 0.01 + 0.3*0.04/0.4 = 0.04
    ab::grid maxcap [list $transition] 1.5
} -match near -result 0.04

test grid-maxcap-2 {the least crossing when it lies in the first row} -body {
    set reversed [dict merge $transition {
        index_1 {0.01 0.5 1.5}
        values  {{1.0 1.2 1.6 3.0} {0.3 0.5 1.2 2.4} {0.02 0.2 0.9 1.8}}
    }]
    ab::grid maxcap [list $reversed] 1.5
} -match near -result 0.04

test grid-maxcap-3 {the least over two tables, in both orders} -body {
    set other [dict merge $transition {index_1 {0.01} values {{0.3 0.5 1.2 2.4}}}]
    list [ab::grid maxcap [list $transition $other] 1.5] [ab::grid maxcap [list $other $transition] 1.5]
} -match near -result {0.04 0.04}

test grid-maxcap-4 {the other table can set the limit, in both orders} -body {
    # 0.01 + 0.2*0.04/0.8 = 0.02
    set other [dict merge $transition {index_1 {0.01} values {{1.1 1.3 2.1 3.0}}}]
    list [ab::grid maxcap [list $transition $other] 1.5] [ab::grid maxcap [list $other $transition] 1.5]
} -match near -result {0.02 0.02}

test grid-maxcap-5 {ss grid, slews above the limit ignored} -body {
    set ss {
        index_1 {0.01 0.629961 1.77477 5.0}
        index_2 {0.0005 0.0288349 0.0794611 0.218974}
        values  {{0.03 0.35 0.95 2.6}
                 {0.4  0.6  1.1  2.8}
                 {1.6  1.9  2.4  3.9}
                 {4.2  4.5  5.0  6.6}}
    }
    # row 1: 0.0794611 + 0.55*0.1395129/1.65 = 0.1259654
    # row 2: 0.0794611 + 0.4*0.1395129/1.7  = 0.1122876647
    ab::grid maxcap [list $ss] 1.5
} -match near -result 0.1122876647

test grid-maxcap-6 {a row that never reaches the limit gives the last load} -body {
    ab::grid maxcap [list {index_1 {0.01} index_2 {0.001 0.01 0.1} values {{0.1 0.2 0.4}}}] 1.5
} -match near -result 0.1

test grid-maxcap-7 {a row at the limit on a grid load stops there} -body {
    ab::grid maxcap [list {index_1 {0.01} index_2 {0.001 0.01 0.1} values {{0.1 1.5 2.0}}}] 1.5
} -match near -result 0.01

test grid-maxcap-8 {a row starting at the limit gives the smallest load} -body {
    ab::grid maxcap [list {index_1 {0.01} index_2 {0.001 0.01 0.1} values {{1.5 1.8 2.0}}}] 1.5
} -match near -result 0.001

test grid-maxcap-9 {a row starting just above the limit fails} -body {
    ab::grid maxcap [list {index_1 {0.01} index_2 {0.001 0.01 0.1} values {{1.5001 1.8 2.0}}}] 1.5
} -returnCodes error -match glob -result {*transition 1.5001 at the smallest load already exceeds 1.5*}

test grid-maxcap-10 {a slew at the limit counts, one just past it does not} -body {
    # row at 1.5 crosses at 0.001 + 0.3*0.009/0.6 = 0.0055
    set table {
        index_2 {0.001 0.01 0.1}
        values  {{0.2 0.4 1.0} {1.2 1.8 2.5}}
    }
    list [ab::grid maxcap [list [dict merge $table {index_1 {0.01 1.5}}]] 1.5] \
        [ab::grid maxcap [list [dict merge $table {index_1 {0.01 1.5000001}}]] 1.5]
} -match near -result {0.0055 0.1}

test grid-maxcap-11 {no table fails} -body {
    ab::grid maxcap {} 1.5
} -returnCodes error -result {max_capacitance: no transition table}

test grid-maxcap-12 {a table with every slew above the limit fails} -body {
    ab::grid maxcap [list {index_1 {2.0 5.0} index_2 {0.001 0.1} values {{1.0 2.0} {1.0 2.0}}}] 1.5
} -returnCodes error -match glob -result {*no input slew at or below 1.5}

cleanupTests
