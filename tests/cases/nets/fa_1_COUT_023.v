// Written by abceff nets -seed 1
// Case net fa_1_COUT_023: fa_1 COUT driving a chain of fanout 8 in met2
module fa_1_COUT_023 (u0_A, u0_B, u0_CIN, u1_Y, u2_Y, u3_Y, u4_Y, u5_Y, u6_Y, u7_Y, u8_Y);
  input u0_A;
  input u0_B;
  input u0_CIN;
  output u1_Y;
  output u2_Y;
  output u3_Y;
  output u4_Y;
  output u5_Y;
  output u6_Y;
  output u7_Y;
  output u8_Y;
  wire fa_1_COUT_023;
  sky130_fd_sc_hd__fa_1 u0 (.A(u0_A), .B(u0_B), .CIN(u0_CIN), .COUT(fa_1_COUT_023));
  sky130_fd_sc_hd__nand3_1 u1 (.A(fa_1_COUT_023), .Y(u1_Y));
  sky130_fd_sc_hd__xnor2_1 u2 (.B(fa_1_COUT_023), .Y(u2_Y));
  sky130_fd_sc_hd__xnor2_1 u3 (.A(fa_1_COUT_023), .Y(u3_Y));
  sky130_fd_sc_hd__xnor2_1 u4 (.A(fa_1_COUT_023), .Y(u4_Y));
  sky130_fd_sc_hd__xnor2_1 u5 (.B(fa_1_COUT_023), .Y(u5_Y));
  sky130_fd_sc_hd__nand2_1 u6 (.A(fa_1_COUT_023), .Y(u6_Y));
  sky130_fd_sc_hd__nand2_1 u7 (.B(fa_1_COUT_023), .Y(u7_Y));
  sky130_fd_sc_hd__nand2_1 u8 (.B(fa_1_COUT_023), .Y(u8_Y));
endmodule
