# ------------------------------------------------------------------------------
# cases.test    case-net shapes, classes and the committed set
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

set scratch [Scratch cases]
set root    $::ab::root
set kit     [ab::kit open -corner tt]
set nand2   sky130_fd_sc_hd__nand2_1
set nand3   sky130_fd_sc_hd__nand3_1
set ln2     [expr {log(2.0)}]

# ==============================================================================
# Helpers
# ==============================================================================

# A driver library whose delay grows by OHM times ln 2 with load, so its
# R_drv is OHM at every slew and load, and whose table corners all differ.
proc Linear {ohm maxcap} {
    set slope [expr {$ohm * $::ln2 * 1e-6}]
    set index2 {1.0 100.0 1000.0}
    set values {}
    foreach base {0.02 0.05} {
        lappend values [lmap load $index2 {expr {$base + $slope * $load}}]
    }
    set table [dict create index_1 {0.1 0.5} index_2 $index2 values $values]
    return [dict create Y [dict create max_capacitance $maxcap arcs [list [dict create \
        related_pin A timing_sense negative_unate cell_rise $table cell_fall $table]]]]
}

# one nand2_1 A receiver of 2 fF, one tt corner; OWN is the max_capacitance
# of the own library where the kit's MAXCAP is the smaller
proc Setup {ohm maxcap {fanouts {{1 10}}} {own ""}} {
    global kit nand2 nand3
    set pins [dict create]
    foreach edge {rise fall} {
        dict set pins [list tt $nand2 A $edge] [dict create capacitance 2.0 state {B 1} load 0.5 slew 0.05]
    }
    set setup [dict create pins $pins fanouts $fanouts \
        receivers [list [list [list $nand2 A] 10]] probes {1 2}]
    foreach layer {li1 met1 met2} {
        dict set setup wires $layer [ab::net wire $kit $layer]
    }
    if {$own eq ""} {
        set own $maxcap
    }
    dict set setup drivers [list $nand3 Y] tt [dict create \
        library [Linear $ohm $own] tables own maxcap $maxcap slews {0.1}]
    return $setup
}

proc Kits {} {
    set kits [dict create]
    foreach corner [ab::kit corners] {
        dict set kits $corner [ab::kit open -corner $corner]
    }
    return $kits
}

proc Bins {result} {
    return [lmap bin [dict get $result bins] {
        list [dict get $bin class] [dict get $bin layer] [format %.3g [dict get $bin reach]]
    }]
}

