# ------------------------------------------------------------------------------
# hand.test    figures against hand calculations
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]

set scratch [file join [temporaryDirectory] hand-[pid]]
file mkdir $scratch

# ==============================================================================
# Pin capacitance of a 2 fF capacitor
# ==============================================================================
# The cell is replaced by a 2 fF capacitor on A and an ideal inverting
# follower on Y, so the charge the source delivers over a full swing is
# exactly 2 fF times vdd.

proc capacitorJob {corner} {
    set kit [ab::kit open -corner $corner]
    set header [ab::kit header $kit]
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
    return [ab::arc::JobFor $kit $header $cell]
}

proc capacitance {corner} {
    global scratch
    set job [capacitorJob $corner]
    set points [ab::arc::CapPoints $job A]
    set batches [ab::deck batches $job $points hand]
    set results [ab::bench run [lmap batch $batches {dict remove $batch source}] \
        -build [file join $scratch build] -jobs 2]
    set figures {}
    foreach batch $batches result $results {
        foreach point [dict get $batch source] {
            set derived [ab::deck derive $job $point [dict get $result [dict get $point key]]]
            set farads [expr {[dict get $derived charge] / [dict get $job header nom_voltage]}]
            lappend figures [dict get $point input_edge] [expr {$farads * 1e15}]
        }
    }
    return $figures
}

test hand-capacitance-1 {a 2 fF capacitor measures 2 fF on both edges at tt} -body {
    set result {}
    foreach {edge femtofarads} [capacitance tt] {
        lappend result $edge [expr {abs($femtofarads - 2.0) < 0.002}]
    }
    set result
} -result {rise 1 fall 1}

test hand-capacitance-2 {the same at ss, where vdd is 1.6 V} -body {
    set result {}
    foreach {edge femtofarads} [capacitance ss] {
        lappend result $edge [expr {abs($femtofarads - 2.0) < 0.002}]
    }
    set result
} -result {rise 1 fall 1}

# ==============================================================================
# Delay and transition from the raw waveform
# ==============================================================================
# One nand3_1 point is run twice from the same deck: once through the bench
# and its .meas lines, once with the fine run's waveform written out. The
# crossings are then found here by linear interpolation of the raw samples.

proc rawPoint {} {
    global scratch
    set kit [ab::kit open -corner tt]
    set job [ab::arc::Job $kit nand3_1]
    set arc [lindex [dict get $job arcs] 0]
    set point [ab::arc::Point $arc [lindex [dict get $arc states] 0] fall 0.122474 0.0085584600]
    set batch [lindex [ab::deck batches $job [list $point] raw] 0]
    set benchPoint [lindex [dict get $batch points] 0]

    set result [lindex [ab::bench run [list [dict remove $batch source]] \
        -build [file join $scratch build] -jobs 1] 0]
    set measured [ab::deck derive $job $point [dict get $result [dict get $point key]]]

    # the same deck, with the fine waveform written after the measures
    set folder [file join $scratch raw]
    file mkdir $folder
    set text [ab::bench render [dict get $batch template] [dict get $batch map] [list $benchPoint]]
    set wave [file join $folder wave.txt]
    set print "print [join $ab::deck::measures " "]"
    set text [string map [list $print "$print\nwrdata $wave v([dict get $benchPoint map @OUT@])"] $text]
    set channel [open [file join $folder deck.sp] w]
    puts $channel $text
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts -nonewline $channel [ab::cache spiceinit]
    close $channel
    exec env -C $folder ngspice -b deck.sp >& [file join $folder deck.log]

    set samples {}
    set channel [open $wave r]
    foreach line [split [read $channel] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 2} {
            lappend samples {*}$fields
        }
    }
    close $channel
    return [list $job $point $benchPoint $measured $samples]
}

proc crossing {samples level} {
    set previousTime ""
    foreach {time value} $samples {
        if {$previousTime ne "" && ($previousValue - $level) * ($value - $level) <= 0 && $value != $previousValue} {
            return [expr {$previousTime + ($level - $previousValue) * ($time - $previousTime) / ($value - $previousValue)}]
        }
        set previousTime $time
        set previousValue $value
    }
    error "the waveform never crosses $level"
}

test hand-raw-1 {delay and transition of one point match the raw waveform} -body {
    lassign [rawPoint] job point benchPoint measured samples
    set map [dict get $benchPoint map]

    # input A rises from 0 to 1.8 V over slew / 0.6, starting at 10 ps
    set ramp [expr {0.122474e-9 / 0.6}]
    set inputCrossing [expr {10e-12 + 0.5 * $ramp}]
    set t50 [crossing $samples 0.9]
    set t80 [crossing $samples 1.44]
    set t20 [crossing $samples 0.36]
    set delay [expr {($t50 - $inputCrossing) * 1e9}]
    set transition [expr {($t20 - $t80) * 1e9}]
    list \
        [expr {abs($delay / [dict get $measured delay] - 1.0) < 0.001}] \
        [expr {abs($transition / [dict get $measured transition] - 1.0) < 0.001}] \
        [expr {$t80 < $t50 && $t50 < $t20}]
} -result {1 1 1}

