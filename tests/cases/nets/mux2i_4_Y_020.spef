// Written by abceff nets -seed 1
// Case net mux2i_4_Y_020: mux2i_4 Y driving a comb of fanout 32 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "mux2i_4_Y_020"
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

*D_NET mux2i_4_Y_020 94.0598999
*CONN
*I u0:Y O *D sky130_fd_sc_hd__mux2i_4
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*I u3:B I *D sky130_fd_sc_hd__nand2_1
*I u4:B I *D sky130_fd_sc_hd__nand2_1
*I u5:B I *D sky130_fd_sc_hd__xnor2_1
*I u6:B I *D sky130_fd_sc_hd__nand2_1
*I u7:B I *D sky130_fd_sc_hd__xnor2_1
*I u8:B I *D sky130_fd_sc_hd__nand2_1
*I u9:B I *D sky130_fd_sc_hd__xnor2_1
*I u10:B I *D sky130_fd_sc_hd__xnor2_1
*I u11:A I *D sky130_fd_sc_hd__xnor2_1
*I u12:A I *D sky130_fd_sc_hd__xnor2_1
*I u13:B I *D sky130_fd_sc_hd__nand2_1
*I u14:B I *D sky130_fd_sc_hd__xnor2_1
*I u15:A I *D sky130_fd_sc_hd__xnor2_1
*I u16:B I *D sky130_fd_sc_hd__nand2_1
*I u17:A I *D sky130_fd_sc_hd__nand2_1
*I u18:C I *D sky130_fd_sc_hd__nand3_1
*I u19:B I *D sky130_fd_sc_hd__nand2_1
*I u20:A I *D sky130_fd_sc_hd__nand3_1
*I u21:B I *D sky130_fd_sc_hd__nand3_1
*I u22:A I *D sky130_fd_sc_hd__nand2_1
*I u23:A I *D sky130_fd_sc_hd__xnor2_1
*I u24:A I *D sky130_fd_sc_hd__xnor2_1
*I u25:B I *D sky130_fd_sc_hd__xnor2_1
*I u26:B I *D sky130_fd_sc_hd__xnor2_1
*I u27:B I *D sky130_fd_sc_hd__nand2_1
*I u28:B I *D sky130_fd_sc_hd__xnor2_1
*I u29:A I *D sky130_fd_sc_hd__xnor2_1
*I u30:A I *D sky130_fd_sc_hd__nand2_1
*I u31:B I *D sky130_fd_sc_hd__nand2_1
*I u32:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 mux2i_4_Y_020:1 0.163298437
2 mux2i_4_Y_020:2 0.762059374
3 mux2i_4_Y_020:3 0.870924999
4 mux2i_4_Y_020:4 0.870924999
5 mux2i_4_Y_020:5 0.4354625
6 mux2i_4_Y_020:6 0.762059374
7 mux2i_4_Y_020:7 0.870924999
8 mux2i_4_Y_020:8 0.870924999
9 mux2i_4_Y_020:9 0.4354625
10 mux2i_4_Y_020:10 0.762059374
11 mux2i_4_Y_020:11 0.870924999
12 mux2i_4_Y_020:12 0.870924999
13 mux2i_4_Y_020:13 0.4354625
14 mux2i_4_Y_020:14 0.762059374
15 mux2i_4_Y_020:15 0.870924999
16 mux2i_4_Y_020:16 0.870924999
17 mux2i_4_Y_020:17 0.4354625
18 mux2i_4_Y_020:18 0.762059374
19 mux2i_4_Y_020:19 0.870924999
20 mux2i_4_Y_020:20 0.870924999
21 mux2i_4_Y_020:21 0.4354625
22 mux2i_4_Y_020:22 0.762059374
23 mux2i_4_Y_020:23 0.870924999
24 mux2i_4_Y_020:24 0.870924999
25 mux2i_4_Y_020:25 0.4354625
26 mux2i_4_Y_020:26 0.762059374
27 mux2i_4_Y_020:27 0.870924999
28 mux2i_4_Y_020:28 0.870924999
29 mux2i_4_Y_020:29 0.4354625
30 mux2i_4_Y_020:30 0.762059374
31 mux2i_4_Y_020:31 0.870924999
32 mux2i_4_Y_020:32 0.870924999
33 mux2i_4_Y_020:33 0.4354625
34 mux2i_4_Y_020:34 0.762059374
35 mux2i_4_Y_020:35 0.870924999
36 mux2i_4_Y_020:36 0.870924999
37 mux2i_4_Y_020:37 0.4354625
38 mux2i_4_Y_020:38 0.762059374
39 mux2i_4_Y_020:39 0.870924999
40 mux2i_4_Y_020:40 0.870924999
41 mux2i_4_Y_020:41 0.4354625
42 mux2i_4_Y_020:42 0.762059374
43 mux2i_4_Y_020:43 0.870924999
44 mux2i_4_Y_020:44 0.870924999
45 mux2i_4_Y_020:45 0.4354625
46 mux2i_4_Y_020:46 0.762059374
47 mux2i_4_Y_020:47 0.870924999
48 mux2i_4_Y_020:48 0.870924999
49 mux2i_4_Y_020:49 0.4354625
50 mux2i_4_Y_020:50 0.762059374
51 mux2i_4_Y_020:51 0.870924999
52 mux2i_4_Y_020:52 0.870924999
53 mux2i_4_Y_020:53 0.4354625
54 mux2i_4_Y_020:54 0.762059374
55 mux2i_4_Y_020:55 0.870924999
56 mux2i_4_Y_020:56 0.870924999
57 mux2i_4_Y_020:57 0.4354625
58 mux2i_4_Y_020:58 0.762059374
59 mux2i_4_Y_020:59 0.870924999
60 mux2i_4_Y_020:60 0.870924999
61 mux2i_4_Y_020:61 0.4354625
62 mux2i_4_Y_020:62 0.762059374
63 mux2i_4_Y_020:63 0.870924999
64 mux2i_4_Y_020:64 0.870924999
65 mux2i_4_Y_020:65 0.4354625
66 mux2i_4_Y_020:66 0.762059374
67 mux2i_4_Y_020:67 0.870924999
68 mux2i_4_Y_020:68 0.870924999
69 mux2i_4_Y_020:69 0.4354625
70 mux2i_4_Y_020:70 0.762059374
71 mux2i_4_Y_020:71 0.870924999
72 mux2i_4_Y_020:72 0.870924999
73 mux2i_4_Y_020:73 0.4354625
74 mux2i_4_Y_020:74 0.762059374
75 mux2i_4_Y_020:75 0.870924999
76 mux2i_4_Y_020:76 0.870924999
77 mux2i_4_Y_020:77 0.4354625
78 mux2i_4_Y_020:78 0.762059374
79 mux2i_4_Y_020:79 0.870924999
80 mux2i_4_Y_020:80 0.870924999
81 mux2i_4_Y_020:81 0.4354625
82 mux2i_4_Y_020:82 0.762059374
83 mux2i_4_Y_020:83 0.870924999
84 mux2i_4_Y_020:84 0.870924999
85 mux2i_4_Y_020:85 0.4354625
86 mux2i_4_Y_020:86 0.762059374
87 mux2i_4_Y_020:87 0.870924999
88 mux2i_4_Y_020:88 0.870924999
89 mux2i_4_Y_020:89 0.4354625
90 mux2i_4_Y_020:90 0.762059374
91 mux2i_4_Y_020:91 0.870924999
92 mux2i_4_Y_020:92 0.870924999
93 mux2i_4_Y_020:93 0.4354625
94 mux2i_4_Y_020:94 0.762059374
95 mux2i_4_Y_020:95 0.870924999
96 mux2i_4_Y_020:96 0.870924999
97 mux2i_4_Y_020:97 0.4354625
98 mux2i_4_Y_020:98 0.762059374
99 mux2i_4_Y_020:99 0.870924999
100 mux2i_4_Y_020:100 0.870924999
101 mux2i_4_Y_020:101 0.4354625
102 mux2i_4_Y_020:102 0.762059374
103 mux2i_4_Y_020:103 0.870924999
104 mux2i_4_Y_020:104 0.870924999
105 mux2i_4_Y_020:105 0.4354625
106 mux2i_4_Y_020:106 0.762059374
107 mux2i_4_Y_020:107 0.870924999
108 mux2i_4_Y_020:108 0.870924999
109 mux2i_4_Y_020:109 0.4354625
110 mux2i_4_Y_020:110 0.762059374
111 mux2i_4_Y_020:111 0.870924999
112 mux2i_4_Y_020:112 0.870924999
113 mux2i_4_Y_020:113 0.4354625
114 mux2i_4_Y_020:114 0.762059374
115 mux2i_4_Y_020:115 0.870924999
116 mux2i_4_Y_020:116 0.870924999
117 mux2i_4_Y_020:117 0.4354625
118 mux2i_4_Y_020:118 0.762059374
119 mux2i_4_Y_020:119 0.870924999
120 mux2i_4_Y_020:120 0.870924999
121 mux2i_4_Y_020:121 0.4354625
122 mux2i_4_Y_020:122 0.762059374
123 mux2i_4_Y_020:123 0.870924999
124 mux2i_4_Y_020:124 0.870924999
125 mux2i_4_Y_020:125 0.4354625
126 mux2i_4_Y_020:126 0.598760937
127 mux2i_4_Y_020:127 0.870924999
128 mux2i_4_Y_020:128 0.870924999
129 mux2i_4_Y_020:129 0.4354625
*RES
1 u0:Y mux2i_4_Y_020:1 0
2 mux2i_4_Y_020:1 mux2i_4_Y_020:2 280.455526
3 mux2i_4_Y_020:2 mux2i_4_Y_020:3 747.881404
4 mux2i_4_Y_020:3 mux2i_4_Y_020:4 747.881404
5 mux2i_4_Y_020:4 mux2i_4_Y_020:5 747.881404
6 mux2i_4_Y_020:5 u1:B 0
7 mux2i_4_Y_020:2 mux2i_4_Y_020:6 280.455526
8 mux2i_4_Y_020:6 mux2i_4_Y_020:7 747.881404
9 mux2i_4_Y_020:7 mux2i_4_Y_020:8 747.881404
10 mux2i_4_Y_020:8 mux2i_4_Y_020:9 747.881404
11 mux2i_4_Y_020:9 u2:B 0
12 mux2i_4_Y_020:6 mux2i_4_Y_020:10 280.455526
13 mux2i_4_Y_020:10 mux2i_4_Y_020:11 747.881404
14 mux2i_4_Y_020:11 mux2i_4_Y_020:12 747.881404
15 mux2i_4_Y_020:12 mux2i_4_Y_020:13 747.881404
16 mux2i_4_Y_020:13 u3:B 0
17 mux2i_4_Y_020:10 mux2i_4_Y_020:14 280.455526
18 mux2i_4_Y_020:14 mux2i_4_Y_020:15 747.881404
19 mux2i_4_Y_020:15 mux2i_4_Y_020:16 747.881404
20 mux2i_4_Y_020:16 mux2i_4_Y_020:17 747.881404
21 mux2i_4_Y_020:17 u4:B 0
22 mux2i_4_Y_020:14 mux2i_4_Y_020:18 280.455526
23 mux2i_4_Y_020:18 mux2i_4_Y_020:19 747.881404
24 mux2i_4_Y_020:19 mux2i_4_Y_020:20 747.881404
25 mux2i_4_Y_020:20 mux2i_4_Y_020:21 747.881404
26 mux2i_4_Y_020:21 u5:B 0
27 mux2i_4_Y_020:18 mux2i_4_Y_020:22 280.455526
28 mux2i_4_Y_020:22 mux2i_4_Y_020:23 747.881404
29 mux2i_4_Y_020:23 mux2i_4_Y_020:24 747.881404
30 mux2i_4_Y_020:24 mux2i_4_Y_020:25 747.881404
31 mux2i_4_Y_020:25 u6:B 0
32 mux2i_4_Y_020:22 mux2i_4_Y_020:26 280.455526
33 mux2i_4_Y_020:26 mux2i_4_Y_020:27 747.881404
34 mux2i_4_Y_020:27 mux2i_4_Y_020:28 747.881404
35 mux2i_4_Y_020:28 mux2i_4_Y_020:29 747.881404
36 mux2i_4_Y_020:29 u7:B 0
37 mux2i_4_Y_020:26 mux2i_4_Y_020:30 280.455526
38 mux2i_4_Y_020:30 mux2i_4_Y_020:31 747.881404
39 mux2i_4_Y_020:31 mux2i_4_Y_020:32 747.881404
40 mux2i_4_Y_020:32 mux2i_4_Y_020:33 747.881404
41 mux2i_4_Y_020:33 u8:B 0
42 mux2i_4_Y_020:30 mux2i_4_Y_020:34 280.455526
43 mux2i_4_Y_020:34 mux2i_4_Y_020:35 747.881404
44 mux2i_4_Y_020:35 mux2i_4_Y_020:36 747.881404
45 mux2i_4_Y_020:36 mux2i_4_Y_020:37 747.881404
46 mux2i_4_Y_020:37 u9:B 0
47 mux2i_4_Y_020:34 mux2i_4_Y_020:38 280.455526
48 mux2i_4_Y_020:38 mux2i_4_Y_020:39 747.881404
49 mux2i_4_Y_020:39 mux2i_4_Y_020:40 747.881404
50 mux2i_4_Y_020:40 mux2i_4_Y_020:41 747.881404
51 mux2i_4_Y_020:41 u10:B 0
52 mux2i_4_Y_020:38 mux2i_4_Y_020:42 280.455526
53 mux2i_4_Y_020:42 mux2i_4_Y_020:43 747.881404
54 mux2i_4_Y_020:43 mux2i_4_Y_020:44 747.881404
55 mux2i_4_Y_020:44 mux2i_4_Y_020:45 747.881404
56 mux2i_4_Y_020:45 u11:A 0
57 mux2i_4_Y_020:42 mux2i_4_Y_020:46 280.455526
58 mux2i_4_Y_020:46 mux2i_4_Y_020:47 747.881404
59 mux2i_4_Y_020:47 mux2i_4_Y_020:48 747.881404
60 mux2i_4_Y_020:48 mux2i_4_Y_020:49 747.881404
61 mux2i_4_Y_020:49 u12:A 0
62 mux2i_4_Y_020:46 mux2i_4_Y_020:50 280.455526
63 mux2i_4_Y_020:50 mux2i_4_Y_020:51 747.881404
64 mux2i_4_Y_020:51 mux2i_4_Y_020:52 747.881404
65 mux2i_4_Y_020:52 mux2i_4_Y_020:53 747.881404
66 mux2i_4_Y_020:53 u13:B 0
67 mux2i_4_Y_020:50 mux2i_4_Y_020:54 280.455526
68 mux2i_4_Y_020:54 mux2i_4_Y_020:55 747.881404
69 mux2i_4_Y_020:55 mux2i_4_Y_020:56 747.881404
70 mux2i_4_Y_020:56 mux2i_4_Y_020:57 747.881404
71 mux2i_4_Y_020:57 u14:B 0
72 mux2i_4_Y_020:54 mux2i_4_Y_020:58 280.455526
73 mux2i_4_Y_020:58 mux2i_4_Y_020:59 747.881404
74 mux2i_4_Y_020:59 mux2i_4_Y_020:60 747.881404
75 mux2i_4_Y_020:60 mux2i_4_Y_020:61 747.881404
76 mux2i_4_Y_020:61 u15:A 0
77 mux2i_4_Y_020:58 mux2i_4_Y_020:62 280.455526
78 mux2i_4_Y_020:62 mux2i_4_Y_020:63 747.881404
79 mux2i_4_Y_020:63 mux2i_4_Y_020:64 747.881404
80 mux2i_4_Y_020:64 mux2i_4_Y_020:65 747.881404
81 mux2i_4_Y_020:65 u16:B 0
82 mux2i_4_Y_020:62 mux2i_4_Y_020:66 280.455526
83 mux2i_4_Y_020:66 mux2i_4_Y_020:67 747.881404
84 mux2i_4_Y_020:67 mux2i_4_Y_020:68 747.881404
85 mux2i_4_Y_020:68 mux2i_4_Y_020:69 747.881404
86 mux2i_4_Y_020:69 u17:A 0
87 mux2i_4_Y_020:66 mux2i_4_Y_020:70 280.455526
88 mux2i_4_Y_020:70 mux2i_4_Y_020:71 747.881404
89 mux2i_4_Y_020:71 mux2i_4_Y_020:72 747.881404
90 mux2i_4_Y_020:72 mux2i_4_Y_020:73 747.881404
91 mux2i_4_Y_020:73 u18:C 0
92 mux2i_4_Y_020:70 mux2i_4_Y_020:74 280.455526
93 mux2i_4_Y_020:74 mux2i_4_Y_020:75 747.881404
94 mux2i_4_Y_020:75 mux2i_4_Y_020:76 747.881404
95 mux2i_4_Y_020:76 mux2i_4_Y_020:77 747.881404
96 mux2i_4_Y_020:77 u19:B 0
97 mux2i_4_Y_020:74 mux2i_4_Y_020:78 280.455526
98 mux2i_4_Y_020:78 mux2i_4_Y_020:79 747.881404
99 mux2i_4_Y_020:79 mux2i_4_Y_020:80 747.881404
100 mux2i_4_Y_020:80 mux2i_4_Y_020:81 747.881404
101 mux2i_4_Y_020:81 u20:A 0
102 mux2i_4_Y_020:78 mux2i_4_Y_020:82 280.455526
103 mux2i_4_Y_020:82 mux2i_4_Y_020:83 747.881404
104 mux2i_4_Y_020:83 mux2i_4_Y_020:84 747.881404
105 mux2i_4_Y_020:84 mux2i_4_Y_020:85 747.881404
106 mux2i_4_Y_020:85 u21:B 0
107 mux2i_4_Y_020:82 mux2i_4_Y_020:86 280.455526
108 mux2i_4_Y_020:86 mux2i_4_Y_020:87 747.881404
109 mux2i_4_Y_020:87 mux2i_4_Y_020:88 747.881404
110 mux2i_4_Y_020:88 mux2i_4_Y_020:89 747.881404
111 mux2i_4_Y_020:89 u22:A 0
112 mux2i_4_Y_020:86 mux2i_4_Y_020:90 280.455526
113 mux2i_4_Y_020:90 mux2i_4_Y_020:91 747.881404
114 mux2i_4_Y_020:91 mux2i_4_Y_020:92 747.881404
115 mux2i_4_Y_020:92 mux2i_4_Y_020:93 747.881404
116 mux2i_4_Y_020:93 u23:A 0
117 mux2i_4_Y_020:90 mux2i_4_Y_020:94 280.455526
118 mux2i_4_Y_020:94 mux2i_4_Y_020:95 747.881404
119 mux2i_4_Y_020:95 mux2i_4_Y_020:96 747.881404
120 mux2i_4_Y_020:96 mux2i_4_Y_020:97 747.881404
121 mux2i_4_Y_020:97 u24:A 0
122 mux2i_4_Y_020:94 mux2i_4_Y_020:98 280.455526
123 mux2i_4_Y_020:98 mux2i_4_Y_020:99 747.881404
124 mux2i_4_Y_020:99 mux2i_4_Y_020:100 747.881404
125 mux2i_4_Y_020:100 mux2i_4_Y_020:101 747.881404
126 mux2i_4_Y_020:101 u25:B 0
127 mux2i_4_Y_020:98 mux2i_4_Y_020:102 280.455526
128 mux2i_4_Y_020:102 mux2i_4_Y_020:103 747.881404
129 mux2i_4_Y_020:103 mux2i_4_Y_020:104 747.881404
130 mux2i_4_Y_020:104 mux2i_4_Y_020:105 747.881404
131 mux2i_4_Y_020:105 u26:B 0
132 mux2i_4_Y_020:102 mux2i_4_Y_020:106 280.455526
133 mux2i_4_Y_020:106 mux2i_4_Y_020:107 747.881404
134 mux2i_4_Y_020:107 mux2i_4_Y_020:108 747.881404
135 mux2i_4_Y_020:108 mux2i_4_Y_020:109 747.881404
136 mux2i_4_Y_020:109 u27:B 0
137 mux2i_4_Y_020:106 mux2i_4_Y_020:110 280.455526
138 mux2i_4_Y_020:110 mux2i_4_Y_020:111 747.881404
139 mux2i_4_Y_020:111 mux2i_4_Y_020:112 747.881404
140 mux2i_4_Y_020:112 mux2i_4_Y_020:113 747.881404
141 mux2i_4_Y_020:113 u28:B 0
142 mux2i_4_Y_020:110 mux2i_4_Y_020:114 280.455526
143 mux2i_4_Y_020:114 mux2i_4_Y_020:115 747.881404
144 mux2i_4_Y_020:115 mux2i_4_Y_020:116 747.881404
145 mux2i_4_Y_020:116 mux2i_4_Y_020:117 747.881404
146 mux2i_4_Y_020:117 u29:A 0
147 mux2i_4_Y_020:114 mux2i_4_Y_020:118 280.455526
148 mux2i_4_Y_020:118 mux2i_4_Y_020:119 747.881404
149 mux2i_4_Y_020:119 mux2i_4_Y_020:120 747.881404
150 mux2i_4_Y_020:120 mux2i_4_Y_020:121 747.881404
151 mux2i_4_Y_020:121 u30:A 0
152 mux2i_4_Y_020:118 mux2i_4_Y_020:122 280.455526
153 mux2i_4_Y_020:122 mux2i_4_Y_020:123 747.881404
154 mux2i_4_Y_020:123 mux2i_4_Y_020:124 747.881404
155 mux2i_4_Y_020:124 mux2i_4_Y_020:125 747.881404
156 mux2i_4_Y_020:125 u31:B 0
157 mux2i_4_Y_020:122 mux2i_4_Y_020:126 280.455526
158 mux2i_4_Y_020:126 mux2i_4_Y_020:127 747.881404
159 mux2i_4_Y_020:127 mux2i_4_Y_020:128 747.881404
160 mux2i_4_Y_020:128 mux2i_4_Y_020:129 747.881404
161 mux2i_4_Y_020:129 u32:B 0
*END
