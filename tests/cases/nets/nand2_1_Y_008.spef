// Written by abceff nets -seed 1
// Case net nand2_1_Y_008: nand2_1 Y driving a chain of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand2_1_Y_008"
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

*D_NET nand2_1_Y_008 8.37197696
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand2_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 nand2_1_Y_008:1 0.418598848
2 nand2_1_Y_008:2 0.837197696
3 nand2_1_Y_008:3 0.837197696
4 nand2_1_Y_008:4 0.837197696
5 nand2_1_Y_008:5 0.837197696
6 nand2_1_Y_008:6 0.837197696
7 nand2_1_Y_008:7 0.837197696
8 nand2_1_Y_008:8 0.837197696
9 nand2_1_Y_008:9 0.837197696
10 nand2_1_Y_008:10 0.837197696
11 nand2_1_Y_008:11 0.418598848
*RES
1 u0:Y nand2_1_Y_008:1 0
2 nand2_1_Y_008:1 nand2_1_Y_008:2 718.919067
3 nand2_1_Y_008:2 nand2_1_Y_008:3 718.919067
4 nand2_1_Y_008:3 nand2_1_Y_008:4 718.919067
5 nand2_1_Y_008:4 nand2_1_Y_008:5 718.919067
6 nand2_1_Y_008:5 nand2_1_Y_008:6 718.919067
7 nand2_1_Y_008:6 nand2_1_Y_008:7 718.919067
8 nand2_1_Y_008:7 nand2_1_Y_008:8 718.919067
9 nand2_1_Y_008:8 nand2_1_Y_008:9 718.919067
10 nand2_1_Y_008:9 nand2_1_Y_008:10 718.919067
11 nand2_1_Y_008:10 nand2_1_Y_008:11 718.919067
12 nand2_1_Y_008:11 u1:B 0
*END
