// Written by abceff nets -seed 1
// Case net inv_1_Y_008: inv_1 Y driving a chain of fanout 2 in li1
module inv_1_Y_008 (u0_A, u1_Y, u2_Y);
  input u0_A;
  output u1_Y;
  output u2_Y;
  wire inv_1_Y_008;
  sky130_fd_sc_hd__inv_1 u0 (.A(u0_A), .Y(inv_1_Y_008));
  sky130_fd_sc_hd__nand2_1 u1 (.A(inv_1_Y_008), .Y(u1_Y));
  sky130_fd_sc_hd__nand2_1 u2 (.A(inv_1_Y_008), .Y(u2_Y));
endmodule
