// Written by abceff nets -seed 1
// Case net nand3_1_Y_019: nand3_1 Y driving a htree of fanout 16 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand3_1_Y_019"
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

*D_NET nand3_1_Y_019 31.6496139
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand3_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*I u3:B I *D sky130_fd_sc_hd__nand2_1
*I u4:A I *D sky130_fd_sc_hd__xnor2_1
*I u5:B I *D sky130_fd_sc_hd__nand2_1
*I u6:B I *D sky130_fd_sc_hd__xnor2_1
*I u7:A I *D sky130_fd_sc_hd__xnor2_1
*I u8:A I *D sky130_fd_sc_hd__xnor2_1
*I u9:A I *D sky130_fd_sc_hd__nand2_1
*I u10:B I *D sky130_fd_sc_hd__xnor2_1
*I u11:A I *D sky130_fd_sc_hd__xnor2_1
*I u12:C I *D sky130_fd_sc_hd__nand3_1
*I u13:B I *D sky130_fd_sc_hd__nand2_1
*I u14:B I *D sky130_fd_sc_hd__xnor2_1
*I u15:B I *D sky130_fd_sc_hd__xnor2_1
*I u16:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 nand3_1_Y_019:1 0.395620174
2 nand3_1_Y_019:2 0.791240348
3 nand3_1_Y_019:3 0.791240348
4 nand3_1_Y_019:4 0.791240348
5 nand3_1_Y_019:5 1.18686052
6 nand3_1_Y_019:6 0.791240348
7 nand3_1_Y_019:7 1.18686052
8 nand3_1_Y_019:8 0.791240348
9 nand3_1_Y_019:9 1.18686052
10 nand3_1_Y_019:10 1.18686052
11 nand3_1_Y_019:11 0.395620174
12 nand3_1_Y_019:12 0.395620174
13 nand3_1_Y_019:13 1.18686052
14 nand3_1_Y_019:14 0.395620174
15 nand3_1_Y_019:15 0.395620174
16 nand3_1_Y_019:16 0.791240348
17 nand3_1_Y_019:17 1.18686052
18 nand3_1_Y_019:18 1.18686052
19 nand3_1_Y_019:19 0.395620174
20 nand3_1_Y_019:20 0.395620174
21 nand3_1_Y_019:21 1.18686052
22 nand3_1_Y_019:22 0.395620174
23 nand3_1_Y_019:23 0.395620174
24 nand3_1_Y_019:24 0.791240348
25 nand3_1_Y_019:25 1.18686052
26 nand3_1_Y_019:26 0.791240348
27 nand3_1_Y_019:27 1.18686052
28 nand3_1_Y_019:28 1.18686052
29 nand3_1_Y_019:29 0.395620174
30 nand3_1_Y_019:30 0.395620174
31 nand3_1_Y_019:31 1.18686052
32 nand3_1_Y_019:32 0.395620174
33 nand3_1_Y_019:33 0.395620174
34 nand3_1_Y_019:34 0.791240348
35 nand3_1_Y_019:35 1.18686052
36 nand3_1_Y_019:36 1.18686052
37 nand3_1_Y_019:37 0.395620174
38 nand3_1_Y_019:38 0.395620174
39 nand3_1_Y_019:39 1.18686052
40 nand3_1_Y_019:40 0.395620174
41 nand3_1_Y_019:41 0.395620174
*RES
1 u0:Y nand3_1_Y_019:1 0
2 nand3_1_Y_019:1 nand3_1_Y_019:2 679.454538
3 nand3_1_Y_019:2 nand3_1_Y_019:3 679.454538
4 nand3_1_Y_019:3 nand3_1_Y_019:4 679.454538
5 nand3_1_Y_019:4 nand3_1_Y_019:5 679.454538
6 nand3_1_Y_019:5 nand3_1_Y_019:6 679.454538
7 nand3_1_Y_019:6 nand3_1_Y_019:7 679.454538
8 nand3_1_Y_019:7 nand3_1_Y_019:8 679.454538
9 nand3_1_Y_019:8 nand3_1_Y_019:9 679.454538
10 nand3_1_Y_019:9 nand3_1_Y_019:10 679.454538
11 nand3_1_Y_019:10 nand3_1_Y_019:11 679.454538
12 nand3_1_Y_019:11 u1:A 0
13 nand3_1_Y_019:10 nand3_1_Y_019:12 679.454538
14 nand3_1_Y_019:12 u2:A 0
15 nand3_1_Y_019:9 nand3_1_Y_019:13 679.454538
16 nand3_1_Y_019:13 nand3_1_Y_019:14 679.454538
17 nand3_1_Y_019:14 u3:B 0
18 nand3_1_Y_019:13 nand3_1_Y_019:15 679.454538
19 nand3_1_Y_019:15 u4:A 0
20 nand3_1_Y_019:7 nand3_1_Y_019:16 679.454538
21 nand3_1_Y_019:16 nand3_1_Y_019:17 679.454538
22 nand3_1_Y_019:17 nand3_1_Y_019:18 679.454538
23 nand3_1_Y_019:18 nand3_1_Y_019:19 679.454538
24 nand3_1_Y_019:19 u5:B 0
25 nand3_1_Y_019:18 nand3_1_Y_019:20 679.454538
26 nand3_1_Y_019:20 u6:B 0
27 nand3_1_Y_019:17 nand3_1_Y_019:21 679.454538
28 nand3_1_Y_019:21 nand3_1_Y_019:22 679.454538
29 nand3_1_Y_019:22 u7:A 0
30 nand3_1_Y_019:21 nand3_1_Y_019:23 679.454538
31 nand3_1_Y_019:23 u8:A 0
32 nand3_1_Y_019:5 nand3_1_Y_019:24 679.454538
33 nand3_1_Y_019:24 nand3_1_Y_019:25 679.454538
34 nand3_1_Y_019:25 nand3_1_Y_019:26 679.454538
35 nand3_1_Y_019:26 nand3_1_Y_019:27 679.454538
36 nand3_1_Y_019:27 nand3_1_Y_019:28 679.454538
37 nand3_1_Y_019:28 nand3_1_Y_019:29 679.454538
38 nand3_1_Y_019:29 u9:A 0
39 nand3_1_Y_019:28 nand3_1_Y_019:30 679.454538
40 nand3_1_Y_019:30 u10:B 0
41 nand3_1_Y_019:27 nand3_1_Y_019:31 679.454538
42 nand3_1_Y_019:31 nand3_1_Y_019:32 679.454538
43 nand3_1_Y_019:32 u11:A 0
44 nand3_1_Y_019:31 nand3_1_Y_019:33 679.454538
45 nand3_1_Y_019:33 u12:C 0
46 nand3_1_Y_019:25 nand3_1_Y_019:34 679.454538
47 nand3_1_Y_019:34 nand3_1_Y_019:35 679.454538
48 nand3_1_Y_019:35 nand3_1_Y_019:36 679.454538
49 nand3_1_Y_019:36 nand3_1_Y_019:37 679.454538
50 nand3_1_Y_019:37 u13:B 0
51 nand3_1_Y_019:36 nand3_1_Y_019:38 679.454538
52 nand3_1_Y_019:38 u14:B 0
53 nand3_1_Y_019:35 nand3_1_Y_019:39 679.454538
54 nand3_1_Y_019:39 nand3_1_Y_019:40 679.454538
55 nand3_1_Y_019:40 u15:B 0
56 nand3_1_Y_019:39 nand3_1_Y_019:41 679.454538
57 nand3_1_Y_019:41 u16:A 0
*END
