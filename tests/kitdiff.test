# ------------------------------------------------------------------------------
# kitdiff.test    own tables against the kit, and the kit median of a file
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*

source [file join [file dirname [file normalize [info script]]] common.tcl]
set here [file dirname [file normalize [info script]]]
set scratch [Scratch kitdiff]

# ==============================================================================
# A hand-built kit
# ==============================================================================
# One inverter with a 2 by 2 kit table whose corners all differ. The own
# table adds slew 0.3, where the kit is interpolated to 2.0 at load 0.01 and
# 3.5 at load 0.05.

proc KitTable {kind values} {
    return "            $kind (\"t\") \{ index_1 (\"0.1, 0.5\"); index_2 (\"0.01, 0.05\"); values ($values); \}"
}

proc FakeKit {name {rise {"1.0, 2.0", "3.0, 5.0"}} {kinds {cell_fall rise_transition fall_transition}}} {
    set lines [list "library (fake) \{" \
        "    cell (\"sky130_fd_sc_hd__inv_1\") \{" \
        "        pin (\"A\") \{ direction : \"input\"; \}" \
        "        pin (\"Y\") \{ direction : \"output\"; function : \"!A\";" \
        "          timing () \{ related_pin : \"A\"; timing_sense : \"negative_unate\";" \
        [KitTable cell_rise $rise]]
    foreach kind $kinds {
        lappend lines [KitTable $kind {"1.0, 2.0", "3.0, 5.0"}]
    }
    lappend lines "          \}" "        \}" "    \}" "\}"
    set path [file join $::scratch $name.lib]
    Spit $path [join $lines \n]
    return [dict create lib $path]
}

proc OwnCell {values {sense negative_unate}} {
    set table [dict create index_1 {0.1 0.3 0.5} index_2 {0.01 0.05} values $values]
    set timing [dict create related_pin A timing_sense $sense timing_type combinational \
        tables [dict create cell_rise $table]]
    return [dict create name sky130_fd_sc_hd__inv_1 \
        pins [list {name A direction input} [dict create name Y direction output timing [list $timing]]]]
}

# kit 1 2 / 2 3.5 / 3 5, own 26% and 24% off on the refined row
set own {{1.0 2.0} {2.52 2.66} {3.0 5.0}}

test kitdiff-entries-1 {errors at kit and refined points, the kit interpolated by hand} -body {
    lmap entry [ab::kitdiff entries [FakeKit plain] [OwnCell $own]] {
        list [dict get $entry index] [dict get $entry kit] [format %.4f [dict get $entry error]]
    }
} -match near -result {{{0 0} 1.0 0.0000} {{0 1} 2.0 0.0000} {{1 0} 2.0 26.0000}
    {{1 1} 3.5 24.0000} {{2 0} 3.0 0.0000} {{2 1} 5.0 0.0000}}

test kitdiff-entries-2 {the error is taken against the kit, own above or below} -body {
    set entries [ab::kitdiff entries [FakeKit plain] [OwnCell {{1.25 1.5} {2.0 3.5} {3.0 5.0}}]]
    lmap entry [lrange $entries 0 1] {format %.4f [dict get $entry error]}
} -result {25.0000 25.0000}

test kitdiff-entries-3 {a garbled kit table fails} -body {
    ab::kitdiff entries [FakeKit garbled {"1.0, x2.0", "3.0, 5.0"}] [OwnCell $own]
} -returnCodes error -match glob -result {*'x2.0' is not a number*}

test kitdiff-entries-4 {a kit without the arc's sense fails with cell and arc} -body {
    ab::kitdiff entries [FakeKit plain] [OwnCell $own positive_unate]
} -returnCodes error -result {sky130_fd_sc_hd__inv_1: the kit has no positive_unate tables of Y from A}

test kitdiff-entries-5 {a kit value of zero fails} -body {
    ab::kitdiff entries [FakeKit zero {"0.0, 2.0", "3.0, 5.0"}] [OwnCell $own]
} -returnCodes error -result {sky130_fd_sc_hd__inv_1 A-Y cell_rise: kit value 0.0 at slew 0.1, load 0.01 is zero, so it has no relative error}

test kitdiff-entries-6 {a negative kit delay is judged by its magnitude} -body {
    set entries [ab::kitdiff entries [FakeKit negative {"-0.8, 2.0", "3.0, 5.0"}] \
        [OwnCell {{-0.6 2.0} {1.0 1.0} {3.0 5.0}}]]
    format %.4f [dict get [lindex $entries 0] error]
} -result 25.0000

# ==============================================================================
# Judgement of each file
# ==============================================================================

