// Written by abceff nets -seed 1
// Case net xnor2_1_Y_007: xnor2_1 Y driving a comb of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "xnor2_1_Y_007"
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

*D_NET xnor2_1_Y_007 12.7526944
*CONN
*I u0:Y O *D sky130_fd_sc_hd__xnor2_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 xnor2_1_Y_007:1 0.425089813
2 xnor2_1_Y_007:2 0.850179627
3 xnor2_1_Y_007:3 0.850179627
4 xnor2_1_Y_007:4 0.850179627
5 xnor2_1_Y_007:5 0.850179627
6 xnor2_1_Y_007:6 1.20442114
7 xnor2_1_Y_007:7 0.708483022
8 xnor2_1_Y_007:8 0.708483022
9 xnor2_1_Y_007:9 0.354241511
10 xnor2_1_Y_007:10 0.850179627
11 xnor2_1_Y_007:11 0.850179627
12 xnor2_1_Y_007:12 0.850179627
13 xnor2_1_Y_007:13 0.850179627
14 xnor2_1_Y_007:14 0.779331324
15 xnor2_1_Y_007:15 0.708483022
16 xnor2_1_Y_007:16 0.708483022
17 xnor2_1_Y_007:17 0.354241511
*RES
1 u0:Y xnor2_1_Y_007:1 0
2 xnor2_1_Y_007:1 xnor2_1_Y_007:2 730.066921
3 xnor2_1_Y_007:2 xnor2_1_Y_007:3 730.066921
4 xnor2_1_Y_007:3 xnor2_1_Y_007:4 730.066921
5 xnor2_1_Y_007:4 xnor2_1_Y_007:5 730.066921
6 xnor2_1_Y_007:5 xnor2_1_Y_007:6 730.066921
7 xnor2_1_Y_007:6 xnor2_1_Y_007:7 608.389101
8 xnor2_1_Y_007:7 xnor2_1_Y_007:8 608.389101
9 xnor2_1_Y_007:8 xnor2_1_Y_007:9 608.389101
10 xnor2_1_Y_007:9 u1:B 0
11 xnor2_1_Y_007:6 xnor2_1_Y_007:10 730.066921
12 xnor2_1_Y_007:10 xnor2_1_Y_007:11 730.066921
13 xnor2_1_Y_007:11 xnor2_1_Y_007:12 730.066921
14 xnor2_1_Y_007:12 xnor2_1_Y_007:13 730.066921
15 xnor2_1_Y_007:13 xnor2_1_Y_007:14 730.066921
16 xnor2_1_Y_007:14 xnor2_1_Y_007:15 608.389101
17 xnor2_1_Y_007:15 xnor2_1_Y_007:16 608.389101
18 xnor2_1_Y_007:16 xnor2_1_Y_007:17 608.389101
19 xnor2_1_Y_007:17 u2:B 0
*END
