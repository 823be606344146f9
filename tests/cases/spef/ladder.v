// written by tclsh8.6 tests/cases/spef/generate.tcl
// wire values from the kit's nom technology LEF; edit the generator, not this file
module ladder (u0_A, u0_B, u0_C, u1_Y);
  input u0_A;
  input u0_B;
  input u0_C;
  output u1_Y;
  wire ladder;
  sky130_fd_sc_hd__nand3_1 u0 (.A(u0_A), .B(u0_B), .C(u0_C), .Y(ladder));
  sky130_fd_sc_hd__nand3_1 u1 (.A(ladder), .Y(u1_Y));
endmodule
