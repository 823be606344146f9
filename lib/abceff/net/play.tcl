# ------------------------------------------------------------------------------
# play.tcl    playback of a driver into its net, tree and pi
# ------------------------------------------------------------------------------

namespace eval ab::play {
    namespace ensemble create -map {
        batches ::ab::play::batches
        derive  ::ab::play::derive
        run     ::ab::play::run
        check   ::ab::play::check
    }

    variable copies       {real tree pi}
    variable piFields     {cnear rpi cfar}
    variable pinFields    {capacitance state load}

    # stimulus
    variable elmoreFactor 4       ;# coarse stop time adds this many largest Elmore delays

    # batches
    variable nodePoints   60000   ;# circuit nodes times points in one tree batch

    variable cells   [dict create]
    variable headers [dict create]
}

# ==============================================================================
# Kit records
# ==============================================================================

proc ab::play::Header {kit} {
    variable headers
    set key [dict get $kit lib]
    if {![dict exists $headers $key]} {
        dict set headers $key [ab::kit header $kit]
    }
    return [dict get $headers $key]
}

proc ab::play::Cell {kit name} {
    variable cells
    set key [list [dict get $kit lib] [dict get $kit netlist] [ab::kit short $name]]
    if {![dict exists $cells $key]} {
        dict set cells $key [ab::kit cell $kit $name]
    }
    return [dict get $cells $key]
}

proc ab::play::Pins {cell direction} {
    set names {}
    foreach pin [dict get $cell pins] {
        if {[dict get $pin direction] eq $direction} {
            lappend names [dict get $pin name]
        }
    }
    return $names
}

proc ab::play::Node {name} {
    return [string tolower $name]
}

# ==============================================================================
# Point checks
# ==============================================================================
# Every point is checked before a deck is written, and a caller's mistake is
# refused with the point's place in the list and what is accepted. Returns
# the point with its numbers as Tcl reads them, so 08 cannot be octal.

proc ab::play::Validate {kit point where} {
    foreach field {net cell arc edge slew state pins pi} {
        if {![dict exists $point $field]} {
            ab::refuse "$where has no $field (a point holds net, cell, arc, edge, slew, state, pins and pi)"
        }
    }
    set net [dict get $point net]
    if {[catch {ab::tree check $net "$where net"} message]} {
        ab::refuse $message
    }
    append where " (net [dict get $net name])"

    set cell [Cell $kit [dict get $point cell]]
    set point [ValidateArc $point $cell $where]
    ValidateSides $point $cell $where
    set point [ValidateReceivers $kit $point $where]
    return [ValidatePi $point $where]
}

# driver and arc
proc ab::play::ValidateArc {point cell where} {
    set net [dict get $point net]
    set arc [dict get $point arc]
    foreach field {output related_pin timing_sense} {
        if {[catch {dict exists $arc $field} present] || !$present} {
            ab::refuse "$where: arc has no $field (an arc as ab::arc list gives it)"
        }
    }
    set output [dict get $arc output]
    set related [dict get $arc related_pin]
    if {$output ni [Pins $cell output] || $related ni [Pins $cell input]} {
        ab::refuse "$where: arc $related to $output is not an arc of [dict get $cell name]"
    }
    if {[dict get $arc timing_sense] ni {positive_unate negative_unate}} {
        ab::refuse "$where: timing sense [dict get $arc timing_sense] is not positive_unate or negative_unate"
    }
    set driver [dict get $net driver]
    if {[lindex [split $driver :] end] ne $output} {
        ab::refuse "$where: the net's driver $driver is not the arc's output $output"
    }
    set driverCell [dict get $net pins $driver cell]
    if {$driverCell ne "" && [ab::kit short $driverCell] ne [ab::kit short [dict get $cell name]]} {
        ab::refuse "$where: the net's driver $driver is a $driverCell, not the point's cell [dict get $cell name]"
    }
    if {[dict get $point edge] ni {rise fall}} {
        ab::refuse "$where: edge [dict get $point edge] is not rise or fall"
    }
    set slew [ab::number [dict get $point slew]]
    if {$slew eq "" || $slew <= 0.0} {
        ab::refuse "$where: slew '[dict get $point slew]' is not a positive number of library time units"
    }
    dict set point slew $slew
    return $point
}

