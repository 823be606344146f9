# ------------------------------------------------------------------------------
# cases.tcl    abceff nets and abceff check nets
# ------------------------------------------------------------------------------
# Sourced by bin/abceff, whose option checks it uses.

# ==============================================================================
# nets
# ==============================================================================
# The pin capacitances are measured first and read back from their own text,
# so the nets depend on the printed digits of pins.csv alone.

proc caseNets {command cells seed jobs} {
    global root
    set kits [kits $command [ab::kit corners]]
    set comments [list "Written by abceff nets -seed $seed[expr {$cells eq [ab::kit cells] ? "" : " -cells {$cells}"}]"]
    set receivers [lmap cell [ab::kit cells] {ab::kit full $cell}]

    # every input read before the first simulation
    set mac [file join $root tests cases mac]
    set kit [dict get $kits [lindex [ab::kit corners] 0]]
    set setup [ab::cases setup $kits $cells [file join $mac fanout.csv] [file join $mac receivers.csv]]
    foreach pair [dict get $setup left] {
        puts "[ab::kit short [lindex $pair 0]] is left out of the written library at [lindex $pair 1],\
            so its nets there are drawn with the kit's tables and marked kit-only"
    }

    set rows {}
    dict for {corner cornerKit} $kits {
        puts "measuring the pin capacitance of [llength $receivers] cells at $corner"
        lappend rows {*}[ab::pins measure $cornerKit $receivers {*}[expr {$jobs eq "" ? {} : [list -jobs $jobs]}]]
    }
    set pinsText [ab::pins text $rows $comments]
    set build [file join $root build nets]
    file mkdir $build
    ab::replace [file join $build pins.csv] $pinsText
    dict set setup pins [ab::pins read [file join $build pins.csv]]

    set result [ab::cases generate $setup -seed $seed]
    foreach bin [dict get $result bins] {
        dict with bin {
            if {$layer eq "unreachable"} {
                puts [format "%-9s %-5s %-3s %-5s %-18s unreachable, largest rho %.3g (li1 chain at max_capacitance)" \
                    [ab::kit short $cell] $output $corner $edge $class $reach]
            } else {
                puts [format "%-9s %-5s %-3s %-5s %-18s %-5s %2d nets, %d near %.1f fF" \
                    [ab::kit short $cell] $output $corner $edge $class $layer $nets $near $best]
            }
        }
    }
    set files [ab::cases files $kit $result [ab::kit corners] $comments]
    dict set files pins.csv $pinsText
    return [list $files [llength [dict get $result nets]]]
}

# names of the nets of an index.csv, none when there is no file
proc indexNames {path} {
    if {![file isfile $path]} {
        return {}
    }
    set names {}
    foreach line [split [ab::slurp $path] \n] {
        if {$line eq "" || [string match #* $line] || [string match name,* $line]} continue
        lappend names [lindex [split $line ,] 0]
    }
    return $names
}

proc nets_cases {arguments} {
    global root
    set command "abceff nets"
    set first [lindex $arguments 0]
    if {$first ne "" && ![string match -* $first]} {
        ab::refuse "$command: unknown part $first (accepted: mac, or the options -seed, -cells, -out and -jobs of the case nets)"
    }
    set options [parse $command $arguments [dict create \
        -seed [ab::cases seed] -cells [ab::kit cells] -out [file join $root tests cases nets] -jobs ""]]
    set out [outFolder $command [dict get $options -out]]
    set cells [cellNames $command [dict get $options -cells]]
    set jobs [jobs $command [dict get $options -jobs]]
    set seed [dict get $options -seed]
    if {![string is integer -strict $seed]} {
        ab::refuse "$command: -seed must be a whole number, not '$seed'"
    }
    lassign [caseNets $command $cells $seed $jobs] files count

    # nets of an earlier set that this one no longer holds
    set old [indexNames [file join $out index.csv]]
    file mkdir $out
    foreach name $old {
        if {![dict exists $files $name.spef]} {
            file delete [file join $out $name.spef] [file join $out $name.v]
        }
    }
    dict for {name text} $files {
        ab::replace [file join $out $name] $text
    }
    puts "wrote $count case nets, index.csv and pins.csv into $out"
    return 0
}

# ==============================================================================
# check nets
# ==============================================================================

proc check_nets {arguments} {
    global root
    set command "abceff check nets"
    set options [parse $command $arguments [dict create -jobs ""]]
    set jobs [jobs $command [dict get $options -jobs]]
    set committed [file join $root tests cases nets]
    set index [file join $committed index.csv]
    if {![file isfile $index]} {
        ab::refuse "$command: $index is missing; write the case nets with abceff nets"
    }
    set seed ""
    regexp -line {^# seed (-?[0-9]+)$} [ab::slurp $index] -> seed
    if {$seed eq ""} {
        ab::refuse "$command: $index names no seed"
    }
    lassign [caseNets $command [ab::kit cells] $seed $jobs] files count

    set differ {}
    dict for {name text} $files {
        set path [file join $committed $name]
        if {![file isfile $path] || [ab::slurp $path] ne $text} {
            lappend differ $name
        }
    }
    foreach name [indexNames $index] {
        if {![dict exists $files $name.spef]} {
            lappend differ "$name (committed, no longer drawn)"
        }
    }
    if {[llength $differ]} {
        puts "case nets differ from tests/cases/nets in [llength $differ] files:"
        foreach name $differ {
            puts "  $name"
        }
        return 1
    }
    puts "case nets: $count nets, index.csv and pins.csv equal to tests/cases/nets (seed $seed)"
    return 0
}
