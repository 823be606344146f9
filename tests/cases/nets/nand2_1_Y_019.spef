// Written by abceff nets -seed 1
// Case net nand2_1_Y_019: nand2_1 Y driving a chain of fanout 32 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand2_1_Y_019"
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

*D_NET nand2_1_Y_019 37.2786645
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand2_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__nand2_1
*I u3:B I *D sky130_fd_sc_hd__nand3_1
*I u4:B I *D sky130_fd_sc_hd__xnor2_1
*I u5:B I *D sky130_fd_sc_hd__nand2_1
*I u6:A I *D sky130_fd_sc_hd__xnor2_1
*I u7:A I *D sky130_fd_sc_hd__nand2_1
*I u8:B I *D sky130_fd_sc_hd__nand2_1
*I u9:B I *D sky130_fd_sc_hd__nand2_1
*I u10:A I *D sky130_fd_sc_hd__nand2_1
*I u11:B I *D sky130_fd_sc_hd__nand2_1
*I u12:B I *D sky130_fd_sc_hd__xnor2_1
*I u13:A I *D sky130_fd_sc_hd__nand2_1
*I u14:A I *D sky130_fd_sc_hd__nand2_1
*I u15:A I *D sky130_fd_sc_hd__nand2_1
*I u16:A I *D sky130_fd_sc_hd__xnor2_1
*I u17:A I *D sky130_fd_sc_hd__xnor2_1
*I u18:A I *D sky130_fd_sc_hd__xnor2_1
*I u19:A I *D sky130_fd_sc_hd__nand2_1
*I u20:A I *D sky130_fd_sc_hd__nand2_1
*I u21:A I *D sky130_fd_sc_hd__xnor2_1
*I u22:B I *D sky130_fd_sc_hd__xnor2_1
*I u23:A I *D sky130_fd_sc_hd__nand2_1
*I u24:B I *D sky130_fd_sc_hd__nand2_1
*I u25:A I *D sky130_fd_sc_hd__nand2_1
*I u26:B I *D sky130_fd_sc_hd__xnor2_1
*I u27:B I *D sky130_fd_sc_hd__xnor2_1
*I u28:A I *D sky130_fd_sc_hd__xnor2_1
*I u29:B I *D sky130_fd_sc_hd__nand2_1
*I u30:A I *D sky130_fd_sc_hd__nand2_1
*I u31:A I *D sky130_fd_sc_hd__nand2_1
*I u32:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 nand2_1_Y_019:1 0.291239566
2 nand2_1_Y_019:2 0.582479133
3 nand2_1_Y_019:3 0.582479133
4 nand2_1_Y_019:4 0.582479133
5 nand2_1_Y_019:5 0.582479133
6 nand2_1_Y_019:6 0.582479133
7 nand2_1_Y_019:7 0.582479133
8 nand2_1_Y_019:8 0.582479133
9 nand2_1_Y_019:9 0.582479133
10 nand2_1_Y_019:10 0.582479133
11 nand2_1_Y_019:11 0.582479133
12 nand2_1_Y_019:12 0.582479133
13 nand2_1_Y_019:13 0.582479133
14 nand2_1_Y_019:14 0.582479133
15 nand2_1_Y_019:15 0.582479133
16 nand2_1_Y_019:16 0.582479133
17 nand2_1_Y_019:17 0.582479133
18 nand2_1_Y_019:18 0.582479133
19 nand2_1_Y_019:19 0.582479133
20 nand2_1_Y_019:20 0.582479133
21 nand2_1_Y_019:21 0.582479133
22 nand2_1_Y_019:22 0.582479133
23 nand2_1_Y_019:23 0.582479133
24 nand2_1_Y_019:24 0.582479133
25 nand2_1_Y_019:25 0.582479133
26 nand2_1_Y_019:26 0.582479133
27 nand2_1_Y_019:27 0.582479133
28 nand2_1_Y_019:28 0.582479133
29 nand2_1_Y_019:29 0.582479133
30 nand2_1_Y_019:30 0.582479133
31 nand2_1_Y_019:31 0.582479133
32 nand2_1_Y_019:32 0.582479133
33 nand2_1_Y_019:33 0.582479133
34 nand2_1_Y_019:34 0.582479133
35 nand2_1_Y_019:35 0.582479133
36 nand2_1_Y_019:36 0.582479133
37 nand2_1_Y_019:37 0.582479133
38 nand2_1_Y_019:38 0.582479133
39 nand2_1_Y_019:39 0.582479133
40 nand2_1_Y_019:40 0.582479133
41 nand2_1_Y_019:41 0.582479133
42 nand2_1_Y_019:42 0.582479133
43 nand2_1_Y_019:43 0.582479133
44 nand2_1_Y_019:44 0.582479133
45 nand2_1_Y_019:45 0.582479133
46 nand2_1_Y_019:46 0.582479133
47 nand2_1_Y_019:47 0.582479133
48 nand2_1_Y_019:48 0.582479133
49 nand2_1_Y_019:49 0.582479133
50 nand2_1_Y_019:50 0.582479133
51 nand2_1_Y_019:51 0.582479133
52 nand2_1_Y_019:52 0.582479133
53 nand2_1_Y_019:53 0.582479133
54 nand2_1_Y_019:54 0.582479133
55 nand2_1_Y_019:55 0.582479133
56 nand2_1_Y_019:56 0.582479133
57 nand2_1_Y_019:57 0.582479133
58 nand2_1_Y_019:58 0.582479133
59 nand2_1_Y_019:59 0.582479133
60 nand2_1_Y_019:60 0.582479133
61 nand2_1_Y_019:61 0.582479133
62 nand2_1_Y_019:62 0.582479133
63 nand2_1_Y_019:63 0.582479133
64 nand2_1_Y_019:64 0.582479133
65 nand2_1_Y_019:65 0.291239566
*RES
1 u0:Y nand2_1_Y_019:1 0
2 nand2_1_Y_019:1 nand2_1_Y_019:2 500.186941
3 nand2_1_Y_019:2 nand2_1_Y_019:3 500.186941
4 nand2_1_Y_019:3 u1:B 0
5 nand2_1_Y_019:3 nand2_1_Y_019:4 500.186941
6 nand2_1_Y_019:4 nand2_1_Y_019:5 500.186941
7 nand2_1_Y_019:5 u2:B 0
8 nand2_1_Y_019:5 nand2_1_Y_019:6 500.186941
9 nand2_1_Y_019:6 nand2_1_Y_019:7 500.186941
10 nand2_1_Y_019:7 u3:B 0
11 nand2_1_Y_019:7 nand2_1_Y_019:8 500.186941
12 nand2_1_Y_019:8 nand2_1_Y_019:9 500.186941
13 nand2_1_Y_019:9 u4:B 0
14 nand2_1_Y_019:9 nand2_1_Y_019:10 500.186941
15 nand2_1_Y_019:10 nand2_1_Y_019:11 500.186941
16 nand2_1_Y_019:11 u5:B 0
17 nand2_1_Y_019:11 nand2_1_Y_019:12 500.186941
18 nand2_1_Y_019:12 nand2_1_Y_019:13 500.186941
19 nand2_1_Y_019:13 u6:A 0
20 nand2_1_Y_019:13 nand2_1_Y_019:14 500.186941
21 nand2_1_Y_019:14 nand2_1_Y_019:15 500.186941
22 nand2_1_Y_019:15 u7:A 0
23 nand2_1_Y_019:15 nand2_1_Y_019:16 500.186941
24 nand2_1_Y_019:16 nand2_1_Y_019:17 500.186941
25 nand2_1_Y_019:17 u8:B 0
26 nand2_1_Y_019:17 nand2_1_Y_019:18 500.186941
27 nand2_1_Y_019:18 nand2_1_Y_019:19 500.186941
28 nand2_1_Y_019:19 u9:B 0
29 nand2_1_Y_019:19 nand2_1_Y_019:20 500.186941
30 nand2_1_Y_019:20 nand2_1_Y_019:21 500.186941
31 nand2_1_Y_019:21 u10:A 0
32 nand2_1_Y_019:21 nand2_1_Y_019:22 500.186941
33 nand2_1_Y_019:22 nand2_1_Y_019:23 500.186941
34 nand2_1_Y_019:23 u11:B 0
35 nand2_1_Y_019:23 nand2_1_Y_019:24 500.186941
36 nand2_1_Y_019:24 nand2_1_Y_019:25 500.186941
37 nand2_1_Y_019:25 u12:B 0
38 nand2_1_Y_019:25 nand2_1_Y_019:26 500.186941
39 nand2_1_Y_019:26 nand2_1_Y_019:27 500.186941
40 nand2_1_Y_019:27 u13:A 0
41 nand2_1_Y_019:27 nand2_1_Y_019:28 500.186941
42 nand2_1_Y_019:28 nand2_1_Y_019:29 500.186941
43 nand2_1_Y_019:29 u14:A 0
44 nand2_1_Y_019:29 nand2_1_Y_019:30 500.186941
45 nand2_1_Y_019:30 nand2_1_Y_019:31 500.186941
46 nand2_1_Y_019:31 u15:A 0
47 nand2_1_Y_019:31 nand2_1_Y_019:32 500.186941
48 nand2_1_Y_019:32 nand2_1_Y_019:33 500.186941
49 nand2_1_Y_019:33 u16:A 0
50 nand2_1_Y_019:33 nand2_1_Y_019:34 500.186941
51 nand2_1_Y_019:34 nand2_1_Y_019:35 500.186941
52 nand2_1_Y_019:35 u17:A 0
53 nand2_1_Y_019:35 nand2_1_Y_019:36 500.186941
54 nand2_1_Y_019:36 nand2_1_Y_019:37 500.186941
55 nand2_1_Y_019:37 u18:A 0
56 nand2_1_Y_019:37 nand2_1_Y_019:38 500.186941
57 nand2_1_Y_019:38 nand2_1_Y_019:39 500.186941
58 nand2_1_Y_019:39 u19:A 0
59 nand2_1_Y_019:39 nand2_1_Y_019:40 500.186941
60 nand2_1_Y_019:40 nand2_1_Y_019:41 500.186941
61 nand2_1_Y_019:41 u20:A 0
62 nand2_1_Y_019:41 nand2_1_Y_019:42 500.186941
63 nand2_1_Y_019:42 nand2_1_Y_019:43 500.186941
64 nand2_1_Y_019:43 u21:A 0
65 nand2_1_Y_019:43 nand2_1_Y_019:44 500.186941
66 nand2_1_Y_019:44 nand2_1_Y_019:45 500.186941
67 nand2_1_Y_019:45 u22:B 0
68 nand2_1_Y_019:45 nand2_1_Y_019:46 500.186941
69 nand2_1_Y_019:46 nand2_1_Y_019:47 500.186941
70 nand2_1_Y_019:47 u23:A 0
71 nand2_1_Y_019:47 nand2_1_Y_019:48 500.186941
72 nand2_1_Y_019:48 nand2_1_Y_019:49 500.186941
73 nand2_1_Y_019:49 u24:B 0
74 nand2_1_Y_019:49 nand2_1_Y_019:50 500.186941
75 nand2_1_Y_019:50 nand2_1_Y_019:51 500.186941
76 nand2_1_Y_019:51 u25:A 0
77 nand2_1_Y_019:51 nand2_1_Y_019:52 500.186941
78 nand2_1_Y_019:52 nand2_1_Y_019:53 500.186941
79 nand2_1_Y_019:53 u26:B 0
80 nand2_1_Y_019:53 nand2_1_Y_019:54 500.186941
81 nand2_1_Y_019:54 nand2_1_Y_019:55 500.186941
82 nand2_1_Y_019:55 u27:B 0
83 nand2_1_Y_019:55 nand2_1_Y_019:56 500.186941
84 nand2_1_Y_019:56 nand2_1_Y_019:57 500.186941
85 nand2_1_Y_019:57 u28:A 0
86 nand2_1_Y_019:57 nand2_1_Y_019:58 500.186941
87 nand2_1_Y_019:58 nand2_1_Y_019:59 500.186941
88 nand2_1_Y_019:59 u29:B 0
89 nand2_1_Y_019:59 nand2_1_Y_019:60 500.186941
90 nand2_1_Y_019:60 nand2_1_Y_019:61 500.186941
91 nand2_1_Y_019:61 u30:A 0
92 nand2_1_Y_019:61 nand2_1_Y_019:62 500.186941
93 nand2_1_Y_019:62 nand2_1_Y_019:63 500.186941
94 nand2_1_Y_019:63 u31:A 0
95 nand2_1_Y_019:63 nand2_1_Y_019:64 500.186941
96 nand2_1_Y_019:64 nand2_1_Y_019:65 500.186941
97 nand2_1_Y_019:65 u32:B 0
*END