# side inputs of the driver
proc ab::play::ValidateSides {point cell where} {
    set arc [dict get $point arc]
    set output [dict get $arc output]
    set related [dict get $arc related_pin]
    set others [lsearch -all -inline -exact -not [Pins $cell input] $related]
    State [dict get $point state] $others "$where: driver state"
    if {![dict exists $arc states]} {
        return
    }
    set wanted [Levels [dict get $point state] $others]
    set found 0
    foreach state [dict get $arc states] {
        if {[Levels $state $others] eq $wanted} {
            set found 1
        }
    }
    if {!$found} {
        ab::refuse "$where: driver state [dict get $point state] is not a sensitizing state of arc $related to $output"
    }
}

proc ab::play::ValidateReceivers {kit point where} {
    variable pinFields
    set net [dict get $point net]
    set pins [dict get $point pins]
    if {[catch {dict size $pins}]} {
        ab::refuse "$where: pins is not a dict of load pin to capacitance, state and load"
    }
    set loads [ab::net loads $net]
    foreach pin $loads {
        if {![dict exists $pins $pin]} {
            ab::refuse "$where: pins has no entry for load $pin of the net"
        }
        set record [dict get $net pins $pin]
        if {[dict get $record type] ne "I" || [dict get $record cell] eq ""} {
            ab::refuse "$where: load $pin is a port or has no cell, and the real copy needs a receiver cell"
        }
        set entry [dict get $pins $pin]
        foreach field $pinFields {
            if {[catch {dict exists $entry $field} present] || !$present} {
                ab::refuse "$where: load $pin has no $field (accepted: [join $pinFields ", "])"
            }
        }
        foreach field {capacitance load} {
            set value [ab::number [dict get $entry $field]]
            if {$value eq "" || $value < 0.0} {
                ab::refuse "$where: load $pin $field '[dict get $entry $field]' is not a capacitance in fF"
            }
            dict set point pins $pin $field $value
        }
        set receiver [Cell $kit [dict get $record cell]]
        set port [lindex [split $pin :] end]
        if {$port ni [Pins $receiver input]} {
            ab::refuse "$where: load $pin is not an input of [dict get $receiver name]"
        }
        State [dict get $entry state] [lsearch -all -inline -exact -not [Pins $receiver input] $port] \
            "$where: load $pin state"
    }
    foreach pin [dict keys $pins] {
        if {$pin ni $loads} {
            ab::refuse "$where: pins names $pin, which is not a load of the net"
        }
    }
    return $point
}

proc ab::play::ValidatePi {point where} {
    variable piFields
    set pi [dict get $point pi]
    foreach field $piFields {
        if {[catch {dict exists $pi $field} present] || !$present} {
            ab::refuse "$where: pi has no $field (accepted: cnear and cfar in fF, rpi in ohm)"
        }
        set value [ab::number [dict get $pi $field]]
        if {$value eq "" || $value < 0.0} {
            ab::refuse "$where: pi $field '[dict get $pi $field]' is not a number of at least 0"
        }
        dict set point pi $field $value
    }
    return $point
}

# A state names every other input once, each at 0 or 1.
proc ab::play::State {state inputs what} {
    if {[catch {dict size $state}]} {
        ab::refuse "$what '$state' is not a dict of pin to 0 or 1"
    }
    foreach pin $inputs {
        if {![dict exists $state $pin]} {
            ab::refuse "$what has no level for input $pin (it needs [join $inputs ", "])"
        }
        if {[dict get $state $pin] ni {0 1}} {
            ab::refuse "$what holds $pin at '[dict get $state $pin]', not 0 or 1"
        }
    }
    foreach pin [dict keys $state] {
        if {$pin ni $inputs} {
            ab::refuse "$what names $pin, which is not another input (it needs [join $inputs ", "])"
        }
    }
}

