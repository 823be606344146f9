# ------------------------------------------------------------------------------
# report.tcl    abceff report signoff, kitdiff and verdict
# ------------------------------------------------------------------------------
# Sourced by bin/abceff, whose option checks it uses.

# ==============================================================================
# report
# ==============================================================================

proc command_report {arguments} {
    return [dispatch report {signoff kitdiff verdict} $arguments]
}

proc report_signoff {arguments} {
    global root
    set command "abceff report signoff"
    set options [parse $command $arguments [dict create \
        -from [file join $root build signoff abceff] -markdown 0 -lib [file join $root liberty]]]
    set markdown [dict get $options -markdown]
    if {![string is boolean -strict $markdown]} {
        ab::refuse "$command: -markdown must be 0 or 1, not '$markdown'"
    }

    # Only PASS is signed off. OPEN means that everything that failed stands
    # in signoff/pending, a listed miss, and the list is read again here,
    # because it must hold no accuracy gate.
    set summary [ab::report signoff [dict get $options -from]]
    set verdict [dict get $summary verdict]
    set status [expr {$verdict in {PASS OPEN} ? 0 : 1}]
    if {$verdict eq "OPEN"} {
        ab::report pending [file join $root signoff pending]
        set verdict "OPEN (not signed off: every failure stands in signoff/pending)"
    }
    lassign [ab::report agree $summary [dict get $options -lib]] agreed line
    if {!$agreed} {
        set status 1
    }
    if {$markdown} {
        puts stderr $line
        puts [ab::report markdown $summary]
        if {$status} {
            puts stderr "signoff verdict: $verdict"
        }
        return $status
    }

    puts $line
    dict for {corner data} [dict get $summary corners] {
        set worst {0 0 none}
        dict for {cell figures} [dict get $data cells] {
            foreach place {grid between} {
                if {[dict exists $figures $place] && [lindex [dict get $figures $place] 0] > [lindex $worst 0]} {
                    set worst [dict get $figures $place]
                }
            }
        }
        puts [format "%s: kit median %.1f%%, worst arc error %.2f%% (%.2f ps, %s)" \
            $corner [dict get $data median] {*}$worst]
    }
    puts "signoff verdict: $verdict"
    return $status
}

# Every kit table entry against the own value, written as Markdown and CSV.
# The cells are characterised as abceff lib does (from the cache when it is
# warm), so a cell left out of the library is judged as well.
proc report_kitdiff {arguments} {
    global root
    set command "abceff report kitdiff"
    set options [parse $command $arguments [dict create \
        -corner [ab::kit corners] -cells [ab::kit cells] -jobs "" \
        -out [file join $root doc kit_differences.md] -csv [file join $root build kit_differences.csv]]]
    set jobs [jobs $command [dict get $options -jobs]]
    foreach key {-out -csv} {
        if {[file isdirectory [dict get $options $key]]} {
            ab::refuse "$command: $key [dict get $options $key] is a folder, not a file"
        }
    }
    set cells [cellNames $command [dict get $options -cells]]
    set kits [kits $command [dict get $options -corner]]

    set specs [specs $kits $cells]
    ab::bench reset
    set outcomes [ab::arc build $specs -jobs $jobs -progress progress]
    set verdicts [ab::kitdiff verdicts $specs $outcomes]
    set rows [ab::kitreport rows $specs $outcomes]
    set summary [ab::kitreport cells $specs $outcomes $verdicts $rows]
    set findings [ab::kitdiff findings $rows]
    set header [ab::kit header [lindex $specs 0 0]]
    lassign [dict get $header capacitive_load_unit] scale unit
    set units [dict create time [dict get $header time_unit] capacitance [format %g $scale]$unit]

    foreach path [list [dict get $options -out] [dict get $options -csv]] {
        file mkdir [file dirname $path]
    }
    ab::replace [dict get $options -csv] [ab::kitreport csv $rows]
    ab::replace [dict get $options -out] \
        [ab::kitreport markdown $summary [ab::kitreport tables $rows] [llength $findings] $units]
    foreach cell $summary {
        puts [format "%-9s %-3s median %5.1f%%, worst %6.1f%%, %4d of %4d entries beyond %g%%, %s" \
            [ab::kit short [dict get $cell cell]] [dict get $cell corner] [dict get $cell median] \
            [dict get $cell worst error] [dict get $cell beyond] [dict get $cell entries] \
            [ab::kitdiff bound] [dict get $cell status]]
    }
    puts "wrote [dict get $options -out] ([llength $findings] findings) and [dict get $options -csv] ([llength $rows] entries)"
    return 0
}

