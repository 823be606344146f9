# ------------------------------------------------------------------------------
# spef.tcl    SPEF reader, header and tokens
# ------------------------------------------------------------------------------

namespace eval ab::spef {
    namespace ensemble create -map {
        read  ::ab::spef::read
        parse ::ab::spef::parse
        write ::ab::spefwrite::write
        check ::ab::tree::check
    }

    # accepted units and their factor to ns, fF, ohm and henry
    variable units {
        *T_UNIT {NS    1.0  PS   1e-3}
        *C_UNIT {FF    1.0  PF   1e3}
        *R_UNIT {OHM   1.0  KOHM 1e3}
        *L_UNIT {HENRY 1.0  MH   1e-3 UH 1e-6}
    }

    # header keywords that must come before the first net
    variable required {*SPEF *DESIGN *T_UNIT *C_UNIT *R_UNIT}

    # sections between the header and the nets, in file order
    variable stages {header *NAME_MAP *POWER_NETS *GROUND_NETS *PORTS nets}

}

# ==============================================================================
# Reader
# ==============================================================================
# A file is a dict: design, nets (list of net dicts) and reduced (list of
# reduced net dicts). A net holds name, driver, pins (pin -> type, direction,
# cell), caps (node -> fF) and resistors (list of node node ohm). A reduced
# net holds name, driver, cell, cnear, rpi, cfar and loads (pin -> ns).
# Every statement must sit on one line, and anything that cannot be read
# exactly is refused with the file and line.

proc ab::spef::read {path} {
    if {![file isfile $path] || ![file readable $path]} {
        ab::refuse "$path: cannot read the file (missing or not readable)"
    }
    return [parse [ab::slurp $path] $path]
}

proc ab::spef::parse {text {origin "SPEF text"}} {
    set file   [dict create design "" nets {} reduced {}]
    set header [dict create]
    set scales [dict create]
    set map    [dict create]
    set names  [dict create]
    set stage  header
    set open   {}

    lassign [Lines $text $origin] lines last
    foreach {line tokens} $lines {
        set where $origin:$line
        set kind [Kind [lindex $tokens 0] $where]
        if {$open ne ""} {
            InsideNet open file $tokens $kind $line $origin $map $scales
            continue
        }
        switch -- $kind {
            header {
                HeaderKeyword header file scales $stage $tokens $line $where
            }
            section {
                set stage [SectionKeyword $header $stage $tokens $map $where]
            }
            net {
                set open [NetKeyword names $header $stage $tokens $line $where $map]
                set stage nets
            }
            default {
                OuterLine map $stage $tokens $kind $where
            }
        }
    }

    EndOfFile $open $stage $header $origin $last
    return $file
}

# kind of a keyword that is read
proc ab::spef::Kind {keyword where} {
    set kind [KeywordKind $keyword]
    if {$kind eq "unread"} {
        ab::refuse "$where: [Unread $keyword]"
    }
    if {$kind eq "unknown"} {
        ab::refuse "$where: unknown keyword $keyword"
    }
    return $kind
}

# a line of an open net, up to its *END
proc ab::spef::InsideNet {openVar fileVar tokens kind line origin map scales} {
    upvar 1 $openVar open $fileVar file
    set where $origin:$line
    set keyword [lindex $tokens 0]
    if {$kind eq "net"} {
        ab::refuse "$where: net [dict get $open net name] (line [dict get $open line]) has no *END before $keyword"
    }
    if {$keyword eq "*END"} {
        Length $tokens 1 $where
        if {[dict get $open kind] eq "net"} {
            dict lappend file nets [FinishNet $open $origin]
        } else {
            dict lappend file reduced [FinishReduced $open $origin $line]
        }
        set open {}
    } elseif {[dict get $open kind] eq "net"} {
        NetLine open $tokens $kind $line $where $map $scales
    } else {
        ReducedLine open $tokens $kind $line $where $map $scales
    }
}

# a header line, once each and before any section
proc ab::spef::HeaderKeyword {headerVar fileVar scalesVar stage tokens line where} {
    upvar 1 $headerVar header $fileVar file $scalesVar scales
    set keyword [lindex $tokens 0]
    if {$stage ne "header"} {
        ab::refuse "$where: header keyword $keyword is in the wrong place, [Stage $stage]"
    }
    if {[dict exists $header $keyword]} {
        ab::refuse "$where: $keyword given twice (first on line [dict get $header $keyword])"
    }
    dict set header $keyword $line
    HeaderLine $tokens $where file scales
}