proc Written {verdicts} {
    set result {}
    dict for {cell verdict} $verdicts {
        lappend result $cell [dict get $verdict written] [format %.4f [dict get $verdict median]]
    }
    return $result
}

test kitdiff-judge-1 {a cell at exactly 10.0% is written, one at 10.01% left out} -body {
    Written [ab::kitdiff judge {a {5.0 10.0 30.0} b {5.0 10.01 30.0}}]
} -result {a 1 10.0000 b 0 10.0100}

test kitdiff-judge-2 {two cells above the bound are left out in both orders} -body {
    list [Written [ab::kitdiff judge {low {5 7 9} high {8 12 40} higher {30 32 34}}]] \
        [Written [ab::kitdiff judge {higher {30 32 34} high {8 12 40} low {5 7 9}}]]
} -result {{low 1 7.0000 high 0 12.0000 higher 0 32.0000} {higher 0 32.0000 high 0 12.0000 low 1 7.0000}}

test kitdiff-judge-3 {a median of an even count averages the middle two} -body {
    Written [ab::kitdiff judge {a {2 8 12 40}}]
} -result {a 1 10.0000}

test kitdiff-judge-4 {a cell with no entry fails} -body {
    ab::kitdiff judge {a {}}
} -returnCodes error -result {a has no table entry to compare with the kit}

test kitdiff-judge-5 {written cells pooling above the bound fail with the figures} -body {
    ab::kitdiff::Corner 10.5 {a {median 9.0 written 1} b {median 30.0 written 0}}
} -returnCodes error -result {the cells within the 10% bound pool to a kit median of 10.500% (a 9.000%), so the per-cell median is in error}

test kitdiff-judge-6 {the bound is that of the extracted netlists} -body {
    list [ab::kitdiff bound] [ab::kit kind]
} -result {10.0 extracted}

test kitdiff-near-1 {a median within half a point of the bound is flagged on either side} -body {
    lmap median {9.49 9.5 10.0 10.5 10.51} {ab::kitdiff near $median}
} -result {0 1 1 1 0}

# ==============================================================================
# The kit grid
# ==============================================================================
# On the kit grid the own table of OwnCell is read at slews 0.1 and 0.5 only;
# its refined row at 0.3 is left out. Own 1.26 against kit 1.0 is 26% off
# (above), own 3.8 against kit 5.0 is 24% off (below).

set onGrid {{1.26 2.0} {9.0 9.0} {3.0 3.8}}

proc Row {entry} {
    list [dict get $entry index] [dict get $entry slew] [dict get $entry load] \
        [dict get $entry own] [dict get $entry kit] [format %.4f [dict get $entry error]]
}

test kitdiff-grid-1 {the kit grid leaves the refined row out and reads no value between points} -body {
    lmap entry [ab::kitdiff grid [FakeKit plain] [OwnCell $onGrid]] {Row $entry}
} -result {{{0 0} 0.1 0.01 1.26 1.0 26.0000} {{0 1} 0.1 0.05 2.0 2.0 0.0000}\
    {{1 0} 0.5 0.01 3.0 3.0 0.0000} {{1 1} 0.5 0.05 3.8 5.0 24.0000}}

test kitdiff-grid-2 {every row names cell, arc, sense and table} -body {
    set entry [lindex [ab::kitdiff grid [FakeKit plain] [OwnCell $onGrid]] 0]
    lmap key {cell arc sense table} {dict get $entry $key}
} -result {sky130_fd_sc_hd__inv_1 A-Y negative_unate cell_rise}

test kitdiff-grid-3 {an own table without a kit slew fails} -body {
    set cell [OwnCell $onGrid]
    set table [dict create index_1 {0.1 0.3} index_2 {0.01 0.05} values {{1 2} {3 4}}]
    dict set cell pins [list {name A direction input} [dict create name Y timing [list \
        [dict create related_pin A timing_sense negative_unate tables [dict create cell_rise $table]]]]]
    ab::kitdiff grid [FakeKit plain] $cell
} -returnCodes error -result {sky130_fd_sc_hd__inv_1 A-Y cell_rise: the own table has no input slew 0.5 of the kit grid}

test kitdiff-grid-4 {a kit file with a missing table fails with its cell and arc} -body {
    ab::kitdiff grid [FakeKit missing {"1.0, 2.0", "3.0, 5.0"} {cell_fall rise_transition}] [OwnCell $onGrid]
} -returnCodes error -match glob -result {*sky130_fd_sc_hd__inv_1 pin Y arc from A has no fall_transition table}

