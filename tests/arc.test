# ------------------------------------------------------------------------------
# arc.test    functions, arcs, side states, refinement and max_capacitance
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*

source [file join [file dirname [file normalize [info script]]] common.tcl]

# ==============================================================================
# Helpers
# ==============================================================================

# The parsed function is compared with a Tcl expression over every
# assignment of INPUTS, the first input being the high bit.
proc Truth {text inputs reference} {
    set function [ab::arc function $text]
    set count [llength $inputs]
    set mismatches {}
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set levels {}
        set index $count
        foreach input $inputs {
            incr index -1
            dict set levels $input [expr {($code >> $index) & 1}]
        }
        set expected [expr {[apply [list $inputs [list expr $reference]] {*}[dict values $levels]] ? 1 : 0}]
        if {[ab::arc::Evaluate $function $levels] != $expected} {
            lappend mismatches $levels
        }
    }
    return [list rows [expr {1 << $count}] mismatches $mismatches]
}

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
# Functions
# ==============================================================================

test arc-function-1 {nand3 function} -body {
    list [dict get [ab::arc function "(!A) | (!B) | (!C)"] inputs] \
        [Truth "(!A) | (!B) | (!C)" {A B C} {!($A && $B && $C)}]
} -result {{A B C} {rows 8 mismatches {}}}

test arc-function-2 {xnor2 function} -body {
    Truth "(!A&!B) | (A&B)" {A B} {$A == $B}
} -result {rows 4 mismatches {}}

test arc-function-3 {postfix inversion, plus and xor} -body {
    list [dict get [ab::arc function "A'B + C^D"] inputs] \
        [Truth "A'B + C^D" {A B C D} {(!$A && $B) || ($C != $D)}]
} -result {{A B C D} {rows 16 mismatches {}}}

test arc-function-4 {juxtaposition is an AND} -body {
    Truth "A B" {A B} {$A && $B}
} -result {rows 4 mismatches {}}

test arc-function-5 {star and plus} -body {
    Truth "A*B+C" {A B C} {($A && $B) || $C}
} -result {rows 8 mismatches {}}

test arc-function-6 {AND binds tighter than OR} -body {
    list [Truth "A | B & C" {A B C} {$A || ($B && $C)}] \
        [Truth "A B + C" {A B C} {($A && $B) || $C}]
} -result {{rows 8 mismatches {}} {rows 8 mismatches {}}}

test arc-function-7 {XOR binds tighter than AND, as Liberty orders them} -body {
    list [Truth "A & B ^ C" {A B C} {$A && ($B != $C)}] \
        [Truth "A ^ B & C" {A B C} {($A != $B) && $C}]
} -result {{rows 8 mismatches {}} {rows 8 mismatches {}}}

test arc-function-8 {double inversions} -body {
    list [Truth "!!A" A {$A}] [Truth "A''" A {$A}] [Truth "!A'" A {$A}]
} -result {{rows 2 mismatches {}} {rows 2 mismatches {}} {rows 2 mismatches {}}}

test arc-function-9 {constants} -body {
    list [ab::arc::Evaluate [ab::arc function 1] {}] [ab::arc::Evaluate [ab::arc function 0] {}] \
        [Truth "A | 1" A 1] [Truth "A & 0" A 0] [Truth "!0 & A" A {$A}]
} -result {1 0 {rows 2 mismatches {}} {rows 2 mismatches {}} {rows 2 mismatches {}}}

test arc-function-10 {mux2i function} -body {
    Truth "(!A0&!S) | (!A1&S)" {A0 A1 S} {$S ? !$A1 : !$A0}
} -result {rows 8 mismatches {}}

test arc-function-11 {inputs are listed once, sorted} -body {
    dict get [ab::arc function "(B&A) | (A&C) | !B"] inputs
} -result {A B C}

test arc-function-12 {a missing level fails} -body {
    ab::arc::Evaluate [ab::arc function "A&B"] {A 1}
} -returnCodes error -result {no level for input B}

test arc-function-13 {a dangling operator fails} -body {
    ab::arc function "A &"
} -returnCodes error -match glob -result {*ends where an operand is expected}

