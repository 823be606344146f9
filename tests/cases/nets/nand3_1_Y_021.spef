// Written by abceff nets -seed 1
// Case net nand3_1_Y_021: nand3_1 Y driving a htree of fanout 8 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand3_1_Y_021"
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

*D_NET nand3_1_Y_021 20.5730326
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand3_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*I u3:A I *D sky130_fd_sc_hd__xnor2_1
*I u4:A I *D sky130_fd_sc_hd__nand2_1
*I u5:B I *D sky130_fd_sc_hd__xnor2_1
*I u6:A I *D sky130_fd_sc_hd__xnor2_1
*I u7:A I *D sky130_fd_sc_hd__xnor2_1
*I u8:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 nand3_1_Y_021:1 0.428604846
2 nand3_1_Y_021:2 0.857209691
3 nand3_1_Y_021:3 0.857209691
4 nand3_1_Y_021:4 0.857209691
5 nand3_1_Y_021:5 1.28581454
6 nand3_1_Y_021:6 0.857209691
7 nand3_1_Y_021:7 1.28581454
8 nand3_1_Y_021:8 0.857209691
9 nand3_1_Y_021:9 1.28581454
10 nand3_1_Y_021:10 0.428604846
11 nand3_1_Y_021:11 0.428604846
12 nand3_1_Y_021:12 0.857209691
13 nand3_1_Y_021:13 1.28581454
14 nand3_1_Y_021:14 0.428604846
15 nand3_1_Y_021:15 0.428604846
16 nand3_1_Y_021:16 0.857209691
17 nand3_1_Y_021:17 1.28581454
18 nand3_1_Y_021:18 0.857209691
19 nand3_1_Y_021:19 1.28581454
20 nand3_1_Y_021:20 0.428604846
21 nand3_1_Y_021:21 0.428604846
22 nand3_1_Y_021:22 0.857209691
23 nand3_1_Y_021:23 1.28581454
24 nand3_1_Y_021:24 0.428604846
25 nand3_1_Y_021:25 0.428604846
*RES
1 u0:Y nand3_1_Y_021:1 0
2 nand3_1_Y_021:1 nand3_1_Y_021:2 736.103784
3 nand3_1_Y_021:2 nand3_1_Y_021:3 736.103784
4 nand3_1_Y_021:3 nand3_1_Y_021:4 736.103784
5 nand3_1_Y_021:4 nand3_1_Y_021:5 736.103784
6 nand3_1_Y_021:5 nand3_1_Y_021:6 736.103784
7 nand3_1_Y_021:6 nand3_1_Y_021:7 736.103784
8 nand3_1_Y_021:7 nand3_1_Y_021:8 736.103784
9 nand3_1_Y_021:8 nand3_1_Y_021:9 736.103784
10 nand3_1_Y_021:9 nand3_1_Y_021:10 736.103784
11 nand3_1_Y_021:10 u1:B 0
12 nand3_1_Y_021:9 nand3_1_Y_021:11 736.103784
13 nand3_1_Y_021:11 u2:B 0
14 nand3_1_Y_021:7 nand3_1_Y_021:12 736.103784
15 nand3_1_Y_021:12 nand3_1_Y_021:13 736.103784
16 nand3_1_Y_021:13 nand3_1_Y_021:14 736.103784
17 nand3_1_Y_021:14 u3:A 0
18 nand3_1_Y_021:13 nand3_1_Y_021:15 736.103784
19 nand3_1_Y_021:15 u4:A 0
20 nand3_1_Y_021:5 nand3_1_Y_021:16 736.103784
21 nand3_1_Y_021:16 nand3_1_Y_021:17 736.103784
22 nand3_1_Y_021:17 nand3_1_Y_021:18 736.103784
23 nand3_1_Y_021:18 nand3_1_Y_021:19 736.103784
24 nand3_1_Y_021:19 nand3_1_Y_021:20 736.103784
25 nand3_1_Y_021:20 u5:B 0
26 nand3_1_Y_021:19 nand3_1_Y_021:21 736.103784
27 nand3_1_Y_021:21 u6:A 0
28 nand3_1_Y_021:17 nand3_1_Y_021:22 736.103784
29 nand3_1_Y_021:22 nand3_1_Y_021:23 736.103784
30 nand3_1_Y_021:23 nand3_1_Y_021:24 736.103784
31 nand3_1_Y_021:24 u7:A 0
32 nand3_1_Y_021:23 nand3_1_Y_021:25 736.103784
33 nand3_1_Y_021:25 u8:B 0
*END
