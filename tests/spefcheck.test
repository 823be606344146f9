# ------------------------------------------------------------------------------
# spefcheck.test    OpenSTA's pi against ab::pi
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*

source [file join [file dirname [file normalize [info script]]] common.tcl]
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set scratch [Scratch spefcheck]
set kit [ab::kit open -corner tt]

# ==============================================================================
# Judging one pi
# ==============================================================================
# ab::pi gives y1 10 fF, C_near 2 fF, R_pi 100 ohm and C_far 8 fF. OpenSTA
# reports in pF and kohm.

set reduction {y1 10.0 cnear 2.0 rpi 100.0 cfar 8.0}
set units {fF 1000.0 ohm 1000.0}

proc Judge {c2 rpi c1} {
    set row [ab::spefcheck judge $::reduction [dict create c2 $c2 rpi $rpi c1 $c1 ceff 0] $::units]
    list [dict get $row pass] [dict get $row why]
}

test spefcheck-judge-1 {an equal pi passes} -body {
    Judge 0.002 0.1 0.008
} -result {1 {}}

test spefcheck-judge-2 {C2 + C1 just inside and just past 0.1% of y1, both signs} -body {
    list [Judge 0.002 0.1 0.0080099] [Judge 0.002 0.1 0.0080101] \
         [Judge 0.002 0.1 0.0079901] [Judge 0.002 0.1 0.0079899]
} -result {{1 {}} {0 {C2 + C1 off y1 by 0.101%}} {1 {}} {0 {C2 + C1 off y1 by -0.101%}}}

test spefcheck-judge-3 {C2 just inside and just past 1%, both signs, with C1 keeping the sum} -body {
    list [Judge 0.0020198 0.1 0.0079802] [Judge 0.0020202 0.1 0.0079798] \
         [Judge 0.0019802 0.1 0.0080198] [Judge 0.0019798 0.1 0.0080202]
} -result {{1 {}} {0 {C2 off by 1.010%}} {1 {}} {0 {C2 off by -1.010%}}}

test spefcheck-judge-4 {Rpi just inside and just past 1%, both signs} -body {
    list [Judge 0.002 0.10099 0.008] [Judge 0.002 0.10101 0.008] \
         [Judge 0.002 0.09901 0.008] [Judge 0.002 0.09899 0.008]
} -result {{1 {}} {0 {Rpi off by 1.010%}} {1 {}} {0 {Rpi off by -1.010%}}}

test spefcheck-judge-5 {C1 past 1% while the sum stays inside 0.1% fails on C1 alone} -body {
    Judge 0.00209 0.1 0.00791
} -result {0 {C2 off by 4.500%, C1 off by -1.125%}}

test spefcheck-judge-6 {a swapped C2 and C1 fails although the sum is right} -body {
    Judge 0.008 0.1 0.002
} -result {0 {C2 off by 300.000%, C1 off by -75.000%}}

test spefcheck-judge-7 {Rpi off by 2 fails} -body {
    Judge 0.002 0.2 0.008
} -result {0 {Rpi off by 100.000%}}

test spefcheck-judge-8 {a pure capacitance is judged by its sum and a zero Rpi} -body {
    set pure {y1 10.0 cnear 10.0 rpi 0.0 cfar 0.0}
    lmap pi {{c2 0 rpi 0 c1 0.010 ceff 0} {c2 0 rpi 0.001 c1 0.010 ceff 0} {c2 0 rpi 0 c1 0.0102 ceff 0}} {
        set row [ab::spefcheck judge $pure $pi $units]
        list [dict get $row pass] [dict get $row why]
    }
} -result {{1 {}} {0 {Rpi 1 ohm on a pure capacitance}} {0 {C2 + C1 off y1 by 2.000%}}}

test spefcheck-judge-10 {the worst difference of a row is the largest in size, in either order} -body {
    lmap pi {{c2 0.00204 rpi 0.097 c1 0.00796 ceff 0} {c2 0.00206 rpi 0.098 c1 0.00794 ceff 0}} {
        format %.2f [dict get [ab::spefcheck judge $reduction $pi $units] worst]
    }
} -result {-3.00 3.00}

test spefcheck-judge-9 {no pi from OpenSTA fails} -body {
    set row [ab::spefcheck judge $reduction {} $units]
    list [dict get $row pass] [dict get $row why]
} -result {0 {OpenSTA used no pi}}

# ==============================================================================
# Summary and listing
# ==============================================================================

proc Row {net worst {form dnet}} {
    dict create net $net corner tt form $form edge rise worst $worst
}

