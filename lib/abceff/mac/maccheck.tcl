# ------------------------------------------------------------------------------
# maccheck.tcl    mapping check of an own-map MAC netlist
# ------------------------------------------------------------------------------

namespace eval ab::maccheck {
    namespace ensemble create -map {
        check ::ab::maccheck::check
        parse ::ab::maccheck::parse
        kit   ::ab::maccheck::kit
    }

    # clock period (ns) at the design's clock port, which only makes every
    # path constrained, so no slack is judged
    variable period 10.0

    # kit cells and flip-flops by kit Liberty path
    variable kits [dict create]
}

# ==============================================================================
# Check
# ==============================================================================
# check NETLIST CORNER ?LIBDIR? ?-out FOLDER?
# The netlist must hold no internal Yosys cell, no cell outside the own
# library at CORNER, the kit's flip-flops and the kit cells that the own map
# takes (inv_1 where the own library holds no inverter), and link in OpenSTA
# with the kit Liberty first and the own files last, with no warning and
# with every flip-flop and output timed. The OpenSTA run stays in FOLDER (by
# default build/mac/CORNER/check). Returns a dict of cells (count by type),
# kinds (own, kit flip-flop or kit inverter by type), path (the longest:
# from, to, arrival in ns), endpoints and seconds.

proc ab::maccheck::check {netlist corner args} {
    set kit [ab::kit open -corner $corner]
    set libdir ""
    if {[llength $args] % 2} {
        set args [lassign $args libdir]
    }
    set options [ab::options "ab::mac check" $args \
        [dict create -out [file join $ab::root build mac $corner check]]]
    set where "mac check at $corner"
    set start [clock milliseconds]

    if {![file isfile $netlist]} {
        error "$where: netlist [ab::mac shown $netlist] is missing"
    }
    set design [parse $netlist $where]
    set own [ab::mac library $corner $libdir]
    lassign [Kinds $design $own $kit $where] counts kinds

    ab::sta need
    try {
        set output [ab::sta run link.tcl [dict get $options -out] [dict create \
            kit_lib  [dict get $kit lib] \
            own_libs [dict get $own files] \
            verilog  [file normalize $netlist] \
            top      [dict get $design module] \
            clock    $::ab::mac::clock \
            period   $::ab::maccheck::period]]
    } on error message {
        error "$where: $message"
    }
    lassign [Timed $output $design $kinds $where] path endpoints

    return [dict create cells $counts kinds $kinds path $path endpoints $endpoints \
        seconds [expr {([clock milliseconds] - $start) / 1000.0}]]
}

# The count and kind of each cell type of DESIGN. An internal Yosys cell
# fails first, then a cell outside the own library, the kit's flip-flops
# and the kit cells that the own map takes, each with its type and first
# instance.
proc ab::maccheck::Kinds {design own kit where} {
    set counts [dict create]
    set first [dict create]
    foreach cell [dict get $design cells] {
        lassign $cell type instance
        dict incr counts $type
        if {![dict exists $first $type]} {
            dict set first $type $instance
        }
    }
    set named [lmap type [lsort [dict keys $counts]] {
        format "%s (instance %s%s)" $type [dict get $first $type] \
            [expr {[dict get $counts $type] > 1 ? ", [dict get $counts $type] in all" : ""}]
    }]

    set internal [lsearch -all -inline -glob $named {$*}]
    if {[llength $internal]} {
        error "$where: internal Yosys cell [join $internal ", "]"
    }

    lassign [kit $kit] cells flops
    set taken [ab::mac taken $own]
    set kinds [dict create]
    set problems {}
    foreach type [lsort [dict keys $counts]] text $named {
        if {$type in [dict get $own cells]} {
            dict set kinds $type own
        } elseif {[dict exists $flops $type]} {
            dict set kinds $type "kit flip-flop"
        } elseif {$type in $taken && [dict exists $cells $type]} {
            dict set kinds $type "kit inverter"
        } elseif {[dict exists $cells $type]} {
            lappend problems "kit cell $text is no flip-flop and not in the own library"
        } else {
            lappend problems "cell $text is in no library"
        }
    }
    if {[llength $problems] > 4} {
        set problems [lreplace $problems 3 end "and [expr {[llength $problems] - 3}] more cell types"]
    }
    if {[llength $problems]} {
        error "$where: [join $problems "; "] (own library: [join [dict get $own shorts] ", "])"
    }
    return [list $counts $kinds]
}

