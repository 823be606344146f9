# ------------------------------------------------------------------------------
# kit.test    kit reader tests
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*

source [file join [file dirname [file normalize [info script]]] common.tcl]

# ==============================================================================
# Fixtures
# ==============================================================================

set kitLibrary sky130_fd_sc_hd__tt_025C_1v80.lib
set reference  [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd]
set scratch    [Scratch kit]

# kit Liberty header, cut before the first cell
set channel [open [file join $reference lib $kitLibrary] r]
set kitHeader ""
while {[gets $channel line] >= 0 && ![string match "    cell (*" $line]} {
    append kitHeader $line \n
}
close $channel

set fakeCell [join {
    {    cell ("sky130_fd_sc_hd__fake_1") {}
    {        area : 1.0;}
    {    }}
    {}
} \n]

# A copy of the tt kit tree under ROOT: the header with EDITS applied, a
# small cell, links to the kit netlist and LEF and a stand-in model file.
proc FakeKit {name {edits {}} {tail ""}} {
    set root [file join $::scratch $name]
    set copy [file join $root sky130A libs.ref sky130_fd_sc_hd]
    set models [file join $root sky130A libs.tech combined]
    file mkdir [file join $copy lib] [file join $copy spice] [file join $copy lef] $models

    # garble the header
    set header [string map $edits $::kitHeader]
    if {[llength $edits] && $header eq $::kitHeader} {
        error "FakeKit $name: the edits {$edits} change nothing"
    }
    if {$tail eq ""} {
        set tail "$::fakeCell\}\n"
    }
    Spit [file join $copy lib $::kitLibrary] $header$tail

    # netlist, LEF and models
    file link -symbolic [file join $copy spice sky130_fd_sc_hd.spice] \
        [file join $::reference spice sky130_fd_sc_hd.spice]
    file link -symbolic [file join $copy lef sky130_fd_sc_hd.lef] \
        [file join $::reference lef sky130_fd_sc_hd.lef]
    Spit [file join $models sky130.lib.spice] "* stand-in for the combined models\n"
    return $root
}

proc FakeHeader {name {edits {}} {tail ""}} {
    ab::kit header [ab::kit open -corner tt -root [FakeKit $name $edits $tail]]
}

proc Pick {dictionary keys} {
    set picked {}
    foreach key $keys {
        lappend picked $key [dict get $dictionary $key]
    }
    return $picked
}

set tt [ab::kit open -corner tt]
set ss [ab::kit open -corner ss]

# ==============================================================================
# Corners and opening
# ==============================================================================

test kit-corners-1 {the corners are tt and ss} -body {
    ab::kit corners
} -result {tt ss}

test kit-open-1 {tt corner} -body {
    list [Pick $tt {name corner section vdd temp}] \
        [file tail [dict get $tt lib]] [file tail [dict get $tt netlist]] \
        [file tail [dict get $tt lef]] [file tail [dict get $tt models]]
} -result {{name sky130A corner tt section tt vdd 1.80 temp 25}\
    sky130_fd_sc_hd__tt_025C_1v80.lib sky130_fd_sc_hd.spice sky130_fd_sc_hd.lef sky130.lib.spice}

test kit-open-2 {ss corner} -body {
    list [Pick $ss {corner section vdd temp}] [file tail [dict get $ss lib]]
} -result {{corner ss section ss vdd 1.60 temp 100} sky130_fd_sc_hd__ss_100C_1v60.lib}

test kit-open-3 {paths lie in the kit tree of PDK_ROOT} -body {
    list [dict get $tt lib] [dict get $tt models]
} -result [list [file join $reference lib $kitLibrary] \
    [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]]

test kit-open-4 {an unknown corner fails} -body {
    ab::kit open -corner ff
} -returnCodes error -match glob -result {*unknown corner ff*}

test kit-open-5 {an unknown kit fails and names it} -body {
    ab::kit open -corner tt -kit nokit
} -returnCodes error -match glob -result {*kit nokit is not supported*}

