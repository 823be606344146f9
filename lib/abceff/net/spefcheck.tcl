# ------------------------------------------------------------------------------
# spefcheck.tcl    OpenSTA's pi of each fixture against ab::pi
# ------------------------------------------------------------------------------

namespace eval ab::spefcheck {
    namespace ensemble create -map {
        run      ::ab::spefcheck::run
        judge    ::ab::spefcheck::judge
        worst    ::ab::spefcheck::worst
        listed   ::ab::spefcheck::listed
        stale    ::ab::spefcheck::stale
        csv      ::ab::spefcheck::csv
        markdown ::ab::spefcheck::markdown
        fixtures  ::ab::spefcheck::fixtures
        committed ::ab::spefcheck::committed
    }

    # C2 + C1 against y1, pin capacitance once (design review R11), and
    # C2, Rpi and C1 each against ab::pi (%)
    variable total 0.1
    variable each  1.0

    # the generator of the committed fixtures
    variable generator tests/cases/spef/generate.tcl
}

# ==============================================================================
# Fixtures
# ==============================================================================

# fixtures: every fixture tree from its generator, in memory
proc ab::spefcheck::fixtures {kit} {
    variable generator
    set script [file join $ab::root $generator]
    if {![file isfile $script]} {
        error "no fixture generator $generator"
    }
    if {![namespace exists ::fixtures]} {
        uplevel #0 [list source $script]
    }
    return [::fixtures::nets $kit]
}

# committed KIT NETS
# The committed SPEF and Verilog files that differ from what the generator
# writes for NETS, or that it does not write at all, one line each. The pi
# check runs on the trees, so these lines tie its verdict to the files.
proc ab::spefcheck::committed {kit nets} {
    variable generator
    set folder [file dirname [file join $ab::root $generator]]
    set problems {}
    set names {}
    foreach net $nets {
        lappend names [dict get $net name]
        dict for {file text} [::fixtures::files $kit $net] {
            set path [file join $folder $file]
            if {![file isfile $path]} {
                lappend problems "fixture $file is not committed (run $::fixtures::command)"
            } elseif {[ab::slurp $path] ne $text} {
                lappend problems "committed fixture $file differs from what $generator writes"
            }
        }
    }
    foreach path [lsort [glob -nocomplain -directory $folder *.spef *.v]] {
        if {[file rootname [file tail $path]] ni $names} {
            lappend problems "committed fixture [file tail $path] has no tree in $generator"
        }
    }
    return $problems
}

# ==============================================================================
# Check
# ==============================================================================
# run KIT FOLDER ?-fixtures NETS?
# For every fixture and both forms, writes the file afresh from the tree,
# has OpenSTA read it and report the pi of the driver's first input arcs,
# and compares that with ab::pi of the tree in memory, never with the file
# just written, so that a writer fault cannot cancel itself. Returns one row
# a net, form, arc and edge.

proc ab::spefcheck::run {kit folder args} {
    set options [ab::options "ab::spefcheck run" $args [dict create -fixtures ""]]
    set nets [dict get $options -fixtures]
    if {$nets eq ""} {
        set nets [fixtures $kit]
    }
    set corner [dict get $kit corner]
    set own [lsort [glob -nocomplain -directory [file join $ab::root liberty $corner] *.lib]]
    if {![llength $own]} {
        error "no own Liberty of corner $corner under liberty/$corner"
    }

    set rows {}
    foreach net $nets {
        set here [file join $folder $corner [dict get $net name]]
        file mkdir $here
        lappend rows {*}[Net $kit $net $own $here]
    }
    return $rows
}

