# ------------------------------------------------------------------------------
# pkgIndex.tcl    abceff package index
# ------------------------------------------------------------------------------

package ifneeded abceff 0.1 [list apply {{dir} {
    foreach file {common function kit liberty cache bench grid deck side states arc plan report kitdiff kitreport tree spef spefnet spefwrite net cases pi sta spefcheck statecheck verilog netlist mac maccheck proof pins shield verdict play} {
        source [file join $dir $file.tcl]
    }
    package provide abceff 0.1
}} $dir]
