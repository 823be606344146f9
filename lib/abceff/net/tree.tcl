# ------------------------------------------------------------------------------
# tree.tcl    rules of an RC tree and its reduced form
# ------------------------------------------------------------------------------

namespace eval ab::tree {
    namespace ensemble create -map {
        check ::ab::tree::check
    }
}

# ==============================================================================
# Tree check
# ==============================================================================
# Fault NET LINES returns {line message} for the first broken rule, or two
# empty strings. LINES maps net, "pin P", "node N", "resistor I" (from 0),
# driver, cell, pi and "load P" to line numbers; a missing entry gives an
# empty line. A reduced net (one with cnear) is checked for its values only.
# The checks below run in order, and each returns the same pair.

proc ab::tree::check {net {origin "SPEF net"}} {
    lassign [Fault $net {}] line message
    if {$message ne ""} {
        error "$origin: $message"
    }
}

proc ab::tree::Fault {net lines} {
    set at [list apply {{lines key} {
        expr {[dict exists $lines $key] ? [dict get $lines $key] : ""}
    }} $lines]

    if {[dict exists $net cnear]} {
        return [ReducedFault $net $at]
    }
    foreach key {name driver pins caps resistors} {
        if {![dict exists $net $key]} {
            return [list "" "net has no $key"]
        }
    }
    foreach check {PinFault ValueFault LoopFault ReachFault} {
        set fault [$check $net $at]
        if {[lindex $fault 1] ne ""} {
            return $fault
        }
    }
    return {"" ""}
}

# pins and driver
proc ab::tree::PinFault {net at} {
    set name [dict get $net name]
    set drivers {}
    dict for {pin attributes} [dict get $net pins] {
        foreach key {type direction cell} {
            if {![dict exists $attributes $key]} {
                return [list [{*}$at "pin $pin"] "net $name: pin $pin has no $key"]
            }
        }
        set type [dict get $attributes type]
        set direction [dict get $attributes direction]
        if {$direction eq "B"} {
            return [list [{*}$at "pin $pin"] "net $name: pin $pin is bidirectional (B), so its role as driver or load cannot be told"]
        }
        if {$type ni {I P} || $direction ni {I O}} {
            return [list [{*}$at "pin $pin"] "net $name: pin $pin has type '$type' and direction '$direction', not I or P and I or O"]
        }
        if {[Driver [list $pin $attributes]] ne ""} {
            lappend drivers $pin
        }
        if {[llength $drivers] == 2} {
            return [list [{*}$at "pin $pin"] "net $name: second driver $pin (the first is [lindex $drivers 0])"]
        }
    }
    if {![llength $drivers]} {
        return [list [{*}$at net] "net $name has no driver (an *I pin of direction O or a *P port of direction I)"]
    }
    set driver [lindex $drivers 0]
    if {[dict get $net driver] ne $driver} {
        return [list [{*}$at net] "net $name: driver '[dict get $net driver]' is not the driver $driver of its pins"]
    }
    return {"" ""}
}

# values and known nodes
proc ab::tree::ValueFault {net at} {
    set name [dict get $net name]
    set pins [dict get $net pins]
    dict for {node value} [dict get $net caps] {
        set line [{*}$at "node $node"]
        if {$line eq ""} {
            set line [{*}$at "pin $node"]
        }
        set fault [Negative $value "capacitance of $node"]
        if {$fault eq ""} {
            set fault [Unknown $node $name $pins]
        }
        if {$fault ne ""} {
            return [list $line "net $name: $fault"]
        }
    }

    set index 0
    foreach resistor [dict get $net resistors] {
        set line [{*}$at "resistor $index"]
        incr index
        if {[llength $resistor] != 3} {
            return [list $line "net $name: resistor $index is not {node node ohm}: $resistor"]
        }
        lassign $resistor first second value
        set fault [Negative $value "resistance of resistor $index"]
        foreach node [list $first $second] {
            if {$fault eq ""} {
                set fault [Unknown $node $name $pins]
            }
        }
        if {$fault ne ""} {
            return [list $line "net $name: $fault"]
        }
    }
    return {"" ""}
}

