// Written by abceff nets -seed 1
// Case net a221oi_2_Y_019: a221oi_2 Y driving a comb of fanout 1 in met1
*SPEF "IEEE 1481-1998"
*DESIGN "a221oi_2_Y_019"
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

*D_NET a221oi_2_Y_019 7.24549206
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 a221oi_2_Y_019:1 0.414028118
2 a221oi_2_Y_019:2 0.828056235
3 a221oi_2_Y_019:3 0.828056235
4 a221oi_2_Y_019:4 0.828056235
5 a221oi_2_Y_019:5 0.828056235
6 a221oi_2_Y_019:6 0.828056235
7 a221oi_2_Y_019:7 0.828056235
8 a221oi_2_Y_019:8 0.77630272
9 a221oi_2_Y_019:9 0.724549206
10 a221oi_2_Y_019:10 0.362274603
*RES
1 u0:Y a221oi_2_Y_019:1 0
2 a221oi_2_Y_019:1 a221oi_2_Y_019:2 8.72445079
3 a221oi_2_Y_019:2 a221oi_2_Y_019:3 8.72445079
4 a221oi_2_Y_019:3 a221oi_2_Y_019:4 8.72445079
5 a221oi_2_Y_019:4 a221oi_2_Y_019:5 8.72445079
6 a221oi_2_Y_019:5 a221oi_2_Y_019:6 8.72445079
7 a221oi_2_Y_019:6 a221oi_2_Y_019:7 8.72445079
8 a221oi_2_Y_019:7 a221oi_2_Y_019:8 8.72445079
9 a221oi_2_Y_019:8 a221oi_2_Y_019:9 7.63389444
10 a221oi_2_Y_019:9 a221oi_2_Y_019:10 7.63389444
11 a221oi_2_Y_019:10 u1:B 0
*END
