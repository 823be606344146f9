# ------------------------------------------------------------------------------
# faults.test    deliberate test bugs apply to a clean tree
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*

source [file join [file dirname [file normalize [info script]]] common.tcl]
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

set patches [lsort [glob -nocomplain -directory [file join $here faults] *.patch]]

test faults-1 {every fault of the configuration has its patch} -body {
    set channel [open [file join $root signoff abceff.toml] r]
    set text [read $channel]
    close $channel
    set missing {}
    foreach {-> patch} [regexp -all -inline {patch\s*=\s*"([^"]+)"} $text] {
        if {![file exists [file join $root $patch]]} {
            lappend missing $patch
        }
    }
    list [expr {[llength $patches] > 0}] $missing
} -result {1 {}}

test faults-2 {every patch says in its first lines that it is a deliberate test bug} -body {
    set silent {}
    foreach patch $patches {
        set channel [open $patch r]
        set head [join [lrange [split [read $channel] \n] 0 2] \n]
        close $channel
        if {![string match -nocase "*deliberate test bug*" $head]} {
            lappend silent [file tail $patch]
        }
    }
    set silent
} -result {}

test faults-3 {every patch applies cleanly to the tree} -body {
    set failing {}
    foreach patch $patches {
        if {[catch {exec patch -p1 --dry-run -d $root -i $patch} message]} {
            lappend failing "[file tail $patch]: $message"
        }
    }
    set failing
} -result {}

cleanupTests
