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

*D_NET mux2i_4_Y_006 170.562615
*CONN
*I u0:Y O *D sky130_fd_sc_hd__mux2i_4
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 mux2i_4_Y_006:1 0.422184691
2 mux2i_4_Y_006:2 0.844369383
3 mux2i_4_Y_006:3 0.844369383
4 mux2i_4_Y_006:4 0.844369383
5 mux2i_4_Y_006:5 0.844369383
6 mux2i_4_Y_006:6 0.844369383
7 mux2i_4_Y_006:7 0.844369383
8 mux2i_4_Y_006:8 0.844369383
9 mux2i_4_Y_006:9 0.844369383
10 mux2i_4_Y_006:10 0.844369383
11 mux2i_4_Y_006:11 0.844369383
12 mux2i_4_Y_006:12 0.844369383
13 mux2i_4_Y_006:13 0.844369383
14 mux2i_4_Y_006:14 0.844369383
15 mux2i_4_Y_006:15 0.844369383
16 mux2i_4_Y_006:16 0.844369383
17 mux2i_4_Y_006:17 0.844369383
18 mux2i_4_Y_006:18 0.844369383
19 mux2i_4_Y_006:19 0.844369383
20 mux2i_4_Y_006:20 0.844369383
21 mux2i_4_Y_006:21 0.844369383
22 mux2i_4_Y_006:22 0.844369383
23 mux2i_4_Y_006:23 0.844369383
24 mux2i_4_Y_006:24 0.844369383
25 mux2i_4_Y_006:25 0.844369383
26 mux2i_4_Y_006:26 0.844369383
27 mux2i_4_Y_006:27 0.844369383
28 mux2i_4_Y_006:28 0.844369383
29 mux2i_4_Y_006:29 0.844369383
30 mux2i_4_Y_006:30 0.844369383
31 mux2i_4_Y_006:31 0.844369383
32 mux2i_4_Y_006:32 0.844369383
33 mux2i_4_Y_006:33 0.844369383
34 mux2i_4_Y_006:34 0.844369383
35 mux2i_4_Y_006:35 0.844369383
36 mux2i_4_Y_006:36 0.844369383
37 mux2i_4_Y_006:37 0.844369383
38 mux2i_4_Y_006:38 0.844369383
39 mux2i_4_Y_006:39 0.844369383
40 mux2i_4_Y_006:40 0.844369383
41 mux2i_4_Y_006:41 0.844369383
42 mux2i_4_Y_006:42 0.844369383
43 mux2i_4_Y_006:43 0.844369383
44 mux2i_4_Y_006:44 0.844369383
45 mux2i_4_Y_006:45 0.844369383
46 mux2i_4_Y_006:46 0.844369383
47 mux2i_4_Y_006:47 0.844369383
48 mux2i_4_Y_006:48 0.844369383
49 mux2i_4_Y_006:49 0.844369383
50 mux2i_4_Y_006:50 0.844369383
51 mux2i_4_Y_006:51 0.844369383
52 mux2i_4_Y_006:52 0.844369383
53 mux2i_4_Y_006:53 0.844369383
54 mux2i_4_Y_006:54 0.844369383
55 mux2i_4_Y_006:55 0.844369383
56 mux2i_4_Y_006:56 0.844369383
57 mux2i_4_Y_006:57 0.844369383
58 mux2i_4_Y_006:58 0.844369383
59 mux2i_4_Y_006:59 0.844369383
60 mux2i_4_Y_006:60 0.844369383
61 mux2i_4_Y_006:61 0.844369383
62 mux2i_4_Y_006:62 0.844369383
63 mux2i_4_Y_006:63 0.844369383
64 mux2i_4_Y_006:64 0.844369383
65 mux2i_4_Y_006:65 0.844369383
66 mux2i_4_Y_006:66 0.844369383
67 mux2i_4_Y_006:67 0.844369383
68 mux2i_4_Y_006:68 0.844369383
69 mux2i_4_Y_006:69 0.844369383
70 mux2i_4_Y_006:70 0.844369383
71 mux2i_4_Y_006:71 0.844369383
72 mux2i_4_Y_006:72 0.844369383
73 mux2i_4_Y_006:73 0.844369383
74 mux2i_4_Y_006:74 0.844369383
75 mux2i_4_Y_006:75 0.844369383
76 mux2i_4_Y_006:76 0.844369383
77 mux2i_4_Y_006:77 0.844369383
78 mux2i_4_Y_006:78 0.844369383
79 mux2i_4_Y_006:79 0.844369383
80 mux2i_4_Y_006:80 0.844369383
81 mux2i_4_Y_006:81 0.844369383
82 mux2i_4_Y_006:82 0.844369383
83 mux2i_4_Y_006:83 0.844369383
84 mux2i_4_Y_006:84 0.844369383
85 mux2i_4_Y_006:85 0.844369383
86 mux2i_4_Y_006:86 0.844369383
87 mux2i_4_Y_006:87 0.844369383
88 mux2i_4_Y_006:88 0.844369383
89 mux2i_4_Y_006:89 0.844369383
90 mux2i_4_Y_006:90 0.844369383
91 mux2i_4_Y_006:91 0.844369383
92 mux2i_4_Y_006:92 0.844369383
93 mux2i_4_Y_006:93 0.844369383
94 mux2i_4_Y_006:94 0.844369383
95 mux2i_4_Y_006:95 0.844369383
96 mux2i_4_Y_006:96 0.844369383
97 mux2i_4_Y_006:97 0.844369383
98 mux2i_4_Y_006:98 0.844369383
99 mux2i_4_Y_006:99 0.844369383
100 mux2i_4_Y_006:100 0.844369383
101 mux2i_4_Y_006:101 0.844369383
102 mux2i_4_Y_006:102 0.844369383
103 mux2i_4_Y_006:103 0.844369383
104 mux2i_4_Y_006:104 0.844369383
105 mux2i_4_Y_006:105 0.844369383
106 mux2i_4_Y_006:106 0.844369383
107 mux2i_4_Y_006:107 0.844369383
108 mux2i_4_Y_006:108 0.844369383
109 mux2i_4_Y_006:109 0.844369383
110 mux2i_4_Y_006:110 0.844369383
111 mux2i_4_Y_006:111 0.844369383
112 mux2i_4_Y_006:112 0.844369383
113 mux2i_4_Y_006:113 0.844369383
114 mux2i_4_Y_006:114 0.844369383
115 mux2i_4_Y_006:115 0.844369383
116 mux2i_4_Y_006:116 0.844369383
117 mux2i_4_Y_006:117 0.844369383
118 mux2i_4_Y_006:118 0.844369383
119 mux2i_4_Y_006:119 0.844369383
120 mux2i_4_Y_006:120 0.844369383
121 mux2i_4_Y_006:121 0.844369383
122 mux2i_4_Y_006:122 0.844369383
123 mux2i_4_Y_006:123 0.844369383
124 mux2i_4_Y_006:124 0.844369383
125 mux2i_4_Y_006:125 0.844369383
126 mux2i_4_Y_006:126 0.844369383
127 mux2i_4_Y_006:127 0.844369383
128 mux2i_4_Y_006:128 0.844369383
129 mux2i_4_Y_006:129 0.844369383
130 mux2i_4_Y_006:130 0.844369383
131 mux2i_4_Y_006:131 0.844369383
132 mux2i_4_Y_006:132 0.844369383
133 mux2i_4_Y_006:133 0.844369383
134 mux2i_4_Y_006:134 0.844369383
135 mux2i_4_Y_006:135 0.844369383
136 mux2i_4_Y_006:136 0.844369383
137 mux2i_4_Y_006:137 0.844369383
138 mux2i_4_Y_006:138 0.844369383
139 mux2i_4_Y_006:139 0.844369383
140 mux2i_4_Y_006:140 0.844369383
141 mux2i_4_Y_006:141 0.844369383
142 mux2i_4_Y_006:142 0.844369383
143 mux2i_4_Y_006:143 0.844369383
144 mux2i_4_Y_006:144 0.844369383
145 mux2i_4_Y_006:145 0.844369383
146 mux2i_4_Y_006:146 0.844369383
147 mux2i_4_Y_006:147 0.844369383
148 mux2i_4_Y_006:148 0.844369383
149 mux2i_4_Y_006:149 0.844369383
150 mux2i_4_Y_006:150 0.844369383
151 mux2i_4_Y_006:151 0.844369383
152 mux2i_4_Y_006:152 0.844369383
153 mux2i_4_Y_006:153 0.844369383
154 mux2i_4_Y_006:154 0.844369383
155 mux2i_4_Y_006:155 0.844369383
156 mux2i_4_Y_006:156 0.844369383
157 mux2i_4_Y_006:157 0.844369383
158 mux2i_4_Y_006:158 0.844369383
159 mux2i_4_Y_006:159 0.844369383
160 mux2i_4_Y_006:160 0.844369383
161 mux2i_4_Y_006:161 0.844369383
162 mux2i_4_Y_006:162 0.844369383
163 mux2i_4_Y_006:163 0.844369383
164 mux2i_4_Y_006:164 0.844369383
165 mux2i_4_Y_006:165 0.844369383
166 mux2i_4_Y_006:166 0.844369383
167 mux2i_4_Y_006:167 0.844369383
168 mux2i_4_Y_006:168 0.844369383
169 mux2i_4_Y_006:169 0.844369383
170 mux2i_4_Y_006:170 0.844369383
171 mux2i_4_Y_006:171 0.844369383
172 mux2i_4_Y_006:172 0.844369383
173 mux2i_4_Y_006:173 0.844369383
174 mux2i_4_Y_006:174 0.844369383
175 mux2i_4_Y_006:175 0.844369383
176 mux2i_4_Y_006:176 0.844369383
177 mux2i_4_Y_006:177 0.844369383
178 mux2i_4_Y_006:178 0.844369383
179 mux2i_4_Y_006:179 0.844369383
180 mux2i_4_Y_006:180 0.844369383
181 mux2i_4_Y_006:181 0.844369383
182 mux2i_4_Y_006:182 0.844369383
183 mux2i_4_Y_006:183 0.844369383
184 mux2i_4_Y_006:184 0.844369383
185 mux2i_4_Y_006:185 0.844369383
186 mux2i_4_Y_006:186 0.844369383
187 mux2i_4_Y_006:187 0.844369383
188 mux2i_4_Y_006:188 0.844369383
189 mux2i_4_Y_006:189 0.844369383
190 mux2i_4_Y_006:190 0.844369383
191 mux2i_4_Y_006:191 0.844369383
192 mux2i_4_Y_006:192 0.844369383
193 mux2i_4_Y_006:193 0.844369383
194 mux2i_4_Y_006:194 0.844369383
195 mux2i_4_Y_006:195 0.844369383
196 mux2i_4_Y_006:196 0.844369383
197 mux2i_4_Y_006:197 0.844369383
198 mux2i_4_Y_006:198 0.844369383
199 mux2i_4_Y_006:199 0.844369383
200 mux2i_4_Y_006:200 0.844369383
201 mux2i_4_Y_006:201 0.844369383
202 mux2i_4_Y_006:202 0.844369383
203 mux2i_4_Y_006:203 0.422184691
*RES
1 u0:Y mux2i_4_Y_006:1 0
2 mux2i_4_Y_006:1 mux2i_4_Y_006:2 8.89632711
3 mux2i_4_Y_006:2 mux2i_4_Y_006:3 8.89632711
4 mux2i_4_Y_006:3 mux2i_4_Y_006:4 8.89632711
5 mux2i_4_Y_006:4 mux2i_4_Y_006:5 8.89632711
6 mux2i_4_Y_006:5 mux2i_4_Y_006:6 8.89632711
7 mux2i_4_Y_006:6 mux2i_4_Y_006:7 8.89632711
8 mux2i_4_Y_006:7 mux2i_4_Y_006:8 8.89632711
9 mux2i_4_Y_006:8 mux2i_4_Y_006:9 8.89632711
10 mux2i_4_Y_006:9 mux2i_4_Y_006:10 8.89632711
11 mux2i_4_Y_006:10 mux2i_4_Y_006:11 8.89632711
12 mux2i_4_Y_006:11 mux2i_4_Y_006:12 8.89632711
13 mux2i_4_Y_006:12 mux2i_4_Y_006:13 8.89632711
14 mux2i_4_Y_006:13 mux2i_4_Y_006:14 8.89632711
15 mux2i_4_Y_006:14 mux2i_4_Y_006:15 8.89632711
16 mux2i_4_Y_006:15 mux2i_4_Y_006:16 8.89632711
17 mux2i_4_Y_006:16 mux2i_4_Y_006:17 8.89632711
18 mux2i_4_Y_006:17 mux2i_4_Y_006:18 8.89632711
19 mux2i_4_Y_006:18 mux2i_4_Y_006:19 8.89632711
20 mux2i_4_Y_006:19 mux2i_4_Y_006:20 8.89632711
21 mux2i_4_Y_006:20 mux2i_4_Y_006:21 8.89632711
22 mux2i_4_Y_006:21 mux2i_4_Y_006:22 8.89632711
23 mux2i_4_Y_006:22 mux2i_4_Y_006:23 8.89632711
24 mux2i_4_Y_006:23 mux2i_4_Y_006:24 8.89632711
25 mux2i_4_Y_006:24 mux2i_4_Y_006:25 8.89632711
26 mux2i_4_Y_006:25 mux2i_4_Y_006:26 8.89632711
27 mux2i_4_Y_006:26 mux2i_4_Y_006:27 8.89632711
28 mux2i_4_Y_006:27 mux2i_4_Y_006:28 8.89632711
29 mux2i_4_Y_006:28 mux2i_4_Y_006:29 8.89632711
30 mux2i_4_Y_006:29 mux2i_4_Y_006:30 8.89632711
31 mux2i_4_Y_006:30 mux2i_4_Y_006:31 8.89632711
32 mux2i_4_Y_006:31 mux2i_4_Y_006:32 8.89632711
33 mux2i_4_Y_006:32 mux2i_4_Y_006:33 8.89632711
34 mux2i_4_Y_006:33 mux2i_4_Y_006:34 8.89632711
35 mux2i_4_Y_006:34 mux2i_4_Y_006:35 8.89632711
36 mux2i_4_Y_006:35 mux2i_4_Y_006:36 8.89632711
37 mux2i_4_Y_006:36 mux2i_4_Y_006:37 8.89632711
38 mux2i_4_Y_006:37 mux2i_4_Y_006:38 8.89632711
39 mux2i_4_Y_006:38 mux2i_4_Y_006:39 8.89632711
40 mux2i_4_Y_006:39 mux2i_4_Y_006:40 8.89632711
41 mux2i_4_Y_006:40 mux2i_4_Y_006:41 8.89632711
42 mux2i_4_Y_006:41 mux2i_4_Y_006:42 8.89632711
43 mux2i_4_Y_006:42 mux2i_4_Y_006:43 8.89632711
44 mux2i_4_Y_006:43 mux2i_4_Y_006:44 8.89632711
45 mux2i_4_Y_006:44 mux2i_4_Y_006:45 8.89632711
46 mux2i_4_Y_006:45 mux2i_4_Y_006:46 8.89632711
47 mux2i_4_Y_006:46 mux2i_4_Y_006:47 8.89632711
48 mux2i_4_Y_006:47 mux2i_4_Y_006:48 8.89632711
49 mux2i_4_Y_006:48 mux2i_4_Y_006:49 8.89632711
50 mux2i_4_Y_006:49 mux2i_4_Y_006:50 8.89632711
51 mux2i_4_Y_006:50 mux2i_4_Y_006:51 8.89632711
52 mux2i_4_Y_006:51 mux2i_4_Y_006:52 8.89632711
53 mux2i_4_Y_006:52 mux2i_4_Y_006:53 8.89632711
54 mux2i_4_Y_006:53 mux2i_4_Y_006:54 8.89632711
55 mux2i_4_Y_006:54 mux2i_4_Y_006:55 8.89632711
56 mux2i_4_Y_006:55 mux2i_4_Y_006:56 8.89632711
57 mux2i_4_Y_006:56 mux2i_4_Y_006:57 8.89632711
58 mux2i_4_Y_006:57 mux2i_4_Y_006:58 8.89632711
59 mux2i_4_Y_006:58 mux2i_4_Y_006:59 8.89632711
60 mux2i_4_Y_006:59 mux2i_4_Y_006:60 8.89632711
61 mux2i_4_Y_006:60 mux2i_4_Y_006:61 8.89632711
62 mux2i_4_Y_006:61 mux2i_4_Y_006:62 8.89632711
63 mux2i_4_Y_006:62 mux2i_4_Y_006:63 8.89632711
64 mux2i_4_Y_006:63 mux2i_4_Y_006:64 8.89632711
65 mux2i_4_Y_006:64 mux2i_4_Y_006:65 8.89632711
66 mux2i_4_Y_006:65 mux2i_4_Y_006:66 8.89632711
67 mux2i_4_Y_006:66 mux2i_4_Y_006:67 8.89632711
68 mux2i_4_Y_006:67 mux2i_4_Y_006:68 8.89632711
69 mux2i_4_Y_006:68 mux2i_4_Y_006:69 8.89632711
70 mux2i_4_Y_006:69 mux2i_4_Y_006:70 8.89632711
71 mux2i_4_Y_006:70 mux2i_4_Y_006:71 8.89632711
72 mux2i_4_Y_006:71 mux2i_4_Y_006:72 8.89632711
73 mux2i_4_Y_006:72 mux2i_4_Y_006:73 8.89632711
74 mux2i_4_Y_006:73 mux2i_4_Y_006:74 8.89632711
75 mux2i_4_Y_006:74 mux2i_4_Y_006:75 8.89632711
76 mux2i_4_Y_006:75 mux2i_4_Y_006:76 8.89632711
77 mux2i_4_Y_006:76 mux2i_4_Y_006:77 8.89632711
78 mux2i_4_Y_006:77 mux2i_4_Y_006:78 8.89632711
79 mux2i_4_Y_006:78 mux2i_4_Y_006:79 8.89632711
80 mux2i_4_Y_006:79 mux2i_4_Y_006:80 8.89632711
81 mux2i_4_Y_006:80 mux2i_4_Y_006:81 8.89632711
82 mux2i_4_Y_006:81 mux2i_4_Y_006:82 8.89632711
83 mux2i_4_Y_006:82 mux2i_4_Y_006:83 8.89632711
84 mux2i_4_Y_006:83 mux2i_4_Y_006:84 8.89632711
85 mux2i_4_Y_006:84 mux2i_4_Y_006:85 8.89632711
86 mux2i_4_Y_006:85 mux2i_4_Y_006:86 8.89632711
87 mux2i_4_Y_006:86 mux2i_4_Y_006:87 8.89632711
88 mux2i_4_Y_006:87 mux2i_4_Y_006:88 8.89632711
89 mux2i_4_Y_006:88 mux2i_4_Y_006:89 8.89632711
90 mux2i_4_Y_006:89 mux2i_4_Y_006:90 8.89632711
91 mux2i_4_Y_006:90 mux2i_4_Y_006:91 8.89632711
92 mux2i_4_Y_006:91 mux2i_4_Y_006:92 8.89632711
93 mux2i_4_Y_006:92 mux2i_4_Y_006:93 8.89632711
94 mux2i_4_Y_006:93 mux2i_4_Y_006:94 8.89632711
95 mux2i_4_Y_006:94 mux2i_4_Y_006:95 8.89632711
96 mux2i_4_Y_006:95 mux2i_4_Y_006:96 8.89632711
97 mux2i_4_Y_006:96 mux2i_4_Y_006:97 8.89632711
98 mux2i_4_Y_006:97 mux2i_4_Y_006:98 8.89632711
99 mux2i_4_Y_006:98 mux2i_4_Y_006:99 8.89632711
100 mux2i_4_Y_006:99 mux2i_4_Y_006:100 8.89632711
101 mux2i_4_Y_006:100 mux2i_4_Y_006:101 8.89632711
102 mux2i_4_Y_006:101 mux2i_4_Y_006:102 8.89632711
103 mux2i_4_Y_006:102 mux2i_4_Y_006:103 8.89632711
104 mux2i_4_Y_006:103 mux2i_4_Y_006:104 8.89632711
105 mux2i_4_Y_006:104 mux2i_4_Y_006:105 8.89632711
106 mux2i_4_Y_006:105 mux2i_4_Y_006:106 8.89632711
107 mux2i_4_Y_006:106 mux2i_4_Y_006:107 8.89632711
108 mux2i_4_Y_006:107 mux2i_4_Y_006:108 8.89632711
109 mux2i_4_Y_006:108 mux2i_4_Y_006:109 8.89632711
110 mux2i_4_Y_006:109 mux2i_4_Y_006:110 8.89632711
111 mux2i_4_Y_006:110 mux2i_4_Y_006:111 8.89632711
112 mux2i_4_Y_006:111 mux2i_4_Y_006:112 8.89632711
113 mux2i_4_Y_006:112 mux2i_4_Y_006:113 8.89632711
114 mux2i_4_Y_006:113 mux2i_4_Y_006:114 8.89632711
115 mux2i_4_Y_006:114 mux2i_4_Y_006:115 8.89632711
116 mux2i_4_Y_006:115 mux2i_4_Y_006:116 8.89632711
117 mux2i_4_Y_006:116 mux2i_4_Y_006:117 8.89632711
118 mux2i_4_Y_006:117 mux2i_4_Y_006:118 8.89632711
119 mux2i_4_Y_006:118 mux2i_4_Y_006:119 8.89632711
120 mux2i_4_Y_006:119 mux2i_4_Y_006:120 8.89632711
121 mux2i_4_Y_006:120 mux2i_4_Y_006:121 8.89632711
122 mux2i_4_Y_006:121 mux2i_4_Y_006:122 8.89632711
123 mux2i_4_Y_006:122 mux2i_4_Y_006:123 8.89632711
124 mux2i_4_Y_006:123 mux2i_4_Y_006:124 8.89632711
125 mux2i_4_Y_006:124 mux2i_4_Y_006:125 8.89632711
126 mux2i_4_Y_006:125 mux2i_4_Y_006:126 8.89632711
127 mux2i_4_Y_006:126 mux2i_4_Y_006:127 8.89632711
128 mux2i_4_Y_006:127 mux2i_4_Y_006:128 8.89632711
129 mux2i_4_Y_006:128 mux2i_4_Y_006:129 8.89632711
130 mux2i_4_Y_006:129 mux2i_4_Y_006:130 8.89632711
131 mux2i_4_Y_006:130 mux2i_4_Y_006:131 8.89632711
132 mux2i_4_Y_006:131 mux2i_4_Y_006:132 8.89632711
133 mux2i_4_Y_006:132 mux2i_4_Y_006:133 8.89632711
134 mux2i_4_Y_006:133 mux2i_4_Y_006:134 8.89632711
135 mux2i_4_Y_006:134 mux2i_4_Y_006:135 8.89632711
136 mux2i_4_Y_006:135 mux2i_4_Y_006:136 8.89632711
137 mux2i_4_Y_006:136 mux2i_4_Y_006:137 8.89632711
138 mux2i_4_Y_006:137 mux2i_4_Y_006:138 8.89632711
139 mux2i_4_Y_006:138 mux2i_4_Y_006:139 8.89632711
140 mux2i_4_Y_006:139 mux2i_4_Y_006:140 8.89632711
141 mux2i_4_Y_006:140 mux2i_4_Y_006:141 8.89632711
142 mux2i_4_Y_006:141 mux2i_4_Y_006:142 8.89632711
143 mux2i_4_Y_006:142 mux2i_4_Y_006:143 8.89632711
144 mux2i_4_Y_006:143 mux2i_4_Y_006:144 8.89632711
145 mux2i_4_Y_006:144 mux2i_4_Y_006:145 8.89632711
146 mux2i_4_Y_006:145 mux2i_4_Y_006:146 8.89632711
147 mux2i_4_Y_006:146 mux2i_4_Y_006:147 8.89632711
148 mux2i_4_Y_006:147 mux2i_4_Y_006:148 8.89632711
149 mux2i_4_Y_006:148 mux2i_4_Y_006:149 8.89632711
150 mux2i_4_Y_006:149 mux2i_4_Y_006:150 8.89632711
151 mux2i_4_Y_006:150 mux2i_4_Y_006:151 8.89632711
152 mux2i_4_Y_006:151 mux2i_4_Y_006:152 8.89632711
153 mux2i_4_Y_006:152 mux2i_4_Y_006:153 8.89632711
154 mux2i_4_Y_006:153 mux2i_4_Y_006:154 8.89632711
155 mux2i_4_Y_006:154 mux2i_4_Y_006:155 8.89632711
156 mux2i_4_Y_006:155 mux2i_4_Y_006:156 8.89632711
157 mux2i_4_Y_006:156 mux2i_4_Y_006:157 8.89632711
158 mux2i_4_Y_006:157 mux2i_4_Y_006:158 8.89632711
159 mux2i_4_Y_006:158 mux2i_4_Y_006:159 8.89632711
160 mux2i_4_Y_006:159 mux2i_4_Y_006:160 8.89632711
161 mux2i_4_Y_006:160 mux2i_4_Y_006:161 8.89632711
162 mux2i_4_Y_006:161 mux2i_4_Y_006:162 8.89632711
163 mux2i_4_Y_006:162 mux2i_4_Y_006:163 8.89632711
164 mux2i_4_Y_006:163 mux2i_4_Y_006:164 8.89632711
165 mux2i_4_Y_006:164 mux2i_4_Y_006:165 8.89632711
166 mux2i_4_Y_006:165 mux2i_4_Y_006:166 8.89632711
167 mux2i_4_Y_006:166 mux2i_4_Y_006:167 8.89632711
168 mux2i_4_Y_006:167 mux2i_4_Y_006:168 8.89632711
169 mux2i_4_Y_006:168 mux2i_4_Y_006:169 8.89632711
170 mux2i_4_Y_006:169 mux2i_4_Y_006:170 8.89632711
171 mux2i_4_Y_006:170 mux2i_4_Y_006:171 8.89632711
172 mux2i_4_Y_006:171 mux2i_4_Y_006:172 8.89632711
173 mux2i_4_Y_006:172 mux2i_4_Y_006:173 8.89632711
174 mux2i_4_Y_006:173 mux2i_4_Y_006:174 8.89632711
175 mux2i_4_Y_006:174 mux2i_4_Y_006:175 8.89632711
176 mux2i_4_Y_006:175 mux2i_4_Y_006:176 8.89632711
177 mux2i_4_Y_006:176 mux2i_4_Y_006:177 8.89632711
178 mux2i_4_Y_006:177 mux2i_4_Y_006:178 8.89632711
179 mux2i_4_Y_006:178 mux2i_4_Y_006:179 8.89632711
180 mux2i_4_Y_006:179 mux2i_4_Y_006:180 8.89632711
181 mux2i_4_Y_006:180 mux2i_4_Y_006:181 8.89632711
182 mux2i_4_Y_006:181 mux2i_4_Y_006:182 8.89632711
183 mux2i_4_Y_006:182 mux2i_4_Y_006:183 8.89632711
184 mux2i_4_Y_006:183 mux2i_4_Y_006:184 8.89632711
185 mux2i_4_Y_006:184 mux2i_4_Y_006:185 8.89632711
186 mux2i_4_Y_006:185 mux2i_4_Y_006:186 8.89632711
187 mux2i_4_Y_006:186 mux2i_4_Y_006:187 8.89632711
188 mux2i_4_Y_006:187 mux2i_4_Y_006:188 8.89632711
189 mux2i_4_Y_006:188 mux2i_4_Y_006:189 8.89632711
190 mux2i_4_Y_006:189 mux2i_4_Y_006:190 8.89632711
191 mux2i_4_Y_006:190 mux2i_4_Y_006:191 8.89632711
192 mux2i_4_Y_006:191 mux2i_4_Y_006:192 8.89632711
193 mux2i_4_Y_006:192 mux2i_4_Y_006:193 8.89632711
194 mux2i_4_Y_006:193 mux2i_4_Y_006:194 8.89632711
195 mux2i_4_Y_006:194 mux2i_4_Y_006:195 8.89632711
196 mux2i_4_Y_006:195 mux2i_4_Y_006:196 8.89632711
197 mux2i_4_Y_006:196 mux2i_4_Y_006:197 8.89632711
198 mux2i_4_Y_006:197 mux2i_4_Y_006:198 8.89632711
199 mux2i_4_Y_006:198 mux2i_4_Y_006:199 8.89632711
200 mux2i_4_Y_006:199 mux2i_4_Y_006:200 8.89632711
201 mux2i_4_Y_006:200 mux2i_4_Y_006:201 8.89632711
202 mux2i_4_Y_006:201 mux2i_4_Y_006:202 8.89632711
203 mux2i_4_Y_006:202 mux2i_4_Y_006:203 8.89632711
204 mux2i_4_Y_006:203 u1:B 0
*END
