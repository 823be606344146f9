// Written by abceff nets -seed 1
// Case net mux2i_4_Y_038: mux2i_4 Y driving a htree of fanout 2 in li1
module mux2i_4_Y_038 (u0_A0, u0_A1, u0_S, u1_Y, u2_Y);
  input u0_A0;
  input u0_A1;
  input u0_S;
  output u1_Y;
  output u2_Y;
  wire mux2i_4_Y_038;
  sky130_fd_sc_hd__mux2i_4 u0 (.A0(u0_A0), .A1(u0_A1), .S(u0_S), .Y(mux2i_4_Y_038));
  sky130_fd_sc_hd__xnor2_1 u1 (.A(mux2i_4_Y_038), .Y(u1_Y));
  sky130_fd_sc_hd__xnor2_1 u2 (.A(mux2i_4_Y_038), .Y(u2_Y));
endmodule
