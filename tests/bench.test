# ------------------------------------------------------------------------------
# bench.test    ngspice bench runner, cache and log parser
# ------------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

source [file join [file dirname [file normalize [info script]]] .. lib abceff bench.tcl]

# ==============================================================================
# Fixtures
# ==============================================================================

set template [file join $ab::root decks arc.sp]
set scratch  [file join /tmp abceff-bench-[pid]]
file delete -force $scratch
file mkdir $scratch

proc Scratch {name} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc Slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc Spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The kit may sit in PDK_ROOT itself or in PDK_ROOT/sky130A.
proc KitRoot {} {
    set candidates {}
    if {[info exists ::env(PDK_ROOT)]} {
        lappend candidates [file join $::env(PDK_ROOT) sky130A] $::env(PDK_ROOT)
    }
    lappend candidates /opt/pdk/sky130A
    foreach root $candidates {
        if {[file isfile [file join $root libs.tech combined sky130.lib.spice]]} {
            return $root
        }
    }
    error "no sky130A kit in [join $candidates {, }]"
}

proc Models {{root ""}} {
    if {$root eq ""} {
        set root [file join [KitRoot] libs.tech combined]
    }
    return [file join $root sky130.lib.spice]
}

proc Subckt {cell} {
    set netlist [Slurp [file join [KitRoot] libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]]
    set begin [string first "\n.subckt $cell " $netlist]
    set end [string first "\n.ends" $netlist $begin+1]
    if {$begin < 0 || $end < 0} {
        error "no subcircuit $cell in the kit netlist"
    }
    return [string range $netlist $begin+1 $end+5]
}

proc Manifest {build} {
    set path [file join $build run manifest.tsv]
    if {![file exists $path]} {
        return {}
    }
    return [split [string trimright [Slurp $path] \n] \n]
}

proc Entries {build} {
    return [glob -nocomplain -directory [file join $build cache] *.txt]
}

# nand3_1, input A rising, B and C high unless a point holds one low
proc Nand3Batch {name points args} {
    set options [dict merge {-section tt -models ""} $args]
    set models [dict get $options -models]
    if {$models eq ""} {
        set models [Models]
    }
    set sources {}
    foreach pin {a b c} {
        lappend sources "v$pin $pin 0 pwl(0 {${pin}_0} {t0} {${pin}_0} {t0+ramp} {${pin}_1})"
    }
    set map [list \
        @MODELS@   $models \
        @SECTION@  [dict get $options -section] \
        @TEMP@     25 \
        @VDD@      1.8 \
        @SUBCKT@   [Subckt sky130_fd_sc_hd__nand3_1] \
        @CELLNAME@ sky130_fd_sc_hd__nand3_1 \
        @PORTS@    {a b c 0 0 vpwr vpwr y} \
        @PARAMS@   {.param a_0=0 a_1=1.8 b_0=1.8 b_1=1.8 c_0=1.8 c_1=1.8 cl_y=5f} \
        @SOURCES@  [join $sources \n] \
        @LOADS@    {cy y 0 {cl_y}} \
        @CELL@     sky130_fd_sc_hd__nand3_1 \
        @CORNER@   [dict get $options -section]]
    return [dict create name $name template $::template map $map points $points]
}

proc Nand3Point {key args} {
    set options [dict merge {-ramp 100e-12 -load 5e-15 -b 1.8 -stop 2e-9} $args]
    set ramp [dict get $options -ramp]
    set load [dict get $options -load]
    set side [dict get $options -b]
    set alter [list "alterparam ramp=$ramp" "alterparam cl_y=$load" \
        "alterparam b_0=$side" "alterparam b_1=$side"]
    return [dict create \
        key      $key \
        stop     [dict get $options -stop] \
        measures {t50 t20 t80 vend qin} \
        context  "sky130_fd_sc_hd__nand3_1 tt A rise, ramp $ramp load $load b $side" \
        map      [list \
            @ALTER@  [join $alter \n] \
            @TEND@   [expr {10e-12 + $ramp}] \
            @OUT@    y \
            @V50@    0.9 \
            @V20@    0.36 \
            @V80@    1.44 \
            @SOURCE@ va]]
}

