// Written by abceff nets -seed 1
// Case net inv_1_Y_003: inv_1 Y driving a comb of fanout 5 in met1
*SPEF "IEEE 1481-1998"
*DESIGN "inv_1_Y_003"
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

*D_NET inv_1_Y_003 99.4674152
*CONN
*I u0:Y O *D sky130_fd_sc_hd__inv_1
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*I u3:B I *D sky130_fd_sc_hd__nand2_1
*I u4:C I *D sky130_fd_sc_hd__nand3_1
*I u5:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 inv_1_Y_003:1 0.401888546
2 inv_1_Y_003:2 0.803777093
3 inv_1_Y_003:3 0.803777093
4 inv_1_Y_003:4 0.803777093
5 inv_1_Y_003:5 0.803777093
6 inv_1_Y_003:6 0.803777093
7 inv_1_Y_003:7 0.803777093
8 inv_1_Y_003:8 0.803777093
9 inv_1_Y_003:9 0.803777093
10 inv_1_Y_003:10 0.803777093
11 inv_1_Y_003:11 0.803777093
12 inv_1_Y_003:12 1.19848906
13 inv_1_Y_003:13 0.78942393
14 inv_1_Y_003:14 0.78942393
15 inv_1_Y_003:15 0.78942393
16 inv_1_Y_003:16 0.78942393
17 inv_1_Y_003:17 0.78942393
18 inv_1_Y_003:18 0.78942393
19 inv_1_Y_003:19 0.78942393
20 inv_1_Y_003:20 0.78942393
21 inv_1_Y_003:21 0.78942393
22 inv_1_Y_003:22 0.78942393
23 inv_1_Y_003:23 0.78942393
24 inv_1_Y_003:24 0.78942393
25 inv_1_Y_003:25 0.78942393
26 inv_1_Y_003:26 0.394711965
27 inv_1_Y_003:27 0.803777093
28 inv_1_Y_003:28 0.803777093
29 inv_1_Y_003:29 0.803777093
30 inv_1_Y_003:30 0.803777093
31 inv_1_Y_003:31 0.803777093
32 inv_1_Y_003:32 0.803777093
33 inv_1_Y_003:33 0.803777093
34 inv_1_Y_003:34 0.803777093
35 inv_1_Y_003:35 0.803777093
36 inv_1_Y_003:36 0.803777093
37 inv_1_Y_003:37 1.19848906
38 inv_1_Y_003:38 0.78942393
39 inv_1_Y_003:39 0.78942393
40 inv_1_Y_003:40 0.78942393
41 inv_1_Y_003:41 0.78942393
42 inv_1_Y_003:42 0.78942393
43 inv_1_Y_003:43 0.78942393
44 inv_1_Y_003:44 0.78942393
45 inv_1_Y_003:45 0.78942393
46 inv_1_Y_003:46 0.78942393
47 inv_1_Y_003:47 0.78942393
48 inv_1_Y_003:48 0.78942393
49 inv_1_Y_003:49 0.78942393
50 inv_1_Y_003:50 0.78942393
51 inv_1_Y_003:51 0.394711965
52 inv_1_Y_003:52 0.803777093
53 inv_1_Y_003:53 0.803777093
54 inv_1_Y_003:54 0.803777093
55 inv_1_Y_003:55 0.803777093
56 inv_1_Y_003:56 0.803777093
57 inv_1_Y_003:57 0.803777093
58 inv_1_Y_003:58 0.803777093
59 inv_1_Y_003:59 0.803777093
60 inv_1_Y_003:60 0.803777093
61 inv_1_Y_003:61 0.803777093
62 inv_1_Y_003:62 1.19848906
63 inv_1_Y_003:63 0.78942393
64 inv_1_Y_003:64 0.78942393
65 inv_1_Y_003:65 0.78942393
66 inv_1_Y_003:66 0.78942393
67 inv_1_Y_003:67 0.78942393
68 inv_1_Y_003:68 0.78942393
69 inv_1_Y_003:69 0.78942393
70 inv_1_Y_003:70 0.78942393
71 inv_1_Y_003:71 0.78942393
72 inv_1_Y_003:72 0.78942393
73 inv_1_Y_003:73 0.78942393
74 inv_1_Y_003:74 0.78942393
75 inv_1_Y_003:75 0.78942393
76 inv_1_Y_003:76 0.394711965
77 inv_1_Y_003:77 0.803777093
78 inv_1_Y_003:78 0.803777093
79 inv_1_Y_003:79 0.803777093
80 inv_1_Y_003:80 0.803777093
81 inv_1_Y_003:81 0.803777093
82 inv_1_Y_003:82 0.803777093
83 inv_1_Y_003:83 0.803777093
84 inv_1_Y_003:84 0.803777093
85 inv_1_Y_003:85 0.803777093
86 inv_1_Y_003:86 0.803777093
87 inv_1_Y_003:87 1.19848906
88 inv_1_Y_003:88 0.78942393
89 inv_1_Y_003:89 0.78942393
90 inv_1_Y_003:90 0.78942393
91 inv_1_Y_003:91 0.78942393
92 inv_1_Y_003:92 0.78942393
93 inv_1_Y_003:93 0.78942393
94 inv_1_Y_003:94 0.78942393
95 inv_1_Y_003:95 0.78942393
96 inv_1_Y_003:96 0.78942393
97 inv_1_Y_003:97 0.78942393
98 inv_1_Y_003:98 0.78942393
99 inv_1_Y_003:99 0.78942393
100 inv_1_Y_003:100 0.78942393
101 inv_1_Y_003:101 0.394711965
102 inv_1_Y_003:102 0.803777093
103 inv_1_Y_003:103 0.803777093
104 inv_1_Y_003:104 0.803777093
105 inv_1_Y_003:105 0.803777093
106 inv_1_Y_003:106 0.803777093
107 inv_1_Y_003:107 0.803777093
108 inv_1_Y_003:108 0.803777093
109 inv_1_Y_003:109 0.803777093
110 inv_1_Y_003:110 0.803777093
111 inv_1_Y_003:111 0.803777093
112 inv_1_Y_003:112 0.796600511
113 inv_1_Y_003:113 0.78942393
114 inv_1_Y_003:114 0.78942393
115 inv_1_Y_003:115 0.78942393
116 inv_1_Y_003:116 0.78942393
117 inv_1_Y_003:117 0.78942393
118 inv_1_Y_003:118 0.78942393
119 inv_1_Y_003:119 0.78942393
120 inv_1_Y_003:120 0.78942393
121 inv_1_Y_003:121 0.78942393
122 inv_1_Y_003:122 0.78942393
123 inv_1_Y_003:123 0.78942393
124 inv_1_Y_003:124 0.78942393
125 inv_1_Y_003:125 0.78942393
126 inv_1_Y_003:126 0.394711965
*RES
1 u0:Y inv_1_Y_003:1 0
2 inv_1_Y_003:1 inv_1_Y_003:2 8.46864427
3 inv_1_Y_003:2 inv_1_Y_003:3 8.46864427
4 inv_1_Y_003:3 inv_1_Y_003:4 8.46864427
5 inv_1_Y_003:4 inv_1_Y_003:5 8.46864427
6 inv_1_Y_003:5 inv_1_Y_003:6 8.46864427
7 inv_1_Y_003:6 inv_1_Y_003:7 8.46864427
8 inv_1_Y_003:7 inv_1_Y_003:8 8.46864427
9 inv_1_Y_003:8 inv_1_Y_003:9 8.46864427
10 inv_1_Y_003:9 inv_1_Y_003:10 8.46864427
11 inv_1_Y_003:10 inv_1_Y_003:11 8.46864427
12 inv_1_Y_003:11 inv_1_Y_003:12 8.46864427
13 inv_1_Y_003:12 inv_1_Y_003:13 8.31741848
14 inv_1_Y_003:13 inv_1_Y_003:14 8.31741848
15 inv_1_Y_003:14 inv_1_Y_003:15 8.31741848
16 inv_1_Y_003:15 inv_1_Y_003:16 8.31741848
17 inv_1_Y_003:16 inv_1_Y_003:17 8.31741848
18 inv_1_Y_003:17 inv_1_Y_003:18 8.31741848
19 inv_1_Y_003:18 inv_1_Y_003:19 8.31741848
20 inv_1_Y_003:19 inv_1_Y_003:20 8.31741848
21 inv_1_Y_003:20 inv_1_Y_003:21 8.31741848
22 inv_1_Y_003:21 inv_1_Y_003:22 8.31741848
23 inv_1_Y_003:22 inv_1_Y_003:23 8.31741848
24 inv_1_Y_003:23 inv_1_Y_003:24 8.31741848
25 inv_1_Y_003:24 inv_1_Y_003:25 8.31741848
26 inv_1_Y_003:25 inv_1_Y_003:26 8.31741848
27 inv_1_Y_003:26 u1:B 0
28 inv_1_Y_003:12 inv_1_Y_003:27 8.46864427
29 inv_1_Y_003:27 inv_1_Y_003:28 8.46864427
30 inv_1_Y_003:28 inv_1_Y_003:29 8.46864427
31 inv_1_Y_003:29 inv_1_Y_003:30 8.46864427
32 inv_1_Y_003:30 inv_1_Y_003:31 8.46864427
33 inv_1_Y_003:31 inv_1_Y_003:32 8.46864427
34 inv_1_Y_003:32 inv_1_Y_003:33 8.46864427
35 inv_1_Y_003:33 inv_1_Y_003:34 8.46864427
36 inv_1_Y_003:34 inv_1_Y_003:35 8.46864427
37 inv_1_Y_003:35 inv_1_Y_003:36 8.46864427
38 inv_1_Y_003:36 inv_1_Y_003:37 8.46864427
39 inv_1_Y_003:37 inv_1_Y_003:38 8.31741848
40 inv_1_Y_003:38 inv_1_Y_003:39 8.31741848
41 inv_1_Y_003:39 inv_1_Y_003:40 8.31741848
42 inv_1_Y_003:40 inv_1_Y_003:41 8.31741848
43 inv_1_Y_003:41 inv_1_Y_003:42 8.31741848
44 inv_1_Y_003:42 inv_1_Y_003:43 8.31741848
45 inv_1_Y_003:43 inv_1_Y_003:44 8.31741848
46 inv_1_Y_003:44 inv_1_Y_003:45 8.31741848
47 inv_1_Y_003:45 inv_1_Y_003:46 8.31741848
48 inv_1_Y_003:46 inv_1_Y_003:47 8.31741848
49 inv_1_Y_003:47 inv_1_Y_003:48 8.31741848
50 inv_1_Y_003:48 inv_1_Y_003:49 8.31741848
51 inv_1_Y_003:49 inv_1_Y_003:50 8.31741848
52 inv_1_Y_003:50 inv_1_Y_003:51 8.31741848
53 inv_1_Y_003:51 u2:A 0
54 inv_1_Y_003:37 inv_1_Y_003:52 8.46864427
55 inv_1_Y_003:52 inv_1_Y_003:53 8.46864427
56 inv_1_Y_003:53 inv_1_Y_003:54 8.46864427
57 inv_1_Y_003:54 inv_1_Y_003:55 8.46864427
58 inv_1_Y_003:55 inv_1_Y_003:56 8.46864427
59 inv_1_Y_003:56 inv_1_Y_003:57 8.46864427
60 inv_1_Y_003:57 inv_1_Y_003:58 8.46864427
61 inv_1_Y_003:58 inv_1_Y_003:59 8.46864427
62 inv_1_Y_003:59 inv_1_Y_003:60 8.46864427
63 inv_1_Y_003:60 inv_1_Y_003:61 8.46864427
64 inv_1_Y_003:61 inv_1_Y_003:62 8.46864427
65 inv_1_Y_003:62 inv_1_Y_003:63 8.31741848
66 inv_1_Y_003:63 inv_1_Y_003:64 8.31741848
67 inv_1_Y_003:64 inv_1_Y_003:65 8.31741848
68 inv_1_Y_003:65 inv_1_Y_003:66 8.31741848
69 inv_1_Y_003:66 inv_1_Y_003:67 8.31741848
70 inv_1_Y_003:67 inv_1_Y_003:68 8.31741848
71 inv_1_Y_003:68 inv_1_Y_003:69 8.31741848
72 inv_1_Y_003:69 inv_1_Y_003:70 8.31741848
73 inv_1_Y_003:70 inv_1_Y_003:71 8.31741848
74 inv_1_Y_003:71 inv_1_Y_003:72 8.31741848
75 inv_1_Y_003:72 inv_1_Y_003:73 8.31741848
76 inv_1_Y_003:73 inv_1_Y_003:74 8.31741848
77 inv_1_Y_003:74 inv_1_Y_003:75 8.31741848
78 inv_1_Y_003:75 inv_1_Y_003:76 8.31741848
79 inv_1_Y_003:76 u3:B 0
80 inv_1_Y_003:62 inv_1_Y_003:77 8.46864427
81 inv_1_Y_003:77 inv_1_Y_003:78 8.46864427
82 inv_1_Y_003:78 inv_1_Y_003:79 8.46864427
83 inv_1_Y_003:79 inv_1_Y_003:80 8.46864427
84 inv_1_Y_003:80 inv_1_Y_003:81 8.46864427
85 inv_1_Y_003:81 inv_1_Y_003:82 8.46864427
86 inv_1_Y_003:82 inv_1_Y_003:83 8.46864427
87 inv_1_Y_003:83 inv_1_Y_003:84 8.46864427
88 inv_1_Y_003:84 inv_1_Y_003:85 8.46864427
89 inv_1_Y_003:85 inv_1_Y_003:86 8.46864427
90 inv_1_Y_003:86 inv_1_Y_003:87 8.46864427
91 inv_1_Y_003:87 inv_1_Y_003:88 8.31741848
92 inv_1_Y_003:88 inv_1_Y_003:89 8.31741848
93 inv_1_Y_003:89 inv_1_Y_003:90 8.31741848
94 inv_1_Y_003:90 inv_1_Y_003:91 8.31741848
95 inv_1_Y_003:91 inv_1_Y_003:92 8.31741848
96 inv_1_Y_003:92 inv_1_Y_003:93 8.31741848
97 inv_1_Y_003:93 inv_1_Y_003:94 8.31741848
98 inv_1_Y_003:94 inv_1_Y_003:95 8.31741848
99 inv_1_Y_003:95 inv_1_Y_003:96 8.31741848
100 inv_1_Y_003:96 inv_1_Y_003:97 8.31741848
101 inv_1_Y_003:97 inv_1_Y_003:98 8.31741848
102 inv_1_Y_003:98 inv_1_Y_003:99 8.31741848
103 inv_1_Y_003:99 inv_1_Y_003:100 8.31741848
104 inv_1_Y_003:100 inv_1_Y_003:101 8.31741848
105 inv_1_Y_003:101 u4:C 0
106 inv_1_Y_003:87 inv_1_Y_003:102 8.46864427
107 inv_1_Y_003:102 inv_1_Y_003:103 8.46864427
108 inv_1_Y_003:103 inv_1_Y_003:104 8.46864427
109 inv_1_Y_003:104 inv_1_Y_003:105 8.46864427
110 inv_1_Y_003:105 inv_1_Y_003:106 8.46864427
111 inv_1_Y_003:106 inv_1_Y_003:107 8.46864427
112 inv_1_Y_003:107 inv_1_Y_003:108 8.46864427
113 inv_1_Y_003:108 inv_1_Y_003:109 8.46864427
114 inv_1_Y_003:109 inv_1_Y_003:110 8.46864427
115 inv_1_Y_003:110 inv_1_Y_003:111 8.46864427
116 inv_1_Y_003:111 inv_1_Y_003:112 8.46864427
117 inv_1_Y_003:112 inv_1_Y_003:113 8.31741848
118 inv_1_Y_003:113 inv_1_Y_003:114 8.31741848
119 inv_1_Y_003:114 inv_1_Y_003:115 8.31741848
120 inv_1_Y_003:115 inv_1_Y_003:116 8.31741848
121 inv_1_Y_003:116 inv_1_Y_003:117 8.31741848
122 inv_1_Y_003:117 inv_1_Y_003:118 8.31741848
123 inv_1_Y_003:118 inv_1_Y_003:119 8.31741848
124 inv_1_Y_003:119 inv_1_Y_003:120 8.31741848
125 inv_1_Y_003:120 inv_1_Y_003:121 8.31741848
126 inv_1_Y_003:121 inv_1_Y_003:122 8.31741848
127 inv_1_Y_003:122 inv_1_Y_003:123 8.31741848
128 inv_1_Y_003:123 inv_1_Y_003:124 8.31741848
129 inv_1_Y_003:124 inv_1_Y_003:125 8.31741848
130 inv_1_Y_003:125 inv_1_Y_003:126 8.31741848
131 inv_1_Y_003:126 u5:A 0
*END
