// Written by abceff nets -seed 1
// Case net mux2i_4_Y_010: mux2i_4 Y driving a htree of fanout 16 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "mux2i_4_Y_010"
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

*D_NET mux2i_4_Y_010 108.284083
*CONN
*I u0:Y O *D sky130_fd_sc_hd__mux2i_4
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*I u3:B I *D sky130_fd_sc_hd__nand2_1
*I u4:B I *D sky130_fd_sc_hd__xnor2_1
*I u5:B I *D sky130_fd_sc_hd__xnor2_1
*I u6:B I *D sky130_fd_sc_hd__xnor2_1
*I u7:C I *D sky130_fd_sc_hd__nand3_1
*I u8:A I *D sky130_fd_sc_hd__nand2_1
*I u9:A I *D sky130_fd_sc_hd__nand2_1
*I u10:B I *D sky130_fd_sc_hd__xnor2_1
*I u11:B I *D sky130_fd_sc_hd__xnor2_1
*I u12:A I *D sky130_fd_sc_hd__nand2_1
*I u13:A I *D sky130_fd_sc_hd__xnor2_1
*I u14:A I *D sky130_fd_sc_hd__xnor2_1
*I u15:B I *D sky130_fd_sc_hd__xnor2_1
*I u16:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 mux2i_4_Y_010:1 0.416477244
2 mux2i_4_Y_010:2 0.832954488
3 mux2i_4_Y_010:3 0.832954488
4 mux2i_4_Y_010:4 0.832954488
5 mux2i_4_Y_010:5 0.832954488
6 mux2i_4_Y_010:6 0.832954488
7 mux2i_4_Y_010:7 0.832954488
8 mux2i_4_Y_010:8 0.832954488
9 mux2i_4_Y_010:9 0.832954488
10 mux2i_4_Y_010:10 0.832954488
11 mux2i_4_Y_010:11 0.832954488
12 mux2i_4_Y_010:12 0.832954488
13 mux2i_4_Y_010:13 0.832954488
14 mux2i_4_Y_010:14 1.18993498
15 mux2i_4_Y_010:15 0.773457739
16 mux2i_4_Y_010:16 0.773457739
17 mux2i_4_Y_010:17 0.773457739
18 mux2i_4_Y_010:18 0.773457739
19 mux2i_4_Y_010:19 0.773457739
20 mux2i_4_Y_010:20 0.773457739
21 mux2i_4_Y_010:21 1.16018661
22 mux2i_4_Y_010:22 0.773457739
23 mux2i_4_Y_010:23 0.773457739
24 mux2i_4_Y_010:24 0.773457739
25 mux2i_4_Y_010:25 0.773457739
26 mux2i_4_Y_010:26 0.773457739
27 mux2i_4_Y_010:27 0.773457739
28 mux2i_4_Y_010:28 1.06350439
29 mux2i_4_Y_010:29 0.676775521
30 mux2i_4_Y_010:30 0.676775521
31 mux2i_4_Y_010:31 0.676775521
32 mux2i_4_Y_010:32 1.01516328
33 mux2i_4_Y_010:33 0.676775521
34 mux2i_4_Y_010:34 0.676775521
35 mux2i_4_Y_010:35 0.676775521
36 mux2i_4_Y_010:36 0.338387761
37 mux2i_4_Y_010:37 0.676775521
38 mux2i_4_Y_010:38 0.676775521
39 mux2i_4_Y_010:39 0.676775521
40 mux2i_4_Y_010:40 0.338387761
41 mux2i_4_Y_010:41 0.676775521
42 mux2i_4_Y_010:42 0.676775521
43 mux2i_4_Y_010:43 0.676775521
44 mux2i_4_Y_010:44 1.01516328
45 mux2i_4_Y_010:45 0.676775521
46 mux2i_4_Y_010:46 0.676775521
47 mux2i_4_Y_010:47 0.676775521
48 mux2i_4_Y_010:48 0.338387761
49 mux2i_4_Y_010:49 0.676775521
50 mux2i_4_Y_010:50 0.676775521
51 mux2i_4_Y_010:51 0.676775521
52 mux2i_4_Y_010:52 0.338387761
53 mux2i_4_Y_010:53 0.773457739
54 mux2i_4_Y_010:54 0.773457739
55 mux2i_4_Y_010:55 0.773457739
56 mux2i_4_Y_010:56 0.773457739
57 mux2i_4_Y_010:57 0.773457739
58 mux2i_4_Y_010:58 0.773457739
59 mux2i_4_Y_010:59 1.06350439
60 mux2i_4_Y_010:60 0.676775521
61 mux2i_4_Y_010:61 0.676775521
62 mux2i_4_Y_010:62 0.676775521
63 mux2i_4_Y_010:63 1.01516328
64 mux2i_4_Y_010:64 0.676775521
65 mux2i_4_Y_010:65 0.676775521
66 mux2i_4_Y_010:66 0.676775521
67 mux2i_4_Y_010:67 0.338387761
68 mux2i_4_Y_010:68 0.676775521
69 mux2i_4_Y_010:69 0.676775521
70 mux2i_4_Y_010:70 0.676775521
71 mux2i_4_Y_010:71 0.338387761
72 mux2i_4_Y_010:72 0.676775521
73 mux2i_4_Y_010:73 0.676775521
74 mux2i_4_Y_010:74 0.676775521
75 mux2i_4_Y_010:75 1.01516328
76 mux2i_4_Y_010:76 0.676775521
77 mux2i_4_Y_010:77 0.676775521
78 mux2i_4_Y_010:78 0.676775521
79 mux2i_4_Y_010:79 0.338387761
80 mux2i_4_Y_010:80 0.676775521
81 mux2i_4_Y_010:81 0.676775521
82 mux2i_4_Y_010:82 0.676775521
83 mux2i_4_Y_010:83 0.338387761
84 mux2i_4_Y_010:84 0.773457739
85 mux2i_4_Y_010:85 0.773457739
86 mux2i_4_Y_010:86 0.773457739
87 mux2i_4_Y_010:87 0.773457739
88 mux2i_4_Y_010:88 0.773457739
89 mux2i_4_Y_010:89 0.773457739
90 mux2i_4_Y_010:90 1.16018661
91 mux2i_4_Y_010:91 0.773457739
92 mux2i_4_Y_010:92 0.773457739
93 mux2i_4_Y_010:93 0.773457739
94 mux2i_4_Y_010:94 0.773457739
95 mux2i_4_Y_010:95 0.773457739
96 mux2i_4_Y_010:96 0.773457739
97 mux2i_4_Y_010:97 1.06350439
98 mux2i_4_Y_010:98 0.676775521
99 mux2i_4_Y_010:99 0.676775521
100 mux2i_4_Y_010:100 0.676775521
101 mux2i_4_Y_010:101 1.01516328
102 mux2i_4_Y_010:102 0.676775521
103 mux2i_4_Y_010:103 0.676775521
104 mux2i_4_Y_010:104 0.676775521
105 mux2i_4_Y_010:105 0.338387761
106 mux2i_4_Y_010:106 0.676775521
107 mux2i_4_Y_010:107 0.676775521
108 mux2i_4_Y_010:108 0.676775521
109 mux2i_4_Y_010:109 0.338387761
110 mux2i_4_Y_010:110 0.676775521
111 mux2i_4_Y_010:111 0.676775521
112 mux2i_4_Y_010:112 0.676775521
113 mux2i_4_Y_010:113 1.01516328
114 mux2i_4_Y_010:114 0.676775521
115 mux2i_4_Y_010:115 0.676775521
116 mux2i_4_Y_010:116 0.676775521
117 mux2i_4_Y_010:117 0.338387761
118 mux2i_4_Y_010:118 0.676775521
119 mux2i_4_Y_010:119 0.676775521
120 mux2i_4_Y_010:120 0.676775521
121 mux2i_4_Y_010:121 0.338387761
122 mux2i_4_Y_010:122 0.773457739
123 mux2i_4_Y_010:123 0.773457739
124 mux2i_4_Y_010:124 0.773457739
125 mux2i_4_Y_010:125 0.773457739
126 mux2i_4_Y_010:126 0.773457739
127 mux2i_4_Y_010:127 0.773457739
128 mux2i_4_Y_010:128 1.06350439
129 mux2i_4_Y_010:129 0.676775521
130 mux2i_4_Y_010:130 0.676775521
131 mux2i_4_Y_010:131 0.676775521
132 mux2i_4_Y_010:132 1.01516328
133 mux2i_4_Y_010:133 0.676775521
134 mux2i_4_Y_010:134 0.676775521
135 mux2i_4_Y_010:135 0.676775521
136 mux2i_4_Y_010:136 0.338387761
137 mux2i_4_Y_010:137 0.676775521
138 mux2i_4_Y_010:138 0.676775521
139 mux2i_4_Y_010:139 0.676775521
140 mux2i_4_Y_010:140 0.338387761
141 mux2i_4_Y_010:141 0.676775521
142 mux2i_4_Y_010:142 0.676775521
143 mux2i_4_Y_010:143 0.676775521
144 mux2i_4_Y_010:144 1.01516328
145 mux2i_4_Y_010:145 0.676775521
146 mux2i_4_Y_010:146 0.676775521
147 mux2i_4_Y_010:147 0.676775521
148 mux2i_4_Y_010:148 0.338387761
149 mux2i_4_Y_010:149 0.676775521
150 mux2i_4_Y_010:150 0.676775521
151 mux2i_4_Y_010:151 0.676775521
152 mux2i_4_Y_010:152 0.338387761
*RES
1 u0:Y mux2i_4_Y_010:1 0
2 mux2i_4_Y_010:1 mux2i_4_Y_010:2 715.275337
3 mux2i_4_Y_010:2 mux2i_4_Y_010:3 715.275337
4 mux2i_4_Y_010:3 mux2i_4_Y_010:4 715.275337
5 mux2i_4_Y_010:4 mux2i_4_Y_010:5 715.275337
6 mux2i_4_Y_010:5 mux2i_4_Y_010:6 715.275337
7 mux2i_4_Y_010:6 mux2i_4_Y_010:7 715.275337
8 mux2i_4_Y_010:7 mux2i_4_Y_010:8 715.275337
9 mux2i_4_Y_010:8 mux2i_4_Y_010:9 715.275337
10 mux2i_4_Y_010:9 mux2i_4_Y_010:10 715.275337
11 mux2i_4_Y_010:10 mux2i_4_Y_010:11 715.275337
12 mux2i_4_Y_010:11 mux2i_4_Y_010:12 715.275337
13 mux2i_4_Y_010:12 mux2i_4_Y_010:13 715.275337
14 mux2i_4_Y_010:13 mux2i_4_Y_010:14 715.275337
15 mux2i_4_Y_010:14 mux2i_4_Y_010:15 664.184241
16 mux2i_4_Y_010:15 mux2i_4_Y_010:16 664.184241
17 mux2i_4_Y_010:16 mux2i_4_Y_010:17 664.184241
18 mux2i_4_Y_010:17 mux2i_4_Y_010:18 664.184241
19 mux2i_4_Y_010:18 mux2i_4_Y_010:19 664.184241
20 mux2i_4_Y_010:19 mux2i_4_Y_010:20 664.184241
21 mux2i_4_Y_010:20 mux2i_4_Y_010:21 664.184241
22 mux2i_4_Y_010:21 mux2i_4_Y_010:22 664.184241
23 mux2i_4_Y_010:22 mux2i_4_Y_010:23 664.184241
24 mux2i_4_Y_010:23 mux2i_4_Y_010:24 664.184241
25 mux2i_4_Y_010:24 mux2i_4_Y_010:25 664.184241
26 mux2i_4_Y_010:25 mux2i_4_Y_010:26 664.184241
27 mux2i_4_Y_010:26 mux2i_4_Y_010:27 664.184241
28 mux2i_4_Y_010:27 mux2i_4_Y_010:28 664.184241
29 mux2i_4_Y_010:28 mux2i_4_Y_010:29 581.161211
30 mux2i_4_Y_010:29 mux2i_4_Y_010:30 581.161211
31 mux2i_4_Y_010:30 mux2i_4_Y_010:31 581.161211
32 mux2i_4_Y_010:31 mux2i_4_Y_010:32 581.161211
33 mux2i_4_Y_010:32 mux2i_4_Y_010:33 581.161211
34 mux2i_4_Y_010:33 mux2i_4_Y_010:34 581.161211
35 mux2i_4_Y_010:34 mux2i_4_Y_010:35 581.161211
36 mux2i_4_Y_010:35 mux2i_4_Y_010:36 581.161211
37 mux2i_4_Y_010:36 u1:B 0
38 mux2i_4_Y_010:32 mux2i_4_Y_010:37 581.161211
39 mux2i_4_Y_010:37 mux2i_4_Y_010:38 581.161211
40 mux2i_4_Y_010:38 mux2i_4_Y_010:39 581.161211
41 mux2i_4_Y_010:39 mux2i_4_Y_010:40 581.161211
42 mux2i_4_Y_010:40 u2:A 0
43 mux2i_4_Y_010:28 mux2i_4_Y_010:41 581.161211
44 mux2i_4_Y_010:41 mux2i_4_Y_010:42 581.161211
45 mux2i_4_Y_010:42 mux2i_4_Y_010:43 581.161211
46 mux2i_4_Y_010:43 mux2i_4_Y_010:44 581.161211
47 mux2i_4_Y_010:44 mux2i_4_Y_010:45 581.161211
48 mux2i_4_Y_010:45 mux2i_4_Y_010:46 581.161211
49 mux2i_4_Y_010:46 mux2i_4_Y_010:47 581.161211
50 mux2i_4_Y_010:47 mux2i_4_Y_010:48 581.161211
51 mux2i_4_Y_010:48 u3:B 0
52 mux2i_4_Y_010:44 mux2i_4_Y_010:49 581.161211
53 mux2i_4_Y_010:49 mux2i_4_Y_010:50 581.161211
54 mux2i_4_Y_010:50 mux2i_4_Y_010:51 581.161211
55 mux2i_4_Y_010:51 mux2i_4_Y_010:52 581.161211
56 mux2i_4_Y_010:52 u4:B 0
57 mux2i_4_Y_010:21 mux2i_4_Y_010:53 664.184241
58 mux2i_4_Y_010:53 mux2i_4_Y_010:54 664.184241
59 mux2i_4_Y_010:54 mux2i_4_Y_010:55 664.184241
60 mux2i_4_Y_010:55 mux2i_4_Y_010:56 664.184241
61 mux2i_4_Y_010:56 mux2i_4_Y_010:57 664.184241
62 mux2i_4_Y_010:57 mux2i_4_Y_010:58 664.184241
63 mux2i_4_Y_010:58 mux2i_4_Y_010:59 664.184241
64 mux2i_4_Y_010:59 mux2i_4_Y_010:60 581.161211
65 mux2i_4_Y_010:60 mux2i_4_Y_010:61 581.161211
66 mux2i_4_Y_010:61 mux2i_4_Y_010:62 581.161211
67 mux2i_4_Y_010:62 mux2i_4_Y_010:63 581.161211
68 mux2i_4_Y_010:63 mux2i_4_Y_010:64 581.161211
69 mux2i_4_Y_010:64 mux2i_4_Y_010:65 581.161211
70 mux2i_4_Y_010:65 mux2i_4_Y_010:66 581.161211
71 mux2i_4_Y_010:66 mux2i_4_Y_010:67 581.161211
72 mux2i_4_Y_010:67 u5:B 0
73 mux2i_4_Y_010:63 mux2i_4_Y_010:68 581.161211
74 mux2i_4_Y_010:68 mux2i_4_Y_010:69 581.161211
75 mux2i_4_Y_010:69 mux2i_4_Y_010:70 581.161211
76 mux2i_4_Y_010:70 mux2i_4_Y_010:71 581.161211
77 mux2i_4_Y_010:71 u6:B 0
78 mux2i_4_Y_010:59 mux2i_4_Y_010:72 581.161211
79 mux2i_4_Y_010:72 mux2i_4_Y_010:73 581.161211
80 mux2i_4_Y_010:73 mux2i_4_Y_010:74 581.161211
81 mux2i_4_Y_010:74 mux2i_4_Y_010:75 581.161211
82 mux2i_4_Y_010:75 mux2i_4_Y_010:76 581.161211
83 mux2i_4_Y_010:76 mux2i_4_Y_010:77 581.161211
84 mux2i_4_Y_010:77 mux2i_4_Y_010:78 581.161211
85 mux2i_4_Y_010:78 mux2i_4_Y_010:79 581.161211
86 mux2i_4_Y_010:79 u7:C 0
87 mux2i_4_Y_010:75 mux2i_4_Y_010:80 581.161211
88 mux2i_4_Y_010:80 mux2i_4_Y_010:81 581.161211
89 mux2i_4_Y_010:81 mux2i_4_Y_010:82 581.161211
90 mux2i_4_Y_010:82 mux2i_4_Y_010:83 581.161211
91 mux2i_4_Y_010:83 u8:A 0
92 mux2i_4_Y_010:14 mux2i_4_Y_010:84 664.184241
93 mux2i_4_Y_010:84 mux2i_4_Y_010:85 664.184241
94 mux2i_4_Y_010:85 mux2i_4_Y_010:86 664.184241
95 mux2i_4_Y_010:86 mux2i_4_Y_010:87 664.184241
96 mux2i_4_Y_010:87 mux2i_4_Y_010:88 664.184241
97 mux2i_4_Y_010:88 mux2i_4_Y_010:89 664.184241
98 mux2i_4_Y_010:89 mux2i_4_Y_010:90 664.184241
99 mux2i_4_Y_010:90 mux2i_4_Y_010:91 664.184241
100 mux2i_4_Y_010:91 mux2i_4_Y_010:92 664.184241
101 mux2i_4_Y_010:92 mux2i_4_Y_010:93 664.184241
102 mux2i_4_Y_010:93 mux2i_4_Y_010:94 664.184241
103 mux2i_4_Y_010:94 mux2i_4_Y_010:95 664.184241
104 mux2i_4_Y_010:95 mux2i_4_Y_010:96 664.184241
105 mux2i_4_Y_010:96 mux2i_4_Y_010:97 664.184241
106 mux2i_4_Y_010:97 mux2i_4_Y_010:98 581.161211
107 mux2i_4_Y_010:98 mux2i_4_Y_010:99 581.161211
108 mux2i_4_Y_010:99 mux2i_4_Y_010:100 581.161211
109 mux2i_4_Y_010:100 mux2i_4_Y_010:101 581.161211
110 mux2i_4_Y_010:101 mux2i_4_Y_010:102 581.161211
111 mux2i_4_Y_010:102 mux2i_4_Y_010:103 581.161211
112 mux2i_4_Y_010:103 mux2i_4_Y_010:104 581.161211
113 mux2i_4_Y_010:104 mux2i_4_Y_010:105 581.161211
114 mux2i_4_Y_010:105 u9:A 0
115 mux2i_4_Y_010:101 mux2i_4_Y_010:106 581.161211
116 mux2i_4_Y_010:106 mux2i_4_Y_010:107 581.161211
117 mux2i_4_Y_010:107 mux2i_4_Y_010:108 581.161211
118 mux2i_4_Y_010:108 mux2i_4_Y_010:109 581.161211
119 mux2i_4_Y_010:109 u10:B 0
120 mux2i_4_Y_010:97 mux2i_4_Y_010:110 581.161211
121 mux2i_4_Y_010:110 mux2i_4_Y_010:111 581.161211
122 mux2i_4_Y_010:111 mux2i_4_Y_010:112 581.161211
123 mux2i_4_Y_010:112 mux2i_4_Y_010:113 581.161211
124 mux2i_4_Y_010:113 mux2i_4_Y_010:114 581.161211
125 mux2i_4_Y_010:114 mux2i_4_Y_010:115 581.161211
126 mux2i_4_Y_010:115 mux2i_4_Y_010:116 581.161211
127 mux2i_4_Y_010:116 mux2i_4_Y_010:117 581.161211
128 mux2i_4_Y_010:117 u11:B 0
129 mux2i_4_Y_010:113 mux2i_4_Y_010:118 581.161211
130 mux2i_4_Y_010:118 mux2i_4_Y_010:119 581.161211
131 mux2i_4_Y_010:119 mux2i_4_Y_010:120 581.161211
132 mux2i_4_Y_010:120 mux2i_4_Y_010:121 581.161211
133 mux2i_4_Y_010:121 u12:A 0
134 mux2i_4_Y_010:90 mux2i_4_Y_010:122 664.184241
135 mux2i_4_Y_010:122 mux2i_4_Y_010:123 664.184241
136 mux2i_4_Y_010:123 mux2i_4_Y_010:124 664.184241
137 mux2i_4_Y_010:124 mux2i_4_Y_010:125 664.184241
138 mux2i_4_Y_010:125 mux2i_4_Y_010:126 664.184241
139 mux2i_4_Y_010:126 mux2i_4_Y_010:127 664.184241
140 mux2i_4_Y_010:127 mux2i_4_Y_010:128 664.184241
141 mux2i_4_Y_010:128 mux2i_4_Y_010:129 581.161211
142 mux2i_4_Y_010:129 mux2i_4_Y_010:130 581.161211
143 mux2i_4_Y_010:130 mux2i_4_Y_010:131 581.161211
144 mux2i_4_Y_010:131 mux2i_4_Y_010:132 581.161211
145 mux2i_4_Y_010:132 mux2i_4_Y_010:133 581.161211
146 mux2i_4_Y_010:133 mux2i_4_Y_010:134 581.161211
147 mux2i_4_Y_010:134 mux2i_4_Y_010:135 581.161211
148 mux2i_4_Y_010:135 mux2i_4_Y_010:136 581.161211
149 mux2i_4_Y_010:136 u13:A 0
150 mux2i_4_Y_010:132 mux2i_4_Y_010:137 581.161211
151 mux2i_4_Y_010:137 mux2i_4_Y_010:138 581.161211
152 mux2i_4_Y_010:138 mux2i_4_Y_010:139 581.161211
153 mux2i_4_Y_010:139 mux2i_4_Y_010:140 581.161211
154 mux2i_4_Y_010:140 u14:A 0
155 mux2i_4_Y_010:128 mux2i_4_Y_010:141 581.161211
156 mux2i_4_Y_010:141 mux2i_4_Y_010:142 581.161211
157 mux2i_4_Y_010:142 mux2i_4_Y_010:143 581.161211
158 mux2i_4_Y_010:143 mux2i_4_Y_010:144 581.161211
159 mux2i_4_Y_010:144 mux2i_4_Y_010:145 581.161211
160 mux2i_4_Y_010:145 mux2i_4_Y_010:146 581.161211
161 mux2i_4_Y_010:146 mux2i_4_Y_010:147 581.161211
162 mux2i_4_Y_010:147 mux2i_4_Y_010:148 581.161211
163 mux2i_4_Y_010:148 u15:B 0
164 mux2i_4_Y_010:144 mux2i_4_Y_010:149 581.161211
165 mux2i_4_Y_010:149 mux2i_4_Y_010:150 581.161211
166 mux2i_4_Y_010:150 mux2i_4_Y_010:151 581.161211
167 mux2i_4_Y_010:151 mux2i_4_Y_010:152 581.161211
168 mux2i_4_Y_010:152 u16:A 0
*END