# fa_1, input A rising with B high and CIN low, SUM falling
proc FullAdderBatch {name points} {
    set sources {}
    foreach pin {a b cin} {
        lappend sources "v$pin $pin 0 pwl(0 {${pin}_0} {t0} {${pin}_0} {t0+ramp} {${pin}_1})"
    }
    set map [list \
        @MODELS@   [Models] \
        @SECTION@  tt \
        @TEMP@     25 \
        @VDD@      1.8 \
        @SUBCKT@   [Subckt sky130_fd_sc_hd__fa_1] \
        @CELLNAME@ sky130_fd_sc_hd__fa_1 \
        @PORTS@    {a b cin 0 0 vpwr vpwr cout sum} \
        @PARAMS@   {.param a_0=0 a_1=1.8 b_0=1.8 b_1=1.8 cin_0=0 cin_1=0 cl_cout=2f cl_sum=2f} \
        @SOURCES@  [join $sources \n] \
        @LOADS@    "ccout cout 0 {cl_cout}\ncsum sum 0 {cl_sum}" \
        @CELL@     sky130_fd_sc_hd__fa_1 \
        @CORNER@   tt]
    return [dict create name $name template $::template map $map points $points]
}

proc FullAdderPoint {key ramp load} {
    set alter [list "alterparam ramp=$ramp" "alterparam cl_sum=$load" "alterparam cl_cout=$load"]
    return [dict create \
        key      $key \
        stop     [expr {10e-12 + $ramp + 3e-9}] \
        measures {t50 t20 t80 vend qin} \
        context  "sky130_fd_sc_hd__fa_1 tt A rise to SUM, ramp $ramp load $load" \
        map      [list \
            @ALTER@  [join $alter \n] \
            @TEND@   [expr {10e-12 + $ramp}] \
            @OUT@    sum \
            @V50@    0.9 \
            @V20@    0.36 \
            @V80@    1.44 \
            @SOURCE@ va]]
}

proc Complete {result points} {
    foreach point $points {
        set key [dict get $point key]
        if {![dict exists $result $key]} {
            return "no values for $key"
        }
        foreach measure [dict get $point measures] {
            if {![dict exists $result $key $measure]
                    || ![string is double -strict [dict get $result $key $measure]]} {
                return "no $measure for $key"
            }
        }
    }
    return ok
}

proc Collect {variable record} {
    lappend ::$variable $record
}

# ==============================================================================
# Digests and totals
# ==============================================================================

test bench-digest-1 {SHA-256 of a text} -body {
    ab::bench digest text abc
} -result ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad

test bench-digest-2 {a file digest matches the digest of its text} -setup {
    set folder [Scratch digest]
    Spit [file join $folder three.txt] abc
} -body {
    ab::bench digest file [file join $folder three.txt]
} -result ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad

test bench-digest-3 {a missing file fails} -body {
    ab::bench digest file [file join $scratch no-such-file.spice]
} -returnCodes error -match glob -result {*cannot read*no-such-file.spice*}

test bench-digest-4 {an unknown digest kind fails} -body {
    ab::bench digest path abc
} -returnCodes error -match glob -result {*text or file*}

test bench-spiceinit-1 {one thread, hsa compatibility, no model check} -body {
    ab::bench spiceinit
} -result "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

test bench-stats-1 {peak resident size is the larger, smaller one second} -setup {
    ab::bench reset
} -body {
    ab::bench::Account 2 1.5 6.0 150000
    ab::bench::Account 1 0.5 5.0 90000
    ab::bench stats
} -cleanup {
    ab::bench reset
} -result {batches 0 runs 3 hits 0 cpu 2.0 load 11.0 peak_rss_kb 150000}

test bench-stats-2 {peak resident size is the larger, larger one second} -setup {
    ab::bench reset
} -body {
    ab::bench::Account 1 0.5 5.0 90000
    ab::bench::Account 2 1.5 6.0 150000
    dict get [ab::bench stats] peak_rss_kb
} -cleanup {
    ab::bench reset
} -result 150000

# ==============================================================================
# Rendering
# ==============================================================================

set small [file join $scratch small.sp]
Spit $small [join {
    {small @NAME@}
    {.include models.spice}
    {r1 a 0 1k}
    {.control}
    {*@begin point}
    {alterparam r=@R@}
    {tran @STEP@ @STOP@ @KEY@}
    {*@end point}
    {.endc}
    {.end}
} \n]

