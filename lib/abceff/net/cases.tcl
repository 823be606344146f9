# ------------------------------------------------------------------------------
# cases.tcl    case nets drawn for every driver, corner, edge and class
# ------------------------------------------------------------------------------

namespace eval ab::cases {
    namespace ensemble create -map {
        generate  ::ab::cases::generate
        evaluate  ::ab::cases::evaluate
        fanouts   ::ab::cases::fanouts
        receivers ::ab::cases::receivers
        index     ::ab::cases::index
        seed      ::ab::cases::seed
        setup     ::ab::cases::setup
        files     ::ab::cases::files
        build     ::ab::cases::Build
    }

    variable seed     1      ;# default seed, written in index.csv
    variable least    4      ;# nets a driver, corner, edge and class
    variable largest  2      ;# of which near the largest capacitance
    variable share    0.8    ;# "near" is at least this share of it
    variable margin   1.02   ;# drawn rho kept this far inside a class bound
    variable floor    0.01   ;# lowest rho drawn for the near-lumped class
    variable attempts 400    ;# draws a class may take before the run fails
    variable steps    40     ;# bisection steps on the wire scale
    variable shortest 0.1    ;# smallest wire scale (um)
    variable state    0
}

# ==============================================================================
# Random numbers
# ==============================================================================
# A 64-bit linear congruential generator of our own, so a seed gives the same
# nets with any Tcl build.

proc ab::cases::seed {{value ""}} {
    variable seed
    if {$value eq ""} {
        return $seed
    }
    return $value
}

# Each driver and corner draws from its own stream, so a driver left out at
# a corner leaves the nets of every other driver, and its nets drawn at the
# corners before, as they were.
proc ab::cases::Seed {text} {
    variable state
    set hash 14695981039346656037
    foreach byte [split [encoding convertto utf-8 $text] ""] {
        scan $byte %c code
        set hash [expr {(($hash ^ $code) * 1099511628211) % (1 << 64)}]
    }
    set state $hash
}

proc ab::cases::Uniform {} {
    variable state
    set state [expr {($state * 6364136223846793005 + 1442695040888963407) % (1 << 64)}]
    return [expr {($state >> 11) / double(1 << 53)}]
}

# an item of a list of {item weight} pairs, by weight
proc ab::cases::Weighted {pairs} {
    set total 0.0
    foreach pair $pairs {
        set total [expr {$total + [lindex $pair 1]}]
    }
    set pick [expr {[Uniform] * $total}]
    foreach pair $pairs {
        set pick [expr {$pick - [lindex $pair 1]}]
        if {$pick < 0.0} {
            return [lindex $pair 0]
        }
    }
    return [lindex $pairs end 0]
}

proc ab::cases::Pick {items} {
    return [lindex $items [expr {min([llength $items] - 1, int([Uniform] * [llength $items]))}]]
}

# ==============================================================================
# MAC counts
# ==============================================================================

