# ------------------------------------------------------------------------------
# lookup.test    bilinear table lookup and its table checks
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

# ==============================================================================
# A table whose four corners all differ
# ==============================================================================

set table {
    index_1 {0.1 0.5 1.5}
    index_2 {2.0 6.0 14.0}
    values  {{1.0  2.0  4.0}
             {3.0  5.0  9.0}
             {6.0 11.0 20.0}}
}

proc Refused {script} {
    set code [catch {uplevel 1 $script} message options]
    return [list $code [lindex [dict get $options -errorcode] 0] [expr {[string first \n $message] < 0}] $message]
}

# ==============================================================================
# Inside the grid
# ==============================================================================

test lookup-inside-1 {off the grid on both axes, first interval of each} -body {
    # u = 0.1 / 0.4 = 0.25, v = 2 / 4 = 0.5
    # 0.75 * 0.5 * 1 + 0.75 * 0.5 * 2 + 0.25 * 0.5 * 3 + 0.25 * 0.5 * 5 = 2.125
    ab::ceff lookup $table 0.2 4.0
} -match near -result 2.125

test lookup-inside-2 {off the grid on both axes, last interval of each} -body {
    # u = 0.5 / 1.0 = 0.5, v = 6 / 8 = 0.75
    # 0.5 * 0.25 * 5 + 0.5 * 0.75 * 9 + 0.5 * 0.25 * 11 + 0.5 * 0.75 * 20 = 12.875
    ab::ceff lookup $table 1.0 12.0
} -match near -result 12.875

test lookup-inside-3 {last slew interval with the first load interval, and the other way round} -body {
    # u = 0.5, v = 0.5: (3 + 5 + 6 + 11) / 4 = 6.25
    # u = 0.25, v = 0.25: 0.75 * (0.75 * 2 + 0.25 * 4) + 0.25 * (0.75 * 5 + 0.25 * 9) = 3.375
    list [ab::ceff lookup $table 1.0 4.0] [ab::ceff lookup $table 0.2 8.0]
} -match near -result {6.25 3.375}

test lookup-grid-1 {exactly on grid points, the last corner included} -body {
    list [ab::ceff lookup $table 0.5 6.0] [ab::ceff lookup $table 1.5 14.0] [ab::ceff lookup $table 0.1 2.0] \
        [ab::ceff lookup $table 1.5 2.0] [ab::ceff lookup $table 0.1 14.0]
} -match near -result {5.0 20.0 1.0 6.0 4.0}

# ==============================================================================
# Outside the grid
# ==============================================================================

test lookup-outside-1 {slew below the grid, from the first two points} -body {
    # u = -0.1 / 0.4 = -0.25, v = 0.5: 1.25 * 1.5 - 0.25 * 4 = 0.875
    ab::ceff lookup $table 0.0 4.0
} -match near -result 0.875

test lookup-outside-2 {slew above the grid, from the last two points} -body {
    # u = 2.0 on [0.5, 1.5], v = 0.5: -1 * 4 + 2 * 8.5 = 13
    ab::ceff lookup $table 2.5 4.0
} -match near -result 13.0

test lookup-outside-3 {load below the grid, from the first two points} -body {
    # v = -0.5, u = 0.25: 1.5 * 1.5 - 0.5 * 2.75 = 0.875
    ab::ceff lookup $table 0.2 0.0
} -match near -result 0.875

test lookup-outside-4 {load above the grid, from the last two points} -body {
    # v = 2 on [6, 14], u = 0.25: 2.75 + 2 * (5.25 - 2.75) = 7.75
    ab::ceff lookup $table 0.2 22.0
} -match near -result 7.75

test lookup-outside-5 {both axes above the grid} -body {
    # u = 2, v = 2: (-1)(-1) 5 + (-1)(2) 9 + (2)(-1) 11 + (2)(2) 20 = 45
    ab::ceff lookup $table 2.5 22.0
} -match near -result 45.0

# ==============================================================================
# One-point axes
# ==============================================================================

test lookup-one-1 {a load axis of one point is constant in load} -body {
    set column {index_1 {0.1 0.5 1.5} index_2 {5.0} values {{1.0} {3.0} {6.0}}}
    list [ab::ceff lookup $column 0.3 0.0] [ab::ceff lookup $column 0.3 100.0] [ab::ceff lookup $column 1.0 5.0]
} -match near -result {2.0 2.0 4.5}

test lookup-one-2 {a slew axis of one point is constant in slew} -body {
    set row {index_1 {0.2} index_2 {2.0 6.0 14.0} values {{1.0 2.0 4.0}}}
    list [ab::ceff lookup $row 9.0 4.0] [ab::ceff lookup $row 0.0 4.0]
} -match near -result {1.5 1.5}

# ==============================================================================
# Tables that cannot be read
# ==============================================================================

