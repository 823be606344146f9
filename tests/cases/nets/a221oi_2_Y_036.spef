// Written by abceff nets -seed 1
// Case net a221oi_2_Y_036: a221oi_2 Y driving a htree of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "a221oi_2_Y_036"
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

*D_NET a221oi_2_Y_036 19.5307284
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:A I *D sky130_fd_sc_hd__nand3_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 a221oi_2_Y_036:1 0.406890175
2 a221oi_2_Y_036:2 0.813780351
3 a221oi_2_Y_036:3 0.813780351
4 a221oi_2_Y_036:4 0.813780351
5 a221oi_2_Y_036:5 0.813780351
6 a221oi_2_Y_036:6 0.813780351
7 a221oi_2_Y_036:7 0.813780351
8 a221oi_2_Y_036:8 0.813780351
9 a221oi_2_Y_036:9 0.813780351
10 a221oi_2_Y_036:10 0.813780351
11 a221oi_2_Y_036:11 0.813780351
12 a221oi_2_Y_036:12 0.813780351
13 a221oi_2_Y_036:13 1.22067053
14 a221oi_2_Y_036:14 0.813780351
15 a221oi_2_Y_036:15 0.813780351
16 a221oi_2_Y_036:16 0.813780351
17 a221oi_2_Y_036:17 0.813780351
18 a221oi_2_Y_036:18 0.813780351
19 a221oi_2_Y_036:19 0.406890175
20 a221oi_2_Y_036:20 0.813780351
21 a221oi_2_Y_036:21 0.813780351
22 a221oi_2_Y_036:22 0.813780351
23 a221oi_2_Y_036:23 0.813780351
24 a221oi_2_Y_036:24 0.813780351
25 a221oi_2_Y_036:25 0.406890175
*RES
1 u0:Y a221oi_2_Y_036:1 0
2 a221oi_2_Y_036:1 a221oi_2_Y_036:2 698.810106
3 a221oi_2_Y_036:2 a221oi_2_Y_036:3 698.810106
4 a221oi_2_Y_036:3 a221oi_2_Y_036:4 698.810106
5 a221oi_2_Y_036:4 a221oi_2_Y_036:5 698.810106
6 a221oi_2_Y_036:5 a221oi_2_Y_036:6 698.810106
7 a221oi_2_Y_036:6 a221oi_2_Y_036:7 698.810106
8 a221oi_2_Y_036:7 a221oi_2_Y_036:8 698.810106
9 a221oi_2_Y_036:8 a221oi_2_Y_036:9 698.810106
10 a221oi_2_Y_036:9 a221oi_2_Y_036:10 698.810106
11 a221oi_2_Y_036:10 a221oi_2_Y_036:11 698.810106
12 a221oi_2_Y_036:11 a221oi_2_Y_036:12 698.810106
13 a221oi_2_Y_036:12 a221oi_2_Y_036:13 698.810106
14 a221oi_2_Y_036:13 a221oi_2_Y_036:14 698.810106
15 a221oi_2_Y_036:14 a221oi_2_Y_036:15 698.810106
16 a221oi_2_Y_036:15 a221oi_2_Y_036:16 698.810106
17 a221oi_2_Y_036:16 a221oi_2_Y_036:17 698.810106
18 a221oi_2_Y_036:17 a221oi_2_Y_036:18 698.810106
19 a221oi_2_Y_036:18 a221oi_2_Y_036:19 698.810106
20 a221oi_2_Y_036:19 u1:A 0
21 a221oi_2_Y_036:13 a221oi_2_Y_036:20 698.810106
22 a221oi_2_Y_036:20 a221oi_2_Y_036:21 698.810106
23 a221oi_2_Y_036:21 a221oi_2_Y_036:22 698.810106
24 a221oi_2_Y_036:22 a221oi_2_Y_036:23 698.810106
25 a221oi_2_Y_036:23 a221oi_2_Y_036:24 698.810106
26 a221oi_2_Y_036:24 a221oi_2_Y_036:25 698.810106
27 a221oi_2_Y_036:25 u2:A 0
*END
