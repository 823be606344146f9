// Written by abceff nets -seed 1
// Case net inv_1_Y_017: inv_1 Y driving a htree of fanout 8 in met2
*SPEF "IEEE 1481-1998"
*DESIGN "inv_1_Y_017"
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

*D_NET inv_1_Y_017 83.0474786
*CONN
*I u0:Y O *D sky130_fd_sc_hd__inv_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*I u3:A I *D sky130_fd_sc_hd__xnor2_1
*I u4:A I *D sky130_fd_sc_hd__xnor2_1
*I u5:B I *D sky130_fd_sc_hd__xnor2_1
*I u6:A I *D sky130_fd_sc_hd__xnor2_1
*I u7:A I *D sky130_fd_sc_hd__nand2_1
*I u8:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 inv_1_Y_017:1 0.384479068
2 inv_1_Y_017:2 0.768958135
3 inv_1_Y_017:3 0.768958135
4 inv_1_Y_017:4 0.768958135
5 inv_1_Y_017:5 0.768958135
6 inv_1_Y_017:6 0.768958135
7 inv_1_Y_017:7 0.768958135
8 inv_1_Y_017:8 0.768958135
9 inv_1_Y_017:9 0.768958135
10 inv_1_Y_017:10 0.768958135
11 inv_1_Y_017:11 0.768958135
12 inv_1_Y_017:12 0.768958135
13 inv_1_Y_017:13 0.768958135
14 inv_1_Y_017:14 0.768958135
15 inv_1_Y_017:15 0.768958135
16 inv_1_Y_017:16 0.768958135
17 inv_1_Y_017:17 0.768958135
18 inv_1_Y_017:18 0.768958135
19 inv_1_Y_017:19 1.1534372
20 inv_1_Y_017:20 0.768958135
21 inv_1_Y_017:21 0.768958135
22 inv_1_Y_017:22 0.768958135
23 inv_1_Y_017:23 0.768958135
24 inv_1_Y_017:24 0.768958135
25 inv_1_Y_017:25 0.768958135
26 inv_1_Y_017:26 0.768958135
27 inv_1_Y_017:27 0.768958135
28 inv_1_Y_017:28 1.1534372
29 inv_1_Y_017:29 0.768958135
30 inv_1_Y_017:30 0.768958135
31 inv_1_Y_017:31 0.768958135
32 inv_1_Y_017:32 0.768958135
33 inv_1_Y_017:33 0.768958135
34 inv_1_Y_017:34 0.768958135
35 inv_1_Y_017:35 0.768958135
36 inv_1_Y_017:36 0.768958135
37 inv_1_Y_017:37 1.07654139
38 inv_1_Y_017:38 0.692062322
39 inv_1_Y_017:39 0.692062322
40 inv_1_Y_017:40 0.692062322
41 inv_1_Y_017:41 0.692062322
42 inv_1_Y_017:42 0.346031161
43 inv_1_Y_017:43 0.692062322
44 inv_1_Y_017:44 0.692062322
45 inv_1_Y_017:45 0.692062322
46 inv_1_Y_017:46 0.692062322
47 inv_1_Y_017:47 0.346031161
48 inv_1_Y_017:48 0.768958135
49 inv_1_Y_017:49 0.768958135
50 inv_1_Y_017:50 0.768958135
51 inv_1_Y_017:51 0.768958135
52 inv_1_Y_017:52 0.768958135
53 inv_1_Y_017:53 0.768958135
54 inv_1_Y_017:54 0.768958135
55 inv_1_Y_017:55 0.768958135
56 inv_1_Y_017:56 1.07654139
57 inv_1_Y_017:57 0.692062322
58 inv_1_Y_017:58 0.692062322
59 inv_1_Y_017:59 0.692062322
60 inv_1_Y_017:60 0.692062322
61 inv_1_Y_017:61 0.346031161
62 inv_1_Y_017:62 0.692062322
63 inv_1_Y_017:63 0.692062322
64 inv_1_Y_017:64 0.692062322
65 inv_1_Y_017:65 0.692062322
66 inv_1_Y_017:66 0.346031161
67 inv_1_Y_017:67 0.768958135
68 inv_1_Y_017:68 0.768958135
69 inv_1_Y_017:69 0.768958135
70 inv_1_Y_017:70 0.768958135
71 inv_1_Y_017:71 0.768958135
72 inv_1_Y_017:72 0.768958135
73 inv_1_Y_017:73 0.768958135
74 inv_1_Y_017:74 0.768958135
75 inv_1_Y_017:75 1.1534372
76 inv_1_Y_017:76 0.768958135
77 inv_1_Y_017:77 0.768958135
78 inv_1_Y_017:78 0.768958135
79 inv_1_Y_017:79 0.768958135
80 inv_1_Y_017:80 0.768958135
81 inv_1_Y_017:81 0.768958135
82 inv_1_Y_017:82 0.768958135
83 inv_1_Y_017:83 0.768958135
84 inv_1_Y_017:84 1.07654139
85 inv_1_Y_017:85 0.692062322
86 inv_1_Y_017:86 0.692062322
87 inv_1_Y_017:87 0.692062322
88 inv_1_Y_017:88 0.692062322
89 inv_1_Y_017:89 0.346031161
90 inv_1_Y_017:90 0.692062322
91 inv_1_Y_017:91 0.692062322
92 inv_1_Y_017:92 0.692062322
93 inv_1_Y_017:93 0.692062322
94 inv_1_Y_017:94 0.346031161
95 inv_1_Y_017:95 0.768958135
96 inv_1_Y_017:96 0.768958135
97 inv_1_Y_017:97 0.768958135
98 inv_1_Y_017:98 0.768958135
99 inv_1_Y_017:99 0.768958135
100 inv_1_Y_017:100 0.768958135
101 inv_1_Y_017:101 0.768958135
102 inv_1_Y_017:102 0.768958135
103 inv_1_Y_017:103 1.07654139
104 inv_1_Y_017:104 0.692062322
105 inv_1_Y_017:105 0.692062322
106 inv_1_Y_017:106 0.692062322
107 inv_1_Y_017:107 0.692062322
108 inv_1_Y_017:108 0.346031161
109 inv_1_Y_017:109 0.692062322
110 inv_1_Y_017:110 0.692062322
111 inv_1_Y_017:111 0.692062322
112 inv_1_Y_017:112 0.692062322
113 inv_1_Y_017:113 0.346031161
*RES
1 u0:Y inv_1_Y_017:1 0
2 inv_1_Y_017:1 inv_1_Y_017:2 8.81461614
3 inv_1_Y_017:2 inv_1_Y_017:3 8.81461614
4 inv_1_Y_017:3 inv_1_Y_017:4 8.81461614
5 inv_1_Y_017:4 inv_1_Y_017:5 8.81461614
6 inv_1_Y_017:5 inv_1_Y_017:6 8.81461614
7 inv_1_Y_017:6 inv_1_Y_017:7 8.81461614
8 inv_1_Y_017:7 inv_1_Y_017:8 8.81461614
9 inv_1_Y_017:8 inv_1_Y_017:9 8.81461614
10 inv_1_Y_017:9 inv_1_Y_017:10 8.81461614
11 inv_1_Y_017:10 inv_1_Y_017:11 8.81461614
12 inv_1_Y_017:11 inv_1_Y_017:12 8.81461614
13 inv_1_Y_017:12 inv_1_Y_017:13 8.81461614
14 inv_1_Y_017:13 inv_1_Y_017:14 8.81461614
15 inv_1_Y_017:14 inv_1_Y_017:15 8.81461614
16 inv_1_Y_017:15 inv_1_Y_017:16 8.81461614
17 inv_1_Y_017:16 inv_1_Y_017:17 8.81461614
18 inv_1_Y_017:17 inv_1_Y_017:18 8.81461614
19 inv_1_Y_017:18 inv_1_Y_017:19 8.81461614
20 inv_1_Y_017:19 inv_1_Y_017:20 8.81461614
21 inv_1_Y_017:20 inv_1_Y_017:21 8.81461614
22 inv_1_Y_017:21 inv_1_Y_017:22 8.81461614
23 inv_1_Y_017:22 inv_1_Y_017:23 8.81461614
24 inv_1_Y_017:23 inv_1_Y_017:24 8.81461614
25 inv_1_Y_017:24 inv_1_Y_017:25 8.81461614
26 inv_1_Y_017:25 inv_1_Y_017:26 8.81461614
27 inv_1_Y_017:26 inv_1_Y_017:27 8.81461614
28 inv_1_Y_017:27 inv_1_Y_017:28 8.81461614
29 inv_1_Y_017:28 inv_1_Y_017:29 8.81461614
30 inv_1_Y_017:29 inv_1_Y_017:30 8.81461614
31 inv_1_Y_017:30 inv_1_Y_017:31 8.81461614
32 inv_1_Y_017:31 inv_1_Y_017:32 8.81461614
33 inv_1_Y_017:32 inv_1_Y_017:33 8.81461614
34 inv_1_Y_017:33 inv_1_Y_017:34 8.81461614
35 inv_1_Y_017:34 inv_1_Y_017:35 8.81461614
36 inv_1_Y_017:35 inv_1_Y_017:36 8.81461614
37 inv_1_Y_017:36 inv_1_Y_017:37 8.81461614
38 inv_1_Y_017:37 inv_1_Y_017:38 7.93315452
39 inv_1_Y_017:38 inv_1_Y_017:39 7.93315452
40 inv_1_Y_017:39 inv_1_Y_017:40 7.93315452
41 inv_1_Y_017:40 inv_1_Y_017:41 7.93315452
42 inv_1_Y_017:41 inv_1_Y_017:42 7.93315452
43 inv_1_Y_017:42 u1:A 0
44 inv_1_Y_017:37 inv_1_Y_017:43 7.93315452
45 inv_1_Y_017:43 inv_1_Y_017:44 7.93315452
46 inv_1_Y_017:44 inv_1_Y_017:45 7.93315452
47 inv_1_Y_017:45 inv_1_Y_017:46 7.93315452
48 inv_1_Y_017:46 inv_1_Y_017:47 7.93315452
49 inv_1_Y_017:47 u2:A 0
50 inv_1_Y_017:28 inv_1_Y_017:48 8.81461614
51 inv_1_Y_017:48 inv_1_Y_017:49 8.81461614
52 inv_1_Y_017:49 inv_1_Y_017:50 8.81461614
53 inv_1_Y_017:50 inv_1_Y_017:51 8.81461614
54 inv_1_Y_017:51 inv_1_Y_017:52 8.81461614
55 inv_1_Y_017:52 inv_1_Y_017:53 8.81461614
56 inv_1_Y_017:53 inv_1_Y_017:54 8.81461614
57 inv_1_Y_017:54 inv_1_Y_017:55 8.81461614
58 inv_1_Y_017:55 inv_1_Y_017:56 8.81461614
59 inv_1_Y_017:56 inv_1_Y_017:57 7.93315452
60 inv_1_Y_017:57 inv_1_Y_017:58 7.93315452
61 inv_1_Y_017:58 inv_1_Y_017:59 7.93315452
62 inv_1_Y_017:59 inv_1_Y_017:60 7.93315452
63 inv_1_Y_017:60 inv_1_Y_017:61 7.93315452
64 inv_1_Y_017:61 u3:A 0
65 inv_1_Y_017:56 inv_1_Y_017:62 7.93315452
66 inv_1_Y_017:62 inv_1_Y_017:63 7.93315452
67 inv_1_Y_017:63 inv_1_Y_017:64 7.93315452
68 inv_1_Y_017:64 inv_1_Y_017:65 7.93315452
69 inv_1_Y_017:65 inv_1_Y_017:66 7.93315452
70 inv_1_Y_017:66 u4:A 0
71 inv_1_Y_017:19 inv_1_Y_017:67 8.81461614
72 inv_1_Y_017:67 inv_1_Y_017:68 8.81461614
73 inv_1_Y_017:68 inv_1_Y_017:69 8.81461614
74 inv_1_Y_017:69 inv_1_Y_017:70 8.81461614
75 inv_1_Y_017:70 inv_1_Y_017:71 8.81461614
76 inv_1_Y_017:71 inv_1_Y_017:72 8.81461614
77 inv_1_Y_017:72 inv_1_Y_017:73 8.81461614
78 inv_1_Y_017:73 inv_1_Y_017:74 8.81461614
79 inv_1_Y_017:74 inv_1_Y_017:75 8.81461614
80 inv_1_Y_017:75 inv_1_Y_017:76 8.81461614
81 inv_1_Y_017:76 inv_1_Y_017:77 8.81461614
82 inv_1_Y_017:77 inv_1_Y_017:78 8.81461614
83 inv_1_Y_017:78 inv_1_Y_017:79 8.81461614
84 inv_1_Y_017:79 inv_1_Y_017:80 8.81461614
85 inv_1_Y_017:80 inv_1_Y_017:81 8.81461614
86 inv_1_Y_017:81 inv_1_Y_017:82 8.81461614
87 inv_1_Y_017:82 inv_1_Y_017:83 8.81461614
88 inv_1_Y_017:83 inv_1_Y_017:84 8.81461614
89 inv_1_Y_017:84 inv_1_Y_017:85 7.93315452
90 inv_1_Y_017:85 inv_1_Y_017:86 7.93315452
91 inv_1_Y_017:86 inv_1_Y_017:87 7.93315452
92 inv_1_Y_017:87 inv_1_Y_017:88 7.93315452
93 inv_1_Y_017:88 inv_1_Y_017:89 7.93315452
94 inv_1_Y_017:89 u5:B 0
95 inv_1_Y_017:84 inv_1_Y_017:90 7.93315452
96 inv_1_Y_017:90 inv_1_Y_017:91 7.93315452
97 inv_1_Y_017:91 inv_1_Y_017:92 7.93315452
98 inv_1_Y_017:92 inv_1_Y_017:93 7.93315452
99 inv_1_Y_017:93 inv_1_Y_017:94 7.93315452
100 inv_1_Y_017:94 u6:A 0
101 inv_1_Y_017:75 inv_1_Y_017:95 8.81461614
102 inv_1_Y_017:95 inv_1_Y_017:96 8.81461614
103 inv_1_Y_017:96 inv_1_Y_017:97 8.81461614
104 inv_1_Y_017:97 inv_1_Y_017:98 8.81461614
105 inv_1_Y_017:98 inv_1_Y_017:99 8.81461614
106 inv_1_Y_017:99 inv_1_Y_017:100 8.81461614
107 inv_1_Y_017:100 inv_1_Y_017:101 8.81461614
108 inv_1_Y_017:101 inv_1_Y_017:102 8.81461614
109 inv_1_Y_017:102 inv_1_Y_017:103 8.81461614
110 inv_1_Y_017:103 inv_1_Y_017:104 7.93315452
111 inv_1_Y_017:104 inv_1_Y_017:105 7.93315452
112 inv_1_Y_017:105 inv_1_Y_017:106 7.93315452
113 inv_1_Y_017:106 inv_1_Y_017:107 7.93315452
114 inv_1_Y_017:107 inv_1_Y_017:108 7.93315452
115 inv_1_Y_017:108 u7:A 0
116 inv_1_Y_017:103 inv_1_Y_017:109 7.93315452
117 inv_1_Y_017:109 inv_1_Y_017:110 7.93315452
118 inv_1_Y_017:110 inv_1_Y_017:111 7.93315452
119 inv_1_Y_017:111 inv_1_Y_017:112 7.93315452
120 inv_1_Y_017:112 inv_1_Y_017:113 7.93315452
121 inv_1_Y_017:113 u8:B 0
*END
