# ------------------------------------------------------------------------------
# deck.tcl    arc bench stimulus, checks and measured figures
# ------------------------------------------------------------------------------

namespace eval ab::deck {
    namespace export map point check derive batches ramp waveform template
    namespace ensemble create

    # measures printed by decks/arc.sp for each point
    variable measures    {t50 t20 t80 vend qin}

    # stimulus
    variable start       10e-12  ;# ramp start (s), the t0 of decks/arc.sp
    variable settleBase  0.5e-9  ;# coarse stop time: ramp end + base + slope * load
    variable settleSlope 1e5     ;# s/F, 100 ns/pF
    variable resolution  0.1     ;# finest time of a point, as a share of the smallest grid slew
    variable tolerance   1e-5    ;# kit driver waveform against the ramp, as a share of the ramp

    # batches
    variable nodePoints  1500    ;# circuit nodes times points in one batch
}

# ==============================================================================
# Deck text
# ==============================================================================
# A job (see ab::arc) holds kit, header, cell, arcs and the grid of each arc
# and edge. A point holds key, arc, state, edge, input_edge, slew, load and
# label.

proc ab::deck::Node {pin} {
    return [string tolower $pin]
}

proc ab::deck::map {job} {
    variable measures
    set kit [dict get $job kit]
    set header [dict get $job header]
    set cell [dict get $job cell]
    set supplies [ab::kit supplies]
    waveform $header [dict get $kit lib]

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

    # sources and loads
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
        @CELL@     [ab::kit short [dict get $cell name]] \
        @CORNER@   [dict get $kit corner] \
        @MODELS@   [dict get $kit models] \
        @SECTION@  [dict get $kit section] \
        @TEMP@     [format %g [dict get $header nom_temperature]] \
        @VDD@      [format %g [dict get $header nom_voltage]] \
        @SUBCKT@   [string trim [dict get $cell subckt]] \
        @PARAMS@   ".param [join $params " "]" \
        @SOURCES@  [join $sources \n] \
        @LOADS@    [join $loads \n] \
        @PORTS@    [join $ports " "] \
        @CELLNAME@ [dict get $cell name] \
        @MEASURES@ [join $measures " "]]
}

# ramp length (s) for an index slew: the slew threshold span of the input
# edge takes slew times the derate
proc ab::deck::ramp {header inputEdge slew} {
    set lower [dict get $header slew_lower_threshold_pct_$inputEdge]
    set upper [dict get $header slew_upper_threshold_pct_$inputEdge]
    return [expr {$slew * [dict get $header time_scale] * [dict get $header slew_derate_from_library]
                  / (($upper - $lower) / 100.0)}]
}

# The kit's driver waveform must be the ramp above for both input edges. The
# kit prints its index slews to seven decimal places, and its times match
# slews of more digits than the index shows. A time can therefore differ from
# the ramp of the printed slew by a share of up to 5e-8 ns divided by the slew
# (8.2e-7 at the tt slew 0.0230506 ns), and the tolerance of 1e-5 covers that
# for every slew from 5 ps up.
proc ab::deck::waveform {header path} {
    variable tolerance
    set waveform [dict get $header driver_waveform]
    set name [dict get $waveform name]
    if {$name eq ""} {
        set name unnamed
    }
    set scale [dict get $header time_scale]
    set unit [regsub {^1(?=[A-Za-z])} [dict get $header time_unit] ""]
    foreach share [dict get $waveform index_2] {
        if {$share < 0.0 || $share > 1.0} {
            ab::refuse "$path: driver waveform $name has a normalized voltage of $share, outside 0 to 1"
        }
    }

    foreach inputEdge {rise fall} edgeName {rising falling} {
        foreach slew [dict get $waveform index_1] row [dict get $waveform values] {
            set whole [expr {[ramp $header $inputEdge $slew] / $scale}]
            foreach share [dict get $waveform index_2] value $row {
                set expected [expr {$share * $whole}]
                if {abs($value - $expected) > $tolerance * $whole} {
                    ab::refuse [format "%s: driver waveform %s is not the straight ramp of the bench\
                        (%s input, slew %s %s, share %s of the swing at %s %s where the ramp gives %.10g %s)" \
                        $path $name $edgeName $slew $unit $share $value $unit $expected $unit]
                }
            }
        }
    }
    return ""
}

# ==============================================================================
# Points
# ==============================================================================

