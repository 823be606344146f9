# ------------------------------------------------------------------------------
# proof.tcl    MAC testbench and sequential equivalence proof
# ------------------------------------------------------------------------------

namespace eval ab::proof {
    namespace ensemble create -map {
        testbench ::ab::proof::testbench
        checks    ::ab::proof::checks
        equal     ::ab::proof::equal
        verdict   ::ab::proof::verdict
        liberties ::ab::proof::liberties
        models    ::ab::proof::models
    }

    variable testbench tests/bench/mac_q88_tb.v

    # the kit's functional cell models for a gate-level run, and their defines
    variable models  {primitives.v sky130_fd_sc_hd.v}
    variable defines {FUNCTIONAL UNIT_DELAY=#1}

    # The RTL takes the coarse passes of synth, so its multiplier has the
    # structure that the map started from. Through techmap alone it needed
    # 508 s of dprove against an own-cell map, with 100 times the conflicts
    # a node given below, and against the RTL through these passes it had
    # no result after 15 minutes.
    variable coarse "synth -top $::ab::mac::top -run begin:fine"

    # abc dprove with its limits spelled out, all counts: BMC depth and
    # conflicts, induction depth, conflicts a node and in all, interpolation
    # conflicts, BDD flops, nodes and iterations. -p turns off property
    # directed reachability, whose only limit is in seconds.
    variable prove "dprove -p -A 20 -E 2000 -F 4 -C 1000 -G 5000000 -D 10000 -V 150 -B 50000 -R 1000000"
}

# ==============================================================================
# Tools
# ==============================================================================

proc ab::proof::Need {tool name} {
    if {[auto_execok $tool] eq ""} {
        ab::refuse "$name ($tool) is not on PATH"
    }
}

proc ab::proof::Readable {what path} {
    if {![file isfile $path] || ![file readable $path]} {
        ab::refuse "cannot read $what $path"
    }
}

proc ab::proof::Seconds {start} {
    return [format %.2f [expr {([clock milliseconds] - $start) / 1000.0}]]
}

# ==============================================================================
# Testbench
# ==============================================================================
# testbench SOURCES FOLDER ?-bench FILE? ?-define LIST?
# Compiles SOURCES (the RTL, or a gate netlist with the cell models of
# models) with the testbench in Icarus Verilog and runs it in FOLDER.
# Returns checks and seconds. The compiled bench and both logs stay in FOLDER.

proc ab::proof::testbench {sources folder args} {
    variable testbench
    set options [ab::options "ab::proof testbench" $args \
        [dict create -bench [file join $ab::root $testbench] -define {}]]
    set bench [dict get $options -bench]
    Need iverilog "Icarus Verilog"
    Need vvp "Icarus Verilog's vvp"
    foreach source $sources {
        Readable source $source
    }
    Readable testbench $bench
    set rtl [lindex $sources end]
    set defines [lmap define [dict get $options -define] {string cat -D $define}]

    file mkdir $folder
    set compiled [file join $folder [file rootname [file tail $bench]].vvp]
    set compileLog [file join $folder iverilog.log]
    set runLog [file join $folder vvp.log]
    file delete $compiled $runLog
    set start [clock milliseconds]

    # compile
    if {[catch {exec iverilog -g2012 {*}$defines -o $compiled {*}$sources $bench > $compileLog 2>@1}]} {
        set lines [split [string trim [ab::slurp $compileLog]] \n]
        return -code error -errorcode {BENCH TOOL} \
            "iverilog on $rtl failed: [join [lrange $lines 0 2] "; "] (log $compileLog)"
    }

    # run
    set failed [catch {exec vvp -n $compiled > $runLog 2>@1} message]
    set output [ab::slurp $runLog]
    if {$failed} {
        if {[regexp -line {^\s*FAIL\M} $output]} {
            checks $output
        }
        return -code error -errorcode {BENCH TOOL} "vvp on $compiled failed: $message (log $runLog)"
    }
    set checks [checks $output]
    return [dict create checks $checks seconds [Seconds $start]]
}

# models KIT
# The kit's Verilog cell models and the defines of a zero-power functional
# run, as a list of files and a list of defines.

proc ab::proof::models {kit} {
    variable models
    variable defines
    set folder [file join [file dirname [file dirname [dict get $kit lib]]] verilog]
    return [list [lmap file $models {file join $folder $file}] $defines]
}

# checks TEXT
# The check count of a testbench output that is exactly one line
# "PASS N checks" with N above zero. A FAIL line anywhere, any other line
# or no verdict raises an error that quotes it.

proc ab::proof::checks {text} {
    set lines [lmap line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        set line
    }]
    set failures [lsearch -all -inline -regexp $lines {^FAIL\M}]
    if {[llength $failures]} {
        return -code error -errorcode {BENCH FAIL} "testbench: [lindex $failures 0]"
    }
    if {![llength $lines]} {
        return -code error -errorcode {BENCH UNPARSED} "testbench printed nothing"
    }
    if {[llength $lines] == 1 && [regexp {^PASS ([0-9]+) checks$} [lindex $lines 0] -> checks] && $checks > 0} {
        return $checks
    }
    set other [lsearch -inline -not -regexp $lines {^PASS [0-9]+ checks$}]
    if {$other eq ""} {
        set other [lindex $lines 0]
    }
    return -code error -errorcode {BENCH UNPARSED} \
        "testbench printed '$other' where exactly one line PASS N checks (N above 0) or FAIL was expected"
}

