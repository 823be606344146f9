// Written by abceff nets -seed 1
// Case net inv_1_Y_017: inv_1 Y driving a htree of fanout 16 in met2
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

*D_NET inv_1_Y_017 88.39486
*CONN
*I u0:Y O *D sky130_fd_sc_hd__inv_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:C I *D sky130_fd_sc_hd__nand3_1
*I u3:B I *D sky130_fd_sc_hd__xnor2_1
*I u4:A I *D sky130_fd_sc_hd__xnor2_1
*I u5:A I *D sky130_fd_sc_hd__xnor2_1
*I u6:A I *D sky130_fd_sc_hd__nand2_1
*I u7:B I *D sky130_fd_sc_hd__xnor2_1
*I u8:C I *D sky130_fd_sc_hd__nand3_1
*I u9:A I *D sky130_fd_sc_hd__xnor2_1
*I u10:A I *D sky130_fd_sc_hd__xnor2_1
*I u11:A I *D sky130_fd_sc_hd__xnor2_1
*I u12:B I *D sky130_fd_sc_hd__nand2_1
*I u13:A I *D sky130_fd_sc_hd__nand2_1
*I u14:B I *D sky130_fd_sc_hd__nand2_1
*I u15:B I *D sky130_fd_sc_hd__xnor2_1
*I u16:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 inv_1_Y_017:1 0.368311917
2 inv_1_Y_017:2 0.736623833
3 inv_1_Y_017:3 0.736623833
4 inv_1_Y_017:4 0.736623833
5 inv_1_Y_017:5 0.736623833
6 inv_1_Y_017:6 0.736623833
7 inv_1_Y_017:7 0.736623833
8 inv_1_Y_017:8 0.736623833
9 inv_1_Y_017:9 0.736623833
10 inv_1_Y_017:10 0.736623833
11 inv_1_Y_017:11 0.736623833
12 inv_1_Y_017:12 0.736623833
13 inv_1_Y_017:13 1.10493575
14 inv_1_Y_017:14 0.736623833
15 inv_1_Y_017:15 0.736623833
16 inv_1_Y_017:16 0.736623833
17 inv_1_Y_017:17 0.736623833
18 inv_1_Y_017:18 0.736623833
19 inv_1_Y_017:19 1.10493575
20 inv_1_Y_017:20 0.736623833
21 inv_1_Y_017:21 0.736623833
22 inv_1_Y_017:22 0.736623833
23 inv_1_Y_017:23 0.736623833
24 inv_1_Y_017:24 0.736623833
25 inv_1_Y_017:25 1.10493575
26 inv_1_Y_017:26 0.736623833
27 inv_1_Y_017:27 0.736623833
28 inv_1_Y_017:28 1.10493575
29 inv_1_Y_017:29 0.736623833
30 inv_1_Y_017:30 0.736623833
31 inv_1_Y_017:31 0.368311917
32 inv_1_Y_017:32 0.736623833
33 inv_1_Y_017:33 0.736623833
34 inv_1_Y_017:34 0.368311917
35 inv_1_Y_017:35 0.736623833
36 inv_1_Y_017:36 0.736623833
37 inv_1_Y_017:37 1.10493575
38 inv_1_Y_017:38 0.736623833
39 inv_1_Y_017:39 0.736623833
40 inv_1_Y_017:40 0.368311917
41 inv_1_Y_017:41 0.736623833
42 inv_1_Y_017:42 0.736623833
43 inv_1_Y_017:43 0.368311917
44 inv_1_Y_017:44 0.736623833
45 inv_1_Y_017:45 0.736623833
46 inv_1_Y_017:46 0.736623833
47 inv_1_Y_017:47 0.736623833
48 inv_1_Y_017:48 0.736623833
49 inv_1_Y_017:49 1.10493575
50 inv_1_Y_017:50 0.736623833
51 inv_1_Y_017:51 0.736623833
52 inv_1_Y_017:52 1.10493575
53 inv_1_Y_017:53 0.736623833
54 inv_1_Y_017:54 0.736623833
55 inv_1_Y_017:55 0.368311917
56 inv_1_Y_017:56 0.736623833
57 inv_1_Y_017:57 0.736623833
58 inv_1_Y_017:58 0.368311917
59 inv_1_Y_017:59 0.736623833
60 inv_1_Y_017:60 0.736623833
61 inv_1_Y_017:61 1.10493575
62 inv_1_Y_017:62 0.736623833
63 inv_1_Y_017:63 0.736623833
64 inv_1_Y_017:64 0.368311917
65 inv_1_Y_017:65 0.736623833
66 inv_1_Y_017:66 0.736623833
67 inv_1_Y_017:67 0.368311917
68 inv_1_Y_017:68 0.736623833
69 inv_1_Y_017:69 0.736623833
70 inv_1_Y_017:70 0.736623833
71 inv_1_Y_017:71 0.736623833
72 inv_1_Y_017:72 0.736623833
73 inv_1_Y_017:73 1.10493575
74 inv_1_Y_017:74 0.736623833
75 inv_1_Y_017:75 0.736623833
76 inv_1_Y_017:76 0.736623833
77 inv_1_Y_017:77 0.736623833
78 inv_1_Y_017:78 0.736623833
79 inv_1_Y_017:79 1.10493575
80 inv_1_Y_017:80 0.736623833
81 inv_1_Y_017:81 0.736623833
82 inv_1_Y_017:82 1.10493575
83 inv_1_Y_017:83 0.736623833
84 inv_1_Y_017:84 0.736623833
85 inv_1_Y_017:85 0.368311917
86 inv_1_Y_017:86 0.736623833
87 inv_1_Y_017:87 0.736623833
88 inv_1_Y_017:88 0.368311917
89 inv_1_Y_017:89 0.736623833
90 inv_1_Y_017:90 0.736623833
91 inv_1_Y_017:91 1.10493575
92 inv_1_Y_017:92 0.736623833
93 inv_1_Y_017:93 0.736623833
94 inv_1_Y_017:94 0.368311917
95 inv_1_Y_017:95 0.736623833
96 inv_1_Y_017:96 0.736623833
97 inv_1_Y_017:97 0.368311917
98 inv_1_Y_017:98 0.736623833
99 inv_1_Y_017:99 0.736623833
100 inv_1_Y_017:100 0.736623833
101 inv_1_Y_017:101 0.736623833
102 inv_1_Y_017:102 0.736623833
103 inv_1_Y_017:103 1.10493575
104 inv_1_Y_017:104 0.736623833
105 inv_1_Y_017:105 0.736623833
106 inv_1_Y_017:106 1.10493575
107 inv_1_Y_017:107 0.736623833
108 inv_1_Y_017:108 0.736623833
109 inv_1_Y_017:109 0.368311917
110 inv_1_Y_017:110 0.736623833
111 inv_1_Y_017:111 0.736623833
112 inv_1_Y_017:112 0.368311917
113 inv_1_Y_017:113 0.736623833
114 inv_1_Y_017:114 0.736623833
115 inv_1_Y_017:115 1.10493575
116 inv_1_Y_017:116 0.736623833
117 inv_1_Y_017:117 0.736623833
118 inv_1_Y_017:118 0.368311917
119 inv_1_Y_017:119 0.736623833
120 inv_1_Y_017:120 0.736623833
121 inv_1_Y_017:121 0.368311917
*RES
1 u0:Y inv_1_Y_017:1 0
2 inv_1_Y_017:1 inv_1_Y_017:2 8.44396598
3 inv_1_Y_017:2 inv_1_Y_017:3 8.44396598
4 inv_1_Y_017:3 inv_1_Y_017:4 8.44396598
5 inv_1_Y_017:4 inv_1_Y_017:5 8.44396598
6 inv_1_Y_017:5 inv_1_Y_017:6 8.44396598
7 inv_1_Y_017:6 inv_1_Y_017:7 8.44396598
8 inv_1_Y_017:7 inv_1_Y_017:8 8.44396598
9 inv_1_Y_017:8 inv_1_Y_017:9 8.44396598
10 inv_1_Y_017:9 inv_1_Y_017:10 8.44396598
11 inv_1_Y_017:10 inv_1_Y_017:11 8.44396598
12 inv_1_Y_017:11 inv_1_Y_017:12 8.44396598
13 inv_1_Y_017:12 inv_1_Y_017:13 8.44396598
14 inv_1_Y_017:13 inv_1_Y_017:14 8.44396598
15 inv_1_Y_017:14 inv_1_Y_017:15 8.44396598
16 inv_1_Y_017:15 inv_1_Y_017:16 8.44396598
17 inv_1_Y_017:16 inv_1_Y_017:17 8.44396598
18 inv_1_Y_017:17 inv_1_Y_017:18 8.44396598
19 inv_1_Y_017:18 inv_1_Y_017:19 8.44396598
20 inv_1_Y_017:19 inv_1_Y_017:20 8.44396598
21 inv_1_Y_017:20 inv_1_Y_017:21 8.44396598
22 inv_1_Y_017:21 inv_1_Y_017:22 8.44396598
23 inv_1_Y_017:22 inv_1_Y_017:23 8.44396598
24 inv_1_Y_017:23 inv_1_Y_017:24 8.44396598
25 inv_1_Y_017:24 inv_1_Y_017:25 8.44396598
26 inv_1_Y_017:25 inv_1_Y_017:26 8.44396598
27 inv_1_Y_017:26 inv_1_Y_017:27 8.44396598
28 inv_1_Y_017:27 inv_1_Y_017:28 8.44396598
29 inv_1_Y_017:28 inv_1_Y_017:29 8.44396598
30 inv_1_Y_017:29 inv_1_Y_017:30 8.44396598
31 inv_1_Y_017:30 inv_1_Y_017:31 8.44396598
32 inv_1_Y_017:31 u1:A 0
33 inv_1_Y_017:28 inv_1_Y_017:32 8.44396598
34 inv_1_Y_017:32 inv_1_Y_017:33 8.44396598
35 inv_1_Y_017:33 inv_1_Y_017:34 8.44396598
36 inv_1_Y_017:34 u2:C 0
37 inv_1_Y_017:25 inv_1_Y_017:35 8.44396598
38 inv_1_Y_017:35 inv_1_Y_017:36 8.44396598
39 inv_1_Y_017:36 inv_1_Y_017:37 8.44396598
40 inv_1_Y_017:37 inv_1_Y_017:38 8.44396598
41 inv_1_Y_017:38 inv_1_Y_017:39 8.44396598
42 inv_1_Y_017:39 inv_1_Y_017:40 8.44396598
43 inv_1_Y_017:40 u3:B 0
44 inv_1_Y_017:37 inv_1_Y_017:41 8.44396598
45 inv_1_Y_017:41 inv_1_Y_017:42 8.44396598
46 inv_1_Y_017:42 inv_1_Y_017:43 8.44396598
47 inv_1_Y_017:43 u4:A 0
48 inv_1_Y_017:19 inv_1_Y_017:44 8.44396598
49 inv_1_Y_017:44 inv_1_Y_017:45 8.44396598
50 inv_1_Y_017:45 inv_1_Y_017:46 8.44396598
51 inv_1_Y_017:46 inv_1_Y_017:47 8.44396598
52 inv_1_Y_017:47 inv_1_Y_017:48 8.44396598
53 inv_1_Y_017:48 inv_1_Y_017:49 8.44396598
54 inv_1_Y_017:49 inv_1_Y_017:50 8.44396598
55 inv_1_Y_017:50 inv_1_Y_017:51 8.44396598
56 inv_1_Y_017:51 inv_1_Y_017:52 8.44396598
57 inv_1_Y_017:52 inv_1_Y_017:53 8.44396598
58 inv_1_Y_017:53 inv_1_Y_017:54 8.44396598
59 inv_1_Y_017:54 inv_1_Y_017:55 8.44396598
60 inv_1_Y_017:55 u5:A 0
61 inv_1_Y_017:52 inv_1_Y_017:56 8.44396598
62 inv_1_Y_017:56 inv_1_Y_017:57 8.44396598
63 inv_1_Y_017:57 inv_1_Y_017:58 8.44396598
64 inv_1_Y_017:58 u6:A 0
65 inv_1_Y_017:49 inv_1_Y_017:59 8.44396598
66 inv_1_Y_017:59 inv_1_Y_017:60 8.44396598
67 inv_1_Y_017:60 inv_1_Y_017:61 8.44396598
68 inv_1_Y_017:61 inv_1_Y_017:62 8.44396598
69 inv_1_Y_017:62 inv_1_Y_017:63 8.44396598
70 inv_1_Y_017:63 inv_1_Y_017:64 8.44396598
71 inv_1_Y_017:64 u7:B 0
72 inv_1_Y_017:61 inv_1_Y_017:65 8.44396598
73 inv_1_Y_017:65 inv_1_Y_017:66 8.44396598
74 inv_1_Y_017:66 inv_1_Y_017:67 8.44396598
75 inv_1_Y_017:67 u8:C 0
76 inv_1_Y_017:13 inv_1_Y_017:68 8.44396598
77 inv_1_Y_017:68 inv_1_Y_017:69 8.44396598
78 inv_1_Y_017:69 inv_1_Y_017:70 8.44396598
79 inv_1_Y_017:70 inv_1_Y_017:71 8.44396598
80 inv_1_Y_017:71 inv_1_Y_017:72 8.44396598
81 inv_1_Y_017:72 inv_1_Y_017:73 8.44396598
82 inv_1_Y_017:73 inv_1_Y_017:74 8.44396598
83 inv_1_Y_017:74 inv_1_Y_017:75 8.44396598
84 inv_1_Y_017:75 inv_1_Y_017:76 8.44396598
85 inv_1_Y_017:76 inv_1_Y_017:77 8.44396598
86 inv_1_Y_017:77 inv_1_Y_017:78 8.44396598
87 inv_1_Y_017:78 inv_1_Y_017:79 8.44396598
88 inv_1_Y_017:79 inv_1_Y_017:80 8.44396598
89 inv_1_Y_017:80 inv_1_Y_017:81 8.44396598
90 inv_1_Y_017:81 inv_1_Y_017:82 8.44396598
91 inv_1_Y_017:82 inv_1_Y_017:83 8.44396598
92 inv_1_Y_017:83 inv_1_Y_017:84 8.44396598
93 inv_1_Y_017:84 inv_1_Y_017:85 8.44396598
94 inv_1_Y_017:85 u9:A 0
95 inv_1_Y_017:82 inv_1_Y_017:86 8.44396598
96 inv_1_Y_017:86 inv_1_Y_017:87 8.44396598
97 inv_1_Y_017:87 inv_1_Y_017:88 8.44396598
98 inv_1_Y_017:88 u10:A 0
99 inv_1_Y_017:79 inv_1_Y_017:89 8.44396598
100 inv_1_Y_017:89 inv_1_Y_017:90 8.44396598
101 inv_1_Y_017:90 inv_1_Y_017:91 8.44396598
102 inv_1_Y_017:91 inv_1_Y_017:92 8.44396598
103 inv_1_Y_017:92 inv_1_Y_017:93 8.44396598
104 inv_1_Y_017:93 inv_1_Y_017:94 8.44396598
105 inv_1_Y_017:94 u11:A 0
106 inv_1_Y_017:91 inv_1_Y_017:95 8.44396598
107 inv_1_Y_017:95 inv_1_Y_017:96 8.44396598
108 inv_1_Y_017:96 inv_1_Y_017:97 8.44396598
109 inv_1_Y_017:97 u12:B 0
110 inv_1_Y_017:73 inv_1_Y_017:98 8.44396598
111 inv_1_Y_017:98 inv_1_Y_017:99 8.44396598
112 inv_1_Y_017:99 inv_1_Y_017:100 8.44396598
113 inv_1_Y_017:100 inv_1_Y_017:101 8.44396598
114 inv_1_Y_017:101 inv_1_Y_017:102 8.44396598
115 inv_1_Y_017:102 inv_1_Y_017:103 8.44396598
116 inv_1_Y_017:103 inv_1_Y_017:104 8.44396598
117 inv_1_Y_017:104 inv_1_Y_017:105 8.44396598
118 inv_1_Y_017:105 inv_1_Y_017:106 8.44396598
119 inv_1_Y_017:106 inv_1_Y_017:107 8.44396598
120 inv_1_Y_017:107 inv_1_Y_017:108 8.44396598
121 inv_1_Y_017:108 inv_1_Y_017:109 8.44396598
122 inv_1_Y_017:109 u13:A 0
123 inv_1_Y_017:106 inv_1_Y_017:110 8.44396598
124 inv_1_Y_017:110 inv_1_Y_017:111 8.44396598
125 inv_1_Y_017:111 inv_1_Y_017:112 8.44396598
126 inv_1_Y_017:112 u14:B 0
127 inv_1_Y_017:103 inv_1_Y_017:113 8.44396598
128 inv_1_Y_017:113 inv_1_Y_017:114 8.44396598
129 inv_1_Y_017:114 inv_1_Y_017:115 8.44396598
130 inv_1_Y_017:115 inv_1_Y_017:116 8.44396598
131 inv_1_Y_017:116 inv_1_Y_017:117 8.44396598
132 inv_1_Y_017:117 inv_1_Y_017:118 8.44396598
133 inv_1_Y_017:118 u15:B 0
134 inv_1_Y_017:115 inv_1_Y_017:119 8.44396598
135 inv_1_Y_017:119 inv_1_Y_017:120 8.44396598
136 inv_1_Y_017:120 inv_1_Y_017:121 8.44396598
137 inv_1_Y_017:121 u16:B 0
*END