# {line fields} of the rows of a CSV file below its header, comment lines
# left out
proc ab::cases::Rows {path header} {
    set rows {}
    set seen 0
    set number 0
    foreach line [split [ab::slurp $path] \n] {
        incr number
        if {$line eq "" || [string match #* $line]} continue
        if {!$seen} {
            if {$line ne $header} {
                ab::refuse "$path:$number: the header must be $header"
            }
            set seen 1
            continue
        }
        lappend rows [list $number $line]
    }
    return $rows
}

# {fanout nets} pairs of fanout.csv with at least one net
proc ab::cases::fanouts {path} {
    set pairs {}
    foreach row [Rows $path fanout,nets] {
        lassign $row number line
        if {![regexp {^([0-9]+),([0-9]+)$} $line -> fanout count] || $fanout < 1} {
            ab::refuse "$path:$number: '$line' is not a fanout and a count of nets"
        }
        if {$count > 0} {
            lappend pairs [list $fanout $count]
        }
    }
    if {![llength $pairs]} {
        ab::refuse "$path: no fanout with a net"
    }
    return $pairs
}

# {cell pin} and sink count of receivers.csv, among the cells of CELLS
proc ab::cases::receivers {path cells} {
    set pairs {}
    foreach row [Rows $path cell,pin,count,share] {
        lassign $row number line
        set fields [split $line ,]
        if {[llength $fields] != 4 || ![string is integer -strict [lindex $fields 2]]} {
            ab::refuse "$path:$number: '$line' is not a cell, pin, count and share"
        }
        lassign $fields cell pin count
        if {$cell in $cells && $count > 0} {
            lappend pairs [list [list $cell $pin] $count]
        }
    }
    if {![llength $pairs]} {
        ab::refuse "$path: no receiver among [join [lmap cell $cells {ab::kit short $cell}] ", "]"
    }
    return $pairs
}

# ==============================================================================
# Set-up
# ==============================================================================
# setup KITS CELLS FANOUTS RECEIVERS ?-root DIR?
# KITS maps each corner to its kit. The drivers are the outputs of CELLS at
# every corner, with the tables of ab::shield drive: the own library bounded
# by the kit's max_capacitance, or the kit's alone where the own library
# leaves the cell out. Receivers are the pins of the own and supporting
# cells in the MAC mix. The largest load of a class is searched at fanouts
# 1, 2, 4 and on up to the largest of the histogram, and at the largest
# itself. The caller adds pins (ab::pins read) before drawing.

proc ab::cases::setup {kits cells fanoutPath receiverPath args} {
    set options [ab::options "ab::cases setup" $args [dict create -root $::ab::root]]
    set setup [dict create pins {}]
    foreach layer {li1 met1 met2} {
        dict set setup wires $layer [ab::net wire [lindex [dict values $kits] 0] $layer]
    }
    dict set setup fanouts [fanouts $fanoutPath]
    dict set setup receivers [receivers $receiverPath [lmap cell [ab::kit cells] {ab::kit full $cell}]]

    set most [tcl::mathfunc::max {*}[lmap pair [dict get $setup fanouts] {lindex $pair 0}]]
    set probes {}
    for {set fanout 1} {$fanout < $most} {incr fanout $fanout} {
        lappend probes $fanout
    }
    lappend probes $most
    dict set setup probes $probes

    set left {}
    dict set setup drivers {}
    foreach cell $cells {
        set full [ab::kit full $cell]
        dict for {corner kit} $kits {
            set drive [ab::shield drive [dict get $options -root] $kit $full]
            set library [dict get $drive library]
            if {[dict get $drive tables] ne "own"} {
                lappend left [list $full $corner]
            }
            dict for {output record} $library {
                dict set setup drivers [list $full $output] $corner [dict create \
                    library $library \
                    tables  [dict get $drive tables] \
                    maxcap  [dict get $record max_capacitance] \
                    slews   [ab::shield every $library $output]]
            }
        }
    }
    dict set setup left $left
    return $setup
}

# ==============================================================================
# One net
# ==============================================================================
# A candidate holds name, cell, output, shape, fanout, layer, wire and sinks
# ({cell pin} pairs); Build makes its tree at a wire scale.

proc ab::cases::Build {candidate scale} {
    set index 0
    set pins [lmap sink [dict get $candidate sinks] {
        lassign $sink cell pin
        list u[incr index]:$pin $cell
    }]
    return [ab::net shape [dict get $candidate name] u0:[dict get $candidate output] \
        [dict get $candidate cell] [dict get $candidate shape] $scale [dict get $candidate wire] $pins]
}

# total capacitance and rho of a candidate at one corner and edge
proc ab::cases::Figure {setup candidate scale corner edge} {
    set net [Build $candidate $scale]
    set drive [DriverAt $setup $candidate $corner]
    return [ab::shield ratio [dict get $drive library] [dict get $candidate output] $edge $net \
        [ab::pins capacitances [ab::pins loads [dict get $setup pins] $net $corner $edge]] [dict get $drive slews]]
}

proc ab::cases::DriverAt {setup candidate corner} {
    return [dict get $setup drivers [list [dict get $candidate cell] [dict get $candidate output]] $corner]
}

# Capacitance grows linearly with the scale, so the scale of a given total
# capacitance follows from two builds.
proc ab::cases::ScaleOf {setup candidate corner edge total} {
    set one [dict get [Figure $setup $candidate 1.0 $corner $edge] y1]
    set two [dict get [Figure $setup $candidate 2.0 $corner $edge] y1]
    set slope [expr {$two - $one}]
    if {$slope <= 0.0} {
        error "net [dict get $candidate name]: capacitance does not grow with length"
    }
    return [expr {1.0 + ($total - $one) / $slope}]
}

# the scale at which rho reaches TARGET between LOW and HIGH, by bisection
# on the logarithm of the scale
proc ab::cases::ScaleFor {setup candidate corner edge target low high} {
    variable steps
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[dict get [Figure $setup $candidate $middle $corner $edge] rho] < $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# the figures of a net at every corner and edge, with its class, whether it
# counts and the tables it was classed with
proc ab::cases::evaluate {setup candidate} {
    set figures [dict create]
    dict for {corner drive} [dict get $setup drivers [list [dict get $candidate cell] [dict get $candidate output]]] {
        foreach edge {rise fall} {
            set figure [Figure $setup $candidate [dict get $candidate scale] $corner $edge]
            set rho [dict get $figure rho]
            set class [ab::shield class $rho]
            set within [expr {[dict get $figure y1] <= [dict get $drive maxcap]}]
            set counted [expr {$within && [ab::shield drawn $class $rho]}]
            dict set figure within $within
            dict set figure class $class
            dict set figure counted $counted
            dict set figure tables [dict get $drive tables]
            dict set figures $corner $edge $figure
        }
    }
    return $figures
}

# ==============================================================================
# Classes
# ==============================================================================
# A class is drawn in metal where a fanout-1 met1 chain at max_capacitance
# reaches its lower bound, in li1 where an li1 chain does, and is unreachable
# otherwise.

proc ab::cases::Probe {setup cell output layer shape fanout} {
    set order [lmap pair [lsort -real -decreasing -index 1 [dict get $setup receivers]] {lindex $pair 0}]
    set sinks {}
    for {set index 0} {$index < $fanout} {incr index} {
        lappend sinks [lindex $order [expr {$index % [llength $order]}]]
    }
    return [dict create name probe cell $cell output $output shape $shape fanout $fanout \
        layer $layer wire [dict get $setup wires $layer] sinks $sinks scale 1.0]
}

# rho and scale at max_capacitance, or {} when the pins alone exceed it
proc ab::cases::AtLimit {setup candidate corner edge} {
    set drive [DriverAt $setup $candidate $corner]
    set scale [ScaleOf $setup $candidate $corner $edge [dict get $drive maxcap]]
    if {$scale <= 0.0} {
        return {}
    }
    return [list $scale [dict get [Figure $setup $candidate $scale $corner $edge] rho]]
}

proc ab::cases::Layer {setup cell output corner edge class} {
    lassign [ab::shield band $class] low
    foreach {layer choice} {met1 metal li1 li1} {
        set probe [Probe $setup $cell $output $layer chain 1]
        lassign [AtLimit $setup $probe $corner $edge] scale rho
        if {$rho ne "" && $rho >= $low} {
            return [list $choice $rho]
        }
    }
    return [list unreachable $rho]
}

proc ab::cases::Layers {choice} {
    return [expr {$choice eq "metal" ? {met1 met2} : {li1}}]
}

# the largest total capacitance of the class for the probe shapes and
# fanouts, with each probe's own largest, for the nets drawn near it
proc ab::cases::Largest {setup cell output corner edge class choice} {
    variable margin
    lassign [ab::shield band $class] low high
    set probes {}
    foreach layer [Layers $choice] {
        foreach shape [ab::net shapes] {
            foreach fanout [dict get $setup probes] {
                set probe [Probe $setup $cell $output $layer $shape $fanout]
                set limit [AtLimit $setup $probe $corner $edge]
                if {![llength $limit]} continue
                lassign $limit scale rho
                if {$rho < $low * $margin} continue
                if {$rho >= $high / $margin} {
                    set scale [ScaleFor $setup $probe $corner $edge [expr {$high / $margin}] \
                        $::ab::cases::shortest $scale]
                }
                set total [dict get [Figure $setup $probe $scale $corner $edge] y1]
                lappend probes [list $layer $shape $fanout $total]
            }
        }
    }
    return [list [Best $probes] $probes]
}

# the largest total capacitance of {layer shape fanout total} probes, 0 for none
proc ab::cases::Best {probes} {
    set best 0.0
    foreach probe $probes {
        set best [expr {max($best, [lindex $probe 3])}]
    }
    return $best
}

# ==============================================================================
# Drawing
# ==============================================================================

proc ab::cases::Sinks {setup fanout} {
    set sinks {}
    for {set index 0} {$index < $fanout} {incr index} {
        lappend sinks [Weighted [dict get $setup receivers]]
    }
    return $sinks
}

proc ab::cases::Candidate {setup cell output layer shape fanout} {
    return [dict create name draw cell $cell output $output shape $shape fanout $fanout \
        layer $layer wire [dict get $setup wires $layer] sinks [Sinks $setup $fanout] scale 1.0]
}

# A net of the class at a rho drawn evenly on a log scale, or {} when the
# drawn shape and fanout cannot reach it.
proc ab::cases::DrawAny {setup cell output corner edge class choice} {
    variable margin
    variable floor
    variable shortest
    set candidate [Candidate $setup $cell $output [Pick [Layers $choice]] \
        [Pick [ab::net shapes]] [Weighted [dict get $setup fanouts]]]
    set limit [AtLimit $setup $candidate $corner $edge]
    if {![llength $limit]} {
        return {}
    }
    lassign $limit top rho
    lassign [ab::shield band $class] low high
    set low [expr {max($low, $floor) * $margin}]
    set high [expr {min($high / $margin, $rho)}]
    if {$high <= $low} {
        return {}
    }
    set target [expr {$low * pow($high / $low, [Uniform])}]
    dict set candidate scale [ScaleFor $setup $candidate $corner $edge $target $shortest $top]
    return $candidate
}

# A net of the class whose total capacitance lies between SHARE and 1 of the
# largest, from a probe shape and fanout that reaches there.
proc ab::cases::DrawLarge {setup cell output corner edge class choice best probes} {
    variable margin
    variable share
    variable shortest
    set near [lmap probe $probes {
        if {[lindex $probe 3] < $share * $best} continue
        set probe
    }]
    lassign [Pick $near] layer shape fanout
    set candidate [Candidate $setup $cell $output $layer $shape $fanout]
    set limit [AtLimit $setup $candidate $corner $edge]
    if {![llength $limit]} {
        return {}
    }
    lassign $limit top rho
    lassign [ab::shield band $class] low high
    if {$rho < $low * $margin} {
        return {}
    }
    if {$rho > $high / $margin} {
        set top [ScaleFor $setup $candidate $corner $edge [expr {$high / $margin}] $shortest $top]
    }
    set most [dict get [Figure $setup $candidate $top $corner $edge] y1]
    set least [expr {$share * $best * 1.01}]
    if {$most <= $least} {
        return {}
    }
    set total [expr {$least + ($most - $least) * [Uniform]}]
    set scale [ScaleOf $setup $candidate $corner $edge $total]
    if {$scale < $shortest} {
        return {}
    }
    dict set candidate scale $scale
    return $candidate
}

# ==============================================================================
# Generator
# ==============================================================================
# generate SETUP ?-seed N?
# SETUP holds wires (layer -> ab::net wire), pins (ab::pins read), fanouts
# and receivers ({item count} pairs), probes (fanouts of the largest-load
# search) and drivers ({cell output} -> corner -> {library maxcap slews}),
# one corner entry for each corner whose written library holds the cell.
# Returns nets (in drawing order), bins and unreachable.

proc ab::cases::generate {setup args} {
    variable seed
    set options [ab::options "ab::cases generate" $args [dict create -seed $seed]]
    if {![string is integer -strict [dict get $options -seed]]} {
        ab::refuse "ab::cases generate: -seed must be a whole number, not '[dict get $options -seed]'"
    }

    set nets {}
    set bins {}
    set unreachable {}
    dict for {driver corners} [dict get $setup drivers] {
        lassign $driver cell output
        set mine {}
        dict for {corner drive} $corners {
            Seed "[dict get $options -seed] $cell $output $corner"
            foreach edge {rise fall} {
                foreach class [ab::shield classes] {
                    set bin [Fill $setup $cell $output $corner $edge $class mine]
                    if {[dict get $bin layer] eq "unreachable"} {
                        lappend unreachable $bin
                    }
                    lappend bins $bin
                }
            }
        }
        lappend nets {*}$mine
    }
    return [dict create nets $nets bins $bins unreachable $unreachable seed [dict get $options -seed]]
}

proc ab::cases::Counts {mine corner edge class least} {
    set count 0
    set near 0
    foreach net $mine {
        if {![dict exists $net figures $corner $edge]} continue
        set figure [dict get $net figures $corner $edge]
        if {![dict get $figure counted] || [dict get $figure class] ne $class} continue
        incr count
        if {[dict get $figure y1] >= $least} {
            incr near
        }
    }
    return [list $count $near]
}

# draws nets of one driver until the bin holds enough, into MINE
proc ab::cases::Fill {setup cell output corner edge class mineVar} {
    variable least
    variable largest
    variable share
    variable attempts
    upvar 1 $mineVar mine
    lassign [Layer $setup $cell $output $corner $edge $class] choice reach
    set bin [dict create cell $cell output $output corner $corner edge $edge class $class \
        layer $choice reach $reach best "" nets 0 near 0 draws 0]
    if {$choice eq "unreachable"} {
        return $bin
    }
    lassign [Largest $setup $cell $output $corner $edge $class $choice] best probes
    dict set bin best $best

    set draws 0
    while 1 {
        lassign [Counts $mine $corner $edge $class [expr {$share * $best}]] count near
        if {$count >= $least && $near >= $largest} break
        if {$draws >= $attempts} {
            error "[ab::kit short $cell] $output at $corner, $edge, $class: $count nets of\
                $least ($near of $largest near [format %.1f $best] fF) after $attempts draws"
        }
        incr draws
        if {$near < $largest} {
            set candidate [DrawLarge $setup $cell $output $corner $edge $class $choice $best $probes]
        } else {
            set candidate [DrawAny $setup $cell $output $corner $edge $class $choice]
        }
        if {![llength $candidate]} continue
        dict set candidate name [format "%s_%s_%03d" [ab::kit short $cell] $output [expr {[llength $mine] + 1}]]
        dict set candidate figures [evaluate $setup $candidate]
        set figure [dict get $candidate figures $corner $edge]
        if {![dict get $figure counted] || [dict get $figure class] ne $class} continue
        lappend mine $candidate
    }
    dict set bin nets $count
    dict set bin near $near
    dict set bin draws $draws
    return $bin
}

# ==============================================================================
# Files
# ==============================================================================
# files KIT RESULT CORNERS COMMENTS
# NAME.spef and NAME.v of every net and index.csv, as a dict file -> text.

proc ab::cases::files {kit result corners comments} {
    set files [dict create]
    foreach net [dict get $result nets] {
        set name [dict get $net name]
        set tree [Build $net [dict get $net scale]]
        set about [format "Case net %s: %s %s driving a %s of fanout %d in %s" $name \
            [ab::kit short [dict get $net cell]] [dict get $net output] [dict get $net shape] \
            [dict get $net fanout] [dict get $net layer]]
        dict set files $name.spef [ab::spef write $name [list $tree] {} [concat $comments [list $about]]]
        set header [lmap line [concat $comments [list $about]] {string cat "// " $line}]
        dict set files $name.v "[join $header \n]\n[ab::net verilog $kit $tree]"
    }
    dict set files index.csv [index $result $corners $comments]
    return $files
}

# ==============================================================================
# Index
# ==============================================================================

proc ab::cases::Number {value} {
    return [format %.6g $value]
}

# the class of a counted net, or why it does not count
proc ab::cases::Counted {figure} {
    if {[dict get $figure counted]} {
        return [dict get $figure class]
    }
    if {![dict get $figure within]} {
        return "not counted"
    }
    return "not counted (rho above 4)"
}

proc ab::cases::index {result corners comments} {
    set lines [lmap line $comments {string cat "# " $line}]
    lappend lines "# seed [dict get $result seed]" \
        "# A class of \"not counted\" marks a net above the smaller of the own and the kit max_capacitance of its driver at that corner." \
        "# tables_CORNER is own, or kit-only where the own library leaves the driver out, so rho and the limit are the kit's."
    foreach bin [dict get $result unreachable] {
        dict with bin {
            lappend lines "# unreachable: [ab::kit short $cell] $output $corner $edge $class,\
                largest rho [format %.3g $reach] (li1 chain at max_capacitance)"
        }
    }
    set header {name cell pin fanout shape layer wire_ff wire_ohm receivers}
    foreach corner $corners {
        foreach edge {rise fall} {
            lappend header total_ff_${corner}_$edge rho_${corner}_$edge class_${corner}_$edge
        }
        lappend header tables_$corner
    }
    lappend lines [join $header ,]
    foreach net [dict get $result nets] {
        set tree [Build $net [dict get $net scale]]
        set wireFF 0.0
        dict for {node value} [dict get $tree caps] {
            set wireFF [expr {$wireFF + $value}]
        }
        set wireOhm 0.0
        foreach resistor [dict get $tree resistors] {
            set wireOhm [expr {$wireOhm + [lindex $resistor 2]}]
        }
        set row [list [dict get $net name] [dict get $net cell] [dict get $net output] \
            [dict get $net fanout] [dict get $net shape] [dict get $net layer] \
            [Number $wireFF] [Number $wireOhm] \
            [join [lmap sink [dict get $net sinks] {join [list [ab::kit short [lindex $sink 0]] [lindex $sink 1]] /}] " "]]
        foreach corner $corners {
            foreach edge {rise fall} {
                set figure [dict get $net figures $corner $edge]
                lappend row [Number [dict get $figure y1]] [Number [dict get $figure rho]] \
                    [Counted $figure]
            }
            lappend row [dict get $net figures $corner rise tables]
        }
        lappend lines [join $row ,]
    }
    return "[join $lines \n]\n"
}
