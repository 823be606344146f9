# ------------------------------------------------------------------------------
# arc.tcl    timing arcs, side states and table characterisation
# ------------------------------------------------------------------------------

namespace eval ab::arc {
    namespace export function arcs keep slowest refine maxcap characterise build library
    namespace ensemble create -map {
        list         ::ab::arc::arcs
        function     ::ab::arc::function
        keep         ::ab::arc::keep
        slowest      ::ab::arc::slowest
        refine       ::ab::arc::refine
        maxcap       ::ab::arc::maxcap
        characterise ::ab::arc::characterise
        build        ::ab::arc::build
        library      ::ab::arc::library
    }

    # bounds and counts
    variable screenShare   0.05    ;# side states within 5% of the slowest are kept
    variable splitPercent  2.5     ;# half the arc bound splits an interval
    variable splitPs       1.0
    variable arcPercent    5.0     ;# the arc bound
    variable arcPs         2.0
    variable rounds        2       ;# refinement rounds
    variable nodePoints    1500    ;# circuit nodes times points in one batch

    # stimulus
    variable start         10e-12  ;# ramp start (s), the t0 of decks/arc.sp
    variable settleBase    0.5e-9  ;# coarse stop time: ramp end + base + slope * load
    variable settleSlope   1e5     ;# s/F, 100 ns/pF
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
        set function [function [dict get $pin function]]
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
                set low [Evaluate $function [dict merge $levels [list $input 0]]]
                set high [Evaluate $function [dict merge $levels [list $input 1]]]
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
# Side states
# ==============================================================================

# the slowest state of a dict state -> delay; the first wins a tie
proc ab::arc::slowest {delays} {
    if {![dict size $delays]} {
        error "no side state to choose from"
    }
    set best [lindex [dict keys $delays] 0]
    dict for {state delay} $delays {
        if {$delay > [dict get $delays $best]} {
            set best $state
        }
    }
    return $best
}

# States to run on the whole grid: screened is a dict state -> list of
# delays at the screened points (same order for every state). A state stays
# when it lies within the screen share of the slowest at any screened point.
proc ab::arc::keep {screened} {
    variable screenShare
    set states [dict keys $screened]
    if {![llength $states]} {
        error "no side state to screen"
    }
    set count [llength [dict get $screened [lindex $states 0]]]
    set kept {}
    foreach state $states {
        if {[llength [dict get $screened $state]] != $count} {
            error "state $state has [llength [dict get $screened $state]] screened delays, expected $count"
        }
    }
    for {set point 0} {$point < $count} {incr point} {
        set worst [lindex [dict get $screened [lindex $states 0]] $point]
        foreach state $states {
            set delay [lindex [dict get $screened $state] $point]
            if {$delay > $worst} {
                set worst $delay
            }
        }
        foreach state $states {
            set delay [lindex [dict get $screened $state] $point]
            if {$delay >= $worst - $screenShare * abs($worst) && $state ni $kept} {
                lappend kept $state
            }
        }
    }
    set ordered {}
    foreach state $states {
        if {$state in $kept} {
            lappend ordered $state
        }
    }
    return $ordered
}

# ==============================================================================
# Refinement
# ==============================================================================
# refine TABLES CENTRES ?-percent P? ?-floor F?
#   TABLES   dict kind -> table (index_1, index_2, values), all on one grid
#   CENTRES  dict "i j" -> dict kind -> value run at the centre of cell i j
# Returns split_1 and split_2 (interval indices to split), worst (largest
# error over the cells as a share of the bound, with its cell and kind),
# and errors (cell -> kind -> {interpolated run}).

proc ab::arc::refine {tables centres args} {
    variable splitPercent
    set options [dict create -percent $splitPercent -floor 0.001]
    foreach {option value} $args {
        if {![dict exists $options $option] || ![string is double -strict $value]} {
            error "refine: bad option $option $value"
        }
        dict set options $option $value
    }
    set percent [dict get $options -percent]
    set floor [dict get $options -floor]
    set split1 {}
    set split2 {}
    set worst [dict create ratio 0.0 cell {} kind {} percent 0.0 absolute 0.0]
    set errors [dict create]
    dict for {cell values} $centres {
        lassign $cell i j
        dict for {kind run} $values {
            set table [dict get $tables $kind]
            set index1 [dict get $table index_1]
            set index2 [dict get $table index_2]
            if {$i < 0 || $j < 0 || $i >= [llength $index1] - 1 || $j >= [llength $index2] - 1} {
                error "refine: cell $cell lies outside the grid"
            }
            set x [expr {([lindex $index1 $i] + [lindex $index1 $i+1]) / 2.0}]
            set y [expr {([lindex $index2 $j] + [lindex $index2 $j+1]) / 2.0}]
            set interpolated [ab::liberty lookup $table $x $y]
            set error [expr {abs($interpolated - $run)}]
            set bound [expr {max($percent / 100.0 * abs($run), $floor)}]
            dict set errors $cell $kind [list $interpolated $run]
            set ratio [expr {$error / $bound}]
            if {$ratio > [dict get $worst ratio]} {
                set worst [dict create ratio $ratio cell $cell kind $kind \
                    percent [expr {$run != 0 ? 100.0 * $error / abs($run) : 0.0}] \
                    absolute $error]
            }
            if {$error > $bound} {
                if {$i ni $split1} { lappend split1 $i }
                if {$j ni $split2} { lappend split2 $j }
            }
        }
    }
    return [dict create split_1 [lsort -integer $split1] split_2 [lsort -integer $split2] \
        worst $worst errors $errors]
}

# an axis with the given intervals split at their midpoints
proc ab::arc::Split {axis intervals} {
    foreach interval $intervals {
        if {![string is integer -strict $interval] || $interval < 0 || $interval >= [llength $axis] - 1} {
            error "split: interval $interval lies outside an axis of [llength $axis] points"
        }
    }
    set result {}
    for {set i 0} {$i < [llength $axis]} {incr i} {
        lappend result [lindex $axis $i]
        if {$i in $intervals} {
            lappend result [expr {([lindex $axis $i] + [lindex $axis $i+1]) / 2.0}]
        }
    }
    return $result
}

# ==============================================================================
# max_capacitance
# ==============================================================================
# The largest load at which every transition table stays at or below the
# limit, over the rows whose input slew is at or below it. Linear between
# loads; the last load when a row never reaches the limit.

proc ab::arc::maxcap {tables limit} {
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
            set load [lindex $index2 end]
            for {set j 1} {$j < [llength $row]} {incr j} {
                set a [lindex $row $j-1]
                set b [lindex $row $j]
                if {$b > $limit} {
                    set x0 [lindex $index2 $j-1]
                    set x1 [lindex $index2 $j]
                    set load [expr {$x0 + ($limit - $a) * ($x1 - $x0) / ($b - $a)}]
                    break
                }
            }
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

# ==============================================================================
# Characterisation jobs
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

# the kit grid of an arc and output edge, from the kit table of the same
# output, related pin and sense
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
    return [dict create key $key arc $arc state $state edge $edge slew $slew load $load]
}

proc ab::arc::Known {job point} {
    return [dict exists $job results [dict get $point key]]
}

proc ab::arc::Value {job point {what delay}} {
    return [dict get $job results [dict get $point key] $what]
}

# points of pin capacitance: every state of every arc from the pin, both
# input edges, at the third input slew of the grid and the smallest load
proc ab::arc::CapPoints {job pin} {
    set points {}
    foreach arc [dict get $job arcs] {
        if {[dict get $arc related_pin] ne $pin} continue
        foreach inputEdge {rise fall} {
            set edge [expr {[dict get $arc timing_sense] eq "positive_unate" ? $inputEdge
                            : ($inputEdge eq "rise" ? "fall" : "rise")}]
            set grid [dict get $job grid [ArcName $arc]/$edge]
            set slew [lindex [dict get $grid index_1] [expr {min(2, [llength [dict get $grid index_1]] - 1)}]]
            set load [lindex [dict get $grid index_2] 0]
            foreach state [dict get $arc states] {
                set point [Point $arc $state $edge $slew $load]
                dict set point input_edge $inputEdge
                lappend points $point
            }
        }
    }
    return $points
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

# Plan: the points still missing for the next decision, and, once nothing is
# missing, the finished tables of every arc and edge.
proc ab::arc::Plan {job} {
    variable rounds
    variable arcPercent
    variable arcPs
    set need {}
    set tables [dict create]
    set scale [dict get $job header time_scale]
    set floorSplit [expr {$::ab::arc::splitPs * 1e-12 / $scale}]
    set floorArc [expr {$arcPs * 1e-12 / $scale}]

    foreach pin [Inputs $job] {
        foreach point [CapPoints $job $pin] {
            if {![Known $job $point]} {
                lappend need $point
            }
        }
    }

    foreach arc [dict get $job arcs] {
        foreach edge {rise fall} {
            set grid [dict get $job grid [ArcName $arc]/$edge]
            set index1 [dict get $grid index_1]
            set index2 [dict get $grid index_2]
            set states [dict get $arc states]

            # screening at the four corners and the centre of the grid
            if {[llength $states] > 1} {
                set screenPoints [list \
                    [list [lindex $index1 0] [lindex $index2 0]] \
                    [list [lindex $index1 0] [lindex $index2 end]] \
                    [list [lindex $index1 end] [lindex $index2 0]] \
                    [list [lindex $index1 end] [lindex $index2 end]] \
                    [list [lindex $index1 [expr {[llength $index1] / 2}]] \
                          [lindex $index2 [expr {[llength $index2] / 2}]]]]
                set screened [dict create]
                set missing 0
                foreach state $states {
                    foreach xy $screenPoints {
                        set point [Point $arc $state $edge {*}$xy]
                        if {[Known $job $point]} {
                            dict lappend screened $state [Value $job $point]
                        } else {
                            lappend need $point
                            set missing 1
                        }
                    }
                }
                if {$missing} continue
                set kept [keep $screened]
            } else {
                set kept $states
            }

            # grid and refinement rounds
            set axis1 $index1
            set axis2 $index2
            set cells {}
            for {set i 0} {$i < [llength $axis1] - 1} {incr i} {
                for {set j 0} {$j < [llength $axis2] - 1} {incr j} {
                    lappend cells [list $i $j]
                }
            }
            set finished 0
            set history {}
            for {set round 0} {$round <= $rounds} {incr round} {
                set missing 0
                foreach x $axis1 {
                    foreach y $axis2 {
                        foreach state $kept {
                            set point [Point $arc $state $edge $x $y]
                            if {![Known $job $point]} {
                                lappend need $point
                                set missing 1
                            }
                        }
                    }
                }
                foreach cell $cells {
                    lassign $cell i j
                    set x [expr {([lindex $axis1 $i] + [lindex $axis1 $i+1]) / 2.0}]
                    set y [expr {([lindex $axis2 $j] + [lindex $axis2 $j+1]) / 2.0}]
                    foreach state $kept {
                        set point [Point $arc $state $edge $x $y]
                        if {![Known $job $point]} {
                            lappend need $point
                            set missing 1
                        }
                    }
                }
                if {$missing} break

                set table [Table $job $arc $edge $kept $axis1 $axis2]
                set centres [dict create]
                foreach cell $cells {
                    lassign $cell i j
                    set x [expr {([lindex $axis1 $i] + [lindex $axis1 $i+1]) / 2.0}]
                    set y [expr {([lindex $axis2 $j] + [lindex $axis2 $j+1]) / 2.0}]
                    lassign [Slowest $job $arc $edge $kept $x $y] delay transition
                    dict set centres $cell [dict create delay $delay transition $transition]
                }
                set decision [refine $table $centres -floor $floorSplit]
                lappend history [dict create round $round cells [llength $cells] \
                    split_1 [dict get $decision split_1] split_2 [dict get $decision split_2]]
                dict for {cell errors} [dict get $decision errors] {
                    dict set table errors [CellKey $axis1 $axis2 $cell] $errors
                }
                set noSplit [expr {![llength [dict get $decision split_1]] && ![llength [dict get $decision split_2]]}]
                if {$round == $rounds || $noSplit} {
                    set finished 1
                    break
                }

                # split and check the cells that the split made
                set old1 $axis1
                set old2 $axis2
                set axis1 [Split $axis1 [dict get $decision split_1]]
                set axis2 [Split $axis2 [dict get $decision split_2]]
                set cells {}
                for {set i 0} {$i < [llength $axis1] - 1} {incr i} {
                    for {set j 0} {$j < [llength $axis2] - 1} {incr j} {
                        set new1 [expr {[lsearch -exact -real $old1 [lindex $axis1 $i]] < 0
                                        || [lsearch -exact -real $old1 [lindex $axis1 $i+1]] < 0}]
                        set new2 [expr {[lsearch -exact -real $old2 [lindex $axis2 $j]] < 0
                                        || [lsearch -exact -real $old2 [lindex $axis2 $j+1]] < 0}]
                        if {$new1 || $new2} {
                            lappend cells [list $i $j]
                        }
                    }
                }
            }
            if {!$finished} continue

            # the error of the final table: every cell's centre was run in
            # the round that made the cell
            set worst [dict create ratio 0.0]
            set final [Table $job $arc $edge $kept $axis1 $axis2]
            set checks [dict create]
            for {set i 0} {$i < [llength $axis1] - 1} {incr i} {
                for {set j 0} {$j < [llength $axis2] - 1} {incr j} {
                    set x [expr {([lindex $axis1 $i] + [lindex $axis1 $i+1]) / 2.0}]
                    set y [expr {([lindex $axis2 $j] + [lindex $axis2 $j+1]) / 2.0}]
                    set ok 1
                    foreach state $kept {
                        if {![Known $job [Point $arc $state $edge $x $y]]} {
                            set ok 0
                        }
                    }
                    if {!$ok} {
                        error "[dict get $job cell name] [ArcName $arc] $edge: cell $i $j of the final grid was never checked"
                    }
                    lassign [Slowest $job $arc $edge $kept $x $y] delay transition
                    dict set checks [list $i $j] [dict create delay $delay transition $transition]
                }
            }
            set verdict [refine $final $checks -percent $arcPercent -floor $floorArc]
            set worst [dict get $verdict worst]
            if {[dict get $worst cell] ne {}} {
                lassign [dict get $worst cell] i j
                dict set worst slew [expr {([lindex $axis1 $i] + [lindex $axis1 $i+1]) / 2.0}]
                dict set worst load [expr {([lindex $axis2 $j] + [lindex $axis2 $j+1]) / 2.0}]
            }
            dict set tables [ArcName $arc]/$edge [dict create \
                arc $arc edge $edge kept $kept tables $final worst $worst history $history]
        }
    }
    return [dict create need $need tables $tables]
}

proc ab::arc::CellKey {axis1 axis2 cell} {
    lassign $cell i j
    return [format "%.6g %.6g" [lindex $axis1 $i] [lindex $axis2 $j]]
}

# delay and transition of the slowest kept state at one point
proc ab::arc::Slowest {job arc edge kept x y} {
    set delays [dict create]
    foreach state $kept {
        dict set delays $state [Value $job [Point $arc $state $edge $x $y]]
    }
    set state [slowest $delays]
    set point [Point $arc $state $edge $x $y]
    return [list [Value $job $point delay] [Value $job $point transition] $state]
}

# delay and transition tables on a grid, each entry from the slowest state
proc ab::arc::Table {job arc edge kept axis1 axis2} {
    set delays {}
    set transitions {}
    foreach x $axis1 {
        set delayRow {}
        set transitionRow {}
        foreach y $axis2 {
            lassign [Slowest $job $arc $edge $kept $x $y] delay transition
            lappend delayRow $delay
            lappend transitionRow $transition
        }
        lappend delays $delayRow
        lappend transitions $transitionRow
    }
    return [dict create \
        delay      [dict create index_1 $axis1 index_2 $axis2 values $delays] \
        transition [dict create index_1 $axis1 index_2 $axis2 values $transitions]]
}

# ==============================================================================
# Decks
# ==============================================================================

proc ab::arc::Node {pin} {
    return [string tolower $pin]
}

proc ab::arc::DeckMap {job} {
    set kit [dict get $job kit]
    set header [dict get $job header]
    set cell [dict get $job cell]
    set vdd [dict get $header nom_voltage]
    set supplies [dict create VPWR vpwr VPB vpwr VGND 0 VNB 0]

    set ports {}
    foreach port [dict get $cell ports] {
        if {[dict exists $supplies $port]} {
            lappend ports [dict get $supplies $port]
        } elseif {[dict exists [dict get $cell pg_pins] $port]} {
            error "[dict get $cell name]: supply pin $port has no bench connection"
        } else {
            lappend ports [Node $port]
        }
    }
    set params {}
    set sources {}
    set loads {}
    foreach pin [dict get $cell pins] {
        set node [Node [dict get $pin name]]
        if {[dict get $pin direction] eq "input"} {
            lappend params "lv_${node}0=0" "lv_${node}1=0"
            lappend sources "vin_$node $node 0 pwl(0 {lv_${node}0} {t0} {lv_${node}0} {t0+ramp} {lv_${node}1})"
        } else {
            lappend params "cl_$node=1f"
            lappend loads "cload_$node $node 0 {cl_$node}"
        }
    }
    return [dict create \
        @CELL@     [string map {sky130_fd_sc_hd__ ""} [dict get $cell name]] \
        @CORNER@   [dict get $kit corner] \
        @MODELS@   [dict get $kit models] \
        @SECTION@  [dict get $kit section] \
        @TEMP@     [format %g [dict get $header nom_temperature]] \
        @VDD@      [format %g $vdd] \
        @SUBCKT@   [string trim [dict get $cell subckt]] \
        @PARAMS@   ".param [join $params " "]" \
        @SOURCES@  [join $sources \n] \
        @LOADS@    [join $loads \n] \
        @PORTS@    [join $ports " "] \
        @CELLNAME@ [dict get $cell name]]
}

# ramp length (s) for an index slew: the slew threshold span of the input
# edge takes slew times the derate
proc ab::arc::Ramp {header inputEdge slew} {
    set lower [dict get $header slew_lower_threshold_pct_$inputEdge]
    set upper [dict get $header slew_upper_threshold_pct_$inputEdge]
    return [expr {$slew * [dict get $header time_scale] * [dict get $header slew_derate_from_library]
                  / (($upper - $lower) / 100.0)}]
}

proc ab::arc::BenchPoint {job point} {
    variable start
    variable settleBase
    variable settleSlope
    set header [dict get $job header]
    set vdd [dict get $header nom_voltage]
    set arc [dict get $point arc]
    set edge [dict get $point edge]
    set inputEdge [InputEdge $arc $edge]
    set related [dict get $arc related_pin]
    set output [dict get $arc output]
    set capScale [dict get $header capacitance_scale]
    set ramp [Ramp $header $inputEdge [dict get $point slew]]

    set alter [list "alterparam ramp=[format %.6g $ramp]"]
    foreach pin [Inputs $job] {
        set node [Node $pin]
        if {$pin eq $related} {
            set from [expr {$inputEdge eq "rise" ? 0.0 : $vdd}]
            set to [expr {$inputEdge eq "rise" ? $vdd : 0.0}]
        } else {
            set from [expr {[dict get $point state $pin] ? $vdd : 0.0}]
            set to $from
        }
        lappend alter "alterparam lv_${node}0=[format %g $from]" "alterparam lv_${node}1=[format %g $to]"
    }
    set total 0.0
    foreach pin [dict get $job cell pins] {
        if {[dict get $pin direction] ne "output"} continue
        set name [dict get $pin name]
        if {$name eq $output} {
            set load [expr {[dict get $point load] * $capScale}]
        } else {
            # the other outputs carry the smallest index load
            set grid [dict get [lindex [dict get $job cell grids $name] 0] grid cell_rise]
            set load [expr {[lindex [dict get $grid index_2] 0] * $capScale}]
        }
        set total [expr {$total + $load}]
        lappend alter "alterparam cl_[Node $name]=[format %.6g $load]"
    }

    set lower [dict get $header slew_lower_threshold_pct_$edge]
    set upper [dict get $header slew_upper_threshold_pct_$edge]
    set middle [dict get $header output_threshold_pct_$edge]
    set stop [expr {$start + $ramp + $settleBase + $settleSlope * $total}]
    return [dict create \
        key      [dict get $point key] \
        stop     $stop \
        measures {t50 t20 t80 vend qin} \
        context  "[dict get $job cell name] [dict get $job kit corner] arc [ArcName $arc] $edge, state [StateName [dict get $point state]], slew [dict get $point slew], load [dict get $point load]" \
        map      [dict create \
            @ALTER@  [join $alter \n] \
            @OUT@    [Node $output] \
            @SOURCE@ vin_[Node $related] \
            @TEND@   [format %.6g [expr {$start + $ramp}]] \
            @V20@    [format %.6g [expr {$lower / 100.0 * $vdd}]] \
            @V50@    [format %.6g [expr {$middle / 100.0 * $vdd}]] \
            @V80@    [format %.6g [expr {$upper / 100.0 * $vdd}]]] \
        edge     $edge \
        vdd      $vdd]
}

# the output must cross its thresholds in order and end past the far one
proc ab::arc::Check {benchPoint values} {
    set vdd [dict get $benchPoint vdd]
    set map [dict get $benchPoint map]
    set t20 [dict get $values t20]
    set t50 [dict get $values t50]
    set t80 [dict get $values t80]
    set vend [dict get $values vend]
    if {[dict get $benchPoint edge] eq "rise"} {
        if {!($t20 <= $t50 && $t50 <= $t80)} {
            return "rising output crosses its thresholds out of order ($t20 $t50 $t80)"
        }
        if {$vend < [dict get $map @V80@]} {
            return "rising output ends at $vend V, below the upper slew threshold"
        }
    } else {
        if {!($t80 <= $t50 && $t50 <= $t20)} {
            return "falling output crosses its thresholds out of order ($t80 $t50 $t20)"
        }
        if {$vend > [dict get $map @V20@]} {
            return "falling output ends at $vend V, above the lower slew threshold"
        }
    }
    return ""
}

# delay, transition (library units) and input charge (C) of a run
proc ab::arc::Derive {job point values} {
    variable start
    set header [dict get $job header]
    set scale [dict get $header time_scale]
    set arc [dict get $point arc]
    set inputEdge [InputEdge $arc [dict get $point edge]]
    set ramp [Ramp $header $inputEdge [dict get $point slew]]
    set threshold [expr {[dict get $header input_threshold_pct_$inputEdge] / 100.0}]
    set crossing [expr {$start + $ramp * ($inputEdge eq "rise" ? $threshold : 1.0 - $threshold)}]
    set delay [expr {([dict get $values t50] - $crossing) / $scale}]
    set transition [expr {abs([dict get $values t80] - [dict get $values t20])
                          / [dict get $header slew_derate_from_library] / $scale}]
    return [dict create delay $delay transition $transition charge [expr {abs([dict get $values qin])}]]
}

proc ab::arc::NodeCount {subckt} {
    set nodes {}
    foreach line [split $subckt \n] {
        if {![regexp -nocase {^[xm]} $line]} continue
        foreach node [lrange [regexp -all -inline {\S+} $line] 1 4] {
            if {$node ni $nodes} {
                lappend nodes $node
            }
        }
    }
    return [llength $nodes]
}

proc ab::arc::Batches {job points label} {
    variable nodePoints
    set cellName [dict get $job cell name]
    set size [expr {max(1, $nodePoints / max(1, [NodeCount [dict get $job cell subckt]]))}]
    set deckMap [DeckMap $job]
    set template [file join $::ab::root decks arc.sp]
    set batches {}
    set unique [dict create]
    foreach point $points {
        dict set unique [dict get $point key] $point
    }
    set points [dict values $unique]
    for {set first 0} {$first < [llength $points]} {incr first $size} {
        set chunk [lrange $points $first [expr {$first + $size - 1}]]
        lappend batches [dict create \
            name     "[string map {sky130_fd_sc_hd__ ""} $cellName] [dict get $job kit corner] $label [expr {$first / $size + 1}]" \
            template $template \
            map      $deckMap \
            points   [lmap point $chunk {BenchPoint $job $point}] \
            check    ab::arc::Check \
            source   $chunk]
    }
    return $batches
}

# ==============================================================================
# Build
# ==============================================================================
# build SPECS ?-jobs N? ?-progress CMD? ?-build DIR?
#   SPECS is a list of {kit cell} pairs; all jobs advance together, so the
#   pool stays busy across cells and corners.
# Returns one dict per spec: cell (for ab::liberty write, or "" when every
# arc missed), misses, tables, stats.

proc ab::arc::build {specs args} {
    set benchOptions {}
    foreach {option value} $args {
        if {$option ni {-jobs -progress -build}} {
            error "ab::arc build: unknown option $option"
        }
        lappend benchOptions $option $value
    }
    set jobs {}
    foreach spec $specs {
        lassign $spec kit cellName
        lappend jobs [Job $kit $cellName]
    }

    set round 0
    while {1} {
        incr round
        set batches {}
        set owners {}
        set plans {}
        for {set index 0} {$index < [llength $jobs]} {incr index} {
            set plan [Plan [lindex $jobs $index]]
            lappend plans $plan
            if {[llength [dict get $plan need]]} {
                foreach batch [Batches [lindex $jobs $index] [dict get $plan need] "step $round"] {
                    lappend batches $batch
                    lappend owners $index
                }
            }
        }
        if {![llength $batches]} break
        set results [ab::bench run [lmap batch $batches {dict remove $batch source}] {*}$benchOptions]
        foreach batch $batches owner $owners result $results {
            set job [lindex $jobs $owner]
            foreach point [dict get $batch source] {
                set values [dict get $result [dict get $point key]]
                dict set job results [dict get $point key] [Derive $job $point $values]
            }
            lset jobs $owner $job
        }
    }

    set outcomes {}
    foreach job $jobs plan $plans {
        lappend outcomes [Assemble $job [dict get $plan tables]]
    }
    return $outcomes
}

proc ab::arc::characterise {kit cellName args} {
    return [lindex [build [list [list $kit $cellName]] {*}$args] 0]
}

# the Liberty cell of a finished job; an arc whose table misses the arc
# bound between grid points is left out and reported
proc ab::arc::Assemble {job tables} {
    variable arcPercent
    variable arcPs
    set header [dict get $job header]
    set cell [dict get $job cell]
    set capScale [dict get $header capacitance_scale]
    set vdd [dict get $header nom_voltage]
    set misses {}

    set pins {}
    foreach pin [dict get $cell pins] {
        set name [dict get $pin name]
        if {[dict get $pin direction] eq "input"} {
            set charge [dict create rise 0.0 fall 0.0]
            set points [CapPoints $job $name]
            if {![llength $points]} {
                error "[dict get $cell name]: input $name has no arc, so its capacitance cannot be measured"
            }
            foreach point $points {
                set edge [dict get $point input_edge]
                set value [Value $job $point charge]
                if {$value > [dict get $charge $edge]} {
                    dict set charge $edge $value
                }
            }
            set rise [expr {[dict get $charge rise] / $vdd / $capScale}]
            set fall [expr {[dict get $charge fall] / $vdd / $capScale}]
            lappend pins [dict create name $name direction input \
                capacitance [expr {($rise + $fall) / 2.0}] rise_capacitance $rise fall_capacitance $fall]
            continue
        }

        set timings {}
        set transitions {}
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
        set maxcap [expr {[llength $transitions]
                          ? [maxcap $transitions [dict get $header default_max_transition]] : ""}]
        lappend pins [dict create name $name direction output function [dict get $pin function] \
            max_capacitance $maxcap timing $timings]
    }

    set written [dict create name [dict get $cell name] area [dict get $cell area] \
        pg_pins [dict get $cell pg_pins] pins $pins]
    set anyTiming 0
    foreach pin $pins {
        if {[dict exists $pin timing] && [llength [dict get $pin timing]]} {
            set anyTiming 1
        }
    }
    return [dict create \
        cell    [expr {$anyTiming && ![llength $misses] ? $written : ""}] \
        partial $written \
        misses  $misses \
        tables  $tables \
        points  [dict size [dict get $job results]]]
}

# The Liberty text of one cell at one corner. Each library is named
# abceff_CELL_CORNER, because OpenSTA warns when two libraries share a name.
proc ab::arc::library {kit cellName outcome} {
    if {[dict get $outcome cell] eq ""} {
        error "$cellName at [dict get $kit corner] missed and has no library"
    }
    set cellName [string map {sky130_fd_sc_hd__ ""} $cellName]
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
