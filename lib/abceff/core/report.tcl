# ------------------------------------------------------------------------------
# report.tcl    summaries of signoff's Liberty judgement
# ------------------------------------------------------------------------------

package require json

namespace eval ab::report {
    namespace export signoff median markdown pending agree verdict present leftout
    namespace ensemble create

    # per-file kit median against signoff's six-digit rows (points)
    variable tolerance 0.01
}

# ==============================================================================
# Kit median and arc errors
# ==============================================================================
# signoff --> FOLDER/report.json and FOLDER/models/reference.CORNER.csv
# Returns a dict: corners -> corner -> {median, cells -> cell -> {median
# entries grid between}}, where grid and between are the worst arc errors
# on and between grid points, each {percent picoseconds item}.

proc ab::report::signoff {folder} {
    if {![file isdirectory $folder]} {
        ab::refuse "no signoff report folder $folder (signoff run signoff/abceff.toml writes build/signoff/abceff)"
    }
    set path [file join $folder report.json]
    if {![file isfile $path] || ![file readable $path]} {
        ab::refuse "no signoff report at $path (signoff run signoff/abceff.toml writes it)"
    }

    # The JSON parser gives a token position, not a line, so the file is named alone.
    if {[catch {json::json2dict [ab::slurp $path]} report]} {
        error "$path: not JSON: $report"
    }
    if {[catch {dict size $report}]} {
        error "$path: not a JSON object"
    }
    foreach key {verdict figures checks} {
        if {![dict exists $report $key]} {
            error "$path: no $key section"
        }
    }
    if {![dict exists $report checks reference] || ![dict exists $report checks arcs]} {
        error "$path: the reference or arcs check is missing"
    }

    # signoff names the figure after the netlist kind that it simulated
    set kind [ab::kit kind]
    set summary [dict create verdict [dict get $report verdict] corners [dict create]]
    dict for {figure value} [dict get $report figures] {
        if {[regexp "^kit_median_error_(\\w+)_${kind}_pct\$" $figure -> corner]} {
            dict set summary corners $corner median $value
            dict set summary corners $corner cells [dict create]
        }
    }
    if {![dict size [dict get $summary corners]]} {
        ab::refuse "$path: no figure kit_median_error_CORNER_${kind}_pct, so signoff did not judge the $kind netlist that abceff lib builds from (figures: [join [dict keys [dict get $report figures]] ", "])"
    }

    # kit median of each cell
    dict for {corner data} [dict get $summary corners] {
        set csv [file join $folder models reference.$corner.csv]
        if {![file isfile $csv] || ![file readable $csv]} {
            ab::refuse "no reference table $csv for corner $corner in the signoff report"
        }
        set errors [dict create]
        set lines [split [string trimright [ab::slurp $csv]] \n]
        if {[lindex $lines 0] ne "cell,arc,timing_type,table,index,own_ps,kit_ps"} {
            error "$csv:1: unexpected header '[lindex $lines 0]'"
        }
        set number 1
        foreach line [lrange $lines 1 end] {
            incr number
            set fields [split $line ,]
            if {[llength $fields] != 7} {
                error "$csv:$number: unparsed line '$line'"
            }
            lassign $fields cell arc type table index ownText kitText
            set own [ab::number $ownText]
            set kit [ab::number $kitText]
            if {$own eq "" || $kit eq "" || $kit == 0} {
                error "$csv:$number: unparsed values in '$line'"
            }
            dict lappend errors $cell [expr {100.0 * abs($own - $kit) / abs($kit)}]
        }
        dict for {cell values} $errors {
            dict set summary corners $corner cells $cell median [median $values]
            dict set summary corners $corner cells $cell entries [llength $values]
        }
    }

    # worst delay and slew error on and between grid points
    foreach item [dict get $report checks arcs items] {
        if {![dict exists $item table_ps]} continue
        set parts [split [dict get $item name] /]
        lassign $parts cell corner kind
        if {$kind ni {delay slew}} continue
        set place [expr {[lindex $parts end] eq "between" ? "between" : "grid"}]
        if {![dict exists $item ngspice_ps]} {
            error "[dict get $item name]: no ngspice_ps in the arcs item"
        }
        lassign [ArcError $kind [dict get $item table_ps] [dict get $item ngspice_ps] [dict get $item name]] \
            percent picoseconds
        set key [list corners $corner cells $cell $place]
        if {![dict exists $summary {*}$key] || $percent > [lindex [dict get $summary {*}$key] 0]} {
            dict set summary {*}$key [list $percent $picoseconds [dict get $item name]]
        }
    }
    return $summary
}

