# ------------------------------------------------------------------------------
# verdict.tcl    playback points, errors and findings of driven nets
# ------------------------------------------------------------------------------

namespace eval ab::verdict {
    namespace ensemble create -map {
        points   ::ab::verdict::points
        state    ::ab::verdict::state
        entry    ::ab::verdict::entry
        errors   ::ab::verdict::errors
        outside  ::ab::verdict::outside
        error    ::ab::verdict::Error
        worst    ::ab::verdict::Worst
        median   ::ab::report::median
        summary  ::ab::verdict::summary
        groups   ::ab::verdict::groups
        csv      ::ab::verdict::csv
        columns  ::ab::verdict::columns
        sample   ::ab::verdict::sample
        fixture  ::ab::verdict::fixture
    }

    # the fanout-1 li1 chain of rho near 1 whose pi playback guards the pi:
    # case net, corner and edge
    variable fixture {nand3_1_Y_012 ss fall}

    # Cells of the playback sample of CI at every corner, and the non-unate
    # drivers in order of preference: each corner plays the first of them
    # that its committed library holds, so that a non-unate arc is judged on
    # its own tables wherever the library holds one.
    variable sample   {nand3_1 clkbuf_8}
    variable nonUnate {xnor2_1 fa_1 mux2i_4}

    # a point is within bound at this share or this many ps, whichever is larger
    variable share 0.05
    variable ps    2.0

    variable columns {corner cell output related_pin timing_sense edge net class tables rho slew state
        d_real s_real d_tree s_tree d_pi s_pi worst_sink
        receiver_pct receiver_ps sink_pct sink_ps pi_pct pi_ps pi_slew_pct pi_slew_ps}
}

# sample ?ROOT?
# A dict corner -> cells of the playback sample, from the committed library
# under ROOT. A corner that holds no non-unate driver plays the first, on
# the kit's tables.
proc ab::verdict::sample {{root ""}} {
    variable sample
    variable nonUnate
    if {$root eq ""} {
        set root $::ab::root
    }
    set cells [dict create]
    foreach corner [ab::kit corners] {
        set chosen [lindex $nonUnate 0]
        foreach cell $nonUnate {
            if {[file exists [file join $root liberty $corner [ab::kit full $cell].lib]]} {
                set chosen $cell
                break
            }
        }
        dict set cells $corner [concat $sample [list $chosen]]
    }
    return $cells
}

proc ab::verdict::fixture {} {
    variable fixture
    return $fixture
}

proc ab::verdict::columns {} {
    variable columns
    return $columns
}

# ==============================================================================
# Points
# ==============================================================================
# points KIT NET LIBRARY STATES PINS EDGE ?-source NAME? ?-slews LIST?
# One playback point for every arc of the net's driver output in LIBRARY
# (ab::shield drive, own or kit-only) and each of its two playback slews (or
# each slew of LIST, in ns), the driver's side inputs at the delay state of
# the nearest entry of STATES (ab::states read, kept as entry), receivers
# and pi from PINS (ab::pins read).

proc ab::verdict::points {kit net library states pins edge args} {
    set options [ab::options "ab::verdict points" $args [dict create -source [dict get $net name] -slews {}]]
    set corner [dict get $kit corner]
    set driver [dict get $net driver]
    set cell [dict get $net pins $driver cell]
    set output [lindex [split $driver :] end]
    if {![dict exists $library $output]} {
        ab::refuse "net [dict get $net name]: driver $driver is not an output of [ab::kit short $cell] (accepted: [join [dict keys $library] ", "])"
    }

    set receivers [ab::pins loads $pins $net $corner $edge]
    set reduction [ab::pi reduce $net [ab::pins capacitances $receivers]]
    set total [dict get $reduction y1]
    set pi [dict create cnear [dict get $reduction cnear] rpi [dict get $reduction rpi] cfar [dict get $reduction cfar]]

    set arcs [ab::arc list [ab::kit cell $kit $cell]]
    set slews [ab::shield slews $library $output]
    set points {}
    foreach timing [dict get $library $output arcs] {
        set related [dict get $timing related_pin]
        set sense [dict get $timing timing_sense]
        set arc [Arc $arcs $output $related $sense $cell]
        set alone [dict create $output [dict replace [dict get $library $output] arcs [list $timing]]]
        set given [dict get $options -slews]
        if {![llength $given]} {
            set given [dict get $slews $related/$sense $edge]
        }
        foreach slew $given {
            set rdrv [dict get [ab::shield rdrv $alone $output $edge $total [list $slew]] ohm]
            set entry [entry $states $output $related $sense $edge $slew [expr {$total / 1000.0}]]
            lappend points [dict create \
                cell $cell arc $arc edge $edge slew $slew net $net pins $receivers pi $pi \
                state [dict get $entry delay_state] entry $entry \
                corner $corner source [dict get $options -source] total $total \
                rho [expr {[dict get $pi rpi] / $rdrv}] \
                path_ratio [expr {[dict get $reduction rpath] / $rdrv}]]
        }
    }
    return $points
}

proc ab::verdict::Arc {arcs output related sense cell} {
    foreach arc $arcs {
        if {[dict get $arc output] eq $output && [dict get $arc related_pin] eq $related
            && [dict get $arc timing_sense] eq $sense} {
            return $arc
        }
    }
    error "[ab::kit short $cell]: the written library holds an arc $related to $output ($sense) that the cell function does not give"
}

