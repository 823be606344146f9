# ------------------------------------------------------------------------------
# playback.tcl    abceff playback
# ------------------------------------------------------------------------------
# Sourced by bin/abceff, whose option checks it uses.

# ==============================================================================
# Case nets
# ==============================================================================

# rows of tests/cases/nets/index.csv: name, cell, pin and, for each corner
# and edge, the class or "not counted"
proc caseIndex {path} {
    set lines [split [string trimright [ab::slurp $path] \n] \n]
    set header ""
    set rows {}
    set number 0
    foreach line $lines {
        incr number
        if {[string match #* $line]} continue
        set fields [split $line ,]
        if {$header eq ""} {
            set header $fields
            foreach column {name cell pin} {
                if {$column ni $header} {
                    ab::refuse "$path:$number: the header has no column $column"
                }
            }
            continue
        }
        if {[llength $fields] != [llength $header]} {
            ab::refuse "$path:$number: [llength $fields] fields, expected [llength $header]"
        }
        set row [dict create]
        foreach column $header field $fields {
            dict set row $column $field
        }
        lappend rows $row
    }
    if {![llength $rows]} {
        ab::refuse "$path: no case net"
    }
    return $rows
}

# the one D_NET of a case net's SPEF file
proc caseNet {folder name} {
    set spef [ab::spef read [file join $folder $name.spef]]
    if {[llength [dict get $spef nets]] != 1} {
        ab::refuse "[file join $folder $name.spef]: a case net file holds one D_NET, not [llength [dict get $spef nets]]"
    }
    return [lindex [dict get $spef nets] 0]
}

# ==============================================================================
# Selection
# ==============================================================================
# A job is a net, its source name, a corner, an edge and the class. Case
# nets play where index.csv counts them; a net from another SPEF file plays
# at each corner and edge where its total capacitance is within the limit of
# ab::shield drive, with the kit's tables where the own library leaves its
# driver out.

# The tables (ab::shield drive) and states file of a driver at a corner,
# read once a run and shared by the job selection and the points.
proc playDriver {kit cell} {
    global root playDrivers
    set key [list [dict get $kit corner] $cell]
    if {![info exists playDrivers($key)]} {
        set playDrivers($key) [list [ab::shield drive $root $kit $cell] \
            [ab::states read [file join $root liberty [dict get $kit corner] $cell.states.csv]]]
    }
    return $playDrivers($key)
}

proc playJobs {command options folder pins kits} {
    set cells [lmap cell [dict get $options -cells] {ab::kit full $cell}]
    set corners [dict get $options -corner]
    set named [dict get $options -nets]
    set index [caseIndex [file join $folder index.csv]]
    set known [lmap row $index {dict get $row name}]
    set jobs {}

    # case nets by name, all of them by default
    set wanted [expr {[llength $named] ? {} : $known}]
    set files {}
    foreach item $named {
        if {$item in $known} {
            lappend wanted $item
        } elseif {[file isfile $item]} {
            lappend files $item
        } else {
            ab::refuse "$command: -nets $item is neither a case net of $folder nor a SPEF file"
        }
    }
    foreach row $index {
        if {[dict get $row name] ni $wanted || [dict get $row cell] ni $cells} continue
        set net ""
        foreach corner $corners {
            foreach edge {rise fall} {
                set column class_${corner}_$edge
                if {![dict exists $row $column]} {
                    ab::refuse "$command: [file join $folder index.csv] has no column $column"
                }
                set class [dict get $row $column]
                if {$class ni [ab::shield classes]} continue
                if {$net eq ""} {
                    set net [caseNet $folder [dict get $row name]]
                }
                lappend jobs [dict create net $net source [dict get $row name] corner $corner edge $edge class $class]
            }
        }
    }

    # nets the user brings
    foreach path $files {
        foreach net [dict get [ab::spef read $path] nets] {
            lappend jobs {*}[ForeignJobs $command $net $path $kits $pins]
        }
    }
    if {![llength $jobs]} {
        ab::refuse "$command: no net is counted for [join [lmap cell $cells {ab::kit short $cell}] ", "] at [join $corners ", "]"
    }
    return $jobs
}

proc ForeignJobs {command net path kits pins} {
    global root
    set driver [dict get $net driver]
    set cell [dict get $net pins $driver cell]
    if {$cell ni [lmap name [ab::kit cells] {ab::kit full $name}]} {
        ab::refuse "$path: net [dict get $net name] is driven by '$cell', not by a cell of abceff (accepted: [join [ab::kit cells] ", "])"
    }
    set output [lindex [split $driver :] end]
    set jobs {}
    dict for {corner kit} $kits {
        set library [dict get [lindex [playDriver $kit $cell] 0] library]
        foreach edge {rise fall} {
            set figure [ab::shield ratio $library $output $edge $net [ab::pins capacitances [ab::pins loads $pins $net $corner $edge]]]
            set total [dict get $figure y1]
            set limit [dict get $library $output max_capacitance]
            if {$total > $limit} {
                puts [format "%s: net %s is not played at %s %s: %.2f fF is above max_capacitance %.2f fF" \
                    $path [dict get $net name] $corner $edge $total $limit]
                continue
            }
            lappend jobs [dict create net $net source $path:[dict get $net name] corner $corner edge $edge \
                class [ab::shield class [dict get $figure rho]]]
        }
    }
    return $jobs
}

# The CI sample keeps the jobs of each corner's sample cells (CELLS, corner ->
# cells), the first of each cell, corner, edge and class, and the first
# playback slew.
proc sampleJobs {jobs cells} {
    set seen [dict create]
    set kept {}
    foreach job $jobs {
        set net [dict get $job net]
        set cell [dict get $net pins [dict get $net driver] cell]
        if {[ab::kit short $cell] ni [dict get $cells [dict get $job corner]]} continue
        set key [list $cell [dict get $net driver] \
            [dict get $job corner] [dict get $job edge] [dict get $job class]]
        if {[dict exists $seen $key]} continue
        dict set seen $key 1
        lappend kept $job
    }
    return $kept
}

# the points of each arc at its first playback slew
proc FirstSlew {points} {
    set first [dict create]
    foreach point $points {
        set arc [dict get $point arc]
        set key [list [dict get $arc related_pin] [dict get $arc timing_sense]]
        if {![dict exists $first $key] || [dict get $point slew] < [dict get $first $key]} {
            dict set first $key [dict get $point slew]
        }
    }
    return [lmap point $points {
        set arc [dict get $point arc]
        if {[dict get $point slew] != [dict get $first [list [dict get $arc related_pin] [dict get $arc timing_sense]]]} continue
        set point
    }]
}

# ==============================================================================
# playback
# ==============================================================================

proc playProgress {corner info} {
    puts [format "playback %-3s %-40s %5d of %5d points   %5d from cache   %7.1f s CPU" $corner \
        [dict get $info name] [dict get $info done] [dict get $info total] [dict get $info hits] [dict get $info cpu]]
    flush stdout
}

# the -sample flag of playback and verdict, 0 or 1; the sample sets -cells
# in the options held in OPTIONSVAR
proc playSample {command optionsVar} {
    upvar 1 $optionsVar options
    set sample [dict get $options -sample]
    if {$sample ni {0 1}} {
        ab::refuse "$command: -sample must be 0 or 1, not '$sample'"
    }
    if {$sample} {
        dict set options -cells [lsort -unique [concat {*}[dict values [ab::verdict sample]]]]
    }
    return $sample
}

# the -out folder of playback and verdict, build/verdict by default
proc playOut {command options} {
    global root
    set out [dict get $options -out]
    if {$out eq ""} {
        set out [file join $root build verdict]
    }
    return [outFolder $command $out]
}

# The points of every selected net, by corner, each with its class and
# tables, before the first run, so that a refusal comes first. SLEWS (ns)
# replace the playback slews where given; the sample takes the first.
proc playPoints {command options kits sample slews} {
    global root
    set folder [file join $root tests cases nets]
    set pins [ab::pins read [file join $folder pins.csv]]
    set selected [playJobs $command $options $folder $pins $kits]
    if {$sample} {
        set selected [sampleJobs $selected [ab::verdict sample]]
    }
    set byCorner [dict create]
    foreach job $selected {
        set corner [dict get $job corner]
        set kit [dict get $kits $corner]
        set net [dict get $job net]
        set cell [dict get $net pins [dict get $net driver] cell]
        lassign [playDriver $kit $cell] drive states
        set points [ab::verdict points $kit $net [dict get $drive library] $states $pins [dict get $job edge] \
            -source [dict get $job source] -slews $slews]
        if {$sample && ![llength $slews]} {
            set points [FirstSlew $points]
        }
        foreach point $points {
            dict set point class [dict get $job class]
            dict set point tables [dict get $drive tables]
            dict lappend byCorner $corner $point
        }
    }
    return $byCorner
}

proc command_playback {arguments} {
    global root
    set command "abceff playback"
    set options [parse $command $arguments [dict create \
        -corner [ab::kit corners] -cells [ab::kit cells] -nets {} -jobs "" -sample 0 -out ""]]
    set kits [kits $command [dict get $options -corner]]
    dict set options -cells [cellNames $command [dict get $options -cells]]
    set jobs [jobs $command [dict get $options -jobs]]
    set sample [playSample $command options]
    set out [playOut $command $options]
    set byCorner [playPoints $command $options $kits $sample {}]

    set status 0
    ab::bench reset
    dict for {corner points} $byCorner {
        set kit [dict get $kits $corner]
        set figures [ab::play run $kit $points -jobs $jobs -progress [list playProgress $corner]]
        set rows {}
        foreach point $points figure $figures {
            dict set point figures $figure
            dict set point errors [ab::verdict errors $figure]
            lappend rows $point
        }
        set path [file join $out $corner playback.csv]
        file mkdir [file dirname $path]
        ab::replace $path [ab::verdict csv $rows [list "Written by abceff playback [join $arguments]"]]
        PlayReport $corner $rows
        puts "wrote $path"
    }
    runStats
    return $status
}

# the summary of each cell, corner and class, then every finding
proc PlayReport {corner rows} {
    set columns {receiver pct receiver ps pi pct pi ps pi_slew pct pi_slew ps sink ps}
    puts ""
    puts "median / worst of each cell and class: receiver is d_tree against d_real, pi d_pi against d_tree,"
    puts "pi slew s_pi against s_tree, sink the sink of the largest difference between the tree and real copies"
    puts [format "%-9s %-3s %-18s %-8s %6s  %-17s %-17s %-17s %-17s %-17s %-17s %-17s" cell corner class tables points \
        "receiver %" "receiver ps" "pi %" "pi ps" "pi slew %" "pi slew ps" "sink ps"]
    foreach line [ab::verdict summary $rows] {
        set fields {}
        foreach {kind unit} $columns {
            lappend fields [format "%7.2f / %7.2f" [dict get $line $kind median_$unit] [dict get $line $kind worst_$unit]]
        }
        puts [format "%-9s %-3s %-18s %-8s %6d  %-17s %-17s %-17s %-17s %-17s %-17s %-17s" \
            [ab::kit short [dict get $line cell]] [dict get $line corner] [dict get $line class] \
            [dict get $line tables] [dict get $line points] {*}$fields]
    }
    set findings 0
    foreach row $rows {
        set beyond {}
        foreach kind {receiver sink pi pi_slew} name {"receiver" "worst sink" "pi" "pi slew"} {
            set error [dict get $row errors $kind]
            if {[ab::verdict outside $error]} {
                lappend beyond [format "%s %+.2f%% (%+.2f ps)" $name [dict get $error pct] [dict get $error ps]]
            }
        }
        if {![llength $beyond]} continue
        incr findings
        set arc [dict get $row arc]
        puts [format "finding: %s %s from %s (%s) %s at %s, net %s, slew %s, rho %.3g: %s" \
            [ab::kit short [dict get $row cell]] [dict get $arc output] [dict get $arc related_pin] \
            [dict get $arc timing_sense] [dict get $row edge] $corner [dict get $row source] \
            [dict get $row slew] [dict get $row rho] [join $beyond ", "]]
    }
    puts "$corner: [llength $rows] points, $findings findings beyond 5% or 2 ps"
}

# ==============================================================================
# check playback
# ==============================================================================
# The pi of a fanout-1 li1 chain whose rho is near 1 must give the tree's
# delay and transition at the driver within the bound of a point, at every
# arc and playback slew. Swapping C_near and C_far moves that delay by about
# half.

proc check_playback {arguments} {
    global root
    set command "abceff check playback"
    set options [parse $command $arguments [dict create -jobs ""]]
    set jobs [jobs $command [dict get $options -jobs]]
    lassign [ab::verdict fixture] name corner edge
    set folder [file join $root tests cases nets]
    set pins [ab::pins read [file join $folder pins.csv]]
    set net [caseNet $folder $name]
    set kit [ab::kit open -corner $corner]
    set cell [dict get $net pins [dict get $net driver] cell]
    set drive [ab::shield drive $root $kit $cell]
    if {[dict get $drive tables] ne "own"} {
        ab::refuse "$command: [ab::kit short $cell] is left out at $corner, so the chain $name cannot be played"
    }
    set library [dict get $drive library]
    set states [ab::states read [file join $root liberty $corner $cell.states.csv]]
    set points [ab::verdict points $kit $net $library $states $pins $edge]
    set figures [ab::play run $kit $points -jobs $jobs -progress [list playProgress $corner]]

    set failed 0
    foreach point $points figure $figures {
        set errors [ab::verdict errors $figure]
        set arc [dict get $point arc]
        set where [format "%s %s from %s (%s) %s at %s, slew %s, rho %.3g" [ab::kit short $cell] \
            [dict get $arc output] [dict get $arc related_pin] [dict get $arc timing_sense] $edge $corner \
            [dict get $point slew] [dict get $point rho]]
        foreach kind {pi pi_slew} what {delay transition} {
            set error [dict get $errors $kind]
            if {[ab::verdict outside $error]} {
                puts [format "%s: pi %s off by %+.2f%% (%+.2f ps) on the chain %s" $where $what \
                    [dict get $error pct] [dict get $error ps] $name]
                set failed 1
            } else {
                puts [format "%s: pi %s %+.2f%% (%+.2f ps)" $where $what [dict get $error pct] [dict get $error ps]]
            }
        }
    }
    if {$failed} {
        puts "pi playback of $name: a figure beyond 5% or 2 ps"
        return 1
    }
    puts "pi playback of $name: [llength $points] points within 5% or 2 ps"
    return 0
}
