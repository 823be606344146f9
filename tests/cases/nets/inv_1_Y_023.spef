// Written by abceff nets -seed 1
// Case net inv_1_Y_023: inv_1 Y driving a chain of fanout 23 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "inv_1_Y_023"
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

*D_NET inv_1_Y_023 11.7922771
*CONN
*I u0:Y O *D sky130_fd_sc_hd__inv_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:C I *D sky130_fd_sc_hd__nand3_1
*I u3:B I *D sky130_fd_sc_hd__nand2_1
*I u4:A I *D sky130_fd_sc_hd__nand3_1
*I u5:A I *D sky130_fd_sc_hd__xnor2_1
*I u6:B I *D sky130_fd_sc_hd__nand2_1
*I u7:B I *D sky130_fd_sc_hd__nand3_1
*I u8:B I *D sky130_fd_sc_hd__nand2_1
*I u9:A I *D sky130_fd_sc_hd__nand2_1
*I u10:B I *D sky130_fd_sc_hd__xnor2_1
*I u11:B I *D sky130_fd_sc_hd__xnor2_1
*I u12:B I *D sky130_fd_sc_hd__xnor2_1
*I u13:C I *D sky130_fd_sc_hd__nand3_1
*I u14:A I *D sky130_fd_sc_hd__nand2_1
*I u15:B I *D sky130_fd_sc_hd__xnor2_1
*I u16:B I *D sky130_fd_sc_hd__nand2_1
*I u17:B I *D sky130_fd_sc_hd__xnor2_1
*I u18:B I *D sky130_fd_sc_hd__nand2_1
*I u19:B I *D sky130_fd_sc_hd__nand2_1
*I u20:A I *D sky130_fd_sc_hd__nand2_1
*I u21:A I *D sky130_fd_sc_hd__nand2_1
*I u22:B I *D sky130_fd_sc_hd__xnor2_1
*I u23:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 inv_1_Y_023:1 0.256353849
2 inv_1_Y_023:2 0.512707698
3 inv_1_Y_023:3 0.512707698
4 inv_1_Y_023:4 0.512707698
5 inv_1_Y_023:5 0.512707698
6 inv_1_Y_023:6 0.512707698
7 inv_1_Y_023:7 0.512707698
8 inv_1_Y_023:8 0.512707698
9 inv_1_Y_023:9 0.512707698
10 inv_1_Y_023:10 0.512707698
11 inv_1_Y_023:11 0.512707698
12 inv_1_Y_023:12 0.512707698
13 inv_1_Y_023:13 0.512707698
14 inv_1_Y_023:14 0.512707698
15 inv_1_Y_023:15 0.512707698
16 inv_1_Y_023:16 0.512707698
17 inv_1_Y_023:17 0.512707698
18 inv_1_Y_023:18 0.512707698
19 inv_1_Y_023:19 0.512707698
20 inv_1_Y_023:20 0.512707698
21 inv_1_Y_023:21 0.512707698
22 inv_1_Y_023:22 0.512707698
23 inv_1_Y_023:23 0.512707698
24 inv_1_Y_023:24 0.256353849
*RES
1 u0:Y inv_1_Y_023:1 0
2 inv_1_Y_023:1 inv_1_Y_023:2 440.27276
3 inv_1_Y_023:2 u1:B 0
4 inv_1_Y_023:2 inv_1_Y_023:3 440.27276
5 inv_1_Y_023:3 u2:C 0
6 inv_1_Y_023:3 inv_1_Y_023:4 440.27276
7 inv_1_Y_023:4 u3:B 0
8 inv_1_Y_023:4 inv_1_Y_023:5 440.27276
9 inv_1_Y_023:5 u4:A 0
10 inv_1_Y_023:5 inv_1_Y_023:6 440.27276
11 inv_1_Y_023:6 u5:A 0
12 inv_1_Y_023:6 inv_1_Y_023:7 440.27276
13 inv_1_Y_023:7 u6:B 0
14 inv_1_Y_023:7 inv_1_Y_023:8 440.27276
15 inv_1_Y_023:8 u7:B 0
16 inv_1_Y_023:8 inv_1_Y_023:9 440.27276
17 inv_1_Y_023:9 u8:B 0
18 inv_1_Y_023:9 inv_1_Y_023:10 440.27276
19 inv_1_Y_023:10 u9:A 0
20 inv_1_Y_023:10 inv_1_Y_023:11 440.27276
21 inv_1_Y_023:11 u10:B 0
22 inv_1_Y_023:11 inv_1_Y_023:12 440.27276
23 inv_1_Y_023:12 u11:B 0
24 inv_1_Y_023:12 inv_1_Y_023:13 440.27276
25 inv_1_Y_023:13 u12:B 0
26 inv_1_Y_023:13 inv_1_Y_023:14 440.27276
27 inv_1_Y_023:14 u13:C 0
28 inv_1_Y_023:14 inv_1_Y_023:15 440.27276
29 inv_1_Y_023:15 u14:A 0
30 inv_1_Y_023:15 inv_1_Y_023:16 440.27276
31 inv_1_Y_023:16 u15:B 0
32 inv_1_Y_023:16 inv_1_Y_023:17 440.27276
33 inv_1_Y_023:17 u16:B 0
34 inv_1_Y_023:17 inv_1_Y_023:18 440.27276
35 inv_1_Y_023:18 u17:B 0
36 inv_1_Y_023:18 inv_1_Y_023:19 440.27276
37 inv_1_Y_023:19 u18:B 0
38 inv_1_Y_023:19 inv_1_Y_023:20 440.27276
39 inv_1_Y_023:20 u19:B 0
40 inv_1_Y_023:20 inv_1_Y_023:21 440.27276
41 inv_1_Y_023:21 u20:A 0
42 inv_1_Y_023:21 inv_1_Y_023:22 440.27276
43 inv_1_Y_023:22 u21:A 0
44 inv_1_Y_023:22 inv_1_Y_023:23 440.27276
45 inv_1_Y_023:23 u22:B 0
46 inv_1_Y_023:23 inv_1_Y_023:24 440.27276
47 inv_1_Y_023:24 u23:B 0
*END
