// Written by abceff nets -seed 1
// Case net a221oi_2_Y_001: a221oi_2 Y driving a htree of fanout 16 in met2
*SPEF "IEEE 1481-1998"
*DESIGN "a221oi_2_Y_001"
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

*D_NET a221oi_2_Y_001 5.80361138
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:C I *D sky130_fd_sc_hd__nand3_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*I u3:A I *D sky130_fd_sc_hd__xnor2_1
*I u4:B I *D sky130_fd_sc_hd__xnor2_1
*I u5:A I *D sky130_fd_sc_hd__xnor2_1
*I u6:A I *D sky130_fd_sc_hd__nand2_1
*I u7:B I *D sky130_fd_sc_hd__xnor2_1
*I u8:B I *D sky130_fd_sc_hd__nand2_1
*I u9:A I *D sky130_fd_sc_hd__xnor2_1
*I u10:B I *D sky130_fd_sc_hd__xnor2_1
*I u11:A I *D sky130_fd_sc_hd__xnor2_1
*I u12:B I *D sky130_fd_sc_hd__xnor2_1
*I u13:A I *D sky130_fd_sc_hd__xnor2_1
*I u14:A I *D sky130_fd_sc_hd__xnor2_1
*I u15:A I *D sky130_fd_sc_hd__xnor2_1
*I u16:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 a221oi_2_Y_001:1 0.290180569
2 a221oi_2_Y_001:2 0.580361138
3 a221oi_2_Y_001:3 0.435270854
4 a221oi_2_Y_001:4 0.290180569
5 a221oi_2_Y_001:5 0.217635427
6 a221oi_2_Y_001:6 0.0725451423
7 a221oi_2_Y_001:7 0.0725451423
8 a221oi_2_Y_001:8 0.217635427
9 a221oi_2_Y_001:9 0.0725451423
10 a221oi_2_Y_001:10 0.0725451423
11 a221oi_2_Y_001:11 0.290180569
12 a221oi_2_Y_001:12 0.217635427
13 a221oi_2_Y_001:13 0.0725451423
14 a221oi_2_Y_001:14 0.0725451423
15 a221oi_2_Y_001:15 0.217635427
16 a221oi_2_Y_001:16 0.0725451423
17 a221oi_2_Y_001:17 0.0725451423
18 a221oi_2_Y_001:18 0.435270854
19 a221oi_2_Y_001:19 0.290180569
20 a221oi_2_Y_001:20 0.217635427
21 a221oi_2_Y_001:21 0.0725451423
22 a221oi_2_Y_001:22 0.0725451423
23 a221oi_2_Y_001:23 0.217635427
24 a221oi_2_Y_001:24 0.0725451423
25 a221oi_2_Y_001:25 0.0725451423
26 a221oi_2_Y_001:26 0.290180569
27 a221oi_2_Y_001:27 0.217635427
28 a221oi_2_Y_001:28 0.0725451423
29 a221oi_2_Y_001:29 0.0725451423
30 a221oi_2_Y_001:30 0.217635427
31 a221oi_2_Y_001:31 0.0725451423
32 a221oi_2_Y_001:32 0.0725451423
*RES
1 u0:Y a221oi_2_Y_001:1 0
2 a221oi_2_Y_001:1 a221oi_2_Y_001:2 6.65271674
3 a221oi_2_Y_001:2 a221oi_2_Y_001:3 3.32635837
4 a221oi_2_Y_001:3 a221oi_2_Y_001:4 3.32635837
5 a221oi_2_Y_001:4 a221oi_2_Y_001:5 1.66317918
6 a221oi_2_Y_001:5 a221oi_2_Y_001:6 1.66317918
7 a221oi_2_Y_001:6 u1:C 0
8 a221oi_2_Y_001:5 a221oi_2_Y_001:7 1.66317918
9 a221oi_2_Y_001:7 u2:A 0
10 a221oi_2_Y_001:4 a221oi_2_Y_001:8 1.66317918
11 a221oi_2_Y_001:8 a221oi_2_Y_001:9 1.66317918
12 a221oi_2_Y_001:9 u3:A 0
13 a221oi_2_Y_001:8 a221oi_2_Y_001:10 1.66317918
14 a221oi_2_Y_001:10 u4:B 0
15 a221oi_2_Y_001:3 a221oi_2_Y_001:11 3.32635837
16 a221oi_2_Y_001:11 a221oi_2_Y_001:12 1.66317918
17 a221oi_2_Y_001:12 a221oi_2_Y_001:13 1.66317918
18 a221oi_2_Y_001:13 u5:A 0
19 a221oi_2_Y_001:12 a221oi_2_Y_001:14 1.66317918
20 a221oi_2_Y_001:14 u6:A 0
21 a221oi_2_Y_001:11 a221oi_2_Y_001:15 1.66317918
22 a221oi_2_Y_001:15 a221oi_2_Y_001:16 1.66317918
23 a221oi_2_Y_001:16 u7:B 0
24 a221oi_2_Y_001:15 a221oi_2_Y_001:17 1.66317918
25 a221oi_2_Y_001:17 u8:B 0
26 a221oi_2_Y_001:2 a221oi_2_Y_001:18 3.32635837
27 a221oi_2_Y_001:18 a221oi_2_Y_001:19 3.32635837
28 a221oi_2_Y_001:19 a221oi_2_Y_001:20 1.66317918
29 a221oi_2_Y_001:20 a221oi_2_Y_001:21 1.66317918
30 a221oi_2_Y_001:21 u9:A 0
31 a221oi_2_Y_001:20 a221oi_2_Y_001:22 1.66317918
32 a221oi_2_Y_001:22 u10:B 0
33 a221oi_2_Y_001:19 a221oi_2_Y_001:23 1.66317918
34 a221oi_2_Y_001:23 a221oi_2_Y_001:24 1.66317918
35 a221oi_2_Y_001:24 u11:A 0
36 a221oi_2_Y_001:23 a221oi_2_Y_001:25 1.66317918
37 a221oi_2_Y_001:25 u12:B 0
38 a221oi_2_Y_001:18 a221oi_2_Y_001:26 3.32635837
39 a221oi_2_Y_001:26 a221oi_2_Y_001:27 1.66317918
40 a221oi_2_Y_001:27 a221oi_2_Y_001:28 1.66317918
41 a221oi_2_Y_001:28 u13:A 0
42 a221oi_2_Y_001:27 a221oi_2_Y_001:29 1.66317918
43 a221oi_2_Y_001:29 u14:A 0
44 a221oi_2_Y_001:26 a221oi_2_Y_001:30 1.66317918
45 a221oi_2_Y_001:30 a221oi_2_Y_001:31 1.66317918
46 a221oi_2_Y_001:31 u15:A 0
47 a221oi_2_Y_001:30 a221oi_2_Y_001:32 1.66317918
48 a221oi_2_Y_001:32 u16:A 0
*END
