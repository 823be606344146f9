# ------------------------------------------------------------------------------
# function.tcl    Liberty function parser and evaluation
# ------------------------------------------------------------------------------

namespace eval ab::function {
    namespace export parse evaluate
    namespace ensemble create
}

# ==============================================================================
# Parser
# ==============================================================================
# Precedence from low to high is | +, then & * and juxtaposition, then ^,
# then ! and the postfix '.

proc ab::function::parse {text} {
    set tokens [regexp -all -inline {[A-Za-z_][A-Za-z0-9_\[\]]*|[01]|[!'&*|+^()]|\S} $text]
    foreach token $tokens {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_\[\]]*|[01]|[!'&*|+^()])$} $token]} {
            error "function \"$text\": unexpected '$token'"
        }
    }
    if {![llength $tokens]} {
        error "function \"$text\" is empty"
    }
    set position 0
    set names {}
    set expression [ParseOr $tokens position names $text]
    if {$position != [llength $tokens]} {
        error "function \"$text\": unexpected '[lindex $tokens $position]'"
    }
    return [dict create expr $expression inputs [lsort -unique $names]]
}

proc ab::function::ParseOr {tokens positionVar namesVar text} {
    upvar 1 $positionVar position $namesVar names
    set left [ParseAnd $tokens position names $text]
    while {[lindex $tokens $position] in {| +}} {
        incr position
        set left "($left | [ParseAnd $tokens position names $text])"
    }
    return $left
}

proc ab::function::ParseAnd {tokens positionVar namesVar text} {
    upvar 1 $positionVar position $namesVar names
    set left [ParseXor $tokens position names $text]
    while {1} {
        set next [lindex $tokens $position]
        if {$next in {& *}} {
            incr position
        } elseif {$next eq "" || $next in {| + ^ ) '}} {
            break
        }
        # juxtaposition is an AND as well
        set left "($left & [ParseXor $tokens position names $text])"
    }
    return $left
}

proc ab::function::ParseXor {tokens positionVar namesVar text} {
    upvar 1 $positionVar position $namesVar names
    set left [ParseUnary $tokens position names $text]
    while {[lindex $tokens $position] eq "^"} {
        incr position
        set left "($left ^ [ParseUnary $tokens position names $text])"
    }
    return $left
}

proc ab::function::ParseUnary {tokens positionVar namesVar text} {
    upvar 1 $positionVar position $namesVar names
    if {[lindex $tokens $position] eq "!"} {
        incr position
        return "(![ParseUnary $tokens position names $text])"
    }
    set operand [ParsePrimary $tokens position names $text]
    while {[lindex $tokens $position] eq "'"} {
        incr position
        set operand "(!$operand)"
    }
    return $operand
}

proc ab::function::ParsePrimary {tokens positionVar namesVar text} {
    upvar 1 $positionVar position $namesVar names
    set token [lindex $tokens $position]
    if {$token eq ""} {
        error "function \"$text\" ends where an operand is expected"
    }
    incr position
    if {$token eq "("} {
        set inner [ParseOr $tokens position names $text]
        if {[lindex $tokens $position] ne ")"} {
            error "function \"$text\": missing ')'"
        }
        incr position
        return "($inner)"
    }
    if {$token in {0 1}} {
        return $token
    }
    if {[regexp {^[A-Za-z_]} $token]} {
        lappend names $token
        return "\$\{$token\}"
    }
    error "function \"$text\": unexpected '$token'"
}

# ==============================================================================
# Evaluation
# ==============================================================================

# value (0 or 1) of a parsed function for a dict of pin levels
proc ab::function::evaluate {function levels} {
    set inputs [dict get $function inputs]
    set values {}
    foreach input $inputs {
        if {![dict exists $levels $input]} {
            error "no level for input $input"
        }
        lappend values [dict get $levels $input]
    }
    return [expr {[apply [list $inputs [list expr [dict get $function expr]]] {*}$values] & 1}]
}