# a resistor between two nodes that are joined already
proc ab::tree::LoopFault {net at} {
    set parent [dict create]
    set index 0
    foreach resistor [dict get $net resistors] {
        lassign $resistor first second
        if {![Join parent $first $second]} {
            return [list [{*}$at "resistor $index"] \
                "net [dict get $net name]: resistor [expr {$index + 1}] between $first and $second closes a loop"]
        }
        incr index
    }
    return {"" ""}
}

# Every node counts, in a net without resistors too: OpenSTA 3.1 drops
# the capacitance of an internal node that no resistor joins to the
# driver, even when the driver is the only pin.
proc ab::tree::ReachFault {net at} {
    set parent [dict create]
    set nodes [dict keys [dict get $net pins]]
    lappend nodes {*}[dict keys [dict get $net caps]]
    foreach resistor [dict get $net resistors] {
        lassign $resistor first second
        Join parent $first $second
        lappend nodes $first $second
    }

    set driver [dict get $net driver]
    set root [Root parent $driver]
    foreach node $nodes {
        if {[Root parent $node] ne $root} {
            set line [{*}$at "pin $node"]
            if {$line eq ""} {
                set line [{*}$at "node $node"]
            }
            return [list $line "net [dict get $net name]: node $node is not joined to the driver $driver by any resistor path"]
        }
    }
    return {"" ""}
}

proc ab::tree::ReducedFault {net at} {
    foreach key {name driver cell cnear rpi cfar loads} {
        if {![dict exists $net $key]} {
            return [list "" "reduced net has no $key"]
        }
    }
    set name [dict get $net name]
    foreach key {driver cell} {
        if {[dict get $net $key] eq ""} {
            return [list [{*}$at net] "reduced net $name has no $key"]
        }
    }
    foreach key {cnear rpi cfar} {
        set fault [Negative [dict get $net $key] $key]
        if {$fault ne ""} {
            return [list [{*}$at pi] "reduced net $name: $fault"]
        }
    }
    if {![dict size [dict get $net loads]]} {
        return [list [{*}$at net] "reduced net $name has no load"]
    }
    dict for {pin delay} [dict get $net loads] {
        set fault [Negative $delay "Elmore delay of $pin"]
        if {$fault ne ""} {
            return [list [{*}$at "load $pin"] "reduced net $name: $fault"]
        }
    }
    return {"" ""}
}

# the pins that drive: an *I pin of direction O or a *P port of direction I
proc ab::tree::Driver {pins} {
    set drivers {}
    dict for {pin attributes} $pins {
        set role [dict get $attributes type][dict get $attributes direction]
        if {$role in {IO PI}} {
            lappend drivers $pin
        }
    }
    return $drivers
}

proc ab::tree::Negative {value what} {
    set number [ab::number $value]
    if {$number eq ""} {
        return "$what '$value' is not a number"
    }
    if {$number < 0.0} {
        return "$what is negative ($value)"
    }
    return ""
}

# a pin of the net, or an internal node NET:N of it
proc ab::tree::Unknown {node name pins} {
    if {[dict exists $pins $node]} {
        return ""
    }
    set prefix [string length $name:]
    if {[string equal -length $prefix $node $name:] && [regexp {^[0-9]+$} [string range $node $prefix end]]} {
        return ""
    }
    if {[regexp {^(.+):[0-9]+$} $node -> other]} {
        return "node $node belongs to net $other, not to net $name"
    }
    return "pin $node is not in the *CONN of net $name"
}

# joins the sets of two nodes, 0 when they were one set already
proc ab::tree::Join {parentVar first second} {
    upvar 1 $parentVar parent
    set firstRoot [Root parent $first]
    set secondRoot [Root parent $second]
    if {$firstRoot eq $secondRoot} {
        return 0
    }
    dict set parent $firstRoot $secondRoot
    return 1
}

# union-find root, with the path halved on the way
proc ab::tree::Root {parentVar node} {
    upvar 1 $parentVar parent
    while {[dict exists $parent $node]} {
        set up [dict get $parent $node]
        if {[dict exists $parent $up]} {
            dict set parent $node [dict get $parent $up]
        }
        set node $up
    }
    return $node
}
