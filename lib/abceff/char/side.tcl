# ------------------------------------------------------------------------------
# side.tcl    side states: slowest, screening and pruning
# ------------------------------------------------------------------------------

namespace eval ab::side {
    namespace ensemble create -map {
        slowest  ::ab::side::slowest
        extremes ::ab::side::extremes
        near     ::ab::side::near
        keep     ::ab::side::keep
        corners  ::ab::side::corners
    }

    # states within this share of the slowest are run
    variable share 0.05
}

# ==============================================================================
# One point
# ==============================================================================
# FIGURES is a dict state -> dict delay transition, every state run at one
# point, in the order of the group.

# the state of the largest value of a dict state -> value; the first wins a tie
proc ab::side::slowest {values} {
    if {![dict size $values]} {
        error "no side state to choose from"
    }
    set best [lindex [dict keys $values] 0]
    dict for {state value} $values {
        if {$value > [dict get $values $best]} {
            set best $state
        }
    }
    return $best
}

# The largest delay and the largest transition, each with its state, and the
# transition of the state that gave the delay.
proc ab::side::extremes {figures} {
    set delays [dict create]
    set transitions [dict create]
    dict for {state figure} $figures {
        dict set delays $state [Figure $figure delay $state]
        dict set transitions $state [Figure $figure transition $state]
    }
    set delayState [slowest $delays]
    set transitionState [slowest $transitions]
    return [dict create \
        delay            [dict get $delays $delayState] \
        delay_state      $delayState \
        transition       [dict get $transitions $transitionState] \
        transition_state $transitionState \
        delay_transition [dict get $transitions $delayState]]
}

proc ab::side::Figure {figure what state} {
    if {![dict exists $figure $what]} {
        error "side state [list $state] has no $what"
    }
    set value [dict get $figure $what]
    if {![string is double -strict $value]} {
        error "side state [list $state] has $what '$value', not a number"
    }
    return $value
}

# States within the share of the slowest at one point, in delay or in
# transition, in the order given. The window takes the magnitude of the
# slowest value, because a delay near zero can be negative.
proc ab::side::near {figures} {
    variable share
    set worst [extremes $figures]
    set delayLine [expr {[dict get $worst delay] - $share * abs([dict get $worst delay])}]
    set transitionLine [expr {[dict get $worst transition] - $share * abs([dict get $worst transition])}]
    set kept {}
    dict for {state figure} $figures {
        if {[dict get $figure delay] >= $delayLine || [dict get $figure transition] >= $transitionLine} {
            lappend kept $state
        }
    }
    return $kept
}

# ==============================================================================
# Several points
# ==============================================================================

# Screening: SCREENED is a dict state -> list of figures, one for each
# screened point in the same order for every state. A state stays when it is
# near the slowest at any screened point. Returns the states in their order.
proc ab::side::keep {screened} {
    set states [dict keys $screened]
    if {![llength $states]} {
        error "no side state to screen"
    }
    set count [llength [dict get $screened [lindex $states 0]]]
    foreach state $states {
        if {[llength [dict get $screened $state]] != $count} {
            error "state $state has [llength [dict get $screened $state]] screened points, expected $count"
        }
    }
    set points {}
    for {set point 0} {$point < $count} {incr point} {
        set figures [dict create]
        foreach state $states {
            dict set figures $state [lindex [dict get $screened $state] $point]
        }
        lappend points $figures
    }
    return [corners $points]
}

# Pruning: POINTS is a list of figures dicts, one for each corner of a tile,
# each holding the states run there. A state is run inside the tile when it
# is near the slowest at one corner. Returns the states in the order of
# their first appearance.
proc ab::side::corners {points} {
    if {![llength $points]} {
        error "no point to prune from"
    }
    set order {}
    set kept {}
    foreach figures $points {
        foreach state [dict keys $figures] {
            if {$state ni $order} {
                lappend order $state
            }
        }
        foreach state [near $figures] {
            if {$state ni $kept} {
                lappend kept $state
            }
        }
    }
    set ordered {}
    foreach state $order {
        if {$state in $kept} {
            lappend ordered $state
        }
    }
    return $ordered
}
