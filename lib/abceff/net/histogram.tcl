# ------------------------------------------------------------------------------
# histogram.tcl    error histograms of the verdict points
# ------------------------------------------------------------------------------

namespace eval ab::histogram {
    namespace ensemble create -map {
        edges    ::ab::histogram::edges
        bin      ::ab::histogram::bin
        count    ::ab::histogram::count
        csv      ::ab::histogram::csv
        markdown ::ab::histogram::markdown
        svg      ::ab::histogram::svg
    }

    # bin edges in percent; a bin holds its lower edge and not its upper
    variable edges {-100 -50 -20 -10 -5 -2 0 2 5 10 20 50 100}

    # the errors counted, each read from the verdict column NAME_pct
    variable errors {total resistive}

    # panel and title band in pixels
    variable sheet {
        width        300
        height       320
        title        60
    }

    # box colours, one per error
    variable colours {
        total        #3b6ea8
        resistive    #e08a2c
    }
}

proc ab::histogram::edges {} {
    variable edges
    return $edges
}

# ==============================================================================
# Bins
# ==============================================================================
# Bin 0 holds everything below the first edge and the last bin everything from
# the last edge up, so there is one bin more than edges.

proc ab::histogram::bin {value} {
    set number [ab::number $value]
    if {$number eq ""} {
        ab::refuse "histogram: '$value' is not a number"
    }
    return [Bin $number]
}

# VALUE must be a number as ab::number returns it, because expr would read
# a leading zero as octal.
proc ab::histogram::Bin {value} {
    variable edges
    set index 0
    foreach edge $edges {
        if {$value < $edge} {
            break
        }
        incr index
    }
    return $index
}

# the name of every bin, in STYLE csv (lt_-100, -100_-50) or text
# (< -100, -100 to -50)
proc ab::histogram::Labels {style} {
    variable edges
    set forms [dict create \
        csv  {lt_%s %s_%s ge_%s} \
        text {{< %s} {%s to %s} {>= %s}}]
    lassign [dict get $forms $style] below between above
    set labels [list [format $below [lindex $edges 0]]]
    foreach lower [lrange $edges 0 end-1] upper [lrange $edges 1 end] {
        lappend labels [format $between $lower $upper]
    }
    lappend labels [format $above [lindex $edges end]]
    return $labels
}

# ==============================================================================
# Counts
# ==============================================================================
# count ROWS
# ROWS are verdict rows (ab::judge read). Returns one dict for each corner,
# table source and cell in order of first appearance, each shielding class and
# each error: corner, source, cell, class, error, counts (one per bin) and
# points. A class without points is given with zero counts.

proc ab::histogram::count {rows} {
    variable errors
    set classes [ab::shield classes]
    set order [dict create corner {} source {} cell {}]
    set present [dict create]
    set points [dict create]
    set hits [dict create]

    # tally
    set number 0
    foreach row $rows {
        incr number
        lassign [Row $row $number $classes] corner source cell class bins
        foreach name {corner source cell} {
            dict set order $name [set $name] {}
        }
        dict set present [list $corner $source $cell] {}
        dict incr points [list $corner $source $cell $class]
        foreach error $errors bin $bins {
            dict incr hits [list $corner $source $cell $class $error $bin]
        }
    }

    # groups
    set groups {}
    foreach corner [dict keys [dict get $order corner]] {
        foreach source [dict keys [dict get $order source]] {
            foreach cell [dict keys [dict get $order cell]] {
                if {[dict exists $present [list $corner $source $cell]]} {
                    lappend groups {*}[Groups $corner $source $cell $classes $points $hits]
                }
            }
        }
    }
    return $groups
}

# the groups of one cell, every class and error, from the tallies of count
proc ab::histogram::Groups {corner source cell classes points hits} {
    variable errors
    set bins [llength [Labels csv]]
    set groups {}
    foreach class $classes {
        set key [list $corner $source $cell $class]
        set total [expr {[dict exists $points $key] ? [dict get $points $key] : 0}]
        foreach error $errors {
            set counts {}
            for {set bin 0} {$bin < $bins} {incr bin} {
                set at [list {*}$key $error $bin]
                lappend counts [expr {[dict exists $hits $at] ? [dict get $hits $at] : 0}]
            }
            lappend groups [dict create corner $corner source $source cell $cell class $class \
                error $error counts $counts points $total]
        }
    }
    return $groups
}

