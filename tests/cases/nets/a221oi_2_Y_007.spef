// Written by abceff nets -seed 1
// Case net a221oi_2_Y_007: a221oi_2 Y driving a htree of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "a221oi_2_Y_007"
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

*D_NET a221oi_2_Y_007 5.84806818
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 a221oi_2_Y_007:1 0.365504261
2 a221oi_2_Y_007:2 0.731008523
3 a221oi_2_Y_007:3 0.731008523
4 a221oi_2_Y_007:4 0.731008523
5 a221oi_2_Y_007:5 1.09651278
6 a221oi_2_Y_007:6 0.731008523
7 a221oi_2_Y_007:7 0.365504261
8 a221oi_2_Y_007:8 0.731008523
9 a221oi_2_Y_007:9 0.365504261
*RES
1 u0:Y a221oi_2_Y_007:1 0
2 a221oi_2_Y_007:1 a221oi_2_Y_007:2 627.732217
3 a221oi_2_Y_007:2 a221oi_2_Y_007:3 627.732217
4 a221oi_2_Y_007:3 a221oi_2_Y_007:4 627.732217
5 a221oi_2_Y_007:4 a221oi_2_Y_007:5 627.732217
6 a221oi_2_Y_007:5 a221oi_2_Y_007:6 627.732217
7 a221oi_2_Y_007:6 a221oi_2_Y_007:7 627.732217
8 a221oi_2_Y_007:7 u1:A 0
9 a221oi_2_Y_007:5 a221oi_2_Y_007:8 627.732217
10 a221oi_2_Y_007:8 a221oi_2_Y_007:9 627.732217
11 a221oi_2_Y_007:9 u2:B 0
*END
