# ------------------------------------------------------------------------------
# judge.test    split errors, findings, prediction and the verdict CSV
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

# a transition of VALUE everywhere; a delay that grows with load
proc Flat {value} {
    return [dict create index_1 {0.01 1.0} index_2 {1.0 100.0} values [list [list $value $value] [list $value $value]]]
}
set delay [dict create index_1 {0.01 1.0} index_2 {1.0 100.0} values {{0.01 0.51} {0.05 0.55}}]

# a playback point of a two-input driver, its entry's delay and transition
# states as given
proc Point {delayState transitionState} {
    global pi
    set arc [dict create output Y related_pin A timing_sense negative_unate]
    return [dict create cell sky130_fd_sc_hd__nand2_1 arc $arc edge fall slew 0.01 net n1 pins {} pi $pi \
        state $delayState corner tt source nand2_1_Y_001 total 50.0 rho 0.3 path_ratio 0.45 tables own class moderate \
        entry [dict create delay_state $delayState transition_state $transitionState delay_state_transition 0.5]]
}

# the figures of a point in ns
proc Figures {real tree pi lump pred} {
    return [dict create d_real $real s_real 0.1 d_tree $tree s_tree 0.1 d_pi $pi s_pi 0.1 \
        d_lump $lump s_lump 0.1 d_pred $pred s_pred 0.11]
}

# the two judged errors, each in ps of a reference in ns
proc Judged {resistive resistiveReference total totalReference} {
    return [dict create resistive [dict create pct 0.0 ps $resistive reference $resistiveReference] \
        total [dict create pct 0.0 ps $total reference $totalReference]]
}

proc Refused {script} {
    set code [catch {uplevel 1 $script} message options]
    return [list $code [lindex [dict get $options -errorcode] 0] [expr {[string first \n $message] < 0}] $message]
}

# a verdict row of a point, a source and its figures
proc Row {point source figures} {
    global header
    set prediction [dict create ceff 40.0 steps 3 d_pred [dict get $figures d_pred] \
        s_pred [dict get $figures s_pred] ceff_lump 40.0 paired 0]
    return [dict create point $point source $source prediction $prediction figures $figures \
        errors [ab::judge errors $figures]]
}

# a verdict row as read back, with the given cell, class, source and errors
proc Read {cell class source total resistive finding} {
    return [dict create cell $cell corner tt class $class source $source \
        total_pct $total total_ps [expr {10.0 * $total}] \
        resistive_pct $resistive resistive_ps [expr {10.0 * $resistive}] \
        receiver_pct [expr {$total - $resistive}] receiver_ps [expr {10.0 * ($total - $resistive)}] finding $finding]
}

# ==============================================================================
# Errors
# ==============================================================================

test judge-errors-1 {the split errors of a point worked by hand add up to the total in ps} -body {
    set errors [ab::judge errors [Figures 1.000 1.010 1.030 0.990 1.050]]
    # receiver 10 ps of 1000, pi 20 of 1010, Ceff -40 of 1030, table 60 of 990,
    # resistive -20 of 1010, total 50 of 1000: 10 + 20 - 40 + 60 = 50
    set result {}
    foreach name {receiver pi ceff table resistive total} {
        lappend result [dict get $errors $name ps] [dict get $errors $name pct]
    }
    set result
} -match near -result [list 10.0 1.0 20.0 [expr {2000.0 / 1010.0}] -40.0 [expr {-4000.0 / 1030.0}] \
    60.0 [expr {6000.0 / 990.0}] -20.0 [expr {-2000.0 / 1010.0}] 50.0 5.0]

test judge-errors-2 {the parts add up to the total and the resistive error is the pi and Ceff errors} -body {
    set errors [ab::judge errors [Figures 0.731 0.744 0.702 0.769 0.815]]
    set sum 0.0
    foreach name {receiver pi ceff table} {
        set sum [expr {$sum + [dict get $errors $name ps]}]
    }
    list [expr {abs($sum - [dict get $errors total ps]) < 1e-9}] \
        [expr {abs([dict get $errors pi ps] + [dict get $errors ceff ps] - [dict get $errors resistive ps]) < 1e-9}]
} -result {1 1}

