// Written by abceff nets -seed 1
// Case net fa_1_SUM_021: fa_1 SUM driving a htree of fanout 1 in li1
module fa_1_SUM_021 (u0_A, u0_B, u0_CIN, u1_Y);
  input u0_A;
  input u0_B;
  input u0_CIN;
  output u1_Y;
  wire fa_1_SUM_021;
  sky130_fd_sc_hd__fa_1 u0 (.A(u0_A), .B(u0_B), .CIN(u0_CIN), .SUM(fa_1_SUM_021));
  sky130_fd_sc_hd__xnor2_1 u1 (.A(fa_1_SUM_021), .Y(u1_Y));
endmodule
