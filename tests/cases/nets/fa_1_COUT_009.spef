// Written by abceff nets -seed 1
// Case net fa_1_COUT_009: fa_1 COUT driving a htree of fanout 8 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_COUT_009"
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

*D_NET fa_1_COUT_009 105.455243
*CONN
*I u0:COUT O *D sky130_fd_sc_hd__fa_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__nand3_1
*I u3:A I *D sky130_fd_sc_hd__xnor2_1
*I u4:A I *D sky130_fd_sc_hd__nand2_1
*I u5:A I *D sky130_fd_sc_hd__xnor2_1
*I u6:B I *D sky130_fd_sc_hd__xnor2_1
*I u7:A I *D sky130_fd_sc_hd__xnor2_1
*I u8:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 fa_1_COUT_009:1 0.418473188
2 fa_1_COUT_009:2 0.836946375
3 fa_1_COUT_009:3 0.836946375
4 fa_1_COUT_009:4 0.836946375
5 fa_1_COUT_009:5 0.836946375
6 fa_1_COUT_009:6 0.836946375
7 fa_1_COUT_009:7 0.836946375
8 fa_1_COUT_009:8 0.836946375
9 fa_1_COUT_009:9 0.836946375
10 fa_1_COUT_009:10 0.836946375
11 fa_1_COUT_009:11 0.836946375
12 fa_1_COUT_009:12 0.836946375
13 fa_1_COUT_009:13 0.836946375
14 fa_1_COUT_009:14 0.836946375
15 fa_1_COUT_009:15 0.836946375
16 fa_1_COUT_009:16 0.836946375
17 fa_1_COUT_009:17 0.836946375
18 fa_1_COUT_009:18 0.836946375
19 fa_1_COUT_009:19 0.836946375
20 fa_1_COUT_009:20 0.836946375
21 fa_1_COUT_009:21 0.836946375
22 fa_1_COUT_009:22 1.21737655
23 fa_1_COUT_009:23 0.798903358
24 fa_1_COUT_009:24 0.798903358
25 fa_1_COUT_009:25 0.798903358
26 fa_1_COUT_009:26 0.798903358
27 fa_1_COUT_009:27 0.798903358
28 fa_1_COUT_009:28 0.798903358
29 fa_1_COUT_009:29 0.798903358
30 fa_1_COUT_009:30 0.798903358
31 fa_1_COUT_009:31 0.798903358
32 fa_1_COUT_009:32 0.798903358
33 fa_1_COUT_009:33 1.19835504
34 fa_1_COUT_009:34 0.798903358
35 fa_1_COUT_009:35 0.798903358
36 fa_1_COUT_009:36 0.798903358
37 fa_1_COUT_009:37 0.798903358
38 fa_1_COUT_009:38 0.798903358
39 fa_1_COUT_009:39 0.798903358
40 fa_1_COUT_009:40 0.798903358
41 fa_1_COUT_009:41 0.798903358
42 fa_1_COUT_009:42 0.798903358
43 fa_1_COUT_009:43 0.798903358
44 fa_1_COUT_009:44 1.13177976
45 fa_1_COUT_009:45 0.732328079
46 fa_1_COUT_009:46 0.732328079
47 fa_1_COUT_009:47 0.732328079
48 fa_1_COUT_009:48 0.732328079
49 fa_1_COUT_009:49 0.732328079
50 fa_1_COUT_009:50 0.366164039
51 fa_1_COUT_009:51 0.732328079
52 fa_1_COUT_009:52 0.732328079
53 fa_1_COUT_009:53 0.732328079
54 fa_1_COUT_009:54 0.732328079
55 fa_1_COUT_009:55 0.732328079
56 fa_1_COUT_009:56 0.366164039
57 fa_1_COUT_009:57 0.798903358
58 fa_1_COUT_009:58 0.798903358
59 fa_1_COUT_009:59 0.798903358
60 fa_1_COUT_009:60 0.798903358
61 fa_1_COUT_009:61 0.798903358
62 fa_1_COUT_009:62 0.798903358
63 fa_1_COUT_009:63 0.798903358
64 fa_1_COUT_009:64 0.798903358
65 fa_1_COUT_009:65 0.798903358
66 fa_1_COUT_009:66 0.798903358
67 fa_1_COUT_009:67 1.13177976
68 fa_1_COUT_009:68 0.732328079
69 fa_1_COUT_009:69 0.732328079
70 fa_1_COUT_009:70 0.732328079
71 fa_1_COUT_009:71 0.732328079
72 fa_1_COUT_009:72 0.732328079
73 fa_1_COUT_009:73 0.366164039
74 fa_1_COUT_009:74 0.732328079
75 fa_1_COUT_009:75 0.732328079
76 fa_1_COUT_009:76 0.732328079
77 fa_1_COUT_009:77 0.732328079
78 fa_1_COUT_009:78 0.732328079
79 fa_1_COUT_009:79 0.366164039
80 fa_1_COUT_009:80 0.798903358
81 fa_1_COUT_009:81 0.798903358
82 fa_1_COUT_009:82 0.798903358
83 fa_1_COUT_009:83 0.798903358
84 fa_1_COUT_009:84 0.798903358
85 fa_1_COUT_009:85 0.798903358
86 fa_1_COUT_009:86 0.798903358
87 fa_1_COUT_009:87 0.798903358
88 fa_1_COUT_009:88 0.798903358
89 fa_1_COUT_009:89 0.798903358
90 fa_1_COUT_009:90 1.19835504
91 fa_1_COUT_009:91 0.798903358
92 fa_1_COUT_009:92 0.798903358
93 fa_1_COUT_009:93 0.798903358
94 fa_1_COUT_009:94 0.798903358
95 fa_1_COUT_009:95 0.798903358
96 fa_1_COUT_009:96 0.798903358
97 fa_1_COUT_009:97 0.798903358
98 fa_1_COUT_009:98 0.798903358
99 fa_1_COUT_009:99 0.798903358
100 fa_1_COUT_009:100 0.798903358
101 fa_1_COUT_009:101 1.13177976
102 fa_1_COUT_009:102 0.732328079
103 fa_1_COUT_009:103 0.732328079
104 fa_1_COUT_009:104 0.732328079
105 fa_1_COUT_009:105 0.732328079
106 fa_1_COUT_009:106 0.732328079
107 fa_1_COUT_009:107 0.366164039
108 fa_1_COUT_009:108 0.732328079
109 fa_1_COUT_009:109 0.732328079
110 fa_1_COUT_009:110 0.732328079
111 fa_1_COUT_009:111 0.732328079
112 fa_1_COUT_009:112 0.732328079
113 fa_1_COUT_009:113 0.366164039
114 fa_1_COUT_009:114 0.798903358
115 fa_1_COUT_009:115 0.798903358
116 fa_1_COUT_009:116 0.798903358
117 fa_1_COUT_009:117 0.798903358
118 fa_1_COUT_009:118 0.798903358
119 fa_1_COUT_009:119 0.798903358
120 fa_1_COUT_009:120 0.798903358
121 fa_1_COUT_009:121 0.798903358
122 fa_1_COUT_009:122 0.798903358
123 fa_1_COUT_009:123 0.798903358
124 fa_1_COUT_009:124 1.13177976
125 fa_1_COUT_009:125 0.732328079
126 fa_1_COUT_009:126 0.732328079
127 fa_1_COUT_009:127 0.732328079
128 fa_1_COUT_009:128 0.732328079
129 fa_1_COUT_009:129 0.732328079
130 fa_1_COUT_009:130 0.366164039
131 fa_1_COUT_009:131 0.732328079
132 fa_1_COUT_009:132 0.732328079
133 fa_1_COUT_009:133 0.732328079
134 fa_1_COUT_009:134 0.732328079
135 fa_1_COUT_009:135 0.732328079
136 fa_1_COUT_009:136 0.366164039
*RES
1 u0:COUT fa_1_COUT_009:1 0
2 fa_1_COUT_009:1 fa_1_COUT_009:2 718.703253
3 fa_1_COUT_009:2 fa_1_COUT_009:3 718.703253
4 fa_1_COUT_009:3 fa_1_COUT_009:4 718.703253
5 fa_1_COUT_009:4 fa_1_COUT_009:5 718.703253
6 fa_1_COUT_009:5 fa_1_COUT_009:6 718.703253
7 fa_1_COUT_009:6 fa_1_COUT_009:7 718.703253
8 fa_1_COUT_009:7 fa_1_COUT_009:8 718.703253
9 fa_1_COUT_009:8 fa_1_COUT_009:9 718.703253
10 fa_1_COUT_009:9 fa_1_COUT_009:10 718.703253
11 fa_1_COUT_009:10 fa_1_COUT_009:11 718.703253
12 fa_1_COUT_009:11 fa_1_COUT_009:12 718.703253
13 fa_1_COUT_009:12 fa_1_COUT_009:13 718.703253
14 fa_1_COUT_009:13 fa_1_COUT_009:14 718.703253
15 fa_1_COUT_009:14 fa_1_COUT_009:15 718.703253
16 fa_1_COUT_009:15 fa_1_COUT_009:16 718.703253
17 fa_1_COUT_009:16 fa_1_COUT_009:17 718.703253
18 fa_1_COUT_009:17 fa_1_COUT_009:18 718.703253
19 fa_1_COUT_009:18 fa_1_COUT_009:19 718.703253
20 fa_1_COUT_009:19 fa_1_COUT_009:20 718.703253
21 fa_1_COUT_009:20 fa_1_COUT_009:21 718.703253
22 fa_1_COUT_009:21 fa_1_COUT_009:22 718.703253
23 fa_1_COUT_009:22 fa_1_COUT_009:23 686.034924
24 fa_1_COUT_009:23 fa_1_COUT_009:24 686.034924
25 fa_1_COUT_009:24 fa_1_COUT_009:25 686.034924
26 fa_1_COUT_009:25 fa_1_COUT_009:26 686.034924
27 fa_1_COUT_009:26 fa_1_COUT_009:27 686.034924
28 fa_1_COUT_009:27 fa_1_COUT_009:28 686.034924
29 fa_1_COUT_009:28 fa_1_COUT_009:29 686.034924
30 fa_1_COUT_009:29 fa_1_COUT_009:30 686.034924
31 fa_1_COUT_009:30 fa_1_COUT_009:31 686.034924
32 fa_1_COUT_009:31 fa_1_COUT_009:32 686.034924
33 fa_1_COUT_009:32 fa_1_COUT_009:33 686.034924
34 fa_1_COUT_009:33 fa_1_COUT_009:34 686.034924
35 fa_1_COUT_009:34 fa_1_COUT_009:35 686.034924
36 fa_1_COUT_009:35 fa_1_COUT_009:36 686.034924
37 fa_1_COUT_009:36 fa_1_COUT_009:37 686.034924
38 fa_1_COUT_009:37 fa_1_COUT_009:38 686.034924
39 fa_1_COUT_009:38 fa_1_COUT_009:39 686.034924
40 fa_1_COUT_009:39 fa_1_COUT_009:40 686.034924
41 fa_1_COUT_009:40 fa_1_COUT_009:41 686.034924
42 fa_1_COUT_009:41 fa_1_COUT_009:42 686.034924
43 fa_1_COUT_009:42 fa_1_COUT_009:43 686.034924
44 fa_1_COUT_009:43 fa_1_COUT_009:44 686.034924
45 fa_1_COUT_009:44 fa_1_COUT_009:45 628.865347
46 fa_1_COUT_009:45 fa_1_COUT_009:46 628.865347
47 fa_1_COUT_009:46 fa_1_COUT_009:47 628.865347
48 fa_1_COUT_009:47 fa_1_COUT_009:48 628.865347
49 fa_1_COUT_009:48 fa_1_COUT_009:49 628.865347
50 fa_1_COUT_009:49 fa_1_COUT_009:50 628.865347
51 fa_1_COUT_009:50 u1:B 0
52 fa_1_COUT_009:44 fa_1_COUT_009:51 628.865347
53 fa_1_COUT_009:51 fa_1_COUT_009:52 628.865347
54 fa_1_COUT_009:52 fa_1_COUT_009:53 628.865347
55 fa_1_COUT_009:53 fa_1_COUT_009:54 628.865347
56 fa_1_COUT_009:54 fa_1_COUT_009:55 628.865347
57 fa_1_COUT_009:55 fa_1_COUT_009:56 628.865347
58 fa_1_COUT_009:56 u2:B 0
59 fa_1_COUT_009:33 fa_1_COUT_009:57 686.034924
60 fa_1_COUT_009:57 fa_1_COUT_009:58 686.034924
61 fa_1_COUT_009:58 fa_1_COUT_009:59 686.034924
62 fa_1_COUT_009:59 fa_1_COUT_009:60 686.034924
63 fa_1_COUT_009:60 fa_1_COUT_009:61 686.034924
64 fa_1_COUT_009:61 fa_1_COUT_009:62 686.034924
65 fa_1_COUT_009:62 fa_1_COUT_009:63 686.034924
66 fa_1_COUT_009:63 fa_1_COUT_009:64 686.034924
67 fa_1_COUT_009:64 fa_1_COUT_009:65 686.034924
68 fa_1_COUT_009:65 fa_1_COUT_009:66 686.034924
69 fa_1_COUT_009:66 fa_1_COUT_009:67 686.034924
70 fa_1_COUT_009:67 fa_1_COUT_009:68 628.865347
71 fa_1_COUT_009:68 fa_1_COUT_009:69 628.865347
72 fa_1_COUT_009:69 fa_1_COUT_009:70 628.865347
73 fa_1_COUT_009:70 fa_1_COUT_009:71 628.865347
74 fa_1_COUT_009:71 fa_1_COUT_009:72 628.865347
75 fa_1_COUT_009:72 fa_1_COUT_009:73 628.865347
76 fa_1_COUT_009:73 u3:A 0
77 fa_1_COUT_009:67 fa_1_COUT_009:74 628.865347
78 fa_1_COUT_009:74 fa_1_COUT_009:75 628.865347
79 fa_1_COUT_009:75 fa_1_COUT_009:76 628.865347
80 fa_1_COUT_009:76 fa_1_COUT_009:77 628.865347
81 fa_1_COUT_009:77 fa_1_COUT_009:78 628.865347
82 fa_1_COUT_009:78 fa_1_COUT_009:79 628.865347
83 fa_1_COUT_009:79 u4:A 0
84 fa_1_COUT_009:22 fa_1_COUT_009:80 686.034924
85 fa_1_COUT_009:80 fa_1_COUT_009:81 686.034924
86 fa_1_COUT_009:81 fa_1_COUT_009:82 686.034924
87 fa_1_COUT_009:82 fa_1_COUT_009:83 686.034924
88 fa_1_COUT_009:83 fa_1_COUT_009:84 686.034924
89 fa_1_COUT_009:84 fa_1_COUT_009:85 686.034924
90 fa_1_COUT_009:85 fa_1_COUT_009:86 686.034924
91 fa_1_COUT_009:86 fa_1_COUT_009:87 686.034924
92 fa_1_COUT_009:87 fa_1_COUT_009:88 686.034924
93 fa_1_COUT_009:88 fa_1_COUT_009:89 686.034924
94 fa_1_COUT_009:89 fa_1_COUT_009:90 686.034924
95 fa_1_COUT_009:90 fa_1_COUT_009:91 686.034924
96 fa_1_COUT_009:91 fa_1_COUT_009:92 686.034924
97 fa_1_COUT_009:92 fa_1_COUT_009:93 686.034924
98 fa_1_COUT_009:93 fa_1_COUT_009:94 686.034924
99 fa_1_COUT_009:94 fa_1_COUT_009:95 686.034924
100 fa_1_COUT_009:95 fa_1_COUT_009:96 686.034924
101 fa_1_COUT_009:96 fa_1_COUT_009:97 686.034924
102 fa_1_COUT_009:97 fa_1_COUT_009:98 686.034924
103 fa_1_COUT_009:98 fa_1_COUT_009:99 686.034924
104 fa_1_COUT_009:99 fa_1_COUT_009:100 686.034924
105 fa_1_COUT_009:100 fa_1_COUT_009:101 686.034924
106 fa_1_COUT_009:101 fa_1_COUT_009:102 628.865347
107 fa_1_COUT_009:102 fa_1_COUT_009:103 628.865347
108 fa_1_COUT_009:103 fa_1_COUT_009:104 628.865347
109 fa_1_COUT_009:104 fa_1_COUT_009:105 628.865347
110 fa_1_COUT_009:105 fa_1_COUT_009:106 628.865347
111 fa_1_COUT_009:106 fa_1_COUT_009:107 628.865347
112 fa_1_COUT_009:107 u5:A 0
113 fa_1_COUT_009:101 fa_1_COUT_009:108 628.865347
114 fa_1_COUT_009:108 fa_1_COUT_009:109 628.865347
115 fa_1_COUT_009:109 fa_1_COUT_009:110 628.865347
116 fa_1_COUT_009:110 fa_1_COUT_009:111 628.865347
117 fa_1_COUT_009:111 fa_1_COUT_009:112 628.865347
118 fa_1_COUT_009:112 fa_1_COUT_009:113 628.865347
119 fa_1_COUT_009:113 u6:B 0
120 fa_1_COUT_009:90 fa_1_COUT_009:114 686.034924
121 fa_1_COUT_009:114 fa_1_COUT_009:115 686.034924
122 fa_1_COUT_009:115 fa_1_COUT_009:116 686.034924
123 fa_1_COUT_009:116 fa_1_COUT_009:117 686.034924
124 fa_1_COUT_009:117 fa_1_COUT_009:118 686.034924
125 fa_1_COUT_009:118 fa_1_COUT_009:119 686.034924
126 fa_1_COUT_009:119 fa_1_COUT_009:120 686.034924
127 fa_1_COUT_009:120 fa_1_COUT_009:121 686.034924
128 fa_1_COUT_009:121 fa_1_COUT_009:122 686.034924
129 fa_1_COUT_009:122 fa_1_COUT_009:123 686.034924
130 fa_1_COUT_009:123 fa_1_COUT_009:124 686.034924
131 fa_1_COUT_009:124 fa_1_COUT_009:125 628.865347
132 fa_1_COUT_009:125 fa_1_COUT_009:126 628.865347
133 fa_1_COUT_009:126 fa_1_COUT_009:127 628.865347
134 fa_1_COUT_009:127 fa_1_COUT_009:128 628.865347
135 fa_1_COUT_009:128 fa_1_COUT_009:129 628.865347
136 fa_1_COUT_009:129 fa_1_COUT_009:130 628.865347
137 fa_1_COUT_009:130 u7:A 0
138 fa_1_COUT_009:124 fa_1_COUT_009:131 628.865347
139 fa_1_COUT_009:131 fa_1_COUT_009:132 628.865347
140 fa_1_COUT_009:132 fa_1_COUT_009:133 628.865347
141 fa_1_COUT_009:133 fa_1_COUT_009:134 628.865347
142 fa_1_COUT_009:134 fa_1_COUT_009:135 628.865347
143 fa_1_COUT_009:135 fa_1_COUT_009:136 628.865347
144 fa_1_COUT_009:136 u8:A 0
*END
