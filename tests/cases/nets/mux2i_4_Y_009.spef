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

*D_NET mux2i_4_Y_009 97.1829209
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
1 mux2i_4_Y_009:1 0.303696628
2 mux2i_4_Y_009:2 0.607393256
3 mux2i_4_Y_009:3 1.01232209
4 mux2i_4_Y_009:4 0.809857675
5 mux2i_4_Y_009:5 0.809857675
6 mux2i_4_Y_009:6 0.809857675
7 mux2i_4_Y_009:7 0.809857675
8 mux2i_4_Y_009:8 0.809857675
9 mux2i_4_Y_009:9 0.404928837
10 mux2i_4_Y_009:10 0.607393256
11 mux2i_4_Y_009:11 1.01232209
12 mux2i_4_Y_009:12 0.809857675
13 mux2i_4_Y_009:13 0.809857675
14 mux2i_4_Y_009:14 0.809857675
15 mux2i_4_Y_009:15 0.809857675
16 mux2i_4_Y_009:16 0.809857675
17 mux2i_4_Y_009:17 0.404928837
18 mux2i_4_Y_009:18 0.607393256
19 mux2i_4_Y_009:19 1.01232209
20 mux2i_4_Y_009:20 0.809857675
21 mux2i_4_Y_009:21 0.809857675
22 mux2i_4_Y_009:22 0.809857675
23 mux2i_4_Y_009:23 0.809857675
24 mux2i_4_Y_009:24 0.809857675
25 mux2i_4_Y_009:25 0.404928837
26 mux2i_4_Y_009:26 0.607393256
27 mux2i_4_Y_009:27 1.01232209
28 mux2i_4_Y_009:28 0.809857675
29 mux2i_4_Y_009:29 0.809857675
30 mux2i_4_Y_009:30 0.809857675
31 mux2i_4_Y_009:31 0.809857675
32 mux2i_4_Y_009:32 0.809857675
33 mux2i_4_Y_009:33 0.404928837
34 mux2i_4_Y_009:34 0.607393256
35 mux2i_4_Y_009:35 1.01232209
36 mux2i_4_Y_009:36 0.809857675
37 mux2i_4_Y_009:37 0.809857675
38 mux2i_4_Y_009:38 0.809857675
39 mux2i_4_Y_009:39 0.809857675
40 mux2i_4_Y_009:40 0.809857675
41 mux2i_4_Y_009:41 0.404928837
42 mux2i_4_Y_009:42 0.607393256
43 mux2i_4_Y_009:43 1.01232209
44 mux2i_4_Y_009:44 0.809857675
45 mux2i_4_Y_009:45 0.809857675
46 mux2i_4_Y_009:46 0.809857675
47 mux2i_4_Y_009:47 0.809857675
48 mux2i_4_Y_009:48 0.809857675
49 mux2i_4_Y_009:49 0.404928837
50 mux2i_4_Y_009:50 0.607393256
51 mux2i_4_Y_009:51 1.01232209
52 mux2i_4_Y_009:52 0.809857675
53 mux2i_4_Y_009:53 0.809857675
54 mux2i_4_Y_009:54 0.809857675
55 mux2i_4_Y_009:55 0.809857675
56 mux2i_4_Y_009:56 0.809857675
57 mux2i_4_Y_009:57 0.404928837
58 mux2i_4_Y_009:58 0.607393256
59 mux2i_4_Y_009:59 1.01232209
60 mux2i_4_Y_009:60 0.809857675
61 mux2i_4_Y_009:61 0.809857675
62 mux2i_4_Y_009:62 0.809857675
63 mux2i_4_Y_009:63 0.809857675
64 mux2i_4_Y_009:64 0.809857675
65 mux2i_4_Y_009:65 0.404928837
66 mux2i_4_Y_009:66 0.607393256
67 mux2i_4_Y_009:67 1.01232209
68 mux2i_4_Y_009:68 0.809857675
69 mux2i_4_Y_009:69 0.809857675
70 mux2i_4_Y_009:70 0.809857675
71 mux2i_4_Y_009:71 0.809857675
72 mux2i_4_Y_009:72 0.809857675
73 mux2i_4_Y_009:73 0.404928837
74 mux2i_4_Y_009:74 0.607393256
75 mux2i_4_Y_009:75 1.01232209
76 mux2i_4_Y_009:76 0.809857675
77 mux2i_4_Y_009:77 0.809857675
78 mux2i_4_Y_009:78 0.809857675
79 mux2i_4_Y_009:79 0.809857675
80 mux2i_4_Y_009:80 0.809857675
81 mux2i_4_Y_009:81 0.404928837
82 mux2i_4_Y_009:82 0.607393256
83 mux2i_4_Y_009:83 1.01232209
84 mux2i_4_Y_009:84 0.809857675
85 mux2i_4_Y_009:85 0.809857675
86 mux2i_4_Y_009:86 0.809857675
87 mux2i_4_Y_009:87 0.809857675
88 mux2i_4_Y_009:88 0.809857675
89 mux2i_4_Y_009:89 0.404928837
90 mux2i_4_Y_009:90 0.607393256
91 mux2i_4_Y_009:91 1.01232209
92 mux2i_4_Y_009:92 0.809857675
93 mux2i_4_Y_009:93 0.809857675
94 mux2i_4_Y_009:94 0.809857675
95 mux2i_4_Y_009:95 0.809857675
96 mux2i_4_Y_009:96 0.809857675
97 mux2i_4_Y_009:97 0.404928837
98 mux2i_4_Y_009:98 0.607393256
99 mux2i_4_Y_009:99 1.01232209
100 mux2i_4_Y_009:100 0.809857675
101 mux2i_4_Y_009:101 0.809857675
102 mux2i_4_Y_009:102 0.809857675
103 mux2i_4_Y_009:103 0.809857675
104 mux2i_4_Y_009:104 0.809857675
105 mux2i_4_Y_009:105 0.404928837
106 mux2i_4_Y_009:106 0.607393256
107 mux2i_4_Y_009:107 1.01232209
108 mux2i_4_Y_009:108 0.809857675
109 mux2i_4_Y_009:109 0.809857675
110 mux2i_4_Y_009:110 0.809857675
111 mux2i_4_Y_009:111 0.809857675
112 mux2i_4_Y_009:112 0.809857675
113 mux2i_4_Y_009:113 0.404928837
114 mux2i_4_Y_009:114 0.607393256
115 mux2i_4_Y_009:115 1.01232209
116 mux2i_4_Y_009:116 0.809857675
117 mux2i_4_Y_009:117 0.809857675
118 mux2i_4_Y_009:118 0.809857675
119 mux2i_4_Y_009:119 0.809857675
120 mux2i_4_Y_009:120 0.809857675
121 mux2i_4_Y_009:121 0.404928837
122 mux2i_4_Y_009:122 0.607393256
123 mux2i_4_Y_009:123 0.708625465
124 mux2i_4_Y_009:124 0.809857675
125 mux2i_4_Y_009:125 0.809857675
126 mux2i_4_Y_009:126 0.809857675
127 mux2i_4_Y_009:127 0.809857675
128 mux2i_4_Y_009:128 0.809857675
129 mux2i_4_Y_009:129 0.404928837
*RES
1 u0:Y mux2i_4_Y_009:1 0
2 mux2i_4_Y_009:1 mux2i_4_Y_009:2 521.581217
3 mux2i_4_Y_009:2 mux2i_4_Y_009:3 521.581217
4 mux2i_4_Y_009:3 mux2i_4_Y_009:4 695.441623
5 mux2i_4_Y_009:4 mux2i_4_Y_009:5 695.441623
6 mux2i_4_Y_009:5 mux2i_4_Y_009:6 695.441623
7 mux2i_4_Y_009:6 mux2i_4_Y_009:7 695.441623
8 mux2i_4_Y_009:7 mux2i_4_Y_009:8 695.441623
9 mux2i_4_Y_009:8 mux2i_4_Y_009:9 695.441623
10 mux2i_4_Y_009:9 u1:B 0
11 mux2i_4_Y_009:3 mux2i_4_Y_009:10 521.581217
12 mux2i_4_Y_009:10 mux2i_4_Y_009:11 521.581217
13 mux2i_4_Y_009:11 mux2i_4_Y_009:12 695.441623
14 mux2i_4_Y_009:12 mux2i_4_Y_009:13 695.441623
15 mux2i_4_Y_009:13 mux2i_4_Y_009:14 695.441623
16 mux2i_4_Y_009:14 mux2i_4_Y_009:15 695.441623
17 mux2i_4_Y_009:15 mux2i_4_Y_009:16 695.441623
18 mux2i_4_Y_009:16 mux2i_4_Y_009:17 695.441623
19 mux2i_4_Y_009:17 u2:B 0
20 mux2i_4_Y_009:11 mux2i_4_Y_009:18 521.581217
21 mux2i_4_Y_009:18 mux2i_4_Y_009:19 521.581217
22 mux2i_4_Y_009:19 mux2i_4_Y_009:20 695.441623
23 mux2i_4_Y_009:20 mux2i_4_Y_009:21 695.441623
24 mux2i_4_Y_009:21 mux2i_4_Y_009:22 695.441623
25 mux2i_4_Y_009:22 mux2i_4_Y_009:23 695.441623
26 mux2i_4_Y_009:23 mux2i_4_Y_009:24 695.441623
27 mux2i_4_Y_009:24 mux2i_4_Y_009:25 695.441623
28 mux2i_4_Y_009:25 u3:B 0
29 mux2i_4_Y_009:19 mux2i_4_Y_009:26 521.581217
30 mux2i_4_Y_009:26 mux2i_4_Y_009:27 521.581217
31 mux2i_4_Y_009:27 mux2i_4_Y_009:28 695.441623
32 mux2i_4_Y_009:28 mux2i_4_Y_009:29 695.441623
33 mux2i_4_Y_009:29 mux2i_4_Y_009:30 695.441623
34 mux2i_4_Y_009:30 mux2i_4_Y_009:31 695.441623
35 mux2i_4_Y_009:31 mux2i_4_Y_009:32 695.441623
36 mux2i_4_Y_009:32 mux2i_4_Y_009:33 695.441623
37 mux2i_4_Y_009:33 u4:B 0
38 mux2i_4_Y_009:27 mux2i_4_Y_009:34 521.581217
39 mux2i_4_Y_009:34 mux2i_4_Y_009:35 521.581217
40 mux2i_4_Y_009:35 mux2i_4_Y_009:36 695.441623
41 mux2i_4_Y_009:36 mux2i_4_Y_009:37 695.441623
42 mux2i_4_Y_009:37 mux2i_4_Y_009:38 695.441623
43 mux2i_4_Y_009:38 mux2i_4_Y_009:39 695.441623
44 mux2i_4_Y_009:39 mux2i_4_Y_009:40 695.441623
45 mux2i_4_Y_009:40 mux2i_4_Y_009:41 695.441623
46 mux2i_4_Y_009:41 u5:A 0
47 mux2i_4_Y_009:35 mux2i_4_Y_009:42 521.581217
48 mux2i_4_Y_009:42 mux2i_4_Y_009:43 521.581217
49 mux2i_4_Y_009:43 mux2i_4_Y_009:44 695.441623
50 mux2i_4_Y_009:44 mux2i_4_Y_009:45 695.441623
51 mux2i_4_Y_009:45 mux2i_4_Y_009:46 695.441623
52 mux2i_4_Y_009:46 mux2i_4_Y_009:47 695.441623
53 mux2i_4_Y_009:47 mux2i_4_Y_009:48 695.441623
54 mux2i_4_Y_009:48 mux2i_4_Y_009:49 695.441623
55 mux2i_4_Y_009:49 u6:B 0
56 mux2i_4_Y_009:43 mux2i_4_Y_009:50 521.581217
57 mux2i_4_Y_009:50 mux2i_4_Y_009:51 521.581217
58 mux2i_4_Y_009:51 mux2i_4_Y_009:52 695.441623
59 mux2i_4_Y_009:52 mux2i_4_Y_009:53 695.441623
60 mux2i_4_Y_009:53 mux2i_4_Y_009:54 695.441623
61 mux2i_4_Y_009:54 mux2i_4_Y_009:55 695.441623
62 mux2i_4_Y_009:55 mux2i_4_Y_009:56 695.441623
63 mux2i_4_Y_009:56 mux2i_4_Y_009:57 695.441623
64 mux2i_4_Y_009:57 u7:A 0
65 mux2i_4_Y_009:51 mux2i_4_Y_009:58 521.581217
66 mux2i_4_Y_009:58 mux2i_4_Y_009:59 521.581217
67 mux2i_4_Y_009:59 mux2i_4_Y_009:60 695.441623
68 mux2i_4_Y_009:60 mux2i_4_Y_009:61 695.441623
69 mux2i_4_Y_009:61 mux2i_4_Y_009:62 695.441623
70 mux2i_4_Y_009:62 mux2i_4_Y_009:63 695.441623
71 mux2i_4_Y_009:63 mux2i_4_Y_009:64 695.441623
72 mux2i_4_Y_009:64 mux2i_4_Y_009:65 695.441623
73 mux2i_4_Y_009:65 u8:B 0
74 mux2i_4_Y_009:59 mux2i_4_Y_009:66 521.581217
75 mux2i_4_Y_009:66 mux2i_4_Y_009:67 521.581217
76 mux2i_4_Y_009:67 mux2i_4_Y_009:68 695.441623
77 mux2i_4_Y_009:68 mux2i_4_Y_009:69 695.441623
78 mux2i_4_Y_009:69 mux2i_4_Y_009:70 695.441623
79 mux2i_4_Y_009:70 mux2i_4_Y_009:71 695.441623
80 mux2i_4_Y_009:71 mux2i_4_Y_009:72 695.441623
81 mux2i_4_Y_009:72 mux2i_4_Y_009:73 695.441623
82 mux2i_4_Y_009:73 u9:A 0
83 mux2i_4_Y_009:67 mux2i_4_Y_009:74 521.581217
84 mux2i_4_Y_009:74 mux2i_4_Y_009:75 521.581217
85 mux2i_4_Y_009:75 mux2i_4_Y_009:76 695.441623
86 mux2i_4_Y_009:76 mux2i_4_Y_009:77 695.441623
87 mux2i_4_Y_009:77 mux2i_4_Y_009:78 695.441623
88 mux2i_4_Y_009:78 mux2i_4_Y_009:79 695.441623
89 mux2i_4_Y_009:79 mux2i_4_Y_009:80 695.441623
90 mux2i_4_Y_009:80 mux2i_4_Y_009:81 695.441623
91 mux2i_4_Y_009:81 u10:A 0
92 mux2i_4_Y_009:75 mux2i_4_Y_009:82 521.581217
93 mux2i_4_Y_009:82 mux2i_4_Y_009:83 521.581217
94 mux2i_4_Y_009:83 mux2i_4_Y_009:84 695.441623
95 mux2i_4_Y_009:84 mux2i_4_Y_009:85 695.441623
96 mux2i_4_Y_009:85 mux2i_4_Y_009:86 695.441623
97 mux2i_4_Y_009:86 mux2i_4_Y_009:87 695.441623
98 mux2i_4_Y_009:87 mux2i_4_Y_009:88 695.441623
99 mux2i_4_Y_009:88 mux2i_4_Y_009:89 695.441623
100 mux2i_4_Y_009:89 u11:B 0
101 mux2i_4_Y_009:83 mux2i_4_Y_009:90 521.581217
102 mux2i_4_Y_009:90 mux2i_4_Y_009:91 521.581217
103 mux2i_4_Y_009:91 mux2i_4_Y_009:92 695.441623
104 mux2i_4_Y_009:92 mux2i_4_Y_009:93 695.441623
105 mux2i_4_Y_009:93 mux2i_4_Y_009:94 695.441623
106 mux2i_4_Y_009:94 mux2i_4_Y_009:95 695.441623
107 mux2i_4_Y_009:95 mux2i_4_Y_009:96 695.441623
108 mux2i_4_Y_009:96 mux2i_4_Y_009:97 695.441623
109 mux2i_4_Y_009:97 u12:B 0
110 mux2i_4_Y_009:91 mux2i_4_Y_009:98 521.581217
111 mux2i_4_Y_009:98 mux2i_4_Y_009:99 521.581217
112 mux2i_4_Y_009:99 mux2i_4_Y_009:100 695.441623
113 mux2i_4_Y_009:100 mux2i_4_Y_009:101 695.441623
114 mux2i_4_Y_009:101 mux2i_4_Y_009:102 695.441623
115 mux2i_4_Y_009:102 mux2i_4_Y_009:103 695.441623
116 mux2i_4_Y_009:103 mux2i_4_Y_009:104 695.441623
117 mux2i_4_Y_009:104 mux2i_4_Y_009:105 695.441623
118 mux2i_4_Y_009:105 u13:A 0
119 mux2i_4_Y_009:99 mux2i_4_Y_009:106 521.581217
120 mux2i_4_Y_009:106 mux2i_4_Y_009:107 521.581217
121 mux2i_4_Y_009:107 mux2i_4_Y_009:108 695.441623
122 mux2i_4_Y_009:108 mux2i_4_Y_009:109 695.441623
123 mux2i_4_Y_009:109 mux2i_4_Y_009:110 695.441623
124 mux2i_4_Y_009:110 mux2i_4_Y_009:111 695.441623
125 mux2i_4_Y_009:111 mux2i_4_Y_009:112 695.441623
126 mux2i_4_Y_009:112 mux2i_4_Y_009:113 695.441623
127 mux2i_4_Y_009:113 u14:B 0
128 mux2i_4_Y_009:107 mux2i_4_Y_009:114 521.581217
129 mux2i_4_Y_009:114 mux2i_4_Y_009:115 521.581217
130 mux2i_4_Y_009:115 mux2i_4_Y_009:116 695.441623
131 mux2i_4_Y_009:116 mux2i_4_Y_009:117 695.441623
132 mux2i_4_Y_009:117 mux2i_4_Y_009:118 695.441623
133 mux2i_4_Y_009:118 mux2i_4_Y_009:119 695.441623
134 mux2i_4_Y_009:119 mux2i_4_Y_009:120 695.441623
135 mux2i_4_Y_009:120 mux2i_4_Y_009:121 695.441623
136 mux2i_4_Y_009:121 u15:A 0
137 mux2i_4_Y_009:115 mux2i_4_Y_009:122 521.581217
138 mux2i_4_Y_009:122 mux2i_4_Y_009:123 521.581217
139 mux2i_4_Y_009:123 mux2i_4_Y_009:124 695.441623
140 mux2i_4_Y_009:124 mux2i_4_Y_009:125 695.441623
141 mux2i_4_Y_009:125 mux2i_4_Y_009:126 695.441623
142 mux2i_4_Y_009:126 mux2i_4_Y_009:127 695.441623
143 mux2i_4_Y_009:127 mux2i_4_Y_009:128 695.441623
144 mux2i_4_Y_009:128 mux2i_4_Y_009:129 695.441623
145 mux2i_4_Y_009:129 u16:A 0
*END
