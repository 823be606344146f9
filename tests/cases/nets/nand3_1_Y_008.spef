// Written by abceff nets -seed 1
// Case net nand3_1_Y_008: nand3_1 Y driving a chain of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand3_1_Y_008"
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

*D_NET nand3_1_Y_008 5.01859772
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand3_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 nand3_1_Y_008:1 0.418216477
2 nand3_1_Y_008:2 0.836432953
3 nand3_1_Y_008:3 0.836432953
4 nand3_1_Y_008:4 0.836432953
5 nand3_1_Y_008:5 0.836432953
6 nand3_1_Y_008:6 0.836432953
7 nand3_1_Y_008:7 0.418216477
*RES
1 u0:Y nand3_1_Y_008:1 0
2 nand3_1_Y_008:1 nand3_1_Y_008:2 718.262367
3 nand3_1_Y_008:2 nand3_1_Y_008:3 718.262367
4 nand3_1_Y_008:3 nand3_1_Y_008:4 718.262367
5 nand3_1_Y_008:4 nand3_1_Y_008:5 718.262367
6 nand3_1_Y_008:5 nand3_1_Y_008:6 718.262367
7 nand3_1_Y_008:6 nand3_1_Y_008:7 718.262367
8 nand3_1_Y_008:7 u1:B 0
*END
