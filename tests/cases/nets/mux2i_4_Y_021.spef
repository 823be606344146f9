// Written by abceff nets -seed 1
// Case net mux2i_4_Y_021: mux2i_4 Y driving a star of fanout 4 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "mux2i_4_Y_021"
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

*D_NET mux2i_4_Y_021 141.429304
*CONN
*I u0:Y O *D sky130_fd_sc_hd__mux2i_4
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:C I *D sky130_fd_sc_hd__nand3_1
*I u3:A I *D sky130_fd_sc_hd__xnor2_1
*I u4:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 mux2i_4_Y_021:1 1.72474761
2 mux2i_4_Y_021:2 0.862373807
3 mux2i_4_Y_021:3 0.862373807
4 mux2i_4_Y_021:4 0.862373807
5 mux2i_4_Y_021:5 0.862373807
6 mux2i_4_Y_021:6 0.862373807
7 mux2i_4_Y_021:7 0.862373807
8 mux2i_4_Y_021:8 0.862373807
9 mux2i_4_Y_021:9 0.862373807
10 mux2i_4_Y_021:10 0.862373807
11 mux2i_4_Y_021:11 0.862373807
12 mux2i_4_Y_021:12 0.862373807
13 mux2i_4_Y_021:13 0.862373807
14 mux2i_4_Y_021:14 0.862373807
15 mux2i_4_Y_021:15 0.862373807
16 mux2i_4_Y_021:16 0.862373807
17 mux2i_4_Y_021:17 0.862373807
18 mux2i_4_Y_021:18 0.862373807
19 mux2i_4_Y_021:19 0.862373807
20 mux2i_4_Y_021:20 0.862373807
21 mux2i_4_Y_021:21 0.862373807
22 mux2i_4_Y_021:22 0.862373807
23 mux2i_4_Y_021:23 0.862373807
24 mux2i_4_Y_021:24 0.862373807
25 mux2i_4_Y_021:25 0.862373807
26 mux2i_4_Y_021:26 0.862373807
27 mux2i_4_Y_021:27 0.862373807
28 mux2i_4_Y_021:28 0.862373807
29 mux2i_4_Y_021:29 0.862373807
30 mux2i_4_Y_021:30 0.862373807
31 mux2i_4_Y_021:31 0.862373807
32 mux2i_4_Y_021:32 0.862373807
33 mux2i_4_Y_021:33 0.862373807
34 mux2i_4_Y_021:34 0.862373807
35 mux2i_4_Y_021:35 0.862373807
36 mux2i_4_Y_021:36 0.862373807
37 mux2i_4_Y_021:37 0.862373807
38 mux2i_4_Y_021:38 0.862373807
39 mux2i_4_Y_021:39 0.862373807
40 mux2i_4_Y_021:40 0.862373807
41 mux2i_4_Y_021:41 0.862373807
42 mux2i_4_Y_021:42 0.431186904
43 mux2i_4_Y_021:43 0.862373807
44 mux2i_4_Y_021:44 0.862373807
45 mux2i_4_Y_021:45 0.862373807
46 mux2i_4_Y_021:46 0.862373807
47 mux2i_4_Y_021:47 0.862373807
48 mux2i_4_Y_021:48 0.862373807
49 mux2i_4_Y_021:49 0.862373807
50 mux2i_4_Y_021:50 0.862373807
51 mux2i_4_Y_021:51 0.862373807
52 mux2i_4_Y_021:52 0.862373807
53 mux2i_4_Y_021:53 0.862373807
54 mux2i_4_Y_021:54 0.862373807
55 mux2i_4_Y_021:55 0.862373807
56 mux2i_4_Y_021:56 0.862373807
57 mux2i_4_Y_021:57 0.862373807
58 mux2i_4_Y_021:58 0.862373807
59 mux2i_4_Y_021:59 0.862373807
60 mux2i_4_Y_021:60 0.862373807
61 mux2i_4_Y_021:61 0.862373807
62 mux2i_4_Y_021:62 0.862373807
63 mux2i_4_Y_021:63 0.862373807
64 mux2i_4_Y_021:64 0.862373807
65 mux2i_4_Y_021:65 0.862373807
66 mux2i_4_Y_021:66 0.862373807
67 mux2i_4_Y_021:67 0.862373807
68 mux2i_4_Y_021:68 0.862373807
69 mux2i_4_Y_021:69 0.862373807
70 mux2i_4_Y_021:70 0.862373807
71 mux2i_4_Y_021:71 0.862373807
72 mux2i_4_Y_021:72 0.862373807
73 mux2i_4_Y_021:73 0.862373807
74 mux2i_4_Y_021:74 0.862373807
75 mux2i_4_Y_021:75 0.862373807
76 mux2i_4_Y_021:76 0.862373807
77 mux2i_4_Y_021:77 0.862373807
78 mux2i_4_Y_021:78 0.862373807
79 mux2i_4_Y_021:79 0.862373807
80 mux2i_4_Y_021:80 0.862373807
81 mux2i_4_Y_021:81 0.862373807
82 mux2i_4_Y_021:82 0.862373807
83 mux2i_4_Y_021:83 0.431186904
84 mux2i_4_Y_021:84 0.862373807
85 mux2i_4_Y_021:85 0.862373807
86 mux2i_4_Y_021:86 0.862373807
87 mux2i_4_Y_021:87 0.862373807
88 mux2i_4_Y_021:88 0.862373807
89 mux2i_4_Y_021:89 0.862373807
90 mux2i_4_Y_021:90 0.862373807
91 mux2i_4_Y_021:91 0.862373807
92 mux2i_4_Y_021:92 0.862373807
93 mux2i_4_Y_021:93 0.862373807
94 mux2i_4_Y_021:94 0.862373807
95 mux2i_4_Y_021:95 0.862373807
96 mux2i_4_Y_021:96 0.862373807
97 mux2i_4_Y_021:97 0.862373807
98 mux2i_4_Y_021:98 0.862373807
99 mux2i_4_Y_021:99 0.862373807
100 mux2i_4_Y_021:100 0.862373807
101 mux2i_4_Y_021:101 0.862373807
102 mux2i_4_Y_021:102 0.862373807
103 mux2i_4_Y_021:103 0.862373807
104 mux2i_4_Y_021:104 0.862373807
105 mux2i_4_Y_021:105 0.862373807
106 mux2i_4_Y_021:106 0.862373807
107 mux2i_4_Y_021:107 0.862373807
108 mux2i_4_Y_021:108 0.862373807
109 mux2i_4_Y_021:109 0.862373807
110 mux2i_4_Y_021:110 0.862373807
111 mux2i_4_Y_021:111 0.862373807
112 mux2i_4_Y_021:112 0.862373807
113 mux2i_4_Y_021:113 0.862373807
114 mux2i_4_Y_021:114 0.862373807
115 mux2i_4_Y_021:115 0.862373807
116 mux2i_4_Y_021:116 0.862373807
117 mux2i_4_Y_021:117 0.862373807
118 mux2i_4_Y_021:118 0.862373807
119 mux2i_4_Y_021:119 0.862373807
120 mux2i_4_Y_021:120 0.862373807
121 mux2i_4_Y_021:121 0.862373807
122 mux2i_4_Y_021:122 0.862373807
123 mux2i_4_Y_021:123 0.862373807
124 mux2i_4_Y_021:124 0.431186904
125 mux2i_4_Y_021:125 0.862373807
126 mux2i_4_Y_021:126 0.862373807
127 mux2i_4_Y_021:127 0.862373807
128 mux2i_4_Y_021:128 0.862373807
129 mux2i_4_Y_021:129 0.862373807
130 mux2i_4_Y_021:130 0.862373807
131 mux2i_4_Y_021:131 0.862373807
132 mux2i_4_Y_021:132 0.862373807
133 mux2i_4_Y_021:133 0.862373807
134 mux2i_4_Y_021:134 0.862373807
135 mux2i_4_Y_021:135 0.862373807
136 mux2i_4_Y_021:136 0.862373807
137 mux2i_4_Y_021:137 0.862373807
138 mux2i_4_Y_021:138 0.862373807
139 mux2i_4_Y_021:139 0.862373807
140 mux2i_4_Y_021:140 0.862373807
141 mux2i_4_Y_021:141 0.862373807
142 mux2i_4_Y_021:142 0.862373807
143 mux2i_4_Y_021:143 0.862373807
144 mux2i_4_Y_021:144 0.862373807
145 mux2i_4_Y_021:145 0.862373807
146 mux2i_4_Y_021:146 0.862373807
147 mux2i_4_Y_021:147 0.862373807
148 mux2i_4_Y_021:148 0.862373807
149 mux2i_4_Y_021:149 0.862373807
150 mux2i_4_Y_021:150 0.862373807
151 mux2i_4_Y_021:151 0.862373807
152 mux2i_4_Y_021:152 0.862373807
153 mux2i_4_Y_021:153 0.862373807
154 mux2i_4_Y_021:154 0.862373807
155 mux2i_4_Y_021:155 0.862373807
156 mux2i_4_Y_021:156 0.862373807
157 mux2i_4_Y_021:157 0.862373807
158 mux2i_4_Y_021:158 0.862373807
159 mux2i_4_Y_021:159 0.862373807
160 mux2i_4_Y_021:160 0.862373807
161 mux2i_4_Y_021:161 0.862373807
162 mux2i_4_Y_021:162 0.862373807
163 mux2i_4_Y_021:163 0.862373807
164 mux2i_4_Y_021:164 0.862373807
165 mux2i_4_Y_021:165 0.431186904
*RES
1 u0:Y mux2i_4_Y_021:1 0
2 mux2i_4_Y_021:1 mux2i_4_Y_021:2 740.538318
3 mux2i_4_Y_021:2 mux2i_4_Y_021:3 740.538318
4 mux2i_4_Y_021:3 mux2i_4_Y_021:4 740.538318
5 mux2i_4_Y_021:4 mux2i_4_Y_021:5 740.538318
6 mux2i_4_Y_021:5 mux2i_4_Y_021:6 740.538318
7 mux2i_4_Y_021:6 mux2i_4_Y_021:7 740.538318
8 mux2i_4_Y_021:7 mux2i_4_Y_021:8 740.538318
9 mux2i_4_Y_021:8 mux2i_4_Y_021:9 740.538318
10 mux2i_4_Y_021:9 mux2i_4_Y_021:10 740.538318
11 mux2i_4_Y_021:10 mux2i_4_Y_021:11 740.538318
12 mux2i_4_Y_021:11 mux2i_4_Y_021:12 740.538318
13 mux2i_4_Y_021:12 mux2i_4_Y_021:13 740.538318
14 mux2i_4_Y_021:13 mux2i_4_Y_021:14 740.538318
15 mux2i_4_Y_021:14 mux2i_4_Y_021:15 740.538318
16 mux2i_4_Y_021:15 mux2i_4_Y_021:16 740.538318
17 mux2i_4_Y_021:16 mux2i_4_Y_021:17 740.538318
18 mux2i_4_Y_021:17 mux2i_4_Y_021:18 740.538318
19 mux2i_4_Y_021:18 mux2i_4_Y_021:19 740.538318
20 mux2i_4_Y_021:19 mux2i_4_Y_021:20 740.538318
21 mux2i_4_Y_021:20 mux2i_4_Y_021:21 740.538318
22 mux2i_4_Y_021:21 mux2i_4_Y_021:22 740.538318
23 mux2i_4_Y_021:22 mux2i_4_Y_021:23 740.538318
24 mux2i_4_Y_021:23 mux2i_4_Y_021:24 740.538318
25 mux2i_4_Y_021:24 mux2i_4_Y_021:25 740.538318
26 mux2i_4_Y_021:25 mux2i_4_Y_021:26 740.538318
27 mux2i_4_Y_021:26 mux2i_4_Y_021:27 740.538318
28 mux2i_4_Y_021:27 mux2i_4_Y_021:28 740.538318
29 mux2i_4_Y_021:28 mux2i_4_Y_021:29 740.538318
30 mux2i_4_Y_021:29 mux2i_4_Y_021:30 740.538318
31 mux2i_4_Y_021:30 mux2i_4_Y_021:31 740.538318
32 mux2i_4_Y_021:31 mux2i_4_Y_021:32 740.538318
33 mux2i_4_Y_021:32 mux2i_4_Y_021:33 740.538318
34 mux2i_4_Y_021:33 mux2i_4_Y_021:34 740.538318
35 mux2i_4_Y_021:34 mux2i_4_Y_021:35 740.538318
36 mux2i_4_Y_021:35 mux2i_4_Y_021:36 740.538318
37 mux2i_4_Y_021:36 mux2i_4_Y_021:37 740.538318
38 mux2i_4_Y_021:37 mux2i_4_Y_021:38 740.538318
39 mux2i_4_Y_021:38 mux2i_4_Y_021:39 740.538318
40 mux2i_4_Y_021:39 mux2i_4_Y_021:40 740.538318
41 mux2i_4_Y_021:40 mux2i_4_Y_021:41 740.538318
42 mux2i_4_Y_021:41 mux2i_4_Y_021:42 740.538318
43 mux2i_4_Y_021:42 u1:B 0
44 mux2i_4_Y_021:1 mux2i_4_Y_021:43 740.538318
45 mux2i_4_Y_021:43 mux2i_4_Y_021:44 740.538318
46 mux2i_4_Y_021:44 mux2i_4_Y_021:45 740.538318
47 mux2i_4_Y_021:45 mux2i_4_Y_021:46 740.538318
48 mux2i_4_Y_021:46 mux2i_4_Y_021:47 740.538318
49 mux2i_4_Y_021:47 mux2i_4_Y_021:48 740.538318
50 mux2i_4_Y_021:48 mux2i_4_Y_021:49 740.538318
51 mux2i_4_Y_021:49 mux2i_4_Y_021:50 740.538318
52 mux2i_4_Y_021:50 mux2i_4_Y_021:51 740.538318
53 mux2i_4_Y_021:51 mux2i_4_Y_021:52 740.538318
54 mux2i_4_Y_021:52 mux2i_4_Y_021:53 740.538318
55 mux2i_4_Y_021:53 mux2i_4_Y_021:54 740.538318
56 mux2i_4_Y_021:54 mux2i_4_Y_021:55 740.538318
57 mux2i_4_Y_021:55 mux2i_4_Y_021:56 740.538318
58 mux2i_4_Y_021:56 mux2i_4_Y_021:57 740.538318
59 mux2i_4_Y_021:57 mux2i_4_Y_021:58 740.538318
60 mux2i_4_Y_021:58 mux2i_4_Y_021:59 740.538318
61 mux2i_4_Y_021:59 mux2i_4_Y_021:60 740.538318
62 mux2i_4_Y_021:60 mux2i_4_Y_021:61 740.538318
63 mux2i_4_Y_021:61 mux2i_4_Y_021:62 740.538318
64 mux2i_4_Y_021:62 mux2i_4_Y_021:63 740.538318
65 mux2i_4_Y_021:63 mux2i_4_Y_021:64 740.538318
66 mux2i_4_Y_021:64 mux2i_4_Y_021:65 740.538318
67 mux2i_4_Y_021:65 mux2i_4_Y_021:66 740.538318
68 mux2i_4_Y_021:66 mux2i_4_Y_021:67 740.538318
69 mux2i_4_Y_021:67 mux2i_4_Y_021:68 740.538318
70 mux2i_4_Y_021:68 mux2i_4_Y_021:69 740.538318
71 mux2i_4_Y_021:69 mux2i_4_Y_021:70 740.538318
72 mux2i_4_Y_021:70 mux2i_4_Y_021:71 740.538318
73 mux2i_4_Y_021:71 mux2i_4_Y_021:72 740.538318
74 mux2i_4_Y_021:72 mux2i_4_Y_021:73 740.538318
75 mux2i_4_Y_021:73 mux2i_4_Y_021:74 740.538318
76 mux2i_4_Y_021:74 mux2i_4_Y_021:75 740.538318
77 mux2i_4_Y_021:75 mux2i_4_Y_021:76 740.538318
78 mux2i_4_Y_021:76 mux2i_4_Y_021:77 740.538318
79 mux2i_4_Y_021:77 mux2i_4_Y_021:78 740.538318
80 mux2i_4_Y_021:78 mux2i_4_Y_021:79 740.538318
81 mux2i_4_Y_021:79 mux2i_4_Y_021:80 740.538318
82 mux2i_4_Y_021:80 mux2i_4_Y_021:81 740.538318
83 mux2i_4_Y_021:81 mux2i_4_Y_021:82 740.538318
84 mux2i_4_Y_021:82 mux2i_4_Y_021:83 740.538318
85 mux2i_4_Y_021:83 u2:C 0
86 mux2i_4_Y_021:1 mux2i_4_Y_021:84 740.538318
87 mux2i_4_Y_021:84 mux2i_4_Y_021:85 740.538318
88 mux2i_4_Y_021:85 mux2i_4_Y_021:86 740.538318
89 mux2i_4_Y_021:86 mux2i_4_Y_021:87 740.538318
90 mux2i_4_Y_021:87 mux2i_4_Y_021:88 740.538318
91 mux2i_4_Y_021:88 mux2i_4_Y_021:89 740.538318
92 mux2i_4_Y_021:89 mux2i_4_Y_021:90 740.538318
93 mux2i_4_Y_021:90 mux2i_4_Y_021:91 740.538318
94 mux2i_4_Y_021:91 mux2i_4_Y_021:92 740.538318
95 mux2i_4_Y_021:92 mux2i_4_Y_021:93 740.538318
96 mux2i_4_Y_021:93 mux2i_4_Y_021:94 740.538318
97 mux2i_4_Y_021:94 mux2i_4_Y_021:95 740.538318
98 mux2i_4_Y_021:95 mux2i_4_Y_021:96 740.538318
99 mux2i_4_Y_021:96 mux2i_4_Y_021:97 740.538318
100 mux2i_4_Y_021:97 mux2i_4_Y_021:98 740.538318
101 mux2i_4_Y_021:98 mux2i_4_Y_021:99 740.538318
102 mux2i_4_Y_021:99 mux2i_4_Y_021:100 740.538318
103 mux2i_4_Y_021:100 mux2i_4_Y_021:101 740.538318
104 mux2i_4_Y_021:101 mux2i_4_Y_021:102 740.538318
105 mux2i_4_Y_021:102 mux2i_4_Y_021:103 740.538318
106 mux2i_4_Y_021:103 mux2i_4_Y_021:104 740.538318
107 mux2i_4_Y_021:104 mux2i_4_Y_021:105 740.538318
108 mux2i_4_Y_021:105 mux2i_4_Y_021:106 740.538318
109 mux2i_4_Y_021:106 mux2i_4_Y_021:107 740.538318
110 mux2i_4_Y_021:107 mux2i_4_Y_021:108 740.538318
111 mux2i_4_Y_021:108 mux2i_4_Y_021:109 740.538318
112 mux2i_4_Y_021:109 mux2i_4_Y_021:110 740.538318
113 mux2i_4_Y_021:110 mux2i_4_Y_021:111 740.538318
114 mux2i_4_Y_021:111 mux2i_4_Y_021:112 740.538318
115 mux2i_4_Y_021:112 mux2i_4_Y_021:113 740.538318
116 mux2i_4_Y_021:113 mux2i_4_Y_021:114 740.538318
117 mux2i_4_Y_021:114 mux2i_4_Y_021:115 740.538318
118 mux2i_4_Y_021:115 mux2i_4_Y_021:116 740.538318
119 mux2i_4_Y_021:116 mux2i_4_Y_021:117 740.538318
120 mux2i_4_Y_021:117 mux2i_4_Y_021:118 740.538318
121 mux2i_4_Y_021:118 mux2i_4_Y_021:119 740.538318
122 mux2i_4_Y_021:119 mux2i_4_Y_021:120 740.538318
123 mux2i_4_Y_021:120 mux2i_4_Y_021:121 740.538318
124 mux2i_4_Y_021:121 mux2i_4_Y_021:122 740.538318
125 mux2i_4_Y_021:122 mux2i_4_Y_021:123 740.538318
126 mux2i_4_Y_021:123 mux2i_4_Y_021:124 740.538318
127 mux2i_4_Y_021:124 u3:A 0
128 mux2i_4_Y_021:1 mux2i_4_Y_021:125 740.538318
129 mux2i_4_Y_021:125 mux2i_4_Y_021:126 740.538318
130 mux2i_4_Y_021:126 mux2i_4_Y_021:127 740.538318
131 mux2i_4_Y_021:127 mux2i_4_Y_021:128 740.538318
132 mux2i_4_Y_021:128 mux2i_4_Y_021:129 740.538318
133 mux2i_4_Y_021:129 mux2i_4_Y_021:130 740.538318
134 mux2i_4_Y_021:130 mux2i_4_Y_021:131 740.538318
135 mux2i_4_Y_021:131 mux2i_4_Y_021:132 740.538318
136 mux2i_4_Y_021:132 mux2i_4_Y_021:133 740.538318
137 mux2i_4_Y_021:133 mux2i_4_Y_021:134 740.538318
138 mux2i_4_Y_021:134 mux2i_4_Y_021:135 740.538318
139 mux2i_4_Y_021:135 mux2i_4_Y_021:136 740.538318
140 mux2i_4_Y_021:136 mux2i_4_Y_021:137 740.538318
141 mux2i_4_Y_021:137 mux2i_4_Y_021:138 740.538318
142 mux2i_4_Y_021:138 mux2i_4_Y_021:139 740.538318
143 mux2i_4_Y_021:139 mux2i_4_Y_021:140 740.538318
144 mux2i_4_Y_021:140 mux2i_4_Y_021:141 740.538318
145 mux2i_4_Y_021:141 mux2i_4_Y_021:142 740.538318
146 mux2i_4_Y_021:142 mux2i_4_Y_021:143 740.538318
147 mux2i_4_Y_021:143 mux2i_4_Y_021:144 740.538318
148 mux2i_4_Y_021:144 mux2i_4_Y_021:145 740.538318
149 mux2i_4_Y_021:145 mux2i_4_Y_021:146 740.538318
150 mux2i_4_Y_021:146 mux2i_4_Y_021:147 740.538318
151 mux2i_4_Y_021:147 mux2i_4_Y_021:148 740.538318
152 mux2i_4_Y_021:148 mux2i_4_Y_021:149 740.538318
153 mux2i_4_Y_021:149 mux2i_4_Y_021:150 740.538318
154 mux2i_4_Y_021:150 mux2i_4_Y_021:151 740.538318
155 mux2i_4_Y_021:151 mux2i_4_Y_021:152 740.538318
156 mux2i_4_Y_021:152 mux2i_4_Y_021:153 740.538318
157 mux2i_4_Y_021:153 mux2i_4_Y_021:154 740.538318
158 mux2i_4_Y_021:154 mux2i_4_Y_021:155 740.538318
159 mux2i_4_Y_021:155 mux2i_4_Y_021:156 740.538318
160 mux2i_4_Y_021:156 mux2i_4_Y_021:157 740.538318
161 mux2i_4_Y_021:157 mux2i_4_Y_021:158 740.538318
162 mux2i_4_Y_021:158 mux2i_4_Y_021:159 740.538318
163 mux2i_4_Y_021:159 mux2i_4_Y_021:160 740.538318
164 mux2i_4_Y_021:160 mux2i_4_Y_021:161 740.538318
165 mux2i_4_Y_021:161 mux2i_4_Y_021:162 740.538318
166 mux2i_4_Y_021:162 mux2i_4_Y_021:163 740.538318
167 mux2i_4_Y_021:163 mux2i_4_Y_021:164 740.538318
168 mux2i_4_Y_021:164 mux2i_4_Y_021:165 740.538318
169 mux2i_4_Y_021:165 u4:B 0
*END
