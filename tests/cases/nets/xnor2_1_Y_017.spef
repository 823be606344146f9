// Written by abceff nets -seed 1
// Case net xnor2_1_Y_017: xnor2_1 Y driving a htree of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "xnor2_1_Y_017"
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

*D_NET xnor2_1_Y_017 2.37731576
*CONN
*I u0:Y O *D sky130_fd_sc_hd__xnor2_1
*I u1:C I *D sky130_fd_sc_hd__nand3_1
*CAP
1 xnor2_1_Y_017:1 0.396219293
2 xnor2_1_Y_017:2 0.792438586
3 xnor2_1_Y_017:3 0.792438586
4 xnor2_1_Y_017:4 0.396219293
*RES
1 u0:Y xnor2_1_Y_017:1 0
2 xnor2_1_Y_017:1 xnor2_1_Y_017:2 680.483489
3 xnor2_1_Y_017:2 xnor2_1_Y_017:3 680.483489
4 xnor2_1_Y_017:3 xnor2_1_Y_017:4 680.483489
5 xnor2_1_Y_017:4 u1:C 0
*END
