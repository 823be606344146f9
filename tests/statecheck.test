# ------------------------------------------------------------------------------
# statecheck.test    written tables against every sensitizing state
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*

source [file join [file dirname [file normalize [info script]]] common.tcl]
set here    [file dirname [file normalize [info script]]]
set root    [file dirname $here]
set scratch [Scratch statecheck]

# the sample's committed file and states file, at the corner of the CI
# sample that holds the cell, as the CI step takes it
set cell       $::ab::statecheck::cell
set corner     ""
foreach pair [ab::kit sample] {
    if {[lindex $pair 0] eq $cell} {
        set corner [lindex $pair 1]
    }
}
set full       [ab::kit full $cell]
set committed  [file join $root liberty $corner $full.lib]
set statesFile [file join $root liberty $corner $full.states.csv]
set kit        [ab::kit open -corner $corner]

set columns output,related_pin,timing_sense,edge,input_net_transition,total_output_net_capacitance,delay_state,transition_state,delay_state_transition

# ==============================================================================
# Planted table
# ==============================================================================
# Plant writes a deliberate test bug: a copy of the Liberty file LIB whose
# transition tables in the group of RELATED and SENSE take, at every entry,
# the delay state's own transition from the states file STATES. That was
# the characteriser's rule before the largest transition was taken.

