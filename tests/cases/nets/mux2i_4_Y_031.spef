// Written by abceff nets -seed 1
// Case net mux2i_4_Y_031: mux2i_4 Y driving a comb of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "mux2i_4_Y_031"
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

*D_NET mux2i_4_Y_031 99.9327187
*CONN
*I u0:Y O *D sky130_fd_sc_hd__mux2i_4
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 mux2i_4_Y_031:1 0.434490081
2 mux2i_4_Y_031:2 0.868980163
3 mux2i_4_Y_031:3 0.868980163
4 mux2i_4_Y_031:4 0.868980163
5 mux2i_4_Y_031:5 0.868980163
6 mux2i_4_Y_031:6 0.868980163
7 mux2i_4_Y_031:7 0.868980163
8 mux2i_4_Y_031:8 0.868980163
9 mux2i_4_Y_031:9 0.868980163
10 mux2i_4_Y_031:10 0.868980163
11 mux2i_4_Y_031:11 0.868980163
12 mux2i_4_Y_031:12 0.868980163
13 mux2i_4_Y_031:13 0.868980163
14 mux2i_4_Y_031:14 0.868980163
15 mux2i_4_Y_031:15 0.868980163
16 mux2i_4_Y_031:16 0.868980163
17 mux2i_4_Y_031:17 0.868980163
18 mux2i_4_Y_031:18 0.868980163
19 mux2i_4_Y_031:19 0.868980163
20 mux2i_4_Y_031:20 0.868980163
21 mux2i_4_Y_031:21 0.868980163
22 mux2i_4_Y_031:22 0.868980163
23 mux2i_4_Y_031:23 0.868980163
24 mux2i_4_Y_031:24 0.868980163
25 mux2i_4_Y_031:25 0.868980163
26 mux2i_4_Y_031:26 0.868980163
27 mux2i_4_Y_031:27 0.868980163
28 mux2i_4_Y_031:28 0.868980163
29 mux2i_4_Y_031:29 0.868980163
30 mux2i_4_Y_031:30 0.868980163
31 mux2i_4_Y_031:31 0.868980163
32 mux2i_4_Y_031:32 0.868980163
33 mux2i_4_Y_031:33 0.868980163
34 mux2i_4_Y_031:34 0.868980163
35 mux2i_4_Y_031:35 0.868980163
36 mux2i_4_Y_031:36 0.868980163
37 mux2i_4_Y_031:37 0.868980163
38 mux2i_4_Y_031:38 0.868980163
39 mux2i_4_Y_031:39 0.868980163
40 mux2i_4_Y_031:40 0.868980163
41 mux2i_4_Y_031:41 0.868980163
42 mux2i_4_Y_031:42 0.868980163
43 mux2i_4_Y_031:43 0.868980163
44 mux2i_4_Y_031:44 0.868980163
45 mux2i_4_Y_031:45 0.868980163
46 mux2i_4_Y_031:46 0.868980163
47 mux2i_4_Y_031:47 0.868980163
48 mux2i_4_Y_031:48 0.868980163
49 mux2i_4_Y_031:49 0.868980163
50 mux2i_4_Y_031:50 0.868980163
51 mux2i_4_Y_031:51 0.868980163
52 mux2i_4_Y_031:52 0.868980163
53 mux2i_4_Y_031:53 0.868980163
54 mux2i_4_Y_031:54 0.868980163
55 mux2i_4_Y_031:55 0.868980163
56 mux2i_4_Y_031:56 0.868980163
57 mux2i_4_Y_031:57 0.868980163
58 mux2i_4_Y_031:58 0.868980163
59 mux2i_4_Y_031:59 0.868980163
60 mux2i_4_Y_031:60 0.868980163
61 mux2i_4_Y_031:61 0.868980163
62 mux2i_4_Y_031:62 0.868980163
63 mux2i_4_Y_031:63 0.868980163
64 mux2i_4_Y_031:64 0.868980163
65 mux2i_4_Y_031:65 0.868980163
66 mux2i_4_Y_031:66 0.868980163
67 mux2i_4_Y_031:67 0.868980163
68 mux2i_4_Y_031:68 0.868980163
69 mux2i_4_Y_031:69 0.868980163
70 mux2i_4_Y_031:70 0.868980163
71 mux2i_4_Y_031:71 0.868980163
72 mux2i_4_Y_031:72 0.868980163
73 mux2i_4_Y_031:73 0.868980163
74 mux2i_4_Y_031:74 0.868980163
75 mux2i_4_Y_031:75 0.868980163
76 mux2i_4_Y_031:76 0.868980163
77 mux2i_4_Y_031:77 0.868980163
78 mux2i_4_Y_031:78 0.868980163
79 mux2i_4_Y_031:79 0.868980163
80 mux2i_4_Y_031:80 0.868980163
81 mux2i_4_Y_031:81 0.868980163
82 mux2i_4_Y_031:82 0.868980163
83 mux2i_4_Y_031:83 0.868980163
84 mux2i_4_Y_031:84 0.868980163
85 mux2i_4_Y_031:85 0.868980163
86 mux2i_4_Y_031:86 0.868980163
87 mux2i_4_Y_031:87 0.868980163
88 mux2i_4_Y_031:88 0.868980163
89 mux2i_4_Y_031:89 0.868980163
90 mux2i_4_Y_031:90 0.868980163
91 mux2i_4_Y_031:91 0.868980163
92 mux2i_4_Y_031:92 0.868980163
93 mux2i_4_Y_031:93 0.868980163
94 mux2i_4_Y_031:94 0.868980163
95 mux2i_4_Y_031:95 0.868980163
96 mux2i_4_Y_031:96 0.868980163
97 mux2i_4_Y_031:97 0.868980163
98 mux2i_4_Y_031:98 0.868980163
99 mux2i_4_Y_031:99 0.868980163
100 mux2i_4_Y_031:100 0.868980163
101 mux2i_4_Y_031:101 0.868980163
102 mux2i_4_Y_031:102 0.868980163
103 mux2i_4_Y_031:103 0.868980163
104 mux2i_4_Y_031:104 0.868980163
105 mux2i_4_Y_031:105 0.868980163
106 mux2i_4_Y_031:106 0.868980163
107 mux2i_4_Y_031:107 0.868980163
108 mux2i_4_Y_031:108 0.868980163
109 mux2i_4_Y_031:109 0.868980163
110 mux2i_4_Y_031:110 0.868980163
111 mux2i_4_Y_031:111 0.868980163
112 mux2i_4_Y_031:112 0.868980163
113 mux2i_4_Y_031:113 0.868980163
114 mux2i_4_Y_031:114 0.868980163
115 mux2i_4_Y_031:115 0.868980163
116 mux2i_4_Y_031:116 0.434490081
*RES
1 u0:Y mux2i_4_Y_031:1 0
2 mux2i_4_Y_031:1 mux2i_4_Y_031:2 746.211332
3 mux2i_4_Y_031:2 mux2i_4_Y_031:3 746.211332
4 mux2i_4_Y_031:3 mux2i_4_Y_031:4 746.211332
5 mux2i_4_Y_031:4 mux2i_4_Y_031:5 746.211332
6 mux2i_4_Y_031:5 mux2i_4_Y_031:6 746.211332
7 mux2i_4_Y_031:6 mux2i_4_Y_031:7 746.211332
8 mux2i_4_Y_031:7 mux2i_4_Y_031:8 746.211332
9 mux2i_4_Y_031:8 mux2i_4_Y_031:9 746.211332
10 mux2i_4_Y_031:9 mux2i_4_Y_031:10 746.211332
11 mux2i_4_Y_031:10 mux2i_4_Y_031:11 746.211332
12 mux2i_4_Y_031:11 mux2i_4_Y_031:12 746.211332
13 mux2i_4_Y_031:12 mux2i_4_Y_031:13 746.211332
14 mux2i_4_Y_031:13 mux2i_4_Y_031:14 746.211332
15 mux2i_4_Y_031:14 mux2i_4_Y_031:15 746.211332
16 mux2i_4_Y_031:15 mux2i_4_Y_031:16 746.211332
17 mux2i_4_Y_031:16 mux2i_4_Y_031:17 746.211332
18 mux2i_4_Y_031:17 mux2i_4_Y_031:18 746.211332
19 mux2i_4_Y_031:18 mux2i_4_Y_031:19 746.211332
20 mux2i_4_Y_031:19 mux2i_4_Y_031:20 746.211332
21 mux2i_4_Y_031:20 mux2i_4_Y_031:21 746.211332
22 mux2i_4_Y_031:21 mux2i_4_Y_031:22 746.211332
23 mux2i_4_Y_031:22 mux2i_4_Y_031:23 746.211332
24 mux2i_4_Y_031:23 mux2i_4_Y_031:24 746.211332
25 mux2i_4_Y_031:24 mux2i_4_Y_031:25 746.211332
26 mux2i_4_Y_031:25 mux2i_4_Y_031:26 746.211332
27 mux2i_4_Y_031:26 mux2i_4_Y_031:27 746.211332
28 mux2i_4_Y_031:27 mux2i_4_Y_031:28 746.211332
29 mux2i_4_Y_031:28 mux2i_4_Y_031:29 746.211332
30 mux2i_4_Y_031:29 mux2i_4_Y_031:30 746.211332
31 mux2i_4_Y_031:30 mux2i_4_Y_031:31 746.211332
32 mux2i_4_Y_031:31 mux2i_4_Y_031:32 746.211332
33 mux2i_4_Y_031:32 mux2i_4_Y_031:33 746.211332
34 mux2i_4_Y_031:33 mux2i_4_Y_031:34 746.211332
35 mux2i_4_Y_031:34 mux2i_4_Y_031:35 746.211332
36 mux2i_4_Y_031:35 mux2i_4_Y_031:36 746.211332
37 mux2i_4_Y_031:36 mux2i_4_Y_031:37 746.211332
38 mux2i_4_Y_031:37 mux2i_4_Y_031:38 746.211332
39 mux2i_4_Y_031:38 mux2i_4_Y_031:39 746.211332
40 mux2i_4_Y_031:39 mux2i_4_Y_031:40 746.211332
41 mux2i_4_Y_031:40 mux2i_4_Y_031:41 746.211332
42 mux2i_4_Y_031:41 mux2i_4_Y_031:42 746.211332
43 mux2i_4_Y_031:42 mux2i_4_Y_031:43 746.211332
44 mux2i_4_Y_031:43 mux2i_4_Y_031:44 746.211332
45 mux2i_4_Y_031:44 mux2i_4_Y_031:45 746.211332
46 mux2i_4_Y_031:45 mux2i_4_Y_031:46 746.211332
47 mux2i_4_Y_031:46 mux2i_4_Y_031:47 746.211332
48 mux2i_4_Y_031:47 mux2i_4_Y_031:48 746.211332
49 mux2i_4_Y_031:48 mux2i_4_Y_031:49 746.211332
50 mux2i_4_Y_031:49 mux2i_4_Y_031:50 746.211332
51 mux2i_4_Y_031:50 mux2i_4_Y_031:51 746.211332
52 mux2i_4_Y_031:51 mux2i_4_Y_031:52 746.211332
53 mux2i_4_Y_031:52 mux2i_4_Y_031:53 746.211332
54 mux2i_4_Y_031:53 mux2i_4_Y_031:54 746.211332
55 mux2i_4_Y_031:54 mux2i_4_Y_031:55 746.211332
56 mux2i_4_Y_031:55 mux2i_4_Y_031:56 746.211332
57 mux2i_4_Y_031:56 mux2i_4_Y_031:57 746.211332
58 mux2i_4_Y_031:57 mux2i_4_Y_031:58 746.211332
59 mux2i_4_Y_031:58 mux2i_4_Y_031:59 746.211332
60 mux2i_4_Y_031:59 mux2i_4_Y_031:60 746.211332
61 mux2i_4_Y_031:60 mux2i_4_Y_031:61 746.211332
62 mux2i_4_Y_031:61 mux2i_4_Y_031:62 746.211332
63 mux2i_4_Y_031:62 mux2i_4_Y_031:63 746.211332
64 mux2i_4_Y_031:63 mux2i_4_Y_031:64 746.211332
65 mux2i_4_Y_031:64 mux2i_4_Y_031:65 746.211332
66 mux2i_4_Y_031:65 mux2i_4_Y_031:66 746.211332
67 mux2i_4_Y_031:66 mux2i_4_Y_031:67 746.211332
68 mux2i_4_Y_031:67 mux2i_4_Y_031:68 746.211332
69 mux2i_4_Y_031:68 mux2i_4_Y_031:69 746.211332
70 mux2i_4_Y_031:69 mux2i_4_Y_031:70 746.211332
71 mux2i_4_Y_031:70 mux2i_4_Y_031:71 746.211332
72 mux2i_4_Y_031:71 mux2i_4_Y_031:72 746.211332
73 mux2i_4_Y_031:72 mux2i_4_Y_031:73 746.211332
74 mux2i_4_Y_031:73 mux2i_4_Y_031:74 746.211332
75 mux2i_4_Y_031:74 mux2i_4_Y_031:75 746.211332
76 mux2i_4_Y_031:75 mux2i_4_Y_031:76 746.211332
77 mux2i_4_Y_031:76 mux2i_4_Y_031:77 746.211332
78 mux2i_4_Y_031:77 mux2i_4_Y_031:78 746.211332
79 mux2i_4_Y_031:78 mux2i_4_Y_031:79 746.211332
80 mux2i_4_Y_031:79 mux2i_4_Y_031:80 746.211332
81 mux2i_4_Y_031:80 mux2i_4_Y_031:81 746.211332
82 mux2i_4_Y_031:81 mux2i_4_Y_031:82 746.211332
83 mux2i_4_Y_031:82 mux2i_4_Y_031:83 746.211332
84 mux2i_4_Y_031:83 mux2i_4_Y_031:84 746.211332
85 mux2i_4_Y_031:84 mux2i_4_Y_031:85 746.211332
86 mux2i_4_Y_031:85 mux2i_4_Y_031:86 746.211332
87 mux2i_4_Y_031:86 mux2i_4_Y_031:87 746.211332
88 mux2i_4_Y_031:87 mux2i_4_Y_031:88 746.211332
89 mux2i_4_Y_031:88 mux2i_4_Y_031:89 746.211332
90 mux2i_4_Y_031:89 mux2i_4_Y_031:90 746.211332
91 mux2i_4_Y_031:90 mux2i_4_Y_031:91 746.211332
92 mux2i_4_Y_031:91 mux2i_4_Y_031:92 746.211332
93 mux2i_4_Y_031:92 mux2i_4_Y_031:93 746.211332
94 mux2i_4_Y_031:93 mux2i_4_Y_031:94 746.211332
95 mux2i_4_Y_031:94 mux2i_4_Y_031:95 746.211332
96 mux2i_4_Y_031:95 mux2i_4_Y_031:96 746.211332
97 mux2i_4_Y_031:96 mux2i_4_Y_031:97 746.211332
98 mux2i_4_Y_031:97 mux2i_4_Y_031:98 746.211332
99 mux2i_4_Y_031:98 mux2i_4_Y_031:99 746.211332
100 mux2i_4_Y_031:99 mux2i_4_Y_031:100 746.211332
101 mux2i_4_Y_031:100 mux2i_4_Y_031:101 746.211332
102 mux2i_4_Y_031:101 mux2i_4_Y_031:102 746.211332
103 mux2i_4_Y_031:102 mux2i_4_Y_031:103 746.211332
104 mux2i_4_Y_031:103 mux2i_4_Y_031:104 746.211332
105 mux2i_4_Y_031:104 mux2i_4_Y_031:105 746.211332
106 mux2i_4_Y_031:105 mux2i_4_Y_031:106 746.211332
107 mux2i_4_Y_031:106 mux2i_4_Y_031:107 746.211332
108 mux2i_4_Y_031:107 mux2i_4_Y_031:108 746.211332
109 mux2i_4_Y_031:108 mux2i_4_Y_031:109 746.211332
110 mux2i_4_Y_031:109 mux2i_4_Y_031:110 746.211332
111 mux2i_4_Y_031:110 mux2i_4_Y_031:111 746.211332
112 mux2i_4_Y_031:111 mux2i_4_Y_031:112 746.211332
113 mux2i_4_Y_031:112 mux2i_4_Y_031:113 746.211332
114 mux2i_4_Y_031:113 mux2i_4_Y_031:114 746.211332
115 mux2i_4_Y_031:114 mux2i_4_Y_031:115 746.211332
116 mux2i_4_Y_031:115 mux2i_4_Y_031:116 746.211332
117 mux2i_4_Y_031:116 u1:B 0
*END
