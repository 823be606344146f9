# ------------------------------------------------------------------------------
# trust.tcl    trust ratio of each driver arc and table source
# ------------------------------------------------------------------------------

namespace eval ab::trust {
    namespace ensemble create -map {
        ratio ::ab::trust::ratio
        table ::ab::trust::table
        text  ::ab::trust::text
        keys  ::ab::trust::keys
    }

    # the verdict rows of one trust ratio
    variable keys {cell arc edge corner source}
}

proc ab::trust::keys {} {
    variable keys
    return $keys
}

# ==============================================================================
# One set of nets
# ==============================================================================
# ratio ENTRIES
# ENTRIES is a list of {rho pass name}. The trust ratio is the largest rho of
# a passing entry below the lowest rho of a failing one. Returns kind
# (ratio, none or at least), rho, failing (the lowest failing rho), failing
# name, passing name, entries and failures. Where no entry fails, rho is the
# largest covered and kind is "at least"; where no passing entry lies below
# the lowest failure, kind is "none" and rho empty.

proc ab::trust::ratio {entries} {
    if {![llength $entries]} {
        ab::refuse "trust ratio: no net given"
    }
    foreach entry $entries {
        lassign $entry rho pass name
        if {[llength $entry] != 3 || [ab::number $rho] eq "" || $rho < 0.0 || $pass ni {0 1}} {
            ab::refuse "trust ratio: entry '$entry' is not {rho pass name} with rho a number of at least 0 and pass 0 or 1"
        }
    }
    set sorted [lsort -real -index 0 [lsort -index 2 $entries]]
    set failures [lsearch -all -inline -index 1 -exact $sorted 0]
    set result [dict create entries [llength $entries] failures [llength $failures] \
        failing "" failing_name "" passing_name ""]

    if {![llength $failures]} {
        lassign [lindex $sorted end] rho pass name
        return [dict merge $result [dict create kind "at least" rho $rho passing_name $name]]
    }

    lassign [lindex $failures 0] lowest pass failingName
    dict set result failing $lowest
    dict set result failing_name $failingName
    set below {}
    foreach entry $sorted {
        if {[lindex $entry 1] && [lindex $entry 0] < $lowest} {
            set below $entry
        }
    }
    if {$below eq ""} {
        return [dict merge $result [dict create kind none rho ""]]
    }
    return [dict merge $result [dict create kind ratio rho [lindex $below 0] passing_name [lindex $below 2]]]
}

# "0.31 (fails at 0.44, NAME)", "none (fails at 0.05, NAME)" or "at least 3.9"
proc ab::trust::text {result} {
    switch -- [dict get $result kind] {
        "at least" {
            return [format "at least %.3g" [dict get $result rho]]
        }
        none {
            return [format "none (fails at %.3g, %s)" [dict get $result failing] [dict get $result failing_name]]
        }
        ratio {
            return [format "%.3g (fails at %.3g, %s)" [dict get $result rho] [dict get $result failing] \
                [dict get $result failing_name]]
        }
    }
    error "trust ratio: unknown kind '[dict get $result kind]'"
}

# ==============================================================================
# Verdict rows
# ==============================================================================
# table ROWS
# The trust ratio of each cell, arc, edge, corner and table source among
# verdict rows (ab::judge read), in order of first appearance. Each point,
# a net at one input slew, is an entry named "NET at SLEW ns"; it fails when
# its resistive delay error lies beyond 5% of d_tree or 2 ps, whichever is
# larger.

proc ab::trust::table {rows} {
    variable keys
    set table {}
    dict for {key members} [ab::verdict groups $rows $keys] {
        set entries [lmap row $members {
            set error [dict create ps [dict get $row resistive_ps] reference [dict get $row d_tree_ns]]
            list [dict get $row rho] [expr {![ab::verdict outside $error]}] \
                "[dict get $row net] at [dict get $row slew_ns] ns"
        }]
        set line [dict create]
        foreach name $keys value $key {
            dict set line $name $value
        }
        lappend table [dict merge $line [ratio $entries]]
    }
    return $table
}
