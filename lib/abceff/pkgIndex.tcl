# ------------------------------------------------------------------------------
# pkgIndex.tcl    abceff package index
# ------------------------------------------------------------------------------

package ifneeded abceff 0.1 [list apply {{dir} {
    foreach {folder files} {
        core {common function kit extraction liberty cache bench sta report}
        char {grid deck side states arc plan statecheck kitdiff kitreport}
        net  {tree spef spefnet spefwrite net pi spefcheck pins shield cases verdict play lookup ceff lump judge histogram trust verdictdoc}
        mac  {verilog netlist mac maccheck proof}
    } {
        foreach file $files {
            source [file join $dir $folder $file.tcl]
        }
    }
    package provide abceff 0.1
}} $dir]
