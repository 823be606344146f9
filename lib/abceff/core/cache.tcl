# ------------------------------------------------------------------------------
# cache.tcl    content-keyed cache of bench results
# ------------------------------------------------------------------------------

namespace eval ab::cache {
    namespace ensemble create -map {
        digest    ::ab::cache::digest
        files     ::ab::cache::files
        directive ::ab::cache::Directive
        resolve   ::ab::cache::Resolve
        spiceinit ::ab::cache::spiceinit
        key       ::ab::cache::Key
        lookup    ::ab::cache::Lookup
        store     ::ab::cache::Store
    }

    variable digests [dict create]
    variable scans   [dict create]
    variable version ""

}

# ==============================================================================
# Digests
# ==============================================================================

proc ab::cache::digest {kind value} {
    switch -- $kind {
        text    { return [DigestText $value] }
        file    { return [lindex [DigestFiles [list $value]] 0] }
        default { error "ab::cache digest: kind must be text or file, not \"$kind\"" }
    }
}

proc ab::cache::DigestText {text} {
    set output [exec sha256sum << $text]
    if {![regexp {^([0-9a-f]{64}) } $output -> hex]} {
        error "ab::cache: sha256sum gave no digest: $output"
    }
    return $hex
}

# Digests are kept for the life of the process only, and each is checked
# against the file's size, mtime and inode before it is reused.
proc ab::cache::Stamp {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "ab::cache: cannot read $path"
    }
    file stat $path info
    return [list $info(size) $info(mtime) $info(ctime) $info(ino) $info(dev)]
}

proc ab::cache::DigestFiles {paths} {
    variable digests

    set paths [lmap path $paths {file normalize $path}]
    set wanted [dict create]
    foreach path $paths {
        set stamp [Stamp $path]
        if {![dict exists $digests $path] || [lindex [dict get $digests $path] 0] ne $stamp} {
            dict set wanted $path $stamp
        }
    }

    if {[dict size $wanted] > 0} {
        set lines [split [exec sha256sum -- {*}[dict keys $wanted]] \n]
        if {[llength $lines] != [dict size $wanted]} {
            error "ab::cache: sha256sum gave [llength $lines] digests for [dict size $wanted] files"
        }
        foreach path [dict keys $wanted] line $lines {
            if {![regexp {^\\?([0-9a-f]{64}) } $line -> hex]} {
                error "ab::cache: sha256sum gave no digest for $path: $line"
            }
            dict set digests $path [list [dict get $wanted $path] $hex]
        }
    }
    return [lmap path $paths {lindex [dict get $digests $path] 1}]
}

# ==============================================================================
# Files read by a deck
# ==============================================================================

