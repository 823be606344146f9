// Written by abceff nets -seed 1
// Case net a221oi_2_Y_008: a221oi_2 Y driving a chain of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "a221oi_2_Y_008"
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

*D_NET a221oi_2_Y_008 13.6435049
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 a221oi_2_Y_008:1 0.426359528
2 a221oi_2_Y_008:2 0.852719057
3 a221oi_2_Y_008:3 0.852719057
4 a221oi_2_Y_008:4 0.852719057
5 a221oi_2_Y_008:5 0.852719057
6 a221oi_2_Y_008:6 0.852719057
7 a221oi_2_Y_008:7 0.852719057
8 a221oi_2_Y_008:8 0.852719057
9 a221oi_2_Y_008:9 0.852719057
10 a221oi_2_Y_008:10 0.852719057
11 a221oi_2_Y_008:11 0.852719057
12 a221oi_2_Y_008:12 0.852719057
13 a221oi_2_Y_008:13 0.852719057
14 a221oi_2_Y_008:14 0.852719057
15 a221oi_2_Y_008:15 0.852719057
16 a221oi_2_Y_008:16 0.852719057
17 a221oi_2_Y_008:17 0.426359528
*RES
1 u0:Y a221oi_2_Y_008:1 0
2 a221oi_2_Y_008:1 a221oi_2_Y_008:2 732.247583
3 a221oi_2_Y_008:2 a221oi_2_Y_008:3 732.247583
4 a221oi_2_Y_008:3 a221oi_2_Y_008:4 732.247583
5 a221oi_2_Y_008:4 a221oi_2_Y_008:5 732.247583
6 a221oi_2_Y_008:5 a221oi_2_Y_008:6 732.247583
7 a221oi_2_Y_008:6 a221oi_2_Y_008:7 732.247583
8 a221oi_2_Y_008:7 a221oi_2_Y_008:8 732.247583
9 a221oi_2_Y_008:8 a221oi_2_Y_008:9 732.247583
10 a221oi_2_Y_008:9 u1:A 0
11 a221oi_2_Y_008:9 a221oi_2_Y_008:10 732.247583
12 a221oi_2_Y_008:10 a221oi_2_Y_008:11 732.247583
13 a221oi_2_Y_008:11 a221oi_2_Y_008:12 732.247583
14 a221oi_2_Y_008:12 a221oi_2_Y_008:13 732.247583
15 a221oi_2_Y_008:13 a221oi_2_Y_008:14 732.247583
16 a221oi_2_Y_008:14 a221oi_2_Y_008:15 732.247583
17 a221oi_2_Y_008:15 a221oi_2_Y_008:16 732.247583
18 a221oi_2_Y_008:16 a221oi_2_Y_008:17 732.247583
19 a221oi_2_Y_008:17 u2:B 0
*END
