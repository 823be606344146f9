// Written by abceff nets -seed 1
// Case net mux2i_4_Y_035: mux2i_4 Y driving a comb of fanout 1 in met1
*SPEF "IEEE 1481-1998"
*DESIGN "mux2i_4_Y_035"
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

*D_NET mux2i_4_Y_035 115.398248
*CONN
*I u0:Y O *D sky130_fd_sc_hd__mux2i_4
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 mux2i_4_Y_035:1 0.42347981
2 mux2i_4_Y_035:2 0.846959619
3 mux2i_4_Y_035:3 0.846959619
4 mux2i_4_Y_035:4 0.846959619
5 mux2i_4_Y_035:5 0.846959619
6 mux2i_4_Y_035:6 0.846959619
7 mux2i_4_Y_035:7 0.846959619
8 mux2i_4_Y_035:8 0.846959619
9 mux2i_4_Y_035:9 0.846959619
10 mux2i_4_Y_035:10 0.846959619
11 mux2i_4_Y_035:11 0.846959619
12 mux2i_4_Y_035:12 0.846959619
13 mux2i_4_Y_035:13 0.846959619
14 mux2i_4_Y_035:14 0.846959619
15 mux2i_4_Y_035:15 0.846959619
16 mux2i_4_Y_035:16 0.846959619
17 mux2i_4_Y_035:17 0.846959619
18 mux2i_4_Y_035:18 0.846959619
19 mux2i_4_Y_035:19 0.846959619
20 mux2i_4_Y_035:20 0.846959619
21 mux2i_4_Y_035:21 0.846959619
22 mux2i_4_Y_035:22 0.846959619
23 mux2i_4_Y_035:23 0.846959619
24 mux2i_4_Y_035:24 0.846959619
25 mux2i_4_Y_035:25 0.846959619
26 mux2i_4_Y_035:26 0.846959619
27 mux2i_4_Y_035:27 0.846959619
28 mux2i_4_Y_035:28 0.846959619
29 mux2i_4_Y_035:29 0.846959619
30 mux2i_4_Y_035:30 0.846959619
31 mux2i_4_Y_035:31 0.846959619
32 mux2i_4_Y_035:32 0.846959619
33 mux2i_4_Y_035:33 0.846959619
34 mux2i_4_Y_035:34 0.846959619
35 mux2i_4_Y_035:35 0.846959619
36 mux2i_4_Y_035:36 0.846959619
37 mux2i_4_Y_035:37 0.846959619
38 mux2i_4_Y_035:38 0.846959619
39 mux2i_4_Y_035:39 0.846959619
40 mux2i_4_Y_035:40 0.846959619
41 mux2i_4_Y_035:41 0.846959619
42 mux2i_4_Y_035:42 0.846959619
43 mux2i_4_Y_035:43 0.846959619
44 mux2i_4_Y_035:44 0.846959619
45 mux2i_4_Y_035:45 0.846959619
46 mux2i_4_Y_035:46 0.846959619
47 mux2i_4_Y_035:47 0.846959619
48 mux2i_4_Y_035:48 0.846959619
49 mux2i_4_Y_035:49 0.846959619
50 mux2i_4_Y_035:50 0.846959619
51 mux2i_4_Y_035:51 0.846959619
52 mux2i_4_Y_035:52 0.846959619
53 mux2i_4_Y_035:53 0.846959619
54 mux2i_4_Y_035:54 0.846959619
55 mux2i_4_Y_035:55 0.846959619
56 mux2i_4_Y_035:56 0.846959619
57 mux2i_4_Y_035:57 0.846959619
58 mux2i_4_Y_035:58 0.846959619
59 mux2i_4_Y_035:59 0.846959619
60 mux2i_4_Y_035:60 0.846959619
61 mux2i_4_Y_035:61 0.846959619
62 mux2i_4_Y_035:62 0.846959619
63 mux2i_4_Y_035:63 0.846959619
64 mux2i_4_Y_035:64 0.846959619
65 mux2i_4_Y_035:65 0.846959619
66 mux2i_4_Y_035:66 0.846959619
67 mux2i_4_Y_035:67 0.846959619
68 mux2i_4_Y_035:68 0.846959619
69 mux2i_4_Y_035:69 0.846959619
70 mux2i_4_Y_035:70 0.846959619
71 mux2i_4_Y_035:71 0.846959619
72 mux2i_4_Y_035:72 0.846959619
73 mux2i_4_Y_035:73 0.846959619
74 mux2i_4_Y_035:74 0.846959619
75 mux2i_4_Y_035:75 0.846959619
76 mux2i_4_Y_035:76 0.846959619
77 mux2i_4_Y_035:77 0.846959619
78 mux2i_4_Y_035:78 0.846959619
79 mux2i_4_Y_035:79 0.846959619
80 mux2i_4_Y_035:80 0.846959619
81 mux2i_4_Y_035:81 0.846959619
82 mux2i_4_Y_035:82 0.846959619
83 mux2i_4_Y_035:83 0.846959619
84 mux2i_4_Y_035:84 0.846959619
85 mux2i_4_Y_035:85 0.846959619
86 mux2i_4_Y_035:86 0.846959619
87 mux2i_4_Y_035:87 0.846959619
88 mux2i_4_Y_035:88 0.846959619
89 mux2i_4_Y_035:89 0.846959619
90 mux2i_4_Y_035:90 0.846959619
91 mux2i_4_Y_035:91 0.846959619
92 mux2i_4_Y_035:92 0.846959619
93 mux2i_4_Y_035:93 0.846959619
94 mux2i_4_Y_035:94 0.846959619
95 mux2i_4_Y_035:95 0.846959619
96 mux2i_4_Y_035:96 0.846959619
97 mux2i_4_Y_035:97 0.846959619
98 mux2i_4_Y_035:98 0.846959619
99 mux2i_4_Y_035:99 0.846959619
100 mux2i_4_Y_035:100 0.846959619
101 mux2i_4_Y_035:101 0.846959619
102 mux2i_4_Y_035:102 0.846959619
103 mux2i_4_Y_035:103 0.846959619
104 mux2i_4_Y_035:104 0.846959619
105 mux2i_4_Y_035:105 0.846959619
106 mux2i_4_Y_035:106 0.846959619
107 mux2i_4_Y_035:107 0.846959619
108 mux2i_4_Y_035:108 0.846959619
109 mux2i_4_Y_035:109 0.846959619
110 mux2i_4_Y_035:110 0.83561641
111 mux2i_4_Y_035:111 0.824273201
112 mux2i_4_Y_035:112 0.824273201
113 mux2i_4_Y_035:113 0.824273201
114 mux2i_4_Y_035:114 0.824273201
115 mux2i_4_Y_035:115 0.824273201
116 mux2i_4_Y_035:116 0.824273201
117 mux2i_4_Y_035:117 0.824273201
118 mux2i_4_Y_035:118 0.824273201
119 mux2i_4_Y_035:119 0.824273201
120 mux2i_4_Y_035:120 0.824273201
121 mux2i_4_Y_035:121 0.824273201
122 mux2i_4_Y_035:122 0.824273201
123 mux2i_4_Y_035:123 0.824273201
124 mux2i_4_Y_035:124 0.824273201
125 mux2i_4_Y_035:125 0.824273201
126 mux2i_4_Y_035:126 0.824273201
127 mux2i_4_Y_035:127 0.824273201
128 mux2i_4_Y_035:128 0.824273201
129 mux2i_4_Y_035:129 0.824273201
130 mux2i_4_Y_035:130 0.824273201
131 mux2i_4_Y_035:131 0.824273201
132 mux2i_4_Y_035:132 0.824273201
133 mux2i_4_Y_035:133 0.824273201
134 mux2i_4_Y_035:134 0.824273201
135 mux2i_4_Y_035:135 0.824273201
136 mux2i_4_Y_035:136 0.824273201
137 mux2i_4_Y_035:137 0.824273201
138 mux2i_4_Y_035:138 0.4121366
*RES
1 u0:Y mux2i_4_Y_035:1 0
2 mux2i_4_Y_035:1 mux2i_4_Y_035:2 8.923618
3 mux2i_4_Y_035:2 mux2i_4_Y_035:3 8.923618
4 mux2i_4_Y_035:3 mux2i_4_Y_035:4 8.923618
5 mux2i_4_Y_035:4 mux2i_4_Y_035:5 8.923618
6 mux2i_4_Y_035:5 mux2i_4_Y_035:6 8.923618
7 mux2i_4_Y_035:6 mux2i_4_Y_035:7 8.923618
8 mux2i_4_Y_035:7 mux2i_4_Y_035:8 8.923618
9 mux2i_4_Y_035:8 mux2i_4_Y_035:9 8.923618
10 mux2i_4_Y_035:9 mux2i_4_Y_035:10 8.923618
11 mux2i_4_Y_035:10 mux2i_4_Y_035:11 8.923618
12 mux2i_4_Y_035:11 mux2i_4_Y_035:12 8.923618
13 mux2i_4_Y_035:12 mux2i_4_Y_035:13 8.923618
14 mux2i_4_Y_035:13 mux2i_4_Y_035:14 8.923618
15 mux2i_4_Y_035:14 mux2i_4_Y_035:15 8.923618
16 mux2i_4_Y_035:15 mux2i_4_Y_035:16 8.923618
17 mux2i_4_Y_035:16 mux2i_4_Y_035:17 8.923618
18 mux2i_4_Y_035:17 mux2i_4_Y_035:18 8.923618
19 mux2i_4_Y_035:18 mux2i_4_Y_035:19 8.923618
20 mux2i_4_Y_035:19 mux2i_4_Y_035:20 8.923618
21 mux2i_4_Y_035:20 mux2i_4_Y_035:21 8.923618
22 mux2i_4_Y_035:21 mux2i_4_Y_035:22 8.923618
23 mux2i_4_Y_035:22 mux2i_4_Y_035:23 8.923618
24 mux2i_4_Y_035:23 mux2i_4_Y_035:24 8.923618
25 mux2i_4_Y_035:24 mux2i_4_Y_035:25 8.923618
26 mux2i_4_Y_035:25 mux2i_4_Y_035:26 8.923618
27 mux2i_4_Y_035:26 mux2i_4_Y_035:27 8.923618
28 mux2i_4_Y_035:27 mux2i_4_Y_035:28 8.923618
29 mux2i_4_Y_035:28 mux2i_4_Y_035:29 8.923618
30 mux2i_4_Y_035:29 mux2i_4_Y_035:30 8.923618
31 mux2i_4_Y_035:30 mux2i_4_Y_035:31 8.923618
32 mux2i_4_Y_035:31 mux2i_4_Y_035:32 8.923618
33 mux2i_4_Y_035:32 mux2i_4_Y_035:33 8.923618
34 mux2i_4_Y_035:33 mux2i_4_Y_035:34 8.923618
35 mux2i_4_Y_035:34 mux2i_4_Y_035:35 8.923618
36 mux2i_4_Y_035:35 mux2i_4_Y_035:36 8.923618
37 mux2i_4_Y_035:36 mux2i_4_Y_035:37 8.923618
38 mux2i_4_Y_035:37 mux2i_4_Y_035:38 8.923618
39 mux2i_4_Y_035:38 mux2i_4_Y_035:39 8.923618
40 mux2i_4_Y_035:39 mux2i_4_Y_035:40 8.923618
41 mux2i_4_Y_035:40 mux2i_4_Y_035:41 8.923618
42 mux2i_4_Y_035:41 mux2i_4_Y_035:42 8.923618
43 mux2i_4_Y_035:42 mux2i_4_Y_035:43 8.923618
44 mux2i_4_Y_035:43 mux2i_4_Y_035:44 8.923618
45 mux2i_4_Y_035:44 mux2i_4_Y_035:45 8.923618
46 mux2i_4_Y_035:45 mux2i_4_Y_035:46 8.923618
47 mux2i_4_Y_035:46 mux2i_4_Y_035:47 8.923618
48 mux2i_4_Y_035:47 mux2i_4_Y_035:48 8.923618
49 mux2i_4_Y_035:48 mux2i_4_Y_035:49 8.923618
50 mux2i_4_Y_035:49 mux2i_4_Y_035:50 8.923618
51 mux2i_4_Y_035:50 mux2i_4_Y_035:51 8.923618
52 mux2i_4_Y_035:51 mux2i_4_Y_035:52 8.923618
53 mux2i_4_Y_035:52 mux2i_4_Y_035:53 8.923618
54 mux2i_4_Y_035:53 mux2i_4_Y_035:54 8.923618
55 mux2i_4_Y_035:54 mux2i_4_Y_035:55 8.923618
56 mux2i_4_Y_035:55 mux2i_4_Y_035:56 8.923618
57 mux2i_4_Y_035:56 mux2i_4_Y_035:57 8.923618
58 mux2i_4_Y_035:57 mux2i_4_Y_035:58 8.923618
59 mux2i_4_Y_035:58 mux2i_4_Y_035:59 8.923618
60 mux2i_4_Y_035:59 mux2i_4_Y_035:60 8.923618
61 mux2i_4_Y_035:60 mux2i_4_Y_035:61 8.923618
62 mux2i_4_Y_035:61 mux2i_4_Y_035:62 8.923618
63 mux2i_4_Y_035:62 mux2i_4_Y_035:63 8.923618
64 mux2i_4_Y_035:63 mux2i_4_Y_035:64 8.923618
65 mux2i_4_Y_035:64 mux2i_4_Y_035:65 8.923618
66 mux2i_4_Y_035:65 mux2i_4_Y_035:66 8.923618
67 mux2i_4_Y_035:66 mux2i_4_Y_035:67 8.923618
68 mux2i_4_Y_035:67 mux2i_4_Y_035:68 8.923618
69 mux2i_4_Y_035:68 mux2i_4_Y_035:69 8.923618
70 mux2i_4_Y_035:69 mux2i_4_Y_035:70 8.923618
71 mux2i_4_Y_035:70 mux2i_4_Y_035:71 8.923618
72 mux2i_4_Y_035:71 mux2i_4_Y_035:72 8.923618
73 mux2i_4_Y_035:72 mux2i_4_Y_035:73 8.923618
74 mux2i_4_Y_035:73 mux2i_4_Y_035:74 8.923618
75 mux2i_4_Y_035:74 mux2i_4_Y_035:75 8.923618
76 mux2i_4_Y_035:75 mux2i_4_Y_035:76 8.923618
77 mux2i_4_Y_035:76 mux2i_4_Y_035:77 8.923618
78 mux2i_4_Y_035:77 mux2i_4_Y_035:78 8.923618
79 mux2i_4_Y_035:78 mux2i_4_Y_035:79 8.923618
80 mux2i_4_Y_035:79 mux2i_4_Y_035:80 8.923618
81 mux2i_4_Y_035:80 mux2i_4_Y_035:81 8.923618
82 mux2i_4_Y_035:81 mux2i_4_Y_035:82 8.923618
83 mux2i_4_Y_035:82 mux2i_4_Y_035:83 8.923618
84 mux2i_4_Y_035:83 mux2i_4_Y_035:84 8.923618
85 mux2i_4_Y_035:84 mux2i_4_Y_035:85 8.923618
86 mux2i_4_Y_035:85 mux2i_4_Y_035:86 8.923618
87 mux2i_4_Y_035:86 mux2i_4_Y_035:87 8.923618
88 mux2i_4_Y_035:87 mux2i_4_Y_035:88 8.923618
89 mux2i_4_Y_035:88 mux2i_4_Y_035:89 8.923618
90 mux2i_4_Y_035:89 mux2i_4_Y_035:90 8.923618
91 mux2i_4_Y_035:90 mux2i_4_Y_035:91 8.923618
92 mux2i_4_Y_035:91 mux2i_4_Y_035:92 8.923618
93 mux2i_4_Y_035:92 mux2i_4_Y_035:93 8.923618
94 mux2i_4_Y_035:93 mux2i_4_Y_035:94 8.923618
95 mux2i_4_Y_035:94 mux2i_4_Y_035:95 8.923618
96 mux2i_4_Y_035:95 mux2i_4_Y_035:96 8.923618
97 mux2i_4_Y_035:96 mux2i_4_Y_035:97 8.923618
98 mux2i_4_Y_035:97 mux2i_4_Y_035:98 8.923618
99 mux2i_4_Y_035:98 mux2i_4_Y_035:99 8.923618
100 mux2i_4_Y_035:99 mux2i_4_Y_035:100 8.923618
101 mux2i_4_Y_035:100 mux2i_4_Y_035:101 8.923618
102 mux2i_4_Y_035:101 mux2i_4_Y_035:102 8.923618
103 mux2i_4_Y_035:102 mux2i_4_Y_035:103 8.923618
104 mux2i_4_Y_035:103 mux2i_4_Y_035:104 8.923618
105 mux2i_4_Y_035:104 mux2i_4_Y_035:105 8.923618
106 mux2i_4_Y_035:105 mux2i_4_Y_035:106 8.923618
107 mux2i_4_Y_035:106 mux2i_4_Y_035:107 8.923618
108 mux2i_4_Y_035:107 mux2i_4_Y_035:108 8.923618
109 mux2i_4_Y_035:108 mux2i_4_Y_035:109 8.923618
110 mux2i_4_Y_035:109 mux2i_4_Y_035:110 8.923618
111 mux2i_4_Y_035:110 mux2i_4_Y_035:111 8.68459252
112 mux2i_4_Y_035:111 mux2i_4_Y_035:112 8.68459252
113 mux2i_4_Y_035:112 mux2i_4_Y_035:113 8.68459252
114 mux2i_4_Y_035:113 mux2i_4_Y_035:114 8.68459252
115 mux2i_4_Y_035:114 mux2i_4_Y_035:115 8.68459252
116 mux2i_4_Y_035:115 mux2i_4_Y_035:116 8.68459252
117 mux2i_4_Y_035:116 mux2i_4_Y_035:117 8.68459252
118 mux2i_4_Y_035:117 mux2i_4_Y_035:118 8.68459252
119 mux2i_4_Y_035:118 mux2i_4_Y_035:119 8.68459252
120 mux2i_4_Y_035:119 mux2i_4_Y_035:120 8.68459252
121 mux2i_4_Y_035:120 mux2i_4_Y_035:121 8.68459252
122 mux2i_4_Y_035:121 mux2i_4_Y_035:122 8.68459252
123 mux2i_4_Y_035:122 mux2i_4_Y_035:123 8.68459252
124 mux2i_4_Y_035:123 mux2i_4_Y_035:124 8.68459252
125 mux2i_4_Y_035:124 mux2i_4_Y_035:125 8.68459252
126 mux2i_4_Y_035:125 mux2i_4_Y_035:126 8.68459252
127 mux2i_4_Y_035:126 mux2i_4_Y_035:127 8.68459252
128 mux2i_4_Y_035:127 mux2i_4_Y_035:128 8.68459252
129 mux2i_4_Y_035:128 mux2i_4_Y_035:129 8.68459252
130 mux2i_4_Y_035:129 mux2i_4_Y_035:130 8.68459252
131 mux2i_4_Y_035:130 mux2i_4_Y_035:131 8.68459252
132 mux2i_4_Y_035:131 mux2i_4_Y_035:132 8.68459252
133 mux2i_4_Y_035:132 mux2i_4_Y_035:133 8.68459252
134 mux2i_4_Y_035:133 mux2i_4_Y_035:134 8.68459252
135 mux2i_4_Y_035:134 mux2i_4_Y_035:135 8.68459252
136 mux2i_4_Y_035:135 mux2i_4_Y_035:136 8.68459252
137 mux2i_4_Y_035:136 mux2i_4_Y_035:137 8.68459252
138 mux2i_4_Y_035:137 mux2i_4_Y_035:138 8.68459252
139 mux2i_4_Y_035:138 u1:A 0
*END
