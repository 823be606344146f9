// written by tclsh8.6 tests/cases/spef/generate.tcl
// wire values from the kit's nom technology LEF; edit the generator, not this file
module star (u0_A, u0_B, u1_Y, u2_Y, u3_Y);
  input u0_A;
  input u0_B;
  output u1_Y;
  output u2_Y;
  output u3_Y;
  wire star;
  sky130_fd_sc_hd__xnor2_1 u0 (.A(u0_A), .B(u0_B), .Y(star));
  sky130_fd_sc_hd__nand3_1 u1 (.C(star), .Y(u1_Y));
  sky130_fd_sc_hd__nand2_1 u2 (.A(star), .Y(u2_Y));
  sky130_fd_sc_hd__inv_1 u3 (.A(star), .Y(u3_Y));
endmodule
