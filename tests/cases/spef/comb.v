// written by tclsh8.6 tests/cases/spef/generate.tcl
// wire values from the kit's nom technology LEF; edit the generator, not this file
module comb (u0_A, u0_B, u0_C, u1_Y, u2_Y, u3_Y, u4_X, u5_Y, u6_X, u7_Y, u8_Y);
  input u0_A;
  input u0_B;
  input u0_C;
  output u1_Y;
  output u2_Y;
  output u3_Y;
  output u4_X;
  output u5_Y;
  output u6_X;
  output u7_Y;
  output u8_Y;
  wire comb;
  sky130_fd_sc_hd__nand3_1 u0 (.A(u0_A), .B(u0_B), .C(u0_C), .Y(comb));
  sky130_fd_sc_hd__nand3_1 u1 (.A(comb), .Y(u1_Y));
  sky130_fd_sc_hd__nand3_1 u2 (.B(comb), .Y(u2_Y));
  sky130_fd_sc_hd__xnor2_1 u3 (.A(comb), .Y(u3_Y));
  sky130_fd_sc_hd__clkbuf_8 u4 (.A(comb), .X(u4_X));
  sky130_fd_sc_hd__inv_1 u5 (.A(comb), .Y(u5_Y));
  sky130_fd_sc_hd__buf_1 u6 (.A(comb), .X(u6_X));
  sky130_fd_sc_hd__nand2_1 u7 (.B(comb), .Y(u7_Y));
  sky130_fd_sc_hd__nand3_1 u8 (.C(comb), .Y(u8_Y));
endmodule