# the rows of one net, with its files in HERE
proc ab::spefcheck::Net {kit net own here} {
    set name [dict get $net name]
    set units [ab::sta units $kit]

    # ab::pi for each edge at the receivers
    set reductions [dict create]
    foreach edge [ab::pi edges] {
        dict set reductions $edge [ab::pi reduce $net [ab::pi loads $kit $net $edge]]
    }

    # OpenSTA keeps one R_NET pi, under the rise edge
    set verilog [file join $here $name.v]
    ab::spit $verilog [ab::net verilog $kit $net]
    set files [dict create \
        dnet [ab::spef write $name [list $net]] \
        rnet [ab::spef write $name {} [list [ab::pi reduced $net [dict get $reductions rise]]]]]

    set driver [dict get $net driver]
    lassign [split $driver :] instance output
    set input [FirstInput $kit [dict get $net pins $driver cell]]
    set rows {}
    dict for {form text} $files {
        set spef [file join $here $name.$form.spef]
        ab::spit $spef $text
        set report [ab::sta run pi.tcl [file join $here $form] [dict create \
            kit_lib  [dict get $kit lib] \
            own_libs $own \
            verilog  $verilog \
            top      $name \
            spef     $spef \
            from     $instance/$input \
            to       $instance/$output]]
        set arcs [Covered [ab::sta dcalc $report] "net $name $form from $instance/$input"]
        foreach arc $arcs {
            set edge [dict get $arc edge]
            set row [judge [dict get $reductions $edge] [dict get $arc pi] $units]
            dict set row load [expr {[dict get $arc load] * [dict get $units fF]}]
            if {[dict get $arc pi] eq ""} {
                dict set row why [format "OpenSTA used no pi but a load of %.4g fF against y1 %.4g fF" \
                    [dict get $row load] [dict get $row y1]]
            }
            lappend rows [dict merge [dict create net $name corner [dict get $kit corner] form $form \
                arc "[dict get $arc from] -> [dict get $arc to]" edge $edge] $row]
        }
    }
    return $rows
}

# the arcs of report_dcalc, which must hold a rising and a falling output
proc ab::spefcheck::Covered {arcs what} {
    set edges [lmap arc $arcs {dict get $arc edge}]
    foreach edge [ab::pi edges] {
        if {$edge ni $edges} {
            error "$what: report_dcalc printed no arc with a $edge output"
        }
    }
    return $arcs
}

proc ab::spefcheck::FirstInput {kit cell} {
    foreach pinGroup [ab::liberty groups [ab::kit group $kit $cell] pin] {
        if {[ab::liberty attr $pinGroup direction] eq "input"} {
            return [lindex [dict get $pinGroup args] 0]
        }
    }
    error "$cell has no input pin"
}

# ==============================================================================
# Judging one pi
# ==============================================================================
# judge REDUCTION PI UNITS
# REDUCTION is ab::pi's, PI is OpenSTA's in its units (empty when OpenSTA
# used no pi). Returns the pair of values, the differences in % and pass.
# A pi with R_pi = 0 is a pure capacitance, whose split between C2 and C1
# means nothing: OpenSTA puts it in C1, ab::pi in C_near, so only the sum and
# a zero Rpi are judged there.

proc ab::spefcheck::judge {reduction pi units} {
    variable total
    variable each
    set row [dict create y1 [dict get $reduction y1] cnear [dict get $reduction cnear] \
        rpi [dict get $reduction rpi] cfar [dict get $reduction cfar]]
    if {$pi eq ""} {
        return [dict merge $row [dict create c2 "" rpi_sta "" c1 "" sum "" \
            worst "" pass 0 why "OpenSTA used no pi"]]
    }

    set c2 [expr {[dict get $pi c2] * [dict get $units fF]}]
    set c1 [expr {[dict get $pi c1] * [dict get $units fF]}]
    set rpi [expr {[dict get $pi rpi] * [dict get $units ohm]}]
    set sum [Percent [expr {$c2 + $c1}] [dict get $reduction y1]]
    set why {}
    if {abs($sum) > $total} {
        lappend why "C2 + C1 off y1 by [format %.3f $sum]%"
    }
    set differences [list $sum]
    if {[dict get $reduction rpi] == 0.0} {
        if {$rpi != 0.0} {
            lappend why "Rpi [format %.6g $rpi] ohm on a pure capacitance"
            lappend differences Inf
        }
    } else {
        foreach {label value reference} [list \
                C2 $c2 [dict get $reduction cnear] \
                Rpi $rpi [dict get $reduction rpi] \
                C1 $c1 [dict get $reduction cfar]] {
            set difference [Percent $value $reference]
            lappend differences $difference
            if {abs($difference) > $each} {
                lappend why "$label off by [format %.3f $difference]%"
            }
        }
    }
    set worst 0.0
    foreach difference $differences {
        if {abs($difference) > abs($worst)} {
            set worst $difference
        }
    }
    return [dict merge $row [dict create c2 $c2 rpi_sta $rpi c1 $c1 sum $sum \
        worst $worst pass [expr {![llength $why]}] why [join $why ", "]]]
}

