// Written by abceff nets -seed 1
// Case net mux2i_4_Y_003: mux2i_4 Y driving a comb of fanout 2 in met2
*SPEF "IEEE 1481-1998"
*DESIGN "mux2i_4_Y_003"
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

*D_NET mux2i_4_Y_003 102.42659
*CONN
*I u0:Y O *D sky130_fd_sc_hd__mux2i_4
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 mux2i_4_Y_003:1 0.387979509
2 mux2i_4_Y_003:2 0.775959018
3 mux2i_4_Y_003:3 0.775959018
4 mux2i_4_Y_003:4 0.775959018
5 mux2i_4_Y_003:5 0.775959018
6 mux2i_4_Y_003:6 0.775959018
7 mux2i_4_Y_003:7 0.775959018
8 mux2i_4_Y_003:8 0.775959018
9 mux2i_4_Y_003:9 0.775959018
10 mux2i_4_Y_003:10 0.775959018
11 mux2i_4_Y_003:11 0.775959018
12 mux2i_4_Y_003:12 0.775959018
13 mux2i_4_Y_003:13 0.775959018
14 mux2i_4_Y_003:14 0.775959018
15 mux2i_4_Y_003:15 0.775959018
16 mux2i_4_Y_003:16 0.775959018
17 mux2i_4_Y_003:17 0.775959018
18 mux2i_4_Y_003:18 0.775959018
19 mux2i_4_Y_003:19 0.775959018
20 mux2i_4_Y_003:20 0.775959018
21 mux2i_4_Y_003:21 0.775959018
22 mux2i_4_Y_003:22 0.775959018
23 mux2i_4_Y_003:23 0.775959018
24 mux2i_4_Y_003:24 0.775959018
25 mux2i_4_Y_003:25 0.775959018
26 mux2i_4_Y_003:26 0.775959018
27 mux2i_4_Y_003:27 0.775959018
28 mux2i_4_Y_003:28 0.775959018
29 mux2i_4_Y_003:29 0.775959018
30 mux2i_4_Y_003:30 0.775959018
31 mux2i_4_Y_003:31 0.775959018
32 mux2i_4_Y_003:32 0.775959018
33 mux2i_4_Y_003:33 0.775959018
34 mux2i_4_Y_003:34 0.775959018
35 mux2i_4_Y_003:35 0.775959018
36 mux2i_4_Y_003:36 0.775959018
37 mux2i_4_Y_003:37 0.775959018
38 mux2i_4_Y_003:38 0.775959018
39 mux2i_4_Y_003:39 0.775959018
40 mux2i_4_Y_003:40 0.775959018
41 mux2i_4_Y_003:41 0.775959018
42 mux2i_4_Y_003:42 0.775959018
43 mux2i_4_Y_003:43 0.775959018
44 mux2i_4_Y_003:44 0.775959018
45 mux2i_4_Y_003:45 1.16393853
46 mux2i_4_Y_003:46 0.775959018
47 mux2i_4_Y_003:47 0.775959018
48 mux2i_4_Y_003:48 0.775959018
49 mux2i_4_Y_003:49 0.775959018
50 mux2i_4_Y_003:50 0.775959018
51 mux2i_4_Y_003:51 0.775959018
52 mux2i_4_Y_003:52 0.775959018
53 mux2i_4_Y_003:53 0.775959018
54 mux2i_4_Y_003:54 0.775959018
55 mux2i_4_Y_003:55 0.775959018
56 mux2i_4_Y_003:56 0.775959018
57 mux2i_4_Y_003:57 0.775959018
58 mux2i_4_Y_003:58 0.775959018
59 mux2i_4_Y_003:59 0.775959018
60 mux2i_4_Y_003:60 0.775959018
61 mux2i_4_Y_003:61 0.775959018
62 mux2i_4_Y_003:62 0.775959018
63 mux2i_4_Y_003:63 0.775959018
64 mux2i_4_Y_003:64 0.775959018
65 mux2i_4_Y_003:65 0.775959018
66 mux2i_4_Y_003:66 0.775959018
67 mux2i_4_Y_003:67 0.387979509
68 mux2i_4_Y_003:68 0.775959018
69 mux2i_4_Y_003:69 0.775959018
70 mux2i_4_Y_003:70 0.775959018
71 mux2i_4_Y_003:71 0.775959018
72 mux2i_4_Y_003:72 0.775959018
73 mux2i_4_Y_003:73 0.775959018
74 mux2i_4_Y_003:74 0.775959018
75 mux2i_4_Y_003:75 0.775959018
76 mux2i_4_Y_003:76 0.775959018
77 mux2i_4_Y_003:77 0.775959018
78 mux2i_4_Y_003:78 0.775959018
79 mux2i_4_Y_003:79 0.775959018
80 mux2i_4_Y_003:80 0.775959018
81 mux2i_4_Y_003:81 0.775959018
82 mux2i_4_Y_003:82 0.775959018
83 mux2i_4_Y_003:83 0.775959018
84 mux2i_4_Y_003:84 0.775959018
85 mux2i_4_Y_003:85 0.775959018
86 mux2i_4_Y_003:86 0.775959018
87 mux2i_4_Y_003:87 0.775959018
88 mux2i_4_Y_003:88 0.775959018
89 mux2i_4_Y_003:89 0.775959018
90 mux2i_4_Y_003:90 0.775959018
91 mux2i_4_Y_003:91 0.775959018
92 mux2i_4_Y_003:92 0.775959018
93 mux2i_4_Y_003:93 0.775959018
94 mux2i_4_Y_003:94 0.775959018
95 mux2i_4_Y_003:95 0.775959018
96 mux2i_4_Y_003:96 0.775959018
97 mux2i_4_Y_003:97 0.775959018
98 mux2i_4_Y_003:98 0.775959018
99 mux2i_4_Y_003:99 0.775959018
100 mux2i_4_Y_003:100 0.775959018
101 mux2i_4_Y_003:101 0.775959018
102 mux2i_4_Y_003:102 0.775959018
103 mux2i_4_Y_003:103 0.775959018
104 mux2i_4_Y_003:104 0.775959018
105 mux2i_4_Y_003:105 0.775959018
106 mux2i_4_Y_003:106 0.775959018
107 mux2i_4_Y_003:107 0.775959018
108 mux2i_4_Y_003:108 0.775959018
109 mux2i_4_Y_003:109 0.775959018
110 mux2i_4_Y_003:110 0.775959018
111 mux2i_4_Y_003:111 0.775959018
112 mux2i_4_Y_003:112 0.775959018
113 mux2i_4_Y_003:113 0.775959018
114 mux2i_4_Y_003:114 0.775959018
115 mux2i_4_Y_003:115 0.775959018
116 mux2i_4_Y_003:116 0.775959018
117 mux2i_4_Y_003:117 0.775959018
118 mux2i_4_Y_003:118 0.775959018
119 mux2i_4_Y_003:119 0.775959018
120 mux2i_4_Y_003:120 0.775959018
121 mux2i_4_Y_003:121 0.775959018
122 mux2i_4_Y_003:122 0.775959018
123 mux2i_4_Y_003:123 0.775959018
124 mux2i_4_Y_003:124 0.775959018
125 mux2i_4_Y_003:125 0.775959018
126 mux2i_4_Y_003:126 0.775959018
127 mux2i_4_Y_003:127 0.775959018
128 mux2i_4_Y_003:128 0.775959018
129 mux2i_4_Y_003:129 0.775959018
130 mux2i_4_Y_003:130 0.775959018
131 mux2i_4_Y_003:131 0.775959018
132 mux2i_4_Y_003:132 0.775959018
133 mux2i_4_Y_003:133 0.387979509
*RES
1 u0:Y mux2i_4_Y_003:1 0
2 mux2i_4_Y_003:1 mux2i_4_Y_003:2 8.89486771
3 mux2i_4_Y_003:2 mux2i_4_Y_003:3 8.89486771
4 mux2i_4_Y_003:3 mux2i_4_Y_003:4 8.89486771
5 mux2i_4_Y_003:4 mux2i_4_Y_003:5 8.89486771
6 mux2i_4_Y_003:5 mux2i_4_Y_003:6 8.89486771
7 mux2i_4_Y_003:6 mux2i_4_Y_003:7 8.89486771
8 mux2i_4_Y_003:7 mux2i_4_Y_003:8 8.89486771
9 mux2i_4_Y_003:8 mux2i_4_Y_003:9 8.89486771
10 mux2i_4_Y_003:9 mux2i_4_Y_003:10 8.89486771
11 mux2i_4_Y_003:10 mux2i_4_Y_003:11 8.89486771
12 mux2i_4_Y_003:11 mux2i_4_Y_003:12 8.89486771
13 mux2i_4_Y_003:12 mux2i_4_Y_003:13 8.89486771
14 mux2i_4_Y_003:13 mux2i_4_Y_003:14 8.89486771
15 mux2i_4_Y_003:14 mux2i_4_Y_003:15 8.89486771
16 mux2i_4_Y_003:15 mux2i_4_Y_003:16 8.89486771
17 mux2i_4_Y_003:16 mux2i_4_Y_003:17 8.89486771
18 mux2i_4_Y_003:17 mux2i_4_Y_003:18 8.89486771
19 mux2i_4_Y_003:18 mux2i_4_Y_003:19 8.89486771
20 mux2i_4_Y_003:19 mux2i_4_Y_003:20 8.89486771
21 mux2i_4_Y_003:20 mux2i_4_Y_003:21 8.89486771
22 mux2i_4_Y_003:21 mux2i_4_Y_003:22 8.89486771
23 mux2i_4_Y_003:22 mux2i_4_Y_003:23 8.89486771
24 mux2i_4_Y_003:23 mux2i_4_Y_003:24 8.89486771
25 mux2i_4_Y_003:24 mux2i_4_Y_003:25 8.89486771
26 mux2i_4_Y_003:25 mux2i_4_Y_003:26 8.89486771
27 mux2i_4_Y_003:26 mux2i_4_Y_003:27 8.89486771
28 mux2i_4_Y_003:27 mux2i_4_Y_003:28 8.89486771
29 mux2i_4_Y_003:28 mux2i_4_Y_003:29 8.89486771
30 mux2i_4_Y_003:29 mux2i_4_Y_003:30 8.89486771
31 mux2i_4_Y_003:30 mux2i_4_Y_003:31 8.89486771
32 mux2i_4_Y_003:31 mux2i_4_Y_003:32 8.89486771
33 mux2i_4_Y_003:32 mux2i_4_Y_003:33 8.89486771
34 mux2i_4_Y_003:33 mux2i_4_Y_003:34 8.89486771
35 mux2i_4_Y_003:34 mux2i_4_Y_003:35 8.89486771
36 mux2i_4_Y_003:35 mux2i_4_Y_003:36 8.89486771
37 mux2i_4_Y_003:36 mux2i_4_Y_003:37 8.89486771
38 mux2i_4_Y_003:37 mux2i_4_Y_003:38 8.89486771
39 mux2i_4_Y_003:38 mux2i_4_Y_003:39 8.89486771
40 mux2i_4_Y_003:39 mux2i_4_Y_003:40 8.89486771
41 mux2i_4_Y_003:40 mux2i_4_Y_003:41 8.89486771
42 mux2i_4_Y_003:41 mux2i_4_Y_003:42 8.89486771
43 mux2i_4_Y_003:42 mux2i_4_Y_003:43 8.89486771
44 mux2i_4_Y_003:43 mux2i_4_Y_003:44 8.89486771
45 mux2i_4_Y_003:44 mux2i_4_Y_003:45 8.89486771
46 mux2i_4_Y_003:45 mux2i_4_Y_003:46 8.89486771
47 mux2i_4_Y_003:46 mux2i_4_Y_003:47 8.89486771
48 mux2i_4_Y_003:47 mux2i_4_Y_003:48 8.89486771
49 mux2i_4_Y_003:48 mux2i_4_Y_003:49 8.89486771
50 mux2i_4_Y_003:49 mux2i_4_Y_003:50 8.89486771
51 mux2i_4_Y_003:50 mux2i_4_Y_003:51 8.89486771
52 mux2i_4_Y_003:51 mux2i_4_Y_003:52 8.89486771
53 mux2i_4_Y_003:52 mux2i_4_Y_003:53 8.89486771
54 mux2i_4_Y_003:53 mux2i_4_Y_003:54 8.89486771
55 mux2i_4_Y_003:54 mux2i_4_Y_003:55 8.89486771
56 mux2i_4_Y_003:55 mux2i_4_Y_003:56 8.89486771
57 mux2i_4_Y_003:56 mux2i_4_Y_003:57 8.89486771
58 mux2i_4_Y_003:57 mux2i_4_Y_003:58 8.89486771
59 mux2i_4_Y_003:58 mux2i_4_Y_003:59 8.89486771
60 mux2i_4_Y_003:59 mux2i_4_Y_003:60 8.89486771
61 mux2i_4_Y_003:60 mux2i_4_Y_003:61 8.89486771
62 mux2i_4_Y_003:61 mux2i_4_Y_003:62 8.89486771
63 mux2i_4_Y_003:62 mux2i_4_Y_003:63 8.89486771
64 mux2i_4_Y_003:63 mux2i_4_Y_003:64 8.89486771
65 mux2i_4_Y_003:64 mux2i_4_Y_003:65 8.89486771
66 mux2i_4_Y_003:65 mux2i_4_Y_003:66 8.89486771
67 mux2i_4_Y_003:66 mux2i_4_Y_003:67 8.89486771
68 mux2i_4_Y_003:67 u1:B 0
69 mux2i_4_Y_003:45 mux2i_4_Y_003:68 8.89486771
70 mux2i_4_Y_003:68 mux2i_4_Y_003:69 8.89486771
71 mux2i_4_Y_003:69 mux2i_4_Y_003:70 8.89486771
72 mux2i_4_Y_003:70 mux2i_4_Y_003:71 8.89486771
73 mux2i_4_Y_003:71 mux2i_4_Y_003:72 8.89486771
74 mux2i_4_Y_003:72 mux2i_4_Y_003:73 8.89486771
75 mux2i_4_Y_003:73 mux2i_4_Y_003:74 8.89486771
76 mux2i_4_Y_003:74 mux2i_4_Y_003:75 8.89486771
77 mux2i_4_Y_003:75 mux2i_4_Y_003:76 8.89486771
78 mux2i_4_Y_003:76 mux2i_4_Y_003:77 8.89486771
79 mux2i_4_Y_003:77 mux2i_4_Y_003:78 8.89486771
80 mux2i_4_Y_003:78 mux2i_4_Y_003:79 8.89486771
81 mux2i_4_Y_003:79 mux2i_4_Y_003:80 8.89486771
82 mux2i_4_Y_003:80 mux2i_4_Y_003:81 8.89486771
83 mux2i_4_Y_003:81 mux2i_4_Y_003:82 8.89486771
84 mux2i_4_Y_003:82 mux2i_4_Y_003:83 8.89486771
85 mux2i_4_Y_003:83 mux2i_4_Y_003:84 8.89486771
86 mux2i_4_Y_003:84 mux2i_4_Y_003:85 8.89486771
87 mux2i_4_Y_003:85 mux2i_4_Y_003:86 8.89486771
88 mux2i_4_Y_003:86 mux2i_4_Y_003:87 8.89486771
89 mux2i_4_Y_003:87 mux2i_4_Y_003:88 8.89486771
90 mux2i_4_Y_003:88 mux2i_4_Y_003:89 8.89486771
91 mux2i_4_Y_003:89 mux2i_4_Y_003:90 8.89486771
92 mux2i_4_Y_003:90 mux2i_4_Y_003:91 8.89486771
93 mux2i_4_Y_003:91 mux2i_4_Y_003:92 8.89486771
94 mux2i_4_Y_003:92 mux2i_4_Y_003:93 8.89486771
95 mux2i_4_Y_003:93 mux2i_4_Y_003:94 8.89486771
96 mux2i_4_Y_003:94 mux2i_4_Y_003:95 8.89486771
97 mux2i_4_Y_003:95 mux2i_4_Y_003:96 8.89486771
98 mux2i_4_Y_003:96 mux2i_4_Y_003:97 8.89486771
99 mux2i_4_Y_003:97 mux2i_4_Y_003:98 8.89486771
100 mux2i_4_Y_003:98 mux2i_4_Y_003:99 8.89486771
101 mux2i_4_Y_003:99 mux2i_4_Y_003:100 8.89486771
102 mux2i_4_Y_003:100 mux2i_4_Y_003:101 8.89486771
103 mux2i_4_Y_003:101 mux2i_4_Y_003:102 8.89486771
104 mux2i_4_Y_003:102 mux2i_4_Y_003:103 8.89486771
105 mux2i_4_Y_003:103 mux2i_4_Y_003:104 8.89486771
106 mux2i_4_Y_003:104 mux2i_4_Y_003:105 8.89486771
107 mux2i_4_Y_003:105 mux2i_4_Y_003:106 8.89486771
108 mux2i_4_Y_003:106 mux2i_4_Y_003:107 8.89486771
109 mux2i_4_Y_003:107 mux2i_4_Y_003:108 8.89486771
110 mux2i_4_Y_003:108 mux2i_4_Y_003:109 8.89486771
111 mux2i_4_Y_003:109 mux2i_4_Y_003:110 8.89486771
112 mux2i_4_Y_003:110 mux2i_4_Y_003:111 8.89486771
113 mux2i_4_Y_003:111 mux2i_4_Y_003:112 8.89486771
114 mux2i_4_Y_003:112 mux2i_4_Y_003:113 8.89486771
115 mux2i_4_Y_003:113 mux2i_4_Y_003:114 8.89486771
116 mux2i_4_Y_003:114 mux2i_4_Y_003:115 8.89486771
117 mux2i_4_Y_003:115 mux2i_4_Y_003:116 8.89486771
118 mux2i_4_Y_003:116 mux2i_4_Y_003:117 8.89486771
119 mux2i_4_Y_003:117 mux2i_4_Y_003:118 8.89486771
120 mux2i_4_Y_003:118 mux2i_4_Y_003:119 8.89486771
121 mux2i_4_Y_003:119 mux2i_4_Y_003:120 8.89486771
122 mux2i_4_Y_003:120 mux2i_4_Y_003:121 8.89486771
123 mux2i_4_Y_003:121 mux2i_4_Y_003:122 8.89486771
124 mux2i_4_Y_003:122 mux2i_4_Y_003:123 8.89486771
125 mux2i_4_Y_003:123 mux2i_4_Y_003:124 8.89486771
126 mux2i_4_Y_003:124 mux2i_4_Y_003:125 8.89486771
127 mux2i_4_Y_003:125 mux2i_4_Y_003:126 8.89486771
128 mux2i_4_Y_003:126 mux2i_4_Y_003:127 8.89486771
129 mux2i_4_Y_003:127 mux2i_4_Y_003:128 8.89486771
130 mux2i_4_Y_003:128 mux2i_4_Y_003:129 8.89486771
131 mux2i_4_Y_003:129 mux2i_4_Y_003:130 8.89486771
132 mux2i_4_Y_003:130 mux2i_4_Y_003:131 8.89486771
133 mux2i_4_Y_003:131 mux2i_4_Y_003:132 8.89486771
134 mux2i_4_Y_003:132 mux2i_4_Y_003:133 8.89486771
135 mux2i_4_Y_003:133 u2:B 0
*END
