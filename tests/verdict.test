# ------------------------------------------------------------------------------
# verdict.test    playback points, errors, bounds and summaries
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

set root $::ab::root

# ==============================================================================
# Helpers
# ==============================================================================

# figures of one point in ns, sinks of two receivers
proc Figures {real tree pi sinksReal sinksTree} {
    return [dict create d_real $real s_real 0.2 d_tree $tree s_tree 0.2 d_pi $pi s_pi 0.21 \
        sinks_real $sinksReal sinks_tree $sinksTree]
}

proc Row {cell corner class receiver pi {tables own}} {
    return [dict create cell $cell corner $corner class $class tables $tables errors [dict create \
        receiver [dict create pct $receiver ps [expr {$receiver * 2.0}]] \
        sink     [dict create pct 0.0 ps 0.0] \
        pi       [dict create pct $pi ps [expr {$pi * 2.0}]] \
        pi_slew  [dict create pct 0.0 ps 0.0]]]
}

# states rows of one arc and edge at two slews and two loads
proc States {} {
    set rows {}
    foreach slew {0.1 0.5} {
        foreach load {0.001 0.01} state [list {B 1} {B 0}] {
            lappend rows [dict create output Y related_pin A timing_sense negative_unate edge fall \
                input_net_transition $slew total_output_net_capacitance $load \
                delay_state [dict create C $slew {*}$state] transition_state {} delay_state_transition 0.1]
        }
    }
    return $rows
}

# ==============================================================================
# Errors and the bound of a point
# ==============================================================================

test verdict-errors-1 {receiver, pi and sink errors against a hand calculation} -body {
    set errors [ab::verdict errors [Figures 0.100 0.110 0.121 {u1:A 0.2 u2:A 0.3} {u1:A 0.21 u2:A 0.27}]]
    list [format %.3f [dict get $errors receiver pct]] [format %.3f [dict get $errors receiver ps]] \
        [format %.3f [dict get $errors pi pct]] [format %.3f [dict get $errors pi ps]] \
        [format %.3f [dict get $errors pi_slew pct]] \
        [dict get $errors sink pin] [format %.3f [dict get $errors sink ps]]
} -result {10.000 10.000 10.000 11.000 5.000 u2:A -30.000}

test verdict-errors-2 {the worst sink is the larger error in ps with the sinks in the other order} -body {
    set errors [ab::verdict errors [Figures 0.100 0.110 0.121 {u2:A 0.3 u1:A 0.2} {u2:A 0.27 u1:A 0.21}]]
    list [dict get $errors sink pin] [format %.3f [dict get $errors sink ps]]
} -result {u2:A -30.000}

test verdict-errors-3 {a figure missing from the playback fails} -body {
    ab::verdict errors [dict remove [Figures 0.1 0.1 0.1 {} {}] d_pi]
} -returnCodes error -match glob -result {*d_pi*}

test verdict-errors-4 {a reference delay of zero fails instead of giving an error of zero} -body {
    ab::verdict errors [Figures 0.0 0.1 0.1 {} {}]
} -returnCodes error -result {a reference figure of zero cannot give a relative error}

test verdict-outside-1 {5% of a 100 ps reference is the bound, just below and just past it} -body {
    list [ab::verdict outside {pct 4.99 ps 4.99 reference 0.1}] [ab::verdict outside {pct 5.01 ps 5.01 reference 0.1}] \
        [ab::verdict outside {pct -5.01 ps -5.01 reference 0.1}]
} -result {0 1 1}

test verdict-outside-2 {2 ps is the bound of a 20 ps reference, just below and just past it} -body {
    list [ab::verdict outside {pct 9.95 ps 1.99 reference 0.02}] [ab::verdict outside {pct 10.05 ps 2.01 reference 0.02}]
} -result {0 1}

# ==============================================================================
# Summary
# ==============================================================================

