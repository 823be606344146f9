// Written by abceff nets -seed 1
// Case net xnor2_1_Y_005: xnor2_1 Y driving a chain of fanout 16 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "xnor2_1_Y_005"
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

*D_NET xnor2_1_Y_005 8.15789026
*CONN
*I u0:Y O *D sky130_fd_sc_hd__xnor2_1
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*I u3:A I *D sky130_fd_sc_hd__nand2_1
*I u4:B I *D sky130_fd_sc_hd__nand2_1
*I u5:A I *D sky130_fd_sc_hd__nand2_1
*I u6:B I *D sky130_fd_sc_hd__nand2_1
*I u7:B I *D sky130_fd_sc_hd__nand2_1
*I u8:B I *D sky130_fd_sc_hd__xnor2_1
*I u9:B I *D sky130_fd_sc_hd__nand2_1
*I u10:A I *D sky130_fd_sc_hd__nand2_1
*I u11:B I *D sky130_fd_sc_hd__xnor2_1
*I u12:A I *D sky130_fd_sc_hd__nand2_1
*I u13:C I *D sky130_fd_sc_hd__nand3_1
*I u14:B I *D sky130_fd_sc_hd__nand2_1
*I u15:B I *D sky130_fd_sc_hd__nand3_1
*I u16:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 xnor2_1_Y_005:1 0.254934071
2 xnor2_1_Y_005:2 0.509868141
3 xnor2_1_Y_005:3 0.509868141
4 xnor2_1_Y_005:4 0.509868141
5 xnor2_1_Y_005:5 0.509868141
6 xnor2_1_Y_005:6 0.509868141
7 xnor2_1_Y_005:7 0.509868141
8 xnor2_1_Y_005:8 0.509868141
9 xnor2_1_Y_005:9 0.509868141
10 xnor2_1_Y_005:10 0.509868141
11 xnor2_1_Y_005:11 0.509868141
12 xnor2_1_Y_005:12 0.509868141
13 xnor2_1_Y_005:13 0.509868141
14 xnor2_1_Y_005:14 0.509868141
15 xnor2_1_Y_005:15 0.509868141
16 xnor2_1_Y_005:16 0.509868141
17 xnor2_1_Y_005:17 0.254934071
*RES
1 u0:Y xnor2_1_Y_005:1 0
2 xnor2_1_Y_005:1 xnor2_1_Y_005:2 437.834374
3 xnor2_1_Y_005:2 u1:B 0
4 xnor2_1_Y_005:2 xnor2_1_Y_005:3 437.834374
5 xnor2_1_Y_005:3 u2:B 0
6 xnor2_1_Y_005:3 xnor2_1_Y_005:4 437.834374
7 xnor2_1_Y_005:4 u3:A 0
8 xnor2_1_Y_005:4 xnor2_1_Y_005:5 437.834374
9 xnor2_1_Y_005:5 u4:B 0
10 xnor2_1_Y_005:5 xnor2_1_Y_005:6 437.834374
11 xnor2_1_Y_005:6 u5:A 0
12 xnor2_1_Y_005:6 xnor2_1_Y_005:7 437.834374
13 xnor2_1_Y_005:7 u6:B 0
14 xnor2_1_Y_005:7 xnor2_1_Y_005:8 437.834374
15 xnor2_1_Y_005:8 u7:B 0
16 xnor2_1_Y_005:8 xnor2_1_Y_005:9 437.834374
17 xnor2_1_Y_005:9 u8:B 0
18 xnor2_1_Y_005:9 xnor2_1_Y_005:10 437.834374
19 xnor2_1_Y_005:10 u9:B 0
20 xnor2_1_Y_005:10 xnor2_1_Y_005:11 437.834374
21 xnor2_1_Y_005:11 u10:A 0
22 xnor2_1_Y_005:11 xnor2_1_Y_005:12 437.834374
23 xnor2_1_Y_005:12 u11:B 0
24 xnor2_1_Y_005:12 xnor2_1_Y_005:13 437.834374
25 xnor2_1_Y_005:13 u12:A 0
26 xnor2_1_Y_005:13 xnor2_1_Y_005:14 437.834374
27 xnor2_1_Y_005:14 u13:C 0
28 xnor2_1_Y_005:14 xnor2_1_Y_005:15 437.834374
29 xnor2_1_Y_005:15 u14:B 0
30 xnor2_1_Y_005:15 xnor2_1_Y_005:16 437.834374
31 xnor2_1_Y_005:16 u15:B 0
32 xnor2_1_Y_005:16 xnor2_1_Y_005:17 437.834374
33 xnor2_1_Y_005:17 u16:A 0
*END
