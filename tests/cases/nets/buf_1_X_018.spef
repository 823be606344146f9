// Written by abceff nets -seed 1
// Case net buf_1_X_018: buf_1 X driving a star of fanout 4 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "buf_1_X_018"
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

*D_NET buf_1_X_018 89.6528383
*CONN
*I u0:X O *D sky130_fd_sc_hd__buf_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*I u3:A I *D sky130_fd_sc_hd__xnor2_1
*I u4:C I *D sky130_fd_sc_hd__nand3_1
*CAP
1 buf_1_X_018:1 1.72409304
2 buf_1_X_018:2 0.862046522
3 buf_1_X_018:3 0.862046522
4 buf_1_X_018:4 0.862046522
5 buf_1_X_018:5 0.862046522
6 buf_1_X_018:6 0.862046522
7 buf_1_X_018:7 0.862046522
8 buf_1_X_018:8 0.862046522
9 buf_1_X_018:9 0.862046522
10 buf_1_X_018:10 0.862046522
11 buf_1_X_018:11 0.862046522
12 buf_1_X_018:12 0.862046522
13 buf_1_X_018:13 0.862046522
14 buf_1_X_018:14 0.862046522
15 buf_1_X_018:15 0.862046522
16 buf_1_X_018:16 0.862046522
17 buf_1_X_018:17 0.862046522
18 buf_1_X_018:18 0.862046522
19 buf_1_X_018:19 0.862046522
20 buf_1_X_018:20 0.862046522
21 buf_1_X_018:21 0.862046522
22 buf_1_X_018:22 0.862046522
23 buf_1_X_018:23 0.862046522
24 buf_1_X_018:24 0.862046522
25 buf_1_X_018:25 0.862046522
26 buf_1_X_018:26 0.862046522
27 buf_1_X_018:27 0.431023261
28 buf_1_X_018:28 0.862046522
29 buf_1_X_018:29 0.862046522
30 buf_1_X_018:30 0.862046522
31 buf_1_X_018:31 0.862046522
32 buf_1_X_018:32 0.862046522
33 buf_1_X_018:33 0.862046522
34 buf_1_X_018:34 0.862046522
35 buf_1_X_018:35 0.862046522
36 buf_1_X_018:36 0.862046522
37 buf_1_X_018:37 0.862046522
38 buf_1_X_018:38 0.862046522
39 buf_1_X_018:39 0.862046522
40 buf_1_X_018:40 0.862046522
41 buf_1_X_018:41 0.862046522
42 buf_1_X_018:42 0.862046522
43 buf_1_X_018:43 0.862046522
44 buf_1_X_018:44 0.862046522
45 buf_1_X_018:45 0.862046522
46 buf_1_X_018:46 0.862046522
47 buf_1_X_018:47 0.862046522
48 buf_1_X_018:48 0.862046522
49 buf_1_X_018:49 0.862046522
50 buf_1_X_018:50 0.862046522
51 buf_1_X_018:51 0.862046522
52 buf_1_X_018:52 0.862046522
53 buf_1_X_018:53 0.431023261
54 buf_1_X_018:54 0.862046522
55 buf_1_X_018:55 0.862046522
56 buf_1_X_018:56 0.862046522
57 buf_1_X_018:57 0.862046522
58 buf_1_X_018:58 0.862046522
59 buf_1_X_018:59 0.862046522
60 buf_1_X_018:60 0.862046522
61 buf_1_X_018:61 0.862046522
62 buf_1_X_018:62 0.862046522
63 buf_1_X_018:63 0.862046522
64 buf_1_X_018:64 0.862046522
65 buf_1_X_018:65 0.862046522
66 buf_1_X_018:66 0.862046522
67 buf_1_X_018:67 0.862046522
68 buf_1_X_018:68 0.862046522
69 buf_1_X_018:69 0.862046522
70 buf_1_X_018:70 0.862046522
71 buf_1_X_018:71 0.862046522
72 buf_1_X_018:72 0.862046522
73 buf_1_X_018:73 0.862046522
74 buf_1_X_018:74 0.862046522
75 buf_1_X_018:75 0.862046522
76 buf_1_X_018:76 0.862046522
77 buf_1_X_018:77 0.862046522
78 buf_1_X_018:78 0.862046522
79 buf_1_X_018:79 0.431023261
80 buf_1_X_018:80 0.862046522
81 buf_1_X_018:81 0.862046522
82 buf_1_X_018:82 0.862046522
83 buf_1_X_018:83 0.862046522
84 buf_1_X_018:84 0.862046522
85 buf_1_X_018:85 0.862046522
86 buf_1_X_018:86 0.862046522
87 buf_1_X_018:87 0.862046522
88 buf_1_X_018:88 0.862046522
89 buf_1_X_018:89 0.862046522
90 buf_1_X_018:90 0.862046522
91 buf_1_X_018:91 0.862046522
92 buf_1_X_018:92 0.862046522
93 buf_1_X_018:93 0.862046522
94 buf_1_X_018:94 0.862046522
95 buf_1_X_018:95 0.862046522
96 buf_1_X_018:96 0.862046522
97 buf_1_X_018:97 0.862046522
98 buf_1_X_018:98 0.862046522
99 buf_1_X_018:99 0.862046522
100 buf_1_X_018:100 0.862046522
101 buf_1_X_018:101 0.862046522
102 buf_1_X_018:102 0.862046522
103 buf_1_X_018:103 0.862046522
104 buf_1_X_018:104 0.862046522
105 buf_1_X_018:105 0.431023261
*RES
1 u0:X buf_1_X_018:1 0
2 buf_1_X_018:1 buf_1_X_018:2 740.257271
3 buf_1_X_018:2 buf_1_X_018:3 740.257271
4 buf_1_X_018:3 buf_1_X_018:4 740.257271
5 buf_1_X_018:4 buf_1_X_018:5 740.257271
6 buf_1_X_018:5 buf_1_X_018:6 740.257271
7 buf_1_X_018:6 buf_1_X_018:7 740.257271
8 buf_1_X_018:7 buf_1_X_018:8 740.257271
9 buf_1_X_018:8 buf_1_X_018:9 740.257271
10 buf_1_X_018:9 buf_1_X_018:10 740.257271
11 buf_1_X_018:10 buf_1_X_018:11 740.257271
12 buf_1_X_018:11 buf_1_X_018:12 740.257271
13 buf_1_X_018:12 buf_1_X_018:13 740.257271
14 buf_1_X_018:13 buf_1_X_018:14 740.257271
15 buf_1_X_018:14 buf_1_X_018:15 740.257271
16 buf_1_X_018:15 buf_1_X_018:16 740.257271
17 buf_1_X_018:16 buf_1_X_018:17 740.257271
18 buf_1_X_018:17 buf_1_X_018:18 740.257271
19 buf_1_X_018:18 buf_1_X_018:19 740.257271
20 buf_1_X_018:19 buf_1_X_018:20 740.257271
21 buf_1_X_018:20 buf_1_X_018:21 740.257271
22 buf_1_X_018:21 buf_1_X_018:22 740.257271
23 buf_1_X_018:22 buf_1_X_018:23 740.257271
24 buf_1_X_018:23 buf_1_X_018:24 740.257271
25 buf_1_X_018:24 buf_1_X_018:25 740.257271
26 buf_1_X_018:25 buf_1_X_018:26 740.257271
27 buf_1_X_018:26 buf_1_X_018:27 740.257271
28 buf_1_X_018:27 u1:B 0
29 buf_1_X_018:1 buf_1_X_018:28 740.257271
30 buf_1_X_018:28 buf_1_X_018:29 740.257271
31 buf_1_X_018:29 buf_1_X_018:30 740.257271
32 buf_1_X_018:30 buf_1_X_018:31 740.257271
33 buf_1_X_018:31 buf_1_X_018:32 740.257271
34 buf_1_X_018:32 buf_1_X_018:33 740.257271
35 buf_1_X_018:33 buf_1_X_018:34 740.257271
36 buf_1_X_018:34 buf_1_X_018:35 740.257271
37 buf_1_X_018:35 buf_1_X_018:36 740.257271
38 buf_1_X_018:36 buf_1_X_018:37 740.257271
39 buf_1_X_018:37 buf_1_X_018:38 740.257271
40 buf_1_X_018:38 buf_1_X_018:39 740.257271
41 buf_1_X_018:39 buf_1_X_018:40 740.257271
42 buf_1_X_018:40 buf_1_X_018:41 740.257271
43 buf_1_X_018:41 buf_1_X_018:42 740.257271
44 buf_1_X_018:42 buf_1_X_018:43 740.257271
45 buf_1_X_018:43 buf_1_X_018:44 740.257271
46 buf_1_X_018:44 buf_1_X_018:45 740.257271
47 buf_1_X_018:45 buf_1_X_018:46 740.257271
48 buf_1_X_018:46 buf_1_X_018:47 740.257271
49 buf_1_X_018:47 buf_1_X_018:48 740.257271
50 buf_1_X_018:48 buf_1_X_018:49 740.257271
51 buf_1_X_018:49 buf_1_X_018:50 740.257271
52 buf_1_X_018:50 buf_1_X_018:51 740.257271
53 buf_1_X_018:51 buf_1_X_018:52 740.257271
54 buf_1_X_018:52 buf_1_X_018:53 740.257271
55 buf_1_X_018:53 u2:B 0
56 buf_1_X_018:1 buf_1_X_018:54 740.257271
57 buf_1_X_018:54 buf_1_X_018:55 740.257271
58 buf_1_X_018:55 buf_1_X_018:56 740.257271
59 buf_1_X_018:56 buf_1_X_018:57 740.257271
60 buf_1_X_018:57 buf_1_X_018:58 740.257271
61 buf_1_X_018:58 buf_1_X_018:59 740.257271
62 buf_1_X_018:59 buf_1_X_018:60 740.257271
63 buf_1_X_018:60 buf_1_X_018:61 740.257271
64 buf_1_X_018:61 buf_1_X_018:62 740.257271
65 buf_1_X_018:62 buf_1_X_018:63 740.257271
66 buf_1_X_018:63 buf_1_X_018:64 740.257271
67 buf_1_X_018:64 buf_1_X_018:65 740.257271
68 buf_1_X_018:65 buf_1_X_018:66 740.257271
69 buf_1_X_018:66 buf_1_X_018:67 740.257271
70 buf_1_X_018:67 buf_1_X_018:68 740.257271
71 buf_1_X_018:68 buf_1_X_018:69 740.257271
72 buf_1_X_018:69 buf_1_X_018:70 740.257271
73 buf_1_X_018:70 buf_1_X_018:71 740.257271
74 buf_1_X_018:71 buf_1_X_018:72 740.257271
75 buf_1_X_018:72 buf_1_X_018:73 740.257271
76 buf_1_X_018:73 buf_1_X_018:74 740.257271
77 buf_1_X_018:74 buf_1_X_018:75 740.257271
78 buf_1_X_018:75 buf_1_X_018:76 740.257271
79 buf_1_X_018:76 buf_1_X_018:77 740.257271
80 buf_1_X_018:77 buf_1_X_018:78 740.257271
81 buf_1_X_018:78 buf_1_X_018:79 740.257271
82 buf_1_X_018:79 u3:A 0
83 buf_1_X_018:1 buf_1_X_018:80 740.257271
84 buf_1_X_018:80 buf_1_X_018:81 740.257271
85 buf_1_X_018:81 buf_1_X_018:82 740.257271
86 buf_1_X_018:82 buf_1_X_018:83 740.257271
87 buf_1_X_018:83 buf_1_X_018:84 740.257271
88 buf_1_X_018:84 buf_1_X_018:85 740.257271
89 buf_1_X_018:85 buf_1_X_018:86 740.257271
90 buf_1_X_018:86 buf_1_X_018:87 740.257271
91 buf_1_X_018:87 buf_1_X_018:88 740.257271
92 buf_1_X_018:88 buf_1_X_018:89 740.257271
93 buf_1_X_018:89 buf_1_X_018:90 740.257271
94 buf_1_X_018:90 buf_1_X_018:91 740.257271
95 buf_1_X_018:91 buf_1_X_018:92 740.257271
96 buf_1_X_018:92 buf_1_X_018:93 740.257271
97 buf_1_X_018:93 buf_1_X_018:94 740.257271
98 buf_1_X_018:94 buf_1_X_018:95 740.257271
99 buf_1_X_018:95 buf_1_X_018:96 740.257271
100 buf_1_X_018:96 buf_1_X_018:97 740.257271
101 buf_1_X_018:97 buf_1_X_018:98 740.257271
102 buf_1_X_018:98 buf_1_X_018:99 740.257271
103 buf_1_X_018:99 buf_1_X_018:100 740.257271
104 buf_1_X_018:100 buf_1_X_018:101 740.257271
105 buf_1_X_018:101 buf_1_X_018:102 740.257271
106 buf_1_X_018:102 buf_1_X_018:103 740.257271
107 buf_1_X_018:103 buf_1_X_018:104 740.257271
108 buf_1_X_018:104 buf_1_X_018:105 740.257271
109 buf_1_X_018:105 u4:C 0
*END
