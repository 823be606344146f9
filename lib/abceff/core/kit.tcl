# ------------------------------------------------------------------------------
# kit.tcl    kit paths, corners, Liberty header and grids
# ------------------------------------------------------------------------------

namespace eval ab::kit {
    namespace ensemble create -map {
        open       ::ab::kit::Open
        header     ::ab::kit::header
        cell       ::ab::kit::cell
        group      ::ab::kit::group
        tables     ::ab::kit::tables
        corners    ::ab::kit::corners
        cells      ::ab::kit::cells
        studied    ::ab::kit::studied
        supporting ::ab::kit::supporting
        sample     ::ab::kit::sample
        rebuilt    ::ab::kit::rebuilt
        groups     ::ab::kit::groups
        full       ::ab::kit::full
        short      ::ab::kit::short
        supplies   ::ab::kit::supplies
        stamp      ::ab::kit::stamp
        stamped    ::ab::kit::stamped
        netlist    ::ab::kit::netlist
        plain      ::ab::kit::plain
        kind       ::ab::kit::kind
        bound      ::ab::kit::bound
        netlists   ::ab::kit::netlists
        extracted  ::ab::kit::extracted
    }

    # corner   kit Liberty                          section  vdd   temp
    variable corners {
        tt      sky130_fd_sc_hd__tt_025C_1v80.lib    tt       1.80  25
        ss      sky130_fd_sc_hd__ss_100C_1v60.lib    ss       1.60  100
    }

    # cells of the specification: the studied drivers, then the supporting
    # cells that a mapped design needs
    variable studied    {nand3_1 a221oi_2 mux2i_4 xnor2_1 fa_1 clkbuf_8}
    variable supporting {inv_1 buf_1 nand2_1}
    variable cells      [concat $studied $supporting]

    # CI sample: cell, corner, and the corner that stands in where the
    # committed library leaves the cell out (- for none)
    variable sample {
        nand3_1   tt  -
        nand3_1   ss  -
        a221oi_2  ss  tt
    }

    # side-state counts of the groups that the sample must hold
    variable sampleGroups {1 3 9}

    # supply pins and their bench nets
    variable supplies {VPWR vpwr VPB vpwr VGND 0 VNB 0}

    # characteriser sources, whose digests go into the stamp
    variable sources {
        core/common core/function core/kit core/liberty core/cache core/bench
        char/grid char/deck char/side char/plan char/states char/arc
    }

    # Every deck takes the kit layout extracted with capacitance only, as
    # signoff extract writes it, committed under this folder of the tree.
    # The kind sets the kit median bound (%) of abceff lib.
    variable kind      extracted
    variable extracted {tests fixtures extracted}
    variable bounds    {extracted 10.0 plain 25.0}

    # kit cells that only receive, whose extracted netlists are committed too
    variable receiving {dfxtp_1}

    variable library sky130_fd_sc_hd
    variable known   {sky130A}
    variable texts   [dict create]
}

# ==============================================================================
# Kit and corner
# ==============================================================================

proc ab::kit::corners {} {
    variable corners
    set names {}
    foreach {name file section vdd temp} $corners {
        lappend names $name
    }
    return $names
}

proc ab::kit::cells {} {
    variable cells
    return $cells
}

proc ab::kit::studied {} {
    variable studied
    return $studied
}

proc ab::kit::supporting {} {
    variable supporting
    return $supporting
}

# ==============================================================================
# CI sample
# ==============================================================================
# The cell-corners of the sample that the committed library under ROOT
# holds, as {cell corner} pairs, each entry at its own corner or else at its
# stand-in. An entry that neither holds is left out.

proc ab::kit::sample {{root ""}} {
    variable sample
    variable cells
    if {$root eq ""} {
        set root $::ab::root
    }
    set pairs {}
    foreach {cell corner standIn} $sample {
        if {$cell ni $cells} {
            error "CI sample: unknown cell $cell (accepted: [join $cells ", "])"
        }
        foreach name [list $corner $standIn] {
            if {$name ne "-" && $name ni [corners]} {
                error "CI sample: unknown corner $name of $cell (accepted: [join [corners] ", "])"
            }
        }
        foreach name [list $corner $standIn] {
            if {$name eq "-"} continue
            if {[file exists [file join $root liberty $name [Name $cell].lib]]} {
                if {[list $cell $name] ni $pairs} {
                    lappend pairs [list $cell $name]
                }
                break
            }
        }
    }
    return $pairs
}

