# ------------------------------------------------------------------------------
# arc.test    functions, arcs, side states, refinement and max_capacitance
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*

source [file join [file dirname [file normalize [info script]]] common.tcl]

# ==============================================================================
# Helpers
# ==============================================================================

proc Cell {name inputs outputs} {
    set pins {}
    foreach input $inputs {
        lappend pins [dict create name $input direction input]
    }
    foreach {output function} $outputs {
        lappend pins [dict create name $output direction output function $function]
    }
    return [dict create name $name pins $pins]
}

proc Arcs {cell} {
    lmap arc [ab::arc list $cell] {
        list [dict get $arc output] [dict get $arc related_pin] [dict get $arc timing_sense] \
            [dict get $arc states]
    }
}

# ==============================================================================
# Arcs
# ==============================================================================

test arc-list-1 {nand3 gives three negative arcs of one state} -body {
    Arcs [Cell nand3 {A B C} {Y "(!A) | (!B) | (!C)"}]
} -result {{Y A negative_unate {{B 1 C 1}}} {Y B negative_unate {{A 1 C 1}}}\
    {Y C negative_unate {{A 1 B 1}}}}

test arc-list-2 {xnor2 gives both senses for each input} -body {
    Arcs [Cell xnor2 {A B} {Y "(!A&!B) | (A&B)"}]
} -result {{Y A negative_unate {{B 0}}} {Y A positive_unate {{B 1}}}\
    {Y B negative_unate {{A 0}}} {Y B positive_unate {{A 1}}}}

test arc-list-3 {a buffer gives one positive arc with the empty state} -body {
    Arcs [Cell buffer A {X "(A)"}]
} -result {{X A positive_unate {{}}}}

test arc-list-4 {an inverter gives one negative arc} -body {
    Arcs [Cell inverter A {Y "(!A)"}]
} -result {{Y A negative_unate {{}}}}

set a221oi [Cell a221oi_2 {A1 A2 B1 B2 C1} \
    {Y "(!A1&!B1&!C1) | (!A1&!B2&!C1) | (!A2&!B1&!C1) | (!A2&!B2&!C1)"}]

test arc-list-5 {a221oi_2 A1 needs A2 high, C1 low and B1 B2 not both high} -body {
    lindex [Arcs $a221oi] 0
} -result {Y A1 negative_unate {{A2 1 B1 0 B2 0 C1 0} {A2 1 B1 0 B2 1 C1 0} {A2 1 B1 1 B2 0 C1 0}}}

test arc-list-6 {a221oi_2 state counts, 21 in all} -body {
    set counts [lmap arc [ab::arc list $a221oi] {
        list [dict get $arc related_pin] [dict get $arc timing_sense] [llength [dict get $arc states]]
    }]
    list $counts [tcl::mathop::+ {*}[lmap count $counts {lindex $count 2}]]
} -result {{{A1 negative_unate 3} {A2 negative_unate 3} {B1 negative_unate 3}\
    {B2 negative_unate 3} {C1 negative_unate 9}} 21}

test arc-list-7 {a221oi_2 C1 states leave both AND pairs low} -body {
    set states [dict get [lindex [ab::arc list $a221oi] 4] states]
    lsort -unique [lmap state $states {
        expr {!([dict get $state A1] && [dict get $state A2])
              && !([dict get $state B1] && [dict get $state B2])}
    }]
} -result 1

test arc-list-8 {fa_1 gives the arcs of both outputs} -body {
    set arcs [Arcs [Cell fa_1 {A B CIN} {
        COUT "(A&B) | (A&CIN) | (B&CIN)"
        SUM  "(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)"
    }]]
    list [llength $arcs] [lindex $arcs 0] [lrange [lindex $arcs 3] 0 2] [lrange [lindex $arcs 4] 0 2]
} -result {9 {COUT A positive_unate {{B 0 CIN 1} {B 1 CIN 0}}}\
    {SUM A negative_unate} {SUM A positive_unate}}

