# ------------------------------------------------------------------------------
# spefnet.tcl    SPEF reader of D_NET and R_NET sections
# ------------------------------------------------------------------------------

namespace eval ab::spefnet {
    namespace path {::ab::spef ::ab::tree}
}

# ==============================================================================
# Distributed nets
# ==============================================================================
# An open net is a dict: kind (net or reduced), line, part (the section
# reached), net (the dict being built), lines (element -> line number,
# for the tree check) and numbers ("*CAP N" or "*RES N" -> line number).

proc ab::spefnet::OpenNet {tokens line where map} {
    Length $tokens 3 $where
    lassign $tokens keyword name total
    set name [Name $name $map $where]
    Amount $total "total capacitance" $where
    if {$keyword eq "*D_NET"} {
        set net [dict create name $name driver "" pins {} caps {} resistors {}]
        return [dict create kind net line $line part "" net $net lines [dict create net $line] numbers {}]
    }
    set net [dict create name $name driver "" cell "" cnear "" rpi "" cfar "" loads {}]
    return [dict create kind reduced line $line part "" net $net lines [dict create net $line]]
}

proc ab::spefnet::NetLine {openVar tokens kind line where map scales} {
    upvar 1 $openVar open
    set keyword [lindex $tokens 0]
    set part [dict get $open part]
    set name [dict get $open net name]
    set order {"" *CONN *CAP *RES}

    switch -- $keyword {
        *CONN - *CAP - *RES {
            Length $tokens 1 $where
            if {[lsearch $order $keyword] <= [lsearch $order $part]} {
                ab::refuse "$where: section $keyword is in the wrong place in net $name, after $part"
            }
            dict set open part $keyword
        }
        *V {
            Length $tokens 2 $where
            if {$part ne "" || ![regexp {^[0-9]+$} [lindex $tokens 1]]} {
                ab::refuse "$where: *V takes a routing confidence right after *D_NET"
            }
            dict set open part *V
        }
        *I - *P {
            if {$part ne "*CONN"} {
                ab::refuse "$where: $keyword is in the wrong place in net $name, outside *CONN"
            }
            if {[llength $tokens] < 3} {
                ab::refuse "$where: $keyword takes a pin and a direction: [join $tokens]"
            }
            set pin [Name [lindex $tokens 1] $map $where]
            set direction [lindex $tokens 2]
            if {$direction ni {I O B}} {
                ab::refuse "$where: direction $direction of $pin is not I, O or B"
            }
            if {[dict exists $open lines "pin $pin"]} {
                ab::refuse "$where: pin $pin listed twice in net $name (first on line [dict get $open lines "pin $pin"])"
            }
            set cell [Attributes [lrange $tokens 3 end] $map $where]
            dict set open net pins $pin [dict create type [string index $keyword 1] direction $direction cell $cell]
            dict set open lines "pin $pin" $line
        }
        *N {
            if {$part ne "*CONN"} {
                ab::refuse "$where: *N is in the wrong place in net $name, outside *CONN"
            }
            Length $tokens 5 $where
            Name [lindex $tokens 1] $map $where
            if {[lindex $tokens 2] ne "*C"} {
                ab::refuse "$where: *N takes a node and *C x y: [join $tokens]"
            }
            Attributes [lrange $tokens 2 end] $map $where
        }
        default {
            if {$kind ne "data"} {
                ab::refuse "$where: $keyword is in the wrong place, inside net $name"
            }
            switch -- $part {
                *CAP    {CapLine open $tokens $line $where $map $scales}
                *RES    {ResistorLine open $tokens $line $where $map $scales}
                default {ab::refuse "$where: line outside any section where it belongs in net $name: [join $tokens]"}
            }
        }
    }
}

proc ab::spefnet::CapLine {openVar tokens line where map scales} {
    upvar 1 $openVar open
    if {[llength $tokens] == 4} {
        ab::refuse "$where: coupling capacitor between [lindex $tokens 1] and [lindex $tokens 2]; coupling capacitance is not read, only ground capacitance"
    }
    Length $tokens 3 $where
    lassign $tokens index node value
    Numbered open *CAP $index $line $where
    set node [Name $node $map $where]
    set value [Measure $value capacitance $where [dict get $scales *C_UNIT] "net [dict get $open net name]"]
    Seen open $node $line
    if {[dict exists $open net caps $node]} {
        set value [expr {[dict get $open net caps $node] + $value}]
    }
    dict set open net caps $node $value
}

proc ab::spefnet::ResistorLine {openVar tokens line where map scales} {
    upvar 1 $openVar open
    Length $tokens 4 $where
    lassign $tokens index first second value
    Numbered open *RES $index $line $where
    set first [Name $first $map $where]
    set second [Name $second $map $where]
    set value [Measure $value resistance $where [dict get $scales *R_UNIT] "net [dict get $open net name]"]
    Seen open $first $line
    Seen open $second $line
    set resistors [dict get $open net resistors]
    dict set open lines "resistor [llength $resistors]" $line
    dict set open net resistors [linsert $resistors end [list $first $second $value]]
}

