# ------------------------------------------------------------------------------
# play.test    tree bench decks, batches and second simulations
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*

source [file join [file dirname [file normalize [info script]]] common.tcl]

set scratch [Scratch play]
set tt [ab::kit open -corner tt]
set nand3 sky130_fd_sc_hd__nand3_1

# ==============================================================================
# Small nets
# ==============================================================================

proc ArcA {kit} {
    foreach arc [ab::arc list [ab::kit cell $kit nand3_1]] {
        if {[dict get $arc related_pin] eq "A"} {
            return $arc
        }
    }
}

# driver u0:Y, OHM to one node of FF wire capacitance, receivers on that node
proc Star {ohm fF receivers} {
    set net [ab::net create star u0:Y $::nand3]
    set node [ab::net segment net u0:Y $ohm $fF]
    foreach pin $receivers {
        ab::net load net $node $pin $::nand3
    }
    return $net
}

# driver u0:Y into 20 um of li1 with u1:A at its end and u2:B halfway
proc Line {kit} {
    set net [ab::net create line u0:Y $::nand3]
    set wire [ab::net wire $kit li1]
    set middle [ab::net route net [ab::net start net] 10 $wire]
    set end [ab::net route net $middle 10 $wire]
    ab::net load net $end u1:A $::nand3
    ab::net load net $middle u2:B $::nand3
    return $net
}

# every receiver at 2 fF with a 1 fF output load, held as STATES gives
proc Point {kit net edge slew states args} {
    set pins [dict create]
    set loads [dict create]
    foreach pin [ab::net loads $net] {
        dict set pins $pin [dict create capacitance 2.0 state [dict get $states $pin] load 1.0]
        dict set loads $pin 2.0
    }
    set reduction [ab::pi reduce $net $loads]
    set pi [dict create]
    foreach field {cnear rpi cfar} {
        dict set pi $field [dict get $reduction $field]
    }
    return [dict merge [dict create net $net cell nand3_1 arc [ArcA $kit] edge $edge \
        slew $slew state {B 1 C 1} pins $pins pi $pi] $args]
}

proc LinePoint {{edge fall} {slew 0.1}} {
    Point $::tt [Line $::tt] $edge $slew {u1:A {B 1 C 1} u2:B {A 1 C 1}}
}

proc Refused {script} {
    set code [catch {uplevel 1 $script} message options]
    return [list $code [lindex [dict get $options -errorcode] 0] $message]
}

# ==============================================================================
# Garbled points
# ==============================================================================

test play-refuse-1 {pins that lack a load pin of the net are refused, naming it} -body {
    set point [LinePoint]
    dict unset point pins u2:B
    Refused {ab::play batches $tt [list [LinePoint] $point]}
} -result {1 ABCEFF {ab::play: point 2 (net line): pins has no entry for load u2:B of the net}}

test play-refuse-2 {a pi without one of its fields is refused, naming the field} -body {
    set point [LinePoint]
    dict unset point pi rpi
    Refused {ab::play batches $tt [list $point]}
} -result {1 ABCEFF {ab::play: point 1 (net line): pi has no rpi (accepted: cnear and cfar in fF, rpi in ohm)}}

test play-refuse-3 {a garbled pi value, a negative one and a pin outside the net are refused} -body {
    set garbled [LinePoint]
    dict set garbled pi cfar 3.1fF
    set negative [LinePoint]
    dict set negative pi rpi -1
    set extra [LinePoint]
    dict set extra pins u9:A {capacitance 2.0 state {B 1 C 1} load 1.0}
    list [lindex [Refused {ab::play batches $tt [list $garbled]}] 2] \
        [lindex [Refused {ab::play batches $tt [list $negative]}] 2] \
        [lindex [Refused {ab::play batches $tt [list $extra]}] 2]
} -result {{ab::play: point 1 (net line): pi cfar '3.1fF' is not a number of at least 0} {ab::play: point 1 (net line): pi rpi '-1' is not a number of at least 0} {ab::play: point 1 (net line): pins names u9:A, which is not a load of the net}}

