# ------------------------------------------------------------------------------
# extraction.test    committed extractions against signoff extract
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*

source [file join [file dirname [file normalize [info script]]] common.tcl]

# ==============================================================================
# Fixtures
# ==============================================================================

set root      [file dirname [file dirname [file normalize [info script]]]]
set scratch   [Scratch extraction]
set committed [ab::kit extracted]
set cells     [ab::kit netlists]

# the committed netlists copied into a folder NAME of the scratch folder
proc Copy {name} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    foreach cell $::cells {
        file copy [file join $::committed $cell.spice] $folder
    }
    return $folder
}

# cell, line and why of every row that fails
proc Failures {rows} {
    set failures {}
    foreach row $rows {
        if {![dict get $row pass]} {
            lappend failures [list [dict get $row cell] [dict get $row line] [dict get $row why]]
        }
    }
    return $failures
}

# error code, line count and message of SCRIPT's error
proc Refusal {script} {
    try {
        uplevel 1 $script
    } on error {message options} {
        return [list [dict get $options -errorcode] [llength [split $message \n]] $message]
    }
    return "no error"
}

# Runs bin/abceff of TREE with ENVIRONMENT (name value ...) through env and
# returns the exit status, stdout and stderr.
proc Abceff {tree environment args} {
    set out [file join $::scratch stdout]
    set err [file join $::scratch stderr]
    set status 0
    try {
        exec env {*}[lmap {name value} $environment {string cat $name = $value}] \
            [info nameofexecutable] [file join $tree bin abceff] {*}$args > $out 2> $err
    } trap CHILDSTATUS {message options} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    return [list $status [Slurp $out] [Slurp $err]]
}

# a copy of the tree as NAME under the scratch folder, with what bin/abceff
# and signoff extract read
proc Tree {name} {
    set tree [file join $::scratch $name]
    file delete -force $tree
    file mkdir [file join $tree tests fixtures]
    foreach folder {bin lib signoff} {
        file copy [file join $::root $folder] [file join $tree $folder]
    }
    file copy $::committed [file join $tree tests fixtures extracted]
    return $tree
}

# every file under FOLDER with its size and modification time
proc Listing {folder} {
    set rows {}
    foreach path [lsort [glob -nocomplain -directory $folder *]] {
        file stat $path stat
        lappend rows [list [file tail $path] $stat(size) $stat(mtime)]
    }
    return $rows
}

# ==============================================================================
# A fresh extraction
# ==============================================================================

test extraction-fresh-1 {every committed netlist equals a fresh signoff extract} -body {
    set written [ab::extraction run [file join $scratch fresh] $cells]
    set rows [ab::extraction compare $committed $written $cells]
    list [llength $rows] [Failures $rows]
} -result [list [llength $cells] {}]

test extraction-fresh-2 {each run is given a new folder} -body {
    set first [ab::extraction scratch]
    set second [ab::extraction scratch]
    set result [list [expr {$first ne $second}] [file isdirectory $first] [glob -nocomplain -directory $first *]]
    file delete -force $first $second
    set result
} -result {1 1 {}}

# ==============================================================================
# Comparison
# ==============================================================================

test extraction-compare-1 {a committed copy changed by one character fails at its cell and line} -body {
    set copy [Copy changed]
    set path [file join $copy sky130_fd_sc_hd__nand3_1.spice]
    set lines [split [Slurp $path] \n]
    lset lines 4 [string map {w=0.65 w=0.66} [lindex $lines 4]]
    Spit $path [join $lines \n]
    Failures [ab::extraction compare $copy $committed $cells]
} -result {{sky130_fd_sc_hd__nand3_1 5 {differs at line 5}}}

test extraction-compare-2 {a line ending changed to CRLF and a lost final newline differ} -body {
    set copy [Copy endings]
    set path [file join $copy sky130_fd_sc_hd__inv_1.spice]
    set text [Slurp $path]
    Spit $path [string replace $text [string first \n $text] [string first \n $text] \r\n]
    set path [file join $copy sky130_fd_sc_hd__buf_1.spice]
    Spit $path [string trimright [Slurp $path] \n]
    Failures [ab::extraction compare $copy $committed $cells]
} -result {{sky130_fd_sc_hd__inv_1 1 {differs at line 1}} {sky130_fd_sc_hd__buf_1 28 {differs at line 28}}}

test extraction-compare-3 {a missing committed netlist fails in one line naming the file} -body {
    set copy [Copy missing]
    file delete [file join $copy sky130_fd_sc_hd__xnor2_1.spice]
    Failures [ab::extraction compare $copy $committed $cells]
} -result [list [list sky130_fd_sc_hd__xnor2_1 0 \
    "committed netlist [file join $scratch missing sky130_fd_sc_hd__xnor2_1.spice] is missing"]]

