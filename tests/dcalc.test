# ------------------------------------------------------------------------------
# dcalc.test    OpenSTA's table values against ab::lookup, and their parser
# ------------------------------------------------------------------------------
# d_pred and s_pred are table lookups at the Ceff of ab::ceff. OpenSTA reads
# the same tables at the same input slew and lumped load in a second,
# independent lookup; the two must agree within 0.1% (the own-table check of
# architecture section 11.2) for both edges, so that a swapped edge, a swapped
# index order or a unit off by a factor shows.

package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]


# ==============================================================================
# The parser
# ==============================================================================

set tableText {
A ^ -> Y v
P = 1.000000000 V = 1.799999952 T = 25.000000000
------- input_net_transition = 0.099999994
|       total_output_net_capacitance = 0.012300001
Table value = 0.142071292
Delay = 0.142071292
------- input_net_transition = 0.099999994
|       total_output_net_capacitance = 0.012300001
Table value = 0.140212983
Slew = 0.140212983
A v -> Y ^
P = 1.000000000 V = 1.799999952 T = 25.000000000
------- input_net_transition = 0.099999994
|       total_output_net_capacitance = 0.012300001
Table value = 0.152246594
Delay = 0.152246594
------- input_net_transition = 0.099999994
|       total_output_net_capacitance = 0.012300001
Table value = 0.140664786
Slew = 0.140664786
abceff: done
}

test dcalc-table-1 {the two table values of each arc, in order} -body {
    lmap arc [ab::sta table $tableText] {
        dict values [dict filter $arc key edge slew load delay transition]
    }
} -match near -result {{fall 0.099999994 0.012300001 0.142071292 0.140212983}
                       {rise 0.099999994 0.012300001 0.152246594 0.140664786}}

test dcalc-table-2 {an arc with one table value fails} -body {
    ab::sta table [string map {"Table value = 0.140664786" ""} $tableText]
} -returnCodes error -result {report_dcalc: arc 'A v -> Y ^' gives 1 table values, not a delay and a slew}

test dcalc-table-3 {a garbled table value fails} -body {
    ab::sta table [string map {0.152246594 0.15x246594} $tableText]
} -returnCodes error -result {report_dcalc: arc 'A v -> Y ^' gives '0.15x246594' for its delay}

test dcalc-table-4 {an arc without its load fails} -body {
    ab::sta table [string map {total_output_net_capacitance total_cap} $tableText]
} -returnCodes error -result {report_dcalc: arc 'A ^ -> Y v' gives '' for its load}

# ==============================================================================
# OpenSTA against ab::lookup
# ==============================================================================

set kit [ab::kit open -corner tt]
set folder [Scratch dcalc]
Spit [file join $folder top.v] {module top (a, y);
  input a;
  output y;
  sky130_fd_sc_hd__nand3_1 u1 (.A(a), .B(1'b1), .C(1'b1), .Y(y));
endmodule
}

# the arcs of A to Y as OpenSTA reads them from LIBS at SLEW (ns), LOAD (fF)
proc Opensta {libs slew load name} {
    global folder
    set output [ab::sta run dcalc.tcl [file join $folder $name] [dict create \
        libs $libs verilog [file join $folder top.v] top top input a slew $slew \
        net y load [expr {$load / 1000.0}] from u1/A to u1/Y]]
    return [ab::sta table $output]
}

# the largest relative difference, in %, of delay and transition of both
# edges between OpenSTA and ab::ceff lookup on DRIVER's tables
proc Worst {driver slew load arcs} {
    set worst 0.0
    foreach arc $arcs {
        set tables [ab::lookup pair $driver Y A negative_unate [dict get $arc edge]]
        foreach key {delay transition} {
            set own [ab::ceff lookup [dict get $tables $key] $slew $load]
            set worst [expr {max($worst, abs([dict get $arc $key] / $own - 1.0) * 100.0)}]
        }
    }
    return $worst
}

set driver [ab::shield driver $ab::root tt nand3_1]
set kitDriver [ab::shield kit $kit nand3_1]
set ownLib [file join $ab::root liberty tt sky130_fd_sc_hd__nand3_1.lib]

test dcalc-own-1 {own tables off the grid on both axes, both edges, within 0.1%} -body {
    set arcs [Opensta [list $ownLib] 0.1 12.3 own-1]
    list [lsort [lmap arc $arcs {dict get $arc edge}]] [expr {[Worst $driver 0.1 12.3 $arcs] < 0.1}]
} -result {{fall rise} 1}

test dcalc-own-2 {own tables in the last interval of both axes, within 0.1%} -body {
    set table [dict get [ab::lookup pair $driver Y A negative_unate rise] delay]
    set slews [dict get $table index_1]
    set loads [dict get $table index_2]
    set slew [expr {([lindex $slews end-1] + 3 * [lindex $slews end]) / 4.0}]
    set load [expr {([lindex $loads end-1] + 3 * [lindex $loads end]) / 4.0}]
    set arcs [Opensta [list $ownLib] $slew $load own-2]
    expr {[Worst $driver $slew $load $arcs] < 0.1}
} -result 1

test dcalc-kit-1 {kit tables off the grid on both axes, both edges, within 0.1%} -body {
    set arcs [Opensta [list [dict get $kit lib]] 0.1 12.3 kit-1]
    expr {[Worst $kitDriver 0.1 12.3 $arcs] < 0.1}
} -result 1

test dcalc-pred-1 {d_pred and s_pred of a solved Ceff against OpenSTA at a set_load of that Ceff} -body {
    # a pi of 3 fF near, 800 ohm, 15 fF far at an input slew of 0.1 ns
    set pi [dict create cnear 3.0 rpi 800.0 cfar 15.0]
    set header [ab::kit header $kit]
    set misses {}
    foreach edge {rise fall} {
        set tables [ab::lookup pair $driver Y A negative_unate $edge]
        set solved [ab::ceff solve $pi $tables 0.1 $edge $header]
        set arcs [Opensta [list $ownLib] 0.1 [dict get $solved ceff] pred-$edge]
        set arc [lsearch -inline -index 5 $arcs $edge]
        foreach key {delay transition} figure {d_pred s_pred} {
            set error [expr {abs([dict get $arc $key] / [dict get $solved $figure] - 1.0) * 100.0}]
            if {$error >= 0.1} {
                lappend misses "$edge $figure $error%"
            }
        }
        # the Ceff lies between the near capacitance and the total
        if {[dict get $solved ceff] <= 3.0 || [dict get $solved ceff] >= 18.0} {
            lappend misses "$edge Ceff [dict get $solved ceff] fF"
        }
    }
    set misses
} -result {}

test dcalc-swap-1 {the other edge's tables miss by far more than 0.1%} -body {
    set arcs [Opensta [list $ownLib] 0.1 12.3 own-1]
    set swapped [lmap arc $arcs {dict set arc edge [expr {[dict get $arc edge] eq "rise" ? "fall" : "rise"}]}]
    expr {[Worst $driver 0.1 12.3 $swapped] > 1.0}
} -result 1

test dcalc-swap-2 {slew and load given in the other order miss by far more than 0.1%} -body {
    set arcs [Opensta [list $ownLib] 0.1 12.3 own-1]
    set worst 0.0
    foreach arc $arcs {
        set tables [ab::lookup pair $driver Y A negative_unate [dict get $arc edge]]
        set value [ab::ceff lookup [dict get $tables delay] 12.3 0.1]
        set worst [expr {max($worst, abs([dict get $arc delay] / $value - 1.0) * 100.0)}]
    }
    expr {$worst > 1.0}
} -result 1

file delete -force $folder
cleanupTests