# ==============================================================================
# Liberty files
# ==============================================================================
# liberties KIT ?FOLDER?
# The files for the proof at the kit's corner, kit Liberty first, then the
# own files of FOLDER (liberty/CORNER by default). The proof takes each
# cell's function from the first file that holds it, so the kit's function
# decides and an own file that states another function cannot make a wrong
# map look right. The own files add only cells that the kit lacks.

proc ab::proof::liberties {kit {folder ""}} {
    if {$folder eq ""} {
        set folder [file join $ab::root liberty [dict get $kit corner]]
    }
    return [list [dict get $kit lib] {*}[lsort [glob -nocomplain -directory $folder *.lib]]]
}

# ==============================================================================
# Equivalence
# ==============================================================================
# equal RTL NETLIST LIBERTIES FOLDER
# Proves the gate netlist NETLIST (structural Verilog of the cells in
# LIBERTIES, top module mac_q88) sequentially equal to RTL. Returns method,
# result, miter (inputs, latches, ands and free registers of the AIG) and
# seconds. A
# difference, an undecided proof, a tool error or an unread result raises an
# error. Every script, log and the miter stay in FOLDER.

proc ab::proof::equal {rtl netlist liberties folder} {
    variable prove
    variable coarse
    Need yosys Yosys
    Need yosys-abc "Yosys' abc"
    Readable RTL $rtl
    Readable netlist $netlist
    if {![llength $liberties]} {
        ab::refuse "ab::proof equal: no Liberty file given (the kit Liberty of the corner, then own files)"
    }
    foreach path $liberties {
        Readable Liberty $path
    }
    Defined $netlist
    set aiger [file join $folder miter.aig]
    set map [file join $folder miter.map]
    set text [Script $rtl $netlist $liberties $aiger $map]

    file mkdir $folder
    file delete $aiger $map
    set start [clock milliseconds]

    # miter
    set script [file join $folder proof.ys]
    ab::spit $script $text
    Yosys $script [file join $folder proof.yosys.log]
    set miter [Miter $aiger $map]

    # proof
    set abcScript [file join $folder proof.abc]
    set abcLog [file join $folder proof.abc.log]
    ab::spit $abcScript "read_aiger $aiger\nprint_stats\n$prove\n"
    if {[catch {exec yosys-abc -f $abcScript > $abcLog 2>@1} message]} {
        return -code error -errorcode {PROOF TOOL} "yosys-abc on $aiger failed: $message (log $abcLog)"
    }
    set result [verdict [ab::slurp $abcLog]]
    return [dict create \
        method  "RTL through $coarse, Yosys miter, abc [lindex $prove 0]" \
        result  $result \
        miter   $miter \
        seconds [Seconds $start]]
}

