// Written by abceff nets -seed 1
// Case net fa_1_COUT_013: fa_1 COUT driving a chain of fanout 16 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_COUT_013"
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

*D_NET fa_1_COUT_013 61.1069374
*CONN
*I u0:COUT O *D sky130_fd_sc_hd__fa_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__nand2_1
*I u3:B I *D sky130_fd_sc_hd__xnor2_1
*I u4:A I *D sky130_fd_sc_hd__nand2_1
*I u5:B I *D sky130_fd_sc_hd__xnor2_1
*I u6:A I *D sky130_fd_sc_hd__xnor2_1
*I u7:B I *D sky130_fd_sc_hd__nand2_1
*I u8:A I *D sky130_fd_sc_hd__nand2_1
*I u9:A I *D sky130_fd_sc_hd__nand2_1
*I u10:B I *D sky130_fd_sc_hd__xnor2_1
*I u11:A I *D sky130_fd_sc_hd__nand2_1
*I u12:A I *D sky130_fd_sc_hd__xnor2_1
*I u13:A I *D sky130_fd_sc_hd__xnor2_1
*I u14:B I *D sky130_fd_sc_hd__xnor2_1
*I u15:A I *D sky130_fd_sc_hd__xnor2_1
*I u16:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 fa_1_COUT_013:1 0.381918358
2 fa_1_COUT_013:2 0.763836717
3 fa_1_COUT_013:3 0.763836717
4 fa_1_COUT_013:4 0.763836717
5 fa_1_COUT_013:5 0.763836717
6 fa_1_COUT_013:6 0.763836717
7 fa_1_COUT_013:7 0.763836717
8 fa_1_COUT_013:8 0.763836717
9 fa_1_COUT_013:9 0.763836717
10 fa_1_COUT_013:10 0.763836717
11 fa_1_COUT_013:11 0.763836717
12 fa_1_COUT_013:12 0.763836717
13 fa_1_COUT_013:13 0.763836717
14 fa_1_COUT_013:14 0.763836717
15 fa_1_COUT_013:15 0.763836717
16 fa_1_COUT_013:16 0.763836717
17 fa_1_COUT_013:17 0.763836717
18 fa_1_COUT_013:18 0.763836717
19 fa_1_COUT_013:19 0.763836717
20 fa_1_COUT_013:20 0.763836717
21 fa_1_COUT_013:21 0.763836717
22 fa_1_COUT_013:22 0.763836717
23 fa_1_COUT_013:23 0.763836717
24 fa_1_COUT_013:24 0.763836717
25 fa_1_COUT_013:25 0.763836717
26 fa_1_COUT_013:26 0.763836717
27 fa_1_COUT_013:27 0.763836717
28 fa_1_COUT_013:28 0.763836717
29 fa_1_COUT_013:29 0.763836717
30 fa_1_COUT_013:30 0.763836717
31 fa_1_COUT_013:31 0.763836717
32 fa_1_COUT_013:32 0.763836717
33 fa_1_COUT_013:33 0.763836717
34 fa_1_COUT_013:34 0.763836717
35 fa_1_COUT_013:35 0.763836717
36 fa_1_COUT_013:36 0.763836717
37 fa_1_COUT_013:37 0.763836717
38 fa_1_COUT_013:38 0.763836717
39 fa_1_COUT_013:39 0.763836717
40 fa_1_COUT_013:40 0.763836717
41 fa_1_COUT_013:41 0.763836717
42 fa_1_COUT_013:42 0.763836717
43 fa_1_COUT_013:43 0.763836717
44 fa_1_COUT_013:44 0.763836717
45 fa_1_COUT_013:45 0.763836717
46 fa_1_COUT_013:46 0.763836717
47 fa_1_COUT_013:47 0.763836717
48 fa_1_COUT_013:48 0.763836717
49 fa_1_COUT_013:49 0.763836717
50 fa_1_COUT_013:50 0.763836717
51 fa_1_COUT_013:51 0.763836717
52 fa_1_COUT_013:52 0.763836717
53 fa_1_COUT_013:53 0.763836717
54 fa_1_COUT_013:54 0.763836717
55 fa_1_COUT_013:55 0.763836717
56 fa_1_COUT_013:56 0.763836717
57 fa_1_COUT_013:57 0.763836717
58 fa_1_COUT_013:58 0.763836717
59 fa_1_COUT_013:59 0.763836717
60 fa_1_COUT_013:60 0.763836717
61 fa_1_COUT_013:61 0.763836717
62 fa_1_COUT_013:62 0.763836717
63 fa_1_COUT_013:63 0.763836717
64 fa_1_COUT_013:64 0.763836717
65 fa_1_COUT_013:65 0.763836717
66 fa_1_COUT_013:66 0.763836717
67 fa_1_COUT_013:67 0.763836717
68 fa_1_COUT_013:68 0.763836717
69 fa_1_COUT_013:69 0.763836717
70 fa_1_COUT_013:70 0.763836717
71 fa_1_COUT_013:71 0.763836717
72 fa_1_COUT_013:72 0.763836717
73 fa_1_COUT_013:73 0.763836717
74 fa_1_COUT_013:74 0.763836717
75 fa_1_COUT_013:75 0.763836717
76 fa_1_COUT_013:76 0.763836717
77 fa_1_COUT_013:77 0.763836717
78 fa_1_COUT_013:78 0.763836717
79 fa_1_COUT_013:79 0.763836717
80 fa_1_COUT_013:80 0.763836717
81 fa_1_COUT_013:81 0.381918358
*RES
1 u0:COUT fa_1_COUT_013:1 0
2 fa_1_COUT_013:1 fa_1_COUT_013:2 655.92247
3 fa_1_COUT_013:2 fa_1_COUT_013:3 655.92247
4 fa_1_COUT_013:3 fa_1_COUT_013:4 655.92247
5 fa_1_COUT_013:4 fa_1_COUT_013:5 655.92247
6 fa_1_COUT_013:5 fa_1_COUT_013:6 655.92247
7 fa_1_COUT_013:6 u1:A 0
8 fa_1_COUT_013:6 fa_1_COUT_013:7 655.92247
9 fa_1_COUT_013:7 fa_1_COUT_013:8 655.92247
10 fa_1_COUT_013:8 fa_1_COUT_013:9 655.92247
11 fa_1_COUT_013:9 fa_1_COUT_013:10 655.92247
12 fa_1_COUT_013:10 fa_1_COUT_013:11 655.92247
13 fa_1_COUT_013:11 u2:B 0
14 fa_1_COUT_013:11 fa_1_COUT_013:12 655.92247
15 fa_1_COUT_013:12 fa_1_COUT_013:13 655.92247
16 fa_1_COUT_013:13 fa_1_COUT_013:14 655.92247
17 fa_1_COUT_013:14 fa_1_COUT_013:15 655.92247
18 fa_1_COUT_013:15 fa_1_COUT_013:16 655.92247
19 fa_1_COUT_013:16 u3:B 0
20 fa_1_COUT_013:16 fa_1_COUT_013:17 655.92247
21 fa_1_COUT_013:17 fa_1_COUT_013:18 655.92247
22 fa_1_COUT_013:18 fa_1_COUT_013:19 655.92247
23 fa_1_COUT_013:19 fa_1_COUT_013:20 655.92247
24 fa_1_COUT_013:20 fa_1_COUT_013:21 655.92247
25 fa_1_COUT_013:21 u4:A 0
26 fa_1_COUT_013:21 fa_1_COUT_013:22 655.92247
27 fa_1_COUT_013:22 fa_1_COUT_013:23 655.92247
28 fa_1_COUT_013:23 fa_1_COUT_013:24 655.92247
29 fa_1_COUT_013:24 fa_1_COUT_013:25 655.92247
30 fa_1_COUT_013:25 fa_1_COUT_013:26 655.92247
31 fa_1_COUT_013:26 u5:B 0
32 fa_1_COUT_013:26 fa_1_COUT_013:27 655.92247
33 fa_1_COUT_013:27 fa_1_COUT_013:28 655.92247
34 fa_1_COUT_013:28 fa_1_COUT_013:29 655.92247
35 fa_1_COUT_013:29 fa_1_COUT_013:30 655.92247
36 fa_1_COUT_013:30 fa_1_COUT_013:31 655.92247
37 fa_1_COUT_013:31 u6:A 0
38 fa_1_COUT_013:31 fa_1_COUT_013:32 655.92247
39 fa_1_COUT_013:32 fa_1_COUT_013:33 655.92247
40 fa_1_COUT_013:33 fa_1_COUT_013:34 655.92247
41 fa_1_COUT_013:34 fa_1_COUT_013:35 655.92247
42 fa_1_COUT_013:35 fa_1_COUT_013:36 655.92247
43 fa_1_COUT_013:36 u7:B 0
44 fa_1_COUT_013:36 fa_1_COUT_013:37 655.92247
45 fa_1_COUT_013:37 fa_1_COUT_013:38 655.92247
46 fa_1_COUT_013:38 fa_1_COUT_013:39 655.92247
47 fa_1_COUT_013:39 fa_1_COUT_013:40 655.92247
48 fa_1_COUT_013:40 fa_1_COUT_013:41 655.92247
49 fa_1_COUT_013:41 u8:A 0
50 fa_1_COUT_013:41 fa_1_COUT_013:42 655.92247
51 fa_1_COUT_013:42 fa_1_COUT_013:43 655.92247
52 fa_1_COUT_013:43 fa_1_COUT_013:44 655.92247
53 fa_1_COUT_013:44 fa_1_COUT_013:45 655.92247
54 fa_1_COUT_013:45 fa_1_COUT_013:46 655.92247
55 fa_1_COUT_013:46 u9:A 0
56 fa_1_COUT_013:46 fa_1_COUT_013:47 655.92247
57 fa_1_COUT_013:47 fa_1_COUT_013:48 655.92247
58 fa_1_COUT_013:48 fa_1_COUT_013:49 655.92247
59 fa_1_COUT_013:49 fa_1_COUT_013:50 655.92247
60 fa_1_COUT_013:50 fa_1_COUT_013:51 655.92247
61 fa_1_COUT_013:51 u10:B 0
62 fa_1_COUT_013:51 fa_1_COUT_013:52 655.92247
63 fa_1_COUT_013:52 fa_1_COUT_013:53 655.92247
64 fa_1_COUT_013:53 fa_1_COUT_013:54 655.92247
65 fa_1_COUT_013:54 fa_1_COUT_013:55 655.92247
66 fa_1_COUT_013:55 fa_1_COUT_013:56 655.92247
67 fa_1_COUT_013:56 u11:A 0
68 fa_1_COUT_013:56 fa_1_COUT_013:57 655.92247
69 fa_1_COUT_013:57 fa_1_COUT_013:58 655.92247
70 fa_1_COUT_013:58 fa_1_COUT_013:59 655.92247
71 fa_1_COUT_013:59 fa_1_COUT_013:60 655.92247
72 fa_1_COUT_013:60 fa_1_COUT_013:61 655.92247
73 fa_1_COUT_013:61 u12:A 0
74 fa_1_COUT_013:61 fa_1_COUT_013:62 655.92247
75 fa_1_COUT_013:62 fa_1_COUT_013:63 655.92247
76 fa_1_COUT_013:63 fa_1_COUT_013:64 655.92247
77 fa_1_COUT_013:64 fa_1_COUT_013:65 655.92247
78 fa_1_COUT_013:65 fa_1_COUT_013:66 655.92247
79 fa_1_COUT_013:66 u13:A 0
80 fa_1_COUT_013:66 fa_1_COUT_013:67 655.92247
81 fa_1_COUT_013:67 fa_1_COUT_013:68 655.92247
82 fa_1_COUT_013:68 fa_1_COUT_013:69 655.92247
83 fa_1_COUT_013:69 fa_1_COUT_013:70 655.92247
84 fa_1_COUT_013:70 fa_1_COUT_013:71 655.92247
85 fa_1_COUT_013:71 u14:B 0
86 fa_1_COUT_013:71 fa_1_COUT_013:72 655.92247
87 fa_1_COUT_013:72 fa_1_COUT_013:73 655.92247
88 fa_1_COUT_013:73 fa_1_COUT_013:74 655.92247
89 fa_1_COUT_013:74 fa_1_COUT_013:75 655.92247
90 fa_1_COUT_013:75 fa_1_COUT_013:76 655.92247
91 fa_1_COUT_013:76 u15:A 0
92 fa_1_COUT_013:76 fa_1_COUT_013:77 655.92247
93 fa_1_COUT_013:77 fa_1_COUT_013:78 655.92247
94 fa_1_COUT_013:78 fa_1_COUT_013:79 655.92247
95 fa_1_COUT_013:79 fa_1_COUT_013:80 655.92247
96 fa_1_COUT_013:80 fa_1_COUT_013:81 655.92247
97 fa_1_COUT_013:81 u16:A 0
*END
