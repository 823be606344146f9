# ------------------------------------------------------------------------------
# cli.test    bin/abceff run as a user would
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*

source [file join [file dirname [file normalize [info script]]] common.tcl]

# ==============================================================================
# Fixtures
# ==============================================================================

set root    [file dirname [file dirname [file normalize [info script]]]]
set scratch [Scratch cli]
set copy    [file join $scratch tree]

# The command runs from a copy of the tree, so that a refusal can be shown
# to write nothing by listing the copy before and after.
file mkdir $copy
foreach folder {bin lib decks signoff liberty} {
    file copy [file join $root $folder] [file join $copy $folder]
}

set cellList   [join [ab::kit cells] ", "]
set cornerList [join [ab::kit corners] ", "]

# every path under FOLDER with its size and modification time
proc Listing {{folder ""}} {
    if {$folder eq ""} {
        set folder $::copy
    }
    set rows {}
    foreach path [lsort [glob -nocomplain -directory $folder * .*]] {
        if {[file tail $path] in {. ..}} continue
        file stat $path stat
        lappend rows [list [file tail $path] $stat(size) $stat(mtime)]
        if {$stat(type) eq "directory"} {
            lappend rows [Listing $path]
        }
    }
    return $rows
}

# Runs COMMAND from the copy's root with ENVIRONMENT applied (a name and
# value each, "-" unsets) and returns the exit status, stdout and stderr.
proc Run {environment command} {
    set out [file join $::scratch stdout]
    set err [file join $::scratch stderr]
    set saved [dict create]
    foreach {name value} $environment {
        dict set saved $name [expr {[info exists ::env($name)] ? [list $::env($name)] : {}}]
        if {$value eq "-"} {
            unset -nocomplain ::env($name)
        } else {
            set ::env($name) $value
        }
    }
    set here [pwd]
    cd $::copy
    set status 0
    try {
        exec {*}$command > $out 2> $err
    } trap CHILDSTATUS {message options} {
        set status [lindex [dict get $options -errorcode] 2]
    } finally {
        cd $here
        dict for {name value} $saved {
            if {[llength $value]} {
                set ::env($name) [lindex $value 0]
            } else {
                unset -nocomplain ::env($name)
            }
        }
    }
    return [list $status [Slurp $out] [Slurp $err]]
}

proc Abceff {environment args} {
    return [Run [concat {PDK -} $environment] [list tclsh8.6 [file join $::copy bin abceff] {*}$args]]
}

# A refusal as a list: exit status, stderr lines, 1 when stdout is empty,
# 1 when the copy is unchanged, 1 when no Tcl stack was printed, and the
# first stderr line.
proc Refused {environment args} {
    set before [Listing]
    lassign [Abceff $environment {*}$args] status out err
    set lines [split [string trimright $err \n] \n]
    return [list $status [llength $lines] [expr {$out eq ""}] [expr {[Listing] eq $before}] \
        [expr {![string match "*while executing*" $out$err]}] [lindex $lines 0]]
}

# A script run by tclsh after sourcing the copy's bin/abceff, which leaves
# its commands unrun when sourced.
proc Driver {script} {
    set text "source [list [file join $::copy bin abceff]]\n$script\n"
    return [Run {PDK -} [list tclsh8.6 << $text]]
}

# A signoff report folder of one corner (tt) with the given verdict and
# reference table. The table is signoff's clkbuf_8 rows of the Liberty file
# in tests/fixtures/kitdiff, which -lib points at.
set fixtures [file join [file dirname [file normalize [info script]]] fixtures kitdiff]
set referenceTable [Slurp [file join $fixtures reference.tt.clkbuf_8.csv]]
set judged [file join $scratch judged]
file mkdir [file join $judged tt]
file copy [file join $fixtures sky130_fd_sc_hd__clkbuf_8.lib] [file join $judged tt]

proc ReportFolder {name verdict {table ""}} {
    if {$table eq ""} {
        set table $::referenceTable
    }
    set folder [file join $::scratch $name]
    file mkdir [file join $folder models]
    Spit [file join $folder report.json] [string map [list VERDICT $verdict] {{
        "verdict": "VERDICT",
        "figures": {"kit_median_error_tt_plain_pct": 18.6},
        "checks": {
            "reference": {"items": []},
            "arcs": {"items": [
                {"name": "sky130_fd_sc_hd__clkbuf_8/tt/delay/A-X/fall", "table_ps": 103.0, "ngspice_ps": [100.0]}
            ]}
        }
    }}]
    Spit [file join $folder models reference.tt.csv] $table
    return $folder
}

# ==============================================================================
# Usage
# ==============================================================================

test cli-usage-1 {no arguments print the usage and exit 2} -body {
    lassign [Abceff {}] status out err
    list $status [regexp {abceff lib .*abceff sample .*abceff report signoff} $err]
} -result {2 1}

test cli-usage-2 {help prints the usage and exits 2} -body {
    lassign [Abceff {} help] status out err
    list $status [string match "*-jobs*-markdown*" $err]
} -result {2 1}

test cli-usage-3 {an unknown subcommand names the subcommands} -body {
    Refused {} frob
} -result {1 1 1 1 1 {abceff: unknown subcommand frob (accepted: lib, sample, report, pi, reduce, check, nets, playback, verdict, help)}}

# ==============================================================================
# lib and sample refusals
# ==============================================================================
# Each refusal is one line on stderr naming the problem and what is
# accepted, with exit status 1, nothing on stdout, no Tcl stack and the copy
# of the tree unchanged.

test cli-lib-1 {an unknown cell is refused with the accepted cells} -body {
    Refused {} lib -cells nosuchcell
} -result [list 1 1 1 1 1 "abceff lib: unknown cell nosuchcell (accepted: $cellList)"]

test cli-lib-2 {an unknown cell after a good one is refused before any run} -body {
    Refused {} lib -cells {nand3_1 nosuchcell}
} -result [list 1 1 1 1 1 "abceff lib: unknown cell nosuchcell (accepted: $cellList)"]

test cli-lib-3 {an unknown corner is refused with the accepted corners} -body {
    Refused {} lib -corner ff
} -result [list 1 1 1 1 1 "abceff lib: unknown corner ff (accepted: $cornerList)"]

test cli-lib-4 {an empty PDK_ROOT is refused} -body {
    Refused {PDK_ROOT {}} lib -cells nand3_1
} -result {1 1 1 1 1 {abceff lib: PDK_ROOT is not set (it must name the folder that holds sky130A)}}

