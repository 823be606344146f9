// Written by abceff nets -seed 1
// Case net nand3_1_Y_021: nand3_1 Y driving a comb of fanout 2 in li1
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

*D_NET nand3_1_Y_021 6.5025229
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand3_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 nand3_1_Y_021:1 0.361251272
2 nand3_1_Y_021:2 0.722502544
3 nand3_1_Y_021:3 0.722502544
4 nand3_1_Y_021:4 0.993440998
5 nand3_1_Y_021:5 0.541876908
6 nand3_1_Y_021:6 0.270938454
7 nand3_1_Y_021:7 0.722502544
8 nand3_1_Y_021:8 0.722502544
9 nand3_1_Y_021:9 0.632189726
10 nand3_1_Y_021:10 0.541876908
11 nand3_1_Y_021:11 0.270938454
*RES
1 u0:Y nand3_1_Y_021:1 0
2 nand3_1_Y_021:1 nand3_1_Y_021:2 620.427956
3 nand3_1_Y_021:2 nand3_1_Y_021:3 620.427956
4 nand3_1_Y_021:3 nand3_1_Y_021:4 620.427956
5 nand3_1_Y_021:4 nand3_1_Y_021:5 465.320967
6 nand3_1_Y_021:5 nand3_1_Y_021:6 465.320967
7 nand3_1_Y_021:6 u1:A 0
8 nand3_1_Y_021:4 nand3_1_Y_021:7 620.427956
9 nand3_1_Y_021:7 nand3_1_Y_021:8 620.427956
10 nand3_1_Y_021:8 nand3_1_Y_021:9 620.427956
11 nand3_1_Y_021:9 nand3_1_Y_021:10 465.320967
12 nand3_1_Y_021:10 nand3_1_Y_021:11 465.320967
13 nand3_1_Y_021:11 u2:A 0
*END