# ArcError KIND TABLE VALUES WHAT
#   The error of one arcs item of signoff: TABLE is the table's value (ps),
#   VALUES signoff's ngspice values, the least and the greatest over the
#   side states of the group (one state gives the same value twice). Each
#   table holds the largest of its own kind over the states, so a delay and
#   a slew are both judged against the greatest. Returns the error in
#   percent of the reference and in ps. A reference of zero fails.
proc ab::report::ArcError {kind tableText texts what} {
    set table [ab::number $tableText]
    if {$table eq ""} {
        error "$what: table_ps '$tableText' is not a number"
    }
    if {![llength $texts]} {
        error "$what: no ngspice value"
    }
    set values {}
    foreach text $texts {
        set value [ab::number $text]
        if {$value eq ""} {
            error "$what: ngspice value '$text' is not a number"
        }
        lappend values $value
    }
    set high [tcl::mathfunc::max {*}$values]
    if {$kind ni {delay slew}} {
        error "$what: unknown kind $kind"
    }
    set reference $high
    if {$reference == 0.0} {
        error "$what: the reference of the $kind is zero, so it has no relative error"
    }
    set picoseconds [expr {abs($table - $reference)}]
    set percent [expr {100.0 * $picoseconds / abs($reference)}]
    return [list $percent $picoseconds]
}

proc ab::report::median {values} {
    if {![llength $values]} {
        error "median of no values"
    }
    set sorted [lsort -real $values]
    set count [llength $sorted]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

# Each file's kit median is computed again from the judged file by
# ab::kitdiff, the rule that decides which cells are written, and must equal
# the one from signoff's reference rows. The rows carry six digits, so the
# two may differ by a few thousandths of a point.
proc ab::report::agree {summary folder} {
    variable tolerance
    set agreed 0
    set differing {}
    dict for {corner data} [dict get $summary corners] {
        set kit [ab::kit open -corner $corner]
        dict for {cell figures} [dict get $data cells] {
            set path [file join $folder $corner $cell.lib]
            set ours [median [ab::kitdiff errors $kit [ab::kitdiff read $path]]]
            set theirs [dict get $figures median]
            if {abs($ours - $theirs) > $tolerance} {
                lappend differing [format "%s %s %.4f%% against signoff's %.4f%%" $cell $corner $ours $theirs]
            } else {
                incr agreed
            }
        }
    }
    if {[llength $differing]} {
        return [list 0 "per-file kit median differs from signoff's: [join $differing "; "]"]
    }
    return [list 1 "per-file kit median agrees with signoff's reference rows within $tolerance points ($agreed files)"]
}

# the summary as a Markdown table
proc ab::report::markdown {summary} {
    set lines {}
    lappend lines "| corner | cell | kit median (%) | entries | worst on grid (%, ps) | worst between points (%, ps) |"
    lappend lines "|---|---|---|---|---|---|"
    dict for {corner data} [dict get $summary corners] {
        lappend lines [format "| %s | all cells | %.1f | | | |" $corner [dict get $data median]]
        dict for {cell figures} [dict get $data cells] {
            set row [format "| %s | %s | %.1f | %d |" $corner [ab::kit short $cell] \
                [dict get $figures median] [dict get $figures entries]]
            foreach place {grid between} {
                if {[dict exists $figures $place]} {
                    lassign [dict get $figures $place] percent picoseconds
                    append row [format " %.2f, %.2f |" $percent $picoseconds]
                } else {
                    append row " not judged |"
                }
            }
            lappend lines $row
        }
    }
    return [join $lines \n]
}

# ==============================================================================
# The list of unmet figures
# ==============================================================================
# Each row is a key and its reason. An accuracy gate (kit median, delays and
# slews against ngspice, timed paths) may never stand on the list, so such a
# row is an error, as is a row without a reason.

proc ab::report::pending {path} {
    if {![file readable $path]} {
        error "no pending list at $path"
    }
    set text [ab::slurp $path]
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string match "#*" [string trim $line]]} continue
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            error "$path:$number: a row needs a key and a reason: '$line'"
        }
        set parts [split $key :]
        if {[llength $parts] < 2 || [lsearch -exact $parts ""] >= 0} {
            error "$path:$number: key '$key' is not NAME:CHECK or NAME:CHECK:ITEM"
        }
        set check [string tolower [lindex $parts 1]]
        if {$check in {reference arcs path paths timed-paths}} {
            error "$path:$number: '$key' is an accuracy gate, which never stands on the pending list"
        }
        lappend rows [list $key $reason]
    }
    return $rows
}

# present CELL CORNER: the pending row that a cell left out at a corner needs
proc ab::report::present {cell corner} {
    return "abceff:liberty:[ab::kit full $cell]/$corner/present"
}

# leftout PENDING CELL CORNER: the row of PENDING (pending) that names CELL
# left out at CORNER; its absence is refused
proc ab::report::leftout {pending cell corner} {
    set key [present $cell $corner]
    set row [lsearch -inline -index 0 -exact $pending $key]
    if {$row eq ""} {
        ab::refuse "[ab::kit short $cell] is left out at $corner, but signoff/pending has no row $key"
    }
    return $row
}

# ==============================================================================
# Verdict
# ==============================================================================
# verdict ROWS -> summary, trust ratios, histograms and findings of verdict
# rows (ab::verdictdoc build)
proc ab::report::verdict {rows} {
    return [ab::verdictdoc build $rows]
}