# The longest path and the endpoint count from the OpenSTA OUTPUT. Every
# flip-flop and every output bit must be an endpoint.
proc ab::maccheck::Timed {output design kinds where} {
    set path [dict create]
    foreach {key pattern} {from {^Startpoint: (\S+)} to {^Endpoint: (\S+)} arrival {^\s*(\S+)\s+data arrival time$}} {
        if {![regexp -line $pattern $output -> value]} {
            error "$where: OpenSTA reports no timed path"
        }
        dict set path $key $value
    }

    set registers [dict create]
    set outputs 0
    set endpoints 0
    foreach {all pin type} [regexp -all -inline -line \
            {^(\S+) \(([^)]+)\)\s+\S+\s+\S+\s+\S+ \((?:MET|VIOLATED)\)$} $output] {
        incr endpoints
        if {$type eq "output"} {
            incr outputs
        } elseif {[dict exists $kinds $type] && [dict get $kinds $type] eq "kit flip-flop"} {
            dict set registers [file dirname $pin] 1
        }
    }
    set flops 0
    foreach cell [dict get $design cells] {
        lassign $cell type
        if {[dict get $kinds $type] eq "kit flip-flop"} {
            incr flops
        }
    }
    if {[dict size $registers] != $flops || $outputs != [dict get $design outputs]} {
        error "$where: OpenSTA times [dict size $registers] of $flops flip-flops and $outputs of [dict get $design outputs] output bits"
    }
    return [list $path $endpoints]
}

# ==============================================================================
# Kit cells
# ==============================================================================
# kit KIT
# Two dicts of the cells of the kit Liberty, every cell and the flip-flops
# (cells with an ff group), each cell name to 1.

proc ab::maccheck::kit {kit} {
    variable kits
    set path [dict get $kit lib]
    if {![dict exists $kits $path]} {
        set text [ab::slurp $path]
        set starts [regexp -all -indices -inline {\n\s*cell\s*\(\s*"([^"]+)"\s*\)} $text]
        if {![llength $starts]} {
            error "kit Liberty [file tail $path] holds no cell"
        }
        lappend starts [list [string length $text] 0] {}
        set cells [dict create]
        set flops [dict create]
        foreach {match name} [lrange $starts 0 end-2] {next -} [lrange $starts 2 end] {
            set cell [string range $text {*}$name]
            dict set cells $cell 1
            if {[regexp {\n\s*ff\s*\(} [string range $text [lindex $match 0] [lindex $next 0]]]} {
                dict set flops $cell 1
            }
        }
        dict set kits $path [list $cells $flops]
    }
    return [dict get $kits $path]
}

# ==============================================================================
# Netlist
# ==============================================================================
# parse PATH ?WHERE?
# The netlist through the structural Verilog reader, as a dict of module,
# outputs (the output bit count) and cells ({type instance} in the order of
# the file, escaped names without their backslash). An assign fails with
# its line, because the maps remove every one.

proc ab::maccheck::parse {path {where "netlist"}} {
    if {[catch {ab::netlist read $path} netlist]} {
        error "$where: $netlist"
    }
    foreach assign [dict get $netlist assigns] {
        lassign $assign left right line
        error "$where: [ab::mac shown $path] line $line: assign statement left: assign $left = $right"
    }

    set outputs 0
    dict for {name port} [dict get $netlist ports] {
        if {[dict get $port direction] eq "output"} {
            incr outputs [dict get $port width]
        }
    }
    set cells {}
    dict for {instance record} [dict get $netlist instances] {
        lappend cells [list [dict get $record line] [Plain [dict get $record cell]] [Plain $instance]]
    }
    set cells [lmap entry [lsort -integer -index 0 $cells] {lrange $entry 1 2}]
    return [dict create module [dict get $netlist module] outputs $outputs cells $cells]
}

proc ab::maccheck::Plain {name} {
    return [expr {[string index $name 0] eq "\\" ? [string range $name 1 end] : $name}]
}