proc ab::play::Levels {state inputs} {
    return [lmap pin $inputs {dict get $state $pin}]
}

# ==============================================================================
# Circuit
# ==============================================================================
# The net's nodes joined by 0 ohm resistors share one deck node, because
# ngspice raises a zero resistor to 1e-12 ohm with a warning. Returns node ->
# deck index, the driver's group first.

proc ab::play::Groups {net} {
    set parent [dict create]
    set nodes [list [dict get $net driver] {*}[dict keys [dict get $net pins]] {*}[dict keys [dict get $net caps]]]
    foreach node $nodes {
        dict set parent $node $node
    }
    foreach resistor [dict get $net resistors] {
        lassign $resistor first second ohm
        if {$ohm != 0.0} continue
        set first [Root $parent $first]
        set second [Root $parent $second]
        if {$first ne $second} {
            dict set parent $second $first
        }
    }

    set index [dict create]
    set groups [dict create]
    foreach node $nodes {
        set root [Root $parent $node]
        if {![dict exists $groups $root]} {
            dict set groups $root [expr {[dict size $groups] + 1}]
        }
        dict set index $node [dict get $groups $root]
    }
    return $index
}

proc ab::play::Root {parent node} {
    while {[dict get $parent $node] ne $node} {
        set node [dict get $parent $node]
    }
    return $node
}

# Circuit KIT POINT returns the deck map and what the points of the circuit
# need: nodes (count), driver (copy -> deck node), sinks (list of pin, index,
# real node, tree node), receivers and measures.
proc ab::play::Circuit {kit point} {
    set header [Header $kit]
    set cell [Cell $kit [dict get $point cell]]
    set net [dict get $point net]
    set groups [Groups $net]
    set count [llength [lsort -unique [dict values $groups]]]
    set driverIndex [dict get $groups [dict get $net driver]]
    set driver [dict create real real_n$driverIndex tree tree_n$driverIndex pi pi_n1]

    set drivers [Drivers $kit $point $driver]
    set receivers [Receivers $kit $net $groups]
    set sections [dict get $drivers sections]
    foreach copy {real tree} {
        dict append sections $copy \n[Wires $net $groups $copy] \n[join [dict get $receivers $copy] \n]
    }
    dict append sections pi \n[join [list \
        "cpi_near pi_n1 0 {cnear}" \
        "rpi pi_n1 pi_n2 {rpi}" \
        "cpi_far pi_n2 0 {cfar}"] \n]
    set params [list {*}[dict get $drivers params] {*}[dict get $receivers params] "cnear=1f" "rpi=1" "cfar=0"]
    set subckts [dict merge [dict create [dict get $cell name] [string trim [dict get $cell subckt]]] \
        [dict get $receivers subckts]]
    set nodes [expr {3 * [ab::deck::NodeCount [dict get $cell subckt]] + 2 * $count + 2
                     + [dict get $receivers nodes]}]
    set measures [MeasureNames [dict get $receivers sinks]]

    set map [dict create \
        @CELL@     [ab::kit short [dict get $cell name]] \
        @CORNER@   [dict get $kit corner] \
        @MODELS@   [dict get $kit models] \
        @SECTION@  [dict get $kit section] \
        @TEMP@     [format %g [dict get $header nom_temperature]] \
        @VDD@      [format %g [dict get $header nom_voltage]] \
        @SUPPLIES@ [join [dict get $drivers supplies] \n] \
        @SUBCKTS@  [join [dict values $subckts] \n\n] \
        @PARAMS@   [join [lmap line [Chunks $params 8] {string cat ".param " [join $line " "]}] \n] \
        @REAL@     [dict get $sections real] \
        @TREE@     [dict get $sections tree] \
        @PI@       [dict get $sections pi] \
        @MEASURES@ [join $measures " "]]
    return [dict create map $map nodes $nodes driver $driver sinks [dict get $receivers sinks] \
        receivers [dict get $receivers receivers] measures $measures]
}