test verdict-summary-1 {median and worst of each cell, corner and class, the worst with unequal values in both orders} -body {
    set rows [list [Row nand3_1 tt moderate 1.0 -4.0] [Row nand3_1 tt moderate -3.0 2.0] \
        [Row nand3_1 tt moderate 2.0 1.0] [Row nand3_1 ss moderate 7.0 0.5]]
    lmap line [ab::verdict summary $rows] {
        list [dict get $line corner] [dict get $line points] \
            [dict get $line receiver median_pct] [dict get $line receiver worst_pct] \
            [dict get $line pi median_pct] [dict get $line pi worst_pct]
    }
} -result {{tt 3 1.0 -3.0 1.0 -4.0} {ss 1 7.0 7.0 0.5 0.5}}

test verdict-summary-2 {kit-only points of a cell, corner and class are summed apart from the own ones} -body {
    set rows [list [Row fa_1 ss moderate 1.0 -4.0 kit-only] [Row fa_1 ss moderate -3.0 2.0] \
        [Row fa_1 ss moderate 2.0 1.0 kit-only]]
    lmap line [ab::verdict summary $rows] {
        list [dict get $line tables] [dict get $line points] [dict get $line pi worst_pct]
    }
} -result {{kit-only 2 -4.0} {own 1 2.0}}

test verdict-median-1 {the median of an even count is the mean of the middle two} -body {
    list [ab::verdict median {4.0 1.0 3.0 2.0}] [ab::verdict median {3.0 1.0 2.0}]
} -result {2.5 2.0}

test verdict-median-2 {the median of no values fails} -body {
    ab::verdict median {}
} -returnCodes error -result {median of no values}

# ==============================================================================
# Driver state
# ==============================================================================

test verdict-state-1 {the delay state of the nearest slew, then the nearest load} -body {
    list [ab::verdict state [States] Y A negative_unate fall 0.45 0.009] \
        [ab::verdict state [lreverse [States]] Y A negative_unate fall 0.12 0.002]
} -result {{C 0.5 B 0} {C 0.1 B 1}}

test verdict-state-2 {an arc or edge the states file lacks fails} -body {
    ab::verdict state [States] Y A negative_unate rise 0.1 0.001
} -returnCodes error -result {the states file has no entry of A to Y (negative_unate), rise}

# ==============================================================================
# Points of a committed case net
# ==============================================================================

test verdict-points-1 {a nand3_1 net gives three arcs at two slews, pins and pi from pins.csv, rho and the path ratio of design review R4 from that arc} -body {
    set kit [ab::kit open -corner tt]
    set cell sky130_fd_sc_hd__nand3_1
    set net [lindex [dict get [ab::spef read [file join $root tests cases nets nand3_1_Y_012.spef]] nets] 0]
    set pins [ab::pins read [file join $root tests cases nets pins.csv]]
    set library [ab::shield driver $root tt $cell]
    set states [ab::states read [file join $root liberty tt $cell.states.csv]]
    set points [ab::verdict points $kit $net $library $states $pins fall]
    set loads [dict create]
    dict for {pin record} [ab::pins loads $pins $net tt fall] {
        dict set loads $pin [dict get $record capacitance]
    }
    set reduction [ab::pi reduce $net $loads]
    set first [lindex $points 0]
    set rdrv [dict get [ab::shield rdrv $library Y fall [dict get $reduction y1] [list [dict get $first slew]]] ohm]
    list [llength $points] [lsort -unique [lmap point $points {dict get $point arc related_pin}]] \
        [Near [dict get $first pi rpi] [dict get $reduction rpi]] \
        [expr {abs([dict get $first rho] - [dict get $reduction rpi] / $rdrv) <= 0.05 * [dict get $first rho]}] \
        [Near [expr {[dict get $first path_ratio] / [dict get $first rho]}] \
            [expr {[dict get $reduction rpath] / [dict get $reduction rpi]}]] \
        [expr {[dict get $first path_ratio] > [dict get $first rho]}]
} -result {6 {A B C} 1 1 1 1}

cleanupTests
