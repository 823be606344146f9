// Written by abceff nets -seed 1
// Case net a221oi_2_Y_007: a221oi_2 Y driving a star of fanout 1 in li1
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

*D_NET a221oi_2_Y_007 5.59635398
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:A I *D sky130_fd_sc_hd__nand3_1
*CAP
1 a221oi_2_Y_007:1 0.39973957
2 a221oi_2_Y_007:2 0.79947914
3 a221oi_2_Y_007:3 0.79947914
4 a221oi_2_Y_007:4 0.79947914
5 a221oi_2_Y_007:5 0.79947914
6 a221oi_2_Y_007:6 0.79947914
7 a221oi_2_Y_007:7 0.79947914
8 a221oi_2_Y_007:8 0.39973957
*RES
1 u0:Y a221oi_2_Y_007:1 0
2 a221oi_2_Y_007:1 a221oi_2_Y_007:2 686.529359
3 a221oi_2_Y_007:2 a221oi_2_Y_007:3 686.529359
4 a221oi_2_Y_007:3 a221oi_2_Y_007:4 686.529359
5 a221oi_2_Y_007:4 a221oi_2_Y_007:5 686.529359
6 a221oi_2_Y_007:5 a221oi_2_Y_007:6 686.529359
7 a221oi_2_Y_007:6 a221oi_2_Y_007:7 686.529359
8 a221oi_2_Y_007:7 a221oi_2_Y_007:8 686.529359
9 a221oi_2_Y_007:8 u1:A 0
*END