test kit-open-6 {the kit named by PDK is checked as well} -setup {
    set savedKit [array get env PDK]
    set env(PDK) nokit
} -body {
    ab::kit open -corner tt
} -cleanup {
    unset env(PDK)
    array set env $savedKit
} -returnCodes error -match glob -result {*nokit*}

test kit-open-7 {a root without a kit fails as a user error} -body {
    list [catch {ab::kit open -corner tt -root /nonexistent} message options] $message \
        [dict get $options -errorcode]
} -result {1 {PDK_ROOT /nonexistent holds no sky130A (accepted: a folder that holds sky130A)} {ABCEFF USAGE}}

test kit-open-8 {an unknown option fails} -body {
    ab::kit open -corners tt
} -returnCodes error -match glob -result {*unknown option -corners*}

test kit-open-9 {PDK_ROOT unset and no root given fails} -setup {
    set savedRoot $env(PDK_ROOT)
    unset env(PDK_ROOT)
} -body {
    ab::kit open -corner tt
} -cleanup {
    set env(PDK_ROOT) $savedRoot
} -returnCodes error -match glob -result {*PDK_ROOT is not set*}

test kit-open-10 {a copy of the kit tree opens from its root} -body {
    set root [FakeKit open-copy]
    string equal [dict get [ab::kit open -corner tt -root $root] lib] \
        [file join $root sky130A libs.ref sky130_fd_sc_hd lib $kitLibrary]
} -result 1

test kit-open-11 {a missing kit Liberty fails} -body {
    set root [FakeKit open-liberty]
    file delete [file join $root sky130A libs.ref sky130_fd_sc_hd lib $kitLibrary]
    ab::kit open -corner tt -root $root
} -returnCodes error -match glob -result "*lib file *$kitLibrary* is missing*"

