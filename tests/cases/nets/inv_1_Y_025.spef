// Written by abceff nets -seed 1
// Case net inv_1_Y_025: inv_1 Y driving a comb of fanout 16 in met2
*SPEF "IEEE 1481-1998"
*DESIGN "inv_1_Y_025"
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

*D_NET inv_1_Y_025 57.2856286
*CONN
*I u0:Y O *D sky130_fd_sc_hd__inv_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*I u3:B I *D sky130_fd_sc_hd__xnor2_1
*I u4:B I *D sky130_fd_sc_hd__xnor2_1
*I u5:C I *D sky130_fd_sc_hd__nand3_1
*I u6:A I *D sky130_fd_sc_hd__nand2_1
*I u7:B I *D sky130_fd_sc_hd__xnor2_1
*I u8:B I *D sky130_fd_sc_hd__nand2_1
*I u9:B I *D sky130_fd_sc_hd__xnor2_1
*I u10:B I *D sky130_fd_sc_hd__nand2_1
*I u11:B I *D sky130_fd_sc_hd__nand2_1
*I u12:A I *D sky130_fd_sc_hd__nand2_1
*I u13:A I *D sky130_fd_sc_hd__nand2_1
*I u14:B I *D sky130_fd_sc_hd__xnor2_1
*I u15:B I *D sky130_fd_sc_hd__xnor2_1
*I u16:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 inv_1_Y_025:1 0.358035179
2 inv_1_Y_025:2 1.07410554
3 inv_1_Y_025:3 0.716070358
4 inv_1_Y_025:4 0.716070358
5 inv_1_Y_025:5 0.716070358
6 inv_1_Y_025:6 0.358035179
7 inv_1_Y_025:7 1.07410554
8 inv_1_Y_025:8 0.716070358
9 inv_1_Y_025:9 0.716070358
10 inv_1_Y_025:10 0.716070358
11 inv_1_Y_025:11 0.358035179
12 inv_1_Y_025:12 1.07410554
13 inv_1_Y_025:13 0.716070358
14 inv_1_Y_025:14 0.716070358
15 inv_1_Y_025:15 0.716070358
16 inv_1_Y_025:16 0.358035179
17 inv_1_Y_025:17 1.07410554
18 inv_1_Y_025:18 0.716070358
19 inv_1_Y_025:19 0.716070358
20 inv_1_Y_025:20 0.716070358
21 inv_1_Y_025:21 0.358035179
22 inv_1_Y_025:22 1.07410554
23 inv_1_Y_025:23 0.716070358
24 inv_1_Y_025:24 0.716070358
25 inv_1_Y_025:25 0.716070358
26 inv_1_Y_025:26 0.358035179
27 inv_1_Y_025:27 1.07410554
28 inv_1_Y_025:28 0.716070358
29 inv_1_Y_025:29 0.716070358
30 inv_1_Y_025:30 0.716070358
31 inv_1_Y_025:31 0.358035179
32 inv_1_Y_025:32 1.07410554
33 inv_1_Y_025:33 0.716070358
34 inv_1_Y_025:34 0.716070358
35 inv_1_Y_025:35 0.716070358
36 inv_1_Y_025:36 0.358035179
37 inv_1_Y_025:37 1.07410554
38 inv_1_Y_025:38 0.716070358
39 inv_1_Y_025:39 0.716070358
40 inv_1_Y_025:40 0.716070358
41 inv_1_Y_025:41 0.358035179
42 inv_1_Y_025:42 1.07410554
43 inv_1_Y_025:43 0.716070358
44 inv_1_Y_025:44 0.716070358
45 inv_1_Y_025:45 0.716070358
46 inv_1_Y_025:46 0.358035179
47 inv_1_Y_025:47 1.07410554
48 inv_1_Y_025:48 0.716070358
49 inv_1_Y_025:49 0.716070358
50 inv_1_Y_025:50 0.716070358
51 inv_1_Y_025:51 0.358035179
52 inv_1_Y_025:52 1.07410554
53 inv_1_Y_025:53 0.716070358
54 inv_1_Y_025:54 0.716070358
55 inv_1_Y_025:55 0.716070358
56 inv_1_Y_025:56 0.358035179
57 inv_1_Y_025:57 1.07410554
58 inv_1_Y_025:58 0.716070358
59 inv_1_Y_025:59 0.716070358
60 inv_1_Y_025:60 0.716070358
61 inv_1_Y_025:61 0.358035179
62 inv_1_Y_025:62 1.07410554
63 inv_1_Y_025:63 0.716070358
64 inv_1_Y_025:64 0.716070358
65 inv_1_Y_025:65 0.716070358
66 inv_1_Y_025:66 0.358035179
67 inv_1_Y_025:67 1.07410554
68 inv_1_Y_025:68 0.716070358
69 inv_1_Y_025:69 0.716070358
70 inv_1_Y_025:70 0.716070358
71 inv_1_Y_025:71 0.358035179
72 inv_1_Y_025:72 1.07410554
73 inv_1_Y_025:73 0.716070358
74 inv_1_Y_025:74 0.716070358
75 inv_1_Y_025:75 0.716070358
76 inv_1_Y_025:76 0.358035179
77 inv_1_Y_025:77 0.716070358
78 inv_1_Y_025:78 0.716070358
79 inv_1_Y_025:79 0.716070358
80 inv_1_Y_025:80 0.716070358
81 inv_1_Y_025:81 0.358035179
*RES
1 u0:Y inv_1_Y_025:1 0
2 inv_1_Y_025:1 inv_1_Y_025:2 8.20836018
3 inv_1_Y_025:2 inv_1_Y_025:3 8.20836018
4 inv_1_Y_025:3 inv_1_Y_025:4 8.20836018
5 inv_1_Y_025:4 inv_1_Y_025:5 8.20836018
6 inv_1_Y_025:5 inv_1_Y_025:6 8.20836018
7 inv_1_Y_025:6 u1:A 0
8 inv_1_Y_025:2 inv_1_Y_025:7 8.20836018
9 inv_1_Y_025:7 inv_1_Y_025:8 8.20836018
10 inv_1_Y_025:8 inv_1_Y_025:9 8.20836018
11 inv_1_Y_025:9 inv_1_Y_025:10 8.20836018
12 inv_1_Y_025:10 inv_1_Y_025:11 8.20836018
13 inv_1_Y_025:11 u2:B 0
14 inv_1_Y_025:7 inv_1_Y_025:12 8.20836018
15 inv_1_Y_025:12 inv_1_Y_025:13 8.20836018
16 inv_1_Y_025:13 inv_1_Y_025:14 8.20836018
17 inv_1_Y_025:14 inv_1_Y_025:15 8.20836018
18 inv_1_Y_025:15 inv_1_Y_025:16 8.20836018
19 inv_1_Y_025:16 u3:B 0
20 inv_1_Y_025:12 inv_1_Y_025:17 8.20836018
21 inv_1_Y_025:17 inv_1_Y_025:18 8.20836018
22 inv_1_Y_025:18 inv_1_Y_025:19 8.20836018
23 inv_1_Y_025:19 inv_1_Y_025:20 8.20836018
24 inv_1_Y_025:20 inv_1_Y_025:21 8.20836018
25 inv_1_Y_025:21 u4:B 0
26 inv_1_Y_025:17 inv_1_Y_025:22 8.20836018
27 inv_1_Y_025:22 inv_1_Y_025:23 8.20836018
28 inv_1_Y_025:23 inv_1_Y_025:24 8.20836018
29 inv_1_Y_025:24 inv_1_Y_025:25 8.20836018
30 inv_1_Y_025:25 inv_1_Y_025:26 8.20836018
31 inv_1_Y_025:26 u5:C 0
32 inv_1_Y_025:22 inv_1_Y_025:27 8.20836018
33 inv_1_Y_025:27 inv_1_Y_025:28 8.20836018
34 inv_1_Y_025:28 inv_1_Y_025:29 8.20836018
35 inv_1_Y_025:29 inv_1_Y_025:30 8.20836018
36 inv_1_Y_025:30 inv_1_Y_025:31 8.20836018
37 inv_1_Y_025:31 u6:A 0
38 inv_1_Y_025:27 inv_1_Y_025:32 8.20836018
39 inv_1_Y_025:32 inv_1_Y_025:33 8.20836018
40 inv_1_Y_025:33 inv_1_Y_025:34 8.20836018
41 inv_1_Y_025:34 inv_1_Y_025:35 8.20836018
42 inv_1_Y_025:35 inv_1_Y_025:36 8.20836018
43 inv_1_Y_025:36 u7:B 0
44 inv_1_Y_025:32 inv_1_Y_025:37 8.20836018
45 inv_1_Y_025:37 inv_1_Y_025:38 8.20836018
46 inv_1_Y_025:38 inv_1_Y_025:39 8.20836018
47 inv_1_Y_025:39 inv_1_Y_025:40 8.20836018
48 inv_1_Y_025:40 inv_1_Y_025:41 8.20836018
49 inv_1_Y_025:41 u8:B 0
50 inv_1_Y_025:37 inv_1_Y_025:42 8.20836018
51 inv_1_Y_025:42 inv_1_Y_025:43 8.20836018
52 inv_1_Y_025:43 inv_1_Y_025:44 8.20836018
53 inv_1_Y_025:44 inv_1_Y_025:45 8.20836018
54 inv_1_Y_025:45 inv_1_Y_025:46 8.20836018
55 inv_1_Y_025:46 u9:B 0
56 inv_1_Y_025:42 inv_1_Y_025:47 8.20836018
57 inv_1_Y_025:47 inv_1_Y_025:48 8.20836018
58 inv_1_Y_025:48 inv_1_Y_025:49 8.20836018
59 inv_1_Y_025:49 inv_1_Y_025:50 8.20836018
60 inv_1_Y_025:50 inv_1_Y_025:51 8.20836018
61 inv_1_Y_025:51 u10:B 0
62 inv_1_Y_025:47 inv_1_Y_025:52 8.20836018
63 inv_1_Y_025:52 inv_1_Y_025:53 8.20836018
64 inv_1_Y_025:53 inv_1_Y_025:54 8.20836018
65 inv_1_Y_025:54 inv_1_Y_025:55 8.20836018
66 inv_1_Y_025:55 inv_1_Y_025:56 8.20836018
67 inv_1_Y_025:56 u11:B 0
68 inv_1_Y_025:52 inv_1_Y_025:57 8.20836018
69 inv_1_Y_025:57 inv_1_Y_025:58 8.20836018
70 inv_1_Y_025:58 inv_1_Y_025:59 8.20836018
71 inv_1_Y_025:59 inv_1_Y_025:60 8.20836018
72 inv_1_Y_025:60 inv_1_Y_025:61 8.20836018
73 inv_1_Y_025:61 u12:A 0
74 inv_1_Y_025:57 inv_1_Y_025:62 8.20836018
75 inv_1_Y_025:62 inv_1_Y_025:63 8.20836018
76 inv_1_Y_025:63 inv_1_Y_025:64 8.20836018
77 inv_1_Y_025:64 inv_1_Y_025:65 8.20836018
78 inv_1_Y_025:65 inv_1_Y_025:66 8.20836018
79 inv_1_Y_025:66 u13:A 0
80 inv_1_Y_025:62 inv_1_Y_025:67 8.20836018
81 inv_1_Y_025:67 inv_1_Y_025:68 8.20836018
82 inv_1_Y_025:68 inv_1_Y_025:69 8.20836018
83 inv_1_Y_025:69 inv_1_Y_025:70 8.20836018
84 inv_1_Y_025:70 inv_1_Y_025:71 8.20836018
85 inv_1_Y_025:71 u14:B 0
86 inv_1_Y_025:67 inv_1_Y_025:72 8.20836018
87 inv_1_Y_025:72 inv_1_Y_025:73 8.20836018
88 inv_1_Y_025:73 inv_1_Y_025:74 8.20836018
89 inv_1_Y_025:74 inv_1_Y_025:75 8.20836018
90 inv_1_Y_025:75 inv_1_Y_025:76 8.20836018
91 inv_1_Y_025:76 u15:B 0
92 inv_1_Y_025:72 inv_1_Y_025:77 8.20836018
93 inv_1_Y_025:77 inv_1_Y_025:78 8.20836018
94 inv_1_Y_025:78 inv_1_Y_025:79 8.20836018
95 inv_1_Y_025:79 inv_1_Y_025:80 8.20836018
96 inv_1_Y_025:80 inv_1_Y_025:81 8.20836018
97 inv_1_Y_025:81 u16:B 0
*END
