// Written by abceff nets -seed 1
// Case net mux2i_4_Y_007: mux2i_4 Y driving a htree of fanout 1 in met2
*SPEF "IEEE 1481-1998"
*DESIGN "mux2i_4_Y_007"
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

*D_NET mux2i_4_Y_007 159.412542
*CONN
*I u0:Y O *D sky130_fd_sc_hd__mux2i_4
*I u1:C I *D sky130_fd_sc_hd__nand3_1
*CAP
1 mux2i_4_Y_007:1 0.388811077
2 mux2i_4_Y_007:2 0.777622154
3 mux2i_4_Y_007:3 0.777622154
4 mux2i_4_Y_007:4 0.777622154
5 mux2i_4_Y_007:5 0.777622154
6 mux2i_4_Y_007:6 0.777622154
7 mux2i_4_Y_007:7 0.777622154
8 mux2i_4_Y_007:8 0.777622154
9 mux2i_4_Y_007:9 0.777622154
10 mux2i_4_Y_007:10 0.777622154
11 mux2i_4_Y_007:11 0.777622154
12 mux2i_4_Y_007:12 0.777622154
13 mux2i_4_Y_007:13 0.777622154
14 mux2i_4_Y_007:14 0.777622154
15 mux2i_4_Y_007:15 0.777622154
16 mux2i_4_Y_007:16 0.777622154
17 mux2i_4_Y_007:17 0.777622154
18 mux2i_4_Y_007:18 0.777622154
19 mux2i_4_Y_007:19 0.777622154
20 mux2i_4_Y_007:20 0.777622154
21 mux2i_4_Y_007:21 0.777622154
22 mux2i_4_Y_007:22 0.777622154
23 mux2i_4_Y_007:23 0.777622154
24 mux2i_4_Y_007:24 0.777622154
25 mux2i_4_Y_007:25 0.777622154
26 mux2i_4_Y_007:26 0.777622154
27 mux2i_4_Y_007:27 0.777622154
28 mux2i_4_Y_007:28 0.777622154
29 mux2i_4_Y_007:29 0.777622154
30 mux2i_4_Y_007:30 0.777622154
31 mux2i_4_Y_007:31 0.777622154
32 mux2i_4_Y_007:32 0.777622154
33 mux2i_4_Y_007:33 0.777622154
34 mux2i_4_Y_007:34 0.777622154
35 mux2i_4_Y_007:35 0.777622154
36 mux2i_4_Y_007:36 0.777622154
37 mux2i_4_Y_007:37 0.777622154
38 mux2i_4_Y_007:38 0.777622154
39 mux2i_4_Y_007:39 0.777622154
40 mux2i_4_Y_007:40 0.777622154
41 mux2i_4_Y_007:41 0.777622154
42 mux2i_4_Y_007:42 0.777622154
43 mux2i_4_Y_007:43 0.777622154
44 mux2i_4_Y_007:44 0.777622154
45 mux2i_4_Y_007:45 0.777622154
46 mux2i_4_Y_007:46 0.777622154
47 mux2i_4_Y_007:47 0.777622154
48 mux2i_4_Y_007:48 0.777622154
49 mux2i_4_Y_007:49 0.777622154
50 mux2i_4_Y_007:50 0.777622154
51 mux2i_4_Y_007:51 0.777622154
52 mux2i_4_Y_007:52 0.777622154
53 mux2i_4_Y_007:53 0.777622154
54 mux2i_4_Y_007:54 0.777622154
55 mux2i_4_Y_007:55 0.777622154
56 mux2i_4_Y_007:56 0.777622154
57 mux2i_4_Y_007:57 0.777622154
58 mux2i_4_Y_007:58 0.777622154
59 mux2i_4_Y_007:59 0.777622154
60 mux2i_4_Y_007:60 0.777622154
61 mux2i_4_Y_007:61 0.777622154
62 mux2i_4_Y_007:62 0.777622154
63 mux2i_4_Y_007:63 0.777622154
64 mux2i_4_Y_007:64 0.777622154
65 mux2i_4_Y_007:65 0.777622154
66 mux2i_4_Y_007:66 0.777622154
67 mux2i_4_Y_007:67 0.777622154
68 mux2i_4_Y_007:68 0.777622154
69 mux2i_4_Y_007:69 0.777622154
70 mux2i_4_Y_007:70 0.777622154
71 mux2i_4_Y_007:71 0.777622154
72 mux2i_4_Y_007:72 0.777622154
73 mux2i_4_Y_007:73 0.777622154
74 mux2i_4_Y_007:74 0.777622154
75 mux2i_4_Y_007:75 0.777622154
76 mux2i_4_Y_007:76 0.777622154
77 mux2i_4_Y_007:77 0.777622154
78 mux2i_4_Y_007:78 0.777622154
79 mux2i_4_Y_007:79 0.777622154
80 mux2i_4_Y_007:80 0.777622154
81 mux2i_4_Y_007:81 0.777622154
82 mux2i_4_Y_007:82 0.777622154
83 mux2i_4_Y_007:83 0.777622154
84 mux2i_4_Y_007:84 0.777622154
85 mux2i_4_Y_007:85 0.777622154
86 mux2i_4_Y_007:86 0.777622154
87 mux2i_4_Y_007:87 0.777622154
88 mux2i_4_Y_007:88 0.777622154
89 mux2i_4_Y_007:89 0.777622154
90 mux2i_4_Y_007:90 0.777622154
91 mux2i_4_Y_007:91 0.777622154
92 mux2i_4_Y_007:92 0.777622154
93 mux2i_4_Y_007:93 0.777622154
94 mux2i_4_Y_007:94 0.777622154
95 mux2i_4_Y_007:95 0.777622154
96 mux2i_4_Y_007:96 0.777622154
97 mux2i_4_Y_007:97 0.777622154
98 mux2i_4_Y_007:98 0.777622154
99 mux2i_4_Y_007:99 0.777622154
100 mux2i_4_Y_007:100 0.777622154
101 mux2i_4_Y_007:101 0.777622154
102 mux2i_4_Y_007:102 0.777622154
103 mux2i_4_Y_007:103 0.777622154
104 mux2i_4_Y_007:104 0.777622154
105 mux2i_4_Y_007:105 0.777622154
106 mux2i_4_Y_007:106 0.777622154
107 mux2i_4_Y_007:107 0.777622154
108 mux2i_4_Y_007:108 0.777622154
109 mux2i_4_Y_007:109 0.777622154
110 mux2i_4_Y_007:110 0.777622154
111 mux2i_4_Y_007:111 0.777622154
112 mux2i_4_Y_007:112 0.777622154
113 mux2i_4_Y_007:113 0.777622154
114 mux2i_4_Y_007:114 0.777622154
115 mux2i_4_Y_007:115 0.777622154
116 mux2i_4_Y_007:116 0.777622154
117 mux2i_4_Y_007:117 0.777622154
118 mux2i_4_Y_007:118 0.777622154
119 mux2i_4_Y_007:119 0.777622154
120 mux2i_4_Y_007:120 0.777622154
121 mux2i_4_Y_007:121 0.777622154
122 mux2i_4_Y_007:122 0.777622154
123 mux2i_4_Y_007:123 0.777622154
124 mux2i_4_Y_007:124 0.777622154
125 mux2i_4_Y_007:125 0.777622154
126 mux2i_4_Y_007:126 0.777622154
127 mux2i_4_Y_007:127 0.777622154
128 mux2i_4_Y_007:128 0.777622154
129 mux2i_4_Y_007:129 0.777622154
130 mux2i_4_Y_007:130 0.777622154
131 mux2i_4_Y_007:131 0.777622154
132 mux2i_4_Y_007:132 0.777622154
133 mux2i_4_Y_007:133 0.777622154
134 mux2i_4_Y_007:134 0.777622154
135 mux2i_4_Y_007:135 0.777622154
136 mux2i_4_Y_007:136 0.777622154
137 mux2i_4_Y_007:137 0.777622154
138 mux2i_4_Y_007:138 0.777622154
139 mux2i_4_Y_007:139 0.777622154
140 mux2i_4_Y_007:140 0.777622154
141 mux2i_4_Y_007:141 0.777622154
142 mux2i_4_Y_007:142 0.777622154
143 mux2i_4_Y_007:143 0.777622154
144 mux2i_4_Y_007:144 0.777622154
145 mux2i_4_Y_007:145 0.777622154
146 mux2i_4_Y_007:146 0.777622154
147 mux2i_4_Y_007:147 0.777622154
148 mux2i_4_Y_007:148 0.777622154
149 mux2i_4_Y_007:149 0.777622154
150 mux2i_4_Y_007:150 0.777622154
151 mux2i_4_Y_007:151 0.777622154
152 mux2i_4_Y_007:152 0.777622154
153 mux2i_4_Y_007:153 0.777622154
154 mux2i_4_Y_007:154 0.777622154
155 mux2i_4_Y_007:155 0.777622154
156 mux2i_4_Y_007:156 0.777622154
157 mux2i_4_Y_007:157 0.777622154
158 mux2i_4_Y_007:158 0.777622154
159 mux2i_4_Y_007:159 0.777622154
160 mux2i_4_Y_007:160 0.777622154
161 mux2i_4_Y_007:161 0.777622154
162 mux2i_4_Y_007:162 0.777622154
163 mux2i_4_Y_007:163 0.777622154
164 mux2i_4_Y_007:164 0.777622154
165 mux2i_4_Y_007:165 0.777622154
166 mux2i_4_Y_007:166 0.777622154
167 mux2i_4_Y_007:167 0.777622154
168 mux2i_4_Y_007:168 0.777622154
169 mux2i_4_Y_007:169 0.777622154
170 mux2i_4_Y_007:170 0.777622154
171 mux2i_4_Y_007:171 0.777622154
172 mux2i_4_Y_007:172 0.777622154
173 mux2i_4_Y_007:173 0.777622154
174 mux2i_4_Y_007:174 0.777622154
175 mux2i_4_Y_007:175 0.777622154
176 mux2i_4_Y_007:176 0.777622154
177 mux2i_4_Y_007:177 0.777622154
178 mux2i_4_Y_007:178 0.777622154
179 mux2i_4_Y_007:179 0.777622154
180 mux2i_4_Y_007:180 0.777622154
181 mux2i_4_Y_007:181 0.777622154
182 mux2i_4_Y_007:182 0.777622154
183 mux2i_4_Y_007:183 0.777622154
184 mux2i_4_Y_007:184 0.777622154
185 mux2i_4_Y_007:185 0.777622154
186 mux2i_4_Y_007:186 0.777622154
187 mux2i_4_Y_007:187 0.777622154
188 mux2i_4_Y_007:188 0.777622154
189 mux2i_4_Y_007:189 0.777622154
190 mux2i_4_Y_007:190 0.777622154
191 mux2i_4_Y_007:191 0.777622154
192 mux2i_4_Y_007:192 0.777622154
193 mux2i_4_Y_007:193 0.777622154
194 mux2i_4_Y_007:194 0.777622154
195 mux2i_4_Y_007:195 0.777622154
196 mux2i_4_Y_007:196 0.777622154
197 mux2i_4_Y_007:197 0.777622154
198 mux2i_4_Y_007:198 0.777622154
199 mux2i_4_Y_007:199 0.777622154
200 mux2i_4_Y_007:200 0.777622154
201 mux2i_4_Y_007:201 0.777622154
202 mux2i_4_Y_007:202 0.777622154
203 mux2i_4_Y_007:203 0.777622154
204 mux2i_4_Y_007:204 0.777622154
205 mux2i_4_Y_007:205 0.777622154
206 mux2i_4_Y_007:206 0.388811077
*RES
1 u0:Y mux2i_4_Y_007:1 0
2 mux2i_4_Y_007:1 mux2i_4_Y_007:2 8.91393234
3 mux2i_4_Y_007:2 mux2i_4_Y_007:3 8.91393234
4 mux2i_4_Y_007:3 mux2i_4_Y_007:4 8.91393234
5 mux2i_4_Y_007:4 mux2i_4_Y_007:5 8.91393234
6 mux2i_4_Y_007:5 mux2i_4_Y_007:6 8.91393234
7 mux2i_4_Y_007:6 mux2i_4_Y_007:7 8.91393234
8 mux2i_4_Y_007:7 mux2i_4_Y_007:8 8.91393234
9 mux2i_4_Y_007:8 mux2i_4_Y_007:9 8.91393234
10 mux2i_4_Y_007:9 mux2i_4_Y_007:10 8.91393234
11 mux2i_4_Y_007:10 mux2i_4_Y_007:11 8.91393234
12 mux2i_4_Y_007:11 mux2i_4_Y_007:12 8.91393234
13 mux2i_4_Y_007:12 mux2i_4_Y_007:13 8.91393234
14 mux2i_4_Y_007:13 mux2i_4_Y_007:14 8.91393234
15 mux2i_4_Y_007:14 mux2i_4_Y_007:15 8.91393234
16 mux2i_4_Y_007:15 mux2i_4_Y_007:16 8.91393234
17 mux2i_4_Y_007:16 mux2i_4_Y_007:17 8.91393234
18 mux2i_4_Y_007:17 mux2i_4_Y_007:18 8.91393234
19 mux2i_4_Y_007:18 mux2i_4_Y_007:19 8.91393234
20 mux2i_4_Y_007:19 mux2i_4_Y_007:20 8.91393234
21 mux2i_4_Y_007:20 mux2i_4_Y_007:21 8.91393234
22 mux2i_4_Y_007:21 mux2i_4_Y_007:22 8.91393234
23 mux2i_4_Y_007:22 mux2i_4_Y_007:23 8.91393234
24 mux2i_4_Y_007:23 mux2i_4_Y_007:24 8.91393234
25 mux2i_4_Y_007:24 mux2i_4_Y_007:25 8.91393234
26 mux2i_4_Y_007:25 mux2i_4_Y_007:26 8.91393234
27 mux2i_4_Y_007:26 mux2i_4_Y_007:27 8.91393234
28 mux2i_4_Y_007:27 mux2i_4_Y_007:28 8.91393234
29 mux2i_4_Y_007:28 mux2i_4_Y_007:29 8.91393234
30 mux2i_4_Y_007:29 mux2i_4_Y_007:30 8.91393234
31 mux2i_4_Y_007:30 mux2i_4_Y_007:31 8.91393234
32 mux2i_4_Y_007:31 mux2i_4_Y_007:32 8.91393234
33 mux2i_4_Y_007:32 mux2i_4_Y_007:33 8.91393234
34 mux2i_4_Y_007:33 mux2i_4_Y_007:34 8.91393234
35 mux2i_4_Y_007:34 mux2i_4_Y_007:35 8.91393234
36 mux2i_4_Y_007:35 mux2i_4_Y_007:36 8.91393234
37 mux2i_4_Y_007:36 mux2i_4_Y_007:37 8.91393234
38 mux2i_4_Y_007:37 mux2i_4_Y_007:38 8.91393234
39 mux2i_4_Y_007:38 mux2i_4_Y_007:39 8.91393234
40 mux2i_4_Y_007:39 mux2i_4_Y_007:40 8.91393234
41 mux2i_4_Y_007:40 mux2i_4_Y_007:41 8.91393234
42 mux2i_4_Y_007:41 mux2i_4_Y_007:42 8.91393234
43 mux2i_4_Y_007:42 mux2i_4_Y_007:43 8.91393234
44 mux2i_4_Y_007:43 mux2i_4_Y_007:44 8.91393234
45 mux2i_4_Y_007:44 mux2i_4_Y_007:45 8.91393234
46 mux2i_4_Y_007:45 mux2i_4_Y_007:46 8.91393234
47 mux2i_4_Y_007:46 mux2i_4_Y_007:47 8.91393234
48 mux2i_4_Y_007:47 mux2i_4_Y_007:48 8.91393234
49 mux2i_4_Y_007:48 mux2i_4_Y_007:49 8.91393234
50 mux2i_4_Y_007:49 mux2i_4_Y_007:50 8.91393234
51 mux2i_4_Y_007:50 mux2i_4_Y_007:51 8.91393234
52 mux2i_4_Y_007:51 mux2i_4_Y_007:52 8.91393234
53 mux2i_4_Y_007:52 mux2i_4_Y_007:53 8.91393234
54 mux2i_4_Y_007:53 mux2i_4_Y_007:54 8.91393234
55 mux2i_4_Y_007:54 mux2i_4_Y_007:55 8.91393234
56 mux2i_4_Y_007:55 mux2i_4_Y_007:56 8.91393234
57 mux2i_4_Y_007:56 mux2i_4_Y_007:57 8.91393234
58 mux2i_4_Y_007:57 mux2i_4_Y_007:58 8.91393234
59 mux2i_4_Y_007:58 mux2i_4_Y_007:59 8.91393234
60 mux2i_4_Y_007:59 mux2i_4_Y_007:60 8.91393234
61 mux2i_4_Y_007:60 mux2i_4_Y_007:61 8.91393234
62 mux2i_4_Y_007:61 mux2i_4_Y_007:62 8.91393234
63 mux2i_4_Y_007:62 mux2i_4_Y_007:63 8.91393234
64 mux2i_4_Y_007:63 mux2i_4_Y_007:64 8.91393234
65 mux2i_4_Y_007:64 mux2i_4_Y_007:65 8.91393234
66 mux2i_4_Y_007:65 mux2i_4_Y_007:66 8.91393234
67 mux2i_4_Y_007:66 mux2i_4_Y_007:67 8.91393234
68 mux2i_4_Y_007:67 mux2i_4_Y_007:68 8.91393234
69 mux2i_4_Y_007:68 mux2i_4_Y_007:69 8.91393234
70 mux2i_4_Y_007:69 mux2i_4_Y_007:70 8.91393234
71 mux2i_4_Y_007:70 mux2i_4_Y_007:71 8.91393234
72 mux2i_4_Y_007:71 mux2i_4_Y_007:72 8.91393234
73 mux2i_4_Y_007:72 mux2i_4_Y_007:73 8.91393234
74 mux2i_4_Y_007:73 mux2i_4_Y_007:74 8.91393234
75 mux2i_4_Y_007:74 mux2i_4_Y_007:75 8.91393234
76 mux2i_4_Y_007:75 mux2i_4_Y_007:76 8.91393234
77 mux2i_4_Y_007:76 mux2i_4_Y_007:77 8.91393234
78 mux2i_4_Y_007:77 mux2i_4_Y_007:78 8.91393234
79 mux2i_4_Y_007:78 mux2i_4_Y_007:79 8.91393234
80 mux2i_4_Y_007:79 mux2i_4_Y_007:80 8.91393234
81 mux2i_4_Y_007:80 mux2i_4_Y_007:81 8.91393234
82 mux2i_4_Y_007:81 mux2i_4_Y_007:82 8.91393234
83 mux2i_4_Y_007:82 mux2i_4_Y_007:83 8.91393234
84 mux2i_4_Y_007:83 mux2i_4_Y_007:84 8.91393234
85 mux2i_4_Y_007:84 mux2i_4_Y_007:85 8.91393234
86 mux2i_4_Y_007:85 mux2i_4_Y_007:86 8.91393234
87 mux2i_4_Y_007:86 mux2i_4_Y_007:87 8.91393234
88 mux2i_4_Y_007:87 mux2i_4_Y_007:88 8.91393234
89 mux2i_4_Y_007:88 mux2i_4_Y_007:89 8.91393234
90 mux2i_4_Y_007:89 mux2i_4_Y_007:90 8.91393234
91 mux2i_4_Y_007:90 mux2i_4_Y_007:91 8.91393234
92 mux2i_4_Y_007:91 mux2i_4_Y_007:92 8.91393234
93 mux2i_4_Y_007:92 mux2i_4_Y_007:93 8.91393234
94 mux2i_4_Y_007:93 mux2i_4_Y_007:94 8.91393234
95 mux2i_4_Y_007:94 mux2i_4_Y_007:95 8.91393234
96 mux2i_4_Y_007:95 mux2i_4_Y_007:96 8.91393234
97 mux2i_4_Y_007:96 mux2i_4_Y_007:97 8.91393234
98 mux2i_4_Y_007:97 mux2i_4_Y_007:98 8.91393234
99 mux2i_4_Y_007:98 mux2i_4_Y_007:99 8.91393234
100 mux2i_4_Y_007:99 mux2i_4_Y_007:100 8.91393234
101 mux2i_4_Y_007:100 mux2i_4_Y_007:101 8.91393234
102 mux2i_4_Y_007:101 mux2i_4_Y_007:102 8.91393234
103 mux2i_4_Y_007:102 mux2i_4_Y_007:103 8.91393234
104 mux2i_4_Y_007:103 mux2i_4_Y_007:104 8.91393234
105 mux2i_4_Y_007:104 mux2i_4_Y_007:105 8.91393234
106 mux2i_4_Y_007:105 mux2i_4_Y_007:106 8.91393234
107 mux2i_4_Y_007:106 mux2i_4_Y_007:107 8.91393234
108 mux2i_4_Y_007:107 mux2i_4_Y_007:108 8.91393234
109 mux2i_4_Y_007:108 mux2i_4_Y_007:109 8.91393234
110 mux2i_4_Y_007:109 mux2i_4_Y_007:110 8.91393234
111 mux2i_4_Y_007:110 mux2i_4_Y_007:111 8.91393234
112 mux2i_4_Y_007:111 mux2i_4_Y_007:112 8.91393234
113 mux2i_4_Y_007:112 mux2i_4_Y_007:113 8.91393234
114 mux2i_4_Y_007:113 mux2i_4_Y_007:114 8.91393234
115 mux2i_4_Y_007:114 mux2i_4_Y_007:115 8.91393234
116 mux2i_4_Y_007:115 mux2i_4_Y_007:116 8.91393234
117 mux2i_4_Y_007:116 mux2i_4_Y_007:117 8.91393234
118 mux2i_4_Y_007:117 mux2i_4_Y_007:118 8.91393234
119 mux2i_4_Y_007:118 mux2i_4_Y_007:119 8.91393234
120 mux2i_4_Y_007:119 mux2i_4_Y_007:120 8.91393234
121 mux2i_4_Y_007:120 mux2i_4_Y_007:121 8.91393234
122 mux2i_4_Y_007:121 mux2i_4_Y_007:122 8.91393234
123 mux2i_4_Y_007:122 mux2i_4_Y_007:123 8.91393234
124 mux2i_4_Y_007:123 mux2i_4_Y_007:124 8.91393234
125 mux2i_4_Y_007:124 mux2i_4_Y_007:125 8.91393234
126 mux2i_4_Y_007:125 mux2i_4_Y_007:126 8.91393234
127 mux2i_4_Y_007:126 mux2i_4_Y_007:127 8.91393234
128 mux2i_4_Y_007:127 mux2i_4_Y_007:128 8.91393234
129 mux2i_4_Y_007:128 mux2i_4_Y_007:129 8.91393234
130 mux2i_4_Y_007:129 mux2i_4_Y_007:130 8.91393234
131 mux2i_4_Y_007:130 mux2i_4_Y_007:131 8.91393234
132 mux2i_4_Y_007:131 mux2i_4_Y_007:132 8.91393234
133 mux2i_4_Y_007:132 mux2i_4_Y_007:133 8.91393234
134 mux2i_4_Y_007:133 mux2i_4_Y_007:134 8.91393234
135 mux2i_4_Y_007:134 mux2i_4_Y_007:135 8.91393234
136 mux2i_4_Y_007:135 mux2i_4_Y_007:136 8.91393234
137 mux2i_4_Y_007:136 mux2i_4_Y_007:137 8.91393234
138 mux2i_4_Y_007:137 mux2i_4_Y_007:138 8.91393234
139 mux2i_4_Y_007:138 mux2i_4_Y_007:139 8.91393234
140 mux2i_4_Y_007:139 mux2i_4_Y_007:140 8.91393234
141 mux2i_4_Y_007:140 mux2i_4_Y_007:141 8.91393234
142 mux2i_4_Y_007:141 mux2i_4_Y_007:142 8.91393234
143 mux2i_4_Y_007:142 mux2i_4_Y_007:143 8.91393234
144 mux2i_4_Y_007:143 mux2i_4_Y_007:144 8.91393234
145 mux2i_4_Y_007:144 mux2i_4_Y_007:145 8.91393234
146 mux2i_4_Y_007:145 mux2i_4_Y_007:146 8.91393234
147 mux2i_4_Y_007:146 mux2i_4_Y_007:147 8.91393234
148 mux2i_4_Y_007:147 mux2i_4_Y_007:148 8.91393234
149 mux2i_4_Y_007:148 mux2i_4_Y_007:149 8.91393234
150 mux2i_4_Y_007:149 mux2i_4_Y_007:150 8.91393234
151 mux2i_4_Y_007:150 mux2i_4_Y_007:151 8.91393234
152 mux2i_4_Y_007:151 mux2i_4_Y_007:152 8.91393234
153 mux2i_4_Y_007:152 mux2i_4_Y_007:153 8.91393234
154 mux2i_4_Y_007:153 mux2i_4_Y_007:154 8.91393234
155 mux2i_4_Y_007:154 mux2i_4_Y_007:155 8.91393234
156 mux2i_4_Y_007:155 mux2i_4_Y_007:156 8.91393234
157 mux2i_4_Y_007:156 mux2i_4_Y_007:157 8.91393234
158 mux2i_4_Y_007:157 mux2i_4_Y_007:158 8.91393234
159 mux2i_4_Y_007:158 mux2i_4_Y_007:159 8.91393234
160 mux2i_4_Y_007:159 mux2i_4_Y_007:160 8.91393234
161 mux2i_4_Y_007:160 mux2i_4_Y_007:161 8.91393234
162 mux2i_4_Y_007:161 mux2i_4_Y_007:162 8.91393234
163 mux2i_4_Y_007:162 mux2i_4_Y_007:163 8.91393234
164 mux2i_4_Y_007:163 mux2i_4_Y_007:164 8.91393234
165 mux2i_4_Y_007:164 mux2i_4_Y_007:165 8.91393234
166 mux2i_4_Y_007:165 mux2i_4_Y_007:166 8.91393234
167 mux2i_4_Y_007:166 mux2i_4_Y_007:167 8.91393234
168 mux2i_4_Y_007:167 mux2i_4_Y_007:168 8.91393234
169 mux2i_4_Y_007:168 mux2i_4_Y_007:169 8.91393234
170 mux2i_4_Y_007:169 mux2i_4_Y_007:170 8.91393234
171 mux2i_4_Y_007:170 mux2i_4_Y_007:171 8.91393234
172 mux2i_4_Y_007:171 mux2i_4_Y_007:172 8.91393234
173 mux2i_4_Y_007:172 mux2i_4_Y_007:173 8.91393234
174 mux2i_4_Y_007:173 mux2i_4_Y_007:174 8.91393234
175 mux2i_4_Y_007:174 mux2i_4_Y_007:175 8.91393234
176 mux2i_4_Y_007:175 mux2i_4_Y_007:176 8.91393234
177 mux2i_4_Y_007:176 mux2i_4_Y_007:177 8.91393234
178 mux2i_4_Y_007:177 mux2i_4_Y_007:178 8.91393234
179 mux2i_4_Y_007:178 mux2i_4_Y_007:179 8.91393234
180 mux2i_4_Y_007:179 mux2i_4_Y_007:180 8.91393234
181 mux2i_4_Y_007:180 mux2i_4_Y_007:181 8.91393234
182 mux2i_4_Y_007:181 mux2i_4_Y_007:182 8.91393234
183 mux2i_4_Y_007:182 mux2i_4_Y_007:183 8.91393234
184 mux2i_4_Y_007:183 mux2i_4_Y_007:184 8.91393234
185 mux2i_4_Y_007:184 mux2i_4_Y_007:185 8.91393234
186 mux2i_4_Y_007:185 mux2i_4_Y_007:186 8.91393234
187 mux2i_4_Y_007:186 mux2i_4_Y_007:187 8.91393234
188 mux2i_4_Y_007:187 mux2i_4_Y_007:188 8.91393234
189 mux2i_4_Y_007:188 mux2i_4_Y_007:189 8.91393234
190 mux2i_4_Y_007:189 mux2i_4_Y_007:190 8.91393234
191 mux2i_4_Y_007:190 mux2i_4_Y_007:191 8.91393234
192 mux2i_4_Y_007:191 mux2i_4_Y_007:192 8.91393234
193 mux2i_4_Y_007:192 mux2i_4_Y_007:193 8.91393234
194 mux2i_4_Y_007:193 mux2i_4_Y_007:194 8.91393234
195 mux2i_4_Y_007:194 mux2i_4_Y_007:195 8.91393234
196 mux2i_4_Y_007:195 mux2i_4_Y_007:196 8.91393234
197 mux2i_4_Y_007:196 mux2i_4_Y_007:197 8.91393234
198 mux2i_4_Y_007:197 mux2i_4_Y_007:198 8.91393234
199 mux2i_4_Y_007:198 mux2i_4_Y_007:199 8.91393234
200 mux2i_4_Y_007:199 mux2i_4_Y_007:200 8.91393234
201 mux2i_4_Y_007:200 mux2i_4_Y_007:201 8.91393234
202 mux2i_4_Y_007:201 mux2i_4_Y_007:202 8.91393234
203 mux2i_4_Y_007:202 mux2i_4_Y_007:203 8.91393234
204 mux2i_4_Y_007:203 mux2i_4_Y_007:204 8.91393234
205 mux2i_4_Y_007:204 mux2i_4_Y_007:205 8.91393234
206 mux2i_4_Y_007:205 mux2i_4_Y_007:206 8.91393234
207 mux2i_4_Y_007:206 u1:C 0
*END
