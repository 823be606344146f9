# ------------------------------------------------------------------------------
# extraction.tcl    committed extractions against a fresh signoff extract
# ------------------------------------------------------------------------------

namespace eval ab::extraction {
    namespace ensemble create -map {
        need    ::ab::extraction::need
        scratch ::ab::extraction::scratch
        run     ::ab::extraction::run
        compare ::ab::extraction::compare
    }

    # signoff configuration, under the root of the tree
    variable config  {signoff abceff.toml}
    variable folders 0
}

# ==============================================================================
# Runs
# ==============================================================================

proc ab::extraction::need {} {
    if {[auto_execok signoff] eq ""} {
        ab::refuse "signoff is not on PATH"
    }
}

# A fresh folder under the system's temporary folder. signoff extract
# empties its --out folder first and the test suites extract at the same
# time, so every run is given a folder of its own, never the fixtures or
# build/signoff.
proc ab::extraction::scratch {} {
    variable folders
    set base /tmp
    if {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne ""} {
        set base $::env(TMPDIR)
    }
    while 1 {
        set folder [file join $base abceff-extract-[pid]-[incr folders]]
        if {![file exists $folder]} break
    }
    file mkdir $folder
    return $folder
}

# run FOLDER CELLS ?CONFIG?
# Extracts CELLS (full names) into FOLDER/to, with signoff's logs in
# FOLDER/out and its output in FOLDER/extract.log, and returns FOLDER/to.
# signoff resolves the configuration and its includes from the working
# folder, so it is started at the root of the tree.
proc ab::extraction::run {folder cells {path ""}} {
    variable config
    need
    if {$path eq ""} {
        set path [file join {*}$config]
    }
    set folder [file normalize $folder]
    set out [file join $folder out]
    set to [file join $folder to]
    set log [file join $folder extract.log]
    file mkdir $folder

    set here [pwd]
    cd $ab::root
    try {
        set failed [catch {exec signoff extract $path {*}$cells --out $out --to $to > $log 2>@1} message]
    } finally {
        cd $here
    }
    if {$failed} {
        set output [expr {[file isfile $log] ? [ab::slurp $log] : ""}]
        return -code error -errorcode {ABCEFF EXTRACT} \
            "signoff extract $path failed: [LastError $output $message]"
    }
    return $to
}

# the last line of OUTPUT that reports a failure or error, else its last
# line, else the message of exec
proc ab::extraction::LastError {output message} {
    set lines [lsearch -all -inline -regexp [split $output \n] {\S}]
    set errors [lsearch -all -inline -regexp $lines {(?i)\m(fail|failed|error)\M}]
    if {[llength $errors]} {
        return [string trim [lindex $errors end]]
    }
    if {[llength $lines]} {
        return [string trim [lindex $lines end]]
    }
    return [lindex [split $message \n] end]
}

# ==============================================================================
# Comparison
# ==============================================================================
# compare COMMITTED WRITTEN CELLS
# One dict for each cell: cell, pass, line (the first line that differs, 0
# when none does) and why (empty on a pass). Files are read as bytes, so a
# changed line ending or a lost final newline is a difference too.

proc ab::extraction::compare {committed written cells} {
    set rows {}
    foreach cell $cells {
        set expected [file join $committed $cell.spice]
        set actual [file join $written $cell.spice]
        set line 0
        set why ""
        if {![file isfile $expected]} {
            set why "committed netlist $expected is missing"
        } elseif {![file isfile $actual]} {
            set why "signoff extract wrote no $actual"
        } else {
            set line [Differs [Read $expected] [Read $actual]]
            if {$line} {
                set why "differs at line $line"
            }
        }
        lappend rows [dict create cell $cell pass [expr {$why eq ""}] line $line why $why]
    }
    return $rows
}

proc ab::extraction::Read {path} {
    set channel [open $path rb]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

# the line of the first byte that differs, or 0 when the texts are equal
proc ab::extraction::Differs {expected actual} {
    if {$expected eq $actual} {
        return 0
    }
    set length [expr {min([string length $expected], [string length $actual])}]
    set offset 0
    while {$offset < $length && [string index $expected $offset] eq [string index $actual $offset]} {
        incr offset
    }
    return [expr {[regexp -all {\n} [string range $expected 0 [expr {$offset - 1}]]] + 1}]
}
