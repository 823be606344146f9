// Written by abceff nets -seed 1
// Case net clkbuf_8_X_017: clkbuf_8 X driving a comb of fanout 4 in met2
module clkbuf_8_X_017 (u0_A, u1_Y, u2_Y, u3_Y, u4_Y);
  input u0_A;
  output u1_Y;
  output u2_Y;
  output u3_Y;
  output u4_Y;
  wire clkbuf_8_X_017;
  sky130_fd_sc_hd__clkbuf_8 u0 (.A(u0_A), .X(clkbuf_8_X_017));
  sky130_fd_sc_hd__xnor2_1 u1 (.B(clkbuf_8_X_017), .Y(u1_Y));
  sky130_fd_sc_hd__xnor2_1 u2 (.B(clkbuf_8_X_017), .Y(u2_Y));
  sky130_fd_sc_hd__xnor2_1 u3 (.A(clkbuf_8_X_017), .Y(u3_Y));
  sky130_fd_sc_hd__nand3_1 u4 (.A(clkbuf_8_X_017), .Y(u4_Y));
endmodule