# committed index rows as dicts
proc Index {} {
    set lines [lmap line [split [string trim [Slurp [file join $::root tests cases nets index.csv]]] \n] {
        if {[string match #* $line]} continue
        set line
    }]
    set header [split [lindex $lines 0] ,]
    return [lmap line [lrange $lines 1 end] {
        set row [dict create]
        foreach column $header field [split $line ,] {
            dict set row $column $field
        }
        set row
    }]
}

# ==============================================================================
# Shapes
# ==============================================================================

test cases-shape-1 {a chain of two sinks puts them at half and at the whole length, in sections of at most 10 um} -body {
    set wire [ab::net wire $kit li1]
    set net [ab::net shape n u0:Y $nand3 chain 30.0 $wire [list [list u1:A $nand2] [list u2:A $nand2]]]
    set reduction [ab::pi reduce $net {u1:A 0.0 u2:A 0.0}]
    set elmoreHalf [dict get $reduction elmore u1:A]
    list [llength [lsearch -all -index 2 -real -not -exact [dict get $net resistors] 0.0]] \
        [format %.4f [ab::net length $net $wire]] \
        [expr {abs([dict get $reduction y1] - 30.0 * [dict get $wire fF]) < 1e-9}]
} -result {4 30.0000 1}

test cases-shape-2 {an H-tree splits three sinks two and one and halves its branches every second level} -body {
    set wire [ab::net wire $kit met1]
    set sinks [lmap index {1 2 3} {list u$index:A $nand2}]
    set net [ab::net shape n u0:Y $nand3 htree 8.0 $wire $sinks]
    # trunk 8, two branches of 4, two leaves of 4 under the first branch
    format %.4f [ab::net length $net $wire]
} -result 24.0000

test cases-shape-3 {an unknown shape is refused with the accepted ones} -body {
    ab::net shape n u0:Y $nand3 spiral 8.0 [ab::net wire $kit met1] [list [list u1:A $nand2]]
} -returnCodes error -result {unknown shape spiral (accepted: star, chain, comb, htree)}

# ==============================================================================
# Random stream
# ==============================================================================

test cases-random-1 {one seed text gives one stream, another text another} -body {
    ab::cases::Seed "1 a"
    set first [lmap index {1 2 3} {ab::cases::Uniform}]
    ab::cases::Seed "1 a"
    set again [lmap index {1 2 3} {ab::cases::Uniform}]
    ab::cases::Seed "2 a"
    set other [lmap index {1 2 3} {ab::cases::Uniform}]
    list [expr {$first eq $again}] [expr {$first ne $other}] \
        [expr {[tcl::mathfunc::min {*}$first] >= 0.0 && [tcl::mathfunc::max {*}$first] < 1.0}]
} -result {1 1 1}

# ==============================================================================
# Largest load of a class
# ==============================================================================

test cases-largest-1 {the largest total capacitance is picked with the larger probe last} -body {
    ab::cases::Best {{li1 chain 1 40.0} {li1 star 2 55.5}}
} -result 55.5

test cases-largest-2 {the largest total capacitance is picked with the larger probe first} -body {
    ab::cases::Best {{li1 star 2 55.5} {li1 chain 1 40.0}}
} -result 55.5

# ==============================================================================
# Layers and reach
# ==============================================================================
# A 10 kohm driver of 50 fF: an li1 chain at 50 fF reaches rho of about 2,
# met1 stays near 0.02. A 300 ohm driver of 900 fF: met1 reaches about 0.5.

test cases-layer-1 {a class that metal cannot reach is drawn in li1, one metal reaches in metal} -body {
    set result [ab::cases generate [Setup 10000.0 50.0] -seed 3]
    lrange [Bins $result] 0 2
} -match glob -result {{near-lumped metal *} {moderate li1 *} {shielded li1 *}}

test cases-layer-2 {a strong driver draws its moderate class in metal} -body {
    set result [ab::cases generate [Setup 300.0 900.0] -seed 3]
    lrange [Bins $result] 0 1
} -match glob -result {{near-lumped metal *} {moderate metal *}}

test cases-layer-3 {a class an li1 chain cannot reach at max_capacitance is unreachable with its largest rho} -body {
    set result [ab::cases generate [Setup 10000.0 30.0] -seed 3]
    set bin [lindex [dict get $result unreachable] 0]
    list [dict get $bin class] [dict get $bin edge] [expr {[dict get $bin reach] > 0.5 && [dict get $bin reach] < 2.0}]
} -result {strongly-shielded rise 1}

test cases-layer-4 {every reachable class holds four nets, two near its largest load, all within max_capacitance} -body {
    set result [ab::cases generate [Setup 10000.0 50.0] -seed 3]
    set problems {}
    foreach bin [dict get $result bins] {
        if {[dict get $bin layer] eq "unreachable"} continue
        if {[dict get $bin nets] < 4 || [dict get $bin near] < 2} {
            lappend problems $bin
        }
    }
    foreach net [dict get $result nets] {
        dict for {corner edges} [dict get $net figures] {
            dict for {edge figure} $edges {
                if {[dict get $figure counted] && [dict get $figure y1] > 50.0} {
                    lappend problems [dict get $net name]
                }
            }
        }
    }
    set problems
} -result {}

test cases-layer-5 {a reachable class short of four nets fails the run} -setup {
    set saved $ab::cases::attempts
    set ab::cases::attempts 20
} -body {
    # fanout 40 of 2 fF pins alone exceeds the 50 fF limit, so only the
    # near-largest draws of the probe fanouts fit
    ab::cases generate [Setup 10000.0 50.0 {{40 1}}] -seed 3
} -cleanup {
    set ab::cases::attempts $saved
} -returnCodes error -match glob -result {nand3_1 Y at tt, rise, near-lumped: 2 nets of 4 * after 20 draws}

# ==============================================================================
# Own and kit limits
# ==============================================================================
# The own library allows 50 fF and the kit 40 fF, so the net counts only up
# to 40 fF (design review R30).

test cases-limit-1 {a net between the kit's and the own max_capacitance is not counted} -body {
    set setup [Setup 10000.0 40.0 {{1 10}} 50.0]
    set probe [ab::cases::Probe $setup $nand3 Y li1 chain 1]
    set lines {}
    foreach total {39.9 45.0} {
        dict set probe scale [ab::cases::ScaleOf $setup $probe tt rise $total]
        set figure [dict get [ab::cases evaluate $setup $probe] tt rise]
        lappend lines [list [format %.1f [dict get $figure y1]] [dict get $figure within] \
            [dict get $figure counted] [ab::cases::Counted $figure] [dict get $figure tables]]
    }
    set lines
} -match glob -result {{39.9 1 1 * own} {45.0 0 0 {not counted} own}}

test cases-limit-2 {the generator fills every reachable class below the smaller limit} -body {
    set result [ab::cases generate [Setup 10000.0 40.0 {{1 10}} 50.0] -seed 3]
    set problems {}
    foreach bin [dict get $result bins] {
        if {[dict get $bin layer] ne "unreachable" && [dict get $bin nets] < 4} {
            lappend problems $bin
        }
    }
    set largest 0.0
    foreach net [dict get $result nets] {
        set figure [dict get $net figures tt rise]
        if {[dict get $figure counted]} {
            set largest [expr {max($largest, [dict get $figure y1])}]
        }
    }
    list $problems [expr {$largest <= 40.0}] [expr {$largest > 0.8 * 40.0}]
} -result {{} 1 1}

test cases-seed-1 {a seed that is not a whole number is refused} -body {
    ab::cases generate [Setup 10000.0 50.0] -seed 1.5
} -returnCodes error -result {ab::cases generate: -seed must be a whole number, not '1.5'}

# ==============================================================================
# MAC counts
# ==============================================================================

test cases-mac-1 {a garbled fanout line is refused with file and line} -body {
    Spit [file join $scratch fanout.csv] "# comment\nfanout,nets\n1,5\n2,x\n"
    ab::cases fanouts [file join $scratch fanout.csv]
} -returnCodes error -match glob -result {*fanout.csv:4: '2,x' is not a fanout and a count of nets}

test cases-mac-2 {receivers outside the own and supporting cells are not drawn} -body {
    lmap pair [ab::cases receivers [file join $root tests cases mac receivers.csv] [list $nand2]] {lindex $pair 0}
} -result {{sky130_fd_sc_hd__nand2_1 A} {sky130_fd_sc_hd__nand2_1 B}}

test cases-mac-3 {a receiver of no sinks is not drawn} -body {
    Spit [file join $scratch receivers.csv] [join [list cell,pin,count,share \
        $nand2,A,12,0.6 $nand3,C,0,0.0 $nand2,B,8,0.4] \n]\n
    ab::cases receivers [file join $scratch receivers.csv] [list $nand2 $nand3]
} -result {{{sky130_fd_sc_hd__nand2_1 A} 12} {{sky130_fd_sc_hd__nand2_1 B} 8}}

test cases-mac-4 {receivers of no sinks first and last are not drawn} -body {
    Spit [file join $scratch receivers.csv] [join [list cell,pin,count,share \
        $nand3,A,0,0.0 $nand2,A,12,0.6 $nand2,B,8,0.4 $nand3,C,0,0.0] \n]\n
    ab::cases receivers [file join $scratch receivers.csv] [list $nand2 $nand3]
} -result {{{sky130_fd_sc_hd__nand2_1 A} 12} {{sky130_fd_sc_hd__nand2_1 B} 8}}

# ==============================================================================
# Committed set
# ==============================================================================

test cases-committed-1 {no committed net counted at a corner exceeds the smaller of its driver's own and kit max_capacitance (design review R16, R30)} -body {
    set problems {}
    set count 0
    foreach row [Index] {
        foreach corner [ab::kit corners] {
            set drive [ab::shield drive $root [ab::kit open -corner $corner] [dict get $row cell]]
            if {[dict get $row tables_$corner] ne [dict get $drive tables]} {
                lappend problems "[dict get $row name] $corner tables"
            }
            foreach edge {rise fall} {
                if {[dict get $row class_${corner}_$edge] ni [ab::shield classes]} continue
                incr count
                set limit [dict get $drive library [dict get $row pin] max_capacitance]
                if {[dict get $row total_ff_${corner}_$edge] > $limit} {
                    lappend problems "[dict get $row name] $corner $edge"
                }
            }
        }
    }
    list [expr {$count > 0}] $problems
} -result {1 {}}

test cases-committed-2 {every strongly shielded clkbuf_8 net has rho at most 4 and fewer than 2,000 nodes (design review R15)} -body {
    set problems {}
    set count 0
    foreach row [Index] {
        if {[dict get $row cell] ne "sky130_fd_sc_hd__clkbuf_8"} continue
        foreach corner [ab::kit corners] {
            foreach edge {rise fall} {
                if {[dict get $row class_${corner}_$edge] ne "strongly-shielded"} continue
                incr count
                set spef [ab::spef read [file join $root tests cases nets [dict get $row name].spef]]
                set nodes [dict size [dict get [lindex [dict get $spef nets] 0] caps]]
                if {[dict get $row rho_${corner}_$edge] > 4.0 || $nodes >= 2000} {
                    lappend problems "[dict get $row name] $corner $edge"
                }
            }
        }
    }
    list [expr {$count >= 4}] $problems
} -result {1 {}}

test cases-committed-3 {every written driver, corner, edge and reachable class holds four counted nets, kit-only ones aside} -body {
    set text [Slurp [file join $root tests cases nets index.csv]]
    set counts [dict create]
    foreach row [Index] {
        foreach corner [ab::kit corners] {
            if {[dict get $row tables_$corner] ne "own"} continue
            foreach edge {rise fall} {
                set class [dict get $row class_${corner}_$edge]
                if {$class ni [ab::shield classes]} continue
                dict incr counts [list [ab::kit short [dict get $row cell]] [dict get $row pin] $corner $edge $class]
            }
        }
    }
    set problems {}
    foreach cell [ab::kit cells] {
        foreach corner [ab::kit corners] {
            set library [ab::shield driver $root $corner $cell]
            if {$library eq ""} continue
            foreach output [dict keys $library] {
                foreach edge {rise fall} {
                    foreach class [ab::shield classes] {
                        set key [list $cell $output $corner $edge $class]
                        if {[string first "# unreachable: [join $key " "]," $text] >= 0} continue
                        if {![dict exists $counts $key] || [dict get $counts $key] < 4} {
                            lappend problems $key
                        }
                    }
                }
            }
        }
    }
    set problems
} -result {}

test cases-committed-4 {removing a receiver cell's Liberty leaves another driver's nets unchanged (design review R14)} -setup {
    set copy [file join $scratch root]
    file mkdir $copy
    file copy [file join $root liberty] $copy
    foreach corner [ab::kit corners] {
        file delete [file join $copy liberty $corner $nand2.lib]
    }
} -body {
    set pins [ab::pins read [file join $root tests cases nets pins.csv]]
    set mac [file join $root tests cases mac]
    set texts {}
    foreach folder [list $root $copy] {
        set setup [ab::cases setup [Kits] nand3_1 [file join $mac fanout.csv] \
            [file join $mac receivers.csv] -root $folder]
        dict set setup pins $pins
        set result [ab::cases generate $setup -seed [ab::cases seed]]
        lappend texts [ab::cases files $kit $result [ab::kit corners] {}]
    }
    list [expr {[dict size [lindex $texts 0]] > 16}] [expr {[lindex $texts 0] eq [lindex $texts 1]}]
} -result {1 1}

# Every driver draws at every corner, a left-out one with the kit's tables
# (design review R32): mux2i_4 at both corners, fa_1 and clkbuf_8 at ss.
test cases-committed-5 {every driver output holds counted nets at both corners, kit-only where its cell is left out} -body {
    set found [dict create]
    foreach row [Index] {
        foreach corner [ab::kit corners] {
            foreach edge {rise fall} {
                if {[dict get $row class_${corner}_$edge] ni [ab::shield classes]} continue
                dict set found [list [ab::kit short [dict get $row cell]] [dict get $row pin] $corner] \
                    [dict get $row tables_$corner]
            }
        }
    }
    set problems {}
    foreach cell [ab::kit cells] {
        foreach corner [ab::kit corners] {
            set drive [ab::shield drive $root [ab::kit open -corner $corner] $cell]
            foreach output [dict keys [dict get $drive library]] {
                set key [list $cell $output $corner]
                if {![dict exists $found $key] || [dict get $found $key] ne [dict get $drive tables]} {
                    lappend problems $key
                }
            }
        }
    }
    list [lsort -unique [dict values $found]] $problems
} -result {{kit-only own} {}}

# A cell left out at ss draws its ss nets with the kit's slope in place of
# the own one, so the nets drawn for ss move wherever the two slopes class a
# candidate apart. Listed in signoff/pending as own:check:r32-left-out-nets.
test cases-left-1 {nand3_1 removed from the ss library in a copy keeps its nets and classes} -constraints listedMiss -setup {
    set copy [file join $scratch leftout]
    file delete -force $copy
    file mkdir $copy
    file copy [file join $root liberty] $copy
    if {![file exists [file join $copy liberty ss sky130_fd_sc_hd__nand3_1.lib]]} {
        error "the committed ss library holds no nand3_1 to remove"
    }
    file delete [file join $copy liberty ss sky130_fd_sc_hd__nand3_1.lib]
} -body {
    set pins [ab::pins read [file join $root tests cases nets pins.csv]]
    set mac [file join $root tests cases mac]
    set texts {}
    foreach folder [list $root $copy] {
        set setup [ab::cases setup [Kits] nand3_1 [file join $mac fanout.csv] \
            [file join $mac receivers.csv] -root $folder]
        dict set setup pins $pins
        set result [ab::cases generate $setup -seed [ab::cases seed]]
        set files [ab::cases files $kit $result [ab::kit corners] {}]
        dict set files index.csv [regsub -all {,(own|kit-only)(\n|$)} [dict get $files index.csv] {\2}]
        lappend texts $files
    }
    set differ [lmap name [dict keys [lindex $texts 0]] {
        if {[dict exists [lindex $texts 1] $name] && [dict get [lindex $texts 0] $name] eq [dict get [lindex $texts 1] $name]} continue
        set name
    }]
    list [dict size [lindex $texts 0]] [dict size [lindex $texts 1]] $differ
} -match glob -result {* * {}}

cleanupTests
file delete -force $scratch
