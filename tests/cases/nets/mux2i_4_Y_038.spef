// Written by abceff nets -seed 1
// Case net mux2i_4_Y_038: mux2i_4 Y driving a star of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "mux2i_4_Y_038"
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

*D_NET mux2i_4_Y_038 113.243564
*CONN
*I u0:Y O *D sky130_fd_sc_hd__mux2i_4
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 mux2i_4_Y_038:1 0.871104342
2 mux2i_4_Y_038:2 0.871104342
3 mux2i_4_Y_038:3 0.871104342
4 mux2i_4_Y_038:4 0.871104342
5 mux2i_4_Y_038:5 0.871104342
6 mux2i_4_Y_038:6 0.871104342
7 mux2i_4_Y_038:7 0.871104342
8 mux2i_4_Y_038:8 0.871104342
9 mux2i_4_Y_038:9 0.871104342
10 mux2i_4_Y_038:10 0.871104342
11 mux2i_4_Y_038:11 0.871104342
12 mux2i_4_Y_038:12 0.871104342
13 mux2i_4_Y_038:13 0.871104342
14 mux2i_4_Y_038:14 0.871104342
15 mux2i_4_Y_038:15 0.871104342
16 mux2i_4_Y_038:16 0.871104342
17 mux2i_4_Y_038:17 0.871104342
18 mux2i_4_Y_038:18 0.871104342
19 mux2i_4_Y_038:19 0.871104342
20 mux2i_4_Y_038:20 0.871104342
21 mux2i_4_Y_038:21 0.871104342
22 mux2i_4_Y_038:22 0.871104342
23 mux2i_4_Y_038:23 0.871104342
24 mux2i_4_Y_038:24 0.871104342
25 mux2i_4_Y_038:25 0.871104342
26 mux2i_4_Y_038:26 0.871104342
27 mux2i_4_Y_038:27 0.871104342
28 mux2i_4_Y_038:28 0.871104342
29 mux2i_4_Y_038:29 0.871104342
30 mux2i_4_Y_038:30 0.871104342
31 mux2i_4_Y_038:31 0.871104342
32 mux2i_4_Y_038:32 0.871104342
33 mux2i_4_Y_038:33 0.871104342
34 mux2i_4_Y_038:34 0.871104342
35 mux2i_4_Y_038:35 0.871104342
36 mux2i_4_Y_038:36 0.871104342
37 mux2i_4_Y_038:37 0.871104342
38 mux2i_4_Y_038:38 0.871104342
39 mux2i_4_Y_038:39 0.871104342
40 mux2i_4_Y_038:40 0.871104342
41 mux2i_4_Y_038:41 0.871104342
42 mux2i_4_Y_038:42 0.871104342
43 mux2i_4_Y_038:43 0.871104342
44 mux2i_4_Y_038:44 0.871104342
45 mux2i_4_Y_038:45 0.871104342
46 mux2i_4_Y_038:46 0.871104342
47 mux2i_4_Y_038:47 0.871104342
48 mux2i_4_Y_038:48 0.871104342
49 mux2i_4_Y_038:49 0.871104342
50 mux2i_4_Y_038:50 0.871104342
51 mux2i_4_Y_038:51 0.871104342
52 mux2i_4_Y_038:52 0.871104342
53 mux2i_4_Y_038:53 0.871104342
54 mux2i_4_Y_038:54 0.871104342
55 mux2i_4_Y_038:55 0.871104342
56 mux2i_4_Y_038:56 0.871104342
57 mux2i_4_Y_038:57 0.871104342
58 mux2i_4_Y_038:58 0.871104342
59 mux2i_4_Y_038:59 0.871104342
60 mux2i_4_Y_038:60 0.871104342
61 mux2i_4_Y_038:61 0.871104342
62 mux2i_4_Y_038:62 0.871104342
63 mux2i_4_Y_038:63 0.871104342
64 mux2i_4_Y_038:64 0.871104342
65 mux2i_4_Y_038:65 0.871104342
66 mux2i_4_Y_038:66 0.435552171
67 mux2i_4_Y_038:67 0.871104342
68 mux2i_4_Y_038:68 0.871104342
69 mux2i_4_Y_038:69 0.871104342
70 mux2i_4_Y_038:70 0.871104342
71 mux2i_4_Y_038:71 0.871104342
72 mux2i_4_Y_038:72 0.871104342
73 mux2i_4_Y_038:73 0.871104342
74 mux2i_4_Y_038:74 0.871104342
75 mux2i_4_Y_038:75 0.871104342
76 mux2i_4_Y_038:76 0.871104342
77 mux2i_4_Y_038:77 0.871104342
78 mux2i_4_Y_038:78 0.871104342
79 mux2i_4_Y_038:79 0.871104342
80 mux2i_4_Y_038:80 0.871104342
81 mux2i_4_Y_038:81 0.871104342
82 mux2i_4_Y_038:82 0.871104342
83 mux2i_4_Y_038:83 0.871104342
84 mux2i_4_Y_038:84 0.871104342
85 mux2i_4_Y_038:85 0.871104342
86 mux2i_4_Y_038:86 0.871104342
87 mux2i_4_Y_038:87 0.871104342
88 mux2i_4_Y_038:88 0.871104342
89 mux2i_4_Y_038:89 0.871104342
90 mux2i_4_Y_038:90 0.871104342
91 mux2i_4_Y_038:91 0.871104342
92 mux2i_4_Y_038:92 0.871104342
93 mux2i_4_Y_038:93 0.871104342
94 mux2i_4_Y_038:94 0.871104342
95 mux2i_4_Y_038:95 0.871104342
96 mux2i_4_Y_038:96 0.871104342
97 mux2i_4_Y_038:97 0.871104342
98 mux2i_4_Y_038:98 0.871104342
99 mux2i_4_Y_038:99 0.871104342
100 mux2i_4_Y_038:100 0.871104342
101 mux2i_4_Y_038:101 0.871104342
102 mux2i_4_Y_038:102 0.871104342
103 mux2i_4_Y_038:103 0.871104342
104 mux2i_4_Y_038:104 0.871104342
105 mux2i_4_Y_038:105 0.871104342
106 mux2i_4_Y_038:106 0.871104342
107 mux2i_4_Y_038:107 0.871104342
108 mux2i_4_Y_038:108 0.871104342
109 mux2i_4_Y_038:109 0.871104342
110 mux2i_4_Y_038:110 0.871104342
111 mux2i_4_Y_038:111 0.871104342
112 mux2i_4_Y_038:112 0.871104342
113 mux2i_4_Y_038:113 0.871104342
114 mux2i_4_Y_038:114 0.871104342
115 mux2i_4_Y_038:115 0.871104342
116 mux2i_4_Y_038:116 0.871104342
117 mux2i_4_Y_038:117 0.871104342
118 mux2i_4_Y_038:118 0.871104342
119 mux2i_4_Y_038:119 0.871104342
120 mux2i_4_Y_038:120 0.871104342
121 mux2i_4_Y_038:121 0.871104342
122 mux2i_4_Y_038:122 0.871104342
123 mux2i_4_Y_038:123 0.871104342
124 mux2i_4_Y_038:124 0.871104342
125 mux2i_4_Y_038:125 0.871104342
126 mux2i_4_Y_038:126 0.871104342
127 mux2i_4_Y_038:127 0.871104342
128 mux2i_4_Y_038:128 0.871104342
129 mux2i_4_Y_038:129 0.871104342
130 mux2i_4_Y_038:130 0.871104342
131 mux2i_4_Y_038:131 0.435552171
*RES
1 u0:Y mux2i_4_Y_038:1 0
2 mux2i_4_Y_038:1 mux2i_4_Y_038:2 748.035409
3 mux2i_4_Y_038:2 mux2i_4_Y_038:3 748.035409
4 mux2i_4_Y_038:3 mux2i_4_Y_038:4 748.035409
5 mux2i_4_Y_038:4 mux2i_4_Y_038:5 748.035409
6 mux2i_4_Y_038:5 mux2i_4_Y_038:6 748.035409
7 mux2i_4_Y_038:6 mux2i_4_Y_038:7 748.035409
8 mux2i_4_Y_038:7 mux2i_4_Y_038:8 748.035409
9 mux2i_4_Y_038:8 mux2i_4_Y_038:9 748.035409
10 mux2i_4_Y_038:9 mux2i_4_Y_038:10 748.035409
11 mux2i_4_Y_038:10 mux2i_4_Y_038:11 748.035409
12 mux2i_4_Y_038:11 mux2i_4_Y_038:12 748.035409
13 mux2i_4_Y_038:12 mux2i_4_Y_038:13 748.035409
14 mux2i_4_Y_038:13 mux2i_4_Y_038:14 748.035409
15 mux2i_4_Y_038:14 mux2i_4_Y_038:15 748.035409
16 mux2i_4_Y_038:15 mux2i_4_Y_038:16 748.035409
17 mux2i_4_Y_038:16 mux2i_4_Y_038:17 748.035409
18 mux2i_4_Y_038:17 mux2i_4_Y_038:18 748.035409
19 mux2i_4_Y_038:18 mux2i_4_Y_038:19 748.035409
20 mux2i_4_Y_038:19 mux2i_4_Y_038:20 748.035409
21 mux2i_4_Y_038:20 mux2i_4_Y_038:21 748.035409
22 mux2i_4_Y_038:21 mux2i_4_Y_038:22 748.035409
23 mux2i_4_Y_038:22 mux2i_4_Y_038:23 748.035409
24 mux2i_4_Y_038:23 mux2i_4_Y_038:24 748.035409
25 mux2i_4_Y_038:24 mux2i_4_Y_038:25 748.035409
26 mux2i_4_Y_038:25 mux2i_4_Y_038:26 748.035409
27 mux2i_4_Y_038:26 mux2i_4_Y_038:27 748.035409
28 mux2i_4_Y_038:27 mux2i_4_Y_038:28 748.035409
29 mux2i_4_Y_038:28 mux2i_4_Y_038:29 748.035409
30 mux2i_4_Y_038:29 mux2i_4_Y_038:30 748.035409
31 mux2i_4_Y_038:30 mux2i_4_Y_038:31 748.035409
32 mux2i_4_Y_038:31 mux2i_4_Y_038:32 748.035409
33 mux2i_4_Y_038:32 mux2i_4_Y_038:33 748.035409
34 mux2i_4_Y_038:33 mux2i_4_Y_038:34 748.035409
35 mux2i_4_Y_038:34 mux2i_4_Y_038:35 748.035409
36 mux2i_4_Y_038:35 mux2i_4_Y_038:36 748.035409
37 mux2i_4_Y_038:36 mux2i_4_Y_038:37 748.035409
38 mux2i_4_Y_038:37 mux2i_4_Y_038:38 748.035409
39 mux2i_4_Y_038:38 mux2i_4_Y_038:39 748.035409
40 mux2i_4_Y_038:39 mux2i_4_Y_038:40 748.035409
41 mux2i_4_Y_038:40 mux2i_4_Y_038:41 748.035409
42 mux2i_4_Y_038:41 mux2i_4_Y_038:42 748.035409
43 mux2i_4_Y_038:42 mux2i_4_Y_038:43 748.035409
44 mux2i_4_Y_038:43 mux2i_4_Y_038:44 748.035409
45 mux2i_4_Y_038:44 mux2i_4_Y_038:45 748.035409
46 mux2i_4_Y_038:45 mux2i_4_Y_038:46 748.035409
47 mux2i_4_Y_038:46 mux2i_4_Y_038:47 748.035409
48 mux2i_4_Y_038:47 mux2i_4_Y_038:48 748.035409
49 mux2i_4_Y_038:48 mux2i_4_Y_038:49 748.035409
50 mux2i_4_Y_038:49 mux2i_4_Y_038:50 748.035409
51 mux2i_4_Y_038:50 mux2i_4_Y_038:51 748.035409
52 mux2i_4_Y_038:51 mux2i_4_Y_038:52 748.035409
53 mux2i_4_Y_038:52 mux2i_4_Y_038:53 748.035409
54 mux2i_4_Y_038:53 mux2i_4_Y_038:54 748.035409
55 mux2i_4_Y_038:54 mux2i_4_Y_038:55 748.035409
56 mux2i_4_Y_038:55 mux2i_4_Y_038:56 748.035409
57 mux2i_4_Y_038:56 mux2i_4_Y_038:57 748.035409
58 mux2i_4_Y_038:57 mux2i_4_Y_038:58 748.035409
59 mux2i_4_Y_038:58 mux2i_4_Y_038:59 748.035409
60 mux2i_4_Y_038:59 mux2i_4_Y_038:60 748.035409
61 mux2i_4_Y_038:60 mux2i_4_Y_038:61 748.035409
62 mux2i_4_Y_038:61 mux2i_4_Y_038:62 748.035409
63 mux2i_4_Y_038:62 mux2i_4_Y_038:63 748.035409
64 mux2i_4_Y_038:63 mux2i_4_Y_038:64 748.035409
65 mux2i_4_Y_038:64 mux2i_4_Y_038:65 748.035409
66 mux2i_4_Y_038:65 mux2i_4_Y_038:66 748.035409
67 mux2i_4_Y_038:66 u1:B 0
68 mux2i_4_Y_038:1 mux2i_4_Y_038:67 748.035409
69 mux2i_4_Y_038:67 mux2i_4_Y_038:68 748.035409
70 mux2i_4_Y_038:68 mux2i_4_Y_038:69 748.035409
71 mux2i_4_Y_038:69 mux2i_4_Y_038:70 748.035409
72 mux2i_4_Y_038:70 mux2i_4_Y_038:71 748.035409
73 mux2i_4_Y_038:71 mux2i_4_Y_038:72 748.035409
74 mux2i_4_Y_038:72 mux2i_4_Y_038:73 748.035409
75 mux2i_4_Y_038:73 mux2i_4_Y_038:74 748.035409
76 mux2i_4_Y_038:74 mux2i_4_Y_038:75 748.035409
77 mux2i_4_Y_038:75 mux2i_4_Y_038:76 748.035409
78 mux2i_4_Y_038:76 mux2i_4_Y_038:77 748.035409
79 mux2i_4_Y_038:77 mux2i_4_Y_038:78 748.035409
80 mux2i_4_Y_038:78 mux2i_4_Y_038:79 748.035409
81 mux2i_4_Y_038:79 mux2i_4_Y_038:80 748.035409
82 mux2i_4_Y_038:80 mux2i_4_Y_038:81 748.035409
83 mux2i_4_Y_038:81 mux2i_4_Y_038:82 748.035409
84 mux2i_4_Y_038:82 mux2i_4_Y_038:83 748.035409
85 mux2i_4_Y_038:83 mux2i_4_Y_038:84 748.035409
86 mux2i_4_Y_038:84 mux2i_4_Y_038:85 748.035409
87 mux2i_4_Y_038:85 mux2i_4_Y_038:86 748.035409
88 mux2i_4_Y_038:86 mux2i_4_Y_038:87 748.035409
89 mux2i_4_Y_038:87 mux2i_4_Y_038:88 748.035409
90 mux2i_4_Y_038:88 mux2i_4_Y_038:89 748.035409
91 mux2i_4_Y_038:89 mux2i_4_Y_038:90 748.035409
92 mux2i_4_Y_038:90 mux2i_4_Y_038:91 748.035409
93 mux2i_4_Y_038:91 mux2i_4_Y_038:92 748.035409
94 mux2i_4_Y_038:92 mux2i_4_Y_038:93 748.035409
95 mux2i_4_Y_038:93 mux2i_4_Y_038:94 748.035409
96 mux2i_4_Y_038:94 mux2i_4_Y_038:95 748.035409
97 mux2i_4_Y_038:95 mux2i_4_Y_038:96 748.035409
98 mux2i_4_Y_038:96 mux2i_4_Y_038:97 748.035409
99 mux2i_4_Y_038:97 mux2i_4_Y_038:98 748.035409
100 mux2i_4_Y_038:98 mux2i_4_Y_038:99 748.035409
101 mux2i_4_Y_038:99 mux2i_4_Y_038:100 748.035409
102 mux2i_4_Y_038:100 mux2i_4_Y_038:101 748.035409
103 mux2i_4_Y_038:101 mux2i_4_Y_038:102 748.035409
104 mux2i_4_Y_038:102 mux2i_4_Y_038:103 748.035409
105 mux2i_4_Y_038:103 mux2i_4_Y_038:104 748.035409
106 mux2i_4_Y_038:104 mux2i_4_Y_038:105 748.035409
107 mux2i_4_Y_038:105 mux2i_4_Y_038:106 748.035409
108 mux2i_4_Y_038:106 mux2i_4_Y_038:107 748.035409
109 mux2i_4_Y_038:107 mux2i_4_Y_038:108 748.035409
110 mux2i_4_Y_038:108 mux2i_4_Y_038:109 748.035409
111 mux2i_4_Y_038:109 mux2i_4_Y_038:110 748.035409
112 mux2i_4_Y_038:110 mux2i_4_Y_038:111 748.035409
113 mux2i_4_Y_038:111 mux2i_4_Y_038:112 748.035409
114 mux2i_4_Y_038:112 mux2i_4_Y_038:113 748.035409
115 mux2i_4_Y_038:113 mux2i_4_Y_038:114 748.035409
116 mux2i_4_Y_038:114 mux2i_4_Y_038:115 748.035409
117 mux2i_4_Y_038:115 mux2i_4_Y_038:116 748.035409
118 mux2i_4_Y_038:116 mux2i_4_Y_038:117 748.035409
119 mux2i_4_Y_038:117 mux2i_4_Y_038:118 748.035409
120 mux2i_4_Y_038:118 mux2i_4_Y_038:119 748.035409
121 mux2i_4_Y_038:119 mux2i_4_Y_038:120 748.035409
122 mux2i_4_Y_038:120 mux2i_4_Y_038:121 748.035409
123 mux2i_4_Y_038:121 mux2i_4_Y_038:122 748.035409
124 mux2i_4_Y_038:122 mux2i_4_Y_038:123 748.035409
125 mux2i_4_Y_038:123 mux2i_4_Y_038:124 748.035409
126 mux2i_4_Y_038:124 mux2i_4_Y_038:125 748.035409
127 mux2i_4_Y_038:125 mux2i_4_Y_038:126 748.035409
128 mux2i_4_Y_038:126 mux2i_4_Y_038:127 748.035409
129 mux2i_4_Y_038:127 mux2i_4_Y_038:128 748.035409
130 mux2i_4_Y_038:128 mux2i_4_Y_038:129 748.035409
131 mux2i_4_Y_038:129 mux2i_4_Y_038:130 748.035409
132 mux2i_4_Y_038:130 mux2i_4_Y_038:131 748.035409
133 mux2i_4_Y_038:131 u2:A 0
*END
