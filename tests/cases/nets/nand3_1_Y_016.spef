// Written by abceff nets -seed 1
// Case net nand3_1_Y_016: nand3_1 Y driving a comb of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand3_1_Y_016"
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

*D_NET nand3_1_Y_016 126.542818
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand3_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*I u2:C I *D sky130_fd_sc_hd__nand3_1
*CAP
1 nand3_1_Y_016:1 0.430417747
2 nand3_1_Y_016:2 0.860835494
3 nand3_1_Y_016:3 0.860835494
4 nand3_1_Y_016:4 0.860835494
5 nand3_1_Y_016:5 0.860835494
6 nand3_1_Y_016:6 0.860835494
7 nand3_1_Y_016:7 0.860835494
8 nand3_1_Y_016:8 0.860835494
9 nand3_1_Y_016:9 0.860835494
10 nand3_1_Y_016:10 0.860835494
11 nand3_1_Y_016:11 0.860835494
12 nand3_1_Y_016:12 0.860835494
13 nand3_1_Y_016:13 0.860835494
14 nand3_1_Y_016:14 0.860835494
15 nand3_1_Y_016:15 0.860835494
16 nand3_1_Y_016:16 0.860835494
17 nand3_1_Y_016:17 0.860835494
18 nand3_1_Y_016:18 0.860835494
19 nand3_1_Y_016:19 0.860835494
20 nand3_1_Y_016:20 0.860835494
21 nand3_1_Y_016:21 0.860835494
22 nand3_1_Y_016:22 0.860835494
23 nand3_1_Y_016:23 0.860835494
24 nand3_1_Y_016:24 0.860835494
25 nand3_1_Y_016:25 0.860835494
26 nand3_1_Y_016:26 0.860835494
27 nand3_1_Y_016:27 0.860835494
28 nand3_1_Y_016:28 0.860835494
29 nand3_1_Y_016:29 0.860835494
30 nand3_1_Y_016:30 0.860835494
31 nand3_1_Y_016:31 0.860835494
32 nand3_1_Y_016:32 0.860835494
33 nand3_1_Y_016:33 0.860835494
34 nand3_1_Y_016:34 0.860835494
35 nand3_1_Y_016:35 0.860835494
36 nand3_1_Y_016:36 0.860835494
37 nand3_1_Y_016:37 0.860835494
38 nand3_1_Y_016:38 0.860835494
39 nand3_1_Y_016:39 0.860835494
40 nand3_1_Y_016:40 0.860835494
41 nand3_1_Y_016:41 0.860835494
42 nand3_1_Y_016:42 0.860835494
43 nand3_1_Y_016:43 0.860835494
44 nand3_1_Y_016:44 0.860835494
45 nand3_1_Y_016:45 0.860835494
46 nand3_1_Y_016:46 0.860835494
47 nand3_1_Y_016:47 0.860835494
48 nand3_1_Y_016:48 0.860835494
49 nand3_1_Y_016:49 0.860835494
50 nand3_1_Y_016:50 1.28264489
51 nand3_1_Y_016:51 0.843618784
52 nand3_1_Y_016:52 0.843618784
53 nand3_1_Y_016:53 0.843618784
54 nand3_1_Y_016:54 0.843618784
55 nand3_1_Y_016:55 0.843618784
56 nand3_1_Y_016:56 0.843618784
57 nand3_1_Y_016:57 0.843618784
58 nand3_1_Y_016:58 0.843618784
59 nand3_1_Y_016:59 0.843618784
60 nand3_1_Y_016:60 0.843618784
61 nand3_1_Y_016:61 0.843618784
62 nand3_1_Y_016:62 0.843618784
63 nand3_1_Y_016:63 0.843618784
64 nand3_1_Y_016:64 0.843618784
65 nand3_1_Y_016:65 0.843618784
66 nand3_1_Y_016:66 0.843618784
67 nand3_1_Y_016:67 0.843618784
68 nand3_1_Y_016:68 0.843618784
69 nand3_1_Y_016:69 0.843618784
70 nand3_1_Y_016:70 0.843618784
71 nand3_1_Y_016:71 0.843618784
72 nand3_1_Y_016:72 0.843618784
73 nand3_1_Y_016:73 0.843618784
74 nand3_1_Y_016:74 0.843618784
75 nand3_1_Y_016:75 0.421809392
76 nand3_1_Y_016:76 0.860835494
77 nand3_1_Y_016:77 0.860835494
78 nand3_1_Y_016:78 0.860835494
79 nand3_1_Y_016:79 0.860835494
80 nand3_1_Y_016:80 0.860835494
81 nand3_1_Y_016:81 0.860835494
82 nand3_1_Y_016:82 0.860835494
83 nand3_1_Y_016:83 0.860835494
84 nand3_1_Y_016:84 0.860835494
85 nand3_1_Y_016:85 0.860835494
86 nand3_1_Y_016:86 0.860835494
87 nand3_1_Y_016:87 0.860835494
88 nand3_1_Y_016:88 0.860835494
89 nand3_1_Y_016:89 0.860835494
90 nand3_1_Y_016:90 0.860835494
91 nand3_1_Y_016:91 0.860835494
92 nand3_1_Y_016:92 0.860835494
93 nand3_1_Y_016:93 0.860835494
94 nand3_1_Y_016:94 0.860835494
95 nand3_1_Y_016:95 0.860835494
96 nand3_1_Y_016:96 0.860835494
97 nand3_1_Y_016:97 0.860835494
98 nand3_1_Y_016:98 0.860835494
99 nand3_1_Y_016:99 0.860835494
100 nand3_1_Y_016:100 0.860835494
101 nand3_1_Y_016:101 0.860835494
102 nand3_1_Y_016:102 0.860835494
103 nand3_1_Y_016:103 0.860835494
104 nand3_1_Y_016:104 0.860835494
105 nand3_1_Y_016:105 0.860835494
106 nand3_1_Y_016:106 0.860835494
107 nand3_1_Y_016:107 0.860835494
108 nand3_1_Y_016:108 0.860835494
109 nand3_1_Y_016:109 0.860835494
110 nand3_1_Y_016:110 0.860835494
111 nand3_1_Y_016:111 0.860835494
112 nand3_1_Y_016:112 0.860835494
113 nand3_1_Y_016:113 0.860835494
114 nand3_1_Y_016:114 0.860835494
115 nand3_1_Y_016:115 0.860835494
116 nand3_1_Y_016:116 0.860835494
117 nand3_1_Y_016:117 0.860835494
118 nand3_1_Y_016:118 0.860835494
119 nand3_1_Y_016:119 0.860835494
120 nand3_1_Y_016:120 0.860835494
121 nand3_1_Y_016:121 0.860835494
122 nand3_1_Y_016:122 0.860835494
123 nand3_1_Y_016:123 0.860835494
124 nand3_1_Y_016:124 0.852227139
125 nand3_1_Y_016:125 0.843618784
126 nand3_1_Y_016:126 0.843618784
127 nand3_1_Y_016:127 0.843618784
128 nand3_1_Y_016:128 0.843618784
129 nand3_1_Y_016:129 0.843618784
130 nand3_1_Y_016:130 0.843618784
131 nand3_1_Y_016:131 0.843618784
132 nand3_1_Y_016:132 0.843618784
133 nand3_1_Y_016:133 0.843618784
134 nand3_1_Y_016:134 0.843618784
135 nand3_1_Y_016:135 0.843618784
136 nand3_1_Y_016:136 0.843618784
137 nand3_1_Y_016:137 0.843618784
138 nand3_1_Y_016:138 0.843618784
139 nand3_1_Y_016:139 0.843618784
140 nand3_1_Y_016:140 0.843618784
141 nand3_1_Y_016:141 0.843618784
142 nand3_1_Y_016:142 0.843618784
143 nand3_1_Y_016:143 0.843618784
144 nand3_1_Y_016:144 0.843618784
145 nand3_1_Y_016:145 0.843618784
146 nand3_1_Y_016:146 0.843618784
147 nand3_1_Y_016:147 0.843618784
148 nand3_1_Y_016:148 0.843618784
149 nand3_1_Y_016:149 0.421809392
*RES
1 u0:Y nand3_1_Y_016:1 0
2 nand3_1_Y_016:1 nand3_1_Y_016:2 739.217336
3 nand3_1_Y_016:2 nand3_1_Y_016:3 739.217336
4 nand3_1_Y_016:3 nand3_1_Y_016:4 739.217336
5 nand3_1_Y_016:4 nand3_1_Y_016:5 739.217336
6 nand3_1_Y_016:5 nand3_1_Y_016:6 739.217336
7 nand3_1_Y_016:6 nand3_1_Y_016:7 739.217336
8 nand3_1_Y_016:7 nand3_1_Y_016:8 739.217336
9 nand3_1_Y_016:8 nand3_1_Y_016:9 739.217336
10 nand3_1_Y_016:9 nand3_1_Y_016:10 739.217336
11 nand3_1_Y_016:10 nand3_1_Y_016:11 739.217336
12 nand3_1_Y_016:11 nand3_1_Y_016:12 739.217336
13 nand3_1_Y_016:12 nand3_1_Y_016:13 739.217336
14 nand3_1_Y_016:13 nand3_1_Y_016:14 739.217336
15 nand3_1_Y_016:14 nand3_1_Y_016:15 739.217336
16 nand3_1_Y_016:15 nand3_1_Y_016:16 739.217336
17 nand3_1_Y_016:16 nand3_1_Y_016:17 739.217336
18 nand3_1_Y_016:17 nand3_1_Y_016:18 739.217336
19 nand3_1_Y_016:18 nand3_1_Y_016:19 739.217336
20 nand3_1_Y_016:19 nand3_1_Y_016:20 739.217336
21 nand3_1_Y_016:20 nand3_1_Y_016:21 739.217336
22 nand3_1_Y_016:21 nand3_1_Y_016:22 739.217336
23 nand3_1_Y_016:22 nand3_1_Y_016:23 739.217336
24 nand3_1_Y_016:23 nand3_1_Y_016:24 739.217336
25 nand3_1_Y_016:24 nand3_1_Y_016:25 739.217336
26 nand3_1_Y_016:25 nand3_1_Y_016:26 739.217336
27 nand3_1_Y_016:26 nand3_1_Y_016:27 739.217336
28 nand3_1_Y_016:27 nand3_1_Y_016:28 739.217336
29 nand3_1_Y_016:28 nand3_1_Y_016:29 739.217336
30 nand3_1_Y_016:29 nand3_1_Y_016:30 739.217336
31 nand3_1_Y_016:30 nand3_1_Y_016:31 739.217336
32 nand3_1_Y_016:31 nand3_1_Y_016:32 739.217336
33 nand3_1_Y_016:32 nand3_1_Y_016:33 739.217336
34 nand3_1_Y_016:33 nand3_1_Y_016:34 739.217336
35 nand3_1_Y_016:34 nand3_1_Y_016:35 739.217336
36 nand3_1_Y_016:35 nand3_1_Y_016:36 739.217336
37 nand3_1_Y_016:36 nand3_1_Y_016:37 739.217336
38 nand3_1_Y_016:37 nand3_1_Y_016:38 739.217336
39 nand3_1_Y_016:38 nand3_1_Y_016:39 739.217336
40 nand3_1_Y_016:39 nand3_1_Y_016:40 739.217336
41 nand3_1_Y_016:40 nand3_1_Y_016:41 739.217336
42 nand3_1_Y_016:41 nand3_1_Y_016:42 739.217336
43 nand3_1_Y_016:42 nand3_1_Y_016:43 739.217336
44 nand3_1_Y_016:43 nand3_1_Y_016:44 739.217336
45 nand3_1_Y_016:44 nand3_1_Y_016:45 739.217336
46 nand3_1_Y_016:45 nand3_1_Y_016:46 739.217336
47 nand3_1_Y_016:46 nand3_1_Y_016:47 739.217336
48 nand3_1_Y_016:47 nand3_1_Y_016:48 739.217336
49 nand3_1_Y_016:48 nand3_1_Y_016:49 739.217336
50 nand3_1_Y_016:49 nand3_1_Y_016:50 739.217336
51 nand3_1_Y_016:50 nand3_1_Y_016:51 724.432989
52 nand3_1_Y_016:51 nand3_1_Y_016:52 724.432989
53 nand3_1_Y_016:52 nand3_1_Y_016:53 724.432989
54 nand3_1_Y_016:53 nand3_1_Y_016:54 724.432989
55 nand3_1_Y_016:54 nand3_1_Y_016:55 724.432989
56 nand3_1_Y_016:55 nand3_1_Y_016:56 724.432989
57 nand3_1_Y_016:56 nand3_1_Y_016:57 724.432989
58 nand3_1_Y_016:57 nand3_1_Y_016:58 724.432989
59 nand3_1_Y_016:58 nand3_1_Y_016:59 724.432989
60 nand3_1_Y_016:59 nand3_1_Y_016:60 724.432989
61 nand3_1_Y_016:60 nand3_1_Y_016:61 724.432989
62 nand3_1_Y_016:61 nand3_1_Y_016:62 724.432989
63 nand3_1_Y_016:62 nand3_1_Y_016:63 724.432989
64 nand3_1_Y_016:63 nand3_1_Y_016:64 724.432989
65 nand3_1_Y_016:64 nand3_1_Y_016:65 724.432989
66 nand3_1_Y_016:65 nand3_1_Y_016:66 724.432989
67 nand3_1_Y_016:66 nand3_1_Y_016:67 724.432989
68 nand3_1_Y_016:67 nand3_1_Y_016:68 724.432989
69 nand3_1_Y_016:68 nand3_1_Y_016:69 724.432989
70 nand3_1_Y_016:69 nand3_1_Y_016:70 724.432989
71 nand3_1_Y_016:70 nand3_1_Y_016:71 724.432989
72 nand3_1_Y_016:71 nand3_1_Y_016:72 724.432989
73 nand3_1_Y_016:72 nand3_1_Y_016:73 724.432989
74 nand3_1_Y_016:73 nand3_1_Y_016:74 724.432989
75 nand3_1_Y_016:74 nand3_1_Y_016:75 724.432989
76 nand3_1_Y_016:75 u1:A 0
77 nand3_1_Y_016:50 nand3_1_Y_016:76 739.217336
78 nand3_1_Y_016:76 nand3_1_Y_016:77 739.217336
79 nand3_1_Y_016:77 nand3_1_Y_016:78 739.217336
80 nand3_1_Y_016:78 nand3_1_Y_016:79 739.217336
81 nand3_1_Y_016:79 nand3_1_Y_016:80 739.217336
82 nand3_1_Y_016:80 nand3_1_Y_016:81 739.217336
83 nand3_1_Y_016:81 nand3_1_Y_016:82 739.217336
84 nand3_1_Y_016:82 nand3_1_Y_016:83 739.217336
85 nand3_1_Y_016:83 nand3_1_Y_016:84 739.217336
86 nand3_1_Y_016:84 nand3_1_Y_016:85 739.217336
87 nand3_1_Y_016:85 nand3_1_Y_016:86 739.217336
88 nand3_1_Y_016:86 nand3_1_Y_016:87 739.217336
89 nand3_1_Y_016:87 nand3_1_Y_016:88 739.217336
90 nand3_1_Y_016:88 nand3_1_Y_016:89 739.217336
91 nand3_1_Y_016:89 nand3_1_Y_016:90 739.217336
92 nand3_1_Y_016:90 nand3_1_Y_016:91 739.217336
93 nand3_1_Y_016:91 nand3_1_Y_016:92 739.217336
94 nand3_1_Y_016:92 nand3_1_Y_016:93 739.217336
95 nand3_1_Y_016:93 nand3_1_Y_016:94 739.217336
96 nand3_1_Y_016:94 nand3_1_Y_016:95 739.217336
97 nand3_1_Y_016:95 nand3_1_Y_016:96 739.217336
98 nand3_1_Y_016:96 nand3_1_Y_016:97 739.217336
99 nand3_1_Y_016:97 nand3_1_Y_016:98 739.217336
100 nand3_1_Y_016:98 nand3_1_Y_016:99 739.217336
101 nand3_1_Y_016:99 nand3_1_Y_016:100 739.217336
102 nand3_1_Y_016:100 nand3_1_Y_016:101 739.217336
103 nand3_1_Y_016:101 nand3_1_Y_016:102 739.217336
104 nand3_1_Y_016:102 nand3_1_Y_016:103 739.217336
105 nand3_1_Y_016:103 nand3_1_Y_016:104 739.217336
106 nand3_1_Y_016:104 nand3_1_Y_016:105 739.217336
107 nand3_1_Y_016:105 nand3_1_Y_016:106 739.217336
108 nand3_1_Y_016:106 nand3_1_Y_016:107 739.217336
109 nand3_1_Y_016:107 nand3_1_Y_016:108 739.217336
110 nand3_1_Y_016:108 nand3_1_Y_016:109 739.217336
111 nand3_1_Y_016:109 nand3_1_Y_016:110 739.217336
112 nand3_1_Y_016:110 nand3_1_Y_016:111 739.217336
113 nand3_1_Y_016:111 nand3_1_Y_016:112 739.217336
114 nand3_1_Y_016:112 nand3_1_Y_016:113 739.217336
115 nand3_1_Y_016:113 nand3_1_Y_016:114 739.217336
116 nand3_1_Y_016:114 nand3_1_Y_016:115 739.217336
117 nand3_1_Y_016:115 nand3_1_Y_016:116 739.217336
118 nand3_1_Y_016:116 nand3_1_Y_016:117 739.217336
119 nand3_1_Y_016:117 nand3_1_Y_016:118 739.217336
120 nand3_1_Y_016:118 nand3_1_Y_016:119 739.217336
121 nand3_1_Y_016:119 nand3_1_Y_016:120 739.217336
122 nand3_1_Y_016:120 nand3_1_Y_016:121 739.217336
123 nand3_1_Y_016:121 nand3_1_Y_016:122 739.217336
124 nand3_1_Y_016:122 nand3_1_Y_016:123 739.217336
125 nand3_1_Y_016:123 nand3_1_Y_016:124 739.217336
126 nand3_1_Y_016:124 nand3_1_Y_016:125 724.432989
127 nand3_1_Y_016:125 nand3_1_Y_016:126 724.432989
128 nand3_1_Y_016:126 nand3_1_Y_016:127 724.432989
129 nand3_1_Y_016:127 nand3_1_Y_016:128 724.432989
130 nand3_1_Y_016:128 nand3_1_Y_016:129 724.432989
131 nand3_1_Y_016:129 nand3_1_Y_016:130 724.432989
132 nand3_1_Y_016:130 nand3_1_Y_016:131 724.432989
133 nand3_1_Y_016:131 nand3_1_Y_016:132 724.432989
134 nand3_1_Y_016:132 nand3_1_Y_016:133 724.432989
135 nand3_1_Y_016:133 nand3_1_Y_016:134 724.432989
136 nand3_1_Y_016:134 nand3_1_Y_016:135 724.432989
137 nand3_1_Y_016:135 nand3_1_Y_016:136 724.432989
138 nand3_1_Y_016:136 nand3_1_Y_016:137 724.432989
139 nand3_1_Y_016:137 nand3_1_Y_016:138 724.432989
140 nand3_1_Y_016:138 nand3_1_Y_016:139 724.432989
141 nand3_1_Y_016:139 nand3_1_Y_016:140 724.432989
142 nand3_1_Y_016:140 nand3_1_Y_016:141 724.432989
143 nand3_1_Y_016:141 nand3_1_Y_016:142 724.432989
144 nand3_1_Y_016:142 nand3_1_Y_016:143 724.432989
145 nand3_1_Y_016:143 nand3_1_Y_016:144 724.432989
146 nand3_1_Y_016:144 nand3_1_Y_016:145 724.432989
147 nand3_1_Y_016:145 nand3_1_Y_016:146 724.432989
148 nand3_1_Y_016:146 nand3_1_Y_016:147 724.432989
149 nand3_1_Y_016:147 nand3_1_Y_016:148 724.432989
150 nand3_1_Y_016:148 nand3_1_Y_016:149 724.432989
151 nand3_1_Y_016:149 u2:C 0
*END
