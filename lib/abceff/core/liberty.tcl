# ------------------------------------------------------------------------------
# liberty.tcl    Liberty reader and writer
# ------------------------------------------------------------------------------

namespace eval ab {}
namespace eval ab::liberty {
    namespace export parse groups group attr attrs table unit farads lookup write format_table
    namespace ensemble create

    # header attributes that an own library repeats from the kit
    variable units {
        time_unit voltage_unit current_unit pulling_resistance_unit leakage_power_unit
    }
    variable conventions {
        input_threshold_pct_rise      input_threshold_pct_fall
        output_threshold_pct_rise     output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library
        nom_process nom_temperature nom_voltage
        default_max_transition
    }
}

# ==============================================================================
# Reader
# ==============================================================================
# A group is a dict: type, args (list), attrs (list of name value pairs, in
# file order, complex attributes keep their argument list as value) and groups
# (list of child groups). parse returns a pseudo group of type "file".

proc ab::liberty::parse {text {origin "liberty text"}} {
    # comments and line continuations
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\r?\n} $text " " text

    set tokens [regexp -all -inline {"(?:[^"\\]|\\.)*"|[^\s:;(){},"]+|[:;(){},]|\S} $text]
    foreach token $tokens {
        if {$token eq "\""} {
            error "$origin: a quote is not closed"
        }
    }
    set position 0
    set top [dict create type file args {} attrs {} groups {}]
    set children {}
    while {$position < [llength $tokens]} {
        lappend children [ParseStatement $tokens position $origin]
    }
    foreach child $children {
        if {[dict get $child kind] ne "group"} {
            error "$origin: statement outside any group: [dict get $child name]"
        }
        dict lappend top groups [dict remove $child kind]
    }
    return $top
}

proc ab::liberty::Unquote {token} {
    if {[string index $token 0] eq "\""} {
        return [string range $token 1 end-1]
    }
    return $token
}

proc ab::liberty::ParseStatement {tokens positionVar origin} {
    upvar 1 $positionVar position
    set name [lindex $tokens $position]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_.]*$} $name]} {
        error "$origin: expected a name, found '$name' at token $position"
    }
    incr position
    set next [lindex $tokens $position]

    # simple attribute: name : value ;
    if {$next eq ":"} {
        incr position
        set value {}
        while {$position < [llength $tokens] && [lindex $tokens $position] ne ";"} {
            set token [lindex $tokens $position]
            if {$token in {"\{" "\}" ":"}} {
                error "$origin: attribute $name is not closed by ';'"
            }
            lappend value [Unquote $token]
            incr position
        }
        if {$position >= [llength $tokens]} {
            error "$origin: attribute $name runs to the end of the text"
        }
        incr position
        return [dict create kind attr name $name value [join $value " "]]
    }

    # group or complex attribute: name ( args ) { ... } or ;
    if {$next ne "("} {
        error "$origin: expected ':' or '(' after $name, found '$next'"
    }
    incr position
    set arguments {}
    while {1} {
        if {$position >= [llength $tokens]} {
            error "$origin: argument list of $name runs to the end of the text"
        }
        set token [lindex $tokens $position]
        incr position
        if {$token eq ")"} break
        if {$token eq ","} continue
        if {$token in {"\{" "\}" ";" ":" "("}} {
            error "$origin: unexpected '$token' in the arguments of $name"
        }
        lappend arguments [Unquote $token]
    }
    set next [lindex $tokens $position]
    if {$next eq ";"} {
        incr position
        return [dict create kind attr name $name value $arguments]
    }
    if {$next ne "\{"} {
        # a complex attribute may end at a closing brace without ';'
        if {$next eq "\}"} {
            return [dict create kind attr name $name value $arguments]
        }
        error "$origin: expected '\{' or ';' after $name (...), found '$next'"
    }
    incr position
    set group [dict create kind group type $name args $arguments attrs {} groups {}]
    while {1} {
        if {$position >= [llength $tokens]} {
            error "$origin: group $name ([join $arguments ,]) is not closed"
        }
        if {[lindex $tokens $position] eq "\}"} {
            incr position
            break
        }
        set child [ParseStatement $tokens position $origin]
        if {[dict get $child kind] eq "attr"} {
            dict lappend group attrs [dict get $child name] [dict get $child value]
        } else {
            dict lappend group groups [dict remove $child kind]
        }
    }
    return $group
}

