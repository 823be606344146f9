// Written by abceff nets -seed 1
// Case net a221oi_2_Y_021: a221oi_2 Y driving a htree of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "a221oi_2_Y_021"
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

*D_NET a221oi_2_Y_021 3.40697538
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 a221oi_2_Y_021:1 0.425871922
2 a221oi_2_Y_021:2 0.851743845
3 a221oi_2_Y_021:3 1.27761577
4 a221oi_2_Y_021:4 0.425871922
5 a221oi_2_Y_021:5 0.425871922
*RES
1 u0:Y a221oi_2_Y_021:1 0
2 a221oi_2_Y_021:1 a221oi_2_Y_021:2 731.410148
3 a221oi_2_Y_021:2 a221oi_2_Y_021:3 731.410148
4 a221oi_2_Y_021:3 a221oi_2_Y_021:4 731.410148
5 a221oi_2_Y_021:4 u1:A 0
6 a221oi_2_Y_021:3 a221oi_2_Y_021:5 731.410148
7 a221oi_2_Y_021:5 u2:A 0
*END
