// Written by abceff nets -seed 1
// Case net a221oi_2_Y_033: a221oi_2 Y driving a chain of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "a221oi_2_Y_033"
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

*D_NET a221oi_2_Y_033 2.59190556
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 a221oi_2_Y_033:1 0.323988195
2 a221oi_2_Y_033:2 0.64797639
3 a221oi_2_Y_033:3 0.64797639
4 a221oi_2_Y_033:4 0.64797639
5 a221oi_2_Y_033:5 0.323988195
*RES
1 u0:Y a221oi_2_Y_033:1 0
2 a221oi_2_Y_033:1 a221oi_2_Y_033:2 556.430798
3 a221oi_2_Y_033:2 a221oi_2_Y_033:3 556.430798
4 a221oi_2_Y_033:3 u1:A 0
5 a221oi_2_Y_033:3 a221oi_2_Y_033:4 556.430798
6 a221oi_2_Y_033:4 a221oi_2_Y_033:5 556.430798
7 a221oi_2_Y_033:5 u2:A 0
*END
