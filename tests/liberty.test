# ------------------------------------------------------------------------------
# liberty.test    Liberty reader, lookup and writer tests
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*

source [file join [file dirname [file normalize [info script]]] common.tcl]

# ==============================================================================
# Reader
# ==============================================================================

set text {
/* a small library, written by hand
   { braces and ; inside a comment are ignored } */
library ("demo") {
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    nom_voltage : 1.8; /* trailing comment */
    voltage_map ("VPWR", 1.8);
    voltage_map ("VGND", 0.0);
    operating_conditions ("demo_tt") {
        voltage : 1.8;
        temperature : 25;
    }
    cell ("inv") {
        area : 3.75;
        pin ("A") { direction : input; capacitance : 0.0023; }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (B & !C)";
            timing () {
                related_pin : "A";
                cell_rise ("del_3_3") {
                    index_1 ("0.01, 0.1, \
                              1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.1, 0.2, 0.3", \
                            "0.4, 0.5, 0.6", \
                            "0.7, 0.8, 0.9");
                }
                rise_transition ("one_axis") {
                    index_1 ("0.01, 0.1, 1.0");
                    values ("0.05, 0.15, 0.95");
                }
            }
        }
    }
}
}

set tree    [ab::liberty parse $text]
set library [ab::liberty group $tree library]
set cell    [ab::liberty group $library cell inv]
set output  [ab::liberty group $cell pin Y]
set timing  [ab::liberty group $output timing]

test liberty-parse-1 {one library group at the top} -body {
    list [dict get $tree type] [llength [ab::liberty groups $tree library]] [dict get $library args]
} -result {file 1 demo}

test liberty-parse-2 {simple attributes, quoted or not} -body {
    list [ab::liberty attr $library time_unit] [ab::liberty attr $library nom_voltage] \
        [ab::liberty attr [ab::liberty group $cell pin A] direction]
} -result {1ns 1.8 input}

test liberty-parse-3 {a complex attribute keeps its arguments} -body {
    ab::liberty attr $library capacitive_load_unit
} -result {1 pf}

test liberty-parse-4 {a repeated attribute gives every value in order} -body {
    ab::liberty attrs $library voltage_map
} -result {{VPWR 1.8} {VGND 0.0}}

test liberty-parse-5 {a quoted function keeps its spaces} -body {
    ab::liberty attr $output function
} -result {(!A) | (B & !C)}

test liberty-parse-6 {groups of one type, by name} -body {
    list [llength [ab::liberty groups $cell pin]] \
        [lmap pin [ab::liberty groups $cell pin Y] {dict get $pin args}] \
        [llength [ab::liberty groups $cell pin Z]]
} -result {2 Y 0}

test liberty-parse-7 {a group without arguments} -body {
    list [dict get $timing args] [ab::liberty attr $timing related_pin]
} -result {{} A}

test liberty-parse-8 {a missing attribute takes its default} -body {
    ab::liberty attr $cell dont_use false
} -result false

test liberty-parse-9 {a missing attribute without default fails} -body {
    ab::liberty attr $cell dont_use
} -returnCodes error -result {attribute dont_use missing in cell (inv)}

test liberty-parse-10 {a missing group fails} -body {
    ab::liberty group $cell pin Z
} -returnCodes error -result {no pin group (Z) in cell (inv)}

test liberty-parse-11 {a continued line is one table row} -body {
    ab::liberty table [ab::liberty group $timing cell_rise]
} -match near -result {index_1 {0.01 0.1 1.0} index_2 {0.001 0.01 0.1}\
    values {{0.1 0.2 0.3} {0.4 0.5 0.6} {0.7 0.8 0.9}}}

test liberty-parse-12 {a table on one axis has one row for each index_1 point} -body {
    ab::liberty table [ab::liberty group $timing rise_transition]
} -match near -result {index_1 {0.01 0.1 1.0} index_2 0 values {{0.05} {0.15} {0.95}}}

