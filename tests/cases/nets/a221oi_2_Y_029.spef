// Written by abceff nets -seed 1
// Case net a221oi_2_Y_029: a221oi_2 Y driving a htree of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "a221oi_2_Y_029"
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

*D_NET a221oi_2_Y_029 38.2582277
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:C I *D sky130_fd_sc_hd__nand3_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 a221oi_2_Y_029:1 0.434752587
2 a221oi_2_Y_029:2 0.869505174
3 a221oi_2_Y_029:3 0.869505174
4 a221oi_2_Y_029:4 0.869505174
5 a221oi_2_Y_029:5 0.869505174
6 a221oi_2_Y_029:6 0.869505174
7 a221oi_2_Y_029:7 0.869505174
8 a221oi_2_Y_029:8 0.869505174
9 a221oi_2_Y_029:9 0.869505174
10 a221oi_2_Y_029:10 0.869505174
11 a221oi_2_Y_029:11 0.869505174
12 a221oi_2_Y_029:12 0.869505174
13 a221oi_2_Y_029:13 0.869505174
14 a221oi_2_Y_029:14 0.869505174
15 a221oi_2_Y_029:15 0.869505174
16 a221oi_2_Y_029:16 0.869505174
17 a221oi_2_Y_029:17 0.869505174
18 a221oi_2_Y_029:18 0.869505174
19 a221oi_2_Y_029:19 0.869505174
20 a221oi_2_Y_029:20 0.869505174
21 a221oi_2_Y_029:21 0.869505174
22 a221oi_2_Y_029:22 0.869505174
23 a221oi_2_Y_029:23 1.30425776
24 a221oi_2_Y_029:24 0.869505174
25 a221oi_2_Y_029:25 0.869505174
26 a221oi_2_Y_029:26 0.869505174
27 a221oi_2_Y_029:27 0.869505174
28 a221oi_2_Y_029:28 0.869505174
29 a221oi_2_Y_029:29 0.869505174
30 a221oi_2_Y_029:30 0.869505174
31 a221oi_2_Y_029:31 0.869505174
32 a221oi_2_Y_029:32 0.869505174
33 a221oi_2_Y_029:33 0.869505174
34 a221oi_2_Y_029:34 0.434752587
35 a221oi_2_Y_029:35 0.869505174
36 a221oi_2_Y_029:36 0.869505174
37 a221oi_2_Y_029:37 0.869505174
38 a221oi_2_Y_029:38 0.869505174
39 a221oi_2_Y_029:39 0.869505174
40 a221oi_2_Y_029:40 0.869505174
41 a221oi_2_Y_029:41 0.869505174
42 a221oi_2_Y_029:42 0.869505174
43 a221oi_2_Y_029:43 0.869505174
44 a221oi_2_Y_029:44 0.869505174
45 a221oi_2_Y_029:45 0.434752587
*RES
1 u0:Y a221oi_2_Y_029:1 0
2 a221oi_2_Y_029:1 a221oi_2_Y_029:2 746.662171
3 a221oi_2_Y_029:2 a221oi_2_Y_029:3 746.662171
4 a221oi_2_Y_029:3 a221oi_2_Y_029:4 746.662171
5 a221oi_2_Y_029:4 a221oi_2_Y_029:5 746.662171
6 a221oi_2_Y_029:5 a221oi_2_Y_029:6 746.662171
7 a221oi_2_Y_029:6 a221oi_2_Y_029:7 746.662171
8 a221oi_2_Y_029:7 a221oi_2_Y_029:8 746.662171
9 a221oi_2_Y_029:8 a221oi_2_Y_029:9 746.662171
10 a221oi_2_Y_029:9 a221oi_2_Y_029:10 746.662171
11 a221oi_2_Y_029:10 a221oi_2_Y_029:11 746.662171
12 a221oi_2_Y_029:11 a221oi_2_Y_029:12 746.662171
13 a221oi_2_Y_029:12 a221oi_2_Y_029:13 746.662171
14 a221oi_2_Y_029:13 a221oi_2_Y_029:14 746.662171
15 a221oi_2_Y_029:14 a221oi_2_Y_029:15 746.662171
16 a221oi_2_Y_029:15 a221oi_2_Y_029:16 746.662171
17 a221oi_2_Y_029:16 a221oi_2_Y_029:17 746.662171
18 a221oi_2_Y_029:17 a221oi_2_Y_029:18 746.662171
19 a221oi_2_Y_029:18 a221oi_2_Y_029:19 746.662171
20 a221oi_2_Y_029:19 a221oi_2_Y_029:20 746.662171
21 a221oi_2_Y_029:20 a221oi_2_Y_029:21 746.662171
22 a221oi_2_Y_029:21 a221oi_2_Y_029:22 746.662171
23 a221oi_2_Y_029:22 a221oi_2_Y_029:23 746.662171
24 a221oi_2_Y_029:23 a221oi_2_Y_029:24 746.662171
25 a221oi_2_Y_029:24 a221oi_2_Y_029:25 746.662171
26 a221oi_2_Y_029:25 a221oi_2_Y_029:26 746.662171
27 a221oi_2_Y_029:26 a221oi_2_Y_029:27 746.662171
28 a221oi_2_Y_029:27 a221oi_2_Y_029:28 746.662171
29 a221oi_2_Y_029:28 a221oi_2_Y_029:29 746.662171
30 a221oi_2_Y_029:29 a221oi_2_Y_029:30 746.662171
31 a221oi_2_Y_029:30 a221oi_2_Y_029:31 746.662171
32 a221oi_2_Y_029:31 a221oi_2_Y_029:32 746.662171
33 a221oi_2_Y_029:32 a221oi_2_Y_029:33 746.662171
34 a221oi_2_Y_029:33 a221oi_2_Y_029:34 746.662171
35 a221oi_2_Y_029:34 u1:C 0
36 a221oi_2_Y_029:23 a221oi_2_Y_029:35 746.662171
37 a221oi_2_Y_029:35 a221oi_2_Y_029:36 746.662171
38 a221oi_2_Y_029:36 a221oi_2_Y_029:37 746.662171
39 a221oi_2_Y_029:37 a221oi_2_Y_029:38 746.662171
40 a221oi_2_Y_029:38 a221oi_2_Y_029:39 746.662171
41 a221oi_2_Y_029:39 a221oi_2_Y_029:40 746.662171
42 a221oi_2_Y_029:40 a221oi_2_Y_029:41 746.662171
43 a221oi_2_Y_029:41 a221oi_2_Y_029:42 746.662171
44 a221oi_2_Y_029:42 a221oi_2_Y_029:43 746.662171
45 a221oi_2_Y_029:43 a221oi_2_Y_029:44 746.662171
46 a221oi_2_Y_029:44 a221oi_2_Y_029:45 746.662171
47 a221oi_2_Y_029:45 u2:B 0
*END
