// Written by abceff nets -seed 1
// Case net fa_1_COUT_002: fa_1 COUT driving a htree of fanout 2 in met1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_COUT_002"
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

*D_NET fa_1_COUT_002 115.074496
*CONN
*I u0:COUT O *D sky130_fd_sc_hd__fa_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 fa_1_COUT_002:1 0.423068001
2 fa_1_COUT_002:2 0.846136002
3 fa_1_COUT_002:3 0.846136002
4 fa_1_COUT_002:4 0.846136002
5 fa_1_COUT_002:5 0.846136002
6 fa_1_COUT_002:6 0.846136002
7 fa_1_COUT_002:7 0.846136002
8 fa_1_COUT_002:8 0.846136002
9 fa_1_COUT_002:9 0.846136002
10 fa_1_COUT_002:10 0.846136002
11 fa_1_COUT_002:11 0.846136002
12 fa_1_COUT_002:12 0.846136002
13 fa_1_COUT_002:13 0.846136002
14 fa_1_COUT_002:14 0.846136002
15 fa_1_COUT_002:15 0.846136002
16 fa_1_COUT_002:16 0.846136002
17 fa_1_COUT_002:17 0.846136002
18 fa_1_COUT_002:18 0.846136002
19 fa_1_COUT_002:19 0.846136002
20 fa_1_COUT_002:20 0.846136002
21 fa_1_COUT_002:21 0.846136002
22 fa_1_COUT_002:22 0.846136002
23 fa_1_COUT_002:23 0.846136002
24 fa_1_COUT_002:24 0.846136002
25 fa_1_COUT_002:25 0.846136002
26 fa_1_COUT_002:26 0.846136002
27 fa_1_COUT_002:27 0.846136002
28 fa_1_COUT_002:28 0.846136002
29 fa_1_COUT_002:29 0.846136002
30 fa_1_COUT_002:30 0.846136002
31 fa_1_COUT_002:31 0.846136002
32 fa_1_COUT_002:32 0.846136002
33 fa_1_COUT_002:33 0.846136002
34 fa_1_COUT_002:34 0.846136002
35 fa_1_COUT_002:35 0.846136002
36 fa_1_COUT_002:36 0.846136002
37 fa_1_COUT_002:37 0.846136002
38 fa_1_COUT_002:38 0.846136002
39 fa_1_COUT_002:39 0.846136002
40 fa_1_COUT_002:40 0.846136002
41 fa_1_COUT_002:41 0.846136002
42 fa_1_COUT_002:42 0.846136002
43 fa_1_COUT_002:43 0.846136002
44 fa_1_COUT_002:44 0.846136002
45 fa_1_COUT_002:45 0.846136002
46 fa_1_COUT_002:46 0.846136002
47 fa_1_COUT_002:47 0.846136002
48 fa_1_COUT_002:48 0.846136002
49 fa_1_COUT_002:49 0.846136002
50 fa_1_COUT_002:50 0.846136002
51 fa_1_COUT_002:51 0.846136002
52 fa_1_COUT_002:52 0.846136002
53 fa_1_COUT_002:53 0.846136002
54 fa_1_COUT_002:54 0.846136002
55 fa_1_COUT_002:55 0.846136002
56 fa_1_COUT_002:56 0.846136002
57 fa_1_COUT_002:57 0.846136002
58 fa_1_COUT_002:58 0.846136002
59 fa_1_COUT_002:59 0.846136002
60 fa_1_COUT_002:60 0.846136002
61 fa_1_COUT_002:61 0.846136002
62 fa_1_COUT_002:62 0.846136002
63 fa_1_COUT_002:63 0.846136002
64 fa_1_COUT_002:64 0.846136002
65 fa_1_COUT_002:65 0.846136002
66 fa_1_COUT_002:66 0.846136002
67 fa_1_COUT_002:67 0.846136002
68 fa_1_COUT_002:68 0.846136002
69 fa_1_COUT_002:69 1.269204
70 fa_1_COUT_002:70 0.846136002
71 fa_1_COUT_002:71 0.846136002
72 fa_1_COUT_002:72 0.846136002
73 fa_1_COUT_002:73 0.846136002
74 fa_1_COUT_002:74 0.846136002
75 fa_1_COUT_002:75 0.846136002
76 fa_1_COUT_002:76 0.846136002
77 fa_1_COUT_002:77 0.846136002
78 fa_1_COUT_002:78 0.846136002
79 fa_1_COUT_002:79 0.846136002
80 fa_1_COUT_002:80 0.846136002
81 fa_1_COUT_002:81 0.846136002
82 fa_1_COUT_002:82 0.846136002
83 fa_1_COUT_002:83 0.846136002
84 fa_1_COUT_002:84 0.846136002
85 fa_1_COUT_002:85 0.846136002
86 fa_1_COUT_002:86 0.846136002
87 fa_1_COUT_002:87 0.846136002
88 fa_1_COUT_002:88 0.846136002
89 fa_1_COUT_002:89 0.846136002
90 fa_1_COUT_002:90 0.846136002
91 fa_1_COUT_002:91 0.846136002
92 fa_1_COUT_002:92 0.846136002
93 fa_1_COUT_002:93 0.846136002
94 fa_1_COUT_002:94 0.846136002
95 fa_1_COUT_002:95 0.846136002
96 fa_1_COUT_002:96 0.846136002
97 fa_1_COUT_002:97 0.846136002
98 fa_1_COUT_002:98 0.846136002
99 fa_1_COUT_002:99 0.846136002
100 fa_1_COUT_002:100 0.846136002
101 fa_1_COUT_002:101 0.846136002
102 fa_1_COUT_002:102 0.846136002
103 fa_1_COUT_002:103 0.423068001
104 fa_1_COUT_002:104 0.846136002
105 fa_1_COUT_002:105 0.846136002
106 fa_1_COUT_002:106 0.846136002
107 fa_1_COUT_002:107 0.846136002
108 fa_1_COUT_002:108 0.846136002
109 fa_1_COUT_002:109 0.846136002
110 fa_1_COUT_002:110 0.846136002
111 fa_1_COUT_002:111 0.846136002
112 fa_1_COUT_002:112 0.846136002
113 fa_1_COUT_002:113 0.846136002
114 fa_1_COUT_002:114 0.846136002
115 fa_1_COUT_002:115 0.846136002
116 fa_1_COUT_002:116 0.846136002
117 fa_1_COUT_002:117 0.846136002
118 fa_1_COUT_002:118 0.846136002
119 fa_1_COUT_002:119 0.846136002
120 fa_1_COUT_002:120 0.846136002
121 fa_1_COUT_002:121 0.846136002
122 fa_1_COUT_002:122 0.846136002
123 fa_1_COUT_002:123 0.846136002
124 fa_1_COUT_002:124 0.846136002
125 fa_1_COUT_002:125 0.846136002
126 fa_1_COUT_002:126 0.846136002
127 fa_1_COUT_002:127 0.846136002
128 fa_1_COUT_002:128 0.846136002
129 fa_1_COUT_002:129 0.846136002
130 fa_1_COUT_002:130 0.846136002
131 fa_1_COUT_002:131 0.846136002
132 fa_1_COUT_002:132 0.846136002
133 fa_1_COUT_002:133 0.846136002
134 fa_1_COUT_002:134 0.846136002
135 fa_1_COUT_002:135 0.846136002
136 fa_1_COUT_002:136 0.846136002
137 fa_1_COUT_002:137 0.423068001
*RES
1 u0:COUT fa_1_COUT_002:1 0
2 fa_1_COUT_002:1 fa_1_COUT_002:2 8.91494032
3 fa_1_COUT_002:2 fa_1_COUT_002:3 8.91494032
4 fa_1_COUT_002:3 fa_1_COUT_002:4 8.91494032
5 fa_1_COUT_002:4 fa_1_COUT_002:5 8.91494032
6 fa_1_COUT_002:5 fa_1_COUT_002:6 8.91494032
7 fa_1_COUT_002:6 fa_1_COUT_002:7 8.91494032
8 fa_1_COUT_002:7 fa_1_COUT_002:8 8.91494032
9 fa_1_COUT_002:8 fa_1_COUT_002:9 8.91494032
10 fa_1_COUT_002:9 fa_1_COUT_002:10 8.91494032
11 fa_1_COUT_002:10 fa_1_COUT_002:11 8.91494032
12 fa_1_COUT_002:11 fa_1_COUT_002:12 8.91494032
13 fa_1_COUT_002:12 fa_1_COUT_002:13 8.91494032
14 fa_1_COUT_002:13 fa_1_COUT_002:14 8.91494032
15 fa_1_COUT_002:14 fa_1_COUT_002:15 8.91494032
16 fa_1_COUT_002:15 fa_1_COUT_002:16 8.91494032
17 fa_1_COUT_002:16 fa_1_COUT_002:17 8.91494032
18 fa_1_COUT_002:17 fa_1_COUT_002:18 8.91494032
19 fa_1_COUT_002:18 fa_1_COUT_002:19 8.91494032
20 fa_1_COUT_002:19 fa_1_COUT_002:20 8.91494032
21 fa_1_COUT_002:20 fa_1_COUT_002:21 8.91494032
22 fa_1_COUT_002:21 fa_1_COUT_002:22 8.91494032
23 fa_1_COUT_002:22 fa_1_COUT_002:23 8.91494032
24 fa_1_COUT_002:23 fa_1_COUT_002:24 8.91494032
25 fa_1_COUT_002:24 fa_1_COUT_002:25 8.91494032
26 fa_1_COUT_002:25 fa_1_COUT_002:26 8.91494032
27 fa_1_COUT_002:26 fa_1_COUT_002:27 8.91494032
28 fa_1_COUT_002:27 fa_1_COUT_002:28 8.91494032
29 fa_1_COUT_002:28 fa_1_COUT_002:29 8.91494032
30 fa_1_COUT_002:29 fa_1_COUT_002:30 8.91494032
31 fa_1_COUT_002:30 fa_1_COUT_002:31 8.91494032
32 fa_1_COUT_002:31 fa_1_COUT_002:32 8.91494032
33 fa_1_COUT_002:32 fa_1_COUT_002:33 8.91494032
34 fa_1_COUT_002:33 fa_1_COUT_002:34 8.91494032
35 fa_1_COUT_002:34 fa_1_COUT_002:35 8.91494032
36 fa_1_COUT_002:35 fa_1_COUT_002:36 8.91494032
37 fa_1_COUT_002:36 fa_1_COUT_002:37 8.91494032
38 fa_1_COUT_002:37 fa_1_COUT_002:38 8.91494032
39 fa_1_COUT_002:38 fa_1_COUT_002:39 8.91494032
40 fa_1_COUT_002:39 fa_1_COUT_002:40 8.91494032
41 fa_1_COUT_002:40 fa_1_COUT_002:41 8.91494032
42 fa_1_COUT_002:41 fa_1_COUT_002:42 8.91494032
43 fa_1_COUT_002:42 fa_1_COUT_002:43 8.91494032
44 fa_1_COUT_002:43 fa_1_COUT_002:44 8.91494032
45 fa_1_COUT_002:44 fa_1_COUT_002:45 8.91494032
46 fa_1_COUT_002:45 fa_1_COUT_002:46 8.91494032
47 fa_1_COUT_002:46 fa_1_COUT_002:47 8.91494032
48 fa_1_COUT_002:47 fa_1_COUT_002:48 8.91494032
49 fa_1_COUT_002:48 fa_1_COUT_002:49 8.91494032
50 fa_1_COUT_002:49 fa_1_COUT_002:50 8.91494032
51 fa_1_COUT_002:50 fa_1_COUT_002:51 8.91494032
52 fa_1_COUT_002:51 fa_1_COUT_002:52 8.91494032
53 fa_1_COUT_002:52 fa_1_COUT_002:53 8.91494032
54 fa_1_COUT_002:53 fa_1_COUT_002:54 8.91494032
55 fa_1_COUT_002:54 fa_1_COUT_002:55 8.91494032
56 fa_1_COUT_002:55 fa_1_COUT_002:56 8.91494032
57 fa_1_COUT_002:56 fa_1_COUT_002:57 8.91494032
58 fa_1_COUT_002:57 fa_1_COUT_002:58 8.91494032
59 fa_1_COUT_002:58 fa_1_COUT_002:59 8.91494032
60 fa_1_COUT_002:59 fa_1_COUT_002:60 8.91494032
61 fa_1_COUT_002:60 fa_1_COUT_002:61 8.91494032
62 fa_1_COUT_002:61 fa_1_COUT_002:62 8.91494032
63 fa_1_COUT_002:62 fa_1_COUT_002:63 8.91494032
64 fa_1_COUT_002:63 fa_1_COUT_002:64 8.91494032
65 fa_1_COUT_002:64 fa_1_COUT_002:65 8.91494032
66 fa_1_COUT_002:65 fa_1_COUT_002:66 8.91494032
67 fa_1_COUT_002:66 fa_1_COUT_002:67 8.91494032
68 fa_1_COUT_002:67 fa_1_COUT_002:68 8.91494032
69 fa_1_COUT_002:68 fa_1_COUT_002:69 8.91494032
70 fa_1_COUT_002:69 fa_1_COUT_002:70 8.91494032
71 fa_1_COUT_002:70 fa_1_COUT_002:71 8.91494032
72 fa_1_COUT_002:71 fa_1_COUT_002:72 8.91494032
73 fa_1_COUT_002:72 fa_1_COUT_002:73 8.91494032
74 fa_1_COUT_002:73 fa_1_COUT_002:74 8.91494032
75 fa_1_COUT_002:74 fa_1_COUT_002:75 8.91494032
76 fa_1_COUT_002:75 fa_1_COUT_002:76 8.91494032
77 fa_1_COUT_002:76 fa_1_COUT_002:77 8.91494032
78 fa_1_COUT_002:77 fa_1_COUT_002:78 8.91494032
79 fa_1_COUT_002:78 fa_1_COUT_002:79 8.91494032
80 fa_1_COUT_002:79 fa_1_COUT_002:80 8.91494032
81 fa_1_COUT_002:80 fa_1_COUT_002:81 8.91494032
82 fa_1_COUT_002:81 fa_1_COUT_002:82 8.91494032
83 fa_1_COUT_002:82 fa_1_COUT_002:83 8.91494032
84 fa_1_COUT_002:83 fa_1_COUT_002:84 8.91494032
85 fa_1_COUT_002:84 fa_1_COUT_002:85 8.91494032
86 fa_1_COUT_002:85 fa_1_COUT_002:86 8.91494032
87 fa_1_COUT_002:86 fa_1_COUT_002:87 8.91494032
88 fa_1_COUT_002:87 fa_1_COUT_002:88 8.91494032
89 fa_1_COUT_002:88 fa_1_COUT_002:89 8.91494032
90 fa_1_COUT_002:89 fa_1_COUT_002:90 8.91494032
91 fa_1_COUT_002:90 fa_1_COUT_002:91 8.91494032
92 fa_1_COUT_002:91 fa_1_COUT_002:92 8.91494032
93 fa_1_COUT_002:92 fa_1_COUT_002:93 8.91494032
94 fa_1_COUT_002:93 fa_1_COUT_002:94 8.91494032
95 fa_1_COUT_002:94 fa_1_COUT_002:95 8.91494032
96 fa_1_COUT_002:95 fa_1_COUT_002:96 8.91494032
97 fa_1_COUT_002:96 fa_1_COUT_002:97 8.91494032
98 fa_1_COUT_002:97 fa_1_COUT_002:98 8.91494032
99 fa_1_COUT_002:98 fa_1_COUT_002:99 8.91494032
100 fa_1_COUT_002:99 fa_1_COUT_002:100 8.91494032
101 fa_1_COUT_002:100 fa_1_COUT_002:101 8.91494032
102 fa_1_COUT_002:101 fa_1_COUT_002:102 8.91494032
103 fa_1_COUT_002:102 fa_1_COUT_002:103 8.91494032
104 fa_1_COUT_002:103 u1:A 0
105 fa_1_COUT_002:69 fa_1_COUT_002:104 8.91494032
106 fa_1_COUT_002:104 fa_1_COUT_002:105 8.91494032
107 fa_1_COUT_002:105 fa_1_COUT_002:106 8.91494032
108 fa_1_COUT_002:106 fa_1_COUT_002:107 8.91494032
109 fa_1_COUT_002:107 fa_1_COUT_002:108 8.91494032
110 fa_1_COUT_002:108 fa_1_COUT_002:109 8.91494032
111 fa_1_COUT_002:109 fa_1_COUT_002:110 8.91494032
112 fa_1_COUT_002:110 fa_1_COUT_002:111 8.91494032
113 fa_1_COUT_002:111 fa_1_COUT_002:112 8.91494032
114 fa_1_COUT_002:112 fa_1_COUT_002:113 8.91494032
115 fa_1_COUT_002:113 fa_1_COUT_002:114 8.91494032
116 fa_1_COUT_002:114 fa_1_COUT_002:115 8.91494032
117 fa_1_COUT_002:115 fa_1_COUT_002:116 8.91494032
118 fa_1_COUT_002:116 fa_1_COUT_002:117 8.91494032
119 fa_1_COUT_002:117 fa_1_COUT_002:118 8.91494032
120 fa_1_COUT_002:118 fa_1_COUT_002:119 8.91494032
121 fa_1_COUT_002:119 fa_1_COUT_002:120 8.91494032
122 fa_1_COUT_002:120 fa_1_COUT_002:121 8.91494032
123 fa_1_COUT_002:121 fa_1_COUT_002:122 8.91494032
124 fa_1_COUT_002:122 fa_1_COUT_002:123 8.91494032
125 fa_1_COUT_002:123 fa_1_COUT_002:124 8.91494032
126 fa_1_COUT_002:124 fa_1_COUT_002:125 8.91494032
127 fa_1_COUT_002:125 fa_1_COUT_002:126 8.91494032
128 fa_1_COUT_002:126 fa_1_COUT_002:127 8.91494032
129 fa_1_COUT_002:127 fa_1_COUT_002:128 8.91494032
130 fa_1_COUT_002:128 fa_1_COUT_002:129 8.91494032
131 fa_1_COUT_002:129 fa_1_COUT_002:130 8.91494032
132 fa_1_COUT_002:130 fa_1_COUT_002:131 8.91494032
133 fa_1_COUT_002:131 fa_1_COUT_002:132 8.91494032
134 fa_1_COUT_002:132 fa_1_COUT_002:133 8.91494032
135 fa_1_COUT_002:133 fa_1_COUT_002:134 8.91494032
136 fa_1_COUT_002:134 fa_1_COUT_002:135 8.91494032
137 fa_1_COUT_002:135 fa_1_COUT_002:136 8.91494032
138 fa_1_COUT_002:136 fa_1_COUT_002:137 8.91494032
139 fa_1_COUT_002:137 u2:A 0
*END
