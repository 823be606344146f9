// Written by abceff nets -seed 1
// Case net mux2i_4_Y_035: mux2i_4 Y driving a comb of fanout 1 in met2
*SPEF "IEEE 1481-1998"
*DESIGN "mux2i_4_Y_035"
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

*D_NET mux2i_4_Y_035 117.487186
*CONN
*I u0:Y O *D sky130_fd_sc_hd__mux2i_4
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 mux2i_4_Y_035:1 0.388387392
2 mux2i_4_Y_035:2 0.776774784
3 mux2i_4_Y_035:3 0.776774784
4 mux2i_4_Y_035:4 0.776774784
5 mux2i_4_Y_035:5 0.776774784
6 mux2i_4_Y_035:6 0.776774784
7 mux2i_4_Y_035:7 0.776774784
8 mux2i_4_Y_035:8 0.776774784
9 mux2i_4_Y_035:9 0.776774784
10 mux2i_4_Y_035:10 0.776774784
11 mux2i_4_Y_035:11 0.776774784
12 mux2i_4_Y_035:12 0.776774784
13 mux2i_4_Y_035:13 0.776774784
14 mux2i_4_Y_035:14 0.776774784
15 mux2i_4_Y_035:15 0.776774784
16 mux2i_4_Y_035:16 0.776774784
17 mux2i_4_Y_035:17 0.776774784
18 mux2i_4_Y_035:18 0.776774784
19 mux2i_4_Y_035:19 0.776774784
20 mux2i_4_Y_035:20 0.776774784
21 mux2i_4_Y_035:21 0.776774784
22 mux2i_4_Y_035:22 0.776774784
23 mux2i_4_Y_035:23 0.776774784
24 mux2i_4_Y_035:24 0.776774784
25 mux2i_4_Y_035:25 0.776774784
26 mux2i_4_Y_035:26 0.776774784
27 mux2i_4_Y_035:27 0.776774784
28 mux2i_4_Y_035:28 0.776774784
29 mux2i_4_Y_035:29 0.776774784
30 mux2i_4_Y_035:30 0.776774784
31 mux2i_4_Y_035:31 0.776774784
32 mux2i_4_Y_035:32 0.776774784
33 mux2i_4_Y_035:33 0.776774784
34 mux2i_4_Y_035:34 0.776774784
35 mux2i_4_Y_035:35 0.776774784
36 mux2i_4_Y_035:36 0.776774784
37 mux2i_4_Y_035:37 0.776774784
38 mux2i_4_Y_035:38 0.776774784
39 mux2i_4_Y_035:39 0.776774784
40 mux2i_4_Y_035:40 0.776774784
41 mux2i_4_Y_035:41 0.776774784
42 mux2i_4_Y_035:42 0.776774784
43 mux2i_4_Y_035:43 0.776774784
44 mux2i_4_Y_035:44 0.776774784
45 mux2i_4_Y_035:45 0.776774784
46 mux2i_4_Y_035:46 0.776774784
47 mux2i_4_Y_035:47 0.776774784
48 mux2i_4_Y_035:48 0.776774784
49 mux2i_4_Y_035:49 0.776774784
50 mux2i_4_Y_035:50 0.776774784
51 mux2i_4_Y_035:51 0.776774784
52 mux2i_4_Y_035:52 0.776774784
53 mux2i_4_Y_035:53 0.776774784
54 mux2i_4_Y_035:54 0.776774784
55 mux2i_4_Y_035:55 0.776774784
56 mux2i_4_Y_035:56 0.776774784
57 mux2i_4_Y_035:57 0.776774784
58 mux2i_4_Y_035:58 0.776774784
59 mux2i_4_Y_035:59 0.776774784
60 mux2i_4_Y_035:60 0.776774784
61 mux2i_4_Y_035:61 0.776774784
62 mux2i_4_Y_035:62 0.776774784
63 mux2i_4_Y_035:63 0.776774784
64 mux2i_4_Y_035:64 0.776774784
65 mux2i_4_Y_035:65 0.776774784
66 mux2i_4_Y_035:66 0.776774784
67 mux2i_4_Y_035:67 0.776774784
68 mux2i_4_Y_035:68 0.776774784
69 mux2i_4_Y_035:69 0.776774784
70 mux2i_4_Y_035:70 0.776774784
71 mux2i_4_Y_035:71 0.776774784
72 mux2i_4_Y_035:72 0.776774784
73 mux2i_4_Y_035:73 0.776774784
74 mux2i_4_Y_035:74 0.776774784
75 mux2i_4_Y_035:75 0.776774784
76 mux2i_4_Y_035:76 0.776774784
77 mux2i_4_Y_035:77 0.776774784
78 mux2i_4_Y_035:78 0.776774784
79 mux2i_4_Y_035:79 0.776774784
80 mux2i_4_Y_035:80 0.776774784
81 mux2i_4_Y_035:81 0.776774784
82 mux2i_4_Y_035:82 0.776774784
83 mux2i_4_Y_035:83 0.776774784
84 mux2i_4_Y_035:84 0.776774784
85 mux2i_4_Y_035:85 0.776774784
86 mux2i_4_Y_035:86 0.776774784
87 mux2i_4_Y_035:87 0.776774784
88 mux2i_4_Y_035:88 0.776774784
89 mux2i_4_Y_035:89 0.776774784
90 mux2i_4_Y_035:90 0.776774784
91 mux2i_4_Y_035:91 0.776774784
92 mux2i_4_Y_035:92 0.776774784
93 mux2i_4_Y_035:93 0.776774784
94 mux2i_4_Y_035:94 0.776774784
95 mux2i_4_Y_035:95 0.776774784
96 mux2i_4_Y_035:96 0.776774784
97 mux2i_4_Y_035:97 0.776774784
98 mux2i_4_Y_035:98 0.776774784
99 mux2i_4_Y_035:99 0.776774784
100 mux2i_4_Y_035:100 0.776774784
101 mux2i_4_Y_035:101 0.776774784
102 mux2i_4_Y_035:102 0.776774784
103 mux2i_4_Y_035:103 0.776774784
104 mux2i_4_Y_035:104 0.776774784
105 mux2i_4_Y_035:105 0.776774784
106 mux2i_4_Y_035:106 0.776774784
107 mux2i_4_Y_035:107 0.776774784
108 mux2i_4_Y_035:108 0.776774784
109 mux2i_4_Y_035:109 0.776774784
110 mux2i_4_Y_035:110 0.776774784
111 mux2i_4_Y_035:111 0.776774784
112 mux2i_4_Y_035:112 0.776774784
113 mux2i_4_Y_035:113 0.776774784
114 mux2i_4_Y_035:114 0.776774784
115 mux2i_4_Y_035:115 0.776774784
116 mux2i_4_Y_035:116 0.776774784
117 mux2i_4_Y_035:117 0.776774784
118 mux2i_4_Y_035:118 0.776774784
119 mux2i_4_Y_035:119 0.776774784
120 mux2i_4_Y_035:120 0.776774784
121 mux2i_4_Y_035:121 0.776774784
122 mux2i_4_Y_035:122 0.767378315
123 mux2i_4_Y_035:123 0.757981845
124 mux2i_4_Y_035:124 0.757981845
125 mux2i_4_Y_035:125 0.757981845
126 mux2i_4_Y_035:126 0.757981845
127 mux2i_4_Y_035:127 0.757981845
128 mux2i_4_Y_035:128 0.757981845
129 mux2i_4_Y_035:129 0.757981845
130 mux2i_4_Y_035:130 0.757981845
131 mux2i_4_Y_035:131 0.757981845
132 mux2i_4_Y_035:132 0.757981845
133 mux2i_4_Y_035:133 0.757981845
134 mux2i_4_Y_035:134 0.757981845
135 mux2i_4_Y_035:135 0.757981845
136 mux2i_4_Y_035:136 0.757981845
137 mux2i_4_Y_035:137 0.757981845
138 mux2i_4_Y_035:138 0.757981845
139 mux2i_4_Y_035:139 0.757981845
140 mux2i_4_Y_035:140 0.757981845
141 mux2i_4_Y_035:141 0.757981845
142 mux2i_4_Y_035:142 0.757981845
143 mux2i_4_Y_035:143 0.757981845
144 mux2i_4_Y_035:144 0.757981845
145 mux2i_4_Y_035:145 0.757981845
146 mux2i_4_Y_035:146 0.757981845
147 mux2i_4_Y_035:147 0.757981845
148 mux2i_4_Y_035:148 0.757981845
149 mux2i_4_Y_035:149 0.757981845
150 mux2i_4_Y_035:150 0.757981845
151 mux2i_4_Y_035:151 0.757981845
152 mux2i_4_Y_035:152 0.757981845
153 mux2i_4_Y_035:153 0.378990923
*RES
1 u0:Y mux2i_4_Y_035:1 0
2 mux2i_4_Y_035:1 mux2i_4_Y_035:2 8.90421888
3 mux2i_4_Y_035:2 mux2i_4_Y_035:3 8.90421888
4 mux2i_4_Y_035:3 mux2i_4_Y_035:4 8.90421888
5 mux2i_4_Y_035:4 mux2i_4_Y_035:5 8.90421888
6 mux2i_4_Y_035:5 mux2i_4_Y_035:6 8.90421888
7 mux2i_4_Y_035:6 mux2i_4_Y_035:7 8.90421888
8 mux2i_4_Y_035:7 mux2i_4_Y_035:8 8.90421888
9 mux2i_4_Y_035:8 mux2i_4_Y_035:9 8.90421888
10 mux2i_4_Y_035:9 mux2i_4_Y_035:10 8.90421888
11 mux2i_4_Y_035:10 mux2i_4_Y_035:11 8.90421888
12 mux2i_4_Y_035:11 mux2i_4_Y_035:12 8.90421888
13 mux2i_4_Y_035:12 mux2i_4_Y_035:13 8.90421888
14 mux2i_4_Y_035:13 mux2i_4_Y_035:14 8.90421888
15 mux2i_4_Y_035:14 mux2i_4_Y_035:15 8.90421888
16 mux2i_4_Y_035:15 mux2i_4_Y_035:16 8.90421888
17 mux2i_4_Y_035:16 mux2i_4_Y_035:17 8.90421888
18 mux2i_4_Y_035:17 mux2i_4_Y_035:18 8.90421888
19 mux2i_4_Y_035:18 mux2i_4_Y_035:19 8.90421888
20 mux2i_4_Y_035:19 mux2i_4_Y_035:20 8.90421888
21 mux2i_4_Y_035:20 mux2i_4_Y_035:21 8.90421888
22 mux2i_4_Y_035:21 mux2i_4_Y_035:22 8.90421888
23 mux2i_4_Y_035:22 mux2i_4_Y_035:23 8.90421888
24 mux2i_4_Y_035:23 mux2i_4_Y_035:24 8.90421888
25 mux2i_4_Y_035:24 mux2i_4_Y_035:25 8.90421888
26 mux2i_4_Y_035:25 mux2i_4_Y_035:26 8.90421888
27 mux2i_4_Y_035:26 mux2i_4_Y_035:27 8.90421888
28 mux2i_4_Y_035:27 mux2i_4_Y_035:28 8.90421888
29 mux2i_4_Y_035:28 mux2i_4_Y_035:29 8.90421888
30 mux2i_4_Y_035:29 mux2i_4_Y_035:30 8.90421888
31 mux2i_4_Y_035:30 mux2i_4_Y_035:31 8.90421888
32 mux2i_4_Y_035:31 mux2i_4_Y_035:32 8.90421888
33 mux2i_4_Y_035:32 mux2i_4_Y_035:33 8.90421888
34 mux2i_4_Y_035:33 mux2i_4_Y_035:34 8.90421888
35 mux2i_4_Y_035:34 mux2i_4_Y_035:35 8.90421888
36 mux2i_4_Y_035:35 mux2i_4_Y_035:36 8.90421888
37 mux2i_4_Y_035:36 mux2i_4_Y_035:37 8.90421888
38 mux2i_4_Y_035:37 mux2i_4_Y_035:38 8.90421888
39 mux2i_4_Y_035:38 mux2i_4_Y_035:39 8.90421888
40 mux2i_4_Y_035:39 mux2i_4_Y_035:40 8.90421888
41 mux2i_4_Y_035:40 mux2i_4_Y_035:41 8.90421888
42 mux2i_4_Y_035:41 mux2i_4_Y_035:42 8.90421888
43 mux2i_4_Y_035:42 mux2i_4_Y_035:43 8.90421888
44 mux2i_4_Y_035:43 mux2i_4_Y_035:44 8.90421888
45 mux2i_4_Y_035:44 mux2i_4_Y_035:45 8.90421888
46 mux2i_4_Y_035:45 mux2i_4_Y_035:46 8.90421888
47 mux2i_4_Y_035:46 mux2i_4_Y_035:47 8.90421888
48 mux2i_4_Y_035:47 mux2i_4_Y_035:48 8.90421888
49 mux2i_4_Y_035:48 mux2i_4_Y_035:49 8.90421888
50 mux2i_4_Y_035:49 mux2i_4_Y_035:50 8.90421888
51 mux2i_4_Y_035:50 mux2i_4_Y_035:51 8.90421888
52 mux2i_4_Y_035:51 mux2i_4_Y_035:52 8.90421888
53 mux2i_4_Y_035:52 mux2i_4_Y_035:53 8.90421888
54 mux2i_4_Y_035:53 mux2i_4_Y_035:54 8.90421888
55 mux2i_4_Y_035:54 mux2i_4_Y_035:55 8.90421888
56 mux2i_4_Y_035:55 mux2i_4_Y_035:56 8.90421888
57 mux2i_4_Y_035:56 mux2i_4_Y_035:57 8.90421888
58 mux2i_4_Y_035:57 mux2i_4_Y_035:58 8.90421888
59 mux2i_4_Y_035:58 mux2i_4_Y_035:59 8.90421888
60 mux2i_4_Y_035:59 mux2i_4_Y_035:60 8.90421888
61 mux2i_4_Y_035:60 mux2i_4_Y_035:61 8.90421888
62 mux2i_4_Y_035:61 mux2i_4_Y_035:62 8.90421888
63 mux2i_4_Y_035:62 mux2i_4_Y_035:63 8.90421888
64 mux2i_4_Y_035:63 mux2i_4_Y_035:64 8.90421888
65 mux2i_4_Y_035:64 mux2i_4_Y_035:65 8.90421888
66 mux2i_4_Y_035:65 mux2i_4_Y_035:66 8.90421888
67 mux2i_4_Y_035:66 mux2i_4_Y_035:67 8.90421888
68 mux2i_4_Y_035:67 mux2i_4_Y_035:68 8.90421888
69 mux2i_4_Y_035:68 mux2i_4_Y_035:69 8.90421888
70 mux2i_4_Y_035:69 mux2i_4_Y_035:70 8.90421888
71 mux2i_4_Y_035:70 mux2i_4_Y_035:71 8.90421888
72 mux2i_4_Y_035:71 mux2i_4_Y_035:72 8.90421888
73 mux2i_4_Y_035:72 mux2i_4_Y_035:73 8.90421888
74 mux2i_4_Y_035:73 mux2i_4_Y_035:74 8.90421888
75 mux2i_4_Y_035:74 mux2i_4_Y_035:75 8.90421888
76 mux2i_4_Y_035:75 mux2i_4_Y_035:76 8.90421888
77 mux2i_4_Y_035:76 mux2i_4_Y_035:77 8.90421888
78 mux2i_4_Y_035:77 mux2i_4_Y_035:78 8.90421888
79 mux2i_4_Y_035:78 mux2i_4_Y_035:79 8.90421888
80 mux2i_4_Y_035:79 mux2i_4_Y_035:80 8.90421888
81 mux2i_4_Y_035:80 mux2i_4_Y_035:81 8.90421888
82 mux2i_4_Y_035:81 mux2i_4_Y_035:82 8.90421888
83 mux2i_4_Y_035:82 mux2i_4_Y_035:83 8.90421888
84 mux2i_4_Y_035:83 mux2i_4_Y_035:84 8.90421888
85 mux2i_4_Y_035:84 mux2i_4_Y_035:85 8.90421888
86 mux2i_4_Y_035:85 mux2i_4_Y_035:86 8.90421888
87 mux2i_4_Y_035:86 mux2i_4_Y_035:87 8.90421888
88 mux2i_4_Y_035:87 mux2i_4_Y_035:88 8.90421888
89 mux2i_4_Y_035:88 mux2i_4_Y_035:89 8.90421888
90 mux2i_4_Y_035:89 mux2i_4_Y_035:90 8.90421888
91 mux2i_4_Y_035:90 mux2i_4_Y_035:91 8.90421888
92 mux2i_4_Y_035:91 mux2i_4_Y_035:92 8.90421888
93 mux2i_4_Y_035:92 mux2i_4_Y_035:93 8.90421888
94 mux2i_4_Y_035:93 mux2i_4_Y_035:94 8.90421888
95 mux2i_4_Y_035:94 mux2i_4_Y_035:95 8.90421888
96 mux2i_4_Y_035:95 mux2i_4_Y_035:96 8.90421888
97 mux2i_4_Y_035:96 mux2i_4_Y_035:97 8.90421888
98 mux2i_4_Y_035:97 mux2i_4_Y_035:98 8.90421888
99 mux2i_4_Y_035:98 mux2i_4_Y_035:99 8.90421888
100 mux2i_4_Y_035:99 mux2i_4_Y_035:100 8.90421888
101 mux2i_4_Y_035:100 mux2i_4_Y_035:101 8.90421888
102 mux2i_4_Y_035:101 mux2i_4_Y_035:102 8.90421888
103 mux2i_4_Y_035:102 mux2i_4_Y_035:103 8.90421888
104 mux2i_4_Y_035:103 mux2i_4_Y_035:104 8.90421888
105 mux2i_4_Y_035:104 mux2i_4_Y_035:105 8.90421888
106 mux2i_4_Y_035:105 mux2i_4_Y_035:106 8.90421888
107 mux2i_4_Y_035:106 mux2i_4_Y_035:107 8.90421888
108 mux2i_4_Y_035:107 mux2i_4_Y_035:108 8.90421888
109 mux2i_4_Y_035:108 mux2i_4_Y_035:109 8.90421888
110 mux2i_4_Y_035:109 mux2i_4_Y_035:110 8.90421888
111 mux2i_4_Y_035:110 mux2i_4_Y_035:111 8.90421888
112 mux2i_4_Y_035:111 mux2i_4_Y_035:112 8.90421888
113 mux2i_4_Y_035:112 mux2i_4_Y_035:113 8.90421888
114 mux2i_4_Y_035:113 mux2i_4_Y_035:114 8.90421888
115 mux2i_4_Y_035:114 mux2i_4_Y_035:115 8.90421888
116 mux2i_4_Y_035:115 mux2i_4_Y_035:116 8.90421888
117 mux2i_4_Y_035:116 mux2i_4_Y_035:117 8.90421888
118 mux2i_4_Y_035:117 mux2i_4_Y_035:118 8.90421888
119 mux2i_4_Y_035:118 mux2i_4_Y_035:119 8.90421888
120 mux2i_4_Y_035:119 mux2i_4_Y_035:120 8.90421888
121 mux2i_4_Y_035:120 mux2i_4_Y_035:121 8.90421888
122 mux2i_4_Y_035:121 mux2i_4_Y_035:122 8.90421888
123 mux2i_4_Y_035:122 mux2i_4_Y_035:123 8.68879423
124 mux2i_4_Y_035:123 mux2i_4_Y_035:124 8.68879423
125 mux2i_4_Y_035:124 mux2i_4_Y_035:125 8.68879423
126 mux2i_4_Y_035:125 mux2i_4_Y_035:126 8.68879423
127 mux2i_4_Y_035:126 mux2i_4_Y_035:127 8.68879423
128 mux2i_4_Y_035:127 mux2i_4_Y_035:128 8.68879423
129 mux2i_4_Y_035:128 mux2i_4_Y_035:129 8.68879423
130 mux2i_4_Y_035:129 mux2i_4_Y_035:130 8.68879423
131 mux2i_4_Y_035:130 mux2i_4_Y_035:131 8.68879423
132 mux2i_4_Y_035:131 mux2i_4_Y_035:132 8.68879423
133 mux2i_4_Y_035:132 mux2i_4_Y_035:133 8.68879423
134 mux2i_4_Y_035:133 mux2i_4_Y_035:134 8.68879423
135 mux2i_4_Y_035:134 mux2i_4_Y_035:135 8.68879423
136 mux2i_4_Y_035:135 mux2i_4_Y_035:136 8.68879423
137 mux2i_4_Y_035:136 mux2i_4_Y_035:137 8.68879423
138 mux2i_4_Y_035:137 mux2i_4_Y_035:138 8.68879423
139 mux2i_4_Y_035:138 mux2i_4_Y_035:139 8.68879423
140 mux2i_4_Y_035:139 mux2i_4_Y_035:140 8.68879423
141 mux2i_4_Y_035:140 mux2i_4_Y_035:141 8.68879423
142 mux2i_4_Y_035:141 mux2i_4_Y_035:142 8.68879423
143 mux2i_4_Y_035:142 mux2i_4_Y_035:143 8.68879423
144 mux2i_4_Y_035:143 mux2i_4_Y_035:144 8.68879423
145 mux2i_4_Y_035:144 mux2i_4_Y_035:145 8.68879423
146 mux2i_4_Y_035:145 mux2i_4_Y_035:146 8.68879423
147 mux2i_4_Y_035:146 mux2i_4_Y_035:147 8.68879423
148 mux2i_4_Y_035:147 mux2i_4_Y_035:148 8.68879423
149 mux2i_4_Y_035:148 mux2i_4_Y_035:149 8.68879423
150 mux2i_4_Y_035:149 mux2i_4_Y_035:150 8.68879423
151 mux2i_4_Y_035:150 mux2i_4_Y_035:151 8.68879423
152 mux2i_4_Y_035:151 mux2i_4_Y_035:152 8.68879423
153 mux2i_4_Y_035:152 mux2i_4_Y_035:153 8.68879423
154 mux2i_4_Y_035:153 u1:B 0
*END
