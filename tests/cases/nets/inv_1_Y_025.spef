// Written by abceff nets -seed 1
// Case net inv_1_Y_025: inv_1 Y driving a htree of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "inv_1_Y_025"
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

*D_NET inv_1_Y_025 112.061076
*CONN
*I u0:Y O *D sky130_fd_sc_hd__inv_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 inv_1_Y_025:1 0.437738577
2 inv_1_Y_025:2 0.875477154
3 inv_1_Y_025:3 0.875477154
4 inv_1_Y_025:4 0.875477154
5 inv_1_Y_025:5 0.875477154
6 inv_1_Y_025:6 0.875477154
7 inv_1_Y_025:7 0.875477154
8 inv_1_Y_025:8 0.875477154
9 inv_1_Y_025:9 0.875477154
10 inv_1_Y_025:10 0.875477154
11 inv_1_Y_025:11 0.875477154
12 inv_1_Y_025:12 0.875477154
13 inv_1_Y_025:13 0.875477154
14 inv_1_Y_025:14 0.875477154
15 inv_1_Y_025:15 0.875477154
16 inv_1_Y_025:16 0.875477154
17 inv_1_Y_025:17 0.875477154
18 inv_1_Y_025:18 0.875477154
19 inv_1_Y_025:19 0.875477154
20 inv_1_Y_025:20 0.875477154
21 inv_1_Y_025:21 0.875477154
22 inv_1_Y_025:22 0.875477154
23 inv_1_Y_025:23 0.875477154
24 inv_1_Y_025:24 0.875477154
25 inv_1_Y_025:25 0.875477154
26 inv_1_Y_025:26 0.875477154
27 inv_1_Y_025:27 0.875477154
28 inv_1_Y_025:28 0.875477154
29 inv_1_Y_025:29 0.875477154
30 inv_1_Y_025:30 0.875477154
31 inv_1_Y_025:31 0.875477154
32 inv_1_Y_025:32 0.875477154
33 inv_1_Y_025:33 0.875477154
34 inv_1_Y_025:34 0.875477154
35 inv_1_Y_025:35 0.875477154
36 inv_1_Y_025:36 0.875477154
37 inv_1_Y_025:37 0.875477154
38 inv_1_Y_025:38 0.875477154
39 inv_1_Y_025:39 0.875477154
40 inv_1_Y_025:40 0.875477154
41 inv_1_Y_025:41 0.875477154
42 inv_1_Y_025:42 0.875477154
43 inv_1_Y_025:43 0.875477154
44 inv_1_Y_025:44 0.875477154
45 inv_1_Y_025:45 0.875477154
46 inv_1_Y_025:46 0.875477154
47 inv_1_Y_025:47 0.875477154
48 inv_1_Y_025:48 0.875477154
49 inv_1_Y_025:49 0.875477154
50 inv_1_Y_025:50 0.875477154
51 inv_1_Y_025:51 0.875477154
52 inv_1_Y_025:52 0.875477154
53 inv_1_Y_025:53 0.875477154
54 inv_1_Y_025:54 0.875477154
55 inv_1_Y_025:55 0.875477154
56 inv_1_Y_025:56 0.875477154
57 inv_1_Y_025:57 0.875477154
58 inv_1_Y_025:58 0.875477154
59 inv_1_Y_025:59 0.875477154
60 inv_1_Y_025:60 0.875477154
61 inv_1_Y_025:61 0.875477154
62 inv_1_Y_025:62 0.875477154
63 inv_1_Y_025:63 0.875477154
64 inv_1_Y_025:64 0.875477154
65 inv_1_Y_025:65 0.875477154
66 inv_1_Y_025:66 0.875477154
67 inv_1_Y_025:67 0.875477154
68 inv_1_Y_025:68 0.875477154
69 inv_1_Y_025:69 0.875477154
70 inv_1_Y_025:70 0.875477154
71 inv_1_Y_025:71 0.875477154
72 inv_1_Y_025:72 0.875477154
73 inv_1_Y_025:73 0.875477154
74 inv_1_Y_025:74 0.875477154
75 inv_1_Y_025:75 0.875477154
76 inv_1_Y_025:76 0.875477154
77 inv_1_Y_025:77 0.875477154
78 inv_1_Y_025:78 0.875477154
79 inv_1_Y_025:79 0.875477154
80 inv_1_Y_025:80 0.875477154
81 inv_1_Y_025:81 0.875477154
82 inv_1_Y_025:82 0.875477154
83 inv_1_Y_025:83 0.875477154
84 inv_1_Y_025:84 0.875477154
85 inv_1_Y_025:85 0.875477154
86 inv_1_Y_025:86 0.875477154
87 inv_1_Y_025:87 0.875477154
88 inv_1_Y_025:88 0.875477154
89 inv_1_Y_025:89 0.875477154
90 inv_1_Y_025:90 0.875477154
91 inv_1_Y_025:91 0.875477154
92 inv_1_Y_025:92 0.875477154
93 inv_1_Y_025:93 0.875477154
94 inv_1_Y_025:94 0.875477154
95 inv_1_Y_025:95 0.875477154
96 inv_1_Y_025:96 0.875477154
97 inv_1_Y_025:97 0.875477154
98 inv_1_Y_025:98 0.875477154
99 inv_1_Y_025:99 0.875477154
100 inv_1_Y_025:100 0.875477154
101 inv_1_Y_025:101 0.875477154
102 inv_1_Y_025:102 0.875477154
103 inv_1_Y_025:103 0.875477154
104 inv_1_Y_025:104 0.875477154
105 inv_1_Y_025:105 0.875477154
106 inv_1_Y_025:106 0.875477154
107 inv_1_Y_025:107 0.875477154
108 inv_1_Y_025:108 0.875477154
109 inv_1_Y_025:109 0.875477154
110 inv_1_Y_025:110 0.875477154
111 inv_1_Y_025:111 0.875477154
112 inv_1_Y_025:112 0.875477154
113 inv_1_Y_025:113 0.875477154
114 inv_1_Y_025:114 0.875477154
115 inv_1_Y_025:115 0.875477154
116 inv_1_Y_025:116 0.875477154
117 inv_1_Y_025:117 0.875477154
118 inv_1_Y_025:118 0.875477154
119 inv_1_Y_025:119 0.875477154
120 inv_1_Y_025:120 0.875477154
121 inv_1_Y_025:121 0.875477154
122 inv_1_Y_025:122 0.875477154
123 inv_1_Y_025:123 0.875477154
124 inv_1_Y_025:124 0.875477154
125 inv_1_Y_025:125 0.875477154
126 inv_1_Y_025:126 0.875477154
127 inv_1_Y_025:127 0.875477154
128 inv_1_Y_025:128 0.875477154
129 inv_1_Y_025:129 0.437738577
*RES
1 u0:Y inv_1_Y_025:1 0
2 inv_1_Y_025:1 inv_1_Y_025:2 751.790434
3 inv_1_Y_025:2 inv_1_Y_025:3 751.790434
4 inv_1_Y_025:3 inv_1_Y_025:4 751.790434
5 inv_1_Y_025:4 inv_1_Y_025:5 751.790434
6 inv_1_Y_025:5 inv_1_Y_025:6 751.790434
7 inv_1_Y_025:6 inv_1_Y_025:7 751.790434
8 inv_1_Y_025:7 inv_1_Y_025:8 751.790434
9 inv_1_Y_025:8 inv_1_Y_025:9 751.790434
10 inv_1_Y_025:9 inv_1_Y_025:10 751.790434
11 inv_1_Y_025:10 inv_1_Y_025:11 751.790434
12 inv_1_Y_025:11 inv_1_Y_025:12 751.790434
13 inv_1_Y_025:12 inv_1_Y_025:13 751.790434
14 inv_1_Y_025:13 inv_1_Y_025:14 751.790434
15 inv_1_Y_025:14 inv_1_Y_025:15 751.790434
16 inv_1_Y_025:15 inv_1_Y_025:16 751.790434
17 inv_1_Y_025:16 inv_1_Y_025:17 751.790434
18 inv_1_Y_025:17 inv_1_Y_025:18 751.790434
19 inv_1_Y_025:18 inv_1_Y_025:19 751.790434
20 inv_1_Y_025:19 inv_1_Y_025:20 751.790434
21 inv_1_Y_025:20 inv_1_Y_025:21 751.790434
22 inv_1_Y_025:21 inv_1_Y_025:22 751.790434
23 inv_1_Y_025:22 inv_1_Y_025:23 751.790434
24 inv_1_Y_025:23 inv_1_Y_025:24 751.790434
25 inv_1_Y_025:24 inv_1_Y_025:25 751.790434
26 inv_1_Y_025:25 inv_1_Y_025:26 751.790434
27 inv_1_Y_025:26 inv_1_Y_025:27 751.790434
28 inv_1_Y_025:27 inv_1_Y_025:28 751.790434
29 inv_1_Y_025:28 inv_1_Y_025:29 751.790434
30 inv_1_Y_025:29 inv_1_Y_025:30 751.790434
31 inv_1_Y_025:30 inv_1_Y_025:31 751.790434
32 inv_1_Y_025:31 inv_1_Y_025:32 751.790434
33 inv_1_Y_025:32 inv_1_Y_025:33 751.790434
34 inv_1_Y_025:33 inv_1_Y_025:34 751.790434
35 inv_1_Y_025:34 inv_1_Y_025:35 751.790434
36 inv_1_Y_025:35 inv_1_Y_025:36 751.790434
37 inv_1_Y_025:36 inv_1_Y_025:37 751.790434
38 inv_1_Y_025:37 inv_1_Y_025:38 751.790434
39 inv_1_Y_025:38 inv_1_Y_025:39 751.790434
40 inv_1_Y_025:39 inv_1_Y_025:40 751.790434
41 inv_1_Y_025:40 inv_1_Y_025:41 751.790434
42 inv_1_Y_025:41 inv_1_Y_025:42 751.790434
43 inv_1_Y_025:42 inv_1_Y_025:43 751.790434
44 inv_1_Y_025:43 inv_1_Y_025:44 751.790434
45 inv_1_Y_025:44 inv_1_Y_025:45 751.790434
46 inv_1_Y_025:45 inv_1_Y_025:46 751.790434
47 inv_1_Y_025:46 inv_1_Y_025:47 751.790434
48 inv_1_Y_025:47 inv_1_Y_025:48 751.790434
49 inv_1_Y_025:48 inv_1_Y_025:49 751.790434
50 inv_1_Y_025:49 inv_1_Y_025:50 751.790434
51 inv_1_Y_025:50 inv_1_Y_025:51 751.790434
52 inv_1_Y_025:51 inv_1_Y_025:52 751.790434
53 inv_1_Y_025:52 inv_1_Y_025:53 751.790434
54 inv_1_Y_025:53 inv_1_Y_025:54 751.790434
55 inv_1_Y_025:54 inv_1_Y_025:55 751.790434
56 inv_1_Y_025:55 inv_1_Y_025:56 751.790434
57 inv_1_Y_025:56 inv_1_Y_025:57 751.790434
58 inv_1_Y_025:57 inv_1_Y_025:58 751.790434
59 inv_1_Y_025:58 inv_1_Y_025:59 751.790434
60 inv_1_Y_025:59 inv_1_Y_025:60 751.790434
61 inv_1_Y_025:60 inv_1_Y_025:61 751.790434
62 inv_1_Y_025:61 inv_1_Y_025:62 751.790434
63 inv_1_Y_025:62 inv_1_Y_025:63 751.790434
64 inv_1_Y_025:63 inv_1_Y_025:64 751.790434
65 inv_1_Y_025:64 inv_1_Y_025:65 751.790434
66 inv_1_Y_025:65 inv_1_Y_025:66 751.790434
67 inv_1_Y_025:66 inv_1_Y_025:67 751.790434
68 inv_1_Y_025:67 inv_1_Y_025:68 751.790434
69 inv_1_Y_025:68 inv_1_Y_025:69 751.790434
70 inv_1_Y_025:69 inv_1_Y_025:70 751.790434
71 inv_1_Y_025:70 inv_1_Y_025:71 751.790434
72 inv_1_Y_025:71 inv_1_Y_025:72 751.790434
73 inv_1_Y_025:72 inv_1_Y_025:73 751.790434
74 inv_1_Y_025:73 inv_1_Y_025:74 751.790434
75 inv_1_Y_025:74 inv_1_Y_025:75 751.790434
76 inv_1_Y_025:75 inv_1_Y_025:76 751.790434
77 inv_1_Y_025:76 inv_1_Y_025:77 751.790434
78 inv_1_Y_025:77 inv_1_Y_025:78 751.790434
79 inv_1_Y_025:78 inv_1_Y_025:79 751.790434
80 inv_1_Y_025:79 inv_1_Y_025:80 751.790434
81 inv_1_Y_025:80 inv_1_Y_025:81 751.790434
82 inv_1_Y_025:81 inv_1_Y_025:82 751.790434
83 inv_1_Y_025:82 inv_1_Y_025:83 751.790434
84 inv_1_Y_025:83 inv_1_Y_025:84 751.790434
85 inv_1_Y_025:84 inv_1_Y_025:85 751.790434
86 inv_1_Y_025:85 inv_1_Y_025:86 751.790434
87 inv_1_Y_025:86 inv_1_Y_025:87 751.790434
88 inv_1_Y_025:87 inv_1_Y_025:88 751.790434
89 inv_1_Y_025:88 inv_1_Y_025:89 751.790434
90 inv_1_Y_025:89 inv_1_Y_025:90 751.790434
91 inv_1_Y_025:90 inv_1_Y_025:91 751.790434
92 inv_1_Y_025:91 inv_1_Y_025:92 751.790434
93 inv_1_Y_025:92 inv_1_Y_025:93 751.790434
94 inv_1_Y_025:93 inv_1_Y_025:94 751.790434
95 inv_1_Y_025:94 inv_1_Y_025:95 751.790434
96 inv_1_Y_025:95 inv_1_Y_025:96 751.790434
97 inv_1_Y_025:96 inv_1_Y_025:97 751.790434
98 inv_1_Y_025:97 inv_1_Y_025:98 751.790434
99 inv_1_Y_025:98 inv_1_Y_025:99 751.790434
100 inv_1_Y_025:99 inv_1_Y_025:100 751.790434
101 inv_1_Y_025:100 inv_1_Y_025:101 751.790434
102 inv_1_Y_025:101 inv_1_Y_025:102 751.790434
103 inv_1_Y_025:102 inv_1_Y_025:103 751.790434
104 inv_1_Y_025:103 inv_1_Y_025:104 751.790434
105 inv_1_Y_025:104 inv_1_Y_025:105 751.790434
106 inv_1_Y_025:105 inv_1_Y_025:106 751.790434
107 inv_1_Y_025:106 inv_1_Y_025:107 751.790434
108 inv_1_Y_025:107 inv_1_Y_025:108 751.790434
109 inv_1_Y_025:108 inv_1_Y_025:109 751.790434
110 inv_1_Y_025:109 inv_1_Y_025:110 751.790434
111 inv_1_Y_025:110 inv_1_Y_025:111 751.790434
112 inv_1_Y_025:111 inv_1_Y_025:112 751.790434
113 inv_1_Y_025:112 inv_1_Y_025:113 751.790434
114 inv_1_Y_025:113 inv_1_Y_025:114 751.790434
115 inv_1_Y_025:114 inv_1_Y_025:115 751.790434
116 inv_1_Y_025:115 inv_1_Y_025:116 751.790434
117 inv_1_Y_025:116 inv_1_Y_025:117 751.790434
118 inv_1_Y_025:117 inv_1_Y_025:118 751.790434
119 inv_1_Y_025:118 inv_1_Y_025:119 751.790434
120 inv_1_Y_025:119 inv_1_Y_025:120 751.790434
121 inv_1_Y_025:120 inv_1_Y_025:121 751.790434
122 inv_1_Y_025:121 inv_1_Y_025:122 751.790434
123 inv_1_Y_025:122 inv_1_Y_025:123 751.790434
124 inv_1_Y_025:123 inv_1_Y_025:124 751.790434
125 inv_1_Y_025:124 inv_1_Y_025:125 751.790434
126 inv_1_Y_025:125 inv_1_Y_025:126 751.790434
127 inv_1_Y_025:126 inv_1_Y_025:127 751.790434
128 inv_1_Y_025:127 inv_1_Y_025:128 751.790434
129 inv_1_Y_025:128 inv_1_Y_025:129 751.790434
130 inv_1_Y_025:129 u1:A 0
*END