# The files that signoff's [[rebuilt]] entries must name, one pair of
# committed and rebuilt paths (relative to the root) for each file.
proc ab::kit::rebuilt {{root ""}} {
    set files {}
    foreach pair [sample $root] {
        lassign $pair cell corner
        foreach suffix {.lib .states.csv} {
            set name [Name $cell]$suffix
            lappend files [list [file join liberty $corner $name] [file join build liberty $corner $name]]
        }
    }
    return $files
}

proc ab::kit::groups {} {
    variable sampleGroups
    return $sampleGroups
}

proc ab::kit::supplies {} {
    variable supplies
    return $supplies
}

# full kit name of a cell of the specification, from its short or full name
proc ab::kit::full {name} {
    variable cells
    if {[short $name] ni $cells} {
        ab::refuse "unknown cell $name (accepted: [join $cells ", "])"
    }
    return [Name $name]
}

# full kit name of any cell, which the reader may read for its tests
proc ab::kit::Name {name} {
    variable library
    return ${library}__[short $name]
}

proc ab::kit::short {name} {
    variable library
    return [string map [list ${library}__ ""] $name]
}

proc ab::kit::Open {args} {
    variable corners
    variable library
    variable known

    set options [ab::options "ab::kit open" $args [dict create -corner tt -kit "" -root ""]]
    set pdkRoot [dict get $options -root]
    if {$pdkRoot eq ""} {
        if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
            ab::refuse "PDK_ROOT is not set (it must name the folder that holds [join $known ", "])"
        }
        set pdkRoot $::env(PDK_ROOT)
    }
    set kitName [dict get $options -kit]
    if {$kitName eq ""} {
        set kitName [expr {[info exists ::env(PDK)] && $::env(PDK) ne "" ? $::env(PDK) : "sky130A"}]
    }
    if {$kitName ni $known} {
        ab::refuse "kit $kitName is not supported (accepted: [join $known ", "])"
    }

    set corner [dict get $options -corner]
    set row {}
    foreach {name file section vdd temp} $corners {
        if {$name eq $corner} {
            set row [list $file $section $vdd $temp]
        }
    }
    if {$row eq {}} {
        ab::refuse "unknown corner $corner (accepted: [join [corners] ", "])"
    }
    lassign $row file section vdd temp

    set kitRoot [file join $pdkRoot $kitName]
    set reference [file join $kitRoot libs.ref $library]
    set kit [dict create \
        name     $kitName \
        corner   $corner \
        section  $section \
        vdd      $vdd \
        temp     $temp \
        lib      [file join $reference lib $file] \
        netlist  [file join $reference spice $library.spice] \
        extracted [extracted] \
        lef      [file join $reference lef $library.lef] \
        models   [file join $kitRoot libs.tech combined sky130.lib.spice]]
    if {![file isdirectory $kitRoot]} {
        ab::refuse "PDK_ROOT $pdkRoot holds no $kitName (accepted: a folder that holds [join $known ", "])"
    }
    foreach key {lib netlist lef models} {
        if {![file readable [dict get $kit $key]]} {
            ab::refuse "kit $kitName under $pdkRoot: $key file [dict get $kit $key] is missing"
        }
    }
    return $kit
}

proc ab::kit::Text {path} {
    variable texts
    if {![dict exists $texts $path]} {
        dict set texts $path [ab::slurp $path]
    }
    return [dict get $texts $path]
}

# ==============================================================================
# Liberty header
# ==============================================================================

