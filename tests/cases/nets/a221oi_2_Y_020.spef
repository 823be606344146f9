// Written by abceff nets -seed 1
// Case net a221oi_2_Y_020: a221oi_2 Y driving a comb of fanout 2 in met1
*SPEF "IEEE 1481-1998"
*DESIGN "a221oi_2_Y_020"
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

*D_NET a221oi_2_Y_020 75.9525061
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 a221oi_2_Y_020:1 0.421958367
2 a221oi_2_Y_020:2 0.843916735
3 a221oi_2_Y_020:3 0.843916735
4 a221oi_2_Y_020:4 0.843916735
5 a221oi_2_Y_020:5 0.843916735
6 a221oi_2_Y_020:6 0.843916735
7 a221oi_2_Y_020:7 0.843916735
8 a221oi_2_Y_020:8 0.843916735
9 a221oi_2_Y_020:9 0.843916735
10 a221oi_2_Y_020:10 0.843916735
11 a221oi_2_Y_020:11 0.843916735
12 a221oi_2_Y_020:12 0.843916735
13 a221oi_2_Y_020:13 0.843916735
14 a221oi_2_Y_020:14 0.843916735
15 a221oi_2_Y_020:15 0.843916735
16 a221oi_2_Y_020:16 0.843916735
17 a221oi_2_Y_020:17 0.843916735
18 a221oi_2_Y_020:18 0.843916735
19 a221oi_2_Y_020:19 0.843916735
20 a221oi_2_Y_020:20 0.843916735
21 a221oi_2_Y_020:21 0.843916735
22 a221oi_2_Y_020:22 0.843916735
23 a221oi_2_Y_020:23 0.843916735
24 a221oi_2_Y_020:24 0.843916735
25 a221oi_2_Y_020:25 0.843916735
26 a221oi_2_Y_020:26 0.843916735
27 a221oi_2_Y_020:27 0.843916735
28 a221oi_2_Y_020:28 0.843916735
29 a221oi_2_Y_020:29 0.843916735
30 a221oi_2_Y_020:30 0.843916735
31 a221oi_2_Y_020:31 1.2658751
32 a221oi_2_Y_020:32 0.843916735
33 a221oi_2_Y_020:33 0.843916735
34 a221oi_2_Y_020:34 0.843916735
35 a221oi_2_Y_020:35 0.843916735
36 a221oi_2_Y_020:36 0.843916735
37 a221oi_2_Y_020:37 0.843916735
38 a221oi_2_Y_020:38 0.843916735
39 a221oi_2_Y_020:39 0.843916735
40 a221oi_2_Y_020:40 0.843916735
41 a221oi_2_Y_020:41 0.843916735
42 a221oi_2_Y_020:42 0.843916735
43 a221oi_2_Y_020:43 0.843916735
44 a221oi_2_Y_020:44 0.843916735
45 a221oi_2_Y_020:45 0.843916735
46 a221oi_2_Y_020:46 0.421958367
47 a221oi_2_Y_020:47 0.843916735
48 a221oi_2_Y_020:48 0.843916735
49 a221oi_2_Y_020:49 0.843916735
50 a221oi_2_Y_020:50 0.843916735
51 a221oi_2_Y_020:51 0.843916735
52 a221oi_2_Y_020:52 0.843916735
53 a221oi_2_Y_020:53 0.843916735
54 a221oi_2_Y_020:54 0.843916735
55 a221oi_2_Y_020:55 0.843916735
56 a221oi_2_Y_020:56 0.843916735
57 a221oi_2_Y_020:57 0.843916735
58 a221oi_2_Y_020:58 0.843916735
59 a221oi_2_Y_020:59 0.843916735
60 a221oi_2_Y_020:60 0.843916735
61 a221oi_2_Y_020:61 0.843916735
62 a221oi_2_Y_020:62 0.843916735
63 a221oi_2_Y_020:63 0.843916735
64 a221oi_2_Y_020:64 0.843916735
65 a221oi_2_Y_020:65 0.843916735
66 a221oi_2_Y_020:66 0.843916735
67 a221oi_2_Y_020:67 0.843916735
68 a221oi_2_Y_020:68 0.843916735
69 a221oi_2_Y_020:69 0.843916735
70 a221oi_2_Y_020:70 0.843916735
71 a221oi_2_Y_020:71 0.843916735
72 a221oi_2_Y_020:72 0.843916735
73 a221oi_2_Y_020:73 0.843916735
74 a221oi_2_Y_020:74 0.843916735
75 a221oi_2_Y_020:75 0.843916735
76 a221oi_2_Y_020:76 0.843916735
77 a221oi_2_Y_020:77 0.843916735
78 a221oi_2_Y_020:78 0.843916735
79 a221oi_2_Y_020:79 0.843916735
80 a221oi_2_Y_020:80 0.843916735
81 a221oi_2_Y_020:81 0.843916735
82 a221oi_2_Y_020:82 0.843916735
83 a221oi_2_Y_020:83 0.843916735
84 a221oi_2_Y_020:84 0.843916735
85 a221oi_2_Y_020:85 0.843916735
86 a221oi_2_Y_020:86 0.843916735
87 a221oi_2_Y_020:87 0.843916735
88 a221oi_2_Y_020:88 0.843916735
89 a221oi_2_Y_020:89 0.843916735
90 a221oi_2_Y_020:90 0.843916735
91 a221oi_2_Y_020:91 0.421958367
*RES
1 u0:Y a221oi_2_Y_020:1 0
2 a221oi_2_Y_020:1 a221oi_2_Y_020:2 8.89155798
3 a221oi_2_Y_020:2 a221oi_2_Y_020:3 8.89155798
4 a221oi_2_Y_020:3 a221oi_2_Y_020:4 8.89155798
5 a221oi_2_Y_020:4 a221oi_2_Y_020:5 8.89155798
6 a221oi_2_Y_020:5 a221oi_2_Y_020:6 8.89155798
7 a221oi_2_Y_020:6 a221oi_2_Y_020:7 8.89155798
8 a221oi_2_Y_020:7 a221oi_2_Y_020:8 8.89155798
9 a221oi_2_Y_020:8 a221oi_2_Y_020:9 8.89155798
10 a221oi_2_Y_020:9 a221oi_2_Y_020:10 8.89155798
11 a221oi_2_Y_020:10 a221oi_2_Y_020:11 8.89155798
12 a221oi_2_Y_020:11 a221oi_2_Y_020:12 8.89155798
13 a221oi_2_Y_020:12 a221oi_2_Y_020:13 8.89155798
14 a221oi_2_Y_020:13 a221oi_2_Y_020:14 8.89155798
15 a221oi_2_Y_020:14 a221oi_2_Y_020:15 8.89155798
16 a221oi_2_Y_020:15 a221oi_2_Y_020:16 8.89155798
17 a221oi_2_Y_020:16 a221oi_2_Y_020:17 8.89155798
18 a221oi_2_Y_020:17 a221oi_2_Y_020:18 8.89155798
19 a221oi_2_Y_020:18 a221oi_2_Y_020:19 8.89155798
20 a221oi_2_Y_020:19 a221oi_2_Y_020:20 8.89155798
21 a221oi_2_Y_020:20 a221oi_2_Y_020:21 8.89155798
22 a221oi_2_Y_020:21 a221oi_2_Y_020:22 8.89155798
23 a221oi_2_Y_020:22 a221oi_2_Y_020:23 8.89155798
24 a221oi_2_Y_020:23 a221oi_2_Y_020:24 8.89155798
25 a221oi_2_Y_020:24 a221oi_2_Y_020:25 8.89155798
26 a221oi_2_Y_020:25 a221oi_2_Y_020:26 8.89155798
27 a221oi_2_Y_020:26 a221oi_2_Y_020:27 8.89155798
28 a221oi_2_Y_020:27 a221oi_2_Y_020:28 8.89155798
29 a221oi_2_Y_020:28 a221oi_2_Y_020:29 8.89155798
30 a221oi_2_Y_020:29 a221oi_2_Y_020:30 8.89155798
31 a221oi_2_Y_020:30 a221oi_2_Y_020:31 8.89155798
32 a221oi_2_Y_020:31 a221oi_2_Y_020:32 8.89155798
33 a221oi_2_Y_020:32 a221oi_2_Y_020:33 8.89155798
34 a221oi_2_Y_020:33 a221oi_2_Y_020:34 8.89155798
35 a221oi_2_Y_020:34 a221oi_2_Y_020:35 8.89155798
36 a221oi_2_Y_020:35 a221oi_2_Y_020:36 8.89155798
37 a221oi_2_Y_020:36 a221oi_2_Y_020:37 8.89155798
38 a221oi_2_Y_020:37 a221oi_2_Y_020:38 8.89155798
39 a221oi_2_Y_020:38 a221oi_2_Y_020:39 8.89155798
40 a221oi_2_Y_020:39 a221oi_2_Y_020:40 8.89155798
41 a221oi_2_Y_020:40 a221oi_2_Y_020:41 8.89155798
42 a221oi_2_Y_020:41 a221oi_2_Y_020:42 8.89155798
43 a221oi_2_Y_020:42 a221oi_2_Y_020:43 8.89155798
44 a221oi_2_Y_020:43 a221oi_2_Y_020:44 8.89155798
45 a221oi_2_Y_020:44 a221oi_2_Y_020:45 8.89155798
46 a221oi_2_Y_020:45 a221oi_2_Y_020:46 8.89155798
47 a221oi_2_Y_020:46 u1:A 0
48 a221oi_2_Y_020:31 a221oi_2_Y_020:47 8.89155798
49 a221oi_2_Y_020:47 a221oi_2_Y_020:48 8.89155798
50 a221oi_2_Y_020:48 a221oi_2_Y_020:49 8.89155798
51 a221oi_2_Y_020:49 a221oi_2_Y_020:50 8.89155798
52 a221oi_2_Y_020:50 a221oi_2_Y_020:51 8.89155798
53 a221oi_2_Y_020:51 a221oi_2_Y_020:52 8.89155798
54 a221oi_2_Y_020:52 a221oi_2_Y_020:53 8.89155798
55 a221oi_2_Y_020:53 a221oi_2_Y_020:54 8.89155798
56 a221oi_2_Y_020:54 a221oi_2_Y_020:55 8.89155798
57 a221oi_2_Y_020:55 a221oi_2_Y_020:56 8.89155798
58 a221oi_2_Y_020:56 a221oi_2_Y_020:57 8.89155798
59 a221oi_2_Y_020:57 a221oi_2_Y_020:58 8.89155798
60 a221oi_2_Y_020:58 a221oi_2_Y_020:59 8.89155798
61 a221oi_2_Y_020:59 a221oi_2_Y_020:60 8.89155798
62 a221oi_2_Y_020:60 a221oi_2_Y_020:61 8.89155798
63 a221oi_2_Y_020:61 a221oi_2_Y_020:62 8.89155798
64 a221oi_2_Y_020:62 a221oi_2_Y_020:63 8.89155798
65 a221oi_2_Y_020:63 a221oi_2_Y_020:64 8.89155798
66 a221oi_2_Y_020:64 a221oi_2_Y_020:65 8.89155798
67 a221oi_2_Y_020:65 a221oi_2_Y_020:66 8.89155798
68 a221oi_2_Y_020:66 a221oi_2_Y_020:67 8.89155798
69 a221oi_2_Y_020:67 a221oi_2_Y_020:68 8.89155798
70 a221oi_2_Y_020:68 a221oi_2_Y_020:69 8.89155798
71 a221oi_2_Y_020:69 a221oi_2_Y_020:70 8.89155798
72 a221oi_2_Y_020:70 a221oi_2_Y_020:71 8.89155798
73 a221oi_2_Y_020:71 a221oi_2_Y_020:72 8.89155798
74 a221oi_2_Y_020:72 a221oi_2_Y_020:73 8.89155798
75 a221oi_2_Y_020:73 a221oi_2_Y_020:74 8.89155798
76 a221oi_2_Y_020:74 a221oi_2_Y_020:75 8.89155798
77 a221oi_2_Y_020:75 a221oi_2_Y_020:76 8.89155798
78 a221oi_2_Y_020:76 a221oi_2_Y_020:77 8.89155798
79 a221oi_2_Y_020:77 a221oi_2_Y_020:78 8.89155798
80 a221oi_2_Y_020:78 a221oi_2_Y_020:79 8.89155798
81 a221oi_2_Y_020:79 a221oi_2_Y_020:80 8.89155798
82 a221oi_2_Y_020:80 a221oi_2_Y_020:81 8.89155798
83 a221oi_2_Y_020:81 a221oi_2_Y_020:82 8.89155798
84 a221oi_2_Y_020:82 a221oi_2_Y_020:83 8.89155798
85 a221oi_2_Y_020:83 a221oi_2_Y_020:84 8.89155798
86 a221oi_2_Y_020:84 a221oi_2_Y_020:85 8.89155798
87 a221oi_2_Y_020:85 a221oi_2_Y_020:86 8.89155798
88 a221oi_2_Y_020:86 a221oi_2_Y_020:87 8.89155798
89 a221oi_2_Y_020:87 a221oi_2_Y_020:88 8.89155798
90 a221oi_2_Y_020:88 a221oi_2_Y_020:89 8.89155798
91 a221oi_2_Y_020:89 a221oi_2_Y_020:90 8.89155798
92 a221oi_2_Y_020:90 a221oi_2_Y_020:91 8.89155798
93 a221oi_2_Y_020:91 u2:A 0
*END
