# ------------------------------------------------------------------------------
# netlist.test    netlist reader, fanout, histogram and receiver mix
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*

source [file join [file dirname [file normalize [info script]]] common.tcl]
set scratch [Scratch netlist]

# ==============================================================================
# Test files
# ==============================================================================

# Pins of four kit cells, a cell with an internal pin, and a test_cell whose
# pin Q is given the wrong direction, which must not be read.
set liberty {
library ("demo") {
    /* units as the kit gives them */
    time_unit : "1ns";
    cell ("sky130_fd_sc_hd__inv_1") {
        pg_pin ("VPWR") {
            pg_type : "primary_power";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0023;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
            }
        }
    }
    cell ("sky130_fd_sc_hd__buf_1") {
        pin ("A") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
        }
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
        pin ("A", "B") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
        }
    }
    cell ("sky130_fd_sc_hd__dfxtp_1") {
        pin ("CLK") {
            direction : "input";
        }
        pin ("D") {
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
        }
        test_cell () {
            pin ("Q") {
                direction : "input";
            }
        }
    }
    cell ("sky130_fd_sc_hd__dlclkp_1") {
        pin ("CLK") {
            direction : "input";
        }
        pin ("GATE") {
            direction : "input";
        }
        pin ("GCLK") {
            direction : "output";
        }
        pin ("M0") {
            direction : "internal";
        }
    }
}
}

set expectedDirections {
    sky130_fd_sc_hd__inv_1   {A input Y output}
    sky130_fd_sc_hd__buf_1   {A input X output}
    sky130_fd_sc_hd__nand2_1 {A input B input Y output}
    sky130_fd_sc_hd__dfxtp_1 {CLK input D input Q output}
    sky130_fd_sc_hd__dlclkp_1 {CLK input GATE input GCLK output M0 internal}
}

proc Liberty {name text} {
    set path [file join $::scratch $name.lib]
    Spit $path $text
    return $path
}

set directions [ab::netlist directions [list [Liberty demo $liberty]]]

# Five nets: d[0] and d[1] of fanout 1, q[0] of 2 (u2 and the port), q[1]
# of 4 (u3, u4, u5 and the port) and x of 40. The escaped wire \n[1] and
# the bus bit bus[0] are joined to the output ports by the assigns.
proc Five {} {
    set text {/* five nets
   of fanouts 1, 1, 2, 4 and 40 */
module five(d, q);
  input [1:0] d;
  wire [1:0] d;
  output [1:0] q;
  wire [1:0] q;
  wire \n[1] ;
  wire [3:0] bus;
  wire x;
  sky130_fd_sc_hd__inv_1 u1 (
    .A(d[0]),
    .Y(\n[1] )
  );
  sky130_fd_sc_hd__nand2_1 u2 (.A(\n[1] ), .B(d[1]), .Y(bus[0]));
  sky130_fd_sc_hd__buf_1 u3 (.A({ bus[0] }), .X(x));
  sky130_fd_sc_hd__inv_1 u4 (.A(bus[0]), .Y());
  sky130_fd_sc_hd__inv_1 u5 (.A(bus[0]), .Y()); // two open outputs
}
    for {set index 1} {$index <= 40} {incr index} {
        append text "  sky130_fd_sc_hd__inv_1 r$index (.A(x), .Y());\n"
    }
    append text {  assign q[0] = \n[1] ;
  assign q[1] = bus[0];
endmodule
}
    return $text
}

# a netlist text written to a file of the scratch folder
proc Netlist {name text} {
    set path [file join $::scratch $name.v]
    Spit $path $text
    return $path
}

# the message of a refusal, or what happened instead
proc Refused {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no refusal"
    }
    if {[dict get $options -errorcode] ne {ABCEFF USAGE}} {
        return "not a refusal: $message"
    }
    return $message
}

proc ReadText {name text} {
    return [ab::netlist read [Netlist $name $text]]
}

proc Count {name text} {
    return [ab::netlist fanout [ReadText $name $text] $::directions]
}

# net -> fanout of every net
proc Fanouts {fanouts} {
    set pairs {}
    dict for {net record} $fanouts {
        lappend pairs $net [dict get $record fanout]
    }
    return $pairs
}

