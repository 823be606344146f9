// Written by abceff nets -seed 1
// Case net nand2_1_Y_007: nand2_1 Y driving a htree of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand2_1_Y_007"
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

*D_NET nand2_1_Y_007 3.32162739
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand2_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 nand2_1_Y_007:1 0.415203423
2 nand2_1_Y_007:2 0.830406847
3 nand2_1_Y_007:3 1.24561027
4 nand2_1_Y_007:4 0.415203423
5 nand2_1_Y_007:5 0.415203423
*RES
1 u0:Y nand2_1_Y_007:1 0
2 nand2_1_Y_007:1 nand2_1_Y_007:2 713.087624
3 nand2_1_Y_007:2 nand2_1_Y_007:3 713.087624
4 nand2_1_Y_007:3 nand2_1_Y_007:4 713.087624
5 nand2_1_Y_007:4 u1:B 0
6 nand2_1_Y_007:3 nand2_1_Y_007:5 713.087624
7 nand2_1_Y_007:5 u2:B 0
*END
