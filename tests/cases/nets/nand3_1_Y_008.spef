// Written by abceff nets -seed 1
// Case net nand3_1_Y_008: nand3_1 Y driving a htree of fanout 2 in li1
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

*D_NET nand3_1_Y_008 2.8646136
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand3_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 nand3_1_Y_008:1 0.3580767
2 nand3_1_Y_008:2 0.7161534
3 nand3_1_Y_008:3 1.0742301
4 nand3_1_Y_008:4 0.3580767
5 nand3_1_Y_008:5 0.3580767
*RES
1 u0:Y nand3_1_Y_008:1 0
2 nand3_1_Y_008:1 nand3_1_Y_008:2 614.975814
3 nand3_1_Y_008:2 nand3_1_Y_008:3 614.975814
4 nand3_1_Y_008:3 nand3_1_Y_008:4 614.975814
5 nand3_1_Y_008:4 u1:A 0
6 nand3_1_Y_008:3 nand3_1_Y_008:5 614.975814
7 nand3_1_Y_008:5 u2:A 0
*END
