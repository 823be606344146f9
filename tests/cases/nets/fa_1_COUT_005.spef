// Written by abceff nets -seed 1
// Case net fa_1_COUT_005: fa_1 COUT driving a comb of fanout 32 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_COUT_005"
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

*D_NET fa_1_COUT_005 28.9058816
*CONN
*I u0:COUT O *D sky130_fd_sc_hd__fa_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:C I *D sky130_fd_sc_hd__nand3_1
*I u3:B I *D sky130_fd_sc_hd__nand2_1
*I u4:A I *D sky130_fd_sc_hd__xnor2_1
*I u5:B I *D sky130_fd_sc_hd__xnor2_1
*I u6:B I *D sky130_fd_sc_hd__xnor2_1
*I u7:A I *D sky130_fd_sc_hd__nand2_1
*I u8:A I *D sky130_fd_sc_hd__xnor2_1
*I u9:A I *D sky130_fd_sc_hd__nand2_1
*I u10:B I *D sky130_fd_sc_hd__xnor2_1
*I u11:A I *D sky130_fd_sc_hd__xnor2_1
*I u12:A I *D sky130_fd_sc_hd__nand2_1
*I u13:B I *D sky130_fd_sc_hd__nand2_1
*I u14:A I *D sky130_fd_sc_hd__nand2_1
*I u15:A I *D sky130_fd_sc_hd__nand2_1
*I u16:B I *D sky130_fd_sc_hd__nand2_1
*I u17:A I *D sky130_fd_sc_hd__nand2_1
*I u18:B I *D sky130_fd_sc_hd__nand2_1
*I u19:A I *D sky130_fd_sc_hd__xnor2_1
*I u20:A I *D sky130_fd_sc_hd__xnor2_1
*I u21:B I *D sky130_fd_sc_hd__nand2_1
*I u22:A I *D sky130_fd_sc_hd__xnor2_1
*I u23:B I *D sky130_fd_sc_hd__xnor2_1
*I u24:B I *D sky130_fd_sc_hd__nand2_1
*I u25:A I *D sky130_fd_sc_hd__xnor2_1
*I u26:B I *D sky130_fd_sc_hd__nand3_1
*I u27:A I *D sky130_fd_sc_hd__xnor2_1
*I u28:B I *D sky130_fd_sc_hd__xnor2_1
*I u29:A I *D sky130_fd_sc_hd__nand2_1
*I u30:A I *D sky130_fd_sc_hd__xnor2_1
*I u31:A I *D sky130_fd_sc_hd__xnor2_1
*I u32:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 fa_1_COUT_005:1 0.0501838222
2 fa_1_COUT_005:2 0.501838222
3 fa_1_COUT_005:3 0.401470577
4 fa_1_COUT_005:4 0.501838222
5 fa_1_COUT_005:5 0.401470577
6 fa_1_COUT_005:6 0.501838222
7 fa_1_COUT_005:7 0.401470577
8 fa_1_COUT_005:8 0.501838222
9 fa_1_COUT_005:9 0.401470577
10 fa_1_COUT_005:10 0.501838222
11 fa_1_COUT_005:11 0.401470577
12 fa_1_COUT_005:12 0.501838222
13 fa_1_COUT_005:13 0.401470577
14 fa_1_COUT_005:14 0.501838222
15 fa_1_COUT_005:15 0.401470577
16 fa_1_COUT_005:16 0.501838222
17 fa_1_COUT_005:17 0.401470577
18 fa_1_COUT_005:18 0.501838222
19 fa_1_COUT_005:19 0.401470577
20 fa_1_COUT_005:20 0.501838222
21 fa_1_COUT_005:21 0.401470577
22 fa_1_COUT_005:22 0.501838222
23 fa_1_COUT_005:23 0.401470577
24 fa_1_COUT_005:24 0.501838222
25 fa_1_COUT_005:25 0.401470577
26 fa_1_COUT_005:26 0.501838222
27 fa_1_COUT_005:27 0.401470577
28 fa_1_COUT_005:28 0.501838222
29 fa_1_COUT_005:29 0.401470577
30 fa_1_COUT_005:30 0.501838222
31 fa_1_COUT_005:31 0.401470577
32 fa_1_COUT_005:32 0.501838222
33 fa_1_COUT_005:33 0.401470577
34 fa_1_COUT_005:34 0.501838222
35 fa_1_COUT_005:35 0.401470577
36 fa_1_COUT_005:36 0.501838222
37 fa_1_COUT_005:37 0.401470577
38 fa_1_COUT_005:38 0.501838222
39 fa_1_COUT_005:39 0.401470577
40 fa_1_COUT_005:40 0.501838222
41 fa_1_COUT_005:41 0.401470577
42 fa_1_COUT_005:42 0.501838222
43 fa_1_COUT_005:43 0.401470577
44 fa_1_COUT_005:44 0.501838222
45 fa_1_COUT_005:45 0.401470577
46 fa_1_COUT_005:46 0.501838222
47 fa_1_COUT_005:47 0.401470577
48 fa_1_COUT_005:48 0.501838222
49 fa_1_COUT_005:49 0.401470577
50 fa_1_COUT_005:50 0.501838222
51 fa_1_COUT_005:51 0.401470577
52 fa_1_COUT_005:52 0.501838222
53 fa_1_COUT_005:53 0.401470577
54 fa_1_COUT_005:54 0.501838222
55 fa_1_COUT_005:55 0.401470577
56 fa_1_COUT_005:56 0.501838222
57 fa_1_COUT_005:57 0.401470577
58 fa_1_COUT_005:58 0.501838222
59 fa_1_COUT_005:59 0.401470577
60 fa_1_COUT_005:60 0.501838222
61 fa_1_COUT_005:61 0.401470577
62 fa_1_COUT_005:62 0.501838222
63 fa_1_COUT_005:63 0.401470577
64 fa_1_COUT_005:64 0.451654399
65 fa_1_COUT_005:65 0.401470577
*RES
1 u0:COUT fa_1_COUT_005:1 0
2 fa_1_COUT_005:1 fa_1_COUT_005:2 86.1877829
3 fa_1_COUT_005:2 fa_1_COUT_005:3 689.502263
4 fa_1_COUT_005:3 u1:B 0
5 fa_1_COUT_005:2 fa_1_COUT_005:4 86.1877829
6 fa_1_COUT_005:4 fa_1_COUT_005:5 689.502263
7 fa_1_COUT_005:5 u2:C 0
8 fa_1_COUT_005:4 fa_1_COUT_005:6 86.1877829
9 fa_1_COUT_005:6 fa_1_COUT_005:7 689.502263
10 fa_1_COUT_005:7 u3:B 0
11 fa_1_COUT_005:6 fa_1_COUT_005:8 86.1877829
12 fa_1_COUT_005:8 fa_1_COUT_005:9 689.502263
13 fa_1_COUT_005:9 u4:A 0
14 fa_1_COUT_005:8 fa_1_COUT_005:10 86.1877829
15 fa_1_COUT_005:10 fa_1_COUT_005:11 689.502263
16 fa_1_COUT_005:11 u5:B 0
17 fa_1_COUT_005:10 fa_1_COUT_005:12 86.1877829
18 fa_1_COUT_005:12 fa_1_COUT_005:13 689.502263
19 fa_1_COUT_005:13 u6:B 0
20 fa_1_COUT_005:12 fa_1_COUT_005:14 86.1877829
21 fa_1_COUT_005:14 fa_1_COUT_005:15 689.502263
22 fa_1_COUT_005:15 u7:A 0
23 fa_1_COUT_005:14 fa_1_COUT_005:16 86.1877829
24 fa_1_COUT_005:16 fa_1_COUT_005:17 689.502263
25 fa_1_COUT_005:17 u8:A 0
26 fa_1_COUT_005:16 fa_1_COUT_005:18 86.1877829
27 fa_1_COUT_005:18 fa_1_COUT_005:19 689.502263
28 fa_1_COUT_005:19 u9:A 0
29 fa_1_COUT_005:18 fa_1_COUT_005:20 86.1877829
30 fa_1_COUT_005:20 fa_1_COUT_005:21 689.502263
31 fa_1_COUT_005:21 u10:B 0
32 fa_1_COUT_005:20 fa_1_COUT_005:22 86.1877829
33 fa_1_COUT_005:22 fa_1_COUT_005:23 689.502263
34 fa_1_COUT_005:23 u11:A 0
35 fa_1_COUT_005:22 fa_1_COUT_005:24 86.1877829
36 fa_1_COUT_005:24 fa_1_COUT_005:25 689.502263
37 fa_1_COUT_005:25 u12:A 0
38 fa_1_COUT_005:24 fa_1_COUT_005:26 86.1877829
39 fa_1_COUT_005:26 fa_1_COUT_005:27 689.502263
40 fa_1_COUT_005:27 u13:B 0
41 fa_1_COUT_005:26 fa_1_COUT_005:28 86.1877829
42 fa_1_COUT_005:28 fa_1_COUT_005:29 689.502263
43 fa_1_COUT_005:29 u14:A 0
44 fa_1_COUT_005:28 fa_1_COUT_005:30 86.1877829
45 fa_1_COUT_005:30 fa_1_COUT_005:31 689.502263
46 fa_1_COUT_005:31 u15:A 0
47 fa_1_COUT_005:30 fa_1_COUT_005:32 86.1877829
48 fa_1_COUT_005:32 fa_1_COUT_005:33 689.502263
49 fa_1_COUT_005:33 u16:B 0
50 fa_1_COUT_005:32 fa_1_COUT_005:34 86.1877829
51 fa_1_COUT_005:34 fa_1_COUT_005:35 689.502263
52 fa_1_COUT_005:35 u17:A 0
53 fa_1_COUT_005:34 fa_1_COUT_005:36 86.1877829
54 fa_1_COUT_005:36 fa_1_COUT_005:37 689.502263
55 fa_1_COUT_005:37 u18:B 0
56 fa_1_COUT_005:36 fa_1_COUT_005:38 86.1877829
57 fa_1_COUT_005:38 fa_1_COUT_005:39 689.502263
58 fa_1_COUT_005:39 u19:A 0
59 fa_1_COUT_005:38 fa_1_COUT_005:40 86.1877829
60 fa_1_COUT_005:40 fa_1_COUT_005:41 689.502263
61 fa_1_COUT_005:41 u20:A 0
62 fa_1_COUT_005:40 fa_1_COUT_005:42 86.1877829
63 fa_1_COUT_005:42 fa_1_COUT_005:43 689.502263
64 fa_1_COUT_005:43 u21:B 0
65 fa_1_COUT_005:42 fa_1_COUT_005:44 86.1877829
66 fa_1_COUT_005:44 fa_1_COUT_005:45 689.502263
67 fa_1_COUT_005:45 u22:A 0
68 fa_1_COUT_005:44 fa_1_COUT_005:46 86.1877829
69 fa_1_COUT_005:46 fa_1_COUT_005:47 689.502263
70 fa_1_COUT_005:47 u23:B 0
71 fa_1_COUT_005:46 fa_1_COUT_005:48 86.1877829
72 fa_1_COUT_005:48 fa_1_COUT_005:49 689.502263
73 fa_1_COUT_005:49 u24:B 0
74 fa_1_COUT_005:48 fa_1_COUT_005:50 86.1877829
75 fa_1_COUT_005:50 fa_1_COUT_005:51 689.502263
76 fa_1_COUT_005:51 u25:A 0
77 fa_1_COUT_005:50 fa_1_COUT_005:52 86.1877829
78 fa_1_COUT_005:52 fa_1_COUT_005:53 689.502263
79 fa_1_COUT_005:53 u26:B 0
80 fa_1_COUT_005:52 fa_1_COUT_005:54 86.1877829
81 fa_1_COUT_005:54 fa_1_COUT_005:55 689.502263
82 fa_1_COUT_005:55 u27:A 0
83 fa_1_COUT_005:54 fa_1_COUT_005:56 86.1877829
84 fa_1_COUT_005:56 fa_1_COUT_005:57 689.502263
85 fa_1_COUT_005:57 u28:B 0
86 fa_1_COUT_005:56 fa_1_COUT_005:58 86.1877829
87 fa_1_COUT_005:58 fa_1_COUT_005:59 689.502263
88 fa_1_COUT_005:59 u29:A 0
89 fa_1_COUT_005:58 fa_1_COUT_005:60 86.1877829
90 fa_1_COUT_005:60 fa_1_COUT_005:61 689.502263
91 fa_1_COUT_005:61 u30:A 0
92 fa_1_COUT_005:60 fa_1_COUT_005:62 86.1877829
93 fa_1_COUT_005:62 fa_1_COUT_005:63 689.502263
94 fa_1_COUT_005:63 u31:A 0
95 fa_1_COUT_005:62 fa_1_COUT_005:64 86.1877829
96 fa_1_COUT_005:64 fa_1_COUT_005:65 689.502263
97 fa_1_COUT_005:65 u32:A 0
*END