# One netlist line as {kind path section}, kind being include, call (.lib FILE
# SECTION), section (.lib SECTION), endl, or empty for any other line.
proc ab::cache::Directive {line} {
    if {[regexp -nocase {^\s*\.endl\M} $line]} {
        return {endl {} {}}
    }
    if {![regexp -nocase {^\s*\.(lib|inc[a-z]*)\s+(.*?)\s*$} $line -> kind rest]} {
        return {{} {} {}}
    }
    if {![regexp {^(?:"([^"]*)"|'([^']*)'|(\S+))\s*(\S*)} $rest -> double single bare name]} {
        return {{} {} {}}
    }
    set target $double$single$bare
    if {[string tolower $kind] ne "lib"} {
        return [list include $target {}]
    }
    if {$name eq ""} {
        return [list section $target {}]
    }
    return [list call $target $name]
}

proc ab::cache::Resolve {folder target} {
    return [file normalize [file join $folder $target]]
}

proc ab::cache::Directives {path} {
    variable scans
    set stamp [Stamp $path]
    if {![dict exists $scans $path] || [lindex [dict get $scans $path] 0] ne $stamp} {
        set text [ab::slurp $path]
        set lines [regexp -all -inline -line -nocase {^\s*\.(?:lib|endl|inc).*$} $text]
        dict set scans $path [list $stamp $lines]
    }
    return [lindex [dict get $scans $path] 1]
}

# Walks the directive lines of one file (or of the deck), following .include
# files whole and .lib calls through their named section only.
proc ab::cache::Walk {lines folder section source visitedName filesName} {
    upvar 1 $visitedName visited $filesName files

    set wanted [string tolower $section]
    set active [expr {$section eq ""}]
    set found 0
    set defining 0
    foreach line $lines {
        lassign [Directive $line] kind target name
        if {$wanted ne ""} {
            if {!$active} {
                if {$kind eq "section" && [string tolower $target] eq $wanted} {
                    set active 1
                    set found 1
                }
                continue
            }
            if {$kind eq "endl"} {
                break
            }
        } else {
            switch -- $kind {
                section { set defining 1; continue }
                endl    { set defining 0; continue }
            }
            if {$defining} {
                continue
            }
        }
        switch -- $kind {
            include { Follow [Resolve $folder $target] {} $source visited files }
            call    { Follow [Resolve $folder $target] $name $source visited files }
        }
    }
    if {$wanted ne "" && !$found} {
        error "ab::cache: $source reads section $section, which is not in the file"
    }
}

proc ab::cache::Follow {path section source visitedName filesName} {
    upvar 1 $visitedName visited $filesName files

    set id [list $path [string tolower $section]]
    if {[dict exists $visited $id]} {
        return
    }
    dict set visited $id 1
    if {![file isfile $path] || ![file readable $path]} {
        error "ab::cache: $source reads $path, which cannot be read"
    }
    if {$path ni $files} {
        lappend files $path
    }
    Walk [Directives $path] [file dirname $path] $section $path visited files
}

proc ab::cache::files {deck {folder ""}} {
    if {$folder eq ""} {
        set folder [pwd]
    }
    set visited [dict create]
    set files {}
    Walk [split $deck \n] [file normalize $folder] {} deck visited files
    return $files
}

# ==============================================================================
# Cache key
# ==============================================================================

# .spiceinit of every worker
proc ab::cache::spiceinit {} {
    return "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
}

proc ab::cache::Version {} {
    variable version
    if {$version eq ""} {
        if {[catch {exec ngspice -v 2>@1} output]} {
            error "ab::cache: ngspice -v failed: $output"
        }
        foreach line [split $output \n] {
            if {[string match *ngspice-* $line]} {
                set version [string trim $line]
                break
            }
        }
        if {$version eq ""} {
            error "ab::cache: ngspice -v printed no version line"
        }
    }
    return $version
}

# Paths are swapped for content digests, so the key is the same in any
# folder or clone and changes with any file the deck reads.
proc ab::cache::Key {deck folder} {
    set folder [file normalize $folder]
    set lines [lmap line [split $deck \n] {
        lassign [Directive $line] kind target name
        switch -- $kind {
            include { set line ".include [digest file [Resolve $folder $target]]" }
            call    { set line ".lib [digest file [Resolve $folder $target]] $name" }
        }
        set line
    }]
    set read [DigestFiles [files $deck $folder]]

    set text "[Version]\n"
    append text "-- spiceinit\n" [spiceinit]
    append text "-- deck\n" [join $lines \n] \n
    append text "-- files\n" [join $read \n] \n
    return [DigestText $text]
}

# ==============================================================================
# Cache entries
# ==============================================================================

proc ab::cache::Lookup {path key points check} {
    if {![file isfile $path]} {
        return ""
    }
    set lines [split [string trimright [ab::slurp $path] \n] \n]

    if {[lindex $lines 0] ne "# abceff bench cache $key"} {
        return ""
    }
    set stored [dict create]
    foreach line [lrange $lines 1 end] {
        if {![regexp {^(\S+) (\S+) (\S+)$} $line -> point measure text]} {
            return ""
        }

        # Store writes each value as Tcl spells a double, so another spelling
        # (08 for 8.0) marks an entry edited or damaged since.
        set value [ab::number $text]
        if {$value eq "" || $value ne $text} {
            return ""
        }
        dict set stored $point $measure $value
    }

    # An entry that is garbled, lacks a value, or whose values fail today's
    # check, is treated as a miss and simulated again.
    set values [dict create]
    foreach point $points {
        set key [dict get $point key]
        set pointValues [dict create]
        foreach measure [dict get $point measures] {
            if {![dict exists $stored $key $measure]} {
                return ""
            }
            dict set pointValues $measure [dict get $stored $key $measure]
        }
        if {[llength $check] > 0 && [{*}$check $point $pointValues] ne ""} {
            return ""
        }
        dict set values $key $pointValues
    }
    return $values
}

proc ab::cache::Store {path key values} {
    set text "# abceff bench cache $key\n"
    dict for {point pointValues} $values {
        dict for {measure value} $pointValues {
            append text "$point $measure $value\n"
        }
    }
    ab::replace $path $text
}
