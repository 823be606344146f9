# ------------------------------------------------------------------------------
# verdict.tcl    abceff verdict
# ------------------------------------------------------------------------------
# Sourced by bin/abceff after playback.tcl, whose job selection it shares.

# ==============================================================================
# Options
# ==============================================================================

proc verdictSources {command value} {
    switch -- $value {
        own - kit { return [list $value] }
        both      { return [ab::judge sources] }
    }
    ab::refuse "$command: -lib '$value' is not a table source (accepted: own, kit, both)"
}

proc verdictSlews {command value} {
    if {[catch {llength $value}]} {
        ab::refuse "$command: -slews '$value' is not a list of input slews in ns"
    }
    foreach slew $value {
        set number [ab::number $slew]
        if {$number eq "" || $number <= 0.0} {
            ab::refuse "$command: -slews holds '$slew', which is not a positive input slew in ns"
        }
    }
    return $value
}

# the commit of the tree that ran, with or without local changes
proc verdictTree {} {
    global root
    if {[catch {exec git -C $root rev-parse --short HEAD 2>/dev/null} commit]} {
        return "outside a git checkout"
    }
    if {[catch {exec git -C $root status --porcelain --untracked-files=no 2>/dev/null} changes]} {
        return "at commit $commit"
    }
    return "at commit $commit[expr {$changes eq "" ? "" : " with local changes"}]"
}

# the kit Liberty record of a driver at a corner, read once a run
proc verdictKit {kit cell} {
    global verdictKits
    set key [list [dict get $kit corner] $cell]
    if {![info exists verdictKits($key)]} {
        set verdictKits($key) [ab::shield kit $kit $cell]
    }
    return $verdictKits($key)
}

proc verdictProgress {corner what info} {
    puts [format "verdict %-3s %-4s %-40s %5d of %5d points   %5d from cache   %7.1f s CPU" $corner $what \
        [dict get $info name] [dict get $info done] [dict get $info total] [dict get $info hits] [dict get $info cpu]]
    flush stdout
}

# ==============================================================================
# Predictions
# ==============================================================================
# For each point and table source: the point's place in POINTS, the source
# and the prediction (ab::judge predict), and the lumped point it asks for. The own source skips a driver that the
# corner's library leaves out, which the caller names with its pending row.

proc verdictPredictions {kit header points sources} {
    set predictions {}
    set lumped {}
    set index -1
    foreach point $points {
        incr index
        set cell [dict get $point cell]
        set arc [dict get $point arc]
        set pair [list [dict get $arc output] [dict get $arc related_pin] [dict get $arc timing_sense] \
            [dict get $point edge]]
        lassign [playDriver $kit $cell] drive states
        foreach source $sources {
            if {$source eq "own" && [dict get $drive tables] ne "own"} continue
            if {$source eq "own"} {
                set tables [ab::lookup pair [dict get $drive library] {*}$pair]
                set paired [ab::lookup paired $states {*}$pair]
            } else {
                set tables [ab::lookup pair [verdictKit $kit $cell] {*}$pair]
                set paired ""
            }
            set prediction [ab::judge predict $point $source $tables $header $paired]
            lappend predictions [list $index $source $prediction]
            lappend lumped [dict create cell $cell arc $arc state [dict get $point state] \
                edge [dict get $point edge] slew [dict get $point slew] load [dict get $prediction ceff_lump]]
        }
    }
    return [list $predictions $lumped]
}

# the left-out drivers of a corner among the points, each with its pending row
proc verdictLeftOut {kit points pending} {
    set named [dict create]
    foreach point $points {
        set cell [dict get $point cell]
        if {[dict get [lindex [playDriver $kit $cell] 0] tables] eq "own" || [dict exists $named $cell]} continue
        dict set named $cell [ab::report leftout $pending $cell [dict get $kit corner]]
    }
    return $named
}

# ==============================================================================
# verdict
# ==============================================================================

