// Written by abceff nets -seed 1
// Case net fa_1_SUM_017: fa_1 SUM driving a htree of fanout 1 in met2
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_SUM_017"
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

*D_NET fa_1_SUM_017 135.042718
*CONN
*I u0:SUM O *D sky130_fd_sc_hd__fa_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 fa_1_SUM_017:1 0.388053788
2 fa_1_SUM_017:2 0.776107576
3 fa_1_SUM_017:3 0.776107576
4 fa_1_SUM_017:4 0.776107576
5 fa_1_SUM_017:5 0.776107576
6 fa_1_SUM_017:6 0.776107576
7 fa_1_SUM_017:7 0.776107576
8 fa_1_SUM_017:8 0.776107576
9 fa_1_SUM_017:9 0.776107576
10 fa_1_SUM_017:10 0.776107576
11 fa_1_SUM_017:11 0.776107576
12 fa_1_SUM_017:12 0.776107576
13 fa_1_SUM_017:13 0.776107576
14 fa_1_SUM_017:14 0.776107576
15 fa_1_SUM_017:15 0.776107576
16 fa_1_SUM_017:16 0.776107576
17 fa_1_SUM_017:17 0.776107576
18 fa_1_SUM_017:18 0.776107576
19 fa_1_SUM_017:19 0.776107576
20 fa_1_SUM_017:20 0.776107576
21 fa_1_SUM_017:21 0.776107576
22 fa_1_SUM_017:22 0.776107576
23 fa_1_SUM_017:23 0.776107576
24 fa_1_SUM_017:24 0.776107576
25 fa_1_SUM_017:25 0.776107576
26 fa_1_SUM_017:26 0.776107576
27 fa_1_SUM_017:27 0.776107576
28 fa_1_SUM_017:28 0.776107576
29 fa_1_SUM_017:29 0.776107576
30 fa_1_SUM_017:30 0.776107576
31 fa_1_SUM_017:31 0.776107576
32 fa_1_SUM_017:32 0.776107576
33 fa_1_SUM_017:33 0.776107576
34 fa_1_SUM_017:34 0.776107576
35 fa_1_SUM_017:35 0.776107576
36 fa_1_SUM_017:36 0.776107576
37 fa_1_SUM_017:37 0.776107576
38 fa_1_SUM_017:38 0.776107576
39 fa_1_SUM_017:39 0.776107576
40 fa_1_SUM_017:40 0.776107576
41 fa_1_SUM_017:41 0.776107576
42 fa_1_SUM_017:42 0.776107576
43 fa_1_SUM_017:43 0.776107576
44 fa_1_SUM_017:44 0.776107576
45 fa_1_SUM_017:45 0.776107576
46 fa_1_SUM_017:46 0.776107576
47 fa_1_SUM_017:47 0.776107576
48 fa_1_SUM_017:48 0.776107576
49 fa_1_SUM_017:49 0.776107576
50 fa_1_SUM_017:50 0.776107576
51 fa_1_SUM_017:51 0.776107576
52 fa_1_SUM_017:52 0.776107576
53 fa_1_SUM_017:53 0.776107576
54 fa_1_SUM_017:54 0.776107576
55 fa_1_SUM_017:55 0.776107576
56 fa_1_SUM_017:56 0.776107576
57 fa_1_SUM_017:57 0.776107576
58 fa_1_SUM_017:58 0.776107576
59 fa_1_SUM_017:59 0.776107576
60 fa_1_SUM_017:60 0.776107576
61 fa_1_SUM_017:61 0.776107576
62 fa_1_SUM_017:62 0.776107576
63 fa_1_SUM_017:63 0.776107576
64 fa_1_SUM_017:64 0.776107576
65 fa_1_SUM_017:65 0.776107576
66 fa_1_SUM_017:66 0.776107576
67 fa_1_SUM_017:67 0.776107576
68 fa_1_SUM_017:68 0.776107576
69 fa_1_SUM_017:69 0.776107576
70 fa_1_SUM_017:70 0.776107576
71 fa_1_SUM_017:71 0.776107576
72 fa_1_SUM_017:72 0.776107576
73 fa_1_SUM_017:73 0.776107576
74 fa_1_SUM_017:74 0.776107576
75 fa_1_SUM_017:75 0.776107576
76 fa_1_SUM_017:76 0.776107576
77 fa_1_SUM_017:77 0.776107576
78 fa_1_SUM_017:78 0.776107576
79 fa_1_SUM_017:79 0.776107576
80 fa_1_SUM_017:80 0.776107576
81 fa_1_SUM_017:81 0.776107576
82 fa_1_SUM_017:82 0.776107576
83 fa_1_SUM_017:83 0.776107576
84 fa_1_SUM_017:84 0.776107576
85 fa_1_SUM_017:85 0.776107576
86 fa_1_SUM_017:86 0.776107576
87 fa_1_SUM_017:87 0.776107576
88 fa_1_SUM_017:88 0.776107576
89 fa_1_SUM_017:89 0.776107576
90 fa_1_SUM_017:90 0.776107576
91 fa_1_SUM_017:91 0.776107576
92 fa_1_SUM_017:92 0.776107576
93 fa_1_SUM_017:93 0.776107576
94 fa_1_SUM_017:94 0.776107576
95 fa_1_SUM_017:95 0.776107576
96 fa_1_SUM_017:96 0.776107576
97 fa_1_SUM_017:97 0.776107576
98 fa_1_SUM_017:98 0.776107576
99 fa_1_SUM_017:99 0.776107576
100 fa_1_SUM_017:100 0.776107576
101 fa_1_SUM_017:101 0.776107576
102 fa_1_SUM_017:102 0.776107576
103 fa_1_SUM_017:103 0.776107576
104 fa_1_SUM_017:104 0.776107576
105 fa_1_SUM_017:105 0.776107576
106 fa_1_SUM_017:106 0.776107576
107 fa_1_SUM_017:107 0.776107576
108 fa_1_SUM_017:108 0.776107576
109 fa_1_SUM_017:109 0.776107576
110 fa_1_SUM_017:110 0.776107576
111 fa_1_SUM_017:111 0.776107576
112 fa_1_SUM_017:112 0.776107576
113 fa_1_SUM_017:113 0.776107576
114 fa_1_SUM_017:114 0.776107576
115 fa_1_SUM_017:115 0.776107576
116 fa_1_SUM_017:116 0.776107576
117 fa_1_SUM_017:117 0.776107576
118 fa_1_SUM_017:118 0.776107576
119 fa_1_SUM_017:119 0.776107576
120 fa_1_SUM_017:120 0.776107576
121 fa_1_SUM_017:121 0.776107576
122 fa_1_SUM_017:122 0.776107576
123 fa_1_SUM_017:123 0.776107576
124 fa_1_SUM_017:124 0.776107576
125 fa_1_SUM_017:125 0.776107576
126 fa_1_SUM_017:126 0.776107576
127 fa_1_SUM_017:127 0.776107576
128 fa_1_SUM_017:128 0.776107576
129 fa_1_SUM_017:129 0.776107576
130 fa_1_SUM_017:130 0.776107576
131 fa_1_SUM_017:131 0.776107576
132 fa_1_SUM_017:132 0.776107576
133 fa_1_SUM_017:133 0.776107576
134 fa_1_SUM_017:134 0.776107576
135 fa_1_SUM_017:135 0.776107576
136 fa_1_SUM_017:136 0.776107576
137 fa_1_SUM_017:137 0.776107576
138 fa_1_SUM_017:138 0.776107576
139 fa_1_SUM_017:139 0.776107576
140 fa_1_SUM_017:140 0.776107576
141 fa_1_SUM_017:141 0.776107576
142 fa_1_SUM_017:142 0.776107576
143 fa_1_SUM_017:143 0.776107576
144 fa_1_SUM_017:144 0.776107576
145 fa_1_SUM_017:145 0.776107576
146 fa_1_SUM_017:146 0.776107576
147 fa_1_SUM_017:147 0.776107576
148 fa_1_SUM_017:148 0.776107576
149 fa_1_SUM_017:149 0.776107576
150 fa_1_SUM_017:150 0.776107576
151 fa_1_SUM_017:151 0.776107576
152 fa_1_SUM_017:152 0.776107576
153 fa_1_SUM_017:153 0.776107576
154 fa_1_SUM_017:154 0.776107576
155 fa_1_SUM_017:155 0.776107576
156 fa_1_SUM_017:156 0.776107576
157 fa_1_SUM_017:157 0.776107576
158 fa_1_SUM_017:158 0.776107576
159 fa_1_SUM_017:159 0.776107576
160 fa_1_SUM_017:160 0.776107576
161 fa_1_SUM_017:161 0.776107576
162 fa_1_SUM_017:162 0.776107576
163 fa_1_SUM_017:163 0.776107576
164 fa_1_SUM_017:164 0.776107576
165 fa_1_SUM_017:165 0.776107576
166 fa_1_SUM_017:166 0.776107576
167 fa_1_SUM_017:167 0.776107576
168 fa_1_SUM_017:168 0.776107576
169 fa_1_SUM_017:169 0.776107576
170 fa_1_SUM_017:170 0.776107576
171 fa_1_SUM_017:171 0.776107576
172 fa_1_SUM_017:172 0.776107576
173 fa_1_SUM_017:173 0.776107576
174 fa_1_SUM_017:174 0.776107576
175 fa_1_SUM_017:175 0.388053788
*RES
1 u0:SUM fa_1_SUM_017:1 0
2 fa_1_SUM_017:1 fa_1_SUM_017:2 8.89657063
3 fa_1_SUM_017:2 fa_1_SUM_017:3 8.89657063
4 fa_1_SUM_017:3 fa_1_SUM_017:4 8.89657063
5 fa_1_SUM_017:4 fa_1_SUM_017:5 8.89657063
6 fa_1_SUM_017:5 fa_1_SUM_017:6 8.89657063
7 fa_1_SUM_017:6 fa_1_SUM_017:7 8.89657063
8 fa_1_SUM_017:7 fa_1_SUM_017:8 8.89657063
9 fa_1_SUM_017:8 fa_1_SUM_017:9 8.89657063
10 fa_1_SUM_017:9 fa_1_SUM_017:10 8.89657063
11 fa_1_SUM_017:10 fa_1_SUM_017:11 8.89657063
12 fa_1_SUM_017:11 fa_1_SUM_017:12 8.89657063
13 fa_1_SUM_017:12 fa_1_SUM_017:13 8.89657063
14 fa_1_SUM_017:13 fa_1_SUM_017:14 8.89657063
15 fa_1_SUM_017:14 fa_1_SUM_017:15 8.89657063
16 fa_1_SUM_017:15 fa_1_SUM_017:16 8.89657063
17 fa_1_SUM_017:16 fa_1_SUM_017:17 8.89657063
18 fa_1_SUM_017:17 fa_1_SUM_017:18 8.89657063
19 fa_1_SUM_017:18 fa_1_SUM_017:19 8.89657063
20 fa_1_SUM_017:19 fa_1_SUM_017:20 8.89657063
21 fa_1_SUM_017:20 fa_1_SUM_017:21 8.89657063
22 fa_1_SUM_017:21 fa_1_SUM_017:22 8.89657063
23 fa_1_SUM_017:22 fa_1_SUM_017:23 8.89657063
24 fa_1_SUM_017:23 fa_1_SUM_017:24 8.89657063
25 fa_1_SUM_017:24 fa_1_SUM_017:25 8.89657063
26 fa_1_SUM_017:25 fa_1_SUM_017:26 8.89657063
27 fa_1_SUM_017:26 fa_1_SUM_017:27 8.89657063
28 fa_1_SUM_017:27 fa_1_SUM_017:28 8.89657063
29 fa_1_SUM_017:28 fa_1_SUM_017:29 8.89657063
30 fa_1_SUM_017:29 fa_1_SUM_017:30 8.89657063
31 fa_1_SUM_017:30 fa_1_SUM_017:31 8.89657063
32 fa_1_SUM_017:31 fa_1_SUM_017:32 8.89657063
33 fa_1_SUM_017:32 fa_1_SUM_017:33 8.89657063
34 fa_1_SUM_017:33 fa_1_SUM_017:34 8.89657063
35 fa_1_SUM_017:34 fa_1_SUM_017:35 8.89657063
36 fa_1_SUM_017:35 fa_1_SUM_017:36 8.89657063
37 fa_1_SUM_017:36 fa_1_SUM_017:37 8.89657063
38 fa_1_SUM_017:37 fa_1_SUM_017:38 8.89657063
39 fa_1_SUM_017:38 fa_1_SUM_017:39 8.89657063
40 fa_1_SUM_017:39 fa_1_SUM_017:40 8.89657063
41 fa_1_SUM_017:40 fa_1_SUM_017:41 8.89657063
42 fa_1_SUM_017:41 fa_1_SUM_017:42 8.89657063
43 fa_1_SUM_017:42 fa_1_SUM_017:43 8.89657063
44 fa_1_SUM_017:43 fa_1_SUM_017:44 8.89657063
45 fa_1_SUM_017:44 fa_1_SUM_017:45 8.89657063
46 fa_1_SUM_017:45 fa_1_SUM_017:46 8.89657063
47 fa_1_SUM_017:46 fa_1_SUM_017:47 8.89657063
48 fa_1_SUM_017:47 fa_1_SUM_017:48 8.89657063
49 fa_1_SUM_017:48 fa_1_SUM_017:49 8.89657063
50 fa_1_SUM_017:49 fa_1_SUM_017:50 8.89657063
51 fa_1_SUM_017:50 fa_1_SUM_017:51 8.89657063
52 fa_1_SUM_017:51 fa_1_SUM_017:52 8.89657063
53 fa_1_SUM_017:52 fa_1_SUM_017:53 8.89657063
54 fa_1_SUM_017:53 fa_1_SUM_017:54 8.89657063
55 fa_1_SUM_017:54 fa_1_SUM_017:55 8.89657063
56 fa_1_SUM_017:55 fa_1_SUM_017:56 8.89657063
57 fa_1_SUM_017:56 fa_1_SUM_017:57 8.89657063
58 fa_1_SUM_017:57 fa_1_SUM_017:58 8.89657063
59 fa_1_SUM_017:58 fa_1_SUM_017:59 8.89657063
60 fa_1_SUM_017:59 fa_1_SUM_017:60 8.89657063
61 fa_1_SUM_017:60 fa_1_SUM_017:61 8.89657063
62 fa_1_SUM_017:61 fa_1_SUM_017:62 8.89657063
63 fa_1_SUM_017:62 fa_1_SUM_017:63 8.89657063
64 fa_1_SUM_017:63 fa_1_SUM_017:64 8.89657063
65 fa_1_SUM_017:64 fa_1_SUM_017:65 8.89657063
66 fa_1_SUM_017:65 fa_1_SUM_017:66 8.89657063
67 fa_1_SUM_017:66 fa_1_SUM_017:67 8.89657063
68 fa_1_SUM_017:67 fa_1_SUM_017:68 8.89657063
69 fa_1_SUM_017:68 fa_1_SUM_017:69 8.89657063
70 fa_1_SUM_017:69 fa_1_SUM_017:70 8.89657063
71 fa_1_SUM_017:70 fa_1_SUM_017:71 8.89657063
72 fa_1_SUM_017:71 fa_1_SUM_017:72 8.89657063
73 fa_1_SUM_017:72 fa_1_SUM_017:73 8.89657063
74 fa_1_SUM_017:73 fa_1_SUM_017:74 8.89657063
75 fa_1_SUM_017:74 fa_1_SUM_017:75 8.89657063
76 fa_1_SUM_017:75 fa_1_SUM_017:76 8.89657063
77 fa_1_SUM_017:76 fa_1_SUM_017:77 8.89657063
78 fa_1_SUM_017:77 fa_1_SUM_017:78 8.89657063
79 fa_1_SUM_017:78 fa_1_SUM_017:79 8.89657063
80 fa_1_SUM_017:79 fa_1_SUM_017:80 8.89657063
81 fa_1_SUM_017:80 fa_1_SUM_017:81 8.89657063
82 fa_1_SUM_017:81 fa_1_SUM_017:82 8.89657063
83 fa_1_SUM_017:82 fa_1_SUM_017:83 8.89657063
84 fa_1_SUM_017:83 fa_1_SUM_017:84 8.89657063
85 fa_1_SUM_017:84 fa_1_SUM_017:85 8.89657063
86 fa_1_SUM_017:85 fa_1_SUM_017:86 8.89657063
87 fa_1_SUM_017:86 fa_1_SUM_017:87 8.89657063
88 fa_1_SUM_017:87 fa_1_SUM_017:88 8.89657063
89 fa_1_SUM_017:88 fa_1_SUM_017:89 8.89657063
90 fa_1_SUM_017:89 fa_1_SUM_017:90 8.89657063
91 fa_1_SUM_017:90 fa_1_SUM_017:91 8.89657063
92 fa_1_SUM_017:91 fa_1_SUM_017:92 8.89657063
93 fa_1_SUM_017:92 fa_1_SUM_017:93 8.89657063
94 fa_1_SUM_017:93 fa_1_SUM_017:94 8.89657063
95 fa_1_SUM_017:94 fa_1_SUM_017:95 8.89657063
96 fa_1_SUM_017:95 fa_1_SUM_017:96 8.89657063
97 fa_1_SUM_017:96 fa_1_SUM_017:97 8.89657063
98 fa_1_SUM_017:97 fa_1_SUM_017:98 8.89657063
99 fa_1_SUM_017:98 fa_1_SUM_017:99 8.89657063
100 fa_1_SUM_017:99 fa_1_SUM_017:100 8.89657063
101 fa_1_SUM_017:100 fa_1_SUM_017:101 8.89657063
102 fa_1_SUM_017:101 fa_1_SUM_017:102 8.89657063
103 fa_1_SUM_017:102 fa_1_SUM_017:103 8.89657063
104 fa_1_SUM_017:103 fa_1_SUM_017:104 8.89657063
105 fa_1_SUM_017:104 fa_1_SUM_017:105 8.89657063
106 fa_1_SUM_017:105 fa_1_SUM_017:106 8.89657063
107 fa_1_SUM_017:106 fa_1_SUM_017:107 8.89657063
108 fa_1_SUM_017:107 fa_1_SUM_017:108 8.89657063
109 fa_1_SUM_017:108 fa_1_SUM_017:109 8.89657063
110 fa_1_SUM_017:109 fa_1_SUM_017:110 8.89657063
111 fa_1_SUM_017:110 fa_1_SUM_017:111 8.89657063
112 fa_1_SUM_017:111 fa_1_SUM_017:112 8.89657063
113 fa_1_SUM_017:112 fa_1_SUM_017:113 8.89657063
114 fa_1_SUM_017:113 fa_1_SUM_017:114 8.89657063
115 fa_1_SUM_017:114 fa_1_SUM_017:115 8.89657063
116 fa_1_SUM_017:115 fa_1_SUM_017:116 8.89657063
117 fa_1_SUM_017:116 fa_1_SUM_017:117 8.89657063
118 fa_1_SUM_017:117 fa_1_SUM_017:118 8.89657063
119 fa_1_SUM_017:118 fa_1_SUM_017:119 8.89657063
120 fa_1_SUM_017:119 fa_1_SUM_017:120 8.89657063
121 fa_1_SUM_017:120 fa_1_SUM_017:121 8.89657063
122 fa_1_SUM_017:121 fa_1_SUM_017:122 8.89657063
123 fa_1_SUM_017:122 fa_1_SUM_017:123 8.89657063
124 fa_1_SUM_017:123 fa_1_SUM_017:124 8.89657063
125 fa_1_SUM_017:124 fa_1_SUM_017:125 8.89657063
126 fa_1_SUM_017:125 fa_1_SUM_017:126 8.89657063
127 fa_1_SUM_017:126 fa_1_SUM_017:127 8.89657063
128 fa_1_SUM_017:127 fa_1_SUM_017:128 8.89657063
129 fa_1_SUM_017:128 fa_1_SUM_017:129 8.89657063
130 fa_1_SUM_017:129 fa_1_SUM_017:130 8.89657063
131 fa_1_SUM_017:130 fa_1_SUM_017:131 8.89657063
132 fa_1_SUM_017:131 fa_1_SUM_017:132 8.89657063
133 fa_1_SUM_017:132 fa_1_SUM_017:133 8.89657063
134 fa_1_SUM_017:133 fa_1_SUM_017:134 8.89657063
135 fa_1_SUM_017:134 fa_1_SUM_017:135 8.89657063
136 fa_1_SUM_017:135 fa_1_SUM_017:136 8.89657063
137 fa_1_SUM_017:136 fa_1_SUM_017:137 8.89657063
138 fa_1_SUM_017:137 fa_1_SUM_017:138 8.89657063
139 fa_1_SUM_017:138 fa_1_SUM_017:139 8.89657063
140 fa_1_SUM_017:139 fa_1_SUM_017:140 8.89657063
141 fa_1_SUM_017:140 fa_1_SUM_017:141 8.89657063
142 fa_1_SUM_017:141 fa_1_SUM_017:142 8.89657063
143 fa_1_SUM_017:142 fa_1_SUM_017:143 8.89657063
144 fa_1_SUM_017:143 fa_1_SUM_017:144 8.89657063
145 fa_1_SUM_017:144 fa_1_SUM_017:145 8.89657063
146 fa_1_SUM_017:145 fa_1_SUM_017:146 8.89657063
147 fa_1_SUM_017:146 fa_1_SUM_017:147 8.89657063
148 fa_1_SUM_017:147 fa_1_SUM_017:148 8.89657063
149 fa_1_SUM_017:148 fa_1_SUM_017:149 8.89657063
150 fa_1_SUM_017:149 fa_1_SUM_017:150 8.89657063
151 fa_1_SUM_017:150 fa_1_SUM_017:151 8.89657063
152 fa_1_SUM_017:151 fa_1_SUM_017:152 8.89657063
153 fa_1_SUM_017:152 fa_1_SUM_017:153 8.89657063
154 fa_1_SUM_017:153 fa_1_SUM_017:154 8.89657063
155 fa_1_SUM_017:154 fa_1_SUM_017:155 8.89657063
156 fa_1_SUM_017:155 fa_1_SUM_017:156 8.89657063
157 fa_1_SUM_017:156 fa_1_SUM_017:157 8.89657063
158 fa_1_SUM_017:157 fa_1_SUM_017:158 8.89657063
159 fa_1_SUM_017:158 fa_1_SUM_017:159 8.89657063
160 fa_1_SUM_017:159 fa_1_SUM_017:160 8.89657063
161 fa_1_SUM_017:160 fa_1_SUM_017:161 8.89657063
162 fa_1_SUM_017:161 fa_1_SUM_017:162 8.89657063
163 fa_1_SUM_017:162 fa_1_SUM_017:163 8.89657063
164 fa_1_SUM_017:163 fa_1_SUM_017:164 8.89657063
165 fa_1_SUM_017:164 fa_1_SUM_017:165 8.89657063
166 fa_1_SUM_017:165 fa_1_SUM_017:166 8.89657063
167 fa_1_SUM_017:166 fa_1_SUM_017:167 8.89657063
168 fa_1_SUM_017:167 fa_1_SUM_017:168 8.89657063
169 fa_1_SUM_017:168 fa_1_SUM_017:169 8.89657063
170 fa_1_SUM_017:169 fa_1_SUM_017:170 8.89657063
171 fa_1_SUM_017:170 fa_1_SUM_017:171 8.89657063
172 fa_1_SUM_017:171 fa_1_SUM_017:172 8.89657063
173 fa_1_SUM_017:172 fa_1_SUM_017:173 8.89657063
174 fa_1_SUM_017:173 fa_1_SUM_017:174 8.89657063
175 fa_1_SUM_017:174 fa_1_SUM_017:175 8.89657063
176 fa_1_SUM_017:175 u1:B 0
*END
