// Written by abceff nets -seed 1
// Case net buf_1_X_017: buf_1 X driving a star of fanout 4 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "buf_1_X_017"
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

*D_NET buf_1_X_017 86.9802719
*CONN
*I u0:X O *D sky130_fd_sc_hd__buf_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*I u3:A I *D sky130_fd_sc_hd__nand3_1
*I u4:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 buf_1_X_017:1 1.73960544
2 buf_1_X_017:2 0.869802719
3 buf_1_X_017:3 0.869802719
4 buf_1_X_017:4 0.869802719
5 buf_1_X_017:5 0.869802719
6 buf_1_X_017:6 0.869802719
7 buf_1_X_017:7 0.869802719
8 buf_1_X_017:8 0.869802719
9 buf_1_X_017:9 0.869802719
10 buf_1_X_017:10 0.869802719
11 buf_1_X_017:11 0.869802719
12 buf_1_X_017:12 0.869802719
13 buf_1_X_017:13 0.869802719
14 buf_1_X_017:14 0.869802719
15 buf_1_X_017:15 0.869802719
16 buf_1_X_017:16 0.869802719
17 buf_1_X_017:17 0.869802719
18 buf_1_X_017:18 0.869802719
19 buf_1_X_017:19 0.869802719
20 buf_1_X_017:20 0.869802719
21 buf_1_X_017:21 0.869802719
22 buf_1_X_017:22 0.869802719
23 buf_1_X_017:23 0.869802719
24 buf_1_X_017:24 0.869802719
25 buf_1_X_017:25 0.869802719
26 buf_1_X_017:26 0.43490136
27 buf_1_X_017:27 0.869802719
28 buf_1_X_017:28 0.869802719
29 buf_1_X_017:29 0.869802719
30 buf_1_X_017:30 0.869802719
31 buf_1_X_017:31 0.869802719
32 buf_1_X_017:32 0.869802719
33 buf_1_X_017:33 0.869802719
34 buf_1_X_017:34 0.869802719
35 buf_1_X_017:35 0.869802719
36 buf_1_X_017:36 0.869802719
37 buf_1_X_017:37 0.869802719
38 buf_1_X_017:38 0.869802719
39 buf_1_X_017:39 0.869802719
40 buf_1_X_017:40 0.869802719
41 buf_1_X_017:41 0.869802719
42 buf_1_X_017:42 0.869802719
43 buf_1_X_017:43 0.869802719
44 buf_1_X_017:44 0.869802719
45 buf_1_X_017:45 0.869802719
46 buf_1_X_017:46 0.869802719
47 buf_1_X_017:47 0.869802719
48 buf_1_X_017:48 0.869802719
49 buf_1_X_017:49 0.869802719
50 buf_1_X_017:50 0.869802719
51 buf_1_X_017:51 0.43490136
52 buf_1_X_017:52 0.869802719
53 buf_1_X_017:53 0.869802719
54 buf_1_X_017:54 0.869802719
55 buf_1_X_017:55 0.869802719
56 buf_1_X_017:56 0.869802719
57 buf_1_X_017:57 0.869802719
58 buf_1_X_017:58 0.869802719
59 buf_1_X_017:59 0.869802719
60 buf_1_X_017:60 0.869802719
61 buf_1_X_017:61 0.869802719
62 buf_1_X_017:62 0.869802719
63 buf_1_X_017:63 0.869802719
64 buf_1_X_017:64 0.869802719
65 buf_1_X_017:65 0.869802719
66 buf_1_X_017:66 0.869802719
67 buf_1_X_017:67 0.869802719
68 buf_1_X_017:68 0.869802719
69 buf_1_X_017:69 0.869802719
70 buf_1_X_017:70 0.869802719
71 buf_1_X_017:71 0.869802719
72 buf_1_X_017:72 0.869802719
73 buf_1_X_017:73 0.869802719
74 buf_1_X_017:74 0.869802719
75 buf_1_X_017:75 0.869802719
76 buf_1_X_017:76 0.43490136
77 buf_1_X_017:77 0.869802719
78 buf_1_X_017:78 0.869802719
79 buf_1_X_017:79 0.869802719
80 buf_1_X_017:80 0.869802719
81 buf_1_X_017:81 0.869802719
82 buf_1_X_017:82 0.869802719
83 buf_1_X_017:83 0.869802719
84 buf_1_X_017:84 0.869802719
85 buf_1_X_017:85 0.869802719
86 buf_1_X_017:86 0.869802719
87 buf_1_X_017:87 0.869802719
88 buf_1_X_017:88 0.869802719
89 buf_1_X_017:89 0.869802719
90 buf_1_X_017:90 0.869802719
91 buf_1_X_017:91 0.869802719
92 buf_1_X_017:92 0.869802719
93 buf_1_X_017:93 0.869802719
94 buf_1_X_017:94 0.869802719
95 buf_1_X_017:95 0.869802719
96 buf_1_X_017:96 0.869802719
97 buf_1_X_017:97 0.869802719
98 buf_1_X_017:98 0.869802719
99 buf_1_X_017:99 0.869802719
100 buf_1_X_017:100 0.869802719
101 buf_1_X_017:101 0.43490136
*RES
1 u0:X buf_1_X_017:1 0
2 buf_1_X_017:1 buf_1_X_017:2 746.917679
3 buf_1_X_017:2 buf_1_X_017:3 746.917679
4 buf_1_X_017:3 buf_1_X_017:4 746.917679
5 buf_1_X_017:4 buf_1_X_017:5 746.917679
6 buf_1_X_017:5 buf_1_X_017:6 746.917679
7 buf_1_X_017:6 buf_1_X_017:7 746.917679
8 buf_1_X_017:7 buf_1_X_017:8 746.917679
9 buf_1_X_017:8 buf_1_X_017:9 746.917679
10 buf_1_X_017:9 buf_1_X_017:10 746.917679
11 buf_1_X_017:10 buf_1_X_017:11 746.917679
12 buf_1_X_017:11 buf_1_X_017:12 746.917679
13 buf_1_X_017:12 buf_1_X_017:13 746.917679
14 buf_1_X_017:13 buf_1_X_017:14 746.917679
15 buf_1_X_017:14 buf_1_X_017:15 746.917679
16 buf_1_X_017:15 buf_1_X_017:16 746.917679
17 buf_1_X_017:16 buf_1_X_017:17 746.917679
18 buf_1_X_017:17 buf_1_X_017:18 746.917679
19 buf_1_X_017:18 buf_1_X_017:19 746.917679
20 buf_1_X_017:19 buf_1_X_017:20 746.917679
21 buf_1_X_017:20 buf_1_X_017:21 746.917679
22 buf_1_X_017:21 buf_1_X_017:22 746.917679
23 buf_1_X_017:22 buf_1_X_017:23 746.917679
24 buf_1_X_017:23 buf_1_X_017:24 746.917679
25 buf_1_X_017:24 buf_1_X_017:25 746.917679
26 buf_1_X_017:25 buf_1_X_017:26 746.917679
27 buf_1_X_017:26 u1:B 0
28 buf_1_X_017:1 buf_1_X_017:27 746.917679
29 buf_1_X_017:27 buf_1_X_017:28 746.917679
30 buf_1_X_017:28 buf_1_X_017:29 746.917679
31 buf_1_X_017:29 buf_1_X_017:30 746.917679
32 buf_1_X_017:30 buf_1_X_017:31 746.917679
33 buf_1_X_017:31 buf_1_X_017:32 746.917679
34 buf_1_X_017:32 buf_1_X_017:33 746.917679
35 buf_1_X_017:33 buf_1_X_017:34 746.917679
36 buf_1_X_017:34 buf_1_X_017:35 746.917679
37 buf_1_X_017:35 buf_1_X_017:36 746.917679
38 buf_1_X_017:36 buf_1_X_017:37 746.917679
39 buf_1_X_017:37 buf_1_X_017:38 746.917679
40 buf_1_X_017:38 buf_1_X_017:39 746.917679
41 buf_1_X_017:39 buf_1_X_017:40 746.917679
42 buf_1_X_017:40 buf_1_X_017:41 746.917679
43 buf_1_X_017:41 buf_1_X_017:42 746.917679
44 buf_1_X_017:42 buf_1_X_017:43 746.917679
45 buf_1_X_017:43 buf_1_X_017:44 746.917679
46 buf_1_X_017:44 buf_1_X_017:45 746.917679
47 buf_1_X_017:45 buf_1_X_017:46 746.917679
48 buf_1_X_017:46 buf_1_X_017:47 746.917679
49 buf_1_X_017:47 buf_1_X_017:48 746.917679
50 buf_1_X_017:48 buf_1_X_017:49 746.917679
51 buf_1_X_017:49 buf_1_X_017:50 746.917679
52 buf_1_X_017:50 buf_1_X_017:51 746.917679
53 buf_1_X_017:51 u2:A 0
54 buf_1_X_017:1 buf_1_X_017:52 746.917679
55 buf_1_X_017:52 buf_1_X_017:53 746.917679
56 buf_1_X_017:53 buf_1_X_017:54 746.917679
57 buf_1_X_017:54 buf_1_X_017:55 746.917679
58 buf_1_X_017:55 buf_1_X_017:56 746.917679
59 buf_1_X_017:56 buf_1_X_017:57 746.917679
60 buf_1_X_017:57 buf_1_X_017:58 746.917679
61 buf_1_X_017:58 buf_1_X_017:59 746.917679
62 buf_1_X_017:59 buf_1_X_017:60 746.917679
63 buf_1_X_017:60 buf_1_X_017:61 746.917679
64 buf_1_X_017:61 buf_1_X_017:62 746.917679
65 buf_1_X_017:62 buf_1_X_017:63 746.917679
66 buf_1_X_017:63 buf_1_X_017:64 746.917679
67 buf_1_X_017:64 buf_1_X_017:65 746.917679
68 buf_1_X_017:65 buf_1_X_017:66 746.917679
69 buf_1_X_017:66 buf_1_X_017:67 746.917679
70 buf_1_X_017:67 buf_1_X_017:68 746.917679
71 buf_1_X_017:68 buf_1_X_017:69 746.917679
72 buf_1_X_017:69 buf_1_X_017:70 746.917679
73 buf_1_X_017:70 buf_1_X_017:71 746.917679
74 buf_1_X_017:71 buf_1_X_017:72 746.917679
75 buf_1_X_017:72 buf_1_X_017:73 746.917679
76 buf_1_X_017:73 buf_1_X_017:74 746.917679
77 buf_1_X_017:74 buf_1_X_017:75 746.917679
78 buf_1_X_017:75 buf_1_X_017:76 746.917679
79 buf_1_X_017:76 u3:A 0
80 buf_1_X_017:1 buf_1_X_017:77 746.917679
81 buf_1_X_017:77 buf_1_X_017:78 746.917679
82 buf_1_X_017:78 buf_1_X_017:79 746.917679
83 buf_1_X_017:79 buf_1_X_017:80 746.917679
84 buf_1_X_017:80 buf_1_X_017:81 746.917679
85 buf_1_X_017:81 buf_1_X_017:82 746.917679
86 buf_1_X_017:82 buf_1_X_017:83 746.917679
87 buf_1_X_017:83 buf_1_X_017:84 746.917679
88 buf_1_X_017:84 buf_1_X_017:85 746.917679
89 buf_1_X_017:85 buf_1_X_017:86 746.917679
90 buf_1_X_017:86 buf_1_X_017:87 746.917679
91 buf_1_X_017:87 buf_1_X_017:88 746.917679
92 buf_1_X_017:88 buf_1_X_017:89 746.917679
93 buf_1_X_017:89 buf_1_X_017:90 746.917679
94 buf_1_X_017:90 buf_1_X_017:91 746.917679
95 buf_1_X_017:91 buf_1_X_017:92 746.917679
96 buf_1_X_017:92 buf_1_X_017:93 746.917679
97 buf_1_X_017:93 buf_1_X_017:94 746.917679
98 buf_1_X_017:94 buf_1_X_017:95 746.917679
99 buf_1_X_017:95 buf_1_X_017:96 746.917679
100 buf_1_X_017:96 buf_1_X_017:97 746.917679
101 buf_1_X_017:97 buf_1_X_017:98 746.917679
102 buf_1_X_017:98 buf_1_X_017:99 746.917679
103 buf_1_X_017:99 buf_1_X_017:100 746.917679
104 buf_1_X_017:100 buf_1_X_017:101 746.917679
105 buf_1_X_017:101 u4:A 0
*END