# Undefined constants are refused before Yosys reads the netlist, because the
# miter would give them a value and could hide a tie that the chip lacks.
proc ab::proof::Defined {netlist} {
    set number 0
    foreach line [split [ab::slurp $netlist] \n] {
        incr number
        if {[regexp {'[sS]?[bBoOdDhH]\s*[0-9a-fA-F_]*[xXzZ?]} $line]} {
            return -code error -errorcode {PROOF INPUT} \
                "netlist $netlist holds an undefined constant at line $number: [string trim $line]"
        }
    }
}

# The Yosys script of the miter.
#
# Neither design is given an initial state. Each is simulated for one clock
# cycle with rst asserted from an unknown state and every other input
# unknown, and the state that this leaves is its initial state for the
# proof. The RTL clears every register on rst and declares no initial value,
# so it starts at zero, which is its reset state. A gate register that the
# reset leaves unknown keeps a free initial value in the AIG, so the proof
# holds from every state the netlist can power up in once it has been reset.
proc ab::proof::Script {rtl netlist liberties aiger map} {
    variable coarse
    namespace upvar ::ab::mac top top clock clock reset reset
    set reseed "sim -clock $clock -reset $reset -rstlen 1 -n 1 -w $top"

    # gold
    set lines [list "read_verilog [Quote $rtl]" $coarse techmap $reseed "rename $top gold" "design -stash gold"]

    # gate, each cell from the first file that holds it
    set first 1
    foreach path $liberties {
        lappend lines "read_liberty -ignore_miss_func[expr {$first ? "" : " -nooverwrite"}] [Quote $path]"
        set first 0
    }
    lappend lines "read_verilog [Quote $netlist]" "hierarchy -check -top $top" flatten opt_clean \
        "check -assert" $reseed "rename $top gate" "design -stash gate"

    # miter
    lappend lines "design -copy-from gold -as gold gold" "design -copy-from gate -as gate gate" \
        "miter -equiv -flatten gold gate miter" "hierarchy -top miter" \
        techmap "opt -fast" dffunmap aigmap "opt_clean -purge" \
        "write_aiger -zinit -map [Quote $map] [Quote $aiger]"
    return "[join $lines \n]\n"
}

# Yosys keeps the quotes of an option's value, so a path with a space or a
# quote is refused rather than quoted.
proc ab::proof::Quote {path} {
    set path [file normalize $path]
    if {[regexp {[\s"';]} $path]} {
        ab::refuse "ab::proof equal: path '$path' holds a space, quote or semicolon, which a Yosys script cannot take"
    }
    return $path
}

# Runs Yosys on SCRIPT into LOG. An error or any warning fails the run.
proc ab::proof::Yosys {script log} {
    set failed [catch {exec env TMPDIR=/tmp yosys -q -l $log -s $script > /dev/null 2>@1} message]
    set text [expr {[file exists $log] ? [ab::slurp $log] : ""}]
    set errors [regexp -all -inline -line {^.*\mERROR:.*$} $text]
    set warnings [regexp -all -inline -line {^Warning:.*$} $text]
    if {[llength $errors]} {
        set first [expr {[llength $warnings] ? " [lindex $warnings 0]" : ""}]
        return -code error -errorcode {PROOF TOOL} "Yosys on $script: [lindex $errors 0]$first (log $log)"
    }
    if {$failed} {
        return -code error -errorcode {PROOF TOOL} "Yosys on $script failed: $message (log $log)"
    }
    if {[llength $warnings]} {
        return -code error -errorcode {PROOF TOOL} \
            "Yosys on $script: [llength $warnings] warnings, the first: [lindex $warnings 0] (log $log)"
    }
}

# inputs, latches and ands from the binary AIGER header, and the registers
# that start free, from the map's init inputs
proc ab::proof::Miter {aiger map} {
    if {![file isfile $aiger] || ![file isfile $map]} {
        return -code error -errorcode {PROOF TOOL} "Yosys wrote no miter $aiger and map $map"
    }
    set channel [open $aiger rb]
    set header [gets $channel]
    close $channel
    if {![regexp {^aig ([0-9]+) ([0-9]+) ([0-9]+) ([0-9]+) ([0-9]+)$} $header -> - inputs latches outputs ands]} {
        return -code error -errorcode {PROOF TOOL} "miter $aiger has no AIGER header"
    }
    if {$outputs != 1} {
        return -code error -errorcode {PROOF TOOL} "miter $aiger has $outputs outputs, not the one trigger"
    }
    set free [llength [regexp -all -inline -line {^init } [ab::slurp $map]]]
    return [dict create inputs $inputs latches $latches ands $ands free $free]
}

# ==============================================================================
# Result
# ==============================================================================
# verdict TEXT
# The result of abc's output TEXT, which must hold exactly one line
# "Networks are ...": equivalent passes and is returned. A difference raises
# PROOF DIFFERS with the output and frame that abc names, undecided raises
# PROOF UNDECIDED, and any other text raises PROOF UNPARSED.

proc ab::proof::verdict {text} {
    set lines [regexp -all -inline -line {^\s*Networks are .*$} $text]
    set errors [regexp -all -inline -line {^\s*(?:\*\* cmd error|Error|ERROR).*$} $text]
    if {[llength $errors]} {
        return -code error -errorcode {PROOF UNPARSED} "abc: [string trim [lindex $errors 0]]"
    }
    if {[llength $lines] != 1} {
        return -code error -errorcode {PROOF UNPARSED} \
            "abc gave [llength $lines] lines 'Networks are ...' where exactly one was expected"
    }
    set line [string trim [lindex $lines 0]]

    if {[regexp -nocase {^Networks are not equivalent\M} $line]} {
        set where "no output or frame given"
        if {[regexp -line {Output ([0-9]+) of miter "[^"]*" was asserted in frame ([0-9]+)} $text -> output frame]} {
            set where "miter output $output (trigger, set by any output bit) asserted in frame $frame"
        }
        return -code error -errorcode {PROOF DIFFERS} "netlist differs from the RTL: $where ($line)"
    }
    if {[regexp -nocase {^Networks are undecided\M} $line]} {
        return -code error -errorcode {PROOF UNDECIDED} "proof undecided within its limits: $line"
    }
    if {[regexp {^Networks are equivalent\M} $line]} {
        return equivalent
    }
    return -code error -errorcode {PROOF UNPARSED} "abc verdict not understood: $line"
}
