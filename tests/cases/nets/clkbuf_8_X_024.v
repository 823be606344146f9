// Written by abceff nets -seed 1
// Case net clkbuf_8_X_024: clkbuf_8 X driving a chain of fanout 2 in met1
module clkbuf_8_X_024 (u0_A, u1_Y, u2_Y);
  input u0_A;
  output u1_Y;
  output u2_Y;
  wire clkbuf_8_X_024;
  sky130_fd_sc_hd__clkbuf_8 u0 (.A(u0_A), .X(clkbuf_8_X_024));
  sky130_fd_sc_hd__nand2_1 u1 (.A(clkbuf_8_X_024), .Y(u1_Y));
  sky130_fd_sc_hd__nand3_1 u2 (.C(clkbuf_8_X_024), .Y(u2_Y));
endmodule
