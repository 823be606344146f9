// Written by abceff nets -seed 1
// Case net inv_1_Y_014: inv_1 Y driving a comb of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "inv_1_Y_014"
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

*D_NET inv_1_Y_014 121.197975
*CONN
*I u0:Y O *D sky130_fd_sc_hd__inv_1
*I u1:C I *D sky130_fd_sc_hd__nand3_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 inv_1_Y_014:1 0.429780053
2 inv_1_Y_014:2 0.859560105
3 inv_1_Y_014:3 0.859560105
4 inv_1_Y_014:4 0.859560105
5 inv_1_Y_014:5 0.859560105
6 inv_1_Y_014:6 0.859560105
7 inv_1_Y_014:7 0.859560105
8 inv_1_Y_014:8 0.859560105
9 inv_1_Y_014:9 0.859560105
10 inv_1_Y_014:10 0.859560105
11 inv_1_Y_014:11 0.859560105
12 inv_1_Y_014:12 0.859560105
13 inv_1_Y_014:13 0.859560105
14 inv_1_Y_014:14 0.859560105
15 inv_1_Y_014:15 0.859560105
16 inv_1_Y_014:16 0.859560105
17 inv_1_Y_014:17 0.859560105
18 inv_1_Y_014:18 0.859560105
19 inv_1_Y_014:19 0.859560105
20 inv_1_Y_014:20 0.859560105
21 inv_1_Y_014:21 0.859560105
22 inv_1_Y_014:22 0.859560105
23 inv_1_Y_014:23 0.859560105
24 inv_1_Y_014:24 0.859560105
25 inv_1_Y_014:25 0.859560105
26 inv_1_Y_014:26 0.859560105
27 inv_1_Y_014:27 0.859560105
28 inv_1_Y_014:28 0.859560105
29 inv_1_Y_014:29 0.859560105
30 inv_1_Y_014:30 0.859560105
31 inv_1_Y_014:31 0.859560105
32 inv_1_Y_014:32 0.859560105
33 inv_1_Y_014:33 0.859560105
34 inv_1_Y_014:34 0.859560105
35 inv_1_Y_014:35 0.859560105
36 inv_1_Y_014:36 0.859560105
37 inv_1_Y_014:37 0.859560105
38 inv_1_Y_014:38 0.859560105
39 inv_1_Y_014:39 0.859560105
40 inv_1_Y_014:40 0.859560105
41 inv_1_Y_014:41 0.859560105
42 inv_1_Y_014:42 0.859560105
43 inv_1_Y_014:43 0.859560105
44 inv_1_Y_014:44 0.859560105
45 inv_1_Y_014:45 0.859560105
46 inv_1_Y_014:46 0.859560105
47 inv_1_Y_014:47 0.859560105
48 inv_1_Y_014:48 1.28038641
49 inv_1_Y_014:49 0.841652603
50 inv_1_Y_014:50 0.841652603
51 inv_1_Y_014:51 0.841652603
52 inv_1_Y_014:52 0.841652603
53 inv_1_Y_014:53 0.841652603
54 inv_1_Y_014:54 0.841652603
55 inv_1_Y_014:55 0.841652603
56 inv_1_Y_014:56 0.841652603
57 inv_1_Y_014:57 0.841652603
58 inv_1_Y_014:58 0.841652603
59 inv_1_Y_014:59 0.841652603
60 inv_1_Y_014:60 0.841652603
61 inv_1_Y_014:61 0.841652603
62 inv_1_Y_014:62 0.841652603
63 inv_1_Y_014:63 0.841652603
64 inv_1_Y_014:64 0.841652603
65 inv_1_Y_014:65 0.841652603
66 inv_1_Y_014:66 0.841652603
67 inv_1_Y_014:67 0.841652603
68 inv_1_Y_014:68 0.841652603
69 inv_1_Y_014:69 0.841652603
70 inv_1_Y_014:70 0.841652603
71 inv_1_Y_014:71 0.841652603
72 inv_1_Y_014:72 0.420826301
73 inv_1_Y_014:73 0.859560105
74 inv_1_Y_014:74 0.859560105
75 inv_1_Y_014:75 0.859560105
76 inv_1_Y_014:76 0.859560105
77 inv_1_Y_014:77 0.859560105
78 inv_1_Y_014:78 0.859560105
79 inv_1_Y_014:79 0.859560105
80 inv_1_Y_014:80 0.859560105
81 inv_1_Y_014:81 0.859560105
82 inv_1_Y_014:82 0.859560105
83 inv_1_Y_014:83 0.859560105
84 inv_1_Y_014:84 0.859560105
85 inv_1_Y_014:85 0.859560105
86 inv_1_Y_014:86 0.859560105
87 inv_1_Y_014:87 0.859560105
88 inv_1_Y_014:88 0.859560105
89 inv_1_Y_014:89 0.859560105
90 inv_1_Y_014:90 0.859560105
91 inv_1_Y_014:91 0.859560105
92 inv_1_Y_014:92 0.859560105
93 inv_1_Y_014:93 0.859560105
94 inv_1_Y_014:94 0.859560105
95 inv_1_Y_014:95 0.859560105
96 inv_1_Y_014:96 0.859560105
97 inv_1_Y_014:97 0.859560105
98 inv_1_Y_014:98 0.859560105
99 inv_1_Y_014:99 0.859560105
100 inv_1_Y_014:100 0.859560105
101 inv_1_Y_014:101 0.859560105
102 inv_1_Y_014:102 0.859560105
103 inv_1_Y_014:103 0.859560105
104 inv_1_Y_014:104 0.859560105
105 inv_1_Y_014:105 0.859560105
106 inv_1_Y_014:106 0.859560105
107 inv_1_Y_014:107 0.859560105
108 inv_1_Y_014:108 0.859560105
109 inv_1_Y_014:109 0.859560105
110 inv_1_Y_014:110 0.859560105
111 inv_1_Y_014:111 0.859560105
112 inv_1_Y_014:112 0.859560105
113 inv_1_Y_014:113 0.859560105
114 inv_1_Y_014:114 0.859560105
115 inv_1_Y_014:115 0.859560105
116 inv_1_Y_014:116 0.859560105
117 inv_1_Y_014:117 0.859560105
118 inv_1_Y_014:118 0.859560105
119 inv_1_Y_014:119 0.850606354
120 inv_1_Y_014:120 0.841652603
121 inv_1_Y_014:121 0.841652603
122 inv_1_Y_014:122 0.841652603
123 inv_1_Y_014:123 0.841652603
124 inv_1_Y_014:124 0.841652603
125 inv_1_Y_014:125 0.841652603
126 inv_1_Y_014:126 0.841652603
127 inv_1_Y_014:127 0.841652603
128 inv_1_Y_014:128 0.841652603
129 inv_1_Y_014:129 0.841652603
130 inv_1_Y_014:130 0.841652603
131 inv_1_Y_014:131 0.841652603
132 inv_1_Y_014:132 0.841652603
133 inv_1_Y_014:133 0.841652603
134 inv_1_Y_014:134 0.841652603
135 inv_1_Y_014:135 0.841652603
136 inv_1_Y_014:136 0.841652603
137 inv_1_Y_014:137 0.841652603
138 inv_1_Y_014:138 0.841652603
139 inv_1_Y_014:139 0.841652603
140 inv_1_Y_014:140 0.841652603
141 inv_1_Y_014:141 0.841652603
142 inv_1_Y_014:142 0.841652603
143 inv_1_Y_014:143 0.420826301
*RES
1 u0:Y inv_1_Y_014:1 0
2 inv_1_Y_014:1 inv_1_Y_014:2 738.122133
3 inv_1_Y_014:2 inv_1_Y_014:3 738.122133
4 inv_1_Y_014:3 inv_1_Y_014:4 738.122133
5 inv_1_Y_014:4 inv_1_Y_014:5 738.122133
6 inv_1_Y_014:5 inv_1_Y_014:6 738.122133
7 inv_1_Y_014:6 inv_1_Y_014:7 738.122133
8 inv_1_Y_014:7 inv_1_Y_014:8 738.122133
9 inv_1_Y_014:8 inv_1_Y_014:9 738.122133
10 inv_1_Y_014:9 inv_1_Y_014:10 738.122133
11 inv_1_Y_014:10 inv_1_Y_014:11 738.122133
12 inv_1_Y_014:11 inv_1_Y_014:12 738.122133
13 inv_1_Y_014:12 inv_1_Y_014:13 738.122133
14 inv_1_Y_014:13 inv_1_Y_014:14 738.122133
15 inv_1_Y_014:14 inv_1_Y_014:15 738.122133
16 inv_1_Y_014:15 inv_1_Y_014:16 738.122133
17 inv_1_Y_014:16 inv_1_Y_014:17 738.122133
18 inv_1_Y_014:17 inv_1_Y_014:18 738.122133
19 inv_1_Y_014:18 inv_1_Y_014:19 738.122133
20 inv_1_Y_014:19 inv_1_Y_014:20 738.122133
21 inv_1_Y_014:20 inv_1_Y_014:21 738.122133
22 inv_1_Y_014:21 inv_1_Y_014:22 738.122133
23 inv_1_Y_014:22 inv_1_Y_014:23 738.122133
24 inv_1_Y_014:23 inv_1_Y_014:24 738.122133
25 inv_1_Y_014:24 inv_1_Y_014:25 738.122133
26 inv_1_Y_014:25 inv_1_Y_014:26 738.122133
27 inv_1_Y_014:26 inv_1_Y_014:27 738.122133
28 inv_1_Y_014:27 inv_1_Y_014:28 738.122133
29 inv_1_Y_014:28 inv_1_Y_014:29 738.122133
30 inv_1_Y_014:29 inv_1_Y_014:30 738.122133
31 inv_1_Y_014:30 inv_1_Y_014:31 738.122133
32 inv_1_Y_014:31 inv_1_Y_014:32 738.122133
33 inv_1_Y_014:32 inv_1_Y_014:33 738.122133
34 inv_1_Y_014:33 inv_1_Y_014:34 738.122133
35 inv_1_Y_014:34 inv_1_Y_014:35 738.122133
36 inv_1_Y_014:35 inv_1_Y_014:36 738.122133
37 inv_1_Y_014:36 inv_1_Y_014:37 738.122133
38 inv_1_Y_014:37 inv_1_Y_014:38 738.122133
39 inv_1_Y_014:38 inv_1_Y_014:39 738.122133
40 inv_1_Y_014:39 inv_1_Y_014:40 738.122133
41 inv_1_Y_014:40 inv_1_Y_014:41 738.122133
42 inv_1_Y_014:41 inv_1_Y_014:42 738.122133
43 inv_1_Y_014:42 inv_1_Y_014:43 738.122133
44 inv_1_Y_014:43 inv_1_Y_014:44 738.122133
45 inv_1_Y_014:44 inv_1_Y_014:45 738.122133
46 inv_1_Y_014:45 inv_1_Y_014:46 738.122133
47 inv_1_Y_014:46 inv_1_Y_014:47 738.122133
48 inv_1_Y_014:47 inv_1_Y_014:48 738.122133
49 inv_1_Y_014:48 inv_1_Y_014:49 722.744589
50 inv_1_Y_014:49 inv_1_Y_014:50 722.744589
51 inv_1_Y_014:50 inv_1_Y_014:51 722.744589
52 inv_1_Y_014:51 inv_1_Y_014:52 722.744589
53 inv_1_Y_014:52 inv_1_Y_014:53 722.744589
54 inv_1_Y_014:53 inv_1_Y_014:54 722.744589
55 inv_1_Y_014:54 inv_1_Y_014:55 722.744589
56 inv_1_Y_014:55 inv_1_Y_014:56 722.744589
57 inv_1_Y_014:56 inv_1_Y_014:57 722.744589
58 inv_1_Y_014:57 inv_1_Y_014:58 722.744589
59 inv_1_Y_014:58 inv_1_Y_014:59 722.744589
60 inv_1_Y_014:59 inv_1_Y_014:60 722.744589
61 inv_1_Y_014:60 inv_1_Y_014:61 722.744589
62 inv_1_Y_014:61 inv_1_Y_014:62 722.744589
63 inv_1_Y_014:62 inv_1_Y_014:63 722.744589
64 inv_1_Y_014:63 inv_1_Y_014:64 722.744589
65 inv_1_Y_014:64 inv_1_Y_014:65 722.744589
66 inv_1_Y_014:65 inv_1_Y_014:66 722.744589
67 inv_1_Y_014:66 inv_1_Y_014:67 722.744589
68 inv_1_Y_014:67 inv_1_Y_014:68 722.744589
69 inv_1_Y_014:68 inv_1_Y_014:69 722.744589
70 inv_1_Y_014:69 inv_1_Y_014:70 722.744589
71 inv_1_Y_014:70 inv_1_Y_014:71 722.744589
72 inv_1_Y_014:71 inv_1_Y_014:72 722.744589
73 inv_1_Y_014:72 u1:C 0
74 inv_1_Y_014:48 inv_1_Y_014:73 738.122133
75 inv_1_Y_014:73 inv_1_Y_014:74 738.122133
76 inv_1_Y_014:74 inv_1_Y_014:75 738.122133
77 inv_1_Y_014:75 inv_1_Y_014:76 738.122133
78 inv_1_Y_014:76 inv_1_Y_014:77 738.122133
79 inv_1_Y_014:77 inv_1_Y_014:78 738.122133
80 inv_1_Y_014:78 inv_1_Y_014:79 738.122133
81 inv_1_Y_014:79 inv_1_Y_014:80 738.122133
82 inv_1_Y_014:80 inv_1_Y_014:81 738.122133
83 inv_1_Y_014:81 inv_1_Y_014:82 738.122133
84 inv_1_Y_014:82 inv_1_Y_014:83 738.122133
85 inv_1_Y_014:83 inv_1_Y_014:84 738.122133
86 inv_1_Y_014:84 inv_1_Y_014:85 738.122133
87 inv_1_Y_014:85 inv_1_Y_014:86 738.122133
88 inv_1_Y_014:86 inv_1_Y_014:87 738.122133
89 inv_1_Y_014:87 inv_1_Y_014:88 738.122133
90 inv_1_Y_014:88 inv_1_Y_014:89 738.122133
91 inv_1_Y_014:89 inv_1_Y_014:90 738.122133
92 inv_1_Y_014:90 inv_1_Y_014:91 738.122133
93 inv_1_Y_014:91 inv_1_Y_014:92 738.122133
94 inv_1_Y_014:92 inv_1_Y_014:93 738.122133
95 inv_1_Y_014:93 inv_1_Y_014:94 738.122133
96 inv_1_Y_014:94 inv_1_Y_014:95 738.122133
97 inv_1_Y_014:95 inv_1_Y_014:96 738.122133
98 inv_1_Y_014:96 inv_1_Y_014:97 738.122133
99 inv_1_Y_014:97 inv_1_Y_014:98 738.122133
100 inv_1_Y_014:98 inv_1_Y_014:99 738.122133
101 inv_1_Y_014:99 inv_1_Y_014:100 738.122133
102 inv_1_Y_014:100 inv_1_Y_014:101 738.122133
103 inv_1_Y_014:101 inv_1_Y_014:102 738.122133
104 inv_1_Y_014:102 inv_1_Y_014:103 738.122133
105 inv_1_Y_014:103 inv_1_Y_014:104 738.122133
106 inv_1_Y_014:104 inv_1_Y_014:105 738.122133
107 inv_1_Y_014:105 inv_1_Y_014:106 738.122133
108 inv_1_Y_014:106 inv_1_Y_014:107 738.122133
109 inv_1_Y_014:107 inv_1_Y_014:108 738.122133
110 inv_1_Y_014:108 inv_1_Y_014:109 738.122133
111 inv_1_Y_014:109 inv_1_Y_014:110 738.122133
112 inv_1_Y_014:110 inv_1_Y_014:111 738.122133
113 inv_1_Y_014:111 inv_1_Y_014:112 738.122133
114 inv_1_Y_014:112 inv_1_Y_014:113 738.122133
115 inv_1_Y_014:113 inv_1_Y_014:114 738.122133
116 inv_1_Y_014:114 inv_1_Y_014:115 738.122133
117 inv_1_Y_014:115 inv_1_Y_014:116 738.122133
118 inv_1_Y_014:116 inv_1_Y_014:117 738.122133
119 inv_1_Y_014:117 inv_1_Y_014:118 738.122133
120 inv_1_Y_014:118 inv_1_Y_014:119 738.122133
121 inv_1_Y_014:119 inv_1_Y_014:120 722.744589
122 inv_1_Y_014:120 inv_1_Y_014:121 722.744589
123 inv_1_Y_014:121 inv_1_Y_014:122 722.744589
124 inv_1_Y_014:122 inv_1_Y_014:123 722.744589
125 inv_1_Y_014:123 inv_1_Y_014:124 722.744589
126 inv_1_Y_014:124 inv_1_Y_014:125 722.744589
127 inv_1_Y_014:125 inv_1_Y_014:126 722.744589
128 inv_1_Y_014:126 inv_1_Y_014:127 722.744589
129 inv_1_Y_014:127 inv_1_Y_014:128 722.744589
130 inv_1_Y_014:128 inv_1_Y_014:129 722.744589
131 inv_1_Y_014:129 inv_1_Y_014:130 722.744589
132 inv_1_Y_014:130 inv_1_Y_014:131 722.744589
133 inv_1_Y_014:131 inv_1_Y_014:132 722.744589
134 inv_1_Y_014:132 inv_1_Y_014:133 722.744589
135 inv_1_Y_014:133 inv_1_Y_014:134 722.744589
136 inv_1_Y_014:134 inv_1_Y_014:135 722.744589
137 inv_1_Y_014:135 inv_1_Y_014:136 722.744589
138 inv_1_Y_014:136 inv_1_Y_014:137 722.744589
139 inv_1_Y_014:137 inv_1_Y_014:138 722.744589
140 inv_1_Y_014:138 inv_1_Y_014:139 722.744589
141 inv_1_Y_014:139 inv_1_Y_014:140 722.744589
142 inv_1_Y_014:140 inv_1_Y_014:141 722.744589
143 inv_1_Y_014:141 inv_1_Y_014:142 722.744589
144 inv_1_Y_014:142 inv_1_Y_014:143 722.744589
145 inv_1_Y_014:143 u2:A 0
*END
