// Written by abceff nets -seed 1
// Case net a221oi_2_Y_030: a221oi_2 Y driving a htree of fanout 1 in met1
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

*D_NET a221oi_2_Y_030 7.78403077
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 a221oi_2_Y_030:1 0.389201539
2 a221oi_2_Y_030:2 0.778403077
3 a221oi_2_Y_030:3 0.778403077
4 a221oi_2_Y_030:4 0.778403077
5 a221oi_2_Y_030:5 0.778403077
6 a221oi_2_Y_030:6 0.778403077
7 a221oi_2_Y_030:7 0.778403077
8 a221oi_2_Y_030:8 0.778403077
9 a221oi_2_Y_030:9 0.778403077
10 a221oi_2_Y_030:10 0.778403077
11 a221oi_2_Y_030:11 0.389201539
*RES
1 u0:Y a221oi_2_Y_030:1 0
2 a221oi_2_Y_030:1 a221oi_2_Y_030:2 8.20130211
3 a221oi_2_Y_030:2 a221oi_2_Y_030:3 8.20130211
4 a221oi_2_Y_030:3 a221oi_2_Y_030:4 8.20130211
5 a221oi_2_Y_030:4 a221oi_2_Y_030:5 8.20130211
6 a221oi_2_Y_030:5 a221oi_2_Y_030:6 8.20130211
7 a221oi_2_Y_030:6 a221oi_2_Y_030:7 8.20130211
8 a221oi_2_Y_030:7 a221oi_2_Y_030:8 8.20130211
9 a221oi_2_Y_030:8 a221oi_2_Y_030:9 8.20130211
10 a221oi_2_Y_030:9 a221oi_2_Y_030:10 8.20130211
11 a221oi_2_Y_030:10 a221oi_2_Y_030:11 8.20130211
12 a221oi_2_Y_030:11 u1:A 0
*END
