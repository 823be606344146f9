// Written by abceff nets -seed 1
// Case net mux2i_4_Y_008: mux2i_4 Y driving a htree of fanout 2 in met2
*SPEF "IEEE 1481-1998"
*DESIGN "mux2i_4_Y_008"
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

*D_NET mux2i_4_Y_008 167.081894
*CONN
*I u0:Y O *D sky130_fd_sc_hd__mux2i_4
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 mux2i_4_Y_008:1 0.386763643
2 mux2i_4_Y_008:2 0.773527286
3 mux2i_4_Y_008:3 0.773527286
4 mux2i_4_Y_008:4 0.773527286
5 mux2i_4_Y_008:5 0.773527286
6 mux2i_4_Y_008:6 0.773527286
7 mux2i_4_Y_008:7 0.773527286
8 mux2i_4_Y_008:8 0.773527286
9 mux2i_4_Y_008:9 0.773527286
10 mux2i_4_Y_008:10 0.773527286
11 mux2i_4_Y_008:11 0.773527286
12 mux2i_4_Y_008:12 0.773527286
13 mux2i_4_Y_008:13 0.773527286
14 mux2i_4_Y_008:14 0.773527286
15 mux2i_4_Y_008:15 0.773527286
16 mux2i_4_Y_008:16 0.773527286
17 mux2i_4_Y_008:17 0.773527286
18 mux2i_4_Y_008:18 0.773527286
19 mux2i_4_Y_008:19 0.773527286
20 mux2i_4_Y_008:20 0.773527286
21 mux2i_4_Y_008:21 0.773527286
22 mux2i_4_Y_008:22 0.773527286
23 mux2i_4_Y_008:23 0.773527286
24 mux2i_4_Y_008:24 0.773527286
25 mux2i_4_Y_008:25 0.773527286
26 mux2i_4_Y_008:26 0.773527286
27 mux2i_4_Y_008:27 0.773527286
28 mux2i_4_Y_008:28 0.773527286
29 mux2i_4_Y_008:29 0.773527286
30 mux2i_4_Y_008:30 0.773527286
31 mux2i_4_Y_008:31 0.773527286
32 mux2i_4_Y_008:32 0.773527286
33 mux2i_4_Y_008:33 0.773527286
34 mux2i_4_Y_008:34 0.773527286
35 mux2i_4_Y_008:35 0.773527286
36 mux2i_4_Y_008:36 0.773527286
37 mux2i_4_Y_008:37 0.773527286
38 mux2i_4_Y_008:38 0.773527286
39 mux2i_4_Y_008:39 0.773527286
40 mux2i_4_Y_008:40 0.773527286
41 mux2i_4_Y_008:41 0.773527286
42 mux2i_4_Y_008:42 0.773527286
43 mux2i_4_Y_008:43 0.773527286
44 mux2i_4_Y_008:44 0.773527286
45 mux2i_4_Y_008:45 0.773527286
46 mux2i_4_Y_008:46 0.773527286
47 mux2i_4_Y_008:47 0.773527286
48 mux2i_4_Y_008:48 0.773527286
49 mux2i_4_Y_008:49 0.773527286
50 mux2i_4_Y_008:50 0.773527286
51 mux2i_4_Y_008:51 0.773527286
52 mux2i_4_Y_008:52 0.773527286
53 mux2i_4_Y_008:53 0.773527286
54 mux2i_4_Y_008:54 0.773527286
55 mux2i_4_Y_008:55 0.773527286
56 mux2i_4_Y_008:56 0.773527286
57 mux2i_4_Y_008:57 0.773527286
58 mux2i_4_Y_008:58 0.773527286
59 mux2i_4_Y_008:59 0.773527286
60 mux2i_4_Y_008:60 0.773527286
61 mux2i_4_Y_008:61 0.773527286
62 mux2i_4_Y_008:62 0.773527286
63 mux2i_4_Y_008:63 0.773527286
64 mux2i_4_Y_008:64 0.773527286
65 mux2i_4_Y_008:65 0.773527286
66 mux2i_4_Y_008:66 0.773527286
67 mux2i_4_Y_008:67 0.773527286
68 mux2i_4_Y_008:68 0.773527286
69 mux2i_4_Y_008:69 0.773527286
70 mux2i_4_Y_008:70 0.773527286
71 mux2i_4_Y_008:71 0.773527286
72 mux2i_4_Y_008:72 0.773527286
73 mux2i_4_Y_008:73 0.773527286
74 mux2i_4_Y_008:74 0.773527286
75 mux2i_4_Y_008:75 0.773527286
76 mux2i_4_Y_008:76 0.773527286
77 mux2i_4_Y_008:77 0.773527286
78 mux2i_4_Y_008:78 0.773527286
79 mux2i_4_Y_008:79 0.773527286
80 mux2i_4_Y_008:80 0.773527286
81 mux2i_4_Y_008:81 0.773527286
82 mux2i_4_Y_008:82 0.773527286
83 mux2i_4_Y_008:83 0.773527286
84 mux2i_4_Y_008:84 0.773527286
85 mux2i_4_Y_008:85 0.773527286
86 mux2i_4_Y_008:86 0.773527286
87 mux2i_4_Y_008:87 0.773527286
88 mux2i_4_Y_008:88 0.773527286
89 mux2i_4_Y_008:89 0.773527286
90 mux2i_4_Y_008:90 0.773527286
91 mux2i_4_Y_008:91 0.773527286
92 mux2i_4_Y_008:92 0.773527286
93 mux2i_4_Y_008:93 0.773527286
94 mux2i_4_Y_008:94 0.773527286
95 mux2i_4_Y_008:95 0.773527286
96 mux2i_4_Y_008:96 0.773527286
97 mux2i_4_Y_008:97 0.773527286
98 mux2i_4_Y_008:98 0.773527286
99 mux2i_4_Y_008:99 0.773527286
100 mux2i_4_Y_008:100 0.773527286
101 mux2i_4_Y_008:101 0.773527286
102 mux2i_4_Y_008:102 0.773527286
103 mux2i_4_Y_008:103 0.773527286
104 mux2i_4_Y_008:104 0.773527286
105 mux2i_4_Y_008:105 0.773527286
106 mux2i_4_Y_008:106 0.773527286
107 mux2i_4_Y_008:107 0.773527286
108 mux2i_4_Y_008:108 0.773527286
109 mux2i_4_Y_008:109 1.16029093
110 mux2i_4_Y_008:110 0.773527286
111 mux2i_4_Y_008:111 0.773527286
112 mux2i_4_Y_008:112 0.773527286
113 mux2i_4_Y_008:113 0.773527286
114 mux2i_4_Y_008:114 0.773527286
115 mux2i_4_Y_008:115 0.773527286
116 mux2i_4_Y_008:116 0.773527286
117 mux2i_4_Y_008:117 0.773527286
118 mux2i_4_Y_008:118 0.773527286
119 mux2i_4_Y_008:119 0.773527286
120 mux2i_4_Y_008:120 0.773527286
121 mux2i_4_Y_008:121 0.773527286
122 mux2i_4_Y_008:122 0.773527286
123 mux2i_4_Y_008:123 0.773527286
124 mux2i_4_Y_008:124 0.773527286
125 mux2i_4_Y_008:125 0.773527286
126 mux2i_4_Y_008:126 0.773527286
127 mux2i_4_Y_008:127 0.773527286
128 mux2i_4_Y_008:128 0.773527286
129 mux2i_4_Y_008:129 0.773527286
130 mux2i_4_Y_008:130 0.773527286
131 mux2i_4_Y_008:131 0.773527286
132 mux2i_4_Y_008:132 0.773527286
133 mux2i_4_Y_008:133 0.773527286
134 mux2i_4_Y_008:134 0.773527286
135 mux2i_4_Y_008:135 0.773527286
136 mux2i_4_Y_008:136 0.773527286
137 mux2i_4_Y_008:137 0.773527286
138 mux2i_4_Y_008:138 0.773527286
139 mux2i_4_Y_008:139 0.773527286
140 mux2i_4_Y_008:140 0.773527286
141 mux2i_4_Y_008:141 0.773527286
142 mux2i_4_Y_008:142 0.773527286
143 mux2i_4_Y_008:143 0.773527286
144 mux2i_4_Y_008:144 0.773527286
145 mux2i_4_Y_008:145 0.773527286
146 mux2i_4_Y_008:146 0.773527286
147 mux2i_4_Y_008:147 0.773527286
148 mux2i_4_Y_008:148 0.773527286
149 mux2i_4_Y_008:149 0.773527286
150 mux2i_4_Y_008:150 0.773527286
151 mux2i_4_Y_008:151 0.773527286
152 mux2i_4_Y_008:152 0.773527286
153 mux2i_4_Y_008:153 0.773527286
154 mux2i_4_Y_008:154 0.773527286
155 mux2i_4_Y_008:155 0.773527286
156 mux2i_4_Y_008:156 0.773527286
157 mux2i_4_Y_008:157 0.773527286
158 mux2i_4_Y_008:158 0.773527286
159 mux2i_4_Y_008:159 0.773527286
160 mux2i_4_Y_008:160 0.773527286
161 mux2i_4_Y_008:161 0.773527286
162 mux2i_4_Y_008:162 0.773527286
163 mux2i_4_Y_008:163 0.386763643
164 mux2i_4_Y_008:164 0.773527286
165 mux2i_4_Y_008:165 0.773527286
166 mux2i_4_Y_008:166 0.773527286
167 mux2i_4_Y_008:167 0.773527286
168 mux2i_4_Y_008:168 0.773527286
169 mux2i_4_Y_008:169 0.773527286
170 mux2i_4_Y_008:170 0.773527286
171 mux2i_4_Y_008:171 0.773527286
172 mux2i_4_Y_008:172 0.773527286
173 mux2i_4_Y_008:173 0.773527286
174 mux2i_4_Y_008:174 0.773527286
175 mux2i_4_Y_008:175 0.773527286
176 mux2i_4_Y_008:176 0.773527286
177 mux2i_4_Y_008:177 0.773527286
178 mux2i_4_Y_008:178 0.773527286
179 mux2i_4_Y_008:179 0.773527286
180 mux2i_4_Y_008:180 0.773527286
181 mux2i_4_Y_008:181 0.773527286
182 mux2i_4_Y_008:182 0.773527286
183 mux2i_4_Y_008:183 0.773527286
184 mux2i_4_Y_008:184 0.773527286
185 mux2i_4_Y_008:185 0.773527286
186 mux2i_4_Y_008:186 0.773527286
187 mux2i_4_Y_008:187 0.773527286
188 mux2i_4_Y_008:188 0.773527286
189 mux2i_4_Y_008:189 0.773527286
190 mux2i_4_Y_008:190 0.773527286
191 mux2i_4_Y_008:191 0.773527286
192 mux2i_4_Y_008:192 0.773527286
193 mux2i_4_Y_008:193 0.773527286
194 mux2i_4_Y_008:194 0.773527286
195 mux2i_4_Y_008:195 0.773527286
196 mux2i_4_Y_008:196 0.773527286
197 mux2i_4_Y_008:197 0.773527286
198 mux2i_4_Y_008:198 0.773527286
199 mux2i_4_Y_008:199 0.773527286
200 mux2i_4_Y_008:200 0.773527286
201 mux2i_4_Y_008:201 0.773527286
202 mux2i_4_Y_008:202 0.773527286
203 mux2i_4_Y_008:203 0.773527286
204 mux2i_4_Y_008:204 0.773527286
205 mux2i_4_Y_008:205 0.773527286
206 mux2i_4_Y_008:206 0.773527286
207 mux2i_4_Y_008:207 0.773527286
208 mux2i_4_Y_008:208 0.773527286
209 mux2i_4_Y_008:209 0.773527286
210 mux2i_4_Y_008:210 0.773527286
211 mux2i_4_Y_008:211 0.773527286
212 mux2i_4_Y_008:212 0.773527286
213 mux2i_4_Y_008:213 0.773527286
214 mux2i_4_Y_008:214 0.773527286
215 mux2i_4_Y_008:215 0.773527286
216 mux2i_4_Y_008:216 0.773527286
217 mux2i_4_Y_008:217 0.386763643
*RES
1 u0:Y mux2i_4_Y_008:1 0
2 mux2i_4_Y_008:1 mux2i_4_Y_008:2 8.8669926
3 mux2i_4_Y_008:2 mux2i_4_Y_008:3 8.8669926
4 mux2i_4_Y_008:3 mux2i_4_Y_008:4 8.8669926
5 mux2i_4_Y_008:4 mux2i_4_Y_008:5 8.8669926
6 mux2i_4_Y_008:5 mux2i_4_Y_008:6 8.8669926
7 mux2i_4_Y_008:6 mux2i_4_Y_008:7 8.8669926
8 mux2i_4_Y_008:7 mux2i_4_Y_008:8 8.8669926
9 mux2i_4_Y_008:8 mux2i_4_Y_008:9 8.8669926
10 mux2i_4_Y_008:9 mux2i_4_Y_008:10 8.8669926
11 mux2i_4_Y_008:10 mux2i_4_Y_008:11 8.8669926
12 mux2i_4_Y_008:11 mux2i_4_Y_008:12 8.8669926
13 mux2i_4_Y_008:12 mux2i_4_Y_008:13 8.8669926
14 mux2i_4_Y_008:13 mux2i_4_Y_008:14 8.8669926
15 mux2i_4_Y_008:14 mux2i_4_Y_008:15 8.8669926
16 mux2i_4_Y_008:15 mux2i_4_Y_008:16 8.8669926
17 mux2i_4_Y_008:16 mux2i_4_Y_008:17 8.8669926
18 mux2i_4_Y_008:17 mux2i_4_Y_008:18 8.8669926
19 mux2i_4_Y_008:18 mux2i_4_Y_008:19 8.8669926
20 mux2i_4_Y_008:19 mux2i_4_Y_008:20 8.8669926
21 mux2i_4_Y_008:20 mux2i_4_Y_008:21 8.8669926
22 mux2i_4_Y_008:21 mux2i_4_Y_008:22 8.8669926
23 mux2i_4_Y_008:22 mux2i_4_Y_008:23 8.8669926
24 mux2i_4_Y_008:23 mux2i_4_Y_008:24 8.8669926
25 mux2i_4_Y_008:24 mux2i_4_Y_008:25 8.8669926
26 mux2i_4_Y_008:25 mux2i_4_Y_008:26 8.8669926
27 mux2i_4_Y_008:26 mux2i_4_Y_008:27 8.8669926
28 mux2i_4_Y_008:27 mux2i_4_Y_008:28 8.8669926
29 mux2i_4_Y_008:28 mux2i_4_Y_008:29 8.8669926
30 mux2i_4_Y_008:29 mux2i_4_Y_008:30 8.8669926
31 mux2i_4_Y_008:30 mux2i_4_Y_008:31 8.8669926
32 mux2i_4_Y_008:31 mux2i_4_Y_008:32 8.8669926
33 mux2i_4_Y_008:32 mux2i_4_Y_008:33 8.8669926
34 mux2i_4_Y_008:33 mux2i_4_Y_008:34 8.8669926
35 mux2i_4_Y_008:34 mux2i_4_Y_008:35 8.8669926
36 mux2i_4_Y_008:35 mux2i_4_Y_008:36 8.8669926
37 mux2i_4_Y_008:36 mux2i_4_Y_008:37 8.8669926
38 mux2i_4_Y_008:37 mux2i_4_Y_008:38 8.8669926
39 mux2i_4_Y_008:38 mux2i_4_Y_008:39 8.8669926
40 mux2i_4_Y_008:39 mux2i_4_Y_008:40 8.8669926
41 mux2i_4_Y_008:40 mux2i_4_Y_008:41 8.8669926
42 mux2i_4_Y_008:41 mux2i_4_Y_008:42 8.8669926
43 mux2i_4_Y_008:42 mux2i_4_Y_008:43 8.8669926
44 mux2i_4_Y_008:43 mux2i_4_Y_008:44 8.8669926
45 mux2i_4_Y_008:44 mux2i_4_Y_008:45 8.8669926
46 mux2i_4_Y_008:45 mux2i_4_Y_008:46 8.8669926
47 mux2i_4_Y_008:46 mux2i_4_Y_008:47 8.8669926
48 mux2i_4_Y_008:47 mux2i_4_Y_008:48 8.8669926
49 mux2i_4_Y_008:48 mux2i_4_Y_008:49 8.8669926
50 mux2i_4_Y_008:49 mux2i_4_Y_008:50 8.8669926
51 mux2i_4_Y_008:50 mux2i_4_Y_008:51 8.8669926
52 mux2i_4_Y_008:51 mux2i_4_Y_008:52 8.8669926
53 mux2i_4_Y_008:52 mux2i_4_Y_008:53 8.8669926
54 mux2i_4_Y_008:53 mux2i_4_Y_008:54 8.8669926
55 mux2i_4_Y_008:54 mux2i_4_Y_008:55 8.8669926
56 mux2i_4_Y_008:55 mux2i_4_Y_008:56 8.8669926
57 mux2i_4_Y_008:56 mux2i_4_Y_008:57 8.8669926
58 mux2i_4_Y_008:57 mux2i_4_Y_008:58 8.8669926
59 mux2i_4_Y_008:58 mux2i_4_Y_008:59 8.8669926
60 mux2i_4_Y_008:59 mux2i_4_Y_008:60 8.8669926
61 mux2i_4_Y_008:60 mux2i_4_Y_008:61 8.8669926
62 mux2i_4_Y_008:61 mux2i_4_Y_008:62 8.8669926
63 mux2i_4_Y_008:62 mux2i_4_Y_008:63 8.8669926
64 mux2i_4_Y_008:63 mux2i_4_Y_008:64 8.8669926
65 mux2i_4_Y_008:64 mux2i_4_Y_008:65 8.8669926
66 mux2i_4_Y_008:65 mux2i_4_Y_008:66 8.8669926
67 mux2i_4_Y_008:66 mux2i_4_Y_008:67 8.8669926
68 mux2i_4_Y_008:67 mux2i_4_Y_008:68 8.8669926
69 mux2i_4_Y_008:68 mux2i_4_Y_008:69 8.8669926
70 mux2i_4_Y_008:69 mux2i_4_Y_008:70 8.8669926
71 mux2i_4_Y_008:70 mux2i_4_Y_008:71 8.8669926
72 mux2i_4_Y_008:71 mux2i_4_Y_008:72 8.8669926
73 mux2i_4_Y_008:72 mux2i_4_Y_008:73 8.8669926
74 mux2i_4_Y_008:73 mux2i_4_Y_008:74 8.8669926
75 mux2i_4_Y_008:74 mux2i_4_Y_008:75 8.8669926
76 mux2i_4_Y_008:75 mux2i_4_Y_008:76 8.8669926
77 mux2i_4_Y_008:76 mux2i_4_Y_008:77 8.8669926
78 mux2i_4_Y_008:77 mux2i_4_Y_008:78 8.8669926
79 mux2i_4_Y_008:78 mux2i_4_Y_008:79 8.8669926
80 mux2i_4_Y_008:79 mux2i_4_Y_008:80 8.8669926
81 mux2i_4_Y_008:80 mux2i_4_Y_008:81 8.8669926
82 mux2i_4_Y_008:81 mux2i_4_Y_008:82 8.8669926
83 mux2i_4_Y_008:82 mux2i_4_Y_008:83 8.8669926
84 mux2i_4_Y_008:83 mux2i_4_Y_008:84 8.8669926
85 mux2i_4_Y_008:84 mux2i_4_Y_008:85 8.8669926
86 mux2i_4_Y_008:85 mux2i_4_Y_008:86 8.8669926
87 mux2i_4_Y_008:86 mux2i_4_Y_008:87 8.8669926
88 mux2i_4_Y_008:87 mux2i_4_Y_008:88 8.8669926
89 mux2i_4_Y_008:88 mux2i_4_Y_008:89 8.8669926
90 mux2i_4_Y_008:89 mux2i_4_Y_008:90 8.8669926
91 mux2i_4_Y_008:90 mux2i_4_Y_008:91 8.8669926
92 mux2i_4_Y_008:91 mux2i_4_Y_008:92 8.8669926
93 mux2i_4_Y_008:92 mux2i_4_Y_008:93 8.8669926
94 mux2i_4_Y_008:93 mux2i_4_Y_008:94 8.8669926
95 mux2i_4_Y_008:94 mux2i_4_Y_008:95 8.8669926
96 mux2i_4_Y_008:95 mux2i_4_Y_008:96 8.8669926
97 mux2i_4_Y_008:96 mux2i_4_Y_008:97 8.8669926
98 mux2i_4_Y_008:97 mux2i_4_Y_008:98 8.8669926
99 mux2i_4_Y_008:98 mux2i_4_Y_008:99 8.8669926
100 mux2i_4_Y_008:99 mux2i_4_Y_008:100 8.8669926
101 mux2i_4_Y_008:100 mux2i_4_Y_008:101 8.8669926
102 mux2i_4_Y_008:101 mux2i_4_Y_008:102 8.8669926
103 mux2i_4_Y_008:102 mux2i_4_Y_008:103 8.8669926
104 mux2i_4_Y_008:103 mux2i_4_Y_008:104 8.8669926
105 mux2i_4_Y_008:104 mux2i_4_Y_008:105 8.8669926
106 mux2i_4_Y_008:105 mux2i_4_Y_008:106 8.8669926
107 mux2i_4_Y_008:106 mux2i_4_Y_008:107 8.8669926
108 mux2i_4_Y_008:107 mux2i_4_Y_008:108 8.8669926
109 mux2i_4_Y_008:108 mux2i_4_Y_008:109 8.8669926
110 mux2i_4_Y_008:109 mux2i_4_Y_008:110 8.8669926
111 mux2i_4_Y_008:110 mux2i_4_Y_008:111 8.8669926
112 mux2i_4_Y_008:111 mux2i_4_Y_008:112 8.8669926
113 mux2i_4_Y_008:112 mux2i_4_Y_008:113 8.8669926
114 mux2i_4_Y_008:113 mux2i_4_Y_008:114 8.8669926
115 mux2i_4_Y_008:114 mux2i_4_Y_008:115 8.8669926
116 mux2i_4_Y_008:115 mux2i_4_Y_008:116 8.8669926
117 mux2i_4_Y_008:116 mux2i_4_Y_008:117 8.8669926
118 mux2i_4_Y_008:117 mux2i_4_Y_008:118 8.8669926
119 mux2i_4_Y_008:118 mux2i_4_Y_008:119 8.8669926
120 mux2i_4_Y_008:119 mux2i_4_Y_008:120 8.8669926
121 mux2i_4_Y_008:120 mux2i_4_Y_008:121 8.8669926
122 mux2i_4_Y_008:121 mux2i_4_Y_008:122 8.8669926
123 mux2i_4_Y_008:122 mux2i_4_Y_008:123 8.8669926
124 mux2i_4_Y_008:123 mux2i_4_Y_008:124 8.8669926
125 mux2i_4_Y_008:124 mux2i_4_Y_008:125 8.8669926
126 mux2i_4_Y_008:125 mux2i_4_Y_008:126 8.8669926
127 mux2i_4_Y_008:126 mux2i_4_Y_008:127 8.8669926
128 mux2i_4_Y_008:127 mux2i_4_Y_008:128 8.8669926
129 mux2i_4_Y_008:128 mux2i_4_Y_008:129 8.8669926
130 mux2i_4_Y_008:129 mux2i_4_Y_008:130 8.8669926
131 mux2i_4_Y_008:130 mux2i_4_Y_008:131 8.8669926
132 mux2i_4_Y_008:131 mux2i_4_Y_008:132 8.8669926
133 mux2i_4_Y_008:132 mux2i_4_Y_008:133 8.8669926
134 mux2i_4_Y_008:133 mux2i_4_Y_008:134 8.8669926
135 mux2i_4_Y_008:134 mux2i_4_Y_008:135 8.8669926
136 mux2i_4_Y_008:135 mux2i_4_Y_008:136 8.8669926
137 mux2i_4_Y_008:136 mux2i_4_Y_008:137 8.8669926
138 mux2i_4_Y_008:137 mux2i_4_Y_008:138 8.8669926
139 mux2i_4_Y_008:138 mux2i_4_Y_008:139 8.8669926
140 mux2i_4_Y_008:139 mux2i_4_Y_008:140 8.8669926
141 mux2i_4_Y_008:140 mux2i_4_Y_008:141 8.8669926
142 mux2i_4_Y_008:141 mux2i_4_Y_008:142 8.8669926
143 mux2i_4_Y_008:142 mux2i_4_Y_008:143 8.8669926
144 mux2i_4_Y_008:143 mux2i_4_Y_008:144 8.8669926
145 mux2i_4_Y_008:144 mux2i_4_Y_008:145 8.8669926
146 mux2i_4_Y_008:145 mux2i_4_Y_008:146 8.8669926
147 mux2i_4_Y_008:146 mux2i_4_Y_008:147 8.8669926
148 mux2i_4_Y_008:147 mux2i_4_Y_008:148 8.8669926
149 mux2i_4_Y_008:148 mux2i_4_Y_008:149 8.8669926
150 mux2i_4_Y_008:149 mux2i_4_Y_008:150 8.8669926
151 mux2i_4_Y_008:150 mux2i_4_Y_008:151 8.8669926
152 mux2i_4_Y_008:151 mux2i_4_Y_008:152 8.8669926
153 mux2i_4_Y_008:152 mux2i_4_Y_008:153 8.8669926
154 mux2i_4_Y_008:153 mux2i_4_Y_008:154 8.8669926
155 mux2i_4_Y_008:154 mux2i_4_Y_008:155 8.8669926
156 mux2i_4_Y_008:155 mux2i_4_Y_008:156 8.8669926
157 mux2i_4_Y_008:156 mux2i_4_Y_008:157 8.8669926
158 mux2i_4_Y_008:157 mux2i_4_Y_008:158 8.8669926
159 mux2i_4_Y_008:158 mux2i_4_Y_008:159 8.8669926
160 mux2i_4_Y_008:159 mux2i_4_Y_008:160 8.8669926
161 mux2i_4_Y_008:160 mux2i_4_Y_008:161 8.8669926
162 mux2i_4_Y_008:161 mux2i_4_Y_008:162 8.8669926
163 mux2i_4_Y_008:162 mux2i_4_Y_008:163 8.8669926
164 mux2i_4_Y_008:163 u1:B 0
165 mux2i_4_Y_008:109 mux2i_4_Y_008:164 8.8669926
166 mux2i_4_Y_008:164 mux2i_4_Y_008:165 8.8669926
167 mux2i_4_Y_008:165 mux2i_4_Y_008:166 8.8669926
168 mux2i_4_Y_008:166 mux2i_4_Y_008:167 8.8669926
169 mux2i_4_Y_008:167 mux2i_4_Y_008:168 8.8669926
170 mux2i_4_Y_008:168 mux2i_4_Y_008:169 8.8669926
171 mux2i_4_Y_008:169 mux2i_4_Y_008:170 8.8669926
172 mux2i_4_Y_008:170 mux2i_4_Y_008:171 8.8669926
173 mux2i_4_Y_008:171 mux2i_4_Y_008:172 8.8669926
174 mux2i_4_Y_008:172 mux2i_4_Y_008:173 8.8669926
175 mux2i_4_Y_008:173 mux2i_4_Y_008:174 8.8669926
176 mux2i_4_Y_008:174 mux2i_4_Y_008:175 8.8669926
177 mux2i_4_Y_008:175 mux2i_4_Y_008:176 8.8669926
178 mux2i_4_Y_008:176 mux2i_4_Y_008:177 8.8669926
179 mux2i_4_Y_008:177 mux2i_4_Y_008:178 8.8669926
180 mux2i_4_Y_008:178 mux2i_4_Y_008:179 8.8669926
181 mux2i_4_Y_008:179 mux2i_4_Y_008:180 8.8669926
182 mux2i_4_Y_008:180 mux2i_4_Y_008:181 8.8669926
183 mux2i_4_Y_008:181 mux2i_4_Y_008:182 8.8669926
184 mux2i_4_Y_008:182 mux2i_4_Y_008:183 8.8669926
185 mux2i_4_Y_008:183 mux2i_4_Y_008:184 8.8669926
186 mux2i_4_Y_008:184 mux2i_4_Y_008:185 8.8669926
187 mux2i_4_Y_008:185 mux2i_4_Y_008:186 8.8669926
188 mux2i_4_Y_008:186 mux2i_4_Y_008:187 8.8669926
189 mux2i_4_Y_008:187 mux2i_4_Y_008:188 8.8669926
190 mux2i_4_Y_008:188 mux2i_4_Y_008:189 8.8669926
191 mux2i_4_Y_008:189 mux2i_4_Y_008:190 8.8669926
192 mux2i_4_Y_008:190 mux2i_4_Y_008:191 8.8669926
193 mux2i_4_Y_008:191 mux2i_4_Y_008:192 8.8669926
194 mux2i_4_Y_008:192 mux2i_4_Y_008:193 8.8669926
195 mux2i_4_Y_008:193 mux2i_4_Y_008:194 8.8669926
196 mux2i_4_Y_008:194 mux2i_4_Y_008:195 8.8669926
197 mux2i_4_Y_008:195 mux2i_4_Y_008:196 8.8669926
198 mux2i_4_Y_008:196 mux2i_4_Y_008:197 8.8669926
199 mux2i_4_Y_008:197 mux2i_4_Y_008:198 8.8669926
200 mux2i_4_Y_008:198 mux2i_4_Y_008:199 8.8669926
201 mux2i_4_Y_008:199 mux2i_4_Y_008:200 8.8669926
202 mux2i_4_Y_008:200 mux2i_4_Y_008:201 8.8669926
203 mux2i_4_Y_008:201 mux2i_4_Y_008:202 8.8669926
204 mux2i_4_Y_008:202 mux2i_4_Y_008:203 8.8669926
205 mux2i_4_Y_008:203 mux2i_4_Y_008:204 8.8669926
206 mux2i_4_Y_008:204 mux2i_4_Y_008:205 8.8669926
207 mux2i_4_Y_008:205 mux2i_4_Y_008:206 8.8669926
208 mux2i_4_Y_008:206 mux2i_4_Y_008:207 8.8669926
209 mux2i_4_Y_008:207 mux2i_4_Y_008:208 8.8669926
210 mux2i_4_Y_008:208 mux2i_4_Y_008:209 8.8669926
211 mux2i_4_Y_008:209 mux2i_4_Y_008:210 8.8669926
212 mux2i_4_Y_008:210 mux2i_4_Y_008:211 8.8669926
213 mux2i_4_Y_008:211 mux2i_4_Y_008:212 8.8669926
214 mux2i_4_Y_008:212 mux2i_4_Y_008:213 8.8669926
215 mux2i_4_Y_008:213 mux2i_4_Y_008:214 8.8669926
216 mux2i_4_Y_008:214 mux2i_4_Y_008:215 8.8669926
217 mux2i_4_Y_008:215 mux2i_4_Y_008:216 8.8669926
218 mux2i_4_Y_008:216 mux2i_4_Y_008:217 8.8669926
219 mux2i_4_Y_008:217 u2:B 0
*END
