// Written by abceff nets -seed 1
// Case net inv_1_Y_007: inv_1 Y driving a comb of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "inv_1_Y_007"
*DATE ""
*VENDOR "abceff"
*PROGRAM "abceff"
*VERSION "0.1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET inv_1_Y_007 2.50943725
*CONN
*I u0:Y O *D sky130_fd_sc_hd__inv_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 inv_1_Y_007:1 0.418239542
2 inv_1_Y_007:2 1.04559885
3 inv_1_Y_007:3 0.209119771
4 inv_1_Y_007:4 0.627359312
5 inv_1_Y_007:5 0.209119771
*RES
1 u0:Y inv_1_Y_007:1 0
2 inv_1_Y_007:1 inv_1_Y_007:2 718.30198
3 inv_1_Y_007:2 inv_1_Y_007:3 359.15099
4 inv_1_Y_007:3 u1:A 0
5 inv_1_Y_007:2 inv_1_Y_007:4 718.30198
6 inv_1_Y_007:4 inv_1_Y_007:5 359.15099
7 inv_1_Y_007:5 u2:A 0
*END
