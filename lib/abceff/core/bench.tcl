# ------------------------------------------------------------------------------
# bench.tcl    deck rendering, log parsing and the ngspice pool
# ------------------------------------------------------------------------------

namespace eval ab::bench {
    namespace ensemble create -subcommands {
        run stats reset render slots
    }

    variable totals [dict create batches 0 runs 0 hits 0 cpu 0.0 wall 0.0 load 0.0 peak_rss_kb 0]

    # retry       stop-time factor of the one retry of a failed point
    # reasons     ngspice lines quoted when a point fails for good
    # killers     signals that stop a run instead of counting as a crash
    # stopFactor  stop-time limit over ramp plus settle
    # maxSteps    time-step limit of a retried point
    variable retry      4.0
    variable reasons    20
    variable killers    {1 2 9 15}
    variable stopFactor 4
    variable maxSteps   1000000
}

# ==============================================================================
# Totals
# ==============================================================================

proc ab::bench::stats {} {
    variable totals
    return $totals
}

proc ab::bench::reset {} {
    variable totals
    set totals [dict create batches 0 runs 0 hits 0 cpu 0.0 wall 0.0 load 0.0 peak_rss_kb 0]
    return
}

# Model loading is the wall time from the start of ngspice to its @loaded
# line, so it is summed beside the wall time of the batches and never
# compared with their CPU time.
proc ab::bench::Account {runs cpu wall load rss} {
    variable totals
    dict incr totals runs $runs
    dict set totals cpu  [expr {[dict get $totals cpu] + $cpu}]
    dict set totals wall [expr {[dict get $totals wall] + $wall}]
    dict set totals load [expr {[dict get $totals load] + $load}]
    if {$rss > [dict get $totals peak_rss_kb]} {
        dict set totals peak_rss_kb $rss
    }
}

# ==============================================================================
# Rendering
# ==============================================================================

proc ab::bench::render {template map points} {
    return [Render [Template $template] $map $points [file dirname [file normalize $template]]]
}

proc ab::bench::Template {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "ab::bench: cannot read deck template $path"
    }
    return [ab::slurp $path]
}