test arc-list-9 {an input the function ignores has no arc} -body {
    Arcs [Cell ignore {A B} {Y "A"}]
} -result {{Y A positive_unate {{B 0} {B 1}}}}

test arc-list-10 {a function naming a pin that is not an input fails} -body {
    ab::arc list [Cell broken {A B} {Y "A & D"}]
} -returnCodes error -result {broken Y: function names D, which is not an input}

test arc-list-11 {a function naming its own output fails} -body {
    ab::arc list [Cell loop {A B} {Y "A & Y"}]
} -returnCodes error -match glob -result {*function names Y, which is not an input}

test arc-list-12 {a garbled function fails} -body {
    ab::arc list [Cell garbled {A B} {Y "(A & B"}]
} -returnCodes error -match glob -result {*missing ')'}

# ==============================================================================
# Arcs of the kit's cells
# ==============================================================================
# The functions as the kit Liberty gives them.

set tt [ab::kit open -corner tt]

# The sensitizing states of a221oi_2, Y = !(A1&A2 | B1&B2 | C1), counted by
# hand: an input of an AND pair needs its partner at 1, the other pair not
# both 1 (3 of 4) and C1 at 0, so 3 states; C1 needs neither pair both 1,
# so 3 times 3 states.
test arc-kit-1 {a221oi_2 state counts from the kit function equal the hand count} -body {
    lmap arc [ab::arc list [ab::kit cell $tt a221oi_2]] {
        list [dict get $arc related_pin] [dict get $arc timing_sense] [llength [dict get $arc states]]
    }
} -result {{A1 negative_unate 3} {A2 negative_unate 3} {B1 negative_unate 3} {B2 negative_unate 3} {C1 negative_unate 9}}

test arc-kit-2 {a221oi_2 A1 states are those with A2 at 1, C1 at 0 and B1 B2 not both 1} -body {
    set arc [lindex [ab::arc list [ab::kit cell $tt a221oi_2]] 0]
    set hand {}
    foreach b1 {0 1} {
        foreach b2 {0 1} {
            if {!($b1 && $b2)} {
                lappend hand [lsort -stride 2 [list A2 1 B1 $b1 B2 $b2 C1 0]]
            }
        }
    }
    expr {[lsort [lmap state [dict get $arc states] {lsort -stride 2 $state}]] eq [lsort $hand]}
} -result 1

test arc-kit-3 {fa_1 holds both senses for SUM from each input and one for COUT} -body {
    set senses [dict create]
    foreach arc [ab::arc list [ab::kit cell $tt fa_1]] {
        dict lappend senses "[dict get $arc output] [dict get $arc related_pin]" [dict get $arc timing_sense]
    }
    set senses
} -result {{COUT A} positive_unate {COUT B} positive_unate {COUT CIN} positive_unate {SUM A} {negative_unate positive_unate} {SUM B} {negative_unate positive_unate} {SUM CIN} {negative_unate positive_unate}}

# Each output pin's groups, as related pin and sense, against the kit's
# groups of that pin, for every cell of the specification.
test arc-kit-4 {the groups of each output pin equal the kit's} -body {
    set differ {}
    foreach name [ab::kit cells] {
        set cell [ab::kit cell $tt $name]
        dict for {output entries} [dict get $cell grids] {
            set theirs [lsort [lmap entry $entries {list [dict get $entry related_pin] [dict get $entry timing_sense]}]]
            set ours {}
            foreach arc [ab::arc list $cell] {
                if {[dict get $arc output] eq $output} {
                    lappend ours [list [dict get $arc related_pin] [dict get $arc timing_sense]]
                }
            }
            if {[lsort $ours] ne $theirs} {
                lappend differ "$name $output: ours [lsort $ours], the kit's $theirs"
            }
        }
    }
    list [llength [ab::kit cells]] $differ
} -result {9 {}}

test arc-kit-5 {a fa_1 SUM function that does not parse fails} -body {
    set cell [ab::kit cell $tt fa_1]
    set pins [lmap pin [dict get $cell pins] {
        if {[dict get $pin name] eq "SUM"} {
            dict set pin function "(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&"
        }
        set pin
    }]
    ab::arc list [dict set cell pins $pins]
} -returnCodes error -result {function "(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&" ends where an operand is expected}

