# ------------------------------------------------------------------------------
# histogram.test    error bins, counts and sheets of the verdict
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]


# ==============================================================================
# Helpers
# ==============================================================================

proc Refused {script} {
    set code [catch {uplevel 1 $script} message options]
    return [list $code [lindex [dict get $options -errorcode] 0] [expr {[string first \n $message] < 0}] $message]
}

# a verdict row as read back, errors in percent
proc Read {cell class source total resistive {corner tt}} {
    return [dict create cell $cell corner $corner class $class source $source \
        total_pct $total total_ps [expr {10.0 * $total}] \
        resistive_pct $resistive resistive_ps [expr {10.0 * $resistive}] finding 0]
}

# the group of COUNTS with these fields, or empty
proc Group {counts corner source cell class error} {
    foreach group $counts {
        if {[lmap name {corner source cell class error} {dict get $group $name}]
                eq [list $corner $source $cell $class $error]} {
            return $group
        }
    }
    return ""
}

# fourteen counts, zero but at each BIN COUNT pair given
proc Bins {args} {
    set counts [lrepeat 14 0]
    foreach {bin count} $args {
        lset counts $bin $count
    }
    return $counts
}

proc Sum {counts} {
    return [tcl::mathop::+ {*}$counts]
}

# errors of two cells, in bins worked by hand
set rows [list \
    [Read nand2_1 moderate own -7.0 1.0] \
    [Read nand2_1 moderate own 3.0 -4.0] \
    [Read nand2_1 moderate own 60.0 -0.5] \
    [Read nand2_1 shielded own 120.0 -150.0] \
    [Read inv_1 moderate own 0.0 -2.0]]

# ==============================================================================
# Bins
# ==============================================================================

test histogram-edges-1 {thirteen edges in percent give fourteen bins} -body {
    list [ab::histogram edges] [ab::histogram bin -1e9] [ab::histogram bin 1e9]
} -result {{-100 -50 -20 -10 -5 -2 0 2 5 10 20 50 100} 0 13}

test histogram-bin-1 {a value just below, on and just above an edge falls in one bin only} -body {
    lmap value {-5.0000001 -5 -4.9999999 -0.0000001 0 0.0000001 99.999 100 100.0000001 -100.0000001 -100} {
        ab::histogram bin $value
    }
} -result {4 5 5 6 7 7 12 13 13 0 1}

test histogram-bin-2 {every edge opens its own bin and closes the one below} -body {
    set wrong {}
    set index 0
    foreach edge [ab::histogram edges] {
        incr index
        set below [expr {$edge - 1e-6}]
        if {[ab::histogram bin $edge] != $index || [ab::histogram bin $below] != $index - 1} {
            lappend wrong $edge
        }
    }
    set wrong
} -result {}

test histogram-bin-3 {a value is read as decimal and far values go to the end bins} -body {
    lmap value {08 -1e300 1e300 -0.0 +3} {ab::histogram bin $value}
} -result {9 0 13 7 8}

test histogram-bin-4 {a garbled value fails in one line} -body {
    list [Refused {ab::histogram bin 4g.0}] [Refused {ab::histogram bin nan}] [Refused {ab::histogram bin ""}]
} -result {{1 ABCEFF 1 {histogram: '4g.0' is not a number}} {1 ABCEFF 1 {histogram: 'nan' is not a number}}\
    {1 ABCEFF 1 {histogram: '' is not a number}}}

# ==============================================================================
# Counts
# ==============================================================================

test histogram-count-1 {the counts of each cell and class are its rows, binned by hand} -body {
    set counts [ab::histogram count $rows]
    lmap key {
        {nand2_1 moderate total} {nand2_1 moderate resistive} {nand2_1 shielded total}
        {nand2_1 shielded resistive} {inv_1 moderate total} {inv_1 moderate resistive}
    } {
        lassign $key cell class error
        set group [Group $counts tt own $cell $class $error]
        list [dict get $group counts] [dict get $group points] [Sum [dict get $group counts]]
    }
} -result [list [list [Bins 4 1 8 1 12 1] 3 3] [list [Bins 5 1 6 1 7 1] 3 3] [list [Bins 13 1] 1 1] \
    [list [Bins 0 1] 1 1] [list [Bins 7 1] 1 1] [list [Bins 6 1] 1 1]]

test histogram-count-2 {the counts do not depend on the order of the rows} -body {
    set forward [ab::histogram count $rows]
    set backward [ab::histogram count [lreverse $rows]]
    list [llength $forward] [expr {[lsort $forward] eq [lsort $backward]}] \
        [lmap group $forward {dict get $group cell}] [lmap group $backward {dict get $group cell}]
} -result [list 16 1 [concat [lrepeat 8 nand2_1] [lrepeat 8 inv_1]] [concat [lrepeat 8 inv_1] [lrepeat 8 nand2_1]]]

