// Written by abceff nets -seed 1
// Case net xnor2_1_Y_009: xnor2_1 Y driving a comb of fanout 4 in li1
module xnor2_1_Y_009 (u0_A, u0_B, u1_Y, u2_Y, u3_Y, u4_Y);
  input u0_A;
  input u0_B;
  output u1_Y;
  output u2_Y;
  output u3_Y;
  output u4_Y;
  wire xnor2_1_Y_009;
  sky130_fd_sc_hd__xnor2_1 u0 (.A(u0_A), .B(u0_B), .Y(xnor2_1_Y_009));
  sky130_fd_sc_hd__xnor2_1 u1 (.A(xnor2_1_Y_009), .Y(u1_Y));
  sky130_fd_sc_hd__xnor2_1 u2 (.B(xnor2_1_Y_009), .Y(u2_Y));
  sky130_fd_sc_hd__xnor2_1 u3 (.A(xnor2_1_Y_009), .Y(u3_Y));
  sky130_fd_sc_hd__nand2_1 u4 (.B(xnor2_1_Y_009), .Y(u4_Y));
endmodule
