// Written by abceff nets -seed 1
// Case net mux2i_4_Y_009: mux2i_4 Y driving a comb of fanout 16 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "mux2i_4_Y_009"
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

*D_NET mux2i_4_Y_009 109.136411
*CONN
*I u0:Y O *D sky130_fd_sc_hd__mux2i_4
*I u1:B I *D sky130_fd_sc_hd__nand3_1
*I u2:B I *D sky130_fd_sc_hd__nand2_1
*I u3:B I *D sky130_fd_sc_hd__nand2_1
*I u4:B I *D sky130_fd_sc_hd__xnor2_1
*I u5:A I *D sky130_fd_sc_hd__nand2_1
*I u6:B I *D sky130_fd_sc_hd__xnor2_1
*I u7:A I *D sky130_fd_sc_hd__xnor2_1
*I u8:B I *D sky130_fd_sc_hd__xnor2_1
*I u9:A I *D sky130_fd_sc_hd__nand2_1
*I u10:A I *D sky130_fd_sc_hd__xnor2_1
*I u11:B I *D sky130_fd_sc_hd__xnor2_1
*I u12:B I *D sky130_fd_sc_hd__xnor2_1
*I u13:A I *D sky130_fd_sc_hd__xnor2_1
*I u14:B I *D sky130_fd_sc_hd__xnor2_1
*I u15:A I *D sky130_fd_sc_hd__nand2_1
*I u16:A I *D sky130_fd_sc_hd__nand3_1
*CAP
1 mux2i_4_Y_009:1 0.341051284
2 mux2i_4_Y_009:2 0.682102568
3 mux2i_4_Y_009:3 1.07187546
4 mux2i_4_Y_009:4 0.779545792
5 mux2i_4_Y_009:5 0.779545792
6 mux2i_4_Y_009:6 0.779545792
7 mux2i_4_Y_009:7 0.779545792
8 mux2i_4_Y_009:8 0.779545792
9 mux2i_4_Y_009:9 0.779545792
10 mux2i_4_Y_009:10 0.389772896
11 mux2i_4_Y_009:11 0.682102568
12 mux2i_4_Y_009:12 1.07187546
13 mux2i_4_Y_009:13 0.779545792
14 mux2i_4_Y_009:14 0.779545792
15 mux2i_4_Y_009:15 0.779545792
16 mux2i_4_Y_009:16 0.779545792
17 mux2i_4_Y_009:17 0.779545792
18 mux2i_4_Y_009:18 0.779545792
19 mux2i_4_Y_009:19 0.389772896
20 mux2i_4_Y_009:20 0.682102568
21 mux2i_4_Y_009:21 1.07187546
22 mux2i_4_Y_009:22 0.779545792
23 mux2i_4_Y_009:23 0.779545792
24 mux2i_4_Y_009:24 0.779545792
25 mux2i_4_Y_009:25 0.779545792
26 mux2i_4_Y_009:26 0.779545792
27 mux2i_4_Y_009:27 0.779545792
28 mux2i_4_Y_009:28 0.389772896
29 mux2i_4_Y_009:29 0.682102568
30 mux2i_4_Y_009:30 1.07187546
31 mux2i_4_Y_009:31 0.779545792
32 mux2i_4_Y_009:32 0.779545792
33 mux2i_4_Y_009:33 0.779545792
34 mux2i_4_Y_009:34 0.779545792
35 mux2i_4_Y_009:35 0.779545792
36 mux2i_4_Y_009:36 0.779545792
37 mux2i_4_Y_009:37 0.389772896
38 mux2i_4_Y_009:38 0.682102568
39 mux2i_4_Y_009:39 1.07187546
40 mux2i_4_Y_009:40 0.779545792
41 mux2i_4_Y_009:41 0.779545792
42 mux2i_4_Y_009:42 0.779545792
43 mux2i_4_Y_009:43 0.779545792
44 mux2i_4_Y_009:44 0.779545792
45 mux2i_4_Y_009:45 0.779545792
46 mux2i_4_Y_009:46 0.389772896
47 mux2i_4_Y_009:47 0.682102568
48 mux2i_4_Y_009:48 1.07187546
49 mux2i_4_Y_009:49 0.779545792
50 mux2i_4_Y_009:50 0.779545792
51 mux2i_4_Y_009:51 0.779545792
52 mux2i_4_Y_009:52 0.779545792
53 mux2i_4_Y_009:53 0.779545792
54 mux2i_4_Y_009:54 0.779545792
55 mux2i_4_Y_009:55 0.389772896
56 mux2i_4_Y_009:56 0.682102568
57 mux2i_4_Y_009:57 1.07187546
58 mux2i_4_Y_009:58 0.779545792
59 mux2i_4_Y_009:59 0.779545792
60 mux2i_4_Y_009:60 0.779545792
61 mux2i_4_Y_009:61 0.779545792
62 mux2i_4_Y_009:62 0.779545792
63 mux2i_4_Y_009:63 0.779545792
64 mux2i_4_Y_009:64 0.389772896
65 mux2i_4_Y_009:65 0.682102568
66 mux2i_4_Y_009:66 1.07187546
67 mux2i_4_Y_009:67 0.779545792
68 mux2i_4_Y_009:68 0.779545792
69 mux2i_4_Y_009:69 0.779545792
70 mux2i_4_Y_009:70 0.779545792
71 mux2i_4_Y_009:71 0.779545792
72 mux2i_4_Y_009:72 0.779545792
73 mux2i_4_Y_009:73 0.389772896
74 mux2i_4_Y_009:74 0.682102568
75 mux2i_4_Y_009:75 1.07187546
76 mux2i_4_Y_009:76 0.779545792
77 mux2i_4_Y_009:77 0.779545792
78 mux2i_4_Y_009:78 0.779545792
79 mux2i_4_Y_009:79 0.779545792
80 mux2i_4_Y_009:80 0.779545792
81 mux2i_4_Y_009:81 0.779545792
82 mux2i_4_Y_009:82 0.389772896
83 mux2i_4_Y_009:83 0.682102568
84 mux2i_4_Y_009:84 1.07187546
85 mux2i_4_Y_009:85 0.779545792
86 mux2i_4_Y_009:86 0.779545792
87 mux2i_4_Y_009:87 0.779545792
88 mux2i_4_Y_009:88 0.779545792
89 mux2i_4_Y_009:89 0.779545792
90 mux2i_4_Y_009:90 0.779545792
91 mux2i_4_Y_009:91 0.389772896
92 mux2i_4_Y_009:92 0.682102568
93 mux2i_4_Y_009:93 1.07187546
94 mux2i_4_Y_009:94 0.779545792
95 mux2i_4_Y_009:95 0.779545792
96 mux2i_4_Y_009:96 0.779545792
97 mux2i_4_Y_009:97 0.779545792
98 mux2i_4_Y_009:98 0.779545792
99 mux2i_4_Y_009:99 0.779545792
100 mux2i_4_Y_009:100 0.389772896
101 mux2i_4_Y_009:101 0.682102568
102 mux2i_4_Y_009:102 1.07187546
103 mux2i_4_Y_009:103 0.779545792
104 mux2i_4_Y_009:104 0.779545792
105 mux2i_4_Y_009:105 0.779545792
106 mux2i_4_Y_009:106 0.779545792
107 mux2i_4_Y_009:107 0.779545792
108 mux2i_4_Y_009:108 0.779545792
109 mux2i_4_Y_009:109 0.389772896
110 mux2i_4_Y_009:110 0.682102568
111 mux2i_4_Y_009:111 1.07187546
112 mux2i_4_Y_009:112 0.779545792
113 mux2i_4_Y_009:113 0.779545792
114 mux2i_4_Y_009:114 0.779545792
115 mux2i_4_Y_009:115 0.779545792
116 mux2i_4_Y_009:116 0.779545792
117 mux2i_4_Y_009:117 0.779545792
118 mux2i_4_Y_009:118 0.389772896
119 mux2i_4_Y_009:119 0.682102568
120 mux2i_4_Y_009:120 1.07187546
121 mux2i_4_Y_009:121 0.779545792
122 mux2i_4_Y_009:122 0.779545792
123 mux2i_4_Y_009:123 0.779545792
124 mux2i_4_Y_009:124 0.779545792
125 mux2i_4_Y_009:125 0.779545792
126 mux2i_4_Y_009:126 0.779545792
127 mux2i_4_Y_009:127 0.389772896
128 mux2i_4_Y_009:128 0.682102568
129 mux2i_4_Y_009:129 1.07187546
130 mux2i_4_Y_009:130 0.779545792
131 mux2i_4_Y_009:131 0.779545792
132 mux2i_4_Y_009:132 0.779545792
133 mux2i_4_Y_009:133 0.779545792
134 mux2i_4_Y_009:134 0.779545792
135 mux2i_4_Y_009:135 0.779545792
136 mux2i_4_Y_009:136 0.389772896
137 mux2i_4_Y_009:137 0.682102568
138 mux2i_4_Y_009:138 0.73082418
139 mux2i_4_Y_009:139 0.779545792
140 mux2i_4_Y_009:140 0.779545792
141 mux2i_4_Y_009:141 0.779545792
142 mux2i_4_Y_009:142 0.779545792
143 mux2i_4_Y_009:143 0.779545792
144 mux2i_4_Y_009:144 0.779545792
145 mux2i_4_Y_009:145 0.389772896
*RES
1 u0:Y mux2i_4_Y_009:1 0
2 mux2i_4_Y_009:1 mux2i_4_Y_009:2 585.735657
3 mux2i_4_Y_009:2 mux2i_4_Y_009:3 585.735657
4 mux2i_4_Y_009:3 mux2i_4_Y_009:4 669.412179
5 mux2i_4_Y_009:4 mux2i_4_Y_009:5 669.412179
6 mux2i_4_Y_009:5 mux2i_4_Y_009:6 669.412179
7 mux2i_4_Y_009:6 mux2i_4_Y_009:7 669.412179
8 mux2i_4_Y_009:7 mux2i_4_Y_009:8 669.412179
9 mux2i_4_Y_009:8 mux2i_4_Y_009:9 669.412179
10 mux2i_4_Y_009:9 mux2i_4_Y_009:10 669.412179
11 mux2i_4_Y_009:10 u1:B 0
12 mux2i_4_Y_009:3 mux2i_4_Y_009:11 585.735657
13 mux2i_4_Y_009:11 mux2i_4_Y_009:12 585.735657
14 mux2i_4_Y_009:12 mux2i_4_Y_009:13 669.412179
15 mux2i_4_Y_009:13 mux2i_4_Y_009:14 669.412179
16 mux2i_4_Y_009:14 mux2i_4_Y_009:15 669.412179
17 mux2i_4_Y_009:15 mux2i_4_Y_009:16 669.412179
18 mux2i_4_Y_009:16 mux2i_4_Y_009:17 669.412179
19 mux2i_4_Y_009:17 mux2i_4_Y_009:18 669.412179
20 mux2i_4_Y_009:18 mux2i_4_Y_009:19 669.412179
21 mux2i_4_Y_009:19 u2:B 0
22 mux2i_4_Y_009:12 mux2i_4_Y_009:20 585.735657
23 mux2i_4_Y_009:20 mux2i_4_Y_009:21 585.735657
24 mux2i_4_Y_009:21 mux2i_4_Y_009:22 669.412179
25 mux2i_4_Y_009:22 mux2i_4_Y_009:23 669.412179
26 mux2i_4_Y_009:23 mux2i_4_Y_009:24 669.412179
27 mux2i_4_Y_009:24 mux2i_4_Y_009:25 669.412179
28 mux2i_4_Y_009:25 mux2i_4_Y_009:26 669.412179
29 mux2i_4_Y_009:26 mux2i_4_Y_009:27 669.412179
30 mux2i_4_Y_009:27 mux2i_4_Y_009:28 669.412179
31 mux2i_4_Y_009:28 u3:B 0
32 mux2i_4_Y_009:21 mux2i_4_Y_009:29 585.735657
33 mux2i_4_Y_009:29 mux2i_4_Y_009:30 585.735657
34 mux2i_4_Y_009:30 mux2i_4_Y_009:31 669.412179
35 mux2i_4_Y_009:31 mux2i_4_Y_009:32 669.412179
36 mux2i_4_Y_009:32 mux2i_4_Y_009:33 669.412179
37 mux2i_4_Y_009:33 mux2i_4_Y_009:34 669.412179
38 mux2i_4_Y_009:34 mux2i_4_Y_009:35 669.412179
39 mux2i_4_Y_009:35 mux2i_4_Y_009:36 669.412179
40 mux2i_4_Y_009:36 mux2i_4_Y_009:37 669.412179
41 mux2i_4_Y_009:37 u4:B 0
42 mux2i_4_Y_009:30 mux2i_4_Y_009:38 585.735657
43 mux2i_4_Y_009:38 mux2i_4_Y_009:39 585.735657
44 mux2i_4_Y_009:39 mux2i_4_Y_009:40 669.412179
45 mux2i_4_Y_009:40 mux2i_4_Y_009:41 669.412179
46 mux2i_4_Y_009:41 mux2i_4_Y_009:42 669.412179
47 mux2i_4_Y_009:42 mux2i_4_Y_009:43 669.412179
48 mux2i_4_Y_009:43 mux2i_4_Y_009:44 669.412179
49 mux2i_4_Y_009:44 mux2i_4_Y_009:45 669.412179
50 mux2i_4_Y_009:45 mux2i_4_Y_009:46 669.412179
51 mux2i_4_Y_009:46 u5:A 0
52 mux2i_4_Y_009:39 mux2i_4_Y_009:47 585.735657
53 mux2i_4_Y_009:47 mux2i_4_Y_009:48 585.735657
54 mux2i_4_Y_009:48 mux2i_4_Y_009:49 669.412179
55 mux2i_4_Y_009:49 mux2i_4_Y_009:50 669.412179
56 mux2i_4_Y_009:50 mux2i_4_Y_009:51 669.412179
57 mux2i_4_Y_009:51 mux2i_4_Y_009:52 669.412179
58 mux2i_4_Y_009:52 mux2i_4_Y_009:53 669.412179
59 mux2i_4_Y_009:53 mux2i_4_Y_009:54 669.412179
60 mux2i_4_Y_009:54 mux2i_4_Y_009:55 669.412179
61 mux2i_4_Y_009:55 u6:B 0
62 mux2i_4_Y_009:48 mux2i_4_Y_009:56 585.735657
63 mux2i_4_Y_009:56 mux2i_4_Y_009:57 585.735657
64 mux2i_4_Y_009:57 mux2i_4_Y_009:58 669.412179
65 mux2i_4_Y_009:58 mux2i_4_Y_009:59 669.412179
66 mux2i_4_Y_009:59 mux2i_4_Y_009:60 669.412179
67 mux2i_4_Y_009:60 mux2i_4_Y_009:61 669.412179
68 mux2i_4_Y_009:61 mux2i_4_Y_009:62 669.412179
69 mux2i_4_Y_009:62 mux2i_4_Y_009:63 669.412179
70 mux2i_4_Y_009:63 mux2i_4_Y_009:64 669.412179
71 mux2i_4_Y_009:64 u7:A 0
72 mux2i_4_Y_009:57 mux2i_4_Y_009:65 585.735657
73 mux2i_4_Y_009:65 mux2i_4_Y_009:66 585.735657
74 mux2i_4_Y_009:66 mux2i_4_Y_009:67 669.412179
75 mux2i_4_Y_009:67 mux2i_4_Y_009:68 669.412179
76 mux2i_4_Y_009:68 mux2i_4_Y_009:69 669.412179
77 mux2i_4_Y_009:69 mux2i_4_Y_009:70 669.412179
78 mux2i_4_Y_009:70 mux2i_4_Y_009:71 669.412179
79 mux2i_4_Y_009:71 mux2i_4_Y_009:72 669.412179
80 mux2i_4_Y_009:72 mux2i_4_Y_009:73 669.412179
81 mux2i_4_Y_009:73 u8:B 0
82 mux2i_4_Y_009:66 mux2i_4_Y_009:74 585.735657
83 mux2i_4_Y_009:74 mux2i_4_Y_009:75 585.735657
84 mux2i_4_Y_009:75 mux2i_4_Y_009:76 669.412179
85 mux2i_4_Y_009:76 mux2i_4_Y_009:77 669.412179
86 mux2i_4_Y_009:77 mux2i_4_Y_009:78 669.412179
87 mux2i_4_Y_009:78 mux2i_4_Y_009:79 669.412179
88 mux2i_4_Y_009:79 mux2i_4_Y_009:80 669.412179
89 mux2i_4_Y_009:80 mux2i_4_Y_009:81 669.412179
90 mux2i_4_Y_009:81 mux2i_4_Y_009:82 669.412179
91 mux2i_4_Y_009:82 u9:A 0
92 mux2i_4_Y_009:75 mux2i_4_Y_009:83 585.735657
93 mux2i_4_Y_009:83 mux2i_4_Y_009:84 585.735657
94 mux2i_4_Y_009:84 mux2i_4_Y_009:85 669.412179
95 mux2i_4_Y_009:85 mux2i_4_Y_009:86 669.412179
96 mux2i_4_Y_009:86 mux2i_4_Y_009:87 669.412179
97 mux2i_4_Y_009:87 mux2i_4_Y_009:88 669.412179
98 mux2i_4_Y_009:88 mux2i_4_Y_009:89 669.412179
99 mux2i_4_Y_009:89 mux2i_4_Y_009:90 669.412179
100 mux2i_4_Y_009:90 mux2i_4_Y_009:91 669.412179
101 mux2i_4_Y_009:91 u10:A 0
102 mux2i_4_Y_009:84 mux2i_4_Y_009:92 585.735657
103 mux2i_4_Y_009:92 mux2i_4_Y_009:93 585.735657
104 mux2i_4_Y_009:93 mux2i_4_Y_009:94 669.412179
105 mux2i_4_Y_009:94 mux2i_4_Y_009:95 669.412179
106 mux2i_4_Y_009:95 mux2i_4_Y_009:96 669.412179
107 mux2i_4_Y_009:96 mux2i_4_Y_009:97 669.412179
108 mux2i_4_Y_009:97 mux2i_4_Y_009:98 669.412179
109 mux2i_4_Y_009:98 mux2i_4_Y_009:99 669.412179
110 mux2i_4_Y_009:99 mux2i_4_Y_009:100 669.412179
111 mux2i_4_Y_009:100 u11:B 0
112 mux2i_4_Y_009:93 mux2i_4_Y_009:101 585.735657
113 mux2i_4_Y_009:101 mux2i_4_Y_009:102 585.735657
114 mux2i_4_Y_009:102 mux2i_4_Y_009:103 669.412179
115 mux2i_4_Y_009:103 mux2i_4_Y_009:104 669.412179
116 mux2i_4_Y_009:104 mux2i_4_Y_009:105 669.412179
117 mux2i_4_Y_009:105 mux2i_4_Y_009:106 669.412179
118 mux2i_4_Y_009:106 mux2i_4_Y_009:107 669.412179
119 mux2i_4_Y_009:107 mux2i_4_Y_009:108 669.412179
120 mux2i_4_Y_009:108 mux2i_4_Y_009:109 669.412179
121 mux2i_4_Y_009:109 u12:B 0
122 mux2i_4_Y_009:102 mux2i_4_Y_009:110 585.735657
123 mux2i_4_Y_009:110 mux2i_4_Y_009:111 585.735657
124 mux2i_4_Y_009:111 mux2i_4_Y_009:112 669.412179
125 mux2i_4_Y_009:112 mux2i_4_Y_009:113 669.412179
126 mux2i_4_Y_009:113 mux2i_4_Y_009:114 669.412179
127 mux2i_4_Y_009:114 mux2i_4_Y_009:115 669.412179
128 mux2i_4_Y_009:115 mux2i_4_Y_009:116 669.412179
129 mux2i_4_Y_009:116 mux2i_4_Y_009:117 669.412179
130 mux2i_4_Y_009:117 mux2i_4_Y_009:118 669.412179
131 mux2i_4_Y_009:118 u13:A 0
132 mux2i_4_Y_009:111 mux2i_4_Y_009:119 585.735657
133 mux2i_4_Y_009:119 mux2i_4_Y_009:120 585.735657
134 mux2i_4_Y_009:120 mux2i_4_Y_009:121 669.412179
135 mux2i_4_Y_009:121 mux2i_4_Y_009:122 669.412179
136 mux2i_4_Y_009:122 mux2i_4_Y_009:123 669.412179
137 mux2i_4_Y_009:123 mux2i_4_Y_009:124 669.412179
138 mux2i_4_Y_009:124 mux2i_4_Y_009:125 669.412179
139 mux2i_4_Y_009:125 mux2i_4_Y_009:126 669.412179
140 mux2i_4_Y_009:126 mux2i_4_Y_009:127 669.412179
141 mux2i_4_Y_009:127 u14:B 0
142 mux2i_4_Y_009:120 mux2i_4_Y_009:128 585.735657
143 mux2i_4_Y_009:128 mux2i_4_Y_009:129 585.735657
144 mux2i_4_Y_009:129 mux2i_4_Y_009:130 669.412179
145 mux2i_4_Y_009:130 mux2i_4_Y_009:131 669.412179
146 mux2i_4_Y_009:131 mux2i_4_Y_009:132 669.412179
147 mux2i_4_Y_009:132 mux2i_4_Y_009:133 669.412179
148 mux2i_4_Y_009:133 mux2i_4_Y_009:134 669.412179
149 mux2i_4_Y_009:134 mux2i_4_Y_009:135 669.412179
150 mux2i_4_Y_009:135 mux2i_4_Y_009:136 669.412179
151 mux2i_4_Y_009:136 u15:A 0
152 mux2i_4_Y_009:129 mux2i_4_Y_009:137 585.735657
153 mux2i_4_Y_009:137 mux2i_4_Y_009:138 585.735657
154 mux2i_4_Y_009:138 mux2i_4_Y_009:139 669.412179
155 mux2i_4_Y_009:139 mux2i_4_Y_009:140 669.412179
156 mux2i_4_Y_009:140 mux2i_4_Y_009:141 669.412179
157 mux2i_4_Y_009:141 mux2i_4_Y_009:142 669.412179
158 mux2i_4_Y_009:142 mux2i_4_Y_009:143 669.412179
159 mux2i_4_Y_009:143 mux2i_4_Y_009:144 669.412179
160 mux2i_4_Y_009:144 mux2i_4_Y_009:145 669.412179
161 mux2i_4_Y_009:145 u16:A 0
*END
