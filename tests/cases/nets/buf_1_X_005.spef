// Written by abceff nets -seed 1
// Case net buf_1_X_005: buf_1 X driving a htree of fanout 16 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "buf_1_X_005"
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

*D_NET buf_1_X_005 34.8789858
*CONN
*I u0:X O *D sky130_fd_sc_hd__buf_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*I u3:B I *D sky130_fd_sc_hd__xnor2_1
*I u4:A I *D sky130_fd_sc_hd__xnor2_1
*I u5:B I *D sky130_fd_sc_hd__xnor2_1
*I u6:A I *D sky130_fd_sc_hd__xnor2_1
*I u7:A I *D sky130_fd_sc_hd__nand2_1
*I u8:B I *D sky130_fd_sc_hd__xnor2_1
*I u9:A I *D sky130_fd_sc_hd__xnor2_1
*I u10:B I *D sky130_fd_sc_hd__xnor2_1
*I u11:B I *D sky130_fd_sc_hd__nand3_1
*I u12:B I *D sky130_fd_sc_hd__xnor2_1
*I u13:B I *D sky130_fd_sc_hd__xnor2_1
*I u14:B I *D sky130_fd_sc_hd__nand2_1
*I u15:B I *D sky130_fd_sc_hd__xnor2_1
*I u16:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 buf_1_X_005:1 0.435987323
2 buf_1_X_005:2 0.871974646
3 buf_1_X_005:3 0.871974646
4 buf_1_X_005:4 0.871974646
5 buf_1_X_005:5 1.30796197
6 buf_1_X_005:6 0.871974646
7 buf_1_X_005:7 1.30796197
8 buf_1_X_005:8 0.871974646
9 buf_1_X_005:9 1.30796197
10 buf_1_X_005:10 1.30796197
11 buf_1_X_005:11 0.435987323
12 buf_1_X_005:12 0.435987323
13 buf_1_X_005:13 1.30796197
14 buf_1_X_005:14 0.435987323
15 buf_1_X_005:15 0.435987323
16 buf_1_X_005:16 0.871974646
17 buf_1_X_005:17 1.30796197
18 buf_1_X_005:18 1.30796197
19 buf_1_X_005:19 0.435987323
20 buf_1_X_005:20 0.435987323
21 buf_1_X_005:21 1.30796197
22 buf_1_X_005:22 0.435987323
23 buf_1_X_005:23 0.435987323
24 buf_1_X_005:24 0.871974646
25 buf_1_X_005:25 1.30796197
26 buf_1_X_005:26 0.871974646
27 buf_1_X_005:27 1.30796197
28 buf_1_X_005:28 1.30796197
29 buf_1_X_005:29 0.435987323
30 buf_1_X_005:30 0.435987323
31 buf_1_X_005:31 1.30796197
32 buf_1_X_005:32 0.435987323
33 buf_1_X_005:33 0.435987323
34 buf_1_X_005:34 0.871974646
35 buf_1_X_005:35 1.30796197
36 buf_1_X_005:36 1.30796197
37 buf_1_X_005:37 0.435987323
38 buf_1_X_005:38 0.435987323
39 buf_1_X_005:39 1.30796197
40 buf_1_X_005:40 0.435987323
41 buf_1_X_005:41 0.435987323
*RES
1 u0:X buf_1_X_005:1 0
2 buf_1_X_005:1 buf_1_X_005:2 748.782758
3 buf_1_X_005:2 buf_1_X_005:3 748.782758
4 buf_1_X_005:3 buf_1_X_005:4 748.782758
5 buf_1_X_005:4 buf_1_X_005:5 748.782758
6 buf_1_X_005:5 buf_1_X_005:6 748.782758
7 buf_1_X_005:6 buf_1_X_005:7 748.782758
8 buf_1_X_005:7 buf_1_X_005:8 748.782758
9 buf_1_X_005:8 buf_1_X_005:9 748.782758
10 buf_1_X_005:9 buf_1_X_005:10 748.782758
11 buf_1_X_005:10 buf_1_X_005:11 748.782758
12 buf_1_X_005:11 u1:A 0
13 buf_1_X_005:10 buf_1_X_005:12 748.782758
14 buf_1_X_005:12 u2:A 0
15 buf_1_X_005:9 buf_1_X_005:13 748.782758
16 buf_1_X_005:13 buf_1_X_005:14 748.782758
17 buf_1_X_005:14 u3:B 0
18 buf_1_X_005:13 buf_1_X_005:15 748.782758
19 buf_1_X_005:15 u4:A 0
20 buf_1_X_005:7 buf_1_X_005:16 748.782758
21 buf_1_X_005:16 buf_1_X_005:17 748.782758
22 buf_1_X_005:17 buf_1_X_005:18 748.782758
23 buf_1_X_005:18 buf_1_X_005:19 748.782758
24 buf_1_X_005:19 u5:B 0
25 buf_1_X_005:18 buf_1_X_005:20 748.782758
26 buf_1_X_005:20 u6:A 0
27 buf_1_X_005:17 buf_1_X_005:21 748.782758
28 buf_1_X_005:21 buf_1_X_005:22 748.782758
29 buf_1_X_005:22 u7:A 0
30 buf_1_X_005:21 buf_1_X_005:23 748.782758
31 buf_1_X_005:23 u8:B 0
32 buf_1_X_005:5 buf_1_X_005:24 748.782758
33 buf_1_X_005:24 buf_1_X_005:25 748.782758
34 buf_1_X_005:25 buf_1_X_005:26 748.782758
35 buf_1_X_005:26 buf_1_X_005:27 748.782758
36 buf_1_X_005:27 buf_1_X_005:28 748.782758
37 buf_1_X_005:28 buf_1_X_005:29 748.782758
38 buf_1_X_005:29 u9:A 0
39 buf_1_X_005:28 buf_1_X_005:30 748.782758
40 buf_1_X_005:30 u10:B 0
41 buf_1_X_005:27 buf_1_X_005:31 748.782758
42 buf_1_X_005:31 buf_1_X_005:32 748.782758
43 buf_1_X_005:32 u11:B 0
44 buf_1_X_005:31 buf_1_X_005:33 748.782758
45 buf_1_X_005:33 u12:B 0
46 buf_1_X_005:25 buf_1_X_005:34 748.782758
47 buf_1_X_005:34 buf_1_X_005:35 748.782758
48 buf_1_X_005:35 buf_1_X_005:36 748.782758
49 buf_1_X_005:36 buf_1_X_005:37 748.782758
50 buf_1_X_005:37 u13:B 0
51 buf_1_X_005:36 buf_1_X_005:38 748.782758
52 buf_1_X_005:38 u14:B 0
53 buf_1_X_005:35 buf_1_X_005:39 748.782758
54 buf_1_X_005:39 buf_1_X_005:40 748.782758
55 buf_1_X_005:40 u15:B 0
56 buf_1_X_005:39 buf_1_X_005:41 748.782758
57 buf_1_X_005:41 u16:A 0
*END
