// Written by abceff nets -seed 1
// Case net nand3_1_Y_013: nand3_1 Y driving a comb of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand3_1_Y_013"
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

*D_NET nand3_1_Y_013 125.102713
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand3_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 nand3_1_Y_013:1 0.434384419
2 nand3_1_Y_013:2 0.868768838
3 nand3_1_Y_013:3 0.868768838
4 nand3_1_Y_013:4 0.868768838
5 nand3_1_Y_013:5 0.868768838
6 nand3_1_Y_013:6 0.868768838
7 nand3_1_Y_013:7 0.868768838
8 nand3_1_Y_013:8 0.868768838
9 nand3_1_Y_013:9 0.868768838
10 nand3_1_Y_013:10 0.868768838
11 nand3_1_Y_013:11 0.868768838
12 nand3_1_Y_013:12 0.868768838
13 nand3_1_Y_013:13 0.868768838
14 nand3_1_Y_013:14 0.868768838
15 nand3_1_Y_013:15 0.868768838
16 nand3_1_Y_013:16 0.868768838
17 nand3_1_Y_013:17 0.868768838
18 nand3_1_Y_013:18 0.868768838
19 nand3_1_Y_013:19 0.868768838
20 nand3_1_Y_013:20 0.868768838
21 nand3_1_Y_013:21 0.868768838
22 nand3_1_Y_013:22 0.868768838
23 nand3_1_Y_013:23 0.868768838
24 nand3_1_Y_013:24 0.868768838
25 nand3_1_Y_013:25 0.868768838
26 nand3_1_Y_013:26 0.868768838
27 nand3_1_Y_013:27 0.868768838
28 nand3_1_Y_013:28 0.868768838
29 nand3_1_Y_013:29 0.868768838
30 nand3_1_Y_013:30 0.868768838
31 nand3_1_Y_013:31 0.868768838
32 nand3_1_Y_013:32 0.868768838
33 nand3_1_Y_013:33 0.868768838
34 nand3_1_Y_013:34 0.868768838
35 nand3_1_Y_013:35 0.868768838
36 nand3_1_Y_013:36 0.868768838
37 nand3_1_Y_013:37 0.868768838
38 nand3_1_Y_013:38 0.868768838
39 nand3_1_Y_013:39 0.868768838
40 nand3_1_Y_013:40 0.868768838
41 nand3_1_Y_013:41 0.868768838
42 nand3_1_Y_013:42 0.868768838
43 nand3_1_Y_013:43 0.868768838
44 nand3_1_Y_013:44 0.868768838
45 nand3_1_Y_013:45 0.868768838
46 nand3_1_Y_013:46 0.868768838
47 nand3_1_Y_013:47 0.868768838
48 nand3_1_Y_013:48 0.868768838
49 nand3_1_Y_013:49 1.30315326
50 nand3_1_Y_013:50 0.868768838
51 nand3_1_Y_013:51 0.868768838
52 nand3_1_Y_013:52 0.868768838
53 nand3_1_Y_013:53 0.868768838
54 nand3_1_Y_013:54 0.868768838
55 nand3_1_Y_013:55 0.868768838
56 nand3_1_Y_013:56 0.868768838
57 nand3_1_Y_013:57 0.868768838
58 nand3_1_Y_013:58 0.868768838
59 nand3_1_Y_013:59 0.868768838
60 nand3_1_Y_013:60 0.868768838
61 nand3_1_Y_013:61 0.868768838
62 nand3_1_Y_013:62 0.868768838
63 nand3_1_Y_013:63 0.868768838
64 nand3_1_Y_013:64 0.868768838
65 nand3_1_Y_013:65 0.868768838
66 nand3_1_Y_013:66 0.868768838
67 nand3_1_Y_013:67 0.868768838
68 nand3_1_Y_013:68 0.868768838
69 nand3_1_Y_013:69 0.868768838
70 nand3_1_Y_013:70 0.868768838
71 nand3_1_Y_013:71 0.868768838
72 nand3_1_Y_013:72 0.868768838
73 nand3_1_Y_013:73 0.434384419
74 nand3_1_Y_013:74 0.868768838
75 nand3_1_Y_013:75 0.868768838
76 nand3_1_Y_013:76 0.868768838
77 nand3_1_Y_013:77 0.868768838
78 nand3_1_Y_013:78 0.868768838
79 nand3_1_Y_013:79 0.868768838
80 nand3_1_Y_013:80 0.868768838
81 nand3_1_Y_013:81 0.868768838
82 nand3_1_Y_013:82 0.868768838
83 nand3_1_Y_013:83 0.868768838
84 nand3_1_Y_013:84 0.868768838
85 nand3_1_Y_013:85 0.868768838
86 nand3_1_Y_013:86 0.868768838
87 nand3_1_Y_013:87 0.868768838
88 nand3_1_Y_013:88 0.868768838
89 nand3_1_Y_013:89 0.868768838
90 nand3_1_Y_013:90 0.868768838
91 nand3_1_Y_013:91 0.868768838
92 nand3_1_Y_013:92 0.868768838
93 nand3_1_Y_013:93 0.868768838
94 nand3_1_Y_013:94 0.868768838
95 nand3_1_Y_013:95 0.868768838
96 nand3_1_Y_013:96 0.868768838
97 nand3_1_Y_013:97 0.868768838
98 nand3_1_Y_013:98 0.868768838
99 nand3_1_Y_013:99 0.868768838
100 nand3_1_Y_013:100 0.868768838
101 nand3_1_Y_013:101 0.868768838
102 nand3_1_Y_013:102 0.868768838
103 nand3_1_Y_013:103 0.868768838
104 nand3_1_Y_013:104 0.868768838
105 nand3_1_Y_013:105 0.868768838
106 nand3_1_Y_013:106 0.868768838
107 nand3_1_Y_013:107 0.868768838
108 nand3_1_Y_013:108 0.868768838
109 nand3_1_Y_013:109 0.868768838
110 nand3_1_Y_013:110 0.868768838
111 nand3_1_Y_013:111 0.868768838
112 nand3_1_Y_013:112 0.868768838
113 nand3_1_Y_013:113 0.868768838
114 nand3_1_Y_013:114 0.868768838
115 nand3_1_Y_013:115 0.868768838
116 nand3_1_Y_013:116 0.868768838
117 nand3_1_Y_013:117 0.868768838
118 nand3_1_Y_013:118 0.868768838
119 nand3_1_Y_013:119 0.868768838
120 nand3_1_Y_013:120 0.868768838
121 nand3_1_Y_013:121 0.868768838
122 nand3_1_Y_013:122 0.868768838
123 nand3_1_Y_013:123 0.868768838
124 nand3_1_Y_013:124 0.868768838
125 nand3_1_Y_013:125 0.868768838
126 nand3_1_Y_013:126 0.868768838
127 nand3_1_Y_013:127 0.868768838
128 nand3_1_Y_013:128 0.868768838
129 nand3_1_Y_013:129 0.868768838
130 nand3_1_Y_013:130 0.868768838
131 nand3_1_Y_013:131 0.868768838
132 nand3_1_Y_013:132 0.868768838
133 nand3_1_Y_013:133 0.868768838
134 nand3_1_Y_013:134 0.868768838
135 nand3_1_Y_013:135 0.868768838
136 nand3_1_Y_013:136 0.868768838
137 nand3_1_Y_013:137 0.868768838
138 nand3_1_Y_013:138 0.868768838
139 nand3_1_Y_013:139 0.868768838
140 nand3_1_Y_013:140 0.868768838
141 nand3_1_Y_013:141 0.868768838
142 nand3_1_Y_013:142 0.868768838
143 nand3_1_Y_013:143 0.868768838
144 nand3_1_Y_013:144 0.868768838
145 nand3_1_Y_013:145 0.434384419
*RES
1 u0:Y nand3_1_Y_013:1 0
2 nand3_1_Y_013:1 nand3_1_Y_013:2 746.029863
3 nand3_1_Y_013:2 nand3_1_Y_013:3 746.029863
4 nand3_1_Y_013:3 nand3_1_Y_013:4 746.029863
5 nand3_1_Y_013:4 nand3_1_Y_013:5 746.029863
6 nand3_1_Y_013:5 nand3_1_Y_013:6 746.029863
7 nand3_1_Y_013:6 nand3_1_Y_013:7 746.029863
8 nand3_1_Y_013:7 nand3_1_Y_013:8 746.029863
9 nand3_1_Y_013:8 nand3_1_Y_013:9 746.029863
10 nand3_1_Y_013:9 nand3_1_Y_013:10 746.029863
11 nand3_1_Y_013:10 nand3_1_Y_013:11 746.029863
12 nand3_1_Y_013:11 nand3_1_Y_013:12 746.029863
13 nand3_1_Y_013:12 nand3_1_Y_013:13 746.029863
14 nand3_1_Y_013:13 nand3_1_Y_013:14 746.029863
15 nand3_1_Y_013:14 nand3_1_Y_013:15 746.029863
16 nand3_1_Y_013:15 nand3_1_Y_013:16 746.029863
17 nand3_1_Y_013:16 nand3_1_Y_013:17 746.029863
18 nand3_1_Y_013:17 nand3_1_Y_013:18 746.029863
19 nand3_1_Y_013:18 nand3_1_Y_013:19 746.029863
20 nand3_1_Y_013:19 nand3_1_Y_013:20 746.029863
21 nand3_1_Y_013:20 nand3_1_Y_013:21 746.029863
22 nand3_1_Y_013:21 nand3_1_Y_013:22 746.029863
23 nand3_1_Y_013:22 nand3_1_Y_013:23 746.029863
24 nand3_1_Y_013:23 nand3_1_Y_013:24 746.029863
25 nand3_1_Y_013:24 nand3_1_Y_013:25 746.029863
26 nand3_1_Y_013:25 nand3_1_Y_013:26 746.029863
27 nand3_1_Y_013:26 nand3_1_Y_013:27 746.029863
28 nand3_1_Y_013:27 nand3_1_Y_013:28 746.029863
29 nand3_1_Y_013:28 nand3_1_Y_013:29 746.029863
30 nand3_1_Y_013:29 nand3_1_Y_013:30 746.029863
31 nand3_1_Y_013:30 nand3_1_Y_013:31 746.029863
32 nand3_1_Y_013:31 nand3_1_Y_013:32 746.029863
33 nand3_1_Y_013:32 nand3_1_Y_013:33 746.029863
34 nand3_1_Y_013:33 nand3_1_Y_013:34 746.029863
35 nand3_1_Y_013:34 nand3_1_Y_013:35 746.029863
36 nand3_1_Y_013:35 nand3_1_Y_013:36 746.029863
37 nand3_1_Y_013:36 nand3_1_Y_013:37 746.029863
38 nand3_1_Y_013:37 nand3_1_Y_013:38 746.029863
39 nand3_1_Y_013:38 nand3_1_Y_013:39 746.029863
40 nand3_1_Y_013:39 nand3_1_Y_013:40 746.029863
41 nand3_1_Y_013:40 nand3_1_Y_013:41 746.029863
42 nand3_1_Y_013:41 nand3_1_Y_013:42 746.029863
43 nand3_1_Y_013:42 nand3_1_Y_013:43 746.029863
44 nand3_1_Y_013:43 nand3_1_Y_013:44 746.029863
45 nand3_1_Y_013:44 nand3_1_Y_013:45 746.029863
46 nand3_1_Y_013:45 nand3_1_Y_013:46 746.029863
47 nand3_1_Y_013:46 nand3_1_Y_013:47 746.029863
48 nand3_1_Y_013:47 nand3_1_Y_013:48 746.029863
49 nand3_1_Y_013:48 nand3_1_Y_013:49 746.029863
50 nand3_1_Y_013:49 nand3_1_Y_013:50 746.029863
51 nand3_1_Y_013:50 nand3_1_Y_013:51 746.029863
52 nand3_1_Y_013:51 nand3_1_Y_013:52 746.029863
53 nand3_1_Y_013:52 nand3_1_Y_013:53 746.029863
54 nand3_1_Y_013:53 nand3_1_Y_013:54 746.029863
55 nand3_1_Y_013:54 nand3_1_Y_013:55 746.029863
56 nand3_1_Y_013:55 nand3_1_Y_013:56 746.029863
57 nand3_1_Y_013:56 nand3_1_Y_013:57 746.029863
58 nand3_1_Y_013:57 nand3_1_Y_013:58 746.029863
59 nand3_1_Y_013:58 nand3_1_Y_013:59 746.029863
60 nand3_1_Y_013:59 nand3_1_Y_013:60 746.029863
61 nand3_1_Y_013:60 nand3_1_Y_013:61 746.029863
62 nand3_1_Y_013:61 nand3_1_Y_013:62 746.029863
63 nand3_1_Y_013:62 nand3_1_Y_013:63 746.029863
64 nand3_1_Y_013:63 nand3_1_Y_013:64 746.029863
65 nand3_1_Y_013:64 nand3_1_Y_013:65 746.029863
66 nand3_1_Y_013:65 nand3_1_Y_013:66 746.029863
67 nand3_1_Y_013:66 nand3_1_Y_013:67 746.029863
68 nand3_1_Y_013:67 nand3_1_Y_013:68 746.029863
69 nand3_1_Y_013:68 nand3_1_Y_013:69 746.029863
70 nand3_1_Y_013:69 nand3_1_Y_013:70 746.029863
71 nand3_1_Y_013:70 nand3_1_Y_013:71 746.029863
72 nand3_1_Y_013:71 nand3_1_Y_013:72 746.029863
73 nand3_1_Y_013:72 nand3_1_Y_013:73 746.029863
74 nand3_1_Y_013:73 u1:A 0
75 nand3_1_Y_013:49 nand3_1_Y_013:74 746.029863
76 nand3_1_Y_013:74 nand3_1_Y_013:75 746.029863
77 nand3_1_Y_013:75 nand3_1_Y_013:76 746.029863
78 nand3_1_Y_013:76 nand3_1_Y_013:77 746.029863
79 nand3_1_Y_013:77 nand3_1_Y_013:78 746.029863
80 nand3_1_Y_013:78 nand3_1_Y_013:79 746.029863
81 nand3_1_Y_013:79 nand3_1_Y_013:80 746.029863
82 nand3_1_Y_013:80 nand3_1_Y_013:81 746.029863
83 nand3_1_Y_013:81 nand3_1_Y_013:82 746.029863
84 nand3_1_Y_013:82 nand3_1_Y_013:83 746.029863
85 nand3_1_Y_013:83 nand3_1_Y_013:84 746.029863
86 nand3_1_Y_013:84 nand3_1_Y_013:85 746.029863
87 nand3_1_Y_013:85 nand3_1_Y_013:86 746.029863
88 nand3_1_Y_013:86 nand3_1_Y_013:87 746.029863
89 nand3_1_Y_013:87 nand3_1_Y_013:88 746.029863
90 nand3_1_Y_013:88 nand3_1_Y_013:89 746.029863
91 nand3_1_Y_013:89 nand3_1_Y_013:90 746.029863
92 nand3_1_Y_013:90 nand3_1_Y_013:91 746.029863
93 nand3_1_Y_013:91 nand3_1_Y_013:92 746.029863
94 nand3_1_Y_013:92 nand3_1_Y_013:93 746.029863
95 nand3_1_Y_013:93 nand3_1_Y_013:94 746.029863
96 nand3_1_Y_013:94 nand3_1_Y_013:95 746.029863
97 nand3_1_Y_013:95 nand3_1_Y_013:96 746.029863
98 nand3_1_Y_013:96 nand3_1_Y_013:97 746.029863
99 nand3_1_Y_013:97 nand3_1_Y_013:98 746.029863
100 nand3_1_Y_013:98 nand3_1_Y_013:99 746.029863
101 nand3_1_Y_013:99 nand3_1_Y_013:100 746.029863
102 nand3_1_Y_013:100 nand3_1_Y_013:101 746.029863
103 nand3_1_Y_013:101 nand3_1_Y_013:102 746.029863
104 nand3_1_Y_013:102 nand3_1_Y_013:103 746.029863
105 nand3_1_Y_013:103 nand3_1_Y_013:104 746.029863
106 nand3_1_Y_013:104 nand3_1_Y_013:105 746.029863
107 nand3_1_Y_013:105 nand3_1_Y_013:106 746.029863
108 nand3_1_Y_013:106 nand3_1_Y_013:107 746.029863
109 nand3_1_Y_013:107 nand3_1_Y_013:108 746.029863
110 nand3_1_Y_013:108 nand3_1_Y_013:109 746.029863
111 nand3_1_Y_013:109 nand3_1_Y_013:110 746.029863
112 nand3_1_Y_013:110 nand3_1_Y_013:111 746.029863
113 nand3_1_Y_013:111 nand3_1_Y_013:112 746.029863
114 nand3_1_Y_013:112 nand3_1_Y_013:113 746.029863
115 nand3_1_Y_013:113 nand3_1_Y_013:114 746.029863
116 nand3_1_Y_013:114 nand3_1_Y_013:115 746.029863
117 nand3_1_Y_013:115 nand3_1_Y_013:116 746.029863
118 nand3_1_Y_013:116 nand3_1_Y_013:117 746.029863
119 nand3_1_Y_013:117 nand3_1_Y_013:118 746.029863
120 nand3_1_Y_013:118 nand3_1_Y_013:119 746.029863
121 nand3_1_Y_013:119 nand3_1_Y_013:120 746.029863
122 nand3_1_Y_013:120 nand3_1_Y_013:121 746.029863
123 nand3_1_Y_013:121 nand3_1_Y_013:122 746.029863
124 nand3_1_Y_013:122 nand3_1_Y_013:123 746.029863
125 nand3_1_Y_013:123 nand3_1_Y_013:124 746.029863
126 nand3_1_Y_013:124 nand3_1_Y_013:125 746.029863
127 nand3_1_Y_013:125 nand3_1_Y_013:126 746.029863
128 nand3_1_Y_013:126 nand3_1_Y_013:127 746.029863
129 nand3_1_Y_013:127 nand3_1_Y_013:128 746.029863
130 nand3_1_Y_013:128 nand3_1_Y_013:129 746.029863
131 nand3_1_Y_013:129 nand3_1_Y_013:130 746.029863
132 nand3_1_Y_013:130 nand3_1_Y_013:131 746.029863
133 nand3_1_Y_013:131 nand3_1_Y_013:132 746.029863
134 nand3_1_Y_013:132 nand3_1_Y_013:133 746.029863
135 nand3_1_Y_013:133 nand3_1_Y_013:134 746.029863
136 nand3_1_Y_013:134 nand3_1_Y_013:135 746.029863
137 nand3_1_Y_013:135 nand3_1_Y_013:136 746.029863
138 nand3_1_Y_013:136 nand3_1_Y_013:137 746.029863
139 nand3_1_Y_013:137 nand3_1_Y_013:138 746.029863
140 nand3_1_Y_013:138 nand3_1_Y_013:139 746.029863
141 nand3_1_Y_013:139 nand3_1_Y_013:140 746.029863
142 nand3_1_Y_013:140 nand3_1_Y_013:141 746.029863
143 nand3_1_Y_013:141 nand3_1_Y_013:142 746.029863
144 nand3_1_Y_013:142 nand3_1_Y_013:143 746.029863
145 nand3_1_Y_013:143 nand3_1_Y_013:144 746.029863
146 nand3_1_Y_013:144 nand3_1_Y_013:145 746.029863
147 nand3_1_Y_013:145 u2:A 0
*END
