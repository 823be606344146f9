// Written by abceff nets -seed 1
// Case net buf_1_X_012: buf_1 X driving a chain of fanout 2 in li1
module buf_1_X_012 (u0_A, u1_Y, u2_Y);
  input u0_A;
  output u1_Y;
  output u2_Y;
  wire buf_1_X_012;
  sky130_fd_sc_hd__buf_1 u0 (.A(u0_A), .X(buf_1_X_012));
  sky130_fd_sc_hd__xnor2_1 u1 (.A(buf_1_X_012), .Y(u1_Y));
  sky130_fd_sc_hd__nand2_1 u2 (.B(buf_1_X_012), .Y(u2_Y));
endmodule