test arc-function-14 {an unclosed parenthesis fails} -body {
    ab::arc function "(A | B"
} -returnCodes error -match glob -result {*missing ')'}

test arc-function-15 {an unknown operator fails} -body {
    ab::arc function "A \$ B"
} -returnCodes error -match glob -result {*unexpected '$'}

test arc-function-16 {an empty function fails} -body {
    list [catch {ab::arc function ""} empty] $empty [catch {ab::arc function "   "}]
} -result {1 {function "" is empty} 1}

test arc-function-17 {a stray closing parenthesis fails} -body {
    ab::arc function "A B)"
} -returnCodes error -match glob -result {*unexpected ')'}

test arc-function-18 {a leading operator fails} -body {
    ab::arc function "& A"
} -returnCodes error -match glob -result {*unexpected '&'}

test arc-function-19 {a doubled operator fails} -body {
    ab::arc function "A | | B"
} -returnCodes error -match glob -result {*unexpected '|'}

test arc-function-20 {a digit other than 0 and 1 fails} -body {
    ab::arc function "A & 2"
} -returnCodes error -match glob -result {*unexpected '2'}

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
# Side states
# ==============================================================================

test arc-slowest-1 {the larger delay, slower state last} -body {
    ab::arc slowest {{B 0} 0.21 {B 1} 0.34}
} -result {B 1}

test arc-slowest-2 {the larger delay, slower state first} -body {
    ab::arc slowest {{B 1} 0.34 {B 0} 0.21}
} -result {B 1}

test arc-slowest-3 {the first state wins a tie} -body {
    list [ab::arc slowest {{B 0} 0.3 {B 1} 0.3}] [ab::arc slowest {{B 1} 0.3 {B 0} 0.3}]
} -result {{B 0} {B 1}}

test arc-slowest-4 {the empty state of a buffer} -body {
    ab::arc slowest [dict create {} 0.1]
} -result {}

test arc-slowest-5 {negative delays, the larger one} -body {
    list [ab::arc slowest {a -0.02 b -0.01}] [ab::arc slowest {b -0.01 a -0.02}]
} -result {b b}

test arc-slowest-6 {no state fails} -body {
    ab::arc slowest {}
} -returnCodes error -result {no side state to choose from}

# slowest at 0.2, screen line 5% below at 0.19
test arc-keep-1 {4.9% below the slowest at one point is kept} -body {
    # 0.2 * (1 - 0.049) = 0.1902
    list [ab::arc keep {{B 0} {0.2 0.2 0.2 0.2 0.2} {B 1} {0.1 0.1 0.1902 0.1 0.1}}] \
        [ab::arc keep {{B 1} {0.1 0.1 0.1902 0.1 0.1} {B 0} {0.2 0.2 0.2 0.2 0.2}}]
} -result {{{B 0} {B 1}} {{B 1} {B 0}}}

test arc-keep-2 {5.1% below the slowest at every point is dropped} -body {
    # 0.2 * (1 - 0.051) = 0.1898
    list [ab::arc keep {{B 0} {0.2 0.2 0.2 0.2 0.2} {B 1} {0.1898 0.1898 0.1898 0.1898 0.1898}}] \
        [ab::arc keep {{B 1} {0.1898 0.1898 0.1898 0.1898 0.1898} {B 0} {0.2 0.2 0.2 0.2 0.2}}]
} -result {{{B 0}} {{B 0}}}

test arc-keep-3 {equal delays keep both} -body {
    ab::arc keep {{B 0} {0.2 0.5} {B 1} {0.2 0.5}}
} -result {{B 0} {B 1}}

test arc-keep-4 {each state slowest at one point keeps both} -body {
    ab::arc keep {a {0.2 0.1} b {0.1 0.2}}
} -result {a b}

test arc-keep-5 {the slowest is taken at each point} -body {
    # b is the slowest at point 0, a lies 2.5% below c at point 1
    ab::arc keep {a {0.1 0.39} b {0.2 0.37} c {0.1 0.4}}
} -result {a b c}

test arc-keep-6 {a single state is kept} -body {
    ab::arc keep [dict create {} {0.3 0.4}]
} -result {{}}

