# ------------------------------------------------------------------------------
# proof.test    MAC testbench and equivalence proof
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*

source [file join [file dirname [file normalize [info script]]] common.tcl]
set here    [file dirname [file normalize [info script]]]
set root    [file dirname $here]
set scratch [Scratch proof]
set kit     [ab::kit open -corner tt]
set rtl     [file join $root rtl mac_q88.v]
set fault   [file join $here faults mac_acc31.patch]

# ==============================================================================
# Inputs
# ==============================================================================

# A copy of rtl/ and tests/bench/ with the accumulator fault applied.
set faulty [file join $scratch acc31]
file mkdir [file join $faulty tests]
file copy [file join $root rtl] [file join $faulty rtl]
file copy [file join $here bench] [file join $faulty tests bench]
exec patch -p1 -s -d $faulty -i $fault
set faultyRtl [file join $faulty rtl mac_q88.v]

# The RTL mapped to the whole kit library, once for the file.
set netlist [file join $scratch mac_kit.v]
Spit [file join $scratch map.ys] [join [list \
    "read_verilog $rtl" \
    "synth -top mac_q88" \
    "dfflibmap -liberty [dict get $kit lib]" \
    "abc -liberty [dict get $kit lib]" \
    "opt_clean" \
    "write_verilog -noattr $netlist"] \n]
exec env TMPDIR=/tmp yosys -q -l [file join $scratch map.log] -s [file join $scratch map.ys] > /dev/null 2>@1

set liberties [ab::proof liberties $kit]

# errorcode and message of SCRIPT, or the result it returned
proc Outcome {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [list [dict get $options -errorcode] $message]
    }
    return [list ok $message]
}

# the netlist with one edit
proc Edited {name text} {
    set path [file join $::scratch $name.v]
    Spit $path $text
    return $path
}

# ==============================================================================
# Testbench
# ==============================================================================

test proof-bench-1 {the testbench passes on the RTL} -body {
    set result [ab::proof testbench $rtl [file join $scratch bench]]
    list [dict get $result checks] [expr {[dict get $result seconds] >= 0}]
} -result {2031 1}

test proof-bench-2 {the testbench fails on the accumulator cut to 31 bits, naming the mismatch} -body {
    Outcome {ab::proof testbench $faultyRtl [file join $scratch bench-acc31] \
        -bench [file join $faulty tests bench mac_q88_tb.v]}
} -result {{BENCH FAIL} {testbench: FAIL cycle 4: expected 1073741824, got -1073741824}}

