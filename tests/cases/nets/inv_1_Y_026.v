// Written by abceff nets -seed 1
// Case net inv_1_Y_026: inv_1 Y driving a chain of fanout 8 in li1
module inv_1_Y_026 (u0_A, u1_Y, u2_Y, u3_Y, u4_Y, u5_Y, u6_Y, u7_Y, u8_Y);
  input u0_A;
  output u1_Y;
  output u2_Y;
  output u3_Y;
  output u4_Y;
  output u5_Y;
  output u6_Y;
  output u7_Y;
  output u8_Y;
  wire inv_1_Y_026;
  sky130_fd_sc_hd__inv_1 u0 (.A(u0_A), .Y(inv_1_Y_026));
  sky130_fd_sc_hd__xnor2_1 u1 (.A(inv_1_Y_026), .Y(u1_Y));
  sky130_fd_sc_hd__xnor2_1 u2 (.B(inv_1_Y_026), .Y(u2_Y));
  sky130_fd_sc_hd__xnor2_1 u3 (.A(inv_1_Y_026), .Y(u3_Y));
  sky130_fd_sc_hd__xnor2_1 u4 (.B(inv_1_Y_026), .Y(u4_Y));
  sky130_fd_sc_hd__nand2_1 u5 (.A(inv_1_Y_026), .Y(u5_Y));
  sky130_fd_sc_hd__nand2_1 u6 (.B(inv_1_Y_026), .Y(u6_Y));
  sky130_fd_sc_hd__xnor2_1 u7 (.A(inv_1_Y_026), .Y(u7_Y));
  sky130_fd_sc_hd__xnor2_1 u8 (.B(inv_1_Y_026), .Y(u8_Y));
endmodule
