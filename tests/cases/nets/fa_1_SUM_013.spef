// Written by abceff nets -seed 1
// Case net fa_1_SUM_013: fa_1 SUM driving a htree of fanout 4 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_SUM_013"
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

*D_NET fa_1_SUM_013 125.064381
*CONN
*I u0:SUM O *D sky130_fd_sc_hd__fa_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*I u3:A I *D sky130_fd_sc_hd__nand2_1
*I u4:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 fa_1_SUM_013:1 0.434251324
2 fa_1_SUM_013:2 0.868502649
3 fa_1_SUM_013:3 0.868502649
4 fa_1_SUM_013:4 0.868502649
5 fa_1_SUM_013:5 0.868502649
6 fa_1_SUM_013:6 0.868502649
7 fa_1_SUM_013:7 0.868502649
8 fa_1_SUM_013:8 0.868502649
9 fa_1_SUM_013:9 0.868502649
10 fa_1_SUM_013:10 0.868502649
11 fa_1_SUM_013:11 0.868502649
12 fa_1_SUM_013:12 0.868502649
13 fa_1_SUM_013:13 0.868502649
14 fa_1_SUM_013:14 0.868502649
15 fa_1_SUM_013:15 0.868502649
16 fa_1_SUM_013:16 0.868502649
17 fa_1_SUM_013:17 0.868502649
18 fa_1_SUM_013:18 0.868502649
19 fa_1_SUM_013:19 0.868502649
20 fa_1_SUM_013:20 0.868502649
21 fa_1_SUM_013:21 0.868502649
22 fa_1_SUM_013:22 0.868502649
23 fa_1_SUM_013:23 0.868502649
24 fa_1_SUM_013:24 0.868502649
25 fa_1_SUM_013:25 0.868502649
26 fa_1_SUM_013:26 0.868502649
27 fa_1_SUM_013:27 0.868502649
28 fa_1_SUM_013:28 0.868502649
29 fa_1_SUM_013:29 0.868502649
30 fa_1_SUM_013:30 0.868502649
31 fa_1_SUM_013:31 0.868502649
32 fa_1_SUM_013:32 0.868502649
33 fa_1_SUM_013:33 0.868502649
34 fa_1_SUM_013:34 0.868502649
35 fa_1_SUM_013:35 0.868502649
36 fa_1_SUM_013:36 0.868502649
37 fa_1_SUM_013:37 1.30275397
38 fa_1_SUM_013:38 0.868502649
39 fa_1_SUM_013:39 0.868502649
40 fa_1_SUM_013:40 0.868502649
41 fa_1_SUM_013:41 0.868502649
42 fa_1_SUM_013:42 0.868502649
43 fa_1_SUM_013:43 0.868502649
44 fa_1_SUM_013:44 0.868502649
45 fa_1_SUM_013:45 0.868502649
46 fa_1_SUM_013:46 0.868502649
47 fa_1_SUM_013:47 0.868502649
48 fa_1_SUM_013:48 0.868502649
49 fa_1_SUM_013:49 0.868502649
50 fa_1_SUM_013:50 0.868502649
51 fa_1_SUM_013:51 0.868502649
52 fa_1_SUM_013:52 0.868502649
53 fa_1_SUM_013:53 0.868502649
54 fa_1_SUM_013:54 0.868502649
55 fa_1_SUM_013:55 1.30275397
56 fa_1_SUM_013:56 0.868502649
57 fa_1_SUM_013:57 0.868502649
58 fa_1_SUM_013:58 0.868502649
59 fa_1_SUM_013:59 0.868502649
60 fa_1_SUM_013:60 0.868502649
61 fa_1_SUM_013:61 0.868502649
62 fa_1_SUM_013:62 0.868502649
63 fa_1_SUM_013:63 0.868502649
64 fa_1_SUM_013:64 0.868502649
65 fa_1_SUM_013:65 0.868502649
66 fa_1_SUM_013:66 0.868502649
67 fa_1_SUM_013:67 0.868502649
68 fa_1_SUM_013:68 0.868502649
69 fa_1_SUM_013:69 0.868502649
70 fa_1_SUM_013:70 0.868502649
71 fa_1_SUM_013:71 0.868502649
72 fa_1_SUM_013:72 0.868502649
73 fa_1_SUM_013:73 0.434251324
74 fa_1_SUM_013:74 0.868502649
75 fa_1_SUM_013:75 0.868502649
76 fa_1_SUM_013:76 0.868502649
77 fa_1_SUM_013:77 0.868502649
78 fa_1_SUM_013:78 0.868502649
79 fa_1_SUM_013:79 0.868502649
80 fa_1_SUM_013:80 0.868502649
81 fa_1_SUM_013:81 0.868502649
82 fa_1_SUM_013:82 0.868502649
83 fa_1_SUM_013:83 0.868502649
84 fa_1_SUM_013:84 0.868502649
85 fa_1_SUM_013:85 0.868502649
86 fa_1_SUM_013:86 0.868502649
87 fa_1_SUM_013:87 0.868502649
88 fa_1_SUM_013:88 0.868502649
89 fa_1_SUM_013:89 0.868502649
90 fa_1_SUM_013:90 0.868502649
91 fa_1_SUM_013:91 0.434251324
92 fa_1_SUM_013:92 0.868502649
93 fa_1_SUM_013:93 0.868502649
94 fa_1_SUM_013:94 0.868502649
95 fa_1_SUM_013:95 0.868502649
96 fa_1_SUM_013:96 0.868502649
97 fa_1_SUM_013:97 0.868502649
98 fa_1_SUM_013:98 0.868502649
99 fa_1_SUM_013:99 0.868502649
100 fa_1_SUM_013:100 0.868502649
101 fa_1_SUM_013:101 0.868502649
102 fa_1_SUM_013:102 0.868502649
103 fa_1_SUM_013:103 0.868502649
104 fa_1_SUM_013:104 0.868502649
105 fa_1_SUM_013:105 0.868502649
106 fa_1_SUM_013:106 0.868502649
107 fa_1_SUM_013:107 0.868502649
108 fa_1_SUM_013:108 0.868502649
109 fa_1_SUM_013:109 1.30275397
110 fa_1_SUM_013:110 0.868502649
111 fa_1_SUM_013:111 0.868502649
112 fa_1_SUM_013:112 0.868502649
113 fa_1_SUM_013:113 0.868502649
114 fa_1_SUM_013:114 0.868502649
115 fa_1_SUM_013:115 0.868502649
116 fa_1_SUM_013:116 0.868502649
117 fa_1_SUM_013:117 0.868502649
118 fa_1_SUM_013:118 0.868502649
119 fa_1_SUM_013:119 0.868502649
120 fa_1_SUM_013:120 0.868502649
121 fa_1_SUM_013:121 0.868502649
122 fa_1_SUM_013:122 0.868502649
123 fa_1_SUM_013:123 0.868502649
124 fa_1_SUM_013:124 0.868502649
125 fa_1_SUM_013:125 0.868502649
126 fa_1_SUM_013:126 0.868502649
127 fa_1_SUM_013:127 0.434251324
128 fa_1_SUM_013:128 0.868502649
129 fa_1_SUM_013:129 0.868502649
130 fa_1_SUM_013:130 0.868502649
131 fa_1_SUM_013:131 0.868502649
132 fa_1_SUM_013:132 0.868502649
133 fa_1_SUM_013:133 0.868502649
134 fa_1_SUM_013:134 0.868502649
135 fa_1_SUM_013:135 0.868502649
136 fa_1_SUM_013:136 0.868502649
137 fa_1_SUM_013:137 0.868502649
138 fa_1_SUM_013:138 0.868502649
139 fa_1_SUM_013:139 0.868502649
140 fa_1_SUM_013:140 0.868502649
141 fa_1_SUM_013:141 0.868502649
142 fa_1_SUM_013:142 0.868502649
143 fa_1_SUM_013:143 0.868502649
144 fa_1_SUM_013:144 0.868502649
145 fa_1_SUM_013:145 0.434251324
*RES
1 u0:SUM fa_1_SUM_013:1 0
2 fa_1_SUM_013:1 fa_1_SUM_013:2 745.801281
3 fa_1_SUM_013:2 fa_1_SUM_013:3 745.801281
4 fa_1_SUM_013:3 fa_1_SUM_013:4 745.801281
5 fa_1_SUM_013:4 fa_1_SUM_013:5 745.801281
6 fa_1_SUM_013:5 fa_1_SUM_013:6 745.801281
7 fa_1_SUM_013:6 fa_1_SUM_013:7 745.801281
8 fa_1_SUM_013:7 fa_1_SUM_013:8 745.801281
9 fa_1_SUM_013:8 fa_1_SUM_013:9 745.801281
10 fa_1_SUM_013:9 fa_1_SUM_013:10 745.801281
11 fa_1_SUM_013:10 fa_1_SUM_013:11 745.801281
12 fa_1_SUM_013:11 fa_1_SUM_013:12 745.801281
13 fa_1_SUM_013:12 fa_1_SUM_013:13 745.801281
14 fa_1_SUM_013:13 fa_1_SUM_013:14 745.801281
15 fa_1_SUM_013:14 fa_1_SUM_013:15 745.801281
16 fa_1_SUM_013:15 fa_1_SUM_013:16 745.801281
17 fa_1_SUM_013:16 fa_1_SUM_013:17 745.801281
18 fa_1_SUM_013:17 fa_1_SUM_013:18 745.801281
19 fa_1_SUM_013:18 fa_1_SUM_013:19 745.801281
20 fa_1_SUM_013:19 fa_1_SUM_013:20 745.801281
21 fa_1_SUM_013:20 fa_1_SUM_013:21 745.801281
22 fa_1_SUM_013:21 fa_1_SUM_013:22 745.801281
23 fa_1_SUM_013:22 fa_1_SUM_013:23 745.801281
24 fa_1_SUM_013:23 fa_1_SUM_013:24 745.801281
25 fa_1_SUM_013:24 fa_1_SUM_013:25 745.801281
26 fa_1_SUM_013:25 fa_1_SUM_013:26 745.801281
27 fa_1_SUM_013:26 fa_1_SUM_013:27 745.801281
28 fa_1_SUM_013:27 fa_1_SUM_013:28 745.801281
29 fa_1_SUM_013:28 fa_1_SUM_013:29 745.801281
30 fa_1_SUM_013:29 fa_1_SUM_013:30 745.801281
31 fa_1_SUM_013:30 fa_1_SUM_013:31 745.801281
32 fa_1_SUM_013:31 fa_1_SUM_013:32 745.801281
33 fa_1_SUM_013:32 fa_1_SUM_013:33 745.801281
34 fa_1_SUM_013:33 fa_1_SUM_013:34 745.801281
35 fa_1_SUM_013:34 fa_1_SUM_013:35 745.801281
36 fa_1_SUM_013:35 fa_1_SUM_013:36 745.801281
37 fa_1_SUM_013:36 fa_1_SUM_013:37 745.801281
38 fa_1_SUM_013:37 fa_1_SUM_013:38 745.801281
39 fa_1_SUM_013:38 fa_1_SUM_013:39 745.801281
40 fa_1_SUM_013:39 fa_1_SUM_013:40 745.801281
41 fa_1_SUM_013:40 fa_1_SUM_013:41 745.801281
42 fa_1_SUM_013:41 fa_1_SUM_013:42 745.801281
43 fa_1_SUM_013:42 fa_1_SUM_013:43 745.801281
44 fa_1_SUM_013:43 fa_1_SUM_013:44 745.801281
45 fa_1_SUM_013:44 fa_1_SUM_013:45 745.801281
46 fa_1_SUM_013:45 fa_1_SUM_013:46 745.801281
47 fa_1_SUM_013:46 fa_1_SUM_013:47 745.801281
48 fa_1_SUM_013:47 fa_1_SUM_013:48 745.801281
49 fa_1_SUM_013:48 fa_1_SUM_013:49 745.801281
50 fa_1_SUM_013:49 fa_1_SUM_013:50 745.801281
51 fa_1_SUM_013:50 fa_1_SUM_013:51 745.801281
52 fa_1_SUM_013:51 fa_1_SUM_013:52 745.801281
53 fa_1_SUM_013:52 fa_1_SUM_013:53 745.801281
54 fa_1_SUM_013:53 fa_1_SUM_013:54 745.801281
55 fa_1_SUM_013:54 fa_1_SUM_013:55 745.801281
56 fa_1_SUM_013:55 fa_1_SUM_013:56 745.801281
57 fa_1_SUM_013:56 fa_1_SUM_013:57 745.801281
58 fa_1_SUM_013:57 fa_1_SUM_013:58 745.801281
59 fa_1_SUM_013:58 fa_1_SUM_013:59 745.801281
60 fa_1_SUM_013:59 fa_1_SUM_013:60 745.801281
61 fa_1_SUM_013:60 fa_1_SUM_013:61 745.801281
62 fa_1_SUM_013:61 fa_1_SUM_013:62 745.801281
63 fa_1_SUM_013:62 fa_1_SUM_013:63 745.801281
64 fa_1_SUM_013:63 fa_1_SUM_013:64 745.801281
65 fa_1_SUM_013:64 fa_1_SUM_013:65 745.801281
66 fa_1_SUM_013:65 fa_1_SUM_013:66 745.801281
67 fa_1_SUM_013:66 fa_1_SUM_013:67 745.801281
68 fa_1_SUM_013:67 fa_1_SUM_013:68 745.801281
69 fa_1_SUM_013:68 fa_1_SUM_013:69 745.801281
70 fa_1_SUM_013:69 fa_1_SUM_013:70 745.801281
71 fa_1_SUM_013:70 fa_1_SUM_013:71 745.801281
72 fa_1_SUM_013:71 fa_1_SUM_013:72 745.801281
73 fa_1_SUM_013:72 fa_1_SUM_013:73 745.801281
74 fa_1_SUM_013:73 u1:A 0
75 fa_1_SUM_013:55 fa_1_SUM_013:74 745.801281
76 fa_1_SUM_013:74 fa_1_SUM_013:75 745.801281
77 fa_1_SUM_013:75 fa_1_SUM_013:76 745.801281
78 fa_1_SUM_013:76 fa_1_SUM_013:77 745.801281
79 fa_1_SUM_013:77 fa_1_SUM_013:78 745.801281
80 fa_1_SUM_013:78 fa_1_SUM_013:79 745.801281
81 fa_1_SUM_013:79 fa_1_SUM_013:80 745.801281
82 fa_1_SUM_013:80 fa_1_SUM_013:81 745.801281
83 fa_1_SUM_013:81 fa_1_SUM_013:82 745.801281
84 fa_1_SUM_013:82 fa_1_SUM_013:83 745.801281
85 fa_1_SUM_013:83 fa_1_SUM_013:84 745.801281
86 fa_1_SUM_013:84 fa_1_SUM_013:85 745.801281
87 fa_1_SUM_013:85 fa_1_SUM_013:86 745.801281
88 fa_1_SUM_013:86 fa_1_SUM_013:87 745.801281
89 fa_1_SUM_013:87 fa_1_SUM_013:88 745.801281
90 fa_1_SUM_013:88 fa_1_SUM_013:89 745.801281
91 fa_1_SUM_013:89 fa_1_SUM_013:90 745.801281
92 fa_1_SUM_013:90 fa_1_SUM_013:91 745.801281
93 fa_1_SUM_013:91 u2:A 0
94 fa_1_SUM_013:37 fa_1_SUM_013:92 745.801281
95 fa_1_SUM_013:92 fa_1_SUM_013:93 745.801281
96 fa_1_SUM_013:93 fa_1_SUM_013:94 745.801281
97 fa_1_SUM_013:94 fa_1_SUM_013:95 745.801281
98 fa_1_SUM_013:95 fa_1_SUM_013:96 745.801281
99 fa_1_SUM_013:96 fa_1_SUM_013:97 745.801281
100 fa_1_SUM_013:97 fa_1_SUM_013:98 745.801281
101 fa_1_SUM_013:98 fa_1_SUM_013:99 745.801281
102 fa_1_SUM_013:99 fa_1_SUM_013:100 745.801281
103 fa_1_SUM_013:100 fa_1_SUM_013:101 745.801281
104 fa_1_SUM_013:101 fa_1_SUM_013:102 745.801281
105 fa_1_SUM_013:102 fa_1_SUM_013:103 745.801281
106 fa_1_SUM_013:103 fa_1_SUM_013:104 745.801281
107 fa_1_SUM_013:104 fa_1_SUM_013:105 745.801281
108 fa_1_SUM_013:105 fa_1_SUM_013:106 745.801281
109 fa_1_SUM_013:106 fa_1_SUM_013:107 745.801281
110 fa_1_SUM_013:107 fa_1_SUM_013:108 745.801281
111 fa_1_SUM_013:108 fa_1_SUM_013:109 745.801281
112 fa_1_SUM_013:109 fa_1_SUM_013:110 745.801281
113 fa_1_SUM_013:110 fa_1_SUM_013:111 745.801281
114 fa_1_SUM_013:111 fa_1_SUM_013:112 745.801281
115 fa_1_SUM_013:112 fa_1_SUM_013:113 745.801281
116 fa_1_SUM_013:113 fa_1_SUM_013:114 745.801281
117 fa_1_SUM_013:114 fa_1_SUM_013:115 745.801281
118 fa_1_SUM_013:115 fa_1_SUM_013:116 745.801281
119 fa_1_SUM_013:116 fa_1_SUM_013:117 745.801281
120 fa_1_SUM_013:117 fa_1_SUM_013:118 745.801281
121 fa_1_SUM_013:118 fa_1_SUM_013:119 745.801281
122 fa_1_SUM_013:119 fa_1_SUM_013:120 745.801281
123 fa_1_SUM_013:120 fa_1_SUM_013:121 745.801281
124 fa_1_SUM_013:121 fa_1_SUM_013:122 745.801281
125 fa_1_SUM_013:122 fa_1_SUM_013:123 745.801281
126 fa_1_SUM_013:123 fa_1_SUM_013:124 745.801281
127 fa_1_SUM_013:124 fa_1_SUM_013:125 745.801281
128 fa_1_SUM_013:125 fa_1_SUM_013:126 745.801281
129 fa_1_SUM_013:126 fa_1_SUM_013:127 745.801281
130 fa_1_SUM_013:127 u3:A 0
131 fa_1_SUM_013:109 fa_1_SUM_013:128 745.801281
132 fa_1_SUM_013:128 fa_1_SUM_013:129 745.801281
133 fa_1_SUM_013:129 fa_1_SUM_013:130 745.801281
134 fa_1_SUM_013:130 fa_1_SUM_013:131 745.801281
135 fa_1_SUM_013:131 fa_1_SUM_013:132 745.801281
136 fa_1_SUM_013:132 fa_1_SUM_013:133 745.801281
137 fa_1_SUM_013:133 fa_1_SUM_013:134 745.801281
138 fa_1_SUM_013:134 fa_1_SUM_013:135 745.801281
139 fa_1_SUM_013:135 fa_1_SUM_013:136 745.801281
140 fa_1_SUM_013:136 fa_1_SUM_013:137 745.801281
141 fa_1_SUM_013:137 fa_1_SUM_013:138 745.801281
142 fa_1_SUM_013:138 fa_1_SUM_013:139 745.801281
143 fa_1_SUM_013:139 fa_1_SUM_013:140 745.801281
144 fa_1_SUM_013:140 fa_1_SUM_013:141 745.801281
145 fa_1_SUM_013:141 fa_1_SUM_013:142 745.801281
146 fa_1_SUM_013:142 fa_1_SUM_013:143 745.801281
147 fa_1_SUM_013:143 fa_1_SUM_013:144 745.801281
148 fa_1_SUM_013:144 fa_1_SUM_013:145 745.801281
149 fa_1_SUM_013:145 u4:A 0
*END
