// Written by abceff nets -seed 1
// Case net buf_1_X_005: buf_1 X driving a star of fanout 4 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "buf_1_X_005"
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

*D_NET buf_1_X_005 80.2015642
*CONN
*I u0:X O *D sky130_fd_sc_hd__buf_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*I u3:A I *D sky130_fd_sc_hd__nand2_1
*I u4:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 buf_1_X_005:1 1.74351227
2 buf_1_X_005:2 0.871756133
3 buf_1_X_005:3 0.871756133
4 buf_1_X_005:4 0.871756133
5 buf_1_X_005:5 0.871756133
6 buf_1_X_005:6 0.871756133
7 buf_1_X_005:7 0.871756133
8 buf_1_X_005:8 0.871756133
9 buf_1_X_005:9 0.871756133
10 buf_1_X_005:10 0.871756133
11 buf_1_X_005:11 0.871756133
12 buf_1_X_005:12 0.871756133
13 buf_1_X_005:13 0.871756133
14 buf_1_X_005:14 0.871756133
15 buf_1_X_005:15 0.871756133
16 buf_1_X_005:16 0.871756133
17 buf_1_X_005:17 0.871756133
18 buf_1_X_005:18 0.871756133
19 buf_1_X_005:19 0.871756133
20 buf_1_X_005:20 0.871756133
21 buf_1_X_005:21 0.871756133
22 buf_1_X_005:22 0.871756133
23 buf_1_X_005:23 0.871756133
24 buf_1_X_005:24 0.435878066
25 buf_1_X_005:25 0.871756133
26 buf_1_X_005:26 0.871756133
27 buf_1_X_005:27 0.871756133
28 buf_1_X_005:28 0.871756133
29 buf_1_X_005:29 0.871756133
30 buf_1_X_005:30 0.871756133
31 buf_1_X_005:31 0.871756133
32 buf_1_X_005:32 0.871756133
33 buf_1_X_005:33 0.871756133
34 buf_1_X_005:34 0.871756133
35 buf_1_X_005:35 0.871756133
36 buf_1_X_005:36 0.871756133
37 buf_1_X_005:37 0.871756133
38 buf_1_X_005:38 0.871756133
39 buf_1_X_005:39 0.871756133
40 buf_1_X_005:40 0.871756133
41 buf_1_X_005:41 0.871756133
42 buf_1_X_005:42 0.871756133
43 buf_1_X_005:43 0.871756133
44 buf_1_X_005:44 0.871756133
45 buf_1_X_005:45 0.871756133
46 buf_1_X_005:46 0.871756133
47 buf_1_X_005:47 0.435878066
48 buf_1_X_005:48 0.871756133
49 buf_1_X_005:49 0.871756133
50 buf_1_X_005:50 0.871756133
51 buf_1_X_005:51 0.871756133
52 buf_1_X_005:52 0.871756133
53 buf_1_X_005:53 0.871756133
54 buf_1_X_005:54 0.871756133
55 buf_1_X_005:55 0.871756133
56 buf_1_X_005:56 0.871756133
57 buf_1_X_005:57 0.871756133
58 buf_1_X_005:58 0.871756133
59 buf_1_X_005:59 0.871756133
60 buf_1_X_005:60 0.871756133
61 buf_1_X_005:61 0.871756133
62 buf_1_X_005:62 0.871756133
63 buf_1_X_005:63 0.871756133
64 buf_1_X_005:64 0.871756133
65 buf_1_X_005:65 0.871756133
66 buf_1_X_005:66 0.871756133
67 buf_1_X_005:67 0.871756133
68 buf_1_X_005:68 0.871756133
69 buf_1_X_005:69 0.871756133
70 buf_1_X_005:70 0.435878066
71 buf_1_X_005:71 0.871756133
72 buf_1_X_005:72 0.871756133
73 buf_1_X_005:73 0.871756133
74 buf_1_X_005:74 0.871756133
75 buf_1_X_005:75 0.871756133
76 buf_1_X_005:76 0.871756133
77 buf_1_X_005:77 0.871756133
78 buf_1_X_005:78 0.871756133
79 buf_1_X_005:79 0.871756133
80 buf_1_X_005:80 0.871756133
81 buf_1_X_005:81 0.871756133
82 buf_1_X_005:82 0.871756133
83 buf_1_X_005:83 0.871756133
84 buf_1_X_005:84 0.871756133
85 buf_1_X_005:85 0.871756133
86 buf_1_X_005:86 0.871756133
87 buf_1_X_005:87 0.871756133
88 buf_1_X_005:88 0.871756133
89 buf_1_X_005:89 0.871756133
90 buf_1_X_005:90 0.871756133
91 buf_1_X_005:91 0.871756133
92 buf_1_X_005:92 0.871756133
93 buf_1_X_005:93 0.435878066
*RES
1 u0:X buf_1_X_005:1 0
2 buf_1_X_005:1 buf_1_X_005:2 748.595116
3 buf_1_X_005:2 buf_1_X_005:3 748.595116
4 buf_1_X_005:3 buf_1_X_005:4 748.595116
5 buf_1_X_005:4 buf_1_X_005:5 748.595116
6 buf_1_X_005:5 buf_1_X_005:6 748.595116
7 buf_1_X_005:6 buf_1_X_005:7 748.595116
8 buf_1_X_005:7 buf_1_X_005:8 748.595116
9 buf_1_X_005:8 buf_1_X_005:9 748.595116
10 buf_1_X_005:9 buf_1_X_005:10 748.595116
11 buf_1_X_005:10 buf_1_X_005:11 748.595116
12 buf_1_X_005:11 buf_1_X_005:12 748.595116
13 buf_1_X_005:12 buf_1_X_005:13 748.595116
14 buf_1_X_005:13 buf_1_X_005:14 748.595116
15 buf_1_X_005:14 buf_1_X_005:15 748.595116
16 buf_1_X_005:15 buf_1_X_005:16 748.595116
17 buf_1_X_005:16 buf_1_X_005:17 748.595116
18 buf_1_X_005:17 buf_1_X_005:18 748.595116
19 buf_1_X_005:18 buf_1_X_005:19 748.595116
20 buf_1_X_005:19 buf_1_X_005:20 748.595116
21 buf_1_X_005:20 buf_1_X_005:21 748.595116
22 buf_1_X_005:21 buf_1_X_005:22 748.595116
23 buf_1_X_005:22 buf_1_X_005:23 748.595116
24 buf_1_X_005:23 buf_1_X_005:24 748.595116
25 buf_1_X_005:24 u1:B 0
26 buf_1_X_005:1 buf_1_X_005:25 748.595116
27 buf_1_X_005:25 buf_1_X_005:26 748.595116
28 buf_1_X_005:26 buf_1_X_005:27 748.595116
29 buf_1_X_005:27 buf_1_X_005:28 748.595116
30 buf_1_X_005:28 buf_1_X_005:29 748.595116
31 buf_1_X_005:29 buf_1_X_005:30 748.595116
32 buf_1_X_005:30 buf_1_X_005:31 748.595116
33 buf_1_X_005:31 buf_1_X_005:32 748.595116
34 buf_1_X_005:32 buf_1_X_005:33 748.595116
35 buf_1_X_005:33 buf_1_X_005:34 748.595116
36 buf_1_X_005:34 buf_1_X_005:35 748.595116
37 buf_1_X_005:35 buf_1_X_005:36 748.595116
38 buf_1_X_005:36 buf_1_X_005:37 748.595116
39 buf_1_X_005:37 buf_1_X_005:38 748.595116
40 buf_1_X_005:38 buf_1_X_005:39 748.595116
41 buf_1_X_005:39 buf_1_X_005:40 748.595116
42 buf_1_X_005:40 buf_1_X_005:41 748.595116
43 buf_1_X_005:41 buf_1_X_005:42 748.595116
44 buf_1_X_005:42 buf_1_X_005:43 748.595116
45 buf_1_X_005:43 buf_1_X_005:44 748.595116
46 buf_1_X_005:44 buf_1_X_005:45 748.595116
47 buf_1_X_005:45 buf_1_X_005:46 748.595116
48 buf_1_X_005:46 buf_1_X_005:47 748.595116
49 buf_1_X_005:47 u2:A 0
50 buf_1_X_005:1 buf_1_X_005:48 748.595116
51 buf_1_X_005:48 buf_1_X_005:49 748.595116
52 buf_1_X_005:49 buf_1_X_005:50 748.595116
53 buf_1_X_005:50 buf_1_X_005:51 748.595116
54 buf_1_X_005:51 buf_1_X_005:52 748.595116
55 buf_1_X_005:52 buf_1_X_005:53 748.595116
56 buf_1_X_005:53 buf_1_X_005:54 748.595116
57 buf_1_X_005:54 buf_1_X_005:55 748.595116
58 buf_1_X_005:55 buf_1_X_005:56 748.595116
59 buf_1_X_005:56 buf_1_X_005:57 748.595116
60 buf_1_X_005:57 buf_1_X_005:58 748.595116
61 buf_1_X_005:58 buf_1_X_005:59 748.595116
62 buf_1_X_005:59 buf_1_X_005:60 748.595116
63 buf_1_X_005:60 buf_1_X_005:61 748.595116
64 buf_1_X_005:61 buf_1_X_005:62 748.595116
65 buf_1_X_005:62 buf_1_X_005:63 748.595116
66 buf_1_X_005:63 buf_1_X_005:64 748.595116
67 buf_1_X_005:64 buf_1_X_005:65 748.595116
68 buf_1_X_005:65 buf_1_X_005:66 748.595116
69 buf_1_X_005:66 buf_1_X_005:67 748.595116
70 buf_1_X_005:67 buf_1_X_005:68 748.595116
71 buf_1_X_005:68 buf_1_X_005:69 748.595116
72 buf_1_X_005:69 buf_1_X_005:70 748.595116
73 buf_1_X_005:70 u3:A 0
74 buf_1_X_005:1 buf_1_X_005:71 748.595116
75 buf_1_X_005:71 buf_1_X_005:72 748.595116
76 buf_1_X_005:72 buf_1_X_005:73 748.595116
77 buf_1_X_005:73 buf_1_X_005:74 748.595116
78 buf_1_X_005:74 buf_1_X_005:75 748.595116
79 buf_1_X_005:75 buf_1_X_005:76 748.595116
80 buf_1_X_005:76 buf_1_X_005:77 748.595116
81 buf_1_X_005:77 buf_1_X_005:78 748.595116
82 buf_1_X_005:78 buf_1_X_005:79 748.595116
83 buf_1_X_005:79 buf_1_X_005:80 748.595116
84 buf_1_X_005:80 buf_1_X_005:81 748.595116
85 buf_1_X_005:81 buf_1_X_005:82 748.595116
86 buf_1_X_005:82 buf_1_X_005:83 748.595116
87 buf_1_X_005:83 buf_1_X_005:84 748.595116
88 buf_1_X_005:84 buf_1_X_005:85 748.595116
89 buf_1_X_005:85 buf_1_X_005:86 748.595116
90 buf_1_X_005:86 buf_1_X_005:87 748.595116
91 buf_1_X_005:87 buf_1_X_005:88 748.595116
92 buf_1_X_005:88 buf_1_X_005:89 748.595116
93 buf_1_X_005:89 buf_1_X_005:90 748.595116
94 buf_1_X_005:90 buf_1_X_005:91 748.595116
95 buf_1_X_005:91 buf_1_X_005:92 748.595116
96 buf_1_X_005:92 buf_1_X_005:93 748.595116
97 buf_1_X_005:93 u4:B 0
*END
