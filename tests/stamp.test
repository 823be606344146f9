# ------------------------------------------------------------------------------
# stamp.test    committed Liberty against the present tree
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*

source [file join [file dirname [file normalize [info script]]] common.tcl]
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

proc committed {} {
    global root
    set files {}
    foreach corner [ab::kit corners] {
        foreach path [lsort [glob -nocomplain -directory [file join $root liberty $corner] *.lib]] {
            lappend files $corner $path
        }
    }
    return $files
}

# ==============================================================================
# Every committed file
# ==============================================================================

test stamp-1 {every committed Liberty file carries the stamp of the tree} -body {
    set stale {}
    set count 0
    foreach {corner path} [committed] {
        set kit [ab::kit open -corner $corner]
        set cell [string map {sky130_fd_sc_hd__ ""} [file rootname [file tail $path]]]
        if {[catch {ab::kit stamped $kit $cell $path} message]} {
            lappend stale $message
        }
        incr count
    }
    list [expr {$count > 0}] $stale
} -result {1 {}}

# The states file is written for every cell and corner, left-out cells too,
# under the stamp of its Liberty.
test stamp-3 {every cell and corner has a states file that carries the stamp of the tree} -body {
    set problems {}
    set count 0
    foreach corner [ab::kit corners] {
        set kit [ab::kit open -corner $corner]
        foreach cell [ab::kit cells] {
            set path [file join $root liberty $corner [ab::kit full $cell].states.csv]
            if {![file exists $path]} {
                lappend problems "no [file join liberty $corner [file tail $path]]"
                continue
            }
            if {[catch {ab::kit stamped $kit $cell $path} message]} {
                lappend problems $message
            }
            if {[catch {ab::states read $path} message]} {
                lappend problems $message
            }
            incr count
        }
    }
    list $count $problems
} -result [list [expr {[llength [ab::kit corners]] * [llength [ab::kit cells]]}] {}]

test stamp-4 {a states file whose stamp line is gone fails} -setup {
    set path [file join [temporaryDirectory] states-[pid].csv]
    Spit $path "# Written by abceff lib -corner tt -cells nand3_1\noutput\n"
} -body {
    ab::kit stamped [ab::kit open -corner tt] nand3_1 $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*: no stamp in its first lines}

# ==============================================================================
# A changed template
# ==============================================================================
# The characteriser and its decks are copied, one template line is changed,
# and the stamp of the copy no longer matches the committed file.

test stamp-2 {a copy with one template changed fails the stamp} -setup {
    set copy [file join [temporaryDirectory] stamp-[pid]]
    file mkdir $copy
    file copy [file join $root lib] [file join $root decks] $copy
    set template [file join $copy decks arc.sp]
    set channel [open $template r]
    set text [read $channel]
    close $channel
    set channel [open $template w]
    puts -nonewline $channel [string map {"cross=1" "cross=2"} $text]
    close $channel
} -body {
    set kit [ab::kit open -corner tt]
    set path [file join $root liberty tt sky130_fd_sc_hd__nand3_1.lib]
    list [catch {ab::kit stamped $kit nand3_1 $path $copy} message] \
        [string match "*differs from the tree*" $message] \
        [catch {ab::kit stamped $kit nand3_1 $path $root}]
} -cleanup {
    file delete -force $copy
} -result {1 1 0}

# The tree bench of the playback feeds no table, so it is not stamped and an
# edit to it leaves every committed file standing.
test stamp-3 {a copy with the tree bench changed keeps the stamp} -setup {
    set copy [file join [temporaryDirectory] stamp-tree-[pid]]
    file mkdir $copy
    file copy [file join $root lib] [file join $root decks] $copy
    set template [file join $copy decks tree.sp]
    set channel [open $template a]
    puts $channel "* changed"
    close $channel
} -body {
    set kit [ab::kit open -corner tt]
    set path [file join $root liberty tt sky130_fd_sc_hd__nand3_1.lib]
    catch {ab::kit stamped $kit nand3_1 $path $copy}
} -cleanup {
    file delete -force $copy
} -result 0

cleanupTests
