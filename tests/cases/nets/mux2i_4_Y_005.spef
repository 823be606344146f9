// Written by abceff nets -seed 1
// Case net mux2i_4_Y_005: mux2i_4 Y driving a htree of fanout 1 in met2
*SPEF "IEEE 1481-1998"
*DESIGN "mux2i_4_Y_005"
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

*D_NET mux2i_4_Y_005 156.965661
*CONN
*I u0:Y O *D sky130_fd_sc_hd__mux2i_4
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 mux2i_4_Y_005:1 0.388528865
2 mux2i_4_Y_005:2 0.77705773
3 mux2i_4_Y_005:3 0.77705773
4 mux2i_4_Y_005:4 0.77705773
5 mux2i_4_Y_005:5 0.77705773
6 mux2i_4_Y_005:6 0.77705773
7 mux2i_4_Y_005:7 0.77705773
8 mux2i_4_Y_005:8 0.77705773
9 mux2i_4_Y_005:9 0.77705773
10 mux2i_4_Y_005:10 0.77705773
11 mux2i_4_Y_005:11 0.77705773
12 mux2i_4_Y_005:12 0.77705773
13 mux2i_4_Y_005:13 0.77705773
14 mux2i_4_Y_005:14 0.77705773
15 mux2i_4_Y_005:15 0.77705773
16 mux2i_4_Y_005:16 0.77705773
17 mux2i_4_Y_005:17 0.77705773
18 mux2i_4_Y_005:18 0.77705773
19 mux2i_4_Y_005:19 0.77705773
20 mux2i_4_Y_005:20 0.77705773
21 mux2i_4_Y_005:21 0.77705773
22 mux2i_4_Y_005:22 0.77705773
23 mux2i_4_Y_005:23 0.77705773
24 mux2i_4_Y_005:24 0.77705773
25 mux2i_4_Y_005:25 0.77705773
26 mux2i_4_Y_005:26 0.77705773
27 mux2i_4_Y_005:27 0.77705773
28 mux2i_4_Y_005:28 0.77705773
29 mux2i_4_Y_005:29 0.77705773
30 mux2i_4_Y_005:30 0.77705773
31 mux2i_4_Y_005:31 0.77705773
32 mux2i_4_Y_005:32 0.77705773
33 mux2i_4_Y_005:33 0.77705773
34 mux2i_4_Y_005:34 0.77705773
35 mux2i_4_Y_005:35 0.77705773
36 mux2i_4_Y_005:36 0.77705773
37 mux2i_4_Y_005:37 0.77705773
38 mux2i_4_Y_005:38 0.77705773
39 mux2i_4_Y_005:39 0.77705773
40 mux2i_4_Y_005:40 0.77705773
41 mux2i_4_Y_005:41 0.77705773
42 mux2i_4_Y_005:42 0.77705773
43 mux2i_4_Y_005:43 0.77705773
44 mux2i_4_Y_005:44 0.77705773
45 mux2i_4_Y_005:45 0.77705773
46 mux2i_4_Y_005:46 0.77705773
47 mux2i_4_Y_005:47 0.77705773
48 mux2i_4_Y_005:48 0.77705773
49 mux2i_4_Y_005:49 0.77705773
50 mux2i_4_Y_005:50 0.77705773
51 mux2i_4_Y_005:51 0.77705773
52 mux2i_4_Y_005:52 0.77705773
53 mux2i_4_Y_005:53 0.77705773
54 mux2i_4_Y_005:54 0.77705773
55 mux2i_4_Y_005:55 0.77705773
56 mux2i_4_Y_005:56 0.77705773
57 mux2i_4_Y_005:57 0.77705773
58 mux2i_4_Y_005:58 0.77705773
59 mux2i_4_Y_005:59 0.77705773
60 mux2i_4_Y_005:60 0.77705773
61 mux2i_4_Y_005:61 0.77705773
62 mux2i_4_Y_005:62 0.77705773
63 mux2i_4_Y_005:63 0.77705773
64 mux2i_4_Y_005:64 0.77705773
65 mux2i_4_Y_005:65 0.77705773
66 mux2i_4_Y_005:66 0.77705773
67 mux2i_4_Y_005:67 0.77705773
68 mux2i_4_Y_005:68 0.77705773
69 mux2i_4_Y_005:69 0.77705773
70 mux2i_4_Y_005:70 0.77705773
71 mux2i_4_Y_005:71 0.77705773
72 mux2i_4_Y_005:72 0.77705773
73 mux2i_4_Y_005:73 0.77705773
74 mux2i_4_Y_005:74 0.77705773
75 mux2i_4_Y_005:75 0.77705773
76 mux2i_4_Y_005:76 0.77705773
77 mux2i_4_Y_005:77 0.77705773
78 mux2i_4_Y_005:78 0.77705773
79 mux2i_4_Y_005:79 0.77705773
80 mux2i_4_Y_005:80 0.77705773
81 mux2i_4_Y_005:81 0.77705773
82 mux2i_4_Y_005:82 0.77705773
83 mux2i_4_Y_005:83 0.77705773
84 mux2i_4_Y_005:84 0.77705773
85 mux2i_4_Y_005:85 0.77705773
86 mux2i_4_Y_005:86 0.77705773
87 mux2i_4_Y_005:87 0.77705773
88 mux2i_4_Y_005:88 0.77705773
89 mux2i_4_Y_005:89 0.77705773
90 mux2i_4_Y_005:90 0.77705773
91 mux2i_4_Y_005:91 0.77705773
92 mux2i_4_Y_005:92 0.77705773
93 mux2i_4_Y_005:93 0.77705773
94 mux2i_4_Y_005:94 0.77705773
95 mux2i_4_Y_005:95 0.77705773
96 mux2i_4_Y_005:96 0.77705773
97 mux2i_4_Y_005:97 0.77705773
98 mux2i_4_Y_005:98 0.77705773
99 mux2i_4_Y_005:99 0.77705773
100 mux2i_4_Y_005:100 0.77705773
101 mux2i_4_Y_005:101 0.77705773
102 mux2i_4_Y_005:102 0.77705773
103 mux2i_4_Y_005:103 0.77705773
104 mux2i_4_Y_005:104 0.77705773
105 mux2i_4_Y_005:105 0.77705773
106 mux2i_4_Y_005:106 0.77705773
107 mux2i_4_Y_005:107 0.77705773
108 mux2i_4_Y_005:108 0.77705773
109 mux2i_4_Y_005:109 0.77705773
110 mux2i_4_Y_005:110 0.77705773
111 mux2i_4_Y_005:111 0.77705773
112 mux2i_4_Y_005:112 0.77705773
113 mux2i_4_Y_005:113 0.77705773
114 mux2i_4_Y_005:114 0.77705773
115 mux2i_4_Y_005:115 0.77705773
116 mux2i_4_Y_005:116 0.77705773
117 mux2i_4_Y_005:117 0.77705773
118 mux2i_4_Y_005:118 0.77705773
119 mux2i_4_Y_005:119 0.77705773
120 mux2i_4_Y_005:120 0.77705773
121 mux2i_4_Y_005:121 0.77705773
122 mux2i_4_Y_005:122 0.77705773
123 mux2i_4_Y_005:123 0.77705773
124 mux2i_4_Y_005:124 0.77705773
125 mux2i_4_Y_005:125 0.77705773
126 mux2i_4_Y_005:126 0.77705773
127 mux2i_4_Y_005:127 0.77705773
128 mux2i_4_Y_005:128 0.77705773
129 mux2i_4_Y_005:129 0.77705773
130 mux2i_4_Y_005:130 0.77705773
131 mux2i_4_Y_005:131 0.77705773
132 mux2i_4_Y_005:132 0.77705773
133 mux2i_4_Y_005:133 0.77705773
134 mux2i_4_Y_005:134 0.77705773
135 mux2i_4_Y_005:135 0.77705773
136 mux2i_4_Y_005:136 0.77705773
137 mux2i_4_Y_005:137 0.77705773
138 mux2i_4_Y_005:138 0.77705773
139 mux2i_4_Y_005:139 0.77705773
140 mux2i_4_Y_005:140 0.77705773
141 mux2i_4_Y_005:141 0.77705773
142 mux2i_4_Y_005:142 0.77705773
143 mux2i_4_Y_005:143 0.77705773
144 mux2i_4_Y_005:144 0.77705773
145 mux2i_4_Y_005:145 0.77705773
146 mux2i_4_Y_005:146 0.77705773
147 mux2i_4_Y_005:147 0.77705773
148 mux2i_4_Y_005:148 0.77705773
149 mux2i_4_Y_005:149 0.77705773
150 mux2i_4_Y_005:150 0.77705773
151 mux2i_4_Y_005:151 0.77705773
152 mux2i_4_Y_005:152 0.77705773
153 mux2i_4_Y_005:153 0.77705773
154 mux2i_4_Y_005:154 0.77705773
155 mux2i_4_Y_005:155 0.77705773
156 mux2i_4_Y_005:156 0.77705773
157 mux2i_4_Y_005:157 0.77705773
158 mux2i_4_Y_005:158 0.77705773
159 mux2i_4_Y_005:159 0.77705773
160 mux2i_4_Y_005:160 0.77705773
161 mux2i_4_Y_005:161 0.77705773
162 mux2i_4_Y_005:162 0.77705773
163 mux2i_4_Y_005:163 0.77705773
164 mux2i_4_Y_005:164 0.77705773
165 mux2i_4_Y_005:165 0.77705773
166 mux2i_4_Y_005:166 0.77705773
167 mux2i_4_Y_005:167 0.77705773
168 mux2i_4_Y_005:168 0.77705773
169 mux2i_4_Y_005:169 0.77705773
170 mux2i_4_Y_005:170 0.77705773
171 mux2i_4_Y_005:171 0.77705773
172 mux2i_4_Y_005:172 0.77705773
173 mux2i_4_Y_005:173 0.77705773
174 mux2i_4_Y_005:174 0.77705773
175 mux2i_4_Y_005:175 0.77705773
176 mux2i_4_Y_005:176 0.77705773
177 mux2i_4_Y_005:177 0.77705773
178 mux2i_4_Y_005:178 0.77705773
179 mux2i_4_Y_005:179 0.77705773
180 mux2i_4_Y_005:180 0.77705773
181 mux2i_4_Y_005:181 0.77705773
182 mux2i_4_Y_005:182 0.77705773
183 mux2i_4_Y_005:183 0.77705773
184 mux2i_4_Y_005:184 0.77705773
185 mux2i_4_Y_005:185 0.77705773
186 mux2i_4_Y_005:186 0.77705773
187 mux2i_4_Y_005:187 0.77705773
188 mux2i_4_Y_005:188 0.77705773
189 mux2i_4_Y_005:189 0.77705773
190 mux2i_4_Y_005:190 0.77705773
191 mux2i_4_Y_005:191 0.77705773
192 mux2i_4_Y_005:192 0.77705773
193 mux2i_4_Y_005:193 0.77705773
194 mux2i_4_Y_005:194 0.77705773
195 mux2i_4_Y_005:195 0.77705773
196 mux2i_4_Y_005:196 0.77705773
197 mux2i_4_Y_005:197 0.77705773
198 mux2i_4_Y_005:198 0.77705773
199 mux2i_4_Y_005:199 0.77705773
200 mux2i_4_Y_005:200 0.77705773
201 mux2i_4_Y_005:201 0.77705773
202 mux2i_4_Y_005:202 0.77705773
203 mux2i_4_Y_005:203 0.388528865
*RES
1 u0:Y mux2i_4_Y_005:1 0
2 mux2i_4_Y_005:1 mux2i_4_Y_005:2 8.90746231
3 mux2i_4_Y_005:2 mux2i_4_Y_005:3 8.90746231
4 mux2i_4_Y_005:3 mux2i_4_Y_005:4 8.90746231
5 mux2i_4_Y_005:4 mux2i_4_Y_005:5 8.90746231
6 mux2i_4_Y_005:5 mux2i_4_Y_005:6 8.90746231
7 mux2i_4_Y_005:6 mux2i_4_Y_005:7 8.90746231
8 mux2i_4_Y_005:7 mux2i_4_Y_005:8 8.90746231
9 mux2i_4_Y_005:8 mux2i_4_Y_005:9 8.90746231
10 mux2i_4_Y_005:9 mux2i_4_Y_005:10 8.90746231
11 mux2i_4_Y_005:10 mux2i_4_Y_005:11 8.90746231
12 mux2i_4_Y_005:11 mux2i_4_Y_005:12 8.90746231
13 mux2i_4_Y_005:12 mux2i_4_Y_005:13 8.90746231
14 mux2i_4_Y_005:13 mux2i_4_Y_005:14 8.90746231
15 mux2i_4_Y_005:14 mux2i_4_Y_005:15 8.90746231
16 mux2i_4_Y_005:15 mux2i_4_Y_005:16 8.90746231
17 mux2i_4_Y_005:16 mux2i_4_Y_005:17 8.90746231
18 mux2i_4_Y_005:17 mux2i_4_Y_005:18 8.90746231
19 mux2i_4_Y_005:18 mux2i_4_Y_005:19 8.90746231
20 mux2i_4_Y_005:19 mux2i_4_Y_005:20 8.90746231
21 mux2i_4_Y_005:20 mux2i_4_Y_005:21 8.90746231
22 mux2i_4_Y_005:21 mux2i_4_Y_005:22 8.90746231
23 mux2i_4_Y_005:22 mux2i_4_Y_005:23 8.90746231
24 mux2i_4_Y_005:23 mux2i_4_Y_005:24 8.90746231
25 mux2i_4_Y_005:24 mux2i_4_Y_005:25 8.90746231
26 mux2i_4_Y_005:25 mux2i_4_Y_005:26 8.90746231
27 mux2i_4_Y_005:26 mux2i_4_Y_005:27 8.90746231
28 mux2i_4_Y_005:27 mux2i_4_Y_005:28 8.90746231
29 mux2i_4_Y_005:28 mux2i_4_Y_005:29 8.90746231
30 mux2i_4_Y_005:29 mux2i_4_Y_005:30 8.90746231
31 mux2i_4_Y_005:30 mux2i_4_Y_005:31 8.90746231
32 mux2i_4_Y_005:31 mux2i_4_Y_005:32 8.90746231
33 mux2i_4_Y_005:32 mux2i_4_Y_005:33 8.90746231
34 mux2i_4_Y_005:33 mux2i_4_Y_005:34 8.90746231
35 mux2i_4_Y_005:34 mux2i_4_Y_005:35 8.90746231
36 mux2i_4_Y_005:35 mux2i_4_Y_005:36 8.90746231
37 mux2i_4_Y_005:36 mux2i_4_Y_005:37 8.90746231
38 mux2i_4_Y_005:37 mux2i_4_Y_005:38 8.90746231
39 mux2i_4_Y_005:38 mux2i_4_Y_005:39 8.90746231
40 mux2i_4_Y_005:39 mux2i_4_Y_005:40 8.90746231
41 mux2i_4_Y_005:40 mux2i_4_Y_005:41 8.90746231
42 mux2i_4_Y_005:41 mux2i_4_Y_005:42 8.90746231
43 mux2i_4_Y_005:42 mux2i_4_Y_005:43 8.90746231
44 mux2i_4_Y_005:43 mux2i_4_Y_005:44 8.90746231
45 mux2i_4_Y_005:44 mux2i_4_Y_005:45 8.90746231
46 mux2i_4_Y_005:45 mux2i_4_Y_005:46 8.90746231
47 mux2i_4_Y_005:46 mux2i_4_Y_005:47 8.90746231
48 mux2i_4_Y_005:47 mux2i_4_Y_005:48 8.90746231
49 mux2i_4_Y_005:48 mux2i_4_Y_005:49 8.90746231
50 mux2i_4_Y_005:49 mux2i_4_Y_005:50 8.90746231
51 mux2i_4_Y_005:50 mux2i_4_Y_005:51 8.90746231
52 mux2i_4_Y_005:51 mux2i_4_Y_005:52 8.90746231
53 mux2i_4_Y_005:52 mux2i_4_Y_005:53 8.90746231
54 mux2i_4_Y_005:53 mux2i_4_Y_005:54 8.90746231
55 mux2i_4_Y_005:54 mux2i_4_Y_005:55 8.90746231
56 mux2i_4_Y_005:55 mux2i_4_Y_005:56 8.90746231
57 mux2i_4_Y_005:56 mux2i_4_Y_005:57 8.90746231
58 mux2i_4_Y_005:57 mux2i_4_Y_005:58 8.90746231
59 mux2i_4_Y_005:58 mux2i_4_Y_005:59 8.90746231
60 mux2i_4_Y_005:59 mux2i_4_Y_005:60 8.90746231
61 mux2i_4_Y_005:60 mux2i_4_Y_005:61 8.90746231
62 mux2i_4_Y_005:61 mux2i_4_Y_005:62 8.90746231
63 mux2i_4_Y_005:62 mux2i_4_Y_005:63 8.90746231
64 mux2i_4_Y_005:63 mux2i_4_Y_005:64 8.90746231
65 mux2i_4_Y_005:64 mux2i_4_Y_005:65 8.90746231
66 mux2i_4_Y_005:65 mux2i_4_Y_005:66 8.90746231
67 mux2i_4_Y_005:66 mux2i_4_Y_005:67 8.90746231
68 mux2i_4_Y_005:67 mux2i_4_Y_005:68 8.90746231
69 mux2i_4_Y_005:68 mux2i_4_Y_005:69 8.90746231
70 mux2i_4_Y_005:69 mux2i_4_Y_005:70 8.90746231
71 mux2i_4_Y_005:70 mux2i_4_Y_005:71 8.90746231
72 mux2i_4_Y_005:71 mux2i_4_Y_005:72 8.90746231
73 mux2i_4_Y_005:72 mux2i_4_Y_005:73 8.90746231
74 mux2i_4_Y_005:73 mux2i_4_Y_005:74 8.90746231
75 mux2i_4_Y_005:74 mux2i_4_Y_005:75 8.90746231
76 mux2i_4_Y_005:75 mux2i_4_Y_005:76 8.90746231
77 mux2i_4_Y_005:76 mux2i_4_Y_005:77 8.90746231
78 mux2i_4_Y_005:77 mux2i_4_Y_005:78 8.90746231
79 mux2i_4_Y_005:78 mux2i_4_Y_005:79 8.90746231
80 mux2i_4_Y_005:79 mux2i_4_Y_005:80 8.90746231
81 mux2i_4_Y_005:80 mux2i_4_Y_005:81 8.90746231
82 mux2i_4_Y_005:81 mux2i_4_Y_005:82 8.90746231
83 mux2i_4_Y_005:82 mux2i_4_Y_005:83 8.90746231
84 mux2i_4_Y_005:83 mux2i_4_Y_005:84 8.90746231
85 mux2i_4_Y_005:84 mux2i_4_Y_005:85 8.90746231
86 mux2i_4_Y_005:85 mux2i_4_Y_005:86 8.90746231
87 mux2i_4_Y_005:86 mux2i_4_Y_005:87 8.90746231
88 mux2i_4_Y_005:87 mux2i_4_Y_005:88 8.90746231
89 mux2i_4_Y_005:88 mux2i_4_Y_005:89 8.90746231
90 mux2i_4_Y_005:89 mux2i_4_Y_005:90 8.90746231
91 mux2i_4_Y_005:90 mux2i_4_Y_005:91 8.90746231
92 mux2i_4_Y_005:91 mux2i_4_Y_005:92 8.90746231
93 mux2i_4_Y_005:92 mux2i_4_Y_005:93 8.90746231
94 mux2i_4_Y_005:93 mux2i_4_Y_005:94 8.90746231
95 mux2i_4_Y_005:94 mux2i_4_Y_005:95 8.90746231
96 mux2i_4_Y_005:95 mux2i_4_Y_005:96 8.90746231
97 mux2i_4_Y_005:96 mux2i_4_Y_005:97 8.90746231
98 mux2i_4_Y_005:97 mux2i_4_Y_005:98 8.90746231
99 mux2i_4_Y_005:98 mux2i_4_Y_005:99 8.90746231
100 mux2i_4_Y_005:99 mux2i_4_Y_005:100 8.90746231
101 mux2i_4_Y_005:100 mux2i_4_Y_005:101 8.90746231
102 mux2i_4_Y_005:101 mux2i_4_Y_005:102 8.90746231
103 mux2i_4_Y_005:102 mux2i_4_Y_005:103 8.90746231
104 mux2i_4_Y_005:103 mux2i_4_Y_005:104 8.90746231
105 mux2i_4_Y_005:104 mux2i_4_Y_005:105 8.90746231
106 mux2i_4_Y_005:105 mux2i_4_Y_005:106 8.90746231
107 mux2i_4_Y_005:106 mux2i_4_Y_005:107 8.90746231
108 mux2i_4_Y_005:107 mux2i_4_Y_005:108 8.90746231
109 mux2i_4_Y_005:108 mux2i_4_Y_005:109 8.90746231
110 mux2i_4_Y_005:109 mux2i_4_Y_005:110 8.90746231
111 mux2i_4_Y_005:110 mux2i_4_Y_005:111 8.90746231
112 mux2i_4_Y_005:111 mux2i_4_Y_005:112 8.90746231
113 mux2i_4_Y_005:112 mux2i_4_Y_005:113 8.90746231
114 mux2i_4_Y_005:113 mux2i_4_Y_005:114 8.90746231
115 mux2i_4_Y_005:114 mux2i_4_Y_005:115 8.90746231
116 mux2i_4_Y_005:115 mux2i_4_Y_005:116 8.90746231
117 mux2i_4_Y_005:116 mux2i_4_Y_005:117 8.90746231
118 mux2i_4_Y_005:117 mux2i_4_Y_005:118 8.90746231
119 mux2i_4_Y_005:118 mux2i_4_Y_005:119 8.90746231
120 mux2i_4_Y_005:119 mux2i_4_Y_005:120 8.90746231
121 mux2i_4_Y_005:120 mux2i_4_Y_005:121 8.90746231
122 mux2i_4_Y_005:121 mux2i_4_Y_005:122 8.90746231
123 mux2i_4_Y_005:122 mux2i_4_Y_005:123 8.90746231
124 mux2i_4_Y_005:123 mux2i_4_Y_005:124 8.90746231
125 mux2i_4_Y_005:124 mux2i_4_Y_005:125 8.90746231
126 mux2i_4_Y_005:125 mux2i_4_Y_005:126 8.90746231
127 mux2i_4_Y_005:126 mux2i_4_Y_005:127 8.90746231
128 mux2i_4_Y_005:127 mux2i_4_Y_005:128 8.90746231
129 mux2i_4_Y_005:128 mux2i_4_Y_005:129 8.90746231
130 mux2i_4_Y_005:129 mux2i_4_Y_005:130 8.90746231
131 mux2i_4_Y_005:130 mux2i_4_Y_005:131 8.90746231
132 mux2i_4_Y_005:131 mux2i_4_Y_005:132 8.90746231
133 mux2i_4_Y_005:132 mux2i_4_Y_005:133 8.90746231
134 mux2i_4_Y_005:133 mux2i_4_Y_005:134 8.90746231
135 mux2i_4_Y_005:134 mux2i_4_Y_005:135 8.90746231
136 mux2i_4_Y_005:135 mux2i_4_Y_005:136 8.90746231
137 mux2i_4_Y_005:136 mux2i_4_Y_005:137 8.90746231
138 mux2i_4_Y_005:137 mux2i_4_Y_005:138 8.90746231
139 mux2i_4_Y_005:138 mux2i_4_Y_005:139 8.90746231
140 mux2i_4_Y_005:139 mux2i_4_Y_005:140 8.90746231
141 mux2i_4_Y_005:140 mux2i_4_Y_005:141 8.90746231
142 mux2i_4_Y_005:141 mux2i_4_Y_005:142 8.90746231
143 mux2i_4_Y_005:142 mux2i_4_Y_005:143 8.90746231
144 mux2i_4_Y_005:143 mux2i_4_Y_005:144 8.90746231
145 mux2i_4_Y_005:144 mux2i_4_Y_005:145 8.90746231
146 mux2i_4_Y_005:145 mux2i_4_Y_005:146 8.90746231
147 mux2i_4_Y_005:146 mux2i_4_Y_005:147 8.90746231
148 mux2i_4_Y_005:147 mux2i_4_Y_005:148 8.90746231
149 mux2i_4_Y_005:148 mux2i_4_Y_005:149 8.90746231
150 mux2i_4_Y_005:149 mux2i_4_Y_005:150 8.90746231
151 mux2i_4_Y_005:150 mux2i_4_Y_005:151 8.90746231
152 mux2i_4_Y_005:151 mux2i_4_Y_005:152 8.90746231
153 mux2i_4_Y_005:152 mux2i_4_Y_005:153 8.90746231
154 mux2i_4_Y_005:153 mux2i_4_Y_005:154 8.90746231
155 mux2i_4_Y_005:154 mux2i_4_Y_005:155 8.90746231
156 mux2i_4_Y_005:155 mux2i_4_Y_005:156 8.90746231
157 mux2i_4_Y_005:156 mux2i_4_Y_005:157 8.90746231
158 mux2i_4_Y_005:157 mux2i_4_Y_005:158 8.90746231
159 mux2i_4_Y_005:158 mux2i_4_Y_005:159 8.90746231
160 mux2i_4_Y_005:159 mux2i_4_Y_005:160 8.90746231
161 mux2i_4_Y_005:160 mux2i_4_Y_005:161 8.90746231
162 mux2i_4_Y_005:161 mux2i_4_Y_005:162 8.90746231
163 mux2i_4_Y_005:162 mux2i_4_Y_005:163 8.90746231
164 mux2i_4_Y_005:163 mux2i_4_Y_005:164 8.90746231
165 mux2i_4_Y_005:164 mux2i_4_Y_005:165 8.90746231
166 mux2i_4_Y_005:165 mux2i_4_Y_005:166 8.90746231
167 mux2i_4_Y_005:166 mux2i_4_Y_005:167 8.90746231
168 mux2i_4_Y_005:167 mux2i_4_Y_005:168 8.90746231
169 mux2i_4_Y_005:168 mux2i_4_Y_005:169 8.90746231
170 mux2i_4_Y_005:169 mux2i_4_Y_005:170 8.90746231
171 mux2i_4_Y_005:170 mux2i_4_Y_005:171 8.90746231
172 mux2i_4_Y_005:171 mux2i_4_Y_005:172 8.90746231
173 mux2i_4_Y_005:172 mux2i_4_Y_005:173 8.90746231
174 mux2i_4_Y_005:173 mux2i_4_Y_005:174 8.90746231
175 mux2i_4_Y_005:174 mux2i_4_Y_005:175 8.90746231
176 mux2i_4_Y_005:175 mux2i_4_Y_005:176 8.90746231
177 mux2i_4_Y_005:176 mux2i_4_Y_005:177 8.90746231
178 mux2i_4_Y_005:177 mux2i_4_Y_005:178 8.90746231
179 mux2i_4_Y_005:178 mux2i_4_Y_005:179 8.90746231
180 mux2i_4_Y_005:179 mux2i_4_Y_005:180 8.90746231
181 mux2i_4_Y_005:180 mux2i_4_Y_005:181 8.90746231
182 mux2i_4_Y_005:181 mux2i_4_Y_005:182 8.90746231
183 mux2i_4_Y_005:182 mux2i_4_Y_005:183 8.90746231
184 mux2i_4_Y_005:183 mux2i_4_Y_005:184 8.90746231
185 mux2i_4_Y_005:184 mux2i_4_Y_005:185 8.90746231
186 mux2i_4_Y_005:185 mux2i_4_Y_005:186 8.90746231
187 mux2i_4_Y_005:186 mux2i_4_Y_005:187 8.90746231
188 mux2i_4_Y_005:187 mux2i_4_Y_005:188 8.90746231
189 mux2i_4_Y_005:188 mux2i_4_Y_005:189 8.90746231
190 mux2i_4_Y_005:189 mux2i_4_Y_005:190 8.90746231
191 mux2i_4_Y_005:190 mux2i_4_Y_005:191 8.90746231
192 mux2i_4_Y_005:191 mux2i_4_Y_005:192 8.90746231
193 mux2i_4_Y_005:192 mux2i_4_Y_005:193 8.90746231
194 mux2i_4_Y_005:193 mux2i_4_Y_005:194 8.90746231
195 mux2i_4_Y_005:194 mux2i_4_Y_005:195 8.90746231
196 mux2i_4_Y_005:195 mux2i_4_Y_005:196 8.90746231
197 mux2i_4_Y_005:196 mux2i_4_Y_005:197 8.90746231
198 mux2i_4_Y_005:197 mux2i_4_Y_005:198 8.90746231
199 mux2i_4_Y_005:198 mux2i_4_Y_005:199 8.90746231
200 mux2i_4_Y_005:199 mux2i_4_Y_005:200 8.90746231
201 mux2i_4_Y_005:200 mux2i_4_Y_005:201 8.90746231
202 mux2i_4_Y_005:201 mux2i_4_Y_005:202 8.90746231
203 mux2i_4_Y_005:202 mux2i_4_Y_005:203 8.90746231
204 mux2i_4_Y_005:203 u1:B 0
*END
