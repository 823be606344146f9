// Written by abceff nets -seed 1
// Case net inv_1_Y_010: inv_1 Y driving a star of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "inv_1_Y_010"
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

*D_NET inv_1_Y_010 109.408475
*CONN
*I u0:Y O *D sky130_fd_sc_hd__inv_1
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 inv_1_Y_010:1 0.86832123
2 inv_1_Y_010:2 0.86832123
3 inv_1_Y_010:3 0.86832123
4 inv_1_Y_010:4 0.86832123
5 inv_1_Y_010:5 0.86832123
6 inv_1_Y_010:6 0.86832123
7 inv_1_Y_010:7 0.86832123
8 inv_1_Y_010:8 0.86832123
9 inv_1_Y_010:9 0.86832123
10 inv_1_Y_010:10 0.86832123
11 inv_1_Y_010:11 0.86832123
12 inv_1_Y_010:12 0.86832123
13 inv_1_Y_010:13 0.86832123
14 inv_1_Y_010:14 0.86832123
15 inv_1_Y_010:15 0.86832123
16 inv_1_Y_010:16 0.86832123
17 inv_1_Y_010:17 0.86832123
18 inv_1_Y_010:18 0.86832123
19 inv_1_Y_010:19 0.86832123
20 inv_1_Y_010:20 0.86832123
21 inv_1_Y_010:21 0.86832123
22 inv_1_Y_010:22 0.86832123
23 inv_1_Y_010:23 0.86832123
24 inv_1_Y_010:24 0.86832123
25 inv_1_Y_010:25 0.86832123
26 inv_1_Y_010:26 0.86832123
27 inv_1_Y_010:27 0.86832123
28 inv_1_Y_010:28 0.86832123
29 inv_1_Y_010:29 0.86832123
30 inv_1_Y_010:30 0.86832123
31 inv_1_Y_010:31 0.86832123
32 inv_1_Y_010:32 0.86832123
33 inv_1_Y_010:33 0.86832123
34 inv_1_Y_010:34 0.86832123
35 inv_1_Y_010:35 0.86832123
36 inv_1_Y_010:36 0.86832123
37 inv_1_Y_010:37 0.86832123
38 inv_1_Y_010:38 0.86832123
39 inv_1_Y_010:39 0.86832123
40 inv_1_Y_010:40 0.86832123
41 inv_1_Y_010:41 0.86832123
42 inv_1_Y_010:42 0.86832123
43 inv_1_Y_010:43 0.86832123
44 inv_1_Y_010:44 0.86832123
45 inv_1_Y_010:45 0.86832123
46 inv_1_Y_010:46 0.86832123
47 inv_1_Y_010:47 0.86832123
48 inv_1_Y_010:48 0.86832123
49 inv_1_Y_010:49 0.86832123
50 inv_1_Y_010:50 0.86832123
51 inv_1_Y_010:51 0.86832123
52 inv_1_Y_010:52 0.86832123
53 inv_1_Y_010:53 0.86832123
54 inv_1_Y_010:54 0.86832123
55 inv_1_Y_010:55 0.86832123
56 inv_1_Y_010:56 0.86832123
57 inv_1_Y_010:57 0.86832123
58 inv_1_Y_010:58 0.86832123
59 inv_1_Y_010:59 0.86832123
60 inv_1_Y_010:60 0.86832123
61 inv_1_Y_010:61 0.86832123
62 inv_1_Y_010:62 0.86832123
63 inv_1_Y_010:63 0.86832123
64 inv_1_Y_010:64 0.434160615
65 inv_1_Y_010:65 0.86832123
66 inv_1_Y_010:66 0.86832123
67 inv_1_Y_010:67 0.86832123
68 inv_1_Y_010:68 0.86832123
69 inv_1_Y_010:69 0.86832123
70 inv_1_Y_010:70 0.86832123
71 inv_1_Y_010:71 0.86832123
72 inv_1_Y_010:72 0.86832123
73 inv_1_Y_010:73 0.86832123
74 inv_1_Y_010:74 0.86832123
75 inv_1_Y_010:75 0.86832123
76 inv_1_Y_010:76 0.86832123
77 inv_1_Y_010:77 0.86832123
78 inv_1_Y_010:78 0.86832123
79 inv_1_Y_010:79 0.86832123
80 inv_1_Y_010:80 0.86832123
81 inv_1_Y_010:81 0.86832123
82 inv_1_Y_010:82 0.86832123
83 inv_1_Y_010:83 0.86832123
84 inv_1_Y_010:84 0.86832123
85 inv_1_Y_010:85 0.86832123
86 inv_1_Y_010:86 0.86832123
87 inv_1_Y_010:87 0.86832123
88 inv_1_Y_010:88 0.86832123
89 inv_1_Y_010:89 0.86832123
90 inv_1_Y_010:90 0.86832123
91 inv_1_Y_010:91 0.86832123
92 inv_1_Y_010:92 0.86832123
93 inv_1_Y_010:93 0.86832123
94 inv_1_Y_010:94 0.86832123
95 inv_1_Y_010:95 0.86832123
96 inv_1_Y_010:96 0.86832123
97 inv_1_Y_010:97 0.86832123
98 inv_1_Y_010:98 0.86832123
99 inv_1_Y_010:99 0.86832123
100 inv_1_Y_010:100 0.86832123
101 inv_1_Y_010:101 0.86832123
102 inv_1_Y_010:102 0.86832123
103 inv_1_Y_010:103 0.86832123
104 inv_1_Y_010:104 0.86832123
105 inv_1_Y_010:105 0.86832123
106 inv_1_Y_010:106 0.86832123
107 inv_1_Y_010:107 0.86832123
108 inv_1_Y_010:108 0.86832123
109 inv_1_Y_010:109 0.86832123
110 inv_1_Y_010:110 0.86832123
111 inv_1_Y_010:111 0.86832123
112 inv_1_Y_010:112 0.86832123
113 inv_1_Y_010:113 0.86832123
114 inv_1_Y_010:114 0.86832123
115 inv_1_Y_010:115 0.86832123
116 inv_1_Y_010:116 0.86832123
117 inv_1_Y_010:117 0.86832123
118 inv_1_Y_010:118 0.86832123
119 inv_1_Y_010:119 0.86832123
120 inv_1_Y_010:120 0.86832123
121 inv_1_Y_010:121 0.86832123
122 inv_1_Y_010:122 0.86832123
123 inv_1_Y_010:123 0.86832123
124 inv_1_Y_010:124 0.86832123
125 inv_1_Y_010:125 0.86832123
126 inv_1_Y_010:126 0.86832123
127 inv_1_Y_010:127 0.434160615
*RES
1 u0:Y inv_1_Y_010:1 0
2 inv_1_Y_010:1 inv_1_Y_010:2 745.645493
3 inv_1_Y_010:2 inv_1_Y_010:3 745.645493
4 inv_1_Y_010:3 inv_1_Y_010:4 745.645493
5 inv_1_Y_010:4 inv_1_Y_010:5 745.645493
6 inv_1_Y_010:5 inv_1_Y_010:6 745.645493
7 inv_1_Y_010:6 inv_1_Y_010:7 745.645493
8 inv_1_Y_010:7 inv_1_Y_010:8 745.645493
9 inv_1_Y_010:8 inv_1_Y_010:9 745.645493
10 inv_1_Y_010:9 inv_1_Y_010:10 745.645493
11 inv_1_Y_010:10 inv_1_Y_010:11 745.645493
12 inv_1_Y_010:11 inv_1_Y_010:12 745.645493
13 inv_1_Y_010:12 inv_1_Y_010:13 745.645493
14 inv_1_Y_010:13 inv_1_Y_010:14 745.645493
15 inv_1_Y_010:14 inv_1_Y_010:15 745.645493
16 inv_1_Y_010:15 inv_1_Y_010:16 745.645493
17 inv_1_Y_010:16 inv_1_Y_010:17 745.645493
18 inv_1_Y_010:17 inv_1_Y_010:18 745.645493
19 inv_1_Y_010:18 inv_1_Y_010:19 745.645493
20 inv_1_Y_010:19 inv_1_Y_010:20 745.645493
21 inv_1_Y_010:20 inv_1_Y_010:21 745.645493
22 inv_1_Y_010:21 inv_1_Y_010:22 745.645493
23 inv_1_Y_010:22 inv_1_Y_010:23 745.645493
24 inv_1_Y_010:23 inv_1_Y_010:24 745.645493
25 inv_1_Y_010:24 inv_1_Y_010:25 745.645493
26 inv_1_Y_010:25 inv_1_Y_010:26 745.645493
27 inv_1_Y_010:26 inv_1_Y_010:27 745.645493
28 inv_1_Y_010:27 inv_1_Y_010:28 745.645493
29 inv_1_Y_010:28 inv_1_Y_010:29 745.645493
30 inv_1_Y_010:29 inv_1_Y_010:30 745.645493
31 inv_1_Y_010:30 inv_1_Y_010:31 745.645493
32 inv_1_Y_010:31 inv_1_Y_010:32 745.645493
33 inv_1_Y_010:32 inv_1_Y_010:33 745.645493
34 inv_1_Y_010:33 inv_1_Y_010:34 745.645493
35 inv_1_Y_010:34 inv_1_Y_010:35 745.645493
36 inv_1_Y_010:35 inv_1_Y_010:36 745.645493
37 inv_1_Y_010:36 inv_1_Y_010:37 745.645493
38 inv_1_Y_010:37 inv_1_Y_010:38 745.645493
39 inv_1_Y_010:38 inv_1_Y_010:39 745.645493
40 inv_1_Y_010:39 inv_1_Y_010:40 745.645493
41 inv_1_Y_010:40 inv_1_Y_010:41 745.645493
42 inv_1_Y_010:41 inv_1_Y_010:42 745.645493
43 inv_1_Y_010:42 inv_1_Y_010:43 745.645493
44 inv_1_Y_010:43 inv_1_Y_010:44 745.645493
45 inv_1_Y_010:44 inv_1_Y_010:45 745.645493
46 inv_1_Y_010:45 inv_1_Y_010:46 745.645493
47 inv_1_Y_010:46 inv_1_Y_010:47 745.645493
48 inv_1_Y_010:47 inv_1_Y_010:48 745.645493
49 inv_1_Y_010:48 inv_1_Y_010:49 745.645493
50 inv_1_Y_010:49 inv_1_Y_010:50 745.645493
51 inv_1_Y_010:50 inv_1_Y_010:51 745.645493
52 inv_1_Y_010:51 inv_1_Y_010:52 745.645493
53 inv_1_Y_010:52 inv_1_Y_010:53 745.645493
54 inv_1_Y_010:53 inv_1_Y_010:54 745.645493
55 inv_1_Y_010:54 inv_1_Y_010:55 745.645493
56 inv_1_Y_010:55 inv_1_Y_010:56 745.645493
57 inv_1_Y_010:56 inv_1_Y_010:57 745.645493
58 inv_1_Y_010:57 inv_1_Y_010:58 745.645493
59 inv_1_Y_010:58 inv_1_Y_010:59 745.645493
60 inv_1_Y_010:59 inv_1_Y_010:60 745.645493
61 inv_1_Y_010:60 inv_1_Y_010:61 745.645493
62 inv_1_Y_010:61 inv_1_Y_010:62 745.645493
63 inv_1_Y_010:62 inv_1_Y_010:63 745.645493
64 inv_1_Y_010:63 inv_1_Y_010:64 745.645493
65 inv_1_Y_010:64 u1:B 0
66 inv_1_Y_010:1 inv_1_Y_010:65 745.645493
67 inv_1_Y_010:65 inv_1_Y_010:66 745.645493
68 inv_1_Y_010:66 inv_1_Y_010:67 745.645493
69 inv_1_Y_010:67 inv_1_Y_010:68 745.645493
70 inv_1_Y_010:68 inv_1_Y_010:69 745.645493
71 inv_1_Y_010:69 inv_1_Y_010:70 745.645493
72 inv_1_Y_010:70 inv_1_Y_010:71 745.645493
73 inv_1_Y_010:71 inv_1_Y_010:72 745.645493
74 inv_1_Y_010:72 inv_1_Y_010:73 745.645493
75 inv_1_Y_010:73 inv_1_Y_010:74 745.645493
76 inv_1_Y_010:74 inv_1_Y_010:75 745.645493
77 inv_1_Y_010:75 inv_1_Y_010:76 745.645493
78 inv_1_Y_010:76 inv_1_Y_010:77 745.645493
79 inv_1_Y_010:77 inv_1_Y_010:78 745.645493
80 inv_1_Y_010:78 inv_1_Y_010:79 745.645493
81 inv_1_Y_010:79 inv_1_Y_010:80 745.645493
82 inv_1_Y_010:80 inv_1_Y_010:81 745.645493
83 inv_1_Y_010:81 inv_1_Y_010:82 745.645493
84 inv_1_Y_010:82 inv_1_Y_010:83 745.645493
85 inv_1_Y_010:83 inv_1_Y_010:84 745.645493
86 inv_1_Y_010:84 inv_1_Y_010:85 745.645493
87 inv_1_Y_010:85 inv_1_Y_010:86 745.645493
88 inv_1_Y_010:86 inv_1_Y_010:87 745.645493
89 inv_1_Y_010:87 inv_1_Y_010:88 745.645493
90 inv_1_Y_010:88 inv_1_Y_010:89 745.645493
91 inv_1_Y_010:89 inv_1_Y_010:90 745.645493
92 inv_1_Y_010:90 inv_1_Y_010:91 745.645493
93 inv_1_Y_010:91 inv_1_Y_010:92 745.645493
94 inv_1_Y_010:92 inv_1_Y_010:93 745.645493
95 inv_1_Y_010:93 inv_1_Y_010:94 745.645493
96 inv_1_Y_010:94 inv_1_Y_010:95 745.645493
97 inv_1_Y_010:95 inv_1_Y_010:96 745.645493
98 inv_1_Y_010:96 inv_1_Y_010:97 745.645493
99 inv_1_Y_010:97 inv_1_Y_010:98 745.645493
100 inv_1_Y_010:98 inv_1_Y_010:99 745.645493
101 inv_1_Y_010:99 inv_1_Y_010:100 745.645493
102 inv_1_Y_010:100 inv_1_Y_010:101 745.645493
103 inv_1_Y_010:101 inv_1_Y_010:102 745.645493
104 inv_1_Y_010:102 inv_1_Y_010:103 745.645493
105 inv_1_Y_010:103 inv_1_Y_010:104 745.645493
106 inv_1_Y_010:104 inv_1_Y_010:105 745.645493
107 inv_1_Y_010:105 inv_1_Y_010:106 745.645493
108 inv_1_Y_010:106 inv_1_Y_010:107 745.645493
109 inv_1_Y_010:107 inv_1_Y_010:108 745.645493
110 inv_1_Y_010:108 inv_1_Y_010:109 745.645493
111 inv_1_Y_010:109 inv_1_Y_010:110 745.645493
112 inv_1_Y_010:110 inv_1_Y_010:111 745.645493
113 inv_1_Y_010:111 inv_1_Y_010:112 745.645493
114 inv_1_Y_010:112 inv_1_Y_010:113 745.645493
115 inv_1_Y_010:113 inv_1_Y_010:114 745.645493
116 inv_1_Y_010:114 inv_1_Y_010:115 745.645493
117 inv_1_Y_010:115 inv_1_Y_010:116 745.645493
118 inv_1_Y_010:116 inv_1_Y_010:117 745.645493
119 inv_1_Y_010:117 inv_1_Y_010:118 745.645493
120 inv_1_Y_010:118 inv_1_Y_010:119 745.645493
121 inv_1_Y_010:119 inv_1_Y_010:120 745.645493
122 inv_1_Y_010:120 inv_1_Y_010:121 745.645493
123 inv_1_Y_010:121 inv_1_Y_010:122 745.645493
124 inv_1_Y_010:122 inv_1_Y_010:123 745.645493
125 inv_1_Y_010:123 inv_1_Y_010:124 745.645493
126 inv_1_Y_010:124 inv_1_Y_010:125 745.645493
127 inv_1_Y_010:125 inv_1_Y_010:126 745.645493
128 inv_1_Y_010:126 inv_1_Y_010:127 745.645493
129 inv_1_Y_010:127 u2:A 0
*END
