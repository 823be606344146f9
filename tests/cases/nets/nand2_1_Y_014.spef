// Written by abceff nets -seed 1
// Case net nand2_1_Y_014: nand2_1 Y driving a htree of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand2_1_Y_014"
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

*D_NET nand2_1_Y_014 109.370223
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand2_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 nand2_1_Y_014:1 0.434008821
2 nand2_1_Y_014:2 0.868017642
3 nand2_1_Y_014:3 0.868017642
4 nand2_1_Y_014:4 0.868017642
5 nand2_1_Y_014:5 0.868017642
6 nand2_1_Y_014:6 0.868017642
7 nand2_1_Y_014:7 0.868017642
8 nand2_1_Y_014:8 0.868017642
9 nand2_1_Y_014:9 0.868017642
10 nand2_1_Y_014:10 0.868017642
11 nand2_1_Y_014:11 0.868017642
12 nand2_1_Y_014:12 0.868017642
13 nand2_1_Y_014:13 0.868017642
14 nand2_1_Y_014:14 0.868017642
15 nand2_1_Y_014:15 0.868017642
16 nand2_1_Y_014:16 0.868017642
17 nand2_1_Y_014:17 0.868017642
18 nand2_1_Y_014:18 0.868017642
19 nand2_1_Y_014:19 0.868017642
20 nand2_1_Y_014:20 0.868017642
21 nand2_1_Y_014:21 0.868017642
22 nand2_1_Y_014:22 0.868017642
23 nand2_1_Y_014:23 0.868017642
24 nand2_1_Y_014:24 0.868017642
25 nand2_1_Y_014:25 0.868017642
26 nand2_1_Y_014:26 0.868017642
27 nand2_1_Y_014:27 0.868017642
28 nand2_1_Y_014:28 0.868017642
29 nand2_1_Y_014:29 0.868017642
30 nand2_1_Y_014:30 0.868017642
31 nand2_1_Y_014:31 0.868017642
32 nand2_1_Y_014:32 0.868017642
33 nand2_1_Y_014:33 0.868017642
34 nand2_1_Y_014:34 0.868017642
35 nand2_1_Y_014:35 0.868017642
36 nand2_1_Y_014:36 0.868017642
37 nand2_1_Y_014:37 0.868017642
38 nand2_1_Y_014:38 0.868017642
39 nand2_1_Y_014:39 0.868017642
40 nand2_1_Y_014:40 0.868017642
41 nand2_1_Y_014:41 0.868017642
42 nand2_1_Y_014:42 0.868017642
43 nand2_1_Y_014:43 0.868017642
44 nand2_1_Y_014:44 0.868017642
45 nand2_1_Y_014:45 0.868017642
46 nand2_1_Y_014:46 0.868017642
47 nand2_1_Y_014:47 0.868017642
48 nand2_1_Y_014:48 0.868017642
49 nand2_1_Y_014:49 0.868017642
50 nand2_1_Y_014:50 0.868017642
51 nand2_1_Y_014:51 0.868017642
52 nand2_1_Y_014:52 0.868017642
53 nand2_1_Y_014:53 0.868017642
54 nand2_1_Y_014:54 0.868017642
55 nand2_1_Y_014:55 0.868017642
56 nand2_1_Y_014:56 0.868017642
57 nand2_1_Y_014:57 0.868017642
58 nand2_1_Y_014:58 0.868017642
59 nand2_1_Y_014:59 0.868017642
60 nand2_1_Y_014:60 0.868017642
61 nand2_1_Y_014:61 0.868017642
62 nand2_1_Y_014:62 0.868017642
63 nand2_1_Y_014:63 0.868017642
64 nand2_1_Y_014:64 1.28846369
65 nand2_1_Y_014:65 0.854454867
66 nand2_1_Y_014:66 0.854454867
67 nand2_1_Y_014:67 0.854454867
68 nand2_1_Y_014:68 0.854454867
69 nand2_1_Y_014:69 0.854454867
70 nand2_1_Y_014:70 0.854454867
71 nand2_1_Y_014:71 0.854454867
72 nand2_1_Y_014:72 0.854454867
73 nand2_1_Y_014:73 0.854454867
74 nand2_1_Y_014:74 0.854454867
75 nand2_1_Y_014:75 0.854454867
76 nand2_1_Y_014:76 0.854454867
77 nand2_1_Y_014:77 0.854454867
78 nand2_1_Y_014:78 0.854454867
79 nand2_1_Y_014:79 0.854454867
80 nand2_1_Y_014:80 0.854454867
81 nand2_1_Y_014:81 0.854454867
82 nand2_1_Y_014:82 0.854454867
83 nand2_1_Y_014:83 0.854454867
84 nand2_1_Y_014:84 0.854454867
85 nand2_1_Y_014:85 0.854454867
86 nand2_1_Y_014:86 0.854454867
87 nand2_1_Y_014:87 0.854454867
88 nand2_1_Y_014:88 0.854454867
89 nand2_1_Y_014:89 0.854454867
90 nand2_1_Y_014:90 0.854454867
91 nand2_1_Y_014:91 0.854454867
92 nand2_1_Y_014:92 0.854454867
93 nand2_1_Y_014:93 0.854454867
94 nand2_1_Y_014:94 0.854454867
95 nand2_1_Y_014:95 0.854454867
96 nand2_1_Y_014:96 0.427227433
97 nand2_1_Y_014:97 0.854454867
98 nand2_1_Y_014:98 0.854454867
99 nand2_1_Y_014:99 0.854454867
100 nand2_1_Y_014:100 0.854454867
101 nand2_1_Y_014:101 0.854454867
102 nand2_1_Y_014:102 0.854454867
103 nand2_1_Y_014:103 0.854454867
104 nand2_1_Y_014:104 0.854454867
105 nand2_1_Y_014:105 0.854454867
106 nand2_1_Y_014:106 0.854454867
107 nand2_1_Y_014:107 0.854454867
108 nand2_1_Y_014:108 0.854454867
109 nand2_1_Y_014:109 0.854454867
110 nand2_1_Y_014:110 0.854454867
111 nand2_1_Y_014:111 0.854454867
112 nand2_1_Y_014:112 0.854454867
113 nand2_1_Y_014:113 0.854454867
114 nand2_1_Y_014:114 0.854454867
115 nand2_1_Y_014:115 0.854454867
116 nand2_1_Y_014:116 0.854454867
117 nand2_1_Y_014:117 0.854454867
118 nand2_1_Y_014:118 0.854454867
119 nand2_1_Y_014:119 0.854454867
120 nand2_1_Y_014:120 0.854454867
121 nand2_1_Y_014:121 0.854454867
122 nand2_1_Y_014:122 0.854454867
123 nand2_1_Y_014:123 0.854454867
124 nand2_1_Y_014:124 0.854454867
125 nand2_1_Y_014:125 0.854454867
126 nand2_1_Y_014:126 0.854454867
127 nand2_1_Y_014:127 0.854454867
128 nand2_1_Y_014:128 0.427227433
*RES
1 u0:Y nand2_1_Y_014:1 0
2 nand2_1_Y_014:1 nand2_1_Y_014:2 745.384796
3 nand2_1_Y_014:2 nand2_1_Y_014:3 745.384796
4 nand2_1_Y_014:3 nand2_1_Y_014:4 745.384796
5 nand2_1_Y_014:4 nand2_1_Y_014:5 745.384796
6 nand2_1_Y_014:5 nand2_1_Y_014:6 745.384796
7 nand2_1_Y_014:6 nand2_1_Y_014:7 745.384796
8 nand2_1_Y_014:7 nand2_1_Y_014:8 745.384796
9 nand2_1_Y_014:8 nand2_1_Y_014:9 745.384796
10 nand2_1_Y_014:9 nand2_1_Y_014:10 745.384796
11 nand2_1_Y_014:10 nand2_1_Y_014:11 745.384796
12 nand2_1_Y_014:11 nand2_1_Y_014:12 745.384796
13 nand2_1_Y_014:12 nand2_1_Y_014:13 745.384796
14 nand2_1_Y_014:13 nand2_1_Y_014:14 745.384796
15 nand2_1_Y_014:14 nand2_1_Y_014:15 745.384796
16 nand2_1_Y_014:15 nand2_1_Y_014:16 745.384796
17 nand2_1_Y_014:16 nand2_1_Y_014:17 745.384796
18 nand2_1_Y_014:17 nand2_1_Y_014:18 745.384796
19 nand2_1_Y_014:18 nand2_1_Y_014:19 745.384796
20 nand2_1_Y_014:19 nand2_1_Y_014:20 745.384796
21 nand2_1_Y_014:20 nand2_1_Y_014:21 745.384796
22 nand2_1_Y_014:21 nand2_1_Y_014:22 745.384796
23 nand2_1_Y_014:22 nand2_1_Y_014:23 745.384796
24 nand2_1_Y_014:23 nand2_1_Y_014:24 745.384796
25 nand2_1_Y_014:24 nand2_1_Y_014:25 745.384796
26 nand2_1_Y_014:25 nand2_1_Y_014:26 745.384796
27 nand2_1_Y_014:26 nand2_1_Y_014:27 745.384796
28 nand2_1_Y_014:27 nand2_1_Y_014:28 745.384796
29 nand2_1_Y_014:28 nand2_1_Y_014:29 745.384796
30 nand2_1_Y_014:29 nand2_1_Y_014:30 745.384796
31 nand2_1_Y_014:30 nand2_1_Y_014:31 745.384796
32 nand2_1_Y_014:31 nand2_1_Y_014:32 745.384796
33 nand2_1_Y_014:32 nand2_1_Y_014:33 745.384796
34 nand2_1_Y_014:33 nand2_1_Y_014:34 745.384796
35 nand2_1_Y_014:34 nand2_1_Y_014:35 745.384796
36 nand2_1_Y_014:35 nand2_1_Y_014:36 745.384796
37 nand2_1_Y_014:36 nand2_1_Y_014:37 745.384796
38 nand2_1_Y_014:37 nand2_1_Y_014:38 745.384796
39 nand2_1_Y_014:38 nand2_1_Y_014:39 745.384796
40 nand2_1_Y_014:39 nand2_1_Y_014:40 745.384796
41 nand2_1_Y_014:40 nand2_1_Y_014:41 745.384796
42 nand2_1_Y_014:41 nand2_1_Y_014:42 745.384796
43 nand2_1_Y_014:42 nand2_1_Y_014:43 745.384796
44 nand2_1_Y_014:43 nand2_1_Y_014:44 745.384796
45 nand2_1_Y_014:44 nand2_1_Y_014:45 745.384796
46 nand2_1_Y_014:45 nand2_1_Y_014:46 745.384796
47 nand2_1_Y_014:46 nand2_1_Y_014:47 745.384796
48 nand2_1_Y_014:47 nand2_1_Y_014:48 745.384796
49 nand2_1_Y_014:48 nand2_1_Y_014:49 745.384796
50 nand2_1_Y_014:49 nand2_1_Y_014:50 745.384796
51 nand2_1_Y_014:50 nand2_1_Y_014:51 745.384796
52 nand2_1_Y_014:51 nand2_1_Y_014:52 745.384796
53 nand2_1_Y_014:52 nand2_1_Y_014:53 745.384796
54 nand2_1_Y_014:53 nand2_1_Y_014:54 745.384796
55 nand2_1_Y_014:54 nand2_1_Y_014:55 745.384796
56 nand2_1_Y_014:55 nand2_1_Y_014:56 745.384796
57 nand2_1_Y_014:56 nand2_1_Y_014:57 745.384796
58 nand2_1_Y_014:57 nand2_1_Y_014:58 745.384796
59 nand2_1_Y_014:58 nand2_1_Y_014:59 745.384796
60 nand2_1_Y_014:59 nand2_1_Y_014:60 745.384796
61 nand2_1_Y_014:60 nand2_1_Y_014:61 745.384796
62 nand2_1_Y_014:61 nand2_1_Y_014:62 745.384796
63 nand2_1_Y_014:62 nand2_1_Y_014:63 745.384796
64 nand2_1_Y_014:63 nand2_1_Y_014:64 745.384796
65 nand2_1_Y_014:64 nand2_1_Y_014:65 733.738159
66 nand2_1_Y_014:65 nand2_1_Y_014:66 733.738159
67 nand2_1_Y_014:66 nand2_1_Y_014:67 733.738159
68 nand2_1_Y_014:67 nand2_1_Y_014:68 733.738159
69 nand2_1_Y_014:68 nand2_1_Y_014:69 733.738159
70 nand2_1_Y_014:69 nand2_1_Y_014:70 733.738159
71 nand2_1_Y_014:70 nand2_1_Y_014:71 733.738159
72 nand2_1_Y_014:71 nand2_1_Y_014:72 733.738159
73 nand2_1_Y_014:72 nand2_1_Y_014:73 733.738159
74 nand2_1_Y_014:73 nand2_1_Y_014:74 733.738159
75 nand2_1_Y_014:74 nand2_1_Y_014:75 733.738159
76 nand2_1_Y_014:75 nand2_1_Y_014:76 733.738159
77 nand2_1_Y_014:76 nand2_1_Y_014:77 733.738159
78 nand2_1_Y_014:77 nand2_1_Y_014:78 733.738159
79 nand2_1_Y_014:78 nand2_1_Y_014:79 733.738159
80 nand2_1_Y_014:79 nand2_1_Y_014:80 733.738159
81 nand2_1_Y_014:80 nand2_1_Y_014:81 733.738159
82 nand2_1_Y_014:81 nand2_1_Y_014:82 733.738159
83 nand2_1_Y_014:82 nand2_1_Y_014:83 733.738159
84 nand2_1_Y_014:83 nand2_1_Y_014:84 733.738159
85 nand2_1_Y_014:84 nand2_1_Y_014:85 733.738159
86 nand2_1_Y_014:85 nand2_1_Y_014:86 733.738159
87 nand2_1_Y_014:86 nand2_1_Y_014:87 733.738159
88 nand2_1_Y_014:87 nand2_1_Y_014:88 733.738159
89 nand2_1_Y_014:88 nand2_1_Y_014:89 733.738159
90 nand2_1_Y_014:89 nand2_1_Y_014:90 733.738159
91 nand2_1_Y_014:90 nand2_1_Y_014:91 733.738159
92 nand2_1_Y_014:91 nand2_1_Y_014:92 733.738159
93 nand2_1_Y_014:92 nand2_1_Y_014:93 733.738159
94 nand2_1_Y_014:93 nand2_1_Y_014:94 733.738159
95 nand2_1_Y_014:94 nand2_1_Y_014:95 733.738159
96 nand2_1_Y_014:95 nand2_1_Y_014:96 733.738159
97 nand2_1_Y_014:96 u1:A 0
98 nand2_1_Y_014:64 nand2_1_Y_014:97 733.738159
99 nand2_1_Y_014:97 nand2_1_Y_014:98 733.738159
100 nand2_1_Y_014:98 nand2_1_Y_014:99 733.738159
101 nand2_1_Y_014:99 nand2_1_Y_014:100 733.738159
102 nand2_1_Y_014:100 nand2_1_Y_014:101 733.738159
103 nand2_1_Y_014:101 nand2_1_Y_014:102 733.738159
104 nand2_1_Y_014:102 nand2_1_Y_014:103 733.738159
105 nand2_1_Y_014:103 nand2_1_Y_014:104 733.738159
106 nand2_1_Y_014:104 nand2_1_Y_014:105 733.738159
107 nand2_1_Y_014:105 nand2_1_Y_014:106 733.738159
108 nand2_1_Y_014:106 nand2_1_Y_014:107 733.738159
109 nand2_1_Y_014:107 nand2_1_Y_014:108 733.738159
110 nand2_1_Y_014:108 nand2_1_Y_014:109 733.738159
111 nand2_1_Y_014:109 nand2_1_Y_014:110 733.738159
112 nand2_1_Y_014:110 nand2_1_Y_014:111 733.738159
113 nand2_1_Y_014:111 nand2_1_Y_014:112 733.738159
114 nand2_1_Y_014:112 nand2_1_Y_014:113 733.738159
115 nand2_1_Y_014:113 nand2_1_Y_014:114 733.738159
116 nand2_1_Y_014:114 nand2_1_Y_014:115 733.738159
117 nand2_1_Y_014:115 nand2_1_Y_014:116 733.738159
118 nand2_1_Y_014:116 nand2_1_Y_014:117 733.738159
119 nand2_1_Y_014:117 nand2_1_Y_014:118 733.738159
120 nand2_1_Y_014:118 nand2_1_Y_014:119 733.738159
121 nand2_1_Y_014:119 nand2_1_Y_014:120 733.738159
122 nand2_1_Y_014:120 nand2_1_Y_014:121 733.738159
123 nand2_1_Y_014:121 nand2_1_Y_014:122 733.738159
124 nand2_1_Y_014:122 nand2_1_Y_014:123 733.738159
125 nand2_1_Y_014:123 nand2_1_Y_014:124 733.738159
126 nand2_1_Y_014:124 nand2_1_Y_014:125 733.738159
127 nand2_1_Y_014:125 nand2_1_Y_014:126 733.738159
128 nand2_1_Y_014:126 nand2_1_Y_014:127 733.738159
129 nand2_1_Y_014:127 nand2_1_Y_014:128 733.738159
130 nand2_1_Y_014:128 u2:A 0
*END