test arc-keep-7 {lists of unequal length fail} -body {
    ab::arc keep {a {0.2 0.2 0.2} b {0.2 0.2}}
} -returnCodes error -result {state b has 2 screened delays, expected 3}

test arc-keep-8 {no state fails} -body {
    ab::arc keep {}
} -returnCodes error -result {no side state to screen}

# ==============================================================================
# Refinement
# ==============================================================================
# The grid is the lookup grid of liberty.test. The bilinear centres of its
# four cells are (1+2+3+5)/4 = 2.75, (2+4+5+9)/4 = 5.0, (3+5+6+11)/4 = 6.25
# and (5+9+11+20)/4 = 11.25.

set delay {
    index_1 {0.1 0.5 1.5}
    index_2 {0.01 0.03 0.07}
    values  {{1.0  2.0  4.0}
             {3.0  5.0  9.0}
             {6.0 11.0 20.0}}
}
set exact {{0 0} {delay 2.75} {0 1} {delay 5.0} {1 0} {delay 6.25} {1 1} {delay 11.25}}

proc Centres {args} {
    set centres $::exact
    foreach {cell run} $args {
        dict set centres $cell delay $run
    }
    return $centres
}

proc Splits {decision} {
    list [dict get $decision split_1] [dict get $decision split_2]
}

test arc-refine-1 {exact centres split nothing} -body {
    Splits [ab::arc refine [dict create delay $delay] $exact]
} -result {{} {}}

test arc-refine-2 {a run just past 2.5% above splits its cell} -body {
    # error 6.411 - 6.25 = 0.161, bound 0.025 * 6.411 = 0.160275
    Splits [ab::arc refine [dict create delay $delay] [Centres {1 0} 6.411]]
} -result {1 0}

test arc-refine-3 {a run just under 2.5% above does not split} -body {
    # error 6.4095 - 6.25 = 0.1595, bound 0.025 * 6.4095 = 0.1602375
    Splits [ab::arc refine [dict create delay $delay] [Centres {1 0} 6.4095]]
} -result {{} {}}

test arc-refine-4 {a run just past 2.5% below splits its cell} -body {
    # error 5.0 - 4.8775 = 0.1225, bound 0.025 * 4.8775 = 0.1219375
    Splits [ab::arc refine [dict create delay $delay] [Centres {0 1} 4.8775]]
} -result {0 1}

test arc-refine-5 {a run just under 2.5% below does not split} -body {
    # error 5.0 - 4.8785 = 0.1215, bound 0.025 * 4.8785 = 0.1219625
    Splits [ab::arc refine [dict create delay $delay] [Centres {0 1} 4.8785]]
} -result {{} {}}

test arc-refine-6 {two cells split the intervals of both} -body {
    Splits [ab::arc refine [dict create delay $delay] [Centres {0 1} 4.8 {1 0} 6.5 {1 1} 12.0]]
} -result {{0 1} {0 1}}

test arc-refine-7 {the worst cell and its share of the bound} -body {
    # ratio 0.161 / 0.160275, percent 100 * 0.161 / 6.411
    set worst [dict get [ab::arc refine [dict create delay $delay] [Centres {1 0} 6.411]] worst]
    list [dict get $worst cell] [dict get $worst kind] [dict get $worst ratio] \
        [dict get $worst percent] [dict get $worst absolute]
} -match near -result {{1 0} delay 1.004523475 2.511308688 0.161}

test arc-refine-8 {errors hold the bilinear value and the run} -body {
    dict get [ab::arc refine [dict create delay $delay] [Centres {1 1} 11.5]] errors {1 1} delay
} -match near -result {11.25 11.5}

test arc-refine-9 {a wider bound keeps a 3% miss} -body {
    # error 6.45 - 6.25 = 0.2, 3.1% of the run
    list [Splits [ab::arc refine [dict create delay $delay] [Centres {1 0} 6.45]]] \
        [Splits [ab::arc refine [dict create delay $delay] [Centres {1 0} 6.45] -percent 5]]
} -result {{1 0} {{} {}}}

