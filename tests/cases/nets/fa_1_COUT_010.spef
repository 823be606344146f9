// Written by abceff nets -seed 1
// Case net fa_1_COUT_010: fa_1 COUT driving a comb of fanout 8 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_COUT_010"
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

*D_NET fa_1_COUT_010 108.822044
*CONN
*I u0:COUT O *D sky130_fd_sc_hd__fa_1
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:B I *D sky130_fd_sc_hd__nand2_1
*I u3:B I *D sky130_fd_sc_hd__xnor2_1
*I u4:C I *D sky130_fd_sc_hd__nand3_1
*I u5:A I *D sky130_fd_sc_hd__nand2_1
*I u6:A I *D sky130_fd_sc_hd__nand2_1
*I u7:B I *D sky130_fd_sc_hd__xnor2_1
*I u8:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 fa_1_COUT_010:1 0.377854318
2 fa_1_COUT_010:2 0.755708637
3 fa_1_COUT_010:3 0.755708637
4 fa_1_COUT_010:4 0.755708637
5 fa_1_COUT_010:5 0.755708637
6 fa_1_COUT_010:6 0.755708637
7 fa_1_COUT_010:7 1.16791335
8 fa_1_COUT_010:8 0.824409422
9 fa_1_COUT_010:9 0.824409422
10 fa_1_COUT_010:10 0.824409422
11 fa_1_COUT_010:11 0.824409422
12 fa_1_COUT_010:12 0.824409422
13 fa_1_COUT_010:13 0.824409422
14 fa_1_COUT_010:14 0.824409422
15 fa_1_COUT_010:15 0.824409422
16 fa_1_COUT_010:16 0.824409422
17 fa_1_COUT_010:17 0.824409422
18 fa_1_COUT_010:18 0.412204711
19 fa_1_COUT_010:19 0.755708637
20 fa_1_COUT_010:20 0.755708637
21 fa_1_COUT_010:21 0.755708637
22 fa_1_COUT_010:22 0.755708637
23 fa_1_COUT_010:23 0.755708637
24 fa_1_COUT_010:24 1.16791335
25 fa_1_COUT_010:25 0.824409422
26 fa_1_COUT_010:26 0.824409422
27 fa_1_COUT_010:27 0.824409422
28 fa_1_COUT_010:28 0.824409422
29 fa_1_COUT_010:29 0.824409422
30 fa_1_COUT_010:30 0.824409422
31 fa_1_COUT_010:31 0.824409422
32 fa_1_COUT_010:32 0.824409422
33 fa_1_COUT_010:33 0.824409422
34 fa_1_COUT_010:34 0.824409422
35 fa_1_COUT_010:35 0.412204711
36 fa_1_COUT_010:36 0.755708637
37 fa_1_COUT_010:37 0.755708637
38 fa_1_COUT_010:38 0.755708637
39 fa_1_COUT_010:39 0.755708637
40 fa_1_COUT_010:40 0.755708637
41 fa_1_COUT_010:41 1.16791335
42 fa_1_COUT_010:42 0.824409422
43 fa_1_COUT_010:43 0.824409422
44 fa_1_COUT_010:44 0.824409422
45 fa_1_COUT_010:45 0.824409422
46 fa_1_COUT_010:46 0.824409422
47 fa_1_COUT_010:47 0.824409422
48 fa_1_COUT_010:48 0.824409422
49 fa_1_COUT_010:49 0.824409422
50 fa_1_COUT_010:50 0.824409422
51 fa_1_COUT_010:51 0.824409422
52 fa_1_COUT_010:52 0.412204711
53 fa_1_COUT_010:53 0.755708637
54 fa_1_COUT_010:54 0.755708637
55 fa_1_COUT_010:55 0.755708637
56 fa_1_COUT_010:56 0.755708637
57 fa_1_COUT_010:57 0.755708637
58 fa_1_COUT_010:58 1.16791335
59 fa_1_COUT_010:59 0.824409422
60 fa_1_COUT_010:60 0.824409422
61 fa_1_COUT_010:61 0.824409422
62 fa_1_COUT_010:62 0.824409422
63 fa_1_COUT_010:63 0.824409422
64 fa_1_COUT_010:64 0.824409422
65 fa_1_COUT_010:65 0.824409422
66 fa_1_COUT_010:66 0.824409422
67 fa_1_COUT_010:67 0.824409422
68 fa_1_COUT_010:68 0.824409422
69 fa_1_COUT_010:69 0.412204711
70 fa_1_COUT_010:70 0.755708637
71 fa_1_COUT_010:71 0.755708637
72 fa_1_COUT_010:72 0.755708637
73 fa_1_COUT_010:73 0.755708637
74 fa_1_COUT_010:74 0.755708637
75 fa_1_COUT_010:75 1.16791335
76 fa_1_COUT_010:76 0.824409422
77 fa_1_COUT_010:77 0.824409422
78 fa_1_COUT_010:78 0.824409422
79 fa_1_COUT_010:79 0.824409422
80 fa_1_COUT_010:80 0.824409422
81 fa_1_COUT_010:81 0.824409422
82 fa_1_COUT_010:82 0.824409422
83 fa_1_COUT_010:83 0.824409422
84 fa_1_COUT_010:84 0.824409422
85 fa_1_COUT_010:85 0.824409422
86 fa_1_COUT_010:86 0.412204711
87 fa_1_COUT_010:87 0.755708637
88 fa_1_COUT_010:88 0.755708637
89 fa_1_COUT_010:89 0.755708637
90 fa_1_COUT_010:90 0.755708637
91 fa_1_COUT_010:91 0.755708637
92 fa_1_COUT_010:92 1.16791335
93 fa_1_COUT_010:93 0.824409422
94 fa_1_COUT_010:94 0.824409422
95 fa_1_COUT_010:95 0.824409422
96 fa_1_COUT_010:96 0.824409422
97 fa_1_COUT_010:97 0.824409422
98 fa_1_COUT_010:98 0.824409422
99 fa_1_COUT_010:99 0.824409422
100 fa_1_COUT_010:100 0.824409422
101 fa_1_COUT_010:101 0.824409422
102 fa_1_COUT_010:102 0.824409422
103 fa_1_COUT_010:103 0.412204711
104 fa_1_COUT_010:104 0.755708637
105 fa_1_COUT_010:105 0.755708637
106 fa_1_COUT_010:106 0.755708637
107 fa_1_COUT_010:107 0.755708637
108 fa_1_COUT_010:108 0.755708637
109 fa_1_COUT_010:109 1.16791335
110 fa_1_COUT_010:110 0.824409422
111 fa_1_COUT_010:111 0.824409422
112 fa_1_COUT_010:112 0.824409422
113 fa_1_COUT_010:113 0.824409422
114 fa_1_COUT_010:114 0.824409422
115 fa_1_COUT_010:115 0.824409422
116 fa_1_COUT_010:116 0.824409422
117 fa_1_COUT_010:117 0.824409422
118 fa_1_COUT_010:118 0.824409422
119 fa_1_COUT_010:119 0.824409422
120 fa_1_COUT_010:120 0.412204711
121 fa_1_COUT_010:121 0.755708637
122 fa_1_COUT_010:122 0.755708637
123 fa_1_COUT_010:123 0.755708637
124 fa_1_COUT_010:124 0.755708637
125 fa_1_COUT_010:125 0.755708637
126 fa_1_COUT_010:126 0.790059029
127 fa_1_COUT_010:127 0.824409422
128 fa_1_COUT_010:128 0.824409422
129 fa_1_COUT_010:129 0.824409422
130 fa_1_COUT_010:130 0.824409422
131 fa_1_COUT_010:131 0.824409422
132 fa_1_COUT_010:132 0.824409422
133 fa_1_COUT_010:133 0.824409422
134 fa_1_COUT_010:134 0.824409422
135 fa_1_COUT_010:135 0.824409422
136 fa_1_COUT_010:136 0.824409422
137 fa_1_COUT_010:137 0.412204711
*RES
1 u0:COUT fa_1_COUT_010:1 0
2 fa_1_COUT_010:1 fa_1_COUT_010:2 648.942718
3 fa_1_COUT_010:2 fa_1_COUT_010:3 648.942718
4 fa_1_COUT_010:3 fa_1_COUT_010:4 648.942718
5 fa_1_COUT_010:4 fa_1_COUT_010:5 648.942718
6 fa_1_COUT_010:5 fa_1_COUT_010:6 648.942718
7 fa_1_COUT_010:6 fa_1_COUT_010:7 648.942718
8 fa_1_COUT_010:7 fa_1_COUT_010:8 707.937511
9 fa_1_COUT_010:8 fa_1_COUT_010:9 707.937511
10 fa_1_COUT_010:9 fa_1_COUT_010:10 707.937511
11 fa_1_COUT_010:10 fa_1_COUT_010:11 707.937511
12 fa_1_COUT_010:11 fa_1_COUT_010:12 707.937511
13 fa_1_COUT_010:12 fa_1_COUT_010:13 707.937511
14 fa_1_COUT_010:13 fa_1_COUT_010:14 707.937511
15 fa_1_COUT_010:14 fa_1_COUT_010:15 707.937511
16 fa_1_COUT_010:15 fa_1_COUT_010:16 707.937511
17 fa_1_COUT_010:16 fa_1_COUT_010:17 707.937511
18 fa_1_COUT_010:17 fa_1_COUT_010:18 707.937511
19 fa_1_COUT_010:18 u1:B 0
20 fa_1_COUT_010:7 fa_1_COUT_010:19 648.942718
21 fa_1_COUT_010:19 fa_1_COUT_010:20 648.942718
22 fa_1_COUT_010:20 fa_1_COUT_010:21 648.942718
23 fa_1_COUT_010:21 fa_1_COUT_010:22 648.942718
24 fa_1_COUT_010:22 fa_1_COUT_010:23 648.942718
25 fa_1_COUT_010:23 fa_1_COUT_010:24 648.942718
26 fa_1_COUT_010:24 fa_1_COUT_010:25 707.937511
27 fa_1_COUT_010:25 fa_1_COUT_010:26 707.937511
28 fa_1_COUT_010:26 fa_1_COUT_010:27 707.937511
29 fa_1_COUT_010:27 fa_1_COUT_010:28 707.937511
30 fa_1_COUT_010:28 fa_1_COUT_010:29 707.937511
31 fa_1_COUT_010:29 fa_1_COUT_010:30 707.937511
32 fa_1_COUT_010:30 fa_1_COUT_010:31 707.937511
33 fa_1_COUT_010:31 fa_1_COUT_010:32 707.937511
34 fa_1_COUT_010:32 fa_1_COUT_010:33 707.937511
35 fa_1_COUT_010:33 fa_1_COUT_010:34 707.937511
36 fa_1_COUT_010:34 fa_1_COUT_010:35 707.937511
37 fa_1_COUT_010:35 u2:B 0
38 fa_1_COUT_010:24 fa_1_COUT_010:36 648.942718
39 fa_1_COUT_010:36 fa_1_COUT_010:37 648.942718
40 fa_1_COUT_010:37 fa_1_COUT_010:38 648.942718
41 fa_1_COUT_010:38 fa_1_COUT_010:39 648.942718
42 fa_1_COUT_010:39 fa_1_COUT_010:40 648.942718
43 fa_1_COUT_010:40 fa_1_COUT_010:41 648.942718
44 fa_1_COUT_010:41 fa_1_COUT_010:42 707.937511
45 fa_1_COUT_010:42 fa_1_COUT_010:43 707.937511
46 fa_1_COUT_010:43 fa_1_COUT_010:44 707.937511
47 fa_1_COUT_010:44 fa_1_COUT_010:45 707.937511
48 fa_1_COUT_010:45 fa_1_COUT_010:46 707.937511
49 fa_1_COUT_010:46 fa_1_COUT_010:47 707.937511
50 fa_1_COUT_010:47 fa_1_COUT_010:48 707.937511
51 fa_1_COUT_010:48 fa_1_COUT_010:49 707.937511
52 fa_1_COUT_010:49 fa_1_COUT_010:50 707.937511
53 fa_1_COUT_010:50 fa_1_COUT_010:51 707.937511
54 fa_1_COUT_010:51 fa_1_COUT_010:52 707.937511
55 fa_1_COUT_010:52 u3:B 0
56 fa_1_COUT_010:41 fa_1_COUT_010:53 648.942718
57 fa_1_COUT_010:53 fa_1_COUT_010:54 648.942718
58 fa_1_COUT_010:54 fa_1_COUT_010:55 648.942718
59 fa_1_COUT_010:55 fa_1_COUT_010:56 648.942718
60 fa_1_COUT_010:56 fa_1_COUT_010:57 648.942718
61 fa_1_COUT_010:57 fa_1_COUT_010:58 648.942718
62 fa_1_COUT_010:58 fa_1_COUT_010:59 707.937511
63 fa_1_COUT_010:59 fa_1_COUT_010:60 707.937511
64 fa_1_COUT_010:60 fa_1_COUT_010:61 707.937511
65 fa_1_COUT_010:61 fa_1_COUT_010:62 707.937511
66 fa_1_COUT_010:62 fa_1_COUT_010:63 707.937511
67 fa_1_COUT_010:63 fa_1_COUT_010:64 707.937511
68 fa_1_COUT_010:64 fa_1_COUT_010:65 707.937511
69 fa_1_COUT_010:65 fa_1_COUT_010:66 707.937511
70 fa_1_COUT_010:66 fa_1_COUT_010:67 707.937511
71 fa_1_COUT_010:67 fa_1_COUT_010:68 707.937511
72 fa_1_COUT_010:68 fa_1_COUT_010:69 707.937511
73 fa_1_COUT_010:69 u4:C 0
74 fa_1_COUT_010:58 fa_1_COUT_010:70 648.942718
75 fa_1_COUT_010:70 fa_1_COUT_010:71 648.942718
76 fa_1_COUT_010:71 fa_1_COUT_010:72 648.942718
77 fa_1_COUT_010:72 fa_1_COUT_010:73 648.942718
78 fa_1_COUT_010:73 fa_1_COUT_010:74 648.942718
79 fa_1_COUT_010:74 fa_1_COUT_010:75 648.942718
80 fa_1_COUT_010:75 fa_1_COUT_010:76 707.937511
81 fa_1_COUT_010:76 fa_1_COUT_010:77 707.937511
82 fa_1_COUT_010:77 fa_1_COUT_010:78 707.937511
83 fa_1_COUT_010:78 fa_1_COUT_010:79 707.937511
84 fa_1_COUT_010:79 fa_1_COUT_010:80 707.937511
85 fa_1_COUT_010:80 fa_1_COUT_010:81 707.937511
86 fa_1_COUT_010:81 fa_1_COUT_010:82 707.937511
87 fa_1_COUT_010:82 fa_1_COUT_010:83 707.937511
88 fa_1_COUT_010:83 fa_1_COUT_010:84 707.937511
89 fa_1_COUT_010:84 fa_1_COUT_010:85 707.937511
90 fa_1_COUT_010:85 fa_1_COUT_010:86 707.937511
91 fa_1_COUT_010:86 u5:A 0
92 fa_1_COUT_010:75 fa_1_COUT_010:87 648.942718
93 fa_1_COUT_010:87 fa_1_COUT_010:88 648.942718
94 fa_1_COUT_010:88 fa_1_COUT_010:89 648.942718
95 fa_1_COUT_010:89 fa_1_COUT_010:90 648.942718
96 fa_1_COUT_010:90 fa_1_COUT_010:91 648.942718
97 fa_1_COUT_010:91 fa_1_COUT_010:92 648.942718
98 fa_1_COUT_010:92 fa_1_COUT_010:93 707.937511
99 fa_1_COUT_010:93 fa_1_COUT_010:94 707.937511
100 fa_1_COUT_010:94 fa_1_COUT_010:95 707.937511
101 fa_1_COUT_010:95 fa_1_COUT_010:96 707.937511
102 fa_1_COUT_010:96 fa_1_COUT_010:97 707.937511
103 fa_1_COUT_010:97 fa_1_COUT_010:98 707.937511
104 fa_1_COUT_010:98 fa_1_COUT_010:99 707.937511
105 fa_1_COUT_010:99 fa_1_COUT_010:100 707.937511
106 fa_1_COUT_010:100 fa_1_COUT_010:101 707.937511
107 fa_1_COUT_010:101 fa_1_COUT_010:102 707.937511
108 fa_1_COUT_010:102 fa_1_COUT_010:103 707.937511
109 fa_1_COUT_010:103 u6:A 0
110 fa_1_COUT_010:92 fa_1_COUT_010:104 648.942718
111 fa_1_COUT_010:104 fa_1_COUT_010:105 648.942718
112 fa_1_COUT_010:105 fa_1_COUT_010:106 648.942718
113 fa_1_COUT_010:106 fa_1_COUT_010:107 648.942718
114 fa_1_COUT_010:107 fa_1_COUT_010:108 648.942718
115 fa_1_COUT_010:108 fa_1_COUT_010:109 648.942718
116 fa_1_COUT_010:109 fa_1_COUT_010:110 707.937511
117 fa_1_COUT_010:110 fa_1_COUT_010:111 707.937511
118 fa_1_COUT_010:111 fa_1_COUT_010:112 707.937511
119 fa_1_COUT_010:112 fa_1_COUT_010:113 707.937511
120 fa_1_COUT_010:113 fa_1_COUT_010:114 707.937511
121 fa_1_COUT_010:114 fa_1_COUT_010:115 707.937511
122 fa_1_COUT_010:115 fa_1_COUT_010:116 707.937511
123 fa_1_COUT_010:116 fa_1_COUT_010:117 707.937511
124 fa_1_COUT_010:117 fa_1_COUT_010:118 707.937511
125 fa_1_COUT_010:118 fa_1_COUT_010:119 707.937511
126 fa_1_COUT_010:119 fa_1_COUT_010:120 707.937511
127 fa_1_COUT_010:120 u7:B 0
128 fa_1_COUT_010:109 fa_1_COUT_010:121 648.942718
129 fa_1_COUT_010:121 fa_1_COUT_010:122 648.942718
130 fa_1_COUT_010:122 fa_1_COUT_010:123 648.942718
131 fa_1_COUT_010:123 fa_1_COUT_010:124 648.942718
132 fa_1_COUT_010:124 fa_1_COUT_010:125 648.942718
133 fa_1_COUT_010:125 fa_1_COUT_010:126 648.942718
134 fa_1_COUT_010:126 fa_1_COUT_010:127 707.937511
135 fa_1_COUT_010:127 fa_1_COUT_010:128 707.937511
136 fa_1_COUT_010:128 fa_1_COUT_010:129 707.937511
137 fa_1_COUT_010:129 fa_1_COUT_010:130 707.937511
138 fa_1_COUT_010:130 fa_1_COUT_010:131 707.937511
139 fa_1_COUT_010:131 fa_1_COUT_010:132 707.937511
140 fa_1_COUT_010:132 fa_1_COUT_010:133 707.937511
141 fa_1_COUT_010:133 fa_1_COUT_010:134 707.937511
142 fa_1_COUT_010:134 fa_1_COUT_010:135 707.937511
143 fa_1_COUT_010:135 fa_1_COUT_010:136 707.937511
144 fa_1_COUT_010:136 fa_1_COUT_010:137 707.937511
145 fa_1_COUT_010:137 u8:A 0
*END
