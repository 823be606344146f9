// Written by abceff nets -seed 1
// Case net nand3_1_Y_007: nand3_1 Y driving a chain of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand3_1_Y_007"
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

*D_NET nand3_1_Y_007 8.95839101
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand3_1
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 nand3_1_Y_007:1 0.407199592
2 nand3_1_Y_007:2 0.814399183
3 nand3_1_Y_007:3 0.814399183
4 nand3_1_Y_007:4 0.814399183
5 nand3_1_Y_007:5 0.814399183
6 nand3_1_Y_007:6 0.814399183
7 nand3_1_Y_007:7 0.814399183
8 nand3_1_Y_007:8 0.814399183
9 nand3_1_Y_007:9 0.814399183
10 nand3_1_Y_007:10 0.814399183
11 nand3_1_Y_007:11 0.814399183
12 nand3_1_Y_007:12 0.407199592
*RES
1 u0:Y nand3_1_Y_007:1 0
2 nand3_1_Y_007:1 nand3_1_Y_007:2 699.34151
3 nand3_1_Y_007:2 nand3_1_Y_007:3 699.34151
4 nand3_1_Y_007:3 nand3_1_Y_007:4 699.34151
5 nand3_1_Y_007:4 nand3_1_Y_007:5 699.34151
6 nand3_1_Y_007:5 nand3_1_Y_007:6 699.34151
7 nand3_1_Y_007:6 nand3_1_Y_007:7 699.34151
8 nand3_1_Y_007:7 nand3_1_Y_007:8 699.34151
9 nand3_1_Y_007:8 nand3_1_Y_007:9 699.34151
10 nand3_1_Y_007:9 nand3_1_Y_007:10 699.34151
11 nand3_1_Y_007:10 nand3_1_Y_007:11 699.34151
12 nand3_1_Y_007:11 nand3_1_Y_007:12 699.34151
13 nand3_1_Y_007:12 u1:B 0
*END
