// Written by abceff nets -seed 1
// Case net inv_1_Y_028: inv_1 Y driving a comb of fanout 16 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "inv_1_Y_028"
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

*D_NET inv_1_Y_028 41.7947385
*CONN
*I u0:Y O *D sky130_fd_sc_hd__inv_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*I u3:A I *D sky130_fd_sc_hd__xnor2_1
*I u4:B I *D sky130_fd_sc_hd__xnor2_1
*I u5:B I *D sky130_fd_sc_hd__xnor2_1
*I u6:B I *D sky130_fd_sc_hd__nand2_1
*I u7:B I *D sky130_fd_sc_hd__xnor2_1
*I u8:B I *D sky130_fd_sc_hd__xnor2_1
*I u9:A I *D sky130_fd_sc_hd__nand2_1
*I u10:B I *D sky130_fd_sc_hd__xnor2_1
*I u11:A I *D sky130_fd_sc_hd__xnor2_1
*I u12:A I *D sky130_fd_sc_hd__nand2_1
*I u13:A I *D sky130_fd_sc_hd__nand3_1
*I u14:B I *D sky130_fd_sc_hd__nand2_1
*I u15:A I *D sky130_fd_sc_hd__xnor2_1
*I u16:A I *D sky130_fd_sc_hd__nand3_1
*CAP
1 inv_1_Y_028:1 0.261217115
2 inv_1_Y_028:2 0.870723718
3 inv_1_Y_028:3 0.696578974
4 inv_1_Y_028:4 0.696578974
5 inv_1_Y_028:5 0.348289487
6 inv_1_Y_028:6 0.870723718
7 inv_1_Y_028:7 0.696578974
8 inv_1_Y_028:8 0.696578974
9 inv_1_Y_028:9 0.348289487
10 inv_1_Y_028:10 0.870723718
11 inv_1_Y_028:11 0.696578974
12 inv_1_Y_028:12 0.696578974
13 inv_1_Y_028:13 0.348289487
14 inv_1_Y_028:14 0.870723718
15 inv_1_Y_028:15 0.696578974
16 inv_1_Y_028:16 0.696578974
17 inv_1_Y_028:17 0.348289487
18 inv_1_Y_028:18 0.870723718
19 inv_1_Y_028:19 0.696578974
20 inv_1_Y_028:20 0.696578974
21 inv_1_Y_028:21 0.348289487
22 inv_1_Y_028:22 0.870723718
23 inv_1_Y_028:23 0.696578974
24 inv_1_Y_028:24 0.696578974
25 inv_1_Y_028:25 0.348289487
26 inv_1_Y_028:26 0.870723718
27 inv_1_Y_028:27 0.696578974
28 inv_1_Y_028:28 0.696578974
29 inv_1_Y_028:29 0.348289487
30 inv_1_Y_028:30 0.870723718
31 inv_1_Y_028:31 0.696578974
32 inv_1_Y_028:32 0.696578974
33 inv_1_Y_028:33 0.348289487
34 inv_1_Y_028:34 0.870723718
35 inv_1_Y_028:35 0.696578974
36 inv_1_Y_028:36 0.696578974
37 inv_1_Y_028:37 0.348289487
38 inv_1_Y_028:38 0.870723718
39 inv_1_Y_028:39 0.696578974
40 inv_1_Y_028:40 0.696578974
41 inv_1_Y_028:41 0.348289487
42 inv_1_Y_028:42 0.870723718
43 inv_1_Y_028:43 0.696578974
44 inv_1_Y_028:44 0.696578974
45 inv_1_Y_028:45 0.348289487
46 inv_1_Y_028:46 0.870723718
47 inv_1_Y_028:47 0.696578974
48 inv_1_Y_028:48 0.696578974
49 inv_1_Y_028:49 0.348289487
50 inv_1_Y_028:50 0.870723718
51 inv_1_Y_028:51 0.696578974
52 inv_1_Y_028:52 0.696578974
53 inv_1_Y_028:53 0.348289487
54 inv_1_Y_028:54 0.870723718
55 inv_1_Y_028:55 0.696578974
56 inv_1_Y_028:56 0.696578974
57 inv_1_Y_028:57 0.348289487
58 inv_1_Y_028:58 0.870723718
59 inv_1_Y_028:59 0.696578974
60 inv_1_Y_028:60 0.696578974
61 inv_1_Y_028:61 0.348289487
62 inv_1_Y_028:62 0.609506603
63 inv_1_Y_028:63 0.696578974
64 inv_1_Y_028:64 0.696578974
65 inv_1_Y_028:65 0.348289487
*RES
1 u0:Y inv_1_Y_028:1 0
2 inv_1_Y_028:1 inv_1_Y_028:2 448.625136
3 inv_1_Y_028:2 inv_1_Y_028:3 598.166848
4 inv_1_Y_028:3 inv_1_Y_028:4 598.166848
5 inv_1_Y_028:4 inv_1_Y_028:5 598.166848
6 inv_1_Y_028:5 u1:B 0
7 inv_1_Y_028:2 inv_1_Y_028:6 448.625136
8 inv_1_Y_028:6 inv_1_Y_028:7 598.166848
9 inv_1_Y_028:7 inv_1_Y_028:8 598.166848
10 inv_1_Y_028:8 inv_1_Y_028:9 598.166848
11 inv_1_Y_028:9 u2:B 0
12 inv_1_Y_028:6 inv_1_Y_028:10 448.625136
13 inv_1_Y_028:10 inv_1_Y_028:11 598.166848
14 inv_1_Y_028:11 inv_1_Y_028:12 598.166848
15 inv_1_Y_028:12 inv_1_Y_028:13 598.166848
16 inv_1_Y_028:13 u3:A 0
17 inv_1_Y_028:10 inv_1_Y_028:14 448.625136
18 inv_1_Y_028:14 inv_1_Y_028:15 598.166848
19 inv_1_Y_028:15 inv_1_Y_028:16 598.166848
20 inv_1_Y_028:16 inv_1_Y_028:17 598.166848
21 inv_1_Y_028:17 u4:B 0
22 inv_1_Y_028:14 inv_1_Y_028:18 448.625136
23 inv_1_Y_028:18 inv_1_Y_028:19 598.166848
24 inv_1_Y_028:19 inv_1_Y_028:20 598.166848
25 inv_1_Y_028:20 inv_1_Y_028:21 598.166848
26 inv_1_Y_028:21 u5:B 0
27 inv_1_Y_028:18 inv_1_Y_028:22 448.625136
28 inv_1_Y_028:22 inv_1_Y_028:23 598.166848
29 inv_1_Y_028:23 inv_1_Y_028:24 598.166848
30 inv_1_Y_028:24 inv_1_Y_028:25 598.166848
31 inv_1_Y_028:25 u6:B 0
32 inv_1_Y_028:22 inv_1_Y_028:26 448.625136
33 inv_1_Y_028:26 inv_1_Y_028:27 598.166848
34 inv_1_Y_028:27 inv_1_Y_028:28 598.166848
35 inv_1_Y_028:28 inv_1_Y_028:29 598.166848
36 inv_1_Y_028:29 u7:B 0
37 inv_1_Y_028:26 inv_1_Y_028:30 448.625136
38 inv_1_Y_028:30 inv_1_Y_028:31 598.166848
39 inv_1_Y_028:31 inv_1_Y_028:32 598.166848
40 inv_1_Y_028:32 inv_1_Y_028:33 598.166848
41 inv_1_Y_028:33 u8:B 0
42 inv_1_Y_028:30 inv_1_Y_028:34 448.625136
43 inv_1_Y_028:34 inv_1_Y_028:35 598.166848
44 inv_1_Y_028:35 inv_1_Y_028:36 598.166848
45 inv_1_Y_028:36 inv_1_Y_028:37 598.166848
46 inv_1_Y_028:37 u9:A 0
47 inv_1_Y_028:34 inv_1_Y_028:38 448.625136
48 inv_1_Y_028:38 inv_1_Y_028:39 598.166848
49 inv_1_Y_028:39 inv_1_Y_028:40 598.166848
50 inv_1_Y_028:40 inv_1_Y_028:41 598.166848
51 inv_1_Y_028:41 u10:B 0
52 inv_1_Y_028:38 inv_1_Y_028:42 448.625136
53 inv_1_Y_028:42 inv_1_Y_028:43 598.166848
54 inv_1_Y_028:43 inv_1_Y_028:44 598.166848
55 inv_1_Y_028:44 inv_1_Y_028:45 598.166848
56 inv_1_Y_028:45 u11:A 0
57 inv_1_Y_028:42 inv_1_Y_028:46 448.625136
58 inv_1_Y_028:46 inv_1_Y_028:47 598.166848
59 inv_1_Y_028:47 inv_1_Y_028:48 598.166848
60 inv_1_Y_028:48 inv_1_Y_028:49 598.166848
61 inv_1_Y_028:49 u12:A 0
62 inv_1_Y_028:46 inv_1_Y_028:50 448.625136
63 inv_1_Y_028:50 inv_1_Y_028:51 598.166848
64 inv_1_Y_028:51 inv_1_Y_028:52 598.166848
65 inv_1_Y_028:52 inv_1_Y_028:53 598.166848
66 inv_1_Y_028:53 u13:A 0
67 inv_1_Y_028:50 inv_1_Y_028:54 448.625136
68 inv_1_Y_028:54 inv_1_Y_028:55 598.166848
69 inv_1_Y_028:55 inv_1_Y_028:56 598.166848
70 inv_1_Y_028:56 inv_1_Y_028:57 598.166848
71 inv_1_Y_028:57 u14:B 0
72 inv_1_Y_028:54 inv_1_Y_028:58 448.625136
73 inv_1_Y_028:58 inv_1_Y_028:59 598.166848
74 inv_1_Y_028:59 inv_1_Y_028:60 598.166848
75 inv_1_Y_028:60 inv_1_Y_028:61 598.166848
76 inv_1_Y_028:61 u15:A 0
77 inv_1_Y_028:58 inv_1_Y_028:62 448.625136
78 inv_1_Y_028:62 inv_1_Y_028:63 598.166848
79 inv_1_Y_028:63 inv_1_Y_028:64 598.166848
80 inv_1_Y_028:64 inv_1_Y_028:65 598.166848
81 inv_1_Y_028:65 u16:A 0
*END
