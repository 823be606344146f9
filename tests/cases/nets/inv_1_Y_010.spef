// Written by abceff nets -seed 1
// Case net inv_1_Y_010: inv_1 Y driving a htree of fanout 8 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "inv_1_Y_010"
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

*D_NET inv_1_Y_010 97.4116732
*CONN
*I u0:Y O *D sky130_fd_sc_hd__inv_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__nand2_1
*I u3:B I *D sky130_fd_sc_hd__nand3_1
*I u4:C I *D sky130_fd_sc_hd__nand3_1
*I u5:B I *D sky130_fd_sc_hd__nand2_1
*I u6:B I *D sky130_fd_sc_hd__xnor2_1
*I u7:B I *D sky130_fd_sc_hd__nand2_1
*I u8:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 inv_1_Y_010:1 0.427244181
2 inv_1_Y_010:2 0.854488362
3 inv_1_Y_010:3 0.854488362
4 inv_1_Y_010:4 0.854488362
5 inv_1_Y_010:5 0.854488362
6 inv_1_Y_010:6 0.854488362
7 inv_1_Y_010:7 0.854488362
8 inv_1_Y_010:8 0.854488362
9 inv_1_Y_010:9 0.854488362
10 inv_1_Y_010:10 0.854488362
11 inv_1_Y_010:11 0.854488362
12 inv_1_Y_010:12 0.854488362
13 inv_1_Y_010:13 0.854488362
14 inv_1_Y_010:14 0.854488362
15 inv_1_Y_010:15 0.854488362
16 inv_1_Y_010:16 0.854488362
17 inv_1_Y_010:17 0.854488362
18 inv_1_Y_010:18 0.854488362
19 inv_1_Y_010:19 0.854488362
20 inv_1_Y_010:20 1.23900812
21 inv_1_Y_010:21 0.811763944
22 inv_1_Y_010:22 0.811763944
23 inv_1_Y_010:23 0.811763944
24 inv_1_Y_010:24 0.811763944
25 inv_1_Y_010:25 0.811763944
26 inv_1_Y_010:26 0.811763944
27 inv_1_Y_010:27 0.811763944
28 inv_1_Y_010:28 0.811763944
29 inv_1_Y_010:29 0.811763944
30 inv_1_Y_010:30 1.21764592
31 inv_1_Y_010:31 0.811763944
32 inv_1_Y_010:32 0.811763944
33 inv_1_Y_010:33 0.811763944
34 inv_1_Y_010:34 0.811763944
35 inv_1_Y_010:35 0.811763944
36 inv_1_Y_010:36 0.811763944
37 inv_1_Y_010:37 0.811763944
38 inv_1_Y_010:38 0.811763944
39 inv_1_Y_010:39 0.811763944
40 inv_1_Y_010:40 1.21764592
41 inv_1_Y_010:41 0.811763944
42 inv_1_Y_010:42 0.811763944
43 inv_1_Y_010:43 0.811763944
44 inv_1_Y_010:44 0.811763944
45 inv_1_Y_010:45 0.405881972
46 inv_1_Y_010:46 0.811763944
47 inv_1_Y_010:47 0.811763944
48 inv_1_Y_010:48 0.811763944
49 inv_1_Y_010:49 0.811763944
50 inv_1_Y_010:50 0.405881972
51 inv_1_Y_010:51 0.811763944
52 inv_1_Y_010:52 0.811763944
53 inv_1_Y_010:53 0.811763944
54 inv_1_Y_010:54 0.811763944
55 inv_1_Y_010:55 0.811763944
56 inv_1_Y_010:56 0.811763944
57 inv_1_Y_010:57 0.811763944
58 inv_1_Y_010:58 0.811763944
59 inv_1_Y_010:59 0.811763944
60 inv_1_Y_010:60 1.21764592
61 inv_1_Y_010:61 0.811763944
62 inv_1_Y_010:62 0.811763944
63 inv_1_Y_010:63 0.811763944
64 inv_1_Y_010:64 0.811763944
65 inv_1_Y_010:65 0.405881972
66 inv_1_Y_010:66 0.811763944
67 inv_1_Y_010:67 0.811763944
68 inv_1_Y_010:68 0.811763944
69 inv_1_Y_010:69 0.811763944
70 inv_1_Y_010:70 0.405881972
71 inv_1_Y_010:71 0.811763944
72 inv_1_Y_010:72 0.811763944
73 inv_1_Y_010:73 0.811763944
74 inv_1_Y_010:74 0.811763944
75 inv_1_Y_010:75 0.811763944
76 inv_1_Y_010:76 0.811763944
77 inv_1_Y_010:77 0.811763944
78 inv_1_Y_010:78 0.811763944
79 inv_1_Y_010:79 0.811763944
80 inv_1_Y_010:80 1.21764592
81 inv_1_Y_010:81 0.811763944
82 inv_1_Y_010:82 0.811763944
83 inv_1_Y_010:83 0.811763944
84 inv_1_Y_010:84 0.811763944
85 inv_1_Y_010:85 0.811763944
86 inv_1_Y_010:86 0.811763944
87 inv_1_Y_010:87 0.811763944
88 inv_1_Y_010:88 0.811763944
89 inv_1_Y_010:89 0.811763944
90 inv_1_Y_010:90 1.21764592
91 inv_1_Y_010:91 0.811763944
92 inv_1_Y_010:92 0.811763944
93 inv_1_Y_010:93 0.811763944
94 inv_1_Y_010:94 0.811763944
95 inv_1_Y_010:95 0.405881972
96 inv_1_Y_010:96 0.811763944
97 inv_1_Y_010:97 0.811763944
98 inv_1_Y_010:98 0.811763944
99 inv_1_Y_010:99 0.811763944
100 inv_1_Y_010:100 0.405881972
101 inv_1_Y_010:101 0.811763944
102 inv_1_Y_010:102 0.811763944
103 inv_1_Y_010:103 0.811763944
104 inv_1_Y_010:104 0.811763944
105 inv_1_Y_010:105 0.811763944
106 inv_1_Y_010:106 0.811763944
107 inv_1_Y_010:107 0.811763944
108 inv_1_Y_010:108 0.811763944
109 inv_1_Y_010:109 0.811763944
110 inv_1_Y_010:110 1.21764592
111 inv_1_Y_010:111 0.811763944
112 inv_1_Y_010:112 0.811763944
113 inv_1_Y_010:113 0.811763944
114 inv_1_Y_010:114 0.811763944
115 inv_1_Y_010:115 0.405881972
116 inv_1_Y_010:116 0.811763944
117 inv_1_Y_010:117 0.811763944
118 inv_1_Y_010:118 0.811763944
119 inv_1_Y_010:119 0.811763944
120 inv_1_Y_010:120 0.405881972
*RES
1 u0:Y inv_1_Y_010:1 0
2 inv_1_Y_010:1 inv_1_Y_010:2 733.766922
3 inv_1_Y_010:2 inv_1_Y_010:3 733.766922
4 inv_1_Y_010:3 inv_1_Y_010:4 733.766922
5 inv_1_Y_010:4 inv_1_Y_010:5 733.766922
6 inv_1_Y_010:5 inv_1_Y_010:6 733.766922
7 inv_1_Y_010:6 inv_1_Y_010:7 733.766922
8 inv_1_Y_010:7 inv_1_Y_010:8 733.766922
9 inv_1_Y_010:8 inv_1_Y_010:9 733.766922
10 inv_1_Y_010:9 inv_1_Y_010:10 733.766922
11 inv_1_Y_010:10 inv_1_Y_010:11 733.766922
12 inv_1_Y_010:11 inv_1_Y_010:12 733.766922
13 inv_1_Y_010:12 inv_1_Y_010:13 733.766922
14 inv_1_Y_010:13 inv_1_Y_010:14 733.766922
15 inv_1_Y_010:14 inv_1_Y_010:15 733.766922
16 inv_1_Y_010:15 inv_1_Y_010:16 733.766922
17 inv_1_Y_010:16 inv_1_Y_010:17 733.766922
18 inv_1_Y_010:17 inv_1_Y_010:18 733.766922
19 inv_1_Y_010:18 inv_1_Y_010:19 733.766922
20 inv_1_Y_010:19 inv_1_Y_010:20 733.766922
21 inv_1_Y_010:20 inv_1_Y_010:21 697.078576
22 inv_1_Y_010:21 inv_1_Y_010:22 697.078576
23 inv_1_Y_010:22 inv_1_Y_010:23 697.078576
24 inv_1_Y_010:23 inv_1_Y_010:24 697.078576
25 inv_1_Y_010:24 inv_1_Y_010:25 697.078576
26 inv_1_Y_010:25 inv_1_Y_010:26 697.078576
27 inv_1_Y_010:26 inv_1_Y_010:27 697.078576
28 inv_1_Y_010:27 inv_1_Y_010:28 697.078576
29 inv_1_Y_010:28 inv_1_Y_010:29 697.078576
30 inv_1_Y_010:29 inv_1_Y_010:30 697.078576
31 inv_1_Y_010:30 inv_1_Y_010:31 697.078576
32 inv_1_Y_010:31 inv_1_Y_010:32 697.078576
33 inv_1_Y_010:32 inv_1_Y_010:33 697.078576
34 inv_1_Y_010:33 inv_1_Y_010:34 697.078576
35 inv_1_Y_010:34 inv_1_Y_010:35 697.078576
36 inv_1_Y_010:35 inv_1_Y_010:36 697.078576
37 inv_1_Y_010:36 inv_1_Y_010:37 697.078576
38 inv_1_Y_010:37 inv_1_Y_010:38 697.078576
39 inv_1_Y_010:38 inv_1_Y_010:39 697.078576
40 inv_1_Y_010:39 inv_1_Y_010:40 697.078576
41 inv_1_Y_010:40 inv_1_Y_010:41 697.078576
42 inv_1_Y_010:41 inv_1_Y_010:42 697.078576
43 inv_1_Y_010:42 inv_1_Y_010:43 697.078576
44 inv_1_Y_010:43 inv_1_Y_010:44 697.078576
45 inv_1_Y_010:44 inv_1_Y_010:45 697.078576
46 inv_1_Y_010:45 u1:B 0
47 inv_1_Y_010:40 inv_1_Y_010:46 697.078576
48 inv_1_Y_010:46 inv_1_Y_010:47 697.078576
49 inv_1_Y_010:47 inv_1_Y_010:48 697.078576
50 inv_1_Y_010:48 inv_1_Y_010:49 697.078576
51 inv_1_Y_010:49 inv_1_Y_010:50 697.078576
52 inv_1_Y_010:50 u2:B 0
53 inv_1_Y_010:30 inv_1_Y_010:51 697.078576
54 inv_1_Y_010:51 inv_1_Y_010:52 697.078576
55 inv_1_Y_010:52 inv_1_Y_010:53 697.078576
56 inv_1_Y_010:53 inv_1_Y_010:54 697.078576
57 inv_1_Y_010:54 inv_1_Y_010:55 697.078576
58 inv_1_Y_010:55 inv_1_Y_010:56 697.078576
59 inv_1_Y_010:56 inv_1_Y_010:57 697.078576
60 inv_1_Y_010:57 inv_1_Y_010:58 697.078576
61 inv_1_Y_010:58 inv_1_Y_010:59 697.078576
62 inv_1_Y_010:59 inv_1_Y_010:60 697.078576
63 inv_1_Y_010:60 inv_1_Y_010:61 697.078576
64 inv_1_Y_010:61 inv_1_Y_010:62 697.078576
65 inv_1_Y_010:62 inv_1_Y_010:63 697.078576
66 inv_1_Y_010:63 inv_1_Y_010:64 697.078576
67 inv_1_Y_010:64 inv_1_Y_010:65 697.078576
68 inv_1_Y_010:65 u3:B 0
69 inv_1_Y_010:60 inv_1_Y_010:66 697.078576
70 inv_1_Y_010:66 inv_1_Y_010:67 697.078576
71 inv_1_Y_010:67 inv_1_Y_010:68 697.078576
72 inv_1_Y_010:68 inv_1_Y_010:69 697.078576
73 inv_1_Y_010:69 inv_1_Y_010:70 697.078576
74 inv_1_Y_010:70 u4:C 0
75 inv_1_Y_010:20 inv_1_Y_010:71 697.078576
76 inv_1_Y_010:71 inv_1_Y_010:72 697.078576
77 inv_1_Y_010:72 inv_1_Y_010:73 697.078576
78 inv_1_Y_010:73 inv_1_Y_010:74 697.078576
79 inv_1_Y_010:74 inv_1_Y_010:75 697.078576
80 inv_1_Y_010:75 inv_1_Y_010:76 697.078576
81 inv_1_Y_010:76 inv_1_Y_010:77 697.078576
82 inv_1_Y_010:77 inv_1_Y_010:78 697.078576
83 inv_1_Y_010:78 inv_1_Y_010:79 697.078576
84 inv_1_Y_010:79 inv_1_Y_010:80 697.078576
85 inv_1_Y_010:80 inv_1_Y_010:81 697.078576
86 inv_1_Y_010:81 inv_1_Y_010:82 697.078576
87 inv_1_Y_010:82 inv_1_Y_010:83 697.078576
88 inv_1_Y_010:83 inv_1_Y_010:84 697.078576
89 inv_1_Y_010:84 inv_1_Y_010:85 697.078576
90 inv_1_Y_010:85 inv_1_Y_010:86 697.078576
91 inv_1_Y_010:86 inv_1_Y_010:87 697.078576
92 inv_1_Y_010:87 inv_1_Y_010:88 697.078576
93 inv_1_Y_010:88 inv_1_Y_010:89 697.078576
94 inv_1_Y_010:89 inv_1_Y_010:90 697.078576
95 inv_1_Y_010:90 inv_1_Y_010:91 697.078576
96 inv_1_Y_010:91 inv_1_Y_010:92 697.078576
97 inv_1_Y_010:92 inv_1_Y_010:93 697.078576
98 inv_1_Y_010:93 inv_1_Y_010:94 697.078576
99 inv_1_Y_010:94 inv_1_Y_010:95 697.078576
100 inv_1_Y_010:95 u5:B 0
101 inv_1_Y_010:90 inv_1_Y_010:96 697.078576
102 inv_1_Y_010:96 inv_1_Y_010:97 697.078576
103 inv_1_Y_010:97 inv_1_Y_010:98 697.078576
104 inv_1_Y_010:98 inv_1_Y_010:99 697.078576
105 inv_1_Y_010:99 inv_1_Y_010:100 697.078576
106 inv_1_Y_010:100 u6:B 0
107 inv_1_Y_010:80 inv_1_Y_010:101 697.078576
108 inv_1_Y_010:101 inv_1_Y_010:102 697.078576
109 inv_1_Y_010:102 inv_1_Y_010:103 697.078576
110 inv_1_Y_010:103 inv_1_Y_010:104 697.078576
111 inv_1_Y_010:104 inv_1_Y_010:105 697.078576
112 inv_1_Y_010:105 inv_1_Y_010:106 697.078576
113 inv_1_Y_010:106 inv_1_Y_010:107 697.078576
114 inv_1_Y_010:107 inv_1_Y_010:108 697.078576
115 inv_1_Y_010:108 inv_1_Y_010:109 697.078576
116 inv_1_Y_010:109 inv_1_Y_010:110 697.078576
117 inv_1_Y_010:110 inv_1_Y_010:111 697.078576
118 inv_1_Y_010:111 inv_1_Y_010:112 697.078576
119 inv_1_Y_010:112 inv_1_Y_010:113 697.078576
120 inv_1_Y_010:113 inv_1_Y_010:114 697.078576
121 inv_1_Y_010:114 inv_1_Y_010:115 697.078576
122 inv_1_Y_010:115 u7:B 0
123 inv_1_Y_010:110 inv_1_Y_010:116 697.078576
124 inv_1_Y_010:116 inv_1_Y_010:117 697.078576
125 inv_1_Y_010:117 inv_1_Y_010:118 697.078576
126 inv_1_Y_010:118 inv_1_Y_010:119 697.078576
127 inv_1_Y_010:119 inv_1_Y_010:120 697.078576
128 inv_1_Y_010:120 u8:B 0
*END
