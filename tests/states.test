# ------------------------------------------------------------------------------
# states.test    the states file: format, reading and refusals
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
set scratch [Scratch states]

set head "# Written by abceff lib -corner tt -cells a221oi_2\n# stamp [string repeat ab 32]\noutput,related_pin,timing_sense,edge,input_net_transition,total_output_net_capacitance,delay_state,transition_state,delay_state_transition\n"
set row "Y,A2,negative_unate,fall,0.01,0.0005,A1=1 B1=0 B2=0 C1=0,A1=1 B1=1 B2=0 C1=0,0.0253"

proc Written {name text} {
    set path [file join $::scratch $name.csv]
    Spit $path $text
    return $path
}

# ==============================================================================
# States
# ==============================================================================

test states-format-1 {a state in its own order, and the empty state} -body {
    list [ab::states format {A1 1 B1 0 C1 0}] [ab::states format {}]
} -result {{A1=1 B1=0 C1=0} -}

test states-format-2 {parse gives back the dict} -body {
    list [ab::states parse "A1=1 B1=0 C1=0"] [ab::states parse -]
} -result {{A1 1 B1 0 C1 0} {}}

test states-format-3 {a level other than 0 or 1 fails} -body {
    ab::states parse "A1=2"
} -returnCodes error -result {state: state 'A1=2' is not PIN=0 or PIN=1 pairs, each pin once}

test states-format-4 {a pin named twice fails} -body {
    ab::states parse "A1=1 A1=0"
} -returnCodes error -result {state: state 'A1=1 A1=0' is not PIN=0 or PIN=1 pairs, each pin once}

# ==============================================================================
# Reading
# ==============================================================================

test states-read-1 {a row read back} -body {
    set entry [lindex [ab::states read [Written good $head$row\n]] 0]
    list [dict get $entry related_pin] [dict get $entry edge] [dict get $entry input_net_transition] \
        [dict get $entry delay_state] [dict get $entry transition_state] [dict get $entry delay_state_transition]
} -result {A2 fall 0.01 {A1 1 B1 0 B2 0 C1 0} {A1 1 B1 1 B2 0 C1 0} 0.0253}

test states-read-2 {a garbled number fails with file and line} -body {
    ab::states read [Written number $head[string map {0.0253 0.02x} $row]\n]
} -returnCodes error -match glob -result {*number.csv:4: delay_state_transition '0.02x' is not a number}

test states-read-3 {a missing field fails} -body {
    ab::states read [Written short $head[join [lrange [split $row ,] 0 end-1] ,]\n]
} -returnCodes error -match glob -result {*short.csv:4: 8 fields, expected 9}

test states-read-4 {an edge other than rise or fall fails} -body {
    ab::states read [Written edge $head[string map {,fall, ,up,} $row]\n]
} -returnCodes error -match glob -result {*edge.csv:4: edge 'up' is not rise or fall}

test states-read-5 {a file without its stamp line fails} -body {
    set lines [split $head$row \n]
    ab::states read [Written nostamp [join [lreplace $lines 1 1] \n]\n]
} -returnCodes error -match glob -result {*nostamp.csv:2: no stamp line}

test states-read-6 {another header fails} -body {
    ab::states read [Written header [string map {delay_state_transition transition} $head]$row\n]
} -returnCodes error -match glob -result {*header.csv:3: the header must be *}

test states-read-7 {a file with no entry fails} -body {
    ab::states read [Written empty $head]
} -returnCodes error -match glob -result {*empty.csv: no table entry}

test states-read-8 {a missing file fails} -body {
    ab::states read [file join $scratch nowhere.csv]
} -returnCodes error -match glob -result {cannot read *nowhere.csv}

file delete -force $scratch
cleanupTests
