// Written by abceff nets -seed 1
// Case net buf_1_X_008: buf_1 X driving a comb of fanout 1 in li1
module buf_1_X_008 (u0_A, u1_Y);
  input u0_A;
  output u1_Y;
  wire buf_1_X_008;
  sky130_fd_sc_hd__buf_1 u0 (.A(u0_A), .X(buf_1_X_008));
  sky130_fd_sc_hd__xnor2_1 u1 (.A(buf_1_X_008), .Y(u1_Y));
endmodule
