# ------------------------------------------------------------------------------
# common.tcl    package root, files, options and user errors
# ------------------------------------------------------------------------------

package require cmdline

namespace eval ab {
    variable root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
}

# ==============================================================================
# Files
# ==============================================================================

proc ab::slurp {path} {
    if {![file isfile $path] || ![file readable $path]} {
        refuse "cannot read $path"
    }
    set channel [open $path r]
    fconfigure $channel -translation auto
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

# MODE is w to write the file afresh or a to append to it
proc ab::spit {path text {mode w}} {
    set channel [open $path $mode]
    try {
        puts -nonewline $channel $text
    } finally {
        close $channel
    }
}

# Written to a temporary file and renamed, so a reader never sees half a file.
proc ab::replace {path text} {
    set temporary $path.[pid].tmp
    spit $temporary $text
    file rename -force $temporary $path
}

# ==============================================================================
# User errors
# ==============================================================================
# A mistake of the caller (a bad cell, corner, option or path) is raised with
# the error code ABCEFF USAGE, so the command line prints its one line and no
# stack trace.

proc ab::refuse {message} {
    return -code error -errorcode {ABCEFF USAGE} $message
}

proc ab::usage {options} {
    return [expr {[lindex [dict get $options -errorcode] 0] eq "ABCEFF"}]
}

# ==============================================================================
# Options
# ==============================================================================
# options COMMAND ARGUMENTS DEFAULTS ?VALUES?
#   DEFAULTS  dict -name default; every option takes a value
#   VALUES    dict -name description of the value, for the messages
# Returns the defaults with the given values set. Parsed by tcllib cmdline.

proc ab::options {command arguments defaults {values {}}} {
    set accepted [join [dict keys $defaults] ", "]
    set spec [lmap name [dict keys $defaults] {string cat [string range $name 1 end] .arg}]
    set options $defaults
    while {[set status [cmdline::getopt arguments $spec name value]] > 0} {
        dict set options -$name $value
    }
    if {$status < 0} {
        if {[regexp {^Illegal option "(.*)"$} $value -> bad]} {
            refuse "$command: unknown option $bad (accepted: $accepted)"
        }
        if {[regexp {^Option "(.*)" requires an argument$} $value -> bad]} {
            set hint [expr {[dict exists $values -$bad] ? " ([dict get $values -$bad])" : ""}]
            refuse "$command: option -$bad needs a value$hint"
        }
        refuse "$command: $value"
    }
    if {[llength $arguments]} {
        refuse "$command: unexpected argument '[lindex $arguments 0]' (accepted: $accepted)"
    }
    return $options
}

# ==============================================================================
# Numbers
# ==============================================================================
# Values are read by scan, because expr would take a leading zero for an
# octal number. An exponent too large gives infinity, which is refused like
# inf and nan themselves. Returns the value, or empty for any other text.

proc ab::number {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        return ""
    }
    set value [scan $text %g]
    if {$value in {Inf -Inf}} {
        return ""
    }
    return $value
}

# a whole number of at least LEAST, or a user error naming the option
proc ab::count {command option value {least 1}} {
    if {![string is integer -strict $value] || $value < $least} {
        refuse "$command: $option must be a whole number of at least $least, not '$value'"
    }
    return $value
}
