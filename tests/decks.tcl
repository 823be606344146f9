# ------------------------------------------------------------------------------
# decks.tcl    nand3_1 batches shared by the bench and cache suites
# ------------------------------------------------------------------------------
# The sourcing suite sets scratch (its own folder) and template first.

# a fresh folder under the suite's own scratch folder
proc Folder {name} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# The kit may sit in PDK_ROOT itself or in PDK_ROOT/sky130A.
proc KitRoot {} {
    set candidates {}
    if {[info exists ::env(PDK_ROOT)]} {
        lappend candidates [file join $::env(PDK_ROOT) sky130A] $::env(PDK_ROOT)
    }
    lappend candidates /opt/pdk/sky130A
    foreach root $candidates {
        if {[file isfile [file join $root libs.tech combined sky130.lib.spice]]} {
            return $root
        }
    }
    error "no sky130A kit in [join $candidates {, }]"
}

proc Models {{root ""}} {
    if {$root eq ""} {
        set root [file join [KitRoot] libs.tech combined]
    }
    return [file join $root sky130.lib.spice]
}

proc Subckt {cell} {
    set netlist [Slurp [file join [KitRoot] libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]]
    set begin [string first "\n.subckt $cell " $netlist]
    set end [string first "\n.ends" $netlist $begin+1]
    if {$begin < 0 || $end < 0} {
        error "no subcircuit $cell in the kit netlist"
    }
    return [string range $netlist $begin+1 $end+5]
}

# nand3_1, input A rising, B and C high unless a point holds one low
proc Nand3Batch {name points args} {
    set options [dict merge {-section tt -models ""} $args]
    set models [dict get $options -models]
    if {$models eq ""} {
        set models [Models]
    }
    set sources {}
    foreach pin {a b c} {
        lappend sources "v$pin $pin 0 pwl(0 {${pin}_0} {t0} {${pin}_0} {t0+ramp} {${pin}_1})"
    }
    set map [list \
        @MODELS@   $models \
        @SECTION@  [dict get $options -section] \
        @TEMP@     25 \
        @VDD@      1.8 \
        @SUBCKT@   [Subckt sky130_fd_sc_hd__nand3_1] \
        @CELLNAME@ sky130_fd_sc_hd__nand3_1 \
        @PORTS@    {a b c 0 0 vpwr vpwr y} \
        @PARAMS@   {.param a_0=0 a_1=1.8 b_0=1.8 b_1=1.8 c_0=1.8 c_1=1.8 cl_y=5f} \
        @SOURCES@  [join $sources \n] \
        @LOADS@    {cy y 0 {cl_y}} \
        @CELL@     sky130_fd_sc_hd__nand3_1 \
        @CORNER@   [dict get $options -section] \
        @MEASURES@ {t50 t20 t80 vend qin}]
    return [dict create name $name template $::template map $map points $points]
}

# The settling time defaults to what the stop time leaves after the ramp.
proc Nand3Point {key args} {
    set options [dict merge {-ramp 100e-12 -load 5e-15 -b 1.8 -stop 2e-9 \
        -settle "" -resolution 1e-12} $args]
    set ramp [dict get $options -ramp]
    set load [dict get $options -load]
    set side [dict get $options -b]
    set stop [dict get $options -stop]
    set settle [dict get $options -settle]
    if {$settle eq ""} {
        set settle [expr {max($stop - $ramp, 0.0)}]
    }
    set alter [list "alterparam ramp=$ramp" "alterparam cl_y=$load" \
        "alterparam b_0=$side" "alterparam b_1=$side"]
    return [dict create \
        key        $key \
        stop       $stop \
        ramp       $ramp \
        settle     $settle \
        resolution [dict get $options -resolution] \
        measures   {t50 t20 t80 vend qin} \
        context    "sky130_fd_sc_hd__nand3_1 tt A rise, ramp $ramp load $load b $side" \
        map        [list \
            @ALTER@  [join $alter \n] \
            @TEND@   [expr {10e-12 + $ramp}] \
            @OUT@    y \
            @V50@    0.9 \
            @V20@    0.36 \
            @V80@    1.44 \
            @SOURCE@ va]]
}