# The three driver copies with their input sources, the other outputs at
# their kit load. Returns params, supplies (lines) and sections (copy -> text).
proc ab::play::Drivers {kit point driver} {
    variable copies
    set cell [Cell $kit [dict get $point cell]]
    set output [dict get $point arc output]
    set supplies [ab::kit supplies]
    set params {}
    foreach pin [Pins $cell input] {
        lappend params "lv_[Node $pin]0=0" "lv_[Node $pin]1=0"
    }

    set job [dict create header [Header $kit] cell $cell]
    set supplyLines {}
    set sections [dict create real {} tree {} pi {}]
    foreach copy $copies {
        lappend supplyLines "vpwr_$copy ${copy}_vpwr 0 {vdd}"
        set ports {}
        set lines {}
        foreach port [dict get $cell ports] {
            if {[dict exists $supplies $port]} {
                set rail [dict get $supplies $port]
                lappend ports [expr {$rail eq "0" ? "0" : "${copy}_$rail"}]
            } elseif {$port eq $output} {
                lappend ports [dict get $driver $copy]
            } elseif {$port in [Pins $cell input]} {
                set node [Node $port]
                lappend ports ${copy}_i_$node
                lappend lines "vin_${copy}_$node ${copy}_i_$node 0 pwl(0 {lv_${node}0} {t0} {lv_${node}0} {t0+ramp} {lv_${node}1})"
            } else {
                set node [Node $port]
                set load [ab::deck::Load $job [dict create arc [dict get $point arc] load 0] $port]
                lappend ports ${copy}_o_$node
                lappend lines "cother_${copy}_$node ${copy}_o_$node 0 [format %.6g $load]"
            }
        }
        lappend lines "xdrv_$copy [join $ports " "] [dict get $cell name]"
        dict set sections $copy [join $lines \n]
    }
    return [dict create params $params supplies $supplyLines sections $sections]
}

# wires of the real or tree copy
proc ab::play::Wires {net groups copy} {
    set lines {}
    set index 0
    foreach resistor [dict get $net resistors] {
        lassign $resistor first second ohm
        incr index
        if {$ohm == 0.0} continue
        lappend lines "r${copy}_$index ${copy}_n[dict get $groups $first] ${copy}_n[dict get $groups $second] [format %.10g $ohm]"
    }
    set caps [dict create]
    dict for {node value} [dict get $net caps] {
        set group [dict get $groups $node]
        set sum [expr {[dict exists $caps $group] ? [dict get $caps $group] : 0.0}]
        dict set caps $group [expr {$sum + $value}]
    }
    dict for {group value} $caps {
        if {$value == 0.0} continue
        lappend lines "c${copy}_$group ${copy}_n$group 0 [format %.10g $value]f"
    }
    return [join $lines \n]
}

# Transistor receivers in the real copy and pin capacitors in the tree copy.
# Returns real and tree (lines), params, sinks, receivers, subckts (name ->
# text) and nodes (the count they add).
proc ab::play::Receivers {kit net groups} {
    set supplies [ab::kit supplies]
    set result [dict create real {} tree {} params {} sinks {} receivers {} subckts {} nodes 0]
    set index 0
    foreach pin [ab::net loads $net] {
        incr index
        set group [dict get $groups $pin]
        set receiver [Cell $kit [dict get $net pins $pin cell]]
        dict set result subckts [dict get $receiver name] [string trim [dict get $receiver subckt]]
        set port [lindex [split $pin :] end]
        set others [lsearch -all -inline -exact -not [Pins $receiver input] $port]
        dict incr result nodes [expr {[ab::deck::NodeCount [dict get $receiver subckt]] + 1}]

        set ports {}
        foreach terminal [dict get $receiver ports] {
            set node [Node $terminal]
            if {[dict exists $supplies $terminal]} {
                set rail [dict get $supplies $terminal]
                lappend ports [expr {$rail eq "0" ? "0" : "real_$rail"}]
            } elseif {$terminal eq $port} {
                lappend ports real_p$index
            } elseif {$terminal in $others} {
                lappend ports real_h${index}_$node
                dict lappend result real "vhold_${index}_$node real_h${index}_$node 0 {lh_${index}_$node}"
                dict lappend result params "lh_${index}_$node=0"
            } else {
                lappend ports real_o${index}_$node
                dict lappend result real "cout_${index}_$node real_o${index}_$node 0 {cl_$index}"
            }
        }
        dict lappend result real \
            "vsense_$index real_n$group real_p$index 0" \
            "xrcv_$index [join $ports " "] [dict get $receiver name]"
        dict lappend result tree "cpin_$index tree_n$group 0 {pc_$index}"
        dict lappend result params "cl_$index=1f" "pc_$index=1f"
        dict lappend result sinks [list $pin $index real_p$index tree_n$group]
        dict lappend result receivers [dict create pin $pin index $index cell [dict get $receiver name] others $others]
    }
    return $result
}

