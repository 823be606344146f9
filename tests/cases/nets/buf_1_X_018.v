// Written by abceff nets -seed 1
// Case net buf_1_X_018: buf_1 X driving a star of fanout 4 in li1
module buf_1_X_018 (u0_A, u1_Y, u2_Y, u3_Y, u4_Y);
  input u0_A;
  output u1_Y;
  output u2_Y;
  output u3_Y;
  output u4_Y;
  wire buf_1_X_018;
  sky130_fd_sc_hd__buf_1 u0 (.A(u0_A), .X(buf_1_X_018));
  sky130_fd_sc_hd__xnor2_1 u1 (.B(buf_1_X_018), .Y(u1_Y));
  sky130_fd_sc_hd__xnor2_1 u2 (.B(buf_1_X_018), .Y(u2_Y));
  sky130_fd_sc_hd__xnor2_1 u3 (.A(buf_1_X_018), .Y(u3_Y));
  sky130_fd_sc_hd__nand3_1 u4 (.C(buf_1_X_018), .Y(u4_Y));
endmodule
