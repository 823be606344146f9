# ------------------------------------------------------------------------------
# bench.tcl    deck rendering, ngspice pool and result cache
# ------------------------------------------------------------------------------

namespace eval ab::bench {
    namespace ensemble create -subcommands {
        run stats reset digest files render spiceinit
    }

    variable totals  [dict create batches 0 runs 0 hits 0 cpu 0.0 load 0.0 peak_rss_kb 0]
    variable digests [dict create]
    variable scans   [dict create]
    variable version ""

    # retry       stop-time factor of the one retry of a failed point
    # reasons     ngspice lines quoted when a point fails for good
    # killers     signals that stop a run instead of counting as a crash
    variable retry   4.0
    variable reasons 20
    variable killers {1 2 9 15}

    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# ==============================================================================
# Settings and totals
# ==============================================================================

proc ab::bench::spiceinit {} {
    return "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
}

proc ab::bench::stats {} {
    variable totals
    return $totals
}

proc ab::bench::reset {} {
    variable totals
    set totals [dict create batches 0 runs 0 hits 0 cpu 0.0 load 0.0 peak_rss_kb 0]
    return
}

proc ab::bench::Account {runs cpu load rss} {
    variable totals
    dict incr totals runs $runs
    dict set totals cpu  [expr {[dict get $totals cpu] + $cpu}]
    dict set totals load [expr {[dict get $totals load] + $load}]
    if {$rss > [dict get $totals peak_rss_kb]} {
        dict set totals peak_rss_kb $rss
    }
}

# ==============================================================================
# Digests
# ==============================================================================

proc ab::bench::digest {kind value} {
    switch -- $kind {
        text    { return [DigestText $value] }
        file    { return [lindex [DigestFiles [list $value]] 0] }
        default { error "ab::bench digest: kind must be text or file, not \"$kind\"" }
    }
}

proc ab::bench::DigestText {text} {
    set output [exec sha256sum << $text]
    if {![regexp {^([0-9a-f]{64}) } $output -> hex]} {
        error "ab::bench: sha256sum gave no digest: $output"
    }
    return $hex
}

# Digests are kept for the life of the process only, and each is checked
# against the file's size, mtime and inode before it is reused.
proc ab::bench::Stamp {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "ab::bench: cannot read $path"
    }
    file stat $path info
    return [list $info(size) $info(mtime) $info(ctime) $info(ino) $info(dev)]
}

proc ab::bench::DigestFiles {paths} {
    variable digests

    set paths [lmap path $paths {file normalize $path}]
    set wanted [dict create]
    foreach path $paths {
        set stamp [Stamp $path]
        if {![dict exists $digests $path] || [lindex [dict get $digests $path] 0] ne $stamp} {
            dict set wanted $path $stamp
        }
    }

    if {[dict size $wanted] > 0} {
        set lines [split [exec sha256sum -- {*}[dict keys $wanted]] \n]
        if {[llength $lines] != [dict size $wanted]} {
            error "ab::bench: sha256sum gave [llength $lines] digests for [dict size $wanted] files"
        }
        foreach path [dict keys $wanted] line $lines {
            if {![regexp {^\\?([0-9a-f]{64}) } $line -> hex]} {
                error "ab::bench: sha256sum gave no digest for $path: $line"
            }
            dict set digests $path [list [dict get $wanted $path] $hex]
        }
    }
    return [lmap path $paths {lindex [dict get $digests $path] 1}]
}

# ==============================================================================
# Files read by a deck
# ==============================================================================

