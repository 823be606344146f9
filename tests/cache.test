# ------------------------------------------------------------------------------
# cache.test    digests, files read by a deck and cache entries
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*

source [file join [file dirname [file normalize [info script]]] common.tcl]

# ==============================================================================
# Fixtures
# ==============================================================================

set template [file join $ab::root decks arc.sp]
set scratch  [Scratch cache]

source [file join [file dirname [file normalize [info script]]] decks.tcl]

# ==============================================================================
# Digests
# ==============================================================================

test cache-digest-1 {SHA-256 of a text} -body {
    ab::cache digest text abc
} -result ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad

test cache-digest-2 {a file digest matches the digest of its text} -setup {
    set folder [Folder digest]
    Spit [file join $folder three.txt] abc
} -body {
    ab::cache digest file [file join $folder three.txt]
} -result ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad

test cache-digest-3 {a missing file fails} -body {
    ab::cache digest file [file join $scratch no-such-file.spice]
} -returnCodes error -match glob -result {*cannot read*no-such-file.spice*}

test cache-digest-4 {an unknown digest kind fails} -body {
    ab::cache digest path abc
} -returnCodes error -match glob -result {*text or file*}

test cache-spiceinit-1 {one thread, hsa compatibility, no model check} -body {
    ab::cache spiceinit
} -result "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# ==============================================================================
# Files read and the cache key (R12)
# ==============================================================================

test cache-files-1 {the ss section reads at least 13 files} -body {
    set files [ab::cache files ".lib [Models] ss\n"]
    list [expr {[llength $files] >= 13}] \
        [expr {[lsearch -glob $files */continuous/parameters_fet_ss.spice] >= 0}] \
        [expr {[lsearch -glob $files */corners/ss.spice] >= 0}] \
        [expr {[lsearch -glob $files */continuous/parameters_fet_tt.spice] >= 0}]
} -result {1 1 1 0}

test cache-files-2 {relative includes follow the including file's folder} -setup {
    set folder [Folder include]
    file mkdir [file join $folder sub]
    Spit [file join $folder top.spice] ".include sub/one.spice\n.lib lib.spice fast\n"
    Spit [file join $folder sub one.spice] ".include \"two.spice\"\n"
    Spit [file join $folder sub two.spice] "* two\n"
    Spit [file join $folder lib.spice] ".lib slow\n.include slow.spice\n.endl\n.lib fast\n.include fast.spice\n.endl fast\n"
    Spit [file join $folder fast.spice] "* fast\n"
} -body {
    lmap path [ab::cache files ".include top.spice\n" $folder] {
        string range $path [string length $folder]+1 end
    }
} -result {top.spice sub/one.spice sub/two.spice lib.spice fast.spice}

test cache-files-3 {a missing nested file fails} -setup {
    set folder [Folder missing]
    Spit [file join $folder top.spice] ".include gone.spice\n"
} -body {
    ab::cache files ".include top.spice\n" $folder
} -returnCodes error -match glob -result {*top.spice reads*gone.spice*}

test cache-files-4 {a missing section fails} -setup {
    set folder [Folder section]
    Spit [file join $folder lib.spice] ".lib slow\n.endl\n"
} -body {
    ab::cache files ".lib lib.spice nokit\n" $folder
} -returnCodes error -match glob -result {*section nokit*}

test cache-key-1 {a same-size edit of a nested ss parameter file changes the key} -setup {
    set copy [Folder tree]
    file mkdir [file join $copy plain libs.tech] [file join $copy edited libs.tech]
    foreach tree {plain edited} {
        file copy [file join [KitRoot] libs.tech combined] [file join $copy $tree libs.tech combined]
        file link -symbolic [file join $copy $tree libs.ref] [file join [KitRoot] libs.ref]
    }
    set parameters [file join $copy edited libs.tech combined continuous parameters_fet_ss.spice]
    set before [file size $parameters]
    set text [Slurp $parameters]
    set at [string first "sw_tox_lv_corner = \{4.148e-09" $text]
    Spit $parameters [string replace $text $at+24 $at+24 9]
    proc KeyFor {root} {
        set models [Models $root]
        set batch [Nand3Batch key [list [Nand3Point p1]] -section ss -models $models]
        set deck [ab::bench render $::template [dict get $batch map] [dict get $batch points]]
        return [ab::cache key $deck $::scratch]
    }
} -body {
    set original [KeyFor [file join [KitRoot] libs.tech combined]]
    set plain    [KeyFor [file join $copy plain libs.tech combined]]
    set edited   [KeyFor [file join $copy edited libs.tech combined]]
    list [expr {$at > 0}] [expr {[file size $parameters] == $before}] \
        [expr {$plain eq $original}] [expr {$edited ne $plain}]
} -result {1 1 1 1}

test cache-key-2 {the section is part of the key} -body {
    set keys {}
    foreach section {tt ss} {
        set batch [Nand3Batch key [list [Nand3Point p1]] -section $section]
        set deck [ab::bench render $template [dict get $batch map] [dict get $batch points]]
        lappend keys [ab::cache key $deck $scratch]
    }
    expr {[lindex $keys 0] ne [lindex $keys 1]}
} -result 1

# ==============================================================================
# Cache entries
# ==============================================================================

set entryPoints [list \
    {key p1 measures {t50 qin} context "cell A rise p1"} \
    {key p2 measures {t50 qin} context "cell A rise p2"}]

# an entry of key k1 whose value of p1 t50 is TEXT
proc Entry {text} {
    set path [file join [Folder entry] k1.txt]
    Spit $path "# abceff bench cache k1\np1 t50 $text\np1 qin -3.8e-15\np2 t50 2.5e-10\np2 qin 4e-15\n"
    return $path
}

test cache-entry-1 {a stored entry is found under its own key only} -setup {
    set path [file join [Folder entry] k1.txt]
    ab::cache store $path k1 {p1 {t50 1.2e-10 qin -3.8e-15} p2 {t50 2.5e-10 qin 4e-15}}
} -body {
    list [Slurp $path] [ab::cache lookup $path k1 $entryPoints ""] \
        [ab::cache lookup $path k2 $entryPoints ""]
} -result [list \
    "# abceff bench cache k1\np1 t50 1.2e-10\np1 qin -3.8e-15\np2 t50 2.5e-10\np2 qin 4e-15\n" \
    {p1 {t50 1.2e-10 qin -3.8e-15} p2 {t50 2.5e-10 qin 4e-15}} {}]

test cache-entry-2 {a value spelled otherwise than Store spells it is a miss} -body {
    lmap text {08 010 8.0 1.20e-10 12e-11 1.2e-10} {
        llength [ab::cache lookup [Entry $text] k1 $entryPoints ""]
    }
} -result {0 0 4 0 0 4}

test cache-entry-3 {a value that is not a finite number is a miss} -body {
    lmap text {1e999 -1e999 inf nan 1.2e-1O 0x10} {
        llength [ab::cache lookup [Entry $text] k1 $entryPoints ""]
    }
} -result {0 0 0 0 0 0}

test cache-number-1 {leading zeros are decimal, and inf, nan and overflow are refused} -body {
    lmap text {010 08 -2.5e-3 1e999 -1e999 inf nan {} 1_0} {
        ab::number $text
    }
} -result {10.0 8.0 -0.0025 {} {} {} {} {} {}}

# ==============================================================================
# Cleanup
# ==============================================================================

file delete -force $scratch
cleanupTests
