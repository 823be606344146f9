// Written by abceff nets -seed 1
// Case net buf_1_X_006: buf_1 X driving a comb of fanout 16 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "buf_1_X_006"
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

*D_NET buf_1_X_006 42.785979
*CONN
*I u0:X O *D sky130_fd_sc_hd__buf_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*I u2:B I *D sky130_fd_sc_hd__nand2_1
*I u3:A I *D sky130_fd_sc_hd__xnor2_1
*I u4:A I *D sky130_fd_sc_hd__nand2_1
*I u5:B I *D sky130_fd_sc_hd__xnor2_1
*I u6:B I *D sky130_fd_sc_hd__xnor2_1
*I u7:B I *D sky130_fd_sc_hd__nand2_1
*I u8:B I *D sky130_fd_sc_hd__xnor2_1
*I u9:A I *D sky130_fd_sc_hd__nand2_1
*I u10:B I *D sky130_fd_sc_hd__nand2_1
*I u11:A I *D sky130_fd_sc_hd__xnor2_1
*I u12:B I *D sky130_fd_sc_hd__nand2_1
*I u13:A I *D sky130_fd_sc_hd__xnor2_1
*I u14:A I *D sky130_fd_sc_hd__nand2_1
*I u15:B I *D sky130_fd_sc_hd__xnor2_1
*I u16:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 buf_1_X_006:1 0.267412369
2 buf_1_X_006:2 0.891374562
3 buf_1_X_006:3 0.71309965
4 buf_1_X_006:4 0.71309965
5 buf_1_X_006:5 0.356549825
6 buf_1_X_006:6 0.891374562
7 buf_1_X_006:7 0.71309965
8 buf_1_X_006:8 0.71309965
9 buf_1_X_006:9 0.356549825
10 buf_1_X_006:10 0.891374562
11 buf_1_X_006:11 0.71309965
12 buf_1_X_006:12 0.71309965
13 buf_1_X_006:13 0.356549825
14 buf_1_X_006:14 0.891374562
15 buf_1_X_006:15 0.71309965
16 buf_1_X_006:16 0.71309965
17 buf_1_X_006:17 0.356549825
18 buf_1_X_006:18 0.891374562
19 buf_1_X_006:19 0.71309965
20 buf_1_X_006:20 0.71309965
21 buf_1_X_006:21 0.356549825
22 buf_1_X_006:22 0.891374562
23 buf_1_X_006:23 0.71309965
24 buf_1_X_006:24 0.71309965
25 buf_1_X_006:25 0.356549825
26 buf_1_X_006:26 0.891374562
27 buf_1_X_006:27 0.71309965
28 buf_1_X_006:28 0.71309965
29 buf_1_X_006:29 0.356549825
30 buf_1_X_006:30 0.891374562
31 buf_1_X_006:31 0.71309965
32 buf_1_X_006:32 0.71309965
33 buf_1_X_006:33 0.356549825
34 buf_1_X_006:34 0.891374562
35 buf_1_X_006:35 0.71309965
36 buf_1_X_006:36 0.71309965
37 buf_1_X_006:37 0.356549825
38 buf_1_X_006:38 0.891374562
39 buf_1_X_006:39 0.71309965
40 buf_1_X_006:40 0.71309965
41 buf_1_X_006:41 0.356549825
42 buf_1_X_006:42 0.891374562
43 buf_1_X_006:43 0.71309965
44 buf_1_X_006:44 0.71309965
45 buf_1_X_006:45 0.356549825
46 buf_1_X_006:46 0.891374562
47 buf_1_X_006:47 0.71309965
48 buf_1_X_006:48 0.71309965
49 buf_1_X_006:49 0.356549825
50 buf_1_X_006:50 0.891374562
51 buf_1_X_006:51 0.71309965
52 buf_1_X_006:52 0.71309965
53 buf_1_X_006:53 0.356549825
54 buf_1_X_006:54 0.891374562
55 buf_1_X_006:55 0.71309965
56 buf_1_X_006:56 0.71309965
57 buf_1_X_006:57 0.356549825
58 buf_1_X_006:58 0.891374562
59 buf_1_X_006:59 0.71309965
60 buf_1_X_006:60 0.71309965
61 buf_1_X_006:61 0.356549825
62 buf_1_X_006:62 0.623962193
63 buf_1_X_006:63 0.71309965
64 buf_1_X_006:64 0.71309965
65 buf_1_X_006:65 0.356549825
*RES
1 u0:X buf_1_X_006:1 0
2 buf_1_X_006:1 buf_1_X_006:2 459.265121
3 buf_1_X_006:2 buf_1_X_006:3 612.353495
4 buf_1_X_006:3 buf_1_X_006:4 612.353495
5 buf_1_X_006:4 buf_1_X_006:5 612.353495
6 buf_1_X_006:5 u1:A 0
7 buf_1_X_006:2 buf_1_X_006:6 459.265121
8 buf_1_X_006:6 buf_1_X_006:7 612.353495
9 buf_1_X_006:7 buf_1_X_006:8 612.353495
10 buf_1_X_006:8 buf_1_X_006:9 612.353495
11 buf_1_X_006:9 u2:B 0
12 buf_1_X_006:6 buf_1_X_006:10 459.265121
13 buf_1_X_006:10 buf_1_X_006:11 612.353495
14 buf_1_X_006:11 buf_1_X_006:12 612.353495
15 buf_1_X_006:12 buf_1_X_006:13 612.353495
16 buf_1_X_006:13 u3:A 0
17 buf_1_X_006:10 buf_1_X_006:14 459.265121
18 buf_1_X_006:14 buf_1_X_006:15 612.353495
19 buf_1_X_006:15 buf_1_X_006:16 612.353495
20 buf_1_X_006:16 buf_1_X_006:17 612.353495
21 buf_1_X_006:17 u4:A 0
22 buf_1_X_006:14 buf_1_X_006:18 459.265121
23 buf_1_X_006:18 buf_1_X_006:19 612.353495
24 buf_1_X_006:19 buf_1_X_006:20 612.353495
25 buf_1_X_006:20 buf_1_X_006:21 612.353495
26 buf_1_X_006:21 u5:B 0
27 buf_1_X_006:18 buf_1_X_006:22 459.265121
28 buf_1_X_006:22 buf_1_X_006:23 612.353495
29 buf_1_X_006:23 buf_1_X_006:24 612.353495
30 buf_1_X_006:24 buf_1_X_006:25 612.353495
31 buf_1_X_006:25 u6:B 0
32 buf_1_X_006:22 buf_1_X_006:26 459.265121
33 buf_1_X_006:26 buf_1_X_006:27 612.353495
34 buf_1_X_006:27 buf_1_X_006:28 612.353495
35 buf_1_X_006:28 buf_1_X_006:29 612.353495
36 buf_1_X_006:29 u7:B 0
37 buf_1_X_006:26 buf_1_X_006:30 459.265121
38 buf_1_X_006:30 buf_1_X_006:31 612.353495
39 buf_1_X_006:31 buf_1_X_006:32 612.353495
40 buf_1_X_006:32 buf_1_X_006:33 612.353495
41 buf_1_X_006:33 u8:B 0
42 buf_1_X_006:30 buf_1_X_006:34 459.265121
43 buf_1_X_006:34 buf_1_X_006:35 612.353495
44 buf_1_X_006:35 buf_1_X_006:36 612.353495
45 buf_1_X_006:36 buf_1_X_006:37 612.353495
46 buf_1_X_006:37 u9:A 0
47 buf_1_X_006:34 buf_1_X_006:38 459.265121
48 buf_1_X_006:38 buf_1_X_006:39 612.353495
49 buf_1_X_006:39 buf_1_X_006:40 612.353495
50 buf_1_X_006:40 buf_1_X_006:41 612.353495
51 buf_1_X_006:41 u10:B 0
52 buf_1_X_006:38 buf_1_X_006:42 459.265121
53 buf_1_X_006:42 buf_1_X_006:43 612.353495
54 buf_1_X_006:43 buf_1_X_006:44 612.353495
55 buf_1_X_006:44 buf_1_X_006:45 612.353495
56 buf_1_X_006:45 u11:A 0
57 buf_1_X_006:42 buf_1_X_006:46 459.265121
58 buf_1_X_006:46 buf_1_X_006:47 612.353495
59 buf_1_X_006:47 buf_1_X_006:48 612.353495
60 buf_1_X_006:48 buf_1_X_006:49 612.353495
61 buf_1_X_006:49 u12:B 0
62 buf_1_X_006:46 buf_1_X_006:50 459.265121
63 buf_1_X_006:50 buf_1_X_006:51 612.353495
64 buf_1_X_006:51 buf_1_X_006:52 612.353495
65 buf_1_X_006:52 buf_1_X_006:53 612.353495
66 buf_1_X_006:53 u13:A 0
67 buf_1_X_006:50 buf_1_X_006:54 459.265121
68 buf_1_X_006:54 buf_1_X_006:55 612.353495
69 buf_1_X_006:55 buf_1_X_006:56 612.353495
70 buf_1_X_006:56 buf_1_X_006:57 612.353495
71 buf_1_X_006:57 u14:A 0
72 buf_1_X_006:54 buf_1_X_006:58 459.265121
73 buf_1_X_006:58 buf_1_X_006:59 612.353495
74 buf_1_X_006:59 buf_1_X_006:60 612.353495
75 buf_1_X_006:60 buf_1_X_006:61 612.353495
76 buf_1_X_006:61 u15:B 0
77 buf_1_X_006:58 buf_1_X_006:62 459.265121
78 buf_1_X_006:62 buf_1_X_006:63 612.353495
79 buf_1_X_006:63 buf_1_X_006:64 612.353495
80 buf_1_X_006:64 buf_1_X_006:65 612.353495
81 buf_1_X_006:65 u16:A 0
*END
