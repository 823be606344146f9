// Written by abceff nets -seed 1
// Case net mux2i_4_Y_014: mux2i_4 Y driving a comb of fanout 8 in li1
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

*D_NET mux2i_4_Y_014 146.012453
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
1 mux2i_4_Y_014:1 0.434560872
2 mux2i_4_Y_014:2 0.869121744
3 mux2i_4_Y_014:3 0.869121744
4 mux2i_4_Y_014:4 0.869121744
5 mux2i_4_Y_014:5 0.869121744
6 mux2i_4_Y_014:6 0.869121744
7 mux2i_4_Y_014:7 0.869121744
8 mux2i_4_Y_014:8 1.30368262
9 mux2i_4_Y_014:9 0.869121744
10 mux2i_4_Y_014:10 0.869121744
11 mux2i_4_Y_014:11 0.869121744
12 mux2i_4_Y_014:12 0.869121744
13 mux2i_4_Y_014:13 0.869121744
14 mux2i_4_Y_014:14 0.869121744
15 mux2i_4_Y_014:15 0.869121744
16 mux2i_4_Y_014:16 0.869121744
17 mux2i_4_Y_014:17 0.869121744
18 mux2i_4_Y_014:18 0.869121744
19 mux2i_4_Y_014:19 0.869121744
20 mux2i_4_Y_014:20 0.869121744
21 mux2i_4_Y_014:21 0.869121744
22 mux2i_4_Y_014:22 0.434560872
23 mux2i_4_Y_014:23 0.869121744
24 mux2i_4_Y_014:24 0.869121744
25 mux2i_4_Y_014:25 0.869121744
26 mux2i_4_Y_014:26 0.869121744
27 mux2i_4_Y_014:27 0.869121744
28 mux2i_4_Y_014:28 0.869121744
29 mux2i_4_Y_014:29 1.30368262
30 mux2i_4_Y_014:30 0.869121744
31 mux2i_4_Y_014:31 0.869121744
32 mux2i_4_Y_014:32 0.869121744
33 mux2i_4_Y_014:33 0.869121744
34 mux2i_4_Y_014:34 0.869121744
35 mux2i_4_Y_014:35 0.869121744
36 mux2i_4_Y_014:36 0.869121744
37 mux2i_4_Y_014:37 0.869121744
38 mux2i_4_Y_014:38 0.869121744
39 mux2i_4_Y_014:39 0.869121744
40 mux2i_4_Y_014:40 0.869121744
41 mux2i_4_Y_014:41 0.869121744
42 mux2i_4_Y_014:42 0.869121744
43 mux2i_4_Y_014:43 0.434560872
44 mux2i_4_Y_014:44 0.869121744
45 mux2i_4_Y_014:45 0.869121744
46 mux2i_4_Y_014:46 0.869121744
47 mux2i_4_Y_014:47 0.869121744
48 mux2i_4_Y_014:48 0.869121744
49 mux2i_4_Y_014:49 0.869121744
50 mux2i_4_Y_014:50 1.30368262
51 mux2i_4_Y_014:51 0.869121744
52 mux2i_4_Y_014:52 0.869121744
53 mux2i_4_Y_014:53 0.869121744
54 mux2i_4_Y_014:54 0.869121744
55 mux2i_4_Y_014:55 0.869121744
56 mux2i_4_Y_014:56 0.869121744
57 mux2i_4_Y_014:57 0.869121744
58 mux2i_4_Y_014:58 0.869121744
59 mux2i_4_Y_014:59 0.869121744
60 mux2i_4_Y_014:60 0.869121744
61 mux2i_4_Y_014:61 0.869121744
62 mux2i_4_Y_014:62 0.869121744
63 mux2i_4_Y_014:63 0.869121744
64 mux2i_4_Y_014:64 0.434560872
65 mux2i_4_Y_014:65 0.869121744
66 mux2i_4_Y_014:66 0.869121744
67 mux2i_4_Y_014:67 0.869121744
68 mux2i_4_Y_014:68 0.869121744
69 mux2i_4_Y_014:69 0.869121744
70 mux2i_4_Y_014:70 0.869121744
71 mux2i_4_Y_014:71 1.30368262
72 mux2i_4_Y_014:72 0.869121744
73 mux2i_4_Y_014:73 0.869121744
74 mux2i_4_Y_014:74 0.869121744
75 mux2i_4_Y_014:75 0.869121744
76 mux2i_4_Y_014:76 0.869121744
77 mux2i_4_Y_014:77 0.869121744
78 mux2i_4_Y_014:78 0.869121744
79 mux2i_4_Y_014:79 0.869121744
80 mux2i_4_Y_014:80 0.869121744
81 mux2i_4_Y_014:81 0.869121744
82 mux2i_4_Y_014:82 0.869121744
83 mux2i_4_Y_014:83 0.869121744
84 mux2i_4_Y_014:84 0.869121744
85 mux2i_4_Y_014:85 0.434560872
86 mux2i_4_Y_014:86 0.869121744
87 mux2i_4_Y_014:87 0.869121744
88 mux2i_4_Y_014:88 0.869121744
89 mux2i_4_Y_014:89 0.869121744
90 mux2i_4_Y_014:90 0.869121744
91 mux2i_4_Y_014:91 0.869121744
92 mux2i_4_Y_014:92 1.30368262
93 mux2i_4_Y_014:93 0.869121744
94 mux2i_4_Y_014:94 0.869121744
95 mux2i_4_Y_014:95 0.869121744
96 mux2i_4_Y_014:96 0.869121744
97 mux2i_4_Y_014:97 0.869121744
98 mux2i_4_Y_014:98 0.869121744
99 mux2i_4_Y_014:99 0.869121744
100 mux2i_4_Y_014:100 0.869121744
101 mux2i_4_Y_014:101 0.869121744
102 mux2i_4_Y_014:102 0.869121744
103 mux2i_4_Y_014:103 0.869121744
104 mux2i_4_Y_014:104 0.869121744
105 mux2i_4_Y_014:105 0.869121744
106 mux2i_4_Y_014:106 0.434560872
107 mux2i_4_Y_014:107 0.869121744
108 mux2i_4_Y_014:108 0.869121744
109 mux2i_4_Y_014:109 0.869121744
110 mux2i_4_Y_014:110 0.869121744
111 mux2i_4_Y_014:111 0.869121744
112 mux2i_4_Y_014:112 0.869121744
113 mux2i_4_Y_014:113 1.30368262
114 mux2i_4_Y_014:114 0.869121744
115 mux2i_4_Y_014:115 0.869121744
116 mux2i_4_Y_014:116 0.869121744
117 mux2i_4_Y_014:117 0.869121744
118 mux2i_4_Y_014:118 0.869121744
119 mux2i_4_Y_014:119 0.869121744
120 mux2i_4_Y_014:120 0.869121744
121 mux2i_4_Y_014:121 0.869121744
122 mux2i_4_Y_014:122 0.869121744
123 mux2i_4_Y_014:123 0.869121744
124 mux2i_4_Y_014:124 0.869121744
125 mux2i_4_Y_014:125 0.869121744
126 mux2i_4_Y_014:126 0.869121744
127 mux2i_4_Y_014:127 0.434560872
128 mux2i_4_Y_014:128 0.869121744
129 mux2i_4_Y_014:129 0.869121744
130 mux2i_4_Y_014:130 0.869121744
131 mux2i_4_Y_014:131 0.869121744
132 mux2i_4_Y_014:132 0.869121744
133 mux2i_4_Y_014:133 0.869121744
134 mux2i_4_Y_014:134 1.30368262
135 mux2i_4_Y_014:135 0.869121744
136 mux2i_4_Y_014:136 0.869121744
137 mux2i_4_Y_014:137 0.869121744
138 mux2i_4_Y_014:138 0.869121744
139 mux2i_4_Y_014:139 0.869121744
140 mux2i_4_Y_014:140 0.869121744
141 mux2i_4_Y_014:141 0.869121744
142 mux2i_4_Y_014:142 0.869121744
143 mux2i_4_Y_014:143 0.869121744
144 mux2i_4_Y_014:144 0.869121744
145 mux2i_4_Y_014:145 0.869121744
146 mux2i_4_Y_014:146 0.869121744
147 mux2i_4_Y_014:147 0.869121744
148 mux2i_4_Y_014:148 0.434560872
149 mux2i_4_Y_014:149 0.869121744
150 mux2i_4_Y_014:150 0.869121744
151 mux2i_4_Y_014:151 0.869121744
152 mux2i_4_Y_014:152 0.869121744
153 mux2i_4_Y_014:153 0.869121744
154 mux2i_4_Y_014:154 0.869121744
155 mux2i_4_Y_014:155 0.869121744
156 mux2i_4_Y_014:156 0.869121744
157 mux2i_4_Y_014:157 0.869121744
158 mux2i_4_Y_014:158 0.869121744
159 mux2i_4_Y_014:159 0.869121744
160 mux2i_4_Y_014:160 0.869121744
161 mux2i_4_Y_014:161 0.869121744
162 mux2i_4_Y_014:162 0.869121744
163 mux2i_4_Y_014:163 0.869121744
164 mux2i_4_Y_014:164 0.869121744
165 mux2i_4_Y_014:165 0.869121744
166 mux2i_4_Y_014:166 0.869121744
167 mux2i_4_Y_014:167 0.869121744
168 mux2i_4_Y_014:168 0.869121744
169 mux2i_4_Y_014:169 0.434560872
*RES
1 u0:Y mux2i_4_Y_014:1 0
2 mux2i_4_Y_014:1 mux2i_4_Y_014:2 746.332911
3 mux2i_4_Y_014:2 mux2i_4_Y_014:3 746.332911
4 mux2i_4_Y_014:3 mux2i_4_Y_014:4 746.332911
5 mux2i_4_Y_014:4 mux2i_4_Y_014:5 746.332911
6 mux2i_4_Y_014:5 mux2i_4_Y_014:6 746.332911
7 mux2i_4_Y_014:6 mux2i_4_Y_014:7 746.332911
8 mux2i_4_Y_014:7 mux2i_4_Y_014:8 746.332911
9 mux2i_4_Y_014:8 mux2i_4_Y_014:9 746.332911
10 mux2i_4_Y_014:9 mux2i_4_Y_014:10 746.332911
11 mux2i_4_Y_014:10 mux2i_4_Y_014:11 746.332911
12 mux2i_4_Y_014:11 mux2i_4_Y_014:12 746.332911
13 mux2i_4_Y_014:12 mux2i_4_Y_014:13 746.332911
14 mux2i_4_Y_014:13 mux2i_4_Y_014:14 746.332911
15 mux2i_4_Y_014:14 mux2i_4_Y_014:15 746.332911
16 mux2i_4_Y_014:15 mux2i_4_Y_014:16 746.332911
17 mux2i_4_Y_014:16 mux2i_4_Y_014:17 746.332911
18 mux2i_4_Y_014:17 mux2i_4_Y_014:18 746.332911
19 mux2i_4_Y_014:18 mux2i_4_Y_014:19 746.332911
20 mux2i_4_Y_014:19 mux2i_4_Y_014:20 746.332911
21 mux2i_4_Y_014:20 mux2i_4_Y_014:21 746.332911
22 mux2i_4_Y_014:21 mux2i_4_Y_014:22 746.332911
23 mux2i_4_Y_014:22 u1:B 0
24 mux2i_4_Y_014:8 mux2i_4_Y_014:23 746.332911
25 mux2i_4_Y_014:23 mux2i_4_Y_014:24 746.332911
26 mux2i_4_Y_014:24 mux2i_4_Y_014:25 746.332911
27 mux2i_4_Y_014:25 mux2i_4_Y_014:26 746.332911
28 mux2i_4_Y_014:26 mux2i_4_Y_014:27 746.332911
29 mux2i_4_Y_014:27 mux2i_4_Y_014:28 746.332911
30 mux2i_4_Y_014:28 mux2i_4_Y_014:29 746.332911
31 mux2i_4_Y_014:29 mux2i_4_Y_014:30 746.332911
32 mux2i_4_Y_014:30 mux2i_4_Y_014:31 746.332911
33 mux2i_4_Y_014:31 mux2i_4_Y_014:32 746.332911
34 mux2i_4_Y_014:32 mux2i_4_Y_014:33 746.332911
35 mux2i_4_Y_014:33 mux2i_4_Y_014:34 746.332911
36 mux2i_4_Y_014:34 mux2i_4_Y_014:35 746.332911
37 mux2i_4_Y_014:35 mux2i_4_Y_014:36 746.332911
38 mux2i_4_Y_014:36 mux2i_4_Y_014:37 746.332911
39 mux2i_4_Y_014:37 mux2i_4_Y_014:38 746.332911
40 mux2i_4_Y_014:38 mux2i_4_Y_014:39 746.332911
41 mux2i_4_Y_014:39 mux2i_4_Y_014:40 746.332911
42 mux2i_4_Y_014:40 mux2i_4_Y_014:41 746.332911
43 mux2i_4_Y_014:41 mux2i_4_Y_014:42 746.332911
44 mux2i_4_Y_014:42 mux2i_4_Y_014:43 746.332911
45 mux2i_4_Y_014:43 u2:B 0
46 mux2i_4_Y_014:29 mux2i_4_Y_014:44 746.332911
47 mux2i_4_Y_014:44 mux2i_4_Y_014:45 746.332911
48 mux2i_4_Y_014:45 mux2i_4_Y_014:46 746.332911
49 mux2i_4_Y_014:46 mux2i_4_Y_014:47 746.332911
50 mux2i_4_Y_014:47 mux2i_4_Y_014:48 746.332911
51 mux2i_4_Y_014:48 mux2i_4_Y_014:49 746.332911
52 mux2i_4_Y_014:49 mux2i_4_Y_014:50 746.332911
53 mux2i_4_Y_014:50 mux2i_4_Y_014:51 746.332911
54 mux2i_4_Y_014:51 mux2i_4_Y_014:52 746.332911
55 mux2i_4_Y_014:52 mux2i_4_Y_014:53 746.332911
56 mux2i_4_Y_014:53 mux2i_4_Y_014:54 746.332911
57 mux2i_4_Y_014:54 mux2i_4_Y_014:55 746.332911
58 mux2i_4_Y_014:55 mux2i_4_Y_014:56 746.332911
59 mux2i_4_Y_014:56 mux2i_4_Y_014:57 746.332911
60 mux2i_4_Y_014:57 mux2i_4_Y_014:58 746.332911
61 mux2i_4_Y_014:58 mux2i_4_Y_014:59 746.332911
62 mux2i_4_Y_014:59 mux2i_4_Y_014:60 746.332911
63 mux2i_4_Y_014:60 mux2i_4_Y_014:61 746.332911
64 mux2i_4_Y_014:61 mux2i_4_Y_014:62 746.332911
65 mux2i_4_Y_014:62 mux2i_4_Y_014:63 746.332911
66 mux2i_4_Y_014:63 mux2i_4_Y_014:64 746.332911
67 mux2i_4_Y_014:64 u3:A 0
68 mux2i_4_Y_014:50 mux2i_4_Y_014:65 746.332911
69 mux2i_4_Y_014:65 mux2i_4_Y_014:66 746.332911
70 mux2i_4_Y_014:66 mux2i_4_Y_014:67 746.332911
71 mux2i_4_Y_014:67 mux2i_4_Y_014:68 746.332911
72 mux2i_4_Y_014:68 mux2i_4_Y_014:69 746.332911
73 mux2i_4_Y_014:69 mux2i_4_Y_014:70 746.332911
74 mux2i_4_Y_014:70 mux2i_4_Y_014:71 746.332911
75 mux2i_4_Y_014:71 mux2i_4_Y_014:72 746.332911
76 mux2i_4_Y_014:72 mux2i_4_Y_014:73 746.332911
77 mux2i_4_Y_014:73 mux2i_4_Y_014:74 746.332911
78 mux2i_4_Y_014:74 mux2i_4_Y_014:75 746.332911
79 mux2i_4_Y_014:75 mux2i_4_Y_014:76 746.332911
80 mux2i_4_Y_014:76 mux2i_4_Y_014:77 746.332911
81 mux2i_4_Y_014:77 mux2i_4_Y_014:78 746.332911
82 mux2i_4_Y_014:78 mux2i_4_Y_014:79 746.332911
83 mux2i_4_Y_014:79 mux2i_4_Y_014:80 746.332911
84 mux2i_4_Y_014:80 mux2i_4_Y_014:81 746.332911
85 mux2i_4_Y_014:81 mux2i_4_Y_014:82 746.332911
86 mux2i_4_Y_014:82 mux2i_4_Y_014:83 746.332911
87 mux2i_4_Y_014:83 mux2i_4_Y_014:84 746.332911
88 mux2i_4_Y_014:84 mux2i_4_Y_014:85 746.332911
89 mux2i_4_Y_014:85 u4:B 0
90 mux2i_4_Y_014:71 mux2i_4_Y_014:86 746.332911
91 mux2i_4_Y_014:86 mux2i_4_Y_014:87 746.332911
92 mux2i_4_Y_014:87 mux2i_4_Y_014:88 746.332911
93 mux2i_4_Y_014:88 mux2i_4_Y_014:89 746.332911
94 mux2i_4_Y_014:89 mux2i_4_Y_014:90 746.332911
95 mux2i_4_Y_014:90 mux2i_4_Y_014:91 746.332911
96 mux2i_4_Y_014:91 mux2i_4_Y_014:92 746.332911
97 mux2i_4_Y_014:92 mux2i_4_Y_014:93 746.332911
98 mux2i_4_Y_014:93 mux2i_4_Y_014:94 746.332911
99 mux2i_4_Y_014:94 mux2i_4_Y_014:95 746.332911
100 mux2i_4_Y_014:95 mux2i_4_Y_014:96 746.332911
101 mux2i_4_Y_014:96 mux2i_4_Y_014:97 746.332911
102 mux2i_4_Y_014:97 mux2i_4_Y_014:98 746.332911
103 mux2i_4_Y_014:98 mux2i_4_Y_014:99 746.332911
104 mux2i_4_Y_014:99 mux2i_4_Y_014:100 746.332911
105 mux2i_4_Y_014:100 mux2i_4_Y_014:101 746.332911
106 mux2i_4_Y_014:101 mux2i_4_Y_014:102 746.332911
107 mux2i_4_Y_014:102 mux2i_4_Y_014:103 746.332911
108 mux2i_4_Y_014:103 mux2i_4_Y_014:104 746.332911
109 mux2i_4_Y_014:104 mux2i_4_Y_014:105 746.332911
110 mux2i_4_Y_014:105 mux2i_4_Y_014:106 746.332911
111 mux2i_4_Y_014:106 u5:A 0
112 mux2i_4_Y_014:92 mux2i_4_Y_014:107 746.332911
113 mux2i_4_Y_014:107 mux2i_4_Y_014:108 746.332911
114 mux2i_4_Y_014:108 mux2i_4_Y_014:109 746.332911
115 mux2i_4_Y_014:109 mux2i_4_Y_014:110 746.332911
116 mux2i_4_Y_014:110 mux2i_4_Y_014:111 746.332911
117 mux2i_4_Y_014:111 mux2i_4_Y_014:112 746.332911
118 mux2i_4_Y_014:112 mux2i_4_Y_014:113 746.332911
119 mux2i_4_Y_014:113 mux2i_4_Y_014:114 746.332911
120 mux2i_4_Y_014:114 mux2i_4_Y_014:115 746.332911
121 mux2i_4_Y_014:115 mux2i_4_Y_014:116 746.332911
122 mux2i_4_Y_014:116 mux2i_4_Y_014:117 746.332911
123 mux2i_4_Y_014:117 mux2i_4_Y_014:118 746.332911
124 mux2i_4_Y_014:118 mux2i_4_Y_014:119 746.332911
125 mux2i_4_Y_014:119 mux2i_4_Y_014:120 746.332911
126 mux2i_4_Y_014:120 mux2i_4_Y_014:121 746.332911
127 mux2i_4_Y_014:121 mux2i_4_Y_014:122 746.332911
128 mux2i_4_Y_014:122 mux2i_4_Y_014:123 746.332911
129 mux2i_4_Y_014:123 mux2i_4_Y_014:124 746.332911
130 mux2i_4_Y_014:124 mux2i_4_Y_014:125 746.332911
131 mux2i_4_Y_014:125 mux2i_4_Y_014:126 746.332911
132 mux2i_4_Y_014:126 mux2i_4_Y_014:127 746.332911
133 mux2i_4_Y_014:127 u6:A 0
134 mux2i_4_Y_014:113 mux2i_4_Y_014:128 746.332911
135 mux2i_4_Y_014:128 mux2i_4_Y_014:129 746.332911
136 mux2i_4_Y_014:129 mux2i_4_Y_014:130 746.332911
137 mux2i_4_Y_014:130 mux2i_4_Y_014:131 746.332911
138 mux2i_4_Y_014:131 mux2i_4_Y_014:132 746.332911
139 mux2i_4_Y_014:132 mux2i_4_Y_014:133 746.332911
140 mux2i_4_Y_014:133 mux2i_4_Y_014:134 746.332911
141 mux2i_4_Y_014:134 mux2i_4_Y_014:135 746.332911
142 mux2i_4_Y_014:135 mux2i_4_Y_014:136 746.332911
143 mux2i_4_Y_014:136 mux2i_4_Y_014:137 746.332911
144 mux2i_4_Y_014:137 mux2i_4_Y_014:138 746.332911
145 mux2i_4_Y_014:138 mux2i_4_Y_014:139 746.332911
146 mux2i_4_Y_014:139 mux2i_4_Y_014:140 746.332911
147 mux2i_4_Y_014:140 mux2i_4_Y_014:141 746.332911
148 mux2i_4_Y_014:141 mux2i_4_Y_014:142 746.332911
149 mux2i_4_Y_014:142 mux2i_4_Y_014:143 746.332911
150 mux2i_4_Y_014:143 mux2i_4_Y_014:144 746.332911
151 mux2i_4_Y_014:144 mux2i_4_Y_014:145 746.332911
152 mux2i_4_Y_014:145 mux2i_4_Y_014:146 746.332911
153 mux2i_4_Y_014:146 mux2i_4_Y_014:147 746.332911
154 mux2i_4_Y_014:147 mux2i_4_Y_014:148 746.332911
155 mux2i_4_Y_014:148 u7:A 0
156 mux2i_4_Y_014:134 mux2i_4_Y_014:149 746.332911
157 mux2i_4_Y_014:149 mux2i_4_Y_014:150 746.332911
158 mux2i_4_Y_014:150 mux2i_4_Y_014:151 746.332911
159 mux2i_4_Y_014:151 mux2i_4_Y_014:152 746.332911
160 mux2i_4_Y_014:152 mux2i_4_Y_014:153 746.332911
161 mux2i_4_Y_014:153 mux2i_4_Y_014:154 746.332911
162 mux2i_4_Y_014:154 mux2i_4_Y_014:155 746.332911
163 mux2i_4_Y_014:155 mux2i_4_Y_014:156 746.332911
164 mux2i_4_Y_014:156 mux2i_4_Y_014:157 746.332911
165 mux2i_4_Y_014:157 mux2i_4_Y_014:158 746.332911
166 mux2i_4_Y_014:158 mux2i_4_Y_014:159 746.332911
167 mux2i_4_Y_014:159 mux2i_4_Y_014:160 746.332911
168 mux2i_4_Y_014:160 mux2i_4_Y_014:161 746.332911
169 mux2i_4_Y_014:161 mux2i_4_Y_014:162 746.332911
170 mux2i_4_Y_014:162 mux2i_4_Y_014:163 746.332911
171 mux2i_4_Y_014:163 mux2i_4_Y_014:164 746.332911
172 mux2i_4_Y_014:164 mux2i_4_Y_014:165 746.332911
173 mux2i_4_Y_014:165 mux2i_4_Y_014:166 746.332911
174 mux2i_4_Y_014:166 mux2i_4_Y_014:167 746.332911
175 mux2i_4_Y_014:167 mux2i_4_Y_014:168 746.332911
176 mux2i_4_Y_014:168 mux2i_4_Y_014:169 746.332911
177 mux2i_4_Y_014:169 u8:B 0
*END
