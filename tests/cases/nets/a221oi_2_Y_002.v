// Written by abceff nets -seed 1
// Case net a221oi_2_Y_002: a221oi_2 Y driving a chain of fanout 8 in met1
module a221oi_2_Y_002 (u0_A1, u0_A2, u0_B1, u0_B2, u0_C1, u1_Y, u2_Y, u3_Y, u4_Y, u5_Y, u6_Y, u7_Y, u8_Y);
  input u0_A1;
  input u0_A2;
  input u0_B1;
  input u0_B2;
  input u0_C1;
  output u1_Y;
  output u2_Y;
  output u3_Y;
  output u4_Y;
  output u5_Y;
  output u6_Y;
  output u7_Y;
  output u8_Y;
  wire a221oi_2_Y_002;
  sky130_fd_sc_hd__a221oi_2 u0 (.A1(u0_A1), .A2(u0_A2), .B1(u0_B1), .B2(u0_B2), .C1(u0_C1), .Y(a221oi_2_Y_002));
  sky130_fd_sc_hd__nand2_1 u1 (.B(a221oi_2_Y_002), .Y(u1_Y));
  sky130_fd_sc_hd__nand2_1 u2 (.A(a221oi_2_Y_002), .Y(u2_Y));
  sky130_fd_sc_hd__nand3_1 u3 (.B(a221oi_2_Y_002), .Y(u3_Y));
  sky130_fd_sc_hd__nand2_1 u4 (.A(a221oi_2_Y_002), .Y(u4_Y));
  sky130_fd_sc_hd__xnor2_1 u5 (.A(a221oi_2_Y_002), .Y(u5_Y));
  sky130_fd_sc_hd__xnor2_1 u6 (.A(a221oi_2_Y_002), .Y(u6_Y));
  sky130_fd_sc_hd__nand2_1 u7 (.B(a221oi_2_Y_002), .Y(u7_Y));
  sky130_fd_sc_hd__xnor2_1 u8 (.A(a221oi_2_Y_002), .Y(u8_Y));
endmodule
