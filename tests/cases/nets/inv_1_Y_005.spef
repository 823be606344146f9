// Written by abceff nets -seed 1
// Case net inv_1_Y_005: inv_1 Y driving a comb of fanout 16 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "inv_1_Y_005"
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

*D_NET inv_1_Y_005 57.7380111
*CONN
*I u0:Y O *D sky130_fd_sc_hd__inv_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*I u3:A I *D sky130_fd_sc_hd__nand2_1
*I u4:A I *D sky130_fd_sc_hd__xnor2_1
*I u5:A I *D sky130_fd_sc_hd__nand2_1
*I u6:B I *D sky130_fd_sc_hd__xnor2_1
*I u7:A I *D sky130_fd_sc_hd__xnor2_1
*I u8:B I *D sky130_fd_sc_hd__xnor2_1
*I u9:A I *D sky130_fd_sc_hd__nand2_1
*I u10:B I *D sky130_fd_sc_hd__nand2_1
*I u11:B I *D sky130_fd_sc_hd__xnor2_1
*I u12:B I *D sky130_fd_sc_hd__xnor2_1
*I u13:B I *D sky130_fd_sc_hd__nand2_1
*I u14:B I *D sky130_fd_sc_hd__xnor2_1
*I u15:B I *D sky130_fd_sc_hd__xnor2_1
*I u16:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 inv_1_Y_005:1 0.360862569
2 inv_1_Y_005:2 1.08258771
3 inv_1_Y_005:3 0.721725138
4 inv_1_Y_005:4 0.721725138
5 inv_1_Y_005:5 0.721725138
6 inv_1_Y_005:6 0.360862569
7 inv_1_Y_005:7 1.08258771
8 inv_1_Y_005:8 0.721725138
9 inv_1_Y_005:9 0.721725138
10 inv_1_Y_005:10 0.721725138
11 inv_1_Y_005:11 0.360862569
12 inv_1_Y_005:12 1.08258771
13 inv_1_Y_005:13 0.721725138
14 inv_1_Y_005:14 0.721725138
15 inv_1_Y_005:15 0.721725138
16 inv_1_Y_005:16 0.360862569
17 inv_1_Y_005:17 1.08258771
18 inv_1_Y_005:18 0.721725138
19 inv_1_Y_005:19 0.721725138
20 inv_1_Y_005:20 0.721725138
21 inv_1_Y_005:21 0.360862569
22 inv_1_Y_005:22 1.08258771
23 inv_1_Y_005:23 0.721725138
24 inv_1_Y_005:24 0.721725138
25 inv_1_Y_005:25 0.721725138
26 inv_1_Y_005:26 0.360862569
27 inv_1_Y_005:27 1.08258771
28 inv_1_Y_005:28 0.721725138
29 inv_1_Y_005:29 0.721725138
30 inv_1_Y_005:30 0.721725138
31 inv_1_Y_005:31 0.360862569
32 inv_1_Y_005:32 1.08258771
33 inv_1_Y_005:33 0.721725138
34 inv_1_Y_005:34 0.721725138
35 inv_1_Y_005:35 0.721725138
36 inv_1_Y_005:36 0.360862569
37 inv_1_Y_005:37 1.08258771
38 inv_1_Y_005:38 0.721725138
39 inv_1_Y_005:39 0.721725138
40 inv_1_Y_005:40 0.721725138
41 inv_1_Y_005:41 0.360862569
42 inv_1_Y_005:42 1.08258771
43 inv_1_Y_005:43 0.721725138
44 inv_1_Y_005:44 0.721725138
45 inv_1_Y_005:45 0.721725138
46 inv_1_Y_005:46 0.360862569
47 inv_1_Y_005:47 1.08258771
48 inv_1_Y_005:48 0.721725138
49 inv_1_Y_005:49 0.721725138
50 inv_1_Y_005:50 0.721725138
51 inv_1_Y_005:51 0.360862569
52 inv_1_Y_005:52 1.08258771
53 inv_1_Y_005:53 0.721725138
54 inv_1_Y_005:54 0.721725138
55 inv_1_Y_005:55 0.721725138
56 inv_1_Y_005:56 0.360862569
57 inv_1_Y_005:57 1.08258771
58 inv_1_Y_005:58 0.721725138
59 inv_1_Y_005:59 0.721725138
60 inv_1_Y_005:60 0.721725138
61 inv_1_Y_005:61 0.360862569
62 inv_1_Y_005:62 1.08258771
63 inv_1_Y_005:63 0.721725138
64 inv_1_Y_005:64 0.721725138
65 inv_1_Y_005:65 0.721725138
66 inv_1_Y_005:66 0.360862569
67 inv_1_Y_005:67 1.08258771
68 inv_1_Y_005:68 0.721725138
69 inv_1_Y_005:69 0.721725138
70 inv_1_Y_005:70 0.721725138
71 inv_1_Y_005:71 0.360862569
72 inv_1_Y_005:72 1.08258771
73 inv_1_Y_005:73 0.721725138
74 inv_1_Y_005:74 0.721725138
75 inv_1_Y_005:75 0.721725138
76 inv_1_Y_005:76 0.360862569
77 inv_1_Y_005:77 0.721725138
78 inv_1_Y_005:78 0.721725138
79 inv_1_Y_005:79 0.721725138
80 inv_1_Y_005:80 0.721725138
81 inv_1_Y_005:81 0.360862569
*RES
1 u0:Y inv_1_Y_005:1 0
2 inv_1_Y_005:1 inv_1_Y_005:2 619.760381
3 inv_1_Y_005:2 inv_1_Y_005:3 619.760381
4 inv_1_Y_005:3 inv_1_Y_005:4 619.760381
5 inv_1_Y_005:4 inv_1_Y_005:5 619.760381
6 inv_1_Y_005:5 inv_1_Y_005:6 619.760381
7 inv_1_Y_005:6 u1:A 0
8 inv_1_Y_005:2 inv_1_Y_005:7 619.760381
9 inv_1_Y_005:7 inv_1_Y_005:8 619.760381
10 inv_1_Y_005:8 inv_1_Y_005:9 619.760381
11 inv_1_Y_005:9 inv_1_Y_005:10 619.760381
12 inv_1_Y_005:10 inv_1_Y_005:11 619.760381
13 inv_1_Y_005:11 u2:A 0
14 inv_1_Y_005:7 inv_1_Y_005:12 619.760381
15 inv_1_Y_005:12 inv_1_Y_005:13 619.760381
16 inv_1_Y_005:13 inv_1_Y_005:14 619.760381
17 inv_1_Y_005:14 inv_1_Y_005:15 619.760381
18 inv_1_Y_005:15 inv_1_Y_005:16 619.760381
19 inv_1_Y_005:16 u3:A 0
20 inv_1_Y_005:12 inv_1_Y_005:17 619.760381
21 inv_1_Y_005:17 inv_1_Y_005:18 619.760381
22 inv_1_Y_005:18 inv_1_Y_005:19 619.760381
23 inv_1_Y_005:19 inv_1_Y_005:20 619.760381
24 inv_1_Y_005:20 inv_1_Y_005:21 619.760381
25 inv_1_Y_005:21 u4:A 0
26 inv_1_Y_005:17 inv_1_Y_005:22 619.760381
27 inv_1_Y_005:22 inv_1_Y_005:23 619.760381
28 inv_1_Y_005:23 inv_1_Y_005:24 619.760381
29 inv_1_Y_005:24 inv_1_Y_005:25 619.760381
30 inv_1_Y_005:25 inv_1_Y_005:26 619.760381
31 inv_1_Y_005:26 u5:A 0
32 inv_1_Y_005:22 inv_1_Y_005:27 619.760381
33 inv_1_Y_005:27 inv_1_Y_005:28 619.760381
34 inv_1_Y_005:28 inv_1_Y_005:29 619.760381
35 inv_1_Y_005:29 inv_1_Y_005:30 619.760381
36 inv_1_Y_005:30 inv_1_Y_005:31 619.760381
37 inv_1_Y_005:31 u6:B 0
38 inv_1_Y_005:27 inv_1_Y_005:32 619.760381
39 inv_1_Y_005:32 inv_1_Y_005:33 619.760381
40 inv_1_Y_005:33 inv_1_Y_005:34 619.760381
41 inv_1_Y_005:34 inv_1_Y_005:35 619.760381
42 inv_1_Y_005:35 inv_1_Y_005:36 619.760381
43 inv_1_Y_005:36 u7:A 0
44 inv_1_Y_005:32 inv_1_Y_005:37 619.760381
45 inv_1_Y_005:37 inv_1_Y_005:38 619.760381
46 inv_1_Y_005:38 inv_1_Y_005:39 619.760381
47 inv_1_Y_005:39 inv_1_Y_005:40 619.760381
48 inv_1_Y_005:40 inv_1_Y_005:41 619.760381
49 inv_1_Y_005:41 u8:B 0
50 inv_1_Y_005:37 inv_1_Y_005:42 619.760381
51 inv_1_Y_005:42 inv_1_Y_005:43 619.760381
52 inv_1_Y_005:43 inv_1_Y_005:44 619.760381
53 inv_1_Y_005:44 inv_1_Y_005:45 619.760381
54 inv_1_Y_005:45 inv_1_Y_005:46 619.760381
55 inv_1_Y_005:46 u9:A 0
56 inv_1_Y_005:42 inv_1_Y_005:47 619.760381
57 inv_1_Y_005:47 inv_1_Y_005:48 619.760381
58 inv_1_Y_005:48 inv_1_Y_005:49 619.760381
59 inv_1_Y_005:49 inv_1_Y_005:50 619.760381
60 inv_1_Y_005:50 inv_1_Y_005:51 619.760381
61 inv_1_Y_005:51 u10:B 0
62 inv_1_Y_005:47 inv_1_Y_005:52 619.760381
63 inv_1_Y_005:52 inv_1_Y_005:53 619.760381
64 inv_1_Y_005:53 inv_1_Y_005:54 619.760381
65 inv_1_Y_005:54 inv_1_Y_005:55 619.760381
66 inv_1_Y_005:55 inv_1_Y_005:56 619.760381
67 inv_1_Y_005:56 u11:B 0
68 inv_1_Y_005:52 inv_1_Y_005:57 619.760381
69 inv_1_Y_005:57 inv_1_Y_005:58 619.760381
70 inv_1_Y_005:58 inv_1_Y_005:59 619.760381
71 inv_1_Y_005:59 inv_1_Y_005:60 619.760381
72 inv_1_Y_005:60 inv_1_Y_005:61 619.760381
73 inv_1_Y_005:61 u12:B 0
74 inv_1_Y_005:57 inv_1_Y_005:62 619.760381
75 inv_1_Y_005:62 inv_1_Y_005:63 619.760381
76 inv_1_Y_005:63 inv_1_Y_005:64 619.760381
77 inv_1_Y_005:64 inv_1_Y_005:65 619.760381
78 inv_1_Y_005:65 inv_1_Y_005:66 619.760381
79 inv_1_Y_005:66 u13:B 0
80 inv_1_Y_005:62 inv_1_Y_005:67 619.760381
81 inv_1_Y_005:67 inv_1_Y_005:68 619.760381
82 inv_1_Y_005:68 inv_1_Y_005:69 619.760381
83 inv_1_Y_005:69 inv_1_Y_005:70 619.760381
84 inv_1_Y_005:70 inv_1_Y_005:71 619.760381
85 inv_1_Y_005:71 u14:B 0
86 inv_1_Y_005:67 inv_1_Y_005:72 619.760381
87 inv_1_Y_005:72 inv_1_Y_005:73 619.760381
88 inv_1_Y_005:73 inv_1_Y_005:74 619.760381
89 inv_1_Y_005:74 inv_1_Y_005:75 619.760381
90 inv_1_Y_005:75 inv_1_Y_005:76 619.760381
91 inv_1_Y_005:76 u15:B 0
92 inv_1_Y_005:72 inv_1_Y_005:77 619.760381
93 inv_1_Y_005:77 inv_1_Y_005:78 619.760381
94 inv_1_Y_005:78 inv_1_Y_005:79 619.760381
95 inv_1_Y_005:79 inv_1_Y_005:80 619.760381
96 inv_1_Y_005:80 inv_1_Y_005:81 619.760381
97 inv_1_Y_005:81 u16:A 0
*END
