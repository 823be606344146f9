#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# generate.tcl    generator of the SPEF fixtures
# ------------------------------------------------------------------------------
# Run as a script, it writes NAME.spef and NAME.v of every fixture next to
# itself. Sourced, it defines fixtures::nets, which the OpenSTA pi check
# calls to build the same trees in memory.

namespace eval fixtures {
    variable folder [file dirname [file normalize [info script]]]
    variable command "tclsh8.6 tests/cases/spef/generate.tcl"
}

# ==============================================================================
# Trees
# ==============================================================================

# two sections of hand values into one receiver
proc fixtures::Ladder {kit} {
    set net [ab::net create ladder u0:Y sky130_fd_sc_hd__nand3_1]
    set first [ab::net segment net u0:Y 400.0 8.0]
    set second [ab::net segment net $first 800.0 12.0]
    ab::net load net $second u1:A sky130_fd_sc_hd__nand3_1
    return $net
}

# one node of wire capacitance, joined through 0 ohm
proc fixtures::Lumped {kit} {
    set net [ab::net create lumped u0:X sky130_fd_sc_hd__clkbuf_8]
    set node [ab::net segment net u0:X 0.0 30.0]
    ab::net load net $node u1:A sky130_fd_sc_hd__inv_1
    ab::net load net $node u2:A sky130_fd_sc_hd__buf_1
    ab::net load net $node u3:B sky130_fd_sc_hd__xnor2_1
    return $net
}

# a met1 trunk into three branches of 40 um, 150 um (met1) and 400 um (met2)
proc fixtures::Star {kit} {
    set met1 [ab::net wire $kit met1]
    set met2 [ab::net wire $kit met2]
    set net [ab::net create star u0:Y sky130_fd_sc_hd__xnor2_1]
    set hub [ab::net route net [ab::net start net] 60.0 $met1]
    ab::net load net [ab::net route net $hub 40.0 $met1] u1:C sky130_fd_sc_hd__nand3_1
    ab::net load net [ab::net route net $hub 150.0 $met1] u2:A sky130_fd_sc_hd__nand2_1
    ab::net load net [ab::net route net $hub 400.0 $met2] u3:A sky130_fd_sc_hd__inv_1
    return $net
}

# an li1 spine of eight 12 um steps, each with a 4 um tooth to a receiver
proc fixtures::Comb {kit} {
    set li1 [ab::net wire $kit li1]
    set net [ab::net create comb u0:Y sky130_fd_sc_hd__nand3_1]
    set receivers {
        u1:A sky130_fd_sc_hd__nand3_1
        u2:B sky130_fd_sc_hd__nand3_1
        u3:A sky130_fd_sc_hd__xnor2_1
        u4:A sky130_fd_sc_hd__clkbuf_8
        u5:A sky130_fd_sc_hd__inv_1
        u6:A sky130_fd_sc_hd__buf_1
        u7:B sky130_fd_sc_hd__nand2_1
        u8:C sky130_fd_sc_hd__nand3_1
    }
    set spine [ab::net start net]
    foreach {pin cell} $receivers {
        set spine [ab::net route net $spine 12.0 $li1]
        ab::net load net [ab::net route net $spine 4.0 $li1] $pin $cell
    }
    return $net
}

# every fixture tree, in a fixed order
proc fixtures::nets {kit} {
    return [list [Ladder $kit] [Lumped $kit] [Star $kit] [Comb $kit]]
}

# the first lines of every file written
proc fixtures::comments {} {
    variable command
    return [list "written by $command" "wire values from the kit's nom technology LEF; edit the generator, not this file"]
}

# ==============================================================================
# Files
# ==============================================================================

# the SPEF and Verilog of one tree: file name -> text
proc fixtures::files {kit net} {
    set name [dict get $net name]
    set header [join [lmap line [comments] {string cat "// " $line}] \n]
    return [dict create \
        $name.spef [ab::spef write $name [list $net] {} [comments]] \
        $name.v    "$header\n[ab::net verilog $kit $net]"]
}

proc fixtures::write {} {
    variable folder
    set kit [ab::kit open -corner tt]
    foreach net [nets $kit] {
        dict for {file text} [files $kit $net] {
            ab::replace [file join $folder $file] $text
            puts "wrote tests/cases/spef/$file"
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    lappend auto_path [file join [file dirname [file dirname [file dirname $fixtures::folder]]] lib]
    package require abceff
    fixtures::write
}
