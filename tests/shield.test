# ------------------------------------------------------------------------------
# shield.test    driver resistance and shielding classes
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

set scratch [Scratch shield]

# ==============================================================================
# Helpers
# ==============================================================================

# A delay table in ns and fF whose every corner differs. Its slope against
# load is SLOPE ns/fF at the first slew and twice that at the second.
proc Table {slope} {
    return [dict create index_1 {0.1 0.5} index_2 {1.0 5.0 25.0} values [list \
        [list 0.02 [expr {0.02 + 4.0 * $slope}] [expr {0.02 + 24.0 * $slope}]] \
        [list 0.05 [expr {0.05 + 8.0 * $slope}] [expr {0.05 + 48.0 * $slope}]]]]
}

proc Arc {related slope} {
    return [dict create related_pin $related timing_sense negative_unate \
        cell_rise [Table $slope] cell_fall [Table [expr {2.0 * $slope}]]]
}

proc Driver {arcs} {
    return [dict create Y [dict create max_capacitance 30.0 max_transition 1.5 arcs $arcs]]
}

set ln2 [expr {log(2.0)}]

# ==============================================================================
# Classes
# ==============================================================================

test shield-classes-1 {class names in order} -body {
    ab::shield classes
} -result {near-lumped moderate shielded strongly-shielded}

test shield-class-1 {just below and just past each bound} -body {
    lmap rho {0 0.0999 0.1 0.4999 0.5 1.9999 2.0 4.0 40.0} {ab::shield class $rho}
} -result {near-lumped near-lumped moderate moderate shielded shielded strongly-shielded\
    strongly-shielded strongly-shielded}

test shield-band-1 {drawing bands, the top class 2 to 4} -body {
    lmap class [ab::shield classes] {ab::shield band $class}
} -result {{0.0 0.1} {0.1 0.5} {0.5 2.0} {2.0 4.0}}

test shield-drawn-1 {a top-class net at 4 is drawn and one just past 4 is refused} -body {
    lmap rho {1.9999 2.0 4.0 4.0001} {ab::shield drawn strongly-shielded $rho}
} -result {0 1 1 0}

test shield-drawn-2 {the lower bands end where the next class begins} -body {
    list [ab::shield drawn moderate 0.0999] [ab::shield drawn moderate 0.1] \
        [ab::shield drawn moderate 0.4999] [ab::shield drawn moderate 0.5]
} -result {0 1 1 0}

test shield-refuse-1 {a negative ratio} -body {
    ab::shield class -0.01
} -returnCodes error -result {shielding ratio '-0.01' is not a number of at least 0}

test shield-refuse-2 {a ratio that is not a number} -body {
    ab::shield drawn moderate 0.2x
} -returnCodes error -result {shielding ratio '0.2x' is not a number of at least 0}

test shield-refuse-3 {an unknown class} -body {
    ab::shield band strong
} -returnCodes error -result {unknown shielding class strong (accepted: near-lumped, moderate, shielded, strongly-shielded)}

# ==============================================================================
# Driver tables
# ==============================================================================

test shield-driver-1 {a cell left out at a corner gives nothing} -body {
    ab::shield driver $ab::root ss clkbuf_8
} -result {}

test shield-driver-2 {nand3_1 at tt in ns and fF} -body {
    set driver [ab::shield driver $ab::root tt sky130_fd_sc_hd__nand3_1]
    set arc [lindex [dict get $driver Y arcs] 0]
    list [dict keys $driver] [expr {[dict get $driver Y max_capacitance] > 1.0}] \
        [llength [dict get $driver Y arcs]] [dict get $arc related_pin] [dict get $arc timing_sense] \
        [lindex [dict get $arc cell_fall index_2] 4] [lindex [dict get $arc cell_fall values] 2 4]
} -match near -result {Y 1 3 A negative_unate 8.55846 0.1112762833}

test shield-driver-3 {a garbled Liberty file is refused with its path} -body {
    set folder [file join $scratch garbled liberty tt]
    file mkdir $folder
    set text [Slurp [file join $ab::root liberty tt sky130_fd_sc_hd__nand3_1.lib]]
    Spit [file join $folder sky130_fd_sc_hd__nand3_1.lib] [string range $text 0 end-200]
    ab::shield driver [file join $scratch garbled] tt nand3_1
} -returnCodes error -match regexp -result {^[^ ]*garbled/liberty/tt/sky130_fd_sc_hd__nand3_1.lib(:[0-9]+)?: [^/]*$}