test kit-open-12 {a missing kit netlist fails} -body {
    set root [FakeKit open-netlist]
    file delete [file join $root sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    ab::kit open -corner tt -root $root
} -returnCodes error -match glob -result {*netlist file *sky130_fd_sc_hd.spice* is missing*}

test kit-open-13 {missing device models fail} -body {
    set root [FakeKit open-models]
    file delete [file join $root sky130A libs.tech combined sky130.lib.spice]
    ab::kit open -corner tt -root $root
} -returnCodes error -match glob -result {*models file *sky130.lib.spice* is missing*}

# ==============================================================================
# Liberty header
# ==============================================================================

set ttHeader [ab::kit header $tt]
set ssHeader [ab::kit header $ss]

test kit-header-1 {tt units} -body {
    Pick $ttHeader {time_unit voltage_unit current_unit pulling_resistance_unit
        leakage_power_unit capacitive_load_unit}
} -result {time_unit 1ns voltage_unit 1V current_unit 1mA pulling_resistance_unit 1kohm\
    leakage_power_unit 1nW capacitive_load_unit {1.0000000000 pf}}

test kit-header-2 {tt capacitance unit is a scale of one and pf} -body {
    lassign [dict get $ttHeader capacitive_load_unit] scale unit
    list [expr {$scale == 1.0}] $unit
} -result {1 pf}

test kit-header-3 {tt time and capacitance scales} -body {
    Pick $ttHeader {time_scale capacitance_scale}
} -match near -result {time_scale 1e-9 capacitance_scale 1e-12}

test kit-header-4 {tt thresholds and derate} -body {
    Pick $ttHeader {
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library
    }
} -match near -result {
    input_threshold_pct_rise 50 input_threshold_pct_fall 50
    output_threshold_pct_rise 50 output_threshold_pct_fall 50
    slew_lower_threshold_pct_rise 20 slew_lower_threshold_pct_fall 20
    slew_upper_threshold_pct_rise 80 slew_upper_threshold_pct_fall 80
    slew_derate_from_library 1.0
}

test kit-header-5 {tt nominal values and transition limit} -body {
    Pick $ttHeader {nom_process nom_voltage nom_temperature default_max_transition}
} -match near -result {nom_process 1 nom_voltage 1.8 nom_temperature 25 default_max_transition 1.5}

test kit-header-6 {tt operating conditions} -body {
    set conditions [dict get $ttHeader operating_conditions]
    list [dict get $conditions name] [Pick $conditions {process temperature voltage}]
} -match near -result {tt_025C_1v80 {process 1 temperature 25 voltage 1.8}}

test kit-header-7 {tt library name} -body {
    dict get $ttHeader library
} -result sky130_fd_sc_hd__tt_025C_1v80

test kit-header-8 {tt voltage map holds the four supplies only} -body {
    lsort -stride 2 [dict get $ttHeader voltage_map]
} -match near -result {VGND 0 VNB 0 VPB 1.8 VPWR 1.8}

test kit-header-9 {ss nominal values} -body {
    list [dict get $ssHeader operating_conditions name] \
        [Pick $ssHeader {nom_voltage nom_temperature default_max_transition time_scale}]
} -match near -result {ss_100C_1v60 {nom_voltage 1.6 nom_temperature 100 default_max_transition 1.5\
    time_scale 1e-9}}

test kit-header-10 {ss library name} -body {
    dict get $ssHeader library
} -result sky130_fd_sc_hd__ss_100C_1v60

# ==============================================================================
# Garbled headers
# ==============================================================================

test kit-garble-1 {an unedited copy reads like the kit} -body {
    set header [FakeHeader garble-copy]
    expr {$header eq $ttHeader}
} -result 1

test kit-garble-2 {a derate that is not a number fails and names it} -body {
    FakeHeader garble-derate {
        "slew_derate_from_library : 1.0000000000;" "slew_derate_from_library : abc;"
    }
} -returnCodes error -match glob -result "*$kitLibrary: slew_derate_from_library 'abc' is not a number"

test kit-garble-3 {a line that runs on without ';' fails and names it} -body {
    FakeHeader garble-runon {
        "slew_derate_from_library : 1.0000000000;" "slew_derate_from_library : 1.0000000000"
    }
} -returnCodes error -match glob -result {*attribute slew_derate_from_library is not closed by ';'*}

test kit-garble-4 {an unknown time unit fails} -body {
    FakeHeader garble-parsec {{time_unit : "1ns";} {time_unit : "1parsec";}}
} -returnCodes error -match glob -result "*$kitLibrary: unit '1parsec' is not understood"

test kit-garble-5 {a time unit in ps scales by 1e-12} -body {
    dict get [FakeHeader garble-ps {{time_unit : "1ns";} {time_unit : "1ps";}}] time_scale
} -match near -result 1e-12

test kit-garble-6 {a capacitance unit in ff scales by 1e-15} -body {
    dict get [FakeHeader garble-ff {{"pf");} {"ff");}}] capacitance_scale
} -match near -result 1e-15

test kit-garble-7 {a capacitance unit without its unit fails} -body {
    FakeHeader garble-capacitance {{(1.0000000000, "pf");} {(1.0000000000);}}
} -returnCodes error -match glob -result {*capacitive_load_unit '1.0000000000' is not a scale and a unit}

test kit-garble-8 {a capacitance scale that is not a number fails} -body {
    FakeHeader garble-scale {{(1.0000000000, "pf");} {(one, "pf");}}
} -returnCodes error -match glob -result {*capacitive_load_unit 'one pf' is not a scale and a unit}

test kit-garble-9 {a nom_voltage that differs from the corner fails} -body {
    FakeHeader garble-voltage {{nom_voltage : 1.8000000000;} {nom_voltage : 1.7000000000;}}
} -returnCodes error -match glob -result {*nom_voltage 1.7 differs from corner tt vdd 1.80}

