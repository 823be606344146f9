# ------------------------------------------------------------------------------
# report.test    the error of one arcs item of signoff
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*

source [file join [file dirname [file normalize [info script]]] common.tcl]

proc Error {kind table values} {
    lmap value [ab::report::ArcError $kind $table $values item] {format %.4f $value}
}

# Values of a221oi_2 C1-Y rise at ss from a signoff run: the table gives
# 650.3577 ps, the side states 380.7826 ps to 650.8574 ps. The slowest
# state differs by 0.4997 ps, 0.0768%; the fastest would give 70.8%.
test report-arc-1 {a delay is judged against the slowest side state} -body {
    Error delay 650.3577 {380.7826 650.8574}
} -result {0.0768 0.4997}

test report-arc-2 {the slowest state is found in both orders} -body {
    list [Error delay 110.0 {100.0 120.0}] [Error delay 110.0 {120.0 100.0}]
} -result {{8.3333 10.0000} {8.3333 10.0000}}

test report-arc-3 {a slew is judged against the largest state, in both orders} -body {
    list [Error slew 110.0 {100.0 120.0}] [Error slew 110.0 {120.0 100.0}]
} -result {{8.3333 10.0000} {8.3333 10.0000}}

test report-arc-4 {a slew above every state is judged against the largest} -body {
    Error slew 130.0 {120.0 100.0}
} -result {8.3333 10.0000}

test report-arc-5 {one state, given twice, is its own reference} -body {
    list [Error delay 104.0 {100.0 100.0}] [Error slew 104.0 {100.0 100.0}]
} -result {{4.0000 4.0000} {4.0000 4.0000}}

test report-arc-6 {no ngspice value fails} -body {
    ab::report::ArcError delay 100.0 {} a221oi_2/ss/delay/C1-Y/rise
} -returnCodes error -result {a221oi_2/ss/delay/C1-Y/rise: no ngspice value}

test report-arc-7 {a garbled value fails} -body {
    ab::report::ArcError slew 100.0 {99.0 x} item
} -returnCodes error -result {item: ngspice value 'x' is not a number}

test report-arc-8 {a reference of zero fails, whatever the table gives} -body {
    list [catch {ab::report::ArcError delay 0.0 {0.0 0.0} item} message] $message \
        [catch {ab::report::ArcError slew 3.0 {0.0 0.0} item}]
} -result {1 {item: the reference of the delay is zero, so it has no relative error} 1}

test report-arc-9 {an unknown kind fails} -body {
    ab::report::ArcError energy 1.0 {1.0} item
} -returnCodes error -result {item: unknown kind energy}

test report-present-1 {the pending row of a left-out cell, from its short or full name} -body {
    list [ab::report present clkbuf_8 ss] [ab::report present sky130_fd_sc_hd__clkbuf_8 ss] \
        [lindex [ab::report leftout {{abceff:liberty:sky130_fd_sc_hd__clkbuf_8/ss/present why}} clkbuf_8 ss] 1]
} -result {abceff:liberty:sky130_fd_sc_hd__clkbuf_8/ss/present abceff:liberty:sky130_fd_sc_hd__clkbuf_8/ss/present why}

test report-present-2 {a left-out cell without its row is refused in one line, in either corner} -body {
    set pending {{abceff:liberty:sky130_fd_sc_hd__clkbuf_8/ss/present why}}
    list [catch {ab::report leftout $pending clkbuf_8 tt} message options] [lindex [dict get $options -errorcode] 0] $message
} -result {1 ABCEFF {clkbuf_8 is left out at tt, but signoff/pending has no row abceff:liberty:sky130_fd_sc_hd__clkbuf_8/tt/present}}

cleanupTests