proc ab::play::MeasureNames {sinks} {
    variable copies
    set measures {}
    foreach copy $copies {
        lappend measures ${copy}_t50 ${copy}_t20 ${copy}_t80 ${copy}_vend
    }
    foreach sink $sinks {
        set index [lindex $sink 1]
        lappend measures real_s$index tree_s$index real_q$index
    }
    return $measures
}

proc ab::play::Chunks {items size} {
    set chunks {}
    for {set first 0} {$first < [llength $items]} {incr first $size} {
        lappend chunks [lrange $items $first [expr {$first + $size - 1}]]
    }
    return $chunks
}

# ==============================================================================
# Points
# ==============================================================================

proc ab::play::InputEdge {point} {
    return [ab::arc::InputEdge [dict get $point arc] [dict get $point edge]]
}

proc ab::play::Key {point} {
    set arc [dict get $point arc]
    set state [dict get $point state]
    return [format "%s/%s/%s/%s/%s/%.6g" [dict get $arc output] [dict get $arc related_pin] \
        [string range [dict get $arc timing_sense] 0 2] [ab::arc::StateName $state] \
        [dict get $point edge] [dict get $point slew]]
}

proc ab::play::BenchPoint {kit circuit point key} {
    set header [Header $kit]
    set cell [Cell $kit [dict get $point cell]]
    set net [dict get $point net]
    set vdd [dict get $header nom_voltage]
    set edge [dict get $point edge]
    set ramp [ab::deck ramp $header [InputEdge $point] [dict get $point slew]]
    set start $::ab::deck::start

    set alter [DriverLevels $cell $point $vdd $ramp]
    set receivers [ReceiverLevels $circuit $point $vdd]
    lappend alter {*}[dict get $receivers alter] {*}[PiLevels $point]
    set levels [Thresholds $header $edge $vdd]
    set coarse [CoarseMeasures $circuit $levels]
    set settle [Settle $net [dict get $receivers capacitances]]

    set label "net [dict get $net name] arc [ab::arc::ArcName [dict get $point arc]] [dict get $point edge],\
        state [ab::arc::StateName [dict get $point state]], slew [dict get $point slew]"
    return [dict create \
        key        $key \
        stop       [expr {$ramp + $settle}] \
        ramp       $ramp \
        settle     $settle \
        resolution [Resolution $cell [dict get $point arc output] $header] \
        measures   [dict get $circuit measures] \
        context    "[dict get $cell name] [dict get $kit corner] $label" \
        map        [dict create \
            @ALTER@   [join $alter \n] \
            @COARSE@  [join [dict get $coarse coarse] \n] \
            @LATEST@  [join [dict get $coarse latest] \n] \
            @MEASURE@ [join [FineMeasures $circuit $levels] \n] \
            @TEND@    [format %.6g [expr {$start + $ramp}]] \
            @V20@     [dict get $levels lower] \
            @V50@     [dict get $levels middle] \
            @V80@     [dict get $levels upper]] \
        edge       $edge \
        vdd        $vdd]
}

