// Written by abceff nets -seed 1
// Case net a221oi_2_Y_037: a221oi_2 Y driving a chain of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "a221oi_2_Y_037"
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

*D_NET a221oi_2_Y_037 21.4060033
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 a221oi_2_Y_037:1 0.41165391
2 a221oi_2_Y_037:2 0.82330782
3 a221oi_2_Y_037:3 0.82330782
4 a221oi_2_Y_037:4 0.82330782
5 a221oi_2_Y_037:5 0.82330782
6 a221oi_2_Y_037:6 0.82330782
7 a221oi_2_Y_037:7 0.82330782
8 a221oi_2_Y_037:8 0.82330782
9 a221oi_2_Y_037:9 0.82330782
10 a221oi_2_Y_037:10 0.82330782
11 a221oi_2_Y_037:11 0.82330782
12 a221oi_2_Y_037:12 0.82330782
13 a221oi_2_Y_037:13 0.82330782
14 a221oi_2_Y_037:14 0.82330782
15 a221oi_2_Y_037:15 0.82330782
16 a221oi_2_Y_037:16 0.82330782
17 a221oi_2_Y_037:17 0.82330782
18 a221oi_2_Y_037:18 0.82330782
19 a221oi_2_Y_037:19 0.82330782
20 a221oi_2_Y_037:20 0.82330782
21 a221oi_2_Y_037:21 0.82330782
22 a221oi_2_Y_037:22 0.82330782
23 a221oi_2_Y_037:23 0.82330782
24 a221oi_2_Y_037:24 0.82330782
25 a221oi_2_Y_037:25 0.82330782
26 a221oi_2_Y_037:26 0.82330782
27 a221oi_2_Y_037:27 0.41165391
*RES
1 u0:Y a221oi_2_Y_037:1 0
2 a221oi_2_Y_037:1 a221oi_2_Y_037:2 706.991542
3 a221oi_2_Y_037:2 a221oi_2_Y_037:3 706.991542
4 a221oi_2_Y_037:3 a221oi_2_Y_037:4 706.991542
5 a221oi_2_Y_037:4 a221oi_2_Y_037:5 706.991542
6 a221oi_2_Y_037:5 a221oi_2_Y_037:6 706.991542
7 a221oi_2_Y_037:6 a221oi_2_Y_037:7 706.991542
8 a221oi_2_Y_037:7 a221oi_2_Y_037:8 706.991542
9 a221oi_2_Y_037:8 a221oi_2_Y_037:9 706.991542
10 a221oi_2_Y_037:9 a221oi_2_Y_037:10 706.991542
11 a221oi_2_Y_037:10 a221oi_2_Y_037:11 706.991542
12 a221oi_2_Y_037:11 a221oi_2_Y_037:12 706.991542
13 a221oi_2_Y_037:12 a221oi_2_Y_037:13 706.991542
14 a221oi_2_Y_037:13 a221oi_2_Y_037:14 706.991542
15 a221oi_2_Y_037:14 u1:B 0
16 a221oi_2_Y_037:14 a221oi_2_Y_037:15 706.991542
17 a221oi_2_Y_037:15 a221oi_2_Y_037:16 706.991542
18 a221oi_2_Y_037:16 a221oi_2_Y_037:17 706.991542
19 a221oi_2_Y_037:17 a221oi_2_Y_037:18 706.991542
20 a221oi_2_Y_037:18 a221oi_2_Y_037:19 706.991542
21 a221oi_2_Y_037:19 a221oi_2_Y_037:20 706.991542
22 a221oi_2_Y_037:20 a221oi_2_Y_037:21 706.991542
23 a221oi_2_Y_037:21 a221oi_2_Y_037:22 706.991542
24 a221oi_2_Y_037:22 a221oi_2_Y_037:23 706.991542
25 a221oi_2_Y_037:23 a221oi_2_Y_037:24 706.991542
26 a221oi_2_Y_037:24 a221oi_2_Y_037:25 706.991542
27 a221oi_2_Y_037:25 a221oi_2_Y_037:26 706.991542
28 a221oi_2_Y_037:26 a221oi_2_Y_037:27 706.991542
29 a221oi_2_Y_037:27 u2:A 0
*END