test shield-driver-4 {a table value that is not a number is refused} -body {
    set folder [file join $scratch badvalue liberty tt]
    file mkdir $folder
    set text [Slurp [file join $ab::root liberty tt sky130_fd_sc_hd__nand3_1.lib]]
    Spit [file join $folder sky130_fd_sc_hd__nand3_1.lib] [string map {0.1112762833 0.111x} $text]
    ab::shield driver [file join $scratch badvalue] tt nand3_1
} -returnCodes error -match glob -result {*badvalue/liberty/tt/sky130_fd_sc_hd__nand3_1.lib: *'0.111x' is not a number}

test shield-driver-5 {an unknown corner is refused} -body {
    ab::shield driver $ab::root ff nand3_1
} -returnCodes error -result {unknown corner ff (accepted: tt, ss)}

# ==============================================================================
# Driver resistance
# ==============================================================================

# Hand slope from the committed liberty/tt/sky130_fd_sc_hd__nand3_1.lib, pin
# Y, related_pin A, cell_fall: row 3 (index_1 0.0531329 ns), entries 5 and 6
# (index_2 0.00855846 and 0.01530748 pF) hold 0.1112762833 and
# 0.1628294833 ns. A load of 10 fF lies between them.
test shield-rdrv-1 {nand3_1 at tt, Y falling from A, against a hand slope} -body {
    set driver [ab::shield driver $ab::root tt nand3_1]
    set arcs [dict get $driver Y arcs]
    dict set driver Y arcs [list [lindex $arcs 0]]
    set slope [expr {(0.1628294833 - 0.1112762833) / (15.30748 - 8.55846)}]
    set result [ab::shield rdrv $driver Y fall 10.0 {0.0531329}]
    list [expr {abs([dict get $result ohm] / ($slope * 1e6 / $ln2) - 1.0) < 1e-9}] \
        [dict get $result arc] [dict get $result slew]
} -result {1 A/negative_unate 0.0531329}

test shield-rdrv-2 {the smaller of two arcs, smaller one second} -body {
    dict remove [ab::shield rdrv [Driver [list [Arc A 0.004] [Arc B 0.003]]] Y rise 10.0 {0.1}] ohm
} -result {arc B/negative_unate slew 0.1}

test shield-rdrv-3 {the smaller of two arcs, smaller one first} -body {
    dict remove [ab::shield rdrv [Driver [list [Arc B 0.003] [Arc A 0.004]]] Y rise 10.0 {0.1}] ohm
} -result {arc B/negative_unate slew 0.1}

test shield-rdrv-4 {the smaller of two slews in both orders} -body {
    set driver [Driver [list [Arc A 0.004]]]
    list [dict get [ab::shield rdrv $driver Y rise 10.0 {0.5 0.1}] slew] \
        [dict get [ab::shield rdrv $driver Y rise 10.0 {0.1 0.5}] slew]
} -result {0.1 0.1}

test shield-rdrv-5 {the fall table for a falling output} -body {
    set result [ab::shield rdrv [Driver [list [Arc A 0.004]]] Y fall 10.0 {0.1}]
    expr {[dict get $result ohm] * $ln2 / 1e6}
} -match near -result 0.008

test shield-rdrv-6 {a slew between grid points is interpolated linearly} -body {
    set result [ab::shield rdrv [Driver [list [Arc A 0.004]]] Y rise 10.0 {0.2}]
    expr {[dict get $result ohm] * $ln2 / 1e6}
} -match near -result 0.005

test shield-rdrv-7 {an off-grid load past the end takes the last interval} -body {
    set driver [Driver [list [Arc A 0.004]]]
    set driver [dict replace $driver Y [dict create max_capacitance 30.0 max_transition 1.5 arcs [list [dict create \
        related_pin A timing_sense negative_unate \
        cell_rise [dict create index_1 {0.1 0.5} index_2 {1.0 5.0 25.0} \
            values {{0.02 0.036 0.136} {0.05 0.082 0.262}}] \
        cell_fall [Table 0.004]]]]]
    list [expr {[dict get [ab::shield rdrv $driver Y rise 40.0 {0.1}] ohm] * $ln2 / 1e6}] \
        [expr {[dict get [ab::shield rdrv $driver Y rise 25.0 {0.1}] ohm] * $ln2 / 1e6}] \
        [expr {[dict get [ab::shield rdrv $driver Y rise 0.5 {0.1}] ohm] * $ln2 / 1e6}] \
        [expr {[dict get [ab::shield rdrv $driver Y rise 40.0 {0.5}] ohm] * $ln2 / 1e6}]
} -match near -result {0.005 0.005 0.004 0.009}

