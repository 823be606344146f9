// Written by abceff nets -seed 1
// Case net nand2_1_Y_030: nand2_1 Y driving a chain of fanout 8 in li1
module nand2_1_Y_030 (u0_A, u0_B, u1_Y, u2_Y, u3_Y, u4_Y, u5_Y, u6_Y, u7_Y, u8_Y);
  input u0_A;
  input u0_B;
  output u1_Y;
  output u2_Y;
  output u3_Y;
  output u4_Y;
  output u5_Y;
  output u6_Y;
  output u7_Y;
  output u8_Y;
  wire nand2_1_Y_030;
  sky130_fd_sc_hd__nand2_1 u0 (.A(u0_A), .B(u0_B), .Y(nand2_1_Y_030));
  sky130_fd_sc_hd__xnor2_1 u1 (.B(nand2_1_Y_030), .Y(u1_Y));
  sky130_fd_sc_hd__xnor2_1 u2 (.A(nand2_1_Y_030), .Y(u2_Y));
  sky130_fd_sc_hd__xnor2_1 u3 (.A(nand2_1_Y_030), .Y(u3_Y));
  sky130_fd_sc_hd__xnor2_1 u4 (.A(nand2_1_Y_030), .Y(u4_Y));
  sky130_fd_sc_hd__xnor2_1 u5 (.A(nand2_1_Y_030), .Y(u5_Y));
  sky130_fd_sc_hd__nand2_1 u6 (.B(nand2_1_Y_030), .Y(u6_Y));
  sky130_fd_sc_hd__nand2_1 u7 (.B(nand2_1_Y_030), .Y(u7_Y));
  sky130_fd_sc_hd__xnor2_1 u8 (.A(nand2_1_Y_030), .Y(u8_Y));
endmodule
