// Written by abceff nets -seed 1
// Case net nand2_1_Y_009: nand2_1 Y driving a chain of fanout 35 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand2_1_Y_009"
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

*D_NET nand2_1_Y_009 38.4926005
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand2_1
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:B I *D sky130_fd_sc_hd__nand2_1
*I u3:A I *D sky130_fd_sc_hd__xnor2_1
*I u4:A I *D sky130_fd_sc_hd__nand2_1
*I u5:B I *D sky130_fd_sc_hd__xnor2_1
*I u6:A I *D sky130_fd_sc_hd__xnor2_1
*I u7:C I *D sky130_fd_sc_hd__nand3_1
*I u8:A I *D sky130_fd_sc_hd__xnor2_1
*I u9:B I *D sky130_fd_sc_hd__nand2_1
*I u10:B I *D sky130_fd_sc_hd__nand3_1
*I u11:B I *D sky130_fd_sc_hd__xnor2_1
*I u12:A I *D sky130_fd_sc_hd__nand2_1
*I u13:A I *D sky130_fd_sc_hd__xnor2_1
*I u14:B I *D sky130_fd_sc_hd__xnor2_1
*I u15:A I *D sky130_fd_sc_hd__xnor2_1
*I u16:C I *D sky130_fd_sc_hd__nand3_1
*I u17:A I *D sky130_fd_sc_hd__xnor2_1
*I u18:B I *D sky130_fd_sc_hd__nand2_1
*I u19:A I *D sky130_fd_sc_hd__nand2_1
*I u20:A I *D sky130_fd_sc_hd__nand2_1
*I u21:B I *D sky130_fd_sc_hd__nand2_1
*I u22:A I *D sky130_fd_sc_hd__xnor2_1
*I u23:B I *D sky130_fd_sc_hd__nand2_1
*I u24:B I *D sky130_fd_sc_hd__nand2_1
*I u25:A I *D sky130_fd_sc_hd__xnor2_1
*I u26:C I *D sky130_fd_sc_hd__nand3_1
*I u27:A I *D sky130_fd_sc_hd__xnor2_1
*I u28:B I *D sky130_fd_sc_hd__xnor2_1
*I u29:A I *D sky130_fd_sc_hd__nand2_1
*I u30:A I *D sky130_fd_sc_hd__xnor2_1
*I u31:B I *D sky130_fd_sc_hd__nand2_1
*I u32:B I *D sky130_fd_sc_hd__xnor2_1
*I u33:A I *D sky130_fd_sc_hd__xnor2_1
*I u34:B I *D sky130_fd_sc_hd__xnor2_1
*I u35:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 nand2_1_Y_009:1 0.274947147
2 nand2_1_Y_009:2 0.549894293
3 nand2_1_Y_009:3 0.549894293
4 nand2_1_Y_009:4 0.549894293
5 nand2_1_Y_009:5 0.549894293
6 nand2_1_Y_009:6 0.549894293
7 nand2_1_Y_009:7 0.549894293
8 nand2_1_Y_009:8 0.549894293
9 nand2_1_Y_009:9 0.549894293
10 nand2_1_Y_009:10 0.549894293
11 nand2_1_Y_009:11 0.549894293
12 nand2_1_Y_009:12 0.549894293
13 nand2_1_Y_009:13 0.549894293
14 nand2_1_Y_009:14 0.549894293
15 nand2_1_Y_009:15 0.549894293
16 nand2_1_Y_009:16 0.549894293
17 nand2_1_Y_009:17 0.549894293
18 nand2_1_Y_009:18 0.549894293
19 nand2_1_Y_009:19 0.549894293
20 nand2_1_Y_009:20 0.549894293
21 nand2_1_Y_009:21 0.549894293
22 nand2_1_Y_009:22 0.549894293
23 nand2_1_Y_009:23 0.549894293
24 nand2_1_Y_009:24 0.549894293
25 nand2_1_Y_009:25 0.549894293
26 nand2_1_Y_009:26 0.549894293
27 nand2_1_Y_009:27 0.549894293
28 nand2_1_Y_009:28 0.549894293
29 nand2_1_Y_009:29 0.549894293
30 nand2_1_Y_009:30 0.549894293
31 nand2_1_Y_009:31 0.549894293
32 nand2_1_Y_009:32 0.549894293
33 nand2_1_Y_009:33 0.549894293
34 nand2_1_Y_009:34 0.549894293
35 nand2_1_Y_009:35 0.549894293
36 nand2_1_Y_009:36 0.549894293
37 nand2_1_Y_009:37 0.549894293
38 nand2_1_Y_009:38 0.549894293
39 nand2_1_Y_009:39 0.549894293
40 nand2_1_Y_009:40 0.549894293
41 nand2_1_Y_009:41 0.549894293
42 nand2_1_Y_009:42 0.549894293
43 nand2_1_Y_009:43 0.549894293
44 nand2_1_Y_009:44 0.549894293
45 nand2_1_Y_009:45 0.549894293
46 nand2_1_Y_009:46 0.549894293
47 nand2_1_Y_009:47 0.549894293
48 nand2_1_Y_009:48 0.549894293
49 nand2_1_Y_009:49 0.549894293
50 nand2_1_Y_009:50 0.549894293
51 nand2_1_Y_009:51 0.549894293
52 nand2_1_Y_009:52 0.549894293
53 nand2_1_Y_009:53 0.549894293
54 nand2_1_Y_009:54 0.549894293
55 nand2_1_Y_009:55 0.549894293
56 nand2_1_Y_009:56 0.549894293
57 nand2_1_Y_009:57 0.549894293
58 nand2_1_Y_009:58 0.549894293
59 nand2_1_Y_009:59 0.549894293
60 nand2_1_Y_009:60 0.549894293
61 nand2_1_Y_009:61 0.549894293
62 nand2_1_Y_009:62 0.549894293
63 nand2_1_Y_009:63 0.549894293
64 nand2_1_Y_009:64 0.549894293
65 nand2_1_Y_009:65 0.549894293
66 nand2_1_Y_009:66 0.549894293
67 nand2_1_Y_009:67 0.549894293
68 nand2_1_Y_009:68 0.549894293
69 nand2_1_Y_009:69 0.549894293
70 nand2_1_Y_009:70 0.549894293
71 nand2_1_Y_009:71 0.274947147
*RES
1 u0:Y nand2_1_Y_009:1 0
2 nand2_1_Y_009:1 nand2_1_Y_009:2 472.205662
3 nand2_1_Y_009:2 nand2_1_Y_009:3 472.205662
4 nand2_1_Y_009:3 u1:B 0
5 nand2_1_Y_009:3 nand2_1_Y_009:4 472.205662
6 nand2_1_Y_009:4 nand2_1_Y_009:5 472.205662
7 nand2_1_Y_009:5 u2:B 0
8 nand2_1_Y_009:5 nand2_1_Y_009:6 472.205662
9 nand2_1_Y_009:6 nand2_1_Y_009:7 472.205662
10 nand2_1_Y_009:7 u3:A 0
11 nand2_1_Y_009:7 nand2_1_Y_009:8 472.205662
12 nand2_1_Y_009:8 nand2_1_Y_009:9 472.205662
13 nand2_1_Y_009:9 u4:A 0
14 nand2_1_Y_009:9 nand2_1_Y_009:10 472.205662
15 nand2_1_Y_009:10 nand2_1_Y_009:11 472.205662
16 nand2_1_Y_009:11 u5:B 0
17 nand2_1_Y_009:11 nand2_1_Y_009:12 472.205662
18 nand2_1_Y_009:12 nand2_1_Y_009:13 472.205662
19 nand2_1_Y_009:13 u6:A 0
20 nand2_1_Y_009:13 nand2_1_Y_009:14 472.205662
21 nand2_1_Y_009:14 nand2_1_Y_009:15 472.205662
22 nand2_1_Y_009:15 u7:C 0
23 nand2_1_Y_009:15 nand2_1_Y_009:16 472.205662
24 nand2_1_Y_009:16 nand2_1_Y_009:17 472.205662
25 nand2_1_Y_009:17 u8:A 0
26 nand2_1_Y_009:17 nand2_1_Y_009:18 472.205662
27 nand2_1_Y_009:18 nand2_1_Y_009:19 472.205662
28 nand2_1_Y_009:19 u9:B 0
29 nand2_1_Y_009:19 nand2_1_Y_009:20 472.205662
30 nand2_1_Y_009:20 nand2_1_Y_009:21 472.205662
31 nand2_1_Y_009:21 u10:B 0
32 nand2_1_Y_009:21 nand2_1_Y_009:22 472.205662
33 nand2_1_Y_009:22 nand2_1_Y_009:23 472.205662
34 nand2_1_Y_009:23 u11:B 0
35 nand2_1_Y_009:23 nand2_1_Y_009:24 472.205662
36 nand2_1_Y_009:24 nand2_1_Y_009:25 472.205662
37 nand2_1_Y_009:25 u12:A 0
38 nand2_1_Y_009:25 nand2_1_Y_009:26 472.205662
39 nand2_1_Y_009:26 nand2_1_Y_009:27 472.205662
40 nand2_1_Y_009:27 u13:A 0
41 nand2_1_Y_009:27 nand2_1_Y_009:28 472.205662
42 nand2_1_Y_009:28 nand2_1_Y_009:29 472.205662
43 nand2_1_Y_009:29 u14:B 0
44 nand2_1_Y_009:29 nand2_1_Y_009:30 472.205662
45 nand2_1_Y_009:30 nand2_1_Y_009:31 472.205662
46 nand2_1_Y_009:31 u15:A 0
47 nand2_1_Y_009:31 nand2_1_Y_009:32 472.205662
48 nand2_1_Y_009:32 nand2_1_Y_009:33 472.205662
49 nand2_1_Y_009:33 u16:C 0
50 nand2_1_Y_009:33 nand2_1_Y_009:34 472.205662
51 nand2_1_Y_009:34 nand2_1_Y_009:35 472.205662
52 nand2_1_Y_009:35 u17:A 0
53 nand2_1_Y_009:35 nand2_1_Y_009:36 472.205662
54 nand2_1_Y_009:36 nand2_1_Y_009:37 472.205662
55 nand2_1_Y_009:37 u18:B 0
56 nand2_1_Y_009:37 nand2_1_Y_009:38 472.205662
57 nand2_1_Y_009:38 nand2_1_Y_009:39 472.205662
58 nand2_1_Y_009:39 u19:A 0
59 nand2_1_Y_009:39 nand2_1_Y_009:40 472.205662
60 nand2_1_Y_009:40 nand2_1_Y_009:41 472.205662
61 nand2_1_Y_009:41 u20:A 0
62 nand2_1_Y_009:41 nand2_1_Y_009:42 472.205662
63 nand2_1_Y_009:42 nand2_1_Y_009:43 472.205662
64 nand2_1_Y_009:43 u21:B 0
65 nand2_1_Y_009:43 nand2_1_Y_009:44 472.205662
66 nand2_1_Y_009:44 nand2_1_Y_009:45 472.205662
67 nand2_1_Y_009:45 u22:A 0
68 nand2_1_Y_009:45 nand2_1_Y_009:46 472.205662
69 nand2_1_Y_009:46 nand2_1_Y_009:47 472.205662
70 nand2_1_Y_009:47 u23:B 0
71 nand2_1_Y_009:47 nand2_1_Y_009:48 472.205662
72 nand2_1_Y_009:48 nand2_1_Y_009:49 472.205662
73 nand2_1_Y_009:49 u24:B 0
74 nand2_1_Y_009:49 nand2_1_Y_009:50 472.205662
75 nand2_1_Y_009:50 nand2_1_Y_009:51 472.205662
76 nand2_1_Y_009:51 u25:A 0
77 nand2_1_Y_009:51 nand2_1_Y_009:52 472.205662
78 nand2_1_Y_009:52 nand2_1_Y_009:53 472.205662
79 nand2_1_Y_009:53 u26:C 0
80 nand2_1_Y_009:53 nand2_1_Y_009:54 472.205662
81 nand2_1_Y_009:54 nand2_1_Y_009:55 472.205662
82 nand2_1_Y_009:55 u27:A 0
83 nand2_1_Y_009:55 nand2_1_Y_009:56 472.205662
84 nand2_1_Y_009:56 nand2_1_Y_009:57 472.205662
85 nand2_1_Y_009:57 u28:B 0
86 nand2_1_Y_009:57 nand2_1_Y_009:58 472.205662
87 nand2_1_Y_009:58 nand2_1_Y_009:59 472.205662
88 nand2_1_Y_009:59 u29:A 0
89 nand2_1_Y_009:59 nand2_1_Y_009:60 472.205662
90 nand2_1_Y_009:60 nand2_1_Y_009:61 472.205662
91 nand2_1_Y_009:61 u30:A 0
92 nand2_1_Y_009:61 nand2_1_Y_009:62 472.205662
93 nand2_1_Y_009:62 nand2_1_Y_009:63 472.205662
94 nand2_1_Y_009:63 u31:B 0
95 nand2_1_Y_009:63 nand2_1_Y_009:64 472.205662
96 nand2_1_Y_009:64 nand2_1_Y_009:65 472.205662
97 nand2_1_Y_009:65 u32:B 0
98 nand2_1_Y_009:65 nand2_1_Y_009:66 472.205662
99 nand2_1_Y_009:66 nand2_1_Y_009:67 472.205662
100 nand2_1_Y_009:67 u33:A 0
101 nand2_1_Y_009:67 nand2_1_Y_009:68 472.205662
102 nand2_1_Y_009:68 nand2_1_Y_009:69 472.205662
103 nand2_1_Y_009:69 u34:B 0
104 nand2_1_Y_009:69 nand2_1_Y_009:70 472.205662
105 nand2_1_Y_009:70 nand2_1_Y_009:71 472.205662
106 nand2_1_Y_009:71 u35:A 0
*END
