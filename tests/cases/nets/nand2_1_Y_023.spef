// Written by abceff nets -seed 1
// Case net nand2_1_Y_023: nand2_1 Y driving a comb of fanout 16 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand2_1_Y_023"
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

*D_NET nand2_1_Y_023 47.0490503
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand2_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*I u3:A I *D sky130_fd_sc_hd__xnor2_1
*I u4:B I *D sky130_fd_sc_hd__nand3_1
*I u5:A I *D sky130_fd_sc_hd__nand2_1
*I u6:A I *D sky130_fd_sc_hd__xnor2_1
*I u7:B I *D sky130_fd_sc_hd__nand2_1
*I u8:B I *D sky130_fd_sc_hd__xnor2_1
*I u9:B I *D sky130_fd_sc_hd__xnor2_1
*I u10:B I *D sky130_fd_sc_hd__nand2_1
*I u11:A I *D sky130_fd_sc_hd__xnor2_1
*I u12:B I *D sky130_fd_sc_hd__nand2_1
*I u13:B I *D sky130_fd_sc_hd__nand2_1
*I u14:A I *D sky130_fd_sc_hd__nand2_1
*I u15:B I *D sky130_fd_sc_hd__nand2_1
*I u16:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 nand2_1_Y_023:1 0.294056565
2 nand2_1_Y_023:2 0.980188549
3 nand2_1_Y_023:3 0.784150839
4 nand2_1_Y_023:4 0.784150839
5 nand2_1_Y_023:5 0.392075419
6 nand2_1_Y_023:6 0.980188549
7 nand2_1_Y_023:7 0.784150839
8 nand2_1_Y_023:8 0.784150839
9 nand2_1_Y_023:9 0.392075419
10 nand2_1_Y_023:10 0.980188549
11 nand2_1_Y_023:11 0.784150839
12 nand2_1_Y_023:12 0.784150839
13 nand2_1_Y_023:13 0.392075419
14 nand2_1_Y_023:14 0.980188549
15 nand2_1_Y_023:15 0.784150839
16 nand2_1_Y_023:16 0.784150839
17 nand2_1_Y_023:17 0.392075419
18 nand2_1_Y_023:18 0.980188549
19 nand2_1_Y_023:19 0.784150839
20 nand2_1_Y_023:20 0.784150839
21 nand2_1_Y_023:21 0.392075419
22 nand2_1_Y_023:22 0.980188549
23 nand2_1_Y_023:23 0.784150839
24 nand2_1_Y_023:24 0.784150839
25 nand2_1_Y_023:25 0.392075419
26 nand2_1_Y_023:26 0.980188549
27 nand2_1_Y_023:27 0.784150839
28 nand2_1_Y_023:28 0.784150839
29 nand2_1_Y_023:29 0.392075419
30 nand2_1_Y_023:30 0.980188549
31 nand2_1_Y_023:31 0.784150839
32 nand2_1_Y_023:32 0.784150839
33 nand2_1_Y_023:33 0.392075419
34 nand2_1_Y_023:34 0.980188549
35 nand2_1_Y_023:35 0.784150839
36 nand2_1_Y_023:36 0.784150839
37 nand2_1_Y_023:37 0.392075419
38 nand2_1_Y_023:38 0.980188549
39 nand2_1_Y_023:39 0.784150839
40 nand2_1_Y_023:40 0.784150839
41 nand2_1_Y_023:41 0.392075419
42 nand2_1_Y_023:42 0.980188549
43 nand2_1_Y_023:43 0.784150839
44 nand2_1_Y_023:44 0.784150839
45 nand2_1_Y_023:45 0.392075419
46 nand2_1_Y_023:46 0.980188549
47 nand2_1_Y_023:47 0.784150839
48 nand2_1_Y_023:48 0.784150839
49 nand2_1_Y_023:49 0.392075419
50 nand2_1_Y_023:50 0.980188549
51 nand2_1_Y_023:51 0.784150839
52 nand2_1_Y_023:52 0.784150839
53 nand2_1_Y_023:53 0.392075419
54 nand2_1_Y_023:54 0.980188549
55 nand2_1_Y_023:55 0.784150839
56 nand2_1_Y_023:56 0.784150839
57 nand2_1_Y_023:57 0.392075419
58 nand2_1_Y_023:58 0.980188549
59 nand2_1_Y_023:59 0.784150839
60 nand2_1_Y_023:60 0.784150839
61 nand2_1_Y_023:61 0.392075419
62 nand2_1_Y_023:62 0.686131984
63 nand2_1_Y_023:63 0.784150839
64 nand2_1_Y_023:64 0.784150839
65 nand2_1_Y_023:65 0.392075419
*RES
1 u0:Y nand2_1_Y_023:1 0
2 nand2_1_Y_023:1 nand2_1_Y_023:2 505.024971
3 nand2_1_Y_023:2 nand2_1_Y_023:3 673.366628
4 nand2_1_Y_023:3 nand2_1_Y_023:4 673.366628
5 nand2_1_Y_023:4 nand2_1_Y_023:5 673.366628
6 nand2_1_Y_023:5 u1:B 0
7 nand2_1_Y_023:2 nand2_1_Y_023:6 505.024971
8 nand2_1_Y_023:6 nand2_1_Y_023:7 673.366628
9 nand2_1_Y_023:7 nand2_1_Y_023:8 673.366628
10 nand2_1_Y_023:8 nand2_1_Y_023:9 673.366628
11 nand2_1_Y_023:9 u2:A 0
12 nand2_1_Y_023:6 nand2_1_Y_023:10 505.024971
13 nand2_1_Y_023:10 nand2_1_Y_023:11 673.366628
14 nand2_1_Y_023:11 nand2_1_Y_023:12 673.366628
15 nand2_1_Y_023:12 nand2_1_Y_023:13 673.366628
16 nand2_1_Y_023:13 u3:A 0
17 nand2_1_Y_023:10 nand2_1_Y_023:14 505.024971
18 nand2_1_Y_023:14 nand2_1_Y_023:15 673.366628
19 nand2_1_Y_023:15 nand2_1_Y_023:16 673.366628
20 nand2_1_Y_023:16 nand2_1_Y_023:17 673.366628
21 nand2_1_Y_023:17 u4:B 0
22 nand2_1_Y_023:14 nand2_1_Y_023:18 505.024971
23 nand2_1_Y_023:18 nand2_1_Y_023:19 673.366628
24 nand2_1_Y_023:19 nand2_1_Y_023:20 673.366628
25 nand2_1_Y_023:20 nand2_1_Y_023:21 673.366628
26 nand2_1_Y_023:21 u5:A 0
27 nand2_1_Y_023:18 nand2_1_Y_023:22 505.024971
28 nand2_1_Y_023:22 nand2_1_Y_023:23 673.366628
29 nand2_1_Y_023:23 nand2_1_Y_023:24 673.366628
30 nand2_1_Y_023:24 nand2_1_Y_023:25 673.366628
31 nand2_1_Y_023:25 u6:A 0
32 nand2_1_Y_023:22 nand2_1_Y_023:26 505.024971
33 nand2_1_Y_023:26 nand2_1_Y_023:27 673.366628
34 nand2_1_Y_023:27 nand2_1_Y_023:28 673.366628
35 nand2_1_Y_023:28 nand2_1_Y_023:29 673.366628
36 nand2_1_Y_023:29 u7:B 0
37 nand2_1_Y_023:26 nand2_1_Y_023:30 505.024971
38 nand2_1_Y_023:30 nand2_1_Y_023:31 673.366628
39 nand2_1_Y_023:31 nand2_1_Y_023:32 673.366628
40 nand2_1_Y_023:32 nand2_1_Y_023:33 673.366628
41 nand2_1_Y_023:33 u8:B 0
42 nand2_1_Y_023:30 nand2_1_Y_023:34 505.024971
43 nand2_1_Y_023:34 nand2_1_Y_023:35 673.366628
44 nand2_1_Y_023:35 nand2_1_Y_023:36 673.366628
45 nand2_1_Y_023:36 nand2_1_Y_023:37 673.366628
46 nand2_1_Y_023:37 u9:B 0
47 nand2_1_Y_023:34 nand2_1_Y_023:38 505.024971
48 nand2_1_Y_023:38 nand2_1_Y_023:39 673.366628
49 nand2_1_Y_023:39 nand2_1_Y_023:40 673.366628
50 nand2_1_Y_023:40 nand2_1_Y_023:41 673.366628
51 nand2_1_Y_023:41 u10:B 0
52 nand2_1_Y_023:38 nand2_1_Y_023:42 505.024971
53 nand2_1_Y_023:42 nand2_1_Y_023:43 673.366628
54 nand2_1_Y_023:43 nand2_1_Y_023:44 673.366628
55 nand2_1_Y_023:44 nand2_1_Y_023:45 673.366628
56 nand2_1_Y_023:45 u11:A 0
57 nand2_1_Y_023:42 nand2_1_Y_023:46 505.024971
58 nand2_1_Y_023:46 nand2_1_Y_023:47 673.366628
59 nand2_1_Y_023:47 nand2_1_Y_023:48 673.366628
60 nand2_1_Y_023:48 nand2_1_Y_023:49 673.366628
61 nand2_1_Y_023:49 u12:B 0
62 nand2_1_Y_023:46 nand2_1_Y_023:50 505.024971
63 nand2_1_Y_023:50 nand2_1_Y_023:51 673.366628
64 nand2_1_Y_023:51 nand2_1_Y_023:52 673.366628
65 nand2_1_Y_023:52 nand2_1_Y_023:53 673.366628
66 nand2_1_Y_023:53 u13:B 0
67 nand2_1_Y_023:50 nand2_1_Y_023:54 505.024971
68 nand2_1_Y_023:54 nand2_1_Y_023:55 673.366628
69 nand2_1_Y_023:55 nand2_1_Y_023:56 673.366628
70 nand2_1_Y_023:56 nand2_1_Y_023:57 673.366628
71 nand2_1_Y_023:57 u14:A 0
72 nand2_1_Y_023:54 nand2_1_Y_023:58 505.024971
73 nand2_1_Y_023:58 nand2_1_Y_023:59 673.366628
74 nand2_1_Y_023:59 nand2_1_Y_023:60 673.366628
75 nand2_1_Y_023:60 nand2_1_Y_023:61 673.366628
76 nand2_1_Y_023:61 u15:B 0
77 nand2_1_Y_023:58 nand2_1_Y_023:62 505.024971
78 nand2_1_Y_023:62 nand2_1_Y_023:63 673.366628
79 nand2_1_Y_023:63 nand2_1_Y_023:64 673.366628
80 nand2_1_Y_023:64 nand2_1_Y_023:65 673.366628
81 nand2_1_Y_023:65 u16:B 0
*END
