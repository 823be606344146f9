// Written by abceff nets -seed 1
// Case net nand3_1_Y_014: nand3_1 Y driving a comb of fanout 4 in li1
module nand3_1_Y_014 (u0_A, u0_B, u0_C, u1_Y, u2_Y, u3_Y, u4_Y);
  input u0_A;
  input u0_B;
  input u0_C;
  output u1_Y;
  output u2_Y;
  output u3_Y;
  output u4_Y;
  wire nand3_1_Y_014;
  sky130_fd_sc_hd__nand3_1 u0 (.A(u0_A), .B(u0_B), .C(u0_C), .Y(nand3_1_Y_014));
  sky130_fd_sc_hd__xnor2_1 u1 (.B(nand3_1_Y_014), .Y(u1_Y));
  sky130_fd_sc_hd__nand2_1 u2 (.B(nand3_1_Y_014), .Y(u2_Y));
  sky130_fd_sc_hd__nand2_1 u3 (.A(nand3_1_Y_014), .Y(u3_Y));
  sky130_fd_sc_hd__xnor2_1 u4 (.A(nand3_1_Y_014), .Y(u4_Y));
endmodule
