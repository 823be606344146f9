// Written by abceff nets -seed 1
// Case net nand3_1_Y_001: nand3_1 Y driving a star of fanout 1 in met2
*SPEF "IEEE 1481-1998"
*DESIGN "nand3_1_Y_001"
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

*D_NET nand3_1_Y_001 120.996595
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand3_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 nand3_1_Y_001:1 0.3878096
2 nand3_1_Y_001:2 0.775619199
3 nand3_1_Y_001:3 0.775619199
4 nand3_1_Y_001:4 0.775619199
5 nand3_1_Y_001:5 0.775619199
6 nand3_1_Y_001:6 0.775619199
7 nand3_1_Y_001:7 0.775619199
8 nand3_1_Y_001:8 0.775619199
9 nand3_1_Y_001:9 0.775619199
10 nand3_1_Y_001:10 0.775619199
11 nand3_1_Y_001:11 0.775619199
12 nand3_1_Y_001:12 0.775619199
13 nand3_1_Y_001:13 0.775619199
14 nand3_1_Y_001:14 0.775619199
15 nand3_1_Y_001:15 0.775619199
16 nand3_1_Y_001:16 0.775619199
17 nand3_1_Y_001:17 0.775619199
18 nand3_1_Y_001:18 0.775619199
19 nand3_1_Y_001:19 0.775619199
20 nand3_1_Y_001:20 0.775619199
21 nand3_1_Y_001:21 0.775619199
22 nand3_1_Y_001:22 0.775619199
23 nand3_1_Y_001:23 0.775619199
24 nand3_1_Y_001:24 0.775619199
25 nand3_1_Y_001:25 0.775619199
26 nand3_1_Y_001:26 0.775619199
27 nand3_1_Y_001:27 0.775619199
28 nand3_1_Y_001:28 0.775619199
29 nand3_1_Y_001:29 0.775619199
30 nand3_1_Y_001:30 0.775619199
31 nand3_1_Y_001:31 0.775619199
32 nand3_1_Y_001:32 0.775619199
33 nand3_1_Y_001:33 0.775619199
34 nand3_1_Y_001:34 0.775619199
35 nand3_1_Y_001:35 0.775619199
36 nand3_1_Y_001:36 0.775619199
37 nand3_1_Y_001:37 0.775619199
38 nand3_1_Y_001:38 0.775619199
39 nand3_1_Y_001:39 0.775619199
40 nand3_1_Y_001:40 0.775619199
41 nand3_1_Y_001:41 0.775619199
42 nand3_1_Y_001:42 0.775619199
43 nand3_1_Y_001:43 0.775619199
44 nand3_1_Y_001:44 0.775619199
45 nand3_1_Y_001:45 0.775619199
46 nand3_1_Y_001:46 0.775619199
47 nand3_1_Y_001:47 0.775619199
48 nand3_1_Y_001:48 0.775619199
49 nand3_1_Y_001:49 0.775619199
50 nand3_1_Y_001:50 0.775619199
51 nand3_1_Y_001:51 0.775619199
52 nand3_1_Y_001:52 0.775619199
53 nand3_1_Y_001:53 0.775619199
54 nand3_1_Y_001:54 0.775619199
55 nand3_1_Y_001:55 0.775619199
56 nand3_1_Y_001:56 0.775619199
57 nand3_1_Y_001:57 0.775619199
58 nand3_1_Y_001:58 0.775619199
59 nand3_1_Y_001:59 0.775619199
60 nand3_1_Y_001:60 0.775619199
61 nand3_1_Y_001:61 0.775619199
62 nand3_1_Y_001:62 0.775619199
63 nand3_1_Y_001:63 0.775619199
64 nand3_1_Y_001:64 0.775619199
65 nand3_1_Y_001:65 0.775619199
66 nand3_1_Y_001:66 0.775619199
67 nand3_1_Y_001:67 0.775619199
68 nand3_1_Y_001:68 0.775619199
69 nand3_1_Y_001:69 0.775619199
70 nand3_1_Y_001:70 0.775619199
71 nand3_1_Y_001:71 0.775619199
72 nand3_1_Y_001:72 0.775619199
73 nand3_1_Y_001:73 0.775619199
74 nand3_1_Y_001:74 0.775619199
75 nand3_1_Y_001:75 0.775619199
76 nand3_1_Y_001:76 0.775619199
77 nand3_1_Y_001:77 0.775619199
78 nand3_1_Y_001:78 0.775619199
79 nand3_1_Y_001:79 0.775619199
80 nand3_1_Y_001:80 0.775619199
81 nand3_1_Y_001:81 0.775619199
82 nand3_1_Y_001:82 0.775619199
83 nand3_1_Y_001:83 0.775619199
84 nand3_1_Y_001:84 0.775619199
85 nand3_1_Y_001:85 0.775619199
86 nand3_1_Y_001:86 0.775619199
87 nand3_1_Y_001:87 0.775619199
88 nand3_1_Y_001:88 0.775619199
89 nand3_1_Y_001:89 0.775619199
90 nand3_1_Y_001:90 0.775619199
91 nand3_1_Y_001:91 0.775619199
92 nand3_1_Y_001:92 0.775619199
93 nand3_1_Y_001:93 0.775619199
94 nand3_1_Y_001:94 0.775619199
95 nand3_1_Y_001:95 0.775619199
96 nand3_1_Y_001:96 0.775619199
97 nand3_1_Y_001:97 0.775619199
98 nand3_1_Y_001:98 0.775619199
99 nand3_1_Y_001:99 0.775619199
100 nand3_1_Y_001:100 0.775619199
101 nand3_1_Y_001:101 0.775619199
102 nand3_1_Y_001:102 0.775619199
103 nand3_1_Y_001:103 0.775619199
104 nand3_1_Y_001:104 0.775619199
105 nand3_1_Y_001:105 0.775619199
106 nand3_1_Y_001:106 0.775619199
107 nand3_1_Y_001:107 0.775619199
108 nand3_1_Y_001:108 0.775619199
109 nand3_1_Y_001:109 0.775619199
110 nand3_1_Y_001:110 0.775619199
111 nand3_1_Y_001:111 0.775619199
112 nand3_1_Y_001:112 0.775619199
113 nand3_1_Y_001:113 0.775619199
114 nand3_1_Y_001:114 0.775619199
115 nand3_1_Y_001:115 0.775619199
116 nand3_1_Y_001:116 0.775619199
117 nand3_1_Y_001:117 0.775619199
118 nand3_1_Y_001:118 0.775619199
119 nand3_1_Y_001:119 0.775619199
120 nand3_1_Y_001:120 0.775619199
121 nand3_1_Y_001:121 0.775619199
122 nand3_1_Y_001:122 0.775619199
123 nand3_1_Y_001:123 0.775619199
124 nand3_1_Y_001:124 0.775619199
125 nand3_1_Y_001:125 0.775619199
126 nand3_1_Y_001:126 0.775619199
127 nand3_1_Y_001:127 0.775619199
128 nand3_1_Y_001:128 0.775619199
129 nand3_1_Y_001:129 0.775619199
130 nand3_1_Y_001:130 0.775619199
131 nand3_1_Y_001:131 0.775619199
132 nand3_1_Y_001:132 0.775619199
133 nand3_1_Y_001:133 0.775619199
134 nand3_1_Y_001:134 0.775619199
135 nand3_1_Y_001:135 0.775619199
136 nand3_1_Y_001:136 0.775619199
137 nand3_1_Y_001:137 0.775619199
138 nand3_1_Y_001:138 0.775619199
139 nand3_1_Y_001:139 0.775619199
140 nand3_1_Y_001:140 0.775619199
141 nand3_1_Y_001:141 0.775619199
142 nand3_1_Y_001:142 0.775619199
143 nand3_1_Y_001:143 0.775619199
144 nand3_1_Y_001:144 0.775619199
145 nand3_1_Y_001:145 0.775619199
146 nand3_1_Y_001:146 0.775619199
147 nand3_1_Y_001:147 0.775619199
148 nand3_1_Y_001:148 0.775619199
149 nand3_1_Y_001:149 0.775619199
150 nand3_1_Y_001:150 0.775619199
151 nand3_1_Y_001:151 0.775619199
152 nand3_1_Y_001:152 0.775619199
153 nand3_1_Y_001:153 0.775619199
154 nand3_1_Y_001:154 0.775619199
155 nand3_1_Y_001:155 0.775619199
156 nand3_1_Y_001:156 0.775619199
157 nand3_1_Y_001:157 0.3878096
*RES
1 u0:Y nand3_1_Y_001:1 0
2 nand3_1_Y_001:1 nand3_1_Y_001:2 8.89097234
3 nand3_1_Y_001:2 nand3_1_Y_001:3 8.89097234
4 nand3_1_Y_001:3 nand3_1_Y_001:4 8.89097234
5 nand3_1_Y_001:4 nand3_1_Y_001:5 8.89097234
6 nand3_1_Y_001:5 nand3_1_Y_001:6 8.89097234
7 nand3_1_Y_001:6 nand3_1_Y_001:7 8.89097234
8 nand3_1_Y_001:7 nand3_1_Y_001:8 8.89097234
9 nand3_1_Y_001:8 nand3_1_Y_001:9 8.89097234
10 nand3_1_Y_001:9 nand3_1_Y_001:10 8.89097234
11 nand3_1_Y_001:10 nand3_1_Y_001:11 8.89097234
12 nand3_1_Y_001:11 nand3_1_Y_001:12 8.89097234
13 nand3_1_Y_001:12 nand3_1_Y_001:13 8.89097234
14 nand3_1_Y_001:13 nand3_1_Y_001:14 8.89097234
15 nand3_1_Y_001:14 nand3_1_Y_001:15 8.89097234
16 nand3_1_Y_001:15 nand3_1_Y_001:16 8.89097234
17 nand3_1_Y_001:16 nand3_1_Y_001:17 8.89097234
18 nand3_1_Y_001:17 nand3_1_Y_001:18 8.89097234
19 nand3_1_Y_001:18 nand3_1_Y_001:19 8.89097234
20 nand3_1_Y_001:19 nand3_1_Y_001:20 8.89097234
21 nand3_1_Y_001:20 nand3_1_Y_001:21 8.89097234
22 nand3_1_Y_001:21 nand3_1_Y_001:22 8.89097234
23 nand3_1_Y_001:22 nand3_1_Y_001:23 8.89097234
24 nand3_1_Y_001:23 nand3_1_Y_001:24 8.89097234
25 nand3_1_Y_001:24 nand3_1_Y_001:25 8.89097234
26 nand3_1_Y_001:25 nand3_1_Y_001:26 8.89097234
27 nand3_1_Y_001:26 nand3_1_Y_001:27 8.89097234
28 nand3_1_Y_001:27 nand3_1_Y_001:28 8.89097234
29 nand3_1_Y_001:28 nand3_1_Y_001:29 8.89097234
30 nand3_1_Y_001:29 nand3_1_Y_001:30 8.89097234
31 nand3_1_Y_001:30 nand3_1_Y_001:31 8.89097234
32 nand3_1_Y_001:31 nand3_1_Y_001:32 8.89097234
33 nand3_1_Y_001:32 nand3_1_Y_001:33 8.89097234
34 nand3_1_Y_001:33 nand3_1_Y_001:34 8.89097234
35 nand3_1_Y_001:34 nand3_1_Y_001:35 8.89097234
36 nand3_1_Y_001:35 nand3_1_Y_001:36 8.89097234
37 nand3_1_Y_001:36 nand3_1_Y_001:37 8.89097234
38 nand3_1_Y_001:37 nand3_1_Y_001:38 8.89097234
39 nand3_1_Y_001:38 nand3_1_Y_001:39 8.89097234
40 nand3_1_Y_001:39 nand3_1_Y_001:40 8.89097234
41 nand3_1_Y_001:40 nand3_1_Y_001:41 8.89097234
42 nand3_1_Y_001:41 nand3_1_Y_001:42 8.89097234
43 nand3_1_Y_001:42 nand3_1_Y_001:43 8.89097234
44 nand3_1_Y_001:43 nand3_1_Y_001:44 8.89097234
45 nand3_1_Y_001:44 nand3_1_Y_001:45 8.89097234
46 nand3_1_Y_001:45 nand3_1_Y_001:46 8.89097234
47 nand3_1_Y_001:46 nand3_1_Y_001:47 8.89097234
48 nand3_1_Y_001:47 nand3_1_Y_001:48 8.89097234
49 nand3_1_Y_001:48 nand3_1_Y_001:49 8.89097234
50 nand3_1_Y_001:49 nand3_1_Y_001:50 8.89097234
51 nand3_1_Y_001:50 nand3_1_Y_001:51 8.89097234
52 nand3_1_Y_001:51 nand3_1_Y_001:52 8.89097234
53 nand3_1_Y_001:52 nand3_1_Y_001:53 8.89097234
54 nand3_1_Y_001:53 nand3_1_Y_001:54 8.89097234
55 nand3_1_Y_001:54 nand3_1_Y_001:55 8.89097234
56 nand3_1_Y_001:55 nand3_1_Y_001:56 8.89097234
57 nand3_1_Y_001:56 nand3_1_Y_001:57 8.89097234
58 nand3_1_Y_001:57 nand3_1_Y_001:58 8.89097234
59 nand3_1_Y_001:58 nand3_1_Y_001:59 8.89097234
60 nand3_1_Y_001:59 nand3_1_Y_001:60 8.89097234
61 nand3_1_Y_001:60 nand3_1_Y_001:61 8.89097234
62 nand3_1_Y_001:61 nand3_1_Y_001:62 8.89097234
63 nand3_1_Y_001:62 nand3_1_Y_001:63 8.89097234
64 nand3_1_Y_001:63 nand3_1_Y_001:64 8.89097234
65 nand3_1_Y_001:64 nand3_1_Y_001:65 8.89097234
66 nand3_1_Y_001:65 nand3_1_Y_001:66 8.89097234
67 nand3_1_Y_001:66 nand3_1_Y_001:67 8.89097234
68 nand3_1_Y_001:67 nand3_1_Y_001:68 8.89097234
69 nand3_1_Y_001:68 nand3_1_Y_001:69 8.89097234
70 nand3_1_Y_001:69 nand3_1_Y_001:70 8.89097234
71 nand3_1_Y_001:70 nand3_1_Y_001:71 8.89097234
72 nand3_1_Y_001:71 nand3_1_Y_001:72 8.89097234
73 nand3_1_Y_001:72 nand3_1_Y_001:73 8.89097234
74 nand3_1_Y_001:73 nand3_1_Y_001:74 8.89097234
75 nand3_1_Y_001:74 nand3_1_Y_001:75 8.89097234
76 nand3_1_Y_001:75 nand3_1_Y_001:76 8.89097234
77 nand3_1_Y_001:76 nand3_1_Y_001:77 8.89097234
78 nand3_1_Y_001:77 nand3_1_Y_001:78 8.89097234
79 nand3_1_Y_001:78 nand3_1_Y_001:79 8.89097234
80 nand3_1_Y_001:79 nand3_1_Y_001:80 8.89097234
81 nand3_1_Y_001:80 nand3_1_Y_001:81 8.89097234
82 nand3_1_Y_001:81 nand3_1_Y_001:82 8.89097234
83 nand3_1_Y_001:82 nand3_1_Y_001:83 8.89097234
84 nand3_1_Y_001:83 nand3_1_Y_001:84 8.89097234
85 nand3_1_Y_001:84 nand3_1_Y_001:85 8.89097234
86 nand3_1_Y_001:85 nand3_1_Y_001:86 8.89097234
87 nand3_1_Y_001:86 nand3_1_Y_001:87 8.89097234
88 nand3_1_Y_001:87 nand3_1_Y_001:88 8.89097234
89 nand3_1_Y_001:88 nand3_1_Y_001:89 8.89097234
90 nand3_1_Y_001:89 nand3_1_Y_001:90 8.89097234
91 nand3_1_Y_001:90 nand3_1_Y_001:91 8.89097234
92 nand3_1_Y_001:91 nand3_1_Y_001:92 8.89097234
93 nand3_1_Y_001:92 nand3_1_Y_001:93 8.89097234
94 nand3_1_Y_001:93 nand3_1_Y_001:94 8.89097234
95 nand3_1_Y_001:94 nand3_1_Y_001:95 8.89097234
96 nand3_1_Y_001:95 nand3_1_Y_001:96 8.89097234
97 nand3_1_Y_001:96 nand3_1_Y_001:97 8.89097234
98 nand3_1_Y_001:97 nand3_1_Y_001:98 8.89097234
99 nand3_1_Y_001:98 nand3_1_Y_001:99 8.89097234
100 nand3_1_Y_001:99 nand3_1_Y_001:100 8.89097234
101 nand3_1_Y_001:100 nand3_1_Y_001:101 8.89097234
102 nand3_1_Y_001:101 nand3_1_Y_001:102 8.89097234
103 nand3_1_Y_001:102 nand3_1_Y_001:103 8.89097234
104 nand3_1_Y_001:103 nand3_1_Y_001:104 8.89097234
105 nand3_1_Y_001:104 nand3_1_Y_001:105 8.89097234
106 nand3_1_Y_001:105 nand3_1_Y_001:106 8.89097234
107 nand3_1_Y_001:106 nand3_1_Y_001:107 8.89097234
108 nand3_1_Y_001:107 nand3_1_Y_001:108 8.89097234
109 nand3_1_Y_001:108 nand3_1_Y_001:109 8.89097234
110 nand3_1_Y_001:109 nand3_1_Y_001:110 8.89097234
111 nand3_1_Y_001:110 nand3_1_Y_001:111 8.89097234
112 nand3_1_Y_001:111 nand3_1_Y_001:112 8.89097234
113 nand3_1_Y_001:112 nand3_1_Y_001:113 8.89097234
114 nand3_1_Y_001:113 nand3_1_Y_001:114 8.89097234
115 nand3_1_Y_001:114 nand3_1_Y_001:115 8.89097234
116 nand3_1_Y_001:115 nand3_1_Y_001:116 8.89097234
117 nand3_1_Y_001:116 nand3_1_Y_001:117 8.89097234
118 nand3_1_Y_001:117 nand3_1_Y_001:118 8.89097234
119 nand3_1_Y_001:118 nand3_1_Y_001:119 8.89097234
120 nand3_1_Y_001:119 nand3_1_Y_001:120 8.89097234
121 nand3_1_Y_001:120 nand3_1_Y_001:121 8.89097234
122 nand3_1_Y_001:121 nand3_1_Y_001:122 8.89097234
123 nand3_1_Y_001:122 nand3_1_Y_001:123 8.89097234
124 nand3_1_Y_001:123 nand3_1_Y_001:124 8.89097234
125 nand3_1_Y_001:124 nand3_1_Y_001:125 8.89097234
126 nand3_1_Y_001:125 nand3_1_Y_001:126 8.89097234
127 nand3_1_Y_001:126 nand3_1_Y_001:127 8.89097234
128 nand3_1_Y_001:127 nand3_1_Y_001:128 8.89097234
129 nand3_1_Y_001:128 nand3_1_Y_001:129 8.89097234
130 nand3_1_Y_001:129 nand3_1_Y_001:130 8.89097234
131 nand3_1_Y_001:130 nand3_1_Y_001:131 8.89097234
132 nand3_1_Y_001:131 nand3_1_Y_001:132 8.89097234
133 nand3_1_Y_001:132 nand3_1_Y_001:133 8.89097234
134 nand3_1_Y_001:133 nand3_1_Y_001:134 8.89097234
135 nand3_1_Y_001:134 nand3_1_Y_001:135 8.89097234
136 nand3_1_Y_001:135 nand3_1_Y_001:136 8.89097234
137 nand3_1_Y_001:136 nand3_1_Y_001:137 8.89097234
138 nand3_1_Y_001:137 nand3_1_Y_001:138 8.89097234
139 nand3_1_Y_001:138 nand3_1_Y_001:139 8.89097234
140 nand3_1_Y_001:139 nand3_1_Y_001:140 8.89097234
141 nand3_1_Y_001:140 nand3_1_Y_001:141 8.89097234
142 nand3_1_Y_001:141 nand3_1_Y_001:142 8.89097234
143 nand3_1_Y_001:142 nand3_1_Y_001:143 8.89097234
144 nand3_1_Y_001:143 nand3_1_Y_001:144 8.89097234
145 nand3_1_Y_001:144 nand3_1_Y_001:145 8.89097234
146 nand3_1_Y_001:145 nand3_1_Y_001:146 8.89097234
147 nand3_1_Y_001:146 nand3_1_Y_001:147 8.89097234
148 nand3_1_Y_001:147 nand3_1_Y_001:148 8.89097234
149 nand3_1_Y_001:148 nand3_1_Y_001:149 8.89097234
150 nand3_1_Y_001:149 nand3_1_Y_001:150 8.89097234
151 nand3_1_Y_001:150 nand3_1_Y_001:151 8.89097234
152 nand3_1_Y_001:151 nand3_1_Y_001:152 8.89097234
153 nand3_1_Y_001:152 nand3_1_Y_001:153 8.89097234
154 nand3_1_Y_001:153 nand3_1_Y_001:154 8.89097234
155 nand3_1_Y_001:154 nand3_1_Y_001:155 8.89097234
156 nand3_1_Y_001:155 nand3_1_Y_001:156 8.89097234
157 nand3_1_Y_001:156 nand3_1_Y_001:157 8.89097234
158 nand3_1_Y_001:157 u1:B 0
*END
