// Written by abceff nets -seed 1
// Case net a221oi_2_Y_013: a221oi_2 Y driving a star of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "a221oi_2_Y_013"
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

*D_NET a221oi_2_Y_013 80.4856917
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 a221oi_2_Y_013:1 0.437422237
2 a221oi_2_Y_013:2 0.874844475
3 a221oi_2_Y_013:3 0.874844475
4 a221oi_2_Y_013:4 0.874844475
5 a221oi_2_Y_013:5 0.874844475
6 a221oi_2_Y_013:6 0.874844475
7 a221oi_2_Y_013:7 0.874844475
8 a221oi_2_Y_013:8 0.874844475
9 a221oi_2_Y_013:9 0.874844475
10 a221oi_2_Y_013:10 0.874844475
11 a221oi_2_Y_013:11 0.874844475
12 a221oi_2_Y_013:12 0.874844475
13 a221oi_2_Y_013:13 0.874844475
14 a221oi_2_Y_013:14 0.874844475
15 a221oi_2_Y_013:15 0.874844475
16 a221oi_2_Y_013:16 0.874844475
17 a221oi_2_Y_013:17 0.874844475
18 a221oi_2_Y_013:18 0.874844475
19 a221oi_2_Y_013:19 0.874844475
20 a221oi_2_Y_013:20 0.874844475
21 a221oi_2_Y_013:21 0.874844475
22 a221oi_2_Y_013:22 0.874844475
23 a221oi_2_Y_013:23 0.874844475
24 a221oi_2_Y_013:24 0.874844475
25 a221oi_2_Y_013:25 0.874844475
26 a221oi_2_Y_013:26 0.874844475
27 a221oi_2_Y_013:27 0.874844475
28 a221oi_2_Y_013:28 0.874844475
29 a221oi_2_Y_013:29 0.874844475
30 a221oi_2_Y_013:30 0.874844475
31 a221oi_2_Y_013:31 0.874844475
32 a221oi_2_Y_013:32 0.874844475
33 a221oi_2_Y_013:33 0.874844475
34 a221oi_2_Y_013:34 0.874844475
35 a221oi_2_Y_013:35 0.874844475
36 a221oi_2_Y_013:36 0.874844475
37 a221oi_2_Y_013:37 0.874844475
38 a221oi_2_Y_013:38 0.874844475
39 a221oi_2_Y_013:39 0.874844475
40 a221oi_2_Y_013:40 0.874844475
41 a221oi_2_Y_013:41 0.874844475
42 a221oi_2_Y_013:42 0.874844475
43 a221oi_2_Y_013:43 0.874844475
44 a221oi_2_Y_013:44 0.874844475
45 a221oi_2_Y_013:45 0.874844475
46 a221oi_2_Y_013:46 0.874844475
47 a221oi_2_Y_013:47 0.874844475
48 a221oi_2_Y_013:48 0.874844475
49 a221oi_2_Y_013:49 0.874844475
50 a221oi_2_Y_013:50 0.874844475
51 a221oi_2_Y_013:51 0.874844475
52 a221oi_2_Y_013:52 0.874844475
53 a221oi_2_Y_013:53 0.874844475
54 a221oi_2_Y_013:54 0.874844475
55 a221oi_2_Y_013:55 0.874844475
56 a221oi_2_Y_013:56 0.874844475
57 a221oi_2_Y_013:57 0.874844475
58 a221oi_2_Y_013:58 0.874844475
59 a221oi_2_Y_013:59 0.874844475
60 a221oi_2_Y_013:60 0.874844475
61 a221oi_2_Y_013:61 0.874844475
62 a221oi_2_Y_013:62 0.874844475
63 a221oi_2_Y_013:63 0.874844475
64 a221oi_2_Y_013:64 0.874844475
65 a221oi_2_Y_013:65 0.874844475
66 a221oi_2_Y_013:66 0.874844475
67 a221oi_2_Y_013:67 0.874844475
68 a221oi_2_Y_013:68 0.874844475
69 a221oi_2_Y_013:69 0.874844475
70 a221oi_2_Y_013:70 0.874844475
71 a221oi_2_Y_013:71 0.874844475
72 a221oi_2_Y_013:72 0.874844475
73 a221oi_2_Y_013:73 0.874844475
74 a221oi_2_Y_013:74 0.874844475
75 a221oi_2_Y_013:75 0.874844475
76 a221oi_2_Y_013:76 0.874844475
77 a221oi_2_Y_013:77 0.874844475
78 a221oi_2_Y_013:78 0.874844475
79 a221oi_2_Y_013:79 0.874844475
80 a221oi_2_Y_013:80 0.874844475
81 a221oi_2_Y_013:81 0.874844475
82 a221oi_2_Y_013:82 0.874844475
83 a221oi_2_Y_013:83 0.874844475
84 a221oi_2_Y_013:84 0.874844475
85 a221oi_2_Y_013:85 0.874844475
86 a221oi_2_Y_013:86 0.874844475
87 a221oi_2_Y_013:87 0.874844475
88 a221oi_2_Y_013:88 0.874844475
89 a221oi_2_Y_013:89 0.874844475
90 a221oi_2_Y_013:90 0.874844475
91 a221oi_2_Y_013:91 0.874844475
92 a221oi_2_Y_013:92 0.874844475
93 a221oi_2_Y_013:93 0.437422237
*RES
1 u0:Y a221oi_2_Y_013:1 0
2 a221oi_2_Y_013:1 a221oi_2_Y_013:2 751.247139
3 a221oi_2_Y_013:2 a221oi_2_Y_013:3 751.247139
4 a221oi_2_Y_013:3 a221oi_2_Y_013:4 751.247139
5 a221oi_2_Y_013:4 a221oi_2_Y_013:5 751.247139
6 a221oi_2_Y_013:5 a221oi_2_Y_013:6 751.247139
7 a221oi_2_Y_013:6 a221oi_2_Y_013:7 751.247139
8 a221oi_2_Y_013:7 a221oi_2_Y_013:8 751.247139
9 a221oi_2_Y_013:8 a221oi_2_Y_013:9 751.247139
10 a221oi_2_Y_013:9 a221oi_2_Y_013:10 751.247139
11 a221oi_2_Y_013:10 a221oi_2_Y_013:11 751.247139
12 a221oi_2_Y_013:11 a221oi_2_Y_013:12 751.247139
13 a221oi_2_Y_013:12 a221oi_2_Y_013:13 751.247139
14 a221oi_2_Y_013:13 a221oi_2_Y_013:14 751.247139
15 a221oi_2_Y_013:14 a221oi_2_Y_013:15 751.247139
16 a221oi_2_Y_013:15 a221oi_2_Y_013:16 751.247139
17 a221oi_2_Y_013:16 a221oi_2_Y_013:17 751.247139
18 a221oi_2_Y_013:17 a221oi_2_Y_013:18 751.247139
19 a221oi_2_Y_013:18 a221oi_2_Y_013:19 751.247139
20 a221oi_2_Y_013:19 a221oi_2_Y_013:20 751.247139
21 a221oi_2_Y_013:20 a221oi_2_Y_013:21 751.247139
22 a221oi_2_Y_013:21 a221oi_2_Y_013:22 751.247139
23 a221oi_2_Y_013:22 a221oi_2_Y_013:23 751.247139
24 a221oi_2_Y_013:23 a221oi_2_Y_013:24 751.247139
25 a221oi_2_Y_013:24 a221oi_2_Y_013:25 751.247139
26 a221oi_2_Y_013:25 a221oi_2_Y_013:26 751.247139
27 a221oi_2_Y_013:26 a221oi_2_Y_013:27 751.247139
28 a221oi_2_Y_013:27 a221oi_2_Y_013:28 751.247139
29 a221oi_2_Y_013:28 a221oi_2_Y_013:29 751.247139
30 a221oi_2_Y_013:29 a221oi_2_Y_013:30 751.247139
31 a221oi_2_Y_013:30 a221oi_2_Y_013:31 751.247139
32 a221oi_2_Y_013:31 a221oi_2_Y_013:32 751.247139
33 a221oi_2_Y_013:32 a221oi_2_Y_013:33 751.247139
34 a221oi_2_Y_013:33 a221oi_2_Y_013:34 751.247139
35 a221oi_2_Y_013:34 a221oi_2_Y_013:35 751.247139
36 a221oi_2_Y_013:35 a221oi_2_Y_013:36 751.247139
37 a221oi_2_Y_013:36 a221oi_2_Y_013:37 751.247139
38 a221oi_2_Y_013:37 a221oi_2_Y_013:38 751.247139
39 a221oi_2_Y_013:38 a221oi_2_Y_013:39 751.247139
40 a221oi_2_Y_013:39 a221oi_2_Y_013:40 751.247139
41 a221oi_2_Y_013:40 a221oi_2_Y_013:41 751.247139
42 a221oi_2_Y_013:41 a221oi_2_Y_013:42 751.247139
43 a221oi_2_Y_013:42 a221oi_2_Y_013:43 751.247139
44 a221oi_2_Y_013:43 a221oi_2_Y_013:44 751.247139
45 a221oi_2_Y_013:44 a221oi_2_Y_013:45 751.247139
46 a221oi_2_Y_013:45 a221oi_2_Y_013:46 751.247139
47 a221oi_2_Y_013:46 a221oi_2_Y_013:47 751.247139
48 a221oi_2_Y_013:47 a221oi_2_Y_013:48 751.247139
49 a221oi_2_Y_013:48 a221oi_2_Y_013:49 751.247139
50 a221oi_2_Y_013:49 a221oi_2_Y_013:50 751.247139
51 a221oi_2_Y_013:50 a221oi_2_Y_013:51 751.247139
52 a221oi_2_Y_013:51 a221oi_2_Y_013:52 751.247139
53 a221oi_2_Y_013:52 a221oi_2_Y_013:53 751.247139
54 a221oi_2_Y_013:53 a221oi_2_Y_013:54 751.247139
55 a221oi_2_Y_013:54 a221oi_2_Y_013:55 751.247139
56 a221oi_2_Y_013:55 a221oi_2_Y_013:56 751.247139
57 a221oi_2_Y_013:56 a221oi_2_Y_013:57 751.247139
58 a221oi_2_Y_013:57 a221oi_2_Y_013:58 751.247139
59 a221oi_2_Y_013:58 a221oi_2_Y_013:59 751.247139
60 a221oi_2_Y_013:59 a221oi_2_Y_013:60 751.247139
61 a221oi_2_Y_013:60 a221oi_2_Y_013:61 751.247139
62 a221oi_2_Y_013:61 a221oi_2_Y_013:62 751.247139
63 a221oi_2_Y_013:62 a221oi_2_Y_013:63 751.247139
64 a221oi_2_Y_013:63 a221oi_2_Y_013:64 751.247139
65 a221oi_2_Y_013:64 a221oi_2_Y_013:65 751.247139
66 a221oi_2_Y_013:65 a221oi_2_Y_013:66 751.247139
67 a221oi_2_Y_013:66 a221oi_2_Y_013:67 751.247139
68 a221oi_2_Y_013:67 a221oi_2_Y_013:68 751.247139
69 a221oi_2_Y_013:68 a221oi_2_Y_013:69 751.247139
70 a221oi_2_Y_013:69 a221oi_2_Y_013:70 751.247139
71 a221oi_2_Y_013:70 a221oi_2_Y_013:71 751.247139
72 a221oi_2_Y_013:71 a221oi_2_Y_013:72 751.247139
73 a221oi_2_Y_013:72 a221oi_2_Y_013:73 751.247139
74 a221oi_2_Y_013:73 a221oi_2_Y_013:74 751.247139
75 a221oi_2_Y_013:74 a221oi_2_Y_013:75 751.247139
76 a221oi_2_Y_013:75 a221oi_2_Y_013:76 751.247139
77 a221oi_2_Y_013:76 a221oi_2_Y_013:77 751.247139
78 a221oi_2_Y_013:77 a221oi_2_Y_013:78 751.247139
79 a221oi_2_Y_013:78 a221oi_2_Y_013:79 751.247139
80 a221oi_2_Y_013:79 a221oi_2_Y_013:80 751.247139
81 a221oi_2_Y_013:80 a221oi_2_Y_013:81 751.247139
82 a221oi_2_Y_013:81 a221oi_2_Y_013:82 751.247139
83 a221oi_2_Y_013:82 a221oi_2_Y_013:83 751.247139
84 a221oi_2_Y_013:83 a221oi_2_Y_013:84 751.247139
85 a221oi_2_Y_013:84 a221oi_2_Y_013:85 751.247139
86 a221oi_2_Y_013:85 a221oi_2_Y_013:86 751.247139
87 a221oi_2_Y_013:86 a221oi_2_Y_013:87 751.247139
88 a221oi_2_Y_013:87 a221oi_2_Y_013:88 751.247139
89 a221oi_2_Y_013:88 a221oi_2_Y_013:89 751.247139
90 a221oi_2_Y_013:89 a221oi_2_Y_013:90 751.247139
91 a221oi_2_Y_013:90 a221oi_2_Y_013:91 751.247139
92 a221oi_2_Y_013:91 a221oi_2_Y_013:92 751.247139
93 a221oi_2_Y_013:92 a221oi_2_Y_013:93 751.247139
94 a221oi_2_Y_013:93 u1:B 0
*END
