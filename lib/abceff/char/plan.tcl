# ------------------------------------------------------------------------------
# plan.tcl    screening, pruned refinement and final tables of an arc
# ------------------------------------------------------------------------------

namespace eval ab::plan {
    namespace ensemble create -map {
        edge    ::ab::plan::edge
        assign  ::ab::plan::assign
    }
    namespace path ::ab::arc
}

# ==============================================================================
# One arc and edge
# ==============================================================================
# The plan of an arc and output edge is worked out afresh from the results
# of the job, so it returns either the points the next decision needs (need)
# or, once nothing is missing, the finished tables (final).
#
# The states run at each point are kept in a dict {slew load} -> states. The
# kit grid runs every state kept by screening. Any other point runs the states
# near the slowest at one corner of each tile of the grid it was added from,
# taken over every such tile that contains it.

proc ab::plan::edge {job arc edge} {
    set step [Screen $job $arc $edge]
    if {[llength [dict get $step need]]} {
        return $step
    }
    set kept [dict get $step kept]
    set step [Refine $job $arc $edge $kept]
    if {[llength [dict get $step need]]} {
        return $step
    }
    return [dict create need {} final \
        [Final $job $arc $edge $kept [dict get $step states] [dict get $step axis_1] [dict get $step axis_2]]]
}

# ==============================================================================
# Screening
# ==============================================================================

# every state at the four corners and the centre of the kit grid
proc ab::plan::Screen {job arc edge} {
    set states [dict get $arc states]
    if {[llength $states] < 2} {
        return [dict create need {} kept $states]
    }
    set grid [dict get $job grid [ArcName $arc]/$edge]
    set index1 [dict get $grid index_1]
    set index2 [dict get $grid index_2]
    set middle1 [lindex $index1 [expr {[llength $index1] / 2}]]
    set middle2 [lindex $index2 [expr {[llength $index2] / 2}]]
    set pairs [list \
        [list [lindex $index1 0] [lindex $index2 0]] \
        [list [lindex $index1 0] [lindex $index2 end]] \
        [list [lindex $index1 end] [lindex $index2 0]] \
        [list [lindex $index1 end] [lindex $index2 end]] \
        [list $middle1 $middle2]]
    set all [dict create]
    foreach pair $pairs {
        dict set all $pair $states
    }
    set need [Needed $job $arc $edge $all $pairs]
    if {[llength $need]} {
        return [dict create need $need kept {}]
    }

    set screened [dict create]
    foreach pair $pairs {
        dict for {state figure} [Figures $job $arc $edge $states $pair] {
            dict lappend screened $state $figure
        }
    }
    return [dict create need {} kept [ab::side keep $screened]]
}

# ==============================================================================
# Refinement
# ==============================================================================
# Each round runs the grid, then the centre of every new tile, then the edge
# midpoints of the tiles whose centre missed, and splits the axes that those
# midpoints show. Centres wait for the grid and new grid points for the
# edges, because their states are pruned on the corners around them.

