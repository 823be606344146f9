# ------------------------------------------------------------------------------
# netlist.tcl    fanout and receiver mix of a mapped netlist
# ------------------------------------------------------------------------------

namespace eval ab::netlist {
    namespace path ::ab::verilog

    namespace ensemble create -map {
        read       ::ab::verilog::read
        parse      ::ab::verilog::parse
        directions ::ab::netlist::directions
        fanout     ::ab::netlist::fanout
        histogram  ::ab::netlist::histogram
        receivers  ::ab::netlist::receivers
        csv        ::ab::netlist::csv
        limits     ::ab::netlist::limits
    }

    # fanouts that the case-net generator draws
    variable least 1
    variable most  40

    # Liberty pin directions a netlist connects
    variable connected {input output}
}

proc ab::netlist::limits {} {
    variable least
    variable most
    return [list $least $most]
}

# ==============================================================================
# Pin directions
# ==============================================================================
# LIBERTIES is a list of Liberty files. Returns cell -> pin -> direction
# from the pin groups of each cell. The pins of a test_cell repeat those of
# the cell and are not read again. A cell in two files must give every pin
# the same direction in both.

proc ab::netlist::directions {liberties} {
    if {![llength $liberties]} {
        ab::refuse "no Liberty file named for the pin directions"
    }
    set directions [dict create]
    foreach path $liberties {
        if {[catch {ab::liberty parse [ab::slurp $path] $path} tree options]} {
            if {[ab::usage $options]} {
                return -options $options $tree
            }
            ab::refuse $tree
        }
        set libraries [ab::liberty groups $tree library]
        if {![llength $libraries]} {
            ab::refuse "$path: no library group"
        }
        foreach library $libraries {
            foreach cell [ab::liberty groups $library cell] {
                set name [lindex [dict get $cell args] 0]
                dict for {pin direction} [CellPins $cell $path] {
                    if {[dict exists $directions $name $pin]
                            && [dict get $directions $name $pin] ne $direction} {
                        ab::refuse "$path: pin $pin of $name is $direction, and [dict get $directions $name $pin] in a Liberty read before"
                    }
                    dict set directions $name $pin $direction
                }
            }
        }
    }
    return $directions
}

proc ab::netlist::CellPins {cell path} {
    set name [lindex [dict get $cell args] 0]
    foreach type {bus bundle} {
        if {[llength [ab::liberty groups $cell $type]]} {
            ab::refuse "$path: cell $name has a $type group, whose pins are not read"
        }
    }
    set pins [dict create]
    foreach group [ab::liberty groups $cell pin] {
        set direction [ab::liberty attr $group direction ""]
        foreach pin [dict get $group args] {
            if {$direction ni {input output inout internal}} {
                ab::refuse "$path: pin $pin of $name has direction '$direction' (accepted: input, output, inout, internal)"
            }
            dict set pins $pin $direction
        }
    }
    return $pins
}

# ==============================================================================
# Fanout
# ==============================================================================
# Returns net -> fanout, driver and sinks, nets in dictionary order. A driver
# or sink of a cell is {cell pin}. A top input port drives its net as
# {port NAME}, and a top output port is one sink {port NAME}, because the
# port stands for a pin outside the block that the net must reach. A net
# tied to a constant has the driver {constant 1'b0} (or 1'b1, 1'bx, 1'bz),
# and every pin tied to one value joins that one net.
# A net with sinks and no driver, or with two drivers, fails. A net with a
# driver and no sink stays in with fanout 0. A pin left open joins no net.

