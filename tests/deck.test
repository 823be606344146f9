# ------------------------------------------------------------------------------
# deck.test    arc bench stimulus and output checks
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*

source [file join [file dirname [file normalize [info script]]] common.tcl]

# ==============================================================================
# Output checks
# ==============================================================================
# Thresholds of a 1.8 V corner: 20% at 0.36 V and 80% at 1.44 V.

proc Checked {edge t20 t50 t80 vend} {
    set benchPoint [dict create edge $edge map {@V20@ 0.36 @V50@ 0.9 @V80@ 1.44}]
    ab::deck check $benchPoint [dict create t20 $t20 t50 $t50 t80 $t80 vend $vend]
}

test deck-check-1 {a rising output in order that ends high passes} -body {
    Checked rise 1e-10 1.2e-10 1.4e-10 1.8
} -result {}

test deck-check-2 {a rising output out of order fails, either pair} -body {
    list [Checked rise 1.3e-10 1.2e-10 1.4e-10 1.8] [Checked rise 1e-10 1.5e-10 1.4e-10 1.8]
} -match glob -result {{rising output crosses its thresholds out of order*} {rising output crosses*}}

test deck-check-3 {a rising output that ends just under the upper threshold fails} -body {
    list [Checked rise 1e-10 1.2e-10 1.4e-10 1.4399] [Checked rise 1e-10 1.2e-10 1.4e-10 1.44]
} -result {{rising output ends at 1.4399 V, below the upper slew threshold} {}}

test deck-check-4 {a falling output in order that ends low passes} -body {
    Checked fall 1.4e-10 1.2e-10 1e-10 0.0
} -result {}

test deck-check-5 {a falling output out of order fails, either pair} -body {
    list [Checked fall 1.4e-10 1.2e-10 1.3e-10 0.0] [Checked fall 1.1e-10 1.2e-10 1e-10 0.0]
} -match glob -result {{falling output crosses its thresholds out of order*} {falling output crosses*}}

test deck-check-6 {a falling output that ends just over the lower threshold fails} -body {
    list [Checked fall 1.4e-10 1.2e-10 1e-10 0.3601] [Checked fall 1.4e-10 1.2e-10 1e-10 0.36]
} -result {{falling output ends at 0.3601 V, above the lower slew threshold} {}}

# ==============================================================================
# Points
# ==============================================================================
# nand3_1 at tt, A rising into a falling Y at slew 0.1 ns and load 0.01 pF.
# The ramp lasts 0.1 / 0.6 ns, the stop time adds 10 ps, 0.5 ns and 100 ns/pF
# of load, and the finest time is a tenth of the smallest kit slew.

set job [ab::arc::Job [ab::kit open -corner tt] nand3_1]
set arc [lindex [dict get $job arcs] 0]
set point [ab::arc::Point $arc [lindex [dict get $arc states] 0] fall 0.1 0.01]
set benchPoint [ab::deck point $job $point]

test deck-point-1 {ramp, settling, stop time and resolution by hand} -body {
    set smallest [lindex [dict get $job grid Y/A/negative_unate/fall index_1] 0]
    list [dict get $benchPoint ramp] [dict get $benchPoint settle] [dict get $benchPoint stop] \
        [expr {[dict get $benchPoint resolution] / ($smallest * 1e-10)}]
} -match near -result {1.6666666667e-10 1.51e-9 1.6766666667e-9 1.0}

test deck-point-2 {the related pin ramps up, side pins hold their state} -body {
    set alter [dict get $benchPoint map @ALTER@]
    list [regexp {alterparam lv_a0=0\n} $alter] [regexp {alterparam lv_a1=1.8\n} $alter] \
        [regexp {alterparam lv_b0=1.8\n} $alter] [regexp {alterparam lv_b1=1.8\n} $alter] \
        [regexp {alterparam cl_y=1e-14} $alter]
} -result {1 1 1 1 1}

test deck-point-3 {the context names cell, corner, arc and point} -body {
    dict get $benchPoint context
} -result {sky130_fd_sc_hd__nand3_1 tt arc Y/A/negative_unate fall, state B1C1, slew 0.1, load 0.01}

test deck-derive-1 {delay from the input's 50% crossing, transition over the derate} -body {
    # input crossing at 10 ps + 0.5 * 166.67 ps = 93.33 ps
    set values [dict create t50 1.5e-10 t20 1.9e-10 t80 1.2e-10 vend 0.0 qin -3.6e-15]
    set derived [ab::deck derive $job $point $values]
    list [dict get $derived delay] [dict get $derived transition] [dict get $derived charge]
} -match near -result {0.0566666666667 0.07 3.6e-15}

test deck-measures-1 {the template prints every measure of the list} -body {
    set batch [lindex [ab::deck batches $job [list $point] one] 0]
    set deck [ab::bench render [dict get $batch template] [dict get $batch map] [dict get $batch points]]
    regexp "\nprint [join $ab::deck::measures { }]\n" $deck
} -result 1

cleanupTests