test proof-bench-8 {the kit map passes the testbench on the kit's cell models} -body {
    lassign [ab::proof models $kit] models defines
    set result [ab::proof testbench [concat $models [list $netlist]] [file join $scratch gates] -define $defines]
    list [llength $models] [lsort $defines] [dict get $result checks]
} -result {2 {FUNCTIONAL UNIT_DELAY=#1} 2031}

test proof-bench-9 {the kit map with its first nand2_1 made a nor2_1 fails the testbench on the cell models} -body {
    lassign [ab::proof models $kit] models defines
    set text [ab::slurp $netlist]
    set at [string first "sky130_fd_sc_hd__nand2_1 " $text]
    set wrong [Edited nor [string replace $text $at [expr {$at + 23}] sky130_fd_sc_hd__nor2_1]]
    lindex [Outcome {ab::proof testbench [concat $models [list $wrong]] [file join $scratch gates-nor] -define $defines}] 0
} -result {BENCH FAIL}

test proof-bench-3 {the fault patch says in its first lines that it is a deliberate test bug} -body {
    string match -nocase "*deliberate test bug*" [join [lrange [split [Slurp $fault] \n] 0 2] \n]
} -result 1

test proof-bench-4 {a bench that prints neither PASS nor FAIL fails} -body {
    set bench [file join $scratch quiet_tb.v]
    Spit $bench "module quiet_tb;\n  initial begin\n    \$display(\"done\");\n    \$finish(0);\n  end\nendmodule\n"
    Outcome {ab::proof testbench $rtl [file join $scratch bench-quiet] -bench $bench}
} -result {{BENCH UNPARSED} {testbench printed 'done' where exactly one line PASS N checks (N above 0) or FAIL was expected}}

test proof-bench-5 {a bench that does not compile fails with the compiler's words} -body {
    set bench [file join $scratch broken_tb.v]
    Spit $bench "module broken_tb;\n  initial begin\n"
    lindex [Outcome {ab::proof testbench $rtl [file join $scratch bench-broken] -bench $bench}] 0
} -result {BENCH TOOL}

test proof-bench-6 {a missing iverilog is refused in one line} -body {
    set saved $::env(PATH)
    set ::env(PATH) [file join $scratch nothing]
    array unset ::auto_execs
    try {
        Outcome {ab::proof testbench $rtl [file join $scratch bench-path]}
    } finally {
        set ::env(PATH) $saved
        array unset ::auto_execs
    }
} -result {{ABCEFF USAGE} {Icarus Verilog (iverilog) is not on PATH}}

test proof-bench-7 {a missing RTL file is refused} -body {
    lindex [Outcome {ab::proof testbench [file join $scratch none.v] [file join $scratch bench-none]}] 0
} -result {ABCEFF USAGE}

# ==============================================================================
# Testbench output
# ==============================================================================

test proof-checks-1 {one PASS line gives its count} -body {
    ab::proof checks "PASS 2031 checks\n"
} -result 2031

test proof-checks-2 {a FAIL line fails and is quoted, wherever it stands} -body {
    list [Outcome {ab::proof checks "FAIL cycle 9: expected 1, got 0\n"}] \
         [Outcome {ab::proof checks "PASS 10 checks\nFAIL coverage: 0 wraps up\n"}]
} -result {{{BENCH FAIL} {testbench: FAIL cycle 9: expected 1, got 0}} {{BENCH FAIL} {testbench: FAIL coverage: 0 wraps up}}}

test proof-checks-3 {no output, a second line and zero checks fail} -body {
    lmap text [list "" "PASS 10 checks\nVCD info: dumping\n" "PASS 0 checks\n" "PASS 10 checks\nPASS 10 checks\n"] {
        lindex [Outcome {ab::proof checks $text}] 0
    }
} -result {{BENCH UNPARSED} {BENCH UNPARSED} {BENCH UNPARSED} {BENCH UNPARSED}}

# ==============================================================================
# Equivalence
# ==============================================================================

test proof-equal-1 {the kit map is proved equal to the RTL} -body {
    set result [ab::proof equal $rtl $netlist $liberties [file join $scratch equal]]
    list [dict get $result result] [dict get $result miter inputs] [dict get $result miter free] \
        [file exists [file join $scratch equal proof.ys]] [file exists [file join $scratch equal proof.abc.log]]
} -result {equivalent 35 0 1 1}

test proof-equal-2 {the same netlist against the RTL with the accumulator cut to 31 bits fails on value} -body {
    lindex [Outcome {ab::proof equal $faultyRtl $netlist $liberties [file join $scratch equal-acc31]}] 0
} -result {PROOF DIFFERS}

test proof-equal-3 {a netlist cut off halfway fails} -body {
    set text [Slurp $netlist]
    set half [Edited truncated [string range $text 0 [expr {[string length $text] / 2}]]]
    Outcome {ab::proof equal $rtl $half $liberties [file join $scratch equal-truncated]}
} -match glob -result {{PROOF TOOL} {Yosys on *: *truncated.v:*ERROR: syntax error, unexpected end of file*}}

test proof-equal-4 {a garbled line fails} -body {
    set lines [split [Slurp $netlist] \n]
    set middle [expr {[llength $lines] / 2}]
    set garbled [Edited garbled [join [lreplace $lines $middle $middle "  sky130_fd_sc_hd__nand2_1 (.A(" ] \n]]
    Outcome {ab::proof equal $rtl $garbled $liberties [file join $scratch equal-garbled]}
} -match glob -result {{PROOF TOOL} {Yosys on *: *garbled.v:*ERROR: syntax error*}}

test proof-equal-5 {a cell that no Liberty file holds fails} -body {
    set unknown [Edited unknown [regsub {sky130_fd_sc_hd__xnor2_1 } [Slurp $netlist] {sky130_fd_sc_hd__xnor9_1 }]]
    Outcome {ab::proof equal $rtl $unknown $liberties [file join $scratch equal-unknown]}
} -match glob -result {{PROOF TOOL} {Yosys on *: ERROR: Module `*sky130_fd_sc_hd__xnor9_1' * is not part of the design.*}}

test proof-equal-6 {a netlist that leaves a net undriven fails before any proof} -body {
    set text [Slurp $netlist]
    regexp {sky130_fd_sc_hd__xnor2_1 \S+ \(\s*\.A\(\S+\),\s*\.B\(\S+\),\s*(\.Y\(\S+\))\s*\);} $text -> output
    set undriven [Edited undriven [string map [list $output ".Y()"] $text]]
    Outcome {ab::proof equal $rtl $undriven $liberties [file join $scratch equal-undriven]}
} -match glob -result {{PROOF TOOL} {Yosys on *: ERROR: Found 1 problems in 'check -assert'. Warning: Wire * is used but has no driver.*}}

test proof-equal-7 {an undefined constant in the netlist is refused} -body {
    set text [Slurp $netlist]
    set edited [regsub {(sky130_fd_sc_hd__xnor2_1 \S+ \(\s*\.A\()[^)]+\)} $text {\11'hx)}]
    set tied [Edited tied $edited]
    list [expr {$edited ne $text}] \
        [lindex [Outcome {ab::proof equal $rtl $tied $liberties [file join $scratch equal-tied]}] 0]
} -result {1 {PROOF INPUT}}

test proof-equal-8 {no Liberty file and a missing netlist are refused} -body {
    list [lindex [Outcome {ab::proof equal $rtl $netlist {} [file join $scratch equal-none]}] 0] \
         [lindex [Outcome {ab::proof equal $rtl [file join $scratch none.v] $liberties [file join $scratch equal-none]}] 0]
} -result {{ABCEFF USAGE} {ABCEFF USAGE}}

# An own file whose xnor2_1 states the XOR function decides only when it is
# read before the kit Liberty.
test proof-equal-9 {each cell takes its function from the first file that holds it} -body {
    set own [file join $root liberty tt sky130_fd_sc_hd__xnor2_1.lib]
    set wrong [file join $scratch wrong sky130_fd_sc_hd__xnor2_1.lib]
    file mkdir [file dirname $wrong]
    set text [Slurp $own]
    Spit $wrong [string map {{"(!A&!B) | (A&B)"} {"(A&!B) | (!A&B)"}} $text]
    list [expr {$text ne [Slurp $wrong]}] \
        [lindex [Outcome {ab::proof equal $rtl $netlist [list $wrong [dict get $kit lib]] [file join $scratch equal-first]}] 0] \
        [dict get [ab::proof equal $rtl $netlist [list [dict get $kit lib] $wrong] [file join $scratch equal-last]] result]
} -result {1 {PROOF DIFFERS} equivalent}

test proof-equal-10 {the kit Liberty comes first, then the own files of the corner} -body {
    set files [ab::proof liberties $kit]
    set own [lsort [glob -directory [file join $root liberty tt] *.lib]]
    list [expr {[lindex $files 0] eq [dict get $kit lib]}] \
        [expr {[lrange $files 1 end] eq $own}] [expr {[llength $own] > 0}]
} -result {1 1 1}

test proof-equal-11 {a path with a space is refused and nothing is written} -body {
    set spaced [file join $scratch "with space.v"]
    file copy -force $netlist $spaced
    set folder [file join $scratch equal-spaced]
    list [Outcome {ab::proof equal $rtl $spaced $liberties $folder}] [file exists $folder]
} -match glob -result {{{ABCEFF USAGE} {ab::proof equal: path '*with space.v' holds a space, quote or semicolon, which a Yosys script cannot take}} 0}

# With en_q loaded from en even on rst, a reset leaves en_q unknown. The
# reset also clears a_q and b_q, so the product that en_q could add is zero
# and the outputs still match: the proof passes with one free register.
# Loading acc[5] from itself breaks the accumulator and fails.
test proof-equal-12 {a register that the reset leaves unknown starts free, and outputs decide} -body {
    set text [Slurp $netlist]
    regexp {\.D\((\S+)\),\s*\.Q\(en_q\)} $text enable
    regexp {\.D\((\S+)\),\s*\.Q\(acc\[5\]\)} $text bit
    set loose [Edited loose [string map [list $enable ".D(en), .Q(en_q)"] $text]]
    set stuck [Edited stuck [string map [list $bit ".D(acc\[5\]), .Q(acc\[5\])"] $text]]
    set result [ab::proof equal $rtl $loose $liberties [file join $scratch equal-loose]]
    list [dict get $result result] [dict get $result miter free] \
        [lindex [Outcome {ab::proof equal $rtl $stuck $liberties [file join $scratch equal-stuck]}] 0]
} -result {equivalent 1 {PROOF DIFFERS}}

# ==============================================================================
# abc's result
# ==============================================================================

test proof-verdict-1 {equivalent passes} -body {
    ab::proof verdict "No output failed in 0 frames.  Time = 0.08 sec\nReached local conflict limit (2000).\nNetworks are equivalent.  Time =     0.10 sec\n"
} -result equivalent

test proof-verdict-2 {a difference names the output and frame} -body {
    Outcome {ab::proof verdict "Networks are NOT EQUIVALENT after simulation.   Time =     0.17 sec\nOutput 0 of miter \"miter\" was asserted in frame 7.\n"}
} -result {{PROOF DIFFERS} {netlist differs from the RTL: miter output 0 (trigger, set by any output bit) asserted in frame 7 (Networks are NOT EQUIVALENT after simulation.   Time =     0.17 sec)}}

test proof-verdict-3 {undecided fails, whatever the limit that stopped it} -body {
    lmap text {
        "Property UNDECIDED after interpolation.  Time =     0.60 sec\nNetworks are UNDECIDED.   Time =    79.36 sec\n"
        "Networks are undecided (resource limits is reached).\n"
    } {lindex [Outcome {ab::proof verdict $text}] 0}
} -result {{PROOF UNDECIDED} {PROOF UNDECIDED}}

test proof-verdict-4 {no verdict, two verdicts, an unknown verdict and an error fail} -body {
    lmap text {
        ""
        "Reading network from file has failed.\n"
        "Networks are equivalent.\nNetworks are equivalent.\n"
        "Networks are probably fine.\n"
        "** cmd error: unknown command dprove\nNetworks are equivalent.\n"
    } {lindex [Outcome {ab::proof verdict $text}] 0}
} -result {{PROOF UNPARSED} {PROOF UNPARSED} {PROOF UNPARSED} {PROOF UNPARSED} {PROOF UNPARSED}}

file delete -force $scratch
cleanupTests
