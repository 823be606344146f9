// Written by abceff nets -seed 1
// Case net fa_1_COUT_033: fa_1 COUT driving a star of fanout 4 in li1
module fa_1_COUT_033 (u0_A, u0_B, u0_CIN, u1_Y, u2_Y, u3_Y, u4_Y);
  input u0_A;
  input u0_B;
  input u0_CIN;
  output u1_Y;
  output u2_Y;
  output u3_Y;
  output u4_Y;
  wire fa_1_COUT_033;
  sky130_fd_sc_hd__fa_1 u0 (.A(u0_A), .B(u0_B), .CIN(u0_CIN), .COUT(fa_1_COUT_033));
  sky130_fd_sc_hd__xnor2_1 u1 (.B(fa_1_COUT_033), .Y(u1_Y));
  sky130_fd_sc_hd__nand2_1 u2 (.B(fa_1_COUT_033), .Y(u2_Y));
  sky130_fd_sc_hd__nand2_1 u3 (.B(fa_1_COUT_033), .Y(u3_Y));
  sky130_fd_sc_hd__nand2_1 u4 (.B(fa_1_COUT_033), .Y(u4_Y));
endmodule
