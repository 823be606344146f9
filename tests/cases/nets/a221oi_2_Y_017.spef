// Written by abceff nets -seed 1
// Case net a221oi_2_Y_017: a221oi_2 Y driving a comb of fanout 16 in met2
*SPEF "IEEE 1481-1998"
*DESIGN "a221oi_2_Y_017"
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

*D_NET a221oi_2_Y_017 35.18317
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*I u3:A I *D sky130_fd_sc_hd__nand2_1
*I u4:A I *D sky130_fd_sc_hd__xnor2_1
*I u5:A I *D sky130_fd_sc_hd__nand2_1
*I u6:B I *D sky130_fd_sc_hd__nand3_1
*I u7:A I *D sky130_fd_sc_hd__xnor2_1
*I u8:A I *D sky130_fd_sc_hd__nand2_1
*I u9:B I *D sky130_fd_sc_hd__xnor2_1
*I u10:B I *D sky130_fd_sc_hd__nand2_1
*I u11:A I *D sky130_fd_sc_hd__xnor2_1
*I u12:B I *D sky130_fd_sc_hd__nand2_1
*I u13:B I *D sky130_fd_sc_hd__nand2_1
*I u14:B I *D sky130_fd_sc_hd__xnor2_1
*I u15:B I *D sky130_fd_sc_hd__nand3_1
*I u16:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 a221oi_2_Y_017:1 0.219894813
2 a221oi_2_Y_017:2 0.732982708
3 a221oi_2_Y_017:3 0.586386167
4 a221oi_2_Y_017:4 0.586386167
5 a221oi_2_Y_017:5 0.293193083
6 a221oi_2_Y_017:6 0.732982708
7 a221oi_2_Y_017:7 0.586386167
8 a221oi_2_Y_017:8 0.586386167
9 a221oi_2_Y_017:9 0.293193083
10 a221oi_2_Y_017:10 0.732982708
11 a221oi_2_Y_017:11 0.586386167
12 a221oi_2_Y_017:12 0.586386167
13 a221oi_2_Y_017:13 0.293193083
14 a221oi_2_Y_017:14 0.732982708
15 a221oi_2_Y_017:15 0.586386167
16 a221oi_2_Y_017:16 0.586386167
17 a221oi_2_Y_017:17 0.293193083
18 a221oi_2_Y_017:18 0.732982708
19 a221oi_2_Y_017:19 0.586386167
20 a221oi_2_Y_017:20 0.586386167
21 a221oi_2_Y_017:21 0.293193083
22 a221oi_2_Y_017:22 0.732982708
23 a221oi_2_Y_017:23 0.586386167
24 a221oi_2_Y_017:24 0.586386167
25 a221oi_2_Y_017:25 0.293193083
26 a221oi_2_Y_017:26 0.732982708
27 a221oi_2_Y_017:27 0.586386167
28 a221oi_2_Y_017:28 0.586386167
29 a221oi_2_Y_017:29 0.293193083
30 a221oi_2_Y_017:30 0.732982708
31 a221oi_2_Y_017:31 0.586386167
32 a221oi_2_Y_017:32 0.586386167
33 a221oi_2_Y_017:33 0.293193083
34 a221oi_2_Y_017:34 0.732982708
35 a221oi_2_Y_017:35 0.586386167
36 a221oi_2_Y_017:36 0.586386167
37 a221oi_2_Y_017:37 0.293193083
38 a221oi_2_Y_017:38 0.732982708
39 a221oi_2_Y_017:39 0.586386167
40 a221oi_2_Y_017:40 0.586386167
41 a221oi_2_Y_017:41 0.293193083
42 a221oi_2_Y_017:42 0.732982708
43 a221oi_2_Y_017:43 0.586386167
44 a221oi_2_Y_017:44 0.586386167
45 a221oi_2_Y_017:45 0.293193083
46 a221oi_2_Y_017:46 0.732982708
47 a221oi_2_Y_017:47 0.586386167
48 a221oi_2_Y_017:48 0.586386167
49 a221oi_2_Y_017:49 0.293193083
50 a221oi_2_Y_017:50 0.732982708
51 a221oi_2_Y_017:51 0.586386167
52 a221oi_2_Y_017:52 0.586386167
53 a221oi_2_Y_017:53 0.293193083
54 a221oi_2_Y_017:54 0.732982708
55 a221oi_2_Y_017:55 0.586386167
56 a221oi_2_Y_017:56 0.586386167
57 a221oi_2_Y_017:57 0.293193083
58 a221oi_2_Y_017:58 0.732982708
59 a221oi_2_Y_017:59 0.586386167
60 a221oi_2_Y_017:60 0.586386167
61 a221oi_2_Y_017:61 0.293193083
62 a221oi_2_Y_017:62 0.513087896
63 a221oi_2_Y_017:63 0.586386167
64 a221oi_2_Y_017:64 0.586386167
65 a221oi_2_Y_017:65 0.293193083
*RES
1 u0:Y a221oi_2_Y_017:1 0
2 a221oi_2_Y_017:1 a221oi_2_Y_017:2 5.04133652
3 a221oi_2_Y_017:2 a221oi_2_Y_017:3 6.72178202
4 a221oi_2_Y_017:3 a221oi_2_Y_017:4 6.72178202
5 a221oi_2_Y_017:4 a221oi_2_Y_017:5 6.72178202
6 a221oi_2_Y_017:5 u1:B 0
7 a221oi_2_Y_017:2 a221oi_2_Y_017:6 5.04133652
8 a221oi_2_Y_017:6 a221oi_2_Y_017:7 6.72178202
9 a221oi_2_Y_017:7 a221oi_2_Y_017:8 6.72178202
10 a221oi_2_Y_017:8 a221oi_2_Y_017:9 6.72178202
11 a221oi_2_Y_017:9 u2:A 0
12 a221oi_2_Y_017:6 a221oi_2_Y_017:10 5.04133652
13 a221oi_2_Y_017:10 a221oi_2_Y_017:11 6.72178202
14 a221oi_2_Y_017:11 a221oi_2_Y_017:12 6.72178202
15 a221oi_2_Y_017:12 a221oi_2_Y_017:13 6.72178202
16 a221oi_2_Y_017:13 u3:A 0
17 a221oi_2_Y_017:10 a221oi_2_Y_017:14 5.04133652
18 a221oi_2_Y_017:14 a221oi_2_Y_017:15 6.72178202
19 a221oi_2_Y_017:15 a221oi_2_Y_017:16 6.72178202
20 a221oi_2_Y_017:16 a221oi_2_Y_017:17 6.72178202
21 a221oi_2_Y_017:17 u4:A 0
22 a221oi_2_Y_017:14 a221oi_2_Y_017:18 5.04133652
23 a221oi_2_Y_017:18 a221oi_2_Y_017:19 6.72178202
24 a221oi_2_Y_017:19 a221oi_2_Y_017:20 6.72178202
25 a221oi_2_Y_017:20 a221oi_2_Y_017:21 6.72178202
26 a221oi_2_Y_017:21 u5:A 0
27 a221oi_2_Y_017:18 a221oi_2_Y_017:22 5.04133652
28 a221oi_2_Y_017:22 a221oi_2_Y_017:23 6.72178202
29 a221oi_2_Y_017:23 a221oi_2_Y_017:24 6.72178202
30 a221oi_2_Y_017:24 a221oi_2_Y_017:25 6.72178202
31 a221oi_2_Y_017:25 u6:B 0
32 a221oi_2_Y_017:22 a221oi_2_Y_017:26 5.04133652
33 a221oi_2_Y_017:26 a221oi_2_Y_017:27 6.72178202
34 a221oi_2_Y_017:27 a221oi_2_Y_017:28 6.72178202
35 a221oi_2_Y_017:28 a221oi_2_Y_017:29 6.72178202
36 a221oi_2_Y_017:29 u7:A 0
37 a221oi_2_Y_017:26 a221oi_2_Y_017:30 5.04133652
38 a221oi_2_Y_017:30 a221oi_2_Y_017:31 6.72178202
39 a221oi_2_Y_017:31 a221oi_2_Y_017:32 6.72178202
40 a221oi_2_Y_017:32 a221oi_2_Y_017:33 6.72178202
41 a221oi_2_Y_017:33 u8:A 0
42 a221oi_2_Y_017:30 a221oi_2_Y_017:34 5.04133652
43 a221oi_2_Y_017:34 a221oi_2_Y_017:35 6.72178202
44 a221oi_2_Y_017:35 a221oi_2_Y_017:36 6.72178202
45 a221oi_2_Y_017:36 a221oi_2_Y_017:37 6.72178202
46 a221oi_2_Y_017:37 u9:B 0
47 a221oi_2_Y_017:34 a221oi_2_Y_017:38 5.04133652
48 a221oi_2_Y_017:38 a221oi_2_Y_017:39 6.72178202
49 a221oi_2_Y_017:39 a221oi_2_Y_017:40 6.72178202
50 a221oi_2_Y_017:40 a221oi_2_Y_017:41 6.72178202
51 a221oi_2_Y_017:41 u10:B 0
52 a221oi_2_Y_017:38 a221oi_2_Y_017:42 5.04133652
53 a221oi_2_Y_017:42 a221oi_2_Y_017:43 6.72178202
54 a221oi_2_Y_017:43 a221oi_2_Y_017:44 6.72178202
55 a221oi_2_Y_017:44 a221oi_2_Y_017:45 6.72178202
56 a221oi_2_Y_017:45 u11:A 0
57 a221oi_2_Y_017:42 a221oi_2_Y_017:46 5.04133652
58 a221oi_2_Y_017:46 a221oi_2_Y_017:47 6.72178202
59 a221oi_2_Y_017:47 a221oi_2_Y_017:48 6.72178202
60 a221oi_2_Y_017:48 a221oi_2_Y_017:49 6.72178202
61 a221oi_2_Y_017:49 u12:B 0
62 a221oi_2_Y_017:46 a221oi_2_Y_017:50 5.04133652
63 a221oi_2_Y_017:50 a221oi_2_Y_017:51 6.72178202
64 a221oi_2_Y_017:51 a221oi_2_Y_017:52 6.72178202
65 a221oi_2_Y_017:52 a221oi_2_Y_017:53 6.72178202
66 a221oi_2_Y_017:53 u13:B 0
67 a221oi_2_Y_017:50 a221oi_2_Y_017:54 5.04133652
68 a221oi_2_Y_017:54 a221oi_2_Y_017:55 6.72178202
69 a221oi_2_Y_017:55 a221oi_2_Y_017:56 6.72178202
70 a221oi_2_Y_017:56 a221oi_2_Y_017:57 6.72178202
71 a221oi_2_Y_017:57 u14:B 0
72 a221oi_2_Y_017:54 a221oi_2_Y_017:58 5.04133652
73 a221oi_2_Y_017:58 a221oi_2_Y_017:59 6.72178202
74 a221oi_2_Y_017:59 a221oi_2_Y_017:60 6.72178202
75 a221oi_2_Y_017:60 a221oi_2_Y_017:61 6.72178202
76 a221oi_2_Y_017:61 u15:B 0
77 a221oi_2_Y_017:58 a221oi_2_Y_017:62 5.04133652
78 a221oi_2_Y_017:62 a221oi_2_Y_017:63 6.72178202
79 a221oi_2_Y_017:63 a221oi_2_Y_017:64 6.72178202
80 a221oi_2_Y_017:64 a221oi_2_Y_017:65 6.72178202
81 a221oi_2_Y_017:65 u16:B 0
*END
