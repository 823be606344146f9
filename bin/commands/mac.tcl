# ------------------------------------------------------------------------------
# mac.tcl    abceff nets mac and abceff check mac
# ------------------------------------------------------------------------------
# Sourced by bin/abceff, whose option checks it uses.

# abceff nets mac writes the MAC maps, abceff nets the case nets
proc command_nets {arguments} {
    if {[lindex $arguments 0] eq "mac"} {
        return [nets_mac [lrange $arguments 1 end]]
    }
    return [nets_cases $arguments]
}

# ==============================================================================
# nets mac
# ==============================================================================
# The kit map at tt gives the fanout histogram and the receiver mix, and the
# own map of each corner the netlist whose paths are timed. Everything is
# made in build/mac first, so a failed map leaves the committed files alone.

proc nets_mac {arguments} {
    global root
    set command "abceff nets mac"
    set options [parse $command $arguments [dict create \
        -out [file join $root tests cases mac]]]
    set out [outFolder $command [dict get $options -out]]
    set kits [kits $command [ab::kit corners]]
    ab::mac need
    set build [file join $root build mac]

    # maps
    set made [dict create]
    set kit [ab::mac map kit tt [file join $build kit]]
    dict set made [ab::mac netlist kit tt] [dict get $kit netlist]
    puts [format "kit map at tt   %6.1f s" [dict get $kit seconds]]
    dict for {corner kit} $kits {
        set own [ab::mac map own $corner [file join $build $corner]]
        dict set made [ab::mac netlist own $corner] [dict get $own netlist]
        puts [format "own map at %-4s %6.1f s" $corner [dict get $own seconds]]
    }

    # fanout and receivers of the kit map
    set texts [MacCounts [dict get $made [ab::mac netlist kit tt]] \
        [file join [ab::mac shown $out] [ab::mac netlist kit tt]]]

    file mkdir $out
    dict for {name path} $made {
        ab::replace [file join $out $name] [ab::slurp $path]
    }
    dict for {name text} $texts {
        ab::replace [file join $out $name] $text
    }
    foreach name [concat [dict keys $made] [dict keys $texts]] {
        puts "wrote [ab::mac shown [file join $out $name]]"
    }
    return 0
}

# fanout.csv and receivers.csv of the kit map at NETLIST, named as SHOWN
proc MacCounts {netlist shown} {
    set directions [ab::netlist directions [list [dict get [ab::kit open -corner tt] lib]]]
    set fanouts [ab::netlist fanout [ab::netlist read $netlist] $directions]
    return [ab::netlist csv $fanouts "abceff nets mac" $shown]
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

    # the source against the testbench's model
    set failures {}
    try {
        set bench [ab::proof testbench [list [file join $root $::ab::mac::rtl]] \
            [file join $root build mac bench]]
        puts [format "rtl testbench %d checks passed, %.1f s" [dict get $bench checks] [dict get $bench seconds]]
    } on error {message options} {
        if {[ab::usage $options]} {
            return -options $options $message
        }
        puts "rtl testbench failed"
        lappend failures "testbench on [ab::mac shown [file join $root $::ab::mac::rtl]]: $message"
    }

    dict for {corner kit} $kits {
        set folder [file join $root build mac $corner]
        set committed [file join $root tests cases mac [ab::mac netlist own $corner]]
        set fields [dict create map failed cells - link failed gates failed proof failed]
        foreach step {MacRemade MacMapping MacGates MacProof} {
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
        puts [format "%-3s cells %s  link %s  testbench %s  proof %s  map %s" $corner \
            [dict get $fields cells] [dict get $fields link] [dict get $fields gates] \
            [dict get $fields proof] [dict get $fields map]]
    }

    # the kit map and its histogram, which the case nets draw on
    try {
        puts "kit [MacKit [file join $root tests cases mac] [file join $root build mac kit]]"
    } on error {message options} {
        if {[ab::usage $options]} {
            return -options $options $message
        }
        puts "kit map failed"
        lappend failures $message
    }

    foreach failure $failures {
        puts "FAIL: $failure"
    }
    return [expr {[llength $failures] > 0}]
}

# The kit map remade into FOLDER against the committed one, and the fanout
# histogram and receiver mix of the committed kit map against their files.
proc MacKit {cases folder} {
    set name [ab::mac netlist kit tt]
    set committed [file join $cases $name]
    set made [ab::mac map kit tt $folder -by "abceff check mac"]
    set stale [MacStale $committed [dict get $made netlist]]
    if {$stale ne ""} {
        error "$stale at tt"
    }

    set texts [MacCounts $committed [ab::mac shown $committed]]
    dict for {file text} $texts {
        set path [file join $cases $file]
        if {![file isfile $path]} {
            error "no committed [ab::mac shown $path]; write it with abceff nets mac"
        }
        if {[ab::slurp $path] ne $text} {
            error "[ab::mac shown $path] differs from the counts of [ab::mac shown $committed]; write it again with abceff nets mac"
        }
    }
    return [format "map %.1f s, as committed; %s and %s as counted" \
        [dict get $made seconds] {*}[dict keys $texts]]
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
    set kinds [dict create own 0 "kit flip-flop" 0 "kit inverter" 0]
    dict for {type count} [dict get $result cells] {
        dict incr kinds [dict get $result kinds $type] $count
    }
    set inverters [expr {[dict get $kinds "kit inverter"] ? ", kit inverters [dict get $kinds {kit inverter}]" : ""}]
    return [dict create \
        cells [format "%d (own %d, kit flip-flops %d%s)" \
            [tcl::mathop::+ {*}[dict values [dict get $result cells]]] \
            [dict get $kinds own] [dict get $kinds "kit flip-flop"] $inverters] \
        link [format "no warning, %d endpoints timed, longest path %s ns" \
            [dict get $result endpoints] [dict get $result path arrival]]]
}

# The committed netlist run through the testbench with the kit's cell
# models, so a fault of the Yosys passes that the proof shares with the map
# still shows.
proc MacGates {corner kit committed folder} {
    lassign [ab::proof models $kit] models defines
    try {
        set bench [ab::proof testbench [concat $models [list $committed]] \
            [file join $folder bench] -define $defines]
    } on error {message options} {
        return -options $options "gate-level testbench at $corner: $message"
    }
    return [dict create gates [format "%d checks passed" [dict get $bench checks]]]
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
