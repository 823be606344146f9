# ------------------------------------------------------------------------------
# shield.tcl    driver resistance and shielding class
# ------------------------------------------------------------------------------

namespace eval ab::shield {
    namespace ensemble create -map {
        driver  ::ab::shield::driver
        rdrv    ::ab::shield::rdrv
        slews   ::ab::shield::slews
        classes ::ab::shield::classes
        class   ::ab::shield::class
        band    ::ab::shield::band
        drawn   ::ab::shield::drawn
        every   ::ab::shield::every
        ratio   ::ab::shield::ratio
    }

    # class              lower  upper  drawn up to
    variable classes {
        near-lumped          0.0    0.1    0.1
        moderate             0.1    0.5    0.5
        shielded             0.5    2.0    2.0
        strongly-shielded    2.0    ""     4.0
    }
}

# ==============================================================================
# Driver tables
# ==============================================================================
# driver ROOT CORNER CELL
# Output pin -> {max_capacitance arcs}, each arc a dict of related_pin,
# timing_sense, cell_rise and cell_fall, with slews and delays in ns and
# loads in fF. Empty when the corner's library leaves the cell out.

proc ab::shield::driver {root corner cell} {
    if {$corner ni [ab::kit corners]} {
        ab::refuse "unknown corner $corner (accepted: [join [ab::kit corners] ", "])"
    }
    set fullName [ab::kit full $cell]
    set path [file join $root liberty $corner $fullName.lib]
    if {![file exists $path]} {
        return ""
    }
    try {
        return [Driver [ab::slurp $path] $path $fullName]
    } trap {ABCEFF USAGE} {message} {
        return -code error -errorcode {ABCEFF USAGE} $message
    } on error {message} {
        if {[string first $path $message] != 0} {
            set message "$path: $message"
        }
        ab::refuse $message
    }
}

proc ab::shield::Driver {text path fullName} {
    set tree [ab::liberty parse $text $path]
    set library [ab::liberty group $tree library]
    set femto [expr {[ab::liberty farads [ab::liberty attr $library capacitive_load_unit] $path] * 1e15}]
    set nano [expr {[ab::liberty unit [ab::liberty attr $library time_unit] s $path] * 1e9}]
    set cell [ab::liberty group $library cell $fullName]

    set driver [dict create]
    foreach pin [ab::liberty groups $cell pin] {
        if {[ab::liberty attr $pin direction] ne "output"} continue
        set name [lindex [dict get $pin args] 0]
        set limit [ab::number [ab::liberty attr $pin max_capacitance]]
        if {$limit eq "" || $limit <= 0} {
            error "pin $name: max_capacitance '[ab::liberty attr $pin max_capacitance]' is not a positive number"
        }
        set arcs {}
        foreach timing [ab::liberty groups $pin timing] {
            set arc [dict create \
                related_pin  [ab::liberty attr $timing related_pin] \
                timing_sense [ab::liberty attr $timing timing_sense]]
            foreach kind {cell_rise cell_fall} {
                dict set arc $kind [Scale [ab::liberty table [ab::liberty group $timing $kind]] $nano $femto]
            }
            lappend arcs $arc
        }
        if {![llength $arcs]} {
            error "pin $name: no timing group"
        }
        dict set driver $name [dict create max_capacitance [expr {$limit * $femto}] arcs $arcs]
    }
    if {![dict size $driver]} {
        error "cell $fullName: no output pin"
    }
    return $driver
}

# slews and delays in ns, loads in fF
proc ab::shield::Scale {table nano femto} {
    return [dict create \
        index_1 [lmap value [dict get $table index_1] {expr {$value * $nano}}] \
        index_2 [lmap value [dict get $table index_2] {expr {$value * $femto}}] \
        values  [lmap row [dict get $table values] {lmap value $row {expr {$value * $nano}}}]]
}

# ==============================================================================
# Driver resistance
# ==============================================================================
# rdrv DRIVER OUTPUT EDGE LOAD SLEWS
# The delay slope against load over ln 2, at LOAD (fF) and each slew in
# SLEWS (ns), smallest over every arc of OUTPUT. The slope is that of the
# load interval ab::liberty lookup uses at LOAD, so off the grid it is the
# slope of the nearest two points. Returns {ohm arc slew}, arc as
# RELATED/SENSE.

proc ab::shield::rdrv {driver output edge load slews} {
    if {$edge ni {rise fall}} {
        ab::refuse "unknown edge $edge (accepted: rise, fall)"
    }
    if {![dict exists $driver $output]} {
        ab::refuse "no output $output (accepted: [join [dict keys $driver] ", "])"
    }
    if {![llength $slews]} {
        ab::refuse "ab::shield rdrv: no input slew given"
    }
    set best ""
    foreach arc [dict get $driver $output arcs] {
        set name [dict get $arc related_pin]/[dict get $arc timing_sense]
        foreach slew $slews {
            set ohm [Ohm [dict get $arc cell_$edge] $slew $load "$output $name cell_$edge"]
            if {$best eq "" || $ohm < [dict get $best ohm]} {
                set best [dict create ohm $ohm arc $name slew $slew]
            }
        }
    }
    return $best
}

