# ------------------------------------------------------------------------------
# kitdiff.tcl    own tables against the kit tables
# ------------------------------------------------------------------------------

namespace eval ab::kitdiff {
    namespace export entries errors judge verdicts read parse cell grid finding findings medians bound near
    namespace ensemble create

    # a median this close to the bound (points of %) is flagged
    variable margin 0.5
}

# The kit median bound of the netlist kind (%), also the error beyond which
# an entry on the kit grid is a finding.
proc ab::kitdiff::bound {} {
    return [ab::kit bound]
}

# whether a median lies within the margin of the bound, on either side
proc ab::kitdiff::near {median} {
    variable margin
    return [expr {abs($median - [bound]) <= $margin}]
}

# ==============================================================================
# Entries
# ==============================================================================
# Every delay and transition entry of the own tables is compared with the
# kit table of the same output, related pin and sense, looked up bilinearly
# at the same input slew and load. That is signoff's convention for its
# reference check, so a cell's median here is the median of its rows of
# signoff's reference table.

proc ab::kitdiff::entries {kit cell} {
    return [Rows $kit $cell Compare]
}

# one call of HOW for each own table: the kit table of the same output,
# related pin and sense is looked up, and HOW returns its rows
proc ab::kitdiff::Rows {kit cell how} {
    set name [dict get $cell name]
    set kitTimings [ab::kit tables $kit $name]
    set rows {}
    foreach pin [dict get $cell pins] {
        if {![dict exists $pin timing]} continue
        foreach timing [dict get $pin timing] {
            set arc "[dict get $timing related_pin]-[dict get $pin name]"
            set kitTables [KitTables $kitTimings $name [dict get $pin name] $timing]
            dict for {kind own} [dict get $timing tables] {
                lappend rows {*}[$how $name $arc [dict get $timing timing_sense] $kind \
                    $own [dict get $kitTables $kind]]
            }
        }
    }
    return $rows
}

proc ab::kitdiff::KitTables {kitTimings name output timing} {
    foreach entry $kitTimings {
        if {[dict get $entry output] eq $output
                && [dict get $entry related_pin] eq [dict get $timing related_pin]
                && [dict get $entry timing_sense] eq [dict get $timing timing_sense]} {
            return [dict get $entry tables]
        }
    }
    error "$name: the kit has no [dict get $timing timing_sense] tables of $output from [dict get $timing related_pin]"
}

# one row an own table entry: cell, arc, sense, table, index, slew, load,
# own, kit, error (%)
proc ab::kitdiff::Compare {name arc sense kind own kit} {
    set rows {}
    set index1 [dict get $own index_1]
    set index2 [dict get $own index_2]
    for {set i 0} {$i < [llength $index1]} {incr i} {
        for {set j 0} {$j < [llength $index2]} {incr j} {
            set x [lindex $index1 $i]
            set y [lindex $index2 $j]
            set value [lindex [dict get $own values] $i $j]
            set reference [ab::liberty lookup $kit $x $y]
            lappend rows [dict create cell $name arc $arc sense $sense table $kind index "$i $j" \
                slew $x load $y own $value kit $reference \
                error [Percent "$name $arc $kind" $value $reference $x $y]]
        }
    }
    return $rows
}

# |own - kit| / |kit| in percent. A kit delay can be negative (a slow input
# ramp into a small load: the output crosses its threshold first), and its
# magnitude is the reference; a kit value of zero has no relative error.
proc ab::kitdiff::Percent {what own kit x y} {
    if {$kit == 0.0} {
        error "$what: kit value $kit at slew $x, load $y is zero, so it has no relative error"
    }
    return [expr {100.0 * abs($own - $kit) / abs($kit)}]
}

proc ab::kitdiff::errors {kit cell} {
    return [lmap entry [entries $kit $cell] {dict get $entry error}]
}

# the cell of a written Liberty file, in the form that entries takes
proc ab::kitdiff::read {path} {
    return [parse [ab::slurp $path] $path]
}

