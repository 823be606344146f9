// Written by abceff nets -seed 1
// Case net buf_1_X_002: buf_1 X driving a comb of fanout 4 in met2
*SPEF "IEEE 1481-1998"
*DESIGN "buf_1_X_002"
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

*D_NET buf_1_X_002 92.8925258
*CONN
*I u0:X O *D sky130_fd_sc_hd__buf_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*I u3:A I *D sky130_fd_sc_hd__xnor2_1
*I u4:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 buf_1_X_002:1 0.387052191
2 buf_1_X_002:2 0.774104382
3 buf_1_X_002:3 0.774104382
4 buf_1_X_002:4 0.774104382
5 buf_1_X_002:5 0.774104382
6 buf_1_X_002:6 0.774104382
7 buf_1_X_002:7 0.774104382
8 buf_1_X_002:8 0.774104382
9 buf_1_X_002:9 0.774104382
10 buf_1_X_002:10 0.774104382
11 buf_1_X_002:11 0.774104382
12 buf_1_X_002:12 0.774104382
13 buf_1_X_002:13 0.774104382
14 buf_1_X_002:14 0.774104382
15 buf_1_X_002:15 0.774104382
16 buf_1_X_002:16 1.16115657
17 buf_1_X_002:17 0.774104382
18 buf_1_X_002:18 0.774104382
19 buf_1_X_002:19 0.774104382
20 buf_1_X_002:20 0.774104382
21 buf_1_X_002:21 0.774104382
22 buf_1_X_002:22 0.774104382
23 buf_1_X_002:23 0.774104382
24 buf_1_X_002:24 0.774104382
25 buf_1_X_002:25 0.774104382
26 buf_1_X_002:26 0.774104382
27 buf_1_X_002:27 0.774104382
28 buf_1_X_002:28 0.774104382
29 buf_1_X_002:29 0.774104382
30 buf_1_X_002:30 0.774104382
31 buf_1_X_002:31 0.387052191
32 buf_1_X_002:32 0.774104382
33 buf_1_X_002:33 0.774104382
34 buf_1_X_002:34 0.774104382
35 buf_1_X_002:35 0.774104382
36 buf_1_X_002:36 0.774104382
37 buf_1_X_002:37 0.774104382
38 buf_1_X_002:38 0.774104382
39 buf_1_X_002:39 0.774104382
40 buf_1_X_002:40 0.774104382
41 buf_1_X_002:41 0.774104382
42 buf_1_X_002:42 0.774104382
43 buf_1_X_002:43 0.774104382
44 buf_1_X_002:44 0.774104382
45 buf_1_X_002:45 0.774104382
46 buf_1_X_002:46 1.16115657
47 buf_1_X_002:47 0.774104382
48 buf_1_X_002:48 0.774104382
49 buf_1_X_002:49 0.774104382
50 buf_1_X_002:50 0.774104382
51 buf_1_X_002:51 0.774104382
52 buf_1_X_002:52 0.774104382
53 buf_1_X_002:53 0.774104382
54 buf_1_X_002:54 0.774104382
55 buf_1_X_002:55 0.774104382
56 buf_1_X_002:56 0.774104382
57 buf_1_X_002:57 0.774104382
58 buf_1_X_002:58 0.774104382
59 buf_1_X_002:59 0.774104382
60 buf_1_X_002:60 0.774104382
61 buf_1_X_002:61 0.387052191
62 buf_1_X_002:62 0.774104382
63 buf_1_X_002:63 0.774104382
64 buf_1_X_002:64 0.774104382
65 buf_1_X_002:65 0.774104382
66 buf_1_X_002:66 0.774104382
67 buf_1_X_002:67 0.774104382
68 buf_1_X_002:68 0.774104382
69 buf_1_X_002:69 0.774104382
70 buf_1_X_002:70 0.774104382
71 buf_1_X_002:71 0.774104382
72 buf_1_X_002:72 0.774104382
73 buf_1_X_002:73 0.774104382
74 buf_1_X_002:74 0.774104382
75 buf_1_X_002:75 0.774104382
76 buf_1_X_002:76 1.16115657
77 buf_1_X_002:77 0.774104382
78 buf_1_X_002:78 0.774104382
79 buf_1_X_002:79 0.774104382
80 buf_1_X_002:80 0.774104382
81 buf_1_X_002:81 0.774104382
82 buf_1_X_002:82 0.774104382
83 buf_1_X_002:83 0.774104382
84 buf_1_X_002:84 0.774104382
85 buf_1_X_002:85 0.774104382
86 buf_1_X_002:86 0.774104382
87 buf_1_X_002:87 0.774104382
88 buf_1_X_002:88 0.774104382
89 buf_1_X_002:89 0.774104382
90 buf_1_X_002:90 0.774104382
91 buf_1_X_002:91 0.387052191
92 buf_1_X_002:92 0.774104382
93 buf_1_X_002:93 0.774104382
94 buf_1_X_002:94 0.774104382
95 buf_1_X_002:95 0.774104382
96 buf_1_X_002:96 0.774104382
97 buf_1_X_002:97 0.774104382
98 buf_1_X_002:98 0.774104382
99 buf_1_X_002:99 0.774104382
100 buf_1_X_002:100 0.774104382
101 buf_1_X_002:101 0.774104382
102 buf_1_X_002:102 0.774104382
103 buf_1_X_002:103 0.774104382
104 buf_1_X_002:104 0.774104382
105 buf_1_X_002:105 0.774104382
106 buf_1_X_002:106 0.774104382
107 buf_1_X_002:107 0.774104382
108 buf_1_X_002:108 0.774104382
109 buf_1_X_002:109 0.774104382
110 buf_1_X_002:110 0.774104382
111 buf_1_X_002:111 0.774104382
112 buf_1_X_002:112 0.774104382
113 buf_1_X_002:113 0.774104382
114 buf_1_X_002:114 0.774104382
115 buf_1_X_002:115 0.774104382
116 buf_1_X_002:116 0.774104382
117 buf_1_X_002:117 0.774104382
118 buf_1_X_002:118 0.774104382
119 buf_1_X_002:119 0.774104382
120 buf_1_X_002:120 0.774104382
121 buf_1_X_002:121 0.387052191
*RES
1 u0:X buf_1_X_002:1 0
2 buf_1_X_002:1 buf_1_X_002:2 8.87360789
3 buf_1_X_002:2 buf_1_X_002:3 8.87360789
4 buf_1_X_002:3 buf_1_X_002:4 8.87360789
5 buf_1_X_002:4 buf_1_X_002:5 8.87360789
6 buf_1_X_002:5 buf_1_X_002:6 8.87360789
7 buf_1_X_002:6 buf_1_X_002:7 8.87360789
8 buf_1_X_002:7 buf_1_X_002:8 8.87360789
9 buf_1_X_002:8 buf_1_X_002:9 8.87360789
10 buf_1_X_002:9 buf_1_X_002:10 8.87360789
11 buf_1_X_002:10 buf_1_X_002:11 8.87360789
12 buf_1_X_002:11 buf_1_X_002:12 8.87360789
13 buf_1_X_002:12 buf_1_X_002:13 8.87360789
14 buf_1_X_002:13 buf_1_X_002:14 8.87360789
15 buf_1_X_002:14 buf_1_X_002:15 8.87360789
16 buf_1_X_002:15 buf_1_X_002:16 8.87360789
17 buf_1_X_002:16 buf_1_X_002:17 8.87360789
18 buf_1_X_002:17 buf_1_X_002:18 8.87360789
19 buf_1_X_002:18 buf_1_X_002:19 8.87360789
20 buf_1_X_002:19 buf_1_X_002:20 8.87360789
21 buf_1_X_002:20 buf_1_X_002:21 8.87360789
22 buf_1_X_002:21 buf_1_X_002:22 8.87360789
23 buf_1_X_002:22 buf_1_X_002:23 8.87360789
24 buf_1_X_002:23 buf_1_X_002:24 8.87360789
25 buf_1_X_002:24 buf_1_X_002:25 8.87360789
26 buf_1_X_002:25 buf_1_X_002:26 8.87360789
27 buf_1_X_002:26 buf_1_X_002:27 8.87360789
28 buf_1_X_002:27 buf_1_X_002:28 8.87360789
29 buf_1_X_002:28 buf_1_X_002:29 8.87360789
30 buf_1_X_002:29 buf_1_X_002:30 8.87360789
31 buf_1_X_002:30 buf_1_X_002:31 8.87360789
32 buf_1_X_002:31 u1:B 0
33 buf_1_X_002:16 buf_1_X_002:32 8.87360789
34 buf_1_X_002:32 buf_1_X_002:33 8.87360789
35 buf_1_X_002:33 buf_1_X_002:34 8.87360789
36 buf_1_X_002:34 buf_1_X_002:35 8.87360789
37 buf_1_X_002:35 buf_1_X_002:36 8.87360789
38 buf_1_X_002:36 buf_1_X_002:37 8.87360789
39 buf_1_X_002:37 buf_1_X_002:38 8.87360789
40 buf_1_X_002:38 buf_1_X_002:39 8.87360789
41 buf_1_X_002:39 buf_1_X_002:40 8.87360789
42 buf_1_X_002:40 buf_1_X_002:41 8.87360789
43 buf_1_X_002:41 buf_1_X_002:42 8.87360789
44 buf_1_X_002:42 buf_1_X_002:43 8.87360789
45 buf_1_X_002:43 buf_1_X_002:44 8.87360789
46 buf_1_X_002:44 buf_1_X_002:45 8.87360789
47 buf_1_X_002:45 buf_1_X_002:46 8.87360789
48 buf_1_X_002:46 buf_1_X_002:47 8.87360789
49 buf_1_X_002:47 buf_1_X_002:48 8.87360789
50 buf_1_X_002:48 buf_1_X_002:49 8.87360789
51 buf_1_X_002:49 buf_1_X_002:50 8.87360789
52 buf_1_X_002:50 buf_1_X_002:51 8.87360789
53 buf_1_X_002:51 buf_1_X_002:52 8.87360789
54 buf_1_X_002:52 buf_1_X_002:53 8.87360789
55 buf_1_X_002:53 buf_1_X_002:54 8.87360789
56 buf_1_X_002:54 buf_1_X_002:55 8.87360789
57 buf_1_X_002:55 buf_1_X_002:56 8.87360789
58 buf_1_X_002:56 buf_1_X_002:57 8.87360789
59 buf_1_X_002:57 buf_1_X_002:58 8.87360789
60 buf_1_X_002:58 buf_1_X_002:59 8.87360789
61 buf_1_X_002:59 buf_1_X_002:60 8.87360789
62 buf_1_X_002:60 buf_1_X_002:61 8.87360789
63 buf_1_X_002:61 u2:A 0
64 buf_1_X_002:46 buf_1_X_002:62 8.87360789
65 buf_1_X_002:62 buf_1_X_002:63 8.87360789
66 buf_1_X_002:63 buf_1_X_002:64 8.87360789
67 buf_1_X_002:64 buf_1_X_002:65 8.87360789
68 buf_1_X_002:65 buf_1_X_002:66 8.87360789
69 buf_1_X_002:66 buf_1_X_002:67 8.87360789
70 buf_1_X_002:67 buf_1_X_002:68 8.87360789
71 buf_1_X_002:68 buf_1_X_002:69 8.87360789
72 buf_1_X_002:69 buf_1_X_002:70 8.87360789
73 buf_1_X_002:70 buf_1_X_002:71 8.87360789
74 buf_1_X_002:71 buf_1_X_002:72 8.87360789
75 buf_1_X_002:72 buf_1_X_002:73 8.87360789
76 buf_1_X_002:73 buf_1_X_002:74 8.87360789
77 buf_1_X_002:74 buf_1_X_002:75 8.87360789
78 buf_1_X_002:75 buf_1_X_002:76 8.87360789
79 buf_1_X_002:76 buf_1_X_002:77 8.87360789
80 buf_1_X_002:77 buf_1_X_002:78 8.87360789
81 buf_1_X_002:78 buf_1_X_002:79 8.87360789
82 buf_1_X_002:79 buf_1_X_002:80 8.87360789
83 buf_1_X_002:80 buf_1_X_002:81 8.87360789
84 buf_1_X_002:81 buf_1_X_002:82 8.87360789
85 buf_1_X_002:82 buf_1_X_002:83 8.87360789
86 buf_1_X_002:83 buf_1_X_002:84 8.87360789
87 buf_1_X_002:84 buf_1_X_002:85 8.87360789
88 buf_1_X_002:85 buf_1_X_002:86 8.87360789
89 buf_1_X_002:86 buf_1_X_002:87 8.87360789
90 buf_1_X_002:87 buf_1_X_002:88 8.87360789
91 buf_1_X_002:88 buf_1_X_002:89 8.87360789
92 buf_1_X_002:89 buf_1_X_002:90 8.87360789
93 buf_1_X_002:90 buf_1_X_002:91 8.87360789
94 buf_1_X_002:91 u3:A 0
95 buf_1_X_002:76 buf_1_X_002:92 8.87360789
96 buf_1_X_002:92 buf_1_X_002:93 8.87360789
97 buf_1_X_002:93 buf_1_X_002:94 8.87360789
98 buf_1_X_002:94 buf_1_X_002:95 8.87360789
99 buf_1_X_002:95 buf_1_X_002:96 8.87360789
100 buf_1_X_002:96 buf_1_X_002:97 8.87360789
101 buf_1_X_002:97 buf_1_X_002:98 8.87360789
102 buf_1_X_002:98 buf_1_X_002:99 8.87360789
103 buf_1_X_002:99 buf_1_X_002:100 8.87360789
104 buf_1_X_002:100 buf_1_X_002:101 8.87360789
105 buf_1_X_002:101 buf_1_X_002:102 8.87360789
106 buf_1_X_002:102 buf_1_X_002:103 8.87360789
107 buf_1_X_002:103 buf_1_X_002:104 8.87360789
108 buf_1_X_002:104 buf_1_X_002:105 8.87360789
109 buf_1_X_002:105 buf_1_X_002:106 8.87360789
110 buf_1_X_002:106 buf_1_X_002:107 8.87360789
111 buf_1_X_002:107 buf_1_X_002:108 8.87360789
112 buf_1_X_002:108 buf_1_X_002:109 8.87360789
113 buf_1_X_002:109 buf_1_X_002:110 8.87360789
114 buf_1_X_002:110 buf_1_X_002:111 8.87360789
115 buf_1_X_002:111 buf_1_X_002:112 8.87360789
116 buf_1_X_002:112 buf_1_X_002:113 8.87360789
117 buf_1_X_002:113 buf_1_X_002:114 8.87360789
118 buf_1_X_002:114 buf_1_X_002:115 8.87360789
119 buf_1_X_002:115 buf_1_X_002:116 8.87360789
120 buf_1_X_002:116 buf_1_X_002:117 8.87360789
121 buf_1_X_002:117 buf_1_X_002:118 8.87360789
122 buf_1_X_002:118 buf_1_X_002:119 8.87360789
123 buf_1_X_002:119 buf_1_X_002:120 8.87360789
124 buf_1_X_002:120 buf_1_X_002:121 8.87360789
125 buf_1_X_002:121 u4:A 0
*END
