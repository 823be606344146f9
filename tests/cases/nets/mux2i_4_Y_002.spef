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

*D_NET mux2i_4_Y_002 152.535969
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
1 mux2i_4_Y_002:1 0.423711026
2 mux2i_4_Y_002:2 0.847422052
3 mux2i_4_Y_002:3 0.847422052
4 mux2i_4_Y_002:4 0.847422052
5 mux2i_4_Y_002:5 0.847422052
6 mux2i_4_Y_002:6 0.847422052
7 mux2i_4_Y_002:7 0.847422052
8 mux2i_4_Y_002:8 0.847422052
9 mux2i_4_Y_002:9 0.847422052
10 mux2i_4_Y_002:10 0.847422052
11 mux2i_4_Y_002:11 0.847422052
12 mux2i_4_Y_002:12 0.847422052
13 mux2i_4_Y_002:13 0.847422052
14 mux2i_4_Y_002:14 0.847422052
15 mux2i_4_Y_002:15 0.847422052
16 mux2i_4_Y_002:16 0.847422052
17 mux2i_4_Y_002:17 0.847422052
18 mux2i_4_Y_002:18 0.847422052
19 mux2i_4_Y_002:19 0.847422052
20 mux2i_4_Y_002:20 0.847422052
21 mux2i_4_Y_002:21 0.847422052
22 mux2i_4_Y_002:22 0.847422052
23 mux2i_4_Y_002:23 0.847422052
24 mux2i_4_Y_002:24 0.847422052
25 mux2i_4_Y_002:25 0.847422052
26 mux2i_4_Y_002:26 0.847422052
27 mux2i_4_Y_002:27 0.847422052
28 mux2i_4_Y_002:28 0.847422052
29 mux2i_4_Y_002:29 0.847422052
30 mux2i_4_Y_002:30 0.847422052
31 mux2i_4_Y_002:31 1.27113308
32 mux2i_4_Y_002:32 0.847422052
33 mux2i_4_Y_002:33 0.847422052
34 mux2i_4_Y_002:34 0.847422052
35 mux2i_4_Y_002:35 0.847422052
36 mux2i_4_Y_002:36 0.847422052
37 mux2i_4_Y_002:37 0.847422052
38 mux2i_4_Y_002:38 0.847422052
39 mux2i_4_Y_002:39 0.847422052
40 mux2i_4_Y_002:40 0.847422052
41 mux2i_4_Y_002:41 0.847422052
42 mux2i_4_Y_002:42 0.847422052
43 mux2i_4_Y_002:43 0.847422052
44 mux2i_4_Y_002:44 0.847422052
45 mux2i_4_Y_002:45 0.847422052
46 mux2i_4_Y_002:46 1.27113308
47 mux2i_4_Y_002:47 0.847422052
48 mux2i_4_Y_002:48 0.847422052
49 mux2i_4_Y_002:49 0.847422052
50 mux2i_4_Y_002:50 0.847422052
51 mux2i_4_Y_002:51 0.847422052
52 mux2i_4_Y_002:52 0.847422052
53 mux2i_4_Y_002:53 0.847422052
54 mux2i_4_Y_002:54 0.847422052
55 mux2i_4_Y_002:55 0.847422052
56 mux2i_4_Y_002:56 0.847422052
57 mux2i_4_Y_002:57 0.847422052
58 mux2i_4_Y_002:58 0.847422052
59 mux2i_4_Y_002:59 0.847422052
60 mux2i_4_Y_002:60 0.847422052
61 mux2i_4_Y_002:61 1.2181692
62 mux2i_4_Y_002:62 0.794458174
63 mux2i_4_Y_002:63 0.794458174
64 mux2i_4_Y_002:64 0.794458174
65 mux2i_4_Y_002:65 0.794458174
66 mux2i_4_Y_002:66 0.794458174
67 mux2i_4_Y_002:67 0.794458174
68 mux2i_4_Y_002:68 0.794458174
69 mux2i_4_Y_002:69 0.397229087
70 mux2i_4_Y_002:70 0.794458174
71 mux2i_4_Y_002:71 0.794458174
72 mux2i_4_Y_002:72 0.794458174
73 mux2i_4_Y_002:73 0.794458174
74 mux2i_4_Y_002:74 0.794458174
75 mux2i_4_Y_002:75 0.794458174
76 mux2i_4_Y_002:76 0.794458174
77 mux2i_4_Y_002:77 0.397229087
78 mux2i_4_Y_002:78 0.847422052
79 mux2i_4_Y_002:79 0.847422052
80 mux2i_4_Y_002:80 0.847422052
81 mux2i_4_Y_002:81 0.847422052
82 mux2i_4_Y_002:82 0.847422052
83 mux2i_4_Y_002:83 0.847422052
84 mux2i_4_Y_002:84 0.847422052
85 mux2i_4_Y_002:85 0.847422052
86 mux2i_4_Y_002:86 0.847422052
87 mux2i_4_Y_002:87 0.847422052
88 mux2i_4_Y_002:88 0.847422052
89 mux2i_4_Y_002:89 0.847422052
90 mux2i_4_Y_002:90 0.847422052
91 mux2i_4_Y_002:91 0.847422052
92 mux2i_4_Y_002:92 1.2181692
93 mux2i_4_Y_002:93 0.794458174
94 mux2i_4_Y_002:94 0.794458174
95 mux2i_4_Y_002:95 0.794458174
96 mux2i_4_Y_002:96 0.794458174
97 mux2i_4_Y_002:97 0.794458174
98 mux2i_4_Y_002:98 0.794458174
99 mux2i_4_Y_002:99 0.794458174
100 mux2i_4_Y_002:100 0.397229087
101 mux2i_4_Y_002:101 0.794458174
102 mux2i_4_Y_002:102 0.794458174
103 mux2i_4_Y_002:103 0.794458174
104 mux2i_4_Y_002:104 0.794458174
105 mux2i_4_Y_002:105 0.794458174
106 mux2i_4_Y_002:106 0.794458174
107 mux2i_4_Y_002:107 0.794458174
108 mux2i_4_Y_002:108 0.397229087
109 mux2i_4_Y_002:109 0.847422052
110 mux2i_4_Y_002:110 0.847422052
111 mux2i_4_Y_002:111 0.847422052
112 mux2i_4_Y_002:112 0.847422052
113 mux2i_4_Y_002:113 0.847422052
114 mux2i_4_Y_002:114 0.847422052
115 mux2i_4_Y_002:115 0.847422052
116 mux2i_4_Y_002:116 0.847422052
117 mux2i_4_Y_002:117 0.847422052
118 mux2i_4_Y_002:118 0.847422052
119 mux2i_4_Y_002:119 0.847422052
120 mux2i_4_Y_002:120 0.847422052
121 mux2i_4_Y_002:121 0.847422052
122 mux2i_4_Y_002:122 0.847422052
123 mux2i_4_Y_002:123 1.27113308
124 mux2i_4_Y_002:124 0.847422052
125 mux2i_4_Y_002:125 0.847422052
126 mux2i_4_Y_002:126 0.847422052
127 mux2i_4_Y_002:127 0.847422052
128 mux2i_4_Y_002:128 0.847422052
129 mux2i_4_Y_002:129 0.847422052
130 mux2i_4_Y_002:130 0.847422052
131 mux2i_4_Y_002:131 0.847422052
132 mux2i_4_Y_002:132 0.847422052
133 mux2i_4_Y_002:133 0.847422052
134 mux2i_4_Y_002:134 0.847422052
135 mux2i_4_Y_002:135 0.847422052
136 mux2i_4_Y_002:136 0.847422052
137 mux2i_4_Y_002:137 0.847422052
138 mux2i_4_Y_002:138 1.2181692
139 mux2i_4_Y_002:139 0.794458174
140 mux2i_4_Y_002:140 0.794458174
141 mux2i_4_Y_002:141 0.794458174
142 mux2i_4_Y_002:142 0.794458174
143 mux2i_4_Y_002:143 0.794458174
144 mux2i_4_Y_002:144 0.794458174
145 mux2i_4_Y_002:145 0.794458174
146 mux2i_4_Y_002:146 0.397229087
147 mux2i_4_Y_002:147 0.794458174
148 mux2i_4_Y_002:148 0.794458174
149 mux2i_4_Y_002:149 0.794458174
150 mux2i_4_Y_002:150 0.794458174
151 mux2i_4_Y_002:151 0.794458174
152 mux2i_4_Y_002:152 0.794458174
153 mux2i_4_Y_002:153 0.794458174
154 mux2i_4_Y_002:154 0.397229087
155 mux2i_4_Y_002:155 0.847422052
156 mux2i_4_Y_002:156 0.847422052
157 mux2i_4_Y_002:157 0.847422052
158 mux2i_4_Y_002:158 0.847422052
159 mux2i_4_Y_002:159 0.847422052
160 mux2i_4_Y_002:160 0.847422052
161 mux2i_4_Y_002:161 0.847422052
162 mux2i_4_Y_002:162 0.847422052
163 mux2i_4_Y_002:163 0.847422052
164 mux2i_4_Y_002:164 0.847422052
165 mux2i_4_Y_002:165 0.847422052
166 mux2i_4_Y_002:166 0.847422052
167 mux2i_4_Y_002:167 0.847422052
168 mux2i_4_Y_002:168 0.847422052
169 mux2i_4_Y_002:169 1.2181692
170 mux2i_4_Y_002:170 0.794458174
171 mux2i_4_Y_002:171 0.794458174
172 mux2i_4_Y_002:172 0.794458174
173 mux2i_4_Y_002:173 0.794458174
174 mux2i_4_Y_002:174 0.794458174
175 mux2i_4_Y_002:175 0.794458174
176 mux2i_4_Y_002:176 0.794458174
177 mux2i_4_Y_002:177 0.397229087
178 mux2i_4_Y_002:178 0.794458174
179 mux2i_4_Y_002:179 0.794458174
180 mux2i_4_Y_002:180 0.794458174
181 mux2i_4_Y_002:181 0.794458174
182 mux2i_4_Y_002:182 0.794458174
183 mux2i_4_Y_002:183 0.794458174
184 mux2i_4_Y_002:184 0.794458174
185 mux2i_4_Y_002:185 0.397229087
*RES
1 u0:Y mux2i_4_Y_002:1 0
2 mux2i_4_Y_002:1 mux2i_4_Y_002:2 8.92849022
3 mux2i_4_Y_002:2 mux2i_4_Y_002:3 8.92849022
4 mux2i_4_Y_002:3 mux2i_4_Y_002:4 8.92849022
5 mux2i_4_Y_002:4 mux2i_4_Y_002:5 8.92849022
6 mux2i_4_Y_002:5 mux2i_4_Y_002:6 8.92849022
7 mux2i_4_Y_002:6 mux2i_4_Y_002:7 8.92849022
8 mux2i_4_Y_002:7 mux2i_4_Y_002:8 8.92849022
9 mux2i_4_Y_002:8 mux2i_4_Y_002:9 8.92849022
10 mux2i_4_Y_002:9 mux2i_4_Y_002:10 8.92849022
11 mux2i_4_Y_002:10 mux2i_4_Y_002:11 8.92849022
12 mux2i_4_Y_002:11 mux2i_4_Y_002:12 8.92849022
13 mux2i_4_Y_002:12 mux2i_4_Y_002:13 8.92849022
14 mux2i_4_Y_002:13 mux2i_4_Y_002:14 8.92849022
15 mux2i_4_Y_002:14 mux2i_4_Y_002:15 8.92849022
16 mux2i_4_Y_002:15 mux2i_4_Y_002:16 8.92849022
17 mux2i_4_Y_002:16 mux2i_4_Y_002:17 8.92849022
18 mux2i_4_Y_002:17 mux2i_4_Y_002:18 8.92849022
19 mux2i_4_Y_002:18 mux2i_4_Y_002:19 8.92849022
20 mux2i_4_Y_002:19 mux2i_4_Y_002:20 8.92849022
21 mux2i_4_Y_002:20 mux2i_4_Y_002:21 8.92849022
22 mux2i_4_Y_002:21 mux2i_4_Y_002:22 8.92849022
23 mux2i_4_Y_002:22 mux2i_4_Y_002:23 8.92849022
24 mux2i_4_Y_002:23 mux2i_4_Y_002:24 8.92849022
25 mux2i_4_Y_002:24 mux2i_4_Y_002:25 8.92849022
26 mux2i_4_Y_002:25 mux2i_4_Y_002:26 8.92849022
27 mux2i_4_Y_002:26 mux2i_4_Y_002:27 8.92849022
28 mux2i_4_Y_002:27 mux2i_4_Y_002:28 8.92849022
29 mux2i_4_Y_002:28 mux2i_4_Y_002:29 8.92849022
30 mux2i_4_Y_002:29 mux2i_4_Y_002:30 8.92849022
31 mux2i_4_Y_002:30 mux2i_4_Y_002:31 8.92849022
32 mux2i_4_Y_002:31 mux2i_4_Y_002:32 8.92849022
33 mux2i_4_Y_002:32 mux2i_4_Y_002:33 8.92849022
34 mux2i_4_Y_002:33 mux2i_4_Y_002:34 8.92849022
35 mux2i_4_Y_002:34 mux2i_4_Y_002:35 8.92849022
36 mux2i_4_Y_002:35 mux2i_4_Y_002:36 8.92849022
37 mux2i_4_Y_002:36 mux2i_4_Y_002:37 8.92849022
38 mux2i_4_Y_002:37 mux2i_4_Y_002:38 8.92849022
39 mux2i_4_Y_002:38 mux2i_4_Y_002:39 8.92849022
40 mux2i_4_Y_002:39 mux2i_4_Y_002:40 8.92849022
41 mux2i_4_Y_002:40 mux2i_4_Y_002:41 8.92849022
42 mux2i_4_Y_002:41 mux2i_4_Y_002:42 8.92849022
43 mux2i_4_Y_002:42 mux2i_4_Y_002:43 8.92849022
44 mux2i_4_Y_002:43 mux2i_4_Y_002:44 8.92849022
45 mux2i_4_Y_002:44 mux2i_4_Y_002:45 8.92849022
46 mux2i_4_Y_002:45 mux2i_4_Y_002:46 8.92849022
47 mux2i_4_Y_002:46 mux2i_4_Y_002:47 8.92849022
48 mux2i_4_Y_002:47 mux2i_4_Y_002:48 8.92849022
49 mux2i_4_Y_002:48 mux2i_4_Y_002:49 8.92849022
50 mux2i_4_Y_002:49 mux2i_4_Y_002:50 8.92849022
51 mux2i_4_Y_002:50 mux2i_4_Y_002:51 8.92849022
52 mux2i_4_Y_002:51 mux2i_4_Y_002:52 8.92849022
53 mux2i_4_Y_002:52 mux2i_4_Y_002:53 8.92849022
54 mux2i_4_Y_002:53 mux2i_4_Y_002:54 8.92849022
55 mux2i_4_Y_002:54 mux2i_4_Y_002:55 8.92849022
56 mux2i_4_Y_002:55 mux2i_4_Y_002:56 8.92849022
57 mux2i_4_Y_002:56 mux2i_4_Y_002:57 8.92849022
58 mux2i_4_Y_002:57 mux2i_4_Y_002:58 8.92849022
59 mux2i_4_Y_002:58 mux2i_4_Y_002:59 8.92849022
60 mux2i_4_Y_002:59 mux2i_4_Y_002:60 8.92849022
61 mux2i_4_Y_002:60 mux2i_4_Y_002:61 8.92849022
62 mux2i_4_Y_002:61 mux2i_4_Y_002:62 8.37045958
63 mux2i_4_Y_002:62 mux2i_4_Y_002:63 8.37045958
64 mux2i_4_Y_002:63 mux2i_4_Y_002:64 8.37045958
65 mux2i_4_Y_002:64 mux2i_4_Y_002:65 8.37045958
66 mux2i_4_Y_002:65 mux2i_4_Y_002:66 8.37045958
67 mux2i_4_Y_002:66 mux2i_4_Y_002:67 8.37045958
68 mux2i_4_Y_002:67 mux2i_4_Y_002:68 8.37045958
69 mux2i_4_Y_002:68 mux2i_4_Y_002:69 8.37045958
70 mux2i_4_Y_002:69 u1:B 0
71 mux2i_4_Y_002:61 mux2i_4_Y_002:70 8.37045958
72 mux2i_4_Y_002:70 mux2i_4_Y_002:71 8.37045958
73 mux2i_4_Y_002:71 mux2i_4_Y_002:72 8.37045958
74 mux2i_4_Y_002:72 mux2i_4_Y_002:73 8.37045958
75 mux2i_4_Y_002:73 mux2i_4_Y_002:74 8.37045958
76 mux2i_4_Y_002:74 mux2i_4_Y_002:75 8.37045958
77 mux2i_4_Y_002:75 mux2i_4_Y_002:76 8.37045958
78 mux2i_4_Y_002:76 mux2i_4_Y_002:77 8.37045958
79 mux2i_4_Y_002:77 u2:A 0
80 mux2i_4_Y_002:46 mux2i_4_Y_002:78 8.92849022
81 mux2i_4_Y_002:78 mux2i_4_Y_002:79 8.92849022
82 mux2i_4_Y_002:79 mux2i_4_Y_002:80 8.92849022
83 mux2i_4_Y_002:80 mux2i_4_Y_002:81 8.92849022
84 mux2i_4_Y_002:81 mux2i_4_Y_002:82 8.92849022
85 mux2i_4_Y_002:82 mux2i_4_Y_002:83 8.92849022
86 mux2i_4_Y_002:83 mux2i_4_Y_002:84 8.92849022
87 mux2i_4_Y_002:84 mux2i_4_Y_002:85 8.92849022
88 mux2i_4_Y_002:85 mux2i_4_Y_002:86 8.92849022
89 mux2i_4_Y_002:86 mux2i_4_Y_002:87 8.92849022
90 mux2i_4_Y_002:87 mux2i_4_Y_002:88 8.92849022
91 mux2i_4_Y_002:88 mux2i_4_Y_002:89 8.92849022
92 mux2i_4_Y_002:89 mux2i_4_Y_002:90 8.92849022
93 mux2i_4_Y_002:90 mux2i_4_Y_002:91 8.92849022
94 mux2i_4_Y_002:91 mux2i_4_Y_002:92 8.92849022
95 mux2i_4_Y_002:92 mux2i_4_Y_002:93 8.37045958
96 mux2i_4_Y_002:93 mux2i_4_Y_002:94 8.37045958
97 mux2i_4_Y_002:94 mux2i_4_Y_002:95 8.37045958
98 mux2i_4_Y_002:95 mux2i_4_Y_002:96 8.37045958
99 mux2i_4_Y_002:96 mux2i_4_Y_002:97 8.37045958
100 mux2i_4_Y_002:97 mux2i_4_Y_002:98 8.37045958
101 mux2i_4_Y_002:98 mux2i_4_Y_002:99 8.37045958
102 mux2i_4_Y_002:99 mux2i_4_Y_002:100 8.37045958
103 mux2i_4_Y_002:100 u3:B 0
104 mux2i_4_Y_002:92 mux2i_4_Y_002:101 8.37045958
105 mux2i_4_Y_002:101 mux2i_4_Y_002:102 8.37045958
106 mux2i_4_Y_002:102 mux2i_4_Y_002:103 8.37045958
107 mux2i_4_Y_002:103 mux2i_4_Y_002:104 8.37045958
108 mux2i_4_Y_002:104 mux2i_4_Y_002:105 8.37045958
109 mux2i_4_Y_002:105 mux2i_4_Y_002:106 8.37045958
110 mux2i_4_Y_002:106 mux2i_4_Y_002:107 8.37045958
111 mux2i_4_Y_002:107 mux2i_4_Y_002:108 8.37045958
112 mux2i_4_Y_002:108 u4:B 0
113 mux2i_4_Y_002:31 mux2i_4_Y_002:109 8.92849022
114 mux2i_4_Y_002:109 mux2i_4_Y_002:110 8.92849022
115 mux2i_4_Y_002:110 mux2i_4_Y_002:111 8.92849022
116 mux2i_4_Y_002:111 mux2i_4_Y_002:112 8.92849022
117 mux2i_4_Y_002:112 mux2i_4_Y_002:113 8.92849022
118 mux2i_4_Y_002:113 mux2i_4_Y_002:114 8.92849022
119 mux2i_4_Y_002:114 mux2i_4_Y_002:115 8.92849022
120 mux2i_4_Y_002:115 mux2i_4_Y_002:116 8.92849022
121 mux2i_4_Y_002:116 mux2i_4_Y_002:117 8.92849022
122 mux2i_4_Y_002:117 mux2i_4_Y_002:118 8.92849022
123 mux2i_4_Y_002:118 mux2i_4_Y_002:119 8.92849022
124 mux2i_4_Y_002:119 mux2i_4_Y_002:120 8.92849022
125 mux2i_4_Y_002:120 mux2i_4_Y_002:121 8.92849022
126 mux2i_4_Y_002:121 mux2i_4_Y_002:122 8.92849022
127 mux2i_4_Y_002:122 mux2i_4_Y_002:123 8.92849022
128 mux2i_4_Y_002:123 mux2i_4_Y_002:124 8.92849022
129 mux2i_4_Y_002:124 mux2i_4_Y_002:125 8.92849022
130 mux2i_4_Y_002:125 mux2i_4_Y_002:126 8.92849022
131 mux2i_4_Y_002:126 mux2i_4_Y_002:127 8.92849022
132 mux2i_4_Y_002:127 mux2i_4_Y_002:128 8.92849022
133 mux2i_4_Y_002:128 mux2i_4_Y_002:129 8.92849022
134 mux2i_4_Y_002:129 mux2i_4_Y_002:130 8.92849022
135 mux2i_4_Y_002:130 mux2i_4_Y_002:131 8.92849022
136 mux2i_4_Y_002:131 mux2i_4_Y_002:132 8.92849022
137 mux2i_4_Y_002:132 mux2i_4_Y_002:133 8.92849022
138 mux2i_4_Y_002:133 mux2i_4_Y_002:134 8.92849022
139 mux2i_4_Y_002:134 mux2i_4_Y_002:135 8.92849022
140 mux2i_4_Y_002:135 mux2i_4_Y_002:136 8.92849022
141 mux2i_4_Y_002:136 mux2i_4_Y_002:137 8.92849022
142 mux2i_4_Y_002:137 mux2i_4_Y_002:138 8.92849022
143 mux2i_4_Y_002:138 mux2i_4_Y_002:139 8.37045958
144 mux2i_4_Y_002:139 mux2i_4_Y_002:140 8.37045958
145 mux2i_4_Y_002:140 mux2i_4_Y_002:141 8.37045958
146 mux2i_4_Y_002:141 mux2i_4_Y_002:142 8.37045958
147 mux2i_4_Y_002:142 mux2i_4_Y_002:143 8.37045958
148 mux2i_4_Y_002:143 mux2i_4_Y_002:144 8.37045958
149 mux2i_4_Y_002:144 mux2i_4_Y_002:145 8.37045958
150 mux2i_4_Y_002:145 mux2i_4_Y_002:146 8.37045958
151 mux2i_4_Y_002:146 u5:A 0
152 mux2i_4_Y_002:138 mux2i_4_Y_002:147 8.37045958
153 mux2i_4_Y_002:147 mux2i_4_Y_002:148 8.37045958
154 mux2i_4_Y_002:148 mux2i_4_Y_002:149 8.37045958
155 mux2i_4_Y_002:149 mux2i_4_Y_002:150 8.37045958
156 mux2i_4_Y_002:150 mux2i_4_Y_002:151 8.37045958
157 mux2i_4_Y_002:151 mux2i_4_Y_002:152 8.37045958
158 mux2i_4_Y_002:152 mux2i_4_Y_002:153 8.37045958
159 mux2i_4_Y_002:153 mux2i_4_Y_002:154 8.37045958
160 mux2i_4_Y_002:154 u6:A 0
161 mux2i_4_Y_002:123 mux2i_4_Y_002:155 8.92849022
162 mux2i_4_Y_002:155 mux2i_4_Y_002:156 8.92849022
163 mux2i_4_Y_002:156 mux2i_4_Y_002:157 8.92849022
164 mux2i_4_Y_002:157 mux2i_4_Y_002:158 8.92849022
165 mux2i_4_Y_002:158 mux2i_4_Y_002:159 8.92849022
166 mux2i_4_Y_002:159 mux2i_4_Y_002:160 8.92849022
167 mux2i_4_Y_002:160 mux2i_4_Y_002:161 8.92849022
168 mux2i_4_Y_002:161 mux2i_4_Y_002:162 8.92849022
169 mux2i_4_Y_002:162 mux2i_4_Y_002:163 8.92849022
170 mux2i_4_Y_002:163 mux2i_4_Y_002:164 8.92849022
171 mux2i_4_Y_002:164 mux2i_4_Y_002:165 8.92849022
172 mux2i_4_Y_002:165 mux2i_4_Y_002:166 8.92849022
173 mux2i_4_Y_002:166 mux2i_4_Y_002:167 8.92849022
174 mux2i_4_Y_002:167 mux2i_4_Y_002:168 8.92849022
175 mux2i_4_Y_002:168 mux2i_4_Y_002:169 8.92849022
176 mux2i_4_Y_002:169 mux2i_4_Y_002:170 8.37045958
177 mux2i_4_Y_002:170 mux2i_4_Y_002:171 8.37045958
178 mux2i_4_Y_002:171 mux2i_4_Y_002:172 8.37045958
179 mux2i_4_Y_002:172 mux2i_4_Y_002:173 8.37045958
180 mux2i_4_Y_002:173 mux2i_4_Y_002:174 8.37045958
181 mux2i_4_Y_002:174 mux2i_4_Y_002:175 8.37045958
182 mux2i_4_Y_002:175 mux2i_4_Y_002:176 8.37045958
183 mux2i_4_Y_002:176 mux2i_4_Y_002:177 8.37045958
184 mux2i_4_Y_002:177 u7:B 0
185 mux2i_4_Y_002:169 mux2i_4_Y_002:178 8.37045958
186 mux2i_4_Y_002:178 mux2i_4_Y_002:179 8.37045958
187 mux2i_4_Y_002:179 mux2i_4_Y_002:180 8.37045958
188 mux2i_4_Y_002:180 mux2i_4_Y_002:181 8.37045958
189 mux2i_4_Y_002:181 mux2i_4_Y_002:182 8.37045958
190 mux2i_4_Y_002:182 mux2i_4_Y_002:183 8.37045958
191 mux2i_4_Y_002:183 mux2i_4_Y_002:184 8.37045958
192 mux2i_4_Y_002:184 mux2i_4_Y_002:185 8.37045958
193 mux2i_4_Y_002:185 u8:B 0
*END
