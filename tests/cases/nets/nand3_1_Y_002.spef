// Written by abceff nets -seed 1
// Case net nand3_1_Y_002: nand3_1 Y driving a htree of fanout 32 in met2
*SPEF "IEEE 1481-1998"
*DESIGN "nand3_1_Y_002"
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

*D_NET nand3_1_Y_002 22.4013645
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand3_1
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*I u3:B I *D sky130_fd_sc_hd__nand2_1
*I u4:A I *D sky130_fd_sc_hd__xnor2_1
*I u5:B I *D sky130_fd_sc_hd__nand3_1
*I u6:B I *D sky130_fd_sc_hd__nand2_1
*I u7:B I *D sky130_fd_sc_hd__nand2_1
*I u8:B I *D sky130_fd_sc_hd__nand2_1
*I u9:B I *D sky130_fd_sc_hd__nand2_1
*I u10:A I *D sky130_fd_sc_hd__nand2_1
*I u11:B I *D sky130_fd_sc_hd__nand2_1
*I u12:B I *D sky130_fd_sc_hd__nand2_1
*I u13:A I *D sky130_fd_sc_hd__nand3_1
*I u14:A I *D sky130_fd_sc_hd__xnor2_1
*I u15:A I *D sky130_fd_sc_hd__xnor2_1
*I u16:A I *D sky130_fd_sc_hd__xnor2_1
*I u17:B I *D sky130_fd_sc_hd__xnor2_1
*I u18:B I *D sky130_fd_sc_hd__xnor2_1
*I u19:B I *D sky130_fd_sc_hd__xnor2_1
*I u20:B I *D sky130_fd_sc_hd__nand2_1
*I u21:A I *D sky130_fd_sc_hd__nand2_1
*I u22:B I *D sky130_fd_sc_hd__nand2_1
*I u23:B I *D sky130_fd_sc_hd__xnor2_1
*I u24:B I *D sky130_fd_sc_hd__xnor2_1
*I u25:A I *D sky130_fd_sc_hd__nand2_1
*I u26:A I *D sky130_fd_sc_hd__nand2_1
*I u27:B I *D sky130_fd_sc_hd__xnor2_1
*I u28:A I *D sky130_fd_sc_hd__xnor2_1
*I u29:A I *D sky130_fd_sc_hd__xnor2_1
*I u30:A I *D sky130_fd_sc_hd__nand2_1
*I u31:A I *D sky130_fd_sc_hd__xnor2_1
*I u32:A I *D sky130_fd_sc_hd__nand3_1
*CAP
1 nand3_1_Y_002:1 0.266682911
2 nand3_1_Y_002:2 0.533365822
3 nand3_1_Y_002:3 0.533365822
4 nand3_1_Y_002:4 0.666707278
5 nand3_1_Y_002:5 0.400024367
6 nand3_1_Y_002:6 0.60003655
7 nand3_1_Y_002:7 0.400024367
8 nand3_1_Y_002:8 0.60003655
9 nand3_1_Y_002:9 0.60003655
10 nand3_1_Y_002:10 0.400024367
11 nand3_1_Y_002:11 0.100006092
12 nand3_1_Y_002:12 0.100006092
13 nand3_1_Y_002:13 0.400024367
14 nand3_1_Y_002:14 0.100006092
15 nand3_1_Y_002:15 0.100006092
16 nand3_1_Y_002:16 0.60003655
17 nand3_1_Y_002:17 0.400024367
18 nand3_1_Y_002:18 0.100006092
19 nand3_1_Y_002:19 0.100006092
20 nand3_1_Y_002:20 0.400024367
21 nand3_1_Y_002:21 0.100006092
22 nand3_1_Y_002:22 0.100006092
23 nand3_1_Y_002:23 0.400024367
24 nand3_1_Y_002:24 0.60003655
25 nand3_1_Y_002:25 0.60003655
26 nand3_1_Y_002:26 0.400024367
27 nand3_1_Y_002:27 0.100006092
28 nand3_1_Y_002:28 0.100006092
29 nand3_1_Y_002:29 0.400024367
30 nand3_1_Y_002:30 0.100006092
31 nand3_1_Y_002:31 0.100006092
32 nand3_1_Y_002:32 0.60003655
33 nand3_1_Y_002:33 0.400024367
34 nand3_1_Y_002:34 0.100006092
35 nand3_1_Y_002:35 0.100006092
36 nand3_1_Y_002:36 0.400024367
37 nand3_1_Y_002:37 0.100006092
38 nand3_1_Y_002:38 0.100006092
39 nand3_1_Y_002:39 0.400024367
40 nand3_1_Y_002:40 0.60003655
41 nand3_1_Y_002:41 0.400024367
42 nand3_1_Y_002:42 0.60003655
43 nand3_1_Y_002:43 0.60003655
44 nand3_1_Y_002:44 0.400024367
45 nand3_1_Y_002:45 0.100006092
46 nand3_1_Y_002:46 0.100006092
47 nand3_1_Y_002:47 0.400024367
48 nand3_1_Y_002:48 0.100006092
49 nand3_1_Y_002:49 0.100006092
50 nand3_1_Y_002:50 0.60003655
51 nand3_1_Y_002:51 0.400024367
52 nand3_1_Y_002:52 0.100006092
53 nand3_1_Y_002:53 0.100006092
54 nand3_1_Y_002:54 0.400024367
55 nand3_1_Y_002:55 0.100006092
56 nand3_1_Y_002:56 0.100006092
57 nand3_1_Y_002:57 0.400024367
58 nand3_1_Y_002:58 0.60003655
59 nand3_1_Y_002:59 0.60003655
60 nand3_1_Y_002:60 0.400024367
61 nand3_1_Y_002:61 0.100006092
62 nand3_1_Y_002:62 0.100006092
63 nand3_1_Y_002:63 0.400024367
64 nand3_1_Y_002:64 0.100006092
65 nand3_1_Y_002:65 0.100006092
66 nand3_1_Y_002:66 0.60003655
67 nand3_1_Y_002:67 0.400024367
68 nand3_1_Y_002:68 0.100006092
69 nand3_1_Y_002:69 0.100006092
70 nand3_1_Y_002:70 0.400024367
71 nand3_1_Y_002:71 0.100006092
72 nand3_1_Y_002:72 0.100006092
*RES
1 u0:Y nand3_1_Y_002:1 0
2 nand3_1_Y_002:1 nand3_1_Y_002:2 6.11400643
3 nand3_1_Y_002:2 nand3_1_Y_002:3 6.11400643
4 nand3_1_Y_002:3 nand3_1_Y_002:4 6.11400643
5 nand3_1_Y_002:4 nand3_1_Y_002:5 4.58550482
6 nand3_1_Y_002:5 nand3_1_Y_002:6 4.58550482
7 nand3_1_Y_002:6 nand3_1_Y_002:7 4.58550482
8 nand3_1_Y_002:7 nand3_1_Y_002:8 4.58550482
9 nand3_1_Y_002:8 nand3_1_Y_002:9 4.58550482
10 nand3_1_Y_002:9 nand3_1_Y_002:10 4.58550482
11 nand3_1_Y_002:10 nand3_1_Y_002:11 2.29275241
12 nand3_1_Y_002:11 u1:B 0
13 nand3_1_Y_002:10 nand3_1_Y_002:12 2.29275241
14 nand3_1_Y_002:12 u2:A 0
15 nand3_1_Y_002:9 nand3_1_Y_002:13 4.58550482
16 nand3_1_Y_002:13 nand3_1_Y_002:14 2.29275241
17 nand3_1_Y_002:14 u3:B 0
18 nand3_1_Y_002:13 nand3_1_Y_002:15 2.29275241
19 nand3_1_Y_002:15 u4:A 0
20 nand3_1_Y_002:8 nand3_1_Y_002:16 4.58550482
21 nand3_1_Y_002:16 nand3_1_Y_002:17 4.58550482
22 nand3_1_Y_002:17 nand3_1_Y_002:18 2.29275241
23 nand3_1_Y_002:18 u5:B 0
24 nand3_1_Y_002:17 nand3_1_Y_002:19 2.29275241
25 nand3_1_Y_002:19 u6:B 0
26 nand3_1_Y_002:16 nand3_1_Y_002:20 4.58550482
27 nand3_1_Y_002:20 nand3_1_Y_002:21 2.29275241
28 nand3_1_Y_002:21 u7:B 0
29 nand3_1_Y_002:20 nand3_1_Y_002:22 2.29275241
30 nand3_1_Y_002:22 u8:B 0
31 nand3_1_Y_002:6 nand3_1_Y_002:23 4.58550482
32 nand3_1_Y_002:23 nand3_1_Y_002:24 4.58550482
33 nand3_1_Y_002:24 nand3_1_Y_002:25 4.58550482
34 nand3_1_Y_002:25 nand3_1_Y_002:26 4.58550482
35 nand3_1_Y_002:26 nand3_1_Y_002:27 2.29275241
36 nand3_1_Y_002:27 u9:B 0
37 nand3_1_Y_002:26 nand3_1_Y_002:28 2.29275241
38 nand3_1_Y_002:28 u10:A 0
39 nand3_1_Y_002:25 nand3_1_Y_002:29 4.58550482
40 nand3_1_Y_002:29 nand3_1_Y_002:30 2.29275241
41 nand3_1_Y_002:30 u11:B 0
42 nand3_1_Y_002:29 nand3_1_Y_002:31 2.29275241
43 nand3_1_Y_002:31 u12:B 0
44 nand3_1_Y_002:24 nand3_1_Y_002:32 4.58550482
45 nand3_1_Y_002:32 nand3_1_Y_002:33 4.58550482
46 nand3_1_Y_002:33 nand3_1_Y_002:34 2.29275241
47 nand3_1_Y_002:34 u13:A 0
48 nand3_1_Y_002:33 nand3_1_Y_002:35 2.29275241
49 nand3_1_Y_002:35 u14:A 0
50 nand3_1_Y_002:32 nand3_1_Y_002:36 4.58550482
51 nand3_1_Y_002:36 nand3_1_Y_002:37 2.29275241
52 nand3_1_Y_002:37 u15:A 0
53 nand3_1_Y_002:36 nand3_1_Y_002:38 2.29275241
54 nand3_1_Y_002:38 u16:A 0
55 nand3_1_Y_002:4 nand3_1_Y_002:39 4.58550482
56 nand3_1_Y_002:39 nand3_1_Y_002:40 4.58550482
57 nand3_1_Y_002:40 nand3_1_Y_002:41 4.58550482
58 nand3_1_Y_002:41 nand3_1_Y_002:42 4.58550482
59 nand3_1_Y_002:42 nand3_1_Y_002:43 4.58550482
60 nand3_1_Y_002:43 nand3_1_Y_002:44 4.58550482
61 nand3_1_Y_002:44 nand3_1_Y_002:45 2.29275241
62 nand3_1_Y_002:45 u17:B 0
63 nand3_1_Y_002:44 nand3_1_Y_002:46 2.29275241
64 nand3_1_Y_002:46 u18:B 0
65 nand3_1_Y_002:43 nand3_1_Y_002:47 4.58550482
66 nand3_1_Y_002:47 nand3_1_Y_002:48 2.29275241
67 nand3_1_Y_002:48 u19:B 0
68 nand3_1_Y_002:47 nand3_1_Y_002:49 2.29275241
69 nand3_1_Y_002:49 u20:B 0
70 nand3_1_Y_002:42 nand3_1_Y_002:50 4.58550482
71 nand3_1_Y_002:50 nand3_1_Y_002:51 4.58550482
72 nand3_1_Y_002:51 nand3_1_Y_002:52 2.29275241
73 nand3_1_Y_002:52 u21:A 0
74 nand3_1_Y_002:51 nand3_1_Y_002:53 2.29275241
75 nand3_1_Y_002:53 u22:B 0
76 nand3_1_Y_002:50 nand3_1_Y_002:54 4.58550482
77 nand3_1_Y_002:54 nand3_1_Y_002:55 2.29275241
78 nand3_1_Y_002:55 u23:B 0
79 nand3_1_Y_002:54 nand3_1_Y_002:56 2.29275241
80 nand3_1_Y_002:56 u24:B 0
81 nand3_1_Y_002:40 nand3_1_Y_002:57 4.58550482
82 nand3_1_Y_002:57 nand3_1_Y_002:58 4.58550482
83 nand3_1_Y_002:58 nand3_1_Y_002:59 4.58550482
84 nand3_1_Y_002:59 nand3_1_Y_002:60 4.58550482
85 nand3_1_Y_002:60 nand3_1_Y_002:61 2.29275241
86 nand3_1_Y_002:61 u25:A 0
87 nand3_1_Y_002:60 nand3_1_Y_002:62 2.29275241
88 nand3_1_Y_002:62 u26:A 0
89 nand3_1_Y_002:59 nand3_1_Y_002:63 4.58550482
90 nand3_1_Y_002:63 nand3_1_Y_002:64 2.29275241
91 nand3_1_Y_002:64 u27:B 0
92 nand3_1_Y_002:63 nand3_1_Y_002:65 2.29275241
93 nand3_1_Y_002:65 u28:A 0
94 nand3_1_Y_002:58 nand3_1_Y_002:66 4.58550482
95 nand3_1_Y_002:66 nand3_1_Y_002:67 4.58550482
96 nand3_1_Y_002:67 nand3_1_Y_002:68 2.29275241
97 nand3_1_Y_002:68 u29:A 0
98 nand3_1_Y_002:67 nand3_1_Y_002:69 2.29275241
99 nand3_1_Y_002:69 u30:A 0
100 nand3_1_Y_002:66 nand3_1_Y_002:70 4.58550482
101 nand3_1_Y_002:70 nand3_1_Y_002:71 2.29275241
102 nand3_1_Y_002:71 u31:A 0
103 nand3_1_Y_002:70 nand3_1_Y_002:72 2.29275241
104 nand3_1_Y_002:72 u32:A 0
*END