test play-refuse-4 {a receiver record without a load, or a state short of an input, is refused} -body {
    set noLoad [LinePoint]
    dict unset noLoad pins u1:A load
    set short [LinePoint]
    dict set short pins u2:B state {A 1}
    set level [LinePoint]
    dict set level pins u2:B state {A 1 C 2}
    list [lindex [Refused {ab::play batches $tt [list $noLoad]}] 2] \
        [lindex [Refused {ab::play batches $tt [list $short]}] 2] \
        [lindex [Refused {ab::play batches $tt [list $level]}] 2]
} -result {{ab::play: point 1 (net line): load u1:A has no load (accepted: capacitance, state, load)} {ab::play: point 1 (net line): load u2:B state has no level for input C (it needs A, C)} {ab::play: point 1 (net line): load u2:B state holds C at '2', not 0 or 1}}

test play-refuse-5 {a driver state outside the arc's sensitizing states is refused} -body {
    lindex [Refused {ab::play batches $tt [list [dict replace [LinePoint] state {B 0 C 1}]]}] 2
} -result {ab::play: point 1 (net line): driver state B 0 C 1 is not a sensitizing state of arc A to Y}

test play-refuse-6 {a net whose driver is not the arc's output is refused} -body {
    set net [ab::net create other u0:B $nand3]
    ab::net load net [ab::net segment net u0:B 1.0 1.0] u1:A $nand3
    lindex [Refused {ab::play batches $tt [list [Point $tt $net fall 0.1 {u1:A {B 1 C 1}}]]}] 2
} -result {ab::play: point 1 (net other): the net's driver u0:B is not the arc's output Y}

test play-refuse-7 {an arc that is not a dict is refused} -body {
    lindex [Refused {ab::play batches $tt [list [dict replace [LinePoint] arc {Y A}]]}] 2
} -result {ab::play: point 1 (net line): arc has no output (an arc as ab::arc list gives it)}

test play-refuse-8 {an empty point list is refused} -body {
    Refused {ab::play batches $tt {}}
} -result {1 ABCEFF {ab::play batches: no points given (a list of point dicts)}}

# ==============================================================================
# Deck text
# ==============================================================================

proc Rendered {points} {
    set batch [lindex [ab::play batches $::tt $points] 0]
    ab::bench render [dict get $batch template] [dict get $batch map] [dict get $batch points]
}

test play-deck-1 {every receiver is written with the state it is held at} -body {
    set deck [Rendered [list [Point $tt [Line $tt] fall 0.1 {u1:A {B 1 C 1} u2:B {A 1 C 0}}]]]
    list [regexp -line {^\* receiver u1:A sky130_fd_sc_hd__nand3_1 held at B=1 C=1,} $deck] \
        [regexp -line {^\* receiver u2:B sky130_fd_sc_hd__nand3_1 held at A=1 C=0,} $deck] \
        [regexp -all -line {^alterparam lh_1_[bc]=1\.8$} $deck] \
        [regexp -line {^alterparam lh_2_a=1\.8$} $deck] [regexp -line {^alterparam lh_2_c=0$} $deck]
} -result {1 1 2 1 1}

test play-deck-2 {the title, three drivers, two receivers and no zero resistor} -body {
    set deck [Rendered [list [LinePoint]]]
    list [lindex [split $deck \n] 0] \
        [regexp -all -line {^xdrv_(real|tree|pi) } $deck] \
        [regexp -all -line {^xrcv_[0-9]+ } $deck] \
        [regexp -all -line {^\.subckt } $deck] \
        [regexp -all -line {^r\S+ \S+ \S+ 0$} $deck] \
        [regexp -all -line {^cpin_[0-9]+ } $deck]
} -result {{abceff tree bench nand3_1 tt} 3 2 1 0 2}

test play-deck-3 {points of one net and cell share a deck, another net gets its own} -body {
    set points [list [LinePoint fall 0.1] [LinePoint rise 0.1] [LinePoint fall 0.2] \
        [Point $tt [Star 1.0 8.0 u1:A] fall 0.1 {u1:A {B 1 C 1}}]]
    lmap batch [ab::play batches $tt $points -label unit] {
        list [dict get $batch name] [llength [dict get $batch points]] \
            [lmap source [dict get $batch source] {lindex $source 0}]
    }
} -result {{{unit line nand3_1 batch 1} 3 {0 1 2}} {{unit star nand3_1 batch 1} 1 3}}

test play-deck-4 {a point given twice runs once and feeds both places} -body {
    set batch [lindex [ab::play batches $tt [list [LinePoint] [LinePoint]]] 0]
    list [llength [dict get $batch points]] [lmap source [dict get $batch source] {lrange $source 0 1}]
} -result {1 {{0 Y/A/neg/B1C1/fall/0.1} {1 Y/A/neg/B1C1/fall/0.1}}}

