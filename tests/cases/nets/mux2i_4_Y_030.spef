// Written by abceff nets -seed 1
// Case net mux2i_4_Y_030: mux2i_4 Y driving a star of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "mux2i_4_Y_030"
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

*D_NET mux2i_4_Y_030 115.954824
*CONN
*I u0:Y O *D sky130_fd_sc_hd__mux2i_4
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*I u2:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 mux2i_4_Y_030:1 0.865334506
2 mux2i_4_Y_030:2 0.865334506
3 mux2i_4_Y_030:3 0.865334506
4 mux2i_4_Y_030:4 0.865334506
5 mux2i_4_Y_030:5 0.865334506
6 mux2i_4_Y_030:6 0.865334506
7 mux2i_4_Y_030:7 0.865334506
8 mux2i_4_Y_030:8 0.865334506
9 mux2i_4_Y_030:9 0.865334506
10 mux2i_4_Y_030:10 0.865334506
11 mux2i_4_Y_030:11 0.865334506
12 mux2i_4_Y_030:12 0.865334506
13 mux2i_4_Y_030:13 0.865334506
14 mux2i_4_Y_030:14 0.865334506
15 mux2i_4_Y_030:15 0.865334506
16 mux2i_4_Y_030:16 0.865334506
17 mux2i_4_Y_030:17 0.865334506
18 mux2i_4_Y_030:18 0.865334506
19 mux2i_4_Y_030:19 0.865334506
20 mux2i_4_Y_030:20 0.865334506
21 mux2i_4_Y_030:21 0.865334506
22 mux2i_4_Y_030:22 0.865334506
23 mux2i_4_Y_030:23 0.865334506
24 mux2i_4_Y_030:24 0.865334506
25 mux2i_4_Y_030:25 0.865334506
26 mux2i_4_Y_030:26 0.865334506
27 mux2i_4_Y_030:27 0.865334506
28 mux2i_4_Y_030:28 0.865334506
29 mux2i_4_Y_030:29 0.865334506
30 mux2i_4_Y_030:30 0.865334506
31 mux2i_4_Y_030:31 0.865334506
32 mux2i_4_Y_030:32 0.865334506
33 mux2i_4_Y_030:33 0.865334506
34 mux2i_4_Y_030:34 0.865334506
35 mux2i_4_Y_030:35 0.865334506
36 mux2i_4_Y_030:36 0.865334506
37 mux2i_4_Y_030:37 0.865334506
38 mux2i_4_Y_030:38 0.865334506
39 mux2i_4_Y_030:39 0.865334506
40 mux2i_4_Y_030:40 0.865334506
41 mux2i_4_Y_030:41 0.865334506
42 mux2i_4_Y_030:42 0.865334506
43 mux2i_4_Y_030:43 0.865334506
44 mux2i_4_Y_030:44 0.865334506
45 mux2i_4_Y_030:45 0.865334506
46 mux2i_4_Y_030:46 0.865334506
47 mux2i_4_Y_030:47 0.865334506
48 mux2i_4_Y_030:48 0.865334506
49 mux2i_4_Y_030:49 0.865334506
50 mux2i_4_Y_030:50 0.865334506
51 mux2i_4_Y_030:51 0.865334506
52 mux2i_4_Y_030:52 0.865334506
53 mux2i_4_Y_030:53 0.865334506
54 mux2i_4_Y_030:54 0.865334506
55 mux2i_4_Y_030:55 0.865334506
56 mux2i_4_Y_030:56 0.865334506
57 mux2i_4_Y_030:57 0.865334506
58 mux2i_4_Y_030:58 0.865334506
59 mux2i_4_Y_030:59 0.865334506
60 mux2i_4_Y_030:60 0.865334506
61 mux2i_4_Y_030:61 0.865334506
62 mux2i_4_Y_030:62 0.865334506
63 mux2i_4_Y_030:63 0.865334506
64 mux2i_4_Y_030:64 0.865334506
65 mux2i_4_Y_030:65 0.865334506
66 mux2i_4_Y_030:66 0.865334506
67 mux2i_4_Y_030:67 0.865334506
68 mux2i_4_Y_030:68 0.432667253
69 mux2i_4_Y_030:69 0.865334506
70 mux2i_4_Y_030:70 0.865334506
71 mux2i_4_Y_030:71 0.865334506
72 mux2i_4_Y_030:72 0.865334506
73 mux2i_4_Y_030:73 0.865334506
74 mux2i_4_Y_030:74 0.865334506
75 mux2i_4_Y_030:75 0.865334506
76 mux2i_4_Y_030:76 0.865334506
77 mux2i_4_Y_030:77 0.865334506
78 mux2i_4_Y_030:78 0.865334506
79 mux2i_4_Y_030:79 0.865334506
80 mux2i_4_Y_030:80 0.865334506
81 mux2i_4_Y_030:81 0.865334506
82 mux2i_4_Y_030:82 0.865334506
83 mux2i_4_Y_030:83 0.865334506
84 mux2i_4_Y_030:84 0.865334506
85 mux2i_4_Y_030:85 0.865334506
86 mux2i_4_Y_030:86 0.865334506
87 mux2i_4_Y_030:87 0.865334506
88 mux2i_4_Y_030:88 0.865334506
89 mux2i_4_Y_030:89 0.865334506
90 mux2i_4_Y_030:90 0.865334506
91 mux2i_4_Y_030:91 0.865334506
92 mux2i_4_Y_030:92 0.865334506
93 mux2i_4_Y_030:93 0.865334506
94 mux2i_4_Y_030:94 0.865334506
95 mux2i_4_Y_030:95 0.865334506
96 mux2i_4_Y_030:96 0.865334506
97 mux2i_4_Y_030:97 0.865334506
98 mux2i_4_Y_030:98 0.865334506
99 mux2i_4_Y_030:99 0.865334506
100 mux2i_4_Y_030:100 0.865334506
101 mux2i_4_Y_030:101 0.865334506
102 mux2i_4_Y_030:102 0.865334506
103 mux2i_4_Y_030:103 0.865334506
104 mux2i_4_Y_030:104 0.865334506
105 mux2i_4_Y_030:105 0.865334506
106 mux2i_4_Y_030:106 0.865334506
107 mux2i_4_Y_030:107 0.865334506
108 mux2i_4_Y_030:108 0.865334506
109 mux2i_4_Y_030:109 0.865334506
110 mux2i_4_Y_030:110 0.865334506
111 mux2i_4_Y_030:111 0.865334506
112 mux2i_4_Y_030:112 0.865334506
113 mux2i_4_Y_030:113 0.865334506
114 mux2i_4_Y_030:114 0.865334506
115 mux2i_4_Y_030:115 0.865334506
116 mux2i_4_Y_030:116 0.865334506
117 mux2i_4_Y_030:117 0.865334506
118 mux2i_4_Y_030:118 0.865334506
119 mux2i_4_Y_030:119 0.865334506
120 mux2i_4_Y_030:120 0.865334506
121 mux2i_4_Y_030:121 0.865334506
122 mux2i_4_Y_030:122 0.865334506
123 mux2i_4_Y_030:123 0.865334506
124 mux2i_4_Y_030:124 0.865334506
125 mux2i_4_Y_030:125 0.865334506
126 mux2i_4_Y_030:126 0.865334506
127 mux2i_4_Y_030:127 0.865334506
128 mux2i_4_Y_030:128 0.865334506
129 mux2i_4_Y_030:129 0.865334506
130 mux2i_4_Y_030:130 0.865334506
131 mux2i_4_Y_030:131 0.865334506
132 mux2i_4_Y_030:132 0.865334506
133 mux2i_4_Y_030:133 0.865334506
134 mux2i_4_Y_030:134 0.865334506
135 mux2i_4_Y_030:135 0.432667253
*RES
1 u0:Y mux2i_4_Y_030:1 0
2 mux2i_4_Y_030:1 mux2i_4_Y_030:2 743.080731
3 mux2i_4_Y_030:2 mux2i_4_Y_030:3 743.080731
4 mux2i_4_Y_030:3 mux2i_4_Y_030:4 743.080731
5 mux2i_4_Y_030:4 mux2i_4_Y_030:5 743.080731
6 mux2i_4_Y_030:5 mux2i_4_Y_030:6 743.080731
7 mux2i_4_Y_030:6 mux2i_4_Y_030:7 743.080731
8 mux2i_4_Y_030:7 mux2i_4_Y_030:8 743.080731
9 mux2i_4_Y_030:8 mux2i_4_Y_030:9 743.080731
10 mux2i_4_Y_030:9 mux2i_4_Y_030:10 743.080731
11 mux2i_4_Y_030:10 mux2i_4_Y_030:11 743.080731
12 mux2i_4_Y_030:11 mux2i_4_Y_030:12 743.080731
13 mux2i_4_Y_030:12 mux2i_4_Y_030:13 743.080731
14 mux2i_4_Y_030:13 mux2i_4_Y_030:14 743.080731
15 mux2i_4_Y_030:14 mux2i_4_Y_030:15 743.080731
16 mux2i_4_Y_030:15 mux2i_4_Y_030:16 743.080731
17 mux2i_4_Y_030:16 mux2i_4_Y_030:17 743.080731
18 mux2i_4_Y_030:17 mux2i_4_Y_030:18 743.080731
19 mux2i_4_Y_030:18 mux2i_4_Y_030:19 743.080731
20 mux2i_4_Y_030:19 mux2i_4_Y_030:20 743.080731
21 mux2i_4_Y_030:20 mux2i_4_Y_030:21 743.080731
22 mux2i_4_Y_030:21 mux2i_4_Y_030:22 743.080731
23 mux2i_4_Y_030:22 mux2i_4_Y_030:23 743.080731
24 mux2i_4_Y_030:23 mux2i_4_Y_030:24 743.080731
25 mux2i_4_Y_030:24 mux2i_4_Y_030:25 743.080731
26 mux2i_4_Y_030:25 mux2i_4_Y_030:26 743.080731
27 mux2i_4_Y_030:26 mux2i_4_Y_030:27 743.080731
28 mux2i_4_Y_030:27 mux2i_4_Y_030:28 743.080731
29 mux2i_4_Y_030:28 mux2i_4_Y_030:29 743.080731
30 mux2i_4_Y_030:29 mux2i_4_Y_030:30 743.080731
31 mux2i_4_Y_030:30 mux2i_4_Y_030:31 743.080731
32 mux2i_4_Y_030:31 mux2i_4_Y_030:32 743.080731
33 mux2i_4_Y_030:32 mux2i_4_Y_030:33 743.080731
34 mux2i_4_Y_030:33 mux2i_4_Y_030:34 743.080731
35 mux2i_4_Y_030:34 mux2i_4_Y_030:35 743.080731
36 mux2i_4_Y_030:35 mux2i_4_Y_030:36 743.080731
37 mux2i_4_Y_030:36 mux2i_4_Y_030:37 743.080731
38 mux2i_4_Y_030:37 mux2i_4_Y_030:38 743.080731
39 mux2i_4_Y_030:38 mux2i_4_Y_030:39 743.080731
40 mux2i_4_Y_030:39 mux2i_4_Y_030:40 743.080731
41 mux2i_4_Y_030:40 mux2i_4_Y_030:41 743.080731
42 mux2i_4_Y_030:41 mux2i_4_Y_030:42 743.080731
43 mux2i_4_Y_030:42 mux2i_4_Y_030:43 743.080731
44 mux2i_4_Y_030:43 mux2i_4_Y_030:44 743.080731
45 mux2i_4_Y_030:44 mux2i_4_Y_030:45 743.080731
46 mux2i_4_Y_030:45 mux2i_4_Y_030:46 743.080731
47 mux2i_4_Y_030:46 mux2i_4_Y_030:47 743.080731
48 mux2i_4_Y_030:47 mux2i_4_Y_030:48 743.080731
49 mux2i_4_Y_030:48 mux2i_4_Y_030:49 743.080731
50 mux2i_4_Y_030:49 mux2i_4_Y_030:50 743.080731
51 mux2i_4_Y_030:50 mux2i_4_Y_030:51 743.080731
52 mux2i_4_Y_030:51 mux2i_4_Y_030:52 743.080731
53 mux2i_4_Y_030:52 mux2i_4_Y_030:53 743.080731
54 mux2i_4_Y_030:53 mux2i_4_Y_030:54 743.080731
55 mux2i_4_Y_030:54 mux2i_4_Y_030:55 743.080731
56 mux2i_4_Y_030:55 mux2i_4_Y_030:56 743.080731
57 mux2i_4_Y_030:56 mux2i_4_Y_030:57 743.080731
58 mux2i_4_Y_030:57 mux2i_4_Y_030:58 743.080731
59 mux2i_4_Y_030:58 mux2i_4_Y_030:59 743.080731
60 mux2i_4_Y_030:59 mux2i_4_Y_030:60 743.080731
61 mux2i_4_Y_030:60 mux2i_4_Y_030:61 743.080731
62 mux2i_4_Y_030:61 mux2i_4_Y_030:62 743.080731
63 mux2i_4_Y_030:62 mux2i_4_Y_030:63 743.080731
64 mux2i_4_Y_030:63 mux2i_4_Y_030:64 743.080731
65 mux2i_4_Y_030:64 mux2i_4_Y_030:65 743.080731
66 mux2i_4_Y_030:65 mux2i_4_Y_030:66 743.080731
67 mux2i_4_Y_030:66 mux2i_4_Y_030:67 743.080731
68 mux2i_4_Y_030:67 mux2i_4_Y_030:68 743.080731
69 mux2i_4_Y_030:68 u1:A 0
70 mux2i_4_Y_030:1 mux2i_4_Y_030:69 743.080731
71 mux2i_4_Y_030:69 mux2i_4_Y_030:70 743.080731
72 mux2i_4_Y_030:70 mux2i_4_Y_030:71 743.080731
73 mux2i_4_Y_030:71 mux2i_4_Y_030:72 743.080731
74 mux2i_4_Y_030:72 mux2i_4_Y_030:73 743.080731
75 mux2i_4_Y_030:73 mux2i_4_Y_030:74 743.080731
76 mux2i_4_Y_030:74 mux2i_4_Y_030:75 743.080731
77 mux2i_4_Y_030:75 mux2i_4_Y_030:76 743.080731
78 mux2i_4_Y_030:76 mux2i_4_Y_030:77 743.080731
79 mux2i_4_Y_030:77 mux2i_4_Y_030:78 743.080731
80 mux2i_4_Y_030:78 mux2i_4_Y_030:79 743.080731
81 mux2i_4_Y_030:79 mux2i_4_Y_030:80 743.080731
82 mux2i_4_Y_030:80 mux2i_4_Y_030:81 743.080731
83 mux2i_4_Y_030:81 mux2i_4_Y_030:82 743.080731
84 mux2i_4_Y_030:82 mux2i_4_Y_030:83 743.080731
85 mux2i_4_Y_030:83 mux2i_4_Y_030:84 743.080731
86 mux2i_4_Y_030:84 mux2i_4_Y_030:85 743.080731
87 mux2i_4_Y_030:85 mux2i_4_Y_030:86 743.080731
88 mux2i_4_Y_030:86 mux2i_4_Y_030:87 743.080731
89 mux2i_4_Y_030:87 mux2i_4_Y_030:88 743.080731
90 mux2i_4_Y_030:88 mux2i_4_Y_030:89 743.080731
91 mux2i_4_Y_030:89 mux2i_4_Y_030:90 743.080731
92 mux2i_4_Y_030:90 mux2i_4_Y_030:91 743.080731
93 mux2i_4_Y_030:91 mux2i_4_Y_030:92 743.080731
94 mux2i_4_Y_030:92 mux2i_4_Y_030:93 743.080731
95 mux2i_4_Y_030:93 mux2i_4_Y_030:94 743.080731
96 mux2i_4_Y_030:94 mux2i_4_Y_030:95 743.080731
97 mux2i_4_Y_030:95 mux2i_4_Y_030:96 743.080731
98 mux2i_4_Y_030:96 mux2i_4_Y_030:97 743.080731
99 mux2i_4_Y_030:97 mux2i_4_Y_030:98 743.080731
100 mux2i_4_Y_030:98 mux2i_4_Y_030:99 743.080731
101 mux2i_4_Y_030:99 mux2i_4_Y_030:100 743.080731
102 mux2i_4_Y_030:100 mux2i_4_Y_030:101 743.080731
103 mux2i_4_Y_030:101 mux2i_4_Y_030:102 743.080731
104 mux2i_4_Y_030:102 mux2i_4_Y_030:103 743.080731
105 mux2i_4_Y_030:103 mux2i_4_Y_030:104 743.080731
106 mux2i_4_Y_030:104 mux2i_4_Y_030:105 743.080731
107 mux2i_4_Y_030:105 mux2i_4_Y_030:106 743.080731
108 mux2i_4_Y_030:106 mux2i_4_Y_030:107 743.080731
109 mux2i_4_Y_030:107 mux2i_4_Y_030:108 743.080731
110 mux2i_4_Y_030:108 mux2i_4_Y_030:109 743.080731
111 mux2i_4_Y_030:109 mux2i_4_Y_030:110 743.080731
112 mux2i_4_Y_030:110 mux2i_4_Y_030:111 743.080731
113 mux2i_4_Y_030:111 mux2i_4_Y_030:112 743.080731
114 mux2i_4_Y_030:112 mux2i_4_Y_030:113 743.080731
115 mux2i_4_Y_030:113 mux2i_4_Y_030:114 743.080731
116 mux2i_4_Y_030:114 mux2i_4_Y_030:115 743.080731
117 mux2i_4_Y_030:115 mux2i_4_Y_030:116 743.080731
118 mux2i_4_Y_030:116 mux2i_4_Y_030:117 743.080731
119 mux2i_4_Y_030:117 mux2i_4_Y_030:118 743.080731
120 mux2i_4_Y_030:118 mux2i_4_Y_030:119 743.080731
121 mux2i_4_Y_030:119 mux2i_4_Y_030:120 743.080731
122 mux2i_4_Y_030:120 mux2i_4_Y_030:121 743.080731
123 mux2i_4_Y_030:121 mux2i_4_Y_030:122 743.080731
124 mux2i_4_Y_030:122 mux2i_4_Y_030:123 743.080731
125 mux2i_4_Y_030:123 mux2i_4_Y_030:124 743.080731
126 mux2i_4_Y_030:124 mux2i_4_Y_030:125 743.080731
127 mux2i_4_Y_030:125 mux2i_4_Y_030:126 743.080731
128 mux2i_4_Y_030:126 mux2i_4_Y_030:127 743.080731
129 mux2i_4_Y_030:127 mux2i_4_Y_030:128 743.080731
130 mux2i_4_Y_030:128 mux2i_4_Y_030:129 743.080731
131 mux2i_4_Y_030:129 mux2i_4_Y_030:130 743.080731
132 mux2i_4_Y_030:130 mux2i_4_Y_030:131 743.080731
133 mux2i_4_Y_030:131 mux2i_4_Y_030:132 743.080731
134 mux2i_4_Y_030:132 mux2i_4_Y_030:133 743.080731
135 mux2i_4_Y_030:133 mux2i_4_Y_030:134 743.080731
136 mux2i_4_Y_030:134 mux2i_4_Y_030:135 743.080731
137 mux2i_4_Y_030:135 u2:B 0
*END
