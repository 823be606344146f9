# ------------------------------------------------------------------------------
# pi.test    moments, pi, Elmore delay and receiver capacitance
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*

source [file join [file dirname [file normalize [info script]]] common.tcl]
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root tests cases spef generate.tcl]

set kit [ab::kit open -corner tt]
array set fixture {}
foreach net [fixtures::nets $kit] {
    set fixture([dict get $net name]) $net
}

# ==============================================================================
# Two-section ladder
# ==============================================================================
# driver -R1- n1 (C1) -R2- n2 (C2) -0- receiver (Cp), with C2' = C2 + Cp and
# T = C1 + C2':
#   y1 = T
#   y2 = -(R1 T^2 + R2 C2'^2)
#   y3 = R1^2 T^3 + 2 R1 R2 T C2'^2 + R2^2 C2'^3
#   C_far = y2^2 / y3, R_pi = -y3^2 / y2^3, C_near = y1 - C_far
#   Elmore = R1 T + R2 C2'

proc LadderClosed {r1 c1 r2 c2 cp} {
    set c2p [expr {$c2 + $cp}]
    set t [expr {$c1 + $c2p}]
    set y1 $t
    set y2 [expr {-($r1 * $t * $t + $r2 * $c2p * $c2p)}]
    set y3 [expr {$r1 * $r1 * $t ** 3 + 2.0 * $r1 * $r2 * $t * $c2p * $c2p + $r2 * $r2 * $c2p ** 3}]
    set cfar [expr {$y2 * $y2 / $y3}]
    set rpi [expr {-$y3 * $y3 / $y2 ** 3}]
    return [list $y1 $y2 $y3 [expr {$y1 - $cfar}] $rpi $cfar [expr {($r1 * $t + $r2 * $c2p) * 1e-6}]]
}

proc Pick {reduction} {
    list {*}[lmap key {y1 y2 y3 cnear rpi cfar} {dict get $reduction $key}] \
        [dict get $reduction elmore u1:A]
}

test pi-ladder-1 {moments, pi and Elmore delay of the ladder against the closed forms} -body {
    Pick [ab::pi reduce $fixture(ladder) {u1:A 2.0}]
} -match near -result [LadderClosed 400.0 8.0 800.0 12.0 2.0]

test pi-ladder-2 {the closed forms by number: y1 22 fF, y2 -350400 fF ohm, Elmore 20 ps} -body {
    set reduction [ab::pi reduce $fixture(ladder) {u1:A 2.0}]
    list [dict get $reduction y1] [dict get $reduction y2] [dict get $reduction y3] \
        [dict get $reduction elmore u1:A]
} -match near -result {22.0 -350400.0 6219520000.0 0.02}

test pi-ladder-3 {a swapped C_near and C_far no longer match the closed forms} -body {
    set reduction [ab::pi reduce $fixture(ladder) {u1:A 2.0}]
    lassign [LadderClosed 400.0 8.0 800.0 12.0 2.0] y1 y2 y3 cnear rpi cfar
    list [expr {[dict get $reduction cnear] < [dict get $reduction cfar]}] \
        [Near $cnear [dict get $reduction cnear]] [Near $cfar [dict get $reduction cfar]]
} -result {1 1 1}

test pi-ladder-4 {pin capacitance is added once: y1 is wire plus receivers} -body {
    set reduction [ab::pi reduce $fixture(ladder) {u1:A 2.0}]
    list [dict get $reduction wire] [dict get $reduction pins] [dict get $reduction y1]
} -match near -result {20.0 2.0 22.0}

# ==============================================================================
# Pure capacitance
# ==============================================================================

test pi-lumped-1 {a net through 0 ohm is a pure capacitance: C_near y1, R_pi and C_far 0} -body {
    set reduction [ab::pi reduce $fixture(lumped) {u1:A 1.0 u2:A 2.0 u3:B 3.0}]
    list {*}[lmap key {y1 y2 y3 cnear rpi cfar} {dict get $reduction $key}] \
        [dict values [dict get $reduction elmore]]
} -match near -result {36.0 0.0 0.0 36.0 0.0 0.0 {0.0 0.0 0.0}}

# ==============================================================================
# Star
# ==============================================================================
# Pi sections give the Elmore delay of a distributed line exactly, so the far
# load u3:A (met2, 400 um, behind a 60 um met1 trunk) is
#   r1 c1 60^2 / 2 + r1 60 (c1 (40 + 150) + c2 400 + Cp1 + Cp2 + Cp3)
#   + r2 c2 400^2 / 2 + r2 400 Cp3
# with r and c per um of met1 (1) and met2 (2) from the technology LEF.