test kit-garble-10 {a nom_voltage 2 nV above the corner fails} -body {
    FakeHeader garble-voltage-above {{nom_voltage : 1.8000000000;} {nom_voltage : 1.800000002;}}
} -returnCodes error -match glob -result {*nom_voltage * differs from corner tt*}

test kit-garble-11 {a nom_voltage 2 nV below the corner fails} -body {
    FakeHeader garble-voltage-below {{nom_voltage : 1.8000000000;} {nom_voltage : 1.799999998;}}
} -returnCodes error -match glob -result {*nom_voltage * differs from corner tt*}

test kit-garble-12 {a nom_voltage 0.5 nV off the corner is accepted} -body {
    dict get [FakeHeader garble-voltage-near {
        {nom_voltage : 1.8000000000;} {nom_voltage : 1.8000000005;}
    }] nom_voltage
} -match near -result 1.8000000005

test kit-garble-13 {a nom_temperature 2e-9 above the corner fails} -body {
    FakeHeader garble-temperature {{nom_temperature : 25.000000000;} {nom_temperature : 25.000000002;}}
} -returnCodes error -match glob -result {*nom_temperature * differs from corner tt temp 25}

test kit-garble-14 {a nom_temperature of 100 in a tt copy fails} -body {
    FakeHeader garble-hot {{nom_temperature : 25.000000000;} {nom_temperature : 100.00000000;}}
} -returnCodes error -match glob -result {*nom_temperature 100.0 differs from corner tt temp 25}

test kit-garble-15 {a missing nom_process fails} -body {
    FakeHeader garble-process {{nom_process : 1.0000000000;} {}}
} -returnCodes error -match glob -result {*attribute nom_process missing*}

test kit-garble-16 {default operating conditions without their group fail} -body {
    FakeHeader garble-conditions {
        {default_operating_conditions : "tt_025C_1v80";}
        {default_operating_conditions : "tt_026C_1v80";}
    }
} -returnCodes error -match glob -result {*no operating_conditions group (tt_026C_1v80)*}

test kit-garble-17 {a group left open fails} -body {
    FakeHeader garble-open [list "tree_type : \"balanced_tree\";\n    \}" \
        "tree_type : \"balanced_tree\";"]
} -returnCodes error -match glob -result {*group library (sky130_fd_sc_hd__tt_025C_1v80) is not closed*}

test kit-garble-18 {a header without any cell fails} -body {
    FakeHeader garble-nocell {} "\}\n"
} -returnCodes error -match glob -result "*$kitLibrary: no cell group found after the header"

test kit-garble-19 {a cell at another indent still ends the header} -body {
    set header [FakeHeader garble-indent {} "cell (\"sky130_fd_sc_hd__fake_1\") \{\n\}\n\}\n"]
    expr {$header eq $ttHeader}
} -result 1

# ==============================================================================
# Driver waveform
# ==============================================================================
# Edits of the kit's normalized_driver_waveform group are made on its printed
# text, so no kit time is written here.

set waveformStart [string first "    normalized_driver_waveform (" $kitHeader]
set waveformText [string range $kitHeader $waveformStart \
    [expr {[string first "\n    \}" $kitHeader $waveformStart] + 5}]]
set index2Line [lindex [regexp -inline {index_2\([^)]*\);} $waveformText] 0]

