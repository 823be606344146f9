// Written by abceff nets -seed 1
// Case net xnor2_1_Y_007: xnor2_1 Y driving a comb of fanout 1 in li1
module xnor2_1_Y_007 (u0_A, u0_B, u1_Y);
  input u0_A;
  input u0_B;
  output u1_Y;
  wire xnor2_1_Y_007;
  sky130_fd_sc_hd__xnor2_1 u0 (.A(u0_A), .B(u0_B), .Y(xnor2_1_Y_007));
  sky130_fd_sc_hd__nand3_1 u1 (.A(xnor2_1_Y_007), .Y(u1_Y));
endmodule
