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

*D_NET nand3_1_Y_002 44.1276769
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
1 nand3_1_Y_002:1 0.315197692
2 nand3_1_Y_002:2 0.630395384
3 nand3_1_Y_002:3 0.630395384
4 nand3_1_Y_002:4 0.630395384
5 nand3_1_Y_002:5 0.630395384
6 nand3_1_Y_002:6 0.840527179
7 nand3_1_Y_002:7 0.525329487
8 nand3_1_Y_002:8 0.525329487
9 nand3_1_Y_002:9 0.787994231
10 nand3_1_Y_002:10 0.525329487
11 nand3_1_Y_002:11 0.525329487
12 nand3_1_Y_002:12 0.656661859
13 nand3_1_Y_002:13 0.393997115
14 nand3_1_Y_002:14 0.590995673
15 nand3_1_Y_002:15 0.393997115
16 nand3_1_Y_002:16 0.590995673
17 nand3_1_Y_002:17 0.196998558
18 nand3_1_Y_002:18 0.196998558
19 nand3_1_Y_002:19 0.393997115
20 nand3_1_Y_002:20 0.590995673
21 nand3_1_Y_002:21 0.196998558
22 nand3_1_Y_002:22 0.196998558
23 nand3_1_Y_002:23 0.393997115
24 nand3_1_Y_002:24 0.590995673
25 nand3_1_Y_002:25 0.393997115
26 nand3_1_Y_002:26 0.590995673
27 nand3_1_Y_002:27 0.196998558
28 nand3_1_Y_002:28 0.196998558
29 nand3_1_Y_002:29 0.393997115
30 nand3_1_Y_002:30 0.590995673
31 nand3_1_Y_002:31 0.196998558
32 nand3_1_Y_002:32 0.196998558
33 nand3_1_Y_002:33 0.525329487
34 nand3_1_Y_002:34 0.525329487
35 nand3_1_Y_002:35 0.656661859
36 nand3_1_Y_002:36 0.393997115
37 nand3_1_Y_002:37 0.590995673
38 nand3_1_Y_002:38 0.393997115
39 nand3_1_Y_002:39 0.590995673
40 nand3_1_Y_002:40 0.196998558
41 nand3_1_Y_002:41 0.196998558
42 nand3_1_Y_002:42 0.393997115
43 nand3_1_Y_002:43 0.590995673
44 nand3_1_Y_002:44 0.196998558
45 nand3_1_Y_002:45 0.196998558
46 nand3_1_Y_002:46 0.393997115
47 nand3_1_Y_002:47 0.590995673
48 nand3_1_Y_002:48 0.393997115
49 nand3_1_Y_002:49 0.590995673
50 nand3_1_Y_002:50 0.196998558
51 nand3_1_Y_002:51 0.196998558
52 nand3_1_Y_002:52 0.393997115
53 nand3_1_Y_002:53 0.590995673
54 nand3_1_Y_002:54 0.196998558
55 nand3_1_Y_002:55 0.196998558
56 nand3_1_Y_002:56 0.525329487
57 nand3_1_Y_002:57 0.525329487
58 nand3_1_Y_002:58 0.787994231
59 nand3_1_Y_002:59 0.525329487
60 nand3_1_Y_002:60 0.525329487
61 nand3_1_Y_002:61 0.656661859
62 nand3_1_Y_002:62 0.393997115
63 nand3_1_Y_002:63 0.590995673
64 nand3_1_Y_002:64 0.393997115
65 nand3_1_Y_002:65 0.590995673
66 nand3_1_Y_002:66 0.196998558
67 nand3_1_Y_002:67 0.196998558
68 nand3_1_Y_002:68 0.393997115
69 nand3_1_Y_002:69 0.590995673
70 nand3_1_Y_002:70 0.196998558
71 nand3_1_Y_002:71 0.196998558
72 nand3_1_Y_002:72 0.393997115
73 nand3_1_Y_002:73 0.590995673
74 nand3_1_Y_002:74 0.393997115
75 nand3_1_Y_002:75 0.590995673
76 nand3_1_Y_002:76 0.196998558
77 nand3_1_Y_002:77 0.196998558
78 nand3_1_Y_002:78 0.393997115
79 nand3_1_Y_002:79 0.590995673
80 nand3_1_Y_002:80 0.196998558
81 nand3_1_Y_002:81 0.196998558
82 nand3_1_Y_002:82 0.525329487
83 nand3_1_Y_002:83 0.525329487
84 nand3_1_Y_002:84 0.656661859
85 nand3_1_Y_002:85 0.393997115
86 nand3_1_Y_002:86 0.590995673
87 nand3_1_Y_002:87 0.393997115
88 nand3_1_Y_002:88 0.590995673
89 nand3_1_Y_002:89 0.196998558
90 nand3_1_Y_002:90 0.196998558
91 nand3_1_Y_002:91 0.393997115
92 nand3_1_Y_002:92 0.590995673
93 nand3_1_Y_002:93 0.196998558
94 nand3_1_Y_002:94 0.196998558
95 nand3_1_Y_002:95 0.393997115
96 nand3_1_Y_002:96 0.590995673
97 nand3_1_Y_002:97 0.393997115
98 nand3_1_Y_002:98 0.590995673
99 nand3_1_Y_002:99 0.196998558
100 nand3_1_Y_002:100 0.196998558
101 nand3_1_Y_002:101 0.393997115
102 nand3_1_Y_002:102 0.590995673
103 nand3_1_Y_002:103 0.196998558
104 nand3_1_Y_002:104 0.196998558
*RES
1 u0:Y nand3_1_Y_002:1 0
2 nand3_1_Y_002:1 nand3_1_Y_002:2 7.22626249
3 nand3_1_Y_002:2 nand3_1_Y_002:3 7.22626249
4 nand3_1_Y_002:3 nand3_1_Y_002:4 7.22626249
5 nand3_1_Y_002:4 nand3_1_Y_002:5 7.22626249
6 nand3_1_Y_002:5 nand3_1_Y_002:6 7.22626249
7 nand3_1_Y_002:6 nand3_1_Y_002:7 6.02188541
8 nand3_1_Y_002:7 nand3_1_Y_002:8 6.02188541
9 nand3_1_Y_002:8 nand3_1_Y_002:9 6.02188541
10 nand3_1_Y_002:9 nand3_1_Y_002:10 6.02188541
11 nand3_1_Y_002:10 nand3_1_Y_002:11 6.02188541
12 nand3_1_Y_002:11 nand3_1_Y_002:12 6.02188541
13 nand3_1_Y_002:12 nand3_1_Y_002:13 4.51641406
14 nand3_1_Y_002:13 nand3_1_Y_002:14 4.51641406
15 nand3_1_Y_002:14 nand3_1_Y_002:15 4.51641406
16 nand3_1_Y_002:15 nand3_1_Y_002:16 4.51641406
17 nand3_1_Y_002:16 nand3_1_Y_002:17 4.51641406
18 nand3_1_Y_002:17 u1:B 0
19 nand3_1_Y_002:16 nand3_1_Y_002:18 4.51641406
20 nand3_1_Y_002:18 u2:A 0
21 nand3_1_Y_002:14 nand3_1_Y_002:19 4.51641406
22 nand3_1_Y_002:19 nand3_1_Y_002:20 4.51641406
23 nand3_1_Y_002:20 nand3_1_Y_002:21 4.51641406
24 nand3_1_Y_002:21 u3:B 0
25 nand3_1_Y_002:20 nand3_1_Y_002:22 4.51641406
26 nand3_1_Y_002:22 u4:A 0
27 nand3_1_Y_002:12 nand3_1_Y_002:23 4.51641406
28 nand3_1_Y_002:23 nand3_1_Y_002:24 4.51641406
29 nand3_1_Y_002:24 nand3_1_Y_002:25 4.51641406
30 nand3_1_Y_002:25 nand3_1_Y_002:26 4.51641406
31 nand3_1_Y_002:26 nand3_1_Y_002:27 4.51641406
32 nand3_1_Y_002:27 u5:B 0
33 nand3_1_Y_002:26 nand3_1_Y_002:28 4.51641406
34 nand3_1_Y_002:28 u6:B 0
35 nand3_1_Y_002:24 nand3_1_Y_002:29 4.51641406
36 nand3_1_Y_002:29 nand3_1_Y_002:30 4.51641406
37 nand3_1_Y_002:30 nand3_1_Y_002:31 4.51641406
38 nand3_1_Y_002:31 u7:B 0
39 nand3_1_Y_002:30 nand3_1_Y_002:32 4.51641406
40 nand3_1_Y_002:32 u8:B 0
41 nand3_1_Y_002:9 nand3_1_Y_002:33 6.02188541
42 nand3_1_Y_002:33 nand3_1_Y_002:34 6.02188541
43 nand3_1_Y_002:34 nand3_1_Y_002:35 6.02188541
44 nand3_1_Y_002:35 nand3_1_Y_002:36 4.51641406
45 nand3_1_Y_002:36 nand3_1_Y_002:37 4.51641406
46 nand3_1_Y_002:37 nand3_1_Y_002:38 4.51641406
47 nand3_1_Y_002:38 nand3_1_Y_002:39 4.51641406
48 nand3_1_Y_002:39 nand3_1_Y_002:40 4.51641406
49 nand3_1_Y_002:40 u9:B 0
50 nand3_1_Y_002:39 nand3_1_Y_002:41 4.51641406
51 nand3_1_Y_002:41 u10:A 0
52 nand3_1_Y_002:37 nand3_1_Y_002:42 4.51641406
53 nand3_1_Y_002:42 nand3_1_Y_002:43 4.51641406
54 nand3_1_Y_002:43 nand3_1_Y_002:44 4.51641406
55 nand3_1_Y_002:44 u11:B 0
56 nand3_1_Y_002:43 nand3_1_Y_002:45 4.51641406
57 nand3_1_Y_002:45 u12:B 0
58 nand3_1_Y_002:35 nand3_1_Y_002:46 4.51641406
59 nand3_1_Y_002:46 nand3_1_Y_002:47 4.51641406
60 nand3_1_Y_002:47 nand3_1_Y_002:48 4.51641406
61 nand3_1_Y_002:48 nand3_1_Y_002:49 4.51641406
62 nand3_1_Y_002:49 nand3_1_Y_002:50 4.51641406
63 nand3_1_Y_002:50 u13:A 0
64 nand3_1_Y_002:49 nand3_1_Y_002:51 4.51641406
65 nand3_1_Y_002:51 u14:A 0
66 nand3_1_Y_002:47 nand3_1_Y_002:52 4.51641406
67 nand3_1_Y_002:52 nand3_1_Y_002:53 4.51641406
68 nand3_1_Y_002:53 nand3_1_Y_002:54 4.51641406
69 nand3_1_Y_002:54 u15:A 0
70 nand3_1_Y_002:53 nand3_1_Y_002:55 4.51641406
71 nand3_1_Y_002:55 u16:A 0
72 nand3_1_Y_002:6 nand3_1_Y_002:56 6.02188541
73 nand3_1_Y_002:56 nand3_1_Y_002:57 6.02188541
74 nand3_1_Y_002:57 nand3_1_Y_002:58 6.02188541
75 nand3_1_Y_002:58 nand3_1_Y_002:59 6.02188541
76 nand3_1_Y_002:59 nand3_1_Y_002:60 6.02188541
77 nand3_1_Y_002:60 nand3_1_Y_002:61 6.02188541
78 nand3_1_Y_002:61 nand3_1_Y_002:62 4.51641406
79 nand3_1_Y_002:62 nand3_1_Y_002:63 4.51641406
80 nand3_1_Y_002:63 nand3_1_Y_002:64 4.51641406
81 nand3_1_Y_002:64 nand3_1_Y_002:65 4.51641406
82 nand3_1_Y_002:65 nand3_1_Y_002:66 4.51641406
83 nand3_1_Y_002:66 u17:B 0
84 nand3_1_Y_002:65 nand3_1_Y_002:67 4.51641406
85 nand3_1_Y_002:67 u18:B 0
86 nand3_1_Y_002:63 nand3_1_Y_002:68 4.51641406
87 nand3_1_Y_002:68 nand3_1_Y_002:69 4.51641406
88 nand3_1_Y_002:69 nand3_1_Y_002:70 4.51641406
89 nand3_1_Y_002:70 u19:B 0
90 nand3_1_Y_002:69 nand3_1_Y_002:71 4.51641406
91 nand3_1_Y_002:71 u20:B 0
92 nand3_1_Y_002:61 nand3_1_Y_002:72 4.51641406
93 nand3_1_Y_002:72 nand3_1_Y_002:73 4.51641406
94 nand3_1_Y_002:73 nand3_1_Y_002:74 4.51641406
95 nand3_1_Y_002:74 nand3_1_Y_002:75 4.51641406
96 nand3_1_Y_002:75 nand3_1_Y_002:76 4.51641406
97 nand3_1_Y_002:76 u21:A 0
98 nand3_1_Y_002:75 nand3_1_Y_002:77 4.51641406
99 nand3_1_Y_002:77 u22:B 0
100 nand3_1_Y_002:73 nand3_1_Y_002:78 4.51641406
101 nand3_1_Y_002:78 nand3_1_Y_002:79 4.51641406
102 nand3_1_Y_002:79 nand3_1_Y_002:80 4.51641406
103 nand3_1_Y_002:80 u23:B 0
104 nand3_1_Y_002:79 nand3_1_Y_002:81 4.51641406
105 nand3_1_Y_002:81 u24:B 0
106 nand3_1_Y_002:58 nand3_1_Y_002:82 6.02188541
107 nand3_1_Y_002:82 nand3_1_Y_002:83 6.02188541
108 nand3_1_Y_002:83 nand3_1_Y_002:84 6.02188541
109 nand3_1_Y_002:84 nand3_1_Y_002:85 4.51641406
110 nand3_1_Y_002:85 nand3_1_Y_002:86 4.51641406
111 nand3_1_Y_002:86 nand3_1_Y_002:87 4.51641406
112 nand3_1_Y_002:87 nand3_1_Y_002:88 4.51641406
113 nand3_1_Y_002:88 nand3_1_Y_002:89 4.51641406
114 nand3_1_Y_002:89 u25:A 0
115 nand3_1_Y_002:88 nand3_1_Y_002:90 4.51641406
116 nand3_1_Y_002:90 u26:A 0
117 nand3_1_Y_002:86 nand3_1_Y_002:91 4.51641406
118 nand3_1_Y_002:91 nand3_1_Y_002:92 4.51641406
119 nand3_1_Y_002:92 nand3_1_Y_002:93 4.51641406
120 nand3_1_Y_002:93 u27:B 0
121 nand3_1_Y_002:92 nand3_1_Y_002:94 4.51641406
122 nand3_1_Y_002:94 u28:A 0
123 nand3_1_Y_002:84 nand3_1_Y_002:95 4.51641406
124 nand3_1_Y_002:95 nand3_1_Y_002:96 4.51641406
125 nand3_1_Y_002:96 nand3_1_Y_002:97 4.51641406
126 nand3_1_Y_002:97 nand3_1_Y_002:98 4.51641406
127 nand3_1_Y_002:98 nand3_1_Y_002:99 4.51641406
128 nand3_1_Y_002:99 u29:A 0
129 nand3_1_Y_002:98 nand3_1_Y_002:100 4.51641406
130 nand3_1_Y_002:100 u30:A 0
131 nand3_1_Y_002:96 nand3_1_Y_002:101 4.51641406
132 nand3_1_Y_002:101 nand3_1_Y_002:102 4.51641406
133 nand3_1_Y_002:102 nand3_1_Y_002:103 4.51641406
134 nand3_1_Y_002:103 u31:A 0
135 nand3_1_Y_002:102 nand3_1_Y_002:104 4.51641406
136 nand3_1_Y_002:104 u32:A 0
*END
