// Written by abceff nets -seed 1
// Case net a221oi_2_Y_035: a221oi_2 Y driving a chain of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "a221oi_2_Y_035"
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

*D_NET a221oi_2_Y_035 3.25377156
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 a221oi_2_Y_035:1 0.406721445
2 a221oi_2_Y_035:2 0.81344289
3 a221oi_2_Y_035:3 0.81344289
4 a221oi_2_Y_035:4 0.81344289
5 a221oi_2_Y_035:5 0.406721445
*RES
1 u0:Y a221oi_2_Y_035:1 0
2 a221oi_2_Y_035:1 a221oi_2_Y_035:2 698.520322
3 a221oi_2_Y_035:2 a221oi_2_Y_035:3 698.520322
4 a221oi_2_Y_035:3 u1:A 0
5 a221oi_2_Y_035:3 a221oi_2_Y_035:4 698.520322
6 a221oi_2_Y_035:4 a221oi_2_Y_035:5 698.520322
7 a221oi_2_Y_035:5 u2:B 0
*END
