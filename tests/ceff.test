# ------------------------------------------------------------------------------
# ceff.test    effective capacitance, its iteration and prediction
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

# ==============================================================================
# Helpers
# ==============================================================================

# thresholds of the kit headers
set header [dict create \
    slew_lower_threshold_pct_rise 20.0 slew_upper_threshold_pct_rise 80.0 \
    slew_lower_threshold_pct_fall 20.0 slew_upper_threshold_pct_fall 80.0 \
    output_threshold_pct_rise 50.0 output_threshold_pct_fall 50.0 slew_derate_from_library 1.0]

set pi [dict create cnear 10.0 rpi 2000.0 cfar 40.0]

# a table of VALUE everywhere, and one that grows with load
proc Flat {value} {
    return [dict create index_1 {0.01 1.0} index_2 {1.0 100.0} values [list [list $value $value] [list $value $value]]]
}

proc Sloped {perFemto} {
    return [dict create index_1 {0.01 1.0} index_2 {1.0 100.0} \
        values [list [list $perFemto [expr {100.0 * $perFemto}]] [list $perFemto [expr {100.0 * $perFemto}]]]]
}

set delay [dict create index_1 {0.01 1.0} index_2 {1.0 100.0} values {{0.01 0.51} {0.05 0.55}}]

proc Refused {script} {
    set code [catch {uplevel 1 $script} message options]
    return [list $code [lindex [dict get $options -errorcode] 0] [expr {[string first \n $message] < 0}] $message]
}

# ==============================================================================
# One step
# ==============================================================================

test ceff-step-1 {one step against the closed form worked by hand} -body {
    # T = 0.3 / 0.6 = 0.5 ns, tx = 0.25 ns, tau = 2000 ohm * 40 fF = 0.08 ns
    # Ceff = 10 + 40 (1 - (0.08 / 0.25) (1 - exp(-3.125))) = 37.76239275 fF
    ab::ceff step $pi 0.3 rise $header
} -match near -result 37.76239275037962

test ceff-step-2 {the thresholds of the output edge set the ramp} -body {
    # fall thresholds 10% and 90%: T = 0.3 / 0.8 = 0.375 ns, tx = 0.1875 ns
    # Ceff = 10 + 40 (1 - (0.08 / 0.1875) (1 - exp(-2.34375))) = 34.57117160 fF
    set wide [dict replace $header slew_lower_threshold_pct_fall 10.0 slew_upper_threshold_pct_fall 90.0]
    list [ab::ceff step $pi 0.3 fall $wide] [ab::ceff step $pi 0.3 rise $wide]
} -match near -result {34.57117160183464 37.76239275037962}

test ceff-step-3 {a pure capacitance is its own Ceff} -body {
    list [ab::ceff step {cnear 25.0 rpi 0.0 cfar 0.0} 0.3 rise $header] \
        [ab::ceff step {cnear 25.0 rpi 0.0 cfar 5.0} 0.3 rise $header]
} -match near -result {25.0 30.0}

# ==============================================================================
# Iteration
# ==============================================================================

test ceff-solve-1 {a fixed transition converges in two steps to the closed form, predicted from the tables} -body {
    set solved [ab::ceff solve $pi [dict create delay $delay transition [Flat 0.3]] 0.01 rise $header]
    # d_pred on the first slew row: 0.01 + 0.5 (Ceff - 1) / 99
    list [dict get $solved ceff] [dict get $solved steps] [dict get $solved d_pred] [dict get $solved s_pred]
} -match near -result [list 37.76239275037962 2 [expr {0.01 + 0.5 * (37.76239275037962 - 1.0) / 99.0}] 0.3]

test ceff-solve-2 {a pure capacitance gives y1 in one step} -body {
    set solved [ab::ceff solve {cnear 25.0 rpi 0.0 cfar 0.0} [dict create delay $delay transition [Sloped 0.01]] 0.5 fall $header]
    list [dict get $solved ceff] [dict get $solved steps]
} -match near -result {25.0 1}

test ceff-solve-3 {a transition that grows with load iterates to the fixed point} -body {
    set solved [ab::ceff solve $pi [dict create delay $delay transition [Sloped 0.01]] 0.01 rise $header]
    set ceff [dict get $solved ceff]
    list [expr {[dict get $solved steps] > 2}] [expr {abs([ab::ceff step $pi [expr {0.01 * $ceff}] rise $header] - $ceff) < 0.001}]
} -result {1 1}

test ceff-solve-4 {the step limit: two steps pass where two suffice and fail where three are needed} -setup {
    set saved $ab::ceff::steps
    set ab::ceff::steps 2
} -body {
    set passed [dict get [ab::ceff solve $pi [dict create delay $delay transition [Flat 0.3]] 0.01 rise $header] steps]
    list $passed [Refused {ab::ceff solve $pi [dict create delay $delay transition [Sloped 0.01]] 0.01 rise $header \
        -name "net nand3_1_Y_001, A to Y (negative_unate) rise at tt"}]
} -cleanup {
    set ab::ceff::steps $saved
} -match glob -result {2 {1 ABCEFF 1 {net nand3_1_Y_001, A to Y (negative_unate) rise at tt: Ceff has not converged in 2 steps (last two * fF and * fF)}}}

test ceff-solve-5 {the non-converged message gives the last two values} -setup {
    set saved $ab::ceff::steps
    set ab::ceff::steps 2
} -body {
    catch {ab::ceff solve $pi [dict create delay $delay transition [Sloped 0.01]] 0.01 rise $header} message
    regexp {last two (\S+) fF and (\S+) fF} $message -> first second
    set one [ab::ceff step $pi [expr {0.01 * 50.0}] rise $header]
    set two [ab::ceff step $pi [expr {0.01 * $one}] rise $header]
    list [expr {abs($first - $one) < 1e-4 * $one}] [expr {abs($second - $two) < 1e-4 * $two}]
} -cleanup {
    set ab::ceff::steps $saved
} -result {1 1}

test ceff-solve-6 {-transition iterates on another table while the prediction reads the written ones} -body {
    set tables [dict create delay $delay transition [Flat 0.3]]
    set solved [ab::ceff solve $pi $tables 0.01 rise $header -transition [Flat 0.2]]
    list [dict get $solved ceff] [dict get $solved s_pred]
} -match near -result [list [ab::ceff step $pi 0.2 rise $header] 0.3]

cleanupTests
