# ------------------------------------------------------------------------------
# judge.tcl    Ceff verdict of each point and table source
# ------------------------------------------------------------------------------

namespace eval ab::judge {
    namespace ensemble create -map {
        sources  ::ab::judge::sources
        predict  ::ab::judge::predict
        errors   ::ab::judge::errors
        finding  ::ab::judge::finding
        columns  ::ab::judge::columns
        csv      ::ab::judge::csv
        read     ::ab::judge::read
        comments ::ab::judge::comments
        summary  ::ab::judge::summary
        markdown ::ab::judge::markdown
        ordered  ::ab::judge::ordered
    }

    variable sources {own kit}

    # errors: name, figure, reference
    variable errors {
        receiver   d_tree d_real
        pi         d_pi   d_tree
        ceff       d_lump d_pi
        table      d_pred d_lump
        resistive  d_lump d_tree
        total      d_pred d_real
        slew       s_pred s_real
    }

    # the errors that make a point a finding
    variable judged {resistive total}

    variable figures {d_real s_real d_tree s_tree d_pi s_pi d_lump s_lump d_pred s_pred}

    variable columns {
        net cell arc output related_pin timing_sense edge corner slew_ns source tables rho path_ratio class
        state paired y1_ff ceff_ff ceff_lump_ff steps
        d_real_ns s_real_ns d_tree_ns s_tree_ns d_pi_ns s_pi_ns d_lump_ns s_lump_ns d_pred_ns s_pred_ns
        receiver_pct receiver_ps pi_pct pi_ps ceff_pct ceff_ps table_pct table_ps
        resistive_pct resistive_ps total_pct total_ps slew_pct slew_ps finding
    }
}

proc ab::judge::sources {} {
    variable sources
    return $sources
}

proc ab::judge::columns {} {
    variable columns
    return $columns
}

# ==============================================================================
# Prediction
# ==============================================================================
# predict POINT SOURCE TABLES HEADER ?PAIRED?
# The Ceff and prediction of a playback point (ab::verdict points) from
# TABLES (ab::lookup pair of SOURCE, own or kit) at the point's slew, and the
# Ceff of its lumped replay. Where the own table entry nearest the point
# takes its transition from another state than its delay, the replay's Ceff
# iterates on PAIRED, the delay state's own transition (ab::lookup paired),
# and the point is marked paired. Returns ceff, steps, d_pred, s_pred (ns),
# ceff_lump and paired.

proc ab::judge::predict {point source tables header {paired ""}} {
    variable sources
    if {$source ni $sources} {
        ab::refuse "unknown table source '$source' (accepted: [join $sources ", "])"
    }
    set arc [dict get $point arc]
    set name [format "net %s, %s to %s (%s) %s at %s, %s tables, slew %s ns" [dict get $point source] \
        [dict get $arc related_pin] [dict get $arc output] [dict get $arc timing_sense] \
        [dict get $point edge] [dict get $point corner] $source [dict get $point slew]]
    set solved [ab::ceff solve [dict get $point pi] $tables [dict get $point slew] [dict get $point edge] \
        $header -name $name]
    set result [dict create ceff [dict get $solved ceff] steps [dict get $solved steps] \
        d_pred [dict get $solved d_pred] s_pred [dict get $solved s_pred] \
        ceff_lump [dict get $solved ceff] paired 0]

    if {$source eq "own" && [Mixed [dict get $point entry]]} {
        if {$paired eq ""} {
            ab::refuse "$name: the entry takes its transition from another state and no paired table is given"
        }
        set replay [ab::ceff solve [dict get $point pi] $tables [dict get $point slew] [dict get $point edge] \
            $header -transition $paired -name "$name, paired transition"]
        dict set result ceff_lump [dict get $replay ceff]
        dict set result paired 1
    }
    return $result
}

# 1 when a states entry's transition comes from another state than its delay
proc ab::judge::Mixed {entry} {
    return [expr {[lsort -stride 2 [dict get $entry delay_state]]
                  ne [lsort -stride 2 [dict get $entry transition_state]]}]
}

# ==============================================================================
# Errors
# ==============================================================================
# errors FIGURES
# Each error of FIGURES (the figures of a point in ns): name -> {pct ps
# reference}. In ps the receiver, pi, Ceff and table errors add up to the
# total, and the resistive error is the pi and Ceff errors together.

