// Written by abceff nets -seed 1
// Case net mux2i_4_Y_018: mux2i_4 Y driving a comb of fanout 35 in met2
*SPEF "IEEE 1481-1998"
*DESIGN "mux2i_4_Y_018"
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

*D_NET mux2i_4_Y_018 66.3361633
*CONN
*I u0:Y O *D sky130_fd_sc_hd__mux2i_4
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*I u3:A I *D sky130_fd_sc_hd__xnor2_1
*I u4:B I *D sky130_fd_sc_hd__nand3_1
*I u5:A I *D sky130_fd_sc_hd__nand2_1
*I u6:B I *D sky130_fd_sc_hd__xnor2_1
*I u7:B I *D sky130_fd_sc_hd__xnor2_1
*I u8:A I *D sky130_fd_sc_hd__xnor2_1
*I u9:B I *D sky130_fd_sc_hd__xnor2_1
*I u10:A I *D sky130_fd_sc_hd__xnor2_1
*I u11:A I *D sky130_fd_sc_hd__xnor2_1
*I u12:A I *D sky130_fd_sc_hd__nand2_1
*I u13:A I *D sky130_fd_sc_hd__xnor2_1
*I u14:B I *D sky130_fd_sc_hd__nand2_1
*I u15:A I *D sky130_fd_sc_hd__nand2_1
*I u16:C I *D sky130_fd_sc_hd__nand3_1
*I u17:A I *D sky130_fd_sc_hd__nand3_1
*I u18:B I *D sky130_fd_sc_hd__xnor2_1
*I u19:B I *D sky130_fd_sc_hd__xnor2_1
*I u20:B I *D sky130_fd_sc_hd__xnor2_1
*I u21:A I *D sky130_fd_sc_hd__nand2_1
*I u22:B I *D sky130_fd_sc_hd__xnor2_1
*I u23:B I *D sky130_fd_sc_hd__nand2_1
*I u24:B I *D sky130_fd_sc_hd__nand2_1
*I u25:A I *D sky130_fd_sc_hd__nand2_1
*I u26:B I *D sky130_fd_sc_hd__xnor2_1
*I u27:B I *D sky130_fd_sc_hd__xnor2_1
*I u28:A I *D sky130_fd_sc_hd__xnor2_1
*I u29:B I *D sky130_fd_sc_hd__xnor2_1
*I u30:A I *D sky130_fd_sc_hd__xnor2_1
*I u31:A I *D sky130_fd_sc_hd__nand2_1
*I u32:B I *D sky130_fd_sc_hd__xnor2_1
*I u33:B I *D sky130_fd_sc_hd__xnor2_1
*I u34:B I *D sky130_fd_sc_hd__xnor2_1
*I u35:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 mux2i_4_Y_018:1 0.0971958437
2 mux2i_4_Y_018:2 0.477879565
3 mux2i_4_Y_018:3 0.566975755
4 mux2i_4_Y_018:4 0.566975755
5 mux2i_4_Y_018:5 0.283487877
6 mux2i_4_Y_018:6 0.477879565
7 mux2i_4_Y_018:7 0.566975755
8 mux2i_4_Y_018:8 0.566975755
9 mux2i_4_Y_018:9 0.283487877
10 mux2i_4_Y_018:10 0.477879565
11 mux2i_4_Y_018:11 0.566975755
12 mux2i_4_Y_018:12 0.566975755
13 mux2i_4_Y_018:13 0.283487877
14 mux2i_4_Y_018:14 0.477879565
15 mux2i_4_Y_018:15 0.566975755
16 mux2i_4_Y_018:16 0.566975755
17 mux2i_4_Y_018:17 0.283487877
18 mux2i_4_Y_018:18 0.477879565
19 mux2i_4_Y_018:19 0.566975755
20 mux2i_4_Y_018:20 0.566975755
21 mux2i_4_Y_018:21 0.283487877
22 mux2i_4_Y_018:22 0.477879565
23 mux2i_4_Y_018:23 0.566975755
24 mux2i_4_Y_018:24 0.566975755
25 mux2i_4_Y_018:25 0.283487877
26 mux2i_4_Y_018:26 0.477879565
27 mux2i_4_Y_018:27 0.566975755
28 mux2i_4_Y_018:28 0.566975755
29 mux2i_4_Y_018:29 0.283487877
30 mux2i_4_Y_018:30 0.477879565
31 mux2i_4_Y_018:31 0.566975755
32 mux2i_4_Y_018:32 0.566975755
33 mux2i_4_Y_018:33 0.283487877
34 mux2i_4_Y_018:34 0.477879565
35 mux2i_4_Y_018:35 0.566975755
36 mux2i_4_Y_018:36 0.566975755
37 mux2i_4_Y_018:37 0.283487877
38 mux2i_4_Y_018:38 0.477879565
39 mux2i_4_Y_018:39 0.566975755
40 mux2i_4_Y_018:40 0.566975755
41 mux2i_4_Y_018:41 0.283487877
42 mux2i_4_Y_018:42 0.477879565
43 mux2i_4_Y_018:43 0.566975755
44 mux2i_4_Y_018:44 0.566975755
45 mux2i_4_Y_018:45 0.283487877
46 mux2i_4_Y_018:46 0.477879565
47 mux2i_4_Y_018:47 0.566975755
48 mux2i_4_Y_018:48 0.566975755
49 mux2i_4_Y_018:49 0.283487877
50 mux2i_4_Y_018:50 0.477879565
51 mux2i_4_Y_018:51 0.566975755
52 mux2i_4_Y_018:52 0.566975755
53 mux2i_4_Y_018:53 0.283487877
54 mux2i_4_Y_018:54 0.477879565
55 mux2i_4_Y_018:55 0.566975755
56 mux2i_4_Y_018:56 0.566975755
57 mux2i_4_Y_018:57 0.283487877
58 mux2i_4_Y_018:58 0.477879565
59 mux2i_4_Y_018:59 0.566975755
60 mux2i_4_Y_018:60 0.566975755
61 mux2i_4_Y_018:61 0.283487877
62 mux2i_4_Y_018:62 0.477879565
63 mux2i_4_Y_018:63 0.566975755
64 mux2i_4_Y_018:64 0.566975755
65 mux2i_4_Y_018:65 0.283487877
66 mux2i_4_Y_018:66 0.477879565
67 mux2i_4_Y_018:67 0.566975755
68 mux2i_4_Y_018:68 0.566975755
69 mux2i_4_Y_018:69 0.283487877
70 mux2i_4_Y_018:70 0.477879565
71 mux2i_4_Y_018:71 0.566975755
72 mux2i_4_Y_018:72 0.566975755
73 mux2i_4_Y_018:73 0.283487877
74 mux2i_4_Y_018:74 0.477879565
75 mux2i_4_Y_018:75 0.566975755
76 mux2i_4_Y_018:76 0.566975755
77 mux2i_4_Y_018:77 0.283487877
78 mux2i_4_Y_018:78 0.477879565
79 mux2i_4_Y_018:79 0.566975755
80 mux2i_4_Y_018:80 0.566975755
81 mux2i_4_Y_018:81 0.283487877
82 mux2i_4_Y_018:82 0.477879565
83 mux2i_4_Y_018:83 0.566975755
84 mux2i_4_Y_018:84 0.566975755
85 mux2i_4_Y_018:85 0.283487877
86 mux2i_4_Y_018:86 0.477879565
87 mux2i_4_Y_018:87 0.566975755
88 mux2i_4_Y_018:88 0.566975755
89 mux2i_4_Y_018:89 0.283487877
90 mux2i_4_Y_018:90 0.477879565
91 mux2i_4_Y_018:91 0.566975755
92 mux2i_4_Y_018:92 0.566975755
93 mux2i_4_Y_018:93 0.283487877
94 mux2i_4_Y_018:94 0.477879565
95 mux2i_4_Y_018:95 0.566975755
96 mux2i_4_Y_018:96 0.566975755
97 mux2i_4_Y_018:97 0.283487877
98 mux2i_4_Y_018:98 0.477879565
99 mux2i_4_Y_018:99 0.566975755
100 mux2i_4_Y_018:100 0.566975755
101 mux2i_4_Y_018:101 0.283487877
102 mux2i_4_Y_018:102 0.477879565
103 mux2i_4_Y_018:103 0.566975755
104 mux2i_4_Y_018:104 0.566975755
105 mux2i_4_Y_018:105 0.283487877
106 mux2i_4_Y_018:106 0.477879565
107 mux2i_4_Y_018:107 0.566975755
108 mux2i_4_Y_018:108 0.566975755
109 mux2i_4_Y_018:109 0.283487877
110 mux2i_4_Y_018:110 0.477879565
111 mux2i_4_Y_018:111 0.566975755
112 mux2i_4_Y_018:112 0.566975755
113 mux2i_4_Y_018:113 0.283487877
114 mux2i_4_Y_018:114 0.477879565
115 mux2i_4_Y_018:115 0.566975755
116 mux2i_4_Y_018:116 0.566975755
117 mux2i_4_Y_018:117 0.283487877
118 mux2i_4_Y_018:118 0.477879565
119 mux2i_4_Y_018:119 0.566975755
120 mux2i_4_Y_018:120 0.566975755
121 mux2i_4_Y_018:121 0.283487877
122 mux2i_4_Y_018:122 0.477879565
123 mux2i_4_Y_018:123 0.566975755
124 mux2i_4_Y_018:124 0.566975755
125 mux2i_4_Y_018:125 0.283487877
126 mux2i_4_Y_018:126 0.477879565
127 mux2i_4_Y_018:127 0.566975755
128 mux2i_4_Y_018:128 0.566975755
129 mux2i_4_Y_018:129 0.283487877
130 mux2i_4_Y_018:130 0.477879565
131 mux2i_4_Y_018:131 0.566975755
132 mux2i_4_Y_018:132 0.566975755
133 mux2i_4_Y_018:133 0.283487877
134 mux2i_4_Y_018:134 0.477879565
135 mux2i_4_Y_018:135 0.566975755
136 mux2i_4_Y_018:136 0.566975755
137 mux2i_4_Y_018:137 0.283487877
138 mux2i_4_Y_018:138 0.380683721
139 mux2i_4_Y_018:139 0.566975755
140 mux2i_4_Y_018:140 0.566975755
141 mux2i_4_Y_018:141 0.283487877
*RES
1 u0:Y mux2i_4_Y_018:1 0
2 mux2i_4_Y_018:1 mux2i_4_Y_018:2 2.22832431
3 mux2i_4_Y_018:2 mux2i_4_Y_018:3 6.49927923
4 mux2i_4_Y_018:3 mux2i_4_Y_018:4 6.49927923
5 mux2i_4_Y_018:4 mux2i_4_Y_018:5 6.49927923
6 mux2i_4_Y_018:5 u1:B 0
7 mux2i_4_Y_018:2 mux2i_4_Y_018:6 2.22832431
8 mux2i_4_Y_018:6 mux2i_4_Y_018:7 6.49927923
9 mux2i_4_Y_018:7 mux2i_4_Y_018:8 6.49927923
10 mux2i_4_Y_018:8 mux2i_4_Y_018:9 6.49927923
11 mux2i_4_Y_018:9 u2:A 0
12 mux2i_4_Y_018:6 mux2i_4_Y_018:10 2.22832431
13 mux2i_4_Y_018:10 mux2i_4_Y_018:11 6.49927923
14 mux2i_4_Y_018:11 mux2i_4_Y_018:12 6.49927923
15 mux2i_4_Y_018:12 mux2i_4_Y_018:13 6.49927923
16 mux2i_4_Y_018:13 u3:A 0
17 mux2i_4_Y_018:10 mux2i_4_Y_018:14 2.22832431
18 mux2i_4_Y_018:14 mux2i_4_Y_018:15 6.49927923
19 mux2i_4_Y_018:15 mux2i_4_Y_018:16 6.49927923
20 mux2i_4_Y_018:16 mux2i_4_Y_018:17 6.49927923
21 mux2i_4_Y_018:17 u4:B 0
22 mux2i_4_Y_018:14 mux2i_4_Y_018:18 2.22832431
23 mux2i_4_Y_018:18 mux2i_4_Y_018:19 6.49927923
24 mux2i_4_Y_018:19 mux2i_4_Y_018:20 6.49927923
25 mux2i_4_Y_018:20 mux2i_4_Y_018:21 6.49927923
26 mux2i_4_Y_018:21 u5:A 0
27 mux2i_4_Y_018:18 mux2i_4_Y_018:22 2.22832431
28 mux2i_4_Y_018:22 mux2i_4_Y_018:23 6.49927923
29 mux2i_4_Y_018:23 mux2i_4_Y_018:24 6.49927923
30 mux2i_4_Y_018:24 mux2i_4_Y_018:25 6.49927923
31 mux2i_4_Y_018:25 u6:B 0
32 mux2i_4_Y_018:22 mux2i_4_Y_018:26 2.22832431
33 mux2i_4_Y_018:26 mux2i_4_Y_018:27 6.49927923
34 mux2i_4_Y_018:27 mux2i_4_Y_018:28 6.49927923
35 mux2i_4_Y_018:28 mux2i_4_Y_018:29 6.49927923
36 mux2i_4_Y_018:29 u7:B 0
37 mux2i_4_Y_018:26 mux2i_4_Y_018:30 2.22832431
38 mux2i_4_Y_018:30 mux2i_4_Y_018:31 6.49927923
39 mux2i_4_Y_018:31 mux2i_4_Y_018:32 6.49927923
40 mux2i_4_Y_018:32 mux2i_4_Y_018:33 6.49927923
41 mux2i_4_Y_018:33 u8:A 0
42 mux2i_4_Y_018:30 mux2i_4_Y_018:34 2.22832431
43 mux2i_4_Y_018:34 mux2i_4_Y_018:35 6.49927923
44 mux2i_4_Y_018:35 mux2i_4_Y_018:36 6.49927923
45 mux2i_4_Y_018:36 mux2i_4_Y_018:37 6.49927923
46 mux2i_4_Y_018:37 u9:B 0
47 mux2i_4_Y_018:34 mux2i_4_Y_018:38 2.22832431
48 mux2i_4_Y_018:38 mux2i_4_Y_018:39 6.49927923
49 mux2i_4_Y_018:39 mux2i_4_Y_018:40 6.49927923
50 mux2i_4_Y_018:40 mux2i_4_Y_018:41 6.49927923
51 mux2i_4_Y_018:41 u10:A 0
52 mux2i_4_Y_018:38 mux2i_4_Y_018:42 2.22832431
53 mux2i_4_Y_018:42 mux2i_4_Y_018:43 6.49927923
54 mux2i_4_Y_018:43 mux2i_4_Y_018:44 6.49927923
55 mux2i_4_Y_018:44 mux2i_4_Y_018:45 6.49927923
56 mux2i_4_Y_018:45 u11:A 0
57 mux2i_4_Y_018:42 mux2i_4_Y_018:46 2.22832431
58 mux2i_4_Y_018:46 mux2i_4_Y_018:47 6.49927923
59 mux2i_4_Y_018:47 mux2i_4_Y_018:48 6.49927923
60 mux2i_4_Y_018:48 mux2i_4_Y_018:49 6.49927923
61 mux2i_4_Y_018:49 u12:A 0
62 mux2i_4_Y_018:46 mux2i_4_Y_018:50 2.22832431
63 mux2i_4_Y_018:50 mux2i_4_Y_018:51 6.49927923
64 mux2i_4_Y_018:51 mux2i_4_Y_018:52 6.49927923
65 mux2i_4_Y_018:52 mux2i_4_Y_018:53 6.49927923
66 mux2i_4_Y_018:53 u13:A 0
67 mux2i_4_Y_018:50 mux2i_4_Y_018:54 2.22832431
68 mux2i_4_Y_018:54 mux2i_4_Y_018:55 6.49927923
69 mux2i_4_Y_018:55 mux2i_4_Y_018:56 6.49927923
70 mux2i_4_Y_018:56 mux2i_4_Y_018:57 6.49927923
71 mux2i_4_Y_018:57 u14:B 0
72 mux2i_4_Y_018:54 mux2i_4_Y_018:58 2.22832431
73 mux2i_4_Y_018:58 mux2i_4_Y_018:59 6.49927923
74 mux2i_4_Y_018:59 mux2i_4_Y_018:60 6.49927923
75 mux2i_4_Y_018:60 mux2i_4_Y_018:61 6.49927923
76 mux2i_4_Y_018:61 u15:A 0
77 mux2i_4_Y_018:58 mux2i_4_Y_018:62 2.22832431
78 mux2i_4_Y_018:62 mux2i_4_Y_018:63 6.49927923
79 mux2i_4_Y_018:63 mux2i_4_Y_018:64 6.49927923
80 mux2i_4_Y_018:64 mux2i_4_Y_018:65 6.49927923
81 mux2i_4_Y_018:65 u16:C 0
82 mux2i_4_Y_018:62 mux2i_4_Y_018:66 2.22832431
83 mux2i_4_Y_018:66 mux2i_4_Y_018:67 6.49927923
84 mux2i_4_Y_018:67 mux2i_4_Y_018:68 6.49927923
85 mux2i_4_Y_018:68 mux2i_4_Y_018:69 6.49927923
86 mux2i_4_Y_018:69 u17:A 0
87 mux2i_4_Y_018:66 mux2i_4_Y_018:70 2.22832431
88 mux2i_4_Y_018:70 mux2i_4_Y_018:71 6.49927923
89 mux2i_4_Y_018:71 mux2i_4_Y_018:72 6.49927923
90 mux2i_4_Y_018:72 mux2i_4_Y_018:73 6.49927923
91 mux2i_4_Y_018:73 u18:B 0
92 mux2i_4_Y_018:70 mux2i_4_Y_018:74 2.22832431
93 mux2i_4_Y_018:74 mux2i_4_Y_018:75 6.49927923
94 mux2i_4_Y_018:75 mux2i_4_Y_018:76 6.49927923
95 mux2i_4_Y_018:76 mux2i_4_Y_018:77 6.49927923
96 mux2i_4_Y_018:77 u19:B 0
97 mux2i_4_Y_018:74 mux2i_4_Y_018:78 2.22832431
98 mux2i_4_Y_018:78 mux2i_4_Y_018:79 6.49927923
99 mux2i_4_Y_018:79 mux2i_4_Y_018:80 6.49927923
100 mux2i_4_Y_018:80 mux2i_4_Y_018:81 6.49927923
101 mux2i_4_Y_018:81 u20:B 0
102 mux2i_4_Y_018:78 mux2i_4_Y_018:82 2.22832431
103 mux2i_4_Y_018:82 mux2i_4_Y_018:83 6.49927923
104 mux2i_4_Y_018:83 mux2i_4_Y_018:84 6.49927923
105 mux2i_4_Y_018:84 mux2i_4_Y_018:85 6.49927923
106 mux2i_4_Y_018:85 u21:A 0
107 mux2i_4_Y_018:82 mux2i_4_Y_018:86 2.22832431
108 mux2i_4_Y_018:86 mux2i_4_Y_018:87 6.49927923
109 mux2i_4_Y_018:87 mux2i_4_Y_018:88 6.49927923
110 mux2i_4_Y_018:88 mux2i_4_Y_018:89 6.49927923
111 mux2i_4_Y_018:89 u22:B 0
112 mux2i_4_Y_018:86 mux2i_4_Y_018:90 2.22832431
113 mux2i_4_Y_018:90 mux2i_4_Y_018:91 6.49927923
114 mux2i_4_Y_018:91 mux2i_4_Y_018:92 6.49927923
115 mux2i_4_Y_018:92 mux2i_4_Y_018:93 6.49927923
116 mux2i_4_Y_018:93 u23:B 0
117 mux2i_4_Y_018:90 mux2i_4_Y_018:94 2.22832431
118 mux2i_4_Y_018:94 mux2i_4_Y_018:95 6.49927923
119 mux2i_4_Y_018:95 mux2i_4_Y_018:96 6.49927923
120 mux2i_4_Y_018:96 mux2i_4_Y_018:97 6.49927923
121 mux2i_4_Y_018:97 u24:B 0
122 mux2i_4_Y_018:94 mux2i_4_Y_018:98 2.22832431
123 mux2i_4_Y_018:98 mux2i_4_Y_018:99 6.49927923
124 mux2i_4_Y_018:99 mux2i_4_Y_018:100 6.49927923
125 mux2i_4_Y_018:100 mux2i_4_Y_018:101 6.49927923
126 mux2i_4_Y_018:101 u25:A 0
127 mux2i_4_Y_018:98 mux2i_4_Y_018:102 2.22832431
128 mux2i_4_Y_018:102 mux2i_4_Y_018:103 6.49927923
129 mux2i_4_Y_018:103 mux2i_4_Y_018:104 6.49927923
130 mux2i_4_Y_018:104 mux2i_4_Y_018:105 6.49927923
131 mux2i_4_Y_018:105 u26:B 0
132 mux2i_4_Y_018:102 mux2i_4_Y_018:106 2.22832431
133 mux2i_4_Y_018:106 mux2i_4_Y_018:107 6.49927923
134 mux2i_4_Y_018:107 mux2i_4_Y_018:108 6.49927923
135 mux2i_4_Y_018:108 mux2i_4_Y_018:109 6.49927923
136 mux2i_4_Y_018:109 u27:B 0
137 mux2i_4_Y_018:106 mux2i_4_Y_018:110 2.22832431
138 mux2i_4_Y_018:110 mux2i_4_Y_018:111 6.49927923
139 mux2i_4_Y_018:111 mux2i_4_Y_018:112 6.49927923
140 mux2i_4_Y_018:112 mux2i_4_Y_018:113 6.49927923
141 mux2i_4_Y_018:113 u28:A 0
142 mux2i_4_Y_018:110 mux2i_4_Y_018:114 2.22832431
143 mux2i_4_Y_018:114 mux2i_4_Y_018:115 6.49927923
144 mux2i_4_Y_018:115 mux2i_4_Y_018:116 6.49927923
145 mux2i_4_Y_018:116 mux2i_4_Y_018:117 6.49927923
146 mux2i_4_Y_018:117 u29:B 0
147 mux2i_4_Y_018:114 mux2i_4_Y_018:118 2.22832431
148 mux2i_4_Y_018:118 mux2i_4_Y_018:119 6.49927923
149 mux2i_4_Y_018:119 mux2i_4_Y_018:120 6.49927923
150 mux2i_4_Y_018:120 mux2i_4_Y_018:121 6.49927923
151 mux2i_4_Y_018:121 u30:A 0
152 mux2i_4_Y_018:118 mux2i_4_Y_018:122 2.22832431
153 mux2i_4_Y_018:122 mux2i_4_Y_018:123 6.49927923
154 mux2i_4_Y_018:123 mux2i_4_Y_018:124 6.49927923
155 mux2i_4_Y_018:124 mux2i_4_Y_018:125 6.49927923
156 mux2i_4_Y_018:125 u31:A 0
157 mux2i_4_Y_018:122 mux2i_4_Y_018:126 2.22832431
158 mux2i_4_Y_018:126 mux2i_4_Y_018:127 6.49927923
159 mux2i_4_Y_018:127 mux2i_4_Y_018:128 6.49927923
160 mux2i_4_Y_018:128 mux2i_4_Y_018:129 6.49927923
161 mux2i_4_Y_018:129 u32:B 0
162 mux2i_4_Y_018:126 mux2i_4_Y_018:130 2.22832431
163 mux2i_4_Y_018:130 mux2i_4_Y_018:131 6.49927923
164 mux2i_4_Y_018:131 mux2i_4_Y_018:132 6.49927923
165 mux2i_4_Y_018:132 mux2i_4_Y_018:133 6.49927923
166 mux2i_4_Y_018:133 u33:B 0
167 mux2i_4_Y_018:130 mux2i_4_Y_018:134 2.22832431
168 mux2i_4_Y_018:134 mux2i_4_Y_018:135 6.49927923
169 mux2i_4_Y_018:135 mux2i_4_Y_018:136 6.49927923
170 mux2i_4_Y_018:136 mux2i_4_Y_018:137 6.49927923
171 mux2i_4_Y_018:137 u34:B 0
172 mux2i_4_Y_018:134 mux2i_4_Y_018:138 2.22832431
173 mux2i_4_Y_018:138 mux2i_4_Y_018:139 6.49927923
174 mux2i_4_Y_018:139 mux2i_4_Y_018:140 6.49927923
175 mux2i_4_Y_018:140 mux2i_4_Y_018:141 6.49927923
176 mux2i_4_Y_018:141 u35:A 0
*END
