// Written by abceff nets -seed 1
// Case net mux2i_4_Y_029: mux2i_4 Y driving a htree of fanout 8 in li1
module mux2i_4_Y_029 (u0_A0, u0_A1, u0_S, u1_Y, u2_Y, u3_Y, u4_Y, u5_Y, u6_Y, u7_Y, u8_Y);
  input u0_A0;
  input u0_A1;
  input u0_S;
  output u1_Y;
  output u2_Y;
  output u3_Y;
  output u4_Y;
  output u5_Y;
  output u6_Y;
  output u7_Y;
  output u8_Y;
  wire mux2i_4_Y_029;
  sky130_fd_sc_hd__mux2i_4 u0 (.A0(u0_A0), .A1(u0_A1), .S(u0_S), .Y(mux2i_4_Y_029));
  sky130_fd_sc_hd__xnor2_1 u1 (.A(mux2i_4_Y_029), .Y(u1_Y));
  sky130_fd_sc_hd__xnor2_1 u2 (.A(mux2i_4_Y_029), .Y(u2_Y));
  sky130_fd_sc_hd__xnor2_1 u3 (.B(mux2i_4_Y_029), .Y(u3_Y));
  sky130_fd_sc_hd__xnor2_1 u4 (.A(mux2i_4_Y_029), .Y(u4_Y));
  sky130_fd_sc_hd__nand2_1 u5 (.B(mux2i_4_Y_029), .Y(u5_Y));
  sky130_fd_sc_hd__xnor2_1 u6 (.B(mux2i_4_Y_029), .Y(u6_Y));
  sky130_fd_sc_hd__nand2_1 u7 (.A(mux2i_4_Y_029), .Y(u7_Y));
  sky130_fd_sc_hd__xnor2_1 u8 (.A(mux2i_4_Y_029), .Y(u8_Y));
endmodule