# ==============================================================================
# Plan and assembly
# ==============================================================================
# A made-up cell on a 4 by 4 grid whose results come from a model procedure
# instead of ngspice, so Plan and Assemble run without simulating.

set slews {0.01 0.1 0.5 1.5}
set loads {0.001 0.01 0.05 0.1}

proc ModelJob {name inputs function} {
    set kit [ab::kit open -corner tt]
    set grid [dict create index_1 $::slews index_2 $::loads]
    set pins {}
    set grids {}
    foreach input $inputs {
        lappend pins [dict create name $input direction input]
        foreach sense {negative_unate positive_unate} {
            lappend grids [dict create related_pin $input timing_sense $sense \
                timing_type combinational grid [dict create cell_rise $grid cell_fall $grid]]
        }
    }
    lappend pins [dict create name Y direction output function $function]
    set cell [dict create name $name area 1.0 pg_pins {VGND primary_ground VPWR primary_power} \
        pins $pins grids [dict create Y $grids]]
    return [ab::arc::JobFor $kit [ab::kit header $kit] $cell]
}

# Plans and fills the job until nothing is missing. MODEL is called with a
# point and returns its delay and transition (ns).
proc Settle {job model} {
    set count 0
    while {1} {
        set plan [ab::arc::Plan $job]
        if {![llength [dict get $plan need]]} break
        foreach point [dict get $plan need] {
            lassign [{*}$model $point] delay transition
            dict set job results [dict get $point key] \
                [dict create delay $delay transition $transition charge 2e-15]
        }
        if {[incr count] > 10} {
            error "the plan does not settle"
        }
    }
    return [list $job $plan $count]
}

proc Linear {point} {
    set x [dict get $point slew]
    set y [dict get $point load]
    list [expr {0.05 + 0.2 * $x + 3.0 * $y}] [expr {0.02 + 0.1 * $x + 4.0 * $y}]
}

# linear, times a factor for the named state
proc Stated {factors point} {
    set name [ab::arc::StateName [dict get $point state]]
    set factor [expr {[dict exists $factors $name] ? [dict get $factors $name] : 1.0}]
    lmap value [Linear $point] {expr {$value * $factor}}
}

proc Kept {plan arc} {
    lmap state [dict get $plan tables $arc kept] {ab::arc::StateName $state}
}

set a221oiFunction "(!A1&!B1&!C1) | (!A1&!B2&!C1) | (!A2&!B1&!C1) | (!A2&!B2&!C1)"

test arc-plan-1 {a221oi_2 A1 keeps only a state 10% slower, listed first or last} -body {
    set job [ModelJob a221oi {A1 A2 B1 B2 C1} $a221oiFunction]
    lassign [Settle $job {Stated {A21B10B20C10 1.1}}] -> first
    lassign [Settle $job {Stated {A21B11B20C10 1.1}}] -> last
    list [Kept $first Y/A1/negative_unate/fall] [Kept $last Y/A1/negative_unate/rise]
} -result {A21B10B20C10 A21B11B20C10}

test arc-plan-2 {a221oi_2 A1 keeps states 4.9% below the slowest and drops one 5.1% below} -body {
    set job [ModelJob a221oi {A1 A2 B1 B2 C1} $a221oiFunction]
    lassign [Settle $job {Stated {A21B10B20C10 0.951 A21B10B21C10 0.949}}] -> plan
    Kept $plan Y/A1/negative_unate/fall
} -result {A21B10B20C10 A21B11B20C10}

test arc-plan-3 {mux2i A0 has two states, and the slower is kept alone in both orders} -body {
    set job [ModelJob mux2i {A0 A1 S} "(!A0&!S) | (!A1&S)"]
    lassign [Settle $job {Stated {A10S0 1.1}}] -> first
    lassign [Settle $job {Stated {A11S0 1.1}}] -> last
    list [Kept $first Y/A0/negative_unate/fall] [Kept $last Y/A0/negative_unate/fall]
} -result {A10S0 A11S0}