# the quoted rows of the values attribute, as printed
proc WaveformRows {} {
    set values [string range $::waveformText [string first values( $::waveformText] end]
    return [lmap row [regexp -all -inline {"[^"]*"} $values] {string trim $row \"}]
}

# Edits that scale the time at ROW and COLUMN by FACTOR, and the expected
# refusal, which names the slew, share, moved time and ramp time.
proc MoveTime {row column factor {edge rising}} {
    set old [lindex [WaveformRows] $row]
    set fields [regexp -all -inline {[^, ]+} $old]
    set moved [format %.10f [expr {[lindex $fields $column] * $factor}]]
    set new [join [lreplace $fields $column $column $moved] ", "]
    set waveform [dict get $::ttHeader driver_waveform]
    set slew [lindex [dict get $waveform index_1] $row]
    set share [lindex [dict get $waveform index_2] $column]
    set message "*$::kitLibrary: driver waveform ramp is not the straight ramp of the bench\
        ($edge input, slew $slew ns, share $share of the swing at [ab::number $moved] ns\
        where the ramp gives *)"
    return [list [list "\"$old\"" "\"$new\""] $message]
}

proc WaveformCheck {name edits} {
    set kit [ab::kit open -corner tt -root [FakeKit $name $edits]]
    ab::deck waveform [ab::kit header $kit] [dict get $kit lib]
}

test kit-waveform-1 {tt header holds one waveform, ramp, over shares 0, 0.5 and 1} -body {
    set waveform [dict get $ttHeader driver_waveform]
    list [dict get $waveform name] [dict get $waveform index_2] \
        [llength [dict get $waveform index_1]] [llength [dict get $waveform values]] \
        [lsort -unique [lmap row [dict get $waveform values] {llength $row}]]
} -match near -result {ramp {0 0.5 1} 8 8 3}

test kit-waveform-2 {the tt and ss waveforms are the straight ramp of the bench} -body {
    list [ab::deck waveform $ttHeader [dict get $tt lib]] \
        [ab::deck waveform $ssHeader [dict get $ss lib]] \
        [dict get $ssHeader driver_waveform name]
} -result {{} {} ramp}

test kit-waveform-3 {a half-swing time one part in a thousand late fails with its slew and value} -body {
    lassign [MoveTime 6 1 1.001] edits message
    list [catch {WaveformCheck waveform-late $edits} result options] \
        [string match $message $result] [dict get $options -errorcode]
} -result {1 1 {ABCEFF USAGE}}

test kit-waveform-4 {a full-swing time one part in a thousand early fails with its slew and value} -body {
    lassign [MoveTime 3 2 0.999] edits message
    list [catch {WaveformCheck waveform-early $edits} result] [string match $message $result]
} -result {1 1}

test kit-waveform-5 {a time 1.1 tolerances off the ramp fails, 0.9 tolerances off passes} -body {
    set tolerance $ab::deck::tolerance
    lassign [MoveTime 7 2 [expr {1 + 1.1 * $tolerance}]] over message
    lassign [MoveTime 7 2 [expr {1 + 0.9 * $tolerance}]] under
    lassign [MoveTime 7 2 [expr {1 - 1.1 * $tolerance}]] below
    list [catch {WaveformCheck waveform-over $over} result] [string match $message $result] \
        [WaveformCheck waveform-under $under] [catch {WaveformCheck waveform-below $below}]
} -result {1 1 {} 1}

test kit-waveform-6 {of two moved times the one at the smaller slew is named} -body {
    lassign [MoveTime 2 1 1.01] first message
    lassign [MoveTime 5 2 1.01] second
    list [catch {WaveformCheck waveform-two [concat $second $first]} result] \
        [string match $message $result]
} -result {1 1}

test kit-waveform-7 {slew thresholds of the falling edge are checked too} -body {
    catch {WaveformCheck waveform-fall {
        "slew_lower_threshold_pct_fall : 20.000000000;" "slew_lower_threshold_pct_fall : 10.000000000;"
    }} result
    set result
} -match glob -result "*$kitLibrary: driver waveform ramp is not the straight ramp of the bench (falling input, slew * ns, share 0.5 of the swing at *"

test kit-waveform-8 {a waveform of another name is read and judged by its table} -body {
    set edits {{driver_waveform_name : "ramp";} {driver_waveform_name : "linear";}}
    list [dict get [FakeHeader waveform-name $edits] driver_waveform name] \
        [WaveformCheck waveform-name-check $edits]
} -result {linear {}}

test kit-waveform-9 {a waveform without a name is read with an empty name} -body {
    dict get [FakeHeader waveform-unnamed {{driver_waveform_name : "ramp";} {}}] driver_waveform name
} -result {}

test kit-waveform-10 {two waveform groups fail and name both} -body {
    set other [string map {{driver_waveform_name : "ramp";} {driver_waveform_name : "other";}} $waveformText]
    FakeHeader waveform-two-groups [list $waveformText $waveformText\n$other]
} -returnCodes error -match glob \
    -result "*$kitLibrary: 2 normalized_driver_waveform groups (ramp, other), where the bench reads one"

test kit-waveform-11 {a header without the group fails and names the file} -body {
    FakeHeader waveform-none [list $waveformText ""]
} -returnCodes error -match glob -result "*$kitLibrary: no normalized_driver_waveform group in the header"

test kit-waveform-12 {a waveform without index_2 fails} -body {
    FakeHeader waveform-no-index [list $index2Line ""]
} -returnCodes error -match glob \
    -result "*$kitLibrary: normalized_driver_waveform (driver_waveform_template) has no index_2"

test kit-waveform-13 {a garbled index_2 fails and names the item} -body {
    FakeHeader waveform-garbled [list $index2Line [string map {0.5000000000 half} $index2Line]]
} -returnCodes error -match glob \
    -result "*$kitLibrary: normalized_driver_waveform (driver_waveform_template): 'half' is not a number"

test kit-waveform-14 {an index_2 of two points for rows of three fails} -body {
    FakeHeader waveform-short [list $index2Line [string map {"0.5000000000, " ""} $index2Line]]
} -returnCodes error -match glob -result {*a row of 3 values for 2 index_2 points}

test kit-waveform-15 {a share of the swing just above 1 or just below 0 fails} -body {
    set above [list $index2Line [string map {1.0000000000 1.0000001000} $index2Line]]
    set below [list $index2Line [string map {0.0000000000 -0.0000001000} $index2Line]]
    list [catch {WaveformCheck waveform-share-above $above} aboveResult] $aboveResult \
        [catch {WaveformCheck waveform-share-below $below} belowResult] $belowResult
} -match glob -result [list 1 "*$kitLibrary: driver waveform ramp has a normalized voltage of 1.0000001, outside 0 to 1" \
    1 "*$kitLibrary: driver waveform ramp has a normalized voltage of -1e-7, outside 0 to 1"]

# ==============================================================================
# Cells
# ==============================================================================

set nand3 [ab::kit cell $tt nand3_1]

test kit-cell-1 {nand3_1 pins, directions and function} -body {
    dict get $nand3 pins
} -result {{name A direction input} {name B direction input} {name C direction input}\
    {name Y direction output function {(!A) | (!B) | (!C)}}}

test kit-cell-2 {the full cell name gives the same cell} -body {
    expr {[ab::kit cell $tt sky130_fd_sc_hd__nand3_1] eq $nand3}
} -result 1

test kit-cell-3 {nand3_1 name and power pins} -body {
    list [dict get $nand3 name] [lsort -stride 2 [dict get $nand3 pg_pins]]
} -result {sky130_fd_sc_hd__nand3_1 {VGND primary_ground VNB pwell VPB nwell VPWR primary_power}}

test kit-cell-4 {nand3_1 ports in subcircuit order} -body {
    dict get $nand3 ports
} -result {A B C VGND VNB VPB VPWR Y}

test kit-cell-5 {nand3_1 area from the LEF size 1.84 by 2.72} -body {
    dict get $nand3 area
} -match near -result 5.0048

test kit-cell-6 {nand3_1 grids, one entry for each input} -body {
    lmap entry [dict get $nand3 grids Y] {
        Pick $entry {related_pin timing_sense timing_type}
    }
} -result {{related_pin A timing_sense negative_unate timing_type combinational}\
    {related_pin B timing_sense negative_unate timing_type combinational}\
    {related_pin C timing_sense negative_unate timing_type combinational}}

test kit-cell-7 {nand3_1 tables are 7 by 7} -body {
    set sizes {}
    foreach entry [dict get $nand3 grids Y] {
        dict for {kind grid} [dict get $entry grid] {
            lappend sizes $kind [llength [dict get $grid index_1]]x[llength [dict get $grid index_2]]
        }
    }
    lsort -unique $sizes
} -result {7x7 cell_fall cell_rise fall_transition rise_transition}

test kit-cell-8 {nand3_1 tt grid ends} -body {
    set grid [dict get [lindex [dict get $nand3 grids Y] 0] grid cell_rise]
    list [lindex [dict get $grid index_1] 0] [lindex [dict get $grid index_1] end] \
        [lindex [dict get $grid index_2] 0] [lindex [dict get $grid index_2] end]
} -match near -result {0.01 1.5 0.0005 0.146494}

test kit-cell-9 {nand3_1 ss grid runs to a slew of 5.0} -body {
    set grid [dict get [lindex [dict get [ab::kit cell $ss nand3_1] grids Y] 0] grid rise_transition]
    list [lindex [dict get $grid index_1] 0] [lindex [dict get $grid index_1] end]
} -match near -result {0.01 5.0}

test kit-cell-10 {nand3_1 subcircuit from .subckt to .ends} -body {
    set lines [split [dict get $nand3 subckt] \n]
    list [lindex $lines 0] [lindex $lines end]
} -result {{.subckt sky130_fd_sc_hd__nand3_1 A B C VGND VNB VPB VPWR Y} .ends}

test kit-cell-11 {fa_1 keeps both outputs in port order} -body {
    set cell [ab::kit cell $tt fa_1]
    list [lmap pin [dict get $cell pins] {dict get $pin name}] [dict keys [dict get $cell grids]]
} -result {{A B CIN COUT SUM} {COUT SUM}}

test kit-cell-12 {an unknown cell fails} -body {
    ab::kit cell $tt nand9_1
} -returnCodes error -match glob -result {*no cell sky130_fd_sc_hd__nand9_1}

test kit-cell-13 {a name without its drive strength fails} -body {
    ab::kit cell $tt nand3
} -returnCodes error -match glob -result {*no cell sky130_fd_sc_hd__nand3}

test kit-cell-14 {a cell with no extraction fails} -body {
    ab::kit netlist $tt sky130_fd_sc_hd__nand9_1
} -returnCodes error -match glob -result {no extracted netlist of sky130_fd_sc_hd__nand9_1: *sky130_fd_sc_hd__nand9_1.spice is missing*}

# ==============================================================================
# Extracted netlists
# ==============================================================================
# Each case copies the committed nand3_1 extraction into a folder of its own,
# changed as it names, and opens the kit with that folder.

proc Extracted {name {map {}}} {
    set folder [file join $::scratch extracted $name]
    file mkdir $folder
    set file sky130_fd_sc_hd__nand3_1.spice
    set text [Slurp [file join [ab::kit extracted] $file]]
    set changed [string map $map $text]
    if {[llength $map] && $changed eq $text} {
        error "Extracted $name: the map {$map} changes nothing"
    }
    if {$name ne "missing"} {
        Spit [file join $folder $file] $changed
    }
    return [dict replace $::tt extracted $folder]
}

proc NetlistError {kit} {
    catch {ab::kit netlist $kit sky130_fd_sc_hd__nand3_1} message options
    return [list [lindex [dict get $options -errorcode] 0] \
        [llength [split $message \n]] [regsub -all {(^| )/\S*/} $message {\1}]]
}

test kit-netlist-1 {every deck takes the committed extraction, wiring capacitors included} -body {
    set text [Slurp [file join [ab::kit extracted] sky130_fd_sc_hd__nand3_1.spice]]
    set subckt [dict get $nand3 subckt]
    list [string match "*[string range $subckt 0 end-6]*" $text] \
        [regexp -all -line {^Cw\d+ } $subckt] [regexp -all -line {^X\d+ } $subckt]
} -result {1 32 6}

test kit-netlist-2 {every cell of the specification and dfxtp_1 has a committed extraction} -body {
    lmap name [ab::kit netlists] {
        expr {[file readable [file join [ab::kit extracted] $name.spice]] ? [ab::kit short $name] : "missing $name"}
    }
} -result {nand3_1 a221oi_2 mux2i_4 xnor2_1 fa_1 clkbuf_8 inv_1 buf_1 nand2_1 dfxtp_1}

test kit-netlist-3 {a missing extraction fails in one line and never falls back to the plain netlist} -body {
    NetlistError [Extracted missing]
} -result {ABCEFF 1 {no extracted netlist of sky130_fd_sc_hd__nand3_1: sky130_fd_sc_hd__nand3_1.spice is missing (write it with signoff extract signoff/abceff.toml sky130_fd_sc_hd__nand3_1 --to tests/fixtures/extracted)}}

test kit-netlist-4 {ports in another order than the kit subcircuit's fail in one line} -body {
    NetlistError [Extracted order {"nand3_1 A B C" "nand3_1 B A C"}]
} -result {ABCEFF 1 {sky130_fd_sc_hd__nand3_1.spice: ports B A C VGND VNB VPB VPWR Y of sky130_fd_sc_hd__nand3_1 differ from the kit subcircuit's A B C VGND VNB VPB VPWR Y}}

test kit-netlist-5 {a port missing from the extraction fails in one line} -body {
    NetlistError [Extracted short {" VPWR Y\n" " VPWR\n"}]
} -result {ABCEFF 1 {sky130_fd_sc_hd__nand3_1.spice: ports A B C VGND VNB VPB VPWR of sky130_fd_sc_hd__nand3_1 differ from the kit subcircuit's A B C VGND VNB VPB VPWR Y}}

test kit-netlist-6 {an extraction cut short before .ends fails in one line} -body {
    NetlistError [Extracted cut {".ends sky130_fd_sc_hd__nand3_1" ""}]
} -result {ABCEFF 1 {sky130_fd_sc_hd__nand3_1.spice: subcircuit sky130_fd_sc_hd__nand3_1 has no .ends}}

test kit-netlist-7 {a garbled line in the extraction fails in one line} -body {
    NetlistError [Extracted garbled {"Cw0 A B 8.228e-17" "Cw0 A"}]
} -result {ABCEFF 1 {sky130_fd_sc_hd__nand3_1.spice: subcircuit sky130_fd_sc_hd__nand3_1 holds a line that is no device or wiring capacitor: Cw0 A}}

test kit-netlist-8 {an extraction of another cell fails in one line} -body {
    NetlistError [Extracted other {".subckt sky130_fd_sc_hd__nand3_1 " ".subckt sky130_fd_sc_hd__nand3_2 "}]
} -result {ABCEFF 1 {sky130_fd_sc_hd__nand3_1.spice: no subcircuit sky130_fd_sc_hd__nand3_1}}

test kit-netlist-9 {the extracted kind has the 10% kit median bound, the plain one 25%} -body {
    list [ab::kit kind] [ab::kit bound] [dict get $::ab::kit::bounds plain]
} -result {extracted 10.0 25.0}

# ==============================================================================
# Unit prefixes
# ==============================================================================

test kit-unit-1 {unit prefixes are case sensitive, the base is not} -body {
    list [ab::liberty unit 1ns s test] [ab::liberty unit 1pF f test] \
        [ab::liberty unit 1ms s test] [ab::liberty unit 1ff f test]
} -match near -result {1e-9 1e-12 1e-3 1e-15}

test kit-unit-2 {a capital M is no Liberty prefix} -body {
    ab::liberty unit 1Ms s test
} -returnCodes error -match glob -result {*not understood*}

test kit-unit-3 {a unit of another quantity fails} -body {
    ab::liberty unit 1pf s test
} -returnCodes error -match glob -result {*not understood*}

# ==============================================================================
# Cleanup
# ==============================================================================

file delete -force $scratch

cleanupTests