test arc-refine-10 {each kind is judged on its own table} -body {
    set transition [dict merge $delay {values {{0.5 0.7 1.0} {0.9 1.2 1.6} {1.7 2.1 2.8}}}]
    # transition cell 0 1 centre (0.7+1.0+1.2+1.6)/4 = 1.125, run 1.2 is 6.25% above
    set centres [Centres {1 1} 11.25]
    dict set centres {0 1} transition 1.2
    dict set centres {1 0} transition 1.475
    Splits [ab::arc refine [dict create delay $delay transition $transition] $centres]
} -result {0 1}

# floor table, cell 0 0 centre (0.008+0.010+0.010+0.012)/4 = 0.010
set small {
    index_1 {0.1 0.5 1.5}
    index_2 {0.01 0.03 0.07}
    values  {{0.008 0.010 0.015}
             {0.010 0.012 0.018}
             {0.013 0.016 0.024}}
}

test arc-refine-11 {the 1 ps floor keeps an error of 0.9 ps} -body {
    list [Splits [ab::arc refine [dict create delay $small] {{0 0} {delay 0.0109}} -floor 0.001]] \
        [Splits [ab::arc refine [dict create delay $small] {{0 0} {delay 0.0091}} -floor 0.001]]
} -result {{{} {}} {{} {}}}

test arc-refine-12 {an error of 1.1 ps splits past the floor} -body {
    list [Splits [ab::arc refine [dict create delay $small] {{0 0} {delay 0.0111}} -floor 0.001]] \
        [Splits [ab::arc refine [dict create delay $small] {{0 0} {delay 0.0089}} -floor 0.001]]
} -result {{0 0} {0 0}}

test arc-refine-13 {without the floor 0.9 ps on 10 ps splits} -body {
    Splits [ab::arc refine [dict create delay $small] {{0 0} {delay 0.0109}} -floor 0]
} -result {0 0}

test arc-refine-14 {a cell past the last interval fails} -body {
    list [catch {ab::arc refine [dict create delay $delay] {{2 0} {delay 1.0}}} first] $first \
        [catch {ab::arc refine [dict create delay $delay] {{0 2} {delay 1.0}}}] \
        [catch {ab::arc refine [dict create delay $delay] {{-1 0} {delay 1.0}}}]
} -result {1 {refine: cell 2 0 lies outside the grid} 1 1}

test arc-refine-15 {an unknown option fails} -body {
    ab::arc refine [dict create delay $delay] $exact -percnt 5
} -returnCodes error -match glob -result {*-percnt*}

test arc-refine-16 {an option value that is not a number fails} -body {
    ab::arc refine [dict create delay $delay] $exact -percent five
} -returnCodes error -match glob -result {*-percent*five*}

test arc-split-1 {intervals split at their midpoints} -body {
    list [ab::arc::Split {0.01 0.1 1.5} 0] [ab::arc::Split {0.01 0.1 1.5} 1] \
        [ab::arc::Split {0.01 0.1 1.5} {0 1}] [ab::arc::Split {0.01 0.1 1.5} {}]
} -match near -result {{0.01 0.055 0.1 1.5} {0.01 0.1 0.8 1.5} {0.01 0.055 0.1 0.8 1.5} {0.01 0.1 1.5}}

test arc-split-2 {an interval past the end fails} -body {
    ab::arc::Split {0.01 0.1 1.5} 2
} -returnCodes error -match glob -result {*outside an axis*}

test arc-split-3 {an interval before the start fails} -body {
    ab::arc::Split {0.01 0.1 1.5} -1
} -returnCodes error -match glob -result {*outside an axis*}

# ==============================================================================
# max_capacitance
# ==============================================================================
# Loads 0.001 0.01 0.05 0.1 and a limit of 1.5. The slew of 5.0 lies above
# the limit, so its row is ignored although it starts above the limit.

set transition {
    index_1 {0.01 0.5 1.5 5.0}
    index_2 {0.001 0.01 0.05 0.1}
    values  {{0.02 0.2 0.9 1.8}
             {0.3  0.5 1.2 2.4}
             {1.0  1.2 1.6 3.0}
             {3.0  3.2 3.6 5.0}}
}

test arc-maxcap-1 {the least crossing over the rows} -body {
    # rows cross at 0.05 + 0.6*0.05/0.9 = 0.0833, 0.05 + 0.3*0.05/1.2 = 0.0625
    # and 0.01 + 0.3*0.04/0.4 = 0.04
    ab::arc maxcap [list $transition] 1.5
} -match near -result 0.04

