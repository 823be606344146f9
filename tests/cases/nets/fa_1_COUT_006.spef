// Written by abceff nets -seed 1
// Case net fa_1_COUT_006: fa_1 COUT driving a star of fanout 4 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_COUT_006"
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

*D_NET fa_1_COUT_006 119.691228
*CONN
*I u0:COUT O *D sky130_fd_sc_hd__fa_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*I u2:B I *D sky130_fd_sc_hd__nand2_1
*I u3:A I *D sky130_fd_sc_hd__xnor2_1
*I u4:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 fa_1_COUT_006:1 1.70987469
2 fa_1_COUT_006:2 0.854937343
3 fa_1_COUT_006:3 0.854937343
4 fa_1_COUT_006:4 0.854937343
5 fa_1_COUT_006:5 0.854937343
6 fa_1_COUT_006:6 0.854937343
7 fa_1_COUT_006:7 0.854937343
8 fa_1_COUT_006:8 0.854937343
9 fa_1_COUT_006:9 0.854937343
10 fa_1_COUT_006:10 0.854937343
11 fa_1_COUT_006:11 0.854937343
12 fa_1_COUT_006:12 0.854937343
13 fa_1_COUT_006:13 0.854937343
14 fa_1_COUT_006:14 0.854937343
15 fa_1_COUT_006:15 0.854937343
16 fa_1_COUT_006:16 0.854937343
17 fa_1_COUT_006:17 0.854937343
18 fa_1_COUT_006:18 0.854937343
19 fa_1_COUT_006:19 0.854937343
20 fa_1_COUT_006:20 0.854937343
21 fa_1_COUT_006:21 0.854937343
22 fa_1_COUT_006:22 0.854937343
23 fa_1_COUT_006:23 0.854937343
24 fa_1_COUT_006:24 0.854937343
25 fa_1_COUT_006:25 0.854937343
26 fa_1_COUT_006:26 0.854937343
27 fa_1_COUT_006:27 0.854937343
28 fa_1_COUT_006:28 0.854937343
29 fa_1_COUT_006:29 0.854937343
30 fa_1_COUT_006:30 0.854937343
31 fa_1_COUT_006:31 0.854937343
32 fa_1_COUT_006:32 0.854937343
33 fa_1_COUT_006:33 0.854937343
34 fa_1_COUT_006:34 0.854937343
35 fa_1_COUT_006:35 0.854937343
36 fa_1_COUT_006:36 0.427468672
37 fa_1_COUT_006:37 0.854937343
38 fa_1_COUT_006:38 0.854937343
39 fa_1_COUT_006:39 0.854937343
40 fa_1_COUT_006:40 0.854937343
41 fa_1_COUT_006:41 0.854937343
42 fa_1_COUT_006:42 0.854937343
43 fa_1_COUT_006:43 0.854937343
44 fa_1_COUT_006:44 0.854937343
45 fa_1_COUT_006:45 0.854937343
46 fa_1_COUT_006:46 0.854937343
47 fa_1_COUT_006:47 0.854937343
48 fa_1_COUT_006:48 0.854937343
49 fa_1_COUT_006:49 0.854937343
50 fa_1_COUT_006:50 0.854937343
51 fa_1_COUT_006:51 0.854937343
52 fa_1_COUT_006:52 0.854937343
53 fa_1_COUT_006:53 0.854937343
54 fa_1_COUT_006:54 0.854937343
55 fa_1_COUT_006:55 0.854937343
56 fa_1_COUT_006:56 0.854937343
57 fa_1_COUT_006:57 0.854937343
58 fa_1_COUT_006:58 0.854937343
59 fa_1_COUT_006:59 0.854937343
60 fa_1_COUT_006:60 0.854937343
61 fa_1_COUT_006:61 0.854937343
62 fa_1_COUT_006:62 0.854937343
63 fa_1_COUT_006:63 0.854937343
64 fa_1_COUT_006:64 0.854937343
65 fa_1_COUT_006:65 0.854937343
66 fa_1_COUT_006:66 0.854937343
67 fa_1_COUT_006:67 0.854937343
68 fa_1_COUT_006:68 0.854937343
69 fa_1_COUT_006:69 0.854937343
70 fa_1_COUT_006:70 0.854937343
71 fa_1_COUT_006:71 0.427468672
72 fa_1_COUT_006:72 0.854937343
73 fa_1_COUT_006:73 0.854937343
74 fa_1_COUT_006:74 0.854937343
75 fa_1_COUT_006:75 0.854937343
76 fa_1_COUT_006:76 0.854937343
77 fa_1_COUT_006:77 0.854937343
78 fa_1_COUT_006:78 0.854937343
79 fa_1_COUT_006:79 0.854937343
80 fa_1_COUT_006:80 0.854937343
81 fa_1_COUT_006:81 0.854937343
82 fa_1_COUT_006:82 0.854937343
83 fa_1_COUT_006:83 0.854937343
84 fa_1_COUT_006:84 0.854937343
85 fa_1_COUT_006:85 0.854937343
86 fa_1_COUT_006:86 0.854937343
87 fa_1_COUT_006:87 0.854937343
88 fa_1_COUT_006:88 0.854937343
89 fa_1_COUT_006:89 0.854937343
90 fa_1_COUT_006:90 0.854937343
91 fa_1_COUT_006:91 0.854937343
92 fa_1_COUT_006:92 0.854937343
93 fa_1_COUT_006:93 0.854937343
94 fa_1_COUT_006:94 0.854937343
95 fa_1_COUT_006:95 0.854937343
96 fa_1_COUT_006:96 0.854937343
97 fa_1_COUT_006:97 0.854937343
98 fa_1_COUT_006:98 0.854937343
99 fa_1_COUT_006:99 0.854937343
100 fa_1_COUT_006:100 0.854937343
101 fa_1_COUT_006:101 0.854937343
102 fa_1_COUT_006:102 0.854937343
103 fa_1_COUT_006:103 0.854937343
104 fa_1_COUT_006:104 0.854937343
105 fa_1_COUT_006:105 0.854937343
106 fa_1_COUT_006:106 0.427468672
107 fa_1_COUT_006:107 0.854937343
108 fa_1_COUT_006:108 0.854937343
109 fa_1_COUT_006:109 0.854937343
110 fa_1_COUT_006:110 0.854937343
111 fa_1_COUT_006:111 0.854937343
112 fa_1_COUT_006:112 0.854937343
113 fa_1_COUT_006:113 0.854937343
114 fa_1_COUT_006:114 0.854937343
115 fa_1_COUT_006:115 0.854937343
116 fa_1_COUT_006:116 0.854937343
117 fa_1_COUT_006:117 0.854937343
118 fa_1_COUT_006:118 0.854937343
119 fa_1_COUT_006:119 0.854937343
120 fa_1_COUT_006:120 0.854937343
121 fa_1_COUT_006:121 0.854937343
122 fa_1_COUT_006:122 0.854937343
123 fa_1_COUT_006:123 0.854937343
124 fa_1_COUT_006:124 0.854937343
125 fa_1_COUT_006:125 0.854937343
126 fa_1_COUT_006:126 0.854937343
127 fa_1_COUT_006:127 0.854937343
128 fa_1_COUT_006:128 0.854937343
129 fa_1_COUT_006:129 0.854937343
130 fa_1_COUT_006:130 0.854937343
131 fa_1_COUT_006:131 0.854937343
132 fa_1_COUT_006:132 0.854937343
133 fa_1_COUT_006:133 0.854937343
134 fa_1_COUT_006:134 0.854937343
135 fa_1_COUT_006:135 0.854937343
136 fa_1_COUT_006:136 0.854937343
137 fa_1_COUT_006:137 0.854937343
138 fa_1_COUT_006:138 0.854937343
139 fa_1_COUT_006:139 0.854937343
140 fa_1_COUT_006:140 0.854937343
141 fa_1_COUT_006:141 0.427468672
*RES
1 u0:COUT fa_1_COUT_006:1 0
2 fa_1_COUT_006:1 fa_1_COUT_006:2 734.152471
3 fa_1_COUT_006:2 fa_1_COUT_006:3 734.152471
4 fa_1_COUT_006:3 fa_1_COUT_006:4 734.152471
5 fa_1_COUT_006:4 fa_1_COUT_006:5 734.152471
6 fa_1_COUT_006:5 fa_1_COUT_006:6 734.152471
7 fa_1_COUT_006:6 fa_1_COUT_006:7 734.152471
8 fa_1_COUT_006:7 fa_1_COUT_006:8 734.152471
9 fa_1_COUT_006:8 fa_1_COUT_006:9 734.152471
10 fa_1_COUT_006:9 fa_1_COUT_006:10 734.152471
11 fa_1_COUT_006:10 fa_1_COUT_006:11 734.152471
12 fa_1_COUT_006:11 fa_1_COUT_006:12 734.152471
13 fa_1_COUT_006:12 fa_1_COUT_006:13 734.152471
14 fa_1_COUT_006:13 fa_1_COUT_006:14 734.152471
15 fa_1_COUT_006:14 fa_1_COUT_006:15 734.152471
16 fa_1_COUT_006:15 fa_1_COUT_006:16 734.152471
17 fa_1_COUT_006:16 fa_1_COUT_006:17 734.152471
18 fa_1_COUT_006:17 fa_1_COUT_006:18 734.152471
19 fa_1_COUT_006:18 fa_1_COUT_006:19 734.152471
20 fa_1_COUT_006:19 fa_1_COUT_006:20 734.152471
21 fa_1_COUT_006:20 fa_1_COUT_006:21 734.152471
22 fa_1_COUT_006:21 fa_1_COUT_006:22 734.152471
23 fa_1_COUT_006:22 fa_1_COUT_006:23 734.152471
24 fa_1_COUT_006:23 fa_1_COUT_006:24 734.152471
25 fa_1_COUT_006:24 fa_1_COUT_006:25 734.152471
26 fa_1_COUT_006:25 fa_1_COUT_006:26 734.152471
27 fa_1_COUT_006:26 fa_1_COUT_006:27 734.152471
28 fa_1_COUT_006:27 fa_1_COUT_006:28 734.152471
29 fa_1_COUT_006:28 fa_1_COUT_006:29 734.152471
30 fa_1_COUT_006:29 fa_1_COUT_006:30 734.152471
31 fa_1_COUT_006:30 fa_1_COUT_006:31 734.152471
32 fa_1_COUT_006:31 fa_1_COUT_006:32 734.152471
33 fa_1_COUT_006:32 fa_1_COUT_006:33 734.152471
34 fa_1_COUT_006:33 fa_1_COUT_006:34 734.152471
35 fa_1_COUT_006:34 fa_1_COUT_006:35 734.152471
36 fa_1_COUT_006:35 fa_1_COUT_006:36 734.152471
37 fa_1_COUT_006:36 u1:A 0
38 fa_1_COUT_006:1 fa_1_COUT_006:37 734.152471
39 fa_1_COUT_006:37 fa_1_COUT_006:38 734.152471
40 fa_1_COUT_006:38 fa_1_COUT_006:39 734.152471
41 fa_1_COUT_006:39 fa_1_COUT_006:40 734.152471
42 fa_1_COUT_006:40 fa_1_COUT_006:41 734.152471
43 fa_1_COUT_006:41 fa_1_COUT_006:42 734.152471
44 fa_1_COUT_006:42 fa_1_COUT_006:43 734.152471
45 fa_1_COUT_006:43 fa_1_COUT_006:44 734.152471
46 fa_1_COUT_006:44 fa_1_COUT_006:45 734.152471
47 fa_1_COUT_006:45 fa_1_COUT_006:46 734.152471
48 fa_1_COUT_006:46 fa_1_COUT_006:47 734.152471
49 fa_1_COUT_006:47 fa_1_COUT_006:48 734.152471
50 fa_1_COUT_006:48 fa_1_COUT_006:49 734.152471
51 fa_1_COUT_006:49 fa_1_COUT_006:50 734.152471
52 fa_1_COUT_006:50 fa_1_COUT_006:51 734.152471
53 fa_1_COUT_006:51 fa_1_COUT_006:52 734.152471
54 fa_1_COUT_006:52 fa_1_COUT_006:53 734.152471
55 fa_1_COUT_006:53 fa_1_COUT_006:54 734.152471
56 fa_1_COUT_006:54 fa_1_COUT_006:55 734.152471
57 fa_1_COUT_006:55 fa_1_COUT_006:56 734.152471
58 fa_1_COUT_006:56 fa_1_COUT_006:57 734.152471
59 fa_1_COUT_006:57 fa_1_COUT_006:58 734.152471
60 fa_1_COUT_006:58 fa_1_COUT_006:59 734.152471
61 fa_1_COUT_006:59 fa_1_COUT_006:60 734.152471
62 fa_1_COUT_006:60 fa_1_COUT_006:61 734.152471
63 fa_1_COUT_006:61 fa_1_COUT_006:62 734.152471
64 fa_1_COUT_006:62 fa_1_COUT_006:63 734.152471
65 fa_1_COUT_006:63 fa_1_COUT_006:64 734.152471
66 fa_1_COUT_006:64 fa_1_COUT_006:65 734.152471
67 fa_1_COUT_006:65 fa_1_COUT_006:66 734.152471
68 fa_1_COUT_006:66 fa_1_COUT_006:67 734.152471
69 fa_1_COUT_006:67 fa_1_COUT_006:68 734.152471
70 fa_1_COUT_006:68 fa_1_COUT_006:69 734.152471
71 fa_1_COUT_006:69 fa_1_COUT_006:70 734.152471
72 fa_1_COUT_006:70 fa_1_COUT_006:71 734.152471
73 fa_1_COUT_006:71 u2:B 0
74 fa_1_COUT_006:1 fa_1_COUT_006:72 734.152471
75 fa_1_COUT_006:72 fa_1_COUT_006:73 734.152471
76 fa_1_COUT_006:73 fa_1_COUT_006:74 734.152471
77 fa_1_COUT_006:74 fa_1_COUT_006:75 734.152471
78 fa_1_COUT_006:75 fa_1_COUT_006:76 734.152471
79 fa_1_COUT_006:76 fa_1_COUT_006:77 734.152471
80 fa_1_COUT_006:77 fa_1_COUT_006:78 734.152471
81 fa_1_COUT_006:78 fa_1_COUT_006:79 734.152471
82 fa_1_COUT_006:79 fa_1_COUT_006:80 734.152471
83 fa_1_COUT_006:80 fa_1_COUT_006:81 734.152471
84 fa_1_COUT_006:81 fa_1_COUT_006:82 734.152471
85 fa_1_COUT_006:82 fa_1_COUT_006:83 734.152471
86 fa_1_COUT_006:83 fa_1_COUT_006:84 734.152471
87 fa_1_COUT_006:84 fa_1_COUT_006:85 734.152471
88 fa_1_COUT_006:85 fa_1_COUT_006:86 734.152471
89 fa_1_COUT_006:86 fa_1_COUT_006:87 734.152471
90 fa_1_COUT_006:87 fa_1_COUT_006:88 734.152471
91 fa_1_COUT_006:88 fa_1_COUT_006:89 734.152471
92 fa_1_COUT_006:89 fa_1_COUT_006:90 734.152471
93 fa_1_COUT_006:90 fa_1_COUT_006:91 734.152471
94 fa_1_COUT_006:91 fa_1_COUT_006:92 734.152471
95 fa_1_COUT_006:92 fa_1_COUT_006:93 734.152471
96 fa_1_COUT_006:93 fa_1_COUT_006:94 734.152471
97 fa_1_COUT_006:94 fa_1_COUT_006:95 734.152471
98 fa_1_COUT_006:95 fa_1_COUT_006:96 734.152471
99 fa_1_COUT_006:96 fa_1_COUT_006:97 734.152471
100 fa_1_COUT_006:97 fa_1_COUT_006:98 734.152471
101 fa_1_COUT_006:98 fa_1_COUT_006:99 734.152471
102 fa_1_COUT_006:99 fa_1_COUT_006:100 734.152471
103 fa_1_COUT_006:100 fa_1_COUT_006:101 734.152471
104 fa_1_COUT_006:101 fa_1_COUT_006:102 734.152471
105 fa_1_COUT_006:102 fa_1_COUT_006:103 734.152471
106 fa_1_COUT_006:103 fa_1_COUT_006:104 734.152471
107 fa_1_COUT_006:104 fa_1_COUT_006:105 734.152471
108 fa_1_COUT_006:105 fa_1_COUT_006:106 734.152471
109 fa_1_COUT_006:106 u3:A 0
110 fa_1_COUT_006:1 fa_1_COUT_006:107 734.152471
111 fa_1_COUT_006:107 fa_1_COUT_006:108 734.152471
112 fa_1_COUT_006:108 fa_1_COUT_006:109 734.152471
113 fa_1_COUT_006:109 fa_1_COUT_006:110 734.152471
114 fa_1_COUT_006:110 fa_1_COUT_006:111 734.152471
115 fa_1_COUT_006:111 fa_1_COUT_006:112 734.152471
116 fa_1_COUT_006:112 fa_1_COUT_006:113 734.152471
117 fa_1_COUT_006:113 fa_1_COUT_006:114 734.152471
118 fa_1_COUT_006:114 fa_1_COUT_006:115 734.152471
119 fa_1_COUT_006:115 fa_1_COUT_006:116 734.152471
120 fa_1_COUT_006:116 fa_1_COUT_006:117 734.152471
121 fa_1_COUT_006:117 fa_1_COUT_006:118 734.152471
122 fa_1_COUT_006:118 fa_1_COUT_006:119 734.152471
123 fa_1_COUT_006:119 fa_1_COUT_006:120 734.152471
124 fa_1_COUT_006:120 fa_1_COUT_006:121 734.152471
125 fa_1_COUT_006:121 fa_1_COUT_006:122 734.152471
126 fa_1_COUT_006:122 fa_1_COUT_006:123 734.152471
127 fa_1_COUT_006:123 fa_1_COUT_006:124 734.152471
128 fa_1_COUT_006:124 fa_1_COUT_006:125 734.152471
129 fa_1_COUT_006:125 fa_1_COUT_006:126 734.152471
130 fa_1_COUT_006:126 fa_1_COUT_006:127 734.152471
131 fa_1_COUT_006:127 fa_1_COUT_006:128 734.152471
132 fa_1_COUT_006:128 fa_1_COUT_006:129 734.152471
133 fa_1_COUT_006:129 fa_1_COUT_006:130 734.152471
134 fa_1_COUT_006:130 fa_1_COUT_006:131 734.152471
135 fa_1_COUT_006:131 fa_1_COUT_006:132 734.152471
136 fa_1_COUT_006:132 fa_1_COUT_006:133 734.152471
137 fa_1_COUT_006:133 fa_1_COUT_006:134 734.152471
138 fa_1_COUT_006:134 fa_1_COUT_006:135 734.152471
139 fa_1_COUT_006:135 fa_1_COUT_006:136 734.152471
140 fa_1_COUT_006:136 fa_1_COUT_006:137 734.152471
141 fa_1_COUT_006:137 fa_1_COUT_006:138 734.152471
142 fa_1_COUT_006:138 fa_1_COUT_006:139 734.152471
143 fa_1_COUT_006:139 fa_1_COUT_006:140 734.152471
144 fa_1_COUT_006:140 fa_1_COUT_006:141 734.152471
145 fa_1_COUT_006:141 u4:B 0
*END