test cli-lib-5 {a PDK_ROOT without the kit is refused} -body {
    Refused [list PDK_ROOT $scratch] lib -cells nand3_1
} -result [list 1 1 1 1 1 "abceff lib: PDK_ROOT $scratch holds no sky130A (accepted: a folder that holds sky130A)"]

test cli-lib-6 {an unknown option is refused with the accepted options} -body {
    Refused {} lib -cell nand3_1
} -result {1 1 1 1 1 {abceff lib: unknown option -cell (accepted: -corner, -cells, -out, -jobs)}}

test cli-lib-7 {an option without a value is refused with what it takes} -body {
    Refused {} lib -jobs
} -result {1 1 1 1 1 {abceff lib: option -jobs needs a value (a whole number of at least 1)}}

test cli-lib-8 {a pool of no workers is refused} -body {
    Refused {} lib -cells nand3_1 -jobs 0
} -result {1 1 1 1 1 {abceff lib: -jobs must be a whole number of at least 1, not '0'}}

test cli-lib-9 {an output folder that is a file is refused} -setup {
    Spit [file join $scratch plain] "file\n"
} -body {
    Refused {} lib -cells nand3_1 -out [file join $scratch plain]
} -result [list 1 1 1 1 1 "abceff lib: -out [file join $scratch plain] is a file, not a folder"]

test cli-sample-1 {the sample refuses an unknown option} -body {
    Refused {} sample -cells nand3_1
} -result {1 1 1 1 1 {abceff sample: unknown option -cells (accepted: -out, -jobs)}}

test cli-sample-2 {the sample refuses an empty PDK_ROOT} -body {
    Refused {PDK_ROOT {}} sample
} -result {1 1 1 1 1 {abceff sample: PDK_ROOT is not set (it must name the folder that holds sky130A)}}

# ==============================================================================
# report signoff
# ==============================================================================

test cli-report-1 {a missing report folder is refused} -body {
    Refused {} report signoff -from [file join $scratch nosuchrun]
} -match glob -result {1 1 1 1 1 {abceff report signoff: no signoff report folder */nosuchrun *}}

test cli-report-2 {a folder without report.json is refused} -setup {
    file mkdir [file join $scratch emptyrun]
} -body {
    Refused {} report signoff -from [file join $scratch emptyrun]
} -match glob -result {1 1 1 1 1 {abceff report signoff: no signoff report at */emptyrun/report.json *}}

test cli-report-3 {a missing reference table is refused} -setup {
    set folder [ReportFolder notable FAIL]
    file delete [file join $folder models reference.tt.csv]
} -body {
    Refused {} report signoff -from $folder
} -match glob -result {1 1 1 1 1 {abceff report signoff: no reference table */reference.tt.csv for corner tt*}}