# ==============================================================================
# Accessors
# ==============================================================================

# child groups of one type, optionally with a given first argument
proc ab::liberty::groups {group type {name ""}} {
    set found {}
    foreach child [dict get $group groups] {
        if {[dict get $child type] ne $type} continue
        if {$name ne "" && [lindex [dict get $child args] 0] ne $name} continue
        lappend found $child
    }
    return $found
}

proc ab::liberty::group {group type {name ""}} {
    set found [groups $group $type $name]
    if {[llength $found] == 0} {
        error "no $type group[expr {$name ne "" ? " ($name)" : ""}] in [dict get $group type] ([join [dict get $group args] ,])"
    }
    return [lindex $found 0]
}

# value of an attribute; error when it is missing and no default is given
proc ab::liberty::attr {group name args} {
    foreach {key value} [dict get $group attrs] {
        if {$key eq $name} {
            return $value
        }
    }
    if {[llength $args]} {
        return [lindex $args 0]
    }
    error "attribute $name missing in [dict get $group type] ([join [dict get $group args] ,])"
}

# every value of a repeated attribute
proc ab::liberty::attrs {group name} {
    set values {}
    foreach {key value} [dict get $group attrs] {
        if {$key eq $name} {
            lappend values $value
        }
    }
    return $values
}

# a table group as a dict: index_1, index_2 (lists of numbers) and values
# (list of rows). A table with one axis gets an index_2 of one point.
proc ab::liberty::table {group} {
    set what "[dict get $group type] ([join [dict get $group args] ,])"
    set index1 [Numbers [attr $group index_1] $what]
    set index2 [Numbers [attr $group index_2 {0}] $what]
    set rows {}
    foreach row [attr $group values] {
        lappend rows [Numbers [list $row] $what]
    }
    if {[llength $rows] == 1 && [llength $index1] > 1 && [llength $index2] == 1} {
        set rows [lmap value [lindex $rows 0] {list $value}]
    }
    if {[llength $rows] != [llength $index1]} {
        error "$what: [llength $rows] rows for [llength $index1] index_1 points"
    }
    foreach row $rows {
        if {[llength $row] != [llength $index2]} {
            error "$what: a row of [llength $row] values for [llength $index2] index_2 points"
        }
    }
    return [dict create index_1 $index1 index_2 $index2 values $rows]
}

proc ab::liberty::Numbers {arguments what} {
    set numbers {}
    foreach argument $arguments {
        foreach item [split $argument ", "] {
            if {$item eq ""} continue
            set value [ab::number $item]
            if {$value eq ""} {
                error "$what: '$item' is not a number"
            }
            lappend numbers $value
        }
    }
    return $numbers
}

# ==============================================================================
# Units
# ==============================================================================

# unit UNIT BASE ORIGIN
#   The SI value of a unit attribute: seconds in "1ns" with base s, ohm in
#   "1kohm" with base ohm. The prefix is case sensitive (m is milli, M is no
#   Liberty prefix), the base is not.
proc ab::liberty::unit {unit base origin} {
    set prefixes {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 "" 1 k 1e3}
    if {![regexp {^([0-9.eE+-]+)([A-Za-z]+)$} $unit -> text name]
            || [set number [ab::number $text]] eq ""} {
        error "$origin: unit '$unit' is not understood"
    }
    if {[string equal -nocase $name $base]} {
        set prefix ""
    } elseif {[string equal -nocase [string range $name 1 end] $base]
              && [dict exists $prefixes [string index $name 0]]} {
        set prefix [string index $name 0]
    } else {
        error "$origin: unit '$unit' is not understood"
    }
    return [expr {$number * [dict get $prefixes $prefix]}]
}

# farads in one capacitive_load_unit, the complex attribute {1.0 pf}
proc ab::liberty::farads {value origin} {
    if {[llength $value] != 2 || [set number [ab::number [lindex $value 0]]] eq ""} {
        error "$origin: capacitive_load_unit '$value' is not a scale and a unit"
    }
    return [expr {$number * [unit 1[lindex $value 1] f $origin]}]
}