proc ab::kit::header {kit} {
    set path [dict get $kit lib]
    set text [Text $path]
    set end [string first "\n    cell (" $text]
    if {$end < 0} {
        set end [regexp -inline -indices {\n\s*cell\s*\(} $text]
        if {$end eq ""} {
            error "$path: no cell group found after the header"
        }
        set end [lindex $end 0 0]
    }
    set tree [ab::liberty parse "[string range $text 0 $end]\}" $path]
    set library [lindex [ab::liberty groups $tree library] 0]
    if {$library eq ""} {
        error "$path: no library group"
    }

    set header [dict create library [lindex [dict get $library args] 0]]
    foreach key $::ab::liberty::units {
        dict set header $key [ab::liberty attr $library $key]
    }
    set capacitance [ab::liberty attr $library capacitive_load_unit]
    dict set header capacitive_load_unit $capacitance
    dict set header capacitance_scale [ab::liberty farads $capacitance $path]

    foreach key $::ab::liberty::conventions {
        set text [ab::liberty attr $library $key]
        set value [ab::number $text]
        if {$value eq ""} {
            error "$path: $key '$text' is not a number"
        }
        dict set header $key $value
    }

    set voltages {}
    foreach pair [ab::liberty attrs $library voltage_map] {
        lassign $pair name voltage
        if {[dict exists [supplies] $name]} {
            lappend voltages $name $voltage
        }
    }
    dict set header voltage_map $voltages

    set conditionsName [ab::liberty attr $library default_operating_conditions]
    set conditions [ab::liberty group $library operating_conditions $conditionsName]
    dict set header operating_conditions [dict create \
        name        $conditionsName \
        process     [ab::liberty attr $conditions process] \
        temperature [ab::liberty attr $conditions temperature] \
        voltage     [ab::liberty attr $conditions voltage]]

    # the corner table and the header must agree
    if {abs([dict get $header nom_voltage] - [dict get $kit vdd]) > 1e-9} {
        error "$path: nom_voltage [dict get $header nom_voltage] differs from corner [dict get $kit corner] vdd [dict get $kit vdd]"
    }
    if {abs([dict get $header nom_temperature] - [dict get $kit temp]) > 1e-9} {
        error "$path: nom_temperature [dict get $header nom_temperature] differs from corner [dict get $kit corner] temp [dict get $kit temp]"
    }

    dict set header time_scale [ab::liberty unit [dict get $header time_unit] s $path]
    dict set header driver_waveform [Waveform $library $path]
    return $header
}

# The one normalized_driver_waveform group of the header: name (empty when
# the group has no driver_waveform_name), index_1, index_2 and values. A
# header with two is not read, because the bench drives one ramp for every
# cell and does not read which waveform each cell names.
proc ab::kit::Waveform {library path} {
    set found [ab::liberty groups $library normalized_driver_waveform]
    if {[llength $found] == 0} {
        error "$path: no normalized_driver_waveform group in the header"
    }
    set names [lmap group $found {ab::liberty attr $group driver_waveform_name ""}]
    if {[llength $found] > 1} {
        set shown [lmap name $names {expr {$name eq "" ? "unnamed" : $name}}]
        error "$path: [llength $found] normalized_driver_waveform groups ([join $shown ", "]), where the bench reads one"
    }

    # index_2 is the normalized voltage, which a one-axis table would lack
    set group [lindex $found 0]
    set what "normalized_driver_waveform ([join [dict get $group args] ,])"
    if {[ab::liberty attr $group index_2 ""] eq ""} {
        error "$path: $what has no index_2"
    }
    if {[catch {ab::liberty table $group} table]} {
        error "$path: $table"
    }
    return [dict merge [dict create name [lindex $names 0]] $table]
}

# ==============================================================================
# Cell
# ==============================================================================

proc ab::kit::CellText {kit cellName} {
    set path [dict get $kit lib]
    set text [Text $path]
    set start [string first "cell (\"$cellName\")" $text]
    if {$start < 0} {
        ab::refuse "the kit Liberty [file tail $path] holds no cell $cellName"
    }
    set open [string first "\{" $text $start]
    set depth 0
    set position $open
    while {1} {
        set nextOpen [string first "\{" $text [expr {$position + 1}]]
        set nextClose [string first "\}" $text [expr {$position + 1}]]
        if {$nextClose < 0} {
            error "$path: cell $cellName is not closed"
        }
        if {$nextOpen >= 0 && $nextOpen < $nextClose} {
            incr depth
            set position $nextOpen
        } elseif {$depth == 0} {
            return [string range $text $start $nextClose]
        } else {
            incr depth -1
            set position $nextClose
        }
    }
}

# the parsed cell group of the kit Liberty
proc ab::kit::CellGroup {kit fullName} {
    set tree [ab::liberty parse [CellText $kit $fullName] "[dict get $kit lib] cell $fullName"]
    return [ab::liberty group $tree cell $fullName]
}

# the parsed cell group of any kit cell, for its pin attributes
proc ab::kit::group {kit cellName} {
    return [CellGroup $kit [Name $cellName]]
}

proc ab::kit::cell {kit cellName} {
    set fullName [Name $cellName]
    set group [CellGroup $kit $fullName]

    set pgPins {}
    foreach pg [ab::liberty groups $group pg_pin] {
        lappend pgPins [lindex [dict get $pg args] 0] [ab::liberty attr $pg pg_type]
    }

    # pins in the order of the subcircuit ports
    set subckt [netlist $kit $fullName]
    set ports [Ports $subckt]
    set pins {}
    set grids {}
    foreach port $ports {
        if {[dict exists $pgPins $port]} continue
        set pinGroup [ab::liberty group $group pin $port]
        set pin [dict create name $port direction [ab::liberty attr $pinGroup direction]]
        if {[dict get $pin direction] eq "output"} {
            dict set pin function [ab::liberty attr $pinGroup function]
            foreach entry [Timings $kit $fullName $pinGroup] {
                dict for {kind table} [dict get $entry tables] {
                    dict set entry grid $kind [dict remove $table values]
                }
                dict lappend grids $port [dict remove $entry tables]
            }
        }
        lappend pins $pin
    }
    foreach port [dict keys $pgPins] {
        if {$port ni $ports} {
            error "$fullName: pg_pin $port is not a port of the subcircuit"
        }
    }
    return [dict create \
        name    $fullName \
        area    [Area $kit $fullName] \
        pg_pins $pgPins \
        pins    $pins \
        ports   $ports \
        grids   $grids \
        subckt  $subckt]
}

# Kit table values of a cell, read only where the kit tables themselves are
# judged: a list of dicts output, related_pin, timing_sense, timing_type and
# tables (kind -> table).
proc ab::kit::tables {kit cellName} {
    set fullName [Name $cellName]
    set group [CellGroup $kit $fullName]
    set entries {}
    foreach pinGroup [ab::liberty groups $group pin] {
        if {[ab::liberty attr $pinGroup direction] ne "output"} continue
        foreach entry [Timings $kit $fullName $pinGroup] {
            lappend entries [dict merge [dict create output [lindex [dict get $pinGroup args] 0]] $entry]
        }
    }
    return $entries
}

# timing groups of one output pin group, each with its four tables
proc ab::kit::Timings {kit fullName pinGroup} {
    set port [lindex [dict get $pinGroup args] 0]
    set entries {}
    foreach timing [ab::liberty groups $pinGroup timing] {
        set entry [dict create \
            related_pin  [ab::liberty attr $timing related_pin] \
            timing_sense [ab::liberty attr $timing timing_sense] \
            timing_type  [ab::liberty attr $timing timing_type combinational] \
            tables       {}]
        foreach kind {cell_rise cell_fall rise_transition fall_transition} {
            set found [ab::liberty groups $timing $kind]
            if {![llength $found]} {
                error "[dict get $kit lib]: $fullName pin $port arc from [dict get $entry related_pin] has no $kind table"
            }
            dict set entry tables $kind [ab::liberty table [lindex $found 0]]
        }
        lappend entries $entry
    }
    return $entries
}

# ==============================================================================
# Netlists
# ==============================================================================

proc ab::kit::kind {} {
    variable kind
    return $kind
}

# the folder of the committed extractions under ROOT
proc ab::kit::extracted {{root ""}} {
    variable extracted
    if {$root eq ""} {
        set root $::ab::root
    }
    return [file join $root {*}$extracted]
}

# full names of every cell whose extraction is committed
proc ab::kit::netlists {} {
    variable cells
    variable receiving
    return [lmap cell [concat $cells $receiving] {Name $cell}]
}

proc ab::kit::bound {} {
    variable kind
    variable bounds
    return [dict get $bounds $kind]
}

# A cell's subcircuit as every deck takes it: the committed extraction,
# whose ports must be those of the kit's plain subcircuit in order. No cell
# falls back to its plain netlist, whose bound is wider.
proc ab::kit::netlist {kit fullName} {
    set path [file join [dict get $kit extracted] $fullName.spice]
    if {![file readable $path]} {
        Fail "no extracted netlist of $fullName: $path is missing (write it with signoff extract signoff/abceff.toml $fullName --to [file join {*}$::ab::kit::extracted])"
    }
    set subckt [Cut [Text $path] $path $fullName]
    foreach line [lrange [split $subckt \n] 1 end-1] {
        if {![regexp {^(?:[XC]\S*\s+\S+\s+\S+\s|\*|\s*$)} $line]} {
            Fail "$path: subcircuit $fullName holds a line that is no device or wiring capacitor: $line"
        }
    }
    set ports [Ports $subckt]
    set kitPorts [Ports [plain $kit $fullName]]
    if {$ports ne $kitPorts} {
        Fail "$path: ports $ports of $fullName differ from the kit subcircuit's $kitPorts"
    }
    return [Prepare $subckt]
}

# a cell's subcircuit in the kit's plain netlist
proc ab::kit::plain {kit fullName} {
    set path [dict get $kit netlist]
    return [Cut [Text $path] $path $fullName]
}

proc ab::kit::Cut {text path fullName} {
    if {![regexp -indices -line "^\\.subckt $fullName\\s.*\$" $text range]} {
        Fail "$path: no subcircuit $fullName"
    }
    set start [lindex $range 0]
    set end [string first "\n.ends" $text $start]
    if {$end < 0} {
        Fail "$path: subcircuit $fullName has no .ends"
    }
    return [string range $text $start [expr {$end + 5}]]
}

proc ab::kit::Ports {subckt} {
    return [lrange [regexp -all -inline {\S+} [lindex [split $subckt \n] 0]] 2 end]
}

proc ab::kit::Fail {message} {
    return -code error -errorcode {ABCEFF NETLIST} $message
}

# netlist preparation: the extracted text is used as it is
proc ab::kit::Prepare {subckt} {
    return $subckt
}

# area from the kit LEF, SIZE width BY height
proc ab::kit::Area {kit fullName} {
    set path [dict get $kit lef]
    set text [Text $path]
    set start [string first "MACRO $fullName\n" $text]
    if {$start < 0} {
        error "$path: no MACRO $fullName"
    }
    set end [string first "END $fullName" $text $start]
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} [string range $text $start $end] -> width height]} {
        error "$path: MACRO $fullName has no SIZE"
    }
    return [expr {$width * $height}]
}

