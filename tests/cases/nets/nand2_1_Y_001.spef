// Written by abceff nets -seed 1
// Case net nand2_1_Y_001: nand2_1 Y driving a htree of fanout 2 in met1
*SPEF "IEEE 1481-1998"
*DESIGN "nand2_1_Y_001"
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

*D_NET nand2_1_Y_001 119.080409
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand2_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 nand2_1_Y_001:1 0.419297216
2 nand2_1_Y_001:2 0.838594433
3 nand2_1_Y_001:3 0.838594433
4 nand2_1_Y_001:4 0.838594433
5 nand2_1_Y_001:5 0.838594433
6 nand2_1_Y_001:6 0.838594433
7 nand2_1_Y_001:7 0.838594433
8 nand2_1_Y_001:8 0.838594433
9 nand2_1_Y_001:9 0.838594433
10 nand2_1_Y_001:10 0.838594433
11 nand2_1_Y_001:11 0.838594433
12 nand2_1_Y_001:12 0.838594433
13 nand2_1_Y_001:13 0.838594433
14 nand2_1_Y_001:14 0.838594433
15 nand2_1_Y_001:15 0.838594433
16 nand2_1_Y_001:16 0.838594433
17 nand2_1_Y_001:17 0.838594433
18 nand2_1_Y_001:18 0.838594433
19 nand2_1_Y_001:19 0.838594433
20 nand2_1_Y_001:20 0.838594433
21 nand2_1_Y_001:21 0.838594433
22 nand2_1_Y_001:22 0.838594433
23 nand2_1_Y_001:23 0.838594433
24 nand2_1_Y_001:24 0.838594433
25 nand2_1_Y_001:25 0.838594433
26 nand2_1_Y_001:26 0.838594433
27 nand2_1_Y_001:27 0.838594433
28 nand2_1_Y_001:28 0.838594433
29 nand2_1_Y_001:29 0.838594433
30 nand2_1_Y_001:30 0.838594433
31 nand2_1_Y_001:31 0.838594433
32 nand2_1_Y_001:32 0.838594433
33 nand2_1_Y_001:33 0.838594433
34 nand2_1_Y_001:34 0.838594433
35 nand2_1_Y_001:35 0.838594433
36 nand2_1_Y_001:36 0.838594433
37 nand2_1_Y_001:37 0.838594433
38 nand2_1_Y_001:38 0.838594433
39 nand2_1_Y_001:39 0.838594433
40 nand2_1_Y_001:40 0.838594433
41 nand2_1_Y_001:41 0.838594433
42 nand2_1_Y_001:42 0.838594433
43 nand2_1_Y_001:43 0.838594433
44 nand2_1_Y_001:44 0.838594433
45 nand2_1_Y_001:45 0.838594433
46 nand2_1_Y_001:46 0.838594433
47 nand2_1_Y_001:47 0.838594433
48 nand2_1_Y_001:48 0.838594433
49 nand2_1_Y_001:49 0.838594433
50 nand2_1_Y_001:50 0.838594433
51 nand2_1_Y_001:51 0.838594433
52 nand2_1_Y_001:52 0.838594433
53 nand2_1_Y_001:53 0.838594433
54 nand2_1_Y_001:54 0.838594433
55 nand2_1_Y_001:55 0.838594433
56 nand2_1_Y_001:56 0.838594433
57 nand2_1_Y_001:57 0.838594433
58 nand2_1_Y_001:58 0.838594433
59 nand2_1_Y_001:59 0.838594433
60 nand2_1_Y_001:60 0.838594433
61 nand2_1_Y_001:61 0.838594433
62 nand2_1_Y_001:62 0.838594433
63 nand2_1_Y_001:63 0.838594433
64 nand2_1_Y_001:64 0.838594433
65 nand2_1_Y_001:65 0.838594433
66 nand2_1_Y_001:66 0.838594433
67 nand2_1_Y_001:67 0.838594433
68 nand2_1_Y_001:68 0.838594433
69 nand2_1_Y_001:69 0.838594433
70 nand2_1_Y_001:70 0.838594433
71 nand2_1_Y_001:71 0.838594433
72 nand2_1_Y_001:72 1.2462445
73 nand2_1_Y_001:73 0.826947288
74 nand2_1_Y_001:74 0.826947288
75 nand2_1_Y_001:75 0.826947288
76 nand2_1_Y_001:76 0.826947288
77 nand2_1_Y_001:77 0.826947288
78 nand2_1_Y_001:78 0.826947288
79 nand2_1_Y_001:79 0.826947288
80 nand2_1_Y_001:80 0.826947288
81 nand2_1_Y_001:81 0.826947288
82 nand2_1_Y_001:82 0.826947288
83 nand2_1_Y_001:83 0.826947288
84 nand2_1_Y_001:84 0.826947288
85 nand2_1_Y_001:85 0.826947288
86 nand2_1_Y_001:86 0.826947288
87 nand2_1_Y_001:87 0.826947288
88 nand2_1_Y_001:88 0.826947288
89 nand2_1_Y_001:89 0.826947288
90 nand2_1_Y_001:90 0.826947288
91 nand2_1_Y_001:91 0.826947288
92 nand2_1_Y_001:92 0.826947288
93 nand2_1_Y_001:93 0.826947288
94 nand2_1_Y_001:94 0.826947288
95 nand2_1_Y_001:95 0.826947288
96 nand2_1_Y_001:96 0.826947288
97 nand2_1_Y_001:97 0.826947288
98 nand2_1_Y_001:98 0.826947288
99 nand2_1_Y_001:99 0.826947288
100 nand2_1_Y_001:100 0.826947288
101 nand2_1_Y_001:101 0.826947288
102 nand2_1_Y_001:102 0.826947288
103 nand2_1_Y_001:103 0.826947288
104 nand2_1_Y_001:104 0.826947288
105 nand2_1_Y_001:105 0.826947288
106 nand2_1_Y_001:106 0.826947288
107 nand2_1_Y_001:107 0.826947288
108 nand2_1_Y_001:108 0.413473644
109 nand2_1_Y_001:109 0.826947288
110 nand2_1_Y_001:110 0.826947288
111 nand2_1_Y_001:111 0.826947288
112 nand2_1_Y_001:112 0.826947288
113 nand2_1_Y_001:113 0.826947288
114 nand2_1_Y_001:114 0.826947288
115 nand2_1_Y_001:115 0.826947288
116 nand2_1_Y_001:116 0.826947288
117 nand2_1_Y_001:117 0.826947288
118 nand2_1_Y_001:118 0.826947288
119 nand2_1_Y_001:119 0.826947288
120 nand2_1_Y_001:120 0.826947288
121 nand2_1_Y_001:121 0.826947288
122 nand2_1_Y_001:122 0.826947288
123 nand2_1_Y_001:123 0.826947288
124 nand2_1_Y_001:124 0.826947288
125 nand2_1_Y_001:125 0.826947288
126 nand2_1_Y_001:126 0.826947288
127 nand2_1_Y_001:127 0.826947288
128 nand2_1_Y_001:128 0.826947288
129 nand2_1_Y_001:129 0.826947288
130 nand2_1_Y_001:130 0.826947288
131 nand2_1_Y_001:131 0.826947288
132 nand2_1_Y_001:132 0.826947288
133 nand2_1_Y_001:133 0.826947288
134 nand2_1_Y_001:134 0.826947288
135 nand2_1_Y_001:135 0.826947288
136 nand2_1_Y_001:136 0.826947288
137 nand2_1_Y_001:137 0.826947288
138 nand2_1_Y_001:138 0.826947288
139 nand2_1_Y_001:139 0.826947288
140 nand2_1_Y_001:140 0.826947288
141 nand2_1_Y_001:141 0.826947288
142 nand2_1_Y_001:142 0.826947288
143 nand2_1_Y_001:143 0.826947288
144 nand2_1_Y_001:144 0.413473644
*RES
1 u0:Y nand2_1_Y_001:1 0
2 nand2_1_Y_001:1 nand2_1_Y_001:2 8.83548189
3 nand2_1_Y_001:2 nand2_1_Y_001:3 8.83548189
4 nand2_1_Y_001:3 nand2_1_Y_001:4 8.83548189
5 nand2_1_Y_001:4 nand2_1_Y_001:5 8.83548189
6 nand2_1_Y_001:5 nand2_1_Y_001:6 8.83548189
7 nand2_1_Y_001:6 nand2_1_Y_001:7 8.83548189
8 nand2_1_Y_001:7 nand2_1_Y_001:8 8.83548189
9 nand2_1_Y_001:8 nand2_1_Y_001:9 8.83548189
10 nand2_1_Y_001:9 nand2_1_Y_001:10 8.83548189
11 nand2_1_Y_001:10 nand2_1_Y_001:11 8.83548189
12 nand2_1_Y_001:11 nand2_1_Y_001:12 8.83548189
13 nand2_1_Y_001:12 nand2_1_Y_001:13 8.83548189
14 nand2_1_Y_001:13 nand2_1_Y_001:14 8.83548189
15 nand2_1_Y_001:14 nand2_1_Y_001:15 8.83548189
16 nand2_1_Y_001:15 nand2_1_Y_001:16 8.83548189
17 nand2_1_Y_001:16 nand2_1_Y_001:17 8.83548189
18 nand2_1_Y_001:17 nand2_1_Y_001:18 8.83548189
19 nand2_1_Y_001:18 nand2_1_Y_001:19 8.83548189
20 nand2_1_Y_001:19 nand2_1_Y_001:20 8.83548189
21 nand2_1_Y_001:20 nand2_1_Y_001:21 8.83548189
22 nand2_1_Y_001:21 nand2_1_Y_001:22 8.83548189
23 nand2_1_Y_001:22 nand2_1_Y_001:23 8.83548189
24 nand2_1_Y_001:23 nand2_1_Y_001:24 8.83548189
25 nand2_1_Y_001:24 nand2_1_Y_001:25 8.83548189
26 nand2_1_Y_001:25 nand2_1_Y_001:26 8.83548189
27 nand2_1_Y_001:26 nand2_1_Y_001:27 8.83548189
28 nand2_1_Y_001:27 nand2_1_Y_001:28 8.83548189
29 nand2_1_Y_001:28 nand2_1_Y_001:29 8.83548189
30 nand2_1_Y_001:29 nand2_1_Y_001:30 8.83548189
31 nand2_1_Y_001:30 nand2_1_Y_001:31 8.83548189
32 nand2_1_Y_001:31 nand2_1_Y_001:32 8.83548189
33 nand2_1_Y_001:32 nand2_1_Y_001:33 8.83548189
34 nand2_1_Y_001:33 nand2_1_Y_001:34 8.83548189
35 nand2_1_Y_001:34 nand2_1_Y_001:35 8.83548189
36 nand2_1_Y_001:35 nand2_1_Y_001:36 8.83548189
37 nand2_1_Y_001:36 nand2_1_Y_001:37 8.83548189
38 nand2_1_Y_001:37 nand2_1_Y_001:38 8.83548189
39 nand2_1_Y_001:38 nand2_1_Y_001:39 8.83548189
40 nand2_1_Y_001:39 nand2_1_Y_001:40 8.83548189
41 nand2_1_Y_001:40 nand2_1_Y_001:41 8.83548189
42 nand2_1_Y_001:41 nand2_1_Y_001:42 8.83548189
43 nand2_1_Y_001:42 nand2_1_Y_001:43 8.83548189
44 nand2_1_Y_001:43 nand2_1_Y_001:44 8.83548189
45 nand2_1_Y_001:44 nand2_1_Y_001:45 8.83548189
46 nand2_1_Y_001:45 nand2_1_Y_001:46 8.83548189
47 nand2_1_Y_001:46 nand2_1_Y_001:47 8.83548189
48 nand2_1_Y_001:47 nand2_1_Y_001:48 8.83548189
49 nand2_1_Y_001:48 nand2_1_Y_001:49 8.83548189
50 nand2_1_Y_001:49 nand2_1_Y_001:50 8.83548189
51 nand2_1_Y_001:50 nand2_1_Y_001:51 8.83548189
52 nand2_1_Y_001:51 nand2_1_Y_001:52 8.83548189
53 nand2_1_Y_001:52 nand2_1_Y_001:53 8.83548189
54 nand2_1_Y_001:53 nand2_1_Y_001:54 8.83548189
55 nand2_1_Y_001:54 nand2_1_Y_001:55 8.83548189
56 nand2_1_Y_001:55 nand2_1_Y_001:56 8.83548189
57 nand2_1_Y_001:56 nand2_1_Y_001:57 8.83548189
58 nand2_1_Y_001:57 nand2_1_Y_001:58 8.83548189
59 nand2_1_Y_001:58 nand2_1_Y_001:59 8.83548189
60 nand2_1_Y_001:59 nand2_1_Y_001:60 8.83548189
61 nand2_1_Y_001:60 nand2_1_Y_001:61 8.83548189
62 nand2_1_Y_001:61 nand2_1_Y_001:62 8.83548189
63 nand2_1_Y_001:62 nand2_1_Y_001:63 8.83548189
64 nand2_1_Y_001:63 nand2_1_Y_001:64 8.83548189
65 nand2_1_Y_001:64 nand2_1_Y_001:65 8.83548189
66 nand2_1_Y_001:65 nand2_1_Y_001:66 8.83548189
67 nand2_1_Y_001:66 nand2_1_Y_001:67 8.83548189
68 nand2_1_Y_001:67 nand2_1_Y_001:68 8.83548189
69 nand2_1_Y_001:68 nand2_1_Y_001:69 8.83548189
70 nand2_1_Y_001:69 nand2_1_Y_001:70 8.83548189
71 nand2_1_Y_001:70 nand2_1_Y_001:71 8.83548189
72 nand2_1_Y_001:71 nand2_1_Y_001:72 8.83548189
73 nand2_1_Y_001:72 nand2_1_Y_001:73 8.71276686
74 nand2_1_Y_001:73 nand2_1_Y_001:74 8.71276686
75 nand2_1_Y_001:74 nand2_1_Y_001:75 8.71276686
76 nand2_1_Y_001:75 nand2_1_Y_001:76 8.71276686
77 nand2_1_Y_001:76 nand2_1_Y_001:77 8.71276686
78 nand2_1_Y_001:77 nand2_1_Y_001:78 8.71276686
79 nand2_1_Y_001:78 nand2_1_Y_001:79 8.71276686
80 nand2_1_Y_001:79 nand2_1_Y_001:80 8.71276686
81 nand2_1_Y_001:80 nand2_1_Y_001:81 8.71276686
82 nand2_1_Y_001:81 nand2_1_Y_001:82 8.71276686
83 nand2_1_Y_001:82 nand2_1_Y_001:83 8.71276686
84 nand2_1_Y_001:83 nand2_1_Y_001:84 8.71276686
85 nand2_1_Y_001:84 nand2_1_Y_001:85 8.71276686
86 nand2_1_Y_001:85 nand2_1_Y_001:86 8.71276686
87 nand2_1_Y_001:86 nand2_1_Y_001:87 8.71276686
88 nand2_1_Y_001:87 nand2_1_Y_001:88 8.71276686
89 nand2_1_Y_001:88 nand2_1_Y_001:89 8.71276686
90 nand2_1_Y_001:89 nand2_1_Y_001:90 8.71276686
91 nand2_1_Y_001:90 nand2_1_Y_001:91 8.71276686
92 nand2_1_Y_001:91 nand2_1_Y_001:92 8.71276686
93 nand2_1_Y_001:92 nand2_1_Y_001:93 8.71276686
94 nand2_1_Y_001:93 nand2_1_Y_001:94 8.71276686
95 nand2_1_Y_001:94 nand2_1_Y_001:95 8.71276686
96 nand2_1_Y_001:95 nand2_1_Y_001:96 8.71276686
97 nand2_1_Y_001:96 nand2_1_Y_001:97 8.71276686
98 nand2_1_Y_001:97 nand2_1_Y_001:98 8.71276686
99 nand2_1_Y_001:98 nand2_1_Y_001:99 8.71276686
100 nand2_1_Y_001:99 nand2_1_Y_001:100 8.71276686
101 nand2_1_Y_001:100 nand2_1_Y_001:101 8.71276686
102 nand2_1_Y_001:101 nand2_1_Y_001:102 8.71276686
103 nand2_1_Y_001:102 nand2_1_Y_001:103 8.71276686
104 nand2_1_Y_001:103 nand2_1_Y_001:104 8.71276686
105 nand2_1_Y_001:104 nand2_1_Y_001:105 8.71276686
106 nand2_1_Y_001:105 nand2_1_Y_001:106 8.71276686
107 nand2_1_Y_001:106 nand2_1_Y_001:107 8.71276686
108 nand2_1_Y_001:107 nand2_1_Y_001:108 8.71276686
109 nand2_1_Y_001:108 u1:B 0
110 nand2_1_Y_001:72 nand2_1_Y_001:109 8.71276686
111 nand2_1_Y_001:109 nand2_1_Y_001:110 8.71276686
112 nand2_1_Y_001:110 nand2_1_Y_001:111 8.71276686
113 nand2_1_Y_001:111 nand2_1_Y_001:112 8.71276686
114 nand2_1_Y_001:112 nand2_1_Y_001:113 8.71276686
115 nand2_1_Y_001:113 nand2_1_Y_001:114 8.71276686
116 nand2_1_Y_001:114 nand2_1_Y_001:115 8.71276686
117 nand2_1_Y_001:115 nand2_1_Y_001:116 8.71276686
118 nand2_1_Y_001:116 nand2_1_Y_001:117 8.71276686
119 nand2_1_Y_001:117 nand2_1_Y_001:118 8.71276686
120 nand2_1_Y_001:118 nand2_1_Y_001:119 8.71276686
121 nand2_1_Y_001:119 nand2_1_Y_001:120 8.71276686
122 nand2_1_Y_001:120 nand2_1_Y_001:121 8.71276686
123 nand2_1_Y_001:121 nand2_1_Y_001:122 8.71276686
124 nand2_1_Y_001:122 nand2_1_Y_001:123 8.71276686
125 nand2_1_Y_001:123 nand2_1_Y_001:124 8.71276686
126 nand2_1_Y_001:124 nand2_1_Y_001:125 8.71276686
127 nand2_1_Y_001:125 nand2_1_Y_001:126 8.71276686
128 nand2_1_Y_001:126 nand2_1_Y_001:127 8.71276686
129 nand2_1_Y_001:127 nand2_1_Y_001:128 8.71276686
130 nand2_1_Y_001:128 nand2_1_Y_001:129 8.71276686
131 nand2_1_Y_001:129 nand2_1_Y_001:130 8.71276686
132 nand2_1_Y_001:130 nand2_1_Y_001:131 8.71276686
133 nand2_1_Y_001:131 nand2_1_Y_001:132 8.71276686
134 nand2_1_Y_001:132 nand2_1_Y_001:133 8.71276686
135 nand2_1_Y_001:133 nand2_1_Y_001:134 8.71276686
136 nand2_1_Y_001:134 nand2_1_Y_001:135 8.71276686
137 nand2_1_Y_001:135 nand2_1_Y_001:136 8.71276686
138 nand2_1_Y_001:136 nand2_1_Y_001:137 8.71276686
139 nand2_1_Y_001:137 nand2_1_Y_001:138 8.71276686
140 nand2_1_Y_001:138 nand2_1_Y_001:139 8.71276686
141 nand2_1_Y_001:139 nand2_1_Y_001:140 8.71276686
142 nand2_1_Y_001:140 nand2_1_Y_001:141 8.71276686
143 nand2_1_Y_001:141 nand2_1_Y_001:142 8.71276686
144 nand2_1_Y_001:142 nand2_1_Y_001:143 8.71276686
145 nand2_1_Y_001:143 nand2_1_Y_001:144 8.71276686
146 nand2_1_Y_001:144 u2:A 0
*END
