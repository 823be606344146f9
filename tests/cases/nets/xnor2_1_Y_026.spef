// Written by abceff nets -seed 1
// Case net xnor2_1_Y_026: xnor2_1 Y driving a htree of fanout 8 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "xnor2_1_Y_026"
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

*D_NET xnor2_1_Y_026 18.7555184
*CONN
*I u0:Y O *D sky130_fd_sc_hd__xnor2_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*I u3:B I *D sky130_fd_sc_hd__nand2_1
*I u4:B I *D sky130_fd_sc_hd__xnor2_1
*I u5:A I *D sky130_fd_sc_hd__xnor2_1
*I u6:A I *D sky130_fd_sc_hd__nand2_1
*I u7:B I *D sky130_fd_sc_hd__xnor2_1
*I u8:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 xnor2_1_Y_026:1 0.390739966
2 xnor2_1_Y_026:2 0.781479933
3 xnor2_1_Y_026:3 0.781479933
4 xnor2_1_Y_026:4 0.781479933
5 xnor2_1_Y_026:5 1.1722199
6 xnor2_1_Y_026:6 0.781479933
7 xnor2_1_Y_026:7 1.1722199
8 xnor2_1_Y_026:8 0.781479933
9 xnor2_1_Y_026:9 1.1722199
10 xnor2_1_Y_026:10 0.390739966
11 xnor2_1_Y_026:11 0.390739966
12 xnor2_1_Y_026:12 0.781479933
13 xnor2_1_Y_026:13 1.1722199
14 xnor2_1_Y_026:14 0.390739966
15 xnor2_1_Y_026:15 0.390739966
16 xnor2_1_Y_026:16 0.781479933
17 xnor2_1_Y_026:17 1.1722199
18 xnor2_1_Y_026:18 0.781479933
19 xnor2_1_Y_026:19 1.1722199
20 xnor2_1_Y_026:20 0.390739966
21 xnor2_1_Y_026:21 0.390739966
22 xnor2_1_Y_026:22 0.781479933
23 xnor2_1_Y_026:23 1.1722199
24 xnor2_1_Y_026:24 0.390739966
25 xnor2_1_Y_026:25 0.390739966
*RES
1 u0:Y xnor2_1_Y_026:1 0
2 xnor2_1_Y_026:1 xnor2_1_Y_026:2 671.073066
3 xnor2_1_Y_026:2 xnor2_1_Y_026:3 671.073066
4 xnor2_1_Y_026:3 xnor2_1_Y_026:4 671.073066
5 xnor2_1_Y_026:4 xnor2_1_Y_026:5 671.073066
6 xnor2_1_Y_026:5 xnor2_1_Y_026:6 671.073066
7 xnor2_1_Y_026:6 xnor2_1_Y_026:7 671.073066
8 xnor2_1_Y_026:7 xnor2_1_Y_026:8 671.073066
9 xnor2_1_Y_026:8 xnor2_1_Y_026:9 671.073066
10 xnor2_1_Y_026:9 xnor2_1_Y_026:10 671.073066
11 xnor2_1_Y_026:10 u1:A 0
12 xnor2_1_Y_026:9 xnor2_1_Y_026:11 671.073066
13 xnor2_1_Y_026:11 u2:B 0
14 xnor2_1_Y_026:7 xnor2_1_Y_026:12 671.073066
15 xnor2_1_Y_026:12 xnor2_1_Y_026:13 671.073066
16 xnor2_1_Y_026:13 xnor2_1_Y_026:14 671.073066
17 xnor2_1_Y_026:14 u3:B 0
18 xnor2_1_Y_026:13 xnor2_1_Y_026:15 671.073066
19 xnor2_1_Y_026:15 u4:B 0
20 xnor2_1_Y_026:5 xnor2_1_Y_026:16 671.073066
21 xnor2_1_Y_026:16 xnor2_1_Y_026:17 671.073066
22 xnor2_1_Y_026:17 xnor2_1_Y_026:18 671.073066
23 xnor2_1_Y_026:18 xnor2_1_Y_026:19 671.073066
24 xnor2_1_Y_026:19 xnor2_1_Y_026:20 671.073066
25 xnor2_1_Y_026:20 u5:A 0
26 xnor2_1_Y_026:19 xnor2_1_Y_026:21 671.073066
27 xnor2_1_Y_026:21 u6:A 0
28 xnor2_1_Y_026:17 xnor2_1_Y_026:22 671.073066
29 xnor2_1_Y_026:22 xnor2_1_Y_026:23 671.073066
30 xnor2_1_Y_026:23 xnor2_1_Y_026:24 671.073066
31 xnor2_1_Y_026:24 u7:B 0
32 xnor2_1_Y_026:23 xnor2_1_Y_026:25 671.073066
33 xnor2_1_Y_026:25 u8:A 0
*END
