// Written by abceff nets -seed 1
// Case net mux2i_4_Y_033: mux2i_4 Y driving a star of fanout 8 in met1
*SPEF "IEEE 1481-1998"
*DESIGN "mux2i_4_Y_033"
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

*D_NET mux2i_4_Y_033 90.9013255
*CONN
*I u0:Y O *D sky130_fd_sc_hd__mux2i_4
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*I u3:B I *D sky130_fd_sc_hd__nand2_1
*I u4:A I *D sky130_fd_sc_hd__xnor2_1
*I u5:C I *D sky130_fd_sc_hd__nand3_1
*I u6:B I *D sky130_fd_sc_hd__nand2_1
*I u7:A I *D sky130_fd_sc_hd__nand2_1
*I u8:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 mux2i_4_Y_033:1 3.24647591
2 mux2i_4_Y_033:2 0.811618978
3 mux2i_4_Y_033:3 0.811618978
4 mux2i_4_Y_033:4 0.811618978
5 mux2i_4_Y_033:5 0.811618978
6 mux2i_4_Y_033:6 0.811618978
7 mux2i_4_Y_033:7 0.811618978
8 mux2i_4_Y_033:8 0.811618978
9 mux2i_4_Y_033:9 0.811618978
10 mux2i_4_Y_033:10 0.811618978
11 mux2i_4_Y_033:11 0.811618978
12 mux2i_4_Y_033:12 0.811618978
13 mux2i_4_Y_033:13 0.811618978
14 mux2i_4_Y_033:14 0.811618978
15 mux2i_4_Y_033:15 0.405809489
16 mux2i_4_Y_033:16 0.811618978
17 mux2i_4_Y_033:17 0.811618978
18 mux2i_4_Y_033:18 0.811618978
19 mux2i_4_Y_033:19 0.811618978
20 mux2i_4_Y_033:20 0.811618978
21 mux2i_4_Y_033:21 0.811618978
22 mux2i_4_Y_033:22 0.811618978
23 mux2i_4_Y_033:23 0.811618978
24 mux2i_4_Y_033:24 0.811618978
25 mux2i_4_Y_033:25 0.811618978
26 mux2i_4_Y_033:26 0.811618978
27 mux2i_4_Y_033:27 0.811618978
28 mux2i_4_Y_033:28 0.811618978
29 mux2i_4_Y_033:29 0.405809489
30 mux2i_4_Y_033:30 0.811618978
31 mux2i_4_Y_033:31 0.811618978
32 mux2i_4_Y_033:32 0.811618978
33 mux2i_4_Y_033:33 0.811618978
34 mux2i_4_Y_033:34 0.811618978
35 mux2i_4_Y_033:35 0.811618978
36 mux2i_4_Y_033:36 0.811618978
37 mux2i_4_Y_033:37 0.811618978
38 mux2i_4_Y_033:38 0.811618978
39 mux2i_4_Y_033:39 0.811618978
40 mux2i_4_Y_033:40 0.811618978
41 mux2i_4_Y_033:41 0.811618978
42 mux2i_4_Y_033:42 0.811618978
43 mux2i_4_Y_033:43 0.405809489
44 mux2i_4_Y_033:44 0.811618978
45 mux2i_4_Y_033:45 0.811618978
46 mux2i_4_Y_033:46 0.811618978
47 mux2i_4_Y_033:47 0.811618978
48 mux2i_4_Y_033:48 0.811618978
49 mux2i_4_Y_033:49 0.811618978
50 mux2i_4_Y_033:50 0.811618978
51 mux2i_4_Y_033:51 0.811618978
52 mux2i_4_Y_033:52 0.811618978
53 mux2i_4_Y_033:53 0.811618978
54 mux2i_4_Y_033:54 0.811618978
55 mux2i_4_Y_033:55 0.811618978
56 mux2i_4_Y_033:56 0.811618978
57 mux2i_4_Y_033:57 0.405809489
58 mux2i_4_Y_033:58 0.811618978
59 mux2i_4_Y_033:59 0.811618978
60 mux2i_4_Y_033:60 0.811618978
61 mux2i_4_Y_033:61 0.811618978
62 mux2i_4_Y_033:62 0.811618978
63 mux2i_4_Y_033:63 0.811618978
64 mux2i_4_Y_033:64 0.811618978
65 mux2i_4_Y_033:65 0.811618978
66 mux2i_4_Y_033:66 0.811618978
67 mux2i_4_Y_033:67 0.811618978
68 mux2i_4_Y_033:68 0.811618978
69 mux2i_4_Y_033:69 0.811618978
70 mux2i_4_Y_033:70 0.811618978
71 mux2i_4_Y_033:71 0.405809489
72 mux2i_4_Y_033:72 0.811618978
73 mux2i_4_Y_033:73 0.811618978
74 mux2i_4_Y_033:74 0.811618978
75 mux2i_4_Y_033:75 0.811618978
76 mux2i_4_Y_033:76 0.811618978
77 mux2i_4_Y_033:77 0.811618978
78 mux2i_4_Y_033:78 0.811618978
79 mux2i_4_Y_033:79 0.811618978
80 mux2i_4_Y_033:80 0.811618978
81 mux2i_4_Y_033:81 0.811618978
82 mux2i_4_Y_033:82 0.811618978
83 mux2i_4_Y_033:83 0.811618978
84 mux2i_4_Y_033:84 0.811618978
85 mux2i_4_Y_033:85 0.405809489
86 mux2i_4_Y_033:86 0.811618978
87 mux2i_4_Y_033:87 0.811618978
88 mux2i_4_Y_033:88 0.811618978
89 mux2i_4_Y_033:89 0.811618978
90 mux2i_4_Y_033:90 0.811618978
91 mux2i_4_Y_033:91 0.811618978
92 mux2i_4_Y_033:92 0.811618978
93 mux2i_4_Y_033:93 0.811618978
94 mux2i_4_Y_033:94 0.811618978
95 mux2i_4_Y_033:95 0.811618978
96 mux2i_4_Y_033:96 0.811618978
97 mux2i_4_Y_033:97 0.811618978
98 mux2i_4_Y_033:98 0.811618978
99 mux2i_4_Y_033:99 0.405809489
100 mux2i_4_Y_033:100 0.811618978
101 mux2i_4_Y_033:101 0.811618978
102 mux2i_4_Y_033:102 0.811618978
103 mux2i_4_Y_033:103 0.811618978
104 mux2i_4_Y_033:104 0.811618978
105 mux2i_4_Y_033:105 0.811618978
106 mux2i_4_Y_033:106 0.811618978
107 mux2i_4_Y_033:107 0.811618978
108 mux2i_4_Y_033:108 0.811618978
109 mux2i_4_Y_033:109 0.811618978
110 mux2i_4_Y_033:110 0.811618978
111 mux2i_4_Y_033:111 0.811618978
112 mux2i_4_Y_033:112 0.811618978
113 mux2i_4_Y_033:113 0.405809489
*RES
1 u0:Y mux2i_4_Y_033:1 0
2 mux2i_4_Y_033:1 mux2i_4_Y_033:2 8.55126685
3 mux2i_4_Y_033:2 mux2i_4_Y_033:3 8.55126685
4 mux2i_4_Y_033:3 mux2i_4_Y_033:4 8.55126685
5 mux2i_4_Y_033:4 mux2i_4_Y_033:5 8.55126685
6 mux2i_4_Y_033:5 mux2i_4_Y_033:6 8.55126685
7 mux2i_4_Y_033:6 mux2i_4_Y_033:7 8.55126685
8 mux2i_4_Y_033:7 mux2i_4_Y_033:8 8.55126685
9 mux2i_4_Y_033:8 mux2i_4_Y_033:9 8.55126685
10 mux2i_4_Y_033:9 mux2i_4_Y_033:10 8.55126685
11 mux2i_4_Y_033:10 mux2i_4_Y_033:11 8.55126685
12 mux2i_4_Y_033:11 mux2i_4_Y_033:12 8.55126685
13 mux2i_4_Y_033:12 mux2i_4_Y_033:13 8.55126685
14 mux2i_4_Y_033:13 mux2i_4_Y_033:14 8.55126685
15 mux2i_4_Y_033:14 mux2i_4_Y_033:15 8.55126685
16 mux2i_4_Y_033:15 u1:A 0
17 mux2i_4_Y_033:1 mux2i_4_Y_033:16 8.55126685
18 mux2i_4_Y_033:16 mux2i_4_Y_033:17 8.55126685
19 mux2i_4_Y_033:17 mux2i_4_Y_033:18 8.55126685
20 mux2i_4_Y_033:18 mux2i_4_Y_033:19 8.55126685
21 mux2i_4_Y_033:19 mux2i_4_Y_033:20 8.55126685
22 mux2i_4_Y_033:20 mux2i_4_Y_033:21 8.55126685
23 mux2i_4_Y_033:21 mux2i_4_Y_033:22 8.55126685
24 mux2i_4_Y_033:22 mux2i_4_Y_033:23 8.55126685
25 mux2i_4_Y_033:23 mux2i_4_Y_033:24 8.55126685
26 mux2i_4_Y_033:24 mux2i_4_Y_033:25 8.55126685
27 mux2i_4_Y_033:25 mux2i_4_Y_033:26 8.55126685
28 mux2i_4_Y_033:26 mux2i_4_Y_033:27 8.55126685
29 mux2i_4_Y_033:27 mux2i_4_Y_033:28 8.55126685
30 mux2i_4_Y_033:28 mux2i_4_Y_033:29 8.55126685
31 mux2i_4_Y_033:29 u2:B 0
32 mux2i_4_Y_033:1 mux2i_4_Y_033:30 8.55126685
33 mux2i_4_Y_033:30 mux2i_4_Y_033:31 8.55126685
34 mux2i_4_Y_033:31 mux2i_4_Y_033:32 8.55126685
35 mux2i_4_Y_033:32 mux2i_4_Y_033:33 8.55126685
36 mux2i_4_Y_033:33 mux2i_4_Y_033:34 8.55126685
37 mux2i_4_Y_033:34 mux2i_4_Y_033:35 8.55126685
38 mux2i_4_Y_033:35 mux2i_4_Y_033:36 8.55126685
39 mux2i_4_Y_033:36 mux2i_4_Y_033:37 8.55126685
40 mux2i_4_Y_033:37 mux2i_4_Y_033:38 8.55126685
41 mux2i_4_Y_033:38 mux2i_4_Y_033:39 8.55126685
42 mux2i_4_Y_033:39 mux2i_4_Y_033:40 8.55126685
43 mux2i_4_Y_033:40 mux2i_4_Y_033:41 8.55126685
44 mux2i_4_Y_033:41 mux2i_4_Y_033:42 8.55126685
45 mux2i_4_Y_033:42 mux2i_4_Y_033:43 8.55126685
46 mux2i_4_Y_033:43 u3:B 0
47 mux2i_4_Y_033:1 mux2i_4_Y_033:44 8.55126685
48 mux2i_4_Y_033:44 mux2i_4_Y_033:45 8.55126685
49 mux2i_4_Y_033:45 mux2i_4_Y_033:46 8.55126685
50 mux2i_4_Y_033:46 mux2i_4_Y_033:47 8.55126685
51 mux2i_4_Y_033:47 mux2i_4_Y_033:48 8.55126685
52 mux2i_4_Y_033:48 mux2i_4_Y_033:49 8.55126685
53 mux2i_4_Y_033:49 mux2i_4_Y_033:50 8.55126685
54 mux2i_4_Y_033:50 mux2i_4_Y_033:51 8.55126685
55 mux2i_4_Y_033:51 mux2i_4_Y_033:52 8.55126685
56 mux2i_4_Y_033:52 mux2i_4_Y_033:53 8.55126685
57 mux2i_4_Y_033:53 mux2i_4_Y_033:54 8.55126685
58 mux2i_4_Y_033:54 mux2i_4_Y_033:55 8.55126685
59 mux2i_4_Y_033:55 mux2i_4_Y_033:56 8.55126685
60 mux2i_4_Y_033:56 mux2i_4_Y_033:57 8.55126685
61 mux2i_4_Y_033:57 u4:A 0
62 mux2i_4_Y_033:1 mux2i_4_Y_033:58 8.55126685
63 mux2i_4_Y_033:58 mux2i_4_Y_033:59 8.55126685
64 mux2i_4_Y_033:59 mux2i_4_Y_033:60 8.55126685
65 mux2i_4_Y_033:60 mux2i_4_Y_033:61 8.55126685
66 mux2i_4_Y_033:61 mux2i_4_Y_033:62 8.55126685
67 mux2i_4_Y_033:62 mux2i_4_Y_033:63 8.55126685
68 mux2i_4_Y_033:63 mux2i_4_Y_033:64 8.55126685
69 mux2i_4_Y_033:64 mux2i_4_Y_033:65 8.55126685
70 mux2i_4_Y_033:65 mux2i_4_Y_033:66 8.55126685
71 mux2i_4_Y_033:66 mux2i_4_Y_033:67 8.55126685
72 mux2i_4_Y_033:67 mux2i_4_Y_033:68 8.55126685
73 mux2i_4_Y_033:68 mux2i_4_Y_033:69 8.55126685
74 mux2i_4_Y_033:69 mux2i_4_Y_033:70 8.55126685
75 mux2i_4_Y_033:70 mux2i_4_Y_033:71 8.55126685
76 mux2i_4_Y_033:71 u5:C 0
77 mux2i_4_Y_033:1 mux2i_4_Y_033:72 8.55126685
78 mux2i_4_Y_033:72 mux2i_4_Y_033:73 8.55126685
79 mux2i_4_Y_033:73 mux2i_4_Y_033:74 8.55126685
80 mux2i_4_Y_033:74 mux2i_4_Y_033:75 8.55126685
81 mux2i_4_Y_033:75 mux2i_4_Y_033:76 8.55126685
82 mux2i_4_Y_033:76 mux2i_4_Y_033:77 8.55126685
83 mux2i_4_Y_033:77 mux2i_4_Y_033:78 8.55126685
84 mux2i_4_Y_033:78 mux2i_4_Y_033:79 8.55126685
85 mux2i_4_Y_033:79 mux2i_4_Y_033:80 8.55126685
86 mux2i_4_Y_033:80 mux2i_4_Y_033:81 8.55126685
87 mux2i_4_Y_033:81 mux2i_4_Y_033:82 8.55126685
88 mux2i_4_Y_033:82 mux2i_4_Y_033:83 8.55126685
89 mux2i_4_Y_033:83 mux2i_4_Y_033:84 8.55126685
90 mux2i_4_Y_033:84 mux2i_4_Y_033:85 8.55126685
91 mux2i_4_Y_033:85 u6:B 0
92 mux2i_4_Y_033:1 mux2i_4_Y_033:86 8.55126685
93 mux2i_4_Y_033:86 mux2i_4_Y_033:87 8.55126685
94 mux2i_4_Y_033:87 mux2i_4_Y_033:88 8.55126685
95 mux2i_4_Y_033:88 mux2i_4_Y_033:89 8.55126685
96 mux2i_4_Y_033:89 mux2i_4_Y_033:90 8.55126685
97 mux2i_4_Y_033:90 mux2i_4_Y_033:91 8.55126685
98 mux2i_4_Y_033:91 mux2i_4_Y_033:92 8.55126685
99 mux2i_4_Y_033:92 mux2i_4_Y_033:93 8.55126685
100 mux2i_4_Y_033:93 mux2i_4_Y_033:94 8.55126685
101 mux2i_4_Y_033:94 mux2i_4_Y_033:95 8.55126685
102 mux2i_4_Y_033:95 mux2i_4_Y_033:96 8.55126685
103 mux2i_4_Y_033:96 mux2i_4_Y_033:97 8.55126685
104 mux2i_4_Y_033:97 mux2i_4_Y_033:98 8.55126685
105 mux2i_4_Y_033:98 mux2i_4_Y_033:99 8.55126685
106 mux2i_4_Y_033:99 u7:A 0
107 mux2i_4_Y_033:1 mux2i_4_Y_033:100 8.55126685
108 mux2i_4_Y_033:100 mux2i_4_Y_033:101 8.55126685
109 mux2i_4_Y_033:101 mux2i_4_Y_033:102 8.55126685
110 mux2i_4_Y_033:102 mux2i_4_Y_033:103 8.55126685
111 mux2i_4_Y_033:103 mux2i_4_Y_033:104 8.55126685
112 mux2i_4_Y_033:104 mux2i_4_Y_033:105 8.55126685
113 mux2i_4_Y_033:105 mux2i_4_Y_033:106 8.55126685
114 mux2i_4_Y_033:106 mux2i_4_Y_033:107 8.55126685
115 mux2i_4_Y_033:107 mux2i_4_Y_033:108 8.55126685
116 mux2i_4_Y_033:108 mux2i_4_Y_033:109 8.55126685
117 mux2i_4_Y_033:109 mux2i_4_Y_033:110 8.55126685
118 mux2i_4_Y_033:110 mux2i_4_Y_033:111 8.55126685
119 mux2i_4_Y_033:111 mux2i_4_Y_033:112 8.55126685
120 mux2i_4_Y_033:112 mux2i_4_Y_033:113 8.55126685
121 mux2i_4_Y_033:113 u8:B 0
*END
