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

*D_NET clkbuf_8_X_008 77.4173186
*CONN
*I u0:X O *D sky130_fd_sc_hd__clkbuf_8
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 clkbuf_8_X_008:1 0.387086593
2 clkbuf_8_X_008:2 0.774173186
3 clkbuf_8_X_008:3 0.774173186
4 clkbuf_8_X_008:4 0.774173186
5 clkbuf_8_X_008:5 0.774173186
6 clkbuf_8_X_008:6 0.774173186
7 clkbuf_8_X_008:7 0.774173186
8 clkbuf_8_X_008:8 0.774173186
9 clkbuf_8_X_008:9 0.774173186
10 clkbuf_8_X_008:10 0.774173186
11 clkbuf_8_X_008:11 0.774173186
12 clkbuf_8_X_008:12 0.774173186
13 clkbuf_8_X_008:13 0.774173186
14 clkbuf_8_X_008:14 0.774173186
15 clkbuf_8_X_008:15 0.774173186
16 clkbuf_8_X_008:16 0.774173186
17 clkbuf_8_X_008:17 0.774173186
18 clkbuf_8_X_008:18 0.774173186
19 clkbuf_8_X_008:19 0.774173186
20 clkbuf_8_X_008:20 0.774173186
21 clkbuf_8_X_008:21 0.774173186
22 clkbuf_8_X_008:22 0.774173186
23 clkbuf_8_X_008:23 0.774173186
24 clkbuf_8_X_008:24 0.774173186
25 clkbuf_8_X_008:25 0.774173186
26 clkbuf_8_X_008:26 0.774173186
27 clkbuf_8_X_008:27 0.774173186
28 clkbuf_8_X_008:28 0.774173186
29 clkbuf_8_X_008:29 0.774173186
30 clkbuf_8_X_008:30 0.774173186
31 clkbuf_8_X_008:31 0.774173186
32 clkbuf_8_X_008:32 0.774173186
33 clkbuf_8_X_008:33 0.774173186
34 clkbuf_8_X_008:34 0.774173186
35 clkbuf_8_X_008:35 0.774173186
36 clkbuf_8_X_008:36 0.774173186
37 clkbuf_8_X_008:37 0.774173186
38 clkbuf_8_X_008:38 0.774173186
39 clkbuf_8_X_008:39 0.774173186
40 clkbuf_8_X_008:40 0.774173186
41 clkbuf_8_X_008:41 0.774173186
42 clkbuf_8_X_008:42 0.774173186
43 clkbuf_8_X_008:43 0.774173186
44 clkbuf_8_X_008:44 0.774173186
45 clkbuf_8_X_008:45 0.774173186
46 clkbuf_8_X_008:46 0.774173186
47 clkbuf_8_X_008:47 0.774173186
48 clkbuf_8_X_008:48 0.774173186
49 clkbuf_8_X_008:49 0.774173186
50 clkbuf_8_X_008:50 0.774173186
51 clkbuf_8_X_008:51 0.774173186
52 clkbuf_8_X_008:52 0.774173186
53 clkbuf_8_X_008:53 0.774173186
54 clkbuf_8_X_008:54 0.774173186
55 clkbuf_8_X_008:55 0.774173186
56 clkbuf_8_X_008:56 0.774173186
57 clkbuf_8_X_008:57 0.774173186
58 clkbuf_8_X_008:58 0.774173186
59 clkbuf_8_X_008:59 0.774173186
60 clkbuf_8_X_008:60 0.774173186
61 clkbuf_8_X_008:61 0.774173186
62 clkbuf_8_X_008:62 0.774173186
63 clkbuf_8_X_008:63 0.774173186
64 clkbuf_8_X_008:64 0.774173186
65 clkbuf_8_X_008:65 0.774173186
66 clkbuf_8_X_008:66 0.774173186
67 clkbuf_8_X_008:67 0.774173186
68 clkbuf_8_X_008:68 0.774173186
69 clkbuf_8_X_008:69 0.774173186
70 clkbuf_8_X_008:70 0.774173186
71 clkbuf_8_X_008:71 0.774173186
72 clkbuf_8_X_008:72 0.774173186
73 clkbuf_8_X_008:73 0.774173186
74 clkbuf_8_X_008:74 0.774173186
75 clkbuf_8_X_008:75 0.774173186
76 clkbuf_8_X_008:76 0.774173186
77 clkbuf_8_X_008:77 0.774173186
78 clkbuf_8_X_008:78 0.774173186
79 clkbuf_8_X_008:79 0.774173186
80 clkbuf_8_X_008:80 0.774173186
81 clkbuf_8_X_008:81 0.774173186
82 clkbuf_8_X_008:82 0.774173186
83 clkbuf_8_X_008:83 0.774173186
84 clkbuf_8_X_008:84 0.774173186
85 clkbuf_8_X_008:85 0.774173186
86 clkbuf_8_X_008:86 0.774173186
87 clkbuf_8_X_008:87 0.774173186
88 clkbuf_8_X_008:88 0.774173186
89 clkbuf_8_X_008:89 0.774173186
90 clkbuf_8_X_008:90 0.774173186
91 clkbuf_8_X_008:91 0.774173186
92 clkbuf_8_X_008:92 0.774173186
93 clkbuf_8_X_008:93 0.774173186
94 clkbuf_8_X_008:94 0.774173186
95 clkbuf_8_X_008:95 0.774173186
96 clkbuf_8_X_008:96 0.774173186
97 clkbuf_8_X_008:97 0.774173186
98 clkbuf_8_X_008:98 0.774173186
99 clkbuf_8_X_008:99 0.774173186
100 clkbuf_8_X_008:100 0.774173186
101 clkbuf_8_X_008:101 0.387086593
*RES
1 u0:X clkbuf_8_X_008:1 0
2 clkbuf_8_X_008:1 clkbuf_8_X_008:2 8.8743966
3 clkbuf_8_X_008:2 clkbuf_8_X_008:3 8.8743966
4 clkbuf_8_X_008:3 clkbuf_8_X_008:4 8.8743966
5 clkbuf_8_X_008:4 clkbuf_8_X_008:5 8.8743966
6 clkbuf_8_X_008:5 clkbuf_8_X_008:6 8.8743966
7 clkbuf_8_X_008:6 clkbuf_8_X_008:7 8.8743966
8 clkbuf_8_X_008:7 clkbuf_8_X_008:8 8.8743966
9 clkbuf_8_X_008:8 clkbuf_8_X_008:9 8.8743966
10 clkbuf_8_X_008:9 clkbuf_8_X_008:10 8.8743966
11 clkbuf_8_X_008:10 clkbuf_8_X_008:11 8.8743966
12 clkbuf_8_X_008:11 clkbuf_8_X_008:12 8.8743966
13 clkbuf_8_X_008:12 clkbuf_8_X_008:13 8.8743966
14 clkbuf_8_X_008:13 clkbuf_8_X_008:14 8.8743966
15 clkbuf_8_X_008:14 clkbuf_8_X_008:15 8.8743966
16 clkbuf_8_X_008:15 clkbuf_8_X_008:16 8.8743966
17 clkbuf_8_X_008:16 clkbuf_8_X_008:17 8.8743966
18 clkbuf_8_X_008:17 clkbuf_8_X_008:18 8.8743966
19 clkbuf_8_X_008:18 clkbuf_8_X_008:19 8.8743966
20 clkbuf_8_X_008:19 clkbuf_8_X_008:20 8.8743966
21 clkbuf_8_X_008:20 clkbuf_8_X_008:21 8.8743966
22 clkbuf_8_X_008:21 clkbuf_8_X_008:22 8.8743966
23 clkbuf_8_X_008:22 clkbuf_8_X_008:23 8.8743966
24 clkbuf_8_X_008:23 clkbuf_8_X_008:24 8.8743966
25 clkbuf_8_X_008:24 clkbuf_8_X_008:25 8.8743966
26 clkbuf_8_X_008:25 clkbuf_8_X_008:26 8.8743966
27 clkbuf_8_X_008:26 clkbuf_8_X_008:27 8.8743966
28 clkbuf_8_X_008:27 clkbuf_8_X_008:28 8.8743966
29 clkbuf_8_X_008:28 clkbuf_8_X_008:29 8.8743966
30 clkbuf_8_X_008:29 clkbuf_8_X_008:30 8.8743966
31 clkbuf_8_X_008:30 clkbuf_8_X_008:31 8.8743966
32 clkbuf_8_X_008:31 clkbuf_8_X_008:32 8.8743966
33 clkbuf_8_X_008:32 clkbuf_8_X_008:33 8.8743966
34 clkbuf_8_X_008:33 clkbuf_8_X_008:34 8.8743966
35 clkbuf_8_X_008:34 clkbuf_8_X_008:35 8.8743966
36 clkbuf_8_X_008:35 clkbuf_8_X_008:36 8.8743966
37 clkbuf_8_X_008:36 clkbuf_8_X_008:37 8.8743966
38 clkbuf_8_X_008:37 clkbuf_8_X_008:38 8.8743966
39 clkbuf_8_X_008:38 clkbuf_8_X_008:39 8.8743966
40 clkbuf_8_X_008:39 clkbuf_8_X_008:40 8.8743966
41 clkbuf_8_X_008:40 clkbuf_8_X_008:41 8.8743966
42 clkbuf_8_X_008:41 clkbuf_8_X_008:42 8.8743966
43 clkbuf_8_X_008:42 clkbuf_8_X_008:43 8.8743966
44 clkbuf_8_X_008:43 clkbuf_8_X_008:44 8.8743966
45 clkbuf_8_X_008:44 clkbuf_8_X_008:45 8.8743966
46 clkbuf_8_X_008:45 clkbuf_8_X_008:46 8.8743966
47 clkbuf_8_X_008:46 clkbuf_8_X_008:47 8.8743966
48 clkbuf_8_X_008:47 clkbuf_8_X_008:48 8.8743966
49 clkbuf_8_X_008:48 clkbuf_8_X_008:49 8.8743966
50 clkbuf_8_X_008:49 clkbuf_8_X_008:50 8.8743966
51 clkbuf_8_X_008:50 clkbuf_8_X_008:51 8.8743966
52 clkbuf_8_X_008:51 clkbuf_8_X_008:52 8.8743966
53 clkbuf_8_X_008:52 clkbuf_8_X_008:53 8.8743966
54 clkbuf_8_X_008:53 clkbuf_8_X_008:54 8.8743966
55 clkbuf_8_X_008:54 clkbuf_8_X_008:55 8.8743966
56 clkbuf_8_X_008:55 clkbuf_8_X_008:56 8.8743966
57 clkbuf_8_X_008:56 clkbuf_8_X_008:57 8.8743966
58 clkbuf_8_X_008:57 clkbuf_8_X_008:58 8.8743966
59 clkbuf_8_X_008:58 clkbuf_8_X_008:59 8.8743966
60 clkbuf_8_X_008:59 clkbuf_8_X_008:60 8.8743966
61 clkbuf_8_X_008:60 clkbuf_8_X_008:61 8.8743966
62 clkbuf_8_X_008:61 clkbuf_8_X_008:62 8.8743966
63 clkbuf_8_X_008:62 clkbuf_8_X_008:63 8.8743966
64 clkbuf_8_X_008:63 clkbuf_8_X_008:64 8.8743966
65 clkbuf_8_X_008:64 clkbuf_8_X_008:65 8.8743966
66 clkbuf_8_X_008:65 clkbuf_8_X_008:66 8.8743966
67 clkbuf_8_X_008:66 clkbuf_8_X_008:67 8.8743966
68 clkbuf_8_X_008:67 clkbuf_8_X_008:68 8.8743966
69 clkbuf_8_X_008:68 clkbuf_8_X_008:69 8.8743966
70 clkbuf_8_X_008:69 clkbuf_8_X_008:70 8.8743966
71 clkbuf_8_X_008:70 clkbuf_8_X_008:71 8.8743966
72 clkbuf_8_X_008:71 clkbuf_8_X_008:72 8.8743966
73 clkbuf_8_X_008:72 clkbuf_8_X_008:73 8.8743966
74 clkbuf_8_X_008:73 clkbuf_8_X_008:74 8.8743966
75 clkbuf_8_X_008:74 clkbuf_8_X_008:75 8.8743966
76 clkbuf_8_X_008:75 clkbuf_8_X_008:76 8.8743966
77 clkbuf_8_X_008:76 clkbuf_8_X_008:77 8.8743966
78 clkbuf_8_X_008:77 clkbuf_8_X_008:78 8.8743966
79 clkbuf_8_X_008:78 clkbuf_8_X_008:79 8.8743966
80 clkbuf_8_X_008:79 clkbuf_8_X_008:80 8.8743966
81 clkbuf_8_X_008:80 clkbuf_8_X_008:81 8.8743966
82 clkbuf_8_X_008:81 clkbuf_8_X_008:82 8.8743966
83 clkbuf_8_X_008:82 clkbuf_8_X_008:83 8.8743966
84 clkbuf_8_X_008:83 clkbuf_8_X_008:84 8.8743966
85 clkbuf_8_X_008:84 clkbuf_8_X_008:85 8.8743966
86 clkbuf_8_X_008:85 clkbuf_8_X_008:86 8.8743966
87 clkbuf_8_X_008:86 clkbuf_8_X_008:87 8.8743966
88 clkbuf_8_X_008:87 clkbuf_8_X_008:88 8.8743966
89 clkbuf_8_X_008:88 clkbuf_8_X_008:89 8.8743966
90 clkbuf_8_X_008:89 clkbuf_8_X_008:90 8.8743966
91 clkbuf_8_X_008:90 clkbuf_8_X_008:91 8.8743966
92 clkbuf_8_X_008:91 clkbuf_8_X_008:92 8.8743966
93 clkbuf_8_X_008:92 clkbuf_8_X_008:93 8.8743966
94 clkbuf_8_X_008:93 clkbuf_8_X_008:94 8.8743966
95 clkbuf_8_X_008:94 clkbuf_8_X_008:95 8.8743966
96 clkbuf_8_X_008:95 clkbuf_8_X_008:96 8.8743966
97 clkbuf_8_X_008:96 clkbuf_8_X_008:97 8.8743966
98 clkbuf_8_X_008:97 clkbuf_8_X_008:98 8.8743966
99 clkbuf_8_X_008:98 clkbuf_8_X_008:99 8.8743966
100 clkbuf_8_X_008:99 clkbuf_8_X_008:100 8.8743966
101 clkbuf_8_X_008:100 clkbuf_8_X_008:101 8.8743966
102 clkbuf_8_X_008:101 u1:B 0
*END
