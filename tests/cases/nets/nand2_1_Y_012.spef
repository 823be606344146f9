// Written by abceff nets -seed 1
// Case net nand2_1_Y_012: nand2_1 Y driving a htree of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand2_1_Y_012"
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

*D_NET nand2_1_Y_012 16.5927025
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand2_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*I u2:B I *D sky130_fd_sc_hd__nand3_1
*CAP
1 nand2_1_Y_012:1 0.414817564
2 nand2_1_Y_012:2 0.829635127
3 nand2_1_Y_012:3 0.829635127
4 nand2_1_Y_012:4 0.829635127
5 nand2_1_Y_012:5 0.829635127
6 nand2_1_Y_012:6 0.829635127
7 nand2_1_Y_012:7 0.829635127
8 nand2_1_Y_012:8 0.829635127
9 nand2_1_Y_012:9 0.829635127
10 nand2_1_Y_012:10 0.829635127
11 nand2_1_Y_012:11 1.24445269
12 nand2_1_Y_012:12 0.829635127
13 nand2_1_Y_012:13 0.829635127
14 nand2_1_Y_012:14 0.829635127
15 nand2_1_Y_012:15 0.829635127
16 nand2_1_Y_012:16 0.414817564
17 nand2_1_Y_012:17 0.829635127
18 nand2_1_Y_012:18 0.829635127
19 nand2_1_Y_012:19 0.829635127
20 nand2_1_Y_012:20 0.829635127
21 nand2_1_Y_012:21 0.414817564
*RES
1 u0:Y nand2_1_Y_012:1 0
2 nand2_1_Y_012:1 nand2_1_Y_012:2 712.424932
3 nand2_1_Y_012:2 nand2_1_Y_012:3 712.424932
4 nand2_1_Y_012:3 nand2_1_Y_012:4 712.424932
5 nand2_1_Y_012:4 nand2_1_Y_012:5 712.424932
6 nand2_1_Y_012:5 nand2_1_Y_012:6 712.424932
7 nand2_1_Y_012:6 nand2_1_Y_012:7 712.424932
8 nand2_1_Y_012:7 nand2_1_Y_012:8 712.424932
9 nand2_1_Y_012:8 nand2_1_Y_012:9 712.424932
10 nand2_1_Y_012:9 nand2_1_Y_012:10 712.424932
11 nand2_1_Y_012:10 nand2_1_Y_012:11 712.424932
12 nand2_1_Y_012:11 nand2_1_Y_012:12 712.424932
13 nand2_1_Y_012:12 nand2_1_Y_012:13 712.424932
14 nand2_1_Y_012:13 nand2_1_Y_012:14 712.424932
15 nand2_1_Y_012:14 nand2_1_Y_012:15 712.424932
16 nand2_1_Y_012:15 nand2_1_Y_012:16 712.424932
17 nand2_1_Y_012:16 u1:A 0
18 nand2_1_Y_012:11 nand2_1_Y_012:17 712.424932
19 nand2_1_Y_012:17 nand2_1_Y_012:18 712.424932
20 nand2_1_Y_012:18 nand2_1_Y_012:19 712.424932
21 nand2_1_Y_012:19 nand2_1_Y_012:20 712.424932
22 nand2_1_Y_012:20 nand2_1_Y_012:21 712.424932
23 nand2_1_Y_012:21 u2:B 0
*END