proc ab::judge::errors {figures} {
    variable errors
    set result [dict create]
    foreach {name figure reference} $errors {
        foreach key [list $figure $reference] {
            if {![dict exists $figures $key]} {
                ab::refuse "the point has no figure $key (a verdict point holds [join [Figures] ", "])"
            }
        }
        lassign [ab::verdict error [dict get $figures $figure] [dict get $figures $reference]] percent ps
        dict set result $name [dict create pct $percent ps $ps reference [dict get $figures $reference]]
    }
    return $result
}

proc ab::judge::Figures {} {
    variable figures
    return $figures
}

# finding ERRORS: 1 when the resistive or total error lies out of bound
proc ab::judge::finding {errors} {
    variable judged
    foreach name $judged {
        if {[ab::verdict outside [dict get $errors $name]]} {
            return 1
        }
    }
    return 0
}

# ==============================================================================
# CSV
# ==============================================================================
# A row holds point (ab::verdict points, with class and tables), source,
# prediction (predict), figures (ns) and errors.

proc ab::judge::Number {value} {
    return [format %.6g $value]
}

proc ab::judge::Fields {row} {
    variable errors
    variable figures
    set point [dict get $row point]
    set arc [dict get $point arc]
    set prediction [dict get $row prediction]
    set fields [list [dict get $point source] [ab::kit short [dict get $point cell]] \
        [dict get $arc related_pin]->[dict get $arc output] [dict get $arc output] [dict get $arc related_pin] \
        [dict get $arc timing_sense] [dict get $point edge] [dict get $point corner] \
        [Number [dict get $point slew]] [dict get $row source] [dict get $point tables] \
        [Number [dict get $point rho]] [Number [dict get $point path_ratio]] [dict get $point class] [ab::states format [dict get $point state]] \
        [dict get $prediction paired] [Number [dict get $point total]] [Number [dict get $prediction ceff]] \
        [Number [dict get $prediction ceff_lump]] [dict get $prediction steps]]
    foreach name $figures {
        lappend fields [Number [dict get $row figures $name]]
    }
    foreach {name figure reference} $errors {
        lappend fields [format %.3f [dict get $row errors $name pct]] [format %.3f [dict get $row errors $name ps]]
    }
    lappend fields [finding [dict get $row errors]]
    return $fields
}

# csv ROWS COMMENTS: the text of verdict.csv, or of findings.csv with the
# finding rows only
proc ab::judge::csv {rows comments} {
    variable columns
    set lines [lmap line $comments {string cat "# " $line}]
    lappend lines [join $columns ,]
    foreach row $rows {
        set fields [Fields $row]
        foreach field $fields {
            if {[string first , $field] >= 0} {
                error "verdict field '$field' holds a comma"
            }
        }
        lappend lines [join $fields ,]
    }
    return "[join $lines \n]\n"
}

# comments PATH: the comment lines of a verdict.csv, without their "# "
proc ab::judge::comments {path} {
    if {![file readable $path]} {
        ab::refuse "$path: no verdict file (abceff verdict writes build/verdict/CORNER/verdict.csv)"
    }
    set lines {}
    foreach line [split [ab::slurp $path] \n] {
        if {![string match "#*" $line]} break
        lappend lines [string trim [string range $line 1 end]]
    }
    return $lines
}

