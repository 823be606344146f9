# ------------------------------------------------------------------------------
# dcalc.tcl    one cell's arcs at a set input slew and lumped load
# ------------------------------------------------------------------------------
# The caller sets libs (read in order: OpenSTA times a cell with the last
# library that holds it), verilog, top, input (the driven port), slew (ns),
# net (the output net), load (pF), from and to (instance pins) first.

foreach lib $libs {
    read_liberty $lib
}
read_verilog $verilog
link_design $top

set_input_transition $slew [get_ports $input]
set_load $load [get_nets $net]
report_dcalc -from $from -to $to -digits 9
puts "abceff: done"
