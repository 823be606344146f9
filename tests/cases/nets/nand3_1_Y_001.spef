// Written by abceff nets -seed 1
// Case net nand3_1_Y_001: nand3_1 Y driving a star of fanout 1 in met2
*SPEF "IEEE 1481-1998"
*DESIGN "nand3_1_Y_001"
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

*D_NET nand3_1_Y_001 118.136736
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand3_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 nand3_1_Y_001:1 0.388607685
2 nand3_1_Y_001:2 0.777215369
3 nand3_1_Y_001:3 0.777215369
4 nand3_1_Y_001:4 0.777215369
5 nand3_1_Y_001:5 0.777215369
6 nand3_1_Y_001:6 0.777215369
7 nand3_1_Y_001:7 0.777215369
8 nand3_1_Y_001:8 0.777215369
9 nand3_1_Y_001:9 0.777215369
10 nand3_1_Y_001:10 0.777215369
11 nand3_1_Y_001:11 0.777215369
12 nand3_1_Y_001:12 0.777215369
13 nand3_1_Y_001:13 0.777215369
14 nand3_1_Y_001:14 0.777215369
15 nand3_1_Y_001:15 0.777215369
16 nand3_1_Y_001:16 0.777215369
17 nand3_1_Y_001:17 0.777215369
18 nand3_1_Y_001:18 0.777215369
19 nand3_1_Y_001:19 0.777215369
20 nand3_1_Y_001:20 0.777215369
21 nand3_1_Y_001:21 0.777215369
22 nand3_1_Y_001:22 0.777215369
23 nand3_1_Y_001:23 0.777215369
24 nand3_1_Y_001:24 0.777215369
25 nand3_1_Y_001:25 0.777215369
26 nand3_1_Y_001:26 0.777215369
27 nand3_1_Y_001:27 0.777215369
28 nand3_1_Y_001:28 0.777215369
29 nand3_1_Y_001:29 0.777215369
30 nand3_1_Y_001:30 0.777215369
31 nand3_1_Y_001:31 0.777215369
32 nand3_1_Y_001:32 0.777215369
33 nand3_1_Y_001:33 0.777215369
34 nand3_1_Y_001:34 0.777215369
35 nand3_1_Y_001:35 0.777215369
36 nand3_1_Y_001:36 0.777215369
37 nand3_1_Y_001:37 0.777215369
38 nand3_1_Y_001:38 0.777215369
39 nand3_1_Y_001:39 0.777215369
40 nand3_1_Y_001:40 0.777215369
41 nand3_1_Y_001:41 0.777215369
42 nand3_1_Y_001:42 0.777215369
43 nand3_1_Y_001:43 0.777215369
44 nand3_1_Y_001:44 0.777215369
45 nand3_1_Y_001:45 0.777215369
46 nand3_1_Y_001:46 0.777215369
47 nand3_1_Y_001:47 0.777215369
48 nand3_1_Y_001:48 0.777215369
49 nand3_1_Y_001:49 0.777215369
50 nand3_1_Y_001:50 0.777215369
51 nand3_1_Y_001:51 0.777215369
52 nand3_1_Y_001:52 0.777215369
53 nand3_1_Y_001:53 0.777215369
54 nand3_1_Y_001:54 0.777215369
55 nand3_1_Y_001:55 0.777215369
56 nand3_1_Y_001:56 0.777215369
57 nand3_1_Y_001:57 0.777215369
58 nand3_1_Y_001:58 0.777215369
59 nand3_1_Y_001:59 0.777215369
60 nand3_1_Y_001:60 0.777215369
61 nand3_1_Y_001:61 0.777215369
62 nand3_1_Y_001:62 0.777215369
63 nand3_1_Y_001:63 0.777215369
64 nand3_1_Y_001:64 0.777215369
65 nand3_1_Y_001:65 0.777215369
66 nand3_1_Y_001:66 0.777215369
67 nand3_1_Y_001:67 0.777215369
68 nand3_1_Y_001:68 0.777215369
69 nand3_1_Y_001:69 0.777215369
70 nand3_1_Y_001:70 0.777215369
71 nand3_1_Y_001:71 0.777215369
72 nand3_1_Y_001:72 0.777215369
73 nand3_1_Y_001:73 0.777215369
74 nand3_1_Y_001:74 0.777215369
75 nand3_1_Y_001:75 0.777215369
76 nand3_1_Y_001:76 0.777215369
77 nand3_1_Y_001:77 0.777215369
78 nand3_1_Y_001:78 0.777215369
79 nand3_1_Y_001:79 0.777215369
80 nand3_1_Y_001:80 0.777215369
81 nand3_1_Y_001:81 0.777215369
82 nand3_1_Y_001:82 0.777215369
83 nand3_1_Y_001:83 0.777215369
84 nand3_1_Y_001:84 0.777215369
85 nand3_1_Y_001:85 0.777215369
86 nand3_1_Y_001:86 0.777215369
87 nand3_1_Y_001:87 0.777215369
88 nand3_1_Y_001:88 0.777215369
89 nand3_1_Y_001:89 0.777215369
90 nand3_1_Y_001:90 0.777215369
91 nand3_1_Y_001:91 0.777215369
92 nand3_1_Y_001:92 0.777215369
93 nand3_1_Y_001:93 0.777215369
94 nand3_1_Y_001:94 0.777215369
95 nand3_1_Y_001:95 0.777215369
96 nand3_1_Y_001:96 0.777215369
97 nand3_1_Y_001:97 0.777215369
98 nand3_1_Y_001:98 0.777215369
99 nand3_1_Y_001:99 0.777215369
100 nand3_1_Y_001:100 0.777215369
101 nand3_1_Y_001:101 0.777215369
102 nand3_1_Y_001:102 0.777215369
103 nand3_1_Y_001:103 0.777215369
104 nand3_1_Y_001:104 0.777215369
105 nand3_1_Y_001:105 0.777215369
106 nand3_1_Y_001:106 0.777215369
107 nand3_1_Y_001:107 0.777215369
108 nand3_1_Y_001:108 0.777215369
109 nand3_1_Y_001:109 0.777215369
110 nand3_1_Y_001:110 0.777215369
111 nand3_1_Y_001:111 0.777215369
112 nand3_1_Y_001:112 0.777215369
113 nand3_1_Y_001:113 0.777215369
114 nand3_1_Y_001:114 0.777215369
115 nand3_1_Y_001:115 0.777215369
116 nand3_1_Y_001:116 0.777215369
117 nand3_1_Y_001:117 0.777215369
118 nand3_1_Y_001:118 0.777215369
119 nand3_1_Y_001:119 0.777215369
120 nand3_1_Y_001:120 0.777215369
121 nand3_1_Y_001:121 0.777215369
122 nand3_1_Y_001:122 0.777215369
123 nand3_1_Y_001:123 0.777215369
124 nand3_1_Y_001:124 0.777215369
125 nand3_1_Y_001:125 0.777215369
126 nand3_1_Y_001:126 0.777215369
127 nand3_1_Y_001:127 0.777215369
128 nand3_1_Y_001:128 0.777215369
129 nand3_1_Y_001:129 0.777215369
130 nand3_1_Y_001:130 0.777215369
131 nand3_1_Y_001:131 0.777215369
132 nand3_1_Y_001:132 0.777215369
133 nand3_1_Y_001:133 0.777215369
134 nand3_1_Y_001:134 0.777215369
135 nand3_1_Y_001:135 0.777215369
136 nand3_1_Y_001:136 0.777215369
137 nand3_1_Y_001:137 0.777215369
138 nand3_1_Y_001:138 0.777215369
139 nand3_1_Y_001:139 0.777215369
140 nand3_1_Y_001:140 0.777215369
141 nand3_1_Y_001:141 0.777215369
142 nand3_1_Y_001:142 0.777215369
143 nand3_1_Y_001:143 0.777215369
144 nand3_1_Y_001:144 0.777215369
145 nand3_1_Y_001:145 0.777215369
146 nand3_1_Y_001:146 0.777215369
147 nand3_1_Y_001:147 0.777215369
148 nand3_1_Y_001:148 0.777215369
149 nand3_1_Y_001:149 0.777215369
150 nand3_1_Y_001:150 0.777215369
151 nand3_1_Y_001:151 0.777215369
152 nand3_1_Y_001:152 0.777215369
153 nand3_1_Y_001:153 0.388607685
*RES
1 u0:Y nand3_1_Y_001:1 0
2 nand3_1_Y_001:1 nand3_1_Y_001:2 8.90926934
3 nand3_1_Y_001:2 nand3_1_Y_001:3 8.90926934
4 nand3_1_Y_001:3 nand3_1_Y_001:4 8.90926934
5 nand3_1_Y_001:4 nand3_1_Y_001:5 8.90926934
6 nand3_1_Y_001:5 nand3_1_Y_001:6 8.90926934
7 nand3_1_Y_001:6 nand3_1_Y_001:7 8.90926934
8 nand3_1_Y_001:7 nand3_1_Y_001:8 8.90926934
9 nand3_1_Y_001:8 nand3_1_Y_001:9 8.90926934
10 nand3_1_Y_001:9 nand3_1_Y_001:10 8.90926934
11 nand3_1_Y_001:10 nand3_1_Y_001:11 8.90926934
12 nand3_1_Y_001:11 nand3_1_Y_001:12 8.90926934
13 nand3_1_Y_001:12 nand3_1_Y_001:13 8.90926934
14 nand3_1_Y_001:13 nand3_1_Y_001:14 8.90926934
15 nand3_1_Y_001:14 nand3_1_Y_001:15 8.90926934
16 nand3_1_Y_001:15 nand3_1_Y_001:16 8.90926934
17 nand3_1_Y_001:16 nand3_1_Y_001:17 8.90926934
18 nand3_1_Y_001:17 nand3_1_Y_001:18 8.90926934
19 nand3_1_Y_001:18 nand3_1_Y_001:19 8.90926934
20 nand3_1_Y_001:19 nand3_1_Y_001:20 8.90926934
21 nand3_1_Y_001:20 nand3_1_Y_001:21 8.90926934
22 nand3_1_Y_001:21 nand3_1_Y_001:22 8.90926934
23 nand3_1_Y_001:22 nand3_1_Y_001:23 8.90926934
24 nand3_1_Y_001:23 nand3_1_Y_001:24 8.90926934
25 nand3_1_Y_001:24 nand3_1_Y_001:25 8.90926934
26 nand3_1_Y_001:25 nand3_1_Y_001:26 8.90926934
27 nand3_1_Y_001:26 nand3_1_Y_001:27 8.90926934
28 nand3_1_Y_001:27 nand3_1_Y_001:28 8.90926934
29 nand3_1_Y_001:28 nand3_1_Y_001:29 8.90926934
30 nand3_1_Y_001:29 nand3_1_Y_001:30 8.90926934
31 nand3_1_Y_001:30 nand3_1_Y_001:31 8.90926934
32 nand3_1_Y_001:31 nand3_1_Y_001:32 8.90926934
33 nand3_1_Y_001:32 nand3_1_Y_001:33 8.90926934
34 nand3_1_Y_001:33 nand3_1_Y_001:34 8.90926934
35 nand3_1_Y_001:34 nand3_1_Y_001:35 8.90926934
36 nand3_1_Y_001:35 nand3_1_Y_001:36 8.90926934
37 nand3_1_Y_001:36 nand3_1_Y_001:37 8.90926934
38 nand3_1_Y_001:37 nand3_1_Y_001:38 8.90926934
39 nand3_1_Y_001:38 nand3_1_Y_001:39 8.90926934
40 nand3_1_Y_001:39 nand3_1_Y_001:40 8.90926934
41 nand3_1_Y_001:40 nand3_1_Y_001:41 8.90926934
42 nand3_1_Y_001:41 nand3_1_Y_001:42 8.90926934
43 nand3_1_Y_001:42 nand3_1_Y_001:43 8.90926934
44 nand3_1_Y_001:43 nand3_1_Y_001:44 8.90926934
45 nand3_1_Y_001:44 nand3_1_Y_001:45 8.90926934
46 nand3_1_Y_001:45 nand3_1_Y_001:46 8.90926934
47 nand3_1_Y_001:46 nand3_1_Y_001:47 8.90926934
48 nand3_1_Y_001:47 nand3_1_Y_001:48 8.90926934
49 nand3_1_Y_001:48 nand3_1_Y_001:49 8.90926934
50 nand3_1_Y_001:49 nand3_1_Y_001:50 8.90926934
51 nand3_1_Y_001:50 nand3_1_Y_001:51 8.90926934
52 nand3_1_Y_001:51 nand3_1_Y_001:52 8.90926934
53 nand3_1_Y_001:52 nand3_1_Y_001:53 8.90926934
54 nand3_1_Y_001:53 nand3_1_Y_001:54 8.90926934
55 nand3_1_Y_001:54 nand3_1_Y_001:55 8.90926934
56 nand3_1_Y_001:55 nand3_1_Y_001:56 8.90926934
57 nand3_1_Y_001:56 nand3_1_Y_001:57 8.90926934
58 nand3_1_Y_001:57 nand3_1_Y_001:58 8.90926934
59 nand3_1_Y_001:58 nand3_1_Y_001:59 8.90926934
60 nand3_1_Y_001:59 nand3_1_Y_001:60 8.90926934
61 nand3_1_Y_001:60 nand3_1_Y_001:61 8.90926934
62 nand3_1_Y_001:61 nand3_1_Y_001:62 8.90926934
63 nand3_1_Y_001:62 nand3_1_Y_001:63 8.90926934
64 nand3_1_Y_001:63 nand3_1_Y_001:64 8.90926934
65 nand3_1_Y_001:64 nand3_1_Y_001:65 8.90926934
66 nand3_1_Y_001:65 nand3_1_Y_001:66 8.90926934
67 nand3_1_Y_001:66 nand3_1_Y_001:67 8.90926934
68 nand3_1_Y_001:67 nand3_1_Y_001:68 8.90926934
69 nand3_1_Y_001:68 nand3_1_Y_001:69 8.90926934
70 nand3_1_Y_001:69 nand3_1_Y_001:70 8.90926934
71 nand3_1_Y_001:70 nand3_1_Y_001:71 8.90926934
72 nand3_1_Y_001:71 nand3_1_Y_001:72 8.90926934
73 nand3_1_Y_001:72 nand3_1_Y_001:73 8.90926934
74 nand3_1_Y_001:73 nand3_1_Y_001:74 8.90926934
75 nand3_1_Y_001:74 nand3_1_Y_001:75 8.90926934
76 nand3_1_Y_001:75 nand3_1_Y_001:76 8.90926934
77 nand3_1_Y_001:76 nand3_1_Y_001:77 8.90926934
78 nand3_1_Y_001:77 nand3_1_Y_001:78 8.90926934
79 nand3_1_Y_001:78 nand3_1_Y_001:79 8.90926934
80 nand3_1_Y_001:79 nand3_1_Y_001:80 8.90926934
81 nand3_1_Y_001:80 nand3_1_Y_001:81 8.90926934
82 nand3_1_Y_001:81 nand3_1_Y_001:82 8.90926934
83 nand3_1_Y_001:82 nand3_1_Y_001:83 8.90926934
84 nand3_1_Y_001:83 nand3_1_Y_001:84 8.90926934
85 nand3_1_Y_001:84 nand3_1_Y_001:85 8.90926934
86 nand3_1_Y_001:85 nand3_1_Y_001:86 8.90926934
87 nand3_1_Y_001:86 nand3_1_Y_001:87 8.90926934
88 nand3_1_Y_001:87 nand3_1_Y_001:88 8.90926934
89 nand3_1_Y_001:88 nand3_1_Y_001:89 8.90926934
90 nand3_1_Y_001:89 nand3_1_Y_001:90 8.90926934
91 nand3_1_Y_001:90 nand3_1_Y_001:91 8.90926934
92 nand3_1_Y_001:91 nand3_1_Y_001:92 8.90926934
93 nand3_1_Y_001:92 nand3_1_Y_001:93 8.90926934
94 nand3_1_Y_001:93 nand3_1_Y_001:94 8.90926934
95 nand3_1_Y_001:94 nand3_1_Y_001:95 8.90926934
96 nand3_1_Y_001:95 nand3_1_Y_001:96 8.90926934
97 nand3_1_Y_001:96 nand3_1_Y_001:97 8.90926934
98 nand3_1_Y_001:97 nand3_1_Y_001:98 8.90926934
99 nand3_1_Y_001:98 nand3_1_Y_001:99 8.90926934
100 nand3_1_Y_001:99 nand3_1_Y_001:100 8.90926934
101 nand3_1_Y_001:100 nand3_1_Y_001:101 8.90926934
102 nand3_1_Y_001:101 nand3_1_Y_001:102 8.90926934
103 nand3_1_Y_001:102 nand3_1_Y_001:103 8.90926934
104 nand3_1_Y_001:103 nand3_1_Y_001:104 8.90926934
105 nand3_1_Y_001:104 nand3_1_Y_001:105 8.90926934
106 nand3_1_Y_001:105 nand3_1_Y_001:106 8.90926934
107 nand3_1_Y_001:106 nand3_1_Y_001:107 8.90926934
108 nand3_1_Y_001:107 nand3_1_Y_001:108 8.90926934
109 nand3_1_Y_001:108 nand3_1_Y_001:109 8.90926934
110 nand3_1_Y_001:109 nand3_1_Y_001:110 8.90926934
111 nand3_1_Y_001:110 nand3_1_Y_001:111 8.90926934
112 nand3_1_Y_001:111 nand3_1_Y_001:112 8.90926934
113 nand3_1_Y_001:112 nand3_1_Y_001:113 8.90926934
114 nand3_1_Y_001:113 nand3_1_Y_001:114 8.90926934
115 nand3_1_Y_001:114 nand3_1_Y_001:115 8.90926934
116 nand3_1_Y_001:115 nand3_1_Y_001:116 8.90926934
117 nand3_1_Y_001:116 nand3_1_Y_001:117 8.90926934
118 nand3_1_Y_001:117 nand3_1_Y_001:118 8.90926934
119 nand3_1_Y_001:118 nand3_1_Y_001:119 8.90926934
120 nand3_1_Y_001:119 nand3_1_Y_001:120 8.90926934
121 nand3_1_Y_001:120 nand3_1_Y_001:121 8.90926934
122 nand3_1_Y_001:121 nand3_1_Y_001:122 8.90926934
123 nand3_1_Y_001:122 nand3_1_Y_001:123 8.90926934
124 nand3_1_Y_001:123 nand3_1_Y_001:124 8.90926934
125 nand3_1_Y_001:124 nand3_1_Y_001:125 8.90926934
126 nand3_1_Y_001:125 nand3_1_Y_001:126 8.90926934
127 nand3_1_Y_001:126 nand3_1_Y_001:127 8.90926934
128 nand3_1_Y_001:127 nand3_1_Y_001:128 8.90926934
129 nand3_1_Y_001:128 nand3_1_Y_001:129 8.90926934
130 nand3_1_Y_001:129 nand3_1_Y_001:130 8.90926934
131 nand3_1_Y_001:130 nand3_1_Y_001:131 8.90926934
132 nand3_1_Y_001:131 nand3_1_Y_001:132 8.90926934
133 nand3_1_Y_001:132 nand3_1_Y_001:133 8.90926934
134 nand3_1_Y_001:133 nand3_1_Y_001:134 8.90926934
135 nand3_1_Y_001:134 nand3_1_Y_001:135 8.90926934
136 nand3_1_Y_001:135 nand3_1_Y_001:136 8.90926934
137 nand3_1_Y_001:136 nand3_1_Y_001:137 8.90926934
138 nand3_1_Y_001:137 nand3_1_Y_001:138 8.90926934
139 nand3_1_Y_001:138 nand3_1_Y_001:139 8.90926934
140 nand3_1_Y_001:139 nand3_1_Y_001:140 8.90926934
141 nand3_1_Y_001:140 nand3_1_Y_001:141 8.90926934
142 nand3_1_Y_001:141 nand3_1_Y_001:142 8.90926934
143 nand3_1_Y_001:142 nand3_1_Y_001:143 8.90926934
144 nand3_1_Y_001:143 nand3_1_Y_001:144 8.90926934
145 nand3_1_Y_001:144 nand3_1_Y_001:145 8.90926934
146 nand3_1_Y_001:145 nand3_1_Y_001:146 8.90926934
147 nand3_1_Y_001:146 nand3_1_Y_001:147 8.90926934
148 nand3_1_Y_001:147 nand3_1_Y_001:148 8.90926934
149 nand3_1_Y_001:148 nand3_1_Y_001:149 8.90926934
150 nand3_1_Y_001:149 nand3_1_Y_001:150 8.90926934
151 nand3_1_Y_001:150 nand3_1_Y_001:151 8.90926934
152 nand3_1_Y_001:151 nand3_1_Y_001:152 8.90926934
153 nand3_1_Y_001:152 nand3_1_Y_001:153 8.90926934
154 nand3_1_Y_001:153 u1:B 0
*END
