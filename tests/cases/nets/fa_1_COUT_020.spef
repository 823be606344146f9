// Written by abceff nets -seed 1
// Case net fa_1_COUT_020: fa_1 COUT driving a comb of fanout 8 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_COUT_020"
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

*D_NET fa_1_COUT_020 116.430078
*CONN
*I u0:COUT O *D sky130_fd_sc_hd__fa_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*I u3:B I *D sky130_fd_sc_hd__xnor2_1
*I u4:B I *D sky130_fd_sc_hd__nand2_1
*I u5:B I *D sky130_fd_sc_hd__xnor2_1
*I u6:B I *D sky130_fd_sc_hd__xnor2_1
*I u7:B I *D sky130_fd_sc_hd__nand2_1
*I u8:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 fa_1_COUT_020:1 0.404271105
2 fa_1_COUT_020:2 0.808542209
3 fa_1_COUT_020:3 0.808542209
4 fa_1_COUT_020:4 0.808542209
5 fa_1_COUT_020:5 0.808542209
6 fa_1_COUT_020:6 0.808542209
7 fa_1_COUT_020:7 1.21281331
8 fa_1_COUT_020:8 0.808542209
9 fa_1_COUT_020:9 0.808542209
10 fa_1_COUT_020:10 0.808542209
11 fa_1_COUT_020:11 0.808542209
12 fa_1_COUT_020:12 0.808542209
13 fa_1_COUT_020:13 0.808542209
14 fa_1_COUT_020:14 0.808542209
15 fa_1_COUT_020:15 0.808542209
16 fa_1_COUT_020:16 0.808542209
17 fa_1_COUT_020:17 0.808542209
18 fa_1_COUT_020:18 0.808542209
19 fa_1_COUT_020:19 0.404271105
20 fa_1_COUT_020:20 0.808542209
21 fa_1_COUT_020:21 0.808542209
22 fa_1_COUT_020:22 0.808542209
23 fa_1_COUT_020:23 0.808542209
24 fa_1_COUT_020:24 0.808542209
25 fa_1_COUT_020:25 1.21281331
26 fa_1_COUT_020:26 0.808542209
27 fa_1_COUT_020:27 0.808542209
28 fa_1_COUT_020:28 0.808542209
29 fa_1_COUT_020:29 0.808542209
30 fa_1_COUT_020:30 0.808542209
31 fa_1_COUT_020:31 0.808542209
32 fa_1_COUT_020:32 0.808542209
33 fa_1_COUT_020:33 0.808542209
34 fa_1_COUT_020:34 0.808542209
35 fa_1_COUT_020:35 0.808542209
36 fa_1_COUT_020:36 0.808542209
37 fa_1_COUT_020:37 0.404271105
38 fa_1_COUT_020:38 0.808542209
39 fa_1_COUT_020:39 0.808542209
40 fa_1_COUT_020:40 0.808542209
41 fa_1_COUT_020:41 0.808542209
42 fa_1_COUT_020:42 0.808542209
43 fa_1_COUT_020:43 1.21281331
44 fa_1_COUT_020:44 0.808542209
45 fa_1_COUT_020:45 0.808542209
46 fa_1_COUT_020:46 0.808542209
47 fa_1_COUT_020:47 0.808542209
48 fa_1_COUT_020:48 0.808542209
49 fa_1_COUT_020:49 0.808542209
50 fa_1_COUT_020:50 0.808542209
51 fa_1_COUT_020:51 0.808542209
52 fa_1_COUT_020:52 0.808542209
53 fa_1_COUT_020:53 0.808542209
54 fa_1_COUT_020:54 0.808542209
55 fa_1_COUT_020:55 0.404271105
56 fa_1_COUT_020:56 0.808542209
57 fa_1_COUT_020:57 0.808542209
58 fa_1_COUT_020:58 0.808542209
59 fa_1_COUT_020:59 0.808542209
60 fa_1_COUT_020:60 0.808542209
61 fa_1_COUT_020:61 1.21281331
62 fa_1_COUT_020:62 0.808542209
63 fa_1_COUT_020:63 0.808542209
64 fa_1_COUT_020:64 0.808542209
65 fa_1_COUT_020:65 0.808542209
66 fa_1_COUT_020:66 0.808542209
67 fa_1_COUT_020:67 0.808542209
68 fa_1_COUT_020:68 0.808542209
69 fa_1_COUT_020:69 0.808542209
70 fa_1_COUT_020:70 0.808542209
71 fa_1_COUT_020:71 0.808542209
72 fa_1_COUT_020:72 0.808542209
73 fa_1_COUT_020:73 0.404271105
74 fa_1_COUT_020:74 0.808542209
75 fa_1_COUT_020:75 0.808542209
76 fa_1_COUT_020:76 0.808542209
77 fa_1_COUT_020:77 0.808542209
78 fa_1_COUT_020:78 0.808542209
79 fa_1_COUT_020:79 1.21281331
80 fa_1_COUT_020:80 0.808542209
81 fa_1_COUT_020:81 0.808542209
82 fa_1_COUT_020:82 0.808542209
83 fa_1_COUT_020:83 0.808542209
84 fa_1_COUT_020:84 0.808542209
85 fa_1_COUT_020:85 0.808542209
86 fa_1_COUT_020:86 0.808542209
87 fa_1_COUT_020:87 0.808542209
88 fa_1_COUT_020:88 0.808542209
89 fa_1_COUT_020:89 0.808542209
90 fa_1_COUT_020:90 0.808542209
91 fa_1_COUT_020:91 0.404271105
92 fa_1_COUT_020:92 0.808542209
93 fa_1_COUT_020:93 0.808542209
94 fa_1_COUT_020:94 0.808542209
95 fa_1_COUT_020:95 0.808542209
96 fa_1_COUT_020:96 0.808542209
97 fa_1_COUT_020:97 1.21281331
98 fa_1_COUT_020:98 0.808542209
99 fa_1_COUT_020:99 0.808542209
100 fa_1_COUT_020:100 0.808542209
101 fa_1_COUT_020:101 0.808542209
102 fa_1_COUT_020:102 0.808542209
103 fa_1_COUT_020:103 0.808542209
104 fa_1_COUT_020:104 0.808542209
105 fa_1_COUT_020:105 0.808542209
106 fa_1_COUT_020:106 0.808542209
107 fa_1_COUT_020:107 0.808542209
108 fa_1_COUT_020:108 0.808542209
109 fa_1_COUT_020:109 0.404271105
110 fa_1_COUT_020:110 0.808542209
111 fa_1_COUT_020:111 0.808542209
112 fa_1_COUT_020:112 0.808542209
113 fa_1_COUT_020:113 0.808542209
114 fa_1_COUT_020:114 0.808542209
115 fa_1_COUT_020:115 1.21281331
116 fa_1_COUT_020:116 0.808542209
117 fa_1_COUT_020:117 0.808542209
118 fa_1_COUT_020:118 0.808542209
119 fa_1_COUT_020:119 0.808542209
120 fa_1_COUT_020:120 0.808542209
121 fa_1_COUT_020:121 0.808542209
122 fa_1_COUT_020:122 0.808542209
123 fa_1_COUT_020:123 0.808542209
124 fa_1_COUT_020:124 0.808542209
125 fa_1_COUT_020:125 0.808542209
126 fa_1_COUT_020:126 0.808542209
127 fa_1_COUT_020:127 0.404271105
128 fa_1_COUT_020:128 0.808542209
129 fa_1_COUT_020:129 0.808542209
130 fa_1_COUT_020:130 0.808542209
131 fa_1_COUT_020:131 0.808542209
132 fa_1_COUT_020:132 0.808542209
133 fa_1_COUT_020:133 0.808542209
134 fa_1_COUT_020:134 0.808542209
135 fa_1_COUT_020:135 0.808542209
136 fa_1_COUT_020:136 0.808542209
137 fa_1_COUT_020:137 0.808542209
138 fa_1_COUT_020:138 0.808542209
139 fa_1_COUT_020:139 0.808542209
140 fa_1_COUT_020:140 0.808542209
141 fa_1_COUT_020:141 0.808542209
142 fa_1_COUT_020:142 0.808542209
143 fa_1_COUT_020:143 0.808542209
144 fa_1_COUT_020:144 0.808542209
145 fa_1_COUT_020:145 0.404271105
*RES
1 u0:COUT fa_1_COUT_020:1 0
2 fa_1_COUT_020:1 fa_1_COUT_020:2 694.312005
3 fa_1_COUT_020:2 fa_1_COUT_020:3 694.312005
4 fa_1_COUT_020:3 fa_1_COUT_020:4 694.312005
5 fa_1_COUT_020:4 fa_1_COUT_020:5 694.312005
6 fa_1_COUT_020:5 fa_1_COUT_020:6 694.312005
7 fa_1_COUT_020:6 fa_1_COUT_020:7 694.312005
8 fa_1_COUT_020:7 fa_1_COUT_020:8 694.312005
9 fa_1_COUT_020:8 fa_1_COUT_020:9 694.312005
10 fa_1_COUT_020:9 fa_1_COUT_020:10 694.312005
11 fa_1_COUT_020:10 fa_1_COUT_020:11 694.312005
12 fa_1_COUT_020:11 fa_1_COUT_020:12 694.312005
13 fa_1_COUT_020:12 fa_1_COUT_020:13 694.312005
14 fa_1_COUT_020:13 fa_1_COUT_020:14 694.312005
15 fa_1_COUT_020:14 fa_1_COUT_020:15 694.312005
16 fa_1_COUT_020:15 fa_1_COUT_020:16 694.312005
17 fa_1_COUT_020:16 fa_1_COUT_020:17 694.312005
18 fa_1_COUT_020:17 fa_1_COUT_020:18 694.312005
19 fa_1_COUT_020:18 fa_1_COUT_020:19 694.312005
20 fa_1_COUT_020:19 u1:A 0
21 fa_1_COUT_020:7 fa_1_COUT_020:20 694.312005
22 fa_1_COUT_020:20 fa_1_COUT_020:21 694.312005
23 fa_1_COUT_020:21 fa_1_COUT_020:22 694.312005
24 fa_1_COUT_020:22 fa_1_COUT_020:23 694.312005
25 fa_1_COUT_020:23 fa_1_COUT_020:24 694.312005
26 fa_1_COUT_020:24 fa_1_COUT_020:25 694.312005
27 fa_1_COUT_020:25 fa_1_COUT_020:26 694.312005
28 fa_1_COUT_020:26 fa_1_COUT_020:27 694.312005
29 fa_1_COUT_020:27 fa_1_COUT_020:28 694.312005
30 fa_1_COUT_020:28 fa_1_COUT_020:29 694.312005
31 fa_1_COUT_020:29 fa_1_COUT_020:30 694.312005
32 fa_1_COUT_020:30 fa_1_COUT_020:31 694.312005
33 fa_1_COUT_020:31 fa_1_COUT_020:32 694.312005
34 fa_1_COUT_020:32 fa_1_COUT_020:33 694.312005
35 fa_1_COUT_020:33 fa_1_COUT_020:34 694.312005
36 fa_1_COUT_020:34 fa_1_COUT_020:35 694.312005
37 fa_1_COUT_020:35 fa_1_COUT_020:36 694.312005
38 fa_1_COUT_020:36 fa_1_COUT_020:37 694.312005
39 fa_1_COUT_020:37 u2:B 0
40 fa_1_COUT_020:25 fa_1_COUT_020:38 694.312005
41 fa_1_COUT_020:38 fa_1_COUT_020:39 694.312005
42 fa_1_COUT_020:39 fa_1_COUT_020:40 694.312005
43 fa_1_COUT_020:40 fa_1_COUT_020:41 694.312005
44 fa_1_COUT_020:41 fa_1_COUT_020:42 694.312005
45 fa_1_COUT_020:42 fa_1_COUT_020:43 694.312005
46 fa_1_COUT_020:43 fa_1_COUT_020:44 694.312005
47 fa_1_COUT_020:44 fa_1_COUT_020:45 694.312005
48 fa_1_COUT_020:45 fa_1_COUT_020:46 694.312005
49 fa_1_COUT_020:46 fa_1_COUT_020:47 694.312005
50 fa_1_COUT_020:47 fa_1_COUT_020:48 694.312005
51 fa_1_COUT_020:48 fa_1_COUT_020:49 694.312005
52 fa_1_COUT_020:49 fa_1_COUT_020:50 694.312005
53 fa_1_COUT_020:50 fa_1_COUT_020:51 694.312005
54 fa_1_COUT_020:51 fa_1_COUT_020:52 694.312005
55 fa_1_COUT_020:52 fa_1_COUT_020:53 694.312005
56 fa_1_COUT_020:53 fa_1_COUT_020:54 694.312005
57 fa_1_COUT_020:54 fa_1_COUT_020:55 694.312005
58 fa_1_COUT_020:55 u3:B 0
59 fa_1_COUT_020:43 fa_1_COUT_020:56 694.312005
60 fa_1_COUT_020:56 fa_1_COUT_020:57 694.312005
61 fa_1_COUT_020:57 fa_1_COUT_020:58 694.312005
62 fa_1_COUT_020:58 fa_1_COUT_020:59 694.312005
63 fa_1_COUT_020:59 fa_1_COUT_020:60 694.312005
64 fa_1_COUT_020:60 fa_1_COUT_020:61 694.312005
65 fa_1_COUT_020:61 fa_1_COUT_020:62 694.312005
66 fa_1_COUT_020:62 fa_1_COUT_020:63 694.312005
67 fa_1_COUT_020:63 fa_1_COUT_020:64 694.312005
68 fa_1_COUT_020:64 fa_1_COUT_020:65 694.312005
69 fa_1_COUT_020:65 fa_1_COUT_020:66 694.312005
70 fa_1_COUT_020:66 fa_1_COUT_020:67 694.312005
71 fa_1_COUT_020:67 fa_1_COUT_020:68 694.312005
72 fa_1_COUT_020:68 fa_1_COUT_020:69 694.312005
73 fa_1_COUT_020:69 fa_1_COUT_020:70 694.312005
74 fa_1_COUT_020:70 fa_1_COUT_020:71 694.312005
75 fa_1_COUT_020:71 fa_1_COUT_020:72 694.312005
76 fa_1_COUT_020:72 fa_1_COUT_020:73 694.312005
77 fa_1_COUT_020:73 u4:B 0
78 fa_1_COUT_020:61 fa_1_COUT_020:74 694.312005
79 fa_1_COUT_020:74 fa_1_COUT_020:75 694.312005
80 fa_1_COUT_020:75 fa_1_COUT_020:76 694.312005
81 fa_1_COUT_020:76 fa_1_COUT_020:77 694.312005
82 fa_1_COUT_020:77 fa_1_COUT_020:78 694.312005
83 fa_1_COUT_020:78 fa_1_COUT_020:79 694.312005
84 fa_1_COUT_020:79 fa_1_COUT_020:80 694.312005
85 fa_1_COUT_020:80 fa_1_COUT_020:81 694.312005
86 fa_1_COUT_020:81 fa_1_COUT_020:82 694.312005
87 fa_1_COUT_020:82 fa_1_COUT_020:83 694.312005
88 fa_1_COUT_020:83 fa_1_COUT_020:84 694.312005
89 fa_1_COUT_020:84 fa_1_COUT_020:85 694.312005
90 fa_1_COUT_020:85 fa_1_COUT_020:86 694.312005
91 fa_1_COUT_020:86 fa_1_COUT_020:87 694.312005
92 fa_1_COUT_020:87 fa_1_COUT_020:88 694.312005
93 fa_1_COUT_020:88 fa_1_COUT_020:89 694.312005
94 fa_1_COUT_020:89 fa_1_COUT_020:90 694.312005
95 fa_1_COUT_020:90 fa_1_COUT_020:91 694.312005
96 fa_1_COUT_020:91 u5:B 0
97 fa_1_COUT_020:79 fa_1_COUT_020:92 694.312005
98 fa_1_COUT_020:92 fa_1_COUT_020:93 694.312005
99 fa_1_COUT_020:93 fa_1_COUT_020:94 694.312005
100 fa_1_COUT_020:94 fa_1_COUT_020:95 694.312005
101 fa_1_COUT_020:95 fa_1_COUT_020:96 694.312005
102 fa_1_COUT_020:96 fa_1_COUT_020:97 694.312005
103 fa_1_COUT_020:97 fa_1_COUT_020:98 694.312005
104 fa_1_COUT_020:98 fa_1_COUT_020:99 694.312005
105 fa_1_COUT_020:99 fa_1_COUT_020:100 694.312005
106 fa_1_COUT_020:100 fa_1_COUT_020:101 694.312005
107 fa_1_COUT_020:101 fa_1_COUT_020:102 694.312005
108 fa_1_COUT_020:102 fa_1_COUT_020:103 694.312005
109 fa_1_COUT_020:103 fa_1_COUT_020:104 694.312005
110 fa_1_COUT_020:104 fa_1_COUT_020:105 694.312005
111 fa_1_COUT_020:105 fa_1_COUT_020:106 694.312005
112 fa_1_COUT_020:106 fa_1_COUT_020:107 694.312005
113 fa_1_COUT_020:107 fa_1_COUT_020:108 694.312005
114 fa_1_COUT_020:108 fa_1_COUT_020:109 694.312005
115 fa_1_COUT_020:109 u6:B 0
116 fa_1_COUT_020:97 fa_1_COUT_020:110 694.312005
117 fa_1_COUT_020:110 fa_1_COUT_020:111 694.312005
118 fa_1_COUT_020:111 fa_1_COUT_020:112 694.312005
119 fa_1_COUT_020:112 fa_1_COUT_020:113 694.312005
120 fa_1_COUT_020:113 fa_1_COUT_020:114 694.312005
121 fa_1_COUT_020:114 fa_1_COUT_020:115 694.312005
122 fa_1_COUT_020:115 fa_1_COUT_020:116 694.312005
123 fa_1_COUT_020:116 fa_1_COUT_020:117 694.312005
124 fa_1_COUT_020:117 fa_1_COUT_020:118 694.312005
125 fa_1_COUT_020:118 fa_1_COUT_020:119 694.312005
126 fa_1_COUT_020:119 fa_1_COUT_020:120 694.312005
127 fa_1_COUT_020:120 fa_1_COUT_020:121 694.312005
128 fa_1_COUT_020:121 fa_1_COUT_020:122 694.312005
129 fa_1_COUT_020:122 fa_1_COUT_020:123 694.312005
130 fa_1_COUT_020:123 fa_1_COUT_020:124 694.312005
131 fa_1_COUT_020:124 fa_1_COUT_020:125 694.312005
132 fa_1_COUT_020:125 fa_1_COUT_020:126 694.312005
133 fa_1_COUT_020:126 fa_1_COUT_020:127 694.312005
134 fa_1_COUT_020:127 u7:B 0
135 fa_1_COUT_020:115 fa_1_COUT_020:128 694.312005
136 fa_1_COUT_020:128 fa_1_COUT_020:129 694.312005
137 fa_1_COUT_020:129 fa_1_COUT_020:130 694.312005
138 fa_1_COUT_020:130 fa_1_COUT_020:131 694.312005
139 fa_1_COUT_020:131 fa_1_COUT_020:132 694.312005
140 fa_1_COUT_020:132 fa_1_COUT_020:133 694.312005
141 fa_1_COUT_020:133 fa_1_COUT_020:134 694.312005
142 fa_1_COUT_020:134 fa_1_COUT_020:135 694.312005
143 fa_1_COUT_020:135 fa_1_COUT_020:136 694.312005
144 fa_1_COUT_020:136 fa_1_COUT_020:137 694.312005
145 fa_1_COUT_020:137 fa_1_COUT_020:138 694.312005
146 fa_1_COUT_020:138 fa_1_COUT_020:139 694.312005
147 fa_1_COUT_020:139 fa_1_COUT_020:140 694.312005
148 fa_1_COUT_020:140 fa_1_COUT_020:141 694.312005
149 fa_1_COUT_020:141 fa_1_COUT_020:142 694.312005
150 fa_1_COUT_020:142 fa_1_COUT_020:143 694.312005
151 fa_1_COUT_020:143 fa_1_COUT_020:144 694.312005
152 fa_1_COUT_020:144 fa_1_COUT_020:145 694.312005
153 fa_1_COUT_020:145 u8:B 0
*END