test liberty-parse-13 {a complex attribute may end at a closing brace} -body {
    ab::liberty attr [ab::liberty group [ab::liberty parse {
        library (x) { technology ("cmos") }
    }] library] technology
} -result cmos

test liberty-parse-14 {an empty text holds no group} -body {
    dict get [ab::liberty parse ""] groups
} -result {}

# ==============================================================================
# Garbled text
# ==============================================================================

test liberty-garble-1 {an unclosed group fails} -body {
    ab::liberty parse "library (x) \{ cell (y) \{ area : 1; \}"
} -returnCodes error -match glob -result {*group library (x) is not closed}

test liberty-garble-2 {a missing ';' before a closing brace fails} -body {
    ab::liberty parse {library (x) { area : 1 }}
} -returnCodes error -match glob -result {*attribute area is not closed by ';'}

test liberty-garble-3 {a stray number where a name belongs fails} -body {
    ab::liberty parse {library (x) { area : 1; 42 }}
} -returnCodes error -match glob -result {*expected a name, found '42'*}

test liberty-garble-4 {a stray name before a value fails} -body {
    ab::liberty parse {library (x) { area 1; }}
} -returnCodes error -match glob -result {*expected ':' or '(' after area, found '1'}

test liberty-garble-5 {an attribute outside any group fails} -body {
    ab::liberty parse {area : 1; library (x) { }}
} -returnCodes error -match glob -result {*statement outside any group: area}

