# ------------------------------------------------------------------------------
# suite.tcl    runs one test suite for all.tcl
# ------------------------------------------------------------------------------

# tclsh8.6 suite.tcl SUITE REPORT
# The runner's own state lives in ::suite, because a suite sets globals of
# any name at its top level.
namespace eval ::suite {
    variable report [lindex $::argv 1]
    variable reported 0
}
set path [lindex $argv 0]
set argv0 $path
set argv  {}
set argc  0

# Output stays in the order it was written once stdout and stderr share the
# parent's pipe.
fconfigure stdout -buffering line

package require tcltest 2

# Every record is appended as one list element, so a process killed while
# writing leaves a report that all.tcl cannot read and counts as broken.
proc Record {args} {
    set channel [open $::suite::report a]
    puts $channel [list $args]
    close $channel
}

proc tcltest::ReportToParent {total passed skipped failed because created} {
    ::Record counts $total $passed $skipped $failed $because
    set ::suite::reported 1
}

set failure [catch {source $path} message]
if {!$failure && !$::suite::reported} {
    set failure 1
    set message "cleanupTests was never called"
}

# tests that ran before a file broke off still count
if {$failure} {
    if {!$::suite::reported && ![catch {array get ::tcltest::numTests} counts]} {
        Record partial [dict get $counts Passed] [dict get $counts Failed]
    }
    Record broken $message
}
Record done
exit 0
