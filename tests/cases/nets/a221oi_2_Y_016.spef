// Written by abceff nets -seed 1
// Case net a221oi_2_Y_016: a221oi_2 Y driving a comb of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "a221oi_2_Y_016"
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

*D_NET a221oi_2_Y_016 80.624805
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 a221oi_2_Y_016:1 0.435809757
2 a221oi_2_Y_016:2 0.871619514
3 a221oi_2_Y_016:3 0.871619514
4 a221oi_2_Y_016:4 0.871619514
5 a221oi_2_Y_016:5 0.871619514
6 a221oi_2_Y_016:6 0.871619514
7 a221oi_2_Y_016:7 0.871619514
8 a221oi_2_Y_016:8 0.871619514
9 a221oi_2_Y_016:9 0.871619514
10 a221oi_2_Y_016:10 0.871619514
11 a221oi_2_Y_016:11 0.871619514
12 a221oi_2_Y_016:12 0.871619514
13 a221oi_2_Y_016:13 0.871619514
14 a221oi_2_Y_016:14 0.871619514
15 a221oi_2_Y_016:15 0.871619514
16 a221oi_2_Y_016:16 0.871619514
17 a221oi_2_Y_016:17 0.871619514
18 a221oi_2_Y_016:18 0.871619514
19 a221oi_2_Y_016:19 0.871619514
20 a221oi_2_Y_016:20 0.871619514
21 a221oi_2_Y_016:21 0.871619514
22 a221oi_2_Y_016:22 0.871619514
23 a221oi_2_Y_016:23 0.871619514
24 a221oi_2_Y_016:24 0.871619514
25 a221oi_2_Y_016:25 0.871619514
26 a221oi_2_Y_016:26 0.871619514
27 a221oi_2_Y_016:27 0.871619514
28 a221oi_2_Y_016:28 0.871619514
29 a221oi_2_Y_016:29 0.871619514
30 a221oi_2_Y_016:30 0.871619514
31 a221oi_2_Y_016:31 0.871619514
32 a221oi_2_Y_016:32 0.871619514
33 a221oi_2_Y_016:33 0.871619514
34 a221oi_2_Y_016:34 0.871619514
35 a221oi_2_Y_016:35 0.871619514
36 a221oi_2_Y_016:36 0.871619514
37 a221oi_2_Y_016:37 0.871619514
38 a221oi_2_Y_016:38 0.871619514
39 a221oi_2_Y_016:39 0.871619514
40 a221oi_2_Y_016:40 0.871619514
41 a221oi_2_Y_016:41 0.871619514
42 a221oi_2_Y_016:42 0.871619514
43 a221oi_2_Y_016:43 0.871619514
44 a221oi_2_Y_016:44 0.871619514
45 a221oi_2_Y_016:45 0.871619514
46 a221oi_2_Y_016:46 0.871619514
47 a221oi_2_Y_016:47 0.871619514
48 a221oi_2_Y_016:48 0.871619514
49 a221oi_2_Y_016:49 0.871619514
50 a221oi_2_Y_016:50 0.871619514
51 a221oi_2_Y_016:51 0.871619514
52 a221oi_2_Y_016:52 0.871619514
53 a221oi_2_Y_016:53 0.871619514
54 a221oi_2_Y_016:54 0.871619514
55 a221oi_2_Y_016:55 0.871619514
56 a221oi_2_Y_016:56 0.871619514
57 a221oi_2_Y_016:57 0.871619514
58 a221oi_2_Y_016:58 0.871619514
59 a221oi_2_Y_016:59 0.871619514
60 a221oi_2_Y_016:60 0.871619514
61 a221oi_2_Y_016:61 0.871619514
62 a221oi_2_Y_016:62 0.871619514
63 a221oi_2_Y_016:63 0.871619514
64 a221oi_2_Y_016:64 0.871619514
65 a221oi_2_Y_016:65 0.871619514
66 a221oi_2_Y_016:66 0.871619514
67 a221oi_2_Y_016:67 0.871619514
68 a221oi_2_Y_016:68 0.871619514
69 a221oi_2_Y_016:69 0.871619514
70 a221oi_2_Y_016:70 0.871619514
71 a221oi_2_Y_016:71 0.871619514
72 a221oi_2_Y_016:72 0.871619514
73 a221oi_2_Y_016:73 0.871619514
74 a221oi_2_Y_016:74 0.871619514
75 a221oi_2_Y_016:75 0.860150836
76 a221oi_2_Y_016:76 0.848682158
77 a221oi_2_Y_016:77 0.848682158
78 a221oi_2_Y_016:78 0.848682158
79 a221oi_2_Y_016:79 0.848682158
80 a221oi_2_Y_016:80 0.848682158
81 a221oi_2_Y_016:81 0.848682158
82 a221oi_2_Y_016:82 0.848682158
83 a221oi_2_Y_016:83 0.848682158
84 a221oi_2_Y_016:84 0.848682158
85 a221oi_2_Y_016:85 0.848682158
86 a221oi_2_Y_016:86 0.848682158
87 a221oi_2_Y_016:87 0.848682158
88 a221oi_2_Y_016:88 0.848682158
89 a221oi_2_Y_016:89 0.848682158
90 a221oi_2_Y_016:90 0.848682158
91 a221oi_2_Y_016:91 0.848682158
92 a221oi_2_Y_016:92 0.848682158
93 a221oi_2_Y_016:93 0.848682158
94 a221oi_2_Y_016:94 0.424341079
*RES
1 u0:Y a221oi_2_Y_016:1 0
2 a221oi_2_Y_016:1 a221oi_2_Y_016:2 748.477798
3 a221oi_2_Y_016:2 a221oi_2_Y_016:3 748.477798
4 a221oi_2_Y_016:3 a221oi_2_Y_016:4 748.477798
5 a221oi_2_Y_016:4 a221oi_2_Y_016:5 748.477798
6 a221oi_2_Y_016:5 a221oi_2_Y_016:6 748.477798
7 a221oi_2_Y_016:6 a221oi_2_Y_016:7 748.477798
8 a221oi_2_Y_016:7 a221oi_2_Y_016:8 748.477798
9 a221oi_2_Y_016:8 a221oi_2_Y_016:9 748.477798
10 a221oi_2_Y_016:9 a221oi_2_Y_016:10 748.477798
11 a221oi_2_Y_016:10 a221oi_2_Y_016:11 748.477798
12 a221oi_2_Y_016:11 a221oi_2_Y_016:12 748.477798
13 a221oi_2_Y_016:12 a221oi_2_Y_016:13 748.477798
14 a221oi_2_Y_016:13 a221oi_2_Y_016:14 748.477798
15 a221oi_2_Y_016:14 a221oi_2_Y_016:15 748.477798
16 a221oi_2_Y_016:15 a221oi_2_Y_016:16 748.477798
17 a221oi_2_Y_016:16 a221oi_2_Y_016:17 748.477798
18 a221oi_2_Y_016:17 a221oi_2_Y_016:18 748.477798
19 a221oi_2_Y_016:18 a221oi_2_Y_016:19 748.477798
20 a221oi_2_Y_016:19 a221oi_2_Y_016:20 748.477798
21 a221oi_2_Y_016:20 a221oi_2_Y_016:21 748.477798
22 a221oi_2_Y_016:21 a221oi_2_Y_016:22 748.477798
23 a221oi_2_Y_016:22 a221oi_2_Y_016:23 748.477798
24 a221oi_2_Y_016:23 a221oi_2_Y_016:24 748.477798
25 a221oi_2_Y_016:24 a221oi_2_Y_016:25 748.477798
26 a221oi_2_Y_016:25 a221oi_2_Y_016:26 748.477798
27 a221oi_2_Y_016:26 a221oi_2_Y_016:27 748.477798
28 a221oi_2_Y_016:27 a221oi_2_Y_016:28 748.477798
29 a221oi_2_Y_016:28 a221oi_2_Y_016:29 748.477798
30 a221oi_2_Y_016:29 a221oi_2_Y_016:30 748.477798
31 a221oi_2_Y_016:30 a221oi_2_Y_016:31 748.477798
32 a221oi_2_Y_016:31 a221oi_2_Y_016:32 748.477798
33 a221oi_2_Y_016:32 a221oi_2_Y_016:33 748.477798
34 a221oi_2_Y_016:33 a221oi_2_Y_016:34 748.477798
35 a221oi_2_Y_016:34 a221oi_2_Y_016:35 748.477798
36 a221oi_2_Y_016:35 a221oi_2_Y_016:36 748.477798
37 a221oi_2_Y_016:36 a221oi_2_Y_016:37 748.477798
38 a221oi_2_Y_016:37 a221oi_2_Y_016:38 748.477798
39 a221oi_2_Y_016:38 a221oi_2_Y_016:39 748.477798
40 a221oi_2_Y_016:39 a221oi_2_Y_016:40 748.477798
41 a221oi_2_Y_016:40 a221oi_2_Y_016:41 748.477798
42 a221oi_2_Y_016:41 a221oi_2_Y_016:42 748.477798
43 a221oi_2_Y_016:42 a221oi_2_Y_016:43 748.477798
44 a221oi_2_Y_016:43 a221oi_2_Y_016:44 748.477798
45 a221oi_2_Y_016:44 a221oi_2_Y_016:45 748.477798
46 a221oi_2_Y_016:45 a221oi_2_Y_016:46 748.477798
47 a221oi_2_Y_016:46 a221oi_2_Y_016:47 748.477798
48 a221oi_2_Y_016:47 a221oi_2_Y_016:48 748.477798
49 a221oi_2_Y_016:48 a221oi_2_Y_016:49 748.477798
50 a221oi_2_Y_016:49 a221oi_2_Y_016:50 748.477798
51 a221oi_2_Y_016:50 a221oi_2_Y_016:51 748.477798
52 a221oi_2_Y_016:51 a221oi_2_Y_016:52 748.477798
53 a221oi_2_Y_016:52 a221oi_2_Y_016:53 748.477798
54 a221oi_2_Y_016:53 a221oi_2_Y_016:54 748.477798
55 a221oi_2_Y_016:54 a221oi_2_Y_016:55 748.477798
56 a221oi_2_Y_016:55 a221oi_2_Y_016:56 748.477798
57 a221oi_2_Y_016:56 a221oi_2_Y_016:57 748.477798
58 a221oi_2_Y_016:57 a221oi_2_Y_016:58 748.477798
59 a221oi_2_Y_016:58 a221oi_2_Y_016:59 748.477798
60 a221oi_2_Y_016:59 a221oi_2_Y_016:60 748.477798
61 a221oi_2_Y_016:60 a221oi_2_Y_016:61 748.477798
62 a221oi_2_Y_016:61 a221oi_2_Y_016:62 748.477798
63 a221oi_2_Y_016:62 a221oi_2_Y_016:63 748.477798
64 a221oi_2_Y_016:63 a221oi_2_Y_016:64 748.477798
65 a221oi_2_Y_016:64 a221oi_2_Y_016:65 748.477798
66 a221oi_2_Y_016:65 a221oi_2_Y_016:66 748.477798
67 a221oi_2_Y_016:66 a221oi_2_Y_016:67 748.477798
68 a221oi_2_Y_016:67 a221oi_2_Y_016:68 748.477798
69 a221oi_2_Y_016:68 a221oi_2_Y_016:69 748.477798
70 a221oi_2_Y_016:69 a221oi_2_Y_016:70 748.477798
71 a221oi_2_Y_016:70 a221oi_2_Y_016:71 748.477798
72 a221oi_2_Y_016:71 a221oi_2_Y_016:72 748.477798
73 a221oi_2_Y_016:72 a221oi_2_Y_016:73 748.477798
74 a221oi_2_Y_016:73 a221oi_2_Y_016:74 748.477798
75 a221oi_2_Y_016:74 a221oi_2_Y_016:75 748.477798
76 a221oi_2_Y_016:75 a221oi_2_Y_016:76 728.781014
77 a221oi_2_Y_016:76 a221oi_2_Y_016:77 728.781014
78 a221oi_2_Y_016:77 a221oi_2_Y_016:78 728.781014
79 a221oi_2_Y_016:78 a221oi_2_Y_016:79 728.781014
80 a221oi_2_Y_016:79 a221oi_2_Y_016:80 728.781014
81 a221oi_2_Y_016:80 a221oi_2_Y_016:81 728.781014
82 a221oi_2_Y_016:81 a221oi_2_Y_016:82 728.781014
83 a221oi_2_Y_016:82 a221oi_2_Y_016:83 728.781014
84 a221oi_2_Y_016:83 a221oi_2_Y_016:84 728.781014
85 a221oi_2_Y_016:84 a221oi_2_Y_016:85 728.781014
86 a221oi_2_Y_016:85 a221oi_2_Y_016:86 728.781014
87 a221oi_2_Y_016:86 a221oi_2_Y_016:87 728.781014
88 a221oi_2_Y_016:87 a221oi_2_Y_016:88 728.781014
89 a221oi_2_Y_016:88 a221oi_2_Y_016:89 728.781014
90 a221oi_2_Y_016:89 a221oi_2_Y_016:90 728.781014
91 a221oi_2_Y_016:90 a221oi_2_Y_016:91 728.781014
92 a221oi_2_Y_016:91 a221oi_2_Y_016:92 728.781014
93 a221oi_2_Y_016:92 a221oi_2_Y_016:93 728.781014
94 a221oi_2_Y_016:93 a221oi_2_Y_016:94 728.781014
95 a221oi_2_Y_016:94 u1:A 0
*END
