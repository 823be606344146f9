// Written by abceff nets -seed 1
// Case net buf_1_X_023: buf_1 X driving a chain of fanout 1 in met2
*SPEF "IEEE 1481-1998"
*DESIGN "buf_1_X_023"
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

*D_NET buf_1_X_023 70.9258367
*CONN
*I u0:X O *D sky130_fd_sc_hd__buf_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 buf_1_X_023:1 0.385466504
2 buf_1_X_023:2 0.770933008
3 buf_1_X_023:3 0.770933008
4 buf_1_X_023:4 0.770933008
5 buf_1_X_023:5 0.770933008
6 buf_1_X_023:6 0.770933008
7 buf_1_X_023:7 0.770933008
8 buf_1_X_023:8 0.770933008
9 buf_1_X_023:9 0.770933008
10 buf_1_X_023:10 0.770933008
11 buf_1_X_023:11 0.770933008
12 buf_1_X_023:12 0.770933008
13 buf_1_X_023:13 0.770933008
14 buf_1_X_023:14 0.770933008
15 buf_1_X_023:15 0.770933008
16 buf_1_X_023:16 0.770933008
17 buf_1_X_023:17 0.770933008
18 buf_1_X_023:18 0.770933008
19 buf_1_X_023:19 0.770933008
20 buf_1_X_023:20 0.770933008
21 buf_1_X_023:21 0.770933008
22 buf_1_X_023:22 0.770933008
23 buf_1_X_023:23 0.770933008
24 buf_1_X_023:24 0.770933008
25 buf_1_X_023:25 0.770933008
26 buf_1_X_023:26 0.770933008
27 buf_1_X_023:27 0.770933008
28 buf_1_X_023:28 0.770933008
29 buf_1_X_023:29 0.770933008
30 buf_1_X_023:30 0.770933008
31 buf_1_X_023:31 0.770933008
32 buf_1_X_023:32 0.770933008
33 buf_1_X_023:33 0.770933008
34 buf_1_X_023:34 0.770933008
35 buf_1_X_023:35 0.770933008
36 buf_1_X_023:36 0.770933008
37 buf_1_X_023:37 0.770933008
38 buf_1_X_023:38 0.770933008
39 buf_1_X_023:39 0.770933008
40 buf_1_X_023:40 0.770933008
41 buf_1_X_023:41 0.770933008
42 buf_1_X_023:42 0.770933008
43 buf_1_X_023:43 0.770933008
44 buf_1_X_023:44 0.770933008
45 buf_1_X_023:45 0.770933008
46 buf_1_X_023:46 0.770933008
47 buf_1_X_023:47 0.770933008
48 buf_1_X_023:48 0.770933008
49 buf_1_X_023:49 0.770933008
50 buf_1_X_023:50 0.770933008
51 buf_1_X_023:51 0.770933008
52 buf_1_X_023:52 0.770933008
53 buf_1_X_023:53 0.770933008
54 buf_1_X_023:54 0.770933008
55 buf_1_X_023:55 0.770933008
56 buf_1_X_023:56 0.770933008
57 buf_1_X_023:57 0.770933008
58 buf_1_X_023:58 0.770933008
59 buf_1_X_023:59 0.770933008
60 buf_1_X_023:60 0.770933008
61 buf_1_X_023:61 0.770933008
62 buf_1_X_023:62 0.770933008
63 buf_1_X_023:63 0.770933008
64 buf_1_X_023:64 0.770933008
65 buf_1_X_023:65 0.770933008
66 buf_1_X_023:66 0.770933008
67 buf_1_X_023:67 0.770933008
68 buf_1_X_023:68 0.770933008
69 buf_1_X_023:69 0.770933008
70 buf_1_X_023:70 0.770933008
71 buf_1_X_023:71 0.770933008
72 buf_1_X_023:72 0.770933008
73 buf_1_X_023:73 0.770933008
74 buf_1_X_023:74 0.770933008
75 buf_1_X_023:75 0.770933008
76 buf_1_X_023:76 0.770933008
77 buf_1_X_023:77 0.770933008
78 buf_1_X_023:78 0.770933008
79 buf_1_X_023:79 0.770933008
80 buf_1_X_023:80 0.770933008
81 buf_1_X_023:81 0.770933008
82 buf_1_X_023:82 0.770933008
83 buf_1_X_023:83 0.770933008
84 buf_1_X_023:84 0.770933008
85 buf_1_X_023:85 0.770933008
86 buf_1_X_023:86 0.770933008
87 buf_1_X_023:87 0.770933008
88 buf_1_X_023:88 0.770933008
89 buf_1_X_023:89 0.770933008
90 buf_1_X_023:90 0.770933008
91 buf_1_X_023:91 0.770933008
92 buf_1_X_023:92 0.770933008
93 buf_1_X_023:93 0.385466504
*RES
1 u0:X buf_1_X_023:1 0
2 buf_1_X_023:1 buf_1_X_023:2 8.83725423
3 buf_1_X_023:2 buf_1_X_023:3 8.83725423
4 buf_1_X_023:3 buf_1_X_023:4 8.83725423
5 buf_1_X_023:4 buf_1_X_023:5 8.83725423
6 buf_1_X_023:5 buf_1_X_023:6 8.83725423
7 buf_1_X_023:6 buf_1_X_023:7 8.83725423
8 buf_1_X_023:7 buf_1_X_023:8 8.83725423
9 buf_1_X_023:8 buf_1_X_023:9 8.83725423
10 buf_1_X_023:9 buf_1_X_023:10 8.83725423
11 buf_1_X_023:10 buf_1_X_023:11 8.83725423
12 buf_1_X_023:11 buf_1_X_023:12 8.83725423
13 buf_1_X_023:12 buf_1_X_023:13 8.83725423
14 buf_1_X_023:13 buf_1_X_023:14 8.83725423
15 buf_1_X_023:14 buf_1_X_023:15 8.83725423
16 buf_1_X_023:15 buf_1_X_023:16 8.83725423
17 buf_1_X_023:16 buf_1_X_023:17 8.83725423
18 buf_1_X_023:17 buf_1_X_023:18 8.83725423
19 buf_1_X_023:18 buf_1_X_023:19 8.83725423
20 buf_1_X_023:19 buf_1_X_023:20 8.83725423
21 buf_1_X_023:20 buf_1_X_023:21 8.83725423
22 buf_1_X_023:21 buf_1_X_023:22 8.83725423
23 buf_1_X_023:22 buf_1_X_023:23 8.83725423
24 buf_1_X_023:23 buf_1_X_023:24 8.83725423
25 buf_1_X_023:24 buf_1_X_023:25 8.83725423
26 buf_1_X_023:25 buf_1_X_023:26 8.83725423
27 buf_1_X_023:26 buf_1_X_023:27 8.83725423
28 buf_1_X_023:27 buf_1_X_023:28 8.83725423
29 buf_1_X_023:28 buf_1_X_023:29 8.83725423
30 buf_1_X_023:29 buf_1_X_023:30 8.83725423
31 buf_1_X_023:30 buf_1_X_023:31 8.83725423
32 buf_1_X_023:31 buf_1_X_023:32 8.83725423
33 buf_1_X_023:32 buf_1_X_023:33 8.83725423
34 buf_1_X_023:33 buf_1_X_023:34 8.83725423
35 buf_1_X_023:34 buf_1_X_023:35 8.83725423
36 buf_1_X_023:35 buf_1_X_023:36 8.83725423
37 buf_1_X_023:36 buf_1_X_023:37 8.83725423
38 buf_1_X_023:37 buf_1_X_023:38 8.83725423
39 buf_1_X_023:38 buf_1_X_023:39 8.83725423
40 buf_1_X_023:39 buf_1_X_023:40 8.83725423
41 buf_1_X_023:40 buf_1_X_023:41 8.83725423
42 buf_1_X_023:41 buf_1_X_023:42 8.83725423
43 buf_1_X_023:42 buf_1_X_023:43 8.83725423
44 buf_1_X_023:43 buf_1_X_023:44 8.83725423
45 buf_1_X_023:44 buf_1_X_023:45 8.83725423
46 buf_1_X_023:45 buf_1_X_023:46 8.83725423
47 buf_1_X_023:46 buf_1_X_023:47 8.83725423
48 buf_1_X_023:47 buf_1_X_023:48 8.83725423
49 buf_1_X_023:48 buf_1_X_023:49 8.83725423
50 buf_1_X_023:49 buf_1_X_023:50 8.83725423
51 buf_1_X_023:50 buf_1_X_023:51 8.83725423
52 buf_1_X_023:51 buf_1_X_023:52 8.83725423
53 buf_1_X_023:52 buf_1_X_023:53 8.83725423
54 buf_1_X_023:53 buf_1_X_023:54 8.83725423
55 buf_1_X_023:54 buf_1_X_023:55 8.83725423
56 buf_1_X_023:55 buf_1_X_023:56 8.83725423
57 buf_1_X_023:56 buf_1_X_023:57 8.83725423
58 buf_1_X_023:57 buf_1_X_023:58 8.83725423
59 buf_1_X_023:58 buf_1_X_023:59 8.83725423
60 buf_1_X_023:59 buf_1_X_023:60 8.83725423
61 buf_1_X_023:60 buf_1_X_023:61 8.83725423
62 buf_1_X_023:61 buf_1_X_023:62 8.83725423
63 buf_1_X_023:62 buf_1_X_023:63 8.83725423
64 buf_1_X_023:63 buf_1_X_023:64 8.83725423
65 buf_1_X_023:64 buf_1_X_023:65 8.83725423
66 buf_1_X_023:65 buf_1_X_023:66 8.83725423
67 buf_1_X_023:66 buf_1_X_023:67 8.83725423
68 buf_1_X_023:67 buf_1_X_023:68 8.83725423
69 buf_1_X_023:68 buf_1_X_023:69 8.83725423
70 buf_1_X_023:69 buf_1_X_023:70 8.83725423
71 buf_1_X_023:70 buf_1_X_023:71 8.83725423
72 buf_1_X_023:71 buf_1_X_023:72 8.83725423
73 buf_1_X_023:72 buf_1_X_023:73 8.83725423
74 buf_1_X_023:73 buf_1_X_023:74 8.83725423
75 buf_1_X_023:74 buf_1_X_023:75 8.83725423
76 buf_1_X_023:75 buf_1_X_023:76 8.83725423
77 buf_1_X_023:76 buf_1_X_023:77 8.83725423
78 buf_1_X_023:77 buf_1_X_023:78 8.83725423
79 buf_1_X_023:78 buf_1_X_023:79 8.83725423
80 buf_1_X_023:79 buf_1_X_023:80 8.83725423
81 buf_1_X_023:80 buf_1_X_023:81 8.83725423
82 buf_1_X_023:81 buf_1_X_023:82 8.83725423
83 buf_1_X_023:82 buf_1_X_023:83 8.83725423
84 buf_1_X_023:83 buf_1_X_023:84 8.83725423
85 buf_1_X_023:84 buf_1_X_023:85 8.83725423
86 buf_1_X_023:85 buf_1_X_023:86 8.83725423
87 buf_1_X_023:86 buf_1_X_023:87 8.83725423
88 buf_1_X_023:87 buf_1_X_023:88 8.83725423
89 buf_1_X_023:88 buf_1_X_023:89 8.83725423
90 buf_1_X_023:89 buf_1_X_023:90 8.83725423
91 buf_1_X_023:90 buf_1_X_023:91 8.83725423
92 buf_1_X_023:91 buf_1_X_023:92 8.83725423
93 buf_1_X_023:92 buf_1_X_023:93 8.83725423
94 buf_1_X_023:93 u1:A 0
*END