test pi-star-1 {per-um values of met1, met2 and li1 from the LEF figures} -body {
    lmap layer {met1 met2 li1} {
        set wire [ab::net wire $kit $layer]
        list [dict get $wire ohm] [dict get $wire fF]
    }
} -match near -result [list \
    [list [expr {0.125 / 0.14}] [expr {(25.7784e-6 * 0.14 + 2 * 40.567e-6) * 1000}]] \
    [list [expr {0.125 / 0.14}] [expr {(16.9423e-6 * 0.14 + 2 * 37.759e-6) * 1000}]] \
    [list [expr {12.8 / 0.17}] [expr {(36.9866e-6 * 0.17 + 2 * 40.697e-6) * 1000}]]]

test pi-star-2 {Elmore delay of the star's far load by hand} -body {
    set r1 [expr {0.125 / 0.14}]
    set c1 [expr {(25.7784e-6 * 0.14 + 2 * 40.567e-6) * 1000}]
    set r2 [expr {0.125 / 0.14}]
    set c2 [expr {(16.9423e-6 * 0.14 + 2 * 37.759e-6) * 1000}]
    set hand [expr {1e-6 * ($r1 * $c1 * 60.0 ** 2 / 2 + $r1 * 60.0 * ($c1 * 190.0 + $c2 * 400.0 + 1.0 + 2.0 + 3.0)
        + $r2 * $c2 * 400.0 ** 2 / 2 + $r2 * 400.0 * 3.0)}]
    set reduction [ab::pi reduce $fixture(star) {u1:C 1.0 u2:A 2.0 u3:A 3.0}]
    list [Near $hand [dict get $reduction elmore u3:A]] [format %.4f [expr {$hand * 1000}]]
} -result {1 9.6242}

test pi-star-4 {the path resistance is the largest from the driver to a load, not the sum of all} -body {
    # u3:A lies 60 um of met1 and 400 um of met2 from the driver
    set hand [expr {0.125 / 0.14 * (60.0 + 400.0)}]
    set total 0.0
    foreach resistor [dict get $fixture(star) resistors] {
        set total [expr {$total + [lindex $resistor 2]}]
    }
    set reduction [ab::pi reduce $fixture(star) {u1:C 1.0 u2:A 2.0 u3:A 3.0}]
    list [Near $hand [dict get $reduction rpath]] [format %.3f $hand] [expr {$total > $hand}]
} -result {1 410.714 1}

test pi-star-3 {routed wires are cut into sections of at most 10 um} -body {
    set lengths {}
    foreach resistor [dict get $fixture(star) resistors] {
        lassign $resistor from to ohm
        if {$ohm > 0} {
            lappend lengths [format %.3f [expr {$ohm / (0.125 / 0.14)}]]
        }
    }
    lsort -unique $lengths
} -result {10.000}

test pi-comb-1 {an li1 step of 12 um is cut into two of 6 um} -body {
    set li1 [ab::net wire $kit li1]
    lsort -unique [lmap resistor [dict get $fixture(comb) resistors] {
        format %.3f [expr {[lindex $resistor 2] / [dict get $li1 ohm]}]
    }]
} -result {0.000 4.000 6.000}

# ==============================================================================
# Receiver pin capacitance
# ==============================================================================

proc PinAttribute {path cell pin attribute} {
    set text [Slurp $path]
    set start [string first "cell (\"$cell\")" $text]
    set at [string first "pin (\"$pin\")" $text $start]
    regexp -start $at "$attribute\\s*:\\s*(\[0-9.eE+-\]+)" $text -> value
    return [expr {$value * 1000.0}]
}

set ownNand [file join $root liberty tt sky130_fd_sc_hd__nand3_1.lib]

# clkbuf_8 is left out of the committed library at ss, so its pin
# capacitance there comes from the kit. The first figure is 0 while that
# holds.
test pi-loads-1 {own library for a cell it holds, kit for one it lacks, per edge} -body {
    set ss [ab::kit open -corner ss]
    set ownInverter [file join $root liberty tt sky130_fd_sc_hd__inv_1.lib]
    set rise [ab::pi loads $kit $fixture(comb) rise]
    set fall [ab::pi loads $kit $fixture(comb) fall]
    set slowRise [ab::pi loads $ss $fixture(comb) rise]
    set slowFall [ab::pi loads $ss $fixture(comb) fall]
    list \
        [file exists [file join $root liberty ss sky130_fd_sc_hd__clkbuf_8.lib]] \
        [Near [dict get $rise u1:A] [PinAttribute $ownNand sky130_fd_sc_hd__nand3_1 A rise_capacitance]] \
        [Near [dict get $fall u1:A] [PinAttribute $ownNand sky130_fd_sc_hd__nand3_1 A fall_capacitance]] \
        [Near [dict get $rise u5:A] [PinAttribute $ownInverter sky130_fd_sc_hd__inv_1 A rise_capacitance]] \
        [Near [dict get $fall u5:A] [PinAttribute $ownInverter sky130_fd_sc_hd__inv_1 A fall_capacitance]] \
        [Near [dict get $slowRise u4:A] [PinAttribute [dict get $ss lib] sky130_fd_sc_hd__clkbuf_8 A rise_capacitance]] \
        [Near [dict get $slowFall u4:A] [PinAttribute [dict get $ss lib] sky130_fd_sc_hd__clkbuf_8 A fall_capacitance]] \
        [expr {[dict get $slowRise u4:A] != [dict get $slowFall u4:A]}]
} -result {0 1 1 1 1 1 1 1}