proc ab::deck::point {job point} {
    variable measures
    variable start
    variable settleBase
    variable settleSlope
    set header [dict get $job header]
    set vdd [dict get $header nom_voltage]
    set edge [dict get $point edge]
    set inputEdge [dict get $point input_edge]
    set related [dict get $point arc related_pin]
    set output [dict get $point arc output]
    set ramp [ramp $header $inputEdge [dict get $point slew]]

    # input levels
    set alter [list "alterparam ramp=[format %.6g $ramp]"]
    foreach pin [dict get $job cell pins] {
        if {[dict get $pin direction] ne "input"} continue
        set name [dict get $pin name]
        set node [Node $name]
        if {$name eq $related} {
            set from [expr {$inputEdge eq "rise" ? 0.0 : $vdd}]
            set to [expr {$inputEdge eq "rise" ? $vdd : 0.0}]
        } else {
            set from [expr {[dict get $point state $name] ? $vdd : 0.0}]
            set to $from
        }
        lappend alter "alterparam lv_${node}0=[format %g $from]" "alterparam lv_${node}1=[format %g $to]"
    }

    # loads
    set total 0.0
    foreach pin [dict get $job cell pins] {
        if {[dict get $pin direction] ne "output"} continue
        set load [Load $job $point [dict get $pin name]]
        set total [expr {$total + $load}]
        lappend alter "alterparam cl_[Node [dict get $pin name]]=[format %.6g $load]"
    }

    set lower [dict get $header slew_lower_threshold_pct_$edge]
    set upper [dict get $header slew_upper_threshold_pct_$edge]
    set middle [dict get $header output_threshold_pct_$edge]
    set settle [expr {$start + $settleBase + $settleSlope * $total}]
    return [dict create \
        key        [dict get $point key] \
        stop       [expr {$ramp + $settle}] \
        ramp       $ramp \
        settle     $settle \
        resolution [Resolution $job] \
        measures   $measures \
        context    "[dict get $job cell name] [dict get $job kit corner] [dict get $point label]" \
        map        [dict create \
            @ALTER@  [join $alter \n] \
            @OUT@    [Node $output] \
            @SOURCE@ vin_[Node $related] \
            @TEND@   [format %.6g [expr {$start + $ramp}]] \
            @V20@    [format %.6g [expr {$lower / 100.0 * $vdd}]] \
            @V50@    [format %.6g [expr {$middle / 100.0 * $vdd}]] \
            @V80@    [format %.6g [expr {$upper / 100.0 * $vdd}]]] \
        edge       $edge \
        vdd        $vdd]
}

# Load (F) on an output. The other outputs of a multi-output cell carry the
# smallest index load of their own grid.
proc ab::deck::Load {job point name} {
    set scale [dict get $job header capacitance_scale]
    if {$name eq [dict get $point arc output]} {
        return [expr {[dict get $point load] * $scale}]
    }
    set grid [dict get [lindex [dict get $job cell grids $name] 0] grid cell_rise]
    return [expr {[lindex [dict get $grid index_2] 0] * $scale}]
}

# The finest time a point must resolve comes from the kit grid and not from
# the ramp, so a ramp gone wrong cannot also stretch its own time step.
proc ab::deck::Resolution {job} {
    variable resolution
    set smallest ""
    dict for {name grid} [dict get $job grid] {
        set first [lindex [dict get $grid index_1] 0]
        if {$smallest eq "" || $first < $smallest} {
            set smallest $first
        }
    }
    return [expr {$resolution * $smallest * [dict get $job header time_scale]}]
}

# ==============================================================================
# Results
# ==============================================================================

# The output must cross its thresholds in order and end past the far one.
proc ab::deck::check {benchPoint values} {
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
proc ab::deck::derive {job point values} {
    variable start
    set header [dict get $job header]
    set scale [dict get $header time_scale]
    set inputEdge [dict get $point input_edge]
    set ramp [ramp $header $inputEdge [dict get $point slew]]
    set threshold [expr {[dict get $header input_threshold_pct_$inputEdge] / 100.0}]
    set crossing [expr {$start + $ramp * ($inputEdge eq "rise" ? $threshold : 1.0 - $threshold)}]
    set delay [expr {([dict get $values t50] - $crossing) / $scale}]
    set transition [expr {abs([dict get $values t80] - [dict get $values t20])
                          / [dict get $header slew_derate_from_library] / $scale}]
    return [dict create delay $delay transition $transition charge [expr {abs([dict get $values qin])}]]
}

# ==============================================================================
# Batches
# ==============================================================================

proc ab::deck::NodeCount {subckt} {
    set nodes {}
    foreach line [::split $subckt \n] {
        if {![regexp -nocase {^[xm]} $line]} continue
        foreach node [lrange [regexp -all -inline {\S+} $line] 1 4] {
            if {$node ni $nodes} {
                lappend nodes $node
            }
        }
    }
    return [llength $nodes]
}

# the arc bench template, the one deck the characteriser renders
proc ab::deck::template {{root ""}} {
    if {$root eq ""} {
        set root $::ab::root
    }
    return [file join $root decks arc.sp]
}

# batches of one job's points, named LABEL N; source keeps the points
proc ab::deck::batches {job points label} {
    variable nodePoints
    set size [expr {max(1, $nodePoints / max(1, [NodeCount [dict get $job cell subckt]]))}]
    set deckMap [map $job]
    set template [template]
    set unique [dict create]
    foreach point $points {
        dict set unique [dict get $point key] $point
    }
    set points [dict values $unique]

    set batches {}
    for {set first 0} {$first < [llength $points]} {incr first $size} {
        set chunk [lrange $points $first [expr {$first + $size - 1}]]
        lappend batches [dict create \
            name     "$label batch [expr {$first / $size + 1}]" \
            template $template \
            map      $deckMap \
            points   [lmap point $chunk {point $job $point}] \
            check    ab::deck::check \
            source   $chunk]
    }
    return $batches
}
