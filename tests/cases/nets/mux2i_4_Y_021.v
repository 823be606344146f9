// Written by abceff nets -seed 1
// Case net mux2i_4_Y_021: mux2i_4 Y driving a star of fanout 4 in li1
module mux2i_4_Y_021 (u0_A0, u0_A1, u0_S, u1_Y, u2_Y, u3_Y, u4_Y);
  input u0_A0;
  input u0_A1;
  input u0_S;
  output u1_Y;
  output u2_Y;
  output u3_Y;
  output u4_Y;
  wire mux2i_4_Y_021;
  sky130_fd_sc_hd__mux2i_4 u0 (.A0(u0_A0), .A1(u0_A1), .S(u0_S), .Y(mux2i_4_Y_021));
  sky130_fd_sc_hd__nand2_1 u1 (.B(mux2i_4_Y_021), .Y(u1_Y));
  sky130_fd_sc_hd__nand3_1 u2 (.C(mux2i_4_Y_021), .Y(u2_Y));
  sky130_fd_sc_hd__xnor2_1 u3 (.A(mux2i_4_Y_021), .Y(u3_Y));
  sky130_fd_sc_hd__xnor2_1 u4 (.B(mux2i_4_Y_021), .Y(u4_Y));
endmodule
