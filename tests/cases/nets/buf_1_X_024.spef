// Written by abceff nets -seed 1
// Case net buf_1_X_024: buf_1 X driving a comb of fanout 16 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "buf_1_X_024"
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

*D_NET buf_1_X_024 32.6843643
*CONN
*I u0:X O *D sky130_fd_sc_hd__buf_1
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*I u3:A I *D sky130_fd_sc_hd__nand2_1
*I u4:B I *D sky130_fd_sc_hd__xnor2_1
*I u5:B I *D sky130_fd_sc_hd__nand2_1
*I u6:A I *D sky130_fd_sc_hd__xnor2_1
*I u7:A I *D sky130_fd_sc_hd__xnor2_1
*I u8:A I *D sky130_fd_sc_hd__nand2_1
*I u9:A I *D sky130_fd_sc_hd__nand2_1
*I u10:A I *D sky130_fd_sc_hd__xnor2_1
*I u11:A I *D sky130_fd_sc_hd__xnor2_1
*I u12:A I *D sky130_fd_sc_hd__xnor2_1
*I u13:A I *D sky130_fd_sc_hd__nand3_1
*I u14:B I *D sky130_fd_sc_hd__xnor2_1
*I u15:B I *D sky130_fd_sc_hd__nand2_1
*I u16:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 buf_1_X_024:1 0.204277277
2 buf_1_X_024:2 0.817109107
3 buf_1_X_024:3 0.817109107
4 buf_1_X_024:4 0.408554554
5 buf_1_X_024:5 0.817109107
6 buf_1_X_024:6 0.817109107
7 buf_1_X_024:7 0.408554554
8 buf_1_X_024:8 0.817109107
9 buf_1_X_024:9 0.817109107
10 buf_1_X_024:10 0.408554554
11 buf_1_X_024:11 0.817109107
12 buf_1_X_024:12 0.817109107
13 buf_1_X_024:13 0.408554554
14 buf_1_X_024:14 0.817109107
15 buf_1_X_024:15 0.817109107
16 buf_1_X_024:16 0.408554554
17 buf_1_X_024:17 0.817109107
18 buf_1_X_024:18 0.817109107
19 buf_1_X_024:19 0.408554554
20 buf_1_X_024:20 0.817109107
21 buf_1_X_024:21 0.817109107
22 buf_1_X_024:22 0.408554554
23 buf_1_X_024:23 0.817109107
24 buf_1_X_024:24 0.817109107
25 buf_1_X_024:25 0.408554554
26 buf_1_X_024:26 0.817109107
27 buf_1_X_024:27 0.817109107
28 buf_1_X_024:28 0.408554554
29 buf_1_X_024:29 0.817109107
30 buf_1_X_024:30 0.817109107
31 buf_1_X_024:31 0.408554554
32 buf_1_X_024:32 0.817109107
33 buf_1_X_024:33 0.817109107
34 buf_1_X_024:34 0.408554554
35 buf_1_X_024:35 0.817109107
36 buf_1_X_024:36 0.817109107
37 buf_1_X_024:37 0.408554554
38 buf_1_X_024:38 0.817109107
39 buf_1_X_024:39 0.817109107
40 buf_1_X_024:40 0.408554554
41 buf_1_X_024:41 0.817109107
42 buf_1_X_024:42 0.817109107
43 buf_1_X_024:43 0.408554554
44 buf_1_X_024:44 0.817109107
45 buf_1_X_024:45 0.817109107
46 buf_1_X_024:46 0.408554554
47 buf_1_X_024:47 0.612831831
48 buf_1_X_024:48 0.817109107
49 buf_1_X_024:49 0.408554554
*RES
1 u0:X buf_1_X_024:1 0
2 buf_1_X_024:1 buf_1_X_024:2 350.834289
3 buf_1_X_024:2 buf_1_X_024:3 701.668579
4 buf_1_X_024:3 buf_1_X_024:4 701.668579
5 buf_1_X_024:4 u1:B 0
6 buf_1_X_024:2 buf_1_X_024:5 350.834289
7 buf_1_X_024:5 buf_1_X_024:6 701.668579
8 buf_1_X_024:6 buf_1_X_024:7 701.668579
9 buf_1_X_024:7 u2:A 0
10 buf_1_X_024:5 buf_1_X_024:8 350.834289
11 buf_1_X_024:8 buf_1_X_024:9 701.668579
12 buf_1_X_024:9 buf_1_X_024:10 701.668579
13 buf_1_X_024:10 u3:A 0
14 buf_1_X_024:8 buf_1_X_024:11 350.834289
15 buf_1_X_024:11 buf_1_X_024:12 701.668579
16 buf_1_X_024:12 buf_1_X_024:13 701.668579
17 buf_1_X_024:13 u4:B 0
18 buf_1_X_024:11 buf_1_X_024:14 350.834289
19 buf_1_X_024:14 buf_1_X_024:15 701.668579
20 buf_1_X_024:15 buf_1_X_024:16 701.668579
21 buf_1_X_024:16 u5:B 0
22 buf_1_X_024:14 buf_1_X_024:17 350.834289
23 buf_1_X_024:17 buf_1_X_024:18 701.668579
24 buf_1_X_024:18 buf_1_X_024:19 701.668579
25 buf_1_X_024:19 u6:A 0
26 buf_1_X_024:17 buf_1_X_024:20 350.834289
27 buf_1_X_024:20 buf_1_X_024:21 701.668579
28 buf_1_X_024:21 buf_1_X_024:22 701.668579
29 buf_1_X_024:22 u7:A 0
30 buf_1_X_024:20 buf_1_X_024:23 350.834289
31 buf_1_X_024:23 buf_1_X_024:24 701.668579
32 buf_1_X_024:24 buf_1_X_024:25 701.668579
33 buf_1_X_024:25 u8:A 0
34 buf_1_X_024:23 buf_1_X_024:26 350.834289
35 buf_1_X_024:26 buf_1_X_024:27 701.668579
36 buf_1_X_024:27 buf_1_X_024:28 701.668579
37 buf_1_X_024:28 u9:A 0
38 buf_1_X_024:26 buf_1_X_024:29 350.834289
39 buf_1_X_024:29 buf_1_X_024:30 701.668579
40 buf_1_X_024:30 buf_1_X_024:31 701.668579
41 buf_1_X_024:31 u10:A 0
42 buf_1_X_024:29 buf_1_X_024:32 350.834289
43 buf_1_X_024:32 buf_1_X_024:33 701.668579
44 buf_1_X_024:33 buf_1_X_024:34 701.668579
45 buf_1_X_024:34 u11:A 0
46 buf_1_X_024:32 buf_1_X_024:35 350.834289
47 buf_1_X_024:35 buf_1_X_024:36 701.668579
48 buf_1_X_024:36 buf_1_X_024:37 701.668579
49 buf_1_X_024:37 u12:A 0
50 buf_1_X_024:35 buf_1_X_024:38 350.834289
51 buf_1_X_024:38 buf_1_X_024:39 701.668579
52 buf_1_X_024:39 buf_1_X_024:40 701.668579
53 buf_1_X_024:40 u13:A 0
54 buf_1_X_024:38 buf_1_X_024:41 350.834289
55 buf_1_X_024:41 buf_1_X_024:42 701.668579
56 buf_1_X_024:42 buf_1_X_024:43 701.668579
57 buf_1_X_024:43 u14:B 0
58 buf_1_X_024:41 buf_1_X_024:44 350.834289
59 buf_1_X_024:44 buf_1_X_024:45 701.668579
60 buf_1_X_024:45 buf_1_X_024:46 701.668579
61 buf_1_X_024:46 u15:B 0
62 buf_1_X_024:44 buf_1_X_024:47 350.834289
63 buf_1_X_024:47 buf_1_X_024:48 701.668579
64 buf_1_X_024:48 buf_1_X_024:49 701.668579
65 buf_1_X_024:49 u16:A 0
*END
