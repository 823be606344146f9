# ------------------------------------------------------------------------------
# lookup.tcl    table lookup of a driver's delay and transition
# ------------------------------------------------------------------------------

namespace eval ab::lookup {
    namespace ensemble create -map {
        value  ::ab::lookup::value
        check  ::ab::lookup::check
        pair   ::ab::lookup::pair
        paired ::ab::lookup::paired
    }
}

# ==============================================================================
# Tables
# ==============================================================================
# A table is a dict of index_1 (input slews), index_2 (loads) and values, one
# row for each index_1 point, as ab::liberty table and ab::shield give it.

# check TABLE WHAT
# Refuses a table whose axes are not increasing numbers or whose rows do not
# fill the grid, naming WHAT.
proc ab::lookup::check {table what} {
    foreach field {index_1 index_2 values} {
        if {[catch {dict exists $table $field} present] || !$present} {
            ab::refuse "$what: the table has no $field (a table holds index_1, index_2 and values)"
        }
    }
    foreach axis {index_1 index_2} {
        set points [dict get $table $axis]
        if {[catch {llength $points} count] || !$count} {
            ab::refuse "$what: $axis holds no point"
        }
        set last ""
        foreach point $points {
            if {[ab::number $point] eq ""} {
                ab::refuse "$what: $axis point '$point' is not a number"
            }
            if {$last ne "" && $point <= $last} {
                ab::refuse "$what: $axis is not increasing ([join $points " "])"
            }
            set last $point
        }
    }
    set rows [dict get $table values]
    set width [llength [dict get $table index_2]]
    if {[catch {llength $rows} count] || $count != [llength [dict get $table index_1]]} {
        ab::refuse "$what: [expr {[string is integer -strict $count] ? $count : "unreadable"}] rows\
            for [llength [dict get $table index_1]] index_1 points"
    }
    set number 0
    foreach row $rows {
        incr number
        if {[catch {llength $row} count] || $count != $width} {
            ab::refuse "$what: row $number holds [expr {[string is integer -strict $count] ? $count : "unreadable"}]\
                values for $width index_2 points"
        }
        foreach value $row {
            if {[ab::number $value] eq ""} {
                ab::refuse "$what: row $number value '$value' is not a number"
            }
        }
    }
    return $table
}

# value TABLE SLEW LOAD ?WHAT?
# Bilinear on index_1 and index_2, extrapolated from the nearest two points
# outside the grid, constant along an axis of one point: ab::liberty lookup,
# which the grid refinement uses too.
proc ab::lookup::value {table slew load {what "lookup"}} {
    check $table $what
    foreach name {slew load} {
        if {[ab::number [set $name]] eq ""} {
            ab::refuse "$what: $name '[set $name]' is not a number"
        }
    }
    return [ab::liberty lookup $table $slew $load]
}

# ==============================================================================
# Arc tables
# ==============================================================================

# pair DRIVER OUTPUT RELATED SENSE EDGE
# The delay and transition tables of one arc and output edge of a driver
# record (ab::shield driver or kit): {delay TABLE transition TABLE}.
proc ab::lookup::pair {driver output related sense edge} {
    if {$edge ni {rise fall}} {
        ab::refuse "unknown edge $edge (accepted: rise, fall)"
    }
    if {![dict exists $driver $output]} {
        ab::refuse "no output $output (accepted: [join [dict keys $driver] ", "])"
    }
    foreach arc [dict get $driver $output arcs] {
        if {[dict get $arc related_pin] ne $related || [dict get $arc timing_sense] ne $sense} continue
        set what "$related to $output ($sense)"
        return [dict create \
            delay      [check [dict get $arc cell_$edge] "$what cell_$edge"] \
            transition [check [dict get $arc ${edge}_transition] "$what ${edge}_transition"]]
    }
    ab::refuse "no table of $related to $output ($sense)\
        (accepted: [join [lmap arc [dict get $driver $output arcs] {
            string cat [dict get $arc related_pin] " " [dict get $arc timing_sense]}] ", "])"
}

# paired STATES OUTPUT RELATED SENSE EDGE
# The transition table that the delay state of each entry has on its own,
# from the rows of a states file (ns and pF), in ns and fF.
proc ab::lookup::paired {states output related sense edge} {
    set entries [dict create]
    foreach row $states {
        if {[dict get $row output] ne $output || [dict get $row related_pin] ne $related
            || [dict get $row timing_sense] ne $sense || [dict get $row edge] ne $edge} continue
        set slew [dict get $row input_net_transition]
        set load [expr {[dict get $row total_output_net_capacitance] * 1000.0}]
        dict set entries $slew $load [dict get $row delay_state_transition]
    }
    set what "states of $related to $output ($sense), $edge"
    if {![dict size $entries]} {
        ab::refuse "$what: the states file has no entry"
    }
    set slews [lsort -real [dict keys $entries]]
    set loads [lsort -real [dict keys [dict get $entries [lindex $slews 0]]]]
    set rows {}
    foreach slew $slews {
        if {[lsort -real [dict keys [dict get $entries $slew]]] ne $loads} {
            ab::refuse "$what: the entries at slew $slew do not hold the loads of slew [lindex $slews 0]"
        }
        lappend rows [lmap load $loads {dict get $entries $slew $load}]
    }
    return [check [dict create index_1 $slews index_2 $loads values $rows] $what]
}
