// Written by abceff nets -seed 1
// Case net inv_1_Y_005: inv_1 Y driving a comb of fanout 16 in li1
module inv_1_Y_005 (u0_A, u1_Y, u2_Y, u3_Y, u4_Y, u5_Y, u6_Y, u7_Y, u8_Y, u9_Y, u10_Y, u11_Y, u12_Y, u13_Y, u14_Y, u15_Y, u16_Y);
  input u0_A;
  output u1_Y;
  output u2_Y;
  output u3_Y;
  output u4_Y;
  output u5_Y;
  output u6_Y;
  output u7_Y;
  output u8_Y;
  output u9_Y;
  output u10_Y;
  output u11_Y;
  output u12_Y;
  output u13_Y;
  output u14_Y;
  output u15_Y;
  output u16_Y;
  wire inv_1_Y_005;
  sky130_fd_sc_hd__inv_1 u0 (.A(u0_A), .Y(inv_1_Y_005));
  sky130_fd_sc_hd__xnor2_1 u1 (.A(inv_1_Y_005), .Y(u1_Y));
  sky130_fd_sc_hd__xnor2_1 u2 (.A(inv_1_Y_005), .Y(u2_Y));
  sky130_fd_sc_hd__nand2_1 u3 (.A(inv_1_Y_005), .Y(u3_Y));
  sky130_fd_sc_hd__xnor2_1 u4 (.A(inv_1_Y_005), .Y(u4_Y));
  sky130_fd_sc_hd__nand2_1 u5 (.A(inv_1_Y_005), .Y(u5_Y));
  sky130_fd_sc_hd__xnor2_1 u6 (.B(inv_1_Y_005), .Y(u6_Y));
  sky130_fd_sc_hd__xnor2_1 u7 (.A(inv_1_Y_005), .Y(u7_Y));
  sky130_fd_sc_hd__xnor2_1 u8 (.B(inv_1_Y_005), .Y(u8_Y));
  sky130_fd_sc_hd__nand2_1 u9 (.A(inv_1_Y_005), .Y(u9_Y));
  sky130_fd_sc_hd__nand2_1 u10 (.B(inv_1_Y_005), .Y(u10_Y));
  sky130_fd_sc_hd__xnor2_1 u11 (.B(inv_1_Y_005), .Y(u11_Y));
  sky130_fd_sc_hd__xnor2_1 u12 (.B(inv_1_Y_005), .Y(u12_Y));
  sky130_fd_sc_hd__nand2_1 u13 (.B(inv_1_Y_005), .Y(u13_Y));
  sky130_fd_sc_hd__xnor2_1 u14 (.B(inv_1_Y_005), .Y(u14_Y));
  sky130_fd_sc_hd__xnor2_1 u15 (.B(inv_1_Y_005), .Y(u15_Y));
  sky130_fd_sc_hd__xnor2_1 u16 (.A(inv_1_Y_005), .Y(u16_Y));
endmodule
