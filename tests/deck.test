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

# ==============================================================================
# Driver waveform
# ==============================================================================
# A made-up header with slew thresholds at 10% and 90%, a derate of 0.5 and
# times in ps, so the whole ramp lasts slew * 0.5 / 0.8.

proc Ramp {derate values} {
    set header [dict create time_unit 1ps time_scale 1e-12 slew_derate_from_library $derate]
    foreach edge {rise fall} {
        dict set header slew_lower_threshold_pct_$edge 10.0
        dict set header slew_upper_threshold_pct_$edge 90.0
    }
    dict set header driver_waveform [dict create name ramp index_1 {10 100} index_2 {0 0.25 1} \
        values $values]
    return $header
}

test deck-waveform-1 {a waveform follows the thresholds and derate of its header} -body {
    set values {{0 1.5625 6.25} {0 15.625 62.5}}
    list [ab::deck waveform [Ramp 0.5 $values] made.lib] \
        [catch {ab::deck waveform [Ramp 1.0 $values] made.lib} result] $result
} -result {{} 1 {made.lib: driver waveform ramp is not the straight ramp of the bench (rising input, slew 10 ps, share 0.25 of the swing at 1.5625 ps where the ramp gives 3.125 ps)}}

test deck-waveform-2 {a time one part in a thousand late fails, named with its slew} -body {
    ab::deck waveform [Ramp 0.5 {{0 1.5625 6.25} {0 15.640625 62.5}}] made.lib
} -returnCodes error -result {made.lib: driver waveform ramp is not the straight ramp of the bench (rising input, slew 100 ps, share 0.25 of the swing at 15.640625 ps where the ramp gives 15.625 ps)}

test deck-waveform-3 {a header without a waveform fails} -body {
    ab::deck waveform [dict remove [Ramp 0.5 {}] driver_waveform] made.lib
} -returnCodes error -match glob -result {*driver_waveform*}

test deck-waveform-4 {the deck map of a job refuses a kit waveform off the ramp} -body {
    set moved $job
    set values [dict get $job header driver_waveform values]
    set row [lindex $values end]
    lset row end [expr {[lindex $row end] * 1.001}]
    dict set moved header driver_waveform values [lreplace $values end end $row]
    list [dict get [ab::deck map $job] @CELL@] \
        [catch {ab::deck map $moved} result options] [dict get $options -errorcode] \
        [string match "[dict get $job kit lib]: driver waveform ramp is not the straight ramp*" $result]
} -result {nand3_1 1 {ABCEFF USAGE} 1}

cleanupTests
