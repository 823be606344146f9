// Written by abceff nets -seed 1
// Case net inv_1_Y_001: inv_1 Y driving a chain of fanout 8 in met2
*SPEF "IEEE 1481-1998"
*DESIGN "inv_1_Y_001"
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

*D_NET inv_1_Y_001 103.317922
*CONN
*I u0:Y O *D sky130_fd_sc_hd__inv_1
*I u1:A I *D sky130_fd_sc_hd__nand3_1
*I u2:B I *D sky130_fd_sc_hd__nand2_1
*I u3:A I *D sky130_fd_sc_hd__nand2_1
*I u4:A I *D sky130_fd_sc_hd__xnor2_1
*I u5:B I *D sky130_fd_sc_hd__xnor2_1
*I u6:B I *D sky130_fd_sc_hd__nand2_1
*I u7:B I *D sky130_fd_sc_hd__nand2_1
*I u8:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 inv_1_Y_001:1 0.379845301
2 inv_1_Y_001:2 0.759690602
3 inv_1_Y_001:3 0.759690602
4 inv_1_Y_001:4 0.759690602
5 inv_1_Y_001:5 0.759690602
6 inv_1_Y_001:6 0.759690602
7 inv_1_Y_001:7 0.759690602
8 inv_1_Y_001:8 0.759690602
9 inv_1_Y_001:9 0.759690602
10 inv_1_Y_001:10 0.759690602
11 inv_1_Y_001:11 0.759690602
12 inv_1_Y_001:12 0.759690602
13 inv_1_Y_001:13 0.759690602
14 inv_1_Y_001:14 0.759690602
15 inv_1_Y_001:15 0.759690602
16 inv_1_Y_001:16 0.759690602
17 inv_1_Y_001:17 0.759690602
18 inv_1_Y_001:18 0.759690602
19 inv_1_Y_001:19 0.759690602
20 inv_1_Y_001:20 0.759690602
21 inv_1_Y_001:21 0.759690602
22 inv_1_Y_001:22 0.759690602
23 inv_1_Y_001:23 0.759690602
24 inv_1_Y_001:24 0.759690602
25 inv_1_Y_001:25 0.759690602
26 inv_1_Y_001:26 0.759690602
27 inv_1_Y_001:27 0.759690602
28 inv_1_Y_001:28 0.759690602
29 inv_1_Y_001:29 0.759690602
30 inv_1_Y_001:30 0.759690602
31 inv_1_Y_001:31 0.759690602
32 inv_1_Y_001:32 0.759690602
33 inv_1_Y_001:33 0.759690602
34 inv_1_Y_001:34 0.759690602
35 inv_1_Y_001:35 0.759690602
36 inv_1_Y_001:36 0.759690602
37 inv_1_Y_001:37 0.759690602
38 inv_1_Y_001:38 0.759690602
39 inv_1_Y_001:39 0.759690602
40 inv_1_Y_001:40 0.759690602
41 inv_1_Y_001:41 0.759690602
42 inv_1_Y_001:42 0.759690602
43 inv_1_Y_001:43 0.759690602
44 inv_1_Y_001:44 0.759690602
45 inv_1_Y_001:45 0.759690602
46 inv_1_Y_001:46 0.759690602
47 inv_1_Y_001:47 0.759690602
48 inv_1_Y_001:48 0.759690602
49 inv_1_Y_001:49 0.759690602
50 inv_1_Y_001:50 0.759690602
51 inv_1_Y_001:51 0.759690602
52 inv_1_Y_001:52 0.759690602
53 inv_1_Y_001:53 0.759690602
54 inv_1_Y_001:54 0.759690602
55 inv_1_Y_001:55 0.759690602
56 inv_1_Y_001:56 0.759690602
57 inv_1_Y_001:57 0.759690602
58 inv_1_Y_001:58 0.759690602
59 inv_1_Y_001:59 0.759690602
60 inv_1_Y_001:60 0.759690602
61 inv_1_Y_001:61 0.759690602
62 inv_1_Y_001:62 0.759690602
63 inv_1_Y_001:63 0.759690602
64 inv_1_Y_001:64 0.759690602
65 inv_1_Y_001:65 0.759690602
66 inv_1_Y_001:66 0.759690602
67 inv_1_Y_001:67 0.759690602
68 inv_1_Y_001:68 0.759690602
69 inv_1_Y_001:69 0.759690602
70 inv_1_Y_001:70 0.759690602
71 inv_1_Y_001:71 0.759690602
72 inv_1_Y_001:72 0.759690602
73 inv_1_Y_001:73 0.759690602
74 inv_1_Y_001:74 0.759690602
75 inv_1_Y_001:75 0.759690602
76 inv_1_Y_001:76 0.759690602
77 inv_1_Y_001:77 0.759690602
78 inv_1_Y_001:78 0.759690602
79 inv_1_Y_001:79 0.759690602
80 inv_1_Y_001:80 0.759690602
81 inv_1_Y_001:81 0.759690602
82 inv_1_Y_001:82 0.759690602
83 inv_1_Y_001:83 0.759690602
84 inv_1_Y_001:84 0.759690602
85 inv_1_Y_001:85 0.759690602
86 inv_1_Y_001:86 0.759690602
87 inv_1_Y_001:87 0.759690602
88 inv_1_Y_001:88 0.759690602
89 inv_1_Y_001:89 0.759690602
90 inv_1_Y_001:90 0.759690602
91 inv_1_Y_001:91 0.759690602
92 inv_1_Y_001:92 0.759690602
93 inv_1_Y_001:93 0.759690602
94 inv_1_Y_001:94 0.759690602
95 inv_1_Y_001:95 0.759690602
96 inv_1_Y_001:96 0.759690602
97 inv_1_Y_001:97 0.759690602
98 inv_1_Y_001:98 0.759690602
99 inv_1_Y_001:99 0.759690602
100 inv_1_Y_001:100 0.759690602
101 inv_1_Y_001:101 0.759690602
102 inv_1_Y_001:102 0.759690602
103 inv_1_Y_001:103 0.759690602
104 inv_1_Y_001:104 0.759690602
105 inv_1_Y_001:105 0.759690602
106 inv_1_Y_001:106 0.759690602
107 inv_1_Y_001:107 0.759690602
108 inv_1_Y_001:108 0.759690602
109 inv_1_Y_001:109 0.759690602
110 inv_1_Y_001:110 0.759690602
111 inv_1_Y_001:111 0.759690602
112 inv_1_Y_001:112 0.759690602
113 inv_1_Y_001:113 0.759690602
114 inv_1_Y_001:114 0.759690602
115 inv_1_Y_001:115 0.759690602
116 inv_1_Y_001:116 0.759690602
117 inv_1_Y_001:117 0.759690602
118 inv_1_Y_001:118 0.759690602
119 inv_1_Y_001:119 0.759690602
120 inv_1_Y_001:120 0.759690602
121 inv_1_Y_001:121 0.759690602
122 inv_1_Y_001:122 0.759690602
123 inv_1_Y_001:123 0.759690602
124 inv_1_Y_001:124 0.759690602
125 inv_1_Y_001:125 0.759690602
126 inv_1_Y_001:126 0.759690602
127 inv_1_Y_001:127 0.759690602
128 inv_1_Y_001:128 0.759690602
129 inv_1_Y_001:129 0.759690602
130 inv_1_Y_001:130 0.759690602
131 inv_1_Y_001:131 0.759690602
132 inv_1_Y_001:132 0.759690602
133 inv_1_Y_001:133 0.759690602
134 inv_1_Y_001:134 0.759690602
135 inv_1_Y_001:135 0.759690602
136 inv_1_Y_001:136 0.759690602
137 inv_1_Y_001:137 0.379845301
*RES
1 u0:Y inv_1_Y_001:1 0
2 inv_1_Y_001:1 inv_1_Y_001:2 8.70838182
3 inv_1_Y_001:2 inv_1_Y_001:3 8.70838182
4 inv_1_Y_001:3 inv_1_Y_001:4 8.70838182
5 inv_1_Y_001:4 inv_1_Y_001:5 8.70838182
6 inv_1_Y_001:5 inv_1_Y_001:6 8.70838182
7 inv_1_Y_001:6 inv_1_Y_001:7 8.70838182
8 inv_1_Y_001:7 inv_1_Y_001:8 8.70838182
9 inv_1_Y_001:8 inv_1_Y_001:9 8.70838182
10 inv_1_Y_001:9 inv_1_Y_001:10 8.70838182
11 inv_1_Y_001:10 inv_1_Y_001:11 8.70838182
12 inv_1_Y_001:11 inv_1_Y_001:12 8.70838182
13 inv_1_Y_001:12 inv_1_Y_001:13 8.70838182
14 inv_1_Y_001:13 inv_1_Y_001:14 8.70838182
15 inv_1_Y_001:14 inv_1_Y_001:15 8.70838182
16 inv_1_Y_001:15 inv_1_Y_001:16 8.70838182
17 inv_1_Y_001:16 inv_1_Y_001:17 8.70838182
18 inv_1_Y_001:17 inv_1_Y_001:18 8.70838182
19 inv_1_Y_001:18 u1:A 0
20 inv_1_Y_001:18 inv_1_Y_001:19 8.70838182
21 inv_1_Y_001:19 inv_1_Y_001:20 8.70838182
22 inv_1_Y_001:20 inv_1_Y_001:21 8.70838182
23 inv_1_Y_001:21 inv_1_Y_001:22 8.70838182
24 inv_1_Y_001:22 inv_1_Y_001:23 8.70838182
25 inv_1_Y_001:23 inv_1_Y_001:24 8.70838182
26 inv_1_Y_001:24 inv_1_Y_001:25 8.70838182
27 inv_1_Y_001:25 inv_1_Y_001:26 8.70838182
28 inv_1_Y_001:26 inv_1_Y_001:27 8.70838182
29 inv_1_Y_001:27 inv_1_Y_001:28 8.70838182
30 inv_1_Y_001:28 inv_1_Y_001:29 8.70838182
31 inv_1_Y_001:29 inv_1_Y_001:30 8.70838182
32 inv_1_Y_001:30 inv_1_Y_001:31 8.70838182
33 inv_1_Y_001:31 inv_1_Y_001:32 8.70838182
34 inv_1_Y_001:32 inv_1_Y_001:33 8.70838182
35 inv_1_Y_001:33 inv_1_Y_001:34 8.70838182
36 inv_1_Y_001:34 inv_1_Y_001:35 8.70838182
37 inv_1_Y_001:35 u2:B 0
38 inv_1_Y_001:35 inv_1_Y_001:36 8.70838182
39 inv_1_Y_001:36 inv_1_Y_001:37 8.70838182
40 inv_1_Y_001:37 inv_1_Y_001:38 8.70838182
41 inv_1_Y_001:38 inv_1_Y_001:39 8.70838182
42 inv_1_Y_001:39 inv_1_Y_001:40 8.70838182
43 inv_1_Y_001:40 inv_1_Y_001:41 8.70838182
44 inv_1_Y_001:41 inv_1_Y_001:42 8.70838182
45 inv_1_Y_001:42 inv_1_Y_001:43 8.70838182
46 inv_1_Y_001:43 inv_1_Y_001:44 8.70838182
47 inv_1_Y_001:44 inv_1_Y_001:45 8.70838182
48 inv_1_Y_001:45 inv_1_Y_001:46 8.70838182
49 inv_1_Y_001:46 inv_1_Y_001:47 8.70838182
50 inv_1_Y_001:47 inv_1_Y_001:48 8.70838182
51 inv_1_Y_001:48 inv_1_Y_001:49 8.70838182
52 inv_1_Y_001:49 inv_1_Y_001:50 8.70838182
53 inv_1_Y_001:50 inv_1_Y_001:51 8.70838182
54 inv_1_Y_001:51 inv_1_Y_001:52 8.70838182
55 inv_1_Y_001:52 u3:A 0
56 inv_1_Y_001:52 inv_1_Y_001:53 8.70838182
57 inv_1_Y_001:53 inv_1_Y_001:54 8.70838182
58 inv_1_Y_001:54 inv_1_Y_001:55 8.70838182
59 inv_1_Y_001:55 inv_1_Y_001:56 8.70838182
60 inv_1_Y_001:56 inv_1_Y_001:57 8.70838182
61 inv_1_Y_001:57 inv_1_Y_001:58 8.70838182
62 inv_1_Y_001:58 inv_1_Y_001:59 8.70838182
63 inv_1_Y_001:59 inv_1_Y_001:60 8.70838182
64 inv_1_Y_001:60 inv_1_Y_001:61 8.70838182
65 inv_1_Y_001:61 inv_1_Y_001:62 8.70838182
66 inv_1_Y_001:62 inv_1_Y_001:63 8.70838182
67 inv_1_Y_001:63 inv_1_Y_001:64 8.70838182
68 inv_1_Y_001:64 inv_1_Y_001:65 8.70838182
69 inv_1_Y_001:65 inv_1_Y_001:66 8.70838182
70 inv_1_Y_001:66 inv_1_Y_001:67 8.70838182
71 inv_1_Y_001:67 inv_1_Y_001:68 8.70838182
72 inv_1_Y_001:68 inv_1_Y_001:69 8.70838182
73 inv_1_Y_001:69 u4:A 0
74 inv_1_Y_001:69 inv_1_Y_001:70 8.70838182
75 inv_1_Y_001:70 inv_1_Y_001:71 8.70838182
76 inv_1_Y_001:71 inv_1_Y_001:72 8.70838182
77 inv_1_Y_001:72 inv_1_Y_001:73 8.70838182
78 inv_1_Y_001:73 inv_1_Y_001:74 8.70838182
79 inv_1_Y_001:74 inv_1_Y_001:75 8.70838182
80 inv_1_Y_001:75 inv_1_Y_001:76 8.70838182
81 inv_1_Y_001:76 inv_1_Y_001:77 8.70838182
82 inv_1_Y_001:77 inv_1_Y_001:78 8.70838182
83 inv_1_Y_001:78 inv_1_Y_001:79 8.70838182
84 inv_1_Y_001:79 inv_1_Y_001:80 8.70838182
85 inv_1_Y_001:80 inv_1_Y_001:81 8.70838182
86 inv_1_Y_001:81 inv_1_Y_001:82 8.70838182
87 inv_1_Y_001:82 inv_1_Y_001:83 8.70838182
88 inv_1_Y_001:83 inv_1_Y_001:84 8.70838182
89 inv_1_Y_001:84 inv_1_Y_001:85 8.70838182
90 inv_1_Y_001:85 inv_1_Y_001:86 8.70838182
91 inv_1_Y_001:86 u5:B 0
92 inv_1_Y_001:86 inv_1_Y_001:87 8.70838182
93 inv_1_Y_001:87 inv_1_Y_001:88 8.70838182
94 inv_1_Y_001:88 inv_1_Y_001:89 8.70838182
95 inv_1_Y_001:89 inv_1_Y_001:90 8.70838182
96 inv_1_Y_001:90 inv_1_Y_001:91 8.70838182
97 inv_1_Y_001:91 inv_1_Y_001:92 8.70838182
98 inv_1_Y_001:92 inv_1_Y_001:93 8.70838182
99 inv_1_Y_001:93 inv_1_Y_001:94 8.70838182
100 inv_1_Y_001:94 inv_1_Y_001:95 8.70838182
101 inv_1_Y_001:95 inv_1_Y_001:96 8.70838182
102 inv_1_Y_001:96 inv_1_Y_001:97 8.70838182
103 inv_1_Y_001:97 inv_1_Y_001:98 8.70838182
104 inv_1_Y_001:98 inv_1_Y_001:99 8.70838182
105 inv_1_Y_001:99 inv_1_Y_001:100 8.70838182
106 inv_1_Y_001:100 inv_1_Y_001:101 8.70838182
107 inv_1_Y_001:101 inv_1_Y_001:102 8.70838182
108 inv_1_Y_001:102 inv_1_Y_001:103 8.70838182
109 inv_1_Y_001:103 u6:B 0
110 inv_1_Y_001:103 inv_1_Y_001:104 8.70838182
111 inv_1_Y_001:104 inv_1_Y_001:105 8.70838182
112 inv_1_Y_001:105 inv_1_Y_001:106 8.70838182
113 inv_1_Y_001:106 inv_1_Y_001:107 8.70838182
114 inv_1_Y_001:107 inv_1_Y_001:108 8.70838182
115 inv_1_Y_001:108 inv_1_Y_001:109 8.70838182
116 inv_1_Y_001:109 inv_1_Y_001:110 8.70838182
117 inv_1_Y_001:110 inv_1_Y_001:111 8.70838182
118 inv_1_Y_001:111 inv_1_Y_001:112 8.70838182
119 inv_1_Y_001:112 inv_1_Y_001:113 8.70838182
120 inv_1_Y_001:113 inv_1_Y_001:114 8.70838182
121 inv_1_Y_001:114 inv_1_Y_001:115 8.70838182
122 inv_1_Y_001:115 inv_1_Y_001:116 8.70838182
123 inv_1_Y_001:116 inv_1_Y_001:117 8.70838182
124 inv_1_Y_001:117 inv_1_Y_001:118 8.70838182
125 inv_1_Y_001:118 inv_1_Y_001:119 8.70838182
126 inv_1_Y_001:119 inv_1_Y_001:120 8.70838182
127 inv_1_Y_001:120 u7:B 0
128 inv_1_Y_001:120 inv_1_Y_001:121 8.70838182
129 inv_1_Y_001:121 inv_1_Y_001:122 8.70838182
130 inv_1_Y_001:122 inv_1_Y_001:123 8.70838182
131 inv_1_Y_001:123 inv_1_Y_001:124 8.70838182
132 inv_1_Y_001:124 inv_1_Y_001:125 8.70838182
133 inv_1_Y_001:125 inv_1_Y_001:126 8.70838182
134 inv_1_Y_001:126 inv_1_Y_001:127 8.70838182
135 inv_1_Y_001:127 inv_1_Y_001:128 8.70838182
136 inv_1_Y_001:128 inv_1_Y_001:129 8.70838182
137 inv_1_Y_001:129 inv_1_Y_001:130 8.70838182
138 inv_1_Y_001:130 inv_1_Y_001:131 8.70838182
139 inv_1_Y_001:131 inv_1_Y_001:132 8.70838182
140 inv_1_Y_001:132 inv_1_Y_001:133 8.70838182
141 inv_1_Y_001:133 inv_1_Y_001:134 8.70838182
142 inv_1_Y_001:134 inv_1_Y_001:135 8.70838182
143 inv_1_Y_001:135 inv_1_Y_001:136 8.70838182
144 inv_1_Y_001:136 inv_1_Y_001:137 8.70838182
145 inv_1_Y_001:137 u8:A 0
*END
