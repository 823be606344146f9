# ------------------------------------------------------------------------------
# spef.test    SPEF reader, writer and tree check
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*

source [file join [file dirname [file normalize [info script]]] common.tcl]
set scratch [Scratch spef]

# ==============================================================================
# Test files
# ==============================================================================
# The header takes lines 1 to 14 and line 15 is blank, so the first line of
# a body is line 16 of the file.

proc Header {{time "1 NS"} {capacitance "1 FF"} {resistance "1 OHM"}} {
    return [join [list \
        {*SPEF "IEEE 1481-1998"} \
        {*DESIGN "demo"} \
        {*DATE ""} \
        {*VENDOR "spef.test"} \
        {*PROGRAM "spef.test"} \
        {*VERSION "1"} \
        {*DESIGN_FLOW "PIN_CAP NONE"} \
        {*DIVIDER /} \
        {*DELIMITER :} \
        {*BUS_DELIMITER [ ]} \
        "*T_UNIT $time" \
        "*C_UNIT $capacitance" \
        "*R_UNIT $resistance" \
        {*L_UNIT 1 HENRY}] \n]
}

proc Spef {body args} {
    return "[Header {*}$args]\n\n[string trim $body \n]\n"
}

# a two-section ladder from u0:Y to u1:A, lines 16 to 26
set ladder {
*D_NET n1 12
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand3_1
*I u1:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 n1:1 5
2 u1:A 7
*RES
1 u0:Y n1:1 100
2 n1:1 u1:A 200
*END
}

# the ladder with its lines changed by string map
proc Ladder {args} {
    return [Spef [string map $args $::ladder]]
}

proc Read {text} {
    return [ab::spef parse $text demo.spef]
}

# the message of a refusal of the text written to demo.spef
proc Refused {text} {
    set path [file join $::scratch demo.spef]
    Spit $path $text
    if {![catch {ab::spef read $path} message options]} {
        return "read without refusal"
    }
    if {[dict get $options -errorcode] ne {ABCEFF USAGE}} {
        return "not a refusal: $message"
    }
    return $message
}

# a nested list in the spacing Tcl gives it, for exact matching
proc Tidy {value} {
    if {[llength $value] == 1 && [lindex $value 0] eq $value} {
        return $value
    }
    return [lmap item $value {Tidy $item}]
}

set ladderNet [Tidy {name n1 driver u0:Y
    pins {u0:Y {type I direction O cell sky130_fd_sc_hd__nand3_1}
          u1:A {type I direction I cell sky130_fd_sc_hd__inv_1}}
    caps {n1:1 5.0 u1:A 7.0}
    resistors {{u0:Y n1:1 100.0} {n1:1 u1:A 200.0}}}]

# ==============================================================================
# Reader
# ==============================================================================

test spef-read-1 {a two-section ladder reads to the exact dict} -body {
    Read [Spef $ladder]
} -result [list design demo nets [list $ladderNet] reduced {}]

test spef-read-2 {comments of both kinds are skipped and keep line numbers} -body {
    set text [Ladder "*CONN" "*CONN // pins\n/* two\n   lines */" "*END" "*END /* last */"]
    list [Read $text] [Refused [string map {"2 n1:1 u1:A 200" "2 n1:1 u1:A x"} $text]]
} -match glob -result [list [list design demo nets [list $ladderNet] reduced {}] {*demo.spef:27: *'x' is not a number}]

test spef-read-3 {a driver alone with ground capacitance and no *RES is read} -body {
    dict get [Read [Spef {
*D_NET n2 4.5
*CONN
*I u3:Y O *D sky130_fd_sc_hd__inv_1
*CAP
1 u3:Y 3
2 u3:Y 1.5
*END
    }]] nets
} -result {{name n2 driver u3:Y pins {u3:Y {type I direction O cell sky130_fd_sc_hd__inv_1}} caps {u3:Y 4.5} resistors {}}}

