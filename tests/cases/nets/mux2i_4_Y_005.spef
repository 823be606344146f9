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

*D_NET mux2i_4_Y_005 155.829651
*CONN
*I u0:Y O *D sky130_fd_sc_hd__mux2i_4
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 mux2i_4_Y_005:1 0.387635949
2 mux2i_4_Y_005:2 0.775271897
3 mux2i_4_Y_005:3 0.775271897
4 mux2i_4_Y_005:4 0.775271897
5 mux2i_4_Y_005:5 0.775271897
6 mux2i_4_Y_005:6 0.775271897
7 mux2i_4_Y_005:7 0.775271897
8 mux2i_4_Y_005:8 0.775271897
9 mux2i_4_Y_005:9 0.775271897
10 mux2i_4_Y_005:10 0.775271897
11 mux2i_4_Y_005:11 0.775271897
12 mux2i_4_Y_005:12 0.775271897
13 mux2i_4_Y_005:13 0.775271897
14 mux2i_4_Y_005:14 0.775271897
15 mux2i_4_Y_005:15 0.775271897
16 mux2i_4_Y_005:16 0.775271897
17 mux2i_4_Y_005:17 0.775271897
18 mux2i_4_Y_005:18 0.775271897
19 mux2i_4_Y_005:19 0.775271897
20 mux2i_4_Y_005:20 0.775271897
21 mux2i_4_Y_005:21 0.775271897
22 mux2i_4_Y_005:22 0.775271897
23 mux2i_4_Y_005:23 0.775271897
24 mux2i_4_Y_005:24 0.775271897
25 mux2i_4_Y_005:25 0.775271897
26 mux2i_4_Y_005:26 0.775271897
27 mux2i_4_Y_005:27 0.775271897
28 mux2i_4_Y_005:28 0.775271897
29 mux2i_4_Y_005:29 0.775271897
30 mux2i_4_Y_005:30 0.775271897
31 mux2i_4_Y_005:31 0.775271897
32 mux2i_4_Y_005:32 0.775271897
33 mux2i_4_Y_005:33 0.775271897
34 mux2i_4_Y_005:34 0.775271897
35 mux2i_4_Y_005:35 0.775271897
36 mux2i_4_Y_005:36 0.775271897
37 mux2i_4_Y_005:37 0.775271897
38 mux2i_4_Y_005:38 0.775271897
39 mux2i_4_Y_005:39 0.775271897
40 mux2i_4_Y_005:40 0.775271897
41 mux2i_4_Y_005:41 0.775271897
42 mux2i_4_Y_005:42 0.775271897
43 mux2i_4_Y_005:43 0.775271897
44 mux2i_4_Y_005:44 0.775271897
45 mux2i_4_Y_005:45 0.775271897
46 mux2i_4_Y_005:46 0.775271897
47 mux2i_4_Y_005:47 0.775271897
48 mux2i_4_Y_005:48 0.775271897
49 mux2i_4_Y_005:49 0.775271897
50 mux2i_4_Y_005:50 0.775271897
51 mux2i_4_Y_005:51 0.775271897
52 mux2i_4_Y_005:52 0.775271897
53 mux2i_4_Y_005:53 0.775271897
54 mux2i_4_Y_005:54 0.775271897
55 mux2i_4_Y_005:55 0.775271897
56 mux2i_4_Y_005:56 0.775271897
57 mux2i_4_Y_005:57 0.775271897
58 mux2i_4_Y_005:58 0.775271897
59 mux2i_4_Y_005:59 0.775271897
60 mux2i_4_Y_005:60 0.775271897
61 mux2i_4_Y_005:61 0.775271897
62 mux2i_4_Y_005:62 0.775271897
63 mux2i_4_Y_005:63 0.775271897
64 mux2i_4_Y_005:64 0.775271897
65 mux2i_4_Y_005:65 0.775271897
66 mux2i_4_Y_005:66 0.775271897
67 mux2i_4_Y_005:67 0.775271897
68 mux2i_4_Y_005:68 0.775271897
69 mux2i_4_Y_005:69 0.775271897
70 mux2i_4_Y_005:70 0.775271897
71 mux2i_4_Y_005:71 0.775271897
72 mux2i_4_Y_005:72 0.775271897
73 mux2i_4_Y_005:73 0.775271897
74 mux2i_4_Y_005:74 0.775271897
75 mux2i_4_Y_005:75 0.775271897
76 mux2i_4_Y_005:76 0.775271897
77 mux2i_4_Y_005:77 0.775271897
78 mux2i_4_Y_005:78 0.775271897
79 mux2i_4_Y_005:79 0.775271897
80 mux2i_4_Y_005:80 0.775271897
81 mux2i_4_Y_005:81 0.775271897
82 mux2i_4_Y_005:82 0.775271897
83 mux2i_4_Y_005:83 0.775271897
84 mux2i_4_Y_005:84 0.775271897
85 mux2i_4_Y_005:85 0.775271897
86 mux2i_4_Y_005:86 0.775271897
87 mux2i_4_Y_005:87 0.775271897
88 mux2i_4_Y_005:88 0.775271897
89 mux2i_4_Y_005:89 0.775271897
90 mux2i_4_Y_005:90 0.775271897
91 mux2i_4_Y_005:91 0.775271897
92 mux2i_4_Y_005:92 0.775271897
93 mux2i_4_Y_005:93 0.775271897
94 mux2i_4_Y_005:94 0.775271897
95 mux2i_4_Y_005:95 0.775271897
96 mux2i_4_Y_005:96 0.775271897
97 mux2i_4_Y_005:97 0.775271897
98 mux2i_4_Y_005:98 0.775271897
99 mux2i_4_Y_005:99 0.775271897
100 mux2i_4_Y_005:100 0.775271897
101 mux2i_4_Y_005:101 0.775271897
102 mux2i_4_Y_005:102 0.775271897
103 mux2i_4_Y_005:103 0.775271897
104 mux2i_4_Y_005:104 0.775271897
105 mux2i_4_Y_005:105 0.775271897
106 mux2i_4_Y_005:106 0.775271897
107 mux2i_4_Y_005:107 0.775271897
108 mux2i_4_Y_005:108 0.775271897
109 mux2i_4_Y_005:109 0.775271897
110 mux2i_4_Y_005:110 0.775271897
111 mux2i_4_Y_005:111 0.775271897
112 mux2i_4_Y_005:112 0.775271897
113 mux2i_4_Y_005:113 0.775271897
114 mux2i_4_Y_005:114 0.775271897
115 mux2i_4_Y_005:115 0.775271897
116 mux2i_4_Y_005:116 0.775271897
117 mux2i_4_Y_005:117 0.775271897
118 mux2i_4_Y_005:118 0.775271897
119 mux2i_4_Y_005:119 0.775271897
120 mux2i_4_Y_005:120 0.775271897
121 mux2i_4_Y_005:121 0.775271897
122 mux2i_4_Y_005:122 0.775271897
123 mux2i_4_Y_005:123 0.775271897
124 mux2i_4_Y_005:124 0.775271897
125 mux2i_4_Y_005:125 0.775271897
126 mux2i_4_Y_005:126 0.775271897
127 mux2i_4_Y_005:127 0.775271897
128 mux2i_4_Y_005:128 0.775271897
129 mux2i_4_Y_005:129 0.775271897
130 mux2i_4_Y_005:130 0.775271897
131 mux2i_4_Y_005:131 0.775271897
132 mux2i_4_Y_005:132 0.775271897
133 mux2i_4_Y_005:133 0.775271897
134 mux2i_4_Y_005:134 0.775271897
135 mux2i_4_Y_005:135 0.775271897
136 mux2i_4_Y_005:136 0.775271897
137 mux2i_4_Y_005:137 0.775271897
138 mux2i_4_Y_005:138 0.775271897
139 mux2i_4_Y_005:139 0.775271897
140 mux2i_4_Y_005:140 0.775271897
141 mux2i_4_Y_005:141 0.775271897
142 mux2i_4_Y_005:142 0.775271897
143 mux2i_4_Y_005:143 0.775271897
144 mux2i_4_Y_005:144 0.775271897
145 mux2i_4_Y_005:145 0.775271897
146 mux2i_4_Y_005:146 0.775271897
147 mux2i_4_Y_005:147 0.775271897
148 mux2i_4_Y_005:148 0.775271897
149 mux2i_4_Y_005:149 0.775271897
150 mux2i_4_Y_005:150 0.775271897
151 mux2i_4_Y_005:151 0.775271897
152 mux2i_4_Y_005:152 0.775271897
153 mux2i_4_Y_005:153 0.775271897
154 mux2i_4_Y_005:154 0.775271897
155 mux2i_4_Y_005:155 0.775271897
156 mux2i_4_Y_005:156 0.775271897
157 mux2i_4_Y_005:157 0.775271897
158 mux2i_4_Y_005:158 0.775271897
159 mux2i_4_Y_005:159 0.775271897
160 mux2i_4_Y_005:160 0.775271897
161 mux2i_4_Y_005:161 0.775271897
162 mux2i_4_Y_005:162 0.775271897
163 mux2i_4_Y_005:163 0.775271897
164 mux2i_4_Y_005:164 0.775271897
165 mux2i_4_Y_005:165 0.775271897
166 mux2i_4_Y_005:166 0.775271897
167 mux2i_4_Y_005:167 0.775271897
168 mux2i_4_Y_005:168 0.775271897
169 mux2i_4_Y_005:169 0.775271897
170 mux2i_4_Y_005:170 0.775271897
171 mux2i_4_Y_005:171 0.775271897
172 mux2i_4_Y_005:172 0.775271897
173 mux2i_4_Y_005:173 0.775271897
174 mux2i_4_Y_005:174 0.775271897
175 mux2i_4_Y_005:175 0.775271897
176 mux2i_4_Y_005:176 0.775271897
177 mux2i_4_Y_005:177 0.775271897
178 mux2i_4_Y_005:178 0.775271897
179 mux2i_4_Y_005:179 0.775271897
180 mux2i_4_Y_005:180 0.775271897
181 mux2i_4_Y_005:181 0.775271897
182 mux2i_4_Y_005:182 0.775271897
183 mux2i_4_Y_005:183 0.775271897
184 mux2i_4_Y_005:184 0.775271897
185 mux2i_4_Y_005:185 0.775271897
186 mux2i_4_Y_005:186 0.775271897
187 mux2i_4_Y_005:187 0.775271897
188 mux2i_4_Y_005:188 0.775271897
189 mux2i_4_Y_005:189 0.775271897
190 mux2i_4_Y_005:190 0.775271897
191 mux2i_4_Y_005:191 0.775271897
192 mux2i_4_Y_005:192 0.775271897
193 mux2i_4_Y_005:193 0.775271897
194 mux2i_4_Y_005:194 0.775271897
195 mux2i_4_Y_005:195 0.775271897
196 mux2i_4_Y_005:196 0.775271897
197 mux2i_4_Y_005:197 0.775271897
198 mux2i_4_Y_005:198 0.775271897
199 mux2i_4_Y_005:199 0.775271897
200 mux2i_4_Y_005:200 0.775271897
201 mux2i_4_Y_005:201 0.775271897
202 mux2i_4_Y_005:202 0.387635949
*RES
1 u0:Y mux2i_4_Y_005:1 0
2 mux2i_4_Y_005:1 mux2i_4_Y_005:2 8.8869912
3 mux2i_4_Y_005:2 mux2i_4_Y_005:3 8.8869912
4 mux2i_4_Y_005:3 mux2i_4_Y_005:4 8.8869912
5 mux2i_4_Y_005:4 mux2i_4_Y_005:5 8.8869912
6 mux2i_4_Y_005:5 mux2i_4_Y_005:6 8.8869912
7 mux2i_4_Y_005:6 mux2i_4_Y_005:7 8.8869912
8 mux2i_4_Y_005:7 mux2i_4_Y_005:8 8.8869912
9 mux2i_4_Y_005:8 mux2i_4_Y_005:9 8.8869912
10 mux2i_4_Y_005:9 mux2i_4_Y_005:10 8.8869912
11 mux2i_4_Y_005:10 mux2i_4_Y_005:11 8.8869912
12 mux2i_4_Y_005:11 mux2i_4_Y_005:12 8.8869912
13 mux2i_4_Y_005:12 mux2i_4_Y_005:13 8.8869912
14 mux2i_4_Y_005:13 mux2i_4_Y_005:14 8.8869912
15 mux2i_4_Y_005:14 mux2i_4_Y_005:15 8.8869912
16 mux2i_4_Y_005:15 mux2i_4_Y_005:16 8.8869912
17 mux2i_4_Y_005:16 mux2i_4_Y_005:17 8.8869912
18 mux2i_4_Y_005:17 mux2i_4_Y_005:18 8.8869912
19 mux2i_4_Y_005:18 mux2i_4_Y_005:19 8.8869912
20 mux2i_4_Y_005:19 mux2i_4_Y_005:20 8.8869912
21 mux2i_4_Y_005:20 mux2i_4_Y_005:21 8.8869912
22 mux2i_4_Y_005:21 mux2i_4_Y_005:22 8.8869912
23 mux2i_4_Y_005:22 mux2i_4_Y_005:23 8.8869912
24 mux2i_4_Y_005:23 mux2i_4_Y_005:24 8.8869912
25 mux2i_4_Y_005:24 mux2i_4_Y_005:25 8.8869912
26 mux2i_4_Y_005:25 mux2i_4_Y_005:26 8.8869912
27 mux2i_4_Y_005:26 mux2i_4_Y_005:27 8.8869912
28 mux2i_4_Y_005:27 mux2i_4_Y_005:28 8.8869912
29 mux2i_4_Y_005:28 mux2i_4_Y_005:29 8.8869912
30 mux2i_4_Y_005:29 mux2i_4_Y_005:30 8.8869912
31 mux2i_4_Y_005:30 mux2i_4_Y_005:31 8.8869912
32 mux2i_4_Y_005:31 mux2i_4_Y_005:32 8.8869912
33 mux2i_4_Y_005:32 mux2i_4_Y_005:33 8.8869912
34 mux2i_4_Y_005:33 mux2i_4_Y_005:34 8.8869912
35 mux2i_4_Y_005:34 mux2i_4_Y_005:35 8.8869912
36 mux2i_4_Y_005:35 mux2i_4_Y_005:36 8.8869912
37 mux2i_4_Y_005:36 mux2i_4_Y_005:37 8.8869912
38 mux2i_4_Y_005:37 mux2i_4_Y_005:38 8.8869912
39 mux2i_4_Y_005:38 mux2i_4_Y_005:39 8.8869912
40 mux2i_4_Y_005:39 mux2i_4_Y_005:40 8.8869912
41 mux2i_4_Y_005:40 mux2i_4_Y_005:41 8.8869912
42 mux2i_4_Y_005:41 mux2i_4_Y_005:42 8.8869912
43 mux2i_4_Y_005:42 mux2i_4_Y_005:43 8.8869912
44 mux2i_4_Y_005:43 mux2i_4_Y_005:44 8.8869912
45 mux2i_4_Y_005:44 mux2i_4_Y_005:45 8.8869912
46 mux2i_4_Y_005:45 mux2i_4_Y_005:46 8.8869912
47 mux2i_4_Y_005:46 mux2i_4_Y_005:47 8.8869912
48 mux2i_4_Y_005:47 mux2i_4_Y_005:48 8.8869912
49 mux2i_4_Y_005:48 mux2i_4_Y_005:49 8.8869912
50 mux2i_4_Y_005:49 mux2i_4_Y_005:50 8.8869912
51 mux2i_4_Y_005:50 mux2i_4_Y_005:51 8.8869912
52 mux2i_4_Y_005:51 mux2i_4_Y_005:52 8.8869912
53 mux2i_4_Y_005:52 mux2i_4_Y_005:53 8.8869912
54 mux2i_4_Y_005:53 mux2i_4_Y_005:54 8.8869912
55 mux2i_4_Y_005:54 mux2i_4_Y_005:55 8.8869912
56 mux2i_4_Y_005:55 mux2i_4_Y_005:56 8.8869912
57 mux2i_4_Y_005:56 mux2i_4_Y_005:57 8.8869912
58 mux2i_4_Y_005:57 mux2i_4_Y_005:58 8.8869912
59 mux2i_4_Y_005:58 mux2i_4_Y_005:59 8.8869912
60 mux2i_4_Y_005:59 mux2i_4_Y_005:60 8.8869912
61 mux2i_4_Y_005:60 mux2i_4_Y_005:61 8.8869912
62 mux2i_4_Y_005:61 mux2i_4_Y_005:62 8.8869912
63 mux2i_4_Y_005:62 mux2i_4_Y_005:63 8.8869912
64 mux2i_4_Y_005:63 mux2i_4_Y_005:64 8.8869912
65 mux2i_4_Y_005:64 mux2i_4_Y_005:65 8.8869912
66 mux2i_4_Y_005:65 mux2i_4_Y_005:66 8.8869912
67 mux2i_4_Y_005:66 mux2i_4_Y_005:67 8.8869912
68 mux2i_4_Y_005:67 mux2i_4_Y_005:68 8.8869912
69 mux2i_4_Y_005:68 mux2i_4_Y_005:69 8.8869912
70 mux2i_4_Y_005:69 mux2i_4_Y_005:70 8.8869912
71 mux2i_4_Y_005:70 mux2i_4_Y_005:71 8.8869912
72 mux2i_4_Y_005:71 mux2i_4_Y_005:72 8.8869912
73 mux2i_4_Y_005:72 mux2i_4_Y_005:73 8.8869912
74 mux2i_4_Y_005:73 mux2i_4_Y_005:74 8.8869912
75 mux2i_4_Y_005:74 mux2i_4_Y_005:75 8.8869912
76 mux2i_4_Y_005:75 mux2i_4_Y_005:76 8.8869912
77 mux2i_4_Y_005:76 mux2i_4_Y_005:77 8.8869912
78 mux2i_4_Y_005:77 mux2i_4_Y_005:78 8.8869912
79 mux2i_4_Y_005:78 mux2i_4_Y_005:79 8.8869912
80 mux2i_4_Y_005:79 mux2i_4_Y_005:80 8.8869912
81 mux2i_4_Y_005:80 mux2i_4_Y_005:81 8.8869912
82 mux2i_4_Y_005:81 mux2i_4_Y_005:82 8.8869912
83 mux2i_4_Y_005:82 mux2i_4_Y_005:83 8.8869912
84 mux2i_4_Y_005:83 mux2i_4_Y_005:84 8.8869912
85 mux2i_4_Y_005:84 mux2i_4_Y_005:85 8.8869912
86 mux2i_4_Y_005:85 mux2i_4_Y_005:86 8.8869912
87 mux2i_4_Y_005:86 mux2i_4_Y_005:87 8.8869912
88 mux2i_4_Y_005:87 mux2i_4_Y_005:88 8.8869912
89 mux2i_4_Y_005:88 mux2i_4_Y_005:89 8.8869912
90 mux2i_4_Y_005:89 mux2i_4_Y_005:90 8.8869912
91 mux2i_4_Y_005:90 mux2i_4_Y_005:91 8.8869912
92 mux2i_4_Y_005:91 mux2i_4_Y_005:92 8.8869912
93 mux2i_4_Y_005:92 mux2i_4_Y_005:93 8.8869912
94 mux2i_4_Y_005:93 mux2i_4_Y_005:94 8.8869912
95 mux2i_4_Y_005:94 mux2i_4_Y_005:95 8.8869912
96 mux2i_4_Y_005:95 mux2i_4_Y_005:96 8.8869912
97 mux2i_4_Y_005:96 mux2i_4_Y_005:97 8.8869912
98 mux2i_4_Y_005:97 mux2i_4_Y_005:98 8.8869912
99 mux2i_4_Y_005:98 mux2i_4_Y_005:99 8.8869912
100 mux2i_4_Y_005:99 mux2i_4_Y_005:100 8.8869912
101 mux2i_4_Y_005:100 mux2i_4_Y_005:101 8.8869912
102 mux2i_4_Y_005:101 mux2i_4_Y_005:102 8.8869912
103 mux2i_4_Y_005:102 mux2i_4_Y_005:103 8.8869912
104 mux2i_4_Y_005:103 mux2i_4_Y_005:104 8.8869912
105 mux2i_4_Y_005:104 mux2i_4_Y_005:105 8.8869912
106 mux2i_4_Y_005:105 mux2i_4_Y_005:106 8.8869912
107 mux2i_4_Y_005:106 mux2i_4_Y_005:107 8.8869912
108 mux2i_4_Y_005:107 mux2i_4_Y_005:108 8.8869912
109 mux2i_4_Y_005:108 mux2i_4_Y_005:109 8.8869912
110 mux2i_4_Y_005:109 mux2i_4_Y_005:110 8.8869912
111 mux2i_4_Y_005:110 mux2i_4_Y_005:111 8.8869912
112 mux2i_4_Y_005:111 mux2i_4_Y_005:112 8.8869912
113 mux2i_4_Y_005:112 mux2i_4_Y_005:113 8.8869912
114 mux2i_4_Y_005:113 mux2i_4_Y_005:114 8.8869912
115 mux2i_4_Y_005:114 mux2i_4_Y_005:115 8.8869912
116 mux2i_4_Y_005:115 mux2i_4_Y_005:116 8.8869912
117 mux2i_4_Y_005:116 mux2i_4_Y_005:117 8.8869912
118 mux2i_4_Y_005:117 mux2i_4_Y_005:118 8.8869912
119 mux2i_4_Y_005:118 mux2i_4_Y_005:119 8.8869912
120 mux2i_4_Y_005:119 mux2i_4_Y_005:120 8.8869912
121 mux2i_4_Y_005:120 mux2i_4_Y_005:121 8.8869912
122 mux2i_4_Y_005:121 mux2i_4_Y_005:122 8.8869912
123 mux2i_4_Y_005:122 mux2i_4_Y_005:123 8.8869912
124 mux2i_4_Y_005:123 mux2i_4_Y_005:124 8.8869912
125 mux2i_4_Y_005:124 mux2i_4_Y_005:125 8.8869912
126 mux2i_4_Y_005:125 mux2i_4_Y_005:126 8.8869912
127 mux2i_4_Y_005:126 mux2i_4_Y_005:127 8.8869912
128 mux2i_4_Y_005:127 mux2i_4_Y_005:128 8.8869912
129 mux2i_4_Y_005:128 mux2i_4_Y_005:129 8.8869912
130 mux2i_4_Y_005:129 mux2i_4_Y_005:130 8.8869912
131 mux2i_4_Y_005:130 mux2i_4_Y_005:131 8.8869912
132 mux2i_4_Y_005:131 mux2i_4_Y_005:132 8.8869912
133 mux2i_4_Y_005:132 mux2i_4_Y_005:133 8.8869912
134 mux2i_4_Y_005:133 mux2i_4_Y_005:134 8.8869912
135 mux2i_4_Y_005:134 mux2i_4_Y_005:135 8.8869912
136 mux2i_4_Y_005:135 mux2i_4_Y_005:136 8.8869912
137 mux2i_4_Y_005:136 mux2i_4_Y_005:137 8.8869912
138 mux2i_4_Y_005:137 mux2i_4_Y_005:138 8.8869912
139 mux2i_4_Y_005:138 mux2i_4_Y_005:139 8.8869912
140 mux2i_4_Y_005:139 mux2i_4_Y_005:140 8.8869912
141 mux2i_4_Y_005:140 mux2i_4_Y_005:141 8.8869912
142 mux2i_4_Y_005:141 mux2i_4_Y_005:142 8.8869912
143 mux2i_4_Y_005:142 mux2i_4_Y_005:143 8.8869912
144 mux2i_4_Y_005:143 mux2i_4_Y_005:144 8.8869912
145 mux2i_4_Y_005:144 mux2i_4_Y_005:145 8.8869912
146 mux2i_4_Y_005:145 mux2i_4_Y_005:146 8.8869912
147 mux2i_4_Y_005:146 mux2i_4_Y_005:147 8.8869912
148 mux2i_4_Y_005:147 mux2i_4_Y_005:148 8.8869912
149 mux2i_4_Y_005:148 mux2i_4_Y_005:149 8.8869912
150 mux2i_4_Y_005:149 mux2i_4_Y_005:150 8.8869912
151 mux2i_4_Y_005:150 mux2i_4_Y_005:151 8.8869912
152 mux2i_4_Y_005:151 mux2i_4_Y_005:152 8.8869912
153 mux2i_4_Y_005:152 mux2i_4_Y_005:153 8.8869912
154 mux2i_4_Y_005:153 mux2i_4_Y_005:154 8.8869912
155 mux2i_4_Y_005:154 mux2i_4_Y_005:155 8.8869912
156 mux2i_4_Y_005:155 mux2i_4_Y_005:156 8.8869912
157 mux2i_4_Y_005:156 mux2i_4_Y_005:157 8.8869912
158 mux2i_4_Y_005:157 mux2i_4_Y_005:158 8.8869912
159 mux2i_4_Y_005:158 mux2i_4_Y_005:159 8.8869912
160 mux2i_4_Y_005:159 mux2i_4_Y_005:160 8.8869912
161 mux2i_4_Y_005:160 mux2i_4_Y_005:161 8.8869912
162 mux2i_4_Y_005:161 mux2i_4_Y_005:162 8.8869912
163 mux2i_4_Y_005:162 mux2i_4_Y_005:163 8.8869912
164 mux2i_4_Y_005:163 mux2i_4_Y_005:164 8.8869912
165 mux2i_4_Y_005:164 mux2i_4_Y_005:165 8.8869912
166 mux2i_4_Y_005:165 mux2i_4_Y_005:166 8.8869912
167 mux2i_4_Y_005:166 mux2i_4_Y_005:167 8.8869912
168 mux2i_4_Y_005:167 mux2i_4_Y_005:168 8.8869912
169 mux2i_4_Y_005:168 mux2i_4_Y_005:169 8.8869912
170 mux2i_4_Y_005:169 mux2i_4_Y_005:170 8.8869912
171 mux2i_4_Y_005:170 mux2i_4_Y_005:171 8.8869912
172 mux2i_4_Y_005:171 mux2i_4_Y_005:172 8.8869912
173 mux2i_4_Y_005:172 mux2i_4_Y_005:173 8.8869912
174 mux2i_4_Y_005:173 mux2i_4_Y_005:174 8.8869912
175 mux2i_4_Y_005:174 mux2i_4_Y_005:175 8.8869912
176 mux2i_4_Y_005:175 mux2i_4_Y_005:176 8.8869912
177 mux2i_4_Y_005:176 mux2i_4_Y_005:177 8.8869912
178 mux2i_4_Y_005:177 mux2i_4_Y_005:178 8.8869912
179 mux2i_4_Y_005:178 mux2i_4_Y_005:179 8.8869912
180 mux2i_4_Y_005:179 mux2i_4_Y_005:180 8.8869912
181 mux2i_4_Y_005:180 mux2i_4_Y_005:181 8.8869912
182 mux2i_4_Y_005:181 mux2i_4_Y_005:182 8.8869912
183 mux2i_4_Y_005:182 mux2i_4_Y_005:183 8.8869912
184 mux2i_4_Y_005:183 mux2i_4_Y_005:184 8.8869912
185 mux2i_4_Y_005:184 mux2i_4_Y_005:185 8.8869912
186 mux2i_4_Y_005:185 mux2i_4_Y_005:186 8.8869912
187 mux2i_4_Y_005:186 mux2i_4_Y_005:187 8.8869912
188 mux2i_4_Y_005:187 mux2i_4_Y_005:188 8.8869912
189 mux2i_4_Y_005:188 mux2i_4_Y_005:189 8.8869912
190 mux2i_4_Y_005:189 mux2i_4_Y_005:190 8.8869912
191 mux2i_4_Y_005:190 mux2i_4_Y_005:191 8.8869912
192 mux2i_4_Y_005:191 mux2i_4_Y_005:192 8.8869912
193 mux2i_4_Y_005:192 mux2i_4_Y_005:193 8.8869912
194 mux2i_4_Y_005:193 mux2i_4_Y_005:194 8.8869912
195 mux2i_4_Y_005:194 mux2i_4_Y_005:195 8.8869912
196 mux2i_4_Y_005:195 mux2i_4_Y_005:196 8.8869912
197 mux2i_4_Y_005:196 mux2i_4_Y_005:197 8.8869912
198 mux2i_4_Y_005:197 mux2i_4_Y_005:198 8.8869912
199 mux2i_4_Y_005:198 mux2i_4_Y_005:199 8.8869912
200 mux2i_4_Y_005:199 mux2i_4_Y_005:200 8.8869912
201 mux2i_4_Y_005:200 mux2i_4_Y_005:201 8.8869912
202 mux2i_4_Y_005:201 mux2i_4_Y_005:202 8.8869912
203 mux2i_4_Y_005:202 u1:B 0
*END
