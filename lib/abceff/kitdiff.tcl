# ------------------------------------------------------------------------------
# kitdiff.tcl    own tables against the kit tables
# ------------------------------------------------------------------------------

namespace eval ab::kitdiff {
    namespace export entries errors judge read parse
    namespace ensemble create

    # kit median bound of the plain netlist (%)
    variable bound 25.0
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
    set name [dict get $cell name]
    set kitTimings [ab::kit tables $kit $name]
    set entries {}
    foreach pin [dict get $cell pins] {
        if {![dict exists $pin timing]} continue
        foreach timing [dict get $pin timing] {
            set arc "[dict get $timing related_pin]-[dict get $pin name]"
            set kitTables [KitTables $kitTimings $name [dict get $pin name] $timing]
            dict for {kind own} [dict get $timing tables] {
                lappend entries {*}[Compare $name $arc $kind $own [dict get $kitTables $kind]]
            }
        }
    }
    return $entries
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

# one row a table entry: cell, arc, kind, index, slew, load, own, kit, error (%)
proc ab::kitdiff::Compare {name arc kind own kit} {
    set rows {}
    set index1 [dict get $own index_1]
    set index2 [dict get $own index_2]
    for {set i 0} {$i < [llength $index1]} {incr i} {
        for {set j 0} {$j < [llength $index2]} {incr j} {
            set x [lindex $index1 $i]
            set y [lindex $index2 $j]
            set value [lindex [dict get $own values] $i $j]
            set reference [ab::liberty lookup $kit $x $y]
            if {!($reference > 0.0)} {
                error "$name $arc $kind: kit value $reference at slew $x, load $y is not positive"
            }
            lappend rows [dict create cell $name arc $arc table $kind index "$i $j" slew $x load $y \
                own $value kit $reference error [expr {100.0 * abs($value - $reference) / $reference}]]
        }
    }
    return $rows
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
    variable bound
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

# Cells within the bound cannot pool to a median above it, so a corner that
# still misses points at an error in the median itself. No cell within the
# bound is dropped for it.
proc ab::kitdiff::Corner {median verdicts} {
    variable bound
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