test spef-read-4 {header in another order, sections and pin attributes are accepted} -body {
    set text [join [lreverse [split [Header] \n]] \n]
    append text {
*POWER_NETS VPWR
*GROUND_NETS VGND
*PORTS
a I *C 0 1.5 *L 0.2
y O *S 0.1 0.2 *D sky130_fd_sc_hd__buf_1

*D_NET a 3
*CONN
*P a I *L 0.1
*I u0:A I *C 10 -2.5 *D sky130_fd_sc_hd__nand3_1 *S 0.01 0.02
*N a:1 *C 5 -2.5
*CAP
1 a:1 3
*RES
1 a a:1 10
2 a:1 u0:A 20
*END
}
    dict get [Read $text] nets
} -result {{name a driver a pins {a {type P direction I cell {}} u0:A {type I direction I cell sky130_fd_sc_hd__nand3_1}} caps {a:1 3.0} resistors {{a a:1 10.0} {a:1 u0:A 20.0}}}}

test spef-read-5 {an output port is a load} -body {
    dict get [lindex [dict get [Read [Spef {
*D_NET y1 2
*CONN
*I u1:Y O
*P y1 O
*CAP
1 y1 2
*RES
1 u1:Y y1 10
*END
    }]] nets] 0] pins
} -result {u1:Y {type I direction O cell {}} y1 {type P direction O cell {}}}

test spef-read-6 {a reduced net reads to the exact dict} -body {
    dict get [Read [Spef {
*R_NET n1 24.446
*DRIVER u0:Y
*CELL sky130_fd_sc_hd__nand3_1
*C2_R1_C1 1.083 1477.243 23.363
*LOADS
*RC u1:A 0.03
*RC u2:A 0.031
*END
    }]] reduced
} -result {{name n1 driver u0:Y cell sky130_fd_sc_hd__nand3_1 cnear 1.083 rpi 1477.243 cfar 23.363 loads {u1:A 0.03 u2:A 0.031}}}

test spef-read-7 {escaped names are kept as written} -body {
    set net [lindex [dict get [Read [Ladder u0:Y {u\[0\]:Y} n1 {bus\[3\]}]] nets] 0]
    list [dict get $net name] [dict get $net driver] [dict keys [dict get $net caps]]
} -result {{bus\[3\]} {u\[0\]:Y} {{bus\[3\]:1} u1:A}}

# ==============================================================================
# Units
# ==============================================================================

test spef-units-1 {KOHM, PF and PS read to the same ohm, fF and ns} -body {
    set body [string map {"1 n1:1 5" "1 n1:1 0.005" "2 u1:A 7" "2 u1:A 0.007"
        "n1:1 100" "n1:1 0.1" "u1:A 200" "u1:A 0.2" "n1 12" "n1 0.012"} $ladder]
    append body {
*R_NET n1 0.024446
*DRIVER u0:Y
*CELL sky130_fd_sc_hd__nand3_1
*C2_R1_C1 0.001083 1.477243 0.023363
*LOADS
*RC u1:A 30
*END
}
    Read [Spef $body "1 PS" "1 PF" "1 KOHM"]
} -match near -result [list design demo nets [list $ladderNet] reduced {{name n1
    driver u0:Y cell sky130_fd_sc_hd__nand3_1 cnear 1.083 rpi 1477.243 cfar 23.363 loads {u1:A 0.03}}}]

test spef-units-2 {a multiplier scales every value of its unit} -body {
    set net [lindex [dict get [Read [Spef $ladder "1 NS" "0.5 FF" "2 OHM"]] nets] 0]
    list [dict get $net caps] [dict get $net resistors]
} -match near -result {{n1:1 2.5 u1:A 3.5} {{u0:Y n1:1 200.0} {n1:1 u1:A 400.0}}}

test spef-units-3 {units are case-blind and every L_UNIT of the standard is accepted} -body {
    lmap unit {HENRY MH UH} {
        set text [string map [list "*L_UNIT 1 HENRY" "*L_UNIT 1 $unit"] [Spef $ladder "1 ns" "1 ff" "1 ohm"]]
        llength [dict get [Read $text] nets]
    }
} -result {1 1 1}

# ==============================================================================
# Name map
# ==============================================================================