test shield-rdrv-8 {a table of one load point has no slope} -body {
    set arc [dict create related_pin A timing_sense negative_unate \
        cell_rise {index_1 {0.1 0.5} index_2 {1.0} values {{0.02} {0.05}}} cell_fall [Table 0.004]]
    ab::shield rdrv [Driver [list $arc]] Y rise 1.0 {0.1}
} -returnCodes error -result {Y A/negative_unate cell_rise: one load point, so the table has no slope against load}

test shield-rdrv-9 {a delay that falls with load is refused} -body {
    ab::shield rdrv [Driver [list [Arc A -0.001]]] Y rise 10.0 {0.1}
} -returnCodes error -match glob -result {Y A/negative_unate cell_rise: delay does not grow with load*}

test shield-rdrv-10 {an unknown output and an unknown edge are refused} -body {
    set driver [Driver [list [Arc A 0.004]]]
    list [catch {ab::shield rdrv $driver Z rise 10.0 {0.1}} one] $one \
        [catch {ab::shield rdrv $driver Y up 10.0 {0.1}} two] $two \
        [catch {ab::shield rdrv $driver Y rise 10.0 {}} three] $three
} -result {1 {no output Z (accepted: Y)} 1 {unknown edge up (accepted: rise, fall)} 1 {ab::shield rdrv: no input slew given}}

# ==============================================================================
# Playback slews
# ==============================================================================

proc SlewArc {slews} {
    set table [dict create index_1 $slews index_2 {1.0 2.0} values [lmap slew $slews {list 0.1 0.2}]]
    return [dict create related_pin A timing_sense positive_unate cell_rise $table cell_fall $table]
}

test shield-slews-1 {second and second-to-last of seven slews} -body {
    ab::shield slews [Driver [list [SlewArc {0.01 0.02 0.05 0.1 0.3 0.6 1.5}]]] Y
} -result {A/positive_unate {rise {0.02 0.6} fall {0.02 0.6}}}

test shield-slews-2 {three slews below the limit give their middle one, two and one give the first} -body {
    lmap slews {{0.01 0.05 0.3} {0.01 1.5} {0.05}} {
        dict get [ab::shield slews [Driver [list [SlewArc $slews]]] Y] A/positive_unate rise
    }
} -result {{0.05 0.3} 0.01 0.05}

test shield-slews-3 {nand3_1 at tt, A to Y: the second slew and the last below the 1.5 ns limit} -body {
    dict get [ab::shield slews [ab::shield driver $ab::root tt nand3_1] Y] A/negative_unate
} -match near -result {rise {0.0230506 1.0753715} fall {0.0230506 1.0753715}}

test shield-slews-4 {an index_1 that runs past the limit gives the point below it} -body {
    dict get [ab::shield slews [Driver [list [SlewArc {0.01 0.0281727 0.0794 0.63 1.2 3.39 5.0}]]] Y] \
        A/positive_unate fall
} -result {0.0281727 1.2}

test shield-slews-5 {a point exactly at the limit is not taken} -body {
    dict get [ab::shield slews [Driver [list [SlewArc {0.01 0.05 0.6 1.5 3.0}]]] Y] A/positive_unate rise
} -result {0.05 0.6}

test shield-slews-6 {a table whose only point below the limit is the first gives that one slew} -body {
    dict get [ab::shield slews [Driver [list [SlewArc {0.01 1.5 3.0}]]] Y] A/positive_unate rise
} -result 0.01

test shield-slews-7 {a table with no point below the limit fails} -body {
    ab::shield slews [Driver [list [SlewArc {1.5 3.0}]]] Y
} -returnCodes error -result {Y A/positive_unate cell_rise: no input slew of index_1 lies below default_max_transition 1.5 ns}

# The ss grid of nand3_1 runs to 5 ns, and the limit of the header is 1.5 ns.
test shield-slews-8 {nand3_1 at ss stays at or below 1.5 ns} -body {
    set driver [ab::shield driver $ab::root ss nand3_1]
    set index [dict get [lindex [dict get $driver Y arcs] 0] cell_rise index_1]
    list [expr {[lindex $index end] > 1.5}] [dict get $driver Y max_transition] \
        [dict get [ab::shield slews $driver Y] A/negative_unate rise]
} -match near -result {1 1.5 {0.0281727 1.2023655}}

# ==============================================================================
# Kit tables and the smaller limit
# ==============================================================================