test kitdiff-grid-5 {a garbled own entry fails} -body {
    ab::kitdiff grid [FakeKit plain] [OwnCell {{1.26 x} {9.0 9.0} {3.0 3.8}}]
} -returnCodes error -result {sky130_fd_sc_hd__inv_1 A-Y cell_rise: entry 0 1 is not a number (own 'x', kit '2.0')}

test kitdiff-grid-6 {a kit value of zero on the kit grid fails} -body {
    ab::kitdiff grid [FakeKit zero {"0.0, 2.0", "3.0, 5.0"}] [OwnCell $onGrid]
} -returnCodes error -result {sky130_fd_sc_hd__inv_1 A-Y cell_rise: kit value 0.0 at slew 0.1, load 0.01 is zero, so it has no relative error}

# ==============================================================================
# Findings and medians
# ==============================================================================

proc Entry {name error {table cell_rise}} {
    dict create cell $name arc A-Y sense negative_unate table $table error $error
}

test kitdiff-findings-1 {26% and 24% off are both findings, 0% is none} -body {
    lmap entry [ab::kitdiff findings [ab::kitdiff grid [FakeKit plain] [OwnCell $onGrid]]] {Row $entry}
} -result {{{0 0} 0.1 0.01 1.26 1.0 26.0000} {{1 1} 0.5 0.05 3.8 5.0 24.0000}}

test kitdiff-findings-2 {10.0% is no finding, just above it is} -body {
    lmap entry [ab::kitdiff findings [list [Entry a 10.0] [Entry b 10.0001]]] {dict get $entry cell}
} -result b

test kitdiff-findings-3 {findings come largest first whatever the order given} -body {
    set rows [list [Entry a 30.0] [Entry b 60.0] [Entry c 9.0] [Entry d 45.0]]
    list [lmap entry [ab::kitdiff findings $rows] {dict get $entry cell}] \
        [lmap entry [ab::kitdiff findings [lreverse $rows]] {dict get $entry cell}]
} -result {{b d a} {b d a}}

test kitdiff-medians-1 {median, worst and count beyond the bound, rows in both orders} -body {
    set rows [list [Entry x 10.0] [Entry x 40.0 cell_fall] [Entry x 20.0] [Entry x 26.0]]
    lmap order [list $rows [lreverse $rows]] {
        set figures [dict get [ab::kitdiff medians $order] x]
        list [dict get $figures entries] [dict get $figures median] \
            [dict get $figures worst table] [dict get $figures beyond]
    }
} -result {{4 23.0 cell_fall 3} {4 23.0 cell_fall 3}}

test kitdiff-medians-2 {cells are kept apart} -body {
    set figures [ab::kitdiff medians [list [Entry x 10.0] [Entry y 30.0] [Entry x 12.0]]]
    list [dict get $figures x median] [dict get $figures y median] [dict get $figures y beyond]
} -result {11.0 30.0 1}

# ==============================================================================
# The cell form of an outcome
# ==============================================================================

test kitdiff-cell-1 {an outcome's tables give every group, a missed one too} -body {
    set delay [dict create index_1 {0.1 0.5} index_2 {0.01 0.05} values {{1 2} {3 4}}]
    set slew [dict create index_1 {0.1 0.5} index_2 {0.01 0.05} values {{5 6} {7 8}}]
    set tables [dict create]
    foreach sense {negative_unate positive_unate} {
        foreach edge {rise fall} {
            set arc [dict create output Y related_pin S timing_sense $sense]
            dict set tables Y/S/$sense/$edge [dict create arc $arc edge $edge \
                tables [dict create delay $delay transition $slew]]
        }
    }
    set cell [ab::kitdiff cell [dict create name sky130_fd_sc_hd__mux2i_4 cell "" tables $tables]]
    set pin [lindex [dict get $cell pins] 0]
    list [dict get $cell name] [dict get $pin name] \
        [lmap timing [dict get $pin timing] {list [dict get $timing timing_sense] [lsort [dict keys [dict get $timing tables]]]}] \
        [dict get [lindex [dict get $pin timing] 0] tables fall_transition values]
} -result {sky130_fd_sc_hd__mux2i_4 Y {{negative_unate {cell_fall cell_rise fall_transition rise_transition}} {positive_unate {cell_fall cell_rise fall_transition rise_transition}}} {{5 6} {7 8}}}

# ==============================================================================
# Second computation
# ==============================================================================
# The median of clkbuf_8 at tt from signoff's reference rows of the same
# file, kept in tests/fixtures/kitdiff.

