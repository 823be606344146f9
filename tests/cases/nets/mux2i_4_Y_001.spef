// Written by abceff nets -seed 1
// Case net mux2i_4_Y_001: mux2i_4 Y driving a chain of fanout 16 in met1
*SPEF "IEEE 1481-1998"
*DESIGN "mux2i_4_Y_001"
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

*D_NET mux2i_4_Y_001 133.967484
*CONN
*I u0:Y O *D sky130_fd_sc_hd__mux2i_4
*I u1:A I *D sky130_fd_sc_hd__nand3_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*I u3:A I *D sky130_fd_sc_hd__xnor2_1
*I u4:A I *D sky130_fd_sc_hd__nand2_1
*I u5:B I *D sky130_fd_sc_hd__xnor2_1
*I u6:A I *D sky130_fd_sc_hd__nand2_1
*I u7:A I *D sky130_fd_sc_hd__xnor2_1
*I u8:B I *D sky130_fd_sc_hd__xnor2_1
*I u9:A I *D sky130_fd_sc_hd__xnor2_1
*I u10:B I *D sky130_fd_sc_hd__nand2_1
*I u11:A I *D sky130_fd_sc_hd__nand2_1
*I u12:B I *D sky130_fd_sc_hd__nand2_1
*I u13:A I *D sky130_fd_sc_hd__nand2_1
*I u14:A I *D sky130_fd_sc_hd__nand2_1
*I u15:A I *D sky130_fd_sc_hd__xnor2_1
*I u16:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 mux2i_4_Y_001:1 0.418648388
2 mux2i_4_Y_001:2 0.837296776
3 mux2i_4_Y_001:3 0.837296776
4 mux2i_4_Y_001:4 0.837296776
5 mux2i_4_Y_001:5 0.837296776
6 mux2i_4_Y_001:6 0.837296776
7 mux2i_4_Y_001:7 0.837296776
8 mux2i_4_Y_001:8 0.837296776
9 mux2i_4_Y_001:9 0.837296776
10 mux2i_4_Y_001:10 0.837296776
11 mux2i_4_Y_001:11 0.837296776
12 mux2i_4_Y_001:12 0.837296776
13 mux2i_4_Y_001:13 0.837296776
14 mux2i_4_Y_001:14 0.837296776
15 mux2i_4_Y_001:15 0.837296776
16 mux2i_4_Y_001:16 0.837296776
17 mux2i_4_Y_001:17 0.837296776
18 mux2i_4_Y_001:18 0.837296776
19 mux2i_4_Y_001:19 0.837296776
20 mux2i_4_Y_001:20 0.837296776
21 mux2i_4_Y_001:21 0.837296776
22 mux2i_4_Y_001:22 0.837296776
23 mux2i_4_Y_001:23 0.837296776
24 mux2i_4_Y_001:24 0.837296776
25 mux2i_4_Y_001:25 0.837296776
26 mux2i_4_Y_001:26 0.837296776
27 mux2i_4_Y_001:27 0.837296776
28 mux2i_4_Y_001:28 0.837296776
29 mux2i_4_Y_001:29 0.837296776
30 mux2i_4_Y_001:30 0.837296776
31 mux2i_4_Y_001:31 0.837296776
32 mux2i_4_Y_001:32 0.837296776
33 mux2i_4_Y_001:33 0.837296776
34 mux2i_4_Y_001:34 0.837296776
35 mux2i_4_Y_001:35 0.837296776
36 mux2i_4_Y_001:36 0.837296776
37 mux2i_4_Y_001:37 0.837296776
38 mux2i_4_Y_001:38 0.837296776
39 mux2i_4_Y_001:39 0.837296776
40 mux2i_4_Y_001:40 0.837296776
41 mux2i_4_Y_001:41 0.837296776
42 mux2i_4_Y_001:42 0.837296776
43 mux2i_4_Y_001:43 0.837296776
44 mux2i_4_Y_001:44 0.837296776
45 mux2i_4_Y_001:45 0.837296776
46 mux2i_4_Y_001:46 0.837296776
47 mux2i_4_Y_001:47 0.837296776
48 mux2i_4_Y_001:48 0.837296776
49 mux2i_4_Y_001:49 0.837296776
50 mux2i_4_Y_001:50 0.837296776
51 mux2i_4_Y_001:51 0.837296776
52 mux2i_4_Y_001:52 0.837296776
53 mux2i_4_Y_001:53 0.837296776
54 mux2i_4_Y_001:54 0.837296776
55 mux2i_4_Y_001:55 0.837296776
56 mux2i_4_Y_001:56 0.837296776
57 mux2i_4_Y_001:57 0.837296776
58 mux2i_4_Y_001:58 0.837296776
59 mux2i_4_Y_001:59 0.837296776
60 mux2i_4_Y_001:60 0.837296776
61 mux2i_4_Y_001:61 0.837296776
62 mux2i_4_Y_001:62 0.837296776
63 mux2i_4_Y_001:63 0.837296776
64 mux2i_4_Y_001:64 0.837296776
65 mux2i_4_Y_001:65 0.837296776
66 mux2i_4_Y_001:66 0.837296776
67 mux2i_4_Y_001:67 0.837296776
68 mux2i_4_Y_001:68 0.837296776
69 mux2i_4_Y_001:69 0.837296776
70 mux2i_4_Y_001:70 0.837296776
71 mux2i_4_Y_001:71 0.837296776
72 mux2i_4_Y_001:72 0.837296776
73 mux2i_4_Y_001:73 0.837296776
74 mux2i_4_Y_001:74 0.837296776
75 mux2i_4_Y_001:75 0.837296776
76 mux2i_4_Y_001:76 0.837296776
77 mux2i_4_Y_001:77 0.837296776
78 mux2i_4_Y_001:78 0.837296776
79 mux2i_4_Y_001:79 0.837296776
80 mux2i_4_Y_001:80 0.837296776
81 mux2i_4_Y_001:81 0.837296776
82 mux2i_4_Y_001:82 0.837296776
83 mux2i_4_Y_001:83 0.837296776
84 mux2i_4_Y_001:84 0.837296776
85 mux2i_4_Y_001:85 0.837296776
86 mux2i_4_Y_001:86 0.837296776
87 mux2i_4_Y_001:87 0.837296776
88 mux2i_4_Y_001:88 0.837296776
89 mux2i_4_Y_001:89 0.837296776
90 mux2i_4_Y_001:90 0.837296776
91 mux2i_4_Y_001:91 0.837296776
92 mux2i_4_Y_001:92 0.837296776
93 mux2i_4_Y_001:93 0.837296776
94 mux2i_4_Y_001:94 0.837296776
95 mux2i_4_Y_001:95 0.837296776
96 mux2i_4_Y_001:96 0.837296776
97 mux2i_4_Y_001:97 0.837296776
98 mux2i_4_Y_001:98 0.837296776
99 mux2i_4_Y_001:99 0.837296776
100 mux2i_4_Y_001:100 0.837296776
101 mux2i_4_Y_001:101 0.837296776
102 mux2i_4_Y_001:102 0.837296776
103 mux2i_4_Y_001:103 0.837296776
104 mux2i_4_Y_001:104 0.837296776
105 mux2i_4_Y_001:105 0.837296776
106 mux2i_4_Y_001:106 0.837296776
107 mux2i_4_Y_001:107 0.837296776
108 mux2i_4_Y_001:108 0.837296776
109 mux2i_4_Y_001:109 0.837296776
110 mux2i_4_Y_001:110 0.837296776
111 mux2i_4_Y_001:111 0.837296776
112 mux2i_4_Y_001:112 0.837296776
113 mux2i_4_Y_001:113 0.837296776
114 mux2i_4_Y_001:114 0.837296776
115 mux2i_4_Y_001:115 0.837296776
116 mux2i_4_Y_001:116 0.837296776
117 mux2i_4_Y_001:117 0.837296776
118 mux2i_4_Y_001:118 0.837296776
119 mux2i_4_Y_001:119 0.837296776
120 mux2i_4_Y_001:120 0.837296776
121 mux2i_4_Y_001:121 0.837296776
122 mux2i_4_Y_001:122 0.837296776
123 mux2i_4_Y_001:123 0.837296776
124 mux2i_4_Y_001:124 0.837296776
125 mux2i_4_Y_001:125 0.837296776
126 mux2i_4_Y_001:126 0.837296776
127 mux2i_4_Y_001:127 0.837296776
128 mux2i_4_Y_001:128 0.837296776
129 mux2i_4_Y_001:129 0.837296776
130 mux2i_4_Y_001:130 0.837296776
131 mux2i_4_Y_001:131 0.837296776
132 mux2i_4_Y_001:132 0.837296776
133 mux2i_4_Y_001:133 0.837296776
134 mux2i_4_Y_001:134 0.837296776
135 mux2i_4_Y_001:135 0.837296776
136 mux2i_4_Y_001:136 0.837296776
137 mux2i_4_Y_001:137 0.837296776
138 mux2i_4_Y_001:138 0.837296776
139 mux2i_4_Y_001:139 0.837296776
140 mux2i_4_Y_001:140 0.837296776
141 mux2i_4_Y_001:141 0.837296776
142 mux2i_4_Y_001:142 0.837296776
143 mux2i_4_Y_001:143 0.837296776
144 mux2i_4_Y_001:144 0.837296776
145 mux2i_4_Y_001:145 0.837296776
146 mux2i_4_Y_001:146 0.837296776
147 mux2i_4_Y_001:147 0.837296776
148 mux2i_4_Y_001:148 0.837296776
149 mux2i_4_Y_001:149 0.837296776
150 mux2i_4_Y_001:150 0.837296776
151 mux2i_4_Y_001:151 0.837296776
152 mux2i_4_Y_001:152 0.837296776
153 mux2i_4_Y_001:153 0.837296776
154 mux2i_4_Y_001:154 0.837296776
155 mux2i_4_Y_001:155 0.837296776
156 mux2i_4_Y_001:156 0.837296776
157 mux2i_4_Y_001:157 0.837296776
158 mux2i_4_Y_001:158 0.837296776
159 mux2i_4_Y_001:159 0.837296776
160 mux2i_4_Y_001:160 0.837296776
161 mux2i_4_Y_001:161 0.418648388
*RES
1 u0:Y mux2i_4_Y_001:1 0
2 mux2i_4_Y_001:1 mux2i_4_Y_001:2 8.8218097
3 mux2i_4_Y_001:2 mux2i_4_Y_001:3 8.8218097
4 mux2i_4_Y_001:3 mux2i_4_Y_001:4 8.8218097
5 mux2i_4_Y_001:4 mux2i_4_Y_001:5 8.8218097
6 mux2i_4_Y_001:5 mux2i_4_Y_001:6 8.8218097
7 mux2i_4_Y_001:6 mux2i_4_Y_001:7 8.8218097
8 mux2i_4_Y_001:7 mux2i_4_Y_001:8 8.8218097
9 mux2i_4_Y_001:8 mux2i_4_Y_001:9 8.8218097
10 mux2i_4_Y_001:9 mux2i_4_Y_001:10 8.8218097
11 mux2i_4_Y_001:10 mux2i_4_Y_001:11 8.8218097
12 mux2i_4_Y_001:11 u1:A 0
13 mux2i_4_Y_001:11 mux2i_4_Y_001:12 8.8218097
14 mux2i_4_Y_001:12 mux2i_4_Y_001:13 8.8218097
15 mux2i_4_Y_001:13 mux2i_4_Y_001:14 8.8218097
16 mux2i_4_Y_001:14 mux2i_4_Y_001:15 8.8218097
17 mux2i_4_Y_001:15 mux2i_4_Y_001:16 8.8218097
18 mux2i_4_Y_001:16 mux2i_4_Y_001:17 8.8218097
19 mux2i_4_Y_001:17 mux2i_4_Y_001:18 8.8218097
20 mux2i_4_Y_001:18 mux2i_4_Y_001:19 8.8218097
21 mux2i_4_Y_001:19 mux2i_4_Y_001:20 8.8218097
22 mux2i_4_Y_001:20 mux2i_4_Y_001:21 8.8218097
23 mux2i_4_Y_001:21 u2:A 0
24 mux2i_4_Y_001:21 mux2i_4_Y_001:22 8.8218097
25 mux2i_4_Y_001:22 mux2i_4_Y_001:23 8.8218097
26 mux2i_4_Y_001:23 mux2i_4_Y_001:24 8.8218097
27 mux2i_4_Y_001:24 mux2i_4_Y_001:25 8.8218097
28 mux2i_4_Y_001:25 mux2i_4_Y_001:26 8.8218097
29 mux2i_4_Y_001:26 mux2i_4_Y_001:27 8.8218097
30 mux2i_4_Y_001:27 mux2i_4_Y_001:28 8.8218097
31 mux2i_4_Y_001:28 mux2i_4_Y_001:29 8.8218097
32 mux2i_4_Y_001:29 mux2i_4_Y_001:30 8.8218097
33 mux2i_4_Y_001:30 mux2i_4_Y_001:31 8.8218097
34 mux2i_4_Y_001:31 u3:A 0
35 mux2i_4_Y_001:31 mux2i_4_Y_001:32 8.8218097
36 mux2i_4_Y_001:32 mux2i_4_Y_001:33 8.8218097
37 mux2i_4_Y_001:33 mux2i_4_Y_001:34 8.8218097
38 mux2i_4_Y_001:34 mux2i_4_Y_001:35 8.8218097
39 mux2i_4_Y_001:35 mux2i_4_Y_001:36 8.8218097
40 mux2i_4_Y_001:36 mux2i_4_Y_001:37 8.8218097
41 mux2i_4_Y_001:37 mux2i_4_Y_001:38 8.8218097
42 mux2i_4_Y_001:38 mux2i_4_Y_001:39 8.8218097
43 mux2i_4_Y_001:39 mux2i_4_Y_001:40 8.8218097
44 mux2i_4_Y_001:40 mux2i_4_Y_001:41 8.8218097
45 mux2i_4_Y_001:41 u4:A 0
46 mux2i_4_Y_001:41 mux2i_4_Y_001:42 8.8218097
47 mux2i_4_Y_001:42 mux2i_4_Y_001:43 8.8218097
48 mux2i_4_Y_001:43 mux2i_4_Y_001:44 8.8218097
49 mux2i_4_Y_001:44 mux2i_4_Y_001:45 8.8218097
50 mux2i_4_Y_001:45 mux2i_4_Y_001:46 8.8218097
51 mux2i_4_Y_001:46 mux2i_4_Y_001:47 8.8218097
52 mux2i_4_Y_001:47 mux2i_4_Y_001:48 8.8218097
53 mux2i_4_Y_001:48 mux2i_4_Y_001:49 8.8218097
54 mux2i_4_Y_001:49 mux2i_4_Y_001:50 8.8218097
55 mux2i_4_Y_001:50 mux2i_4_Y_001:51 8.8218097
56 mux2i_4_Y_001:51 u5:B 0
57 mux2i_4_Y_001:51 mux2i_4_Y_001:52 8.8218097
58 mux2i_4_Y_001:52 mux2i_4_Y_001:53 8.8218097
59 mux2i_4_Y_001:53 mux2i_4_Y_001:54 8.8218097
60 mux2i_4_Y_001:54 mux2i_4_Y_001:55 8.8218097
61 mux2i_4_Y_001:55 mux2i_4_Y_001:56 8.8218097
62 mux2i_4_Y_001:56 mux2i_4_Y_001:57 8.8218097
63 mux2i_4_Y_001:57 mux2i_4_Y_001:58 8.8218097
64 mux2i_4_Y_001:58 mux2i_4_Y_001:59 8.8218097
65 mux2i_4_Y_001:59 mux2i_4_Y_001:60 8.8218097
66 mux2i_4_Y_001:60 mux2i_4_Y_001:61 8.8218097
67 mux2i_4_Y_001:61 u6:A 0
68 mux2i_4_Y_001:61 mux2i_4_Y_001:62 8.8218097
69 mux2i_4_Y_001:62 mux2i_4_Y_001:63 8.8218097
70 mux2i_4_Y_001:63 mux2i_4_Y_001:64 8.8218097
71 mux2i_4_Y_001:64 mux2i_4_Y_001:65 8.8218097
72 mux2i_4_Y_001:65 mux2i_4_Y_001:66 8.8218097
73 mux2i_4_Y_001:66 mux2i_4_Y_001:67 8.8218097
74 mux2i_4_Y_001:67 mux2i_4_Y_001:68 8.8218097
75 mux2i_4_Y_001:68 mux2i_4_Y_001:69 8.8218097
76 mux2i_4_Y_001:69 mux2i_4_Y_001:70 8.8218097
77 mux2i_4_Y_001:70 mux2i_4_Y_001:71 8.8218097
78 mux2i_4_Y_001:71 u7:A 0
79 mux2i_4_Y_001:71 mux2i_4_Y_001:72 8.8218097
80 mux2i_4_Y_001:72 mux2i_4_Y_001:73 8.8218097
81 mux2i_4_Y_001:73 mux2i_4_Y_001:74 8.8218097
82 mux2i_4_Y_001:74 mux2i_4_Y_001:75 8.8218097
83 mux2i_4_Y_001:75 mux2i_4_Y_001:76 8.8218097
84 mux2i_4_Y_001:76 mux2i_4_Y_001:77 8.8218097
85 mux2i_4_Y_001:77 mux2i_4_Y_001:78 8.8218097
86 mux2i_4_Y_001:78 mux2i_4_Y_001:79 8.8218097
87 mux2i_4_Y_001:79 mux2i_4_Y_001:80 8.8218097
88 mux2i_4_Y_001:80 mux2i_4_Y_001:81 8.8218097
89 mux2i_4_Y_001:81 u8:B 0
90 mux2i_4_Y_001:81 mux2i_4_Y_001:82 8.8218097
91 mux2i_4_Y_001:82 mux2i_4_Y_001:83 8.8218097
92 mux2i_4_Y_001:83 mux2i_4_Y_001:84 8.8218097
93 mux2i_4_Y_001:84 mux2i_4_Y_001:85 8.8218097
94 mux2i_4_Y_001:85 mux2i_4_Y_001:86 8.8218097
95 mux2i_4_Y_001:86 mux2i_4_Y_001:87 8.8218097
96 mux2i_4_Y_001:87 mux2i_4_Y_001:88 8.8218097
97 mux2i_4_Y_001:88 mux2i_4_Y_001:89 8.8218097
98 mux2i_4_Y_001:89 mux2i_4_Y_001:90 8.8218097
99 mux2i_4_Y_001:90 mux2i_4_Y_001:91 8.8218097
100 mux2i_4_Y_001:91 u9:A 0
101 mux2i_4_Y_001:91 mux2i_4_Y_001:92 8.8218097
102 mux2i_4_Y_001:92 mux2i_4_Y_001:93 8.8218097
103 mux2i_4_Y_001:93 mux2i_4_Y_001:94 8.8218097
104 mux2i_4_Y_001:94 mux2i_4_Y_001:95 8.8218097
105 mux2i_4_Y_001:95 mux2i_4_Y_001:96 8.8218097
106 mux2i_4_Y_001:96 mux2i_4_Y_001:97 8.8218097
107 mux2i_4_Y_001:97 mux2i_4_Y_001:98 8.8218097
108 mux2i_4_Y_001:98 mux2i_4_Y_001:99 8.8218097
109 mux2i_4_Y_001:99 mux2i_4_Y_001:100 8.8218097
110 mux2i_4_Y_001:100 mux2i_4_Y_001:101 8.8218097
111 mux2i_4_Y_001:101 u10:B 0
112 mux2i_4_Y_001:101 mux2i_4_Y_001:102 8.8218097
113 mux2i_4_Y_001:102 mux2i_4_Y_001:103 8.8218097
114 mux2i_4_Y_001:103 mux2i_4_Y_001:104 8.8218097
115 mux2i_4_Y_001:104 mux2i_4_Y_001:105 8.8218097
116 mux2i_4_Y_001:105 mux2i_4_Y_001:106 8.8218097
117 mux2i_4_Y_001:106 mux2i_4_Y_001:107 8.8218097
118 mux2i_4_Y_001:107 mux2i_4_Y_001:108 8.8218097
119 mux2i_4_Y_001:108 mux2i_4_Y_001:109 8.8218097
120 mux2i_4_Y_001:109 mux2i_4_Y_001:110 8.8218097
121 mux2i_4_Y_001:110 mux2i_4_Y_001:111 8.8218097
122 mux2i_4_Y_001:111 u11:A 0
123 mux2i_4_Y_001:111 mux2i_4_Y_001:112 8.8218097
124 mux2i_4_Y_001:112 mux2i_4_Y_001:113 8.8218097
125 mux2i_4_Y_001:113 mux2i_4_Y_001:114 8.8218097
126 mux2i_4_Y_001:114 mux2i_4_Y_001:115 8.8218097
127 mux2i_4_Y_001:115 mux2i_4_Y_001:116 8.8218097
128 mux2i_4_Y_001:116 mux2i_4_Y_001:117 8.8218097
129 mux2i_4_Y_001:117 mux2i_4_Y_001:118 8.8218097
130 mux2i_4_Y_001:118 mux2i_4_Y_001:119 8.8218097
131 mux2i_4_Y_001:119 mux2i_4_Y_001:120 8.8218097
132 mux2i_4_Y_001:120 mux2i_4_Y_001:121 8.8218097
133 mux2i_4_Y_001:121 u12:B 0
134 mux2i_4_Y_001:121 mux2i_4_Y_001:122 8.8218097
135 mux2i_4_Y_001:122 mux2i_4_Y_001:123 8.8218097
136 mux2i_4_Y_001:123 mux2i_4_Y_001:124 8.8218097
137 mux2i_4_Y_001:124 mux2i_4_Y_001:125 8.8218097
138 mux2i_4_Y_001:125 mux2i_4_Y_001:126 8.8218097
139 mux2i_4_Y_001:126 mux2i_4_Y_001:127 8.8218097
140 mux2i_4_Y_001:127 mux2i_4_Y_001:128 8.8218097
141 mux2i_4_Y_001:128 mux2i_4_Y_001:129 8.8218097
142 mux2i_4_Y_001:129 mux2i_4_Y_001:130 8.8218097
143 mux2i_4_Y_001:130 mux2i_4_Y_001:131 8.8218097
144 mux2i_4_Y_001:131 u13:A 0
145 mux2i_4_Y_001:131 mux2i_4_Y_001:132 8.8218097
146 mux2i_4_Y_001:132 mux2i_4_Y_001:133 8.8218097
147 mux2i_4_Y_001:133 mux2i_4_Y_001:134 8.8218097
148 mux2i_4_Y_001:134 mux2i_4_Y_001:135 8.8218097
149 mux2i_4_Y_001:135 mux2i_4_Y_001:136 8.8218097
150 mux2i_4_Y_001:136 mux2i_4_Y_001:137 8.8218097
151 mux2i_4_Y_001:137 mux2i_4_Y_001:138 8.8218097
152 mux2i_4_Y_001:138 mux2i_4_Y_001:139 8.8218097
153 mux2i_4_Y_001:139 mux2i_4_Y_001:140 8.8218097
154 mux2i_4_Y_001:140 mux2i_4_Y_001:141 8.8218097
155 mux2i_4_Y_001:141 u14:A 0
156 mux2i_4_Y_001:141 mux2i_4_Y_001:142 8.8218097
157 mux2i_4_Y_001:142 mux2i_4_Y_001:143 8.8218097
158 mux2i_4_Y_001:143 mux2i_4_Y_001:144 8.8218097
159 mux2i_4_Y_001:144 mux2i_4_Y_001:145 8.8218097
160 mux2i_4_Y_001:145 mux2i_4_Y_001:146 8.8218097
161 mux2i_4_Y_001:146 mux2i_4_Y_001:147 8.8218097
162 mux2i_4_Y_001:147 mux2i_4_Y_001:148 8.8218097
163 mux2i_4_Y_001:148 mux2i_4_Y_001:149 8.8218097
164 mux2i_4_Y_001:149 mux2i_4_Y_001:150 8.8218097
165 mux2i_4_Y_001:150 mux2i_4_Y_001:151 8.8218097
166 mux2i_4_Y_001:151 u15:A 0
167 mux2i_4_Y_001:151 mux2i_4_Y_001:152 8.8218097
168 mux2i_4_Y_001:152 mux2i_4_Y_001:153 8.8218097
169 mux2i_4_Y_001:153 mux2i_4_Y_001:154 8.8218097
170 mux2i_4_Y_001:154 mux2i_4_Y_001:155 8.8218097
171 mux2i_4_Y_001:155 mux2i_4_Y_001:156 8.8218097
172 mux2i_4_Y_001:156 mux2i_4_Y_001:157 8.8218097
173 mux2i_4_Y_001:157 mux2i_4_Y_001:158 8.8218097
174 mux2i_4_Y_001:158 mux2i_4_Y_001:159 8.8218097
175 mux2i_4_Y_001:159 mux2i_4_Y_001:160 8.8218097
176 mux2i_4_Y_001:160 mux2i_4_Y_001:161 8.8218097
177 mux2i_4_Y_001:161 u16:A 0
*END