# the corner, source, cell, class and bin of each error of one verdict row,
# NUMBER counted from 1
proc ab::histogram::Row {row number classes} {
    variable errors
    set fields [list corner source cell class {*}[lmap error $errors {string cat $error _pct}]]
    if {[catch {dict size $row}]} {
        ab::refuse "verdict row $number is not a dict of columns"
    }
    foreach field $fields {
        if {![dict exists $row $field]} {
            ab::refuse "verdict row $number has no $field (a row holds [join $fields ", "])"
        }
    }
    set class [dict get $row class]
    if {$class ni $classes} {
        ab::refuse "verdict row $number: unknown class '$class' (accepted: [join $classes ", "])"
    }
    set bins {}
    foreach error $errors {
        set text [dict get $row ${error}_pct]
        set value [ab::number $text]
        if {$value eq ""} {
            ab::refuse "verdict row $number: ${error}_pct '$text' is not a number"
        }
        lappend bins [Bin $value]
    }
    return [list [dict get $row corner] [dict get $row source] [dict get $row cell] $class $bins]
}

# ==============================================================================
# CSV and Markdown
# ==============================================================================

# csv COUNTS COMMENTS: COMMENTS is a list of lines, each written as "# LINE"
proc ab::histogram::csv {counts comments} {
    set lines [lmap line $comments {string cat "# " $line}]
    lappend lines [join [list corner source cell class error points {*}[Labels csv]] ,]
    foreach group $counts {
        set fields [lmap name {corner source cell class error points} {dict get $group $name}]
        lappend lines [join [list {*}$fields {*}[dict get $group counts]] ,]
    }
    return "[join $lines \n]\n"
}

# markdown COUNTS: one table for each corner, table source and error in
# order of first appearance, rows by cell and class as in COUNTS
proc ab::histogram::markdown {counts} {
    set tables [dict create]
    foreach group $counts {
        dict lappend tables [lmap name {corner source error} {dict get $group $name}] $group
    }
    set bins [Labels text]
    set text {}
    dict for {key groups} $tables {
        lassign $key corner source error
        lappend text "At $corner with the $source tables, the $error error of each cell and class\
            falls in these bins (percent)." ""
        lappend text "| cell | class | [join $bins " | "] | points |"
        lappend text "|---|---|[string repeat ---:| [expr {[llength $bins] + 1}]]"
        foreach group $groups {
            lappend text "| [dict get $group cell] | [dict get $group class] |\
                [join [dict get $group counts] " | "] | [dict get $group points] |"
        }
        lappend text ""
    }
    return [join [lrange $text 0 end-1] \n]
}

# ==============================================================================
# SVG sheet
# ==============================================================================
# svg COUNTS CORNER SOURCE PATH COMMENT
# One panel for each cell (row) and class (column) of CORNER and SOURCE, drawn
# by gnuplot into PATH with COMMENT as an XML comment on its second line. The
# gnuplot script and its log are kept beside PATH as ROOT.gp and
# ROOT.gnuplot.log. Returns PATH.

proc ab::histogram::svg {counts corner source path comment} {
    set panels [Panels $counts $corner $source]
    if {![dict size $panels]} {
        ab::refuse "histogram: no counts of corner $corner with the $source tables"
    }
    if {[auto_execok gnuplot] eq ""} {
        Missing
    }
    set path [file normalize $path]
    file mkdir [file dirname $path]
    set script [file rootname $path].gp
    set log [file rootname $path].gnuplot.log
    ab::spit $script [Script $panels "$corner corner, $source tables" $path]
    file delete $path
    Run $script $log $path
    Stamp $path $comment
    return $path
}

proc ab::histogram::Missing {} {
    ab::refuse "gnuplot is not on PATH (tests/deps.sh installs gnuplot-nox)"
}

# cell -> class -> {points N total COUNTS resistive COUNTS}, cells in order of
# first appearance
proc ab::histogram::Panels {counts corner source} {
    set panels [dict create]
    foreach group $counts {
        if {[dict get $group corner] ne $corner || [dict get $group source] ne $source} {
            continue
        }
        set at [list [dict get $group cell] [dict get $group class]]
        dict set panels {*}$at points [dict get $group points]
        dict set panels {*}$at [dict get $group error] [dict get $group counts]
    }
    return $panels
}

# runs gnuplot on SCRIPT, its output in LOG; a failed run leaves no SVG
proc ab::histogram::Run {script log drawn} {
    if {[catch {exec gnuplot $script >& $log} message options]} {
        file delete $drawn

        # auto_execok caches what it found, so a PATH changed since is only
        # seen here
        if {[lrange [dict get $options -errorcode] 0 1] eq {POSIX ENOENT}} {
            Missing
        }
        set lines [lsearch -all -inline -not -regexp [split [ab::slurp $log] \n] {^\s*(\^\s*)?$}]
        set why [expr {[llength $lines] ? [join [lmap line [lrange $lines 0 2] {string trim $line}] "; "] : $message}]
        error "gnuplot on $script failed: [string map {\n " "} $why] (log $log)"
    }
}

