// Written by abceff nets -seed 1
// Case net mux2i_4_Y_014: mux2i_4 Y driving a htree of fanout 8 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "mux2i_4_Y_014"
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

*D_NET mux2i_4_Y_014 149.767525
*CONN
*I u0:Y O *D sky130_fd_sc_hd__mux2i_4
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*I u3:A I *D sky130_fd_sc_hd__nand2_1
*I u4:B I *D sky130_fd_sc_hd__xnor2_1
*I u5:A I *D sky130_fd_sc_hd__xnor2_1
*I u6:A I *D sky130_fd_sc_hd__xnor2_1
*I u7:A I *D sky130_fd_sc_hd__nand2_1
*I u8:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 mux2i_4_Y_014:1 0.430366451
2 mux2i_4_Y_014:2 0.860732902
3 mux2i_4_Y_014:3 0.860732902
4 mux2i_4_Y_014:4 0.860732902
5 mux2i_4_Y_014:5 0.860732902
6 mux2i_4_Y_014:6 0.860732902
7 mux2i_4_Y_014:7 0.860732902
8 mux2i_4_Y_014:8 0.860732902
9 mux2i_4_Y_014:9 0.860732902
10 mux2i_4_Y_014:10 0.860732902
11 mux2i_4_Y_014:11 0.860732902
12 mux2i_4_Y_014:12 0.860732902
13 mux2i_4_Y_014:13 0.860732902
14 mux2i_4_Y_014:14 0.860732902
15 mux2i_4_Y_014:15 0.860732902
16 mux2i_4_Y_014:16 0.860732902
17 mux2i_4_Y_014:17 0.860732902
18 mux2i_4_Y_014:18 0.860732902
19 mux2i_4_Y_014:19 0.860732902
20 mux2i_4_Y_014:20 0.860732902
21 mux2i_4_Y_014:21 0.860732902
22 mux2i_4_Y_014:22 0.860732902
23 mux2i_4_Y_014:23 0.860732902
24 mux2i_4_Y_014:24 0.860732902
25 mux2i_4_Y_014:25 0.860732902
26 mux2i_4_Y_014:26 0.860732902
27 mux2i_4_Y_014:27 0.860732902
28 mux2i_4_Y_014:28 0.860732902
29 mux2i_4_Y_014:29 0.860732902
30 mux2i_4_Y_014:30 1.26240826
31 mux2i_4_Y_014:31 0.832041806
32 mux2i_4_Y_014:32 0.832041806
33 mux2i_4_Y_014:33 0.832041806
34 mux2i_4_Y_014:34 0.832041806
35 mux2i_4_Y_014:35 0.832041806
36 mux2i_4_Y_014:36 0.832041806
37 mux2i_4_Y_014:37 0.832041806
38 mux2i_4_Y_014:38 0.832041806
39 mux2i_4_Y_014:39 0.832041806
40 mux2i_4_Y_014:40 0.832041806
41 mux2i_4_Y_014:41 0.832041806
42 mux2i_4_Y_014:42 0.832041806
43 mux2i_4_Y_014:43 0.832041806
44 mux2i_4_Y_014:44 0.832041806
45 mux2i_4_Y_014:45 1.24806271
46 mux2i_4_Y_014:46 0.832041806
47 mux2i_4_Y_014:47 0.832041806
48 mux2i_4_Y_014:48 0.832041806
49 mux2i_4_Y_014:49 0.832041806
50 mux2i_4_Y_014:50 0.832041806
51 mux2i_4_Y_014:51 0.832041806
52 mux2i_4_Y_014:52 0.832041806
53 mux2i_4_Y_014:53 0.832041806
54 mux2i_4_Y_014:54 0.832041806
55 mux2i_4_Y_014:55 0.832041806
56 mux2i_4_Y_014:56 0.832041806
57 mux2i_4_Y_014:57 0.832041806
58 mux2i_4_Y_014:58 0.832041806
59 mux2i_4_Y_014:59 0.832041806
60 mux2i_4_Y_014:60 1.1960601
61 mux2i_4_Y_014:61 0.780039193
62 mux2i_4_Y_014:62 0.780039193
63 mux2i_4_Y_014:63 0.780039193
64 mux2i_4_Y_014:64 0.780039193
65 mux2i_4_Y_014:65 0.780039193
66 mux2i_4_Y_014:66 0.780039193
67 mux2i_4_Y_014:67 0.780039193
68 mux2i_4_Y_014:68 0.390019596
69 mux2i_4_Y_014:69 0.780039193
70 mux2i_4_Y_014:70 0.780039193
71 mux2i_4_Y_014:71 0.780039193
72 mux2i_4_Y_014:72 0.780039193
73 mux2i_4_Y_014:73 0.780039193
74 mux2i_4_Y_014:74 0.780039193
75 mux2i_4_Y_014:75 0.780039193
76 mux2i_4_Y_014:76 0.390019596
77 mux2i_4_Y_014:77 0.832041806
78 mux2i_4_Y_014:78 0.832041806
79 mux2i_4_Y_014:79 0.832041806
80 mux2i_4_Y_014:80 0.832041806
81 mux2i_4_Y_014:81 0.832041806
82 mux2i_4_Y_014:82 0.832041806
83 mux2i_4_Y_014:83 0.832041806
84 mux2i_4_Y_014:84 0.832041806
85 mux2i_4_Y_014:85 0.832041806
86 mux2i_4_Y_014:86 0.832041806
87 mux2i_4_Y_014:87 0.832041806
88 mux2i_4_Y_014:88 0.832041806
89 mux2i_4_Y_014:89 0.832041806
90 mux2i_4_Y_014:90 0.832041806
91 mux2i_4_Y_014:91 1.1960601
92 mux2i_4_Y_014:92 0.780039193
93 mux2i_4_Y_014:93 0.780039193
94 mux2i_4_Y_014:94 0.780039193
95 mux2i_4_Y_014:95 0.780039193
96 mux2i_4_Y_014:96 0.780039193
97 mux2i_4_Y_014:97 0.780039193
98 mux2i_4_Y_014:98 0.780039193
99 mux2i_4_Y_014:99 0.390019596
100 mux2i_4_Y_014:100 0.780039193
101 mux2i_4_Y_014:101 0.780039193
102 mux2i_4_Y_014:102 0.780039193
103 mux2i_4_Y_014:103 0.780039193
104 mux2i_4_Y_014:104 0.780039193
105 mux2i_4_Y_014:105 0.780039193
106 mux2i_4_Y_014:106 0.780039193
107 mux2i_4_Y_014:107 0.390019596
108 mux2i_4_Y_014:108 0.832041806
109 mux2i_4_Y_014:109 0.832041806
110 mux2i_4_Y_014:110 0.832041806
111 mux2i_4_Y_014:111 0.832041806
112 mux2i_4_Y_014:112 0.832041806
113 mux2i_4_Y_014:113 0.832041806
114 mux2i_4_Y_014:114 0.832041806
115 mux2i_4_Y_014:115 0.832041806
116 mux2i_4_Y_014:116 0.832041806
117 mux2i_4_Y_014:117 0.832041806
118 mux2i_4_Y_014:118 0.832041806
119 mux2i_4_Y_014:119 0.832041806
120 mux2i_4_Y_014:120 0.832041806
121 mux2i_4_Y_014:121 0.832041806
122 mux2i_4_Y_014:122 1.24806271
123 mux2i_4_Y_014:123 0.832041806
124 mux2i_4_Y_014:124 0.832041806
125 mux2i_4_Y_014:125 0.832041806
126 mux2i_4_Y_014:126 0.832041806
127 mux2i_4_Y_014:127 0.832041806
128 mux2i_4_Y_014:128 0.832041806
129 mux2i_4_Y_014:129 0.832041806
130 mux2i_4_Y_014:130 0.832041806
131 mux2i_4_Y_014:131 0.832041806
132 mux2i_4_Y_014:132 0.832041806
133 mux2i_4_Y_014:133 0.832041806
134 mux2i_4_Y_014:134 0.832041806
135 mux2i_4_Y_014:135 0.832041806
136 mux2i_4_Y_014:136 0.832041806
137 mux2i_4_Y_014:137 1.1960601
138 mux2i_4_Y_014:138 0.780039193
139 mux2i_4_Y_014:139 0.780039193
140 mux2i_4_Y_014:140 0.780039193
141 mux2i_4_Y_014:141 0.780039193
142 mux2i_4_Y_014:142 0.780039193
143 mux2i_4_Y_014:143 0.780039193
144 mux2i_4_Y_014:144 0.780039193
145 mux2i_4_Y_014:145 0.390019596
146 mux2i_4_Y_014:146 0.780039193
147 mux2i_4_Y_014:147 0.780039193
148 mux2i_4_Y_014:148 0.780039193
149 mux2i_4_Y_014:149 0.780039193
150 mux2i_4_Y_014:150 0.780039193
151 mux2i_4_Y_014:151 0.780039193
152 mux2i_4_Y_014:152 0.780039193
153 mux2i_4_Y_014:153 0.390019596
154 mux2i_4_Y_014:154 0.832041806
155 mux2i_4_Y_014:155 0.832041806
156 mux2i_4_Y_014:156 0.832041806
157 mux2i_4_Y_014:157 0.832041806
158 mux2i_4_Y_014:158 0.832041806
159 mux2i_4_Y_014:159 0.832041806
160 mux2i_4_Y_014:160 0.832041806
161 mux2i_4_Y_014:161 0.832041806
162 mux2i_4_Y_014:162 0.832041806
163 mux2i_4_Y_014:163 0.832041806
164 mux2i_4_Y_014:164 0.832041806
165 mux2i_4_Y_014:165 0.832041806
166 mux2i_4_Y_014:166 0.832041806
167 mux2i_4_Y_014:167 0.832041806
168 mux2i_4_Y_014:168 1.1960601
169 mux2i_4_Y_014:169 0.780039193
170 mux2i_4_Y_014:170 0.780039193
171 mux2i_4_Y_014:171 0.780039193
172 mux2i_4_Y_014:172 0.780039193
173 mux2i_4_Y_014:173 0.780039193
174 mux2i_4_Y_014:174 0.780039193
175 mux2i_4_Y_014:175 0.780039193
176 mux2i_4_Y_014:176 0.390019596
177 mux2i_4_Y_014:177 0.780039193
178 mux2i_4_Y_014:178 0.780039193
179 mux2i_4_Y_014:179 0.780039193
180 mux2i_4_Y_014:180 0.780039193
181 mux2i_4_Y_014:181 0.780039193
182 mux2i_4_Y_014:182 0.780039193
183 mux2i_4_Y_014:183 0.780039193
184 mux2i_4_Y_014:184 0.390019596
*RES
1 u0:Y mux2i_4_Y_014:1 0
2 mux2i_4_Y_014:1 mux2i_4_Y_014:2 739.129238
3 mux2i_4_Y_014:2 mux2i_4_Y_014:3 739.129238
4 mux2i_4_Y_014:3 mux2i_4_Y_014:4 739.129238
5 mux2i_4_Y_014:4 mux2i_4_Y_014:5 739.129238
6 mux2i_4_Y_014:5 mux2i_4_Y_014:6 739.129238
7 mux2i_4_Y_014:6 mux2i_4_Y_014:7 739.129238
8 mux2i_4_Y_014:7 mux2i_4_Y_014:8 739.129238
9 mux2i_4_Y_014:8 mux2i_4_Y_014:9 739.129238
10 mux2i_4_Y_014:9 mux2i_4_Y_014:10 739.129238
11 mux2i_4_Y_014:10 mux2i_4_Y_014:11 739.129238
12 mux2i_4_Y_014:11 mux2i_4_Y_014:12 739.129238
13 mux2i_4_Y_014:12 mux2i_4_Y_014:13 739.129238
14 mux2i_4_Y_014:13 mux2i_4_Y_014:14 739.129238
15 mux2i_4_Y_014:14 mux2i_4_Y_014:15 739.129238
16 mux2i_4_Y_014:15 mux2i_4_Y_014:16 739.129238
17 mux2i_4_Y_014:16 mux2i_4_Y_014:17 739.129238
18 mux2i_4_Y_014:17 mux2i_4_Y_014:18 739.129238
19 mux2i_4_Y_014:18 mux2i_4_Y_014:19 739.129238
20 mux2i_4_Y_014:19 mux2i_4_Y_014:20 739.129238
21 mux2i_4_Y_014:20 mux2i_4_Y_014:21 739.129238
22 mux2i_4_Y_014:21 mux2i_4_Y_014:22 739.129238
23 mux2i_4_Y_014:22 mux2i_4_Y_014:23 739.129238
24 mux2i_4_Y_014:23 mux2i_4_Y_014:24 739.129238
25 mux2i_4_Y_014:24 mux2i_4_Y_014:25 739.129238
26 mux2i_4_Y_014:25 mux2i_4_Y_014:26 739.129238
27 mux2i_4_Y_014:26 mux2i_4_Y_014:27 739.129238
28 mux2i_4_Y_014:27 mux2i_4_Y_014:28 739.129238
29 mux2i_4_Y_014:28 mux2i_4_Y_014:29 739.129238
30 mux2i_4_Y_014:29 mux2i_4_Y_014:30 739.129238
31 mux2i_4_Y_014:30 mux2i_4_Y_014:31 714.491597
32 mux2i_4_Y_014:31 mux2i_4_Y_014:32 714.491597
33 mux2i_4_Y_014:32 mux2i_4_Y_014:33 714.491597
34 mux2i_4_Y_014:33 mux2i_4_Y_014:34 714.491597
35 mux2i_4_Y_014:34 mux2i_4_Y_014:35 714.491597
36 mux2i_4_Y_014:35 mux2i_4_Y_014:36 714.491597
37 mux2i_4_Y_014:36 mux2i_4_Y_014:37 714.491597
38 mux2i_4_Y_014:37 mux2i_4_Y_014:38 714.491597
39 mux2i_4_Y_014:38 mux2i_4_Y_014:39 714.491597
40 mux2i_4_Y_014:39 mux2i_4_Y_014:40 714.491597
41 mux2i_4_Y_014:40 mux2i_4_Y_014:41 714.491597
42 mux2i_4_Y_014:41 mux2i_4_Y_014:42 714.491597
43 mux2i_4_Y_014:42 mux2i_4_Y_014:43 714.491597
44 mux2i_4_Y_014:43 mux2i_4_Y_014:44 714.491597
45 mux2i_4_Y_014:44 mux2i_4_Y_014:45 714.491597
46 mux2i_4_Y_014:45 mux2i_4_Y_014:46 714.491597
47 mux2i_4_Y_014:46 mux2i_4_Y_014:47 714.491597
48 mux2i_4_Y_014:47 mux2i_4_Y_014:48 714.491597
49 mux2i_4_Y_014:48 mux2i_4_Y_014:49 714.491597
50 mux2i_4_Y_014:49 mux2i_4_Y_014:50 714.491597
51 mux2i_4_Y_014:50 mux2i_4_Y_014:51 714.491597
52 mux2i_4_Y_014:51 mux2i_4_Y_014:52 714.491597
53 mux2i_4_Y_014:52 mux2i_4_Y_014:53 714.491597
54 mux2i_4_Y_014:53 mux2i_4_Y_014:54 714.491597
55 mux2i_4_Y_014:54 mux2i_4_Y_014:55 714.491597
56 mux2i_4_Y_014:55 mux2i_4_Y_014:56 714.491597
57 mux2i_4_Y_014:56 mux2i_4_Y_014:57 714.491597
58 mux2i_4_Y_014:57 mux2i_4_Y_014:58 714.491597
59 mux2i_4_Y_014:58 mux2i_4_Y_014:59 714.491597
60 mux2i_4_Y_014:59 mux2i_4_Y_014:60 714.491597
61 mux2i_4_Y_014:60 mux2i_4_Y_014:61 669.835872
62 mux2i_4_Y_014:61 mux2i_4_Y_014:62 669.835872
63 mux2i_4_Y_014:62 mux2i_4_Y_014:63 669.835872
64 mux2i_4_Y_014:63 mux2i_4_Y_014:64 669.835872
65 mux2i_4_Y_014:64 mux2i_4_Y_014:65 669.835872
66 mux2i_4_Y_014:65 mux2i_4_Y_014:66 669.835872
67 mux2i_4_Y_014:66 mux2i_4_Y_014:67 669.835872
68 mux2i_4_Y_014:67 mux2i_4_Y_014:68 669.835872
69 mux2i_4_Y_014:68 u1:B 0
70 mux2i_4_Y_014:60 mux2i_4_Y_014:69 669.835872
71 mux2i_4_Y_014:69 mux2i_4_Y_014:70 669.835872
72 mux2i_4_Y_014:70 mux2i_4_Y_014:71 669.835872
73 mux2i_4_Y_014:71 mux2i_4_Y_014:72 669.835872
74 mux2i_4_Y_014:72 mux2i_4_Y_014:73 669.835872
75 mux2i_4_Y_014:73 mux2i_4_Y_014:74 669.835872
76 mux2i_4_Y_014:74 mux2i_4_Y_014:75 669.835872
77 mux2i_4_Y_014:75 mux2i_4_Y_014:76 669.835872
78 mux2i_4_Y_014:76 u2:B 0
79 mux2i_4_Y_014:45 mux2i_4_Y_014:77 714.491597
80 mux2i_4_Y_014:77 mux2i_4_Y_014:78 714.491597
81 mux2i_4_Y_014:78 mux2i_4_Y_014:79 714.491597
82 mux2i_4_Y_014:79 mux2i_4_Y_014:80 714.491597
83 mux2i_4_Y_014:80 mux2i_4_Y_014:81 714.491597
84 mux2i_4_Y_014:81 mux2i_4_Y_014:82 714.491597
85 mux2i_4_Y_014:82 mux2i_4_Y_014:83 714.491597
86 mux2i_4_Y_014:83 mux2i_4_Y_014:84 714.491597
87 mux2i_4_Y_014:84 mux2i_4_Y_014:85 714.491597
88 mux2i_4_Y_014:85 mux2i_4_Y_014:86 714.491597
89 mux2i_4_Y_014:86 mux2i_4_Y_014:87 714.491597
90 mux2i_4_Y_014:87 mux2i_4_Y_014:88 714.491597
91 mux2i_4_Y_014:88 mux2i_4_Y_014:89 714.491597
92 mux2i_4_Y_014:89 mux2i_4_Y_014:90 714.491597
93 mux2i_4_Y_014:90 mux2i_4_Y_014:91 714.491597
94 mux2i_4_Y_014:91 mux2i_4_Y_014:92 669.835872
95 mux2i_4_Y_014:92 mux2i_4_Y_014:93 669.835872
96 mux2i_4_Y_014:93 mux2i_4_Y_014:94 669.835872
97 mux2i_4_Y_014:94 mux2i_4_Y_014:95 669.835872
98 mux2i_4_Y_014:95 mux2i_4_Y_014:96 669.835872
99 mux2i_4_Y_014:96 mux2i_4_Y_014:97 669.835872
100 mux2i_4_Y_014:97 mux2i_4_Y_014:98 669.835872
101 mux2i_4_Y_014:98 mux2i_4_Y_014:99 669.835872
102 mux2i_4_Y_014:99 u3:A 0
103 mux2i_4_Y_014:91 mux2i_4_Y_014:100 669.835872
104 mux2i_4_Y_014:100 mux2i_4_Y_014:101 669.835872
105 mux2i_4_Y_014:101 mux2i_4_Y_014:102 669.835872
106 mux2i_4_Y_014:102 mux2i_4_Y_014:103 669.835872
107 mux2i_4_Y_014:103 mux2i_4_Y_014:104 669.835872
108 mux2i_4_Y_014:104 mux2i_4_Y_014:105 669.835872
109 mux2i_4_Y_014:105 mux2i_4_Y_014:106 669.835872
110 mux2i_4_Y_014:106 mux2i_4_Y_014:107 669.835872
111 mux2i_4_Y_014:107 u4:B 0
112 mux2i_4_Y_014:30 mux2i_4_Y_014:108 714.491597
113 mux2i_4_Y_014:108 mux2i_4_Y_014:109 714.491597
114 mux2i_4_Y_014:109 mux2i_4_Y_014:110 714.491597
115 mux2i_4_Y_014:110 mux2i_4_Y_014:111 714.491597
116 mux2i_4_Y_014:111 mux2i_4_Y_014:112 714.491597
117 mux2i_4_Y_014:112 mux2i_4_Y_014:113 714.491597
118 mux2i_4_Y_014:113 mux2i_4_Y_014:114 714.491597
119 mux2i_4_Y_014:114 mux2i_4_Y_014:115 714.491597
120 mux2i_4_Y_014:115 mux2i_4_Y_014:116 714.491597
121 mux2i_4_Y_014:116 mux2i_4_Y_014:117 714.491597
122 mux2i_4_Y_014:117 mux2i_4_Y_014:118 714.491597
123 mux2i_4_Y_014:118 mux2i_4_Y_014:119 714.491597
124 mux2i_4_Y_014:119 mux2i_4_Y_014:120 714.491597
125 mux2i_4_Y_014:120 mux2i_4_Y_014:121 714.491597
126 mux2i_4_Y_014:121 mux2i_4_Y_014:122 714.491597
127 mux2i_4_Y_014:122 mux2i_4_Y_014:123 714.491597
128 mux2i_4_Y_014:123 mux2i_4_Y_014:124 714.491597
129 mux2i_4_Y_014:124 mux2i_4_Y_014:125 714.491597
130 mux2i_4_Y_014:125 mux2i_4_Y_014:126 714.491597
131 mux2i_4_Y_014:126 mux2i_4_Y_014:127 714.491597
132 mux2i_4_Y_014:127 mux2i_4_Y_014:128 714.491597
133 mux2i_4_Y_014:128 mux2i_4_Y_014:129 714.491597
134 mux2i_4_Y_014:129 mux2i_4_Y_014:130 714.491597
135 mux2i_4_Y_014:130 mux2i_4_Y_014:131 714.491597
136 mux2i_4_Y_014:131 mux2i_4_Y_014:132 714.491597
137 mux2i_4_Y_014:132 mux2i_4_Y_014:133 714.491597
138 mux2i_4_Y_014:133 mux2i_4_Y_014:134 714.491597
139 mux2i_4_Y_014:134 mux2i_4_Y_014:135 714.491597
140 mux2i_4_Y_014:135 mux2i_4_Y_014:136 714.491597
141 mux2i_4_Y_014:136 mux2i_4_Y_014:137 714.491597
142 mux2i_4_Y_014:137 mux2i_4_Y_014:138 669.835872
143 mux2i_4_Y_014:138 mux2i_4_Y_014:139 669.835872
144 mux2i_4_Y_014:139 mux2i_4_Y_014:140 669.835872
145 mux2i_4_Y_014:140 mux2i_4_Y_014:141 669.835872
146 mux2i_4_Y_014:141 mux2i_4_Y_014:142 669.835872
147 mux2i_4_Y_014:142 mux2i_4_Y_014:143 669.835872
148 mux2i_4_Y_014:143 mux2i_4_Y_014:144 669.835872
149 mux2i_4_Y_014:144 mux2i_4_Y_014:145 669.835872
150 mux2i_4_Y_014:145 u5:A 0
151 mux2i_4_Y_014:137 mux2i_4_Y_014:146 669.835872
152 mux2i_4_Y_014:146 mux2i_4_Y_014:147 669.835872
153 mux2i_4_Y_014:147 mux2i_4_Y_014:148 669.835872
154 mux2i_4_Y_014:148 mux2i_4_Y_014:149 669.835872
155 mux2i_4_Y_014:149 mux2i_4_Y_014:150 669.835872
156 mux2i_4_Y_014:150 mux2i_4_Y_014:151 669.835872
157 mux2i_4_Y_014:151 mux2i_4_Y_014:152 669.835872
158 mux2i_4_Y_014:152 mux2i_4_Y_014:153 669.835872
159 mux2i_4_Y_014:153 u6:A 0
160 mux2i_4_Y_014:122 mux2i_4_Y_014:154 714.491597
161 mux2i_4_Y_014:154 mux2i_4_Y_014:155 714.491597
162 mux2i_4_Y_014:155 mux2i_4_Y_014:156 714.491597
163 mux2i_4_Y_014:156 mux2i_4_Y_014:157 714.491597
164 mux2i_4_Y_014:157 mux2i_4_Y_014:158 714.491597
165 mux2i_4_Y_014:158 mux2i_4_Y_014:159 714.491597
166 mux2i_4_Y_014:159 mux2i_4_Y_014:160 714.491597
167 mux2i_4_Y_014:160 mux2i_4_Y_014:161 714.491597
168 mux2i_4_Y_014:161 mux2i_4_Y_014:162 714.491597
169 mux2i_4_Y_014:162 mux2i_4_Y_014:163 714.491597
170 mux2i_4_Y_014:163 mux2i_4_Y_014:164 714.491597
171 mux2i_4_Y_014:164 mux2i_4_Y_014:165 714.491597
172 mux2i_4_Y_014:165 mux2i_4_Y_014:166 714.491597
173 mux2i_4_Y_014:166 mux2i_4_Y_014:167 714.491597
174 mux2i_4_Y_014:167 mux2i_4_Y_014:168 714.491597
175 mux2i_4_Y_014:168 mux2i_4_Y_014:169 669.835872
176 mux2i_4_Y_014:169 mux2i_4_Y_014:170 669.835872
177 mux2i_4_Y_014:170 mux2i_4_Y_014:171 669.835872
178 mux2i_4_Y_014:171 mux2i_4_Y_014:172 669.835872
179 mux2i_4_Y_014:172 mux2i_4_Y_014:173 669.835872
180 mux2i_4_Y_014:173 mux2i_4_Y_014:174 669.835872
181 mux2i_4_Y_014:174 mux2i_4_Y_014:175 669.835872
182 mux2i_4_Y_014:175 mux2i_4_Y_014:176 669.835872
183 mux2i_4_Y_014:176 u7:A 0
184 mux2i_4_Y_014:168 mux2i_4_Y_014:177 669.835872
185 mux2i_4_Y_014:177 mux2i_4_Y_014:178 669.835872
186 mux2i_4_Y_014:178 mux2i_4_Y_014:179 669.835872
187 mux2i_4_Y_014:179 mux2i_4_Y_014:180 669.835872
188 mux2i_4_Y_014:180 mux2i_4_Y_014:181 669.835872
189 mux2i_4_Y_014:181 mux2i_4_Y_014:182 669.835872
190 mux2i_4_Y_014:182 mux2i_4_Y_014:183 669.835872
191 mux2i_4_Y_014:183 mux2i_4_Y_014:184 669.835872
192 mux2i_4_Y_014:184 u8:B 0
*END