# A fanout dict of made-up nets, each {NET FANOUT ?SINK?} with the sink
# {cell pin} repeated on every pin of the net.
proc Made {args} {
    set fanouts [dict create]
    foreach entry $args {
        lassign $entry net fanout sink
        if {$sink eq ""} {
            set sink {sky130_fd_sc_hd__inv_1 A}
        }
        dict set fanouts $net [dict create fanout $fanout \
            driver {sky130_fd_sc_hd__buf_1 X} sinks [lrepeat $fanout $sink]]
    }
    return $fanouts
}

# ==============================================================================
# Reader
# ==============================================================================

test netlist-read-1 {ports, wires, instances and assigns of the five-net netlist} -body {
    set netlist [ReadText five [Five]]
    list [dict get $netlist module] [dict get $netlist ports] \
        [dict keys [dict get $netlist wires]] [dict size [dict get $netlist instances]] \
        [dict get $netlist instances u1] [dict get $netlist instances u3 pins] \
        [dict get $netlist instances u4 pins] [dict get $netlist assigns]
} -result [list five \
    {d {direction input width 2 range {1 0} line 4} q {direction output width 2 range {1 0} line 6}} \
    [list {\n[1]} bus x] 45 \
    [list cell sky130_fd_sc_hd__inv_1 line 11 pins [list A {{d[0]}} Y [list {\n[1]}]]] \
    {A {{bus[0]}} X x} {A {{bus[0]}} Y {}} \
    [list [list {q[0]} {\n[1]} 59] [list {q[1]} {bus[0]} 60]]]