# the start of a section; returns the new stage
proc ab::spef::SectionKeyword {header stage tokens map where} {
    variable stages
    set keyword [lindex $tokens 0]
    if {[lsearch $stages $keyword] <= [lsearch $stages $stage]} {
        ab::refuse "$where: section $keyword is in the wrong place, [Stage $stage]"
    }
    if {$stage eq "header"} {
        Complete $header $where
    }
    if {$keyword in {*POWER_NETS *GROUND_NETS}} {
        foreach token [lrange $tokens 1 end] {
            Name $token $map $where
        }
    } else {
        Length $tokens 1 $where
    }
    return $keyword
}

# the *D_NET or *R_NET line of a net; returns the open net
proc ab::spef::NetKeyword {namesVar header stage tokens line where map} {
    upvar 1 $namesVar names
    if {$stage eq "header"} {
        Complete $header $where
    }
    set open [OpenNet $tokens $line $where $map]
    set name "[lindex $tokens 0] [dict get $open net name]"
    if {[dict exists $names $name]} {
        ab::refuse "$where: $name given twice (first on line [dict get $names $name])"
    }
    dict set names $name $line
    return $open
}

proc ab::spef::EndOfFile {open stage header origin last} {
    if {$open ne ""} {
        ab::refuse "$origin:$last: net [dict get $open net name] (line [dict get $open line]) has no *END"
    }
    if {$stage eq "header"} {
        Complete $header $origin:$last
    }
}

# ==============================================================================
# Lines and tokens
# ==============================================================================
# Comments are blanked with their newlines kept, so that every statement
# keeps its line number. A quoted string and an escaped character are
# skipped whole, so that "//" inside either does not start a comment.

