// Written by abceff nets -seed 1
// Case net nand2_1_Y_010: nand2_1 Y driving a star of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand2_1_Y_010"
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

*D_NET nand2_1_Y_010 107.757807
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand2_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 nand2_1_Y_010:1 0.869014575
2 nand2_1_Y_010:2 0.869014575
3 nand2_1_Y_010:3 0.869014575
4 nand2_1_Y_010:4 0.869014575
5 nand2_1_Y_010:5 0.869014575
6 nand2_1_Y_010:6 0.869014575
7 nand2_1_Y_010:7 0.869014575
8 nand2_1_Y_010:8 0.869014575
9 nand2_1_Y_010:9 0.869014575
10 nand2_1_Y_010:10 0.869014575
11 nand2_1_Y_010:11 0.869014575
12 nand2_1_Y_010:12 0.869014575
13 nand2_1_Y_010:13 0.869014575
14 nand2_1_Y_010:14 0.869014575
15 nand2_1_Y_010:15 0.869014575
16 nand2_1_Y_010:16 0.869014575
17 nand2_1_Y_010:17 0.869014575
18 nand2_1_Y_010:18 0.869014575
19 nand2_1_Y_010:19 0.869014575
20 nand2_1_Y_010:20 0.869014575
21 nand2_1_Y_010:21 0.869014575
22 nand2_1_Y_010:22 0.869014575
23 nand2_1_Y_010:23 0.869014575
24 nand2_1_Y_010:24 0.869014575
25 nand2_1_Y_010:25 0.869014575
26 nand2_1_Y_010:26 0.869014575
27 nand2_1_Y_010:27 0.869014575
28 nand2_1_Y_010:28 0.869014575
29 nand2_1_Y_010:29 0.869014575
30 nand2_1_Y_010:30 0.869014575
31 nand2_1_Y_010:31 0.869014575
32 nand2_1_Y_010:32 0.869014575
33 nand2_1_Y_010:33 0.869014575
34 nand2_1_Y_010:34 0.869014575
35 nand2_1_Y_010:35 0.869014575
36 nand2_1_Y_010:36 0.869014575
37 nand2_1_Y_010:37 0.869014575
38 nand2_1_Y_010:38 0.869014575
39 nand2_1_Y_010:39 0.869014575
40 nand2_1_Y_010:40 0.869014575
41 nand2_1_Y_010:41 0.869014575
42 nand2_1_Y_010:42 0.869014575
43 nand2_1_Y_010:43 0.869014575
44 nand2_1_Y_010:44 0.869014575
45 nand2_1_Y_010:45 0.869014575
46 nand2_1_Y_010:46 0.869014575
47 nand2_1_Y_010:47 0.869014575
48 nand2_1_Y_010:48 0.869014575
49 nand2_1_Y_010:49 0.869014575
50 nand2_1_Y_010:50 0.869014575
51 nand2_1_Y_010:51 0.869014575
52 nand2_1_Y_010:52 0.869014575
53 nand2_1_Y_010:53 0.869014575
54 nand2_1_Y_010:54 0.869014575
55 nand2_1_Y_010:55 0.869014575
56 nand2_1_Y_010:56 0.869014575
57 nand2_1_Y_010:57 0.869014575
58 nand2_1_Y_010:58 0.869014575
59 nand2_1_Y_010:59 0.869014575
60 nand2_1_Y_010:60 0.869014575
61 nand2_1_Y_010:61 0.869014575
62 nand2_1_Y_010:62 0.869014575
63 nand2_1_Y_010:63 0.434507287
64 nand2_1_Y_010:64 0.869014575
65 nand2_1_Y_010:65 0.869014575
66 nand2_1_Y_010:66 0.869014575
67 nand2_1_Y_010:67 0.869014575
68 nand2_1_Y_010:68 0.869014575
69 nand2_1_Y_010:69 0.869014575
70 nand2_1_Y_010:70 0.869014575
71 nand2_1_Y_010:71 0.869014575
72 nand2_1_Y_010:72 0.869014575
73 nand2_1_Y_010:73 0.869014575
74 nand2_1_Y_010:74 0.869014575
75 nand2_1_Y_010:75 0.869014575
76 nand2_1_Y_010:76 0.869014575
77 nand2_1_Y_010:77 0.869014575
78 nand2_1_Y_010:78 0.869014575
79 nand2_1_Y_010:79 0.869014575
80 nand2_1_Y_010:80 0.869014575
81 nand2_1_Y_010:81 0.869014575
82 nand2_1_Y_010:82 0.869014575
83 nand2_1_Y_010:83 0.869014575
84 nand2_1_Y_010:84 0.869014575
85 nand2_1_Y_010:85 0.869014575
86 nand2_1_Y_010:86 0.869014575
87 nand2_1_Y_010:87 0.869014575
88 nand2_1_Y_010:88 0.869014575
89 nand2_1_Y_010:89 0.869014575
90 nand2_1_Y_010:90 0.869014575
91 nand2_1_Y_010:91 0.869014575
92 nand2_1_Y_010:92 0.869014575
93 nand2_1_Y_010:93 0.869014575
94 nand2_1_Y_010:94 0.869014575
95 nand2_1_Y_010:95 0.869014575
96 nand2_1_Y_010:96 0.869014575
97 nand2_1_Y_010:97 0.869014575
98 nand2_1_Y_010:98 0.869014575
99 nand2_1_Y_010:99 0.869014575
100 nand2_1_Y_010:100 0.869014575
101 nand2_1_Y_010:101 0.869014575
102 nand2_1_Y_010:102 0.869014575
103 nand2_1_Y_010:103 0.869014575
104 nand2_1_Y_010:104 0.869014575
105 nand2_1_Y_010:105 0.869014575
106 nand2_1_Y_010:106 0.869014575
107 nand2_1_Y_010:107 0.869014575
108 nand2_1_Y_010:108 0.869014575
109 nand2_1_Y_010:109 0.869014575
110 nand2_1_Y_010:110 0.869014575
111 nand2_1_Y_010:111 0.869014575
112 nand2_1_Y_010:112 0.869014575
113 nand2_1_Y_010:113 0.869014575
114 nand2_1_Y_010:114 0.869014575
115 nand2_1_Y_010:115 0.869014575
116 nand2_1_Y_010:116 0.869014575
117 nand2_1_Y_010:117 0.869014575
118 nand2_1_Y_010:118 0.869014575
119 nand2_1_Y_010:119 0.869014575
120 nand2_1_Y_010:120 0.869014575
121 nand2_1_Y_010:121 0.869014575
122 nand2_1_Y_010:122 0.869014575
123 nand2_1_Y_010:123 0.869014575
124 nand2_1_Y_010:124 0.869014575
125 nand2_1_Y_010:125 0.434507287
*RES
1 u0:Y nand2_1_Y_010:1 0
2 nand2_1_Y_010:1 nand2_1_Y_010:2 746.240883
3 nand2_1_Y_010:2 nand2_1_Y_010:3 746.240883
4 nand2_1_Y_010:3 nand2_1_Y_010:4 746.240883
5 nand2_1_Y_010:4 nand2_1_Y_010:5 746.240883
6 nand2_1_Y_010:5 nand2_1_Y_010:6 746.240883
7 nand2_1_Y_010:6 nand2_1_Y_010:7 746.240883
8 nand2_1_Y_010:7 nand2_1_Y_010:8 746.240883
9 nand2_1_Y_010:8 nand2_1_Y_010:9 746.240883
10 nand2_1_Y_010:9 nand2_1_Y_010:10 746.240883
11 nand2_1_Y_010:10 nand2_1_Y_010:11 746.240883
12 nand2_1_Y_010:11 nand2_1_Y_010:12 746.240883
13 nand2_1_Y_010:12 nand2_1_Y_010:13 746.240883
14 nand2_1_Y_010:13 nand2_1_Y_010:14 746.240883
15 nand2_1_Y_010:14 nand2_1_Y_010:15 746.240883
16 nand2_1_Y_010:15 nand2_1_Y_010:16 746.240883
17 nand2_1_Y_010:16 nand2_1_Y_010:17 746.240883
18 nand2_1_Y_010:17 nand2_1_Y_010:18 746.240883
19 nand2_1_Y_010:18 nand2_1_Y_010:19 746.240883
20 nand2_1_Y_010:19 nand2_1_Y_010:20 746.240883
21 nand2_1_Y_010:20 nand2_1_Y_010:21 746.240883
22 nand2_1_Y_010:21 nand2_1_Y_010:22 746.240883
23 nand2_1_Y_010:22 nand2_1_Y_010:23 746.240883
24 nand2_1_Y_010:23 nand2_1_Y_010:24 746.240883
25 nand2_1_Y_010:24 nand2_1_Y_010:25 746.240883
26 nand2_1_Y_010:25 nand2_1_Y_010:26 746.240883
27 nand2_1_Y_010:26 nand2_1_Y_010:27 746.240883
28 nand2_1_Y_010:27 nand2_1_Y_010:28 746.240883
29 nand2_1_Y_010:28 nand2_1_Y_010:29 746.240883
30 nand2_1_Y_010:29 nand2_1_Y_010:30 746.240883
31 nand2_1_Y_010:30 nand2_1_Y_010:31 746.240883
32 nand2_1_Y_010:31 nand2_1_Y_010:32 746.240883
33 nand2_1_Y_010:32 nand2_1_Y_010:33 746.240883
34 nand2_1_Y_010:33 nand2_1_Y_010:34 746.240883
35 nand2_1_Y_010:34 nand2_1_Y_010:35 746.240883
36 nand2_1_Y_010:35 nand2_1_Y_010:36 746.240883
37 nand2_1_Y_010:36 nand2_1_Y_010:37 746.240883
38 nand2_1_Y_010:37 nand2_1_Y_010:38 746.240883
39 nand2_1_Y_010:38 nand2_1_Y_010:39 746.240883
40 nand2_1_Y_010:39 nand2_1_Y_010:40 746.240883
41 nand2_1_Y_010:40 nand2_1_Y_010:41 746.240883
42 nand2_1_Y_010:41 nand2_1_Y_010:42 746.240883
43 nand2_1_Y_010:42 nand2_1_Y_010:43 746.240883
44 nand2_1_Y_010:43 nand2_1_Y_010:44 746.240883
45 nand2_1_Y_010:44 nand2_1_Y_010:45 746.240883
46 nand2_1_Y_010:45 nand2_1_Y_010:46 746.240883
47 nand2_1_Y_010:46 nand2_1_Y_010:47 746.240883
48 nand2_1_Y_010:47 nand2_1_Y_010:48 746.240883
49 nand2_1_Y_010:48 nand2_1_Y_010:49 746.240883
50 nand2_1_Y_010:49 nand2_1_Y_010:50 746.240883
51 nand2_1_Y_010:50 nand2_1_Y_010:51 746.240883
52 nand2_1_Y_010:51 nand2_1_Y_010:52 746.240883
53 nand2_1_Y_010:52 nand2_1_Y_010:53 746.240883
54 nand2_1_Y_010:53 nand2_1_Y_010:54 746.240883
55 nand2_1_Y_010:54 nand2_1_Y_010:55 746.240883
56 nand2_1_Y_010:55 nand2_1_Y_010:56 746.240883
57 nand2_1_Y_010:56 nand2_1_Y_010:57 746.240883
58 nand2_1_Y_010:57 nand2_1_Y_010:58 746.240883
59 nand2_1_Y_010:58 nand2_1_Y_010:59 746.240883
60 nand2_1_Y_010:59 nand2_1_Y_010:60 746.240883
61 nand2_1_Y_010:60 nand2_1_Y_010:61 746.240883
62 nand2_1_Y_010:61 nand2_1_Y_010:62 746.240883
63 nand2_1_Y_010:62 nand2_1_Y_010:63 746.240883
64 nand2_1_Y_010:63 u1:A 0
65 nand2_1_Y_010:1 nand2_1_Y_010:64 746.240883
66 nand2_1_Y_010:64 nand2_1_Y_010:65 746.240883
67 nand2_1_Y_010:65 nand2_1_Y_010:66 746.240883
68 nand2_1_Y_010:66 nand2_1_Y_010:67 746.240883
69 nand2_1_Y_010:67 nand2_1_Y_010:68 746.240883
70 nand2_1_Y_010:68 nand2_1_Y_010:69 746.240883
71 nand2_1_Y_010:69 nand2_1_Y_010:70 746.240883
72 nand2_1_Y_010:70 nand2_1_Y_010:71 746.240883
73 nand2_1_Y_010:71 nand2_1_Y_010:72 746.240883
74 nand2_1_Y_010:72 nand2_1_Y_010:73 746.240883
75 nand2_1_Y_010:73 nand2_1_Y_010:74 746.240883
76 nand2_1_Y_010:74 nand2_1_Y_010:75 746.240883
77 nand2_1_Y_010:75 nand2_1_Y_010:76 746.240883
78 nand2_1_Y_010:76 nand2_1_Y_010:77 746.240883
79 nand2_1_Y_010:77 nand2_1_Y_010:78 746.240883
80 nand2_1_Y_010:78 nand2_1_Y_010:79 746.240883
81 nand2_1_Y_010:79 nand2_1_Y_010:80 746.240883
82 nand2_1_Y_010:80 nand2_1_Y_010:81 746.240883
83 nand2_1_Y_010:81 nand2_1_Y_010:82 746.240883
84 nand2_1_Y_010:82 nand2_1_Y_010:83 746.240883
85 nand2_1_Y_010:83 nand2_1_Y_010:84 746.240883
86 nand2_1_Y_010:84 nand2_1_Y_010:85 746.240883
87 nand2_1_Y_010:85 nand2_1_Y_010:86 746.240883
88 nand2_1_Y_010:86 nand2_1_Y_010:87 746.240883
89 nand2_1_Y_010:87 nand2_1_Y_010:88 746.240883
90 nand2_1_Y_010:88 nand2_1_Y_010:89 746.240883
91 nand2_1_Y_010:89 nand2_1_Y_010:90 746.240883
92 nand2_1_Y_010:90 nand2_1_Y_010:91 746.240883
93 nand2_1_Y_010:91 nand2_1_Y_010:92 746.240883
94 nand2_1_Y_010:92 nand2_1_Y_010:93 746.240883
95 nand2_1_Y_010:93 nand2_1_Y_010:94 746.240883
96 nand2_1_Y_010:94 nand2_1_Y_010:95 746.240883
97 nand2_1_Y_010:95 nand2_1_Y_010:96 746.240883
98 nand2_1_Y_010:96 nand2_1_Y_010:97 746.240883
99 nand2_1_Y_010:97 nand2_1_Y_010:98 746.240883
100 nand2_1_Y_010:98 nand2_1_Y_010:99 746.240883
101 nand2_1_Y_010:99 nand2_1_Y_010:100 746.240883
102 nand2_1_Y_010:100 nand2_1_Y_010:101 746.240883
103 nand2_1_Y_010:101 nand2_1_Y_010:102 746.240883
104 nand2_1_Y_010:102 nand2_1_Y_010:103 746.240883
105 nand2_1_Y_010:103 nand2_1_Y_010:104 746.240883
106 nand2_1_Y_010:104 nand2_1_Y_010:105 746.240883
107 nand2_1_Y_010:105 nand2_1_Y_010:106 746.240883
108 nand2_1_Y_010:106 nand2_1_Y_010:107 746.240883
109 nand2_1_Y_010:107 nand2_1_Y_010:108 746.240883
110 nand2_1_Y_010:108 nand2_1_Y_010:109 746.240883
111 nand2_1_Y_010:109 nand2_1_Y_010:110 746.240883
112 nand2_1_Y_010:110 nand2_1_Y_010:111 746.240883
113 nand2_1_Y_010:111 nand2_1_Y_010:112 746.240883
114 nand2_1_Y_010:112 nand2_1_Y_010:113 746.240883
115 nand2_1_Y_010:113 nand2_1_Y_010:114 746.240883
116 nand2_1_Y_010:114 nand2_1_Y_010:115 746.240883
117 nand2_1_Y_010:115 nand2_1_Y_010:116 746.240883
118 nand2_1_Y_010:116 nand2_1_Y_010:117 746.240883
119 nand2_1_Y_010:117 nand2_1_Y_010:118 746.240883
120 nand2_1_Y_010:118 nand2_1_Y_010:119 746.240883
121 nand2_1_Y_010:119 nand2_1_Y_010:120 746.240883
122 nand2_1_Y_010:120 nand2_1_Y_010:121 746.240883
123 nand2_1_Y_010:121 nand2_1_Y_010:122 746.240883
124 nand2_1_Y_010:122 nand2_1_Y_010:123 746.240883
125 nand2_1_Y_010:123 nand2_1_Y_010:124 746.240883
126 nand2_1_Y_010:124 nand2_1_Y_010:125 746.240883
127 nand2_1_Y_010:125 u2:B 0
*END
