# ------------------------------------------------------------------------------
# statecheck.tcl    written tables against every sensitizing state
# ------------------------------------------------------------------------------

namespace eval ab::statecheck {
    namespace ensemble create -map {
        run   ::ab::statecheck::run
        judge ::ab::statecheck::judge
        worst ::ab::statecheck::worst
        csv   ::ab::statecheck::csv
    }

    # the sample cell and the related pins of its groups of three and nine
    # states
    variable cell a221oi_2
    variable pins {A2 C1}
}

# ==============================================================================
# Check
# ==============================================================================
# run KIT CELL PATH PINS ?-jobs N? ?-build DIR? ?-edges LIST?
# Every timing group of the Liberty file PATH whose related pin is in PINS is
# read, and every sensitizing state of its arc is run, with no pruning, at
# the centre of every tile of each edge's grid. Returns one row a group, edge
# and centre: output, related_pin, timing_sense, arc, edge, tile, slew and
# load, merged with the verdict of judge.

proc ab::statecheck::run {kit cellName path pins args} {
    set options [ab::options "ab::statecheck run" $args \
        [dict create -jobs "" -build "" -edges {rise fall}]]
    set edges [dict get $options -edges]
    if {![llength $edges]} {
        error "ab::statecheck run: -edges names no edge"
    }
    foreach edge $edges {
        if {$edge ni {rise fall}} {
            error "ab::statecheck run: unknown edge $edge (accepted: rise, fall)"
        }
    }
    set job [ab::arc::Job $kit $cellName]
    set cell [dict get $job cell]
    set timings [Timings $path [dict get $cell name] [dict get $job header]]
    set corner [dict get $kit corner]
    set label [ab::kit short [dict get $cell name]]

    # every group and grid is read before the first run
    set arcs [ab::arc list $cell]
    set plans {}
    set batches {}
    foreach pin $pins {
        set found [lmap arc $arcs {
            if {[dict get $arc related_pin] ne $pin} continue
            set arc
        }]
        if {![llength $found]} {
            error "[dict get $cell name] has no arc from $pin"
        }
        foreach arc $found {
            set timing [Timing $timings $path $arc]
            foreach edge $edges {
                set plan [Plan $arc $timing $edge $path]
                set chunks [ab::deck batches $job [dict get $plan points] \
                    "statecheck $label $corner [ab::arc::ArcName $arc] $edge"]
                lappend batches {*}$chunks
                lappend plans $plan
            }
        }
    }

    # one pool for every group and edge
    set results [ab::bench run [lmap batch $batches {dict remove $batch source}] \
        -jobs [dict get $options -jobs] -build [dict get $options -build]]
    set derived [dict create]
    foreach batch $batches result $results {
        foreach point [dict get $batch source] {
            set key [dict get $point key]
            dict set derived $key [ab::deck derive $job $point [dict get $result $key]]
        }
    }

    set timeScale [dict get $job header time_scale]
    set rows {}
    foreach plan $plans {
        set arc [dict get $plan arc]
        foreach centre [dict get $plan centres] {
            set figures [dict create]
            foreach point [dict get $centre points] {
                dict set figures [ab::states format [dict get $point state]] \
                    [dict get $derived [dict get $point key]]
            }
            set verdict [judge [dict get $centre tables] $figures $timeScale]
            lappend rows [dict merge [dict create \
                output       [dict get $arc output] \
                related_pin  [dict get $arc related_pin] \
                timing_sense [dict get $arc timing_sense] \
                arc          [ab::arc::ArcName $arc] \
                edge         [dict get $plan edge] \
                tile         [dict get $centre tile] \
                slew         [dict get $centre slew] \
                load         [dict get $centre load]] $verdict]
        }
    }
    return $rows
}

