# ------------------------------------------------------------------------------
# verdictdoc.tcl    findings, trust ratios and histograms of a verdict
# ------------------------------------------------------------------------------

namespace eval ab::verdictdoc {
    namespace ensemble create -map {
        build    ::ab::verdictdoc::build
        check    ::ab::verdictdoc::check
        findings ::ab::verdictdoc::findings
        leftout  ::ab::verdictdoc::leftout
        markdown ::ab::verdictdoc::markdown
    }

    # the rows of one findings line
    variable findingKeys {cell arc edge corner source}
}

# ==============================================================================
# Report
# ==============================================================================
# build ROWS
# From verdict rows (ab::judge read): summary (ab::judge summary), trust
# (ab::trust table), histograms (ab::histogram count, checked against the
# rows) and findings.

proc ab::verdictdoc::build {rows} {
    if {![llength $rows]} {
        ab::refuse "verdict report: the verdict holds no point"
    }
    set histograms [ab::histogram count $rows]
    check $rows $histograms
    return [dict create summary [ab::judge summary $rows] trust [ab::trust table $rows] \
        histograms $histograms findings [findings $rows]]
}

# check ROWS HISTOGRAMS
# Each histogram counts exactly the verdict rows of its corner, table
# source, cell and class, and every such group has its histograms.
proc ab::verdictdoc::check {rows histograms} {
    set groups [ab::verdict groups $rows {corner source cell class}]
    set seen [dict create]
    foreach histogram $histograms {
        set key [lmap field {corner source cell class} {dict get $histogram $field}]
        set expected [expr {[dict exists $groups $key] ? [llength [dict get $groups $key]] : 0}]
        set counted [tcl::mathop::+ {*}[dict get $histogram counts]]
        if {$counted != $expected || [dict get $histogram points] != $expected} {
            error "histogram of [join $key " "], [dict get $histogram error] error: $counted counted and\
                [dict get $histogram points] points against $expected verdict rows"
        }
        dict lappend seen $key [dict get $histogram error]
    }
    dict for {key members} $groups {
        if {![dict exists $seen $key] || [lsort [dict get $seen $key]] ne {resistive total}} {
            error "no total and resistive histogram of [join $key " "] ([llength $members] verdict rows)"
        }
    }
}

# findings ROWS
# The finding rows of each cell, arc, edge, corner and table source, largest
# first: a dict of those keys, count and worst (the row of largest total or
# resistive error in percent).
proc ab::verdictdoc::findings {rows} {
    variable findingKeys
    set lines {}
    set found [lmap row $rows {if {![dict get $row finding]} continue; set row}]
    dict for {key members} [ab::verdict groups $found $findingKeys] {
        set worst [lindex [lsort -real -decreasing -index 0 [lmap row $members {list [Size $row] $row}]] 0 1]
        set line [dict create count [llength $members] worst $worst size [Size $worst]]
        foreach name $findingKeys value $key {
            dict set line $name $value
        }
        lappend lines $line
    }
    set sorted [lsort -real -decreasing -index 0 [lmap line $lines {list [dict get $line size] $line}]]
    return [lmap entry $sorted {lindex $entry 1}]
}

proc ab::verdictdoc::Size {row} {
    return [expr {max(abs([dict get $row total_pct]), abs([dict get $row resistive_pct]))}]
}

# leftout ROWS CELLS PENDING
# The cell-corners of CELLS (corner -> cells) without own-table rows, each
# with its pending row (ab::report pending) as cell -> corner -> {key reason}. A
# cell-corner without any row, or left out without its pending row, fails.
proc ab::verdictdoc::leftout {rows cells pending} {
    set present [ab::verdict groups $rows {corner cell source}]
    set named [dict create]
    dict for {corner list} $cells {
        foreach cell $list {
            set short [ab::kit short $cell]
            if {![dict exists $present [list $corner $short kit]] && ![dict exists $present [list $corner $short own]]} {
                ab::refuse "verdict report: $short has no verdict row at $corner (a full abceff verdict run holds every cell at every corner)"
            }
            if {[dict exists $present [list $corner $short own]]} continue
            dict set named $short $corner [ab::report leftout $pending $short $corner]
        }
    }
    return $named
}

# ==============================================================================
# Markdown
# ==============================================================================
# markdown REPORT LEFTOUT RUN SHEETS
# The text of doc/verdict.md: REPORT from build, LEFTOUT from leftout, RUN
# the lines that name the verdict run, SHEETS the SVG file names by corner
# and table source.

proc ab::verdictdoc::markdown {report leftOut run sheets} {
    set text [list "<!-- Written by bin/abceff report verdict; do not edit. Every point is in build/verdict/CORNER/verdict.csv. -->" "" \
        "# Ceff verdict of the case nets" "" \
        [Intro] "" \
        "[string toupper [string index [join $run ", and "] 0]][string range [join $run ", and "] 1 end]." "" \
        "## 1. Cells, classes and table sources" "" \
        [Classes [dict get $report summary] $leftOut] "" \
        "## 2. Trust ratios" "" \
        [Trust [dict get $report trust]] "" \
        "## 3. Error histograms" "" \
        [Histograms [dict get $report histograms] $sheets] "" \
        "## 4. Findings" "" \
        [Findings [dict get $report findings]]]
    return "[join $text \n]\n"
}

