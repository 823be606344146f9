// Written by abceff nets -seed 1
// Case net inv_1_Y_022: inv_1 Y driving a star of fanout 4 in li1
module inv_1_Y_022 (u0_A, u1_Y, u2_Y, u3_Y, u4_Y);
  input u0_A;
  output u1_Y;
  output u2_Y;
  output u3_Y;
  output u4_Y;
  wire inv_1_Y_022;
  sky130_fd_sc_hd__inv_1 u0 (.A(u0_A), .Y(inv_1_Y_022));
  sky130_fd_sc_hd__xnor2_1 u1 (.B(inv_1_Y_022), .Y(u1_Y));
  sky130_fd_sc_hd__xnor2_1 u2 (.A(inv_1_Y_022), .Y(u2_Y));
  sky130_fd_sc_hd__nand3_1 u3 (.A(inv_1_Y_022), .Y(u3_Y));
  sky130_fd_sc_hd__nand2_1 u4 (.B(inv_1_Y_022), .Y(u4_Y));
endmodule
