// Written by abceff nets -seed 1
// Case net a221oi_2_Y_018: a221oi_2 Y driving a htree of fanout 1 in met2
*SPEF "IEEE 1481-1998"
*DESIGN "a221oi_2_Y_018"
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

*D_NET a221oi_2_Y_018 4.28948157
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:B I *D sky130_fd_sc_hd__nand3_1
*CAP
1 a221oi_2_Y_018:1 0.357456797
2 a221oi_2_Y_018:2 0.714913595
3 a221oi_2_Y_018:3 0.714913595
4 a221oi_2_Y_018:4 0.714913595
5 a221oi_2_Y_018:5 0.714913595
6 a221oi_2_Y_018:6 0.714913595
7 a221oi_2_Y_018:7 0.357456797
*RES
1 u0:Y a221oi_2_Y_018:1 0
2 a221oi_2_Y_018:1 a221oi_2_Y_018:2 8.19510013
3 a221oi_2_Y_018:2 a221oi_2_Y_018:3 8.19510013
4 a221oi_2_Y_018:3 a221oi_2_Y_018:4 8.19510013
5 a221oi_2_Y_018:4 a221oi_2_Y_018:5 8.19510013
6 a221oi_2_Y_018:5 a221oi_2_Y_018:6 8.19510013
7 a221oi_2_Y_018:6 a221oi_2_Y_018:7 8.19510013
8 a221oi_2_Y_018:7 u1:B 0
*END
