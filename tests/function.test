# ------------------------------------------------------------------------------
# function.test    Liberty function parser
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
    set function [ab::function parse $text]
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
        if {[ab::function evaluate $function $levels] != $expected} {
            lappend mismatches $levels
        }
    }
    return [list rows [expr {1 << $count}] mismatches $mismatches]
}

# ==============================================================================
# Functions
# ==============================================================================

test function-1 {nand3 function} -body {
    list [dict get [ab::function parse "(!A) | (!B) | (!C)"] inputs] \
        [Truth "(!A) | (!B) | (!C)" {A B C} {!($A && $B && $C)}]
} -result {{A B C} {rows 8 mismatches {}}}

test function-2 {xnor2 function} -body {
    Truth "(!A&!B) | (A&B)" {A B} {$A == $B}
} -result {rows 4 mismatches {}}

test function-3 {postfix inversion, plus and xor} -body {
    list [dict get [ab::function parse "A'B + C^D"] inputs] \
        [Truth "A'B + C^D" {A B C D} {(!$A && $B) || ($C != $D)}]
} -result {{A B C D} {rows 16 mismatches {}}}

test function-4 {juxtaposition is an AND} -body {
    Truth "A B" {A B} {$A && $B}
} -result {rows 4 mismatches {}}

test function-5 {star and plus} -body {
    Truth "A*B+C" {A B C} {($A && $B) || $C}
} -result {rows 8 mismatches {}}

test function-6 {AND binds tighter than OR} -body {
    list [Truth "A | B & C" {A B C} {$A || ($B && $C)}] \
        [Truth "A B + C" {A B C} {($A && $B) || $C}]
} -result {{rows 8 mismatches {}} {rows 8 mismatches {}}}

test function-7 {XOR binds tighter than AND, as Liberty orders them} -body {
    list [Truth "A & B ^ C" {A B C} {$A && ($B != $C)}] \
        [Truth "A ^ B & C" {A B C} {($A != $B) && $C}]
} -result {{rows 8 mismatches {}} {rows 8 mismatches {}}}

test function-8 {double inversions} -body {
    list [Truth "!!A" A {$A}] [Truth "A''" A {$A}] [Truth "!A'" A {$A}]
} -result {{rows 2 mismatches {}} {rows 2 mismatches {}} {rows 2 mismatches {}}}

test function-9 {constants} -body {
    list [ab::function evaluate [ab::function parse 1] {}] [ab::function evaluate [ab::function parse 0] {}] \
        [Truth "A | 1" A 1] [Truth "A & 0" A 0] [Truth "!0 & A" A {$A}]
} -result {1 0 {rows 2 mismatches {}} {rows 2 mismatches {}} {rows 2 mismatches {}}}

test function-10 {mux2i function} -body {
    Truth "(!A0&!S) | (!A1&S)" {A0 A1 S} {$S ? !$A1 : !$A0}
} -result {rows 8 mismatches {}}

test function-11 {inputs are listed once, sorted} -body {
    dict get [ab::function parse "(B&A) | (A&C) | !B"] inputs
} -result {A B C}

test function-12 {a missing level fails} -body {
    ab::function evaluate [ab::function parse "A&B"] {A 1}
} -returnCodes error -result {no level for input B}

test function-13 {a dangling operator fails} -body {
    ab::function parse "A &"
} -returnCodes error -match glob -result {*ends where an operand is expected}

test function-14 {an unclosed parenthesis fails} -body {
    ab::function parse "(A | B"
} -returnCodes error -match glob -result {*missing ')'}

test function-15 {an unknown operator fails} -body {
    ab::function parse "A \$ B"
} -returnCodes error -match glob -result {*unexpected '$'}

test function-16 {an empty function fails} -body {
    list [catch {ab::function parse ""} empty] $empty [catch {ab::function parse "   "}]
} -result {1 {function "" is empty} 1}

test function-17 {a stray closing parenthesis fails} -body {
    ab::function parse "A B)"
} -returnCodes error -match glob -result {*unexpected ')'}

test function-18 {a leading operator fails} -body {
    ab::function parse "& A"
} -returnCodes error -match glob -result {*unexpected '&'}

test function-19 {a doubled operator fails} -body {
    ab::function parse "A | | B"
} -returnCodes error -match glob -result {*unexpected '|'}

test function-20 {a digit other than 0 and 1 fails} -body {
    ab::function parse "A & 2"
} -returnCodes error -match glob -result {*unexpected '2'}

cleanupTests
