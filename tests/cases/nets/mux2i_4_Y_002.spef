// Written by abceff nets -seed 1
// Case net mux2i_4_Y_002: mux2i_4 Y driving a htree of fanout 8 in met1
*SPEF "IEEE 1481-1998"
*DESIGN "mux2i_4_Y_002"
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

*D_NET mux2i_4_Y_002 160.008259
*CONN
*I u0:Y O *D sky130_fd_sc_hd__mux2i_4
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*I u3:B I *D sky130_fd_sc_hd__xnor2_1
*I u4:B I *D sky130_fd_sc_hd__xnor2_1
*I u5:A I *D sky130_fd_sc_hd__xnor2_1
*I u6:A I *D sky130_fd_sc_hd__xnor2_1
*I u7:B I *D sky130_fd_sc_hd__xnor2_1
*I u8:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 mux2i_4_Y_002:1 0.416688175
2 mux2i_4_Y_002:2 0.833376351
3 mux2i_4_Y_002:3 0.833376351
4 mux2i_4_Y_002:4 0.833376351
5 mux2i_4_Y_002:5 0.833376351
6 mux2i_4_Y_002:6 0.833376351
7 mux2i_4_Y_002:7 0.833376351
8 mux2i_4_Y_002:8 0.833376351
9 mux2i_4_Y_002:9 0.833376351
10 mux2i_4_Y_002:10 0.833376351
11 mux2i_4_Y_002:11 0.833376351
12 mux2i_4_Y_002:12 0.833376351
13 mux2i_4_Y_002:13 0.833376351
14 mux2i_4_Y_002:14 0.833376351
15 mux2i_4_Y_002:15 0.833376351
16 mux2i_4_Y_002:16 0.833376351
17 mux2i_4_Y_002:17 0.833376351
18 mux2i_4_Y_002:18 0.833376351
19 mux2i_4_Y_002:19 0.833376351
20 mux2i_4_Y_002:20 0.833376351
21 mux2i_4_Y_002:21 0.833376351
22 mux2i_4_Y_002:22 0.833376351
23 mux2i_4_Y_002:23 0.833376351
24 mux2i_4_Y_002:24 0.833376351
25 mux2i_4_Y_002:25 0.833376351
26 mux2i_4_Y_002:26 0.833376351
27 mux2i_4_Y_002:27 0.833376351
28 mux2i_4_Y_002:28 0.833376351
29 mux2i_4_Y_002:29 0.833376351
30 mux2i_4_Y_002:30 0.833376351
31 mux2i_4_Y_002:31 0.833376351
32 mux2i_4_Y_002:32 0.833376351
33 mux2i_4_Y_002:33 1.25006453
34 mux2i_4_Y_002:34 0.833376351
35 mux2i_4_Y_002:35 0.833376351
36 mux2i_4_Y_002:36 0.833376351
37 mux2i_4_Y_002:37 0.833376351
38 mux2i_4_Y_002:38 0.833376351
39 mux2i_4_Y_002:39 0.833376351
40 mux2i_4_Y_002:40 0.833376351
41 mux2i_4_Y_002:41 0.833376351
42 mux2i_4_Y_002:42 0.833376351
43 mux2i_4_Y_002:43 0.833376351
44 mux2i_4_Y_002:44 0.833376351
45 mux2i_4_Y_002:45 0.833376351
46 mux2i_4_Y_002:46 0.833376351
47 mux2i_4_Y_002:47 0.833376351
48 mux2i_4_Y_002:48 0.833376351
49 mux2i_4_Y_002:49 1.25006453
50 mux2i_4_Y_002:50 0.833376351
51 mux2i_4_Y_002:51 0.833376351
52 mux2i_4_Y_002:52 0.833376351
53 mux2i_4_Y_002:53 0.833376351
54 mux2i_4_Y_002:54 0.833376351
55 mux2i_4_Y_002:55 0.833376351
56 mux2i_4_Y_002:56 0.833376351
57 mux2i_4_Y_002:57 0.833376351
58 mux2i_4_Y_002:58 0.833376351
59 mux2i_4_Y_002:59 0.833376351
60 mux2i_4_Y_002:60 0.833376351
61 mux2i_4_Y_002:61 0.833376351
62 mux2i_4_Y_002:62 0.833376351
63 mux2i_4_Y_002:63 0.833376351
64 mux2i_4_Y_002:64 0.833376351
65 mux2i_4_Y_002:65 1.25006453
66 mux2i_4_Y_002:66 0.833376351
67 mux2i_4_Y_002:67 0.833376351
68 mux2i_4_Y_002:68 0.833376351
69 mux2i_4_Y_002:69 0.833376351
70 mux2i_4_Y_002:70 0.833376351
71 mux2i_4_Y_002:71 0.833376351
72 mux2i_4_Y_002:72 0.833376351
73 mux2i_4_Y_002:73 0.416688175
74 mux2i_4_Y_002:74 0.833376351
75 mux2i_4_Y_002:75 0.833376351
76 mux2i_4_Y_002:76 0.833376351
77 mux2i_4_Y_002:77 0.833376351
78 mux2i_4_Y_002:78 0.833376351
79 mux2i_4_Y_002:79 0.833376351
80 mux2i_4_Y_002:80 0.833376351
81 mux2i_4_Y_002:81 0.416688175
82 mux2i_4_Y_002:82 0.833376351
83 mux2i_4_Y_002:83 0.833376351
84 mux2i_4_Y_002:84 0.833376351
85 mux2i_4_Y_002:85 0.833376351
86 mux2i_4_Y_002:86 0.833376351
87 mux2i_4_Y_002:87 0.833376351
88 mux2i_4_Y_002:88 0.833376351
89 mux2i_4_Y_002:89 0.833376351
90 mux2i_4_Y_002:90 0.833376351
91 mux2i_4_Y_002:91 0.833376351
92 mux2i_4_Y_002:92 0.833376351
93 mux2i_4_Y_002:93 0.833376351
94 mux2i_4_Y_002:94 0.833376351
95 mux2i_4_Y_002:95 0.833376351
96 mux2i_4_Y_002:96 0.833376351
97 mux2i_4_Y_002:97 1.25006453
98 mux2i_4_Y_002:98 0.833376351
99 mux2i_4_Y_002:99 0.833376351
100 mux2i_4_Y_002:100 0.833376351
101 mux2i_4_Y_002:101 0.833376351
102 mux2i_4_Y_002:102 0.833376351
103 mux2i_4_Y_002:103 0.833376351
104 mux2i_4_Y_002:104 0.833376351
105 mux2i_4_Y_002:105 0.416688175
106 mux2i_4_Y_002:106 0.833376351
107 mux2i_4_Y_002:107 0.833376351
108 mux2i_4_Y_002:108 0.833376351
109 mux2i_4_Y_002:109 0.833376351
110 mux2i_4_Y_002:110 0.833376351
111 mux2i_4_Y_002:111 0.833376351
112 mux2i_4_Y_002:112 0.833376351
113 mux2i_4_Y_002:113 0.416688175
114 mux2i_4_Y_002:114 0.833376351
115 mux2i_4_Y_002:115 0.833376351
116 mux2i_4_Y_002:116 0.833376351
117 mux2i_4_Y_002:117 0.833376351
118 mux2i_4_Y_002:118 0.833376351
119 mux2i_4_Y_002:119 0.833376351
120 mux2i_4_Y_002:120 0.833376351
121 mux2i_4_Y_002:121 0.833376351
122 mux2i_4_Y_002:122 0.833376351
123 mux2i_4_Y_002:123 0.833376351
124 mux2i_4_Y_002:124 0.833376351
125 mux2i_4_Y_002:125 0.833376351
126 mux2i_4_Y_002:126 0.833376351
127 mux2i_4_Y_002:127 0.833376351
128 mux2i_4_Y_002:128 0.833376351
129 mux2i_4_Y_002:129 1.25006453
130 mux2i_4_Y_002:130 0.833376351
131 mux2i_4_Y_002:131 0.833376351
132 mux2i_4_Y_002:132 0.833376351
133 mux2i_4_Y_002:133 0.833376351
134 mux2i_4_Y_002:134 0.833376351
135 mux2i_4_Y_002:135 0.833376351
136 mux2i_4_Y_002:136 0.833376351
137 mux2i_4_Y_002:137 0.833376351
138 mux2i_4_Y_002:138 0.833376351
139 mux2i_4_Y_002:139 0.833376351
140 mux2i_4_Y_002:140 0.833376351
141 mux2i_4_Y_002:141 0.833376351
142 mux2i_4_Y_002:142 0.833376351
143 mux2i_4_Y_002:143 0.833376351
144 mux2i_4_Y_002:144 0.833376351
145 mux2i_4_Y_002:145 1.25006453
146 mux2i_4_Y_002:146 0.833376351
147 mux2i_4_Y_002:147 0.833376351
148 mux2i_4_Y_002:148 0.833376351
149 mux2i_4_Y_002:149 0.833376351
150 mux2i_4_Y_002:150 0.833376351
151 mux2i_4_Y_002:151 0.833376351
152 mux2i_4_Y_002:152 0.833376351
153 mux2i_4_Y_002:153 0.416688175
154 mux2i_4_Y_002:154 0.833376351
155 mux2i_4_Y_002:155 0.833376351
156 mux2i_4_Y_002:156 0.833376351
157 mux2i_4_Y_002:157 0.833376351
158 mux2i_4_Y_002:158 0.833376351
159 mux2i_4_Y_002:159 0.833376351
160 mux2i_4_Y_002:160 0.833376351
161 mux2i_4_Y_002:161 0.416688175
162 mux2i_4_Y_002:162 0.833376351
163 mux2i_4_Y_002:163 0.833376351
164 mux2i_4_Y_002:164 0.833376351
165 mux2i_4_Y_002:165 0.833376351
166 mux2i_4_Y_002:166 0.833376351
167 mux2i_4_Y_002:167 0.833376351
168 mux2i_4_Y_002:168 0.833376351
169 mux2i_4_Y_002:169 0.833376351
170 mux2i_4_Y_002:170 0.833376351
171 mux2i_4_Y_002:171 0.833376351
172 mux2i_4_Y_002:172 0.833376351
173 mux2i_4_Y_002:173 0.833376351
174 mux2i_4_Y_002:174 0.833376351
175 mux2i_4_Y_002:175 0.833376351
176 mux2i_4_Y_002:176 0.833376351
177 mux2i_4_Y_002:177 1.25006453
178 mux2i_4_Y_002:178 0.833376351
179 mux2i_4_Y_002:179 0.833376351
180 mux2i_4_Y_002:180 0.833376351
181 mux2i_4_Y_002:181 0.833376351
182 mux2i_4_Y_002:182 0.833376351
183 mux2i_4_Y_002:183 0.833376351
184 mux2i_4_Y_002:184 0.833376351
185 mux2i_4_Y_002:185 0.416688175
186 mux2i_4_Y_002:186 0.833376351
187 mux2i_4_Y_002:187 0.833376351
188 mux2i_4_Y_002:188 0.833376351
189 mux2i_4_Y_002:189 0.833376351
190 mux2i_4_Y_002:190 0.833376351
191 mux2i_4_Y_002:191 0.833376351
192 mux2i_4_Y_002:192 0.833376351
193 mux2i_4_Y_002:193 0.416688175
*RES
1 u0:Y mux2i_4_Y_002:1 0
2 mux2i_4_Y_002:1 mux2i_4_Y_002:2 8.78050386
3 mux2i_4_Y_002:2 mux2i_4_Y_002:3 8.78050386
4 mux2i_4_Y_002:3 mux2i_4_Y_002:4 8.78050386
5 mux2i_4_Y_002:4 mux2i_4_Y_002:5 8.78050386
6 mux2i_4_Y_002:5 mux2i_4_Y_002:6 8.78050386
7 mux2i_4_Y_002:6 mux2i_4_Y_002:7 8.78050386
8 mux2i_4_Y_002:7 mux2i_4_Y_002:8 8.78050386
9 mux2i_4_Y_002:8 mux2i_4_Y_002:9 8.78050386
10 mux2i_4_Y_002:9 mux2i_4_Y_002:10 8.78050386
11 mux2i_4_Y_002:10 mux2i_4_Y_002:11 8.78050386
12 mux2i_4_Y_002:11 mux2i_4_Y_002:12 8.78050386
13 mux2i_4_Y_002:12 mux2i_4_Y_002:13 8.78050386
14 mux2i_4_Y_002:13 mux2i_4_Y_002:14 8.78050386
15 mux2i_4_Y_002:14 mux2i_4_Y_002:15 8.78050386
16 mux2i_4_Y_002:15 mux2i_4_Y_002:16 8.78050386
17 mux2i_4_Y_002:16 mux2i_4_Y_002:17 8.78050386
18 mux2i_4_Y_002:17 mux2i_4_Y_002:18 8.78050386
19 mux2i_4_Y_002:18 mux2i_4_Y_002:19 8.78050386
20 mux2i_4_Y_002:19 mux2i_4_Y_002:20 8.78050386
21 mux2i_4_Y_002:20 mux2i_4_Y_002:21 8.78050386
22 mux2i_4_Y_002:21 mux2i_4_Y_002:22 8.78050386
23 mux2i_4_Y_002:22 mux2i_4_Y_002:23 8.78050386
24 mux2i_4_Y_002:23 mux2i_4_Y_002:24 8.78050386
25 mux2i_4_Y_002:24 mux2i_4_Y_002:25 8.78050386
26 mux2i_4_Y_002:25 mux2i_4_Y_002:26 8.78050386
27 mux2i_4_Y_002:26 mux2i_4_Y_002:27 8.78050386
28 mux2i_4_Y_002:27 mux2i_4_Y_002:28 8.78050386
29 mux2i_4_Y_002:28 mux2i_4_Y_002:29 8.78050386
30 mux2i_4_Y_002:29 mux2i_4_Y_002:30 8.78050386
31 mux2i_4_Y_002:30 mux2i_4_Y_002:31 8.78050386
32 mux2i_4_Y_002:31 mux2i_4_Y_002:32 8.78050386
33 mux2i_4_Y_002:32 mux2i_4_Y_002:33 8.78050386
34 mux2i_4_Y_002:33 mux2i_4_Y_002:34 8.78050386
35 mux2i_4_Y_002:34 mux2i_4_Y_002:35 8.78050386
36 mux2i_4_Y_002:35 mux2i_4_Y_002:36 8.78050386
37 mux2i_4_Y_002:36 mux2i_4_Y_002:37 8.78050386
38 mux2i_4_Y_002:37 mux2i_4_Y_002:38 8.78050386
39 mux2i_4_Y_002:38 mux2i_4_Y_002:39 8.78050386
40 mux2i_4_Y_002:39 mux2i_4_Y_002:40 8.78050386
41 mux2i_4_Y_002:40 mux2i_4_Y_002:41 8.78050386
42 mux2i_4_Y_002:41 mux2i_4_Y_002:42 8.78050386
43 mux2i_4_Y_002:42 mux2i_4_Y_002:43 8.78050386
44 mux2i_4_Y_002:43 mux2i_4_Y_002:44 8.78050386
45 mux2i_4_Y_002:44 mux2i_4_Y_002:45 8.78050386
46 mux2i_4_Y_002:45 mux2i_4_Y_002:46 8.78050386
47 mux2i_4_Y_002:46 mux2i_4_Y_002:47 8.78050386
48 mux2i_4_Y_002:47 mux2i_4_Y_002:48 8.78050386
49 mux2i_4_Y_002:48 mux2i_4_Y_002:49 8.78050386
50 mux2i_4_Y_002:49 mux2i_4_Y_002:50 8.78050386
51 mux2i_4_Y_002:50 mux2i_4_Y_002:51 8.78050386
52 mux2i_4_Y_002:51 mux2i_4_Y_002:52 8.78050386
53 mux2i_4_Y_002:52 mux2i_4_Y_002:53 8.78050386
54 mux2i_4_Y_002:53 mux2i_4_Y_002:54 8.78050386
55 mux2i_4_Y_002:54 mux2i_4_Y_002:55 8.78050386
56 mux2i_4_Y_002:55 mux2i_4_Y_002:56 8.78050386
57 mux2i_4_Y_002:56 mux2i_4_Y_002:57 8.78050386
58 mux2i_4_Y_002:57 mux2i_4_Y_002:58 8.78050386
59 mux2i_4_Y_002:58 mux2i_4_Y_002:59 8.78050386
60 mux2i_4_Y_002:59 mux2i_4_Y_002:60 8.78050386
61 mux2i_4_Y_002:60 mux2i_4_Y_002:61 8.78050386
62 mux2i_4_Y_002:61 mux2i_4_Y_002:62 8.78050386
63 mux2i_4_Y_002:62 mux2i_4_Y_002:63 8.78050386
64 mux2i_4_Y_002:63 mux2i_4_Y_002:64 8.78050386
65 mux2i_4_Y_002:64 mux2i_4_Y_002:65 8.78050386
66 mux2i_4_Y_002:65 mux2i_4_Y_002:66 8.78050386
67 mux2i_4_Y_002:66 mux2i_4_Y_002:67 8.78050386
68 mux2i_4_Y_002:67 mux2i_4_Y_002:68 8.78050386
69 mux2i_4_Y_002:68 mux2i_4_Y_002:69 8.78050386
70 mux2i_4_Y_002:69 mux2i_4_Y_002:70 8.78050386
71 mux2i_4_Y_002:70 mux2i_4_Y_002:71 8.78050386
72 mux2i_4_Y_002:71 mux2i_4_Y_002:72 8.78050386
73 mux2i_4_Y_002:72 mux2i_4_Y_002:73 8.78050386
74 mux2i_4_Y_002:73 u1:B 0
75 mux2i_4_Y_002:65 mux2i_4_Y_002:74 8.78050386
76 mux2i_4_Y_002:74 mux2i_4_Y_002:75 8.78050386
77 mux2i_4_Y_002:75 mux2i_4_Y_002:76 8.78050386
78 mux2i_4_Y_002:76 mux2i_4_Y_002:77 8.78050386
79 mux2i_4_Y_002:77 mux2i_4_Y_002:78 8.78050386
80 mux2i_4_Y_002:78 mux2i_4_Y_002:79 8.78050386
81 mux2i_4_Y_002:79 mux2i_4_Y_002:80 8.78050386
82 mux2i_4_Y_002:80 mux2i_4_Y_002:81 8.78050386
83 mux2i_4_Y_002:81 u2:A 0
84 mux2i_4_Y_002:49 mux2i_4_Y_002:82 8.78050386
85 mux2i_4_Y_002:82 mux2i_4_Y_002:83 8.78050386
86 mux2i_4_Y_002:83 mux2i_4_Y_002:84 8.78050386
87 mux2i_4_Y_002:84 mux2i_4_Y_002:85 8.78050386
88 mux2i_4_Y_002:85 mux2i_4_Y_002:86 8.78050386
89 mux2i_4_Y_002:86 mux2i_4_Y_002:87 8.78050386
90 mux2i_4_Y_002:87 mux2i_4_Y_002:88 8.78050386
91 mux2i_4_Y_002:88 mux2i_4_Y_002:89 8.78050386
92 mux2i_4_Y_002:89 mux2i_4_Y_002:90 8.78050386
93 mux2i_4_Y_002:90 mux2i_4_Y_002:91 8.78050386
94 mux2i_4_Y_002:91 mux2i_4_Y_002:92 8.78050386
95 mux2i_4_Y_002:92 mux2i_4_Y_002:93 8.78050386
96 mux2i_4_Y_002:93 mux2i_4_Y_002:94 8.78050386
97 mux2i_4_Y_002:94 mux2i_4_Y_002:95 8.78050386
98 mux2i_4_Y_002:95 mux2i_4_Y_002:96 8.78050386
99 mux2i_4_Y_002:96 mux2i_4_Y_002:97 8.78050386
100 mux2i_4_Y_002:97 mux2i_4_Y_002:98 8.78050386
101 mux2i_4_Y_002:98 mux2i_4_Y_002:99 8.78050386
102 mux2i_4_Y_002:99 mux2i_4_Y_002:100 8.78050386
103 mux2i_4_Y_002:100 mux2i_4_Y_002:101 8.78050386
104 mux2i_4_Y_002:101 mux2i_4_Y_002:102 8.78050386
105 mux2i_4_Y_002:102 mux2i_4_Y_002:103 8.78050386
106 mux2i_4_Y_002:103 mux2i_4_Y_002:104 8.78050386
107 mux2i_4_Y_002:104 mux2i_4_Y_002:105 8.78050386
108 mux2i_4_Y_002:105 u3:B 0
109 mux2i_4_Y_002:97 mux2i_4_Y_002:106 8.78050386
110 mux2i_4_Y_002:106 mux2i_4_Y_002:107 8.78050386
111 mux2i_4_Y_002:107 mux2i_4_Y_002:108 8.78050386
112 mux2i_4_Y_002:108 mux2i_4_Y_002:109 8.78050386
113 mux2i_4_Y_002:109 mux2i_4_Y_002:110 8.78050386
114 mux2i_4_Y_002:110 mux2i_4_Y_002:111 8.78050386
115 mux2i_4_Y_002:111 mux2i_4_Y_002:112 8.78050386
116 mux2i_4_Y_002:112 mux2i_4_Y_002:113 8.78050386
117 mux2i_4_Y_002:113 u4:B 0
118 mux2i_4_Y_002:33 mux2i_4_Y_002:114 8.78050386
119 mux2i_4_Y_002:114 mux2i_4_Y_002:115 8.78050386
120 mux2i_4_Y_002:115 mux2i_4_Y_002:116 8.78050386
121 mux2i_4_Y_002:116 mux2i_4_Y_002:117 8.78050386
122 mux2i_4_Y_002:117 mux2i_4_Y_002:118 8.78050386
123 mux2i_4_Y_002:118 mux2i_4_Y_002:119 8.78050386
124 mux2i_4_Y_002:119 mux2i_4_Y_002:120 8.78050386
125 mux2i_4_Y_002:120 mux2i_4_Y_002:121 8.78050386
126 mux2i_4_Y_002:121 mux2i_4_Y_002:122 8.78050386
127 mux2i_4_Y_002:122 mux2i_4_Y_002:123 8.78050386
128 mux2i_4_Y_002:123 mux2i_4_Y_002:124 8.78050386
129 mux2i_4_Y_002:124 mux2i_4_Y_002:125 8.78050386
130 mux2i_4_Y_002:125 mux2i_4_Y_002:126 8.78050386
131 mux2i_4_Y_002:126 mux2i_4_Y_002:127 8.78050386
132 mux2i_4_Y_002:127 mux2i_4_Y_002:128 8.78050386
133 mux2i_4_Y_002:128 mux2i_4_Y_002:129 8.78050386
134 mux2i_4_Y_002:129 mux2i_4_Y_002:130 8.78050386
135 mux2i_4_Y_002:130 mux2i_4_Y_002:131 8.78050386
136 mux2i_4_Y_002:131 mux2i_4_Y_002:132 8.78050386
137 mux2i_4_Y_002:132 mux2i_4_Y_002:133 8.78050386
138 mux2i_4_Y_002:133 mux2i_4_Y_002:134 8.78050386
139 mux2i_4_Y_002:134 mux2i_4_Y_002:135 8.78050386
140 mux2i_4_Y_002:135 mux2i_4_Y_002:136 8.78050386
141 mux2i_4_Y_002:136 mux2i_4_Y_002:137 8.78050386
142 mux2i_4_Y_002:137 mux2i_4_Y_002:138 8.78050386
143 mux2i_4_Y_002:138 mux2i_4_Y_002:139 8.78050386
144 mux2i_4_Y_002:139 mux2i_4_Y_002:140 8.78050386
145 mux2i_4_Y_002:140 mux2i_4_Y_002:141 8.78050386
146 mux2i_4_Y_002:141 mux2i_4_Y_002:142 8.78050386
147 mux2i_4_Y_002:142 mux2i_4_Y_002:143 8.78050386
148 mux2i_4_Y_002:143 mux2i_4_Y_002:144 8.78050386
149 mux2i_4_Y_002:144 mux2i_4_Y_002:145 8.78050386
150 mux2i_4_Y_002:145 mux2i_4_Y_002:146 8.78050386
151 mux2i_4_Y_002:146 mux2i_4_Y_002:147 8.78050386
152 mux2i_4_Y_002:147 mux2i_4_Y_002:148 8.78050386
153 mux2i_4_Y_002:148 mux2i_4_Y_002:149 8.78050386
154 mux2i_4_Y_002:149 mux2i_4_Y_002:150 8.78050386
155 mux2i_4_Y_002:150 mux2i_4_Y_002:151 8.78050386
156 mux2i_4_Y_002:151 mux2i_4_Y_002:152 8.78050386
157 mux2i_4_Y_002:152 mux2i_4_Y_002:153 8.78050386
158 mux2i_4_Y_002:153 u5:A 0
159 mux2i_4_Y_002:145 mux2i_4_Y_002:154 8.78050386
160 mux2i_4_Y_002:154 mux2i_4_Y_002:155 8.78050386
161 mux2i_4_Y_002:155 mux2i_4_Y_002:156 8.78050386
162 mux2i_4_Y_002:156 mux2i_4_Y_002:157 8.78050386
163 mux2i_4_Y_002:157 mux2i_4_Y_002:158 8.78050386
164 mux2i_4_Y_002:158 mux2i_4_Y_002:159 8.78050386
165 mux2i_4_Y_002:159 mux2i_4_Y_002:160 8.78050386
166 mux2i_4_Y_002:160 mux2i_4_Y_002:161 8.78050386
167 mux2i_4_Y_002:161 u6:A 0
168 mux2i_4_Y_002:129 mux2i_4_Y_002:162 8.78050386
169 mux2i_4_Y_002:162 mux2i_4_Y_002:163 8.78050386
170 mux2i_4_Y_002:163 mux2i_4_Y_002:164 8.78050386
171 mux2i_4_Y_002:164 mux2i_4_Y_002:165 8.78050386
172 mux2i_4_Y_002:165 mux2i_4_Y_002:166 8.78050386
173 mux2i_4_Y_002:166 mux2i_4_Y_002:167 8.78050386
174 mux2i_4_Y_002:167 mux2i_4_Y_002:168 8.78050386
175 mux2i_4_Y_002:168 mux2i_4_Y_002:169 8.78050386
176 mux2i_4_Y_002:169 mux2i_4_Y_002:170 8.78050386
177 mux2i_4_Y_002:170 mux2i_4_Y_002:171 8.78050386
178 mux2i_4_Y_002:171 mux2i_4_Y_002:172 8.78050386
179 mux2i_4_Y_002:172 mux2i_4_Y_002:173 8.78050386
180 mux2i_4_Y_002:173 mux2i_4_Y_002:174 8.78050386
181 mux2i_4_Y_002:174 mux2i_4_Y_002:175 8.78050386
182 mux2i_4_Y_002:175 mux2i_4_Y_002:176 8.78050386
183 mux2i_4_Y_002:176 mux2i_4_Y_002:177 8.78050386
184 mux2i_4_Y_002:177 mux2i_4_Y_002:178 8.78050386
185 mux2i_4_Y_002:178 mux2i_4_Y_002:179 8.78050386
186 mux2i_4_Y_002:179 mux2i_4_Y_002:180 8.78050386
187 mux2i_4_Y_002:180 mux2i_4_Y_002:181 8.78050386
188 mux2i_4_Y_002:181 mux2i_4_Y_002:182 8.78050386
189 mux2i_4_Y_002:182 mux2i_4_Y_002:183 8.78050386
190 mux2i_4_Y_002:183 mux2i_4_Y_002:184 8.78050386
191 mux2i_4_Y_002:184 mux2i_4_Y_002:185 8.78050386
192 mux2i_4_Y_002:185 u7:B 0
193 mux2i_4_Y_002:177 mux2i_4_Y_002:186 8.78050386
194 mux2i_4_Y_002:186 mux2i_4_Y_002:187 8.78050386
195 mux2i_4_Y_002:187 mux2i_4_Y_002:188 8.78050386
196 mux2i_4_Y_002:188 mux2i_4_Y_002:189 8.78050386
197 mux2i_4_Y_002:189 mux2i_4_Y_002:190 8.78050386
198 mux2i_4_Y_002:190 mux2i_4_Y_002:191 8.78050386
199 mux2i_4_Y_002:191 mux2i_4_Y_002:192 8.78050386
200 mux2i_4_Y_002:192 mux2i_4_Y_002:193 8.78050386
201 mux2i_4_Y_002:193 u8:B 0
*END