# read PATH
# The rows of a verdict.csv as dicts of its columns, numbers as numbers.
# Anything it cannot read exactly is refused with the file and line.
proc ab::judge::read {path} {
    variable columns
    variable sources
    if {![file readable $path]} {
        ab::refuse "$path: no verdict file (abceff verdict writes build/verdict/CORNER/verdict.csv)"
    }
    set text [ab::slurp $path]
    set header ""
    set rows {}
    set number 0
    foreach line [split [string trimright $text \n] \n] {
        incr number
        if {[string match #* $line]} continue
        set fields [split $line ,]
        if {$header eq ""} {
            if {[join $fields ,] ne [join $columns ,]} {
                ab::refuse "$path:$number: the header must be [join $columns ,]"
            }
            set header $fields
            continue
        }
        if {[llength $fields] != [llength $columns]} {
            ab::refuse "$path:$number: [llength $fields] fields, expected [llength $columns]"
        }
        set row [dict create]
        foreach column $columns field $fields {
            dict set row $column [Field $column $field "$path:$number"]
        }
        lappend rows $row
    }
    if {$header eq ""} {
        ab::refuse "$path: no header row"
    }
    return $rows
}

proc ab::judge::Field {column field where} {
    variable sources
    switch -glob -- $column {
        net - cell - arc - output - related_pin - state - tables - class - corner {
            if {$field eq ""} {
                ab::refuse "$where: $column is empty"
            }
            return $field
        }
        timing_sense {
            if {$field ni {positive_unate negative_unate}} {
                ab::refuse "$where: timing_sense '$field' is not positive_unate or negative_unate"
            }
        }
        edge {
            if {$field ni {rise fall}} {
                ab::refuse "$where: edge '$field' is not rise or fall"
            }
        }
        source {
            if {$field ni $sources} {
                ab::refuse "$where: unknown table source '$field' (accepted: [join $sources ", "])"
            }
        }
        paired - finding {
            if {$field ni {0 1}} {
                ab::refuse "$where: $column '$field' is not 0 or 1"
            }
        }
        steps {
            if {![string is integer -strict $field] || $field < 1} {
                ab::refuse "$where: steps '$field' is not a whole number of at least 1"
            }
        }
        default {
            set value [ab::number $field]
            if {$value eq ""} {
                ab::refuse "$where: $column '$field' is not a number"
            }
            return $value
        }
    }
    return $field
}

# ==============================================================================
# Summary
# ==============================================================================
# summary ROWS -> one dict for each cell, corner, class and source in order
# of first appearance, with the count of points and findings and the median
# and worst (largest in magnitude) of the signed total, resistive and
# receiver error in percent and ps. ROWS are rows of a verdict.csv (read).

proc ab::judge::summary {rows} {
    set lines {}
    dict for {key members} [ab::verdict groups $rows {cell corner class source}] {
        lassign $key cell corner class source
        set findings 0
        foreach row $members {
            incr findings [dict get $row finding]
        }
        set line [dict create cell $cell corner $corner class $class source $source \
            points [llength $members] findings $findings]
        foreach kind {total resistive receiver} {
            foreach unit {pct ps} {
                set values [lmap row $members {dict get $row ${kind}_$unit}]
                dict set line $kind median_$unit [ab::report::median $values]
                dict set line $kind worst_$unit [ab::verdict worst $values]
            }
        }
        lappend lines $line
    }
    return $lines
}

# ordered LINES -> the lines of summary by corner and cell in order of first
# appearance, then class in the order of the shielding classes and the own
# source before the kit's
proc ab::judge::ordered {lines} {
    variable sources
    set classes [ab::shield classes]
    set corners {}
    set cells {}
    foreach line $lines {
        foreach {name listName} {corner corners cell cells} {
            if {[dict get $line $name] ni [set $listName]} {
                lappend $listName [dict get $line $name]
            }
        }
    }
    set keyed {}
    foreach line $lines {
        set class [lsearch -exact $classes [dict get $line class]]
        if {$class < 0} {
            error "verdict summary: unknown class '[dict get $line class]' (accepted: [join $classes ", "])"
        }
        lappend keyed [list [lsearch -exact $corners [dict get $line corner]] \
            [lsearch -exact $cells [dict get $line cell]] $class \
            [lsearch -exact $sources [dict get $line source]] $line]
    }
    foreach index {3 2 1 0} {
        set keyed [lsort -integer -index $index $keyed]
    }
    return [lmap entry $keyed {lindex $entry 4}]
}

# markdown LINES -> the lines of summary as one Markdown table, in order
proc ab::judge::markdown {lines} {
    set text [list "| corner | cell | class | table source | points | findings |\
        total median % | total worst % | total worst ps | resistive median % | resistive worst % | resistive worst ps |" \
        "|---|---|---|---|---:|---:|---:|---:|---:|---:|---:|---:|"]
    foreach line [ordered $lines] {
        set fields [list [dict get $line corner] [dict get $line cell] [dict get $line class] \
            [dict get $line source] [dict get $line points] [dict get $line findings]]
        foreach kind {total resistive} {
            lappend fields [format %.2f [dict get $line $kind median_pct]] \
                [format %.2f [dict get $line $kind worst_pct]] [format %.2f [dict get $line $kind worst_ps]]
        }
        lappend text "| [join $fields " | "] |"
    }
    return [join $text \n]
}