# puts COMMENT as an XML comment after the first line of PATH
proc ab::histogram::Stamp {path comment} {
    set text [ab::slurp $path]
    set end [string first \n $text]
    if {![string match {<\?xml*} $text] || $end < 0} {
        error "gnuplot wrote $path without an XML declaration on its first line"
    }

    # XML forbids a double hyphen inside a comment
    set comment [regsub -all -- {-(?=-)} [string map {\n " "} $comment] {- }]
    ab::replace $path "[string range $text 0 $end]<!-- $comment -->\n[string range $text [expr {$end + 1}] end]"
}

# ==============================================================================
# gnuplot script
# ==============================================================================

# a gnuplot string in double quotes
proc ab::histogram::Quote {text} {
    return "\"[string map {\\ \\\\ \" \\\"} $text]\""
}

# the script of the whole sheet: data blocks, then one plot a panel
proc ab::histogram::Script {panels title path} {
    variable sheet
    set classes [ab::shield classes]
    set rows [dict size $panels]
    set columns [llength $classes]
    set width [expr {$columns * [dict get $sheet width]}]
    set height [expr {$rows * [dict get $sheet height] + [dict get $sheet title]}]

    # the output path is single-quoted, where only a quote needs doubling
    set lines [list "set terminal svg size $width,$height fixed noenhanced" \
        "set output '[string map {' ''} $path]'"]

    # data
    set index 0
    dict for {cell classPanels} $panels {
        foreach class $classes {
            lappend lines {*}[Block [incr index] [dict get $classPanels $class]]
        }
    }

    # layout
    set tics {}
    foreach label [Labels text] {
        lappend tics "[Quote $label] [llength $tics]"
    }
    lappend lines \
        "set multiplot layout $rows,$columns title [Quote "Verdict errors by bin in percent, $title"]" \
        "set style fill solid 0.85 noborder" \
        "set boxwidth 0.4" \
        "set xrange \[-0.6:[expr {[llength $tics] - 0.4}]\]" \
        "set xtics ([join $tics ", "]) rotate by 90 right nomirror scale 0" \
        "set ytics nomirror" \
        "set grid ytics" \
        "set key horizontal reverse Left right top at screen 0.99, screen [expr {1.0 - 10.0 / $height}] samplen 1"

    # panels
    set index 0
    dict for {cell classPanels} $panels {
        foreach class $classes {
            lappend lines {*}[Plot [incr index] $cell $class [dict get $classPanels $class]]
        }
    }
    lappend lines "unset multiplot"
    return "[join $lines \n]\n"
}

# the data block of panel INDEX: bin, total and resistive count
proc ab::histogram::Block {index panel} {
    variable errors
    set lines [list "\$panel$index << EOD"]
    set columns [lmap error $errors {dict get $panel $error}]
    for {set bin 0} {$bin < [llength [lindex $columns 0]]} {incr bin} {
        lappend lines [join [list $bin {*}[lmap column $columns {lindex $column $bin}]] " "]
    }
    lappend lines EOD
    return $lines
}

# a whole tic step of 1, 2 or 5 times a power of ten that gives at most four
# steps up to MOST, and the top of the axis
proc ab::histogram::Scale {most} {
    set step 1
    while {$step * 4 < $most} {
        foreach factor {2 2.5 2} {
            set step [expr {round($step * $factor)}]
            if {$step * 4 >= $most} {
                break
            }
        }
    }
    return [list $step [expr {max(1, $step * int(ceil(double($most) / $step)))}]]
}

# the plot of panel INDEX, the key on the first panel only
proc ab::histogram::Plot {index cell class panel} {
    variable errors
    variable colours
    set most 0
    foreach error $errors {
        set most [tcl::mathfunc::max $most {*}[dict get $panel $error]]
    }
    lassign [Scale $most] step top
    set lines [list "set title [Quote "$cell, $class ([dict get $panel points] points)"]" \
        "set ytics $step" \
        "set yrange \[0:$top\]" \
        [expr {$index == 1 ? "set key" : "unset key"}]]

    set plots {}
    set offset -0.2
    set column 2
    foreach error $errors {
        lappend plots "\$panel$index using (\$1 + $offset):$column with boxes\
            lc rgb [Quote [dict get $colours $error]] title [Quote $error]"
        set offset [expr {-$offset}]
        incr column
    }
    lappend lines "plot [join $plots ", "]"
    return $lines
}