test lookup-bad-1 {a ragged row fails in one line} -body {
    Refused {ab::ceff lookup [dict replace $table values {{1 2 4} {3 5} {6 11 20}}] 0.2 4.0 "nand3_1 cell_rise"}
} -result {1 ABCEFF 1 {nand3_1 cell_rise: row 2 holds 2 values for 3 index_2 points}}

test lookup-bad-2 {a garbled value fails in one line} -body {
    Refused {ab::ceff lookup [dict replace $table values {{1 2 4} {3 x 9} {6 11 20}}] 0.2 4.0}
} -result {1 ABCEFF 1 {lookup: row 2 value 'x' is not a number}}

test lookup-bad-3 {a missing row fails} -body {
    Refused {ab::ceff lookup [dict replace $table values {{1 2 4} {3 5 9}}] 0.2 4.0}
} -result {1 ABCEFF 1 {lookup: 2 rows for 3 index_1 points}}

test lookup-bad-4 {an axis that does not increase fails} -body {
    Refused {ab::ceff lookup [dict replace $table index_2 {2.0 6.0 6.0}] 0.2 4.0}
} -result {1 ABCEFF 1 {lookup: index_2 is not increasing (2.0 6.0 6.0)}}

test lookup-bad-5 {a table without values, and a slew that is no number, fail} -body {
    list [Refused {ab::ceff lookup [dict remove $table values] 0.2 4.0}] [Refused {ab::ceff lookup $table 0.2ns 4.0}]
} -result {{1 ABCEFF 1 {lookup: the table has no values (a table holds index_1, index_2 and values)}} {1 ABCEFF 1 {lookup: slew '0.2ns' is not a number}}}

# ==============================================================================
# Tables of an arc
# ==============================================================================

set driver [dict create Y [dict create max_capacitance 100.0 max_transition 1.5 arcs [list \
    [dict create related_pin A timing_sense negative_unate \
        cell_rise $table cell_fall [dict replace $table values {{2 3 5} {4 6 10} {7 12 21}}] \
        rise_transition [dict replace $table values {{0.1 0.2 0.4} {0.3 0.5 0.9} {0.6 1.1 2.0}}] \
        fall_transition [dict replace $table values {{0.2 0.3 0.5} {0.4 0.6 1.0} {0.7 1.2 2.1}}]]]]]

test lookup-pair-1 {the rise pair is cell_rise and rise_transition, the fall pair cell_fall and fall_transition} -body {
    set rise [ab::lookup pair $driver Y A negative_unate rise]
    set fall [ab::lookup pair $driver Y A negative_unate fall]
    list [ab::ceff lookup [dict get $rise delay] 0.1 2.0] [ab::ceff lookup [dict get $rise transition] 0.1 2.0] \
        [ab::ceff lookup [dict get $fall delay] 0.1 2.0] [ab::ceff lookup [dict get $fall transition] 0.1 2.0]
} -match near -result {1.0 0.1 2.0 0.2}

test lookup-pair-2 {an arc the driver lacks, and an unknown edge, fail in one line} -body {
    list [Refused {ab::lookup pair $driver Y B negative_unate rise}] [Refused {ab::lookup pair $driver Y A negative_unate up}]
} -result {{1 ABCEFF 1 {no table of B to Y (negative_unate) (accepted: A negative_unate)}} {1 ABCEFF 1 {unknown edge up (accepted: rise, fall)}}}

# states rows of one arc and edge, pF as in a states file
proc StateRows {slews loads transitions} {
    set rows {}
    foreach slew $slews row $transitions {
        foreach load $loads value $row {
            lappend rows [dict create output Y related_pin A timing_sense negative_unate edge fall \
                input_net_transition $slew total_output_net_capacitance $load \
                delay_state {B 1} transition_state {B 0} delay_state_transition $value]
        }
    }
    return $rows
}

test lookup-paired-1 {the delay state's own transitions form a table in ns and fF} -body {
    set paired [ab::lookup paired [StateRows {0.1 0.5} {0.002 0.006} {{0.1 0.2} {0.3 0.5}}] Y A negative_unate fall]
    list [dict get $paired index_1] [dict get $paired index_2] [ab::ceff lookup $paired 0.3 4.0]
} -match near -result {{0.1 0.5} {2.0 6.0} 0.275}

test lookup-paired-2 {entries that do not fill the grid fail} -body {
    Refused {ab::lookup paired [lrange [StateRows {0.1 0.5} {0.002 0.006} {{0.1 0.2} {0.3 0.5}}] 0 2] Y A negative_unate fall}
} -result {1 ABCEFF 1 {states of A to Y (negative_unate), fall: the entries at slew 0.5 do not hold the loads of slew 0.1}}

test lookup-paired-3 {an arc or edge with no entry fails} -body {
    Refused {ab::lookup paired [StateRows {0.1} {0.002} {{0.1}}] Y A negative_unate rise}
} -result {1 ABCEFF 1 {states of A to Y (negative_unate), rise: the states file has no entry}}

cleanupTests