# ==============================================================================
# Stamp
# ==============================================================================
# The stamp of a written library ties it to the characteriser sources, the
# arc bench template, the cell's netlist text and the model section it used.
# The tree bench of the playback is left out, because no table depends on it.

proc ab::kit::stamp {kit cellName {root ""}} {
    if {$root eq ""} {
        set root $::ab::root
    }
    variable sources
    set parts {}
    foreach file $sources {
        set path [file join $root lib abceff {*}[file split $file].tcl]
        lappend parts "$file.tcl [ab::cache digest file $path]"
    }
    set template [ab::deck template $root]
    lappend parts "[file tail $template] [ab::cache digest file $template]"
    set full [dict get [cell $kit $cellName] name]
    lappend parts "netlist [ab::cache digest text [netlist $kit $full]]"
    set deck ".lib [dict get $kit models] [dict get $kit section]\n"
    foreach path [ab::cache files $deck] {
        lappend parts "model [ab::cache digest file $path]"
    }
    return [ab::cache digest text [join $parts \n]]
}

# the stamp written in a Liberty or states file; error when it differs from the tree
proc ab::kit::stamped {kit cellName path {root ""}} {
    set head [string range [ab::slurp $path] 0 4095]
    if {![regexp -line {^(?:/\* |# )stamp ([0-9a-f]{64})(?: \*/)?$} $head -> written]} {
        error "$path: no stamp in its first lines"
    }
    set present [stamp $kit $cellName $root]
    if {$written ne $present} {
        error "$path: stamp $written differs from the tree's $present; rebuild it with abceff lib"
    }
    return $written
}
