// Written by abceff nets -seed 1
// Case net nand2_1_Y_001: nand2_1 Y driving a htree of fanout 2 in met1
*SPEF "IEEE 1481-1998"
*DESIGN "nand2_1_Y_001"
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

*D_NET nand2_1_Y_001 116.285524
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand2_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 nand2_1_Y_001:1 0.421324364
2 nand2_1_Y_001:2 0.842648728
3 nand2_1_Y_001:3 0.842648728
4 nand2_1_Y_001:4 0.842648728
5 nand2_1_Y_001:5 0.842648728
6 nand2_1_Y_001:6 0.842648728
7 nand2_1_Y_001:7 0.842648728
8 nand2_1_Y_001:8 0.842648728
9 nand2_1_Y_001:9 0.842648728
10 nand2_1_Y_001:10 0.842648728
11 nand2_1_Y_001:11 0.842648728
12 nand2_1_Y_001:12 0.842648728
13 nand2_1_Y_001:13 0.842648728
14 nand2_1_Y_001:14 0.842648728
15 nand2_1_Y_001:15 0.842648728
16 nand2_1_Y_001:16 0.842648728
17 nand2_1_Y_001:17 0.842648728
18 nand2_1_Y_001:18 0.842648728
19 nand2_1_Y_001:19 0.842648728
20 nand2_1_Y_001:20 0.842648728
21 nand2_1_Y_001:21 0.842648728
22 nand2_1_Y_001:22 0.842648728
23 nand2_1_Y_001:23 0.842648728
24 nand2_1_Y_001:24 0.842648728
25 nand2_1_Y_001:25 0.842648728
26 nand2_1_Y_001:26 0.842648728
27 nand2_1_Y_001:27 0.842648728
28 nand2_1_Y_001:28 0.842648728
29 nand2_1_Y_001:29 0.842648728
30 nand2_1_Y_001:30 0.842648728
31 nand2_1_Y_001:31 0.842648728
32 nand2_1_Y_001:32 0.842648728
33 nand2_1_Y_001:33 0.842648728
34 nand2_1_Y_001:34 0.842648728
35 nand2_1_Y_001:35 0.842648728
36 nand2_1_Y_001:36 0.842648728
37 nand2_1_Y_001:37 0.842648728
38 nand2_1_Y_001:38 0.842648728
39 nand2_1_Y_001:39 0.842648728
40 nand2_1_Y_001:40 0.842648728
41 nand2_1_Y_001:41 0.842648728
42 nand2_1_Y_001:42 0.842648728
43 nand2_1_Y_001:43 0.842648728
44 nand2_1_Y_001:44 0.842648728
45 nand2_1_Y_001:45 0.842648728
46 nand2_1_Y_001:46 0.842648728
47 nand2_1_Y_001:47 0.842648728
48 nand2_1_Y_001:48 0.842648728
49 nand2_1_Y_001:49 0.842648728
50 nand2_1_Y_001:50 0.842648728
51 nand2_1_Y_001:51 0.842648728
52 nand2_1_Y_001:52 0.842648728
53 nand2_1_Y_001:53 0.842648728
54 nand2_1_Y_001:54 0.842648728
55 nand2_1_Y_001:55 0.842648728
56 nand2_1_Y_001:56 0.842648728
57 nand2_1_Y_001:57 0.842648728
58 nand2_1_Y_001:58 0.842648728
59 nand2_1_Y_001:59 0.842648728
60 nand2_1_Y_001:60 0.842648728
61 nand2_1_Y_001:61 0.842648728
62 nand2_1_Y_001:62 0.842648728
63 nand2_1_Y_001:63 0.842648728
64 nand2_1_Y_001:64 0.842648728
65 nand2_1_Y_001:65 0.842648728
66 nand2_1_Y_001:66 0.842648728
67 nand2_1_Y_001:67 0.842648728
68 nand2_1_Y_001:68 0.842648728
69 nand2_1_Y_001:69 0.842648728
70 nand2_1_Y_001:70 1.25193525
71 nand2_1_Y_001:71 0.830610889
72 nand2_1_Y_001:72 0.830610889
73 nand2_1_Y_001:73 0.830610889
74 nand2_1_Y_001:74 0.830610889
75 nand2_1_Y_001:75 0.830610889
76 nand2_1_Y_001:76 0.830610889
77 nand2_1_Y_001:77 0.830610889
78 nand2_1_Y_001:78 0.830610889
79 nand2_1_Y_001:79 0.830610889
80 nand2_1_Y_001:80 0.830610889
81 nand2_1_Y_001:81 0.830610889
82 nand2_1_Y_001:82 0.830610889
83 nand2_1_Y_001:83 0.830610889
84 nand2_1_Y_001:84 0.830610889
85 nand2_1_Y_001:85 0.830610889
86 nand2_1_Y_001:86 0.830610889
87 nand2_1_Y_001:87 0.830610889
88 nand2_1_Y_001:88 0.830610889
89 nand2_1_Y_001:89 0.830610889
90 nand2_1_Y_001:90 0.830610889
91 nand2_1_Y_001:91 0.830610889
92 nand2_1_Y_001:92 0.830610889
93 nand2_1_Y_001:93 0.830610889
94 nand2_1_Y_001:94 0.830610889
95 nand2_1_Y_001:95 0.830610889
96 nand2_1_Y_001:96 0.830610889
97 nand2_1_Y_001:97 0.830610889
98 nand2_1_Y_001:98 0.830610889
99 nand2_1_Y_001:99 0.830610889
100 nand2_1_Y_001:100 0.830610889
101 nand2_1_Y_001:101 0.830610889
102 nand2_1_Y_001:102 0.830610889
103 nand2_1_Y_001:103 0.830610889
104 nand2_1_Y_001:104 0.830610889
105 nand2_1_Y_001:105 0.415305444
106 nand2_1_Y_001:106 0.830610889
107 nand2_1_Y_001:107 0.830610889
108 nand2_1_Y_001:108 0.830610889
109 nand2_1_Y_001:109 0.830610889
110 nand2_1_Y_001:110 0.830610889
111 nand2_1_Y_001:111 0.830610889
112 nand2_1_Y_001:112 0.830610889
113 nand2_1_Y_001:113 0.830610889
114 nand2_1_Y_001:114 0.830610889
115 nand2_1_Y_001:115 0.830610889
116 nand2_1_Y_001:116 0.830610889
117 nand2_1_Y_001:117 0.830610889
118 nand2_1_Y_001:118 0.830610889
119 nand2_1_Y_001:119 0.830610889
120 nand2_1_Y_001:120 0.830610889
121 nand2_1_Y_001:121 0.830610889
122 nand2_1_Y_001:122 0.830610889
123 nand2_1_Y_001:123 0.830610889
124 nand2_1_Y_001:124 0.830610889
125 nand2_1_Y_001:125 0.830610889
126 nand2_1_Y_001:126 0.830610889
127 nand2_1_Y_001:127 0.830610889
128 nand2_1_Y_001:128 0.830610889
129 nand2_1_Y_001:129 0.830610889
130 nand2_1_Y_001:130 0.830610889
131 nand2_1_Y_001:131 0.830610889
132 nand2_1_Y_001:132 0.830610889
133 nand2_1_Y_001:133 0.830610889
134 nand2_1_Y_001:134 0.830610889
135 nand2_1_Y_001:135 0.830610889
136 nand2_1_Y_001:136 0.830610889
137 nand2_1_Y_001:137 0.830610889
138 nand2_1_Y_001:138 0.830610889
139 nand2_1_Y_001:139 0.830610889
140 nand2_1_Y_001:140 0.415305444
*RES
1 u0:Y nand2_1_Y_001:1 0
2 nand2_1_Y_001:1 nand2_1_Y_001:2 8.87819818
3 nand2_1_Y_001:2 nand2_1_Y_001:3 8.87819818
4 nand2_1_Y_001:3 nand2_1_Y_001:4 8.87819818
5 nand2_1_Y_001:4 nand2_1_Y_001:5 8.87819818
6 nand2_1_Y_001:5 nand2_1_Y_001:6 8.87819818
7 nand2_1_Y_001:6 nand2_1_Y_001:7 8.87819818
8 nand2_1_Y_001:7 nand2_1_Y_001:8 8.87819818
9 nand2_1_Y_001:8 nand2_1_Y_001:9 8.87819818
10 nand2_1_Y_001:9 nand2_1_Y_001:10 8.87819818
11 nand2_1_Y_001:10 nand2_1_Y_001:11 8.87819818
12 nand2_1_Y_001:11 nand2_1_Y_001:12 8.87819818
13 nand2_1_Y_001:12 nand2_1_Y_001:13 8.87819818
14 nand2_1_Y_001:13 nand2_1_Y_001:14 8.87819818
15 nand2_1_Y_001:14 nand2_1_Y_001:15 8.87819818
16 nand2_1_Y_001:15 nand2_1_Y_001:16 8.87819818
17 nand2_1_Y_001:16 nand2_1_Y_001:17 8.87819818
18 nand2_1_Y_001:17 nand2_1_Y_001:18 8.87819818
19 nand2_1_Y_001:18 nand2_1_Y_001:19 8.87819818
20 nand2_1_Y_001:19 nand2_1_Y_001:20 8.87819818
21 nand2_1_Y_001:20 nand2_1_Y_001:21 8.87819818
22 nand2_1_Y_001:21 nand2_1_Y_001:22 8.87819818
23 nand2_1_Y_001:22 nand2_1_Y_001:23 8.87819818
24 nand2_1_Y_001:23 nand2_1_Y_001:24 8.87819818
25 nand2_1_Y_001:24 nand2_1_Y_001:25 8.87819818
26 nand2_1_Y_001:25 nand2_1_Y_001:26 8.87819818
27 nand2_1_Y_001:26 nand2_1_Y_001:27 8.87819818
28 nand2_1_Y_001:27 nand2_1_Y_001:28 8.87819818
29 nand2_1_Y_001:28 nand2_1_Y_001:29 8.87819818
30 nand2_1_Y_001:29 nand2_1_Y_001:30 8.87819818
31 nand2_1_Y_001:30 nand2_1_Y_001:31 8.87819818
32 nand2_1_Y_001:31 nand2_1_Y_001:32 8.87819818
33 nand2_1_Y_001:32 nand2_1_Y_001:33 8.87819818
34 nand2_1_Y_001:33 nand2_1_Y_001:34 8.87819818
35 nand2_1_Y_001:34 nand2_1_Y_001:35 8.87819818
36 nand2_1_Y_001:35 nand2_1_Y_001:36 8.87819818
37 nand2_1_Y_001:36 nand2_1_Y_001:37 8.87819818
38 nand2_1_Y_001:37 nand2_1_Y_001:38 8.87819818
39 nand2_1_Y_001:38 nand2_1_Y_001:39 8.87819818
40 nand2_1_Y_001:39 nand2_1_Y_001:40 8.87819818
41 nand2_1_Y_001:40 nand2_1_Y_001:41 8.87819818
42 nand2_1_Y_001:41 nand2_1_Y_001:42 8.87819818
43 nand2_1_Y_001:42 nand2_1_Y_001:43 8.87819818
44 nand2_1_Y_001:43 nand2_1_Y_001:44 8.87819818
45 nand2_1_Y_001:44 nand2_1_Y_001:45 8.87819818
46 nand2_1_Y_001:45 nand2_1_Y_001:46 8.87819818
47 nand2_1_Y_001:46 nand2_1_Y_001:47 8.87819818
48 nand2_1_Y_001:47 nand2_1_Y_001:48 8.87819818
49 nand2_1_Y_001:48 nand2_1_Y_001:49 8.87819818
50 nand2_1_Y_001:49 nand2_1_Y_001:50 8.87819818
51 nand2_1_Y_001:50 nand2_1_Y_001:51 8.87819818
52 nand2_1_Y_001:51 nand2_1_Y_001:52 8.87819818
53 nand2_1_Y_001:52 nand2_1_Y_001:53 8.87819818
54 nand2_1_Y_001:53 nand2_1_Y_001:54 8.87819818
55 nand2_1_Y_001:54 nand2_1_Y_001:55 8.87819818
56 nand2_1_Y_001:55 nand2_1_Y_001:56 8.87819818
57 nand2_1_Y_001:56 nand2_1_Y_001:57 8.87819818
58 nand2_1_Y_001:57 nand2_1_Y_001:58 8.87819818
59 nand2_1_Y_001:58 nand2_1_Y_001:59 8.87819818
60 nand2_1_Y_001:59 nand2_1_Y_001:60 8.87819818
61 nand2_1_Y_001:60 nand2_1_Y_001:61 8.87819818
62 nand2_1_Y_001:61 nand2_1_Y_001:62 8.87819818
63 nand2_1_Y_001:62 nand2_1_Y_001:63 8.87819818
64 nand2_1_Y_001:63 nand2_1_Y_001:64 8.87819818
65 nand2_1_Y_001:64 nand2_1_Y_001:65 8.87819818
66 nand2_1_Y_001:65 nand2_1_Y_001:66 8.87819818
67 nand2_1_Y_001:66 nand2_1_Y_001:67 8.87819818
68 nand2_1_Y_001:67 nand2_1_Y_001:68 8.87819818
69 nand2_1_Y_001:68 nand2_1_Y_001:69 8.87819818
70 nand2_1_Y_001:69 nand2_1_Y_001:70 8.87819818
71 nand2_1_Y_001:70 nand2_1_Y_001:71 8.75136678
72 nand2_1_Y_001:71 nand2_1_Y_001:72 8.75136678
73 nand2_1_Y_001:72 nand2_1_Y_001:73 8.75136678
74 nand2_1_Y_001:73 nand2_1_Y_001:74 8.75136678
75 nand2_1_Y_001:74 nand2_1_Y_001:75 8.75136678
76 nand2_1_Y_001:75 nand2_1_Y_001:76 8.75136678
77 nand2_1_Y_001:76 nand2_1_Y_001:77 8.75136678
78 nand2_1_Y_001:77 nand2_1_Y_001:78 8.75136678
79 nand2_1_Y_001:78 nand2_1_Y_001:79 8.75136678
80 nand2_1_Y_001:79 nand2_1_Y_001:80 8.75136678
81 nand2_1_Y_001:80 nand2_1_Y_001:81 8.75136678
82 nand2_1_Y_001:81 nand2_1_Y_001:82 8.75136678
83 nand2_1_Y_001:82 nand2_1_Y_001:83 8.75136678
84 nand2_1_Y_001:83 nand2_1_Y_001:84 8.75136678
85 nand2_1_Y_001:84 nand2_1_Y_001:85 8.75136678
86 nand2_1_Y_001:85 nand2_1_Y_001:86 8.75136678
87 nand2_1_Y_001:86 nand2_1_Y_001:87 8.75136678
88 nand2_1_Y_001:87 nand2_1_Y_001:88 8.75136678
89 nand2_1_Y_001:88 nand2_1_Y_001:89 8.75136678
90 nand2_1_Y_001:89 nand2_1_Y_001:90 8.75136678
91 nand2_1_Y_001:90 nand2_1_Y_001:91 8.75136678
92 nand2_1_Y_001:91 nand2_1_Y_001:92 8.75136678
93 nand2_1_Y_001:92 nand2_1_Y_001:93 8.75136678
94 nand2_1_Y_001:93 nand2_1_Y_001:94 8.75136678
95 nand2_1_Y_001:94 nand2_1_Y_001:95 8.75136678
96 nand2_1_Y_001:95 nand2_1_Y_001:96 8.75136678
97 nand2_1_Y_001:96 nand2_1_Y_001:97 8.75136678
98 nand2_1_Y_001:97 nand2_1_Y_001:98 8.75136678
99 nand2_1_Y_001:98 nand2_1_Y_001:99 8.75136678
100 nand2_1_Y_001:99 nand2_1_Y_001:100 8.75136678
101 nand2_1_Y_001:100 nand2_1_Y_001:101 8.75136678
102 nand2_1_Y_001:101 nand2_1_Y_001:102 8.75136678
103 nand2_1_Y_001:102 nand2_1_Y_001:103 8.75136678
104 nand2_1_Y_001:103 nand2_1_Y_001:104 8.75136678
105 nand2_1_Y_001:104 nand2_1_Y_001:105 8.75136678
106 nand2_1_Y_001:105 u1:B 0
107 nand2_1_Y_001:70 nand2_1_Y_001:106 8.75136678
108 nand2_1_Y_001:106 nand2_1_Y_001:107 8.75136678
109 nand2_1_Y_001:107 nand2_1_Y_001:108 8.75136678
110 nand2_1_Y_001:108 nand2_1_Y_001:109 8.75136678
111 nand2_1_Y_001:109 nand2_1_Y_001:110 8.75136678
112 nand2_1_Y_001:110 nand2_1_Y_001:111 8.75136678
113 nand2_1_Y_001:111 nand2_1_Y_001:112 8.75136678
114 nand2_1_Y_001:112 nand2_1_Y_001:113 8.75136678
115 nand2_1_Y_001:113 nand2_1_Y_001:114 8.75136678
116 nand2_1_Y_001:114 nand2_1_Y_001:115 8.75136678
117 nand2_1_Y_001:115 nand2_1_Y_001:116 8.75136678
118 nand2_1_Y_001:116 nand2_1_Y_001:117 8.75136678
119 nand2_1_Y_001:117 nand2_1_Y_001:118 8.75136678
120 nand2_1_Y_001:118 nand2_1_Y_001:119 8.75136678
121 nand2_1_Y_001:119 nand2_1_Y_001:120 8.75136678
122 nand2_1_Y_001:120 nand2_1_Y_001:121 8.75136678
123 nand2_1_Y_001:121 nand2_1_Y_001:122 8.75136678
124 nand2_1_Y_001:122 nand2_1_Y_001:123 8.75136678
125 nand2_1_Y_001:123 nand2_1_Y_001:124 8.75136678
126 nand2_1_Y_001:124 nand2_1_Y_001:125 8.75136678
127 nand2_1_Y_001:125 nand2_1_Y_001:126 8.75136678
128 nand2_1_Y_001:126 nand2_1_Y_001:127 8.75136678
129 nand2_1_Y_001:127 nand2_1_Y_001:128 8.75136678
130 nand2_1_Y_001:128 nand2_1_Y_001:129 8.75136678
131 nand2_1_Y_001:129 nand2_1_Y_001:130 8.75136678
132 nand2_1_Y_001:130 nand2_1_Y_001:131 8.75136678
133 nand2_1_Y_001:131 nand2_1_Y_001:132 8.75136678
134 nand2_1_Y_001:132 nand2_1_Y_001:133 8.75136678
135 nand2_1_Y_001:133 nand2_1_Y_001:134 8.75136678
136 nand2_1_Y_001:134 nand2_1_Y_001:135 8.75136678
137 nand2_1_Y_001:135 nand2_1_Y_001:136 8.75136678
138 nand2_1_Y_001:136 nand2_1_Y_001:137 8.75136678
139 nand2_1_Y_001:137 nand2_1_Y_001:138 8.75136678
140 nand2_1_Y_001:138 nand2_1_Y_001:139 8.75136678
141 nand2_1_Y_001:139 nand2_1_Y_001:140 8.75136678
142 nand2_1_Y_001:140 u2:A 0
*END
