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

*D_NET mux2i_4_Y_007 159.856136
*CONN
*I u0:Y O *D sky130_fd_sc_hd__mux2i_4
*I u1:C I *D sky130_fd_sc_hd__nand3_1
*CAP
1 mux2i_4_Y_007:1 0.38800033
2 mux2i_4_Y_007:2 0.77600066
3 mux2i_4_Y_007:3 0.77600066
4 mux2i_4_Y_007:4 0.77600066
5 mux2i_4_Y_007:5 0.77600066
6 mux2i_4_Y_007:6 0.77600066
7 mux2i_4_Y_007:7 0.77600066
8 mux2i_4_Y_007:8 0.77600066
9 mux2i_4_Y_007:9 0.77600066
10 mux2i_4_Y_007:10 0.77600066
11 mux2i_4_Y_007:11 0.77600066
12 mux2i_4_Y_007:12 0.77600066
13 mux2i_4_Y_007:13 0.77600066
14 mux2i_4_Y_007:14 0.77600066
15 mux2i_4_Y_007:15 0.77600066
16 mux2i_4_Y_007:16 0.77600066
17 mux2i_4_Y_007:17 0.77600066
18 mux2i_4_Y_007:18 0.77600066
19 mux2i_4_Y_007:19 0.77600066
20 mux2i_4_Y_007:20 0.77600066
21 mux2i_4_Y_007:21 0.77600066
22 mux2i_4_Y_007:22 0.77600066
23 mux2i_4_Y_007:23 0.77600066
24 mux2i_4_Y_007:24 0.77600066
25 mux2i_4_Y_007:25 0.77600066
26 mux2i_4_Y_007:26 0.77600066
27 mux2i_4_Y_007:27 0.77600066
28 mux2i_4_Y_007:28 0.77600066
29 mux2i_4_Y_007:29 0.77600066
30 mux2i_4_Y_007:30 0.77600066
31 mux2i_4_Y_007:31 0.77600066
32 mux2i_4_Y_007:32 0.77600066
33 mux2i_4_Y_007:33 0.77600066
34 mux2i_4_Y_007:34 0.77600066
35 mux2i_4_Y_007:35 0.77600066
36 mux2i_4_Y_007:36 0.77600066
37 mux2i_4_Y_007:37 0.77600066
38 mux2i_4_Y_007:38 0.77600066
39 mux2i_4_Y_007:39 0.77600066
40 mux2i_4_Y_007:40 0.77600066
41 mux2i_4_Y_007:41 0.77600066
42 mux2i_4_Y_007:42 0.77600066
43 mux2i_4_Y_007:43 0.77600066
44 mux2i_4_Y_007:44 0.77600066
45 mux2i_4_Y_007:45 0.77600066
46 mux2i_4_Y_007:46 0.77600066
47 mux2i_4_Y_007:47 0.77600066
48 mux2i_4_Y_007:48 0.77600066
49 mux2i_4_Y_007:49 0.77600066
50 mux2i_4_Y_007:50 0.77600066
51 mux2i_4_Y_007:51 0.77600066
52 mux2i_4_Y_007:52 0.77600066
53 mux2i_4_Y_007:53 0.77600066
54 mux2i_4_Y_007:54 0.77600066
55 mux2i_4_Y_007:55 0.77600066
56 mux2i_4_Y_007:56 0.77600066
57 mux2i_4_Y_007:57 0.77600066
58 mux2i_4_Y_007:58 0.77600066
59 mux2i_4_Y_007:59 0.77600066
60 mux2i_4_Y_007:60 0.77600066
61 mux2i_4_Y_007:61 0.77600066
62 mux2i_4_Y_007:62 0.77600066
63 mux2i_4_Y_007:63 0.77600066
64 mux2i_4_Y_007:64 0.77600066
65 mux2i_4_Y_007:65 0.77600066
66 mux2i_4_Y_007:66 0.77600066
67 mux2i_4_Y_007:67 0.77600066
68 mux2i_4_Y_007:68 0.77600066
69 mux2i_4_Y_007:69 0.77600066
70 mux2i_4_Y_007:70 0.77600066
71 mux2i_4_Y_007:71 0.77600066
72 mux2i_4_Y_007:72 0.77600066
73 mux2i_4_Y_007:73 0.77600066
74 mux2i_4_Y_007:74 0.77600066
75 mux2i_4_Y_007:75 0.77600066
76 mux2i_4_Y_007:76 0.77600066
77 mux2i_4_Y_007:77 0.77600066
78 mux2i_4_Y_007:78 0.77600066
79 mux2i_4_Y_007:79 0.77600066
80 mux2i_4_Y_007:80 0.77600066
81 mux2i_4_Y_007:81 0.77600066
82 mux2i_4_Y_007:82 0.77600066
83 mux2i_4_Y_007:83 0.77600066
84 mux2i_4_Y_007:84 0.77600066
85 mux2i_4_Y_007:85 0.77600066
86 mux2i_4_Y_007:86 0.77600066
87 mux2i_4_Y_007:87 0.77600066
88 mux2i_4_Y_007:88 0.77600066
89 mux2i_4_Y_007:89 0.77600066
90 mux2i_4_Y_007:90 0.77600066
91 mux2i_4_Y_007:91 0.77600066
92 mux2i_4_Y_007:92 0.77600066
93 mux2i_4_Y_007:93 0.77600066
94 mux2i_4_Y_007:94 0.77600066
95 mux2i_4_Y_007:95 0.77600066
96 mux2i_4_Y_007:96 0.77600066
97 mux2i_4_Y_007:97 0.77600066
98 mux2i_4_Y_007:98 0.77600066
99 mux2i_4_Y_007:99 0.77600066
100 mux2i_4_Y_007:100 0.77600066
101 mux2i_4_Y_007:101 0.77600066
102 mux2i_4_Y_007:102 0.77600066
103 mux2i_4_Y_007:103 0.77600066
104 mux2i_4_Y_007:104 0.77600066
105 mux2i_4_Y_007:105 0.77600066
106 mux2i_4_Y_007:106 0.77600066
107 mux2i_4_Y_007:107 0.77600066
108 mux2i_4_Y_007:108 0.77600066
109 mux2i_4_Y_007:109 0.77600066
110 mux2i_4_Y_007:110 0.77600066
111 mux2i_4_Y_007:111 0.77600066
112 mux2i_4_Y_007:112 0.77600066
113 mux2i_4_Y_007:113 0.77600066
114 mux2i_4_Y_007:114 0.77600066
115 mux2i_4_Y_007:115 0.77600066
116 mux2i_4_Y_007:116 0.77600066
117 mux2i_4_Y_007:117 0.77600066
118 mux2i_4_Y_007:118 0.77600066
119 mux2i_4_Y_007:119 0.77600066
120 mux2i_4_Y_007:120 0.77600066
121 mux2i_4_Y_007:121 0.77600066
122 mux2i_4_Y_007:122 0.77600066
123 mux2i_4_Y_007:123 0.77600066
124 mux2i_4_Y_007:124 0.77600066
125 mux2i_4_Y_007:125 0.77600066
126 mux2i_4_Y_007:126 0.77600066
127 mux2i_4_Y_007:127 0.77600066
128 mux2i_4_Y_007:128 0.77600066
129 mux2i_4_Y_007:129 0.77600066
130 mux2i_4_Y_007:130 0.77600066
131 mux2i_4_Y_007:131 0.77600066
132 mux2i_4_Y_007:132 0.77600066
133 mux2i_4_Y_007:133 0.77600066
134 mux2i_4_Y_007:134 0.77600066
135 mux2i_4_Y_007:135 0.77600066
136 mux2i_4_Y_007:136 0.77600066
137 mux2i_4_Y_007:137 0.77600066
138 mux2i_4_Y_007:138 0.77600066
139 mux2i_4_Y_007:139 0.77600066
140 mux2i_4_Y_007:140 0.77600066
141 mux2i_4_Y_007:141 0.77600066
142 mux2i_4_Y_007:142 0.77600066
143 mux2i_4_Y_007:143 0.77600066
144 mux2i_4_Y_007:144 0.77600066
145 mux2i_4_Y_007:145 0.77600066
146 mux2i_4_Y_007:146 0.77600066
147 mux2i_4_Y_007:147 0.77600066
148 mux2i_4_Y_007:148 0.77600066
149 mux2i_4_Y_007:149 0.77600066
150 mux2i_4_Y_007:150 0.77600066
151 mux2i_4_Y_007:151 0.77600066
152 mux2i_4_Y_007:152 0.77600066
153 mux2i_4_Y_007:153 0.77600066
154 mux2i_4_Y_007:154 0.77600066
155 mux2i_4_Y_007:155 0.77600066
156 mux2i_4_Y_007:156 0.77600066
157 mux2i_4_Y_007:157 0.77600066
158 mux2i_4_Y_007:158 0.77600066
159 mux2i_4_Y_007:159 0.77600066
160 mux2i_4_Y_007:160 0.77600066
161 mux2i_4_Y_007:161 0.77600066
162 mux2i_4_Y_007:162 0.77600066
163 mux2i_4_Y_007:163 0.77600066
164 mux2i_4_Y_007:164 0.77600066
165 mux2i_4_Y_007:165 0.77600066
166 mux2i_4_Y_007:166 0.77600066
167 mux2i_4_Y_007:167 0.77600066
168 mux2i_4_Y_007:168 0.77600066
169 mux2i_4_Y_007:169 0.77600066
170 mux2i_4_Y_007:170 0.77600066
171 mux2i_4_Y_007:171 0.77600066
172 mux2i_4_Y_007:172 0.77600066
173 mux2i_4_Y_007:173 0.77600066
174 mux2i_4_Y_007:174 0.77600066
175 mux2i_4_Y_007:175 0.77600066
176 mux2i_4_Y_007:176 0.77600066
177 mux2i_4_Y_007:177 0.77600066
178 mux2i_4_Y_007:178 0.77600066
179 mux2i_4_Y_007:179 0.77600066
180 mux2i_4_Y_007:180 0.77600066
181 mux2i_4_Y_007:181 0.77600066
182 mux2i_4_Y_007:182 0.77600066
183 mux2i_4_Y_007:183 0.77600066
184 mux2i_4_Y_007:184 0.77600066
185 mux2i_4_Y_007:185 0.77600066
186 mux2i_4_Y_007:186 0.77600066
187 mux2i_4_Y_007:187 0.77600066
188 mux2i_4_Y_007:188 0.77600066
189 mux2i_4_Y_007:189 0.77600066
190 mux2i_4_Y_007:190 0.77600066
191 mux2i_4_Y_007:191 0.77600066
192 mux2i_4_Y_007:192 0.77600066
193 mux2i_4_Y_007:193 0.77600066
194 mux2i_4_Y_007:194 0.77600066
195 mux2i_4_Y_007:195 0.77600066
196 mux2i_4_Y_007:196 0.77600066
197 mux2i_4_Y_007:197 0.77600066
198 mux2i_4_Y_007:198 0.77600066
199 mux2i_4_Y_007:199 0.77600066
200 mux2i_4_Y_007:200 0.77600066
201 mux2i_4_Y_007:201 0.77600066
202 mux2i_4_Y_007:202 0.77600066
203 mux2i_4_Y_007:203 0.77600066
204 mux2i_4_Y_007:204 0.77600066
205 mux2i_4_Y_007:205 0.77600066
206 mux2i_4_Y_007:206 0.77600066
207 mux2i_4_Y_007:207 0.38800033
*RES
1 u0:Y mux2i_4_Y_007:1 0
2 mux2i_4_Y_007:1 mux2i_4_Y_007:2 8.89534505
3 mux2i_4_Y_007:2 mux2i_4_Y_007:3 8.89534505
4 mux2i_4_Y_007:3 mux2i_4_Y_007:4 8.89534505
5 mux2i_4_Y_007:4 mux2i_4_Y_007:5 8.89534505
6 mux2i_4_Y_007:5 mux2i_4_Y_007:6 8.89534505
7 mux2i_4_Y_007:6 mux2i_4_Y_007:7 8.89534505
8 mux2i_4_Y_007:7 mux2i_4_Y_007:8 8.89534505
9 mux2i_4_Y_007:8 mux2i_4_Y_007:9 8.89534505
10 mux2i_4_Y_007:9 mux2i_4_Y_007:10 8.89534505
11 mux2i_4_Y_007:10 mux2i_4_Y_007:11 8.89534505
12 mux2i_4_Y_007:11 mux2i_4_Y_007:12 8.89534505
13 mux2i_4_Y_007:12 mux2i_4_Y_007:13 8.89534505
14 mux2i_4_Y_007:13 mux2i_4_Y_007:14 8.89534505
15 mux2i_4_Y_007:14 mux2i_4_Y_007:15 8.89534505
16 mux2i_4_Y_007:15 mux2i_4_Y_007:16 8.89534505
17 mux2i_4_Y_007:16 mux2i_4_Y_007:17 8.89534505
18 mux2i_4_Y_007:17 mux2i_4_Y_007:18 8.89534505
19 mux2i_4_Y_007:18 mux2i_4_Y_007:19 8.89534505
20 mux2i_4_Y_007:19 mux2i_4_Y_007:20 8.89534505
21 mux2i_4_Y_007:20 mux2i_4_Y_007:21 8.89534505
22 mux2i_4_Y_007:21 mux2i_4_Y_007:22 8.89534505
23 mux2i_4_Y_007:22 mux2i_4_Y_007:23 8.89534505
24 mux2i_4_Y_007:23 mux2i_4_Y_007:24 8.89534505
25 mux2i_4_Y_007:24 mux2i_4_Y_007:25 8.89534505
26 mux2i_4_Y_007:25 mux2i_4_Y_007:26 8.89534505
27 mux2i_4_Y_007:26 mux2i_4_Y_007:27 8.89534505
28 mux2i_4_Y_007:27 mux2i_4_Y_007:28 8.89534505
29 mux2i_4_Y_007:28 mux2i_4_Y_007:29 8.89534505
30 mux2i_4_Y_007:29 mux2i_4_Y_007:30 8.89534505
31 mux2i_4_Y_007:30 mux2i_4_Y_007:31 8.89534505
32 mux2i_4_Y_007:31 mux2i_4_Y_007:32 8.89534505
33 mux2i_4_Y_007:32 mux2i_4_Y_007:33 8.89534505
34 mux2i_4_Y_007:33 mux2i_4_Y_007:34 8.89534505
35 mux2i_4_Y_007:34 mux2i_4_Y_007:35 8.89534505
36 mux2i_4_Y_007:35 mux2i_4_Y_007:36 8.89534505
37 mux2i_4_Y_007:36 mux2i_4_Y_007:37 8.89534505
38 mux2i_4_Y_007:37 mux2i_4_Y_007:38 8.89534505
39 mux2i_4_Y_007:38 mux2i_4_Y_007:39 8.89534505
40 mux2i_4_Y_007:39 mux2i_4_Y_007:40 8.89534505
41 mux2i_4_Y_007:40 mux2i_4_Y_007:41 8.89534505
42 mux2i_4_Y_007:41 mux2i_4_Y_007:42 8.89534505
43 mux2i_4_Y_007:42 mux2i_4_Y_007:43 8.89534505
44 mux2i_4_Y_007:43 mux2i_4_Y_007:44 8.89534505
45 mux2i_4_Y_007:44 mux2i_4_Y_007:45 8.89534505
46 mux2i_4_Y_007:45 mux2i_4_Y_007:46 8.89534505
47 mux2i_4_Y_007:46 mux2i_4_Y_007:47 8.89534505
48 mux2i_4_Y_007:47 mux2i_4_Y_007:48 8.89534505
49 mux2i_4_Y_007:48 mux2i_4_Y_007:49 8.89534505
50 mux2i_4_Y_007:49 mux2i_4_Y_007:50 8.89534505
51 mux2i_4_Y_007:50 mux2i_4_Y_007:51 8.89534505
52 mux2i_4_Y_007:51 mux2i_4_Y_007:52 8.89534505
53 mux2i_4_Y_007:52 mux2i_4_Y_007:53 8.89534505
54 mux2i_4_Y_007:53 mux2i_4_Y_007:54 8.89534505
55 mux2i_4_Y_007:54 mux2i_4_Y_007:55 8.89534505
56 mux2i_4_Y_007:55 mux2i_4_Y_007:56 8.89534505
57 mux2i_4_Y_007:56 mux2i_4_Y_007:57 8.89534505
58 mux2i_4_Y_007:57 mux2i_4_Y_007:58 8.89534505
59 mux2i_4_Y_007:58 mux2i_4_Y_007:59 8.89534505
60 mux2i_4_Y_007:59 mux2i_4_Y_007:60 8.89534505
61 mux2i_4_Y_007:60 mux2i_4_Y_007:61 8.89534505
62 mux2i_4_Y_007:61 mux2i_4_Y_007:62 8.89534505
63 mux2i_4_Y_007:62 mux2i_4_Y_007:63 8.89534505
64 mux2i_4_Y_007:63 mux2i_4_Y_007:64 8.89534505
65 mux2i_4_Y_007:64 mux2i_4_Y_007:65 8.89534505
66 mux2i_4_Y_007:65 mux2i_4_Y_007:66 8.89534505
67 mux2i_4_Y_007:66 mux2i_4_Y_007:67 8.89534505
68 mux2i_4_Y_007:67 mux2i_4_Y_007:68 8.89534505
69 mux2i_4_Y_007:68 mux2i_4_Y_007:69 8.89534505
70 mux2i_4_Y_007:69 mux2i_4_Y_007:70 8.89534505
71 mux2i_4_Y_007:70 mux2i_4_Y_007:71 8.89534505
72 mux2i_4_Y_007:71 mux2i_4_Y_007:72 8.89534505
73 mux2i_4_Y_007:72 mux2i_4_Y_007:73 8.89534505
74 mux2i_4_Y_007:73 mux2i_4_Y_007:74 8.89534505
75 mux2i_4_Y_007:74 mux2i_4_Y_007:75 8.89534505
76 mux2i_4_Y_007:75 mux2i_4_Y_007:76 8.89534505
77 mux2i_4_Y_007:76 mux2i_4_Y_007:77 8.89534505
78 mux2i_4_Y_007:77 mux2i_4_Y_007:78 8.89534505
79 mux2i_4_Y_007:78 mux2i_4_Y_007:79 8.89534505
80 mux2i_4_Y_007:79 mux2i_4_Y_007:80 8.89534505
81 mux2i_4_Y_007:80 mux2i_4_Y_007:81 8.89534505
82 mux2i_4_Y_007:81 mux2i_4_Y_007:82 8.89534505
83 mux2i_4_Y_007:82 mux2i_4_Y_007:83 8.89534505
84 mux2i_4_Y_007:83 mux2i_4_Y_007:84 8.89534505
85 mux2i_4_Y_007:84 mux2i_4_Y_007:85 8.89534505
86 mux2i_4_Y_007:85 mux2i_4_Y_007:86 8.89534505
87 mux2i_4_Y_007:86 mux2i_4_Y_007:87 8.89534505
88 mux2i_4_Y_007:87 mux2i_4_Y_007:88 8.89534505
89 mux2i_4_Y_007:88 mux2i_4_Y_007:89 8.89534505
90 mux2i_4_Y_007:89 mux2i_4_Y_007:90 8.89534505
91 mux2i_4_Y_007:90 mux2i_4_Y_007:91 8.89534505
92 mux2i_4_Y_007:91 mux2i_4_Y_007:92 8.89534505
93 mux2i_4_Y_007:92 mux2i_4_Y_007:93 8.89534505
94 mux2i_4_Y_007:93 mux2i_4_Y_007:94 8.89534505
95 mux2i_4_Y_007:94 mux2i_4_Y_007:95 8.89534505
96 mux2i_4_Y_007:95 mux2i_4_Y_007:96 8.89534505
97 mux2i_4_Y_007:96 mux2i_4_Y_007:97 8.89534505
98 mux2i_4_Y_007:97 mux2i_4_Y_007:98 8.89534505
99 mux2i_4_Y_007:98 mux2i_4_Y_007:99 8.89534505
100 mux2i_4_Y_007:99 mux2i_4_Y_007:100 8.89534505
101 mux2i_4_Y_007:100 mux2i_4_Y_007:101 8.89534505
102 mux2i_4_Y_007:101 mux2i_4_Y_007:102 8.89534505
103 mux2i_4_Y_007:102 mux2i_4_Y_007:103 8.89534505
104 mux2i_4_Y_007:103 mux2i_4_Y_007:104 8.89534505
105 mux2i_4_Y_007:104 mux2i_4_Y_007:105 8.89534505
106 mux2i_4_Y_007:105 mux2i_4_Y_007:106 8.89534505
107 mux2i_4_Y_007:106 mux2i_4_Y_007:107 8.89534505
108 mux2i_4_Y_007:107 mux2i_4_Y_007:108 8.89534505
109 mux2i_4_Y_007:108 mux2i_4_Y_007:109 8.89534505
110 mux2i_4_Y_007:109 mux2i_4_Y_007:110 8.89534505
111 mux2i_4_Y_007:110 mux2i_4_Y_007:111 8.89534505
112 mux2i_4_Y_007:111 mux2i_4_Y_007:112 8.89534505
113 mux2i_4_Y_007:112 mux2i_4_Y_007:113 8.89534505
114 mux2i_4_Y_007:113 mux2i_4_Y_007:114 8.89534505
115 mux2i_4_Y_007:114 mux2i_4_Y_007:115 8.89534505
116 mux2i_4_Y_007:115 mux2i_4_Y_007:116 8.89534505
117 mux2i_4_Y_007:116 mux2i_4_Y_007:117 8.89534505
118 mux2i_4_Y_007:117 mux2i_4_Y_007:118 8.89534505
119 mux2i_4_Y_007:118 mux2i_4_Y_007:119 8.89534505
120 mux2i_4_Y_007:119 mux2i_4_Y_007:120 8.89534505
121 mux2i_4_Y_007:120 mux2i_4_Y_007:121 8.89534505
122 mux2i_4_Y_007:121 mux2i_4_Y_007:122 8.89534505
123 mux2i_4_Y_007:122 mux2i_4_Y_007:123 8.89534505
124 mux2i_4_Y_007:123 mux2i_4_Y_007:124 8.89534505
125 mux2i_4_Y_007:124 mux2i_4_Y_007:125 8.89534505
126 mux2i_4_Y_007:125 mux2i_4_Y_007:126 8.89534505
127 mux2i_4_Y_007:126 mux2i_4_Y_007:127 8.89534505
128 mux2i_4_Y_007:127 mux2i_4_Y_007:128 8.89534505
129 mux2i_4_Y_007:128 mux2i_4_Y_007:129 8.89534505
130 mux2i_4_Y_007:129 mux2i_4_Y_007:130 8.89534505
131 mux2i_4_Y_007:130 mux2i_4_Y_007:131 8.89534505
132 mux2i_4_Y_007:131 mux2i_4_Y_007:132 8.89534505
133 mux2i_4_Y_007:132 mux2i_4_Y_007:133 8.89534505
134 mux2i_4_Y_007:133 mux2i_4_Y_007:134 8.89534505
135 mux2i_4_Y_007:134 mux2i_4_Y_007:135 8.89534505
136 mux2i_4_Y_007:135 mux2i_4_Y_007:136 8.89534505
137 mux2i_4_Y_007:136 mux2i_4_Y_007:137 8.89534505
138 mux2i_4_Y_007:137 mux2i_4_Y_007:138 8.89534505
139 mux2i_4_Y_007:138 mux2i_4_Y_007:139 8.89534505
140 mux2i_4_Y_007:139 mux2i_4_Y_007:140 8.89534505
141 mux2i_4_Y_007:140 mux2i_4_Y_007:141 8.89534505
142 mux2i_4_Y_007:141 mux2i_4_Y_007:142 8.89534505
143 mux2i_4_Y_007:142 mux2i_4_Y_007:143 8.89534505
144 mux2i_4_Y_007:143 mux2i_4_Y_007:144 8.89534505
145 mux2i_4_Y_007:144 mux2i_4_Y_007:145 8.89534505
146 mux2i_4_Y_007:145 mux2i_4_Y_007:146 8.89534505
147 mux2i_4_Y_007:146 mux2i_4_Y_007:147 8.89534505
148 mux2i_4_Y_007:147 mux2i_4_Y_007:148 8.89534505
149 mux2i_4_Y_007:148 mux2i_4_Y_007:149 8.89534505
150 mux2i_4_Y_007:149 mux2i_4_Y_007:150 8.89534505
151 mux2i_4_Y_007:150 mux2i_4_Y_007:151 8.89534505
152 mux2i_4_Y_007:151 mux2i_4_Y_007:152 8.89534505
153 mux2i_4_Y_007:152 mux2i_4_Y_007:153 8.89534505
154 mux2i_4_Y_007:153 mux2i_4_Y_007:154 8.89534505
155 mux2i_4_Y_007:154 mux2i_4_Y_007:155 8.89534505
156 mux2i_4_Y_007:155 mux2i_4_Y_007:156 8.89534505
157 mux2i_4_Y_007:156 mux2i_4_Y_007:157 8.89534505
158 mux2i_4_Y_007:157 mux2i_4_Y_007:158 8.89534505
159 mux2i_4_Y_007:158 mux2i_4_Y_007:159 8.89534505
160 mux2i_4_Y_007:159 mux2i_4_Y_007:160 8.89534505
161 mux2i_4_Y_007:160 mux2i_4_Y_007:161 8.89534505
162 mux2i_4_Y_007:161 mux2i_4_Y_007:162 8.89534505
163 mux2i_4_Y_007:162 mux2i_4_Y_007:163 8.89534505
164 mux2i_4_Y_007:163 mux2i_4_Y_007:164 8.89534505
165 mux2i_4_Y_007:164 mux2i_4_Y_007:165 8.89534505
166 mux2i_4_Y_007:165 mux2i_4_Y_007:166 8.89534505
167 mux2i_4_Y_007:166 mux2i_4_Y_007:167 8.89534505
168 mux2i_4_Y_007:167 mux2i_4_Y_007:168 8.89534505
169 mux2i_4_Y_007:168 mux2i_4_Y_007:169 8.89534505
170 mux2i_4_Y_007:169 mux2i_4_Y_007:170 8.89534505
171 mux2i_4_Y_007:170 mux2i_4_Y_007:171 8.89534505
172 mux2i_4_Y_007:171 mux2i_4_Y_007:172 8.89534505
173 mux2i_4_Y_007:172 mux2i_4_Y_007:173 8.89534505
174 mux2i_4_Y_007:173 mux2i_4_Y_007:174 8.89534505
175 mux2i_4_Y_007:174 mux2i_4_Y_007:175 8.89534505
176 mux2i_4_Y_007:175 mux2i_4_Y_007:176 8.89534505
177 mux2i_4_Y_007:176 mux2i_4_Y_007:177 8.89534505
178 mux2i_4_Y_007:177 mux2i_4_Y_007:178 8.89534505
179 mux2i_4_Y_007:178 mux2i_4_Y_007:179 8.89534505
180 mux2i_4_Y_007:179 mux2i_4_Y_007:180 8.89534505
181 mux2i_4_Y_007:180 mux2i_4_Y_007:181 8.89534505
182 mux2i_4_Y_007:181 mux2i_4_Y_007:182 8.89534505
183 mux2i_4_Y_007:182 mux2i_4_Y_007:183 8.89534505
184 mux2i_4_Y_007:183 mux2i_4_Y_007:184 8.89534505
185 mux2i_4_Y_007:184 mux2i_4_Y_007:185 8.89534505
186 mux2i_4_Y_007:185 mux2i_4_Y_007:186 8.89534505
187 mux2i_4_Y_007:186 mux2i_4_Y_007:187 8.89534505
188 mux2i_4_Y_007:187 mux2i_4_Y_007:188 8.89534505
189 mux2i_4_Y_007:188 mux2i_4_Y_007:189 8.89534505
190 mux2i_4_Y_007:189 mux2i_4_Y_007:190 8.89534505
191 mux2i_4_Y_007:190 mux2i_4_Y_007:191 8.89534505
192 mux2i_4_Y_007:191 mux2i_4_Y_007:192 8.89534505
193 mux2i_4_Y_007:192 mux2i_4_Y_007:193 8.89534505
194 mux2i_4_Y_007:193 mux2i_4_Y_007:194 8.89534505
195 mux2i_4_Y_007:194 mux2i_4_Y_007:195 8.89534505
196 mux2i_4_Y_007:195 mux2i_4_Y_007:196 8.89534505
197 mux2i_4_Y_007:196 mux2i_4_Y_007:197 8.89534505
198 mux2i_4_Y_007:197 mux2i_4_Y_007:198 8.89534505
199 mux2i_4_Y_007:198 mux2i_4_Y_007:199 8.89534505
200 mux2i_4_Y_007:199 mux2i_4_Y_007:200 8.89534505
201 mux2i_4_Y_007:200 mux2i_4_Y_007:201 8.89534505
202 mux2i_4_Y_007:201 mux2i_4_Y_007:202 8.89534505
203 mux2i_4_Y_007:202 mux2i_4_Y_007:203 8.89534505
204 mux2i_4_Y_007:203 mux2i_4_Y_007:204 8.89534505
205 mux2i_4_Y_007:204 mux2i_4_Y_007:205 8.89534505
206 mux2i_4_Y_007:205 mux2i_4_Y_007:206 8.89534505
207 mux2i_4_Y_007:206 mux2i_4_Y_007:207 8.89534505
208 mux2i_4_Y_007:207 u1:C 0
*END
