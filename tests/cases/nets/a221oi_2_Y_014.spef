// Written by abceff nets -seed 1
// Case net a221oi_2_Y_014: a221oi_2 Y driving a comb of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "a221oi_2_Y_014"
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

*D_NET a221oi_2_Y_014 83.3890704
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 a221oi_2_Y_014:1 0.433189976
2 a221oi_2_Y_014:2 0.866379952
3 a221oi_2_Y_014:3 0.866379952
4 a221oi_2_Y_014:4 0.866379952
5 a221oi_2_Y_014:5 0.866379952
6 a221oi_2_Y_014:6 0.866379952
7 a221oi_2_Y_014:7 0.866379952
8 a221oi_2_Y_014:8 0.866379952
9 a221oi_2_Y_014:9 0.866379952
10 a221oi_2_Y_014:10 0.866379952
11 a221oi_2_Y_014:11 0.866379952
12 a221oi_2_Y_014:12 0.866379952
13 a221oi_2_Y_014:13 0.866379952
14 a221oi_2_Y_014:14 0.866379952
15 a221oi_2_Y_014:15 0.866379952
16 a221oi_2_Y_014:16 0.866379952
17 a221oi_2_Y_014:17 0.866379952
18 a221oi_2_Y_014:18 0.866379952
19 a221oi_2_Y_014:19 0.866379952
20 a221oi_2_Y_014:20 0.866379952
21 a221oi_2_Y_014:21 0.866379952
22 a221oi_2_Y_014:22 0.866379952
23 a221oi_2_Y_014:23 0.866379952
24 a221oi_2_Y_014:24 0.866379952
25 a221oi_2_Y_014:25 0.866379952
26 a221oi_2_Y_014:26 0.866379952
27 a221oi_2_Y_014:27 0.866379952
28 a221oi_2_Y_014:28 0.866379952
29 a221oi_2_Y_014:29 0.866379952
30 a221oi_2_Y_014:30 0.866379952
31 a221oi_2_Y_014:31 0.866379952
32 a221oi_2_Y_014:32 0.866379952
33 a221oi_2_Y_014:33 0.866379952
34 a221oi_2_Y_014:34 0.866379952
35 a221oi_2_Y_014:35 0.866379952
36 a221oi_2_Y_014:36 0.866379952
37 a221oi_2_Y_014:37 0.866379952
38 a221oi_2_Y_014:38 0.866379952
39 a221oi_2_Y_014:39 0.866379952
40 a221oi_2_Y_014:40 0.866379952
41 a221oi_2_Y_014:41 0.866379952
42 a221oi_2_Y_014:42 0.866379952
43 a221oi_2_Y_014:43 0.866379952
44 a221oi_2_Y_014:44 0.866379952
45 a221oi_2_Y_014:45 0.866379952
46 a221oi_2_Y_014:46 0.866379952
47 a221oi_2_Y_014:47 0.866379952
48 a221oi_2_Y_014:48 0.866379952
49 a221oi_2_Y_014:49 0.866379952
50 a221oi_2_Y_014:50 0.866379952
51 a221oi_2_Y_014:51 0.866379952
52 a221oi_2_Y_014:52 0.866379952
53 a221oi_2_Y_014:53 0.866379952
54 a221oi_2_Y_014:54 0.866379952
55 a221oi_2_Y_014:55 0.866379952
56 a221oi_2_Y_014:56 0.866379952
57 a221oi_2_Y_014:57 0.866379952
58 a221oi_2_Y_014:58 0.866379952
59 a221oi_2_Y_014:59 0.866379952
60 a221oi_2_Y_014:60 0.866379952
61 a221oi_2_Y_014:61 0.866379952
62 a221oi_2_Y_014:62 0.866379952
63 a221oi_2_Y_014:63 0.866379952
64 a221oi_2_Y_014:64 0.866379952
65 a221oi_2_Y_014:65 0.866379952
66 a221oi_2_Y_014:66 0.866379952
67 a221oi_2_Y_014:67 0.866379952
68 a221oi_2_Y_014:68 0.866379952
69 a221oi_2_Y_014:69 0.866379952
70 a221oi_2_Y_014:70 0.866379952
71 a221oi_2_Y_014:71 0.866379952
72 a221oi_2_Y_014:72 0.866379952
73 a221oi_2_Y_014:73 0.866379952
74 a221oi_2_Y_014:74 0.866379952
75 a221oi_2_Y_014:75 0.866379952
76 a221oi_2_Y_014:76 0.866379952
77 a221oi_2_Y_014:77 0.866379952
78 a221oi_2_Y_014:78 0.850135328
79 a221oi_2_Y_014:79 0.833890704
80 a221oi_2_Y_014:80 0.833890704
81 a221oi_2_Y_014:81 0.833890704
82 a221oi_2_Y_014:82 0.833890704
83 a221oi_2_Y_014:83 0.833890704
84 a221oi_2_Y_014:84 0.833890704
85 a221oi_2_Y_014:85 0.833890704
86 a221oi_2_Y_014:86 0.833890704
87 a221oi_2_Y_014:87 0.833890704
88 a221oi_2_Y_014:88 0.833890704
89 a221oi_2_Y_014:89 0.833890704
90 a221oi_2_Y_014:90 0.833890704
91 a221oi_2_Y_014:91 0.833890704
92 a221oi_2_Y_014:92 0.833890704
93 a221oi_2_Y_014:93 0.833890704
94 a221oi_2_Y_014:94 0.833890704
95 a221oi_2_Y_014:95 0.833890704
96 a221oi_2_Y_014:96 0.833890704
97 a221oi_2_Y_014:97 0.833890704
98 a221oi_2_Y_014:98 0.416945352
*RES
1 u0:Y a221oi_2_Y_014:1 0
2 a221oi_2_Y_014:1 a221oi_2_Y_014:2 743.978477
3 a221oi_2_Y_014:2 a221oi_2_Y_014:3 743.978477
4 a221oi_2_Y_014:3 a221oi_2_Y_014:4 743.978477
5 a221oi_2_Y_014:4 a221oi_2_Y_014:5 743.978477
6 a221oi_2_Y_014:5 a221oi_2_Y_014:6 743.978477
7 a221oi_2_Y_014:6 a221oi_2_Y_014:7 743.978477
8 a221oi_2_Y_014:7 a221oi_2_Y_014:8 743.978477
9 a221oi_2_Y_014:8 a221oi_2_Y_014:9 743.978477
10 a221oi_2_Y_014:9 a221oi_2_Y_014:10 743.978477
11 a221oi_2_Y_014:10 a221oi_2_Y_014:11 743.978477
12 a221oi_2_Y_014:11 a221oi_2_Y_014:12 743.978477
13 a221oi_2_Y_014:12 a221oi_2_Y_014:13 743.978477
14 a221oi_2_Y_014:13 a221oi_2_Y_014:14 743.978477
15 a221oi_2_Y_014:14 a221oi_2_Y_014:15 743.978477
16 a221oi_2_Y_014:15 a221oi_2_Y_014:16 743.978477
17 a221oi_2_Y_014:16 a221oi_2_Y_014:17 743.978477
18 a221oi_2_Y_014:17 a221oi_2_Y_014:18 743.978477
19 a221oi_2_Y_014:18 a221oi_2_Y_014:19 743.978477
20 a221oi_2_Y_014:19 a221oi_2_Y_014:20 743.978477
21 a221oi_2_Y_014:20 a221oi_2_Y_014:21 743.978477
22 a221oi_2_Y_014:21 a221oi_2_Y_014:22 743.978477
23 a221oi_2_Y_014:22 a221oi_2_Y_014:23 743.978477
24 a221oi_2_Y_014:23 a221oi_2_Y_014:24 743.978477
25 a221oi_2_Y_014:24 a221oi_2_Y_014:25 743.978477
26 a221oi_2_Y_014:25 a221oi_2_Y_014:26 743.978477
27 a221oi_2_Y_014:26 a221oi_2_Y_014:27 743.978477
28 a221oi_2_Y_014:27 a221oi_2_Y_014:28 743.978477
29 a221oi_2_Y_014:28 a221oi_2_Y_014:29 743.978477
30 a221oi_2_Y_014:29 a221oi_2_Y_014:30 743.978477
31 a221oi_2_Y_014:30 a221oi_2_Y_014:31 743.978477
32 a221oi_2_Y_014:31 a221oi_2_Y_014:32 743.978477
33 a221oi_2_Y_014:32 a221oi_2_Y_014:33 743.978477
34 a221oi_2_Y_014:33 a221oi_2_Y_014:34 743.978477
35 a221oi_2_Y_014:34 a221oi_2_Y_014:35 743.978477
36 a221oi_2_Y_014:35 a221oi_2_Y_014:36 743.978477
37 a221oi_2_Y_014:36 a221oi_2_Y_014:37 743.978477
38 a221oi_2_Y_014:37 a221oi_2_Y_014:38 743.978477
39 a221oi_2_Y_014:38 a221oi_2_Y_014:39 743.978477
40 a221oi_2_Y_014:39 a221oi_2_Y_014:40 743.978477
41 a221oi_2_Y_014:40 a221oi_2_Y_014:41 743.978477
42 a221oi_2_Y_014:41 a221oi_2_Y_014:42 743.978477
43 a221oi_2_Y_014:42 a221oi_2_Y_014:43 743.978477
44 a221oi_2_Y_014:43 a221oi_2_Y_014:44 743.978477
45 a221oi_2_Y_014:44 a221oi_2_Y_014:45 743.978477
46 a221oi_2_Y_014:45 a221oi_2_Y_014:46 743.978477
47 a221oi_2_Y_014:46 a221oi_2_Y_014:47 743.978477
48 a221oi_2_Y_014:47 a221oi_2_Y_014:48 743.978477
49 a221oi_2_Y_014:48 a221oi_2_Y_014:49 743.978477
50 a221oi_2_Y_014:49 a221oi_2_Y_014:50 743.978477
51 a221oi_2_Y_014:50 a221oi_2_Y_014:51 743.978477
52 a221oi_2_Y_014:51 a221oi_2_Y_014:52 743.978477
53 a221oi_2_Y_014:52 a221oi_2_Y_014:53 743.978477
54 a221oi_2_Y_014:53 a221oi_2_Y_014:54 743.978477
55 a221oi_2_Y_014:54 a221oi_2_Y_014:55 743.978477
56 a221oi_2_Y_014:55 a221oi_2_Y_014:56 743.978477
57 a221oi_2_Y_014:56 a221oi_2_Y_014:57 743.978477
58 a221oi_2_Y_014:57 a221oi_2_Y_014:58 743.978477
59 a221oi_2_Y_014:58 a221oi_2_Y_014:59 743.978477
60 a221oi_2_Y_014:59 a221oi_2_Y_014:60 743.978477
61 a221oi_2_Y_014:60 a221oi_2_Y_014:61 743.978477
62 a221oi_2_Y_014:61 a221oi_2_Y_014:62 743.978477
63 a221oi_2_Y_014:62 a221oi_2_Y_014:63 743.978477
64 a221oi_2_Y_014:63 a221oi_2_Y_014:64 743.978477
65 a221oi_2_Y_014:64 a221oi_2_Y_014:65 743.978477
66 a221oi_2_Y_014:65 a221oi_2_Y_014:66 743.978477
67 a221oi_2_Y_014:66 a221oi_2_Y_014:67 743.978477
68 a221oi_2_Y_014:67 a221oi_2_Y_014:68 743.978477
69 a221oi_2_Y_014:68 a221oi_2_Y_014:69 743.978477
70 a221oi_2_Y_014:69 a221oi_2_Y_014:70 743.978477
71 a221oi_2_Y_014:70 a221oi_2_Y_014:71 743.978477
72 a221oi_2_Y_014:71 a221oi_2_Y_014:72 743.978477
73 a221oi_2_Y_014:72 a221oi_2_Y_014:73 743.978477
74 a221oi_2_Y_014:73 a221oi_2_Y_014:74 743.978477
75 a221oi_2_Y_014:74 a221oi_2_Y_014:75 743.978477
76 a221oi_2_Y_014:75 a221oi_2_Y_014:76 743.978477
77 a221oi_2_Y_014:76 a221oi_2_Y_014:77 743.978477
78 a221oi_2_Y_014:77 a221oi_2_Y_014:78 743.978477
79 a221oi_2_Y_014:78 a221oi_2_Y_014:79 716.079284
80 a221oi_2_Y_014:79 a221oi_2_Y_014:80 716.079284
81 a221oi_2_Y_014:80 a221oi_2_Y_014:81 716.079284
82 a221oi_2_Y_014:81 a221oi_2_Y_014:82 716.079284
83 a221oi_2_Y_014:82 a221oi_2_Y_014:83 716.079284
84 a221oi_2_Y_014:83 a221oi_2_Y_014:84 716.079284
85 a221oi_2_Y_014:84 a221oi_2_Y_014:85 716.079284
86 a221oi_2_Y_014:85 a221oi_2_Y_014:86 716.079284
87 a221oi_2_Y_014:86 a221oi_2_Y_014:87 716.079284
88 a221oi_2_Y_014:87 a221oi_2_Y_014:88 716.079284
89 a221oi_2_Y_014:88 a221oi_2_Y_014:89 716.079284
90 a221oi_2_Y_014:89 a221oi_2_Y_014:90 716.079284
91 a221oi_2_Y_014:90 a221oi_2_Y_014:91 716.079284
92 a221oi_2_Y_014:91 a221oi_2_Y_014:92 716.079284
93 a221oi_2_Y_014:92 a221oi_2_Y_014:93 716.079284
94 a221oi_2_Y_014:93 a221oi_2_Y_014:94 716.079284
95 a221oi_2_Y_014:94 a221oi_2_Y_014:95 716.079284
96 a221oi_2_Y_014:95 a221oi_2_Y_014:96 716.079284
97 a221oi_2_Y_014:96 a221oi_2_Y_014:97 716.079284
98 a221oi_2_Y_014:97 a221oi_2_Y_014:98 716.079284
99 a221oi_2_Y_014:98 u1:A 0
*END
