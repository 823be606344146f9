// Written by abceff nets -seed 1
// Case net inv_1_Y_013: inv_1 Y driving a chain of fanout 16 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "inv_1_Y_013"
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

*D_NET inv_1_Y_013 60.1529336
*CONN
*I u0:Y O *D sky130_fd_sc_hd__inv_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*I u3:B I *D sky130_fd_sc_hd__nand2_1
*I u4:B I *D sky130_fd_sc_hd__nand2_1
*I u5:B I *D sky130_fd_sc_hd__xnor2_1
*I u6:B I *D sky130_fd_sc_hd__xnor2_1
*I u7:B I *D sky130_fd_sc_hd__xnor2_1
*I u8:B I *D sky130_fd_sc_hd__nand2_1
*I u9:A I *D sky130_fd_sc_hd__xnor2_1
*I u10:B I *D sky130_fd_sc_hd__xnor2_1
*I u11:A I *D sky130_fd_sc_hd__nand2_1
*I u12:A I *D sky130_fd_sc_hd__xnor2_1
*I u13:B I *D sky130_fd_sc_hd__xnor2_1
*I u14:B I *D sky130_fd_sc_hd__nand3_1
*I u15:B I *D sky130_fd_sc_hd__xnor2_1
*I u16:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 inv_1_Y_013:1 0.375955835
2 inv_1_Y_013:2 0.751911671
3 inv_1_Y_013:3 0.751911671
4 inv_1_Y_013:4 0.751911671
5 inv_1_Y_013:5 0.751911671
6 inv_1_Y_013:6 0.751911671
7 inv_1_Y_013:7 0.751911671
8 inv_1_Y_013:8 0.751911671
9 inv_1_Y_013:9 0.751911671
10 inv_1_Y_013:10 0.751911671
11 inv_1_Y_013:11 0.751911671
12 inv_1_Y_013:12 0.751911671
13 inv_1_Y_013:13 0.751911671
14 inv_1_Y_013:14 0.751911671
15 inv_1_Y_013:15 0.751911671
16 inv_1_Y_013:16 0.751911671
17 inv_1_Y_013:17 0.751911671
18 inv_1_Y_013:18 0.751911671
19 inv_1_Y_013:19 0.751911671
20 inv_1_Y_013:20 0.751911671
21 inv_1_Y_013:21 0.751911671
22 inv_1_Y_013:22 0.751911671
23 inv_1_Y_013:23 0.751911671
24 inv_1_Y_013:24 0.751911671
25 inv_1_Y_013:25 0.751911671
26 inv_1_Y_013:26 0.751911671
27 inv_1_Y_013:27 0.751911671
28 inv_1_Y_013:28 0.751911671
29 inv_1_Y_013:29 0.751911671
30 inv_1_Y_013:30 0.751911671
31 inv_1_Y_013:31 0.751911671
32 inv_1_Y_013:32 0.751911671
33 inv_1_Y_013:33 0.751911671
34 inv_1_Y_013:34 0.751911671
35 inv_1_Y_013:35 0.751911671
36 inv_1_Y_013:36 0.751911671
37 inv_1_Y_013:37 0.751911671
38 inv_1_Y_013:38 0.751911671
39 inv_1_Y_013:39 0.751911671
40 inv_1_Y_013:40 0.751911671
41 inv_1_Y_013:41 0.751911671
42 inv_1_Y_013:42 0.751911671
43 inv_1_Y_013:43 0.751911671
44 inv_1_Y_013:44 0.751911671
45 inv_1_Y_013:45 0.751911671
46 inv_1_Y_013:46 0.751911671
47 inv_1_Y_013:47 0.751911671
48 inv_1_Y_013:48 0.751911671
49 inv_1_Y_013:49 0.751911671
50 inv_1_Y_013:50 0.751911671
51 inv_1_Y_013:51 0.751911671
52 inv_1_Y_013:52 0.751911671
53 inv_1_Y_013:53 0.751911671
54 inv_1_Y_013:54 0.751911671
55 inv_1_Y_013:55 0.751911671
56 inv_1_Y_013:56 0.751911671
57 inv_1_Y_013:57 0.751911671
58 inv_1_Y_013:58 0.751911671
59 inv_1_Y_013:59 0.751911671
60 inv_1_Y_013:60 0.751911671
61 inv_1_Y_013:61 0.751911671
62 inv_1_Y_013:62 0.751911671
63 inv_1_Y_013:63 0.751911671
64 inv_1_Y_013:64 0.751911671
65 inv_1_Y_013:65 0.751911671
66 inv_1_Y_013:66 0.751911671
67 inv_1_Y_013:67 0.751911671
68 inv_1_Y_013:68 0.751911671
69 inv_1_Y_013:69 0.751911671
70 inv_1_Y_013:70 0.751911671
71 inv_1_Y_013:71 0.751911671
72 inv_1_Y_013:72 0.751911671
73 inv_1_Y_013:73 0.751911671
74 inv_1_Y_013:74 0.751911671
75 inv_1_Y_013:75 0.751911671
76 inv_1_Y_013:76 0.751911671
77 inv_1_Y_013:77 0.751911671
78 inv_1_Y_013:78 0.751911671
79 inv_1_Y_013:79 0.751911671
80 inv_1_Y_013:80 0.751911671
81 inv_1_Y_013:81 0.375955835
*RES
1 u0:Y inv_1_Y_013:1 0
2 inv_1_Y_013:1 inv_1_Y_013:2 645.682184
3 inv_1_Y_013:2 inv_1_Y_013:3 645.682184
4 inv_1_Y_013:3 inv_1_Y_013:4 645.682184
5 inv_1_Y_013:4 inv_1_Y_013:5 645.682184
6 inv_1_Y_013:5 inv_1_Y_013:6 645.682184
7 inv_1_Y_013:6 u1:A 0
8 inv_1_Y_013:6 inv_1_Y_013:7 645.682184
9 inv_1_Y_013:7 inv_1_Y_013:8 645.682184
10 inv_1_Y_013:8 inv_1_Y_013:9 645.682184
11 inv_1_Y_013:9 inv_1_Y_013:10 645.682184
12 inv_1_Y_013:10 inv_1_Y_013:11 645.682184
13 inv_1_Y_013:11 u2:A 0
14 inv_1_Y_013:11 inv_1_Y_013:12 645.682184
15 inv_1_Y_013:12 inv_1_Y_013:13 645.682184
16 inv_1_Y_013:13 inv_1_Y_013:14 645.682184
17 inv_1_Y_013:14 inv_1_Y_013:15 645.682184
18 inv_1_Y_013:15 inv_1_Y_013:16 645.682184
19 inv_1_Y_013:16 u3:B 0
20 inv_1_Y_013:16 inv_1_Y_013:17 645.682184
21 inv_1_Y_013:17 inv_1_Y_013:18 645.682184
22 inv_1_Y_013:18 inv_1_Y_013:19 645.682184
23 inv_1_Y_013:19 inv_1_Y_013:20 645.682184
24 inv_1_Y_013:20 inv_1_Y_013:21 645.682184
25 inv_1_Y_013:21 u4:B 0
26 inv_1_Y_013:21 inv_1_Y_013:22 645.682184
27 inv_1_Y_013:22 inv_1_Y_013:23 645.682184
28 inv_1_Y_013:23 inv_1_Y_013:24 645.682184
29 inv_1_Y_013:24 inv_1_Y_013:25 645.682184
30 inv_1_Y_013:25 inv_1_Y_013:26 645.682184
31 inv_1_Y_013:26 u5:B 0
32 inv_1_Y_013:26 inv_1_Y_013:27 645.682184
33 inv_1_Y_013:27 inv_1_Y_013:28 645.682184
34 inv_1_Y_013:28 inv_1_Y_013:29 645.682184
35 inv_1_Y_013:29 inv_1_Y_013:30 645.682184
36 inv_1_Y_013:30 inv_1_Y_013:31 645.682184
37 inv_1_Y_013:31 u6:B 0
38 inv_1_Y_013:31 inv_1_Y_013:32 645.682184
39 inv_1_Y_013:32 inv_1_Y_013:33 645.682184
40 inv_1_Y_013:33 inv_1_Y_013:34 645.682184
41 inv_1_Y_013:34 inv_1_Y_013:35 645.682184
42 inv_1_Y_013:35 inv_1_Y_013:36 645.682184
43 inv_1_Y_013:36 u7:B 0
44 inv_1_Y_013:36 inv_1_Y_013:37 645.682184
45 inv_1_Y_013:37 inv_1_Y_013:38 645.682184
46 inv_1_Y_013:38 inv_1_Y_013:39 645.682184
47 inv_1_Y_013:39 inv_1_Y_013:40 645.682184
48 inv_1_Y_013:40 inv_1_Y_013:41 645.682184
49 inv_1_Y_013:41 u8:B 0
50 inv_1_Y_013:41 inv_1_Y_013:42 645.682184
51 inv_1_Y_013:42 inv_1_Y_013:43 645.682184
52 inv_1_Y_013:43 inv_1_Y_013:44 645.682184
53 inv_1_Y_013:44 inv_1_Y_013:45 645.682184
54 inv_1_Y_013:45 inv_1_Y_013:46 645.682184
55 inv_1_Y_013:46 u9:A 0
56 inv_1_Y_013:46 inv_1_Y_013:47 645.682184
57 inv_1_Y_013:47 inv_1_Y_013:48 645.682184
58 inv_1_Y_013:48 inv_1_Y_013:49 645.682184
59 inv_1_Y_013:49 inv_1_Y_013:50 645.682184
60 inv_1_Y_013:50 inv_1_Y_013:51 645.682184
61 inv_1_Y_013:51 u10:B 0
62 inv_1_Y_013:51 inv_1_Y_013:52 645.682184
63 inv_1_Y_013:52 inv_1_Y_013:53 645.682184
64 inv_1_Y_013:53 inv_1_Y_013:54 645.682184
65 inv_1_Y_013:54 inv_1_Y_013:55 645.682184
66 inv_1_Y_013:55 inv_1_Y_013:56 645.682184
67 inv_1_Y_013:56 u11:A 0
68 inv_1_Y_013:56 inv_1_Y_013:57 645.682184
69 inv_1_Y_013:57 inv_1_Y_013:58 645.682184
70 inv_1_Y_013:58 inv_1_Y_013:59 645.682184
71 inv_1_Y_013:59 inv_1_Y_013:60 645.682184
72 inv_1_Y_013:60 inv_1_Y_013:61 645.682184
73 inv_1_Y_013:61 u12:A 0
74 inv_1_Y_013:61 inv_1_Y_013:62 645.682184
75 inv_1_Y_013:62 inv_1_Y_013:63 645.682184
76 inv_1_Y_013:63 inv_1_Y_013:64 645.682184
77 inv_1_Y_013:64 inv_1_Y_013:65 645.682184
78 inv_1_Y_013:65 inv_1_Y_013:66 645.682184
79 inv_1_Y_013:66 u13:B 0
80 inv_1_Y_013:66 inv_1_Y_013:67 645.682184
81 inv_1_Y_013:67 inv_1_Y_013:68 645.682184
82 inv_1_Y_013:68 inv_1_Y_013:69 645.682184
83 inv_1_Y_013:69 inv_1_Y_013:70 645.682184
84 inv_1_Y_013:70 inv_1_Y_013:71 645.682184
85 inv_1_Y_013:71 u14:B 0
86 inv_1_Y_013:71 inv_1_Y_013:72 645.682184
87 inv_1_Y_013:72 inv_1_Y_013:73 645.682184
88 inv_1_Y_013:73 inv_1_Y_013:74 645.682184
89 inv_1_Y_013:74 inv_1_Y_013:75 645.682184
90 inv_1_Y_013:75 inv_1_Y_013:76 645.682184
91 inv_1_Y_013:76 u15:B 0
92 inv_1_Y_013:76 inv_1_Y_013:77 645.682184
93 inv_1_Y_013:77 inv_1_Y_013:78 645.682184
94 inv_1_Y_013:78 inv_1_Y_013:79 645.682184
95 inv_1_Y_013:79 inv_1_Y_013:80 645.682184
96 inv_1_Y_013:80 inv_1_Y_013:81 645.682184
97 inv_1_Y_013:81 u16:B 0
*END
