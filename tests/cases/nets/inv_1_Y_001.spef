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

*D_NET inv_1_Y_001 108.423354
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
1 inv_1_Y_001:1 0.376469979
2 inv_1_Y_001:2 0.752939958
3 inv_1_Y_001:3 0.752939958
4 inv_1_Y_001:4 0.752939958
5 inv_1_Y_001:5 0.752939958
6 inv_1_Y_001:6 0.752939958
7 inv_1_Y_001:7 0.752939958
8 inv_1_Y_001:8 0.752939958
9 inv_1_Y_001:9 0.752939958
10 inv_1_Y_001:10 0.752939958
11 inv_1_Y_001:11 0.752939958
12 inv_1_Y_001:12 0.752939958
13 inv_1_Y_001:13 0.752939958
14 inv_1_Y_001:14 0.752939958
15 inv_1_Y_001:15 0.752939958
16 inv_1_Y_001:16 0.752939958
17 inv_1_Y_001:17 0.752939958
18 inv_1_Y_001:18 0.752939958
19 inv_1_Y_001:19 0.752939958
20 inv_1_Y_001:20 0.752939958
21 inv_1_Y_001:21 0.752939958
22 inv_1_Y_001:22 0.752939958
23 inv_1_Y_001:23 0.752939958
24 inv_1_Y_001:24 0.752939958
25 inv_1_Y_001:25 0.752939958
26 inv_1_Y_001:26 0.752939958
27 inv_1_Y_001:27 0.752939958
28 inv_1_Y_001:28 0.752939958
29 inv_1_Y_001:29 0.752939958
30 inv_1_Y_001:30 0.752939958
31 inv_1_Y_001:31 0.752939958
32 inv_1_Y_001:32 0.752939958
33 inv_1_Y_001:33 0.752939958
34 inv_1_Y_001:34 0.752939958
35 inv_1_Y_001:35 0.752939958
36 inv_1_Y_001:36 0.752939958
37 inv_1_Y_001:37 0.752939958
38 inv_1_Y_001:38 0.752939958
39 inv_1_Y_001:39 0.752939958
40 inv_1_Y_001:40 0.752939958
41 inv_1_Y_001:41 0.752939958
42 inv_1_Y_001:42 0.752939958
43 inv_1_Y_001:43 0.752939958
44 inv_1_Y_001:44 0.752939958
45 inv_1_Y_001:45 0.752939958
46 inv_1_Y_001:46 0.752939958
47 inv_1_Y_001:47 0.752939958
48 inv_1_Y_001:48 0.752939958
49 inv_1_Y_001:49 0.752939958
50 inv_1_Y_001:50 0.752939958
51 inv_1_Y_001:51 0.752939958
52 inv_1_Y_001:52 0.752939958
53 inv_1_Y_001:53 0.752939958
54 inv_1_Y_001:54 0.752939958
55 inv_1_Y_001:55 0.752939958
56 inv_1_Y_001:56 0.752939958
57 inv_1_Y_001:57 0.752939958
58 inv_1_Y_001:58 0.752939958
59 inv_1_Y_001:59 0.752939958
60 inv_1_Y_001:60 0.752939958
61 inv_1_Y_001:61 0.752939958
62 inv_1_Y_001:62 0.752939958
63 inv_1_Y_001:63 0.752939958
64 inv_1_Y_001:64 0.752939958
65 inv_1_Y_001:65 0.752939958
66 inv_1_Y_001:66 0.752939958
67 inv_1_Y_001:67 0.752939958
68 inv_1_Y_001:68 0.752939958
69 inv_1_Y_001:69 0.752939958
70 inv_1_Y_001:70 0.752939958
71 inv_1_Y_001:71 0.752939958
72 inv_1_Y_001:72 0.752939958
73 inv_1_Y_001:73 0.752939958
74 inv_1_Y_001:74 0.752939958
75 inv_1_Y_001:75 0.752939958
76 inv_1_Y_001:76 0.752939958
77 inv_1_Y_001:77 0.752939958
78 inv_1_Y_001:78 0.752939958
79 inv_1_Y_001:79 0.752939958
80 inv_1_Y_001:80 0.752939958
81 inv_1_Y_001:81 0.752939958
82 inv_1_Y_001:82 0.752939958
83 inv_1_Y_001:83 0.752939958
84 inv_1_Y_001:84 0.752939958
85 inv_1_Y_001:85 0.752939958
86 inv_1_Y_001:86 0.752939958
87 inv_1_Y_001:87 0.752939958
88 inv_1_Y_001:88 0.752939958
89 inv_1_Y_001:89 0.752939958
90 inv_1_Y_001:90 0.752939958
91 inv_1_Y_001:91 0.752939958
92 inv_1_Y_001:92 0.752939958
93 inv_1_Y_001:93 0.752939958
94 inv_1_Y_001:94 0.752939958
95 inv_1_Y_001:95 0.752939958
96 inv_1_Y_001:96 0.752939958
97 inv_1_Y_001:97 0.752939958
98 inv_1_Y_001:98 0.752939958
99 inv_1_Y_001:99 0.752939958
100 inv_1_Y_001:100 0.752939958
101 inv_1_Y_001:101 0.752939958
102 inv_1_Y_001:102 0.752939958
103 inv_1_Y_001:103 0.752939958
104 inv_1_Y_001:104 0.752939958
105 inv_1_Y_001:105 0.752939958
106 inv_1_Y_001:106 0.752939958
107 inv_1_Y_001:107 0.752939958
108 inv_1_Y_001:108 0.752939958
109 inv_1_Y_001:109 0.752939958
110 inv_1_Y_001:110 0.752939958
111 inv_1_Y_001:111 0.752939958
112 inv_1_Y_001:112 0.752939958
113 inv_1_Y_001:113 0.752939958
114 inv_1_Y_001:114 0.752939958
115 inv_1_Y_001:115 0.752939958
116 inv_1_Y_001:116 0.752939958
117 inv_1_Y_001:117 0.752939958
118 inv_1_Y_001:118 0.752939958
119 inv_1_Y_001:119 0.752939958
120 inv_1_Y_001:120 0.752939958
121 inv_1_Y_001:121 0.752939958
122 inv_1_Y_001:122 0.752939958
123 inv_1_Y_001:123 0.752939958
124 inv_1_Y_001:124 0.752939958
125 inv_1_Y_001:125 0.752939958
126 inv_1_Y_001:126 0.752939958
127 inv_1_Y_001:127 0.752939958
128 inv_1_Y_001:128 0.752939958
129 inv_1_Y_001:129 0.752939958
130 inv_1_Y_001:130 0.752939958
131 inv_1_Y_001:131 0.752939958
132 inv_1_Y_001:132 0.752939958
133 inv_1_Y_001:133 0.752939958
134 inv_1_Y_001:134 0.752939958
135 inv_1_Y_001:135 0.752939958
136 inv_1_Y_001:136 0.752939958
137 inv_1_Y_001:137 0.752939958
138 inv_1_Y_001:138 0.752939958
139 inv_1_Y_001:139 0.752939958
140 inv_1_Y_001:140 0.752939958
141 inv_1_Y_001:141 0.752939958
142 inv_1_Y_001:142 0.752939958
143 inv_1_Y_001:143 0.752939958
144 inv_1_Y_001:144 0.752939958
145 inv_1_Y_001:145 0.376469979
*RES
1 u0:Y inv_1_Y_001:1 0
2 inv_1_Y_001:1 inv_1_Y_001:2 8.63099875
3 inv_1_Y_001:2 inv_1_Y_001:3 8.63099875
4 inv_1_Y_001:3 inv_1_Y_001:4 8.63099875
5 inv_1_Y_001:4 inv_1_Y_001:5 8.63099875
6 inv_1_Y_001:5 inv_1_Y_001:6 8.63099875
7 inv_1_Y_001:6 inv_1_Y_001:7 8.63099875
8 inv_1_Y_001:7 inv_1_Y_001:8 8.63099875
9 inv_1_Y_001:8 inv_1_Y_001:9 8.63099875
10 inv_1_Y_001:9 inv_1_Y_001:10 8.63099875
11 inv_1_Y_001:10 inv_1_Y_001:11 8.63099875
12 inv_1_Y_001:11 inv_1_Y_001:12 8.63099875
13 inv_1_Y_001:12 inv_1_Y_001:13 8.63099875
14 inv_1_Y_001:13 inv_1_Y_001:14 8.63099875
15 inv_1_Y_001:14 inv_1_Y_001:15 8.63099875
16 inv_1_Y_001:15 inv_1_Y_001:16 8.63099875
17 inv_1_Y_001:16 inv_1_Y_001:17 8.63099875
18 inv_1_Y_001:17 inv_1_Y_001:18 8.63099875
19 inv_1_Y_001:18 inv_1_Y_001:19 8.63099875
20 inv_1_Y_001:19 u1:A 0
21 inv_1_Y_001:19 inv_1_Y_001:20 8.63099875
22 inv_1_Y_001:20 inv_1_Y_001:21 8.63099875
23 inv_1_Y_001:21 inv_1_Y_001:22 8.63099875
24 inv_1_Y_001:22 inv_1_Y_001:23 8.63099875
25 inv_1_Y_001:23 inv_1_Y_001:24 8.63099875
26 inv_1_Y_001:24 inv_1_Y_001:25 8.63099875
27 inv_1_Y_001:25 inv_1_Y_001:26 8.63099875
28 inv_1_Y_001:26 inv_1_Y_001:27 8.63099875
29 inv_1_Y_001:27 inv_1_Y_001:28 8.63099875
30 inv_1_Y_001:28 inv_1_Y_001:29 8.63099875
31 inv_1_Y_001:29 inv_1_Y_001:30 8.63099875
32 inv_1_Y_001:30 inv_1_Y_001:31 8.63099875
33 inv_1_Y_001:31 inv_1_Y_001:32 8.63099875
34 inv_1_Y_001:32 inv_1_Y_001:33 8.63099875
35 inv_1_Y_001:33 inv_1_Y_001:34 8.63099875
36 inv_1_Y_001:34 inv_1_Y_001:35 8.63099875
37 inv_1_Y_001:35 inv_1_Y_001:36 8.63099875
38 inv_1_Y_001:36 inv_1_Y_001:37 8.63099875
39 inv_1_Y_001:37 u2:B 0
40 inv_1_Y_001:37 inv_1_Y_001:38 8.63099875
41 inv_1_Y_001:38 inv_1_Y_001:39 8.63099875
42 inv_1_Y_001:39 inv_1_Y_001:40 8.63099875
43 inv_1_Y_001:40 inv_1_Y_001:41 8.63099875
44 inv_1_Y_001:41 inv_1_Y_001:42 8.63099875
45 inv_1_Y_001:42 inv_1_Y_001:43 8.63099875
46 inv_1_Y_001:43 inv_1_Y_001:44 8.63099875
47 inv_1_Y_001:44 inv_1_Y_001:45 8.63099875
48 inv_1_Y_001:45 inv_1_Y_001:46 8.63099875
49 inv_1_Y_001:46 inv_1_Y_001:47 8.63099875
50 inv_1_Y_001:47 inv_1_Y_001:48 8.63099875
51 inv_1_Y_001:48 inv_1_Y_001:49 8.63099875
52 inv_1_Y_001:49 inv_1_Y_001:50 8.63099875
53 inv_1_Y_001:50 inv_1_Y_001:51 8.63099875
54 inv_1_Y_001:51 inv_1_Y_001:52 8.63099875
55 inv_1_Y_001:52 inv_1_Y_001:53 8.63099875
56 inv_1_Y_001:53 inv_1_Y_001:54 8.63099875
57 inv_1_Y_001:54 inv_1_Y_001:55 8.63099875
58 inv_1_Y_001:55 u3:A 0
59 inv_1_Y_001:55 inv_1_Y_001:56 8.63099875
60 inv_1_Y_001:56 inv_1_Y_001:57 8.63099875
61 inv_1_Y_001:57 inv_1_Y_001:58 8.63099875
62 inv_1_Y_001:58 inv_1_Y_001:59 8.63099875
63 inv_1_Y_001:59 inv_1_Y_001:60 8.63099875
64 inv_1_Y_001:60 inv_1_Y_001:61 8.63099875
65 inv_1_Y_001:61 inv_1_Y_001:62 8.63099875
66 inv_1_Y_001:62 inv_1_Y_001:63 8.63099875
67 inv_1_Y_001:63 inv_1_Y_001:64 8.63099875
68 inv_1_Y_001:64 inv_1_Y_001:65 8.63099875
69 inv_1_Y_001:65 inv_1_Y_001:66 8.63099875
70 inv_1_Y_001:66 inv_1_Y_001:67 8.63099875
71 inv_1_Y_001:67 inv_1_Y_001:68 8.63099875
72 inv_1_Y_001:68 inv_1_Y_001:69 8.63099875
73 inv_1_Y_001:69 inv_1_Y_001:70 8.63099875
74 inv_1_Y_001:70 inv_1_Y_001:71 8.63099875
75 inv_1_Y_001:71 inv_1_Y_001:72 8.63099875
76 inv_1_Y_001:72 inv_1_Y_001:73 8.63099875
77 inv_1_Y_001:73 u4:A 0
78 inv_1_Y_001:73 inv_1_Y_001:74 8.63099875
79 inv_1_Y_001:74 inv_1_Y_001:75 8.63099875
80 inv_1_Y_001:75 inv_1_Y_001:76 8.63099875
81 inv_1_Y_001:76 inv_1_Y_001:77 8.63099875
82 inv_1_Y_001:77 inv_1_Y_001:78 8.63099875
83 inv_1_Y_001:78 inv_1_Y_001:79 8.63099875
84 inv_1_Y_001:79 inv_1_Y_001:80 8.63099875
85 inv_1_Y_001:80 inv_1_Y_001:81 8.63099875
86 inv_1_Y_001:81 inv_1_Y_001:82 8.63099875
87 inv_1_Y_001:82 inv_1_Y_001:83 8.63099875
88 inv_1_Y_001:83 inv_1_Y_001:84 8.63099875
89 inv_1_Y_001:84 inv_1_Y_001:85 8.63099875
90 inv_1_Y_001:85 inv_1_Y_001:86 8.63099875
91 inv_1_Y_001:86 inv_1_Y_001:87 8.63099875
92 inv_1_Y_001:87 inv_1_Y_001:88 8.63099875
93 inv_1_Y_001:88 inv_1_Y_001:89 8.63099875
94 inv_1_Y_001:89 inv_1_Y_001:90 8.63099875
95 inv_1_Y_001:90 inv_1_Y_001:91 8.63099875
96 inv_1_Y_001:91 u5:B 0
97 inv_1_Y_001:91 inv_1_Y_001:92 8.63099875
98 inv_1_Y_001:92 inv_1_Y_001:93 8.63099875
99 inv_1_Y_001:93 inv_1_Y_001:94 8.63099875
100 inv_1_Y_001:94 inv_1_Y_001:95 8.63099875
101 inv_1_Y_001:95 inv_1_Y_001:96 8.63099875
102 inv_1_Y_001:96 inv_1_Y_001:97 8.63099875
103 inv_1_Y_001:97 inv_1_Y_001:98 8.63099875
104 inv_1_Y_001:98 inv_1_Y_001:99 8.63099875
105 inv_1_Y_001:99 inv_1_Y_001:100 8.63099875
106 inv_1_Y_001:100 inv_1_Y_001:101 8.63099875
107 inv_1_Y_001:101 inv_1_Y_001:102 8.63099875
108 inv_1_Y_001:102 inv_1_Y_001:103 8.63099875
109 inv_1_Y_001:103 inv_1_Y_001:104 8.63099875
110 inv_1_Y_001:104 inv_1_Y_001:105 8.63099875
111 inv_1_Y_001:105 inv_1_Y_001:106 8.63099875
112 inv_1_Y_001:106 inv_1_Y_001:107 8.63099875
113 inv_1_Y_001:107 inv_1_Y_001:108 8.63099875
114 inv_1_Y_001:108 inv_1_Y_001:109 8.63099875
115 inv_1_Y_001:109 u6:B 0
116 inv_1_Y_001:109 inv_1_Y_001:110 8.63099875
117 inv_1_Y_001:110 inv_1_Y_001:111 8.63099875
118 inv_1_Y_001:111 inv_1_Y_001:112 8.63099875
119 inv_1_Y_001:112 inv_1_Y_001:113 8.63099875
120 inv_1_Y_001:113 inv_1_Y_001:114 8.63099875
121 inv_1_Y_001:114 inv_1_Y_001:115 8.63099875
122 inv_1_Y_001:115 inv_1_Y_001:116 8.63099875
123 inv_1_Y_001:116 inv_1_Y_001:117 8.63099875
124 inv_1_Y_001:117 inv_1_Y_001:118 8.63099875
125 inv_1_Y_001:118 inv_1_Y_001:119 8.63099875
126 inv_1_Y_001:119 inv_1_Y_001:120 8.63099875
127 inv_1_Y_001:120 inv_1_Y_001:121 8.63099875
128 inv_1_Y_001:121 inv_1_Y_001:122 8.63099875
129 inv_1_Y_001:122 inv_1_Y_001:123 8.63099875
130 inv_1_Y_001:123 inv_1_Y_001:124 8.63099875
131 inv_1_Y_001:124 inv_1_Y_001:125 8.63099875
132 inv_1_Y_001:125 inv_1_Y_001:126 8.63099875
133 inv_1_Y_001:126 inv_1_Y_001:127 8.63099875
134 inv_1_Y_001:127 u7:B 0
135 inv_1_Y_001:127 inv_1_Y_001:128 8.63099875
136 inv_1_Y_001:128 inv_1_Y_001:129 8.63099875
137 inv_1_Y_001:129 inv_1_Y_001:130 8.63099875
138 inv_1_Y_001:130 inv_1_Y_001:131 8.63099875
139 inv_1_Y_001:131 inv_1_Y_001:132 8.63099875
140 inv_1_Y_001:132 inv_1_Y_001:133 8.63099875
141 inv_1_Y_001:133 inv_1_Y_001:134 8.63099875
142 inv_1_Y_001:134 inv_1_Y_001:135 8.63099875
143 inv_1_Y_001:135 inv_1_Y_001:136 8.63099875
144 inv_1_Y_001:136 inv_1_Y_001:137 8.63099875
145 inv_1_Y_001:137 inv_1_Y_001:138 8.63099875
146 inv_1_Y_001:138 inv_1_Y_001:139 8.63099875
147 inv_1_Y_001:139 inv_1_Y_001:140 8.63099875
148 inv_1_Y_001:140 inv_1_Y_001:141 8.63099875
149 inv_1_Y_001:141 inv_1_Y_001:142 8.63099875
150 inv_1_Y_001:142 inv_1_Y_001:143 8.63099875
151 inv_1_Y_001:143 inv_1_Y_001:144 8.63099875
152 inv_1_Y_001:144 inv_1_Y_001:145 8.63099875
153 inv_1_Y_001:145 u8:A 0
*END
