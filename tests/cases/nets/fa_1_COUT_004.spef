// Written by abceff nets -seed 1
// Case net fa_1_COUT_004: fa_1 COUT driving a htree of fanout 2 in met1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_COUT_004"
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

*D_NET fa_1_COUT_004 104.34413
*CONN
*I u0:COUT O *D sky130_fd_sc_hd__fa_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 fa_1_COUT_004:1 0.420742459
2 fa_1_COUT_004:2 0.841484918
3 fa_1_COUT_004:3 0.841484918
4 fa_1_COUT_004:4 0.841484918
5 fa_1_COUT_004:5 0.841484918
6 fa_1_COUT_004:6 0.841484918
7 fa_1_COUT_004:7 0.841484918
8 fa_1_COUT_004:8 0.841484918
9 fa_1_COUT_004:9 0.841484918
10 fa_1_COUT_004:10 0.841484918
11 fa_1_COUT_004:11 0.841484918
12 fa_1_COUT_004:12 0.841484918
13 fa_1_COUT_004:13 0.841484918
14 fa_1_COUT_004:14 0.841484918
15 fa_1_COUT_004:15 0.841484918
16 fa_1_COUT_004:16 0.841484918
17 fa_1_COUT_004:17 0.841484918
18 fa_1_COUT_004:18 0.841484918
19 fa_1_COUT_004:19 0.841484918
20 fa_1_COUT_004:20 0.841484918
21 fa_1_COUT_004:21 0.841484918
22 fa_1_COUT_004:22 0.841484918
23 fa_1_COUT_004:23 0.841484918
24 fa_1_COUT_004:24 0.841484918
25 fa_1_COUT_004:25 0.841484918
26 fa_1_COUT_004:26 0.841484918
27 fa_1_COUT_004:27 0.841484918
28 fa_1_COUT_004:28 0.841484918
29 fa_1_COUT_004:29 0.841484918
30 fa_1_COUT_004:30 0.841484918
31 fa_1_COUT_004:31 0.841484918
32 fa_1_COUT_004:32 0.841484918
33 fa_1_COUT_004:33 0.841484918
34 fa_1_COUT_004:34 0.841484918
35 fa_1_COUT_004:35 0.841484918
36 fa_1_COUT_004:36 0.841484918
37 fa_1_COUT_004:37 0.841484918
38 fa_1_COUT_004:38 0.841484918
39 fa_1_COUT_004:39 0.841484918
40 fa_1_COUT_004:40 0.841484918
41 fa_1_COUT_004:41 0.841484918
42 fa_1_COUT_004:42 0.841484918
43 fa_1_COUT_004:43 0.841484918
44 fa_1_COUT_004:44 0.841484918
45 fa_1_COUT_004:45 0.841484918
46 fa_1_COUT_004:46 0.841484918
47 fa_1_COUT_004:47 0.841484918
48 fa_1_COUT_004:48 0.841484918
49 fa_1_COUT_004:49 0.841484918
50 fa_1_COUT_004:50 0.841484918
51 fa_1_COUT_004:51 0.841484918
52 fa_1_COUT_004:52 0.841484918
53 fa_1_COUT_004:53 0.841484918
54 fa_1_COUT_004:54 0.841484918
55 fa_1_COUT_004:55 0.841484918
56 fa_1_COUT_004:56 0.841484918
57 fa_1_COUT_004:57 0.841484918
58 fa_1_COUT_004:58 0.841484918
59 fa_1_COUT_004:59 0.841484918
60 fa_1_COUT_004:60 0.841484918
61 fa_1_COUT_004:61 0.841484918
62 fa_1_COUT_004:62 0.841484918
63 fa_1_COUT_004:63 1.26222738
64 fa_1_COUT_004:64 0.841484918
65 fa_1_COUT_004:65 0.841484918
66 fa_1_COUT_004:66 0.841484918
67 fa_1_COUT_004:67 0.841484918
68 fa_1_COUT_004:68 0.841484918
69 fa_1_COUT_004:69 0.841484918
70 fa_1_COUT_004:70 0.841484918
71 fa_1_COUT_004:71 0.841484918
72 fa_1_COUT_004:72 0.841484918
73 fa_1_COUT_004:73 0.841484918
74 fa_1_COUT_004:74 0.841484918
75 fa_1_COUT_004:75 0.841484918
76 fa_1_COUT_004:76 0.841484918
77 fa_1_COUT_004:77 0.841484918
78 fa_1_COUT_004:78 0.841484918
79 fa_1_COUT_004:79 0.841484918
80 fa_1_COUT_004:80 0.841484918
81 fa_1_COUT_004:81 0.841484918
82 fa_1_COUT_004:82 0.841484918
83 fa_1_COUT_004:83 0.841484918
84 fa_1_COUT_004:84 0.841484918
85 fa_1_COUT_004:85 0.841484918
86 fa_1_COUT_004:86 0.841484918
87 fa_1_COUT_004:87 0.841484918
88 fa_1_COUT_004:88 0.841484918
89 fa_1_COUT_004:89 0.841484918
90 fa_1_COUT_004:90 0.841484918
91 fa_1_COUT_004:91 0.841484918
92 fa_1_COUT_004:92 0.841484918
93 fa_1_COUT_004:93 0.841484918
94 fa_1_COUT_004:94 0.420742459
95 fa_1_COUT_004:95 0.841484918
96 fa_1_COUT_004:96 0.841484918
97 fa_1_COUT_004:97 0.841484918
98 fa_1_COUT_004:98 0.841484918
99 fa_1_COUT_004:99 0.841484918
100 fa_1_COUT_004:100 0.841484918
101 fa_1_COUT_004:101 0.841484918
102 fa_1_COUT_004:102 0.841484918
103 fa_1_COUT_004:103 0.841484918
104 fa_1_COUT_004:104 0.841484918
105 fa_1_COUT_004:105 0.841484918
106 fa_1_COUT_004:106 0.841484918
107 fa_1_COUT_004:107 0.841484918
108 fa_1_COUT_004:108 0.841484918
109 fa_1_COUT_004:109 0.841484918
110 fa_1_COUT_004:110 0.841484918
111 fa_1_COUT_004:111 0.841484918
112 fa_1_COUT_004:112 0.841484918
113 fa_1_COUT_004:113 0.841484918
114 fa_1_COUT_004:114 0.841484918
115 fa_1_COUT_004:115 0.841484918
116 fa_1_COUT_004:116 0.841484918
117 fa_1_COUT_004:117 0.841484918
118 fa_1_COUT_004:118 0.841484918
119 fa_1_COUT_004:119 0.841484918
120 fa_1_COUT_004:120 0.841484918
121 fa_1_COUT_004:121 0.841484918
122 fa_1_COUT_004:122 0.841484918
123 fa_1_COUT_004:123 0.841484918
124 fa_1_COUT_004:124 0.841484918
125 fa_1_COUT_004:125 0.420742459
*RES
1 u0:COUT fa_1_COUT_004:1 0
2 fa_1_COUT_004:1 fa_1_COUT_004:2 8.86593622
3 fa_1_COUT_004:2 fa_1_COUT_004:3 8.86593622
4 fa_1_COUT_004:3 fa_1_COUT_004:4 8.86593622
5 fa_1_COUT_004:4 fa_1_COUT_004:5 8.86593622
6 fa_1_COUT_004:5 fa_1_COUT_004:6 8.86593622
7 fa_1_COUT_004:6 fa_1_COUT_004:7 8.86593622
8 fa_1_COUT_004:7 fa_1_COUT_004:8 8.86593622
9 fa_1_COUT_004:8 fa_1_COUT_004:9 8.86593622
10 fa_1_COUT_004:9 fa_1_COUT_004:10 8.86593622
11 fa_1_COUT_004:10 fa_1_COUT_004:11 8.86593622
12 fa_1_COUT_004:11 fa_1_COUT_004:12 8.86593622
13 fa_1_COUT_004:12 fa_1_COUT_004:13 8.86593622
14 fa_1_COUT_004:13 fa_1_COUT_004:14 8.86593622
15 fa_1_COUT_004:14 fa_1_COUT_004:15 8.86593622
16 fa_1_COUT_004:15 fa_1_COUT_004:16 8.86593622
17 fa_1_COUT_004:16 fa_1_COUT_004:17 8.86593622
18 fa_1_COUT_004:17 fa_1_COUT_004:18 8.86593622
19 fa_1_COUT_004:18 fa_1_COUT_004:19 8.86593622
20 fa_1_COUT_004:19 fa_1_COUT_004:20 8.86593622
21 fa_1_COUT_004:20 fa_1_COUT_004:21 8.86593622
22 fa_1_COUT_004:21 fa_1_COUT_004:22 8.86593622
23 fa_1_COUT_004:22 fa_1_COUT_004:23 8.86593622
24 fa_1_COUT_004:23 fa_1_COUT_004:24 8.86593622
25 fa_1_COUT_004:24 fa_1_COUT_004:25 8.86593622
26 fa_1_COUT_004:25 fa_1_COUT_004:26 8.86593622
27 fa_1_COUT_004:26 fa_1_COUT_004:27 8.86593622
28 fa_1_COUT_004:27 fa_1_COUT_004:28 8.86593622
29 fa_1_COUT_004:28 fa_1_COUT_004:29 8.86593622
30 fa_1_COUT_004:29 fa_1_COUT_004:30 8.86593622
31 fa_1_COUT_004:30 fa_1_COUT_004:31 8.86593622
32 fa_1_COUT_004:31 fa_1_COUT_004:32 8.86593622
33 fa_1_COUT_004:32 fa_1_COUT_004:33 8.86593622
34 fa_1_COUT_004:33 fa_1_COUT_004:34 8.86593622
35 fa_1_COUT_004:34 fa_1_COUT_004:35 8.86593622
36 fa_1_COUT_004:35 fa_1_COUT_004:36 8.86593622
37 fa_1_COUT_004:36 fa_1_COUT_004:37 8.86593622
38 fa_1_COUT_004:37 fa_1_COUT_004:38 8.86593622
39 fa_1_COUT_004:38 fa_1_COUT_004:39 8.86593622
40 fa_1_COUT_004:39 fa_1_COUT_004:40 8.86593622
41 fa_1_COUT_004:40 fa_1_COUT_004:41 8.86593622
42 fa_1_COUT_004:41 fa_1_COUT_004:42 8.86593622
43 fa_1_COUT_004:42 fa_1_COUT_004:43 8.86593622
44 fa_1_COUT_004:43 fa_1_COUT_004:44 8.86593622
45 fa_1_COUT_004:44 fa_1_COUT_004:45 8.86593622
46 fa_1_COUT_004:45 fa_1_COUT_004:46 8.86593622
47 fa_1_COUT_004:46 fa_1_COUT_004:47 8.86593622
48 fa_1_COUT_004:47 fa_1_COUT_004:48 8.86593622
49 fa_1_COUT_004:48 fa_1_COUT_004:49 8.86593622
50 fa_1_COUT_004:49 fa_1_COUT_004:50 8.86593622
51 fa_1_COUT_004:50 fa_1_COUT_004:51 8.86593622
52 fa_1_COUT_004:51 fa_1_COUT_004:52 8.86593622
53 fa_1_COUT_004:52 fa_1_COUT_004:53 8.86593622
54 fa_1_COUT_004:53 fa_1_COUT_004:54 8.86593622
55 fa_1_COUT_004:54 fa_1_COUT_004:55 8.86593622
56 fa_1_COUT_004:55 fa_1_COUT_004:56 8.86593622
57 fa_1_COUT_004:56 fa_1_COUT_004:57 8.86593622
58 fa_1_COUT_004:57 fa_1_COUT_004:58 8.86593622
59 fa_1_COUT_004:58 fa_1_COUT_004:59 8.86593622
60 fa_1_COUT_004:59 fa_1_COUT_004:60 8.86593622
61 fa_1_COUT_004:60 fa_1_COUT_004:61 8.86593622
62 fa_1_COUT_004:61 fa_1_COUT_004:62 8.86593622
63 fa_1_COUT_004:62 fa_1_COUT_004:63 8.86593622
64 fa_1_COUT_004:63 fa_1_COUT_004:64 8.86593622
65 fa_1_COUT_004:64 fa_1_COUT_004:65 8.86593622
66 fa_1_COUT_004:65 fa_1_COUT_004:66 8.86593622
67 fa_1_COUT_004:66 fa_1_COUT_004:67 8.86593622
68 fa_1_COUT_004:67 fa_1_COUT_004:68 8.86593622
69 fa_1_COUT_004:68 fa_1_COUT_004:69 8.86593622
70 fa_1_COUT_004:69 fa_1_COUT_004:70 8.86593622
71 fa_1_COUT_004:70 fa_1_COUT_004:71 8.86593622
72 fa_1_COUT_004:71 fa_1_COUT_004:72 8.86593622
73 fa_1_COUT_004:72 fa_1_COUT_004:73 8.86593622
74 fa_1_COUT_004:73 fa_1_COUT_004:74 8.86593622
75 fa_1_COUT_004:74 fa_1_COUT_004:75 8.86593622
76 fa_1_COUT_004:75 fa_1_COUT_004:76 8.86593622
77 fa_1_COUT_004:76 fa_1_COUT_004:77 8.86593622
78 fa_1_COUT_004:77 fa_1_COUT_004:78 8.86593622
79 fa_1_COUT_004:78 fa_1_COUT_004:79 8.86593622
80 fa_1_COUT_004:79 fa_1_COUT_004:80 8.86593622
81 fa_1_COUT_004:80 fa_1_COUT_004:81 8.86593622
82 fa_1_COUT_004:81 fa_1_COUT_004:82 8.86593622
83 fa_1_COUT_004:82 fa_1_COUT_004:83 8.86593622
84 fa_1_COUT_004:83 fa_1_COUT_004:84 8.86593622
85 fa_1_COUT_004:84 fa_1_COUT_004:85 8.86593622
86 fa_1_COUT_004:85 fa_1_COUT_004:86 8.86593622
87 fa_1_COUT_004:86 fa_1_COUT_004:87 8.86593622
88 fa_1_COUT_004:87 fa_1_COUT_004:88 8.86593622
89 fa_1_COUT_004:88 fa_1_COUT_004:89 8.86593622
90 fa_1_COUT_004:89 fa_1_COUT_004:90 8.86593622
91 fa_1_COUT_004:90 fa_1_COUT_004:91 8.86593622
92 fa_1_COUT_004:91 fa_1_COUT_004:92 8.86593622
93 fa_1_COUT_004:92 fa_1_COUT_004:93 8.86593622
94 fa_1_COUT_004:93 fa_1_COUT_004:94 8.86593622
95 fa_1_COUT_004:94 u1:A 0
96 fa_1_COUT_004:63 fa_1_COUT_004:95 8.86593622
97 fa_1_COUT_004:95 fa_1_COUT_004:96 8.86593622
98 fa_1_COUT_004:96 fa_1_COUT_004:97 8.86593622
99 fa_1_COUT_004:97 fa_1_COUT_004:98 8.86593622
100 fa_1_COUT_004:98 fa_1_COUT_004:99 8.86593622
101 fa_1_COUT_004:99 fa_1_COUT_004:100 8.86593622
102 fa_1_COUT_004:100 fa_1_COUT_004:101 8.86593622
103 fa_1_COUT_004:101 fa_1_COUT_004:102 8.86593622
104 fa_1_COUT_004:102 fa_1_COUT_004:103 8.86593622
105 fa_1_COUT_004:103 fa_1_COUT_004:104 8.86593622
106 fa_1_COUT_004:104 fa_1_COUT_004:105 8.86593622
107 fa_1_COUT_004:105 fa_1_COUT_004:106 8.86593622
108 fa_1_COUT_004:106 fa_1_COUT_004:107 8.86593622
109 fa_1_COUT_004:107 fa_1_COUT_004:108 8.86593622
110 fa_1_COUT_004:108 fa_1_COUT_004:109 8.86593622
111 fa_1_COUT_004:109 fa_1_COUT_004:110 8.86593622
112 fa_1_COUT_004:110 fa_1_COUT_004:111 8.86593622
113 fa_1_COUT_004:111 fa_1_COUT_004:112 8.86593622
114 fa_1_COUT_004:112 fa_1_COUT_004:113 8.86593622
115 fa_1_COUT_004:113 fa_1_COUT_004:114 8.86593622
116 fa_1_COUT_004:114 fa_1_COUT_004:115 8.86593622
117 fa_1_COUT_004:115 fa_1_COUT_004:116 8.86593622
118 fa_1_COUT_004:116 fa_1_COUT_004:117 8.86593622
119 fa_1_COUT_004:117 fa_1_COUT_004:118 8.86593622
120 fa_1_COUT_004:118 fa_1_COUT_004:119 8.86593622
121 fa_1_COUT_004:119 fa_1_COUT_004:120 8.86593622
122 fa_1_COUT_004:120 fa_1_COUT_004:121 8.86593622
123 fa_1_COUT_004:121 fa_1_COUT_004:122 8.86593622
124 fa_1_COUT_004:122 fa_1_COUT_004:123 8.86593622
125 fa_1_COUT_004:123 fa_1_COUT_004:124 8.86593622
126 fa_1_COUT_004:124 fa_1_COUT_004:125 8.86593622
127 fa_1_COUT_004:125 u2:A 0
*END
