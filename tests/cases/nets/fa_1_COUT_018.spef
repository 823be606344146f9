// Written by abceff nets -seed 1
// Case net fa_1_COUT_018: fa_1 COUT driving a chain of fanout 1 in met1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_COUT_018"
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

*D_NET fa_1_COUT_018 109.319369
*CONN
*I u0:COUT O *D sky130_fd_sc_hd__fa_1
*I u1:C I *D sky130_fd_sc_hd__nand3_1
*CAP
1 fa_1_COUT_018:1 0.420459112
2 fa_1_COUT_018:2 0.840918224
3 fa_1_COUT_018:3 0.840918224
4 fa_1_COUT_018:4 0.840918224
5 fa_1_COUT_018:5 0.840918224
6 fa_1_COUT_018:6 0.840918224
7 fa_1_COUT_018:7 0.840918224
8 fa_1_COUT_018:8 0.840918224
9 fa_1_COUT_018:9 0.840918224
10 fa_1_COUT_018:10 0.840918224
11 fa_1_COUT_018:11 0.840918224
12 fa_1_COUT_018:12 0.840918224
13 fa_1_COUT_018:13 0.840918224
14 fa_1_COUT_018:14 0.840918224
15 fa_1_COUT_018:15 0.840918224
16 fa_1_COUT_018:16 0.840918224
17 fa_1_COUT_018:17 0.840918224
18 fa_1_COUT_018:18 0.840918224
19 fa_1_COUT_018:19 0.840918224
20 fa_1_COUT_018:20 0.840918224
21 fa_1_COUT_018:21 0.840918224
22 fa_1_COUT_018:22 0.840918224
23 fa_1_COUT_018:23 0.840918224
24 fa_1_COUT_018:24 0.840918224
25 fa_1_COUT_018:25 0.840918224
26 fa_1_COUT_018:26 0.840918224
27 fa_1_COUT_018:27 0.840918224
28 fa_1_COUT_018:28 0.840918224
29 fa_1_COUT_018:29 0.840918224
30 fa_1_COUT_018:30 0.840918224
31 fa_1_COUT_018:31 0.840918224
32 fa_1_COUT_018:32 0.840918224
33 fa_1_COUT_018:33 0.840918224
34 fa_1_COUT_018:34 0.840918224
35 fa_1_COUT_018:35 0.840918224
36 fa_1_COUT_018:36 0.840918224
37 fa_1_COUT_018:37 0.840918224
38 fa_1_COUT_018:38 0.840918224
39 fa_1_COUT_018:39 0.840918224
40 fa_1_COUT_018:40 0.840918224
41 fa_1_COUT_018:41 0.840918224
42 fa_1_COUT_018:42 0.840918224
43 fa_1_COUT_018:43 0.840918224
44 fa_1_COUT_018:44 0.840918224
45 fa_1_COUT_018:45 0.840918224
46 fa_1_COUT_018:46 0.840918224
47 fa_1_COUT_018:47 0.840918224
48 fa_1_COUT_018:48 0.840918224
49 fa_1_COUT_018:49 0.840918224
50 fa_1_COUT_018:50 0.840918224
51 fa_1_COUT_018:51 0.840918224
52 fa_1_COUT_018:52 0.840918224
53 fa_1_COUT_018:53 0.840918224
54 fa_1_COUT_018:54 0.840918224
55 fa_1_COUT_018:55 0.840918224
56 fa_1_COUT_018:56 0.840918224
57 fa_1_COUT_018:57 0.840918224
58 fa_1_COUT_018:58 0.840918224
59 fa_1_COUT_018:59 0.840918224
60 fa_1_COUT_018:60 0.840918224
61 fa_1_COUT_018:61 0.840918224
62 fa_1_COUT_018:62 0.840918224
63 fa_1_COUT_018:63 0.840918224
64 fa_1_COUT_018:64 0.840918224
65 fa_1_COUT_018:65 0.840918224
66 fa_1_COUT_018:66 0.840918224
67 fa_1_COUT_018:67 0.840918224
68 fa_1_COUT_018:68 0.840918224
69 fa_1_COUT_018:69 0.840918224
70 fa_1_COUT_018:70 0.840918224
71 fa_1_COUT_018:71 0.840918224
72 fa_1_COUT_018:72 0.840918224
73 fa_1_COUT_018:73 0.840918224
74 fa_1_COUT_018:74 0.840918224
75 fa_1_COUT_018:75 0.840918224
76 fa_1_COUT_018:76 0.840918224
77 fa_1_COUT_018:77 0.840918224
78 fa_1_COUT_018:78 0.840918224
79 fa_1_COUT_018:79 0.840918224
80 fa_1_COUT_018:80 0.840918224
81 fa_1_COUT_018:81 0.840918224
82 fa_1_COUT_018:82 0.840918224
83 fa_1_COUT_018:83 0.840918224
84 fa_1_COUT_018:84 0.840918224
85 fa_1_COUT_018:85 0.840918224
86 fa_1_COUT_018:86 0.840918224
87 fa_1_COUT_018:87 0.840918224
88 fa_1_COUT_018:88 0.840918224
89 fa_1_COUT_018:89 0.840918224
90 fa_1_COUT_018:90 0.840918224
91 fa_1_COUT_018:91 0.840918224
92 fa_1_COUT_018:92 0.840918224
93 fa_1_COUT_018:93 0.840918224
94 fa_1_COUT_018:94 0.840918224
95 fa_1_COUT_018:95 0.840918224
96 fa_1_COUT_018:96 0.840918224
97 fa_1_COUT_018:97 0.840918224
98 fa_1_COUT_018:98 0.840918224
99 fa_1_COUT_018:99 0.840918224
100 fa_1_COUT_018:100 0.840918224
101 fa_1_COUT_018:101 0.840918224
102 fa_1_COUT_018:102 0.840918224
103 fa_1_COUT_018:103 0.840918224
104 fa_1_COUT_018:104 0.840918224
105 fa_1_COUT_018:105 0.840918224
106 fa_1_COUT_018:106 0.840918224
107 fa_1_COUT_018:107 0.840918224
108 fa_1_COUT_018:108 0.840918224
109 fa_1_COUT_018:109 0.840918224
110 fa_1_COUT_018:110 0.840918224
111 fa_1_COUT_018:111 0.840918224
112 fa_1_COUT_018:112 0.840918224
113 fa_1_COUT_018:113 0.840918224
114 fa_1_COUT_018:114 0.840918224
115 fa_1_COUT_018:115 0.840918224
116 fa_1_COUT_018:116 0.840918224
117 fa_1_COUT_018:117 0.840918224
118 fa_1_COUT_018:118 0.840918224
119 fa_1_COUT_018:119 0.840918224
120 fa_1_COUT_018:120 0.840918224
121 fa_1_COUT_018:121 0.840918224
122 fa_1_COUT_018:122 0.840918224
123 fa_1_COUT_018:123 0.840918224
124 fa_1_COUT_018:124 0.840918224
125 fa_1_COUT_018:125 0.840918224
126 fa_1_COUT_018:126 0.840918224
127 fa_1_COUT_018:127 0.840918224
128 fa_1_COUT_018:128 0.840918224
129 fa_1_COUT_018:129 0.840918224
130 fa_1_COUT_018:130 0.840918224
131 fa_1_COUT_018:131 0.420459112
*RES
1 u0:COUT fa_1_COUT_018:1 0
2 fa_1_COUT_018:1 fa_1_COUT_018:2 8.85996549
3 fa_1_COUT_018:2 fa_1_COUT_018:3 8.85996549
4 fa_1_COUT_018:3 fa_1_COUT_018:4 8.85996549
5 fa_1_COUT_018:4 fa_1_COUT_018:5 8.85996549
6 fa_1_COUT_018:5 fa_1_COUT_018:6 8.85996549
7 fa_1_COUT_018:6 fa_1_COUT_018:7 8.85996549
8 fa_1_COUT_018:7 fa_1_COUT_018:8 8.85996549
9 fa_1_COUT_018:8 fa_1_COUT_018:9 8.85996549
10 fa_1_COUT_018:9 fa_1_COUT_018:10 8.85996549
11 fa_1_COUT_018:10 fa_1_COUT_018:11 8.85996549
12 fa_1_COUT_018:11 fa_1_COUT_018:12 8.85996549
13 fa_1_COUT_018:12 fa_1_COUT_018:13 8.85996549
14 fa_1_COUT_018:13 fa_1_COUT_018:14 8.85996549
15 fa_1_COUT_018:14 fa_1_COUT_018:15 8.85996549
16 fa_1_COUT_018:15 fa_1_COUT_018:16 8.85996549
17 fa_1_COUT_018:16 fa_1_COUT_018:17 8.85996549
18 fa_1_COUT_018:17 fa_1_COUT_018:18 8.85996549
19 fa_1_COUT_018:18 fa_1_COUT_018:19 8.85996549
20 fa_1_COUT_018:19 fa_1_COUT_018:20 8.85996549
21 fa_1_COUT_018:20 fa_1_COUT_018:21 8.85996549
22 fa_1_COUT_018:21 fa_1_COUT_018:22 8.85996549
23 fa_1_COUT_018:22 fa_1_COUT_018:23 8.85996549
24 fa_1_COUT_018:23 fa_1_COUT_018:24 8.85996549
25 fa_1_COUT_018:24 fa_1_COUT_018:25 8.85996549
26 fa_1_COUT_018:25 fa_1_COUT_018:26 8.85996549
27 fa_1_COUT_018:26 fa_1_COUT_018:27 8.85996549
28 fa_1_COUT_018:27 fa_1_COUT_018:28 8.85996549
29 fa_1_COUT_018:28 fa_1_COUT_018:29 8.85996549
30 fa_1_COUT_018:29 fa_1_COUT_018:30 8.85996549
31 fa_1_COUT_018:30 fa_1_COUT_018:31 8.85996549
32 fa_1_COUT_018:31 fa_1_COUT_018:32 8.85996549
33 fa_1_COUT_018:32 fa_1_COUT_018:33 8.85996549
34 fa_1_COUT_018:33 fa_1_COUT_018:34 8.85996549
35 fa_1_COUT_018:34 fa_1_COUT_018:35 8.85996549
36 fa_1_COUT_018:35 fa_1_COUT_018:36 8.85996549
37 fa_1_COUT_018:36 fa_1_COUT_018:37 8.85996549
38 fa_1_COUT_018:37 fa_1_COUT_018:38 8.85996549
39 fa_1_COUT_018:38 fa_1_COUT_018:39 8.85996549
40 fa_1_COUT_018:39 fa_1_COUT_018:40 8.85996549
41 fa_1_COUT_018:40 fa_1_COUT_018:41 8.85996549
42 fa_1_COUT_018:41 fa_1_COUT_018:42 8.85996549
43 fa_1_COUT_018:42 fa_1_COUT_018:43 8.85996549
44 fa_1_COUT_018:43 fa_1_COUT_018:44 8.85996549
45 fa_1_COUT_018:44 fa_1_COUT_018:45 8.85996549
46 fa_1_COUT_018:45 fa_1_COUT_018:46 8.85996549
47 fa_1_COUT_018:46 fa_1_COUT_018:47 8.85996549
48 fa_1_COUT_018:47 fa_1_COUT_018:48 8.85996549
49 fa_1_COUT_018:48 fa_1_COUT_018:49 8.85996549
50 fa_1_COUT_018:49 fa_1_COUT_018:50 8.85996549
51 fa_1_COUT_018:50 fa_1_COUT_018:51 8.85996549
52 fa_1_COUT_018:51 fa_1_COUT_018:52 8.85996549
53 fa_1_COUT_018:52 fa_1_COUT_018:53 8.85996549
54 fa_1_COUT_018:53 fa_1_COUT_018:54 8.85996549
55 fa_1_COUT_018:54 fa_1_COUT_018:55 8.85996549
56 fa_1_COUT_018:55 fa_1_COUT_018:56 8.85996549
57 fa_1_COUT_018:56 fa_1_COUT_018:57 8.85996549
58 fa_1_COUT_018:57 fa_1_COUT_018:58 8.85996549
59 fa_1_COUT_018:58 fa_1_COUT_018:59 8.85996549
60 fa_1_COUT_018:59 fa_1_COUT_018:60 8.85996549
61 fa_1_COUT_018:60 fa_1_COUT_018:61 8.85996549
62 fa_1_COUT_018:61 fa_1_COUT_018:62 8.85996549
63 fa_1_COUT_018:62 fa_1_COUT_018:63 8.85996549
64 fa_1_COUT_018:63 fa_1_COUT_018:64 8.85996549
65 fa_1_COUT_018:64 fa_1_COUT_018:65 8.85996549
66 fa_1_COUT_018:65 fa_1_COUT_018:66 8.85996549
67 fa_1_COUT_018:66 fa_1_COUT_018:67 8.85996549
68 fa_1_COUT_018:67 fa_1_COUT_018:68 8.85996549
69 fa_1_COUT_018:68 fa_1_COUT_018:69 8.85996549
70 fa_1_COUT_018:69 fa_1_COUT_018:70 8.85996549
71 fa_1_COUT_018:70 fa_1_COUT_018:71 8.85996549
72 fa_1_COUT_018:71 fa_1_COUT_018:72 8.85996549
73 fa_1_COUT_018:72 fa_1_COUT_018:73 8.85996549
74 fa_1_COUT_018:73 fa_1_COUT_018:74 8.85996549
75 fa_1_COUT_018:74 fa_1_COUT_018:75 8.85996549
76 fa_1_COUT_018:75 fa_1_COUT_018:76 8.85996549
77 fa_1_COUT_018:76 fa_1_COUT_018:77 8.85996549
78 fa_1_COUT_018:77 fa_1_COUT_018:78 8.85996549
79 fa_1_COUT_018:78 fa_1_COUT_018:79 8.85996549
80 fa_1_COUT_018:79 fa_1_COUT_018:80 8.85996549
81 fa_1_COUT_018:80 fa_1_COUT_018:81 8.85996549
82 fa_1_COUT_018:81 fa_1_COUT_018:82 8.85996549
83 fa_1_COUT_018:82 fa_1_COUT_018:83 8.85996549
84 fa_1_COUT_018:83 fa_1_COUT_018:84 8.85996549
85 fa_1_COUT_018:84 fa_1_COUT_018:85 8.85996549
86 fa_1_COUT_018:85 fa_1_COUT_018:86 8.85996549
87 fa_1_COUT_018:86 fa_1_COUT_018:87 8.85996549
88 fa_1_COUT_018:87 fa_1_COUT_018:88 8.85996549
89 fa_1_COUT_018:88 fa_1_COUT_018:89 8.85996549
90 fa_1_COUT_018:89 fa_1_COUT_018:90 8.85996549
91 fa_1_COUT_018:90 fa_1_COUT_018:91 8.85996549
92 fa_1_COUT_018:91 fa_1_COUT_018:92 8.85996549
93 fa_1_COUT_018:92 fa_1_COUT_018:93 8.85996549
94 fa_1_COUT_018:93 fa_1_COUT_018:94 8.85996549
95 fa_1_COUT_018:94 fa_1_COUT_018:95 8.85996549
96 fa_1_COUT_018:95 fa_1_COUT_018:96 8.85996549
97 fa_1_COUT_018:96 fa_1_COUT_018:97 8.85996549
98 fa_1_COUT_018:97 fa_1_COUT_018:98 8.85996549
99 fa_1_COUT_018:98 fa_1_COUT_018:99 8.85996549
100 fa_1_COUT_018:99 fa_1_COUT_018:100 8.85996549
101 fa_1_COUT_018:100 fa_1_COUT_018:101 8.85996549
102 fa_1_COUT_018:101 fa_1_COUT_018:102 8.85996549
103 fa_1_COUT_018:102 fa_1_COUT_018:103 8.85996549
104 fa_1_COUT_018:103 fa_1_COUT_018:104 8.85996549
105 fa_1_COUT_018:104 fa_1_COUT_018:105 8.85996549
106 fa_1_COUT_018:105 fa_1_COUT_018:106 8.85996549
107 fa_1_COUT_018:106 fa_1_COUT_018:107 8.85996549
108 fa_1_COUT_018:107 fa_1_COUT_018:108 8.85996549
109 fa_1_COUT_018:108 fa_1_COUT_018:109 8.85996549
110 fa_1_COUT_018:109 fa_1_COUT_018:110 8.85996549
111 fa_1_COUT_018:110 fa_1_COUT_018:111 8.85996549
112 fa_1_COUT_018:111 fa_1_COUT_018:112 8.85996549
113 fa_1_COUT_018:112 fa_1_COUT_018:113 8.85996549
114 fa_1_COUT_018:113 fa_1_COUT_018:114 8.85996549
115 fa_1_COUT_018:114 fa_1_COUT_018:115 8.85996549
116 fa_1_COUT_018:115 fa_1_COUT_018:116 8.85996549
117 fa_1_COUT_018:116 fa_1_COUT_018:117 8.85996549
118 fa_1_COUT_018:117 fa_1_COUT_018:118 8.85996549
119 fa_1_COUT_018:118 fa_1_COUT_018:119 8.85996549
120 fa_1_COUT_018:119 fa_1_COUT_018:120 8.85996549
121 fa_1_COUT_018:120 fa_1_COUT_018:121 8.85996549
122 fa_1_COUT_018:121 fa_1_COUT_018:122 8.85996549
123 fa_1_COUT_018:122 fa_1_COUT_018:123 8.85996549
124 fa_1_COUT_018:123 fa_1_COUT_018:124 8.85996549
125 fa_1_COUT_018:124 fa_1_COUT_018:125 8.85996549
126 fa_1_COUT_018:125 fa_1_COUT_018:126 8.85996549
127 fa_1_COUT_018:126 fa_1_COUT_018:127 8.85996549
128 fa_1_COUT_018:127 fa_1_COUT_018:128 8.85996549
129 fa_1_COUT_018:128 fa_1_COUT_018:129 8.85996549
130 fa_1_COUT_018:129 fa_1_COUT_018:130 8.85996549
131 fa_1_COUT_018:130 fa_1_COUT_018:131 8.85996549
132 fa_1_COUT_018:131 u1:C 0
*END
