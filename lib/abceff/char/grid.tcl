# ------------------------------------------------------------------------------
# grid.tcl    table grids, tiles, refinement and max_capacitance
# ------------------------------------------------------------------------------

namespace eval ab::grid {
    namespace export midpoint tiles fresh divide place refine maxcap
    namespace ensemble create
}

# ==============================================================================
# Axes and tiles
# ==============================================================================
# A tile is the rectangle between points i, i+1 of index_1 (input slew) and
# j, j+1 of index_2 (load), named by the list {i j}.

proc ab::grid::midpoint {axis interval} {
    if {![string is integer -strict $interval] || $interval < 0 || $interval >= [llength $axis] - 1} {
        error "interval $interval lies outside an axis of [llength $axis] points"
    }
    return [expr {([lindex $axis $interval] + [lindex $axis $interval+1]) / 2.0}]
}

proc ab::grid::tiles {axis1 axis2} {
    set tiles {}
    for {set i 0} {$i < [llength $axis1] - 1} {incr i} {
        for {set j 0} {$j < [llength $axis2] - 1} {incr j} {
            lappend tiles [list $i $j]
        }
    }
    return $tiles
}

# tiles of the new axes with a corner that the old axes lack
proc ab::grid::fresh {old1 old2 axis1 axis2} {
    set made {}
    foreach tile [tiles $axis1 $axis2] {
        lassign $tile i j
        set corners [list [lindex $axis1 $i] [lindex $axis1 $i+1]]
        set new [expr {[lsearch -exact -real $old1 [lindex $corners 0]] < 0
                       || [lsearch -exact -real $old1 [lindex $corners 1]] < 0
                       || [lsearch -exact -real $old2 [lindex $axis2 $j]] < 0
                       || [lsearch -exact -real $old2 [lindex $axis2 $j+1]] < 0}]
        if {$new} {
            lappend made $tile
        }
    }
    return $made
}

# an axis with the given intervals split at their midpoints
proc ab::grid::divide {axis intervals} {
    foreach interval $intervals {
        midpoint $axis $interval
    }
    set result {}
    for {set i 0} {$i < [llength $axis]} {incr i} {
        lappend result [lindex $axis $i]
        if {$i in $intervals} {
            lappend result [midpoint $axis $i]
        }
    }
    return $result
}

# ==============================================================================
# Refinement
# ==============================================================================
# refine TABLES TILES ?-percent P? ?-floor F?
#   TABLES  dict kind -> table (index_1, index_2, values), all on one grid
#   TILES   dict {i j} -> dict place -> dict kind -> run, where place is
#           centre, slew (midpoint of the slew interval on load j) or load
#           (midpoint of the load interval on slew i)
#
# A tile misses when its centre misses in any kind. Of a missed tile, the
# slew interval is split when the slew midpoint misses and the load interval
# when the load midpoint misses. When the tile has both edge runs and
# neither misses, the axis of the larger miss is split (slew on a tie),
# because a twist of the surface shows only at the centre. A missed tile
# with one edge run that holds, or with no edge run, is returned in missed
# and splits nothing yet, because the larger miss cannot be told from one
# edge. Every run must be a number.
#
# Returns missed, split_1, split_2 and worst (largest centre miss as a share
# of the bound, with its tile, kind, percent and absolute error).

