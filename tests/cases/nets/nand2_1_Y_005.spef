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

*D_NET nand2_1_Y_005 115.104024
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand2_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*I u3:B I *D sky130_fd_sc_hd__xnor2_1
*I u4:A I *D sky130_fd_sc_hd__nand3_1
*CAP
1 nand2_1_Y_005:1 1.74400036
2 nand2_1_Y_005:2 0.872000181
3 nand2_1_Y_005:3 0.872000181
4 nand2_1_Y_005:4 0.872000181
5 nand2_1_Y_005:5 0.872000181
6 nand2_1_Y_005:6 0.872000181
7 nand2_1_Y_005:7 0.872000181
8 nand2_1_Y_005:8 0.872000181
9 nand2_1_Y_005:9 0.872000181
10 nand2_1_Y_005:10 0.872000181
11 nand2_1_Y_005:11 0.872000181
12 nand2_1_Y_005:12 0.872000181
13 nand2_1_Y_005:13 0.872000181
14 nand2_1_Y_005:14 0.872000181
15 nand2_1_Y_005:15 0.872000181
16 nand2_1_Y_005:16 0.872000181
17 nand2_1_Y_005:17 0.872000181
18 nand2_1_Y_005:18 0.872000181
19 nand2_1_Y_005:19 0.872000181
20 nand2_1_Y_005:20 0.872000181
21 nand2_1_Y_005:21 0.872000181
22 nand2_1_Y_005:22 0.872000181
23 nand2_1_Y_005:23 0.872000181
24 nand2_1_Y_005:24 0.872000181
25 nand2_1_Y_005:25 0.872000181
26 nand2_1_Y_005:26 0.872000181
27 nand2_1_Y_005:27 0.872000181
28 nand2_1_Y_005:28 0.872000181
29 nand2_1_Y_005:29 0.872000181
30 nand2_1_Y_005:30 0.872000181
31 nand2_1_Y_005:31 0.872000181
32 nand2_1_Y_005:32 0.872000181
33 nand2_1_Y_005:33 0.872000181
34 nand2_1_Y_005:34 0.436000091
35 nand2_1_Y_005:35 0.872000181
36 nand2_1_Y_005:36 0.872000181
37 nand2_1_Y_005:37 0.872000181
38 nand2_1_Y_005:38 0.872000181
39 nand2_1_Y_005:39 0.872000181
40 nand2_1_Y_005:40 0.872000181
41 nand2_1_Y_005:41 0.872000181
42 nand2_1_Y_005:42 0.872000181
43 nand2_1_Y_005:43 0.872000181
44 nand2_1_Y_005:44 0.872000181
45 nand2_1_Y_005:45 0.872000181
46 nand2_1_Y_005:46 0.872000181
47 nand2_1_Y_005:47 0.872000181
48 nand2_1_Y_005:48 0.872000181
49 nand2_1_Y_005:49 0.872000181
50 nand2_1_Y_005:50 0.872000181
51 nand2_1_Y_005:51 0.872000181
52 nand2_1_Y_005:52 0.872000181
53 nand2_1_Y_005:53 0.872000181
54 nand2_1_Y_005:54 0.872000181
55 nand2_1_Y_005:55 0.872000181
56 nand2_1_Y_005:56 0.872000181
57 nand2_1_Y_005:57 0.872000181
58 nand2_1_Y_005:58 0.872000181
59 nand2_1_Y_005:59 0.872000181
60 nand2_1_Y_005:60 0.872000181
61 nand2_1_Y_005:61 0.872000181
62 nand2_1_Y_005:62 0.872000181
63 nand2_1_Y_005:63 0.872000181
64 nand2_1_Y_005:64 0.872000181
65 nand2_1_Y_005:65 0.872000181
66 nand2_1_Y_005:66 0.872000181
67 nand2_1_Y_005:67 0.436000091
68 nand2_1_Y_005:68 0.872000181
69 nand2_1_Y_005:69 0.872000181
70 nand2_1_Y_005:70 0.872000181
71 nand2_1_Y_005:71 0.872000181
72 nand2_1_Y_005:72 0.872000181
73 nand2_1_Y_005:73 0.872000181
74 nand2_1_Y_005:74 0.872000181
75 nand2_1_Y_005:75 0.872000181
76 nand2_1_Y_005:76 0.872000181
77 nand2_1_Y_005:77 0.872000181
78 nand2_1_Y_005:78 0.872000181
79 nand2_1_Y_005:79 0.872000181
80 nand2_1_Y_005:80 0.872000181
81 nand2_1_Y_005:81 0.872000181
82 nand2_1_Y_005:82 0.872000181
83 nand2_1_Y_005:83 0.872000181
84 nand2_1_Y_005:84 0.872000181
85 nand2_1_Y_005:85 0.872000181
86 nand2_1_Y_005:86 0.872000181
87 nand2_1_Y_005:87 0.872000181
88 nand2_1_Y_005:88 0.872000181
89 nand2_1_Y_005:89 0.872000181
90 nand2_1_Y_005:90 0.872000181
91 nand2_1_Y_005:91 0.872000181
92 nand2_1_Y_005:92 0.872000181
93 nand2_1_Y_005:93 0.872000181
94 nand2_1_Y_005:94 0.872000181
95 nand2_1_Y_005:95 0.872000181
96 nand2_1_Y_005:96 0.872000181
97 nand2_1_Y_005:97 0.872000181
98 nand2_1_Y_005:98 0.872000181
99 nand2_1_Y_005:99 0.872000181
100 nand2_1_Y_005:100 0.436000091
101 nand2_1_Y_005:101 0.872000181
102 nand2_1_Y_005:102 0.872000181
103 nand2_1_Y_005:103 0.872000181
104 nand2_1_Y_005:104 0.872000181
105 nand2_1_Y_005:105 0.872000181
106 nand2_1_Y_005:106 0.872000181
107 nand2_1_Y_005:107 0.872000181
108 nand2_1_Y_005:108 0.872000181
109 nand2_1_Y_005:109 0.872000181
110 nand2_1_Y_005:110 0.872000181
111 nand2_1_Y_005:111 0.872000181
112 nand2_1_Y_005:112 0.872000181
113 nand2_1_Y_005:113 0.872000181
114 nand2_1_Y_005:114 0.872000181
115 nand2_1_Y_005:115 0.872000181
116 nand2_1_Y_005:116 0.872000181
117 nand2_1_Y_005:117 0.872000181
118 nand2_1_Y_005:118 0.872000181
119 nand2_1_Y_005:119 0.872000181
120 nand2_1_Y_005:120 0.872000181
121 nand2_1_Y_005:121 0.872000181
122 nand2_1_Y_005:122 0.872000181
123 nand2_1_Y_005:123 0.872000181
124 nand2_1_Y_005:124 0.872000181
125 nand2_1_Y_005:125 0.872000181
126 nand2_1_Y_005:126 0.872000181
127 nand2_1_Y_005:127 0.872000181
128 nand2_1_Y_005:128 0.872000181
129 nand2_1_Y_005:129 0.872000181
130 nand2_1_Y_005:130 0.872000181
131 nand2_1_Y_005:131 0.872000181
132 nand2_1_Y_005:132 0.872000181
133 nand2_1_Y_005:133 0.436000091
*RES
1 u0:Y nand2_1_Y_005:1 0
2 nand2_1_Y_005:1 nand2_1_Y_005:2 748.804685
3 nand2_1_Y_005:2 nand2_1_Y_005:3 748.804685
4 nand2_1_Y_005:3 nand2_1_Y_005:4 748.804685
5 nand2_1_Y_005:4 nand2_1_Y_005:5 748.804685
6 nand2_1_Y_005:5 nand2_1_Y_005:6 748.804685
7 nand2_1_Y_005:6 nand2_1_Y_005:7 748.804685
8 nand2_1_Y_005:7 nand2_1_Y_005:8 748.804685
9 nand2_1_Y_005:8 nand2_1_Y_005:9 748.804685
10 nand2_1_Y_005:9 nand2_1_Y_005:10 748.804685
11 nand2_1_Y_005:10 nand2_1_Y_005:11 748.804685
12 nand2_1_Y_005:11 nand2_1_Y_005:12 748.804685
13 nand2_1_Y_005:12 nand2_1_Y_005:13 748.804685
14 nand2_1_Y_005:13 nand2_1_Y_005:14 748.804685
15 nand2_1_Y_005:14 nand2_1_Y_005:15 748.804685
16 nand2_1_Y_005:15 nand2_1_Y_005:16 748.804685
17 nand2_1_Y_005:16 nand2_1_Y_005:17 748.804685
18 nand2_1_Y_005:17 nand2_1_Y_005:18 748.804685
19 nand2_1_Y_005:18 nand2_1_Y_005:19 748.804685
20 nand2_1_Y_005:19 nand2_1_Y_005:20 748.804685
21 nand2_1_Y_005:20 nand2_1_Y_005:21 748.804685
22 nand2_1_Y_005:21 nand2_1_Y_005:22 748.804685
23 nand2_1_Y_005:22 nand2_1_Y_005:23 748.804685
24 nand2_1_Y_005:23 nand2_1_Y_005:24 748.804685
25 nand2_1_Y_005:24 nand2_1_Y_005:25 748.804685
26 nand2_1_Y_005:25 nand2_1_Y_005:26 748.804685
27 nand2_1_Y_005:26 nand2_1_Y_005:27 748.804685
28 nand2_1_Y_005:27 nand2_1_Y_005:28 748.804685
29 nand2_1_Y_005:28 nand2_1_Y_005:29 748.804685
30 nand2_1_Y_005:29 nand2_1_Y_005:30 748.804685
31 nand2_1_Y_005:30 nand2_1_Y_005:31 748.804685
32 nand2_1_Y_005:31 nand2_1_Y_005:32 748.804685
33 nand2_1_Y_005:32 nand2_1_Y_005:33 748.804685
34 nand2_1_Y_005:33 nand2_1_Y_005:34 748.804685
35 nand2_1_Y_005:34 u1:A 0
36 nand2_1_Y_005:1 nand2_1_Y_005:35 748.804685
37 nand2_1_Y_005:35 nand2_1_Y_005:36 748.804685
38 nand2_1_Y_005:36 nand2_1_Y_005:37 748.804685
39 nand2_1_Y_005:37 nand2_1_Y_005:38 748.804685
40 nand2_1_Y_005:38 nand2_1_Y_005:39 748.804685
41 nand2_1_Y_005:39 nand2_1_Y_005:40 748.804685
42 nand2_1_Y_005:40 nand2_1_Y_005:41 748.804685
43 nand2_1_Y_005:41 nand2_1_Y_005:42 748.804685
44 nand2_1_Y_005:42 nand2_1_Y_005:43 748.804685
45 nand2_1_Y_005:43 nand2_1_Y_005:44 748.804685
46 nand2_1_Y_005:44 nand2_1_Y_005:45 748.804685
47 nand2_1_Y_005:45 nand2_1_Y_005:46 748.804685
48 nand2_1_Y_005:46 nand2_1_Y_005:47 748.804685
49 nand2_1_Y_005:47 nand2_1_Y_005:48 748.804685
50 nand2_1_Y_005:48 nand2_1_Y_005:49 748.804685
51 nand2_1_Y_005:49 nand2_1_Y_005:50 748.804685
52 nand2_1_Y_005:50 nand2_1_Y_005:51 748.804685
53 nand2_1_Y_005:51 nand2_1_Y_005:52 748.804685
54 nand2_1_Y_005:52 nand2_1_Y_005:53 748.804685
55 nand2_1_Y_005:53 nand2_1_Y_005:54 748.804685
56 nand2_1_Y_005:54 nand2_1_Y_005:55 748.804685
57 nand2_1_Y_005:55 nand2_1_Y_005:56 748.804685
58 nand2_1_Y_005:56 nand2_1_Y_005:57 748.804685
59 nand2_1_Y_005:57 nand2_1_Y_005:58 748.804685
60 nand2_1_Y_005:58 nand2_1_Y_005:59 748.804685
61 nand2_1_Y_005:59 nand2_1_Y_005:60 748.804685
62 nand2_1_Y_005:60 nand2_1_Y_005:61 748.804685
63 nand2_1_Y_005:61 nand2_1_Y_005:62 748.804685
64 nand2_1_Y_005:62 nand2_1_Y_005:63 748.804685
65 nand2_1_Y_005:63 nand2_1_Y_005:64 748.804685
66 nand2_1_Y_005:64 nand2_1_Y_005:65 748.804685
67 nand2_1_Y_005:65 nand2_1_Y_005:66 748.804685
68 nand2_1_Y_005:66 nand2_1_Y_005:67 748.804685
69 nand2_1_Y_005:67 u2:B 0
70 nand2_1_Y_005:1 nand2_1_Y_005:68 748.804685
71 nand2_1_Y_005:68 nand2_1_Y_005:69 748.804685
72 nand2_1_Y_005:69 nand2_1_Y_005:70 748.804685
73 nand2_1_Y_005:70 nand2_1_Y_005:71 748.804685
74 nand2_1_Y_005:71 nand2_1_Y_005:72 748.804685
75 nand2_1_Y_005:72 nand2_1_Y_005:73 748.804685
76 nand2_1_Y_005:73 nand2_1_Y_005:74 748.804685
77 nand2_1_Y_005:74 nand2_1_Y_005:75 748.804685
78 nand2_1_Y_005:75 nand2_1_Y_005:76 748.804685
79 nand2_1_Y_005:76 nand2_1_Y_005:77 748.804685
80 nand2_1_Y_005:77 nand2_1_Y_005:78 748.804685
81 nand2_1_Y_005:78 nand2_1_Y_005:79 748.804685
82 nand2_1_Y_005:79 nand2_1_Y_005:80 748.804685
83 nand2_1_Y_005:80 nand2_1_Y_005:81 748.804685
84 nand2_1_Y_005:81 nand2_1_Y_005:82 748.804685
85 nand2_1_Y_005:82 nand2_1_Y_005:83 748.804685
86 nand2_1_Y_005:83 nand2_1_Y_005:84 748.804685
87 nand2_1_Y_005:84 nand2_1_Y_005:85 748.804685
88 nand2_1_Y_005:85 nand2_1_Y_005:86 748.804685
89 nand2_1_Y_005:86 nand2_1_Y_005:87 748.804685
90 nand2_1_Y_005:87 nand2_1_Y_005:88 748.804685
91 nand2_1_Y_005:88 nand2_1_Y_005:89 748.804685
92 nand2_1_Y_005:89 nand2_1_Y_005:90 748.804685
93 nand2_1_Y_005:90 nand2_1_Y_005:91 748.804685
94 nand2_1_Y_005:91 nand2_1_Y_005:92 748.804685
95 nand2_1_Y_005:92 nand2_1_Y_005:93 748.804685
96 nand2_1_Y_005:93 nand2_1_Y_005:94 748.804685
97 nand2_1_Y_005:94 nand2_1_Y_005:95 748.804685
98 nand2_1_Y_005:95 nand2_1_Y_005:96 748.804685
99 nand2_1_Y_005:96 nand2_1_Y_005:97 748.804685
100 nand2_1_Y_005:97 nand2_1_Y_005:98 748.804685
101 nand2_1_Y_005:98 nand2_1_Y_005:99 748.804685
102 nand2_1_Y_005:99 nand2_1_Y_005:100 748.804685
103 nand2_1_Y_005:100 u3:B 0
104 nand2_1_Y_005:1 nand2_1_Y_005:101 748.804685
105 nand2_1_Y_005:101 nand2_1_Y_005:102 748.804685
106 nand2_1_Y_005:102 nand2_1_Y_005:103 748.804685
107 nand2_1_Y_005:103 nand2_1_Y_005:104 748.804685
108 nand2_1_Y_005:104 nand2_1_Y_005:105 748.804685
109 nand2_1_Y_005:105 nand2_1_Y_005:106 748.804685
110 nand2_1_Y_005:106 nand2_1_Y_005:107 748.804685
111 nand2_1_Y_005:107 nand2_1_Y_005:108 748.804685
112 nand2_1_Y_005:108 nand2_1_Y_005:109 748.804685
113 nand2_1_Y_005:109 nand2_1_Y_005:110 748.804685
114 nand2_1_Y_005:110 nand2_1_Y_005:111 748.804685
115 nand2_1_Y_005:111 nand2_1_Y_005:112 748.804685
116 nand2_1_Y_005:112 nand2_1_Y_005:113 748.804685
117 nand2_1_Y_005:113 nand2_1_Y_005:114 748.804685
118 nand2_1_Y_005:114 nand2_1_Y_005:115 748.804685
119 nand2_1_Y_005:115 nand2_1_Y_005:116 748.804685
120 nand2_1_Y_005:116 nand2_1_Y_005:117 748.804685
121 nand2_1_Y_005:117 nand2_1_Y_005:118 748.804685
122 nand2_1_Y_005:118 nand2_1_Y_005:119 748.804685
123 nand2_1_Y_005:119 nand2_1_Y_005:120 748.804685
124 nand2_1_Y_005:120 nand2_1_Y_005:121 748.804685
125 nand2_1_Y_005:121 nand2_1_Y_005:122 748.804685
126 nand2_1_Y_005:122 nand2_1_Y_005:123 748.804685
127 nand2_1_Y_005:123 nand2_1_Y_005:124 748.804685
128 nand2_1_Y_005:124 nand2_1_Y_005:125 748.804685
129 nand2_1_Y_005:125 nand2_1_Y_005:126 748.804685
130 nand2_1_Y_005:126 nand2_1_Y_005:127 748.804685
131 nand2_1_Y_005:127 nand2_1_Y_005:128 748.804685
132 nand2_1_Y_005:128 nand2_1_Y_005:129 748.804685
133 nand2_1_Y_005:129 nand2_1_Y_005:130 748.804685
134 nand2_1_Y_005:130 nand2_1_Y_005:131 748.804685
135 nand2_1_Y_005:131 nand2_1_Y_005:132 748.804685
136 nand2_1_Y_005:132 nand2_1_Y_005:133 748.804685
137 nand2_1_Y_005:133 u4:A 0
*END
