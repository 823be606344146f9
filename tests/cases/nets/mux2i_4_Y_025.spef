// Written by abceff nets -seed 1
// Case net mux2i_4_Y_025: mux2i_4 Y driving a comb of fanout 1 in met2
*SPEF "IEEE 1481-1998"
*DESIGN "mux2i_4_Y_025"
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

*D_NET mux2i_4_Y_025 108.745378
*CONN
*I u0:Y O *D sky130_fd_sc_hd__mux2i_4
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 mux2i_4_Y_025:1 0.388376351
2 mux2i_4_Y_025:2 0.776752703
3 mux2i_4_Y_025:3 0.776752703
4 mux2i_4_Y_025:4 0.776752703
5 mux2i_4_Y_025:5 0.776752703
6 mux2i_4_Y_025:6 0.776752703
7 mux2i_4_Y_025:7 0.776752703
8 mux2i_4_Y_025:8 0.776752703
9 mux2i_4_Y_025:9 0.776752703
10 mux2i_4_Y_025:10 0.776752703
11 mux2i_4_Y_025:11 0.776752703
12 mux2i_4_Y_025:12 0.776752703
13 mux2i_4_Y_025:13 0.776752703
14 mux2i_4_Y_025:14 0.776752703
15 mux2i_4_Y_025:15 0.776752703
16 mux2i_4_Y_025:16 0.776752703
17 mux2i_4_Y_025:17 0.776752703
18 mux2i_4_Y_025:18 0.776752703
19 mux2i_4_Y_025:19 0.776752703
20 mux2i_4_Y_025:20 0.776752703
21 mux2i_4_Y_025:21 0.776752703
22 mux2i_4_Y_025:22 0.776752703
23 mux2i_4_Y_025:23 0.776752703
24 mux2i_4_Y_025:24 0.776752703
25 mux2i_4_Y_025:25 0.776752703
26 mux2i_4_Y_025:26 0.776752703
27 mux2i_4_Y_025:27 0.776752703
28 mux2i_4_Y_025:28 0.776752703
29 mux2i_4_Y_025:29 0.776752703
30 mux2i_4_Y_025:30 0.776752703
31 mux2i_4_Y_025:31 0.776752703
32 mux2i_4_Y_025:32 0.776752703
33 mux2i_4_Y_025:33 0.776752703
34 mux2i_4_Y_025:34 0.776752703
35 mux2i_4_Y_025:35 0.776752703
36 mux2i_4_Y_025:36 0.776752703
37 mux2i_4_Y_025:37 0.776752703
38 mux2i_4_Y_025:38 0.776752703
39 mux2i_4_Y_025:39 0.776752703
40 mux2i_4_Y_025:40 0.776752703
41 mux2i_4_Y_025:41 0.776752703
42 mux2i_4_Y_025:42 0.776752703
43 mux2i_4_Y_025:43 0.776752703
44 mux2i_4_Y_025:44 0.776752703
45 mux2i_4_Y_025:45 0.776752703
46 mux2i_4_Y_025:46 0.776752703
47 mux2i_4_Y_025:47 0.776752703
48 mux2i_4_Y_025:48 0.776752703
49 mux2i_4_Y_025:49 0.776752703
50 mux2i_4_Y_025:50 0.776752703
51 mux2i_4_Y_025:51 0.776752703
52 mux2i_4_Y_025:52 0.776752703
53 mux2i_4_Y_025:53 0.776752703
54 mux2i_4_Y_025:54 0.776752703
55 mux2i_4_Y_025:55 0.776752703
56 mux2i_4_Y_025:56 0.776752703
57 mux2i_4_Y_025:57 0.776752703
58 mux2i_4_Y_025:58 0.776752703
59 mux2i_4_Y_025:59 0.776752703
60 mux2i_4_Y_025:60 0.776752703
61 mux2i_4_Y_025:61 0.776752703
62 mux2i_4_Y_025:62 0.776752703
63 mux2i_4_Y_025:63 0.776752703
64 mux2i_4_Y_025:64 0.776752703
65 mux2i_4_Y_025:65 0.776752703
66 mux2i_4_Y_025:66 0.776752703
67 mux2i_4_Y_025:67 0.776752703
68 mux2i_4_Y_025:68 0.776752703
69 mux2i_4_Y_025:69 0.776752703
70 mux2i_4_Y_025:70 0.776752703
71 mux2i_4_Y_025:71 0.776752703
72 mux2i_4_Y_025:72 0.776752703
73 mux2i_4_Y_025:73 0.776752703
74 mux2i_4_Y_025:74 0.776752703
75 mux2i_4_Y_025:75 0.776752703
76 mux2i_4_Y_025:76 0.776752703
77 mux2i_4_Y_025:77 0.776752703
78 mux2i_4_Y_025:78 0.776752703
79 mux2i_4_Y_025:79 0.776752703
80 mux2i_4_Y_025:80 0.776752703
81 mux2i_4_Y_025:81 0.776752703
82 mux2i_4_Y_025:82 0.776752703
83 mux2i_4_Y_025:83 0.776752703
84 mux2i_4_Y_025:84 0.776752703
85 mux2i_4_Y_025:85 0.776752703
86 mux2i_4_Y_025:86 0.776752703
87 mux2i_4_Y_025:87 0.776752703
88 mux2i_4_Y_025:88 0.776752703
89 mux2i_4_Y_025:89 0.776752703
90 mux2i_4_Y_025:90 0.776752703
91 mux2i_4_Y_025:91 0.776752703
92 mux2i_4_Y_025:92 0.776752703
93 mux2i_4_Y_025:93 0.776752703
94 mux2i_4_Y_025:94 0.776752703
95 mux2i_4_Y_025:95 0.776752703
96 mux2i_4_Y_025:96 0.776752703
97 mux2i_4_Y_025:97 0.776752703
98 mux2i_4_Y_025:98 0.776752703
99 mux2i_4_Y_025:99 0.776752703
100 mux2i_4_Y_025:100 0.776752703
101 mux2i_4_Y_025:101 0.776752703
102 mux2i_4_Y_025:102 0.776752703
103 mux2i_4_Y_025:103 0.776752703
104 mux2i_4_Y_025:104 0.776752703
105 mux2i_4_Y_025:105 0.776752703
106 mux2i_4_Y_025:106 0.776752703
107 mux2i_4_Y_025:107 0.776752703
108 mux2i_4_Y_025:108 0.776752703
109 mux2i_4_Y_025:109 0.776752703
110 mux2i_4_Y_025:110 0.776752703
111 mux2i_4_Y_025:111 0.776752703
112 mux2i_4_Y_025:112 0.776752703
113 mux2i_4_Y_025:113 0.776752703
114 mux2i_4_Y_025:114 0.776752703
115 mux2i_4_Y_025:115 0.776752703
116 mux2i_4_Y_025:116 0.776752703
117 mux2i_4_Y_025:117 0.776752703
118 mux2i_4_Y_025:118 0.776752703
119 mux2i_4_Y_025:119 0.776752703
120 mux2i_4_Y_025:120 0.776752703
121 mux2i_4_Y_025:121 0.776752703
122 mux2i_4_Y_025:122 0.776752703
123 mux2i_4_Y_025:123 0.776752703
124 mux2i_4_Y_025:124 0.776752703
125 mux2i_4_Y_025:125 0.776752703
126 mux2i_4_Y_025:126 0.776752703
127 mux2i_4_Y_025:127 0.776752703
128 mux2i_4_Y_025:128 0.776752703
129 mux2i_4_Y_025:129 0.776752703
130 mux2i_4_Y_025:130 0.776752703
131 mux2i_4_Y_025:131 0.776752703
132 mux2i_4_Y_025:132 0.776752703
133 mux2i_4_Y_025:133 0.776752703
134 mux2i_4_Y_025:134 0.776752703
135 mux2i_4_Y_025:135 0.776752703
136 mux2i_4_Y_025:136 0.776752703
137 mux2i_4_Y_025:137 0.776752703
138 mux2i_4_Y_025:138 0.776752703
139 mux2i_4_Y_025:139 0.776752703
140 mux2i_4_Y_025:140 0.776752703
141 mux2i_4_Y_025:141 0.388376351
*RES
1 u0:Y mux2i_4_Y_025:1 0
2 mux2i_4_Y_025:1 mux2i_4_Y_025:2 8.90396576
3 mux2i_4_Y_025:2 mux2i_4_Y_025:3 8.90396576
4 mux2i_4_Y_025:3 mux2i_4_Y_025:4 8.90396576
5 mux2i_4_Y_025:4 mux2i_4_Y_025:5 8.90396576
6 mux2i_4_Y_025:5 mux2i_4_Y_025:6 8.90396576
7 mux2i_4_Y_025:6 mux2i_4_Y_025:7 8.90396576
8 mux2i_4_Y_025:7 mux2i_4_Y_025:8 8.90396576
9 mux2i_4_Y_025:8 mux2i_4_Y_025:9 8.90396576
10 mux2i_4_Y_025:9 mux2i_4_Y_025:10 8.90396576
11 mux2i_4_Y_025:10 mux2i_4_Y_025:11 8.90396576
12 mux2i_4_Y_025:11 mux2i_4_Y_025:12 8.90396576
13 mux2i_4_Y_025:12 mux2i_4_Y_025:13 8.90396576
14 mux2i_4_Y_025:13 mux2i_4_Y_025:14 8.90396576
15 mux2i_4_Y_025:14 mux2i_4_Y_025:15 8.90396576
16 mux2i_4_Y_025:15 mux2i_4_Y_025:16 8.90396576
17 mux2i_4_Y_025:16 mux2i_4_Y_025:17 8.90396576
18 mux2i_4_Y_025:17 mux2i_4_Y_025:18 8.90396576
19 mux2i_4_Y_025:18 mux2i_4_Y_025:19 8.90396576
20 mux2i_4_Y_025:19 mux2i_4_Y_025:20 8.90396576
21 mux2i_4_Y_025:20 mux2i_4_Y_025:21 8.90396576
22 mux2i_4_Y_025:21 mux2i_4_Y_025:22 8.90396576
23 mux2i_4_Y_025:22 mux2i_4_Y_025:23 8.90396576
24 mux2i_4_Y_025:23 mux2i_4_Y_025:24 8.90396576
25 mux2i_4_Y_025:24 mux2i_4_Y_025:25 8.90396576
26 mux2i_4_Y_025:25 mux2i_4_Y_025:26 8.90396576
27 mux2i_4_Y_025:26 mux2i_4_Y_025:27 8.90396576
28 mux2i_4_Y_025:27 mux2i_4_Y_025:28 8.90396576
29 mux2i_4_Y_025:28 mux2i_4_Y_025:29 8.90396576
30 mux2i_4_Y_025:29 mux2i_4_Y_025:30 8.90396576
31 mux2i_4_Y_025:30 mux2i_4_Y_025:31 8.90396576
32 mux2i_4_Y_025:31 mux2i_4_Y_025:32 8.90396576
33 mux2i_4_Y_025:32 mux2i_4_Y_025:33 8.90396576
34 mux2i_4_Y_025:33 mux2i_4_Y_025:34 8.90396576
35 mux2i_4_Y_025:34 mux2i_4_Y_025:35 8.90396576
36 mux2i_4_Y_025:35 mux2i_4_Y_025:36 8.90396576
37 mux2i_4_Y_025:36 mux2i_4_Y_025:37 8.90396576
38 mux2i_4_Y_025:37 mux2i_4_Y_025:38 8.90396576
39 mux2i_4_Y_025:38 mux2i_4_Y_025:39 8.90396576
40 mux2i_4_Y_025:39 mux2i_4_Y_025:40 8.90396576
41 mux2i_4_Y_025:40 mux2i_4_Y_025:41 8.90396576
42 mux2i_4_Y_025:41 mux2i_4_Y_025:42 8.90396576
43 mux2i_4_Y_025:42 mux2i_4_Y_025:43 8.90396576
44 mux2i_4_Y_025:43 mux2i_4_Y_025:44 8.90396576
45 mux2i_4_Y_025:44 mux2i_4_Y_025:45 8.90396576
46 mux2i_4_Y_025:45 mux2i_4_Y_025:46 8.90396576
47 mux2i_4_Y_025:46 mux2i_4_Y_025:47 8.90396576
48 mux2i_4_Y_025:47 mux2i_4_Y_025:48 8.90396576
49 mux2i_4_Y_025:48 mux2i_4_Y_025:49 8.90396576
50 mux2i_4_Y_025:49 mux2i_4_Y_025:50 8.90396576
51 mux2i_4_Y_025:50 mux2i_4_Y_025:51 8.90396576
52 mux2i_4_Y_025:51 mux2i_4_Y_025:52 8.90396576
53 mux2i_4_Y_025:52 mux2i_4_Y_025:53 8.90396576
54 mux2i_4_Y_025:53 mux2i_4_Y_025:54 8.90396576
55 mux2i_4_Y_025:54 mux2i_4_Y_025:55 8.90396576
56 mux2i_4_Y_025:55 mux2i_4_Y_025:56 8.90396576
57 mux2i_4_Y_025:56 mux2i_4_Y_025:57 8.90396576
58 mux2i_4_Y_025:57 mux2i_4_Y_025:58 8.90396576
59 mux2i_4_Y_025:58 mux2i_4_Y_025:59 8.90396576
60 mux2i_4_Y_025:59 mux2i_4_Y_025:60 8.90396576
61 mux2i_4_Y_025:60 mux2i_4_Y_025:61 8.90396576
62 mux2i_4_Y_025:61 mux2i_4_Y_025:62 8.90396576
63 mux2i_4_Y_025:62 mux2i_4_Y_025:63 8.90396576
64 mux2i_4_Y_025:63 mux2i_4_Y_025:64 8.90396576
65 mux2i_4_Y_025:64 mux2i_4_Y_025:65 8.90396576
66 mux2i_4_Y_025:65 mux2i_4_Y_025:66 8.90396576
67 mux2i_4_Y_025:66 mux2i_4_Y_025:67 8.90396576
68 mux2i_4_Y_025:67 mux2i_4_Y_025:68 8.90396576
69 mux2i_4_Y_025:68 mux2i_4_Y_025:69 8.90396576
70 mux2i_4_Y_025:69 mux2i_4_Y_025:70 8.90396576
71 mux2i_4_Y_025:70 mux2i_4_Y_025:71 8.90396576
72 mux2i_4_Y_025:71 mux2i_4_Y_025:72 8.90396576
73 mux2i_4_Y_025:72 mux2i_4_Y_025:73 8.90396576
74 mux2i_4_Y_025:73 mux2i_4_Y_025:74 8.90396576
75 mux2i_4_Y_025:74 mux2i_4_Y_025:75 8.90396576
76 mux2i_4_Y_025:75 mux2i_4_Y_025:76 8.90396576
77 mux2i_4_Y_025:76 mux2i_4_Y_025:77 8.90396576
78 mux2i_4_Y_025:77 mux2i_4_Y_025:78 8.90396576
79 mux2i_4_Y_025:78 mux2i_4_Y_025:79 8.90396576
80 mux2i_4_Y_025:79 mux2i_4_Y_025:80 8.90396576
81 mux2i_4_Y_025:80 mux2i_4_Y_025:81 8.90396576
82 mux2i_4_Y_025:81 mux2i_4_Y_025:82 8.90396576
83 mux2i_4_Y_025:82 mux2i_4_Y_025:83 8.90396576
84 mux2i_4_Y_025:83 mux2i_4_Y_025:84 8.90396576
85 mux2i_4_Y_025:84 mux2i_4_Y_025:85 8.90396576
86 mux2i_4_Y_025:85 mux2i_4_Y_025:86 8.90396576
87 mux2i_4_Y_025:86 mux2i_4_Y_025:87 8.90396576
88 mux2i_4_Y_025:87 mux2i_4_Y_025:88 8.90396576
89 mux2i_4_Y_025:88 mux2i_4_Y_025:89 8.90396576
90 mux2i_4_Y_025:89 mux2i_4_Y_025:90 8.90396576
91 mux2i_4_Y_025:90 mux2i_4_Y_025:91 8.90396576
92 mux2i_4_Y_025:91 mux2i_4_Y_025:92 8.90396576
93 mux2i_4_Y_025:92 mux2i_4_Y_025:93 8.90396576
94 mux2i_4_Y_025:93 mux2i_4_Y_025:94 8.90396576
95 mux2i_4_Y_025:94 mux2i_4_Y_025:95 8.90396576
96 mux2i_4_Y_025:95 mux2i_4_Y_025:96 8.90396576
97 mux2i_4_Y_025:96 mux2i_4_Y_025:97 8.90396576
98 mux2i_4_Y_025:97 mux2i_4_Y_025:98 8.90396576
99 mux2i_4_Y_025:98 mux2i_4_Y_025:99 8.90396576
100 mux2i_4_Y_025:99 mux2i_4_Y_025:100 8.90396576
101 mux2i_4_Y_025:100 mux2i_4_Y_025:101 8.90396576
102 mux2i_4_Y_025:101 mux2i_4_Y_025:102 8.90396576
103 mux2i_4_Y_025:102 mux2i_4_Y_025:103 8.90396576
104 mux2i_4_Y_025:103 mux2i_4_Y_025:104 8.90396576
105 mux2i_4_Y_025:104 mux2i_4_Y_025:105 8.90396576
106 mux2i_4_Y_025:105 mux2i_4_Y_025:106 8.90396576
107 mux2i_4_Y_025:106 mux2i_4_Y_025:107 8.90396576
108 mux2i_4_Y_025:107 mux2i_4_Y_025:108 8.90396576
109 mux2i_4_Y_025:108 mux2i_4_Y_025:109 8.90396576
110 mux2i_4_Y_025:109 mux2i_4_Y_025:110 8.90396576
111 mux2i_4_Y_025:110 mux2i_4_Y_025:111 8.90396576
112 mux2i_4_Y_025:111 mux2i_4_Y_025:112 8.90396576
113 mux2i_4_Y_025:112 mux2i_4_Y_025:113 8.90396576
114 mux2i_4_Y_025:113 mux2i_4_Y_025:114 8.90396576
115 mux2i_4_Y_025:114 mux2i_4_Y_025:115 8.90396576
116 mux2i_4_Y_025:115 mux2i_4_Y_025:116 8.90396576
117 mux2i_4_Y_025:116 mux2i_4_Y_025:117 8.90396576
118 mux2i_4_Y_025:117 mux2i_4_Y_025:118 8.90396576
119 mux2i_4_Y_025:118 mux2i_4_Y_025:119 8.90396576
120 mux2i_4_Y_025:119 mux2i_4_Y_025:120 8.90396576
121 mux2i_4_Y_025:120 mux2i_4_Y_025:121 8.90396576
122 mux2i_4_Y_025:121 mux2i_4_Y_025:122 8.90396576
123 mux2i_4_Y_025:122 mux2i_4_Y_025:123 8.90396576
124 mux2i_4_Y_025:123 mux2i_4_Y_025:124 8.90396576
125 mux2i_4_Y_025:124 mux2i_4_Y_025:125 8.90396576
126 mux2i_4_Y_025:125 mux2i_4_Y_025:126 8.90396576
127 mux2i_4_Y_025:126 mux2i_4_Y_025:127 8.90396576
128 mux2i_4_Y_025:127 mux2i_4_Y_025:128 8.90396576
129 mux2i_4_Y_025:128 mux2i_4_Y_025:129 8.90396576
130 mux2i_4_Y_025:129 mux2i_4_Y_025:130 8.90396576
131 mux2i_4_Y_025:130 mux2i_4_Y_025:131 8.90396576
132 mux2i_4_Y_025:131 mux2i_4_Y_025:132 8.90396576
133 mux2i_4_Y_025:132 mux2i_4_Y_025:133 8.90396576
134 mux2i_4_Y_025:133 mux2i_4_Y_025:134 8.90396576
135 mux2i_4_Y_025:134 mux2i_4_Y_025:135 8.90396576
136 mux2i_4_Y_025:135 mux2i_4_Y_025:136 8.90396576
137 mux2i_4_Y_025:136 mux2i_4_Y_025:137 8.90396576
138 mux2i_4_Y_025:137 mux2i_4_Y_025:138 8.90396576
139 mux2i_4_Y_025:138 mux2i_4_Y_025:139 8.90396576
140 mux2i_4_Y_025:139 mux2i_4_Y_025:140 8.90396576
141 mux2i_4_Y_025:140 mux2i_4_Y_025:141 8.90396576
142 mux2i_4_Y_025:141 u1:A 0
*END
