# ------------------------------------------------------------------------------
# ceff.tcl    effective capacitance of a pi and its prediction
# ------------------------------------------------------------------------------

namespace eval ab::ceff {
    namespace ensemble create -map {
        solve  ::ab::ceff::solve
        step   ::ab::ceff::step
        lookup ::ab::lookup::value
    }

    # iteration
    variable steps 30       ;# a net not converged by then fails the run
    variable share 1e-4     ;# two steps closer than this share have converged
    variable floor 0.001    ;# or closer than this many fF
}

# ==============================================================================
# One step
# ==============================================================================
# step PI TRANSITION EDGE HEADER
# Ceff (fF) of PI (cnear and cfar in fF, rpi in ohm) for an output ramp of
# the table transition TRANSITION (ns). The ramp runs rail to rail in
# TRANSITION times the derate over the span of the edge's slew thresholds.
# Equal charge into the pi and into Ceff up to the delay threshold gives
#   Ceff = C_near + C_far (1 - (tau / tx) (1 - exp(-tx / tau))), tau = R_pi C_far.

proc ab::ceff::step {pi transition edge header} {
    set cnear [dict get $pi cnear]
    set cfar [dict get $pi cfar]
    set tau [expr {[dict get $pi rpi] * $cfar * 1e-6}]
    if {$tau <= 0.0} {
        return [expr {$cnear + $cfar}]
    }
    if {$transition <= 0.0} {
        ab::refuse "a table transition of $transition ns gives no ramp"
    }
    set lower [dict get $header slew_lower_threshold_pct_$edge]
    set upper [dict get $header slew_upper_threshold_pct_$edge]
    set ramp [expr {$transition * [dict get $header slew_derate_from_library] / (($upper - $lower) / 100.0)}]
    set tx [expr {$ramp * [dict get $header output_threshold_pct_$edge] / 100.0}]
    return [expr {$cnear + $cfar * (1.0 - ($tau / $tx) * (1.0 - exp(-$tx / $tau)))}]
}

# ==============================================================================
# Iteration
# ==============================================================================
# solve PI TABLES SLEW EDGE HEADER ?-transition TABLE? ?-name TEXT?
# Starts at y1 and repeats step with the transition of TABLES (delay and
# transition, ns and fF, ab::lookup pair) at SLEW (ns) and the present Ceff.
# -transition iterates on another transition table, while the prediction
# still reads TABLES. Returns ceff (fF), steps, d_pred and s_pred (ns) and
# last, the last two values. A pi that has not converged within the step
# limit fails, named by TEXT.

proc ab::ceff::solve {pi tables slew edge header args} {
    variable steps
    variable share
    variable floor
    set options [ab::options "ab::ceff solve" $args [dict create -transition "" -name "net"]]
    set transition [dict get $options -transition]
    if {$transition eq ""} {
        set transition [dict get $tables transition]
    }
    set what [dict get $options -name]

    set ceff [expr {[dict get $pi cnear] + [dict get $pi cfar]}]
    set last [list $ceff]
    set count 0
    while {1} {
        if {$count == $steps} {
            return -code error -errorcode {ABCEFF CEFF} [format \
                "%s: Ceff has not converged in %d steps (last two %.6g fF and %.6g fF)" \
                $what $steps {*}[lrange $last end-1 end]]
        }
        incr count
        set next [step $pi [ab::lookup value $transition $slew $ceff "$what transition"] $edge $header]
        set change [expr {abs($next - $ceff)}]
        set ceff $next
        lappend last $ceff
        if {$change < $share * abs($ceff) || $change < $floor} break
    }
    return [dict create ceff $ceff steps $count last [lrange $last end-1 end] \
        d_pred [ab::lookup value [dict get $tables delay] $slew $ceff "$what delay"] \
        s_pred [ab::lookup value [dict get $tables transition] $slew $ceff "$what transition"]]
}
