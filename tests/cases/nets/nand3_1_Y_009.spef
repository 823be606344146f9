// Written by abceff nets -seed 1
// Case net nand3_1_Y_009: nand3_1 Y driving a star of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand3_1_Y_009"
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

*D_NET nand3_1_Y_009 121.474139
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand3_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 nand3_1_Y_009:1 0.867672422
2 nand3_1_Y_009:2 0.867672422
3 nand3_1_Y_009:3 0.867672422
4 nand3_1_Y_009:4 0.867672422
5 nand3_1_Y_009:5 0.867672422
6 nand3_1_Y_009:6 0.867672422
7 nand3_1_Y_009:7 0.867672422
8 nand3_1_Y_009:8 0.867672422
9 nand3_1_Y_009:9 0.867672422
10 nand3_1_Y_009:10 0.867672422
11 nand3_1_Y_009:11 0.867672422
12 nand3_1_Y_009:12 0.867672422
13 nand3_1_Y_009:13 0.867672422
14 nand3_1_Y_009:14 0.867672422
15 nand3_1_Y_009:15 0.867672422
16 nand3_1_Y_009:16 0.867672422
17 nand3_1_Y_009:17 0.867672422
18 nand3_1_Y_009:18 0.867672422
19 nand3_1_Y_009:19 0.867672422
20 nand3_1_Y_009:20 0.867672422
21 nand3_1_Y_009:21 0.867672422
22 nand3_1_Y_009:22 0.867672422
23 nand3_1_Y_009:23 0.867672422
24 nand3_1_Y_009:24 0.867672422
25 nand3_1_Y_009:25 0.867672422
26 nand3_1_Y_009:26 0.867672422
27 nand3_1_Y_009:27 0.867672422
28 nand3_1_Y_009:28 0.867672422
29 nand3_1_Y_009:29 0.867672422
30 nand3_1_Y_009:30 0.867672422
31 nand3_1_Y_009:31 0.867672422
32 nand3_1_Y_009:32 0.867672422
33 nand3_1_Y_009:33 0.867672422
34 nand3_1_Y_009:34 0.867672422
35 nand3_1_Y_009:35 0.867672422
36 nand3_1_Y_009:36 0.867672422
37 nand3_1_Y_009:37 0.867672422
38 nand3_1_Y_009:38 0.867672422
39 nand3_1_Y_009:39 0.867672422
40 nand3_1_Y_009:40 0.867672422
41 nand3_1_Y_009:41 0.867672422
42 nand3_1_Y_009:42 0.867672422
43 nand3_1_Y_009:43 0.867672422
44 nand3_1_Y_009:44 0.867672422
45 nand3_1_Y_009:45 0.867672422
46 nand3_1_Y_009:46 0.867672422
47 nand3_1_Y_009:47 0.867672422
48 nand3_1_Y_009:48 0.867672422
49 nand3_1_Y_009:49 0.867672422
50 nand3_1_Y_009:50 0.867672422
51 nand3_1_Y_009:51 0.867672422
52 nand3_1_Y_009:52 0.867672422
53 nand3_1_Y_009:53 0.867672422
54 nand3_1_Y_009:54 0.867672422
55 nand3_1_Y_009:55 0.867672422
56 nand3_1_Y_009:56 0.867672422
57 nand3_1_Y_009:57 0.867672422
58 nand3_1_Y_009:58 0.867672422
59 nand3_1_Y_009:59 0.867672422
60 nand3_1_Y_009:60 0.867672422
61 nand3_1_Y_009:61 0.867672422
62 nand3_1_Y_009:62 0.867672422
63 nand3_1_Y_009:63 0.867672422
64 nand3_1_Y_009:64 0.867672422
65 nand3_1_Y_009:65 0.867672422
66 nand3_1_Y_009:66 0.867672422
67 nand3_1_Y_009:67 0.867672422
68 nand3_1_Y_009:68 0.867672422
69 nand3_1_Y_009:69 0.867672422
70 nand3_1_Y_009:70 0.867672422
71 nand3_1_Y_009:71 0.433836211
72 nand3_1_Y_009:72 0.867672422
73 nand3_1_Y_009:73 0.867672422
74 nand3_1_Y_009:74 0.867672422
75 nand3_1_Y_009:75 0.867672422
76 nand3_1_Y_009:76 0.867672422
77 nand3_1_Y_009:77 0.867672422
78 nand3_1_Y_009:78 0.867672422
79 nand3_1_Y_009:79 0.867672422
80 nand3_1_Y_009:80 0.867672422
81 nand3_1_Y_009:81 0.867672422
82 nand3_1_Y_009:82 0.867672422
83 nand3_1_Y_009:83 0.867672422
84 nand3_1_Y_009:84 0.867672422
85 nand3_1_Y_009:85 0.867672422
86 nand3_1_Y_009:86 0.867672422
87 nand3_1_Y_009:87 0.867672422
88 nand3_1_Y_009:88 0.867672422
89 nand3_1_Y_009:89 0.867672422
90 nand3_1_Y_009:90 0.867672422
91 nand3_1_Y_009:91 0.867672422
92 nand3_1_Y_009:92 0.867672422
93 nand3_1_Y_009:93 0.867672422
94 nand3_1_Y_009:94 0.867672422
95 nand3_1_Y_009:95 0.867672422
96 nand3_1_Y_009:96 0.867672422
97 nand3_1_Y_009:97 0.867672422
98 nand3_1_Y_009:98 0.867672422
99 nand3_1_Y_009:99 0.867672422
100 nand3_1_Y_009:100 0.867672422
101 nand3_1_Y_009:101 0.867672422
102 nand3_1_Y_009:102 0.867672422
103 nand3_1_Y_009:103 0.867672422
104 nand3_1_Y_009:104 0.867672422
105 nand3_1_Y_009:105 0.867672422
106 nand3_1_Y_009:106 0.867672422
107 nand3_1_Y_009:107 0.867672422
108 nand3_1_Y_009:108 0.867672422
109 nand3_1_Y_009:109 0.867672422
110 nand3_1_Y_009:110 0.867672422
111 nand3_1_Y_009:111 0.867672422
112 nand3_1_Y_009:112 0.867672422
113 nand3_1_Y_009:113 0.867672422
114 nand3_1_Y_009:114 0.867672422
115 nand3_1_Y_009:115 0.867672422
116 nand3_1_Y_009:116 0.867672422
117 nand3_1_Y_009:117 0.867672422
118 nand3_1_Y_009:118 0.867672422
119 nand3_1_Y_009:119 0.867672422
120 nand3_1_Y_009:120 0.867672422
121 nand3_1_Y_009:121 0.867672422
122 nand3_1_Y_009:122 0.867672422
123 nand3_1_Y_009:123 0.867672422
124 nand3_1_Y_009:124 0.867672422
125 nand3_1_Y_009:125 0.867672422
126 nand3_1_Y_009:126 0.867672422
127 nand3_1_Y_009:127 0.867672422
128 nand3_1_Y_009:128 0.867672422
129 nand3_1_Y_009:129 0.867672422
130 nand3_1_Y_009:130 0.867672422
131 nand3_1_Y_009:131 0.867672422
132 nand3_1_Y_009:132 0.867672422
133 nand3_1_Y_009:133 0.867672422
134 nand3_1_Y_009:134 0.867672422
135 nand3_1_Y_009:135 0.867672422
136 nand3_1_Y_009:136 0.867672422
137 nand3_1_Y_009:137 0.867672422
138 nand3_1_Y_009:138 0.867672422
139 nand3_1_Y_009:139 0.867672422
140 nand3_1_Y_009:140 0.867672422
141 nand3_1_Y_009:141 0.433836211
*RES
1 u0:Y nand3_1_Y_009:1 0
2 nand3_1_Y_009:1 nand3_1_Y_009:2 745.088348
3 nand3_1_Y_009:2 nand3_1_Y_009:3 745.088348
4 nand3_1_Y_009:3 nand3_1_Y_009:4 745.088348
5 nand3_1_Y_009:4 nand3_1_Y_009:5 745.088348
6 nand3_1_Y_009:5 nand3_1_Y_009:6 745.088348
7 nand3_1_Y_009:6 nand3_1_Y_009:7 745.088348
8 nand3_1_Y_009:7 nand3_1_Y_009:8 745.088348
9 nand3_1_Y_009:8 nand3_1_Y_009:9 745.088348
10 nand3_1_Y_009:9 nand3_1_Y_009:10 745.088348
11 nand3_1_Y_009:10 nand3_1_Y_009:11 745.088348
12 nand3_1_Y_009:11 nand3_1_Y_009:12 745.088348
13 nand3_1_Y_009:12 nand3_1_Y_009:13 745.088348
14 nand3_1_Y_009:13 nand3_1_Y_009:14 745.088348
15 nand3_1_Y_009:14 nand3_1_Y_009:15 745.088348
16 nand3_1_Y_009:15 nand3_1_Y_009:16 745.088348
17 nand3_1_Y_009:16 nand3_1_Y_009:17 745.088348
18 nand3_1_Y_009:17 nand3_1_Y_009:18 745.088348
19 nand3_1_Y_009:18 nand3_1_Y_009:19 745.088348
20 nand3_1_Y_009:19 nand3_1_Y_009:20 745.088348
21 nand3_1_Y_009:20 nand3_1_Y_009:21 745.088348
22 nand3_1_Y_009:21 nand3_1_Y_009:22 745.088348
23 nand3_1_Y_009:22 nand3_1_Y_009:23 745.088348
24 nand3_1_Y_009:23 nand3_1_Y_009:24 745.088348
25 nand3_1_Y_009:24 nand3_1_Y_009:25 745.088348
26 nand3_1_Y_009:25 nand3_1_Y_009:26 745.088348
27 nand3_1_Y_009:26 nand3_1_Y_009:27 745.088348
28 nand3_1_Y_009:27 nand3_1_Y_009:28 745.088348
29 nand3_1_Y_009:28 nand3_1_Y_009:29 745.088348
30 nand3_1_Y_009:29 nand3_1_Y_009:30 745.088348
31 nand3_1_Y_009:30 nand3_1_Y_009:31 745.088348
32 nand3_1_Y_009:31 nand3_1_Y_009:32 745.088348
33 nand3_1_Y_009:32 nand3_1_Y_009:33 745.088348
34 nand3_1_Y_009:33 nand3_1_Y_009:34 745.088348
35 nand3_1_Y_009:34 nand3_1_Y_009:35 745.088348
36 nand3_1_Y_009:35 nand3_1_Y_009:36 745.088348
37 nand3_1_Y_009:36 nand3_1_Y_009:37 745.088348
38 nand3_1_Y_009:37 nand3_1_Y_009:38 745.088348
39 nand3_1_Y_009:38 nand3_1_Y_009:39 745.088348
40 nand3_1_Y_009:39 nand3_1_Y_009:40 745.088348
41 nand3_1_Y_009:40 nand3_1_Y_009:41 745.088348
42 nand3_1_Y_009:41 nand3_1_Y_009:42 745.088348
43 nand3_1_Y_009:42 nand3_1_Y_009:43 745.088348
44 nand3_1_Y_009:43 nand3_1_Y_009:44 745.088348
45 nand3_1_Y_009:44 nand3_1_Y_009:45 745.088348
46 nand3_1_Y_009:45 nand3_1_Y_009:46 745.088348
47 nand3_1_Y_009:46 nand3_1_Y_009:47 745.088348
48 nand3_1_Y_009:47 nand3_1_Y_009:48 745.088348
49 nand3_1_Y_009:48 nand3_1_Y_009:49 745.088348
50 nand3_1_Y_009:49 nand3_1_Y_009:50 745.088348
51 nand3_1_Y_009:50 nand3_1_Y_009:51 745.088348
52 nand3_1_Y_009:51 nand3_1_Y_009:52 745.088348
53 nand3_1_Y_009:52 nand3_1_Y_009:53 745.088348
54 nand3_1_Y_009:53 nand3_1_Y_009:54 745.088348
55 nand3_1_Y_009:54 nand3_1_Y_009:55 745.088348
56 nand3_1_Y_009:55 nand3_1_Y_009:56 745.088348
57 nand3_1_Y_009:56 nand3_1_Y_009:57 745.088348
58 nand3_1_Y_009:57 nand3_1_Y_009:58 745.088348
59 nand3_1_Y_009:58 nand3_1_Y_009:59 745.088348
60 nand3_1_Y_009:59 nand3_1_Y_009:60 745.088348
61 nand3_1_Y_009:60 nand3_1_Y_009:61 745.088348
62 nand3_1_Y_009:61 nand3_1_Y_009:62 745.088348
63 nand3_1_Y_009:62 nand3_1_Y_009:63 745.088348
64 nand3_1_Y_009:63 nand3_1_Y_009:64 745.088348
65 nand3_1_Y_009:64 nand3_1_Y_009:65 745.088348
66 nand3_1_Y_009:65 nand3_1_Y_009:66 745.088348
67 nand3_1_Y_009:66 nand3_1_Y_009:67 745.088348
68 nand3_1_Y_009:67 nand3_1_Y_009:68 745.088348
69 nand3_1_Y_009:68 nand3_1_Y_009:69 745.088348
70 nand3_1_Y_009:69 nand3_1_Y_009:70 745.088348
71 nand3_1_Y_009:70 nand3_1_Y_009:71 745.088348
72 nand3_1_Y_009:71 u1:B 0
73 nand3_1_Y_009:1 nand3_1_Y_009:72 745.088348
74 nand3_1_Y_009:72 nand3_1_Y_009:73 745.088348
75 nand3_1_Y_009:73 nand3_1_Y_009:74 745.088348
76 nand3_1_Y_009:74 nand3_1_Y_009:75 745.088348
77 nand3_1_Y_009:75 nand3_1_Y_009:76 745.088348
78 nand3_1_Y_009:76 nand3_1_Y_009:77 745.088348
79 nand3_1_Y_009:77 nand3_1_Y_009:78 745.088348
80 nand3_1_Y_009:78 nand3_1_Y_009:79 745.088348
81 nand3_1_Y_009:79 nand3_1_Y_009:80 745.088348
82 nand3_1_Y_009:80 nand3_1_Y_009:81 745.088348
83 nand3_1_Y_009:81 nand3_1_Y_009:82 745.088348
84 nand3_1_Y_009:82 nand3_1_Y_009:83 745.088348
85 nand3_1_Y_009:83 nand3_1_Y_009:84 745.088348
86 nand3_1_Y_009:84 nand3_1_Y_009:85 745.088348
87 nand3_1_Y_009:85 nand3_1_Y_009:86 745.088348
88 nand3_1_Y_009:86 nand3_1_Y_009:87 745.088348
89 nand3_1_Y_009:87 nand3_1_Y_009:88 745.088348
90 nand3_1_Y_009:88 nand3_1_Y_009:89 745.088348
91 nand3_1_Y_009:89 nand3_1_Y_009:90 745.088348
92 nand3_1_Y_009:90 nand3_1_Y_009:91 745.088348
93 nand3_1_Y_009:91 nand3_1_Y_009:92 745.088348
94 nand3_1_Y_009:92 nand3_1_Y_009:93 745.088348
95 nand3_1_Y_009:93 nand3_1_Y_009:94 745.088348
96 nand3_1_Y_009:94 nand3_1_Y_009:95 745.088348
97 nand3_1_Y_009:95 nand3_1_Y_009:96 745.088348
98 nand3_1_Y_009:96 nand3_1_Y_009:97 745.088348
99 nand3_1_Y_009:97 nand3_1_Y_009:98 745.088348
100 nand3_1_Y_009:98 nand3_1_Y_009:99 745.088348
101 nand3_1_Y_009:99 nand3_1_Y_009:100 745.088348
102 nand3_1_Y_009:100 nand3_1_Y_009:101 745.088348
103 nand3_1_Y_009:101 nand3_1_Y_009:102 745.088348
104 nand3_1_Y_009:102 nand3_1_Y_009:103 745.088348
105 nand3_1_Y_009:103 nand3_1_Y_009:104 745.088348
106 nand3_1_Y_009:104 nand3_1_Y_009:105 745.088348
107 nand3_1_Y_009:105 nand3_1_Y_009:106 745.088348
108 nand3_1_Y_009:106 nand3_1_Y_009:107 745.088348
109 nand3_1_Y_009:107 nand3_1_Y_009:108 745.088348
110 nand3_1_Y_009:108 nand3_1_Y_009:109 745.088348
111 nand3_1_Y_009:109 nand3_1_Y_009:110 745.088348
112 nand3_1_Y_009:110 nand3_1_Y_009:111 745.088348
113 nand3_1_Y_009:111 nand3_1_Y_009:112 745.088348
114 nand3_1_Y_009:112 nand3_1_Y_009:113 745.088348
115 nand3_1_Y_009:113 nand3_1_Y_009:114 745.088348
116 nand3_1_Y_009:114 nand3_1_Y_009:115 745.088348
117 nand3_1_Y_009:115 nand3_1_Y_009:116 745.088348
118 nand3_1_Y_009:116 nand3_1_Y_009:117 745.088348
119 nand3_1_Y_009:117 nand3_1_Y_009:118 745.088348
120 nand3_1_Y_009:118 nand3_1_Y_009:119 745.088348
121 nand3_1_Y_009:119 nand3_1_Y_009:120 745.088348
122 nand3_1_Y_009:120 nand3_1_Y_009:121 745.088348
123 nand3_1_Y_009:121 nand3_1_Y_009:122 745.088348
124 nand3_1_Y_009:122 nand3_1_Y_009:123 745.088348
125 nand3_1_Y_009:123 nand3_1_Y_009:124 745.088348
126 nand3_1_Y_009:124 nand3_1_Y_009:125 745.088348
127 nand3_1_Y_009:125 nand3_1_Y_009:126 745.088348
128 nand3_1_Y_009:126 nand3_1_Y_009:127 745.088348
129 nand3_1_Y_009:127 nand3_1_Y_009:128 745.088348
130 nand3_1_Y_009:128 nand3_1_Y_009:129 745.088348
131 nand3_1_Y_009:129 nand3_1_Y_009:130 745.088348
132 nand3_1_Y_009:130 nand3_1_Y_009:131 745.088348
133 nand3_1_Y_009:131 nand3_1_Y_009:132 745.088348
134 nand3_1_Y_009:132 nand3_1_Y_009:133 745.088348
135 nand3_1_Y_009:133 nand3_1_Y_009:134 745.088348
136 nand3_1_Y_009:134 nand3_1_Y_009:135 745.088348
137 nand3_1_Y_009:135 nand3_1_Y_009:136 745.088348
138 nand3_1_Y_009:136 nand3_1_Y_009:137 745.088348
139 nand3_1_Y_009:137 nand3_1_Y_009:138 745.088348
140 nand3_1_Y_009:138 nand3_1_Y_009:139 745.088348
141 nand3_1_Y_009:139 nand3_1_Y_009:140 745.088348
142 nand3_1_Y_009:140 nand3_1_Y_009:141 745.088348
143 nand3_1_Y_009:141 u2:A 0
*END
