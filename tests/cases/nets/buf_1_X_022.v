// Written by abceff nets -seed 1
// Case net buf_1_X_022: buf_1 X driving a star of fanout 8 in met2
module buf_1_X_022 (u0_A, u1_Y, u2_Y, u3_Y, u4_Y, u5_Y, u6_Y, u7_Y, u8_Y);
  input u0_A;
  output u1_Y;
  output u2_Y;
  output u3_Y;
  output u4_Y;
  output u5_Y;
  output u6_Y;
  output u7_Y;
  output u8_Y;
  wire buf_1_X_022;
  sky130_fd_sc_hd__buf_1 u0 (.A(u0_A), .X(buf_1_X_022));
  sky130_fd_sc_hd__xnor2_1 u1 (.B(buf_1_X_022), .Y(u1_Y));
  sky130_fd_sc_hd__xnor2_1 u2 (.A(buf_1_X_022), .Y(u2_Y));
  sky130_fd_sc_hd__nand2_1 u3 (.B(buf_1_X_022), .Y(u3_Y));
  sky130_fd_sc_hd__xnor2_1 u4 (.A(buf_1_X_022), .Y(u4_Y));
  sky130_fd_sc_hd__nand2_1 u5 (.B(buf_1_X_022), .Y(u5_Y));
  sky130_fd_sc_hd__xnor2_1 u6 (.A(buf_1_X_022), .Y(u6_Y));
  sky130_fd_sc_hd__nand2_1 u7 (.A(buf_1_X_022), .Y(u7_Y));
  sky130_fd_sc_hd__xnor2_1 u8 (.B(buf_1_X_022), .Y(u8_Y));
endmodule
