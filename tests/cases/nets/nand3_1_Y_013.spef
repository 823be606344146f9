// Written by abceff nets -seed 1
// Case net nand3_1_Y_013: nand3_1 Y driving a chain of fanout 8 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand3_1_Y_013"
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

*D_NET nand3_1_Y_013 94.2822219
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand3_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*I u2:B I *D sky130_fd_sc_hd__nand2_1
*I u3:B I *D sky130_fd_sc_hd__xnor2_1
*I u4:B I *D sky130_fd_sc_hd__nand2_1
*I u5:B I *D sky130_fd_sc_hd__xnor2_1
*I u6:A I *D sky130_fd_sc_hd__nand2_1
*I u7:A I *D sky130_fd_sc_hd__nand3_1
*I u8:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 nand3_1_Y_013:1 0.420902776
2 nand3_1_Y_013:2 0.841805553
3 nand3_1_Y_013:3 0.841805553
4 nand3_1_Y_013:4 0.841805553
5 nand3_1_Y_013:5 0.841805553
6 nand3_1_Y_013:6 0.841805553
7 nand3_1_Y_013:7 0.841805553
8 nand3_1_Y_013:8 0.841805553
9 nand3_1_Y_013:9 0.841805553
10 nand3_1_Y_013:10 0.841805553
11 nand3_1_Y_013:11 0.841805553
12 nand3_1_Y_013:12 0.841805553
13 nand3_1_Y_013:13 0.841805553
14 nand3_1_Y_013:14 0.841805553
15 nand3_1_Y_013:15 0.841805553
16 nand3_1_Y_013:16 0.841805553
17 nand3_1_Y_013:17 0.841805553
18 nand3_1_Y_013:18 0.841805553
19 nand3_1_Y_013:19 0.841805553
20 nand3_1_Y_013:20 0.841805553
21 nand3_1_Y_013:21 0.841805553
22 nand3_1_Y_013:22 0.841805553
23 nand3_1_Y_013:23 0.841805553
24 nand3_1_Y_013:24 0.841805553
25 nand3_1_Y_013:25 0.841805553
26 nand3_1_Y_013:26 0.841805553
27 nand3_1_Y_013:27 0.841805553
28 nand3_1_Y_013:28 0.841805553
29 nand3_1_Y_013:29 0.841805553
30 nand3_1_Y_013:30 0.841805553
31 nand3_1_Y_013:31 0.841805553
32 nand3_1_Y_013:32 0.841805553
33 nand3_1_Y_013:33 0.841805553
34 nand3_1_Y_013:34 0.841805553
35 nand3_1_Y_013:35 0.841805553
36 nand3_1_Y_013:36 0.841805553
37 nand3_1_Y_013:37 0.841805553
38 nand3_1_Y_013:38 0.841805553
39 nand3_1_Y_013:39 0.841805553
40 nand3_1_Y_013:40 0.841805553
41 nand3_1_Y_013:41 0.841805553
42 nand3_1_Y_013:42 0.841805553
43 nand3_1_Y_013:43 0.841805553
44 nand3_1_Y_013:44 0.841805553
45 nand3_1_Y_013:45 0.841805553
46 nand3_1_Y_013:46 0.841805553
47 nand3_1_Y_013:47 0.841805553
48 nand3_1_Y_013:48 0.841805553
49 nand3_1_Y_013:49 0.841805553
50 nand3_1_Y_013:50 0.841805553
51 nand3_1_Y_013:51 0.841805553
52 nand3_1_Y_013:52 0.841805553
53 nand3_1_Y_013:53 0.841805553
54 nand3_1_Y_013:54 0.841805553
55 nand3_1_Y_013:55 0.841805553
56 nand3_1_Y_013:56 0.841805553
57 nand3_1_Y_013:57 0.841805553
58 nand3_1_Y_013:58 0.841805553
59 nand3_1_Y_013:59 0.841805553
60 nand3_1_Y_013:60 0.841805553
61 nand3_1_Y_013:61 0.841805553
62 nand3_1_Y_013:62 0.841805553
63 nand3_1_Y_013:63 0.841805553
64 nand3_1_Y_013:64 0.841805553
65 nand3_1_Y_013:65 0.841805553
66 nand3_1_Y_013:66 0.841805553
67 nand3_1_Y_013:67 0.841805553
68 nand3_1_Y_013:68 0.841805553
69 nand3_1_Y_013:69 0.841805553
70 nand3_1_Y_013:70 0.841805553
71 nand3_1_Y_013:71 0.841805553
72 nand3_1_Y_013:72 0.841805553
73 nand3_1_Y_013:73 0.841805553
74 nand3_1_Y_013:74 0.841805553
75 nand3_1_Y_013:75 0.841805553
76 nand3_1_Y_013:76 0.841805553
77 nand3_1_Y_013:77 0.841805553
78 nand3_1_Y_013:78 0.841805553
79 nand3_1_Y_013:79 0.841805553
80 nand3_1_Y_013:80 0.841805553
81 nand3_1_Y_013:81 0.841805553
82 nand3_1_Y_013:82 0.841805553
83 nand3_1_Y_013:83 0.841805553
84 nand3_1_Y_013:84 0.841805553
85 nand3_1_Y_013:85 0.841805553
86 nand3_1_Y_013:86 0.841805553
87 nand3_1_Y_013:87 0.841805553
88 nand3_1_Y_013:88 0.841805553
89 nand3_1_Y_013:89 0.841805553
90 nand3_1_Y_013:90 0.841805553
91 nand3_1_Y_013:91 0.841805553
92 nand3_1_Y_013:92 0.841805553
93 nand3_1_Y_013:93 0.841805553
94 nand3_1_Y_013:94 0.841805553
95 nand3_1_Y_013:95 0.841805553
96 nand3_1_Y_013:96 0.841805553
97 nand3_1_Y_013:97 0.841805553
98 nand3_1_Y_013:98 0.841805553
99 nand3_1_Y_013:99 0.841805553
100 nand3_1_Y_013:100 0.841805553
101 nand3_1_Y_013:101 0.841805553
102 nand3_1_Y_013:102 0.841805553
103 nand3_1_Y_013:103 0.841805553
104 nand3_1_Y_013:104 0.841805553
105 nand3_1_Y_013:105 0.841805553
106 nand3_1_Y_013:106 0.841805553
107 nand3_1_Y_013:107 0.841805553
108 nand3_1_Y_013:108 0.841805553
109 nand3_1_Y_013:109 0.841805553
110 nand3_1_Y_013:110 0.841805553
111 nand3_1_Y_013:111 0.841805553
112 nand3_1_Y_013:112 0.841805553
113 nand3_1_Y_013:113 0.420902776
*RES
1 u0:Y nand3_1_Y_013:1 0
2 nand3_1_Y_013:1 nand3_1_Y_013:2 722.87593
3 nand3_1_Y_013:2 nand3_1_Y_013:3 722.87593
4 nand3_1_Y_013:3 nand3_1_Y_013:4 722.87593
5 nand3_1_Y_013:4 nand3_1_Y_013:5 722.87593
6 nand3_1_Y_013:5 nand3_1_Y_013:6 722.87593
7 nand3_1_Y_013:6 nand3_1_Y_013:7 722.87593
8 nand3_1_Y_013:7 nand3_1_Y_013:8 722.87593
9 nand3_1_Y_013:8 nand3_1_Y_013:9 722.87593
10 nand3_1_Y_013:9 nand3_1_Y_013:10 722.87593
11 nand3_1_Y_013:10 nand3_1_Y_013:11 722.87593
12 nand3_1_Y_013:11 nand3_1_Y_013:12 722.87593
13 nand3_1_Y_013:12 nand3_1_Y_013:13 722.87593
14 nand3_1_Y_013:13 nand3_1_Y_013:14 722.87593
15 nand3_1_Y_013:14 nand3_1_Y_013:15 722.87593
16 nand3_1_Y_013:15 u1:A 0
17 nand3_1_Y_013:15 nand3_1_Y_013:16 722.87593
18 nand3_1_Y_013:16 nand3_1_Y_013:17 722.87593
19 nand3_1_Y_013:17 nand3_1_Y_013:18 722.87593
20 nand3_1_Y_013:18 nand3_1_Y_013:19 722.87593
21 nand3_1_Y_013:19 nand3_1_Y_013:20 722.87593
22 nand3_1_Y_013:20 nand3_1_Y_013:21 722.87593
23 nand3_1_Y_013:21 nand3_1_Y_013:22 722.87593
24 nand3_1_Y_013:22 nand3_1_Y_013:23 722.87593
25 nand3_1_Y_013:23 nand3_1_Y_013:24 722.87593
26 nand3_1_Y_013:24 nand3_1_Y_013:25 722.87593
27 nand3_1_Y_013:25 nand3_1_Y_013:26 722.87593
28 nand3_1_Y_013:26 nand3_1_Y_013:27 722.87593
29 nand3_1_Y_013:27 nand3_1_Y_013:28 722.87593
30 nand3_1_Y_013:28 nand3_1_Y_013:29 722.87593
31 nand3_1_Y_013:29 u2:B 0
32 nand3_1_Y_013:29 nand3_1_Y_013:30 722.87593
33 nand3_1_Y_013:30 nand3_1_Y_013:31 722.87593
34 nand3_1_Y_013:31 nand3_1_Y_013:32 722.87593
35 nand3_1_Y_013:32 nand3_1_Y_013:33 722.87593
36 nand3_1_Y_013:33 nand3_1_Y_013:34 722.87593
37 nand3_1_Y_013:34 nand3_1_Y_013:35 722.87593
38 nand3_1_Y_013:35 nand3_1_Y_013:36 722.87593
39 nand3_1_Y_013:36 nand3_1_Y_013:37 722.87593
40 nand3_1_Y_013:37 nand3_1_Y_013:38 722.87593
41 nand3_1_Y_013:38 nand3_1_Y_013:39 722.87593
42 nand3_1_Y_013:39 nand3_1_Y_013:40 722.87593
43 nand3_1_Y_013:40 nand3_1_Y_013:41 722.87593
44 nand3_1_Y_013:41 nand3_1_Y_013:42 722.87593
45 nand3_1_Y_013:42 nand3_1_Y_013:43 722.87593
46 nand3_1_Y_013:43 u3:B 0
47 nand3_1_Y_013:43 nand3_1_Y_013:44 722.87593
48 nand3_1_Y_013:44 nand3_1_Y_013:45 722.87593
49 nand3_1_Y_013:45 nand3_1_Y_013:46 722.87593
50 nand3_1_Y_013:46 nand3_1_Y_013:47 722.87593
51 nand3_1_Y_013:47 nand3_1_Y_013:48 722.87593
52 nand3_1_Y_013:48 nand3_1_Y_013:49 722.87593
53 nand3_1_Y_013:49 nand3_1_Y_013:50 722.87593
54 nand3_1_Y_013:50 nand3_1_Y_013:51 722.87593
55 nand3_1_Y_013:51 nand3_1_Y_013:52 722.87593
56 nand3_1_Y_013:52 nand3_1_Y_013:53 722.87593
57 nand3_1_Y_013:53 nand3_1_Y_013:54 722.87593
58 nand3_1_Y_013:54 nand3_1_Y_013:55 722.87593
59 nand3_1_Y_013:55 nand3_1_Y_013:56 722.87593
60 nand3_1_Y_013:56 nand3_1_Y_013:57 722.87593
61 nand3_1_Y_013:57 u4:B 0
62 nand3_1_Y_013:57 nand3_1_Y_013:58 722.87593
63 nand3_1_Y_013:58 nand3_1_Y_013:59 722.87593
64 nand3_1_Y_013:59 nand3_1_Y_013:60 722.87593
65 nand3_1_Y_013:60 nand3_1_Y_013:61 722.87593
66 nand3_1_Y_013:61 nand3_1_Y_013:62 722.87593
67 nand3_1_Y_013:62 nand3_1_Y_013:63 722.87593
68 nand3_1_Y_013:63 nand3_1_Y_013:64 722.87593
69 nand3_1_Y_013:64 nand3_1_Y_013:65 722.87593
70 nand3_1_Y_013:65 nand3_1_Y_013:66 722.87593
71 nand3_1_Y_013:66 nand3_1_Y_013:67 722.87593
72 nand3_1_Y_013:67 nand3_1_Y_013:68 722.87593
73 nand3_1_Y_013:68 nand3_1_Y_013:69 722.87593
74 nand3_1_Y_013:69 nand3_1_Y_013:70 722.87593
75 nand3_1_Y_013:70 nand3_1_Y_013:71 722.87593
76 nand3_1_Y_013:71 u5:B 0
77 nand3_1_Y_013:71 nand3_1_Y_013:72 722.87593
78 nand3_1_Y_013:72 nand3_1_Y_013:73 722.87593
79 nand3_1_Y_013:73 nand3_1_Y_013:74 722.87593
80 nand3_1_Y_013:74 nand3_1_Y_013:75 722.87593
81 nand3_1_Y_013:75 nand3_1_Y_013:76 722.87593
82 nand3_1_Y_013:76 nand3_1_Y_013:77 722.87593
83 nand3_1_Y_013:77 nand3_1_Y_013:78 722.87593
84 nand3_1_Y_013:78 nand3_1_Y_013:79 722.87593
85 nand3_1_Y_013:79 nand3_1_Y_013:80 722.87593
86 nand3_1_Y_013:80 nand3_1_Y_013:81 722.87593
87 nand3_1_Y_013:81 nand3_1_Y_013:82 722.87593
88 nand3_1_Y_013:82 nand3_1_Y_013:83 722.87593
89 nand3_1_Y_013:83 nand3_1_Y_013:84 722.87593
90 nand3_1_Y_013:84 nand3_1_Y_013:85 722.87593
91 nand3_1_Y_013:85 u6:A 0
92 nand3_1_Y_013:85 nand3_1_Y_013:86 722.87593
93 nand3_1_Y_013:86 nand3_1_Y_013:87 722.87593
94 nand3_1_Y_013:87 nand3_1_Y_013:88 722.87593
95 nand3_1_Y_013:88 nand3_1_Y_013:89 722.87593
96 nand3_1_Y_013:89 nand3_1_Y_013:90 722.87593
97 nand3_1_Y_013:90 nand3_1_Y_013:91 722.87593
98 nand3_1_Y_013:91 nand3_1_Y_013:92 722.87593
99 nand3_1_Y_013:92 nand3_1_Y_013:93 722.87593
100 nand3_1_Y_013:93 nand3_1_Y_013:94 722.87593
101 nand3_1_Y_013:94 nand3_1_Y_013:95 722.87593
102 nand3_1_Y_013:95 nand3_1_Y_013:96 722.87593
103 nand3_1_Y_013:96 nand3_1_Y_013:97 722.87593
104 nand3_1_Y_013:97 nand3_1_Y_013:98 722.87593
105 nand3_1_Y_013:98 nand3_1_Y_013:99 722.87593
106 nand3_1_Y_013:99 u7:A 0
107 nand3_1_Y_013:99 nand3_1_Y_013:100 722.87593
108 nand3_1_Y_013:100 nand3_1_Y_013:101 722.87593
109 nand3_1_Y_013:101 nand3_1_Y_013:102 722.87593
110 nand3_1_Y_013:102 nand3_1_Y_013:103 722.87593
111 nand3_1_Y_013:103 nand3_1_Y_013:104 722.87593
112 nand3_1_Y_013:104 nand3_1_Y_013:105 722.87593
113 nand3_1_Y_013:105 nand3_1_Y_013:106 722.87593
114 nand3_1_Y_013:106 nand3_1_Y_013:107 722.87593
115 nand3_1_Y_013:107 nand3_1_Y_013:108 722.87593
116 nand3_1_Y_013:108 nand3_1_Y_013:109 722.87593
117 nand3_1_Y_013:109 nand3_1_Y_013:110 722.87593
118 nand3_1_Y_013:110 nand3_1_Y_013:111 722.87593
119 nand3_1_Y_013:111 nand3_1_Y_013:112 722.87593
120 nand3_1_Y_013:112 nand3_1_Y_013:113 722.87593
121 nand3_1_Y_013:113 u8:B 0
*END
