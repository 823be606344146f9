// Written by abceff nets -seed 1
// Case net clkbuf_8_X_021: clkbuf_8 X driving a star of fanout 2 in met2
module clkbuf_8_X_021 (u0_A, u1_Y, u2_Y);
  input u0_A;
  output u1_Y;
  output u2_Y;
  wire clkbuf_8_X_021;
  sky130_fd_sc_hd__clkbuf_8 u0 (.A(u0_A), .X(clkbuf_8_X_021));
  sky130_fd_sc_hd__nand2_1 u1 (.B(clkbuf_8_X_021), .Y(u1_Y));
  sky130_fd_sc_hd__nand2_1 u2 (.B(clkbuf_8_X_021), .Y(u2_Y));
endmodule
