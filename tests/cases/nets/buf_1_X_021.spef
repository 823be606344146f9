// Written by abceff nets -seed 1
// Case net buf_1_X_021: buf_1 X driving a star of fanout 16 in met1
*SPEF "IEEE 1481-1998"
*DESIGN "buf_1_X_021"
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

*D_NET buf_1_X_021 23.0775497
*CONN
*I u0:X O *D sky130_fd_sc_hd__buf_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*I u3:B I *D sky130_fd_sc_hd__xnor2_1
*I u4:C I *D sky130_fd_sc_hd__nand3_1
*I u5:B I *D sky130_fd_sc_hd__nand2_1
*I u6:B I *D sky130_fd_sc_hd__xnor2_1
*I u7:B I *D sky130_fd_sc_hd__nand2_1
*I u8:B I *D sky130_fd_sc_hd__nand2_1
*I u9:B I *D sky130_fd_sc_hd__nand2_1
*I u10:B I *D sky130_fd_sc_hd__nand2_1
*I u11:B I *D sky130_fd_sc_hd__xnor2_1
*I u12:A I *D sky130_fd_sc_hd__xnor2_1
*I u13:B I *D sky130_fd_sc_hd__xnor2_1
*I u14:A I *D sky130_fd_sc_hd__xnor2_1
*I u15:A I *D sky130_fd_sc_hd__xnor2_1
*I u16:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 buf_1_X_021:1 5.76938742
2 buf_1_X_021:2 0.721173427
3 buf_1_X_021:3 0.360586714
4 buf_1_X_021:4 0.721173427
5 buf_1_X_021:5 0.360586714
6 buf_1_X_021:6 0.721173427
7 buf_1_X_021:7 0.360586714
8 buf_1_X_021:8 0.721173427
9 buf_1_X_021:9 0.360586714
10 buf_1_X_021:10 0.721173427
11 buf_1_X_021:11 0.360586714
12 buf_1_X_021:12 0.721173427
13 buf_1_X_021:13 0.360586714
14 buf_1_X_021:14 0.721173427
15 buf_1_X_021:15 0.360586714
16 buf_1_X_021:16 0.721173427
17 buf_1_X_021:17 0.360586714
18 buf_1_X_021:18 0.721173427
19 buf_1_X_021:19 0.360586714
20 buf_1_X_021:20 0.721173427
21 buf_1_X_021:21 0.360586714
22 buf_1_X_021:22 0.721173427
23 buf_1_X_021:23 0.360586714
24 buf_1_X_021:24 0.721173427
25 buf_1_X_021:25 0.360586714
26 buf_1_X_021:26 0.721173427
27 buf_1_X_021:27 0.360586714
28 buf_1_X_021:28 0.721173427
29 buf_1_X_021:29 0.360586714
30 buf_1_X_021:30 0.721173427
31 buf_1_X_021:31 0.360586714
32 buf_1_X_021:32 0.721173427
33 buf_1_X_021:33 0.360586714
*RES
1 u0:X buf_1_X_021:1 0
2 buf_1_X_021:1 buf_1_X_021:2 7.59832704
3 buf_1_X_021:2 buf_1_X_021:3 7.59832704
4 buf_1_X_021:3 u1:A 0
5 buf_1_X_021:1 buf_1_X_021:4 7.59832704
6 buf_1_X_021:4 buf_1_X_021:5 7.59832704
7 buf_1_X_021:5 u2:B 0
8 buf_1_X_021:1 buf_1_X_021:6 7.59832704
9 buf_1_X_021:6 buf_1_X_021:7 7.59832704
10 buf_1_X_021:7 u3:B 0
11 buf_1_X_021:1 buf_1_X_021:8 7.59832704
12 buf_1_X_021:8 buf_1_X_021:9 7.59832704
13 buf_1_X_021:9 u4:C 0
14 buf_1_X_021:1 buf_1_X_021:10 7.59832704
15 buf_1_X_021:10 buf_1_X_021:11 7.59832704
16 buf_1_X_021:11 u5:B 0
17 buf_1_X_021:1 buf_1_X_021:12 7.59832704
18 buf_1_X_021:12 buf_1_X_021:13 7.59832704
19 buf_1_X_021:13 u6:B 0
20 buf_1_X_021:1 buf_1_X_021:14 7.59832704
21 buf_1_X_021:14 buf_1_X_021:15 7.59832704
22 buf_1_X_021:15 u7:B 0
23 buf_1_X_021:1 buf_1_X_021:16 7.59832704
24 buf_1_X_021:16 buf_1_X_021:17 7.59832704
25 buf_1_X_021:17 u8:B 0
26 buf_1_X_021:1 buf_1_X_021:18 7.59832704
27 buf_1_X_021:18 buf_1_X_021:19 7.59832704
28 buf_1_X_021:19 u9:B 0
29 buf_1_X_021:1 buf_1_X_021:20 7.59832704
30 buf_1_X_021:20 buf_1_X_021:21 7.59832704
31 buf_1_X_021:21 u10:B 0
32 buf_1_X_021:1 buf_1_X_021:22 7.59832704
33 buf_1_X_021:22 buf_1_X_021:23 7.59832704
34 buf_1_X_021:23 u11:B 0
35 buf_1_X_021:1 buf_1_X_021:24 7.59832704
36 buf_1_X_021:24 buf_1_X_021:25 7.59832704
37 buf_1_X_021:25 u12:A 0
38 buf_1_X_021:1 buf_1_X_021:26 7.59832704
39 buf_1_X_021:26 buf_1_X_021:27 7.59832704
40 buf_1_X_021:27 u13:B 0
41 buf_1_X_021:1 buf_1_X_021:28 7.59832704
42 buf_1_X_021:28 buf_1_X_021:29 7.59832704
43 buf_1_X_021:29 u14:A 0
44 buf_1_X_021:1 buf_1_X_021:30 7.59832704
45 buf_1_X_021:30 buf_1_X_021:31 7.59832704
46 buf_1_X_021:31 u15:A 0
47 buf_1_X_021:1 buf_1_X_021:32 7.59832704
48 buf_1_X_021:32 buf_1_X_021:33 7.59832704
49 buf_1_X_021:33 u16:B 0
*END
