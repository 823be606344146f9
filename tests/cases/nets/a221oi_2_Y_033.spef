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

*D_NET a221oi_2_Y_033 0.783765632
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:C I *D sky130_fd_sc_hd__nand3_1
*CAP
1 a221oi_2_Y_033:1 0.195941408
2 a221oi_2_Y_033:2 0.391882816
3 a221oi_2_Y_033:3 0.195941408
*RES
1 u0:Y a221oi_2_Y_033:1 0
2 a221oi_2_Y_033:1 a221oi_2_Y_033:2 336.517922
3 a221oi_2_Y_033:2 u1:B 0
4 a221oi_2_Y_033:2 a221oi_2_Y_033:3 336.517922
5 a221oi_2_Y_033:3 u2:C 0
*END
