# ------------------------------------------------------------------------------
# bench.test    ngspice bench runner, renderer and log parser
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*

source [file join [file dirname [file normalize [info script]]] common.tcl]

# ==============================================================================
# Fixtures
# ==============================================================================

set template [file join $ab::root decks arc.sp]
set scratch  [Scratch bench]

source [file join [file dirname [file normalize [info script]]] decks.tcl]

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
        @CORNER@   tt \
        @MEASURES@ {t50 t20 t80 vend qin}]
    return [dict create name $name template $::template map $map points $points]
}

proc FullAdderPoint {key ramp load} {
    set alter [list "alterparam ramp=$ramp" "alterparam cl_sum=$load" "alterparam cl_cout=$load"]
    set settle [expr {10e-12 + 3e-9}]
    return [dict create \
        key        $key \
        stop       [expr {$ramp + $settle}] \
        ramp       $ramp \
        settle     $settle \
        resolution 1e-12 \
        measures   {t50 t20 t80 vend qin} \
        context    "sky130_fd_sc_hd__fa_1 tt A rise to SUM, ramp $ramp load $load" \
        map        [list \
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
# Totals
# ==============================================================================

test bench-stats-1 {peak resident size is the larger, smaller one second} -setup {
    ab::bench reset
} -body {
    ab::bench::Account 2 1.5 9.0 6.0 150000
    ab::bench::Account 1 0.5 7.0 5.0 90000
    ab::bench stats
} -cleanup {
    ab::bench reset
} -result {batches 0 runs 3 hits 0 cpu 2.0 wall 16.0 load 11.0 peak_rss_kb 150000}

test bench-stats-2 {peak resident size is the larger, larger one second} -setup {
    ab::bench reset
} -body {
    ab::bench::Account 1 0.5 7.0 5.0 90000
    ab::bench::Account 2 1.5 9.0 6.0 150000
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
    set bare [file join [Folder bare] bare.sp]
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

test bench-parse-8 {a printed value with a leading zero is decimal, not octal} -body {
    ab::bench::parse [join {
        {@begin p1}
        {t50 = 010}
        {qin = 08}
        {@end p1}
        {@begin p2}
        {t50 = 2.5e-10}
        {qin = 4e-15}
        {@end p2}
    } \n] $parsePoints
} -result {p1 {ok 1 values {t50 10.0 qin 8.0}} p2 {ok 1 values {t50 2.5e-10 qin 4e-15}}}

# ==============================================================================
# Runs
# ==============================================================================

test bench-run-1 {two batches of three nand3_1 points run side by side and return every value} -setup {
    ab::bench reset
    set build [Folder run]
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
        [expr {[dict get $stats load] > 0.0}] [expr {[dict get $stats cpu] > 0.0}] \
        [expr {[dict get $stats wall] >= [dict get $stats load]}]
} -result {2 ok ok 1 {3 6} 6 {w1 w2} 2 6 0 2 1 1 1}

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
    set entry [file join $build cache [ab::cache key $deck $scratch].txt]
    set text [Slurp $entry]
    Spit $entry [string map [list "fast t50 " "fast t50 x"] $text]
} -body {
    set rerun [ab::bench run [list $batch] -jobs 1 -build $build]
    list [Complete [lindex $rerun 0] $first] [expr {[llength [Manifest $build]] - $lines}] \
        [dict get [ab::bench stats] runs] [expr {[Slurp $entry] eq $text}]
} -result {ok 1 3 1}

test bench-run-4 {a cached value with a leading zero is simulated again, not read} -setup {
    ab::bench reset
    set build [file join $scratch run]
    set lines [llength [Manifest $build]]
    set text [Slurp $entry]
    regexp {fast t50 (\S+)} $text -> t50
    Spit $entry [string map [list "fast t50 $t50" "fast t50 08"] $text]
} -body {
    set rerun [ab::bench run [list $batch] -jobs 1 -build $build]
    list [Complete [lindex $rerun 0] $first] [expr {[llength [Manifest $build]] - $lines}] \
        [dict get [ab::bench stats] runs] [expr {[dict get [lindex $rerun 0] fast t50] eq $t50}] \
        [expr {[Slurp $entry] eq $text}]
} -result {ok 1 3 1 1}

test bench-retry-1 {a point that never switches is retried once and fails the run} -setup {
    ab::bench reset
    set build [Folder retry]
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
    set build [Folder late]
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
    set build [Folder kill]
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

test bench-slots-1 {the default pool takes every processor whatever OMP_NUM_THREADS says} -setup {
    set saved [array get ::env OMP_*]
    unset -nocomplain ::env(OMP_NUM_THREADS) ::env(OMP_THREAD_LIMIT)
    set plain [exec nproc]
} -body {
    set ::env(OMP_NUM_THREADS) 1
    set ::env(OMP_THREAD_LIMIT) 1
    list [expr {[ab::bench slots] == $plain}] [exec nproc]
} -cleanup {
    unset -nocomplain ::env(OMP_NUM_THREADS) ::env(OMP_THREAD_LIMIT)
    array set ::env $saved
} -result [list 1 1]

test bench-jobs-1 {a pool of no workers is refused} -body {
    ab::bench run [list [Nand3Batch none [list [Nand3Point p1]]]] -jobs 0 -build [Folder jobs]
} -returnCodes error -match glob -result {*-jobs must be a whole number of at least 1*}

# ==============================================================================
# Point limits
# ==============================================================================

# the error of a one-batch run, or ran when the run returns
proc Refusal {name points} {
    if {[catch {ab::bench run [list [Nand3Batch $name $points]] -jobs 1 -build [Folder $name]} message]} {
        return $message
    }
    return ran
}

# a nand3_1 point p1 with FIELD set to VALUE, or without FIELD when VALUE is -
proc Garbled {field value} {
    set point [Nand3Point p1]
    if {$value eq "-"} {
        return [dict remove $point $field]
    }
    return [dict set point $field $value]
}

set where "ab::bench run: batch limit, sky130_fd_sc_hd__nand3_1 tt A rise, ramp 100e-12 load 5e-15 b 1.8, point"

test bench-limit-1 {a stop time just under four times ramp and settle runs} -setup {
    ab::bench reset
    set build [Folder under]
    set points [list [Nand3Point under -settle 401e-12]]
} -body {
    set results [ab::bench run [list [Nand3Batch limit $points]] -jobs 1 -build $build]
    list [Complete [lindex $results 0] $points] [dict get [ab::bench stats] runs]
} -result {ok 1}

test bench-limit-2 {a stop time just past four times ramp and settle is refused} -body {
    Refusal limit [list [Nand3Point over -settle 399e-12]]
} -result "$where over stops at 2e-09 s, more than 4 times its ramp of 1e-10 s plus settle of 3.99e-10 s"

test bench-limit-3 {a point of exactly a million retry steps runs} -setup {
    ab::bench reset
    set build [Folder steps]
    set points [list [Nand3Point edge -resolution 8e-15]]
} -body {
    set results [ab::bench run [list [Nand3Batch limit $points]] -jobs 1 -build $build]
    list [expr {2e-9 * $ab::bench::retry / 8e-15 == $ab::bench::maxSteps}] \
        [Complete [lindex $results 0] $points] [dict get [ab::bench stats] runs]
} -result {1 ok 1}

test bench-limit-4 {a point just past a million retry steps is refused} -body {
    Refusal limit [list [Nand3Point past -resolution 7.99999e-15]]
} -result "$where past may take 1000001.25 time steps (stop 2e-09 s times 4.0 over resolution 7.99999e-15 s), more than 1000000"

test bench-limit-5 {a point without ramp, settle or resolution is refused} -body {
    lmap field {ramp settle resolution} {
        Refusal limit [list [Nand3Point p0] [Garbled $field -]]
    }
} -result [list "$where p1 has no ramp" "$where p1 has no settle" "$where p1 has no resolution"]

test bench-limit-6 {a figure that is not a number is refused} -body {
    lmap {field value} {ramp 1O0e-12 settle {} resolution nan stop inf stop 1e999} {
        Refusal limit [list [Garbled $field $value]]
    }
} -result [list \
    "$where p1 has ramp \"1O0e-12\", not a number" \
    "$where p1 has settle \"\", not a number" \
    "$where p1 has resolution \"nan\", not a number" \
    "$where p1 has stop \"inf\", not a number" \
    "$where p1 has stop \"1e999\", not a number"]

test bench-limit-7 {a stop or resolution not above zero, or a negative ramp or settle, is refused} -body {
    set zero [Nand3Point p1]
    dict set zero ramp 0
    dict set zero settle 0
    list \
        [Refusal limit [list [Garbled resolution 0]]] \
        [Refusal limit [list [Garbled resolution -1e-12]]] \
        [Refusal limit [list [Garbled stop 0]]] \
        [Refusal limit [list [Garbled ramp -1e-12]]] \
        [Refusal limit [list [Garbled settle -1e-12]]] \
        [Refusal limit [list $zero]]
} -result [list \
    "$where p1 has stop 2e-09 s and resolution 0 s, and both must be above zero" \
    "$where p1 has stop 2e-09 s and resolution -1e-12 s, and both must be above zero" \
    "$where p1 has stop 0 s and resolution 1e-12 s, and both must be above zero" \
    "$where p1 has ramp -1e-12 s and settle 1.9e-09 s, and neither may be negative nor both zero" \
    "$where p1 has ramp 1e-10 s and settle -1e-12 s, and neither may be negative nor both zero" \
    "$where p1 has ramp 0 s and settle 0 s, and neither may be negative nor both zero"]

test bench-limit-8 {a ramp divided instead of multiplied (1.67e8 s) fails at once} -setup {
    ab::bench reset
    set points [list [Nand3Point p1] \
        [Nand3Point divided -ramp 1.67e8 -stop [expr {1.67e8 + 3.01e-9}] -settle 3.01e-9]]
} -body {
    set start [clock milliseconds]
    set message [Refusal divided $points]
    list [expr {[clock milliseconds] - $start < 1000}] [dict get [ab::bench stats] runs] \
        [string match "ab::bench run: batch divided, sky130_fd_sc_hd__nand3_1 tt A rise, ramp 1.67e8 load 5e-15 b 1.8, point divided may take 6.68e+20 time steps (stop 1.67e+08 s *), more than 1000000" $message]
} -result {1 0 1}

test bench-limit-9 {a refused point in a later batch leaves the build folder empty} -setup {
    set build [Folder empty]
    set good [Nand3Batch good [list [Nand3Point p1]]]
    set bad  [Nand3Batch bad [list [Nand3Point p1] [Nand3Point over -settle 100e-12]]]
} -body {
    set code [catch {ab::bench run [list $good $bad] -jobs 1 -build $build} message]
    list $code [string match "*batch bad*point over stops at*" $message] \
        [lmap entry [glob -nocomplain -tails -directory $build * .*] {
            if {$entry in {. ..}} continue
            set entry
        }]
} -result {1 1 {}}

test bench-memory-1 {fifty fa_1 points in one batch stay below 200 MB (R5)} -setup {
    ab::bench reset
    set build [Folder memory]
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
