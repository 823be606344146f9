# ------------------------------------------------------------------------------
# sta.tcl    OpenSTA runs and their reports
# ------------------------------------------------------------------------------

namespace eval ab::sta {
    namespace ensemble create -map {
        need  ::ab::sta::need
        run   ::ab::sta::run
        dcalc ::ab::sta::dcalc
        table ::ab::sta::table
        units ::ab::sta::units
    }
}

# ==============================================================================
# Runs
# ==============================================================================
# run SCRIPT FOLDER ?VARIABLES?
# Runs sta/SCRIPT in FOLDER with VARIABLES (dict name -> value) set first,
# and returns its output. The script, the variables and the log stay in
# FOLDER. Any warning or error line fails the run, because a file that
# OpenSTA reads with a warning is a file it may have read wrongly.

proc ab::sta::need {} {
    if {[auto_execok sta] eq ""} {
        ab::refuse "OpenSTA (sta) is not on PATH"
    }
}

proc ab::sta::run {script folder {variables {}}} {
    need
    set template [file join $ab::root sta $script]
    file mkdir $folder
    set lines {}
    dict for {name value} $variables {
        lappend lines [list set $name $value]
    }
    set path [file join $folder [file rootname [file tail $script]].run.tcl]
    ab::spit $path "[join $lines \n]\n[ab::slurp $template]"

    set log [file join $folder [file rootname [file tail $script]].log]
    set failed [catch {exec sta -no_init -no_splash -exit $path > $log 2>@1} message]
    set output [ab::slurp $log]
    set complaints [regexp -all -inline -line {^(?:Warning|Error)\M.*$} $output]
    if {[llength $complaints]} {
        error "OpenSTA on $path: [join $complaints "; "] (log $log)"
    }
    if {$failed} {
        error "OpenSTA on $path failed: $message (log $log)"
    }
    if {![string match "*\nabceff: done*" $output]} {
        error "OpenSTA on $path stopped before the end of its script (log $log)"
    }
    return $output
}

# ==============================================================================
# report_dcalc
# ==============================================================================
# dcalc TEXT
# The arcs of report_dcalc output in order, each a dict of from, to (pin and
# edge, as "A ^" and "Y v"), edge (rise or fall at the output) and pi: a dict
# c2, rpi, c1, ceff in library units, or empty where OpenSTA used no pi.

proc ab::sta::dcalc {text} {
    set arcs {}
    set lines [split $text \n]
    for {set index 0} {$index < [llength $lines]} {incr index} {
        set line [string trim [lindex $lines $index]]
        if {![regexp {^(\S+) ([\^v]) -> (\S+) ([\^v])$} $line -> from fromEdge to toEdge]} continue
        set next [string trim [lindex $lines [expr {$index + 1}]]]
        set pi {}
        if {[string match "Pi model*" $next]} {
            set number {([-+0-9.eE]+)}
            if {![regexp "^Pi model C2=$number Rpi=$number C1=$number, Ceff=$number\$" $next -> c2 rpi c1 ceff]} {
                error "report_dcalc: pi line '$next' is not understood"
            }
            set pi [dict create]
            foreach key {c2 rpi c1 ceff} text [list $c2 $rpi $c1 $ceff] {
                set value [ab::number $text]
                if {$value eq ""} {
                    error "report_dcalc: pi line '$next' is not understood"
                }
                dict set pi $key $value
            }
        } elseif {![string match "P = *" $next]} {
            error "report_dcalc: after '$line' came '$next'"
        }

        # the load of the arc's first table
        set load ""
        for {set ahead [expr {$index + 1}]} {$ahead < [llength $lines]} {incr ahead} {
            set text [string trim [lindex $lines $ahead]]
            if {[regexp {^\S+ [\^v] -> \S+ [\^v]$} $text]} break
            if {[regexp {total_output_net_capacitance = (\S+)$} $text -> load]} break
        }
        set load [ab::number $load]
        if {$load eq ""} {
            error "report_dcalc: arc '$line' gives no total_output_net_capacitance"
        }
        lappend arcs [dict create from "$from $fromEdge" to "$to $toEdge" \
            edge [expr {$toEdge eq "^" ? "rise" : "fall"}] pi $pi load $load]
    }
    return $arcs
}

# table TEXT
# The table values that report_dcalc gives for each arc in order: a dict of
# from, to, edge (as dcalc), slew and load (the input_net_transition and
# total_output_net_capacitance it looked up at), delay and transition (its
# two table values), in library units. An arc without exactly two table
# values, or with a value that is not a number, fails.
proc ab::sta::table {text} {
    set arcs {}
    set header {^(\S+) ([\^v]) -> (\S+) ([\^v])$}
    set lines [split $text \n]
    for {set index 0} {$index < [llength $lines]} {incr index} {
        set line [string trim [lindex $lines $index]]
        if {![regexp $header $line -> from fromEdge to toEdge]} continue
        set found [dict create slew {} load {} values {}]
        for {set ahead [expr {$index + 1}]} {$ahead < [llength $lines]} {incr ahead} {
            set text [string trim [lindex $lines $ahead]]
            if {[regexp $header $text]} break
            if {[regexp {input_net_transition = (\S+)$} $text -> value]} {
                dict set found slew $value
            } elseif {[regexp {total_output_net_capacitance = (\S+)$} $text -> value]} {
                dict set found load $value
            } elseif {[regexp {^Table value = (\S+)$} $text -> value]} {
                dict lappend found values $value
            }
        }
        set values [dict get $found values]
        if {[llength $values] != 2} {
            error "report_dcalc: arc '$line' gives [llength $values] table values, not a delay and a slew"
        }
        set arc [dict create from "$from $fromEdge" to "$to $toEdge" \
            edge [expr {$toEdge eq "^" ? "rise" : "fall"}]]
        foreach key {slew load delay transition} text [list [dict get $found slew] \
                [dict get $found load] {*}$values] {
            set value [ab::number $text]
            if {$value eq ""} {
                error "report_dcalc: arc '$line' gives '$text' for its $key"
            }
            dict set arc $key $value
        }
        lappend arcs $arc
    }
    return $arcs
}

# fF in the capacitance unit and ohm in the resistance unit that OpenSTA
# reports in, which are those of the first Liberty read
proc ab::sta::units {kit} {
    set header [ab::kit header $kit]
    set farads [dict get $header capacitance_scale]
    set ohm [ab::liberty unit [dict get $header pulling_resistance_unit] ohm [dict get $kit lib]]
    return [dict create fF [expr {$farads * 1e15}] ohm $ohm]
}