proc Plant {lib states related sense out} {
    global columns

    # states file
    if {![file isfile $states]} {
        error "no states file $states"
    }
    set lines [split [string trimright [Slurp $states] \n] \n]
    if {![regexp {^# Written by abceff lib -corner \S+ -cells \S+$} [lindex $lines 0]]} {
        error "$states: line 1 does not say which command wrote it"
    }
    if {![regexp {^# stamp ([0-9a-f]{64})$} [lindex $lines 1] -> stamp]} {
        error "$states: line 2 holds no stamp"
    }
    if {[lindex $lines 2] ne $columns} {
        error "$states: line 3 is not the column header"
    }
    set text [Slurp $lib]
    if {![regexp {/\* stamp ([0-9a-f]{64}) \*/} $text -> written] || $written ne $stamp} {
        error "$states: its stamp differs from the stamp of $lib"
    }
    set own [dict create]
    set number 3
    foreach line [lrange $lines 3 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != 9} {
            error "$states:$number: [llength $fields] fields, not 9"
        }
        lassign $fields output pin timingSense edge slew load delayState transitionState transition
        if {$pin ne $related || $timingSense ne $sense} continue
        if {[ab::number $slew] eq "" || [ab::number $load] eq "" || [ab::number $transition] eq ""} {
            error "$states:$number: a number is garbled"
        }
        dict set own [list $edge [format %.10g $slew] [format %.10g $load]] $transition
    }

    # transition blocks of the group, replaced line for line
    set lines [split $text \n]
    set planted {}
    set pin ""
    set timingSense ""
    set replaced 0
    for {set index 0} {$index < [llength $lines]} {incr index} {
        set line [lindex $lines $index]
        if {[regexp {^\s*timing \(\) \{$} $line]} {
            set pin ""
            set timingSense ""
        }
        regexp {^\s*related_pin\s*:\s*"([^"]*)";} $line -> pin
        regexp {^\s*timing_sense\s*:\s*"([^"]*)";} $line -> timingSense
        if {!([regexp {^(\s*)(rise|fall)_transition \(} $line -> indent edge]
                && $pin eq $related && $timingSense eq $sense)} {
            lappend planted $line
            continue
        }
        set end [lsearch -exact -start $index $lines "$indent\}"]
        if {$end < 0} {
            error "$lib: the ${edge}_transition table of $related is not closed"
        }
        set tree [ab::liberty parse [join [lrange $lines $index $end] \n] $lib]
        set table [ab::liberty table [ab::liberty group $tree ${edge}_transition]]
        set rows {}
        foreach slew [dict get $table index_1] {
            lappend rows [lmap load [dict get $table index_2] {
                set key [list $edge [format %.10g $slew] [format %.10g $load]]
                if {![dict exists $own $key]} {
                    error "$states: no $edge row of $related at slew $slew, load $load"
                }
                dict get $own $key
            }]
        }
        dict set table values $rows
        lappend planted {*}[ab::liberty format_table ${edge}_transition $table $indent]
        set index $end
        incr replaced
    }
    if {$replaced != 2} {
        error "$lib: $replaced transition tables of $related ($sense), not 2"
    }
    Spit $out "/* Deliberate test bug: transition tables of $related from the delay state */\n[join $planted \n]"
    return $out
}

# ==============================================================================
# Hand-made library
# ==============================================================================
# One output Y with groups from A and B on a 2 by 2 grid, and a states file
# whose delay state's transition differs from every written transition.

set handStamp [string repeat 0a 32]
set handGrid  {index_1 {0.01 0.1} index_2 {0.001 0.01}}

proc HandTable {values} {
    return [dict merge $::handGrid [dict create values $values]]
}

proc HandLibrary {} {
    set lines [list "/* Written by abceff lib -corner ss -cells hand */" \
        "/* stamp $::handStamp */" \
        "library (\"hand\") \{" \
        "    cell (\"sky130_fd_sc_hd__hand\") \{" \
        "        pin (\"Y\") \{" \
        "            direction          : \"output\";"]
    foreach pin {A B} offset {0.0 1.0} {
        lappend lines "            timing () \{" \
            "                related_pin  : \"$pin\";" \
            "                timing_sense : \"negative_unate\";" \
            "                timing_type  : \"combinational\";"
        foreach kind {cell_rise rise_transition cell_fall fall_transition} base {0.1 0.2 0.3 0.4} {
            set values [list [list [expr {$base + $offset}] [expr {$base + $offset + 0.01}]] \
                [list [expr {$base + $offset + 0.02}] [expr {$base + $offset + 0.03}]]]
            lappend lines {*}[ab::liberty format_table $kind [HandTable $values] "                "]
        }
        lappend lines "            \}"
    }
    lappend lines "        \}" "    \}" "\}" ""
    return [join $lines \n]
}

# the delay state's transition is 0.9 plus a figure of edge and entry
proc HandStates {} {
    set lines [list "# Written by abceff lib -corner ss -cells hand" "# stamp $::handStamp" $::columns]
    foreach pin {A B} {
        foreach edge {rise fall} shift {0.0 0.5} {
            set entry 0
            foreach slew {0.01 0.1} {
                foreach load {0.001 0.01} {
                    lappend lines [join [list Y $pin negative_unate $edge $slew $load \
                        "S=0" "S=1" [format %.10g [expr {0.9 + $shift + 0.01 * [incr entry]}]]] ,]
                }
            }
        }
    }
    return "[join $lines \n]\n"
}

set handLib    [file join $scratch hand.lib]
set handStates [file join $scratch hand.states.csv]
Spit $handLib [HandLibrary]
Spit $handStates [HandStates]

# the four tables of each group of a Liberty file, by related pin and kind
proc Tables {path} {
    set tree [ab::liberty parse [Slurp $path] $path]
    set tables [dict create]
    foreach cell [ab::liberty groups [ab::liberty group $tree library] cell] {
        foreach pin [ab::liberty groups $cell pin] {
            foreach timing [ab::liberty groups $pin timing] {
                foreach kind {cell_rise rise_transition cell_fall fall_transition} {
                    dict set tables [ab::liberty attr $timing related_pin] $kind \
                        [ab::liberty table [ab::liberty group $timing $kind]]
                }
            }
        }
    }
    return $tables
}

test statecheck-plant-1 {the planted transition tables take the delay state's transition} -body {
    set planted [Tables [Plant $handLib $handStates A negative_unate [file join $scratch planted.lib]]]
    set original [Tables $handLib]
    list [dict get $planted A rise_transition values] [dict get $planted A fall_transition values] \
        [expr {[dict get $planted A cell_rise] eq [dict get $original A cell_rise]}] \
        [expr {[dict get $planted A cell_fall] eq [dict get $original A cell_fall]}] \
        [expr {[dict get $planted B] eq [dict get $original B]}] \
        [string match "/\\* Deliberate test bug*" [Slurp [file join $scratch planted.lib]]]
} -result {{{0.91 0.92} {0.93 0.94}} {{1.41 1.42} {1.43 1.44}} 1 1 1 1}

test statecheck-plant-2 {a states file that lacks an entry, or is garbled, plants nothing} -body {
    set short [file join $scratch short.states.csv]
    Spit $short [join [lrange [split [HandStates] \n] 0 end-3] \n]
    set garbled [file join $scratch garbled.states.csv]
    Spit $garbled [string map {0.91 fast} [HandStates]]
    set headless [file join $scratch headless.states.csv]
    Spit $headless [join [lrange [split [HandStates] \n] 1 end] \n]
    set out [file join $scratch none.lib]
    list [catch {Plant $handLib $short B negative_unate $out} message] $message \
        [catch {Plant $handLib $garbled A negative_unate $out} message] $message \
        [catch {Plant $handLib $headless A negative_unate $out} message] $message \
        [catch {Plant $handLib $handStates C negative_unate $out} message] $message \
        [file exists $out]
} -result [list 1 "[file join $scratch short.states.csv]: no fall row of B at slew 0.1, load 0.001" \
    1 "[file join $scratch garbled.states.csv]:4: a number is garbled" \
    1 "[file join $scratch headless.states.csv]: line 1 does not say which command wrote it" \
    1 "[file join $scratch hand.lib]: 0 transition tables of C (negative_unate), not 2" 0]

test statecheck-plant-3 {a states file of another stamp plants nothing} -body {
    set other [file join $scratch other.states.csv]
    Spit $other [string map [list $handStamp [string repeat 0b 32]] [HandStates]]
    list [catch {Plant $handLib $other A negative_unate [file join $scratch none.lib]} message] $message
} -result [list 1 "[file join $scratch other.states.csv]: its stamp differs from the stamp of [file join $scratch hand.lib]"]

# ==============================================================================
# Judging one centre
# ==============================================================================
# Library times are in ns. A reference of 0.1 ns has a 5 ps bound (5%) and a
# reference of 0.02 ns a 2 ps bound, because 5% of it is 1 ps.

set ns 1e-9

proc Figures {args} {
    set figures [dict create]
    foreach {state delay transition} $args {
        dict set figures $state [dict create delay $delay transition $transition]
    }
    return $figures
}

proc Judge {delay transition args} {
    set verdict [ab::statecheck judge [dict create delay $delay transition $transition] \
        [Figures {*}$args] $::ns]
    list [dict get $verdict pass] [dict get $verdict why]
}

# one state, both tables at its figures but the one under test
proc DelayPass {delay reference} {
    lindex [Judge $delay 0.1 S=1 $reference 0.1] 0
}

proc TransitionPass {transition reference} {
    lindex [Judge 0.1 $transition S=1 0.1 $reference] 0
}

test statecheck-judge-1 {tables at the slowest and largest state pass with no error} -body {
    set verdict [ab::statecheck judge {delay 0.1 transition 0.2} [Figures S=0 0.1 0.15 S=1 0.09 0.2] $ns]
    lmap key {states slowest_state slowest_delay delay_percent delay_ps delay_share
              largest_state largest_transition transition_percent transition_ps transition_share pass why} {
        dict get $verdict $key
    }
} -match near -result {2 S=0 0.1 0.0 0.0 0.0 S=1 0.2 0.0 0.0 0.0 1 {}}

test statecheck-judge-2 {delay just inside and just past 5%, above and below} -body {
    list [DelayPass 0.10499 0.1] [DelayPass 0.10501 0.1] [DelayPass 0.09501 0.1] [DelayPass 0.09499 0.1]
} -result {1 0 1 0}

test statecheck-judge-3 {delay just inside and just past 2 ps, above and below} -body {
    list [DelayPass 0.02199 0.02] [DelayPass 0.02201 0.02] [DelayPass 0.01801 0.02] [DelayPass 0.01799 0.02]
} -result {1 0 1 0}

test statecheck-judge-4 {transition just inside and just past 5%, above and below} -body {
    list [TransitionPass 0.10499 0.1] [TransitionPass 0.10501 0.1] \
        [TransitionPass 0.09501 0.1] [TransitionPass 0.09499 0.1]
} -result {1 0 1 0}

test statecheck-judge-5 {transition just inside and just past 2 ps, above and below} -body {
    list [TransitionPass 0.02199 0.02] [TransitionPass 0.02201 0.02] \
        [TransitionPass 0.01801 0.02] [TransitionPass 0.01799 0.02]
} -result {1 0 1 0}

test statecheck-judge-6 {errors in % and ps and the share of the bound} -body {
    set verdict [ab::statecheck judge {delay 0.106 transition 0.019} [Figures S=1 0.1 0.02] $ns]
    list {*}[lmap key {delay_percent delay_ps delay_share transition_percent transition_ps transition_share} {
        dict get $verdict $key
    }] [dict get $verdict pass]
} -match near -result {6.0 6.0 1.2 -5.0 -1.0 0.5 0}

test statecheck-judge-7 {the slowest delay and the largest transition are picked in either order} -body {
    set forward [ab::statecheck judge {delay 0.1 transition 0.3} \
        [Figures S=0 0.1 0.2 S=1 0.08 0.3 S=2 0.05 0.1] $ns]
    set backward [ab::statecheck judge {delay 0.1 transition 0.3} \
        [Figures S=2 0.05 0.1 S=1 0.08 0.3 S=0 0.1 0.2] $ns]
    lmap verdict [list $forward $backward] {
        lmap key {slowest_state slowest_delay largest_state largest_transition pass} {dict get $verdict $key}
    }
} -result {{S=0 0.1 S=1 0.3 1} {S=0 0.1 S=1 0.3 1}}

test statecheck-judge-8 {a transition table from the delay state fails on transition alone} -body {
    Judge 0.1 0.2 S=0 0.1 0.2 S=1 0.0999 0.3
} -result {0 {transition 200.00 ps is -33.33% (-100.00 ps) off the largest, 300.00 ps of state S=1}}

test statecheck-judge-9 {a tie goes to the state given first, in either order} -body {
    set forward [ab::statecheck judge {delay 0.1 transition 0.2} [Figures S=0 0.1 0.2 S=1 0.1 0.2] $ns]
    set backward [ab::statecheck judge {delay 0.1 transition 0.2} [Figures S=1 0.1 0.2 S=0 0.1 0.2] $ns]
    lmap verdict [list $forward $backward] {
        lmap key {slowest_state largest_state pass} {dict get $verdict $key}
    }
} -result {{S=0 S=0 1} {S=1 S=1 1}}

test statecheck-judge-10 {a missing or garbled figure fails} -body {
    list [Judge 0.1 0.2 S=0 0.1 0.2 S=1 {} 0.2] \
        [lindex [ab::statecheck judge {delay 0.1 transition 0.2} {S=0 {delay 0.1}} $ns] end] \
        [Judge 0.1 0.2 S=0 0.1 fast] \
        [lindex [ab::statecheck judge {delay 0.1 transition 0.2} {S=0 garbled} $ns] end] \
        [Judge 0.1 nan S=0 0.1 0.2] \
        [lindex [ab::statecheck judge {delay 0.1} [Figures S=0 0.1 0.2] $ns] end]
} -result {{0 {state S=1 has delay '', not a number}} {state S=0 has no transition}\
    {0 {state S=0 has transition 'fast', not a number}}\
    {state S=0 has no delay, state S=0 has no transition}\
    {0 {the transition table gives 'nan', not a number}} {the transition table gives no value}}

test statecheck-judge-11 {no state fails} -body {
    set verdict [ab::statecheck judge {delay 0.1 transition 0.2} {} $ns]
    list [dict get $verdict pass] [dict get $verdict why] [dict get $verdict states]
} -result {0 {no state was run} 0}

test statecheck-judge-12 {the bound is the arc bound of ab::arc} -setup {
    set saved $::ab::arc::arcPercent
    set ::ab::arc::arcPercent 10.0
} -body {
    list [DelayPass 0.109 0.1] [DelayPass 0.111 0.1]
} -cleanup {
    set ::ab::arc::arcPercent $saved
} -result {1 0}

# ==============================================================================
# Summary and CSV
# ==============================================================================

proc Row {arc edge delay transition} {
    set verdict [ab::statecheck judge [dict create delay $delay transition $transition] \
        [Figures S=0 0.1 0.1 S=1 0.09 0.08] $::ns]
    return [dict merge [dict create output Y related_pin A timing_sense negative_unate \
        arc $arc edge $edge tile {0 0} slew 0.05 load 0.002] $verdict]
}

test statecheck-worst-1 {the largest share of each group and edge, whichever row comes first} -body {
    set rows [list [Row Y/A rise 0.102 0.1] [Row Y/A rise 0.1 0.093] [Row Y/A fall 0.1 0.1] [Row Y/A rise 0.1 0.1]]
    set forward [ab::statecheck worst $rows]
    set backward [ab::statecheck worst [lreverse $rows]]
    lmap summaries [list $forward $backward] {
        lmap summary $summaries {
            list [dict get $summary arc] [dict get $summary edge] [dict get $summary centres] \
                [format %.2f [dict get $summary share]] [dict get $summary kind] [dict get $summary misses]
        }
    }
} -result {{{Y/A rise 3 1.40 transition 1} {Y/A fall 1 0.00 delay 0}}\
    {{Y/A rise 3 1.40 transition 1} {Y/A fall 1 0.00 delay 0}}}

test statecheck-worst-2 {a row that could not be judged is the worst of its group} -body {
    set bad [dict merge [Row Y/A rise 0.1 0.1] [ab::statecheck judge {delay 0.1 transition 0.1} {} $ns]]
    set summary [lindex [ab::statecheck worst [list [Row Y/A rise 0.102 0.1] $bad]] 0]
    list [dict get $summary share] [dict get $summary misses]
} -result {Inf 1}

test statecheck-csv-1 {a comment line, the column names and one line a centre} -body {
    set lines [split [ab::statecheck csv [list [Row Y/A rise 0.1 0.093]] "Written by a test"] \n]
    list [llength $lines] [lindex $lines 0] [lindex $lines 1] [lrange [split [lindex $lines 2] ,] 0 8]
} -result [list 4 "# Written by a test" \
    output,related_pin,timing_sense,edge,slew,load,states,delay,slowest_state,slowest_delay,delay_percent,delay_ps,delay_share,transition,largest_state,largest_transition,transition_percent,transition_ps,transition_share,pass,why \
    {Y A negative_unate rise 0.05 0.002 2 0.1 S=0}]

# ==============================================================================
# Runs without ngspice
# ==============================================================================
# ab::bench run is stood in for. It records the batches it is given and
# returns the same crossings for every point.

proc StandIn {} {
    rename ::ab::bench::run ::ab::bench::RealRun
    set ::given {}
    proc ::ab::bench::run {batches args} {
        lappend ::given $batches
        return [lmap batch $batches {
            set values [dict create]
            foreach point [dict get $batch points] {
                dict set values [dict get $point key] {t50 1e-9 t20 0.9e-9 t80 1.1e-9 vend 0 qin 1e-15}
            }
            set values
        }]
    }
}

proc Restore {} {
    rename ::ab::bench::run {}
    rename ::ab::bench::RealRun ::ab::bench::run
}

# the centres of an edge of a group in a Liberty file
proc Centres {path related edge} {
    set table [dict get [Tables $path] $related cell_$edge]
    expr {([llength [dict get $table index_1]] - 1) * ([llength [dict get $table index_2]] - 1)}
}

test statecheck-run-1 {every state at every centre, centres in tile order, in one pool} -setup StandIn -body {
    set rows [ab::statecheck run $kit $cell $committed A2 -jobs 1]
    foreach arc [ab::arc list [ab::kit cell $kit $cell]] {
        if {[dict get $arc related_pin] eq "A2"} {
            set stateCount [llength [dict get $arc states]]
        }
    }
    set table [dict get [Tables $committed] A2 cell_fall]
    set tile [lindex [ab::grid tiles [dict get $table index_1] [dict get $table index_2]] 1]
    set second [ab::grid place $table $tile centre]
    set fall [lmap row $rows {
        if {[dict get $row edge] ne "fall"} continue
        set row
    }]
    list [llength $given] $stateCount \
        [expr {[llength $rows] == [Centres $committed A2 rise] + [Centres $committed A2 fall]}] \
        [lsort -unique [lmap row $rows {dict get $row states}]] \
        [lsort -unique [lmap row $rows {dict get $row arc}]] \
        [Near $second [lmap key {slew load} {dict get [lindex $fall 1] $key}]] \
        [expr {[tcl::mathop::+ {*}[lmap batch [lindex $given 0] {llength [dict get $batch points]}]]
            == $stateCount * [llength $rows]}]
} -cleanup Restore -result {1 3 1 3 Y/A2/negative_unate 1 1}

test statecheck-run-2 {the same group and edge always give the same batches} -setup StandIn -body {
    ab::statecheck run $kit $cell $committed A2 -edges fall -jobs 1
    ab::statecheck run $kit $cell $committed {C1 A2} -jobs 1
    set alone [lindex $given 0]
    set within [lmap batch [lindex $given 1] {
        if {![string match "* Y/A2/negative_unate fall *" [dict get $batch name]]} continue
        set batch
    }]
    list [llength $alone] [expr {[lmap batch $alone {dict get $batch points}]
        eq [lmap batch $within {dict get $batch points}]}]
} -cleanup Restore -result {2 1}

test statecheck-run-3 {a missing file, a missing group or two grids in one edge fail before any run} -setup {
    StandIn
    set lacking [file join $scratch lacking.lib]
    Spit $lacking [string map {{related_pin  : "C1";} {related_pin  : "D1";}} [Slurp $committed]]
    set twisted [file join $scratch twisted.lib]
    set text [Slurp $committed]
    set start [string first {related_pin  : "A2";} $text]
    set at [string first {rise_transition (} $text $start]
    set at [string first {index_2 ("0.0005} $text $at]
    Spit $twisted [string replace $text $at [expr {$at + [string length {index_2 ("0.0005}] - 1}] {index_2 ("0.0006}]
} -body {
    list [catch {ab::statecheck run $kit $cell [file join $scratch none.lib] {A2 C1}} message] $message \
        [catch {ab::statecheck run $kit $cell $lacking {A2 C1}} message] $message \
        [catch {ab::statecheck run $kit $cell $twisted {A2 C1}} message] $message \
        [catch {ab::statecheck run $kit $cell $committed {A2 D1}} message] $message \
        [llength $given]
} -cleanup Restore -result [list \
    1 "no Liberty file [file join $scratch none.lib]" \
    1 "[file join $scratch lacking.lib] has no timing group of Y from C1 (negative_unate)" \
    1 "[file join $scratch twisted.lib] Y/A2/negative_unate: cell_rise and rise_transition differ in index_2" \
    1 "$full has no arc from D1" 0]

test statecheck-run-4 {a file in other units fails before any run} -setup {
    StandIn
    set picoseconds [file join $scratch picoseconds.lib]
    Spit $picoseconds [string map {{"1ns"} {"1ps"}} [Slurp $committed]]
} -body {
    list [catch {ab::statecheck run $kit $cell $picoseconds A2} message] $message [llength $given]
} -cleanup Restore -result [list 1 "[file join $scratch picoseconds.lib]: time_unit or capacitive_load_unit differs from the kit's" 0]

test statecheck-run-5 {a run that fails fails the check} -setup {
    rename ::ab::bench::run ::ab::bench::RealRun
    proc ::ab::bench::run {batches args} {
        error "ab::bench run: batch statecheck batch 1, point p failed again"
    }
} -body {
    list [catch {ab::statecheck run $kit $cell $committed A2 -edges fall} message] $message
} -cleanup Restore -result {1 {ab::bench run: batch statecheck batch 1, point p failed again}}

test statecheck-run-6 {an unknown edge is refused} -body {
    list [catch {ab::statecheck run $kit $cell $committed A2 -edges up} message] $message \
        [catch {ab::statecheck run $kit $cell $committed A2 -edges {}} message] $message
} -result {1 {ab::statecheck run: unknown edge up (accepted: rise, fall)} 1 {ab::statecheck run: -edges names no edge}}

# ==============================================================================
# Every state of A2 falling with ngspice
# ==============================================================================
# One group and edge keeps the suite short. The runs go to the default build
# folder, where the CI step abceff check states finds them in the cache.

test statecheck-real-1 {the committed a221oi_2 passes every state of A2 falling} -body {
    set ::real [ab::statecheck run $kit $cell $committed A2 -edges fall -jobs 2]
    list [expr {[llength $real] == [Centres $committed A2 fall]}] \
        [lsort -unique [lmap row $real {dict get $row states}]] \
        [lmap row $real {
            if {[dict get $row pass]} continue
            format "slew %.4g, load %.4g: %s" [dict get $row slew] [dict get $row load] [dict get $row why]
        }]
} -result {1 3 {}}

test statecheck-real-2 {a copy whose A2 transition tables take the delay state's transition fails on transition} -body {
    set planted [Plant $committed $statesFile A2 negative_unate [file join $scratch a221oi_2.planted.lib]]
    set rows [ab::statecheck run $kit $cell $planted A2 -edges fall -jobs 2]
    set missed [lmap row $rows {
        if {[dict get $row pass]} continue
        set row
    }]
    list [expr {[llength $missed] > 0}] \
        [lsort -unique [lmap row $missed {expr {[dict get $row transition_share] > 1.0}}]] \
        [lsort -unique [lmap row $missed {expr {[dict get $row delay_share] > 1.0}}]] \
        [string match "transition * off the largest, * of state *" [dict get [lindex $missed 0] why]]
} -result {1 1 0 1}

file delete -force $scratch
cleanupTests