proc ab::kitdiff::parse {text {origin "Liberty text"}} {
    set library [ab::liberty group [ab::liberty parse $text $origin] library]
    set group [ab::liberty group $library cell]
    set pins {}
    foreach pinGroup [ab::liberty groups $group pin] {
        set pin [dict create name [lindex [dict get $pinGroup args] 0]]
        set timings {}
        foreach timing [ab::liberty groups $pinGroup timing] {
            set tables {}
            foreach kind {cell_rise cell_fall rise_transition fall_transition} {
                dict set tables $kind [ab::liberty table [ab::liberty group $timing $kind]]
            }
            lappend timings [dict create related_pin [ab::liberty attr $timing related_pin] \
                timing_sense [ab::liberty attr $timing timing_sense] tables $tables]
        }
        if {[llength $timings]} {
            dict set pin timing $timings
        }
        lappend pins $pin
    }
    return [dict create name [lindex [dict get $group args] 0] pins $pins]
}

# ==============================================================================
# Judgement
# ==============================================================================
# judge ERRORS
#   ERRORS  dict cell -> list of entry errors (%) at one corner
# Returns a dict cell -> dict median, entries, written. A cell whose own
# median lies above the bound is not written, whatever the corner does.

proc ab::kitdiff::judge {errorsByCell} {
    set bound [bound]
    set verdicts [dict create]
    set pool {}
    dict for {cell errors} $errorsByCell {
        if {![llength $errors]} {
            error "$cell has no table entry to compare with the kit"
        }
        set median [ab::report median $errors]
        set written [expr {$median <= $bound}]
        if {$written} {
            lappend pool {*}$errors
        }
        dict set verdicts $cell [dict create median $median entries [llength $errors] written $written]
    }
    if {[llength $pool]} {
        Corner [ab::report median $pool] $verdicts
    }
    return $verdicts
}

# verdicts SPECS OUTCOMES
#   SPECS and OUTCOMES as taken and returned by ab::arc build.
# Returns a dict corner -> cell -> verdict (see judge, with pooled, the
# median over every own entry, and near) for every outcome with a Liberty
# cell. A cell is judged by the entries of the kit grid
# (architecture section 7), each kit entry against the own value at its
# point, in the tables handed to the writer. signoff's reference check
# judges the written file over every own entry, and ab::report agree
# computes that median again.

proc ab::kitdiff::verdicts {specs outcomes} {
    set errors [dict create]
    set pooled [dict create]
    foreach spec $specs outcome $outcomes {
        set cell [dict get $outcome cell]
        if {$cell eq ""} continue
        set kit [lindex $spec 0]
        set corner [dict get $kit corner]
        dict set errors $corner [dict get $cell name] \
            [lmap row [grid $kit $cell] {dict get $row error}]
        dict set pooled $corner [dict get $cell name] \
            [ab::report median [lmap row [entries $kit $cell] {dict get $row error}]]
    }

    # the pooled median and the flag near the bound go beside the bounded one
    set verdicts [dict create]
    dict for {corner errorsByCell} $errors {
        dict for {name verdict} [judge $errorsByCell] {
            dict set verdict pooled [dict get $pooled $corner $name]
            dict set verdict near [near [dict get $verdict median]]
            dict set verdicts $corner $name $verdict
        }
    }
    return $verdicts
}

# Cells within the bound cannot pool to a median above it, so a corner that
# still misses points at an error in the median itself. No cell within the
# bound is dropped for it.
proc ab::kitdiff::Corner {median verdicts} {
    set bound [bound]
    if {$median <= $bound} {
        return
    }
    set figures {}
    dict for {cell verdict} $verdicts {
        if {[dict get $verdict written]} {
            lappend figures [format "%s %.3f%%" $cell [dict get $verdict median]]
        }
    }
    error [format "the cells within the %g%% bound pool to a kit median of %.3f%% (%s), so the per-cell median is in error" \
        $bound $median [join $figures ", "]]
}

# ==============================================================================
# Kit grid
# ==============================================================================
# The list of entries that differ from the shipped library compares each kit
# table entry with the own value at the same point. The own axes hold the
# kit axes (refinement only adds points), so no value is interpolated.

