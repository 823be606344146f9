// Written by abceff nets -seed 1
// Case net inv_1_Y_026: inv_1 Y driving a comb of fanout 16 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "inv_1_Y_026"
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

*D_NET inv_1_Y_026 51.9240049
*CONN
*I u0:Y O *D sky130_fd_sc_hd__inv_1
*I u1:A I *D sky130_fd_sc_hd__nand3_1
*I u2:B I *D sky130_fd_sc_hd__nand2_1
*I u3:A I *D sky130_fd_sc_hd__xnor2_1
*I u4:A I *D sky130_fd_sc_hd__nand3_1
*I u5:B I *D sky130_fd_sc_hd__xnor2_1
*I u6:A I *D sky130_fd_sc_hd__nand2_1
*I u7:A I *D sky130_fd_sc_hd__xnor2_1
*I u8:A I *D sky130_fd_sc_hd__xnor2_1
*I u9:A I *D sky130_fd_sc_hd__xnor2_1
*I u10:A I *D sky130_fd_sc_hd__nand2_1
*I u11:B I *D sky130_fd_sc_hd__xnor2_1
*I u12:B I *D sky130_fd_sc_hd__nand2_1
*I u13:B I *D sky130_fd_sc_hd__xnor2_1
*I u14:A I *D sky130_fd_sc_hd__nand2_1
*I u15:A I *D sky130_fd_sc_hd__xnor2_1
*I u16:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 inv_1_Y_026:1 0.324525031
2 inv_1_Y_026:2 1.0817501
3 inv_1_Y_026:3 0.865400082
4 inv_1_Y_026:4 0.865400082
5 inv_1_Y_026:5 0.432700041
6 inv_1_Y_026:6 1.0817501
7 inv_1_Y_026:7 0.865400082
8 inv_1_Y_026:8 0.865400082
9 inv_1_Y_026:9 0.432700041
10 inv_1_Y_026:10 1.0817501
11 inv_1_Y_026:11 0.865400082
12 inv_1_Y_026:12 0.865400082
13 inv_1_Y_026:13 0.432700041
14 inv_1_Y_026:14 1.0817501
15 inv_1_Y_026:15 0.865400082
16 inv_1_Y_026:16 0.865400082
17 inv_1_Y_026:17 0.432700041
18 inv_1_Y_026:18 1.0817501
19 inv_1_Y_026:19 0.865400082
20 inv_1_Y_026:20 0.865400082
21 inv_1_Y_026:21 0.432700041
22 inv_1_Y_026:22 1.0817501
23 inv_1_Y_026:23 0.865400082
24 inv_1_Y_026:24 0.865400082
25 inv_1_Y_026:25 0.432700041
26 inv_1_Y_026:26 1.0817501
27 inv_1_Y_026:27 0.865400082
28 inv_1_Y_026:28 0.865400082
29 inv_1_Y_026:29 0.432700041
30 inv_1_Y_026:30 1.0817501
31 inv_1_Y_026:31 0.865400082
32 inv_1_Y_026:32 0.865400082
33 inv_1_Y_026:33 0.432700041
34 inv_1_Y_026:34 1.0817501
35 inv_1_Y_026:35 0.865400082
36 inv_1_Y_026:36 0.865400082
37 inv_1_Y_026:37 0.432700041
38 inv_1_Y_026:38 1.0817501
39 inv_1_Y_026:39 0.865400082
40 inv_1_Y_026:40 0.865400082
41 inv_1_Y_026:41 0.432700041
42 inv_1_Y_026:42 1.0817501
43 inv_1_Y_026:43 0.865400082
44 inv_1_Y_026:44 0.865400082
45 inv_1_Y_026:45 0.432700041
46 inv_1_Y_026:46 1.0817501
47 inv_1_Y_026:47 0.865400082
48 inv_1_Y_026:48 0.865400082
49 inv_1_Y_026:49 0.432700041
50 inv_1_Y_026:50 1.0817501
51 inv_1_Y_026:51 0.865400082
52 inv_1_Y_026:52 0.865400082
53 inv_1_Y_026:53 0.432700041
54 inv_1_Y_026:54 1.0817501
55 inv_1_Y_026:55 0.865400082
56 inv_1_Y_026:56 0.865400082
57 inv_1_Y_026:57 0.432700041
58 inv_1_Y_026:58 1.0817501
59 inv_1_Y_026:59 0.865400082
60 inv_1_Y_026:60 0.865400082
61 inv_1_Y_026:61 0.432700041
62 inv_1_Y_026:62 0.757225072
63 inv_1_Y_026:63 0.865400082
64 inv_1_Y_026:64 0.865400082
65 inv_1_Y_026:65 0.432700041
*RES
1 u0:Y inv_1_Y_026:1 0
2 inv_1_Y_026:1 inv_1_Y_026:2 557.352782
3 inv_1_Y_026:2 inv_1_Y_026:3 743.137043
4 inv_1_Y_026:3 inv_1_Y_026:4 743.137043
5 inv_1_Y_026:4 inv_1_Y_026:5 743.137043
6 inv_1_Y_026:5 u1:A 0
7 inv_1_Y_026:2 inv_1_Y_026:6 557.352782
8 inv_1_Y_026:6 inv_1_Y_026:7 743.137043
9 inv_1_Y_026:7 inv_1_Y_026:8 743.137043
10 inv_1_Y_026:8 inv_1_Y_026:9 743.137043
11 inv_1_Y_026:9 u2:B 0
12 inv_1_Y_026:6 inv_1_Y_026:10 557.352782
13 inv_1_Y_026:10 inv_1_Y_026:11 743.137043
14 inv_1_Y_026:11 inv_1_Y_026:12 743.137043
15 inv_1_Y_026:12 inv_1_Y_026:13 743.137043
16 inv_1_Y_026:13 u3:A 0
17 inv_1_Y_026:10 inv_1_Y_026:14 557.352782
18 inv_1_Y_026:14 inv_1_Y_026:15 743.137043
19 inv_1_Y_026:15 inv_1_Y_026:16 743.137043
20 inv_1_Y_026:16 inv_1_Y_026:17 743.137043
21 inv_1_Y_026:17 u4:A 0
22 inv_1_Y_026:14 inv_1_Y_026:18 557.352782
23 inv_1_Y_026:18 inv_1_Y_026:19 743.137043
24 inv_1_Y_026:19 inv_1_Y_026:20 743.137043
25 inv_1_Y_026:20 inv_1_Y_026:21 743.137043
26 inv_1_Y_026:21 u5:B 0
27 inv_1_Y_026:18 inv_1_Y_026:22 557.352782
28 inv_1_Y_026:22 inv_1_Y_026:23 743.137043
29 inv_1_Y_026:23 inv_1_Y_026:24 743.137043
30 inv_1_Y_026:24 inv_1_Y_026:25 743.137043
31 inv_1_Y_026:25 u6:A 0
32 inv_1_Y_026:22 inv_1_Y_026:26 557.352782
33 inv_1_Y_026:26 inv_1_Y_026:27 743.137043
34 inv_1_Y_026:27 inv_1_Y_026:28 743.137043
35 inv_1_Y_026:28 inv_1_Y_026:29 743.137043
36 inv_1_Y_026:29 u7:A 0
37 inv_1_Y_026:26 inv_1_Y_026:30 557.352782
38 inv_1_Y_026:30 inv_1_Y_026:31 743.137043
39 inv_1_Y_026:31 inv_1_Y_026:32 743.137043
40 inv_1_Y_026:32 inv_1_Y_026:33 743.137043
41 inv_1_Y_026:33 u8:A 0
42 inv_1_Y_026:30 inv_1_Y_026:34 557.352782
43 inv_1_Y_026:34 inv_1_Y_026:35 743.137043
44 inv_1_Y_026:35 inv_1_Y_026:36 743.137043
45 inv_1_Y_026:36 inv_1_Y_026:37 743.137043
46 inv_1_Y_026:37 u9:A 0
47 inv_1_Y_026:34 inv_1_Y_026:38 557.352782
48 inv_1_Y_026:38 inv_1_Y_026:39 743.137043
49 inv_1_Y_026:39 inv_1_Y_026:40 743.137043
50 inv_1_Y_026:40 inv_1_Y_026:41 743.137043
51 inv_1_Y_026:41 u10:A 0
52 inv_1_Y_026:38 inv_1_Y_026:42 557.352782
53 inv_1_Y_026:42 inv_1_Y_026:43 743.137043
54 inv_1_Y_026:43 inv_1_Y_026:44 743.137043
55 inv_1_Y_026:44 inv_1_Y_026:45 743.137043
56 inv_1_Y_026:45 u11:B 0
57 inv_1_Y_026:42 inv_1_Y_026:46 557.352782
58 inv_1_Y_026:46 inv_1_Y_026:47 743.137043
59 inv_1_Y_026:47 inv_1_Y_026:48 743.137043
60 inv_1_Y_026:48 inv_1_Y_026:49 743.137043
61 inv_1_Y_026:49 u12:B 0
62 inv_1_Y_026:46 inv_1_Y_026:50 557.352782
63 inv_1_Y_026:50 inv_1_Y_026:51 743.137043
64 inv_1_Y_026:51 inv_1_Y_026:52 743.137043
65 inv_1_Y_026:52 inv_1_Y_026:53 743.137043
66 inv_1_Y_026:53 u13:B 0
67 inv_1_Y_026:50 inv_1_Y_026:54 557.352782
68 inv_1_Y_026:54 inv_1_Y_026:55 743.137043
69 inv_1_Y_026:55 inv_1_Y_026:56 743.137043
70 inv_1_Y_026:56 inv_1_Y_026:57 743.137043
71 inv_1_Y_026:57 u14:A 0
72 inv_1_Y_026:54 inv_1_Y_026:58 557.352782
73 inv_1_Y_026:58 inv_1_Y_026:59 743.137043
74 inv_1_Y_026:59 inv_1_Y_026:60 743.137043
75 inv_1_Y_026:60 inv_1_Y_026:61 743.137043
76 inv_1_Y_026:61 u15:A 0
77 inv_1_Y_026:58 inv_1_Y_026:62 557.352782
78 inv_1_Y_026:62 inv_1_Y_026:63 743.137043
79 inv_1_Y_026:63 inv_1_Y_026:64 743.137043
80 inv_1_Y_026:64 inv_1_Y_026:65 743.137043
81 inv_1_Y_026:65 u16:A 0
*END