# ==============================================================================
# max_capacitance against the committed tables
# ==============================================================================
# max_capacitance must be the load at which the worst transition row, among
# input slews at or below default_max_transition, reaches that limit. Each row
# is interpolated linearly in load at the written value, here by hand.

proc maxcapCheck {corner cell} {
    global here
    set path [file join [file dirname $here] liberty $corner sky130_fd_sc_hd__$cell.lib]
    set channel [open $path r]
    set tree [ab::liberty parse [read $channel] $path]
    close $channel
    set library [ab::liberty group $tree library]
    set limit [ab::liberty attr $library default_max_transition]
    set pin [ab::liberty group [ab::liberty group $library cell] pin Y]
    set written [ab::liberty attr $pin max_capacitance]

    set reached 0
    set lastLoad 1
    foreach timing [ab::liberty groups $pin timing] {
        foreach kind {rise_transition fall_transition} {
            set table [ab::liberty table [ab::liberty group $timing $kind]]
            set loads [dict get $table index_2]
            foreach slew [dict get $table index_1] row [dict get $table values] {
                if {$slew > $limit} continue
                for {set j 1} {$j < [llength $loads]} {incr j} {
                    if {[lindex $loads $j] >= $written} break
                }
                set x0 [lindex $loads $j-1]
                set x1 [lindex $loads $j]
                set value [expr {[lindex $row $j-1] + ([lindex $row $j] - [lindex $row $j-1])
                                 * ($written - $x0) / ($x1 - $x0)}]
                if {$value > $limit * 1.001} {
                    return "row at slew $slew reaches $value ns at $written pF"
                }
                if {abs($value - $limit) <= $limit * 0.001} {
                    set reached 1
                }
            }
            if {$written < [lindex $loads end]} {
                set lastLoad 0
            }
        }
    }
    if {!$reached && !$lastLoad} {
        return "no row reaches $limit ns at $written pF, and it is not the last load"
    }
    return ok
}

test hand-maxcap-1 {nand3_1 Y max_capacitance at tt} -body {
    maxcapCheck tt nand3_1
} -result ok

test hand-maxcap-2 {nand3_1 Y max_capacitance at ss} -body {
    maxcapCheck ss nand3_1
} -result ok

# ==============================================================================
# Pin capacitance of nand3_1 from a second deck
# ==============================================================================
# The pin is driven through a 0 V ammeter with the other two inputs high. It
# rises at 50 ps and falls at 1 ns, Y and the ammeter current are written out,
# and the current is integrated here by the trapezoid rule.

set pinCorners {
    tt  {section tt  temperature 25   vdd 1.8  library sky130_fd_sc_hd__tt_025C_1v80.lib}
    ss  {section ss  temperature 100  vdd 1.6  library sky130_fd_sc_hd__ss_100C_1v60.lib}
}

# Each committed figure must lie within 0.1% of the measured one, which is
# four times the largest difference seen (0.023% on A at ss).
set pinTolerance 1e-3

