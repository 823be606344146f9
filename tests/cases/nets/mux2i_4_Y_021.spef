// Written by abceff nets -seed 1
// Case net mux2i_4_Y_021: mux2i_4 Y driving a comb of fanout 32 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "mux2i_4_Y_021"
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

*D_NET mux2i_4_Y_021 73.8132
*CONN
*I u0:Y O *D sky130_fd_sc_hd__mux2i_4
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*I u3:A I *D sky130_fd_sc_hd__xnor2_1
*I u4:B I *D sky130_fd_sc_hd__nand2_1
*I u5:C I *D sky130_fd_sc_hd__nand3_1
*I u6:A I *D sky130_fd_sc_hd__xnor2_1
*I u7:B I *D sky130_fd_sc_hd__xnor2_1
*I u8:A I *D sky130_fd_sc_hd__xnor2_1
*I u9:B I *D sky130_fd_sc_hd__xnor2_1
*I u10:A I *D sky130_fd_sc_hd__xnor2_1
*I u11:A I *D sky130_fd_sc_hd__xnor2_1
*I u12:B I *D sky130_fd_sc_hd__xnor2_1
*I u13:A I *D sky130_fd_sc_hd__nand2_1
*I u14:B I *D sky130_fd_sc_hd__xnor2_1
*I u15:A I *D sky130_fd_sc_hd__xnor2_1
*I u16:B I *D sky130_fd_sc_hd__nand2_1
*I u17:B I *D sky130_fd_sc_hd__xnor2_1
*I u18:A I *D sky130_fd_sc_hd__xnor2_1
*I u19:A I *D sky130_fd_sc_hd__nand2_1
*I u20:A I *D sky130_fd_sc_hd__nand3_1
*I u21:B I *D sky130_fd_sc_hd__xnor2_1
*I u22:B I *D sky130_fd_sc_hd__xnor2_1
*I u23:A I *D sky130_fd_sc_hd__xnor2_1
*I u24:A I *D sky130_fd_sc_hd__nand2_1
*I u25:B I *D sky130_fd_sc_hd__xnor2_1
*I u26:B I *D sky130_fd_sc_hd__nand2_1
*I u27:B I *D sky130_fd_sc_hd__xnor2_1
*I u28:A I *D sky130_fd_sc_hd__xnor2_1
*I u29:B I *D sky130_fd_sc_hd__nand2_1
*I u30:B I *D sky130_fd_sc_hd__xnor2_1
*I u31:B I *D sky130_fd_sc_hd__nand2_1
*I u32:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 mux2i_4_Y_021:1 0.128147917
2 mux2i_4_Y_021:2 0.598023611
3 mux2i_4_Y_021:3 0.683455555
4 mux2i_4_Y_021:4 0.683455555
5 mux2i_4_Y_021:5 0.341727778
6 mux2i_4_Y_021:6 0.598023611
7 mux2i_4_Y_021:7 0.683455555
8 mux2i_4_Y_021:8 0.683455555
9 mux2i_4_Y_021:9 0.341727778
10 mux2i_4_Y_021:10 0.598023611
11 mux2i_4_Y_021:11 0.683455555
12 mux2i_4_Y_021:12 0.683455555
13 mux2i_4_Y_021:13 0.341727778
14 mux2i_4_Y_021:14 0.598023611
15 mux2i_4_Y_021:15 0.683455555
16 mux2i_4_Y_021:16 0.683455555
17 mux2i_4_Y_021:17 0.341727778
18 mux2i_4_Y_021:18 0.598023611
19 mux2i_4_Y_021:19 0.683455555
20 mux2i_4_Y_021:20 0.683455555
21 mux2i_4_Y_021:21 0.341727778
22 mux2i_4_Y_021:22 0.598023611
23 mux2i_4_Y_021:23 0.683455555
24 mux2i_4_Y_021:24 0.683455555
25 mux2i_4_Y_021:25 0.341727778
26 mux2i_4_Y_021:26 0.598023611
27 mux2i_4_Y_021:27 0.683455555
28 mux2i_4_Y_021:28 0.683455555
29 mux2i_4_Y_021:29 0.341727778
30 mux2i_4_Y_021:30 0.598023611
31 mux2i_4_Y_021:31 0.683455555
32 mux2i_4_Y_021:32 0.683455555
33 mux2i_4_Y_021:33 0.341727778
34 mux2i_4_Y_021:34 0.598023611
35 mux2i_4_Y_021:35 0.683455555
36 mux2i_4_Y_021:36 0.683455555
37 mux2i_4_Y_021:37 0.341727778
38 mux2i_4_Y_021:38 0.598023611
39 mux2i_4_Y_021:39 0.683455555
40 mux2i_4_Y_021:40 0.683455555
41 mux2i_4_Y_021:41 0.341727778
42 mux2i_4_Y_021:42 0.598023611
43 mux2i_4_Y_021:43 0.683455555
44 mux2i_4_Y_021:44 0.683455555
45 mux2i_4_Y_021:45 0.341727778
46 mux2i_4_Y_021:46 0.598023611
47 mux2i_4_Y_021:47 0.683455555
48 mux2i_4_Y_021:48 0.683455555
49 mux2i_4_Y_021:49 0.341727778
50 mux2i_4_Y_021:50 0.598023611
51 mux2i_4_Y_021:51 0.683455555
52 mux2i_4_Y_021:52 0.683455555
53 mux2i_4_Y_021:53 0.341727778
54 mux2i_4_Y_021:54 0.598023611
55 mux2i_4_Y_021:55 0.683455555
56 mux2i_4_Y_021:56 0.683455555
57 mux2i_4_Y_021:57 0.341727778
58 mux2i_4_Y_021:58 0.598023611
59 mux2i_4_Y_021:59 0.683455555
60 mux2i_4_Y_021:60 0.683455555
61 mux2i_4_Y_021:61 0.341727778
62 mux2i_4_Y_021:62 0.598023611
63 mux2i_4_Y_021:63 0.683455555
64 mux2i_4_Y_021:64 0.683455555
65 mux2i_4_Y_021:65 0.341727778
66 mux2i_4_Y_021:66 0.598023611
67 mux2i_4_Y_021:67 0.683455555
68 mux2i_4_Y_021:68 0.683455555
69 mux2i_4_Y_021:69 0.341727778
70 mux2i_4_Y_021:70 0.598023611
71 mux2i_4_Y_021:71 0.683455555
72 mux2i_4_Y_021:72 0.683455555
73 mux2i_4_Y_021:73 0.341727778
74 mux2i_4_Y_021:74 0.598023611
75 mux2i_4_Y_021:75 0.683455555
76 mux2i_4_Y_021:76 0.683455555
77 mux2i_4_Y_021:77 0.341727778
78 mux2i_4_Y_021:78 0.598023611
79 mux2i_4_Y_021:79 0.683455555
80 mux2i_4_Y_021:80 0.683455555
81 mux2i_4_Y_021:81 0.341727778
82 mux2i_4_Y_021:82 0.598023611
83 mux2i_4_Y_021:83 0.683455555
84 mux2i_4_Y_021:84 0.683455555
85 mux2i_4_Y_021:85 0.341727778
86 mux2i_4_Y_021:86 0.598023611
87 mux2i_4_Y_021:87 0.683455555
88 mux2i_4_Y_021:88 0.683455555
89 mux2i_4_Y_021:89 0.341727778
90 mux2i_4_Y_021:90 0.598023611
91 mux2i_4_Y_021:91 0.683455555
92 mux2i_4_Y_021:92 0.683455555
93 mux2i_4_Y_021:93 0.341727778
94 mux2i_4_Y_021:94 0.598023611
95 mux2i_4_Y_021:95 0.683455555
96 mux2i_4_Y_021:96 0.683455555
97 mux2i_4_Y_021:97 0.341727778
98 mux2i_4_Y_021:98 0.598023611
99 mux2i_4_Y_021:99 0.683455555
100 mux2i_4_Y_021:100 0.683455555
101 mux2i_4_Y_021:101 0.341727778
102 mux2i_4_Y_021:102 0.598023611
103 mux2i_4_Y_021:103 0.683455555
104 mux2i_4_Y_021:104 0.683455555
105 mux2i_4_Y_021:105 0.341727778
106 mux2i_4_Y_021:106 0.598023611
107 mux2i_4_Y_021:107 0.683455555
108 mux2i_4_Y_021:108 0.683455555
109 mux2i_4_Y_021:109 0.341727778
110 mux2i_4_Y_021:110 0.598023611
111 mux2i_4_Y_021:111 0.683455555
112 mux2i_4_Y_021:112 0.683455555
113 mux2i_4_Y_021:113 0.341727778
114 mux2i_4_Y_021:114 0.598023611
115 mux2i_4_Y_021:115 0.683455555
116 mux2i_4_Y_021:116 0.683455555
117 mux2i_4_Y_021:117 0.341727778
118 mux2i_4_Y_021:118 0.598023611
119 mux2i_4_Y_021:119 0.683455555
120 mux2i_4_Y_021:120 0.683455555
121 mux2i_4_Y_021:121 0.341727778
122 mux2i_4_Y_021:122 0.598023611
123 mux2i_4_Y_021:123 0.683455555
124 mux2i_4_Y_021:124 0.683455555
125 mux2i_4_Y_021:125 0.341727778
126 mux2i_4_Y_021:126 0.469875694
127 mux2i_4_Y_021:127 0.683455555
128 mux2i_4_Y_021:128 0.683455555
129 mux2i_4_Y_021:129 0.341727778
*RES
1 u0:Y mux2i_4_Y_021:1 0
2 mux2i_4_Y_021:1 mux2i_4_Y_021:2 220.086561
3 mux2i_4_Y_021:2 mux2i_4_Y_021:3 586.897495
4 mux2i_4_Y_021:3 mux2i_4_Y_021:4 586.897495
5 mux2i_4_Y_021:4 mux2i_4_Y_021:5 586.897495
6 mux2i_4_Y_021:5 u1:B 0
7 mux2i_4_Y_021:2 mux2i_4_Y_021:6 220.086561
8 mux2i_4_Y_021:6 mux2i_4_Y_021:7 586.897495
9 mux2i_4_Y_021:7 mux2i_4_Y_021:8 586.897495
10 mux2i_4_Y_021:8 mux2i_4_Y_021:9 586.897495
11 mux2i_4_Y_021:9 u2:A 0
12 mux2i_4_Y_021:6 mux2i_4_Y_021:10 220.086561
13 mux2i_4_Y_021:10 mux2i_4_Y_021:11 586.897495
14 mux2i_4_Y_021:11 mux2i_4_Y_021:12 586.897495
15 mux2i_4_Y_021:12 mux2i_4_Y_021:13 586.897495
16 mux2i_4_Y_021:13 u3:A 0
17 mux2i_4_Y_021:10 mux2i_4_Y_021:14 220.086561
18 mux2i_4_Y_021:14 mux2i_4_Y_021:15 586.897495
19 mux2i_4_Y_021:15 mux2i_4_Y_021:16 586.897495
20 mux2i_4_Y_021:16 mux2i_4_Y_021:17 586.897495
21 mux2i_4_Y_021:17 u4:B 0
22 mux2i_4_Y_021:14 mux2i_4_Y_021:18 220.086561
23 mux2i_4_Y_021:18 mux2i_4_Y_021:19 586.897495
24 mux2i_4_Y_021:19 mux2i_4_Y_021:20 586.897495
25 mux2i_4_Y_021:20 mux2i_4_Y_021:21 586.897495
26 mux2i_4_Y_021:21 u5:C 0
27 mux2i_4_Y_021:18 mux2i_4_Y_021:22 220.086561
28 mux2i_4_Y_021:22 mux2i_4_Y_021:23 586.897495
29 mux2i_4_Y_021:23 mux2i_4_Y_021:24 586.897495
30 mux2i_4_Y_021:24 mux2i_4_Y_021:25 586.897495
31 mux2i_4_Y_021:25 u6:A 0
32 mux2i_4_Y_021:22 mux2i_4_Y_021:26 220.086561
33 mux2i_4_Y_021:26 mux2i_4_Y_021:27 586.897495
34 mux2i_4_Y_021:27 mux2i_4_Y_021:28 586.897495
35 mux2i_4_Y_021:28 mux2i_4_Y_021:29 586.897495
36 mux2i_4_Y_021:29 u7:B 0
37 mux2i_4_Y_021:26 mux2i_4_Y_021:30 220.086561
38 mux2i_4_Y_021:30 mux2i_4_Y_021:31 586.897495
39 mux2i_4_Y_021:31 mux2i_4_Y_021:32 586.897495
40 mux2i_4_Y_021:32 mux2i_4_Y_021:33 586.897495
41 mux2i_4_Y_021:33 u8:A 0
42 mux2i_4_Y_021:30 mux2i_4_Y_021:34 220.086561
43 mux2i_4_Y_021:34 mux2i_4_Y_021:35 586.897495
44 mux2i_4_Y_021:35 mux2i_4_Y_021:36 586.897495
45 mux2i_4_Y_021:36 mux2i_4_Y_021:37 586.897495
46 mux2i_4_Y_021:37 u9:B 0
47 mux2i_4_Y_021:34 mux2i_4_Y_021:38 220.086561
48 mux2i_4_Y_021:38 mux2i_4_Y_021:39 586.897495
49 mux2i_4_Y_021:39 mux2i_4_Y_021:40 586.897495
50 mux2i_4_Y_021:40 mux2i_4_Y_021:41 586.897495
51 mux2i_4_Y_021:41 u10:A 0
52 mux2i_4_Y_021:38 mux2i_4_Y_021:42 220.086561
53 mux2i_4_Y_021:42 mux2i_4_Y_021:43 586.897495
54 mux2i_4_Y_021:43 mux2i_4_Y_021:44 586.897495
55 mux2i_4_Y_021:44 mux2i_4_Y_021:45 586.897495
56 mux2i_4_Y_021:45 u11:A 0
57 mux2i_4_Y_021:42 mux2i_4_Y_021:46 220.086561
58 mux2i_4_Y_021:46 mux2i_4_Y_021:47 586.897495
59 mux2i_4_Y_021:47 mux2i_4_Y_021:48 586.897495
60 mux2i_4_Y_021:48 mux2i_4_Y_021:49 586.897495
61 mux2i_4_Y_021:49 u12:B 0
62 mux2i_4_Y_021:46 mux2i_4_Y_021:50 220.086561
63 mux2i_4_Y_021:50 mux2i_4_Y_021:51 586.897495
64 mux2i_4_Y_021:51 mux2i_4_Y_021:52 586.897495
65 mux2i_4_Y_021:52 mux2i_4_Y_021:53 586.897495
66 mux2i_4_Y_021:53 u13:A 0
67 mux2i_4_Y_021:50 mux2i_4_Y_021:54 220.086561
68 mux2i_4_Y_021:54 mux2i_4_Y_021:55 586.897495
69 mux2i_4_Y_021:55 mux2i_4_Y_021:56 586.897495
70 mux2i_4_Y_021:56 mux2i_4_Y_021:57 586.897495
71 mux2i_4_Y_021:57 u14:B 0
72 mux2i_4_Y_021:54 mux2i_4_Y_021:58 220.086561
73 mux2i_4_Y_021:58 mux2i_4_Y_021:59 586.897495
74 mux2i_4_Y_021:59 mux2i_4_Y_021:60 586.897495
75 mux2i_4_Y_021:60 mux2i_4_Y_021:61 586.897495
76 mux2i_4_Y_021:61 u15:A 0
77 mux2i_4_Y_021:58 mux2i_4_Y_021:62 220.086561
78 mux2i_4_Y_021:62 mux2i_4_Y_021:63 586.897495
79 mux2i_4_Y_021:63 mux2i_4_Y_021:64 586.897495
80 mux2i_4_Y_021:64 mux2i_4_Y_021:65 586.897495
81 mux2i_4_Y_021:65 u16:B 0
82 mux2i_4_Y_021:62 mux2i_4_Y_021:66 220.086561
83 mux2i_4_Y_021:66 mux2i_4_Y_021:67 586.897495
84 mux2i_4_Y_021:67 mux2i_4_Y_021:68 586.897495
85 mux2i_4_Y_021:68 mux2i_4_Y_021:69 586.897495
86 mux2i_4_Y_021:69 u17:B 0
87 mux2i_4_Y_021:66 mux2i_4_Y_021:70 220.086561
88 mux2i_4_Y_021:70 mux2i_4_Y_021:71 586.897495
89 mux2i_4_Y_021:71 mux2i_4_Y_021:72 586.897495
90 mux2i_4_Y_021:72 mux2i_4_Y_021:73 586.897495
91 mux2i_4_Y_021:73 u18:A 0
92 mux2i_4_Y_021:70 mux2i_4_Y_021:74 220.086561
93 mux2i_4_Y_021:74 mux2i_4_Y_021:75 586.897495
94 mux2i_4_Y_021:75 mux2i_4_Y_021:76 586.897495
95 mux2i_4_Y_021:76 mux2i_4_Y_021:77 586.897495
96 mux2i_4_Y_021:77 u19:A 0
97 mux2i_4_Y_021:74 mux2i_4_Y_021:78 220.086561
98 mux2i_4_Y_021:78 mux2i_4_Y_021:79 586.897495
99 mux2i_4_Y_021:79 mux2i_4_Y_021:80 586.897495
100 mux2i_4_Y_021:80 mux2i_4_Y_021:81 586.897495
101 mux2i_4_Y_021:81 u20:A 0
102 mux2i_4_Y_021:78 mux2i_4_Y_021:82 220.086561
103 mux2i_4_Y_021:82 mux2i_4_Y_021:83 586.897495
104 mux2i_4_Y_021:83 mux2i_4_Y_021:84 586.897495
105 mux2i_4_Y_021:84 mux2i_4_Y_021:85 586.897495
106 mux2i_4_Y_021:85 u21:B 0
107 mux2i_4_Y_021:82 mux2i_4_Y_021:86 220.086561
108 mux2i_4_Y_021:86 mux2i_4_Y_021:87 586.897495
109 mux2i_4_Y_021:87 mux2i_4_Y_021:88 586.897495
110 mux2i_4_Y_021:88 mux2i_4_Y_021:89 586.897495
111 mux2i_4_Y_021:89 u22:B 0
112 mux2i_4_Y_021:86 mux2i_4_Y_021:90 220.086561
113 mux2i_4_Y_021:90 mux2i_4_Y_021:91 586.897495
114 mux2i_4_Y_021:91 mux2i_4_Y_021:92 586.897495
115 mux2i_4_Y_021:92 mux2i_4_Y_021:93 586.897495
116 mux2i_4_Y_021:93 u23:A 0
117 mux2i_4_Y_021:90 mux2i_4_Y_021:94 220.086561
118 mux2i_4_Y_021:94 mux2i_4_Y_021:95 586.897495
119 mux2i_4_Y_021:95 mux2i_4_Y_021:96 586.897495
120 mux2i_4_Y_021:96 mux2i_4_Y_021:97 586.897495
121 mux2i_4_Y_021:97 u24:A 0
122 mux2i_4_Y_021:94 mux2i_4_Y_021:98 220.086561
123 mux2i_4_Y_021:98 mux2i_4_Y_021:99 586.897495
124 mux2i_4_Y_021:99 mux2i_4_Y_021:100 586.897495
125 mux2i_4_Y_021:100 mux2i_4_Y_021:101 586.897495
126 mux2i_4_Y_021:101 u25:B 0
127 mux2i_4_Y_021:98 mux2i_4_Y_021:102 220.086561
128 mux2i_4_Y_021:102 mux2i_4_Y_021:103 586.897495
129 mux2i_4_Y_021:103 mux2i_4_Y_021:104 586.897495
130 mux2i_4_Y_021:104 mux2i_4_Y_021:105 586.897495
131 mux2i_4_Y_021:105 u26:B 0
132 mux2i_4_Y_021:102 mux2i_4_Y_021:106 220.086561
133 mux2i_4_Y_021:106 mux2i_4_Y_021:107 586.897495
134 mux2i_4_Y_021:107 mux2i_4_Y_021:108 586.897495
135 mux2i_4_Y_021:108 mux2i_4_Y_021:109 586.897495
136 mux2i_4_Y_021:109 u27:B 0
137 mux2i_4_Y_021:106 mux2i_4_Y_021:110 220.086561
138 mux2i_4_Y_021:110 mux2i_4_Y_021:111 586.897495
139 mux2i_4_Y_021:111 mux2i_4_Y_021:112 586.897495
140 mux2i_4_Y_021:112 mux2i_4_Y_021:113 586.897495
141 mux2i_4_Y_021:113 u28:A 0
142 mux2i_4_Y_021:110 mux2i_4_Y_021:114 220.086561
143 mux2i_4_Y_021:114 mux2i_4_Y_021:115 586.897495
144 mux2i_4_Y_021:115 mux2i_4_Y_021:116 586.897495
145 mux2i_4_Y_021:116 mux2i_4_Y_021:117 586.897495
146 mux2i_4_Y_021:117 u29:B 0
147 mux2i_4_Y_021:114 mux2i_4_Y_021:118 220.086561
148 mux2i_4_Y_021:118 mux2i_4_Y_021:119 586.897495
149 mux2i_4_Y_021:119 mux2i_4_Y_021:120 586.897495
150 mux2i_4_Y_021:120 mux2i_4_Y_021:121 586.897495
151 mux2i_4_Y_021:121 u30:B 0
152 mux2i_4_Y_021:118 mux2i_4_Y_021:122 220.086561
153 mux2i_4_Y_021:122 mux2i_4_Y_021:123 586.897495
154 mux2i_4_Y_021:123 mux2i_4_Y_021:124 586.897495
155 mux2i_4_Y_021:124 mux2i_4_Y_021:125 586.897495
156 mux2i_4_Y_021:125 u31:B 0
157 mux2i_4_Y_021:122 mux2i_4_Y_021:126 220.086561
158 mux2i_4_Y_021:126 mux2i_4_Y_021:127 586.897495
159 mux2i_4_Y_021:127 mux2i_4_Y_021:128 586.897495
160 mux2i_4_Y_021:128 mux2i_4_Y_021:129 586.897495
161 mux2i_4_Y_021:129 u32:B 0
*END