test bench-render-1 {point blocks, markers and stop times} -body {
    ab::bench render $small {@NAME@ one} [list \
        {key p1 map {@R@ 1k} stop 2e-9} \
        {key p2 map {@R@ 2k} stop 3e-10}]
} -result [join [list \
    {small one} \
    ".include \"[file join $scratch models.spice]\"" \
    {r1 a 0 1k} \
    {.control} \
    {echo "@loaded"} \
    {echo "@begin p1"} \
    {alterparam r=1k} \
    {tran 2e-12 2e-09 p1} \
    {echo "@end p1"} \
    {echo "@begin p2"} \
    {alterparam r=2k} \
    {tran 3e-13 3e-10 p2} \
    {echo "@end p2"} \
    {.endc} \
    {.end}] \n]

test bench-render-2 {a placeholder left unset fails} -body {
    ab::bench render $small {} {{key p1 map {@R@ 1k} stop 2e-9}}
} -returnCodes error -match glob -result {*@NAME@*}

test bench-render-3 {a key used twice fails} -body {
    ab::bench render $small {@NAME@ one} {{key p1 map {@R@ 1k} stop 2e-9} {key p1 map {@R@ 2k} stop 2e-9}}
} -returnCodes error -match glob -result {*p1 is used twice*}

test bench-render-4 {a stop time that is not a positive number fails} -body {
    ab::bench render $small {@NAME@ one} {{key p1 map {@R@ 1k} stop 0}}
} -returnCodes error -match glob -result {*not a positive number*}

test bench-render-5 {a template without point markers fails} -setup {
    set bare [file join [Scratch bare] bare.sp]
    Spit $bare "bare\nr1 a 0 1k\n.end\n"
} -body {
    ab::bench render $bare {} {{key p1 map {} stop 1e-9}}
} -returnCodes error -match glob -result {*begin point*}

test bench-render-6 {a missing template fails} -body {
    ab::bench render [file join $scratch none.sp] {} {{key p1 map {} stop 1e-9}}
} -returnCodes error -match glob -result {*cannot read deck template*}

# ==============================================================================
# Log parser
# ==============================================================================

set parsePoints [list \
    {key p1 measures {t50 qin} context "cell A rise p1"} \
    {key p2 measures {t50 qin} context "cell A rise p2"}]

test bench-parse-1 {print lines give the values, the last line of a name wins} -body {
    ab::bench::parse [join {
        @loaded
        {@begin p1}
        {t50                 =  1.1e-10}
        {qin                 =  -3.7e-15 from=  0.0e+00 to=  2.0e-09}
        {t50 = 1.2e-10}
        {qin = -3.8e-15}
        {@end p1}
        {@begin p2}
        {t50 = 2.5e-10}
        {qin = 4e-15}
        {@end p2}
    } \n] $parsePoints
} -result {p1 {ok 1 values {t50 1.2e-10 qin -3.8e-15}} p2 {ok 1 values {t50 2.5e-10 qin 4e-15}}}

test bench-parse-2 {a garbled value fails the point and gives it no value} -body {
    set parsed [ab::bench::parse [join {
        {@begin p1}
        {t50 = 1.2e-10}
        {qin = -3.8e-15}
        {@end p1}
        {@begin p2}
        {t50 = 1.2e-1O}
        {qin = 4e-15}
        {@end p2}
    } \n] $parsePoints]
    list [dict get $parsed p1 ok] [dict get $parsed p2 ok] \
        [dict exists $parsed p2 values] [dict get $parsed p2 reason]
} -result {1 0 0 {t50 garbled (1.2e-1O)}}

test bench-parse-3 {a value with trailing text, nan or inf fails} -body {
    set parsed [ab::bench::parse [join {
        {@begin p1}
        {t50 = 1.2e-10 s}
        {qin = nan}
        {@end p1}
        {@begin p2}
        {t50 = inf}
        {qin = 4e-15}
        {@end p2}
    } \n] $parsePoints]
    list [dict get $parsed p1 ok] [dict get $parsed p2 ok]
} -result {0 0}