# The cell form of an outcome of ab::arc build with every group, those that
# missed the arc bound too, so that a cell left out is judged as well.
proc ab::kitdiff::cell {outcome} {
    set groups [dict create]
    dict for {key entry} [dict get $outcome tables] {
        set arc [dict get $entry arc]
        set edge [dict get $entry edge]
        set group [list [dict get $arc output] [dict get $arc related_pin] [dict get $arc timing_sense]]
        dict set groups $group cell_$edge [dict get $entry tables delay]
        dict set groups $group ${edge}_transition [dict get $entry tables transition]
    }
    set pins [dict create]
    dict for {group tables} $groups {
        lassign $group output related sense
        dict lappend pins $output [dict create related_pin $related timing_sense $sense tables $tables]
    }
    set list {}
    dict for {output timings} $pins {
        lappend list [dict create name $output timing $timings]
    }
    return [dict create name [dict get $outcome name] pins $list]
}

# grid KIT CELL
#   One row for every entry of every kit table that the cell's groups match:
#   cell, arc, sense, table, index (of the kit table), slew, load, own, kit,
#   error (%). A kit point that the own table lacks fails.
proc ab::kitdiff::grid {kit cell} {
    return [Rows $kit $cell OnGrid]
}

proc ab::kitdiff::OnGrid {name arc sense kind own kit} {
    set rows {}
    set index1 [dict get $kit index_1]
    set index2 [dict get $kit index_2]
    for {set i 0} {$i < [llength $index1]} {incr i} {
        set x [lindex $index1 $i]
        set row [Position [dict get $own index_1] $x]
        if {$row < 0} {
            error "$name $arc $kind: the own table has no input slew $x of the kit grid"
        }
        for {set j 0} {$j < [llength $index2]} {incr j} {
            set y [lindex $index2 $j]
            set column [Position [dict get $own index_2] $y]
            if {$column < 0} {
                error "$name $arc $kind: the own table has no load $y of the kit grid"
            }
            set value [lindex [dict get $own values] $row $column]
            set reference [lindex [dict get $kit values] $i $j]
            if {![string is double -strict $value] || ![string is double -strict $reference]} {
                error "$name $arc $kind: entry $i $j is not a number (own '$value', kit '$reference')"
            }
            lappend rows [dict create cell $name arc $arc sense $sense table $kind index "$i $j" \
                slew $x load $y own $value kit $reference \
                error [Percent "$name $arc $kind" $value $reference $x $y]]
        }
    }
    return $rows
}

# the place of a value on an axis, within a millionth, or -1
proc ab::kitdiff::Position {axis value} {
    set place 0
    foreach point $axis {
        if {abs($point - $value) <= 1e-6 * max(abs($point), abs($value))} {
            return $place
        }
        incr place
    }
    return -1
}

# the rows whose error lies beyond the bound, largest error first; rows of
# equal error keep their order
proc ab::kitdiff::findings {rows} {
    set beyond {}
    foreach row $rows {
        if {[finding $row]} {
            lappend beyond $row
        }
    }
    return [lsort -decreasing -command ::ab::kitdiff::ByError $beyond]
}

# whether a row's error lies beyond the bound
proc ab::kitdiff::finding {row} {
    return [expr {[dict get $row error] > [bound]}]
}

proc ab::kitdiff::ByError {a b} {
    set x [dict get $a error]
    set y [dict get $b error]
    return [expr {$x < $y ? -1 : ($x > $y ? 1 : 0)}]
}

# medians ROWS
#   Returns a dict cell -> entries, median, worst (the row of the largest
#   error; the first wins a tie) and beyond (the count past the bound).
proc ab::kitdiff::medians {rows} {
    set byCell [dict create]
    foreach row $rows {
        dict lappend byCell [dict get $row cell] $row
    }
    set result [dict create]
    dict for {cell cellRows} $byCell {
        set errors [lmap row $cellRows {dict get $row error}]
        set worst [lindex $cellRows 0]
        set beyond 0
        foreach row $cellRows {
            if {[dict get $row error] > [dict get $worst error]} {
                set worst $row
            }
            if {[finding $row]} {
                incr beyond
            }
        }
        dict set result $cell [dict create entries [llength $errors] \
            median [ab::report median $errors] worst $worst beyond $beyond]
    }
    return $result
}