# ==============================================================================
# Lookup
# ==============================================================================
# Bilinear on index_1 and index_2. Outside the grid the two nearest points of
# an axis are extrapolated linearly; an axis of one point is constant.

proc ab::liberty::lookup {table x y} {
    set index1 [dict get $table index_1]
    set index2 [dict get $table index_2]
    set values [dict get $table values]
    lassign [Bracket $index1 $x] i1 i2 u
    lassign [Bracket $index2 $y] j1 j2 v
    set v11 [lindex $values $i1 $j1]
    set v12 [lindex $values $i1 $j2]
    set v21 [lindex $values $i2 $j1]
    set v22 [lindex $values $i2 $j2]
    return [expr {(1 - $u) * (1 - $v) * $v11 + (1 - $u) * $v * $v12
                  + $u * (1 - $v) * $v21 + $u * $v * $v22}]
}

# the interval of an axis that holds (or is nearest to) x, and the fraction
proc ab::liberty::Bracket {axis x} {
    set count [llength $axis]
    if {$count == 0} {
        error "lookup on an empty axis"
    }
    if {$count == 1} {
        return [list 0 0 0.0]
    }
    set low 0
    while {$low < $count - 2 && $x > [lindex $axis [expr {$low + 1}]]} {
        incr low
    }
    set a [lindex $axis $low]
    set b [lindex $axis [expr {$low + 1}]]
    if {$b <= $a} {
        error "lookup axis is not increasing: $axis"
    }
    return [list $low [expr {$low + 1}] [expr {($x - $a) / double($b - $a)}]]
}

# ==============================================================================
# Writer
# ==============================================================================
# LIB is a dict:
#   name, comments (list of lines), header (dict, as ab::kit header gives),
#   cells (list of cell dicts: name area pg_pins pins)
# A pin dict holds name and direction; inputs add capacitance,
# rise_capacitance, fall_capacitance; outputs add function, max_capacitance
# and timing (list of dicts: related_pin timing_sense timing_type tables),
# tables being a dict of cell_rise cell_fall rise_transition fall_transition.

proc ab::liberty::write {lib} {
    set header [dict get $lib header]
    set out {}
    foreach line [dict get $lib comments] {
        lappend out "/* $line */"
    }
    lappend out "library (\"[dict get $lib name]\") \{"

    # units and conventions, as the kit header gives them
    lappend out "    technology (\"cmos\");"
    lappend out "    delay_model : \"table_lookup\";"
    foreach unit $::ab::liberty::units {
        lappend out [format "    %-34s : \"%s\";" $unit [dict get $header $unit]]
    }
    lassign [dict get $header capacitive_load_unit] scale unit
    lappend out "    capacitive_load_unit ($scale, \"$unit\");"
    foreach key $::ab::liberty::conventions {
        lappend out [format "    %-34s : %s;" $key [Number [dict get $header $key]]]
    }
    foreach {name voltage} [dict get $header voltage_map] {
        lappend out "    voltage_map (\"$name\", [Number $voltage]);"
    }
    set conditions [dict get $header operating_conditions]
    lappend out "    operating_conditions (\"[dict get $conditions name]\") \{"
    foreach key {process temperature voltage} {
        lappend out [format "        %-12s : %s;" $key [Number [dict get $conditions $key]]]
    }
    lappend out "        tree_type    : \"balanced_tree\";"
    lappend out "    \}"
    lappend out "    default_operating_conditions : \"[dict get $conditions name]\";"

    # one template for each grid
    set templates [dict create]
    foreach cell [dict get $lib cells] {
        foreach pin [dict get $cell pins] {
            if {![dict exists $pin timing]} continue
            foreach timing [dict get $pin timing] {
                dict for {kind table} [dict get $timing tables] {
                    set templateName [TemplateName $table]
                    if {![dict exists $templates $templateName]} {
                        dict set templates $templateName $table
                    }
                }
            }
        }
    }
    foreach templateName [lsort [dict keys $templates]] {
        set table [dict get $templates $templateName]
        lappend out "    lu_table_template (\"$templateName\") \{"
        lappend out "        variable_1 : \"input_net_transition\";"
        lappend out "        variable_2 : \"total_output_net_capacitance\";"
        lappend out "        index_1 (\"[NumberList [dict get $table index_1]]\");"
        lappend out "        index_2 (\"[NumberList [dict get $table index_2]]\");"
        lappend out "    \}"
    }

    foreach cell [dict get $lib cells] {
        lappend out {*}[Cell $cell]
    }
    lappend out "\}"
    return "[join $out \n]\n"
}

