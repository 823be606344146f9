// Written by abceff nets -seed 1
// Case net buf_1_X_013: buf_1 X driving a htree of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "buf_1_X_013"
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

*D_NET buf_1_X_013 103.754586
*CONN
*I u0:X O *D sky130_fd_sc_hd__buf_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 buf_1_X_013:1 0.435943638
2 buf_1_X_013:2 0.871887275
3 buf_1_X_013:3 0.871887275
4 buf_1_X_013:4 0.871887275
5 buf_1_X_013:5 0.871887275
6 buf_1_X_013:6 0.871887275
7 buf_1_X_013:7 0.871887275
8 buf_1_X_013:8 0.871887275
9 buf_1_X_013:9 0.871887275
10 buf_1_X_013:10 0.871887275
11 buf_1_X_013:11 0.871887275
12 buf_1_X_013:12 0.871887275
13 buf_1_X_013:13 0.871887275
14 buf_1_X_013:14 0.871887275
15 buf_1_X_013:15 0.871887275
16 buf_1_X_013:16 0.871887275
17 buf_1_X_013:17 0.871887275
18 buf_1_X_013:18 0.871887275
19 buf_1_X_013:19 0.871887275
20 buf_1_X_013:20 0.871887275
21 buf_1_X_013:21 0.871887275
22 buf_1_X_013:22 0.871887275
23 buf_1_X_013:23 0.871887275
24 buf_1_X_013:24 0.871887275
25 buf_1_X_013:25 0.871887275
26 buf_1_X_013:26 0.871887275
27 buf_1_X_013:27 0.871887275
28 buf_1_X_013:28 0.871887275
29 buf_1_X_013:29 0.871887275
30 buf_1_X_013:30 0.871887275
31 buf_1_X_013:31 0.871887275
32 buf_1_X_013:32 0.871887275
33 buf_1_X_013:33 0.871887275
34 buf_1_X_013:34 0.871887275
35 buf_1_X_013:35 0.871887275
36 buf_1_X_013:36 0.871887275
37 buf_1_X_013:37 0.871887275
38 buf_1_X_013:38 0.871887275
39 buf_1_X_013:39 0.871887275
40 buf_1_X_013:40 0.871887275
41 buf_1_X_013:41 0.871887275
42 buf_1_X_013:42 0.871887275
43 buf_1_X_013:43 0.871887275
44 buf_1_X_013:44 0.871887275
45 buf_1_X_013:45 0.871887275
46 buf_1_X_013:46 0.871887275
47 buf_1_X_013:47 0.871887275
48 buf_1_X_013:48 0.871887275
49 buf_1_X_013:49 0.871887275
50 buf_1_X_013:50 0.871887275
51 buf_1_X_013:51 0.871887275
52 buf_1_X_013:52 0.871887275
53 buf_1_X_013:53 0.871887275
54 buf_1_X_013:54 0.871887275
55 buf_1_X_013:55 0.871887275
56 buf_1_X_013:56 0.871887275
57 buf_1_X_013:57 0.871887275
58 buf_1_X_013:58 0.871887275
59 buf_1_X_013:59 0.871887275
60 buf_1_X_013:60 0.871887275
61 buf_1_X_013:61 0.871887275
62 buf_1_X_013:62 0.871887275
63 buf_1_X_013:63 0.871887275
64 buf_1_X_013:64 0.871887275
65 buf_1_X_013:65 0.871887275
66 buf_1_X_013:66 0.871887275
67 buf_1_X_013:67 0.871887275
68 buf_1_X_013:68 0.871887275
69 buf_1_X_013:69 0.871887275
70 buf_1_X_013:70 0.871887275
71 buf_1_X_013:71 0.871887275
72 buf_1_X_013:72 0.871887275
73 buf_1_X_013:73 0.871887275
74 buf_1_X_013:74 0.871887275
75 buf_1_X_013:75 0.871887275
76 buf_1_X_013:76 0.871887275
77 buf_1_X_013:77 0.871887275
78 buf_1_X_013:78 0.871887275
79 buf_1_X_013:79 0.871887275
80 buf_1_X_013:80 0.871887275
81 buf_1_X_013:81 0.871887275
82 buf_1_X_013:82 0.871887275
83 buf_1_X_013:83 0.871887275
84 buf_1_X_013:84 0.871887275
85 buf_1_X_013:85 0.871887275
86 buf_1_X_013:86 0.871887275
87 buf_1_X_013:87 0.871887275
88 buf_1_X_013:88 0.871887275
89 buf_1_X_013:89 0.871887275
90 buf_1_X_013:90 0.871887275
91 buf_1_X_013:91 0.871887275
92 buf_1_X_013:92 0.871887275
93 buf_1_X_013:93 0.871887275
94 buf_1_X_013:94 0.871887275
95 buf_1_X_013:95 0.871887275
96 buf_1_X_013:96 0.871887275
97 buf_1_X_013:97 0.871887275
98 buf_1_X_013:98 0.871887275
99 buf_1_X_013:99 0.871887275
100 buf_1_X_013:100 0.871887275
101 buf_1_X_013:101 0.871887275
102 buf_1_X_013:102 0.871887275
103 buf_1_X_013:103 0.871887275
104 buf_1_X_013:104 0.871887275
105 buf_1_X_013:105 0.871887275
106 buf_1_X_013:106 0.871887275
107 buf_1_X_013:107 0.871887275
108 buf_1_X_013:108 0.871887275
109 buf_1_X_013:109 0.871887275
110 buf_1_X_013:110 0.871887275
111 buf_1_X_013:111 0.871887275
112 buf_1_X_013:112 0.871887275
113 buf_1_X_013:113 0.871887275
114 buf_1_X_013:114 0.871887275
115 buf_1_X_013:115 0.871887275
116 buf_1_X_013:116 0.871887275
117 buf_1_X_013:117 0.871887275
118 buf_1_X_013:118 0.871887275
119 buf_1_X_013:119 0.871887275
120 buf_1_X_013:120 0.435943638
*RES
1 u0:X buf_1_X_013:1 0
2 buf_1_X_013:1 buf_1_X_013:2 748.70773
3 buf_1_X_013:2 buf_1_X_013:3 748.70773
4 buf_1_X_013:3 buf_1_X_013:4 748.70773
5 buf_1_X_013:4 buf_1_X_013:5 748.70773
6 buf_1_X_013:5 buf_1_X_013:6 748.70773
7 buf_1_X_013:6 buf_1_X_013:7 748.70773
8 buf_1_X_013:7 buf_1_X_013:8 748.70773
9 buf_1_X_013:8 buf_1_X_013:9 748.70773
10 buf_1_X_013:9 buf_1_X_013:10 748.70773
11 buf_1_X_013:10 buf_1_X_013:11 748.70773
12 buf_1_X_013:11 buf_1_X_013:12 748.70773
13 buf_1_X_013:12 buf_1_X_013:13 748.70773
14 buf_1_X_013:13 buf_1_X_013:14 748.70773
15 buf_1_X_013:14 buf_1_X_013:15 748.70773
16 buf_1_X_013:15 buf_1_X_013:16 748.70773
17 buf_1_X_013:16 buf_1_X_013:17 748.70773
18 buf_1_X_013:17 buf_1_X_013:18 748.70773
19 buf_1_X_013:18 buf_1_X_013:19 748.70773
20 buf_1_X_013:19 buf_1_X_013:20 748.70773
21 buf_1_X_013:20 buf_1_X_013:21 748.70773
22 buf_1_X_013:21 buf_1_X_013:22 748.70773
23 buf_1_X_013:22 buf_1_X_013:23 748.70773
24 buf_1_X_013:23 buf_1_X_013:24 748.70773
25 buf_1_X_013:24 buf_1_X_013:25 748.70773
26 buf_1_X_013:25 buf_1_X_013:26 748.70773
27 buf_1_X_013:26 buf_1_X_013:27 748.70773
28 buf_1_X_013:27 buf_1_X_013:28 748.70773
29 buf_1_X_013:28 buf_1_X_013:29 748.70773
30 buf_1_X_013:29 buf_1_X_013:30 748.70773
31 buf_1_X_013:30 buf_1_X_013:31 748.70773
32 buf_1_X_013:31 buf_1_X_013:32 748.70773
33 buf_1_X_013:32 buf_1_X_013:33 748.70773
34 buf_1_X_013:33 buf_1_X_013:34 748.70773
35 buf_1_X_013:34 buf_1_X_013:35 748.70773
36 buf_1_X_013:35 buf_1_X_013:36 748.70773
37 buf_1_X_013:36 buf_1_X_013:37 748.70773
38 buf_1_X_013:37 buf_1_X_013:38 748.70773
39 buf_1_X_013:38 buf_1_X_013:39 748.70773
40 buf_1_X_013:39 buf_1_X_013:40 748.70773
41 buf_1_X_013:40 buf_1_X_013:41 748.70773
42 buf_1_X_013:41 buf_1_X_013:42 748.70773
43 buf_1_X_013:42 buf_1_X_013:43 748.70773
44 buf_1_X_013:43 buf_1_X_013:44 748.70773
45 buf_1_X_013:44 buf_1_X_013:45 748.70773
46 buf_1_X_013:45 buf_1_X_013:46 748.70773
47 buf_1_X_013:46 buf_1_X_013:47 748.70773
48 buf_1_X_013:47 buf_1_X_013:48 748.70773
49 buf_1_X_013:48 buf_1_X_013:49 748.70773
50 buf_1_X_013:49 buf_1_X_013:50 748.70773
51 buf_1_X_013:50 buf_1_X_013:51 748.70773
52 buf_1_X_013:51 buf_1_X_013:52 748.70773
53 buf_1_X_013:52 buf_1_X_013:53 748.70773
54 buf_1_X_013:53 buf_1_X_013:54 748.70773
55 buf_1_X_013:54 buf_1_X_013:55 748.70773
56 buf_1_X_013:55 buf_1_X_013:56 748.70773
57 buf_1_X_013:56 buf_1_X_013:57 748.70773
58 buf_1_X_013:57 buf_1_X_013:58 748.70773
59 buf_1_X_013:58 buf_1_X_013:59 748.70773
60 buf_1_X_013:59 buf_1_X_013:60 748.70773
61 buf_1_X_013:60 buf_1_X_013:61 748.70773
62 buf_1_X_013:61 buf_1_X_013:62 748.70773
63 buf_1_X_013:62 buf_1_X_013:63 748.70773
64 buf_1_X_013:63 buf_1_X_013:64 748.70773
65 buf_1_X_013:64 buf_1_X_013:65 748.70773
66 buf_1_X_013:65 buf_1_X_013:66 748.70773
67 buf_1_X_013:66 buf_1_X_013:67 748.70773
68 buf_1_X_013:67 buf_1_X_013:68 748.70773
69 buf_1_X_013:68 buf_1_X_013:69 748.70773
70 buf_1_X_013:69 buf_1_X_013:70 748.70773
71 buf_1_X_013:70 buf_1_X_013:71 748.70773
72 buf_1_X_013:71 buf_1_X_013:72 748.70773
73 buf_1_X_013:72 buf_1_X_013:73 748.70773
74 buf_1_X_013:73 buf_1_X_013:74 748.70773
75 buf_1_X_013:74 buf_1_X_013:75 748.70773
76 buf_1_X_013:75 buf_1_X_013:76 748.70773
77 buf_1_X_013:76 buf_1_X_013:77 748.70773
78 buf_1_X_013:77 buf_1_X_013:78 748.70773
79 buf_1_X_013:78 buf_1_X_013:79 748.70773
80 buf_1_X_013:79 buf_1_X_013:80 748.70773
81 buf_1_X_013:80 buf_1_X_013:81 748.70773
82 buf_1_X_013:81 buf_1_X_013:82 748.70773
83 buf_1_X_013:82 buf_1_X_013:83 748.70773
84 buf_1_X_013:83 buf_1_X_013:84 748.70773
85 buf_1_X_013:84 buf_1_X_013:85 748.70773
86 buf_1_X_013:85 buf_1_X_013:86 748.70773
87 buf_1_X_013:86 buf_1_X_013:87 748.70773
88 buf_1_X_013:87 buf_1_X_013:88 748.70773
89 buf_1_X_013:88 buf_1_X_013:89 748.70773
90 buf_1_X_013:89 buf_1_X_013:90 748.70773
91 buf_1_X_013:90 buf_1_X_013:91 748.70773
92 buf_1_X_013:91 buf_1_X_013:92 748.70773
93 buf_1_X_013:92 buf_1_X_013:93 748.70773
94 buf_1_X_013:93 buf_1_X_013:94 748.70773
95 buf_1_X_013:94 buf_1_X_013:95 748.70773
96 buf_1_X_013:95 buf_1_X_013:96 748.70773
97 buf_1_X_013:96 buf_1_X_013:97 748.70773
98 buf_1_X_013:97 buf_1_X_013:98 748.70773
99 buf_1_X_013:98 buf_1_X_013:99 748.70773
100 buf_1_X_013:99 buf_1_X_013:100 748.70773
101 buf_1_X_013:100 buf_1_X_013:101 748.70773
102 buf_1_X_013:101 buf_1_X_013:102 748.70773
103 buf_1_X_013:102 buf_1_X_013:103 748.70773
104 buf_1_X_013:103 buf_1_X_013:104 748.70773
105 buf_1_X_013:104 buf_1_X_013:105 748.70773
106 buf_1_X_013:105 buf_1_X_013:106 748.70773
107 buf_1_X_013:106 buf_1_X_013:107 748.70773
108 buf_1_X_013:107 buf_1_X_013:108 748.70773
109 buf_1_X_013:108 buf_1_X_013:109 748.70773
110 buf_1_X_013:109 buf_1_X_013:110 748.70773
111 buf_1_X_013:110 buf_1_X_013:111 748.70773
112 buf_1_X_013:111 buf_1_X_013:112 748.70773
113 buf_1_X_013:112 buf_1_X_013:113 748.70773
114 buf_1_X_013:113 buf_1_X_013:114 748.70773
115 buf_1_X_013:114 buf_1_X_013:115 748.70773
116 buf_1_X_013:115 buf_1_X_013:116 748.70773
117 buf_1_X_013:116 buf_1_X_013:117 748.70773
118 buf_1_X_013:117 buf_1_X_013:118 748.70773
119 buf_1_X_013:118 buf_1_X_013:119 748.70773
120 buf_1_X_013:119 buf_1_X_013:120 748.70773
121 buf_1_X_013:120 u1:B 0
*END
