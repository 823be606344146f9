# ------------------------------------------------------------------------------
# pins.tcl    measured receiver pin capacitance per corner
# ------------------------------------------------------------------------------

namespace eval ab::pins {
    namespace ensemble create -map {
        measure ::ab::pins::measure
        text    ::ab::pins::text
        read    ::ab::pins::read
        loads   ::ab::pins::loads
        capacitances ::ab::pins::capacitances
    }

    variable columns {corner cell pin edge capacitance state load slew}
    variable edges   {rise fall}
}

# ==============================================================================
# Measurement
# ==============================================================================
# measure KIT CELLS ?-jobs N? ?-build DIR?
# Only the pin capacitance points of ab::arc are run, so a cell whose arcs
# miss at a corner still gets its pins. One row for each cell, input pin and
# input edge.

proc ab::pins::measure {kit cells args} {
    set options [ab::options "ab::pins measure" $args [dict create -jobs "" -build ""]]
    set jobs {}
    foreach cell $cells {
        lappend jobs [ab::arc::Job $kit [ab::kit full $cell]]
    }
    set jobs [Run $jobs [dict get $options -jobs] [dict get $options -build]]

    set rows {}
    foreach job $jobs {
        lappend rows {*}[Rows $job]
    }
    return $rows
}

# every capacitance point of every job in one pool, results back into the jobs
proc ab::pins::Run {jobs count build} {
    set batches {}
    set owners {}
    for {set index 0} {$index < [llength $jobs]} {incr index} {
        set job [lindex $jobs $index]
        set points {}
        foreach pin [ab::arc::Inputs $job] {
            lappend points {*}[ab::arc::CapPoints $job $pin]
        }
        set label "[ab::kit short [dict get $job cell name]] [dict get $job kit corner] pins"
        foreach batch [ab::deck batches $job $points $label] {
            lappend batches $batch
            lappend owners $index
        }
    }
    if {![llength $batches]} {
        return $jobs
    }

    set results [ab::bench run [lmap batch $batches {dict remove $batch source}] -jobs $count -build $build]
    foreach batch $batches owner $owners result $results {
        set job [lindex $jobs $owner]
        foreach point [dict get $batch source] {
            set key [dict get $point key]
            dict set job results $key [ab::deck derive $job $point [dict get $result $key]]
        }
        lset jobs $owner $job
    }
    return $jobs
}

# rows of one job whose capacitance points all have results
proc ab::pins::Rows {job} {
    set header [dict get $job header]
    set femto [expr {[dict get $header capacitance_scale] * 1e15}]
    set nano [expr {[dict get $header time_scale] * 1e9}]
    set rows {}
    foreach pin [ab::arc::Inputs $job] {
        set points [ab::arc::CapPoints $job $pin]
        set measured [ab::arc::Capacitance $job $pin]
        set picks [Largest [lmap point $points {
            dict create point $point charge [ab::arc::Value $job $point charge]
        }]]
        foreach edge {rise fall} {
            if {![dict exists $picks $edge]} {
                error "[dict get $job cell name] $pin: no $edge point among its capacitance points"
            }
            set point [dict get $picks $edge]
            lappend rows [dict create \
                corner      [dict get $job kit corner] \
                cell        [dict get $job cell name] \
                pin         $pin \
                edge        $edge \
                capacitance [expr {[dict get $measured ${edge}_capacitance] * $femto}] \
                state       [dict get $point state] \
                load        [expr {[dict get $point load] * $femto}] \
                slew        [expr {[dict get $point slew] * $nano}]]
        }
    }
    return $rows
}

# Largest CHARGES
# CHARGES is a list of dicts {point charge}. Returns input edge -> the point
# of the largest charge. The first of equal charges is kept, as in
# ab::arc::Capacitance, so the state matches the charge it measured.
proc ab::pins::Largest {charges} {
    set best [dict create]
    set most [dict create]
    foreach entry $charges {
        set point [dict get $entry point]
        set edge [dict get $point input_edge]
        set charge [dict get $entry charge]
        if {![dict exists $most $edge] || $charge > [dict get $most $edge]} {
            dict set most $edge $charge
            dict set best $edge $point
        }
    }
    return $best
}

# ==============================================================================
# CSV text
# ==============================================================================

proc ab::pins::text {rows comments} {
    variable columns
    set lines {}
    foreach comment $comments {
        if {[string first \n $comment] >= 0} {
            error "ab::pins text: a comment line holds a newline"
        }
        lappend lines "# $comment"
    }
    lappend lines [join $columns ,]

    # corner, cell, pin, edge: lsort is a merge sort and stable, so the last key goes first
    foreach column {edge pin cell corner} {
        set rows [lsort -command [list ab::pins::Compare $column] $rows]
    }
    foreach row $rows {
        lappend lines [join [list \
            [dict get $row corner] [dict get $row cell] [dict get $row pin] [dict get $row edge] \
            [Number [dict get $row capacitance]] [ab::states format [dict get $row state]] \
            [Number [dict get $row load]] [Number [dict get $row slew]]] ,]
    }
    return [join $lines \n]\n
}

