# ------------------------------------------------------------------------------
# check.tcl    abceff check, check states and check mac
# ------------------------------------------------------------------------------
# Sourced by bin/abceff, whose option checks it uses. check spef is in
# nets.tcl.

proc command_check {arguments} {
    return [dispatch check {spef states mac} $arguments]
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
# check mac
# ==============================================================================
# Each corner runs every step, so one failure hides no other: the own map
# remade into build/mac/CORNER must equal the committed netlist below its
# header lines, the committed netlist must pass the mapping check, and the
# proof must find it equal to the source.

proc check_mac {arguments} {
    global root
    set command "abceff check mac"
    set options [parse $command $arguments [dict create -corner [ab::kit corners]]]
    set kits [kits $command [dict get $options -corner]]
    ab::mac need
    ab::sta need

    set failures {}
    dict for {corner kit} $kits {
        set folder [file join $root build mac $corner]
        set committed [file join $root tests cases mac [ab::mac netlist own $corner]]
        set fields [dict create map failed cells - link failed proof failed]
        foreach step {MacRemade MacMapping MacProof} {
            try {
                set result [$step $corner $kit $committed $folder]
                if {[dict exists $result failure]} {
                    lappend failures [dict get $result failure]
                }
                set fields [dict merge $fields [dict remove $result failure]]
            } on error {message options} {
                if {[ab::usage $options]} {
                    return -code error -errorcode [dict get $options -errorcode] $message
                }
                lappend failures $message
            }
        }
        puts [format "%-3s cells %s  link %s  proof %s  map %s" $corner \
            [dict get $fields cells] [dict get $fields link] [dict get $fields proof] [dict get $fields map]]
    }

    foreach failure $failures {
        puts "FAIL: $failure"
    }
    return [expr {[llength $failures] > 0}]
}

# the own map remade into FOLDER against the committed one
proc MacRemade {corner kit committed folder} {
    set made [ab::mac map own $corner $folder -by "abceff check mac"]
    set stale [MacStale $committed [dict get $made netlist]]
    set result [dict create map [format "%.1f s, %s" [dict get $made seconds] \
        [expr {$stale eq "" ? "as committed" : "stale"}]]]
    if {$stale ne ""} {
        dict set result failure "$stale at $corner"
    }
    return $result
}

# the mapping check of the committed netlist
proc MacMapping {corner kit committed folder} {
    set result [ab::mac check $committed $corner -out [file join $folder check]]
    set kinds [dict create own 0 "kit flip-flop" 0]
    dict for {type count} [dict get $result cells] {
        dict incr kinds [dict get $result kinds $type] $count
    }
    return [dict create \
        cells [format "%d (own %d, kit flip-flops %d)" \
            [tcl::mathop::+ {*}[dict values [dict get $result cells]]] \
            [dict get $kinds own] [dict get $kinds "kit flip-flop"]] \
        link [format "no warning, %d endpoints timed, longest path %s ns" \
            [dict get $result endpoints] [dict get $result path arrival]]]
}

# the committed netlist proved equal to the source, kit Liberty first
proc MacProof {corner kit committed folder} {
    global root
    try {
        set libraries [list [dict get $kit lib] {*}[dict get [ab::mac library $corner] files]]
        set proof [ab::proof equal [file join $root $::ab::mac::rtl] $committed $libraries \
            [file join $folder proof]]
        foreach key {result method seconds} {
            if {![dict exists $proof $key]} {
                error "ab::proof equal gave no $key"
            }
        }
    } on error {message options} {
        return -options $options "proof at $corner: $message"
    }
    return [dict create proof [format "%s (%s, %.1f s)" [dict get $proof result] \
        [dict get $proof method] [dict get $proof seconds]]]
}

# Empty when REMADE equals COMMITTED below the header lines of each, else
# the first line of COMMITTED at which they part.
proc MacStale {committed remade} {
    set shown [ab::mac shown $committed]
    if {![file isfile $committed]} {
        return "no committed netlist $shown"
    }
    set old [ab::slurp $committed]
    set new [ab::slurp $remade]
    set skip [ab::mac header $old]
    set old [lrange [split [regsub {\n$} $old ""] \n] $skip end]
    set new [lrange [split [regsub {\n$} $new ""] \n] [ab::mac header $new] end]
    for {set index 0} {$index < max([llength $old], [llength $new])} {incr index} {
        set present [list [expr {$index < [llength $old]}] [expr {$index < [llength $new]}]]
        if {$present eq {1 1} && [lindex $old $index] eq [lindex $new $index]} continue
        set pair [lmap lines [list $old $new] here $present {
            expr {$here ? "'[string trim [lindex $lines $index]]'" : "the end of the file"}
        }]
        return "committed netlist $shown differs from the remade map at line [expr {$skip + $index + 1}]: [join $pair " against "]"
    }
    return ""
}
