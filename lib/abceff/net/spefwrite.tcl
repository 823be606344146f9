# ------------------------------------------------------------------------------
# spefwrite.tcl    SPEF writer of D_NET and R_NET
# ------------------------------------------------------------------------------

namespace eval ab::spefwrite {
    namespace path ::ab::tree
}

# ==============================================================================
# Writer
# ==============================================================================
# Units are ns, fF and ohm. Every number goes through Number, so that
# write, read and write again gives the same bytes.

proc ab::spefwrite::write {design nets {reduced {}} {comments {}}} {
    set out {}
    foreach line $comments {
        lappend out "// $line"
    }
    lappend out \
        "*SPEF \"IEEE 1481-1998\"" \
        "*DESIGN \"$design\"" \
        "*DATE \"\"" \
        "*VENDOR \"abceff\"" \
        "*PROGRAM \"abceff\"" \
        "*VERSION \"0.1\"" \
        "*DESIGN_FLOW \"PIN_CAP NONE\"" \
        "*DIVIDER /" \
        "*DELIMITER :" \
        "*BUS_DELIMITER \[ \]" \
        "*T_UNIT 1 NS" \
        "*C_UNIT 1 FF" \
        "*R_UNIT 1 OHM" \
        "*L_UNIT 1 HENRY"

    foreach net $nets {
        check $net "SPEF of $design"
        lappend out "" {*}[WriteNet $net]
    }
    foreach net $reduced {
        check $net "SPEF of $design"
        lappend out "" {*}[WriteReduced $net]
    }
    return "[join $out \n]\n"
}

proc ab::spefwrite::WriteNet {net} {
    set total 0.0
    dict for {node value} [dict get $net caps] {
        set total [expr {$total + $value}]
    }
    set out [list "*D_NET [dict get $net name] [Number $total]" *CONN]
    dict for {pin attributes} [dict get $net pins] {
        set line "*[dict get $attributes type] $pin [dict get $attributes direction]"
        if {[dict get $attributes cell] ne ""} {
            append line " *D [dict get $attributes cell]"
        }
        lappend out $line
    }
    if {[dict size [dict get $net caps]]} {
        lappend out *CAP
        set index 0
        dict for {node value} [dict get $net caps] {
            lappend out "[incr index] $node [Number $value]"
        }
    }
    if {[llength [dict get $net resistors]]} {
        lappend out *RES
        set index 0
        foreach resistor [dict get $net resistors] {
            lassign $resistor first second value
            lappend out "[incr index] $first $second [Number $value]"
        }
    }
    lappend out *END
    return $out
}

proc ab::spefwrite::WriteReduced {net} {
    set near [dict get $net cnear]
    set far [dict get $net cfar]
    set out [list \
        "*R_NET [dict get $net name] [Number [expr {$near + $far}]]" \
        "*DRIVER [dict get $net driver]" \
        "*CELL [dict get $net cell]" \
        "*C2_R1_C1 [Number $near] [Number [dict get $net rpi]] [Number $far]" \
        *LOADS]
    dict for {pin delay} [dict get $net loads] {
        lappend out "*RC $pin [Number $delay]"
    }
    lappend out *END
    return $out
}

proc ab::spefwrite::Number {value} {
    return [format %.9g $value]
}
