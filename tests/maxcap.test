# ------------------------------------------------------------------------------
# maxcap.test    max_capacitance against every side state
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [Scratch maxcap]

# ==============================================================================
# Hand interpolation
# ==============================================================================
# max_capacitance must be the load at which the largest transition over
# every sensitizing state, on any row whose input slew is at or below
# default_max_transition, reaches that limit. The tables hold the largest
# transition only over the states that pruning kept, so every state of every
# group is run here at the two loads of the table around the written value,
# and the largest is interpolated by hand in load.

# interpolation of one row between two loads
proc Between {x0 x1 a b x} {
    expr {$a + ($b - $a) * ($x - $x0) / ($x1 - $x0)}
}

# the loads around a value on an axis, as indices; the last interval when
# the value is the last load
proc Around {loads value} {
    for {set j 1} {$j < [llength $loads]} {incr j} {
        if {[lindex $loads $j] >= $value} {
            return [list [expr {$j - 1}] $j]
        }
    }
    error "load $value lies beyond the axis [list $loads]"
}

# Every state at the loads around max_capacitance on every row at or below
# the limit. Returns the figures of the worst row and a verdict.
proc AllStates {corner cell} {
    global root scratch
    set kit [ab::kit open -corner $corner]
    set path [file join $root liberty $corner [ab::kit full $cell].lib]
    set tree [ab::liberty parse [Slurp $path] $path]
    set library [ab::liberty group $tree library]
    set limit [ab::liberty attr $library default_max_transition]
    set pin [ab::liberty group [ab::liberty group $library cell] pin Y]
    set written [ab::number [ab::liberty attr $pin max_capacitance]]

    set job [ab::arc::Job $kit $cell]
    set points {}
    set rows {}
    set lastLoad 1
    foreach timing [ab::liberty groups $pin timing] {
        set related [ab::liberty attr $timing related_pin]
        set sense [ab::liberty attr $timing timing_sense]
        set arc {}
        foreach candidate [dict get $job arcs] {
            if {[dict get $candidate related_pin] eq $related && [dict get $candidate timing_sense] eq $sense} {
                set arc $candidate
            }
        }
        if {$arc eq {}} {
            error "$path: no arc of $cell from $related ($sense)"
        }
        foreach edge {rise fall} {
            set table [ab::liberty table [ab::liberty group $timing ${edge}_transition]]
            set loads [dict get $table index_2]
            if {$written < [lindex $loads end]} {
                set lastLoad 0
            }
            lassign [Around $loads $written] j0 j1
            foreach slew [dict get $table index_1] {
                if {$slew > $limit} continue
                set row [list $arc $edge $slew [lindex $loads $j0] [lindex $loads $j1]]
                lappend rows $row
                foreach load [lrange $row 3 4] {
                    foreach state [dict get $arc states] {
                        lappend points [ab::arc::Point $arc $state $edge $slew $load]
                    }
                }
            }
        }
    }

    # run
    set values [dict create]
    set batches [ab::deck batches $job $points maxcap]
    set results [ab::bench run [lmap batch $batches {dict remove $batch source}] \
        -build [file join $scratch build] -jobs 2]
    foreach batch $batches result $results {
        foreach point [dict get $batch source] {
            set derived [ab::deck derive $job $point [dict get $result [dict get $point key]]]
            dict set values [dict get $point key] [dict get $derived transition]
        }
    }

    # the largest transition of each row at the written load
    set worst ""
    foreach row $rows {
        lassign $row arc edge slew x0 x1
        set largest {}
        foreach load [list $x0 $x1] {
            set most ""
            foreach state [dict get $arc states] {
                set value [dict get $values [dict get [ab::arc::Point $arc $state $edge $slew $load] key]]
                if {$most eq "" || $value > $most} {
                    set most $value
                }
            }
            lappend largest $most
        }
        set value [Between $x0 $x1 {*}$largest $written]
        if {$worst eq "" || $value > [lindex $worst 0]} {
            set worst [list $value [ab::arc::ArcName $arc] $edge $slew]
        }
    }
    return [list $limit $written [llength $points] $worst $lastLoad]
}

# The worst row must reach the limit within 0.1% at the written load, and no
# row may pass it, unless the written value is the last load of the grid.
proc Verdict {limit written worst lastLoad} {
    set value [lindex $worst 0]
    if {$value > $limit * 1.001} {
        return "[lrange $worst 1 end] reaches $value ns at $written pF, past $limit ns"
    }
    if {abs($value - $limit) > $limit * 0.001 && !$lastLoad} {
        return "no row reaches $limit ns at $written pF: the largest is $value ns ([lrange $worst 1 end])"
    }
    return ok
}

# ==============================================================================
# The rule itself
# ==============================================================================

test maxcap-verdict-1 {a worst row 0.09% above the limit passes, 0.11% fails} -body {
    list [Verdict 1.5 0.1 {1.50135 Y/A/neg fall 0.5} 0] [Verdict 1.5 0.1 {1.50165 Y/A/neg fall 0.5} 0]
} -result {ok {Y/A/neg fall 0.5 reaches 1.50165 ns at 0.1 pF, past 1.5 ns}}

test maxcap-verdict-2 {a worst row 0.11% below fails unless the value is the last load} -body {
    list [Verdict 1.5 0.1 {1.49835 Y/A/neg fall 0.5} 0] [Verdict 1.5 0.1 {1.49835 Y/A/neg fall 0.5} 1]
} -result {{no row reaches 1.5 ns at 0.1 pF: the largest is 1.49835 ns (Y/A/neg fall 0.5)} ok}

test maxcap-around-1 {the loads around a value, and the last interval at the last load} -body {
    list [Around {0.001 0.01 0.1} 0.005] [Around {0.001 0.01 0.1} 0.1] [Around {0.001 0.01 0.1} 0.01]
} -result {{0 1} {1 2} {0 1}}

test maxcap-around-2 {a value beyond the axis fails} -body {
    Around {0.001 0.01 0.1} 0.2
} -returnCodes error -result {load 0.2 lies beyond the axis {0.001 0.01 0.1}}

# ==============================================================================
# a221oi_2 at its sample corner
# ==============================================================================

set corner [lindex [lsearch -inline -index 0 [ab::kit sample $root] a221oi_2] 1]

test maxcap-states-1 {a221oi_2 Y max_capacitance against the largest transition over every state} -body {
    if {$corner eq ""} {
        error "the committed library holds a221oi_2 at no sample corner"
    }
    lassign [AllStates $corner a221oi_2] limit written count worst lastLoad
    list [expr {$count > 0}] [Verdict $limit $written $worst $lastLoad]
} -result {1 ok}

file delete -force $scratch
cleanupTests