test kitdiff-signoff-1 {the median of a file equals the one from signoff's reference rows} -body {
    set folder [file join $here fixtures kitdiff]
    set cell [ab::kitdiff read [file join $folder sky130_fd_sc_hd__clkbuf_8.lib]]
    set errors [ab::kitdiff errors [ab::kit open -corner tt] $cell]
    set rows [lrange [split [string trim [Slurp [file join $folder reference.tt.clkbuf_8.csv]]] \n] 1 end]
    set reference [lmap row $rows {
        lassign [split $row ,] name arc type table index ownValue kitValue
        expr {100.0 * abs($ownValue - $kitValue) / $kitValue}
    }]
    set ours [ab::report median $errors]
    set theirs [ab::report median $reference]
    list [llength $errors] [llength $reference] [expr {abs($ours - $theirs) < 0.001}] [format %.2f $ours]
} -result {358 358 1 18.62}

test kitdiff-signoff-2 {the median on the kit grid equals the one of signoff's rows at kit points} -body {
    set folder [file join $here fixtures kitdiff]
    set kit [ab::kit open -corner tt]
    set cell [ab::kitdiff read [file join $folder sky130_fd_sc_hd__clkbuf_8.lib]]
    set ours [ab::kitdiff grid $kit $cell]
    # the own axes of each table, and the kit axes, by table name
    set axes [dict create]
    foreach timing [dict get [lindex [dict get $cell pins] 1] timing] {
        dict for {kind table} [dict get $timing tables] {
            dict set axes $kind [list [dict get $table index_1] [dict get $table index_2]]
        }
    }
    set kitAxes [dict create]
    foreach entry [ab::kit tables $kit sky130_fd_sc_hd__clkbuf_8] {
        dict for {kind table} [dict get $entry tables] {
            dict set kitAxes $kind [list [dict get $table index_1] [dict get $table index_2]]
        }
    }
    set rows [lrange [split [string trim [Slurp [file join $folder reference.tt.clkbuf_8.csv]]] \n] 1 end]
    set theirs {}
    foreach row $rows {
        lassign [split $row ,] name arc type table index ownValue kitValue
        lassign $index i j
        lassign [dict get $axes $table] own1 own2
        lassign [dict get $kitAxes $table] kit1 kit2
        if {[lindex $own1 $i] in $kit1 && [lindex $own2 $j] in $kit2} {
            lappend theirs [expr {100.0 * abs($ownValue - $kitValue) / $kitValue}]
        }
    }
    set median [dict get [ab::kitdiff medians $ours] sky130_fd_sc_hd__clkbuf_8 median]
    list [llength $ours] [llength $theirs] [expr {abs($median - [ab::report median $theirs]) < 0.001}]
} -result {196 196 1}

# ==============================================================================
# The report
# ==============================================================================
# Three outcomes of the fake inverter at one corner: one written, one left
# out by its kit median, one whose arc missed the arc bound.

proc Outcome {name values written} {
    set table [dict create index_1 {0.1 0.3 0.5} index_2 {0.01 0.05} values $values]
    set tables [dict create]
    foreach edge {rise fall} {
        set worst [dict create ratio [expr {$edge eq "rise" ? 0.5 : 0.25}] percent 2.5 absolute 0.001 kind delay]
        dict set tables Y/A/neg/$edge [dict create arc {output Y related_pin A timing_sense negative_unate} \
            edge $edge tables [dict create delay $table transition $table] worst $worst]
    }
    set misses [expr {$written eq "missed" ? [list {arc Y/A/negative_unate edge rise worst {percent 7.25}}] : {}}]
    return [dict create name $name cell [expr {$written eq "missed" ? "" : [list name $name]}] \
        misses $misses tables $tables]
}

test kitdiff-report-1 {written, left out by its median and left out by a missed arc} -body {
    set kit [dict merge [FakeKit plain] {corner tt}]
    set cases [list \
        [Outcome sky130_fd_sc_hd__inv_1 $onGrid yes] {median 3.0 written 1} \
        [Outcome sky130_fd_sc_hd__inv_1 {{2.0 4.0} {0 0} {6.0 10.0}} no] {median 40.0 written 0} \
        [Outcome sky130_fd_sc_hd__inv_1 $onGrid missed] {}]
    set result {}
    foreach {outcome verdict} $cases {
        set specs [list [list $kit inv_1]]
        set rows [ab::kitreport rows $specs [list $outcome]]
        set cell [lindex [ab::kitreport cells $specs [list $outcome] \
            [dict create tt [dict create sky130_fd_sc_hd__inv_1 $verdict]] $rows] 0]
        lappend result [list [llength $rows] [dict get $cell status] [dict get $cell median] \
            [dict get $cell own_median] [dict get $cell beyond]]
    }
    set result
} -result {{16 written 12.000000000000002 25.0 8} {16 {left out: kit median 40.0% above 10%} 100.0 100.0 16} {16 {left out: missed the arc bound between grid points (Y/A/negative_unate rise 7.2%)} 12.000000000000002 25.0 8}}