test histogram-count-3 {every class of a present cell is given, an empty one with zero counts} -body {
    set counts [ab::histogram count $rows]
    set empty [Group $counts tt own inv_1 near-lumped resistive]
    list [lmap group $counts {if {[dict get $group cell] ne "inv_1"} continue; list [dict get $group class] [dict get $group error]}] \
        [dict get $empty counts] [dict get $empty points]
} -result [list [list {near-lumped total} {near-lumped resistive} {moderate total} {moderate resistive} \
    {shielded total} {shielded resistive} {strongly-shielded total} {strongly-shielded resistive}] [Bins] 0]

test histogram-count-4 {two sources and two corners stay apart} -body {
    set counts [ab::histogram count [list [Read nand2_1 moderate own 1.0 1.0 tt] [Read nand2_1 moderate kit 30.0 1.0 tt] \
        [Read nand2_1 moderate kit 30.0 1.0 tt] [Read nand2_1 moderate own -30.0 1.0 ss]]]
    list [llength $counts] \
        [lsort -unique [lmap group $counts {lmap name {corner source} {dict get $group $name}}]] \
        [dict get [Group $counts tt own nand2_1 moderate total] counts] \
        [dict get [Group $counts tt kit nand2_1 moderate total] counts] \
        [dict get [Group $counts ss own nand2_1 moderate total] counts] \
        [Group $counts ss kit nand2_1 moderate total]
} -result [list 24 {{ss own} {tt kit} {tt own}} [Bins 7 1] [Bins 11 2] [Bins 2 1] {}]

test histogram-count-5 {a row with an unknown class fails in one line} -body {
    Refused {ab::histogram count [list [Read nand2_1 moderate own 1.0 1.0] [Read nand2_1 lumpy own 1.0 1.0]]}
} -result {1 ABCEFF 1 {verdict row 2: unknown class 'lumpy' (accepted: near-lumped, moderate, shielded, strongly-shielded)}}

test histogram-count-6 {a row without resistive_pct fails in one line} -body {
    Refused {ab::histogram count [list [dict remove [Read nand2_1 moderate own 1.0 1.0] resistive_pct]]}
} -match glob -result {1 ABCEFF 1 {verdict row 1 has no resistive_pct (a row holds corner, source, cell, class, *)}}

test histogram-count-7 {a garbled error fails with its row} -body {
    Refused {ab::histogram count [list [dict replace [Read nand2_1 moderate own 1.0 1.0] total_pct 1.0x]]}
} -result {1 ABCEFF 1 {verdict row 1: total_pct '1.0x' is not a number}}

test histogram-count-8 {no rows give no groups} -body {
    ab::histogram count {}
} -result {}

# ==============================================================================
# CSV and Markdown
# ==============================================================================

test histogram-csv-1 {the comments, the header and a line worked by hand} -body {
    set lines [split [ab::histogram csv [ab::histogram count $rows] {"Written by histogram.test" "second line"}] \n]
    list [llength $lines] [lrange $lines 0 3] [lindex $lines end]
} -result [list 20 [list "# Written by histogram.test" "# second line" \
    "corner,source,cell,class,error,points,lt_-100,-100_-50,-50_-20,-20_-10,-10_-5,-5_-2,-2_0,0_2,2_5,5_10,10_20,20_50,50_100,ge_100" \
    "tt,own,nand2_1,near-lumped,total,0,0,0,0,0,0,0,0,0,0,0,0,0,0,0"] ""]

test histogram-csv-2 {a line of a class with points} -body {
    lsearch -inline [split [ab::histogram csv [ab::histogram count $rows] {}] \n] tt,own,nand2_1,moderate,total,*
} -result {tt,own,nand2_1,moderate,total,3,0,0,0,0,1,0,0,0,1,0,0,0,1,0}

test histogram-markdown-1 {a sentence, then the header and a row worked by hand} -body {
    set lines [split [ab::histogram markdown [ab::histogram count $rows]] \n]
    list [lindex $lines 0] [lindex $lines 2] [lindex $lines 6] [llength $lines] \
        [lsearch -all -inline $lines {At *}]
} -result [list \
    "At tt with the own tables, the total error of each cell and class falls in these bins (percent)." \
    "| cell | class | < -100 | -100 to -50 | -50 to -20 | -20 to -10 | -10 to -5 | -5 to -2 | -2 to 0 | 0 to 2 |\
 2 to 5 | 5 to 10 | 10 to 20 | 20 to 50 | 50 to 100 | >= 100 | points |" \
    "| nand2_1 | shielded | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 1 |" 25 \
    [list "At tt with the own tables, the total error of each cell and class falls in these bins (percent)." \
        "At tt with the own tables, the resistive error of each cell and class falls in these bins (percent)."]]

