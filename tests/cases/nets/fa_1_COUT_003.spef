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

*D_NET fa_1_COUT_003 119.520811
*CONN
*I u0:COUT O *D sky130_fd_sc_hd__fa_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 fa_1_COUT_003:1 0.77610916
2 fa_1_COUT_003:2 0.77610916
3 fa_1_COUT_003:3 0.77610916
4 fa_1_COUT_003:4 0.77610916
5 fa_1_COUT_003:5 0.77610916
6 fa_1_COUT_003:6 0.77610916
7 fa_1_COUT_003:7 0.77610916
8 fa_1_COUT_003:8 0.77610916
9 fa_1_COUT_003:9 0.77610916
10 fa_1_COUT_003:10 0.77610916
11 fa_1_COUT_003:11 0.77610916
12 fa_1_COUT_003:12 0.77610916
13 fa_1_COUT_003:13 0.77610916
14 fa_1_COUT_003:14 0.77610916
15 fa_1_COUT_003:15 0.77610916
16 fa_1_COUT_003:16 0.77610916
17 fa_1_COUT_003:17 0.77610916
18 fa_1_COUT_003:18 0.77610916
19 fa_1_COUT_003:19 0.77610916
20 fa_1_COUT_003:20 0.77610916
21 fa_1_COUT_003:21 0.77610916
22 fa_1_COUT_003:22 0.77610916
23 fa_1_COUT_003:23 0.77610916
24 fa_1_COUT_003:24 0.77610916
25 fa_1_COUT_003:25 0.77610916
26 fa_1_COUT_003:26 0.77610916
27 fa_1_COUT_003:27 0.77610916
28 fa_1_COUT_003:28 0.77610916
29 fa_1_COUT_003:29 0.77610916
30 fa_1_COUT_003:30 0.77610916
31 fa_1_COUT_003:31 0.77610916
32 fa_1_COUT_003:32 0.77610916
33 fa_1_COUT_003:33 0.77610916
34 fa_1_COUT_003:34 0.77610916
35 fa_1_COUT_003:35 0.77610916
36 fa_1_COUT_003:36 0.77610916
37 fa_1_COUT_003:37 0.77610916
38 fa_1_COUT_003:38 0.77610916
39 fa_1_COUT_003:39 0.77610916
40 fa_1_COUT_003:40 0.77610916
41 fa_1_COUT_003:41 0.77610916
42 fa_1_COUT_003:42 0.77610916
43 fa_1_COUT_003:43 0.77610916
44 fa_1_COUT_003:44 0.77610916
45 fa_1_COUT_003:45 0.77610916
46 fa_1_COUT_003:46 0.77610916
47 fa_1_COUT_003:47 0.77610916
48 fa_1_COUT_003:48 0.77610916
49 fa_1_COUT_003:49 0.77610916
50 fa_1_COUT_003:50 0.77610916
51 fa_1_COUT_003:51 0.77610916
52 fa_1_COUT_003:52 0.77610916
53 fa_1_COUT_003:53 0.77610916
54 fa_1_COUT_003:54 0.77610916
55 fa_1_COUT_003:55 0.77610916
56 fa_1_COUT_003:56 0.77610916
57 fa_1_COUT_003:57 0.77610916
58 fa_1_COUT_003:58 0.77610916
59 fa_1_COUT_003:59 0.77610916
60 fa_1_COUT_003:60 0.77610916
61 fa_1_COUT_003:61 0.77610916
62 fa_1_COUT_003:62 0.77610916
63 fa_1_COUT_003:63 0.77610916
64 fa_1_COUT_003:64 0.77610916
65 fa_1_COUT_003:65 0.77610916
66 fa_1_COUT_003:66 0.77610916
67 fa_1_COUT_003:67 0.77610916
68 fa_1_COUT_003:68 0.77610916
69 fa_1_COUT_003:69 0.77610916
70 fa_1_COUT_003:70 0.77610916
71 fa_1_COUT_003:71 0.77610916
72 fa_1_COUT_003:72 0.77610916
73 fa_1_COUT_003:73 0.77610916
74 fa_1_COUT_003:74 0.77610916
75 fa_1_COUT_003:75 0.77610916
76 fa_1_COUT_003:76 0.77610916
77 fa_1_COUT_003:77 0.77610916
78 fa_1_COUT_003:78 0.38805458
79 fa_1_COUT_003:79 0.77610916
80 fa_1_COUT_003:80 0.77610916
81 fa_1_COUT_003:81 0.77610916
82 fa_1_COUT_003:82 0.77610916
83 fa_1_COUT_003:83 0.77610916
84 fa_1_COUT_003:84 0.77610916
85 fa_1_COUT_003:85 0.77610916
86 fa_1_COUT_003:86 0.77610916
87 fa_1_COUT_003:87 0.77610916
88 fa_1_COUT_003:88 0.77610916
89 fa_1_COUT_003:89 0.77610916
90 fa_1_COUT_003:90 0.77610916
91 fa_1_COUT_003:91 0.77610916
92 fa_1_COUT_003:92 0.77610916
93 fa_1_COUT_003:93 0.77610916
94 fa_1_COUT_003:94 0.77610916
95 fa_1_COUT_003:95 0.77610916
96 fa_1_COUT_003:96 0.77610916
97 fa_1_COUT_003:97 0.77610916
98 fa_1_COUT_003:98 0.77610916
99 fa_1_COUT_003:99 0.77610916
100 fa_1_COUT_003:100 0.77610916
101 fa_1_COUT_003:101 0.77610916
102 fa_1_COUT_003:102 0.77610916
103 fa_1_COUT_003:103 0.77610916
104 fa_1_COUT_003:104 0.77610916
105 fa_1_COUT_003:105 0.77610916
106 fa_1_COUT_003:106 0.77610916
107 fa_1_COUT_003:107 0.77610916
108 fa_1_COUT_003:108 0.77610916
109 fa_1_COUT_003:109 0.77610916
110 fa_1_COUT_003:110 0.77610916
111 fa_1_COUT_003:111 0.77610916
112 fa_1_COUT_003:112 0.77610916
113 fa_1_COUT_003:113 0.77610916
114 fa_1_COUT_003:114 0.77610916
115 fa_1_COUT_003:115 0.77610916
116 fa_1_COUT_003:116 0.77610916
117 fa_1_COUT_003:117 0.77610916
118 fa_1_COUT_003:118 0.77610916
119 fa_1_COUT_003:119 0.77610916
120 fa_1_COUT_003:120 0.77610916
121 fa_1_COUT_003:121 0.77610916
122 fa_1_COUT_003:122 0.77610916
123 fa_1_COUT_003:123 0.77610916
124 fa_1_COUT_003:124 0.77610916
125 fa_1_COUT_003:125 0.77610916
126 fa_1_COUT_003:126 0.77610916
127 fa_1_COUT_003:127 0.77610916
128 fa_1_COUT_003:128 0.77610916
129 fa_1_COUT_003:129 0.77610916
130 fa_1_COUT_003:130 0.77610916
131 fa_1_COUT_003:131 0.77610916
132 fa_1_COUT_003:132 0.77610916
133 fa_1_COUT_003:133 0.77610916
134 fa_1_COUT_003:134 0.77610916
135 fa_1_COUT_003:135 0.77610916
136 fa_1_COUT_003:136 0.77610916
137 fa_1_COUT_003:137 0.77610916
138 fa_1_COUT_003:138 0.77610916
139 fa_1_COUT_003:139 0.77610916
140 fa_1_COUT_003:140 0.77610916
141 fa_1_COUT_003:141 0.77610916
142 fa_1_COUT_003:142 0.77610916
143 fa_1_COUT_003:143 0.77610916
144 fa_1_COUT_003:144 0.77610916
145 fa_1_COUT_003:145 0.77610916
146 fa_1_COUT_003:146 0.77610916
147 fa_1_COUT_003:147 0.77610916
148 fa_1_COUT_003:148 0.77610916
149 fa_1_COUT_003:149 0.77610916
150 fa_1_COUT_003:150 0.77610916
151 fa_1_COUT_003:151 0.77610916
152 fa_1_COUT_003:152 0.77610916
153 fa_1_COUT_003:153 0.77610916
154 fa_1_COUT_003:154 0.77610916
155 fa_1_COUT_003:155 0.38805458
*RES
1 u0:COUT fa_1_COUT_003:1 0
2 fa_1_COUT_003:1 fa_1_COUT_003:2 8.89658879
3 fa_1_COUT_003:2 fa_1_COUT_003:3 8.89658879
4 fa_1_COUT_003:3 fa_1_COUT_003:4 8.89658879
5 fa_1_COUT_003:4 fa_1_COUT_003:5 8.89658879
6 fa_1_COUT_003:5 fa_1_COUT_003:6 8.89658879
7 fa_1_COUT_003:6 fa_1_COUT_003:7 8.89658879
8 fa_1_COUT_003:7 fa_1_COUT_003:8 8.89658879
9 fa_1_COUT_003:8 fa_1_COUT_003:9 8.89658879
10 fa_1_COUT_003:9 fa_1_COUT_003:10 8.89658879
11 fa_1_COUT_003:10 fa_1_COUT_003:11 8.89658879
12 fa_1_COUT_003:11 fa_1_COUT_003:12 8.89658879
13 fa_1_COUT_003:12 fa_1_COUT_003:13 8.89658879
14 fa_1_COUT_003:13 fa_1_COUT_003:14 8.89658879
15 fa_1_COUT_003:14 fa_1_COUT_003:15 8.89658879
16 fa_1_COUT_003:15 fa_1_COUT_003:16 8.89658879
17 fa_1_COUT_003:16 fa_1_COUT_003:17 8.89658879
18 fa_1_COUT_003:17 fa_1_COUT_003:18 8.89658879
19 fa_1_COUT_003:18 fa_1_COUT_003:19 8.89658879
20 fa_1_COUT_003:19 fa_1_COUT_003:20 8.89658879
21 fa_1_COUT_003:20 fa_1_COUT_003:21 8.89658879
22 fa_1_COUT_003:21 fa_1_COUT_003:22 8.89658879
23 fa_1_COUT_003:22 fa_1_COUT_003:23 8.89658879
24 fa_1_COUT_003:23 fa_1_COUT_003:24 8.89658879
25 fa_1_COUT_003:24 fa_1_COUT_003:25 8.89658879
26 fa_1_COUT_003:25 fa_1_COUT_003:26 8.89658879
27 fa_1_COUT_003:26 fa_1_COUT_003:27 8.89658879
28 fa_1_COUT_003:27 fa_1_COUT_003:28 8.89658879
29 fa_1_COUT_003:28 fa_1_COUT_003:29 8.89658879
30 fa_1_COUT_003:29 fa_1_COUT_003:30 8.89658879
31 fa_1_COUT_003:30 fa_1_COUT_003:31 8.89658879
32 fa_1_COUT_003:31 fa_1_COUT_003:32 8.89658879
33 fa_1_COUT_003:32 fa_1_COUT_003:33 8.89658879
34 fa_1_COUT_003:33 fa_1_COUT_003:34 8.89658879
35 fa_1_COUT_003:34 fa_1_COUT_003:35 8.89658879
36 fa_1_COUT_003:35 fa_1_COUT_003:36 8.89658879
37 fa_1_COUT_003:36 fa_1_COUT_003:37 8.89658879
38 fa_1_COUT_003:37 fa_1_COUT_003:38 8.89658879
39 fa_1_COUT_003:38 fa_1_COUT_003:39 8.89658879
40 fa_1_COUT_003:39 fa_1_COUT_003:40 8.89658879
41 fa_1_COUT_003:40 fa_1_COUT_003:41 8.89658879
42 fa_1_COUT_003:41 fa_1_COUT_003:42 8.89658879
43 fa_1_COUT_003:42 fa_1_COUT_003:43 8.89658879
44 fa_1_COUT_003:43 fa_1_COUT_003:44 8.89658879
45 fa_1_COUT_003:44 fa_1_COUT_003:45 8.89658879
46 fa_1_COUT_003:45 fa_1_COUT_003:46 8.89658879
47 fa_1_COUT_003:46 fa_1_COUT_003:47 8.89658879
48 fa_1_COUT_003:47 fa_1_COUT_003:48 8.89658879
49 fa_1_COUT_003:48 fa_1_COUT_003:49 8.89658879
50 fa_1_COUT_003:49 fa_1_COUT_003:50 8.89658879
51 fa_1_COUT_003:50 fa_1_COUT_003:51 8.89658879
52 fa_1_COUT_003:51 fa_1_COUT_003:52 8.89658879
53 fa_1_COUT_003:52 fa_1_COUT_003:53 8.89658879
54 fa_1_COUT_003:53 fa_1_COUT_003:54 8.89658879
55 fa_1_COUT_003:54 fa_1_COUT_003:55 8.89658879
56 fa_1_COUT_003:55 fa_1_COUT_003:56 8.89658879
57 fa_1_COUT_003:56 fa_1_COUT_003:57 8.89658879
58 fa_1_COUT_003:57 fa_1_COUT_003:58 8.89658879
59 fa_1_COUT_003:58 fa_1_COUT_003:59 8.89658879
60 fa_1_COUT_003:59 fa_1_COUT_003:60 8.89658879
61 fa_1_COUT_003:60 fa_1_COUT_003:61 8.89658879
62 fa_1_COUT_003:61 fa_1_COUT_003:62 8.89658879
63 fa_1_COUT_003:62 fa_1_COUT_003:63 8.89658879
64 fa_1_COUT_003:63 fa_1_COUT_003:64 8.89658879
65 fa_1_COUT_003:64 fa_1_COUT_003:65 8.89658879
66 fa_1_COUT_003:65 fa_1_COUT_003:66 8.89658879
67 fa_1_COUT_003:66 fa_1_COUT_003:67 8.89658879
68 fa_1_COUT_003:67 fa_1_COUT_003:68 8.89658879
69 fa_1_COUT_003:68 fa_1_COUT_003:69 8.89658879
70 fa_1_COUT_003:69 fa_1_COUT_003:70 8.89658879
71 fa_1_COUT_003:70 fa_1_COUT_003:71 8.89658879
72 fa_1_COUT_003:71 fa_1_COUT_003:72 8.89658879
73 fa_1_COUT_003:72 fa_1_COUT_003:73 8.89658879
74 fa_1_COUT_003:73 fa_1_COUT_003:74 8.89658879
75 fa_1_COUT_003:74 fa_1_COUT_003:75 8.89658879
76 fa_1_COUT_003:75 fa_1_COUT_003:76 8.89658879
77 fa_1_COUT_003:76 fa_1_COUT_003:77 8.89658879
78 fa_1_COUT_003:77 fa_1_COUT_003:78 8.89658879
79 fa_1_COUT_003:78 u1:A 0
80 fa_1_COUT_003:1 fa_1_COUT_003:79 8.89658879
81 fa_1_COUT_003:79 fa_1_COUT_003:80 8.89658879
82 fa_1_COUT_003:80 fa_1_COUT_003:81 8.89658879
83 fa_1_COUT_003:81 fa_1_COUT_003:82 8.89658879
84 fa_1_COUT_003:82 fa_1_COUT_003:83 8.89658879
85 fa_1_COUT_003:83 fa_1_COUT_003:84 8.89658879
86 fa_1_COUT_003:84 fa_1_COUT_003:85 8.89658879
87 fa_1_COUT_003:85 fa_1_COUT_003:86 8.89658879
88 fa_1_COUT_003:86 fa_1_COUT_003:87 8.89658879
89 fa_1_COUT_003:87 fa_1_COUT_003:88 8.89658879
90 fa_1_COUT_003:88 fa_1_COUT_003:89 8.89658879
91 fa_1_COUT_003:89 fa_1_COUT_003:90 8.89658879
92 fa_1_COUT_003:90 fa_1_COUT_003:91 8.89658879
93 fa_1_COUT_003:91 fa_1_COUT_003:92 8.89658879
94 fa_1_COUT_003:92 fa_1_COUT_003:93 8.89658879
95 fa_1_COUT_003:93 fa_1_COUT_003:94 8.89658879
96 fa_1_COUT_003:94 fa_1_COUT_003:95 8.89658879
97 fa_1_COUT_003:95 fa_1_COUT_003:96 8.89658879
98 fa_1_COUT_003:96 fa_1_COUT_003:97 8.89658879
99 fa_1_COUT_003:97 fa_1_COUT_003:98 8.89658879
100 fa_1_COUT_003:98 fa_1_COUT_003:99 8.89658879
101 fa_1_COUT_003:99 fa_1_COUT_003:100 8.89658879
102 fa_1_COUT_003:100 fa_1_COUT_003:101 8.89658879
103 fa_1_COUT_003:101 fa_1_COUT_003:102 8.89658879
104 fa_1_COUT_003:102 fa_1_COUT_003:103 8.89658879
105 fa_1_COUT_003:103 fa_1_COUT_003:104 8.89658879
106 fa_1_COUT_003:104 fa_1_COUT_003:105 8.89658879
107 fa_1_COUT_003:105 fa_1_COUT_003:106 8.89658879
108 fa_1_COUT_003:106 fa_1_COUT_003:107 8.89658879
109 fa_1_COUT_003:107 fa_1_COUT_003:108 8.89658879
110 fa_1_COUT_003:108 fa_1_COUT_003:109 8.89658879
111 fa_1_COUT_003:109 fa_1_COUT_003:110 8.89658879
112 fa_1_COUT_003:110 fa_1_COUT_003:111 8.89658879
113 fa_1_COUT_003:111 fa_1_COUT_003:112 8.89658879
114 fa_1_COUT_003:112 fa_1_COUT_003:113 8.89658879
115 fa_1_COUT_003:113 fa_1_COUT_003:114 8.89658879
116 fa_1_COUT_003:114 fa_1_COUT_003:115 8.89658879
117 fa_1_COUT_003:115 fa_1_COUT_003:116 8.89658879
118 fa_1_COUT_003:116 fa_1_COUT_003:117 8.89658879
119 fa_1_COUT_003:117 fa_1_COUT_003:118 8.89658879
120 fa_1_COUT_003:118 fa_1_COUT_003:119 8.89658879
121 fa_1_COUT_003:119 fa_1_COUT_003:120 8.89658879
122 fa_1_COUT_003:120 fa_1_COUT_003:121 8.89658879
123 fa_1_COUT_003:121 fa_1_COUT_003:122 8.89658879
124 fa_1_COUT_003:122 fa_1_COUT_003:123 8.89658879
125 fa_1_COUT_003:123 fa_1_COUT_003:124 8.89658879
126 fa_1_COUT_003:124 fa_1_COUT_003:125 8.89658879
127 fa_1_COUT_003:125 fa_1_COUT_003:126 8.89658879
128 fa_1_COUT_003:126 fa_1_COUT_003:127 8.89658879
129 fa_1_COUT_003:127 fa_1_COUT_003:128 8.89658879
130 fa_1_COUT_003:128 fa_1_COUT_003:129 8.89658879
131 fa_1_COUT_003:129 fa_1_COUT_003:130 8.89658879
132 fa_1_COUT_003:130 fa_1_COUT_003:131 8.89658879
133 fa_1_COUT_003:131 fa_1_COUT_003:132 8.89658879
134 fa_1_COUT_003:132 fa_1_COUT_003:133 8.89658879
135 fa_1_COUT_003:133 fa_1_COUT_003:134 8.89658879
136 fa_1_COUT_003:134 fa_1_COUT_003:135 8.89658879
137 fa_1_COUT_003:135 fa_1_COUT_003:136 8.89658879
138 fa_1_COUT_003:136 fa_1_COUT_003:137 8.89658879
139 fa_1_COUT_003:137 fa_1_COUT_003:138 8.89658879
140 fa_1_COUT_003:138 fa_1_COUT_003:139 8.89658879
141 fa_1_COUT_003:139 fa_1_COUT_003:140 8.89658879
142 fa_1_COUT_003:140 fa_1_COUT_003:141 8.89658879
143 fa_1_COUT_003:141 fa_1_COUT_003:142 8.89658879
144 fa_1_COUT_003:142 fa_1_COUT_003:143 8.89658879
145 fa_1_COUT_003:143 fa_1_COUT_003:144 8.89658879
146 fa_1_COUT_003:144 fa_1_COUT_003:145 8.89658879
147 fa_1_COUT_003:145 fa_1_COUT_003:146 8.89658879
148 fa_1_COUT_003:146 fa_1_COUT_003:147 8.89658879
149 fa_1_COUT_003:147 fa_1_COUT_003:148 8.89658879
150 fa_1_COUT_003:148 fa_1_COUT_003:149 8.89658879
151 fa_1_COUT_003:149 fa_1_COUT_003:150 8.89658879
152 fa_1_COUT_003:150 fa_1_COUT_003:151 8.89658879
153 fa_1_COUT_003:151 fa_1_COUT_003:152 8.89658879
154 fa_1_COUT_003:152 fa_1_COUT_003:153 8.89658879
155 fa_1_COUT_003:153 fa_1_COUT_003:154 8.89658879
156 fa_1_COUT_003:154 fa_1_COUT_003:155 8.89658879
157 fa_1_COUT_003:155 u2:A 0
*END
