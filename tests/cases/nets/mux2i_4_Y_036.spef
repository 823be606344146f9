// Written by abceff nets -seed 1
// Case net mux2i_4_Y_036: mux2i_4 Y driving a comb of fanout 2 in met2
*SPEF "IEEE 1481-1998"
*DESIGN "mux2i_4_Y_036"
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

*D_NET mux2i_4_Y_036 107.885056
*CONN
*I u0:Y O *D sky130_fd_sc_hd__mux2i_4
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 mux2i_4_Y_036:1 0.38257112
2 mux2i_4_Y_036:2 0.76514224
3 mux2i_4_Y_036:3 0.76514224
4 mux2i_4_Y_036:4 0.76514224
5 mux2i_4_Y_036:5 0.76514224
6 mux2i_4_Y_036:6 0.76514224
7 mux2i_4_Y_036:7 0.76514224
8 mux2i_4_Y_036:8 0.76514224
9 mux2i_4_Y_036:9 0.76514224
10 mux2i_4_Y_036:10 0.76514224
11 mux2i_4_Y_036:11 0.76514224
12 mux2i_4_Y_036:12 0.76514224
13 mux2i_4_Y_036:13 0.76514224
14 mux2i_4_Y_036:14 0.76514224
15 mux2i_4_Y_036:15 0.76514224
16 mux2i_4_Y_036:16 0.76514224
17 mux2i_4_Y_036:17 0.76514224
18 mux2i_4_Y_036:18 0.76514224
19 mux2i_4_Y_036:19 0.76514224
20 mux2i_4_Y_036:20 0.76514224
21 mux2i_4_Y_036:21 0.76514224
22 mux2i_4_Y_036:22 0.76514224
23 mux2i_4_Y_036:23 0.76514224
24 mux2i_4_Y_036:24 0.76514224
25 mux2i_4_Y_036:25 0.76514224
26 mux2i_4_Y_036:26 0.76514224
27 mux2i_4_Y_036:27 0.76514224
28 mux2i_4_Y_036:28 0.76514224
29 mux2i_4_Y_036:29 0.76514224
30 mux2i_4_Y_036:30 0.76514224
31 mux2i_4_Y_036:31 0.76514224
32 mux2i_4_Y_036:32 0.76514224
33 mux2i_4_Y_036:33 0.76514224
34 mux2i_4_Y_036:34 0.76514224
35 mux2i_4_Y_036:35 0.76514224
36 mux2i_4_Y_036:36 0.76514224
37 mux2i_4_Y_036:37 0.76514224
38 mux2i_4_Y_036:38 0.76514224
39 mux2i_4_Y_036:39 0.76514224
40 mux2i_4_Y_036:40 0.76514224
41 mux2i_4_Y_036:41 0.76514224
42 mux2i_4_Y_036:42 0.76514224
43 mux2i_4_Y_036:43 0.76514224
44 mux2i_4_Y_036:44 0.76514224
45 mux2i_4_Y_036:45 0.76514224
46 mux2i_4_Y_036:46 0.76514224
47 mux2i_4_Y_036:47 0.76514224
48 mux2i_4_Y_036:48 1.13974313
49 mux2i_4_Y_036:49 0.749201776
50 mux2i_4_Y_036:50 0.749201776
51 mux2i_4_Y_036:51 0.749201776
52 mux2i_4_Y_036:52 0.749201776
53 mux2i_4_Y_036:53 0.749201776
54 mux2i_4_Y_036:54 0.749201776
55 mux2i_4_Y_036:55 0.749201776
56 mux2i_4_Y_036:56 0.749201776
57 mux2i_4_Y_036:57 0.749201776
58 mux2i_4_Y_036:58 0.749201776
59 mux2i_4_Y_036:59 0.749201776
60 mux2i_4_Y_036:60 0.749201776
61 mux2i_4_Y_036:61 0.749201776
62 mux2i_4_Y_036:62 0.749201776
63 mux2i_4_Y_036:63 0.749201776
64 mux2i_4_Y_036:64 0.749201776
65 mux2i_4_Y_036:65 0.749201776
66 mux2i_4_Y_036:66 0.749201776
67 mux2i_4_Y_036:67 0.749201776
68 mux2i_4_Y_036:68 0.749201776
69 mux2i_4_Y_036:69 0.749201776
70 mux2i_4_Y_036:70 0.749201776
71 mux2i_4_Y_036:71 0.749201776
72 mux2i_4_Y_036:72 0.374600888
73 mux2i_4_Y_036:73 0.76514224
74 mux2i_4_Y_036:74 0.76514224
75 mux2i_4_Y_036:75 0.76514224
76 mux2i_4_Y_036:76 0.76514224
77 mux2i_4_Y_036:77 0.76514224
78 mux2i_4_Y_036:78 0.76514224
79 mux2i_4_Y_036:79 0.76514224
80 mux2i_4_Y_036:80 0.76514224
81 mux2i_4_Y_036:81 0.76514224
82 mux2i_4_Y_036:82 0.76514224
83 mux2i_4_Y_036:83 0.76514224
84 mux2i_4_Y_036:84 0.76514224
85 mux2i_4_Y_036:85 0.76514224
86 mux2i_4_Y_036:86 0.76514224
87 mux2i_4_Y_036:87 0.76514224
88 mux2i_4_Y_036:88 0.76514224
89 mux2i_4_Y_036:89 0.76514224
90 mux2i_4_Y_036:90 0.76514224
91 mux2i_4_Y_036:91 0.76514224
92 mux2i_4_Y_036:92 0.76514224
93 mux2i_4_Y_036:93 0.76514224
94 mux2i_4_Y_036:94 0.76514224
95 mux2i_4_Y_036:95 0.76514224
96 mux2i_4_Y_036:96 0.76514224
97 mux2i_4_Y_036:97 0.76514224
98 mux2i_4_Y_036:98 0.76514224
99 mux2i_4_Y_036:99 0.76514224
100 mux2i_4_Y_036:100 0.76514224
101 mux2i_4_Y_036:101 0.76514224
102 mux2i_4_Y_036:102 0.76514224
103 mux2i_4_Y_036:103 0.76514224
104 mux2i_4_Y_036:104 0.76514224
105 mux2i_4_Y_036:105 0.76514224
106 mux2i_4_Y_036:106 0.76514224
107 mux2i_4_Y_036:107 0.76514224
108 mux2i_4_Y_036:108 0.76514224
109 mux2i_4_Y_036:109 0.76514224
110 mux2i_4_Y_036:110 0.76514224
111 mux2i_4_Y_036:111 0.76514224
112 mux2i_4_Y_036:112 0.76514224
113 mux2i_4_Y_036:113 0.76514224
114 mux2i_4_Y_036:114 0.76514224
115 mux2i_4_Y_036:115 0.76514224
116 mux2i_4_Y_036:116 0.76514224
117 mux2i_4_Y_036:117 0.76514224
118 mux2i_4_Y_036:118 0.76514224
119 mux2i_4_Y_036:119 0.757172008
120 mux2i_4_Y_036:120 0.749201776
121 mux2i_4_Y_036:121 0.749201776
122 mux2i_4_Y_036:122 0.749201776
123 mux2i_4_Y_036:123 0.749201776
124 mux2i_4_Y_036:124 0.749201776
125 mux2i_4_Y_036:125 0.749201776
126 mux2i_4_Y_036:126 0.749201776
127 mux2i_4_Y_036:127 0.749201776
128 mux2i_4_Y_036:128 0.749201776
129 mux2i_4_Y_036:129 0.749201776
130 mux2i_4_Y_036:130 0.749201776
131 mux2i_4_Y_036:131 0.749201776
132 mux2i_4_Y_036:132 0.749201776
133 mux2i_4_Y_036:133 0.749201776
134 mux2i_4_Y_036:134 0.749201776
135 mux2i_4_Y_036:135 0.749201776
136 mux2i_4_Y_036:136 0.749201776
137 mux2i_4_Y_036:137 0.749201776
138 mux2i_4_Y_036:138 0.749201776
139 mux2i_4_Y_036:139 0.749201776
140 mux2i_4_Y_036:140 0.749201776
141 mux2i_4_Y_036:141 0.749201776
142 mux2i_4_Y_036:142 0.749201776
143 mux2i_4_Y_036:143 0.374600888
*RES
1 u0:Y mux2i_4_Y_036:1 0
2 mux2i_4_Y_036:1 mux2i_4_Y_036:2 8.77087429
3 mux2i_4_Y_036:2 mux2i_4_Y_036:3 8.77087429
4 mux2i_4_Y_036:3 mux2i_4_Y_036:4 8.77087429
5 mux2i_4_Y_036:4 mux2i_4_Y_036:5 8.77087429
6 mux2i_4_Y_036:5 mux2i_4_Y_036:6 8.77087429
7 mux2i_4_Y_036:6 mux2i_4_Y_036:7 8.77087429
8 mux2i_4_Y_036:7 mux2i_4_Y_036:8 8.77087429
9 mux2i_4_Y_036:8 mux2i_4_Y_036:9 8.77087429
10 mux2i_4_Y_036:9 mux2i_4_Y_036:10 8.77087429
11 mux2i_4_Y_036:10 mux2i_4_Y_036:11 8.77087429
12 mux2i_4_Y_036:11 mux2i_4_Y_036:12 8.77087429
13 mux2i_4_Y_036:12 mux2i_4_Y_036:13 8.77087429
14 mux2i_4_Y_036:13 mux2i_4_Y_036:14 8.77087429
15 mux2i_4_Y_036:14 mux2i_4_Y_036:15 8.77087429
16 mux2i_4_Y_036:15 mux2i_4_Y_036:16 8.77087429
17 mux2i_4_Y_036:16 mux2i_4_Y_036:17 8.77087429
18 mux2i_4_Y_036:17 mux2i_4_Y_036:18 8.77087429
19 mux2i_4_Y_036:18 mux2i_4_Y_036:19 8.77087429
20 mux2i_4_Y_036:19 mux2i_4_Y_036:20 8.77087429
21 mux2i_4_Y_036:20 mux2i_4_Y_036:21 8.77087429
22 mux2i_4_Y_036:21 mux2i_4_Y_036:22 8.77087429
23 mux2i_4_Y_036:22 mux2i_4_Y_036:23 8.77087429
24 mux2i_4_Y_036:23 mux2i_4_Y_036:24 8.77087429
25 mux2i_4_Y_036:24 mux2i_4_Y_036:25 8.77087429
26 mux2i_4_Y_036:25 mux2i_4_Y_036:26 8.77087429
27 mux2i_4_Y_036:26 mux2i_4_Y_036:27 8.77087429
28 mux2i_4_Y_036:27 mux2i_4_Y_036:28 8.77087429
29 mux2i_4_Y_036:28 mux2i_4_Y_036:29 8.77087429
30 mux2i_4_Y_036:29 mux2i_4_Y_036:30 8.77087429
31 mux2i_4_Y_036:30 mux2i_4_Y_036:31 8.77087429
32 mux2i_4_Y_036:31 mux2i_4_Y_036:32 8.77087429
33 mux2i_4_Y_036:32 mux2i_4_Y_036:33 8.77087429
34 mux2i_4_Y_036:33 mux2i_4_Y_036:34 8.77087429
35 mux2i_4_Y_036:34 mux2i_4_Y_036:35 8.77087429
36 mux2i_4_Y_036:35 mux2i_4_Y_036:36 8.77087429
37 mux2i_4_Y_036:36 mux2i_4_Y_036:37 8.77087429
38 mux2i_4_Y_036:37 mux2i_4_Y_036:38 8.77087429
39 mux2i_4_Y_036:38 mux2i_4_Y_036:39 8.77087429
40 mux2i_4_Y_036:39 mux2i_4_Y_036:40 8.77087429
41 mux2i_4_Y_036:40 mux2i_4_Y_036:41 8.77087429
42 mux2i_4_Y_036:41 mux2i_4_Y_036:42 8.77087429
43 mux2i_4_Y_036:42 mux2i_4_Y_036:43 8.77087429
44 mux2i_4_Y_036:43 mux2i_4_Y_036:44 8.77087429
45 mux2i_4_Y_036:44 mux2i_4_Y_036:45 8.77087429
46 mux2i_4_Y_036:45 mux2i_4_Y_036:46 8.77087429
47 mux2i_4_Y_036:46 mux2i_4_Y_036:47 8.77087429
48 mux2i_4_Y_036:47 mux2i_4_Y_036:48 8.77087429
49 mux2i_4_Y_036:48 mux2i_4_Y_036:49 8.58814774
50 mux2i_4_Y_036:49 mux2i_4_Y_036:50 8.58814774
51 mux2i_4_Y_036:50 mux2i_4_Y_036:51 8.58814774
52 mux2i_4_Y_036:51 mux2i_4_Y_036:52 8.58814774
53 mux2i_4_Y_036:52 mux2i_4_Y_036:53 8.58814774
54 mux2i_4_Y_036:53 mux2i_4_Y_036:54 8.58814774
55 mux2i_4_Y_036:54 mux2i_4_Y_036:55 8.58814774
56 mux2i_4_Y_036:55 mux2i_4_Y_036:56 8.58814774
57 mux2i_4_Y_036:56 mux2i_4_Y_036:57 8.58814774
58 mux2i_4_Y_036:57 mux2i_4_Y_036:58 8.58814774
59 mux2i_4_Y_036:58 mux2i_4_Y_036:59 8.58814774
60 mux2i_4_Y_036:59 mux2i_4_Y_036:60 8.58814774
61 mux2i_4_Y_036:60 mux2i_4_Y_036:61 8.58814774
62 mux2i_4_Y_036:61 mux2i_4_Y_036:62 8.58814774
63 mux2i_4_Y_036:62 mux2i_4_Y_036:63 8.58814774
64 mux2i_4_Y_036:63 mux2i_4_Y_036:64 8.58814774
65 mux2i_4_Y_036:64 mux2i_4_Y_036:65 8.58814774
66 mux2i_4_Y_036:65 mux2i_4_Y_036:66 8.58814774
67 mux2i_4_Y_036:66 mux2i_4_Y_036:67 8.58814774
68 mux2i_4_Y_036:67 mux2i_4_Y_036:68 8.58814774
69 mux2i_4_Y_036:68 mux2i_4_Y_036:69 8.58814774
70 mux2i_4_Y_036:69 mux2i_4_Y_036:70 8.58814774
71 mux2i_4_Y_036:70 mux2i_4_Y_036:71 8.58814774
72 mux2i_4_Y_036:71 mux2i_4_Y_036:72 8.58814774
73 mux2i_4_Y_036:72 u1:A 0
74 mux2i_4_Y_036:48 mux2i_4_Y_036:73 8.77087429
75 mux2i_4_Y_036:73 mux2i_4_Y_036:74 8.77087429
76 mux2i_4_Y_036:74 mux2i_4_Y_036:75 8.77087429
77 mux2i_4_Y_036:75 mux2i_4_Y_036:76 8.77087429
78 mux2i_4_Y_036:76 mux2i_4_Y_036:77 8.77087429
79 mux2i_4_Y_036:77 mux2i_4_Y_036:78 8.77087429
80 mux2i_4_Y_036:78 mux2i_4_Y_036:79 8.77087429
81 mux2i_4_Y_036:79 mux2i_4_Y_036:80 8.77087429
82 mux2i_4_Y_036:80 mux2i_4_Y_036:81 8.77087429
83 mux2i_4_Y_036:81 mux2i_4_Y_036:82 8.77087429
84 mux2i_4_Y_036:82 mux2i_4_Y_036:83 8.77087429
85 mux2i_4_Y_036:83 mux2i_4_Y_036:84 8.77087429
86 mux2i_4_Y_036:84 mux2i_4_Y_036:85 8.77087429
87 mux2i_4_Y_036:85 mux2i_4_Y_036:86 8.77087429
88 mux2i_4_Y_036:86 mux2i_4_Y_036:87 8.77087429
89 mux2i_4_Y_036:87 mux2i_4_Y_036:88 8.77087429
90 mux2i_4_Y_036:88 mux2i_4_Y_036:89 8.77087429
91 mux2i_4_Y_036:89 mux2i_4_Y_036:90 8.77087429
92 mux2i_4_Y_036:90 mux2i_4_Y_036:91 8.77087429
93 mux2i_4_Y_036:91 mux2i_4_Y_036:92 8.77087429
94 mux2i_4_Y_036:92 mux2i_4_Y_036:93 8.77087429
95 mux2i_4_Y_036:93 mux2i_4_Y_036:94 8.77087429
96 mux2i_4_Y_036:94 mux2i_4_Y_036:95 8.77087429
97 mux2i_4_Y_036:95 mux2i_4_Y_036:96 8.77087429
98 mux2i_4_Y_036:96 mux2i_4_Y_036:97 8.77087429
99 mux2i_4_Y_036:97 mux2i_4_Y_036:98 8.77087429
100 mux2i_4_Y_036:98 mux2i_4_Y_036:99 8.77087429
101 mux2i_4_Y_036:99 mux2i_4_Y_036:100 8.77087429
102 mux2i_4_Y_036:100 mux2i_4_Y_036:101 8.77087429
103 mux2i_4_Y_036:101 mux2i_4_Y_036:102 8.77087429
104 mux2i_4_Y_036:102 mux2i_4_Y_036:103 8.77087429
105 mux2i_4_Y_036:103 mux2i_4_Y_036:104 8.77087429
106 mux2i_4_Y_036:104 mux2i_4_Y_036:105 8.77087429
107 mux2i_4_Y_036:105 mux2i_4_Y_036:106 8.77087429
108 mux2i_4_Y_036:106 mux2i_4_Y_036:107 8.77087429
109 mux2i_4_Y_036:107 mux2i_4_Y_036:108 8.77087429
110 mux2i_4_Y_036:108 mux2i_4_Y_036:109 8.77087429
111 mux2i_4_Y_036:109 mux2i_4_Y_036:110 8.77087429
112 mux2i_4_Y_036:110 mux2i_4_Y_036:111 8.77087429
113 mux2i_4_Y_036:111 mux2i_4_Y_036:112 8.77087429
114 mux2i_4_Y_036:112 mux2i_4_Y_036:113 8.77087429
115 mux2i_4_Y_036:113 mux2i_4_Y_036:114 8.77087429
116 mux2i_4_Y_036:114 mux2i_4_Y_036:115 8.77087429
117 mux2i_4_Y_036:115 mux2i_4_Y_036:116 8.77087429
118 mux2i_4_Y_036:116 mux2i_4_Y_036:117 8.77087429
119 mux2i_4_Y_036:117 mux2i_4_Y_036:118 8.77087429
120 mux2i_4_Y_036:118 mux2i_4_Y_036:119 8.77087429
121 mux2i_4_Y_036:119 mux2i_4_Y_036:120 8.58814774
122 mux2i_4_Y_036:120 mux2i_4_Y_036:121 8.58814774
123 mux2i_4_Y_036:121 mux2i_4_Y_036:122 8.58814774
124 mux2i_4_Y_036:122 mux2i_4_Y_036:123 8.58814774
125 mux2i_4_Y_036:123 mux2i_4_Y_036:124 8.58814774
126 mux2i_4_Y_036:124 mux2i_4_Y_036:125 8.58814774
127 mux2i_4_Y_036:125 mux2i_4_Y_036:126 8.58814774
128 mux2i_4_Y_036:126 mux2i_4_Y_036:127 8.58814774
129 mux2i_4_Y_036:127 mux2i_4_Y_036:128 8.58814774
130 mux2i_4_Y_036:128 mux2i_4_Y_036:129 8.58814774
131 mux2i_4_Y_036:129 mux2i_4_Y_036:130 8.58814774
132 mux2i_4_Y_036:130 mux2i_4_Y_036:131 8.58814774
133 mux2i_4_Y_036:131 mux2i_4_Y_036:132 8.58814774
134 mux2i_4_Y_036:132 mux2i_4_Y_036:133 8.58814774
135 mux2i_4_Y_036:133 mux2i_4_Y_036:134 8.58814774
136 mux2i_4_Y_036:134 mux2i_4_Y_036:135 8.58814774
137 mux2i_4_Y_036:135 mux2i_4_Y_036:136 8.58814774
138 mux2i_4_Y_036:136 mux2i_4_Y_036:137 8.58814774
139 mux2i_4_Y_036:137 mux2i_4_Y_036:138 8.58814774
140 mux2i_4_Y_036:138 mux2i_4_Y_036:139 8.58814774
141 mux2i_4_Y_036:139 mux2i_4_Y_036:140 8.58814774
142 mux2i_4_Y_036:140 mux2i_4_Y_036:141 8.58814774
143 mux2i_4_Y_036:141 mux2i_4_Y_036:142 8.58814774
144 mux2i_4_Y_036:142 mux2i_4_Y_036:143 8.58814774
145 mux2i_4_Y_036:143 u2:B 0
*END
