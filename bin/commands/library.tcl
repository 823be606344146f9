# ------------------------------------------------------------------------------
# library.tcl    abceff lib and abceff sample
# ------------------------------------------------------------------------------
# Sourced by bin/abceff, whose option checks it uses.

# ==============================================================================
# Characterisation
# ==============================================================================

# One line for each batch of simulations. The round number is padded to the
# width of the most rounds and the names to the longest accepted name, so
# the lines of a run stay in columns.
proc progress {info} {
    set rounds [dict get $info rounds]
    set cellWidth [tcl::mathfunc::max {*}[lmap name [ab::kit cells] {string length $name}]]
    set cornerWidth [tcl::mathfunc::max {*}[lmap name [ab::kit corners] {string length $name}]]
    puts [format "round %*d of at most %d   %-*s %-*s %5d of %5d points   %5d from cache   %7.1f s CPU" \
        [string length $rounds] [dict get $info round] $rounds \
        $cellWidth [dict get $info cell] $cornerWidth [dict get $info corner] \
        [dict get $info done] [dict get $info total] [dict get $info hits] [dict get $info cpu]]
    flush stdout
}

# Shared by lib and sample. SPECS is a list of {kit cell} pairs. A cell that
# misses its arc bound between grid points or the kit median bound is left
# out, and its old file in OUT is deleted, so that no stale library stands in
# for it. Returns the cell-corners left out, as {cell corner} pairs.
proc characterise {specs out jobs} {
    set leftOut {}
    ab::bench reset
    set outcomes [ab::arc build $specs -jobs $jobs -progress progress]

    # kit median of each cell, judged corner by corner
    set verdicts [ab::kitdiff verdicts $specs $outcomes]

    # write or leave out
    set bound [format %g [ab::kitdiff bound]]
    foreach spec $specs outcome $outcomes {
        lassign $spec kit cell
        set corner [dict get $kit corner]
        set full [ab::kit full $cell]
        set folder [file join $out $corner]
        set path [file join $folder $full.lib]
        set pending "list it in signoff/pending as [ab::report present $full $corner]"

        # the states file is written for a cell that is left out too
        file mkdir $folder
        set states [file join $folder $full.states.csv]
        ab::replace $states [ab::states text $kit $cell $outcome]

        foreach miss [dict get $outcome misses] {
            set timeScale [dict get [ab::kit header $kit] time_scale]
            set worst [dict get $miss worst]
            puts [format "miss: %s %s %s %s: %s %.2f%% (%.2f ps) at slew %.4g, load %.4g" \
                $cell $corner [dict get $miss arc] [dict get $miss edge] [dict get $worst kind] \
                [dict get $worst percent] [expr {[dict get $worst absolute] * $timeScale * 1e12}] \
                [dict get $worst slew] [dict get $worst load]]
        }
        if {[dict get $outcome cell] eq ""} {
            file delete $path
            puts "left out: $cell at $corner, an arc misses its bound between grid points; $pending"
            lappend leftOut [list $cell $corner]
            continue
        }

        set verdict [dict get $verdicts $corner $full]
        set median [format "kit median %.2f%% on the kit grid, %.2f%% over every own entry" \
            [dict get $verdict median] [dict get $verdict pooled]]
        set near [expr {[dict get $verdict near] ? " (within half a point of it)" : ""}]
        if {![dict get $verdict written]} {
            file delete $path
            puts "left out: $cell at $corner, $median, above the $bound% bound$near; $pending"
            lappend leftOut [list $cell $corner]
            continue
        }
        ab::replace $path [ab::arc library $kit $cell $outcome]
        if {$near ne ""} {
            set near ", within half a point of the $bound% bound"
        }
        puts "wrote $path and [file tail $states] ([dict get $outcome points] points, $median$near)"
    }

    runStats
    return $leftOut
}

# the bench totals of the run, one line
proc runStats {} {
    set stats [ab::bench stats]
    puts [format "runs %d, from cache %d, batches %d, cpu %.1f s, ngspice wall %.1f s of which model loading %.1f s" \
        [dict get $stats runs] [dict get $stats hits] [dict get $stats batches] \
        [dict get $stats cpu] [dict get $stats wall] [dict get $stats load]]
}

# ==============================================================================
# lib
# ==============================================================================

proc command_lib {arguments} {
    global root
    set command "abceff lib"
    set options [parse $command $arguments [dict create \
        -corner [ab::kit corners] -cells [ab::kit cells] -out [file join $root liberty] -jobs "" -require 0]]
    set jobs [jobs $command [dict get $options -jobs]]
    set out [outFolder $command [dict get $options -out]]
    set cells [cellNames $command [dict get $options -cells]]
    set kits [kits $command [dict get $options -corner]]
    set require [dict get $options -require]
    if {$require ni {0 1}} {
        ab::refuse "$command: -require must be 0 or 1, not '$require'"
    }

    # A fault's build must write its cell, or its check would judge nothing.
    set leftOut [characterise [specs $kits $cells] $out $jobs]
    if {$require && [llength $leftOut]} {
        puts "FAIL: -require 1, and [join [lmap pair $leftOut {join $pair " at "}] ", "] left out"
        return 1
    }
    return 0
}

# ==============================================================================
# sample
# ==============================================================================
# The sample is rebuilt only where the committed library holds the cell,
# because signoff's rebuilt check compares each rebuilt file with its
# committed twin. It must hold groups of every side-state count that
# ab::kit groups names, or a fault in the handling of many states could
# pass CI unseen.

proc command_sample {arguments} {
    global root
    set command "abceff sample"
    set options [parse $command $arguments [dict create \
        -out [file join $root build liberty] -jobs ""]]
    set jobs [jobs $command [dict get $options -jobs]]
    set out [outFolder $command [dict get $options -out]]
    set kits [kits $command [ab::kit corners]]
    set pairs [ab::kit sample $root]

    set specs {}
    set sizes {}
    foreach pair $pairs {
        lassign $pair cell corner
        set kit [dict get $kits $corner]
        lappend specs [list $kit $cell]
        foreach arc [ab::arc list [ab::kit cell $kit $cell]] {
            lappend sizes [llength [dict get $arc states]]
        }
    }
    set lacking {}
    foreach size [ab::kit groups] {
        if {$size ni $sizes} {
            lappend lacking $size
        }
    }
    if {[llength $lacking]} {
        ab::refuse "$command: the committed library leaves the sample ([join [lmap pair $pairs {join $pair " at "}] ", "]) without a group of [join $lacking " or "] side states; the sample must hold groups of [join [ab::kit groups] ", "]"
    }

    # files of cell-corners outside the sample are old
    foreach corner [ab::kit corners] {
        foreach cell [ab::kit cells] {
            if {[list $cell $corner] in $pairs} continue
            foreach suffix {.lib .states.csv} {
                file delete [file join $out $corner [ab::kit full $cell]$suffix]
            }
        }
    }

    puts "sample: [join [lmap pair $pairs {join $pair " at "}] ", "]"
    characterise $specs $out $jobs
    return 0
}
