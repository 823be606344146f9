// Written by abceff nets -seed 1
// Case net fa_1_COUT_014: fa_1 COUT driving a comb of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_COUT_014"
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

*D_NET fa_1_COUT_014 112.018766
*CONN
*I u0:COUT O *D sky130_fd_sc_hd__fa_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 fa_1_COUT_014:1 0.434181264
2 fa_1_COUT_014:2 0.868362528
3 fa_1_COUT_014:3 0.868362528
4 fa_1_COUT_014:4 0.868362528
5 fa_1_COUT_014:5 0.868362528
6 fa_1_COUT_014:6 0.868362528
7 fa_1_COUT_014:7 0.868362528
8 fa_1_COUT_014:8 0.868362528
9 fa_1_COUT_014:9 0.868362528
10 fa_1_COUT_014:10 0.868362528
11 fa_1_COUT_014:11 0.868362528
12 fa_1_COUT_014:12 0.868362528
13 fa_1_COUT_014:13 0.868362528
14 fa_1_COUT_014:14 0.868362528
15 fa_1_COUT_014:15 0.868362528
16 fa_1_COUT_014:16 0.868362528
17 fa_1_COUT_014:17 0.868362528
18 fa_1_COUT_014:18 0.868362528
19 fa_1_COUT_014:19 0.868362528
20 fa_1_COUT_014:20 0.868362528
21 fa_1_COUT_014:21 0.868362528
22 fa_1_COUT_014:22 0.868362528
23 fa_1_COUT_014:23 0.868362528
24 fa_1_COUT_014:24 0.868362528
25 fa_1_COUT_014:25 0.868362528
26 fa_1_COUT_014:26 0.868362528
27 fa_1_COUT_014:27 0.868362528
28 fa_1_COUT_014:28 0.868362528
29 fa_1_COUT_014:29 0.868362528
30 fa_1_COUT_014:30 0.868362528
31 fa_1_COUT_014:31 0.868362528
32 fa_1_COUT_014:32 0.868362528
33 fa_1_COUT_014:33 0.868362528
34 fa_1_COUT_014:34 0.868362528
35 fa_1_COUT_014:35 0.868362528
36 fa_1_COUT_014:36 0.868362528
37 fa_1_COUT_014:37 0.868362528
38 fa_1_COUT_014:38 0.868362528
39 fa_1_COUT_014:39 0.868362528
40 fa_1_COUT_014:40 0.868362528
41 fa_1_COUT_014:41 0.868362528
42 fa_1_COUT_014:42 0.868362528
43 fa_1_COUT_014:43 0.868362528
44 fa_1_COUT_014:44 1.29267604
45 fa_1_COUT_014:45 0.848627016
46 fa_1_COUT_014:46 0.848627016
47 fa_1_COUT_014:47 0.848627016
48 fa_1_COUT_014:48 0.848627016
49 fa_1_COUT_014:49 0.848627016
50 fa_1_COUT_014:50 0.848627016
51 fa_1_COUT_014:51 0.848627016
52 fa_1_COUT_014:52 0.848627016
53 fa_1_COUT_014:53 0.848627016
54 fa_1_COUT_014:54 0.848627016
55 fa_1_COUT_014:55 0.848627016
56 fa_1_COUT_014:56 0.848627016
57 fa_1_COUT_014:57 0.848627016
58 fa_1_COUT_014:58 0.848627016
59 fa_1_COUT_014:59 0.848627016
60 fa_1_COUT_014:60 0.848627016
61 fa_1_COUT_014:61 0.848627016
62 fa_1_COUT_014:62 0.848627016
63 fa_1_COUT_014:63 0.848627016
64 fa_1_COUT_014:64 0.848627016
65 fa_1_COUT_014:65 0.848627016
66 fa_1_COUT_014:66 0.424313508
67 fa_1_COUT_014:67 0.868362528
68 fa_1_COUT_014:68 0.868362528
69 fa_1_COUT_014:69 0.868362528
70 fa_1_COUT_014:70 0.868362528
71 fa_1_COUT_014:71 0.868362528
72 fa_1_COUT_014:72 0.868362528
73 fa_1_COUT_014:73 0.868362528
74 fa_1_COUT_014:74 0.868362528
75 fa_1_COUT_014:75 0.868362528
76 fa_1_COUT_014:76 0.868362528
77 fa_1_COUT_014:77 0.868362528
78 fa_1_COUT_014:78 0.868362528
79 fa_1_COUT_014:79 0.868362528
80 fa_1_COUT_014:80 0.868362528
81 fa_1_COUT_014:81 0.868362528
82 fa_1_COUT_014:82 0.868362528
83 fa_1_COUT_014:83 0.868362528
84 fa_1_COUT_014:84 0.868362528
85 fa_1_COUT_014:85 0.868362528
86 fa_1_COUT_014:86 0.868362528
87 fa_1_COUT_014:87 0.868362528
88 fa_1_COUT_014:88 0.868362528
89 fa_1_COUT_014:89 0.868362528
90 fa_1_COUT_014:90 0.868362528
91 fa_1_COUT_014:91 0.868362528
92 fa_1_COUT_014:92 0.868362528
93 fa_1_COUT_014:93 0.868362528
94 fa_1_COUT_014:94 0.868362528
95 fa_1_COUT_014:95 0.868362528
96 fa_1_COUT_014:96 0.868362528
97 fa_1_COUT_014:97 0.868362528
98 fa_1_COUT_014:98 0.868362528
99 fa_1_COUT_014:99 0.868362528
100 fa_1_COUT_014:100 0.868362528
101 fa_1_COUT_014:101 0.868362528
102 fa_1_COUT_014:102 0.868362528
103 fa_1_COUT_014:103 0.868362528
104 fa_1_COUT_014:104 0.868362528
105 fa_1_COUT_014:105 0.868362528
106 fa_1_COUT_014:106 0.868362528
107 fa_1_COUT_014:107 0.868362528
108 fa_1_COUT_014:108 0.868362528
109 fa_1_COUT_014:109 0.858494772
110 fa_1_COUT_014:110 0.848627016
111 fa_1_COUT_014:111 0.848627016
112 fa_1_COUT_014:112 0.848627016
113 fa_1_COUT_014:113 0.848627016
114 fa_1_COUT_014:114 0.848627016
115 fa_1_COUT_014:115 0.848627016
116 fa_1_COUT_014:116 0.848627016
117 fa_1_COUT_014:117 0.848627016
118 fa_1_COUT_014:118 0.848627016
119 fa_1_COUT_014:119 0.848627016
120 fa_1_COUT_014:120 0.848627016
121 fa_1_COUT_014:121 0.848627016
122 fa_1_COUT_014:122 0.848627016
123 fa_1_COUT_014:123 0.848627016
124 fa_1_COUT_014:124 0.848627016
125 fa_1_COUT_014:125 0.848627016
126 fa_1_COUT_014:126 0.848627016
127 fa_1_COUT_014:127 0.848627016
128 fa_1_COUT_014:128 0.848627016
129 fa_1_COUT_014:129 0.848627016
130 fa_1_COUT_014:130 0.848627016
131 fa_1_COUT_014:131 0.424313508
*RES
1 u0:COUT fa_1_COUT_014:1 0
2 fa_1_COUT_014:1 fa_1_COUT_014:2 745.680956
3 fa_1_COUT_014:2 fa_1_COUT_014:3 745.680956
4 fa_1_COUT_014:3 fa_1_COUT_014:4 745.680956
5 fa_1_COUT_014:4 fa_1_COUT_014:5 745.680956
6 fa_1_COUT_014:5 fa_1_COUT_014:6 745.680956
7 fa_1_COUT_014:6 fa_1_COUT_014:7 745.680956
8 fa_1_COUT_014:7 fa_1_COUT_014:8 745.680956
9 fa_1_COUT_014:8 fa_1_COUT_014:9 745.680956
10 fa_1_COUT_014:9 fa_1_COUT_014:10 745.680956
11 fa_1_COUT_014:10 fa_1_COUT_014:11 745.680956
12 fa_1_COUT_014:11 fa_1_COUT_014:12 745.680956
13 fa_1_COUT_014:12 fa_1_COUT_014:13 745.680956
14 fa_1_COUT_014:13 fa_1_COUT_014:14 745.680956
15 fa_1_COUT_014:14 fa_1_COUT_014:15 745.680956
16 fa_1_COUT_014:15 fa_1_COUT_014:16 745.680956
17 fa_1_COUT_014:16 fa_1_COUT_014:17 745.680956
18 fa_1_COUT_014:17 fa_1_COUT_014:18 745.680956
19 fa_1_COUT_014:18 fa_1_COUT_014:19 745.680956
20 fa_1_COUT_014:19 fa_1_COUT_014:20 745.680956
21 fa_1_COUT_014:20 fa_1_COUT_014:21 745.680956
22 fa_1_COUT_014:21 fa_1_COUT_014:22 745.680956
23 fa_1_COUT_014:22 fa_1_COUT_014:23 745.680956
24 fa_1_COUT_014:23 fa_1_COUT_014:24 745.680956
25 fa_1_COUT_014:24 fa_1_COUT_014:25 745.680956
26 fa_1_COUT_014:25 fa_1_COUT_014:26 745.680956
27 fa_1_COUT_014:26 fa_1_COUT_014:27 745.680956
28 fa_1_COUT_014:27 fa_1_COUT_014:28 745.680956
29 fa_1_COUT_014:28 fa_1_COUT_014:29 745.680956
30 fa_1_COUT_014:29 fa_1_COUT_014:30 745.680956
31 fa_1_COUT_014:30 fa_1_COUT_014:31 745.680956
32 fa_1_COUT_014:31 fa_1_COUT_014:32 745.680956
33 fa_1_COUT_014:32 fa_1_COUT_014:33 745.680956
34 fa_1_COUT_014:33 fa_1_COUT_014:34 745.680956
35 fa_1_COUT_014:34 fa_1_COUT_014:35 745.680956
36 fa_1_COUT_014:35 fa_1_COUT_014:36 745.680956
37 fa_1_COUT_014:36 fa_1_COUT_014:37 745.680956
38 fa_1_COUT_014:37 fa_1_COUT_014:38 745.680956
39 fa_1_COUT_014:38 fa_1_COUT_014:39 745.680956
40 fa_1_COUT_014:39 fa_1_COUT_014:40 745.680956
41 fa_1_COUT_014:40 fa_1_COUT_014:41 745.680956
42 fa_1_COUT_014:41 fa_1_COUT_014:42 745.680956
43 fa_1_COUT_014:42 fa_1_COUT_014:43 745.680956
44 fa_1_COUT_014:43 fa_1_COUT_014:44 745.680956
45 fa_1_COUT_014:44 fa_1_COUT_014:45 728.733662
46 fa_1_COUT_014:45 fa_1_COUT_014:46 728.733662
47 fa_1_COUT_014:46 fa_1_COUT_014:47 728.733662
48 fa_1_COUT_014:47 fa_1_COUT_014:48 728.733662
49 fa_1_COUT_014:48 fa_1_COUT_014:49 728.733662
50 fa_1_COUT_014:49 fa_1_COUT_014:50 728.733662
51 fa_1_COUT_014:50 fa_1_COUT_014:51 728.733662
52 fa_1_COUT_014:51 fa_1_COUT_014:52 728.733662
53 fa_1_COUT_014:52 fa_1_COUT_014:53 728.733662
54 fa_1_COUT_014:53 fa_1_COUT_014:54 728.733662
55 fa_1_COUT_014:54 fa_1_COUT_014:55 728.733662
56 fa_1_COUT_014:55 fa_1_COUT_014:56 728.733662
57 fa_1_COUT_014:56 fa_1_COUT_014:57 728.733662
58 fa_1_COUT_014:57 fa_1_COUT_014:58 728.733662
59 fa_1_COUT_014:58 fa_1_COUT_014:59 728.733662
60 fa_1_COUT_014:59 fa_1_COUT_014:60 728.733662
61 fa_1_COUT_014:60 fa_1_COUT_014:61 728.733662
62 fa_1_COUT_014:61 fa_1_COUT_014:62 728.733662
63 fa_1_COUT_014:62 fa_1_COUT_014:63 728.733662
64 fa_1_COUT_014:63 fa_1_COUT_014:64 728.733662
65 fa_1_COUT_014:64 fa_1_COUT_014:65 728.733662
66 fa_1_COUT_014:65 fa_1_COUT_014:66 728.733662
67 fa_1_COUT_014:66 u1:A 0
68 fa_1_COUT_014:44 fa_1_COUT_014:67 745.680956
69 fa_1_COUT_014:67 fa_1_COUT_014:68 745.680956
70 fa_1_COUT_014:68 fa_1_COUT_014:69 745.680956
71 fa_1_COUT_014:69 fa_1_COUT_014:70 745.680956
72 fa_1_COUT_014:70 fa_1_COUT_014:71 745.680956
73 fa_1_COUT_014:71 fa_1_COUT_014:72 745.680956
74 fa_1_COUT_014:72 fa_1_COUT_014:73 745.680956
75 fa_1_COUT_014:73 fa_1_COUT_014:74 745.680956
76 fa_1_COUT_014:74 fa_1_COUT_014:75 745.680956
77 fa_1_COUT_014:75 fa_1_COUT_014:76 745.680956
78 fa_1_COUT_014:76 fa_1_COUT_014:77 745.680956
79 fa_1_COUT_014:77 fa_1_COUT_014:78 745.680956
80 fa_1_COUT_014:78 fa_1_COUT_014:79 745.680956
81 fa_1_COUT_014:79 fa_1_COUT_014:80 745.680956
82 fa_1_COUT_014:80 fa_1_COUT_014:81 745.680956
83 fa_1_COUT_014:81 fa_1_COUT_014:82 745.680956
84 fa_1_COUT_014:82 fa_1_COUT_014:83 745.680956
85 fa_1_COUT_014:83 fa_1_COUT_014:84 745.680956
86 fa_1_COUT_014:84 fa_1_COUT_014:85 745.680956
87 fa_1_COUT_014:85 fa_1_COUT_014:86 745.680956
88 fa_1_COUT_014:86 fa_1_COUT_014:87 745.680956
89 fa_1_COUT_014:87 fa_1_COUT_014:88 745.680956
90 fa_1_COUT_014:88 fa_1_COUT_014:89 745.680956
91 fa_1_COUT_014:89 fa_1_COUT_014:90 745.680956
92 fa_1_COUT_014:90 fa_1_COUT_014:91 745.680956
93 fa_1_COUT_014:91 fa_1_COUT_014:92 745.680956
94 fa_1_COUT_014:92 fa_1_COUT_014:93 745.680956
95 fa_1_COUT_014:93 fa_1_COUT_014:94 745.680956
96 fa_1_COUT_014:94 fa_1_COUT_014:95 745.680956
97 fa_1_COUT_014:95 fa_1_COUT_014:96 745.680956
98 fa_1_COUT_014:96 fa_1_COUT_014:97 745.680956
99 fa_1_COUT_014:97 fa_1_COUT_014:98 745.680956
100 fa_1_COUT_014:98 fa_1_COUT_014:99 745.680956
101 fa_1_COUT_014:99 fa_1_COUT_014:100 745.680956
102 fa_1_COUT_014:100 fa_1_COUT_014:101 745.680956
103 fa_1_COUT_014:101 fa_1_COUT_014:102 745.680956
104 fa_1_COUT_014:102 fa_1_COUT_014:103 745.680956
105 fa_1_COUT_014:103 fa_1_COUT_014:104 745.680956
106 fa_1_COUT_014:104 fa_1_COUT_014:105 745.680956
107 fa_1_COUT_014:105 fa_1_COUT_014:106 745.680956
108 fa_1_COUT_014:106 fa_1_COUT_014:107 745.680956
109 fa_1_COUT_014:107 fa_1_COUT_014:108 745.680956
110 fa_1_COUT_014:108 fa_1_COUT_014:109 745.680956
111 fa_1_COUT_014:109 fa_1_COUT_014:110 728.733662
112 fa_1_COUT_014:110 fa_1_COUT_014:111 728.733662
113 fa_1_COUT_014:111 fa_1_COUT_014:112 728.733662
114 fa_1_COUT_014:112 fa_1_COUT_014:113 728.733662
115 fa_1_COUT_014:113 fa_1_COUT_014:114 728.733662
116 fa_1_COUT_014:114 fa_1_COUT_014:115 728.733662
117 fa_1_COUT_014:115 fa_1_COUT_014:116 728.733662
118 fa_1_COUT_014:116 fa_1_COUT_014:117 728.733662
119 fa_1_COUT_014:117 fa_1_COUT_014:118 728.733662
120 fa_1_COUT_014:118 fa_1_COUT_014:119 728.733662
121 fa_1_COUT_014:119 fa_1_COUT_014:120 728.733662
122 fa_1_COUT_014:120 fa_1_COUT_014:121 728.733662
123 fa_1_COUT_014:121 fa_1_COUT_014:122 728.733662
124 fa_1_COUT_014:122 fa_1_COUT_014:123 728.733662
125 fa_1_COUT_014:123 fa_1_COUT_014:124 728.733662
126 fa_1_COUT_014:124 fa_1_COUT_014:125 728.733662
127 fa_1_COUT_014:125 fa_1_COUT_014:126 728.733662
128 fa_1_COUT_014:126 fa_1_COUT_014:127 728.733662
129 fa_1_COUT_014:127 fa_1_COUT_014:128 728.733662
130 fa_1_COUT_014:128 fa_1_COUT_014:129 728.733662
131 fa_1_COUT_014:129 fa_1_COUT_014:130 728.733662
132 fa_1_COUT_014:130 fa_1_COUT_014:131 728.733662
133 fa_1_COUT_014:131 u2:A 0
*END