proc ab::spef::Lines {text origin} {
    set pattern {\\.|"(?:[^"\\\n]|\\.)*"|//[^\n]*|/\*(?:[^*]|\*+[^*/])*\*+/}
    set clean ""
    set position 0
    foreach range [regexp -all -indices -inline $pattern $text] {
        lassign $range first final
        set match [string range $text $first $final]
        if {[string index $match 0] ne "/"} continue
        append clean [string range $text $position [expr {$first - 1}]] [regsub -all {[^\n]} $match " "]
        set position [expr {$final + 1}]
    }
    append clean [string range $text $position end]

    set lines {}
    set line 0
    set last 1
    foreach row [split $clean \n] {
        incr line
        set tokens [regexp -all -inline {"(?:[^"\\]|\\.)*"|(?:[^\s"\\]|\\.)+|\S} $row]
        if {![llength $tokens]} continue
        foreach token $tokens {
            if {$token in {\" \\}} {
                ab::refuse "$origin:$line: unmatched $token"
            }
            if {[string first /* $token] >= 0 && [string index $token 0] ne "\""} {
                ab::refuse "$origin:$line: comment /* is not closed"
            }
        }
        lappend lines $line $tokens
        set last $line
    }
    return [list $lines $last]
}

proc ab::spef::KeywordKind {token} {
    if {![regexp {^\*[A-Za-z_][A-Za-z_0-9]*$} $token]} {
        return data
    }
    switch -- $token {
        *SPEF - *DESIGN - *DATE - *VENDOR - *PROGRAM - *VERSION - *DESIGN_FLOW -
        *DIVIDER - *DELIMITER - *BUS_DELIMITER -
        *T_UNIT - *C_UNIT - *R_UNIT - *L_UNIT           {return header}
        *NAME_MAP - *POWER_NETS - *GROUND_NETS - *PORTS {return section}
        *D_NET - *R_NET                                  {return net}
        *CONN - *CAP - *RES - *I - *P - *N - *V          {return part}
        *DRIVER - *CELL - *C2_R1_C1 - *LOADS - *RC       {return part}
        *END - *C - *L - *S - *D                         {return part}
        *INDUC - *Q - *K - *DEFINE - *PDEFINE -
        *PHYSICAL_PORTS - *D_PNET - *R_PNET              {return unread}
    }
    return unknown
}

proc ab::spef::Unread {keyword} {
    switch -- $keyword {
        *INDUC          {set what "inductance"}
        *Q - *K         {set what "a pole-residue description"}
        *DEFINE -
        *PDEFINE        {set what "a hierarchical SPEF"}
        *PHYSICAL_PORTS {set what "a physical port"}
        default         {set what "a physical net"}
    }
    return "$what ($keyword) is not read"
}

proc ab::spef::Length {tokens count where} {
    if {[llength $tokens] != $count} {
        ab::refuse "$where: expected $count fields, found [llength $tokens]: [join $tokens]"
    }
}

proc ab::spef::Stage {stage} {
    switch -- $stage {
        header  {return "in the header"}
        nets    {return "after the first net"}
        default {return "after $stage"}
    }
}

proc ab::spef::Quoted {token where} {
    if {![regexp {^"(.*)"$} $token -> text]} {
        ab::refuse "$where: expected a quoted string, found $token"
    }
    return $text
}

# a name as written, with a name map index (*12, *12:5, *12:A) expanded
proc ab::spef::Name {token map where} {
    if {[string index $token 0] eq "\"" || $token eq ""} {
        ab::refuse "$where: expected a name, found $token"
    }
    if {[string index $token 0] ne "*"} {
        return $token
    }
    if {![regexp {^\*([0-9]+)(:.*)?$} $token -> index rest]} {
        ab::refuse "$where: expected a name, found $token"
    }
    if {![dict exists $map $index]} {
        ab::refuse "$where: name map index *$index is not defined"
    }
    return [dict get $map $index]$rest
}

# a single number of the file times SCALE; WHAT names it in messages
proc ab::spef::Value {token what where {scale 1.0}} {
    set parts [split $token :]
    if {[llength $parts] == 3 && "" ni [lmap part $parts {ab::number $part}]} {
        ab::refuse "$where: $what $token is a min:typ:max triple; only single values are read"
    }
    set value [ab::number $token]
    if {$value eq ""} {
        ab::refuse "$where: $what '$token' is not a number"
    }
    return [expr {$value * $scale + 0.0}]
}

# the running number of a *CAP or *RES line
proc ab::spef::Index {token where} {
    if {![regexp {^[0-9]+$} $token]} {
        ab::refuse "$where: expected a line number, found $token"
    }
}

# a value that may not be negative
proc ab::spef::Amount {token what where {scale 1.0}} {
    set value [Value $token $what $where $scale]
    if {$value < 0.0} {
        ab::refuse "$where: $what is negative ($token)"
    }
    return $value
}

# ==============================================================================
# Header and sections
# ==============================================================================

proc ab::spef::HeaderLine {tokens where fileVar scalesVar} {
    upvar 1 $fileVar file $scalesVar scales
    variable units
    set keyword [lindex $tokens 0]
    switch -- $keyword {
        *SPEF - *DATE - *VENDOR - *PROGRAM - *VERSION {
            Length $tokens 2 $where
            Quoted [lindex $tokens 1] $where
        }
        *DESIGN {
            Length $tokens 2 $where
            dict set file design [Quoted [lindex $tokens 1] $where]
        }
        *DESIGN_FLOW {
            if {[llength $tokens] < 2} {
                ab::refuse "$where: *DESIGN_FLOW takes at least one quoted string"
            }
            # The pin capacitance is added from Liberty, so a file that
            # holds it already would count it twice.
            foreach token [lrange $tokens 1 end] {
                set flow [Quoted $token $where]
                if {[string match "PIN_CAP *" $flow] && $flow ne "PIN_CAP NONE"} {
                    ab::refuse "$where: *DESIGN_FLOW \"$flow\" is not read, only PIN_CAP NONE, because the pin capacitance is added from Liberty"
                }
            }
        }
        *DIVIDER {
            Length $tokens 2 $where
            if {[lindex $tokens 1] ni {. / | :}} {
                ab::refuse "$where: hierarchy divider [lindex $tokens 1] is not one of . / | :"
            }
        }
        *DELIMITER {
            # Pins are kept as inst:pin and internal nodes as net:N, which
            # holds only for the colon.
            Length $tokens 2 $where
            if {[lindex $tokens 1] ne ":"} {
                ab::refuse "$where: pin delimiter [lindex $tokens 1] is not read, only :"
            }
        }
        *BUS_DELIMITER {
            if {[llength $tokens] ni {2 3}} {
                Length $tokens 3 $where
            }
            lassign $tokens -> prefix suffix
            # OpenRCX writes the pair as one word ([])
            if {[llength $tokens] == 2 && [string length $prefix] == 2} {
                set suffix [string index $prefix 1]
                set prefix [string index $prefix 0]
            }
            if {$prefix ni {[ \{ ( <} || ($suffix ne "" && $suffix ni {] \} ) >})} {
                ab::refuse "$where: bus delimiter [join [lrange $tokens 1 end]] is not a bracket pair"
            }
        }
        default {
            Length $tokens 3 $where
            lassign $tokens -> multiplier unit
            set factors [dict get $units $keyword]
            set unit [string toupper $unit]
            if {![dict exists $factors $unit]} {
                ab::refuse "$where: unit [lindex $tokens 2] of $keyword is not known (accepted: [join [dict keys $factors] {, }])"
            }
            set multiplier [Amount $multiplier "$keyword multiplier" $where]
            if {$multiplier == 0.0} {
                ab::refuse "$where: $keyword multiplier is zero"
            }
            dict set scales $keyword [expr {$multiplier * [dict get $factors $unit]}]
        }
    }
}

proc ab::spef::Complete {header where} {
    variable required
    foreach keyword $required {
        if {![dict exists $header $keyword]} {
            ab::refuse "$where: the header has no $keyword, which must come before the first net ([join $required {, }])"
        }
    }
}

# name map entries, power and ground net names, and ports
proc ab::spef::OuterLine {mapVar stage tokens kind where} {
    upvar 1 $mapVar map
    if {$kind eq "part"} {
        ab::refuse "$where: [lindex $tokens 0] is in the wrong place, outside a net"
    }
    switch -- $stage {
        *NAME_MAP {
            Length $tokens 2 $where
            lassign $tokens index name
            if {![regexp {^\*([0-9]+)$} $index -> index]} {
                ab::refuse "$where: name map entry $index is not of the form *N"
            }
            if {[dict exists $map $index]} {
                ab::refuse "$where: name map index *$index is given twice"
            }
            # A quoted name is taken without its quotes, unless a space in
            # it would split it when written back.
            if {[string index $name 0] eq "\""} {
                set name [Quoted $name $where]
                if {[regexp {\s} $name]} {
                    ab::refuse "$where: mapped name \"$name\" holds a space, which is not read"
                }
            }
            dict set map $index $name
        }
        *POWER_NETS - *GROUND_NETS {
            foreach token $tokens {
                Name $token $map $where
            }
        }
        *PORTS {
            if {[llength $tokens] < 2} {
                ab::refuse "$where: a port takes a name and a direction: [join $tokens]"
            }
            Name [lindex $tokens 0] $map $where
            if {[lindex $tokens 1] ni {I O B}} {
                ab::refuse "$where: direction [lindex $tokens 1] is not I, O or B"
            }
            Attributes [lrange $tokens 2 end] $map $where
        }
        default {
            ab::refuse "$where: line outside any section where it belongs: [join $tokens]"
        }
    }
}

# *C x y, *L cap, *S slew slew and *D cell, in any order; returns the cell
proc ab::spef::Attributes {tokens map where} {
    set fields {*C 2 *L 1 *S 2 *D 1}
    set seen {}
    set cell ""
    set position 0
    while {$position < [llength $tokens]} {
        set attribute [lindex $tokens $position]
        if {![dict exists $fields $attribute]} {
            ab::refuse "$where: unexpected $attribute in the pin attributes"
        }
        if {$attribute in $seen} {
            ab::refuse "$where: attribute $attribute given twice"
        }
        lappend seen $attribute
        set count [dict get $fields $attribute]
        set values [lrange $tokens $position+1 $position+$count]
        if {[llength $values] < $count} {
            ab::refuse "$where: $attribute takes $count values"
        }
        foreach value $values {
            switch -- $attribute {
                *C {Value $value "coordinate" $where}
                *L {Amount $value "load capacitance" $where}
                *S {Amount $value "slew" $where}
                *D {set cell [Name $value $map $where]}
            }
        }
        incr position [expr {$count + 1}]
    }
    return $cell
}

namespace eval ab::spefnet {}
namespace eval ab::spef {
    namespace path {::ab::spefnet ::ab::tree}
}
