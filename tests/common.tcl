# ------------------------------------------------------------------------------
# common.tcl    shared setup of the test suites
# ------------------------------------------------------------------------------

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require abceff

# ==============================================================================
# Matching numbers
# ==============================================================================

# Nested lists match word by word, and numbers match within a relative
# 1e-9 of each other.
proc Near {expected actual} {
    if {[string is double -strict $expected] && [string is double -strict $actual]} {
        set scale [expr {max(abs($expected), abs($actual), 1e-15)}]
        return [expr {abs($expected - $actual) <= 1e-9 * $scale}]
    }
    if {[catch {llength $expected} expectedCount] || [catch {llength $actual} actualCount]} {
        return 0
    }
    if {$expectedCount != $actualCount} {
        return 0
    }
    if {$expectedCount == 1 && [lindex $expected 0] eq $expected} {
        return [expr {$expected eq $actual}]
    }
    foreach expectedItem $expected actualItem $actual {
        if {![Near $expectedItem $actualItem]} {
            return 0
        }
    }
    return 1
}
tcltest::customMatch near Near

# A case whose miss stands in signoff/pending runs only when asked for with
# -constraints listedMiss, so the miss stays visible without failing CI.
tcltest::testConstraint listedMiss 0

# ==============================================================================
# Files
# ==============================================================================

proc Slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc Spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# a fresh folder under the system's temporary folder
proc Scratch {name} {
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set folder [file join $base abceff-$name-[pid]]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# A copy of the tree under TREE needs the committed extractions, which every
# deck takes.
set extractedFolder [file join [file dirname [file normalize [info script]]] fixtures extracted]

proc CopyExtracted {tree} {
    set from $::extractedFolder
    set to [file join $tree tests fixtures]
    file mkdir $to
    file copy $from $to
}
