# ------------------------------------------------------------------------------
# pi.tcl    moments, pi and Elmore delays of an RC tree
# ------------------------------------------------------------------------------

namespace eval ab::pi {
    namespace ensemble create -map {
        reduce  ::ab::pi::reduce
        reduced ::ab::pi::reduced
        loads   ::ab::pi::loads
        edges   ::ab::pi::edges
    }

    # receiver edge -> Liberty attribute, with capacitance where it is missing
    variable attributes {rise rise_capacitance fall fall_capacitance}
    variable groups [dict create]
}

proc ab::pi::edges {} {
    variable attributes
    return [dict keys $attributes]
}

# ==============================================================================
# Tree order
# ==============================================================================
# Nodes from the driver outwards, each with its parent and the resistor in
# front of it. Walked with a list, not by recursion, so a net of thousands of
# sections needs no deep stack.

proc ab::pi::Order {net} {
    set name [dict get $net name]
    set neighbours [dict create]
    foreach resistor [dict get $net resistors] {
        lassign $resistor from to ohm
        dict lappend neighbours $from [list $to $ohm]
        dict lappend neighbours $to [list $from $ohm]
    }

    set driver [dict get $net driver]
    set parent [dict create $driver {}]
    set order [list $driver]
    for {set index 0} {$index < [llength $order]} {incr index} {
        set node [lindex $order $index]
        set up [lindex [dict get $parent $node] 0]
        set skipped 0
        foreach pair [expr {[dict exists $neighbours $node] ? [dict get $neighbours $node] : {}}] {
            lassign $pair next ohm
            if {$next eq $up && !$skipped} {
                set skipped 1
                continue
            }
            if {[dict exists $parent $next]} {
                error "net $name: resistors form a loop through $next"
            }
            dict set parent $next [list $node $ohm]
            lappend order $next
        }
    }

    foreach node [concat [dict keys [dict get $net caps]] [dict keys [dict get $net pins]]] {
        if {![dict exists $parent $node]} {
            error "net $name: node $node is not joined to the driver $driver"
        }
    }
    return [list $order $parent]
}

# ==============================================================================
# Reduction
# ==============================================================================
# reduce NET LOADS
#   NET    a tree as ab::spef reads it (wire capacitance only)
#   LOADS  dict load pin -> pin capacitance (fF), one entry for every load
# Returns y1 (fF), y2 (fF ohm), y3 (fF ohm^2), cnear and cfar (fF), rpi (ohm),
# wire and pins (fF), elmore (dict load pin -> ns) and rpath (ohm), the
# largest resistance from the driver to a load pin.

proc ab::pi::reduce {net loads} {
    lassign [Order $net] order parent
    lassign [NodeCaps $net $loads $order] cap wire pins
    set moments [Moments $order $parent $cap]
    lassign [dict get $moments [dict get $net driver]] y1 y2 y3

    # pi of O'Brien and Savarino
    if {$y2 == 0.0 || $y3 == 0.0} {
        set cfar 0.0
        set rpi 0.0
    } else {
        set cfar [expr {$y2 * $y2 / $y3}]
        set rpi [expr {-$y3 * $y3 / ($y2 * $y2 * $y2)}]
    }
    set cnear [expr {$y1 - $cfar}]

    # Elmore delay, ohm fF = 1e-6 ns, and the resistance from the driver
    set delay [dict create [dict get $net driver] 0.0]
    set path [dict create [dict get $net driver] 0.0]
    foreach node [lrange $order 1 end] {
        lassign [dict get $parent $node] up ohm
        set below [lindex [dict get $moments $node] 0]
        dict set delay $node [expr {[dict get $delay $up] + $ohm * $below * 1e-6}]
        dict set path $node [expr {[dict get $path $up] + $ohm}]
    }
    set elmore [dict create]
    set rpath 0.0
    foreach pin [ab::net loads $net] {
        dict set elmore $pin [dict get $delay $pin]
        set rpath [expr {max($rpath, [dict get $path $pin])}]
    }

    return [dict create y1 $y1 y2 $y2 y3 $y3 cnear $cnear rpi $rpi cfar $cfar \
        wire $wire pins $pins elmore $elmore rpath $rpath]
}

# capacitance of each node with the receivers added once, and the wire and
# pin totals
proc ab::pi::NodeCaps {net loads order} {
    set name [dict get $net name]
    set cap [dict create]
    foreach node $order {
        dict set cap $node 0.0
    }
    set wire 0.0
    dict for {node value} [dict get $net caps] {
        dict set cap $node [expr {[dict get $cap $node] + $value}]
        set wire [expr {$wire + $value}]
    }

    set receivers [ab::net loads $net]
    set pins 0.0
    foreach pin $receivers {
        if {![dict exists $loads $pin]} {
            error "net $name: no pin capacitance for load $pin"
        }
        set value [dict get $loads $pin]
        dict set cap $pin [expr {[dict get $cap $pin] + $value}]
        set pins [expr {$pins + $value}]
    }
    foreach pin [dict keys $loads] {
        if {$pin ni $receivers} {
            error "net $name: $pin is not a load of the net"
        }
    }
    return [list $cap $wire $pins]
}

