// written by tclsh8.6 tests/cases/spef/generate.tcl
// wire values from the kit's nom technology LEF; edit the generator, not this file
module lumped (u0_A, u1_Y, u2_X, u3_Y);
  input u0_A;
  output u1_Y;
  output u2_X;
  output u3_Y;
  wire lumped;
  sky130_fd_sc_hd__clkbuf_8 u0 (.A(u0_A), .X(lumped));
  sky130_fd_sc_hd__inv_1 u1 (.A(lumped), .Y(u1_Y));
  sky130_fd_sc_hd__buf_1 u2 (.A(lumped), .X(u2_X));
  sky130_fd_sc_hd__xnor2_1 u3 (.B(lumped), .Y(u3_Y));
endmodule
