// Written by abceff nets -seed 1
// Case net mux2i_4_Y_003: mux2i_4 Y driving a comb of fanout 2 in met2
*SPEF "IEEE 1481-1998"
*DESIGN "mux2i_4_Y_003"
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

*D_NET mux2i_4_Y_003 102.693424
*CONN
*I u0:Y O *D sky130_fd_sc_hd__mux2i_4
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 mux2i_4_Y_003:1 0.388990241
2 mux2i_4_Y_003:2 0.777980483
3 mux2i_4_Y_003:3 0.777980483
4 mux2i_4_Y_003:4 0.777980483
5 mux2i_4_Y_003:5 0.777980483
6 mux2i_4_Y_003:6 0.777980483
7 mux2i_4_Y_003:7 0.777980483
8 mux2i_4_Y_003:8 0.777980483
9 mux2i_4_Y_003:9 0.777980483
10 mux2i_4_Y_003:10 0.777980483
11 mux2i_4_Y_003:11 0.777980483
12 mux2i_4_Y_003:12 0.777980483
13 mux2i_4_Y_003:13 0.777980483
14 mux2i_4_Y_003:14 0.777980483
15 mux2i_4_Y_003:15 0.777980483
16 mux2i_4_Y_003:16 0.777980483
17 mux2i_4_Y_003:17 0.777980483
18 mux2i_4_Y_003:18 0.777980483
19 mux2i_4_Y_003:19 0.777980483
20 mux2i_4_Y_003:20 0.777980483
21 mux2i_4_Y_003:21 0.777980483
22 mux2i_4_Y_003:22 0.777980483
23 mux2i_4_Y_003:23 0.777980483
24 mux2i_4_Y_003:24 0.777980483
25 mux2i_4_Y_003:25 0.777980483
26 mux2i_4_Y_003:26 0.777980483
27 mux2i_4_Y_003:27 0.777980483
28 mux2i_4_Y_003:28 0.777980483
29 mux2i_4_Y_003:29 0.777980483
30 mux2i_4_Y_003:30 0.777980483
31 mux2i_4_Y_003:31 0.777980483
32 mux2i_4_Y_003:32 0.777980483
33 mux2i_4_Y_003:33 0.777980483
34 mux2i_4_Y_003:34 0.777980483
35 mux2i_4_Y_003:35 0.777980483
36 mux2i_4_Y_003:36 0.777980483
37 mux2i_4_Y_003:37 0.777980483
38 mux2i_4_Y_003:38 0.777980483
39 mux2i_4_Y_003:39 0.777980483
40 mux2i_4_Y_003:40 0.777980483
41 mux2i_4_Y_003:41 0.777980483
42 mux2i_4_Y_003:42 0.777980483
43 mux2i_4_Y_003:43 0.777980483
44 mux2i_4_Y_003:44 0.777980483
45 mux2i_4_Y_003:45 1.16697072
46 mux2i_4_Y_003:46 0.777980483
47 mux2i_4_Y_003:47 0.777980483
48 mux2i_4_Y_003:48 0.777980483
49 mux2i_4_Y_003:49 0.777980483
50 mux2i_4_Y_003:50 0.777980483
51 mux2i_4_Y_003:51 0.777980483
52 mux2i_4_Y_003:52 0.777980483
53 mux2i_4_Y_003:53 0.777980483
54 mux2i_4_Y_003:54 0.777980483
55 mux2i_4_Y_003:55 0.777980483
56 mux2i_4_Y_003:56 0.777980483
57 mux2i_4_Y_003:57 0.777980483
58 mux2i_4_Y_003:58 0.777980483
59 mux2i_4_Y_003:59 0.777980483
60 mux2i_4_Y_003:60 0.777980483
61 mux2i_4_Y_003:61 0.777980483
62 mux2i_4_Y_003:62 0.777980483
63 mux2i_4_Y_003:63 0.777980483
64 mux2i_4_Y_003:64 0.777980483
65 mux2i_4_Y_003:65 0.777980483
66 mux2i_4_Y_003:66 0.777980483
67 mux2i_4_Y_003:67 0.388990241
68 mux2i_4_Y_003:68 0.777980483
69 mux2i_4_Y_003:69 0.777980483
70 mux2i_4_Y_003:70 0.777980483
71 mux2i_4_Y_003:71 0.777980483
72 mux2i_4_Y_003:72 0.777980483
73 mux2i_4_Y_003:73 0.777980483
74 mux2i_4_Y_003:74 0.777980483
75 mux2i_4_Y_003:75 0.777980483
76 mux2i_4_Y_003:76 0.777980483
77 mux2i_4_Y_003:77 0.777980483
78 mux2i_4_Y_003:78 0.777980483
79 mux2i_4_Y_003:79 0.777980483
80 mux2i_4_Y_003:80 0.777980483
81 mux2i_4_Y_003:81 0.777980483
82 mux2i_4_Y_003:82 0.777980483
83 mux2i_4_Y_003:83 0.777980483
84 mux2i_4_Y_003:84 0.777980483
85 mux2i_4_Y_003:85 0.777980483
86 mux2i_4_Y_003:86 0.777980483
87 mux2i_4_Y_003:87 0.777980483
88 mux2i_4_Y_003:88 0.777980483
89 mux2i_4_Y_003:89 0.777980483
90 mux2i_4_Y_003:90 0.777980483
91 mux2i_4_Y_003:91 0.777980483
92 mux2i_4_Y_003:92 0.777980483
93 mux2i_4_Y_003:93 0.777980483
94 mux2i_4_Y_003:94 0.777980483
95 mux2i_4_Y_003:95 0.777980483
96 mux2i_4_Y_003:96 0.777980483
97 mux2i_4_Y_003:97 0.777980483
98 mux2i_4_Y_003:98 0.777980483
99 mux2i_4_Y_003:99 0.777980483
100 mux2i_4_Y_003:100 0.777980483
101 mux2i_4_Y_003:101 0.777980483
102 mux2i_4_Y_003:102 0.777980483
103 mux2i_4_Y_003:103 0.777980483
104 mux2i_4_Y_003:104 0.777980483
105 mux2i_4_Y_003:105 0.777980483
106 mux2i_4_Y_003:106 0.777980483
107 mux2i_4_Y_003:107 0.777980483
108 mux2i_4_Y_003:108 0.777980483
109 mux2i_4_Y_003:109 0.777980483
110 mux2i_4_Y_003:110 0.777980483
111 mux2i_4_Y_003:111 0.777980483
112 mux2i_4_Y_003:112 0.777980483
113 mux2i_4_Y_003:113 0.777980483
114 mux2i_4_Y_003:114 0.777980483
115 mux2i_4_Y_003:115 0.777980483
116 mux2i_4_Y_003:116 0.777980483
117 mux2i_4_Y_003:117 0.777980483
118 mux2i_4_Y_003:118 0.777980483
119 mux2i_4_Y_003:119 0.777980483
120 mux2i_4_Y_003:120 0.777980483
121 mux2i_4_Y_003:121 0.777980483
122 mux2i_4_Y_003:122 0.777980483
123 mux2i_4_Y_003:123 0.777980483
124 mux2i_4_Y_003:124 0.777980483
125 mux2i_4_Y_003:125 0.777980483
126 mux2i_4_Y_003:126 0.777980483
127 mux2i_4_Y_003:127 0.777980483
128 mux2i_4_Y_003:128 0.777980483
129 mux2i_4_Y_003:129 0.777980483
130 mux2i_4_Y_003:130 0.777980483
131 mux2i_4_Y_003:131 0.777980483
132 mux2i_4_Y_003:132 0.777980483
133 mux2i_4_Y_003:133 0.388990241
*RES
1 u0:Y mux2i_4_Y_003:1 0
2 mux2i_4_Y_003:1 mux2i_4_Y_003:2 8.91803989
3 mux2i_4_Y_003:2 mux2i_4_Y_003:3 8.91803989
4 mux2i_4_Y_003:3 mux2i_4_Y_003:4 8.91803989
5 mux2i_4_Y_003:4 mux2i_4_Y_003:5 8.91803989
6 mux2i_4_Y_003:5 mux2i_4_Y_003:6 8.91803989
7 mux2i_4_Y_003:6 mux2i_4_Y_003:7 8.91803989
8 mux2i_4_Y_003:7 mux2i_4_Y_003:8 8.91803989
9 mux2i_4_Y_003:8 mux2i_4_Y_003:9 8.91803989
10 mux2i_4_Y_003:9 mux2i_4_Y_003:10 8.91803989
11 mux2i_4_Y_003:10 mux2i_4_Y_003:11 8.91803989
12 mux2i_4_Y_003:11 mux2i_4_Y_003:12 8.91803989
13 mux2i_4_Y_003:12 mux2i_4_Y_003:13 8.91803989
14 mux2i_4_Y_003:13 mux2i_4_Y_003:14 8.91803989
15 mux2i_4_Y_003:14 mux2i_4_Y_003:15 8.91803989
16 mux2i_4_Y_003:15 mux2i_4_Y_003:16 8.91803989
17 mux2i_4_Y_003:16 mux2i_4_Y_003:17 8.91803989
18 mux2i_4_Y_003:17 mux2i_4_Y_003:18 8.91803989
19 mux2i_4_Y_003:18 mux2i_4_Y_003:19 8.91803989
20 mux2i_4_Y_003:19 mux2i_4_Y_003:20 8.91803989
21 mux2i_4_Y_003:20 mux2i_4_Y_003:21 8.91803989
22 mux2i_4_Y_003:21 mux2i_4_Y_003:22 8.91803989
23 mux2i_4_Y_003:22 mux2i_4_Y_003:23 8.91803989
24 mux2i_4_Y_003:23 mux2i_4_Y_003:24 8.91803989
25 mux2i_4_Y_003:24 mux2i_4_Y_003:25 8.91803989
26 mux2i_4_Y_003:25 mux2i_4_Y_003:26 8.91803989
27 mux2i_4_Y_003:26 mux2i_4_Y_003:27 8.91803989
28 mux2i_4_Y_003:27 mux2i_4_Y_003:28 8.91803989
29 mux2i_4_Y_003:28 mux2i_4_Y_003:29 8.91803989
30 mux2i_4_Y_003:29 mux2i_4_Y_003:30 8.91803989
31 mux2i_4_Y_003:30 mux2i_4_Y_003:31 8.91803989
32 mux2i_4_Y_003:31 mux2i_4_Y_003:32 8.91803989
33 mux2i_4_Y_003:32 mux2i_4_Y_003:33 8.91803989
34 mux2i_4_Y_003:33 mux2i_4_Y_003:34 8.91803989
35 mux2i_4_Y_003:34 mux2i_4_Y_003:35 8.91803989
36 mux2i_4_Y_003:35 mux2i_4_Y_003:36 8.91803989
37 mux2i_4_Y_003:36 mux2i_4_Y_003:37 8.91803989
38 mux2i_4_Y_003:37 mux2i_4_Y_003:38 8.91803989
39 mux2i_4_Y_003:38 mux2i_4_Y_003:39 8.91803989
40 mux2i_4_Y_003:39 mux2i_4_Y_003:40 8.91803989
41 mux2i_4_Y_003:40 mux2i_4_Y_003:41 8.91803989
42 mux2i_4_Y_003:41 mux2i_4_Y_003:42 8.91803989
43 mux2i_4_Y_003:42 mux2i_4_Y_003:43 8.91803989
44 mux2i_4_Y_003:43 mux2i_4_Y_003:44 8.91803989
45 mux2i_4_Y_003:44 mux2i_4_Y_003:45 8.91803989
46 mux2i_4_Y_003:45 mux2i_4_Y_003:46 8.91803989
47 mux2i_4_Y_003:46 mux2i_4_Y_003:47 8.91803989
48 mux2i_4_Y_003:47 mux2i_4_Y_003:48 8.91803989
49 mux2i_4_Y_003:48 mux2i_4_Y_003:49 8.91803989
50 mux2i_4_Y_003:49 mux2i_4_Y_003:50 8.91803989
51 mux2i_4_Y_003:50 mux2i_4_Y_003:51 8.91803989
52 mux2i_4_Y_003:51 mux2i_4_Y_003:52 8.91803989
53 mux2i_4_Y_003:52 mux2i_4_Y_003:53 8.91803989
54 mux2i_4_Y_003:53 mux2i_4_Y_003:54 8.91803989
55 mux2i_4_Y_003:54 mux2i_4_Y_003:55 8.91803989
56 mux2i_4_Y_003:55 mux2i_4_Y_003:56 8.91803989
57 mux2i_4_Y_003:56 mux2i_4_Y_003:57 8.91803989
58 mux2i_4_Y_003:57 mux2i_4_Y_003:58 8.91803989
59 mux2i_4_Y_003:58 mux2i_4_Y_003:59 8.91803989
60 mux2i_4_Y_003:59 mux2i_4_Y_003:60 8.91803989
61 mux2i_4_Y_003:60 mux2i_4_Y_003:61 8.91803989
62 mux2i_4_Y_003:61 mux2i_4_Y_003:62 8.91803989
63 mux2i_4_Y_003:62 mux2i_4_Y_003:63 8.91803989
64 mux2i_4_Y_003:63 mux2i_4_Y_003:64 8.91803989
65 mux2i_4_Y_003:64 mux2i_4_Y_003:65 8.91803989
66 mux2i_4_Y_003:65 mux2i_4_Y_003:66 8.91803989
67 mux2i_4_Y_003:66 mux2i_4_Y_003:67 8.91803989
68 mux2i_4_Y_003:67 u1:B 0
69 mux2i_4_Y_003:45 mux2i_4_Y_003:68 8.91803989
70 mux2i_4_Y_003:68 mux2i_4_Y_003:69 8.91803989
71 mux2i_4_Y_003:69 mux2i_4_Y_003:70 8.91803989
72 mux2i_4_Y_003:70 mux2i_4_Y_003:71 8.91803989
73 mux2i_4_Y_003:71 mux2i_4_Y_003:72 8.91803989
74 mux2i_4_Y_003:72 mux2i_4_Y_003:73 8.91803989
75 mux2i_4_Y_003:73 mux2i_4_Y_003:74 8.91803989
76 mux2i_4_Y_003:74 mux2i_4_Y_003:75 8.91803989
77 mux2i_4_Y_003:75 mux2i_4_Y_003:76 8.91803989
78 mux2i_4_Y_003:76 mux2i_4_Y_003:77 8.91803989
79 mux2i_4_Y_003:77 mux2i_4_Y_003:78 8.91803989
80 mux2i_4_Y_003:78 mux2i_4_Y_003:79 8.91803989
81 mux2i_4_Y_003:79 mux2i_4_Y_003:80 8.91803989
82 mux2i_4_Y_003:80 mux2i_4_Y_003:81 8.91803989
83 mux2i_4_Y_003:81 mux2i_4_Y_003:82 8.91803989
84 mux2i_4_Y_003:82 mux2i_4_Y_003:83 8.91803989
85 mux2i_4_Y_003:83 mux2i_4_Y_003:84 8.91803989
86 mux2i_4_Y_003:84 mux2i_4_Y_003:85 8.91803989
87 mux2i_4_Y_003:85 mux2i_4_Y_003:86 8.91803989
88 mux2i_4_Y_003:86 mux2i_4_Y_003:87 8.91803989
89 mux2i_4_Y_003:87 mux2i_4_Y_003:88 8.91803989
90 mux2i_4_Y_003:88 mux2i_4_Y_003:89 8.91803989
91 mux2i_4_Y_003:89 mux2i_4_Y_003:90 8.91803989
92 mux2i_4_Y_003:90 mux2i_4_Y_003:91 8.91803989
93 mux2i_4_Y_003:91 mux2i_4_Y_003:92 8.91803989
94 mux2i_4_Y_003:92 mux2i_4_Y_003:93 8.91803989
95 mux2i_4_Y_003:93 mux2i_4_Y_003:94 8.91803989
96 mux2i_4_Y_003:94 mux2i_4_Y_003:95 8.91803989
97 mux2i_4_Y_003:95 mux2i_4_Y_003:96 8.91803989
98 mux2i_4_Y_003:96 mux2i_4_Y_003:97 8.91803989
99 mux2i_4_Y_003:97 mux2i_4_Y_003:98 8.91803989
100 mux2i_4_Y_003:98 mux2i_4_Y_003:99 8.91803989
101 mux2i_4_Y_003:99 mux2i_4_Y_003:100 8.91803989
102 mux2i_4_Y_003:100 mux2i_4_Y_003:101 8.91803989
103 mux2i_4_Y_003:101 mux2i_4_Y_003:102 8.91803989
104 mux2i_4_Y_003:102 mux2i_4_Y_003:103 8.91803989
105 mux2i_4_Y_003:103 mux2i_4_Y_003:104 8.91803989
106 mux2i_4_Y_003:104 mux2i_4_Y_003:105 8.91803989
107 mux2i_4_Y_003:105 mux2i_4_Y_003:106 8.91803989
108 mux2i_4_Y_003:106 mux2i_4_Y_003:107 8.91803989
109 mux2i_4_Y_003:107 mux2i_4_Y_003:108 8.91803989
110 mux2i_4_Y_003:108 mux2i_4_Y_003:109 8.91803989
111 mux2i_4_Y_003:109 mux2i_4_Y_003:110 8.91803989
112 mux2i_4_Y_003:110 mux2i_4_Y_003:111 8.91803989
113 mux2i_4_Y_003:111 mux2i_4_Y_003:112 8.91803989
114 mux2i_4_Y_003:112 mux2i_4_Y_003:113 8.91803989
115 mux2i_4_Y_003:113 mux2i_4_Y_003:114 8.91803989
116 mux2i_4_Y_003:114 mux2i_4_Y_003:115 8.91803989
117 mux2i_4_Y_003:115 mux2i_4_Y_003:116 8.91803989
118 mux2i_4_Y_003:116 mux2i_4_Y_003:117 8.91803989
119 mux2i_4_Y_003:117 mux2i_4_Y_003:118 8.91803989
120 mux2i_4_Y_003:118 mux2i_4_Y_003:119 8.91803989
121 mux2i_4_Y_003:119 mux2i_4_Y_003:120 8.91803989
122 mux2i_4_Y_003:120 mux2i_4_Y_003:121 8.91803989
123 mux2i_4_Y_003:121 mux2i_4_Y_003:122 8.91803989
124 mux2i_4_Y_003:122 mux2i_4_Y_003:123 8.91803989
125 mux2i_4_Y_003:123 mux2i_4_Y_003:124 8.91803989
126 mux2i_4_Y_003:124 mux2i_4_Y_003:125 8.91803989
127 mux2i_4_Y_003:125 mux2i_4_Y_003:126 8.91803989
128 mux2i_4_Y_003:126 mux2i_4_Y_003:127 8.91803989
129 mux2i_4_Y_003:127 mux2i_4_Y_003:128 8.91803989
130 mux2i_4_Y_003:128 mux2i_4_Y_003:129 8.91803989
131 mux2i_4_Y_003:129 mux2i_4_Y_003:130 8.91803989
132 mux2i_4_Y_003:130 mux2i_4_Y_003:131 8.91803989
133 mux2i_4_Y_003:131 mux2i_4_Y_003:132 8.91803989
134 mux2i_4_Y_003:132 mux2i_4_Y_003:133 8.91803989
135 mux2i_4_Y_003:133 u2:B 0
*END