# One netlist line as {kind path section}, kind being include, call (.lib FILE
# SECTION), section (.lib SECTION), endl, or empty for any other line.
proc ab::bench::Directive {line} {
    if {[regexp -nocase {^\s*\.endl\M} $line]} {
        return {endl {} {}}
    }
    if {![regexp -nocase {^\s*\.(lib|inc[a-z]*)\s+(.*?)\s*$} $line -> kind rest]} {
        return {{} {} {}}
    }
    if {![regexp {^(?:"([^"]*)"|'([^']*)'|(\S+))\s*(\S*)} $rest -> double single bare name]} {
        return {{} {} {}}
    }
    set target $double$single$bare
    if {[string tolower $kind] ne "lib"} {
        return [list include $target {}]
    }
    if {$name eq ""} {
        return [list section $target {}]
    }
    return [list call $target $name]
}

proc ab::bench::Resolve {folder target} {
    return [file normalize [file join $folder $target]]
}

proc ab::bench::Directives {path} {
    variable scans
    set stamp [Stamp $path]
    if {![dict exists $scans $path] || [lindex [dict get $scans $path] 0] ne $stamp} {
        set channel [open $path r]
        fconfigure $channel -translation auto
        set text [read $channel]
        close $channel
        set lines [regexp -all -inline -line -nocase {^\s*\.(?:lib|endl|inc).*$} $text]
        dict set scans $path [list $stamp $lines]
    }
    return [lindex [dict get $scans $path] 1]
}

# Walks the directive lines of one file (or of the deck), following .include
# files whole and .lib calls through their named section only.
proc ab::bench::Walk {lines folder section source visitedName filesName} {
    upvar 1 $visitedName visited $filesName files

    set wanted [string tolower $section]
    set active [expr {$section eq ""}]
    set found 0
    set defining 0
    foreach line $lines {
        lassign [Directive $line] kind target name
        if {$wanted ne ""} {
            if {!$active} {
                if {$kind eq "section" && [string tolower $target] eq $wanted} {
                    set active 1
                    set found 1
                }
                continue
            }
            if {$kind eq "endl"} {
                break
            }
        } else {
            switch -- $kind {
                section { set defining 1; continue }
                endl    { set defining 0; continue }
            }
            if {$defining} {
                continue
            }
        }
        switch -- $kind {
            include { Follow [Resolve $folder $target] {} $source visited files }
            call    { Follow [Resolve $folder $target] $name $source visited files }
        }
    }
    if {$wanted ne "" && !$found} {
        error "ab::bench: $source reads section $section, which is not in the file"
    }
}

proc ab::bench::Follow {path section source visitedName filesName} {
    upvar 1 $visitedName visited $filesName files

    set id [list $path [string tolower $section]]
    if {[dict exists $visited $id]} {
        return
    }
    dict set visited $id 1
    if {![file isfile $path] || ![file readable $path]} {
        error "ab::bench: $source reads $path, which cannot be read"
    }
    if {$path ni $files} {
        lappend files $path
    }
    Walk [Directives $path] [file dirname $path] $section $path visited files
}

proc ab::bench::files {deck {folder ""}} {
    if {$folder eq ""} {
        set folder [pwd]
    }
    set visited [dict create]
    set files {}
    Walk [split $deck \n] [file normalize $folder] {} deck visited files
    return $files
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
    set channel [open $path r]
    fconfigure $channel -translation auto
    set text [read $channel]
    close $channel
    return $text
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
        lassign [Directive $line] kind target name
        if {$kind in {include call} && [file pathtype $target] eq "relative"} {
            set line [string trimright ".[expr {$kind eq {call} ? {lib} : {include}}] \"[Resolve $folder $target]\" $name"]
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
# Cache key
# ==============================================================================

proc ab::bench::Version {} {
    variable version
    if {$version eq ""} {
        if {[catch {exec ngspice -v 2>@1} output]} {
            error "ab::bench: ngspice -v failed: $output"
        }
        foreach line [split $output \n] {
            if {[string match *ngspice-* $line]} {
                set version [string trim $line]
                break
            }
        }
        if {$version eq ""} {
            error "ab::bench: ngspice -v printed no version line"
        }
    }
    return $version
}

# Paths are swapped for content digests, so the key is the same in any
# folder or clone and changes with any file the deck reads.
proc ab::bench::Key {deck folder} {
    set folder [file normalize $folder]
    set lines [lmap line [split $deck \n] {
        lassign [Directive $line] kind target name
        switch -- $kind {
            include { set line ".include [digest file [Resolve $folder $target]]" }
            call    { set line ".lib [digest file [Resolve $folder $target]] $name" }
        }
        set line
    }]
    set read [DigestFiles [files $deck $folder]]

    set text "[Version]\n"
    append text "-- spiceinit\n" [spiceinit]
    append text "-- deck\n" [join $lines \n] \n
    append text "-- files\n" [join $read \n] \n
    return [DigestText $text]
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
    variable number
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
            } elseif {![regexp $number [dict get $printed $name]]} {
                lappend problems "$measure garbled ([dict get $printed $name])"
            } else {
                dict set values $measure [expr {double([dict get $printed $name])}]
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
# Cache entries
# ==============================================================================

proc ab::bench::Lookup {path key points check} {
    variable number
    if {![file isfile $path]} {
        return ""
    }
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel

    if {[lindex $lines 0] ne "# abceff bench cache $key"} {
        return ""
    }
    set stored [dict create]
    foreach line [lrange $lines 1 end] {
        if {![regexp {^(\S+) (\S+) (\S+)$} $line -> point measure value]
                || ![regexp $number $value]} {
            return ""
        }
        dict set stored $point $measure $value
    }

    # An entry that lacks a value, or whose values fail today's check, is
    # treated as a miss and simulated again.
    set values [dict create]
    foreach point $points {
        set key [dict get $point key]
        set pointValues [dict create]
        foreach measure [dict get $point measures] {
            if {![dict exists $stored $key $measure]} {
                return ""
            }
            dict set pointValues $measure [expr {double([dict get $stored $key $measure])}]
        }
        if {[llength $check] > 0 && [{*}$check $point $pointValues] ne ""} {
            return ""
        }
        dict set values $key $pointValues
    }
    return $values
}

proc ab::bench::Store {path key values} {
    set temporary $path.[pid].tmp
    set channel [open $temporary w]
    puts $channel "# abceff bench cache $key"
    dict for {point pointValues} $values {
        dict for {measure value} $pointValues {
            puts $channel "$point $measure $value"
        }
    }
    close $channel
    file rename -force $temporary $path
}

# ==============================================================================
# Pool
# ==============================================================================

proc ab::bench::run {batches args} {
    variable pool
    variable totals

    if {[array exists pool]} {
        error "ab::bench run: a run is already in progress"
    }
    if {[llength $args] % 2} {
        error "ab::bench run: options must come in pairs"
    }
    set options [dict create -jobs "" -build "" -progress ""]
    foreach {option value} $args {
        if {![dict exists $options $option]} {
            error "ab::bench run: unknown option $option"
        }
        dict set options $option $value
    }
    set jobs [dict get $options -jobs]
    if {$jobs eq ""} {
        set jobs [exec nproc]
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "ab::bench run: -jobs must be a positive integer, not \"$jobs\""
    }
    set build [dict get $options -build]
    if {$build eq ""} {
        set build [file join $::ab::root build]
    }
    set build [file normalize $build]
    file mkdir [file join $build cache] [file join $build run]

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

    foreach batch $batches {
        foreach field {name template map points} {
            if {![dict exists $batch $field]} {
                error "ab::bench run: batch has no $field"
            }
        }
        foreach point [dict get $batch points] {
            foreach field {key map stop measures context} {
                if {![dict exists $point $field]} {
                    error "ab::bench run: batch [dict get $batch name] has a point without $field"
                }
            }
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
        set key      [Key $deck $folder]
        set entry    [file join $pool(build) cache $key.txt]

        # The template text is kept, so a retry renders the same deck.
        lappend pool(batches) [dict create name $name text $text folder $folder \
            map [dict get $batch map] points $points check $check \
            key $key entry $entry values [dict create]]
        lappend pool(results) {}

        set values [Lookup $entry $key $points $check]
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

proc ab::bench::Launch {job} {
    variable pool
    variable logs

    set pool(free) [lassign $pool(free) slot]
    set batch  [lindex $pool(batches) [dict get $job batch]]
    set folder [file join $pool(build) run w$slot]
    file mkdir $folder
    set init [file join $folder .spiceinit]
    if {![file exists $init] || [Read $init] ne [spiceinit]} {
        Write $init [spiceinit]
    }

    set base [string range [dict get $batch key] 0 15]
    if {[dict get $job attempt] > 0} {
        append base .retry
    }
    set deckFile [file join $folder $base.sp]
    set timeFile [file join $folder $base.time]
    Write $deckFile [dict get $job deck]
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
    variable logs
    variable killers
    variable retry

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

    set index    [dict get $job batch]
    set batch    [lindex $pool(batches) $index]
    set name     [dict get $batch name]
    set points   [dict get $job points]
    set deckFile [dict get $job deckFile]
    Write [file rootname $deckFile].log $log

    # cpu and peak resident size from /usr/bin/time
    set signal ""
    set figures ""
    if {[file isfile [dict get $job timeFile]]} {
        foreach line [split [Read [dict get $job timeFile]] \n] {
            regexp {terminated by signal (\d+)} $line -> signal
            if {[regexp {^([0-9.]+) ([0-9.]+) ([0-9.]+) ([0-9]+)$} $line -> wall user system rss]} {
                set figures [list [expr {$user + $system}] $rss]
            }
        }
    }
    if {$figures eq ""} {
        error "batch $name: /usr/bin/time left no figures for $deckFile (exit $code)"
    }
    lassign $figures cpu rss
    set load 0.0
    if {[dict get $job loaded] ne ""} {
        set load [expr {([dict get $job loaded] - [dict get $job started]) / 1000.0}]
    }
    Account [llength $points] $cpu $load $rss
    set pool(cpu) [expr {$pool(cpu) + $cpu}]

    # values and failures
    set parsed [parse $log $points [dict get $batch check]]
    set failed {}
    dict for {key outcome} $parsed {
        if {[dict get $outcome ok]} {
            lset pool(batches) $index [dict set batch values $key [dict get $outcome values]]
        } else {
            lappend failed $key
        }
    }

    # manifest: batch, worker, deck, points, key, status, cpu (s), peak RSS (kB)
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
    set row [list [string map {\t " " \n " "} $name] w[dict get $job slot] $deckFile \
        [llength $points] [dict get $batch key] $status [format %.2f $cpu] $rss]
    set manifest [open [file join $pool(build) run manifest.tsv] a]
    puts $manifest [join $row \t]
    close $manifest

    if {$signal in $killers} {
        Fail "ab::bench run: batch $name: ngspice was killed by signal $signal ($deckFile)"
        return
    }
    # one retry, then give up
    if {[llength $failed] > 0} {
        if {[dict get $job attempt] == 0} {
            set again [lmap point $points {
                if {[dict get $point key] ni $failed} continue
                dict set point stop [expr {[dict get $point stop] * $retry}]
            }]
            set deck [Render [dict get $batch text] [dict get $batch map] $again \
                [dict get $batch folder]]
            lappend pool(queue) [dict create batch $index attempt 1 points $again deck $deck]
            set pool(wake) 1
            return
        }
        set key [lindex $failed 0]
        foreach point $points {
            if {[dict get $point key] eq $key} {
                break
            }
        }
        set outcome [dict get $parsed $key]
        set message "ab::bench run: batch $name, [dict get $point context], point $key\
            failed again at stop time [format %.6g [dict get $point stop]] s:\
            [dict get $outcome reason]"
        foreach line [dict get $outcome lines] {
            append message "\n    $line"
        }
        append message "\n    (log [file rootname $deckFile].log)"
        Fail $message
        return
    }

    # batch complete
    if {[dict size [dict get $batch values]] == [llength [dict get $batch points]]} {
        set values [dict create]
        foreach point [dict get $batch points] {
            set key [dict get $point key]
            dict set values $key [dict get $batch values $key]
        }
        Store [dict get $batch entry] [dict get $batch key] $values
        lset pool(results) $index $values
        Ended $index
    }
    set pool(wake) 1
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

proc ab::bench::Children {pid} {
    set path /proc/$pid/task/$pid/children
    if {[catch {Read $path} text]} {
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

# ==============================================================================
# Files
# ==============================================================================

proc ab::bench::Read {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc ab::bench::Write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}
