// Written by abceff nets -seed 1
// Case net nand2_1_Y_008: nand2_1 Y driving a star of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand2_1_Y_008"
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

*D_NET nand2_1_Y_008 16.5528897
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand2_1
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:C I *D sky130_fd_sc_hd__nand3_1
*CAP
1 nand2_1_Y_008:1 0.827644486
2 nand2_1_Y_008:2 0.827644486
3 nand2_1_Y_008:3 0.827644486
4 nand2_1_Y_008:4 0.827644486
5 nand2_1_Y_008:5 0.827644486
6 nand2_1_Y_008:6 0.827644486
7 nand2_1_Y_008:7 0.827644486
8 nand2_1_Y_008:8 0.827644486
9 nand2_1_Y_008:9 0.827644486
10 nand2_1_Y_008:10 0.827644486
11 nand2_1_Y_008:11 0.413822243
12 nand2_1_Y_008:12 0.827644486
13 nand2_1_Y_008:13 0.827644486
14 nand2_1_Y_008:14 0.827644486
15 nand2_1_Y_008:15 0.827644486
16 nand2_1_Y_008:16 0.827644486
17 nand2_1_Y_008:17 0.827644486
18 nand2_1_Y_008:18 0.827644486
19 nand2_1_Y_008:19 0.827644486
20 nand2_1_Y_008:20 0.827644486
21 nand2_1_Y_008:21 0.413822243
*RES
1 u0:Y nand2_1_Y_008:1 0
2 nand2_1_Y_008:1 nand2_1_Y_008:2 710.715527
3 nand2_1_Y_008:2 nand2_1_Y_008:3 710.715527
4 nand2_1_Y_008:3 nand2_1_Y_008:4 710.715527
5 nand2_1_Y_008:4 nand2_1_Y_008:5 710.715527
6 nand2_1_Y_008:5 nand2_1_Y_008:6 710.715527
7 nand2_1_Y_008:6 nand2_1_Y_008:7 710.715527
8 nand2_1_Y_008:7 nand2_1_Y_008:8 710.715527
9 nand2_1_Y_008:8 nand2_1_Y_008:9 710.715527
10 nand2_1_Y_008:9 nand2_1_Y_008:10 710.715527
11 nand2_1_Y_008:10 nand2_1_Y_008:11 710.715527
12 nand2_1_Y_008:11 u1:B 0
13 nand2_1_Y_008:1 nand2_1_Y_008:12 710.715527
14 nand2_1_Y_008:12 nand2_1_Y_008:13 710.715527
15 nand2_1_Y_008:13 nand2_1_Y_008:14 710.715527
16 nand2_1_Y_008:14 nand2_1_Y_008:15 710.715527
17 nand2_1_Y_008:15 nand2_1_Y_008:16 710.715527
18 nand2_1_Y_008:16 nand2_1_Y_008:17 710.715527
19 nand2_1_Y_008:17 nand2_1_Y_008:18 710.715527
20 nand2_1_Y_008:18 nand2_1_Y_008:19 710.715527
21 nand2_1_Y_008:19 nand2_1_Y_008:20 710.715527
22 nand2_1_Y_008:20 nand2_1_Y_008:21 710.715527
23 nand2_1_Y_008:21 u2:C 0
*END