proc ab::spefcheck::Percent {value reference} {
    if {$reference == 0.0} {
        return [expr {$value == 0.0 ? 0.0 : Inf}]
    }
    return [expr {100.0 * ($value - $reference) / $reference}]
}

# ==============================================================================
# Summary
# ==============================================================================

# worst ROWS: for each net and corner, the row of largest |worst| among the
# rows where OpenSTA gave a pi, or a row without one where it never did
proc ab::spefcheck::worst {rows} {
    set found [dict create]
    foreach row $rows {
        set key [list [dict get $row net] [dict get $row corner]]
        if {![dict exists $found $key] || [Rank $row] > [Rank [dict get $found $key]]} {
            dict set found $key $row
        }
    }
    return [dict values $found]
}

proc ab::spefcheck::Rank {row} {
    set worst [dict get $row worst]
    return [expr {$worst eq "" ? -1.0 : abs($worst)}]
}

# listed ROW PENDING: the pending row whose key covers this failing row, or
# empty. The key is own:spefcheck:NET/CORNER/FORM/EDGE, with * allowed.
proc ab::spefcheck::listed {row pending} {
    set key "own:spefcheck:[dict get $row net]/[dict get $row corner]/[dict get $row form]/[dict get $row edge]"
    foreach entry $pending {
        if {[string match [lindex $entry 0] $key]} {
            return $entry
        }
    }
    return ""
}

# stale ROWS PENDING: the own:spefcheck rows of the pending list that cover
# no failing row, which must then be removed from the list
proc ab::spefcheck::stale {rows pending} {
    set stale {}
    foreach entry $pending {
        if {![string match own:spefcheck:* [lindex $entry 0]]} continue
        set used 0
        foreach row $rows {
            if {![dict get $row pass] && [listed $row [list $entry]] ne ""} {
                set used 1
                break
            }
        }
        if {!$used} {
            lappend stale [lindex $entry 0]
        }
    }
    return $stale
}

# ==============================================================================
# Tables
# ==============================================================================

proc ab::spefcheck::csv {rows} {
    set columns {net corner form arc edge y1 cnear rpi cfar c2 rpi_sta c1 load sum worst pass why}
    set lines [list [join $columns ,]]
    foreach row $rows {
        lappend lines [join [lmap column $columns {
            set value [dict get $row $column]
            expr {[string is double -strict $value] && ![string is integer -strict $value]
                ? [format %.9g $value] : "\"[string map {\" \"\"} $value]\""}
        }] ,]
    }
    return "[join $lines \n]\n"
}

# ab::pi and OpenSTA side by side, one row a net, corner, form and edge
proc ab::spefcheck::markdown {rows} {
    set lines [list \
        "| net | corner | form | edge | y1 (fF) | C_near / C2 (fF) | R_pi / Rpi (ohm) | C_far / C1 (fF) | worst (%) |" \
        "|---|---|---|---|---:|---:|---:|---:|---:|"]
    set seen [dict create]
    foreach row $rows {
        set key [lmap column {net corner form edge} {dict get $row $column}]
        if {[dict exists $seen $key]} continue
        dict set seen $key 1
        if {[dict get $row c2] eq ""} {
            set pairs [list [format "%.4f / none" [dict get $row cnear]] \
                [format "%.2f / none" [dict get $row rpi]] [format "%.4f / none" [dict get $row cfar]]]
            set worst "no pi"
        } else {
            set pairs [list \
                [format "%.4f / %.4f" [dict get $row cnear] [dict get $row c2]] \
                [format "%.2f / %.2f" [dict get $row rpi] [dict get $row rpi_sta]] \
                [format "%.4f / %.4f" [dict get $row cfar] [dict get $row c1]]]
            set worst [format %.1e [dict get $row worst]]
        }
        lappend lines "| [join $key " | "] | [format %.4f [dict get $row y1]] | [join $pairs " | "] | $worst |"
    }
    return [join $lines \n]
}
