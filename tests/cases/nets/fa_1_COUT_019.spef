// Written by abceff nets -seed 1
// Case net fa_1_COUT_019: fa_1 COUT driving a star of fanout 1 in met2
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_COUT_019"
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

*D_NET fa_1_COUT_019 100.426243
*CONN
*I u0:COUT O *D sky130_fd_sc_hd__fa_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 fa_1_COUT_019:1 0.389249002
2 fa_1_COUT_019:2 0.778498005
3 fa_1_COUT_019:3 0.778498005
4 fa_1_COUT_019:4 0.778498005
5 fa_1_COUT_019:5 0.778498005
6 fa_1_COUT_019:6 0.778498005
7 fa_1_COUT_019:7 0.778498005
8 fa_1_COUT_019:8 0.778498005
9 fa_1_COUT_019:9 0.778498005
10 fa_1_COUT_019:10 0.778498005
11 fa_1_COUT_019:11 0.778498005
12 fa_1_COUT_019:12 0.778498005
13 fa_1_COUT_019:13 0.778498005
14 fa_1_COUT_019:14 0.778498005
15 fa_1_COUT_019:15 0.778498005
16 fa_1_COUT_019:16 0.778498005
17 fa_1_COUT_019:17 0.778498005
18 fa_1_COUT_019:18 0.778498005
19 fa_1_COUT_019:19 0.778498005
20 fa_1_COUT_019:20 0.778498005
21 fa_1_COUT_019:21 0.778498005
22 fa_1_COUT_019:22 0.778498005
23 fa_1_COUT_019:23 0.778498005
24 fa_1_COUT_019:24 0.778498005
25 fa_1_COUT_019:25 0.778498005
26 fa_1_COUT_019:26 0.778498005
27 fa_1_COUT_019:27 0.778498005
28 fa_1_COUT_019:28 0.778498005
29 fa_1_COUT_019:29 0.778498005
30 fa_1_COUT_019:30 0.778498005
31 fa_1_COUT_019:31 0.778498005
32 fa_1_COUT_019:32 0.778498005
33 fa_1_COUT_019:33 0.778498005
34 fa_1_COUT_019:34 0.778498005
35 fa_1_COUT_019:35 0.778498005
36 fa_1_COUT_019:36 0.778498005
37 fa_1_COUT_019:37 0.778498005
38 fa_1_COUT_019:38 0.778498005
39 fa_1_COUT_019:39 0.778498005
40 fa_1_COUT_019:40 0.778498005
41 fa_1_COUT_019:41 0.778498005
42 fa_1_COUT_019:42 0.778498005
43 fa_1_COUT_019:43 0.778498005
44 fa_1_COUT_019:44 0.778498005
45 fa_1_COUT_019:45 0.778498005
46 fa_1_COUT_019:46 0.778498005
47 fa_1_COUT_019:47 0.778498005
48 fa_1_COUT_019:48 0.778498005
49 fa_1_COUT_019:49 0.778498005
50 fa_1_COUT_019:50 0.778498005
51 fa_1_COUT_019:51 0.778498005
52 fa_1_COUT_019:52 0.778498005
53 fa_1_COUT_019:53 0.778498005
54 fa_1_COUT_019:54 0.778498005
55 fa_1_COUT_019:55 0.778498005
56 fa_1_COUT_019:56 0.778498005
57 fa_1_COUT_019:57 0.778498005
58 fa_1_COUT_019:58 0.778498005
59 fa_1_COUT_019:59 0.778498005
60 fa_1_COUT_019:60 0.778498005
61 fa_1_COUT_019:61 0.778498005
62 fa_1_COUT_019:62 0.778498005
63 fa_1_COUT_019:63 0.778498005
64 fa_1_COUT_019:64 0.778498005
65 fa_1_COUT_019:65 0.778498005
66 fa_1_COUT_019:66 0.778498005
67 fa_1_COUT_019:67 0.778498005
68 fa_1_COUT_019:68 0.778498005
69 fa_1_COUT_019:69 0.778498005
70 fa_1_COUT_019:70 0.778498005
71 fa_1_COUT_019:71 0.778498005
72 fa_1_COUT_019:72 0.778498005
73 fa_1_COUT_019:73 0.778498005
74 fa_1_COUT_019:74 0.778498005
75 fa_1_COUT_019:75 0.778498005
76 fa_1_COUT_019:76 0.778498005
77 fa_1_COUT_019:77 0.778498005
78 fa_1_COUT_019:78 0.778498005
79 fa_1_COUT_019:79 0.778498005
80 fa_1_COUT_019:80 0.778498005
81 fa_1_COUT_019:81 0.778498005
82 fa_1_COUT_019:82 0.778498005
83 fa_1_COUT_019:83 0.778498005
84 fa_1_COUT_019:84 0.778498005
85 fa_1_COUT_019:85 0.778498005
86 fa_1_COUT_019:86 0.778498005
87 fa_1_COUT_019:87 0.778498005
88 fa_1_COUT_019:88 0.778498005
89 fa_1_COUT_019:89 0.778498005
90 fa_1_COUT_019:90 0.778498005
91 fa_1_COUT_019:91 0.778498005
92 fa_1_COUT_019:92 0.778498005
93 fa_1_COUT_019:93 0.778498005
94 fa_1_COUT_019:94 0.778498005
95 fa_1_COUT_019:95 0.778498005
96 fa_1_COUT_019:96 0.778498005
97 fa_1_COUT_019:97 0.778498005
98 fa_1_COUT_019:98 0.778498005
99 fa_1_COUT_019:99 0.778498005
100 fa_1_COUT_019:100 0.778498005
101 fa_1_COUT_019:101 0.778498005
102 fa_1_COUT_019:102 0.778498005
103 fa_1_COUT_019:103 0.778498005
104 fa_1_COUT_019:104 0.778498005
105 fa_1_COUT_019:105 0.778498005
106 fa_1_COUT_019:106 0.778498005
107 fa_1_COUT_019:107 0.778498005
108 fa_1_COUT_019:108 0.778498005
109 fa_1_COUT_019:109 0.778498005
110 fa_1_COUT_019:110 0.778498005
111 fa_1_COUT_019:111 0.778498005
112 fa_1_COUT_019:112 0.778498005
113 fa_1_COUT_019:113 0.778498005
114 fa_1_COUT_019:114 0.778498005
115 fa_1_COUT_019:115 0.778498005
116 fa_1_COUT_019:116 0.778498005
117 fa_1_COUT_019:117 0.778498005
118 fa_1_COUT_019:118 0.778498005
119 fa_1_COUT_019:119 0.778498005
120 fa_1_COUT_019:120 0.778498005
121 fa_1_COUT_019:121 0.778498005
122 fa_1_COUT_019:122 0.778498005
123 fa_1_COUT_019:123 0.778498005
124 fa_1_COUT_019:124 0.778498005
125 fa_1_COUT_019:125 0.778498005
126 fa_1_COUT_019:126 0.778498005
127 fa_1_COUT_019:127 0.778498005
128 fa_1_COUT_019:128 0.778498005
129 fa_1_COUT_019:129 0.778498005
130 fa_1_COUT_019:130 0.389249002
*RES
1 u0:COUT fa_1_COUT_019:1 0
2 fa_1_COUT_019:1 fa_1_COUT_019:2 8.92397227
3 fa_1_COUT_019:2 fa_1_COUT_019:3 8.92397227
4 fa_1_COUT_019:3 fa_1_COUT_019:4 8.92397227
5 fa_1_COUT_019:4 fa_1_COUT_019:5 8.92397227
6 fa_1_COUT_019:5 fa_1_COUT_019:6 8.92397227
7 fa_1_COUT_019:6 fa_1_COUT_019:7 8.92397227
8 fa_1_COUT_019:7 fa_1_COUT_019:8 8.92397227
9 fa_1_COUT_019:8 fa_1_COUT_019:9 8.92397227
10 fa_1_COUT_019:9 fa_1_COUT_019:10 8.92397227
11 fa_1_COUT_019:10 fa_1_COUT_019:11 8.92397227
12 fa_1_COUT_019:11 fa_1_COUT_019:12 8.92397227
13 fa_1_COUT_019:12 fa_1_COUT_019:13 8.92397227
14 fa_1_COUT_019:13 fa_1_COUT_019:14 8.92397227
15 fa_1_COUT_019:14 fa_1_COUT_019:15 8.92397227
16 fa_1_COUT_019:15 fa_1_COUT_019:16 8.92397227
17 fa_1_COUT_019:16 fa_1_COUT_019:17 8.92397227
18 fa_1_COUT_019:17 fa_1_COUT_019:18 8.92397227
19 fa_1_COUT_019:18 fa_1_COUT_019:19 8.92397227
20 fa_1_COUT_019:19 fa_1_COUT_019:20 8.92397227
21 fa_1_COUT_019:20 fa_1_COUT_019:21 8.92397227
22 fa_1_COUT_019:21 fa_1_COUT_019:22 8.92397227
23 fa_1_COUT_019:22 fa_1_COUT_019:23 8.92397227
24 fa_1_COUT_019:23 fa_1_COUT_019:24 8.92397227
25 fa_1_COUT_019:24 fa_1_COUT_019:25 8.92397227
26 fa_1_COUT_019:25 fa_1_COUT_019:26 8.92397227
27 fa_1_COUT_019:26 fa_1_COUT_019:27 8.92397227
28 fa_1_COUT_019:27 fa_1_COUT_019:28 8.92397227
29 fa_1_COUT_019:28 fa_1_COUT_019:29 8.92397227
30 fa_1_COUT_019:29 fa_1_COUT_019:30 8.92397227
31 fa_1_COUT_019:30 fa_1_COUT_019:31 8.92397227
32 fa_1_COUT_019:31 fa_1_COUT_019:32 8.92397227
33 fa_1_COUT_019:32 fa_1_COUT_019:33 8.92397227
34 fa_1_COUT_019:33 fa_1_COUT_019:34 8.92397227
35 fa_1_COUT_019:34 fa_1_COUT_019:35 8.92397227
36 fa_1_COUT_019:35 fa_1_COUT_019:36 8.92397227
37 fa_1_COUT_019:36 fa_1_COUT_019:37 8.92397227
38 fa_1_COUT_019:37 fa_1_COUT_019:38 8.92397227
39 fa_1_COUT_019:38 fa_1_COUT_019:39 8.92397227
40 fa_1_COUT_019:39 fa_1_COUT_019:40 8.92397227
41 fa_1_COUT_019:40 fa_1_COUT_019:41 8.92397227
42 fa_1_COUT_019:41 fa_1_COUT_019:42 8.92397227
43 fa_1_COUT_019:42 fa_1_COUT_019:43 8.92397227
44 fa_1_COUT_019:43 fa_1_COUT_019:44 8.92397227
45 fa_1_COUT_019:44 fa_1_COUT_019:45 8.92397227
46 fa_1_COUT_019:45 fa_1_COUT_019:46 8.92397227
47 fa_1_COUT_019:46 fa_1_COUT_019:47 8.92397227
48 fa_1_COUT_019:47 fa_1_COUT_019:48 8.92397227
49 fa_1_COUT_019:48 fa_1_COUT_019:49 8.92397227
50 fa_1_COUT_019:49 fa_1_COUT_019:50 8.92397227
51 fa_1_COUT_019:50 fa_1_COUT_019:51 8.92397227
52 fa_1_COUT_019:51 fa_1_COUT_019:52 8.92397227
53 fa_1_COUT_019:52 fa_1_COUT_019:53 8.92397227
54 fa_1_COUT_019:53 fa_1_COUT_019:54 8.92397227
55 fa_1_COUT_019:54 fa_1_COUT_019:55 8.92397227
56 fa_1_COUT_019:55 fa_1_COUT_019:56 8.92397227
57 fa_1_COUT_019:56 fa_1_COUT_019:57 8.92397227
58 fa_1_COUT_019:57 fa_1_COUT_019:58 8.92397227
59 fa_1_COUT_019:58 fa_1_COUT_019:59 8.92397227
60 fa_1_COUT_019:59 fa_1_COUT_019:60 8.92397227
61 fa_1_COUT_019:60 fa_1_COUT_019:61 8.92397227
62 fa_1_COUT_019:61 fa_1_COUT_019:62 8.92397227
63 fa_1_COUT_019:62 fa_1_COUT_019:63 8.92397227
64 fa_1_COUT_019:63 fa_1_COUT_019:64 8.92397227
65 fa_1_COUT_019:64 fa_1_COUT_019:65 8.92397227
66 fa_1_COUT_019:65 fa_1_COUT_019:66 8.92397227
67 fa_1_COUT_019:66 fa_1_COUT_019:67 8.92397227
68 fa_1_COUT_019:67 fa_1_COUT_019:68 8.92397227
69 fa_1_COUT_019:68 fa_1_COUT_019:69 8.92397227
70 fa_1_COUT_019:69 fa_1_COUT_019:70 8.92397227
71 fa_1_COUT_019:70 fa_1_COUT_019:71 8.92397227
72 fa_1_COUT_019:71 fa_1_COUT_019:72 8.92397227
73 fa_1_COUT_019:72 fa_1_COUT_019:73 8.92397227
74 fa_1_COUT_019:73 fa_1_COUT_019:74 8.92397227
75 fa_1_COUT_019:74 fa_1_COUT_019:75 8.92397227
76 fa_1_COUT_019:75 fa_1_COUT_019:76 8.92397227
77 fa_1_COUT_019:76 fa_1_COUT_019:77 8.92397227
78 fa_1_COUT_019:77 fa_1_COUT_019:78 8.92397227
79 fa_1_COUT_019:78 fa_1_COUT_019:79 8.92397227
80 fa_1_COUT_019:79 fa_1_COUT_019:80 8.92397227
81 fa_1_COUT_019:80 fa_1_COUT_019:81 8.92397227
82 fa_1_COUT_019:81 fa_1_COUT_019:82 8.92397227
83 fa_1_COUT_019:82 fa_1_COUT_019:83 8.92397227
84 fa_1_COUT_019:83 fa_1_COUT_019:84 8.92397227
85 fa_1_COUT_019:84 fa_1_COUT_019:85 8.92397227
86 fa_1_COUT_019:85 fa_1_COUT_019:86 8.92397227
87 fa_1_COUT_019:86 fa_1_COUT_019:87 8.92397227
88 fa_1_COUT_019:87 fa_1_COUT_019:88 8.92397227
89 fa_1_COUT_019:88 fa_1_COUT_019:89 8.92397227
90 fa_1_COUT_019:89 fa_1_COUT_019:90 8.92397227
91 fa_1_COUT_019:90 fa_1_COUT_019:91 8.92397227
92 fa_1_COUT_019:91 fa_1_COUT_019:92 8.92397227
93 fa_1_COUT_019:92 fa_1_COUT_019:93 8.92397227
94 fa_1_COUT_019:93 fa_1_COUT_019:94 8.92397227
95 fa_1_COUT_019:94 fa_1_COUT_019:95 8.92397227
96 fa_1_COUT_019:95 fa_1_COUT_019:96 8.92397227
97 fa_1_COUT_019:96 fa_1_COUT_019:97 8.92397227
98 fa_1_COUT_019:97 fa_1_COUT_019:98 8.92397227
99 fa_1_COUT_019:98 fa_1_COUT_019:99 8.92397227
100 fa_1_COUT_019:99 fa_1_COUT_019:100 8.92397227
101 fa_1_COUT_019:100 fa_1_COUT_019:101 8.92397227
102 fa_1_COUT_019:101 fa_1_COUT_019:102 8.92397227
103 fa_1_COUT_019:102 fa_1_COUT_019:103 8.92397227
104 fa_1_COUT_019:103 fa_1_COUT_019:104 8.92397227
105 fa_1_COUT_019:104 fa_1_COUT_019:105 8.92397227
106 fa_1_COUT_019:105 fa_1_COUT_019:106 8.92397227
107 fa_1_COUT_019:106 fa_1_COUT_019:107 8.92397227
108 fa_1_COUT_019:107 fa_1_COUT_019:108 8.92397227
109 fa_1_COUT_019:108 fa_1_COUT_019:109 8.92397227
110 fa_1_COUT_019:109 fa_1_COUT_019:110 8.92397227
111 fa_1_COUT_019:110 fa_1_COUT_019:111 8.92397227
112 fa_1_COUT_019:111 fa_1_COUT_019:112 8.92397227
113 fa_1_COUT_019:112 fa_1_COUT_019:113 8.92397227
114 fa_1_COUT_019:113 fa_1_COUT_019:114 8.92397227
115 fa_1_COUT_019:114 fa_1_COUT_019:115 8.92397227
116 fa_1_COUT_019:115 fa_1_COUT_019:116 8.92397227
117 fa_1_COUT_019:116 fa_1_COUT_019:117 8.92397227
118 fa_1_COUT_019:117 fa_1_COUT_019:118 8.92397227
119 fa_1_COUT_019:118 fa_1_COUT_019:119 8.92397227
120 fa_1_COUT_019:119 fa_1_COUT_019:120 8.92397227
121 fa_1_COUT_019:120 fa_1_COUT_019:121 8.92397227
122 fa_1_COUT_019:121 fa_1_COUT_019:122 8.92397227
123 fa_1_COUT_019:122 fa_1_COUT_019:123 8.92397227
124 fa_1_COUT_019:123 fa_1_COUT_019:124 8.92397227
125 fa_1_COUT_019:124 fa_1_COUT_019:125 8.92397227
126 fa_1_COUT_019:125 fa_1_COUT_019:126 8.92397227
127 fa_1_COUT_019:126 fa_1_COUT_019:127 8.92397227
128 fa_1_COUT_019:127 fa_1_COUT_019:128 8.92397227
129 fa_1_COUT_019:128 fa_1_COUT_019:129 8.92397227
130 fa_1_COUT_019:129 fa_1_COUT_019:130 8.92397227
131 fa_1_COUT_019:130 u1:A 0
*END
