// Written by abceff nets -seed 1
// Case net nand2_1_Y_013: nand2_1 Y driving a comb of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand2_1_Y_013"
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

*D_NET nand2_1_Y_013 123.893114
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand2_1
*I u1:C I *D sky130_fd_sc_hd__nand3_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 nand2_1_Y_013:1 0.430184424
2 nand2_1_Y_013:2 0.860368849
3 nand2_1_Y_013:3 0.860368849
4 nand2_1_Y_013:4 0.860368849
5 nand2_1_Y_013:5 0.860368849
6 nand2_1_Y_013:6 0.860368849
7 nand2_1_Y_013:7 0.860368849
8 nand2_1_Y_013:8 0.860368849
9 nand2_1_Y_013:9 0.860368849
10 nand2_1_Y_013:10 0.860368849
11 nand2_1_Y_013:11 0.860368849
12 nand2_1_Y_013:12 0.860368849
13 nand2_1_Y_013:13 0.860368849
14 nand2_1_Y_013:14 0.860368849
15 nand2_1_Y_013:15 0.860368849
16 nand2_1_Y_013:16 0.860368849
17 nand2_1_Y_013:17 0.860368849
18 nand2_1_Y_013:18 0.860368849
19 nand2_1_Y_013:19 0.860368849
20 nand2_1_Y_013:20 0.860368849
21 nand2_1_Y_013:21 0.860368849
22 nand2_1_Y_013:22 0.860368849
23 nand2_1_Y_013:23 0.860368849
24 nand2_1_Y_013:24 0.860368849
25 nand2_1_Y_013:25 0.860368849
26 nand2_1_Y_013:26 0.860368849
27 nand2_1_Y_013:27 0.860368849
28 nand2_1_Y_013:28 0.860368849
29 nand2_1_Y_013:29 0.860368849
30 nand2_1_Y_013:30 0.860368849
31 nand2_1_Y_013:31 0.860368849
32 nand2_1_Y_013:32 0.860368849
33 nand2_1_Y_013:33 0.860368849
34 nand2_1_Y_013:34 0.860368849
35 nand2_1_Y_013:35 0.860368849
36 nand2_1_Y_013:36 0.860368849
37 nand2_1_Y_013:37 0.860368849
38 nand2_1_Y_013:38 0.860368849
39 nand2_1_Y_013:39 0.860368849
40 nand2_1_Y_013:40 0.860368849
41 nand2_1_Y_013:41 0.860368849
42 nand2_1_Y_013:42 0.860368849
43 nand2_1_Y_013:43 0.860368849
44 nand2_1_Y_013:44 0.860368849
45 nand2_1_Y_013:45 0.860368849
46 nand2_1_Y_013:46 0.860368849
47 nand2_1_Y_013:47 0.860368849
48 nand2_1_Y_013:48 0.860368849
49 nand2_1_Y_013:49 1.29055327
50 nand2_1_Y_013:50 0.860368849
51 nand2_1_Y_013:51 0.860368849
52 nand2_1_Y_013:52 0.860368849
53 nand2_1_Y_013:53 0.860368849
54 nand2_1_Y_013:54 0.860368849
55 nand2_1_Y_013:55 0.860368849
56 nand2_1_Y_013:56 0.860368849
57 nand2_1_Y_013:57 0.860368849
58 nand2_1_Y_013:58 0.860368849
59 nand2_1_Y_013:59 0.860368849
60 nand2_1_Y_013:60 0.860368849
61 nand2_1_Y_013:61 0.860368849
62 nand2_1_Y_013:62 0.860368849
63 nand2_1_Y_013:63 0.860368849
64 nand2_1_Y_013:64 0.860368849
65 nand2_1_Y_013:65 0.860368849
66 nand2_1_Y_013:66 0.860368849
67 nand2_1_Y_013:67 0.860368849
68 nand2_1_Y_013:68 0.860368849
69 nand2_1_Y_013:69 0.860368849
70 nand2_1_Y_013:70 0.860368849
71 nand2_1_Y_013:71 0.860368849
72 nand2_1_Y_013:72 0.860368849
73 nand2_1_Y_013:73 0.430184424
74 nand2_1_Y_013:74 0.860368849
75 nand2_1_Y_013:75 0.860368849
76 nand2_1_Y_013:76 0.860368849
77 nand2_1_Y_013:77 0.860368849
78 nand2_1_Y_013:78 0.860368849
79 nand2_1_Y_013:79 0.860368849
80 nand2_1_Y_013:80 0.860368849
81 nand2_1_Y_013:81 0.860368849
82 nand2_1_Y_013:82 0.860368849
83 nand2_1_Y_013:83 0.860368849
84 nand2_1_Y_013:84 0.860368849
85 nand2_1_Y_013:85 0.860368849
86 nand2_1_Y_013:86 0.860368849
87 nand2_1_Y_013:87 0.860368849
88 nand2_1_Y_013:88 0.860368849
89 nand2_1_Y_013:89 0.860368849
90 nand2_1_Y_013:90 0.860368849
91 nand2_1_Y_013:91 0.860368849
92 nand2_1_Y_013:92 0.860368849
93 nand2_1_Y_013:93 0.860368849
94 nand2_1_Y_013:94 0.860368849
95 nand2_1_Y_013:95 0.860368849
96 nand2_1_Y_013:96 0.860368849
97 nand2_1_Y_013:97 0.860368849
98 nand2_1_Y_013:98 0.860368849
99 nand2_1_Y_013:99 0.860368849
100 nand2_1_Y_013:100 0.860368849
101 nand2_1_Y_013:101 0.860368849
102 nand2_1_Y_013:102 0.860368849
103 nand2_1_Y_013:103 0.860368849
104 nand2_1_Y_013:104 0.860368849
105 nand2_1_Y_013:105 0.860368849
106 nand2_1_Y_013:106 0.860368849
107 nand2_1_Y_013:107 0.860368849
108 nand2_1_Y_013:108 0.860368849
109 nand2_1_Y_013:109 0.860368849
110 nand2_1_Y_013:110 0.860368849
111 nand2_1_Y_013:111 0.860368849
112 nand2_1_Y_013:112 0.860368849
113 nand2_1_Y_013:113 0.860368849
114 nand2_1_Y_013:114 0.860368849
115 nand2_1_Y_013:115 0.860368849
116 nand2_1_Y_013:116 0.860368849
117 nand2_1_Y_013:117 0.860368849
118 nand2_1_Y_013:118 0.860368849
119 nand2_1_Y_013:119 0.860368849
120 nand2_1_Y_013:120 0.860368849
121 nand2_1_Y_013:121 0.860368849
122 nand2_1_Y_013:122 0.860368849
123 nand2_1_Y_013:123 0.860368849
124 nand2_1_Y_013:124 0.860368849
125 nand2_1_Y_013:125 0.860368849
126 nand2_1_Y_013:126 0.860368849
127 nand2_1_Y_013:127 0.860368849
128 nand2_1_Y_013:128 0.860368849
129 nand2_1_Y_013:129 0.860368849
130 nand2_1_Y_013:130 0.860368849
131 nand2_1_Y_013:131 0.860368849
132 nand2_1_Y_013:132 0.860368849
133 nand2_1_Y_013:133 0.860368849
134 nand2_1_Y_013:134 0.860368849
135 nand2_1_Y_013:135 0.860368849
136 nand2_1_Y_013:136 0.860368849
137 nand2_1_Y_013:137 0.860368849
138 nand2_1_Y_013:138 0.860368849
139 nand2_1_Y_013:139 0.860368849
140 nand2_1_Y_013:140 0.860368849
141 nand2_1_Y_013:141 0.860368849
142 nand2_1_Y_013:142 0.860368849
143 nand2_1_Y_013:143 0.860368849
144 nand2_1_Y_013:144 0.860368849
145 nand2_1_Y_013:145 0.430184424
*RES
1 u0:Y nand2_1_Y_013:1 0
2 nand2_1_Y_013:1 nand2_1_Y_013:2 738.816618
3 nand2_1_Y_013:2 nand2_1_Y_013:3 738.816618
4 nand2_1_Y_013:3 nand2_1_Y_013:4 738.816618
5 nand2_1_Y_013:4 nand2_1_Y_013:5 738.816618
6 nand2_1_Y_013:5 nand2_1_Y_013:6 738.816618
7 nand2_1_Y_013:6 nand2_1_Y_013:7 738.816618
8 nand2_1_Y_013:7 nand2_1_Y_013:8 738.816618
9 nand2_1_Y_013:8 nand2_1_Y_013:9 738.816618
10 nand2_1_Y_013:9 nand2_1_Y_013:10 738.816618
11 nand2_1_Y_013:10 nand2_1_Y_013:11 738.816618
12 nand2_1_Y_013:11 nand2_1_Y_013:12 738.816618
13 nand2_1_Y_013:12 nand2_1_Y_013:13 738.816618
14 nand2_1_Y_013:13 nand2_1_Y_013:14 738.816618
15 nand2_1_Y_013:14 nand2_1_Y_013:15 738.816618
16 nand2_1_Y_013:15 nand2_1_Y_013:16 738.816618
17 nand2_1_Y_013:16 nand2_1_Y_013:17 738.816618
18 nand2_1_Y_013:17 nand2_1_Y_013:18 738.816618
19 nand2_1_Y_013:18 nand2_1_Y_013:19 738.816618
20 nand2_1_Y_013:19 nand2_1_Y_013:20 738.816618
21 nand2_1_Y_013:20 nand2_1_Y_013:21 738.816618
22 nand2_1_Y_013:21 nand2_1_Y_013:22 738.816618
23 nand2_1_Y_013:22 nand2_1_Y_013:23 738.816618
24 nand2_1_Y_013:23 nand2_1_Y_013:24 738.816618
25 nand2_1_Y_013:24 nand2_1_Y_013:25 738.816618
26 nand2_1_Y_013:25 nand2_1_Y_013:26 738.816618
27 nand2_1_Y_013:26 nand2_1_Y_013:27 738.816618
28 nand2_1_Y_013:27 nand2_1_Y_013:28 738.816618
29 nand2_1_Y_013:28 nand2_1_Y_013:29 738.816618
30 nand2_1_Y_013:29 nand2_1_Y_013:30 738.816618
31 nand2_1_Y_013:30 nand2_1_Y_013:31 738.816618
32 nand2_1_Y_013:31 nand2_1_Y_013:32 738.816618
33 nand2_1_Y_013:32 nand2_1_Y_013:33 738.816618
34 nand2_1_Y_013:33 nand2_1_Y_013:34 738.816618
35 nand2_1_Y_013:34 nand2_1_Y_013:35 738.816618
36 nand2_1_Y_013:35 nand2_1_Y_013:36 738.816618
37 nand2_1_Y_013:36 nand2_1_Y_013:37 738.816618
38 nand2_1_Y_013:37 nand2_1_Y_013:38 738.816618
39 nand2_1_Y_013:38 nand2_1_Y_013:39 738.816618
40 nand2_1_Y_013:39 nand2_1_Y_013:40 738.816618
41 nand2_1_Y_013:40 nand2_1_Y_013:41 738.816618
42 nand2_1_Y_013:41 nand2_1_Y_013:42 738.816618
43 nand2_1_Y_013:42 nand2_1_Y_013:43 738.816618
44 nand2_1_Y_013:43 nand2_1_Y_013:44 738.816618
45 nand2_1_Y_013:44 nand2_1_Y_013:45 738.816618
46 nand2_1_Y_013:45 nand2_1_Y_013:46 738.816618
47 nand2_1_Y_013:46 nand2_1_Y_013:47 738.816618
48 nand2_1_Y_013:47 nand2_1_Y_013:48 738.816618
49 nand2_1_Y_013:48 nand2_1_Y_013:49 738.816618
50 nand2_1_Y_013:49 nand2_1_Y_013:50 738.816618
51 nand2_1_Y_013:50 nand2_1_Y_013:51 738.816618
52 nand2_1_Y_013:51 nand2_1_Y_013:52 738.816618
53 nand2_1_Y_013:52 nand2_1_Y_013:53 738.816618
54 nand2_1_Y_013:53 nand2_1_Y_013:54 738.816618
55 nand2_1_Y_013:54 nand2_1_Y_013:55 738.816618
56 nand2_1_Y_013:55 nand2_1_Y_013:56 738.816618
57 nand2_1_Y_013:56 nand2_1_Y_013:57 738.816618
58 nand2_1_Y_013:57 nand2_1_Y_013:58 738.816618
59 nand2_1_Y_013:58 nand2_1_Y_013:59 738.816618
60 nand2_1_Y_013:59 nand2_1_Y_013:60 738.816618
61 nand2_1_Y_013:60 nand2_1_Y_013:61 738.816618
62 nand2_1_Y_013:61 nand2_1_Y_013:62 738.816618
63 nand2_1_Y_013:62 nand2_1_Y_013:63 738.816618
64 nand2_1_Y_013:63 nand2_1_Y_013:64 738.816618
65 nand2_1_Y_013:64 nand2_1_Y_013:65 738.816618
66 nand2_1_Y_013:65 nand2_1_Y_013:66 738.816618
67 nand2_1_Y_013:66 nand2_1_Y_013:67 738.816618
68 nand2_1_Y_013:67 nand2_1_Y_013:68 738.816618
69 nand2_1_Y_013:68 nand2_1_Y_013:69 738.816618
70 nand2_1_Y_013:69 nand2_1_Y_013:70 738.816618
71 nand2_1_Y_013:70 nand2_1_Y_013:71 738.816618
72 nand2_1_Y_013:71 nand2_1_Y_013:72 738.816618
73 nand2_1_Y_013:72 nand2_1_Y_013:73 738.816618
74 nand2_1_Y_013:73 u1:C 0
75 nand2_1_Y_013:49 nand2_1_Y_013:74 738.816618
76 nand2_1_Y_013:74 nand2_1_Y_013:75 738.816618
77 nand2_1_Y_013:75 nand2_1_Y_013:76 738.816618
78 nand2_1_Y_013:76 nand2_1_Y_013:77 738.816618
79 nand2_1_Y_013:77 nand2_1_Y_013:78 738.816618
80 nand2_1_Y_013:78 nand2_1_Y_013:79 738.816618
81 nand2_1_Y_013:79 nand2_1_Y_013:80 738.816618
82 nand2_1_Y_013:80 nand2_1_Y_013:81 738.816618
83 nand2_1_Y_013:81 nand2_1_Y_013:82 738.816618
84 nand2_1_Y_013:82 nand2_1_Y_013:83 738.816618
85 nand2_1_Y_013:83 nand2_1_Y_013:84 738.816618
86 nand2_1_Y_013:84 nand2_1_Y_013:85 738.816618
87 nand2_1_Y_013:85 nand2_1_Y_013:86 738.816618
88 nand2_1_Y_013:86 nand2_1_Y_013:87 738.816618
89 nand2_1_Y_013:87 nand2_1_Y_013:88 738.816618
90 nand2_1_Y_013:88 nand2_1_Y_013:89 738.816618
91 nand2_1_Y_013:89 nand2_1_Y_013:90 738.816618
92 nand2_1_Y_013:90 nand2_1_Y_013:91 738.816618
93 nand2_1_Y_013:91 nand2_1_Y_013:92 738.816618
94 nand2_1_Y_013:92 nand2_1_Y_013:93 738.816618
95 nand2_1_Y_013:93 nand2_1_Y_013:94 738.816618
96 nand2_1_Y_013:94 nand2_1_Y_013:95 738.816618
97 nand2_1_Y_013:95 nand2_1_Y_013:96 738.816618
98 nand2_1_Y_013:96 nand2_1_Y_013:97 738.816618
99 nand2_1_Y_013:97 nand2_1_Y_013:98 738.816618
100 nand2_1_Y_013:98 nand2_1_Y_013:99 738.816618
101 nand2_1_Y_013:99 nand2_1_Y_013:100 738.816618
102 nand2_1_Y_013:100 nand2_1_Y_013:101 738.816618
103 nand2_1_Y_013:101 nand2_1_Y_013:102 738.816618
104 nand2_1_Y_013:102 nand2_1_Y_013:103 738.816618
105 nand2_1_Y_013:103 nand2_1_Y_013:104 738.816618
106 nand2_1_Y_013:104 nand2_1_Y_013:105 738.816618
107 nand2_1_Y_013:105 nand2_1_Y_013:106 738.816618
108 nand2_1_Y_013:106 nand2_1_Y_013:107 738.816618
109 nand2_1_Y_013:107 nand2_1_Y_013:108 738.816618
110 nand2_1_Y_013:108 nand2_1_Y_013:109 738.816618
111 nand2_1_Y_013:109 nand2_1_Y_013:110 738.816618
112 nand2_1_Y_013:110 nand2_1_Y_013:111 738.816618
113 nand2_1_Y_013:111 nand2_1_Y_013:112 738.816618
114 nand2_1_Y_013:112 nand2_1_Y_013:113 738.816618
115 nand2_1_Y_013:113 nand2_1_Y_013:114 738.816618
116 nand2_1_Y_013:114 nand2_1_Y_013:115 738.816618
117 nand2_1_Y_013:115 nand2_1_Y_013:116 738.816618
118 nand2_1_Y_013:116 nand2_1_Y_013:117 738.816618
119 nand2_1_Y_013:117 nand2_1_Y_013:118 738.816618
120 nand2_1_Y_013:118 nand2_1_Y_013:119 738.816618
121 nand2_1_Y_013:119 nand2_1_Y_013:120 738.816618
122 nand2_1_Y_013:120 nand2_1_Y_013:121 738.816618
123 nand2_1_Y_013:121 nand2_1_Y_013:122 738.816618
124 nand2_1_Y_013:122 nand2_1_Y_013:123 738.816618
125 nand2_1_Y_013:123 nand2_1_Y_013:124 738.816618
126 nand2_1_Y_013:124 nand2_1_Y_013:125 738.816618
127 nand2_1_Y_013:125 nand2_1_Y_013:126 738.816618
128 nand2_1_Y_013:126 nand2_1_Y_013:127 738.816618
129 nand2_1_Y_013:127 nand2_1_Y_013:128 738.816618
130 nand2_1_Y_013:128 nand2_1_Y_013:129 738.816618
131 nand2_1_Y_013:129 nand2_1_Y_013:130 738.816618
132 nand2_1_Y_013:130 nand2_1_Y_013:131 738.816618
133 nand2_1_Y_013:131 nand2_1_Y_013:132 738.816618
134 nand2_1_Y_013:132 nand2_1_Y_013:133 738.816618
135 nand2_1_Y_013:133 nand2_1_Y_013:134 738.816618
136 nand2_1_Y_013:134 nand2_1_Y_013:135 738.816618
137 nand2_1_Y_013:135 nand2_1_Y_013:136 738.816618
138 nand2_1_Y_013:136 nand2_1_Y_013:137 738.816618
139 nand2_1_Y_013:137 nand2_1_Y_013:138 738.816618
140 nand2_1_Y_013:138 nand2_1_Y_013:139 738.816618
141 nand2_1_Y_013:139 nand2_1_Y_013:140 738.816618
142 nand2_1_Y_013:140 nand2_1_Y_013:141 738.816618
143 nand2_1_Y_013:141 nand2_1_Y_013:142 738.816618
144 nand2_1_Y_013:142 nand2_1_Y_013:143 738.816618
145 nand2_1_Y_013:143 nand2_1_Y_013:144 738.816618
146 nand2_1_Y_013:144 nand2_1_Y_013:145 738.816618
147 nand2_1_Y_013:145 u2:A 0
*END