test bench-parse-4 {a failed measure fails the point and quotes ngspice} -body {
    set parsed [ab::bench::parse [join {
        {@begin p1}
        {Error: measure  t50  when(WHEN) : out of interval}
        { meas tran t50 when v(y)=0.9 cross=1 failed!}
        {qin = 4e-15}
        {Warning from checkvalid: vector t50 is not available or has zero length.}
        {@end p1}
        {@begin p2}
        {t50 = 2e-10}
        {qin = 4e-15}
        {@end p2}
    } \n] $parsePoints]
    list [dict get $parsed p1 ok] [dict get $parsed p1 reason] [llength [dict get $parsed p1 lines]] \
        [dict get $parsed p2 ok]
} -result {0 {t50 missing} 4 1}

test bench-parse-5 {points lost to a crash fail} -body {
    set parsed [ab::bench::parse [join {
        {@begin p1}
        {t50 = 2e-10}
        {Error: segmentation fault}
    } \n] $parsePoints]
    list [dict get $parsed p1 ok] [dict get $parsed p1 reason] \
        [dict get $parsed p2 ok] [dict get $parsed p2 reason]
} -result {0 {ngspice stopped inside this point} 0 {ngspice stopped before this point}}

test bench-parse-6 {the check's reason fails a point that has every value} -body {
    proc Positive {point values} {
        if {[dict get $values t50] <= 0} {
            return "t50 [dict get $values t50] is not positive"
        }
        return ""
    }
    set parsed [ab::bench::parse [join {
        {@begin p1}
        {t50 = -2e-12}
        {qin = 4e-15}
        {@end p1}
        {@begin p2}
        {t50 = 2e-12}
        {qin = 4e-15}
        {@end p2}
    } \n] $parsePoints Positive]
    list [dict get $parsed p1 ok] [dict get $parsed p1 reason] [dict get $parsed p2 ok]
} -result {0 {t50 -2e-12 is not positive} 1}

test bench-parse-7 {the quoted lines stop at twenty} -body {
    set log "@begin p1\n[string repeat "Warning: step too small\n" 30]@end p1\n@begin p2\n@end p2\n"
    llength [dict get [ab::bench::parse $log $parsePoints] p1 lines]
} -result 20

# ==============================================================================
# Files read and the cache key (R12)
# ==============================================================================

test bench-files-1 {the ss section reads at least 13 files} -body {
    set files [ab::bench files ".lib [Models] ss\n"]
    list [expr {[llength $files] >= 13}] \
        [expr {[lsearch -glob $files */continuous/parameters_fet_ss.spice] >= 0}] \
        [expr {[lsearch -glob $files */corners/ss.spice] >= 0}] \
        [expr {[lsearch -glob $files */continuous/parameters_fet_tt.spice] >= 0}]
} -result {1 1 1 0}

test bench-files-2 {relative includes follow the including file's folder} -setup {
    set folder [Scratch include]
    file mkdir [file join $folder sub]
    Spit [file join $folder top.spice] ".include sub/one.spice\n.lib lib.spice fast\n"
    Spit [file join $folder sub one.spice] ".include \"two.spice\"\n"
    Spit [file join $folder sub two.spice] "* two\n"
    Spit [file join $folder lib.spice] ".lib slow\n.include slow.spice\n.endl\n.lib fast\n.include fast.spice\n.endl fast\n"
    Spit [file join $folder fast.spice] "* fast\n"
} -body {
    lmap path [ab::bench files ".include top.spice\n" $folder] {
        string range $path [string length $folder]+1 end
    }
} -result {top.spice sub/one.spice sub/two.spice lib.spice fast.spice}

test bench-files-3 {a missing nested file fails} -setup {
    set folder [Scratch missing]
    Spit [file join $folder top.spice] ".include gone.spice\n"
} -body {
    ab::bench files ".include top.spice\n" $folder
} -returnCodes error -match glob -result {*top.spice reads*gone.spice*}

test bench-files-4 {a missing section fails} -setup {
    set folder [Scratch section]
    Spit [file join $folder lib.spice] ".lib slow\n.endl\n"
} -body {
    ab::bench files ".lib lib.spice nokit\n" $folder
} -returnCodes error -match glob -result {*section nokit*}

