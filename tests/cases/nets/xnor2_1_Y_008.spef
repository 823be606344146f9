// Written by abceff nets -seed 1
// Case net xnor2_1_Y_008: xnor2_1 Y driving a htree of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "xnor2_1_Y_008"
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

*D_NET xnor2_1_Y_008 2.30348482
*CONN
*I u0:Y O *D sky130_fd_sc_hd__xnor2_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 xnor2_1_Y_008:1 0.383914137
2 xnor2_1_Y_008:2 0.767828273
3 xnor2_1_Y_008:3 0.767828273
4 xnor2_1_Y_008:4 0.383914137
*RES
1 u0:Y xnor2_1_Y_008:1 0
2 xnor2_1_Y_008:1 xnor2_1_Y_008:2 659.350102
3 xnor2_1_Y_008:2 xnor2_1_Y_008:3 659.350102
4 xnor2_1_Y_008:3 xnor2_1_Y_008:4 659.350102
5 xnor2_1_Y_008:4 u1:A 0
*END