# ns/fF is 1e6 ohm
proc ab::shield::Ohm {table slew load what} {
    set loads [dict get $table index_2]
    if {[llength $loads] < 2} {
        error "$what: one load point, so the table has no slope against load"
    }
    lassign [ab::liberty::Bracket [dict get $table index_1] $slew] i1 i2 u
    lassign [ab::liberty::Bracket $loads $load] j1 j2
    set values [dict get $table values]
    set near [expr {(1 - $u) * [lindex $values $i1 $j1] + $u * [lindex $values $i2 $j1]}]
    set far [expr {(1 - $u) * [lindex $values $i1 $j2] + $u * [lindex $values $i2 $j2]}]
    set slope [expr {($far - $near) / ([lindex $loads $j2] - [lindex $loads $j1])}]
    if {$slope <= 0} {
        error "$what: delay does not grow with load at slew $slew ns and load $load fF (slope $slope ns/fF)"
    }
    return [expr {$slope * 1e6 / log(2.0)}]
}

# slews DRIVER OUTPUT
# Arc (RELATED/SENSE) -> edge -> playback slews (ns): the second and the
# second-to-last index_1 value of the arc's delay table of that edge, one
# value where they coincide (three slews), and the whole index_1 of a table
# with fewer than three slews.
proc ab::shield::slews {driver output} {
    if {![dict exists $driver $output]} {
        ab::refuse "no output $output (accepted: [join [dict keys $driver] ", "])"
    }
    set slews [dict create]
    foreach arc [dict get $driver $output arcs] {
        set name [dict get $arc related_pin]/[dict get $arc timing_sense]
        foreach edge {rise fall} {
            set index [dict get $arc cell_$edge index_1]
            if {[llength $index] < 3} {
                set chosen $index
            } else {
                set chosen [lsort -real -unique [list [lindex $index 1] [lindex $index end-1]]]
            }
            dict set slews $name $edge $chosen
        }
    }
    return $slews
}

# ==============================================================================
# Shielding classes
# ==============================================================================

proc ab::shield::classes {} {
    variable classes
    set names {}
    foreach {name lower upper drawn} $classes {
        lappend names $name
    }
    return $names
}

proc ab::shield::Rho {rho} {
    set value [ab::number $rho]
    if {$value eq "" || $value < 0} {
        ab::refuse "shielding ratio '$rho' is not a number of at least 0"
    }
    return $value
}

# lower bound inclusive, upper exclusive
proc ab::shield::class {rho} {
    variable classes
    set rho [Rho $rho]
    foreach {name lower upper drawn} $classes {
        if {$upper eq "" || $rho < $upper} {
            return $name
        }
    }
}

proc ab::shield::band {name} {
    variable classes
    foreach {class lower upper drawn} $classes {
        if {$class eq $name} {
            return [list $lower $drawn]
        }
    }
    ab::refuse "unknown shielding class $name (accepted: [join [classes] ", "])"
}

# The top class is drawn up to rho 4 inclusive. The other bands end where the
# next class begins.
proc ab::shield::drawn {name rho} {
    lassign [band $name] lower upper
    set rho [Rho $rho]
    if {$name eq [lindex [classes] end]} {
        return [expr {$rho >= $lower && $rho <= $upper}]
    }
    return [expr {$rho >= $lower && $rho < $upper}]
}

# ==============================================================================
# Shielding ratio of a net
# ==============================================================================
# The class of a net takes the smallest R_drv over every arc of the output
# and the playback slews of both edges of each, so every point of the net
# has a rho at or below its class's.

proc ab::shield::every {driver output} {
    set slews {}
    dict for {arc edges} [slews $driver $output] {
        dict for {edge values} $edges {
            lappend slews {*}$values
        }
    }
    return [lsort -real -unique $slews]
}

# ratio DRIVER OUTPUT EDGE NET CAPACITANCES ?SLEWS?
# y1 (fF), R_pi and R_drv (ohm), the arc of R_drv and rho of NET with the
# receivers at CAPACITANCES (load pin -> fF), at the slews of every, or SLEWS.
proc ab::shield::ratio {driver output edge net capacitances {slews ""}} {
    if {$slews eq ""} {
        set slews [every $driver $output]
    }
    set reduction [ab::pi reduce $net $capacitances]
    set y1 [dict get $reduction y1]
    set rdrv [rdrv $driver $output $edge $y1 $slews]
    set ohm [dict get $rdrv ohm]
    return [dict create y1 $y1 rpi [dict get $reduction rpi] rdrv $ohm \
        rho [expr {[dict get $reduction rpi] / $ohm}] arc [dict get $rdrv arc]]
}