test bench-key-1 {a same-size edit of a nested ss parameter file changes the key} -setup {
    set copy [Scratch tree]
    file mkdir [file join $copy plain libs.tech] [file join $copy edited libs.tech]
    foreach tree {plain edited} {
        file copy [file join [KitRoot] libs.tech combined] [file join $copy $tree libs.tech combined]
        file link -symbolic [file join $copy $tree libs.ref] [file join [KitRoot] libs.ref]
    }
    set parameters [file join $copy edited libs.tech combined continuous parameters_fet_ss.spice]
    set before [file size $parameters]
    set text [Slurp $parameters]
    set at [string first "sw_tox_lv_corner = \{4.148e-09" $text]
    Spit $parameters [string replace $text $at+24 $at+24 9]
    proc KeyFor {root} {
        set models [Models $root]
        set batch [Nand3Batch key [list [Nand3Point p1]] -section ss -models $models]
        set deck [ab::bench render $::template [dict get $batch map] [dict get $batch points]]
        return [ab::bench::Key $deck $::scratch]
    }
} -body {
    set original [KeyFor [file join [KitRoot] libs.tech combined]]
    set plain    [KeyFor [file join $copy plain libs.tech combined]]
    set edited   [KeyFor [file join $copy edited libs.tech combined]]
    list [expr {$at > 0}] [expr {[file size $parameters] == $before}] \
        [expr {$plain eq $original}] [expr {$edited ne $plain}]
} -result {1 1 1 1}

test bench-key-2 {the section is part of the key} -body {
    set keys {}
    foreach section {tt ss} {
        set batch [Nand3Batch key [list [Nand3Point p1]] -section $section]
        set deck [ab::bench render $template [dict get $batch map] [dict get $batch points]]
        lappend keys [ab::bench::Key $deck $scratch]
    }
    expr {[lindex $keys 0] ne [lindex $keys 1]}
} -result 1

# ==============================================================================
# Runs
# ==============================================================================

test bench-run-1 {two batches of three nand3_1 points run side by side and return every value} -setup {
    ab::bench reset
    set build [Scratch run]
    set progress {}
    set first  [list [Nand3Point fast] [Nand3Point slow -ramp 600e-12] [Nand3Point heavy -load 20e-15]]
    set second [list [Nand3Point fast] [Nand3Point slow -ramp 300e-12] [Nand3Point heavy -load 40e-15]]
} -body {
    set results [ab::bench run [list [Nand3Batch first $first] [Nand3Batch second $second]] \
        -jobs 2 -build $build -progress {Collect progress}]
    set stats [ab::bench stats]
    set workers [lsort [lmap line [Manifest $build] {lindex [split $line \t] 1}]]
    list [llength $results] \
        [Complete [lindex $results 0] $first] [Complete [lindex $results 1] $second] \
        [expr {[dict get [lindex $results 0] slow t50] > [dict get [lindex $results 0] fast t50]}] \
        [lsort -integer [lmap record $progress {dict get $record done}]] \
        [lsort -unique [lmap record $progress {dict get $record total}]] \
        $workers [llength [Entries $build]] \
        [dict get $stats runs] [dict get $stats hits] [dict get $stats batches] \
        [expr {[dict get $stats load] > 0.0}] [expr {[dict get $stats cpu] > 0.0}]
} -result {2 ok ok 1 {3 6} 6 {w1 w2} 2 6 0 2 1 1}

test bench-run-2 {a second run is served from the cache and starts no ngspice} -setup {
    ab::bench reset
    set build [file join $scratch run]
    set lines [llength [Manifest $build]]
    set progress {}
} -body {
    set again [ab::bench run [list [Nand3Batch first $first] [Nand3Batch second $second]] \
        -jobs 2 -build $build -progress {Collect progress}]
    set stats [ab::bench stats]
    list [expr {$again eq $results}] [expr {[llength [Manifest $build]] - $lines}] \
        [dict get $stats runs] [dict get $stats hits] [lmap record $progress {dict get $record hits}]
} -result {1 0 0 6 {3 6}}

