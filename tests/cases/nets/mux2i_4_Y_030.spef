// Written by abceff nets -seed 1
// Case net mux2i_4_Y_030: mux2i_4 Y driving a htree of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "mux2i_4_Y_030"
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

*D_NET mux2i_4_Y_030 100.164676
*CONN
*I u0:Y O *D sky130_fd_sc_hd__mux2i_4
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 mux2i_4_Y_030:1 0.43549859
2 mux2i_4_Y_030:2 0.87099718
3 mux2i_4_Y_030:3 0.87099718
4 mux2i_4_Y_030:4 0.87099718
5 mux2i_4_Y_030:5 0.87099718
6 mux2i_4_Y_030:6 0.87099718
7 mux2i_4_Y_030:7 0.87099718
8 mux2i_4_Y_030:8 0.87099718
9 mux2i_4_Y_030:9 0.87099718
10 mux2i_4_Y_030:10 0.87099718
11 mux2i_4_Y_030:11 0.87099718
12 mux2i_4_Y_030:12 0.87099718
13 mux2i_4_Y_030:13 0.87099718
14 mux2i_4_Y_030:14 0.87099718
15 mux2i_4_Y_030:15 0.87099718
16 mux2i_4_Y_030:16 0.87099718
17 mux2i_4_Y_030:17 0.87099718
18 mux2i_4_Y_030:18 0.87099718
19 mux2i_4_Y_030:19 0.87099718
20 mux2i_4_Y_030:20 0.87099718
21 mux2i_4_Y_030:21 0.87099718
22 mux2i_4_Y_030:22 0.87099718
23 mux2i_4_Y_030:23 0.87099718
24 mux2i_4_Y_030:24 0.87099718
25 mux2i_4_Y_030:25 0.87099718
26 mux2i_4_Y_030:26 0.87099718
27 mux2i_4_Y_030:27 0.87099718
28 mux2i_4_Y_030:28 0.87099718
29 mux2i_4_Y_030:29 0.87099718
30 mux2i_4_Y_030:30 0.87099718
31 mux2i_4_Y_030:31 0.87099718
32 mux2i_4_Y_030:32 0.87099718
33 mux2i_4_Y_030:33 0.87099718
34 mux2i_4_Y_030:34 0.87099718
35 mux2i_4_Y_030:35 0.87099718
36 mux2i_4_Y_030:36 0.87099718
37 mux2i_4_Y_030:37 0.87099718
38 mux2i_4_Y_030:38 0.87099718
39 mux2i_4_Y_030:39 0.87099718
40 mux2i_4_Y_030:40 0.87099718
41 mux2i_4_Y_030:41 0.87099718
42 mux2i_4_Y_030:42 0.87099718
43 mux2i_4_Y_030:43 0.87099718
44 mux2i_4_Y_030:44 0.87099718
45 mux2i_4_Y_030:45 0.87099718
46 mux2i_4_Y_030:46 0.87099718
47 mux2i_4_Y_030:47 0.87099718
48 mux2i_4_Y_030:48 0.87099718
49 mux2i_4_Y_030:49 0.87099718
50 mux2i_4_Y_030:50 0.87099718
51 mux2i_4_Y_030:51 0.87099718
52 mux2i_4_Y_030:52 0.87099718
53 mux2i_4_Y_030:53 0.87099718
54 mux2i_4_Y_030:54 0.87099718
55 mux2i_4_Y_030:55 0.87099718
56 mux2i_4_Y_030:56 0.87099718
57 mux2i_4_Y_030:57 0.87099718
58 mux2i_4_Y_030:58 0.87099718
59 mux2i_4_Y_030:59 0.87099718
60 mux2i_4_Y_030:60 0.87099718
61 mux2i_4_Y_030:61 0.87099718
62 mux2i_4_Y_030:62 0.87099718
63 mux2i_4_Y_030:63 0.87099718
64 mux2i_4_Y_030:64 0.87099718
65 mux2i_4_Y_030:65 0.87099718
66 mux2i_4_Y_030:66 0.87099718
67 mux2i_4_Y_030:67 0.87099718
68 mux2i_4_Y_030:68 0.87099718
69 mux2i_4_Y_030:69 0.87099718
70 mux2i_4_Y_030:70 0.87099718
71 mux2i_4_Y_030:71 0.87099718
72 mux2i_4_Y_030:72 0.87099718
73 mux2i_4_Y_030:73 0.87099718
74 mux2i_4_Y_030:74 0.87099718
75 mux2i_4_Y_030:75 0.87099718
76 mux2i_4_Y_030:76 0.87099718
77 mux2i_4_Y_030:77 0.87099718
78 mux2i_4_Y_030:78 0.87099718
79 mux2i_4_Y_030:79 0.87099718
80 mux2i_4_Y_030:80 0.87099718
81 mux2i_4_Y_030:81 0.87099718
82 mux2i_4_Y_030:82 0.87099718
83 mux2i_4_Y_030:83 0.87099718
84 mux2i_4_Y_030:84 0.87099718
85 mux2i_4_Y_030:85 0.87099718
86 mux2i_4_Y_030:86 0.87099718
87 mux2i_4_Y_030:87 0.87099718
88 mux2i_4_Y_030:88 0.87099718
89 mux2i_4_Y_030:89 0.87099718
90 mux2i_4_Y_030:90 0.87099718
91 mux2i_4_Y_030:91 0.87099718
92 mux2i_4_Y_030:92 0.87099718
93 mux2i_4_Y_030:93 0.87099718
94 mux2i_4_Y_030:94 0.87099718
95 mux2i_4_Y_030:95 0.87099718
96 mux2i_4_Y_030:96 0.87099718
97 mux2i_4_Y_030:97 0.87099718
98 mux2i_4_Y_030:98 0.87099718
99 mux2i_4_Y_030:99 0.87099718
100 mux2i_4_Y_030:100 0.87099718
101 mux2i_4_Y_030:101 0.87099718
102 mux2i_4_Y_030:102 0.87099718
103 mux2i_4_Y_030:103 0.87099718
104 mux2i_4_Y_030:104 0.87099718
105 mux2i_4_Y_030:105 0.87099718
106 mux2i_4_Y_030:106 0.87099718
107 mux2i_4_Y_030:107 0.87099718
108 mux2i_4_Y_030:108 0.87099718
109 mux2i_4_Y_030:109 0.87099718
110 mux2i_4_Y_030:110 0.87099718
111 mux2i_4_Y_030:111 0.87099718
112 mux2i_4_Y_030:112 0.87099718
113 mux2i_4_Y_030:113 0.87099718
114 mux2i_4_Y_030:114 0.87099718
115 mux2i_4_Y_030:115 0.87099718
116 mux2i_4_Y_030:116 0.43549859
*RES
1 u0:Y mux2i_4_Y_030:1 0
2 mux2i_4_Y_030:1 mux2i_4_Y_030:2 747.943387
3 mux2i_4_Y_030:2 mux2i_4_Y_030:3 747.943387
4 mux2i_4_Y_030:3 mux2i_4_Y_030:4 747.943387
5 mux2i_4_Y_030:4 mux2i_4_Y_030:5 747.943387
6 mux2i_4_Y_030:5 mux2i_4_Y_030:6 747.943387
7 mux2i_4_Y_030:6 mux2i_4_Y_030:7 747.943387
8 mux2i_4_Y_030:7 mux2i_4_Y_030:8 747.943387
9 mux2i_4_Y_030:8 mux2i_4_Y_030:9 747.943387
10 mux2i_4_Y_030:9 mux2i_4_Y_030:10 747.943387
11 mux2i_4_Y_030:10 mux2i_4_Y_030:11 747.943387
12 mux2i_4_Y_030:11 mux2i_4_Y_030:12 747.943387
13 mux2i_4_Y_030:12 mux2i_4_Y_030:13 747.943387
14 mux2i_4_Y_030:13 mux2i_4_Y_030:14 747.943387
15 mux2i_4_Y_030:14 mux2i_4_Y_030:15 747.943387
16 mux2i_4_Y_030:15 mux2i_4_Y_030:16 747.943387
17 mux2i_4_Y_030:16 mux2i_4_Y_030:17 747.943387
18 mux2i_4_Y_030:17 mux2i_4_Y_030:18 747.943387
19 mux2i_4_Y_030:18 mux2i_4_Y_030:19 747.943387
20 mux2i_4_Y_030:19 mux2i_4_Y_030:20 747.943387
21 mux2i_4_Y_030:20 mux2i_4_Y_030:21 747.943387
22 mux2i_4_Y_030:21 mux2i_4_Y_030:22 747.943387
23 mux2i_4_Y_030:22 mux2i_4_Y_030:23 747.943387
24 mux2i_4_Y_030:23 mux2i_4_Y_030:24 747.943387
25 mux2i_4_Y_030:24 mux2i_4_Y_030:25 747.943387
26 mux2i_4_Y_030:25 mux2i_4_Y_030:26 747.943387
27 mux2i_4_Y_030:26 mux2i_4_Y_030:27 747.943387
28 mux2i_4_Y_030:27 mux2i_4_Y_030:28 747.943387
29 mux2i_4_Y_030:28 mux2i_4_Y_030:29 747.943387
30 mux2i_4_Y_030:29 mux2i_4_Y_030:30 747.943387
31 mux2i_4_Y_030:30 mux2i_4_Y_030:31 747.943387
32 mux2i_4_Y_030:31 mux2i_4_Y_030:32 747.943387
33 mux2i_4_Y_030:32 mux2i_4_Y_030:33 747.943387
34 mux2i_4_Y_030:33 mux2i_4_Y_030:34 747.943387
35 mux2i_4_Y_030:34 mux2i_4_Y_030:35 747.943387
36 mux2i_4_Y_030:35 mux2i_4_Y_030:36 747.943387
37 mux2i_4_Y_030:36 mux2i_4_Y_030:37 747.943387
38 mux2i_4_Y_030:37 mux2i_4_Y_030:38 747.943387
39 mux2i_4_Y_030:38 mux2i_4_Y_030:39 747.943387
40 mux2i_4_Y_030:39 mux2i_4_Y_030:40 747.943387
41 mux2i_4_Y_030:40 mux2i_4_Y_030:41 747.943387
42 mux2i_4_Y_030:41 mux2i_4_Y_030:42 747.943387
43 mux2i_4_Y_030:42 mux2i_4_Y_030:43 747.943387
44 mux2i_4_Y_030:43 mux2i_4_Y_030:44 747.943387
45 mux2i_4_Y_030:44 mux2i_4_Y_030:45 747.943387
46 mux2i_4_Y_030:45 mux2i_4_Y_030:46 747.943387
47 mux2i_4_Y_030:46 mux2i_4_Y_030:47 747.943387
48 mux2i_4_Y_030:47 mux2i_4_Y_030:48 747.943387
49 mux2i_4_Y_030:48 mux2i_4_Y_030:49 747.943387
50 mux2i_4_Y_030:49 mux2i_4_Y_030:50 747.943387
51 mux2i_4_Y_030:50 mux2i_4_Y_030:51 747.943387
52 mux2i_4_Y_030:51 mux2i_4_Y_030:52 747.943387
53 mux2i_4_Y_030:52 mux2i_4_Y_030:53 747.943387
54 mux2i_4_Y_030:53 mux2i_4_Y_030:54 747.943387
55 mux2i_4_Y_030:54 mux2i_4_Y_030:55 747.943387
56 mux2i_4_Y_030:55 mux2i_4_Y_030:56 747.943387
57 mux2i_4_Y_030:56 mux2i_4_Y_030:57 747.943387
58 mux2i_4_Y_030:57 mux2i_4_Y_030:58 747.943387
59 mux2i_4_Y_030:58 mux2i_4_Y_030:59 747.943387
60 mux2i_4_Y_030:59 mux2i_4_Y_030:60 747.943387
61 mux2i_4_Y_030:60 mux2i_4_Y_030:61 747.943387
62 mux2i_4_Y_030:61 mux2i_4_Y_030:62 747.943387
63 mux2i_4_Y_030:62 mux2i_4_Y_030:63 747.943387
64 mux2i_4_Y_030:63 mux2i_4_Y_030:64 747.943387
65 mux2i_4_Y_030:64 mux2i_4_Y_030:65 747.943387
66 mux2i_4_Y_030:65 mux2i_4_Y_030:66 747.943387
67 mux2i_4_Y_030:66 mux2i_4_Y_030:67 747.943387
68 mux2i_4_Y_030:67 mux2i_4_Y_030:68 747.943387
69 mux2i_4_Y_030:68 mux2i_4_Y_030:69 747.943387
70 mux2i_4_Y_030:69 mux2i_4_Y_030:70 747.943387
71 mux2i_4_Y_030:70 mux2i_4_Y_030:71 747.943387
72 mux2i_4_Y_030:71 mux2i_4_Y_030:72 747.943387
73 mux2i_4_Y_030:72 mux2i_4_Y_030:73 747.943387
74 mux2i_4_Y_030:73 mux2i_4_Y_030:74 747.943387
75 mux2i_4_Y_030:74 mux2i_4_Y_030:75 747.943387
76 mux2i_4_Y_030:75 mux2i_4_Y_030:76 747.943387
77 mux2i_4_Y_030:76 mux2i_4_Y_030:77 747.943387
78 mux2i_4_Y_030:77 mux2i_4_Y_030:78 747.943387
79 mux2i_4_Y_030:78 mux2i_4_Y_030:79 747.943387
80 mux2i_4_Y_030:79 mux2i_4_Y_030:80 747.943387
81 mux2i_4_Y_030:80 mux2i_4_Y_030:81 747.943387
82 mux2i_4_Y_030:81 mux2i_4_Y_030:82 747.943387
83 mux2i_4_Y_030:82 mux2i_4_Y_030:83 747.943387
84 mux2i_4_Y_030:83 mux2i_4_Y_030:84 747.943387
85 mux2i_4_Y_030:84 mux2i_4_Y_030:85 747.943387
86 mux2i_4_Y_030:85 mux2i_4_Y_030:86 747.943387
87 mux2i_4_Y_030:86 mux2i_4_Y_030:87 747.943387
88 mux2i_4_Y_030:87 mux2i_4_Y_030:88 747.943387
89 mux2i_4_Y_030:88 mux2i_4_Y_030:89 747.943387
90 mux2i_4_Y_030:89 mux2i_4_Y_030:90 747.943387
91 mux2i_4_Y_030:90 mux2i_4_Y_030:91 747.943387
92 mux2i_4_Y_030:91 mux2i_4_Y_030:92 747.943387
93 mux2i_4_Y_030:92 mux2i_4_Y_030:93 747.943387
94 mux2i_4_Y_030:93 mux2i_4_Y_030:94 747.943387
95 mux2i_4_Y_030:94 mux2i_4_Y_030:95 747.943387
96 mux2i_4_Y_030:95 mux2i_4_Y_030:96 747.943387
97 mux2i_4_Y_030:96 mux2i_4_Y_030:97 747.943387
98 mux2i_4_Y_030:97 mux2i_4_Y_030:98 747.943387
99 mux2i_4_Y_030:98 mux2i_4_Y_030:99 747.943387
100 mux2i_4_Y_030:99 mux2i_4_Y_030:100 747.943387
101 mux2i_4_Y_030:100 mux2i_4_Y_030:101 747.943387
102 mux2i_4_Y_030:101 mux2i_4_Y_030:102 747.943387
103 mux2i_4_Y_030:102 mux2i_4_Y_030:103 747.943387
104 mux2i_4_Y_030:103 mux2i_4_Y_030:104 747.943387
105 mux2i_4_Y_030:104 mux2i_4_Y_030:105 747.943387
106 mux2i_4_Y_030:105 mux2i_4_Y_030:106 747.943387
107 mux2i_4_Y_030:106 mux2i_4_Y_030:107 747.943387
108 mux2i_4_Y_030:107 mux2i_4_Y_030:108 747.943387
109 mux2i_4_Y_030:108 mux2i_4_Y_030:109 747.943387
110 mux2i_4_Y_030:109 mux2i_4_Y_030:110 747.943387
111 mux2i_4_Y_030:110 mux2i_4_Y_030:111 747.943387
112 mux2i_4_Y_030:111 mux2i_4_Y_030:112 747.943387
113 mux2i_4_Y_030:112 mux2i_4_Y_030:113 747.943387
114 mux2i_4_Y_030:113 mux2i_4_Y_030:114 747.943387
115 mux2i_4_Y_030:114 mux2i_4_Y_030:115 747.943387
116 mux2i_4_Y_030:115 mux2i_4_Y_030:116 747.943387
117 mux2i_4_Y_030:116 u1:B 0
*END
