// Written by abceff nets -seed 1
// Case net mux2i_4_Y_006: mux2i_4 Y driving a star of fanout 1 in met1
*SPEF "IEEE 1481-1998"
*DESIGN "mux2i_4_Y_006"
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

*D_NET mux2i_4_Y_006 169.426605
*CONN
*I u0:Y O *D sky130_fd_sc_hd__mux2i_4
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 mux2i_4_Y_006:1 0.423566513
2 mux2i_4_Y_006:2 0.847133027
3 mux2i_4_Y_006:3 0.847133027
4 mux2i_4_Y_006:4 0.847133027
5 mux2i_4_Y_006:5 0.847133027
6 mux2i_4_Y_006:6 0.847133027
7 mux2i_4_Y_006:7 0.847133027
8 mux2i_4_Y_006:8 0.847133027
9 mux2i_4_Y_006:9 0.847133027
10 mux2i_4_Y_006:10 0.847133027
11 mux2i_4_Y_006:11 0.847133027
12 mux2i_4_Y_006:12 0.847133027
13 mux2i_4_Y_006:13 0.847133027
14 mux2i_4_Y_006:14 0.847133027
15 mux2i_4_Y_006:15 0.847133027
16 mux2i_4_Y_006:16 0.847133027
17 mux2i_4_Y_006:17 0.847133027
18 mux2i_4_Y_006:18 0.847133027
19 mux2i_4_Y_006:19 0.847133027
20 mux2i_4_Y_006:20 0.847133027
21 mux2i_4_Y_006:21 0.847133027
22 mux2i_4_Y_006:22 0.847133027
23 mux2i_4_Y_006:23 0.847133027
24 mux2i_4_Y_006:24 0.847133027
25 mux2i_4_Y_006:25 0.847133027
26 mux2i_4_Y_006:26 0.847133027
27 mux2i_4_Y_006:27 0.847133027
28 mux2i_4_Y_006:28 0.847133027
29 mux2i_4_Y_006:29 0.847133027
30 mux2i_4_Y_006:30 0.847133027
31 mux2i_4_Y_006:31 0.847133027
32 mux2i_4_Y_006:32 0.847133027
33 mux2i_4_Y_006:33 0.847133027
34 mux2i_4_Y_006:34 0.847133027
35 mux2i_4_Y_006:35 0.847133027
36 mux2i_4_Y_006:36 0.847133027
37 mux2i_4_Y_006:37 0.847133027
38 mux2i_4_Y_006:38 0.847133027
39 mux2i_4_Y_006:39 0.847133027
40 mux2i_4_Y_006:40 0.847133027
41 mux2i_4_Y_006:41 0.847133027
42 mux2i_4_Y_006:42 0.847133027
43 mux2i_4_Y_006:43 0.847133027
44 mux2i_4_Y_006:44 0.847133027
45 mux2i_4_Y_006:45 0.847133027
46 mux2i_4_Y_006:46 0.847133027
47 mux2i_4_Y_006:47 0.847133027
48 mux2i_4_Y_006:48 0.847133027
49 mux2i_4_Y_006:49 0.847133027
50 mux2i_4_Y_006:50 0.847133027
51 mux2i_4_Y_006:51 0.847133027
52 mux2i_4_Y_006:52 0.847133027
53 mux2i_4_Y_006:53 0.847133027
54 mux2i_4_Y_006:54 0.847133027
55 mux2i_4_Y_006:55 0.847133027
56 mux2i_4_Y_006:56 0.847133027
57 mux2i_4_Y_006:57 0.847133027
58 mux2i_4_Y_006:58 0.847133027
59 mux2i_4_Y_006:59 0.847133027
60 mux2i_4_Y_006:60 0.847133027
61 mux2i_4_Y_006:61 0.847133027
62 mux2i_4_Y_006:62 0.847133027
63 mux2i_4_Y_006:63 0.847133027
64 mux2i_4_Y_006:64 0.847133027
65 mux2i_4_Y_006:65 0.847133027
66 mux2i_4_Y_006:66 0.847133027
67 mux2i_4_Y_006:67 0.847133027
68 mux2i_4_Y_006:68 0.847133027
69 mux2i_4_Y_006:69 0.847133027
70 mux2i_4_Y_006:70 0.847133027
71 mux2i_4_Y_006:71 0.847133027
72 mux2i_4_Y_006:72 0.847133027
73 mux2i_4_Y_006:73 0.847133027
74 mux2i_4_Y_006:74 0.847133027
75 mux2i_4_Y_006:75 0.847133027
76 mux2i_4_Y_006:76 0.847133027
77 mux2i_4_Y_006:77 0.847133027
78 mux2i_4_Y_006:78 0.847133027
79 mux2i_4_Y_006:79 0.847133027
80 mux2i_4_Y_006:80 0.847133027
81 mux2i_4_Y_006:81 0.847133027
82 mux2i_4_Y_006:82 0.847133027
83 mux2i_4_Y_006:83 0.847133027
84 mux2i_4_Y_006:84 0.847133027
85 mux2i_4_Y_006:85 0.847133027
86 mux2i_4_Y_006:86 0.847133027
87 mux2i_4_Y_006:87 0.847133027
88 mux2i_4_Y_006:88 0.847133027
89 mux2i_4_Y_006:89 0.847133027
90 mux2i_4_Y_006:90 0.847133027
91 mux2i_4_Y_006:91 0.847133027
92 mux2i_4_Y_006:92 0.847133027
93 mux2i_4_Y_006:93 0.847133027
94 mux2i_4_Y_006:94 0.847133027
95 mux2i_4_Y_006:95 0.847133027
96 mux2i_4_Y_006:96 0.847133027
97 mux2i_4_Y_006:97 0.847133027
98 mux2i_4_Y_006:98 0.847133027
99 mux2i_4_Y_006:99 0.847133027
100 mux2i_4_Y_006:100 0.847133027
101 mux2i_4_Y_006:101 0.847133027
102 mux2i_4_Y_006:102 0.847133027
103 mux2i_4_Y_006:103 0.847133027
104 mux2i_4_Y_006:104 0.847133027
105 mux2i_4_Y_006:105 0.847133027
106 mux2i_4_Y_006:106 0.847133027
107 mux2i_4_Y_006:107 0.847133027
108 mux2i_4_Y_006:108 0.847133027
109 mux2i_4_Y_006:109 0.847133027
110 mux2i_4_Y_006:110 0.847133027
111 mux2i_4_Y_006:111 0.847133027
112 mux2i_4_Y_006:112 0.847133027
113 mux2i_4_Y_006:113 0.847133027
114 mux2i_4_Y_006:114 0.847133027
115 mux2i_4_Y_006:115 0.847133027
116 mux2i_4_Y_006:116 0.847133027
117 mux2i_4_Y_006:117 0.847133027
118 mux2i_4_Y_006:118 0.847133027
119 mux2i_4_Y_006:119 0.847133027
120 mux2i_4_Y_006:120 0.847133027
121 mux2i_4_Y_006:121 0.847133027
122 mux2i_4_Y_006:122 0.847133027
123 mux2i_4_Y_006:123 0.847133027
124 mux2i_4_Y_006:124 0.847133027
125 mux2i_4_Y_006:125 0.847133027
126 mux2i_4_Y_006:126 0.847133027
127 mux2i_4_Y_006:127 0.847133027
128 mux2i_4_Y_006:128 0.847133027
129 mux2i_4_Y_006:129 0.847133027
130 mux2i_4_Y_006:130 0.847133027
131 mux2i_4_Y_006:131 0.847133027
132 mux2i_4_Y_006:132 0.847133027
133 mux2i_4_Y_006:133 0.847133027
134 mux2i_4_Y_006:134 0.847133027
135 mux2i_4_Y_006:135 0.847133027
136 mux2i_4_Y_006:136 0.847133027
137 mux2i_4_Y_006:137 0.847133027
138 mux2i_4_Y_006:138 0.847133027
139 mux2i_4_Y_006:139 0.847133027
140 mux2i_4_Y_006:140 0.847133027
141 mux2i_4_Y_006:141 0.847133027
142 mux2i_4_Y_006:142 0.847133027
143 mux2i_4_Y_006:143 0.847133027
144 mux2i_4_Y_006:144 0.847133027
145 mux2i_4_Y_006:145 0.847133027
146 mux2i_4_Y_006:146 0.847133027
147 mux2i_4_Y_006:147 0.847133027
148 mux2i_4_Y_006:148 0.847133027
149 mux2i_4_Y_006:149 0.847133027
150 mux2i_4_Y_006:150 0.847133027
151 mux2i_4_Y_006:151 0.847133027
152 mux2i_4_Y_006:152 0.847133027
153 mux2i_4_Y_006:153 0.847133027
154 mux2i_4_Y_006:154 0.847133027
155 mux2i_4_Y_006:155 0.847133027
156 mux2i_4_Y_006:156 0.847133027
157 mux2i_4_Y_006:157 0.847133027
158 mux2i_4_Y_006:158 0.847133027
159 mux2i_4_Y_006:159 0.847133027
160 mux2i_4_Y_006:160 0.847133027
161 mux2i_4_Y_006:161 0.847133027
162 mux2i_4_Y_006:162 0.847133027
163 mux2i_4_Y_006:163 0.847133027
164 mux2i_4_Y_006:164 0.847133027
165 mux2i_4_Y_006:165 0.847133027
166 mux2i_4_Y_006:166 0.847133027
167 mux2i_4_Y_006:167 0.847133027
168 mux2i_4_Y_006:168 0.847133027
169 mux2i_4_Y_006:169 0.847133027
170 mux2i_4_Y_006:170 0.847133027
171 mux2i_4_Y_006:171 0.847133027
172 mux2i_4_Y_006:172 0.847133027
173 mux2i_4_Y_006:173 0.847133027
174 mux2i_4_Y_006:174 0.847133027
175 mux2i_4_Y_006:175 0.847133027
176 mux2i_4_Y_006:176 0.847133027
177 mux2i_4_Y_006:177 0.847133027
178 mux2i_4_Y_006:178 0.847133027
179 mux2i_4_Y_006:179 0.847133027
180 mux2i_4_Y_006:180 0.847133027
181 mux2i_4_Y_006:181 0.847133027
182 mux2i_4_Y_006:182 0.847133027
183 mux2i_4_Y_006:183 0.847133027
184 mux2i_4_Y_006:184 0.847133027
185 mux2i_4_Y_006:185 0.847133027
186 mux2i_4_Y_006:186 0.847133027
187 mux2i_4_Y_006:187 0.847133027
188 mux2i_4_Y_006:188 0.847133027
189 mux2i_4_Y_006:189 0.847133027
190 mux2i_4_Y_006:190 0.847133027
191 mux2i_4_Y_006:191 0.847133027
192 mux2i_4_Y_006:192 0.847133027
193 mux2i_4_Y_006:193 0.847133027
194 mux2i_4_Y_006:194 0.847133027
195 mux2i_4_Y_006:195 0.847133027
196 mux2i_4_Y_006:196 0.847133027
197 mux2i_4_Y_006:197 0.847133027
198 mux2i_4_Y_006:198 0.847133027
199 mux2i_4_Y_006:199 0.847133027
200 mux2i_4_Y_006:200 0.847133027
201 mux2i_4_Y_006:201 0.423566513
*RES
1 u0:Y mux2i_4_Y_006:1 0
2 mux2i_4_Y_006:1 mux2i_4_Y_006:2 8.92544503
3 mux2i_4_Y_006:2 mux2i_4_Y_006:3 8.92544503
4 mux2i_4_Y_006:3 mux2i_4_Y_006:4 8.92544503
5 mux2i_4_Y_006:4 mux2i_4_Y_006:5 8.92544503
6 mux2i_4_Y_006:5 mux2i_4_Y_006:6 8.92544503
7 mux2i_4_Y_006:6 mux2i_4_Y_006:7 8.92544503
8 mux2i_4_Y_006:7 mux2i_4_Y_006:8 8.92544503
9 mux2i_4_Y_006:8 mux2i_4_Y_006:9 8.92544503
10 mux2i_4_Y_006:9 mux2i_4_Y_006:10 8.92544503
11 mux2i_4_Y_006:10 mux2i_4_Y_006:11 8.92544503
12 mux2i_4_Y_006:11 mux2i_4_Y_006:12 8.92544503
13 mux2i_4_Y_006:12 mux2i_4_Y_006:13 8.92544503
14 mux2i_4_Y_006:13 mux2i_4_Y_006:14 8.92544503
15 mux2i_4_Y_006:14 mux2i_4_Y_006:15 8.92544503
16 mux2i_4_Y_006:15 mux2i_4_Y_006:16 8.92544503
17 mux2i_4_Y_006:16 mux2i_4_Y_006:17 8.92544503
18 mux2i_4_Y_006:17 mux2i_4_Y_006:18 8.92544503
19 mux2i_4_Y_006:18 mux2i_4_Y_006:19 8.92544503
20 mux2i_4_Y_006:19 mux2i_4_Y_006:20 8.92544503
21 mux2i_4_Y_006:20 mux2i_4_Y_006:21 8.92544503
22 mux2i_4_Y_006:21 mux2i_4_Y_006:22 8.92544503
23 mux2i_4_Y_006:22 mux2i_4_Y_006:23 8.92544503
24 mux2i_4_Y_006:23 mux2i_4_Y_006:24 8.92544503
25 mux2i_4_Y_006:24 mux2i_4_Y_006:25 8.92544503
26 mux2i_4_Y_006:25 mux2i_4_Y_006:26 8.92544503
27 mux2i_4_Y_006:26 mux2i_4_Y_006:27 8.92544503
28 mux2i_4_Y_006:27 mux2i_4_Y_006:28 8.92544503
29 mux2i_4_Y_006:28 mux2i_4_Y_006:29 8.92544503
30 mux2i_4_Y_006:29 mux2i_4_Y_006:30 8.92544503
31 mux2i_4_Y_006:30 mux2i_4_Y_006:31 8.92544503
32 mux2i_4_Y_006:31 mux2i_4_Y_006:32 8.92544503
33 mux2i_4_Y_006:32 mux2i_4_Y_006:33 8.92544503
34 mux2i_4_Y_006:33 mux2i_4_Y_006:34 8.92544503
35 mux2i_4_Y_006:34 mux2i_4_Y_006:35 8.92544503
36 mux2i_4_Y_006:35 mux2i_4_Y_006:36 8.92544503
37 mux2i_4_Y_006:36 mux2i_4_Y_006:37 8.92544503
38 mux2i_4_Y_006:37 mux2i_4_Y_006:38 8.92544503
39 mux2i_4_Y_006:38 mux2i_4_Y_006:39 8.92544503
40 mux2i_4_Y_006:39 mux2i_4_Y_006:40 8.92544503
41 mux2i_4_Y_006:40 mux2i_4_Y_006:41 8.92544503
42 mux2i_4_Y_006:41 mux2i_4_Y_006:42 8.92544503
43 mux2i_4_Y_006:42 mux2i_4_Y_006:43 8.92544503
44 mux2i_4_Y_006:43 mux2i_4_Y_006:44 8.92544503
45 mux2i_4_Y_006:44 mux2i_4_Y_006:45 8.92544503
46 mux2i_4_Y_006:45 mux2i_4_Y_006:46 8.92544503
47 mux2i_4_Y_006:46 mux2i_4_Y_006:47 8.92544503
48 mux2i_4_Y_006:47 mux2i_4_Y_006:48 8.92544503
49 mux2i_4_Y_006:48 mux2i_4_Y_006:49 8.92544503
50 mux2i_4_Y_006:49 mux2i_4_Y_006:50 8.92544503
51 mux2i_4_Y_006:50 mux2i_4_Y_006:51 8.92544503
52 mux2i_4_Y_006:51 mux2i_4_Y_006:52 8.92544503
53 mux2i_4_Y_006:52 mux2i_4_Y_006:53 8.92544503
54 mux2i_4_Y_006:53 mux2i_4_Y_006:54 8.92544503
55 mux2i_4_Y_006:54 mux2i_4_Y_006:55 8.92544503
56 mux2i_4_Y_006:55 mux2i_4_Y_006:56 8.92544503
57 mux2i_4_Y_006:56 mux2i_4_Y_006:57 8.92544503
58 mux2i_4_Y_006:57 mux2i_4_Y_006:58 8.92544503
59 mux2i_4_Y_006:58 mux2i_4_Y_006:59 8.92544503
60 mux2i_4_Y_006:59 mux2i_4_Y_006:60 8.92544503
61 mux2i_4_Y_006:60 mux2i_4_Y_006:61 8.92544503
62 mux2i_4_Y_006:61 mux2i_4_Y_006:62 8.92544503
63 mux2i_4_Y_006:62 mux2i_4_Y_006:63 8.92544503
64 mux2i_4_Y_006:63 mux2i_4_Y_006:64 8.92544503
65 mux2i_4_Y_006:64 mux2i_4_Y_006:65 8.92544503
66 mux2i_4_Y_006:65 mux2i_4_Y_006:66 8.92544503
67 mux2i_4_Y_006:66 mux2i_4_Y_006:67 8.92544503
68 mux2i_4_Y_006:67 mux2i_4_Y_006:68 8.92544503
69 mux2i_4_Y_006:68 mux2i_4_Y_006:69 8.92544503
70 mux2i_4_Y_006:69 mux2i_4_Y_006:70 8.92544503
71 mux2i_4_Y_006:70 mux2i_4_Y_006:71 8.92544503
72 mux2i_4_Y_006:71 mux2i_4_Y_006:72 8.92544503
73 mux2i_4_Y_006:72 mux2i_4_Y_006:73 8.92544503
74 mux2i_4_Y_006:73 mux2i_4_Y_006:74 8.92544503
75 mux2i_4_Y_006:74 mux2i_4_Y_006:75 8.92544503
76 mux2i_4_Y_006:75 mux2i_4_Y_006:76 8.92544503
77 mux2i_4_Y_006:76 mux2i_4_Y_006:77 8.92544503
78 mux2i_4_Y_006:77 mux2i_4_Y_006:78 8.92544503
79 mux2i_4_Y_006:78 mux2i_4_Y_006:79 8.92544503
80 mux2i_4_Y_006:79 mux2i_4_Y_006:80 8.92544503
81 mux2i_4_Y_006:80 mux2i_4_Y_006:81 8.92544503
82 mux2i_4_Y_006:81 mux2i_4_Y_006:82 8.92544503
83 mux2i_4_Y_006:82 mux2i_4_Y_006:83 8.92544503
84 mux2i_4_Y_006:83 mux2i_4_Y_006:84 8.92544503
85 mux2i_4_Y_006:84 mux2i_4_Y_006:85 8.92544503
86 mux2i_4_Y_006:85 mux2i_4_Y_006:86 8.92544503
87 mux2i_4_Y_006:86 mux2i_4_Y_006:87 8.92544503
88 mux2i_4_Y_006:87 mux2i_4_Y_006:88 8.92544503
89 mux2i_4_Y_006:88 mux2i_4_Y_006:89 8.92544503
90 mux2i_4_Y_006:89 mux2i_4_Y_006:90 8.92544503
91 mux2i_4_Y_006:90 mux2i_4_Y_006:91 8.92544503
92 mux2i_4_Y_006:91 mux2i_4_Y_006:92 8.92544503
93 mux2i_4_Y_006:92 mux2i_4_Y_006:93 8.92544503
94 mux2i_4_Y_006:93 mux2i_4_Y_006:94 8.92544503
95 mux2i_4_Y_006:94 mux2i_4_Y_006:95 8.92544503
96 mux2i_4_Y_006:95 mux2i_4_Y_006:96 8.92544503
97 mux2i_4_Y_006:96 mux2i_4_Y_006:97 8.92544503
98 mux2i_4_Y_006:97 mux2i_4_Y_006:98 8.92544503
99 mux2i_4_Y_006:98 mux2i_4_Y_006:99 8.92544503
100 mux2i_4_Y_006:99 mux2i_4_Y_006:100 8.92544503
101 mux2i_4_Y_006:100 mux2i_4_Y_006:101 8.92544503
102 mux2i_4_Y_006:101 mux2i_4_Y_006:102 8.92544503
103 mux2i_4_Y_006:102 mux2i_4_Y_006:103 8.92544503
104 mux2i_4_Y_006:103 mux2i_4_Y_006:104 8.92544503
105 mux2i_4_Y_006:104 mux2i_4_Y_006:105 8.92544503
106 mux2i_4_Y_006:105 mux2i_4_Y_006:106 8.92544503
107 mux2i_4_Y_006:106 mux2i_4_Y_006:107 8.92544503
108 mux2i_4_Y_006:107 mux2i_4_Y_006:108 8.92544503
109 mux2i_4_Y_006:108 mux2i_4_Y_006:109 8.92544503
110 mux2i_4_Y_006:109 mux2i_4_Y_006:110 8.92544503
111 mux2i_4_Y_006:110 mux2i_4_Y_006:111 8.92544503
112 mux2i_4_Y_006:111 mux2i_4_Y_006:112 8.92544503
113 mux2i_4_Y_006:112 mux2i_4_Y_006:113 8.92544503
114 mux2i_4_Y_006:113 mux2i_4_Y_006:114 8.92544503
115 mux2i_4_Y_006:114 mux2i_4_Y_006:115 8.92544503
116 mux2i_4_Y_006:115 mux2i_4_Y_006:116 8.92544503
117 mux2i_4_Y_006:116 mux2i_4_Y_006:117 8.92544503
118 mux2i_4_Y_006:117 mux2i_4_Y_006:118 8.92544503
119 mux2i_4_Y_006:118 mux2i_4_Y_006:119 8.92544503
120 mux2i_4_Y_006:119 mux2i_4_Y_006:120 8.92544503
121 mux2i_4_Y_006:120 mux2i_4_Y_006:121 8.92544503
122 mux2i_4_Y_006:121 mux2i_4_Y_006:122 8.92544503
123 mux2i_4_Y_006:122 mux2i_4_Y_006:123 8.92544503
124 mux2i_4_Y_006:123 mux2i_4_Y_006:124 8.92544503
125 mux2i_4_Y_006:124 mux2i_4_Y_006:125 8.92544503
126 mux2i_4_Y_006:125 mux2i_4_Y_006:126 8.92544503
127 mux2i_4_Y_006:126 mux2i_4_Y_006:127 8.92544503
128 mux2i_4_Y_006:127 mux2i_4_Y_006:128 8.92544503
129 mux2i_4_Y_006:128 mux2i_4_Y_006:129 8.92544503
130 mux2i_4_Y_006:129 mux2i_4_Y_006:130 8.92544503
131 mux2i_4_Y_006:130 mux2i_4_Y_006:131 8.92544503
132 mux2i_4_Y_006:131 mux2i_4_Y_006:132 8.92544503
133 mux2i_4_Y_006:132 mux2i_4_Y_006:133 8.92544503
134 mux2i_4_Y_006:133 mux2i_4_Y_006:134 8.92544503
135 mux2i_4_Y_006:134 mux2i_4_Y_006:135 8.92544503
136 mux2i_4_Y_006:135 mux2i_4_Y_006:136 8.92544503
137 mux2i_4_Y_006:136 mux2i_4_Y_006:137 8.92544503
138 mux2i_4_Y_006:137 mux2i_4_Y_006:138 8.92544503
139 mux2i_4_Y_006:138 mux2i_4_Y_006:139 8.92544503
140 mux2i_4_Y_006:139 mux2i_4_Y_006:140 8.92544503
141 mux2i_4_Y_006:140 mux2i_4_Y_006:141 8.92544503
142 mux2i_4_Y_006:141 mux2i_4_Y_006:142 8.92544503
143 mux2i_4_Y_006:142 mux2i_4_Y_006:143 8.92544503
144 mux2i_4_Y_006:143 mux2i_4_Y_006:144 8.92544503
145 mux2i_4_Y_006:144 mux2i_4_Y_006:145 8.92544503
146 mux2i_4_Y_006:145 mux2i_4_Y_006:146 8.92544503
147 mux2i_4_Y_006:146 mux2i_4_Y_006:147 8.92544503
148 mux2i_4_Y_006:147 mux2i_4_Y_006:148 8.92544503
149 mux2i_4_Y_006:148 mux2i_4_Y_006:149 8.92544503
150 mux2i_4_Y_006:149 mux2i_4_Y_006:150 8.92544503
151 mux2i_4_Y_006:150 mux2i_4_Y_006:151 8.92544503
152 mux2i_4_Y_006:151 mux2i_4_Y_006:152 8.92544503
153 mux2i_4_Y_006:152 mux2i_4_Y_006:153 8.92544503
154 mux2i_4_Y_006:153 mux2i_4_Y_006:154 8.92544503
155 mux2i_4_Y_006:154 mux2i_4_Y_006:155 8.92544503
156 mux2i_4_Y_006:155 mux2i_4_Y_006:156 8.92544503
157 mux2i_4_Y_006:156 mux2i_4_Y_006:157 8.92544503
158 mux2i_4_Y_006:157 mux2i_4_Y_006:158 8.92544503
159 mux2i_4_Y_006:158 mux2i_4_Y_006:159 8.92544503
160 mux2i_4_Y_006:159 mux2i_4_Y_006:160 8.92544503
161 mux2i_4_Y_006:160 mux2i_4_Y_006:161 8.92544503
162 mux2i_4_Y_006:161 mux2i_4_Y_006:162 8.92544503
163 mux2i_4_Y_006:162 mux2i_4_Y_006:163 8.92544503
164 mux2i_4_Y_006:163 mux2i_4_Y_006:164 8.92544503
165 mux2i_4_Y_006:164 mux2i_4_Y_006:165 8.92544503
166 mux2i_4_Y_006:165 mux2i_4_Y_006:166 8.92544503
167 mux2i_4_Y_006:166 mux2i_4_Y_006:167 8.92544503
168 mux2i_4_Y_006:167 mux2i_4_Y_006:168 8.92544503
169 mux2i_4_Y_006:168 mux2i_4_Y_006:169 8.92544503
170 mux2i_4_Y_006:169 mux2i_4_Y_006:170 8.92544503
171 mux2i_4_Y_006:170 mux2i_4_Y_006:171 8.92544503
172 mux2i_4_Y_006:171 mux2i_4_Y_006:172 8.92544503
173 mux2i_4_Y_006:172 mux2i_4_Y_006:173 8.92544503
174 mux2i_4_Y_006:173 mux2i_4_Y_006:174 8.92544503
175 mux2i_4_Y_006:174 mux2i_4_Y_006:175 8.92544503
176 mux2i_4_Y_006:175 mux2i_4_Y_006:176 8.92544503
177 mux2i_4_Y_006:176 mux2i_4_Y_006:177 8.92544503
178 mux2i_4_Y_006:177 mux2i_4_Y_006:178 8.92544503
179 mux2i_4_Y_006:178 mux2i_4_Y_006:179 8.92544503
180 mux2i_4_Y_006:179 mux2i_4_Y_006:180 8.92544503
181 mux2i_4_Y_006:180 mux2i_4_Y_006:181 8.92544503
182 mux2i_4_Y_006:181 mux2i_4_Y_006:182 8.92544503
183 mux2i_4_Y_006:182 mux2i_4_Y_006:183 8.92544503
184 mux2i_4_Y_006:183 mux2i_4_Y_006:184 8.92544503
185 mux2i_4_Y_006:184 mux2i_4_Y_006:185 8.92544503
186 mux2i_4_Y_006:185 mux2i_4_Y_006:186 8.92544503
187 mux2i_4_Y_006:186 mux2i_4_Y_006:187 8.92544503
188 mux2i_4_Y_006:187 mux2i_4_Y_006:188 8.92544503
189 mux2i_4_Y_006:188 mux2i_4_Y_006:189 8.92544503
190 mux2i_4_Y_006:189 mux2i_4_Y_006:190 8.92544503
191 mux2i_4_Y_006:190 mux2i_4_Y_006:191 8.92544503
192 mux2i_4_Y_006:191 mux2i_4_Y_006:192 8.92544503
193 mux2i_4_Y_006:192 mux2i_4_Y_006:193 8.92544503
194 mux2i_4_Y_006:193 mux2i_4_Y_006:194 8.92544503
195 mux2i_4_Y_006:194 mux2i_4_Y_006:195 8.92544503
196 mux2i_4_Y_006:195 mux2i_4_Y_006:196 8.92544503
197 mux2i_4_Y_006:196 mux2i_4_Y_006:197 8.92544503
198 mux2i_4_Y_006:197 mux2i_4_Y_006:198 8.92544503
199 mux2i_4_Y_006:198 mux2i_4_Y_006:199 8.92544503
200 mux2i_4_Y_006:199 mux2i_4_Y_006:200 8.92544503
201 mux2i_4_Y_006:200 mux2i_4_Y_006:201 8.92544503
202 mux2i_4_Y_006:201 u1:B 0
*END