proc ab::grid::refine {tables tiles args} {
    set options [ab::options "ab::grid refine" $args [dict create -percent 2.5 -floor 0.001]]
    foreach option {-percent -floor} {
        if {![string is double -strict [dict get $options $option]]} {
            error "ab::grid refine: $option must be a number, not '[dict get $options $option]'"
        }
    }
    set percent [dict get $options -percent]
    set floor [dict get $options -floor]

    set missed {}
    set split1 {}
    set split2 {}
    set worst [dict create ratio 0.0 tile {} kind {} percent 0.0 absolute 0.0]
    dict for {tile places} $tiles {
        if {![dict exists $places centre]} {
            error "ab::grid refine: tile $tile has no centre run"
        }
        set ratios [dict create]
        dict for {place runs} $places {
            dict set ratios $place 0.0
            dict for {kind run} $runs {
                if {![dict exists $tables $kind]} {
                    error "ab::grid refine: tile $tile has a $kind run but there is no $kind table"
                }
                if {[ab::number $run] eq ""} {
                    error "ab::grid refine: $kind run '$run' at the $place of tile $tile is not a number"
                }
                set miss [Miss [dict get $tables $kind] $tile $place $run $percent $floor]
                if {[dict get $miss ratio] > [dict get $ratios $place]} {
                    dict set ratios $place [dict get $miss ratio]
                }
                if {$place eq "centre" && [dict get $miss ratio] > [dict get $worst ratio]} {
                    set worst [dict merge $miss [dict create tile $tile kind $kind]]
                }
            }
        }
        if {[dict get $ratios centre] <= 1.0} continue
        lappend missed $tile

        # edges that miss, else the larger of two edges
        lassign $tile i j
        set slew [expr {[dict exists $ratios slew] ? [dict get $ratios slew] : ""}]
        set load [expr {[dict exists $ratios load] ? [dict get $ratios load] : ""}]
        if {$slew ne "" && $slew > 1.0} {
            lappend split1 $i
        }
        if {$load ne "" && $load > 1.0} {
            lappend split2 $j
        }
        if {$slew ne "" && $load ne "" && $slew <= 1.0 && $load <= 1.0} {
            if {$slew >= $load} {
                lappend split1 $i
            } else {
                lappend split2 $j
            }
        }
    }
    return [dict create missed $missed \
        split_1 [lsort -integer -unique $split1] split_2 [lsort -integer -unique $split2] \
        worst $worst]
}

# the point of a place in a tile
proc ab::grid::place {table tile place} {
    lassign $tile i j
    set index1 [dict get $table index_1]
    set index2 [dict get $table index_2]
    switch -- $place {
        centre  { return [list [midpoint $index1 $i] [midpoint $index2 $j]] }
        slew    { return [list [midpoint $index1 $i] [lindex $index2 $j]] }
        load    { return [list [lindex $index1 $i] [midpoint $index2 $j]] }
        default { error "ab::grid: unknown place $place in tile $tile" }
    }
}

# a run against the bilinear value, as a share of the bound
proc ab::grid::Miss {table tile place run percent floor} {
    lassign [place $table $tile $place] x y
    set interpolated [ab::liberty lookup $table $x $y]
    set error [expr {abs($interpolated - $run)}]
    set bound [expr {max($percent / 100.0 * abs($run), $floor)}]
    return [dict create ratio [expr {$error / $bound}] \
        percent [expr {$run != 0 ? 100.0 * $error / abs($run) : 0.0}] \
        absolute $error slew $x load $y]
}

# ==============================================================================
# max_capacitance
# ==============================================================================
# The largest load at which every transition table stays at or below the
# limit, over the rows whose input slew is at or below it. Linear between
# loads, and the last load when a row never reaches the limit.

proc ab::grid::maxcap {tables limit} {
    set result ""
    foreach table $tables {
        set index1 [dict get $table index_1]
        set index2 [dict get $table index_2]
        set used 0
        foreach slew $index1 row [dict get $table values] {
            if {$slew > $limit} continue
            incr used
            if {[lindex $row 0] > $limit} {
                error "max_capacitance: transition [lindex $row 0] at the smallest load already exceeds $limit (input slew $slew)"
            }
            set load [Crossing $index2 $row $limit]
            if {$result eq "" || $load < $result} {
                set result $load
            }
        }
        if {!$used} {
            error "max_capacitance: no input slew at or below $limit"
        }
    }
    if {$result eq ""} {
        error "max_capacitance: no transition table"
    }
    return $result
}

# load at which one row first passes the limit
proc ab::grid::Crossing {loads row limit} {
    for {set j 1} {$j < [llength $row]} {incr j} {
        set a [lindex $row $j-1]
        set b [lindex $row $j]
        if {$b > $limit} {
            set x0 [lindex $loads $j-1]
            set x1 [lindex $loads $j]
            return [expr {$x0 + ($limit - $a) * ($x1 - $x0) / ($b - $a)}]
        }
    }
    return [lindex $loads end]
}
