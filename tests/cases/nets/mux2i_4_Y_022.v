// Written by abceff nets -seed 1
// Case net mux2i_4_Y_022: mux2i_4 Y driving a star of fanout 1 in li1
module mux2i_4_Y_022 (u0_A0, u0_A1, u0_S, u1_Y);
  input u0_A0;
  input u0_A1;
  input u0_S;
  output u1_Y;
  wire mux2i_4_Y_022;
  sky130_fd_sc_hd__mux2i_4 u0 (.A0(u0_A0), .A1(u0_A1), .S(u0_S), .Y(mux2i_4_Y_022));
  sky130_fd_sc_hd__xnor2_1 u1 (.B(mux2i_4_Y_022), .Y(u1_Y));
endmodule
