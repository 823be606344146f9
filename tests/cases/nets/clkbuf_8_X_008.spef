// Written by abceff nets -seed 1
// Case net clkbuf_8_X_008: clkbuf_8 X driving a star of fanout 1 in met2
*SPEF "IEEE 1481-1998"
*DESIGN "clkbuf_8_X_008"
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

*D_NET clkbuf_8_X_008 78.3380728
*CONN
*I u0:X O *D sky130_fd_sc_hd__clkbuf_8
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 clkbuf_8_X_008:1 0.387812242
2 clkbuf_8_X_008:2 0.775624483
3 clkbuf_8_X_008:3 0.775624483
4 clkbuf_8_X_008:4 0.775624483
5 clkbuf_8_X_008:5 0.775624483
6 clkbuf_8_X_008:6 0.775624483
7 clkbuf_8_X_008:7 0.775624483
8 clkbuf_8_X_008:8 0.775624483
9 clkbuf_8_X_008:9 0.775624483
10 clkbuf_8_X_008:10 0.775624483
11 clkbuf_8_X_008:11 0.775624483
12 clkbuf_8_X_008:12 0.775624483
13 clkbuf_8_X_008:13 0.775624483
14 clkbuf_8_X_008:14 0.775624483
15 clkbuf_8_X_008:15 0.775624483
16 clkbuf_8_X_008:16 0.775624483
17 clkbuf_8_X_008:17 0.775624483
18 clkbuf_8_X_008:18 0.775624483
19 clkbuf_8_X_008:19 0.775624483
20 clkbuf_8_X_008:20 0.775624483
21 clkbuf_8_X_008:21 0.775624483
22 clkbuf_8_X_008:22 0.775624483
23 clkbuf_8_X_008:23 0.775624483
24 clkbuf_8_X_008:24 0.775624483
25 clkbuf_8_X_008:25 0.775624483
26 clkbuf_8_X_008:26 0.775624483
27 clkbuf_8_X_008:27 0.775624483
28 clkbuf_8_X_008:28 0.775624483
29 clkbuf_8_X_008:29 0.775624483
30 clkbuf_8_X_008:30 0.775624483
31 clkbuf_8_X_008:31 0.775624483
32 clkbuf_8_X_008:32 0.775624483
33 clkbuf_8_X_008:33 0.775624483
34 clkbuf_8_X_008:34 0.775624483
35 clkbuf_8_X_008:35 0.775624483
36 clkbuf_8_X_008:36 0.775624483
37 clkbuf_8_X_008:37 0.775624483
38 clkbuf_8_X_008:38 0.775624483
39 clkbuf_8_X_008:39 0.775624483
40 clkbuf_8_X_008:40 0.775624483
41 clkbuf_8_X_008:41 0.775624483
42 clkbuf_8_X_008:42 0.775624483
43 clkbuf_8_X_008:43 0.775624483
44 clkbuf_8_X_008:44 0.775624483
45 clkbuf_8_X_008:45 0.775624483
46 clkbuf_8_X_008:46 0.775624483
47 clkbuf_8_X_008:47 0.775624483
48 clkbuf_8_X_008:48 0.775624483
49 clkbuf_8_X_008:49 0.775624483
50 clkbuf_8_X_008:50 0.775624483
51 clkbuf_8_X_008:51 0.775624483
52 clkbuf_8_X_008:52 0.775624483
53 clkbuf_8_X_008:53 0.775624483
54 clkbuf_8_X_008:54 0.775624483
55 clkbuf_8_X_008:55 0.775624483
56 clkbuf_8_X_008:56 0.775624483
57 clkbuf_8_X_008:57 0.775624483
58 clkbuf_8_X_008:58 0.775624483
59 clkbuf_8_X_008:59 0.775624483
60 clkbuf_8_X_008:60 0.775624483
61 clkbuf_8_X_008:61 0.775624483
62 clkbuf_8_X_008:62 0.775624483
63 clkbuf_8_X_008:63 0.775624483
64 clkbuf_8_X_008:64 0.775624483
65 clkbuf_8_X_008:65 0.775624483
66 clkbuf_8_X_008:66 0.775624483
67 clkbuf_8_X_008:67 0.775624483
68 clkbuf_8_X_008:68 0.775624483
69 clkbuf_8_X_008:69 0.775624483
70 clkbuf_8_X_008:70 0.775624483
71 clkbuf_8_X_008:71 0.775624483
72 clkbuf_8_X_008:72 0.775624483
73 clkbuf_8_X_008:73 0.775624483
74 clkbuf_8_X_008:74 0.775624483
75 clkbuf_8_X_008:75 0.775624483
76 clkbuf_8_X_008:76 0.775624483
77 clkbuf_8_X_008:77 0.775624483
78 clkbuf_8_X_008:78 0.775624483
79 clkbuf_8_X_008:79 0.775624483
80 clkbuf_8_X_008:80 0.775624483
81 clkbuf_8_X_008:81 0.775624483
82 clkbuf_8_X_008:82 0.775624483
83 clkbuf_8_X_008:83 0.775624483
84 clkbuf_8_X_008:84 0.775624483
85 clkbuf_8_X_008:85 0.775624483
86 clkbuf_8_X_008:86 0.775624483
87 clkbuf_8_X_008:87 0.775624483
88 clkbuf_8_X_008:88 0.775624483
89 clkbuf_8_X_008:89 0.775624483
90 clkbuf_8_X_008:90 0.775624483
91 clkbuf_8_X_008:91 0.775624483
92 clkbuf_8_X_008:92 0.775624483
93 clkbuf_8_X_008:93 0.775624483
94 clkbuf_8_X_008:94 0.775624483
95 clkbuf_8_X_008:95 0.775624483
96 clkbuf_8_X_008:96 0.775624483
97 clkbuf_8_X_008:97 0.775624483
98 clkbuf_8_X_008:98 0.775624483
99 clkbuf_8_X_008:99 0.775624483
100 clkbuf_8_X_008:100 0.775624483
101 clkbuf_8_X_008:101 0.775624483
102 clkbuf_8_X_008:102 0.387812242
*RES
1 u0:X clkbuf_8_X_008:1 0
2 clkbuf_8_X_008:1 clkbuf_8_X_008:2 8.89103291
3 clkbuf_8_X_008:2 clkbuf_8_X_008:3 8.89103291
4 clkbuf_8_X_008:3 clkbuf_8_X_008:4 8.89103291
5 clkbuf_8_X_008:4 clkbuf_8_X_008:5 8.89103291
6 clkbuf_8_X_008:5 clkbuf_8_X_008:6 8.89103291
7 clkbuf_8_X_008:6 clkbuf_8_X_008:7 8.89103291
8 clkbuf_8_X_008:7 clkbuf_8_X_008:8 8.89103291
9 clkbuf_8_X_008:8 clkbuf_8_X_008:9 8.89103291
10 clkbuf_8_X_008:9 clkbuf_8_X_008:10 8.89103291
11 clkbuf_8_X_008:10 clkbuf_8_X_008:11 8.89103291
12 clkbuf_8_X_008:11 clkbuf_8_X_008:12 8.89103291
13 clkbuf_8_X_008:12 clkbuf_8_X_008:13 8.89103291
14 clkbuf_8_X_008:13 clkbuf_8_X_008:14 8.89103291
15 clkbuf_8_X_008:14 clkbuf_8_X_008:15 8.89103291
16 clkbuf_8_X_008:15 clkbuf_8_X_008:16 8.89103291
17 clkbuf_8_X_008:16 clkbuf_8_X_008:17 8.89103291
18 clkbuf_8_X_008:17 clkbuf_8_X_008:18 8.89103291
19 clkbuf_8_X_008:18 clkbuf_8_X_008:19 8.89103291
20 clkbuf_8_X_008:19 clkbuf_8_X_008:20 8.89103291
21 clkbuf_8_X_008:20 clkbuf_8_X_008:21 8.89103291
22 clkbuf_8_X_008:21 clkbuf_8_X_008:22 8.89103291
23 clkbuf_8_X_008:22 clkbuf_8_X_008:23 8.89103291
24 clkbuf_8_X_008:23 clkbuf_8_X_008:24 8.89103291
25 clkbuf_8_X_008:24 clkbuf_8_X_008:25 8.89103291
26 clkbuf_8_X_008:25 clkbuf_8_X_008:26 8.89103291
27 clkbuf_8_X_008:26 clkbuf_8_X_008:27 8.89103291
28 clkbuf_8_X_008:27 clkbuf_8_X_008:28 8.89103291
29 clkbuf_8_X_008:28 clkbuf_8_X_008:29 8.89103291
30 clkbuf_8_X_008:29 clkbuf_8_X_008:30 8.89103291
31 clkbuf_8_X_008:30 clkbuf_8_X_008:31 8.89103291
32 clkbuf_8_X_008:31 clkbuf_8_X_008:32 8.89103291
33 clkbuf_8_X_008:32 clkbuf_8_X_008:33 8.89103291
34 clkbuf_8_X_008:33 clkbuf_8_X_008:34 8.89103291
35 clkbuf_8_X_008:34 clkbuf_8_X_008:35 8.89103291
36 clkbuf_8_X_008:35 clkbuf_8_X_008:36 8.89103291
37 clkbuf_8_X_008:36 clkbuf_8_X_008:37 8.89103291
38 clkbuf_8_X_008:37 clkbuf_8_X_008:38 8.89103291
39 clkbuf_8_X_008:38 clkbuf_8_X_008:39 8.89103291
40 clkbuf_8_X_008:39 clkbuf_8_X_008:40 8.89103291
41 clkbuf_8_X_008:40 clkbuf_8_X_008:41 8.89103291
42 clkbuf_8_X_008:41 clkbuf_8_X_008:42 8.89103291
43 clkbuf_8_X_008:42 clkbuf_8_X_008:43 8.89103291
44 clkbuf_8_X_008:43 clkbuf_8_X_008:44 8.89103291
45 clkbuf_8_X_008:44 clkbuf_8_X_008:45 8.89103291
46 clkbuf_8_X_008:45 clkbuf_8_X_008:46 8.89103291
47 clkbuf_8_X_008:46 clkbuf_8_X_008:47 8.89103291
48 clkbuf_8_X_008:47 clkbuf_8_X_008:48 8.89103291
49 clkbuf_8_X_008:48 clkbuf_8_X_008:49 8.89103291
50 clkbuf_8_X_008:49 clkbuf_8_X_008:50 8.89103291
51 clkbuf_8_X_008:50 clkbuf_8_X_008:51 8.89103291
52 clkbuf_8_X_008:51 clkbuf_8_X_008:52 8.89103291
53 clkbuf_8_X_008:52 clkbuf_8_X_008:53 8.89103291
54 clkbuf_8_X_008:53 clkbuf_8_X_008:54 8.89103291
55 clkbuf_8_X_008:54 clkbuf_8_X_008:55 8.89103291
56 clkbuf_8_X_008:55 clkbuf_8_X_008:56 8.89103291
57 clkbuf_8_X_008:56 clkbuf_8_X_008:57 8.89103291
58 clkbuf_8_X_008:57 clkbuf_8_X_008:58 8.89103291
59 clkbuf_8_X_008:58 clkbuf_8_X_008:59 8.89103291
60 clkbuf_8_X_008:59 clkbuf_8_X_008:60 8.89103291
61 clkbuf_8_X_008:60 clkbuf_8_X_008:61 8.89103291
62 clkbuf_8_X_008:61 clkbuf_8_X_008:62 8.89103291
63 clkbuf_8_X_008:62 clkbuf_8_X_008:63 8.89103291
64 clkbuf_8_X_008:63 clkbuf_8_X_008:64 8.89103291
65 clkbuf_8_X_008:64 clkbuf_8_X_008:65 8.89103291
66 clkbuf_8_X_008:65 clkbuf_8_X_008:66 8.89103291
67 clkbuf_8_X_008:66 clkbuf_8_X_008:67 8.89103291
68 clkbuf_8_X_008:67 clkbuf_8_X_008:68 8.89103291
69 clkbuf_8_X_008:68 clkbuf_8_X_008:69 8.89103291
70 clkbuf_8_X_008:69 clkbuf_8_X_008:70 8.89103291
71 clkbuf_8_X_008:70 clkbuf_8_X_008:71 8.89103291
72 clkbuf_8_X_008:71 clkbuf_8_X_008:72 8.89103291
73 clkbuf_8_X_008:72 clkbuf_8_X_008:73 8.89103291
74 clkbuf_8_X_008:73 clkbuf_8_X_008:74 8.89103291
75 clkbuf_8_X_008:74 clkbuf_8_X_008:75 8.89103291
76 clkbuf_8_X_008:75 clkbuf_8_X_008:76 8.89103291
77 clkbuf_8_X_008:76 clkbuf_8_X_008:77 8.89103291
78 clkbuf_8_X_008:77 clkbuf_8_X_008:78 8.89103291
79 clkbuf_8_X_008:78 clkbuf_8_X_008:79 8.89103291
80 clkbuf_8_X_008:79 clkbuf_8_X_008:80 8.89103291
81 clkbuf_8_X_008:80 clkbuf_8_X_008:81 8.89103291
82 clkbuf_8_X_008:81 clkbuf_8_X_008:82 8.89103291
83 clkbuf_8_X_008:82 clkbuf_8_X_008:83 8.89103291
84 clkbuf_8_X_008:83 clkbuf_8_X_008:84 8.89103291
85 clkbuf_8_X_008:84 clkbuf_8_X_008:85 8.89103291
86 clkbuf_8_X_008:85 clkbuf_8_X_008:86 8.89103291
87 clkbuf_8_X_008:86 clkbuf_8_X_008:87 8.89103291
88 clkbuf_8_X_008:87 clkbuf_8_X_008:88 8.89103291
89 clkbuf_8_X_008:88 clkbuf_8_X_008:89 8.89103291
90 clkbuf_8_X_008:89 clkbuf_8_X_008:90 8.89103291
91 clkbuf_8_X_008:90 clkbuf_8_X_008:91 8.89103291
92 clkbuf_8_X_008:91 clkbuf_8_X_008:92 8.89103291
93 clkbuf_8_X_008:92 clkbuf_8_X_008:93 8.89103291
94 clkbuf_8_X_008:93 clkbuf_8_X_008:94 8.89103291
95 clkbuf_8_X_008:94 clkbuf_8_X_008:95 8.89103291
96 clkbuf_8_X_008:95 clkbuf_8_X_008:96 8.89103291
97 clkbuf_8_X_008:96 clkbuf_8_X_008:97 8.89103291
98 clkbuf_8_X_008:97 clkbuf_8_X_008:98 8.89103291
99 clkbuf_8_X_008:98 clkbuf_8_X_008:99 8.89103291
100 clkbuf_8_X_008:99 clkbuf_8_X_008:100 8.89103291
101 clkbuf_8_X_008:100 clkbuf_8_X_008:101 8.89103291
102 clkbuf_8_X_008:101 clkbuf_8_X_008:102 8.89103291
103 clkbuf_8_X_008:102 u1:B 0
*END
