// Written by abceff nets -seed 1
// Case net nand3_1_Y_014: nand3_1 Y driving a htree of fanout 4 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand3_1_Y_014"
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

*D_NET nand3_1_Y_014 101.649162
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand3_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*I u3:A I *D sky130_fd_sc_hd__xnor2_1
*I u4:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 nand3_1_Y_014:1 0.438142938
2 nand3_1_Y_014:2 0.876285877
3 nand3_1_Y_014:3 0.876285877
4 nand3_1_Y_014:4 0.876285877
5 nand3_1_Y_014:5 0.876285877
6 nand3_1_Y_014:6 0.876285877
7 nand3_1_Y_014:7 0.876285877
8 nand3_1_Y_014:8 0.876285877
9 nand3_1_Y_014:9 0.876285877
10 nand3_1_Y_014:10 0.876285877
11 nand3_1_Y_014:11 0.876285877
12 nand3_1_Y_014:12 0.876285877
13 nand3_1_Y_014:13 0.876285877
14 nand3_1_Y_014:14 0.876285877
15 nand3_1_Y_014:15 0.876285877
16 nand3_1_Y_014:16 0.876285877
17 nand3_1_Y_014:17 0.876285877
18 nand3_1_Y_014:18 0.876285877
19 nand3_1_Y_014:19 0.876285877
20 nand3_1_Y_014:20 0.876285877
21 nand3_1_Y_014:21 0.876285877
22 nand3_1_Y_014:22 0.876285877
23 nand3_1_Y_014:23 0.876285877
24 nand3_1_Y_014:24 0.876285877
25 nand3_1_Y_014:25 0.876285877
26 nand3_1_Y_014:26 0.876285877
27 nand3_1_Y_014:27 0.876285877
28 nand3_1_Y_014:28 0.876285877
29 nand3_1_Y_014:29 0.876285877
30 nand3_1_Y_014:30 1.28521929
31 nand3_1_Y_014:31 0.847076347
32 nand3_1_Y_014:32 0.847076347
33 nand3_1_Y_014:33 0.847076347
34 nand3_1_Y_014:34 0.847076347
35 nand3_1_Y_014:35 0.847076347
36 nand3_1_Y_014:36 0.847076347
37 nand3_1_Y_014:37 0.847076347
38 nand3_1_Y_014:38 0.847076347
39 nand3_1_Y_014:39 0.847076347
40 nand3_1_Y_014:40 0.847076347
41 nand3_1_Y_014:41 0.847076347
42 nand3_1_Y_014:42 0.847076347
43 nand3_1_Y_014:43 0.847076347
44 nand3_1_Y_014:44 0.847076347
45 nand3_1_Y_014:45 1.27061452
46 nand3_1_Y_014:46 0.847076347
47 nand3_1_Y_014:47 0.847076347
48 nand3_1_Y_014:48 0.847076347
49 nand3_1_Y_014:49 0.847076347
50 nand3_1_Y_014:50 0.847076347
51 nand3_1_Y_014:51 0.847076347
52 nand3_1_Y_014:52 0.847076347
53 nand3_1_Y_014:53 0.847076347
54 nand3_1_Y_014:54 0.847076347
55 nand3_1_Y_014:55 0.847076347
56 nand3_1_Y_014:56 0.847076347
57 nand3_1_Y_014:57 0.847076347
58 nand3_1_Y_014:58 0.847076347
59 nand3_1_Y_014:59 0.847076347
60 nand3_1_Y_014:60 0.423538174
61 nand3_1_Y_014:61 0.847076347
62 nand3_1_Y_014:62 0.847076347
63 nand3_1_Y_014:63 0.847076347
64 nand3_1_Y_014:64 0.847076347
65 nand3_1_Y_014:65 0.847076347
66 nand3_1_Y_014:66 0.847076347
67 nand3_1_Y_014:67 0.847076347
68 nand3_1_Y_014:68 0.847076347
69 nand3_1_Y_014:69 0.847076347
70 nand3_1_Y_014:70 0.847076347
71 nand3_1_Y_014:71 0.847076347
72 nand3_1_Y_014:72 0.847076347
73 nand3_1_Y_014:73 0.847076347
74 nand3_1_Y_014:74 0.847076347
75 nand3_1_Y_014:75 0.423538174
76 nand3_1_Y_014:76 0.847076347
77 nand3_1_Y_014:77 0.847076347
78 nand3_1_Y_014:78 0.847076347
79 nand3_1_Y_014:79 0.847076347
80 nand3_1_Y_014:80 0.847076347
81 nand3_1_Y_014:81 0.847076347
82 nand3_1_Y_014:82 0.847076347
83 nand3_1_Y_014:83 0.847076347
84 nand3_1_Y_014:84 0.847076347
85 nand3_1_Y_014:85 0.847076347
86 nand3_1_Y_014:86 0.847076347
87 nand3_1_Y_014:87 0.847076347
88 nand3_1_Y_014:88 0.847076347
89 nand3_1_Y_014:89 0.847076347
90 nand3_1_Y_014:90 1.27061452
91 nand3_1_Y_014:91 0.847076347
92 nand3_1_Y_014:92 0.847076347
93 nand3_1_Y_014:93 0.847076347
94 nand3_1_Y_014:94 0.847076347
95 nand3_1_Y_014:95 0.847076347
96 nand3_1_Y_014:96 0.847076347
97 nand3_1_Y_014:97 0.847076347
98 nand3_1_Y_014:98 0.847076347
99 nand3_1_Y_014:99 0.847076347
100 nand3_1_Y_014:100 0.847076347
101 nand3_1_Y_014:101 0.847076347
102 nand3_1_Y_014:102 0.847076347
103 nand3_1_Y_014:103 0.847076347
104 nand3_1_Y_014:104 0.847076347
105 nand3_1_Y_014:105 0.423538174
106 nand3_1_Y_014:106 0.847076347
107 nand3_1_Y_014:107 0.847076347
108 nand3_1_Y_014:108 0.847076347
109 nand3_1_Y_014:109 0.847076347
110 nand3_1_Y_014:110 0.847076347
111 nand3_1_Y_014:111 0.847076347
112 nand3_1_Y_014:112 0.847076347
113 nand3_1_Y_014:113 0.847076347
114 nand3_1_Y_014:114 0.847076347
115 nand3_1_Y_014:115 0.847076347
116 nand3_1_Y_014:116 0.847076347
117 nand3_1_Y_014:117 0.847076347
118 nand3_1_Y_014:118 0.847076347
119 nand3_1_Y_014:119 0.847076347
120 nand3_1_Y_014:120 0.423538174
*RES
1 u0:Y nand3_1_Y_014:1 0
2 nand3_1_Y_014:1 nand3_1_Y_014:2 752.484901
3 nand3_1_Y_014:2 nand3_1_Y_014:3 752.484901
4 nand3_1_Y_014:3 nand3_1_Y_014:4 752.484901
5 nand3_1_Y_014:4 nand3_1_Y_014:5 752.484901
6 nand3_1_Y_014:5 nand3_1_Y_014:6 752.484901
7 nand3_1_Y_014:6 nand3_1_Y_014:7 752.484901
8 nand3_1_Y_014:7 nand3_1_Y_014:8 752.484901
9 nand3_1_Y_014:8 nand3_1_Y_014:9 752.484901
10 nand3_1_Y_014:9 nand3_1_Y_014:10 752.484901
11 nand3_1_Y_014:10 nand3_1_Y_014:11 752.484901
12 nand3_1_Y_014:11 nand3_1_Y_014:12 752.484901
13 nand3_1_Y_014:12 nand3_1_Y_014:13 752.484901
14 nand3_1_Y_014:13 nand3_1_Y_014:14 752.484901
15 nand3_1_Y_014:14 nand3_1_Y_014:15 752.484901
16 nand3_1_Y_014:15 nand3_1_Y_014:16 752.484901
17 nand3_1_Y_014:16 nand3_1_Y_014:17 752.484901
18 nand3_1_Y_014:17 nand3_1_Y_014:18 752.484901
19 nand3_1_Y_014:18 nand3_1_Y_014:19 752.484901
20 nand3_1_Y_014:19 nand3_1_Y_014:20 752.484901
21 nand3_1_Y_014:20 nand3_1_Y_014:21 752.484901
22 nand3_1_Y_014:21 nand3_1_Y_014:22 752.484901
23 nand3_1_Y_014:22 nand3_1_Y_014:23 752.484901
24 nand3_1_Y_014:23 nand3_1_Y_014:24 752.484901
25 nand3_1_Y_014:24 nand3_1_Y_014:25 752.484901
26 nand3_1_Y_014:25 nand3_1_Y_014:26 752.484901
27 nand3_1_Y_014:26 nand3_1_Y_014:27 752.484901
28 nand3_1_Y_014:27 nand3_1_Y_014:28 752.484901
29 nand3_1_Y_014:28 nand3_1_Y_014:29 752.484901
30 nand3_1_Y_014:29 nand3_1_Y_014:30 752.484901
31 nand3_1_Y_014:30 nand3_1_Y_014:31 727.402071
32 nand3_1_Y_014:31 nand3_1_Y_014:32 727.402071
33 nand3_1_Y_014:32 nand3_1_Y_014:33 727.402071
34 nand3_1_Y_014:33 nand3_1_Y_014:34 727.402071
35 nand3_1_Y_014:34 nand3_1_Y_014:35 727.402071
36 nand3_1_Y_014:35 nand3_1_Y_014:36 727.402071
37 nand3_1_Y_014:36 nand3_1_Y_014:37 727.402071
38 nand3_1_Y_014:37 nand3_1_Y_014:38 727.402071
39 nand3_1_Y_014:38 nand3_1_Y_014:39 727.402071
40 nand3_1_Y_014:39 nand3_1_Y_014:40 727.402071
41 nand3_1_Y_014:40 nand3_1_Y_014:41 727.402071
42 nand3_1_Y_014:41 nand3_1_Y_014:42 727.402071
43 nand3_1_Y_014:42 nand3_1_Y_014:43 727.402071
44 nand3_1_Y_014:43 nand3_1_Y_014:44 727.402071
45 nand3_1_Y_014:44 nand3_1_Y_014:45 727.402071
46 nand3_1_Y_014:45 nand3_1_Y_014:46 727.402071
47 nand3_1_Y_014:46 nand3_1_Y_014:47 727.402071
48 nand3_1_Y_014:47 nand3_1_Y_014:48 727.402071
49 nand3_1_Y_014:48 nand3_1_Y_014:49 727.402071
50 nand3_1_Y_014:49 nand3_1_Y_014:50 727.402071
51 nand3_1_Y_014:50 nand3_1_Y_014:51 727.402071
52 nand3_1_Y_014:51 nand3_1_Y_014:52 727.402071
53 nand3_1_Y_014:52 nand3_1_Y_014:53 727.402071
54 nand3_1_Y_014:53 nand3_1_Y_014:54 727.402071
55 nand3_1_Y_014:54 nand3_1_Y_014:55 727.402071
56 nand3_1_Y_014:55 nand3_1_Y_014:56 727.402071
57 nand3_1_Y_014:56 nand3_1_Y_014:57 727.402071
58 nand3_1_Y_014:57 nand3_1_Y_014:58 727.402071
59 nand3_1_Y_014:58 nand3_1_Y_014:59 727.402071
60 nand3_1_Y_014:59 nand3_1_Y_014:60 727.402071
61 nand3_1_Y_014:60 u1:A 0
62 nand3_1_Y_014:45 nand3_1_Y_014:61 727.402071
63 nand3_1_Y_014:61 nand3_1_Y_014:62 727.402071
64 nand3_1_Y_014:62 nand3_1_Y_014:63 727.402071
65 nand3_1_Y_014:63 nand3_1_Y_014:64 727.402071
66 nand3_1_Y_014:64 nand3_1_Y_014:65 727.402071
67 nand3_1_Y_014:65 nand3_1_Y_014:66 727.402071
68 nand3_1_Y_014:66 nand3_1_Y_014:67 727.402071
69 nand3_1_Y_014:67 nand3_1_Y_014:68 727.402071
70 nand3_1_Y_014:68 nand3_1_Y_014:69 727.402071
71 nand3_1_Y_014:69 nand3_1_Y_014:70 727.402071
72 nand3_1_Y_014:70 nand3_1_Y_014:71 727.402071
73 nand3_1_Y_014:71 nand3_1_Y_014:72 727.402071
74 nand3_1_Y_014:72 nand3_1_Y_014:73 727.402071
75 nand3_1_Y_014:73 nand3_1_Y_014:74 727.402071
76 nand3_1_Y_014:74 nand3_1_Y_014:75 727.402071
77 nand3_1_Y_014:75 u2:A 0
78 nand3_1_Y_014:30 nand3_1_Y_014:76 727.402071
79 nand3_1_Y_014:76 nand3_1_Y_014:77 727.402071
80 nand3_1_Y_014:77 nand3_1_Y_014:78 727.402071
81 nand3_1_Y_014:78 nand3_1_Y_014:79 727.402071
82 nand3_1_Y_014:79 nand3_1_Y_014:80 727.402071
83 nand3_1_Y_014:80 nand3_1_Y_014:81 727.402071
84 nand3_1_Y_014:81 nand3_1_Y_014:82 727.402071
85 nand3_1_Y_014:82 nand3_1_Y_014:83 727.402071
86 nand3_1_Y_014:83 nand3_1_Y_014:84 727.402071
87 nand3_1_Y_014:84 nand3_1_Y_014:85 727.402071
88 nand3_1_Y_014:85 nand3_1_Y_014:86 727.402071
89 nand3_1_Y_014:86 nand3_1_Y_014:87 727.402071
90 nand3_1_Y_014:87 nand3_1_Y_014:88 727.402071
91 nand3_1_Y_014:88 nand3_1_Y_014:89 727.402071
92 nand3_1_Y_014:89 nand3_1_Y_014:90 727.402071
93 nand3_1_Y_014:90 nand3_1_Y_014:91 727.402071
94 nand3_1_Y_014:91 nand3_1_Y_014:92 727.402071
95 nand3_1_Y_014:92 nand3_1_Y_014:93 727.402071
96 nand3_1_Y_014:93 nand3_1_Y_014:94 727.402071
97 nand3_1_Y_014:94 nand3_1_Y_014:95 727.402071
98 nand3_1_Y_014:95 nand3_1_Y_014:96 727.402071
99 nand3_1_Y_014:96 nand3_1_Y_014:97 727.402071
100 nand3_1_Y_014:97 nand3_1_Y_014:98 727.402071
101 nand3_1_Y_014:98 nand3_1_Y_014:99 727.402071
102 nand3_1_Y_014:99 nand3_1_Y_014:100 727.402071
103 nand3_1_Y_014:100 nand3_1_Y_014:101 727.402071
104 nand3_1_Y_014:101 nand3_1_Y_014:102 727.402071
105 nand3_1_Y_014:102 nand3_1_Y_014:103 727.402071
106 nand3_1_Y_014:103 nand3_1_Y_014:104 727.402071
107 nand3_1_Y_014:104 nand3_1_Y_014:105 727.402071
108 nand3_1_Y_014:105 u3:A 0
109 nand3_1_Y_014:90 nand3_1_Y_014:106 727.402071
110 nand3_1_Y_014:106 nand3_1_Y_014:107 727.402071
111 nand3_1_Y_014:107 nand3_1_Y_014:108 727.402071
112 nand3_1_Y_014:108 nand3_1_Y_014:109 727.402071
113 nand3_1_Y_014:109 nand3_1_Y_014:110 727.402071
114 nand3_1_Y_014:110 nand3_1_Y_014:111 727.402071
115 nand3_1_Y_014:111 nand3_1_Y_014:112 727.402071
116 nand3_1_Y_014:112 nand3_1_Y_014:113 727.402071
117 nand3_1_Y_014:113 nand3_1_Y_014:114 727.402071
118 nand3_1_Y_014:114 nand3_1_Y_014:115 727.402071
119 nand3_1_Y_014:115 nand3_1_Y_014:116 727.402071
120 nand3_1_Y_014:116 nand3_1_Y_014:117 727.402071
121 nand3_1_Y_014:117 nand3_1_Y_014:118 727.402071
122 nand3_1_Y_014:118 nand3_1_Y_014:119 727.402071
123 nand3_1_Y_014:119 nand3_1_Y_014:120 727.402071
124 nand3_1_Y_014:120 u4:A 0
*END
