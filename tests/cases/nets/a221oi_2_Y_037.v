// Written by abceff nets -seed 1
// Case net a221oi_2_Y_037: a221oi_2 Y driving a htree of fanout 2 in li1
module a221oi_2_Y_037 (u0_A1, u0_A2, u0_B1, u0_B2, u0_C1, u1_Y, u2_Y);
  input u0_A1;
  input u0_A2;
  input u0_B1;
  input u0_B2;
  input u0_C1;
  output u1_Y;
  output u2_Y;
  wire a221oi_2_Y_037;
  sky130_fd_sc_hd__a221oi_2 u0 (.A1(u0_A1), .A2(u0_A2), .B1(u0_B1), .B2(u0_B2), .C1(u0_C1), .Y(a221oi_2_Y_037));
  sky130_fd_sc_hd__xnor2_1 u1 (.A(a221oi_2_Y_037), .Y(u1_Y));
  sky130_fd_sc_hd__xnor2_1 u2 (.B(a221oi_2_Y_037), .Y(u2_Y));
endmodule
