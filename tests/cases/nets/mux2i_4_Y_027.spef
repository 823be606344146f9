// Written by abceff nets -seed 1
// Case net mux2i_4_Y_027: mux2i_4 Y driving a star of fanout 4 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "mux2i_4_Y_027"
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

*D_NET mux2i_4_Y_027 105.647831
*CONN
*I u0:Y O *D sky130_fd_sc_hd__mux2i_4
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*I u3:B I *D sky130_fd_sc_hd__xnor2_1
*I u4:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 mux2i_4_Y_027:1 1.70399727
2 mux2i_4_Y_027:2 0.851998637
3 mux2i_4_Y_027:3 0.851998637
4 mux2i_4_Y_027:4 0.851998637
5 mux2i_4_Y_027:5 0.851998637
6 mux2i_4_Y_027:6 0.851998637
7 mux2i_4_Y_027:7 0.851998637
8 mux2i_4_Y_027:8 0.851998637
9 mux2i_4_Y_027:9 0.851998637
10 mux2i_4_Y_027:10 0.851998637
11 mux2i_4_Y_027:11 0.851998637
12 mux2i_4_Y_027:12 0.851998637
13 mux2i_4_Y_027:13 0.851998637
14 mux2i_4_Y_027:14 0.851998637
15 mux2i_4_Y_027:15 0.851998637
16 mux2i_4_Y_027:16 0.851998637
17 mux2i_4_Y_027:17 0.851998637
18 mux2i_4_Y_027:18 0.851998637
19 mux2i_4_Y_027:19 0.851998637
20 mux2i_4_Y_027:20 0.851998637
21 mux2i_4_Y_027:21 0.851998637
22 mux2i_4_Y_027:22 0.851998637
23 mux2i_4_Y_027:23 0.851998637
24 mux2i_4_Y_027:24 0.851998637
25 mux2i_4_Y_027:25 0.851998637
26 mux2i_4_Y_027:26 0.851998637
27 mux2i_4_Y_027:27 0.851998637
28 mux2i_4_Y_027:28 0.851998637
29 mux2i_4_Y_027:29 0.851998637
30 mux2i_4_Y_027:30 0.851998637
31 mux2i_4_Y_027:31 0.851998637
32 mux2i_4_Y_027:32 0.425999319
33 mux2i_4_Y_027:33 0.851998637
34 mux2i_4_Y_027:34 0.851998637
35 mux2i_4_Y_027:35 0.851998637
36 mux2i_4_Y_027:36 0.851998637
37 mux2i_4_Y_027:37 0.851998637
38 mux2i_4_Y_027:38 0.851998637
39 mux2i_4_Y_027:39 0.851998637
40 mux2i_4_Y_027:40 0.851998637
41 mux2i_4_Y_027:41 0.851998637
42 mux2i_4_Y_027:42 0.851998637
43 mux2i_4_Y_027:43 0.851998637
44 mux2i_4_Y_027:44 0.851998637
45 mux2i_4_Y_027:45 0.851998637
46 mux2i_4_Y_027:46 0.851998637
47 mux2i_4_Y_027:47 0.851998637
48 mux2i_4_Y_027:48 0.851998637
49 mux2i_4_Y_027:49 0.851998637
50 mux2i_4_Y_027:50 0.851998637
51 mux2i_4_Y_027:51 0.851998637
52 mux2i_4_Y_027:52 0.851998637
53 mux2i_4_Y_027:53 0.851998637
54 mux2i_4_Y_027:54 0.851998637
55 mux2i_4_Y_027:55 0.851998637
56 mux2i_4_Y_027:56 0.851998637
57 mux2i_4_Y_027:57 0.851998637
58 mux2i_4_Y_027:58 0.851998637
59 mux2i_4_Y_027:59 0.851998637
60 mux2i_4_Y_027:60 0.851998637
61 mux2i_4_Y_027:61 0.851998637
62 mux2i_4_Y_027:62 0.851998637
63 mux2i_4_Y_027:63 0.425999319
64 mux2i_4_Y_027:64 0.851998637
65 mux2i_4_Y_027:65 0.851998637
66 mux2i_4_Y_027:66 0.851998637
67 mux2i_4_Y_027:67 0.851998637
68 mux2i_4_Y_027:68 0.851998637
69 mux2i_4_Y_027:69 0.851998637
70 mux2i_4_Y_027:70 0.851998637
71 mux2i_4_Y_027:71 0.851998637
72 mux2i_4_Y_027:72 0.851998637
73 mux2i_4_Y_027:73 0.851998637
74 mux2i_4_Y_027:74 0.851998637
75 mux2i_4_Y_027:75 0.851998637
76 mux2i_4_Y_027:76 0.851998637
77 mux2i_4_Y_027:77 0.851998637
78 mux2i_4_Y_027:78 0.851998637
79 mux2i_4_Y_027:79 0.851998637
80 mux2i_4_Y_027:80 0.851998637
81 mux2i_4_Y_027:81 0.851998637
82 mux2i_4_Y_027:82 0.851998637
83 mux2i_4_Y_027:83 0.851998637
84 mux2i_4_Y_027:84 0.851998637
85 mux2i_4_Y_027:85 0.851998637
86 mux2i_4_Y_027:86 0.851998637
87 mux2i_4_Y_027:87 0.851998637
88 mux2i_4_Y_027:88 0.851998637
89 mux2i_4_Y_027:89 0.851998637
90 mux2i_4_Y_027:90 0.851998637
91 mux2i_4_Y_027:91 0.851998637
92 mux2i_4_Y_027:92 0.851998637
93 mux2i_4_Y_027:93 0.851998637
94 mux2i_4_Y_027:94 0.425999319
95 mux2i_4_Y_027:95 0.851998637
96 mux2i_4_Y_027:96 0.851998637
97 mux2i_4_Y_027:97 0.851998637
98 mux2i_4_Y_027:98 0.851998637
99 mux2i_4_Y_027:99 0.851998637
100 mux2i_4_Y_027:100 0.851998637
101 mux2i_4_Y_027:101 0.851998637
102 mux2i_4_Y_027:102 0.851998637
103 mux2i_4_Y_027:103 0.851998637
104 mux2i_4_Y_027:104 0.851998637
105 mux2i_4_Y_027:105 0.851998637
106 mux2i_4_Y_027:106 0.851998637
107 mux2i_4_Y_027:107 0.851998637
108 mux2i_4_Y_027:108 0.851998637
109 mux2i_4_Y_027:109 0.851998637
110 mux2i_4_Y_027:110 0.851998637
111 mux2i_4_Y_027:111 0.851998637
112 mux2i_4_Y_027:112 0.851998637
113 mux2i_4_Y_027:113 0.851998637
114 mux2i_4_Y_027:114 0.851998637
115 mux2i_4_Y_027:115 0.851998637
116 mux2i_4_Y_027:116 0.851998637
117 mux2i_4_Y_027:117 0.851998637
118 mux2i_4_Y_027:118 0.851998637
119 mux2i_4_Y_027:119 0.851998637
120 mux2i_4_Y_027:120 0.851998637
121 mux2i_4_Y_027:121 0.851998637
122 mux2i_4_Y_027:122 0.851998637
123 mux2i_4_Y_027:123 0.851998637
124 mux2i_4_Y_027:124 0.851998637
125 mux2i_4_Y_027:125 0.425999319
*RES
1 u0:Y mux2i_4_Y_027:1 0
2 mux2i_4_Y_027:1 mux2i_4_Y_027:2 731.628943
3 mux2i_4_Y_027:2 mux2i_4_Y_027:3 731.628943
4 mux2i_4_Y_027:3 mux2i_4_Y_027:4 731.628943
5 mux2i_4_Y_027:4 mux2i_4_Y_027:5 731.628943
6 mux2i_4_Y_027:5 mux2i_4_Y_027:6 731.628943
7 mux2i_4_Y_027:6 mux2i_4_Y_027:7 731.628943
8 mux2i_4_Y_027:7 mux2i_4_Y_027:8 731.628943
9 mux2i_4_Y_027:8 mux2i_4_Y_027:9 731.628943
10 mux2i_4_Y_027:9 mux2i_4_Y_027:10 731.628943
11 mux2i_4_Y_027:10 mux2i_4_Y_027:11 731.628943
12 mux2i_4_Y_027:11 mux2i_4_Y_027:12 731.628943
13 mux2i_4_Y_027:12 mux2i_4_Y_027:13 731.628943
14 mux2i_4_Y_027:13 mux2i_4_Y_027:14 731.628943
15 mux2i_4_Y_027:14 mux2i_4_Y_027:15 731.628943
16 mux2i_4_Y_027:15 mux2i_4_Y_027:16 731.628943
17 mux2i_4_Y_027:16 mux2i_4_Y_027:17 731.628943
18 mux2i_4_Y_027:17 mux2i_4_Y_027:18 731.628943
19 mux2i_4_Y_027:18 mux2i_4_Y_027:19 731.628943
20 mux2i_4_Y_027:19 mux2i_4_Y_027:20 731.628943
21 mux2i_4_Y_027:20 mux2i_4_Y_027:21 731.628943
22 mux2i_4_Y_027:21 mux2i_4_Y_027:22 731.628943
23 mux2i_4_Y_027:22 mux2i_4_Y_027:23 731.628943
24 mux2i_4_Y_027:23 mux2i_4_Y_027:24 731.628943
25 mux2i_4_Y_027:24 mux2i_4_Y_027:25 731.628943
26 mux2i_4_Y_027:25 mux2i_4_Y_027:26 731.628943
27 mux2i_4_Y_027:26 mux2i_4_Y_027:27 731.628943
28 mux2i_4_Y_027:27 mux2i_4_Y_027:28 731.628943
29 mux2i_4_Y_027:28 mux2i_4_Y_027:29 731.628943
30 mux2i_4_Y_027:29 mux2i_4_Y_027:30 731.628943
31 mux2i_4_Y_027:30 mux2i_4_Y_027:31 731.628943
32 mux2i_4_Y_027:31 mux2i_4_Y_027:32 731.628943
33 mux2i_4_Y_027:32 u1:A 0
34 mux2i_4_Y_027:1 mux2i_4_Y_027:33 731.628943
35 mux2i_4_Y_027:33 mux2i_4_Y_027:34 731.628943
36 mux2i_4_Y_027:34 mux2i_4_Y_027:35 731.628943
37 mux2i_4_Y_027:35 mux2i_4_Y_027:36 731.628943
38 mux2i_4_Y_027:36 mux2i_4_Y_027:37 731.628943
39 mux2i_4_Y_027:37 mux2i_4_Y_027:38 731.628943
40 mux2i_4_Y_027:38 mux2i_4_Y_027:39 731.628943
41 mux2i_4_Y_027:39 mux2i_4_Y_027:40 731.628943
42 mux2i_4_Y_027:40 mux2i_4_Y_027:41 731.628943
43 mux2i_4_Y_027:41 mux2i_4_Y_027:42 731.628943
44 mux2i_4_Y_027:42 mux2i_4_Y_027:43 731.628943
45 mux2i_4_Y_027:43 mux2i_4_Y_027:44 731.628943
46 mux2i_4_Y_027:44 mux2i_4_Y_027:45 731.628943
47 mux2i_4_Y_027:45 mux2i_4_Y_027:46 731.628943
48 mux2i_4_Y_027:46 mux2i_4_Y_027:47 731.628943
49 mux2i_4_Y_027:47 mux2i_4_Y_027:48 731.628943
50 mux2i_4_Y_027:48 mux2i_4_Y_027:49 731.628943
51 mux2i_4_Y_027:49 mux2i_4_Y_027:50 731.628943
52 mux2i_4_Y_027:50 mux2i_4_Y_027:51 731.628943
53 mux2i_4_Y_027:51 mux2i_4_Y_027:52 731.628943
54 mux2i_4_Y_027:52 mux2i_4_Y_027:53 731.628943
55 mux2i_4_Y_027:53 mux2i_4_Y_027:54 731.628943
56 mux2i_4_Y_027:54 mux2i_4_Y_027:55 731.628943
57 mux2i_4_Y_027:55 mux2i_4_Y_027:56 731.628943
58 mux2i_4_Y_027:56 mux2i_4_Y_027:57 731.628943
59 mux2i_4_Y_027:57 mux2i_4_Y_027:58 731.628943
60 mux2i_4_Y_027:58 mux2i_4_Y_027:59 731.628943
61 mux2i_4_Y_027:59 mux2i_4_Y_027:60 731.628943
62 mux2i_4_Y_027:60 mux2i_4_Y_027:61 731.628943
63 mux2i_4_Y_027:61 mux2i_4_Y_027:62 731.628943
64 mux2i_4_Y_027:62 mux2i_4_Y_027:63 731.628943
65 mux2i_4_Y_027:63 u2:A 0
66 mux2i_4_Y_027:1 mux2i_4_Y_027:64 731.628943
67 mux2i_4_Y_027:64 mux2i_4_Y_027:65 731.628943
68 mux2i_4_Y_027:65 mux2i_4_Y_027:66 731.628943
69 mux2i_4_Y_027:66 mux2i_4_Y_027:67 731.628943
70 mux2i_4_Y_027:67 mux2i_4_Y_027:68 731.628943
71 mux2i_4_Y_027:68 mux2i_4_Y_027:69 731.628943
72 mux2i_4_Y_027:69 mux2i_4_Y_027:70 731.628943
73 mux2i_4_Y_027:70 mux2i_4_Y_027:71 731.628943
74 mux2i_4_Y_027:71 mux2i_4_Y_027:72 731.628943
75 mux2i_4_Y_027:72 mux2i_4_Y_027:73 731.628943
76 mux2i_4_Y_027:73 mux2i_4_Y_027:74 731.628943
77 mux2i_4_Y_027:74 mux2i_4_Y_027:75 731.628943
78 mux2i_4_Y_027:75 mux2i_4_Y_027:76 731.628943
79 mux2i_4_Y_027:76 mux2i_4_Y_027:77 731.628943
80 mux2i_4_Y_027:77 mux2i_4_Y_027:78 731.628943
81 mux2i_4_Y_027:78 mux2i_4_Y_027:79 731.628943
82 mux2i_4_Y_027:79 mux2i_4_Y_027:80 731.628943
83 mux2i_4_Y_027:80 mux2i_4_Y_027:81 731.628943
84 mux2i_4_Y_027:81 mux2i_4_Y_027:82 731.628943
85 mux2i_4_Y_027:82 mux2i_4_Y_027:83 731.628943
86 mux2i_4_Y_027:83 mux2i_4_Y_027:84 731.628943
87 mux2i_4_Y_027:84 mux2i_4_Y_027:85 731.628943
88 mux2i_4_Y_027:85 mux2i_4_Y_027:86 731.628943
89 mux2i_4_Y_027:86 mux2i_4_Y_027:87 731.628943
90 mux2i_4_Y_027:87 mux2i_4_Y_027:88 731.628943
91 mux2i_4_Y_027:88 mux2i_4_Y_027:89 731.628943
92 mux2i_4_Y_027:89 mux2i_4_Y_027:90 731.628943
93 mux2i_4_Y_027:90 mux2i_4_Y_027:91 731.628943
94 mux2i_4_Y_027:91 mux2i_4_Y_027:92 731.628943
95 mux2i_4_Y_027:92 mux2i_4_Y_027:93 731.628943
96 mux2i_4_Y_027:93 mux2i_4_Y_027:94 731.628943
97 mux2i_4_Y_027:94 u3:B 0
98 mux2i_4_Y_027:1 mux2i_4_Y_027:95 731.628943
99 mux2i_4_Y_027:95 mux2i_4_Y_027:96 731.628943
100 mux2i_4_Y_027:96 mux2i_4_Y_027:97 731.628943
101 mux2i_4_Y_027:97 mux2i_4_Y_027:98 731.628943
102 mux2i_4_Y_027:98 mux2i_4_Y_027:99 731.628943
103 mux2i_4_Y_027:99 mux2i_4_Y_027:100 731.628943
104 mux2i_4_Y_027:100 mux2i_4_Y_027:101 731.628943
105 mux2i_4_Y_027:101 mux2i_4_Y_027:102 731.628943
106 mux2i_4_Y_027:102 mux2i_4_Y_027:103 731.628943
107 mux2i_4_Y_027:103 mux2i_4_Y_027:104 731.628943
108 mux2i_4_Y_027:104 mux2i_4_Y_027:105 731.628943
109 mux2i_4_Y_027:105 mux2i_4_Y_027:106 731.628943
110 mux2i_4_Y_027:106 mux2i_4_Y_027:107 731.628943
111 mux2i_4_Y_027:107 mux2i_4_Y_027:108 731.628943
112 mux2i_4_Y_027:108 mux2i_4_Y_027:109 731.628943
113 mux2i_4_Y_027:109 mux2i_4_Y_027:110 731.628943
114 mux2i_4_Y_027:110 mux2i_4_Y_027:111 731.628943
115 mux2i_4_Y_027:111 mux2i_4_Y_027:112 731.628943
116 mux2i_4_Y_027:112 mux2i_4_Y_027:113 731.628943
117 mux2i_4_Y_027:113 mux2i_4_Y_027:114 731.628943
118 mux2i_4_Y_027:114 mux2i_4_Y_027:115 731.628943
119 mux2i_4_Y_027:115 mux2i_4_Y_027:116 731.628943
120 mux2i_4_Y_027:116 mux2i_4_Y_027:117 731.628943
121 mux2i_4_Y_027:117 mux2i_4_Y_027:118 731.628943
122 mux2i_4_Y_027:118 mux2i_4_Y_027:119 731.628943
123 mux2i_4_Y_027:119 mux2i_4_Y_027:120 731.628943
124 mux2i_4_Y_027:120 mux2i_4_Y_027:121 731.628943
125 mux2i_4_Y_027:121 mux2i_4_Y_027:122 731.628943
126 mux2i_4_Y_027:122 mux2i_4_Y_027:123 731.628943
127 mux2i_4_Y_027:123 mux2i_4_Y_027:124 731.628943
128 mux2i_4_Y_027:124 mux2i_4_Y_027:125 731.628943
129 mux2i_4_Y_027:125 u4:A 0
*END
