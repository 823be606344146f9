// Written by abceff nets -seed 1
// Case net fa_1_COUT_001: fa_1 COUT driving a star of fanout 4 in met1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_COUT_001"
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

*D_NET fa_1_COUT_001 125.610288
*CONN
*I u0:COUT O *D sky130_fd_sc_hd__fa_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__nand2_1
*I u3:C I *D sky130_fd_sc_hd__nand3_1
*I u4:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 fa_1_COUT_001:1 1.65276695
2 fa_1_COUT_001:2 0.826383476
3 fa_1_COUT_001:3 0.826383476
4 fa_1_COUT_001:4 0.826383476
5 fa_1_COUT_001:5 0.826383476
6 fa_1_COUT_001:6 0.826383476
7 fa_1_COUT_001:7 0.826383476
8 fa_1_COUT_001:8 0.826383476
9 fa_1_COUT_001:9 0.826383476
10 fa_1_COUT_001:10 0.826383476
11 fa_1_COUT_001:11 0.826383476
12 fa_1_COUT_001:12 0.826383476
13 fa_1_COUT_001:13 0.826383476
14 fa_1_COUT_001:14 0.826383476
15 fa_1_COUT_001:15 0.826383476
16 fa_1_COUT_001:16 0.826383476
17 fa_1_COUT_001:17 0.826383476
18 fa_1_COUT_001:18 0.826383476
19 fa_1_COUT_001:19 0.826383476
20 fa_1_COUT_001:20 0.826383476
21 fa_1_COUT_001:21 0.826383476
22 fa_1_COUT_001:22 0.826383476
23 fa_1_COUT_001:23 0.826383476
24 fa_1_COUT_001:24 0.826383476
25 fa_1_COUT_001:25 0.826383476
26 fa_1_COUT_001:26 0.826383476
27 fa_1_COUT_001:27 0.826383476
28 fa_1_COUT_001:28 0.826383476
29 fa_1_COUT_001:29 0.826383476
30 fa_1_COUT_001:30 0.826383476
31 fa_1_COUT_001:31 0.826383476
32 fa_1_COUT_001:32 0.826383476
33 fa_1_COUT_001:33 0.826383476
34 fa_1_COUT_001:34 0.826383476
35 fa_1_COUT_001:35 0.826383476
36 fa_1_COUT_001:36 0.826383476
37 fa_1_COUT_001:37 0.826383476
38 fa_1_COUT_001:38 0.826383476
39 fa_1_COUT_001:39 0.413191738
40 fa_1_COUT_001:40 0.826383476
41 fa_1_COUT_001:41 0.826383476
42 fa_1_COUT_001:42 0.826383476
43 fa_1_COUT_001:43 0.826383476
44 fa_1_COUT_001:44 0.826383476
45 fa_1_COUT_001:45 0.826383476
46 fa_1_COUT_001:46 0.826383476
47 fa_1_COUT_001:47 0.826383476
48 fa_1_COUT_001:48 0.826383476
49 fa_1_COUT_001:49 0.826383476
50 fa_1_COUT_001:50 0.826383476
51 fa_1_COUT_001:51 0.826383476
52 fa_1_COUT_001:52 0.826383476
53 fa_1_COUT_001:53 0.826383476
54 fa_1_COUT_001:54 0.826383476
55 fa_1_COUT_001:55 0.826383476
56 fa_1_COUT_001:56 0.826383476
57 fa_1_COUT_001:57 0.826383476
58 fa_1_COUT_001:58 0.826383476
59 fa_1_COUT_001:59 0.826383476
60 fa_1_COUT_001:60 0.826383476
61 fa_1_COUT_001:61 0.826383476
62 fa_1_COUT_001:62 0.826383476
63 fa_1_COUT_001:63 0.826383476
64 fa_1_COUT_001:64 0.826383476
65 fa_1_COUT_001:65 0.826383476
66 fa_1_COUT_001:66 0.826383476
67 fa_1_COUT_001:67 0.826383476
68 fa_1_COUT_001:68 0.826383476
69 fa_1_COUT_001:69 0.826383476
70 fa_1_COUT_001:70 0.826383476
71 fa_1_COUT_001:71 0.826383476
72 fa_1_COUT_001:72 0.826383476
73 fa_1_COUT_001:73 0.826383476
74 fa_1_COUT_001:74 0.826383476
75 fa_1_COUT_001:75 0.826383476
76 fa_1_COUT_001:76 0.826383476
77 fa_1_COUT_001:77 0.413191738
78 fa_1_COUT_001:78 0.826383476
79 fa_1_COUT_001:79 0.826383476
80 fa_1_COUT_001:80 0.826383476
81 fa_1_COUT_001:81 0.826383476
82 fa_1_COUT_001:82 0.826383476
83 fa_1_COUT_001:83 0.826383476
84 fa_1_COUT_001:84 0.826383476
85 fa_1_COUT_001:85 0.826383476
86 fa_1_COUT_001:86 0.826383476
87 fa_1_COUT_001:87 0.826383476
88 fa_1_COUT_001:88 0.826383476
89 fa_1_COUT_001:89 0.826383476
90 fa_1_COUT_001:90 0.826383476
91 fa_1_COUT_001:91 0.826383476
92 fa_1_COUT_001:92 0.826383476
93 fa_1_COUT_001:93 0.826383476
94 fa_1_COUT_001:94 0.826383476
95 fa_1_COUT_001:95 0.826383476
96 fa_1_COUT_001:96 0.826383476
97 fa_1_COUT_001:97 0.826383476
98 fa_1_COUT_001:98 0.826383476
99 fa_1_COUT_001:99 0.826383476
100 fa_1_COUT_001:100 0.826383476
101 fa_1_COUT_001:101 0.826383476
102 fa_1_COUT_001:102 0.826383476
103 fa_1_COUT_001:103 0.826383476
104 fa_1_COUT_001:104 0.826383476
105 fa_1_COUT_001:105 0.826383476
106 fa_1_COUT_001:106 0.826383476
107 fa_1_COUT_001:107 0.826383476
108 fa_1_COUT_001:108 0.826383476
109 fa_1_COUT_001:109 0.826383476
110 fa_1_COUT_001:110 0.826383476
111 fa_1_COUT_001:111 0.826383476
112 fa_1_COUT_001:112 0.826383476
113 fa_1_COUT_001:113 0.826383476
114 fa_1_COUT_001:114 0.826383476
115 fa_1_COUT_001:115 0.413191738
116 fa_1_COUT_001:116 0.826383476
117 fa_1_COUT_001:117 0.826383476
118 fa_1_COUT_001:118 0.826383476
119 fa_1_COUT_001:119 0.826383476
120 fa_1_COUT_001:120 0.826383476
121 fa_1_COUT_001:121 0.826383476
122 fa_1_COUT_001:122 0.826383476
123 fa_1_COUT_001:123 0.826383476
124 fa_1_COUT_001:124 0.826383476
125 fa_1_COUT_001:125 0.826383476
126 fa_1_COUT_001:126 0.826383476
127 fa_1_COUT_001:127 0.826383476
128 fa_1_COUT_001:128 0.826383476
129 fa_1_COUT_001:129 0.826383476
130 fa_1_COUT_001:130 0.826383476
131 fa_1_COUT_001:131 0.826383476
132 fa_1_COUT_001:132 0.826383476
133 fa_1_COUT_001:133 0.826383476
134 fa_1_COUT_001:134 0.826383476
135 fa_1_COUT_001:135 0.826383476
136 fa_1_COUT_001:136 0.826383476
137 fa_1_COUT_001:137 0.826383476
138 fa_1_COUT_001:138 0.826383476
139 fa_1_COUT_001:139 0.826383476
140 fa_1_COUT_001:140 0.826383476
141 fa_1_COUT_001:141 0.826383476
142 fa_1_COUT_001:142 0.826383476
143 fa_1_COUT_001:143 0.826383476
144 fa_1_COUT_001:144 0.826383476
145 fa_1_COUT_001:145 0.826383476
146 fa_1_COUT_001:146 0.826383476
147 fa_1_COUT_001:147 0.826383476
148 fa_1_COUT_001:148 0.826383476
149 fa_1_COUT_001:149 0.826383476
150 fa_1_COUT_001:150 0.826383476
151 fa_1_COUT_001:151 0.826383476
152 fa_1_COUT_001:152 0.826383476
153 fa_1_COUT_001:153 0.413191738
*RES
1 u0:COUT fa_1_COUT_001:1 0
2 fa_1_COUT_001:1 fa_1_COUT_001:2 8.70682651
3 fa_1_COUT_001:2 fa_1_COUT_001:3 8.70682651
4 fa_1_COUT_001:3 fa_1_COUT_001:4 8.70682651
5 fa_1_COUT_001:4 fa_1_COUT_001:5 8.70682651
6 fa_1_COUT_001:5 fa_1_COUT_001:6 8.70682651
7 fa_1_COUT_001:6 fa_1_COUT_001:7 8.70682651
8 fa_1_COUT_001:7 fa_1_COUT_001:8 8.70682651
9 fa_1_COUT_001:8 fa_1_COUT_001:9 8.70682651
10 fa_1_COUT_001:9 fa_1_COUT_001:10 8.70682651
11 fa_1_COUT_001:10 fa_1_COUT_001:11 8.70682651
12 fa_1_COUT_001:11 fa_1_COUT_001:12 8.70682651
13 fa_1_COUT_001:12 fa_1_COUT_001:13 8.70682651
14 fa_1_COUT_001:13 fa_1_COUT_001:14 8.70682651
15 fa_1_COUT_001:14 fa_1_COUT_001:15 8.70682651
16 fa_1_COUT_001:15 fa_1_COUT_001:16 8.70682651
17 fa_1_COUT_001:16 fa_1_COUT_001:17 8.70682651
18 fa_1_COUT_001:17 fa_1_COUT_001:18 8.70682651
19 fa_1_COUT_001:18 fa_1_COUT_001:19 8.70682651
20 fa_1_COUT_001:19 fa_1_COUT_001:20 8.70682651
21 fa_1_COUT_001:20 fa_1_COUT_001:21 8.70682651
22 fa_1_COUT_001:21 fa_1_COUT_001:22 8.70682651
23 fa_1_COUT_001:22 fa_1_COUT_001:23 8.70682651
24 fa_1_COUT_001:23 fa_1_COUT_001:24 8.70682651
25 fa_1_COUT_001:24 fa_1_COUT_001:25 8.70682651
26 fa_1_COUT_001:25 fa_1_COUT_001:26 8.70682651
27 fa_1_COUT_001:26 fa_1_COUT_001:27 8.70682651
28 fa_1_COUT_001:27 fa_1_COUT_001:28 8.70682651
29 fa_1_COUT_001:28 fa_1_COUT_001:29 8.70682651
30 fa_1_COUT_001:29 fa_1_COUT_001:30 8.70682651
31 fa_1_COUT_001:30 fa_1_COUT_001:31 8.70682651
32 fa_1_COUT_001:31 fa_1_COUT_001:32 8.70682651
33 fa_1_COUT_001:32 fa_1_COUT_001:33 8.70682651
34 fa_1_COUT_001:33 fa_1_COUT_001:34 8.70682651
35 fa_1_COUT_001:34 fa_1_COUT_001:35 8.70682651
36 fa_1_COUT_001:35 fa_1_COUT_001:36 8.70682651
37 fa_1_COUT_001:36 fa_1_COUT_001:37 8.70682651
38 fa_1_COUT_001:37 fa_1_COUT_001:38 8.70682651
39 fa_1_COUT_001:38 fa_1_COUT_001:39 8.70682651
40 fa_1_COUT_001:39 u1:B 0
41 fa_1_COUT_001:1 fa_1_COUT_001:40 8.70682651
42 fa_1_COUT_001:40 fa_1_COUT_001:41 8.70682651
43 fa_1_COUT_001:41 fa_1_COUT_001:42 8.70682651
44 fa_1_COUT_001:42 fa_1_COUT_001:43 8.70682651
45 fa_1_COUT_001:43 fa_1_COUT_001:44 8.70682651
46 fa_1_COUT_001:44 fa_1_COUT_001:45 8.70682651
47 fa_1_COUT_001:45 fa_1_COUT_001:46 8.70682651
48 fa_1_COUT_001:46 fa_1_COUT_001:47 8.70682651
49 fa_1_COUT_001:47 fa_1_COUT_001:48 8.70682651
50 fa_1_COUT_001:48 fa_1_COUT_001:49 8.70682651
51 fa_1_COUT_001:49 fa_1_COUT_001:50 8.70682651
52 fa_1_COUT_001:50 fa_1_COUT_001:51 8.70682651
53 fa_1_COUT_001:51 fa_1_COUT_001:52 8.70682651
54 fa_1_COUT_001:52 fa_1_COUT_001:53 8.70682651
55 fa_1_COUT_001:53 fa_1_COUT_001:54 8.70682651
56 fa_1_COUT_001:54 fa_1_COUT_001:55 8.70682651
57 fa_1_COUT_001:55 fa_1_COUT_001:56 8.70682651
58 fa_1_COUT_001:56 fa_1_COUT_001:57 8.70682651
59 fa_1_COUT_001:57 fa_1_COUT_001:58 8.70682651
60 fa_1_COUT_001:58 fa_1_COUT_001:59 8.70682651
61 fa_1_COUT_001:59 fa_1_COUT_001:60 8.70682651
62 fa_1_COUT_001:60 fa_1_COUT_001:61 8.70682651
63 fa_1_COUT_001:61 fa_1_COUT_001:62 8.70682651
64 fa_1_COUT_001:62 fa_1_COUT_001:63 8.70682651
65 fa_1_COUT_001:63 fa_1_COUT_001:64 8.70682651
66 fa_1_COUT_001:64 fa_1_COUT_001:65 8.70682651
67 fa_1_COUT_001:65 fa_1_COUT_001:66 8.70682651
68 fa_1_COUT_001:66 fa_1_COUT_001:67 8.70682651
69 fa_1_COUT_001:67 fa_1_COUT_001:68 8.70682651
70 fa_1_COUT_001:68 fa_1_COUT_001:69 8.70682651
71 fa_1_COUT_001:69 fa_1_COUT_001:70 8.70682651
72 fa_1_COUT_001:70 fa_1_COUT_001:71 8.70682651
73 fa_1_COUT_001:71 fa_1_COUT_001:72 8.70682651
74 fa_1_COUT_001:72 fa_1_COUT_001:73 8.70682651
75 fa_1_COUT_001:73 fa_1_COUT_001:74 8.70682651
76 fa_1_COUT_001:74 fa_1_COUT_001:75 8.70682651
77 fa_1_COUT_001:75 fa_1_COUT_001:76 8.70682651
78 fa_1_COUT_001:76 fa_1_COUT_001:77 8.70682651
79 fa_1_COUT_001:77 u2:B 0
80 fa_1_COUT_001:1 fa_1_COUT_001:78 8.70682651
81 fa_1_COUT_001:78 fa_1_COUT_001:79 8.70682651
82 fa_1_COUT_001:79 fa_1_COUT_001:80 8.70682651
83 fa_1_COUT_001:80 fa_1_COUT_001:81 8.70682651
84 fa_1_COUT_001:81 fa_1_COUT_001:82 8.70682651
85 fa_1_COUT_001:82 fa_1_COUT_001:83 8.70682651
86 fa_1_COUT_001:83 fa_1_COUT_001:84 8.70682651
87 fa_1_COUT_001:84 fa_1_COUT_001:85 8.70682651
88 fa_1_COUT_001:85 fa_1_COUT_001:86 8.70682651
89 fa_1_COUT_001:86 fa_1_COUT_001:87 8.70682651
90 fa_1_COUT_001:87 fa_1_COUT_001:88 8.70682651
91 fa_1_COUT_001:88 fa_1_COUT_001:89 8.70682651
92 fa_1_COUT_001:89 fa_1_COUT_001:90 8.70682651
93 fa_1_COUT_001:90 fa_1_COUT_001:91 8.70682651
94 fa_1_COUT_001:91 fa_1_COUT_001:92 8.70682651
95 fa_1_COUT_001:92 fa_1_COUT_001:93 8.70682651
96 fa_1_COUT_001:93 fa_1_COUT_001:94 8.70682651
97 fa_1_COUT_001:94 fa_1_COUT_001:95 8.70682651
98 fa_1_COUT_001:95 fa_1_COUT_001:96 8.70682651
99 fa_1_COUT_001:96 fa_1_COUT_001:97 8.70682651
100 fa_1_COUT_001:97 fa_1_COUT_001:98 8.70682651
101 fa_1_COUT_001:98 fa_1_COUT_001:99 8.70682651
102 fa_1_COUT_001:99 fa_1_COUT_001:100 8.70682651
103 fa_1_COUT_001:100 fa_1_COUT_001:101 8.70682651
104 fa_1_COUT_001:101 fa_1_COUT_001:102 8.70682651
105 fa_1_COUT_001:102 fa_1_COUT_001:103 8.70682651
106 fa_1_COUT_001:103 fa_1_COUT_001:104 8.70682651
107 fa_1_COUT_001:104 fa_1_COUT_001:105 8.70682651
108 fa_1_COUT_001:105 fa_1_COUT_001:106 8.70682651
109 fa_1_COUT_001:106 fa_1_COUT_001:107 8.70682651
110 fa_1_COUT_001:107 fa_1_COUT_001:108 8.70682651
111 fa_1_COUT_001:108 fa_1_COUT_001:109 8.70682651
112 fa_1_COUT_001:109 fa_1_COUT_001:110 8.70682651
113 fa_1_COUT_001:110 fa_1_COUT_001:111 8.70682651
114 fa_1_COUT_001:111 fa_1_COUT_001:112 8.70682651
115 fa_1_COUT_001:112 fa_1_COUT_001:113 8.70682651
116 fa_1_COUT_001:113 fa_1_COUT_001:114 8.70682651
117 fa_1_COUT_001:114 fa_1_COUT_001:115 8.70682651
118 fa_1_COUT_001:115 u3:C 0
119 fa_1_COUT_001:1 fa_1_COUT_001:116 8.70682651
120 fa_1_COUT_001:116 fa_1_COUT_001:117 8.70682651
121 fa_1_COUT_001:117 fa_1_COUT_001:118 8.70682651
122 fa_1_COUT_001:118 fa_1_COUT_001:119 8.70682651
123 fa_1_COUT_001:119 fa_1_COUT_001:120 8.70682651
124 fa_1_COUT_001:120 fa_1_COUT_001:121 8.70682651
125 fa_1_COUT_001:121 fa_1_COUT_001:122 8.70682651
126 fa_1_COUT_001:122 fa_1_COUT_001:123 8.70682651
127 fa_1_COUT_001:123 fa_1_COUT_001:124 8.70682651
128 fa_1_COUT_001:124 fa_1_COUT_001:125 8.70682651
129 fa_1_COUT_001:125 fa_1_COUT_001:126 8.70682651
130 fa_1_COUT_001:126 fa_1_COUT_001:127 8.70682651
131 fa_1_COUT_001:127 fa_1_COUT_001:128 8.70682651
132 fa_1_COUT_001:128 fa_1_COUT_001:129 8.70682651
133 fa_1_COUT_001:129 fa_1_COUT_001:130 8.70682651
134 fa_1_COUT_001:130 fa_1_COUT_001:131 8.70682651
135 fa_1_COUT_001:131 fa_1_COUT_001:132 8.70682651
136 fa_1_COUT_001:132 fa_1_COUT_001:133 8.70682651
137 fa_1_COUT_001:133 fa_1_COUT_001:134 8.70682651
138 fa_1_COUT_001:134 fa_1_COUT_001:135 8.70682651
139 fa_1_COUT_001:135 fa_1_COUT_001:136 8.70682651
140 fa_1_COUT_001:136 fa_1_COUT_001:137 8.70682651
141 fa_1_COUT_001:137 fa_1_COUT_001:138 8.70682651
142 fa_1_COUT_001:138 fa_1_COUT_001:139 8.70682651
143 fa_1_COUT_001:139 fa_1_COUT_001:140 8.70682651
144 fa_1_COUT_001:140 fa_1_COUT_001:141 8.70682651
145 fa_1_COUT_001:141 fa_1_COUT_001:142 8.70682651
146 fa_1_COUT_001:142 fa_1_COUT_001:143 8.70682651
147 fa_1_COUT_001:143 fa_1_COUT_001:144 8.70682651
148 fa_1_COUT_001:144 fa_1_COUT_001:145 8.70682651
149 fa_1_COUT_001:145 fa_1_COUT_001:146 8.70682651
150 fa_1_COUT_001:146 fa_1_COUT_001:147 8.70682651
151 fa_1_COUT_001:147 fa_1_COUT_001:148 8.70682651
152 fa_1_COUT_001:148 fa_1_COUT_001:149 8.70682651
153 fa_1_COUT_001:149 fa_1_COUT_001:150 8.70682651
154 fa_1_COUT_001:150 fa_1_COUT_001:151 8.70682651
155 fa_1_COUT_001:151 fa_1_COUT_001:152 8.70682651
156 fa_1_COUT_001:152 fa_1_COUT_001:153 8.70682651
157 fa_1_COUT_001:153 u4:A 0
*END
