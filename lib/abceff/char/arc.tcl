# ------------------------------------------------------------------------------
# arc.tcl    timing arcs, jobs, builds and assembled cells
# ------------------------------------------------------------------------------

namespace eval ab::arc {
    namespace ensemble create -map {
        list         ::ab::arc::arcs
        characterise ::ab::arc::characterise
        build        ::ab::arc::build
        library      ::ab::arc::library
    }

    # bounds and counts
    variable splitPercent  2.5     ;# half the arc bound splits an interval
    variable splitPs       1.0
    variable arcPercent    5.0     ;# the arc bound
    variable arcPs         2.0
    variable rounds        2       ;# refinement rounds
}

# ==============================================================================
# Arcs
# ==============================================================================

# Timing arcs by Boolean difference: for every output and input, each
# assignment of the other inputs under which the output depends on the input
# is a sensitizing side state. States of one sense form one arc.
proc ab::arc::arcs {cell} {
    set inputs {}
    foreach pin [dict get $cell pins] {
        if {[dict get $pin direction] eq "input"} {
            lappend inputs [dict get $pin name]
        }
    }
    set arcs {}
    foreach pin [dict get $cell pins] {
        if {[dict get $pin direction] ne "output"} continue
        set output [dict get $pin name]
        set function [ab::function parse [dict get $pin function]]
        foreach name [dict get $function inputs] {
            if {$name ni $inputs} {
                error "[dict get $cell name] $output: function names $name, which is not an input"
            }
        }
        foreach input $inputs {
            set others [lsearch -all -inline -exact -not $inputs $input]
            set bySense [dict create negative_unate {} positive_unate {}]
            for {set code 0} {$code < (1 << [llength $others])} {incr code} {
                set levels {}
                set index [llength $others]
                foreach other $others {
                    incr index -1
                    dict set levels $other [expr {($code >> $index) & 1}]
                }
                set low [ab::function evaluate $function [dict merge $levels [list $input 0]]]
                set high [ab::function evaluate $function [dict merge $levels [list $input 1]]]
                if {$low == $high} continue
                dict lappend bySense [expr {$high ? "positive_unate" : "negative_unate"}] $levels
            }
            dict for {sense states} $bySense {
                if {![llength $states]} continue
                lappend arcs [dict create \
                    output       $output \
                    related_pin  $input \
                    timing_sense $sense \
                    timing_type  combinational \
                    states       $states]
            }
        }
    }
    return $arcs
}

# ==============================================================================
# Jobs
# ==============================================================================
# A job is one cell at one corner. Its plan is worked out afresh from the
# results known so far, so every round of simulation asks only for the points
# the next decision needs.

proc ab::arc::Job {kit cellName} {
    return [JobFor $kit [ab::kit header $kit] [ab::kit cell $kit $cellName]]
}

proc ab::arc::JobFor {kit header cell} {
    set arcs [arcs $cell]
    set job [dict create kit $kit header $header cell $cell arcs $arcs results [dict create]]
    foreach arc $arcs {
        foreach edge {rise fall} {
            dict set job grid [ArcName $arc]/$edge [KitGrid $cell $arc $edge]
        }
    }
    return $job
}

proc ab::arc::ArcName {arc} {
    return "[dict get $arc output]/[dict get $arc related_pin]/[dict get $arc timing_sense]"
}

# The kit grid of an arc and output edge comes from the kit table of the same
# output, related pin and sense.
proc ab::arc::KitGrid {cell arc edge} {
    set output [dict get $arc output]
    set kind [expr {$edge eq "rise" ? "cell_rise" : "cell_fall"}]
    set match {}
    if {[dict exists $cell grids $output]} {
        foreach entry [dict get $cell grids $output] {
            if {[dict get $entry related_pin] ne [dict get $arc related_pin]} continue
            if {$match eq {} || [dict get $entry timing_sense] eq [dict get $arc timing_sense]} {
                set match $entry
            }
        }
    }
    if {$match eq {}} {
        error "[dict get $cell name]: the kit has no table of $output from [dict get $arc related_pin], so the arc has no grid"
    }
    return [dict get $match grid $kind]
}

proc ab::arc::StateName {state} {
    if {![dict size $state]} {
        return "-"
    }
    set text ""
    dict for {pin level} $state {
        append text $pin$level
    }
    return $text
}

proc ab::arc::InputEdge {arc edge} {
    if {[dict get $arc timing_sense] eq "positive_unate"} {
        return $edge
    }
    return [expr {$edge eq "rise" ? "fall" : "rise"}]
}

