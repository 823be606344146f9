// Written by abceff nets -seed 1
// Case net nand3_1_Y_009: nand3_1 Y driving a star of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand3_1_Y_009"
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

*D_NET nand3_1_Y_009 110.296203
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand3_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 nand3_1_Y_009:1 0.875366694
2 nand3_1_Y_009:2 0.875366694
3 nand3_1_Y_009:3 0.875366694
4 nand3_1_Y_009:4 0.875366694
5 nand3_1_Y_009:5 0.875366694
6 nand3_1_Y_009:6 0.875366694
7 nand3_1_Y_009:7 0.875366694
8 nand3_1_Y_009:8 0.875366694
9 nand3_1_Y_009:9 0.875366694
10 nand3_1_Y_009:10 0.875366694
11 nand3_1_Y_009:11 0.875366694
12 nand3_1_Y_009:12 0.875366694
13 nand3_1_Y_009:13 0.875366694
14 nand3_1_Y_009:14 0.875366694
15 nand3_1_Y_009:15 0.875366694
16 nand3_1_Y_009:16 0.875366694
17 nand3_1_Y_009:17 0.875366694
18 nand3_1_Y_009:18 0.875366694
19 nand3_1_Y_009:19 0.875366694
20 nand3_1_Y_009:20 0.875366694
21 nand3_1_Y_009:21 0.875366694
22 nand3_1_Y_009:22 0.875366694
23 nand3_1_Y_009:23 0.875366694
24 nand3_1_Y_009:24 0.875366694
25 nand3_1_Y_009:25 0.875366694
26 nand3_1_Y_009:26 0.875366694
27 nand3_1_Y_009:27 0.875366694
28 nand3_1_Y_009:28 0.875366694
29 nand3_1_Y_009:29 0.875366694
30 nand3_1_Y_009:30 0.875366694
31 nand3_1_Y_009:31 0.875366694
32 nand3_1_Y_009:32 0.875366694
33 nand3_1_Y_009:33 0.875366694
34 nand3_1_Y_009:34 0.875366694
35 nand3_1_Y_009:35 0.875366694
36 nand3_1_Y_009:36 0.875366694
37 nand3_1_Y_009:37 0.875366694
38 nand3_1_Y_009:38 0.875366694
39 nand3_1_Y_009:39 0.875366694
40 nand3_1_Y_009:40 0.875366694
41 nand3_1_Y_009:41 0.875366694
42 nand3_1_Y_009:42 0.875366694
43 nand3_1_Y_009:43 0.875366694
44 nand3_1_Y_009:44 0.875366694
45 nand3_1_Y_009:45 0.875366694
46 nand3_1_Y_009:46 0.875366694
47 nand3_1_Y_009:47 0.875366694
48 nand3_1_Y_009:48 0.875366694
49 nand3_1_Y_009:49 0.875366694
50 nand3_1_Y_009:50 0.875366694
51 nand3_1_Y_009:51 0.875366694
52 nand3_1_Y_009:52 0.875366694
53 nand3_1_Y_009:53 0.875366694
54 nand3_1_Y_009:54 0.875366694
55 nand3_1_Y_009:55 0.875366694
56 nand3_1_Y_009:56 0.875366694
57 nand3_1_Y_009:57 0.875366694
58 nand3_1_Y_009:58 0.875366694
59 nand3_1_Y_009:59 0.875366694
60 nand3_1_Y_009:60 0.875366694
61 nand3_1_Y_009:61 0.875366694
62 nand3_1_Y_009:62 0.875366694
63 nand3_1_Y_009:63 0.875366694
64 nand3_1_Y_009:64 0.437683347
65 nand3_1_Y_009:65 0.875366694
66 nand3_1_Y_009:66 0.875366694
67 nand3_1_Y_009:67 0.875366694
68 nand3_1_Y_009:68 0.875366694
69 nand3_1_Y_009:69 0.875366694
70 nand3_1_Y_009:70 0.875366694
71 nand3_1_Y_009:71 0.875366694
72 nand3_1_Y_009:72 0.875366694
73 nand3_1_Y_009:73 0.875366694
74 nand3_1_Y_009:74 0.875366694
75 nand3_1_Y_009:75 0.875366694
76 nand3_1_Y_009:76 0.875366694
77 nand3_1_Y_009:77 0.875366694
78 nand3_1_Y_009:78 0.875366694
79 nand3_1_Y_009:79 0.875366694
80 nand3_1_Y_009:80 0.875366694
81 nand3_1_Y_009:81 0.875366694
82 nand3_1_Y_009:82 0.875366694
83 nand3_1_Y_009:83 0.875366694
84 nand3_1_Y_009:84 0.875366694
85 nand3_1_Y_009:85 0.875366694
86 nand3_1_Y_009:86 0.875366694
87 nand3_1_Y_009:87 0.875366694
88 nand3_1_Y_009:88 0.875366694
89 nand3_1_Y_009:89 0.875366694
90 nand3_1_Y_009:90 0.875366694
91 nand3_1_Y_009:91 0.875366694
92 nand3_1_Y_009:92 0.875366694
93 nand3_1_Y_009:93 0.875366694
94 nand3_1_Y_009:94 0.875366694
95 nand3_1_Y_009:95 0.875366694
96 nand3_1_Y_009:96 0.875366694
97 nand3_1_Y_009:97 0.875366694
98 nand3_1_Y_009:98 0.875366694
99 nand3_1_Y_009:99 0.875366694
100 nand3_1_Y_009:100 0.875366694
101 nand3_1_Y_009:101 0.875366694
102 nand3_1_Y_009:102 0.875366694
103 nand3_1_Y_009:103 0.875366694
104 nand3_1_Y_009:104 0.875366694
105 nand3_1_Y_009:105 0.875366694
106 nand3_1_Y_009:106 0.875366694
107 nand3_1_Y_009:107 0.875366694
108 nand3_1_Y_009:108 0.875366694
109 nand3_1_Y_009:109 0.875366694
110 nand3_1_Y_009:110 0.875366694
111 nand3_1_Y_009:111 0.875366694
112 nand3_1_Y_009:112 0.875366694
113 nand3_1_Y_009:113 0.875366694
114 nand3_1_Y_009:114 0.875366694
115 nand3_1_Y_009:115 0.875366694
116 nand3_1_Y_009:116 0.875366694
117 nand3_1_Y_009:117 0.875366694
118 nand3_1_Y_009:118 0.875366694
119 nand3_1_Y_009:119 0.875366694
120 nand3_1_Y_009:120 0.875366694
121 nand3_1_Y_009:121 0.875366694
122 nand3_1_Y_009:122 0.875366694
123 nand3_1_Y_009:123 0.875366694
124 nand3_1_Y_009:124 0.875366694
125 nand3_1_Y_009:125 0.875366694
126 nand3_1_Y_009:126 0.875366694
127 nand3_1_Y_009:127 0.437683347
*RES
1 u0:Y nand3_1_Y_009:1 0
2 nand3_1_Y_009:1 nand3_1_Y_009:2 751.695579
3 nand3_1_Y_009:2 nand3_1_Y_009:3 751.695579
4 nand3_1_Y_009:3 nand3_1_Y_009:4 751.695579
5 nand3_1_Y_009:4 nand3_1_Y_009:5 751.695579
6 nand3_1_Y_009:5 nand3_1_Y_009:6 751.695579
7 nand3_1_Y_009:6 nand3_1_Y_009:7 751.695579
8 nand3_1_Y_009:7 nand3_1_Y_009:8 751.695579
9 nand3_1_Y_009:8 nand3_1_Y_009:9 751.695579
10 nand3_1_Y_009:9 nand3_1_Y_009:10 751.695579
11 nand3_1_Y_009:10 nand3_1_Y_009:11 751.695579
12 nand3_1_Y_009:11 nand3_1_Y_009:12 751.695579
13 nand3_1_Y_009:12 nand3_1_Y_009:13 751.695579
14 nand3_1_Y_009:13 nand3_1_Y_009:14 751.695579
15 nand3_1_Y_009:14 nand3_1_Y_009:15 751.695579
16 nand3_1_Y_009:15 nand3_1_Y_009:16 751.695579
17 nand3_1_Y_009:16 nand3_1_Y_009:17 751.695579
18 nand3_1_Y_009:17 nand3_1_Y_009:18 751.695579
19 nand3_1_Y_009:18 nand3_1_Y_009:19 751.695579
20 nand3_1_Y_009:19 nand3_1_Y_009:20 751.695579
21 nand3_1_Y_009:20 nand3_1_Y_009:21 751.695579
22 nand3_1_Y_009:21 nand3_1_Y_009:22 751.695579
23 nand3_1_Y_009:22 nand3_1_Y_009:23 751.695579
24 nand3_1_Y_009:23 nand3_1_Y_009:24 751.695579
25 nand3_1_Y_009:24 nand3_1_Y_009:25 751.695579
26 nand3_1_Y_009:25 nand3_1_Y_009:26 751.695579
27 nand3_1_Y_009:26 nand3_1_Y_009:27 751.695579
28 nand3_1_Y_009:27 nand3_1_Y_009:28 751.695579
29 nand3_1_Y_009:28 nand3_1_Y_009:29 751.695579
30 nand3_1_Y_009:29 nand3_1_Y_009:30 751.695579
31 nand3_1_Y_009:30 nand3_1_Y_009:31 751.695579
32 nand3_1_Y_009:31 nand3_1_Y_009:32 751.695579
33 nand3_1_Y_009:32 nand3_1_Y_009:33 751.695579
34 nand3_1_Y_009:33 nand3_1_Y_009:34 751.695579
35 nand3_1_Y_009:34 nand3_1_Y_009:35 751.695579
36 nand3_1_Y_009:35 nand3_1_Y_009:36 751.695579
37 nand3_1_Y_009:36 nand3_1_Y_009:37 751.695579
38 nand3_1_Y_009:37 nand3_1_Y_009:38 751.695579
39 nand3_1_Y_009:38 nand3_1_Y_009:39 751.695579
40 nand3_1_Y_009:39 nand3_1_Y_009:40 751.695579
41 nand3_1_Y_009:40 nand3_1_Y_009:41 751.695579
42 nand3_1_Y_009:41 nand3_1_Y_009:42 751.695579
43 nand3_1_Y_009:42 nand3_1_Y_009:43 751.695579
44 nand3_1_Y_009:43 nand3_1_Y_009:44 751.695579
45 nand3_1_Y_009:44 nand3_1_Y_009:45 751.695579
46 nand3_1_Y_009:45 nand3_1_Y_009:46 751.695579
47 nand3_1_Y_009:46 nand3_1_Y_009:47 751.695579
48 nand3_1_Y_009:47 nand3_1_Y_009:48 751.695579
49 nand3_1_Y_009:48 nand3_1_Y_009:49 751.695579
50 nand3_1_Y_009:49 nand3_1_Y_009:50 751.695579
51 nand3_1_Y_009:50 nand3_1_Y_009:51 751.695579
52 nand3_1_Y_009:51 nand3_1_Y_009:52 751.695579
53 nand3_1_Y_009:52 nand3_1_Y_009:53 751.695579
54 nand3_1_Y_009:53 nand3_1_Y_009:54 751.695579
55 nand3_1_Y_009:54 nand3_1_Y_009:55 751.695579
56 nand3_1_Y_009:55 nand3_1_Y_009:56 751.695579
57 nand3_1_Y_009:56 nand3_1_Y_009:57 751.695579
58 nand3_1_Y_009:57 nand3_1_Y_009:58 751.695579
59 nand3_1_Y_009:58 nand3_1_Y_009:59 751.695579
60 nand3_1_Y_009:59 nand3_1_Y_009:60 751.695579
61 nand3_1_Y_009:60 nand3_1_Y_009:61 751.695579
62 nand3_1_Y_009:61 nand3_1_Y_009:62 751.695579
63 nand3_1_Y_009:62 nand3_1_Y_009:63 751.695579
64 nand3_1_Y_009:63 nand3_1_Y_009:64 751.695579
65 nand3_1_Y_009:64 u1:B 0
66 nand3_1_Y_009:1 nand3_1_Y_009:65 751.695579
67 nand3_1_Y_009:65 nand3_1_Y_009:66 751.695579
68 nand3_1_Y_009:66 nand3_1_Y_009:67 751.695579
69 nand3_1_Y_009:67 nand3_1_Y_009:68 751.695579
70 nand3_1_Y_009:68 nand3_1_Y_009:69 751.695579
71 nand3_1_Y_009:69 nand3_1_Y_009:70 751.695579
72 nand3_1_Y_009:70 nand3_1_Y_009:71 751.695579
73 nand3_1_Y_009:71 nand3_1_Y_009:72 751.695579
74 nand3_1_Y_009:72 nand3_1_Y_009:73 751.695579
75 nand3_1_Y_009:73 nand3_1_Y_009:74 751.695579
76 nand3_1_Y_009:74 nand3_1_Y_009:75 751.695579
77 nand3_1_Y_009:75 nand3_1_Y_009:76 751.695579
78 nand3_1_Y_009:76 nand3_1_Y_009:77 751.695579
79 nand3_1_Y_009:77 nand3_1_Y_009:78 751.695579
80 nand3_1_Y_009:78 nand3_1_Y_009:79 751.695579
81 nand3_1_Y_009:79 nand3_1_Y_009:80 751.695579
82 nand3_1_Y_009:80 nand3_1_Y_009:81 751.695579
83 nand3_1_Y_009:81 nand3_1_Y_009:82 751.695579
84 nand3_1_Y_009:82 nand3_1_Y_009:83 751.695579
85 nand3_1_Y_009:83 nand3_1_Y_009:84 751.695579
86 nand3_1_Y_009:84 nand3_1_Y_009:85 751.695579
87 nand3_1_Y_009:85 nand3_1_Y_009:86 751.695579
88 nand3_1_Y_009:86 nand3_1_Y_009:87 751.695579
89 nand3_1_Y_009:87 nand3_1_Y_009:88 751.695579
90 nand3_1_Y_009:88 nand3_1_Y_009:89 751.695579
91 nand3_1_Y_009:89 nand3_1_Y_009:90 751.695579
92 nand3_1_Y_009:90 nand3_1_Y_009:91 751.695579
93 nand3_1_Y_009:91 nand3_1_Y_009:92 751.695579
94 nand3_1_Y_009:92 nand3_1_Y_009:93 751.695579
95 nand3_1_Y_009:93 nand3_1_Y_009:94 751.695579
96 nand3_1_Y_009:94 nand3_1_Y_009:95 751.695579
97 nand3_1_Y_009:95 nand3_1_Y_009:96 751.695579
98 nand3_1_Y_009:96 nand3_1_Y_009:97 751.695579
99 nand3_1_Y_009:97 nand3_1_Y_009:98 751.695579
100 nand3_1_Y_009:98 nand3_1_Y_009:99 751.695579
101 nand3_1_Y_009:99 nand3_1_Y_009:100 751.695579
102 nand3_1_Y_009:100 nand3_1_Y_009:101 751.695579
103 nand3_1_Y_009:101 nand3_1_Y_009:102 751.695579
104 nand3_1_Y_009:102 nand3_1_Y_009:103 751.695579
105 nand3_1_Y_009:103 nand3_1_Y_009:104 751.695579
106 nand3_1_Y_009:104 nand3_1_Y_009:105 751.695579
107 nand3_1_Y_009:105 nand3_1_Y_009:106 751.695579
108 nand3_1_Y_009:106 nand3_1_Y_009:107 751.695579
109 nand3_1_Y_009:107 nand3_1_Y_009:108 751.695579
110 nand3_1_Y_009:108 nand3_1_Y_009:109 751.695579
111 nand3_1_Y_009:109 nand3_1_Y_009:110 751.695579
112 nand3_1_Y_009:110 nand3_1_Y_009:111 751.695579
113 nand3_1_Y_009:111 nand3_1_Y_009:112 751.695579
114 nand3_1_Y_009:112 nand3_1_Y_009:113 751.695579
115 nand3_1_Y_009:113 nand3_1_Y_009:114 751.695579
116 nand3_1_Y_009:114 nand3_1_Y_009:115 751.695579
117 nand3_1_Y_009:115 nand3_1_Y_009:116 751.695579
118 nand3_1_Y_009:116 nand3_1_Y_009:117 751.695579
119 nand3_1_Y_009:117 nand3_1_Y_009:118 751.695579
120 nand3_1_Y_009:118 nand3_1_Y_009:119 751.695579
121 nand3_1_Y_009:119 nand3_1_Y_009:120 751.695579
122 nand3_1_Y_009:120 nand3_1_Y_009:121 751.695579
123 nand3_1_Y_009:121 nand3_1_Y_009:122 751.695579
124 nand3_1_Y_009:122 nand3_1_Y_009:123 751.695579
125 nand3_1_Y_009:123 nand3_1_Y_009:124 751.695579
126 nand3_1_Y_009:124 nand3_1_Y_009:125 751.695579
127 nand3_1_Y_009:125 nand3_1_Y_009:126 751.695579
128 nand3_1_Y_009:126 nand3_1_Y_009:127 751.695579
129 nand3_1_Y_009:127 u2:B 0
*END
