// Written by abceff nets -seed 1
// Case net mux2i_4_Y_010: mux2i_4 Y driving a htree of fanout 16 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "mux2i_4_Y_010"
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

*D_NET mux2i_4_Y_010 97.0285861
*CONN
*I u0:Y O *D sky130_fd_sc_hd__mux2i_4
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*I u3:B I *D sky130_fd_sc_hd__nand2_1
*I u4:B I *D sky130_fd_sc_hd__xnor2_1
*I u5:B I *D sky130_fd_sc_hd__xnor2_1
*I u6:B I *D sky130_fd_sc_hd__xnor2_1
*I u7:C I *D sky130_fd_sc_hd__nand3_1
*I u8:A I *D sky130_fd_sc_hd__nand2_1
*I u9:A I *D sky130_fd_sc_hd__nand2_1
*I u10:B I *D sky130_fd_sc_hd__xnor2_1
*I u11:B I *D sky130_fd_sc_hd__xnor2_1
*I u12:A I *D sky130_fd_sc_hd__nand2_1
*I u13:A I *D sky130_fd_sc_hd__xnor2_1
*I u14:A I *D sky130_fd_sc_hd__xnor2_1
*I u15:B I *D sky130_fd_sc_hd__xnor2_1
*I u16:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 mux2i_4_Y_010:1 0.404285775
2 mux2i_4_Y_010:2 0.808571551
3 mux2i_4_Y_010:3 0.808571551
4 mux2i_4_Y_010:4 0.808571551
5 mux2i_4_Y_010:5 0.808571551
6 mux2i_4_Y_010:6 0.808571551
7 mux2i_4_Y_010:7 0.808571551
8 mux2i_4_Y_010:8 0.808571551
9 mux2i_4_Y_010:9 0.808571551
10 mux2i_4_Y_010:10 0.808571551
11 mux2i_4_Y_010:11 0.808571551
12 mux2i_4_Y_010:12 0.808571551
13 mux2i_4_Y_010:13 1.21285733
14 mux2i_4_Y_010:14 0.808571551
15 mux2i_4_Y_010:15 0.808571551
16 mux2i_4_Y_010:16 0.808571551
17 mux2i_4_Y_010:17 0.808571551
18 mux2i_4_Y_010:18 0.808571551
19 mux2i_4_Y_010:19 1.21285733
20 mux2i_4_Y_010:20 0.808571551
21 mux2i_4_Y_010:21 0.808571551
22 mux2i_4_Y_010:22 0.808571551
23 mux2i_4_Y_010:23 0.808571551
24 mux2i_4_Y_010:24 0.808571551
25 mux2i_4_Y_010:25 1.21285733
26 mux2i_4_Y_010:26 0.808571551
27 mux2i_4_Y_010:27 0.808571551
28 mux2i_4_Y_010:28 1.21285733
29 mux2i_4_Y_010:29 0.808571551
30 mux2i_4_Y_010:30 0.808571551
31 mux2i_4_Y_010:31 0.404285775
32 mux2i_4_Y_010:32 0.808571551
33 mux2i_4_Y_010:33 0.808571551
34 mux2i_4_Y_010:34 0.404285775
35 mux2i_4_Y_010:35 0.808571551
36 mux2i_4_Y_010:36 0.808571551
37 mux2i_4_Y_010:37 1.21285733
38 mux2i_4_Y_010:38 0.808571551
39 mux2i_4_Y_010:39 0.808571551
40 mux2i_4_Y_010:40 0.404285775
41 mux2i_4_Y_010:41 0.808571551
42 mux2i_4_Y_010:42 0.808571551
43 mux2i_4_Y_010:43 0.404285775
44 mux2i_4_Y_010:44 0.808571551
45 mux2i_4_Y_010:45 0.808571551
46 mux2i_4_Y_010:46 0.808571551
47 mux2i_4_Y_010:47 0.808571551
48 mux2i_4_Y_010:48 0.808571551
49 mux2i_4_Y_010:49 1.21285733
50 mux2i_4_Y_010:50 0.808571551
51 mux2i_4_Y_010:51 0.808571551
52 mux2i_4_Y_010:52 1.21285733
53 mux2i_4_Y_010:53 0.808571551
54 mux2i_4_Y_010:54 0.808571551
55 mux2i_4_Y_010:55 0.404285775
56 mux2i_4_Y_010:56 0.808571551
57 mux2i_4_Y_010:57 0.808571551
58 mux2i_4_Y_010:58 0.404285775
59 mux2i_4_Y_010:59 0.808571551
60 mux2i_4_Y_010:60 0.808571551
61 mux2i_4_Y_010:61 1.21285733
62 mux2i_4_Y_010:62 0.808571551
63 mux2i_4_Y_010:63 0.808571551
64 mux2i_4_Y_010:64 0.404285775
65 mux2i_4_Y_010:65 0.808571551
66 mux2i_4_Y_010:66 0.808571551
67 mux2i_4_Y_010:67 0.404285775
68 mux2i_4_Y_010:68 0.808571551
69 mux2i_4_Y_010:69 0.808571551
70 mux2i_4_Y_010:70 0.808571551
71 mux2i_4_Y_010:71 0.808571551
72 mux2i_4_Y_010:72 0.808571551
73 mux2i_4_Y_010:73 1.21285733
74 mux2i_4_Y_010:74 0.808571551
75 mux2i_4_Y_010:75 0.808571551
76 mux2i_4_Y_010:76 0.808571551
77 mux2i_4_Y_010:77 0.808571551
78 mux2i_4_Y_010:78 0.808571551
79 mux2i_4_Y_010:79 1.21285733
80 mux2i_4_Y_010:80 0.808571551
81 mux2i_4_Y_010:81 0.808571551
82 mux2i_4_Y_010:82 1.21285733
83 mux2i_4_Y_010:83 0.808571551
84 mux2i_4_Y_010:84 0.808571551
85 mux2i_4_Y_010:85 0.404285775
86 mux2i_4_Y_010:86 0.808571551
87 mux2i_4_Y_010:87 0.808571551
88 mux2i_4_Y_010:88 0.404285775
89 mux2i_4_Y_010:89 0.808571551
90 mux2i_4_Y_010:90 0.808571551
91 mux2i_4_Y_010:91 1.21285733
92 mux2i_4_Y_010:92 0.808571551
93 mux2i_4_Y_010:93 0.808571551
94 mux2i_4_Y_010:94 0.404285775
95 mux2i_4_Y_010:95 0.808571551
96 mux2i_4_Y_010:96 0.808571551
97 mux2i_4_Y_010:97 0.404285775
98 mux2i_4_Y_010:98 0.808571551
99 mux2i_4_Y_010:99 0.808571551
100 mux2i_4_Y_010:100 0.808571551
101 mux2i_4_Y_010:101 0.808571551
102 mux2i_4_Y_010:102 0.808571551
103 mux2i_4_Y_010:103 1.21285733
104 mux2i_4_Y_010:104 0.808571551
105 mux2i_4_Y_010:105 0.808571551
106 mux2i_4_Y_010:106 1.21285733
107 mux2i_4_Y_010:107 0.808571551
108 mux2i_4_Y_010:108 0.808571551
109 mux2i_4_Y_010:109 0.404285775
110 mux2i_4_Y_010:110 0.808571551
111 mux2i_4_Y_010:111 0.808571551
112 mux2i_4_Y_010:112 0.404285775
113 mux2i_4_Y_010:113 0.808571551
114 mux2i_4_Y_010:114 0.808571551
115 mux2i_4_Y_010:115 1.21285733
116 mux2i_4_Y_010:116 0.808571551
117 mux2i_4_Y_010:117 0.808571551
118 mux2i_4_Y_010:118 0.404285775
119 mux2i_4_Y_010:119 0.808571551
120 mux2i_4_Y_010:120 0.808571551
121 mux2i_4_Y_010:121 0.404285775
*RES
1 u0:Y mux2i_4_Y_010:1 0
2 mux2i_4_Y_010:1 mux2i_4_Y_010:2 694.337201
3 mux2i_4_Y_010:2 mux2i_4_Y_010:3 694.337201
4 mux2i_4_Y_010:3 mux2i_4_Y_010:4 694.337201
5 mux2i_4_Y_010:4 mux2i_4_Y_010:5 694.337201
6 mux2i_4_Y_010:5 mux2i_4_Y_010:6 694.337201
7 mux2i_4_Y_010:6 mux2i_4_Y_010:7 694.337201
8 mux2i_4_Y_010:7 mux2i_4_Y_010:8 694.337201
9 mux2i_4_Y_010:8 mux2i_4_Y_010:9 694.337201
10 mux2i_4_Y_010:9 mux2i_4_Y_010:10 694.337201
11 mux2i_4_Y_010:10 mux2i_4_Y_010:11 694.337201
12 mux2i_4_Y_010:11 mux2i_4_Y_010:12 694.337201
13 mux2i_4_Y_010:12 mux2i_4_Y_010:13 694.337201
14 mux2i_4_Y_010:13 mux2i_4_Y_010:14 694.337201
15 mux2i_4_Y_010:14 mux2i_4_Y_010:15 694.337201
16 mux2i_4_Y_010:15 mux2i_4_Y_010:16 694.337201
17 mux2i_4_Y_010:16 mux2i_4_Y_010:17 694.337201
18 mux2i_4_Y_010:17 mux2i_4_Y_010:18 694.337201
19 mux2i_4_Y_010:18 mux2i_4_Y_010:19 694.337201
20 mux2i_4_Y_010:19 mux2i_4_Y_010:20 694.337201
21 mux2i_4_Y_010:20 mux2i_4_Y_010:21 694.337201
22 mux2i_4_Y_010:21 mux2i_4_Y_010:22 694.337201
23 mux2i_4_Y_010:22 mux2i_4_Y_010:23 694.337201
24 mux2i_4_Y_010:23 mux2i_4_Y_010:24 694.337201
25 mux2i_4_Y_010:24 mux2i_4_Y_010:25 694.337201
26 mux2i_4_Y_010:25 mux2i_4_Y_010:26 694.337201
27 mux2i_4_Y_010:26 mux2i_4_Y_010:27 694.337201
28 mux2i_4_Y_010:27 mux2i_4_Y_010:28 694.337201
29 mux2i_4_Y_010:28 mux2i_4_Y_010:29 694.337201
30 mux2i_4_Y_010:29 mux2i_4_Y_010:30 694.337201
31 mux2i_4_Y_010:30 mux2i_4_Y_010:31 694.337201
32 mux2i_4_Y_010:31 u1:B 0
33 mux2i_4_Y_010:28 mux2i_4_Y_010:32 694.337201
34 mux2i_4_Y_010:32 mux2i_4_Y_010:33 694.337201
35 mux2i_4_Y_010:33 mux2i_4_Y_010:34 694.337201
36 mux2i_4_Y_010:34 u2:A 0
37 mux2i_4_Y_010:25 mux2i_4_Y_010:35 694.337201
38 mux2i_4_Y_010:35 mux2i_4_Y_010:36 694.337201
39 mux2i_4_Y_010:36 mux2i_4_Y_010:37 694.337201
40 mux2i_4_Y_010:37 mux2i_4_Y_010:38 694.337201
41 mux2i_4_Y_010:38 mux2i_4_Y_010:39 694.337201
42 mux2i_4_Y_010:39 mux2i_4_Y_010:40 694.337201
43 mux2i_4_Y_010:40 u3:B 0
44 mux2i_4_Y_010:37 mux2i_4_Y_010:41 694.337201
45 mux2i_4_Y_010:41 mux2i_4_Y_010:42 694.337201
46 mux2i_4_Y_010:42 mux2i_4_Y_010:43 694.337201
47 mux2i_4_Y_010:43 u4:B 0
48 mux2i_4_Y_010:19 mux2i_4_Y_010:44 694.337201
49 mux2i_4_Y_010:44 mux2i_4_Y_010:45 694.337201
50 mux2i_4_Y_010:45 mux2i_4_Y_010:46 694.337201
51 mux2i_4_Y_010:46 mux2i_4_Y_010:47 694.337201
52 mux2i_4_Y_010:47 mux2i_4_Y_010:48 694.337201
53 mux2i_4_Y_010:48 mux2i_4_Y_010:49 694.337201
54 mux2i_4_Y_010:49 mux2i_4_Y_010:50 694.337201
55 mux2i_4_Y_010:50 mux2i_4_Y_010:51 694.337201
56 mux2i_4_Y_010:51 mux2i_4_Y_010:52 694.337201
57 mux2i_4_Y_010:52 mux2i_4_Y_010:53 694.337201
58 mux2i_4_Y_010:53 mux2i_4_Y_010:54 694.337201
59 mux2i_4_Y_010:54 mux2i_4_Y_010:55 694.337201
60 mux2i_4_Y_010:55 u5:B 0
61 mux2i_4_Y_010:52 mux2i_4_Y_010:56 694.337201
62 mux2i_4_Y_010:56 mux2i_4_Y_010:57 694.337201
63 mux2i_4_Y_010:57 mux2i_4_Y_010:58 694.337201
64 mux2i_4_Y_010:58 u6:B 0
65 mux2i_4_Y_010:49 mux2i_4_Y_010:59 694.337201
66 mux2i_4_Y_010:59 mux2i_4_Y_010:60 694.337201
67 mux2i_4_Y_010:60 mux2i_4_Y_010:61 694.337201
68 mux2i_4_Y_010:61 mux2i_4_Y_010:62 694.337201
69 mux2i_4_Y_010:62 mux2i_4_Y_010:63 694.337201
70 mux2i_4_Y_010:63 mux2i_4_Y_010:64 694.337201
71 mux2i_4_Y_010:64 u7:C 0
72 mux2i_4_Y_010:61 mux2i_4_Y_010:65 694.337201
73 mux2i_4_Y_010:65 mux2i_4_Y_010:66 694.337201
74 mux2i_4_Y_010:66 mux2i_4_Y_010:67 694.337201
75 mux2i_4_Y_010:67 u8:A 0
76 mux2i_4_Y_010:13 mux2i_4_Y_010:68 694.337201
77 mux2i_4_Y_010:68 mux2i_4_Y_010:69 694.337201
78 mux2i_4_Y_010:69 mux2i_4_Y_010:70 694.337201
79 mux2i_4_Y_010:70 mux2i_4_Y_010:71 694.337201
80 mux2i_4_Y_010:71 mux2i_4_Y_010:72 694.337201
81 mux2i_4_Y_010:72 mux2i_4_Y_010:73 694.337201
82 mux2i_4_Y_010:73 mux2i_4_Y_010:74 694.337201
83 mux2i_4_Y_010:74 mux2i_4_Y_010:75 694.337201
84 mux2i_4_Y_010:75 mux2i_4_Y_010:76 694.337201
85 mux2i_4_Y_010:76 mux2i_4_Y_010:77 694.337201
86 mux2i_4_Y_010:77 mux2i_4_Y_010:78 694.337201
87 mux2i_4_Y_010:78 mux2i_4_Y_010:79 694.337201
88 mux2i_4_Y_010:79 mux2i_4_Y_010:80 694.337201
89 mux2i_4_Y_010:80 mux2i_4_Y_010:81 694.337201
90 mux2i_4_Y_010:81 mux2i_4_Y_010:82 694.337201
91 mux2i_4_Y_010:82 mux2i_4_Y_010:83 694.337201
92 mux2i_4_Y_010:83 mux2i_4_Y_010:84 694.337201
93 mux2i_4_Y_010:84 mux2i_4_Y_010:85 694.337201
94 mux2i_4_Y_010:85 u9:A 0
95 mux2i_4_Y_010:82 mux2i_4_Y_010:86 694.337201
96 mux2i_4_Y_010:86 mux2i_4_Y_010:87 694.337201
97 mux2i_4_Y_010:87 mux2i_4_Y_010:88 694.337201
98 mux2i_4_Y_010:88 u10:B 0
99 mux2i_4_Y_010:79 mux2i_4_Y_010:89 694.337201
100 mux2i_4_Y_010:89 mux2i_4_Y_010:90 694.337201
101 mux2i_4_Y_010:90 mux2i_4_Y_010:91 694.337201
102 mux2i_4_Y_010:91 mux2i_4_Y_010:92 694.337201
103 mux2i_4_Y_010:92 mux2i_4_Y_010:93 694.337201
104 mux2i_4_Y_010:93 mux2i_4_Y_010:94 694.337201
105 mux2i_4_Y_010:94 u11:B 0
106 mux2i_4_Y_010:91 mux2i_4_Y_010:95 694.337201
107 mux2i_4_Y_010:95 mux2i_4_Y_010:96 694.337201
108 mux2i_4_Y_010:96 mux2i_4_Y_010:97 694.337201
109 mux2i_4_Y_010:97 u12:A 0
110 mux2i_4_Y_010:73 mux2i_4_Y_010:98 694.337201
111 mux2i_4_Y_010:98 mux2i_4_Y_010:99 694.337201
112 mux2i_4_Y_010:99 mux2i_4_Y_010:100 694.337201
113 mux2i_4_Y_010:100 mux2i_4_Y_010:101 694.337201
114 mux2i_4_Y_010:101 mux2i_4_Y_010:102 694.337201
115 mux2i_4_Y_010:102 mux2i_4_Y_010:103 694.337201
116 mux2i_4_Y_010:103 mux2i_4_Y_010:104 694.337201
117 mux2i_4_Y_010:104 mux2i_4_Y_010:105 694.337201
118 mux2i_4_Y_010:105 mux2i_4_Y_010:106 694.337201
119 mux2i_4_Y_010:106 mux2i_4_Y_010:107 694.337201
120 mux2i_4_Y_010:107 mux2i_4_Y_010:108 694.337201
121 mux2i_4_Y_010:108 mux2i_4_Y_010:109 694.337201
122 mux2i_4_Y_010:109 u13:A 0
123 mux2i_4_Y_010:106 mux2i_4_Y_010:110 694.337201
124 mux2i_4_Y_010:110 mux2i_4_Y_010:111 694.337201
125 mux2i_4_Y_010:111 mux2i_4_Y_010:112 694.337201
126 mux2i_4_Y_010:112 u14:A 0
127 mux2i_4_Y_010:103 mux2i_4_Y_010:113 694.337201
128 mux2i_4_Y_010:113 mux2i_4_Y_010:114 694.337201
129 mux2i_4_Y_010:114 mux2i_4_Y_010:115 694.337201
130 mux2i_4_Y_010:115 mux2i_4_Y_010:116 694.337201
131 mux2i_4_Y_010:116 mux2i_4_Y_010:117 694.337201
132 mux2i_4_Y_010:117 mux2i_4_Y_010:118 694.337201
133 mux2i_4_Y_010:118 u15:B 0
134 mux2i_4_Y_010:115 mux2i_4_Y_010:119 694.337201
135 mux2i_4_Y_010:119 mux2i_4_Y_010:120 694.337201
136 mux2i_4_Y_010:120 mux2i_4_Y_010:121 694.337201
137 mux2i_4_Y_010:121 u16:A 0
*END
