// Written by abceff nets -seed 1
// Case net nand3_1_Y_012: nand3_1 Y driving a htree of fanout 2 in li1
module nand3_1_Y_012 (u0_A, u0_B, u0_C, u1_Y, u2_Y);
  input u0_A;
  input u0_B;
  input u0_C;
  output u1_Y;
  output u2_Y;
  wire nand3_1_Y_012;
  sky130_fd_sc_hd__nand3_1 u0 (.A(u0_A), .B(u0_B), .C(u0_C), .Y(nand3_1_Y_012));
  sky130_fd_sc_hd__nand2_1 u1 (.A(nand3_1_Y_012), .Y(u1_Y));
  sky130_fd_sc_hd__xnor2_1 u2 (.A(nand3_1_Y_012), .Y(u2_Y));
endmodule
