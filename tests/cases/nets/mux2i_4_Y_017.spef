// Written by abceff nets -seed 1
// Case net mux2i_4_Y_017: mux2i_4 Y driving a htree of fanout 32 in met2
*SPEF "IEEE 1481-1998"
*DESIGN "mux2i_4_Y_017"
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

*D_NET mux2i_4_Y_017 85.5419199
*CONN
*I u0:Y O *D sky130_fd_sc_hd__mux2i_4
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*I u3:A I *D sky130_fd_sc_hd__xnor2_1
*I u4:B I *D sky130_fd_sc_hd__nand2_1
*I u5:B I *D sky130_fd_sc_hd__xnor2_1
*I u6:A I *D sky130_fd_sc_hd__xnor2_1
*I u7:C I *D sky130_fd_sc_hd__nand3_1
*I u8:A I *D sky130_fd_sc_hd__nand2_1
*I u9:A I *D sky130_fd_sc_hd__xnor2_1
*I u10:A I *D sky130_fd_sc_hd__nand2_1
*I u11:B I *D sky130_fd_sc_hd__xnor2_1
*I u12:A I *D sky130_fd_sc_hd__xnor2_1
*I u13:B I *D sky130_fd_sc_hd__nand3_1
*I u14:A I *D sky130_fd_sc_hd__xnor2_1
*I u15:B I *D sky130_fd_sc_hd__xnor2_1
*I u16:B I *D sky130_fd_sc_hd__nand3_1
*I u17:A I *D sky130_fd_sc_hd__nand2_1
*I u18:B I *D sky130_fd_sc_hd__xnor2_1
*I u19:B I *D sky130_fd_sc_hd__xnor2_1
*I u20:A I *D sky130_fd_sc_hd__xnor2_1
*I u21:A I *D sky130_fd_sc_hd__xnor2_1
*I u22:B I *D sky130_fd_sc_hd__nand2_1
*I u23:C I *D sky130_fd_sc_hd__nand3_1
*I u24:B I *D sky130_fd_sc_hd__xnor2_1
*I u25:A I *D sky130_fd_sc_hd__nand2_1
*I u26:A I *D sky130_fd_sc_hd__xnor2_1
*I u27:A I *D sky130_fd_sc_hd__xnor2_1
*I u28:A I *D sky130_fd_sc_hd__xnor2_1
*I u29:C I *D sky130_fd_sc_hd__nand3_1
*I u30:A I *D sky130_fd_sc_hd__xnor2_1
*I u31:A I *D sky130_fd_sc_hd__xnor2_1
*I u32:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 mux2i_4_Y_017:1 0.381883571
2 mux2i_4_Y_017:2 0.763767142
3 mux2i_4_Y_017:3 0.763767142
4 mux2i_4_Y_017:4 0.763767142
5 mux2i_4_Y_017:5 0.763767142
6 mux2i_4_Y_017:6 0.763767142
7 mux2i_4_Y_017:7 0.763767142
8 mux2i_4_Y_017:8 0.763767142
9 mux2i_4_Y_017:9 1.14565071
10 mux2i_4_Y_017:10 0.763767142
11 mux2i_4_Y_017:11 0.763767142
12 mux2i_4_Y_017:12 0.763767142
13 mux2i_4_Y_017:13 1.14565071
14 mux2i_4_Y_017:14 0.763767142
15 mux2i_4_Y_017:15 0.763767142
16 mux2i_4_Y_017:16 0.763767142
17 mux2i_4_Y_017:17 1.14565071
18 mux2i_4_Y_017:18 0.763767142
19 mux2i_4_Y_017:19 1.14565071
20 mux2i_4_Y_017:20 0.763767142
21 mux2i_4_Y_017:21 1.14565071
22 mux2i_4_Y_017:22 0.381883571
23 mux2i_4_Y_017:23 0.381883571
24 mux2i_4_Y_017:24 0.763767142
25 mux2i_4_Y_017:25 1.14565071
26 mux2i_4_Y_017:26 0.381883571
27 mux2i_4_Y_017:27 0.381883571
28 mux2i_4_Y_017:28 0.763767142
29 mux2i_4_Y_017:29 1.14565071
30 mux2i_4_Y_017:30 0.763767142
31 mux2i_4_Y_017:31 1.14565071
32 mux2i_4_Y_017:32 0.381883571
33 mux2i_4_Y_017:33 0.381883571
34 mux2i_4_Y_017:34 0.763767142
35 mux2i_4_Y_017:35 1.14565071
36 mux2i_4_Y_017:36 0.381883571
37 mux2i_4_Y_017:37 0.381883571
38 mux2i_4_Y_017:38 0.763767142
39 mux2i_4_Y_017:39 0.763767142
40 mux2i_4_Y_017:40 0.763767142
41 mux2i_4_Y_017:41 1.14565071
42 mux2i_4_Y_017:42 0.763767142
43 mux2i_4_Y_017:43 1.14565071
44 mux2i_4_Y_017:44 0.763767142
45 mux2i_4_Y_017:45 1.14565071
46 mux2i_4_Y_017:46 0.381883571
47 mux2i_4_Y_017:47 0.381883571
48 mux2i_4_Y_017:48 0.763767142
49 mux2i_4_Y_017:49 1.14565071
50 mux2i_4_Y_017:50 0.381883571
51 mux2i_4_Y_017:51 0.381883571
52 mux2i_4_Y_017:52 0.763767142
53 mux2i_4_Y_017:53 1.14565071
54 mux2i_4_Y_017:54 0.763767142
55 mux2i_4_Y_017:55 1.14565071
56 mux2i_4_Y_017:56 0.381883571
57 mux2i_4_Y_017:57 0.381883571
58 mux2i_4_Y_017:58 0.763767142
59 mux2i_4_Y_017:59 1.14565071
60 mux2i_4_Y_017:60 0.381883571
61 mux2i_4_Y_017:61 0.381883571
62 mux2i_4_Y_017:62 0.763767142
63 mux2i_4_Y_017:63 0.763767142
64 mux2i_4_Y_017:64 0.763767142
65 mux2i_4_Y_017:65 1.14565071
66 mux2i_4_Y_017:66 0.763767142
67 mux2i_4_Y_017:67 0.763767142
68 mux2i_4_Y_017:68 0.763767142
69 mux2i_4_Y_017:69 1.14565071
70 mux2i_4_Y_017:70 0.763767142
71 mux2i_4_Y_017:71 1.14565071
72 mux2i_4_Y_017:72 0.763767142
73 mux2i_4_Y_017:73 1.14565071
74 mux2i_4_Y_017:74 0.381883571
75 mux2i_4_Y_017:75 0.381883571
76 mux2i_4_Y_017:76 0.763767142
77 mux2i_4_Y_017:77 1.14565071
78 mux2i_4_Y_017:78 0.381883571
79 mux2i_4_Y_017:79 0.381883571
80 mux2i_4_Y_017:80 0.763767142
81 mux2i_4_Y_017:81 1.14565071
82 mux2i_4_Y_017:82 0.763767142
83 mux2i_4_Y_017:83 1.14565071
84 mux2i_4_Y_017:84 0.381883571
85 mux2i_4_Y_017:85 0.381883571
86 mux2i_4_Y_017:86 0.763767142
87 mux2i_4_Y_017:87 1.14565071
88 mux2i_4_Y_017:88 0.381883571
89 mux2i_4_Y_017:89 0.381883571
90 mux2i_4_Y_017:90 0.763767142
91 mux2i_4_Y_017:91 0.763767142
92 mux2i_4_Y_017:92 0.763767142
93 mux2i_4_Y_017:93 1.14565071
94 mux2i_4_Y_017:94 0.763767142
95 mux2i_4_Y_017:95 1.14565071
96 mux2i_4_Y_017:96 0.763767142
97 mux2i_4_Y_017:97 1.14565071
98 mux2i_4_Y_017:98 0.381883571
99 mux2i_4_Y_017:99 0.381883571
100 mux2i_4_Y_017:100 0.763767142
101 mux2i_4_Y_017:101 1.14565071
102 mux2i_4_Y_017:102 0.381883571
103 mux2i_4_Y_017:103 0.381883571
104 mux2i_4_Y_017:104 0.763767142
105 mux2i_4_Y_017:105 1.14565071
106 mux2i_4_Y_017:106 0.763767142
107 mux2i_4_Y_017:107 1.14565071
108 mux2i_4_Y_017:108 0.381883571
109 mux2i_4_Y_017:109 0.381883571
110 mux2i_4_Y_017:110 0.763767142
111 mux2i_4_Y_017:111 1.14565071
112 mux2i_4_Y_017:112 0.381883571
113 mux2i_4_Y_017:113 0.381883571
*RES
1 u0:Y mux2i_4_Y_017:1 0
2 mux2i_4_Y_017:1 mux2i_4_Y_017:2 8.75511145
3 mux2i_4_Y_017:2 mux2i_4_Y_017:3 8.75511145
4 mux2i_4_Y_017:3 mux2i_4_Y_017:4 8.75511145
5 mux2i_4_Y_017:4 mux2i_4_Y_017:5 8.75511145
6 mux2i_4_Y_017:5 mux2i_4_Y_017:6 8.75511145
7 mux2i_4_Y_017:6 mux2i_4_Y_017:7 8.75511145
8 mux2i_4_Y_017:7 mux2i_4_Y_017:8 8.75511145
9 mux2i_4_Y_017:8 mux2i_4_Y_017:9 8.75511145
10 mux2i_4_Y_017:9 mux2i_4_Y_017:10 8.75511145
11 mux2i_4_Y_017:10 mux2i_4_Y_017:11 8.75511145
12 mux2i_4_Y_017:11 mux2i_4_Y_017:12 8.75511145
13 mux2i_4_Y_017:12 mux2i_4_Y_017:13 8.75511145
14 mux2i_4_Y_017:13 mux2i_4_Y_017:14 8.75511145
15 mux2i_4_Y_017:14 mux2i_4_Y_017:15 8.75511145
16 mux2i_4_Y_017:15 mux2i_4_Y_017:16 8.75511145
17 mux2i_4_Y_017:16 mux2i_4_Y_017:17 8.75511145
18 mux2i_4_Y_017:17 mux2i_4_Y_017:18 8.75511145
19 mux2i_4_Y_017:18 mux2i_4_Y_017:19 8.75511145
20 mux2i_4_Y_017:19 mux2i_4_Y_017:20 8.75511145
21 mux2i_4_Y_017:20 mux2i_4_Y_017:21 8.75511145
22 mux2i_4_Y_017:21 mux2i_4_Y_017:22 8.75511145
23 mux2i_4_Y_017:22 u1:B 0
24 mux2i_4_Y_017:21 mux2i_4_Y_017:23 8.75511145
25 mux2i_4_Y_017:23 u2:A 0
26 mux2i_4_Y_017:19 mux2i_4_Y_017:24 8.75511145
27 mux2i_4_Y_017:24 mux2i_4_Y_017:25 8.75511145
28 mux2i_4_Y_017:25 mux2i_4_Y_017:26 8.75511145
29 mux2i_4_Y_017:26 u3:A 0
30 mux2i_4_Y_017:25 mux2i_4_Y_017:27 8.75511145
31 mux2i_4_Y_017:27 u4:B 0
32 mux2i_4_Y_017:17 mux2i_4_Y_017:28 8.75511145
33 mux2i_4_Y_017:28 mux2i_4_Y_017:29 8.75511145
34 mux2i_4_Y_017:29 mux2i_4_Y_017:30 8.75511145
35 mux2i_4_Y_017:30 mux2i_4_Y_017:31 8.75511145
36 mux2i_4_Y_017:31 mux2i_4_Y_017:32 8.75511145
37 mux2i_4_Y_017:32 u5:B 0
38 mux2i_4_Y_017:31 mux2i_4_Y_017:33 8.75511145
39 mux2i_4_Y_017:33 u6:A 0
40 mux2i_4_Y_017:29 mux2i_4_Y_017:34 8.75511145
41 mux2i_4_Y_017:34 mux2i_4_Y_017:35 8.75511145
42 mux2i_4_Y_017:35 mux2i_4_Y_017:36 8.75511145
43 mux2i_4_Y_017:36 u7:C 0
44 mux2i_4_Y_017:35 mux2i_4_Y_017:37 8.75511145
45 mux2i_4_Y_017:37 u8:A 0
46 mux2i_4_Y_017:13 mux2i_4_Y_017:38 8.75511145
47 mux2i_4_Y_017:38 mux2i_4_Y_017:39 8.75511145
48 mux2i_4_Y_017:39 mux2i_4_Y_017:40 8.75511145
49 mux2i_4_Y_017:40 mux2i_4_Y_017:41 8.75511145
50 mux2i_4_Y_017:41 mux2i_4_Y_017:42 8.75511145
51 mux2i_4_Y_017:42 mux2i_4_Y_017:43 8.75511145
52 mux2i_4_Y_017:43 mux2i_4_Y_017:44 8.75511145
53 mux2i_4_Y_017:44 mux2i_4_Y_017:45 8.75511145
54 mux2i_4_Y_017:45 mux2i_4_Y_017:46 8.75511145
55 mux2i_4_Y_017:46 u9:A 0
56 mux2i_4_Y_017:45 mux2i_4_Y_017:47 8.75511145
57 mux2i_4_Y_017:47 u10:A 0
58 mux2i_4_Y_017:43 mux2i_4_Y_017:48 8.75511145
59 mux2i_4_Y_017:48 mux2i_4_Y_017:49 8.75511145
60 mux2i_4_Y_017:49 mux2i_4_Y_017:50 8.75511145
61 mux2i_4_Y_017:50 u11:B 0
62 mux2i_4_Y_017:49 mux2i_4_Y_017:51 8.75511145
63 mux2i_4_Y_017:51 u12:A 0
64 mux2i_4_Y_017:41 mux2i_4_Y_017:52 8.75511145
65 mux2i_4_Y_017:52 mux2i_4_Y_017:53 8.75511145
66 mux2i_4_Y_017:53 mux2i_4_Y_017:54 8.75511145
67 mux2i_4_Y_017:54 mux2i_4_Y_017:55 8.75511145
68 mux2i_4_Y_017:55 mux2i_4_Y_017:56 8.75511145
69 mux2i_4_Y_017:56 u13:B 0
70 mux2i_4_Y_017:55 mux2i_4_Y_017:57 8.75511145
71 mux2i_4_Y_017:57 u14:A 0
72 mux2i_4_Y_017:53 mux2i_4_Y_017:58 8.75511145
73 mux2i_4_Y_017:58 mux2i_4_Y_017:59 8.75511145
74 mux2i_4_Y_017:59 mux2i_4_Y_017:60 8.75511145
75 mux2i_4_Y_017:60 u15:B 0
76 mux2i_4_Y_017:59 mux2i_4_Y_017:61 8.75511145
77 mux2i_4_Y_017:61 u16:B 0
78 mux2i_4_Y_017:9 mux2i_4_Y_017:62 8.75511145
79 mux2i_4_Y_017:62 mux2i_4_Y_017:63 8.75511145
80 mux2i_4_Y_017:63 mux2i_4_Y_017:64 8.75511145
81 mux2i_4_Y_017:64 mux2i_4_Y_017:65 8.75511145
82 mux2i_4_Y_017:65 mux2i_4_Y_017:66 8.75511145
83 mux2i_4_Y_017:66 mux2i_4_Y_017:67 8.75511145
84 mux2i_4_Y_017:67 mux2i_4_Y_017:68 8.75511145
85 mux2i_4_Y_017:68 mux2i_4_Y_017:69 8.75511145
86 mux2i_4_Y_017:69 mux2i_4_Y_017:70 8.75511145
87 mux2i_4_Y_017:70 mux2i_4_Y_017:71 8.75511145
88 mux2i_4_Y_017:71 mux2i_4_Y_017:72 8.75511145
89 mux2i_4_Y_017:72 mux2i_4_Y_017:73 8.75511145
90 mux2i_4_Y_017:73 mux2i_4_Y_017:74 8.75511145
91 mux2i_4_Y_017:74 u17:A 0
92 mux2i_4_Y_017:73 mux2i_4_Y_017:75 8.75511145
93 mux2i_4_Y_017:75 u18:B 0
94 mux2i_4_Y_017:71 mux2i_4_Y_017:76 8.75511145
95 mux2i_4_Y_017:76 mux2i_4_Y_017:77 8.75511145
96 mux2i_4_Y_017:77 mux2i_4_Y_017:78 8.75511145
97 mux2i_4_Y_017:78 u19:B 0
98 mux2i_4_Y_017:77 mux2i_4_Y_017:79 8.75511145
99 mux2i_4_Y_017:79 u20:A 0
100 mux2i_4_Y_017:69 mux2i_4_Y_017:80 8.75511145
101 mux2i_4_Y_017:80 mux2i_4_Y_017:81 8.75511145
102 mux2i_4_Y_017:81 mux2i_4_Y_017:82 8.75511145
103 mux2i_4_Y_017:82 mux2i_4_Y_017:83 8.75511145
104 mux2i_4_Y_017:83 mux2i_4_Y_017:84 8.75511145
105 mux2i_4_Y_017:84 u21:A 0
106 mux2i_4_Y_017:83 mux2i_4_Y_017:85 8.75511145
107 mux2i_4_Y_017:85 u22:B 0
108 mux2i_4_Y_017:81 mux2i_4_Y_017:86 8.75511145
109 mux2i_4_Y_017:86 mux2i_4_Y_017:87 8.75511145
110 mux2i_4_Y_017:87 mux2i_4_Y_017:88 8.75511145
111 mux2i_4_Y_017:88 u23:C 0
112 mux2i_4_Y_017:87 mux2i_4_Y_017:89 8.75511145
113 mux2i_4_Y_017:89 u24:B 0
114 mux2i_4_Y_017:65 mux2i_4_Y_017:90 8.75511145
115 mux2i_4_Y_017:90 mux2i_4_Y_017:91 8.75511145
116 mux2i_4_Y_017:91 mux2i_4_Y_017:92 8.75511145
117 mux2i_4_Y_017:92 mux2i_4_Y_017:93 8.75511145
118 mux2i_4_Y_017:93 mux2i_4_Y_017:94 8.75511145
119 mux2i_4_Y_017:94 mux2i_4_Y_017:95 8.75511145
120 mux2i_4_Y_017:95 mux2i_4_Y_017:96 8.75511145
121 mux2i_4_Y_017:96 mux2i_4_Y_017:97 8.75511145
122 mux2i_4_Y_017:97 mux2i_4_Y_017:98 8.75511145
123 mux2i_4_Y_017:98 u25:A 0
124 mux2i_4_Y_017:97 mux2i_4_Y_017:99 8.75511145
125 mux2i_4_Y_017:99 u26:A 0
126 mux2i_4_Y_017:95 mux2i_4_Y_017:100 8.75511145
127 mux2i_4_Y_017:100 mux2i_4_Y_017:101 8.75511145
128 mux2i_4_Y_017:101 mux2i_4_Y_017:102 8.75511145
129 mux2i_4_Y_017:102 u27:A 0
130 mux2i_4_Y_017:101 mux2i_4_Y_017:103 8.75511145
131 mux2i_4_Y_017:103 u28:A 0
132 mux2i_4_Y_017:93 mux2i_4_Y_017:104 8.75511145
133 mux2i_4_Y_017:104 mux2i_4_Y_017:105 8.75511145
134 mux2i_4_Y_017:105 mux2i_4_Y_017:106 8.75511145
135 mux2i_4_Y_017:106 mux2i_4_Y_017:107 8.75511145
136 mux2i_4_Y_017:107 mux2i_4_Y_017:108 8.75511145
137 mux2i_4_Y_017:108 u29:C 0
138 mux2i_4_Y_017:107 mux2i_4_Y_017:109 8.75511145
139 mux2i_4_Y_017:109 u30:A 0
140 mux2i_4_Y_017:105 mux2i_4_Y_017:110 8.75511145
141 mux2i_4_Y_017:110 mux2i_4_Y_017:111 8.75511145
142 mux2i_4_Y_017:111 mux2i_4_Y_017:112 8.75511145
143 mux2i_4_Y_017:112 u31:A 0
144 mux2i_4_Y_017:111 mux2i_4_Y_017:113 8.75511145
145 mux2i_4_Y_017:113 u32:A 0
*END
