// Written by abceff nets -seed 1
// Case net mux2i_4_Y_034: mux2i_4 Y driving a htree of fanout 2 in met1
*SPEF "IEEE 1481-1998"
*DESIGN "mux2i_4_Y_034"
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

*D_NET mux2i_4_Y_034 106.853059
*CONN
*I u0:Y O *D sky130_fd_sc_hd__mux2i_4
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 mux2i_4_Y_034:1 0.417394762
2 mux2i_4_Y_034:2 0.834789524
3 mux2i_4_Y_034:3 0.834789524
4 mux2i_4_Y_034:4 0.834789524
5 mux2i_4_Y_034:5 0.834789524
6 mux2i_4_Y_034:6 0.834789524
7 mux2i_4_Y_034:7 0.834789524
8 mux2i_4_Y_034:8 0.834789524
9 mux2i_4_Y_034:9 0.834789524
10 mux2i_4_Y_034:10 0.834789524
11 mux2i_4_Y_034:11 0.834789524
12 mux2i_4_Y_034:12 0.834789524
13 mux2i_4_Y_034:13 0.834789524
14 mux2i_4_Y_034:14 0.834789524
15 mux2i_4_Y_034:15 0.834789524
16 mux2i_4_Y_034:16 0.834789524
17 mux2i_4_Y_034:17 0.834789524
18 mux2i_4_Y_034:18 0.834789524
19 mux2i_4_Y_034:19 0.834789524
20 mux2i_4_Y_034:20 0.834789524
21 mux2i_4_Y_034:21 0.834789524
22 mux2i_4_Y_034:22 0.834789524
23 mux2i_4_Y_034:23 0.834789524
24 mux2i_4_Y_034:24 0.834789524
25 mux2i_4_Y_034:25 0.834789524
26 mux2i_4_Y_034:26 0.834789524
27 mux2i_4_Y_034:27 0.834789524
28 mux2i_4_Y_034:28 0.834789524
29 mux2i_4_Y_034:29 0.834789524
30 mux2i_4_Y_034:30 0.834789524
31 mux2i_4_Y_034:31 0.834789524
32 mux2i_4_Y_034:32 0.834789524
33 mux2i_4_Y_034:33 0.834789524
34 mux2i_4_Y_034:34 0.834789524
35 mux2i_4_Y_034:35 0.834789524
36 mux2i_4_Y_034:36 0.834789524
37 mux2i_4_Y_034:37 0.834789524
38 mux2i_4_Y_034:38 0.834789524
39 mux2i_4_Y_034:39 0.834789524
40 mux2i_4_Y_034:40 0.834789524
41 mux2i_4_Y_034:41 0.834789524
42 mux2i_4_Y_034:42 0.834789524
43 mux2i_4_Y_034:43 0.834789524
44 mux2i_4_Y_034:44 0.834789524
45 mux2i_4_Y_034:45 0.834789524
46 mux2i_4_Y_034:46 0.834789524
47 mux2i_4_Y_034:47 0.834789524
48 mux2i_4_Y_034:48 0.834789524
49 mux2i_4_Y_034:49 0.834789524
50 mux2i_4_Y_034:50 0.834789524
51 mux2i_4_Y_034:51 0.834789524
52 mux2i_4_Y_034:52 0.834789524
53 mux2i_4_Y_034:53 0.834789524
54 mux2i_4_Y_034:54 0.834789524
55 mux2i_4_Y_034:55 0.834789524
56 mux2i_4_Y_034:56 0.834789524
57 mux2i_4_Y_034:57 0.834789524
58 mux2i_4_Y_034:58 0.834789524
59 mux2i_4_Y_034:59 0.834789524
60 mux2i_4_Y_034:60 0.834789524
61 mux2i_4_Y_034:61 0.834789524
62 mux2i_4_Y_034:62 0.834789524
63 mux2i_4_Y_034:63 0.834789524
64 mux2i_4_Y_034:64 0.834789524
65 mux2i_4_Y_034:65 1.25218429
66 mux2i_4_Y_034:66 0.834789524
67 mux2i_4_Y_034:67 0.834789524
68 mux2i_4_Y_034:68 0.834789524
69 mux2i_4_Y_034:69 0.834789524
70 mux2i_4_Y_034:70 0.834789524
71 mux2i_4_Y_034:71 0.834789524
72 mux2i_4_Y_034:72 0.834789524
73 mux2i_4_Y_034:73 0.834789524
74 mux2i_4_Y_034:74 0.834789524
75 mux2i_4_Y_034:75 0.834789524
76 mux2i_4_Y_034:76 0.834789524
77 mux2i_4_Y_034:77 0.834789524
78 mux2i_4_Y_034:78 0.834789524
79 mux2i_4_Y_034:79 0.834789524
80 mux2i_4_Y_034:80 0.834789524
81 mux2i_4_Y_034:81 0.834789524
82 mux2i_4_Y_034:82 0.834789524
83 mux2i_4_Y_034:83 0.834789524
84 mux2i_4_Y_034:84 0.834789524
85 mux2i_4_Y_034:85 0.834789524
86 mux2i_4_Y_034:86 0.834789524
87 mux2i_4_Y_034:87 0.834789524
88 mux2i_4_Y_034:88 0.834789524
89 mux2i_4_Y_034:89 0.834789524
90 mux2i_4_Y_034:90 0.834789524
91 mux2i_4_Y_034:91 0.834789524
92 mux2i_4_Y_034:92 0.834789524
93 mux2i_4_Y_034:93 0.834789524
94 mux2i_4_Y_034:94 0.834789524
95 mux2i_4_Y_034:95 0.834789524
96 mux2i_4_Y_034:96 0.834789524
97 mux2i_4_Y_034:97 0.417394762
98 mux2i_4_Y_034:98 0.834789524
99 mux2i_4_Y_034:99 0.834789524
100 mux2i_4_Y_034:100 0.834789524
101 mux2i_4_Y_034:101 0.834789524
102 mux2i_4_Y_034:102 0.834789524
103 mux2i_4_Y_034:103 0.834789524
104 mux2i_4_Y_034:104 0.834789524
105 mux2i_4_Y_034:105 0.834789524
106 mux2i_4_Y_034:106 0.834789524
107 mux2i_4_Y_034:107 0.834789524
108 mux2i_4_Y_034:108 0.834789524
109 mux2i_4_Y_034:109 0.834789524
110 mux2i_4_Y_034:110 0.834789524
111 mux2i_4_Y_034:111 0.834789524
112 mux2i_4_Y_034:112 0.834789524
113 mux2i_4_Y_034:113 0.834789524
114 mux2i_4_Y_034:114 0.834789524
115 mux2i_4_Y_034:115 0.834789524
116 mux2i_4_Y_034:116 0.834789524
117 mux2i_4_Y_034:117 0.834789524
118 mux2i_4_Y_034:118 0.834789524
119 mux2i_4_Y_034:119 0.834789524
120 mux2i_4_Y_034:120 0.834789524
121 mux2i_4_Y_034:121 0.834789524
122 mux2i_4_Y_034:122 0.834789524
123 mux2i_4_Y_034:123 0.834789524
124 mux2i_4_Y_034:124 0.834789524
125 mux2i_4_Y_034:125 0.834789524
126 mux2i_4_Y_034:126 0.834789524
127 mux2i_4_Y_034:127 0.834789524
128 mux2i_4_Y_034:128 0.834789524
129 mux2i_4_Y_034:129 0.417394762
*RES
1 u0:Y mux2i_4_Y_034:1 0
2 mux2i_4_Y_034:1 mux2i_4_Y_034:2 8.79539313
3 mux2i_4_Y_034:2 mux2i_4_Y_034:3 8.79539313
4 mux2i_4_Y_034:3 mux2i_4_Y_034:4 8.79539313
5 mux2i_4_Y_034:4 mux2i_4_Y_034:5 8.79539313
6 mux2i_4_Y_034:5 mux2i_4_Y_034:6 8.79539313
7 mux2i_4_Y_034:6 mux2i_4_Y_034:7 8.79539313
8 mux2i_4_Y_034:7 mux2i_4_Y_034:8 8.79539313
9 mux2i_4_Y_034:8 mux2i_4_Y_034:9 8.79539313
10 mux2i_4_Y_034:9 mux2i_4_Y_034:10 8.79539313
11 mux2i_4_Y_034:10 mux2i_4_Y_034:11 8.79539313
12 mux2i_4_Y_034:11 mux2i_4_Y_034:12 8.79539313
13 mux2i_4_Y_034:12 mux2i_4_Y_034:13 8.79539313
14 mux2i_4_Y_034:13 mux2i_4_Y_034:14 8.79539313
15 mux2i_4_Y_034:14 mux2i_4_Y_034:15 8.79539313
16 mux2i_4_Y_034:15 mux2i_4_Y_034:16 8.79539313
17 mux2i_4_Y_034:16 mux2i_4_Y_034:17 8.79539313
18 mux2i_4_Y_034:17 mux2i_4_Y_034:18 8.79539313
19 mux2i_4_Y_034:18 mux2i_4_Y_034:19 8.79539313
20 mux2i_4_Y_034:19 mux2i_4_Y_034:20 8.79539313
21 mux2i_4_Y_034:20 mux2i_4_Y_034:21 8.79539313
22 mux2i_4_Y_034:21 mux2i_4_Y_034:22 8.79539313
23 mux2i_4_Y_034:22 mux2i_4_Y_034:23 8.79539313
24 mux2i_4_Y_034:23 mux2i_4_Y_034:24 8.79539313
25 mux2i_4_Y_034:24 mux2i_4_Y_034:25 8.79539313
26 mux2i_4_Y_034:25 mux2i_4_Y_034:26 8.79539313
27 mux2i_4_Y_034:26 mux2i_4_Y_034:27 8.79539313
28 mux2i_4_Y_034:27 mux2i_4_Y_034:28 8.79539313
29 mux2i_4_Y_034:28 mux2i_4_Y_034:29 8.79539313
30 mux2i_4_Y_034:29 mux2i_4_Y_034:30 8.79539313
31 mux2i_4_Y_034:30 mux2i_4_Y_034:31 8.79539313
32 mux2i_4_Y_034:31 mux2i_4_Y_034:32 8.79539313
33 mux2i_4_Y_034:32 mux2i_4_Y_034:33 8.79539313
34 mux2i_4_Y_034:33 mux2i_4_Y_034:34 8.79539313
35 mux2i_4_Y_034:34 mux2i_4_Y_034:35 8.79539313
36 mux2i_4_Y_034:35 mux2i_4_Y_034:36 8.79539313
37 mux2i_4_Y_034:36 mux2i_4_Y_034:37 8.79539313
38 mux2i_4_Y_034:37 mux2i_4_Y_034:38 8.79539313
39 mux2i_4_Y_034:38 mux2i_4_Y_034:39 8.79539313
40 mux2i_4_Y_034:39 mux2i_4_Y_034:40 8.79539313
41 mux2i_4_Y_034:40 mux2i_4_Y_034:41 8.79539313
42 mux2i_4_Y_034:41 mux2i_4_Y_034:42 8.79539313
43 mux2i_4_Y_034:42 mux2i_4_Y_034:43 8.79539313
44 mux2i_4_Y_034:43 mux2i_4_Y_034:44 8.79539313
45 mux2i_4_Y_034:44 mux2i_4_Y_034:45 8.79539313
46 mux2i_4_Y_034:45 mux2i_4_Y_034:46 8.79539313
47 mux2i_4_Y_034:46 mux2i_4_Y_034:47 8.79539313
48 mux2i_4_Y_034:47 mux2i_4_Y_034:48 8.79539313
49 mux2i_4_Y_034:48 mux2i_4_Y_034:49 8.79539313
50 mux2i_4_Y_034:49 mux2i_4_Y_034:50 8.79539313
51 mux2i_4_Y_034:50 mux2i_4_Y_034:51 8.79539313
52 mux2i_4_Y_034:51 mux2i_4_Y_034:52 8.79539313
53 mux2i_4_Y_034:52 mux2i_4_Y_034:53 8.79539313
54 mux2i_4_Y_034:53 mux2i_4_Y_034:54 8.79539313
55 mux2i_4_Y_034:54 mux2i_4_Y_034:55 8.79539313
56 mux2i_4_Y_034:55 mux2i_4_Y_034:56 8.79539313
57 mux2i_4_Y_034:56 mux2i_4_Y_034:57 8.79539313
58 mux2i_4_Y_034:57 mux2i_4_Y_034:58 8.79539313
59 mux2i_4_Y_034:58 mux2i_4_Y_034:59 8.79539313
60 mux2i_4_Y_034:59 mux2i_4_Y_034:60 8.79539313
61 mux2i_4_Y_034:60 mux2i_4_Y_034:61 8.79539313
62 mux2i_4_Y_034:61 mux2i_4_Y_034:62 8.79539313
63 mux2i_4_Y_034:62 mux2i_4_Y_034:63 8.79539313
64 mux2i_4_Y_034:63 mux2i_4_Y_034:64 8.79539313
65 mux2i_4_Y_034:64 mux2i_4_Y_034:65 8.79539313
66 mux2i_4_Y_034:65 mux2i_4_Y_034:66 8.79539313
67 mux2i_4_Y_034:66 mux2i_4_Y_034:67 8.79539313
68 mux2i_4_Y_034:67 mux2i_4_Y_034:68 8.79539313
69 mux2i_4_Y_034:68 mux2i_4_Y_034:69 8.79539313
70 mux2i_4_Y_034:69 mux2i_4_Y_034:70 8.79539313
71 mux2i_4_Y_034:70 mux2i_4_Y_034:71 8.79539313
72 mux2i_4_Y_034:71 mux2i_4_Y_034:72 8.79539313
73 mux2i_4_Y_034:72 mux2i_4_Y_034:73 8.79539313
74 mux2i_4_Y_034:73 mux2i_4_Y_034:74 8.79539313
75 mux2i_4_Y_034:74 mux2i_4_Y_034:75 8.79539313
76 mux2i_4_Y_034:75 mux2i_4_Y_034:76 8.79539313
77 mux2i_4_Y_034:76 mux2i_4_Y_034:77 8.79539313
78 mux2i_4_Y_034:77 mux2i_4_Y_034:78 8.79539313
79 mux2i_4_Y_034:78 mux2i_4_Y_034:79 8.79539313
80 mux2i_4_Y_034:79 mux2i_4_Y_034:80 8.79539313
81 mux2i_4_Y_034:80 mux2i_4_Y_034:81 8.79539313
82 mux2i_4_Y_034:81 mux2i_4_Y_034:82 8.79539313
83 mux2i_4_Y_034:82 mux2i_4_Y_034:83 8.79539313
84 mux2i_4_Y_034:83 mux2i_4_Y_034:84 8.79539313
85 mux2i_4_Y_034:84 mux2i_4_Y_034:85 8.79539313
86 mux2i_4_Y_034:85 mux2i_4_Y_034:86 8.79539313
87 mux2i_4_Y_034:86 mux2i_4_Y_034:87 8.79539313
88 mux2i_4_Y_034:87 mux2i_4_Y_034:88 8.79539313
89 mux2i_4_Y_034:88 mux2i_4_Y_034:89 8.79539313
90 mux2i_4_Y_034:89 mux2i_4_Y_034:90 8.79539313
91 mux2i_4_Y_034:90 mux2i_4_Y_034:91 8.79539313
92 mux2i_4_Y_034:91 mux2i_4_Y_034:92 8.79539313
93 mux2i_4_Y_034:92 mux2i_4_Y_034:93 8.79539313
94 mux2i_4_Y_034:93 mux2i_4_Y_034:94 8.79539313
95 mux2i_4_Y_034:94 mux2i_4_Y_034:95 8.79539313
96 mux2i_4_Y_034:95 mux2i_4_Y_034:96 8.79539313
97 mux2i_4_Y_034:96 mux2i_4_Y_034:97 8.79539313
98 mux2i_4_Y_034:97 u1:B 0
99 mux2i_4_Y_034:65 mux2i_4_Y_034:98 8.79539313
100 mux2i_4_Y_034:98 mux2i_4_Y_034:99 8.79539313
101 mux2i_4_Y_034:99 mux2i_4_Y_034:100 8.79539313
102 mux2i_4_Y_034:100 mux2i_4_Y_034:101 8.79539313
103 mux2i_4_Y_034:101 mux2i_4_Y_034:102 8.79539313
104 mux2i_4_Y_034:102 mux2i_4_Y_034:103 8.79539313
105 mux2i_4_Y_034:103 mux2i_4_Y_034:104 8.79539313
106 mux2i_4_Y_034:104 mux2i_4_Y_034:105 8.79539313
107 mux2i_4_Y_034:105 mux2i_4_Y_034:106 8.79539313
108 mux2i_4_Y_034:106 mux2i_4_Y_034:107 8.79539313
109 mux2i_4_Y_034:107 mux2i_4_Y_034:108 8.79539313
110 mux2i_4_Y_034:108 mux2i_4_Y_034:109 8.79539313
111 mux2i_4_Y_034:109 mux2i_4_Y_034:110 8.79539313
112 mux2i_4_Y_034:110 mux2i_4_Y_034:111 8.79539313
113 mux2i_4_Y_034:111 mux2i_4_Y_034:112 8.79539313
114 mux2i_4_Y_034:112 mux2i_4_Y_034:113 8.79539313
115 mux2i_4_Y_034:113 mux2i_4_Y_034:114 8.79539313
116 mux2i_4_Y_034:114 mux2i_4_Y_034:115 8.79539313
117 mux2i_4_Y_034:115 mux2i_4_Y_034:116 8.79539313
118 mux2i_4_Y_034:116 mux2i_4_Y_034:117 8.79539313
119 mux2i_4_Y_034:117 mux2i_4_Y_034:118 8.79539313
120 mux2i_4_Y_034:118 mux2i_4_Y_034:119 8.79539313
121 mux2i_4_Y_034:119 mux2i_4_Y_034:120 8.79539313
122 mux2i_4_Y_034:120 mux2i_4_Y_034:121 8.79539313
123 mux2i_4_Y_034:121 mux2i_4_Y_034:122 8.79539313
124 mux2i_4_Y_034:122 mux2i_4_Y_034:123 8.79539313
125 mux2i_4_Y_034:123 mux2i_4_Y_034:124 8.79539313
126 mux2i_4_Y_034:124 mux2i_4_Y_034:125 8.79539313
127 mux2i_4_Y_034:125 mux2i_4_Y_034:126 8.79539313
128 mux2i_4_Y_034:126 mux2i_4_Y_034:127 8.79539313
129 mux2i_4_Y_034:127 mux2i_4_Y_034:128 8.79539313
130 mux2i_4_Y_034:128 mux2i_4_Y_034:129 8.79539313
131 mux2i_4_Y_034:129 u2:A 0
*END