test liberty-garble-6 {an argument list left open fails} -body {
    ab::liberty parse {library (x { }}
} -returnCodes error -match glob -result {*unexpected '\{' in the arguments of library}

test liberty-garble-7 {an attribute running to the end fails} -body {
    ab::liberty parse "library (x) \{ area : 1"
} -returnCodes error -match glob -result {*attribute area runs to the end of the text}

test liberty-garble-8 {a complex attribute followed by a name fails} -body {
    ab::liberty parse {library (x) { technology (cmos) area : 1; }}
} -returnCodes error -match glob -result {*expected '\{' or ';' after technology (...), found 'area'}

test liberty-garble-9 {an unbalanced quote fails} -body {
    ab::liberty parse {library (x) { time_unit : "1ns; area : 1; }}
} -returnCodes error -match glob -result {*quote*}

test liberty-garble-10 {the origin names the text in the message} -body {
    ab::liberty parse {library (x) {} extra} demo.lib
} -returnCodes error -match glob -result {demo.lib: *}

# ==============================================================================
# Tables
# ==============================================================================

proc TableGroup {body} {
    ab::liberty group [ab::liberty parse "t (x) \{ $body \}"] t
}

test liberty-table-1 {rows that do not match index_1 fail} -body {
    ab::liberty table [TableGroup {
        index_1 ("0.1, 0.2, 0.3"); index_2 ("1, 2");
        values ("1, 2", "3, 4");
    }]
} -returnCodes error -match glob -result {*2 rows for 3 index_1 points}

test liberty-table-2 {a row that does not match index_2 fails} -body {
    ab::liberty table [TableGroup {
        index_1 ("0.1, 0.2"); index_2 ("1, 2");
        values ("1, 2", "3, 4, 5");
    }]
} -returnCodes error -match glob -result {*a row of 3 values for 2 index_2 points}

test liberty-table-3 {a value that is not a number fails} -body {
    ab::liberty table [TableGroup {
        index_1 ("0.1, 0.2"); index_2 ("1, 2");
        values ("1, 2", "3, x4");
    }]
} -returnCodes error -match glob -result {*'x4' is not a number}

test liberty-table-4 {an index that is not a number fails} -body {
    ab::liberty table [TableGroup {
        index_1 ("0.1, 0.2q"); index_2 ("1, 2");
        values ("1, 2", "3, 4");
    }]
} -returnCodes error -match glob -result {*'0.2q' is not a number}

test liberty-table-6 {a leading zero is decimal, and inf is no number} -body {
    list [dict get [ab::liberty table [TableGroup {
        index_1 ("0.1, 010"); index_2 ("1, 2");
        values ("1, 2", "3, 08");
    }]] index_1] [catch {ab::liberty table [TableGroup {
        index_1 ("0.1, 0.2"); index_2 ("1, 2");
        values ("1, 2", "3, inf");
    }]} message] $message
} -result {{0.1 10.0} 1 {t (x): 'inf' is not a number}}

test liberty-unit-1 {kohm, pf and ns in SI, and a unit of the wrong base fails} -body {
    list [ab::liberty unit 1kohm ohm test] [ab::liberty farads {1.0 pf} test] \
        [ab::liberty unit 1ns s test] [catch {ab::liberty unit 1kohm s test}] \
        [catch {ab::liberty farads {08 pf} test} value] $value
} -match near -result {1000.0 1e-12 1e-9 1 0 8e-12}

test liberty-unit-2 {time units with a zero or a fraction in the number read in seconds} -body {
    lmap unit {1ns 10ps 100ps 0.1ns} {ab::liberty unit $unit s test}
} -match near -result {1e-9 1e-11 1e-10 1e-10}

test liberty-unit-3 {ohm and farad units with a zero in the number} -body {
    list [ab::liberty unit 10kohm ohm test] [ab::liberty unit 100ff f test] \
        [ab::liberty unit 0.5pf f test]
} -match near -result {10000.0 1e-13 5e-13}

test liberty-table-5 {a table without values fails} -body {
    ab::liberty table [TableGroup {index_1 ("0.1, 0.2"); index_2 ("1, 2");}]
} -returnCodes error -match glob -result {attribute values missing*}

test liberty-table-7 {a table of one point} -body {
    ab::liberty table [TableGroup {index_1 ("0.1"); index_2 ("1"); values ("7");}]
} -match near -result {index_1 0.1 index_2 1 values 7}

# ==============================================================================
# Lookup
# ==============================================================================
# Slews 0.1 0.5 1.5 and loads 0.01 0.03 0.07. The values follow no plane or
# bilinear form, and the four corners 1, 4, 6 and 20 all differ.

set grid {
    index_1 {0.1 0.5 1.5}
    index_2 {0.01 0.03 0.07}
    values  {{1.0  2.0  4.0}
             {3.0  5.0  9.0}
             {6.0 11.0 20.0}}
}

test liberty-lookup-1 {inside, first interval of both axes} -body {
    # u = 0.1/0.4 = 0.25, v = 0.01/0.02 = 0.5
    # 0.75*0.5*1 + 0.75*0.5*2 + 0.25*0.5*3 + 0.25*0.5*5 = 2.125
    ab::liberty lookup $grid 0.2 0.02
} -match near -result 2.125

test liberty-lookup-2 {inside, last interval of both axes} -body {
    # u = 0.5/1.0 = 0.5, v = 0.03/0.04 = 0.75
    # 0.5*0.25*5 + 0.5*0.75*9 + 0.5*0.25*11 + 0.5*0.75*20 = 12.875
    ab::liberty lookup $grid 1.0 0.06
} -match near -result 12.875

test liberty-lookup-3 {inside, first slew interval and last load interval} -body {
    # u = 0.2/0.4 = 0.5, v = 0.01/0.04 = 0.25
    # 0.5*0.75*2 + 0.5*0.25*4 + 0.5*0.75*5 + 0.5*0.25*9 = 4.25
    ab::liberty lookup $grid 0.3 0.04
} -match near -result 4.25

test liberty-lookup-4 {inside, last slew interval and first load interval} -body {
    # u = 0.75/1.0 = 0.75, v = 0.005/0.02 = 0.25
    # 0.25*0.75*3 + 0.25*0.25*5 + 0.75*0.75*6 + 0.75*0.25*11 = 6.3125
    ab::liberty lookup $grid 1.25 0.015
} -match near -result 6.3125

test liberty-lookup-5 {exactly on grid points} -body {
    list [ab::liberty lookup $grid 0.1 0.01] [ab::liberty lookup $grid 0.5 0.03] \
        [ab::liberty lookup $grid 1.5 0.07] [ab::liberty lookup $grid 1.5 0.01]
} -match near -result {1 5 20 6}

test liberty-lookup-6 {below both axes, extrapolated from the first points} -body {
    # u = -0.1/0.4 = -0.25, v = -0.01/0.02 = -0.5
    # 1.25*1.5*1 + 1.25*(-0.5)*2 + (-0.25)*1.5*3 + (-0.25)*(-0.5)*5 = 0.125
    ab::liberty lookup $grid 0.0 0.0
} -match near -result 0.125

test liberty-lookup-7 {above both axes, extrapolated from the last points} -body {
    # u = 1.5/1.0 = 1.5, v = 0.06/0.04 = 1.5
    # (-0.5)*(-0.5)*5 + (-0.5)*1.5*9 + 1.5*(-0.5)*11 + 1.5*1.5*20 = 31.25
    ab::liberty lookup $grid 2.0 0.09
} -match near -result 31.25

test liberty-lookup-8 {below the slews and above the loads} -body {
    # u = -0.25 on slews 0.1 0.5, v = 1.5 on loads 0.03 0.07
    # 1.25*(-0.5)*2 + 1.25*1.5*4 + (-0.25)*(-0.5)*5 + (-0.25)*1.5*9 = 3.5
    ab::liberty lookup $grid 0.0 0.09
} -match near -result 3.5

test liberty-lookup-9 {above the slews and below the loads} -body {
    # u = 1.5 on slews 0.5 1.5, v = -0.5 on loads 0.01 0.03
    # (-0.5)*1.5*3 + (-0.5)*(-0.5)*5 + 1.5*1.5*6 + 1.5*(-0.5)*11 = 4.25
    ab::liberty lookup $grid 2.0 0.0
} -match near -result 4.25

test liberty-lookup-10 {one load point, constant along the loads} -body {
    set table {index_1 {0.1 0.5 1.5} index_2 0.05 values {{2.0} {4.0} {10.0}}}
    # u = 0.5 on slews 0.5 1.5: 4 + 0.5*6 = 7
    list [ab::liberty lookup $table 1.0 0.05] [ab::liberty lookup $table 1.0 0.9] \
        [ab::liberty lookup $table 1.0 -3.0]
} -match near -result {7 7 7}

test liberty-lookup-11 {one slew point, constant along the slews} -body {
    set table {index_1 0.2 index_2 {0.01 0.03 0.07} values {{1.0 3.0 8.0}}}
    # v = 0.5 on loads 0.03 0.07: 3 + 0.5*5 = 5.5
    list [ab::liberty lookup $table 0.2 0.05] [ab::liberty lookup $table 9.0 0.05]
} -match near -result {5.5 5.5}

test liberty-lookup-12 {a parsed table on one axis} -body {
    # u = 0.5 on slews 0.1 1.0 at 0.55: 0.15 + 0.5*0.8 = 0.55
    ab::liberty lookup [ab::liberty table [ab::liberty group $timing rise_transition]] 0.55 0.3
} -match near -result 0.55

test liberty-lookup-13 {an axis that does not increase fails} -body {
    ab::liberty lookup {index_1 {0.5 0.1} index_2 1 values {{1} {2}}} 0.3 1
} -returnCodes error -match glob -result {*not increasing*}

test liberty-lookup-14 {an empty axis fails} -body {
    ab::liberty lookup {index_1 {} index_2 1 values {}} 0.3 1
} -returnCodes error -match glob -result {*empty axis*}

# ==============================================================================
# Writer
# ==============================================================================

set header {
    time_unit                     1ns
    voltage_unit                  1V
    current_unit                  1mA
    pulling_resistance_unit       1kohm
    leakage_power_unit            1nW
    capacitive_load_unit          {1.0000000000 pf}
    input_threshold_pct_rise      50.0
    input_threshold_pct_fall      50.0
    output_threshold_pct_rise     50.0
    output_threshold_pct_fall     50.0
    slew_lower_threshold_pct_rise 20.0
    slew_lower_threshold_pct_fall 20.0
    slew_upper_threshold_pct_rise 80.0
    slew_upper_threshold_pct_fall 80.0
    slew_derate_from_library      1.0
    nom_process                   1.0
    nom_temperature               25.0
    nom_voltage                   1.8
    default_max_transition        1.5
    voltage_map                   {VPWR 1.8 VGND 0.0 VPB 1.8 VNB 0.0}
    operating_conditions          {name tt_025C_1v80 process 1.0 temperature 25.0 voltage 1.8}
}

set kitGrid {
    index_1 {0.01 0.1 1.5}
    index_2 {0.0005 0.01 0.15}
}
set splitGrid {
    index_1 {0.01 0.055 0.1 1.5}
    index_2 {0.0005 0.01 0.15}
}
set cellRise [dict merge $kitGrid {values {{0.031 0.118 1.2345678901} {0.05 0.14 1.26} {0.2 0.31 1.41}}}]
set cellFall [dict merge $kitGrid {values {{0.021 0.09 0.8} {0.04 0.11 0.83} {0.18 0.26 0.97}}}]
set riseTransition [dict merge $splitGrid {
    values {{0.02 0.15 1.9} {0.025 0.155 1.91} {0.03 0.16 1.92} {0.2 0.3 2.0}}
}]
set fallTransition [dict merge $kitGrid {values {{0.015 0.1 1.1} {0.02 0.11 1.12} {0.1 0.2 1.3}}}]

set lib [dict create \
    name     demo_tt_025C_1v80 \
    comments {{abceff demo library}} \
    header   $header \
    cells    [list [dict create \
        name    sky130_fd_sc_hd__nand2_1 \
        area    3.75 \
        pg_pins {VGND primary_ground VNB pwell VPB nwell VPWR primary_power} \
        pins    [list \
            {name A direction input capacitance 0.0023 rise_capacitance 0.0024 fall_capacitance 0.0022} \
            {name B direction input capacitance 0.0025 rise_capacitance 0.0026 fall_capacitance 0.0024} \
            [dict create name Y direction output function "(!A) | (!B)" max_capacitance 0.0712 \
                timing [list [dict create related_pin A timing_sense negative_unate \
                    timing_type combinational tables [dict create \
                        cell_rise $cellRise cell_fall $cellFall \
                        rise_transition $riseTransition fall_transition $fallTransition]]]]]]]]

set written [ab::liberty write $lib]
set back    [ab::liberty group [ab::liberty parse $written] library]
set backPin [ab::liberty group [ab::liberty group $back cell sky130_fd_sc_hd__nand2_1] pin Y]
set backArc [ab::liberty group $backPin timing]

test liberty-write-1 {the comment and library name survive} -body {
    list [string match "/\* abceff demo library \*/\n*" $written] [dict get $back args]
} -result {1 demo_tt_025C_1v80}

test liberty-write-2 {units survive} -body {
    lmap key {time_unit voltage_unit current_unit pulling_resistance_unit
              leakage_power_unit capacitive_load_unit} {
        ab::liberty attr $back $key
    }
} -match near -result {1ns 1V 1mA 1kohm 1nW {1 pf}}

test liberty-write-3 {thresholds, derate and nominal values survive} -body {
    lmap key {input_threshold_pct_rise output_threshold_pct_fall slew_lower_threshold_pct_rise
              slew_upper_threshold_pct_fall slew_derate_from_library nom_voltage
              nom_temperature default_max_transition} {
        ab::liberty attr $back $key
    }
} -match near -result {50 50 20 80 1 1.8 25 1.5}

test liberty-write-4 {operating conditions and voltage map survive} -body {
    set conditions [ab::liberty group $back operating_conditions tt_025C_1v80]
    list [ab::liberty attr $back default_operating_conditions] \
        [ab::liberty attr $conditions voltage] [ab::liberty attr $conditions temperature] \
        [ab::liberty attrs $back voltage_map]
} -match near -result {tt_025C_1v80 1.8 25 {{VPWR 1.8} {VGND 0} {VPB 1.8} {VNB 0}}}

test liberty-write-5 {cell area and power pins survive} -body {
    set cell [ab::liberty group $back cell sky130_fd_sc_hd__nand2_1]
    list [ab::liberty attr $cell area] \
        [lmap pin [ab::liberty groups $cell pg_pin] {
            list [dict get $pin args] [ab::liberty attr $pin pg_type]
        }]
} -result {3.75 {{VGND primary_ground} {VNB pwell} {VPB nwell} {VPWR primary_power}}}

test liberty-write-6 {input capacitances survive} -body {
    set pin [ab::liberty group [ab::liberty group $back cell sky130_fd_sc_hd__nand2_1] pin B]
    lmap key {direction capacitance rise_capacitance fall_capacitance} {
        ab::liberty attr $pin $key
    }
} -result {input 0.0025 0.0026 0.0024}

test liberty-write-7 {function, max_capacitance and arc survive} -body {
    list [ab::liberty attr $backPin function] [ab::liberty attr $backPin max_capacitance] \
        [ab::liberty attr $backArc related_pin] [ab::liberty attr $backArc timing_sense] \
        [ab::liberty attr $backArc timing_type]
} -result {{(!A) | (!B)} 0.0712 A negative_unate combinational}

test liberty-write-8 {table values survive to ten digits} -body {
    list [Near $cellRise [ab::liberty table [ab::liberty group $backArc cell_rise]]] \
        [Near $riseTransition [ab::liberty table [ab::liberty group $backArc rise_transition]]] \
        [Near $fallTransition [ab::liberty table [ab::liberty group $backArc fall_transition]]]
} -result {1 1 1}

test liberty-write-9 {equal grids share one template, unequal grids do not} -body {
    set names [lmap kind {cell_rise cell_fall fall_transition rise_transition} {
        dict get [ab::liberty group $backArc $kind] args
    }]
    list [llength [lsort -unique [lrange $names 0 2]]] \
        [expr {[lindex $names 0] ne [lindex $names 3]}] \
        [llength [ab::liberty groups $back lu_table_template]]
} -result {1 1 2}

test liberty-write-10 {every table names a written template} -body {
    set templates [lmap group [ab::liberty groups $back lu_table_template] {dict get $group args}]
    set missing {}
    foreach kind {cell_rise cell_fall rise_transition fall_transition} {
        set name [dict get [ab::liberty group $backArc $kind] args]
        if {$name ni $templates} {
            lappend missing $name
        }
    }
    set missing
} -result {}

test liberty-write-11 {grids of one size with different points get different templates} -body {
    set moved [dict merge $kitGrid {index_2 {0.0005 0.011 0.15}}]
    expr {[ab::liberty::TemplateName $kitGrid] ne [ab::liberty::TemplateName $moved]}
} -result 1

test liberty-write-12 {a template carries the grid points} -body {
    set template [ab::liberty group $back lu_table_template [ab::liberty::TemplateName $splitGrid]]
    list [ab::liberty attr $template variable_1] [ab::liberty attr $template variable_2] \
        [ab::liberty::Numbers [ab::liberty attr $template index_1] template] \
        [ab::liberty::Numbers [ab::liberty attr $template index_2] template]
} -match near -result {input_net_transition total_output_net_capacitance\
    {0.01 0.055 0.1 1.5} {0.0005 0.01 0.15}}

test liberty-write-13 {a header without nom_voltage fails} -body {
    set broken $lib
    dict set broken header [dict remove $header nom_voltage]
    ab::liberty write $broken
} -returnCodes error -match glob -result {*nom_voltage*}

test liberty-write-14 {an input pin without capacitance fails} -body {
    set brokenCell [lindex [dict get $lib cells] 0]
    dict set brokenCell pins {{name A direction input}}
    set broken $lib
    dict set broken cells [list $brokenCell]
    ab::liberty write $broken
} -returnCodes error -match glob -result {*capacitance*}

cleanupTests
