// Written by abceff nets -seed 1
// Case net mux2i_4_Y_023: mux2i_4 Y driving a comb of fanout 16 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "mux2i_4_Y_023"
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

*D_NET mux2i_4_Y_023 101.089024
*CONN
*I u0:Y O *D sky130_fd_sc_hd__mux2i_4
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__nand2_1
*I u3:B I *D sky130_fd_sc_hd__xnor2_1
*I u4:A I *D sky130_fd_sc_hd__xnor2_1
*I u5:A I *D sky130_fd_sc_hd__nand2_1
*I u6:A I *D sky130_fd_sc_hd__nand3_1
*I u7:B I *D sky130_fd_sc_hd__xnor2_1
*I u8:B I *D sky130_fd_sc_hd__xnor2_1
*I u9:A I *D sky130_fd_sc_hd__xnor2_1
*I u10:A I *D sky130_fd_sc_hd__nand2_1
*I u11:B I *D sky130_fd_sc_hd__xnor2_1
*I u12:B I *D sky130_fd_sc_hd__nand2_1
*I u13:B I *D sky130_fd_sc_hd__xnor2_1
*I u14:A I *D sky130_fd_sc_hd__xnor2_1
*I u15:B I *D sky130_fd_sc_hd__nand2_1
*I u16:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 mux2i_4_Y_023:1 0.315903199
2 mux2i_4_Y_023:2 0.631806399
3 mux2i_4_Y_023:3 1.05301066
4 mux2i_4_Y_023:4 0.842408532
5 mux2i_4_Y_023:5 0.842408532
6 mux2i_4_Y_023:6 0.842408532
7 mux2i_4_Y_023:7 0.842408532
8 mux2i_4_Y_023:8 0.842408532
9 mux2i_4_Y_023:9 0.421204266
10 mux2i_4_Y_023:10 0.631806399
11 mux2i_4_Y_023:11 1.05301066
12 mux2i_4_Y_023:12 0.842408532
13 mux2i_4_Y_023:13 0.842408532
14 mux2i_4_Y_023:14 0.842408532
15 mux2i_4_Y_023:15 0.842408532
16 mux2i_4_Y_023:16 0.842408532
17 mux2i_4_Y_023:17 0.421204266
18 mux2i_4_Y_023:18 0.631806399
19 mux2i_4_Y_023:19 1.05301066
20 mux2i_4_Y_023:20 0.842408532
21 mux2i_4_Y_023:21 0.842408532
22 mux2i_4_Y_023:22 0.842408532
23 mux2i_4_Y_023:23 0.842408532
24 mux2i_4_Y_023:24 0.842408532
25 mux2i_4_Y_023:25 0.421204266
26 mux2i_4_Y_023:26 0.631806399
27 mux2i_4_Y_023:27 1.05301066
28 mux2i_4_Y_023:28 0.842408532
29 mux2i_4_Y_023:29 0.842408532
30 mux2i_4_Y_023:30 0.842408532
31 mux2i_4_Y_023:31 0.842408532
32 mux2i_4_Y_023:32 0.842408532
33 mux2i_4_Y_023:33 0.421204266
34 mux2i_4_Y_023:34 0.631806399
35 mux2i_4_Y_023:35 1.05301066
36 mux2i_4_Y_023:36 0.842408532
37 mux2i_4_Y_023:37 0.842408532
38 mux2i_4_Y_023:38 0.842408532
39 mux2i_4_Y_023:39 0.842408532
40 mux2i_4_Y_023:40 0.842408532
41 mux2i_4_Y_023:41 0.421204266
42 mux2i_4_Y_023:42 0.631806399
43 mux2i_4_Y_023:43 1.05301066
44 mux2i_4_Y_023:44 0.842408532
45 mux2i_4_Y_023:45 0.842408532
46 mux2i_4_Y_023:46 0.842408532
47 mux2i_4_Y_023:47 0.842408532
48 mux2i_4_Y_023:48 0.842408532
49 mux2i_4_Y_023:49 0.421204266
50 mux2i_4_Y_023:50 0.631806399
51 mux2i_4_Y_023:51 1.05301066
52 mux2i_4_Y_023:52 0.842408532
53 mux2i_4_Y_023:53 0.842408532
54 mux2i_4_Y_023:54 0.842408532
55 mux2i_4_Y_023:55 0.842408532
56 mux2i_4_Y_023:56 0.842408532
57 mux2i_4_Y_023:57 0.421204266
58 mux2i_4_Y_023:58 0.631806399
59 mux2i_4_Y_023:59 1.05301066
60 mux2i_4_Y_023:60 0.842408532
61 mux2i_4_Y_023:61 0.842408532
62 mux2i_4_Y_023:62 0.842408532
63 mux2i_4_Y_023:63 0.842408532
64 mux2i_4_Y_023:64 0.842408532
65 mux2i_4_Y_023:65 0.421204266
66 mux2i_4_Y_023:66 0.631806399
67 mux2i_4_Y_023:67 1.05301066
68 mux2i_4_Y_023:68 0.842408532
69 mux2i_4_Y_023:69 0.842408532
70 mux2i_4_Y_023:70 0.842408532
71 mux2i_4_Y_023:71 0.842408532
72 mux2i_4_Y_023:72 0.842408532
73 mux2i_4_Y_023:73 0.421204266
74 mux2i_4_Y_023:74 0.631806399
75 mux2i_4_Y_023:75 1.05301066
76 mux2i_4_Y_023:76 0.842408532
77 mux2i_4_Y_023:77 0.842408532
78 mux2i_4_Y_023:78 0.842408532
79 mux2i_4_Y_023:79 0.842408532
80 mux2i_4_Y_023:80 0.842408532
81 mux2i_4_Y_023:81 0.421204266
82 mux2i_4_Y_023:82 0.631806399
83 mux2i_4_Y_023:83 1.05301066
84 mux2i_4_Y_023:84 0.842408532
85 mux2i_4_Y_023:85 0.842408532
86 mux2i_4_Y_023:86 0.842408532
87 mux2i_4_Y_023:87 0.842408532
88 mux2i_4_Y_023:88 0.842408532
89 mux2i_4_Y_023:89 0.421204266
90 mux2i_4_Y_023:90 0.631806399
91 mux2i_4_Y_023:91 1.05301066
92 mux2i_4_Y_023:92 0.842408532
93 mux2i_4_Y_023:93 0.842408532
94 mux2i_4_Y_023:94 0.842408532
95 mux2i_4_Y_023:95 0.842408532
96 mux2i_4_Y_023:96 0.842408532
97 mux2i_4_Y_023:97 0.421204266
98 mux2i_4_Y_023:98 0.631806399
99 mux2i_4_Y_023:99 1.05301066
100 mux2i_4_Y_023:100 0.842408532
101 mux2i_4_Y_023:101 0.842408532
102 mux2i_4_Y_023:102 0.842408532
103 mux2i_4_Y_023:103 0.842408532
104 mux2i_4_Y_023:104 0.842408532
105 mux2i_4_Y_023:105 0.421204266
106 mux2i_4_Y_023:106 0.631806399
107 mux2i_4_Y_023:107 1.05301066
108 mux2i_4_Y_023:108 0.842408532
109 mux2i_4_Y_023:109 0.842408532
110 mux2i_4_Y_023:110 0.842408532
111 mux2i_4_Y_023:111 0.842408532
112 mux2i_4_Y_023:112 0.842408532
113 mux2i_4_Y_023:113 0.421204266
114 mux2i_4_Y_023:114 0.631806399
115 mux2i_4_Y_023:115 1.05301066
116 mux2i_4_Y_023:116 0.842408532
117 mux2i_4_Y_023:117 0.842408532
118 mux2i_4_Y_023:118 0.842408532
119 mux2i_4_Y_023:119 0.842408532
120 mux2i_4_Y_023:120 0.842408532
121 mux2i_4_Y_023:121 0.421204266
122 mux2i_4_Y_023:122 0.631806399
123 mux2i_4_Y_023:123 0.737107465
124 mux2i_4_Y_023:124 0.842408532
125 mux2i_4_Y_023:125 0.842408532
126 mux2i_4_Y_023:126 0.842408532
127 mux2i_4_Y_023:127 0.842408532
128 mux2i_4_Y_023:128 0.842408532
129 mux2i_4_Y_023:129 0.421204266
*RES
1 u0:Y mux2i_4_Y_023:1 0
2 mux2i_4_Y_023:1 mux2i_4_Y_023:2 542.54529
3 mux2i_4_Y_023:2 mux2i_4_Y_023:3 542.54529
4 mux2i_4_Y_023:3 mux2i_4_Y_023:4 723.39372
5 mux2i_4_Y_023:4 mux2i_4_Y_023:5 723.39372
6 mux2i_4_Y_023:5 mux2i_4_Y_023:6 723.39372
7 mux2i_4_Y_023:6 mux2i_4_Y_023:7 723.39372
8 mux2i_4_Y_023:7 mux2i_4_Y_023:8 723.39372
9 mux2i_4_Y_023:8 mux2i_4_Y_023:9 723.39372
10 mux2i_4_Y_023:9 u1:A 0
11 mux2i_4_Y_023:3 mux2i_4_Y_023:10 542.54529
12 mux2i_4_Y_023:10 mux2i_4_Y_023:11 542.54529
13 mux2i_4_Y_023:11 mux2i_4_Y_023:12 723.39372
14 mux2i_4_Y_023:12 mux2i_4_Y_023:13 723.39372
15 mux2i_4_Y_023:13 mux2i_4_Y_023:14 723.39372
16 mux2i_4_Y_023:14 mux2i_4_Y_023:15 723.39372
17 mux2i_4_Y_023:15 mux2i_4_Y_023:16 723.39372
18 mux2i_4_Y_023:16 mux2i_4_Y_023:17 723.39372
19 mux2i_4_Y_023:17 u2:B 0
20 mux2i_4_Y_023:11 mux2i_4_Y_023:18 542.54529
21 mux2i_4_Y_023:18 mux2i_4_Y_023:19 542.54529
22 mux2i_4_Y_023:19 mux2i_4_Y_023:20 723.39372
23 mux2i_4_Y_023:20 mux2i_4_Y_023:21 723.39372
24 mux2i_4_Y_023:21 mux2i_4_Y_023:22 723.39372
25 mux2i_4_Y_023:22 mux2i_4_Y_023:23 723.39372
26 mux2i_4_Y_023:23 mux2i_4_Y_023:24 723.39372
27 mux2i_4_Y_023:24 mux2i_4_Y_023:25 723.39372
28 mux2i_4_Y_023:25 u3:B 0
29 mux2i_4_Y_023:19 mux2i_4_Y_023:26 542.54529
30 mux2i_4_Y_023:26 mux2i_4_Y_023:27 542.54529
31 mux2i_4_Y_023:27 mux2i_4_Y_023:28 723.39372
32 mux2i_4_Y_023:28 mux2i_4_Y_023:29 723.39372
33 mux2i_4_Y_023:29 mux2i_4_Y_023:30 723.39372
34 mux2i_4_Y_023:30 mux2i_4_Y_023:31 723.39372
35 mux2i_4_Y_023:31 mux2i_4_Y_023:32 723.39372
36 mux2i_4_Y_023:32 mux2i_4_Y_023:33 723.39372
37 mux2i_4_Y_023:33 u4:A 0
38 mux2i_4_Y_023:27 mux2i_4_Y_023:34 542.54529
39 mux2i_4_Y_023:34 mux2i_4_Y_023:35 542.54529
40 mux2i_4_Y_023:35 mux2i_4_Y_023:36 723.39372
41 mux2i_4_Y_023:36 mux2i_4_Y_023:37 723.39372
42 mux2i_4_Y_023:37 mux2i_4_Y_023:38 723.39372
43 mux2i_4_Y_023:38 mux2i_4_Y_023:39 723.39372
44 mux2i_4_Y_023:39 mux2i_4_Y_023:40 723.39372
45 mux2i_4_Y_023:40 mux2i_4_Y_023:41 723.39372
46 mux2i_4_Y_023:41 u5:A 0
47 mux2i_4_Y_023:35 mux2i_4_Y_023:42 542.54529
48 mux2i_4_Y_023:42 mux2i_4_Y_023:43 542.54529
49 mux2i_4_Y_023:43 mux2i_4_Y_023:44 723.39372
50 mux2i_4_Y_023:44 mux2i_4_Y_023:45 723.39372
51 mux2i_4_Y_023:45 mux2i_4_Y_023:46 723.39372
52 mux2i_4_Y_023:46 mux2i_4_Y_023:47 723.39372
53 mux2i_4_Y_023:47 mux2i_4_Y_023:48 723.39372
54 mux2i_4_Y_023:48 mux2i_4_Y_023:49 723.39372
55 mux2i_4_Y_023:49 u6:A 0
56 mux2i_4_Y_023:43 mux2i_4_Y_023:50 542.54529
57 mux2i_4_Y_023:50 mux2i_4_Y_023:51 542.54529
58 mux2i_4_Y_023:51 mux2i_4_Y_023:52 723.39372
59 mux2i_4_Y_023:52 mux2i_4_Y_023:53 723.39372
60 mux2i_4_Y_023:53 mux2i_4_Y_023:54 723.39372
61 mux2i_4_Y_023:54 mux2i_4_Y_023:55 723.39372
62 mux2i_4_Y_023:55 mux2i_4_Y_023:56 723.39372
63 mux2i_4_Y_023:56 mux2i_4_Y_023:57 723.39372
64 mux2i_4_Y_023:57 u7:B 0
65 mux2i_4_Y_023:51 mux2i_4_Y_023:58 542.54529
66 mux2i_4_Y_023:58 mux2i_4_Y_023:59 542.54529
67 mux2i_4_Y_023:59 mux2i_4_Y_023:60 723.39372
68 mux2i_4_Y_023:60 mux2i_4_Y_023:61 723.39372
69 mux2i_4_Y_023:61 mux2i_4_Y_023:62 723.39372
70 mux2i_4_Y_023:62 mux2i_4_Y_023:63 723.39372
71 mux2i_4_Y_023:63 mux2i_4_Y_023:64 723.39372
72 mux2i_4_Y_023:64 mux2i_4_Y_023:65 723.39372
73 mux2i_4_Y_023:65 u8:B 0
74 mux2i_4_Y_023:59 mux2i_4_Y_023:66 542.54529
75 mux2i_4_Y_023:66 mux2i_4_Y_023:67 542.54529
76 mux2i_4_Y_023:67 mux2i_4_Y_023:68 723.39372
77 mux2i_4_Y_023:68 mux2i_4_Y_023:69 723.39372
78 mux2i_4_Y_023:69 mux2i_4_Y_023:70 723.39372
79 mux2i_4_Y_023:70 mux2i_4_Y_023:71 723.39372
80 mux2i_4_Y_023:71 mux2i_4_Y_023:72 723.39372
81 mux2i_4_Y_023:72 mux2i_4_Y_023:73 723.39372
82 mux2i_4_Y_023:73 u9:A 0
83 mux2i_4_Y_023:67 mux2i_4_Y_023:74 542.54529
84 mux2i_4_Y_023:74 mux2i_4_Y_023:75 542.54529
85 mux2i_4_Y_023:75 mux2i_4_Y_023:76 723.39372
86 mux2i_4_Y_023:76 mux2i_4_Y_023:77 723.39372
87 mux2i_4_Y_023:77 mux2i_4_Y_023:78 723.39372
88 mux2i_4_Y_023:78 mux2i_4_Y_023:79 723.39372
89 mux2i_4_Y_023:79 mux2i_4_Y_023:80 723.39372
90 mux2i_4_Y_023:80 mux2i_4_Y_023:81 723.39372
91 mux2i_4_Y_023:81 u10:A 0
92 mux2i_4_Y_023:75 mux2i_4_Y_023:82 542.54529
93 mux2i_4_Y_023:82 mux2i_4_Y_023:83 542.54529
94 mux2i_4_Y_023:83 mux2i_4_Y_023:84 723.39372
95 mux2i_4_Y_023:84 mux2i_4_Y_023:85 723.39372
96 mux2i_4_Y_023:85 mux2i_4_Y_023:86 723.39372
97 mux2i_4_Y_023:86 mux2i_4_Y_023:87 723.39372
98 mux2i_4_Y_023:87 mux2i_4_Y_023:88 723.39372
99 mux2i_4_Y_023:88 mux2i_4_Y_023:89 723.39372
100 mux2i_4_Y_023:89 u11:B 0
101 mux2i_4_Y_023:83 mux2i_4_Y_023:90 542.54529
102 mux2i_4_Y_023:90 mux2i_4_Y_023:91 542.54529
103 mux2i_4_Y_023:91 mux2i_4_Y_023:92 723.39372
104 mux2i_4_Y_023:92 mux2i_4_Y_023:93 723.39372
105 mux2i_4_Y_023:93 mux2i_4_Y_023:94 723.39372
106 mux2i_4_Y_023:94 mux2i_4_Y_023:95 723.39372
107 mux2i_4_Y_023:95 mux2i_4_Y_023:96 723.39372
108 mux2i_4_Y_023:96 mux2i_4_Y_023:97 723.39372
109 mux2i_4_Y_023:97 u12:B 0
110 mux2i_4_Y_023:91 mux2i_4_Y_023:98 542.54529
111 mux2i_4_Y_023:98 mux2i_4_Y_023:99 542.54529
112 mux2i_4_Y_023:99 mux2i_4_Y_023:100 723.39372
113 mux2i_4_Y_023:100 mux2i_4_Y_023:101 723.39372
114 mux2i_4_Y_023:101 mux2i_4_Y_023:102 723.39372
115 mux2i_4_Y_023:102 mux2i_4_Y_023:103 723.39372
116 mux2i_4_Y_023:103 mux2i_4_Y_023:104 723.39372
117 mux2i_4_Y_023:104 mux2i_4_Y_023:105 723.39372
118 mux2i_4_Y_023:105 u13:B 0
119 mux2i_4_Y_023:99 mux2i_4_Y_023:106 542.54529
120 mux2i_4_Y_023:106 mux2i_4_Y_023:107 542.54529
121 mux2i_4_Y_023:107 mux2i_4_Y_023:108 723.39372
122 mux2i_4_Y_023:108 mux2i_4_Y_023:109 723.39372
123 mux2i_4_Y_023:109 mux2i_4_Y_023:110 723.39372
124 mux2i_4_Y_023:110 mux2i_4_Y_023:111 723.39372
125 mux2i_4_Y_023:111 mux2i_4_Y_023:112 723.39372
126 mux2i_4_Y_023:112 mux2i_4_Y_023:113 723.39372
127 mux2i_4_Y_023:113 u14:A 0
128 mux2i_4_Y_023:107 mux2i_4_Y_023:114 542.54529
129 mux2i_4_Y_023:114 mux2i_4_Y_023:115 542.54529
130 mux2i_4_Y_023:115 mux2i_4_Y_023:116 723.39372
131 mux2i_4_Y_023:116 mux2i_4_Y_023:117 723.39372
132 mux2i_4_Y_023:117 mux2i_4_Y_023:118 723.39372
133 mux2i_4_Y_023:118 mux2i_4_Y_023:119 723.39372
134 mux2i_4_Y_023:119 mux2i_4_Y_023:120 723.39372
135 mux2i_4_Y_023:120 mux2i_4_Y_023:121 723.39372
136 mux2i_4_Y_023:121 u15:B 0
137 mux2i_4_Y_023:115 mux2i_4_Y_023:122 542.54529
138 mux2i_4_Y_023:122 mux2i_4_Y_023:123 542.54529
139 mux2i_4_Y_023:123 mux2i_4_Y_023:124 723.39372
140 mux2i_4_Y_023:124 mux2i_4_Y_023:125 723.39372
141 mux2i_4_Y_023:125 mux2i_4_Y_023:126 723.39372
142 mux2i_4_Y_023:126 mux2i_4_Y_023:127 723.39372
143 mux2i_4_Y_023:127 mux2i_4_Y_023:128 723.39372
144 mux2i_4_Y_023:128 mux2i_4_Y_023:129 723.39372
145 mux2i_4_Y_023:129 u16:B 0
*END
