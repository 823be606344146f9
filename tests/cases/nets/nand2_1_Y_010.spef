// Written by abceff nets -seed 1
// Case net nand2_1_Y_010: nand2_1 Y driving a htree of fanout 16 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand2_1_Y_010"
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

*D_NET nand2_1_Y_010 83.6330258
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand2_1
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:C I *D sky130_fd_sc_hd__nand3_1
*I u3:B I *D sky130_fd_sc_hd__nand2_1
*I u4:B I *D sky130_fd_sc_hd__xnor2_1
*I u5:B I *D sky130_fd_sc_hd__xnor2_1
*I u6:A I *D sky130_fd_sc_hd__xnor2_1
*I u7:B I *D sky130_fd_sc_hd__xnor2_1
*I u8:A I *D sky130_fd_sc_hd__xnor2_1
*I u9:B I *D sky130_fd_sc_hd__nand2_1
*I u10:B I *D sky130_fd_sc_hd__nand2_1
*I u11:C I *D sky130_fd_sc_hd__nand3_1
*I u12:B I *D sky130_fd_sc_hd__xnor2_1
*I u13:B I *D sky130_fd_sc_hd__xnor2_1
*I u14:B I *D sky130_fd_sc_hd__nand3_1
*I u15:B I *D sky130_fd_sc_hd__xnor2_1
*I u16:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 nand2_1_Y_010:1 0.418165129
2 nand2_1_Y_010:2 0.836330258
3 nand2_1_Y_010:3 0.836330258
4 nand2_1_Y_010:4 0.836330258
5 nand2_1_Y_010:5 0.836330258
6 nand2_1_Y_010:6 0.836330258
7 nand2_1_Y_010:7 0.836330258
8 nand2_1_Y_010:8 0.836330258
9 nand2_1_Y_010:9 0.836330258
10 nand2_1_Y_010:10 0.836330258
11 nand2_1_Y_010:11 1.25449539
12 nand2_1_Y_010:12 0.836330258
13 nand2_1_Y_010:13 0.836330258
14 nand2_1_Y_010:14 0.836330258
15 nand2_1_Y_010:15 0.836330258
16 nand2_1_Y_010:16 1.25449539
17 nand2_1_Y_010:17 0.836330258
18 nand2_1_Y_010:18 0.836330258
19 nand2_1_Y_010:19 0.836330258
20 nand2_1_Y_010:20 0.836330258
21 nand2_1_Y_010:21 1.11510701
22 nand2_1_Y_010:22 0.696941882
23 nand2_1_Y_010:23 0.696941882
24 nand2_1_Y_010:24 1.04541282
25 nand2_1_Y_010:25 0.696941882
26 nand2_1_Y_010:26 0.696941882
27 nand2_1_Y_010:27 0.348470941
28 nand2_1_Y_010:28 0.696941882
29 nand2_1_Y_010:29 0.696941882
30 nand2_1_Y_010:30 0.348470941
31 nand2_1_Y_010:31 0.696941882
32 nand2_1_Y_010:32 0.696941882
33 nand2_1_Y_010:33 1.04541282
34 nand2_1_Y_010:34 0.696941882
35 nand2_1_Y_010:35 0.696941882
36 nand2_1_Y_010:36 0.348470941
37 nand2_1_Y_010:37 0.696941882
38 nand2_1_Y_010:38 0.696941882
39 nand2_1_Y_010:39 0.348470941
40 nand2_1_Y_010:40 0.836330258
41 nand2_1_Y_010:41 0.836330258
42 nand2_1_Y_010:42 0.836330258
43 nand2_1_Y_010:43 0.836330258
44 nand2_1_Y_010:44 1.11510701
45 nand2_1_Y_010:45 0.696941882
46 nand2_1_Y_010:46 0.696941882
47 nand2_1_Y_010:47 1.04541282
48 nand2_1_Y_010:48 0.696941882
49 nand2_1_Y_010:49 0.696941882
50 nand2_1_Y_010:50 0.348470941
51 nand2_1_Y_010:51 0.696941882
52 nand2_1_Y_010:52 0.696941882
53 nand2_1_Y_010:53 0.348470941
54 nand2_1_Y_010:54 0.696941882
55 nand2_1_Y_010:55 0.696941882
56 nand2_1_Y_010:56 1.04541282
57 nand2_1_Y_010:57 0.696941882
58 nand2_1_Y_010:58 0.696941882
59 nand2_1_Y_010:59 0.348470941
60 nand2_1_Y_010:60 0.696941882
61 nand2_1_Y_010:61 0.696941882
62 nand2_1_Y_010:62 0.348470941
63 nand2_1_Y_010:63 0.836330258
64 nand2_1_Y_010:64 0.836330258
65 nand2_1_Y_010:65 0.836330258
66 nand2_1_Y_010:66 0.836330258
67 nand2_1_Y_010:67 1.25449539
68 nand2_1_Y_010:68 0.836330258
69 nand2_1_Y_010:69 0.836330258
70 nand2_1_Y_010:70 0.836330258
71 nand2_1_Y_010:71 0.836330258
72 nand2_1_Y_010:72 1.11510701
73 nand2_1_Y_010:73 0.696941882
74 nand2_1_Y_010:74 0.696941882
75 nand2_1_Y_010:75 1.04541282
76 nand2_1_Y_010:76 0.696941882
77 nand2_1_Y_010:77 0.696941882
78 nand2_1_Y_010:78 0.348470941
79 nand2_1_Y_010:79 0.696941882
80 nand2_1_Y_010:80 0.696941882
81 nand2_1_Y_010:81 0.348470941
82 nand2_1_Y_010:82 0.696941882
83 nand2_1_Y_010:83 0.696941882
84 nand2_1_Y_010:84 1.04541282
85 nand2_1_Y_010:85 0.696941882
86 nand2_1_Y_010:86 0.696941882
87 nand2_1_Y_010:87 0.348470941
88 nand2_1_Y_010:88 0.696941882
89 nand2_1_Y_010:89 0.696941882
90 nand2_1_Y_010:90 0.348470941
91 nand2_1_Y_010:91 0.836330258
92 nand2_1_Y_010:92 0.836330258
93 nand2_1_Y_010:93 0.836330258
94 nand2_1_Y_010:94 0.836330258
95 nand2_1_Y_010:95 1.11510701
96 nand2_1_Y_010:96 0.696941882
97 nand2_1_Y_010:97 0.696941882
98 nand2_1_Y_010:98 1.04541282
99 nand2_1_Y_010:99 0.696941882
100 nand2_1_Y_010:100 0.696941882
101 nand2_1_Y_010:101 0.348470941
102 nand2_1_Y_010:102 0.696941882
103 nand2_1_Y_010:103 0.696941882
104 nand2_1_Y_010:104 0.348470941
105 nand2_1_Y_010:105 0.696941882
106 nand2_1_Y_010:106 0.696941882
107 nand2_1_Y_010:107 1.04541282
108 nand2_1_Y_010:108 0.696941882
109 nand2_1_Y_010:109 0.696941882
110 nand2_1_Y_010:110 0.348470941
111 nand2_1_Y_010:111 0.696941882
112 nand2_1_Y_010:112 0.696941882
113 nand2_1_Y_010:113 0.348470941
*RES
1 u0:Y nand2_1_Y_010:1 0
2 nand2_1_Y_010:1 nand2_1_Y_010:2 718.17418
3 nand2_1_Y_010:2 nand2_1_Y_010:3 718.17418
4 nand2_1_Y_010:3 nand2_1_Y_010:4 718.17418
5 nand2_1_Y_010:4 nand2_1_Y_010:5 718.17418
6 nand2_1_Y_010:5 nand2_1_Y_010:6 718.17418
7 nand2_1_Y_010:6 nand2_1_Y_010:7 718.17418
8 nand2_1_Y_010:7 nand2_1_Y_010:8 718.17418
9 nand2_1_Y_010:8 nand2_1_Y_010:9 718.17418
10 nand2_1_Y_010:9 nand2_1_Y_010:10 718.17418
11 nand2_1_Y_010:10 nand2_1_Y_010:11 718.17418
12 nand2_1_Y_010:11 nand2_1_Y_010:12 718.17418
13 nand2_1_Y_010:12 nand2_1_Y_010:13 718.17418
14 nand2_1_Y_010:13 nand2_1_Y_010:14 718.17418
15 nand2_1_Y_010:14 nand2_1_Y_010:15 718.17418
16 nand2_1_Y_010:15 nand2_1_Y_010:16 718.17418
17 nand2_1_Y_010:16 nand2_1_Y_010:17 718.17418
18 nand2_1_Y_010:17 nand2_1_Y_010:18 718.17418
19 nand2_1_Y_010:18 nand2_1_Y_010:19 718.17418
20 nand2_1_Y_010:19 nand2_1_Y_010:20 718.17418
21 nand2_1_Y_010:20 nand2_1_Y_010:21 718.17418
22 nand2_1_Y_010:21 nand2_1_Y_010:22 598.478484
23 nand2_1_Y_010:22 nand2_1_Y_010:23 598.478484
24 nand2_1_Y_010:23 nand2_1_Y_010:24 598.478484
25 nand2_1_Y_010:24 nand2_1_Y_010:25 598.478484
26 nand2_1_Y_010:25 nand2_1_Y_010:26 598.478484
27 nand2_1_Y_010:26 nand2_1_Y_010:27 598.478484
28 nand2_1_Y_010:27 u1:B 0
29 nand2_1_Y_010:24 nand2_1_Y_010:28 598.478484
30 nand2_1_Y_010:28 nand2_1_Y_010:29 598.478484
31 nand2_1_Y_010:29 nand2_1_Y_010:30 598.478484
32 nand2_1_Y_010:30 u2:C 0
33 nand2_1_Y_010:21 nand2_1_Y_010:31 598.478484
34 nand2_1_Y_010:31 nand2_1_Y_010:32 598.478484
35 nand2_1_Y_010:32 nand2_1_Y_010:33 598.478484
36 nand2_1_Y_010:33 nand2_1_Y_010:34 598.478484
37 nand2_1_Y_010:34 nand2_1_Y_010:35 598.478484
38 nand2_1_Y_010:35 nand2_1_Y_010:36 598.478484
39 nand2_1_Y_010:36 u3:B 0
40 nand2_1_Y_010:33 nand2_1_Y_010:37 598.478484
41 nand2_1_Y_010:37 nand2_1_Y_010:38 598.478484
42 nand2_1_Y_010:38 nand2_1_Y_010:39 598.478484
43 nand2_1_Y_010:39 u4:B 0
44 nand2_1_Y_010:16 nand2_1_Y_010:40 718.17418
45 nand2_1_Y_010:40 nand2_1_Y_010:41 718.17418
46 nand2_1_Y_010:41 nand2_1_Y_010:42 718.17418
47 nand2_1_Y_010:42 nand2_1_Y_010:43 718.17418
48 nand2_1_Y_010:43 nand2_1_Y_010:44 718.17418
49 nand2_1_Y_010:44 nand2_1_Y_010:45 598.478484
50 nand2_1_Y_010:45 nand2_1_Y_010:46 598.478484
51 nand2_1_Y_010:46 nand2_1_Y_010:47 598.478484
52 nand2_1_Y_010:47 nand2_1_Y_010:48 598.478484
53 nand2_1_Y_010:48 nand2_1_Y_010:49 598.478484
54 nand2_1_Y_010:49 nand2_1_Y_010:50 598.478484
55 nand2_1_Y_010:50 u5:B 0
56 nand2_1_Y_010:47 nand2_1_Y_010:51 598.478484
57 nand2_1_Y_010:51 nand2_1_Y_010:52 598.478484
58 nand2_1_Y_010:52 nand2_1_Y_010:53 598.478484
59 nand2_1_Y_010:53 u6:A 0
60 nand2_1_Y_010:44 nand2_1_Y_010:54 598.478484
61 nand2_1_Y_010:54 nand2_1_Y_010:55 598.478484
62 nand2_1_Y_010:55 nand2_1_Y_010:56 598.478484
63 nand2_1_Y_010:56 nand2_1_Y_010:57 598.478484
64 nand2_1_Y_010:57 nand2_1_Y_010:58 598.478484
65 nand2_1_Y_010:58 nand2_1_Y_010:59 598.478484
66 nand2_1_Y_010:59 u7:B 0
67 nand2_1_Y_010:56 nand2_1_Y_010:60 598.478484
68 nand2_1_Y_010:60 nand2_1_Y_010:61 598.478484
69 nand2_1_Y_010:61 nand2_1_Y_010:62 598.478484
70 nand2_1_Y_010:62 u8:A 0
71 nand2_1_Y_010:11 nand2_1_Y_010:63 718.17418
72 nand2_1_Y_010:63 nand2_1_Y_010:64 718.17418
73 nand2_1_Y_010:64 nand2_1_Y_010:65 718.17418
74 nand2_1_Y_010:65 nand2_1_Y_010:66 718.17418
75 nand2_1_Y_010:66 nand2_1_Y_010:67 718.17418
76 nand2_1_Y_010:67 nand2_1_Y_010:68 718.17418
77 nand2_1_Y_010:68 nand2_1_Y_010:69 718.17418
78 nand2_1_Y_010:69 nand2_1_Y_010:70 718.17418
79 nand2_1_Y_010:70 nand2_1_Y_010:71 718.17418
80 nand2_1_Y_010:71 nand2_1_Y_010:72 718.17418
81 nand2_1_Y_010:72 nand2_1_Y_010:73 598.478484
82 nand2_1_Y_010:73 nand2_1_Y_010:74 598.478484
83 nand2_1_Y_010:74 nand2_1_Y_010:75 598.478484
84 nand2_1_Y_010:75 nand2_1_Y_010:76 598.478484
85 nand2_1_Y_010:76 nand2_1_Y_010:77 598.478484
86 nand2_1_Y_010:77 nand2_1_Y_010:78 598.478484
87 nand2_1_Y_010:78 u9:B 0
88 nand2_1_Y_010:75 nand2_1_Y_010:79 598.478484
89 nand2_1_Y_010:79 nand2_1_Y_010:80 598.478484
90 nand2_1_Y_010:80 nand2_1_Y_010:81 598.478484
91 nand2_1_Y_010:81 u10:B 0
92 nand2_1_Y_010:72 nand2_1_Y_010:82 598.478484
93 nand2_1_Y_010:82 nand2_1_Y_010:83 598.478484
94 nand2_1_Y_010:83 nand2_1_Y_010:84 598.478484
95 nand2_1_Y_010:84 nand2_1_Y_010:85 598.478484
96 nand2_1_Y_010:85 nand2_1_Y_010:86 598.478484
97 nand2_1_Y_010:86 nand2_1_Y_010:87 598.478484
98 nand2_1_Y_010:87 u11:C 0
99 nand2_1_Y_010:84 nand2_1_Y_010:88 598.478484
100 nand2_1_Y_010:88 nand2_1_Y_010:89 598.478484
101 nand2_1_Y_010:89 nand2_1_Y_010:90 598.478484
102 nand2_1_Y_010:90 u12:B 0
103 nand2_1_Y_010:67 nand2_1_Y_010:91 718.17418
104 nand2_1_Y_010:91 nand2_1_Y_010:92 718.17418
105 nand2_1_Y_010:92 nand2_1_Y_010:93 718.17418
106 nand2_1_Y_010:93 nand2_1_Y_010:94 718.17418
107 nand2_1_Y_010:94 nand2_1_Y_010:95 718.17418
108 nand2_1_Y_010:95 nand2_1_Y_010:96 598.478484
109 nand2_1_Y_010:96 nand2_1_Y_010:97 598.478484
110 nand2_1_Y_010:97 nand2_1_Y_010:98 598.478484
111 nand2_1_Y_010:98 nand2_1_Y_010:99 598.478484
112 nand2_1_Y_010:99 nand2_1_Y_010:100 598.478484
113 nand2_1_Y_010:100 nand2_1_Y_010:101 598.478484
114 nand2_1_Y_010:101 u13:B 0
115 nand2_1_Y_010:98 nand2_1_Y_010:102 598.478484
116 nand2_1_Y_010:102 nand2_1_Y_010:103 598.478484
117 nand2_1_Y_010:103 nand2_1_Y_010:104 598.478484
118 nand2_1_Y_010:104 u14:B 0
119 nand2_1_Y_010:95 nand2_1_Y_010:105 598.478484
120 nand2_1_Y_010:105 nand2_1_Y_010:106 598.478484
121 nand2_1_Y_010:106 nand2_1_Y_010:107 598.478484
122 nand2_1_Y_010:107 nand2_1_Y_010:108 598.478484
123 nand2_1_Y_010:108 nand2_1_Y_010:109 598.478484
124 nand2_1_Y_010:109 nand2_1_Y_010:110 598.478484
125 nand2_1_Y_010:110 u15:B 0
126 nand2_1_Y_010:107 nand2_1_Y_010:111 598.478484
127 nand2_1_Y_010:111 nand2_1_Y_010:112 598.478484
128 nand2_1_Y_010:112 nand2_1_Y_010:113 598.478484
129 nand2_1_Y_010:113 u16:A 0
*END
