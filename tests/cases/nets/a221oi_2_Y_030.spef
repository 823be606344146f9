// Written by abceff nets -seed 1
// Case net a221oi_2_Y_030: a221oi_2 Y driving a star of fanout 1 in met1
*SPEF "IEEE 1481-1998"
*DESIGN "a221oi_2_Y_030"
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

*D_NET a221oi_2_Y_030 11.3398637
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 a221oi_2_Y_030:1 0.404995133
2 a221oi_2_Y_030:2 0.809990266
3 a221oi_2_Y_030:3 0.809990266
4 a221oi_2_Y_030:4 0.809990266
5 a221oi_2_Y_030:5 0.809990266
6 a221oi_2_Y_030:6 0.809990266
7 a221oi_2_Y_030:7 0.809990266
8 a221oi_2_Y_030:8 0.809990266
9 a221oi_2_Y_030:9 0.809990266
10 a221oi_2_Y_030:10 0.809990266
11 a221oi_2_Y_030:11 0.809990266
12 a221oi_2_Y_030:12 0.809990266
13 a221oi_2_Y_030:13 0.809990266
14 a221oi_2_Y_030:14 0.809990266
15 a221oi_2_Y_030:15 0.404995133
*RES
1 u0:Y a221oi_2_Y_030:1 0
2 a221oi_2_Y_030:1 a221oi_2_Y_030:2 8.53410665
3 a221oi_2_Y_030:2 a221oi_2_Y_030:3 8.53410665
4 a221oi_2_Y_030:3 a221oi_2_Y_030:4 8.53410665
5 a221oi_2_Y_030:4 a221oi_2_Y_030:5 8.53410665
6 a221oi_2_Y_030:5 a221oi_2_Y_030:6 8.53410665
7 a221oi_2_Y_030:6 a221oi_2_Y_030:7 8.53410665
8 a221oi_2_Y_030:7 a221oi_2_Y_030:8 8.53410665
9 a221oi_2_Y_030:8 a221oi_2_Y_030:9 8.53410665
10 a221oi_2_Y_030:9 a221oi_2_Y_030:10 8.53410665
11 a221oi_2_Y_030:10 a221oi_2_Y_030:11 8.53410665
12 a221oi_2_Y_030:11 a221oi_2_Y_030:12 8.53410665
13 a221oi_2_Y_030:12 a221oi_2_Y_030:13 8.53410665
14 a221oi_2_Y_030:13 a221oi_2_Y_030:14 8.53410665
15 a221oi_2_Y_030:14 a221oi_2_Y_030:15 8.53410665
16 a221oi_2_Y_030:15 u1:A 0
*END