test spef-map-1 {mapped names are expanded in net name, *CONN, *CAP and *RES} -body {
    set text [Header]
    append text {
*NAME_MAP
*1 n1
*2 u0
*3 u1
*4 sky130_fd_sc_hd__inv_1

*D_NET *1 12
*CONN
*I *2:Y O *D sky130_fd_sc_hd__nand3_1
*I *3:A I *D *4
*CAP
1 *1:1 5
2 *3:A 7
*RES
1 *2:Y *1:1 100
2 *1:1 *3:A 200
*END
}
    Read $text
} -result [list design demo nets [list $ladderNet] reduced {}]

test spef-map-2 {an index that is not mapped is refused} -body {
    Refused "[Header]\n*NAME_MAP\n*1 n1[string map {u0:Y *2:Y} $ladder]"
} -match glob -result {*demo.spef:19: name map index \*2 is not defined}

# ==============================================================================
# Writer
# ==============================================================================

# The star and the reduced net hold values of more than 9 digits, which
# the first write rounds.
set star {name n1 driver u0:Y
    pins {u0:Y {type I direction O cell sky130_fd_sc_hd__nand3_1}
          u1:A {type I direction I cell sky130_fd_sc_hd__nand3_1}
          u2:A {type I direction I cell sky130_fd_sc_hd__inv_1}
          u3:A {type I direction I cell sky130_fd_sc_hd__inv_1}}
    caps {n1:1 10.0 n1:2 2.5 u1:A 0.25 n1:3 1e-5 u3:A 0.1}
    resistors {{u0:Y n1:1 1000} {n1:1 n1:2 12.5} {n1:2 u1:A 0.5}
               {n1:2 u2:A 0} {n1:1 n1:3 3.3333333333} {n1:3 u3:A 1}}}
set input {name a driver a
    pins {a    {type P direction I cell {}}
          u0:A {type I direction I cell sky130_fd_sc_hd__nand3_1}
          u0:B {type I direction I cell sky130_fd_sc_hd__nand3_1}
          u0:C {type I direction I cell sky130_fd_sc_hd__nand3_1}}
    caps {a:1 2.0}
    resistors {{a a:1 10} {a:1 u0:A 20} {a:1 u0:B 20} {a:1 u0:C 20}}}
set output {name y1 driver u1:Y
    pins {u1:Y {type I direction O cell sky130_fd_sc_hd__nand3_1} y1 {type P direction O cell {}}}
    caps {y1 2.0} resistors {{u1:Y y1 10}}}
set lone {name n2 driver u3:Y
    pins {u3:Y {type I direction O cell sky130_fd_sc_hd__inv_1}} caps {u3:Y 1.5} resistors {}}
set pi {name y2 driver u2:Y cell sky130_fd_sc_hd__inv_1
    cnear 1.083 rpi 1477.243 cfar 23.363 loads {y2 0.02999999999}}