test netlist-read-2 {part selects, whole buses, concatenations and replications become bits} -body {
    set netlist [ab::netlist parse {
module m(a, y);
  input [3:0] a;
  output [9:0] y;
  assign y[9:6] = a, { y[5], y[4] } = { a[0], 1'b1 };
  assign y[3:0] = {2{a[1:2]}};
endmodule
} m.v]
    lmap entry [dict get $netlist assigns] {lrange $entry 0 1}
} -result {{{y[9]} {a[3]}} {{y[8]} {a[2]}} {{y[7]} {a[1]}} {{y[6]} {a[0]}} {{y[5]} {a[0]}} {{y[4]} 1'b1} {{y[3]} {a[1]}} {{y[2]} {a[2]}} {{y[1]} {a[1]}} {{y[0]} {a[2]}}}

test netlist-read-3 {sized constants in binary, hex, octal and decimal, with x and filling} -body {
    set netlist [ab::netlist parse {
module m(y);
  output [3:0] y;
  wire [3:0] b, h, o, e, x, f;
  assign b = 4'b1, h = 4'hA, o = 4'o7, e = 4'd5, x = 4'bx1, f = 4'h3F;
endmodule
} m.v]
    set values {}
    foreach entry [dict get $netlist assigns] {
        lassign $entry left right
        dict lappend values [string index $left 0] [string range $right 3 end]
    }
    set values
} -result {b {0 0 0 1} h {1 0 1 0} o {0 1 1 1} e {0 1 0 1} x {x x x 1} f {1 1 1 1}}

test netlist-read-4 {an escaped plain name loses its backslash, an escaped bus keeps a space before its index} -body {
    set netlist [ab::netlist parse {
module m(\a , y);
  input \a ;
  output [1:0] y;
  wire [1:0] \b.c ;
  assign y = \b.c ;
endmodule
} m.v]
    list [dict keys [dict get $netlist ports]] [lmap entry [dict get $netlist assigns] {lindex $entry 1}]
} -result [list {a y} [list {\b.c [1]} {\b.c [0]}]]

test netlist-read-5 {a missing file fails} -body {
    Refused {ab::netlist read [file join $scratch none.v]}
} -match glob -result {*none.v: cannot read the netlist (missing or not readable)}

test netlist-read-6 {a garbled pin line fails with its line number} -body {
    Refused {ReadText garbled [string map {".A(d\[0\])," ".A(d\[0\]) ;"} [Five]]}
} -match glob -result {*garbled.v:12: expected ',' or ')' after pin A of instance u1, found ';'}

test netlist-read-7 {a character outside Verilog fails with its line number} -body {
    Refused {ReadText stray [string map {"wire x;" "wire x; @"} [Five]]}
} -match glob -result {*stray.v:10: expected a cell name or statement, found '@'}

test netlist-read-8 {a net that is not declared fails} -body {
    Refused {ReadText undeclared [string map {".B(d\[1\])" ".B(e)"} [Five]]}
} -match glob -result {*undeclared.v:15: net e is not declared}

test netlist-read-9 {an index past the range fails} -body {
    Refused {ReadText index [string map {".B(d\[1\])" ".B(d\[2\])"} [Five]]}
} -match glob -result {*index.v:15: index 2 of d lies outside its range \[1:0\]}

test netlist-read-10 {connections by position fail} -body {
    Refused {ReadText position [string map {".A(bus\[0\]), .Y()" "bus\[0\], x"} [Five]]}
} -match glob -result {*position.v:17: instance u4: connections by position are not read*}

test netlist-read-11 {attributes fail with the option that leaves them out} -body {
    Refused {ReadText attribute [string map {"  wire x;" "  (* keep *)\n  wire x;"} [Five]]}
} -match glob -result {*attribute.v:10: attributes are not read; write the netlist with write_verilog -noattr}

test netlist-read-12 {a netlist without endmodule fails at its end} -body {
    Refused {ReadText open [string map {endmodule ""} [Five]]}
} -match glob -result {*open.v:62: module five has no endmodule}

test netlist-read-13 {an unsized number and an assign of two widths fail} -body {
    list [Refused {ReadText unsized [string map {"= bus\[0\]" "= 0"} [Five]]}] \
        [Refused {ReadText widths [string map {"= bus\[0\]" "= bus\[1:0\]"} [Five]]}]
} -match glob -result {{*unsized.v:60: an unsized number (0) is not read*} {*widths.v:60: assign of 2 bits to 1 bits*}}

test netlist-read-14 {a register fails as a statement a mapped netlist does not hold} -body {
    Refused {ReadText register [string map {"wire x;" "reg x;"} [Five]]}
} -match glob -result {*register.v:10: statement 'reg' is not read*}

# ==============================================================================
# Pin directions
# ==============================================================================

test netlist-directions-1 {every pin of a small Liberty, the test_cell left out} -body {
    set directions
} -result [dict create {*}$expectedDirections]

test netlist-directions-2 {a missing Liberty fails} -body {
    Refused {ab::netlist directions [list [file join $scratch none.lib]]}
} -match glob -result {*cannot read *none.lib}

test netlist-directions-3 {a pin without a direction fails with cell and pin} -body {
    regsub {direction : "input";(\s*capacitance)} $liberty {\1} changed
    Refused {ab::netlist directions [list [Liberty nodirection $changed]]}
} -match glob -result {*nodirection.lib: pin A of sky130_fd_sc_hd__inv_1 has direction ''*}

test netlist-directions-4 {a cell whose pin differs between two files fails, an equal one merges} -body {
    regsub {(pin \("X"\) \{\s*direction : )"output"} $liberty {\1"input"} changed
    list [dict size [ab::netlist directions [list [Liberty demo $liberty] [Liberty again $liberty]]]] \
        [Refused {ab::netlist directions [list [Liberty demo $liberty] [Liberty other $changed]]}]
} -match glob -result {5 {*other.lib: pin X of sky130_fd_sc_hd__buf_1 is input, and output in a Liberty read before}}

test netlist-directions-5 {a garbled Liberty fails with its file} -body {
    Refused {ab::netlist directions [list [Liberty garbled [string map {"time_unit :" "time_unit"} $liberty]]]}
} -match glob -result {*garbled.lib: expected ':' or '(' after time_unit*}

test netlist-directions-6 {the kit Liberty gives nand3_1 and a scan flip-flop their own pins} -body {
    set kit [ab::kit open -corner tt]
    set kitDirections [ab::netlist directions [list [dict get $kit lib]]]
    list [dict get $kitDirections sky130_fd_sc_hd__nand3_1] \
        [dict get $kitDirections sky130_fd_sc_hd__sdfxtp_1]
} -result {{A input B input C input Y output} {CLK input D input Q output SCD input SCE input}}

# ==============================================================================
# Fanout
# ==============================================================================

test netlist-fanout-1 {five nets of fanouts 1, 1, 2, 4 and 40 counted exactly} -body {
    Fanouts [Count five [Five]]
} -result {{d[0]} 1 {d[1]} 1 {q[0]} 2 {q[1]} 4 x 40}

test netlist-fanout-2 {drivers and sinks, ports included} -body {
    set fanouts [Count five [Five]]
    list [dict get $fanouts {d[1]}] [dict get $fanouts {q[0]}] [dict get $fanouts {q[1]}]
} -result {{fanout 1 driver {port d} sinks {{sky130_fd_sc_hd__nand2_1 B}}} {fanout 2 driver {sky130_fd_sc_hd__inv_1 Y} sinks {{port q} {sky130_fd_sc_hd__nand2_1 A}}} {fanout 4 driver {sky130_fd_sc_hd__nand2_1 Y} sinks {{port q} {sky130_fd_sc_hd__buf_1 A} {sky130_fd_sc_hd__inv_1 A} {sky130_fd_sc_hd__inv_1 A}}}}

test netlist-fanout-3 {a cell that no Liberty holds fails with its name and line} -body {
    Refused {Count unknown [string map {sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__buf_16} [Five]]}
} -match glob -result {*unknown.v:16: cell sky130_fd_sc_hd__buf_16 of instance u3 is in no Liberty read}

test netlist-fanout-4 {a pin the cell does not have fails} -body {
    Refused {Count pin [string map {".X(x)" ".Y(x)"} [Five]]}
} -match glob -result {*pin.v:16: instance u3 connects pin Y, which sky130_fd_sc_hd__buf_1 does not have (pins: A, X)}

test netlist-fanout-5 {two drivers on one net fail} -body {
    Refused {Count drivers [string map {"u4 (.A(bus\[0\]), .Y())" "u4 (.A(bus\[0\]), .Y(x))"} [Five]]}
} -match glob -result {*drivers.v: net x has 2 drivers: u3 X, u4 Y}

test netlist-fanout-6 {sinks without a driver fail} -body {
    Refused {Count undriven [string map {".X(x)" ".X()"} [Five]]}
} -match glob -result {*undriven.v: net x has no driver (a cell output, an input port or a constant) for its 40 sinks}

test netlist-fanout-7 {two bits on one pin fail} -body {
    Refused {Count bits [string map {"{ bus\[0\] }" "{ bus\[0\], d\[0\] }"} [Five]]}
} -match glob -result {*bits.v:16: instance u3 connects 2 bits to pin A, which takes one}

test netlist-fanout-8 {an internal pin fails} -body {
    set text [string map {"  assign q\[0\]" "  sky130_fd_sc_hd__dlclkp_1 g (.CLK(x), .GATE(d\[0\]), .M0(d\[1\]));\n  assign q\[0\]"} [Five]]
    Refused {Count internal $text}
} -match glob -result {*internal.v:59: instance g connects pin M0 of sky130_fd_sc_hd__dlclkp_1, whose direction is internal*}

test netlist-fanout-9 {a constant drives its own net, an unread input port has fanout 0} -body {
    set text [string map {".B(d\[1\])" ".B(1'b0)"} [Five]]
    set fanouts [Count constant $text]
    list [dict get $fanouts 1'b0] [dict get $fanouts {d[1]}]
} -result {{fanout 1 driver {constant 1'b0} sinks {{sky130_fd_sc_hd__nand2_1 B}}} {fanout 0 driver {port d} sinks {}}}

# ==============================================================================
# Histogram
# ==============================================================================

test netlist-histogram-1 {the five nets give every row from 1 to 40, zeros kept} -body {
    set rows [dict get [ab::netlist histogram [Count five [Five]]] rows]
    list [llength $rows] [lindex $rows 0] [lindex $rows 1] [lindex $rows 2] [lindex $rows 3] \
        [lindex $rows 38] [lindex $rows 39] [tcl::mathop::+ {*}[lmap row $rows {lindex $row 1}]]
} -result {40 {1 2} {2 1} {3 0} {4 1} {39 0} {40 1} 5}

test netlist-histogram-2 {a net of 40 is a row, a net of 41 is listed above} -body {
    set histogram [ab::netlist histogram [Made {n40 40} {n41 41}]]
    list [lindex [dict get $histogram rows] end] [dict get $histogram above]
} -result {{40 1} {{n41 41}}}

test netlist-histogram-3 {nets above are largest first in both orders of the input, against their names} -body {
    list [dict get [ab::netlist histogram [Made {a 45} {b 50}]] above] \
        [dict get [ab::netlist histogram [Made {b 50} {a 45}]] above]
} -result {{{b 50} {a 45}} {{b 50} {a 45}}}

test netlist-histogram-4 {nets without a sink and tied nets are kept apart} -body {
    set fanouts [Made {n1 1}]
    dict set fanouts open {fanout 0 driver {sky130_fd_sc_hd__inv_1 Y} sinks {}}
    dict set fanouts 1'b0 {fanout 2 driver {constant 1'b0} sinks {{sky130_fd_sc_hd__inv_1 A} {sky130_fd_sc_hd__inv_1 A}}}
    set histogram [ab::netlist histogram $fanouts]
    list [lrange [dict get $histogram rows] 0 1] [dict get $histogram below] [dict get $histogram tied]
} -result {{{1 1} {2 0}} {{open 0}} {{1'b0 2}}}

test netlist-histogram-5 {other limits, and a bad limit fails} -body {
    list [dict get [ab::netlist histogram [Made {a 2} {b 3} {c 5}] 2 4] rows] \
        [Refused {ab::netlist histogram [Made {a 2}] 3 2}]
} -result {{{2 1} {3 1} {4 0}} {ab::netlist histogram: MOST must be a whole number of at least 3, not '2'}}

# ==============================================================================
# Receivers
# ==============================================================================

set mix {
    {a   2  {sky130_fd_sc_hd__nand2_1 A}}
    {b   3  {sky130_fd_sc_hd__inv_1 A}}
    {c   1  {sky130_fd_sc_hd__nand2_1 B}}
    {clk 41 {sky130_fd_sc_hd__dfxtp_1 CLK}}
}

test netlist-receivers-1 {largest count first, shares of the nets of fanout 1 to 40} -body {
    ab::netlist receivers [Made {*}$mix]
} -match near -result {{sky130_fd_sc_hd__inv_1 A 3 0.5} {sky130_fd_sc_hd__nand2_1 A 2 0.3333333333333333} {sky130_fd_sc_hd__nand2_1 B 1 0.16666666666666666}}

test netlist-receivers-2 {the same rows from the nets in the other order} -body {
    ab::netlist receivers [Made {*}[lreverse $mix]]
} -result [ab::netlist receivers [Made {*}$mix]]

test netlist-receivers-3 {the shares sum to 1 on the five nets, and ties go by cell and pin} -body {
    set rows [ab::netlist receivers [Count five [Five]]]
    list [lmap row $rows {lrange $row 0 2}] [tcl::mathop::+ {*}[lmap row $rows {lindex $row 3}]]
} -match near -result {{{sky130_fd_sc_hd__inv_1 A 43} {port q 2} {sky130_fd_sc_hd__buf_1 A 1} {sky130_fd_sc_hd__nand2_1 A 1} {sky130_fd_sc_hd__nand2_1 B 1}} 1.0}

test netlist-receivers-4 {no sink within the limits fails} -body {
    Refused {ab::netlist receivers [Made {clk 41}]}
} -result {no sink on any net of fanout 1 to 40}

test netlist-receivers-5 {the limits of the case-net generator are the defaults} -body {
    list [ab::netlist limits] [llength [ab::netlist receivers [Made {*}$mix] 1 41]]
} -result {{1 40} 4}

# ==============================================================================
# CSV
# ==============================================================================

test netlist-csv-1 {fanout.csv names its command and netlist, the nets above in comments} -body {
    set files [ab::netlist csv [Made {*}$mix] "bin/abceff nets mac" tests/cases/mac/kit.v]
    lrange [split [dict get $files fanout.csv] \n] 0 7
} -result {{# Written by bin/abceff nets mac} {# Netlist tests/cases/mac/kit.v} {# Above 40: clk 41} {# Not drawn: 0 nets below fanout 1, 0 nets tied to a constant} fanout,nets 1,1 2,1 3,1}

test netlist-csv-2 {fanout.csv holds 40 rows, receivers.csv its header and rows} -body {
    set files [ab::netlist csv [Made {*}$mix] "bin/abceff nets mac" tests/cases/mac/kit.v]
    set fanoutLines [split [string trimright [dict get $files fanout.csv] \n] \n]
    list [llength $fanoutLines] [lindex $fanoutLines end] \
        [split [string trimright [dict get $files receivers.csv] \n] \n]
} -result {45 40,0 {{# Written by bin/abceff nets mac} {# Netlist tests/cases/mac/kit.v} {# Sinks of the nets of fanout 1 to 40: 6} cell,pin,count,share sky130_fd_sc_hd__inv_1,A,3,0.500000 sky130_fd_sc_hd__nand2_1,A,2,0.333333 sky130_fd_sc_hd__nand2_1,B,1,0.166667}}

file delete -force $scratch
cleanupTests