proc ab::verdictdoc::Intro {} {
    return [join {
        "Every counted case net is driven in ngspice by its cell, for every arc of the driver, both edges and the"
        "playback slews, into the full RC tree with transistor receivers (d_real), into the tree with the receivers"
        "as their measured pin capacitance (d_tree), into its pi (d_pi) and into a capacitor of the effective"
        "capacitance (d_lump). The prediction (d_pred) is the table value at the input slew and that Ceff, for"
        "the own tables and for the kit's. The receiver error is d_tree against d_real, the resistive error d_lump"
        "against d_tree (the pi and Ceff errors together) and the total error d_pred against d_real, each signed."
        "A point is a finding when its resistive or total error lies beyond 5% or 2 ps, whichever is larger."
        "A point's rho is R_pi over R_drv of its own arc at its own input slew, so one net has a rho at each"
        "playback slew. The trust ratio of a cell, arc, edge, corner and table source is the largest rho of a"
        "passing point below the lowest rho of a point whose resistive error is out of bound, and is given with"
        "that failing rho. It is \"none\" when the point of lowest rho fails, and \"at least\" the largest rho"
        "covered when none fails. The trust ratio is a property of the case nets. It is no bound for other nets,"
        "because nets of the same shapes below it have been seen to miss the bound, with the kit's tables and"
        "with the own tables."
    } " "]
}

proc ab::verdictdoc::Row {fields} {
    return "| [join $fields " | "] |"
}

# one line of each cell, corner, class and table source
proc ab::verdictdoc::Classes {summary leftOut} {
    set lines [list "The table gives each cell, corner, class and table source. Worst values are the largest in magnitude,\
        with their sign, in % and in ps apart, so the two may come from different points." "" \
        [Row {corner cell class "table source" points findings "receiver % median / worst" \
            "total % median / worst" "total ps worst" "resistive % median / worst" "resistive ps worst"}] \
        "|---|---|---|---|---:|---:|---:|---:|---:|---:|---:|"]
    foreach line [ab::judge ordered $summary] {
        set fields [lmap key {corner cell class source points findings} {dict get $line $key}]
        foreach kind {receiver total resistive} {
            lappend fields [format "%.2f / %.2f" [dict get $line $kind median_pct] [dict get $line $kind worst_pct]]
            if {$kind ne "receiver"} {
                lappend fields [format %.1f [dict get $line $kind worst_ps]]
            }
        }
        lappend lines [Row $fields]
    }
    if {[dict size $leftOut]} {
        lappend lines "" "The cell-corners below are left out of the written library and have no own-table verdict." ""
        dict for {cell corners} $leftOut {
            dict for {corner row} $corners {
                lappend lines "- $cell at $corner: `[lindex $row 0]`, [lindex $row 1]"
            }
        }
    }
    return [join $lines \n]
}

# one line of each cell, arc, edge, corner and table source
proc ab::verdictdoc::Trust {trust} {
    set lines [list "The table gives the trust ratio of each cell, arc, edge, corner and table source, with the point\
        that fails at the lowest rho. A point is a net at one input slew." "" \
        [Row {corner cell arc edge "table source" points failing "trust ratio" "lowest failing rho" "failing point"}] \
        "|---|---|---|---|---|---:|---:|---|---:|---|"]
    foreach line $trust {
        set ratio [switch -- [dict get $line kind] {
            ratio    {format %.3g [dict get $line rho]}
            none     {string cat none}
            default  {format "at least %.3g" [dict get $line rho]}
        }]
        set failing [expr {[dict get $line failing] eq "" ? "" : [format %.3g [dict get $line failing]]}]
        lappend lines [Row [list [dict get $line corner] [dict get $line cell] [dict get $line arc] \
            [dict get $line edge] [dict get $line source] [dict get $line entries] [dict get $line failures] \
            $ratio $failing [dict get $line failing_name]]]
    }
    return [join $lines \n]
}

proc ab::verdictdoc::Histograms {histograms sheets} {
    set lines [list "The histograms count the points of each cell and class by their total and resistive error in %.\
        A bin holds its lower edge and not its upper one. One sheet of each corner and table source draws them."]
    dict for {corner bySource} $sheets {
        dict for {source file} $bySource {
            lappend lines "" "!\[$corner, $source tables\]($file)"
        }
    }
    lappend lines "" [ab::histogram markdown $histograms]
    return [join $lines \n]
}

proc ab::verdictdoc::Findings {findings} {
    set total [tcl::mathop::+ 0 {*}[lmap line $findings {dict get $line count}]]
    set lines [list "$total points are findings, in the [llength $findings] groups below, largest first.\
        Each row gives a cell, arc, edge, corner and table source, its count of findings and the point of largest\
        total or resistive error, with every error of that point in %. Every finding is in\
        build/verdict/CORNER/findings.csv." "" \
        [Row {corner cell arc edge "table source" findings "worst net" "slew ns" rho "path ratio" class \
            receiver pi Ceff table resistive total}] \
        "|---|---|---|---|---|---:|---|---:|---:|---:|---|---:|---:|---:|---:|---:|---:|"]
    foreach line $findings {
        set worst [dict get $line worst]
        set fields [list [dict get $line corner] [dict get $line cell] [dict get $line arc] [dict get $line edge] \
            [dict get $line source] [dict get $line count] [dict get $worst net] [dict get $worst slew_ns] \
            [format %.3g [dict get $worst rho]] [format %.3g [dict get $worst path_ratio]] [dict get $worst class]]
        foreach kind {receiver pi ceff table resistive total} {
            lappend fields [format %+.1f [dict get $worst ${kind}_pct]]
        }
        lappend lines [Row $fields]
    }
    return [join $lines \n]
}