test judge-errors-3 {a point without one of its figures fails in one line} -body {
    Refused {ab::judge errors [dict remove [Figures 1.0 1.0 1.0 1.0 1.0] d_lump]}
} -match glob -result {1 ABCEFF 1 {the point has no figure d_lump *}}

test judge-errors-4 {a reference figure of zero fails} -body {
    catch {ab::judge errors [Figures 0.0 1.0 1.0 1.0 1.0]} message
    set message
} -result {a reference figure of zero cannot give a relative error}

# ==============================================================================
# Findings
# ==============================================================================

test judge-finding-1 {5% of the reference: at the bound no finding, just past it a finding} -body {
    # reference 1 ns: the bound is 50 ps
    list [ab::judge finding [Judged 0.0 1.0 50.0 1.0]] [ab::judge finding [Judged 0.0 1.0 50.1 1.0]] \
        [ab::judge finding [Judged 0.0 1.0 -50.1 1.0]]
} -result {0 1 1}

test judge-finding-2 {2 ps where 5% is less: at the bound no finding, just past it a finding} -body {
    # reference 0.02 ns: 5% is 1 ps, so the bound is 2 ps
    list [ab::judge finding [Judged 2.0 0.02 0.0 0.02]] [ab::judge finding [Judged 2.01 0.02 0.0 0.02]] \
        [ab::judge finding [Judged -2.01 0.02 0.0 0.02]]
} -result {0 1 1}

test judge-finding-3 {either judged error out of bound makes a finding, in both orders} -body {
    list [ab::judge finding [Judged 60.0 1.0 10.0 1.0]] [ab::judge finding [Judged 10.0 1.0 60.0 1.0]] \
        [ab::judge finding [Judged 10.0 1.0 10.0 1.0]]
} -result {1 1 0}

test judge-finding-4 {a point of the figures in ns: 49 ps of 1 ns total is no finding, 50.1 ps is one} -body {
    # 1.050 - 1.000 is 50.00000000000004 ps in doubles, so a figure exactly at
    # the bound may fall on either side of it; judge-finding-1 holds the bound
    list [ab::judge finding [ab::judge errors [Figures 1.000 1.010 1.030 0.990 1.049]]] \
        [ab::judge finding [ab::judge errors [Figures 1.000 1.010 1.030 0.990 1.0501]]]
} -result {0 1}

# ==============================================================================
# Prediction
# ==============================================================================

test judge-predict-1 {a single-state entry: the replay takes the prediction's Ceff} -body {
    set tables [dict create delay $delay transition [Flat 0.3]]
    set predicted [ab::judge predict [Point {B 1} {B 1}] own $tables $header]
    list [dict get $predicted ceff] [dict get $predicted ceff_lump] [dict get $predicted paired]
} -match near -result [list [ab::ceff step $pi 0.3 fall $header] [ab::ceff step $pi 0.3 fall $header] 0]

test judge-predict-2 {a two-state own entry: the replay iterates on the delay state's own transition} -body {
    set tables [dict create delay $delay transition [Flat 0.3]]
    set predicted [ab::judge predict [Point {B 1} {B 0}] own $tables $header [Flat 0.5]]
    list [dict get $predicted ceff] [dict get $predicted ceff_lump] [dict get $predicted paired] \
        [dict get $predicted s_pred]
} -match near -result [list [ab::ceff step $pi 0.3 fall $header] [ab::ceff step $pi 0.5 fall $header] 1 0.3]

test judge-predict-3 {the kit tables have no states: a kit prediction is never paired} -body {
    set tables [dict create delay $delay transition [Flat 0.3]]
    set predicted [ab::judge predict [Point {B 1} {B 0}] kit $tables $header [Flat 0.5]]
    list [dict get $predicted ceff_lump] [dict get $predicted paired]
} -match near -result [list [ab::ceff step $pi 0.3 fall $header] 0]

test judge-predict-4 {a two-state own entry without its paired table fails in one line} -body {
    Refused {ab::judge predict [Point {B 1} {B 0}] own [dict create delay $delay transition [Flat 0.3]] $header}
} -match glob -result {1 ABCEFF 1 {*the entry takes its transition from another state and no paired table is given}}

test judge-predict-5 {an unknown table source fails in one line} -body {
    Refused {ab::judge predict [Point {B 1} {B 1}] nokit [dict create delay $delay transition [Flat 0.3]] $header}
} -result {1 ABCEFF 1 {unknown table source 'nokit' (accepted: own, kit)}}

