# ------------------------------------------------------------------------------
# mac.tcl    Yosys maps of the MAC to the kit and own libraries
# ------------------------------------------------------------------------------

namespace eval ab::mac {
    namespace ensemble create -map {
        map     ::ab::mac::map
        check   ::ab::maccheck::check
        library ::ab::mac::library
        netlist ::ab::mac::netlist
        header  ::ab::mac::header
        kinds   ::ab::mac::kinds
        shown   ::ab::mac::shown
        need    ::ab::mac::need
        taken   ::ab::mac::taken
    }

    # design, its clock and reset ports, and scripts
    variable top     mac_q88
    variable clock   clk
    variable reset   rst
    variable rtl     rtl/mac_q88.v
    variable scripts {kit synth/mac_kit.ys own synth/mac_own.ys}
    variable faMap   synth/fa_map.v
    variable writer  "abceff nets mac"

    # Fields of the script templates, filled by string map:
    #   @RTL@          the MAC source
    #   @TOP@          its top module
    #   @KIT_LIBERTY@  the kit Liberty of the corner
    #   @DONT_USE@     -dont_use for each cell of dontUse
    #   @NETLIST@      the netlist written
    #   @OWN_LIBERTY@  own map: the corner's own files merged into one library
    #   @ABC_LIBERTY@  own map: -liberty of the merged library, and of the
    #                  kit's inv_1 where the own library holds no inverter
    #   @FA_MAP@       own map: faMap where the corner holds fa_1, else +/techmap.v
    #   @INSBUF@       own map: insbuf with the own buf_1, or a comment without it

    # Probe and lpflow cells are no logic for a map. The list is the
    # DONT_USE_CELLS of the sky130hd platform of the OpenROAD flow scripts.
    variable dontUse {
        sky130_fd_sc_hd__probe_p_8
        sky130_fd_sc_hd__probec_p_8
        sky130_fd_sc_hd__lpflow_bleeder_1
        sky130_fd_sc_hd__lpflow_clkbufkapwr_1
        sky130_fd_sc_hd__lpflow_clkbufkapwr_16
        sky130_fd_sc_hd__lpflow_clkbufkapwr_2
        sky130_fd_sc_hd__lpflow_clkbufkapwr_4
        sky130_fd_sc_hd__lpflow_clkbufkapwr_8
        sky130_fd_sc_hd__lpflow_clkinvkapwr_1
        sky130_fd_sc_hd__lpflow_clkinvkapwr_16
        sky130_fd_sc_hd__lpflow_clkinvkapwr_2
        sky130_fd_sc_hd__lpflow_clkinvkapwr_4
        sky130_fd_sc_hd__lpflow_clkinvkapwr_8
        sky130_fd_sc_hd__lpflow_decapkapwr_12
        sky130_fd_sc_hd__lpflow_decapkapwr_3
        sky130_fd_sc_hd__lpflow_decapkapwr_4
        sky130_fd_sc_hd__lpflow_decapkapwr_6
        sky130_fd_sc_hd__lpflow_decapkapwr_8
        sky130_fd_sc_hd__lpflow_inputiso0n_1
        sky130_fd_sc_hd__lpflow_inputiso0p_1
        sky130_fd_sc_hd__lpflow_inputiso1n_1
        sky130_fd_sc_hd__lpflow_inputiso1p_1
        sky130_fd_sc_hd__lpflow_inputisolatch_1
        sky130_fd_sc_hd__lpflow_isobufsrc_1
        sky130_fd_sc_hd__lpflow_isobufsrc_16
        sky130_fd_sc_hd__lpflow_isobufsrc_2
        sky130_fd_sc_hd__lpflow_isobufsrc_4
        sky130_fd_sc_hd__lpflow_isobufsrc_8
        sky130_fd_sc_hd__lpflow_isobufsrckapwr_16
        sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1
        sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2
        sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_4
        sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4
        sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1
        sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_2
        sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_4
    }

    # own cells that the script needs by name
    variable adder  fa_1
    variable buffer {buf_1 A X}

    # kit cell that stands in for an own inverter
    variable inverter inv_1
}

# ==============================================================================
# Names
# ==============================================================================

proc ab::mac::kinds {} {
    variable scripts
    return [dict keys $scripts]
}

