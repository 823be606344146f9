# ------------------------------------------------------------------------------
# side.test    slowest state, screening and pruning
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

# figures of states at one point, from state delay transition triples
proc At {args} {
    set figures [dict create]
    foreach {state delay transition} $args {
        dict set figures $state [dict create delay $delay transition $transition]
    }
    return $figures
}

# ==============================================================================
# Slowest
# ==============================================================================

test side-slowest-1 {the larger delay, slower state last} -body {
    ab::side slowest {{B 0} 0.21 {B 1} 0.34}
} -result {B 1}

test side-slowest-2 {the larger delay, slower state first} -body {
    ab::side slowest {{B 1} 0.34 {B 0} 0.21}
} -result {B 1}

test side-slowest-3 {the first state wins a tie} -body {
    list [ab::side slowest {{B 0} 0.3 {B 1} 0.3}] [ab::side slowest {{B 1} 0.3 {B 0} 0.3}]
} -result {{B 0} {B 1}}

test side-slowest-4 {the empty state of a buffer} -body {
    ab::side slowest [dict create {} 0.1]
} -result {}

test side-slowest-5 {negative delays, the larger one} -body {
    list [ab::side slowest {a -0.02 b -0.01}] [ab::side slowest {b -0.01 a -0.02}]
} -result {b b}

test side-slowest-6 {no state fails} -body {
    ab::side slowest {}
} -returnCodes error -result {no side state to choose from}

# ==============================================================================
# Extremes
# ==============================================================================
# The case of a221oi_2 at tt, A2 to Y falling: two states within 0.2% in
# delay, with transitions of 25 ps and 32 ps.

test side-extremes-1 {delay and transition each take their own largest, in both orders} -body {
    set first [ab::side extremes [At a 0.1002 0.025 b 0.1000 0.032]]
    set last [ab::side extremes [At b 0.1000 0.032 a 0.1002 0.025]]
    foreach result [list $first $last] {
        lappend out [dict get $result delay] [dict get $result delay_state] \
            [dict get $result transition] [dict get $result transition_state] \
            [dict get $result delay_transition]
    }
    set out
} -result {0.1002 a 0.032 b 0.025 0.1002 a 0.032 b 0.025}

test side-extremes-2 {one state gives both, and its own transition} -body {
    set result [ab::side extremes [At a 0.2 0.04 b 0.1 0.03]]
    list [dict get $result transition_state] [dict get $result delay_transition]
} -result {a 0.04}

test side-extremes-3 {a figure without a transition fails} -body {
    ab::side extremes [dict create a {delay 0.1}]
} -returnCodes error -result {side state a has no transition}

test side-extremes-4 {a garbled delay fails} -body {
    ab::side extremes [dict create a {delay x transition 0.1}]
} -returnCodes error -result {side state a has delay 'x', not a number}

test side-extremes-5 {no state fails} -body {
    ab::side extremes {}
} -returnCodes error -result {no side state to choose from}

# ==============================================================================
# Near the slowest at one point
# ==============================================================================

test side-near-1 {4.9% below in delay is near, 5.1% below is not} -body {
    # 0.2 * 0.951 = 0.1902, 0.2 * 0.949 = 0.1898; transitions far below
    ab::side near [At a 0.2 0.1 b 0.1902 0.05 c 0.1898 0.05]
} -result {a b}

test side-near-2 {a state far below in delay is near by its transition} -body {
    # 0.1 * 0.951 = 0.0951
    list [ab::side near [At a 0.2 0.1 b 0.1 0.0951]] [ab::side near [At b 0.1 0.0951 a 0.2 0.1]]
} -result {{a b} {b a}}

test side-near-3 {5.1% below in both is not near, in both orders} -body {
    list [ab::side near [At a 0.2 0.1 b 0.1898 0.0949]] [ab::side near [At b 0.1898 0.0949 a 0.2 0.1]]
} -result {a a}

test side-near-4 {the window of a negative delay takes its magnitude} -body {
    # slowest -0.020, window down to -0.021
    ab::side near [At a -0.020 0.1 b -0.0209 0.01 c -0.0211 0.01]
} -result {a b}

# ==============================================================================
# Screening
# ==============================================================================

test side-keep-1 {4.9% below the slowest in delay at one point is kept, in both orders} -body {
    set slow [list {delay 0.2 transition 0.1} {delay 0.2 transition 0.1}]
    set close [list {delay 0.1 transition 0.01} {delay 0.1902 transition 0.01}]
    list [ab::side keep [list a $slow b $close]] [ab::side keep [list b $close a $slow]]
} -result {{a b} {b a}}

test side-keep-2 {5.1% below in delay and transition at every point is dropped} -body {
    set slow [list {delay 0.2 transition 0.1} {delay 0.2 transition 0.1}]
    set below [list {delay 0.1898 transition 0.0949} {delay 0.1898 transition 0.0949}]
    list [ab::side keep [list a $slow b $below]] [ab::side keep [list b $below a $slow]]
} -result {a a}

test side-keep-3 {a state far below in delay is kept by its transition at one point} -body {
    ab::side keep [list \
        a [list {delay 0.2 transition 0.10} {delay 0.2 transition 0.10}] \
        b [list {delay 0.1 transition 0.05} {delay 0.1 transition 0.0951}]]
} -result {a b}

test side-keep-4 {each state slowest at one point keeps both} -body {
    ab::side keep [list \
        a [list {delay 0.2 transition 0.1} {delay 0.1 transition 0.05}] \
        b [list {delay 0.1 transition 0.05} {delay 0.2 transition 0.1}]]
} -result {a b}

test side-keep-5 {a single state is kept} -body {
    ab::side keep [dict create {} [list {delay 0.3 transition 0.1}]]
} -result {{}}

test side-keep-6 {lists of unequal length fail} -body {
    ab::side keep [list a [list {delay 0.2 transition 0.1} {delay 0.2 transition 0.1}] \
        b [list {delay 0.2 transition 0.1}]]
} -returnCodes error -result {state b has 1 screened points, expected 2}

test side-keep-7 {no state fails} -body {
    ab::side keep {}
} -returnCodes error -result {no side state to screen}

# ==============================================================================
# Pruning on the corners of a tile
# ==============================================================================

test side-corners-1 {a state near the slowest at only one corner is kept} -body {
    set far [At a 0.2 0.1 b 0.1 0.05]
    set close [At a 0.2 0.1 b 0.1902 0.05]
    list [ab::side corners [list $far $far $far $close]] [ab::side corners [list $close $far $far $far]]
} -result {{a b} {a b}}

test side-corners-2 {a state 5.1% below at all four corners is dropped} -body {
    set below [At a 0.2 0.1 b 0.1898 0.0949]
    ab::side corners [list $below $below $below $below]
} -result {a}

test side-corners-3 {the slowest state of another corner is kept} -body {
    ab::side corners [list [At a 0.2 0.1 b 0.1 0.05] [At a 0.1 0.05 b 0.2 0.1]]
} -result {a b}

test side-corners-4 {a corner that ran fewer states adds none of the others} -body {
    ab::side corners [list [At a 0.2 0.1] [At a 0.2 0.1 b 0.1 0.05]]
} -result {a}

test side-corners-5 {no corner fails} -body {
    ab::side corners {}
} -returnCodes error -result {no point to prune from}

cleanupTests
