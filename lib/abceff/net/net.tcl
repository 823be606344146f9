# ------------------------------------------------------------------------------
# net.tcl    RC trees of kit wires
# ------------------------------------------------------------------------------

namespace eval ab::net {
    namespace ensemble create -map {
        wire    ::ab::net::wire
        create  ::ab::net::create
        start   ::ab::net::start
        segment ::ab::net::segment
        route   ::ab::net::route
        load    ::ab::net::load
        loads   ::ab::net::loads
        verilog ::ab::net::verilog
        shapes  ::ab::net::shapes
        shape   ::ab::net::shape
        length  ::ab::net::length
    }

    # longest section of a routed wire (um)
    variable section 10.0

    variable layers {li1 met1 met2}
    variable shapes {star chain comb htree}

    # comb tooth length over spine length
    variable tooth  0.25
}

# ==============================================================================
# Wire resistance and capacitance
# ==============================================================================
# wire KIT LAYER
# Ohm and fF per um of a minimum-width wire, from the kit's technology LEF:
# RPERSQ / WIDTH, and CPERSQDIST x WIDTH + 2 x EDGECAPACITANCE.

proc ab::net::wire {kit layer} {
    variable layers
    if {$layer ni $layers} {
        ab::refuse "unknown layer $layer (accepted: [join $layers ", "])"
    }
    set path [TechLef $kit]
    set text [ab::slurp $path]
    if {![regexp "\nLAYER $layer\\s*\n(.*?)\nEND $layer\\s*\n" $text -> body]} {
        error "$path: no LAYER $layer"
    }
    if {![regexp {UNITS.*?CAPACITANCE\s+PICOFARADS\s+1\s*;.*?END UNITS} $text]} {
        error "$path: capacitance is not in picofarads"
    }

    set values [dict create]
    foreach {key pattern} {
        width     {\n\s*WIDTH\s+([0-9.eE+-]+)\s*;}
        rpersq    {\n\s*RESISTANCE\s+RPERSQ\s+([0-9.eE+-]+)\s*;}
        cpersq    {\n\s*CAPACITANCE\s+CPERSQDIST\s+([0-9.eE+-]+)\s*;}
        edge      {\n\s*EDGECAPACITANCE\s+([0-9.eE+-]+)\s*;}
    } {
        if {![regexp $pattern $body -> text] || [set value [ab::number $text]] eq "" || $value <= 0} {
            error "$path: LAYER $layer has no positive [string toupper $key]"
        }
        dict set values $key $value
    }

    dict with values {
        return [dict create \
            layer $layer \
            width $width \
            ohm   [expr {$rpersq / $width}] \
            fF    [expr {($cpersq * $width + 2.0 * $edge) * 1000.0}]]
    }
}

proc ab::net::TechLef {kit} {
    set folder [file join [file dirname [file dirname [dict get $kit lef]]] techlef]
    return [file join $folder [file rootname [file tail [dict get $kit lef]]]__nom.tlef]
}

# ==============================================================================
# Building a tree
# ==============================================================================
# A tree is the dict that ab::spef reads and writes. Wire capacitance sits on
# internal nodes only, and pins join their node through 0 ohm, so no pin
# capacitance can enter the file (design review R11).

proc ab::net::create {name driver cell} {
    return [dict create \
        name      $name \
        driver    $driver \
        pins      [dict create $driver [dict create type I direction O cell $cell]] \
        caps      [dict create] \
        resistors {}]
}

proc ab::net::Node {netVar} {
    upvar 1 $netVar net
    set node [dict get $net name]:[expr {[dict size [dict get $net caps]] + 1}]
    dict set net caps $node 0.0
    return $node
}

# the first internal node of a routed net, joined to the driver pin
proc ab::net::start {netVar} {
    upvar 1 $netVar net
    set node [Node net]
    dict lappend net resistors [list [dict get $net driver] $node 0.0]
    return $node
}

# route NETVAR FROM LENGTH WIRE
# A wire of LENGTH um from internal node FROM, cut into equal sections of at
# most 10 um, each a pi of half its capacitance at either end. Returns the
# far node.
proc ab::net::route {netVar from length wire} {
    variable section
    upvar 1 $netVar net
    if {![dict exists $net caps $from]} {
        error "net [dict get $net name]: $from is not an internal node"
    }
    if {$length <= 0} {
        error "net [dict get $net name]: wire length $length is not positive"
    }
    set count [expr {max(1, int(ceil($length / $section - 1e-9)))}]
    set piece [expr {double($length) / $count}]
    set ohm [expr {[dict get $wire ohm] * $piece}]
    set half [expr {[dict get $wire fF] * $piece / 2.0}]

    set near $from
    for {set index 0} {$index < $count} {incr index} {
        set far [Node net]
        dict lappend net resistors [list $near $far $ohm]
        dict set net caps $near [expr {[dict get $net caps $near] + $half}]
        dict set net caps $far [expr {[dict get $net caps $far] + $half}]
        set near $far
    }
    return $far
}