test arc-maxcap-2 {the least crossing when it lies in the first row} -body {
    set reversed [dict merge $transition {
        index_1 {0.01 0.5 1.5}
        values  {{1.0 1.2 1.6 3.0} {0.3 0.5 1.2 2.4} {0.02 0.2 0.9 1.8}}
    }]
    ab::arc maxcap [list $reversed] 1.5
} -match near -result 0.04

test arc-maxcap-3 {the least over two tables, in both orders} -body {
    set other [dict merge $transition {index_1 {0.01} values {{0.3 0.5 1.2 2.4}}}]
    list [ab::arc maxcap [list $transition $other] 1.5] [ab::arc maxcap [list $other $transition] 1.5]
} -match near -result {0.04 0.04}

test arc-maxcap-4 {the other table can set the limit, in both orders} -body {
    # 0.01 + 0.2*0.04/0.8 = 0.02
    set other [dict merge $transition {index_1 {0.01} values {{1.1 1.3 2.1 3.0}}}]
    list [ab::arc maxcap [list $transition $other] 1.5] [ab::arc maxcap [list $other $transition] 1.5]
} -match near -result {0.02 0.02}

test arc-maxcap-5 {ss grid, slews above the limit ignored} -body {
    set ss {
        index_1 {0.01 0.629961 1.77477 5.0}
        index_2 {0.0005 0.0288349 0.0794611 0.218974}
        values  {{0.03 0.35 0.95 2.6}
                 {0.4  0.6  1.1  2.8}
                 {1.6  1.9  2.4  3.9}
                 {4.2  4.5  5.0  6.6}}
    }
    # row 1: 0.0794611 + 0.55*0.1395129/1.65 = 0.1259654
    # row 2: 0.0794611 + 0.4*0.1395129/1.7  = 0.1122876647
    ab::arc maxcap [list $ss] 1.5
} -match near -result 0.1122876647

test arc-maxcap-6 {a row that never reaches the limit gives the last load} -body {
    ab::arc maxcap [list {index_1 {0.01} index_2 {0.001 0.01 0.1} values {{0.1 0.2 0.4}}}] 1.5
} -match near -result 0.1

test arc-maxcap-7 {a row at the limit on a grid load stops there} -body {
    ab::arc maxcap [list {index_1 {0.01} index_2 {0.001 0.01 0.1} values {{0.1 1.5 2.0}}}] 1.5
} -match near -result 0.01

test arc-maxcap-8 {a row starting at the limit gives the smallest load} -body {
    ab::arc maxcap [list {index_1 {0.01} index_2 {0.001 0.01 0.1} values {{1.5 1.8 2.0}}}] 1.5
} -match near -result 0.001

test arc-maxcap-9 {a row starting just above the limit fails} -body {
    ab::arc maxcap [list {index_1 {0.01} index_2 {0.001 0.01 0.1} values {{1.5001 1.8 2.0}}}] 1.5
} -returnCodes error -match glob -result {*transition 1.5001 at the smallest load already exceeds 1.5*}

test arc-maxcap-10 {a slew at the limit counts, one just past it does not} -body {
    # row at 1.5 crosses at 0.001 + 0.3*0.009/0.6 = 0.0055
    set table {
        index_2 {0.001 0.01 0.1}
        values  {{0.2 0.4 1.0} {1.2 1.8 2.5}}
    }
    list [ab::arc maxcap [list [dict merge $table {index_1 {0.01 1.5}}]] 1.5] \
        [ab::arc maxcap [list [dict merge $table {index_1 {0.01 1.5000001}}]] 1.5]
} -match near -result {0.0055 0.1}

test arc-maxcap-11 {no table fails} -body {
    ab::arc maxcap {} 1.5
} -returnCodes error -result {max_capacitance: no transition table}

test arc-maxcap-12 {a table with every slew above the limit fails} -body {
    ab::arc maxcap [list {index_1 {2.0 5.0} index_2 {0.001 0.1} values {{1.0 2.0} {1.0 2.0}}}] 1.5
} -returnCodes error -match glob -result {*no input slew at or below 1.5}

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