test judge-predict-6 {design review R14: the sources share pi and point; Ceff differs only through the transition table} -body {
    set point [Point {B 1} {B 1}]
    set own [ab::judge predict $point own [dict create delay $delay transition [Flat 0.3]] $header]
    set kit [ab::judge predict $point kit [dict create delay $delay transition [Flat 0.6]] $header]
    set same [ab::judge predict $point kit [dict create delay $delay transition [Flat 0.3]] $header]
    list [dict get $own ceff] [dict get $kit ceff] [expr {[dict get $same ceff] == [dict get $own ceff]}]
} -match near -result [list [ab::ceff step $pi 0.3 fall $header] [ab::ceff step $pi 0.6 fall $header] 1]

# ==============================================================================
# CSV
# ==============================================================================

test judge-csv-1 {a written row reads back with its figures, errors and finding} -setup {
    set folder [Scratch judge-csv-1]
} -body {
    set rows [list [Row [Point {B 1} {B 1}] own [Figures 1.000 1.010 1.030 0.990 1.049]] \
        [Row [Point {B 1} {B 1}] kit [Figures 1.000 1.010 1.030 0.990 1.0501]]]
    Spit $folder/verdict.csv [ab::judge csv $rows {"written by judge.test"}]
    set read [ab::judge read $folder/verdict.csv]
    set first [lindex $read 0]
    list [llength $read] [dict get $first cell] [dict get $first arc] [dict get $first state] \
        [dict get $first source] [dict get $first total_ps] [dict get $first table_pct] \
        [dict get $first finding] [dict get [lindex $read 1] source] [dict get [lindex $read 1] finding]
} -cleanup {
    file delete -force $folder
} -match near -result {2 nand2_1 A->Y B=1 own 49.0 5.96 0 kit 1}

test judge-csv-2 {the header names the figures of the issue's list and the path ratio of design review R4} -body {
    set missing {}
    foreach column {net cell arc edge corner slew_ns source rho path_ratio class ceff_ff steps d_real_ns s_real_ns
            d_tree_ns s_tree_ns d_pi_ns s_pi_ns d_lump_ns s_lump_ns d_pred_ns s_pred_ns
            receiver_pct receiver_ps pi_pct pi_ps ceff_pct ceff_ps table_pct table_ps
            resistive_pct resistive_ps total_pct total_ps} {
        if {$column ni [ab::judge columns]} {
            lappend missing $column
        }
    }
    set missing
} -result {}

set written {}
proc Written {name edit} {
    set folder [Scratch $name]
    lappend ::written $folder
    set text [ab::judge csv [list [Row [Point {B 1} {B 1}] own [Figures 1.000 1.010 1.030 0.990 1.049]]] {}]
    Spit $folder/verdict.csv [apply [list text $edit] $text]
    return $folder/verdict.csv
}

test judge-read-1 {a row of too few fields fails with its line} -body {
    set path [Written judge-read-1 {regsub {,[^,]*\n$} $text \n}]
    Refused {ab::judge read $path}
} -match glob -result {1 ABCEFF 1 {*/verdict.csv:2: 44 fields, expected 45}}

test judge-read-2 {a figure that is not a number fails with its line and column} -body {
    set path [Written judge-read-2 {regsub {,49\.000,} $text {,4g.000,}}]
    Refused {ab::judge read $path}
} -match glob -result {1 ABCEFF 1 {*/verdict.csv:2: total_ps '4g.000' is not a number}}

test judge-read-3 {an unknown table source fails with its line} -body {
    set path [Written judge-read-3 {regsub {,own,} $text {,nokit,}}]
    Refused {ab::judge read $path}
} -match glob -result {1 ABCEFF 1 {*/verdict.csv:2: unknown table source 'nokit' (accepted: own, kit)}}

test judge-read-4 {a missing file fails in one line} -body {
    Refused {ab::judge read /nonexistent/verdict.csv}
} -match glob -result {1 ABCEFF 1 {/nonexistent/verdict.csv: no verdict file *}}

test judge-read-5 {a changed header fails} -body {
    set path [Written judge-read-5 {regsub {d_lump_ns} $text {d_lumped_ns}}]
    Refused {ab::judge read $path}
} -match glob -result {1 ABCEFF 1 {*/verdict.csv:1: the header must be *}}