test play-deck-5 {one key with other pin values gets a suffix} -body {
    set other [LinePoint]
    dict set other pins u1:A capacitance 2.5
    set batch [lindex [ab::play batches $tt [list [LinePoint] $other]] 0]
    lmap point [dict get $batch points] {dict get $point key}
} -result {Y/A/neg/B1C1/fall/0.1 Y/A/neg/B1C1/fall/0.1.2}

test play-deck-6 {a zero R_pi folds C_far into C_near} -body {
    set point [LinePoint]
    dict set point pi {cnear 4.0 rpi 0 cfar 1.5}
    set deck [Rendered [list $point]]
    list [regexp -line {^alterparam cnear=5.5e-15$} $deck] [regexp -line {^alterparam cfar=0$} $deck] \
        [regexp -line {^alterparam rpi=1$} $deck]
} -result {1 1 1}

test play-deck-7 {a leading zero is read as decimal, not octal} -body {
    set point [LinePoint]
    dict set point pins u1:A capacitance 08
    dict set point slew 0.10
    set deck [Rendered [list $point]]
    list [regexp -line {^alterparam pc_1=8e-15$} $deck] [regexp -line {^alterparam ramp=1.66667e-10$} $deck]
} -result {1 1}

# ==============================================================================
# Node and point cap
# ==============================================================================
# Four points of one circuit: with the cap one node-point above or at nodes
# times four they share one batch, and one node-point below it they split
# three and one.

test play-cap-1 {a batch just past the cap is split, one just below or at it is not} -setup {
    set saved $ab::play::nodePoints
} -body {
    set points [lmap slew {0.05 0.1 0.2 0.4} {LinePoint fall $slew}]
    set nodes [dict get [ab::play::Circuit $tt [lindex $points 0]] nodes]
    set counts {}
    foreach cap [list [expr {4 * $nodes + 1}] [expr {4 * $nodes}] [expr {4 * $nodes - 1}]] {
        set ab::play::nodePoints $cap
        lappend counts [lmap batch [ab::play batches $tt $points] {llength [dict get $batch points]}]
    }
    list [expr {$nodes > 40}] $counts
} -cleanup {
    set ab::play::nodePoints $saved
} -result {1 {4 4 {3 1}}}

test play-cap-2 {a circuit bigger than the cap alone gets one point a batch} -setup {
    set saved $ab::play::nodePoints
} -body {
    set points [lmap slew {0.05 0.1} {LinePoint fall $slew}]
    set ab::play::nodePoints 10
    lmap batch [ab::play batches $tt $points] {llength [dict get $batch points]}
} -cleanup {
    set ab::play::nodePoints $saved
} -result {1 1}

test play-cap-3 {receiver transistor nodes and net nodes of the three copies are counted} -body {
    # nand3_1 has 10 nodes on its transistor lines: A, B, C, Y, the four
    # supplies and two internal nodes
    set driver [ab::deck::NodeCount [dict get [ab::kit cell $tt nand3_1] subckt]]
    set one [dict get [ab::play::Circuit $tt [Point $tt [Star 1.0 8.0 u1:A] fall 0.1 {u1:A {B 1 C 1}}]] nodes]
    set two [dict get [ab::play::Circuit $tt [Point $tt [Star 1.0 8.0 {u1:A u2:A}] fall 0.1 {u1:A {B 1 C 1} u2:A {B 1 C 1}}]] nodes]
    # star: driver and one node in each of the tree and real copies, the pi's two
    list $driver [expr {$one - (3 * $driver + 2 * 2 + 2 + $driver + 1)}] [expr {$two - $one}]
} -result {10 0 11}

# ==============================================================================
# Output checks
# ==============================================================================

proc Values {edge args} {
    set values [dict create]
    foreach copy {real tree pi} {
        if {$edge eq "fall"} {
            dict set values ${copy}_t80 1e-10
            dict set values ${copy}_t50 1.2e-10
            dict set values ${copy}_t20 1.4e-10
            dict set values ${copy}_vend 0.0
        } else {
            dict set values ${copy}_t20 1e-10
            dict set values ${copy}_t50 1.2e-10
            dict set values ${copy}_t80 1.4e-10
            dict set values ${copy}_vend 1.8
        }
    }
    return [dict merge $values $args]
}

