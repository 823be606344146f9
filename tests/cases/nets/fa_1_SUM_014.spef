// Written by abceff nets -seed 1
// Case net fa_1_SUM_014: fa_1 SUM driving a htree of fanout 4 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_SUM_014"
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

*D_NET fa_1_SUM_014 105.273602
*CONN
*I u0:SUM O *D sky130_fd_sc_hd__fa_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*I u3:A I *D sky130_fd_sc_hd__xnor2_1
*I u4:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 fa_1_SUM_014:1 0.424490332
2 fa_1_SUM_014:2 0.848980664
3 fa_1_SUM_014:3 0.848980664
4 fa_1_SUM_014:4 0.848980664
5 fa_1_SUM_014:5 0.848980664
6 fa_1_SUM_014:6 0.848980664
7 fa_1_SUM_014:7 0.848980664
8 fa_1_SUM_014:8 0.848980664
9 fa_1_SUM_014:9 0.848980664
10 fa_1_SUM_014:10 0.848980664
11 fa_1_SUM_014:11 0.848980664
12 fa_1_SUM_014:12 0.848980664
13 fa_1_SUM_014:13 0.848980664
14 fa_1_SUM_014:14 0.848980664
15 fa_1_SUM_014:15 0.848980664
16 fa_1_SUM_014:16 0.848980664
17 fa_1_SUM_014:17 0.848980664
18 fa_1_SUM_014:18 0.848980664
19 fa_1_SUM_014:19 0.848980664
20 fa_1_SUM_014:20 0.848980664
21 fa_1_SUM_014:21 0.848980664
22 fa_1_SUM_014:22 0.848980664
23 fa_1_SUM_014:23 0.848980664
24 fa_1_SUM_014:24 0.848980664
25 fa_1_SUM_014:25 0.848980664
26 fa_1_SUM_014:26 0.848980664
27 fa_1_SUM_014:27 0.848980664
28 fa_1_SUM_014:28 0.848980664
29 fa_1_SUM_014:29 0.848980664
30 fa_1_SUM_014:30 0.848980664
31 fa_1_SUM_014:31 0.848980664
32 fa_1_SUM_014:32 1.24694035
33 fa_1_SUM_014:33 0.822450019
34 fa_1_SUM_014:34 0.822450019
35 fa_1_SUM_014:35 0.822450019
36 fa_1_SUM_014:36 0.822450019
37 fa_1_SUM_014:37 0.822450019
38 fa_1_SUM_014:38 0.822450019
39 fa_1_SUM_014:39 0.822450019
40 fa_1_SUM_014:40 0.822450019
41 fa_1_SUM_014:41 0.822450019
42 fa_1_SUM_014:42 0.822450019
43 fa_1_SUM_014:43 0.822450019
44 fa_1_SUM_014:44 0.822450019
45 fa_1_SUM_014:45 0.822450019
46 fa_1_SUM_014:46 0.822450019
47 fa_1_SUM_014:47 0.822450019
48 fa_1_SUM_014:48 1.23367503
49 fa_1_SUM_014:49 0.822450019
50 fa_1_SUM_014:50 0.822450019
51 fa_1_SUM_014:51 0.822450019
52 fa_1_SUM_014:52 0.822450019
53 fa_1_SUM_014:53 0.822450019
54 fa_1_SUM_014:54 0.822450019
55 fa_1_SUM_014:55 0.822450019
56 fa_1_SUM_014:56 0.822450019
57 fa_1_SUM_014:57 0.822450019
58 fa_1_SUM_014:58 0.822450019
59 fa_1_SUM_014:59 0.822450019
60 fa_1_SUM_014:60 0.822450019
61 fa_1_SUM_014:61 0.822450019
62 fa_1_SUM_014:62 0.822450019
63 fa_1_SUM_014:63 0.822450019
64 fa_1_SUM_014:64 0.411225009
65 fa_1_SUM_014:65 0.822450019
66 fa_1_SUM_014:66 0.822450019
67 fa_1_SUM_014:67 0.822450019
68 fa_1_SUM_014:68 0.822450019
69 fa_1_SUM_014:69 0.822450019
70 fa_1_SUM_014:70 0.822450019
71 fa_1_SUM_014:71 0.822450019
72 fa_1_SUM_014:72 0.822450019
73 fa_1_SUM_014:73 0.822450019
74 fa_1_SUM_014:74 0.822450019
75 fa_1_SUM_014:75 0.822450019
76 fa_1_SUM_014:76 0.822450019
77 fa_1_SUM_014:77 0.822450019
78 fa_1_SUM_014:78 0.822450019
79 fa_1_SUM_014:79 0.822450019
80 fa_1_SUM_014:80 0.411225009
81 fa_1_SUM_014:81 0.822450019
82 fa_1_SUM_014:82 0.822450019
83 fa_1_SUM_014:83 0.822450019
84 fa_1_SUM_014:84 0.822450019
85 fa_1_SUM_014:85 0.822450019
86 fa_1_SUM_014:86 0.822450019
87 fa_1_SUM_014:87 0.822450019
88 fa_1_SUM_014:88 0.822450019
89 fa_1_SUM_014:89 0.822450019
90 fa_1_SUM_014:90 0.822450019
91 fa_1_SUM_014:91 0.822450019
92 fa_1_SUM_014:92 0.822450019
93 fa_1_SUM_014:93 0.822450019
94 fa_1_SUM_014:94 0.822450019
95 fa_1_SUM_014:95 0.822450019
96 fa_1_SUM_014:96 1.23367503
97 fa_1_SUM_014:97 0.822450019
98 fa_1_SUM_014:98 0.822450019
99 fa_1_SUM_014:99 0.822450019
100 fa_1_SUM_014:100 0.822450019
101 fa_1_SUM_014:101 0.822450019
102 fa_1_SUM_014:102 0.822450019
103 fa_1_SUM_014:103 0.822450019
104 fa_1_SUM_014:104 0.822450019
105 fa_1_SUM_014:105 0.822450019
106 fa_1_SUM_014:106 0.822450019
107 fa_1_SUM_014:107 0.822450019
108 fa_1_SUM_014:108 0.822450019
109 fa_1_SUM_014:109 0.822450019
110 fa_1_SUM_014:110 0.822450019
111 fa_1_SUM_014:111 0.822450019
112 fa_1_SUM_014:112 0.411225009
113 fa_1_SUM_014:113 0.822450019
114 fa_1_SUM_014:114 0.822450019
115 fa_1_SUM_014:115 0.822450019
116 fa_1_SUM_014:116 0.822450019
117 fa_1_SUM_014:117 0.822450019
118 fa_1_SUM_014:118 0.822450019
119 fa_1_SUM_014:119 0.822450019
120 fa_1_SUM_014:120 0.822450019
121 fa_1_SUM_014:121 0.822450019
122 fa_1_SUM_014:122 0.822450019
123 fa_1_SUM_014:123 0.822450019
124 fa_1_SUM_014:124 0.822450019
125 fa_1_SUM_014:125 0.822450019
126 fa_1_SUM_014:126 0.822450019
127 fa_1_SUM_014:127 0.822450019
128 fa_1_SUM_014:128 0.411225009
*RES
1 u0:SUM fa_1_SUM_014:1 0
2 fa_1_SUM_014:1 fa_1_SUM_014:2 729.037347
3 fa_1_SUM_014:2 fa_1_SUM_014:3 729.037347
4 fa_1_SUM_014:3 fa_1_SUM_014:4 729.037347
5 fa_1_SUM_014:4 fa_1_SUM_014:5 729.037347
6 fa_1_SUM_014:5 fa_1_SUM_014:6 729.037347
7 fa_1_SUM_014:6 fa_1_SUM_014:7 729.037347
8 fa_1_SUM_014:7 fa_1_SUM_014:8 729.037347
9 fa_1_SUM_014:8 fa_1_SUM_014:9 729.037347
10 fa_1_SUM_014:9 fa_1_SUM_014:10 729.037347
11 fa_1_SUM_014:10 fa_1_SUM_014:11 729.037347
12 fa_1_SUM_014:11 fa_1_SUM_014:12 729.037347
13 fa_1_SUM_014:12 fa_1_SUM_014:13 729.037347
14 fa_1_SUM_014:13 fa_1_SUM_014:14 729.037347
15 fa_1_SUM_014:14 fa_1_SUM_014:15 729.037347
16 fa_1_SUM_014:15 fa_1_SUM_014:16 729.037347
17 fa_1_SUM_014:16 fa_1_SUM_014:17 729.037347
18 fa_1_SUM_014:17 fa_1_SUM_014:18 729.037347
19 fa_1_SUM_014:18 fa_1_SUM_014:19 729.037347
20 fa_1_SUM_014:19 fa_1_SUM_014:20 729.037347
21 fa_1_SUM_014:20 fa_1_SUM_014:21 729.037347
22 fa_1_SUM_014:21 fa_1_SUM_014:22 729.037347
23 fa_1_SUM_014:22 fa_1_SUM_014:23 729.037347
24 fa_1_SUM_014:23 fa_1_SUM_014:24 729.037347
25 fa_1_SUM_014:24 fa_1_SUM_014:25 729.037347
26 fa_1_SUM_014:25 fa_1_SUM_014:26 729.037347
27 fa_1_SUM_014:26 fa_1_SUM_014:27 729.037347
28 fa_1_SUM_014:27 fa_1_SUM_014:28 729.037347
29 fa_1_SUM_014:28 fa_1_SUM_014:29 729.037347
30 fa_1_SUM_014:29 fa_1_SUM_014:30 729.037347
31 fa_1_SUM_014:30 fa_1_SUM_014:31 729.037347
32 fa_1_SUM_014:31 fa_1_SUM_014:32 729.037347
33 fa_1_SUM_014:32 fa_1_SUM_014:33 706.25493
34 fa_1_SUM_014:33 fa_1_SUM_014:34 706.25493
35 fa_1_SUM_014:34 fa_1_SUM_014:35 706.25493
36 fa_1_SUM_014:35 fa_1_SUM_014:36 706.25493
37 fa_1_SUM_014:36 fa_1_SUM_014:37 706.25493
38 fa_1_SUM_014:37 fa_1_SUM_014:38 706.25493
39 fa_1_SUM_014:38 fa_1_SUM_014:39 706.25493
40 fa_1_SUM_014:39 fa_1_SUM_014:40 706.25493
41 fa_1_SUM_014:40 fa_1_SUM_014:41 706.25493
42 fa_1_SUM_014:41 fa_1_SUM_014:42 706.25493
43 fa_1_SUM_014:42 fa_1_SUM_014:43 706.25493
44 fa_1_SUM_014:43 fa_1_SUM_014:44 706.25493
45 fa_1_SUM_014:44 fa_1_SUM_014:45 706.25493
46 fa_1_SUM_014:45 fa_1_SUM_014:46 706.25493
47 fa_1_SUM_014:46 fa_1_SUM_014:47 706.25493
48 fa_1_SUM_014:47 fa_1_SUM_014:48 706.25493
49 fa_1_SUM_014:48 fa_1_SUM_014:49 706.25493
50 fa_1_SUM_014:49 fa_1_SUM_014:50 706.25493
51 fa_1_SUM_014:50 fa_1_SUM_014:51 706.25493
52 fa_1_SUM_014:51 fa_1_SUM_014:52 706.25493
53 fa_1_SUM_014:52 fa_1_SUM_014:53 706.25493
54 fa_1_SUM_014:53 fa_1_SUM_014:54 706.25493
55 fa_1_SUM_014:54 fa_1_SUM_014:55 706.25493
56 fa_1_SUM_014:55 fa_1_SUM_014:56 706.25493
57 fa_1_SUM_014:56 fa_1_SUM_014:57 706.25493
58 fa_1_SUM_014:57 fa_1_SUM_014:58 706.25493
59 fa_1_SUM_014:58 fa_1_SUM_014:59 706.25493
60 fa_1_SUM_014:59 fa_1_SUM_014:60 706.25493
61 fa_1_SUM_014:60 fa_1_SUM_014:61 706.25493
62 fa_1_SUM_014:61 fa_1_SUM_014:62 706.25493
63 fa_1_SUM_014:62 fa_1_SUM_014:63 706.25493
64 fa_1_SUM_014:63 fa_1_SUM_014:64 706.25493
65 fa_1_SUM_014:64 u1:A 0
66 fa_1_SUM_014:48 fa_1_SUM_014:65 706.25493
67 fa_1_SUM_014:65 fa_1_SUM_014:66 706.25493
68 fa_1_SUM_014:66 fa_1_SUM_014:67 706.25493
69 fa_1_SUM_014:67 fa_1_SUM_014:68 706.25493
70 fa_1_SUM_014:68 fa_1_SUM_014:69 706.25493
71 fa_1_SUM_014:69 fa_1_SUM_014:70 706.25493
72 fa_1_SUM_014:70 fa_1_SUM_014:71 706.25493
73 fa_1_SUM_014:71 fa_1_SUM_014:72 706.25493
74 fa_1_SUM_014:72 fa_1_SUM_014:73 706.25493
75 fa_1_SUM_014:73 fa_1_SUM_014:74 706.25493
76 fa_1_SUM_014:74 fa_1_SUM_014:75 706.25493
77 fa_1_SUM_014:75 fa_1_SUM_014:76 706.25493
78 fa_1_SUM_014:76 fa_1_SUM_014:77 706.25493
79 fa_1_SUM_014:77 fa_1_SUM_014:78 706.25493
80 fa_1_SUM_014:78 fa_1_SUM_014:79 706.25493
81 fa_1_SUM_014:79 fa_1_SUM_014:80 706.25493
82 fa_1_SUM_014:80 u2:B 0
83 fa_1_SUM_014:32 fa_1_SUM_014:81 706.25493
84 fa_1_SUM_014:81 fa_1_SUM_014:82 706.25493
85 fa_1_SUM_014:82 fa_1_SUM_014:83 706.25493
86 fa_1_SUM_014:83 fa_1_SUM_014:84 706.25493
87 fa_1_SUM_014:84 fa_1_SUM_014:85 706.25493
88 fa_1_SUM_014:85 fa_1_SUM_014:86 706.25493
89 fa_1_SUM_014:86 fa_1_SUM_014:87 706.25493
90 fa_1_SUM_014:87 fa_1_SUM_014:88 706.25493
91 fa_1_SUM_014:88 fa_1_SUM_014:89 706.25493
92 fa_1_SUM_014:89 fa_1_SUM_014:90 706.25493
93 fa_1_SUM_014:90 fa_1_SUM_014:91 706.25493
94 fa_1_SUM_014:91 fa_1_SUM_014:92 706.25493
95 fa_1_SUM_014:92 fa_1_SUM_014:93 706.25493
96 fa_1_SUM_014:93 fa_1_SUM_014:94 706.25493
97 fa_1_SUM_014:94 fa_1_SUM_014:95 706.25493
98 fa_1_SUM_014:95 fa_1_SUM_014:96 706.25493
99 fa_1_SUM_014:96 fa_1_SUM_014:97 706.25493
100 fa_1_SUM_014:97 fa_1_SUM_014:98 706.25493
101 fa_1_SUM_014:98 fa_1_SUM_014:99 706.25493
102 fa_1_SUM_014:99 fa_1_SUM_014:100 706.25493
103 fa_1_SUM_014:100 fa_1_SUM_014:101 706.25493
104 fa_1_SUM_014:101 fa_1_SUM_014:102 706.25493
105 fa_1_SUM_014:102 fa_1_SUM_014:103 706.25493
106 fa_1_SUM_014:103 fa_1_SUM_014:104 706.25493
107 fa_1_SUM_014:104 fa_1_SUM_014:105 706.25493
108 fa_1_SUM_014:105 fa_1_SUM_014:106 706.25493
109 fa_1_SUM_014:106 fa_1_SUM_014:107 706.25493
110 fa_1_SUM_014:107 fa_1_SUM_014:108 706.25493
111 fa_1_SUM_014:108 fa_1_SUM_014:109 706.25493
112 fa_1_SUM_014:109 fa_1_SUM_014:110 706.25493
113 fa_1_SUM_014:110 fa_1_SUM_014:111 706.25493
114 fa_1_SUM_014:111 fa_1_SUM_014:112 706.25493
115 fa_1_SUM_014:112 u3:A 0
116 fa_1_SUM_014:96 fa_1_SUM_014:113 706.25493
117 fa_1_SUM_014:113 fa_1_SUM_014:114 706.25493
118 fa_1_SUM_014:114 fa_1_SUM_014:115 706.25493
119 fa_1_SUM_014:115 fa_1_SUM_014:116 706.25493
120 fa_1_SUM_014:116 fa_1_SUM_014:117 706.25493
121 fa_1_SUM_014:117 fa_1_SUM_014:118 706.25493
122 fa_1_SUM_014:118 fa_1_SUM_014:119 706.25493
123 fa_1_SUM_014:119 fa_1_SUM_014:120 706.25493
124 fa_1_SUM_014:120 fa_1_SUM_014:121 706.25493
125 fa_1_SUM_014:121 fa_1_SUM_014:122 706.25493
126 fa_1_SUM_014:122 fa_1_SUM_014:123 706.25493
127 fa_1_SUM_014:123 fa_1_SUM_014:124 706.25493
128 fa_1_SUM_014:124 fa_1_SUM_014:125 706.25493
129 fa_1_SUM_014:125 fa_1_SUM_014:126 706.25493
130 fa_1_SUM_014:126 fa_1_SUM_014:127 706.25493
131 fa_1_SUM_014:127 fa_1_SUM_014:128 706.25493
132 fa_1_SUM_014:128 u4:B 0
*END
