// Written by abceff nets -seed 1
// Case net buf_1_X_014: buf_1 X driving a chain of fanout 4 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "buf_1_X_014"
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

*D_NET buf_1_X_014 99.6943443
*CONN
*I u0:X O *D sky130_fd_sc_hd__buf_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__nand3_1
*I u3:B I *D sky130_fd_sc_hd__nand2_1
*I u4:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 buf_1_X_014:1 0.429717001
2 buf_1_X_014:2 0.859434002
3 buf_1_X_014:3 0.859434002
4 buf_1_X_014:4 0.859434002
5 buf_1_X_014:5 0.859434002
6 buf_1_X_014:6 0.859434002
7 buf_1_X_014:7 0.859434002
8 buf_1_X_014:8 0.859434002
9 buf_1_X_014:9 0.859434002
10 buf_1_X_014:10 0.859434002
11 buf_1_X_014:11 0.859434002
12 buf_1_X_014:12 0.859434002
13 buf_1_X_014:13 0.859434002
14 buf_1_X_014:14 0.859434002
15 buf_1_X_014:15 0.859434002
16 buf_1_X_014:16 0.859434002
17 buf_1_X_014:17 0.859434002
18 buf_1_X_014:18 0.859434002
19 buf_1_X_014:19 0.859434002
20 buf_1_X_014:20 0.859434002
21 buf_1_X_014:21 0.859434002
22 buf_1_X_014:22 0.859434002
23 buf_1_X_014:23 0.859434002
24 buf_1_X_014:24 0.859434002
25 buf_1_X_014:25 0.859434002
26 buf_1_X_014:26 0.859434002
27 buf_1_X_014:27 0.859434002
28 buf_1_X_014:28 0.859434002
29 buf_1_X_014:29 0.859434002
30 buf_1_X_014:30 0.859434002
31 buf_1_X_014:31 0.859434002
32 buf_1_X_014:32 0.859434002
33 buf_1_X_014:33 0.859434002
34 buf_1_X_014:34 0.859434002
35 buf_1_X_014:35 0.859434002
36 buf_1_X_014:36 0.859434002
37 buf_1_X_014:37 0.859434002
38 buf_1_X_014:38 0.859434002
39 buf_1_X_014:39 0.859434002
40 buf_1_X_014:40 0.859434002
41 buf_1_X_014:41 0.859434002
42 buf_1_X_014:42 0.859434002
43 buf_1_X_014:43 0.859434002
44 buf_1_X_014:44 0.859434002
45 buf_1_X_014:45 0.859434002
46 buf_1_X_014:46 0.859434002
47 buf_1_X_014:47 0.859434002
48 buf_1_X_014:48 0.859434002
49 buf_1_X_014:49 0.859434002
50 buf_1_X_014:50 0.859434002
51 buf_1_X_014:51 0.859434002
52 buf_1_X_014:52 0.859434002
53 buf_1_X_014:53 0.859434002
54 buf_1_X_014:54 0.859434002
55 buf_1_X_014:55 0.859434002
56 buf_1_X_014:56 0.859434002
57 buf_1_X_014:57 0.859434002
58 buf_1_X_014:58 0.859434002
59 buf_1_X_014:59 0.859434002
60 buf_1_X_014:60 0.859434002
61 buf_1_X_014:61 0.859434002
62 buf_1_X_014:62 0.859434002
63 buf_1_X_014:63 0.859434002
64 buf_1_X_014:64 0.859434002
65 buf_1_X_014:65 0.859434002
66 buf_1_X_014:66 0.859434002
67 buf_1_X_014:67 0.859434002
68 buf_1_X_014:68 0.859434002
69 buf_1_X_014:69 0.859434002
70 buf_1_X_014:70 0.859434002
71 buf_1_X_014:71 0.859434002
72 buf_1_X_014:72 0.859434002
73 buf_1_X_014:73 0.859434002
74 buf_1_X_014:74 0.859434002
75 buf_1_X_014:75 0.859434002
76 buf_1_X_014:76 0.859434002
77 buf_1_X_014:77 0.859434002
78 buf_1_X_014:78 0.859434002
79 buf_1_X_014:79 0.859434002
80 buf_1_X_014:80 0.859434002
81 buf_1_X_014:81 0.859434002
82 buf_1_X_014:82 0.859434002
83 buf_1_X_014:83 0.859434002
84 buf_1_X_014:84 0.859434002
85 buf_1_X_014:85 0.859434002
86 buf_1_X_014:86 0.859434002
87 buf_1_X_014:87 0.859434002
88 buf_1_X_014:88 0.859434002
89 buf_1_X_014:89 0.859434002
90 buf_1_X_014:90 0.859434002
91 buf_1_X_014:91 0.859434002
92 buf_1_X_014:92 0.859434002
93 buf_1_X_014:93 0.859434002
94 buf_1_X_014:94 0.859434002
95 buf_1_X_014:95 0.859434002
96 buf_1_X_014:96 0.859434002
97 buf_1_X_014:97 0.859434002
98 buf_1_X_014:98 0.859434002
99 buf_1_X_014:99 0.859434002
100 buf_1_X_014:100 0.859434002
101 buf_1_X_014:101 0.859434002
102 buf_1_X_014:102 0.859434002
103 buf_1_X_014:103 0.859434002
104 buf_1_X_014:104 0.859434002
105 buf_1_X_014:105 0.859434002
106 buf_1_X_014:106 0.859434002
107 buf_1_X_014:107 0.859434002
108 buf_1_X_014:108 0.859434002
109 buf_1_X_014:109 0.859434002
110 buf_1_X_014:110 0.859434002
111 buf_1_X_014:111 0.859434002
112 buf_1_X_014:112 0.859434002
113 buf_1_X_014:113 0.859434002
114 buf_1_X_014:114 0.859434002
115 buf_1_X_014:115 0.859434002
116 buf_1_X_014:116 0.859434002
117 buf_1_X_014:117 0.429717001
*RES
1 u0:X buf_1_X_014:1 0
2 buf_1_X_014:1 buf_1_X_014:2 738.013846
3 buf_1_X_014:2 buf_1_X_014:3 738.013846
4 buf_1_X_014:3 buf_1_X_014:4 738.013846
5 buf_1_X_014:4 buf_1_X_014:5 738.013846
6 buf_1_X_014:5 buf_1_X_014:6 738.013846
7 buf_1_X_014:6 buf_1_X_014:7 738.013846
8 buf_1_X_014:7 buf_1_X_014:8 738.013846
9 buf_1_X_014:8 buf_1_X_014:9 738.013846
10 buf_1_X_014:9 buf_1_X_014:10 738.013846
11 buf_1_X_014:10 buf_1_X_014:11 738.013846
12 buf_1_X_014:11 buf_1_X_014:12 738.013846
13 buf_1_X_014:12 buf_1_X_014:13 738.013846
14 buf_1_X_014:13 buf_1_X_014:14 738.013846
15 buf_1_X_014:14 buf_1_X_014:15 738.013846
16 buf_1_X_014:15 buf_1_X_014:16 738.013846
17 buf_1_X_014:16 buf_1_X_014:17 738.013846
18 buf_1_X_014:17 buf_1_X_014:18 738.013846
19 buf_1_X_014:18 buf_1_X_014:19 738.013846
20 buf_1_X_014:19 buf_1_X_014:20 738.013846
21 buf_1_X_014:20 buf_1_X_014:21 738.013846
22 buf_1_X_014:21 buf_1_X_014:22 738.013846
23 buf_1_X_014:22 buf_1_X_014:23 738.013846
24 buf_1_X_014:23 buf_1_X_014:24 738.013846
25 buf_1_X_014:24 buf_1_X_014:25 738.013846
26 buf_1_X_014:25 buf_1_X_014:26 738.013846
27 buf_1_X_014:26 buf_1_X_014:27 738.013846
28 buf_1_X_014:27 buf_1_X_014:28 738.013846
29 buf_1_X_014:28 buf_1_X_014:29 738.013846
30 buf_1_X_014:29 buf_1_X_014:30 738.013846
31 buf_1_X_014:30 u1:A 0
32 buf_1_X_014:30 buf_1_X_014:31 738.013846
33 buf_1_X_014:31 buf_1_X_014:32 738.013846
34 buf_1_X_014:32 buf_1_X_014:33 738.013846
35 buf_1_X_014:33 buf_1_X_014:34 738.013846
36 buf_1_X_014:34 buf_1_X_014:35 738.013846
37 buf_1_X_014:35 buf_1_X_014:36 738.013846
38 buf_1_X_014:36 buf_1_X_014:37 738.013846
39 buf_1_X_014:37 buf_1_X_014:38 738.013846
40 buf_1_X_014:38 buf_1_X_014:39 738.013846
41 buf_1_X_014:39 buf_1_X_014:40 738.013846
42 buf_1_X_014:40 buf_1_X_014:41 738.013846
43 buf_1_X_014:41 buf_1_X_014:42 738.013846
44 buf_1_X_014:42 buf_1_X_014:43 738.013846
45 buf_1_X_014:43 buf_1_X_014:44 738.013846
46 buf_1_X_014:44 buf_1_X_014:45 738.013846
47 buf_1_X_014:45 buf_1_X_014:46 738.013846
48 buf_1_X_014:46 buf_1_X_014:47 738.013846
49 buf_1_X_014:47 buf_1_X_014:48 738.013846
50 buf_1_X_014:48 buf_1_X_014:49 738.013846
51 buf_1_X_014:49 buf_1_X_014:50 738.013846
52 buf_1_X_014:50 buf_1_X_014:51 738.013846
53 buf_1_X_014:51 buf_1_X_014:52 738.013846
54 buf_1_X_014:52 buf_1_X_014:53 738.013846
55 buf_1_X_014:53 buf_1_X_014:54 738.013846
56 buf_1_X_014:54 buf_1_X_014:55 738.013846
57 buf_1_X_014:55 buf_1_X_014:56 738.013846
58 buf_1_X_014:56 buf_1_X_014:57 738.013846
59 buf_1_X_014:57 buf_1_X_014:58 738.013846
60 buf_1_X_014:58 buf_1_X_014:59 738.013846
61 buf_1_X_014:59 u2:A 0
62 buf_1_X_014:59 buf_1_X_014:60 738.013846
63 buf_1_X_014:60 buf_1_X_014:61 738.013846
64 buf_1_X_014:61 buf_1_X_014:62 738.013846
65 buf_1_X_014:62 buf_1_X_014:63 738.013846
66 buf_1_X_014:63 buf_1_X_014:64 738.013846
67 buf_1_X_014:64 buf_1_X_014:65 738.013846
68 buf_1_X_014:65 buf_1_X_014:66 738.013846
69 buf_1_X_014:66 buf_1_X_014:67 738.013846
70 buf_1_X_014:67 buf_1_X_014:68 738.013846
71 buf_1_X_014:68 buf_1_X_014:69 738.013846
72 buf_1_X_014:69 buf_1_X_014:70 738.013846
73 buf_1_X_014:70 buf_1_X_014:71 738.013846
74 buf_1_X_014:71 buf_1_X_014:72 738.013846
75 buf_1_X_014:72 buf_1_X_014:73 738.013846
76 buf_1_X_014:73 buf_1_X_014:74 738.013846
77 buf_1_X_014:74 buf_1_X_014:75 738.013846
78 buf_1_X_014:75 buf_1_X_014:76 738.013846
79 buf_1_X_014:76 buf_1_X_014:77 738.013846
80 buf_1_X_014:77 buf_1_X_014:78 738.013846
81 buf_1_X_014:78 buf_1_X_014:79 738.013846
82 buf_1_X_014:79 buf_1_X_014:80 738.013846
83 buf_1_X_014:80 buf_1_X_014:81 738.013846
84 buf_1_X_014:81 buf_1_X_014:82 738.013846
85 buf_1_X_014:82 buf_1_X_014:83 738.013846
86 buf_1_X_014:83 buf_1_X_014:84 738.013846
87 buf_1_X_014:84 buf_1_X_014:85 738.013846
88 buf_1_X_014:85 buf_1_X_014:86 738.013846
89 buf_1_X_014:86 buf_1_X_014:87 738.013846
90 buf_1_X_014:87 buf_1_X_014:88 738.013846
91 buf_1_X_014:88 u3:B 0
92 buf_1_X_014:88 buf_1_X_014:89 738.013846
93 buf_1_X_014:89 buf_1_X_014:90 738.013846
94 buf_1_X_014:90 buf_1_X_014:91 738.013846
95 buf_1_X_014:91 buf_1_X_014:92 738.013846
96 buf_1_X_014:92 buf_1_X_014:93 738.013846
97 buf_1_X_014:93 buf_1_X_014:94 738.013846
98 buf_1_X_014:94 buf_1_X_014:95 738.013846
99 buf_1_X_014:95 buf_1_X_014:96 738.013846
100 buf_1_X_014:96 buf_1_X_014:97 738.013846
101 buf_1_X_014:97 buf_1_X_014:98 738.013846
102 buf_1_X_014:98 buf_1_X_014:99 738.013846
103 buf_1_X_014:99 buf_1_X_014:100 738.013846
104 buf_1_X_014:100 buf_1_X_014:101 738.013846
105 buf_1_X_014:101 buf_1_X_014:102 738.013846
106 buf_1_X_014:102 buf_1_X_014:103 738.013846
107 buf_1_X_014:103 buf_1_X_014:104 738.013846
108 buf_1_X_014:104 buf_1_X_014:105 738.013846
109 buf_1_X_014:105 buf_1_X_014:106 738.013846
110 buf_1_X_014:106 buf_1_X_014:107 738.013846
111 buf_1_X_014:107 buf_1_X_014:108 738.013846
112 buf_1_X_014:108 buf_1_X_014:109 738.013846
113 buf_1_X_014:109 buf_1_X_014:110 738.013846
114 buf_1_X_014:110 buf_1_X_014:111 738.013846
115 buf_1_X_014:111 buf_1_X_014:112 738.013846
116 buf_1_X_014:112 buf_1_X_014:113 738.013846
117 buf_1_X_014:113 buf_1_X_014:114 738.013846
118 buf_1_X_014:114 buf_1_X_014:115 738.013846
119 buf_1_X_014:115 buf_1_X_014:116 738.013846
120 buf_1_X_014:116 buf_1_X_014:117 738.013846
121 buf_1_X_014:117 u4:A 0
*END