proc ab::play::DriverLevels {cell point vdd ramp} {
    set inputEdge [InputEdge $point]
    set related [dict get $point arc related_pin]
    set alter [list "alterparam ramp=[format %.6g $ramp]"]
    foreach pin [Pins $cell input] {
        set node [Node $pin]
        if {$pin eq $related} {
            set from [expr {$inputEdge eq "rise" ? 0.0 : $vdd}]
            set to [expr {$inputEdge eq "rise" ? $vdd : 0.0}]
        } else {
            set from [expr {[dict get $point state $pin] ? $vdd : 0.0}]
            set to $from
        }
        lappend alter "alterparam lv_${node}0=[format %g $from]" "alterparam lv_${node}1=[format %g $to]"
    }
    return $alter
}

# receivers, their held inputs written out for the reader of the deck
proc ab::play::ReceiverLevels {circuit point vdd} {
    set alter {}
    set capacitances [dict create]
    foreach receiver [dict get $circuit receivers] {
        set pin [dict get $receiver pin]
        set index [dict get $receiver index]
        set entry [dict get $point pins $pin]
        set held [lmap other [dict get $receiver others] {string cat $other = [dict get $entry state $other]}]
        lappend alter "* receiver $pin [dict get $receiver cell] held at [expr {[llength $held] ? [join $held " "] : "no other input"}],\
            output load [dict get $entry load] fF, pin capacitance [dict get $entry capacitance] fF"
        foreach other [dict get $receiver others] {
            set level [expr {[dict get $entry state $other] ? $vdd : 0.0}]
            lappend alter "alterparam lh_${index}_[Node $other]=[format %g $level]"
        }
        lappend alter "alterparam cl_$index=[format %.6g [expr {[dict get $entry load] * 1e-15}]]" \
            "alterparam pc_$index=[format %.6g [expr {[dict get $entry capacitance] * 1e-15}]]"
        dict set capacitances $pin [dict get $entry capacitance]
    }
    return [dict create alter $alter capacitances $capacitances]
}

# A zero R_pi folds C_far into C_near and leaves the far node unloaded,
# so the resistor value no longer matters and no zero resistor is written.
proc ab::play::PiLevels {point} {
    set cnear [expr {double([dict get $point pi cnear])}]
    set rpi [expr {double([dict get $point pi rpi])}]
    set cfar [expr {double([dict get $point pi cfar])}]
    if {$rpi == 0.0} {
        set cnear [expr {$cnear + $cfar}]
        set cfar 0.0
        set rpi 1.0
    }
    return [list "alterparam cnear=[format %.10g [expr {$cnear * 1e-15}]]" \
        "alterparam rpi=[format %.10g $rpi]" \
        "alterparam cfar=[format %.10g [expr {$cfar * 1e-15}]]"]
}

# thresholds (V) as written in the deck: lower, upper, middle and far
proc ab::play::Thresholds {header edge vdd} {
    set lower [expr {[dict get $header slew_lower_threshold_pct_$edge] / 100.0 * $vdd}]
    set upper [expr {[dict get $header slew_upper_threshold_pct_$edge] / 100.0 * $vdd}]
    set middle [expr {[dict get $header output_threshold_pct_$edge] / 100.0 * $vdd}]
    set far [expr {$edge eq "rise" ? $upper : $lower}]
    set levels [dict create]
    foreach name {lower upper middle far} {
        dict set levels $name [format %.6g [set $name]]
    }
    return $levels
}

# coarse run, and the latest crossing that sets the fine stop time
proc ab::play::CoarseMeasures {circuit levels} {
    variable copies
    dict with levels {}
    set coarse {}
    set crossings {}
    foreach copy $copies {
        set node [dict get $circuit driver $copy]
        lappend coarse "meas tran ${copy}_c20 when v($node)=$lower cross=1" \
            "meas tran ${copy}_c80 when v($node)=$upper cross=1"
        lappend crossings ${copy}_c20 ${copy}_c80
    }
    foreach sink [dict get $circuit sinks] {
        lassign $sink pin index realNode treeNode
        lappend coarse "meas tran real_f$index when v($realNode)=$far cross=1" \
            "meas tran tree_f$index when v($treeNode)=$far cross=1"
        lappend crossings real_f$index tree_f$index
    }
    lappend coarse "let span = abs(real_c80 - real_c20)"
    foreach copy [lrange $copies 1 end] {
        lappend coarse "if abs(${copy}_c80 - ${copy}_c20) < span" \
            "  let span = abs(${copy}_c80 - ${copy}_c20)" end
    }
    set latest [lmap crossing $crossings {
        string cat "if $crossing > last\n  let last = $crossing\nend"
    }]
    return [dict create coarse $coarse latest $latest]
}

