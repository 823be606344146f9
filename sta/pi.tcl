# ------------------------------------------------------------------------------
# pi.tcl    one SPEF file read and reduced by OpenSTA
# ------------------------------------------------------------------------------
# The caller sets kit_lib, own_libs, verilog, top, spef, from and to first.

# kit first, own last: OpenSTA times a cell with the last library that holds it
read_liberty $kit_lib
foreach own $own_libs {
    read_liberty $own
}
read_verilog $verilog
link_design $top

# wire capacitance only, receivers from Liberty (design review R11)
read_spef $spef
report_dcalc -from $from -to $to -digits 9
puts "abceff: done"