# ==============================================================================
# SVG sheet
# ==============================================================================

test histogram-svg-1 {gnuplot writes the sheet, stamped with the comment on its second line} -setup {
    set folder [Scratch histogram-svg-1]
} -body {
    set path [ab::histogram svg [ab::histogram count $rows] tt own $folder/tt_own.svg \
        "Written by histogram.test with gnuplot"]
    set lines [split [Slurp $path] \n]
    list [expr {$path eq [file normalize $folder/tt_own.svg]}] [string match {<\?xml*} [lindex $lines 0]] \
        [lindex $lines 1] [expr {[string first <svg [Slurp $path]] > 0}]
} -cleanup {
    file delete -force $folder
} -result {1 1 {<!-- Written by histogram.test with gnuplot -->} 1}

test histogram-svg-2 {a double hyphen of the comment is broken up, as XML requires} -setup {
    set folder [Scratch histogram-svg-2]
} -body {
    ab::histogram svg [ab::histogram count $rows] tt own $folder/sheet.svg "Written by abceff --jobs 2 -"
    lindex [split [Slurp $folder/sheet.svg] \n] 1
} -cleanup {
    file delete -force $folder
} -result {<!-- Written by abceff - -jobs 2 - -->}

test histogram-svg-3 {a corner and source without counts fails in one line} -setup {
    set folder [Scratch histogram-svg-3]
} -body {
    list [Refused {ab::histogram svg [ab::histogram count $rows] ss own $folder/sheet.svg "Written by histogram.test"}] \
        [file exists $folder/sheet.svg]
} -cleanup {
    file delete -force $folder
} -result {{1 ABCEFF 1 {histogram: no counts of corner ss with the own tables}} 0}

# auto_execok keeps what it found, so both tests drop its entry for gnuplot
test histogram-svg-4 {without gnuplot on PATH the sheet fails in one line} -setup {
    set folder [Scratch histogram-svg-4]
    file mkdir $folder/empty
    set path $env(PATH)
    unset -nocomplain ::auto_execs(gnuplot)
    set env(PATH) $folder/empty
} -body {
    list [Refused {ab::histogram svg [ab::histogram count $rows] tt own $folder/sheet.svg "Written by histogram.test"}] \
        [file exists $folder/sheet.svg]
} -cleanup {
    set env(PATH) $path
    unset -nocomplain ::auto_execs(gnuplot)
    file delete -force $folder
} -result {{1 ABCEFF 1 {gnuplot is not on PATH (tests/deps.sh installs gnuplot-nox)}} 0}

test histogram-svg-5 {gnuplot gone from PATH after it was looked up fails the same way} -setup {
    set folder [Scratch histogram-svg-5]
    file mkdir $folder/empty
    set path $env(PATH)
    auto_execok gnuplot
    set env(PATH) $folder/empty
} -body {
    list [Refused {ab::histogram svg [ab::histogram count $rows] tt own $folder/sheet.svg "Written by histogram.test"}] \
        [file exists $folder/sheet.svg]
} -cleanup {
    set env(PATH) $path
    unset -nocomplain ::auto_execs(gnuplot)
    file delete -force $folder
} -result {{1 ABCEFF 1 {gnuplot is not on PATH (tests/deps.sh installs gnuplot-nox)}} 0}

test histogram-svg-6 {a gnuplot that exits non-zero fails in one line with its log and leaves no sheet} -setup {
    set folder [Scratch histogram-svg-6]
    file mkdir $folder/bin
    Spit $folder/bin/gnuplot "#!/bin/sh\necho 'line 3: undefined variable: x' >&2\necho '    ^' >&2\nexit 1\n"
    file attributes $folder/bin/gnuplot -permissions 0755
    set path $env(PATH)
    unset -nocomplain ::auto_execs(gnuplot)
    set env(PATH) $folder/bin:$path
} -body {
    set refused [Refused {ab::histogram svg [ab::histogram count $rows] tt own $folder/sheet.svg "Written by histogram.test"}]
    list [lrange $refused 0 2] [file exists $folder/sheet.svg] [file exists $folder/sheet.gp] [lindex $refused 3]
} -cleanup {
    set env(PATH) $path
    unset -nocomplain ::auto_execs(gnuplot)
    file delete -force $folder
} -match glob -result {{1 NONE 1} 0 1 {gnuplot on */sheet.gp failed: line 3: undefined variable: x (log */sheet.gnuplot.log)}}

cleanupTests