proc command_verdict {arguments} {
    global root
    set command "abceff verdict"
    set options [parse $command $arguments [dict create \
        -corner [ab::kit corners] -cells [ab::kit cells] -nets {} -lib both -slews {} -jobs "" -sample 0 -out "" \
        -markdown 0]]
    set kits [kits $command [dict get $options -corner]]
    dict set options -cells [cellNames $command [dict get $options -cells]]
    set jobs [jobs $command [dict get $options -jobs]]
    set sources [verdictSources $command [dict get $options -lib]]
    set slews [verdictSlews $command [dict get $options -slews]]
    set sample [playSample $command options]
    set markdown [dict get $options -markdown]
    if {$markdown ni {0 1}} {
        ab::refuse "$command: -markdown must be 0 or 1, not '$markdown'"
    }
    set out [playOut $command $options]
    set pending [ab::report pending [file join $root signoff pending]]
    set byCorner [playPoints $command $options $kits $sample $slews]
    set plans [dict create]
    dict for {corner points} $byCorner {
        set kit [dict get $kits $corner]
        set leftOut [expr {"own" in $sources ? [verdictLeftOut $kit $points $pending] : {}}]
        dict set plans $corner [list {*}[verdictPredictions $kit [ab::kit header $kit] $points $sources] $leftOut]
    }

    # tree, pi and lumped runs
    ab::bench reset
    set texts [dict create]
    dict for {corner points} $byCorner {
        set kit [dict get $kits $corner]
        lassign [dict get $plans $corner] predictions lumped leftOut
        set played [ab::play run $kit $points -jobs $jobs -progress [list verdictProgress $corner tree]]
        set replayed [ab::lump run $kit $lumped -jobs $jobs -progress [list verdictProgress $corner lump]]
        set rows [verdictRows $kit $points $played $predictions $replayed]
        set comments [list "Written by abceff verdict [join $arguments]" "Tree [verdictTree]"]
        dict set texts $corner [list [ab::judge csv $rows $comments] \
            [ab::judge csv [lmap row $rows {if {![ab::judge finding [dict get $row errors]]} continue; set row}] \
                [concat $comments [list "the points beyond 5% or 2 ps in their resistive or total error"]]] \
            $leftOut]
    }

    # files, then the report of each corner from the file written
    dict for {corner text} $texts {
        lassign $text verdict findings leftOut
        set path [file join $out $corner verdict.csv]
        file mkdir [file dirname $path]
        ab::replace $path $verdict
        ab::replace [file join $out $corner findings.csv] $findings
        verdictReport $corner [ab::judge read $path] $leftOut $markdown
        puts "wrote $path and [file join $out $corner findings.csv]"
    }
    runStats
    return 0
}

# rows of a corner: each prediction with the playback figures of its point
# and the lumped figures of its replay, in ns
proc verdictRows {kit points played predictions replayed} {
    set nano [expr {[dict get [ab::kit header $kit] time_scale] * 1e9}]
    set rows {}
    foreach entry $predictions lump $replayed {
        lassign $entry index source prediction
        set point [lindex $points $index]
        set figure [lindex $played $index]
        set values [dict create]
        foreach copy {real tree pi} {
            foreach kind {d s} {
                dict set values ${kind}_$copy [expr {[dict get $figure ${kind}_$copy] * $nano}]
            }
        }
        dict set values d_lump [expr {[dict get $lump delay] * $nano}]
        dict set values s_lump [expr {[dict get $lump transition] * $nano}]
        dict set values d_pred [dict get $prediction d_pred]
        dict set values s_pred [dict get $prediction s_pred]
        lappend rows [dict create point $point source $source prediction $prediction figures $values \
            errors [ab::judge errors $values]]
    }
    return $rows
}

# ==============================================================================
# Report
# ==============================================================================

proc verdictReport {corner rows leftOut markdown} {
    puts ""
    puts "median / worst of each cell and class at $corner: total is d_pred against d_real,"
    puts "resistive d_lump against d_tree (the pi and Ceff errors together)"
    if {$markdown} {
        puts [ab::judge markdown [ab::judge summary $rows]]
    } else {
        verdictTable $rows
    }
    verdictFindings $corner $rows $leftOut
}

proc verdictTable {rows} {
    puts [format "%-9s %-18s %-4s %6s %8s  %-17s %-17s %-17s %-17s" cell class source points findings \
        "total %" "total ps" "resistive %" "resistive ps"]
    foreach line [ab::judge summary $rows] {
        set fields {}
        foreach kind {total resistive} {
            foreach unit {pct ps} {
                lappend fields [format "%7.2f / %7.2f" [dict get $line $kind median_$unit] [dict get $line $kind worst_$unit]]
            }
        }
        puts [format "%-9s %-18s %-4s %6d %8d  %-17s %-17s %-17s %-17s" [dict get $line cell] [dict get $line class] \
            [dict get $line source] [dict get $line points] [dict get $line findings] {*}$fields]
    }
}

proc verdictFindings {corner rows leftOut} {
    set findings 0
    foreach row $rows {
        if {![dict get $row finding]} continue
        incr findings
        set errors {}
        foreach kind {receiver pi ceff table resistive total} {
            lappend errors [format "%s %+.2f%% (%+.2f ps)" $kind [dict get $row ${kind}_pct] [dict get $row ${kind}_ps]]
        }
        puts [format "finding: %s %s (%s) %s at %s, net %s, slew %s ns, rho %.3g, path ratio %.3g, %s, %s tables: %s" \
            [dict get $row cell] [dict get $row arc] [dict get $row timing_sense] [dict get $row edge] $corner \
            [dict get $row net] [dict get $row slew_ns] [dict get $row rho] [dict get $row path_ratio] [dict get $row class] \
            [dict get $row source] [join $errors ", "]]
    }
    dict for {cell row} $leftOut {
        puts "own tables: [ab::kit short $cell] is left out at $corner and has no own-table verdict there ([lindex $row 0]: [lindex $row 1])"
    }
    puts "$corner: [llength $rows] points, $findings findings beyond 5% or 2 ps"
}
