// Written by abceff nets -seed 1
// Case net a221oi_2_Y_023: a221oi_2 Y driving a comb of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "a221oi_2_Y_023"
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

*D_NET a221oi_2_Y_023 11.2118877
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 a221oi_2_Y_023:1 0.373729591
2 a221oi_2_Y_023:2 0.747459182
3 a221oi_2_Y_023:3 0.747459182
4 a221oi_2_Y_023:4 0.747459182
5 a221oi_2_Y_023:5 0.747459182
6 a221oi_2_Y_023:6 1.05890051
7 a221oi_2_Y_023:7 0.622882651
8 a221oi_2_Y_023:8 0.622882651
9 a221oi_2_Y_023:9 0.311441326
10 a221oi_2_Y_023:10 0.747459182
11 a221oi_2_Y_023:11 0.747459182
12 a221oi_2_Y_023:12 0.747459182
13 a221oi_2_Y_023:13 0.747459182
14 a221oi_2_Y_023:14 0.685170917
15 a221oi_2_Y_023:15 0.622882651
16 a221oi_2_Y_023:16 0.622882651
17 a221oi_2_Y_023:17 0.311441326
*RES
1 u0:Y a221oi_2_Y_023:1 0
2 a221oi_2_Y_023:1 a221oi_2_Y_023:2 641.85874
3 a221oi_2_Y_023:2 a221oi_2_Y_023:3 641.85874
4 a221oi_2_Y_023:3 a221oi_2_Y_023:4 641.85874
5 a221oi_2_Y_023:4 a221oi_2_Y_023:5 641.85874
6 a221oi_2_Y_023:5 a221oi_2_Y_023:6 641.85874
7 a221oi_2_Y_023:6 a221oi_2_Y_023:7 534.882283
8 a221oi_2_Y_023:7 a221oi_2_Y_023:8 534.882283
9 a221oi_2_Y_023:8 a221oi_2_Y_023:9 534.882283
10 a221oi_2_Y_023:9 u1:B 0
11 a221oi_2_Y_023:6 a221oi_2_Y_023:10 641.85874
12 a221oi_2_Y_023:10 a221oi_2_Y_023:11 641.85874
13 a221oi_2_Y_023:11 a221oi_2_Y_023:12 641.85874
14 a221oi_2_Y_023:12 a221oi_2_Y_023:13 641.85874
15 a221oi_2_Y_023:13 a221oi_2_Y_023:14 641.85874
16 a221oi_2_Y_023:14 a221oi_2_Y_023:15 534.882283
17 a221oi_2_Y_023:15 a221oi_2_Y_023:16 534.882283
18 a221oi_2_Y_023:16 a221oi_2_Y_023:17 534.882283
19 a221oi_2_Y_023:17 u2:B 0
*END
