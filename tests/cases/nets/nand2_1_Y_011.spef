// Written by abceff nets -seed 1
// Case net nand2_1_Y_011: nand2_1 Y driving a chain of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand2_1_Y_011"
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

*D_NET nand2_1_Y_011 18.8159942
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand2_1
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 nand2_1_Y_011:1 0.427636232
2 nand2_1_Y_011:2 0.855272463
3 nand2_1_Y_011:3 0.855272463
4 nand2_1_Y_011:4 0.855272463
5 nand2_1_Y_011:5 0.855272463
6 nand2_1_Y_011:6 0.855272463
7 nand2_1_Y_011:7 0.855272463
8 nand2_1_Y_011:8 0.855272463
9 nand2_1_Y_011:9 0.855272463
10 nand2_1_Y_011:10 0.855272463
11 nand2_1_Y_011:11 0.855272463
12 nand2_1_Y_011:12 0.855272463
13 nand2_1_Y_011:13 0.855272463
14 nand2_1_Y_011:14 0.855272463
15 nand2_1_Y_011:15 0.855272463
16 nand2_1_Y_011:16 0.855272463
17 nand2_1_Y_011:17 0.855272463
18 nand2_1_Y_011:18 0.855272463
19 nand2_1_Y_011:19 0.855272463
20 nand2_1_Y_011:20 0.855272463
21 nand2_1_Y_011:21 0.855272463
22 nand2_1_Y_011:22 0.855272463
23 nand2_1_Y_011:23 0.427636232
*RES
1 u0:Y nand2_1_Y_011:1 0
2 nand2_1_Y_011:1 nand2_1_Y_011:2 734.440246
3 nand2_1_Y_011:2 nand2_1_Y_011:3 734.440246
4 nand2_1_Y_011:3 nand2_1_Y_011:4 734.440246
5 nand2_1_Y_011:4 nand2_1_Y_011:5 734.440246
6 nand2_1_Y_011:5 nand2_1_Y_011:6 734.440246
7 nand2_1_Y_011:6 nand2_1_Y_011:7 734.440246
8 nand2_1_Y_011:7 nand2_1_Y_011:8 734.440246
9 nand2_1_Y_011:8 nand2_1_Y_011:9 734.440246
10 nand2_1_Y_011:9 nand2_1_Y_011:10 734.440246
11 nand2_1_Y_011:10 nand2_1_Y_011:11 734.440246
12 nand2_1_Y_011:11 nand2_1_Y_011:12 734.440246
13 nand2_1_Y_011:12 u1:B 0
14 nand2_1_Y_011:12 nand2_1_Y_011:13 734.440246
15 nand2_1_Y_011:13 nand2_1_Y_011:14 734.440246
16 nand2_1_Y_011:14 nand2_1_Y_011:15 734.440246
17 nand2_1_Y_011:15 nand2_1_Y_011:16 734.440246
18 nand2_1_Y_011:16 nand2_1_Y_011:17 734.440246
19 nand2_1_Y_011:17 nand2_1_Y_011:18 734.440246
20 nand2_1_Y_011:18 nand2_1_Y_011:19 734.440246
21 nand2_1_Y_011:19 nand2_1_Y_011:20 734.440246
22 nand2_1_Y_011:20 nand2_1_Y_011:21 734.440246
23 nand2_1_Y_011:21 nand2_1_Y_011:22 734.440246
24 nand2_1_Y_011:22 nand2_1_Y_011:23 734.440246
25 nand2_1_Y_011:23 u2:B 0
*END
