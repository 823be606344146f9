// Written by abceff nets -seed 1
// Case net a221oi_2_Y_008: a221oi_2 Y driving a chain of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "a221oi_2_Y_008"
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

*D_NET a221oi_2_Y_008 14.2542742
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 a221oi_2_Y_008:1 0.395952061
2 a221oi_2_Y_008:2 0.791904122
3 a221oi_2_Y_008:3 0.791904122
4 a221oi_2_Y_008:4 0.791904122
5 a221oi_2_Y_008:5 0.791904122
6 a221oi_2_Y_008:6 0.791904122
7 a221oi_2_Y_008:7 0.791904122
8 a221oi_2_Y_008:8 0.791904122
9 a221oi_2_Y_008:9 0.791904122
10 a221oi_2_Y_008:10 0.791904122
11 a221oi_2_Y_008:11 0.791904122
12 a221oi_2_Y_008:12 0.791904122
13 a221oi_2_Y_008:13 0.791904122
14 a221oi_2_Y_008:14 0.791904122
15 a221oi_2_Y_008:15 0.791904122
16 a221oi_2_Y_008:16 0.791904122
17 a221oi_2_Y_008:17 0.791904122
18 a221oi_2_Y_008:18 0.791904122
19 a221oi_2_Y_008:19 0.395952061
*RES
1 u0:Y a221oi_2_Y_008:1 0
2 a221oi_2_Y_008:1 a221oi_2_Y_008:2 680.024534
3 a221oi_2_Y_008:2 a221oi_2_Y_008:3 680.024534
4 a221oi_2_Y_008:3 a221oi_2_Y_008:4 680.024534
5 a221oi_2_Y_008:4 a221oi_2_Y_008:5 680.024534
6 a221oi_2_Y_008:5 a221oi_2_Y_008:6 680.024534
7 a221oi_2_Y_008:6 a221oi_2_Y_008:7 680.024534
8 a221oi_2_Y_008:7 a221oi_2_Y_008:8 680.024534
9 a221oi_2_Y_008:8 a221oi_2_Y_008:9 680.024534
10 a221oi_2_Y_008:9 a221oi_2_Y_008:10 680.024534
11 a221oi_2_Y_008:10 u1:B 0
12 a221oi_2_Y_008:10 a221oi_2_Y_008:11 680.024534
13 a221oi_2_Y_008:11 a221oi_2_Y_008:12 680.024534
14 a221oi_2_Y_008:12 a221oi_2_Y_008:13 680.024534
15 a221oi_2_Y_008:13 a221oi_2_Y_008:14 680.024534
16 a221oi_2_Y_008:14 a221oi_2_Y_008:15 680.024534
17 a221oi_2_Y_008:15 a221oi_2_Y_008:16 680.024534
18 a221oi_2_Y_008:16 a221oi_2_Y_008:17 680.024534
19 a221oi_2_Y_008:17 a221oi_2_Y_008:18 680.024534
20 a221oi_2_Y_008:18 a221oi_2_Y_008:19 680.024534
21 a221oi_2_Y_008:19 u2:A 0
*END