proc ab::arc::Point {arc state edge slew load} {
    set key [format "%s/%s/%s/%s/%s/%.6g/%.6g" [dict get $arc output] [dict get $arc related_pin] \
        [string range [dict get $arc timing_sense] 0 2] [StateName $state] $edge $slew $load]
    return [dict create key $key arc $arc state $state edge $edge \
        input_edge [InputEdge $arc $edge] slew $slew load $load \
        label "arc [ArcName $arc] $edge, state [StateName $state], slew $slew, load $load"]
}

proc ab::arc::Known {job point} {
    return [dict exists $job results [dict get $point key]]
}

proc ab::arc::Value {job point {what delay}} {
    return [dict get $job results [dict get $point key] $what]
}

proc ab::arc::Inputs {job} {
    set inputs {}
    foreach pin [dict get $job cell pins] {
        if {[dict get $pin direction] eq "input"} {
            lappend inputs [dict get $pin name]
        }
    }
    return $inputs
}

# Points of pin capacitance are every state of every arc from the pin, both
# input edges, at the third input slew of the grid and the smallest load.
proc ab::arc::CapPoints {job pin} {
    set points {}
    foreach arc [dict get $job arcs] {
        if {[dict get $arc related_pin] ne $pin} continue
        foreach inputEdge {rise fall} {
            # the sense maps an edge either way alike
            set edge [InputEdge $arc $inputEdge]
            set grid [dict get $job grid [ArcName $arc]/$edge]
            set slew [lindex [dict get $grid index_1] [expr {min(2, [llength [dict get $grid index_1]] - 1)}]]
            set load [lindex [dict get $grid index_2] 0]
            foreach state [dict get $arc states] {
                lappend points [Point $arc $state $edge $slew $load]
            }
        }
    }
    return $points
}

# ==============================================================================
# Plan
# ==============================================================================
# The points still missing for the next decision and, once an arc and edge
# misses nothing, its finished tables (ab::plan).

proc ab::arc::Plan {job} {
    set need {}
    set tables [dict create]
    foreach pin [Inputs $job] {
        foreach point [CapPoints $job $pin] {
            if {![Known $job $point]} {
                lappend need $point
            }
        }
    }

    foreach arc [dict get $job arcs] {
        foreach edge {rise fall} {
            set step [ab::plan edge $job $arc $edge]
            if {[llength [dict get $step need]]} {
                lappend need {*}[dict get $step need]
                continue
            }
            dict set tables [ArcName $arc]/$edge [dict get $step final]
        }
    }
    return [dict create need $need tables $tables]
}

# ==============================================================================
# Build
# ==============================================================================
# build SPECS ?-jobs N? ?-progress CMD? ?-build DIR?
#   SPECS is a list of {kit cell} pairs. All jobs advance together, so the
#   pool stays busy across cells and corners. CMD is called after every
#   batch with a dict of cell, corner, round, rounds, done, total, hits and
#   cpu.
# Returns one outcome per spec (see Assemble).

proc ab::arc::build {specs args} {
    variable rounds
    set options [ab::options "ab::arc build" $args [dict create -jobs "" -progress "" -build ""]]
    set benchOptions [list -jobs [dict get $options -jobs] -build [dict get $options -build]]
    set jobs [lmap spec $specs {Job {*}$spec}]

    # screening, then the grid, the centres and the edges of each round
    set most [expr {3 + 3 * $rounds}]
    set round 0
    while {1} {
        set batches {}
        set owners {}
        set names [dict create]
        set plans [lmap job $jobs {Plan $job}]
        for {set index 0} {$index < [llength $jobs]} {incr index} {
            set job [lindex $jobs $index]
            set plan [lindex $plans $index]
            if {![llength [dict get $plan need]]} continue
            set cell [ab::kit short [dict get $job cell name]]
            set corner [dict get $job kit corner]
            foreach batch [ab::deck batches $job [dict get $plan need] "$cell $corner round [expr {$round + 1}]"] {
                lappend batches $batch
                lappend owners $index
                dict set names [dict get $batch name] [list $cell $corner]
            }
        }
        if {![llength $batches]} break
        if {[incr round] > $most} {
            error "ab::arc build: points are still missing after $most rounds"
        }

        set progress [dict get $options -progress]
        if {[llength $progress]} {
            set progress [list ::ab::arc::Progress $progress $round $most $names]
        }
        set results [ab::bench run [lmap batch $batches {dict remove $batch source}] \
            {*}$benchOptions -progress $progress]
        foreach batch $batches owner $owners result $results {
            set job [lindex $jobs $owner]
            foreach point [dict get $batch source] {
                set values [dict get $result [dict get $point key]]
                dict set job results [dict get $point key] [ab::deck derive $job $point $values]
            }
            lset jobs $owner $job
        }
    }
    return [lmap job $jobs plan $plans {Assemble $job [dict get $plan tables]}]
}