proc ab::bench::Render {text map points folder} {
    set lines [split [string map $map $text] \n]
    set begin [lsearch -all -exact $lines "*@begin point"]
    set end   [lsearch -all -exact $lines "*@end point"]
    if {[llength $begin] != 1 || [llength $end] != 1 || $end < $begin} {
        error "ab::bench: template needs exactly one *@begin point line followed by one *@end point line"
    }
    if {[llength $points] == 0} {
        error "ab::bench: a deck needs at least one point"
    }

    # Relative model paths are made absolute here, because ngspice runs the
    # deck from a worker folder and not from the template's folder.
    set lines [lmap line $lines {
        lassign [ab::cache directive $line] kind target name
        if {$kind in {include call} && [file pathtype $target] eq "relative"} {
            set line [string trimright ".[expr {$kind eq {call} ? {lib} : {include}}] \"[ab::cache resolve $folder $target]\" $name"]
        }
        set line
    }]
    set head  [lrange $lines 0 $begin-1]
    set block [join [lrange $lines $begin+1 $end-1] \n]
    set tail  [lrange $lines $end+1 end]

    set deck [join $head \n]
    append deck \n "echo \"@loaded\"" \n
    set keys [dict create]
    foreach point $points {
        foreach field {key map stop} {
            if {![dict exists $point $field]} {
                error "ab::bench: point has no $field: $point"
            }
        }
        set key  [dict get $point key]
        set stop [dict get $point stop]
        if {![regexp {^[^\s"'@]+$} $key]} {
            error "ab::bench: point key \"$key\" must be one word without quotes or @"
        }
        if {[dict exists $keys $key]} {
            error "ab::bench: point key $key is used twice in one deck"
        }
        dict set keys $key 1
        if {![string is double -strict $stop] || !($stop > 0.0)} {
            error "ab::bench: point $key has stop time \"$stop\", not a positive number"
        }
        set fixed [list @KEY@ $key \
            @STOP@ [format %.6g $stop] \
            @STEP@ [format %.6g [expr {$stop / 1000.0}]]]
        append deck "echo \"@begin $key\"" \n
        append deck [string map [concat $fixed [dict get $point map]] $block] \n
        append deck "echo \"@end $key\"" \n
    }
    append deck [join $tail \n]

    if {[regexp {@[A-Z][A-Z0-9_]*@} $deck placeholder]} {
        error "ab::bench: placeholder $placeholder is left in the rendered deck"
    }
    return $deck
}

# ==============================================================================
# Log parsing
# ==============================================================================

proc ab::bench::Why {lines} {
    set why {}
    foreach line $lines {
        if {[regexp -nocase {error|warning|failed} $line]} {
            lappend why [string trim $line]
        }
    }
    return $why
}

# Returns, for each point key, a dict with ok 1 and values, or ok 0 with a
# reason and the ngspice lines that explain it.
proc ab::bench::parse {log points {check ""}} {
    variable reasons

    set blocks   [dict create]
    set complete [dict create]
    set outside  {}
    set current  ""
    foreach line [split $log \n] {
        set trimmed [string trim $line]
        if {[regexp {^@begin (\S+)$} $trimmed -> key]} {
            set current $key
            dict set blocks $key {}
            continue
        }
        if {[regexp {^@end (\S+)$} $trimmed -> key]} {
            if {$key eq $current} {
                dict set complete $key 1
            }
            set current ""
            continue
        }
        if {$current eq ""} {
            lappend outside $line
        } else {
            dict lappend blocks $current $line
        }
    }

    set result [dict create]
    foreach point $points {
        set key [dict get $point key]
        if {![dict exists $blocks $key]} {
            dict set result $key [dict create ok 0 \
                reason "ngspice stopped before this point" \
                lines [lrange [Why $outside] 0 $reasons-1]]
            continue
        }
        set block [dict get $blocks $key]
        if {![dict exists $complete $key]} {
            dict set result $key [dict create ok 0 \
                reason "ngspice stopped inside this point" \
                lines [lrange [concat [Why $block] [Why $outside]] 0 $reasons-1]]
            continue
        }

        # name = value lines, the last one of each name wins
        set printed [dict create]
        foreach line $block {
            if {[regexp {^\s*([^\s=]+)\s*=\s*(.*?)\s*$} $line -> name value]} {
                dict set printed [string tolower $name] $value
            }
        }
        set values [dict create]
        set problems {}
        foreach measure [dict get $point measures] {
            set name [string tolower $measure]
            if {![dict exists $printed $name]} {
                lappend problems "$measure missing"
                continue
            }
            set value [ab::number [dict get $printed $name]]
            if {$value eq ""} {
                lappend problems "$measure garbled ([dict get $printed $name])"
            } else {
                dict set values $measure $value
            }
        }
        if {[llength $problems] == 0 && [llength $check] > 0} {
            set verdict [{*}$check $point $values]
            if {$verdict ne ""} {
                lappend problems $verdict
            }
        }

        if {[llength $problems] == 0} {
            dict set result $key [dict create ok 1 values $values]
        } else {
            dict set result $key [dict create ok 0 \
                reason [join $problems ", "] \
                lines [lrange [concat [Why $block] $problems] 0 $reasons-1]]
        }
    }
    return $result
}

# ==============================================================================
# Pool
# ==============================================================================

# The processors this process may use. nproc alone honours OMP_NUM_THREADS,
# which limits the threads of one program and is set to 1 by tools that
# run this one (signoff's fault builds do), while every worker here is a
# process of one thread.
proc ab::bench::slots {} {
    return [exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc]
}

proc ab::bench::run {batches args} {
    variable pool
    variable totals

    if {[array exists pool]} {
        error "ab::bench run: a run is already in progress"
    }
    set options [ab::options "ab::bench run" $args {-jobs "" -build "" -progress ""}]
    set jobs [dict get $options -jobs]
    if {$jobs eq ""} {
        set jobs [slots]
    }
    ab::count "ab::bench run" -jobs $jobs
    set build [dict get $options -build]
    if {$build eq ""} {
        set build [file join $::ab::root build]
    }
    set build [file normalize $build]

    array set pool [list \
        build    $build \
        progress [dict get $options -progress] \
        free     {} \
        queue    {} \
        jobs     {} \
        fatal    "" \
        wake     0 \
        done     0 \
        total    0 \
        hits     0 \
        cpu      0.0 \
        batches  {} \
        results  {}]

    for {set slot 1} {$slot <= $jobs} {incr slot} {
        lappend pool(free) $slot
    }

    try {
        Prepare $batches

        # The build folders are made only once every point has been checked,
        # so a refused point leaves nothing behind.
        file mkdir [file join $build cache] [file join $build run]

        # event loop
        while {$pool(fatal) eq ""} {
            while {[llength $pool(queue)] > 0 && [llength $pool(free)] > 0} {
                set pool(queue) [lassign $pool(queue) job]
                Launch $job
            }
            if {[dict size $pool(jobs)] == 0} {
                break
            }
            vwait [namespace current]::pool(wake)
        }
        if {$pool(fatal) ne ""} {
            return -code error $pool(fatal)
        }
        return $pool(results)
    } finally {
        Abandon
        array unset pool
    }
}

proc ab::bench::Prepare {batches} {
    variable pool
    variable totals

    # every point checked first
    foreach batch $batches {
        foreach field {name template map points} {
            if {![dict exists $batch $field]} {
                error "ab::bench run: batch has no $field"
            }
        }
        foreach point [dict get $batch points] {
            Check [dict get $batch name] $point
        }
        incr pool(total) [llength [dict get $batch points]]
    }

    set index 0
    foreach batch $batches {
        set name     [dict get $batch name]
        set template [dict get $batch template]
        set points   [dict get $batch points]
        set check    [expr {[dict exists $batch check] ? [dict get $batch check] : ""}]
        set text     [Template $template]
        set folder   [file dirname [file normalize $template]]
        set deck     [Render $text [dict get $batch map] $points $folder]
        set key      [ab::cache key $deck $folder]
        set entry    [file join $pool(build) cache $key.txt]

        # The template text is kept, so a retry renders the same deck.
        lappend pool(batches) [dict create name $name text $text folder $folder \
            map [dict get $batch map] points $points check $check \
            key $key entry $entry values [dict create]]
        lappend pool(results) {}

        set values [ab::cache lookup $entry $key $points $check]
        if {$values ne ""} {
            lset pool(results) $index $values
            incr pool(hits) [llength $points]
            dict incr totals hits [llength $points]
            Ended $index
        } else {
            lappend pool(queue) [dict create batch $index attempt 0 \
                points $points deck $deck]
        }
        incr index
    }
}

# ==============================================================================
# Point limits
# ==============================================================================
# A point is refused by its figures before ngspice starts. A ramp once scaled
# by division instead of multiplication came to 1.67e8 s, and ngspice spent
# 16 CPU minutes on it.

proc ab::bench::Check {name point} {
    variable retry
    variable stopFactor
    variable maxSteps

    foreach field {key context} {
        if {![dict exists $point $field]} {
            error "ab::bench run: batch $name has a point without $field"
        }
    }
    set where "ab::bench run: batch $name, [dict get $point context], point [dict get $point key]"
    foreach field {map measures} {
        if {![dict exists $point $field]} {
            error "$where has no $field"
        }
    }

    # figures
    set stop       [Figure $where $point stop]
    set ramp       [Figure $where $point ramp]
    set settle     [Figure $where $point settle]
    set resolution [Figure $where $point resolution]
    if {$stop <= 0.0 || $resolution <= 0.0} {
        error "$where has stop [format %.6g $stop] s and resolution\
            [format %.6g $resolution] s, and both must be above zero"
    }
    if {$ramp < 0.0 || $settle < 0.0 || $ramp + $settle <= 0.0} {
        error "$where has ramp [format %.6g $ramp] s and settle [format %.6g $settle] s,\
            and neither may be negative nor both zero"
    }

    # stop time
    if {$stop > $stopFactor * ($ramp + $settle)} {
        error "$where stops at [format %.6g $stop] s, more than $stopFactor times\
            its ramp of [format %.6g $ramp] s plus settle of [format %.6g $settle] s"
    }

    # time steps of the retry
    set steps [expr {$stop * $retry / $resolution}]
    if {$steps > $maxSteps} {
        error "$where may take [format %.10g $steps] time steps (stop [format %.6g $stop] s\
            times $retry over resolution [format %.6g $resolution] s), more than $maxSteps"
    }
}

proc ab::bench::Figure {where point field} {
    if {![dict exists $point $field]} {
        error "$where has no $field"
    }
    set text [dict get $point $field]
    set value [ab::number $text]
    if {$value eq ""} {
        error "$where has $field \"$text\", not a number"
    }
    return $value
}

# ==============================================================================
# Workers
# ==============================================================================

proc ab::bench::Launch {job} {
    variable pool
    variable logs

    set pool(free) [lassign $pool(free) slot]
    set batch  [lindex $pool(batches) [dict get $job batch]]
    set folder [file join $pool(build) run w$slot]
    file mkdir $folder
    set init [file join $folder .spiceinit]
    if {![file exists $init] || [ab::slurp $init] ne [ab::cache spiceinit]} {
        ab::spit $init [ab::cache spiceinit]
    }

    set base [string range [dict get $batch key] 0 15]
    if {[dict get $job attempt] > 0} {
        append base .retry
    }
    set deckFile [file join $folder $base.sp]
    set timeFile [file join $folder $base.time]
    ab::spit $deckFile [dict get $job deck]
    file delete $timeFile

    # stdbuf keeps ngspice line-buffered, so the @loaded line arrives when
    # the models are in and its arrival time gives the load time.
    set command [list env -C $folder HOME=$folder \
        /usr/bin/time -f "%e %U %S %M" -o $timeFile \
        stdbuf -oL ngspice -b $deckFile < /dev/null 2>@1]
    set channel [open |$command r]
    fconfigure $channel -blocking 0 -buffering line

    dict set job slot     $slot
    dict set job folder   $folder
    dict set job deckFile $deckFile
    dict set job timeFile $timeFile
    dict set job pid      [lindex [pid $channel] 0]
    dict set job started  [clock milliseconds]
    dict set job loaded   ""
    dict set pool(jobs) $channel $job
    set logs($channel) ""
    fileevent $channel readable [list [namespace current]::Readable $channel]
}

proc ab::bench::Readable {channel} {
    variable pool
    variable logs
    try {
        while {[gets $channel line] >= 0} {
            append logs($channel) $line \n
            if {[string trim $line] eq "@loaded"
                    && [dict get $pool(jobs) $channel loaded] eq ""} {
                dict set pool(jobs) $channel loaded [clock milliseconds]
            }
        }
        if {[eof $channel]} {
            Finish $channel
        }
    } on error {message} {
        Fail "ab::bench run: $message"
    }
}

proc ab::bench::Finish {channel} {
    variable pool
    variable killers

    lassign [Reap $channel] job log code
    set index    [dict get $job batch]
    set name     [dict get [lindex $pool(batches) $index] name]
    set deckFile [dict get $job deckFile]
    ab::spit [file rootname $deckFile].log $log

    lassign [Usage $job $name $code] signal cpu wall rss
    Account [llength [dict get $job points]] $cpu $wall [Load $job] $rss
    set pool(cpu) [expr {$pool(cpu) + $cpu}]

    set parsed [Harvest $index [dict get $job points] $log]
    set failed [dict keys [dict filter $parsed script {key outcome} {
        expr {![dict get $outcome ok]}
    }]]
    Record $job $signal $code $failed $cpu $rss

    if {$signal in $killers} {
        Fail "ab::bench run: batch $name: ngspice was killed by signal $signal ($deckFile)"
    } elseif {[llength $failed] > 0 && [dict get $job attempt] == 0} {
        Retry $index [dict get $job points] $failed
    } elseif {[llength $failed] > 0} {
        Fail [Report $name $job [dict get $parsed [lindex $failed 0]] [lindex $failed 0]]
    } else {
        Assemble $index
    }
    set pool(wake) 1
}

# the job, its log and its exit code
proc ab::bench::Reap {channel} {
    variable pool
    variable logs

    set job [dict get $pool(jobs) $channel]
    set log $logs($channel)
    unset logs($channel)
    dict unset pool(jobs) $channel
    fileevent $channel readable {}
    fconfigure $channel -blocking 1
    set code 0
    try {
        close $channel
    } trap CHILDSTATUS {message options} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    lappend pool(free) [dict get $job slot]
    set pool(free) [lsort -integer $pool(free)]
    return [list $job $log $code]
}

# signal, cpu (s), wall (s) and peak resident size (kB) from /usr/bin/time
proc ab::bench::Usage {job name code} {
    set signal ""
    set figures ""
    set timeFile [dict get $job timeFile]
    if {[file isfile $timeFile]} {
        foreach line [split [ab::slurp $timeFile] \n] {
            regexp {terminated by signal (\d+)} $line -> signal
            if {[regexp {^([0-9.]+) ([0-9.]+) ([0-9.]+) ([0-9]+)$} $line -> wall user system rss]} {
                set figures [list [expr {$user + $system}] $wall $rss]
            }
        }
    }
    if {$figures eq ""} {
        error "batch $name: /usr/bin/time left no figures for [dict get $job deckFile] (exit $code)"
    }
    return [list $signal {*}$figures]
}

# seconds from start to the @loaded line
proc ab::bench::Load {job} {
    if {[dict get $job loaded] eq ""} {
        return 0.0
    }
    return [expr {([dict get $job loaded] - [dict get $job started]) / 1000.0}]
}

# Values of the points that passed are kept in the batch, and the parsed
# outcome of every point is returned.
proc ab::bench::Harvest {index points log} {
    variable pool

    set batch [lindex $pool(batches) $index]
    set parsed [parse $log $points [dict get $batch check]]
    dict for {key outcome} $parsed {
        if {[dict get $outcome ok]} {
            dict set batch values $key [dict get $outcome values]
        }
    }
    lset pool(batches) $index $batch
    return $parsed
}

# Columns are batch, worker, deck, points, key, status, cpu (s) and peak
# RSS (kB).
proc ab::bench::Record {job signal code failed cpu rss} {
    variable pool

    set batch  [lindex $pool(batches) [dict get $job batch]]
    set points [dict get $job points]
    set status {}
    if {$signal ne ""} {
        lappend status "signal $signal"
    } elseif {$code != 0} {
        lappend status "exit $code"
    }
    if {[llength $failed] > 0} {
        lappend status "[llength $failed] of [llength $points] failed"
    }
    set status [expr {[llength $status] ? [join $status ", "] : "ok"}]
    set row [list [string map {\t " " \n " "} [dict get $batch name]] w[dict get $job slot] \
        [dict get $job deckFile] [llength $points] [dict get $batch key] $status \
        [format %.2f $cpu] $rss]

    ab::spit [file join $pool(build) run manifest.tsv] [join $row \t]\n a
}

# one retry at a longer stop time
proc ab::bench::Retry {index points failed} {
    variable pool
    variable retry

    set batch [lindex $pool(batches) $index]
    set again [lmap point $points {
        if {[dict get $point key] ni $failed} continue
        dict set point stop [expr {[dict get $point stop] * $retry}]
    }]
    set deck [Render [dict get $batch text] [dict get $batch map] $again [dict get $batch folder]]
    lappend pool(queue) [dict create batch $index attempt 1 points $again deck $deck]
}

# message for a point that failed twice
proc ab::bench::Report {name job outcome key} {
    foreach point [dict get $job points] {
        if {[dict get $point key] eq $key} {
            break
        }
    }
    set message "ab::bench run: batch $name, [dict get $point context], point $key\
        failed again at stop time [format %.6g [dict get $point stop]] s:\
        [dict get $outcome reason]"
    foreach line [dict get $outcome lines] {
        append message "\n    $line"
    }
    append message "\n    (log [file rootname [dict get $job deckFile]].log)"
    return $message
}

# cache entry and result once every point has values
proc ab::bench::Assemble {index} {
    variable pool

    set batch [lindex $pool(batches) $index]
    if {[dict size [dict get $batch values]] != [llength [dict get $batch points]]} {
        return
    }
    set values [dict create]
    foreach point [dict get $batch points] {
        set key [dict get $point key]
        dict set values $key [dict get $batch values $key]
    }
    ab::cache store [dict get $batch entry] [dict get $batch key] $values
    lset pool(results) $index $values
    Ended $index
}

proc ab::bench::Ended {index} {
    variable pool
    variable totals

    set batch [lindex $pool(batches) $index]
    incr pool(done) [llength [dict get $batch points]]
    dict incr totals batches
    if {[llength $pool(progress)] > 0} {
        {*}$pool(progress) [dict create name [dict get $batch name] \
            done $pool(done) total $pool(total) hits $pool(hits) cpu $pool(cpu)]
    }
}

proc ab::bench::Fail {message} {
    variable pool
    if {$pool(fatal) eq ""} {
        set pool(fatal) $message
    }
    set pool(wake) 1
}

# Running ngspice processes, by pid, for a caller that must stop one.
proc ab::bench::Processes {} {
    variable pool
    set pids {}
    if {[array exists pool]} {
        dict for {channel job} $pool(jobs) {
            lappend pids {*}[Children [dict get $job pid]]
        }
    }
    return $pids
}

# A process that has ended has no children file, and ab::slurp refuses it.
proc ab::bench::Children {pid} {
    if {[catch {ab::slurp /proc/$pid/task/$pid/children} text]} {
        return {}
    }
    return [string trim $text]
}

proc ab::bench::Abandon {} {
    variable pool
    variable logs
    if {![info exists pool(jobs)]} {
        return
    }
    dict for {channel job} $pool(jobs) {
        set pid [dict get $job pid]
        set children [Children $pid]
        catch {exec kill -KILL {*}[expr {[llength $children] ? $children : $pid}]}
        fileevent $channel readable {}
        fconfigure $channel -blocking 1
        catch {close $channel}
        unset -nocomplain logs($channel)
    }
    set pool(jobs) {}
}
