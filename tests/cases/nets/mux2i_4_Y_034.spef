// Written by abceff nets -seed 1
// Case net mux2i_4_Y_034: mux2i_4 Y driving a htree of fanout 4 in met1
*SPEF "IEEE 1481-1998"
*DESIGN "mux2i_4_Y_034"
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

*D_NET mux2i_4_Y_034 93.1059342
*CONN
*I u0:Y O *D sky130_fd_sc_hd__mux2i_4
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*I u3:A I *D sky130_fd_sc_hd__xnor2_1
*I u4:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 mux2i_4_Y_034:1 0.415651492
2 mux2i_4_Y_034:2 0.831302984
3 mux2i_4_Y_034:3 0.831302984
4 mux2i_4_Y_034:4 0.831302984
5 mux2i_4_Y_034:5 0.831302984
6 mux2i_4_Y_034:6 0.831302984
7 mux2i_4_Y_034:7 0.831302984
8 mux2i_4_Y_034:8 0.831302984
9 mux2i_4_Y_034:9 0.831302984
10 mux2i_4_Y_034:10 0.831302984
11 mux2i_4_Y_034:11 0.831302984
12 mux2i_4_Y_034:12 0.831302984
13 mux2i_4_Y_034:13 0.831302984
14 mux2i_4_Y_034:14 0.831302984
15 mux2i_4_Y_034:15 0.831302984
16 mux2i_4_Y_034:16 0.831302984
17 mux2i_4_Y_034:17 0.831302984
18 mux2i_4_Y_034:18 0.831302984
19 mux2i_4_Y_034:19 0.831302984
20 mux2i_4_Y_034:20 0.831302984
21 mux2i_4_Y_034:21 0.831302984
22 mux2i_4_Y_034:22 0.831302984
23 mux2i_4_Y_034:23 0.831302984
24 mux2i_4_Y_034:24 0.831302984
25 mux2i_4_Y_034:25 0.831302984
26 mux2i_4_Y_034:26 0.831302984
27 mux2i_4_Y_034:27 0.831302984
28 mux2i_4_Y_034:28 0.831302984
29 mux2i_4_Y_034:29 1.24695448
30 mux2i_4_Y_034:30 0.831302984
31 mux2i_4_Y_034:31 0.831302984
32 mux2i_4_Y_034:32 0.831302984
33 mux2i_4_Y_034:33 0.831302984
34 mux2i_4_Y_034:34 0.831302984
35 mux2i_4_Y_034:35 0.831302984
36 mux2i_4_Y_034:36 0.831302984
37 mux2i_4_Y_034:37 0.831302984
38 mux2i_4_Y_034:38 0.831302984
39 mux2i_4_Y_034:39 0.831302984
40 mux2i_4_Y_034:40 0.831302984
41 mux2i_4_Y_034:41 0.831302984
42 mux2i_4_Y_034:42 0.831302984
43 mux2i_4_Y_034:43 1.24695448
44 mux2i_4_Y_034:44 0.831302984
45 mux2i_4_Y_034:45 0.831302984
46 mux2i_4_Y_034:46 0.831302984
47 mux2i_4_Y_034:47 0.831302984
48 mux2i_4_Y_034:48 0.831302984
49 mux2i_4_Y_034:49 0.831302984
50 mux2i_4_Y_034:50 0.831302984
51 mux2i_4_Y_034:51 0.831302984
52 mux2i_4_Y_034:52 0.831302984
53 mux2i_4_Y_034:53 0.831302984
54 mux2i_4_Y_034:54 0.831302984
55 mux2i_4_Y_034:55 0.831302984
56 mux2i_4_Y_034:56 0.831302984
57 mux2i_4_Y_034:57 0.415651492
58 mux2i_4_Y_034:58 0.831302984
59 mux2i_4_Y_034:59 0.831302984
60 mux2i_4_Y_034:60 0.831302984
61 mux2i_4_Y_034:61 0.831302984
62 mux2i_4_Y_034:62 0.831302984
63 mux2i_4_Y_034:63 0.831302984
64 mux2i_4_Y_034:64 0.831302984
65 mux2i_4_Y_034:65 0.831302984
66 mux2i_4_Y_034:66 0.831302984
67 mux2i_4_Y_034:67 0.831302984
68 mux2i_4_Y_034:68 0.831302984
69 mux2i_4_Y_034:69 0.831302984
70 mux2i_4_Y_034:70 0.831302984
71 mux2i_4_Y_034:71 0.415651492
72 mux2i_4_Y_034:72 0.831302984
73 mux2i_4_Y_034:73 0.831302984
74 mux2i_4_Y_034:74 0.831302984
75 mux2i_4_Y_034:75 0.831302984
76 mux2i_4_Y_034:76 0.831302984
77 mux2i_4_Y_034:77 0.831302984
78 mux2i_4_Y_034:78 0.831302984
79 mux2i_4_Y_034:79 0.831302984
80 mux2i_4_Y_034:80 0.831302984
81 mux2i_4_Y_034:81 0.831302984
82 mux2i_4_Y_034:82 0.831302984
83 mux2i_4_Y_034:83 0.831302984
84 mux2i_4_Y_034:84 0.831302984
85 mux2i_4_Y_034:85 1.24695448
86 mux2i_4_Y_034:86 0.831302984
87 mux2i_4_Y_034:87 0.831302984
88 mux2i_4_Y_034:88 0.831302984
89 mux2i_4_Y_034:89 0.831302984
90 mux2i_4_Y_034:90 0.831302984
91 mux2i_4_Y_034:91 0.831302984
92 mux2i_4_Y_034:92 0.831302984
93 mux2i_4_Y_034:93 0.831302984
94 mux2i_4_Y_034:94 0.831302984
95 mux2i_4_Y_034:95 0.831302984
96 mux2i_4_Y_034:96 0.831302984
97 mux2i_4_Y_034:97 0.831302984
98 mux2i_4_Y_034:98 0.831302984
99 mux2i_4_Y_034:99 0.415651492
100 mux2i_4_Y_034:100 0.831302984
101 mux2i_4_Y_034:101 0.831302984
102 mux2i_4_Y_034:102 0.831302984
103 mux2i_4_Y_034:103 0.831302984
104 mux2i_4_Y_034:104 0.831302984
105 mux2i_4_Y_034:105 0.831302984
106 mux2i_4_Y_034:106 0.831302984
107 mux2i_4_Y_034:107 0.831302984
108 mux2i_4_Y_034:108 0.831302984
109 mux2i_4_Y_034:109 0.831302984
110 mux2i_4_Y_034:110 0.831302984
111 mux2i_4_Y_034:111 0.831302984
112 mux2i_4_Y_034:112 0.831302984
113 mux2i_4_Y_034:113 0.415651492
*RES
1 u0:Y mux2i_4_Y_034:1 0
2 mux2i_4_Y_034:1 mux2i_4_Y_034:2 8.75865873
3 mux2i_4_Y_034:2 mux2i_4_Y_034:3 8.75865873
4 mux2i_4_Y_034:3 mux2i_4_Y_034:4 8.75865873
5 mux2i_4_Y_034:4 mux2i_4_Y_034:5 8.75865873
6 mux2i_4_Y_034:5 mux2i_4_Y_034:6 8.75865873
7 mux2i_4_Y_034:6 mux2i_4_Y_034:7 8.75865873
8 mux2i_4_Y_034:7 mux2i_4_Y_034:8 8.75865873
9 mux2i_4_Y_034:8 mux2i_4_Y_034:9 8.75865873
10 mux2i_4_Y_034:9 mux2i_4_Y_034:10 8.75865873
11 mux2i_4_Y_034:10 mux2i_4_Y_034:11 8.75865873
12 mux2i_4_Y_034:11 mux2i_4_Y_034:12 8.75865873
13 mux2i_4_Y_034:12 mux2i_4_Y_034:13 8.75865873
14 mux2i_4_Y_034:13 mux2i_4_Y_034:14 8.75865873
15 mux2i_4_Y_034:14 mux2i_4_Y_034:15 8.75865873
16 mux2i_4_Y_034:15 mux2i_4_Y_034:16 8.75865873
17 mux2i_4_Y_034:16 mux2i_4_Y_034:17 8.75865873
18 mux2i_4_Y_034:17 mux2i_4_Y_034:18 8.75865873
19 mux2i_4_Y_034:18 mux2i_4_Y_034:19 8.75865873
20 mux2i_4_Y_034:19 mux2i_4_Y_034:20 8.75865873
21 mux2i_4_Y_034:20 mux2i_4_Y_034:21 8.75865873
22 mux2i_4_Y_034:21 mux2i_4_Y_034:22 8.75865873
23 mux2i_4_Y_034:22 mux2i_4_Y_034:23 8.75865873
24 mux2i_4_Y_034:23 mux2i_4_Y_034:24 8.75865873
25 mux2i_4_Y_034:24 mux2i_4_Y_034:25 8.75865873
26 mux2i_4_Y_034:25 mux2i_4_Y_034:26 8.75865873
27 mux2i_4_Y_034:26 mux2i_4_Y_034:27 8.75865873
28 mux2i_4_Y_034:27 mux2i_4_Y_034:28 8.75865873
29 mux2i_4_Y_034:28 mux2i_4_Y_034:29 8.75865873
30 mux2i_4_Y_034:29 mux2i_4_Y_034:30 8.75865873
31 mux2i_4_Y_034:30 mux2i_4_Y_034:31 8.75865873
32 mux2i_4_Y_034:31 mux2i_4_Y_034:32 8.75865873
33 mux2i_4_Y_034:32 mux2i_4_Y_034:33 8.75865873
34 mux2i_4_Y_034:33 mux2i_4_Y_034:34 8.75865873
35 mux2i_4_Y_034:34 mux2i_4_Y_034:35 8.75865873
36 mux2i_4_Y_034:35 mux2i_4_Y_034:36 8.75865873
37 mux2i_4_Y_034:36 mux2i_4_Y_034:37 8.75865873
38 mux2i_4_Y_034:37 mux2i_4_Y_034:38 8.75865873
39 mux2i_4_Y_034:38 mux2i_4_Y_034:39 8.75865873
40 mux2i_4_Y_034:39 mux2i_4_Y_034:40 8.75865873
41 mux2i_4_Y_034:40 mux2i_4_Y_034:41 8.75865873
42 mux2i_4_Y_034:41 mux2i_4_Y_034:42 8.75865873
43 mux2i_4_Y_034:42 mux2i_4_Y_034:43 8.75865873
44 mux2i_4_Y_034:43 mux2i_4_Y_034:44 8.75865873
45 mux2i_4_Y_034:44 mux2i_4_Y_034:45 8.75865873
46 mux2i_4_Y_034:45 mux2i_4_Y_034:46 8.75865873
47 mux2i_4_Y_034:46 mux2i_4_Y_034:47 8.75865873
48 mux2i_4_Y_034:47 mux2i_4_Y_034:48 8.75865873
49 mux2i_4_Y_034:48 mux2i_4_Y_034:49 8.75865873
50 mux2i_4_Y_034:49 mux2i_4_Y_034:50 8.75865873
51 mux2i_4_Y_034:50 mux2i_4_Y_034:51 8.75865873
52 mux2i_4_Y_034:51 mux2i_4_Y_034:52 8.75865873
53 mux2i_4_Y_034:52 mux2i_4_Y_034:53 8.75865873
54 mux2i_4_Y_034:53 mux2i_4_Y_034:54 8.75865873
55 mux2i_4_Y_034:54 mux2i_4_Y_034:55 8.75865873
56 mux2i_4_Y_034:55 mux2i_4_Y_034:56 8.75865873
57 mux2i_4_Y_034:56 mux2i_4_Y_034:57 8.75865873
58 mux2i_4_Y_034:57 u1:B 0
59 mux2i_4_Y_034:43 mux2i_4_Y_034:58 8.75865873
60 mux2i_4_Y_034:58 mux2i_4_Y_034:59 8.75865873
61 mux2i_4_Y_034:59 mux2i_4_Y_034:60 8.75865873
62 mux2i_4_Y_034:60 mux2i_4_Y_034:61 8.75865873
63 mux2i_4_Y_034:61 mux2i_4_Y_034:62 8.75865873
64 mux2i_4_Y_034:62 mux2i_4_Y_034:63 8.75865873
65 mux2i_4_Y_034:63 mux2i_4_Y_034:64 8.75865873
66 mux2i_4_Y_034:64 mux2i_4_Y_034:65 8.75865873
67 mux2i_4_Y_034:65 mux2i_4_Y_034:66 8.75865873
68 mux2i_4_Y_034:66 mux2i_4_Y_034:67 8.75865873
69 mux2i_4_Y_034:67 mux2i_4_Y_034:68 8.75865873
70 mux2i_4_Y_034:68 mux2i_4_Y_034:69 8.75865873
71 mux2i_4_Y_034:69 mux2i_4_Y_034:70 8.75865873
72 mux2i_4_Y_034:70 mux2i_4_Y_034:71 8.75865873
73 mux2i_4_Y_034:71 u2:B 0
74 mux2i_4_Y_034:29 mux2i_4_Y_034:72 8.75865873
75 mux2i_4_Y_034:72 mux2i_4_Y_034:73 8.75865873
76 mux2i_4_Y_034:73 mux2i_4_Y_034:74 8.75865873
77 mux2i_4_Y_034:74 mux2i_4_Y_034:75 8.75865873
78 mux2i_4_Y_034:75 mux2i_4_Y_034:76 8.75865873
79 mux2i_4_Y_034:76 mux2i_4_Y_034:77 8.75865873
80 mux2i_4_Y_034:77 mux2i_4_Y_034:78 8.75865873
81 mux2i_4_Y_034:78 mux2i_4_Y_034:79 8.75865873
82 mux2i_4_Y_034:79 mux2i_4_Y_034:80 8.75865873
83 mux2i_4_Y_034:80 mux2i_4_Y_034:81 8.75865873
84 mux2i_4_Y_034:81 mux2i_4_Y_034:82 8.75865873
85 mux2i_4_Y_034:82 mux2i_4_Y_034:83 8.75865873
86 mux2i_4_Y_034:83 mux2i_4_Y_034:84 8.75865873
87 mux2i_4_Y_034:84 mux2i_4_Y_034:85 8.75865873
88 mux2i_4_Y_034:85 mux2i_4_Y_034:86 8.75865873
89 mux2i_4_Y_034:86 mux2i_4_Y_034:87 8.75865873
90 mux2i_4_Y_034:87 mux2i_4_Y_034:88 8.75865873
91 mux2i_4_Y_034:88 mux2i_4_Y_034:89 8.75865873
92 mux2i_4_Y_034:89 mux2i_4_Y_034:90 8.75865873
93 mux2i_4_Y_034:90 mux2i_4_Y_034:91 8.75865873
94 mux2i_4_Y_034:91 mux2i_4_Y_034:92 8.75865873
95 mux2i_4_Y_034:92 mux2i_4_Y_034:93 8.75865873
96 mux2i_4_Y_034:93 mux2i_4_Y_034:94 8.75865873
97 mux2i_4_Y_034:94 mux2i_4_Y_034:95 8.75865873
98 mux2i_4_Y_034:95 mux2i_4_Y_034:96 8.75865873
99 mux2i_4_Y_034:96 mux2i_4_Y_034:97 8.75865873
100 mux2i_4_Y_034:97 mux2i_4_Y_034:98 8.75865873
101 mux2i_4_Y_034:98 mux2i_4_Y_034:99 8.75865873
102 mux2i_4_Y_034:99 u3:A 0
103 mux2i_4_Y_034:85 mux2i_4_Y_034:100 8.75865873
104 mux2i_4_Y_034:100 mux2i_4_Y_034:101 8.75865873
105 mux2i_4_Y_034:101 mux2i_4_Y_034:102 8.75865873
106 mux2i_4_Y_034:102 mux2i_4_Y_034:103 8.75865873
107 mux2i_4_Y_034:103 mux2i_4_Y_034:104 8.75865873
108 mux2i_4_Y_034:104 mux2i_4_Y_034:105 8.75865873
109 mux2i_4_Y_034:105 mux2i_4_Y_034:106 8.75865873
110 mux2i_4_Y_034:106 mux2i_4_Y_034:107 8.75865873
111 mux2i_4_Y_034:107 mux2i_4_Y_034:108 8.75865873
112 mux2i_4_Y_034:108 mux2i_4_Y_034:109 8.75865873
113 mux2i_4_Y_034:109 mux2i_4_Y_034:110 8.75865873
114 mux2i_4_Y_034:110 mux2i_4_Y_034:111 8.75865873
115 mux2i_4_Y_034:111 mux2i_4_Y_034:112 8.75865873
116 mux2i_4_Y_034:112 mux2i_4_Y_034:113 8.75865873
117 mux2i_4_Y_034:113 u4:B 0
*END
