// Written by abceff nets -seed 1
// Case net xnor2_1_Y_008: xnor2_1 Y driving a star of fanout 2 in li1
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

*D_NET xnor2_1_Y_008 10.4617769
*CONN
*I u0:Y O *D sky130_fd_sc_hd__xnor2_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 xnor2_1_Y_008:1 0.871814745
2 xnor2_1_Y_008:2 0.871814745
3 xnor2_1_Y_008:3 0.871814745
4 xnor2_1_Y_008:4 0.871814745
5 xnor2_1_Y_008:5 0.871814745
6 xnor2_1_Y_008:6 0.871814745
7 xnor2_1_Y_008:7 0.435907372
8 xnor2_1_Y_008:8 0.871814745
9 xnor2_1_Y_008:9 0.871814745
10 xnor2_1_Y_008:10 0.871814745
11 xnor2_1_Y_008:11 0.871814745
12 xnor2_1_Y_008:12 0.871814745
13 xnor2_1_Y_008:13 0.435907372
*RES
1 u0:Y xnor2_1_Y_008:1 0
2 xnor2_1_Y_008:1 xnor2_1_Y_008:2 748.645447
3 xnor2_1_Y_008:2 xnor2_1_Y_008:3 748.645447
4 xnor2_1_Y_008:3 xnor2_1_Y_008:4 748.645447
5 xnor2_1_Y_008:4 xnor2_1_Y_008:5 748.645447
6 xnor2_1_Y_008:5 xnor2_1_Y_008:6 748.645447
7 xnor2_1_Y_008:6 xnor2_1_Y_008:7 748.645447
8 xnor2_1_Y_008:7 u1:B 0
9 xnor2_1_Y_008:1 xnor2_1_Y_008:8 748.645447
10 xnor2_1_Y_008:8 xnor2_1_Y_008:9 748.645447
11 xnor2_1_Y_008:9 xnor2_1_Y_008:10 748.645447
12 xnor2_1_Y_008:10 xnor2_1_Y_008:11 748.645447
13 xnor2_1_Y_008:11 xnor2_1_Y_008:12 748.645447
14 xnor2_1_Y_008:12 xnor2_1_Y_008:13 748.645447
15 xnor2_1_Y_008:13 u2:A 0
*END
