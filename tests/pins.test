# ------------------------------------------------------------------------------
# pins.test    receiver pin capacitance, its CSV and net loads
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

set scratch [Scratch pins]
set build [file join $scratch build]

# ==============================================================================
# Helpers
# ==============================================================================

# A 2 fF capacitor on A and an ideal inverting follower on Y take the place
# of the cell, so the charge over a full swing is exactly 2 fF times vdd.
proc capacitorJob {corner} {
    set kit [ab::kit open -corner $corner]
    set grid [dict create index_1 {0.01 0.03 0.1} index_2 {0.0005 0.002}]
    set cell [dict create \
        name    capacitor_2f \
        area    1.0 \
        pg_pins {VGND primary_ground VNB pwell VPB nwell VPWR primary_power} \
        pins    [list {name A direction input} {name Y direction output function "!A"}] \
        ports   {A VGND VNB VPB VPWR Y} \
        grids   [dict create Y [list [dict create related_pin A timing_sense negative_unate \
                    timing_type combinational grid [dict create cell_rise $grid cell_fall $grid]]]] \
        subckt  ".subckt capacitor_2f A VGND VNB VPB VPWR Y\nc1 A VGND 2f\ne1 Y VGND VPWR A 1\n.ends"]
    return [ab::arc::JobFor $kit [ab::kit header $kit] $cell]
}

proc Row {pin edge capacitance {state {B 1}} {cell sky130_fd_sc_hd__nand2_1}} {
    return [dict create corner tt cell $cell pin $pin edge $edge \
        capacitance $capacitance state $state load 0.5 slew 0.0531329]
}

set good "# Written by abceff nets test
corner,cell,pin,edge,capacitance,state,load,slew
tt,sky130_fd_sc_hd__nand2_1,A,fall,2.0563,B=1,0.5,0.0531329
tt,sky130_fd_sc_hd__nand2_1,A,rise,2.05636,B=1,0.5,0.0531329
"

# the good file with line NUMBER (from 1) replaced by TEXT
proc Garbled {number text} {
    global good scratch
    set lines [split $good \n]
    lset lines [expr {$number - 1}] $text
    set path [file join $scratch garbled.csv]
    Spit $path [join $lines \n]
    return $path
}

proc Net {} {
    set net [ab::net create n1 u0:Y sky130_fd_sc_hd__nand3_1]
    set node [ab::net segment net u0:Y 100.0 3.0]
    ab::net load net $node u1:A sky130_fd_sc_hd__nand2_1
    ab::net load net $node u2:B sky130_fd_sc_hd__nand2_1
    return $net
}

# ==============================================================================
# Measurement
# ==============================================================================

test pins-capacitor-1 {a 2 fF capacitor in place of the input gives 2 fF on both edges} -body {
    set job [ab::pins::Run [list [capacitorJob tt]] 2 $build]
    set result {}
    foreach row [ab::pins::Rows [lindex $job 0]] {
        lappend result [dict get $row edge] [expr {abs([dict get $row capacitance] - 2.0) < 0.002}] \
            [ab::states format [dict get $row state]] [dict get $row load] [dict get $row slew]
    }
    set result
} -match near -result {rise 1 - 0.5 0.1 fall 1 - 0.5 0.1}

# second computation against the committed library, whose tables the same
# bench wrote in the full build
test pins-nand2-1 {nand2_1 at tt against rise_capacitance and fall_capacitance of its Liberty} -body {
    set kit [ab::kit open -corner tt]
    set rows [ab::pins measure $kit nand2_1 -jobs 2 -build $build]
    set tree [ab::liberty parse [Slurp [file join $ab::root liberty tt sky130_fd_sc_hd__nand2_1.lib]]]
    set cell [ab::liberty group [ab::liberty group $tree library] cell]
    set result {}
    foreach row $rows {
        set pin [ab::liberty group $cell pin [dict get $row pin]]
        set written [expr {[ab::liberty attr $pin [dict get $row edge]_capacitance] * 1000.0}]
        set within [expr {abs([dict get $row capacitance] / $written - 1.0) < 0.001}]
        lappend result [dict get $row pin] [dict get $row edge] $within \
            [ab::states format [dict get $row state]] [dict get $row cell]
    }
    set result
} -result {A rise 1 B=1 sky130_fd_sc_hd__nand2_1 A fall 1 B=1 sky130_fd_sc_hd__nand2_1\
    B rise 1 A=1 sky130_fd_sc_hd__nand2_1 B fall 1 A=1 sky130_fd_sc_hd__nand2_1}

