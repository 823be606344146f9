# ------------------------------------------------------------------------------
# verdictdoc.test    findings, trust ratios and histograms of a verdict
# ------------------------------------------------------------------------------
# tests/fixtures/verdict holds the verdict of the CI sample, as its first two
# lines say.

package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

set here [file dirname [file normalize [info script]]]
set fixture [file join $here fixtures verdict]
set rows [concat [ab::judge read [file join $fixture tt verdict.csv]] [ab::judge read [file join $fixture ss verdict.csv]]]
set pending [ab::report pending [file join $ab::root signoff pending]]

proc Refused {script} {
    set code [catch {uplevel 1 $script} message options]
    return [list $code [lindex [dict get $options -errorcode] 0] [expr {[string first \n $message] < 0}] $message]
}

# ==============================================================================
# Histograms against the rows
# ==============================================================================

test verdictdoc-counts-1 {each histogram counts the verdict rows of its cell and class, empty classes as zero} -body {
    set histograms [dict get [ab::report verdict $rows] histograms]
    set groups [ab::verdict groups $rows {corner source cell class}]
    set misses {}
    set empty 0
    foreach histogram $histograms {
        set key [lmap field {corner source cell class} {dict get $histogram $field}]
        set expected [expr {[dict exists $groups $key] ? [llength [dict get $groups $key]] : 0}]
        if {[tcl::mathop::+ {*}[dict get $histogram counts]] != $expected} {
            lappend misses $key
        }
        incr empty [expr {$expected == 0}]
    }
    list $misses [expr {[llength $histograms] == 2 * 4 * [dict size [ab::verdict groups $rows {corner source cell}]]}] \
        [expr {$empty > 0}]
} -result {{} 1 1}

test verdictdoc-counts-2 {a histogram one count short fails with its group} -body {
    set histograms [ab::histogram count $rows]
    set first [lindex $histograms 0]
    dict set first counts [lreplace [dict get $first counts] 6 6 [expr {[lindex [dict get $first counts] 6] - 1}]]
    ab::verdictdoc check $rows [lreplace $histograms 0 0 $first]
} -returnCodes error -match glob -result {histogram of tt own nand3_1 near-lumped, total error: * counted and * points against * verdict rows}

test verdictdoc-counts-3 {a group of rows without its histograms fails} -body {
    set histograms [lmap h [ab::histogram count $rows] {if {[dict get $h cell] eq "xnor2_1"} continue; set h}]
    ab::verdictdoc check $rows $histograms
} -returnCodes error -match glob -result {no total and resistive histogram of * xnor2_1 * verdict rows)}

# ==============================================================================
# Findings
# ==============================================================================

proc Finding {cell size} {
    return [dict create cell $cell arc A->Y edge fall corner tt source own finding 1 \
        total_pct $size resistive_pct [expr {-$size / 2.0}]]
}

test verdictdoc-findings-1 {groups largest first, whatever the order of the rows} -body {
    set set1 [list [Finding nand2_1 6.0] [Finding inv_1 -30.0] [Finding nand2_1 12.0] \
        [dict replace [Finding buf_1 1.0] resistive_pct 20.0] [dict replace [Finding xnor2_1 99.0] finding 0]]
    set one [ab::verdictdoc findings $set1]
    set two [ab::verdictdoc findings [lreverse $set1]]
    list [lmap line $one {list [dict get $line cell] [dict get $line count] [dict get $line size]}] \
        [expr {[lmap line $one {dict get $line cell}] eq [lmap line $two {dict get $line cell}]}]
} -result {{{inv_1 1 30.0} {buf_1 1 20.0} {nand2_1 2 12.0}} 1}

test verdictdoc-findings-2 {the findings of the sample equal its finding rows} -body {
    set count [tcl::mathop::+ {*}[lmap line [ab::verdictdoc findings $rows] {dict get $line count}]]
    expr {$count == [llength [lmap row $rows {if {![dict get $row finding]} continue; set row}]]}
} -result 1

# ==============================================================================
# Left-out cell-corners
# ==============================================================================

test verdictdoc-leftout-1 {clkbuf_8 at ss has kit rows only and is named with its pending row} -body {
    set named [ab::verdictdoc leftout $rows [ab::verdict sample] $pending]
    list [dict keys $named] [dict keys [dict get $named clkbuf_8]] [lindex [dict get $named clkbuf_8 ss] 0]
} -result {clkbuf_8 ss abceff:liberty:sky130_fd_sc_hd__clkbuf_8/ss/present}

test verdictdoc-leftout-2 {a cell without any row at a corner fails in one line} -body {
    set less [lmap row $rows {if {[dict get $row cell] eq "fa_1" && [dict get $row corner] eq "ss"} continue; set row}]
    Refused {ab::verdictdoc leftout $less [ab::verdict sample] $pending}
} -result {1 ABCEFF 1 {verdict report: fa_1 has no verdict row at ss (a full abceff verdict run holds every cell at every corner)}}

test verdictdoc-leftout-3 {a cell without own rows and without its pending row fails in one line} -body {
    set fewer [lmap row $pending {if {[string match *clkbuf_8/ss* [lindex $row 0]]} continue; set row}]
    Refused {ab::verdictdoc leftout $rows [ab::verdict sample] $fewer}
} -result {1 ABCEFF 1 {clkbuf_8 is left out at ss, but signoff/pending has no row abceff:liberty:sky130_fd_sc_hd__clkbuf_8/ss/present}}

# ==============================================================================
# The document
# ==============================================================================

test verdictdoc-markdown-1 {sections, the run, the left-out row and a trust line} -body {
    set built [ab::report verdict $rows]
    set named [ab::verdictdoc leftout $rows [ab::verdict sample] $pending]
    set text [ab::verdictdoc markdown $built $named {{the points of tt were written by X}} {tt {own a.svg}}]
    list [regexp -all -line {^## \d\. } $text] [string match "*\nThe points of tt were written by X.\n*" $text] \
        [string match "*- clkbuf_8 at ss: `abceff:liberty:sky130_fd_sc_hd__clkbuf_8/ss/present`*" $text] \
        [string match "*!\\\[tt, own tables\\\](a.svg)*" $text] \
        [regexp -line {^\| tt \| nand3_1 \| A->Y \| (rise|fall) \| own \| \d+ \| \d+ \| } $text]
} -result {4 1 1 1 1}

cleanupTests
