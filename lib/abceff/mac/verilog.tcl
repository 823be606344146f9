# ------------------------------------------------------------------------------
# verilog.tcl    reader of flat structural Verilog
# ------------------------------------------------------------------------------

namespace eval ab::verilog {
    # one token of structural Verilog: escaped name, line comment, block
    # comment start, attribute start, line end, name, sized constant,
    # number, punctuation, and any other character, which is refused
    variable pattern {\\\S+|//[^\n]*|/\*|\(\*|\n|[A-Za-z_][A-Za-z0-9_$]*|[0-9]*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ?_]+|[0-9]+|[()\[\]{},;.:=#]|\S}

    # statements that a flat mapped netlist never holds
    variable unread {
        reg integer real parameter localparam defparam supply0 supply1 tri wand wor
        always initial function task generate specify module primitive
    }
}

# ==============================================================================
# Reader
# ==============================================================================
# A netlist is a dict:
#   path, module
#   ports      name -> direction, width, range ({msb lsb}, empty for a
#              scalar) and line
#   wires      name -> width, range and line
#   instances  name -> cell, line and pins (pin -> bits, most significant
#              first, empty for a pin left open)
#   assigns    list of {bit bit line}, each pair one net under two names
# A bit is a scalar name (x), a bus bit (x[3]) or a constant bit (1'b0,
# 1'b1, 1'bx, 1'bz). An escaped name keeps its backslash unless it is a
# plain name, so \acc[3] stays apart from bit 3 of a bus acc.

proc ab::verilog::read {path} {
    if {![file isfile $path] || ![file readable $path]} {
        ab::refuse "$path: cannot read the netlist (missing or not readable)"
    }
    return [parse [ab::slurp $path] $path]
}

proc ab::verilog::parse {text {origin "netlist text"}} {
    variable unread
    Tokens $text $origin stream
    set netlist [dict create path $origin module "" ports {} wires {} instances {} assigns {}]

    Expect stream module
    dict set netlist module [Identifier stream "a module name"]
    set header [Header stream]

    while {1} {
        set word [Peek stream]
        if {$word eq ""} {
            Fail stream "module [dict get $netlist module] has no endmodule"
        }
        if {$word eq "endmodule"} {
            Next stream
            break
        }
        if {$word in $unread} {
            Fail stream "statement '$word' is not read; a mapped netlist holds ports, wires, assigns and cell instances"
        }
        switch -- $word {
            input - output - inout { Declare stream netlist $header port }
            wire                   { Declare stream netlist $header wire }
            assign                 { Assign stream netlist }
            default                { Instance stream netlist }
        }
    }
    if {[Peek stream] ne ""} {
        Fail stream "'[Peek stream]' after endmodule; one module is read"
    }
    foreach {name line} $header {
        if {![dict exists $netlist ports $name]} {
            ab::refuse "$origin:$line: port $name of the module header has no direction"
        }
    }
    return $netlist
}

# ==============================================================================
# Tokens
# ==============================================================================
# The stream is an array: words, lines (the line of each word), at (the
# next word), origin and last (the line of the text's end). Block comments are skipped here, because their text
# holds words of its own.

proc ab::verilog::Tokens {text origin streamName} {
    variable pattern
    upvar 1 $streamName stream
    set words {}
    set lines {}
    set line 1
    set skipTo -1
    foreach range [regexp -all -inline -indices $pattern $text] {
        lassign $range first last
        if {$first < $skipTo} {
            continue
        }
        set word [string range $text $first $last]
        if {$word eq "\n"} {
            incr line
        } elseif {$word eq "/*"} {
            set close [string first */ $text [expr {$last + 1}]]
            if {$close < 0} {
                ab::refuse "$origin:$line: comment is not closed"
            }
            set skipTo [expr {$close + 2}]
            incr line [regexp -all \n [string range $text $first $close]]
        } elseif {$word eq "(*"} {
            ab::refuse "$origin:$line: attributes are not read; write the netlist with write_verilog -noattr"
        } elseif {![string match //* $word]} {
            lappend words $word
            lappend lines $line
        }
    }
    array set stream [list words $words lines $lines at 0 origin $origin last $line]
}

proc ab::verilog::Peek {streamName} {
    upvar 1 $streamName stream
    return [lindex $stream(words) $stream(at)]
}

proc ab::verilog::Next {streamName} {
    upvar 1 $streamName stream
    set word [lindex $stream(words) $stream(at)]
    incr stream(at)
    return $word
}

# line of the next word, or of the text's end
proc ab::verilog::Line {streamName} {
    upvar 1 $streamName stream
    set line [lindex $stream(lines) $stream(at)]
    return [expr {$line eq "" ? $stream(last) : $line}]
}

proc ab::verilog::Fail {streamName message} {
    upvar 1 $streamName stream
    ab::refuse "$stream(origin):[Line stream]: $message"
}

proc ab::verilog::Expect {streamName word} {
    upvar 1 $streamName stream
    set found [Peek stream]
    if {$found ne $word} {
        Fail stream "expected '$word', found [Shown $found]"
    }
    Next stream
}

proc ab::verilog::Shown {word} {
    return [expr {$word eq "" ? "the end of the text" : "'$word'"}]
}

# a name, with the backslash of an escaped one dropped where it is not needed
proc ab::verilog::Identifier {streamName what} {
    upvar 1 $streamName stream
    set word [Peek stream]
    if {[regexp {^\\([A-Za-z_][A-Za-z0-9_$]*)$} $word -> plain]} {
        Next stream
        return $plain
    }
    if {![regexp {^(\\\S+|[A-Za-z_][A-Za-z0-9_$]*)$} $word]} {
        Fail stream "expected $what, found [Shown $word]"
    }
    return [Next stream]
}

# ==============================================================================
# Declarations
# ==============================================================================

# the port names of the module header, name -> line
proc ab::verilog::Header {streamName} {
    upvar 1 $streamName stream
    set ports [dict create]
    if {[Peek stream] eq "("} {
        Next stream
        while {[Peek stream] ne ")"} {
            if {[Peek stream] in {input output inout}} {
                Fail stream "ports declared in the module header are not read; write the netlist with write_verilog"
            }
            set line [Line stream]
            set name [Identifier stream "a port name"]
            if {[dict exists $ports $name]} {
                Fail stream "port $name is named twice in the module header"
            }
            dict set ports $name $line
            if {[Peek stream] eq ","} {
                Next stream
            } elseif {[Peek stream] ne ")"} {
                Fail stream "expected ',' or ')' in the module header, found [Shown [Peek stream]]"
            }
        }
        Next stream
    }
    Expect stream ";"
    return $ports
}

# input, output, inout or wire, with an optional range and a list of names
proc ab::verilog::Declare {streamName netlistVar header kind} {
    upvar 1 $streamName stream $netlistVar netlist
    set direction [Next stream]
    if {$direction eq "inout"} {
        Fail stream "inout ports are not read, because their nets have no single driver"
    }
    if {$kind eq "port" && [Peek stream] eq "wire"} {
        Next stream
    }
    if {[Peek stream] eq "signed"} {
        Next stream
    }
    set range {}
    if {[Peek stream] eq "\["} {
        Next stream
        set msb [Integer stream]
        Expect stream :
        set lsb [Integer stream]
        Expect stream "\]"
        set range [list $msb $lsb]
    }
    set width [expr {$range eq {} ? 1 : abs([lindex $range 0] - [lindex $range 1]) + 1}]

    while {1} {
        set line [Line stream]
        set name [Identifier stream "a name after $direction"]
        Declared stream $netlist $header $kind $name $range
        set entry [dict create width $width range $range line $line]
        if {$kind eq "port"} {
            dict set netlist ports $name [dict merge [dict create direction $direction] $entry]
        } elseif {![dict exists $netlist ports $name]} {
            dict set netlist wires $name $entry
        }
        if {[Peek stream] ne ","} break
        Next stream
    }
    Expect stream ";"
}

# A port is declared once and may be declared a wire of the same range as
# well, which write_verilog does for every port.
proc ab::verilog::Declared {streamName netlist header kind name range} {
    upvar 1 $streamName stream
    if {$kind eq "port"} {
        if {![dict exists $header $name]} {
            Fail stream "port $name is not in the module header"
        }
        foreach table {ports wires} {
            if {[dict exists $netlist $table $name]} {
                Fail stream "$name is declared twice (first on line [dict get $netlist $table $name line])"
            }
        }
        return
    }
    if {[dict exists $netlist wires $name]} {
        Fail stream "wire $name is declared twice (first on line [dict get $netlist wires $name line])"
    }
    if {[dict exists $netlist ports $name] && [dict get $netlist ports $name range] ne $range} {
        Fail stream "wire $name has another range than its port declaration"
    }
    if {![dict exists $netlist ports $name] && [dict exists $header $name]} {
        Fail stream "port $name is declared a wire before its direction"
    }
}

proc ab::verilog::Integer {streamName} {
    upvar 1 $streamName stream
    set word [Peek stream]
    if {![regexp {^[0-9]+$} $word]} {
        Fail stream "expected a bit index, found [Shown $word]"
    }
    Next stream
    return [scan $word %d]
}

# ==============================================================================
# Expressions
# ==============================================================================
# Every expression becomes its list of bits, most significant first.

proc ab::verilog::Bits {streamName netlist} {
    upvar 1 $streamName stream
    set word [Peek stream]
    if {$word eq "\{"} {
        Next stream
        return [Concatenation stream $netlist]
    }
    if {[string first ' $word] >= 0} {
        Next stream
        return [Constant stream $word]
    }
    if {[regexp {^[0-9]+$} $word]} {
        Fail stream "an unsized number ($word) is not read; a constant must give its width, as 1'b0"
    }
    set name [Identifier stream "a net, constant or concatenation"]
    set range [Range stream $netlist $name]
    if {[Peek stream] ne "\["} {
        return [Select $name $range {}]
    }
    if {$range eq {}} {
        Fail stream "$name is a scalar and takes no index"
    }
    Next stream
    set from [Integer stream]
    set to $from
    if {[Peek stream] eq ":"} {
        Next stream
        set to [Integer stream]
    }
    Expect stream "\]"
    lassign $range msb lsb
    foreach index [list $from $to] {
        if {$index < min($msb, $lsb) || $index > max($msb, $lsb)} {
            Fail stream "index $index of $name lies outside its range \[$msb:$lsb\]"
        }
    }
    return [Select $name $range [list $from $to]]
}

# a concatenation after its brace, or a replication {N{...}}
proc ab::verilog::Concatenation {streamName netlist} {
    upvar 1 $streamName stream
    if {[regexp {^[0-9]+$} [Peek stream]]} {
        set count [Integer stream]
        Expect stream "\{"
        set bits [Concatenation stream $netlist]
        Expect stream "\}"
        return [lrepeat $count {*}$bits]
    }
    set bits {}
    while {1} {
        lappend bits {*}[Bits stream $netlist]
        set word [Next stream]
        if {$word eq "\}"} {
            return $bits
        }
        if {$word ne ","} {
            incr stream(at) -1
            Fail stream "expected ',' or '\}' in a concatenation, found [Shown $word]"
        }
    }
}

proc ab::verilog::Range {streamName netlist name} {
    upvar 1 $streamName stream
    foreach table {ports wires} {
        if {[dict exists $netlist $table $name]} {
            return [dict get $netlist $table $name range]
        }
    }
    incr stream(at) -1
    Fail stream "net $name is not declared"
}

# bits of a name from one index to another, the whole range by default
proc ab::verilog::Select {name range span} {
    if {$range eq {}} {
        return [list $name]
    }
    if {$span eq {}} {
        set span $range
    }
    lassign $span from to
    set step [expr {$from > $to ? -1 : 1}]
    set separator [expr {[string index $name 0] eq "\\" ? " " : ""}]
    set bits {}
    for {set index $from} {$index != $to + $step} {incr index $step} {
        lappend bits "$name$separator\[$index\]"
    }
    return $bits
}

# A sized constant as bits. A value wider than its size loses its upper
# bits and a narrower one is filled with 0, or with x or z where that is
# its top digit, as Verilog extends it.
proc ab::verilog::Constant {streamName word} {
    upvar 1 $streamName stream
    if {![regexp {^([0-9]+)'[sS]?([bBoOdDhH])([0-9a-fA-FxXzZ?_]+)$} $word -> size base digits]} {
        incr stream(at) -1
        Fail stream "constant $word has no width; a constant must give its width, as 1'b0"
    }
    set size [scan $size %d]
    if {$size == 0} {
        incr stream(at) -1
        Fail stream "constant $word has no bits"
    }
    set digits [string tolower [string map {_ "" ? z} $digits]]
    set base [string tolower $base]
    if {$base eq "d"} {
        if {![regexp {^[0-9]+$} $digits]} {
            incr stream(at) -1
            Fail stream "decimal constant $word holds a digit other than 0 to 9"
        }
        set digits [format %llb [scan $digits %lld]]
        set base b
    }
    set widths {b 1 o 3 h 4}
    set width [dict get $widths $base]
    set bits {}
    foreach digit [split $digits ""] {
        if {$digit in {x z}} {
            lappend bits {*}[lrepeat $width $digit]
            continue
        }
        set value [scan $digit %x]
        if {$value >= (1 << $width)} {
            incr stream(at) -1
            Fail stream "constant $word holds the digit $digit, which its base does not"
        }
        for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
            lappend bits [expr {($value >> $bit) & 1}]
        }
    }
    set fill [expr {[lindex $bits 0] in {x z} ? [lindex $bits 0] : 0}]
    while {[llength $bits] < $size} {
        set bits [linsert $bits 0 $fill]
    }
    return [lmap bit [lrange $bits end-[expr {$size - 1}] end] {string cat 1'b $bit}]
}

# ==============================================================================
# Statements
# ==============================================================================

proc ab::verilog::Assign {streamName netlistVar} {
    upvar 1 $streamName stream $netlistVar netlist
    Next stream
    while {1} {
        set line [Line stream]
        set left [Bits stream $netlist]
        Expect stream =
        set right [Bits stream $netlist]
        if {[llength $left] != [llength $right]} {
            Fail stream "assign of [llength $right] bits to [llength $left] bits; both sides must have the same width"
        }
        foreach bit $left other $right {
            if {[string match 1'b* $bit]} {
                Fail stream "assign to a constant"
            }
            dict lappend netlist assigns [list $bit $other $line]
        }
        if {[Peek stream] ne ","} break
        Next stream
    }
    Expect stream ";"
}

# CELL NAME (.PIN(EXPRESSION), ...);
proc ab::verilog::Instance {streamName netlistVar} {
    upvar 1 $streamName stream $netlistVar netlist
    set line [Line stream]
    set cell [Identifier stream "a cell name or statement"]
    if {[Peek stream] eq "#"} {
        Fail stream "parameters of a $cell instance are not read"
    }
    set name [Identifier stream "an instance name"]
    if {[dict exists $netlist instances $name]} {
        Fail stream "instance $name is named twice (first on line [dict get $netlist instances $name line])"
    }
    Expect stream (
    set pins [dict create]
    while {[Peek stream] ne ")"} {
        if {[Peek stream] ne "."} {
            Fail stream "instance $name: connections by position are not read; every pin must be named (.A(net))"
        }
        Next stream
        set pin [Identifier stream "a pin name"]
        if {[dict exists $pins $pin]} {
            Fail stream "instance $name connects pin $pin twice"
        }
        Expect stream (
        dict set pins $pin [expr {[Peek stream] eq ")" ? {} : [Bits stream $netlist]}]
        Expect stream )
        if {[Peek stream] eq ","} {
            Next stream
        } elseif {[Peek stream] ne ")"} {
            Fail stream "expected ',' or ')' after pin $pin of instance $name, found [Shown [Peek stream]]"
        }
    }
    Next stream
    Expect stream ";"
    dict set netlist instances $name [dict create cell $cell line $line pins $pins]
}