# fine run
proc ab::play::FineMeasures {circuit levels} {
    variable copies
    dict with levels {}
    set measure {}
    foreach copy $copies {
        set node [dict get $circuit driver $copy]
        lappend measure "meas tran ${copy}_t50 when v($node)=$middle cross=1" \
            "meas tran ${copy}_t20 when v($node)=$lower cross=1" \
            "meas tran ${copy}_t80 when v($node)=$upper cross=1" \
            "let ${copy}_vend = v($node)\[length(v($node)) - 1\]"
    }
    foreach sink [dict get $circuit sinks] {
        lassign $sink pin index realNode treeNode
        lappend measure "meas tran real_s$index when v($realNode)=$middle cross=1" \
            "meas tran real_q$index integ i(vsense_$index) from=0 to=\$&real_s$index" \
            "meas tran tree_s$index when v($treeNode)=$middle cross=1"
    }
    return $measure
}

# stop time from the load, the wire and the slowest sink
proc ab::play::Settle {net capacitances} {
    variable elmoreFactor
    set reduction [ab::pi reduce $net $capacitances]
    set elmore 0.0
    dict for {pin delay} [dict get $reduction elmore] {
        set elmore [expr {max($elmore, $delay * 1e-9)}]
    }
    return [expr {$::ab::deck::start + $::ab::deck::settleBase
                  + $::ab::deck::settleSlope * [dict get $reduction y1] * 1e-15
                  + $elmoreFactor * $elmore}]
}

# a tenth of the smallest kit slew of the output, as the arc bench takes it
proc ab::play::Resolution {cell output header} {
    set smallest ""
    foreach entry [dict get $cell grids $output] {
        dict for {kind grid} [dict get $entry grid] {
            set first [lindex [dict get $grid index_1] 0]
            if {$smallest eq "" || $first < $smallest} {
                set smallest $first
            }
        }
    }
    return [expr {$::ab::deck::resolution * $smallest * [dict get $header time_scale]}]
}

# ==============================================================================
# Results
# ==============================================================================

# Each copy's driver pin must cross its thresholds in order and end past the
# far one, as an arc bench output must.
proc ab::play::check {benchPoint values} {
    variable copies
    foreach copy $copies {
        set own [dict create]
        foreach name {t20 t50 t80 vend} {
            dict set own $name [dict get $values ${copy}_$name]
        }
        set verdict [ab::deck check $benchPoint $own]
        if {$verdict ne ""} {
            return "$copy copy: $verdict"
        }
    }
    return ""
}

# derive KIT POINT VALUES
# Delay and transition (library time units) at the driver pin of each copy,
# the delay to every sink of the real and tree copies (load pin -> delay),
# and the charge (C) into each real receiver up to its own 50% crossing.
proc ab::play::derive {kit point values} {
    set header [Header $kit]
    set scale [dict get $header time_scale]
    set inputEdge [InputEdge $point]
    set ramp [ab::deck ramp $header $inputEdge [dict get $point slew]]
    set threshold [expr {[dict get $header input_threshold_pct_$inputEdge] / 100.0}]
    set crossing [expr {$::ab::deck::start + $ramp * ($inputEdge eq "rise" ? $threshold : 1.0 - $threshold)}]
    set derate [dict get $header slew_derate_from_library]

    set figures [dict create]
    foreach copy {real tree pi} {
        dict set figures d_$copy [expr {([dict get $values ${copy}_t50] - $crossing) / $scale}]
        dict set figures s_$copy [expr {abs([dict get $values ${copy}_t80] - [dict get $values ${copy}_t20])
                                        / $derate / $scale}]
    }
    set index 0
    foreach copy {real tree} {
        dict set figures sinks_$copy [dict create]
    }
    dict set figures charges_real [dict create]
    foreach pin [ab::net loads [dict get $point net]] {
        incr index
        foreach copy {real tree} {
            dict set figures sinks_$copy $pin [expr {([dict get $values ${copy}_s$index] - $crossing) / $scale}]
        }
        dict set figures charges_real $pin [expr {abs([dict get $values real_q$index])}]
    }
    return $figures
}

