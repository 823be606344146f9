// Written by abceff nets -seed 1
// Case net a221oi_2_Y_002: a221oi_2 Y driving a chain of fanout 2 in met1
*SPEF "IEEE 1481-1998"
*DESIGN "a221oi_2_Y_002"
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

*D_NET a221oi_2_Y_002 82.0168907
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 a221oi_2_Y_002:1 0.418453524
2 a221oi_2_Y_002:2 0.836907048
3 a221oi_2_Y_002:3 0.836907048
4 a221oi_2_Y_002:4 0.836907048
5 a221oi_2_Y_002:5 0.836907048
6 a221oi_2_Y_002:6 0.836907048
7 a221oi_2_Y_002:7 0.836907048
8 a221oi_2_Y_002:8 0.836907048
9 a221oi_2_Y_002:9 0.836907048
10 a221oi_2_Y_002:10 0.836907048
11 a221oi_2_Y_002:11 0.836907048
12 a221oi_2_Y_002:12 0.836907048
13 a221oi_2_Y_002:13 0.836907048
14 a221oi_2_Y_002:14 0.836907048
15 a221oi_2_Y_002:15 0.836907048
16 a221oi_2_Y_002:16 0.836907048
17 a221oi_2_Y_002:17 0.836907048
18 a221oi_2_Y_002:18 0.836907048
19 a221oi_2_Y_002:19 0.836907048
20 a221oi_2_Y_002:20 0.836907048
21 a221oi_2_Y_002:21 0.836907048
22 a221oi_2_Y_002:22 0.836907048
23 a221oi_2_Y_002:23 0.836907048
24 a221oi_2_Y_002:24 0.836907048
25 a221oi_2_Y_002:25 0.836907048
26 a221oi_2_Y_002:26 0.836907048
27 a221oi_2_Y_002:27 0.836907048
28 a221oi_2_Y_002:28 0.836907048
29 a221oi_2_Y_002:29 0.836907048
30 a221oi_2_Y_002:30 0.836907048
31 a221oi_2_Y_002:31 0.836907048
32 a221oi_2_Y_002:32 0.836907048
33 a221oi_2_Y_002:33 0.836907048
34 a221oi_2_Y_002:34 0.836907048
35 a221oi_2_Y_002:35 0.836907048
36 a221oi_2_Y_002:36 0.836907048
37 a221oi_2_Y_002:37 0.836907048
38 a221oi_2_Y_002:38 0.836907048
39 a221oi_2_Y_002:39 0.836907048
40 a221oi_2_Y_002:40 0.836907048
41 a221oi_2_Y_002:41 0.836907048
42 a221oi_2_Y_002:42 0.836907048
43 a221oi_2_Y_002:43 0.836907048
44 a221oi_2_Y_002:44 0.836907048
45 a221oi_2_Y_002:45 0.836907048
46 a221oi_2_Y_002:46 0.836907048
47 a221oi_2_Y_002:47 0.836907048
48 a221oi_2_Y_002:48 0.836907048
49 a221oi_2_Y_002:49 0.836907048
50 a221oi_2_Y_002:50 0.836907048
51 a221oi_2_Y_002:51 0.836907048
52 a221oi_2_Y_002:52 0.836907048
53 a221oi_2_Y_002:53 0.836907048
54 a221oi_2_Y_002:54 0.836907048
55 a221oi_2_Y_002:55 0.836907048
56 a221oi_2_Y_002:56 0.836907048
57 a221oi_2_Y_002:57 0.836907048
58 a221oi_2_Y_002:58 0.836907048
59 a221oi_2_Y_002:59 0.836907048
60 a221oi_2_Y_002:60 0.836907048
61 a221oi_2_Y_002:61 0.836907048
62 a221oi_2_Y_002:62 0.836907048
63 a221oi_2_Y_002:63 0.836907048
64 a221oi_2_Y_002:64 0.836907048
65 a221oi_2_Y_002:65 0.836907048
66 a221oi_2_Y_002:66 0.836907048
67 a221oi_2_Y_002:67 0.836907048
68 a221oi_2_Y_002:68 0.836907048
69 a221oi_2_Y_002:69 0.836907048
70 a221oi_2_Y_002:70 0.836907048
71 a221oi_2_Y_002:71 0.836907048
72 a221oi_2_Y_002:72 0.836907048
73 a221oi_2_Y_002:73 0.836907048
74 a221oi_2_Y_002:74 0.836907048
75 a221oi_2_Y_002:75 0.836907048
76 a221oi_2_Y_002:76 0.836907048
77 a221oi_2_Y_002:77 0.836907048
78 a221oi_2_Y_002:78 0.836907048
79 a221oi_2_Y_002:79 0.836907048
80 a221oi_2_Y_002:80 0.836907048
81 a221oi_2_Y_002:81 0.836907048
82 a221oi_2_Y_002:82 0.836907048
83 a221oi_2_Y_002:83 0.836907048
84 a221oi_2_Y_002:84 0.836907048
85 a221oi_2_Y_002:85 0.836907048
86 a221oi_2_Y_002:86 0.836907048
87 a221oi_2_Y_002:87 0.836907048
88 a221oi_2_Y_002:88 0.836907048
89 a221oi_2_Y_002:89 0.836907048
90 a221oi_2_Y_002:90 0.836907048
91 a221oi_2_Y_002:91 0.836907048
92 a221oi_2_Y_002:92 0.836907048
93 a221oi_2_Y_002:93 0.836907048
94 a221oi_2_Y_002:94 0.836907048
95 a221oi_2_Y_002:95 0.836907048
96 a221oi_2_Y_002:96 0.836907048
97 a221oi_2_Y_002:97 0.836907048
98 a221oi_2_Y_002:98 0.836907048
99 a221oi_2_Y_002:99 0.418453524
*RES
1 u0:Y a221oi_2_Y_002:1 0
2 a221oi_2_Y_002:1 a221oi_2_Y_002:2 8.8177035
3 a221oi_2_Y_002:2 a221oi_2_Y_002:3 8.8177035
4 a221oi_2_Y_002:3 a221oi_2_Y_002:4 8.8177035
5 a221oi_2_Y_002:4 a221oi_2_Y_002:5 8.8177035
6 a221oi_2_Y_002:5 a221oi_2_Y_002:6 8.8177035
7 a221oi_2_Y_002:6 a221oi_2_Y_002:7 8.8177035
8 a221oi_2_Y_002:7 a221oi_2_Y_002:8 8.8177035
9 a221oi_2_Y_002:8 a221oi_2_Y_002:9 8.8177035
10 a221oi_2_Y_002:9 a221oi_2_Y_002:10 8.8177035
11 a221oi_2_Y_002:10 a221oi_2_Y_002:11 8.8177035
12 a221oi_2_Y_002:11 a221oi_2_Y_002:12 8.8177035
13 a221oi_2_Y_002:12 a221oi_2_Y_002:13 8.8177035
14 a221oi_2_Y_002:13 a221oi_2_Y_002:14 8.8177035
15 a221oi_2_Y_002:14 a221oi_2_Y_002:15 8.8177035
16 a221oi_2_Y_002:15 a221oi_2_Y_002:16 8.8177035
17 a221oi_2_Y_002:16 a221oi_2_Y_002:17 8.8177035
18 a221oi_2_Y_002:17 a221oi_2_Y_002:18 8.8177035
19 a221oi_2_Y_002:18 a221oi_2_Y_002:19 8.8177035
20 a221oi_2_Y_002:19 a221oi_2_Y_002:20 8.8177035
21 a221oi_2_Y_002:20 a221oi_2_Y_002:21 8.8177035
22 a221oi_2_Y_002:21 a221oi_2_Y_002:22 8.8177035
23 a221oi_2_Y_002:22 a221oi_2_Y_002:23 8.8177035
24 a221oi_2_Y_002:23 a221oi_2_Y_002:24 8.8177035
25 a221oi_2_Y_002:24 a221oi_2_Y_002:25 8.8177035
26 a221oi_2_Y_002:25 a221oi_2_Y_002:26 8.8177035
27 a221oi_2_Y_002:26 a221oi_2_Y_002:27 8.8177035
28 a221oi_2_Y_002:27 a221oi_2_Y_002:28 8.8177035
29 a221oi_2_Y_002:28 a221oi_2_Y_002:29 8.8177035
30 a221oi_2_Y_002:29 a221oi_2_Y_002:30 8.8177035
31 a221oi_2_Y_002:30 a221oi_2_Y_002:31 8.8177035
32 a221oi_2_Y_002:31 a221oi_2_Y_002:32 8.8177035
33 a221oi_2_Y_002:32 a221oi_2_Y_002:33 8.8177035
34 a221oi_2_Y_002:33 a221oi_2_Y_002:34 8.8177035
35 a221oi_2_Y_002:34 a221oi_2_Y_002:35 8.8177035
36 a221oi_2_Y_002:35 a221oi_2_Y_002:36 8.8177035
37 a221oi_2_Y_002:36 a221oi_2_Y_002:37 8.8177035
38 a221oi_2_Y_002:37 a221oi_2_Y_002:38 8.8177035
39 a221oi_2_Y_002:38 a221oi_2_Y_002:39 8.8177035
40 a221oi_2_Y_002:39 a221oi_2_Y_002:40 8.8177035
41 a221oi_2_Y_002:40 a221oi_2_Y_002:41 8.8177035
42 a221oi_2_Y_002:41 a221oi_2_Y_002:42 8.8177035
43 a221oi_2_Y_002:42 a221oi_2_Y_002:43 8.8177035
44 a221oi_2_Y_002:43 a221oi_2_Y_002:44 8.8177035
45 a221oi_2_Y_002:44 a221oi_2_Y_002:45 8.8177035
46 a221oi_2_Y_002:45 a221oi_2_Y_002:46 8.8177035
47 a221oi_2_Y_002:46 a221oi_2_Y_002:47 8.8177035
48 a221oi_2_Y_002:47 a221oi_2_Y_002:48 8.8177035
49 a221oi_2_Y_002:48 a221oi_2_Y_002:49 8.8177035
50 a221oi_2_Y_002:49 a221oi_2_Y_002:50 8.8177035
51 a221oi_2_Y_002:50 u1:A 0
52 a221oi_2_Y_002:50 a221oi_2_Y_002:51 8.8177035
53 a221oi_2_Y_002:51 a221oi_2_Y_002:52 8.8177035
54 a221oi_2_Y_002:52 a221oi_2_Y_002:53 8.8177035
55 a221oi_2_Y_002:53 a221oi_2_Y_002:54 8.8177035
56 a221oi_2_Y_002:54 a221oi_2_Y_002:55 8.8177035
57 a221oi_2_Y_002:55 a221oi_2_Y_002:56 8.8177035
58 a221oi_2_Y_002:56 a221oi_2_Y_002:57 8.8177035
59 a221oi_2_Y_002:57 a221oi_2_Y_002:58 8.8177035
60 a221oi_2_Y_002:58 a221oi_2_Y_002:59 8.8177035
61 a221oi_2_Y_002:59 a221oi_2_Y_002:60 8.8177035
62 a221oi_2_Y_002:60 a221oi_2_Y_002:61 8.8177035
63 a221oi_2_Y_002:61 a221oi_2_Y_002:62 8.8177035
64 a221oi_2_Y_002:62 a221oi_2_Y_002:63 8.8177035
65 a221oi_2_Y_002:63 a221oi_2_Y_002:64 8.8177035
66 a221oi_2_Y_002:64 a221oi_2_Y_002:65 8.8177035
67 a221oi_2_Y_002:65 a221oi_2_Y_002:66 8.8177035
68 a221oi_2_Y_002:66 a221oi_2_Y_002:67 8.8177035
69 a221oi_2_Y_002:67 a221oi_2_Y_002:68 8.8177035
70 a221oi_2_Y_002:68 a221oi_2_Y_002:69 8.8177035
71 a221oi_2_Y_002:69 a221oi_2_Y_002:70 8.8177035
72 a221oi_2_Y_002:70 a221oi_2_Y_002:71 8.8177035
73 a221oi_2_Y_002:71 a221oi_2_Y_002:72 8.8177035
74 a221oi_2_Y_002:72 a221oi_2_Y_002:73 8.8177035
75 a221oi_2_Y_002:73 a221oi_2_Y_002:74 8.8177035
76 a221oi_2_Y_002:74 a221oi_2_Y_002:75 8.8177035
77 a221oi_2_Y_002:75 a221oi_2_Y_002:76 8.8177035
78 a221oi_2_Y_002:76 a221oi_2_Y_002:77 8.8177035
79 a221oi_2_Y_002:77 a221oi_2_Y_002:78 8.8177035
80 a221oi_2_Y_002:78 a221oi_2_Y_002:79 8.8177035
81 a221oi_2_Y_002:79 a221oi_2_Y_002:80 8.8177035
82 a221oi_2_Y_002:80 a221oi_2_Y_002:81 8.8177035
83 a221oi_2_Y_002:81 a221oi_2_Y_002:82 8.8177035
84 a221oi_2_Y_002:82 a221oi_2_Y_002:83 8.8177035
85 a221oi_2_Y_002:83 a221oi_2_Y_002:84 8.8177035
86 a221oi_2_Y_002:84 a221oi_2_Y_002:85 8.8177035
87 a221oi_2_Y_002:85 a221oi_2_Y_002:86 8.8177035
88 a221oi_2_Y_002:86 a221oi_2_Y_002:87 8.8177035
89 a221oi_2_Y_002:87 a221oi_2_Y_002:88 8.8177035
90 a221oi_2_Y_002:88 a221oi_2_Y_002:89 8.8177035
91 a221oi_2_Y_002:89 a221oi_2_Y_002:90 8.8177035
92 a221oi_2_Y_002:90 a221oi_2_Y_002:91 8.8177035
93 a221oi_2_Y_002:91 a221oi_2_Y_002:92 8.8177035
94 a221oi_2_Y_002:92 a221oi_2_Y_002:93 8.8177035
95 a221oi_2_Y_002:93 a221oi_2_Y_002:94 8.8177035
96 a221oi_2_Y_002:94 a221oi_2_Y_002:95 8.8177035
97 a221oi_2_Y_002:95 a221oi_2_Y_002:96 8.8177035
98 a221oi_2_Y_002:96 a221oi_2_Y_002:97 8.8177035
99 a221oi_2_Y_002:97 a221oi_2_Y_002:98 8.8177035
100 a221oi_2_Y_002:98 a221oi_2_Y_002:99 8.8177035
101 a221oi_2_Y_002:99 u2:A 0
*END
