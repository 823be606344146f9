// Written by abceff nets -seed 1
// Case net a221oi_2_Y_024: a221oi_2 Y driving a chain of fanout 4 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "a221oi_2_Y_024"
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

*D_NET a221oi_2_Y_024 12.442233
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*I u3:A I *D sky130_fd_sc_hd__xnor2_1
*I u4:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 a221oi_2_Y_024:1 0.388819783
2 a221oi_2_Y_024:2 0.777639566
3 a221oi_2_Y_024:3 0.777639566
4 a221oi_2_Y_024:4 0.777639566
5 a221oi_2_Y_024:5 0.777639566
6 a221oi_2_Y_024:6 0.777639566
7 a221oi_2_Y_024:7 0.777639566
8 a221oi_2_Y_024:8 0.777639566
9 a221oi_2_Y_024:9 0.777639566
10 a221oi_2_Y_024:10 0.777639566
11 a221oi_2_Y_024:11 0.777639566
12 a221oi_2_Y_024:12 0.777639566
13 a221oi_2_Y_024:13 0.777639566
14 a221oi_2_Y_024:14 0.777639566
15 a221oi_2_Y_024:15 0.777639566
16 a221oi_2_Y_024:16 0.777639566
17 a221oi_2_Y_024:17 0.388819783
*RES
1 u0:Y a221oi_2_Y_024:1 0
2 a221oi_2_Y_024:1 a221oi_2_Y_024:2 667.775263
3 a221oi_2_Y_024:2 a221oi_2_Y_024:3 667.775263
4 a221oi_2_Y_024:3 a221oi_2_Y_024:4 667.775263
5 a221oi_2_Y_024:4 a221oi_2_Y_024:5 667.775263
6 a221oi_2_Y_024:5 u1:B 0
7 a221oi_2_Y_024:5 a221oi_2_Y_024:6 667.775263
8 a221oi_2_Y_024:6 a221oi_2_Y_024:7 667.775263
9 a221oi_2_Y_024:7 a221oi_2_Y_024:8 667.775263
10 a221oi_2_Y_024:8 a221oi_2_Y_024:9 667.775263
11 a221oi_2_Y_024:9 u2:A 0
12 a221oi_2_Y_024:9 a221oi_2_Y_024:10 667.775263
13 a221oi_2_Y_024:10 a221oi_2_Y_024:11 667.775263
14 a221oi_2_Y_024:11 a221oi_2_Y_024:12 667.775263
15 a221oi_2_Y_024:12 a221oi_2_Y_024:13 667.775263
16 a221oi_2_Y_024:13 u3:A 0
17 a221oi_2_Y_024:13 a221oi_2_Y_024:14 667.775263
18 a221oi_2_Y_024:14 a221oi_2_Y_024:15 667.775263
19 a221oi_2_Y_024:15 a221oi_2_Y_024:16 667.775263
20 a221oi_2_Y_024:16 a221oi_2_Y_024:17 667.775263
21 a221oi_2_Y_024:17 u4:A 0
*END
