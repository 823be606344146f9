// Written by abceff nets -seed 1
// Case net nand2_1_Y_028: nand2_1 Y driving a htree of fanout 2 in li1
module nand2_1_Y_028 (u0_A, u0_B, u1_Y, u2_Y);
  input u0_A;
  input u0_B;
  output u1_Y;
  output u2_Y;
  wire nand2_1_Y_028;
  sky130_fd_sc_hd__nand2_1 u0 (.A(u0_A), .B(u0_B), .Y(nand2_1_Y_028));
  sky130_fd_sc_hd__xnor2_1 u1 (.A(nand2_1_Y_028), .Y(u1_Y));
  sky130_fd_sc_hd__xnor2_1 u2 (.B(nand2_1_Y_028), .Y(u2_Y));
endmodule
