# ------------------------------------------------------------------------------
# trust.test    trust ratio of a set of nets
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

proc Refused {script} {
    set code [catch {uplevel 1 $script} message options]
    return [list $code [lindex [dict get $options -errorcode] 0] [expr {[string first \n $message] < 0}] $message]
}

proc Brief {result} {
    return [list [dict get $result kind] [dict get $result rho] [dict get $result failing] \
        [dict get $result failing_name] [dict get $result passing_name]]
}

# ==============================================================================
# One set of nets
# ==============================================================================

set mixed {{0.05 1 n1} {0.20 1 n2} {0.35 0 n3} {0.50 1 n4} {0.80 0 n5}}

test trust-ratio-1 {the largest pass below the lowest failure, given in rising rho} -body {
    Brief [ab::trust ratio $mixed]
} -result {ratio 0.20 0.35 n3 n2}

test trust-ratio-2 {the same set in falling rho} -body {
    Brief [ab::trust ratio [lreverse $mixed]]
} -result {ratio 0.20 0.35 n3 n2}

test trust-ratio-3 {a pass above the lowest failure does not count} -body {
    Brief [ab::trust ratio {{0.9 1 far} {0.1 0 low} {0.05 1 lowest}}]
} -result {ratio 0.05 0.1 low lowest}

test trust-ratio-4 {the net of lowest rho fails: none} -body {
    Brief [ab::trust ratio {{0.3 1 b} {0.02 0 a} {0.6 1 c}}]
} -result {none {} 0.02 a {}}

test trust-ratio-5 {no net fails: at least the largest rho covered} -body {
    Brief [ab::trust ratio {{0.3 1 b} {1.7 1 c} {0.02 1 a}}]
} -result {{at least} 1.7 {} {} c}

test trust-ratio-6 {a pass at the rho of the lowest failure is not below it} -body {
    list [Brief [ab::trust ratio {{0.1 1 a} {0.3 1 b} {0.3 0 c} {0.5 1 d}}]] \
        [Brief [ab::trust ratio {{0.3 0 c} {0.3 1 b}}]]
} -result {{ratio 0.1 0.3 c a} {none {} 0.3 c {}}}

test trust-ratio-7 {counts of entries and failures} -body {
    set result [ab::trust ratio $mixed]
    list [dict get $result entries] [dict get $result failures]
} -result {5 2}

test trust-text-1 {the three kinds as printed} -body {
    list [ab::trust text [ab::trust ratio $mixed]] \
        [ab::trust text [ab::trust ratio {{0.02 0 a}}]] \
        [ab::trust text [ab::trust ratio {{0.02 1 a} {3.91 1 b}}]]
} -result {{0.2 (fails at 0.35, n3)} {none (fails at 0.02, a)} {at least 3.91}}

test trust-refuse-1 {no net, a rho that is no number, a negative rho and a pass flag of 2 fail in one line} -body {
    list [Refused {ab::trust ratio {}}] \
        [lindex [Refused {ab::trust ratio {{0.1x 1 a}}}] 3] \
        [lindex [Refused {ab::trust ratio {{-0.1 1 a}}}] 3] \
        [lindex [Refused {ab::trust ratio {{0.1 2 a}}}] 3]
} -result [list {1 ABCEFF 1 {trust ratio: no net given}} \
    {trust ratio: entry '0.1x 1 a' is not {rho pass name} with rho a number of at least 0 and pass 0 or 1} \
    {trust ratio: entry '-0.1 1 a' is not {rho pass name} with rho a number of at least 0 and pass 0 or 1} \
    {trust ratio: entry '0.1 2 a' is not {rho pass name} with rho a number of at least 0 and pass 0 or 1}]

# ==============================================================================
# A hand-built three-net set
# ==============================================================================
# nand3_1 A to Y falling at tt, own tables, one slew:
#   net   rho    d_tree (ns)  d_lump (ns)  resistive      bound            verdict
#   n_a   0.05   0.100        0.103        +3.0%, 3 ps    5 ps             pass
#   n_c   0.12   0.030        0.0314       +4.7%, 1.4 ps  2 ps             pass
#   n_b   0.20   0.200        0.215        +7.5%, 15 ps   10 ps            fail
# so the trust ratio is 0.12, and it fails at 0.20 on n_b.

proc Row {net rho tree lump {source own}} {
    return [dict create cell nand3_1 arc A->Y edge fall corner tt source $source net $net slew_ns 0.1 \
        rho $rho d_tree_ns $tree d_lump_ns $lump resistive_ps [expr {($lump - $tree) * 1000.0}]]
}

set threeNets [list [Row n_a 0.05 0.100 0.103] [Row n_b 0.20 0.200 0.215] [Row n_c 0.12 0.030 0.0314]]

test trust-table-1 {the three-net set against the figures beside the test} -body {
    lmap line [ab::trust table $threeNets] {
        list {*}[lmap key [ab::trust keys] {dict get $line $key}] [ab::trust text $line]
    }
} -result {{nand3_1 A->Y fall tt own {0.12 (fails at 0.2, n_b at 0.1 ns)}}}

test trust-table-2 {n_b just inside its bound of 10 ps passes and the ratio becomes at least 0.2} -body {
    set rows [lreplace $threeNets 1 1 [Row n_b 0.20 0.200 0.20999]]
    ab::trust text [lindex [ab::trust table $rows] 0]
} -result {at least 0.2}

test trust-table-3 {n_c just past 2 ps fails and becomes the lowest failure} -body {
    set rows [lreplace $threeNets 2 2 [Row n_c 0.12 0.030 0.03201]]
    ab::trust text [lindex [ab::trust table $rows] 0]
} -result {0.05 (fails at 0.12, n_c at 0.1 ns)}

test trust-table-4 {each table source is its own set} -body {
    set rows [concat $threeNets [list [Row n_b 0.20 0.200 0.201 kit]]]
    lmap line [ab::trust table $rows] {list [dict get $line source] [ab::trust text $line]}
} -result {{own {0.12 (fails at 0.2, n_b at 0.1 ns)}} {kit {at least 0.2}}}

cleanupTests
