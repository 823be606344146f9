# ------------------------------------------------------------------------------
# states.tcl    side state behind each table entry, as CSV
# ------------------------------------------------------------------------------

namespace eval ab::states {
    namespace ensemble create -map {
        text    ::ab::states::text
        read    ::ab::states::read
        format  ::ab::states::Format
        parse   ::ab::states::Parse
    }

    variable columns {
        output related_pin timing_sense edge
        input_net_transition total_output_net_capacitance
        delay_state transition_state delay_state_transition
    }
}

# ==============================================================================
# Writing
# ==============================================================================
# One row for every group, output edge and table entry of an outcome of
# ab::arc build, refined points included, in the order of the tables. It is
# written for a cell that is left out too, whose kit-table verdict still
# holds the delay state of each entry.

proc ab::states::text {kit cellName outcome} {
    variable columns
    set cellName [ab::kit short $cellName]
    set lines [list \
        "# Written by abceff lib -corner [dict get $kit corner] -cells $cellName" \
        "# stamp [ab::kit stamp $kit $cellName]" \
        [join $columns ,]]
    dict for {name final} [dict get $outcome tables] {
        set arc [dict get $final arc]
        foreach entry [dict get $final entries] {
            lappend lines [join [list \
                [dict get $arc output] [dict get $arc related_pin] [dict get $arc timing_sense] \
                [dict get $final edge] \
                [Number [dict get $entry slew]] [Number [dict get $entry load]] \
                [Format [dict get $entry delay_state]] [Format [dict get $entry transition_state]] \
                [Number [dict get $entry delay_transition]]] ,]
        }
    }
    return [join $lines \n]\n
}

proc ab::states::Number {value} {
    return [format %.10g $value]
}

# PIN=LEVEL pairs in the order of the state, or - for no side input
proc ab::states::Format {state} {
    if {![dict size $state]} {
        return -
    }
    set pairs {}
    dict for {pin level} $state {
        lappend pairs $pin=$level
    }
    return [join $pairs " "]
}

# ==============================================================================
# Reading
# ==============================================================================
# Returns one dict a row, with the columns as keys, numbers as numbers and
# states as dicts pin -> level. Anything it cannot read exactly is refused
# with the file and line.

proc ab::states::read {path} {
    variable columns
    set lines [split [string trimright [ab::slurp $path] \n] \n]
    if {![regexp {^# Written by abceff } [lindex $lines 0]]} {
        ab::refuse "$path:1: not a states file of abceff (it must begin with '# Written by abceff')"
    }
    if {![regexp {^# stamp [0-9a-f]{64}$} [lindex $lines 1]]} {
        ab::refuse "$path:2: no stamp line"
    }
    if {[lindex $lines 2] ne [join $columns ,]} {
        ab::refuse "$path:3: the header must be [join $columns ,]"
    }

    set rows {}
    set number 3
    foreach line [lrange $lines 3 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != [llength $columns]} {
            ab::refuse "$path:$number: [llength $fields] fields, expected [llength $columns]"
        }
        set row [dict create]
        foreach column $columns field $fields {
            dict set row $column [Field $column $field "$path:$number"]
        }
        lappend rows $row
    }
    if {![llength $rows]} {
        ab::refuse "$path: no table entry"
    }
    return $rows
}

proc ab::states::Field {column field where} {
    switch -- $column {
        input_net_transition - total_output_net_capacitance - delay_state_transition {
            set value [ab::number $field]
            if {$value eq ""} {
                ab::refuse "$where: $column '$field' is not a number"
            }
            return $value
        }
        delay_state - transition_state {
            return [Parse $field $where]
        }
        edge {
            if {$field ni {rise fall}} {
                ab::refuse "$where: edge '$field' is not rise or fall"
            }
            return $field
        }
        timing_sense {
            if {$field ni {positive_unate negative_unate}} {
                ab::refuse "$where: timing_sense '$field' is not positive_unate or negative_unate"
            }
            return $field
        }
        default {
            if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $field]} {
                ab::refuse "$where: $column '$field' is not a pin name"
            }
            return $field
        }
    }
}

# a state written by Format, back into a dict
proc ab::states::Parse {text {where "state"}} {
    if {$text eq "-"} {
        return {}
    }
    set state [dict create]
    foreach pair [split $text " "] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=([01])$} $pair -> pin level] || [dict exists $state $pin]} {
            ab::refuse "$where: state '$text' is not PIN=0 or PIN=1 pairs, each pin once"
        }
        dict set state $pin $level
    }
    return $state
}