set checkPoint [dict create edge fall map {@V20@ 0.36 @V50@ 0.9 @V80@ 1.44}]

test play-check-1 {crossings in order in every copy pass} -body {
    list [ab::play check $checkPoint [Values fall]] \
        [ab::play check [dict replace $checkPoint edge rise] [Values rise]]
} -result {{} {}}

test play-check-2 {an out-of-order crossing fails in whichever copy it lies} -body {
    lmap copy {real tree pi} {
        ab::play check $checkPoint [Values fall ${copy}_t20 1.1e-10]
    }
} -result {{real copy: falling output crosses its thresholds out of order (1e-10 1.2e-10 1.1e-10)} {tree copy: falling output crosses its thresholds out of order (1e-10 1.2e-10 1.1e-10)} {pi copy: falling output crosses its thresholds out of order (1e-10 1.2e-10 1.1e-10)}}

test play-check-3 {a copy that ends just short of its far threshold fails} -body {
    list [ab::play check $checkPoint [Values fall pi_vend 0.3601]] \
        [ab::play check $checkPoint [Values fall pi_vend 0.36]] \
        [ab::play check [dict replace $checkPoint edge rise] [Values rise real_vend 1.4399]]
} -result {{pi copy: falling output ends at 0.3601 V, above the lower slew threshold} {} {real copy: rising output ends at 1.4399 V, below the upper slew threshold}}

# A log as ngspice prints it for the line's point, read by the bench's parser
# with the tree check.
proc Parsed {values} {
    set batch [lindex [ab::play batches $::tt [list [LinePoint]]] 0]
    set benchPoint [lindex [dict get $batch points] 0]
    set key [dict get $benchPoint key]
    set log "@begin $key\n"
    dict for {name value} $values {
        append log "$name = $value\n"
    }
    append log "@end $key\n"
    set outcome [dict get [ab::bench::parse $log [list $benchPoint] ab::play::check] $key]
    expr {[dict get $outcome ok] ? "ok" : [dict get $outcome reason]}
}

proc LineValues {args} {
    set values [Values fall]
    foreach sink {1 2} {
        dict set values real_s$sink 1.3e-10
        dict set values tree_s$sink 1.3e-10
        dict set values real_q$sink -1e-15
    }
    return [dict merge $values $args]
}

test play-parse-1 {a full log passes, a garbled or missing sink value and a bad copy fail} -body {
    list [Parsed [LineValues]] [Parsed [LineValues tree_s2 1.3e-10x]] \
        [Parsed [dict remove [LineValues] real_q1]] [Parsed [LineValues pi_t80 1.5e-10]]
} -result {ok {tree_s2 garbled (1.3e-10x)} {real_q1 missing} {pi copy: falling output crosses its thresholds out of order (1.5e-10 1.2e-10 1.4e-10)}}

# ==============================================================================
# Stop time of the fine run
# ==============================================================================
# The span and latest-crossing lines of a point run in ngspice on crossing
# times set by hand, in a deck of one resistor. The fine step comes from the shortest
# driver-pin span, and the fine run ends past the latest crossing of every
# driver pin and sink. The line holds u1:A as sink 1 and u2:B as sink 2.

proc Latest {values} {
    set batch [lindex [ab::play batches $::tt [list [LinePoint]]] 0]
    set map [dict get [lindex [dict get $batch points] 0] map]
    set lines [list "abceff span and latest" "rdummy dummy 0 1" "vdummy dummy 0 0" .control op]
    dict for {name value} $values {
        lappend lines "let $name = $value"
    }
    foreach line [split [dict get $map @COARSE@] \n] {
        if {![string match meas* $line]} {
            lappend lines $line
        }
    }
    lappend lines "let last = [dict get $map @TEND@]" {*}[split [dict get $map @LATEST@] \n] \
        "print span last" .endc .end
    set folder [file join $::scratch latest]
    file mkdir $folder
    Spit [file join $folder latest.sp] [join $lines \n]\n
    set log [exec env -C $folder HOME=$folder ngspice -b latest.sp 2>@1]
    set found {}
    foreach name {span last} {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $log -> value]} {
            error "no $name in the ngspice log:\n$log"
        }
        lappend found [format %.4g $value]
    }
    return $found
}

