# ------------------------------------------------------------------------------
# check.tcl    abceff check, check states, check mac and check extracted
# ------------------------------------------------------------------------------
# Sourced by bin/abceff, whose option checks it uses. check spef is in
# nets.tcl.

proc command_check {arguments} {
    return [dispatch check {spef states mac nets playback extracted} $arguments]
}

# ==============================================================================
# check states
# ==============================================================================
# The corner defaults to the one at which the CI sample holds the cell, so
# the check follows a221oi_2 to tt when ss leaves it out. A Liberty file,
# group or run that is missing fails the check in one line, and the CSV of an
# earlier run is removed, so no old verdict stands for it.

proc check_states {arguments} {
    global root
    set command "abceff check states"
    set options [parse $command $arguments [dict create \
        -corner "" -lib [file join $root liberty] -out [file join $root build statecheck] -jobs ""]]
    set jobs [jobs $command [dict get $options -jobs]]
    set out [outFolder $command [dict get $options -out]]
    set lib [dict get $options -lib]
    if {![file isdirectory $lib]} {
        ab::refuse "$command: -lib $lib is not a folder"
    }
    set cell $::ab::statecheck::cell
    set corner [dict get $options -corner]
    if {$corner eq ""} {
        set corner [SampleCorner $cell]
    } elseif {[catch {llength $corner} count] || $count != 1} {
        ab::refuse "$command: -corner takes one corner (accepted: [join [ab::kit corners] ", "])"
    }
    if {$corner eq ""} {
        puts "FAIL: the committed library holds $cell at no corner of the CI sample"
        return 1
    }
    set kit [ab::kit open -corner $corner]
    set path [file join $lib $corner [ab::kit full $cell].lib]
    set csv [file join $out $corner.csv]

    ab::bench reset
    try {
        set rows [ab::statecheck run $kit $cell $path $::ab::statecheck::pins -jobs $jobs]
    } on error {message options} {
        if {[ab::usage $options]} {
            return -options $options $message
        }
        file delete $csv
        puts "FAIL: [Headline $message]"
        return 1
    }
    file mkdir $out
    ab::replace $csv [ab::statecheck csv $rows "Written by abceff check states -corner $corner from $path"]

    # one line a group and edge
    set width [tcl::mathfunc::max {*}[lmap row $rows {string length [dict get $row arc]}]]
    foreach summary [ab::statecheck worst $rows] {
        set worst [dict get $summary row]
        puts [format "%-*s %-4s  %4d centres  %d states  worst %.2f of the bound (%s at slew %.4g, load %.4g)" \
            $width [dict get $summary arc] [dict get $summary edge] [dict get $summary centres] \
            [dict get $summary states] [dict get $summary share] [dict get $summary kind] \
            [dict get $worst slew] [dict get $worst load]]
    }

    set status 0
    foreach row $rows {
        if {[dict get $row pass]} continue
        puts [format "FAIL: %s %s at slew %.4g, load %.4g: %s" [dict get $row arc] [dict get $row edge] \
            [dict get $row slew] [dict get $row load] [dict get $row why]]
        set status 1
    }

    set points [tcl::mathop::+ {*}[lmap row $rows {dict get $row states}]]
    set stats [ab::bench stats]
    puts [format "%d runs at %d centres, %d by ngspice and %d from cache, written to %s" \
        $points [llength $rows] [dict get $stats runs] [dict get $stats hits] $csv]
    return $status
}

# the corner of the CI sample that holds CELL, or empty
proc SampleCorner {cell} {
    foreach pair [ab::kit sample] {
        lassign $pair name corner
        if {$name eq $cell} {
            return $corner
        }
    }
    return ""
}

# The first line of a failure, with the log that ab::bench names on its last.
proc Headline {message} {
    set lines [split $message \n]
    set line [lindex $lines 0]
    if {[regexp {^\s*\(log (.*)\)$} [lindex $lines end] -> log]} {
        append line " (log $log)"
    }
    return $line
}

# ==============================================================================
# check extracted
# ==============================================================================
# The temporary folder is removed whatever the outcome. A failed or missing
# signoff extract is raised as one line by ab::extraction.

proc check_extracted {arguments} {
    global context
    set command "abceff check extracted"
    set context $command
    if {[llength $arguments]} {
        ab::refuse "$command: takes no options or arguments, not '[lindex $arguments 0]'"
    }
    set cells [ab::kit netlists]
    set committed [ab::kit extracted]
    ab::extraction need

    set folder [ab::extraction scratch]
    try {
        set written [ab::extraction run $folder $cells]
        set rows [ab::extraction compare $committed $written $cells]
    } finally {
        file delete -force $folder
    }

    set width [tcl::mathfunc::max {*}[lmap cell $cells {string length $cell}]]
    set failed 0
    foreach row $rows {
        if {[dict get $row pass]} {
            puts [format "%-*s  equal" $width [dict get $row cell]]
        } else {
            puts [format "%-*s  %s" $width [dict get $row cell] [dict get $row why]]
            incr failed
        }
    }
    if {$failed} {
        puts "FAIL: $failed of [llength $rows] extracted netlists differ from $committed"
        return 1
    }
    puts "[llength $rows] extracted netlists equal to $committed"
    return 0
}