test arc-plan-4 {table entries come from the slowest state} -body {
    set job [ModelJob a221oi {A1 A2 B1 B2 C1} $a221oiFunction]
    lassign [Settle $job {Stated {A21B11B20C10 1.1}}] -> plan
    set table [dict get $plan tables Y/A1/negative_unate/fall tables delay]
    # slew 0.5, load 0.05: 1.1 * (0.05 + 0.1 + 0.15)
    lindex [dict get $table values] 2 2
} -match near -result 0.33

test arc-plan-5 {a delay bent in slew splits only the slew axis} -setup {
    proc Bent {point} {
        set x [dict get $point slew]
        set y [dict get $point load]
        list [expr {0.05 + 0.5 * $x * $x + 3.0 * $y}] [expr {0.02 + 0.1 * $x + 4.0 * $y}]
    }
} -body {
    lassign [Settle [ModelJob inverter A "!A"] Bent] -> plan
    set table [dict get $plan tables Y/A/negative_unate/fall tables delay]
    list [expr {[llength [dict get $table index_1]] > 4}] [dict get $table index_2]
} -result [list 1 $loads]

test arc-plan-6 {a delay bent in load splits only the load axis} -setup {
    proc Bent {point} {
        set x [dict get $point slew]
        set y [dict get $point load]
        list [expr {0.05 + 0.2 * $x + 30.0 * $y * $y}] [expr {0.02 + 0.1 * $x + 4.0 * $y}]
    }
} -body {
    lassign [Settle [ModelJob inverter A "!A"] Bent] -> plan
    set table [dict get $plan tables Y/A/negative_unate/fall tables delay]
    list [dict get $table index_1] [expr {[llength [dict get $table index_2]] > 4}]
} -result [list $slews 1]

# the grid first, then the tile centres, whose states are pruned on it
test arc-plan-7 {a linear table is finished in two rounds, grid and centres} -body {
    lassign [Settle [ModelJob inverter A "!A"] Linear] -> plan count
    list $count [dict get $plan tables Y/A/negative_unate/rise tables delay index_1]
} -result [list 2 $slews]

# Two states of mux2i A0 whose delays cross at slew 0.3, between grid points,
# while the second state has the larger transition everywhere.
proc Crossing {slower point} {
    lassign [Linear $point] delay transition
    set x [dict get $point slew]
    if {[ab::arc::StateName [dict get $point state]] eq $slower} {
        return [list [expr {$delay + 0.02 * ($x - 0.3)}] [expr {0.8 * $transition}]]
    }
    return [list $delay $transition]
}

proc CrossingCheck {slower other} {
    set job [ModelJob mux2i {A0 A1 S} "(!A0&!S) | (!A1&S)"]
    lassign [Settle $job [list Crossing $slower]] job plan
    set final [dict get $plan tables Y/A0/negative_unate/fall]
    set delays [dict get $final tables delay]
    set transitions [dict get $final tables transition]
    set arc [dict get $final arc]
    set wrong {}
    set index 0
    foreach x [dict get $delays index_1] delayRow [dict get $delays values] transitionRow [dict get $transitions values] {
        foreach y [dict get $delays index_2] delay $delayRow transition $transitionRow {
            set figures {}
            foreach state [dict get $arc states] {
                set point [ab::arc::Point $arc $state fall $x $y]
                lappend figures [ab::arc::StateName $state] \
                    [ab::arc::Value $job $point delay] [ab::arc::Value $job $point transition]
            }
            set byName [dict create]
            foreach {name d t} $figures {
                dict set byName $name [list $d $t]
            }
            lassign [dict get $byName $slower] slowerDelay slowerTransition
            lassign [dict get $byName $other] otherDelay otherTransition
            set delayState [expr {$slowerDelay > $otherDelay ? $slower : $other}]
            set entry [lindex [dict get $final entries] $index]
            if {$delay != max($slowerDelay, $otherDelay)
                    || $transition != max($slowerTransition, $otherTransition)
                    || [ab::arc::StateName [dict get $entry delay_state]] ne $delayState
                    || [ab::arc::StateName [dict get $entry transition_state]] ne $other
                    || [dict get $entry delay_transition] != [lindex [dict get $byName $delayState] 1]} {
                lappend wrong "$x $y"
            }
            incr index
        }
    }
    set states [lsort -unique [lmap entry [dict get $final entries] {ab::arc::StateName [dict get $entry delay_state]}]]
    list $wrong $states [llength [dict get $final entries]]
}