proc Crossings {args} {
    set values [dict create]
    foreach copy {real tree pi} {
        dict set values ${copy}_c20 200e-12
        dict set values ${copy}_c80 240e-12
    }
    foreach sink {1 2} {
        dict set values real_f$sink 210e-12
        dict set values tree_f$sink 210e-12
    }
    return [dict merge $values $args]
}

test play-latest-1 {the shortest driver span is taken in whichever copy it lies} -body {
    list [Latest [Crossings real_c80 230e-12 pi_c80 220e-12]] \
        [Latest [Crossings real_c80 220e-12 pi_c80 230e-12]] \
        [Latest [Crossings tree_c20 225e-12]]
} -result {{2e-11 2.4e-10} {2e-11 2.4e-10} {1.5e-11 2.4e-10}}

test play-latest-2 {the latest crossing is taken from a driver pin or a sink, either order} -body {
    list [Latest [Crossings tree_f2 300e-12 pi_c80 260e-12]] \
        [Latest [Crossings tree_f2 260e-12 pi_c80 300e-12]] \
        [Latest [Crossings real_f1 310e-12]]
} -result {{4e-11 3e-10} {4e-11 3e-10} {4e-11 3.1e-10}}

test play-latest-3 {crossings before the ramp ends leave the ramp end} -body {
    set values [dict create]
    dict for {name value} [Crossings] {
        dict set values $name [expr {$value - 180e-12}]
    }
    lindex [Latest $values] 1
} -result {1.767e-10}

# ==============================================================================
# Figures
# ==============================================================================
# nand3_1 at tt, A rising at slew 0.1 ns: the ramp lasts 0.1 / 0.6 ns, so the
# input crosses 50% at 10 ps + 83.33 ps.

test play-derive-1 {delays, transitions, sink delays and charges by hand} -body {
    set values [Values fall real_t50 1.3e-10 tree_t20 1.5e-10 pi_t50 1.1e-10 \
        real_s1 1.6e-10 tree_s1 1.7e-10 real_q1 -1.4e-15 \
        real_s2 1.35e-10 tree_s2 1.25e-10 real_q2 -0.9e-15]
    set figures [ab::play derive $tt [LinePoint] $values]
    list [dict get $figures d_real] [dict get $figures s_real] [dict get $figures d_tree] \
        [dict get $figures s_tree] [dict get $figures d_pi] \
        [dict get $figures sinks_real] [dict get $figures sinks_tree] [dict get $figures charges_real]
} -match near -result {0.0366666666667 0.04 0.0266666666667 0.05 0.0166666666667 {u1:A 0.0666666666667 u2:B 0.0416666666667} {u1:A 0.0766666666667 u2:B 0.0316666666667} {u1:A 1.4e-15 u2:B 9e-16}}

test play-derive-2 {a missing sink value fails} -body {
    ab::play derive $tt [LinePoint] [dict remove [Values fall real_s1 1.6e-10 tree_s1 1.7e-10 real_q1 1e-15] real_s2]
} -returnCodes error -match glob -result {*real_s2*}

# ==============================================================================
# Second simulations
# ==============================================================================
# nand3_1 at tt, A to Y, B and C at 1, slew 0.1 ns, both output edges. One
# deck holds the star of a 1 ohm resistor to 8 fF with a 2 fF receiver pin
# (the tree copy) and a pure 10 fF capacitance (the pi copy). The arc bench
# runs the same points into a lumped 0.01 pF.

proc Within {expected actual share} {
    expr {abs($actual - $expected) <= $share * abs($expected)}
}