proc ab::plan::Refine {job arc edge kept} {
    set rounds $::ab::arc::rounds
    set percent $::ab::arc::splitPercent
    set floor [expr {$::ab::arc::splitPs * 1e-12 / [dict get $job header time_scale]}]
    set grid [dict get $job grid [ArcName $arc]/$edge]
    set axis1 [dict get $grid index_1]
    set axis2 [dict get $grid index_2]
    set tiles [ab::grid tiles $axis1 $axis2]
    set states [dict create]
    foreach pair [GridPairs $axis1 $axis2] {
        dict set states $pair $kept
    }

    for {set round 0} {1} {incr round} {
        set need [Needed $job $arc $edge $states [GridPairs $axis1 $axis2]]
        if {[llength $need]} {
            return [dict create need $need]
        }
        set centres [Pairs $axis1 $axis2 $tiles centre]
        set states [assign $states $centres $axis1 $axis2 [Lookup $job $arc $edge]]
        set need [Needed $job $arc $edge $states $centres]
        if {[llength $need]} {
            return [dict create need $need]
        }

        set table [Table $job $arc $edge $states $axis1 $axis2]
        set runs [Runs $job $arc $edge $states $axis1 $axis2 $tiles centre]
        set missed [dict get [ab::grid refine [dict get $table tables] $runs \
            -percent $percent -floor $floor] missed]
        if {$round == $rounds || ![llength $missed]} {
            return [dict create need {} states $states axis_1 $axis1 axis_2 $axis2]
        }

        set sides [Pairs $axis1 $axis2 $missed {slew load}]
        set states [assign $states $sides $axis1 $axis2 [Lookup $job $arc $edge]]
        set need [Needed $job $arc $edge $states $sides]
        if {[llength $need]} {
            return [dict create need $need]
        }
        set runs [Runs $job $arc $edge $states $axis1 $axis2 $missed {centre slew load}]
        set decision [ab::grid refine [dict get $table tables] $runs -percent $percent -floor $floor]

        set old1 $axis1
        set old2 $axis2
        set axis1 [ab::grid divide $axis1 [dict get $decision split_1]]
        set axis2 [ab::grid divide $axis2 [dict get $decision split_2]]
        set states [assign $states [GridPairs $axis1 $axis2] $old1 $old2 [Lookup $job $arc $edge]]
        set tiles [ab::grid fresh $old1 $old2 $axis1 $axis2]
    }
}

# The final table is judged at the centre of every tile against the arc
# bound. Each centre was run in the round that made its tile.
proc ab::plan::Final {job arc edge kept states axis1 axis2} {
    set floor [expr {$::ab::arc::arcPs * 1e-12 / [dict get $job header time_scale]}]
    set tiles [ab::grid tiles $axis1 $axis2]
    set pairs [concat [GridPairs $axis1 $axis2] [Pairs $axis1 $axis2 $tiles centre]]
    foreach pair $pairs {
        if {![dict exists $states $pair]} {
            error "[dict get $job cell name] [ArcName $arc] $edge: point $pair of the final grid was never planned"
        }
    }
    set need [Needed $job $arc $edge $states $pairs]
    if {[llength $need]} {
        error "[dict get $job cell name] [ArcName $arc] $edge: [llength $need] points of the final grid were never run"
    }
    set table [Table $job $arc $edge $states $axis1 $axis2]
    set runs [Runs $job $arc $edge $states $axis1 $axis2 $tiles centre]
    set verdict [ab::grid refine [dict get $table tables] $runs -percent $::ab::arc::arcPercent -floor $floor]
    return [dict create arc $arc edge $edge kept $kept tables [dict get $table tables] \
        entries [dict get $table entries] worst [dict get $verdict worst]]
}

# ==============================================================================
# Pruning
# ==============================================================================
# assign STATES PAIRS AXIS1 AXIS2 LOOKUP
#   STATES  dict {slew load} -> states run there
#   PAIRS   points to be given states; a point that has them keeps them
#   AXIS1/2 the grid the points are added from, every corner of it known
#   LOOKUP  command prefix called with a list of states and a pair, which
#           returns the figures dict of those states at that pair
# Returns STATES with every pair of PAIRS in it.

proc ab::plan::assign {states pairs axis1 axis2 lookup} {
    set tileStates [dict create]
    foreach pair $pairs {
        if {[dict exists $states $pair]} continue
        set union {}
        foreach tile [Containing $axis1 $axis2 {*}$pair] {
            if {![dict exists $tileStates $tile]} {
                dict set tileStates $tile [TileStates $states $axis1 $axis2 $tile $lookup]
            }
            foreach state [dict get $tileStates $tile] {
                if {$state ni $union} {
                    lappend union $state
                }
            }
        }
        if {![llength $union]} {
            error "point $pair lies in no tile of the grid [list $axis1] by [list $axis2]"
        }
        dict set states $pair $union
    }
    return $states
}

