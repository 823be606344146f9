// Written by abceff nets -seed 1
// Case net mux2i_4_Y_001: mux2i_4 Y driving a chain of fanout 16 in met1
*SPEF "IEEE 1481-1998"
*DESIGN "mux2i_4_Y_001"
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

*D_NET mux2i_4_Y_001 137.334519
*CONN
*I u0:Y O *D sky130_fd_sc_hd__mux2i_4
*I u1:A I *D sky130_fd_sc_hd__nand3_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*I u3:A I *D sky130_fd_sc_hd__xnor2_1
*I u4:A I *D sky130_fd_sc_hd__nand2_1
*I u5:B I *D sky130_fd_sc_hd__xnor2_1
*I u6:A I *D sky130_fd_sc_hd__nand2_1
*I u7:A I *D sky130_fd_sc_hd__xnor2_1
*I u8:B I *D sky130_fd_sc_hd__xnor2_1
*I u9:A I *D sky130_fd_sc_hd__xnor2_1
*I u10:B I *D sky130_fd_sc_hd__nand2_1
*I u11:A I *D sky130_fd_sc_hd__nand2_1
*I u12:B I *D sky130_fd_sc_hd__nand2_1
*I u13:A I *D sky130_fd_sc_hd__nand2_1
*I u14:A I *D sky130_fd_sc_hd__nand2_1
*I u15:A I *D sky130_fd_sc_hd__xnor2_1
*I u16:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 mux2i_4_Y_001:1 0.390154883
2 mux2i_4_Y_001:2 0.780309765
3 mux2i_4_Y_001:3 0.780309765
4 mux2i_4_Y_001:4 0.780309765
5 mux2i_4_Y_001:5 0.780309765
6 mux2i_4_Y_001:6 0.780309765
7 mux2i_4_Y_001:7 0.780309765
8 mux2i_4_Y_001:8 0.780309765
9 mux2i_4_Y_001:9 0.780309765
10 mux2i_4_Y_001:10 0.780309765
11 mux2i_4_Y_001:11 0.780309765
12 mux2i_4_Y_001:12 0.780309765
13 mux2i_4_Y_001:13 0.780309765
14 mux2i_4_Y_001:14 0.780309765
15 mux2i_4_Y_001:15 0.780309765
16 mux2i_4_Y_001:16 0.780309765
17 mux2i_4_Y_001:17 0.780309765
18 mux2i_4_Y_001:18 0.780309765
19 mux2i_4_Y_001:19 0.780309765
20 mux2i_4_Y_001:20 0.780309765
21 mux2i_4_Y_001:21 0.780309765
22 mux2i_4_Y_001:22 0.780309765
23 mux2i_4_Y_001:23 0.780309765
24 mux2i_4_Y_001:24 0.780309765
25 mux2i_4_Y_001:25 0.780309765
26 mux2i_4_Y_001:26 0.780309765
27 mux2i_4_Y_001:27 0.780309765
28 mux2i_4_Y_001:28 0.780309765
29 mux2i_4_Y_001:29 0.780309765
30 mux2i_4_Y_001:30 0.780309765
31 mux2i_4_Y_001:31 0.780309765
32 mux2i_4_Y_001:32 0.780309765
33 mux2i_4_Y_001:33 0.780309765
34 mux2i_4_Y_001:34 0.780309765
35 mux2i_4_Y_001:35 0.780309765
36 mux2i_4_Y_001:36 0.780309765
37 mux2i_4_Y_001:37 0.780309765
38 mux2i_4_Y_001:38 0.780309765
39 mux2i_4_Y_001:39 0.780309765
40 mux2i_4_Y_001:40 0.780309765
41 mux2i_4_Y_001:41 0.780309765
42 mux2i_4_Y_001:42 0.780309765
43 mux2i_4_Y_001:43 0.780309765
44 mux2i_4_Y_001:44 0.780309765
45 mux2i_4_Y_001:45 0.780309765
46 mux2i_4_Y_001:46 0.780309765
47 mux2i_4_Y_001:47 0.780309765
48 mux2i_4_Y_001:48 0.780309765
49 mux2i_4_Y_001:49 0.780309765
50 mux2i_4_Y_001:50 0.780309765
51 mux2i_4_Y_001:51 0.780309765
52 mux2i_4_Y_001:52 0.780309765
53 mux2i_4_Y_001:53 0.780309765
54 mux2i_4_Y_001:54 0.780309765
55 mux2i_4_Y_001:55 0.780309765
56 mux2i_4_Y_001:56 0.780309765
57 mux2i_4_Y_001:57 0.780309765
58 mux2i_4_Y_001:58 0.780309765
59 mux2i_4_Y_001:59 0.780309765
60 mux2i_4_Y_001:60 0.780309765
61 mux2i_4_Y_001:61 0.780309765
62 mux2i_4_Y_001:62 0.780309765
63 mux2i_4_Y_001:63 0.780309765
64 mux2i_4_Y_001:64 0.780309765
65 mux2i_4_Y_001:65 0.780309765
66 mux2i_4_Y_001:66 0.780309765
67 mux2i_4_Y_001:67 0.780309765
68 mux2i_4_Y_001:68 0.780309765
69 mux2i_4_Y_001:69 0.780309765
70 mux2i_4_Y_001:70 0.780309765
71 mux2i_4_Y_001:71 0.780309765
72 mux2i_4_Y_001:72 0.780309765
73 mux2i_4_Y_001:73 0.780309765
74 mux2i_4_Y_001:74 0.780309765
75 mux2i_4_Y_001:75 0.780309765
76 mux2i_4_Y_001:76 0.780309765
77 mux2i_4_Y_001:77 0.780309765
78 mux2i_4_Y_001:78 0.780309765
79 mux2i_4_Y_001:79 0.780309765
80 mux2i_4_Y_001:80 0.780309765
81 mux2i_4_Y_001:81 0.780309765
82 mux2i_4_Y_001:82 0.780309765
83 mux2i_4_Y_001:83 0.780309765
84 mux2i_4_Y_001:84 0.780309765
85 mux2i_4_Y_001:85 0.780309765
86 mux2i_4_Y_001:86 0.780309765
87 mux2i_4_Y_001:87 0.780309765
88 mux2i_4_Y_001:88 0.780309765
89 mux2i_4_Y_001:89 0.780309765
90 mux2i_4_Y_001:90 0.780309765
91 mux2i_4_Y_001:91 0.780309765
92 mux2i_4_Y_001:92 0.780309765
93 mux2i_4_Y_001:93 0.780309765
94 mux2i_4_Y_001:94 0.780309765
95 mux2i_4_Y_001:95 0.780309765
96 mux2i_4_Y_001:96 0.780309765
97 mux2i_4_Y_001:97 0.780309765
98 mux2i_4_Y_001:98 0.780309765
99 mux2i_4_Y_001:99 0.780309765
100 mux2i_4_Y_001:100 0.780309765
101 mux2i_4_Y_001:101 0.780309765
102 mux2i_4_Y_001:102 0.780309765
103 mux2i_4_Y_001:103 0.780309765
104 mux2i_4_Y_001:104 0.780309765
105 mux2i_4_Y_001:105 0.780309765
106 mux2i_4_Y_001:106 0.780309765
107 mux2i_4_Y_001:107 0.780309765
108 mux2i_4_Y_001:108 0.780309765
109 mux2i_4_Y_001:109 0.780309765
110 mux2i_4_Y_001:110 0.780309765
111 mux2i_4_Y_001:111 0.780309765
112 mux2i_4_Y_001:112 0.780309765
113 mux2i_4_Y_001:113 0.780309765
114 mux2i_4_Y_001:114 0.780309765
115 mux2i_4_Y_001:115 0.780309765
116 mux2i_4_Y_001:116 0.780309765
117 mux2i_4_Y_001:117 0.780309765
118 mux2i_4_Y_001:118 0.780309765
119 mux2i_4_Y_001:119 0.780309765
120 mux2i_4_Y_001:120 0.780309765
121 mux2i_4_Y_001:121 0.780309765
122 mux2i_4_Y_001:122 0.780309765
123 mux2i_4_Y_001:123 0.780309765
124 mux2i_4_Y_001:124 0.780309765
125 mux2i_4_Y_001:125 0.780309765
126 mux2i_4_Y_001:126 0.780309765
127 mux2i_4_Y_001:127 0.780309765
128 mux2i_4_Y_001:128 0.780309765
129 mux2i_4_Y_001:129 0.780309765
130 mux2i_4_Y_001:130 0.780309765
131 mux2i_4_Y_001:131 0.780309765
132 mux2i_4_Y_001:132 0.780309765
133 mux2i_4_Y_001:133 0.780309765
134 mux2i_4_Y_001:134 0.780309765
135 mux2i_4_Y_001:135 0.780309765
136 mux2i_4_Y_001:136 0.780309765
137 mux2i_4_Y_001:137 0.780309765
138 mux2i_4_Y_001:138 0.780309765
139 mux2i_4_Y_001:139 0.780309765
140 mux2i_4_Y_001:140 0.780309765
141 mux2i_4_Y_001:141 0.780309765
142 mux2i_4_Y_001:142 0.780309765
143 mux2i_4_Y_001:143 0.780309765
144 mux2i_4_Y_001:144 0.780309765
145 mux2i_4_Y_001:145 0.780309765
146 mux2i_4_Y_001:146 0.780309765
147 mux2i_4_Y_001:147 0.780309765
148 mux2i_4_Y_001:148 0.780309765
149 mux2i_4_Y_001:149 0.780309765
150 mux2i_4_Y_001:150 0.780309765
151 mux2i_4_Y_001:151 0.780309765
152 mux2i_4_Y_001:152 0.780309765
153 mux2i_4_Y_001:153 0.780309765
154 mux2i_4_Y_001:154 0.780309765
155 mux2i_4_Y_001:155 0.780309765
156 mux2i_4_Y_001:156 0.780309765
157 mux2i_4_Y_001:157 0.780309765
158 mux2i_4_Y_001:158 0.780309765
159 mux2i_4_Y_001:159 0.780309765
160 mux2i_4_Y_001:160 0.780309765
161 mux2i_4_Y_001:161 0.780309765
162 mux2i_4_Y_001:162 0.780309765
163 mux2i_4_Y_001:163 0.780309765
164 mux2i_4_Y_001:164 0.780309765
165 mux2i_4_Y_001:165 0.780309765
166 mux2i_4_Y_001:166 0.780309765
167 mux2i_4_Y_001:167 0.780309765
168 mux2i_4_Y_001:168 0.780309765
169 mux2i_4_Y_001:169 0.780309765
170 mux2i_4_Y_001:170 0.780309765
171 mux2i_4_Y_001:171 0.780309765
172 mux2i_4_Y_001:172 0.780309765
173 mux2i_4_Y_001:173 0.780309765
174 mux2i_4_Y_001:174 0.780309765
175 mux2i_4_Y_001:175 0.780309765
176 mux2i_4_Y_001:176 0.780309765
177 mux2i_4_Y_001:177 0.390154883
*RES
1 u0:Y mux2i_4_Y_001:1 0
2 mux2i_4_Y_001:1 mux2i_4_Y_001:2 8.22139108
3 mux2i_4_Y_001:2 mux2i_4_Y_001:3 8.22139108
4 mux2i_4_Y_001:3 mux2i_4_Y_001:4 8.22139108
5 mux2i_4_Y_001:4 mux2i_4_Y_001:5 8.22139108
6 mux2i_4_Y_001:5 mux2i_4_Y_001:6 8.22139108
7 mux2i_4_Y_001:6 mux2i_4_Y_001:7 8.22139108
8 mux2i_4_Y_001:7 mux2i_4_Y_001:8 8.22139108
9 mux2i_4_Y_001:8 mux2i_4_Y_001:9 8.22139108
10 mux2i_4_Y_001:9 mux2i_4_Y_001:10 8.22139108
11 mux2i_4_Y_001:10 mux2i_4_Y_001:11 8.22139108
12 mux2i_4_Y_001:11 mux2i_4_Y_001:12 8.22139108
13 mux2i_4_Y_001:12 u1:A 0
14 mux2i_4_Y_001:12 mux2i_4_Y_001:13 8.22139108
15 mux2i_4_Y_001:13 mux2i_4_Y_001:14 8.22139108
16 mux2i_4_Y_001:14 mux2i_4_Y_001:15 8.22139108
17 mux2i_4_Y_001:15 mux2i_4_Y_001:16 8.22139108
18 mux2i_4_Y_001:16 mux2i_4_Y_001:17 8.22139108
19 mux2i_4_Y_001:17 mux2i_4_Y_001:18 8.22139108
20 mux2i_4_Y_001:18 mux2i_4_Y_001:19 8.22139108
21 mux2i_4_Y_001:19 mux2i_4_Y_001:20 8.22139108
22 mux2i_4_Y_001:20 mux2i_4_Y_001:21 8.22139108
23 mux2i_4_Y_001:21 mux2i_4_Y_001:22 8.22139108
24 mux2i_4_Y_001:22 mux2i_4_Y_001:23 8.22139108
25 mux2i_4_Y_001:23 u2:A 0
26 mux2i_4_Y_001:23 mux2i_4_Y_001:24 8.22139108
27 mux2i_4_Y_001:24 mux2i_4_Y_001:25 8.22139108
28 mux2i_4_Y_001:25 mux2i_4_Y_001:26 8.22139108
29 mux2i_4_Y_001:26 mux2i_4_Y_001:27 8.22139108
30 mux2i_4_Y_001:27 mux2i_4_Y_001:28 8.22139108
31 mux2i_4_Y_001:28 mux2i_4_Y_001:29 8.22139108
32 mux2i_4_Y_001:29 mux2i_4_Y_001:30 8.22139108
33 mux2i_4_Y_001:30 mux2i_4_Y_001:31 8.22139108
34 mux2i_4_Y_001:31 mux2i_4_Y_001:32 8.22139108
35 mux2i_4_Y_001:32 mux2i_4_Y_001:33 8.22139108
36 mux2i_4_Y_001:33 mux2i_4_Y_001:34 8.22139108
37 mux2i_4_Y_001:34 u3:A 0
38 mux2i_4_Y_001:34 mux2i_4_Y_001:35 8.22139108
39 mux2i_4_Y_001:35 mux2i_4_Y_001:36 8.22139108
40 mux2i_4_Y_001:36 mux2i_4_Y_001:37 8.22139108
41 mux2i_4_Y_001:37 mux2i_4_Y_001:38 8.22139108
42 mux2i_4_Y_001:38 mux2i_4_Y_001:39 8.22139108
43 mux2i_4_Y_001:39 mux2i_4_Y_001:40 8.22139108
44 mux2i_4_Y_001:40 mux2i_4_Y_001:41 8.22139108
45 mux2i_4_Y_001:41 mux2i_4_Y_001:42 8.22139108
46 mux2i_4_Y_001:42 mux2i_4_Y_001:43 8.22139108
47 mux2i_4_Y_001:43 mux2i_4_Y_001:44 8.22139108
48 mux2i_4_Y_001:44 mux2i_4_Y_001:45 8.22139108
49 mux2i_4_Y_001:45 u4:A 0
50 mux2i_4_Y_001:45 mux2i_4_Y_001:46 8.22139108
51 mux2i_4_Y_001:46 mux2i_4_Y_001:47 8.22139108
52 mux2i_4_Y_001:47 mux2i_4_Y_001:48 8.22139108
53 mux2i_4_Y_001:48 mux2i_4_Y_001:49 8.22139108
54 mux2i_4_Y_001:49 mux2i_4_Y_001:50 8.22139108
55 mux2i_4_Y_001:50 mux2i_4_Y_001:51 8.22139108
56 mux2i_4_Y_001:51 mux2i_4_Y_001:52 8.22139108
57 mux2i_4_Y_001:52 mux2i_4_Y_001:53 8.22139108
58 mux2i_4_Y_001:53 mux2i_4_Y_001:54 8.22139108
59 mux2i_4_Y_001:54 mux2i_4_Y_001:55 8.22139108
60 mux2i_4_Y_001:55 mux2i_4_Y_001:56 8.22139108
61 mux2i_4_Y_001:56 u5:B 0
62 mux2i_4_Y_001:56 mux2i_4_Y_001:57 8.22139108
63 mux2i_4_Y_001:57 mux2i_4_Y_001:58 8.22139108
64 mux2i_4_Y_001:58 mux2i_4_Y_001:59 8.22139108
65 mux2i_4_Y_001:59 mux2i_4_Y_001:60 8.22139108
66 mux2i_4_Y_001:60 mux2i_4_Y_001:61 8.22139108
67 mux2i_4_Y_001:61 mux2i_4_Y_001:62 8.22139108
68 mux2i_4_Y_001:62 mux2i_4_Y_001:63 8.22139108
69 mux2i_4_Y_001:63 mux2i_4_Y_001:64 8.22139108
70 mux2i_4_Y_001:64 mux2i_4_Y_001:65 8.22139108
71 mux2i_4_Y_001:65 mux2i_4_Y_001:66 8.22139108
72 mux2i_4_Y_001:66 mux2i_4_Y_001:67 8.22139108
73 mux2i_4_Y_001:67 u6:A 0
74 mux2i_4_Y_001:67 mux2i_4_Y_001:68 8.22139108
75 mux2i_4_Y_001:68 mux2i_4_Y_001:69 8.22139108
76 mux2i_4_Y_001:69 mux2i_4_Y_001:70 8.22139108
77 mux2i_4_Y_001:70 mux2i_4_Y_001:71 8.22139108
78 mux2i_4_Y_001:71 mux2i_4_Y_001:72 8.22139108
79 mux2i_4_Y_001:72 mux2i_4_Y_001:73 8.22139108
80 mux2i_4_Y_001:73 mux2i_4_Y_001:74 8.22139108
81 mux2i_4_Y_001:74 mux2i_4_Y_001:75 8.22139108
82 mux2i_4_Y_001:75 mux2i_4_Y_001:76 8.22139108
83 mux2i_4_Y_001:76 mux2i_4_Y_001:77 8.22139108
84 mux2i_4_Y_001:77 mux2i_4_Y_001:78 8.22139108
85 mux2i_4_Y_001:78 u7:A 0
86 mux2i_4_Y_001:78 mux2i_4_Y_001:79 8.22139108
87 mux2i_4_Y_001:79 mux2i_4_Y_001:80 8.22139108
88 mux2i_4_Y_001:80 mux2i_4_Y_001:81 8.22139108
89 mux2i_4_Y_001:81 mux2i_4_Y_001:82 8.22139108
90 mux2i_4_Y_001:82 mux2i_4_Y_001:83 8.22139108
91 mux2i_4_Y_001:83 mux2i_4_Y_001:84 8.22139108
92 mux2i_4_Y_001:84 mux2i_4_Y_001:85 8.22139108
93 mux2i_4_Y_001:85 mux2i_4_Y_001:86 8.22139108
94 mux2i_4_Y_001:86 mux2i_4_Y_001:87 8.22139108
95 mux2i_4_Y_001:87 mux2i_4_Y_001:88 8.22139108
96 mux2i_4_Y_001:88 mux2i_4_Y_001:89 8.22139108
97 mux2i_4_Y_001:89 u8:B 0
98 mux2i_4_Y_001:89 mux2i_4_Y_001:90 8.22139108
99 mux2i_4_Y_001:90 mux2i_4_Y_001:91 8.22139108
100 mux2i_4_Y_001:91 mux2i_4_Y_001:92 8.22139108
101 mux2i_4_Y_001:92 mux2i_4_Y_001:93 8.22139108
102 mux2i_4_Y_001:93 mux2i_4_Y_001:94 8.22139108
103 mux2i_4_Y_001:94 mux2i_4_Y_001:95 8.22139108
104 mux2i_4_Y_001:95 mux2i_4_Y_001:96 8.22139108
105 mux2i_4_Y_001:96 mux2i_4_Y_001:97 8.22139108
106 mux2i_4_Y_001:97 mux2i_4_Y_001:98 8.22139108
107 mux2i_4_Y_001:98 mux2i_4_Y_001:99 8.22139108
108 mux2i_4_Y_001:99 mux2i_4_Y_001:100 8.22139108
109 mux2i_4_Y_001:100 u9:A 0
110 mux2i_4_Y_001:100 mux2i_4_Y_001:101 8.22139108
111 mux2i_4_Y_001:101 mux2i_4_Y_001:102 8.22139108
112 mux2i_4_Y_001:102 mux2i_4_Y_001:103 8.22139108
113 mux2i_4_Y_001:103 mux2i_4_Y_001:104 8.22139108
114 mux2i_4_Y_001:104 mux2i_4_Y_001:105 8.22139108
115 mux2i_4_Y_001:105 mux2i_4_Y_001:106 8.22139108
116 mux2i_4_Y_001:106 mux2i_4_Y_001:107 8.22139108
117 mux2i_4_Y_001:107 mux2i_4_Y_001:108 8.22139108
118 mux2i_4_Y_001:108 mux2i_4_Y_001:109 8.22139108
119 mux2i_4_Y_001:109 mux2i_4_Y_001:110 8.22139108
120 mux2i_4_Y_001:110 mux2i_4_Y_001:111 8.22139108
121 mux2i_4_Y_001:111 u10:B 0
122 mux2i_4_Y_001:111 mux2i_4_Y_001:112 8.22139108
123 mux2i_4_Y_001:112 mux2i_4_Y_001:113 8.22139108
124 mux2i_4_Y_001:113 mux2i_4_Y_001:114 8.22139108
125 mux2i_4_Y_001:114 mux2i_4_Y_001:115 8.22139108
126 mux2i_4_Y_001:115 mux2i_4_Y_001:116 8.22139108
127 mux2i_4_Y_001:116 mux2i_4_Y_001:117 8.22139108
128 mux2i_4_Y_001:117 mux2i_4_Y_001:118 8.22139108
129 mux2i_4_Y_001:118 mux2i_4_Y_001:119 8.22139108
130 mux2i_4_Y_001:119 mux2i_4_Y_001:120 8.22139108
131 mux2i_4_Y_001:120 mux2i_4_Y_001:121 8.22139108
132 mux2i_4_Y_001:121 mux2i_4_Y_001:122 8.22139108
133 mux2i_4_Y_001:122 u11:A 0
134 mux2i_4_Y_001:122 mux2i_4_Y_001:123 8.22139108
135 mux2i_4_Y_001:123 mux2i_4_Y_001:124 8.22139108
136 mux2i_4_Y_001:124 mux2i_4_Y_001:125 8.22139108
137 mux2i_4_Y_001:125 mux2i_4_Y_001:126 8.22139108
138 mux2i_4_Y_001:126 mux2i_4_Y_001:127 8.22139108
139 mux2i_4_Y_001:127 mux2i_4_Y_001:128 8.22139108
140 mux2i_4_Y_001:128 mux2i_4_Y_001:129 8.22139108
141 mux2i_4_Y_001:129 mux2i_4_Y_001:130 8.22139108
142 mux2i_4_Y_001:130 mux2i_4_Y_001:131 8.22139108
143 mux2i_4_Y_001:131 mux2i_4_Y_001:132 8.22139108
144 mux2i_4_Y_001:132 mux2i_4_Y_001:133 8.22139108
145 mux2i_4_Y_001:133 u12:B 0
146 mux2i_4_Y_001:133 mux2i_4_Y_001:134 8.22139108
147 mux2i_4_Y_001:134 mux2i_4_Y_001:135 8.22139108
148 mux2i_4_Y_001:135 mux2i_4_Y_001:136 8.22139108
149 mux2i_4_Y_001:136 mux2i_4_Y_001:137 8.22139108
150 mux2i_4_Y_001:137 mux2i_4_Y_001:138 8.22139108
151 mux2i_4_Y_001:138 mux2i_4_Y_001:139 8.22139108
152 mux2i_4_Y_001:139 mux2i_4_Y_001:140 8.22139108
153 mux2i_4_Y_001:140 mux2i_4_Y_001:141 8.22139108
154 mux2i_4_Y_001:141 mux2i_4_Y_001:142 8.22139108
155 mux2i_4_Y_001:142 mux2i_4_Y_001:143 8.22139108
156 mux2i_4_Y_001:143 mux2i_4_Y_001:144 8.22139108
157 mux2i_4_Y_001:144 u13:A 0
158 mux2i_4_Y_001:144 mux2i_4_Y_001:145 8.22139108
159 mux2i_4_Y_001:145 mux2i_4_Y_001:146 8.22139108
160 mux2i_4_Y_001:146 mux2i_4_Y_001:147 8.22139108
161 mux2i_4_Y_001:147 mux2i_4_Y_001:148 8.22139108
162 mux2i_4_Y_001:148 mux2i_4_Y_001:149 8.22139108
163 mux2i_4_Y_001:149 mux2i_4_Y_001:150 8.22139108
164 mux2i_4_Y_001:150 mux2i_4_Y_001:151 8.22139108
165 mux2i_4_Y_001:151 mux2i_4_Y_001:152 8.22139108
166 mux2i_4_Y_001:152 mux2i_4_Y_001:153 8.22139108
167 mux2i_4_Y_001:153 mux2i_4_Y_001:154 8.22139108
168 mux2i_4_Y_001:154 mux2i_4_Y_001:155 8.22139108
169 mux2i_4_Y_001:155 u14:A 0
170 mux2i_4_Y_001:155 mux2i_4_Y_001:156 8.22139108
171 mux2i_4_Y_001:156 mux2i_4_Y_001:157 8.22139108
172 mux2i_4_Y_001:157 mux2i_4_Y_001:158 8.22139108
173 mux2i_4_Y_001:158 mux2i_4_Y_001:159 8.22139108
174 mux2i_4_Y_001:159 mux2i_4_Y_001:160 8.22139108
175 mux2i_4_Y_001:160 mux2i_4_Y_001:161 8.22139108
176 mux2i_4_Y_001:161 mux2i_4_Y_001:162 8.22139108
177 mux2i_4_Y_001:162 mux2i_4_Y_001:163 8.22139108
178 mux2i_4_Y_001:163 mux2i_4_Y_001:164 8.22139108
179 mux2i_4_Y_001:164 mux2i_4_Y_001:165 8.22139108
180 mux2i_4_Y_001:165 mux2i_4_Y_001:166 8.22139108
181 mux2i_4_Y_001:166 u15:A 0
182 mux2i_4_Y_001:166 mux2i_4_Y_001:167 8.22139108
183 mux2i_4_Y_001:167 mux2i_4_Y_001:168 8.22139108
184 mux2i_4_Y_001:168 mux2i_4_Y_001:169 8.22139108
185 mux2i_4_Y_001:169 mux2i_4_Y_001:170 8.22139108
186 mux2i_4_Y_001:170 mux2i_4_Y_001:171 8.22139108
187 mux2i_4_Y_001:171 mux2i_4_Y_001:172 8.22139108
188 mux2i_4_Y_001:172 mux2i_4_Y_001:173 8.22139108
189 mux2i_4_Y_001:173 mux2i_4_Y_001:174 8.22139108
190 mux2i_4_Y_001:174 mux2i_4_Y_001:175 8.22139108
191 mux2i_4_Y_001:175 mux2i_4_Y_001:176 8.22139108
192 mux2i_4_Y_001:176 mux2i_4_Y_001:177 8.22139108
193 mux2i_4_Y_001:177 u16:A 0
*END
