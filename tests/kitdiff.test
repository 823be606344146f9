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

proc FakeKit {name {rise {"1.0, 2.0", "3.0, 5.0"}}} {
    set lines [list "library (fake) \{" \
        "    cell (\"sky130_fd_sc_hd__inv_1\") \{" \
        "        pin (\"A\") \{ direction : \"input\"; \}" \
        "        pin (\"Y\") \{ direction : \"output\"; function : \"!A\";" \
        "          timing () \{ related_pin : \"A\"; timing_sense : \"negative_unate\";" \
        [KitTable cell_rise $rise] \
        [KitTable cell_fall {"1.0, 2.0", "3.0, 5.0"}] \
        [KitTable rise_transition {"1.0, 2.0", "3.0, 5.0"}] \
        [KitTable fall_transition {"1.0, 2.0", "3.0, 5.0"}] \
        "          \}" "        \}" "    \}" "\}"]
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

test kitdiff-entries-5 {a kit value that is not positive fails} -body {
    ab::kitdiff entries [FakeKit zero {"0.0, 2.0", "3.0, 5.0"}] [OwnCell $own]
} -returnCodes error -match glob -result {*kit value 0.0 at slew 0.1, load 0.01 is not positive}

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

test kitdiff-judge-1 {a cell at 25.0% is written, one just above is left out} -body {
    Written [ab::kitdiff judge {a {10.0 25.0 30.0} b {10.0 25.0001 30.0}}]
} -result {a 1 25.0000 b 0 25.0001}

test kitdiff-judge-2 {two cells above the bound are left out in both orders} -body {
    list [Written [ab::kitdiff judge {low {5 7 9} high {20 27 40} higher {30 32 34}}]] \
        [Written [ab::kitdiff judge {higher {30 32 34} high {20 27 40} low {5 7 9}}]]
} -result {{low 1 7.0000 high 0 27.0000 higher 0 32.0000} {higher 0 32.0000 high 0 27.0000 low 1 7.0000}}

test kitdiff-judge-3 {a median of an even count averages the middle two} -body {
    Written [ab::kitdiff judge {a {20 24 26 40}}]
} -result {a 1 25.0000}

test kitdiff-judge-4 {a cell with no entry fails} -body {
    ab::kitdiff judge {a {}}
} -returnCodes error -result {a has no table entry to compare with the kit}

test kitdiff-judge-5 {written cells pooling above the bound fail with the figures} -body {
    ab::kitdiff::Corner 26.5 {a {median 24.0 written 1} b {median 30.0 written 0}}
} -returnCodes error -result {the cells within the 25% bound pool to a kit median of 26.500% (a 24.000%), so the per-cell median is in error}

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

file delete -force $scratch
cleanupTests
