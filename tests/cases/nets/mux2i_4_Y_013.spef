// Written by abceff nets -seed 1
// Case net mux2i_4_Y_013: mux2i_4 Y driving a star of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "mux2i_4_Y_013"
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

*D_NET mux2i_4_Y_013 148.349404
*CONN
*I u0:Y O *D sky130_fd_sc_hd__mux2i_4
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 mux2i_4_Y_013:1 0.872643553
2 mux2i_4_Y_013:2 0.872643553
3 mux2i_4_Y_013:3 0.872643553
4 mux2i_4_Y_013:4 0.872643553
5 mux2i_4_Y_013:5 0.872643553
6 mux2i_4_Y_013:6 0.872643553
7 mux2i_4_Y_013:7 0.872643553
8 mux2i_4_Y_013:8 0.872643553
9 mux2i_4_Y_013:9 0.872643553
10 mux2i_4_Y_013:10 0.872643553
11 mux2i_4_Y_013:11 0.872643553
12 mux2i_4_Y_013:12 0.872643553
13 mux2i_4_Y_013:13 0.872643553
14 mux2i_4_Y_013:14 0.872643553
15 mux2i_4_Y_013:15 0.872643553
16 mux2i_4_Y_013:16 0.872643553
17 mux2i_4_Y_013:17 0.872643553
18 mux2i_4_Y_013:18 0.872643553
19 mux2i_4_Y_013:19 0.872643553
20 mux2i_4_Y_013:20 0.872643553
21 mux2i_4_Y_013:21 0.872643553
22 mux2i_4_Y_013:22 0.872643553
23 mux2i_4_Y_013:23 0.872643553
24 mux2i_4_Y_013:24 0.872643553
25 mux2i_4_Y_013:25 0.872643553
26 mux2i_4_Y_013:26 0.872643553
27 mux2i_4_Y_013:27 0.872643553
28 mux2i_4_Y_013:28 0.872643553
29 mux2i_4_Y_013:29 0.872643553
30 mux2i_4_Y_013:30 0.872643553
31 mux2i_4_Y_013:31 0.872643553
32 mux2i_4_Y_013:32 0.872643553
33 mux2i_4_Y_013:33 0.872643553
34 mux2i_4_Y_013:34 0.872643553
35 mux2i_4_Y_013:35 0.872643553
36 mux2i_4_Y_013:36 0.872643553
37 mux2i_4_Y_013:37 0.872643553
38 mux2i_4_Y_013:38 0.872643553
39 mux2i_4_Y_013:39 0.872643553
40 mux2i_4_Y_013:40 0.872643553
41 mux2i_4_Y_013:41 0.872643553
42 mux2i_4_Y_013:42 0.872643553
43 mux2i_4_Y_013:43 0.872643553
44 mux2i_4_Y_013:44 0.872643553
45 mux2i_4_Y_013:45 0.872643553
46 mux2i_4_Y_013:46 0.872643553
47 mux2i_4_Y_013:47 0.872643553
48 mux2i_4_Y_013:48 0.872643553
49 mux2i_4_Y_013:49 0.872643553
50 mux2i_4_Y_013:50 0.872643553
51 mux2i_4_Y_013:51 0.872643553
52 mux2i_4_Y_013:52 0.872643553
53 mux2i_4_Y_013:53 0.872643553
54 mux2i_4_Y_013:54 0.872643553
55 mux2i_4_Y_013:55 0.872643553
56 mux2i_4_Y_013:56 0.872643553
57 mux2i_4_Y_013:57 0.872643553
58 mux2i_4_Y_013:58 0.872643553
59 mux2i_4_Y_013:59 0.872643553
60 mux2i_4_Y_013:60 0.872643553
61 mux2i_4_Y_013:61 0.872643553
62 mux2i_4_Y_013:62 0.872643553
63 mux2i_4_Y_013:63 0.872643553
64 mux2i_4_Y_013:64 0.872643553
65 mux2i_4_Y_013:65 0.872643553
66 mux2i_4_Y_013:66 0.872643553
67 mux2i_4_Y_013:67 0.872643553
68 mux2i_4_Y_013:68 0.872643553
69 mux2i_4_Y_013:69 0.872643553
70 mux2i_4_Y_013:70 0.872643553
71 mux2i_4_Y_013:71 0.872643553
72 mux2i_4_Y_013:72 0.872643553
73 mux2i_4_Y_013:73 0.872643553
74 mux2i_4_Y_013:74 0.872643553
75 mux2i_4_Y_013:75 0.872643553
76 mux2i_4_Y_013:76 0.872643553
77 mux2i_4_Y_013:77 0.872643553
78 mux2i_4_Y_013:78 0.872643553
79 mux2i_4_Y_013:79 0.872643553
80 mux2i_4_Y_013:80 0.872643553
81 mux2i_4_Y_013:81 0.872643553
82 mux2i_4_Y_013:82 0.872643553
83 mux2i_4_Y_013:83 0.872643553
84 mux2i_4_Y_013:84 0.872643553
85 mux2i_4_Y_013:85 0.872643553
86 mux2i_4_Y_013:86 0.436321776
87 mux2i_4_Y_013:87 0.872643553
88 mux2i_4_Y_013:88 0.872643553
89 mux2i_4_Y_013:89 0.872643553
90 mux2i_4_Y_013:90 0.872643553
91 mux2i_4_Y_013:91 0.872643553
92 mux2i_4_Y_013:92 0.872643553
93 mux2i_4_Y_013:93 0.872643553
94 mux2i_4_Y_013:94 0.872643553
95 mux2i_4_Y_013:95 0.872643553
96 mux2i_4_Y_013:96 0.872643553
97 mux2i_4_Y_013:97 0.872643553
98 mux2i_4_Y_013:98 0.872643553
99 mux2i_4_Y_013:99 0.872643553
100 mux2i_4_Y_013:100 0.872643553
101 mux2i_4_Y_013:101 0.872643553
102 mux2i_4_Y_013:102 0.872643553
103 mux2i_4_Y_013:103 0.872643553
104 mux2i_4_Y_013:104 0.872643553
105 mux2i_4_Y_013:105 0.872643553
106 mux2i_4_Y_013:106 0.872643553
107 mux2i_4_Y_013:107 0.872643553
108 mux2i_4_Y_013:108 0.872643553
109 mux2i_4_Y_013:109 0.872643553
110 mux2i_4_Y_013:110 0.872643553
111 mux2i_4_Y_013:111 0.872643553
112 mux2i_4_Y_013:112 0.872643553
113 mux2i_4_Y_013:113 0.872643553
114 mux2i_4_Y_013:114 0.872643553
115 mux2i_4_Y_013:115 0.872643553
116 mux2i_4_Y_013:116 0.872643553
117 mux2i_4_Y_013:117 0.872643553
118 mux2i_4_Y_013:118 0.872643553
119 mux2i_4_Y_013:119 0.872643553
120 mux2i_4_Y_013:120 0.872643553
121 mux2i_4_Y_013:121 0.872643553
122 mux2i_4_Y_013:122 0.872643553
123 mux2i_4_Y_013:123 0.872643553
124 mux2i_4_Y_013:124 0.872643553
125 mux2i_4_Y_013:125 0.872643553
126 mux2i_4_Y_013:126 0.872643553
127 mux2i_4_Y_013:127 0.872643553
128 mux2i_4_Y_013:128 0.872643553
129 mux2i_4_Y_013:129 0.872643553
130 mux2i_4_Y_013:130 0.872643553
131 mux2i_4_Y_013:131 0.872643553
132 mux2i_4_Y_013:132 0.872643553
133 mux2i_4_Y_013:133 0.872643553
134 mux2i_4_Y_013:134 0.872643553
135 mux2i_4_Y_013:135 0.872643553
136 mux2i_4_Y_013:136 0.872643553
137 mux2i_4_Y_013:137 0.872643553
138 mux2i_4_Y_013:138 0.872643553
139 mux2i_4_Y_013:139 0.872643553
140 mux2i_4_Y_013:140 0.872643553
141 mux2i_4_Y_013:141 0.872643553
142 mux2i_4_Y_013:142 0.872643553
143 mux2i_4_Y_013:143 0.872643553
144 mux2i_4_Y_013:144 0.872643553
145 mux2i_4_Y_013:145 0.872643553
146 mux2i_4_Y_013:146 0.872643553
147 mux2i_4_Y_013:147 0.872643553
148 mux2i_4_Y_013:148 0.872643553
149 mux2i_4_Y_013:149 0.872643553
150 mux2i_4_Y_013:150 0.872643553
151 mux2i_4_Y_013:151 0.872643553
152 mux2i_4_Y_013:152 0.872643553
153 mux2i_4_Y_013:153 0.872643553
154 mux2i_4_Y_013:154 0.872643553
155 mux2i_4_Y_013:155 0.872643553
156 mux2i_4_Y_013:156 0.872643553
157 mux2i_4_Y_013:157 0.872643553
158 mux2i_4_Y_013:158 0.872643553
159 mux2i_4_Y_013:159 0.872643553
160 mux2i_4_Y_013:160 0.872643553
161 mux2i_4_Y_013:161 0.872643553
162 mux2i_4_Y_013:162 0.872643553
163 mux2i_4_Y_013:163 0.872643553
164 mux2i_4_Y_013:164 0.872643553
165 mux2i_4_Y_013:165 0.872643553
166 mux2i_4_Y_013:166 0.872643553
167 mux2i_4_Y_013:167 0.872643553
168 mux2i_4_Y_013:168 0.872643553
169 mux2i_4_Y_013:169 0.872643553
170 mux2i_4_Y_013:170 0.872643553
171 mux2i_4_Y_013:171 0.436321776
*RES
1 u0:Y mux2i_4_Y_013:1 0
2 mux2i_4_Y_013:1 mux2i_4_Y_013:2 749.357162
3 mux2i_4_Y_013:2 mux2i_4_Y_013:3 749.357162
4 mux2i_4_Y_013:3 mux2i_4_Y_013:4 749.357162
5 mux2i_4_Y_013:4 mux2i_4_Y_013:5 749.357162
6 mux2i_4_Y_013:5 mux2i_4_Y_013:6 749.357162
7 mux2i_4_Y_013:6 mux2i_4_Y_013:7 749.357162
8 mux2i_4_Y_013:7 mux2i_4_Y_013:8 749.357162
9 mux2i_4_Y_013:8 mux2i_4_Y_013:9 749.357162
10 mux2i_4_Y_013:9 mux2i_4_Y_013:10 749.357162
11 mux2i_4_Y_013:10 mux2i_4_Y_013:11 749.357162
12 mux2i_4_Y_013:11 mux2i_4_Y_013:12 749.357162
13 mux2i_4_Y_013:12 mux2i_4_Y_013:13 749.357162
14 mux2i_4_Y_013:13 mux2i_4_Y_013:14 749.357162
15 mux2i_4_Y_013:14 mux2i_4_Y_013:15 749.357162
16 mux2i_4_Y_013:15 mux2i_4_Y_013:16 749.357162
17 mux2i_4_Y_013:16 mux2i_4_Y_013:17 749.357162
18 mux2i_4_Y_013:17 mux2i_4_Y_013:18 749.357162
19 mux2i_4_Y_013:18 mux2i_4_Y_013:19 749.357162
20 mux2i_4_Y_013:19 mux2i_4_Y_013:20 749.357162
21 mux2i_4_Y_013:20 mux2i_4_Y_013:21 749.357162
22 mux2i_4_Y_013:21 mux2i_4_Y_013:22 749.357162
23 mux2i_4_Y_013:22 mux2i_4_Y_013:23 749.357162
24 mux2i_4_Y_013:23 mux2i_4_Y_013:24 749.357162
25 mux2i_4_Y_013:24 mux2i_4_Y_013:25 749.357162
26 mux2i_4_Y_013:25 mux2i_4_Y_013:26 749.357162
27 mux2i_4_Y_013:26 mux2i_4_Y_013:27 749.357162
28 mux2i_4_Y_013:27 mux2i_4_Y_013:28 749.357162
29 mux2i_4_Y_013:28 mux2i_4_Y_013:29 749.357162
30 mux2i_4_Y_013:29 mux2i_4_Y_013:30 749.357162
31 mux2i_4_Y_013:30 mux2i_4_Y_013:31 749.357162
32 mux2i_4_Y_013:31 mux2i_4_Y_013:32 749.357162
33 mux2i_4_Y_013:32 mux2i_4_Y_013:33 749.357162
34 mux2i_4_Y_013:33 mux2i_4_Y_013:34 749.357162
35 mux2i_4_Y_013:34 mux2i_4_Y_013:35 749.357162
36 mux2i_4_Y_013:35 mux2i_4_Y_013:36 749.357162
37 mux2i_4_Y_013:36 mux2i_4_Y_013:37 749.357162
38 mux2i_4_Y_013:37 mux2i_4_Y_013:38 749.357162
39 mux2i_4_Y_013:38 mux2i_4_Y_013:39 749.357162
40 mux2i_4_Y_013:39 mux2i_4_Y_013:40 749.357162
41 mux2i_4_Y_013:40 mux2i_4_Y_013:41 749.357162
42 mux2i_4_Y_013:41 mux2i_4_Y_013:42 749.357162
43 mux2i_4_Y_013:42 mux2i_4_Y_013:43 749.357162
44 mux2i_4_Y_013:43 mux2i_4_Y_013:44 749.357162
45 mux2i_4_Y_013:44 mux2i_4_Y_013:45 749.357162
46 mux2i_4_Y_013:45 mux2i_4_Y_013:46 749.357162
47 mux2i_4_Y_013:46 mux2i_4_Y_013:47 749.357162
48 mux2i_4_Y_013:47 mux2i_4_Y_013:48 749.357162
49 mux2i_4_Y_013:48 mux2i_4_Y_013:49 749.357162
50 mux2i_4_Y_013:49 mux2i_4_Y_013:50 749.357162
51 mux2i_4_Y_013:50 mux2i_4_Y_013:51 749.357162
52 mux2i_4_Y_013:51 mux2i_4_Y_013:52 749.357162
53 mux2i_4_Y_013:52 mux2i_4_Y_013:53 749.357162
54 mux2i_4_Y_013:53 mux2i_4_Y_013:54 749.357162
55 mux2i_4_Y_013:54 mux2i_4_Y_013:55 749.357162
56 mux2i_4_Y_013:55 mux2i_4_Y_013:56 749.357162
57 mux2i_4_Y_013:56 mux2i_4_Y_013:57 749.357162
58 mux2i_4_Y_013:57 mux2i_4_Y_013:58 749.357162
59 mux2i_4_Y_013:58 mux2i_4_Y_013:59 749.357162
60 mux2i_4_Y_013:59 mux2i_4_Y_013:60 749.357162
61 mux2i_4_Y_013:60 mux2i_4_Y_013:61 749.357162
62 mux2i_4_Y_013:61 mux2i_4_Y_013:62 749.357162
63 mux2i_4_Y_013:62 mux2i_4_Y_013:63 749.357162
64 mux2i_4_Y_013:63 mux2i_4_Y_013:64 749.357162
65 mux2i_4_Y_013:64 mux2i_4_Y_013:65 749.357162
66 mux2i_4_Y_013:65 mux2i_4_Y_013:66 749.357162
67 mux2i_4_Y_013:66 mux2i_4_Y_013:67 749.357162
68 mux2i_4_Y_013:67 mux2i_4_Y_013:68 749.357162
69 mux2i_4_Y_013:68 mux2i_4_Y_013:69 749.357162
70 mux2i_4_Y_013:69 mux2i_4_Y_013:70 749.357162
71 mux2i_4_Y_013:70 mux2i_4_Y_013:71 749.357162
72 mux2i_4_Y_013:71 mux2i_4_Y_013:72 749.357162
73 mux2i_4_Y_013:72 mux2i_4_Y_013:73 749.357162
74 mux2i_4_Y_013:73 mux2i_4_Y_013:74 749.357162
75 mux2i_4_Y_013:74 mux2i_4_Y_013:75 749.357162
76 mux2i_4_Y_013:75 mux2i_4_Y_013:76 749.357162
77 mux2i_4_Y_013:76 mux2i_4_Y_013:77 749.357162
78 mux2i_4_Y_013:77 mux2i_4_Y_013:78 749.357162
79 mux2i_4_Y_013:78 mux2i_4_Y_013:79 749.357162
80 mux2i_4_Y_013:79 mux2i_4_Y_013:80 749.357162
81 mux2i_4_Y_013:80 mux2i_4_Y_013:81 749.357162
82 mux2i_4_Y_013:81 mux2i_4_Y_013:82 749.357162
83 mux2i_4_Y_013:82 mux2i_4_Y_013:83 749.357162
84 mux2i_4_Y_013:83 mux2i_4_Y_013:84 749.357162
85 mux2i_4_Y_013:84 mux2i_4_Y_013:85 749.357162
86 mux2i_4_Y_013:85 mux2i_4_Y_013:86 749.357162
87 mux2i_4_Y_013:86 u1:A 0
88 mux2i_4_Y_013:1 mux2i_4_Y_013:87 749.357162
89 mux2i_4_Y_013:87 mux2i_4_Y_013:88 749.357162
90 mux2i_4_Y_013:88 mux2i_4_Y_013:89 749.357162
91 mux2i_4_Y_013:89 mux2i_4_Y_013:90 749.357162
92 mux2i_4_Y_013:90 mux2i_4_Y_013:91 749.357162
93 mux2i_4_Y_013:91 mux2i_4_Y_013:92 749.357162
94 mux2i_4_Y_013:92 mux2i_4_Y_013:93 749.357162
95 mux2i_4_Y_013:93 mux2i_4_Y_013:94 749.357162
96 mux2i_4_Y_013:94 mux2i_4_Y_013:95 749.357162
97 mux2i_4_Y_013:95 mux2i_4_Y_013:96 749.357162
98 mux2i_4_Y_013:96 mux2i_4_Y_013:97 749.357162
99 mux2i_4_Y_013:97 mux2i_4_Y_013:98 749.357162
100 mux2i_4_Y_013:98 mux2i_4_Y_013:99 749.357162
101 mux2i_4_Y_013:99 mux2i_4_Y_013:100 749.357162
102 mux2i_4_Y_013:100 mux2i_4_Y_013:101 749.357162
103 mux2i_4_Y_013:101 mux2i_4_Y_013:102 749.357162
104 mux2i_4_Y_013:102 mux2i_4_Y_013:103 749.357162
105 mux2i_4_Y_013:103 mux2i_4_Y_013:104 749.357162
106 mux2i_4_Y_013:104 mux2i_4_Y_013:105 749.357162
107 mux2i_4_Y_013:105 mux2i_4_Y_013:106 749.357162
108 mux2i_4_Y_013:106 mux2i_4_Y_013:107 749.357162
109 mux2i_4_Y_013:107 mux2i_4_Y_013:108 749.357162
110 mux2i_4_Y_013:108 mux2i_4_Y_013:109 749.357162
111 mux2i_4_Y_013:109 mux2i_4_Y_013:110 749.357162
112 mux2i_4_Y_013:110 mux2i_4_Y_013:111 749.357162
113 mux2i_4_Y_013:111 mux2i_4_Y_013:112 749.357162
114 mux2i_4_Y_013:112 mux2i_4_Y_013:113 749.357162
115 mux2i_4_Y_013:113 mux2i_4_Y_013:114 749.357162
116 mux2i_4_Y_013:114 mux2i_4_Y_013:115 749.357162
117 mux2i_4_Y_013:115 mux2i_4_Y_013:116 749.357162
118 mux2i_4_Y_013:116 mux2i_4_Y_013:117 749.357162
119 mux2i_4_Y_013:117 mux2i_4_Y_013:118 749.357162
120 mux2i_4_Y_013:118 mux2i_4_Y_013:119 749.357162
121 mux2i_4_Y_013:119 mux2i_4_Y_013:120 749.357162
122 mux2i_4_Y_013:120 mux2i_4_Y_013:121 749.357162
123 mux2i_4_Y_013:121 mux2i_4_Y_013:122 749.357162
124 mux2i_4_Y_013:122 mux2i_4_Y_013:123 749.357162
125 mux2i_4_Y_013:123 mux2i_4_Y_013:124 749.357162
126 mux2i_4_Y_013:124 mux2i_4_Y_013:125 749.357162
127 mux2i_4_Y_013:125 mux2i_4_Y_013:126 749.357162
128 mux2i_4_Y_013:126 mux2i_4_Y_013:127 749.357162
129 mux2i_4_Y_013:127 mux2i_4_Y_013:128 749.357162
130 mux2i_4_Y_013:128 mux2i_4_Y_013:129 749.357162
131 mux2i_4_Y_013:129 mux2i_4_Y_013:130 749.357162
132 mux2i_4_Y_013:130 mux2i_4_Y_013:131 749.357162
133 mux2i_4_Y_013:131 mux2i_4_Y_013:132 749.357162
134 mux2i_4_Y_013:132 mux2i_4_Y_013:133 749.357162
135 mux2i_4_Y_013:133 mux2i_4_Y_013:134 749.357162
136 mux2i_4_Y_013:134 mux2i_4_Y_013:135 749.357162
137 mux2i_4_Y_013:135 mux2i_4_Y_013:136 749.357162
138 mux2i_4_Y_013:136 mux2i_4_Y_013:137 749.357162
139 mux2i_4_Y_013:137 mux2i_4_Y_013:138 749.357162
140 mux2i_4_Y_013:138 mux2i_4_Y_013:139 749.357162
141 mux2i_4_Y_013:139 mux2i_4_Y_013:140 749.357162
142 mux2i_4_Y_013:140 mux2i_4_Y_013:141 749.357162
143 mux2i_4_Y_013:141 mux2i_4_Y_013:142 749.357162
144 mux2i_4_Y_013:142 mux2i_4_Y_013:143 749.357162
145 mux2i_4_Y_013:143 mux2i_4_Y_013:144 749.357162
146 mux2i_4_Y_013:144 mux2i_4_Y_013:145 749.357162
147 mux2i_4_Y_013:145 mux2i_4_Y_013:146 749.357162
148 mux2i_4_Y_013:146 mux2i_4_Y_013:147 749.357162
149 mux2i_4_Y_013:147 mux2i_4_Y_013:148 749.357162
150 mux2i_4_Y_013:148 mux2i_4_Y_013:149 749.357162
151 mux2i_4_Y_013:149 mux2i_4_Y_013:150 749.357162
152 mux2i_4_Y_013:150 mux2i_4_Y_013:151 749.357162
153 mux2i_4_Y_013:151 mux2i_4_Y_013:152 749.357162
154 mux2i_4_Y_013:152 mux2i_4_Y_013:153 749.357162
155 mux2i_4_Y_013:153 mux2i_4_Y_013:154 749.357162
156 mux2i_4_Y_013:154 mux2i_4_Y_013:155 749.357162
157 mux2i_4_Y_013:155 mux2i_4_Y_013:156 749.357162
158 mux2i_4_Y_013:156 mux2i_4_Y_013:157 749.357162
159 mux2i_4_Y_013:157 mux2i_4_Y_013:158 749.357162
160 mux2i_4_Y_013:158 mux2i_4_Y_013:159 749.357162
161 mux2i_4_Y_013:159 mux2i_4_Y_013:160 749.357162
162 mux2i_4_Y_013:160 mux2i_4_Y_013:161 749.357162
163 mux2i_4_Y_013:161 mux2i_4_Y_013:162 749.357162
164 mux2i_4_Y_013:162 mux2i_4_Y_013:163 749.357162
165 mux2i_4_Y_013:163 mux2i_4_Y_013:164 749.357162
166 mux2i_4_Y_013:164 mux2i_4_Y_013:165 749.357162
167 mux2i_4_Y_013:165 mux2i_4_Y_013:166 749.357162
168 mux2i_4_Y_013:166 mux2i_4_Y_013:167 749.357162
169 mux2i_4_Y_013:167 mux2i_4_Y_013:168 749.357162
170 mux2i_4_Y_013:168 mux2i_4_Y_013:169 749.357162
171 mux2i_4_Y_013:169 mux2i_4_Y_013:170 749.357162
172 mux2i_4_Y_013:170 mux2i_4_Y_013:171 749.357162
173 mux2i_4_Y_013:171 u2:A 0
*END
