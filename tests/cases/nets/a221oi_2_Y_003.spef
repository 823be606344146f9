// Written by abceff nets -seed 1
// Case net a221oi_2_Y_003: a221oi_2 Y driving a comb of fanout 2 in met1
*SPEF "IEEE 1481-1998"
*DESIGN "a221oi_2_Y_003"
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

*D_NET a221oi_2_Y_003 78.2149971
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 a221oi_2_Y_003:1 0.420510737
2 a221oi_2_Y_003:2 0.841021474
3 a221oi_2_Y_003:3 0.841021474
4 a221oi_2_Y_003:4 0.841021474
5 a221oi_2_Y_003:5 0.841021474
6 a221oi_2_Y_003:6 0.841021474
7 a221oi_2_Y_003:7 0.841021474
8 a221oi_2_Y_003:8 0.841021474
9 a221oi_2_Y_003:9 0.841021474
10 a221oi_2_Y_003:10 0.841021474
11 a221oi_2_Y_003:11 0.841021474
12 a221oi_2_Y_003:12 0.841021474
13 a221oi_2_Y_003:13 0.841021474
14 a221oi_2_Y_003:14 0.841021474
15 a221oi_2_Y_003:15 0.841021474
16 a221oi_2_Y_003:16 0.841021474
17 a221oi_2_Y_003:17 0.841021474
18 a221oi_2_Y_003:18 0.841021474
19 a221oi_2_Y_003:19 0.841021474
20 a221oi_2_Y_003:20 0.841021474
21 a221oi_2_Y_003:21 0.841021474
22 a221oi_2_Y_003:22 0.841021474
23 a221oi_2_Y_003:23 0.841021474
24 a221oi_2_Y_003:24 0.841021474
25 a221oi_2_Y_003:25 0.841021474
26 a221oi_2_Y_003:26 0.841021474
27 a221oi_2_Y_003:27 0.841021474
28 a221oi_2_Y_003:28 0.841021474
29 a221oi_2_Y_003:29 0.841021474
30 a221oi_2_Y_003:30 0.841021474
31 a221oi_2_Y_003:31 0.841021474
32 a221oi_2_Y_003:32 1.24839125
33 a221oi_2_Y_003:33 0.814739553
34 a221oi_2_Y_003:34 0.814739553
35 a221oi_2_Y_003:35 0.814739553
36 a221oi_2_Y_003:36 0.814739553
37 a221oi_2_Y_003:37 0.814739553
38 a221oi_2_Y_003:38 0.814739553
39 a221oi_2_Y_003:39 0.814739553
40 a221oi_2_Y_003:40 0.814739553
41 a221oi_2_Y_003:41 0.814739553
42 a221oi_2_Y_003:42 0.814739553
43 a221oi_2_Y_003:43 0.814739553
44 a221oi_2_Y_003:44 0.814739553
45 a221oi_2_Y_003:45 0.814739553
46 a221oi_2_Y_003:46 0.814739553
47 a221oi_2_Y_003:47 0.814739553
48 a221oi_2_Y_003:48 0.407369777
49 a221oi_2_Y_003:49 0.841021474
50 a221oi_2_Y_003:50 0.841021474
51 a221oi_2_Y_003:51 0.841021474
52 a221oi_2_Y_003:52 0.841021474
53 a221oi_2_Y_003:53 0.841021474
54 a221oi_2_Y_003:54 0.841021474
55 a221oi_2_Y_003:55 0.841021474
56 a221oi_2_Y_003:56 0.841021474
57 a221oi_2_Y_003:57 0.841021474
58 a221oi_2_Y_003:58 0.841021474
59 a221oi_2_Y_003:59 0.841021474
60 a221oi_2_Y_003:60 0.841021474
61 a221oi_2_Y_003:61 0.841021474
62 a221oi_2_Y_003:62 0.841021474
63 a221oi_2_Y_003:63 0.841021474
64 a221oi_2_Y_003:64 0.841021474
65 a221oi_2_Y_003:65 0.841021474
66 a221oi_2_Y_003:66 0.841021474
67 a221oi_2_Y_003:67 0.841021474
68 a221oi_2_Y_003:68 0.841021474
69 a221oi_2_Y_003:69 0.841021474
70 a221oi_2_Y_003:70 0.841021474
71 a221oi_2_Y_003:71 0.841021474
72 a221oi_2_Y_003:72 0.841021474
73 a221oi_2_Y_003:73 0.841021474
74 a221oi_2_Y_003:74 0.841021474
75 a221oi_2_Y_003:75 0.841021474
76 a221oi_2_Y_003:76 0.841021474
77 a221oi_2_Y_003:77 0.841021474
78 a221oi_2_Y_003:78 0.841021474
79 a221oi_2_Y_003:79 0.827880514
80 a221oi_2_Y_003:80 0.814739553
81 a221oi_2_Y_003:81 0.814739553
82 a221oi_2_Y_003:82 0.814739553
83 a221oi_2_Y_003:83 0.814739553
84 a221oi_2_Y_003:84 0.814739553
85 a221oi_2_Y_003:85 0.814739553
86 a221oi_2_Y_003:86 0.814739553
87 a221oi_2_Y_003:87 0.814739553
88 a221oi_2_Y_003:88 0.814739553
89 a221oi_2_Y_003:89 0.814739553
90 a221oi_2_Y_003:90 0.814739553
91 a221oi_2_Y_003:91 0.814739553
92 a221oi_2_Y_003:92 0.814739553
93 a221oi_2_Y_003:93 0.814739553
94 a221oi_2_Y_003:94 0.814739553
95 a221oi_2_Y_003:95 0.407369777
*RES
1 u0:Y a221oi_2_Y_003:1 0
2 a221oi_2_Y_003:1 a221oi_2_Y_003:2 8.86105334
3 a221oi_2_Y_003:2 a221oi_2_Y_003:3 8.86105334
4 a221oi_2_Y_003:3 a221oi_2_Y_003:4 8.86105334
5 a221oi_2_Y_003:4 a221oi_2_Y_003:5 8.86105334
6 a221oi_2_Y_003:5 a221oi_2_Y_003:6 8.86105334
7 a221oi_2_Y_003:6 a221oi_2_Y_003:7 8.86105334
8 a221oi_2_Y_003:7 a221oi_2_Y_003:8 8.86105334
9 a221oi_2_Y_003:8 a221oi_2_Y_003:9 8.86105334
10 a221oi_2_Y_003:9 a221oi_2_Y_003:10 8.86105334
11 a221oi_2_Y_003:10 a221oi_2_Y_003:11 8.86105334
12 a221oi_2_Y_003:11 a221oi_2_Y_003:12 8.86105334
13 a221oi_2_Y_003:12 a221oi_2_Y_003:13 8.86105334
14 a221oi_2_Y_003:13 a221oi_2_Y_003:14 8.86105334
15 a221oi_2_Y_003:14 a221oi_2_Y_003:15 8.86105334
16 a221oi_2_Y_003:15 a221oi_2_Y_003:16 8.86105334
17 a221oi_2_Y_003:16 a221oi_2_Y_003:17 8.86105334
18 a221oi_2_Y_003:17 a221oi_2_Y_003:18 8.86105334
19 a221oi_2_Y_003:18 a221oi_2_Y_003:19 8.86105334
20 a221oi_2_Y_003:19 a221oi_2_Y_003:20 8.86105334
21 a221oi_2_Y_003:20 a221oi_2_Y_003:21 8.86105334
22 a221oi_2_Y_003:21 a221oi_2_Y_003:22 8.86105334
23 a221oi_2_Y_003:22 a221oi_2_Y_003:23 8.86105334
24 a221oi_2_Y_003:23 a221oi_2_Y_003:24 8.86105334
25 a221oi_2_Y_003:24 a221oi_2_Y_003:25 8.86105334
26 a221oi_2_Y_003:25 a221oi_2_Y_003:26 8.86105334
27 a221oi_2_Y_003:26 a221oi_2_Y_003:27 8.86105334
28 a221oi_2_Y_003:27 a221oi_2_Y_003:28 8.86105334
29 a221oi_2_Y_003:28 a221oi_2_Y_003:29 8.86105334
30 a221oi_2_Y_003:29 a221oi_2_Y_003:30 8.86105334
31 a221oi_2_Y_003:30 a221oi_2_Y_003:31 8.86105334
32 a221oi_2_Y_003:31 a221oi_2_Y_003:32 8.86105334
33 a221oi_2_Y_003:32 a221oi_2_Y_003:33 8.58414543
34 a221oi_2_Y_003:33 a221oi_2_Y_003:34 8.58414543
35 a221oi_2_Y_003:34 a221oi_2_Y_003:35 8.58414543
36 a221oi_2_Y_003:35 a221oi_2_Y_003:36 8.58414543
37 a221oi_2_Y_003:36 a221oi_2_Y_003:37 8.58414543
38 a221oi_2_Y_003:37 a221oi_2_Y_003:38 8.58414543
39 a221oi_2_Y_003:38 a221oi_2_Y_003:39 8.58414543
40 a221oi_2_Y_003:39 a221oi_2_Y_003:40 8.58414543
41 a221oi_2_Y_003:40 a221oi_2_Y_003:41 8.58414543
42 a221oi_2_Y_003:41 a221oi_2_Y_003:42 8.58414543
43 a221oi_2_Y_003:42 a221oi_2_Y_003:43 8.58414543
44 a221oi_2_Y_003:43 a221oi_2_Y_003:44 8.58414543
45 a221oi_2_Y_003:44 a221oi_2_Y_003:45 8.58414543
46 a221oi_2_Y_003:45 a221oi_2_Y_003:46 8.58414543
47 a221oi_2_Y_003:46 a221oi_2_Y_003:47 8.58414543
48 a221oi_2_Y_003:47 a221oi_2_Y_003:48 8.58414543
49 a221oi_2_Y_003:48 u1:A 0
50 a221oi_2_Y_003:32 a221oi_2_Y_003:49 8.86105334
51 a221oi_2_Y_003:49 a221oi_2_Y_003:50 8.86105334
52 a221oi_2_Y_003:50 a221oi_2_Y_003:51 8.86105334
53 a221oi_2_Y_003:51 a221oi_2_Y_003:52 8.86105334
54 a221oi_2_Y_003:52 a221oi_2_Y_003:53 8.86105334
55 a221oi_2_Y_003:53 a221oi_2_Y_003:54 8.86105334
56 a221oi_2_Y_003:54 a221oi_2_Y_003:55 8.86105334
57 a221oi_2_Y_003:55 a221oi_2_Y_003:56 8.86105334
58 a221oi_2_Y_003:56 a221oi_2_Y_003:57 8.86105334
59 a221oi_2_Y_003:57 a221oi_2_Y_003:58 8.86105334
60 a221oi_2_Y_003:58 a221oi_2_Y_003:59 8.86105334
61 a221oi_2_Y_003:59 a221oi_2_Y_003:60 8.86105334
62 a221oi_2_Y_003:60 a221oi_2_Y_003:61 8.86105334
63 a221oi_2_Y_003:61 a221oi_2_Y_003:62 8.86105334
64 a221oi_2_Y_003:62 a221oi_2_Y_003:63 8.86105334
65 a221oi_2_Y_003:63 a221oi_2_Y_003:64 8.86105334
66 a221oi_2_Y_003:64 a221oi_2_Y_003:65 8.86105334
67 a221oi_2_Y_003:65 a221oi_2_Y_003:66 8.86105334
68 a221oi_2_Y_003:66 a221oi_2_Y_003:67 8.86105334
69 a221oi_2_Y_003:67 a221oi_2_Y_003:68 8.86105334
70 a221oi_2_Y_003:68 a221oi_2_Y_003:69 8.86105334
71 a221oi_2_Y_003:69 a221oi_2_Y_003:70 8.86105334
72 a221oi_2_Y_003:70 a221oi_2_Y_003:71 8.86105334
73 a221oi_2_Y_003:71 a221oi_2_Y_003:72 8.86105334
74 a221oi_2_Y_003:72 a221oi_2_Y_003:73 8.86105334
75 a221oi_2_Y_003:73 a221oi_2_Y_003:74 8.86105334
76 a221oi_2_Y_003:74 a221oi_2_Y_003:75 8.86105334
77 a221oi_2_Y_003:75 a221oi_2_Y_003:76 8.86105334
78 a221oi_2_Y_003:76 a221oi_2_Y_003:77 8.86105334
79 a221oi_2_Y_003:77 a221oi_2_Y_003:78 8.86105334
80 a221oi_2_Y_003:78 a221oi_2_Y_003:79 8.86105334
81 a221oi_2_Y_003:79 a221oi_2_Y_003:80 8.58414543
82 a221oi_2_Y_003:80 a221oi_2_Y_003:81 8.58414543
83 a221oi_2_Y_003:81 a221oi_2_Y_003:82 8.58414543
84 a221oi_2_Y_003:82 a221oi_2_Y_003:83 8.58414543
85 a221oi_2_Y_003:83 a221oi_2_Y_003:84 8.58414543
86 a221oi_2_Y_003:84 a221oi_2_Y_003:85 8.58414543
87 a221oi_2_Y_003:85 a221oi_2_Y_003:86 8.58414543
88 a221oi_2_Y_003:86 a221oi_2_Y_003:87 8.58414543
89 a221oi_2_Y_003:87 a221oi_2_Y_003:88 8.58414543
90 a221oi_2_Y_003:88 a221oi_2_Y_003:89 8.58414543
91 a221oi_2_Y_003:89 a221oi_2_Y_003:90 8.58414543
92 a221oi_2_Y_003:90 a221oi_2_Y_003:91 8.58414543
93 a221oi_2_Y_003:91 a221oi_2_Y_003:92 8.58414543
94 a221oi_2_Y_003:92 a221oi_2_Y_003:93 8.58414543
95 a221oi_2_Y_003:93 a221oi_2_Y_003:94 8.58414543
96 a221oi_2_Y_003:94 a221oi_2_Y_003:95 8.58414543
97 a221oi_2_Y_003:95 u2:A 0
*END
