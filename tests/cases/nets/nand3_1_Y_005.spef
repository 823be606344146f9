// Written by abceff nets -seed 1
// Case net nand3_1_Y_005: nand3_1 Y driving a htree of fanout 35 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand3_1_Y_005"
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

*D_NET nand3_1_Y_005 31.1049984
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand3_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*I u3:B I *D sky130_fd_sc_hd__xnor2_1
*I u4:B I *D sky130_fd_sc_hd__nand2_1
*I u5:A I *D sky130_fd_sc_hd__nand2_1
*I u6:B I *D sky130_fd_sc_hd__xnor2_1
*I u7:B I *D sky130_fd_sc_hd__xnor2_1
*I u8:A I *D sky130_fd_sc_hd__nand2_1
*I u9:B I *D sky130_fd_sc_hd__xnor2_1
*I u10:B I *D sky130_fd_sc_hd__nand2_1
*I u11:A I *D sky130_fd_sc_hd__nand2_1
*I u12:A I *D sky130_fd_sc_hd__nand2_1
*I u13:B I *D sky130_fd_sc_hd__nand3_1
*I u14:A I *D sky130_fd_sc_hd__nand2_1
*I u15:A I *D sky130_fd_sc_hd__nand2_1
*I u16:A I *D sky130_fd_sc_hd__nand3_1
*I u17:A I *D sky130_fd_sc_hd__xnor2_1
*I u18:A I *D sky130_fd_sc_hd__xnor2_1
*I u19:B I *D sky130_fd_sc_hd__xnor2_1
*I u20:B I *D sky130_fd_sc_hd__xnor2_1
*I u21:B I *D sky130_fd_sc_hd__nand2_1
*I u22:B I *D sky130_fd_sc_hd__xnor2_1
*I u23:B I *D sky130_fd_sc_hd__nand2_1
*I u24:B I *D sky130_fd_sc_hd__xnor2_1
*I u25:A I *D sky130_fd_sc_hd__xnor2_1
*I u26:B I *D sky130_fd_sc_hd__nand2_1
*I u27:A I *D sky130_fd_sc_hd__nand2_1
*I u28:B I *D sky130_fd_sc_hd__xnor2_1
*I u29:B I *D sky130_fd_sc_hd__nand2_1
*I u30:A I *D sky130_fd_sc_hd__xnor2_1
*I u31:A I *D sky130_fd_sc_hd__xnor2_1
*I u32:A I *D sky130_fd_sc_hd__xnor2_1
*I u33:A I *D sky130_fd_sc_hd__nand2_1
*I u34:B I *D sky130_fd_sc_hd__nand3_1
*I u35:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 nand3_1_Y_005:1 0.351468909
2 nand3_1_Y_005:2 0.702937818
3 nand3_1_Y_005:3 0.702937818
4 nand3_1_Y_005:4 0.878672272
5 nand3_1_Y_005:5 0.527203363
6 nand3_1_Y_005:6 0.790805045
7 nand3_1_Y_005:7 0.527203363
8 nand3_1_Y_005:8 0.790805045
9 nand3_1_Y_005:9 0.790805045
10 nand3_1_Y_005:10 0.527203363
11 nand3_1_Y_005:11 0.395402522
12 nand3_1_Y_005:12 0.131800841
13 nand3_1_Y_005:13 0.131800841
14 nand3_1_Y_005:14 0.131800841
15 nand3_1_Y_005:15 0.527203363
16 nand3_1_Y_005:16 0.131800841
17 nand3_1_Y_005:17 0.131800841
18 nand3_1_Y_005:18 0.790805045
19 nand3_1_Y_005:19 0.527203363
20 nand3_1_Y_005:20 0.131800841
21 nand3_1_Y_005:21 0.131800841
22 nand3_1_Y_005:22 0.527203363
23 nand3_1_Y_005:23 0.131800841
24 nand3_1_Y_005:24 0.131800841
25 nand3_1_Y_005:25 0.527203363
26 nand3_1_Y_005:26 0.790805045
27 nand3_1_Y_005:27 0.790805045
28 nand3_1_Y_005:28 0.527203363
29 nand3_1_Y_005:29 0.395402522
30 nand3_1_Y_005:30 0.131800841
31 nand3_1_Y_005:31 0.131800841
32 nand3_1_Y_005:32 0.131800841
33 nand3_1_Y_005:33 0.527203363
34 nand3_1_Y_005:34 0.131800841
35 nand3_1_Y_005:35 0.131800841
36 nand3_1_Y_005:36 0.790805045
37 nand3_1_Y_005:37 0.527203363
38 nand3_1_Y_005:38 0.131800841
39 nand3_1_Y_005:39 0.131800841
40 nand3_1_Y_005:40 0.527203363
41 nand3_1_Y_005:41 0.131800841
42 nand3_1_Y_005:42 0.131800841
43 nand3_1_Y_005:43 0.527203363
44 nand3_1_Y_005:44 0.790805045
45 nand3_1_Y_005:45 0.527203363
46 nand3_1_Y_005:46 0.790805045
47 nand3_1_Y_005:47 0.790805045
48 nand3_1_Y_005:48 0.527203363
49 nand3_1_Y_005:49 0.395402522
50 nand3_1_Y_005:50 0.131800841
51 nand3_1_Y_005:51 0.131800841
52 nand3_1_Y_005:52 0.131800841
53 nand3_1_Y_005:53 0.527203363
54 nand3_1_Y_005:54 0.131800841
55 nand3_1_Y_005:55 0.131800841
56 nand3_1_Y_005:56 0.790805045
57 nand3_1_Y_005:57 0.527203363
58 nand3_1_Y_005:58 0.131800841
59 nand3_1_Y_005:59 0.131800841
60 nand3_1_Y_005:60 0.527203363
61 nand3_1_Y_005:61 0.131800841
62 nand3_1_Y_005:62 0.131800841
63 nand3_1_Y_005:63 0.527203363
64 nand3_1_Y_005:64 0.790805045
65 nand3_1_Y_005:65 0.790805045
66 nand3_1_Y_005:66 0.527203363
67 nand3_1_Y_005:67 0.131800841
68 nand3_1_Y_005:68 0.131800841
69 nand3_1_Y_005:69 0.527203363
70 nand3_1_Y_005:70 0.131800841
71 nand3_1_Y_005:71 0.131800841
72 nand3_1_Y_005:72 0.790805045
73 nand3_1_Y_005:73 0.527203363
74 nand3_1_Y_005:74 0.131800841
75 nand3_1_Y_005:75 0.131800841
76 nand3_1_Y_005:76 0.527203363
77 nand3_1_Y_005:77 0.131800841
78 nand3_1_Y_005:78 0.131800841
*RES
1 u0:Y nand3_1_Y_005:1 0
2 nand3_1_Y_005:1 nand3_1_Y_005:2 603.627319
3 nand3_1_Y_005:2 nand3_1_Y_005:3 603.627319
4 nand3_1_Y_005:3 nand3_1_Y_005:4 603.627319
5 nand3_1_Y_005:4 nand3_1_Y_005:5 452.720489
6 nand3_1_Y_005:5 nand3_1_Y_005:6 452.720489
7 nand3_1_Y_005:6 nand3_1_Y_005:7 452.720489
8 nand3_1_Y_005:7 nand3_1_Y_005:8 452.720489
9 nand3_1_Y_005:8 nand3_1_Y_005:9 452.720489
10 nand3_1_Y_005:9 nand3_1_Y_005:10 452.720489
11 nand3_1_Y_005:10 nand3_1_Y_005:11 226.360244
12 nand3_1_Y_005:11 nand3_1_Y_005:12 226.360244
13 nand3_1_Y_005:12 u1:A 0
14 nand3_1_Y_005:11 nand3_1_Y_005:13 226.360244
15 nand3_1_Y_005:13 u2:B 0
16 nand3_1_Y_005:10 nand3_1_Y_005:14 226.360244
17 nand3_1_Y_005:14 u3:B 0
18 nand3_1_Y_005:9 nand3_1_Y_005:15 452.720489
19 nand3_1_Y_005:15 nand3_1_Y_005:16 226.360244
20 nand3_1_Y_005:16 u4:B 0
21 nand3_1_Y_005:15 nand3_1_Y_005:17 226.360244
22 nand3_1_Y_005:17 u5:A 0
23 nand3_1_Y_005:8 nand3_1_Y_005:18 452.720489
24 nand3_1_Y_005:18 nand3_1_Y_005:19 452.720489
25 nand3_1_Y_005:19 nand3_1_Y_005:20 226.360244
26 nand3_1_Y_005:20 u6:B 0
27 nand3_1_Y_005:19 nand3_1_Y_005:21 226.360244
28 nand3_1_Y_005:21 u7:B 0
29 nand3_1_Y_005:18 nand3_1_Y_005:22 452.720489
30 nand3_1_Y_005:22 nand3_1_Y_005:23 226.360244
31 nand3_1_Y_005:23 u8:A 0
32 nand3_1_Y_005:22 nand3_1_Y_005:24 226.360244
33 nand3_1_Y_005:24 u9:B 0
34 nand3_1_Y_005:6 nand3_1_Y_005:25 452.720489
35 nand3_1_Y_005:25 nand3_1_Y_005:26 452.720489
36 nand3_1_Y_005:26 nand3_1_Y_005:27 452.720489
37 nand3_1_Y_005:27 nand3_1_Y_005:28 452.720489
38 nand3_1_Y_005:28 nand3_1_Y_005:29 226.360244
39 nand3_1_Y_005:29 nand3_1_Y_005:30 226.360244
40 nand3_1_Y_005:30 u10:B 0
41 nand3_1_Y_005:29 nand3_1_Y_005:31 226.360244
42 nand3_1_Y_005:31 u11:A 0
43 nand3_1_Y_005:28 nand3_1_Y_005:32 226.360244
44 nand3_1_Y_005:32 u12:A 0
45 nand3_1_Y_005:27 nand3_1_Y_005:33 452.720489
46 nand3_1_Y_005:33 nand3_1_Y_005:34 226.360244
47 nand3_1_Y_005:34 u13:B 0
48 nand3_1_Y_005:33 nand3_1_Y_005:35 226.360244
49 nand3_1_Y_005:35 u14:A 0
50 nand3_1_Y_005:26 nand3_1_Y_005:36 452.720489
51 nand3_1_Y_005:36 nand3_1_Y_005:37 452.720489
52 nand3_1_Y_005:37 nand3_1_Y_005:38 226.360244
53 nand3_1_Y_005:38 u15:A 0
54 nand3_1_Y_005:37 nand3_1_Y_005:39 226.360244
55 nand3_1_Y_005:39 u16:A 0
56 nand3_1_Y_005:36 nand3_1_Y_005:40 452.720489
57 nand3_1_Y_005:40 nand3_1_Y_005:41 226.360244
58 nand3_1_Y_005:41 u17:A 0
59 nand3_1_Y_005:40 nand3_1_Y_005:42 226.360244
60 nand3_1_Y_005:42 u18:A 0
61 nand3_1_Y_005:4 nand3_1_Y_005:43 452.720489
62 nand3_1_Y_005:43 nand3_1_Y_005:44 452.720489
63 nand3_1_Y_005:44 nand3_1_Y_005:45 452.720489
64 nand3_1_Y_005:45 nand3_1_Y_005:46 452.720489
65 nand3_1_Y_005:46 nand3_1_Y_005:47 452.720489
66 nand3_1_Y_005:47 nand3_1_Y_005:48 452.720489
67 nand3_1_Y_005:48 nand3_1_Y_005:49 226.360244
68 nand3_1_Y_005:49 nand3_1_Y_005:50 226.360244
69 nand3_1_Y_005:50 u19:B 0
70 nand3_1_Y_005:49 nand3_1_Y_005:51 226.360244
71 nand3_1_Y_005:51 u20:B 0
72 nand3_1_Y_005:48 nand3_1_Y_005:52 226.360244
73 nand3_1_Y_005:52 u21:B 0
74 nand3_1_Y_005:47 nand3_1_Y_005:53 452.720489
75 nand3_1_Y_005:53 nand3_1_Y_005:54 226.360244
76 nand3_1_Y_005:54 u22:B 0
77 nand3_1_Y_005:53 nand3_1_Y_005:55 226.360244
78 nand3_1_Y_005:55 u23:B 0
79 nand3_1_Y_005:46 nand3_1_Y_005:56 452.720489
80 nand3_1_Y_005:56 nand3_1_Y_005:57 452.720489
81 nand3_1_Y_005:57 nand3_1_Y_005:58 226.360244
82 nand3_1_Y_005:58 u24:B 0
83 nand3_1_Y_005:57 nand3_1_Y_005:59 226.360244
84 nand3_1_Y_005:59 u25:A 0
85 nand3_1_Y_005:56 nand3_1_Y_005:60 452.720489
86 nand3_1_Y_005:60 nand3_1_Y_005:61 226.360244
87 nand3_1_Y_005:61 u26:B 0
88 nand3_1_Y_005:60 nand3_1_Y_005:62 226.360244
89 nand3_1_Y_005:62 u27:A 0
90 nand3_1_Y_005:44 nand3_1_Y_005:63 452.720489
91 nand3_1_Y_005:63 nand3_1_Y_005:64 452.720489
92 nand3_1_Y_005:64 nand3_1_Y_005:65 452.720489
93 nand3_1_Y_005:65 nand3_1_Y_005:66 452.720489
94 nand3_1_Y_005:66 nand3_1_Y_005:67 226.360244
95 nand3_1_Y_005:67 u28:B 0
96 nand3_1_Y_005:66 nand3_1_Y_005:68 226.360244
97 nand3_1_Y_005:68 u29:B 0
98 nand3_1_Y_005:65 nand3_1_Y_005:69 452.720489
99 nand3_1_Y_005:69 nand3_1_Y_005:70 226.360244
100 nand3_1_Y_005:70 u30:A 0
101 nand3_1_Y_005:69 nand3_1_Y_005:71 226.360244
102 nand3_1_Y_005:71 u31:A 0
103 nand3_1_Y_005:64 nand3_1_Y_005:72 452.720489
104 nand3_1_Y_005:72 nand3_1_Y_005:73 452.720489
105 nand3_1_Y_005:73 nand3_1_Y_005:74 226.360244
106 nand3_1_Y_005:74 u32:A 0
107 nand3_1_Y_005:73 nand3_1_Y_005:75 226.360244
108 nand3_1_Y_005:75 u33:A 0
109 nand3_1_Y_005:72 nand3_1_Y_005:76 452.720489
110 nand3_1_Y_005:76 nand3_1_Y_005:77 226.360244
111 nand3_1_Y_005:77 u34:B 0
112 nand3_1_Y_005:76 nand3_1_Y_005:78 226.360244
113 nand3_1_Y_005:78 u35:A 0
*END
