# ------------------------------------------------------------------------------
# all.tcl    runs every test suite and totals them
# ------------------------------------------------------------------------------

# file name patterns, every suite by default
set folder   [file dirname [file normalize [info script]]]
set patterns [expr {$argc ? $argv : {*.test}}]

set passed   0
set failed   0
set broken   {}

# Each suite is a tclsh process of its own, ABCEFF_SUITES of them at once or
# one a processor. OMP_NUM_THREADS is ignored as in ab::bench slots, because
# tools that run this one set it to 1.
if {[info exists env(ABCEFF_SUITES)] && $env(ABCEFF_SUITES) ne ""} {
    if {![regexp {^[0-9]+$} $env(ABCEFF_SUITES)] || [scan $env(ABCEFF_SUITES) %d] < 1} {
        puts stderr "all.tcl: ABCEFF_SUITES must be a whole number of at least 1, not \"$env(ABCEFF_SUITES)\""
        exit 1
    }
    set most [scan $env(ABCEFF_SUITES) %d]
} elseif {[catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} most]} {
    puts stderr "all.tcl: nproc gave no processor count: $most"
    exit 1
}

# ==============================================================================
# One file
# ==============================================================================

# Skips are failures unless a named constraint explains them.
proc Report {file total passedHere skipped failedHere because} {
    global passed failed
    puts "$file:\tTotal\t$total\tPassed\t$passedHere\tSkipped\t$skipped\tFailed\t$failedHere"

    set explained 0
    foreach {constraint count} $because {
        if {$constraint in {userSpecifiedSkip userSpecifiedNonMatch}} continue
        puts "$file:\t$count skipped for constraint $constraint"
        incr explained $count
    }
    set unexplained [expr {max(0, $skipped - $explained)}]
    if {$unexplained} {
        puts "$file:\t$unexplained skipped without a constraint, counted as failed"
    }

    incr passed $passedHere
    incr failed [expr {$failedHere + $unexplained}]
}

# The records that suite.tcl appended, or an error when the report is
# missing or any record is cut off or garbled.
proc Records {path} {
    if {![file isfile $path]} {
        error "no report was written"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![string is list $text]} {
        error "report cut off"
    }
    foreach record $text {
        if {![string is list $record]} {
            error "garbled report record \"$record\""
        }
        set values [lassign $record kind]
        switch -- $kind {
            counts  { set shape {4 1} }
            partial { set shape {2 0} }
            broken  { set shape {0 1} }
            done    { set shape {0 0} }
            default { set shape {-1 0} }
        }
        lassign $shape numbers lists
        set good [expr {$numbers >= 0 && [llength $values] == $numbers + $lists}]
        foreach value [lrange $values 0 [expr {$numbers - 1}]] {
            set good [expr {$good && [string is digit -strict $value]}]
        }
        if {$kind eq "counts" && $good} {
            set good [expr {[string is list [lindex $values 4]] && [llength [lindex $values 4]] % 2 == 0}]
        }
        if {!$good} {
            error "garbled report record \"$record\""
        }
    }
    return $text
}

# Prints the output of one finished suite and its counts. A suite that ends
# before the end of suite.tcl is broken, and whatever it reported up to then
# still counts.
proc Print {file} {
    global output status reports passed failed broken

    puts -nonewline $output($file)
    if {$output($file) ne "" && [string index $output($file) end] ne "\n"} {
        puts ""
    }

    set problems {}
    if {[catch {Records [file join $reports $file.report]} records]} {
        lappend problems $records
        set records {}
    }
    set done 0
    foreach record $records {
        set values [lassign $record kind]
        switch -- $kind {
            counts  { Report $file {*}$values }
            partial {
                incr passed [lindex $values 0]
                incr failed [lindex $values 1]
            }
            broken  { lappend problems [lindex $values 0] }
            done    { set done 1 }
        }
    }
    if {$status($file) ne ""} {
        lappend problems $status($file)
    } elseif {!$done && ![llength $problems]} {
        lappend problems "the process ended before the end of the file"
    }

    if {[llength $problems]} {
        puts "$file:\tcould not be sourced: [join $problems {; }]"
        lappend broken $file
    }
    flush stdout
}

# ==============================================================================
# Processes
# ==============================================================================

proc Start {file} {
    global folder reports running status finished
    set command [list [info nameofexecutable] [file join $folder suite.tcl] \
        [file join $folder $file] [file join $reports $file.report] < /dev/null 2>@1]
    if {[catch {open |$command r} channel]} {
        set status($file)   "could not be started: $channel"
        set finished($file) 1
        after idle Advance
        return
    }
    fconfigure $channel -blocking 0
    fileevent $channel readable [list Readable $file $channel]
    incr running
}

proc Readable {file channel} {
    global output status finished running
    append output($file) [read $channel]
    if {![eof $channel]} {
        return
    }

    # A blocking close waits for the process and gives its exit status.
    fconfigure $channel -blocking 1
    try {
        close $channel
    } trap CHILDSTATUS {message options} {
        set status($file) "exited with status [lindex [dict get $options -errorcode] 2]"
    } trap CHILDKILLED {message options} {
        set status($file) "killed by [lindex [dict get $options -errorcode] 2]"
    } on error {message} {
        set status($file) "ended with an error: $message"
    }
    set finished($file) 1
    incr running -1
    Advance
}

# Output is printed in file-name order, each file as soon as it and every
# file before it have finished.
proc Advance {} {
    global order finished waiting printed running most
    while {$printed < [llength $order] && $finished([lindex $order $printed])} {
        Print [lindex $order $printed]
        incr printed
    }
    while {$running < $most && [llength $waiting]} {
        set waiting [lassign $waiting file]
        Start $file
    }
    if {$printed == [llength $order]} {
        set ::complete 1
    }
}

# ==============================================================================
# Every file
# ==============================================================================

set order {}
foreach path [lsort [glob -nocomplain -directory $folder *.test]] {
    set file [file tail $path]
    foreach pattern $patterns {
        if {[string match $pattern $file]} {
            lappend order $file
            break
        }
    }
}

set base    [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set reports [file join $base abceff-suites-[pid]]
file delete -force $reports
file mkdir $reports

foreach file $order {
    set output($file)   ""
    set status($file)   ""
    set finished($file) 0
}
set waiting  $order
set printed  0
set running  0
set complete 0
Advance
if {!$complete} {
    vwait complete
}
file delete -force $reports

# A file that could not be sourced counts as one failed test, so the totals
# never read clean when the run was not.
if {[llength $broken]} {
    puts "not sourced: [join $broken {, }]"
    incr failed [llength $broken]
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