test arc-plan-8 {delays that cross between grid points: each table takes its own largest, in both orders} -body {
    lassign [CrossingCheck A10S0 A11S0] wrongFirst statesFirst
    lassign [CrossingCheck A11S0 A10S0] wrongLast statesLast
    list $wrongFirst $statesFirst $wrongLast $statesLast
} -result {{} {A10S0 A11S0} {} {A10S0 A11S0}}

# At slew 0.01 and load 0.001 the second state is slower (0.055 against
# 0.0492 ns) with transition 0.025; at 1.5 and 0.1 the first (0.674 against
# 0.65) with transition 0.8 * 0.57 = 0.456, while the second has the larger.
test arc-plan-9 {the states file names the delay state, the transition state and its transition} -body {
    set job [ModelJob mux2i {A0 A1 S} "(!A0&!S) | (!A1&S)"]
    lassign [Settle $job [list Crossing A10S0]] job plan
    set text [ab::states text [ab::kit open -corner tt] mux2i_4 [dict create tables [dict get $plan tables]]]
    set lines [split [string trimright $text \n] \n]
    set fall [lsearch -all -inline $lines {Y,A0,negative_unate,fall,*}]
    list [lindex $lines 0] [regexp {^# stamp [0-9a-f]{64}$} [lindex $lines 1]] [lindex $lines 2] \
        [lindex $fall 0] [lindex $fall end]
} -result [list "# Written by abceff lib -corner tt -cells mux2i_4" 1 \
    output,related_pin,timing_sense,edge,input_net_transition,total_output_net_capacitance,delay_state,transition_state,delay_state_transition \
    "Y,A0,negative_unate,fall,0.01,0.001,A1=1 S=0,A1=1 S=0,0.025" \
    "Y,A0,negative_unate,fall,1.5,0.1,A1=0 S=0,A1=1 S=0,0.456"]

# The second state of mux2i A0 lies 5.1% below the first in delay and
# transition everywhere but at the grid corner of slew 0.01 and load 0.001,
# where it lies 4% below. Screening keeps it, since that corner is screened.
proc Pruned {point} {
    set values [Linear $point]
    if {[ab::arc::StateName [dict get $point state]] ne "A11S0"} {
        return $values
    }
    set factor [expr {[Near 0.01 [dict get $point slew]] && [Near 0.001 [dict get $point load]] ? 0.96 : 0.949}]
    lmap value $values {expr {$value * $factor}}
}

test arc-plan-10 {a state near the slowest at one corner of a tile runs at its centre, one 5.1% below at all four does not} -body {
    set job [ModelJob mux2i {A0 A1 S} "(!A0&!S) | (!A1&S)"]
    lassign [Settle $job Pruned] job plan
    set arc [dict get $plan tables Y/A0/negative_unate/rise arc]
    set state [dict create A1 1 S 0]
    set result {}
    # centres of tiles {0 0}, {0 1} and {2 2}
    foreach pair {{0.055 0.0055} {0.055 0.03} {1.0 0.075}} {
        lappend result [ab::arc::Known $job [ab::arc::Point $arc $state rise {*}$pair]]
    }
    list [Kept $plan Y/A0/negative_unate/rise] $result
} -result {{A10S0 A11S0} {1 0 0}}

# Rounds are set to 0, so the kit grid is final and its tile centres are
# judged against the arc bound at once. The centre of tile 0 0 lies at slew
# 0.055 and load 0.0055, where the linear model gives a delay of 0.0775 and a
# transition of 0.0475. A run of v / (1 - p) misses v by p of the run.
proc Perturbed {kind share point} {
    set values [Linear $point]
    if {[dict get $point edge] eq "fall" && [Near 0.055 [dict get $point slew]]
            && [Near 0.0055 [dict get $point load]]} {
        set index [expr {$kind eq "delay" ? 0 : 1}]
        lset values $index [expr {[lindex $values $index] / (1.0 - $share)}]
    }
    return $values
}

proc Assembled {kind share} {
    set saved $::ab::arc::rounds
    set ::ab::arc::rounds 0
    try {
        lassign [Settle [ModelJob inverter A "!A"] [list Perturbed $kind $share]] job plan
        set outcome [ab::arc::Assemble $job [dict get $plan tables]]
    } finally {
        set ::ab::arc::rounds $saved
    }
    set misses [lmap miss [dict get $outcome misses] {
        list [dict get $miss arc] [dict get $miss edge] [dict get $miss worst kind] \
            [format %.2f [dict get $miss worst percent]]
    }]
    list [expr {[dict get $outcome cell] ne ""}] $misses
}

test arc-assemble-1 {a delay 4.98% off between grid points is written} -body {
    Assembled delay 0.0498
} -result {1 {}}

test arc-assemble-2 {a delay 5.02% off is left out and reported with its error} -body {
    Assembled delay 0.0502
} -result {0 {{Y/A/negative_unate fall delay 5.02}}}

test arc-assemble-3 {a transition 4.98% off between grid points is written} -body {
    Assembled transition 0.0498
} -result {1 {}}

test arc-assemble-4 {a transition 5.02% off is left out and reported with its error} -body {
    Assembled transition 0.0502
} -result {0 {{Y/A/negative_unate fall transition 5.02}}}

test arc-assemble-5 {pin capacitance is the charge over the swing} -body {
    lassign [Settle [ModelJob inverter A "!A"] Linear] job plan
    set pin [lindex [dict get [ab::arc::Assemble $job [dict get $plan tables]] cell pins] 0]
    # 2e-15 C over 1.8 V in pF
    list [dict get $pin rise_capacitance] [dict get $pin fall_capacitance]
} -match near -result {0.001111111111 0.001111111111}

# ==============================================================================
# Library text
# ==============================================================================

proc libraryOutcome {} {
    set grid {index_1 {0.01 0.1} index_2 {0.001 0.01} values {{0.02 0.05} {0.04 0.08}}}
    set timing [dict create related_pin A timing_sense negative_unate timing_type combinational \
        tables [dict create cell_rise $grid cell_fall $grid rise_transition $grid fall_transition $grid]]
    set cell [dict create name sky130_fd_sc_hd__nand3_1 area 5.0048 \
        pg_pins {VGND primary_ground VNB pwell VPB nwell VPWR primary_power} \
        pins [list \
            {name A direction input capacitance 0.002 rise_capacitance 0.0021 fall_capacitance 0.0019} \
            [dict create name Y direction output function "!A" max_capacitance 0.01 timing [list $timing]]]]
    return [dict create cell $cell]
}

test arc-library-1 {the library is named after cell and corner, with the command and stamp first} -body {
    set kit [ab::kit open -corner ss]
    set text [ab::arc library $kit nand3_1 [libraryOutcome]]
    set lines [split $text \n]
    list [lindex $lines 0] [regexp {^/\* stamp [0-9a-f]{64} \*/$} [lindex $lines 1]] \
        [string match {library ("abceff_nand3_1_ss")*} [lindex $lines 2]] \
        [lindex [ab::liberty parse $text] 0]
} -match glob -result {{/\* Written by abceff lib -corner ss -cells nand3_1 \*/} 1 1 *}

test arc-library-2 {a cell that missed has no library} -body {
    ab::arc library [ab::kit open -corner tt] nand3_1 [dict create cell ""]
} -returnCodes error -match glob -result {*missed*}

cleanupTests
