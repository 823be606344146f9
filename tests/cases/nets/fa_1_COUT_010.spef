// Written by abceff nets -seed 1
// Case net fa_1_COUT_010: fa_1 COUT driving a htree of fanout 8 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_COUT_010"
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

*D_NET fa_1_COUT_010 108.795264
*CONN
*I u0:COUT O *D sky130_fd_sc_hd__fa_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*I u3:B I *D sky130_fd_sc_hd__xnor2_1
*I u4:B I *D sky130_fd_sc_hd__xnor2_1
*I u5:A I *D sky130_fd_sc_hd__xnor2_1
*I u6:A I *D sky130_fd_sc_hd__nand2_1
*I u7:A I *D sky130_fd_sc_hd__xnor2_1
*I u8:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 fa_1_COUT_010:1 0.431727239
2 fa_1_COUT_010:2 0.863454477
3 fa_1_COUT_010:3 0.863454477
4 fa_1_COUT_010:4 0.863454477
5 fa_1_COUT_010:5 0.863454477
6 fa_1_COUT_010:6 0.863454477
7 fa_1_COUT_010:7 0.863454477
8 fa_1_COUT_010:8 0.863454477
9 fa_1_COUT_010:9 0.863454477
10 fa_1_COUT_010:10 0.863454477
11 fa_1_COUT_010:11 0.863454477
12 fa_1_COUT_010:12 0.863454477
13 fa_1_COUT_010:13 0.863454477
14 fa_1_COUT_010:14 0.863454477
15 fa_1_COUT_010:15 0.863454477
16 fa_1_COUT_010:16 0.863454477
17 fa_1_COUT_010:17 0.863454477
18 fa_1_COUT_010:18 0.863454477
19 fa_1_COUT_010:19 0.863454477
20 fa_1_COUT_010:20 0.863454477
21 fa_1_COUT_010:21 0.863454477
22 fa_1_COUT_010:22 1.25593379
23 fa_1_COUT_010:23 0.824206547
24 fa_1_COUT_010:24 0.824206547
25 fa_1_COUT_010:25 0.824206547
26 fa_1_COUT_010:26 0.824206547
27 fa_1_COUT_010:27 0.824206547
28 fa_1_COUT_010:28 0.824206547
29 fa_1_COUT_010:29 0.824206547
30 fa_1_COUT_010:30 0.824206547
31 fa_1_COUT_010:31 0.824206547
32 fa_1_COUT_010:32 0.824206547
33 fa_1_COUT_010:33 1.23630982
34 fa_1_COUT_010:34 0.824206547
35 fa_1_COUT_010:35 0.824206547
36 fa_1_COUT_010:36 0.824206547
37 fa_1_COUT_010:37 0.824206547
38 fa_1_COUT_010:38 0.824206547
39 fa_1_COUT_010:39 0.824206547
40 fa_1_COUT_010:40 0.824206547
41 fa_1_COUT_010:41 0.824206547
42 fa_1_COUT_010:42 0.824206547
43 fa_1_COUT_010:43 0.824206547
44 fa_1_COUT_010:44 1.16762594
45 fa_1_COUT_010:45 0.755522668
46 fa_1_COUT_010:46 0.755522668
47 fa_1_COUT_010:47 0.755522668
48 fa_1_COUT_010:48 0.755522668
49 fa_1_COUT_010:49 0.755522668
50 fa_1_COUT_010:50 0.377761334
51 fa_1_COUT_010:51 0.755522668
52 fa_1_COUT_010:52 0.755522668
53 fa_1_COUT_010:53 0.755522668
54 fa_1_COUT_010:54 0.755522668
55 fa_1_COUT_010:55 0.755522668
56 fa_1_COUT_010:56 0.377761334
57 fa_1_COUT_010:57 0.824206547
58 fa_1_COUT_010:58 0.824206547
59 fa_1_COUT_010:59 0.824206547
60 fa_1_COUT_010:60 0.824206547
61 fa_1_COUT_010:61 0.824206547
62 fa_1_COUT_010:62 0.824206547
63 fa_1_COUT_010:63 0.824206547
64 fa_1_COUT_010:64 0.824206547
65 fa_1_COUT_010:65 0.824206547
66 fa_1_COUT_010:66 0.824206547
67 fa_1_COUT_010:67 1.16762594
68 fa_1_COUT_010:68 0.755522668
69 fa_1_COUT_010:69 0.755522668
70 fa_1_COUT_010:70 0.755522668
71 fa_1_COUT_010:71 0.755522668
72 fa_1_COUT_010:72 0.755522668
73 fa_1_COUT_010:73 0.377761334
74 fa_1_COUT_010:74 0.755522668
75 fa_1_COUT_010:75 0.755522668
76 fa_1_COUT_010:76 0.755522668
77 fa_1_COUT_010:77 0.755522668
78 fa_1_COUT_010:78 0.755522668
79 fa_1_COUT_010:79 0.377761334
80 fa_1_COUT_010:80 0.824206547
81 fa_1_COUT_010:81 0.824206547
82 fa_1_COUT_010:82 0.824206547
83 fa_1_COUT_010:83 0.824206547
84 fa_1_COUT_010:84 0.824206547
85 fa_1_COUT_010:85 0.824206547
86 fa_1_COUT_010:86 0.824206547
87 fa_1_COUT_010:87 0.824206547
88 fa_1_COUT_010:88 0.824206547
89 fa_1_COUT_010:89 0.824206547
90 fa_1_COUT_010:90 1.23630982
91 fa_1_COUT_010:91 0.824206547
92 fa_1_COUT_010:92 0.824206547
93 fa_1_COUT_010:93 0.824206547
94 fa_1_COUT_010:94 0.824206547
95 fa_1_COUT_010:95 0.824206547
96 fa_1_COUT_010:96 0.824206547
97 fa_1_COUT_010:97 0.824206547
98 fa_1_COUT_010:98 0.824206547
99 fa_1_COUT_010:99 0.824206547
100 fa_1_COUT_010:100 0.824206547
101 fa_1_COUT_010:101 1.16762594
102 fa_1_COUT_010:102 0.755522668
103 fa_1_COUT_010:103 0.755522668
104 fa_1_COUT_010:104 0.755522668
105 fa_1_COUT_010:105 0.755522668
106 fa_1_COUT_010:106 0.755522668
107 fa_1_COUT_010:107 0.377761334
108 fa_1_COUT_010:108 0.755522668
109 fa_1_COUT_010:109 0.755522668
110 fa_1_COUT_010:110 0.755522668
111 fa_1_COUT_010:111 0.755522668
112 fa_1_COUT_010:112 0.755522668
113 fa_1_COUT_010:113 0.377761334
114 fa_1_COUT_010:114 0.824206547
115 fa_1_COUT_010:115 0.824206547
116 fa_1_COUT_010:116 0.824206547
117 fa_1_COUT_010:117 0.824206547
118 fa_1_COUT_010:118 0.824206547
119 fa_1_COUT_010:119 0.824206547
120 fa_1_COUT_010:120 0.824206547
121 fa_1_COUT_010:121 0.824206547
122 fa_1_COUT_010:122 0.824206547
123 fa_1_COUT_010:123 0.824206547
124 fa_1_COUT_010:124 1.16762594
125 fa_1_COUT_010:125 0.755522668
126 fa_1_COUT_010:126 0.755522668
127 fa_1_COUT_010:127 0.755522668
128 fa_1_COUT_010:128 0.755522668
129 fa_1_COUT_010:129 0.755522668
130 fa_1_COUT_010:130 0.377761334
131 fa_1_COUT_010:131 0.755522668
132 fa_1_COUT_010:132 0.755522668
133 fa_1_COUT_010:133 0.755522668
134 fa_1_COUT_010:134 0.755522668
135 fa_1_COUT_010:135 0.755522668
136 fa_1_COUT_010:136 0.377761334
*RES
1 u0:COUT fa_1_COUT_010:1 0
2 fa_1_COUT_010:1 fa_1_COUT_010:2 741.466312
3 fa_1_COUT_010:2 fa_1_COUT_010:3 741.466312
4 fa_1_COUT_010:3 fa_1_COUT_010:4 741.466312
5 fa_1_COUT_010:4 fa_1_COUT_010:5 741.466312
6 fa_1_COUT_010:5 fa_1_COUT_010:6 741.466312
7 fa_1_COUT_010:6 fa_1_COUT_010:7 741.466312
8 fa_1_COUT_010:7 fa_1_COUT_010:8 741.466312
9 fa_1_COUT_010:8 fa_1_COUT_010:9 741.466312
10 fa_1_COUT_010:9 fa_1_COUT_010:10 741.466312
11 fa_1_COUT_010:10 fa_1_COUT_010:11 741.466312
12 fa_1_COUT_010:11 fa_1_COUT_010:12 741.466312
13 fa_1_COUT_010:12 fa_1_COUT_010:13 741.466312
14 fa_1_COUT_010:13 fa_1_COUT_010:14 741.466312
15 fa_1_COUT_010:14 fa_1_COUT_010:15 741.466312
16 fa_1_COUT_010:15 fa_1_COUT_010:16 741.466312
17 fa_1_COUT_010:16 fa_1_COUT_010:17 741.466312
18 fa_1_COUT_010:17 fa_1_COUT_010:18 741.466312
19 fa_1_COUT_010:18 fa_1_COUT_010:19 741.466312
20 fa_1_COUT_010:19 fa_1_COUT_010:20 741.466312
21 fa_1_COUT_010:20 fa_1_COUT_010:21 741.466312
22 fa_1_COUT_010:21 fa_1_COUT_010:22 741.466312
23 fa_1_COUT_010:22 fa_1_COUT_010:23 707.763297
24 fa_1_COUT_010:23 fa_1_COUT_010:24 707.763297
25 fa_1_COUT_010:24 fa_1_COUT_010:25 707.763297
26 fa_1_COUT_010:25 fa_1_COUT_010:26 707.763297
27 fa_1_COUT_010:26 fa_1_COUT_010:27 707.763297
28 fa_1_COUT_010:27 fa_1_COUT_010:28 707.763297
29 fa_1_COUT_010:28 fa_1_COUT_010:29 707.763297
30 fa_1_COUT_010:29 fa_1_COUT_010:30 707.763297
31 fa_1_COUT_010:30 fa_1_COUT_010:31 707.763297
32 fa_1_COUT_010:31 fa_1_COUT_010:32 707.763297
33 fa_1_COUT_010:32 fa_1_COUT_010:33 707.763297
34 fa_1_COUT_010:33 fa_1_COUT_010:34 707.763297
35 fa_1_COUT_010:34 fa_1_COUT_010:35 707.763297
36 fa_1_COUT_010:35 fa_1_COUT_010:36 707.763297
37 fa_1_COUT_010:36 fa_1_COUT_010:37 707.763297
38 fa_1_COUT_010:37 fa_1_COUT_010:38 707.763297
39 fa_1_COUT_010:38 fa_1_COUT_010:39 707.763297
40 fa_1_COUT_010:39 fa_1_COUT_010:40 707.763297
41 fa_1_COUT_010:40 fa_1_COUT_010:41 707.763297
42 fa_1_COUT_010:41 fa_1_COUT_010:42 707.763297
43 fa_1_COUT_010:42 fa_1_COUT_010:43 707.763297
44 fa_1_COUT_010:43 fa_1_COUT_010:44 707.763297
45 fa_1_COUT_010:44 fa_1_COUT_010:45 648.783023
46 fa_1_COUT_010:45 fa_1_COUT_010:46 648.783023
47 fa_1_COUT_010:46 fa_1_COUT_010:47 648.783023
48 fa_1_COUT_010:47 fa_1_COUT_010:48 648.783023
49 fa_1_COUT_010:48 fa_1_COUT_010:49 648.783023
50 fa_1_COUT_010:49 fa_1_COUT_010:50 648.783023
51 fa_1_COUT_010:50 u1:B 0
52 fa_1_COUT_010:44 fa_1_COUT_010:51 648.783023
53 fa_1_COUT_010:51 fa_1_COUT_010:52 648.783023
54 fa_1_COUT_010:52 fa_1_COUT_010:53 648.783023
55 fa_1_COUT_010:53 fa_1_COUT_010:54 648.783023
56 fa_1_COUT_010:54 fa_1_COUT_010:55 648.783023
57 fa_1_COUT_010:55 fa_1_COUT_010:56 648.783023
58 fa_1_COUT_010:56 u2:B 0
59 fa_1_COUT_010:33 fa_1_COUT_010:57 707.763297
60 fa_1_COUT_010:57 fa_1_COUT_010:58 707.763297
61 fa_1_COUT_010:58 fa_1_COUT_010:59 707.763297
62 fa_1_COUT_010:59 fa_1_COUT_010:60 707.763297
63 fa_1_COUT_010:60 fa_1_COUT_010:61 707.763297
64 fa_1_COUT_010:61 fa_1_COUT_010:62 707.763297
65 fa_1_COUT_010:62 fa_1_COUT_010:63 707.763297
66 fa_1_COUT_010:63 fa_1_COUT_010:64 707.763297
67 fa_1_COUT_010:64 fa_1_COUT_010:65 707.763297
68 fa_1_COUT_010:65 fa_1_COUT_010:66 707.763297
69 fa_1_COUT_010:66 fa_1_COUT_010:67 707.763297
70 fa_1_COUT_010:67 fa_1_COUT_010:68 648.783023
71 fa_1_COUT_010:68 fa_1_COUT_010:69 648.783023
72 fa_1_COUT_010:69 fa_1_COUT_010:70 648.783023
73 fa_1_COUT_010:70 fa_1_COUT_010:71 648.783023
74 fa_1_COUT_010:71 fa_1_COUT_010:72 648.783023
75 fa_1_COUT_010:72 fa_1_COUT_010:73 648.783023
76 fa_1_COUT_010:73 u3:B 0
77 fa_1_COUT_010:67 fa_1_COUT_010:74 648.783023
78 fa_1_COUT_010:74 fa_1_COUT_010:75 648.783023
79 fa_1_COUT_010:75 fa_1_COUT_010:76 648.783023
80 fa_1_COUT_010:76 fa_1_COUT_010:77 648.783023
81 fa_1_COUT_010:77 fa_1_COUT_010:78 648.783023
82 fa_1_COUT_010:78 fa_1_COUT_010:79 648.783023
83 fa_1_COUT_010:79 u4:B 0
84 fa_1_COUT_010:22 fa_1_COUT_010:80 707.763297
85 fa_1_COUT_010:80 fa_1_COUT_010:81 707.763297
86 fa_1_COUT_010:81 fa_1_COUT_010:82 707.763297
87 fa_1_COUT_010:82 fa_1_COUT_010:83 707.763297
88 fa_1_COUT_010:83 fa_1_COUT_010:84 707.763297
89 fa_1_COUT_010:84 fa_1_COUT_010:85 707.763297
90 fa_1_COUT_010:85 fa_1_COUT_010:86 707.763297
91 fa_1_COUT_010:86 fa_1_COUT_010:87 707.763297
92 fa_1_COUT_010:87 fa_1_COUT_010:88 707.763297
93 fa_1_COUT_010:88 fa_1_COUT_010:89 707.763297
94 fa_1_COUT_010:89 fa_1_COUT_010:90 707.763297
95 fa_1_COUT_010:90 fa_1_COUT_010:91 707.763297
96 fa_1_COUT_010:91 fa_1_COUT_010:92 707.763297
97 fa_1_COUT_010:92 fa_1_COUT_010:93 707.763297
98 fa_1_COUT_010:93 fa_1_COUT_010:94 707.763297
99 fa_1_COUT_010:94 fa_1_COUT_010:95 707.763297
100 fa_1_COUT_010:95 fa_1_COUT_010:96 707.763297
101 fa_1_COUT_010:96 fa_1_COUT_010:97 707.763297
102 fa_1_COUT_010:97 fa_1_COUT_010:98 707.763297
103 fa_1_COUT_010:98 fa_1_COUT_010:99 707.763297
104 fa_1_COUT_010:99 fa_1_COUT_010:100 707.763297
105 fa_1_COUT_010:100 fa_1_COUT_010:101 707.763297
106 fa_1_COUT_010:101 fa_1_COUT_010:102 648.783023
107 fa_1_COUT_010:102 fa_1_COUT_010:103 648.783023
108 fa_1_COUT_010:103 fa_1_COUT_010:104 648.783023
109 fa_1_COUT_010:104 fa_1_COUT_010:105 648.783023
110 fa_1_COUT_010:105 fa_1_COUT_010:106 648.783023
111 fa_1_COUT_010:106 fa_1_COUT_010:107 648.783023
112 fa_1_COUT_010:107 u5:A 0
113 fa_1_COUT_010:101 fa_1_COUT_010:108 648.783023
114 fa_1_COUT_010:108 fa_1_COUT_010:109 648.783023
115 fa_1_COUT_010:109 fa_1_COUT_010:110 648.783023
116 fa_1_COUT_010:110 fa_1_COUT_010:111 648.783023
117 fa_1_COUT_010:111 fa_1_COUT_010:112 648.783023
118 fa_1_COUT_010:112 fa_1_COUT_010:113 648.783023
119 fa_1_COUT_010:113 u6:A 0
120 fa_1_COUT_010:90 fa_1_COUT_010:114 707.763297
121 fa_1_COUT_010:114 fa_1_COUT_010:115 707.763297
122 fa_1_COUT_010:115 fa_1_COUT_010:116 707.763297
123 fa_1_COUT_010:116 fa_1_COUT_010:117 707.763297
124 fa_1_COUT_010:117 fa_1_COUT_010:118 707.763297
125 fa_1_COUT_010:118 fa_1_COUT_010:119 707.763297
126 fa_1_COUT_010:119 fa_1_COUT_010:120 707.763297
127 fa_1_COUT_010:120 fa_1_COUT_010:121 707.763297
128 fa_1_COUT_010:121 fa_1_COUT_010:122 707.763297
129 fa_1_COUT_010:122 fa_1_COUT_010:123 707.763297
130 fa_1_COUT_010:123 fa_1_COUT_010:124 707.763297
131 fa_1_COUT_010:124 fa_1_COUT_010:125 648.783023
132 fa_1_COUT_010:125 fa_1_COUT_010:126 648.783023
133 fa_1_COUT_010:126 fa_1_COUT_010:127 648.783023
134 fa_1_COUT_010:127 fa_1_COUT_010:128 648.783023
135 fa_1_COUT_010:128 fa_1_COUT_010:129 648.783023
136 fa_1_COUT_010:129 fa_1_COUT_010:130 648.783023
137 fa_1_COUT_010:130 u7:A 0
138 fa_1_COUT_010:124 fa_1_COUT_010:131 648.783023
139 fa_1_COUT_010:131 fa_1_COUT_010:132 648.783023
140 fa_1_COUT_010:132 fa_1_COUT_010:133 648.783023
141 fa_1_COUT_010:133 fa_1_COUT_010:134 648.783023
142 fa_1_COUT_010:134 fa_1_COUT_010:135 648.783023
143 fa_1_COUT_010:135 fa_1_COUT_010:136 648.783023
144 fa_1_COUT_010:136 u8:B 0
*END
