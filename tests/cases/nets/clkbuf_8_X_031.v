// Written by abceff nets -seed 1
// Case net clkbuf_8_X_031: clkbuf_8 X driving a comb of fanout 1 in li1
module clkbuf_8_X_031 (u0_A, u1_Y);
  input u0_A;
  output u1_Y;
  wire clkbuf_8_X_031;
  sky130_fd_sc_hd__clkbuf_8 u0 (.A(u0_A), .X(clkbuf_8_X_031));
  sky130_fd_sc_hd__xnor2_1 u1 (.B(clkbuf_8_X_031), .Y(u1_Y));
endmodule