test pins-measure-1 {an unknown cell is refused} -body {
    ab::pins measure [ab::kit open -corner tt] nand9_9
} -returnCodes error -match glob -result {unknown cell nand9_9 (accepted: *}

test pins-measure-2 {an unknown option is refused} -body {
    ab::pins measure [ab::kit open -corner tt] nand2_1 -job 2
} -returnCodes error -match glob -result {ab::pins measure: unknown option -job*}

# ==============================================================================
# Largest charge
# ==============================================================================

proc Charge {edge state charge} {
    return [dict create point [dict create input_edge $edge state $state] charge $charge]
}

test pins-largest-1 {the state of the larger charge, larger one last} -body {
    set picks [ab::pins::Largest [list [Charge rise {B 0} 1.0e-15] [Charge rise {B 1} 1.2e-15]]]
    dict get $picks rise state
} -result {B 1}

test pins-largest-2 {the state of the larger charge, larger one first} -body {
    set picks [ab::pins::Largest [list [Charge rise {B 1} 1.2e-15] [Charge rise {B 0} 1.0e-15]]]
    dict get $picks rise state
} -result {B 1}

test pins-largest-3 {each input edge keeps its own largest} -body {
    set picks [ab::pins::Largest [list [Charge rise {B 0} 3.0e-15] [Charge fall {B 0} 1.0e-15] \
        [Charge fall {B 1} 2.0e-15] [Charge rise {B 1} 2.5e-15]]]
    list [dict get $picks rise state] [dict get $picks fall state]
} -result {{B 0} {B 1}}

# ==============================================================================
# CSV text
# ==============================================================================

test pins-text-1 {rows sorted by corner, cell, pin and edge, numbers at 6 digits} -body {
    ab::pins text [list [Row B rise 2.021874444 {A 1}] [Row A rise 2.056355556] [Row A fall 2.056296111]] \
        {"Written by abceff nets test"}
} -result {# Written by abceff nets test
corner,cell,pin,edge,capacitance,state,load,slew
tt,sky130_fd_sc_hd__nand2_1,A,fall,2.0563,B=1,0.5,0.0531329
tt,sky130_fd_sc_hd__nand2_1,A,rise,2.05636,B=1,0.5,0.0531329
tt,sky130_fd_sc_hd__nand2_1,B,rise,2.02187,A=1,0.5,0.0531329
}

test pins-text-2 {a pin of no side input is written as -} -body {
    lindex [split [ab::pins text [list [Row A rise 2.0 {} sky130_fd_sc_hd__inv_1]] {}] \n] 1
} -result {tt,sky130_fd_sc_hd__inv_1,A,rise,2,-,0.5,0.0531329}

test pins-read-1 {text and read round trip} -body {
    set path [file join $scratch round.csv]
    set rows [list [Row A rise 2.056355556] [Row B fall 1.98986 {A 1 C 0}]]
    Spit $path [ab::pins text $rows {"Written by abceff nets test" "second line"}]
    set pins [ab::pins read $path]
    list [dict keys $pins] [dict get $pins {tt sky130_fd_sc_hd__nand2_1 B fall}]
} -match near -result {{{tt sky130_fd_sc_hd__nand2_1 A rise} {tt sky130_fd_sc_hd__nand2_1 B fall}}\
    {capacitance 1.98986 state {A 1 C 0} load 0.5 slew 0.0531329}}

test pins-read-2 {the same text twice gives the same bytes} -body {
    set rows [list [Row A rise [expr {2.0 / 3.0}]] [Row A fall 1e-3]]
    string equal [ab::pins text $rows {c}] [ab::pins text [lreverse $rows] {c}]
} -result 1

test pins-read-3 {a capacitance just above zero is read} -body {
    dict get [ab::pins read [Garbled 3 tt,sky130_fd_sc_hd__nand2_1,A,fall,1e-9,B=1,0.5,0.0531329]] \
        {tt sky130_fd_sc_hd__nand2_1 A fall} capacitance
} -match near -result 1e-9

# ==============================================================================
# Garbled files
# ==============================================================================

test pins-refuse-1 {a missing file} -body {
    ab::pins read [file join $scratch none.csv]
} -returnCodes error -match glob -result {cannot read */none.csv}

test pins-refuse-2 {a wrong header} -body {
    ab::pins read [Garbled 2 corner,cell,pin,edge,capacitance,state,load]
} -returnCodes error -match glob -result {*garbled.csv:2: the header must be corner,cell,pin,edge,capacitance,state,load,slew}

test pins-refuse-3 {a wrong field count} -body {
    ab::pins read [Garbled 3 tt,sky130_fd_sc_hd__nand2_1,A,fall,2.0563,B=1,0.5]
} -returnCodes error -match glob -result {*garbled.csv:3: 7 fields, expected 8}

test pins-refuse-4 {a bad number} -body {
    ab::pins read [Garbled 3 tt,sky130_fd_sc_hd__nand2_1,A,fall,2.05x,B=1,0.5,0.0531329]
} -returnCodes error -match glob -result {*garbled.csv:3: capacitance '2.05x' is not a number}

test pins-refuse-5 {a negative capacitance} -body {
    ab::pins read [Garbled 3 tt,sky130_fd_sc_hd__nand2_1,A,fall,-2.0563,B=1,0.5,0.0531329]
} -returnCodes error -match glob -result {*garbled.csv:3: capacitance -2.0563 is not above 0}

test pins-refuse-6 {a zero capacitance, just past the limit} -body {
    ab::pins read [Garbled 3 tt,sky130_fd_sc_hd__nand2_1,A,fall,0,B=1,0.5,0.0531329]
} -returnCodes error -match glob -result {*garbled.csv:3: capacitance 0 is not above 0}

test pins-refuse-7 {a bad state} -body {
    ab::pins read [Garbled 3 tt,sky130_fd_sc_hd__nand2_1,A,fall,2.0563,B=2,0.5,0.0531329]
} -returnCodes error -match glob -result {*garbled.csv:3: state 'B=2' is not PIN=0 or PIN=1 pairs, each pin once}

test pins-refuse-8 {an unknown edge} -body {
    ab::pins read [Garbled 3 tt,sky130_fd_sc_hd__nand2_1,A,up,2.0563,B=1,0.5,0.0531329]
} -returnCodes error -match glob -result {*garbled.csv:3: unknown edge 'up' (accepted: rise, fall)}

test pins-refuse-9 {a duplicated row} -body {
    ab::pins read [Garbled 4 tt,sky130_fd_sc_hd__nand2_1,A,fall,2.0563,B=1,0.5,0.0531329]
} -returnCodes error -match glob -result {*garbled.csv:4: sky130_fd_sc_hd__nand2_1 A fall at tt is given twice (first on line 3)}

test pins-refuse-10 {an unknown corner} -body {
    ab::pins read [Garbled 3 ff,sky130_fd_sc_hd__nand2_1,A,fall,2.0563,B=1,0.5,0.0531329]
} -returnCodes error -match glob -result {*garbled.csv:3: unknown corner 'ff' (accepted: tt, ss)}

test pins-refuse-11 {a negative load} -body {
    ab::pins read [Garbled 3 tt,sky130_fd_sc_hd__nand2_1,A,fall,2.0563,B=1,-0.5,0.0531329]
} -returnCodes error -match glob -result {*garbled.csv:3: load -0.5 is not above 0}

test pins-refuse-12 {a header and no row} -body {
    set path [file join $scratch empty.csv]
    Spit $path "# Written by abceff nets test\ncorner,cell,pin,edge,capacitance,state,load,slew\n"
    ab::pins read $path
} -returnCodes error -match glob -result {*empty.csv: no pin row}

test pins-refuse-13 {an empty file} -body {
    set path [file join $scratch nothing.csv]
    Spit $path ""
    ab::pins read $path
} -returnCodes error -match glob -result {*nothing.csv:1: the header must be *}

# ==============================================================================
# Loads of a net
# ==============================================================================

set pinsCsv [file join $scratch loads.csv]
Spit $pinsCsv [ab::pins text [list [Row A fall 2.0563] [Row B fall 1.98986 {A 1}] [Row A rise 2.05636]] {c}]

test pins-loads-1 {every load of the net from its cell, pin, corner and edge} -body {
    ab::pins loads [ab::pins read $pinsCsv] [Net] tt fall
} -match near -result {u1:A {capacitance 2.0563 state {B 1} load 0.5}\
    u2:B {capacitance 1.98986 state {A 1} load 0.5}}

test pins-loads-2 {a load pin that was not measured is refused, naming the cells that were} -body {
    ab::pins loads [ab::pins read $pinsCsv] [Net] tt rise
} -returnCodes error -result {net n1: load u2:B (sky130_fd_sc_hd__nand2_1 pin B, rise at tt) is not among the measured pins (measured cells at tt: sky130_fd_sc_hd__nand2_1)}

test pins-loads-3 {a load cell that was not measured is refused} -body {
    set net [Net]
    set node [ab::net segment net u0:Y 10.0 1.0]
    ab::net load net $node u3:A sky130_fd_sc_hd__inv_1
    ab::pins loads [ab::pins read $pinsCsv] $net tt fall
} -returnCodes error -match glob -result {net n1: load u3:A (sky130_fd_sc_hd__inv_1 pin A, fall at tt) is not among*}

test pins-loads-4 {an unknown edge is refused} -body {
    ab::pins loads [ab::pins read $pinsCsv] [Net] tt up
} -returnCodes error -result {ab::pins loads: unknown edge 'up' (accepted: rise, fall)}

test pins-loads-5 {a corner with no measured pin is refused naming none} -body {
    ab::pins loads [ab::pins read $pinsCsv] [Net] ss fall
} -returnCodes error -match glob -result {*(measured cells at ss: none)}

test pins-loads-6 {a port load adds nothing, as in ab::pi loads} -body {
    set net [Net]
    dict set net pins out [dict create type P direction O cell ""]
    dict get [ab::pins loads [ab::pins read $pinsCsv] $net tt fall] out
} -result {capacitance 0.0 state {} load 0.0}

file delete -force $scratch
test pins-capacitances-1 {the capacitance of each load, from the result of loads} -body {
    ab::pins capacitances {u1:A {capacitance 2.5 state {B 1} load 0.5} u2:B {capacitance 1.25 state {A 1} load 0.5}}
} -result {u1:A 2.5 u2:B 1.25}

cleanupTests
