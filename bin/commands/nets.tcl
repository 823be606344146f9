# ------------------------------------------------------------------------------
# nets.tcl    abceff pi, abceff reduce and abceff check spef
# ------------------------------------------------------------------------------
# Sourced by bin/abceff, whose option checks it uses.

# ==============================================================================
# pi and reduce
# ==============================================================================

# Leading words that are not options are file names; the rest are options.
proc files {command arguments} {
    set files {}
    while {[llength $arguments] && ![string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments file]
        lappend files $file
    }
    if {![llength $files]} {
        ab::refuse "$command: no SPEF file named"
    }
    return [list $files $arguments]
}

# the kit, the library choice and the edge of pi and reduce
proc netOptions {command arguments extra} {
    set options [parse $command $arguments [dict merge \
        [dict create -corner tt -lib own -edge rise] $extra]]
    if {[llength [dict get $options -corner]] != 1} {
        ab::refuse "$command: -corner takes one corner (accepted: [join [ab::kit corners] ", "])"
    }
    if {[dict get $options -lib] ni {own kit}} {
        ab::refuse "$command: -lib must be own or kit, not '[dict get $options -lib]'"
    }
    if {[dict get $options -edge] ni [ab::pi edges]} {
        ab::refuse "$command: -edge must be [join [ab::pi edges] " or "], not '[dict get $options -edge]'"
    }
    dict set options kit [ab::kit open -corner [dict get $options -corner]]
    return $options
}

proc command_pi {arguments} {
    set command "abceff pi"
    lassign [files $command $arguments] paths arguments
    set options [netOptions $command $arguments {}]
    set kit [dict get $options kit]
    set spefs [lmap path $paths {ab::spef read $path}]

    # every net is reduced before the first line, so a refusal prints alone
    set rows {}
    foreach spef $spefs {
        foreach net [dict get $spef nets] {
            set reduction [ab::pi reduce $net \
                [ab::pi loads $kit $net [dict get $options -edge] -lib [dict get $options -lib]]]
            set driver [dict get $net driver]
            set record [dict get $net pins $driver]
            set cell [expr {[dict get $record type] eq "P" ? "port"
                : ([dict get $record cell] eq "" ? "no *D" : [ab::kit short [dict get $record cell]])}]
            lappend rows [list [dict get $net name] $cell $driver \
                [llength [ab::net loads $net]] \
                {*}[lmap key {y1 y2 y3 cnear rpi cfar} {dict get $reduction $key}]]
        }
    }

    if {![llength $rows]} {
        ab::refuse "$command: no D_NET in [join $paths ", "]"
    }

    set header [list net "driver cell" pin fanout "y1 (fF)" "y2 (fF ohm)" "y3 (fF ohm^2)" \
        "C_near (fF)" "R_pi (ohm)" "C_far (fF)"]
    set widths {}
    foreach column {0 1 2} {
        lappend widths [tcl::mathfunc::max {*}[lmap row [concat [list $header] $rows] {string length [lindex $row $column]}]]
    }
    lassign $widths name cell pin
    puts [format "%-*s  %-*s  %-*s %6s %11s %14s %16s %11s %11s %11s" $name [lindex $header 0] \
        $cell [lindex $header 1] $pin [lindex $header 2] {*}[lrange $header 3 end]]
    foreach row $rows {
        puts [format "%-*s  %-*s  %-*s %6d %11.4f %14.6g %16.6g %11.4f %11.3f %11.4f" \
            $name [lindex $row 0] $cell [lindex $row 1] $pin [lindex $row 2] {*}[lrange $row 3 end]]
    }
    return 0
}

