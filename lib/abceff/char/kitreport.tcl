# ------------------------------------------------------------------------------
# kitreport.tcl    the list of kit table entries that differ from the own ones
# ------------------------------------------------------------------------------

namespace eval ab::kitreport {
    namespace export rows cells tables csv markdown
    namespace ensemble create

    # columns of the CSV, one row an entry of a kit table
    variable columns {cell corner arc sense table index slew load own kit difference error_pct finding}
}

# ==============================================================================
# Rows
# ==============================================================================
# rows SPECS OUTCOMES
#   SPECS and OUTCOMES as taken and returned by ab::arc build. Every entry of
#   every kit table that a group of the cell matches, with the corner added.
#   A cell left out of the library is judged as well, from every group it
#   characterised.

proc ab::kitreport::rows {specs outcomes} {
    set rows {}
    foreach spec $specs outcome $outcomes {
        set kit [lindex $spec 0]
        set corner [dict get $kit corner]
        foreach row [ab::kitdiff grid $kit [ab::kitdiff cell $outcome]] {
            lappend rows [dict set row corner $corner]
        }
    }
    return $rows
}

# cells SPECS OUTCOMES VERDICTS ROWS
#   One dict a cell and corner, in the order of SPECS: cell, corner, status
#   (written, or why it was left out), entries, median, worst (a row) and
#   beyond, all on the kit grid, and own_median, the median over every own
#   entry (refined points too, each against the kit interpolated), which is
#   how signoff's reference check pools them.
proc ab::kitreport::cells {specs outcomes verdicts rows} {
    set byCorner [dict create]
    foreach row $rows {
        dict lappend byCorner [dict get $row corner] $row
    }
    set medians [dict create]
    dict for {corner cornerRows} $byCorner {
        dict set medians $corner [ab::kitdiff medians $cornerRows]
    }
    set bound [format %g [ab::kitdiff bound]]

    set result {}
    foreach spec $specs outcome $outcomes {
        set kit [lindex $spec 0]
        set corner [dict get $kit corner]
        set name [dict get $outcome name]
        if {![dict exists $medians $corner $name]} {
            error "$name at $corner: no kit table entry to compare with"
        }
        set figures [dict get $medians $corner $name]
        if {[dict get $outcome cell] eq ""} {
            set misses [lmap miss [dict get $outcome misses] {
                format "%s %s %.1f%%" [dict get $miss arc] [dict get $miss edge] [dict get $miss worst percent]
            }]
            set status "left out: missed the arc bound between grid points ([join $misses ", "])"
        } else {
            set verdict [dict get $verdicts $corner $name]
            set status [expr {[dict get $verdict written] ? "written"
                : [format "left out: kit median %.1f%% above %s%%" [dict get $verdict median] $bound]}]
        }
        set ownMedian [ab::report median [ab::kitdiff errors $kit [ab::kitdiff cell $outcome]]]
        lappend result [dict merge $figures [dict create cell $name corner $corner \
            status $status own_median $ownMedian between [Between $outcome]]]
    }
    return $result
}

# The worst of the arc-bound check between grid points, the tile centres
# that abceff lib ran against its own tables: the miss as a ratio of the
# bound, with its percent, absolute error (library time unit), kind, arc and
# edge. The first of equal ratios wins.
proc ab::kitreport::Between {outcome} {
    set worst ""
    dict for {key entry} [dict get $outcome tables] {
        set miss [dict get $entry worst]
        if {$worst eq "" || [dict get $miss ratio] > [dict get $worst ratio]} {
            set worst [dict merge $miss [dict create where $key]]
        }
    }
    if {$worst eq ""} {
        error "[dict get $outcome name]: no table to judge between grid points"
    }
    return $worst
}

# tables ROWS
#   One dict for each table (cell, corner, arc, sense, table) that holds a
#   finding: those keys, entries, beyond and worst (a row), largest worst
#   error first.
proc ab::kitreport::tables {rows} {
    set groups [dict create]
    foreach row $rows {
        dict lappend groups [lmap key {cell corner arc sense table} {dict get $row $key}] $row
    }
    set result {}
    dict for {key group} $groups {
        set findings [ab::kitdiff findings $group]
        if {![llength $findings]} continue
        set worst [lindex $findings 0]
        set entry [dict create entries [llength $group] beyond [llength $findings] \
            worst $worst error [dict get $worst error]]
        foreach name {cell corner arc sense table} value $key {
            dict set entry $name $value
        }
        lappend result $entry
    }
    return [lsort -decreasing -command ::ab::kitdiff::ByError $result]
}

# ==============================================================================
# Text
# ==============================================================================

