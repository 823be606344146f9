// Written by abceff nets -seed 1
// Case net buf_1_X_010: buf_1 X driving a htree of fanout 8 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "buf_1_X_010"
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

*D_NET buf_1_X_010 71.1435349
*CONN
*I u0:X O *D sky130_fd_sc_hd__buf_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*I u3:B I *D sky130_fd_sc_hd__xnor2_1
*I u4:A I *D sky130_fd_sc_hd__xnor2_1
*I u5:B I *D sky130_fd_sc_hd__nand2_1
*I u6:A I *D sky130_fd_sc_hd__nand2_1
*I u7:B I *D sky130_fd_sc_hd__xnor2_1
*I u8:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 buf_1_X_010:1 0.423473422
2 buf_1_X_010:2 0.846946844
3 buf_1_X_010:3 0.846946844
4 buf_1_X_010:4 0.846946844
5 buf_1_X_010:5 0.846946844
6 buf_1_X_010:6 0.846946844
7 buf_1_X_010:7 0.846946844
8 buf_1_X_010:8 0.846946844
9 buf_1_X_010:9 0.846946844
10 buf_1_X_010:10 0.846946844
11 buf_1_X_010:11 0.846946844
12 buf_1_X_010:12 0.846946844
13 buf_1_X_010:13 0.846946844
14 buf_1_X_010:14 0.846946844
15 buf_1_X_010:15 1.27042027
16 buf_1_X_010:16 0.846946844
17 buf_1_X_010:17 0.846946844
18 buf_1_X_010:18 0.846946844
19 buf_1_X_010:19 0.846946844
20 buf_1_X_010:20 0.846946844
21 buf_1_X_010:21 0.846946844
22 buf_1_X_010:22 1.27042027
23 buf_1_X_010:23 0.846946844
24 buf_1_X_010:24 0.846946844
25 buf_1_X_010:25 0.846946844
26 buf_1_X_010:26 0.846946844
27 buf_1_X_010:27 0.846946844
28 buf_1_X_010:28 0.846946844
29 buf_1_X_010:29 1.16455191
30 buf_1_X_010:30 0.741078489
31 buf_1_X_010:31 0.741078489
32 buf_1_X_010:32 0.741078489
33 buf_1_X_010:33 0.370539244
34 buf_1_X_010:34 0.741078489
35 buf_1_X_010:35 0.741078489
36 buf_1_X_010:36 0.741078489
37 buf_1_X_010:37 0.370539244
38 buf_1_X_010:38 0.846946844
39 buf_1_X_010:39 0.846946844
40 buf_1_X_010:40 0.846946844
41 buf_1_X_010:41 0.846946844
42 buf_1_X_010:42 0.846946844
43 buf_1_X_010:43 0.846946844
44 buf_1_X_010:44 1.16455191
45 buf_1_X_010:45 0.741078489
46 buf_1_X_010:46 0.741078489
47 buf_1_X_010:47 0.741078489
48 buf_1_X_010:48 0.370539244
49 buf_1_X_010:49 0.741078489
50 buf_1_X_010:50 0.741078489
51 buf_1_X_010:51 0.741078489
52 buf_1_X_010:52 0.370539244
53 buf_1_X_010:53 0.846946844
54 buf_1_X_010:54 0.846946844
55 buf_1_X_010:55 0.846946844
56 buf_1_X_010:56 0.846946844
57 buf_1_X_010:57 0.846946844
58 buf_1_X_010:58 0.846946844
59 buf_1_X_010:59 1.27042027
60 buf_1_X_010:60 0.846946844
61 buf_1_X_010:61 0.846946844
62 buf_1_X_010:62 0.846946844
63 buf_1_X_010:63 0.846946844
64 buf_1_X_010:64 0.846946844
65 buf_1_X_010:65 0.846946844
66 buf_1_X_010:66 1.16455191
67 buf_1_X_010:67 0.741078489
68 buf_1_X_010:68 0.741078489
69 buf_1_X_010:69 0.741078489
70 buf_1_X_010:70 0.370539244
71 buf_1_X_010:71 0.741078489
72 buf_1_X_010:72 0.741078489
73 buf_1_X_010:73 0.741078489
74 buf_1_X_010:74 0.370539244
75 buf_1_X_010:75 0.846946844
76 buf_1_X_010:76 0.846946844
77 buf_1_X_010:77 0.846946844
78 buf_1_X_010:78 0.846946844
79 buf_1_X_010:79 0.846946844
80 buf_1_X_010:80 0.846946844
81 buf_1_X_010:81 1.16455191
82 buf_1_X_010:82 0.741078489
83 buf_1_X_010:83 0.741078489
84 buf_1_X_010:84 0.741078489
85 buf_1_X_010:85 0.370539244
86 buf_1_X_010:86 0.741078489
87 buf_1_X_010:87 0.741078489
88 buf_1_X_010:88 0.741078489
89 buf_1_X_010:89 0.370539244
*RES
1 u0:X buf_1_X_010:1 0
2 buf_1_X_010:1 buf_1_X_010:2 727.290864
3 buf_1_X_010:2 buf_1_X_010:3 727.290864
4 buf_1_X_010:3 buf_1_X_010:4 727.290864
5 buf_1_X_010:4 buf_1_X_010:5 727.290864
6 buf_1_X_010:5 buf_1_X_010:6 727.290864
7 buf_1_X_010:6 buf_1_X_010:7 727.290864
8 buf_1_X_010:7 buf_1_X_010:8 727.290864
9 buf_1_X_010:8 buf_1_X_010:9 727.290864
10 buf_1_X_010:9 buf_1_X_010:10 727.290864
11 buf_1_X_010:10 buf_1_X_010:11 727.290864
12 buf_1_X_010:11 buf_1_X_010:12 727.290864
13 buf_1_X_010:12 buf_1_X_010:13 727.290864
14 buf_1_X_010:13 buf_1_X_010:14 727.290864
15 buf_1_X_010:14 buf_1_X_010:15 727.290864
16 buf_1_X_010:15 buf_1_X_010:16 727.290864
17 buf_1_X_010:16 buf_1_X_010:17 727.290864
18 buf_1_X_010:17 buf_1_X_010:18 727.290864
19 buf_1_X_010:18 buf_1_X_010:19 727.290864
20 buf_1_X_010:19 buf_1_X_010:20 727.290864
21 buf_1_X_010:20 buf_1_X_010:21 727.290864
22 buf_1_X_010:21 buf_1_X_010:22 727.290864
23 buf_1_X_010:22 buf_1_X_010:23 727.290864
24 buf_1_X_010:23 buf_1_X_010:24 727.290864
25 buf_1_X_010:24 buf_1_X_010:25 727.290864
26 buf_1_X_010:25 buf_1_X_010:26 727.290864
27 buf_1_X_010:26 buf_1_X_010:27 727.290864
28 buf_1_X_010:27 buf_1_X_010:28 727.290864
29 buf_1_X_010:28 buf_1_X_010:29 727.290864
30 buf_1_X_010:29 buf_1_X_010:30 636.379506
31 buf_1_X_010:30 buf_1_X_010:31 636.379506
32 buf_1_X_010:31 buf_1_X_010:32 636.379506
33 buf_1_X_010:32 buf_1_X_010:33 636.379506
34 buf_1_X_010:33 u1:A 0
35 buf_1_X_010:29 buf_1_X_010:34 636.379506
36 buf_1_X_010:34 buf_1_X_010:35 636.379506
37 buf_1_X_010:35 buf_1_X_010:36 636.379506
38 buf_1_X_010:36 buf_1_X_010:37 636.379506
39 buf_1_X_010:37 u2:A 0
40 buf_1_X_010:22 buf_1_X_010:38 727.290864
41 buf_1_X_010:38 buf_1_X_010:39 727.290864
42 buf_1_X_010:39 buf_1_X_010:40 727.290864
43 buf_1_X_010:40 buf_1_X_010:41 727.290864
44 buf_1_X_010:41 buf_1_X_010:42 727.290864
45 buf_1_X_010:42 buf_1_X_010:43 727.290864
46 buf_1_X_010:43 buf_1_X_010:44 727.290864
47 buf_1_X_010:44 buf_1_X_010:45 636.379506
48 buf_1_X_010:45 buf_1_X_010:46 636.379506
49 buf_1_X_010:46 buf_1_X_010:47 636.379506
50 buf_1_X_010:47 buf_1_X_010:48 636.379506
51 buf_1_X_010:48 u3:B 0
52 buf_1_X_010:44 buf_1_X_010:49 636.379506
53 buf_1_X_010:49 buf_1_X_010:50 636.379506
54 buf_1_X_010:50 buf_1_X_010:51 636.379506
55 buf_1_X_010:51 buf_1_X_010:52 636.379506
56 buf_1_X_010:52 u4:A 0
57 buf_1_X_010:15 buf_1_X_010:53 727.290864
58 buf_1_X_010:53 buf_1_X_010:54 727.290864
59 buf_1_X_010:54 buf_1_X_010:55 727.290864
60 buf_1_X_010:55 buf_1_X_010:56 727.290864
61 buf_1_X_010:56 buf_1_X_010:57 727.290864
62 buf_1_X_010:57 buf_1_X_010:58 727.290864
63 buf_1_X_010:58 buf_1_X_010:59 727.290864
64 buf_1_X_010:59 buf_1_X_010:60 727.290864
65 buf_1_X_010:60 buf_1_X_010:61 727.290864
66 buf_1_X_010:61 buf_1_X_010:62 727.290864
67 buf_1_X_010:62 buf_1_X_010:63 727.290864
68 buf_1_X_010:63 buf_1_X_010:64 727.290864
69 buf_1_X_010:64 buf_1_X_010:65 727.290864
70 buf_1_X_010:65 buf_1_X_010:66 727.290864
71 buf_1_X_010:66 buf_1_X_010:67 636.379506
72 buf_1_X_010:67 buf_1_X_010:68 636.379506
73 buf_1_X_010:68 buf_1_X_010:69 636.379506
74 buf_1_X_010:69 buf_1_X_010:70 636.379506
75 buf_1_X_010:70 u5:B 0
76 buf_1_X_010:66 buf_1_X_010:71 636.379506
77 buf_1_X_010:71 buf_1_X_010:72 636.379506
78 buf_1_X_010:72 buf_1_X_010:73 636.379506
79 buf_1_X_010:73 buf_1_X_010:74 636.379506
80 buf_1_X_010:74 u6:A 0
81 buf_1_X_010:59 buf_1_X_010:75 727.290864
82 buf_1_X_010:75 buf_1_X_010:76 727.290864
83 buf_1_X_010:76 buf_1_X_010:77 727.290864
84 buf_1_X_010:77 buf_1_X_010:78 727.290864
85 buf_1_X_010:78 buf_1_X_010:79 727.290864
86 buf_1_X_010:79 buf_1_X_010:80 727.290864
87 buf_1_X_010:80 buf_1_X_010:81 727.290864
88 buf_1_X_010:81 buf_1_X_010:82 636.379506
89 buf_1_X_010:82 buf_1_X_010:83 636.379506
90 buf_1_X_010:83 buf_1_X_010:84 636.379506
91 buf_1_X_010:84 buf_1_X_010:85 636.379506
92 buf_1_X_010:85 u7:B 0
93 buf_1_X_010:81 buf_1_X_010:86 636.379506
94 buf_1_X_010:86 buf_1_X_010:87 636.379506
95 buf_1_X_010:87 buf_1_X_010:88 636.379506
96 buf_1_X_010:88 buf_1_X_010:89 636.379506
97 buf_1_X_010:89 u8:B 0
*END
