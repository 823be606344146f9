// Written by abceff nets -seed 1
// Case net fa_1_SUM_018: fa_1 SUM driving a comb of fanout 16 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_SUM_018"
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

*D_NET fa_1_SUM_018 98.2237863
*CONN
*I u0:SUM O *D sky130_fd_sc_hd__fa_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*I u2:B I *D sky130_fd_sc_hd__nand2_1
*I u3:A I *D sky130_fd_sc_hd__xnor2_1
*I u4:A I *D sky130_fd_sc_hd__nand3_1
*I u5:A I *D sky130_fd_sc_hd__xnor2_1
*I u6:B I *D sky130_fd_sc_hd__nand2_1
*I u7:A I *D sky130_fd_sc_hd__nand3_1
*I u8:B I *D sky130_fd_sc_hd__xnor2_1
*I u9:B I *D sky130_fd_sc_hd__nand2_1
*I u10:A I *D sky130_fd_sc_hd__xnor2_1
*I u11:A I *D sky130_fd_sc_hd__nand2_1
*I u12:A I *D sky130_fd_sc_hd__xnor2_1
*I u13:A I *D sky130_fd_sc_hd__nand2_1
*I u14:A I *D sky130_fd_sc_hd__nand2_1
*I u15:A I *D sky130_fd_sc_hd__xnor2_1
*I u16:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 fa_1_SUM_018:1 0.306949332
2 fa_1_SUM_018:2 0.613898665
3 fa_1_SUM_018:3 1.02316444
4 fa_1_SUM_018:4 0.818531553
5 fa_1_SUM_018:5 0.818531553
6 fa_1_SUM_018:6 0.818531553
7 fa_1_SUM_018:7 0.818531553
8 fa_1_SUM_018:8 0.818531553
9 fa_1_SUM_018:9 0.409265776
10 fa_1_SUM_018:10 0.613898665
11 fa_1_SUM_018:11 1.02316444
12 fa_1_SUM_018:12 0.818531553
13 fa_1_SUM_018:13 0.818531553
14 fa_1_SUM_018:14 0.818531553
15 fa_1_SUM_018:15 0.818531553
16 fa_1_SUM_018:16 0.818531553
17 fa_1_SUM_018:17 0.409265776
18 fa_1_SUM_018:18 0.613898665
19 fa_1_SUM_018:19 1.02316444
20 fa_1_SUM_018:20 0.818531553
21 fa_1_SUM_018:21 0.818531553
22 fa_1_SUM_018:22 0.818531553
23 fa_1_SUM_018:23 0.818531553
24 fa_1_SUM_018:24 0.818531553
25 fa_1_SUM_018:25 0.409265776
26 fa_1_SUM_018:26 0.613898665
27 fa_1_SUM_018:27 1.02316444
28 fa_1_SUM_018:28 0.818531553
29 fa_1_SUM_018:29 0.818531553
30 fa_1_SUM_018:30 0.818531553
31 fa_1_SUM_018:31 0.818531553
32 fa_1_SUM_018:32 0.818531553
33 fa_1_SUM_018:33 0.409265776
34 fa_1_SUM_018:34 0.613898665
35 fa_1_SUM_018:35 1.02316444
36 fa_1_SUM_018:36 0.818531553
37 fa_1_SUM_018:37 0.818531553
38 fa_1_SUM_018:38 0.818531553
39 fa_1_SUM_018:39 0.818531553
40 fa_1_SUM_018:40 0.818531553
41 fa_1_SUM_018:41 0.409265776
42 fa_1_SUM_018:42 0.613898665
43 fa_1_SUM_018:43 1.02316444
44 fa_1_SUM_018:44 0.818531553
45 fa_1_SUM_018:45 0.818531553
46 fa_1_SUM_018:46 0.818531553
47 fa_1_SUM_018:47 0.818531553
48 fa_1_SUM_018:48 0.818531553
49 fa_1_SUM_018:49 0.409265776
50 fa_1_SUM_018:50 0.613898665
51 fa_1_SUM_018:51 1.02316444
52 fa_1_SUM_018:52 0.818531553
53 fa_1_SUM_018:53 0.818531553
54 fa_1_SUM_018:54 0.818531553
55 fa_1_SUM_018:55 0.818531553
56 fa_1_SUM_018:56 0.818531553
57 fa_1_SUM_018:57 0.409265776
58 fa_1_SUM_018:58 0.613898665
59 fa_1_SUM_018:59 1.02316444
60 fa_1_SUM_018:60 0.818531553
61 fa_1_SUM_018:61 0.818531553
62 fa_1_SUM_018:62 0.818531553
63 fa_1_SUM_018:63 0.818531553
64 fa_1_SUM_018:64 0.818531553
65 fa_1_SUM_018:65 0.409265776
66 fa_1_SUM_018:66 0.613898665
67 fa_1_SUM_018:67 1.02316444
68 fa_1_SUM_018:68 0.818531553
69 fa_1_SUM_018:69 0.818531553
70 fa_1_SUM_018:70 0.818531553
71 fa_1_SUM_018:71 0.818531553
72 fa_1_SUM_018:72 0.818531553
73 fa_1_SUM_018:73 0.409265776
74 fa_1_SUM_018:74 0.613898665
75 fa_1_SUM_018:75 1.02316444
76 fa_1_SUM_018:76 0.818531553
77 fa_1_SUM_018:77 0.818531553
78 fa_1_SUM_018:78 0.818531553
79 fa_1_SUM_018:79 0.818531553
80 fa_1_SUM_018:80 0.818531553
81 fa_1_SUM_018:81 0.409265776
82 fa_1_SUM_018:82 0.613898665
83 fa_1_SUM_018:83 1.02316444
84 fa_1_SUM_018:84 0.818531553
85 fa_1_SUM_018:85 0.818531553
86 fa_1_SUM_018:86 0.818531553
87 fa_1_SUM_018:87 0.818531553
88 fa_1_SUM_018:88 0.818531553
89 fa_1_SUM_018:89 0.409265776
90 fa_1_SUM_018:90 0.613898665
91 fa_1_SUM_018:91 1.02316444
92 fa_1_SUM_018:92 0.818531553
93 fa_1_SUM_018:93 0.818531553
94 fa_1_SUM_018:94 0.818531553
95 fa_1_SUM_018:95 0.818531553
96 fa_1_SUM_018:96 0.818531553
97 fa_1_SUM_018:97 0.409265776
98 fa_1_SUM_018:98 0.613898665
99 fa_1_SUM_018:99 1.02316444
100 fa_1_SUM_018:100 0.818531553
101 fa_1_SUM_018:101 0.818531553
102 fa_1_SUM_018:102 0.818531553
103 fa_1_SUM_018:103 0.818531553
104 fa_1_SUM_018:104 0.818531553
105 fa_1_SUM_018:105 0.409265776
106 fa_1_SUM_018:106 0.613898665
107 fa_1_SUM_018:107 1.02316444
108 fa_1_SUM_018:108 0.818531553
109 fa_1_SUM_018:109 0.818531553
110 fa_1_SUM_018:110 0.818531553
111 fa_1_SUM_018:111 0.818531553
112 fa_1_SUM_018:112 0.818531553
113 fa_1_SUM_018:113 0.409265776
114 fa_1_SUM_018:114 0.613898665
115 fa_1_SUM_018:115 1.02316444
116 fa_1_SUM_018:116 0.818531553
117 fa_1_SUM_018:117 0.818531553
118 fa_1_SUM_018:118 0.818531553
119 fa_1_SUM_018:119 0.818531553
120 fa_1_SUM_018:120 0.818531553
121 fa_1_SUM_018:121 0.409265776
122 fa_1_SUM_018:122 0.613898665
123 fa_1_SUM_018:123 0.716215109
124 fa_1_SUM_018:124 0.818531553
125 fa_1_SUM_018:125 0.818531553
126 fa_1_SUM_018:126 0.818531553
127 fa_1_SUM_018:127 0.818531553
128 fa_1_SUM_018:128 0.818531553
129 fa_1_SUM_018:129 0.409265776
*RES
1 u0:SUM fa_1_SUM_018:1 0
2 fa_1_SUM_018:1 fa_1_SUM_018:2 527.167547
3 fa_1_SUM_018:2 fa_1_SUM_018:3 527.167547
4 fa_1_SUM_018:3 fa_1_SUM_018:4 702.890062
5 fa_1_SUM_018:4 fa_1_SUM_018:5 702.890062
6 fa_1_SUM_018:5 fa_1_SUM_018:6 702.890062
7 fa_1_SUM_018:6 fa_1_SUM_018:7 702.890062
8 fa_1_SUM_018:7 fa_1_SUM_018:8 702.890062
9 fa_1_SUM_018:8 fa_1_SUM_018:9 702.890062
10 fa_1_SUM_018:9 u1:A 0
11 fa_1_SUM_018:3 fa_1_SUM_018:10 527.167547
12 fa_1_SUM_018:10 fa_1_SUM_018:11 527.167547
13 fa_1_SUM_018:11 fa_1_SUM_018:12 702.890062
14 fa_1_SUM_018:12 fa_1_SUM_018:13 702.890062
15 fa_1_SUM_018:13 fa_1_SUM_018:14 702.890062
16 fa_1_SUM_018:14 fa_1_SUM_018:15 702.890062
17 fa_1_SUM_018:15 fa_1_SUM_018:16 702.890062
18 fa_1_SUM_018:16 fa_1_SUM_018:17 702.890062
19 fa_1_SUM_018:17 u2:B 0
20 fa_1_SUM_018:11 fa_1_SUM_018:18 527.167547
21 fa_1_SUM_018:18 fa_1_SUM_018:19 527.167547
22 fa_1_SUM_018:19 fa_1_SUM_018:20 702.890062
23 fa_1_SUM_018:20 fa_1_SUM_018:21 702.890062
24 fa_1_SUM_018:21 fa_1_SUM_018:22 702.890062
25 fa_1_SUM_018:22 fa_1_SUM_018:23 702.890062
26 fa_1_SUM_018:23 fa_1_SUM_018:24 702.890062
27 fa_1_SUM_018:24 fa_1_SUM_018:25 702.890062
28 fa_1_SUM_018:25 u3:A 0
29 fa_1_SUM_018:19 fa_1_SUM_018:26 527.167547
30 fa_1_SUM_018:26 fa_1_SUM_018:27 527.167547
31 fa_1_SUM_018:27 fa_1_SUM_018:28 702.890062
32 fa_1_SUM_018:28 fa_1_SUM_018:29 702.890062
33 fa_1_SUM_018:29 fa_1_SUM_018:30 702.890062
34 fa_1_SUM_018:30 fa_1_SUM_018:31 702.890062
35 fa_1_SUM_018:31 fa_1_SUM_018:32 702.890062
36 fa_1_SUM_018:32 fa_1_SUM_018:33 702.890062
37 fa_1_SUM_018:33 u4:A 0
38 fa_1_SUM_018:27 fa_1_SUM_018:34 527.167547
39 fa_1_SUM_018:34 fa_1_SUM_018:35 527.167547
40 fa_1_SUM_018:35 fa_1_SUM_018:36 702.890062
41 fa_1_SUM_018:36 fa_1_SUM_018:37 702.890062
42 fa_1_SUM_018:37 fa_1_SUM_018:38 702.890062
43 fa_1_SUM_018:38 fa_1_SUM_018:39 702.890062
44 fa_1_SUM_018:39 fa_1_SUM_018:40 702.890062
45 fa_1_SUM_018:40 fa_1_SUM_018:41 702.890062
46 fa_1_SUM_018:41 u5:A 0
47 fa_1_SUM_018:35 fa_1_SUM_018:42 527.167547
48 fa_1_SUM_018:42 fa_1_SUM_018:43 527.167547
49 fa_1_SUM_018:43 fa_1_SUM_018:44 702.890062
50 fa_1_SUM_018:44 fa_1_SUM_018:45 702.890062
51 fa_1_SUM_018:45 fa_1_SUM_018:46 702.890062
52 fa_1_SUM_018:46 fa_1_SUM_018:47 702.890062
53 fa_1_SUM_018:47 fa_1_SUM_018:48 702.890062
54 fa_1_SUM_018:48 fa_1_SUM_018:49 702.890062
55 fa_1_SUM_018:49 u6:B 0
56 fa_1_SUM_018:43 fa_1_SUM_018:50 527.167547
57 fa_1_SUM_018:50 fa_1_SUM_018:51 527.167547
58 fa_1_SUM_018:51 fa_1_SUM_018:52 702.890062
59 fa_1_SUM_018:52 fa_1_SUM_018:53 702.890062
60 fa_1_SUM_018:53 fa_1_SUM_018:54 702.890062
61 fa_1_SUM_018:54 fa_1_SUM_018:55 702.890062
62 fa_1_SUM_018:55 fa_1_SUM_018:56 702.890062
63 fa_1_SUM_018:56 fa_1_SUM_018:57 702.890062
64 fa_1_SUM_018:57 u7:A 0
65 fa_1_SUM_018:51 fa_1_SUM_018:58 527.167547
66 fa_1_SUM_018:58 fa_1_SUM_018:59 527.167547
67 fa_1_SUM_018:59 fa_1_SUM_018:60 702.890062
68 fa_1_SUM_018:60 fa_1_SUM_018:61 702.890062
69 fa_1_SUM_018:61 fa_1_SUM_018:62 702.890062
70 fa_1_SUM_018:62 fa_1_SUM_018:63 702.890062
71 fa_1_SUM_018:63 fa_1_SUM_018:64 702.890062
72 fa_1_SUM_018:64 fa_1_SUM_018:65 702.890062
73 fa_1_SUM_018:65 u8:B 0
74 fa_1_SUM_018:59 fa_1_SUM_018:66 527.167547
75 fa_1_SUM_018:66 fa_1_SUM_018:67 527.167547
76 fa_1_SUM_018:67 fa_1_SUM_018:68 702.890062
77 fa_1_SUM_018:68 fa_1_SUM_018:69 702.890062
78 fa_1_SUM_018:69 fa_1_SUM_018:70 702.890062
79 fa_1_SUM_018:70 fa_1_SUM_018:71 702.890062
80 fa_1_SUM_018:71 fa_1_SUM_018:72 702.890062
81 fa_1_SUM_018:72 fa_1_SUM_018:73 702.890062
82 fa_1_SUM_018:73 u9:B 0
83 fa_1_SUM_018:67 fa_1_SUM_018:74 527.167547
84 fa_1_SUM_018:74 fa_1_SUM_018:75 527.167547
85 fa_1_SUM_018:75 fa_1_SUM_018:76 702.890062
86 fa_1_SUM_018:76 fa_1_SUM_018:77 702.890062
87 fa_1_SUM_018:77 fa_1_SUM_018:78 702.890062
88 fa_1_SUM_018:78 fa_1_SUM_018:79 702.890062
89 fa_1_SUM_018:79 fa_1_SUM_018:80 702.890062
90 fa_1_SUM_018:80 fa_1_SUM_018:81 702.890062
91 fa_1_SUM_018:81 u10:A 0
92 fa_1_SUM_018:75 fa_1_SUM_018:82 527.167547
93 fa_1_SUM_018:82 fa_1_SUM_018:83 527.167547
94 fa_1_SUM_018:83 fa_1_SUM_018:84 702.890062
95 fa_1_SUM_018:84 fa_1_SUM_018:85 702.890062
96 fa_1_SUM_018:85 fa_1_SUM_018:86 702.890062
97 fa_1_SUM_018:86 fa_1_SUM_018:87 702.890062
98 fa_1_SUM_018:87 fa_1_SUM_018:88 702.890062
99 fa_1_SUM_018:88 fa_1_SUM_018:89 702.890062
100 fa_1_SUM_018:89 u11:A 0
101 fa_1_SUM_018:83 fa_1_SUM_018:90 527.167547
102 fa_1_SUM_018:90 fa_1_SUM_018:91 527.167547
103 fa_1_SUM_018:91 fa_1_SUM_018:92 702.890062
104 fa_1_SUM_018:92 fa_1_SUM_018:93 702.890062
105 fa_1_SUM_018:93 fa_1_SUM_018:94 702.890062
106 fa_1_SUM_018:94 fa_1_SUM_018:95 702.890062
107 fa_1_SUM_018:95 fa_1_SUM_018:96 702.890062
108 fa_1_SUM_018:96 fa_1_SUM_018:97 702.890062
109 fa_1_SUM_018:97 u12:A 0
110 fa_1_SUM_018:91 fa_1_SUM_018:98 527.167547
111 fa_1_SUM_018:98 fa_1_SUM_018:99 527.167547
112 fa_1_SUM_018:99 fa_1_SUM_018:100 702.890062
113 fa_1_SUM_018:100 fa_1_SUM_018:101 702.890062
114 fa_1_SUM_018:101 fa_1_SUM_018:102 702.890062
115 fa_1_SUM_018:102 fa_1_SUM_018:103 702.890062
116 fa_1_SUM_018:103 fa_1_SUM_018:104 702.890062
117 fa_1_SUM_018:104 fa_1_SUM_018:105 702.890062
118 fa_1_SUM_018:105 u13:A 0
119 fa_1_SUM_018:99 fa_1_SUM_018:106 527.167547
120 fa_1_SUM_018:106 fa_1_SUM_018:107 527.167547
121 fa_1_SUM_018:107 fa_1_SUM_018:108 702.890062
122 fa_1_SUM_018:108 fa_1_SUM_018:109 702.890062
123 fa_1_SUM_018:109 fa_1_SUM_018:110 702.890062
124 fa_1_SUM_018:110 fa_1_SUM_018:111 702.890062
125 fa_1_SUM_018:111 fa_1_SUM_018:112 702.890062
126 fa_1_SUM_018:112 fa_1_SUM_018:113 702.890062
127 fa_1_SUM_018:113 u14:A 0
128 fa_1_SUM_018:107 fa_1_SUM_018:114 527.167547
129 fa_1_SUM_018:114 fa_1_SUM_018:115 527.167547
130 fa_1_SUM_018:115 fa_1_SUM_018:116 702.890062
131 fa_1_SUM_018:116 fa_1_SUM_018:117 702.890062
132 fa_1_SUM_018:117 fa_1_SUM_018:118 702.890062
133 fa_1_SUM_018:118 fa_1_SUM_018:119 702.890062
134 fa_1_SUM_018:119 fa_1_SUM_018:120 702.890062
135 fa_1_SUM_018:120 fa_1_SUM_018:121 702.890062
136 fa_1_SUM_018:121 u15:A 0
137 fa_1_SUM_018:115 fa_1_SUM_018:122 527.167547
138 fa_1_SUM_018:122 fa_1_SUM_018:123 527.167547
139 fa_1_SUM_018:123 fa_1_SUM_018:124 702.890062
140 fa_1_SUM_018:124 fa_1_SUM_018:125 702.890062
141 fa_1_SUM_018:125 fa_1_SUM_018:126 702.890062
142 fa_1_SUM_018:126 fa_1_SUM_018:127 702.890062
143 fa_1_SUM_018:127 fa_1_SUM_018:128 702.890062
144 fa_1_SUM_018:128 fa_1_SUM_018:129 702.890062
145 fa_1_SUM_018:129 u16:A 0
*END
