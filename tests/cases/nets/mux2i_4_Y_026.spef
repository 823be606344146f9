// Written by abceff nets -seed 1
// Case net mux2i_4_Y_026: mux2i_4 Y driving a comb of fanout 1 in met2
*SPEF "IEEE 1481-1998"
*DESIGN "mux2i_4_Y_026"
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

*D_NET mux2i_4_Y_026 109.428648
*CONN
*I u0:Y O *D sky130_fd_sc_hd__mux2i_4
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 mux2i_4_Y_026:1 0.387358047
2 mux2i_4_Y_026:2 0.774716095
3 mux2i_4_Y_026:3 0.774716095
4 mux2i_4_Y_026:4 0.774716095
5 mux2i_4_Y_026:5 0.774716095
6 mux2i_4_Y_026:6 0.774716095
7 mux2i_4_Y_026:7 0.774716095
8 mux2i_4_Y_026:8 0.774716095
9 mux2i_4_Y_026:9 0.774716095
10 mux2i_4_Y_026:10 0.774716095
11 mux2i_4_Y_026:11 0.774716095
12 mux2i_4_Y_026:12 0.774716095
13 mux2i_4_Y_026:13 0.774716095
14 mux2i_4_Y_026:14 0.774716095
15 mux2i_4_Y_026:15 0.774716095
16 mux2i_4_Y_026:16 0.774716095
17 mux2i_4_Y_026:17 0.774716095
18 mux2i_4_Y_026:18 0.774716095
19 mux2i_4_Y_026:19 0.774716095
20 mux2i_4_Y_026:20 0.774716095
21 mux2i_4_Y_026:21 0.774716095
22 mux2i_4_Y_026:22 0.774716095
23 mux2i_4_Y_026:23 0.774716095
24 mux2i_4_Y_026:24 0.774716095
25 mux2i_4_Y_026:25 0.774716095
26 mux2i_4_Y_026:26 0.774716095
27 mux2i_4_Y_026:27 0.774716095
28 mux2i_4_Y_026:28 0.774716095
29 mux2i_4_Y_026:29 0.774716095
30 mux2i_4_Y_026:30 0.774716095
31 mux2i_4_Y_026:31 0.774716095
32 mux2i_4_Y_026:32 0.774716095
33 mux2i_4_Y_026:33 0.774716095
34 mux2i_4_Y_026:34 0.774716095
35 mux2i_4_Y_026:35 0.774716095
36 mux2i_4_Y_026:36 0.774716095
37 mux2i_4_Y_026:37 0.774716095
38 mux2i_4_Y_026:38 0.774716095
39 mux2i_4_Y_026:39 0.774716095
40 mux2i_4_Y_026:40 0.774716095
41 mux2i_4_Y_026:41 0.774716095
42 mux2i_4_Y_026:42 0.774716095
43 mux2i_4_Y_026:43 0.774716095
44 mux2i_4_Y_026:44 0.774716095
45 mux2i_4_Y_026:45 0.774716095
46 mux2i_4_Y_026:46 0.774716095
47 mux2i_4_Y_026:47 0.774716095
48 mux2i_4_Y_026:48 0.774716095
49 mux2i_4_Y_026:49 0.774716095
50 mux2i_4_Y_026:50 0.774716095
51 mux2i_4_Y_026:51 0.774716095
52 mux2i_4_Y_026:52 0.774716095
53 mux2i_4_Y_026:53 0.774716095
54 mux2i_4_Y_026:54 0.774716095
55 mux2i_4_Y_026:55 0.774716095
56 mux2i_4_Y_026:56 0.774716095
57 mux2i_4_Y_026:57 0.774716095
58 mux2i_4_Y_026:58 0.774716095
59 mux2i_4_Y_026:59 0.774716095
60 mux2i_4_Y_026:60 0.774716095
61 mux2i_4_Y_026:61 0.774716095
62 mux2i_4_Y_026:62 0.774716095
63 mux2i_4_Y_026:63 0.774716095
64 mux2i_4_Y_026:64 0.774716095
65 mux2i_4_Y_026:65 0.774716095
66 mux2i_4_Y_026:66 0.774716095
67 mux2i_4_Y_026:67 0.774716095
68 mux2i_4_Y_026:68 0.774716095
69 mux2i_4_Y_026:69 0.774716095
70 mux2i_4_Y_026:70 0.774716095
71 mux2i_4_Y_026:71 0.774716095
72 mux2i_4_Y_026:72 0.774716095
73 mux2i_4_Y_026:73 0.774716095
74 mux2i_4_Y_026:74 0.774716095
75 mux2i_4_Y_026:75 0.774716095
76 mux2i_4_Y_026:76 0.774716095
77 mux2i_4_Y_026:77 0.774716095
78 mux2i_4_Y_026:78 0.774716095
79 mux2i_4_Y_026:79 0.774716095
80 mux2i_4_Y_026:80 0.774716095
81 mux2i_4_Y_026:81 0.774716095
82 mux2i_4_Y_026:82 0.774716095
83 mux2i_4_Y_026:83 0.774716095
84 mux2i_4_Y_026:84 0.774716095
85 mux2i_4_Y_026:85 0.774716095
86 mux2i_4_Y_026:86 0.774716095
87 mux2i_4_Y_026:87 0.774716095
88 mux2i_4_Y_026:88 0.774716095
89 mux2i_4_Y_026:89 0.774716095
90 mux2i_4_Y_026:90 0.774716095
91 mux2i_4_Y_026:91 0.774716095
92 mux2i_4_Y_026:92 0.774716095
93 mux2i_4_Y_026:93 0.774716095
94 mux2i_4_Y_026:94 0.774716095
95 mux2i_4_Y_026:95 0.774716095
96 mux2i_4_Y_026:96 0.774716095
97 mux2i_4_Y_026:97 0.774716095
98 mux2i_4_Y_026:98 0.774716095
99 mux2i_4_Y_026:99 0.774716095
100 mux2i_4_Y_026:100 0.774716095
101 mux2i_4_Y_026:101 0.774716095
102 mux2i_4_Y_026:102 0.774716095
103 mux2i_4_Y_026:103 0.774716095
104 mux2i_4_Y_026:104 0.774716095
105 mux2i_4_Y_026:105 0.774716095
106 mux2i_4_Y_026:106 0.774716095
107 mux2i_4_Y_026:107 0.774716095
108 mux2i_4_Y_026:108 0.774716095
109 mux2i_4_Y_026:109 0.774716095
110 mux2i_4_Y_026:110 0.774716095
111 mux2i_4_Y_026:111 0.774716095
112 mux2i_4_Y_026:112 0.774716095
113 mux2i_4_Y_026:113 0.774716095
114 mux2i_4_Y_026:114 0.764698214
115 mux2i_4_Y_026:115 0.754680334
116 mux2i_4_Y_026:116 0.754680334
117 mux2i_4_Y_026:117 0.754680334
118 mux2i_4_Y_026:118 0.754680334
119 mux2i_4_Y_026:119 0.754680334
120 mux2i_4_Y_026:120 0.754680334
121 mux2i_4_Y_026:121 0.754680334
122 mux2i_4_Y_026:122 0.754680334
123 mux2i_4_Y_026:123 0.754680334
124 mux2i_4_Y_026:124 0.754680334
125 mux2i_4_Y_026:125 0.754680334
126 mux2i_4_Y_026:126 0.754680334
127 mux2i_4_Y_026:127 0.754680334
128 mux2i_4_Y_026:128 0.754680334
129 mux2i_4_Y_026:129 0.754680334
130 mux2i_4_Y_026:130 0.754680334
131 mux2i_4_Y_026:131 0.754680334
132 mux2i_4_Y_026:132 0.754680334
133 mux2i_4_Y_026:133 0.754680334
134 mux2i_4_Y_026:134 0.754680334
135 mux2i_4_Y_026:135 0.754680334
136 mux2i_4_Y_026:136 0.754680334
137 mux2i_4_Y_026:137 0.754680334
138 mux2i_4_Y_026:138 0.754680334
139 mux2i_4_Y_026:139 0.754680334
140 mux2i_4_Y_026:140 0.754680334
141 mux2i_4_Y_026:141 0.754680334
142 mux2i_4_Y_026:142 0.754680334
143 mux2i_4_Y_026:143 0.377340167
*RES
1 u0:Y mux2i_4_Y_026:1 0
2 mux2i_4_Y_026:1 mux2i_4_Y_026:2 8.88062
3 mux2i_4_Y_026:2 mux2i_4_Y_026:3 8.88062
4 mux2i_4_Y_026:3 mux2i_4_Y_026:4 8.88062
5 mux2i_4_Y_026:4 mux2i_4_Y_026:5 8.88062
6 mux2i_4_Y_026:5 mux2i_4_Y_026:6 8.88062
7 mux2i_4_Y_026:6 mux2i_4_Y_026:7 8.88062
8 mux2i_4_Y_026:7 mux2i_4_Y_026:8 8.88062
9 mux2i_4_Y_026:8 mux2i_4_Y_026:9 8.88062
10 mux2i_4_Y_026:9 mux2i_4_Y_026:10 8.88062
11 mux2i_4_Y_026:10 mux2i_4_Y_026:11 8.88062
12 mux2i_4_Y_026:11 mux2i_4_Y_026:12 8.88062
13 mux2i_4_Y_026:12 mux2i_4_Y_026:13 8.88062
14 mux2i_4_Y_026:13 mux2i_4_Y_026:14 8.88062
15 mux2i_4_Y_026:14 mux2i_4_Y_026:15 8.88062
16 mux2i_4_Y_026:15 mux2i_4_Y_026:16 8.88062
17 mux2i_4_Y_026:16 mux2i_4_Y_026:17 8.88062
18 mux2i_4_Y_026:17 mux2i_4_Y_026:18 8.88062
19 mux2i_4_Y_026:18 mux2i_4_Y_026:19 8.88062
20 mux2i_4_Y_026:19 mux2i_4_Y_026:20 8.88062
21 mux2i_4_Y_026:20 mux2i_4_Y_026:21 8.88062
22 mux2i_4_Y_026:21 mux2i_4_Y_026:22 8.88062
23 mux2i_4_Y_026:22 mux2i_4_Y_026:23 8.88062
24 mux2i_4_Y_026:23 mux2i_4_Y_026:24 8.88062
25 mux2i_4_Y_026:24 mux2i_4_Y_026:25 8.88062
26 mux2i_4_Y_026:25 mux2i_4_Y_026:26 8.88062
27 mux2i_4_Y_026:26 mux2i_4_Y_026:27 8.88062
28 mux2i_4_Y_026:27 mux2i_4_Y_026:28 8.88062
29 mux2i_4_Y_026:28 mux2i_4_Y_026:29 8.88062
30 mux2i_4_Y_026:29 mux2i_4_Y_026:30 8.88062
31 mux2i_4_Y_026:30 mux2i_4_Y_026:31 8.88062
32 mux2i_4_Y_026:31 mux2i_4_Y_026:32 8.88062
33 mux2i_4_Y_026:32 mux2i_4_Y_026:33 8.88062
34 mux2i_4_Y_026:33 mux2i_4_Y_026:34 8.88062
35 mux2i_4_Y_026:34 mux2i_4_Y_026:35 8.88062
36 mux2i_4_Y_026:35 mux2i_4_Y_026:36 8.88062
37 mux2i_4_Y_026:36 mux2i_4_Y_026:37 8.88062
38 mux2i_4_Y_026:37 mux2i_4_Y_026:38 8.88062
39 mux2i_4_Y_026:38 mux2i_4_Y_026:39 8.88062
40 mux2i_4_Y_026:39 mux2i_4_Y_026:40 8.88062
41 mux2i_4_Y_026:40 mux2i_4_Y_026:41 8.88062
42 mux2i_4_Y_026:41 mux2i_4_Y_026:42 8.88062
43 mux2i_4_Y_026:42 mux2i_4_Y_026:43 8.88062
44 mux2i_4_Y_026:43 mux2i_4_Y_026:44 8.88062
45 mux2i_4_Y_026:44 mux2i_4_Y_026:45 8.88062
46 mux2i_4_Y_026:45 mux2i_4_Y_026:46 8.88062
47 mux2i_4_Y_026:46 mux2i_4_Y_026:47 8.88062
48 mux2i_4_Y_026:47 mux2i_4_Y_026:48 8.88062
49 mux2i_4_Y_026:48 mux2i_4_Y_026:49 8.88062
50 mux2i_4_Y_026:49 mux2i_4_Y_026:50 8.88062
51 mux2i_4_Y_026:50 mux2i_4_Y_026:51 8.88062
52 mux2i_4_Y_026:51 mux2i_4_Y_026:52 8.88062
53 mux2i_4_Y_026:52 mux2i_4_Y_026:53 8.88062
54 mux2i_4_Y_026:53 mux2i_4_Y_026:54 8.88062
55 mux2i_4_Y_026:54 mux2i_4_Y_026:55 8.88062
56 mux2i_4_Y_026:55 mux2i_4_Y_026:56 8.88062
57 mux2i_4_Y_026:56 mux2i_4_Y_026:57 8.88062
58 mux2i_4_Y_026:57 mux2i_4_Y_026:58 8.88062
59 mux2i_4_Y_026:58 mux2i_4_Y_026:59 8.88062
60 mux2i_4_Y_026:59 mux2i_4_Y_026:60 8.88062
61 mux2i_4_Y_026:60 mux2i_4_Y_026:61 8.88062
62 mux2i_4_Y_026:61 mux2i_4_Y_026:62 8.88062
63 mux2i_4_Y_026:62 mux2i_4_Y_026:63 8.88062
64 mux2i_4_Y_026:63 mux2i_4_Y_026:64 8.88062
65 mux2i_4_Y_026:64 mux2i_4_Y_026:65 8.88062
66 mux2i_4_Y_026:65 mux2i_4_Y_026:66 8.88062
67 mux2i_4_Y_026:66 mux2i_4_Y_026:67 8.88062
68 mux2i_4_Y_026:67 mux2i_4_Y_026:68 8.88062
69 mux2i_4_Y_026:68 mux2i_4_Y_026:69 8.88062
70 mux2i_4_Y_026:69 mux2i_4_Y_026:70 8.88062
71 mux2i_4_Y_026:70 mux2i_4_Y_026:71 8.88062
72 mux2i_4_Y_026:71 mux2i_4_Y_026:72 8.88062
73 mux2i_4_Y_026:72 mux2i_4_Y_026:73 8.88062
74 mux2i_4_Y_026:73 mux2i_4_Y_026:74 8.88062
75 mux2i_4_Y_026:74 mux2i_4_Y_026:75 8.88062
76 mux2i_4_Y_026:75 mux2i_4_Y_026:76 8.88062
77 mux2i_4_Y_026:76 mux2i_4_Y_026:77 8.88062
78 mux2i_4_Y_026:77 mux2i_4_Y_026:78 8.88062
79 mux2i_4_Y_026:78 mux2i_4_Y_026:79 8.88062
80 mux2i_4_Y_026:79 mux2i_4_Y_026:80 8.88062
81 mux2i_4_Y_026:80 mux2i_4_Y_026:81 8.88062
82 mux2i_4_Y_026:81 mux2i_4_Y_026:82 8.88062
83 mux2i_4_Y_026:82 mux2i_4_Y_026:83 8.88062
84 mux2i_4_Y_026:83 mux2i_4_Y_026:84 8.88062
85 mux2i_4_Y_026:84 mux2i_4_Y_026:85 8.88062
86 mux2i_4_Y_026:85 mux2i_4_Y_026:86 8.88062
87 mux2i_4_Y_026:86 mux2i_4_Y_026:87 8.88062
88 mux2i_4_Y_026:87 mux2i_4_Y_026:88 8.88062
89 mux2i_4_Y_026:88 mux2i_4_Y_026:89 8.88062
90 mux2i_4_Y_026:89 mux2i_4_Y_026:90 8.88062
91 mux2i_4_Y_026:90 mux2i_4_Y_026:91 8.88062
92 mux2i_4_Y_026:91 mux2i_4_Y_026:92 8.88062
93 mux2i_4_Y_026:92 mux2i_4_Y_026:93 8.88062
94 mux2i_4_Y_026:93 mux2i_4_Y_026:94 8.88062
95 mux2i_4_Y_026:94 mux2i_4_Y_026:95 8.88062
96 mux2i_4_Y_026:95 mux2i_4_Y_026:96 8.88062
97 mux2i_4_Y_026:96 mux2i_4_Y_026:97 8.88062
98 mux2i_4_Y_026:97 mux2i_4_Y_026:98 8.88062
99 mux2i_4_Y_026:98 mux2i_4_Y_026:99 8.88062
100 mux2i_4_Y_026:99 mux2i_4_Y_026:100 8.88062
101 mux2i_4_Y_026:100 mux2i_4_Y_026:101 8.88062
102 mux2i_4_Y_026:101 mux2i_4_Y_026:102 8.88062
103 mux2i_4_Y_026:102 mux2i_4_Y_026:103 8.88062
104 mux2i_4_Y_026:103 mux2i_4_Y_026:104 8.88062
105 mux2i_4_Y_026:104 mux2i_4_Y_026:105 8.88062
106 mux2i_4_Y_026:105 mux2i_4_Y_026:106 8.88062
107 mux2i_4_Y_026:106 mux2i_4_Y_026:107 8.88062
108 mux2i_4_Y_026:107 mux2i_4_Y_026:108 8.88062
109 mux2i_4_Y_026:108 mux2i_4_Y_026:109 8.88062
110 mux2i_4_Y_026:109 mux2i_4_Y_026:110 8.88062
111 mux2i_4_Y_026:110 mux2i_4_Y_026:111 8.88062
112 mux2i_4_Y_026:111 mux2i_4_Y_026:112 8.88062
113 mux2i_4_Y_026:112 mux2i_4_Y_026:113 8.88062
114 mux2i_4_Y_026:113 mux2i_4_Y_026:114 8.88062
115 mux2i_4_Y_026:114 mux2i_4_Y_026:115 8.65094879
116 mux2i_4_Y_026:115 mux2i_4_Y_026:116 8.65094879
117 mux2i_4_Y_026:116 mux2i_4_Y_026:117 8.65094879
118 mux2i_4_Y_026:117 mux2i_4_Y_026:118 8.65094879
119 mux2i_4_Y_026:118 mux2i_4_Y_026:119 8.65094879
120 mux2i_4_Y_026:119 mux2i_4_Y_026:120 8.65094879
121 mux2i_4_Y_026:120 mux2i_4_Y_026:121 8.65094879
122 mux2i_4_Y_026:121 mux2i_4_Y_026:122 8.65094879
123 mux2i_4_Y_026:122 mux2i_4_Y_026:123 8.65094879
124 mux2i_4_Y_026:123 mux2i_4_Y_026:124 8.65094879
125 mux2i_4_Y_026:124 mux2i_4_Y_026:125 8.65094879
126 mux2i_4_Y_026:125 mux2i_4_Y_026:126 8.65094879
127 mux2i_4_Y_026:126 mux2i_4_Y_026:127 8.65094879
128 mux2i_4_Y_026:127 mux2i_4_Y_026:128 8.65094879
129 mux2i_4_Y_026:128 mux2i_4_Y_026:129 8.65094879
130 mux2i_4_Y_026:129 mux2i_4_Y_026:130 8.65094879
131 mux2i_4_Y_026:130 mux2i_4_Y_026:131 8.65094879
132 mux2i_4_Y_026:131 mux2i_4_Y_026:132 8.65094879
133 mux2i_4_Y_026:132 mux2i_4_Y_026:133 8.65094879
134 mux2i_4_Y_026:133 mux2i_4_Y_026:134 8.65094879
135 mux2i_4_Y_026:134 mux2i_4_Y_026:135 8.65094879
136 mux2i_4_Y_026:135 mux2i_4_Y_026:136 8.65094879
137 mux2i_4_Y_026:136 mux2i_4_Y_026:137 8.65094879
138 mux2i_4_Y_026:137 mux2i_4_Y_026:138 8.65094879
139 mux2i_4_Y_026:138 mux2i_4_Y_026:139 8.65094879
140 mux2i_4_Y_026:139 mux2i_4_Y_026:140 8.65094879
141 mux2i_4_Y_026:140 mux2i_4_Y_026:141 8.65094879
142 mux2i_4_Y_026:141 mux2i_4_Y_026:142 8.65094879
143 mux2i_4_Y_026:142 mux2i_4_Y_026:143 8.65094879
144 mux2i_4_Y_026:143 u1:A 0
*END