# The timing groups of one cell in a written Liberty file, with their output
# pin. The file must be in the kit's time and capacitance units, because the
# points are run at its index values.
proc ab::statecheck::Timings {path cellName header} {
    if {![file isfile $path]} {
        error "no Liberty file $path"
    }
    set tree [ab::liberty parse [ab::slurp $path] $path]
    set libraries [ab::liberty groups $tree library]
    if {[llength $libraries] != 1} {
        error "$path holds [llength $libraries] library groups, not one"
    }
    set library [lindex $libraries 0]
    set time [ab::liberty unit [ab::liberty attr $library time_unit] s $path]
    set capacitance [ab::liberty farads [ab::liberty attr $library capacitive_load_unit] $path]
    if {abs($time / [dict get $header time_scale] - 1.0) > 1e-9
            || abs($capacitance / [dict get $header capacitance_scale] - 1.0) > 1e-9} {
        error "$path: time_unit or capacitive_load_unit differs from the kit's"
    }
    set cells [ab::liberty groups $library cell $cellName]
    if {![llength $cells]} {
        error "$path holds no cell $cellName"
    }
    set timings {}
    foreach pin [ab::liberty groups [lindex $cells 0] pin] {
        foreach timing [ab::liberty groups $pin timing] {
            lappend timings [list [lindex [dict get $pin args] 0] $timing]
        }
    }
    return $timings
}

# the one timing group of an arc's output, related pin and sense
proc ab::statecheck::Timing {timings path arc} {
    set found {}
    foreach pair $timings {
        lassign $pair output timing
        if {$output eq [dict get $arc output]
                && [ab::liberty attr $timing related_pin ""] eq [dict get $arc related_pin]
                && [ab::liberty attr $timing timing_sense ""] eq [dict get $arc timing_sense]} {
            lappend found $timing
        }
    }
    set what "timing group of [dict get $arc output] from [dict get $arc related_pin] ([dict get $arc timing_sense])"
    if {![llength $found]} {
        error "$path has no $what"
    }
    if {[llength $found] > 1} {
        error "$path has [llength $found] of the $what"
    }
    return [lindex $found 0]
}

# The delay and transition table of an edge and the points of every state at
# each tile centre of their grid. Centres go in tile order and the states of
# a centre in the arc's order, so the same group and edge always give the
# same batches and find the same cache entries.
proc ab::statecheck::Plan {arc timing edge path} {
    set what "$path [ab::arc::ArcName $arc]"
    set tables [dict create]
    foreach {kind name} [list delay cell_$edge transition ${edge}_transition] {
        set found [ab::liberty groups $timing $name]
        if {[llength $found] != 1} {
            error "$what has [llength $found] $name tables, not one"
        }
        dict set tables $kind [ab::liberty table [lindex $found 0]]
    }
    set delay [dict get $tables delay]
    set transition [dict get $tables transition]
    foreach axis {index_1 index_2} {
        if {[dict get $delay $axis] ne [dict get $transition $axis]} {
            error "$what: cell_$edge and ${edge}_transition differ in $axis"
        }
    }

    set points {}
    set centres {}
    set keys [dict create]
    foreach tile [ab::grid tiles [dict get $delay index_1] [dict get $delay index_2]] {
        lassign [ab::grid place $delay $tile centre] slew load
        set here {}
        foreach state [dict get $arc states] {
            set point [ab::arc::Point $arc $state $edge $slew $load]
            if {[dict exists $keys [dict get $point key]]} {
                error "$what $edge: two centres share the point key [dict get $point key]"
            }
            dict set keys [dict get $point key] 1
            lappend here $point
        }
        lappend points {*}$here
        lappend centres [dict create tile $tile slew $slew load $load points $here \
            tables [dict create \
                delay      [ab::liberty lookup $delay $slew $load] \
                transition [ab::liberty lookup $transition $slew $load]]]
    }
    if {![llength $centres]} {
        error "$what $edge: a grid of [llength [dict get $delay index_1]] by [llength [dict get $delay index_2]] points has no tile"
    }
    return [dict create arc $arc edge $edge points $points centres $centres]
}

# ==============================================================================
# Judging one centre
# ==============================================================================
# judge TABLES FIGURES TIMESCALE
#   TABLES     dict delay, transition: the tables interpolated at the centre
#   FIGURES    dict state -> dict delay, transition, in library time units
#   TIMESCALE  seconds in one library time unit
# The delay table is judged against the slowest state's delay and the
# transition table against the largest transition, each with the arc bound
# of ab::arc. A tie goes to the state given first. Returns the table values,
# slowest_state, slowest_delay, largest_state, largest_transition and, for
# each kind, the error in % and ps and its share of the bound, then pass and
# why. A missing or garbled figure, or no state at all, fails.

