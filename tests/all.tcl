# ------------------------------------------------------------------------------
# all.tcl    runs every test suite and totals them
# ------------------------------------------------------------------------------

# file name patterns, every suite by default
set folder   [file dirname [file normalize [info script]]]
set patterns [expr {$argc ? $argv : {*.test}}]

set passed   0
set failed   0
set broken   {}

# ==============================================================================
# One file
# ==============================================================================

# Called by tcltest's cleanupTests in the child through its ReportToParent
# hook. Skips are failures unless a named constraint explains them.
proc Report {file total passedHere skipped failedHere because created} {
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
    set ::reported 1
}

proc RunFile {path} {
    set file [file tail $path]
    set ::reported 0
    set child [interp create]
    $child eval [list set ::argv0 $path]
    $child eval {
        set ::argv {}
        set ::argc 0
        package require tcltest 2
    }
    $child alias ::tcltest::ReportToParent Report $file

    # source
    set failure [catch {$child eval [list source $path]} message]
    if {!$failure && !$::reported} {
        set failure 1
        set message "cleanupTests was never called"
    }

    # tests that ran before a file broke off still count
    if {$failure} {
        puts "$file:\tcould not be sourced: $message"
        if {!$::reported && ![catch {$child eval {array get ::tcltest::numTests}} counts]} {
            incr ::passed [dict get $counts Passed]
            incr ::failed [dict get $counts Failed]
        }
        lappend ::broken $file
    }
    interp delete $child
}

# ==============================================================================
# Every file
# ==============================================================================

foreach path [lsort [glob -nocomplain -directory $folder *.test]] {
    set file [file tail $path]
    set selected 0
    foreach pattern $patterns {
        if {[string match $pattern $file]} {
            set selected 1
        }
    }
    if {$selected} {
        RunFile $path
    }
}

# A file that could not be sourced counts as one failed test, so the totals
# never read clean when the run was not.
if {[llength $broken]} {
    puts "not sourced: [join $broken {, }]"
    incr failed [llength $broken]
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