test spef-write-1 {comments come first, then the header} -body {
    lrange [split [ab::spef write demo {} {} {{written by spef.test} {second line}}] \n] 0 16
} -result [list {// written by spef.test} {// second line} \
    {*SPEF "IEEE 1481-1998"} {*DESIGN "demo"} {*DATE ""} {*VENDOR "abceff"} \
    {*PROGRAM "abceff"} {*VERSION "0.1"} {*DESIGN_FLOW "PIN_CAP NONE"} \
    {*DIVIDER /} {*DELIMITER :} {*BUS_DELIMITER [ ]} {*T_UNIT 1 NS} \
    {*C_UNIT 1 FF} {*R_UNIT 1 OHM} {*L_UNIT 1 HENRY} {}]

test spef-write-2 {write, read and write again gives the same bytes} -body {
    set first [ab::spef write demo [list $star $input $output $lone] [list $pi] {{first}}]
    set file [Read $first]
    set second [ab::spef write [dict get $file design] [dict get $file nets] [dict get $file reduced] {{first}}]
    list [expr {$first eq $second}] [llength [dict get $file nets]] [llength [dict get $file reduced]]
} -result {1 4 1}

test spef-write-3 {a star of three loads and a reduced net as written} -body {
    lrange [split [ab::spef write demo [list $star] [list $pi]] \n] 14 end
} -result [list {} {*D_NET n1 12.85001} *CONN \
    {*I u0:Y O *D sky130_fd_sc_hd__nand3_1} {*I u1:A I *D sky130_fd_sc_hd__nand3_1} \
    {*I u2:A I *D sky130_fd_sc_hd__inv_1} {*I u3:A I *D sky130_fd_sc_hd__inv_1} *CAP \
    {1 n1:1 10} {2 n1:2 2.5} {3 u1:A 0.25} {4 n1:3 1e-05} {5 u3:A 0.1} *RES \
    {1 u0:Y n1:1 1000} {2 n1:1 n1:2 12.5} {3 n1:2 u1:A 0.5} {4 n1:2 u2:A 0} \
    {5 n1:1 n1:3 3.33333333} {6 n1:3 u3:A 1} *END {} \
    {*R_NET y2 24.446} {*DRIVER u2:Y} {*CELL sky130_fd_sc_hd__inv_1} \
    {*C2_R1_C1 1.083 1477.243 23.363} *LOADS {*RC y2 0.03} *END {}]

test spef-write-4 {ports and a net without resistors as written} -body {
    lrange [split [ab::spef write demo [list $input $output $lone]] \n] 15 end
} -result [list {*D_NET a 2} *CONN {*P a I} {*I u0:A I *D sky130_fd_sc_hd__nand3_1} \
    {*I u0:B I *D sky130_fd_sc_hd__nand3_1} {*I u0:C I *D sky130_fd_sc_hd__nand3_1} \
    *CAP {1 a:1 2} *RES {1 a a:1 10} {2 a:1 u0:A 20} {3 a:1 u0:B 20} {4 a:1 u0:C 20} *END {} \
    {*D_NET y1 2} *CONN {*I u1:Y O *D sky130_fd_sc_hd__nand3_1} {*P y1 O} \
    *CAP {1 y1 2} *RES {1 u1:Y y1 10} *END {} \
    {*D_NET n2 1.5} *CONN {*I u3:Y O *D sky130_fd_sc_hd__inv_1} *CAP {1 u3:Y 1.5} *END {}]

test spef-write-5 {a bad tree is a plain error naming the net} -body {
    set looped [dict replace $star resistors [linsert [dict get $star resistors] end {u1:A u2:A 5}]]
    list [catch {ab::spef write demo [list $looped]} message options] $message \
        [dict get $options -errorcode]
} -result {1 {SPEF of demo: net n1: resistor 7 between u1:A and u2:A closes a loop} NONE}

test spef-write-6 {a negative value of a reduced net is a plain error} -body {
    ab::spef write demo {} [list [dict replace $pi cfar -1]]
} -returnCodes error -result {SPEF of demo: reduced net y2: cfar is negative (-1)}

test spef-write-7 {a negative resistance given to the writer} -body {
    ab::spef write demo [list [dict replace $star resistors {{u0:Y n1:1 -1} {n1:1 u1:A 1}}]]
} -returnCodes error -result {SPEF of demo: net n1: resistance of resistor 1 is negative (-1)}

test spef-check-1 {a sound net passes, a broken one names origin and net} -body {
    list [ab::spef check $star] [catch {ab::spef check [dict replace $star driver u1:A] ours.spef} message] $message
} -result {{} 1 {ours.spef: net n1: driver 'u1:A' is not the driver u0:Y of its pins}}

# OpenSTA must take the written form with no warning, annotate every driver
# but the unused input b, and count the ground capacitance of the star.
test spef-sta-1 {OpenSTA reads the written file with no warning} -body {
    set folder [file join $scratch sta]
    file mkdir $folder
    Spit [file join $folder top.v] [join {
        "module top (a, b, y1, y2);"
        "  input a, b;"
        "  output y1, y2;"
        "  wire n1, n2;"
        "  sky130_fd_sc_hd__nand3_1 u0 (.A(a), .B(a), .C(a), .Y(n1));"
        "  sky130_fd_sc_hd__nand3_1 u1 (.A(n1), .B(b), .C(b), .Y(y1));"
        "  sky130_fd_sc_hd__inv_1 u2 (.A(n1), .Y(y2));"
        "  sky130_fd_sc_hd__inv_1 u3 (.A(n1), .Y(n2));"
        "endmodule"} \n]\n
    Spit [file join $folder top.spef] [ab::spef write top [list $star $input $output $lone] [list $pi]]
    Spit [file join $folder run.tcl] [join [list \
        "read_liberty $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib" \
        "read_verilog top.v" "link_design top" "read_spef top.spef" \
        "report_parasitic_annotation -report_unannotated" "report_net -digits 6 n1"] \n]\n
    set log [exec env -C $folder sta -no_init -exit run.tcl 2>@1]
    list [regexp -all -nocase {warning|error} $log] \
        [regexp -inline {Found [0-9]+ unannotated drivers.\s+\S+\s+Found 0 partially} $log] \
        [regexp -inline {Wire capacitance: [0-9.]+} $log]
} -result {0 {{Found 1 unannotated drivers.
 b
Found 0 partially}} {{Wire capacitance: 0.012850}}}

# ==============================================================================
# Refusals
# ==============================================================================

test spef-refuse-1 {an unknown keyword} -body {
    Refused [Ladder *CAP "*CAPS"]
} -match glob -result {*demo.spef:20: unknown keyword \*CAPS}

test spef-refuse-2 {a wrong count of fields} -body {
    Refused [Ladder "1 u0:Y n1:1 100" "1 u0:Y n1:1 100 5"]
} -match glob -result {*demo.spef:24: expected 4 fields, found 5*}

test spef-refuse-3 {a value that is not a number} -body {
    Refused [Ladder "2 u1:A 7" "2 u1:A 7fF"]
} -match glob -result {*demo.spef:22: capacitance '7fF' is not a number}

test spef-refuse-4 {a line outside any section} -body {
    Refused [Spef "1 n1:1 5\n$ladder"]
} -match glob -result {*demo.spef:16: line outside any section*}

test spef-refuse-5 {a line in the wrong section of a net} -body {
    Refused [Ladder *CAP "1 n1:1 5\n*CAP"]
} -match glob -result {*demo.spef:20: line outside any section where it belongs in net n1*}

test spef-refuse-6 {a net without *END before the next net} -body {
    Refused [Ladder *END "*D_NET n2 0"]
} -match glob -result {*demo.spef:26: net n1 (line 16) has no \*END before \*D_NET}

test spef-refuse-7 {a net without *END at the end of the file} -body {
    Refused [Ladder *END ""]
} -match glob -result {*demo.spef:25: net n1 (line 16) has no \*END}

test spef-refuse-8 {a section in the wrong place within a net} -body {
    Refused [Ladder *RES "*RES\n*CAP"]
} -match glob -result {*demo.spef:24: section \*CAP is in the wrong place in net n1, after \*RES}

test spef-refuse-9 {a section in the wrong place before the nets} -body {
    Refused "[Header]\n*PORTS\na I\n*NAME_MAP\n*1 n1\n$ladder"
} -match glob -result {*demo.spef:17: section \*NAME_MAP is in the wrong place, after \*PORTS}

test spef-refuse-10 {a unit after the first net} -body {
    Refused "[Spef $ladder]*C_UNIT 1 PF\n"
} -match glob -result {*demo.spef:27: header keyword \*C_UNIT is in the wrong place, after the first net}

test spef-refuse-11 {a unit missing before the first net} -body {
    Refused [string map {"*C_UNIT 1 FF\n" ""} [Spef $ladder]]
} -match glob -result {*demo.spef:15: the header has no \*C_UNIT*}

test spef-refuse-12 {an unknown unit names the accepted ones} -body {
    Refused [Spef $ladder "1 US"]
} -match glob -result {*demo.spef:11: unit US of \*T_UNIT is not known (accepted: NS, PS)}

test spef-refuse-13 {a coupling capacitor} -body {
    Refused [Ladder "1 n1:1 5" "1 n1:1 n2:1 5"]
} -match glob -result {*demo.spef:21: coupling capacitor between n1:1 and n2:1; coupling capacitance is not read, only ground capacitance}

test spef-refuse-14 {a min:typ:max triple} -body {
    Refused [Ladder "u1:A 200" "u1:A 190:200:210"]
} -match glob -result {*demo.spef:25: resistance 190:200:210 is a min:typ:max triple; only single values are read}

test spef-refuse-15 {an *INDUC section} -body {
    Refused [Ladder *END "*INDUC\n1 n1:1 u1:A 1e-9\n*END"]
} -match glob -result {*demo.spef:26: inductance (\*INDUC) is not read}

test spef-refuse-16 {a resistor loop names the resistor that closes it} -body {
    Refused [Ladder *END "3 u1:A u0:Y 50\n*END"]
} -match glob -result {*demo.spef:26: net n1: resistor 3 between u1:A and u0:Y closes a loop}

test spef-refuse-17 {a parallel resistor is a loop} -body {
    Refused [Ladder *END "3 n1:1 u0:Y 100\n*END"]
} -match glob -result {*demo.spef:26: net n1: resistor 3 between n1:1 and u0:Y closes a loop}

test spef-refuse-18 {an internal node joined by no resistor, where it first appears} -body {
    Refused [Ladder "2 u1:A 7" "2 u1:A 7\n3 n1:9 1"]
} -match glob -result {*demo.spef:23: net n1: node n1:9 is not joined to the driver u0:Y*}

test spef-refuse-19 {a load joined by no resistor, at its *CONN line} -body {
    Refused [Ladder "*I u1:A I" "*I u2:A I\n*I u1:A I"]
} -match glob -result {*demo.spef:19: net n1: node u2:A is not joined to the driver u0:Y*}

test spef-refuse-20 {a driver and a load with no *RES} -body {
    Refused [Spef {
*D_NET n1 12
*CONN
*I u0:Y O
*I u1:A I
*CAP
1 u0:Y 12
*END
    }]
} -match glob -result {*demo.spef:19: net n1: node u1:A is not joined to the driver u0:Y*}

test spef-refuse-21 {a net with no driver, at its *D_NET line} -body {
    Refused [Ladder "u0:Y O" "u0:Y I"]
} -match glob -result {*demo.spef:16: net n1 has no driver*}

test spef-refuse-22 {a net with two drivers, at the second} -body {
    Refused [Ladder "*I u1:A I" "*P n1 I\n*I u1:A I"]
} -match glob -result {*demo.spef:19: net n1: second driver n1 (the first is u0:Y)}

test spef-refuse-23 {a bidirectional pin} -body {
    Refused [Ladder "u1:A I" "u1:A B"]
} -match glob -result {*demo.spef:19: net n1: pin u1:A is bidirectional (B)*}

test spef-refuse-24 {a pin that is not in the *CONN} -body {
    Refused [Ladder "1 u0:Y n1:1 100" "1 u9:Y n1:1 100"]
} -match glob -result {*demo.spef:24: net n1: pin u9:Y is not in the \*CONN of net n1}

test spef-refuse-25 {a node of another net} -body {
    Refused [Ladder "1 n1:1 5" "1 n2:1 5"]
} -match glob -result {*demo.spef:21: net n1: node n2:1 belongs to net n2, not to net n1}

test spef-refuse-26 {a negative capacitance} -body {
    Refused [Ladder "2 u1:A 7" "2 u1:A -7"]
} -match glob -result {*demo.spef:22: net n1: capacitance is negative (-7)}

test spef-refuse-27 {a negative resistance} -body {
    Refused [Ladder "u1:A 200" "u1:A -200"]
} -match glob -result {*demo.spef:25: net n1: resistance is negative (-200)}

test spef-refuse-28 {a negative unit multiplier} -body {
    Refused [Spef $ladder "1 NS" "-1 FF"]
} -match glob -result {*demo.spef:12: \*C_UNIT multiplier is negative (-1)}

test spef-refuse-29 {a negative total} -body {
    Refused [Ladder "n1 12" "n1 -12"]
} -match glob -result {*demo.spef:16: total capacitance is negative (-12)}

test spef-refuse-30 {a negative Elmore delay} -body {
    Refused [Spef {
*R_NET n1 24.446
*DRIVER u0:Y
*CELL sky130_fd_sc_hd__nand3_1
*C2_R1_C1 1.083 1477.243 23.363
*LOADS
*RC u1:A 0.03
*RC u2:A -0.03
*END
    }]
} -match glob -result {*demo.spef:22: reduced net n1: Elmore delay of u2:A is negative (-0.03)}

test spef-refuse-31 {a pole-residue description} -body {
    Refused [Spef {
*R_NET n1 24.446
*DRIVER u0:Y
*CELL sky130_fd_sc_hd__nand3_1
*C2_R1_C1 1.083 1477.243 23.363
*LOADS
*RC u1:A 0.03 *Q 1 -2.5 *K 1 0.4
*END
    }]
} -match glob -result {*demo.spef:21: a pole-residue description (\*Q) is not read}

test spef-refuse-32 {a reduced net that ends early} -body {
    Refused [Spef "*R_NET n1 24.446\n*DRIVER u0:Y\n*END"]
} -match glob -result {*demo.spef:18: reduced net n1 ends without \*CELL}

test spef-refuse-33 {a pin delimiter other than the colon} -body {
    Refused [string map {"*DELIMITER :" "*DELIMITER |"} [Spef $ladder]]
} -match glob -result {*demo.spef:9: pin delimiter | is not read, only :}

test spef-refuse-34 {a comment that is not closed} -body {
    Refused [Ladder *RES "/* resistors\n*RES"]
} -match glob -result {*demo.spef:23: comment /\* is not closed}

test spef-refuse-36 {a file whose capacitance holds the pins} -body {
    Refused [string map {{"PIN_CAP NONE"} {"PIN_CAP INCLUDED"}} [Spef $ladder]]
} -match glob -result {*demo.spef:7: \*DESIGN_FLOW "PIN_CAP INCLUDED" is not read, only PIN_CAP NONE*}

test spef-refuse-35 {a missing file} -body {
    list [catch {ab::spef read [file join $scratch none.spef]} message options] $message \
        [dict get $options -errorcode]
} -match glob -result {1 {*none.spef: cannot read the file*} {ABCEFF USAGE}}

# ==============================================================================
# Sections and indices
# ==============================================================================

test spef-section-1 {a second *CONN in one net is refused at its line} -body {
    Refused [Ladder "*I u1:A I" "*CONN\n*I u1:A I"]
} -match glob -result {*demo.spef:19: section \*CONN is in the wrong place in net n1, after \*CONN}

test spef-section-2 {a second *CAP in one net is refused at its line} -body {
    Refused [Ladder "2 u1:A 7" "*CAP\n2 u1:A 7"]
} -match glob -result {*demo.spef:22: section \*CAP is in the wrong place in net n1, after \*CAP}

test spef-section-3 {a second *RES in one net is refused at its line} -body {
    Refused [Ladder "2 n1:1 u1:A 200" "*RES\n2 n1:1 u1:A 200"]
} -match glob -result {*demo.spef:25: section \*RES is in the wrong place in net n1, after \*RES}

test spef-index-1 {a *CAP line repeated with its index is refused} -body {
    Refused [Ladder "1 n1:1 5" "1 n1:1 5\n1 n1:1 5"]
} -match glob -result {*demo.spef:22: capacitor index 1 used twice in net n1 (first on line 21)}

test spef-index-2 {a capacitor index used again on another node is refused} -body {
    Refused [Ladder "2 u1:A 7" "1 u1:A 7"]
} -match glob -result {*demo.spef:22: capacitor index 1 used twice in net n1 (first on line 21)}

test spef-index-3 {a resistor index used twice is refused} -body {
    Refused [Ladder "2 n1:1 u1:A 200" "1 n1:1 u1:A 200"]
} -match glob -result {*demo.spef:25: resistor index 1 used twice in net n1 (first on line 24)}

test spef-index-4 {an index with a leading zero is the same index} -body {
    Refused [Ladder "2 n1:1 u1:A 200" "01 n1:1 u1:A 200"]
} -match glob -result {*demo.spef:25: resistor index 01 used twice in net n1 (first on line 24)}

# IEEE 1481 numbers the *CAP and *RES lines of a net apart, and OpenRCX
# starts both at 1, so one index in both sections is read.
test spef-index-5 {one index in *CAP and in *RES of a net is read} -body {
    set net [lindex [dict get [Read [Ladder "1 u0:Y n1:1 100" "2 u0:Y n1:1 100" "2 n1:1 u1:A 200" "1 n1:1 u1:A 200"]] nets] 0]
    list [dict get $net caps] [dict get $net resistors]
} -result {{n1:1 5.0 u1:A 7.0} {{u0:Y n1:1 100.0} {n1:1 u1:A 200.0}}}

test spef-index-6 {one index in two nets is read} -body {
    set second [string map {n1 n2 u0:Y u2:Y u1:A u3:A} $ladder]
    lmap net [dict get [Read [Spef "$ladder\n$second"]] nets] {
        list [dict get $net name] [dict get $net caps] [dict get $net resistors]
    }
} -result {{n1 {n1:1 5.0 u1:A 7.0} {{u0:Y n1:1 100.0} {n1:1 u1:A 200.0}}} {n2 {n2:1 5.0 u3:A 7.0} {{u2:Y n2:1 100.0} {n2:1 u3:A 200.0}}}}

# ==============================================================================
# Limits
# ==============================================================================

test spef-limit-1 {a zero resistance and a zero capacitance are read} -body {
    set net [lindex [dict get [Read [Ladder "1 n1:1 5" "1 n1:1 0" "n1:1 100" "n1:1 0"]] nets] 0]
    list [dict get $net caps] [dict get $net resistors]
} -result {{n1:1 0.0 u1:A 7.0} {{u0:Y n1:1 0.0} {n1:1 u1:A 200.0}}}

test spef-limit-2 {a capacitance of -0.001 is refused} -body {
    Refused [Ladder "1 n1:1 5" "1 n1:1 -0.001"]
} -match glob -result {*demo.spef:21: net n1: capacitance is negative (-0.001)}

test spef-limit-3 {a resistance of -0.001 is refused} -body {
    Refused [Ladder "n1:1 100" "n1:1 -0.001"]
} -match glob -result {*demo.spef:24: net n1: resistance is negative (-0.001)}

test spef-limit-4 {a zero unit multiplier is refused} -body {
    Refused [Spef $ladder "1 NS" "1 FF" "0 OHM"]
} -match glob -result {*demo.spef:13: \*R_UNIT multiplier is zero}

test spef-number-1 {a value with leading zeros is decimal, not octal} -body {
    set text [Slurp [file join [file dirname [file dirname [file normalize [info script]]]] tests cases spef ladder.spef]]
    set text [string map {"1 ladder:1 8\n" "1 ladder:1 010\n" "2 ladder:2 12\n" "2 ladder:2 08\n"} $text]
    dict get [lindex [dict get [ab::spef parse $text zeros.spef] nets] 0] caps
} -result {ladder:1 10.0 ladder:2 8.0}

# ==============================================================================
# A file of another tool
# ==============================================================================
# OpenRCX's form: pF, a name map of hierarchical and escaped names, ports,
# ground capacitance on pins as well as on internal nodes, *BUS_DELIMITER
# as one word and a space at the end of every *RES line.

set rcx [file join [file dirname [file normalize [info script]]] fixtures spef gcd_rcx.spef]

test spef-rcx-1 {four nets of an OpenRCX SPEF with kit cell types are read} -body {
    lmap net [dict get [ab::spef read $rcx] nets] {
        set driver [dict get $net driver]
        list [dict get $net name] $driver [dict get $net pins $driver cell] \
            [llength [dict keys [dict get $net pins]]]
    }
} -result {{_009_ {dpath\.b_reg\.out\[9\]\$_DFFE_PP_:Q} sky130_fd_sc_hd__edfxtp_1 3} {_103_ _189_:Y sky130_fd_sc_hd__nor2b_1 2} {_119_/_119_ _119_/_262_:Y sky130_fd_sc_hd__xnor2_4 4} {net155 place139:X sky130_fd_sc_hd__buf_12 6}}

test spef-rcx-2 {picofarads are read as femtofarads} -body {
    set net [lindex [dict get [ab::spef read $rcx] nets] 1]
    list [dict get $net caps] [dict get $net resistors]
} -match near -result {{_197_:A2 0.572199 _189_:Y 5.23251 _103_:26 5.80471} {{_189_:Y _103_:26 48.9482} {_103_:26 _197_:A2 20.0186}}}

file delete -force $scratch
cleanupTests