proc ab::netlist::fanout {netlist directions} {
    set path [dict get $netlist path]
    set alias [Aliases $netlist]
    set drivers [dict create]
    set sinks [dict create]

    # ports
    dict for {name port} [dict get $netlist ports] {
        foreach bit [Select $name [dict get $port range] {}] {
            set net [Find alias $bit]
            if {[dict get $port direction] eq "input"} {
                dict lappend drivers $net [list port $name "input port $name"]
            } else {
                dict lappend sinks $net [list port $name]
            }
        }
    }

    # instances
    dict for {instance entry} [dict get $netlist instances] {
        foreach {pin net direction} [Pins $path $instance $entry $directions] {
            set net [Find alias $net]
            set cell [dict get $entry cell]
            if {$direction eq "output"} {
                dict lappend drivers $net [list $cell $pin "$instance $pin"]
            } else {
                dict lappend sinks $net [list $cell $pin]
            }
        }
    }

    # constants
    dict for {bit net} $alias {
        if {[string match 1'b* $bit]} {
            dict lappend drivers $net [list constant $bit "constant $bit"]
        }
    }

    set fanouts [dict create]
    foreach net [lsort -dictionary -unique [concat [dict keys $drivers] [dict keys $sinks]]] {
        set from [expr {[dict exists $drivers $net] ? [dict get $drivers $net] : {}}]
        set to [expr {[dict exists $sinks $net] ? [dict get $sinks $net] : {}}]
        if {[llength $from] == 0} {
            ab::refuse "$path: net $net has no driver (a cell output, an input port or a constant) for its [llength $to] sinks"
        }
        if {[llength $from] > 1} {
            ab::refuse "$path: net $net has [llength $from] drivers: [join [lmap driver $from {lindex $driver 2}] ", "]"
        }
        dict set fanouts $net [dict create fanout [llength $to] \
            driver [lrange [lindex $from 0] 0 1] sinks $to]
    }
    return $fanouts
}

# the connected pins of an instance as pin, bit and direction
proc ab::netlist::Pins {path instance entry directions} {
    variable connected
    set cell [dict get $entry cell]
    set where "$path:[dict get $entry line]"
    if {![dict exists $directions $cell]} {
        ab::refuse "$where: cell $cell of instance $instance is in no Liberty read"
    }
    set found {}
    dict for {pin bits} [dict get $entry pins] {
        if {![dict exists $directions $cell $pin]} {
            ab::refuse "$where: instance $instance connects pin $pin, which $cell does not have (pins: [join [dict keys [dict get $directions $cell]] ", "])"
        }
        set direction [dict get $directions $cell $pin]
        if {$direction ni $connected} {
            ab::refuse "$where: instance $instance connects pin $pin of $cell, whose direction is $direction (accepted: [join $connected ", "])"
        }
        if {[llength $bits] > 1} {
            ab::refuse "$where: instance $instance connects [llength $bits] bits to pin $pin, which takes one"
        }
        if {[llength $bits]} {
            lappend found $pin [lindex $bits 0] $direction
        }
    }
    return $found
}

# Every bit of the netlist mapped to the name of its net. The name is a
# port bit where the net holds one, then a constant, then a name that does
# not begin with an underscore, then the first in dictionary order.
proc ab::netlist::Aliases {netlist} {
    set ports [dict create]
    dict for {name port} [dict get $netlist ports] {
        foreach bit [Select $name [dict get $port range] {}] {
            dict set ports $bit 0
        }
    }
    set parent [dict create]
    foreach entry [dict get $netlist assigns] {
        lassign $entry left right
        set left [Find parent $left]
        set right [Find parent $right]
        if {$left eq $right} continue
        if {[Better $left $right $ports]} {
            dict set parent $right $left
        } else {
            dict set parent $left $right
        }
    }
    dict for {instance entry} [dict get $netlist instances] {
        foreach bits [dict values [dict get $entry pins]] {
            foreach bit $bits {
                Find parent $bit
            }
        }
    }
    dict for {bit -} $parent {
        Find parent $bit
    }
    return $parent
}

proc ab::netlist::Find {parentVar bit} {
    upvar 1 $parentVar parent
    if {![dict exists $parent $bit]} {
        dict set parent $bit $bit
        return $bit
    }
    set root [dict get $parent $bit]
    if {$root ne $bit} {
        set root [Find parent $root]
        dict set parent $bit $root
    }
    return $root
}

proc ab::netlist::Better {one other ports} {
    set ranks [lmap bit [list $one $other] {
        expr {[dict exists $ports $bit] ? 0 : [string match 1'b* $bit] ? 1
              : [string index $bit 0] in {_ \\} ? 3 : 2}
    }]
    if {[lindex $ranks 0] != [lindex $ranks 1]} {
        return [expr {[lindex $ranks 0] < [lindex $ranks 1]}]
    }
    return [expr {[lindex [lsort -dictionary [list $one $other]] 0] eq $one}]
}

# ==============================================================================
# Histogram and receivers
# ==============================================================================
# The histogram and the receiver mix take the nets with a cell or port as
# driver. A net tied to a constant is left out of both, because a placed
# design ties each such pin to its own tie cell and routes no net of that
# fanout.

proc ab::netlist::Limits {command least most} {
    lassign [limits] defaultLeast defaultMost
    if {$least eq ""} {
        set least $defaultLeast
    }
    if {$most eq ""} {
        set most $defaultMost
    }
    ab::count $command LEAST $least
    ab::count $command MOST $most $least
    return [list $least $most]
}

proc ab::netlist::Tied {record} {
    return [expr {[lindex [dict get $record driver] 0] eq "constant"}]
}

# Returns a dict:
#   rows      {fanout nets} for every fanout from LEAST to MOST, 0 kept
#   above     {net fanout} of every net above MOST, largest first
#   below     {net fanout} of every net below LEAST, smallest first
#   tied      {net fanout} of every net tied to a constant
proc ab::netlist::histogram {fanouts {least ""} {most ""}} {
    lassign [Limits "ab::netlist histogram" $least $most] least most
    set counts [dict create]
    for {set fanout $least} {$fanout <= $most} {incr fanout} {
        dict set counts $fanout 0
    }
    set above {}
    set below {}
    set tied {}
    dict for {net record} $fanouts {
        set fanout [dict get $record fanout]
        if {[Tied $record]} {
            lappend tied [list $net $fanout]
        } elseif {$fanout > $most} {
            lappend above [list $net $fanout]
        } elseif {$fanout < $least} {
            lappend below [list $net $fanout]
        } else {
            dict incr counts $fanout
        }
    }
    set above [lsort -integer -decreasing -index 1 [lsort -dictionary -index 0 $above]]
    set below [lsort -integer -index 1 [lsort -dictionary -index 0 $below]]
    set rows [lmap {fanout count} $counts {list $fanout $count}]
    return [dict create rows $rows above $above below $below tied $tied]
}

# Rows {cell pin count share} over the sinks of the nets of fanout LEAST to
# MOST, largest count first, then by cell and pin. The share is of those
# sinks alone, because the case-net generator draws receivers for nets of
# those fanouts only, and the clock, reset and enable nets above them would
# otherwise weigh the mix with their own receivers. An output port is counted
# under the cell name port, with the port's name as its pin.
proc ab::netlist::receivers {fanouts {least ""} {most ""}} {
    lassign [Limits "ab::netlist receivers" $least $most] least most
    set counts [dict create]
    set total 0
    dict for {net record} $fanouts {
        set fanout [dict get $record fanout]
        if {[Tied $record] || $fanout < $least || $fanout > $most} continue
        foreach sink [dict get $record sinks] {
            dict incr counts $sink
            incr total
        }
    }
    if {$total == 0} {
        ab::refuse "no sink on any net of fanout $least to $most"
    }
    set rows {}
    dict for {sink count} $counts {
        lassign $sink cell pin
        lappend rows [list $cell $pin $count [expr {double($count) / $total}]]
    }
    set rows [lsort -dictionary -index 1 $rows]
    set rows [lsort -dictionary -index 0 $rows]
    return [lsort -integer -decreasing -index 2 $rows]
}

# ==============================================================================
# CSV
# ==============================================================================
# Returns file name -> text for fanout.csv and receivers.csv. COMMAND is the
# command line that writes them and SOURCE the netlist as it is to be named.

proc ab::netlist::csv {fanouts command source {least ""} {most ""}} {
    lassign [Limits "ab::netlist csv" $least $most] least most
    set histogram [histogram $fanouts $least $most]
    set head [list "# Written by $command" "# Netlist $source"]

    set lines $head
    foreach pair [dict get $histogram above] {
        lappend lines "# Above $most: [join $pair " "]"
    }
    lappend lines [format "# Not drawn: %d nets below fanout %d, %d nets tied to a constant" \
        [llength [dict get $histogram below]] $least [llength [dict get $histogram tied]]]
    lappend lines fanout,nets
    foreach row [dict get $histogram rows] {
        lappend lines [join $row ,]
    }
    set fanoutText "[join $lines \n]\n"

    set rows [receivers $fanouts $least $most]
    set total [tcl::mathop::+ {*}[lmap row $rows {lindex $row 2}]]
    set lines $head
    lappend lines "# Sinks of the nets of fanout $least to $most: $total"
    lappend lines cell,pin,count,share
    foreach row $rows {
        lassign $row cell pin count share
        lappend lines [join [list [Field $cell] [Field $pin] $count [format %.6f $share]] ,]
    }
    set receiverText "[join $lines \n]\n"

    return [dict create fanout.csv $fanoutText receivers.csv $receiverText]
}

proc ab::netlist::Field {value} {
    if {[regexp {^[A-Za-z0-9_.\[\]$]*$} $value]} {
        return $value
    }
    return "\"[string map {\" \"\"} $value]\""
}
