// Written by abceff nets -seed 1
// Case net inv_1_Y_009: inv_1 Y driving a star of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "inv_1_Y_009"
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

*D_NET inv_1_Y_009 113.473628
*CONN
*I u0:Y O *D sky130_fd_sc_hd__inv_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 inv_1_Y_009:1 0.872874061
2 inv_1_Y_009:2 0.872874061
3 inv_1_Y_009:3 0.872874061
4 inv_1_Y_009:4 0.872874061
5 inv_1_Y_009:5 0.872874061
6 inv_1_Y_009:6 0.872874061
7 inv_1_Y_009:7 0.872874061
8 inv_1_Y_009:8 0.872874061
9 inv_1_Y_009:9 0.872874061
10 inv_1_Y_009:10 0.872874061
11 inv_1_Y_009:11 0.872874061
12 inv_1_Y_009:12 0.872874061
13 inv_1_Y_009:13 0.872874061
14 inv_1_Y_009:14 0.872874061
15 inv_1_Y_009:15 0.872874061
16 inv_1_Y_009:16 0.872874061
17 inv_1_Y_009:17 0.872874061
18 inv_1_Y_009:18 0.872874061
19 inv_1_Y_009:19 0.872874061
20 inv_1_Y_009:20 0.872874061
21 inv_1_Y_009:21 0.872874061
22 inv_1_Y_009:22 0.872874061
23 inv_1_Y_009:23 0.872874061
24 inv_1_Y_009:24 0.872874061
25 inv_1_Y_009:25 0.872874061
26 inv_1_Y_009:26 0.872874061
27 inv_1_Y_009:27 0.872874061
28 inv_1_Y_009:28 0.872874061
29 inv_1_Y_009:29 0.872874061
30 inv_1_Y_009:30 0.872874061
31 inv_1_Y_009:31 0.872874061
32 inv_1_Y_009:32 0.872874061
33 inv_1_Y_009:33 0.872874061
34 inv_1_Y_009:34 0.872874061
35 inv_1_Y_009:35 0.872874061
36 inv_1_Y_009:36 0.872874061
37 inv_1_Y_009:37 0.872874061
38 inv_1_Y_009:38 0.872874061
39 inv_1_Y_009:39 0.872874061
40 inv_1_Y_009:40 0.872874061
41 inv_1_Y_009:41 0.872874061
42 inv_1_Y_009:42 0.872874061
43 inv_1_Y_009:43 0.872874061
44 inv_1_Y_009:44 0.872874061
45 inv_1_Y_009:45 0.872874061
46 inv_1_Y_009:46 0.872874061
47 inv_1_Y_009:47 0.872874061
48 inv_1_Y_009:48 0.872874061
49 inv_1_Y_009:49 0.872874061
50 inv_1_Y_009:50 0.872874061
51 inv_1_Y_009:51 0.872874061
52 inv_1_Y_009:52 0.872874061
53 inv_1_Y_009:53 0.872874061
54 inv_1_Y_009:54 0.872874061
55 inv_1_Y_009:55 0.872874061
56 inv_1_Y_009:56 0.872874061
57 inv_1_Y_009:57 0.872874061
58 inv_1_Y_009:58 0.872874061
59 inv_1_Y_009:59 0.872874061
60 inv_1_Y_009:60 0.872874061
61 inv_1_Y_009:61 0.872874061
62 inv_1_Y_009:62 0.872874061
63 inv_1_Y_009:63 0.872874061
64 inv_1_Y_009:64 0.872874061
65 inv_1_Y_009:65 0.872874061
66 inv_1_Y_009:66 0.436437031
67 inv_1_Y_009:67 0.872874061
68 inv_1_Y_009:68 0.872874061
69 inv_1_Y_009:69 0.872874061
70 inv_1_Y_009:70 0.872874061
71 inv_1_Y_009:71 0.872874061
72 inv_1_Y_009:72 0.872874061
73 inv_1_Y_009:73 0.872874061
74 inv_1_Y_009:74 0.872874061
75 inv_1_Y_009:75 0.872874061
76 inv_1_Y_009:76 0.872874061
77 inv_1_Y_009:77 0.872874061
78 inv_1_Y_009:78 0.872874061
79 inv_1_Y_009:79 0.872874061
80 inv_1_Y_009:80 0.872874061
81 inv_1_Y_009:81 0.872874061
82 inv_1_Y_009:82 0.872874061
83 inv_1_Y_009:83 0.872874061
84 inv_1_Y_009:84 0.872874061
85 inv_1_Y_009:85 0.872874061
86 inv_1_Y_009:86 0.872874061
87 inv_1_Y_009:87 0.872874061
88 inv_1_Y_009:88 0.872874061
89 inv_1_Y_009:89 0.872874061
90 inv_1_Y_009:90 0.872874061
91 inv_1_Y_009:91 0.872874061
92 inv_1_Y_009:92 0.872874061
93 inv_1_Y_009:93 0.872874061
94 inv_1_Y_009:94 0.872874061
95 inv_1_Y_009:95 0.872874061
96 inv_1_Y_009:96 0.872874061
97 inv_1_Y_009:97 0.872874061
98 inv_1_Y_009:98 0.872874061
99 inv_1_Y_009:99 0.872874061
100 inv_1_Y_009:100 0.872874061
101 inv_1_Y_009:101 0.872874061
102 inv_1_Y_009:102 0.872874061
103 inv_1_Y_009:103 0.872874061
104 inv_1_Y_009:104 0.872874061
105 inv_1_Y_009:105 0.872874061
106 inv_1_Y_009:106 0.872874061
107 inv_1_Y_009:107 0.872874061
108 inv_1_Y_009:108 0.872874061
109 inv_1_Y_009:109 0.872874061
110 inv_1_Y_009:110 0.872874061
111 inv_1_Y_009:111 0.872874061
112 inv_1_Y_009:112 0.872874061
113 inv_1_Y_009:113 0.872874061
114 inv_1_Y_009:114 0.872874061
115 inv_1_Y_009:115 0.872874061
116 inv_1_Y_009:116 0.872874061
117 inv_1_Y_009:117 0.872874061
118 inv_1_Y_009:118 0.872874061
119 inv_1_Y_009:119 0.872874061
120 inv_1_Y_009:120 0.872874061
121 inv_1_Y_009:121 0.872874061
122 inv_1_Y_009:122 0.872874061
123 inv_1_Y_009:123 0.872874061
124 inv_1_Y_009:124 0.872874061
125 inv_1_Y_009:125 0.872874061
126 inv_1_Y_009:126 0.872874061
127 inv_1_Y_009:127 0.872874061
128 inv_1_Y_009:128 0.872874061
129 inv_1_Y_009:129 0.872874061
130 inv_1_Y_009:130 0.872874061
131 inv_1_Y_009:131 0.436437031
*RES
1 u0:Y inv_1_Y_009:1 0
2 inv_1_Y_009:1 inv_1_Y_009:2 749.555104
3 inv_1_Y_009:2 inv_1_Y_009:3 749.555104
4 inv_1_Y_009:3 inv_1_Y_009:4 749.555104
5 inv_1_Y_009:4 inv_1_Y_009:5 749.555104
6 inv_1_Y_009:5 inv_1_Y_009:6 749.555104
7 inv_1_Y_009:6 inv_1_Y_009:7 749.555104
8 inv_1_Y_009:7 inv_1_Y_009:8 749.555104
9 inv_1_Y_009:8 inv_1_Y_009:9 749.555104
10 inv_1_Y_009:9 inv_1_Y_009:10 749.555104
11 inv_1_Y_009:10 inv_1_Y_009:11 749.555104
12 inv_1_Y_009:11 inv_1_Y_009:12 749.555104
13 inv_1_Y_009:12 inv_1_Y_009:13 749.555104
14 inv_1_Y_009:13 inv_1_Y_009:14 749.555104
15 inv_1_Y_009:14 inv_1_Y_009:15 749.555104
16 inv_1_Y_009:15 inv_1_Y_009:16 749.555104
17 inv_1_Y_009:16 inv_1_Y_009:17 749.555104
18 inv_1_Y_009:17 inv_1_Y_009:18 749.555104
19 inv_1_Y_009:18 inv_1_Y_009:19 749.555104
20 inv_1_Y_009:19 inv_1_Y_009:20 749.555104
21 inv_1_Y_009:20 inv_1_Y_009:21 749.555104
22 inv_1_Y_009:21 inv_1_Y_009:22 749.555104
23 inv_1_Y_009:22 inv_1_Y_009:23 749.555104
24 inv_1_Y_009:23 inv_1_Y_009:24 749.555104
25 inv_1_Y_009:24 inv_1_Y_009:25 749.555104
26 inv_1_Y_009:25 inv_1_Y_009:26 749.555104
27 inv_1_Y_009:26 inv_1_Y_009:27 749.555104
28 inv_1_Y_009:27 inv_1_Y_009:28 749.555104
29 inv_1_Y_009:28 inv_1_Y_009:29 749.555104
30 inv_1_Y_009:29 inv_1_Y_009:30 749.555104
31 inv_1_Y_009:30 inv_1_Y_009:31 749.555104
32 inv_1_Y_009:31 inv_1_Y_009:32 749.555104
33 inv_1_Y_009:32 inv_1_Y_009:33 749.555104
34 inv_1_Y_009:33 inv_1_Y_009:34 749.555104
35 inv_1_Y_009:34 inv_1_Y_009:35 749.555104
36 inv_1_Y_009:35 inv_1_Y_009:36 749.555104
37 inv_1_Y_009:36 inv_1_Y_009:37 749.555104
38 inv_1_Y_009:37 inv_1_Y_009:38 749.555104
39 inv_1_Y_009:38 inv_1_Y_009:39 749.555104
40 inv_1_Y_009:39 inv_1_Y_009:40 749.555104
41 inv_1_Y_009:40 inv_1_Y_009:41 749.555104
42 inv_1_Y_009:41 inv_1_Y_009:42 749.555104
43 inv_1_Y_009:42 inv_1_Y_009:43 749.555104
44 inv_1_Y_009:43 inv_1_Y_009:44 749.555104
45 inv_1_Y_009:44 inv_1_Y_009:45 749.555104
46 inv_1_Y_009:45 inv_1_Y_009:46 749.555104
47 inv_1_Y_009:46 inv_1_Y_009:47 749.555104
48 inv_1_Y_009:47 inv_1_Y_009:48 749.555104
49 inv_1_Y_009:48 inv_1_Y_009:49 749.555104
50 inv_1_Y_009:49 inv_1_Y_009:50 749.555104
51 inv_1_Y_009:50 inv_1_Y_009:51 749.555104
52 inv_1_Y_009:51 inv_1_Y_009:52 749.555104
53 inv_1_Y_009:52 inv_1_Y_009:53 749.555104
54 inv_1_Y_009:53 inv_1_Y_009:54 749.555104
55 inv_1_Y_009:54 inv_1_Y_009:55 749.555104
56 inv_1_Y_009:55 inv_1_Y_009:56 749.555104
57 inv_1_Y_009:56 inv_1_Y_009:57 749.555104
58 inv_1_Y_009:57 inv_1_Y_009:58 749.555104
59 inv_1_Y_009:58 inv_1_Y_009:59 749.555104
60 inv_1_Y_009:59 inv_1_Y_009:60 749.555104
61 inv_1_Y_009:60 inv_1_Y_009:61 749.555104
62 inv_1_Y_009:61 inv_1_Y_009:62 749.555104
63 inv_1_Y_009:62 inv_1_Y_009:63 749.555104
64 inv_1_Y_009:63 inv_1_Y_009:64 749.555104
65 inv_1_Y_009:64 inv_1_Y_009:65 749.555104
66 inv_1_Y_009:65 inv_1_Y_009:66 749.555104
67 inv_1_Y_009:66 u1:B 0
68 inv_1_Y_009:1 inv_1_Y_009:67 749.555104
69 inv_1_Y_009:67 inv_1_Y_009:68 749.555104
70 inv_1_Y_009:68 inv_1_Y_009:69 749.555104
71 inv_1_Y_009:69 inv_1_Y_009:70 749.555104
72 inv_1_Y_009:70 inv_1_Y_009:71 749.555104
73 inv_1_Y_009:71 inv_1_Y_009:72 749.555104
74 inv_1_Y_009:72 inv_1_Y_009:73 749.555104
75 inv_1_Y_009:73 inv_1_Y_009:74 749.555104
76 inv_1_Y_009:74 inv_1_Y_009:75 749.555104
77 inv_1_Y_009:75 inv_1_Y_009:76 749.555104
78 inv_1_Y_009:76 inv_1_Y_009:77 749.555104
79 inv_1_Y_009:77 inv_1_Y_009:78 749.555104
80 inv_1_Y_009:78 inv_1_Y_009:79 749.555104
81 inv_1_Y_009:79 inv_1_Y_009:80 749.555104
82 inv_1_Y_009:80 inv_1_Y_009:81 749.555104
83 inv_1_Y_009:81 inv_1_Y_009:82 749.555104
84 inv_1_Y_009:82 inv_1_Y_009:83 749.555104
85 inv_1_Y_009:83 inv_1_Y_009:84 749.555104
86 inv_1_Y_009:84 inv_1_Y_009:85 749.555104
87 inv_1_Y_009:85 inv_1_Y_009:86 749.555104
88 inv_1_Y_009:86 inv_1_Y_009:87 749.555104
89 inv_1_Y_009:87 inv_1_Y_009:88 749.555104
90 inv_1_Y_009:88 inv_1_Y_009:89 749.555104
91 inv_1_Y_009:89 inv_1_Y_009:90 749.555104
92 inv_1_Y_009:90 inv_1_Y_009:91 749.555104
93 inv_1_Y_009:91 inv_1_Y_009:92 749.555104
94 inv_1_Y_009:92 inv_1_Y_009:93 749.555104
95 inv_1_Y_009:93 inv_1_Y_009:94 749.555104
96 inv_1_Y_009:94 inv_1_Y_009:95 749.555104
97 inv_1_Y_009:95 inv_1_Y_009:96 749.555104
98 inv_1_Y_009:96 inv_1_Y_009:97 749.555104
99 inv_1_Y_009:97 inv_1_Y_009:98 749.555104
100 inv_1_Y_009:98 inv_1_Y_009:99 749.555104
101 inv_1_Y_009:99 inv_1_Y_009:100 749.555104
102 inv_1_Y_009:100 inv_1_Y_009:101 749.555104
103 inv_1_Y_009:101 inv_1_Y_009:102 749.555104
104 inv_1_Y_009:102 inv_1_Y_009:103 749.555104
105 inv_1_Y_009:103 inv_1_Y_009:104 749.555104
106 inv_1_Y_009:104 inv_1_Y_009:105 749.555104
107 inv_1_Y_009:105 inv_1_Y_009:106 749.555104
108 inv_1_Y_009:106 inv_1_Y_009:107 749.555104
109 inv_1_Y_009:107 inv_1_Y_009:108 749.555104
110 inv_1_Y_009:108 inv_1_Y_009:109 749.555104
111 inv_1_Y_009:109 inv_1_Y_009:110 749.555104
112 inv_1_Y_009:110 inv_1_Y_009:111 749.555104
113 inv_1_Y_009:111 inv_1_Y_009:112 749.555104
114 inv_1_Y_009:112 inv_1_Y_009:113 749.555104
115 inv_1_Y_009:113 inv_1_Y_009:114 749.555104
116 inv_1_Y_009:114 inv_1_Y_009:115 749.555104
117 inv_1_Y_009:115 inv_1_Y_009:116 749.555104
118 inv_1_Y_009:116 inv_1_Y_009:117 749.555104
119 inv_1_Y_009:117 inv_1_Y_009:118 749.555104
120 inv_1_Y_009:118 inv_1_Y_009:119 749.555104
121 inv_1_Y_009:119 inv_1_Y_009:120 749.555104
122 inv_1_Y_009:120 inv_1_Y_009:121 749.555104
123 inv_1_Y_009:121 inv_1_Y_009:122 749.555104
124 inv_1_Y_009:122 inv_1_Y_009:123 749.555104
125 inv_1_Y_009:123 inv_1_Y_009:124 749.555104
126 inv_1_Y_009:124 inv_1_Y_009:125 749.555104
127 inv_1_Y_009:125 inv_1_Y_009:126 749.555104
128 inv_1_Y_009:126 inv_1_Y_009:127 749.555104
129 inv_1_Y_009:127 inv_1_Y_009:128 749.555104
130 inv_1_Y_009:128 inv_1_Y_009:129 749.555104
131 inv_1_Y_009:129 inv_1_Y_009:130 749.555104
132 inv_1_Y_009:130 inv_1_Y_009:131 749.555104
133 inv_1_Y_009:131 u2:B 0
*END
