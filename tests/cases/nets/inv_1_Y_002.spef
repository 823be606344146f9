// Written by abceff nets -seed 1
// Case net inv_1_Y_002: inv_1 Y driving a comb of fanout 2 in met2
*SPEF "IEEE 1481-1998"
*DESIGN "inv_1_Y_002"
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

*D_NET inv_1_Y_002 109.414332
*CONN
*I u0:Y O *D sky130_fd_sc_hd__inv_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 inv_1_Y_002:1 0.387994086
2 inv_1_Y_002:2 0.775988172
3 inv_1_Y_002:3 0.775988172
4 inv_1_Y_002:4 0.775988172
5 inv_1_Y_002:5 0.775988172
6 inv_1_Y_002:6 0.775988172
7 inv_1_Y_002:7 0.775988172
8 inv_1_Y_002:8 0.775988172
9 inv_1_Y_002:9 0.775988172
10 inv_1_Y_002:10 0.775988172
11 inv_1_Y_002:11 0.775988172
12 inv_1_Y_002:12 0.775988172
13 inv_1_Y_002:13 0.775988172
14 inv_1_Y_002:14 0.775988172
15 inv_1_Y_002:15 0.775988172
16 inv_1_Y_002:16 0.775988172
17 inv_1_Y_002:17 0.775988172
18 inv_1_Y_002:18 0.775988172
19 inv_1_Y_002:19 0.775988172
20 inv_1_Y_002:20 0.775988172
21 inv_1_Y_002:21 0.775988172
22 inv_1_Y_002:22 0.775988172
23 inv_1_Y_002:23 0.775988172
24 inv_1_Y_002:24 0.775988172
25 inv_1_Y_002:25 0.775988172
26 inv_1_Y_002:26 0.775988172
27 inv_1_Y_002:27 0.775988172
28 inv_1_Y_002:28 0.775988172
29 inv_1_Y_002:29 0.775988172
30 inv_1_Y_002:30 0.775988172
31 inv_1_Y_002:31 0.775988172
32 inv_1_Y_002:32 0.775988172
33 inv_1_Y_002:33 0.775988172
34 inv_1_Y_002:34 0.775988172
35 inv_1_Y_002:35 0.775988172
36 inv_1_Y_002:36 0.775988172
37 inv_1_Y_002:37 0.775988172
38 inv_1_Y_002:38 0.775988172
39 inv_1_Y_002:39 0.775988172
40 inv_1_Y_002:40 0.775988172
41 inv_1_Y_002:41 0.775988172
42 inv_1_Y_002:42 0.775988172
43 inv_1_Y_002:43 0.775988172
44 inv_1_Y_002:44 0.775988172
45 inv_1_Y_002:45 0.775988172
46 inv_1_Y_002:46 0.775988172
47 inv_1_Y_002:47 0.775988172
48 inv_1_Y_002:48 1.15589905
49 inv_1_Y_002:49 0.759821752
50 inv_1_Y_002:50 0.759821752
51 inv_1_Y_002:51 0.759821752
52 inv_1_Y_002:52 0.759821752
53 inv_1_Y_002:53 0.759821752
54 inv_1_Y_002:54 0.759821752
55 inv_1_Y_002:55 0.759821752
56 inv_1_Y_002:56 0.759821752
57 inv_1_Y_002:57 0.759821752
58 inv_1_Y_002:58 0.759821752
59 inv_1_Y_002:59 0.759821752
60 inv_1_Y_002:60 0.759821752
61 inv_1_Y_002:61 0.759821752
62 inv_1_Y_002:62 0.759821752
63 inv_1_Y_002:63 0.759821752
64 inv_1_Y_002:64 0.759821752
65 inv_1_Y_002:65 0.759821752
66 inv_1_Y_002:66 0.759821752
67 inv_1_Y_002:67 0.759821752
68 inv_1_Y_002:68 0.759821752
69 inv_1_Y_002:69 0.759821752
70 inv_1_Y_002:70 0.759821752
71 inv_1_Y_002:71 0.759821752
72 inv_1_Y_002:72 0.379910876
73 inv_1_Y_002:73 0.775988172
74 inv_1_Y_002:74 0.775988172
75 inv_1_Y_002:75 0.775988172
76 inv_1_Y_002:76 0.775988172
77 inv_1_Y_002:77 0.775988172
78 inv_1_Y_002:78 0.775988172
79 inv_1_Y_002:79 0.775988172
80 inv_1_Y_002:80 0.775988172
81 inv_1_Y_002:81 0.775988172
82 inv_1_Y_002:82 0.775988172
83 inv_1_Y_002:83 0.775988172
84 inv_1_Y_002:84 0.775988172
85 inv_1_Y_002:85 0.775988172
86 inv_1_Y_002:86 0.775988172
87 inv_1_Y_002:87 0.775988172
88 inv_1_Y_002:88 0.775988172
89 inv_1_Y_002:89 0.775988172
90 inv_1_Y_002:90 0.775988172
91 inv_1_Y_002:91 0.775988172
92 inv_1_Y_002:92 0.775988172
93 inv_1_Y_002:93 0.775988172
94 inv_1_Y_002:94 0.775988172
95 inv_1_Y_002:95 0.775988172
96 inv_1_Y_002:96 0.775988172
97 inv_1_Y_002:97 0.775988172
98 inv_1_Y_002:98 0.775988172
99 inv_1_Y_002:99 0.775988172
100 inv_1_Y_002:100 0.775988172
101 inv_1_Y_002:101 0.775988172
102 inv_1_Y_002:102 0.775988172
103 inv_1_Y_002:103 0.775988172
104 inv_1_Y_002:104 0.775988172
105 inv_1_Y_002:105 0.775988172
106 inv_1_Y_002:106 0.775988172
107 inv_1_Y_002:107 0.775988172
108 inv_1_Y_002:108 0.775988172
109 inv_1_Y_002:109 0.775988172
110 inv_1_Y_002:110 0.775988172
111 inv_1_Y_002:111 0.775988172
112 inv_1_Y_002:112 0.775988172
113 inv_1_Y_002:113 0.775988172
114 inv_1_Y_002:114 0.775988172
115 inv_1_Y_002:115 0.775988172
116 inv_1_Y_002:116 0.775988172
117 inv_1_Y_002:117 0.775988172
118 inv_1_Y_002:118 0.775988172
119 inv_1_Y_002:119 0.767904962
120 inv_1_Y_002:120 0.759821752
121 inv_1_Y_002:121 0.759821752
122 inv_1_Y_002:122 0.759821752
123 inv_1_Y_002:123 0.759821752
124 inv_1_Y_002:124 0.759821752
125 inv_1_Y_002:125 0.759821752
126 inv_1_Y_002:126 0.759821752
127 inv_1_Y_002:127 0.759821752
128 inv_1_Y_002:128 0.759821752
129 inv_1_Y_002:129 0.759821752
130 inv_1_Y_002:130 0.759821752
131 inv_1_Y_002:131 0.759821752
132 inv_1_Y_002:132 0.759821752
133 inv_1_Y_002:133 0.759821752
134 inv_1_Y_002:134 0.759821752
135 inv_1_Y_002:135 0.759821752
136 inv_1_Y_002:136 0.759821752
137 inv_1_Y_002:137 0.759821752
138 inv_1_Y_002:138 0.759821752
139 inv_1_Y_002:139 0.759821752
140 inv_1_Y_002:140 0.759821752
141 inv_1_Y_002:141 0.759821752
142 inv_1_Y_002:142 0.759821752
143 inv_1_Y_002:143 0.379910876
*RES
1 u0:Y inv_1_Y_002:1 0
2 inv_1_Y_002:1 inv_1_Y_002:2 8.8952019
3 inv_1_Y_002:2 inv_1_Y_002:3 8.8952019
4 inv_1_Y_002:3 inv_1_Y_002:4 8.8952019
5 inv_1_Y_002:4 inv_1_Y_002:5 8.8952019
6 inv_1_Y_002:5 inv_1_Y_002:6 8.8952019
7 inv_1_Y_002:6 inv_1_Y_002:7 8.8952019
8 inv_1_Y_002:7 inv_1_Y_002:8 8.8952019
9 inv_1_Y_002:8 inv_1_Y_002:9 8.8952019
10 inv_1_Y_002:9 inv_1_Y_002:10 8.8952019
11 inv_1_Y_002:10 inv_1_Y_002:11 8.8952019
12 inv_1_Y_002:11 inv_1_Y_002:12 8.8952019
13 inv_1_Y_002:12 inv_1_Y_002:13 8.8952019
14 inv_1_Y_002:13 inv_1_Y_002:14 8.8952019
15 inv_1_Y_002:14 inv_1_Y_002:15 8.8952019
16 inv_1_Y_002:15 inv_1_Y_002:16 8.8952019
17 inv_1_Y_002:16 inv_1_Y_002:17 8.8952019
18 inv_1_Y_002:17 inv_1_Y_002:18 8.8952019
19 inv_1_Y_002:18 inv_1_Y_002:19 8.8952019
20 inv_1_Y_002:19 inv_1_Y_002:20 8.8952019
21 inv_1_Y_002:20 inv_1_Y_002:21 8.8952019
22 inv_1_Y_002:21 inv_1_Y_002:22 8.8952019
23 inv_1_Y_002:22 inv_1_Y_002:23 8.8952019
24 inv_1_Y_002:23 inv_1_Y_002:24 8.8952019
25 inv_1_Y_002:24 inv_1_Y_002:25 8.8952019
26 inv_1_Y_002:25 inv_1_Y_002:26 8.8952019
27 inv_1_Y_002:26 inv_1_Y_002:27 8.8952019
28 inv_1_Y_002:27 inv_1_Y_002:28 8.8952019
29 inv_1_Y_002:28 inv_1_Y_002:29 8.8952019
30 inv_1_Y_002:29 inv_1_Y_002:30 8.8952019
31 inv_1_Y_002:30 inv_1_Y_002:31 8.8952019
32 inv_1_Y_002:31 inv_1_Y_002:32 8.8952019
33 inv_1_Y_002:32 inv_1_Y_002:33 8.8952019
34 inv_1_Y_002:33 inv_1_Y_002:34 8.8952019
35 inv_1_Y_002:34 inv_1_Y_002:35 8.8952019
36 inv_1_Y_002:35 inv_1_Y_002:36 8.8952019
37 inv_1_Y_002:36 inv_1_Y_002:37 8.8952019
38 inv_1_Y_002:37 inv_1_Y_002:38 8.8952019
39 inv_1_Y_002:38 inv_1_Y_002:39 8.8952019
40 inv_1_Y_002:39 inv_1_Y_002:40 8.8952019
41 inv_1_Y_002:40 inv_1_Y_002:41 8.8952019
42 inv_1_Y_002:41 inv_1_Y_002:42 8.8952019
43 inv_1_Y_002:42 inv_1_Y_002:43 8.8952019
44 inv_1_Y_002:43 inv_1_Y_002:44 8.8952019
45 inv_1_Y_002:44 inv_1_Y_002:45 8.8952019
46 inv_1_Y_002:45 inv_1_Y_002:46 8.8952019
47 inv_1_Y_002:46 inv_1_Y_002:47 8.8952019
48 inv_1_Y_002:47 inv_1_Y_002:48 8.8952019
49 inv_1_Y_002:48 inv_1_Y_002:49 8.7098852
50 inv_1_Y_002:49 inv_1_Y_002:50 8.7098852
51 inv_1_Y_002:50 inv_1_Y_002:51 8.7098852
52 inv_1_Y_002:51 inv_1_Y_002:52 8.7098852
53 inv_1_Y_002:52 inv_1_Y_002:53 8.7098852
54 inv_1_Y_002:53 inv_1_Y_002:54 8.7098852
55 inv_1_Y_002:54 inv_1_Y_002:55 8.7098852
56 inv_1_Y_002:55 inv_1_Y_002:56 8.7098852
57 inv_1_Y_002:56 inv_1_Y_002:57 8.7098852
58 inv_1_Y_002:57 inv_1_Y_002:58 8.7098852
59 inv_1_Y_002:58 inv_1_Y_002:59 8.7098852
60 inv_1_Y_002:59 inv_1_Y_002:60 8.7098852
61 inv_1_Y_002:60 inv_1_Y_002:61 8.7098852
62 inv_1_Y_002:61 inv_1_Y_002:62 8.7098852
63 inv_1_Y_002:62 inv_1_Y_002:63 8.7098852
64 inv_1_Y_002:63 inv_1_Y_002:64 8.7098852
65 inv_1_Y_002:64 inv_1_Y_002:65 8.7098852
66 inv_1_Y_002:65 inv_1_Y_002:66 8.7098852
67 inv_1_Y_002:66 inv_1_Y_002:67 8.7098852
68 inv_1_Y_002:67 inv_1_Y_002:68 8.7098852
69 inv_1_Y_002:68 inv_1_Y_002:69 8.7098852
70 inv_1_Y_002:69 inv_1_Y_002:70 8.7098852
71 inv_1_Y_002:70 inv_1_Y_002:71 8.7098852
72 inv_1_Y_002:71 inv_1_Y_002:72 8.7098852
73 inv_1_Y_002:72 u1:A 0
74 inv_1_Y_002:48 inv_1_Y_002:73 8.8952019
75 inv_1_Y_002:73 inv_1_Y_002:74 8.8952019
76 inv_1_Y_002:74 inv_1_Y_002:75 8.8952019
77 inv_1_Y_002:75 inv_1_Y_002:76 8.8952019
78 inv_1_Y_002:76 inv_1_Y_002:77 8.8952019
79 inv_1_Y_002:77 inv_1_Y_002:78 8.8952019
80 inv_1_Y_002:78 inv_1_Y_002:79 8.8952019
81 inv_1_Y_002:79 inv_1_Y_002:80 8.8952019
82 inv_1_Y_002:80 inv_1_Y_002:81 8.8952019
83 inv_1_Y_002:81 inv_1_Y_002:82 8.8952019
84 inv_1_Y_002:82 inv_1_Y_002:83 8.8952019
85 inv_1_Y_002:83 inv_1_Y_002:84 8.8952019
86 inv_1_Y_002:84 inv_1_Y_002:85 8.8952019
87 inv_1_Y_002:85 inv_1_Y_002:86 8.8952019
88 inv_1_Y_002:86 inv_1_Y_002:87 8.8952019
89 inv_1_Y_002:87 inv_1_Y_002:88 8.8952019
90 inv_1_Y_002:88 inv_1_Y_002:89 8.8952019
91 inv_1_Y_002:89 inv_1_Y_002:90 8.8952019
92 inv_1_Y_002:90 inv_1_Y_002:91 8.8952019
93 inv_1_Y_002:91 inv_1_Y_002:92 8.8952019
94 inv_1_Y_002:92 inv_1_Y_002:93 8.8952019
95 inv_1_Y_002:93 inv_1_Y_002:94 8.8952019
96 inv_1_Y_002:94 inv_1_Y_002:95 8.8952019
97 inv_1_Y_002:95 inv_1_Y_002:96 8.8952019
98 inv_1_Y_002:96 inv_1_Y_002:97 8.8952019
99 inv_1_Y_002:97 inv_1_Y_002:98 8.8952019
100 inv_1_Y_002:98 inv_1_Y_002:99 8.8952019
101 inv_1_Y_002:99 inv_1_Y_002:100 8.8952019
102 inv_1_Y_002:100 inv_1_Y_002:101 8.8952019
103 inv_1_Y_002:101 inv_1_Y_002:102 8.8952019
104 inv_1_Y_002:102 inv_1_Y_002:103 8.8952019
105 inv_1_Y_002:103 inv_1_Y_002:104 8.8952019
106 inv_1_Y_002:104 inv_1_Y_002:105 8.8952019
107 inv_1_Y_002:105 inv_1_Y_002:106 8.8952019
108 inv_1_Y_002:106 inv_1_Y_002:107 8.8952019
109 inv_1_Y_002:107 inv_1_Y_002:108 8.8952019
110 inv_1_Y_002:108 inv_1_Y_002:109 8.8952019
111 inv_1_Y_002:109 inv_1_Y_002:110 8.8952019
112 inv_1_Y_002:110 inv_1_Y_002:111 8.8952019
113 inv_1_Y_002:111 inv_1_Y_002:112 8.8952019
114 inv_1_Y_002:112 inv_1_Y_002:113 8.8952019
115 inv_1_Y_002:113 inv_1_Y_002:114 8.8952019
116 inv_1_Y_002:114 inv_1_Y_002:115 8.8952019
117 inv_1_Y_002:115 inv_1_Y_002:116 8.8952019
118 inv_1_Y_002:116 inv_1_Y_002:117 8.8952019
119 inv_1_Y_002:117 inv_1_Y_002:118 8.8952019
120 inv_1_Y_002:118 inv_1_Y_002:119 8.8952019
121 inv_1_Y_002:119 inv_1_Y_002:120 8.7098852
122 inv_1_Y_002:120 inv_1_Y_002:121 8.7098852
123 inv_1_Y_002:121 inv_1_Y_002:122 8.7098852
124 inv_1_Y_002:122 inv_1_Y_002:123 8.7098852
125 inv_1_Y_002:123 inv_1_Y_002:124 8.7098852
126 inv_1_Y_002:124 inv_1_Y_002:125 8.7098852
127 inv_1_Y_002:125 inv_1_Y_002:126 8.7098852
128 inv_1_Y_002:126 inv_1_Y_002:127 8.7098852
129 inv_1_Y_002:127 inv_1_Y_002:128 8.7098852
130 inv_1_Y_002:128 inv_1_Y_002:129 8.7098852
131 inv_1_Y_002:129 inv_1_Y_002:130 8.7098852
132 inv_1_Y_002:130 inv_1_Y_002:131 8.7098852
133 inv_1_Y_002:131 inv_1_Y_002:132 8.7098852
134 inv_1_Y_002:132 inv_1_Y_002:133 8.7098852
135 inv_1_Y_002:133 inv_1_Y_002:134 8.7098852
136 inv_1_Y_002:134 inv_1_Y_002:135 8.7098852
137 inv_1_Y_002:135 inv_1_Y_002:136 8.7098852
138 inv_1_Y_002:136 inv_1_Y_002:137 8.7098852
139 inv_1_Y_002:137 inv_1_Y_002:138 8.7098852
140 inv_1_Y_002:138 inv_1_Y_002:139 8.7098852
141 inv_1_Y_002:139 inv_1_Y_002:140 8.7098852
142 inv_1_Y_002:140 inv_1_Y_002:141 8.7098852
143 inv_1_Y_002:141 inv_1_Y_002:142 8.7098852
144 inv_1_Y_002:142 inv_1_Y_002:143 8.7098852
145 inv_1_Y_002:143 u2:B 0
*END