# every row, largest error first, with own - kit and whether it is a finding
proc ab::kitreport::csv {rows} {
    variable columns
    set lines [list [join $columns ,]]
    foreach row [lsort -decreasing -command ::ab::kitdiff::ByError $rows] {
        set finding [expr {[ab::kitdiff finding $row] ? "yes" : "no"}]
        lappend lines [join [list [dict get $row cell] [dict get $row corner] [dict get $row arc] \
            [dict get $row sense] [dict get $row table] [join [dict get $row index] " "] \
            [dict get $row slew] [dict get $row load] \
            [format %.6g [dict get $row own]] [format %.6g [dict get $row kit]] \
            [format %.6g [expr {[dict get $row own] - [dict get $row kit]}]] \
            [format %.4f [dict get $row error]] $finding] ,]
    }
    return "[join $lines \n]\n"
}

# markdown CELLS TABLES COUNT UNITS
#   TABLES as returned by tables, COUNT the number of findings, UNITS a dict
#   of time and capacitance, the kit's units.
proc ab::kitreport::markdown {cells tables count units} {
    set bound [format %g [ab::kitdiff bound]]
    set time [dict get $units time]
    set load [dict get $units capacitance]
    set lines [list \
        "<!-- Written by bin/abceff report kitdiff; do not edit. Every entry is in build/kit_differences.csv. -->" \
        "" \
        "# Differences between the own tables and the shipped tables" \
        "" \
        "Every entry of every delay and transition table of the kit Liberty is compared with the own value at the same input slew and load, for each cell, arc, edge and corner. The own tables hold the kit grid, so no value is interpolated. The error is |own - kit| / |kit|; a kit delay can be negative, where a slow input ramp meets a small load, and near zero the error grows without bound, so the difference own - kit is given beside it. An entry beyond $bound% is a finding. The own values are those that \`abceff lib\` characterises in the same tree, for a cell left out of the library as well. The kit tables are read only to judge them, and none of their values is written into a Liberty file. \`build/kit_differences.csv\`, written by the same run, holds every entry, largest error first." \
        "" \
        "## 1. Cells and corners" \
        "" \
        "The median, worst error and findings are taken on the kit grid, and \`abceff lib\` leaves out a cell whose median on the kit grid lies above $bound% (architecture section 7). The median over every own entry, refined points included and each against the kit interpolated, is the one that signoff's reference check pools. The last column is the largest miss of the own tables at the centre of a tile against an own run there, the check by which \`abceff lib\` leaves out a cell whose arc misses 5% or 2 ps; signoff's own runs judge the written files (\`doc/results.md\`)." \
        "" \
        "| cell | corner | library | kit entries | median on the kit grid | median over own entries | worst | worst at | beyond $bound% | worst between grid points, own runs |" \
        "|---|---|---|---:|---:|---:|---:|---|---:|---|"]
    foreach cell $cells {
        set worst [dict get $cell worst]
        set between [dict get $cell between]
        lappend lines [format "| %s | %s | %s | %d | %.1f%% | %.1f%% | %.1f%% | %s | %d | %.2f%% (%.4f %s, %s %s) |" \
            [ab::kit short [dict get $cell cell]] [dict get $cell corner] [dict get $cell status] \
            [dict get $cell entries] [dict get $cell median] [dict get $cell own_median] \
            [dict get $worst error] [Place $worst] [dict get $cell beyond] \
            [dict get $between percent] [dict get $between absolute] $time \
            [dict get $between where] [dict get $between kind]]
    }
    lappend lines "" "## 2. Findings by table" "" \
        "$count entries lie beyond $bound%, in the [llength $tables] tables below, largest error first. Each row gives the table's count of findings and its worst entry. Slew is in $time, load in $load, own, kit and own - kit in $time." \
        "" \
        "| worst | cell | corner | arc | sense | table | beyond $bound% | slew | load | own | kit | own - kit |" \
        "|---:|---|---|---|---|---|---:|---:|---:|---:|---:|---:|"
    foreach table $tables {
        set row [dict get $table worst]
        lappend lines [format "| %.1f%% | %s | %s | %s | %s | %s | %d of %d | %s | %s | %.4f | %.4f | %+.4f |" \
            [dict get $row error] [ab::kit short [dict get $table cell]] [dict get $table corner] \
            [dict get $table arc] [string map {_unate ""} [dict get $table sense]] [dict get $table table] \
            [dict get $table beyond] [dict get $table entries] \
            [dict get $row slew] [dict get $row load] [dict get $row own] [dict get $row kit] \
            [expr {[dict get $row own] - [dict get $row kit]}]]
    }
    return "[join $lines \n]\n"
}

proc ab::kitreport::Place {row} {
    return "[dict get $row arc] [string map {_unate ""} [dict get $row sense]] [dict get $row table] at [dict get $row slew], [dict get $row load]"
}