# state STATES OUTPUT RELATED SENSE EDGE SLEW LOAD
# The delay state of the entry at the nearest slew and, among those, the
# nearest load (both in library units), from the rows of a states file.
# entry gives that row whole.
proc ab::verdict::state {states output related sense edge slew load} {
    return [dict get [entry $states $output $related $sense $edge $slew $load] delay_state]
}

proc ab::verdict::entry {states output related sense edge slew load} {
    set best ""
    foreach row $states {
        if {[dict get $row output] ne $output || [dict get $row related_pin] ne $related
            || [dict get $row timing_sense] ne $sense || [dict get $row edge] ne $edge} continue
        set distance [list [expr {abs([dict get $row input_net_transition] - $slew)}] \
            [expr {abs([dict get $row total_output_net_capacitance] - $load)}]]
        if {$best eq "" || [lindex $distance 0] < [lindex $best 0]
            || ([lindex $distance 0] == [lindex $best 0] && [lindex $distance 1] < [lindex $best 1])} {
            set best [concat $distance [list $row]]
        }
    }
    if {$best eq ""} {
        error "the states file has no entry of $related to $output ($sense), $edge"
    }
    return [lindex $best 2]
}

# ==============================================================================
# Errors
# ==============================================================================
# errors FIGURES (ab::play derive) -> receiver, worst sink and pi errors in
# percent and ps: d_tree against d_real, each sink of the tree copy against
# the same sink of the real copy (the sink of the largest error in ps), d_pi
# against d_tree and s_pi against s_tree.

proc ab::verdict::Error {value reference} {
    if {$reference == 0.0} {
        error "a reference figure of zero cannot give a relative error"
    }
    set ps [expr {($value - $reference) * 1000.0}]
    return [list [expr {100.0 * ($value - $reference) / abs($reference)}] $ps]
}

proc ab::verdict::errors {figures} {
    set errors [dict create]
    lassign [Error [dict get $figures d_tree] [dict get $figures d_real]] percent ps
    dict set errors receiver [dict create pct $percent ps $ps reference [dict get $figures d_real]]
    lassign [Error [dict get $figures d_pi] [dict get $figures d_tree]] percent ps
    dict set errors pi [dict create pct $percent ps $ps reference [dict get $figures d_tree]]
    lassign [Error [dict get $figures s_pi] [dict get $figures s_tree]] percent ps
    dict set errors pi_slew [dict create pct $percent ps $ps reference [dict get $figures s_tree]]

    set worst ""
    dict for {pin real} [dict get $figures sinks_real] {
        set tree [dict get $figures sinks_tree $pin]
        lassign [Error $tree $real] percent ps
        if {$worst eq "" || abs($ps) > abs([dict get $worst ps])} {
            set worst [dict create pct $percent ps $ps reference $real pin $pin]
        }
    }
    dict set errors sink $worst
    return $errors
}

# 1 when an error lies beyond 5% of its reference or 2 ps, whichever is larger
proc ab::verdict::outside {error} {
    variable share
    variable ps
    set limit [expr {max($share * abs([dict get $error reference]) * 1000.0, $ps)}]
    return [expr {abs([dict get $error ps]) > $limit}]
}

# ==============================================================================
# Tables
# ==============================================================================

# groups ROWS FIELDS -> the rows of each list of FIELDS values, in order of
# first appearance
proc ab::verdict::groups {rows fields} {
    set groups [dict create]
    foreach row $rows {
        dict lappend groups [lmap field $fields {dict get $row $field}] $row
    }
    return $groups
}

# summary ROWS -> one dict for each cell, corner, class and tables (own or
# kit-only) in order of first appearance, with the count of points and the
# median and worst (largest in magnitude) of each error in percent and ps.
# A row holds cell, corner, class, tables and errors.
proc ab::verdict::summary {rows} {
    set lines {}
    dict for {key members} [groups $rows {cell corner class tables}] {
        lassign $key cell corner class tables
        set line [dict create cell $cell corner $corner class $class tables $tables points [llength $members]]
        foreach kind {receiver sink pi pi_slew} {
            foreach unit {pct ps} {
                set values [lmap row $members {dict get $row errors $kind $unit}]
                dict set line $kind median_$unit [ab::report::median $values]
                dict set line $kind worst_$unit [Worst $values]
            }
        }
        lappend lines $line
    }
    return $lines
}

# the value of largest magnitude, the first of equal ones
proc ab::verdict::Worst {values} {
    set worst [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

proc ab::verdict::Number {value} {
    return [format %.6g $value]
}

# playback.csv of ROWS, each a point (ab::verdict points) with class,
# tables, figures and errors
proc ab::verdict::csv {rows comments} {
    variable columns
    set lines [lmap line $comments {string cat "# " $line}]
    lappend lines [join $columns ,]
    foreach row $rows {
        set arc [dict get $row arc]
        set figures [dict get $row figures]
        set errors [dict get $row errors]
        set fields [list [dict get $row corner] [dict get $row cell] [dict get $arc output] \
            [dict get $arc related_pin] [dict get $arc timing_sense] [dict get $row edge] \
            [dict get $row source] [dict get $row class] [dict get $row tables] [Number [dict get $row rho]] \
            [Number [dict get $row slew]] [ab::states format [dict get $row state]]]
        foreach name {d_real s_real d_tree s_tree d_pi s_pi} {
            lappend fields [Number [dict get $figures $name]]
        }
        lappend fields [dict get $errors sink pin]
        foreach kind {receiver sink pi pi_slew} {
            lappend fields [format %.3f [dict get $errors $kind pct]] [format %.3f [dict get $errors $kind ps]]
        }
        lappend lines [join $fields ,]
    }
    return "[join $lines \n]\n"
}
