// Written by abceff nets -seed 1
// Case net fa_1_SUM_025: fa_1 SUM driving a comb of fanout 16 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_SUM_025"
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

*D_NET fa_1_SUM_025 53.9362704
*CONN
*I u0:SUM O *D sky130_fd_sc_hd__fa_1
*I u1:B I *D sky130_fd_sc_hd__nand3_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*I u3:A I *D sky130_fd_sc_hd__nand3_1
*I u4:B I *D sky130_fd_sc_hd__nand2_1
*I u5:B I *D sky130_fd_sc_hd__nand2_1
*I u6:B I *D sky130_fd_sc_hd__xnor2_1
*I u7:B I *D sky130_fd_sc_hd__xnor2_1
*I u8:B I *D sky130_fd_sc_hd__nand2_1
*I u9:B I *D sky130_fd_sc_hd__nand2_1
*I u10:A I *D sky130_fd_sc_hd__xnor2_1
*I u11:A I *D sky130_fd_sc_hd__nand2_1
*I u12:A I *D sky130_fd_sc_hd__nand2_1
*I u13:A I *D sky130_fd_sc_hd__nand2_1
*I u14:A I *D sky130_fd_sc_hd__xnor2_1
*I u15:B I *D sky130_fd_sc_hd__nand2_1
*I u16:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 fa_1_SUM_025:1 0.33710169
2 fa_1_SUM_025:2 1.01130507
3 fa_1_SUM_025:3 0.67420338
4 fa_1_SUM_025:4 0.67420338
5 fa_1_SUM_025:5 0.67420338
6 fa_1_SUM_025:6 0.33710169
7 fa_1_SUM_025:7 1.01130507
8 fa_1_SUM_025:8 0.67420338
9 fa_1_SUM_025:9 0.67420338
10 fa_1_SUM_025:10 0.67420338
11 fa_1_SUM_025:11 0.33710169
12 fa_1_SUM_025:12 1.01130507
13 fa_1_SUM_025:13 0.67420338
14 fa_1_SUM_025:14 0.67420338
15 fa_1_SUM_025:15 0.67420338
16 fa_1_SUM_025:16 0.33710169
17 fa_1_SUM_025:17 1.01130507
18 fa_1_SUM_025:18 0.67420338
19 fa_1_SUM_025:19 0.67420338
20 fa_1_SUM_025:20 0.67420338
21 fa_1_SUM_025:21 0.33710169
22 fa_1_SUM_025:22 1.01130507
23 fa_1_SUM_025:23 0.67420338
24 fa_1_SUM_025:24 0.67420338
25 fa_1_SUM_025:25 0.67420338
26 fa_1_SUM_025:26 0.33710169
27 fa_1_SUM_025:27 1.01130507
28 fa_1_SUM_025:28 0.67420338
29 fa_1_SUM_025:29 0.67420338
30 fa_1_SUM_025:30 0.67420338
31 fa_1_SUM_025:31 0.33710169
32 fa_1_SUM_025:32 1.01130507
33 fa_1_SUM_025:33 0.67420338
34 fa_1_SUM_025:34 0.67420338
35 fa_1_SUM_025:35 0.67420338
36 fa_1_SUM_025:36 0.33710169
37 fa_1_SUM_025:37 1.01130507
38 fa_1_SUM_025:38 0.67420338
39 fa_1_SUM_025:39 0.67420338
40 fa_1_SUM_025:40 0.67420338
41 fa_1_SUM_025:41 0.33710169
42 fa_1_SUM_025:42 1.01130507
43 fa_1_SUM_025:43 0.67420338
44 fa_1_SUM_025:44 0.67420338
45 fa_1_SUM_025:45 0.67420338
46 fa_1_SUM_025:46 0.33710169
47 fa_1_SUM_025:47 1.01130507
48 fa_1_SUM_025:48 0.67420338
49 fa_1_SUM_025:49 0.67420338
50 fa_1_SUM_025:50 0.67420338
51 fa_1_SUM_025:51 0.33710169
52 fa_1_SUM_025:52 1.01130507
53 fa_1_SUM_025:53 0.67420338
54 fa_1_SUM_025:54 0.67420338
55 fa_1_SUM_025:55 0.67420338
56 fa_1_SUM_025:56 0.33710169
57 fa_1_SUM_025:57 1.01130507
58 fa_1_SUM_025:58 0.67420338
59 fa_1_SUM_025:59 0.67420338
60 fa_1_SUM_025:60 0.67420338
61 fa_1_SUM_025:61 0.33710169
62 fa_1_SUM_025:62 1.01130507
63 fa_1_SUM_025:63 0.67420338
64 fa_1_SUM_025:64 0.67420338
65 fa_1_SUM_025:65 0.67420338
66 fa_1_SUM_025:66 0.33710169
67 fa_1_SUM_025:67 1.01130507
68 fa_1_SUM_025:68 0.67420338
69 fa_1_SUM_025:69 0.67420338
70 fa_1_SUM_025:70 0.67420338
71 fa_1_SUM_025:71 0.33710169
72 fa_1_SUM_025:72 1.01130507
73 fa_1_SUM_025:73 0.67420338
74 fa_1_SUM_025:74 0.67420338
75 fa_1_SUM_025:75 0.67420338
76 fa_1_SUM_025:76 0.33710169
77 fa_1_SUM_025:77 0.67420338
78 fa_1_SUM_025:78 0.67420338
79 fa_1_SUM_025:79 0.67420338
80 fa_1_SUM_025:80 0.67420338
81 fa_1_SUM_025:81 0.33710169
*RES
1 u0:SUM fa_1_SUM_025:1 0
2 fa_1_SUM_025:1 fa_1_SUM_025:2 578.95246
3 fa_1_SUM_025:2 fa_1_SUM_025:3 578.95246
4 fa_1_SUM_025:3 fa_1_SUM_025:4 578.95246
5 fa_1_SUM_025:4 fa_1_SUM_025:5 578.95246
6 fa_1_SUM_025:5 fa_1_SUM_025:6 578.95246
7 fa_1_SUM_025:6 u1:B 0
8 fa_1_SUM_025:2 fa_1_SUM_025:7 578.95246
9 fa_1_SUM_025:7 fa_1_SUM_025:8 578.95246
10 fa_1_SUM_025:8 fa_1_SUM_025:9 578.95246
11 fa_1_SUM_025:9 fa_1_SUM_025:10 578.95246
12 fa_1_SUM_025:10 fa_1_SUM_025:11 578.95246
13 fa_1_SUM_025:11 u2:B 0
14 fa_1_SUM_025:7 fa_1_SUM_025:12 578.95246
15 fa_1_SUM_025:12 fa_1_SUM_025:13 578.95246
16 fa_1_SUM_025:13 fa_1_SUM_025:14 578.95246
17 fa_1_SUM_025:14 fa_1_SUM_025:15 578.95246
18 fa_1_SUM_025:15 fa_1_SUM_025:16 578.95246
19 fa_1_SUM_025:16 u3:A 0
20 fa_1_SUM_025:12 fa_1_SUM_025:17 578.95246
21 fa_1_SUM_025:17 fa_1_SUM_025:18 578.95246
22 fa_1_SUM_025:18 fa_1_SUM_025:19 578.95246
23 fa_1_SUM_025:19 fa_1_SUM_025:20 578.95246
24 fa_1_SUM_025:20 fa_1_SUM_025:21 578.95246
25 fa_1_SUM_025:21 u4:B 0
26 fa_1_SUM_025:17 fa_1_SUM_025:22 578.95246
27 fa_1_SUM_025:22 fa_1_SUM_025:23 578.95246
28 fa_1_SUM_025:23 fa_1_SUM_025:24 578.95246
29 fa_1_SUM_025:24 fa_1_SUM_025:25 578.95246
30 fa_1_SUM_025:25 fa_1_SUM_025:26 578.95246
31 fa_1_SUM_025:26 u5:B 0
32 fa_1_SUM_025:22 fa_1_SUM_025:27 578.95246
33 fa_1_SUM_025:27 fa_1_SUM_025:28 578.95246
34 fa_1_SUM_025:28 fa_1_SUM_025:29 578.95246
35 fa_1_SUM_025:29 fa_1_SUM_025:30 578.95246
36 fa_1_SUM_025:30 fa_1_SUM_025:31 578.95246
37 fa_1_SUM_025:31 u6:B 0
38 fa_1_SUM_025:27 fa_1_SUM_025:32 578.95246
39 fa_1_SUM_025:32 fa_1_SUM_025:33 578.95246
40 fa_1_SUM_025:33 fa_1_SUM_025:34 578.95246
41 fa_1_SUM_025:34 fa_1_SUM_025:35 578.95246
42 fa_1_SUM_025:35 fa_1_SUM_025:36 578.95246
43 fa_1_SUM_025:36 u7:B 0
44 fa_1_SUM_025:32 fa_1_SUM_025:37 578.95246
45 fa_1_SUM_025:37 fa_1_SUM_025:38 578.95246
46 fa_1_SUM_025:38 fa_1_SUM_025:39 578.95246
47 fa_1_SUM_025:39 fa_1_SUM_025:40 578.95246
48 fa_1_SUM_025:40 fa_1_SUM_025:41 578.95246
49 fa_1_SUM_025:41 u8:B 0
50 fa_1_SUM_025:37 fa_1_SUM_025:42 578.95246
51 fa_1_SUM_025:42 fa_1_SUM_025:43 578.95246
52 fa_1_SUM_025:43 fa_1_SUM_025:44 578.95246
53 fa_1_SUM_025:44 fa_1_SUM_025:45 578.95246
54 fa_1_SUM_025:45 fa_1_SUM_025:46 578.95246
55 fa_1_SUM_025:46 u9:B 0
56 fa_1_SUM_025:42 fa_1_SUM_025:47 578.95246
57 fa_1_SUM_025:47 fa_1_SUM_025:48 578.95246
58 fa_1_SUM_025:48 fa_1_SUM_025:49 578.95246
59 fa_1_SUM_025:49 fa_1_SUM_025:50 578.95246
60 fa_1_SUM_025:50 fa_1_SUM_025:51 578.95246
61 fa_1_SUM_025:51 u10:A 0
62 fa_1_SUM_025:47 fa_1_SUM_025:52 578.95246
63 fa_1_SUM_025:52 fa_1_SUM_025:53 578.95246
64 fa_1_SUM_025:53 fa_1_SUM_025:54 578.95246
65 fa_1_SUM_025:54 fa_1_SUM_025:55 578.95246
66 fa_1_SUM_025:55 fa_1_SUM_025:56 578.95246
67 fa_1_SUM_025:56 u11:A 0
68 fa_1_SUM_025:52 fa_1_SUM_025:57 578.95246
69 fa_1_SUM_025:57 fa_1_SUM_025:58 578.95246
70 fa_1_SUM_025:58 fa_1_SUM_025:59 578.95246
71 fa_1_SUM_025:59 fa_1_SUM_025:60 578.95246
72 fa_1_SUM_025:60 fa_1_SUM_025:61 578.95246
73 fa_1_SUM_025:61 u12:A 0
74 fa_1_SUM_025:57 fa_1_SUM_025:62 578.95246
75 fa_1_SUM_025:62 fa_1_SUM_025:63 578.95246
76 fa_1_SUM_025:63 fa_1_SUM_025:64 578.95246
77 fa_1_SUM_025:64 fa_1_SUM_025:65 578.95246
78 fa_1_SUM_025:65 fa_1_SUM_025:66 578.95246
79 fa_1_SUM_025:66 u13:A 0
80 fa_1_SUM_025:62 fa_1_SUM_025:67 578.95246
81 fa_1_SUM_025:67 fa_1_SUM_025:68 578.95246
82 fa_1_SUM_025:68 fa_1_SUM_025:69 578.95246
83 fa_1_SUM_025:69 fa_1_SUM_025:70 578.95246
84 fa_1_SUM_025:70 fa_1_SUM_025:71 578.95246
85 fa_1_SUM_025:71 u14:A 0
86 fa_1_SUM_025:67 fa_1_SUM_025:72 578.95246
87 fa_1_SUM_025:72 fa_1_SUM_025:73 578.95246
88 fa_1_SUM_025:73 fa_1_SUM_025:74 578.95246
89 fa_1_SUM_025:74 fa_1_SUM_025:75 578.95246
90 fa_1_SUM_025:75 fa_1_SUM_025:76 578.95246
91 fa_1_SUM_025:76 u15:B 0
92 fa_1_SUM_025:72 fa_1_SUM_025:77 578.95246
93 fa_1_SUM_025:77 fa_1_SUM_025:78 578.95246
94 fa_1_SUM_025:78 fa_1_SUM_025:79 578.95246
95 fa_1_SUM_025:79 fa_1_SUM_025:80 578.95246
96 fa_1_SUM_025:80 fa_1_SUM_025:81 578.95246
97 fa_1_SUM_025:81 u16:B 0
*END
