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

*D_NET mux2i_4_Y_017 63.3174699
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
1 mux2i_4_Y_017:1 0.376889702
2 mux2i_4_Y_017:2 0.753779403
3 mux2i_4_Y_017:3 0.753779403
4 mux2i_4_Y_017:4 0.753779403
5 mux2i_4_Y_017:5 0.753779403
6 mux2i_4_Y_017:6 0.753779403
7 mux2i_4_Y_017:7 1.1306691
8 mux2i_4_Y_017:8 0.753779403
9 mux2i_4_Y_017:9 0.753779403
10 mux2i_4_Y_017:10 1.1306691
11 mux2i_4_Y_017:11 0.753779403
12 mux2i_4_Y_017:12 0.753779403
13 mux2i_4_Y_017:13 0.942224254
14 mux2i_4_Y_017:14 0.565334552
15 mux2i_4_Y_017:15 0.848001828
16 mux2i_4_Y_017:16 0.565334552
17 mux2i_4_Y_017:17 0.848001828
18 mux2i_4_Y_017:18 0.282667276
19 mux2i_4_Y_017:19 0.282667276
20 mux2i_4_Y_017:20 0.565334552
21 mux2i_4_Y_017:21 0.848001828
22 mux2i_4_Y_017:22 0.282667276
23 mux2i_4_Y_017:23 0.282667276
24 mux2i_4_Y_017:24 0.565334552
25 mux2i_4_Y_017:25 0.848001828
26 mux2i_4_Y_017:26 0.565334552
27 mux2i_4_Y_017:27 0.848001828
28 mux2i_4_Y_017:28 0.282667276
29 mux2i_4_Y_017:29 0.282667276
30 mux2i_4_Y_017:30 0.565334552
31 mux2i_4_Y_017:31 0.848001828
32 mux2i_4_Y_017:32 0.282667276
33 mux2i_4_Y_017:33 0.282667276
34 mux2i_4_Y_017:34 0.753779403
35 mux2i_4_Y_017:35 0.753779403
36 mux2i_4_Y_017:36 0.942224254
37 mux2i_4_Y_017:37 0.565334552
38 mux2i_4_Y_017:38 0.848001828
39 mux2i_4_Y_017:39 0.565334552
40 mux2i_4_Y_017:40 0.848001828
41 mux2i_4_Y_017:41 0.282667276
42 mux2i_4_Y_017:42 0.282667276
43 mux2i_4_Y_017:43 0.565334552
44 mux2i_4_Y_017:44 0.848001828
45 mux2i_4_Y_017:45 0.282667276
46 mux2i_4_Y_017:46 0.282667276
47 mux2i_4_Y_017:47 0.565334552
48 mux2i_4_Y_017:48 0.848001828
49 mux2i_4_Y_017:49 0.565334552
50 mux2i_4_Y_017:50 0.848001828
51 mux2i_4_Y_017:51 0.282667276
52 mux2i_4_Y_017:52 0.282667276
53 mux2i_4_Y_017:53 0.565334552
54 mux2i_4_Y_017:54 0.848001828
55 mux2i_4_Y_017:55 0.282667276
56 mux2i_4_Y_017:56 0.282667276
57 mux2i_4_Y_017:57 0.753779403
58 mux2i_4_Y_017:58 0.753779403
59 mux2i_4_Y_017:59 1.1306691
60 mux2i_4_Y_017:60 0.753779403
61 mux2i_4_Y_017:61 0.753779403
62 mux2i_4_Y_017:62 0.942224254
63 mux2i_4_Y_017:63 0.565334552
64 mux2i_4_Y_017:64 0.848001828
65 mux2i_4_Y_017:65 0.565334552
66 mux2i_4_Y_017:66 0.848001828
67 mux2i_4_Y_017:67 0.282667276
68 mux2i_4_Y_017:68 0.282667276
69 mux2i_4_Y_017:69 0.565334552
70 mux2i_4_Y_017:70 0.848001828
71 mux2i_4_Y_017:71 0.282667276
72 mux2i_4_Y_017:72 0.282667276
73 mux2i_4_Y_017:73 0.565334552
74 mux2i_4_Y_017:74 0.848001828
75 mux2i_4_Y_017:75 0.565334552
76 mux2i_4_Y_017:76 0.848001828
77 mux2i_4_Y_017:77 0.282667276
78 mux2i_4_Y_017:78 0.282667276
79 mux2i_4_Y_017:79 0.565334552
80 mux2i_4_Y_017:80 0.848001828
81 mux2i_4_Y_017:81 0.282667276
82 mux2i_4_Y_017:82 0.282667276
83 mux2i_4_Y_017:83 0.753779403
84 mux2i_4_Y_017:84 0.753779403
85 mux2i_4_Y_017:85 0.942224254
86 mux2i_4_Y_017:86 0.565334552
87 mux2i_4_Y_017:87 0.848001828
88 mux2i_4_Y_017:88 0.565334552
89 mux2i_4_Y_017:89 0.848001828
90 mux2i_4_Y_017:90 0.282667276
91 mux2i_4_Y_017:91 0.282667276
92 mux2i_4_Y_017:92 0.565334552
93 mux2i_4_Y_017:93 0.848001828
94 mux2i_4_Y_017:94 0.282667276
95 mux2i_4_Y_017:95 0.282667276
96 mux2i_4_Y_017:96 0.565334552
97 mux2i_4_Y_017:97 0.848001828
98 mux2i_4_Y_017:98 0.565334552
99 mux2i_4_Y_017:99 0.848001828
100 mux2i_4_Y_017:100 0.282667276
101 mux2i_4_Y_017:101 0.282667276
102 mux2i_4_Y_017:102 0.565334552
103 mux2i_4_Y_017:103 0.848001828
104 mux2i_4_Y_017:104 0.282667276
105 mux2i_4_Y_017:105 0.282667276
*RES
1 u0:Y mux2i_4_Y_017:1 0
2 mux2i_4_Y_017:1 mux2i_4_Y_017:2 8.64062137
3 mux2i_4_Y_017:2 mux2i_4_Y_017:3 8.64062137
4 mux2i_4_Y_017:3 mux2i_4_Y_017:4 8.64062137
5 mux2i_4_Y_017:4 mux2i_4_Y_017:5 8.64062137
6 mux2i_4_Y_017:5 mux2i_4_Y_017:6 8.64062137
7 mux2i_4_Y_017:6 mux2i_4_Y_017:7 8.64062137
8 mux2i_4_Y_017:7 mux2i_4_Y_017:8 8.64062137
9 mux2i_4_Y_017:8 mux2i_4_Y_017:9 8.64062137
10 mux2i_4_Y_017:9 mux2i_4_Y_017:10 8.64062137
11 mux2i_4_Y_017:10 mux2i_4_Y_017:11 8.64062137
12 mux2i_4_Y_017:11 mux2i_4_Y_017:12 8.64062137
13 mux2i_4_Y_017:12 mux2i_4_Y_017:13 8.64062137
14 mux2i_4_Y_017:13 mux2i_4_Y_017:14 6.48046602
15 mux2i_4_Y_017:14 mux2i_4_Y_017:15 6.48046602
16 mux2i_4_Y_017:15 mux2i_4_Y_017:16 6.48046602
17 mux2i_4_Y_017:16 mux2i_4_Y_017:17 6.48046602
18 mux2i_4_Y_017:17 mux2i_4_Y_017:18 6.48046602
19 mux2i_4_Y_017:18 u1:B 0
20 mux2i_4_Y_017:17 mux2i_4_Y_017:19 6.48046602
21 mux2i_4_Y_017:19 u2:A 0
22 mux2i_4_Y_017:15 mux2i_4_Y_017:20 6.48046602
23 mux2i_4_Y_017:20 mux2i_4_Y_017:21 6.48046602
24 mux2i_4_Y_017:21 mux2i_4_Y_017:22 6.48046602
25 mux2i_4_Y_017:22 u3:A 0
26 mux2i_4_Y_017:21 mux2i_4_Y_017:23 6.48046602
27 mux2i_4_Y_017:23 u4:B 0
28 mux2i_4_Y_017:13 mux2i_4_Y_017:24 6.48046602
29 mux2i_4_Y_017:24 mux2i_4_Y_017:25 6.48046602
30 mux2i_4_Y_017:25 mux2i_4_Y_017:26 6.48046602
31 mux2i_4_Y_017:26 mux2i_4_Y_017:27 6.48046602
32 mux2i_4_Y_017:27 mux2i_4_Y_017:28 6.48046602
33 mux2i_4_Y_017:28 u5:B 0
34 mux2i_4_Y_017:27 mux2i_4_Y_017:29 6.48046602
35 mux2i_4_Y_017:29 u6:A 0
36 mux2i_4_Y_017:25 mux2i_4_Y_017:30 6.48046602
37 mux2i_4_Y_017:30 mux2i_4_Y_017:31 6.48046602
38 mux2i_4_Y_017:31 mux2i_4_Y_017:32 6.48046602
39 mux2i_4_Y_017:32 u7:C 0
40 mux2i_4_Y_017:31 mux2i_4_Y_017:33 6.48046602
41 mux2i_4_Y_017:33 u8:A 0
42 mux2i_4_Y_017:10 mux2i_4_Y_017:34 8.64062137
43 mux2i_4_Y_017:34 mux2i_4_Y_017:35 8.64062137
44 mux2i_4_Y_017:35 mux2i_4_Y_017:36 8.64062137
45 mux2i_4_Y_017:36 mux2i_4_Y_017:37 6.48046602
46 mux2i_4_Y_017:37 mux2i_4_Y_017:38 6.48046602
47 mux2i_4_Y_017:38 mux2i_4_Y_017:39 6.48046602
48 mux2i_4_Y_017:39 mux2i_4_Y_017:40 6.48046602
49 mux2i_4_Y_017:40 mux2i_4_Y_017:41 6.48046602
50 mux2i_4_Y_017:41 u9:A 0
51 mux2i_4_Y_017:40 mux2i_4_Y_017:42 6.48046602
52 mux2i_4_Y_017:42 u10:A 0
53 mux2i_4_Y_017:38 mux2i_4_Y_017:43 6.48046602
54 mux2i_4_Y_017:43 mux2i_4_Y_017:44 6.48046602
55 mux2i_4_Y_017:44 mux2i_4_Y_017:45 6.48046602
56 mux2i_4_Y_017:45 u11:B 0
57 mux2i_4_Y_017:44 mux2i_4_Y_017:46 6.48046602
58 mux2i_4_Y_017:46 u12:A 0
59 mux2i_4_Y_017:36 mux2i_4_Y_017:47 6.48046602
60 mux2i_4_Y_017:47 mux2i_4_Y_017:48 6.48046602
61 mux2i_4_Y_017:48 mux2i_4_Y_017:49 6.48046602
62 mux2i_4_Y_017:49 mux2i_4_Y_017:50 6.48046602
63 mux2i_4_Y_017:50 mux2i_4_Y_017:51 6.48046602
64 mux2i_4_Y_017:51 u13:B 0
65 mux2i_4_Y_017:50 mux2i_4_Y_017:52 6.48046602
66 mux2i_4_Y_017:52 u14:A 0
67 mux2i_4_Y_017:48 mux2i_4_Y_017:53 6.48046602
68 mux2i_4_Y_017:53 mux2i_4_Y_017:54 6.48046602
69 mux2i_4_Y_017:54 mux2i_4_Y_017:55 6.48046602
70 mux2i_4_Y_017:55 u15:B 0
71 mux2i_4_Y_017:54 mux2i_4_Y_017:56 6.48046602
72 mux2i_4_Y_017:56 u16:B 0
73 mux2i_4_Y_017:7 mux2i_4_Y_017:57 8.64062137
74 mux2i_4_Y_017:57 mux2i_4_Y_017:58 8.64062137
75 mux2i_4_Y_017:58 mux2i_4_Y_017:59 8.64062137
76 mux2i_4_Y_017:59 mux2i_4_Y_017:60 8.64062137
77 mux2i_4_Y_017:60 mux2i_4_Y_017:61 8.64062137
78 mux2i_4_Y_017:61 mux2i_4_Y_017:62 8.64062137
79 mux2i_4_Y_017:62 mux2i_4_Y_017:63 6.48046602
80 mux2i_4_Y_017:63 mux2i_4_Y_017:64 6.48046602
81 mux2i_4_Y_017:64 mux2i_4_Y_017:65 6.48046602
82 mux2i_4_Y_017:65 mux2i_4_Y_017:66 6.48046602
83 mux2i_4_Y_017:66 mux2i_4_Y_017:67 6.48046602
84 mux2i_4_Y_017:67 u17:A 0
85 mux2i_4_Y_017:66 mux2i_4_Y_017:68 6.48046602
86 mux2i_4_Y_017:68 u18:B 0
87 mux2i_4_Y_017:64 mux2i_4_Y_017:69 6.48046602
88 mux2i_4_Y_017:69 mux2i_4_Y_017:70 6.48046602
89 mux2i_4_Y_017:70 mux2i_4_Y_017:71 6.48046602
90 mux2i_4_Y_017:71 u19:B 0
91 mux2i_4_Y_017:70 mux2i_4_Y_017:72 6.48046602
92 mux2i_4_Y_017:72 u20:A 0
93 mux2i_4_Y_017:62 mux2i_4_Y_017:73 6.48046602
94 mux2i_4_Y_017:73 mux2i_4_Y_017:74 6.48046602
95 mux2i_4_Y_017:74 mux2i_4_Y_017:75 6.48046602
96 mux2i_4_Y_017:75 mux2i_4_Y_017:76 6.48046602
97 mux2i_4_Y_017:76 mux2i_4_Y_017:77 6.48046602
98 mux2i_4_Y_017:77 u21:A 0
99 mux2i_4_Y_017:76 mux2i_4_Y_017:78 6.48046602
100 mux2i_4_Y_017:78 u22:B 0
101 mux2i_4_Y_017:74 mux2i_4_Y_017:79 6.48046602
102 mux2i_4_Y_017:79 mux2i_4_Y_017:80 6.48046602
103 mux2i_4_Y_017:80 mux2i_4_Y_017:81 6.48046602
104 mux2i_4_Y_017:81 u23:C 0
105 mux2i_4_Y_017:80 mux2i_4_Y_017:82 6.48046602
106 mux2i_4_Y_017:82 u24:B 0
107 mux2i_4_Y_017:59 mux2i_4_Y_017:83 8.64062137
108 mux2i_4_Y_017:83 mux2i_4_Y_017:84 8.64062137
109 mux2i_4_Y_017:84 mux2i_4_Y_017:85 8.64062137
110 mux2i_4_Y_017:85 mux2i_4_Y_017:86 6.48046602
111 mux2i_4_Y_017:86 mux2i_4_Y_017:87 6.48046602
112 mux2i_4_Y_017:87 mux2i_4_Y_017:88 6.48046602
113 mux2i_4_Y_017:88 mux2i_4_Y_017:89 6.48046602
114 mux2i_4_Y_017:89 mux2i_4_Y_017:90 6.48046602
115 mux2i_4_Y_017:90 u25:A 0
116 mux2i_4_Y_017:89 mux2i_4_Y_017:91 6.48046602
117 mux2i_4_Y_017:91 u26:A 0
118 mux2i_4_Y_017:87 mux2i_4_Y_017:92 6.48046602
119 mux2i_4_Y_017:92 mux2i_4_Y_017:93 6.48046602
120 mux2i_4_Y_017:93 mux2i_4_Y_017:94 6.48046602
121 mux2i_4_Y_017:94 u27:A 0
122 mux2i_4_Y_017:93 mux2i_4_Y_017:95 6.48046602
123 mux2i_4_Y_017:95 u28:A 0
124 mux2i_4_Y_017:85 mux2i_4_Y_017:96 6.48046602
125 mux2i_4_Y_017:96 mux2i_4_Y_017:97 6.48046602
126 mux2i_4_Y_017:97 mux2i_4_Y_017:98 6.48046602
127 mux2i_4_Y_017:98 mux2i_4_Y_017:99 6.48046602
128 mux2i_4_Y_017:99 mux2i_4_Y_017:100 6.48046602
129 mux2i_4_Y_017:100 u29:C 0
130 mux2i_4_Y_017:99 mux2i_4_Y_017:101 6.48046602
131 mux2i_4_Y_017:101 u30:A 0
132 mux2i_4_Y_017:97 mux2i_4_Y_017:102 6.48046602
133 mux2i_4_Y_017:102 mux2i_4_Y_017:103 6.48046602
134 mux2i_4_Y_017:103 mux2i_4_Y_017:104 6.48046602
135 mux2i_4_Y_017:104 u31:A 0
136 mux2i_4_Y_017:103 mux2i_4_Y_017:105 6.48046602
137 mux2i_4_Y_017:105 u32:A 0
*END
