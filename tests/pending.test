# ------------------------------------------------------------------------------
# pending.test    the list of unmet figures
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*

source [file join [file dirname [file normalize [info script]]] common.tcl]
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

proc pendingOf {text} {
    set path [makeFile $text pending-[pid]]
    try {
        return [ab::report pending $path]
    } finally {
        removeFile pending-[pid]
    }
}

# ==============================================================================
# The committed list
# ==============================================================================

test pending-1 {the committed list parses and holds no accuracy gate} -body {
    set rows [ab::report pending [file join $root signoff pending]]
    expr {[llength $rows] > 0}
} -result 1

# ==============================================================================
# Rows that must fail
# ==============================================================================

test pending-2 {a row on the kit median fails} -body {
    pendingOf "own:cell:x/tt  not built\nabceff:reference:tt/plain  26% median\n"
} -returnCodes error -match glob -result {*accuracy gate*}

test pending-3 {a row on a delay against ngspice fails} -body {
    pendingOf "abceff:arcs:sky130_fd_sc_hd__nand3_1/tt/delay/A-Y/fall  6% off\n"
} -returnCodes error -match glob -result {*accuracy gate*}

test pending-4 {a row on the timed paths fails} -body {
    pendingOf "own:paths:tt  12% off\n"
} -returnCodes error -match glob -result {*accuracy gate*}

test pending-5 {a row without a reason fails} -body {
    pendingOf "own:cell:x/tt\n"
} -returnCodes error -match glob -result {*key and a reason*}

test pending-6 {a key without a check fails} -body {
    pendingOf "own  not built\n"
} -returnCodes error -match glob -result {*NAME:CHECK*}

test pending-7 {a missing list fails} -body {
    ab::report pending /nonexistent/pending
} -returnCodes error -match glob -result {no pending list*}

# ==============================================================================
# Rows that stand
# ==============================================================================

test pending-8 {a cell left out with its error and a project row stand} -body {
    pendingOf "abceff:liberty:sky130_fd_sc_hd__nand3_1/ss/present  misses by 6.1% between points\nown:fault:x  not built\n"
} -result {{abceff:liberty:sky130_fd_sc_hd__nand3_1/ss/present {misses by 6.1% between points}} {own:fault:x {not built}}}

cleanupTests
