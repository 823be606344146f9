// Written by abceff nets -seed 1
// Case net fa_1_COUT_004: fa_1 COUT driving a htree of fanout 2 in met1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_COUT_004"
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

*D_NET fa_1_COUT_004 102.815241
*CONN
*I u0:COUT O *D sky130_fd_sc_hd__fa_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 fa_1_COUT_004:1 0.421373938
2 fa_1_COUT_004:2 0.842747875
3 fa_1_COUT_004:3 0.842747875
4 fa_1_COUT_004:4 0.842747875
5 fa_1_COUT_004:5 0.842747875
6 fa_1_COUT_004:6 0.842747875
7 fa_1_COUT_004:7 0.842747875
8 fa_1_COUT_004:8 0.842747875
9 fa_1_COUT_004:9 0.842747875
10 fa_1_COUT_004:10 0.842747875
11 fa_1_COUT_004:11 0.842747875
12 fa_1_COUT_004:12 0.842747875
13 fa_1_COUT_004:13 0.842747875
14 fa_1_COUT_004:14 0.842747875
15 fa_1_COUT_004:15 0.842747875
16 fa_1_COUT_004:16 0.842747875
17 fa_1_COUT_004:17 0.842747875
18 fa_1_COUT_004:18 0.842747875
19 fa_1_COUT_004:19 0.842747875
20 fa_1_COUT_004:20 0.842747875
21 fa_1_COUT_004:21 0.842747875
22 fa_1_COUT_004:22 0.842747875
23 fa_1_COUT_004:23 0.842747875
24 fa_1_COUT_004:24 0.842747875
25 fa_1_COUT_004:25 0.842747875
26 fa_1_COUT_004:26 0.842747875
27 fa_1_COUT_004:27 0.842747875
28 fa_1_COUT_004:28 0.842747875
29 fa_1_COUT_004:29 0.842747875
30 fa_1_COUT_004:30 0.842747875
31 fa_1_COUT_004:31 0.842747875
32 fa_1_COUT_004:32 0.842747875
33 fa_1_COUT_004:33 0.842747875
34 fa_1_COUT_004:34 0.842747875
35 fa_1_COUT_004:35 0.842747875
36 fa_1_COUT_004:36 0.842747875
37 fa_1_COUT_004:37 0.842747875
38 fa_1_COUT_004:38 0.842747875
39 fa_1_COUT_004:39 0.842747875
40 fa_1_COUT_004:40 0.842747875
41 fa_1_COUT_004:41 0.842747875
42 fa_1_COUT_004:42 0.842747875
43 fa_1_COUT_004:43 0.842747875
44 fa_1_COUT_004:44 0.842747875
45 fa_1_COUT_004:45 0.842747875
46 fa_1_COUT_004:46 0.842747875
47 fa_1_COUT_004:47 0.842747875
48 fa_1_COUT_004:48 0.842747875
49 fa_1_COUT_004:49 0.842747875
50 fa_1_COUT_004:50 0.842747875
51 fa_1_COUT_004:51 0.842747875
52 fa_1_COUT_004:52 0.842747875
53 fa_1_COUT_004:53 0.842747875
54 fa_1_COUT_004:54 0.842747875
55 fa_1_COUT_004:55 0.842747875
56 fa_1_COUT_004:56 0.842747875
57 fa_1_COUT_004:57 0.842747875
58 fa_1_COUT_004:58 0.842747875
59 fa_1_COUT_004:59 0.842747875
60 fa_1_COUT_004:60 0.842747875
61 fa_1_COUT_004:61 0.842747875
62 fa_1_COUT_004:62 1.25052911
63 fa_1_COUT_004:63 0.829155167
64 fa_1_COUT_004:64 0.829155167
65 fa_1_COUT_004:65 0.829155167
66 fa_1_COUT_004:66 0.829155167
67 fa_1_COUT_004:67 0.829155167
68 fa_1_COUT_004:68 0.829155167
69 fa_1_COUT_004:69 0.829155167
70 fa_1_COUT_004:70 0.829155167
71 fa_1_COUT_004:71 0.829155167
72 fa_1_COUT_004:72 0.829155167
73 fa_1_COUT_004:73 0.829155167
74 fa_1_COUT_004:74 0.829155167
75 fa_1_COUT_004:75 0.829155167
76 fa_1_COUT_004:76 0.829155167
77 fa_1_COUT_004:77 0.829155167
78 fa_1_COUT_004:78 0.829155167
79 fa_1_COUT_004:79 0.829155167
80 fa_1_COUT_004:80 0.829155167
81 fa_1_COUT_004:81 0.829155167
82 fa_1_COUT_004:82 0.829155167
83 fa_1_COUT_004:83 0.829155167
84 fa_1_COUT_004:84 0.829155167
85 fa_1_COUT_004:85 0.829155167
86 fa_1_COUT_004:86 0.829155167
87 fa_1_COUT_004:87 0.829155167
88 fa_1_COUT_004:88 0.829155167
89 fa_1_COUT_004:89 0.829155167
90 fa_1_COUT_004:90 0.829155167
91 fa_1_COUT_004:91 0.829155167
92 fa_1_COUT_004:92 0.829155167
93 fa_1_COUT_004:93 0.414577584
94 fa_1_COUT_004:94 0.829155167
95 fa_1_COUT_004:95 0.829155167
96 fa_1_COUT_004:96 0.829155167
97 fa_1_COUT_004:97 0.829155167
98 fa_1_COUT_004:98 0.829155167
99 fa_1_COUT_004:99 0.829155167
100 fa_1_COUT_004:100 0.829155167
101 fa_1_COUT_004:101 0.829155167
102 fa_1_COUT_004:102 0.829155167
103 fa_1_COUT_004:103 0.829155167
104 fa_1_COUT_004:104 0.829155167
105 fa_1_COUT_004:105 0.829155167
106 fa_1_COUT_004:106 0.829155167
107 fa_1_COUT_004:107 0.829155167
108 fa_1_COUT_004:108 0.829155167
109 fa_1_COUT_004:109 0.829155167
110 fa_1_COUT_004:110 0.829155167
111 fa_1_COUT_004:111 0.829155167
112 fa_1_COUT_004:112 0.829155167
113 fa_1_COUT_004:113 0.829155167
114 fa_1_COUT_004:114 0.829155167
115 fa_1_COUT_004:115 0.829155167
116 fa_1_COUT_004:116 0.829155167
117 fa_1_COUT_004:117 0.829155167
118 fa_1_COUT_004:118 0.829155167
119 fa_1_COUT_004:119 0.829155167
120 fa_1_COUT_004:120 0.829155167
121 fa_1_COUT_004:121 0.829155167
122 fa_1_COUT_004:122 0.829155167
123 fa_1_COUT_004:123 0.829155167
124 fa_1_COUT_004:124 0.414577584
*RES
1 u0:COUT fa_1_COUT_004:1 0
2 fa_1_COUT_004:1 fa_1_COUT_004:2 8.87924281
3 fa_1_COUT_004:2 fa_1_COUT_004:3 8.87924281
4 fa_1_COUT_004:3 fa_1_COUT_004:4 8.87924281
5 fa_1_COUT_004:4 fa_1_COUT_004:5 8.87924281
6 fa_1_COUT_004:5 fa_1_COUT_004:6 8.87924281
7 fa_1_COUT_004:6 fa_1_COUT_004:7 8.87924281
8 fa_1_COUT_004:7 fa_1_COUT_004:8 8.87924281
9 fa_1_COUT_004:8 fa_1_COUT_004:9 8.87924281
10 fa_1_COUT_004:9 fa_1_COUT_004:10 8.87924281
11 fa_1_COUT_004:10 fa_1_COUT_004:11 8.87924281
12 fa_1_COUT_004:11 fa_1_COUT_004:12 8.87924281
13 fa_1_COUT_004:12 fa_1_COUT_004:13 8.87924281
14 fa_1_COUT_004:13 fa_1_COUT_004:14 8.87924281
15 fa_1_COUT_004:14 fa_1_COUT_004:15 8.87924281
16 fa_1_COUT_004:15 fa_1_COUT_004:16 8.87924281
17 fa_1_COUT_004:16 fa_1_COUT_004:17 8.87924281
18 fa_1_COUT_004:17 fa_1_COUT_004:18 8.87924281
19 fa_1_COUT_004:18 fa_1_COUT_004:19 8.87924281
20 fa_1_COUT_004:19 fa_1_COUT_004:20 8.87924281
21 fa_1_COUT_004:20 fa_1_COUT_004:21 8.87924281
22 fa_1_COUT_004:21 fa_1_COUT_004:22 8.87924281
23 fa_1_COUT_004:22 fa_1_COUT_004:23 8.87924281
24 fa_1_COUT_004:23 fa_1_COUT_004:24 8.87924281
25 fa_1_COUT_004:24 fa_1_COUT_004:25 8.87924281
26 fa_1_COUT_004:25 fa_1_COUT_004:26 8.87924281
27 fa_1_COUT_004:26 fa_1_COUT_004:27 8.87924281
28 fa_1_COUT_004:27 fa_1_COUT_004:28 8.87924281
29 fa_1_COUT_004:28 fa_1_COUT_004:29 8.87924281
30 fa_1_COUT_004:29 fa_1_COUT_004:30 8.87924281
31 fa_1_COUT_004:30 fa_1_COUT_004:31 8.87924281
32 fa_1_COUT_004:31 fa_1_COUT_004:32 8.87924281
33 fa_1_COUT_004:32 fa_1_COUT_004:33 8.87924281
34 fa_1_COUT_004:33 fa_1_COUT_004:34 8.87924281
35 fa_1_COUT_004:34 fa_1_COUT_004:35 8.87924281
36 fa_1_COUT_004:35 fa_1_COUT_004:36 8.87924281
37 fa_1_COUT_004:36 fa_1_COUT_004:37 8.87924281
38 fa_1_COUT_004:37 fa_1_COUT_004:38 8.87924281
39 fa_1_COUT_004:38 fa_1_COUT_004:39 8.87924281
40 fa_1_COUT_004:39 fa_1_COUT_004:40 8.87924281
41 fa_1_COUT_004:40 fa_1_COUT_004:41 8.87924281
42 fa_1_COUT_004:41 fa_1_COUT_004:42 8.87924281
43 fa_1_COUT_004:42 fa_1_COUT_004:43 8.87924281
44 fa_1_COUT_004:43 fa_1_COUT_004:44 8.87924281
45 fa_1_COUT_004:44 fa_1_COUT_004:45 8.87924281
46 fa_1_COUT_004:45 fa_1_COUT_004:46 8.87924281
47 fa_1_COUT_004:46 fa_1_COUT_004:47 8.87924281
48 fa_1_COUT_004:47 fa_1_COUT_004:48 8.87924281
49 fa_1_COUT_004:48 fa_1_COUT_004:49 8.87924281
50 fa_1_COUT_004:49 fa_1_COUT_004:50 8.87924281
51 fa_1_COUT_004:50 fa_1_COUT_004:51 8.87924281
52 fa_1_COUT_004:51 fa_1_COUT_004:52 8.87924281
53 fa_1_COUT_004:52 fa_1_COUT_004:53 8.87924281
54 fa_1_COUT_004:53 fa_1_COUT_004:54 8.87924281
55 fa_1_COUT_004:54 fa_1_COUT_004:55 8.87924281
56 fa_1_COUT_004:55 fa_1_COUT_004:56 8.87924281
57 fa_1_COUT_004:56 fa_1_COUT_004:57 8.87924281
58 fa_1_COUT_004:57 fa_1_COUT_004:58 8.87924281
59 fa_1_COUT_004:58 fa_1_COUT_004:59 8.87924281
60 fa_1_COUT_004:59 fa_1_COUT_004:60 8.87924281
61 fa_1_COUT_004:60 fa_1_COUT_004:61 8.87924281
62 fa_1_COUT_004:61 fa_1_COUT_004:62 8.87924281
63 fa_1_COUT_004:62 fa_1_COUT_004:63 8.73602921
64 fa_1_COUT_004:63 fa_1_COUT_004:64 8.73602921
65 fa_1_COUT_004:64 fa_1_COUT_004:65 8.73602921
66 fa_1_COUT_004:65 fa_1_COUT_004:66 8.73602921
67 fa_1_COUT_004:66 fa_1_COUT_004:67 8.73602921
68 fa_1_COUT_004:67 fa_1_COUT_004:68 8.73602921
69 fa_1_COUT_004:68 fa_1_COUT_004:69 8.73602921
70 fa_1_COUT_004:69 fa_1_COUT_004:70 8.73602921
71 fa_1_COUT_004:70 fa_1_COUT_004:71 8.73602921
72 fa_1_COUT_004:71 fa_1_COUT_004:72 8.73602921
73 fa_1_COUT_004:72 fa_1_COUT_004:73 8.73602921
74 fa_1_COUT_004:73 fa_1_COUT_004:74 8.73602921
75 fa_1_COUT_004:74 fa_1_COUT_004:75 8.73602921
76 fa_1_COUT_004:75 fa_1_COUT_004:76 8.73602921
77 fa_1_COUT_004:76 fa_1_COUT_004:77 8.73602921
78 fa_1_COUT_004:77 fa_1_COUT_004:78 8.73602921
79 fa_1_COUT_004:78 fa_1_COUT_004:79 8.73602921
80 fa_1_COUT_004:79 fa_1_COUT_004:80 8.73602921
81 fa_1_COUT_004:80 fa_1_COUT_004:81 8.73602921
82 fa_1_COUT_004:81 fa_1_COUT_004:82 8.73602921
83 fa_1_COUT_004:82 fa_1_COUT_004:83 8.73602921
84 fa_1_COUT_004:83 fa_1_COUT_004:84 8.73602921
85 fa_1_COUT_004:84 fa_1_COUT_004:85 8.73602921
86 fa_1_COUT_004:85 fa_1_COUT_004:86 8.73602921
87 fa_1_COUT_004:86 fa_1_COUT_004:87 8.73602921
88 fa_1_COUT_004:87 fa_1_COUT_004:88 8.73602921
89 fa_1_COUT_004:88 fa_1_COUT_004:89 8.73602921
90 fa_1_COUT_004:89 fa_1_COUT_004:90 8.73602921
91 fa_1_COUT_004:90 fa_1_COUT_004:91 8.73602921
92 fa_1_COUT_004:91 fa_1_COUT_004:92 8.73602921
93 fa_1_COUT_004:92 fa_1_COUT_004:93 8.73602921
94 fa_1_COUT_004:93 u1:A 0
95 fa_1_COUT_004:62 fa_1_COUT_004:94 8.73602921
96 fa_1_COUT_004:94 fa_1_COUT_004:95 8.73602921
97 fa_1_COUT_004:95 fa_1_COUT_004:96 8.73602921
98 fa_1_COUT_004:96 fa_1_COUT_004:97 8.73602921
99 fa_1_COUT_004:97 fa_1_COUT_004:98 8.73602921
100 fa_1_COUT_004:98 fa_1_COUT_004:99 8.73602921
101 fa_1_COUT_004:99 fa_1_COUT_004:100 8.73602921
102 fa_1_COUT_004:100 fa_1_COUT_004:101 8.73602921
103 fa_1_COUT_004:101 fa_1_COUT_004:102 8.73602921
104 fa_1_COUT_004:102 fa_1_COUT_004:103 8.73602921
105 fa_1_COUT_004:103 fa_1_COUT_004:104 8.73602921
106 fa_1_COUT_004:104 fa_1_COUT_004:105 8.73602921
107 fa_1_COUT_004:105 fa_1_COUT_004:106 8.73602921
108 fa_1_COUT_004:106 fa_1_COUT_004:107 8.73602921
109 fa_1_COUT_004:107 fa_1_COUT_004:108 8.73602921
110 fa_1_COUT_004:108 fa_1_COUT_004:109 8.73602921
111 fa_1_COUT_004:109 fa_1_COUT_004:110 8.73602921
112 fa_1_COUT_004:110 fa_1_COUT_004:111 8.73602921
113 fa_1_COUT_004:111 fa_1_COUT_004:112 8.73602921
114 fa_1_COUT_004:112 fa_1_COUT_004:113 8.73602921
115 fa_1_COUT_004:113 fa_1_COUT_004:114 8.73602921
116 fa_1_COUT_004:114 fa_1_COUT_004:115 8.73602921
117 fa_1_COUT_004:115 fa_1_COUT_004:116 8.73602921
118 fa_1_COUT_004:116 fa_1_COUT_004:117 8.73602921
119 fa_1_COUT_004:117 fa_1_COUT_004:118 8.73602921
120 fa_1_COUT_004:118 fa_1_COUT_004:119 8.73602921
121 fa_1_COUT_004:119 fa_1_COUT_004:120 8.73602921
122 fa_1_COUT_004:120 fa_1_COUT_004:121 8.73602921
123 fa_1_COUT_004:121 fa_1_COUT_004:122 8.73602921
124 fa_1_COUT_004:122 fa_1_COUT_004:123 8.73602921
125 fa_1_COUT_004:123 fa_1_COUT_004:124 8.73602921
126 fa_1_COUT_004:124 u2:A 0
*END