test spefcheck-worst-1 {the largest difference wins in either order and either sign} -body {
    list [lmap row [ab::spefcheck worst [list [Row a 0.01] [Row a -0.03] [Row b 0.2]]] {dict get $row worst}] \
         [lmap row [ab::spefcheck worst [list [Row a -0.03] [Row a 0.01] [Row b 0.2]]] {dict get $row worst}]
} -result {{-0.03 0.2} {-0.03 0.2}}

test spefcheck-worst-2 {a row without pi never hides a difference, but stands alone} -body {
    list [lmap row [ab::spefcheck worst [list [Row a ""] [Row a 0.01] [Row b ""]]] {dict get $row worst}] \
         [lmap row [ab::spefcheck worst [list [Row a 0.01] [Row a ""]]] {dict get $row worst}]
} -result {{0.01 {}} 0.01}

test spefcheck-listed-1 {a pending key with wildcards covers the failing row, another does not} -body {
    set pending {{own:spefcheck:*/*/rnet/fall {OpenSTA keeps one pi}} {own:fault:x {not built}}}
    set row [dict create net ladder corner ss form rnet edge fall]
    list [lindex [ab::spefcheck listed $row $pending] 0] \
        [ab::spefcheck listed [dict replace $row edge rise] $pending] \
        [ab::spefcheck listed [dict replace $row form dnet] $pending]
} -result {own:spefcheck:*/*/rnet/fall {} {}}

test spefcheck-stale-1 {a pending row that covers no failing row is stale, one that does is not} -body {
    set pending {{own:spefcheck:*/*/rnet/fall x} {own:spefcheck:*/*/dnet/rise y} {own:fault:z w}}
    set rows [list [dict create net a corner tt form rnet edge fall pass 0] \
        [dict create net a corner tt form dnet edge rise pass 1]]
    ab::spefcheck stale $rows $pending
} -result {own:spefcheck:*/*/dnet/rise}

# ==============================================================================
# report_dcalc
# ==============================================================================

set dcalcText {
A ^ -> Y v
Pi model C2=0.001072852 Rpi=1.473070383 C1=0.023197684, Ceff=0.020729225
P = 1.000000 V = 1.800000 T = 25.000000
------- input_net_transition = 0.000000
|       total_output_net_capacitance = 0.020729225
A v -> Y ^
P = 1.000000 V = 1.800000 T = 25.000000
------- input_net_transition = 0.000000
|       total_output_net_capacitance = 0.004446
}

test spefcheck-dcalc-1 {arcs with and without a pi} -body {
    set arcs [ab::sta dcalc $dcalcText]
    lmap arc $arcs {list [dict get $arc from] [dict get $arc edge] [dict get $arc load] [dict get $arc pi]}
} -result {{{A ^} fall 0.020729225 {c2 0.001072852 rpi 1.473070383 c1 0.023197684 ceff 0.020729225}} {{A v} rise 0.004446 {}}}

test spefcheck-dcalc-2 {a garbled pi line fails} -body {
    ab::sta dcalc [string map {Rpi= Rp=} $dcalcText]
} -returnCodes error -match glob -result {report_dcalc: pi line * is not understood}

test spefcheck-dcalc-3 {an arc without its load fails} -body {
    ab::sta dcalc [string map {total_output_net_capacitance total_cap} $dcalcText]
} -returnCodes error -match glob -result {report_dcalc: arc 'A ^ -> Y v' gives no total_output_net_capacitance}

test spefcheck-dcalc-4 {an unknown line after an arc fails} -body {
    ab::sta dcalc "A ^ -> Y v\nsomething else\n"
} -returnCodes error -result {report_dcalc: after 'A ^ -> Y v' came 'something else'}

test spefcheck-dcalc-5 {both output edges are needed, in either order} -body {
    set arcs [ab::sta dcalc $dcalcText]
    list [llength [ab::spefcheck::Covered $arcs net]] \
        [llength [ab::spefcheck::Covered [lreverse $arcs] net]] \
        [catch {ab::spefcheck::Covered [lrange $arcs 0 0] net} message] $message \
        [catch {ab::spefcheck::Covered [lrange $arcs 1 1] net}] [catch {ab::spefcheck::Covered {} net}]
} -result {2 2 1 {net: report_dcalc printed no arc with a rise output} 1 1}

test spefcheck-units-1 {OpenSTA reports pF and kohm for the kit Liberty} -body {
    ab::sta units $kit
} -match near -result {fF 1000.0 ohm 1000.0}

# ==============================================================================
# Fixtures and OpenSTA
# ==============================================================================

test spefcheck-fixtures-1 {the committed fixtures are what the generator writes} -body {
    ab::spefcheck committed $kit [ab::spefcheck fixtures $kit]
} -result {}

test spefcheck-fixtures-2 {a tree that differs from its committed file is named} -body {
    set nets [ab::spefcheck fixtures $kit]
    set ladder [lindex $nets 0]
    dict set ladder caps ladder:1 9.0
    ab::spefcheck committed $kit [lreplace $nets 0 0 $ladder]
} -result {{committed fixture ladder.spef differs from what tests/cases/spef/generate.tcl writes}}

test spefcheck-fixtures-3 {a fixture without its tree is named} -body {
    ab::spefcheck committed $kit [lrange [ab::spefcheck fixtures $kit] 1 end]
} -result {{committed fixture ladder.spef has no tree in tests/cases/spef/generate.tcl} {committed fixture ladder.v has no tree in tests/cases/spef/generate.tcl}}

test spefcheck-sta-1 {OpenSTA's pi of the ladder D_NET equals ab::pi on both edges at tt} -body {
    set rows [ab::spefcheck run $kit [file join $scratch run] -fixtures [lrange [ab::spefcheck fixtures $kit] 0 0]]
    lmap row $rows {list [dict get $row form] [dict get $row edge] [dict get $row pass]}
} -result {{dnet fall 1} {dnet rise 1} {rnet fall 0} {rnet rise 1}}

# The ladder's SPEF with a receiver that its netlist lacks
proc StaVariables {folder spefText} {
    set net [lindex [ab::spefcheck fixtures $::kit] 0]
    file mkdir $folder
    Spit [file join $folder ladder.v] [ab::net verilog $::kit $net]
    Spit [file join $folder ladder.spef] $spefText
    return [dict create kit_lib [dict get $::kit lib] \
        own_libs [glob -directory [file join $::root liberty tt] *.lib] \
        verilog [file join $folder ladder.v] top ladder spef [file join $folder ladder.spef] \
        from u0/A to u0/Y]
}

test spefcheck-sta-2 {an OpenSTA warning fails the run with the warning} -body {
    set net [lindex [ab::spefcheck fixtures $kit] 0]
    ab::net load net ladder:2 u9:A sky130_fd_sc_hd__inv_1
    set folder [file join $scratch warned]
    ab::sta run pi.tcl $folder [StaVariables $folder [ab::spef write ladder [list $net]]]
} -returnCodes error -match glob -result {OpenSTA on *: Warning * u9 not found*}

test spefcheck-sta-3 {an OpenSTA error stops the run} -body {
    set folder [file join $scratch broken]
    ab::sta run pi.tcl $folder [dict replace [StaVariables $folder ""] top nosuchtop]
} -returnCodes error -match glob -result {OpenSTA on *: Error* nosuchtop is not a verilog module*}

# ==============================================================================
# Faults in a copy
# ==============================================================================
# Each patch is a deliberate test bug applied to a copy of the tree, and the
# check of the copy must fail on value.

proc CheckCopy {patch} {
    set copy [file join $::scratch [file rootname [file tail $patch]]]
    file delete -force $copy
    file mkdir $copy [file join $copy tests] [file join $copy signoff]
    foreach folder {bin lib sta liberty} {
        file copy [file join $::root $folder] [file join $copy $folder]
    }
    file copy [file join $::root tests cases] [file join $copy tests cases]
    file copy [file join $::root signoff pending] [file join $copy signoff pending]
    CopyExtracted $copy
    exec patch -p1 -s -d $copy -i $patch
    set failed [catch {exec tclsh8.6 [file join $copy bin abceff] check spef -corner tt \
        -out [file join $copy build spefcheck] 2>@1} output]
    return [list $failed [lsort -unique [regexp -all -inline {(?:C2|C1|Rpi) off by} $output]]]
}

test spefcheck-fault-1 {C_near and C_far swapped in ab::pi fail the check on value} -body {
    CheckCopy [file join $here faults spefcheck_pi_swap.patch]
} -result {1 {{C1 off by} {C2 off by}}}

test spefcheck-fault-2 {R_pi doubled in the R_NET writer fails the check on value} -body {
    CheckCopy [file join $here faults spefcheck_rnet_rpi.patch]
} -result {1 {{Rpi off by}}}

# Every resistance times 1000 scales R_pi by 1000 and leaves the split of
# the capacitance as it was.
test spefcheck-fault-3 {the SPEF resistance fault fails the check on value} -body {
    CheckCopy [file join $here faults spef_resistance.patch]
} -result {1 {{Rpi off by}}}

file delete -force $scratch
cleanupTests
