// Written by abceff nets -seed 1
// Case net mux2i_4_Y_018: mux2i_4 Y driving a comb of fanout 35 in met2
*SPEF "IEEE 1481-1998"
*DESIGN "mux2i_4_Y_018"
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

*D_NET mux2i_4_Y_018 38.8863533
*CONN
*I u0:Y O *D sky130_fd_sc_hd__mux2i_4
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*I u3:A I *D sky130_fd_sc_hd__xnor2_1
*I u4:B I *D sky130_fd_sc_hd__nand3_1
*I u5:A I *D sky130_fd_sc_hd__nand2_1
*I u6:B I *D sky130_fd_sc_hd__xnor2_1
*I u7:B I *D sky130_fd_sc_hd__xnor2_1
*I u8:A I *D sky130_fd_sc_hd__xnor2_1
*I u9:B I *D sky130_fd_sc_hd__xnor2_1
*I u10:A I *D sky130_fd_sc_hd__xnor2_1
*I u11:A I *D sky130_fd_sc_hd__xnor2_1
*I u12:A I *D sky130_fd_sc_hd__nand2_1
*I u13:A I *D sky130_fd_sc_hd__xnor2_1
*I u14:B I *D sky130_fd_sc_hd__nand2_1
*I u15:A I *D sky130_fd_sc_hd__nand2_1
*I u16:C I *D sky130_fd_sc_hd__nand3_1
*I u17:A I *D sky130_fd_sc_hd__nand3_1
*I u18:B I *D sky130_fd_sc_hd__xnor2_1
*I u19:B I *D sky130_fd_sc_hd__xnor2_1
*I u20:B I *D sky130_fd_sc_hd__xnor2_1
*I u21:A I *D sky130_fd_sc_hd__nand2_1
*I u22:B I *D sky130_fd_sc_hd__xnor2_1
*I u23:B I *D sky130_fd_sc_hd__nand2_1
*I u24:B I *D sky130_fd_sc_hd__nand2_1
*I u25:A I *D sky130_fd_sc_hd__nand2_1
*I u26:B I *D sky130_fd_sc_hd__xnor2_1
*I u27:B I *D sky130_fd_sc_hd__xnor2_1
*I u28:A I *D sky130_fd_sc_hd__xnor2_1
*I u29:B I *D sky130_fd_sc_hd__xnor2_1
*I u30:A I *D sky130_fd_sc_hd__xnor2_1
*I u31:A I *D sky130_fd_sc_hd__nand2_1
*I u32:B I *D sky130_fd_sc_hd__xnor2_1
*I u33:B I *D sky130_fd_sc_hd__xnor2_1
*I u34:B I *D sky130_fd_sc_hd__xnor2_1
*I u35:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 mux2i_4_Y_018:1 0.0569763419
2 mux2i_4_Y_018:2 0.363224179
3 mux2i_4_Y_018:3 0.498542991
4 mux2i_4_Y_018:4 0.249271496
5 mux2i_4_Y_018:5 0.363224179
6 mux2i_4_Y_018:6 0.498542991
7 mux2i_4_Y_018:7 0.249271496
8 mux2i_4_Y_018:8 0.363224179
9 mux2i_4_Y_018:9 0.498542991
10 mux2i_4_Y_018:10 0.249271496
11 mux2i_4_Y_018:11 0.363224179
12 mux2i_4_Y_018:12 0.498542991
13 mux2i_4_Y_018:13 0.249271496
14 mux2i_4_Y_018:14 0.363224179
15 mux2i_4_Y_018:15 0.498542991
16 mux2i_4_Y_018:16 0.249271496
17 mux2i_4_Y_018:17 0.363224179
18 mux2i_4_Y_018:18 0.498542991
19 mux2i_4_Y_018:19 0.249271496
20 mux2i_4_Y_018:20 0.363224179
21 mux2i_4_Y_018:21 0.498542991
22 mux2i_4_Y_018:22 0.249271496
23 mux2i_4_Y_018:23 0.363224179
24 mux2i_4_Y_018:24 0.498542991
25 mux2i_4_Y_018:25 0.249271496
26 mux2i_4_Y_018:26 0.363224179
27 mux2i_4_Y_018:27 0.498542991
28 mux2i_4_Y_018:28 0.249271496
29 mux2i_4_Y_018:29 0.363224179
30 mux2i_4_Y_018:30 0.498542991
31 mux2i_4_Y_018:31 0.249271496
32 mux2i_4_Y_018:32 0.363224179
33 mux2i_4_Y_018:33 0.498542991
34 mux2i_4_Y_018:34 0.249271496
35 mux2i_4_Y_018:35 0.363224179
36 mux2i_4_Y_018:36 0.498542991
37 mux2i_4_Y_018:37 0.249271496
38 mux2i_4_Y_018:38 0.363224179
39 mux2i_4_Y_018:39 0.498542991
40 mux2i_4_Y_018:40 0.249271496
41 mux2i_4_Y_018:41 0.363224179
42 mux2i_4_Y_018:42 0.498542991
43 mux2i_4_Y_018:43 0.249271496
44 mux2i_4_Y_018:44 0.363224179
45 mux2i_4_Y_018:45 0.498542991
46 mux2i_4_Y_018:46 0.249271496
47 mux2i_4_Y_018:47 0.363224179
48 mux2i_4_Y_018:48 0.498542991
49 mux2i_4_Y_018:49 0.249271496
50 mux2i_4_Y_018:50 0.363224179
51 mux2i_4_Y_018:51 0.498542991
52 mux2i_4_Y_018:52 0.249271496
53 mux2i_4_Y_018:53 0.363224179
54 mux2i_4_Y_018:54 0.498542991
55 mux2i_4_Y_018:55 0.249271496
56 mux2i_4_Y_018:56 0.363224179
57 mux2i_4_Y_018:57 0.498542991
58 mux2i_4_Y_018:58 0.249271496
59 mux2i_4_Y_018:59 0.363224179
60 mux2i_4_Y_018:60 0.498542991
61 mux2i_4_Y_018:61 0.249271496
62 mux2i_4_Y_018:62 0.363224179
63 mux2i_4_Y_018:63 0.498542991
64 mux2i_4_Y_018:64 0.249271496
65 mux2i_4_Y_018:65 0.363224179
66 mux2i_4_Y_018:66 0.498542991
67 mux2i_4_Y_018:67 0.249271496
68 mux2i_4_Y_018:68 0.363224179
69 mux2i_4_Y_018:69 0.498542991
70 mux2i_4_Y_018:70 0.249271496
71 mux2i_4_Y_018:71 0.363224179
72 mux2i_4_Y_018:72 0.498542991
73 mux2i_4_Y_018:73 0.249271496
74 mux2i_4_Y_018:74 0.363224179
75 mux2i_4_Y_018:75 0.498542991
76 mux2i_4_Y_018:76 0.249271496
77 mux2i_4_Y_018:77 0.363224179
78 mux2i_4_Y_018:78 0.498542991
79 mux2i_4_Y_018:79 0.249271496
80 mux2i_4_Y_018:80 0.363224179
81 mux2i_4_Y_018:81 0.498542991
82 mux2i_4_Y_018:82 0.249271496
83 mux2i_4_Y_018:83 0.363224179
84 mux2i_4_Y_018:84 0.498542991
85 mux2i_4_Y_018:85 0.249271496
86 mux2i_4_Y_018:86 0.363224179
87 mux2i_4_Y_018:87 0.498542991
88 mux2i_4_Y_018:88 0.249271496
89 mux2i_4_Y_018:89 0.363224179
90 mux2i_4_Y_018:90 0.498542991
91 mux2i_4_Y_018:91 0.249271496
92 mux2i_4_Y_018:92 0.363224179
93 mux2i_4_Y_018:93 0.498542991
94 mux2i_4_Y_018:94 0.249271496
95 mux2i_4_Y_018:95 0.363224179
96 mux2i_4_Y_018:96 0.498542991
97 mux2i_4_Y_018:97 0.249271496
98 mux2i_4_Y_018:98 0.363224179
99 mux2i_4_Y_018:99 0.498542991
100 mux2i_4_Y_018:100 0.249271496
101 mux2i_4_Y_018:101 0.363224179
102 mux2i_4_Y_018:102 0.498542991
103 mux2i_4_Y_018:103 0.249271496
104 mux2i_4_Y_018:104 0.306247838
105 mux2i_4_Y_018:105 0.498542991
106 mux2i_4_Y_018:106 0.249271496
*RES
1 u0:Y mux2i_4_Y_018:1 0
2 mux2i_4_Y_018:1 mux2i_4_Y_018:2 1.30624688
3 mux2i_4_Y_018:2 mux2i_4_Y_018:3 5.7148301
4 mux2i_4_Y_018:3 mux2i_4_Y_018:4 5.7148301
5 mux2i_4_Y_018:4 u1:B 0
6 mux2i_4_Y_018:2 mux2i_4_Y_018:5 1.30624688
7 mux2i_4_Y_018:5 mux2i_4_Y_018:6 5.7148301
8 mux2i_4_Y_018:6 mux2i_4_Y_018:7 5.7148301
9 mux2i_4_Y_018:7 u2:A 0
10 mux2i_4_Y_018:5 mux2i_4_Y_018:8 1.30624688
11 mux2i_4_Y_018:8 mux2i_4_Y_018:9 5.7148301
12 mux2i_4_Y_018:9 mux2i_4_Y_018:10 5.7148301
13 mux2i_4_Y_018:10 u3:A 0
14 mux2i_4_Y_018:8 mux2i_4_Y_018:11 1.30624688
15 mux2i_4_Y_018:11 mux2i_4_Y_018:12 5.7148301
16 mux2i_4_Y_018:12 mux2i_4_Y_018:13 5.7148301
17 mux2i_4_Y_018:13 u4:B 0
18 mux2i_4_Y_018:11 mux2i_4_Y_018:14 1.30624688
19 mux2i_4_Y_018:14 mux2i_4_Y_018:15 5.7148301
20 mux2i_4_Y_018:15 mux2i_4_Y_018:16 5.7148301
21 mux2i_4_Y_018:16 u5:A 0
22 mux2i_4_Y_018:14 mux2i_4_Y_018:17 1.30624688
23 mux2i_4_Y_018:17 mux2i_4_Y_018:18 5.7148301
24 mux2i_4_Y_018:18 mux2i_4_Y_018:19 5.7148301
25 mux2i_4_Y_018:19 u6:B 0
26 mux2i_4_Y_018:17 mux2i_4_Y_018:20 1.30624688
27 mux2i_4_Y_018:20 mux2i_4_Y_018:21 5.7148301
28 mux2i_4_Y_018:21 mux2i_4_Y_018:22 5.7148301
29 mux2i_4_Y_018:22 u7:B 0
30 mux2i_4_Y_018:20 mux2i_4_Y_018:23 1.30624688
31 mux2i_4_Y_018:23 mux2i_4_Y_018:24 5.7148301
32 mux2i_4_Y_018:24 mux2i_4_Y_018:25 5.7148301
33 mux2i_4_Y_018:25 u8:A 0
34 mux2i_4_Y_018:23 mux2i_4_Y_018:26 1.30624688
35 mux2i_4_Y_018:26 mux2i_4_Y_018:27 5.7148301
36 mux2i_4_Y_018:27 mux2i_4_Y_018:28 5.7148301
37 mux2i_4_Y_018:28 u9:B 0
38 mux2i_4_Y_018:26 mux2i_4_Y_018:29 1.30624688
39 mux2i_4_Y_018:29 mux2i_4_Y_018:30 5.7148301
40 mux2i_4_Y_018:30 mux2i_4_Y_018:31 5.7148301
41 mux2i_4_Y_018:31 u10:A 0
42 mux2i_4_Y_018:29 mux2i_4_Y_018:32 1.30624688
43 mux2i_4_Y_018:32 mux2i_4_Y_018:33 5.7148301
44 mux2i_4_Y_018:33 mux2i_4_Y_018:34 5.7148301
45 mux2i_4_Y_018:34 u11:A 0
46 mux2i_4_Y_018:32 mux2i_4_Y_018:35 1.30624688
47 mux2i_4_Y_018:35 mux2i_4_Y_018:36 5.7148301
48 mux2i_4_Y_018:36 mux2i_4_Y_018:37 5.7148301
49 mux2i_4_Y_018:37 u12:A 0
50 mux2i_4_Y_018:35 mux2i_4_Y_018:38 1.30624688
51 mux2i_4_Y_018:38 mux2i_4_Y_018:39 5.7148301
52 mux2i_4_Y_018:39 mux2i_4_Y_018:40 5.7148301
53 mux2i_4_Y_018:40 u13:A 0
54 mux2i_4_Y_018:38 mux2i_4_Y_018:41 1.30624688
55 mux2i_4_Y_018:41 mux2i_4_Y_018:42 5.7148301
56 mux2i_4_Y_018:42 mux2i_4_Y_018:43 5.7148301
57 mux2i_4_Y_018:43 u14:B 0
58 mux2i_4_Y_018:41 mux2i_4_Y_018:44 1.30624688
59 mux2i_4_Y_018:44 mux2i_4_Y_018:45 5.7148301
60 mux2i_4_Y_018:45 mux2i_4_Y_018:46 5.7148301
61 mux2i_4_Y_018:46 u15:A 0
62 mux2i_4_Y_018:44 mux2i_4_Y_018:47 1.30624688
63 mux2i_4_Y_018:47 mux2i_4_Y_018:48 5.7148301
64 mux2i_4_Y_018:48 mux2i_4_Y_018:49 5.7148301
65 mux2i_4_Y_018:49 u16:C 0
66 mux2i_4_Y_018:47 mux2i_4_Y_018:50 1.30624688
67 mux2i_4_Y_018:50 mux2i_4_Y_018:51 5.7148301
68 mux2i_4_Y_018:51 mux2i_4_Y_018:52 5.7148301
69 mux2i_4_Y_018:52 u17:A 0
70 mux2i_4_Y_018:50 mux2i_4_Y_018:53 1.30624688
71 mux2i_4_Y_018:53 mux2i_4_Y_018:54 5.7148301
72 mux2i_4_Y_018:54 mux2i_4_Y_018:55 5.7148301
73 mux2i_4_Y_018:55 u18:B 0
74 mux2i_4_Y_018:53 mux2i_4_Y_018:56 1.30624688
75 mux2i_4_Y_018:56 mux2i_4_Y_018:57 5.7148301
76 mux2i_4_Y_018:57 mux2i_4_Y_018:58 5.7148301
77 mux2i_4_Y_018:58 u19:B 0
78 mux2i_4_Y_018:56 mux2i_4_Y_018:59 1.30624688
79 mux2i_4_Y_018:59 mux2i_4_Y_018:60 5.7148301
80 mux2i_4_Y_018:60 mux2i_4_Y_018:61 5.7148301
81 mux2i_4_Y_018:61 u20:B 0
82 mux2i_4_Y_018:59 mux2i_4_Y_018:62 1.30624688
83 mux2i_4_Y_018:62 mux2i_4_Y_018:63 5.7148301
84 mux2i_4_Y_018:63 mux2i_4_Y_018:64 5.7148301
85 mux2i_4_Y_018:64 u21:A 0
86 mux2i_4_Y_018:62 mux2i_4_Y_018:65 1.30624688
87 mux2i_4_Y_018:65 mux2i_4_Y_018:66 5.7148301
88 mux2i_4_Y_018:66 mux2i_4_Y_018:67 5.7148301
89 mux2i_4_Y_018:67 u22:B 0
90 mux2i_4_Y_018:65 mux2i_4_Y_018:68 1.30624688
91 mux2i_4_Y_018:68 mux2i_4_Y_018:69 5.7148301
92 mux2i_4_Y_018:69 mux2i_4_Y_018:70 5.7148301
93 mux2i_4_Y_018:70 u23:B 0
94 mux2i_4_Y_018:68 mux2i_4_Y_018:71 1.30624688
95 mux2i_4_Y_018:71 mux2i_4_Y_018:72 5.7148301
96 mux2i_4_Y_018:72 mux2i_4_Y_018:73 5.7148301
97 mux2i_4_Y_018:73 u24:B 0
98 mux2i_4_Y_018:71 mux2i_4_Y_018:74 1.30624688
99 mux2i_4_Y_018:74 mux2i_4_Y_018:75 5.7148301
100 mux2i_4_Y_018:75 mux2i_4_Y_018:76 5.7148301
101 mux2i_4_Y_018:76 u25:A 0
102 mux2i_4_Y_018:74 mux2i_4_Y_018:77 1.30624688
103 mux2i_4_Y_018:77 mux2i_4_Y_018:78 5.7148301
104 mux2i_4_Y_018:78 mux2i_4_Y_018:79 5.7148301
105 mux2i_4_Y_018:79 u26:B 0
106 mux2i_4_Y_018:77 mux2i_4_Y_018:80 1.30624688
107 mux2i_4_Y_018:80 mux2i_4_Y_018:81 5.7148301
108 mux2i_4_Y_018:81 mux2i_4_Y_018:82 5.7148301
109 mux2i_4_Y_018:82 u27:B 0
110 mux2i_4_Y_018:80 mux2i_4_Y_018:83 1.30624688
111 mux2i_4_Y_018:83 mux2i_4_Y_018:84 5.7148301
112 mux2i_4_Y_018:84 mux2i_4_Y_018:85 5.7148301
113 mux2i_4_Y_018:85 u28:A 0
114 mux2i_4_Y_018:83 mux2i_4_Y_018:86 1.30624688
115 mux2i_4_Y_018:86 mux2i_4_Y_018:87 5.7148301
116 mux2i_4_Y_018:87 mux2i_4_Y_018:88 5.7148301
117 mux2i_4_Y_018:88 u29:B 0
118 mux2i_4_Y_018:86 mux2i_4_Y_018:89 1.30624688
119 mux2i_4_Y_018:89 mux2i_4_Y_018:90 5.7148301
120 mux2i_4_Y_018:90 mux2i_4_Y_018:91 5.7148301
121 mux2i_4_Y_018:91 u30:A 0
122 mux2i_4_Y_018:89 mux2i_4_Y_018:92 1.30624688
123 mux2i_4_Y_018:92 mux2i_4_Y_018:93 5.7148301
124 mux2i_4_Y_018:93 mux2i_4_Y_018:94 5.7148301
125 mux2i_4_Y_018:94 u31:A 0
126 mux2i_4_Y_018:92 mux2i_4_Y_018:95 1.30624688
127 mux2i_4_Y_018:95 mux2i_4_Y_018:96 5.7148301
128 mux2i_4_Y_018:96 mux2i_4_Y_018:97 5.7148301
129 mux2i_4_Y_018:97 u32:B 0
130 mux2i_4_Y_018:95 mux2i_4_Y_018:98 1.30624688
131 mux2i_4_Y_018:98 mux2i_4_Y_018:99 5.7148301
132 mux2i_4_Y_018:99 mux2i_4_Y_018:100 5.7148301
133 mux2i_4_Y_018:100 u33:B 0
134 mux2i_4_Y_018:98 mux2i_4_Y_018:101 1.30624688
135 mux2i_4_Y_018:101 mux2i_4_Y_018:102 5.7148301
136 mux2i_4_Y_018:102 mux2i_4_Y_018:103 5.7148301
137 mux2i_4_Y_018:103 u34:B 0
138 mux2i_4_Y_018:101 mux2i_4_Y_018:104 1.30624688
139 mux2i_4_Y_018:104 mux2i_4_Y_018:105 5.7148301
140 mux2i_4_Y_018:105 mux2i_4_Y_018:106 5.7148301
141 mux2i_4_Y_018:106 u35:A 0
*END