# the sentence naming the run of a corner from the comments of its file
proc verdictRun {command path corner} {
    lassign [ab::judge comments $path] written tree
    if {![regexp {^Written by (abceff verdict.*)$} $written -> line] || ![regexp {^Tree (.+)$} $tree -> place]} {
        ab::refuse "$command: $path does not name its run in its first two lines (Written by abceff verdict ..., Tree ...)"
    }
    return "the points of $corner were written by `$line` in the tree $place"
}

# The report of a whole verdict run: doc/verdict.md with its histogram CSV
# and one SVG sheet of each corner and table source beside it. Everything is
# built in a temporary folder first, so a refusal writes nothing.
proc report_verdict {arguments} {
    global root
    set command "abceff report verdict"
    set options [parse $command $arguments [dict create \
        -from [file join $root build verdict] -out [file join $root doc verdict.md] -sample 0]]
    set from [dict get $options -from]
    set out [dict get $options -out]
    if {[file isdirectory $out]} {
        ab::refuse "$command: -out $out is a folder, not a file"
    }
    if {![file isdirectory $from]} {
        ab::refuse "$command: -from $from is not a folder (abceff verdict writes build/verdict)"
    }
    set sample [dict get $options -sample]
    if {$sample ni {0 1}} {
        ab::refuse "$command: -sample must be 0 or 1, not '$sample'"
    }
    set cells [ab::verdict sample $root]
    if {!$sample} {
        set cells [dict map {corner list} $cells {ab::kit cells}]
    }

    # rows of every corner
    set rows {}
    set run {}
    foreach corner [ab::kit corners] {
        set path [file join $from $corner verdict.csv]
        set read [ab::judge read $path]
        foreach row $read {
            if {[dict get $row corner] ne $corner} {
                ab::refuse "$command: $path holds a row of corner [dict get $row corner]"
            }
        }
        lappend rows {*}$read
        lappend run [verdictRun $command $path $corner]
    }
    set pending [ab::report pending [file join $root signoff pending]]
    set leftOut [ab::verdictdoc leftout $rows $cells $pending]
    set report [ab::report verdict $rows]

    # files, written beside -out
    set stem [file rootname [file tail $out]]
    set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] abceff-report-[pid]]
    file delete -force $scratch
    file mkdir $scratch
    try {
        set sheets [dict create]
        foreach corner [ab::kit corners] {
            foreach source [ab::judge sources] {
                set counts [lmap h [dict get $report histograms] {
                    if {[dict get $h corner] ne $corner || [dict get $h source] ne $source} continue
                    set h
                }]
                if {![llength $counts]} continue
                set name ${stem}_${corner}_$source.svg
                ab::histogram svg $counts $corner $source [file join $scratch $name] \
                    "Written by abceff report verdict from [file normalize $from] with gnuplot"
                dict set sheets $corner $source $name
            }
        }
        ab::spit [file join $scratch ${stem}_histograms.csv] [ab::histogram csv [dict get $report histograms] \
            [list "Written by abceff report verdict from [file normalize $from]"]]
        ab::spit [file join $scratch $stem.md] [ab::verdictdoc markdown $report $leftOut $run $sheets]

        # the gnuplot scripts and logs stay in the scratch folder
        file mkdir [file dirname $out]
        set written [list $stem.md ${stem}_histograms.csv {*}[concat {*}[lmap {corner bySource} $sheets {dict values $bySource}]]]
        foreach name $written {
            file rename -force [file join $scratch $name] [file join [file dirname $out] $name]
        }
    } finally {
        file delete -force $scratch
    }

    foreach line [dict get $report trust] {
        puts [format "trust ratio %-9s %-8s %-4s %-3s %-3s %s" [dict get $line cell] [dict get $line arc] \
            [dict get $line edge] [dict get $line corner] [dict get $line source] [ab::trust text $line]]
    }
    puts "histograms: [llength [dict get $report histograms]], each counting the verdict rows of its cell and class"
    set count [llength [concat {*}[lmap {corner bySource} $sheets {dict values $bySource}]]]
    puts "wrote $out, [file join [file dirname $out] ${stem}_histograms.csv] and $count SVG sheets beside them"
    return 0
}