# a receiver pin on internal node NODE
proc ab::net::load {netVar node pin cell} {
    upvar 1 $netVar net
    if {![dict exists $net caps $node]} {
        error "net [dict get $net name]: $node is not an internal node"
    }
    if {[dict exists $net pins $pin]} {
        error "net [dict get $net name]: pin $pin is on the net twice"
    }
    dict set net pins $pin [dict create type I direction I cell $cell]
    dict lappend net resistors [list $node $pin 0.0]
}

# every pin of the net but the driver, in *CONN order
proc ab::net::loads {net} {
    return [lsearch -all -inline -exact -not [dict keys [dict get $net pins]] [dict get $net driver]]
}

# segment NETVAR FROM OHM FF
# A resistor from node or pin FROM to a new internal node holding FF. Returns
# the new node.
proc ab::net::segment {netVar from ohm fF} {
    upvar 1 $netVar net
    if {![dict exists $net caps $from] && ![dict exists $net pins $from]} {
        error "net [dict get $net name]: $from is not on the net"
    }
    set node [Node net]
    dict lappend net resistors [list $from $node $ohm]
    dict set net caps $node [expr {double($fF)}]
    return $node
}

# ==============================================================================
# Shapes
# ==============================================================================
# shape NAME DRIVER CELL SHAPE SCALE WIRE SINKS
# A case net of one shape, SINKS a list of {pin cell} receivers. SCALE (um)
# is the branch length of a star, the whole length of a chain, the spine of a
# comb (each tooth a quarter of it) and the trunk of an H-tree, whose
# branches halve every second level.

proc ab::net::shapes {} {
    variable shapes
    return $shapes
}

proc ab::net::shape {name driver cell shape scale wire sinks} {
    variable shapes
    variable tooth
    if {$shape ni $shapes} {
        ab::refuse "unknown shape $shape (accepted: [join $shapes ", "])"
    }
    if {![llength $sinks]} {
        error "net $name: a case net needs at least one receiver"
    }
    set net [create $name $driver $cell]
    set root [start net]
    set count [llength $sinks]
    switch -- $shape {
        star {
            foreach sink $sinks {
                load net [route net $root $scale $wire] {*}$sink
            }
        }
        chain {
            set node $root
            foreach sink $sinks {
                set node [route net $node [expr {double($scale) / $count}] $wire]
                load net $node {*}$sink
            }
        }
        comb {
            set node $root
            foreach sink $sinks {
                set node [route net $node [expr {double($scale) / $count}] $wire]
                load net [route net $node [expr {$tooth * $scale}] $wire] {*}$sink
            }
        }
        htree {
            HTree net [route net $root $scale $wire] $sinks $scale $wire 1
        }
    }
    return $net
}

# the sinks split in two halves below NODE, level by level
proc ab::net::HTree {netVar node sinks scale wire level} {
    upvar 1 $netVar net
    if {[llength $sinks] == 1} {
        load net $node {*}[lindex $sinks 0]
        return
    }
    set half [expr {([llength $sinks] + 1) / 2}]
    set length [expr {$scale / double(1 << (($level + 1) / 2))}]
    foreach part [list [lrange $sinks 0 $half-1] [lrange $sinks $half end]] {
        HTree net [route net $node $length $wire] $part $scale $wire [expr {$level + 1}]
    }
}

# total wire length (um) of a net built by route, from its resistance
proc ab::net::length {net wire} {
    set ohm 0.0
    foreach resistor [dict get $net resistors] {
        set ohm [expr {$ohm + [lindex $resistor 2]}]
    }
    return [expr {$ohm / [dict get $wire ohm]}]
}

# ==============================================================================
# Netlist
# ==============================================================================
# verilog KIT NET
# A module named after the net that holds the driver (u0, inputs from ports)
# and the receivers (u1 and on, outputs to ports), for OpenSTA to link.

proc ab::net::verilog {kit net} {
    set name [dict get $net name]
    set ports {}
    set declarations {}
    set instances {}
    set index 0
    dict for {pin record} [dict get $net pins] {
        lassign [split $pin :] instance port
        set cell [dict get $record cell]
        set connections {}
        foreach pinGroup [ab::liberty groups [ab::kit group $kit $cell] pin] {
            set other [lindex [dict get $pinGroup args] 0]
            set direction [ab::liberty attr $pinGroup direction]
            if {$other eq $port} {
                lappend connections ".$other\($name\)"
            } elseif {($direction eq "input") == ($pin eq [dict get $net driver])} {
                set wire ${instance}_$other
                lappend ports $wire
                lappend declarations "  [expr {$direction eq "input" ? "input" : "output"}] $wire;"
                lappend connections ".$other\($wire\)"
            }
        }
        lappend instances "  $cell $instance ([join $connections ", "]);"
    }
    return [join [list \
        "module $name ([join $ports ", "]);" \
        {*}$declarations \
        "  wire $name;" \
        {*}$instances \
        "endmodule" ""] \n]
}
