# ------------------------------------------------------------------------------
# link.tcl    one mapped netlist linked and timed by OpenSTA
# ------------------------------------------------------------------------------
# The caller sets kit_lib, own_libs, verilog, top, clock and period first.

# kit first, own last: OpenSTA times a cell with the last library that holds it
read_liberty $kit_lib
foreach own $own_libs {
    read_liberty $own
}
read_verilog $verilog
link_design $top

# every input and output against one clock, so every endpoint is timed
create_clock -name $clock -period $period [get_ports $clock]
set_input_delay 0 -clock $clock [delete_from_list [all_inputs] [get_ports $clock]]
set_output_delay 0 -clock $clock [all_outputs]

# unclocked registers, unconstrained endpoints and loops print as warnings
check_setup -verbose

# the longest path, then every endpoint
report_checks -path_delay max -digits 4
report_checks -path_delay max -format end -group_path_count 1000000 -digits 4
puts "abceff: done"