# the file name of the netlist of KIND at CORNER
proc ab::mac::netlist {kind corner} {
    variable top
    return ${top}_${kind}_$corner.v
}

# The leading comment lines of a netlist: ours, then Yosys's own.
proc ab::mac::header {text} {
    set count 0
    foreach line [split $text \n] {
        if {![regexp {^\s*(//|/\*)} $line]} break
        incr count
    }
    return $count
}

# a path under the root as it is written in the repository, others whole
proc ab::mac::shown {path} {
    set root [file normalize $ab::root]
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

# ==============================================================================
# Own library
# ==============================================================================
# library CORNER ?LIBDIR?
# The own library at CORNER is every LIBDIR/CORNER/*.lib, read at run time,
# so a cell left out at a corner drops out of its map. Each file must be one
# cell in a library named abceff_CELL_CORNER. Returns a dict of folder,
# files, cells (full names) and shorts, in file order.

proc ab::mac::library {corner {libdir ""}} {
    if {$libdir eq ""} {
        set libdir [file join $ab::root liberty]
    }
    set folder [file join $libdir $corner]
    set files [lsort [glob -nocomplain -types f -directory $folder *.lib]]
    if {![llength $files]} {
        error "own library at $corner: no Liberty file in [shown $folder]"
    }
    set cells {}
    set shorts {}
    foreach file $files {
        set text [ab::slurp $file]
        set names [lmap {all name} [regexp -all -inline {\n\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)} $text] {set name}]
        if {[llength $names] != 1} {
            error "own library at $corner: [file tail $file] holds [llength $names] cells, not one"
        }
        set cell [lindex $names 0]
        set short [ab::kit short $cell]
        set expected abceff_${short}_$corner
        if {![regexp {(?:^|\n)\s*library\s*\(\s*"?([^")\s]+)"?\s*\)} $text -> name] || $name ne $expected} {
            error "own library at $corner: [file tail $file] is not a library named $expected"
        }
        lappend cells $cell
        lappend shorts $short
    }
    return [dict create folder $folder files $files cells $cells shorts $shorts]
}

# Merge FILES into one library named NAME for abc, which refuses a file of
# one cell. The files are read in the layout that ab::liberty writes. Every
# file must share the header, templates of one name must be equal, and a
# line outside the header, templates and cells fails.
proc ab::mac::Merge {files name} {
    set header ""
    set templates [dict create]
    set cells {}
    foreach file $files {
        set head {}
        set block {}
        set state head
        foreach line [split [ab::slurp $file] \n] {
            if {$state eq "head" && [regexp {^\s*/\*} $line]} continue
            if {[regexp {^library\s*\(} $line]} continue
            if {[regexp {^    lu_table_template\s*\(\s*"?([^")\s]+)} $line -> template]} {
                set state template
                set block [list $line]
                continue
            }
            if {[regexp {^    cell\s*\(} $line]} {
                set state cell
                set block [list $line]
                continue
            }
            switch $state {
                head {
                    lappend head $line
                }
                template - cell {
                    lappend block $line
                    if {$line ne "    \}"} continue
                    set group [join $block \n]
                    if {$state eq "cell"} {
                        lappend cells $group
                    } elseif {[dict exists $templates $template] && [dict get $templates $template] ne $group} {
                        error "own library: template $template differs between files ([file tail $file])"
                    } else {
                        dict set templates $template $group
                    }
                    set state body
                }
                body {
                    if {[string trim $line] ni [list "" "\}"]} {
                        error "own library: [file tail $file] holds '[string trim $line]' between its groups, which the merge does not know"
                    }
                }
            }
        }
        set head [join $head \n]
        if {$header eq ""} {
            set header $head
        } elseif {$head ne $header} {
            error "own library: [file tail $file] has another header than [file tail [lindex $files 0]]"
        }
    }
    set sources [join [lmap file $files {shown $file}] ", "]
    return [join [list "/* $name for abc, merged from $sources */" "library (\"$name\") \{" \
        $header {*}[dict values $templates] {*}$cells "\}"] \n]\n
}

# An abc run without an inverter crashes (status B), so its absence is
# named first.
proc ab::mac::Inverter {text} {
    return [regexp {function\s*:\s*"\(?\s*!\s*\w+\s*\)?"} $text]
}

# taken OWN
# The kit cells other than flip-flops that the own map of the library OWN
# takes: the kit's inv_1 where OWN holds no inverter, else none.

proc ab::mac::taken {own} {
    variable inverter
    foreach file [dict get $own files] {
        if {[Inverter [ab::slurp $file]]} {
            return {}
        }
    }
    return [list [ab::kit full $inverter]]
}

# The kit's inv_1 for abc, cut with the header of the kit Liberty of KIT
# into FOLDER, or empty where the kit Liberty lacks it. abc is not given the
# whole kit Liberty with -dont_use, because abc applies -dont_use to the own
# file as well, where the same names stand, and it aborted on the merge of
# the two. The cut file holds kit tables, so it is written to the map's
# build folder only, for abc.
proc ab::mac::KitInverter {kit folder} {
    variable inverter
    set cell [ab::kit full $inverter]
    set path [dict get $kit lib]
    set text [ab::slurp $path]
    if {![regexp -indices [format {\n\s*cell\s*\(\s*"?%s"?\s*\)} $cell] $text start]} {
        return ""
    }
    regexp -indices {\n\s*cell\s*\(} $text first
    set end [Closing $text [lindex $start 0]]
    if {$end < 0} {
        error "kit Liberty [file tail $path]: cell $cell is not closed"
    }

    set header [string range $text 0 [lindex $first 0]]
    set group [string range $text [expr {[lindex $start 0] + 1}] $end]
    set file [file join $folder kit_$inverter.lib]
    ab::spit $file "/* $cell cut from [file tail $path] for abc */\n$header$group\n\}\n"
    return $file
}

# the index of the brace that closes the group opened after START, or -1
proc ab::mac::Closing {text start} {
    set depth 0
    while {[regexp -indices -start $start {[{}]} $text brace]} {
        set at [lindex $brace 0]
        if {[string index $text $at] eq "\{"} {
            incr depth
        } elseif {[incr depth -1] == 0} {
            return $at
        }
        set start [expr {$at + 1}]
    }
    return -1
}

# ==============================================================================
# Maps
# ==============================================================================
# map KIND CORNER FOLDER ?LIBDIR? ?-by COMMAND?
# Renders synth/mac_KIND.ys into FOLDER, runs Yosys and returns a dict of
# netlist, seconds, script and log. COMMAND is named in the netlist's first
# line. A Yosys failure raises an error with its log's error lines.

proc ab::mac::map {kind corner folder args} {
    variable scripts
    variable writer
    if {$kind ni [kinds]} {
        ab::refuse "ab::mac map: unknown map $kind (accepted: [join [kinds] ", "])"
    }
    set kit [ab::kit open -corner $corner]
    set libdir ""
    if {[llength $args] % 2} {
        set args [lassign $args libdir]
    }
    set options [ab::options "ab::mac map" $args [dict create -by $writer]]
    if {$kind eq "kit" && $libdir ne ""} {
        ab::refuse "ab::mac map kit: the kit map takes no own library folder"
    }
    need
    file mkdir $folder

    set netlist [file join $folder [netlist $kind $corner]]
    set fields [Fields $kit $netlist]
    if {$kind eq "own"} {
        lassign [Own $kit $libdir $folder] own ownFields note taken
        set fields [dict merge $fields $ownFields]
        set kitCells [join [list "kit flip-flops" {*}[lmap cell $taken {ab::kit short $cell}]] " and "]
        set source "own library [shown [dict get $own folder]] ([join [dict get $own shorts] ", "]), $note, $kitCells from [file tail [dict get $kit lib]]"
    } else {
        set source "kit library [file tail [dict get $kit lib]] less [llength $::ab::mac::dontUse] probe and lpflow cells"
    }

    set template [dict get $scripts $kind]
    set script [file join $folder [file rootname [netlist $kind $corner]].ys]
    set log [file rootname $script].log
    ab::spit $script [string map $fields [ab::slurp [file join $ab::root $template]]]
    file delete $netlist $log
    set seconds [Yosys $script $log "$kind map at $corner"]

    set first "// Written by [dict get $options -by]: $template at $corner, $source"
    ab::replace $netlist [Tidy $first [ab::slurp $netlist] "$kind map at $corner"]
    return [dict create netlist $netlist seconds $seconds script $script log $log]
}

proc ab::mac::need {} {
    if {[auto_execok yosys] eq ""} {
        ab::refuse "Yosys (yosys) is not on PATH"
    }
}

# fields of both maps
proc ab::mac::Fields {kit netlist} {
    variable rtl
    variable top
    variable dontUse
    set cells [lmap cell $dontUse {string cat "-dont_use " $cell}]
    return [dict create \
        @RTL@         [file join $ab::root $rtl] \
        @TOP@         $top \
        @KIT_LIBERTY@ [dict get $kit lib] \
        @DONT_USE@    [join $cells] \
        @NETLIST@     [file normalize $netlist]]
}

# The own library of the corner of KIT merged into FOLDER. Returns the
# library dict, the fields of the own map, a note on the full adders and
# the kit cells taken besides the flip-flops.
proc ab::mac::Own {kit libdir folder} {
    variable adder
    variable buffer
    variable faMap
    set corner [dict get $kit corner]
    set own [library $corner $libdir]
    set name abceff_own_$corner
    set text [Merge [dict get $own files] $name]
    set merged [file normalize [file join $folder $name.lib]]
    set liberties [list -liberty $merged]

    # kit inverter
    set taken [taken $own]
    if {[llength $taken]} {
        set cut [KitInverter $kit $folder]
        if {$cut eq ""} {
            error "own map at $corner: the own library holds no inverter and the kit Liberty [file tail [dict get $kit lib]] holds no [join $taken], which abc needs ([join [dict get $own shorts] ", "])"
        }
        lappend liberties -liberty [file normalize $cut]
    }
    ab::spit $merged $text

    set fields [dict create @OWN_LIBERTY@ $merged @ABC_LIBERTY@ [join $liberties]]
    if {$adder in [dict get $own shorts]} {
        dict set fields @FA_MAP@ [file join $ab::root $faMap]
        set note "full adders to $adder by $faMap"
    } else {
        dict set fields @FA_MAP@ +/techmap.v
        set note "no $adder, so full adders as logic"
    }
    lassign $buffer cell in out
    if {$cell in [dict get $own shorts]} {
        dict set fields @INSBUF@ "insbuf -buf [ab::kit full $cell] $in $out"
    } else {
        dict set fields @INSBUF@ "# no $cell at $corner, so no insbuf"
    }
    return [list $own $fields $note $taken]
}

# Runs SCRIPT with its log in LOG and returns the seconds taken. Any error
# or warning line of Yosys fails the run, with the lines themselves.
proc ab::mac::Yosys {script log what} {
    set saved [expr {[info exists ::env(TMPDIR)] ? [list $::env(TMPDIR)] : {}}]
    # abc can hang under a long TMPDIR, so Yosys runs with /tmp.
    set ::env(TMPDIR) /tmp
    set start [clock milliseconds]
    try {
        set failed [catch {exec yosys -q -l $log -s $script 2>@1} output]
    } finally {
        if {[llength $saved]} {
            set ::env(TMPDIR) [lindex $saved 0]
        } else {
            unset ::env(TMPDIR)
        }
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

    set text [expr {[file isfile $log] ? [ab::slurp $log] : ""}]
    set complaints [regexp -all -inline -line {^(?:\S+:\d+: )?(?:ERROR|Warning):.*$} $text]
    if {$failed && ![llength $complaints]} {
        set complaints [list [string trim [regsub {\s*child process exited abnormally$} $output ""]]]
    }
    if {[llength $complaints]} {
        error "$what: Yosys: [join [lsort -unique $complaints] "; "] (log [shown $log])"
    }
    return $seconds
}

# The netlist as committed: the first line, no signed port and no assign.
# OpenSTA 3.1 refuses the signed keyword that write_verilog keeps on the
# ports of a signed source, and a gate netlist has no arithmetic for it to
# change, so it is dropped.
proc ab::mac::Tidy {first text what} {
    regsub -all -line {^(\s*(?:input|output|inout|wire))\s+signed\M} $text {\1} text
    set assigns [regexp -all -inline -line {^\s*assign\M.*$} $text]
    if {[llength $assigns]} {
        error "$what: the netlist holds [llength $assigns] assign statements (first: [string trim [lindex $assigns 0]])"
    }
    return "$first\n$text"
}
