// Written by abceff nets -seed 1
// Case net xnor2_1_Y_007: xnor2_1 Y driving a comb of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "xnor2_1_Y_007"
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

*D_NET xnor2_1_Y_007 7.07022268
*CONN
*I u0:Y O *D sky130_fd_sc_hd__xnor2_1
*I u1:A I *D sky130_fd_sc_hd__nand3_1
*CAP
1 xnor2_1_Y_007:1 0.404012724
2 xnor2_1_Y_007:2 0.808025449
3 xnor2_1_Y_007:3 0.808025449
4 xnor2_1_Y_007:4 0.808025449
5 xnor2_1_Y_007:5 0.808025449
6 xnor2_1_Y_007:6 0.808025449
7 xnor2_1_Y_007:7 0.808025449
8 xnor2_1_Y_007:8 0.757523858
9 xnor2_1_Y_007:9 0.707022268
10 xnor2_1_Y_007:10 0.353511134
*RES
1 u0:Y xnor2_1_Y_007:1 0
2 xnor2_1_Y_007:1 xnor2_1_Y_007:2 693.868252
3 xnor2_1_Y_007:2 xnor2_1_Y_007:3 693.868252
4 xnor2_1_Y_007:3 xnor2_1_Y_007:4 693.868252
5 xnor2_1_Y_007:4 xnor2_1_Y_007:5 693.868252
6 xnor2_1_Y_007:5 xnor2_1_Y_007:6 693.868252
7 xnor2_1_Y_007:6 xnor2_1_Y_007:7 693.868252
8 xnor2_1_Y_007:7 xnor2_1_Y_007:8 693.868252
9 xnor2_1_Y_007:8 xnor2_1_Y_007:9 607.134721
10 xnor2_1_Y_007:9 xnor2_1_Y_007:10 607.134721
11 xnor2_1_Y_007:10 u1:A 0
*END
