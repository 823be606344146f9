// Written by abceff nets -seed 1
// Case net mux2i_4_Y_023: mux2i_4 Y driving a comb of fanout 32 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "mux2i_4_Y_023"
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

*D_NET mux2i_4_Y_023 104.960717
*CONN
*I u0:Y O *D sky130_fd_sc_hd__mux2i_4
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:C I *D sky130_fd_sc_hd__nand3_1
*I u3:B I *D sky130_fd_sc_hd__nand3_1
*I u4:A I *D sky130_fd_sc_hd__nand2_1
*I u5:A I *D sky130_fd_sc_hd__nand2_1
*I u6:A I *D sky130_fd_sc_hd__nand2_1
*I u7:B I *D sky130_fd_sc_hd__xnor2_1
*I u8:A I *D sky130_fd_sc_hd__xnor2_1
*I u9:B I *D sky130_fd_sc_hd__nand2_1
*I u10:B I *D sky130_fd_sc_hd__nand2_1
*I u11:B I *D sky130_fd_sc_hd__nand3_1
*I u12:B I *D sky130_fd_sc_hd__xnor2_1
*I u13:A I *D sky130_fd_sc_hd__xnor2_1
*I u14:A I *D sky130_fd_sc_hd__xnor2_1
*I u15:B I *D sky130_fd_sc_hd__nand2_1
*I u16:C I *D sky130_fd_sc_hd__nand3_1
*I u17:A I *D sky130_fd_sc_hd__nand2_1
*I u18:A I *D sky130_fd_sc_hd__xnor2_1
*I u19:A I *D sky130_fd_sc_hd__nand2_1
*I u20:B I *D sky130_fd_sc_hd__xnor2_1
*I u21:B I *D sky130_fd_sc_hd__xnor2_1
*I u22:A I *D sky130_fd_sc_hd__nand2_1
*I u23:A I *D sky130_fd_sc_hd__xnor2_1
*I u24:B I *D sky130_fd_sc_hd__xnor2_1
*I u25:A I *D sky130_fd_sc_hd__nand2_1
*I u26:B I *D sky130_fd_sc_hd__nand2_1
*I u27:B I *D sky130_fd_sc_hd__xnor2_1
*I u28:A I *D sky130_fd_sc_hd__nand2_1
*I u29:A I *D sky130_fd_sc_hd__nand2_1
*I u30:B I *D sky130_fd_sc_hd__xnor2_1
*I u31:B I *D sky130_fd_sc_hd__nand3_1
*I u32:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 mux2i_4_Y_023:1 0.182223468
2 mux2i_4_Y_023:2 0.72889387
3 mux2i_4_Y_023:3 0.72889387
4 mux2i_4_Y_023:4 0.72889387
5 mux2i_4_Y_023:5 0.72889387
6 mux2i_4_Y_023:6 0.364446935
7 mux2i_4_Y_023:7 0.72889387
8 mux2i_4_Y_023:8 0.72889387
9 mux2i_4_Y_023:9 0.72889387
10 mux2i_4_Y_023:10 0.72889387
11 mux2i_4_Y_023:11 0.364446935
12 mux2i_4_Y_023:12 0.72889387
13 mux2i_4_Y_023:13 0.72889387
14 mux2i_4_Y_023:14 0.72889387
15 mux2i_4_Y_023:15 0.72889387
16 mux2i_4_Y_023:16 0.364446935
17 mux2i_4_Y_023:17 0.72889387
18 mux2i_4_Y_023:18 0.72889387
19 mux2i_4_Y_023:19 0.72889387
20 mux2i_4_Y_023:20 0.72889387
21 mux2i_4_Y_023:21 0.364446935
22 mux2i_4_Y_023:22 0.72889387
23 mux2i_4_Y_023:23 0.72889387
24 mux2i_4_Y_023:24 0.72889387
25 mux2i_4_Y_023:25 0.72889387
26 mux2i_4_Y_023:26 0.364446935
27 mux2i_4_Y_023:27 0.72889387
28 mux2i_4_Y_023:28 0.72889387
29 mux2i_4_Y_023:29 0.72889387
30 mux2i_4_Y_023:30 0.72889387
31 mux2i_4_Y_023:31 0.364446935
32 mux2i_4_Y_023:32 0.72889387
33 mux2i_4_Y_023:33 0.72889387
34 mux2i_4_Y_023:34 0.72889387
35 mux2i_4_Y_023:35 0.72889387
36 mux2i_4_Y_023:36 0.364446935
37 mux2i_4_Y_023:37 0.72889387
38 mux2i_4_Y_023:38 0.72889387
39 mux2i_4_Y_023:39 0.72889387
40 mux2i_4_Y_023:40 0.72889387
41 mux2i_4_Y_023:41 0.364446935
42 mux2i_4_Y_023:42 0.72889387
43 mux2i_4_Y_023:43 0.72889387
44 mux2i_4_Y_023:44 0.72889387
45 mux2i_4_Y_023:45 0.72889387
46 mux2i_4_Y_023:46 0.364446935
47 mux2i_4_Y_023:47 0.72889387
48 mux2i_4_Y_023:48 0.72889387
49 mux2i_4_Y_023:49 0.72889387
50 mux2i_4_Y_023:50 0.72889387
51 mux2i_4_Y_023:51 0.364446935
52 mux2i_4_Y_023:52 0.72889387
53 mux2i_4_Y_023:53 0.72889387
54 mux2i_4_Y_023:54 0.72889387
55 mux2i_4_Y_023:55 0.72889387
56 mux2i_4_Y_023:56 0.364446935
57 mux2i_4_Y_023:57 0.72889387
58 mux2i_4_Y_023:58 0.72889387
59 mux2i_4_Y_023:59 0.72889387
60 mux2i_4_Y_023:60 0.72889387
61 mux2i_4_Y_023:61 0.364446935
62 mux2i_4_Y_023:62 0.72889387
63 mux2i_4_Y_023:63 0.72889387
64 mux2i_4_Y_023:64 0.72889387
65 mux2i_4_Y_023:65 0.72889387
66 mux2i_4_Y_023:66 0.364446935
67 mux2i_4_Y_023:67 0.72889387
68 mux2i_4_Y_023:68 0.72889387
69 mux2i_4_Y_023:69 0.72889387
70 mux2i_4_Y_023:70 0.72889387
71 mux2i_4_Y_023:71 0.364446935
72 mux2i_4_Y_023:72 0.72889387
73 mux2i_4_Y_023:73 0.72889387
74 mux2i_4_Y_023:74 0.72889387
75 mux2i_4_Y_023:75 0.72889387
76 mux2i_4_Y_023:76 0.364446935
77 mux2i_4_Y_023:77 0.72889387
78 mux2i_4_Y_023:78 0.72889387
79 mux2i_4_Y_023:79 0.72889387
80 mux2i_4_Y_023:80 0.72889387
81 mux2i_4_Y_023:81 0.364446935
82 mux2i_4_Y_023:82 0.72889387
83 mux2i_4_Y_023:83 0.72889387
84 mux2i_4_Y_023:84 0.72889387
85 mux2i_4_Y_023:85 0.72889387
86 mux2i_4_Y_023:86 0.364446935
87 mux2i_4_Y_023:87 0.72889387
88 mux2i_4_Y_023:88 0.72889387
89 mux2i_4_Y_023:89 0.72889387
90 mux2i_4_Y_023:90 0.72889387
91 mux2i_4_Y_023:91 0.364446935
92 mux2i_4_Y_023:92 0.72889387
93 mux2i_4_Y_023:93 0.72889387
94 mux2i_4_Y_023:94 0.72889387
95 mux2i_4_Y_023:95 0.72889387
96 mux2i_4_Y_023:96 0.364446935
97 mux2i_4_Y_023:97 0.72889387
98 mux2i_4_Y_023:98 0.72889387
99 mux2i_4_Y_023:99 0.72889387
100 mux2i_4_Y_023:100 0.72889387
101 mux2i_4_Y_023:101 0.364446935
102 mux2i_4_Y_023:102 0.72889387
103 mux2i_4_Y_023:103 0.72889387
104 mux2i_4_Y_023:104 0.72889387
105 mux2i_4_Y_023:105 0.72889387
106 mux2i_4_Y_023:106 0.364446935
107 mux2i_4_Y_023:107 0.72889387
108 mux2i_4_Y_023:108 0.72889387
109 mux2i_4_Y_023:109 0.72889387
110 mux2i_4_Y_023:110 0.72889387
111 mux2i_4_Y_023:111 0.364446935
112 mux2i_4_Y_023:112 0.72889387
113 mux2i_4_Y_023:113 0.72889387
114 mux2i_4_Y_023:114 0.72889387
115 mux2i_4_Y_023:115 0.72889387
116 mux2i_4_Y_023:116 0.364446935
117 mux2i_4_Y_023:117 0.72889387
118 mux2i_4_Y_023:118 0.72889387
119 mux2i_4_Y_023:119 0.72889387
120 mux2i_4_Y_023:120 0.72889387
121 mux2i_4_Y_023:121 0.364446935
122 mux2i_4_Y_023:122 0.72889387
123 mux2i_4_Y_023:123 0.72889387
124 mux2i_4_Y_023:124 0.72889387
125 mux2i_4_Y_023:125 0.72889387
126 mux2i_4_Y_023:126 0.364446935
127 mux2i_4_Y_023:127 0.72889387
128 mux2i_4_Y_023:128 0.72889387
129 mux2i_4_Y_023:129 0.72889387
130 mux2i_4_Y_023:130 0.72889387
131 mux2i_4_Y_023:131 0.364446935
132 mux2i_4_Y_023:132 0.72889387
133 mux2i_4_Y_023:133 0.72889387
134 mux2i_4_Y_023:134 0.72889387
135 mux2i_4_Y_023:135 0.72889387
136 mux2i_4_Y_023:136 0.364446935
137 mux2i_4_Y_023:137 0.72889387
138 mux2i_4_Y_023:138 0.72889387
139 mux2i_4_Y_023:139 0.72889387
140 mux2i_4_Y_023:140 0.72889387
141 mux2i_4_Y_023:141 0.364446935
142 mux2i_4_Y_023:142 0.72889387
143 mux2i_4_Y_023:143 0.72889387
144 mux2i_4_Y_023:144 0.72889387
145 mux2i_4_Y_023:145 0.72889387
146 mux2i_4_Y_023:146 0.364446935
147 mux2i_4_Y_023:147 0.72889387
148 mux2i_4_Y_023:148 0.72889387
149 mux2i_4_Y_023:149 0.72889387
150 mux2i_4_Y_023:150 0.72889387
151 mux2i_4_Y_023:151 0.364446935
152 mux2i_4_Y_023:152 0.72889387
153 mux2i_4_Y_023:153 0.72889387
154 mux2i_4_Y_023:154 0.72889387
155 mux2i_4_Y_023:155 0.72889387
156 mux2i_4_Y_023:156 0.364446935
157 mux2i_4_Y_023:157 0.546670403
158 mux2i_4_Y_023:158 0.72889387
159 mux2i_4_Y_023:159 0.72889387
160 mux2i_4_Y_023:160 0.72889387
161 mux2i_4_Y_023:161 0.364446935
*RES
1 u0:Y mux2i_4_Y_023:1 0
2 mux2i_4_Y_023:1 mux2i_4_Y_023:2 312.95816
3 mux2i_4_Y_023:2 mux2i_4_Y_023:3 625.916321
4 mux2i_4_Y_023:3 mux2i_4_Y_023:4 625.916321
5 mux2i_4_Y_023:4 mux2i_4_Y_023:5 625.916321
6 mux2i_4_Y_023:5 mux2i_4_Y_023:6 625.916321
7 mux2i_4_Y_023:6 u1:B 0
8 mux2i_4_Y_023:2 mux2i_4_Y_023:7 312.95816
9 mux2i_4_Y_023:7 mux2i_4_Y_023:8 625.916321
10 mux2i_4_Y_023:8 mux2i_4_Y_023:9 625.916321
11 mux2i_4_Y_023:9 mux2i_4_Y_023:10 625.916321
12 mux2i_4_Y_023:10 mux2i_4_Y_023:11 625.916321
13 mux2i_4_Y_023:11 u2:C 0
14 mux2i_4_Y_023:7 mux2i_4_Y_023:12 312.95816
15 mux2i_4_Y_023:12 mux2i_4_Y_023:13 625.916321
16 mux2i_4_Y_023:13 mux2i_4_Y_023:14 625.916321
17 mux2i_4_Y_023:14 mux2i_4_Y_023:15 625.916321
18 mux2i_4_Y_023:15 mux2i_4_Y_023:16 625.916321
19 mux2i_4_Y_023:16 u3:B 0
20 mux2i_4_Y_023:12 mux2i_4_Y_023:17 312.95816
21 mux2i_4_Y_023:17 mux2i_4_Y_023:18 625.916321
22 mux2i_4_Y_023:18 mux2i_4_Y_023:19 625.916321
23 mux2i_4_Y_023:19 mux2i_4_Y_023:20 625.916321
24 mux2i_4_Y_023:20 mux2i_4_Y_023:21 625.916321
25 mux2i_4_Y_023:21 u4:A 0
26 mux2i_4_Y_023:17 mux2i_4_Y_023:22 312.95816
27 mux2i_4_Y_023:22 mux2i_4_Y_023:23 625.916321
28 mux2i_4_Y_023:23 mux2i_4_Y_023:24 625.916321
29 mux2i_4_Y_023:24 mux2i_4_Y_023:25 625.916321
30 mux2i_4_Y_023:25 mux2i_4_Y_023:26 625.916321
31 mux2i_4_Y_023:26 u5:A 0
32 mux2i_4_Y_023:22 mux2i_4_Y_023:27 312.95816
33 mux2i_4_Y_023:27 mux2i_4_Y_023:28 625.916321
34 mux2i_4_Y_023:28 mux2i_4_Y_023:29 625.916321
35 mux2i_4_Y_023:29 mux2i_4_Y_023:30 625.916321
36 mux2i_4_Y_023:30 mux2i_4_Y_023:31 625.916321
37 mux2i_4_Y_023:31 u6:A 0
38 mux2i_4_Y_023:27 mux2i_4_Y_023:32 312.95816
39 mux2i_4_Y_023:32 mux2i_4_Y_023:33 625.916321
40 mux2i_4_Y_023:33 mux2i_4_Y_023:34 625.916321
41 mux2i_4_Y_023:34 mux2i_4_Y_023:35 625.916321
42 mux2i_4_Y_023:35 mux2i_4_Y_023:36 625.916321
43 mux2i_4_Y_023:36 u7:B 0
44 mux2i_4_Y_023:32 mux2i_4_Y_023:37 312.95816
45 mux2i_4_Y_023:37 mux2i_4_Y_023:38 625.916321
46 mux2i_4_Y_023:38 mux2i_4_Y_023:39 625.916321
47 mux2i_4_Y_023:39 mux2i_4_Y_023:40 625.916321
48 mux2i_4_Y_023:40 mux2i_4_Y_023:41 625.916321
49 mux2i_4_Y_023:41 u8:A 0
50 mux2i_4_Y_023:37 mux2i_4_Y_023:42 312.95816
51 mux2i_4_Y_023:42 mux2i_4_Y_023:43 625.916321
52 mux2i_4_Y_023:43 mux2i_4_Y_023:44 625.916321
53 mux2i_4_Y_023:44 mux2i_4_Y_023:45 625.916321
54 mux2i_4_Y_023:45 mux2i_4_Y_023:46 625.916321
55 mux2i_4_Y_023:46 u9:B 0
56 mux2i_4_Y_023:42 mux2i_4_Y_023:47 312.95816
57 mux2i_4_Y_023:47 mux2i_4_Y_023:48 625.916321
58 mux2i_4_Y_023:48 mux2i_4_Y_023:49 625.916321
59 mux2i_4_Y_023:49 mux2i_4_Y_023:50 625.916321
60 mux2i_4_Y_023:50 mux2i_4_Y_023:51 625.916321
61 mux2i_4_Y_023:51 u10:B 0
62 mux2i_4_Y_023:47 mux2i_4_Y_023:52 312.95816
63 mux2i_4_Y_023:52 mux2i_4_Y_023:53 625.916321
64 mux2i_4_Y_023:53 mux2i_4_Y_023:54 625.916321
65 mux2i_4_Y_023:54 mux2i_4_Y_023:55 625.916321
66 mux2i_4_Y_023:55 mux2i_4_Y_023:56 625.916321
67 mux2i_4_Y_023:56 u11:B 0
68 mux2i_4_Y_023:52 mux2i_4_Y_023:57 312.95816
69 mux2i_4_Y_023:57 mux2i_4_Y_023:58 625.916321
70 mux2i_4_Y_023:58 mux2i_4_Y_023:59 625.916321
71 mux2i_4_Y_023:59 mux2i_4_Y_023:60 625.916321
72 mux2i_4_Y_023:60 mux2i_4_Y_023:61 625.916321
73 mux2i_4_Y_023:61 u12:B 0
74 mux2i_4_Y_023:57 mux2i_4_Y_023:62 312.95816
75 mux2i_4_Y_023:62 mux2i_4_Y_023:63 625.916321
76 mux2i_4_Y_023:63 mux2i_4_Y_023:64 625.916321
77 mux2i_4_Y_023:64 mux2i_4_Y_023:65 625.916321
78 mux2i_4_Y_023:65 mux2i_4_Y_023:66 625.916321
79 mux2i_4_Y_023:66 u13:A 0
80 mux2i_4_Y_023:62 mux2i_4_Y_023:67 312.95816
81 mux2i_4_Y_023:67 mux2i_4_Y_023:68 625.916321
82 mux2i_4_Y_023:68 mux2i_4_Y_023:69 625.916321
83 mux2i_4_Y_023:69 mux2i_4_Y_023:70 625.916321
84 mux2i_4_Y_023:70 mux2i_4_Y_023:71 625.916321
85 mux2i_4_Y_023:71 u14:A 0
86 mux2i_4_Y_023:67 mux2i_4_Y_023:72 312.95816
87 mux2i_4_Y_023:72 mux2i_4_Y_023:73 625.916321
88 mux2i_4_Y_023:73 mux2i_4_Y_023:74 625.916321
89 mux2i_4_Y_023:74 mux2i_4_Y_023:75 625.916321
90 mux2i_4_Y_023:75 mux2i_4_Y_023:76 625.916321
91 mux2i_4_Y_023:76 u15:B 0
92 mux2i_4_Y_023:72 mux2i_4_Y_023:77 312.95816
93 mux2i_4_Y_023:77 mux2i_4_Y_023:78 625.916321
94 mux2i_4_Y_023:78 mux2i_4_Y_023:79 625.916321
95 mux2i_4_Y_023:79 mux2i_4_Y_023:80 625.916321
96 mux2i_4_Y_023:80 mux2i_4_Y_023:81 625.916321
97 mux2i_4_Y_023:81 u16:C 0
98 mux2i_4_Y_023:77 mux2i_4_Y_023:82 312.95816
99 mux2i_4_Y_023:82 mux2i_4_Y_023:83 625.916321
100 mux2i_4_Y_023:83 mux2i_4_Y_023:84 625.916321
101 mux2i_4_Y_023:84 mux2i_4_Y_023:85 625.916321
102 mux2i_4_Y_023:85 mux2i_4_Y_023:86 625.916321
103 mux2i_4_Y_023:86 u17:A 0
104 mux2i_4_Y_023:82 mux2i_4_Y_023:87 312.95816
105 mux2i_4_Y_023:87 mux2i_4_Y_023:88 625.916321
106 mux2i_4_Y_023:88 mux2i_4_Y_023:89 625.916321
107 mux2i_4_Y_023:89 mux2i_4_Y_023:90 625.916321
108 mux2i_4_Y_023:90 mux2i_4_Y_023:91 625.916321
109 mux2i_4_Y_023:91 u18:A 0
110 mux2i_4_Y_023:87 mux2i_4_Y_023:92 312.95816
111 mux2i_4_Y_023:92 mux2i_4_Y_023:93 625.916321
112 mux2i_4_Y_023:93 mux2i_4_Y_023:94 625.916321
113 mux2i_4_Y_023:94 mux2i_4_Y_023:95 625.916321
114 mux2i_4_Y_023:95 mux2i_4_Y_023:96 625.916321
115 mux2i_4_Y_023:96 u19:A 0
116 mux2i_4_Y_023:92 mux2i_4_Y_023:97 312.95816
117 mux2i_4_Y_023:97 mux2i_4_Y_023:98 625.916321
118 mux2i_4_Y_023:98 mux2i_4_Y_023:99 625.916321
119 mux2i_4_Y_023:99 mux2i_4_Y_023:100 625.916321
120 mux2i_4_Y_023:100 mux2i_4_Y_023:101 625.916321
121 mux2i_4_Y_023:101 u20:B 0
122 mux2i_4_Y_023:97 mux2i_4_Y_023:102 312.95816
123 mux2i_4_Y_023:102 mux2i_4_Y_023:103 625.916321
124 mux2i_4_Y_023:103 mux2i_4_Y_023:104 625.916321
125 mux2i_4_Y_023:104 mux2i_4_Y_023:105 625.916321
126 mux2i_4_Y_023:105 mux2i_4_Y_023:106 625.916321
127 mux2i_4_Y_023:106 u21:B 0
128 mux2i_4_Y_023:102 mux2i_4_Y_023:107 312.95816
129 mux2i_4_Y_023:107 mux2i_4_Y_023:108 625.916321
130 mux2i_4_Y_023:108 mux2i_4_Y_023:109 625.916321
131 mux2i_4_Y_023:109 mux2i_4_Y_023:110 625.916321
132 mux2i_4_Y_023:110 mux2i_4_Y_023:111 625.916321
133 mux2i_4_Y_023:111 u22:A 0
134 mux2i_4_Y_023:107 mux2i_4_Y_023:112 312.95816
135 mux2i_4_Y_023:112 mux2i_4_Y_023:113 625.916321
136 mux2i_4_Y_023:113 mux2i_4_Y_023:114 625.916321
137 mux2i_4_Y_023:114 mux2i_4_Y_023:115 625.916321
138 mux2i_4_Y_023:115 mux2i_4_Y_023:116 625.916321
139 mux2i_4_Y_023:116 u23:A 0
140 mux2i_4_Y_023:112 mux2i_4_Y_023:117 312.95816
141 mux2i_4_Y_023:117 mux2i_4_Y_023:118 625.916321
142 mux2i_4_Y_023:118 mux2i_4_Y_023:119 625.916321
143 mux2i_4_Y_023:119 mux2i_4_Y_023:120 625.916321
144 mux2i_4_Y_023:120 mux2i_4_Y_023:121 625.916321
145 mux2i_4_Y_023:121 u24:B 0
146 mux2i_4_Y_023:117 mux2i_4_Y_023:122 312.95816
147 mux2i_4_Y_023:122 mux2i_4_Y_023:123 625.916321
148 mux2i_4_Y_023:123 mux2i_4_Y_023:124 625.916321
149 mux2i_4_Y_023:124 mux2i_4_Y_023:125 625.916321
150 mux2i_4_Y_023:125 mux2i_4_Y_023:126 625.916321
151 mux2i_4_Y_023:126 u25:A 0
152 mux2i_4_Y_023:122 mux2i_4_Y_023:127 312.95816
153 mux2i_4_Y_023:127 mux2i_4_Y_023:128 625.916321
154 mux2i_4_Y_023:128 mux2i_4_Y_023:129 625.916321
155 mux2i_4_Y_023:129 mux2i_4_Y_023:130 625.916321
156 mux2i_4_Y_023:130 mux2i_4_Y_023:131 625.916321
157 mux2i_4_Y_023:131 u26:B 0
158 mux2i_4_Y_023:127 mux2i_4_Y_023:132 312.95816
159 mux2i_4_Y_023:132 mux2i_4_Y_023:133 625.916321
160 mux2i_4_Y_023:133 mux2i_4_Y_023:134 625.916321
161 mux2i_4_Y_023:134 mux2i_4_Y_023:135 625.916321
162 mux2i_4_Y_023:135 mux2i_4_Y_023:136 625.916321
163 mux2i_4_Y_023:136 u27:B 0
164 mux2i_4_Y_023:132 mux2i_4_Y_023:137 312.95816
165 mux2i_4_Y_023:137 mux2i_4_Y_023:138 625.916321
166 mux2i_4_Y_023:138 mux2i_4_Y_023:139 625.916321
167 mux2i_4_Y_023:139 mux2i_4_Y_023:140 625.916321
168 mux2i_4_Y_023:140 mux2i_4_Y_023:141 625.916321
169 mux2i_4_Y_023:141 u28:A 0
170 mux2i_4_Y_023:137 mux2i_4_Y_023:142 312.95816
171 mux2i_4_Y_023:142 mux2i_4_Y_023:143 625.916321
172 mux2i_4_Y_023:143 mux2i_4_Y_023:144 625.916321
173 mux2i_4_Y_023:144 mux2i_4_Y_023:145 625.916321
174 mux2i_4_Y_023:145 mux2i_4_Y_023:146 625.916321
175 mux2i_4_Y_023:146 u29:A 0
176 mux2i_4_Y_023:142 mux2i_4_Y_023:147 312.95816
177 mux2i_4_Y_023:147 mux2i_4_Y_023:148 625.916321
178 mux2i_4_Y_023:148 mux2i_4_Y_023:149 625.916321
179 mux2i_4_Y_023:149 mux2i_4_Y_023:150 625.916321
180 mux2i_4_Y_023:150 mux2i_4_Y_023:151 625.916321
181 mux2i_4_Y_023:151 u30:B 0
182 mux2i_4_Y_023:147 mux2i_4_Y_023:152 312.95816
183 mux2i_4_Y_023:152 mux2i_4_Y_023:153 625.916321
184 mux2i_4_Y_023:153 mux2i_4_Y_023:154 625.916321
185 mux2i_4_Y_023:154 mux2i_4_Y_023:155 625.916321
186 mux2i_4_Y_023:155 mux2i_4_Y_023:156 625.916321
187 mux2i_4_Y_023:156 u31:B 0
188 mux2i_4_Y_023:152 mux2i_4_Y_023:157 312.95816
189 mux2i_4_Y_023:157 mux2i_4_Y_023:158 625.916321
190 mux2i_4_Y_023:158 mux2i_4_Y_023:159 625.916321
191 mux2i_4_Y_023:159 mux2i_4_Y_023:160 625.916321
192 mux2i_4_Y_023:160 mux2i_4_Y_023:161 625.916321
193 mux2i_4_Y_023:161 u32:A 0
*END
