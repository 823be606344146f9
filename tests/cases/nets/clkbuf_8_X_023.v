// Written by abceff nets -seed 1
// Case net clkbuf_8_X_023: clkbuf_8 X driving a htree of fanout 1 in met1
module clkbuf_8_X_023 (u0_A, u1_Y);
  input u0_A;
  output u1_Y;
  wire clkbuf_8_X_023;
  sky130_fd_sc_hd__clkbuf_8 u0 (.A(u0_A), .X(clkbuf_8_X_023));
  sky130_fd_sc_hd__nand2_1 u1 (.B(clkbuf_8_X_023), .Y(u1_Y));
endmodule
