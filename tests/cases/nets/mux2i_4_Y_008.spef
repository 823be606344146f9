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

*D_NET mux2i_4_Y_008 168.217584
*CONN
*I u0:Y O *D sky130_fd_sc_hd__mux2i_4
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 mux2i_4_Y_008:1 0.389392556
2 mux2i_4_Y_008:2 0.778785113
3 mux2i_4_Y_008:3 0.778785113
4 mux2i_4_Y_008:4 0.778785113
5 mux2i_4_Y_008:5 0.778785113
6 mux2i_4_Y_008:6 0.778785113
7 mux2i_4_Y_008:7 0.778785113
8 mux2i_4_Y_008:8 0.778785113
9 mux2i_4_Y_008:9 0.778785113
10 mux2i_4_Y_008:10 0.778785113
11 mux2i_4_Y_008:11 0.778785113
12 mux2i_4_Y_008:12 0.778785113
13 mux2i_4_Y_008:13 0.778785113
14 mux2i_4_Y_008:14 0.778785113
15 mux2i_4_Y_008:15 0.778785113
16 mux2i_4_Y_008:16 0.778785113
17 mux2i_4_Y_008:17 0.778785113
18 mux2i_4_Y_008:18 0.778785113
19 mux2i_4_Y_008:19 0.778785113
20 mux2i_4_Y_008:20 0.778785113
21 mux2i_4_Y_008:21 0.778785113
22 mux2i_4_Y_008:22 0.778785113
23 mux2i_4_Y_008:23 0.778785113
24 mux2i_4_Y_008:24 0.778785113
25 mux2i_4_Y_008:25 0.778785113
26 mux2i_4_Y_008:26 0.778785113
27 mux2i_4_Y_008:27 0.778785113
28 mux2i_4_Y_008:28 0.778785113
29 mux2i_4_Y_008:29 0.778785113
30 mux2i_4_Y_008:30 0.778785113
31 mux2i_4_Y_008:31 0.778785113
32 mux2i_4_Y_008:32 0.778785113
33 mux2i_4_Y_008:33 0.778785113
34 mux2i_4_Y_008:34 0.778785113
35 mux2i_4_Y_008:35 0.778785113
36 mux2i_4_Y_008:36 0.778785113
37 mux2i_4_Y_008:37 0.778785113
38 mux2i_4_Y_008:38 0.778785113
39 mux2i_4_Y_008:39 0.778785113
40 mux2i_4_Y_008:40 0.778785113
41 mux2i_4_Y_008:41 0.778785113
42 mux2i_4_Y_008:42 0.778785113
43 mux2i_4_Y_008:43 0.778785113
44 mux2i_4_Y_008:44 0.778785113
45 mux2i_4_Y_008:45 0.778785113
46 mux2i_4_Y_008:46 0.778785113
47 mux2i_4_Y_008:47 0.778785113
48 mux2i_4_Y_008:48 0.778785113
49 mux2i_4_Y_008:49 0.778785113
50 mux2i_4_Y_008:50 0.778785113
51 mux2i_4_Y_008:51 0.778785113
52 mux2i_4_Y_008:52 0.778785113
53 mux2i_4_Y_008:53 0.778785113
54 mux2i_4_Y_008:54 0.778785113
55 mux2i_4_Y_008:55 0.778785113
56 mux2i_4_Y_008:56 0.778785113
57 mux2i_4_Y_008:57 0.778785113
58 mux2i_4_Y_008:58 0.778785113
59 mux2i_4_Y_008:59 0.778785113
60 mux2i_4_Y_008:60 0.778785113
61 mux2i_4_Y_008:61 0.778785113
62 mux2i_4_Y_008:62 0.778785113
63 mux2i_4_Y_008:63 0.778785113
64 mux2i_4_Y_008:64 0.778785113
65 mux2i_4_Y_008:65 0.778785113
66 mux2i_4_Y_008:66 0.778785113
67 mux2i_4_Y_008:67 0.778785113
68 mux2i_4_Y_008:68 0.778785113
69 mux2i_4_Y_008:69 0.778785113
70 mux2i_4_Y_008:70 0.778785113
71 mux2i_4_Y_008:71 0.778785113
72 mux2i_4_Y_008:72 0.778785113
73 mux2i_4_Y_008:73 0.778785113
74 mux2i_4_Y_008:74 0.778785113
75 mux2i_4_Y_008:75 0.778785113
76 mux2i_4_Y_008:76 0.778785113
77 mux2i_4_Y_008:77 0.778785113
78 mux2i_4_Y_008:78 0.778785113
79 mux2i_4_Y_008:79 0.778785113
80 mux2i_4_Y_008:80 0.778785113
81 mux2i_4_Y_008:81 0.778785113
82 mux2i_4_Y_008:82 0.778785113
83 mux2i_4_Y_008:83 0.778785113
84 mux2i_4_Y_008:84 0.778785113
85 mux2i_4_Y_008:85 0.778785113
86 mux2i_4_Y_008:86 0.778785113
87 mux2i_4_Y_008:87 0.778785113
88 mux2i_4_Y_008:88 0.778785113
89 mux2i_4_Y_008:89 0.778785113
90 mux2i_4_Y_008:90 0.778785113
91 mux2i_4_Y_008:91 0.778785113
92 mux2i_4_Y_008:92 0.778785113
93 mux2i_4_Y_008:93 0.778785113
94 mux2i_4_Y_008:94 0.778785113
95 mux2i_4_Y_008:95 0.778785113
96 mux2i_4_Y_008:96 0.778785113
97 mux2i_4_Y_008:97 0.778785113
98 mux2i_4_Y_008:98 0.778785113
99 mux2i_4_Y_008:99 0.778785113
100 mux2i_4_Y_008:100 0.778785113
101 mux2i_4_Y_008:101 0.778785113
102 mux2i_4_Y_008:102 0.778785113
103 mux2i_4_Y_008:103 0.778785113
104 mux2i_4_Y_008:104 0.778785113
105 mux2i_4_Y_008:105 0.778785113
106 mux2i_4_Y_008:106 0.778785113
107 mux2i_4_Y_008:107 0.778785113
108 mux2i_4_Y_008:108 0.778785113
109 mux2i_4_Y_008:109 1.16817767
110 mux2i_4_Y_008:110 0.778785113
111 mux2i_4_Y_008:111 0.778785113
112 mux2i_4_Y_008:112 0.778785113
113 mux2i_4_Y_008:113 0.778785113
114 mux2i_4_Y_008:114 0.778785113
115 mux2i_4_Y_008:115 0.778785113
116 mux2i_4_Y_008:116 0.778785113
117 mux2i_4_Y_008:117 0.778785113
118 mux2i_4_Y_008:118 0.778785113
119 mux2i_4_Y_008:119 0.778785113
120 mux2i_4_Y_008:120 0.778785113
121 mux2i_4_Y_008:121 0.778785113
122 mux2i_4_Y_008:122 0.778785113
123 mux2i_4_Y_008:123 0.778785113
124 mux2i_4_Y_008:124 0.778785113
125 mux2i_4_Y_008:125 0.778785113
126 mux2i_4_Y_008:126 0.778785113
127 mux2i_4_Y_008:127 0.778785113
128 mux2i_4_Y_008:128 0.778785113
129 mux2i_4_Y_008:129 0.778785113
130 mux2i_4_Y_008:130 0.778785113
131 mux2i_4_Y_008:131 0.778785113
132 mux2i_4_Y_008:132 0.778785113
133 mux2i_4_Y_008:133 0.778785113
134 mux2i_4_Y_008:134 0.778785113
135 mux2i_4_Y_008:135 0.778785113
136 mux2i_4_Y_008:136 0.778785113
137 mux2i_4_Y_008:137 0.778785113
138 mux2i_4_Y_008:138 0.778785113
139 mux2i_4_Y_008:139 0.778785113
140 mux2i_4_Y_008:140 0.778785113
141 mux2i_4_Y_008:141 0.778785113
142 mux2i_4_Y_008:142 0.778785113
143 mux2i_4_Y_008:143 0.778785113
144 mux2i_4_Y_008:144 0.778785113
145 mux2i_4_Y_008:145 0.778785113
146 mux2i_4_Y_008:146 0.778785113
147 mux2i_4_Y_008:147 0.778785113
148 mux2i_4_Y_008:148 0.778785113
149 mux2i_4_Y_008:149 0.778785113
150 mux2i_4_Y_008:150 0.778785113
151 mux2i_4_Y_008:151 0.778785113
152 mux2i_4_Y_008:152 0.778785113
153 mux2i_4_Y_008:153 0.778785113
154 mux2i_4_Y_008:154 0.778785113
155 mux2i_4_Y_008:155 0.778785113
156 mux2i_4_Y_008:156 0.778785113
157 mux2i_4_Y_008:157 0.778785113
158 mux2i_4_Y_008:158 0.778785113
159 mux2i_4_Y_008:159 0.778785113
160 mux2i_4_Y_008:160 0.778785113
161 mux2i_4_Y_008:161 0.778785113
162 mux2i_4_Y_008:162 0.778785113
163 mux2i_4_Y_008:163 0.389392556
164 mux2i_4_Y_008:164 0.778785113
165 mux2i_4_Y_008:165 0.778785113
166 mux2i_4_Y_008:166 0.778785113
167 mux2i_4_Y_008:167 0.778785113
168 mux2i_4_Y_008:168 0.778785113
169 mux2i_4_Y_008:169 0.778785113
170 mux2i_4_Y_008:170 0.778785113
171 mux2i_4_Y_008:171 0.778785113
172 mux2i_4_Y_008:172 0.778785113
173 mux2i_4_Y_008:173 0.778785113
174 mux2i_4_Y_008:174 0.778785113
175 mux2i_4_Y_008:175 0.778785113
176 mux2i_4_Y_008:176 0.778785113
177 mux2i_4_Y_008:177 0.778785113
178 mux2i_4_Y_008:178 0.778785113
179 mux2i_4_Y_008:179 0.778785113
180 mux2i_4_Y_008:180 0.778785113
181 mux2i_4_Y_008:181 0.778785113
182 mux2i_4_Y_008:182 0.778785113
183 mux2i_4_Y_008:183 0.778785113
184 mux2i_4_Y_008:184 0.778785113
185 mux2i_4_Y_008:185 0.778785113
186 mux2i_4_Y_008:186 0.778785113
187 mux2i_4_Y_008:187 0.778785113
188 mux2i_4_Y_008:188 0.778785113
189 mux2i_4_Y_008:189 0.778785113
190 mux2i_4_Y_008:190 0.778785113
191 mux2i_4_Y_008:191 0.778785113
192 mux2i_4_Y_008:192 0.778785113
193 mux2i_4_Y_008:193 0.778785113
194 mux2i_4_Y_008:194 0.778785113
195 mux2i_4_Y_008:195 0.778785113
196 mux2i_4_Y_008:196 0.778785113
197 mux2i_4_Y_008:197 0.778785113
198 mux2i_4_Y_008:198 0.778785113
199 mux2i_4_Y_008:199 0.778785113
200 mux2i_4_Y_008:200 0.778785113
201 mux2i_4_Y_008:201 0.778785113
202 mux2i_4_Y_008:202 0.778785113
203 mux2i_4_Y_008:203 0.778785113
204 mux2i_4_Y_008:204 0.778785113
205 mux2i_4_Y_008:205 0.778785113
206 mux2i_4_Y_008:206 0.778785113
207 mux2i_4_Y_008:207 0.778785113
208 mux2i_4_Y_008:208 0.778785113
209 mux2i_4_Y_008:209 0.778785113
210 mux2i_4_Y_008:210 0.778785113
211 mux2i_4_Y_008:211 0.778785113
212 mux2i_4_Y_008:212 0.778785113
213 mux2i_4_Y_008:213 0.778785113
214 mux2i_4_Y_008:214 0.778785113
215 mux2i_4_Y_008:215 0.778785113
216 mux2i_4_Y_008:216 0.778785113
217 mux2i_4_Y_008:217 0.389392556
*RES
1 u0:Y mux2i_4_Y_008:1 0
2 mux2i_4_Y_008:1 mux2i_4_Y_008:2 8.92726341
3 mux2i_4_Y_008:2 mux2i_4_Y_008:3 8.92726341
4 mux2i_4_Y_008:3 mux2i_4_Y_008:4 8.92726341
5 mux2i_4_Y_008:4 mux2i_4_Y_008:5 8.92726341
6 mux2i_4_Y_008:5 mux2i_4_Y_008:6 8.92726341
7 mux2i_4_Y_008:6 mux2i_4_Y_008:7 8.92726341
8 mux2i_4_Y_008:7 mux2i_4_Y_008:8 8.92726341
9 mux2i_4_Y_008:8 mux2i_4_Y_008:9 8.92726341
10 mux2i_4_Y_008:9 mux2i_4_Y_008:10 8.92726341
11 mux2i_4_Y_008:10 mux2i_4_Y_008:11 8.92726341
12 mux2i_4_Y_008:11 mux2i_4_Y_008:12 8.92726341
13 mux2i_4_Y_008:12 mux2i_4_Y_008:13 8.92726341
14 mux2i_4_Y_008:13 mux2i_4_Y_008:14 8.92726341
15 mux2i_4_Y_008:14 mux2i_4_Y_008:15 8.92726341
16 mux2i_4_Y_008:15 mux2i_4_Y_008:16 8.92726341
17 mux2i_4_Y_008:16 mux2i_4_Y_008:17 8.92726341
18 mux2i_4_Y_008:17 mux2i_4_Y_008:18 8.92726341
19 mux2i_4_Y_008:18 mux2i_4_Y_008:19 8.92726341
20 mux2i_4_Y_008:19 mux2i_4_Y_008:20 8.92726341
21 mux2i_4_Y_008:20 mux2i_4_Y_008:21 8.92726341
22 mux2i_4_Y_008:21 mux2i_4_Y_008:22 8.92726341
23 mux2i_4_Y_008:22 mux2i_4_Y_008:23 8.92726341
24 mux2i_4_Y_008:23 mux2i_4_Y_008:24 8.92726341
25 mux2i_4_Y_008:24 mux2i_4_Y_008:25 8.92726341
26 mux2i_4_Y_008:25 mux2i_4_Y_008:26 8.92726341
27 mux2i_4_Y_008:26 mux2i_4_Y_008:27 8.92726341
28 mux2i_4_Y_008:27 mux2i_4_Y_008:28 8.92726341
29 mux2i_4_Y_008:28 mux2i_4_Y_008:29 8.92726341
30 mux2i_4_Y_008:29 mux2i_4_Y_008:30 8.92726341
31 mux2i_4_Y_008:30 mux2i_4_Y_008:31 8.92726341
32 mux2i_4_Y_008:31 mux2i_4_Y_008:32 8.92726341
33 mux2i_4_Y_008:32 mux2i_4_Y_008:33 8.92726341
34 mux2i_4_Y_008:33 mux2i_4_Y_008:34 8.92726341
35 mux2i_4_Y_008:34 mux2i_4_Y_008:35 8.92726341
36 mux2i_4_Y_008:35 mux2i_4_Y_008:36 8.92726341
37 mux2i_4_Y_008:36 mux2i_4_Y_008:37 8.92726341
38 mux2i_4_Y_008:37 mux2i_4_Y_008:38 8.92726341
39 mux2i_4_Y_008:38 mux2i_4_Y_008:39 8.92726341
40 mux2i_4_Y_008:39 mux2i_4_Y_008:40 8.92726341
41 mux2i_4_Y_008:40 mux2i_4_Y_008:41 8.92726341
42 mux2i_4_Y_008:41 mux2i_4_Y_008:42 8.92726341
43 mux2i_4_Y_008:42 mux2i_4_Y_008:43 8.92726341
44 mux2i_4_Y_008:43 mux2i_4_Y_008:44 8.92726341
45 mux2i_4_Y_008:44 mux2i_4_Y_008:45 8.92726341
46 mux2i_4_Y_008:45 mux2i_4_Y_008:46 8.92726341
47 mux2i_4_Y_008:46 mux2i_4_Y_008:47 8.92726341
48 mux2i_4_Y_008:47 mux2i_4_Y_008:48 8.92726341
49 mux2i_4_Y_008:48 mux2i_4_Y_008:49 8.92726341
50 mux2i_4_Y_008:49 mux2i_4_Y_008:50 8.92726341
51 mux2i_4_Y_008:50 mux2i_4_Y_008:51 8.92726341
52 mux2i_4_Y_008:51 mux2i_4_Y_008:52 8.92726341
53 mux2i_4_Y_008:52 mux2i_4_Y_008:53 8.92726341
54 mux2i_4_Y_008:53 mux2i_4_Y_008:54 8.92726341
55 mux2i_4_Y_008:54 mux2i_4_Y_008:55 8.92726341
56 mux2i_4_Y_008:55 mux2i_4_Y_008:56 8.92726341
57 mux2i_4_Y_008:56 mux2i_4_Y_008:57 8.92726341
58 mux2i_4_Y_008:57 mux2i_4_Y_008:58 8.92726341
59 mux2i_4_Y_008:58 mux2i_4_Y_008:59 8.92726341
60 mux2i_4_Y_008:59 mux2i_4_Y_008:60 8.92726341
61 mux2i_4_Y_008:60 mux2i_4_Y_008:61 8.92726341
62 mux2i_4_Y_008:61 mux2i_4_Y_008:62 8.92726341
63 mux2i_4_Y_008:62 mux2i_4_Y_008:63 8.92726341
64 mux2i_4_Y_008:63 mux2i_4_Y_008:64 8.92726341
65 mux2i_4_Y_008:64 mux2i_4_Y_008:65 8.92726341
66 mux2i_4_Y_008:65 mux2i_4_Y_008:66 8.92726341
67 mux2i_4_Y_008:66 mux2i_4_Y_008:67 8.92726341
68 mux2i_4_Y_008:67 mux2i_4_Y_008:68 8.92726341
69 mux2i_4_Y_008:68 mux2i_4_Y_008:69 8.92726341
70 mux2i_4_Y_008:69 mux2i_4_Y_008:70 8.92726341
71 mux2i_4_Y_008:70 mux2i_4_Y_008:71 8.92726341
72 mux2i_4_Y_008:71 mux2i_4_Y_008:72 8.92726341
73 mux2i_4_Y_008:72 mux2i_4_Y_008:73 8.92726341
74 mux2i_4_Y_008:73 mux2i_4_Y_008:74 8.92726341
75 mux2i_4_Y_008:74 mux2i_4_Y_008:75 8.92726341
76 mux2i_4_Y_008:75 mux2i_4_Y_008:76 8.92726341
77 mux2i_4_Y_008:76 mux2i_4_Y_008:77 8.92726341
78 mux2i_4_Y_008:77 mux2i_4_Y_008:78 8.92726341
79 mux2i_4_Y_008:78 mux2i_4_Y_008:79 8.92726341
80 mux2i_4_Y_008:79 mux2i_4_Y_008:80 8.92726341
81 mux2i_4_Y_008:80 mux2i_4_Y_008:81 8.92726341
82 mux2i_4_Y_008:81 mux2i_4_Y_008:82 8.92726341
83 mux2i_4_Y_008:82 mux2i_4_Y_008:83 8.92726341
84 mux2i_4_Y_008:83 mux2i_4_Y_008:84 8.92726341
85 mux2i_4_Y_008:84 mux2i_4_Y_008:85 8.92726341
86 mux2i_4_Y_008:85 mux2i_4_Y_008:86 8.92726341
87 mux2i_4_Y_008:86 mux2i_4_Y_008:87 8.92726341
88 mux2i_4_Y_008:87 mux2i_4_Y_008:88 8.92726341
89 mux2i_4_Y_008:88 mux2i_4_Y_008:89 8.92726341
90 mux2i_4_Y_008:89 mux2i_4_Y_008:90 8.92726341
91 mux2i_4_Y_008:90 mux2i_4_Y_008:91 8.92726341
92 mux2i_4_Y_008:91 mux2i_4_Y_008:92 8.92726341
93 mux2i_4_Y_008:92 mux2i_4_Y_008:93 8.92726341
94 mux2i_4_Y_008:93 mux2i_4_Y_008:94 8.92726341
95 mux2i_4_Y_008:94 mux2i_4_Y_008:95 8.92726341
96 mux2i_4_Y_008:95 mux2i_4_Y_008:96 8.92726341
97 mux2i_4_Y_008:96 mux2i_4_Y_008:97 8.92726341
98 mux2i_4_Y_008:97 mux2i_4_Y_008:98 8.92726341
99 mux2i_4_Y_008:98 mux2i_4_Y_008:99 8.92726341
100 mux2i_4_Y_008:99 mux2i_4_Y_008:100 8.92726341
101 mux2i_4_Y_008:100 mux2i_4_Y_008:101 8.92726341
102 mux2i_4_Y_008:101 mux2i_4_Y_008:102 8.92726341
103 mux2i_4_Y_008:102 mux2i_4_Y_008:103 8.92726341
104 mux2i_4_Y_008:103 mux2i_4_Y_008:104 8.92726341
105 mux2i_4_Y_008:104 mux2i_4_Y_008:105 8.92726341
106 mux2i_4_Y_008:105 mux2i_4_Y_008:106 8.92726341
107 mux2i_4_Y_008:106 mux2i_4_Y_008:107 8.92726341
108 mux2i_4_Y_008:107 mux2i_4_Y_008:108 8.92726341
109 mux2i_4_Y_008:108 mux2i_4_Y_008:109 8.92726341
110 mux2i_4_Y_008:109 mux2i_4_Y_008:110 8.92726341
111 mux2i_4_Y_008:110 mux2i_4_Y_008:111 8.92726341
112 mux2i_4_Y_008:111 mux2i_4_Y_008:112 8.92726341
113 mux2i_4_Y_008:112 mux2i_4_Y_008:113 8.92726341
114 mux2i_4_Y_008:113 mux2i_4_Y_008:114 8.92726341
115 mux2i_4_Y_008:114 mux2i_4_Y_008:115 8.92726341
116 mux2i_4_Y_008:115 mux2i_4_Y_008:116 8.92726341
117 mux2i_4_Y_008:116 mux2i_4_Y_008:117 8.92726341
118 mux2i_4_Y_008:117 mux2i_4_Y_008:118 8.92726341
119 mux2i_4_Y_008:118 mux2i_4_Y_008:119 8.92726341
120 mux2i_4_Y_008:119 mux2i_4_Y_008:120 8.92726341
121 mux2i_4_Y_008:120 mux2i_4_Y_008:121 8.92726341
122 mux2i_4_Y_008:121 mux2i_4_Y_008:122 8.92726341
123 mux2i_4_Y_008:122 mux2i_4_Y_008:123 8.92726341
124 mux2i_4_Y_008:123 mux2i_4_Y_008:124 8.92726341
125 mux2i_4_Y_008:124 mux2i_4_Y_008:125 8.92726341
126 mux2i_4_Y_008:125 mux2i_4_Y_008:126 8.92726341
127 mux2i_4_Y_008:126 mux2i_4_Y_008:127 8.92726341
128 mux2i_4_Y_008:127 mux2i_4_Y_008:128 8.92726341
129 mux2i_4_Y_008:128 mux2i_4_Y_008:129 8.92726341
130 mux2i_4_Y_008:129 mux2i_4_Y_008:130 8.92726341
131 mux2i_4_Y_008:130 mux2i_4_Y_008:131 8.92726341
132 mux2i_4_Y_008:131 mux2i_4_Y_008:132 8.92726341
133 mux2i_4_Y_008:132 mux2i_4_Y_008:133 8.92726341
134 mux2i_4_Y_008:133 mux2i_4_Y_008:134 8.92726341
135 mux2i_4_Y_008:134 mux2i_4_Y_008:135 8.92726341
136 mux2i_4_Y_008:135 mux2i_4_Y_008:136 8.92726341
137 mux2i_4_Y_008:136 mux2i_4_Y_008:137 8.92726341
138 mux2i_4_Y_008:137 mux2i_4_Y_008:138 8.92726341
139 mux2i_4_Y_008:138 mux2i_4_Y_008:139 8.92726341
140 mux2i_4_Y_008:139 mux2i_4_Y_008:140 8.92726341
141 mux2i_4_Y_008:140 mux2i_4_Y_008:141 8.92726341
142 mux2i_4_Y_008:141 mux2i_4_Y_008:142 8.92726341
143 mux2i_4_Y_008:142 mux2i_4_Y_008:143 8.92726341
144 mux2i_4_Y_008:143 mux2i_4_Y_008:144 8.92726341
145 mux2i_4_Y_008:144 mux2i_4_Y_008:145 8.92726341
146 mux2i_4_Y_008:145 mux2i_4_Y_008:146 8.92726341
147 mux2i_4_Y_008:146 mux2i_4_Y_008:147 8.92726341
148 mux2i_4_Y_008:147 mux2i_4_Y_008:148 8.92726341
149 mux2i_4_Y_008:148 mux2i_4_Y_008:149 8.92726341
150 mux2i_4_Y_008:149 mux2i_4_Y_008:150 8.92726341
151 mux2i_4_Y_008:150 mux2i_4_Y_008:151 8.92726341
152 mux2i_4_Y_008:151 mux2i_4_Y_008:152 8.92726341
153 mux2i_4_Y_008:152 mux2i_4_Y_008:153 8.92726341
154 mux2i_4_Y_008:153 mux2i_4_Y_008:154 8.92726341
155 mux2i_4_Y_008:154 mux2i_4_Y_008:155 8.92726341
156 mux2i_4_Y_008:155 mux2i_4_Y_008:156 8.92726341
157 mux2i_4_Y_008:156 mux2i_4_Y_008:157 8.92726341
158 mux2i_4_Y_008:157 mux2i_4_Y_008:158 8.92726341
159 mux2i_4_Y_008:158 mux2i_4_Y_008:159 8.92726341
160 mux2i_4_Y_008:159 mux2i_4_Y_008:160 8.92726341
161 mux2i_4_Y_008:160 mux2i_4_Y_008:161 8.92726341
162 mux2i_4_Y_008:161 mux2i_4_Y_008:162 8.92726341
163 mux2i_4_Y_008:162 mux2i_4_Y_008:163 8.92726341
164 mux2i_4_Y_008:163 u1:B 0
165 mux2i_4_Y_008:109 mux2i_4_Y_008:164 8.92726341
166 mux2i_4_Y_008:164 mux2i_4_Y_008:165 8.92726341
167 mux2i_4_Y_008:165 mux2i_4_Y_008:166 8.92726341
168 mux2i_4_Y_008:166 mux2i_4_Y_008:167 8.92726341
169 mux2i_4_Y_008:167 mux2i_4_Y_008:168 8.92726341
170 mux2i_4_Y_008:168 mux2i_4_Y_008:169 8.92726341
171 mux2i_4_Y_008:169 mux2i_4_Y_008:170 8.92726341
172 mux2i_4_Y_008:170 mux2i_4_Y_008:171 8.92726341
173 mux2i_4_Y_008:171 mux2i_4_Y_008:172 8.92726341
174 mux2i_4_Y_008:172 mux2i_4_Y_008:173 8.92726341
175 mux2i_4_Y_008:173 mux2i_4_Y_008:174 8.92726341
176 mux2i_4_Y_008:174 mux2i_4_Y_008:175 8.92726341
177 mux2i_4_Y_008:175 mux2i_4_Y_008:176 8.92726341
178 mux2i_4_Y_008:176 mux2i_4_Y_008:177 8.92726341
179 mux2i_4_Y_008:177 mux2i_4_Y_008:178 8.92726341
180 mux2i_4_Y_008:178 mux2i_4_Y_008:179 8.92726341
181 mux2i_4_Y_008:179 mux2i_4_Y_008:180 8.92726341
182 mux2i_4_Y_008:180 mux2i_4_Y_008:181 8.92726341
183 mux2i_4_Y_008:181 mux2i_4_Y_008:182 8.92726341
184 mux2i_4_Y_008:182 mux2i_4_Y_008:183 8.92726341
185 mux2i_4_Y_008:183 mux2i_4_Y_008:184 8.92726341
186 mux2i_4_Y_008:184 mux2i_4_Y_008:185 8.92726341
187 mux2i_4_Y_008:185 mux2i_4_Y_008:186 8.92726341
188 mux2i_4_Y_008:186 mux2i_4_Y_008:187 8.92726341
189 mux2i_4_Y_008:187 mux2i_4_Y_008:188 8.92726341
190 mux2i_4_Y_008:188 mux2i_4_Y_008:189 8.92726341
191 mux2i_4_Y_008:189 mux2i_4_Y_008:190 8.92726341
192 mux2i_4_Y_008:190 mux2i_4_Y_008:191 8.92726341
193 mux2i_4_Y_008:191 mux2i_4_Y_008:192 8.92726341
194 mux2i_4_Y_008:192 mux2i_4_Y_008:193 8.92726341
195 mux2i_4_Y_008:193 mux2i_4_Y_008:194 8.92726341
196 mux2i_4_Y_008:194 mux2i_4_Y_008:195 8.92726341
197 mux2i_4_Y_008:195 mux2i_4_Y_008:196 8.92726341
198 mux2i_4_Y_008:196 mux2i_4_Y_008:197 8.92726341
199 mux2i_4_Y_008:197 mux2i_4_Y_008:198 8.92726341
200 mux2i_4_Y_008:198 mux2i_4_Y_008:199 8.92726341
201 mux2i_4_Y_008:199 mux2i_4_Y_008:200 8.92726341
202 mux2i_4_Y_008:200 mux2i_4_Y_008:201 8.92726341
203 mux2i_4_Y_008:201 mux2i_4_Y_008:202 8.92726341
204 mux2i_4_Y_008:202 mux2i_4_Y_008:203 8.92726341
205 mux2i_4_Y_008:203 mux2i_4_Y_008:204 8.92726341
206 mux2i_4_Y_008:204 mux2i_4_Y_008:205 8.92726341
207 mux2i_4_Y_008:205 mux2i_4_Y_008:206 8.92726341
208 mux2i_4_Y_008:206 mux2i_4_Y_008:207 8.92726341
209 mux2i_4_Y_008:207 mux2i_4_Y_008:208 8.92726341
210 mux2i_4_Y_008:208 mux2i_4_Y_008:209 8.92726341
211 mux2i_4_Y_008:209 mux2i_4_Y_008:210 8.92726341
212 mux2i_4_Y_008:210 mux2i_4_Y_008:211 8.92726341
213 mux2i_4_Y_008:211 mux2i_4_Y_008:212 8.92726341
214 mux2i_4_Y_008:212 mux2i_4_Y_008:213 8.92726341
215 mux2i_4_Y_008:213 mux2i_4_Y_008:214 8.92726341
216 mux2i_4_Y_008:214 mux2i_4_Y_008:215 8.92726341
217 mux2i_4_Y_008:215 mux2i_4_Y_008:216 8.92726341
218 mux2i_4_Y_008:216 mux2i_4_Y_008:217 8.92726341
219 mux2i_4_Y_008:217 u2:B 0
*END
