// Written by abceff nets -seed 1
// Case net fa_1_SUM_017: fa_1 SUM driving a comb of fanout 4 in met1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_SUM_017"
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

*D_NET fa_1_SUM_017 114.601976
*CONN
*I u0:SUM O *D sky130_fd_sc_hd__fa_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*I u3:B I *D sky130_fd_sc_hd__nand2_1
*I u4:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 fa_1_SUM_017:1 0.421330793
2 fa_1_SUM_017:2 0.842661586
3 fa_1_SUM_017:3 0.842661586
4 fa_1_SUM_017:4 0.842661586
5 fa_1_SUM_017:5 0.842661586
6 fa_1_SUM_017:6 0.842661586
7 fa_1_SUM_017:7 0.842661586
8 fa_1_SUM_017:8 0.842661586
9 fa_1_SUM_017:9 0.842661586
10 fa_1_SUM_017:10 0.842661586
11 fa_1_SUM_017:11 0.842661586
12 fa_1_SUM_017:12 0.842661586
13 fa_1_SUM_017:13 0.842661586
14 fa_1_SUM_017:14 0.842661586
15 fa_1_SUM_017:15 0.842661586
16 fa_1_SUM_017:16 0.842661586
17 fa_1_SUM_017:17 0.842661586
18 fa_1_SUM_017:18 1.26399238
19 fa_1_SUM_017:19 0.842661586
20 fa_1_SUM_017:20 0.842661586
21 fa_1_SUM_017:21 0.842661586
22 fa_1_SUM_017:22 0.842661586
23 fa_1_SUM_017:23 0.842661586
24 fa_1_SUM_017:24 0.842661586
25 fa_1_SUM_017:25 0.842661586
26 fa_1_SUM_017:26 0.842661586
27 fa_1_SUM_017:27 0.842661586
28 fa_1_SUM_017:28 0.842661586
29 fa_1_SUM_017:29 0.842661586
30 fa_1_SUM_017:30 0.842661586
31 fa_1_SUM_017:31 0.842661586
32 fa_1_SUM_017:32 0.842661586
33 fa_1_SUM_017:33 0.842661586
34 fa_1_SUM_017:34 0.842661586
35 fa_1_SUM_017:35 0.421330793
36 fa_1_SUM_017:36 0.842661586
37 fa_1_SUM_017:37 0.842661586
38 fa_1_SUM_017:38 0.842661586
39 fa_1_SUM_017:39 0.842661586
40 fa_1_SUM_017:40 0.842661586
41 fa_1_SUM_017:41 0.842661586
42 fa_1_SUM_017:42 0.842661586
43 fa_1_SUM_017:43 0.842661586
44 fa_1_SUM_017:44 0.842661586
45 fa_1_SUM_017:45 0.842661586
46 fa_1_SUM_017:46 0.842661586
47 fa_1_SUM_017:47 0.842661586
48 fa_1_SUM_017:48 0.842661586
49 fa_1_SUM_017:49 0.842661586
50 fa_1_SUM_017:50 0.842661586
51 fa_1_SUM_017:51 0.842661586
52 fa_1_SUM_017:52 1.26399238
53 fa_1_SUM_017:53 0.842661586
54 fa_1_SUM_017:54 0.842661586
55 fa_1_SUM_017:55 0.842661586
56 fa_1_SUM_017:56 0.842661586
57 fa_1_SUM_017:57 0.842661586
58 fa_1_SUM_017:58 0.842661586
59 fa_1_SUM_017:59 0.842661586
60 fa_1_SUM_017:60 0.842661586
61 fa_1_SUM_017:61 0.842661586
62 fa_1_SUM_017:62 0.842661586
63 fa_1_SUM_017:63 0.842661586
64 fa_1_SUM_017:64 0.842661586
65 fa_1_SUM_017:65 0.842661586
66 fa_1_SUM_017:66 0.842661586
67 fa_1_SUM_017:67 0.842661586
68 fa_1_SUM_017:68 0.842661586
69 fa_1_SUM_017:69 0.421330793
70 fa_1_SUM_017:70 0.842661586
71 fa_1_SUM_017:71 0.842661586
72 fa_1_SUM_017:72 0.842661586
73 fa_1_SUM_017:73 0.842661586
74 fa_1_SUM_017:74 0.842661586
75 fa_1_SUM_017:75 0.842661586
76 fa_1_SUM_017:76 0.842661586
77 fa_1_SUM_017:77 0.842661586
78 fa_1_SUM_017:78 0.842661586
79 fa_1_SUM_017:79 0.842661586
80 fa_1_SUM_017:80 0.842661586
81 fa_1_SUM_017:81 0.842661586
82 fa_1_SUM_017:82 0.842661586
83 fa_1_SUM_017:83 0.842661586
84 fa_1_SUM_017:84 0.842661586
85 fa_1_SUM_017:85 0.842661586
86 fa_1_SUM_017:86 1.26399238
87 fa_1_SUM_017:87 0.842661586
88 fa_1_SUM_017:88 0.842661586
89 fa_1_SUM_017:89 0.842661586
90 fa_1_SUM_017:90 0.842661586
91 fa_1_SUM_017:91 0.842661586
92 fa_1_SUM_017:92 0.842661586
93 fa_1_SUM_017:93 0.842661586
94 fa_1_SUM_017:94 0.842661586
95 fa_1_SUM_017:95 0.842661586
96 fa_1_SUM_017:96 0.842661586
97 fa_1_SUM_017:97 0.842661586
98 fa_1_SUM_017:98 0.842661586
99 fa_1_SUM_017:99 0.842661586
100 fa_1_SUM_017:100 0.842661586
101 fa_1_SUM_017:101 0.842661586
102 fa_1_SUM_017:102 0.842661586
103 fa_1_SUM_017:103 0.421330793
104 fa_1_SUM_017:104 0.842661586
105 fa_1_SUM_017:105 0.842661586
106 fa_1_SUM_017:106 0.842661586
107 fa_1_SUM_017:107 0.842661586
108 fa_1_SUM_017:108 0.842661586
109 fa_1_SUM_017:109 0.842661586
110 fa_1_SUM_017:110 0.842661586
111 fa_1_SUM_017:111 0.842661586
112 fa_1_SUM_017:112 0.842661586
113 fa_1_SUM_017:113 0.842661586
114 fa_1_SUM_017:114 0.842661586
115 fa_1_SUM_017:115 0.842661586
116 fa_1_SUM_017:116 0.842661586
117 fa_1_SUM_017:117 0.842661586
118 fa_1_SUM_017:118 0.842661586
119 fa_1_SUM_017:119 0.842661586
120 fa_1_SUM_017:120 0.842661586
121 fa_1_SUM_017:121 0.842661586
122 fa_1_SUM_017:122 0.842661586
123 fa_1_SUM_017:123 0.842661586
124 fa_1_SUM_017:124 0.842661586
125 fa_1_SUM_017:125 0.842661586
126 fa_1_SUM_017:126 0.842661586
127 fa_1_SUM_017:127 0.842661586
128 fa_1_SUM_017:128 0.842661586
129 fa_1_SUM_017:129 0.842661586
130 fa_1_SUM_017:130 0.842661586
131 fa_1_SUM_017:131 0.842661586
132 fa_1_SUM_017:132 0.842661586
133 fa_1_SUM_017:133 0.842661586
134 fa_1_SUM_017:134 0.842661586
135 fa_1_SUM_017:135 0.842661586
136 fa_1_SUM_017:136 0.842661586
137 fa_1_SUM_017:137 0.421330793
*RES
1 u0:SUM fa_1_SUM_017:1 0
2 fa_1_SUM_017:1 fa_1_SUM_017:2 8.87833366
3 fa_1_SUM_017:2 fa_1_SUM_017:3 8.87833366
4 fa_1_SUM_017:3 fa_1_SUM_017:4 8.87833366
5 fa_1_SUM_017:4 fa_1_SUM_017:5 8.87833366
6 fa_1_SUM_017:5 fa_1_SUM_017:6 8.87833366
7 fa_1_SUM_017:6 fa_1_SUM_017:7 8.87833366
8 fa_1_SUM_017:7 fa_1_SUM_017:8 8.87833366
9 fa_1_SUM_017:8 fa_1_SUM_017:9 8.87833366
10 fa_1_SUM_017:9 fa_1_SUM_017:10 8.87833366
11 fa_1_SUM_017:10 fa_1_SUM_017:11 8.87833366
12 fa_1_SUM_017:11 fa_1_SUM_017:12 8.87833366
13 fa_1_SUM_017:12 fa_1_SUM_017:13 8.87833366
14 fa_1_SUM_017:13 fa_1_SUM_017:14 8.87833366
15 fa_1_SUM_017:14 fa_1_SUM_017:15 8.87833366
16 fa_1_SUM_017:15 fa_1_SUM_017:16 8.87833366
17 fa_1_SUM_017:16 fa_1_SUM_017:17 8.87833366
18 fa_1_SUM_017:17 fa_1_SUM_017:18 8.87833366
19 fa_1_SUM_017:18 fa_1_SUM_017:19 8.87833366
20 fa_1_SUM_017:19 fa_1_SUM_017:20 8.87833366
21 fa_1_SUM_017:20 fa_1_SUM_017:21 8.87833366
22 fa_1_SUM_017:21 fa_1_SUM_017:22 8.87833366
23 fa_1_SUM_017:22 fa_1_SUM_017:23 8.87833366
24 fa_1_SUM_017:23 fa_1_SUM_017:24 8.87833366
25 fa_1_SUM_017:24 fa_1_SUM_017:25 8.87833366
26 fa_1_SUM_017:25 fa_1_SUM_017:26 8.87833366
27 fa_1_SUM_017:26 fa_1_SUM_017:27 8.87833366
28 fa_1_SUM_017:27 fa_1_SUM_017:28 8.87833366
29 fa_1_SUM_017:28 fa_1_SUM_017:29 8.87833366
30 fa_1_SUM_017:29 fa_1_SUM_017:30 8.87833366
31 fa_1_SUM_017:30 fa_1_SUM_017:31 8.87833366
32 fa_1_SUM_017:31 fa_1_SUM_017:32 8.87833366
33 fa_1_SUM_017:32 fa_1_SUM_017:33 8.87833366
34 fa_1_SUM_017:33 fa_1_SUM_017:34 8.87833366
35 fa_1_SUM_017:34 fa_1_SUM_017:35 8.87833366
36 fa_1_SUM_017:35 u1:A 0
37 fa_1_SUM_017:18 fa_1_SUM_017:36 8.87833366
38 fa_1_SUM_017:36 fa_1_SUM_017:37 8.87833366
39 fa_1_SUM_017:37 fa_1_SUM_017:38 8.87833366
40 fa_1_SUM_017:38 fa_1_SUM_017:39 8.87833366
41 fa_1_SUM_017:39 fa_1_SUM_017:40 8.87833366
42 fa_1_SUM_017:40 fa_1_SUM_017:41 8.87833366
43 fa_1_SUM_017:41 fa_1_SUM_017:42 8.87833366
44 fa_1_SUM_017:42 fa_1_SUM_017:43 8.87833366
45 fa_1_SUM_017:43 fa_1_SUM_017:44 8.87833366
46 fa_1_SUM_017:44 fa_1_SUM_017:45 8.87833366
47 fa_1_SUM_017:45 fa_1_SUM_017:46 8.87833366
48 fa_1_SUM_017:46 fa_1_SUM_017:47 8.87833366
49 fa_1_SUM_017:47 fa_1_SUM_017:48 8.87833366
50 fa_1_SUM_017:48 fa_1_SUM_017:49 8.87833366
51 fa_1_SUM_017:49 fa_1_SUM_017:50 8.87833366
52 fa_1_SUM_017:50 fa_1_SUM_017:51 8.87833366
53 fa_1_SUM_017:51 fa_1_SUM_017:52 8.87833366
54 fa_1_SUM_017:52 fa_1_SUM_017:53 8.87833366
55 fa_1_SUM_017:53 fa_1_SUM_017:54 8.87833366
56 fa_1_SUM_017:54 fa_1_SUM_017:55 8.87833366
57 fa_1_SUM_017:55 fa_1_SUM_017:56 8.87833366
58 fa_1_SUM_017:56 fa_1_SUM_017:57 8.87833366
59 fa_1_SUM_017:57 fa_1_SUM_017:58 8.87833366
60 fa_1_SUM_017:58 fa_1_SUM_017:59 8.87833366
61 fa_1_SUM_017:59 fa_1_SUM_017:60 8.87833366
62 fa_1_SUM_017:60 fa_1_SUM_017:61 8.87833366
63 fa_1_SUM_017:61 fa_1_SUM_017:62 8.87833366
64 fa_1_SUM_017:62 fa_1_SUM_017:63 8.87833366
65 fa_1_SUM_017:63 fa_1_SUM_017:64 8.87833366
66 fa_1_SUM_017:64 fa_1_SUM_017:65 8.87833366
67 fa_1_SUM_017:65 fa_1_SUM_017:66 8.87833366
68 fa_1_SUM_017:66 fa_1_SUM_017:67 8.87833366
69 fa_1_SUM_017:67 fa_1_SUM_017:68 8.87833366
70 fa_1_SUM_017:68 fa_1_SUM_017:69 8.87833366
71 fa_1_SUM_017:69 u2:A 0
72 fa_1_SUM_017:52 fa_1_SUM_017:70 8.87833366
73 fa_1_SUM_017:70 fa_1_SUM_017:71 8.87833366
74 fa_1_SUM_017:71 fa_1_SUM_017:72 8.87833366
75 fa_1_SUM_017:72 fa_1_SUM_017:73 8.87833366
76 fa_1_SUM_017:73 fa_1_SUM_017:74 8.87833366
77 fa_1_SUM_017:74 fa_1_SUM_017:75 8.87833366
78 fa_1_SUM_017:75 fa_1_SUM_017:76 8.87833366
79 fa_1_SUM_017:76 fa_1_SUM_017:77 8.87833366
80 fa_1_SUM_017:77 fa_1_SUM_017:78 8.87833366
81 fa_1_SUM_017:78 fa_1_SUM_017:79 8.87833366
82 fa_1_SUM_017:79 fa_1_SUM_017:80 8.87833366
83 fa_1_SUM_017:80 fa_1_SUM_017:81 8.87833366
84 fa_1_SUM_017:81 fa_1_SUM_017:82 8.87833366
85 fa_1_SUM_017:82 fa_1_SUM_017:83 8.87833366
86 fa_1_SUM_017:83 fa_1_SUM_017:84 8.87833366
87 fa_1_SUM_017:84 fa_1_SUM_017:85 8.87833366
88 fa_1_SUM_017:85 fa_1_SUM_017:86 8.87833366
89 fa_1_SUM_017:86 fa_1_SUM_017:87 8.87833366
90 fa_1_SUM_017:87 fa_1_SUM_017:88 8.87833366
91 fa_1_SUM_017:88 fa_1_SUM_017:89 8.87833366
92 fa_1_SUM_017:89 fa_1_SUM_017:90 8.87833366
93 fa_1_SUM_017:90 fa_1_SUM_017:91 8.87833366
94 fa_1_SUM_017:91 fa_1_SUM_017:92 8.87833366
95 fa_1_SUM_017:92 fa_1_SUM_017:93 8.87833366
96 fa_1_SUM_017:93 fa_1_SUM_017:94 8.87833366
97 fa_1_SUM_017:94 fa_1_SUM_017:95 8.87833366
98 fa_1_SUM_017:95 fa_1_SUM_017:96 8.87833366
99 fa_1_SUM_017:96 fa_1_SUM_017:97 8.87833366
100 fa_1_SUM_017:97 fa_1_SUM_017:98 8.87833366
101 fa_1_SUM_017:98 fa_1_SUM_017:99 8.87833366
102 fa_1_SUM_017:99 fa_1_SUM_017:100 8.87833366
103 fa_1_SUM_017:100 fa_1_SUM_017:101 8.87833366
104 fa_1_SUM_017:101 fa_1_SUM_017:102 8.87833366
105 fa_1_SUM_017:102 fa_1_SUM_017:103 8.87833366
106 fa_1_SUM_017:103 u3:B 0
107 fa_1_SUM_017:86 fa_1_SUM_017:104 8.87833366
108 fa_1_SUM_017:104 fa_1_SUM_017:105 8.87833366
109 fa_1_SUM_017:105 fa_1_SUM_017:106 8.87833366
110 fa_1_SUM_017:106 fa_1_SUM_017:107 8.87833366
111 fa_1_SUM_017:107 fa_1_SUM_017:108 8.87833366
112 fa_1_SUM_017:108 fa_1_SUM_017:109 8.87833366
113 fa_1_SUM_017:109 fa_1_SUM_017:110 8.87833366
114 fa_1_SUM_017:110 fa_1_SUM_017:111 8.87833366
115 fa_1_SUM_017:111 fa_1_SUM_017:112 8.87833366
116 fa_1_SUM_017:112 fa_1_SUM_017:113 8.87833366
117 fa_1_SUM_017:113 fa_1_SUM_017:114 8.87833366
118 fa_1_SUM_017:114 fa_1_SUM_017:115 8.87833366
119 fa_1_SUM_017:115 fa_1_SUM_017:116 8.87833366
120 fa_1_SUM_017:116 fa_1_SUM_017:117 8.87833366
121 fa_1_SUM_017:117 fa_1_SUM_017:118 8.87833366
122 fa_1_SUM_017:118 fa_1_SUM_017:119 8.87833366
123 fa_1_SUM_017:119 fa_1_SUM_017:120 8.87833366
124 fa_1_SUM_017:120 fa_1_SUM_017:121 8.87833366
125 fa_1_SUM_017:121 fa_1_SUM_017:122 8.87833366
126 fa_1_SUM_017:122 fa_1_SUM_017:123 8.87833366
127 fa_1_SUM_017:123 fa_1_SUM_017:124 8.87833366
128 fa_1_SUM_017:124 fa_1_SUM_017:125 8.87833366
129 fa_1_SUM_017:125 fa_1_SUM_017:126 8.87833366
130 fa_1_SUM_017:126 fa_1_SUM_017:127 8.87833366
131 fa_1_SUM_017:127 fa_1_SUM_017:128 8.87833366
132 fa_1_SUM_017:128 fa_1_SUM_017:129 8.87833366
133 fa_1_SUM_017:129 fa_1_SUM_017:130 8.87833366
134 fa_1_SUM_017:130 fa_1_SUM_017:131 8.87833366
135 fa_1_SUM_017:131 fa_1_SUM_017:132 8.87833366
136 fa_1_SUM_017:132 fa_1_SUM_017:133 8.87833366
137 fa_1_SUM_017:133 fa_1_SUM_017:134 8.87833366
138 fa_1_SUM_017:134 fa_1_SUM_017:135 8.87833366
139 fa_1_SUM_017:135 fa_1_SUM_017:136 8.87833366
140 fa_1_SUM_017:136 fa_1_SUM_017:137 8.87833366
141 fa_1_SUM_017:137 u4:B 0
*END