proc ab::liberty::Cell {cell} {
    set related [dict create]
    foreach {name type} [dict get $cell pg_pins] {
        dict set related $type $name
    }
    foreach type {primary_power primary_ground} {
        if {![dict exists $related $type]} {
            error "[dict get $cell name] has no $type pg_pin"
        }
    }
    set out {}
    lappend out "    cell (\"[dict get $cell name]\") \{"
    lappend out "        area : [Number [dict get $cell area]];"
    foreach {name type} [dict get $cell pg_pins] {
        lappend out "        pg_pin (\"$name\") \{"
        lappend out "            pg_type      : \"$type\";"
        lappend out "            voltage_name : \"$name\";"
        lappend out "        \}"
    }
    foreach pin [dict get $cell pins] {
        set name [dict get $pin name]
        lappend out "        pin (\"$name\") \{"
        lappend out "            direction          : \"[dict get $pin direction]\";"
        lappend out "            related_power_pin  : \"[dict get $related primary_power]\";"
        lappend out "            related_ground_pin : \"[dict get $related primary_ground]\";"
        if {[dict get $pin direction] eq "input"} {
            foreach key {capacitance rise_capacitance fall_capacitance} {
                lappend out [format "            %-18s : %s;" $key [Number [dict get $pin $key]]]
            }
        } else {
            lappend out "            function           : \"[dict get $pin function]\";"
            lappend out "            max_capacitance    : [Number [dict get $pin max_capacitance]];"
            foreach timing [dict get $pin timing] {
                lappend out "            timing () \{"
                lappend out "                related_pin  : \"[dict get $timing related_pin]\";"
                lappend out "                timing_sense : \"[dict get $timing timing_sense]\";"
                lappend out "                timing_type  : \"[dict get $timing timing_type]\";"
                foreach kind {cell_rise rise_transition cell_fall fall_transition} {
                    if {![dict exists $timing tables $kind]} continue
                    lappend out {*}[format_table $kind [dict get $timing tables $kind] "                "]
                }
                lappend out "            \}"
            }
        }
        lappend out "        \}"
    }
    lappend out "    \}"
    return $out
}

proc ab::liberty::format_table {kind table indent} {
    set out {}
    lappend out "$indent$kind (\"[TemplateName $table]\") \{"
    lappend out "$indent    index_1 (\"[NumberList [dict get $table index_1]]\");"
    lappend out "$indent    index_2 (\"[NumberList [dict get $table index_2]]\");"
    set rows [lmap row [dict get $table values] {format {"%s"} [NumberList $row]}]
    lappend out "$indent    values ([join $rows ", \\\n$indent            "]);"
    lappend out "$indent\}"
    return $out
}

# A template is named after the size of its grid and a digest of its points,
# so equal grids share one template and unequal ones never collide.
proc ab::liberty::TemplateName {table} {
    set index1 [dict get $table index_1]
    set index2 [dict get $table index_2]
    set text "[NumberList $index1];[NumberList $index2]"
    set crc 0
    foreach character [split $text ""] {
        scan $character %c code
        set crc [expr {($crc * 31 + $code) & 0xffffffff}]
    }
    return [format "grid_%dx%d_%08x" [llength $index1] [llength $index2] $crc]
}

proc ab::liberty::Number {value} {
    if {[string is double -strict $value]} {
        return [format %.10g $value]
    }
    return $value
}

proc ab::liberty::NumberList {values} {
    return [join [lmap value $values {format %.10g $value}] ", "]
}
