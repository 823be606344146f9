# ------------------------------------------------------------------------------
# shield.tcl    driver resistance and shielding class
# ------------------------------------------------------------------------------

namespace eval ab::shield {
    namespace ensemble create -map {
        driver  ::ab::shield::driver
        kit     ::ab::shield::kit
        drive   ::ab::shield::drive
        bounded ::ab::shield::bounded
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
# Output pin -> {max_capacitance max_transition arcs}, each arc a dict of
# related_pin, timing_sense, cell_rise, cell_fall, rise_transition and
# fall_transition, with slews, delays, transitions and max_transition (the
# library's default_max_transition) in ns and loads in fF. Empty when the
# corner's library leaves the cell out.

proc ab::shield::driver {root corner cell} {
    if {$corner ni [ab::kit corners]} {
        ab::refuse "unknown corner $corner (accepted: [join [ab::kit corners] ", "])"
    }
    set fullName [ab::kit full $cell]
    set path [file join $root liberty $corner $fullName.lib]
    if {![file exists $path]} {
        return ""
    }
    return [Refused $path {
        set tree [ab::liberty parse [ab::slurp $path] $path]
        set library [ab::liberty group $tree library]
        set femto [expr {[ab::liberty farads [ab::liberty attr $library capacitive_load_unit] $path] * 1e15}]
        set nano [expr {[ab::liberty unit [ab::liberty attr $library time_unit] s $path] * 1e9}]
        set limit [ab::number [ab::liberty attr $library default_max_transition]]
        if {$limit eq ""} {
            error "default_max_transition '[ab::liberty attr $library default_max_transition]' is not a number"
        }
        Cell [ab::liberty group $library cell $fullName] $fullName $femto $nano [expr {$limit * $nano}]
    }]
}

# kit KIT CELL
# The same from the kit Liberty of KIT's corner, for a driver that the own
# library leaves out.
proc ab::shield::kit {kit cell} {
    set fullName [ab::kit full $cell]
    set path [dict get $kit lib]
    return [Refused $path {
        set header [ab::kit header $kit]
        set nano [expr {[dict get $header time_scale] * 1e9}]
        Cell [ab::kit group $kit $fullName] $fullName [expr {[dict get $header capacitance_scale] * 1e15}] \
            $nano [expr {[dict get $header default_max_transition] * $nano}]
    }]
}

# runs SCRIPT in the caller, a failure refused with PATH in front
proc ab::shield::Refused {path script} {
    try {
        return [uplevel 1 $script]
    } trap {ABCEFF USAGE} {message} {
        return -code error -errorcode {ABCEFF USAGE} $message
    } on error {message} {
        if {[string first $path $message] != 0} {
            set message "$path: $message"
        }
        ab::refuse $message
    }
}

proc ab::shield::Cell {cell fullName femto nano maxTransition} {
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
            foreach kind {cell_rise cell_fall rise_transition fall_transition} {
                dict set arc $kind [Scale [ab::liberty table [ab::liberty group $timing $kind]] $nano $femto]
            }
            lappend arcs $arc
        }
        if {![llength $arcs]} {
            error "pin $name: no timing group"
        }
        dict set driver $name [dict create max_capacitance [expr {$limit * $femto}] \
            max_transition $maxTransition arcs $arcs]
    }
    if {![dict size $driver]} {
        error "cell $fullName: no output pin"
    }
    return $driver
}

# ==============================================================================
# Tables of a driver at a corner
# ==============================================================================
# drive ROOT KIT CELL
# The tables that class the nets of CELL at KIT's corner: {tables own
# library DRIVER} from the own library, each output's max_capacitance the
# smaller of the own and the kit's, because the verdict judges both tables
# and a design within the kit's limits never loads the pin more. A cell the
# own library leaves out gives {tables kit-only library DRIVER} from the kit.

proc ab::shield::drive {root kit cell} {
    set kitDriver [kit $kit $cell]
    set own [driver $root [dict get $kit corner] $cell]
    if {$own eq ""} {
        return [dict create tables kit-only library $kitDriver]
    }
    return [dict create tables own library [bounded $own $kitDriver]]
}

# OWN with each output's max_capacitance the smaller of its own and KIT's
proc ab::shield::bounded {own kit} {
    dict for {output record} $own {
        if {![dict exists $kit $output max_capacitance]} {
            error "the kit Liberty has no output $output"
        }
        set limit [expr {min([dict get $record max_capacitance], [dict get $kit $output max_capacitance])}]
        dict set own $output max_capacitance $limit
    }
    return $own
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
# Arc (RELATED/SENSE) -> edge -> playback slews (ns): the second point of
# the arc's delay table index_1 and its largest point below the output's
# max_transition, one value where they coincide. A slew at or above that
# limit never reaches a pin of a design within the library's limits, and the
# ss grid runs to 5 ns against 1.5 ns. Where only the first point lies below
# the limit it is the one slew.
proc ab::shield::slews {driver output} {
    if {![dict exists $driver $output]} {
        ab::refuse "no output $output (accepted: [join [dict keys $driver] ", "])"
    }
    set limit [dict get $driver $output max_transition]
    set slews [dict create]
    foreach arc [dict get $driver $output arcs] {
        set name [dict get $arc related_pin]/[dict get $arc timing_sense]
        foreach edge {rise fall} {
            dict set slews $name $edge [Playback [dict get $arc cell_$edge index_1] $limit "$output $name cell_$edge"]
        }
    }
    return $slews
}

proc ab::shield::Playback {index limit what} {
    set below [lmap slew $index {
        if {$slew >= $limit} continue
        set slew
    }]
    if {![llength $below]} {
        error "$what: no input slew of index_1 lies below default_max_transition $limit ns"
    }
    if {[llength $below] == 1} {
        return $below
    }
    return [lsort -real -unique [list [lindex $below 1] [lindex $below end]]]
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