proc ab::pins::Compare {column left right} {
    return [string compare [dict get $left $column] [dict get $right $column]]
}

proc ab::pins::Number {value} {
    return [format %.6g $value]
}

# ==============================================================================
# Reading
# ==============================================================================
# Returns {corner cell pin edge} -> {capacitance state load slew}, in fF and
# ns. Anything that cannot be read exactly is refused with the file and line.

proc ab::pins::read {path} {
    variable columns
    set lines [split [string trimright [ab::slurp $path] \n] \n]
    set number 0
    while {$number < [llength $lines] && [string match "#*" [lindex $lines $number]]} {
        incr number
    }
    if {[lindex $lines $number] ne [join $columns ,]} {
        ab::refuse "$path:[expr {$number + 1}]: the header must be [join $columns ,]"
    }
    incr number

    set pins [dict create]
    set first [dict create]
    foreach line [lrange $lines $number end] {
        incr number
        set where $path:$number
        set fields [split $line ,]
        if {[llength $fields] != [llength $columns]} {
            ab::refuse "$where: [llength $fields] fields, expected [llength $columns]"
        }
        lassign $fields corner cell pin edge capacitance state load slew
        Corner $corner $where
        foreach column {cell pin} text [list $cell $pin] {
            if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $text]} {
                ab::refuse "$where: $column '$text' is not a name"
            }
        }
        Edge $edge $where
        set key [list $corner $cell $pin $edge]
        if {[dict exists $first $key]} {
            ab::refuse "$where: $cell $pin $edge at $corner is given twice (first on line [dict get $first $key])"
        }
        dict set first $key $number
        dict set pins $key [dict create \
            capacitance [Value capacitance $capacitance $where 0] \
            state       [ab::states parse $state $where] \
            load        [Value load $load $where 0] \
            slew        [Value slew $slew $where 0]]
    }
    if {![dict size $pins]} {
        ab::refuse "$path: no pin row"
    }
    return $pins
}

# a number above LEAST
proc ab::pins::Value {column text where least} {
    set value [ab::number $text]
    if {$value eq ""} {
        ab::refuse "$where: $column '$text' is not a number"
    }
    if {$value <= $least} {
        ab::refuse "$where: $column $text is not above $least"
    }
    return $value
}

proc ab::pins::Corner {corner where} {
    if {$corner ni [ab::kit corners]} {
        ab::refuse "$where: unknown corner '$corner' (accepted: [join [ab::kit corners] ", "])"
    }
}

proc ab::pins::Edge {edge where} {
    variable edges
    if {$edge ni $edges} {
        ab::refuse "$where: unknown edge '$edge' (accepted: [join $edges ", "])"
    }
}

# ==============================================================================
# Loads of a net
# ==============================================================================
# loads PINS NET CORNER EDGE
# Load pin -> {capacitance state load} for every load of NET, with EDGE the
# edge at the receivers. A port load has no cell and adds nothing, as in
# ab::pi loads.

proc ab::pins::loads {pins net corner edge} {
    Corner $corner "ab::pins loads"
    Edge $edge "ab::pins loads"
    set name [dict get $net name]
    set loads [dict create]
    foreach pin [ab::net loads $net] {
        set record [dict get $net pins $pin]
        if {[dict get $record type] eq "P"} {
            dict set loads $pin [dict create capacitance 0.0 state {} load 0.0]
            continue
        }
        set cell [dict get $record cell]
        set port [lindex [split $pin :] end]
        set key [list $corner $cell $port $edge]
        if {$cell eq "" || ![dict exists $pins $key]} {
            set known [lsort -unique [lmap key [dict keys $pins] {
                if {[lindex $key 0] ne $corner} continue
                lindex $key 1
            }]]
            set what [expr {$cell eq "" ? "has no *D cell" : "($cell pin $port, $edge at $corner) is not among the measured pins"}]
            ab::refuse "net $name: load $pin $what (measured cells at $corner: [expr {[llength $known] ? [join $known ", "] : "none"}])"
        }
        dict set loads $pin [dict remove [dict get $pins $key] slew]
    }
    return $loads
}

# load pin -> capacitance (fF) of the result of loads, as ab::pi reduce takes it
proc ab::pins::capacitances {loads} {
    set capacitances [dict create]
    dict for {pin record} $loads {
        dict set capacitances $pin [dict get $record capacitance]
    }
    return $capacitances
}