# ==============================================================================
# Batches
# ==============================================================================
# batches KIT POINTS ?-label TEXT?
# One deck for each circuit (net, driver cell and output), split so that
# circuit nodes times points stays within the cap. source holds each
# point's place in POINTS and the point itself.

proc ab::play::batches {kit points args} {
    variable nodePoints
    set options [ab::options "ab::play batches" $args {-label play}]
    set label [dict get $options -label]
    if {![llength $points]} {
        ab::refuse "ab::play batches: no points given (a list of point dicts)"
    }

    # checks, then circuits in order of first use
    set circuits [dict create]
    set place 0
    foreach point $points {
        incr place
        set point [Validate $kit $point "ab::play: point $place"]
        set circuit [list [ab::kit short [dict get $point cell]] [dict get $point arc output] [dict get $point net]]
        dict lappend circuits $circuit [list [expr {$place - 1}] $point]
    }

    set template [file join $::ab::root decks tree.sp]
    set batches {}
    dict for {circuitKey members} $circuits {
        lassign $circuitKey cellName output net
        set circuit [Circuit $kit [lindex $members 0 1]]
        set size [expr {max(1, $nodePoints / [dict get $circuit nodes])}]

        # Points of one key and one alter text are run once. Another alter
        # text under the same key gets a suffix.
        set unique [dict create]
        set sources {}
        set benchPoints {}
        foreach member $members {
            lassign $member place point
            set base [Key $point]
            set key $base
            set suffix 1
            while {1} {
                set benchPoint [BenchPoint $kit $circuit $point $key]
                if {![dict exists $unique $key]} {
                    dict set unique $key [dict get $benchPoint map @ALTER@]
                    lappend benchPoints $benchPoint
                    break
                }
                if {[dict get $unique $key] eq [dict get $benchPoint map @ALTER@]} break
                set key $base.[incr suffix]
            }
            lappend sources [list $place $key $point]
        }

        set count 0
        for {set first 0} {$first < [llength $benchPoints]} {incr first $size} {
            set chunk [lrange $benchPoints $first [expr {$first + $size - 1}]]
            set keys [lmap benchPoint $chunk {dict get $benchPoint key}]
            set owned [lmap source $sources {
                if {[lindex $source 1] ni $keys} continue
                set source
            }]
            lappend batches [dict create \
                name     "$label [dict get $net name] $cellName batch [incr count]" \
                template $template \
                map      [dict get $circuit map] \
                points   $chunk \
                check    ab::play::check \
                source   $owned]
        }
    }
    return $batches
}

# ==============================================================================
# Run
# ==============================================================================
# run KIT POINTS ?-jobs N? ?-build DIR? ?-progress CMD?
# One figure dict (see derive) for each point, in the order given.

proc ab::play::run {kit points args} {
    set options [ab::options "ab::play run" $args {-jobs "" -build "" -progress "" -label play}]
    set batches [batches $kit $points -label [dict get $options -label]]
    set results [ab::bench run [lmap batch $batches {dict remove $batch source}] \
        -jobs [dict get $options -jobs] -build [dict get $options -build] \
        -progress [dict get $options -progress]]

    set figures [lrepeat [llength $points] {}]
    foreach batch $batches result $results {
        foreach source [dict get $batch source] {
            lassign $source place key point
            lset figures $place [derive $kit $point [dict get $result $key]]
        }
    }
    return $figures
}