# third input slew (ns) and the loads (pF) of the kit grid of PIN to Y
proc kitGrid {corner pin} {
    global pinCorners
    set path [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib \
        [dict get $pinCorners $corner library]]
    set text [Slurp $path]
    set start [string first {cell ("sky130_fd_sc_hd__nand3_1")} $text]
    regexp -indices -start [expr {$start + 1}] {\n\s*cell\s*\(} $text next
    set tree [ab::liberty parse [string range $text $start [lindex $next 0]] "$path nand3_1"]

    set output [ab::liberty group [ab::liberty group $tree cell] pin Y]
    foreach timing [ab::liberty groups $output timing] {
        if {[ab::liberty attr $timing related_pin] eq $pin} {
            set table [ab::liberty table [ab::liberty group $timing cell_rise]]
            return [list [lindex [dict get $table index_1] 2] [dict get $table index_2]]
        }
    }
    error "$path: no timing of nand3_1 Y from $pin"
}

# samples of one run as time, ammeter current and Y
proc pinRun {corner pin slew load} {
    global pinCorners scratch
    set setting [dict get $pinCorners $corner]
    set vdd [dict get $setting vdd]
    set extracted [file join [ab::kit extracted] sky130_fd_sc_hd__nand3_1.spice]
    if {![regexp {\.subckt sky130_fd_sc_hd__nand3_1 .*?\.ends} [Slurp $extracted] subckt]} {
        error "$extracted holds no subcircuit of nand3_1"
    }

    set node [string tolower $pin]
    set inputs [lmap input {A B C} {expr {$input eq $pin ? $node : "vpwr"}}]
    set ramp [expr {$slew * 1e-9 / 0.6}]
    set riseEnd [format %.6g [expr {50e-12 + $ramp}]]
    set fallEnd [format %.6g [expr {1e-9 + $ramp}]]

    # Tolerances are tightened because at the defaults the integrated charge
    # moves by about 0.03% with the time step.
    set deck [join [list \
        "nand3_1 pin $pin charge through an ammeter" \
        ".lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] [dict get $setting section]" \
        ".option scale=1e-6" \
        ".option reltol=1e-5 abstol=1e-15 chgtol=1e-18" \
        ".temp [dict get $setting temperature]" \
        "" \
        $subckt \
        "" \
        "vpwr     vpwr  0      $vdd" \
        "vdrive   drive 0      pwl(0 0 50p 0 $riseEnd $vdd 1n $vdd $fallEnd 0)" \
        "vammeter drive $node  0" \
        "cload    y     0      ${load}p" \
        "xdut [join $inputs] 0 0 vpwr vpwr y sky130_fd_sc_hd__nand3_1" \
        "" \
        ".control" \
        "tran 1p 2n" \
        "set wr_singlescale" \
        "wrdata run.txt i(vammeter) v(y)" \
        ".endc" \
        ".end"] \n]

    # run
    set folder [file join $scratch pincap-$pin-$corner]
    file delete -force $folder
    file mkdir $folder
    Spit [file join $folder deck.sp] $deck\n
    Spit [file join $folder .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    exec env -C $folder ngspice -b deck.sp >& [file join $folder deck.log]

    set samples {}
    foreach line [split [Slurp [file join $folder run.txt]] \n] {
        if {[llength $line] == 3} {
            lappend samples {*}$line
        }
    }
    return $samples
}

# charge (C) of the current, linear between samples, from one time to another
proc pinIntegral {samples from to} {
    if {$to > [lindex $samples end-2]} {
        error "the run ends at [lindex $samples end-2] s, before $to s"
    }
    set total 0.0
    set previousTime ""
    foreach {time current voltage} $samples {
        if {$previousTime ne "" && $time > $from && $previousTime < $to} {
            set slope [expr {($current - $previousCurrent) / ($time - $previousTime)}]
            set left [expr {max($previousTime, $from)}]
            set right [expr {min($time, $to)}]
            set total [expr {$total + 0.5 * ($right - $left)
                * (2.0 * $previousCurrent + $slope * ($left + $right - 2.0 * $previousTime))}]
        }
        set previousTime $time
        set previousCurrent $current
    }
    return $total
}

# End of the charge window of an input edge that starts at START. It is the
# arc bench's: the last of the ramp end and the 20% and 80% crossings of Y,
# plus four 20-80% spans and 20 ps.
proc pinWindowEnd {samples start ramp vdd} {
    set output {}
    foreach {time current voltage} $samples {
        if {$time >= $start} {
            lappend output $time $voltage
        }
    }
    set low [crossing $output [expr {0.2 * $vdd}]]
    set high [crossing $output [expr {0.8 * $vdd}]]
    return [expr {max($start + $ramp, $low, $high) + 4.0 * abs($high - $low) + 20e-12}]
}

# Charge over each edge divided by vdd (fF): rise and fall end with the arc
# bench's window, riseRun and fallRun run to the middle and the end of the run.
proc pinCharge {corner pin} {
    global pinCorners
    set vdd [dict get $pinCorners $corner vdd]
    lassign [kitGrid $corner $pin] slew loads
    set samples [pinRun $corner $pin $slew [lindex $loads 0]]
    set ramp [expr {$slew * 1e-9 / 0.6}]
    set scale [expr {1e15 / $vdd}]
    set riseEnd [pinWindowEnd $samples 50e-12 $ramp $vdd]
    set fallEnd [pinWindowEnd $samples 1e-9 $ramp $vdd]
    return [dict create \
        rise     [expr { [pinIntegral $samples 0.0 $riseEnd] * $scale}] \
        fall     [expr {-[pinIntegral $samples 1e-9 $fallEnd] * $scale}] \
        riseRun  [expr { [pinIntegral $samples 0.0 1e-9] * $scale}] \
        fallRun  [expr {-[pinIntegral $samples 1e-9 2e-9] * $scale}]]
}

# rise and fall capacitance (fF) of a pin in the committed library
proc committedPin {corner pin} {
    global here
    set path [file join [file dirname $here] liberty $corner sky130_fd_sc_hd__nand3_1.lib]
    set tree [ab::liberty parse [Slurp $path] $path]
    set cell [ab::liberty group [ab::liberty group $tree library] cell]
    set group [ab::liberty group $cell pin $pin]
    return [dict create \
        rise [expr {[ab::liberty attr $group rise_capacitance] * 1e3}] \
        fall [expr {[ab::liberty attr $group fall_capacitance] * 1e3}]]
}

proc pinAgrees {committed measured} {
    global pinTolerance
    return [expr {abs($committed / $measured - 1.0) <= $pinTolerance}]
}

# Each edge against its measured figure, then the committed pair swapped,
# which must miss on at least one edge.
proc pinCompare {committed measured} {
    set result {}
    foreach edge {rise fall} {
        set written [dict get $committed $edge]
        set figure [dict get $measured $edge]
        if {[pinAgrees $written $figure]} {
            lappend result $edge ok
        } else {
            lappend result $edge [format "%.5f fF committed, %.5f fF measured" $written $figure]
        }
    }
    if {[pinAgrees [dict get $committed fall] [dict get $measured rise]]
        && [pinAgrees [dict get $committed rise] [dict get $measured fall]]} {
        lappend result swap passes
    } else {
        lappend result swap fails
    }
    return $result
}

# ------------------------------------------------------------------------------
# Pin A
# ------------------------------------------------------------------------------
# Rise and fall both measure the charge on A between the same two settled
# states, so they agree to 1e-6 here and a swap of the two cannot be caught on
# A. Their agreement within 0.01% is checked instead, to show that each half
# of the run reaches a settled output. At ss the ramp ends 182 ps into its
# half and Y is within 10% of the rail by 210 ps, and the current left at the
# end of the half carries less than 1e-5 of the charge.

proc pinCheck {corner} {
    set measured [pinCharge $corner A]
    set rise [dict get $measured riseRun]
    set fall [dict get $measured fallRun]
    set committed [committedPin $corner A]

    set result {}
    foreach edge {rise fall} figure [list $rise $fall] {
        set written [dict get $committed $edge]
        if {[pinAgrees $written $figure]} {
            lappend result $edge ok
        } else {
            lappend result $edge "$written fF committed, $figure fF measured"
        }
    }
    if {abs($rise - $fall) <= 1e-4 * $rise} {
        lappend result settled ok
    } else {
        lappend result settled "rise $rise fF, fall $fall fF"
    }
    return $result
}

test hand-pincap-1 {nand3_1 A rise and fall capacitance against a second deck at tt} -body {
    pinCheck tt
} -result {rise ok fall ok settled ok}

test hand-pincap-2 {the same at ss} -body {
    pinCheck ss
} -result {rise ok fall ok settled ok}

# ------------------------------------------------------------------------------
# Pin B
# ------------------------------------------------------------------------------
# The charge of a falling B never settles within a run. With B low, the node
# between the A and B transistors charges through A below threshold towards
# its DC level (1.41 V at tt) for microseconds, and draws charge through the
# gate of B all the while. At tt the fall measures 1.9902 fF when integrated
# to the window end (235 ps), 1.9978 fF to 1 ns and 2.0174 fF to 1 us, while
# the rise is 2.0216 fF at every one of these times. Both decks therefore
# stop at the window end of the arc bench, where rise and fall differ by 1.6%
# at tt and 2.0% at ss, so a swap of the two misses the tolerance.

test hand-pincap-3 {nand3_1 B rise and fall capacitance against a second deck at tt, swapped they fail} -body {
    pinCompare [committedPin tt B] [pinCharge tt B]
} -result {rise ok fall ok swap fails}

test hand-pincap-4 {the same at ss} -body {
    pinCompare [committedPin ss B] [pinCharge ss B]
} -result {rise ok fall ok swap fails}

test hand-pincap-5 {a committed figure just inside and just past the tolerance, above and below} -body {
    set measured {rise 2.0 fall 1.96}
    list \
        [pinCompare {rise 2.0019 fall 1.95805} $measured] \
        [pinCompare {rise 2.0021 fall 1.95803} $measured]
} -result {{rise ok fall ok swap fails} {rise {2.00210 fF committed, 2.00000 fF measured} fall {1.95803 fF committed, 1.96000 fF measured} swap fails}}

test hand-pincap-6 {a swapped pair misses both edges, and equal rise and fall cannot show a swap} -body {
    list \
        [pinCompare {rise 1.9903 fall 2.0217} {rise 2.0217 fall 1.9903}] \
        [pinCompare {rise 2.0565 fall 2.0565} {rise 2.0565 fall 2.0566}]
} -result {{rise {1.99030 fF committed, 2.02170 fF measured} fall {2.02170 fF committed, 1.99030 fF measured} swap passes} {rise ok fall ok swap passes}}

file delete -force $scratch
cleanupTests
