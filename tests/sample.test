# ------------------------------------------------------------------------------
# sample.test    the CI sample against the committed library and signoff
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [Scratch sample]

# ==============================================================================
# signoff configuration
# ==============================================================================
# The tables of one kind ([[rebuilt]], [[fault]]) of a signoff TOML file, each
# a dict of its key = "value" lines. A line of such a table that is not of
# that form fails.

proc Tables {path kind} {
    set tables {}
    set current ""
    set number 0
    foreach line [split [Slurp $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[regexp {^\[\[?([A-Za-z_.]+)\]\]?$} $line -> name]} {
            if {$current ne ""} {
                lappend tables $current
            }
            set current [expr {$name eq $kind ? [dict create] : ""}]
            set inside [expr {$name eq $kind}]
            continue
        }
        if {![info exists inside] || !$inside} continue
        if {![regexp {^([A-Za-z_]+)\s*=\s*"([^"]*)"$} $line -> key value]} {
            error "$path:$number: not a key = \"value\" line of \[\[$kind\]\]: $line"
        }
        dict set current $key $value
    }
    if {$current ne ""} {
        lappend tables $current
    }
    return $tables
}

set toml [file join $root signoff abceff.toml]

# a root whose committed library holds the given cell-corners
proc LibraryRoot {name pairs} {
    global scratch
    set folder [file join $scratch $name]
    foreach {cell corner} $pairs {
        file mkdir [file join $folder liberty $corner]
        Spit [file join $folder liberty $corner [ab::kit full $cell].lib] "library\n"
    }
    return $folder
}

# ==============================================================================
# Sample list
# ==============================================================================

test sample-list-1 {a221oi_2 at ss where the committed library holds it} -body {
    ab::kit sample [LibraryRoot both {nand3_1 tt nand3_1 ss a221oi_2 tt a221oi_2 ss}]
} -result {{nand3_1 tt} {nand3_1 ss} {a221oi_2 ss}}

test sample-list-2 {a221oi_2 left out at ss: the sample and its rebuilt files move to tt} -body {
    set folder [LibraryRoot stand-in {nand3_1 tt nand3_1 ss a221oi_2 tt}]
    list [ab::kit sample $folder] [lmap pair [ab::kit rebuilt $folder] {lindex $pair 0}]
} -result {{{nand3_1 tt} {nand3_1 ss} {a221oi_2 tt}} {liberty/tt/sky130_fd_sc_hd__nand3_1.lib liberty/tt/sky130_fd_sc_hd__nand3_1.states.csv liberty/ss/sky130_fd_sc_hd__nand3_1.lib liberty/ss/sky130_fd_sc_hd__nand3_1.states.csv liberty/tt/sky130_fd_sc_hd__a221oi_2.lib liberty/tt/sky130_fd_sc_hd__a221oi_2.states.csv}}

test sample-list-3 {a cell left out at its corner with no stand-in leaves the sample} -body {
    ab::kit sample [LibraryRoot no-ss {nand3_1 tt a221oi_2 ss}]
} -result {{nand3_1 tt} {a221oi_2 ss}}

test sample-list-4 {an unknown cell in the list fails} -setup {
    set saved $::ab::kit::sample
    set ::ab::kit::sample {nand3_1 tt - nope ss -}
} -body {
    ab::kit sample [LibraryRoot unknown {nand3_1 tt}]
} -cleanup {
    set ::ab::kit::sample $saved
} -returnCodes error -result {CI sample: unknown cell nope (accepted: nand3_1, a221oi_2, mux2i_4, xnor2_1, fa_1, clkbuf_8, inv_1, buf_1, nand2_1)}

test sample-list-5 {an unknown stand-in corner fails} -setup {
    set saved $::ab::kit::sample
    set ::ab::kit::sample {a221oi_2 ss ff}
} -body {
    ab::kit sample [LibraryRoot unknown {nand3_1 tt}]
} -cleanup {
    set ::ab::kit::sample $saved
} -returnCodes error -result {CI sample: unknown corner ff of a221oi_2 (accepted: tt, ss)}

# ==============================================================================
# The committed library and signoff's entries
# ==============================================================================

test sample-signoff-1 {the [[rebuilt]] entries name the files of the sample, one by one} -body {
    set entries [lmap table [Tables $toml rebuilt] {list [dict get $table committed] [dict get $table built]}]
    set expected [ab::kit rebuilt $root]
    list [expr {[llength $expected] > 0}] [expr {$entries eq $expected}] $entries
} -result [list 1 1 [ab::kit rebuilt $root]]

test sample-signoff-2 {the sense fault rebuilds a cell-corner of the sample} -body {
    set builds [lmap table [Tables $toml fault] {
        if {![string match *a221oi_2_sense* [dict get $table patch]]} continue
        dict get $table build
    }]
    set found {}
    foreach build $builds {
        if {[regexp -- {-corner (\S+) -cells (\S+)} $build -> corner cell]} {
            lappend found [expr {[list $cell $corner] in [ab::kit sample $root]}]
        }
    }
    set found
} -result 1

test sample-signoff-3 {the committed sample holds groups of one, three and nine side states} -body {
    set sizes {}
    foreach pair [ab::kit sample $root] {
        lassign $pair cell corner
        set kit [ab::kit open -corner $corner]
        foreach arc [ab::arc list [ab::kit cell $kit $cell]] {
            lappend sizes [llength [dict get $arc states]]
        }
    }
    lmap size [ab::kit groups] {expr {$size in $sizes}}
} -result {1 1 1}

test sample-signoff-4 {a garbled line of a table fails the reader} -body {
    set path [file join $::scratch garbled.toml]
    Spit $path "\[\[rebuilt\]\]\ncommitted = liberty/x.lib\n"
    Tables $path rebuilt
} -returnCodes error -match glob -result {*:2: not a key = "value" line of*}

file delete -force $scratch
cleanupTests
