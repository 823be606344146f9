// Written by abceff nets -seed 1
// Case net nand2_1_Y_005: nand2_1 Y driving a star of fanout 4 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand2_1_Y_005"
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

*D_NET nand2_1_Y_005 110.721937
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand2_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*I u3:B I *D sky130_fd_sc_hd__xnor2_1
*I u4:A I *D sky130_fd_sc_hd__nand3_1
*CAP
1 nand2_1_Y_005:1 1.73003026
2 nand2_1_Y_005:2 0.865015132
3 nand2_1_Y_005:3 0.865015132
4 nand2_1_Y_005:4 0.865015132
5 nand2_1_Y_005:5 0.865015132
6 nand2_1_Y_005:6 0.865015132
7 nand2_1_Y_005:7 0.865015132
8 nand2_1_Y_005:8 0.865015132
9 nand2_1_Y_005:9 0.865015132
10 nand2_1_Y_005:10 0.865015132
11 nand2_1_Y_005:11 0.865015132
12 nand2_1_Y_005:12 0.865015132
13 nand2_1_Y_005:13 0.865015132
14 nand2_1_Y_005:14 0.865015132
15 nand2_1_Y_005:15 0.865015132
16 nand2_1_Y_005:16 0.865015132
17 nand2_1_Y_005:17 0.865015132
18 nand2_1_Y_005:18 0.865015132
19 nand2_1_Y_005:19 0.865015132
20 nand2_1_Y_005:20 0.865015132
21 nand2_1_Y_005:21 0.865015132
22 nand2_1_Y_005:22 0.865015132
23 nand2_1_Y_005:23 0.865015132
24 nand2_1_Y_005:24 0.865015132
25 nand2_1_Y_005:25 0.865015132
26 nand2_1_Y_005:26 0.865015132
27 nand2_1_Y_005:27 0.865015132
28 nand2_1_Y_005:28 0.865015132
29 nand2_1_Y_005:29 0.865015132
30 nand2_1_Y_005:30 0.865015132
31 nand2_1_Y_005:31 0.865015132
32 nand2_1_Y_005:32 0.865015132
33 nand2_1_Y_005:33 0.432507566
34 nand2_1_Y_005:34 0.865015132
35 nand2_1_Y_005:35 0.865015132
36 nand2_1_Y_005:36 0.865015132
37 nand2_1_Y_005:37 0.865015132
38 nand2_1_Y_005:38 0.865015132
39 nand2_1_Y_005:39 0.865015132
40 nand2_1_Y_005:40 0.865015132
41 nand2_1_Y_005:41 0.865015132
42 nand2_1_Y_005:42 0.865015132
43 nand2_1_Y_005:43 0.865015132
44 nand2_1_Y_005:44 0.865015132
45 nand2_1_Y_005:45 0.865015132
46 nand2_1_Y_005:46 0.865015132
47 nand2_1_Y_005:47 0.865015132
48 nand2_1_Y_005:48 0.865015132
49 nand2_1_Y_005:49 0.865015132
50 nand2_1_Y_005:50 0.865015132
51 nand2_1_Y_005:51 0.865015132
52 nand2_1_Y_005:52 0.865015132
53 nand2_1_Y_005:53 0.865015132
54 nand2_1_Y_005:54 0.865015132
55 nand2_1_Y_005:55 0.865015132
56 nand2_1_Y_005:56 0.865015132
57 nand2_1_Y_005:57 0.865015132
58 nand2_1_Y_005:58 0.865015132
59 nand2_1_Y_005:59 0.865015132
60 nand2_1_Y_005:60 0.865015132
61 nand2_1_Y_005:61 0.865015132
62 nand2_1_Y_005:62 0.865015132
63 nand2_1_Y_005:63 0.865015132
64 nand2_1_Y_005:64 0.865015132
65 nand2_1_Y_005:65 0.432507566
66 nand2_1_Y_005:66 0.865015132
67 nand2_1_Y_005:67 0.865015132
68 nand2_1_Y_005:68 0.865015132
69 nand2_1_Y_005:69 0.865015132
70 nand2_1_Y_005:70 0.865015132
71 nand2_1_Y_005:71 0.865015132
72 nand2_1_Y_005:72 0.865015132
73 nand2_1_Y_005:73 0.865015132
74 nand2_1_Y_005:74 0.865015132
75 nand2_1_Y_005:75 0.865015132
76 nand2_1_Y_005:76 0.865015132
77 nand2_1_Y_005:77 0.865015132
78 nand2_1_Y_005:78 0.865015132
79 nand2_1_Y_005:79 0.865015132
80 nand2_1_Y_005:80 0.865015132
81 nand2_1_Y_005:81 0.865015132
82 nand2_1_Y_005:82 0.865015132
83 nand2_1_Y_005:83 0.865015132
84 nand2_1_Y_005:84 0.865015132
85 nand2_1_Y_005:85 0.865015132
86 nand2_1_Y_005:86 0.865015132
87 nand2_1_Y_005:87 0.865015132
88 nand2_1_Y_005:88 0.865015132
89 nand2_1_Y_005:89 0.865015132
90 nand2_1_Y_005:90 0.865015132
91 nand2_1_Y_005:91 0.865015132
92 nand2_1_Y_005:92 0.865015132
93 nand2_1_Y_005:93 0.865015132
94 nand2_1_Y_005:94 0.865015132
95 nand2_1_Y_005:95 0.865015132
96 nand2_1_Y_005:96 0.865015132
97 nand2_1_Y_005:97 0.432507566
98 nand2_1_Y_005:98 0.865015132
99 nand2_1_Y_005:99 0.865015132
100 nand2_1_Y_005:100 0.865015132
101 nand2_1_Y_005:101 0.865015132
102 nand2_1_Y_005:102 0.865015132
103 nand2_1_Y_005:103 0.865015132
104 nand2_1_Y_005:104 0.865015132
105 nand2_1_Y_005:105 0.865015132
106 nand2_1_Y_005:106 0.865015132
107 nand2_1_Y_005:107 0.865015132
108 nand2_1_Y_005:108 0.865015132
109 nand2_1_Y_005:109 0.865015132
110 nand2_1_Y_005:110 0.865015132
111 nand2_1_Y_005:111 0.865015132
112 nand2_1_Y_005:112 0.865015132
113 nand2_1_Y_005:113 0.865015132
114 nand2_1_Y_005:114 0.865015132
115 nand2_1_Y_005:115 0.865015132
116 nand2_1_Y_005:116 0.865015132
117 nand2_1_Y_005:117 0.865015132
118 nand2_1_Y_005:118 0.865015132
119 nand2_1_Y_005:119 0.865015132
120 nand2_1_Y_005:120 0.865015132
121 nand2_1_Y_005:121 0.865015132
122 nand2_1_Y_005:122 0.865015132
123 nand2_1_Y_005:123 0.865015132
124 nand2_1_Y_005:124 0.865015132
125 nand2_1_Y_005:125 0.865015132
126 nand2_1_Y_005:126 0.865015132
127 nand2_1_Y_005:127 0.865015132
128 nand2_1_Y_005:128 0.865015132
129 nand2_1_Y_005:129 0.432507566
*RES
1 u0:Y nand2_1_Y_005:1 0
2 nand2_1_Y_005:1 nand2_1_Y_005:2 742.806478
3 nand2_1_Y_005:2 nand2_1_Y_005:3 742.806478
4 nand2_1_Y_005:3 nand2_1_Y_005:4 742.806478
5 nand2_1_Y_005:4 nand2_1_Y_005:5 742.806478
6 nand2_1_Y_005:5 nand2_1_Y_005:6 742.806478
7 nand2_1_Y_005:6 nand2_1_Y_005:7 742.806478
8 nand2_1_Y_005:7 nand2_1_Y_005:8 742.806478
9 nand2_1_Y_005:8 nand2_1_Y_005:9 742.806478
10 nand2_1_Y_005:9 nand2_1_Y_005:10 742.806478
11 nand2_1_Y_005:10 nand2_1_Y_005:11 742.806478
12 nand2_1_Y_005:11 nand2_1_Y_005:12 742.806478
13 nand2_1_Y_005:12 nand2_1_Y_005:13 742.806478
14 nand2_1_Y_005:13 nand2_1_Y_005:14 742.806478
15 nand2_1_Y_005:14 nand2_1_Y_005:15 742.806478
16 nand2_1_Y_005:15 nand2_1_Y_005:16 742.806478
17 nand2_1_Y_005:16 nand2_1_Y_005:17 742.806478
18 nand2_1_Y_005:17 nand2_1_Y_005:18 742.806478
19 nand2_1_Y_005:18 nand2_1_Y_005:19 742.806478
20 nand2_1_Y_005:19 nand2_1_Y_005:20 742.806478
21 nand2_1_Y_005:20 nand2_1_Y_005:21 742.806478
22 nand2_1_Y_005:21 nand2_1_Y_005:22 742.806478
23 nand2_1_Y_005:22 nand2_1_Y_005:23 742.806478
24 nand2_1_Y_005:23 nand2_1_Y_005:24 742.806478
25 nand2_1_Y_005:24 nand2_1_Y_005:25 742.806478
26 nand2_1_Y_005:25 nand2_1_Y_005:26 742.806478
27 nand2_1_Y_005:26 nand2_1_Y_005:27 742.806478
28 nand2_1_Y_005:27 nand2_1_Y_005:28 742.806478
29 nand2_1_Y_005:28 nand2_1_Y_005:29 742.806478
30 nand2_1_Y_005:29 nand2_1_Y_005:30 742.806478
31 nand2_1_Y_005:30 nand2_1_Y_005:31 742.806478
32 nand2_1_Y_005:31 nand2_1_Y_005:32 742.806478
33 nand2_1_Y_005:32 nand2_1_Y_005:33 742.806478
34 nand2_1_Y_005:33 u1:A 0
35 nand2_1_Y_005:1 nand2_1_Y_005:34 742.806478
36 nand2_1_Y_005:34 nand2_1_Y_005:35 742.806478
37 nand2_1_Y_005:35 nand2_1_Y_005:36 742.806478
38 nand2_1_Y_005:36 nand2_1_Y_005:37 742.806478
39 nand2_1_Y_005:37 nand2_1_Y_005:38 742.806478
40 nand2_1_Y_005:38 nand2_1_Y_005:39 742.806478
41 nand2_1_Y_005:39 nand2_1_Y_005:40 742.806478
42 nand2_1_Y_005:40 nand2_1_Y_005:41 742.806478
43 nand2_1_Y_005:41 nand2_1_Y_005:42 742.806478
44 nand2_1_Y_005:42 nand2_1_Y_005:43 742.806478
45 nand2_1_Y_005:43 nand2_1_Y_005:44 742.806478
46 nand2_1_Y_005:44 nand2_1_Y_005:45 742.806478
47 nand2_1_Y_005:45 nand2_1_Y_005:46 742.806478
48 nand2_1_Y_005:46 nand2_1_Y_005:47 742.806478
49 nand2_1_Y_005:47 nand2_1_Y_005:48 742.806478
50 nand2_1_Y_005:48 nand2_1_Y_005:49 742.806478
51 nand2_1_Y_005:49 nand2_1_Y_005:50 742.806478
52 nand2_1_Y_005:50 nand2_1_Y_005:51 742.806478
53 nand2_1_Y_005:51 nand2_1_Y_005:52 742.806478
54 nand2_1_Y_005:52 nand2_1_Y_005:53 742.806478
55 nand2_1_Y_005:53 nand2_1_Y_005:54 742.806478
56 nand2_1_Y_005:54 nand2_1_Y_005:55 742.806478
57 nand2_1_Y_005:55 nand2_1_Y_005:56 742.806478
58 nand2_1_Y_005:56 nand2_1_Y_005:57 742.806478
59 nand2_1_Y_005:57 nand2_1_Y_005:58 742.806478
60 nand2_1_Y_005:58 nand2_1_Y_005:59 742.806478
61 nand2_1_Y_005:59 nand2_1_Y_005:60 742.806478
62 nand2_1_Y_005:60 nand2_1_Y_005:61 742.806478
63 nand2_1_Y_005:61 nand2_1_Y_005:62 742.806478
64 nand2_1_Y_005:62 nand2_1_Y_005:63 742.806478
65 nand2_1_Y_005:63 nand2_1_Y_005:64 742.806478
66 nand2_1_Y_005:64 nand2_1_Y_005:65 742.806478
67 nand2_1_Y_005:65 u2:B 0
68 nand2_1_Y_005:1 nand2_1_Y_005:66 742.806478
69 nand2_1_Y_005:66 nand2_1_Y_005:67 742.806478
70 nand2_1_Y_005:67 nand2_1_Y_005:68 742.806478
71 nand2_1_Y_005:68 nand2_1_Y_005:69 742.806478
72 nand2_1_Y_005:69 nand2_1_Y_005:70 742.806478
73 nand2_1_Y_005:70 nand2_1_Y_005:71 742.806478
74 nand2_1_Y_005:71 nand2_1_Y_005:72 742.806478
75 nand2_1_Y_005:72 nand2_1_Y_005:73 742.806478
76 nand2_1_Y_005:73 nand2_1_Y_005:74 742.806478
77 nand2_1_Y_005:74 nand2_1_Y_005:75 742.806478
78 nand2_1_Y_005:75 nand2_1_Y_005:76 742.806478
79 nand2_1_Y_005:76 nand2_1_Y_005:77 742.806478
80 nand2_1_Y_005:77 nand2_1_Y_005:78 742.806478
81 nand2_1_Y_005:78 nand2_1_Y_005:79 742.806478
82 nand2_1_Y_005:79 nand2_1_Y_005:80 742.806478
83 nand2_1_Y_005:80 nand2_1_Y_005:81 742.806478
84 nand2_1_Y_005:81 nand2_1_Y_005:82 742.806478
85 nand2_1_Y_005:82 nand2_1_Y_005:83 742.806478
86 nand2_1_Y_005:83 nand2_1_Y_005:84 742.806478
87 nand2_1_Y_005:84 nand2_1_Y_005:85 742.806478
88 nand2_1_Y_005:85 nand2_1_Y_005:86 742.806478
89 nand2_1_Y_005:86 nand2_1_Y_005:87 742.806478
90 nand2_1_Y_005:87 nand2_1_Y_005:88 742.806478
91 nand2_1_Y_005:88 nand2_1_Y_005:89 742.806478
92 nand2_1_Y_005:89 nand2_1_Y_005:90 742.806478
93 nand2_1_Y_005:90 nand2_1_Y_005:91 742.806478
94 nand2_1_Y_005:91 nand2_1_Y_005:92 742.806478
95 nand2_1_Y_005:92 nand2_1_Y_005:93 742.806478
96 nand2_1_Y_005:93 nand2_1_Y_005:94 742.806478
97 nand2_1_Y_005:94 nand2_1_Y_005:95 742.806478
98 nand2_1_Y_005:95 nand2_1_Y_005:96 742.806478
99 nand2_1_Y_005:96 nand2_1_Y_005:97 742.806478
100 nand2_1_Y_005:97 u3:B 0
101 nand2_1_Y_005:1 nand2_1_Y_005:98 742.806478
102 nand2_1_Y_005:98 nand2_1_Y_005:99 742.806478
103 nand2_1_Y_005:99 nand2_1_Y_005:100 742.806478
104 nand2_1_Y_005:100 nand2_1_Y_005:101 742.806478
105 nand2_1_Y_005:101 nand2_1_Y_005:102 742.806478
106 nand2_1_Y_005:102 nand2_1_Y_005:103 742.806478
107 nand2_1_Y_005:103 nand2_1_Y_005:104 742.806478
108 nand2_1_Y_005:104 nand2_1_Y_005:105 742.806478
109 nand2_1_Y_005:105 nand2_1_Y_005:106 742.806478
110 nand2_1_Y_005:106 nand2_1_Y_005:107 742.806478
111 nand2_1_Y_005:107 nand2_1_Y_005:108 742.806478
112 nand2_1_Y_005:108 nand2_1_Y_005:109 742.806478
113 nand2_1_Y_005:109 nand2_1_Y_005:110 742.806478
114 nand2_1_Y_005:110 nand2_1_Y_005:111 742.806478
115 nand2_1_Y_005:111 nand2_1_Y_005:112 742.806478
116 nand2_1_Y_005:112 nand2_1_Y_005:113 742.806478
117 nand2_1_Y_005:113 nand2_1_Y_005:114 742.806478
118 nand2_1_Y_005:114 nand2_1_Y_005:115 742.806478
119 nand2_1_Y_005:115 nand2_1_Y_005:116 742.806478
120 nand2_1_Y_005:116 nand2_1_Y_005:117 742.806478
121 nand2_1_Y_005:117 nand2_1_Y_005:118 742.806478
122 nand2_1_Y_005:118 nand2_1_Y_005:119 742.806478
123 nand2_1_Y_005:119 nand2_1_Y_005:120 742.806478
124 nand2_1_Y_005:120 nand2_1_Y_005:121 742.806478
125 nand2_1_Y_005:121 nand2_1_Y_005:122 742.806478
126 nand2_1_Y_005:122 nand2_1_Y_005:123 742.806478
127 nand2_1_Y_005:123 nand2_1_Y_005:124 742.806478
128 nand2_1_Y_005:124 nand2_1_Y_005:125 742.806478
129 nand2_1_Y_005:125 nand2_1_Y_005:126 742.806478
130 nand2_1_Y_005:126 nand2_1_Y_005:127 742.806478
131 nand2_1_Y_005:127 nand2_1_Y_005:128 742.806478
132 nand2_1_Y_005:128 nand2_1_Y_005:129 742.806478
133 nand2_1_Y_005:129 u4:A 0
*END
