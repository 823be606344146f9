// Written by abceff nets -seed 1
// Case net inv_1_Y_013: inv_1 Y driving a chain of fanout 8 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "inv_1_Y_013"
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

*D_NET inv_1_Y_013 98.4999949
*CONN
*I u0:Y O *D sky130_fd_sc_hd__inv_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*I u3:B I *D sky130_fd_sc_hd__nand2_1
*I u4:B I *D sky130_fd_sc_hd__xnor2_1
*I u5:B I *D sky130_fd_sc_hd__nand2_1
*I u6:B I *D sky130_fd_sc_hd__nand2_1
*I u7:A I *D sky130_fd_sc_hd__nand3_1
*I u8:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 inv_1_Y_013:1 0.410416645
2 inv_1_Y_013:2 0.82083329
3 inv_1_Y_013:3 0.82083329
4 inv_1_Y_013:4 0.82083329
5 inv_1_Y_013:5 0.82083329
6 inv_1_Y_013:6 0.82083329
7 inv_1_Y_013:7 0.82083329
8 inv_1_Y_013:8 0.82083329
9 inv_1_Y_013:9 0.82083329
10 inv_1_Y_013:10 0.82083329
11 inv_1_Y_013:11 0.82083329
12 inv_1_Y_013:12 0.82083329
13 inv_1_Y_013:13 0.82083329
14 inv_1_Y_013:14 0.82083329
15 inv_1_Y_013:15 0.82083329
16 inv_1_Y_013:16 0.82083329
17 inv_1_Y_013:17 0.82083329
18 inv_1_Y_013:18 0.82083329
19 inv_1_Y_013:19 0.82083329
20 inv_1_Y_013:20 0.82083329
21 inv_1_Y_013:21 0.82083329
22 inv_1_Y_013:22 0.82083329
23 inv_1_Y_013:23 0.82083329
24 inv_1_Y_013:24 0.82083329
25 inv_1_Y_013:25 0.82083329
26 inv_1_Y_013:26 0.82083329
27 inv_1_Y_013:27 0.82083329
28 inv_1_Y_013:28 0.82083329
29 inv_1_Y_013:29 0.82083329
30 inv_1_Y_013:30 0.82083329
31 inv_1_Y_013:31 0.82083329
32 inv_1_Y_013:32 0.82083329
33 inv_1_Y_013:33 0.82083329
34 inv_1_Y_013:34 0.82083329
35 inv_1_Y_013:35 0.82083329
36 inv_1_Y_013:36 0.82083329
37 inv_1_Y_013:37 0.82083329
38 inv_1_Y_013:38 0.82083329
39 inv_1_Y_013:39 0.82083329
40 inv_1_Y_013:40 0.82083329
41 inv_1_Y_013:41 0.82083329
42 inv_1_Y_013:42 0.82083329
43 inv_1_Y_013:43 0.82083329
44 inv_1_Y_013:44 0.82083329
45 inv_1_Y_013:45 0.82083329
46 inv_1_Y_013:46 0.82083329
47 inv_1_Y_013:47 0.82083329
48 inv_1_Y_013:48 0.82083329
49 inv_1_Y_013:49 0.82083329
50 inv_1_Y_013:50 0.82083329
51 inv_1_Y_013:51 0.82083329
52 inv_1_Y_013:52 0.82083329
53 inv_1_Y_013:53 0.82083329
54 inv_1_Y_013:54 0.82083329
55 inv_1_Y_013:55 0.82083329
56 inv_1_Y_013:56 0.82083329
57 inv_1_Y_013:57 0.82083329
58 inv_1_Y_013:58 0.82083329
59 inv_1_Y_013:59 0.82083329
60 inv_1_Y_013:60 0.82083329
61 inv_1_Y_013:61 0.82083329
62 inv_1_Y_013:62 0.82083329
63 inv_1_Y_013:63 0.82083329
64 inv_1_Y_013:64 0.82083329
65 inv_1_Y_013:65 0.82083329
66 inv_1_Y_013:66 0.82083329
67 inv_1_Y_013:67 0.82083329
68 inv_1_Y_013:68 0.82083329
69 inv_1_Y_013:69 0.82083329
70 inv_1_Y_013:70 0.82083329
71 inv_1_Y_013:71 0.82083329
72 inv_1_Y_013:72 0.82083329
73 inv_1_Y_013:73 0.82083329
74 inv_1_Y_013:74 0.82083329
75 inv_1_Y_013:75 0.82083329
76 inv_1_Y_013:76 0.82083329
77 inv_1_Y_013:77 0.82083329
78 inv_1_Y_013:78 0.82083329
79 inv_1_Y_013:79 0.82083329
80 inv_1_Y_013:80 0.82083329
81 inv_1_Y_013:81 0.82083329
82 inv_1_Y_013:82 0.82083329
83 inv_1_Y_013:83 0.82083329
84 inv_1_Y_013:84 0.82083329
85 inv_1_Y_013:85 0.82083329
86 inv_1_Y_013:86 0.82083329
87 inv_1_Y_013:87 0.82083329
88 inv_1_Y_013:88 0.82083329
89 inv_1_Y_013:89 0.82083329
90 inv_1_Y_013:90 0.82083329
91 inv_1_Y_013:91 0.82083329
92 inv_1_Y_013:92 0.82083329
93 inv_1_Y_013:93 0.82083329
94 inv_1_Y_013:94 0.82083329
95 inv_1_Y_013:95 0.82083329
96 inv_1_Y_013:96 0.82083329
97 inv_1_Y_013:97 0.82083329
98 inv_1_Y_013:98 0.82083329
99 inv_1_Y_013:99 0.82083329
100 inv_1_Y_013:100 0.82083329
101 inv_1_Y_013:101 0.82083329
102 inv_1_Y_013:102 0.82083329
103 inv_1_Y_013:103 0.82083329
104 inv_1_Y_013:104 0.82083329
105 inv_1_Y_013:105 0.82083329
106 inv_1_Y_013:106 0.82083329
107 inv_1_Y_013:107 0.82083329
108 inv_1_Y_013:108 0.82083329
109 inv_1_Y_013:109 0.82083329
110 inv_1_Y_013:110 0.82083329
111 inv_1_Y_013:111 0.82083329
112 inv_1_Y_013:112 0.82083329
113 inv_1_Y_013:113 0.82083329
114 inv_1_Y_013:114 0.82083329
115 inv_1_Y_013:115 0.82083329
116 inv_1_Y_013:116 0.82083329
117 inv_1_Y_013:117 0.82083329
118 inv_1_Y_013:118 0.82083329
119 inv_1_Y_013:119 0.82083329
120 inv_1_Y_013:120 0.82083329
121 inv_1_Y_013:121 0.410416645
*RES
1 u0:Y inv_1_Y_013:1 0
2 inv_1_Y_013:1 inv_1_Y_013:2 704.866612
3 inv_1_Y_013:2 inv_1_Y_013:3 704.866612
4 inv_1_Y_013:3 inv_1_Y_013:4 704.866612
5 inv_1_Y_013:4 inv_1_Y_013:5 704.866612
6 inv_1_Y_013:5 inv_1_Y_013:6 704.866612
7 inv_1_Y_013:6 inv_1_Y_013:7 704.866612
8 inv_1_Y_013:7 inv_1_Y_013:8 704.866612
9 inv_1_Y_013:8 inv_1_Y_013:9 704.866612
10 inv_1_Y_013:9 inv_1_Y_013:10 704.866612
11 inv_1_Y_013:10 inv_1_Y_013:11 704.866612
12 inv_1_Y_013:11 inv_1_Y_013:12 704.866612
13 inv_1_Y_013:12 inv_1_Y_013:13 704.866612
14 inv_1_Y_013:13 inv_1_Y_013:14 704.866612
15 inv_1_Y_013:14 inv_1_Y_013:15 704.866612
16 inv_1_Y_013:15 inv_1_Y_013:16 704.866612
17 inv_1_Y_013:16 u1:A 0
18 inv_1_Y_013:16 inv_1_Y_013:17 704.866612
19 inv_1_Y_013:17 inv_1_Y_013:18 704.866612
20 inv_1_Y_013:18 inv_1_Y_013:19 704.866612
21 inv_1_Y_013:19 inv_1_Y_013:20 704.866612
22 inv_1_Y_013:20 inv_1_Y_013:21 704.866612
23 inv_1_Y_013:21 inv_1_Y_013:22 704.866612
24 inv_1_Y_013:22 inv_1_Y_013:23 704.866612
25 inv_1_Y_013:23 inv_1_Y_013:24 704.866612
26 inv_1_Y_013:24 inv_1_Y_013:25 704.866612
27 inv_1_Y_013:25 inv_1_Y_013:26 704.866612
28 inv_1_Y_013:26 inv_1_Y_013:27 704.866612
29 inv_1_Y_013:27 inv_1_Y_013:28 704.866612
30 inv_1_Y_013:28 inv_1_Y_013:29 704.866612
31 inv_1_Y_013:29 inv_1_Y_013:30 704.866612
32 inv_1_Y_013:30 inv_1_Y_013:31 704.866612
33 inv_1_Y_013:31 u2:B 0
34 inv_1_Y_013:31 inv_1_Y_013:32 704.866612
35 inv_1_Y_013:32 inv_1_Y_013:33 704.866612
36 inv_1_Y_013:33 inv_1_Y_013:34 704.866612
37 inv_1_Y_013:34 inv_1_Y_013:35 704.866612
38 inv_1_Y_013:35 inv_1_Y_013:36 704.866612
39 inv_1_Y_013:36 inv_1_Y_013:37 704.866612
40 inv_1_Y_013:37 inv_1_Y_013:38 704.866612
41 inv_1_Y_013:38 inv_1_Y_013:39 704.866612
42 inv_1_Y_013:39 inv_1_Y_013:40 704.866612
43 inv_1_Y_013:40 inv_1_Y_013:41 704.866612
44 inv_1_Y_013:41 inv_1_Y_013:42 704.866612
45 inv_1_Y_013:42 inv_1_Y_013:43 704.866612
46 inv_1_Y_013:43 inv_1_Y_013:44 704.866612
47 inv_1_Y_013:44 inv_1_Y_013:45 704.866612
48 inv_1_Y_013:45 inv_1_Y_013:46 704.866612
49 inv_1_Y_013:46 u3:B 0
50 inv_1_Y_013:46 inv_1_Y_013:47 704.866612
51 inv_1_Y_013:47 inv_1_Y_013:48 704.866612
52 inv_1_Y_013:48 inv_1_Y_013:49 704.866612
53 inv_1_Y_013:49 inv_1_Y_013:50 704.866612
54 inv_1_Y_013:50 inv_1_Y_013:51 704.866612
55 inv_1_Y_013:51 inv_1_Y_013:52 704.866612
56 inv_1_Y_013:52 inv_1_Y_013:53 704.866612
57 inv_1_Y_013:53 inv_1_Y_013:54 704.866612
58 inv_1_Y_013:54 inv_1_Y_013:55 704.866612
59 inv_1_Y_013:55 inv_1_Y_013:56 704.866612
60 inv_1_Y_013:56 inv_1_Y_013:57 704.866612
61 inv_1_Y_013:57 inv_1_Y_013:58 704.866612
62 inv_1_Y_013:58 inv_1_Y_013:59 704.866612
63 inv_1_Y_013:59 inv_1_Y_013:60 704.866612
64 inv_1_Y_013:60 inv_1_Y_013:61 704.866612
65 inv_1_Y_013:61 u4:B 0
66 inv_1_Y_013:61 inv_1_Y_013:62 704.866612
67 inv_1_Y_013:62 inv_1_Y_013:63 704.866612
68 inv_1_Y_013:63 inv_1_Y_013:64 704.866612
69 inv_1_Y_013:64 inv_1_Y_013:65 704.866612
70 inv_1_Y_013:65 inv_1_Y_013:66 704.866612
71 inv_1_Y_013:66 inv_1_Y_013:67 704.866612
72 inv_1_Y_013:67 inv_1_Y_013:68 704.866612
73 inv_1_Y_013:68 inv_1_Y_013:69 704.866612
74 inv_1_Y_013:69 inv_1_Y_013:70 704.866612
75 inv_1_Y_013:70 inv_1_Y_013:71 704.866612
76 inv_1_Y_013:71 inv_1_Y_013:72 704.866612
77 inv_1_Y_013:72 inv_1_Y_013:73 704.866612
78 inv_1_Y_013:73 inv_1_Y_013:74 704.866612
79 inv_1_Y_013:74 inv_1_Y_013:75 704.866612
80 inv_1_Y_013:75 inv_1_Y_013:76 704.866612
81 inv_1_Y_013:76 u5:B 0
82 inv_1_Y_013:76 inv_1_Y_013:77 704.866612
83 inv_1_Y_013:77 inv_1_Y_013:78 704.866612
84 inv_1_Y_013:78 inv_1_Y_013:79 704.866612
85 inv_1_Y_013:79 inv_1_Y_013:80 704.866612
86 inv_1_Y_013:80 inv_1_Y_013:81 704.866612
87 inv_1_Y_013:81 inv_1_Y_013:82 704.866612
88 inv_1_Y_013:82 inv_1_Y_013:83 704.866612
89 inv_1_Y_013:83 inv_1_Y_013:84 704.866612
90 inv_1_Y_013:84 inv_1_Y_013:85 704.866612
91 inv_1_Y_013:85 inv_1_Y_013:86 704.866612
92 inv_1_Y_013:86 inv_1_Y_013:87 704.866612
93 inv_1_Y_013:87 inv_1_Y_013:88 704.866612
94 inv_1_Y_013:88 inv_1_Y_013:89 704.866612
95 inv_1_Y_013:89 inv_1_Y_013:90 704.866612
96 inv_1_Y_013:90 inv_1_Y_013:91 704.866612
97 inv_1_Y_013:91 u6:B 0
98 inv_1_Y_013:91 inv_1_Y_013:92 704.866612
99 inv_1_Y_013:92 inv_1_Y_013:93 704.866612
100 inv_1_Y_013:93 inv_1_Y_013:94 704.866612
101 inv_1_Y_013:94 inv_1_Y_013:95 704.866612
102 inv_1_Y_013:95 inv_1_Y_013:96 704.866612
103 inv_1_Y_013:96 inv_1_Y_013:97 704.866612
104 inv_1_Y_013:97 inv_1_Y_013:98 704.866612
105 inv_1_Y_013:98 inv_1_Y_013:99 704.866612
106 inv_1_Y_013:99 inv_1_Y_013:100 704.866612
107 inv_1_Y_013:100 inv_1_Y_013:101 704.866612
108 inv_1_Y_013:101 inv_1_Y_013:102 704.866612
109 inv_1_Y_013:102 inv_1_Y_013:103 704.866612
110 inv_1_Y_013:103 inv_1_Y_013:104 704.866612
111 inv_1_Y_013:104 inv_1_Y_013:105 704.866612
112 inv_1_Y_013:105 inv_1_Y_013:106 704.866612
113 inv_1_Y_013:106 u7:A 0
114 inv_1_Y_013:106 inv_1_Y_013:107 704.866612
115 inv_1_Y_013:107 inv_1_Y_013:108 704.866612
116 inv_1_Y_013:108 inv_1_Y_013:109 704.866612
117 inv_1_Y_013:109 inv_1_Y_013:110 704.866612
118 inv_1_Y_013:110 inv_1_Y_013:111 704.866612
119 inv_1_Y_013:111 inv_1_Y_013:112 704.866612
120 inv_1_Y_013:112 inv_1_Y_013:113 704.866612
121 inv_1_Y_013:113 inv_1_Y_013:114 704.866612
122 inv_1_Y_013:114 inv_1_Y_013:115 704.866612
123 inv_1_Y_013:115 inv_1_Y_013:116 704.866612
124 inv_1_Y_013:116 inv_1_Y_013:117 704.866612
125 inv_1_Y_013:117 inv_1_Y_013:118 704.866612
126 inv_1_Y_013:118 inv_1_Y_013:119 704.866612
127 inv_1_Y_013:119 inv_1_Y_013:120 704.866612
128 inv_1_Y_013:120 inv_1_Y_013:121 704.866612
129 inv_1_Y_013:121 u8:B 0
*END
