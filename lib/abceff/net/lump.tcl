# ------------------------------------------------------------------------------
# lump.tcl    lumped replay of a driver into its Ceff
# ------------------------------------------------------------------------------

namespace eval ab::lump {
    namespace ensemble create -map {
        run ::ab::lump::run
    }
}

# ==============================================================================
# Replay
# ==============================================================================
# run KIT POINTS ?-jobs N? ?-build DIR? ?-progress CMD?
# Each point holds cell, arc (as ab::arc list gives it), state (a
# sensitizing state of the arc), edge, slew (library units) and load (fF).
# The points run on the arc bench of the characteriser (decks/arc.sp, its
# batches, cache and retry) with the load as the output capacitor. Returns
# one dict of delay and transition (library units) for each point, in order.

proc ab::lump::run {kit points args} {
    set options [ab::options "ab::lump run" $args {-jobs "" -build "" -progress ""}]
    if {![llength $points]} {
        ab::refuse "ab::lump run: no points given (a list of point dicts)"
    }
    set scale [expr {[dict get [ab::kit header $kit] capacitance_scale] * 1e15}]

    # arc bench points of each cell
    set jobs [dict create]
    set members [dict create]
    set keys {}
    set place 0
    foreach point $points {
        incr place
        foreach field {cell arc state edge slew load} {
            if {![dict exists $point $field]} {
                ab::refuse "ab::lump: point $place has no $field (a point holds cell, arc, state, edge, slew and load)"
            }
        }
        set cell [ab::kit short [dict get $point cell]]
        set arc [dict get $point arc]
        set wanted [lsort -stride 2 [dict get $point state]]
        if {$wanted ni [lmap state [dict get $arc states] {lsort -stride 2 $state}]} {
            ab::refuse "ab::lump: point $place holds [ab::states format [dict get $point state]],\
                which is not a sensitizing state of [dict get $arc related_pin] to [dict get $arc output]"
        }
        set load [ab::number [dict get $point load]]
        if {$load eq "" || $load <= 0.0} {
            ab::refuse "ab::lump: point $place load '[dict get $point load]' is not a positive capacitance in fF"
        }
        if {![dict exists $jobs $cell]} {
            dict set jobs $cell [ab::arc::Job $kit $cell]
        }
        set benchPoint [ab::arc::Point $arc [dict get $point state] [dict get $point edge] \
            [dict get $point slew] [expr {$load / $scale}]]
        dict lappend members $cell $benchPoint
        lappend keys [list $cell [dict get $benchPoint key]]
    }

    # one run of every batch
    set batches {}
    set owners {}
    dict for {cell list} $members {
        foreach batch [ab::deck batches [dict get $jobs $cell] $list "lump $cell [dict get $kit corner]"] {
            lappend batches $batch
            lappend owners $cell
        }
    }
    set results [ab::bench run [lmap batch $batches {dict remove $batch source}] \
        -jobs [dict get $options -jobs] -build [dict get $options -build] \
        -progress [dict get $options -progress]]

    set figures [dict create]
    foreach batch $batches owner $owners result $results {
        set job [dict get $jobs $owner]
        foreach benchPoint [dict get $batch source] {
            set key [dict get $benchPoint key]
            set derived [ab::deck derive $job $benchPoint [dict get $result $key]]
            dict set figures [list $owner $key] [dict create \
                delay [dict get $derived delay] transition [dict get $derived transition]]
        }
    }
    return [lmap key $keys {dict get $figures $key}]
}
