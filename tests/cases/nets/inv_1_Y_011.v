// Written by abceff nets -seed 1
// Case net inv_1_Y_011: inv_1 Y driving a chain of fanout 1 in li1
module inv_1_Y_011 (u0_A, u1_Y);
  input u0_A;
  output u1_Y;
  wire inv_1_Y_011;
  sky130_fd_sc_hd__inv_1 u0 (.A(u0_A), .Y(inv_1_Y_011));
  sky130_fd_sc_hd__nand3_1 u1 (.C(inv_1_Y_011), .Y(u1_Y));
endmodule