# states near the slowest at one of the four corners of a tile
proc ab::plan::TileStates {states axis1 axis2 tile lookup} {
    lassign $tile i j
    set points {}
    foreach x [list [lindex $axis1 $i] [lindex $axis1 $i+1]] {
        foreach y [list [lindex $axis2 $j] [lindex $axis2 $j+1]] {
            set corner [list $x $y]
            if {![dict exists $states $corner]} {
                error "corner $corner of tile $tile has no states"
            }
            lappend points [{*}$lookup [dict get $states $corner] $corner]
        }
    }
    return [ab::side corners $points]
}

# the tiles whose closed rectangle holds a point, one to four of them
proc ab::plan::Containing {axis1 axis2 x y} {
    set tiles {}
    foreach i [Intervals $axis1 $x] {
        foreach j [Intervals $axis2 $y] {
            lappend tiles [list $i $j]
        }
    }
    return $tiles
}

proc ab::plan::Intervals {axis value} {
    set found {}
    for {set i 0} {$i < [llength $axis] - 1} {incr i} {
        if {[lindex $axis $i] <= $value && $value <= [lindex $axis $i+1]} {
            lappend found $i
        }
    }
    return $found
}

# ==============================================================================
# Points and figures
# ==============================================================================

proc ab::plan::GridPairs {axis1 axis2} {
    set pairs {}
    foreach x $axis1 {
        foreach y $axis2 {
            lappend pairs [list $x $y]
        }
    }
    return $pairs
}

# the places of the given tiles
proc ab::plan::Pairs {axis1 axis2 tiles places} {
    set pairs {}
    set table [dict create index_1 $axis1 index_2 $axis2]
    foreach tile $tiles {
        foreach place $places {
            lappend pairs [ab::grid place $table $tile $place]
        }
    }
    return $pairs
}

# points of the planned states at each pair that are not yet known
proc ab::plan::Needed {job arc edge states pairs} {
    set need {}
    foreach pair $pairs {
        foreach state [dict get $states $pair] {
            set point [Point $arc $state $edge {*}$pair]
            if {![Known $job $point]} {
                lappend need $point
            }
        }
    }
    return $need
}

# figures dict of the given states at one pair
proc ab::plan::Figures {job arc edge states pair} {
    set figures [dict create]
    foreach state $states {
        set point [Point $arc $state $edge {*}$pair]
        dict set figures $state [dict create \
            delay [Value $job $point delay] transition [Value $job $point transition]]
    }
    return $figures
}

proc ab::plan::Lookup {job arc edge} {
    return [list ::ab::plan::Figures $job $arc $edge]
}

# largest delay and largest transition at the places of each tile
proc ab::plan::Runs {job arc edge states axis1 axis2 tiles places} {
    set table [dict create index_1 $axis1 index_2 $axis2]
    set runs [dict create]
    foreach tile $tiles {
        foreach place $places {
            set pair [ab::grid place $table $tile $place]
            set worst [ab::side extremes [Figures $job $arc $edge [dict get $states $pair] $pair]]
            dict set runs $tile $place [dict create \
                delay [dict get $worst delay] transition [dict get $worst transition]]
        }
    }
    return $runs
}

# Delay and transition tables on a grid, each entry the largest of its own
# kind over the states run there, and the entries with their states.
proc ab::plan::Table {job arc edge states axis1 axis2} {
    set delays {}
    set transitions {}
    set entries {}
    foreach x $axis1 {
        set delayRow {}
        set transitionRow {}
        foreach y $axis2 {
            set pair [list $x $y]
            set worst [ab::side extremes [Figures $job $arc $edge [dict get $states $pair] $pair]]
            lappend delayRow [dict get $worst delay]
            lappend transitionRow [dict get $worst transition]
            lappend entries [dict merge [dict create slew $x load $y] $worst]
        }
        lappend delays $delayRow
        lappend transitions $transitionRow
    }
    return [dict create entries $entries tables [dict create \
        delay      [dict create index_1 $axis1 index_2 $axis2 values $delays] \
        transition [dict create index_1 $axis1 index_2 $axis2 values $transitions]]]
}