test bench-run-3 {a garbled cache entry is simulated again, not read} -setup {
    ab::bench reset
    set build [file join $scratch run]
    set lines [llength [Manifest $build]]
    set batch [Nand3Batch first $first]
    set deck [ab::bench render $template [dict get $batch map] $first]
    set entry [file join $build cache [ab::bench::Key $deck $scratch].txt]
    set text [Slurp $entry]
    Spit $entry [string map [list "fast t50 " "fast t50 x"] $text]
} -body {
    set rerun [ab::bench run [list $batch] -jobs 1 -build $build]
    list [Complete [lindex $rerun 0] $first] [expr {[llength [Manifest $build]] - $lines}] \
        [dict get [ab::bench stats] runs] [expr {[Slurp $entry] eq $text}]
} -result {ok 1 3 1}

test bench-retry-1 {a point that never switches is retried once and fails the run} -setup {
    ab::bench reset
    set build [Scratch retry]
    set points [list [Nand3Point good] [Nand3Point held -b 0 -stop 1e-9]]
} -body {
    set code [catch {ab::bench run [list [Nand3Batch held $points]] -jobs 2 -build $build} message]
    set manifest [Manifest $build]
    set retry [Slurp [lindex [split [lindex $manifest 1] \t] 2]]
    list $code \
        [string match "*batch held*b 0*point held*" $message] \
        [string match "*failed!*" $message] \
        [llength $manifest] [dict get [ab::bench stats] runs] \
        [regexp {tran 4e-12 4e-09} $retry] [regexp {@begin good} $retry] \
        [llength [Entries $build]]
} -result {1 1 1 2 3 1 0 0}

test bench-retry-2 {a point past its first stop time gets its values from the retry} -setup {
    ab::bench reset
    set build [Scratch late]
    set points [list [Nand3Point good] [Nand3Point late -ramp 1e-9 -load 20e-15 -stop 0.4e-9]]
} -body {
    set results [ab::bench run [list [Nand3Batch late $points]] -jobs 1 -build $build]
    set manifest [Manifest $build]
    list [Complete [lindex $results 0] $points] \
        [llength $manifest] [string match "*1 of 2 failed" [lindex [split [lindex $manifest 0] \t] 5]] \
        [lindex [split [lindex $manifest 1] \t] 5] \
        [expr {[dict get [lindex $results 0] late t50] > 0.4e-9}] \
        [llength [Entries $build]]
} -result {ok 2 1 ok 1 1}

test bench-kill-1 {a killed batch fails the run and leaves no cache entry} -setup {
    ab::bench reset
    set build [Scratch kill]
    set killed {}
    proc Killer {} {
        foreach pid [ab::bench::Processes] {
            exec kill -KILL $pid
            lappend ::killed $pid
        }
        set ::killer [after 300 Killer]
    }
} -body {
    set killer [after 1500 Killer]
    set code [catch {
        ab::bench run [list [Nand3Batch killed [list [Nand3Point p1] [Nand3Point p2 -ramp 200e-12]]]] \
            -jobs 1 -build $build
    } message]
    after cancel $killer
    list $code [expr {[llength $killed] > 0}] [string match "*batch killed*" $message] \
        [llength [Entries $build]] [llength [ab::bench::Processes]]
} -result {1 1 1 0 0}

test bench-jobs-1 {a pool of no workers is refused} -body {
    ab::bench run [list [Nand3Batch none [list [Nand3Point p1]]]] -jobs 0 -build [Scratch jobs]
} -returnCodes error -match glob -result {*-jobs must be a positive integer*}

test bench-memory-1 {fifty fa_1 points in one batch stay below 200 MB (R5)} -setup {
    ab::bench reset
    set build [Scratch memory]
    set points {}
    foreach ramp {50e-12 100e-12 200e-12 400e-12 800e-12} {
        foreach load {1e-15 2e-15 4e-15 6e-15 8e-15 10e-15 15e-15 20e-15 30e-15 40e-15} {
            lappend points [FullAdderPoint p[llength $points] $ramp $load]
        }
    }
} -body {
    set results [ab::bench run [list [FullAdderBatch memory $points]] -jobs 1 -build $build]
    set stats [ab::bench stats]
    list [llength $points] [Complete [lindex $results 0] $points] [llength [Manifest $build]] \
        [expr {[dict get $stats peak_rss_kb] > 0}] [expr {[dict get $stats peak_rss_kb] < 200000}]
} -result {50 ok 1 1 1}

# ==============================================================================
# Cleanup
# ==============================================================================

file delete -force $scratch
cleanupTests
