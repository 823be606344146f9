// Written by abceff nets -seed 1
// Case net nand3_1_Y_003: nand3_1 Y driving a star of fanout 2 in met1
*SPEF "IEEE 1481-1998"
*DESIGN "nand3_1_Y_003"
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

*D_NET nand3_1_Y_003 111.924835
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand3_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__nand3_1
*CAP
1 nand3_1_Y_003:1 0.83525996
2 nand3_1_Y_003:2 0.83525996
3 nand3_1_Y_003:3 0.83525996
4 nand3_1_Y_003:4 0.83525996
5 nand3_1_Y_003:5 0.83525996
6 nand3_1_Y_003:6 0.83525996
7 nand3_1_Y_003:7 0.83525996
8 nand3_1_Y_003:8 0.83525996
9 nand3_1_Y_003:9 0.83525996
10 nand3_1_Y_003:10 0.83525996
11 nand3_1_Y_003:11 0.83525996
12 nand3_1_Y_003:12 0.83525996
13 nand3_1_Y_003:13 0.83525996
14 nand3_1_Y_003:14 0.83525996
15 nand3_1_Y_003:15 0.83525996
16 nand3_1_Y_003:16 0.83525996
17 nand3_1_Y_003:17 0.83525996
18 nand3_1_Y_003:18 0.83525996
19 nand3_1_Y_003:19 0.83525996
20 nand3_1_Y_003:20 0.83525996
21 nand3_1_Y_003:21 0.83525996
22 nand3_1_Y_003:22 0.83525996
23 nand3_1_Y_003:23 0.83525996
24 nand3_1_Y_003:24 0.83525996
25 nand3_1_Y_003:25 0.83525996
26 nand3_1_Y_003:26 0.83525996
27 nand3_1_Y_003:27 0.83525996
28 nand3_1_Y_003:28 0.83525996
29 nand3_1_Y_003:29 0.83525996
30 nand3_1_Y_003:30 0.83525996
31 nand3_1_Y_003:31 0.83525996
32 nand3_1_Y_003:32 0.83525996
33 nand3_1_Y_003:33 0.83525996
34 nand3_1_Y_003:34 0.83525996
35 nand3_1_Y_003:35 0.83525996
36 nand3_1_Y_003:36 0.83525996
37 nand3_1_Y_003:37 0.83525996
38 nand3_1_Y_003:38 0.83525996
39 nand3_1_Y_003:39 0.83525996
40 nand3_1_Y_003:40 0.83525996
41 nand3_1_Y_003:41 0.83525996
42 nand3_1_Y_003:42 0.83525996
43 nand3_1_Y_003:43 0.83525996
44 nand3_1_Y_003:44 0.83525996
45 nand3_1_Y_003:45 0.83525996
46 nand3_1_Y_003:46 0.83525996
47 nand3_1_Y_003:47 0.83525996
48 nand3_1_Y_003:48 0.83525996
49 nand3_1_Y_003:49 0.83525996
50 nand3_1_Y_003:50 0.83525996
51 nand3_1_Y_003:51 0.83525996
52 nand3_1_Y_003:52 0.83525996
53 nand3_1_Y_003:53 0.83525996
54 nand3_1_Y_003:54 0.83525996
55 nand3_1_Y_003:55 0.83525996
56 nand3_1_Y_003:56 0.83525996
57 nand3_1_Y_003:57 0.83525996
58 nand3_1_Y_003:58 0.83525996
59 nand3_1_Y_003:59 0.83525996
60 nand3_1_Y_003:60 0.83525996
61 nand3_1_Y_003:61 0.83525996
62 nand3_1_Y_003:62 0.83525996
63 nand3_1_Y_003:63 0.83525996
64 nand3_1_Y_003:64 0.83525996
65 nand3_1_Y_003:65 0.83525996
66 nand3_1_Y_003:66 0.83525996
67 nand3_1_Y_003:67 0.83525996
68 nand3_1_Y_003:68 0.41762998
69 nand3_1_Y_003:69 0.83525996
70 nand3_1_Y_003:70 0.83525996
71 nand3_1_Y_003:71 0.83525996
72 nand3_1_Y_003:72 0.83525996
73 nand3_1_Y_003:73 0.83525996
74 nand3_1_Y_003:74 0.83525996
75 nand3_1_Y_003:75 0.83525996
76 nand3_1_Y_003:76 0.83525996
77 nand3_1_Y_003:77 0.83525996
78 nand3_1_Y_003:78 0.83525996
79 nand3_1_Y_003:79 0.83525996
80 nand3_1_Y_003:80 0.83525996
81 nand3_1_Y_003:81 0.83525996
82 nand3_1_Y_003:82 0.83525996
83 nand3_1_Y_003:83 0.83525996
84 nand3_1_Y_003:84 0.83525996
85 nand3_1_Y_003:85 0.83525996
86 nand3_1_Y_003:86 0.83525996
87 nand3_1_Y_003:87 0.83525996
88 nand3_1_Y_003:88 0.83525996
89 nand3_1_Y_003:89 0.83525996
90 nand3_1_Y_003:90 0.83525996
91 nand3_1_Y_003:91 0.83525996
92 nand3_1_Y_003:92 0.83525996
93 nand3_1_Y_003:93 0.83525996
94 nand3_1_Y_003:94 0.83525996
95 nand3_1_Y_003:95 0.83525996
96 nand3_1_Y_003:96 0.83525996
97 nand3_1_Y_003:97 0.83525996
98 nand3_1_Y_003:98 0.83525996
99 nand3_1_Y_003:99 0.83525996
100 nand3_1_Y_003:100 0.83525996
101 nand3_1_Y_003:101 0.83525996
102 nand3_1_Y_003:102 0.83525996
103 nand3_1_Y_003:103 0.83525996
104 nand3_1_Y_003:104 0.83525996
105 nand3_1_Y_003:105 0.83525996
106 nand3_1_Y_003:106 0.83525996
107 nand3_1_Y_003:107 0.83525996
108 nand3_1_Y_003:108 0.83525996
109 nand3_1_Y_003:109 0.83525996
110 nand3_1_Y_003:110 0.83525996
111 nand3_1_Y_003:111 0.83525996
112 nand3_1_Y_003:112 0.83525996
113 nand3_1_Y_003:113 0.83525996
114 nand3_1_Y_003:114 0.83525996
115 nand3_1_Y_003:115 0.83525996
116 nand3_1_Y_003:116 0.83525996
117 nand3_1_Y_003:117 0.83525996
118 nand3_1_Y_003:118 0.83525996
119 nand3_1_Y_003:119 0.83525996
120 nand3_1_Y_003:120 0.83525996
121 nand3_1_Y_003:121 0.83525996
122 nand3_1_Y_003:122 0.83525996
123 nand3_1_Y_003:123 0.83525996
124 nand3_1_Y_003:124 0.83525996
125 nand3_1_Y_003:125 0.83525996
126 nand3_1_Y_003:126 0.83525996
127 nand3_1_Y_003:127 0.83525996
128 nand3_1_Y_003:128 0.83525996
129 nand3_1_Y_003:129 0.83525996
130 nand3_1_Y_003:130 0.83525996
131 nand3_1_Y_003:131 0.83525996
132 nand3_1_Y_003:132 0.83525996
133 nand3_1_Y_003:133 0.83525996
134 nand3_1_Y_003:134 0.83525996
135 nand3_1_Y_003:135 0.41762998
*RES
1 u0:Y nand3_1_Y_003:1 0
2 nand3_1_Y_003:1 nand3_1_Y_003:2 8.80034968
3 nand3_1_Y_003:2 nand3_1_Y_003:3 8.80034968
4 nand3_1_Y_003:3 nand3_1_Y_003:4 8.80034968
5 nand3_1_Y_003:4 nand3_1_Y_003:5 8.80034968
6 nand3_1_Y_003:5 nand3_1_Y_003:6 8.80034968
7 nand3_1_Y_003:6 nand3_1_Y_003:7 8.80034968
8 nand3_1_Y_003:7 nand3_1_Y_003:8 8.80034968
9 nand3_1_Y_003:8 nand3_1_Y_003:9 8.80034968
10 nand3_1_Y_003:9 nand3_1_Y_003:10 8.80034968
11 nand3_1_Y_003:10 nand3_1_Y_003:11 8.80034968
12 nand3_1_Y_003:11 nand3_1_Y_003:12 8.80034968
13 nand3_1_Y_003:12 nand3_1_Y_003:13 8.80034968
14 nand3_1_Y_003:13 nand3_1_Y_003:14 8.80034968
15 nand3_1_Y_003:14 nand3_1_Y_003:15 8.80034968
16 nand3_1_Y_003:15 nand3_1_Y_003:16 8.80034968
17 nand3_1_Y_003:16 nand3_1_Y_003:17 8.80034968
18 nand3_1_Y_003:17 nand3_1_Y_003:18 8.80034968
19 nand3_1_Y_003:18 nand3_1_Y_003:19 8.80034968
20 nand3_1_Y_003:19 nand3_1_Y_003:20 8.80034968
21 nand3_1_Y_003:20 nand3_1_Y_003:21 8.80034968
22 nand3_1_Y_003:21 nand3_1_Y_003:22 8.80034968
23 nand3_1_Y_003:22 nand3_1_Y_003:23 8.80034968
24 nand3_1_Y_003:23 nand3_1_Y_003:24 8.80034968
25 nand3_1_Y_003:24 nand3_1_Y_003:25 8.80034968
26 nand3_1_Y_003:25 nand3_1_Y_003:26 8.80034968
27 nand3_1_Y_003:26 nand3_1_Y_003:27 8.80034968
28 nand3_1_Y_003:27 nand3_1_Y_003:28 8.80034968
29 nand3_1_Y_003:28 nand3_1_Y_003:29 8.80034968
30 nand3_1_Y_003:29 nand3_1_Y_003:30 8.80034968
31 nand3_1_Y_003:30 nand3_1_Y_003:31 8.80034968
32 nand3_1_Y_003:31 nand3_1_Y_003:32 8.80034968
33 nand3_1_Y_003:32 nand3_1_Y_003:33 8.80034968
34 nand3_1_Y_003:33 nand3_1_Y_003:34 8.80034968
35 nand3_1_Y_003:34 nand3_1_Y_003:35 8.80034968
36 nand3_1_Y_003:35 nand3_1_Y_003:36 8.80034968
37 nand3_1_Y_003:36 nand3_1_Y_003:37 8.80034968
38 nand3_1_Y_003:37 nand3_1_Y_003:38 8.80034968
39 nand3_1_Y_003:38 nand3_1_Y_003:39 8.80034968
40 nand3_1_Y_003:39 nand3_1_Y_003:40 8.80034968
41 nand3_1_Y_003:40 nand3_1_Y_003:41 8.80034968
42 nand3_1_Y_003:41 nand3_1_Y_003:42 8.80034968
43 nand3_1_Y_003:42 nand3_1_Y_003:43 8.80034968
44 nand3_1_Y_003:43 nand3_1_Y_003:44 8.80034968
45 nand3_1_Y_003:44 nand3_1_Y_003:45 8.80034968
46 nand3_1_Y_003:45 nand3_1_Y_003:46 8.80034968
47 nand3_1_Y_003:46 nand3_1_Y_003:47 8.80034968
48 nand3_1_Y_003:47 nand3_1_Y_003:48 8.80034968
49 nand3_1_Y_003:48 nand3_1_Y_003:49 8.80034968
50 nand3_1_Y_003:49 nand3_1_Y_003:50 8.80034968
51 nand3_1_Y_003:50 nand3_1_Y_003:51 8.80034968
52 nand3_1_Y_003:51 nand3_1_Y_003:52 8.80034968
53 nand3_1_Y_003:52 nand3_1_Y_003:53 8.80034968
54 nand3_1_Y_003:53 nand3_1_Y_003:54 8.80034968
55 nand3_1_Y_003:54 nand3_1_Y_003:55 8.80034968
56 nand3_1_Y_003:55 nand3_1_Y_003:56 8.80034968
57 nand3_1_Y_003:56 nand3_1_Y_003:57 8.80034968
58 nand3_1_Y_003:57 nand3_1_Y_003:58 8.80034968
59 nand3_1_Y_003:58 nand3_1_Y_003:59 8.80034968
60 nand3_1_Y_003:59 nand3_1_Y_003:60 8.80034968
61 nand3_1_Y_003:60 nand3_1_Y_003:61 8.80034968
62 nand3_1_Y_003:61 nand3_1_Y_003:62 8.80034968
63 nand3_1_Y_003:62 nand3_1_Y_003:63 8.80034968
64 nand3_1_Y_003:63 nand3_1_Y_003:64 8.80034968
65 nand3_1_Y_003:64 nand3_1_Y_003:65 8.80034968
66 nand3_1_Y_003:65 nand3_1_Y_003:66 8.80034968
67 nand3_1_Y_003:66 nand3_1_Y_003:67 8.80034968
68 nand3_1_Y_003:67 nand3_1_Y_003:68 8.80034968
69 nand3_1_Y_003:68 u1:A 0
70 nand3_1_Y_003:1 nand3_1_Y_003:69 8.80034968
71 nand3_1_Y_003:69 nand3_1_Y_003:70 8.80034968
72 nand3_1_Y_003:70 nand3_1_Y_003:71 8.80034968
73 nand3_1_Y_003:71 nand3_1_Y_003:72 8.80034968
74 nand3_1_Y_003:72 nand3_1_Y_003:73 8.80034968
75 nand3_1_Y_003:73 nand3_1_Y_003:74 8.80034968
76 nand3_1_Y_003:74 nand3_1_Y_003:75 8.80034968
77 nand3_1_Y_003:75 nand3_1_Y_003:76 8.80034968
78 nand3_1_Y_003:76 nand3_1_Y_003:77 8.80034968
79 nand3_1_Y_003:77 nand3_1_Y_003:78 8.80034968
80 nand3_1_Y_003:78 nand3_1_Y_003:79 8.80034968
81 nand3_1_Y_003:79 nand3_1_Y_003:80 8.80034968
82 nand3_1_Y_003:80 nand3_1_Y_003:81 8.80034968
83 nand3_1_Y_003:81 nand3_1_Y_003:82 8.80034968
84 nand3_1_Y_003:82 nand3_1_Y_003:83 8.80034968
85 nand3_1_Y_003:83 nand3_1_Y_003:84 8.80034968
86 nand3_1_Y_003:84 nand3_1_Y_003:85 8.80034968
87 nand3_1_Y_003:85 nand3_1_Y_003:86 8.80034968
88 nand3_1_Y_003:86 nand3_1_Y_003:87 8.80034968
89 nand3_1_Y_003:87 nand3_1_Y_003:88 8.80034968
90 nand3_1_Y_003:88 nand3_1_Y_003:89 8.80034968
91 nand3_1_Y_003:89 nand3_1_Y_003:90 8.80034968
92 nand3_1_Y_003:90 nand3_1_Y_003:91 8.80034968
93 nand3_1_Y_003:91 nand3_1_Y_003:92 8.80034968
94 nand3_1_Y_003:92 nand3_1_Y_003:93 8.80034968
95 nand3_1_Y_003:93 nand3_1_Y_003:94 8.80034968
96 nand3_1_Y_003:94 nand3_1_Y_003:95 8.80034968
97 nand3_1_Y_003:95 nand3_1_Y_003:96 8.80034968
98 nand3_1_Y_003:96 nand3_1_Y_003:97 8.80034968
99 nand3_1_Y_003:97 nand3_1_Y_003:98 8.80034968
100 nand3_1_Y_003:98 nand3_1_Y_003:99 8.80034968
101 nand3_1_Y_003:99 nand3_1_Y_003:100 8.80034968
102 nand3_1_Y_003:100 nand3_1_Y_003:101 8.80034968
103 nand3_1_Y_003:101 nand3_1_Y_003:102 8.80034968
104 nand3_1_Y_003:102 nand3_1_Y_003:103 8.80034968
105 nand3_1_Y_003:103 nand3_1_Y_003:104 8.80034968
106 nand3_1_Y_003:104 nand3_1_Y_003:105 8.80034968
107 nand3_1_Y_003:105 nand3_1_Y_003:106 8.80034968
108 nand3_1_Y_003:106 nand3_1_Y_003:107 8.80034968
109 nand3_1_Y_003:107 nand3_1_Y_003:108 8.80034968
110 nand3_1_Y_003:108 nand3_1_Y_003:109 8.80034968
111 nand3_1_Y_003:109 nand3_1_Y_003:110 8.80034968
112 nand3_1_Y_003:110 nand3_1_Y_003:111 8.80034968
113 nand3_1_Y_003:111 nand3_1_Y_003:112 8.80034968
114 nand3_1_Y_003:112 nand3_1_Y_003:113 8.80034968
115 nand3_1_Y_003:113 nand3_1_Y_003:114 8.80034968
116 nand3_1_Y_003:114 nand3_1_Y_003:115 8.80034968
117 nand3_1_Y_003:115 nand3_1_Y_003:116 8.80034968
118 nand3_1_Y_003:116 nand3_1_Y_003:117 8.80034968
119 nand3_1_Y_003:117 nand3_1_Y_003:118 8.80034968
120 nand3_1_Y_003:118 nand3_1_Y_003:119 8.80034968
121 nand3_1_Y_003:119 nand3_1_Y_003:120 8.80034968
122 nand3_1_Y_003:120 nand3_1_Y_003:121 8.80034968
123 nand3_1_Y_003:121 nand3_1_Y_003:122 8.80034968
124 nand3_1_Y_003:122 nand3_1_Y_003:123 8.80034968
125 nand3_1_Y_003:123 nand3_1_Y_003:124 8.80034968
126 nand3_1_Y_003:124 nand3_1_Y_003:125 8.80034968
127 nand3_1_Y_003:125 nand3_1_Y_003:126 8.80034968
128 nand3_1_Y_003:126 nand3_1_Y_003:127 8.80034968
129 nand3_1_Y_003:127 nand3_1_Y_003:128 8.80034968
130 nand3_1_Y_003:128 nand3_1_Y_003:129 8.80034968
131 nand3_1_Y_003:129 nand3_1_Y_003:130 8.80034968
132 nand3_1_Y_003:130 nand3_1_Y_003:131 8.80034968
133 nand3_1_Y_003:131 nand3_1_Y_003:132 8.80034968
134 nand3_1_Y_003:132 nand3_1_Y_003:133 8.80034968
135 nand3_1_Y_003:133 nand3_1_Y_003:134 8.80034968
136 nand3_1_Y_003:134 nand3_1_Y_003:135 8.80034968
137 nand3_1_Y_003:135 u2:A 0
*END