proc ab::arc::Progress {command round rounds names info} {
    lassign [dict get $names [dict get $info name]] cell corner
    {*}$command [dict create cell $cell corner $corner round $round rounds $rounds \
        done [dict get $info done] total [dict get $info total] hits [dict get $info hits] \
        cpu [dict get [ab::bench stats] cpu]]
}

proc ab::arc::characterise {kit cellName args} {
    return [lindex [build [list [list $kit $cellName]] {*}$args] 0]
}

# ==============================================================================
# Assembly
# ==============================================================================
# An outcome holds name (full cell name), cell (the Liberty cell, or "" when
# an arc missed the arc bound between grid points), misses (arc, edge and
# worst of each), tables and points.

proc ab::arc::Assemble {job tables} {
    set cell [dict get $job cell]
    set pins {}
    set misses {}
    foreach pin [dict get $cell pins] {
        if {[dict get $pin direction] eq "input"} {
            lappend pins [Capacitance $job [dict get $pin name]]
            continue
        }
        set output [Output $job $tables $pin]
        lappend misses {*}[dict get $output misses]
        lappend pins [dict get $output pin]
    }

    set anyTiming 0
    foreach pin $pins {
        if {[dict exists $pin timing] && [llength [dict get $pin timing]]} {
            set anyTiming 1
        }
    }
    set written [dict create name [dict get $cell name] area [dict get $cell area] \
        pg_pins [dict get $cell pg_pins] pins $pins]
    return [dict create \
        name    [dict get $cell name] \
        cell    [expr {$anyTiming && ![llength $misses] ? $written : ""}] \
        misses  $misses \
        tables  $tables \
        points  [dict size [dict get $job results]]]
}

# pin capacitance from the largest charge over a full swing, per input edge
proc ab::arc::Capacitance {job name} {
    set header [dict get $job header]
    set points [CapPoints $job $name]
    if {![llength $points]} {
        error "[dict get $job cell name]: input $name has no arc, so its capacitance cannot be measured"
    }
    set charge [dict create rise 0.0 fall 0.0]
    foreach point $points {
        set edge [dict get $point input_edge]
        set value [Value $job $point charge]
        if {$value > [dict get $charge $edge]} {
            dict set charge $edge $value
        }
    }
    set scale [expr {[dict get $header nom_voltage] * [dict get $header capacitance_scale]}]
    set rise [expr {[dict get $charge rise] / $scale}]
    set fall [expr {[dict get $charge fall] / $scale}]
    return [dict create name $name direction input \
        capacitance [expr {($rise + $fall) / 2.0}] rise_capacitance $rise fall_capacitance $fall]
}

# An output pin with its timing groups and max_capacitance. A group whose
# table misses the arc bound between grid points is left out and reported.
proc ab::arc::Output {job tables pin} {
    set name [dict get $pin name]
    set timings {}
    set transitions {}
    set misses {}
    foreach arc [dict get $job arcs] {
        if {[dict get $arc output] ne $name} continue
        set timing [dict create related_pin [dict get $arc related_pin] \
            timing_sense [dict get $arc timing_sense] timing_type [dict get $arc timing_type] tables {}]
        set missed 0
        foreach edge {rise fall} {
            set entry [dict get $tables [ArcName $arc]/$edge]
            set worst [dict get $entry worst]
            if {[dict get $worst ratio] > 1.0} {
                set missed 1
                lappend misses [dict create arc [ArcName $arc] edge $edge worst $worst]
            }
            dict set timing tables cell_$edge [dict get $entry tables delay]
            dict set timing tables ${edge}_transition [dict get $entry tables transition]
        }
        if {$missed} continue
        lappend transitions [dict get $timing tables rise_transition] [dict get $timing tables fall_transition]
        lappend timings $timing
    }
    set limit [dict get $job header default_max_transition]
    set maxcap [expr {[llength $transitions] ? [ab::grid maxcap $transitions $limit] : ""}]
    return [dict create misses $misses pin [dict create name $name direction output \
        function [dict get $pin function] max_capacitance $maxcap timing $timings]]
}

# The Liberty text of one cell at one corner. Each library is named
# abceff_CELL_CORNER, because OpenSTA warns when two libraries share a name.
proc ab::arc::library {kit cellName outcome} {
    if {[dict get $outcome cell] eq ""} {
        error "$cellName at [dict get $kit corner] missed and has no library"
    }
    set cellName [ab::kit short $cellName]
    set corner [dict get $kit corner]
    set comments [list \
        "Written by abceff lib -corner $corner -cells $cellName" \
        "stamp [ab::kit stamp $kit $cellName]"]
    return [ab::liberty write [dict create \
        name     abceff_${cellName}_$corner \
        comments $comments \
        header   [ab::kit header $kit] \
        cells    [list [dict get $outcome cell]]]]
}
