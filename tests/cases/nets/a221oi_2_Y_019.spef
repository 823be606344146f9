// Written by abceff nets -seed 1
// Case net a221oi_2_Y_019: a221oi_2 Y driving a chain of fanout 1 in met1
*SPEF "IEEE 1481-1998"
*DESIGN "a221oi_2_Y_019"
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

*D_NET a221oi_2_Y_019 82.8850359
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 a221oi_2_Y_019:1 0.422882836
2 a221oi_2_Y_019:2 0.845765672
3 a221oi_2_Y_019:3 0.845765672
4 a221oi_2_Y_019:4 0.845765672
5 a221oi_2_Y_019:5 0.845765672
6 a221oi_2_Y_019:6 0.845765672
7 a221oi_2_Y_019:7 0.845765672
8 a221oi_2_Y_019:8 0.845765672
9 a221oi_2_Y_019:9 0.845765672
10 a221oi_2_Y_019:10 0.845765672
11 a221oi_2_Y_019:11 0.845765672
12 a221oi_2_Y_019:12 0.845765672
13 a221oi_2_Y_019:13 0.845765672
14 a221oi_2_Y_019:14 0.845765672
15 a221oi_2_Y_019:15 0.845765672
16 a221oi_2_Y_019:16 0.845765672
17 a221oi_2_Y_019:17 0.845765672
18 a221oi_2_Y_019:18 0.845765672
19 a221oi_2_Y_019:19 0.845765672
20 a221oi_2_Y_019:20 0.845765672
21 a221oi_2_Y_019:21 0.845765672
22 a221oi_2_Y_019:22 0.845765672
23 a221oi_2_Y_019:23 0.845765672
24 a221oi_2_Y_019:24 0.845765672
25 a221oi_2_Y_019:25 0.845765672
26 a221oi_2_Y_019:26 0.845765672
27 a221oi_2_Y_019:27 0.845765672
28 a221oi_2_Y_019:28 0.845765672
29 a221oi_2_Y_019:29 0.845765672
30 a221oi_2_Y_019:30 0.845765672
31 a221oi_2_Y_019:31 0.845765672
32 a221oi_2_Y_019:32 0.845765672
33 a221oi_2_Y_019:33 0.845765672
34 a221oi_2_Y_019:34 0.845765672
35 a221oi_2_Y_019:35 0.845765672
36 a221oi_2_Y_019:36 0.845765672
37 a221oi_2_Y_019:37 0.845765672
38 a221oi_2_Y_019:38 0.845765672
39 a221oi_2_Y_019:39 0.845765672
40 a221oi_2_Y_019:40 0.845765672
41 a221oi_2_Y_019:41 0.845765672
42 a221oi_2_Y_019:42 0.845765672
43 a221oi_2_Y_019:43 0.845765672
44 a221oi_2_Y_019:44 0.845765672
45 a221oi_2_Y_019:45 0.845765672
46 a221oi_2_Y_019:46 0.845765672
47 a221oi_2_Y_019:47 0.845765672
48 a221oi_2_Y_019:48 0.845765672
49 a221oi_2_Y_019:49 0.845765672
50 a221oi_2_Y_019:50 0.845765672
51 a221oi_2_Y_019:51 0.845765672
52 a221oi_2_Y_019:52 0.845765672
53 a221oi_2_Y_019:53 0.845765672
54 a221oi_2_Y_019:54 0.845765672
55 a221oi_2_Y_019:55 0.845765672
56 a221oi_2_Y_019:56 0.845765672
57 a221oi_2_Y_019:57 0.845765672
58 a221oi_2_Y_019:58 0.845765672
59 a221oi_2_Y_019:59 0.845765672
60 a221oi_2_Y_019:60 0.845765672
61 a221oi_2_Y_019:61 0.845765672
62 a221oi_2_Y_019:62 0.845765672
63 a221oi_2_Y_019:63 0.845765672
64 a221oi_2_Y_019:64 0.845765672
65 a221oi_2_Y_019:65 0.845765672
66 a221oi_2_Y_019:66 0.845765672
67 a221oi_2_Y_019:67 0.845765672
68 a221oi_2_Y_019:68 0.845765672
69 a221oi_2_Y_019:69 0.845765672
70 a221oi_2_Y_019:70 0.845765672
71 a221oi_2_Y_019:71 0.845765672
72 a221oi_2_Y_019:72 0.845765672
73 a221oi_2_Y_019:73 0.845765672
74 a221oi_2_Y_019:74 0.845765672
75 a221oi_2_Y_019:75 0.845765672
76 a221oi_2_Y_019:76 0.845765672
77 a221oi_2_Y_019:77 0.845765672
78 a221oi_2_Y_019:78 0.845765672
79 a221oi_2_Y_019:79 0.845765672
80 a221oi_2_Y_019:80 0.845765672
81 a221oi_2_Y_019:81 0.845765672
82 a221oi_2_Y_019:82 0.845765672
83 a221oi_2_Y_019:83 0.845765672
84 a221oi_2_Y_019:84 0.845765672
85 a221oi_2_Y_019:85 0.845765672
86 a221oi_2_Y_019:86 0.845765672
87 a221oi_2_Y_019:87 0.845765672
88 a221oi_2_Y_019:88 0.845765672
89 a221oi_2_Y_019:89 0.845765672
90 a221oi_2_Y_019:90 0.845765672
91 a221oi_2_Y_019:91 0.845765672
92 a221oi_2_Y_019:92 0.845765672
93 a221oi_2_Y_019:93 0.845765672
94 a221oi_2_Y_019:94 0.845765672
95 a221oi_2_Y_019:95 0.845765672
96 a221oi_2_Y_019:96 0.845765672
97 a221oi_2_Y_019:97 0.845765672
98 a221oi_2_Y_019:98 0.845765672
99 a221oi_2_Y_019:99 0.422882836
*RES
1 u0:Y a221oi_2_Y_019:1 0
2 a221oi_2_Y_019:1 a221oi_2_Y_019:2 8.9110385
3 a221oi_2_Y_019:2 a221oi_2_Y_019:3 8.9110385
4 a221oi_2_Y_019:3 a221oi_2_Y_019:4 8.9110385
5 a221oi_2_Y_019:4 a221oi_2_Y_019:5 8.9110385
6 a221oi_2_Y_019:5 a221oi_2_Y_019:6 8.9110385
7 a221oi_2_Y_019:6 a221oi_2_Y_019:7 8.9110385
8 a221oi_2_Y_019:7 a221oi_2_Y_019:8 8.9110385
9 a221oi_2_Y_019:8 a221oi_2_Y_019:9 8.9110385
10 a221oi_2_Y_019:9 a221oi_2_Y_019:10 8.9110385
11 a221oi_2_Y_019:10 a221oi_2_Y_019:11 8.9110385
12 a221oi_2_Y_019:11 a221oi_2_Y_019:12 8.9110385
13 a221oi_2_Y_019:12 a221oi_2_Y_019:13 8.9110385
14 a221oi_2_Y_019:13 a221oi_2_Y_019:14 8.9110385
15 a221oi_2_Y_019:14 a221oi_2_Y_019:15 8.9110385
16 a221oi_2_Y_019:15 a221oi_2_Y_019:16 8.9110385
17 a221oi_2_Y_019:16 a221oi_2_Y_019:17 8.9110385
18 a221oi_2_Y_019:17 a221oi_2_Y_019:18 8.9110385
19 a221oi_2_Y_019:18 a221oi_2_Y_019:19 8.9110385
20 a221oi_2_Y_019:19 a221oi_2_Y_019:20 8.9110385
21 a221oi_2_Y_019:20 a221oi_2_Y_019:21 8.9110385
22 a221oi_2_Y_019:21 a221oi_2_Y_019:22 8.9110385
23 a221oi_2_Y_019:22 a221oi_2_Y_019:23 8.9110385
24 a221oi_2_Y_019:23 a221oi_2_Y_019:24 8.9110385
25 a221oi_2_Y_019:24 a221oi_2_Y_019:25 8.9110385
26 a221oi_2_Y_019:25 a221oi_2_Y_019:26 8.9110385
27 a221oi_2_Y_019:26 a221oi_2_Y_019:27 8.9110385
28 a221oi_2_Y_019:27 a221oi_2_Y_019:28 8.9110385
29 a221oi_2_Y_019:28 a221oi_2_Y_019:29 8.9110385
30 a221oi_2_Y_019:29 a221oi_2_Y_019:30 8.9110385
31 a221oi_2_Y_019:30 a221oi_2_Y_019:31 8.9110385
32 a221oi_2_Y_019:31 a221oi_2_Y_019:32 8.9110385
33 a221oi_2_Y_019:32 a221oi_2_Y_019:33 8.9110385
34 a221oi_2_Y_019:33 a221oi_2_Y_019:34 8.9110385
35 a221oi_2_Y_019:34 a221oi_2_Y_019:35 8.9110385
36 a221oi_2_Y_019:35 a221oi_2_Y_019:36 8.9110385
37 a221oi_2_Y_019:36 a221oi_2_Y_019:37 8.9110385
38 a221oi_2_Y_019:37 a221oi_2_Y_019:38 8.9110385
39 a221oi_2_Y_019:38 a221oi_2_Y_019:39 8.9110385
40 a221oi_2_Y_019:39 a221oi_2_Y_019:40 8.9110385
41 a221oi_2_Y_019:40 a221oi_2_Y_019:41 8.9110385
42 a221oi_2_Y_019:41 a221oi_2_Y_019:42 8.9110385
43 a221oi_2_Y_019:42 a221oi_2_Y_019:43 8.9110385
44 a221oi_2_Y_019:43 a221oi_2_Y_019:44 8.9110385
45 a221oi_2_Y_019:44 a221oi_2_Y_019:45 8.9110385
46 a221oi_2_Y_019:45 a221oi_2_Y_019:46 8.9110385
47 a221oi_2_Y_019:46 a221oi_2_Y_019:47 8.9110385
48 a221oi_2_Y_019:47 a221oi_2_Y_019:48 8.9110385
49 a221oi_2_Y_019:48 a221oi_2_Y_019:49 8.9110385
50 a221oi_2_Y_019:49 a221oi_2_Y_019:50 8.9110385
51 a221oi_2_Y_019:50 a221oi_2_Y_019:51 8.9110385
52 a221oi_2_Y_019:51 a221oi_2_Y_019:52 8.9110385
53 a221oi_2_Y_019:52 a221oi_2_Y_019:53 8.9110385
54 a221oi_2_Y_019:53 a221oi_2_Y_019:54 8.9110385
55 a221oi_2_Y_019:54 a221oi_2_Y_019:55 8.9110385
56 a221oi_2_Y_019:55 a221oi_2_Y_019:56 8.9110385
57 a221oi_2_Y_019:56 a221oi_2_Y_019:57 8.9110385
58 a221oi_2_Y_019:57 a221oi_2_Y_019:58 8.9110385
59 a221oi_2_Y_019:58 a221oi_2_Y_019:59 8.9110385
60 a221oi_2_Y_019:59 a221oi_2_Y_019:60 8.9110385
61 a221oi_2_Y_019:60 a221oi_2_Y_019:61 8.9110385
62 a221oi_2_Y_019:61 a221oi_2_Y_019:62 8.9110385
63 a221oi_2_Y_019:62 a221oi_2_Y_019:63 8.9110385
64 a221oi_2_Y_019:63 a221oi_2_Y_019:64 8.9110385
65 a221oi_2_Y_019:64 a221oi_2_Y_019:65 8.9110385
66 a221oi_2_Y_019:65 a221oi_2_Y_019:66 8.9110385
67 a221oi_2_Y_019:66 a221oi_2_Y_019:67 8.9110385
68 a221oi_2_Y_019:67 a221oi_2_Y_019:68 8.9110385
69 a221oi_2_Y_019:68 a221oi_2_Y_019:69 8.9110385
70 a221oi_2_Y_019:69 a221oi_2_Y_019:70 8.9110385
71 a221oi_2_Y_019:70 a221oi_2_Y_019:71 8.9110385
72 a221oi_2_Y_019:71 a221oi_2_Y_019:72 8.9110385
73 a221oi_2_Y_019:72 a221oi_2_Y_019:73 8.9110385
74 a221oi_2_Y_019:73 a221oi_2_Y_019:74 8.9110385
75 a221oi_2_Y_019:74 a221oi_2_Y_019:75 8.9110385
76 a221oi_2_Y_019:75 a221oi_2_Y_019:76 8.9110385
77 a221oi_2_Y_019:76 a221oi_2_Y_019:77 8.9110385
78 a221oi_2_Y_019:77 a221oi_2_Y_019:78 8.9110385
79 a221oi_2_Y_019:78 a221oi_2_Y_019:79 8.9110385
80 a221oi_2_Y_019:79 a221oi_2_Y_019:80 8.9110385
81 a221oi_2_Y_019:80 a221oi_2_Y_019:81 8.9110385
82 a221oi_2_Y_019:81 a221oi_2_Y_019:82 8.9110385
83 a221oi_2_Y_019:82 a221oi_2_Y_019:83 8.9110385
84 a221oi_2_Y_019:83 a221oi_2_Y_019:84 8.9110385
85 a221oi_2_Y_019:84 a221oi_2_Y_019:85 8.9110385
86 a221oi_2_Y_019:85 a221oi_2_Y_019:86 8.9110385
87 a221oi_2_Y_019:86 a221oi_2_Y_019:87 8.9110385
88 a221oi_2_Y_019:87 a221oi_2_Y_019:88 8.9110385
89 a221oi_2_Y_019:88 a221oi_2_Y_019:89 8.9110385
90 a221oi_2_Y_019:89 a221oi_2_Y_019:90 8.9110385
91 a221oi_2_Y_019:90 a221oi_2_Y_019:91 8.9110385
92 a221oi_2_Y_019:91 a221oi_2_Y_019:92 8.9110385
93 a221oi_2_Y_019:92 a221oi_2_Y_019:93 8.9110385
94 a221oi_2_Y_019:93 a221oi_2_Y_019:94 8.9110385
95 a221oi_2_Y_019:94 a221oi_2_Y_019:95 8.9110385
96 a221oi_2_Y_019:95 a221oi_2_Y_019:96 8.9110385
97 a221oi_2_Y_019:96 a221oi_2_Y_019:97 8.9110385
98 a221oi_2_Y_019:97 a221oi_2_Y_019:98 8.9110385
99 a221oi_2_Y_019:98 a221oi_2_Y_019:99 8.9110385
100 a221oi_2_Y_019:99 u1:A 0
*END