test judge-read-6 {a file of comments only has no header and fails} -body {
    set path [Written judge-read-6 {return "# nothing\n"}]
    Refused {ab::judge read $path}
} -match glob -result {1 ABCEFF 1 {*/verdict.csv: no header row}}

test judge-read-7 {a finding that is neither 0 nor 1 fails} -body {
    set path [Written judge-read-7 {regsub {,0\n$} $text ",yes\n"}]
    Refused {ab::judge read $path}
} -match glob -result {1 ABCEFF 1 {*/verdict.csv:2: finding 'yes' is not 0 or 1}}

# ==============================================================================
# Summary
# ==============================================================================

test judge-summary-1 {the worst is the largest in magnitude with its sign, in both orders} -body {
    set one [ab::judge summary [list [Read nand2_1 moderate own -7.0 1.0 1] [Read nand2_1 moderate own 3.0 -4.0 0]]]
    set two [ab::judge summary [list [Read nand2_1 moderate own 3.0 -4.0 0] [Read nand2_1 moderate own -7.0 1.0 1]]]
    lmap line [list {*}$one {*}$two] {
        list [dict get $line total worst_pct] [dict get $line resistive worst_pct] [dict get $line points] \
            [dict get $line findings]
    }
} -result {{-7.0 -4.0 2 1} {-7.0 -4.0 2 1}}

test judge-summary-2 {the median is signed and each cell, class and source is its own group} -body {
    set rows [list [Read nand2_1 moderate own -7.0 1.0 1] [Read nand2_1 moderate own -1.0 -2.0 0] \
        [Read nand2_1 moderate own 4.0 -4.0 0] [Read nand2_1 shielded own 9.0 9.0 1] \
        [Read nand2_1 moderate kit 2.0 2.0 0]]
    lmap line [ab::judge summary $rows] {
        list [dict get $line class] [dict get $line source] [dict get $line points] \
            [dict get $line total median_pct] [dict get $line resistive median_ps]
    }
} -match near -result {{moderate own 3 -1.0 -20.0} {shielded own 1 9.0 90.0} {moderate kit 1 2.0 20.0}}

test judge-summary-3 {the receiver error has its own median and worst, never folded into the resistive one} -body {
    set line [lindex [ab::judge summary [list [Read nand2_1 moderate own -7.0 1.0 1] [Read nand2_1 moderate own 3.0 -4.0 0] \
        [Read nand2_1 moderate own 4.0 4.0 0]]] 0]
    list [dict get $line receiver median_pct] [dict get $line receiver worst_pct] [dict get $line resistive worst_pct]
} -match near -result {0.0 -8.0 -4.0}

test judge-markdown-1 {the table runs by class order and own before kit, whatever the order of the rows} -body {
    set rows [list [Read nand2_1 shielded kit 9.0 9.0 1] [Read nand2_1 moderate kit 2.0 2.0 0] \
        [Read nand2_1 shielded own 1.0 -1.0 0] [Read nand2_1 moderate own -7.0 1.0 1]]
    lrange [split [ab::judge markdown [ab::judge summary $rows]] \n] 2 end
} -result [list \
    "| tt | nand2_1 | moderate | own | 1 | 1 | -7.00 | -7.00 | -70.00 | 1.00 | 1.00 | 10.00 |" \
    "| tt | nand2_1 | moderate | kit | 1 | 0 | 2.00 | 2.00 | 20.00 | 2.00 | 2.00 | 20.00 |" \
    "| tt | nand2_1 | shielded | own | 1 | 0 | 1.00 | 1.00 | 10.00 | -1.00 | -1.00 | -10.00 |" \
    "| tt | nand2_1 | shielded | kit | 1 | 1 | 9.00 | 9.00 | 90.00 | 9.00 | 9.00 | 90.00 |"]

test judge-markdown-2 {an unknown class fails} -body {
    ab::judge markdown [ab::judge summary [list [Read nand2_1 lumpy own 1.0 1.0 0]]]
} -returnCodes error -match glob -result {verdict summary: unknown class 'lumpy' (accepted: near-lumped, *)}

foreach folder $written {
    file delete -force $folder
}
cleanupTests
