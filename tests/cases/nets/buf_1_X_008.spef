// Written by abceff nets -seed 1
// Case net buf_1_X_008: buf_1 X driving a chain of fanout 20 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "buf_1_X_008"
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

*D_NET buf_1_X_008 10.1958997
*CONN
*I u0:X O *D sky130_fd_sc_hd__buf_1
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*I u3:B I *D sky130_fd_sc_hd__xnor2_1
*I u4:A I *D sky130_fd_sc_hd__xnor2_1
*I u5:A I *D sky130_fd_sc_hd__xnor2_1
*I u6:A I *D sky130_fd_sc_hd__nand2_1
*I u7:A I *D sky130_fd_sc_hd__xnor2_1
*I u8:A I *D sky130_fd_sc_hd__xnor2_1
*I u9:B I *D sky130_fd_sc_hd__xnor2_1
*I u10:B I *D sky130_fd_sc_hd__nand2_1
*I u11:A I *D sky130_fd_sc_hd__xnor2_1
*I u12:A I *D sky130_fd_sc_hd__nand2_1
*I u13:A I *D sky130_fd_sc_hd__xnor2_1
*I u14:B I *D sky130_fd_sc_hd__xnor2_1
*I u15:A I *D sky130_fd_sc_hd__xnor2_1
*I u16:B I *D sky130_fd_sc_hd__nand2_1
*I u17:A I *D sky130_fd_sc_hd__xnor2_1
*I u18:A I *D sky130_fd_sc_hd__xnor2_1
*I u19:A I *D sky130_fd_sc_hd__nand3_1
*I u20:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 buf_1_X_008:1 0.254897491
2 buf_1_X_008:2 0.509794983
3 buf_1_X_008:3 0.509794983
4 buf_1_X_008:4 0.509794983
5 buf_1_X_008:5 0.509794983
6 buf_1_X_008:6 0.509794983
7 buf_1_X_008:7 0.509794983
8 buf_1_X_008:8 0.509794983
9 buf_1_X_008:9 0.509794983
10 buf_1_X_008:10 0.509794983
11 buf_1_X_008:11 0.509794983
12 buf_1_X_008:12 0.509794983
13 buf_1_X_008:13 0.509794983
14 buf_1_X_008:14 0.509794983
15 buf_1_X_008:15 0.509794983
16 buf_1_X_008:16 0.509794983
17 buf_1_X_008:17 0.509794983
18 buf_1_X_008:18 0.509794983
19 buf_1_X_008:19 0.509794983
20 buf_1_X_008:20 0.509794983
21 buf_1_X_008:21 0.254897491
*RES
1 u0:X buf_1_X_008:1 0
2 buf_1_X_008:1 buf_1_X_008:2 437.771551
3 buf_1_X_008:2 u1:B 0
4 buf_1_X_008:2 buf_1_X_008:3 437.771551
5 buf_1_X_008:3 u2:A 0
6 buf_1_X_008:3 buf_1_X_008:4 437.771551
7 buf_1_X_008:4 u3:B 0
8 buf_1_X_008:4 buf_1_X_008:5 437.771551
9 buf_1_X_008:5 u4:A 0
10 buf_1_X_008:5 buf_1_X_008:6 437.771551
11 buf_1_X_008:6 u5:A 0
12 buf_1_X_008:6 buf_1_X_008:7 437.771551
13 buf_1_X_008:7 u6:A 0
14 buf_1_X_008:7 buf_1_X_008:8 437.771551
15 buf_1_X_008:8 u7:A 0
16 buf_1_X_008:8 buf_1_X_008:9 437.771551
17 buf_1_X_008:9 u8:A 0
18 buf_1_X_008:9 buf_1_X_008:10 437.771551
19 buf_1_X_008:10 u9:B 0
20 buf_1_X_008:10 buf_1_X_008:11 437.771551
21 buf_1_X_008:11 u10:B 0
22 buf_1_X_008:11 buf_1_X_008:12 437.771551
23 buf_1_X_008:12 u11:A 0
24 buf_1_X_008:12 buf_1_X_008:13 437.771551
25 buf_1_X_008:13 u12:A 0
26 buf_1_X_008:13 buf_1_X_008:14 437.771551
27 buf_1_X_008:14 u13:A 0
28 buf_1_X_008:14 buf_1_X_008:15 437.771551
29 buf_1_X_008:15 u14:B 0
30 buf_1_X_008:15 buf_1_X_008:16 437.771551
31 buf_1_X_008:16 u15:A 0
32 buf_1_X_008:16 buf_1_X_008:17 437.771551
33 buf_1_X_008:17 u16:B 0
34 buf_1_X_008:17 buf_1_X_008:18 437.771551
35 buf_1_X_008:18 u17:A 0
36 buf_1_X_008:18 buf_1_X_008:19 437.771551
37 buf_1_X_008:19 u18:A 0
38 buf_1_X_008:19 buf_1_X_008:20 437.771551
39 buf_1_X_008:20 u19:A 0
40 buf_1_X_008:20 buf_1_X_008:21 437.771551
41 buf_1_X_008:21 u20:B 0
*END