test kitdiff-report-2 {CSV and Markdown of one table's findings} -body {
    set kit [dict merge [FakeKit plain] {corner tt}]
    set rows [ab::kitreport rows [list [list $kit a]] [list [Outcome sky130_fd_sc_hd__inv_1 $onGrid yes]]]
    set cells [ab::kitreport cells [list [list $kit a]] [list [Outcome sky130_fd_sc_hd__inv_1 $onGrid yes]] \
        {tt {sky130_fd_sc_hd__inv_1 {median 3.0 written 1}}} $rows]
    set csv [split [ab::kitreport csv $rows] \n]
    set text [ab::kitreport markdown $cells [ab::kitreport tables $rows] \
        [llength [ab::kitdiff findings $rows]] {time 1ns capacitance 1pf}]
    list [lindex $csv 0] [lindex $csv 1] [lindex $csv end-1] [llength $csv] \
        [lsearch -inline -all [split $text \n] "| 26.0%*"] [lsearch -inline -all [split $text \n] "| inv_1 *"] \
        [lsearch -inline -all [split $text \n] "8 entries lie*"]
} -result {cell,corner,arc,sense,table,index,slew,load,own,kit,difference,error_pct,finding {sky130_fd_sc_hd__inv_1,tt,A-Y,negative_unate,cell_rise,0 0,0.1,0.01,1.26,1,0.26,26.0000,yes} {sky130_fd_sc_hd__inv_1,tt,A-Y,negative_unate,fall_transition,1 0,0.5,0.01,3,3,0,0.0000,no} 18 {{| 26.0% | inv_1 | tt | A-Y | negative | cell_rise | 2 of 4 | 0.1 | 0.01 | 1.2600 | 1.0000 | +0.2600 |} {| 26.0% | inv_1 | tt | A-Y | negative | rise_transition | 2 of 4 | 0.1 | 0.01 | 1.2600 | 1.0000 | +0.2600 |} {| 26.0% | inv_1 | tt | A-Y | negative | cell_fall | 2 of 4 | 0.1 | 0.01 | 1.2600 | 1.0000 | +0.2600 |} {| 26.0% | inv_1 | tt | A-Y | negative | fall_transition | 2 of 4 | 0.1 | 0.01 | 1.2600 | 1.0000 | +0.2600 |}} {{| inv_1 | tt | written | 16 | 12.0% | 25.0% | 26.0% | A-Y negative cell_rise at 0.1, 0.01 | 8 | 2.50% (0.0010 1ns, Y/A/neg/rise delay) |}} {{8 entries lie beyond 10%, in the 4 tables below, largest error first. Each row gives the table's count of findings and its worst entry. Slew is in 1ns, load in 1pf, own, kit and own - kit in 1ns.}}}

test kitdiff-report-3 {tables with findings come largest worst first in both orders} -body {
    set rows [list [Entry a 30.0] [Entry a 60.0 cell_fall] [Entry a 10.0 rise_transition] \
        [Entry a 45.0] [Entry b 26.0]]
    set rows [lmap row $rows {dict merge $row {corner tt}}]
    lmap order [list $rows [lreverse $rows]] {
        lmap table [ab::kitreport tables $order] {
            list [dict get $table cell] [dict get $table table] [dict get $table beyond] [dict get $table error]
        }
    }
} -result {{{a cell_fall 1 60.0} {a cell_rise 2 45.0} {b cell_rise 1 26.0}} {{a cell_fall 1 60.0} {a cell_rise 2 45.0} {b cell_rise 1 26.0}}}

test kitdiff-report-4 {the worst between grid points is the largest ratio in both orders} -body {
    set a [dict create worst {ratio 0.4 percent 2.0 absolute 0.002 kind delay}]
    set b [dict create worst {ratio 1.2 percent 6.0 absolute 0.001 kind transition}]
    lmap tables [list [dict create Y/A/rise $a Y/B/fall $b] [dict create Y/B/fall $b Y/A/rise $a]] {
        dict get [ab::kitreport::Between [dict create name x tables $tables]] where
    }
} -result {Y/B/fall Y/B/fall}

file delete -force $scratch
cleanupTests