proc command_reduce {arguments} {
    global root
    set command "abceff reduce"
    lassign [files $command $arguments] paths arguments
    if {[llength $paths] != 1} {
        ab::refuse "$command: one SPEF file at a time, not [llength $paths]"
    }
    set path [lindex $paths 0]
    set default [file join $root build reduced [file rootname [file tail $path]].rnet.spef]
    set options [netOptions $command $arguments [dict create -out $default]]
    set out [dict get $options -out]
    if {[file isdirectory $out]} {
        ab::refuse "$command: -out $out is a folder, not a file"
    }
    set kit [dict get $options kit]
    set spef [ab::spef read $path]

    # An R_NET names the driver's cell, which a port does not have.
    set reduced {}
    set ports {}
    foreach net [dict get $spef nets] {
        set driver [dict get $net driver]
        if {[dict get $net pins $driver type] eq "P"} {
            lappend ports [dict get $net name]
            continue
        }
        set loads [ab::pi loads $kit $net [dict get $options -edge] -lib [dict get $options -lib]]
        lappend reduced [ab::pi reduced $net [ab::pi reduce $net $loads]]
    }
    if {![llength $reduced]} {
        ab::refuse "$command: $path holds no D_NET driven by a cell to reduce"
    }
    set comments [list "written by abceff reduce [file tail $path] -corner [dict get $options -corner] -lib [dict get $options -lib] -edge [dict get $options -edge]" \
        "pi and Elmore delays with the receivers' [dict get $options -edge] pin capacitance"]
    file mkdir [file dirname $out]
    ab::replace $out [ab::spef write [dict get $spef design] {} $reduced $comments]
    foreach name $ports {
        puts "left out: net $name, driven by a port, which has no cell for *CELL"
    }
    puts "wrote $out ([llength $reduced] nets)"
    return 0
}

# ==============================================================================
# check spef
# ==============================================================================
# A failing row fails the command unless signoff/pending lists it, because a
# listed miss stays in the check and is printed, but does not fail CI.

proc check_spef {arguments} {
    global root
    set command "abceff check spef"
    set options [parse $command $arguments [dict create \
        -corner [ab::kit corners] -out [file join $root build spefcheck] -markdown 0]]
    set out [outFolder $command [dict get $options -out]]
    set markdown [dict get $options -markdown]
    if {![string is boolean -strict $markdown]} {
        ab::refuse "$command: -markdown must be 0 or 1, not '$markdown'"
    }
    set kits [kits $command [dict get $options -corner]]
    ab::sta need
    set pending [ab::report pending [file join $root signoff pending]]

    set rows {}
    dict for {corner kit} $kits {
        lappend rows {*}[ab::spefcheck run $kit $out]
    }
    file mkdir $out
    ab::replace [file join $out pi.csv] [ab::spefcheck csv $rows]
    if {$markdown} {
        puts [ab::spefcheck markdown $rows]
    }

    puts [format "%-8s %-6s %-22s %s" net corner "worst pi difference" "largest at"]
    foreach row [ab::spefcheck worst $rows] {
        set worst [dict get $row worst]
        puts [format "%-8s %-6s %-22s %s %s %s" [dict get $row net] [dict get $row corner] \
            [expr {$worst eq "" ? "no pi" : [format %+.2e%% $worst]}] \
            [dict get $row form] [dict get $row edge] [dict get $row arc]]
    }

    set status 0
    foreach row $rows {
        if {[dict get $row pass]} continue
        set what [format "%s %s %s %s %s: %s" [dict get $row net] [dict get $row corner] \
            [dict get $row form] [dict get $row edge] [dict get $row arc] [dict get $row why]]
        if {[ab::spefcheck listed $row $pending] ne ""} {
            puts "listed miss: $what"
        } else {
            puts "FAIL: $what"
            set status 1
        }
    }
    foreach key [ab::spefcheck stale $rows $pending] {
        puts "FAIL: signoff/pending lists $key, under which nothing fails; remove the row"
        set status 1
    }
    set kit [lindex [dict values $kits] 0]
    foreach problem [ab::spefcheck committed $kit [ab::spefcheck fixtures $kit]] {
        puts "FAIL: $problem"
        set status 1
    }
    puts "rows [llength $rows], written to [file join $out pi.csv]"
    return $status
}
