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

*D_NET buf_1_X_017 90.8458123
*CONN
*I u0:X O *D sky130_fd_sc_hd__buf_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*I u3:A I *D sky130_fd_sc_hd__xnor2_1
*I u4:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 buf_1_X_017:1 1.74703485
2 buf_1_X_017:2 0.873517426
3 buf_1_X_017:3 0.873517426
4 buf_1_X_017:4 0.873517426
5 buf_1_X_017:5 0.873517426
6 buf_1_X_017:6 0.873517426
7 buf_1_X_017:7 0.873517426
8 buf_1_X_017:8 0.873517426
9 buf_1_X_017:9 0.873517426
10 buf_1_X_017:10 0.873517426
11 buf_1_X_017:11 0.873517426
12 buf_1_X_017:12 0.873517426
13 buf_1_X_017:13 0.873517426
14 buf_1_X_017:14 0.873517426
15 buf_1_X_017:15 0.873517426
16 buf_1_X_017:16 0.873517426
17 buf_1_X_017:17 0.873517426
18 buf_1_X_017:18 0.873517426
19 buf_1_X_017:19 0.873517426
20 buf_1_X_017:20 0.873517426
21 buf_1_X_017:21 0.873517426
22 buf_1_X_017:22 0.873517426
23 buf_1_X_017:23 0.873517426
24 buf_1_X_017:24 0.873517426
25 buf_1_X_017:25 0.873517426
26 buf_1_X_017:26 0.873517426
27 buf_1_X_017:27 0.436758713
28 buf_1_X_017:28 0.873517426
29 buf_1_X_017:29 0.873517426
30 buf_1_X_017:30 0.873517426
31 buf_1_X_017:31 0.873517426
32 buf_1_X_017:32 0.873517426
33 buf_1_X_017:33 0.873517426
34 buf_1_X_017:34 0.873517426
35 buf_1_X_017:35 0.873517426
36 buf_1_X_017:36 0.873517426
37 buf_1_X_017:37 0.873517426
38 buf_1_X_017:38 0.873517426
39 buf_1_X_017:39 0.873517426
40 buf_1_X_017:40 0.873517426
41 buf_1_X_017:41 0.873517426
42 buf_1_X_017:42 0.873517426
43 buf_1_X_017:43 0.873517426
44 buf_1_X_017:44 0.873517426
45 buf_1_X_017:45 0.873517426
46 buf_1_X_017:46 0.873517426
47 buf_1_X_017:47 0.873517426
48 buf_1_X_017:48 0.873517426
49 buf_1_X_017:49 0.873517426
50 buf_1_X_017:50 0.873517426
51 buf_1_X_017:51 0.873517426
52 buf_1_X_017:52 0.873517426
53 buf_1_X_017:53 0.436758713
54 buf_1_X_017:54 0.873517426
55 buf_1_X_017:55 0.873517426
56 buf_1_X_017:56 0.873517426
57 buf_1_X_017:57 0.873517426
58 buf_1_X_017:58 0.873517426
59 buf_1_X_017:59 0.873517426
60 buf_1_X_017:60 0.873517426
61 buf_1_X_017:61 0.873517426
62 buf_1_X_017:62 0.873517426
63 buf_1_X_017:63 0.873517426
64 buf_1_X_017:64 0.873517426
65 buf_1_X_017:65 0.873517426
66 buf_1_X_017:66 0.873517426
67 buf_1_X_017:67 0.873517426
68 buf_1_X_017:68 0.873517426
69 buf_1_X_017:69 0.873517426
70 buf_1_X_017:70 0.873517426
71 buf_1_X_017:71 0.873517426
72 buf_1_X_017:72 0.873517426
73 buf_1_X_017:73 0.873517426
74 buf_1_X_017:74 0.873517426
75 buf_1_X_017:75 0.873517426
76 buf_1_X_017:76 0.873517426
77 buf_1_X_017:77 0.873517426
78 buf_1_X_017:78 0.873517426
79 buf_1_X_017:79 0.436758713
80 buf_1_X_017:80 0.873517426
81 buf_1_X_017:81 0.873517426
82 buf_1_X_017:82 0.873517426
83 buf_1_X_017:83 0.873517426
84 buf_1_X_017:84 0.873517426
85 buf_1_X_017:85 0.873517426
86 buf_1_X_017:86 0.873517426
87 buf_1_X_017:87 0.873517426
88 buf_1_X_017:88 0.873517426
89 buf_1_X_017:89 0.873517426
90 buf_1_X_017:90 0.873517426
91 buf_1_X_017:91 0.873517426
92 buf_1_X_017:92 0.873517426
93 buf_1_X_017:93 0.873517426
94 buf_1_X_017:94 0.873517426
95 buf_1_X_017:95 0.873517426
96 buf_1_X_017:96 0.873517426
97 buf_1_X_017:97 0.873517426
98 buf_1_X_017:98 0.873517426
99 buf_1_X_017:99 0.873517426
100 buf_1_X_017:100 0.873517426
101 buf_1_X_017:101 0.873517426
102 buf_1_X_017:102 0.873517426
103 buf_1_X_017:103 0.873517426
104 buf_1_X_017:104 0.873517426
105 buf_1_X_017:105 0.436758713
*RES
1 u0:X buf_1_X_017:1 0
2 buf_1_X_017:1 buf_1_X_017:2 750.107575
3 buf_1_X_017:2 buf_1_X_017:3 750.107575
4 buf_1_X_017:3 buf_1_X_017:4 750.107575
5 buf_1_X_017:4 buf_1_X_017:5 750.107575
6 buf_1_X_017:5 buf_1_X_017:6 750.107575
7 buf_1_X_017:6 buf_1_X_017:7 750.107575
8 buf_1_X_017:7 buf_1_X_017:8 750.107575
9 buf_1_X_017:8 buf_1_X_017:9 750.107575
10 buf_1_X_017:9 buf_1_X_017:10 750.107575
11 buf_1_X_017:10 buf_1_X_017:11 750.107575
12 buf_1_X_017:11 buf_1_X_017:12 750.107575
13 buf_1_X_017:12 buf_1_X_017:13 750.107575
14 buf_1_X_017:13 buf_1_X_017:14 750.107575
15 buf_1_X_017:14 buf_1_X_017:15 750.107575
16 buf_1_X_017:15 buf_1_X_017:16 750.107575
17 buf_1_X_017:16 buf_1_X_017:17 750.107575
18 buf_1_X_017:17 buf_1_X_017:18 750.107575
19 buf_1_X_017:18 buf_1_X_017:19 750.107575
20 buf_1_X_017:19 buf_1_X_017:20 750.107575
21 buf_1_X_017:20 buf_1_X_017:21 750.107575
22 buf_1_X_017:21 buf_1_X_017:22 750.107575
23 buf_1_X_017:22 buf_1_X_017:23 750.107575
24 buf_1_X_017:23 buf_1_X_017:24 750.107575
25 buf_1_X_017:24 buf_1_X_017:25 750.107575
26 buf_1_X_017:25 buf_1_X_017:26 750.107575
27 buf_1_X_017:26 buf_1_X_017:27 750.107575
28 buf_1_X_017:27 u1:A 0
29 buf_1_X_017:1 buf_1_X_017:28 750.107575
30 buf_1_X_017:28 buf_1_X_017:29 750.107575
31 buf_1_X_017:29 buf_1_X_017:30 750.107575
32 buf_1_X_017:30 buf_1_X_017:31 750.107575
33 buf_1_X_017:31 buf_1_X_017:32 750.107575
34 buf_1_X_017:32 buf_1_X_017:33 750.107575
35 buf_1_X_017:33 buf_1_X_017:34 750.107575
36 buf_1_X_017:34 buf_1_X_017:35 750.107575
37 buf_1_X_017:35 buf_1_X_017:36 750.107575
38 buf_1_X_017:36 buf_1_X_017:37 750.107575
39 buf_1_X_017:37 buf_1_X_017:38 750.107575
40 buf_1_X_017:38 buf_1_X_017:39 750.107575
41 buf_1_X_017:39 buf_1_X_017:40 750.107575
42 buf_1_X_017:40 buf_1_X_017:41 750.107575
43 buf_1_X_017:41 buf_1_X_017:42 750.107575
44 buf_1_X_017:42 buf_1_X_017:43 750.107575
45 buf_1_X_017:43 buf_1_X_017:44 750.107575
46 buf_1_X_017:44 buf_1_X_017:45 750.107575
47 buf_1_X_017:45 buf_1_X_017:46 750.107575
48 buf_1_X_017:46 buf_1_X_017:47 750.107575
49 buf_1_X_017:47 buf_1_X_017:48 750.107575
50 buf_1_X_017:48 buf_1_X_017:49 750.107575
51 buf_1_X_017:49 buf_1_X_017:50 750.107575
52 buf_1_X_017:50 buf_1_X_017:51 750.107575
53 buf_1_X_017:51 buf_1_X_017:52 750.107575
54 buf_1_X_017:52 buf_1_X_017:53 750.107575
55 buf_1_X_017:53 u2:A 0
56 buf_1_X_017:1 buf_1_X_017:54 750.107575
57 buf_1_X_017:54 buf_1_X_017:55 750.107575
58 buf_1_X_017:55 buf_1_X_017:56 750.107575
59 buf_1_X_017:56 buf_1_X_017:57 750.107575
60 buf_1_X_017:57 buf_1_X_017:58 750.107575
61 buf_1_X_017:58 buf_1_X_017:59 750.107575
62 buf_1_X_017:59 buf_1_X_017:60 750.107575
63 buf_1_X_017:60 buf_1_X_017:61 750.107575
64 buf_1_X_017:61 buf_1_X_017:62 750.107575
65 buf_1_X_017:62 buf_1_X_017:63 750.107575
66 buf_1_X_017:63 buf_1_X_017:64 750.107575
67 buf_1_X_017:64 buf_1_X_017:65 750.107575
68 buf_1_X_017:65 buf_1_X_017:66 750.107575
69 buf_1_X_017:66 buf_1_X_017:67 750.107575
70 buf_1_X_017:67 buf_1_X_017:68 750.107575
71 buf_1_X_017:68 buf_1_X_017:69 750.107575
72 buf_1_X_017:69 buf_1_X_017:70 750.107575
73 buf_1_X_017:70 buf_1_X_017:71 750.107575
74 buf_1_X_017:71 buf_1_X_017:72 750.107575
75 buf_1_X_017:72 buf_1_X_017:73 750.107575
76 buf_1_X_017:73 buf_1_X_017:74 750.107575
77 buf_1_X_017:74 buf_1_X_017:75 750.107575
78 buf_1_X_017:75 buf_1_X_017:76 750.107575
79 buf_1_X_017:76 buf_1_X_017:77 750.107575
80 buf_1_X_017:77 buf_1_X_017:78 750.107575
81 buf_1_X_017:78 buf_1_X_017:79 750.107575
82 buf_1_X_017:79 u3:A 0
83 buf_1_X_017:1 buf_1_X_017:80 750.107575
84 buf_1_X_017:80 buf_1_X_017:81 750.107575
85 buf_1_X_017:81 buf_1_X_017:82 750.107575
86 buf_1_X_017:82 buf_1_X_017:83 750.107575
87 buf_1_X_017:83 buf_1_X_017:84 750.107575
88 buf_1_X_017:84 buf_1_X_017:85 750.107575
89 buf_1_X_017:85 buf_1_X_017:86 750.107575
90 buf_1_X_017:86 buf_1_X_017:87 750.107575
91 buf_1_X_017:87 buf_1_X_017:88 750.107575
92 buf_1_X_017:88 buf_1_X_017:89 750.107575
93 buf_1_X_017:89 buf_1_X_017:90 750.107575
94 buf_1_X_017:90 buf_1_X_017:91 750.107575
95 buf_1_X_017:91 buf_1_X_017:92 750.107575
96 buf_1_X_017:92 buf_1_X_017:93 750.107575
97 buf_1_X_017:93 buf_1_X_017:94 750.107575
98 buf_1_X_017:94 buf_1_X_017:95 750.107575
99 buf_1_X_017:95 buf_1_X_017:96 750.107575
100 buf_1_X_017:96 buf_1_X_017:97 750.107575
101 buf_1_X_017:97 buf_1_X_017:98 750.107575
102 buf_1_X_017:98 buf_1_X_017:99 750.107575
103 buf_1_X_017:99 buf_1_X_017:100 750.107575
104 buf_1_X_017:100 buf_1_X_017:101 750.107575
105 buf_1_X_017:101 buf_1_X_017:102 750.107575
106 buf_1_X_017:102 buf_1_X_017:103 750.107575
107 buf_1_X_017:103 buf_1_X_017:104 750.107575
108 buf_1_X_017:104 buf_1_X_017:105 750.107575
109 buf_1_X_017:105 u4:B 0
*END