# An index may be used once in each section of a net. The capacitors and
# the resistors are numbered apart, as in IEEE 1481, so 1 may stand in both.
proc ab::spefnet::Numbered {openVar section token line where} {
    upvar 1 $openVar open
    Index $token $where
    set number [string trimleft $token 0]
    if {$number eq ""} {
        set number 0
    }
    set key "$section $number"
    if {[dict exists $open numbers $key]} {
        set what [dict get {*CAP capacitor *RES resistor} $section]
        ab::refuse "$where: $what index $token used twice in net [dict get $open net name] (first on line [dict get $open numbers $key])"
    }
    dict set open numbers $key $line
}

# a value that may not be negative, times SCALE; OWNER names the net
proc ab::spefnet::Measure {token what where scale owner} {
    set value [Value $token $what $where $scale]
    set fault [Negative $token $what]
    if {$fault ne ""} {
        ab::refuse "$where: $owner: $fault"
    }
    return $value
}

# the line where a node first appears, for the tree check
proc ab::spefnet::Seen {openVar node line} {
    upvar 1 $openVar open
    if {![dict exists $open lines "node $node"] && ![dict exists $open lines "pin $node"]} {
        dict set open lines "node $node" $line
    }
}

proc ab::spefnet::FinishNet {open origin} {
    set net [dict get $open net]
    set driver [Driver [dict get $net pins]]
    if {[llength $driver] == 1} {
        dict set net driver [lindex $driver 0]
    }
    lassign [Fault $net [dict get $open lines]] line message
    if {$message ne ""} {
        if {$line eq ""} {
            set line [dict get $open line]
        }
        ab::refuse "$origin:$line: $message"
    }
    return $net
}

# ==============================================================================
# Reduced nets
# ==============================================================================

proc ab::spefnet::ReducedLine {openVar tokens kind line where map scales} {
    upvar 1 $openVar open
    set keyword [lindex $tokens 0]
    set part [dict get $open part]
    set name [dict get $open net name]

    # each keyword and the part it must follow
    set after {*V {""} *DRIVER {"" *V} *CELL *DRIVER *C2_R1_C1 *CELL *LOADS *C2_R1_C1 *RC {*LOADS *RC}}
    if {$keyword eq "*DRIVER" && $part ni {"" *V}} {
        ab::refuse "$where: a second *DRIVER in reduced net $name is not read"
    }
    if {$kind eq "data"} {
        ab::refuse "$where: line outside any section where it belongs in reduced net $name: [join $tokens]"
    }
    if {![dict exists $after $keyword]} {
        ab::refuse "$where: $keyword is in the wrong place, inside reduced net $name"
    }
    if {$part ni [dict get $after $keyword]} {
        ab::refuse "$where: $keyword is in the wrong place in reduced net $name[expr {$part eq "" ? "" : ", after $part"}]"
    }
    dict set open part $keyword

    switch -- $keyword {
        *V {
            Length $tokens 2 $where
            if {![regexp {^[0-9]+$} [lindex $tokens 1]]} {
                ab::refuse "$where: *V takes a routing confidence, not [lindex $tokens 1]"
            }
        }
        *DRIVER {
            Length $tokens 2 $where
            dict set open net driver [Name [lindex $tokens 1] $map $where]
            dict set open lines driver $line
        }
        *CELL {
            Length $tokens 2 $where
            dict set open net cell [Name [lindex $tokens 1] $map $where]
            dict set open lines cell $line
        }
        *C2_R1_C1 {
            Length $tokens 4 $where
            foreach key {cnear rpi cfar} token [lrange $tokens 1 end] unit {*C_UNIT *R_UNIT *C_UNIT} {
                dict set open net $key [Measure $token $key $where [dict get $scales $unit] "reduced net $name"]
            }
            dict set open lines pi $line
        }
        *LOADS {
            Length $tokens 1 $where
        }
        *RC {
            if {[lindex $tokens 3] eq "*Q"} {
                ab::refuse "$where: [Unread *Q]"
            }
            Length $tokens 3 $where
            set pin [Name [lindex $tokens 1] $map $where]
            if {[dict exists $open lines "load $pin"]} {
                ab::refuse "$where: load $pin listed twice in reduced net $name (first on line [dict get $open lines "load $pin"])"
            }
            dict set open net loads $pin [Measure [lindex $tokens 2] "Elmore delay of $pin" $where \
                [dict get $scales *T_UNIT] "reduced net $name"]
            dict set open lines "load $pin" $line
        }
    }
}

proc ab::spefnet::FinishReduced {open origin line} {
    set part [dict get $open part]
    set name [dict get $open net name]
    set missing [dict get {"" *DRIVER *V *DRIVER *DRIVER *CELL *CELL *C2_R1_C1 *C2_R1_C1 *LOADS *LOADS *RC *RC ""} $part]
    if {$missing ne ""} {
        ab::refuse "$origin:$line: reduced net $name ends without $missing"
    }
    set net [dict get $open net]
    lassign [Fault $net [dict get $open lines]] at message
    if {$message ne ""} {
        ab::refuse "$origin:[expr {$at eq "" ? [dict get $open line] : $at}]: $message"
    }
    return $net
}
