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

*D_NET buf_1_X_002 88.9681675
*CONN
*I u0:X O *D sky130_fd_sc_hd__buf_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*I u3:A I *D sky130_fd_sc_hd__xnor2_1
*I u4:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 buf_1_X_002:1 0.370700698
2 buf_1_X_002:2 0.741401396
3 buf_1_X_002:3 0.741401396
4 buf_1_X_002:4 0.741401396
5 buf_1_X_002:5 0.741401396
6 buf_1_X_002:6 0.741401396
7 buf_1_X_002:7 0.741401396
8 buf_1_X_002:8 0.741401396
9 buf_1_X_002:9 0.741401396
10 buf_1_X_002:10 0.741401396
11 buf_1_X_002:11 0.741401396
12 buf_1_X_002:12 0.741401396
13 buf_1_X_002:13 0.741401396
14 buf_1_X_002:14 0.741401396
15 buf_1_X_002:15 0.741401396
16 buf_1_X_002:16 1.11210209
17 buf_1_X_002:17 0.741401396
18 buf_1_X_002:18 0.741401396
19 buf_1_X_002:19 0.741401396
20 buf_1_X_002:20 0.741401396
21 buf_1_X_002:21 0.741401396
22 buf_1_X_002:22 0.741401396
23 buf_1_X_002:23 0.741401396
24 buf_1_X_002:24 0.741401396
25 buf_1_X_002:25 0.741401396
26 buf_1_X_002:26 0.741401396
27 buf_1_X_002:27 0.741401396
28 buf_1_X_002:28 0.741401396
29 buf_1_X_002:29 0.741401396
30 buf_1_X_002:30 0.741401396
31 buf_1_X_002:31 0.370700698
32 buf_1_X_002:32 0.741401396
33 buf_1_X_002:33 0.741401396
34 buf_1_X_002:34 0.741401396
35 buf_1_X_002:35 0.741401396
36 buf_1_X_002:36 0.741401396
37 buf_1_X_002:37 0.741401396
38 buf_1_X_002:38 0.741401396
39 buf_1_X_002:39 0.741401396
40 buf_1_X_002:40 0.741401396
41 buf_1_X_002:41 0.741401396
42 buf_1_X_002:42 0.741401396
43 buf_1_X_002:43 0.741401396
44 buf_1_X_002:44 0.741401396
45 buf_1_X_002:45 0.741401396
46 buf_1_X_002:46 1.11210209
47 buf_1_X_002:47 0.741401396
48 buf_1_X_002:48 0.741401396
49 buf_1_X_002:49 0.741401396
50 buf_1_X_002:50 0.741401396
51 buf_1_X_002:51 0.741401396
52 buf_1_X_002:52 0.741401396
53 buf_1_X_002:53 0.741401396
54 buf_1_X_002:54 0.741401396
55 buf_1_X_002:55 0.741401396
56 buf_1_X_002:56 0.741401396
57 buf_1_X_002:57 0.741401396
58 buf_1_X_002:58 0.741401396
59 buf_1_X_002:59 0.741401396
60 buf_1_X_002:60 0.741401396
61 buf_1_X_002:61 0.370700698
62 buf_1_X_002:62 0.741401396
63 buf_1_X_002:63 0.741401396
64 buf_1_X_002:64 0.741401396
65 buf_1_X_002:65 0.741401396
66 buf_1_X_002:66 0.741401396
67 buf_1_X_002:67 0.741401396
68 buf_1_X_002:68 0.741401396
69 buf_1_X_002:69 0.741401396
70 buf_1_X_002:70 0.741401396
71 buf_1_X_002:71 0.741401396
72 buf_1_X_002:72 0.741401396
73 buf_1_X_002:73 0.741401396
74 buf_1_X_002:74 0.741401396
75 buf_1_X_002:75 0.741401396
76 buf_1_X_002:76 1.11210209
77 buf_1_X_002:77 0.741401396
78 buf_1_X_002:78 0.741401396
79 buf_1_X_002:79 0.741401396
80 buf_1_X_002:80 0.741401396
81 buf_1_X_002:81 0.741401396
82 buf_1_X_002:82 0.741401396
83 buf_1_X_002:83 0.741401396
84 buf_1_X_002:84 0.741401396
85 buf_1_X_002:85 0.741401396
86 buf_1_X_002:86 0.741401396
87 buf_1_X_002:87 0.741401396
88 buf_1_X_002:88 0.741401396
89 buf_1_X_002:89 0.741401396
90 buf_1_X_002:90 0.741401396
91 buf_1_X_002:91 0.370700698
92 buf_1_X_002:92 0.741401396
93 buf_1_X_002:93 0.741401396
94 buf_1_X_002:94 0.741401396
95 buf_1_X_002:95 0.741401396
96 buf_1_X_002:96 0.741401396
97 buf_1_X_002:97 0.741401396
98 buf_1_X_002:98 0.741401396
99 buf_1_X_002:99 0.741401396
100 buf_1_X_002:100 0.741401396
101 buf_1_X_002:101 0.741401396
102 buf_1_X_002:102 0.741401396
103 buf_1_X_002:103 0.741401396
104 buf_1_X_002:104 0.741401396
105 buf_1_X_002:105 0.741401396
106 buf_1_X_002:106 0.741401396
107 buf_1_X_002:107 0.741401396
108 buf_1_X_002:108 0.741401396
109 buf_1_X_002:109 0.741401396
110 buf_1_X_002:110 0.741401396
111 buf_1_X_002:111 0.741401396
112 buf_1_X_002:112 0.741401396
113 buf_1_X_002:113 0.741401396
114 buf_1_X_002:114 0.741401396
115 buf_1_X_002:115 0.741401396
116 buf_1_X_002:116 0.741401396
117 buf_1_X_002:117 0.741401396
118 buf_1_X_002:118 0.741401396
119 buf_1_X_002:119 0.741401396
120 buf_1_X_002:120 0.741401396
121 buf_1_X_002:121 0.370700698
*RES
1 u0:X buf_1_X_002:1 0
2 buf_1_X_002:1 buf_1_X_002:2 8.49873148
3 buf_1_X_002:2 buf_1_X_002:3 8.49873148
4 buf_1_X_002:3 buf_1_X_002:4 8.49873148
5 buf_1_X_002:4 buf_1_X_002:5 8.49873148
6 buf_1_X_002:5 buf_1_X_002:6 8.49873148
7 buf_1_X_002:6 buf_1_X_002:7 8.49873148
8 buf_1_X_002:7 buf_1_X_002:8 8.49873148
9 buf_1_X_002:8 buf_1_X_002:9 8.49873148
10 buf_1_X_002:9 buf_1_X_002:10 8.49873148
11 buf_1_X_002:10 buf_1_X_002:11 8.49873148
12 buf_1_X_002:11 buf_1_X_002:12 8.49873148
13 buf_1_X_002:12 buf_1_X_002:13 8.49873148
14 buf_1_X_002:13 buf_1_X_002:14 8.49873148
15 buf_1_X_002:14 buf_1_X_002:15 8.49873148
16 buf_1_X_002:15 buf_1_X_002:16 8.49873148
17 buf_1_X_002:16 buf_1_X_002:17 8.49873148
18 buf_1_X_002:17 buf_1_X_002:18 8.49873148
19 buf_1_X_002:18 buf_1_X_002:19 8.49873148
20 buf_1_X_002:19 buf_1_X_002:20 8.49873148
21 buf_1_X_002:20 buf_1_X_002:21 8.49873148
22 buf_1_X_002:21 buf_1_X_002:22 8.49873148
23 buf_1_X_002:22 buf_1_X_002:23 8.49873148
24 buf_1_X_002:23 buf_1_X_002:24 8.49873148
25 buf_1_X_002:24 buf_1_X_002:25 8.49873148
26 buf_1_X_002:25 buf_1_X_002:26 8.49873148
27 buf_1_X_002:26 buf_1_X_002:27 8.49873148
28 buf_1_X_002:27 buf_1_X_002:28 8.49873148
29 buf_1_X_002:28 buf_1_X_002:29 8.49873148
30 buf_1_X_002:29 buf_1_X_002:30 8.49873148
31 buf_1_X_002:30 buf_1_X_002:31 8.49873148
32 buf_1_X_002:31 u1:B 0
33 buf_1_X_002:16 buf_1_X_002:32 8.49873148
34 buf_1_X_002:32 buf_1_X_002:33 8.49873148
35 buf_1_X_002:33 buf_1_X_002:34 8.49873148
36 buf_1_X_002:34 buf_1_X_002:35 8.49873148
37 buf_1_X_002:35 buf_1_X_002:36 8.49873148
38 buf_1_X_002:36 buf_1_X_002:37 8.49873148
39 buf_1_X_002:37 buf_1_X_002:38 8.49873148
40 buf_1_X_002:38 buf_1_X_002:39 8.49873148
41 buf_1_X_002:39 buf_1_X_002:40 8.49873148
42 buf_1_X_002:40 buf_1_X_002:41 8.49873148
43 buf_1_X_002:41 buf_1_X_002:42 8.49873148
44 buf_1_X_002:42 buf_1_X_002:43 8.49873148
45 buf_1_X_002:43 buf_1_X_002:44 8.49873148
46 buf_1_X_002:44 buf_1_X_002:45 8.49873148
47 buf_1_X_002:45 buf_1_X_002:46 8.49873148
48 buf_1_X_002:46 buf_1_X_002:47 8.49873148
49 buf_1_X_002:47 buf_1_X_002:48 8.49873148
50 buf_1_X_002:48 buf_1_X_002:49 8.49873148
51 buf_1_X_002:49 buf_1_X_002:50 8.49873148
52 buf_1_X_002:50 buf_1_X_002:51 8.49873148
53 buf_1_X_002:51 buf_1_X_002:52 8.49873148
54 buf_1_X_002:52 buf_1_X_002:53 8.49873148
55 buf_1_X_002:53 buf_1_X_002:54 8.49873148
56 buf_1_X_002:54 buf_1_X_002:55 8.49873148
57 buf_1_X_002:55 buf_1_X_002:56 8.49873148
58 buf_1_X_002:56 buf_1_X_002:57 8.49873148
59 buf_1_X_002:57 buf_1_X_002:58 8.49873148
60 buf_1_X_002:58 buf_1_X_002:59 8.49873148
61 buf_1_X_002:59 buf_1_X_002:60 8.49873148
62 buf_1_X_002:60 buf_1_X_002:61 8.49873148
63 buf_1_X_002:61 u2:A 0
64 buf_1_X_002:46 buf_1_X_002:62 8.49873148
65 buf_1_X_002:62 buf_1_X_002:63 8.49873148
66 buf_1_X_002:63 buf_1_X_002:64 8.49873148
67 buf_1_X_002:64 buf_1_X_002:65 8.49873148
68 buf_1_X_002:65 buf_1_X_002:66 8.49873148
69 buf_1_X_002:66 buf_1_X_002:67 8.49873148
70 buf_1_X_002:67 buf_1_X_002:68 8.49873148
71 buf_1_X_002:68 buf_1_X_002:69 8.49873148
72 buf_1_X_002:69 buf_1_X_002:70 8.49873148
73 buf_1_X_002:70 buf_1_X_002:71 8.49873148
74 buf_1_X_002:71 buf_1_X_002:72 8.49873148
75 buf_1_X_002:72 buf_1_X_002:73 8.49873148
76 buf_1_X_002:73 buf_1_X_002:74 8.49873148
77 buf_1_X_002:74 buf_1_X_002:75 8.49873148
78 buf_1_X_002:75 buf_1_X_002:76 8.49873148
79 buf_1_X_002:76 buf_1_X_002:77 8.49873148
80 buf_1_X_002:77 buf_1_X_002:78 8.49873148
81 buf_1_X_002:78 buf_1_X_002:79 8.49873148
82 buf_1_X_002:79 buf_1_X_002:80 8.49873148
83 buf_1_X_002:80 buf_1_X_002:81 8.49873148
84 buf_1_X_002:81 buf_1_X_002:82 8.49873148
85 buf_1_X_002:82 buf_1_X_002:83 8.49873148
86 buf_1_X_002:83 buf_1_X_002:84 8.49873148
87 buf_1_X_002:84 buf_1_X_002:85 8.49873148
88 buf_1_X_002:85 buf_1_X_002:86 8.49873148
89 buf_1_X_002:86 buf_1_X_002:87 8.49873148
90 buf_1_X_002:87 buf_1_X_002:88 8.49873148
91 buf_1_X_002:88 buf_1_X_002:89 8.49873148
92 buf_1_X_002:89 buf_1_X_002:90 8.49873148
93 buf_1_X_002:90 buf_1_X_002:91 8.49873148
94 buf_1_X_002:91 u3:A 0
95 buf_1_X_002:76 buf_1_X_002:92 8.49873148
96 buf_1_X_002:92 buf_1_X_002:93 8.49873148
97 buf_1_X_002:93 buf_1_X_002:94 8.49873148
98 buf_1_X_002:94 buf_1_X_002:95 8.49873148
99 buf_1_X_002:95 buf_1_X_002:96 8.49873148
100 buf_1_X_002:96 buf_1_X_002:97 8.49873148
101 buf_1_X_002:97 buf_1_X_002:98 8.49873148
102 buf_1_X_002:98 buf_1_X_002:99 8.49873148
103 buf_1_X_002:99 buf_1_X_002:100 8.49873148
104 buf_1_X_002:100 buf_1_X_002:101 8.49873148
105 buf_1_X_002:101 buf_1_X_002:102 8.49873148
106 buf_1_X_002:102 buf_1_X_002:103 8.49873148
107 buf_1_X_002:103 buf_1_X_002:104 8.49873148
108 buf_1_X_002:104 buf_1_X_002:105 8.49873148
109 buf_1_X_002:105 buf_1_X_002:106 8.49873148
110 buf_1_X_002:106 buf_1_X_002:107 8.49873148
111 buf_1_X_002:107 buf_1_X_002:108 8.49873148
112 buf_1_X_002:108 buf_1_X_002:109 8.49873148
113 buf_1_X_002:109 buf_1_X_002:110 8.49873148
114 buf_1_X_002:110 buf_1_X_002:111 8.49873148
115 buf_1_X_002:111 buf_1_X_002:112 8.49873148
116 buf_1_X_002:112 buf_1_X_002:113 8.49873148
117 buf_1_X_002:113 buf_1_X_002:114 8.49873148
118 buf_1_X_002:114 buf_1_X_002:115 8.49873148
119 buf_1_X_002:115 buf_1_X_002:116 8.49873148
120 buf_1_X_002:116 buf_1_X_002:117 8.49873148
121 buf_1_X_002:117 buf_1_X_002:118 8.49873148
122 buf_1_X_002:118 buf_1_X_002:119 8.49873148
123 buf_1_X_002:119 buf_1_X_002:120 8.49873148
124 buf_1_X_002:120 buf_1_X_002:121 8.49873148
125 buf_1_X_002:121 u4:A 0
*END
