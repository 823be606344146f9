// Written by abceff nets -seed 1
// Case net inv_1_Y_007: inv_1 Y driving a comb of fanout 2 in li1
module inv_1_Y_007 (u0_A, u1_Y, u2_Y);
  input u0_A;
  output u1_Y;
  output u2_Y;
  wire inv_1_Y_007;
  sky130_fd_sc_hd__inv_1 u0 (.A(u0_A), .Y(inv_1_Y_007));
  sky130_fd_sc_hd__nand2_1 u1 (.A(inv_1_Y_007), .Y(u1_Y));
  sky130_fd_sc_hd__xnor2_1 u2 (.A(inv_1_Y_007), .Y(u2_Y));
endmodule