proc ab::statecheck::judge {tables figures timeScale} {
    set floor [expr {$::ab::arc::arcPs * 1e-12 / $timeScale}]
    set verdict [dict create states [dict size $figures] \
        delay "" slowest_state "" slowest_delay "" delay_percent "" delay_ps "" delay_share "" \
        transition "" largest_state "" largest_transition "" \
        transition_percent "" transition_ps "" transition_share "" pass 0 why ""]

    # inputs
    set problems {}
    foreach kind {delay transition} {
        if {![dict exists $tables $kind]} {
            lappend problems "the $kind table gives no value"
        } elseif {[set value [ab::number [dict get $tables $kind]]] eq ""} {
            lappend problems "the $kind table gives '[dict get $tables $kind]', not a number"
        } else {
            dict set verdict $kind $value
        }
    }
    if {![dict size $figures]} {
        lappend problems "no state was run"
    }
    dict for {state figure} $figures {
        foreach kind {delay transition} {
            if {[catch {dict exists $figure $kind} present] || !$present} {
                lappend problems "state $state has no $kind"
            } elseif {[ab::number [dict get $figure $kind]] eq ""} {
                lappend problems "state $state has $kind '[dict get $figure $kind]', not a number"
            }
        }
    }
    if {[llength $problems]} {
        return [dict replace $verdict why [join $problems ", "]]
    }

    # slowest delay and largest transition
    set why {}
    foreach {kind role} {delay slowest transition largest} {
        set best ""
        dict for {state figure} $figures {
            set value [ab::number [dict get $figure $kind]]
            if {$best eq "" || $value > $reference} {
                set best $state
                set reference $value
            }
        }
        set table [dict get $verdict $kind]
        set error [expr {$table - $reference}]
        set bound [expr {max($::ab::arc::arcPercent / 100.0 * abs($reference), $floor)}]
        set share [expr {abs($error) / $bound}]
        set percent [expr {$reference != 0.0 ? 100.0 * $error / abs($reference)
                                             : ($error == 0.0 ? 0.0 : Inf)}]
        set picoseconds [expr {$error * $timeScale * 1e12}]
        dict set verdict ${role}_state $best
        dict set verdict ${role}_$kind $reference
        dict set verdict ${kind}_percent $percent
        dict set verdict ${kind}_ps $picoseconds
        dict set verdict ${kind}_share $share
        if {$share > 1.0} {
            lappend why [format "%s %.2f ps is %+.2f%% (%+.2f ps) off the %s, %.2f ps of state %s" \
                $kind [expr {$table * $timeScale * 1e12}] $percent $picoseconds $role \
                [expr {$reference * $timeScale * 1e12}] $best]
        }
    }
    return [dict replace $verdict pass [expr {![llength $why]}] why [join $why ", "]]
}

# ==============================================================================
# Summary
# ==============================================================================

# worst ROWS: for each group and edge in the order of the rows, its centres,
# states and misses, and the largest share of the bound with its kind and row
proc ab::statecheck::worst {rows} {
    set found [dict create]
    foreach row $rows {
        set key [list [dict get $row arc] [dict get $row edge]]
        if {![dict exists $found $key]} {
            dict set found $key [dict create arc [lindex $key 0] edge [lindex $key 1] \
                centres 0 states [dict get $row states] misses 0 share -1.0 kind "" row {}]
        }
        set summary [dict get $found $key]
        dict incr summary centres
        if {![dict get $row pass]} {
            dict incr summary misses
        }
        foreach kind {delay transition} {
            set share [dict get $row ${kind}_share]
            if {$share eq ""} {
                set share Inf
            }
            if {$share > [dict get $summary share]} {
                dict set summary share $share
                dict set summary kind $kind
                dict set summary row $row
            }
        }
        dict set found $key $summary
    }
    return [dict values $found]
}

# one line a centre under a header of the column names
proc ab::statecheck::csv {rows comment} {
    set columns {
        output related_pin timing_sense edge slew load states
        delay slowest_state slowest_delay delay_percent delay_ps delay_share
        transition largest_state largest_transition transition_percent transition_ps transition_share
        pass why
    }
    set lines [list "# $comment" [join $columns ,]]
    foreach row $rows {
        lappend lines [join [lmap column $columns {
            set value [dict get $row $column]
            if {[string is double -strict $value] && ![string is integer -strict $value]} {
                format %.10g $value
            } elseif {[regexp {^[A-Za-z0-9_.+= -]*$} $value]} {
                set value
            } else {
                format {"%s"} [string map {\" \"\"} $value]
            }
        }] ,]
    }
    return "[join $lines \n]\n"
}
