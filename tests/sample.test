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
# Playback sample
# ==============================================================================

test sample-play-1 {each corner plays xnor2_1 where its library holds it, else fa_1, else mux2i_4} -body {
    list [ab::verdict sample [LibraryRoot play-all {xnor2_1 tt xnor2_1 ss fa_1 ss}]] \
        [ab::verdict sample [LibraryRoot play-fa {xnor2_1 tt fa_1 ss mux2i_4 ss}]] \
        [ab::verdict sample [LibraryRoot play-mux {fa_1 tt mux2i_4 ss}]]
} -result {{tt {nand3_1 clkbuf_8 xnor2_1} ss {nand3_1 clkbuf_8 xnor2_1}} {tt {nand3_1 clkbuf_8 xnor2_1} ss {nand3_1 clkbuf_8 fa_1}} {tt {nand3_1 clkbuf_8 fa_1} ss {nand3_1 clkbuf_8 mux2i_4}}}

test sample-play-2 {a corner that holds no non-unate driver plays xnor2_1 on the kit tables} -body {
    dict get [ab::verdict sample [LibraryRoot play-none {nand3_1 tt}]] ss
} -result {nand3_1 clkbuf_8 xnor2_1}

# ==============================================================================
# The committed library and signoff's entries
# ==============================================================================

test sample-signoff-1 {the [[rebuilt]] entries name the files of the sample, one by one} -body {
    set entries [lmap table [Tables $toml rebuilt] {list [dict get $table committed] [dict get $table built]}]
    set expected [ab::kit rebuilt $root]
    list [expr {[llength $expected] > 0}] [expr {$entries eq $expected}] $entries
} -result [list 1 1 [ab::kit rebuilt $root]]

# The sense fault of a221oi_2 must rebuild it at the corner where the sample
# holds it, and expect the senses item of that corner; an empty result is a
# match, else the mismatch.
proc SenseCheck {toml root} {
    set sampled [lmap pair [ab::kit sample $root] {
        if {[lindex $pair 0] ne "a221oi_2"} continue
        lindex $pair 1
    }]
    set faults [lmap table [Tables $toml fault] {
        if {![string match *a221oi_2_sense* [dict get $table patch]]} continue
        set table
    }]
    if {[llength $faults] != 1 || [llength $sampled] != 1} {
        return "[llength $faults] sense faults, a221oi_2 at [llength $sampled] corners of the sample"
    }
    set fault [lindex $faults 0]
    if {![regexp -- {-corner (\S+) -cells a221oi_2\M} [dict get $fault build] -> built]} {
        return "the sense fault's build does not name one corner and a221oi_2: [dict get $fault build]"
    }
    if {![regexp {^liberty:sky130_fd_sc_hd__a221oi_2/(\w+)/senses$} [dict get $fault fails] -> expected]} {
        return "the sense fault expects no senses item of a221oi_2: [dict get $fault fails]"
    }
    if {$built ne $sampled || $expected ne $sampled} {
        return "the sense fault builds at $built and expects $expected, the sample holds a221oi_2 at $sampled"
    }
    return ""
}

test sample-signoff-2 {the sense fault builds and expects a221oi_2 at the sample's corner} -body {
    SenseCheck $toml $root
} -result {}

test sample-signoff-2b {a sense fault at another corner than the sample's fails} -body {
    set folder [LibraryRoot sense-tt {nand3_1 tt nand3_1 ss a221oi_2 tt}]
    set path [file join $::scratch sense.toml]
    Spit $path [join {
        {[[fault]]}
        {patch = "tests/faults/a221oi_2_sense.patch"}
        {build = "bin/abceff lib -corner ss -cells a221oi_2 -out liberty"}
        {fails = "liberty:sky130_fd_sc_hd__a221oi_2/ss/senses"}
        {[[fault]]}
        {patch = "tests/faults/a221oi_2_sense.patch"}
        {build = "bin/abceff lib -corner tt -cells a221oi_2 -out liberty"}
        {fails = "liberty:sky130_fd_sc_hd__a221oi_2/ss/senses"}
    } \n]\n
    set both [SenseCheck $path $folder]
    Spit $path [join [lrange [split [Slurp $path] \n] 4 end] \n]
    list $both [SenseCheck $path $folder]
} -result {{2 sense faults, a221oi_2 at 1 corners of the sample} {the sense fault builds at tt and expects ss, the sample holds a221oi_2 at tt}}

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

# signoff must simulate the netlist kind that every deck takes
test sample-signoff-kind {signoff's parasitics follow ab::kit's netlist kind} -body {
    set text [Slurp $toml]
    set start [string first "\n\[library\]\n" $text]
    set end [string first "\n\[" $text [expr {$start + 1}]]
    set library [string range $text $start [expr {$end < 0 ? "end" : $end}]]
    set parasitics [regexp -inline -line {^parasitics\s*=\s*"([^"]*)"$} $library]
    list [ab::kit kind] [lindex $parasitics 1]
} -result {extracted c}

test sample-signoff-4 {a garbled line of a table fails the reader} -body {
    set path [file join $::scratch garbled.toml]
    Spit $path "\[\[rebuilt\]\]\ncommitted = liberty/x.lib\n"
    Tables $path rebuilt
} -returnCodes error -match glob -result {*:2: not a key = "value" line of*}

file delete -force $scratch
cleanupTests