test cli-report-4 {a failed signoff prints its figures and exits 1} -body {
    Abceff {} report signoff -from [ReportFolder failed FAIL] -lib $judged
} -result [list 1 [join {
    {per-file kit median agrees with signoff's reference rows within 0.01 points (1 files)}
    {tt: kit median 18.6%, worst arc error 3.00% (3.00 ps, sky130_fd_sc_hd__clkbuf_8/tt/delay/A-X/fall)}
    {signoff verdict: FAIL}
} \n]\n {}]

test cli-report-5 {a passed signoff exits 0} -body {
    lassign [Abceff {} report signoff -from [ReportFolder passed PASS] -lib $judged] status out err
    list $status [lindex [split [string trim $out] \n] end] $err
} -result {0 {signoff verdict: PASS} {}}

test cli-report-6 {an open signoff exits 0 and says that it is not signed off} -body {
    lassign [Abceff {} report signoff -from [ReportFolder open OPEN] -lib $judged] status out err
    list $status [lindex [split [string trim $out] \n] end]
} -result {0 {signoff verdict: OPEN (not signed off: every failure stands in signoff/pending)}}

test cli-report-10 {an open signoff with an accuracy gate in signoff/pending exits 1} -setup {
    set pendingFile [file join $copy signoff pending]
    set savedPending [Slurp $pendingFile]
    Spit $pendingFile "abceff:reference:tt/plain  26% median\n$savedPending"
} -body {
    lassign [Abceff {} report signoff -from [ReportFolder gated OPEN] -lib $judged] status out err
    list $status [string match "*accuracy gate*" $err]
} -cleanup {
    Spit $pendingFile $savedPending
} -result {1 1}

test cli-report-7 {a failed signoff exits 1 with -markdown 1 too} -body {
    lassign [Abceff {} report signoff -from [ReportFolder markdown FAIL] -markdown 1 -lib $judged] status out err
    list $status [string match "| corner | cell |*" $out] [lindex [split $err \n] end-1]
} -result [list 1 1 "signoff verdict: FAIL"]

test cli-report-8 {a garbled reference table names its file and line} -body {
    set table [string map {83.6132 fast} $referenceTable]
    lassign [Abceff {} report signoff -from [ReportFolder garbled PASS $table] -lib $judged] status out err
    list $status [string match "*reference.tt.csv:2: unparsed values*while executing*" $err]
} -result {1 1}

test cli-report-9 {a file median that differs from signoff's fails a passed signoff} -body {
    set table [join [lrange [split $referenceTable \n] 0 2] \n]
    lassign [Abceff {} report signoff -from [ReportFolder differing PASS $table] -lib $judged] status out err
    list $status [lindex [split $out \n] 0]
} -result {1 {per-file kit median differs from signoff's: sky130_fd_sc_hd__clkbuf_8 tt 18.6181% against signoff's 18.7141%}}

# ==============================================================================
# report kitdiff
# ==============================================================================

test cli-kitdiff-1 {an unknown report, cell or corner is refused before any run} -body {
    list [lindex [Refused {} report frob] end] [lindex [Refused {} report] end] \
        [lindex [Refused {} report kitdiff -cells nope] end] \
        [lindex [Refused {} report kitdiff -corner ff] end] \
        [lindex [Refused {} report kitdiff -jobs 0] end]
} -result [list "abceff report: unknown report frob (accepted: signoff, kitdiff)" \
    "abceff report: no report named (accepted: signoff, kitdiff)" \
    "abceff report kitdiff: unknown cell nope (accepted: $cellList)" \
    "abceff report kitdiff: unknown corner ff (accepted: $cornerList)" \
    "abceff report kitdiff: -jobs must be a whole number of at least 1, not '0'"]

test cli-kitdiff-2 {an -out or -csv that names a folder is refused} -body {
    list [Refused {} report kitdiff -out $scratch] [lindex [Refused {} report kitdiff -csv $scratch] end]
} -result [list [list 1 1 1 1 1 "abceff report kitdiff: -out $scratch is a folder, not a file"] \
    "abceff report kitdiff: -csv $scratch is a folder, not a file"]

test cli-kitdiff-3 {a PDK_ROOT without the kit is refused} -body {
    lindex [Refused [list PDK_ROOT $scratch] report kitdiff] end
} -result "abceff report kitdiff: PDK_ROOT $scratch holds no sky130A (accepted: a folder that holds sky130A)"

# ==============================================================================
# A user's net of a left-out driver
# ==============================================================================

# clkbuf_8 is left out at ss, so a net it drives plays there with the kit's
# tables, classed by the kit table's slope as its committed row gives.
test cli-foreign-1 {a user's SPEF net of a driver left out at ss plays there from the kit's tables} -body {
    set nets [list [file join $root tests cases nets]]
    lassign [Driver [string map [list @NETS@ $nets] {
        set kits [kits test {tt ss}]
        set pins [ab::pins read [file join @NETS@ pins.csv]]
        set net [lindex [dict get [ab::spef read [file join @NETS@ clkbuf_8_X_003.spef]] nets] 0]
        foreach job [ForeignJobs test $net user.spef $kits $pins] {
            puts [list [dict get $job corner] [dict get $job edge] [dict get $job class]]
        }
        foreach corner {tt ss} {
            puts [dict get [lindex [playDriver [dict get $kits $corner] sky130_fd_sc_hd__clkbuf_8] 0] tables]
        }
    }]] status out err
    list $status $err [split [string trimright $out \n] \n]
} -result {0 {} {{tt rise near-lumped} {tt fall near-lumped} {ss rise near-lumped} {ss fall near-lumped} own kit-only}}

# ==============================================================================
# Progress line
# ==============================================================================

test cli-progress-1 {the progress line reads as a sentence in columns} -body {
    lassign [Driver {
        progress {cell nand3_1 corner ss round 2 rounds 6 done 240 total 1100 hits 40 cpu 35.14}
        progress {cell clkbuf_8 corner tt round 6 rounds 6 done 12 total 96 hits 0 cpu 1234.5}
    }] status out err
    set lines [split [string trimright $out \n] \n]
    list $status $err [lindex $lines 0] \
        [lsort -unique [lmap line $lines {string first " points " $line}]] \
        [lsort -unique [lmap line $lines {string first " s CPU" $line}]]
} -result [list 0 {} \
    {round 2 of at most 6   nand3_1  ss   240 of  1100 points      40 from cache      35.1 s CPU} \
    49 85]

# ==============================================================================
# Cells left out
# ==============================================================================
# The characteriser and the kit comparison are stood in for. nand3_1 passes,
# clkbuf_8 misses the kit median bound and xnor2_1 misses an arc bound.

set standIns {
    proc ab::arc::build {specs args} {
        set progress [dict get $args -progress]
        {*}$progress {cell nand3_1 corner tt round 1 rounds 4 done 3 total 9 hits 1 cpu 0.5}
        set outcomes {}
        foreach spec $specs {
            lassign $spec kit cell
            puts "built: $cell [dict get $kit corner]"
            set full [ab::kit full $cell]
            if {$cell eq "xnor2_1"} {
                set worst {kind delay percent 7.5 absolute 0.01 slew 0.1 load 0.005}
                lappend outcomes [dict create name $full cell "" points 12 \
                    misses [list [dict create arc A-Y edge rise worst $worst]]]
            } else {
                lappend outcomes [dict create name $full cell [list name $full] points 10 misses {}]
            }
        }
        return $outcomes
    }
    proc ab::arc::library {kit cell outcome} {
        return "library $cell [dict get $kit corner]\n"
    }
    proc ab::states::text {kit cell outcome} {
        return "states $cell [dict get $kit corner]\n"
    }
    proc ab::arc::arcs {cell} {
        set counts {nand3_1 {1 1 1} a221oi_2 {3 3 3 3 9}}
        lmap count [dict get $counts [ab::kit short [dict get $cell name]]] {
            dict create states [lrepeat $count {}]
        }
    }

    proc ab::kitdiff::grid {kit cell} {
        set errors [dict get {sky130_fd_sc_hd__nand3_1 {1 2 3} sky130_fd_sc_hd__clkbuf_8 {30 40 50}
            sky130_fd_sc_hd__a221oi_2 {4 5 6}} \
            [dict get $cell name]]
        return [lmap error $errors {dict create error $error}]
    }
    proc ab::kitdiff::judge {errorsByCell} {
        if {[info exists ::failJudge]} {
            error "corner median 26% above the 25% bound"
        }
        return [dict map {cell errors} $errorsByCell {
            set median [ab::report median $errors]
            dict create median $median written [expr {$median <= 25}]
        }]
    }
}

# the cells that the stand-ins build, and their old files at tt in OUT
set standInCells {nand3_1 clkbuf_8 xnor2_1}

proc OldFiles {out} {
    file delete -force $out
    file mkdir [file join $out tt]
    foreach cell $::standInCells {
        Spit [file join $out tt [ab::kit full $cell].lib] "old\n"
    }
}

test cli-left-1 {cells left out lose their old file and the run exits 0} -setup {
    set out [file join $scratch left]
    OldFiles $out
} -body {
    lassign [Driver "$standIns\nputs \"status \[command_lib {-corner tt -cells {$standInCells} -out $out -jobs 1}\]\""] \
        status text err
    set lines [split [string trimright $text \n] \n]
    list $status $err \
        [lsearch -inline -all $lines "left out:*"] \
        [lsearch -inline -all $lines "miss:*"] \
        [lsearch -inline -all $lines "wrote *"] \
        [lindex $lines end] \
        [lmap path [lsort [glob -directory [file join $out tt] *]] {list [file tail $path] [Slurp $path]}]
} -result [list 0 {} \
    [list \
        "left out: clkbuf_8 at tt, kit median 40.0% above the 25% bound; list it in signoff/pending as abceff:liberty:sky130_fd_sc_hd__clkbuf_8/tt/present" \
        "left out: xnor2_1 at tt, an arc misses its bound between grid points; list it in signoff/pending as abceff:liberty:sky130_fd_sc_hd__xnor2_1/tt/present"] \
    {{miss: xnor2_1 tt A-Y rise: delay 7.50% (10.00 ps) at slew 0.1, load 0.005}} \
    [list "wrote [file join $scratch left tt sky130_fd_sc_hd__nand3_1.lib] and sky130_fd_sc_hd__nand3_1.states.csv (10 points, kit median 2.0%)"] \
    {status 0} \
    [list \
        [list sky130_fd_sc_hd__clkbuf_8.states.csv "states clkbuf_8 tt\n"] \
        [list sky130_fd_sc_hd__nand3_1.lib "library nand3_1 tt\n"] \
        [list sky130_fd_sc_hd__nand3_1.states.csv "states nand3_1 tt\n"] \
        [list sky130_fd_sc_hd__xnor2_1.states.csv "states xnor2_1 tt\n"]]]

test cli-left-2 {a corner that misses its bound together changes no file} -setup {
    set out [file join $scratch together]
    OldFiles $out
    set before [Listing $out]
} -body {
    lassign [Driver "$standIns\nset ::failJudge 1
        catch {command_lib {-corner tt -cells {$standInCells} -out $out -jobs 1}} message options
        puts \"\$message \[ab::usage \$options\]\""] status text err
    list $status [lindex [split [string trimright $text \n] \n] end] [expr {[Listing $out] eq $before}]
} -result {0 {corner median 26% above the 25% bound 0} 1}

# A tree whose committed library holds the given cell-corners, and a stale
# rebuilt file of a221oi_2 at ss.
proc SampleTree {name pairs} {
    global scratch root
    set tree [file join $scratch $name]
    file delete -force $tree
    foreach folder {bin lib decks} {
        file mkdir $tree
        file copy [file join $root $folder] [file join $tree $folder]
    }
    foreach {cell corner} $pairs {
        file mkdir [file join $tree liberty $corner]
        Spit [file join $tree liberty $corner [ab::kit full $cell].lib] "library\n"
    }
    file mkdir [file join $tree build liberty ss]
    Spit [file join $tree build liberty ss sky130_fd_sc_hd__a221oi_2.lib] "old\n"
    return $tree
}

proc SampleRun {tree} {
    global standIns
    set script "source [list [file join $tree bin abceff]]\n$standIns\n"
    append script {
        if {[catch {command_sample {}} message options]} {
            puts "error [ab::usage $options] $message"
        } else {
            puts "status $message"
        }
    }
    lassign [Run {PDK -} [list tclsh8.6 << $script]] status text err
    set lines [split [string trimright $text \n] \n]
    list $status $err [lsearch -inline -all $lines "sample:*"] [lsearch -inline -all $lines "built:*"] \
        [file exists [file join $tree build liberty ss sky130_fd_sc_hd__a221oi_2.lib]] [lindex $lines end]
}

test cli-sample-3 {a221oi_2 left out at ss: the sample takes it at tt and drops the old ss file} -body {
    SampleRun [SampleTree stand-in {nand3_1 tt nand3_1 ss a221oi_2 tt}]
} -result {0 {} {{sample: nand3_1 at tt, nand3_1 at ss, a221oi_2 at tt}} {{built: nand3_1 tt} {built: nand3_1 ss} {built: a221oi_2 tt}} 0 {status 0}}

test cli-sample-4 {a221oi_2 at ss is taken before its stand-in} -body {
    SampleRun [SampleTree own-corner {nand3_1 tt nand3_1 ss a221oi_2 tt a221oi_2 ss}]
} -result {0 {} {{sample: nand3_1 at tt, nand3_1 at ss, a221oi_2 at ss}} {{built: nand3_1 tt} {built: nand3_1 ss} {built: a221oi_2 ss}} 1 {status 0}}

test cli-sample-5 {a sample without groups of three and nine states fails in one line} -body {
    SampleRun [SampleTree no-groups {nand3_1 tt nand3_1 ss}]
} -result {0 {} {} {} 1 {error 1 abceff sample: the committed library leaves the sample (nand3_1 at tt, nand3_1 at ss) without a group of 3 or 9 side states; the sample must hold groups of 1, 3, 9}}

# ==============================================================================
# pi, reduce and check
# ==============================================================================

set ladder [file join $root tests cases spef ladder.spef]
set garbled [file join $scratch garbled.spef]
Spit $garbled [string map {"*R_UNIT 1 OHM" "*R_UNIT 1 MOHM"} [Slurp $ladder]]

test cli-pi-1 {pi without a file is refused} -body {
    Refused {} pi -corner tt
} -result {1 1 1 1 1 {abceff pi: no SPEF file named}}

test cli-pi-2 {a missing SPEF file is refused with its name} -body {
    Refused {} pi /nonexistent/none.spef
} -result {1 1 1 1 1 {abceff pi: /nonexistent/none.spef: cannot read the file (missing or not readable)}}

test cli-pi-3 {an unknown library, edge or corner is refused with what is accepted} -body {
    list [lindex [Refused {} pi $ladder -lib other] end] \
        [lindex [Refused {} pi $ladder -edge up] end] \
        [lindex [Refused {} pi $ladder -corner ff] end] \
        [lindex [Refused {} pi $ladder -corner {tt ss}] end]
} -result [list "abceff pi: -lib must be own or kit, not 'other'" \
    "abceff pi: -edge must be rise or fall, not 'up'" \
    "abceff pi: unknown corner ff (accepted: $cornerList)" \
    "abceff pi: -corner takes one corner (accepted: $cornerList)"]

test cli-pi-4 {a garbled SPEF is refused with its file and line} -body {
    Refused {} pi $garbled
} -result [list 1 1 1 1 1 "abceff pi: $garbled:15: unit MOHM of *R_UNIT is not known (accepted: OHM, KOHM)"]

test cli-pi-5 {pi prints a header and one line a net} -body {
    lassign [Abceff {} pi $ladder [file join $root tests cases spef star.spef] -corner tt] status out err
    set lines [split [string trimright $out \n] \n]
    list $status $err [llength $lines] [lrange [lindex $lines 1] 0 4] [lrange [lindex $lines 2] 0 3]
} -result {0 {} 3 {ladder nand3_1 u0:Y 1 22.0563} {star xnor2_1 u0:Y 3}}

test cli-reduce-1 {an -out that names a folder is refused before anything is written} -body {
    Refused {} reduce $ladder -out [file join $copy bin]
} -result [list 1 1 1 1 1 "abceff reduce: -out [file join $copy bin] is a folder, not a file"]

test cli-reduce-2 {one file at a time} -body {
    Refused {} reduce $ladder $ladder
} -result {1 1 1 1 1 {abceff reduce: one SPEF file at a time, not 2}}

# The file holds nine digits, so the values are compared at nine digits.
test cli-reduce-3 {reduce writes the R_NET of ab::pi with the rise pin capacitance} -body {
    set out [file join $scratch reduced ladder.spef]
    lassign [Abceff {} reduce $ladder -out $out] status text err
    set written [lindex [dict get [ab::spef read $out] reduced] 0]
    set kit [ab::kit open -corner tt]
    set net [lindex [dict get [ab::spef read $ladder] nets] 0]
    set reduction [ab::pi reduce $net [ab::pi loads $kit $net rise]]
    set nine {apply {values {lmap value $values {format %.9g $value}}}}
    list $status $err $text \
        [expr {[{*}$nine [lmap key {cnear rpi cfar} {dict get $reduction $key}]]
            eq [{*}$nine [lmap key {cnear rpi cfar} {dict get $written $key}]]}] \
        [expr {[{*}$nine [dict values [dict get $reduction elmore]]] eq [{*}$nine [dict values [dict get $written loads]]]}]
} -result [list 0 {} "wrote [file join $scratch reduced ladder.spef] (1 nets)\n" 1 1]

test cli-reduce-4 {a net driven by a port is left out and named} -body {
    set ported [file join $scratch ported.spef]
    Spit $ported [string map {"*I u0:Y O *D sky130_fd_sc_hd__nand3_1" "*P u0:Y I"} [Slurp $ladder]]
    list [Refused {} reduce $ported] [file exists [file join $copy build]]
} -result [list [list 1 1 1 1 1 "abceff reduce: [file join $scratch ported.spef] holds no D_NET driven by a cell to reduce"] 0]

test cli-reduce-5 {a driver without a cell type is refused in one line, nothing written} -body {
    set bare [file join $scratch bare.spef]
    Spit $bare [string map {"*I u0:Y O *D sky130_fd_sc_hd__nand3_1" "*I u0:Y O"} [Slurp $ladder]]
    set out [file join $scratch bare.rnet.spef]
    list [Refused {} reduce $bare -out $out] [file exists $out]
} -result [list {1 1 1 1 1 {abceff reduce: net ladder: driver u0:Y has no cell, so its R_NET can name no *CELL}} 0]

test cli-pi-6 {a SPEF without a D_NET is refused} -body {
    set empty [file join $scratch empty.spef]
    set text [Slurp $ladder]
    Spit $empty [string range $text 0 [expr {[string first "*D_NET" $text] - 1}]]
    Refused {} pi $empty
} -result [list 1 1 1 1 1 "abceff pi: no D_NET in [file join $scratch empty.spef]"]

test cli-check-1 {an unknown check, corner or -markdown value is refused} -body {
    list [lindex [Refused {} check frob] end] [lindex [Refused {} check] end] \
        [lindex [Refused {} check spef -corner ff] end] \
        [lindex [Refused {} check spef -markdown maybe] end]
} -result [list "abceff check: unknown check frob (accepted: spef, states, mac, nets, playback)" \
    "abceff check: no check named (accepted: spef, states, mac, nets, playback)" \
    "abceff check spef: unknown corner ff (accepted: $cornerList)" \
    "abceff check spef: -markdown must be 0 or 1, not 'maybe'"]

test cli-check-2 {the check without OpenSTA on PATH is refused in one line} -body {
    Refused {PATH /usr/bin:/bin} check spef
} -result {1 1 1 1 1 {abceff check spef: OpenSTA (sta) is not on PATH}}

# ==============================================================================
# check mac
# ==============================================================================
# The map, the mapping check and the proof are stood in for. The real maps
# and checks are in mac.test.

set macStandIns {
    proc ab::mac::map {kind corner folder args} {
        file mkdir $folder
        set path [file join $folder [ab::mac netlist $kind $corner]]
        ab::spit $path "// Written by [lindex $args end]\n/* Generated by Yosys */\n\nmodule mac_q88;\n  wire a;\nendmodule\n"
        return [dict create netlist $path seconds 1.5 script {} log {}]
    }
    proc ab::maccheck::check {netlist corner args} {
        if {![file isfile $netlist]} {
            error "mac check at $corner: netlist $netlist is missing"
        }
        return [dict create cells {sky130_fd_sc_hd__nand3_1 3 sky130_fd_sc_hd__dfxtp_1 2} \
            kinds {sky130_fd_sc_hd__nand3_1 own sky130_fd_sc_hd__dfxtp_1 {kit flip-flop}} \
            path {from a to b arrival 1.2345} endpoints 4 seconds 0.5]
    }
    proc MacCounts {netlist shown} {
        return [dict create fanout.csv "fanout,nets\n1,2\n" receivers.csv "cell,pin,count,share\n"]
    }
}

set macProof {
    namespace eval ab::proof {
        namespace ensemble create -map {
            equal ::ab::proof::equal testbench ::ab::proof::testbench models ::ab::proof::models
        }
    }
    proc ab::proof::testbench {sources folder args} {
        return [dict create checks [expr {[llength $sources] == 1 ? 7 : 9}] seconds 0.25]
    }
    proc ab::proof::models {kit} {
        return {{primitives.v cells.v} {FUNCTIONAL}}
    }
    proc ab::proof::equal {rtl netlist libraries folder} {
        set kit [string match "*__[dict get {tt tt_025C_1v80 ss ss_100C_1v60} [file tail [file dirname $folder]]].lib" [lindex $libraries 0]]
        return [dict create method stand-in result "equal, kit first $kit" seconds 2.5]
    }
}

# a proof and a gate-level testbench that find every netlist wrong
set macWrong {
    proc ab::proof::testbench {sources folder args} {
        if {[llength $sources] == 1} {
            return [dict create checks 7 seconds 0.25]
        }
        error "testbench: FAIL cycle 4: expected 1, got 0"
    }
    proc ab::proof::equal {rtl netlist libraries folder} {
        error "netlist differs from the RTL: stand-in"
    }
}

# the committed own netlist of CORNER in the copy, with TEXT below its header
proc Committed {corner text} {
    set folder [file join $::copy tests cases mac]
    file mkdir $folder
    Spit [file join $folder mac_q88_own_$corner.v] "// Written by abceff nets mac\n/* Generated by Yosys 0.69 */\n$text"
}

# the committed kit map in the copy, with its counts as the stand-in gives them
proc CommittedKit {{fanout "fanout,nets\n1,2\n"}} {
    set folder [file join $::copy tests cases mac]
    file mkdir $folder
    Spit [file join $folder mac_q88_kit_tt.v] "// Written by abceff nets mac\n/* Generated by Yosys 0.69 */\n\nmodule mac_q88;\n  wire a;\nendmodule\n"
    Spit [file join $folder fanout.csv] $fanout
    Spit [file join $folder receivers.csv] "cell,pin,count,share\n"
}

test cli-mac-1 {a bad corner or option is refused before anything is written} -body {
    list [Refused {} check mac -corner ff] \
        [lindex [Refused {} check mac -corner {}] end] \
        [lindex [Refused {} check mac -out [file join $scratch mac]] end] \
        [lindex [Refused {PATH /usr/bin:/bin} check mac] end]
} -result [list [list 1 1 1 1 1 "abceff check mac: unknown corner ff (accepted: $cornerList)"] \
    "abceff check mac: -corner names no corner (accepted: $cornerList)" \
    "abceff check mac: unknown option -out (accepted: -corner)" \
    "abceff check mac: Yosys (yosys) is not on PATH"]

test cli-mac-2 {a netlist as committed passes with one line a corner} -setup {
    CommittedKit
    Committed tt "\nmodule mac_q88;\n  wire a;\nendmodule\n"
    Committed ss "\nmodule mac_q88;\n  wire a;\nendmodule\n"
} -body {
    Driver "$macStandIns\n$macProof\nputs \"status \[check_mac {}\]\""
} -cleanup {
    file delete -force [file join $copy tests] [file join $copy build]
} -result [list 0 [join [list \
    "rtl testbench 7 checks passed, 0.2 s" \
    "tt  cells 5 (own 3, kit flip-flops 2)  link no warning, 4 endpoints timed, longest path 1.2345 ns  testbench 9 checks passed  proof equal, kit first 1 (stand-in, 2.5 s)  map 1.5 s, as committed" \
    "ss  cells 5 (own 3, kit flip-flops 2)  link no warning, 4 endpoints timed, longest path 1.2345 ns  testbench 9 checks passed  proof equal, kit first 1 (stand-in, 2.5 s)  map 1.5 s, as committed" \
    "kit map 1.5 s, as committed; fanout.csv and receivers.csv as counted" \
    "status 0" ""] \n] {}]

test cli-mac-3 {a stale or missing netlist, a failed gate-level testbench and a failed proof each fail with a line} -setup {
    Committed tt "\nmodule mac_q88;\n  wire b;\nendmodule\n"
} -body {
    lassign [Driver "$macStandIns\n$macProof\n$macWrong\nputs \"status \[check_mac {}\]\""] status out err
    list $status $err [lrange [split [string trimright $out \n] \n] 3 end]
} -cleanup {
    file delete -force [file join $copy tests] [file join $copy build]
} -result [list 0 {} [list \
    "kit map failed" \
    "FAIL: committed netlist tests/cases/mac/mac_q88_own_tt.v differs from the remade map at line 5: 'wire b;' against 'wire a;' at tt" \
    "FAIL: gate-level testbench at tt: testbench: FAIL cycle 4: expected 1, got 0" \
    "FAIL: proof at tt: netlist differs from the RTL: stand-in" \
    "FAIL: no committed netlist tests/cases/mac/mac_q88_own_ss.v at ss" \
    "FAIL: mac check at ss: netlist [file join $copy tests cases mac mac_q88_own_ss.v] is missing" \
    "FAIL: gate-level testbench at ss: testbench: FAIL cycle 4: expected 1, got 0" \
    "FAIL: proof at ss: netlist differs from the RTL: stand-in" \
    "FAIL: no committed netlist tests/cases/mac/mac_q88_kit_tt.v at tt" \
    "status 1"]]

test cli-mac-4 {a netlist that ends early is stale at its last line} -setup {
    CommittedKit
    Committed tt "\nmodule mac_q88;\n  wire a;\n"
} -body {
    lassign [Driver "$macStandIns\n$macProof\nputs \"status \[check_mac {-corner tt}\]\""] status out err
    lrange [split [string trimright $out \n] \n] 2 end
} -cleanup {
    file delete -force [file join $copy tests] [file join $copy build]
} -result [list \
    "kit map 1.5 s, as committed; fanout.csv and receivers.csv as counted" \
    "FAIL: committed netlist tests/cases/mac/mac_q88_own_tt.v differs from the remade map at line 6: the end of the file against 'endmodule' at tt" \
    "status 1"]

test cli-mac-5 {a fanout file that differs from the counts of the kit map fails} -setup {
    CommittedKit "fanout,nets\n1,3\n"
    Committed tt "\nmodule mac_q88;\n  wire a;\nendmodule\n"
} -body {
    lassign [Driver "$macStandIns\n$macProof\nputs \"status \[check_mac {-corner tt}\]\""] status out err
    lrange [split [string trimright $out \n] \n] 2 end
} -cleanup {
    file delete -force [file join $copy tests] [file join $copy build]
} -result [list "kit map failed" \
    "FAIL: tests/cases/mac/fanout.csv differs from the counts of tests/cases/mac/mac_q88_kit_tt.v; write it again with abceff nets mac" \
    "status 1"]

# ==============================================================================
# nets mac
# ==============================================================================

test cli-nets-1 {a tree without the MAC counts, an unknown part, a bad option or an -out that is a file is refused} -setup {
    Spit [file join $scratch netsplain] "file\n"
} -body {
    list [Refused {} nets] \
        [lindex [Refused {} nets frob] end] \
        [lindex [Refused {} nets mac -corner tt] end] \
        [lindex [Refused {} nets mac -out [file join $scratch netsplain]] end] \
        [lindex [Refused {PATH /usr/bin:/bin} nets mac -out [file join $scratch netsout]] end] \
        [file exists [file join $scratch netsout]]
} -result [list [list 1 1 1 1 1 "abceff nets: cannot read [file join $copy tests cases mac fanout.csv]"] \
    "abceff nets: unknown part frob (accepted: mac, or the options -seed, -cells, -out and -jobs of the case nets)" \
    "abceff nets mac: unknown option -corner (accepted: -out)" \
    "abceff nets mac: -out [file join $scratch netsplain] is a file, not a folder" \
    "abceff nets mac: Yosys (yosys) is not on PATH" 0]

# ==============================================================================
# check states
# ==============================================================================
# The judged file and the runs are stood in for where the test is about the
# command. The real runs are in statecheck.test.

set stateCell [ab::kit full $::ab::statecheck::cell]

test cli-states-1 {a bad corner, -lib, -out or -jobs is refused before anything is written} -setup {
    Spit [file join $scratch plain] "file\n"
} -body {
    list [Refused {} check states -corner ff] \
        [lindex [Refused {} check states -corner {tt ss}] end] \
        [lindex [Refused {} check states -lib [file join $scratch nofolder]] end] \
        [lindex [Refused {} check states -lib [file join $scratch plain]] end] \
        [lindex [Refused {} check states -out [file join $scratch plain]] end] \
        [lindex [Refused {} check states -jobs 0] end] \
        [lindex [Refused {} check states -jobs two] end] \
        [lindex [Refused {} check states -cells a221oi_2] end]
} -result [list [list 1 1 1 1 1 "abceff check states: unknown corner ff (accepted: $cornerList)"] \
    "abceff check states: -corner takes one corner (accepted: $cornerList)" \
    "abceff check states: -lib [file join $scratch nofolder] is not a folder" \
    "abceff check states: -lib [file join $scratch plain] is not a folder" \
    "abceff check states: -out [file join $scratch plain] is a file, not a folder" \
    "abceff check states: -jobs must be a whole number of at least 1, not '0'" \
    "abceff check states: -jobs must be a whole number of at least 1, not 'two'" \
    "abceff check states: unknown option -cells (accepted: -corner, -lib, -out, -jobs)"]

test cli-states-2 {a missing Liberty file fails in one line and writes nothing} -setup {
    file mkdir [file join $scratch nolib]
} -body {
    set before [Listing]
    lassign [Abceff {} check states -lib [file join $scratch nolib] -out [file join $scratch nolibout]] status out err
    list $status $out $err [expr {[Listing] eq $before}] [file exists [file join $scratch nolibout]]
} -result [list 1 "FAIL: no Liberty file [file join $scratch nolib ss $stateCell.lib]\n" {} 1 0]

test cli-states-3 {a group the file lacks fails in one line} -setup {
    file mkdir [file join $scratch lacking ss]
    Spit [file join $scratch lacking ss $stateCell.lib] \
        [string map {{related_pin  : "C1";} {related_pin  : "D1";}} \
            [Slurp [file join $root liberty ss $stateCell.lib]]]
} -body {
    Abceff {} check states -lib [file join $scratch lacking] -out [file join $scratch lackingout]
} -result [list 1 "FAIL: [file join $scratch lacking ss $stateCell.lib] has no timing group of Y from C1 (negative_unate)\n" {}]

test cli-states-4 {a run that fails fails in one line and removes the old CSV} -setup {
    set out [file join $scratch failedrun]
    file mkdir $out
    Spit [file join $out ss.csv] "old\n"
} -body {
    lassign [Driver "
        proc ab::bench::run {batches args} {
            error \"ab::bench run: batch b1, point p failed again at stop time 1e-09 s: t50 missing\\n    t50 failed\\n    (log /run/w1/b1.log)\"
        }
        puts \"status \[command_check {states -out [list $out]}\]\"
    "] status text err
    list $status $err [split [string trimright $text \n] \n] [file exists [file join $out ss.csv]]
} -result [list 0 {} [list \
    "FAIL: ab::bench run: batch b1, point p failed again at stop time 1e-09 s: t50 missing (log /run/w1/b1.log)" \
    "status 1"] 0]

# Rows of two groups, made by the judge from chosen figures. The second row
# of C1 falling takes its transition from a state that is not the largest.
set rowsScript {
    proc ab::statecheck::run {kit cell path pins args} {
        set rows {}
        foreach {pin edge transition} {A2 rise 0.1 A2 fall 0.1 C1 rise 0.1 C1 fall 0.1 C1 fall TRANSITION} {
            set verdict [ab::statecheck judge [dict create delay 0.1 transition $transition] \
                {S=0 {delay 0.1 transition 0.1} S=1 {delay 0.099 transition 0.09}} 1e-9]
            lappend rows [dict merge [dict create output Y related_pin $pin timing_sense negative_unate \
                arc Y/$pin/negative_unate edge $edge tile {0 0} slew 0.05 load 0.002] $verdict]
        }
        return $rows
    }
    puts "status [command_check {states -out OUT}]"
}

proc StatesRun {name transition} {
    set out [file join $::scratch $name]
    lassign [Driver [string map [list TRANSITION $transition OUT [list $out]] $::rowsScript]] status text err
    set lines [split [string trimright $text \n] \n]
    set csv [split [string trimright [Slurp [file join $out ss.csv]] \n] \n]
    list $status $err $lines [lindex $csv 0] [llength $csv]
}

test cli-states-5 {a passing check prints each group and edge, the runs and exits 0} -body {
    StatesRun passing 0.1
} -result [list 0 {} [list \
    "Y/A2/negative_unate rise     1 centres  2 states  worst 0.00 of the bound (delay at slew 0.05, load 0.002)" \
    "Y/A2/negative_unate fall     1 centres  2 states  worst 0.00 of the bound (delay at slew 0.05, load 0.002)" \
    "Y/C1/negative_unate rise     1 centres  2 states  worst 0.00 of the bound (delay at slew 0.05, load 0.002)" \
    "Y/C1/negative_unate fall     2 centres  2 states  worst 0.00 of the bound (delay at slew 0.05, load 0.002)" \
    "10 runs at 5 centres, 0 by ngspice and 0 from cache, written to [file join $scratch passing ss.csv]" \
    "status 0"] \
    "# Written by abceff check states -corner ss from [file join $copy liberty ss $stateCell.lib]" 7]

test cli-states-6 {a transition miss is a FAIL line and exit 1} -body {
    StatesRun missing 0.09
} -result [list 0 {} [list \
    "Y/A2/negative_unate rise     1 centres  2 states  worst 0.00 of the bound (delay at slew 0.05, load 0.002)" \
    "Y/A2/negative_unate fall     1 centres  2 states  worst 0.00 of the bound (delay at slew 0.05, load 0.002)" \
    "Y/C1/negative_unate rise     1 centres  2 states  worst 0.00 of the bound (delay at slew 0.05, load 0.002)" \
    "Y/C1/negative_unate fall     2 centres  2 states  worst 2.00 of the bound (transition at slew 0.05, load 0.002)" \
    "FAIL: Y/C1/negative_unate fall at slew 0.05, load 0.002: transition 90.00 ps is -10.00% (-10.00 ps) off the largest, 100.00 ps of state S=0" \
    "10 runs at 5 centres, 0 by ngspice and 0 from cache, written to [file join $scratch missing ss.csv]" \
    "status 1"] \
    "# Written by abceff check states -corner ss from [file join $copy liberty ss $stateCell.lib]" 7]

# The check runs in a tree of its own, whose committed library holds the
# sample cell at tt only, and then at no corner.
test cli-states-7 {the default corner is the CI sample's, tt standing in, and none fails} -setup {
    set tree [file join $scratch statestree]
    file delete -force $tree
    file mkdir [file join $tree liberty tt]
    foreach folder {bin lib decks} {
        file copy [file join $root $folder] [file join $tree $folder]
    }
    Spit [file join $tree liberty tt $stateCell.lib] "stand-in\n"
} -body {
    set script "source [list [file join $tree bin abceff]]
        proc ab::statecheck::run {kit cell path pins args} {
            puts \"judged \[dict get \$kit corner\] \[file tail \$path\]\"
            return {}
        }
        catch {command_check {states -out [list [file join $scratch statesout]]}}
        file delete [list [file join $tree liberty tt $stateCell.lib]]
        puts \"status \[command_check {states}\]\""
    lassign [Run {PDK -} [list tclsh8.6 << $script]] status text err
    list $status $err [lrange [split [string trimright $text \n] \n] 0 0] \
        [lrange [split [string trimright $text \n] \n] end-1 end]
} -result [list 0 {} [list "judged tt $stateCell.lib"] [list \
    "FAIL: the committed library holds a221oi_2 at no corner of the CI sample" "status 1"]]

# ==============================================================================
# nets and playback
# ==============================================================================
# These need the MAC counts and the case nets, so tests/cases is copied into
# the tree for them and taken out again.

proc WithCases {script} {
    file mkdir [file join $::copy tests]
    file copy [file join $::root tests cases] [file join $::copy tests cases]
    try {
        return [uplevel 1 $script]
    } finally {
        file delete -force [file join $::copy tests]
    }
}

test cli-nets-2 {a seed that is not a whole number or an unknown cell is refused before any run} -body {
    WithCases {
        list [lindex [Refused {} nets -seed 1.5] end] [lindex [Refused {} nets -cells nand9_1] end]
    }
} -result [list "abceff nets: -seed must be a whole number, not '1.5'" \
    "abceff nets: unknown cell nand9_1 (accepted: $cellList)"]

test cli-playback-1 {an unknown net, a bad sample flag or corner is refused} -body {
    WithCases {
        list [Refused {} playback -nets nosuchnet] \
            [lindex [Refused {} playback -sample 2] end] \
            [lindex [Refused {} playback -corner ff] end]
    }
} -result [list [list 1 1 1 1 1 "abceff playback: -nets nosuchnet is neither a case net of [file join $copy tests cases nets] nor a SPEF file"] \
    "abceff playback: -sample must be 0 or 1, not '2'" \
    "abceff playback: unknown corner ff (accepted: $cornerList)"]

test cli-playback-2 {a corrupted SPEF fails the playback with its file and line} -setup {
    set bad [file join $scratch corrupt.spef]
    set text [Slurp [file join $root tests cases nets nand3_1_Y_012.spef]]
    Spit $bad [regsub {\n\*RES\n1 } $text "\n*RES\nx "]
} -body {
    WithCases {
        Refused {} playback -nets $bad
    }
} -match glob -result [list 1 1 1 1 1 "*corrupt.spef:*"]

test cli-playback-3 {the kit name nokit fails the playback} -body {
    WithCases {
        lindex [Refused {PDK nokit} playback -sample 1] end
    }
} -result {abceff playback: kit nokit is not supported (accepted: sky130A)}

test cli-verdict-1 {a bad table source, slew, cell, corner or sample flag is refused in one line} -body {
    WithCases {
        list [Refused {} verdict -lib spice] \
            [lindex [Refused {} verdict -slews {0.1 -0.2}] end] \
            [lindex [Refused {} verdict -slews "\{0.1"] end] \
            [lindex [Refused {} verdict -cells nand9_1] end] \
            [lindex [Refused {} verdict -corner ff] end] \
            [lindex [Refused {} verdict -sample 2] end] \
            [lindex [Refused {} verdict -markdown yes] end]
    }
} -result [list [list 1 1 1 1 1 "abceff verdict: -lib 'spice' is not a table source (accepted: own, kit, both)"] \
    "abceff verdict: -slews holds '-0.2', which is not a positive input slew in ns" \
    "abceff verdict: -slews '\{0.1' is not a list of input slews in ns" \
    "abceff verdict: unknown cell nand9_1 (accepted: $cellList)" \
    "abceff verdict: unknown corner ff (accepted: $cornerList)" \
    "abceff verdict: -sample must be 0 or 1, not '2'" \
    "abceff verdict: -markdown must be 0 or 1, not 'yes'"]

test cli-verdict-2 {an unknown net or a missing SPEF file is refused and writes nothing} -body {
    WithCases {
        list [Refused {} verdict -nets nosuchnet] \
            [lindex [Refused {} verdict -nets [file join $scratch missing.spef]] end]
    }
} -result [list [list 1 1 1 1 1 "abceff verdict: -nets nosuchnet is neither a case net of [file join $copy tests cases nets] nor a SPEF file"] \
    "abceff verdict: -nets [file join $scratch missing.spef] is neither a case net of [file join $copy tests cases nets] nor a SPEF file"]

test cli-verdict-3 {the kit name nokit fails the verdict} -body {
    WithCases {
        lindex [Refused {PDK nokit} verdict -sample 1] end
    }
} -result {abceff verdict: kit nokit is not supported (accepted: sky130A)}

test cli-verdict-4 {a left-out driver gets kit-table predictions only and is named with its pending row} -body {
    WithCases {
        lassign [Driver {
            set kit [ab::kit open -corner ss]
            set net [lindex [dict get [ab::spef read [file join $root tests cases nets clkbuf_8_X_003.spef]] nets] 0]
            set pins [ab::pins read [file join $root tests cases nets pins.csv]]
            lassign [playDriver $kit sky130_fd_sc_hd__clkbuf_8] drive states
            set points [ab::verdict points $kit $net [dict get $drive library] $states $pins rise]
            lassign [verdictPredictions $kit [ab::kit header $kit] $points {own kit}] predictions lumped
            set pending [ab::report pending [file join $root signoff pending]]
            puts [dict get $drive tables]
            puts [lsort -unique [lmap entry $predictions {lindex $entry 1}]]
            puts [expr {[llength $predictions] == [llength $points] && [llength $lumped] == [llength $points]}]
            puts [dict keys [verdictLeftOut $kit $points $pending]]
            puts [lindex [dict values [verdictLeftOut $kit $points $pending]] 0 0]
        }] status out err
        list $status $err {*}[split [string trimright $out \n] \n]
    }
} -result {0 {} kit-only kit 1 sky130_fd_sc_hd__clkbuf_8 abceff:liberty:sky130_fd_sc_hd__clkbuf_8/ss/present}

cleanupTests
file delete -force $scratch
