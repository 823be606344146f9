// Written by abceff nets -seed 1
// Case net fa_1_COUT_003: fa_1 COUT driving a star of fanout 2 in met2
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_COUT_003"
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

*D_NET fa_1_COUT_003 117.736295
*CONN
*I u0:COUT O *D sky130_fd_sc_hd__fa_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 fa_1_COUT_003:1 0.774580889
2 fa_1_COUT_003:2 0.774580889
3 fa_1_COUT_003:3 0.774580889
4 fa_1_COUT_003:4 0.774580889
5 fa_1_COUT_003:5 0.774580889
6 fa_1_COUT_003:6 0.774580889
7 fa_1_COUT_003:7 0.774580889
8 fa_1_COUT_003:8 0.774580889
9 fa_1_COUT_003:9 0.774580889
10 fa_1_COUT_003:10 0.774580889
11 fa_1_COUT_003:11 0.774580889
12 fa_1_COUT_003:12 0.774580889
13 fa_1_COUT_003:13 0.774580889
14 fa_1_COUT_003:14 0.774580889
15 fa_1_COUT_003:15 0.774580889
16 fa_1_COUT_003:16 0.774580889
17 fa_1_COUT_003:17 0.774580889
18 fa_1_COUT_003:18 0.774580889
19 fa_1_COUT_003:19 0.774580889
20 fa_1_COUT_003:20 0.774580889
21 fa_1_COUT_003:21 0.774580889
22 fa_1_COUT_003:22 0.774580889
23 fa_1_COUT_003:23 0.774580889
24 fa_1_COUT_003:24 0.774580889
25 fa_1_COUT_003:25 0.774580889
26 fa_1_COUT_003:26 0.774580889
27 fa_1_COUT_003:27 0.774580889
28 fa_1_COUT_003:28 0.774580889
29 fa_1_COUT_003:29 0.774580889
30 fa_1_COUT_003:30 0.774580889
31 fa_1_COUT_003:31 0.774580889
32 fa_1_COUT_003:32 0.774580889
33 fa_1_COUT_003:33 0.774580889
34 fa_1_COUT_003:34 0.774580889
35 fa_1_COUT_003:35 0.774580889
36 fa_1_COUT_003:36 0.774580889
37 fa_1_COUT_003:37 0.774580889
38 fa_1_COUT_003:38 0.774580889
39 fa_1_COUT_003:39 0.774580889
40 fa_1_COUT_003:40 0.774580889
41 fa_1_COUT_003:41 0.774580889
42 fa_1_COUT_003:42 0.774580889
43 fa_1_COUT_003:43 0.774580889
44 fa_1_COUT_003:44 0.774580889
45 fa_1_COUT_003:45 0.774580889
46 fa_1_COUT_003:46 0.774580889
47 fa_1_COUT_003:47 0.774580889
48 fa_1_COUT_003:48 0.774580889
49 fa_1_COUT_003:49 0.774580889
50 fa_1_COUT_003:50 0.774580889
51 fa_1_COUT_003:51 0.774580889
52 fa_1_COUT_003:52 0.774580889
53 fa_1_COUT_003:53 0.774580889
54 fa_1_COUT_003:54 0.774580889
55 fa_1_COUT_003:55 0.774580889
56 fa_1_COUT_003:56 0.774580889
57 fa_1_COUT_003:57 0.774580889
58 fa_1_COUT_003:58 0.774580889
59 fa_1_COUT_003:59 0.774580889
60 fa_1_COUT_003:60 0.774580889
61 fa_1_COUT_003:61 0.774580889
62 fa_1_COUT_003:62 0.774580889
63 fa_1_COUT_003:63 0.774580889
64 fa_1_COUT_003:64 0.774580889
65 fa_1_COUT_003:65 0.774580889
66 fa_1_COUT_003:66 0.774580889
67 fa_1_COUT_003:67 0.774580889
68 fa_1_COUT_003:68 0.774580889
69 fa_1_COUT_003:69 0.774580889
70 fa_1_COUT_003:70 0.774580889
71 fa_1_COUT_003:71 0.774580889
72 fa_1_COUT_003:72 0.774580889
73 fa_1_COUT_003:73 0.774580889
74 fa_1_COUT_003:74 0.774580889
75 fa_1_COUT_003:75 0.774580889
76 fa_1_COUT_003:76 0.774580889
77 fa_1_COUT_003:77 0.387290445
78 fa_1_COUT_003:78 0.774580889
79 fa_1_COUT_003:79 0.774580889
80 fa_1_COUT_003:80 0.774580889
81 fa_1_COUT_003:81 0.774580889
82 fa_1_COUT_003:82 0.774580889
83 fa_1_COUT_003:83 0.774580889
84 fa_1_COUT_003:84 0.774580889
85 fa_1_COUT_003:85 0.774580889
86 fa_1_COUT_003:86 0.774580889
87 fa_1_COUT_003:87 0.774580889
88 fa_1_COUT_003:88 0.774580889
89 fa_1_COUT_003:89 0.774580889
90 fa_1_COUT_003:90 0.774580889
91 fa_1_COUT_003:91 0.774580889
92 fa_1_COUT_003:92 0.774580889
93 fa_1_COUT_003:93 0.774580889
94 fa_1_COUT_003:94 0.774580889
95 fa_1_COUT_003:95 0.774580889
96 fa_1_COUT_003:96 0.774580889
97 fa_1_COUT_003:97 0.774580889
98 fa_1_COUT_003:98 0.774580889
99 fa_1_COUT_003:99 0.774580889
100 fa_1_COUT_003:100 0.774580889
101 fa_1_COUT_003:101 0.774580889
102 fa_1_COUT_003:102 0.774580889
103 fa_1_COUT_003:103 0.774580889
104 fa_1_COUT_003:104 0.774580889
105 fa_1_COUT_003:105 0.774580889
106 fa_1_COUT_003:106 0.774580889
107 fa_1_COUT_003:107 0.774580889
108 fa_1_COUT_003:108 0.774580889
109 fa_1_COUT_003:109 0.774580889
110 fa_1_COUT_003:110 0.774580889
111 fa_1_COUT_003:111 0.774580889
112 fa_1_COUT_003:112 0.774580889
113 fa_1_COUT_003:113 0.774580889
114 fa_1_COUT_003:114 0.774580889
115 fa_1_COUT_003:115 0.774580889
116 fa_1_COUT_003:116 0.774580889
117 fa_1_COUT_003:117 0.774580889
118 fa_1_COUT_003:118 0.774580889
119 fa_1_COUT_003:119 0.774580889
120 fa_1_COUT_003:120 0.774580889
121 fa_1_COUT_003:121 0.774580889
122 fa_1_COUT_003:122 0.774580889
123 fa_1_COUT_003:123 0.774580889
124 fa_1_COUT_003:124 0.774580889
125 fa_1_COUT_003:125 0.774580889
126 fa_1_COUT_003:126 0.774580889
127 fa_1_COUT_003:127 0.774580889
128 fa_1_COUT_003:128 0.774580889
129 fa_1_COUT_003:129 0.774580889
130 fa_1_COUT_003:130 0.774580889
131 fa_1_COUT_003:131 0.774580889
132 fa_1_COUT_003:132 0.774580889
133 fa_1_COUT_003:133 0.774580889
134 fa_1_COUT_003:134 0.774580889
135 fa_1_COUT_003:135 0.774580889
136 fa_1_COUT_003:136 0.774580889
137 fa_1_COUT_003:137 0.774580889
138 fa_1_COUT_003:138 0.774580889
139 fa_1_COUT_003:139 0.774580889
140 fa_1_COUT_003:140 0.774580889
141 fa_1_COUT_003:141 0.774580889
142 fa_1_COUT_003:142 0.774580889
143 fa_1_COUT_003:143 0.774580889
144 fa_1_COUT_003:144 0.774580889
145 fa_1_COUT_003:145 0.774580889
146 fa_1_COUT_003:146 0.774580889
147 fa_1_COUT_003:147 0.774580889
148 fa_1_COUT_003:148 0.774580889
149 fa_1_COUT_003:149 0.774580889
150 fa_1_COUT_003:150 0.774580889
151 fa_1_COUT_003:151 0.774580889
152 fa_1_COUT_003:152 0.774580889
153 fa_1_COUT_003:153 0.387290445
*RES
1 u0:COUT fa_1_COUT_003:1 0
2 fa_1_COUT_003:1 fa_1_COUT_003:2 8.87907013
3 fa_1_COUT_003:2 fa_1_COUT_003:3 8.87907013
4 fa_1_COUT_003:3 fa_1_COUT_003:4 8.87907013
5 fa_1_COUT_003:4 fa_1_COUT_003:5 8.87907013
6 fa_1_COUT_003:5 fa_1_COUT_003:6 8.87907013
7 fa_1_COUT_003:6 fa_1_COUT_003:7 8.87907013
8 fa_1_COUT_003:7 fa_1_COUT_003:8 8.87907013
9 fa_1_COUT_003:8 fa_1_COUT_003:9 8.87907013
10 fa_1_COUT_003:9 fa_1_COUT_003:10 8.87907013
11 fa_1_COUT_003:10 fa_1_COUT_003:11 8.87907013
12 fa_1_COUT_003:11 fa_1_COUT_003:12 8.87907013
13 fa_1_COUT_003:12 fa_1_COUT_003:13 8.87907013
14 fa_1_COUT_003:13 fa_1_COUT_003:14 8.87907013
15 fa_1_COUT_003:14 fa_1_COUT_003:15 8.87907013
16 fa_1_COUT_003:15 fa_1_COUT_003:16 8.87907013
17 fa_1_COUT_003:16 fa_1_COUT_003:17 8.87907013
18 fa_1_COUT_003:17 fa_1_COUT_003:18 8.87907013
19 fa_1_COUT_003:18 fa_1_COUT_003:19 8.87907013
20 fa_1_COUT_003:19 fa_1_COUT_003:20 8.87907013
21 fa_1_COUT_003:20 fa_1_COUT_003:21 8.87907013
22 fa_1_COUT_003:21 fa_1_COUT_003:22 8.87907013
23 fa_1_COUT_003:22 fa_1_COUT_003:23 8.87907013
24 fa_1_COUT_003:23 fa_1_COUT_003:24 8.87907013
25 fa_1_COUT_003:24 fa_1_COUT_003:25 8.87907013
26 fa_1_COUT_003:25 fa_1_COUT_003:26 8.87907013
27 fa_1_COUT_003:26 fa_1_COUT_003:27 8.87907013
28 fa_1_COUT_003:27 fa_1_COUT_003:28 8.87907013
29 fa_1_COUT_003:28 fa_1_COUT_003:29 8.87907013
30 fa_1_COUT_003:29 fa_1_COUT_003:30 8.87907013
31 fa_1_COUT_003:30 fa_1_COUT_003:31 8.87907013
32 fa_1_COUT_003:31 fa_1_COUT_003:32 8.87907013
33 fa_1_COUT_003:32 fa_1_COUT_003:33 8.87907013
34 fa_1_COUT_003:33 fa_1_COUT_003:34 8.87907013
35 fa_1_COUT_003:34 fa_1_COUT_003:35 8.87907013
36 fa_1_COUT_003:35 fa_1_COUT_003:36 8.87907013
37 fa_1_COUT_003:36 fa_1_COUT_003:37 8.87907013
38 fa_1_COUT_003:37 fa_1_COUT_003:38 8.87907013
39 fa_1_COUT_003:38 fa_1_COUT_003:39 8.87907013
40 fa_1_COUT_003:39 fa_1_COUT_003:40 8.87907013
41 fa_1_COUT_003:40 fa_1_COUT_003:41 8.87907013
42 fa_1_COUT_003:41 fa_1_COUT_003:42 8.87907013
43 fa_1_COUT_003:42 fa_1_COUT_003:43 8.87907013
44 fa_1_COUT_003:43 fa_1_COUT_003:44 8.87907013
45 fa_1_COUT_003:44 fa_1_COUT_003:45 8.87907013
46 fa_1_COUT_003:45 fa_1_COUT_003:46 8.87907013
47 fa_1_COUT_003:46 fa_1_COUT_003:47 8.87907013
48 fa_1_COUT_003:47 fa_1_COUT_003:48 8.87907013
49 fa_1_COUT_003:48 fa_1_COUT_003:49 8.87907013
50 fa_1_COUT_003:49 fa_1_COUT_003:50 8.87907013
51 fa_1_COUT_003:50 fa_1_COUT_003:51 8.87907013
52 fa_1_COUT_003:51 fa_1_COUT_003:52 8.87907013
53 fa_1_COUT_003:52 fa_1_COUT_003:53 8.87907013
54 fa_1_COUT_003:53 fa_1_COUT_003:54 8.87907013
55 fa_1_COUT_003:54 fa_1_COUT_003:55 8.87907013
56 fa_1_COUT_003:55 fa_1_COUT_003:56 8.87907013
57 fa_1_COUT_003:56 fa_1_COUT_003:57 8.87907013
58 fa_1_COUT_003:57 fa_1_COUT_003:58 8.87907013
59 fa_1_COUT_003:58 fa_1_COUT_003:59 8.87907013
60 fa_1_COUT_003:59 fa_1_COUT_003:60 8.87907013
61 fa_1_COUT_003:60 fa_1_COUT_003:61 8.87907013
62 fa_1_COUT_003:61 fa_1_COUT_003:62 8.87907013
63 fa_1_COUT_003:62 fa_1_COUT_003:63 8.87907013
64 fa_1_COUT_003:63 fa_1_COUT_003:64 8.87907013
65 fa_1_COUT_003:64 fa_1_COUT_003:65 8.87907013
66 fa_1_COUT_003:65 fa_1_COUT_003:66 8.87907013
67 fa_1_COUT_003:66 fa_1_COUT_003:67 8.87907013
68 fa_1_COUT_003:67 fa_1_COUT_003:68 8.87907013
69 fa_1_COUT_003:68 fa_1_COUT_003:69 8.87907013
70 fa_1_COUT_003:69 fa_1_COUT_003:70 8.87907013
71 fa_1_COUT_003:70 fa_1_COUT_003:71 8.87907013
72 fa_1_COUT_003:71 fa_1_COUT_003:72 8.87907013
73 fa_1_COUT_003:72 fa_1_COUT_003:73 8.87907013
74 fa_1_COUT_003:73 fa_1_COUT_003:74 8.87907013
75 fa_1_COUT_003:74 fa_1_COUT_003:75 8.87907013
76 fa_1_COUT_003:75 fa_1_COUT_003:76 8.87907013
77 fa_1_COUT_003:76 fa_1_COUT_003:77 8.87907013
78 fa_1_COUT_003:77 u1:A 0
79 fa_1_COUT_003:1 fa_1_COUT_003:78 8.87907013
80 fa_1_COUT_003:78 fa_1_COUT_003:79 8.87907013
81 fa_1_COUT_003:79 fa_1_COUT_003:80 8.87907013
82 fa_1_COUT_003:80 fa_1_COUT_003:81 8.87907013
83 fa_1_COUT_003:81 fa_1_COUT_003:82 8.87907013
84 fa_1_COUT_003:82 fa_1_COUT_003:83 8.87907013
85 fa_1_COUT_003:83 fa_1_COUT_003:84 8.87907013
86 fa_1_COUT_003:84 fa_1_COUT_003:85 8.87907013
87 fa_1_COUT_003:85 fa_1_COUT_003:86 8.87907013
88 fa_1_COUT_003:86 fa_1_COUT_003:87 8.87907013
89 fa_1_COUT_003:87 fa_1_COUT_003:88 8.87907013
90 fa_1_COUT_003:88 fa_1_COUT_003:89 8.87907013
91 fa_1_COUT_003:89 fa_1_COUT_003:90 8.87907013
92 fa_1_COUT_003:90 fa_1_COUT_003:91 8.87907013
93 fa_1_COUT_003:91 fa_1_COUT_003:92 8.87907013
94 fa_1_COUT_003:92 fa_1_COUT_003:93 8.87907013
95 fa_1_COUT_003:93 fa_1_COUT_003:94 8.87907013
96 fa_1_COUT_003:94 fa_1_COUT_003:95 8.87907013
97 fa_1_COUT_003:95 fa_1_COUT_003:96 8.87907013
98 fa_1_COUT_003:96 fa_1_COUT_003:97 8.87907013
99 fa_1_COUT_003:97 fa_1_COUT_003:98 8.87907013
100 fa_1_COUT_003:98 fa_1_COUT_003:99 8.87907013
101 fa_1_COUT_003:99 fa_1_COUT_003:100 8.87907013
102 fa_1_COUT_003:100 fa_1_COUT_003:101 8.87907013
103 fa_1_COUT_003:101 fa_1_COUT_003:102 8.87907013
104 fa_1_COUT_003:102 fa_1_COUT_003:103 8.87907013
105 fa_1_COUT_003:103 fa_1_COUT_003:104 8.87907013
106 fa_1_COUT_003:104 fa_1_COUT_003:105 8.87907013
107 fa_1_COUT_003:105 fa_1_COUT_003:106 8.87907013
108 fa_1_COUT_003:106 fa_1_COUT_003:107 8.87907013
109 fa_1_COUT_003:107 fa_1_COUT_003:108 8.87907013
110 fa_1_COUT_003:108 fa_1_COUT_003:109 8.87907013
111 fa_1_COUT_003:109 fa_1_COUT_003:110 8.87907013
112 fa_1_COUT_003:110 fa_1_COUT_003:111 8.87907013
113 fa_1_COUT_003:111 fa_1_COUT_003:112 8.87907013
114 fa_1_COUT_003:112 fa_1_COUT_003:113 8.87907013
115 fa_1_COUT_003:113 fa_1_COUT_003:114 8.87907013
116 fa_1_COUT_003:114 fa_1_COUT_003:115 8.87907013
117 fa_1_COUT_003:115 fa_1_COUT_003:116 8.87907013
118 fa_1_COUT_003:116 fa_1_COUT_003:117 8.87907013
119 fa_1_COUT_003:117 fa_1_COUT_003:118 8.87907013
120 fa_1_COUT_003:118 fa_1_COUT_003:119 8.87907013
121 fa_1_COUT_003:119 fa_1_COUT_003:120 8.87907013
122 fa_1_COUT_003:120 fa_1_COUT_003:121 8.87907013
123 fa_1_COUT_003:121 fa_1_COUT_003:122 8.87907013
124 fa_1_COUT_003:122 fa_1_COUT_003:123 8.87907013
125 fa_1_COUT_003:123 fa_1_COUT_003:124 8.87907013
126 fa_1_COUT_003:124 fa_1_COUT_003:125 8.87907013
127 fa_1_COUT_003:125 fa_1_COUT_003:126 8.87907013
128 fa_1_COUT_003:126 fa_1_COUT_003:127 8.87907013
129 fa_1_COUT_003:127 fa_1_COUT_003:128 8.87907013
130 fa_1_COUT_003:128 fa_1_COUT_003:129 8.87907013
131 fa_1_COUT_003:129 fa_1_COUT_003:130 8.87907013
132 fa_1_COUT_003:130 fa_1_COUT_003:131 8.87907013
133 fa_1_COUT_003:131 fa_1_COUT_003:132 8.87907013
134 fa_1_COUT_003:132 fa_1_COUT_003:133 8.87907013
135 fa_1_COUT_003:133 fa_1_COUT_003:134 8.87907013
136 fa_1_COUT_003:134 fa_1_COUT_003:135 8.87907013
137 fa_1_COUT_003:135 fa_1_COUT_003:136 8.87907013
138 fa_1_COUT_003:136 fa_1_COUT_003:137 8.87907013
139 fa_1_COUT_003:137 fa_1_COUT_003:138 8.87907013
140 fa_1_COUT_003:138 fa_1_COUT_003:139 8.87907013
141 fa_1_COUT_003:139 fa_1_COUT_003:140 8.87907013
142 fa_1_COUT_003:140 fa_1_COUT_003:141 8.87907013
143 fa_1_COUT_003:141 fa_1_COUT_003:142 8.87907013
144 fa_1_COUT_003:142 fa_1_COUT_003:143 8.87907013
145 fa_1_COUT_003:143 fa_1_COUT_003:144 8.87907013
146 fa_1_COUT_003:144 fa_1_COUT_003:145 8.87907013
147 fa_1_COUT_003:145 fa_1_COUT_003:146 8.87907013
148 fa_1_COUT_003:146 fa_1_COUT_003:147 8.87907013
149 fa_1_COUT_003:147 fa_1_COUT_003:148 8.87907013
150 fa_1_COUT_003:148 fa_1_COUT_003:149 8.87907013
151 fa_1_COUT_003:149 fa_1_COUT_003:150 8.87907013
152 fa_1_COUT_003:150 fa_1_COUT_003:151 8.87907013
153 fa_1_COUT_003:151 fa_1_COUT_003:152 8.87907013
154 fa_1_COUT_003:152 fa_1_COUT_003:153 8.87907013
155 fa_1_COUT_003:153 u2:A 0
*END
