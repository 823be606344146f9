// Written by abceff nets -seed 1
// Case net inv_1_Y_014: inv_1 Y driving a htree of fanout 4 in li1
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

*D_NET inv_1_Y_014 104.578307
*CONN
*I u0:Y O *D sky130_fd_sc_hd__inv_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*I u3:A I *D sky130_fd_sc_hd__xnor2_1
*I u4:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 inv_1_Y_014:1 0.435742946
2 inv_1_Y_014:2 0.871485891
3 inv_1_Y_014:3 0.871485891
4 inv_1_Y_014:4 0.871485891
5 inv_1_Y_014:5 0.871485891
6 inv_1_Y_014:6 0.871485891
7 inv_1_Y_014:7 0.871485891
8 inv_1_Y_014:8 0.871485891
9 inv_1_Y_014:9 0.871485891
10 inv_1_Y_014:10 0.871485891
11 inv_1_Y_014:11 0.871485891
12 inv_1_Y_014:12 0.871485891
13 inv_1_Y_014:13 0.871485891
14 inv_1_Y_014:14 0.871485891
15 inv_1_Y_014:15 0.871485891
16 inv_1_Y_014:16 0.871485891
17 inv_1_Y_014:17 0.871485891
18 inv_1_Y_014:18 0.871485891
19 inv_1_Y_014:19 0.871485891
20 inv_1_Y_014:20 0.871485891
21 inv_1_Y_014:21 0.871485891
22 inv_1_Y_014:22 0.871485891
23 inv_1_Y_014:23 0.871485891
24 inv_1_Y_014:24 0.871485891
25 inv_1_Y_014:25 0.871485891
26 inv_1_Y_014:26 0.871485891
27 inv_1_Y_014:27 0.871485891
28 inv_1_Y_014:28 0.871485891
29 inv_1_Y_014:29 0.871485891
30 inv_1_Y_014:30 0.871485891
31 inv_1_Y_014:31 1.30722884
32 inv_1_Y_014:32 0.871485891
33 inv_1_Y_014:33 0.871485891
34 inv_1_Y_014:34 0.871485891
35 inv_1_Y_014:35 0.871485891
36 inv_1_Y_014:36 0.871485891
37 inv_1_Y_014:37 0.871485891
38 inv_1_Y_014:38 0.871485891
39 inv_1_Y_014:39 0.871485891
40 inv_1_Y_014:40 0.871485891
41 inv_1_Y_014:41 0.871485891
42 inv_1_Y_014:42 0.871485891
43 inv_1_Y_014:43 0.871485891
44 inv_1_Y_014:44 0.871485891
45 inv_1_Y_014:45 0.871485891
46 inv_1_Y_014:46 1.30722884
47 inv_1_Y_014:47 0.871485891
48 inv_1_Y_014:48 0.871485891
49 inv_1_Y_014:49 0.871485891
50 inv_1_Y_014:50 0.871485891
51 inv_1_Y_014:51 0.871485891
52 inv_1_Y_014:52 0.871485891
53 inv_1_Y_014:53 0.871485891
54 inv_1_Y_014:54 0.871485891
55 inv_1_Y_014:55 0.871485891
56 inv_1_Y_014:56 0.871485891
57 inv_1_Y_014:57 0.871485891
58 inv_1_Y_014:58 0.871485891
59 inv_1_Y_014:59 0.871485891
60 inv_1_Y_014:60 0.871485891
61 inv_1_Y_014:61 0.435742946
62 inv_1_Y_014:62 0.871485891
63 inv_1_Y_014:63 0.871485891
64 inv_1_Y_014:64 0.871485891
65 inv_1_Y_014:65 0.871485891
66 inv_1_Y_014:66 0.871485891
67 inv_1_Y_014:67 0.871485891
68 inv_1_Y_014:68 0.871485891
69 inv_1_Y_014:69 0.871485891
70 inv_1_Y_014:70 0.871485891
71 inv_1_Y_014:71 0.871485891
72 inv_1_Y_014:72 0.871485891
73 inv_1_Y_014:73 0.871485891
74 inv_1_Y_014:74 0.871485891
75 inv_1_Y_014:75 0.871485891
76 inv_1_Y_014:76 0.435742946
77 inv_1_Y_014:77 0.871485891
78 inv_1_Y_014:78 0.871485891
79 inv_1_Y_014:79 0.871485891
80 inv_1_Y_014:80 0.871485891
81 inv_1_Y_014:81 0.871485891
82 inv_1_Y_014:82 0.871485891
83 inv_1_Y_014:83 0.871485891
84 inv_1_Y_014:84 0.871485891
85 inv_1_Y_014:85 0.871485891
86 inv_1_Y_014:86 0.871485891
87 inv_1_Y_014:87 0.871485891
88 inv_1_Y_014:88 0.871485891
89 inv_1_Y_014:89 0.871485891
90 inv_1_Y_014:90 0.871485891
91 inv_1_Y_014:91 1.30722884
92 inv_1_Y_014:92 0.871485891
93 inv_1_Y_014:93 0.871485891
94 inv_1_Y_014:94 0.871485891
95 inv_1_Y_014:95 0.871485891
96 inv_1_Y_014:96 0.871485891
97 inv_1_Y_014:97 0.871485891
98 inv_1_Y_014:98 0.871485891
99 inv_1_Y_014:99 0.871485891
100 inv_1_Y_014:100 0.871485891
101 inv_1_Y_014:101 0.871485891
102 inv_1_Y_014:102 0.871485891
103 inv_1_Y_014:103 0.871485891
104 inv_1_Y_014:104 0.871485891
105 inv_1_Y_014:105 0.871485891
106 inv_1_Y_014:106 0.435742946
107 inv_1_Y_014:107 0.871485891
108 inv_1_Y_014:108 0.871485891
109 inv_1_Y_014:109 0.871485891
110 inv_1_Y_014:110 0.871485891
111 inv_1_Y_014:111 0.871485891
112 inv_1_Y_014:112 0.871485891
113 inv_1_Y_014:113 0.871485891
114 inv_1_Y_014:114 0.871485891
115 inv_1_Y_014:115 0.871485891
116 inv_1_Y_014:116 0.871485891
117 inv_1_Y_014:117 0.871485891
118 inv_1_Y_014:118 0.871485891
119 inv_1_Y_014:119 0.871485891
120 inv_1_Y_014:120 0.871485891
121 inv_1_Y_014:121 0.435742946
*RES
1 u0:Y inv_1_Y_014:1 0
2 inv_1_Y_014:1 inv_1_Y_014:2 748.363054
3 inv_1_Y_014:2 inv_1_Y_014:3 748.363054
4 inv_1_Y_014:3 inv_1_Y_014:4 748.363054
5 inv_1_Y_014:4 inv_1_Y_014:5 748.363054
6 inv_1_Y_014:5 inv_1_Y_014:6 748.363054
7 inv_1_Y_014:6 inv_1_Y_014:7 748.363054
8 inv_1_Y_014:7 inv_1_Y_014:8 748.363054
9 inv_1_Y_014:8 inv_1_Y_014:9 748.363054
10 inv_1_Y_014:9 inv_1_Y_014:10 748.363054
11 inv_1_Y_014:10 inv_1_Y_014:11 748.363054
12 inv_1_Y_014:11 inv_1_Y_014:12 748.363054
13 inv_1_Y_014:12 inv_1_Y_014:13 748.363054
14 inv_1_Y_014:13 inv_1_Y_014:14 748.363054
15 inv_1_Y_014:14 inv_1_Y_014:15 748.363054
16 inv_1_Y_014:15 inv_1_Y_014:16 748.363054
17 inv_1_Y_014:16 inv_1_Y_014:17 748.363054
18 inv_1_Y_014:17 inv_1_Y_014:18 748.363054
19 inv_1_Y_014:18 inv_1_Y_014:19 748.363054
20 inv_1_Y_014:19 inv_1_Y_014:20 748.363054
21 inv_1_Y_014:20 inv_1_Y_014:21 748.363054
22 inv_1_Y_014:21 inv_1_Y_014:22 748.363054
23 inv_1_Y_014:22 inv_1_Y_014:23 748.363054
24 inv_1_Y_014:23 inv_1_Y_014:24 748.363054
25 inv_1_Y_014:24 inv_1_Y_014:25 748.363054
26 inv_1_Y_014:25 inv_1_Y_014:26 748.363054
27 inv_1_Y_014:26 inv_1_Y_014:27 748.363054
28 inv_1_Y_014:27 inv_1_Y_014:28 748.363054
29 inv_1_Y_014:28 inv_1_Y_014:29 748.363054
30 inv_1_Y_014:29 inv_1_Y_014:30 748.363054
31 inv_1_Y_014:30 inv_1_Y_014:31 748.363054
32 inv_1_Y_014:31 inv_1_Y_014:32 748.363054
33 inv_1_Y_014:32 inv_1_Y_014:33 748.363054
34 inv_1_Y_014:33 inv_1_Y_014:34 748.363054
35 inv_1_Y_014:34 inv_1_Y_014:35 748.363054
36 inv_1_Y_014:35 inv_1_Y_014:36 748.363054
37 inv_1_Y_014:36 inv_1_Y_014:37 748.363054
38 inv_1_Y_014:37 inv_1_Y_014:38 748.363054
39 inv_1_Y_014:38 inv_1_Y_014:39 748.363054
40 inv_1_Y_014:39 inv_1_Y_014:40 748.363054
41 inv_1_Y_014:40 inv_1_Y_014:41 748.363054
42 inv_1_Y_014:41 inv_1_Y_014:42 748.363054
43 inv_1_Y_014:42 inv_1_Y_014:43 748.363054
44 inv_1_Y_014:43 inv_1_Y_014:44 748.363054
45 inv_1_Y_014:44 inv_1_Y_014:45 748.363054
46 inv_1_Y_014:45 inv_1_Y_014:46 748.363054
47 inv_1_Y_014:46 inv_1_Y_014:47 748.363054
48 inv_1_Y_014:47 inv_1_Y_014:48 748.363054
49 inv_1_Y_014:48 inv_1_Y_014:49 748.363054
50 inv_1_Y_014:49 inv_1_Y_014:50 748.363054
51 inv_1_Y_014:50 inv_1_Y_014:51 748.363054
52 inv_1_Y_014:51 inv_1_Y_014:52 748.363054
53 inv_1_Y_014:52 inv_1_Y_014:53 748.363054
54 inv_1_Y_014:53 inv_1_Y_014:54 748.363054
55 inv_1_Y_014:54 inv_1_Y_014:55 748.363054
56 inv_1_Y_014:55 inv_1_Y_014:56 748.363054
57 inv_1_Y_014:56 inv_1_Y_014:57 748.363054
58 inv_1_Y_014:57 inv_1_Y_014:58 748.363054
59 inv_1_Y_014:58 inv_1_Y_014:59 748.363054
60 inv_1_Y_014:59 inv_1_Y_014:60 748.363054
61 inv_1_Y_014:60 inv_1_Y_014:61 748.363054
62 inv_1_Y_014:61 u1:A 0
63 inv_1_Y_014:46 inv_1_Y_014:62 748.363054
64 inv_1_Y_014:62 inv_1_Y_014:63 748.363054
65 inv_1_Y_014:63 inv_1_Y_014:64 748.363054
66 inv_1_Y_014:64 inv_1_Y_014:65 748.363054
67 inv_1_Y_014:65 inv_1_Y_014:66 748.363054
68 inv_1_Y_014:66 inv_1_Y_014:67 748.363054
69 inv_1_Y_014:67 inv_1_Y_014:68 748.363054
70 inv_1_Y_014:68 inv_1_Y_014:69 748.363054
71 inv_1_Y_014:69 inv_1_Y_014:70 748.363054
72 inv_1_Y_014:70 inv_1_Y_014:71 748.363054
73 inv_1_Y_014:71 inv_1_Y_014:72 748.363054
74 inv_1_Y_014:72 inv_1_Y_014:73 748.363054
75 inv_1_Y_014:73 inv_1_Y_014:74 748.363054
76 inv_1_Y_014:74 inv_1_Y_014:75 748.363054
77 inv_1_Y_014:75 inv_1_Y_014:76 748.363054
78 inv_1_Y_014:76 u2:A 0
79 inv_1_Y_014:31 inv_1_Y_014:77 748.363054
80 inv_1_Y_014:77 inv_1_Y_014:78 748.363054
81 inv_1_Y_014:78 inv_1_Y_014:79 748.363054
82 inv_1_Y_014:79 inv_1_Y_014:80 748.363054
83 inv_1_Y_014:80 inv_1_Y_014:81 748.363054
84 inv_1_Y_014:81 inv_1_Y_014:82 748.363054
85 inv_1_Y_014:82 inv_1_Y_014:83 748.363054
86 inv_1_Y_014:83 inv_1_Y_014:84 748.363054
87 inv_1_Y_014:84 inv_1_Y_014:85 748.363054
88 inv_1_Y_014:85 inv_1_Y_014:86 748.363054
89 inv_1_Y_014:86 inv_1_Y_014:87 748.363054
90 inv_1_Y_014:87 inv_1_Y_014:88 748.363054
91 inv_1_Y_014:88 inv_1_Y_014:89 748.363054
92 inv_1_Y_014:89 inv_1_Y_014:90 748.363054
93 inv_1_Y_014:90 inv_1_Y_014:91 748.363054
94 inv_1_Y_014:91 inv_1_Y_014:92 748.363054
95 inv_1_Y_014:92 inv_1_Y_014:93 748.363054
96 inv_1_Y_014:93 inv_1_Y_014:94 748.363054
97 inv_1_Y_014:94 inv_1_Y_014:95 748.363054
98 inv_1_Y_014:95 inv_1_Y_014:96 748.363054
99 inv_1_Y_014:96 inv_1_Y_014:97 748.363054
100 inv_1_Y_014:97 inv_1_Y_014:98 748.363054
101 inv_1_Y_014:98 inv_1_Y_014:99 748.363054
102 inv_1_Y_014:99 inv_1_Y_014:100 748.363054
103 inv_1_Y_014:100 inv_1_Y_014:101 748.363054
104 inv_1_Y_014:101 inv_1_Y_014:102 748.363054
105 inv_1_Y_014:102 inv_1_Y_014:103 748.363054
106 inv_1_Y_014:103 inv_1_Y_014:104 748.363054
107 inv_1_Y_014:104 inv_1_Y_014:105 748.363054
108 inv_1_Y_014:105 inv_1_Y_014:106 748.363054
109 inv_1_Y_014:106 u3:A 0
110 inv_1_Y_014:91 inv_1_Y_014:107 748.363054
111 inv_1_Y_014:107 inv_1_Y_014:108 748.363054
112 inv_1_Y_014:108 inv_1_Y_014:109 748.363054
113 inv_1_Y_014:109 inv_1_Y_014:110 748.363054
114 inv_1_Y_014:110 inv_1_Y_014:111 748.363054
115 inv_1_Y_014:111 inv_1_Y_014:112 748.363054
116 inv_1_Y_014:112 inv_1_Y_014:113 748.363054
117 inv_1_Y_014:113 inv_1_Y_014:114 748.363054
118 inv_1_Y_014:114 inv_1_Y_014:115 748.363054
119 inv_1_Y_014:115 inv_1_Y_014:116 748.363054
120 inv_1_Y_014:116 inv_1_Y_014:117 748.363054
121 inv_1_Y_014:117 inv_1_Y_014:118 748.363054
122 inv_1_Y_014:118 inv_1_Y_014:119 748.363054
123 inv_1_Y_014:119 inv_1_Y_014:120 748.363054
124 inv_1_Y_014:120 inv_1_Y_014:121 748.363054
125 inv_1_Y_014:121 u4:B 0
*END