# Moments (y1, y2, y3) of the admittance into every node's subtree, leaves
# first. A resistor R in front of a subtree (a1, a2, a3) gives
# (a1, a2 - R a1^2, a3 - 2 R a1 a2 + R^2 a1^3).
proc ab::pi::Moments {order parent cap} {
    set moments [dict create]
    foreach node $order {
        dict set moments $node [list [dict get $cap $node] 0.0 0.0]
    }
    foreach node [lreverse $order] {
        lassign [dict get $parent $node] up ohm
        if {$up eq ""} continue
        lassign [dict get $moments $node] a1 a2 a3
        lassign [dict get $moments $up] b1 b2 b3
        dict set moments $up [list \
            [expr {$b1 + $a1}] \
            [expr {$b2 + $a2 - $ohm * $a1 * $a1}] \
            [expr {$b3 + $a3 - 2.0 * $ohm * $a1 * $a2 + $ohm * $ohm * $a1 * $a1 * $a1}]]
    }
    return $moments
}

# the R_NET form of a reduction, for ab::spef write
proc ab::pi::reduced {net reduction} {
    set driver [dict get $net driver]
    set cell [dict get $net pins $driver cell]
    if {$cell eq ""} {
        ab::refuse "net [dict get $net name]: driver $driver has no cell, so its R_NET can name no *CELL"
    }
    return [dict create \
        name   [dict get $net name] \
        driver $driver \
        cell   $cell \
        cnear  [dict get $reduction cnear] \
        rpi    [dict get $reduction rpi] \
        cfar   [dict get $reduction cfar] \
        loads  [dict get $reduction elmore]]
}

# ==============================================================================
# Receiver pin capacitance
# ==============================================================================
# loads KIT NET EDGE ?-lib own|kit? ?-root DIR?
# The pin capacitance of every load of NET for a rising or falling edge at the
# receivers, as OpenSTA takes it: rise_capacitance or fall_capacitance of the
# pin, capacitance where the pin has neither. With -lib own (the default) a
# cell comes from liberty/CORNER/CELL.lib when that file holds it, else from
# the kit Liberty. A port load has no Liberty pin and adds nothing.

proc ab::pi::loads {kit net edge args} {
    variable attributes
    if {![dict exists $attributes $edge]} {
        ab::refuse "unknown edge $edge (accepted: [join [edges] ", "])"
    }
    set options [ab::options "ab::pi loads" $args [dict create -lib own -root $ab::root]]
    set source [dict get $options -lib]
    if {$source ni {own kit}} {
        ab::refuse "unknown library $source (accepted: own, kit)"
    }

    set loads [dict create]
    foreach pin [ab::net loads $net] {
        set record [dict get $net pins $pin]
        if {[dict get $record type] eq "P"} {
            dict set loads $pin 0.0
            continue
        }
        set cell [dict get $record cell]
        if {$cell eq ""} {
            ab::refuse "net [dict get $net name]: load $pin has no *D cell type, so its pin capacitance cannot be looked up"
        }
        lassign [Group $kit $cell $source [dict get $options -root]] group scale
        set port [lindex [split $pin :] end]
        set value [Capacitance $group $port [dict get $attributes $edge] "$cell pin $port"]
        dict set loads $pin [expr {$value * $scale}]
    }
    return $loads
}

# in the library's capacitive_load_unit
proc ab::pi::Capacitance {group port attribute what} {
    set pinGroups [ab::liberty groups $group pin $port]
    if {![llength $pinGroups]} {
        ab::refuse "$what: no such pin in the Liberty cell"
    }
    foreach name [list $attribute capacitance] {
        set text [ab::liberty attr [lindex $pinGroups 0] $name ""]
        if {$text ne ""} {
            set value [ab::number $text]
            if {$value eq "" || $value < 0} {
                error "$what: $name '$text' is not a capacitance"
            }
            return $value
        }
    }
    error "$what: no capacitance in the Liberty cell"
}

# The cell group and fF in one capacitance unit, own library first where
# asked, each file parsed once.
proc ab::pi::Group {kit cell source root} {
    variable groups
    set path [file join $root liberty [dict get $kit corner] $cell.lib]
    if {$source eq "own" && [file isfile $path]} {
        if {![dict exists $groups $path]} {
            set library [ab::liberty group [ab::liberty parse [ab::slurp $path] $path] library]
            set farads [ab::liberty farads [ab::liberty attr $library capacitive_load_unit] $path]
            dict set groups $path [list $library [expr {$farads * 1e15}]]
        }
        lassign [dict get $groups $path] library scale
        set cells [ab::liberty groups $library cell $cell]
        if {[llength $cells]} {
            return [list [lindex $cells 0] $scale]
        }
    }

    set key [list [dict get $kit lib] $cell]
    if {![dict exists $groups $key]} {
        set farads [dict get [ab::kit header $kit] capacitance_scale]
        dict set groups $key [list [ab::kit group $kit $cell] [expr {$farads * 1e15}]]
    }
    return [dict get $groups $key]
}
