# ------------------------------------------------------------------------------
# lump.test    the lumped replay of a driver into its Ceff
# ------------------------------------------------------------------------------
# d_lump is a figure that signoff does not re-simulate. At a load and slew of
# the written grid, the replay must give the own table's delay and
# transition, which signoff's arcs check re-simulates: a second simulation
# of the same arc, close enough to catch a factor of 2 in the load or a
# swapped edge.

package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]


set kit [ab::kit open -corner tt]
set arcs [ab::arc list [ab::kit cell $kit nand3_1]]
set arc [lindex [lmap candidate $arcs {
    if {[dict get $candidate related_pin] ne "A"} continue
    set candidate
}] 0]
set state [lindex [dict get $arc states] 0]

proc Point {args} {
    global arc state
    return [dict merge [dict create cell nand3_1 arc $arc state $state edge fall slew 0.1 load 5.0] \
        [dict create {*}$args]]
}

proc Refused {script} {
    set code [catch {uplevel 1 $script} message options]
    return [list $code [lindex [dict get $options -errorcode] 0] [expr {[string first \n $message] < 0}] $message]
}

# ==============================================================================
# Refused points
# ==============================================================================

test lump-refuse-1 {no point} -body {
    Refused {ab::lump run $kit {}}
} -result {1 ABCEFF 1 {ab::lump run: no points given (a list of point dicts)}}

test lump-refuse-2 {a point without its load} -body {
    Refused {ab::lump run $kit [list [Point] [dict remove [Point] load]]}
} -result {1 ABCEFF 1 {ab::lump: point 2 has no load (a point holds cell, arc, state, edge, slew and load)}}

test lump-refuse-3 {a zero load} -body {
    Refused {ab::lump run $kit [list [Point load 0]]}
} -result {1 ABCEFF 1 {ab::lump: point 1 load '0' is not a positive capacitance in fF}}

test lump-refuse-4 {a garbled load} -body {
    Refused {ab::lump run $kit [list [Point load 4g.0]]}
} -result {1 ABCEFF 1 {ab::lump: point 1 load '4g.0' is not a positive capacitance in fF}}

test lump-refuse-5 {a state that does not sensitize the arc} -body {
    Refused {ab::lump run $kit [list [Point state {B 0 C 1}]]}
} -match glob -result {1 ABCEFF 1 {ab::lump: point 1 holds *, which is not a sensitizing state of A to Y}}

# ==============================================================================
# A second simulation: the replay at a grid point against the own table
# ==============================================================================

test lump-grid-1 {at a grid slew and load both edges give the own table within 0.5%} -body {
    set driver [ab::shield driver $ab::root tt nand3_1]
    set points {}
    set expected {}
    foreach edge {rise fall} {
        set tables [ab::lookup pair $driver Y A negative_unate $edge]
        set table [dict get $tables delay]
        set slew [lindex [dict get $table index_1] 2]
        set load [lindex [dict get $table index_2] 3]
        lappend points [Point edge $edge slew $slew load $load]
        lappend expected [list [ab::ceff lookup $table $slew $load] \
            [ab::ceff lookup [dict get $tables transition] $slew $load]]
    }
    set build [Scratch lump]
    set figures [ab::lump run $kit $points -jobs 2 -build $build]
    file delete -force $build
    set misses {}
    foreach figure $figures pair $expected edge {rise fall} {
        foreach key {delay transition} value $pair {
            set error [expr {([dict get $figure $key] / $value - 1.0) * 100.0}]
            if {abs($error) > 0.5} {
                lappend misses [format "%s %s %.3f%%" $edge $key $error]
            }
        }
    }
    # the rise and fall delays differ by more than the bound, so a swap shows
    set apart [expr {abs([lindex $expected 0 0] / [lindex $expected 1 0] - 1.0) * 100.0}]
    list $misses [expr {$apart > 1.0}]
} -result {{} 1}

cleanupTests
