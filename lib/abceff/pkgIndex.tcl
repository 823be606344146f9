# ------------------------------------------------------------------------------
# pkgIndex.tcl    abceff package index
# ------------------------------------------------------------------------------

package ifneeded abceff 0.1 [list apply {{dir} {
    foreach file {common function kit liberty bench grid deck arc report} {
        source [file join $dir $file.tcl]
    }
    package provide abceff 0.1
}} $dir]