test pi-loads-2 {-lib kit takes the kit Liberty for an own cell too} -body {
    set kitLoads [ab::pi loads $kit $fixture(comb) rise -lib kit]
    Near [dict get $kitLoads u1:A] [PinAttribute [dict get $kit lib] sky130_fd_sc_hd__nand3_1 A rise_capacitance]
} -result 1

test pi-loads-3 {an unknown edge is refused} -body {
    ab::pi loads $kit $fixture(comb) up
} -returnCodes error -result {unknown edge up (accepted: rise, fall)}

test pi-loads-4 {a load without a cell type is refused with its net and pin} -body {
    set net $fixture(ladder)
    dict set net pins u1:A cell ""
    ab::pi loads $kit $net rise
} -returnCodes error -match glob -result {net ladder: load u1:A has no *D cell type*}

test pi-loads-5 {a cell the kit does not hold is refused with its name} -body {
    set net $fixture(ladder)
    dict set net pins u1:A cell sky130_fd_sc_hd__nokit_1
    ab::pi loads $kit $net rise
} -returnCodes error -result {the kit Liberty sky130_fd_sc_hd__tt_025C_1v80.lib holds no cell sky130_fd_sc_hd__nokit_1}

# An own library of its own root: pin A has capacitance alone, in fF, and
# pin B nothing at all.
set ownRoots {}
proc OwnRoot {} {
    set scratch [Scratch pi]
    lappend ::ownRoots $scratch
    set folder [file join $scratch liberty tt]
    file mkdir $folder
    Spit [file join $folder sky130_fd_sc_hd__nand3_1.lib] {library ("demo") {
    capacitive_load_unit (1, ff);
    cell ("sky130_fd_sc_hd__nand3_1") {
        pin ("A") { direction : input; capacitance : 3.5; }
        pin ("B") { direction : input; }
    }
}
}
    return [file dirname [file dirname $folder]]
}

test pi-loads-6 {capacitance stands for both edges where rise and fall are missing, in the file's unit} -body {
    set root [OwnRoot]
    list [dict get [ab::pi loads $kit $fixture(ladder) rise -root $root] u1:A] \
         [dict get [ab::pi loads $kit $fixture(ladder) fall -root $root] u1:A]
} -match near -result {3.5 3.5}

test pi-loads-7 {a pin with no capacitance at all is refused} -body {
    set net [string map {u1:A u1:B} $fixture(ladder)]
    ab::pi loads $kit $net rise -root [OwnRoot]
} -returnCodes error -result {sky130_fd_sc_hd__nand3_1 pin B: no capacitance in the Liberty cell}

# ==============================================================================
# Bad trees
# ==============================================================================

test pi-bad-1 {a load without pin capacitance fails} -body {
    ab::pi reduce $fixture(ladder) {}
} -returnCodes error -result {net ladder: no pin capacitance for load u1:A}

test pi-bad-2 {a pin capacitance for a pin not on the net fails} -body {
    ab::pi reduce $fixture(ladder) {u1:A 2.0 u9:A 1.0}
} -returnCodes error -result {net ladder: u9:A is not a load of the net}

test pi-bad-3 {a resistor loop fails} -body {
    set net $fixture(ladder)
    dict lappend net resistors {u0:Y ladder:2 100.0}
    ab::pi reduce $net {u1:A 2.0}
} -returnCodes error -match glob -result {net ladder: resistors form a loop*}

test pi-bad-4 {a node no resistor joins to the driver fails} -body {
    set net $fixture(ladder)
    dict set net caps ladder:9 1.0
    ab::pi reduce $net {u1:A 2.0}
} -returnCodes error -result {net ladder: node ladder:9 is not joined to the driver u0:Y}

foreach folder $ownRoots {
    file delete -force $folder
}
cleanupTests
