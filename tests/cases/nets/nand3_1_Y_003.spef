// Written by abceff nets -seed 1
// Case net nand3_1_Y_003: nand3_1 Y driving a star of fanout 2 in met1
*SPEF "IEEE 1481-1998"
*DESIGN "nand3_1_Y_003"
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

*D_NET nand3_1_Y_003 109.701836
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand3_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__nand3_1
*CAP
1 nand3_1_Y_003:1 0.843860277
2 nand3_1_Y_003:2 0.843860277
3 nand3_1_Y_003:3 0.843860277
4 nand3_1_Y_003:4 0.843860277
5 nand3_1_Y_003:5 0.843860277
6 nand3_1_Y_003:6 0.843860277
7 nand3_1_Y_003:7 0.843860277
8 nand3_1_Y_003:8 0.843860277
9 nand3_1_Y_003:9 0.843860277
10 nand3_1_Y_003:10 0.843860277
11 nand3_1_Y_003:11 0.843860277
12 nand3_1_Y_003:12 0.843860277
13 nand3_1_Y_003:13 0.843860277
14 nand3_1_Y_003:14 0.843860277
15 nand3_1_Y_003:15 0.843860277
16 nand3_1_Y_003:16 0.843860277
17 nand3_1_Y_003:17 0.843860277
18 nand3_1_Y_003:18 0.843860277
19 nand3_1_Y_003:19 0.843860277
20 nand3_1_Y_003:20 0.843860277
21 nand3_1_Y_003:21 0.843860277
22 nand3_1_Y_003:22 0.843860277
23 nand3_1_Y_003:23 0.843860277
24 nand3_1_Y_003:24 0.843860277
25 nand3_1_Y_003:25 0.843860277
26 nand3_1_Y_003:26 0.843860277
27 nand3_1_Y_003:27 0.843860277
28 nand3_1_Y_003:28 0.843860277
29 nand3_1_Y_003:29 0.843860277
30 nand3_1_Y_003:30 0.843860277
31 nand3_1_Y_003:31 0.843860277
32 nand3_1_Y_003:32 0.843860277
33 nand3_1_Y_003:33 0.843860277
34 nand3_1_Y_003:34 0.843860277
35 nand3_1_Y_003:35 0.843860277
36 nand3_1_Y_003:36 0.843860277
37 nand3_1_Y_003:37 0.843860277
38 nand3_1_Y_003:38 0.843860277
39 nand3_1_Y_003:39 0.843860277
40 nand3_1_Y_003:40 0.843860277
41 nand3_1_Y_003:41 0.843860277
42 nand3_1_Y_003:42 0.843860277
43 nand3_1_Y_003:43 0.843860277
44 nand3_1_Y_003:44 0.843860277
45 nand3_1_Y_003:45 0.843860277
46 nand3_1_Y_003:46 0.843860277
47 nand3_1_Y_003:47 0.843860277
48 nand3_1_Y_003:48 0.843860277
49 nand3_1_Y_003:49 0.843860277
50 nand3_1_Y_003:50 0.843860277
51 nand3_1_Y_003:51 0.843860277
52 nand3_1_Y_003:52 0.843860277
53 nand3_1_Y_003:53 0.843860277
54 nand3_1_Y_003:54 0.843860277
55 nand3_1_Y_003:55 0.843860277
56 nand3_1_Y_003:56 0.843860277
57 nand3_1_Y_003:57 0.843860277
58 nand3_1_Y_003:58 0.843860277
59 nand3_1_Y_003:59 0.843860277
60 nand3_1_Y_003:60 0.843860277
61 nand3_1_Y_003:61 0.843860277
62 nand3_1_Y_003:62 0.843860277
63 nand3_1_Y_003:63 0.843860277
64 nand3_1_Y_003:64 0.843860277
65 nand3_1_Y_003:65 0.843860277
66 nand3_1_Y_003:66 0.421930138
67 nand3_1_Y_003:67 0.843860277
68 nand3_1_Y_003:68 0.843860277
69 nand3_1_Y_003:69 0.843860277
70 nand3_1_Y_003:70 0.843860277
71 nand3_1_Y_003:71 0.843860277
72 nand3_1_Y_003:72 0.843860277
73 nand3_1_Y_003:73 0.843860277
74 nand3_1_Y_003:74 0.843860277
75 nand3_1_Y_003:75 0.843860277
76 nand3_1_Y_003:76 0.843860277
77 nand3_1_Y_003:77 0.843860277
78 nand3_1_Y_003:78 0.843860277
79 nand3_1_Y_003:79 0.843860277
80 nand3_1_Y_003:80 0.843860277
81 nand3_1_Y_003:81 0.843860277
82 nand3_1_Y_003:82 0.843860277
83 nand3_1_Y_003:83 0.843860277
84 nand3_1_Y_003:84 0.843860277
85 nand3_1_Y_003:85 0.843860277
86 nand3_1_Y_003:86 0.843860277
87 nand3_1_Y_003:87 0.843860277
88 nand3_1_Y_003:88 0.843860277
89 nand3_1_Y_003:89 0.843860277
90 nand3_1_Y_003:90 0.843860277
91 nand3_1_Y_003:91 0.843860277
92 nand3_1_Y_003:92 0.843860277
93 nand3_1_Y_003:93 0.843860277
94 nand3_1_Y_003:94 0.843860277
95 nand3_1_Y_003:95 0.843860277
96 nand3_1_Y_003:96 0.843860277
97 nand3_1_Y_003:97 0.843860277
98 nand3_1_Y_003:98 0.843860277
99 nand3_1_Y_003:99 0.843860277
100 nand3_1_Y_003:100 0.843860277
101 nand3_1_Y_003:101 0.843860277
102 nand3_1_Y_003:102 0.843860277
103 nand3_1_Y_003:103 0.843860277
104 nand3_1_Y_003:104 0.843860277
105 nand3_1_Y_003:105 0.843860277
106 nand3_1_Y_003:106 0.843860277
107 nand3_1_Y_003:107 0.843860277
108 nand3_1_Y_003:108 0.843860277
109 nand3_1_Y_003:109 0.843860277
110 nand3_1_Y_003:110 0.843860277
111 nand3_1_Y_003:111 0.843860277
112 nand3_1_Y_003:112 0.843860277
113 nand3_1_Y_003:113 0.843860277
114 nand3_1_Y_003:114 0.843860277
115 nand3_1_Y_003:115 0.843860277
116 nand3_1_Y_003:116 0.843860277
117 nand3_1_Y_003:117 0.843860277
118 nand3_1_Y_003:118 0.843860277
119 nand3_1_Y_003:119 0.843860277
120 nand3_1_Y_003:120 0.843860277
121 nand3_1_Y_003:121 0.843860277
122 nand3_1_Y_003:122 0.843860277
123 nand3_1_Y_003:123 0.843860277
124 nand3_1_Y_003:124 0.843860277
125 nand3_1_Y_003:125 0.843860277
126 nand3_1_Y_003:126 0.843860277
127 nand3_1_Y_003:127 0.843860277
128 nand3_1_Y_003:128 0.843860277
129 nand3_1_Y_003:129 0.843860277
130 nand3_1_Y_003:130 0.843860277
131 nand3_1_Y_003:131 0.421930138
*RES
1 u0:Y nand3_1_Y_003:1 0
2 nand3_1_Y_003:1 nand3_1_Y_003:2 8.89096314
3 nand3_1_Y_003:2 nand3_1_Y_003:3 8.89096314
4 nand3_1_Y_003:3 nand3_1_Y_003:4 8.89096314
5 nand3_1_Y_003:4 nand3_1_Y_003:5 8.89096314
6 nand3_1_Y_003:5 nand3_1_Y_003:6 8.89096314
7 nand3_1_Y_003:6 nand3_1_Y_003:7 8.89096314
8 nand3_1_Y_003:7 nand3_1_Y_003:8 8.89096314
9 nand3_1_Y_003:8 nand3_1_Y_003:9 8.89096314
10 nand3_1_Y_003:9 nand3_1_Y_003:10 8.89096314
11 nand3_1_Y_003:10 nand3_1_Y_003:11 8.89096314
12 nand3_1_Y_003:11 nand3_1_Y_003:12 8.89096314
13 nand3_1_Y_003:12 nand3_1_Y_003:13 8.89096314
14 nand3_1_Y_003:13 nand3_1_Y_003:14 8.89096314
15 nand3_1_Y_003:14 nand3_1_Y_003:15 8.89096314
16 nand3_1_Y_003:15 nand3_1_Y_003:16 8.89096314
17 nand3_1_Y_003:16 nand3_1_Y_003:17 8.89096314
18 nand3_1_Y_003:17 nand3_1_Y_003:18 8.89096314
19 nand3_1_Y_003:18 nand3_1_Y_003:19 8.89096314
20 nand3_1_Y_003:19 nand3_1_Y_003:20 8.89096314
21 nand3_1_Y_003:20 nand3_1_Y_003:21 8.89096314
22 nand3_1_Y_003:21 nand3_1_Y_003:22 8.89096314
23 nand3_1_Y_003:22 nand3_1_Y_003:23 8.89096314
24 nand3_1_Y_003:23 nand3_1_Y_003:24 8.89096314
25 nand3_1_Y_003:24 nand3_1_Y_003:25 8.89096314
26 nand3_1_Y_003:25 nand3_1_Y_003:26 8.89096314
27 nand3_1_Y_003:26 nand3_1_Y_003:27 8.89096314
28 nand3_1_Y_003:27 nand3_1_Y_003:28 8.89096314
29 nand3_1_Y_003:28 nand3_1_Y_003:29 8.89096314
30 nand3_1_Y_003:29 nand3_1_Y_003:30 8.89096314
31 nand3_1_Y_003:30 nand3_1_Y_003:31 8.89096314
32 nand3_1_Y_003:31 nand3_1_Y_003:32 8.89096314
33 nand3_1_Y_003:32 nand3_1_Y_003:33 8.89096314
34 nand3_1_Y_003:33 nand3_1_Y_003:34 8.89096314
35 nand3_1_Y_003:34 nand3_1_Y_003:35 8.89096314
36 nand3_1_Y_003:35 nand3_1_Y_003:36 8.89096314
37 nand3_1_Y_003:36 nand3_1_Y_003:37 8.89096314
38 nand3_1_Y_003:37 nand3_1_Y_003:38 8.89096314
39 nand3_1_Y_003:38 nand3_1_Y_003:39 8.89096314
40 nand3_1_Y_003:39 nand3_1_Y_003:40 8.89096314
41 nand3_1_Y_003:40 nand3_1_Y_003:41 8.89096314
42 nand3_1_Y_003:41 nand3_1_Y_003:42 8.89096314
43 nand3_1_Y_003:42 nand3_1_Y_003:43 8.89096314
44 nand3_1_Y_003:43 nand3_1_Y_003:44 8.89096314
45 nand3_1_Y_003:44 nand3_1_Y_003:45 8.89096314
46 nand3_1_Y_003:45 nand3_1_Y_003:46 8.89096314
47 nand3_1_Y_003:46 nand3_1_Y_003:47 8.89096314
48 nand3_1_Y_003:47 nand3_1_Y_003:48 8.89096314
49 nand3_1_Y_003:48 nand3_1_Y_003:49 8.89096314
50 nand3_1_Y_003:49 nand3_1_Y_003:50 8.89096314
51 nand3_1_Y_003:50 nand3_1_Y_003:51 8.89096314
52 nand3_1_Y_003:51 nand3_1_Y_003:52 8.89096314
53 nand3_1_Y_003:52 nand3_1_Y_003:53 8.89096314
54 nand3_1_Y_003:53 nand3_1_Y_003:54 8.89096314
55 nand3_1_Y_003:54 nand3_1_Y_003:55 8.89096314
56 nand3_1_Y_003:55 nand3_1_Y_003:56 8.89096314
57 nand3_1_Y_003:56 nand3_1_Y_003:57 8.89096314
58 nand3_1_Y_003:57 nand3_1_Y_003:58 8.89096314
59 nand3_1_Y_003:58 nand3_1_Y_003:59 8.89096314
60 nand3_1_Y_003:59 nand3_1_Y_003:60 8.89096314
61 nand3_1_Y_003:60 nand3_1_Y_003:61 8.89096314
62 nand3_1_Y_003:61 nand3_1_Y_003:62 8.89096314
63 nand3_1_Y_003:62 nand3_1_Y_003:63 8.89096314
64 nand3_1_Y_003:63 nand3_1_Y_003:64 8.89096314
65 nand3_1_Y_003:64 nand3_1_Y_003:65 8.89096314
66 nand3_1_Y_003:65 nand3_1_Y_003:66 8.89096314
67 nand3_1_Y_003:66 u1:A 0
68 nand3_1_Y_003:1 nand3_1_Y_003:67 8.89096314
69 nand3_1_Y_003:67 nand3_1_Y_003:68 8.89096314
70 nand3_1_Y_003:68 nand3_1_Y_003:69 8.89096314
71 nand3_1_Y_003:69 nand3_1_Y_003:70 8.89096314
72 nand3_1_Y_003:70 nand3_1_Y_003:71 8.89096314
73 nand3_1_Y_003:71 nand3_1_Y_003:72 8.89096314
74 nand3_1_Y_003:72 nand3_1_Y_003:73 8.89096314
75 nand3_1_Y_003:73 nand3_1_Y_003:74 8.89096314
76 nand3_1_Y_003:74 nand3_1_Y_003:75 8.89096314
77 nand3_1_Y_003:75 nand3_1_Y_003:76 8.89096314
78 nand3_1_Y_003:76 nand3_1_Y_003:77 8.89096314
79 nand3_1_Y_003:77 nand3_1_Y_003:78 8.89096314
80 nand3_1_Y_003:78 nand3_1_Y_003:79 8.89096314
81 nand3_1_Y_003:79 nand3_1_Y_003:80 8.89096314
82 nand3_1_Y_003:80 nand3_1_Y_003:81 8.89096314
83 nand3_1_Y_003:81 nand3_1_Y_003:82 8.89096314
84 nand3_1_Y_003:82 nand3_1_Y_003:83 8.89096314
85 nand3_1_Y_003:83 nand3_1_Y_003:84 8.89096314
86 nand3_1_Y_003:84 nand3_1_Y_003:85 8.89096314
87 nand3_1_Y_003:85 nand3_1_Y_003:86 8.89096314
88 nand3_1_Y_003:86 nand3_1_Y_003:87 8.89096314
89 nand3_1_Y_003:87 nand3_1_Y_003:88 8.89096314
90 nand3_1_Y_003:88 nand3_1_Y_003:89 8.89096314
91 nand3_1_Y_003:89 nand3_1_Y_003:90 8.89096314
92 nand3_1_Y_003:90 nand3_1_Y_003:91 8.89096314
93 nand3_1_Y_003:91 nand3_1_Y_003:92 8.89096314
94 nand3_1_Y_003:92 nand3_1_Y_003:93 8.89096314
95 nand3_1_Y_003:93 nand3_1_Y_003:94 8.89096314
96 nand3_1_Y_003:94 nand3_1_Y_003:95 8.89096314
97 nand3_1_Y_003:95 nand3_1_Y_003:96 8.89096314
98 nand3_1_Y_003:96 nand3_1_Y_003:97 8.89096314
99 nand3_1_Y_003:97 nand3_1_Y_003:98 8.89096314
100 nand3_1_Y_003:98 nand3_1_Y_003:99 8.89096314
101 nand3_1_Y_003:99 nand3_1_Y_003:100 8.89096314
102 nand3_1_Y_003:100 nand3_1_Y_003:101 8.89096314
103 nand3_1_Y_003:101 nand3_1_Y_003:102 8.89096314
104 nand3_1_Y_003:102 nand3_1_Y_003:103 8.89096314
105 nand3_1_Y_003:103 nand3_1_Y_003:104 8.89096314
106 nand3_1_Y_003:104 nand3_1_Y_003:105 8.89096314
107 nand3_1_Y_003:105 nand3_1_Y_003:106 8.89096314
108 nand3_1_Y_003:106 nand3_1_Y_003:107 8.89096314
109 nand3_1_Y_003:107 nand3_1_Y_003:108 8.89096314
110 nand3_1_Y_003:108 nand3_1_Y_003:109 8.89096314
111 nand3_1_Y_003:109 nand3_1_Y_003:110 8.89096314
112 nand3_1_Y_003:110 nand3_1_Y_003:111 8.89096314
113 nand3_1_Y_003:111 nand3_1_Y_003:112 8.89096314
114 nand3_1_Y_003:112 nand3_1_Y_003:113 8.89096314
115 nand3_1_Y_003:113 nand3_1_Y_003:114 8.89096314
116 nand3_1_Y_003:114 nand3_1_Y_003:115 8.89096314
117 nand3_1_Y_003:115 nand3_1_Y_003:116 8.89096314
118 nand3_1_Y_003:116 nand3_1_Y_003:117 8.89096314
119 nand3_1_Y_003:117 nand3_1_Y_003:118 8.89096314
120 nand3_1_Y_003:118 nand3_1_Y_003:119 8.89096314
121 nand3_1_Y_003:119 nand3_1_Y_003:120 8.89096314
122 nand3_1_Y_003:120 nand3_1_Y_003:121 8.89096314
123 nand3_1_Y_003:121 nand3_1_Y_003:122 8.89096314
124 nand3_1_Y_003:122 nand3_1_Y_003:123 8.89096314
125 nand3_1_Y_003:123 nand3_1_Y_003:124 8.89096314
126 nand3_1_Y_003:124 nand3_1_Y_003:125 8.89096314
127 nand3_1_Y_003:125 nand3_1_Y_003:126 8.89096314
128 nand3_1_Y_003:126 nand3_1_Y_003:127 8.89096314
129 nand3_1_Y_003:127 nand3_1_Y_003:128 8.89096314
130 nand3_1_Y_003:128 nand3_1_Y_003:129 8.89096314
131 nand3_1_Y_003:129 nand3_1_Y_003:130 8.89096314
132 nand3_1_Y_003:130 nand3_1_Y_003:131 8.89096314
133 nand3_1_Y_003:131 u2:A 0
*END
