// Written by abceff nets -seed 1
// Case net inv_1_Y_004: inv_1 Y driving a htree of fanout 3 in met2
*SPEF "IEEE 1481-1998"
*DESIGN "inv_1_Y_004"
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

*D_NET inv_1_Y_004 115.295177
*CONN
*I u0:Y O *D sky130_fd_sc_hd__inv_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__nand2_1
*I u3:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 inv_1_Y_004:1 0.384317257
2 inv_1_Y_004:2 0.768634513
3 inv_1_Y_004:3 0.768634513
4 inv_1_Y_004:4 0.768634513
5 inv_1_Y_004:5 0.768634513
6 inv_1_Y_004:6 0.768634513
7 inv_1_Y_004:7 0.768634513
8 inv_1_Y_004:8 0.768634513
9 inv_1_Y_004:9 0.768634513
10 inv_1_Y_004:10 0.768634513
11 inv_1_Y_004:11 0.768634513
12 inv_1_Y_004:12 0.768634513
13 inv_1_Y_004:13 0.768634513
14 inv_1_Y_004:14 0.768634513
15 inv_1_Y_004:15 0.768634513
16 inv_1_Y_004:16 0.768634513
17 inv_1_Y_004:17 0.768634513
18 inv_1_Y_004:18 0.768634513
19 inv_1_Y_004:19 0.768634513
20 inv_1_Y_004:20 0.768634513
21 inv_1_Y_004:21 0.768634513
22 inv_1_Y_004:22 0.768634513
23 inv_1_Y_004:23 0.768634513
24 inv_1_Y_004:24 0.768634513
25 inv_1_Y_004:25 0.768634513
26 inv_1_Y_004:26 0.768634513
27 inv_1_Y_004:27 0.768634513
28 inv_1_Y_004:28 0.768634513
29 inv_1_Y_004:29 0.768634513
30 inv_1_Y_004:30 0.768634513
31 inv_1_Y_004:31 0.768634513
32 inv_1_Y_004:32 0.768634513
33 inv_1_Y_004:33 0.768634513
34 inv_1_Y_004:34 0.768634513
35 inv_1_Y_004:35 0.768634513
36 inv_1_Y_004:36 0.768634513
37 inv_1_Y_004:37 0.768634513
38 inv_1_Y_004:38 0.768634513
39 inv_1_Y_004:39 0.768634513
40 inv_1_Y_004:40 0.768634513
41 inv_1_Y_004:41 0.768634513
42 inv_1_Y_004:42 0.768634513
43 inv_1_Y_004:43 0.768634513
44 inv_1_Y_004:44 0.768634513
45 inv_1_Y_004:45 0.768634513
46 inv_1_Y_004:46 0.768634513
47 inv_1_Y_004:47 0.768634513
48 inv_1_Y_004:48 0.768634513
49 inv_1_Y_004:49 0.768634513
50 inv_1_Y_004:50 0.768634513
51 inv_1_Y_004:51 1.15295177
52 inv_1_Y_004:52 0.768634513
53 inv_1_Y_004:53 0.768634513
54 inv_1_Y_004:54 0.768634513
55 inv_1_Y_004:55 0.768634513
56 inv_1_Y_004:56 0.768634513
57 inv_1_Y_004:57 0.768634513
58 inv_1_Y_004:58 0.768634513
59 inv_1_Y_004:59 0.768634513
60 inv_1_Y_004:60 0.768634513
61 inv_1_Y_004:61 0.768634513
62 inv_1_Y_004:62 0.768634513
63 inv_1_Y_004:63 0.768634513
64 inv_1_Y_004:64 0.768634513
65 inv_1_Y_004:65 0.768634513
66 inv_1_Y_004:66 0.768634513
67 inv_1_Y_004:67 0.768634513
68 inv_1_Y_004:68 0.768634513
69 inv_1_Y_004:69 0.768634513
70 inv_1_Y_004:70 0.768634513
71 inv_1_Y_004:71 0.768634513
72 inv_1_Y_004:72 0.768634513
73 inv_1_Y_004:73 0.768634513
74 inv_1_Y_004:74 0.768634513
75 inv_1_Y_004:75 0.768634513
76 inv_1_Y_004:76 1.15295177
77 inv_1_Y_004:77 0.768634513
78 inv_1_Y_004:78 0.768634513
79 inv_1_Y_004:79 0.768634513
80 inv_1_Y_004:80 0.768634513
81 inv_1_Y_004:81 0.768634513
82 inv_1_Y_004:82 0.768634513
83 inv_1_Y_004:83 0.768634513
84 inv_1_Y_004:84 0.768634513
85 inv_1_Y_004:85 0.768634513
86 inv_1_Y_004:86 0.768634513
87 inv_1_Y_004:87 0.768634513
88 inv_1_Y_004:88 0.768634513
89 inv_1_Y_004:89 0.768634513
90 inv_1_Y_004:90 0.768634513
91 inv_1_Y_004:91 0.768634513
92 inv_1_Y_004:92 0.768634513
93 inv_1_Y_004:93 0.768634513
94 inv_1_Y_004:94 0.768634513
95 inv_1_Y_004:95 0.768634513
96 inv_1_Y_004:96 0.768634513
97 inv_1_Y_004:97 0.768634513
98 inv_1_Y_004:98 0.768634513
99 inv_1_Y_004:99 0.768634513
100 inv_1_Y_004:100 0.768634513
101 inv_1_Y_004:101 0.384317257
102 inv_1_Y_004:102 0.768634513
103 inv_1_Y_004:103 0.768634513
104 inv_1_Y_004:104 0.768634513
105 inv_1_Y_004:105 0.768634513
106 inv_1_Y_004:106 0.768634513
107 inv_1_Y_004:107 0.768634513
108 inv_1_Y_004:108 0.768634513
109 inv_1_Y_004:109 0.768634513
110 inv_1_Y_004:110 0.768634513
111 inv_1_Y_004:111 0.768634513
112 inv_1_Y_004:112 0.768634513
113 inv_1_Y_004:113 0.768634513
114 inv_1_Y_004:114 0.768634513
115 inv_1_Y_004:115 0.768634513
116 inv_1_Y_004:116 0.768634513
117 inv_1_Y_004:117 0.768634513
118 inv_1_Y_004:118 0.768634513
119 inv_1_Y_004:119 0.768634513
120 inv_1_Y_004:120 0.768634513
121 inv_1_Y_004:121 0.768634513
122 inv_1_Y_004:122 0.768634513
123 inv_1_Y_004:123 0.768634513
124 inv_1_Y_004:124 0.768634513
125 inv_1_Y_004:125 0.768634513
126 inv_1_Y_004:126 0.384317257
127 inv_1_Y_004:127 0.768634513
128 inv_1_Y_004:128 0.768634513
129 inv_1_Y_004:129 0.768634513
130 inv_1_Y_004:130 0.768634513
131 inv_1_Y_004:131 0.768634513
132 inv_1_Y_004:132 0.768634513
133 inv_1_Y_004:133 0.768634513
134 inv_1_Y_004:134 0.768634513
135 inv_1_Y_004:135 0.768634513
136 inv_1_Y_004:136 0.768634513
137 inv_1_Y_004:137 0.768634513
138 inv_1_Y_004:138 0.768634513
139 inv_1_Y_004:139 0.768634513
140 inv_1_Y_004:140 0.768634513
141 inv_1_Y_004:141 0.768634513
142 inv_1_Y_004:142 0.768634513
143 inv_1_Y_004:143 0.768634513
144 inv_1_Y_004:144 0.768634513
145 inv_1_Y_004:145 0.768634513
146 inv_1_Y_004:146 0.768634513
147 inv_1_Y_004:147 0.768634513
148 inv_1_Y_004:148 0.768634513
149 inv_1_Y_004:149 0.768634513
150 inv_1_Y_004:150 0.768634513
151 inv_1_Y_004:151 0.384317257
*RES
1 u0:Y inv_1_Y_004:1 0
2 inv_1_Y_004:1 inv_1_Y_004:2 8.81090644
3 inv_1_Y_004:2 inv_1_Y_004:3 8.81090644
4 inv_1_Y_004:3 inv_1_Y_004:4 8.81090644
5 inv_1_Y_004:4 inv_1_Y_004:5 8.81090644
6 inv_1_Y_004:5 inv_1_Y_004:6 8.81090644
7 inv_1_Y_004:6 inv_1_Y_004:7 8.81090644
8 inv_1_Y_004:7 inv_1_Y_004:8 8.81090644
9 inv_1_Y_004:8 inv_1_Y_004:9 8.81090644
10 inv_1_Y_004:9 inv_1_Y_004:10 8.81090644
11 inv_1_Y_004:10 inv_1_Y_004:11 8.81090644
12 inv_1_Y_004:11 inv_1_Y_004:12 8.81090644
13 inv_1_Y_004:12 inv_1_Y_004:13 8.81090644
14 inv_1_Y_004:13 inv_1_Y_004:14 8.81090644
15 inv_1_Y_004:14 inv_1_Y_004:15 8.81090644
16 inv_1_Y_004:15 inv_1_Y_004:16 8.81090644
17 inv_1_Y_004:16 inv_1_Y_004:17 8.81090644
18 inv_1_Y_004:17 inv_1_Y_004:18 8.81090644
19 inv_1_Y_004:18 inv_1_Y_004:19 8.81090644
20 inv_1_Y_004:19 inv_1_Y_004:20 8.81090644
21 inv_1_Y_004:20 inv_1_Y_004:21 8.81090644
22 inv_1_Y_004:21 inv_1_Y_004:22 8.81090644
23 inv_1_Y_004:22 inv_1_Y_004:23 8.81090644
24 inv_1_Y_004:23 inv_1_Y_004:24 8.81090644
25 inv_1_Y_004:24 inv_1_Y_004:25 8.81090644
26 inv_1_Y_004:25 inv_1_Y_004:26 8.81090644
27 inv_1_Y_004:26 inv_1_Y_004:27 8.81090644
28 inv_1_Y_004:27 inv_1_Y_004:28 8.81090644
29 inv_1_Y_004:28 inv_1_Y_004:29 8.81090644
30 inv_1_Y_004:29 inv_1_Y_004:30 8.81090644
31 inv_1_Y_004:30 inv_1_Y_004:31 8.81090644
32 inv_1_Y_004:31 inv_1_Y_004:32 8.81090644
33 inv_1_Y_004:32 inv_1_Y_004:33 8.81090644
34 inv_1_Y_004:33 inv_1_Y_004:34 8.81090644
35 inv_1_Y_004:34 inv_1_Y_004:35 8.81090644
36 inv_1_Y_004:35 inv_1_Y_004:36 8.81090644
37 inv_1_Y_004:36 inv_1_Y_004:37 8.81090644
38 inv_1_Y_004:37 inv_1_Y_004:38 8.81090644
39 inv_1_Y_004:38 inv_1_Y_004:39 8.81090644
40 inv_1_Y_004:39 inv_1_Y_004:40 8.81090644
41 inv_1_Y_004:40 inv_1_Y_004:41 8.81090644
42 inv_1_Y_004:41 inv_1_Y_004:42 8.81090644
43 inv_1_Y_004:42 inv_1_Y_004:43 8.81090644
44 inv_1_Y_004:43 inv_1_Y_004:44 8.81090644
45 inv_1_Y_004:44 inv_1_Y_004:45 8.81090644
46 inv_1_Y_004:45 inv_1_Y_004:46 8.81090644
47 inv_1_Y_004:46 inv_1_Y_004:47 8.81090644
48 inv_1_Y_004:47 inv_1_Y_004:48 8.81090644
49 inv_1_Y_004:48 inv_1_Y_004:49 8.81090644
50 inv_1_Y_004:49 inv_1_Y_004:50 8.81090644
51 inv_1_Y_004:50 inv_1_Y_004:51 8.81090644
52 inv_1_Y_004:51 inv_1_Y_004:52 8.81090644
53 inv_1_Y_004:52 inv_1_Y_004:53 8.81090644
54 inv_1_Y_004:53 inv_1_Y_004:54 8.81090644
55 inv_1_Y_004:54 inv_1_Y_004:55 8.81090644
56 inv_1_Y_004:55 inv_1_Y_004:56 8.81090644
57 inv_1_Y_004:56 inv_1_Y_004:57 8.81090644
58 inv_1_Y_004:57 inv_1_Y_004:58 8.81090644
59 inv_1_Y_004:58 inv_1_Y_004:59 8.81090644
60 inv_1_Y_004:59 inv_1_Y_004:60 8.81090644
61 inv_1_Y_004:60 inv_1_Y_004:61 8.81090644
62 inv_1_Y_004:61 inv_1_Y_004:62 8.81090644
63 inv_1_Y_004:62 inv_1_Y_004:63 8.81090644
64 inv_1_Y_004:63 inv_1_Y_004:64 8.81090644
65 inv_1_Y_004:64 inv_1_Y_004:65 8.81090644
66 inv_1_Y_004:65 inv_1_Y_004:66 8.81090644
67 inv_1_Y_004:66 inv_1_Y_004:67 8.81090644
68 inv_1_Y_004:67 inv_1_Y_004:68 8.81090644
69 inv_1_Y_004:68 inv_1_Y_004:69 8.81090644
70 inv_1_Y_004:69 inv_1_Y_004:70 8.81090644
71 inv_1_Y_004:70 inv_1_Y_004:71 8.81090644
72 inv_1_Y_004:71 inv_1_Y_004:72 8.81090644
73 inv_1_Y_004:72 inv_1_Y_004:73 8.81090644
74 inv_1_Y_004:73 inv_1_Y_004:74 8.81090644
75 inv_1_Y_004:74 inv_1_Y_004:75 8.81090644
76 inv_1_Y_004:75 inv_1_Y_004:76 8.81090644
77 inv_1_Y_004:76 inv_1_Y_004:77 8.81090644
78 inv_1_Y_004:77 inv_1_Y_004:78 8.81090644
79 inv_1_Y_004:78 inv_1_Y_004:79 8.81090644
80 inv_1_Y_004:79 inv_1_Y_004:80 8.81090644
81 inv_1_Y_004:80 inv_1_Y_004:81 8.81090644
82 inv_1_Y_004:81 inv_1_Y_004:82 8.81090644
83 inv_1_Y_004:82 inv_1_Y_004:83 8.81090644
84 inv_1_Y_004:83 inv_1_Y_004:84 8.81090644
85 inv_1_Y_004:84 inv_1_Y_004:85 8.81090644
86 inv_1_Y_004:85 inv_1_Y_004:86 8.81090644
87 inv_1_Y_004:86 inv_1_Y_004:87 8.81090644
88 inv_1_Y_004:87 inv_1_Y_004:88 8.81090644
89 inv_1_Y_004:88 inv_1_Y_004:89 8.81090644
90 inv_1_Y_004:89 inv_1_Y_004:90 8.81090644
91 inv_1_Y_004:90 inv_1_Y_004:91 8.81090644
92 inv_1_Y_004:91 inv_1_Y_004:92 8.81090644
93 inv_1_Y_004:92 inv_1_Y_004:93 8.81090644
94 inv_1_Y_004:93 inv_1_Y_004:94 8.81090644
95 inv_1_Y_004:94 inv_1_Y_004:95 8.81090644
96 inv_1_Y_004:95 inv_1_Y_004:96 8.81090644
97 inv_1_Y_004:96 inv_1_Y_004:97 8.81090644
98 inv_1_Y_004:97 inv_1_Y_004:98 8.81090644
99 inv_1_Y_004:98 inv_1_Y_004:99 8.81090644
100 inv_1_Y_004:99 inv_1_Y_004:100 8.81090644
101 inv_1_Y_004:100 inv_1_Y_004:101 8.81090644
102 inv_1_Y_004:101 u1:A 0
103 inv_1_Y_004:76 inv_1_Y_004:102 8.81090644
104 inv_1_Y_004:102 inv_1_Y_004:103 8.81090644
105 inv_1_Y_004:103 inv_1_Y_004:104 8.81090644
106 inv_1_Y_004:104 inv_1_Y_004:105 8.81090644
107 inv_1_Y_004:105 inv_1_Y_004:106 8.81090644
108 inv_1_Y_004:106 inv_1_Y_004:107 8.81090644
109 inv_1_Y_004:107 inv_1_Y_004:108 8.81090644
110 inv_1_Y_004:108 inv_1_Y_004:109 8.81090644
111 inv_1_Y_004:109 inv_1_Y_004:110 8.81090644
112 inv_1_Y_004:110 inv_1_Y_004:111 8.81090644
113 inv_1_Y_004:111 inv_1_Y_004:112 8.81090644
114 inv_1_Y_004:112 inv_1_Y_004:113 8.81090644
115 inv_1_Y_004:113 inv_1_Y_004:114 8.81090644
116 inv_1_Y_004:114 inv_1_Y_004:115 8.81090644
117 inv_1_Y_004:115 inv_1_Y_004:116 8.81090644
118 inv_1_Y_004:116 inv_1_Y_004:117 8.81090644
119 inv_1_Y_004:117 inv_1_Y_004:118 8.81090644
120 inv_1_Y_004:118 inv_1_Y_004:119 8.81090644
121 inv_1_Y_004:119 inv_1_Y_004:120 8.81090644
122 inv_1_Y_004:120 inv_1_Y_004:121 8.81090644
123 inv_1_Y_004:121 inv_1_Y_004:122 8.81090644
124 inv_1_Y_004:122 inv_1_Y_004:123 8.81090644
125 inv_1_Y_004:123 inv_1_Y_004:124 8.81090644
126 inv_1_Y_004:124 inv_1_Y_004:125 8.81090644
127 inv_1_Y_004:125 inv_1_Y_004:126 8.81090644
128 inv_1_Y_004:126 u2:B 0
129 inv_1_Y_004:51 inv_1_Y_004:127 8.81090644
130 inv_1_Y_004:127 inv_1_Y_004:128 8.81090644
131 inv_1_Y_004:128 inv_1_Y_004:129 8.81090644
132 inv_1_Y_004:129 inv_1_Y_004:130 8.81090644
133 inv_1_Y_004:130 inv_1_Y_004:131 8.81090644
134 inv_1_Y_004:131 inv_1_Y_004:132 8.81090644
135 inv_1_Y_004:132 inv_1_Y_004:133 8.81090644
136 inv_1_Y_004:133 inv_1_Y_004:134 8.81090644
137 inv_1_Y_004:134 inv_1_Y_004:135 8.81090644
138 inv_1_Y_004:135 inv_1_Y_004:136 8.81090644
139 inv_1_Y_004:136 inv_1_Y_004:137 8.81090644
140 inv_1_Y_004:137 inv_1_Y_004:138 8.81090644
141 inv_1_Y_004:138 inv_1_Y_004:139 8.81090644
142 inv_1_Y_004:139 inv_1_Y_004:140 8.81090644
143 inv_1_Y_004:140 inv_1_Y_004:141 8.81090644
144 inv_1_Y_004:141 inv_1_Y_004:142 8.81090644
145 inv_1_Y_004:142 inv_1_Y_004:143 8.81090644
146 inv_1_Y_004:143 inv_1_Y_004:144 8.81090644
147 inv_1_Y_004:144 inv_1_Y_004:145 8.81090644
148 inv_1_Y_004:145 inv_1_Y_004:146 8.81090644
149 inv_1_Y_004:146 inv_1_Y_004:147 8.81090644
150 inv_1_Y_004:147 inv_1_Y_004:148 8.81090644
151 inv_1_Y_004:148 inv_1_Y_004:149 8.81090644
152 inv_1_Y_004:149 inv_1_Y_004:150 8.81090644
153 inv_1_Y_004:150 inv_1_Y_004:151 8.81090644
154 inv_1_Y_004:151 u3:A 0
*END