test extraction-compare-4 {a written netlist that is missing fails} -body {
    set copy [Copy unwritten]
    file delete [file join $copy sky130_fd_sc_hd__dfxtp_1.spice]
    Failures [ab::extraction compare $committed $copy $cells]
} -result [list [list sky130_fd_sc_hd__dfxtp_1 0 \
    "signoff extract wrote no [file join $scratch unwritten sky130_fd_sc_hd__dfxtp_1.spice]"]]

# ==============================================================================
# signoff extract failing
# ==============================================================================

test extraction-run-1 {an unknown cell fails the run in one line} -body {
    Refusal {ab::extraction run [file join $scratch nokit] {sky130_fd_sc_hd__inv_1 nokit_cell}}
} -match glob -result {{ABCEFF EXTRACT} 1 {signoff extract signoff/abceff.toml failed: FAIL  nokit_cell: nokit_cell is not in library.cells*}}

test extraction-run-2 {a configuration that does not exist fails the run in one line} -body {
    Refusal {ab::extraction run [file join $scratch noconfig] $cells signoff/nokit.toml}
} -match glob -result {{ABCEFF EXTRACT} 1 {signoff extract signoff/nokit.toml failed: SIGNOFF ERROR: signoff/nokit.toml: *No such file or directory*}}

# ==============================================================================
# bin/abceff check extracted
# ==============================================================================
# TMPDIR points every run at a folder of this suite, which must be empty
# again afterwards.

test extraction-command-1 {the committed tree passes, one line a cell, and leaves nothing behind} -body {
    set tmp [file join $scratch tmp1]
    file mkdir $tmp
    set before [Listing $committed]
    lassign [Abceff $root [list TMPDIR $tmp] check extracted] status out err
    set lines [split [string trimright $out \n] \n]
    list $status $err [llength $lines] \
        [llength [lsearch -all -regexp $lines {^sky130_fd_sc_hd__\S+ +equal$}]] [lindex $lines end] \
        [glob -nocomplain -directory $tmp *] [expr {[Listing $committed] eq $before}]
} -result [list 0 {} [expr {[llength $cells] + 1}] [llength $cells] \
    "[llength $cells] extracted netlists equal to $committed" {} 1]

test extraction-command-2 {a changed and a missing fixture fail the check of a copy} -body {
    set tree [Tree changed]
    set fixtures [file join $tree tests fixtures extracted]
    file delete [file join $fixtures sky130_fd_sc_hd__fa_1.spice]
    set path [file join $fixtures sky130_fd_sc_hd__nand2_1.spice]
    Spit $path [string map {VPWR VPWX} [Slurp $path]]
    set tmp [file join $scratch tmp2]
    file mkdir $tmp
    lassign [Abceff $tree [list TMPDIR $tmp] check extracted] status out err
    set lines [split [string trimright $out \n] \n]
    list $status $err [lsearch -all -inline -not -regexp $lines { equal$}] [glob -nocomplain -directory $tmp *]
} -match glob -result [list 1 {} [list \
    "sky130_fd_sc_hd__fa_1 * committed netlist */changed/tests/fixtures/extracted/sky130_fd_sc_hd__fa_1.spice is missing" \
    "sky130_fd_sc_hd__nand2_1 * differs at line 2" \
    "FAIL: 2 of [llength $cells] extracted netlists differ from */changed/tests/fixtures/extracted"] {}]

test extraction-command-3 {signoff extract failing fails the check in one line} -body {
    set tree [Tree noconfig]
    file delete [file join $tree signoff abceff.toml]
    set tmp [file join $scratch tmp3]
    file mkdir $tmp
    lassign [Abceff $tree [list TMPDIR $tmp] check extracted] status out err
    list $status $out $err [glob -nocomplain -directory $tmp *]
} -match glob -result {1 {} {abceff check extracted: signoff extract signoff/abceff.toml failed: SIGNOFF ERROR: *No such file or directory*
} {}}

test extraction-command-4 {signoff missing from PATH fails the check in one line} -body {
    Abceff $root {PATH /usr/bin:/bin} check extracted
} -result {1 {} {abceff check extracted: signoff is not on PATH
}}

test extraction-command-5 {an option is refused in one line} -body {
    Abceff $root {} check extracted -jobs 2
} -result {1 {} {abceff check extracted: takes no options or arguments, not '-jobs'
}}

file delete -force $scratch
cleanupTests
