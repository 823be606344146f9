// Written by abceff nets -seed 1
// Case net nand3_1_Y_016: nand3_1 Y driving a star of fanout 1 in li1
module nand3_1_Y_016 (u0_A, u0_B, u0_C, u1_Y);
  input u0_A;
  input u0_B;
  input u0_C;
  output u1_Y;
  wire nand3_1_Y_016;
  sky130_fd_sc_hd__nand3_1 u0 (.A(u0_A), .B(u0_B), .C(u0_C), .Y(nand3_1_Y_016));
  sky130_fd_sc_hd__nand2_1 u1 (.A(nand3_1_Y_016), .Y(u1_Y));
endmodule
