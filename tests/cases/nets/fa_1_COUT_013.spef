// Written by abceff nets -seed 1
// Case net fa_1_COUT_013: fa_1 COUT driving a htree of fanout 4 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_COUT_013"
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

*D_NET fa_1_COUT_013 110.304412
*CONN
*I u0:COUT O *D sky130_fd_sc_hd__fa_1
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*I u3:A I *D sky130_fd_sc_hd__nand2_1
*I u4:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 fa_1_COUT_013:1 0.43087661
2 fa_1_COUT_013:2 0.861753221
3 fa_1_COUT_013:3 0.861753221
4 fa_1_COUT_013:4 0.861753221
5 fa_1_COUT_013:5 0.861753221
6 fa_1_COUT_013:6 0.861753221
7 fa_1_COUT_013:7 0.861753221
8 fa_1_COUT_013:8 0.861753221
9 fa_1_COUT_013:9 0.861753221
10 fa_1_COUT_013:10 0.861753221
11 fa_1_COUT_013:11 0.861753221
12 fa_1_COUT_013:12 0.861753221
13 fa_1_COUT_013:13 0.861753221
14 fa_1_COUT_013:14 0.861753221
15 fa_1_COUT_013:15 0.861753221
16 fa_1_COUT_013:16 0.861753221
17 fa_1_COUT_013:17 0.861753221
18 fa_1_COUT_013:18 0.861753221
19 fa_1_COUT_013:19 0.861753221
20 fa_1_COUT_013:20 0.861753221
21 fa_1_COUT_013:21 0.861753221
22 fa_1_COUT_013:22 0.861753221
23 fa_1_COUT_013:23 0.861753221
24 fa_1_COUT_013:24 0.861753221
25 fa_1_COUT_013:25 0.861753221
26 fa_1_COUT_013:26 0.861753221
27 fa_1_COUT_013:27 0.861753221
28 fa_1_COUT_013:28 0.861753221
29 fa_1_COUT_013:29 0.861753221
30 fa_1_COUT_013:30 0.861753221
31 fa_1_COUT_013:31 0.861753221
32 fa_1_COUT_013:32 0.861753221
33 fa_1_COUT_013:33 1.29262983
34 fa_1_COUT_013:34 0.861753221
35 fa_1_COUT_013:35 0.861753221
36 fa_1_COUT_013:36 0.861753221
37 fa_1_COUT_013:37 0.861753221
38 fa_1_COUT_013:38 0.861753221
39 fa_1_COUT_013:39 0.861753221
40 fa_1_COUT_013:40 0.861753221
41 fa_1_COUT_013:41 0.861753221
42 fa_1_COUT_013:42 0.861753221
43 fa_1_COUT_013:43 0.861753221
44 fa_1_COUT_013:44 0.861753221
45 fa_1_COUT_013:45 0.861753221
46 fa_1_COUT_013:46 0.861753221
47 fa_1_COUT_013:47 0.861753221
48 fa_1_COUT_013:48 0.861753221
49 fa_1_COUT_013:49 1.29262983
50 fa_1_COUT_013:50 0.861753221
51 fa_1_COUT_013:51 0.861753221
52 fa_1_COUT_013:52 0.861753221
53 fa_1_COUT_013:53 0.861753221
54 fa_1_COUT_013:54 0.861753221
55 fa_1_COUT_013:55 0.861753221
56 fa_1_COUT_013:56 0.861753221
57 fa_1_COUT_013:57 0.861753221
58 fa_1_COUT_013:58 0.861753221
59 fa_1_COUT_013:59 0.861753221
60 fa_1_COUT_013:60 0.861753221
61 fa_1_COUT_013:61 0.861753221
62 fa_1_COUT_013:62 0.861753221
63 fa_1_COUT_013:63 0.861753221
64 fa_1_COUT_013:64 0.861753221
65 fa_1_COUT_013:65 0.43087661
66 fa_1_COUT_013:66 0.861753221
67 fa_1_COUT_013:67 0.861753221
68 fa_1_COUT_013:68 0.861753221
69 fa_1_COUT_013:69 0.861753221
70 fa_1_COUT_013:70 0.861753221
71 fa_1_COUT_013:71 0.861753221
72 fa_1_COUT_013:72 0.861753221
73 fa_1_COUT_013:73 0.861753221
74 fa_1_COUT_013:74 0.861753221
75 fa_1_COUT_013:75 0.861753221
76 fa_1_COUT_013:76 0.861753221
77 fa_1_COUT_013:77 0.861753221
78 fa_1_COUT_013:78 0.861753221
79 fa_1_COUT_013:79 0.861753221
80 fa_1_COUT_013:80 0.861753221
81 fa_1_COUT_013:81 0.43087661
82 fa_1_COUT_013:82 0.861753221
83 fa_1_COUT_013:83 0.861753221
84 fa_1_COUT_013:84 0.861753221
85 fa_1_COUT_013:85 0.861753221
86 fa_1_COUT_013:86 0.861753221
87 fa_1_COUT_013:87 0.861753221
88 fa_1_COUT_013:88 0.861753221
89 fa_1_COUT_013:89 0.861753221
90 fa_1_COUT_013:90 0.861753221
91 fa_1_COUT_013:91 0.861753221
92 fa_1_COUT_013:92 0.861753221
93 fa_1_COUT_013:93 0.861753221
94 fa_1_COUT_013:94 0.861753221
95 fa_1_COUT_013:95 0.861753221
96 fa_1_COUT_013:96 0.861753221
97 fa_1_COUT_013:97 1.29262983
98 fa_1_COUT_013:98 0.861753221
99 fa_1_COUT_013:99 0.861753221
100 fa_1_COUT_013:100 0.861753221
101 fa_1_COUT_013:101 0.861753221
102 fa_1_COUT_013:102 0.861753221
103 fa_1_COUT_013:103 0.861753221
104 fa_1_COUT_013:104 0.861753221
105 fa_1_COUT_013:105 0.861753221
106 fa_1_COUT_013:106 0.861753221
107 fa_1_COUT_013:107 0.861753221
108 fa_1_COUT_013:108 0.861753221
109 fa_1_COUT_013:109 0.861753221
110 fa_1_COUT_013:110 0.861753221
111 fa_1_COUT_013:111 0.861753221
112 fa_1_COUT_013:112 0.861753221
113 fa_1_COUT_013:113 0.43087661
114 fa_1_COUT_013:114 0.861753221
115 fa_1_COUT_013:115 0.861753221
116 fa_1_COUT_013:116 0.861753221
117 fa_1_COUT_013:117 0.861753221
118 fa_1_COUT_013:118 0.861753221
119 fa_1_COUT_013:119 0.861753221
120 fa_1_COUT_013:120 0.861753221
121 fa_1_COUT_013:121 0.861753221
122 fa_1_COUT_013:122 0.861753221
123 fa_1_COUT_013:123 0.861753221
124 fa_1_COUT_013:124 0.861753221
125 fa_1_COUT_013:125 0.861753221
126 fa_1_COUT_013:126 0.861753221
127 fa_1_COUT_013:127 0.861753221
128 fa_1_COUT_013:128 0.861753221
129 fa_1_COUT_013:129 0.43087661
*RES
1 u0:COUT fa_1_COUT_013:1 0
2 fa_1_COUT_013:1 fa_1_COUT_013:2 740.005407
3 fa_1_COUT_013:2 fa_1_COUT_013:3 740.005407
4 fa_1_COUT_013:3 fa_1_COUT_013:4 740.005407
5 fa_1_COUT_013:4 fa_1_COUT_013:5 740.005407
6 fa_1_COUT_013:5 fa_1_COUT_013:6 740.005407
7 fa_1_COUT_013:6 fa_1_COUT_013:7 740.005407
8 fa_1_COUT_013:7 fa_1_COUT_013:8 740.005407
9 fa_1_COUT_013:8 fa_1_COUT_013:9 740.005407
10 fa_1_COUT_013:9 fa_1_COUT_013:10 740.005407
11 fa_1_COUT_013:10 fa_1_COUT_013:11 740.005407
12 fa_1_COUT_013:11 fa_1_COUT_013:12 740.005407
13 fa_1_COUT_013:12 fa_1_COUT_013:13 740.005407
14 fa_1_COUT_013:13 fa_1_COUT_013:14 740.005407
15 fa_1_COUT_013:14 fa_1_COUT_013:15 740.005407
16 fa_1_COUT_013:15 fa_1_COUT_013:16 740.005407
17 fa_1_COUT_013:16 fa_1_COUT_013:17 740.005407
18 fa_1_COUT_013:17 fa_1_COUT_013:18 740.005407
19 fa_1_COUT_013:18 fa_1_COUT_013:19 740.005407
20 fa_1_COUT_013:19 fa_1_COUT_013:20 740.005407
21 fa_1_COUT_013:20 fa_1_COUT_013:21 740.005407
22 fa_1_COUT_013:21 fa_1_COUT_013:22 740.005407
23 fa_1_COUT_013:22 fa_1_COUT_013:23 740.005407
24 fa_1_COUT_013:23 fa_1_COUT_013:24 740.005407
25 fa_1_COUT_013:24 fa_1_COUT_013:25 740.005407
26 fa_1_COUT_013:25 fa_1_COUT_013:26 740.005407
27 fa_1_COUT_013:26 fa_1_COUT_013:27 740.005407
28 fa_1_COUT_013:27 fa_1_COUT_013:28 740.005407
29 fa_1_COUT_013:28 fa_1_COUT_013:29 740.005407
30 fa_1_COUT_013:29 fa_1_COUT_013:30 740.005407
31 fa_1_COUT_013:30 fa_1_COUT_013:31 740.005407
32 fa_1_COUT_013:31 fa_1_COUT_013:32 740.005407
33 fa_1_COUT_013:32 fa_1_COUT_013:33 740.005407
34 fa_1_COUT_013:33 fa_1_COUT_013:34 740.005407
35 fa_1_COUT_013:34 fa_1_COUT_013:35 740.005407
36 fa_1_COUT_013:35 fa_1_COUT_013:36 740.005407
37 fa_1_COUT_013:36 fa_1_COUT_013:37 740.005407
38 fa_1_COUT_013:37 fa_1_COUT_013:38 740.005407
39 fa_1_COUT_013:38 fa_1_COUT_013:39 740.005407
40 fa_1_COUT_013:39 fa_1_COUT_013:40 740.005407
41 fa_1_COUT_013:40 fa_1_COUT_013:41 740.005407
42 fa_1_COUT_013:41 fa_1_COUT_013:42 740.005407
43 fa_1_COUT_013:42 fa_1_COUT_013:43 740.005407
44 fa_1_COUT_013:43 fa_1_COUT_013:44 740.005407
45 fa_1_COUT_013:44 fa_1_COUT_013:45 740.005407
46 fa_1_COUT_013:45 fa_1_COUT_013:46 740.005407
47 fa_1_COUT_013:46 fa_1_COUT_013:47 740.005407
48 fa_1_COUT_013:47 fa_1_COUT_013:48 740.005407
49 fa_1_COUT_013:48 fa_1_COUT_013:49 740.005407
50 fa_1_COUT_013:49 fa_1_COUT_013:50 740.005407
51 fa_1_COUT_013:50 fa_1_COUT_013:51 740.005407
52 fa_1_COUT_013:51 fa_1_COUT_013:52 740.005407
53 fa_1_COUT_013:52 fa_1_COUT_013:53 740.005407
54 fa_1_COUT_013:53 fa_1_COUT_013:54 740.005407
55 fa_1_COUT_013:54 fa_1_COUT_013:55 740.005407
56 fa_1_COUT_013:55 fa_1_COUT_013:56 740.005407
57 fa_1_COUT_013:56 fa_1_COUT_013:57 740.005407
58 fa_1_COUT_013:57 fa_1_COUT_013:58 740.005407
59 fa_1_COUT_013:58 fa_1_COUT_013:59 740.005407
60 fa_1_COUT_013:59 fa_1_COUT_013:60 740.005407
61 fa_1_COUT_013:60 fa_1_COUT_013:61 740.005407
62 fa_1_COUT_013:61 fa_1_COUT_013:62 740.005407
63 fa_1_COUT_013:62 fa_1_COUT_013:63 740.005407
64 fa_1_COUT_013:63 fa_1_COUT_013:64 740.005407
65 fa_1_COUT_013:64 fa_1_COUT_013:65 740.005407
66 fa_1_COUT_013:65 u1:B 0
67 fa_1_COUT_013:49 fa_1_COUT_013:66 740.005407
68 fa_1_COUT_013:66 fa_1_COUT_013:67 740.005407
69 fa_1_COUT_013:67 fa_1_COUT_013:68 740.005407
70 fa_1_COUT_013:68 fa_1_COUT_013:69 740.005407
71 fa_1_COUT_013:69 fa_1_COUT_013:70 740.005407
72 fa_1_COUT_013:70 fa_1_COUT_013:71 740.005407
73 fa_1_COUT_013:71 fa_1_COUT_013:72 740.005407
74 fa_1_COUT_013:72 fa_1_COUT_013:73 740.005407
75 fa_1_COUT_013:73 fa_1_COUT_013:74 740.005407
76 fa_1_COUT_013:74 fa_1_COUT_013:75 740.005407
77 fa_1_COUT_013:75 fa_1_COUT_013:76 740.005407
78 fa_1_COUT_013:76 fa_1_COUT_013:77 740.005407
79 fa_1_COUT_013:77 fa_1_COUT_013:78 740.005407
80 fa_1_COUT_013:78 fa_1_COUT_013:79 740.005407
81 fa_1_COUT_013:79 fa_1_COUT_013:80 740.005407
82 fa_1_COUT_013:80 fa_1_COUT_013:81 740.005407
83 fa_1_COUT_013:81 u2:B 0
84 fa_1_COUT_013:33 fa_1_COUT_013:82 740.005407
85 fa_1_COUT_013:82 fa_1_COUT_013:83 740.005407
86 fa_1_COUT_013:83 fa_1_COUT_013:84 740.005407
87 fa_1_COUT_013:84 fa_1_COUT_013:85 740.005407
88 fa_1_COUT_013:85 fa_1_COUT_013:86 740.005407
89 fa_1_COUT_013:86 fa_1_COUT_013:87 740.005407
90 fa_1_COUT_013:87 fa_1_COUT_013:88 740.005407
91 fa_1_COUT_013:88 fa_1_COUT_013:89 740.005407
92 fa_1_COUT_013:89 fa_1_COUT_013:90 740.005407
93 fa_1_COUT_013:90 fa_1_COUT_013:91 740.005407
94 fa_1_COUT_013:91 fa_1_COUT_013:92 740.005407
95 fa_1_COUT_013:92 fa_1_COUT_013:93 740.005407
96 fa_1_COUT_013:93 fa_1_COUT_013:94 740.005407
97 fa_1_COUT_013:94 fa_1_COUT_013:95 740.005407
98 fa_1_COUT_013:95 fa_1_COUT_013:96 740.005407
99 fa_1_COUT_013:96 fa_1_COUT_013:97 740.005407
100 fa_1_COUT_013:97 fa_1_COUT_013:98 740.005407
101 fa_1_COUT_013:98 fa_1_COUT_013:99 740.005407
102 fa_1_COUT_013:99 fa_1_COUT_013:100 740.005407
103 fa_1_COUT_013:100 fa_1_COUT_013:101 740.005407
104 fa_1_COUT_013:101 fa_1_COUT_013:102 740.005407
105 fa_1_COUT_013:102 fa_1_COUT_013:103 740.005407
106 fa_1_COUT_013:103 fa_1_COUT_013:104 740.005407
107 fa_1_COUT_013:104 fa_1_COUT_013:105 740.005407
108 fa_1_COUT_013:105 fa_1_COUT_013:106 740.005407
109 fa_1_COUT_013:106 fa_1_COUT_013:107 740.005407
110 fa_1_COUT_013:107 fa_1_COUT_013:108 740.005407
111 fa_1_COUT_013:108 fa_1_COUT_013:109 740.005407
112 fa_1_COUT_013:109 fa_1_COUT_013:110 740.005407
113 fa_1_COUT_013:110 fa_1_COUT_013:111 740.005407
114 fa_1_COUT_013:111 fa_1_COUT_013:112 740.005407
115 fa_1_COUT_013:112 fa_1_COUT_013:113 740.005407
116 fa_1_COUT_013:113 u3:A 0
117 fa_1_COUT_013:97 fa_1_COUT_013:114 740.005407
118 fa_1_COUT_013:114 fa_1_COUT_013:115 740.005407
119 fa_1_COUT_013:115 fa_1_COUT_013:116 740.005407
120 fa_1_COUT_013:116 fa_1_COUT_013:117 740.005407
121 fa_1_COUT_013:117 fa_1_COUT_013:118 740.005407
122 fa_1_COUT_013:118 fa_1_COUT_013:119 740.005407
123 fa_1_COUT_013:119 fa_1_COUT_013:120 740.005407
124 fa_1_COUT_013:120 fa_1_COUT_013:121 740.005407
125 fa_1_COUT_013:121 fa_1_COUT_013:122 740.005407
126 fa_1_COUT_013:122 fa_1_COUT_013:123 740.005407
127 fa_1_COUT_013:123 fa_1_COUT_013:124 740.005407
128 fa_1_COUT_013:124 fa_1_COUT_013:125 740.005407
129 fa_1_COUT_013:125 fa_1_COUT_013:126 740.005407
130 fa_1_COUT_013:126 fa_1_COUT_013:127 740.005407
131 fa_1_COUT_013:127 fa_1_COUT_013:128 740.005407
132 fa_1_COUT_013:128 fa_1_COUT_013:129 740.005407
133 fa_1_COUT_013:129 u4:A 0
*END
