// Written by abceff nets -seed 1
// Case net a221oi_2_Y_034: a221oi_2 Y driving a star of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "a221oi_2_Y_034"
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

*D_NET a221oi_2_Y_034 2.37024269
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:C I *D sky130_fd_sc_hd__nand3_1
*CAP
1 a221oi_2_Y_034:1 0.395040448
2 a221oi_2_Y_034:2 0.790080895
3 a221oi_2_Y_034:3 0.790080895
4 a221oi_2_Y_034:4 0.395040448
*RES
1 u0:Y a221oi_2_Y_034:1 0
2 a221oi_2_Y_034:1 a221oi_2_Y_034:2 678.458891
3 a221oi_2_Y_034:2 a221oi_2_Y_034:3 678.458891
4 a221oi_2_Y_034:3 a221oi_2_Y_034:4 678.458891
5 a221oi_2_Y_034:4 u1:C 0
*END