# Hand figures from the kit Liberty sky130_fd_sc_hd__ss_100C_1v60.lib:
# clkbuf_8 X max_capacitance 0.585947 pF, default_max_transition 1.5 ns.
test shield-kit-1 {clkbuf_8 at ss from the kit Liberty in ns and fF} -body {
    set driver [ab::shield kit [ab::kit open -corner ss] clkbuf_8]
    set arc [lindex [dict get $driver X arcs] 0]
    list [dict keys $driver] [dict get $driver X max_capacitance] [dict get $driver X max_transition] \
        [dict get $arc related_pin] [llength [dict get $arc cell_rise index_1]]
} -match near -result {X 585.947 1.5 A 7}

test shield-drive-1 {the own tables where the cell is written, the kit's where it is left out} -body {
    set ss [ab::kit open -corner ss]
    list [dict get [ab::shield drive $ab::root $ss nand3_1] tables] \
        [dict get [ab::shield drive $ab::root $ss clkbuf_8] tables] \
        [dict get [ab::shield drive $ab::root $ss clkbuf_8] library X max_capacitance]
} -match near -result {own kit-only 585.947}

# nand3_1 Y: own 136.818 fF and kit 146.494 fF at tt, own 82.726 fF and kit
# 63.181 fF at ss
test shield-drive-2 {the smaller of the own and the kit max_capacitance, each the smaller at one corner} -body {
    lmap corner {tt ss} {
        set drive [ab::shield drive $ab::root [ab::kit open -corner $corner] nand3_1]
        set own [ab::shield driver $ab::root $corner nand3_1]
        list [format %.3f [dict get $drive library Y max_capacitance]] [format %.3f [dict get $own Y max_capacitance]]
    }
} -result {{136.818 136.818} {63.181 82.726}}

test shield-bounded-1 {unequal own and kit limits in both orders take the smaller} -body {
    set small [dict create Y [dict create max_capacitance 40.0 max_transition 1.5 arcs {}]]
    set large [dict create Y [dict create max_capacitance 50.0 max_transition 1.5 arcs {}]]
    list [dict get [ab::shield bounded $small $large] Y max_capacitance] \
        [dict get [ab::shield bounded $large $small] Y max_capacitance]
} -result {40.0 40.0}

test shield-bounded-2 {a kit driver without the own output fails} -body {
    ab::shield bounded [dict create Y {max_capacitance 40.0}] [dict create X {max_capacitance 50.0}]
} -returnCodes error -result {the kit Liberty has no output Y}

file delete -force $scratch
# ==============================================================================
# Ratio of a net
# ==============================================================================

test shield-every-1 {the class slews are those of every arc and both edges, once each} -body {
    set second [SlewArc {0.01 0.1 0.6 1.5}]
    dict set second related_pin B
    dict set second cell_fall [dict get [SlewArc {0.01 0.2 0.6 1.5}] cell_fall]
    ab::shield every [Driver [list [SlewArc {0.01 0.1 0.6 1.5}] $second]] Y
} -result {0.1 0.2 0.6}

# One 20 kohm resistor to a 10 fF pin is its own pi (R_pi 20 kohm, C_far
# 10 fF), and the driver's rise slope at 0.1 ns is 0.004 ns/fF, so rho is
# 20000 / (4000 / ln 2).
test shield-ratio-1 {rho of a one-resistor net against a hand calculation, the smaller slope taken} -body {
    set net [ab::net create one u0:Y sky130_fd_sc_hd__nand3_1]
    ab::net load net [ab::net segment net u0:Y 20000.0 0.0] u1:A sky130_fd_sc_hd__nand2_1
    set figure [ab::shield ratio [Driver [list [Arc A 0.004]]] Y rise $net {u1:A 10.0} {0.5 0.1}]
    list [format %.6f [dict get $figure y1]] [format %.3f [dict get $figure rpi]] \
        [format %.6f [dict get $figure rho]] [format %.6f [expr {20000.0 / (4000.0 / $ln2)}]]
} -result {10.000000 20000.000 3.465736 3.465736}

test shield-ratio-2 {a net whose load has no capacitance given fails} -body {
    set net [ab::net create one u0:Y sky130_fd_sc_hd__nand3_1]
    ab::net load net [ab::net segment net u0:Y 20000.0 0.0] u1:A sky130_fd_sc_hd__nand2_1
    ab::shield ratio [Driver [list [Arc A 0.004]]] Y rise $net {}
} -returnCodes error -match glob -result *

cleanupTests