test play-second-1 {pi of a pure capacitance and a 1 ohm tree equal the lumped arc bench within 0.5%} -body {
    set job [ab::arc::Job $tt nand3_1]
    set arc [ArcA $tt]
    set lumped {}
    foreach edge {fall rise} {
        lappend lumped [ab::arc::Point $arc {B 1 C 1} $edge 0.1 0.01]
    }
    set batches [ab::deck batches $job $lumped second]
    set results [ab::bench run [lmap batch $batches {dict remove $batch source}] \
        -jobs 3 -build [file join $scratch build]]
    set measured [dict create]
    foreach result $results {
        set measured [dict merge $measured $result]
    }
    set reference [lmap point $lumped {
        ab::deck derive $job $point [dict get $measured [dict get $point key]]
    }]

    set points {}
    foreach edge {fall rise} {
        set point [Point $tt [Star 1.0 8.0 u1:A] $edge 0.1 {u1:A {B 1 C 1}}]
        dict set point pi {cnear 10.0 rpi 0.0 cfar 0.0}
        lappend points $point
    }
    set figures [ab::play run $tt $points -jobs 3 -build [file join $scratch build]]

    set verdicts {}
    foreach expected $reference figure $figures {
        foreach copy {pi tree} {
            lappend verdicts [Within [dict get $expected delay] [dict get $figure d_$copy] 0.005] \
                [Within [dict get $expected transition] [dict get $figure s_$copy] 0.005]
        }
    }
    set ::secondFigures [list $reference $figures]
    set verdicts
} -result {1 1 1 1 1 1 1 1}

# A net that is itself a pi (C_near at the driver, R_pi, C_far with the pin)
# has an exact pi, so the pi copy must give the tree copy's figures. The
# 20 kohm resistor shields most of the load, so a swapped or misplaced C_near
# and C_far moves the delay by far more than the bound.
test play-second-3 {the pi copy of a net that is a pi gives the tree copy's delay and transition} -body {
    set net [ab::net create exact u0:Y $::nand3]
    set near [ab::net segment net u0:Y 0.0 10.0]
    ab::net load net [ab::net segment net $near 20000.0 40.0] u1:A $::nand3
    set points [lmap edge {rise fall} {Point $::tt $net $edge 0.05 {u1:A {B 1 C 1}}}]
    set verdicts {}
    foreach point $points figure [ab::play run $::tt $points -jobs 2 -build [file join $scratch build]] {
        lappend verdicts [Within [dict get $figure d_pi] [dict get $figure d_tree] 0.001] \
            [Within [dict get $figure s_pi] [dict get $figure s_tree] 0.001] \
            [Near [dict get $point pi cnear] 10.0] [Near [dict get $point pi cfar] 42.0]
    }
    set verdicts
} -result {1 1 1 1 1 1 1 1}

# Design review R13: three nand3_1 receivers on one node at ss, u1:A and
# u3:A held at B = C = 1 and u2:A with B at 0. The charge each draws up to
# its own 50% crossing must differ by more than a tenth between the two
# states, far beyond the numerical noise, and be equal within 0.1% between
# the two receivers held alike. The driver takes a 0.5 ns input and 30 fF of
# wire, which puts its output edge near the 1 ns edge of the design review.
# The rising edge misses the tenth and stands in signoff/pending as
# own:check:r13-rise, so its case runs only under the listedMiss constraint.

proc R13 {edge} {
    set ss [ab::kit open -corner ss]
    set states {u1:A {B 1 C 1} u2:A {B 0 C 1} u3:A {B 1 C 1}}
    set net [Star 10.0 30.0 {u1:A u2:A u3:A}]
    set points [list [Point $ss $net $edge 0.5 $states]]
    set batch [lindex [ab::play batches $ss $points] 0]
    set deck [ab::bench render [dict get $batch template] [dict get $batch map] [dict get $batch points]]
    set written [regexp -all -line {^\* receiver u[13]:A sky130_fd_sc_hd__nand3_1 held at B=1 C=1,} $deck]
    lappend written [regexp -all -line {^\* receiver u2:A sky130_fd_sc_hd__nand3_1 held at B=0 C=1,} $deck]

    set figure [lindex [ab::play run $ss $points -jobs 3 -build [file join $::scratch build]] 0]
    set swing [expr {[dict get [ab::kit header $ss] nom_voltage] / 2.0}]
    lassign [lmap pin {u1:A u2:A u3:A} {
        expr {[dict get $figure charges_real $pin] / $swing * 1e15}
    }] held low twin
    lappend ::r13Figures [list $edge $held $low [dict get $figure s_real]]
    return [list $written [expr {$held > 1.1 * $low}] [Within $held $twin 0.001]]
}

test play-r13-1 {a receiver's held state moves its charge to 50% on a falling input, and the deck holds each state} -body {
    R13 fall
} -result {{2 1} 1 1}

test play-r13-2 {a receiver's held state moves its charge to 50% on a rising input} -constraints listedMiss -body {
    R13 rise
} -result {{2 1} 1 1}

if {![info exists ::keepScratch]} {file delete -force $scratch}
cleanupTests
