// Written by abceff nets -seed 1
// Case net mux2i_4_Y_013: mux2i_4 Y driving a star of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "mux2i_4_Y_013"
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

*D_NET mux2i_4_Y_013 147.239664
*CONN
*I u0:Y O *D sky130_fd_sc_hd__mux2i_4
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 mux2i_4_Y_013:1 0.876426571
2 mux2i_4_Y_013:2 0.876426571
3 mux2i_4_Y_013:3 0.876426571
4 mux2i_4_Y_013:4 0.876426571
5 mux2i_4_Y_013:5 0.876426571
6 mux2i_4_Y_013:6 0.876426571
7 mux2i_4_Y_013:7 0.876426571
8 mux2i_4_Y_013:8 0.876426571
9 mux2i_4_Y_013:9 0.876426571
10 mux2i_4_Y_013:10 0.876426571
11 mux2i_4_Y_013:11 0.876426571
12 mux2i_4_Y_013:12 0.876426571
13 mux2i_4_Y_013:13 0.876426571
14 mux2i_4_Y_013:14 0.876426571
15 mux2i_4_Y_013:15 0.876426571
16 mux2i_4_Y_013:16 0.876426571
17 mux2i_4_Y_013:17 0.876426571
18 mux2i_4_Y_013:18 0.876426571
19 mux2i_4_Y_013:19 0.876426571
20 mux2i_4_Y_013:20 0.876426571
21 mux2i_4_Y_013:21 0.876426571
22 mux2i_4_Y_013:22 0.876426571
23 mux2i_4_Y_013:23 0.876426571
24 mux2i_4_Y_013:24 0.876426571
25 mux2i_4_Y_013:25 0.876426571
26 mux2i_4_Y_013:26 0.876426571
27 mux2i_4_Y_013:27 0.876426571
28 mux2i_4_Y_013:28 0.876426571
29 mux2i_4_Y_013:29 0.876426571
30 mux2i_4_Y_013:30 0.876426571
31 mux2i_4_Y_013:31 0.876426571
32 mux2i_4_Y_013:32 0.876426571
33 mux2i_4_Y_013:33 0.876426571
34 mux2i_4_Y_013:34 0.876426571
35 mux2i_4_Y_013:35 0.876426571
36 mux2i_4_Y_013:36 0.876426571
37 mux2i_4_Y_013:37 0.876426571
38 mux2i_4_Y_013:38 0.876426571
39 mux2i_4_Y_013:39 0.876426571
40 mux2i_4_Y_013:40 0.876426571
41 mux2i_4_Y_013:41 0.876426571
42 mux2i_4_Y_013:42 0.876426571
43 mux2i_4_Y_013:43 0.876426571
44 mux2i_4_Y_013:44 0.876426571
45 mux2i_4_Y_013:45 0.876426571
46 mux2i_4_Y_013:46 0.876426571
47 mux2i_4_Y_013:47 0.876426571
48 mux2i_4_Y_013:48 0.876426571
49 mux2i_4_Y_013:49 0.876426571
50 mux2i_4_Y_013:50 0.876426571
51 mux2i_4_Y_013:51 0.876426571
52 mux2i_4_Y_013:52 0.876426571
53 mux2i_4_Y_013:53 0.876426571
54 mux2i_4_Y_013:54 0.876426571
55 mux2i_4_Y_013:55 0.876426571
56 mux2i_4_Y_013:56 0.876426571
57 mux2i_4_Y_013:57 0.876426571
58 mux2i_4_Y_013:58 0.876426571
59 mux2i_4_Y_013:59 0.876426571
60 mux2i_4_Y_013:60 0.876426571
61 mux2i_4_Y_013:61 0.876426571
62 mux2i_4_Y_013:62 0.876426571
63 mux2i_4_Y_013:63 0.876426571
64 mux2i_4_Y_013:64 0.876426571
65 mux2i_4_Y_013:65 0.876426571
66 mux2i_4_Y_013:66 0.876426571
67 mux2i_4_Y_013:67 0.876426571
68 mux2i_4_Y_013:68 0.876426571
69 mux2i_4_Y_013:69 0.876426571
70 mux2i_4_Y_013:70 0.876426571
71 mux2i_4_Y_013:71 0.876426571
72 mux2i_4_Y_013:72 0.876426571
73 mux2i_4_Y_013:73 0.876426571
74 mux2i_4_Y_013:74 0.876426571
75 mux2i_4_Y_013:75 0.876426571
76 mux2i_4_Y_013:76 0.876426571
77 mux2i_4_Y_013:77 0.876426571
78 mux2i_4_Y_013:78 0.876426571
79 mux2i_4_Y_013:79 0.876426571
80 mux2i_4_Y_013:80 0.876426571
81 mux2i_4_Y_013:81 0.876426571
82 mux2i_4_Y_013:82 0.876426571
83 mux2i_4_Y_013:83 0.876426571
84 mux2i_4_Y_013:84 0.876426571
85 mux2i_4_Y_013:85 0.438213286
86 mux2i_4_Y_013:86 0.876426571
87 mux2i_4_Y_013:87 0.876426571
88 mux2i_4_Y_013:88 0.876426571
89 mux2i_4_Y_013:89 0.876426571
90 mux2i_4_Y_013:90 0.876426571
91 mux2i_4_Y_013:91 0.876426571
92 mux2i_4_Y_013:92 0.876426571
93 mux2i_4_Y_013:93 0.876426571
94 mux2i_4_Y_013:94 0.876426571
95 mux2i_4_Y_013:95 0.876426571
96 mux2i_4_Y_013:96 0.876426571
97 mux2i_4_Y_013:97 0.876426571
98 mux2i_4_Y_013:98 0.876426571
99 mux2i_4_Y_013:99 0.876426571
100 mux2i_4_Y_013:100 0.876426571
101 mux2i_4_Y_013:101 0.876426571
102 mux2i_4_Y_013:102 0.876426571
103 mux2i_4_Y_013:103 0.876426571
104 mux2i_4_Y_013:104 0.876426571
105 mux2i_4_Y_013:105 0.876426571
106 mux2i_4_Y_013:106 0.876426571
107 mux2i_4_Y_013:107 0.876426571
108 mux2i_4_Y_013:108 0.876426571
109 mux2i_4_Y_013:109 0.876426571
110 mux2i_4_Y_013:110 0.876426571
111 mux2i_4_Y_013:111 0.876426571
112 mux2i_4_Y_013:112 0.876426571
113 mux2i_4_Y_013:113 0.876426571
114 mux2i_4_Y_013:114 0.876426571
115 mux2i_4_Y_013:115 0.876426571
116 mux2i_4_Y_013:116 0.876426571
117 mux2i_4_Y_013:117 0.876426571
118 mux2i_4_Y_013:118 0.876426571
119 mux2i_4_Y_013:119 0.876426571
120 mux2i_4_Y_013:120 0.876426571
121 mux2i_4_Y_013:121 0.876426571
122 mux2i_4_Y_013:122 0.876426571
123 mux2i_4_Y_013:123 0.876426571
124 mux2i_4_Y_013:124 0.876426571
125 mux2i_4_Y_013:125 0.876426571
126 mux2i_4_Y_013:126 0.876426571
127 mux2i_4_Y_013:127 0.876426571
128 mux2i_4_Y_013:128 0.876426571
129 mux2i_4_Y_013:129 0.876426571
130 mux2i_4_Y_013:130 0.876426571
131 mux2i_4_Y_013:131 0.876426571
132 mux2i_4_Y_013:132 0.876426571
133 mux2i_4_Y_013:133 0.876426571
134 mux2i_4_Y_013:134 0.876426571
135 mux2i_4_Y_013:135 0.876426571
136 mux2i_4_Y_013:136 0.876426571
137 mux2i_4_Y_013:137 0.876426571
138 mux2i_4_Y_013:138 0.876426571
139 mux2i_4_Y_013:139 0.876426571
140 mux2i_4_Y_013:140 0.876426571
141 mux2i_4_Y_013:141 0.876426571
142 mux2i_4_Y_013:142 0.876426571
143 mux2i_4_Y_013:143 0.876426571
144 mux2i_4_Y_013:144 0.876426571
145 mux2i_4_Y_013:145 0.876426571
146 mux2i_4_Y_013:146 0.876426571
147 mux2i_4_Y_013:147 0.876426571
148 mux2i_4_Y_013:148 0.876426571
149 mux2i_4_Y_013:149 0.876426571
150 mux2i_4_Y_013:150 0.876426571
151 mux2i_4_Y_013:151 0.876426571
152 mux2i_4_Y_013:152 0.876426571
153 mux2i_4_Y_013:153 0.876426571
154 mux2i_4_Y_013:154 0.876426571
155 mux2i_4_Y_013:155 0.876426571
156 mux2i_4_Y_013:156 0.876426571
157 mux2i_4_Y_013:157 0.876426571
158 mux2i_4_Y_013:158 0.876426571
159 mux2i_4_Y_013:159 0.876426571
160 mux2i_4_Y_013:160 0.876426571
161 mux2i_4_Y_013:161 0.876426571
162 mux2i_4_Y_013:162 0.876426571
163 mux2i_4_Y_013:163 0.876426571
164 mux2i_4_Y_013:164 0.876426571
165 mux2i_4_Y_013:165 0.876426571
166 mux2i_4_Y_013:166 0.876426571
167 mux2i_4_Y_013:167 0.876426571
168 mux2i_4_Y_013:168 0.876426571
169 mux2i_4_Y_013:169 0.438213286
*RES
1 u0:Y mux2i_4_Y_013:1 0
2 mux2i_4_Y_013:1 mux2i_4_Y_013:2 752.605718
3 mux2i_4_Y_013:2 mux2i_4_Y_013:3 752.605718
4 mux2i_4_Y_013:3 mux2i_4_Y_013:4 752.605718
5 mux2i_4_Y_013:4 mux2i_4_Y_013:5 752.605718
6 mux2i_4_Y_013:5 mux2i_4_Y_013:6 752.605718
7 mux2i_4_Y_013:6 mux2i_4_Y_013:7 752.605718
8 mux2i_4_Y_013:7 mux2i_4_Y_013:8 752.605718
9 mux2i_4_Y_013:8 mux2i_4_Y_013:9 752.605718
10 mux2i_4_Y_013:9 mux2i_4_Y_013:10 752.605718
11 mux2i_4_Y_013:10 mux2i_4_Y_013:11 752.605718
12 mux2i_4_Y_013:11 mux2i_4_Y_013:12 752.605718
13 mux2i_4_Y_013:12 mux2i_4_Y_013:13 752.605718
14 mux2i_4_Y_013:13 mux2i_4_Y_013:14 752.605718
15 mux2i_4_Y_013:14 mux2i_4_Y_013:15 752.605718
16 mux2i_4_Y_013:15 mux2i_4_Y_013:16 752.605718
17 mux2i_4_Y_013:16 mux2i_4_Y_013:17 752.605718
18 mux2i_4_Y_013:17 mux2i_4_Y_013:18 752.605718
19 mux2i_4_Y_013:18 mux2i_4_Y_013:19 752.605718
20 mux2i_4_Y_013:19 mux2i_4_Y_013:20 752.605718
21 mux2i_4_Y_013:20 mux2i_4_Y_013:21 752.605718
22 mux2i_4_Y_013:21 mux2i_4_Y_013:22 752.605718
23 mux2i_4_Y_013:22 mux2i_4_Y_013:23 752.605718
24 mux2i_4_Y_013:23 mux2i_4_Y_013:24 752.605718
25 mux2i_4_Y_013:24 mux2i_4_Y_013:25 752.605718
26 mux2i_4_Y_013:25 mux2i_4_Y_013:26 752.605718
27 mux2i_4_Y_013:26 mux2i_4_Y_013:27 752.605718
28 mux2i_4_Y_013:27 mux2i_4_Y_013:28 752.605718
29 mux2i_4_Y_013:28 mux2i_4_Y_013:29 752.605718
30 mux2i_4_Y_013:29 mux2i_4_Y_013:30 752.605718
31 mux2i_4_Y_013:30 mux2i_4_Y_013:31 752.605718
32 mux2i_4_Y_013:31 mux2i_4_Y_013:32 752.605718
33 mux2i_4_Y_013:32 mux2i_4_Y_013:33 752.605718
34 mux2i_4_Y_013:33 mux2i_4_Y_013:34 752.605718
35 mux2i_4_Y_013:34 mux2i_4_Y_013:35 752.605718
36 mux2i_4_Y_013:35 mux2i_4_Y_013:36 752.605718
37 mux2i_4_Y_013:36 mux2i_4_Y_013:37 752.605718
38 mux2i_4_Y_013:37 mux2i_4_Y_013:38 752.605718
39 mux2i_4_Y_013:38 mux2i_4_Y_013:39 752.605718
40 mux2i_4_Y_013:39 mux2i_4_Y_013:40 752.605718
41 mux2i_4_Y_013:40 mux2i_4_Y_013:41 752.605718
42 mux2i_4_Y_013:41 mux2i_4_Y_013:42 752.605718
43 mux2i_4_Y_013:42 mux2i_4_Y_013:43 752.605718
44 mux2i_4_Y_013:43 mux2i_4_Y_013:44 752.605718
45 mux2i_4_Y_013:44 mux2i_4_Y_013:45 752.605718
46 mux2i_4_Y_013:45 mux2i_4_Y_013:46 752.605718
47 mux2i_4_Y_013:46 mux2i_4_Y_013:47 752.605718
48 mux2i_4_Y_013:47 mux2i_4_Y_013:48 752.605718
49 mux2i_4_Y_013:48 mux2i_4_Y_013:49 752.605718
50 mux2i_4_Y_013:49 mux2i_4_Y_013:50 752.605718
51 mux2i_4_Y_013:50 mux2i_4_Y_013:51 752.605718
52 mux2i_4_Y_013:51 mux2i_4_Y_013:52 752.605718
53 mux2i_4_Y_013:52 mux2i_4_Y_013:53 752.605718
54 mux2i_4_Y_013:53 mux2i_4_Y_013:54 752.605718
55 mux2i_4_Y_013:54 mux2i_4_Y_013:55 752.605718
56 mux2i_4_Y_013:55 mux2i_4_Y_013:56 752.605718
57 mux2i_4_Y_013:56 mux2i_4_Y_013:57 752.605718
58 mux2i_4_Y_013:57 mux2i_4_Y_013:58 752.605718
59 mux2i_4_Y_013:58 mux2i_4_Y_013:59 752.605718
60 mux2i_4_Y_013:59 mux2i_4_Y_013:60 752.605718
61 mux2i_4_Y_013:60 mux2i_4_Y_013:61 752.605718
62 mux2i_4_Y_013:61 mux2i_4_Y_013:62 752.605718
63 mux2i_4_Y_013:62 mux2i_4_Y_013:63 752.605718
64 mux2i_4_Y_013:63 mux2i_4_Y_013:64 752.605718
65 mux2i_4_Y_013:64 mux2i_4_Y_013:65 752.605718
66 mux2i_4_Y_013:65 mux2i_4_Y_013:66 752.605718
67 mux2i_4_Y_013:66 mux2i_4_Y_013:67 752.605718
68 mux2i_4_Y_013:67 mux2i_4_Y_013:68 752.605718
69 mux2i_4_Y_013:68 mux2i_4_Y_013:69 752.605718
70 mux2i_4_Y_013:69 mux2i_4_Y_013:70 752.605718
71 mux2i_4_Y_013:70 mux2i_4_Y_013:71 752.605718
72 mux2i_4_Y_013:71 mux2i_4_Y_013:72 752.605718
73 mux2i_4_Y_013:72 mux2i_4_Y_013:73 752.605718
74 mux2i_4_Y_013:73 mux2i_4_Y_013:74 752.605718
75 mux2i_4_Y_013:74 mux2i_4_Y_013:75 752.605718
76 mux2i_4_Y_013:75 mux2i_4_Y_013:76 752.605718
77 mux2i_4_Y_013:76 mux2i_4_Y_013:77 752.605718
78 mux2i_4_Y_013:77 mux2i_4_Y_013:78 752.605718
79 mux2i_4_Y_013:78 mux2i_4_Y_013:79 752.605718
80 mux2i_4_Y_013:79 mux2i_4_Y_013:80 752.605718
81 mux2i_4_Y_013:80 mux2i_4_Y_013:81 752.605718
82 mux2i_4_Y_013:81 mux2i_4_Y_013:82 752.605718
83 mux2i_4_Y_013:82 mux2i_4_Y_013:83 752.605718
84 mux2i_4_Y_013:83 mux2i_4_Y_013:84 752.605718
85 mux2i_4_Y_013:84 mux2i_4_Y_013:85 752.605718
86 mux2i_4_Y_013:85 u1:A 0
87 mux2i_4_Y_013:1 mux2i_4_Y_013:86 752.605718
88 mux2i_4_Y_013:86 mux2i_4_Y_013:87 752.605718
89 mux2i_4_Y_013:87 mux2i_4_Y_013:88 752.605718
90 mux2i_4_Y_013:88 mux2i_4_Y_013:89 752.605718
91 mux2i_4_Y_013:89 mux2i_4_Y_013:90 752.605718
92 mux2i_4_Y_013:90 mux2i_4_Y_013:91 752.605718
93 mux2i_4_Y_013:91 mux2i_4_Y_013:92 752.605718
94 mux2i_4_Y_013:92 mux2i_4_Y_013:93 752.605718
95 mux2i_4_Y_013:93 mux2i_4_Y_013:94 752.605718
96 mux2i_4_Y_013:94 mux2i_4_Y_013:95 752.605718
97 mux2i_4_Y_013:95 mux2i_4_Y_013:96 752.605718
98 mux2i_4_Y_013:96 mux2i_4_Y_013:97 752.605718
99 mux2i_4_Y_013:97 mux2i_4_Y_013:98 752.605718
100 mux2i_4_Y_013:98 mux2i_4_Y_013:99 752.605718
101 mux2i_4_Y_013:99 mux2i_4_Y_013:100 752.605718
102 mux2i_4_Y_013:100 mux2i_4_Y_013:101 752.605718
103 mux2i_4_Y_013:101 mux2i_4_Y_013:102 752.605718
104 mux2i_4_Y_013:102 mux2i_4_Y_013:103 752.605718
105 mux2i_4_Y_013:103 mux2i_4_Y_013:104 752.605718
106 mux2i_4_Y_013:104 mux2i_4_Y_013:105 752.605718
107 mux2i_4_Y_013:105 mux2i_4_Y_013:106 752.605718
108 mux2i_4_Y_013:106 mux2i_4_Y_013:107 752.605718
109 mux2i_4_Y_013:107 mux2i_4_Y_013:108 752.605718
110 mux2i_4_Y_013:108 mux2i_4_Y_013:109 752.605718
111 mux2i_4_Y_013:109 mux2i_4_Y_013:110 752.605718
112 mux2i_4_Y_013:110 mux2i_4_Y_013:111 752.605718
113 mux2i_4_Y_013:111 mux2i_4_Y_013:112 752.605718
114 mux2i_4_Y_013:112 mux2i_4_Y_013:113 752.605718
115 mux2i_4_Y_013:113 mux2i_4_Y_013:114 752.605718
116 mux2i_4_Y_013:114 mux2i_4_Y_013:115 752.605718
117 mux2i_4_Y_013:115 mux2i_4_Y_013:116 752.605718
118 mux2i_4_Y_013:116 mux2i_4_Y_013:117 752.605718
119 mux2i_4_Y_013:117 mux2i_4_Y_013:118 752.605718
120 mux2i_4_Y_013:118 mux2i_4_Y_013:119 752.605718
121 mux2i_4_Y_013:119 mux2i_4_Y_013:120 752.605718
122 mux2i_4_Y_013:120 mux2i_4_Y_013:121 752.605718
123 mux2i_4_Y_013:121 mux2i_4_Y_013:122 752.605718
124 mux2i_4_Y_013:122 mux2i_4_Y_013:123 752.605718
125 mux2i_4_Y_013:123 mux2i_4_Y_013:124 752.605718
126 mux2i_4_Y_013:124 mux2i_4_Y_013:125 752.605718
127 mux2i_4_Y_013:125 mux2i_4_Y_013:126 752.605718
128 mux2i_4_Y_013:126 mux2i_4_Y_013:127 752.605718
129 mux2i_4_Y_013:127 mux2i_4_Y_013:128 752.605718
130 mux2i_4_Y_013:128 mux2i_4_Y_013:129 752.605718
131 mux2i_4_Y_013:129 mux2i_4_Y_013:130 752.605718
132 mux2i_4_Y_013:130 mux2i_4_Y_013:131 752.605718
133 mux2i_4_Y_013:131 mux2i_4_Y_013:132 752.605718
134 mux2i_4_Y_013:132 mux2i_4_Y_013:133 752.605718
135 mux2i_4_Y_013:133 mux2i_4_Y_013:134 752.605718
136 mux2i_4_Y_013:134 mux2i_4_Y_013:135 752.605718
137 mux2i_4_Y_013:135 mux2i_4_Y_013:136 752.605718
138 mux2i_4_Y_013:136 mux2i_4_Y_013:137 752.605718
139 mux2i_4_Y_013:137 mux2i_4_Y_013:138 752.605718
140 mux2i_4_Y_013:138 mux2i_4_Y_013:139 752.605718
141 mux2i_4_Y_013:139 mux2i_4_Y_013:140 752.605718
142 mux2i_4_Y_013:140 mux2i_4_Y_013:141 752.605718
143 mux2i_4_Y_013:141 mux2i_4_Y_013:142 752.605718
144 mux2i_4_Y_013:142 mux2i_4_Y_013:143 752.605718
145 mux2i_4_Y_013:143 mux2i_4_Y_013:144 752.605718
146 mux2i_4_Y_013:144 mux2i_4_Y_013:145 752.605718
147 mux2i_4_Y_013:145 mux2i_4_Y_013:146 752.605718
148 mux2i_4_Y_013:146 mux2i_4_Y_013:147 752.605718
149 mux2i_4_Y_013:147 mux2i_4_Y_013:148 752.605718
150 mux2i_4_Y_013:148 mux2i_4_Y_013:149 752.605718
151 mux2i_4_Y_013:149 mux2i_4_Y_013:150 752.605718
152 mux2i_4_Y_013:150 mux2i_4_Y_013:151 752.605718
153 mux2i_4_Y_013:151 mux2i_4_Y_013:152 752.605718
154 mux2i_4_Y_013:152 mux2i_4_Y_013:153 752.605718
155 mux2i_4_Y_013:153 mux2i_4_Y_013:154 752.605718
156 mux2i_4_Y_013:154 mux2i_4_Y_013:155 752.605718
157 mux2i_4_Y_013:155 mux2i_4_Y_013:156 752.605718
158 mux2i_4_Y_013:156 mux2i_4_Y_013:157 752.605718
159 mux2i_4_Y_013:157 mux2i_4_Y_013:158 752.605718
160 mux2i_4_Y_013:158 mux2i_4_Y_013:159 752.605718
161 mux2i_4_Y_013:159 mux2i_4_Y_013:160 752.605718
162 mux2i_4_Y_013:160 mux2i_4_Y_013:161 752.605718
163 mux2i_4_Y_013:161 mux2i_4_Y_013:162 752.605718
164 mux2i_4_Y_013:162 mux2i_4_Y_013:163 752.605718
165 mux2i_4_Y_013:163 mux2i_4_Y_013:164 752.605718
166 mux2i_4_Y_013:164 mux2i_4_Y_013:165 752.605718
167 mux2i_4_Y_013:165 mux2i_4_Y_013:166 752.605718
168 mux2i_4_Y_013:166 mux2i_4_Y_013:167 752.605718
169 mux2i_4_Y_013:167 mux2i_4_Y_013:168 752.605718
170 mux2i_4_Y_013:168 mux2i_4_Y_013:169 752.605718
171 mux2i_4_Y_013:169 u2:A 0
*END
