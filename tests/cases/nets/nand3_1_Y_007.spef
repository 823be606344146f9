// Written by abceff nets -seed 1
// Case net nand3_1_Y_007: nand3_1 Y driving a star of fanout 1 in li1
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

*D_NET nand3_1_Y_007 9.91147927
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand3_1
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 nand3_1_Y_007:1 0.412978303
2 nand3_1_Y_007:2 0.825956606
3 nand3_1_Y_007:3 0.825956606
4 nand3_1_Y_007:4 0.825956606
5 nand3_1_Y_007:5 0.825956606
6 nand3_1_Y_007:6 0.825956606
7 nand3_1_Y_007:7 0.825956606
8 nand3_1_Y_007:8 0.825956606
9 nand3_1_Y_007:9 0.825956606
10 nand3_1_Y_007:10 0.825956606
11 nand3_1_Y_007:11 0.825956606
12 nand3_1_Y_007:12 0.825956606
13 nand3_1_Y_007:13 0.412978303
*RES
1 u0:Y nand3_1_Y_007:1 0
2 nand3_1_Y_007:1 nand3_1_Y_007:2 709.26611
3 nand3_1_Y_007:2 nand3_1_Y_007:3 709.26611
4 nand3_1_Y_007:3 nand3_1_Y_007:4 709.26611
5 nand3_1_Y_007:4 nand3_1_Y_007:5 709.26611
6 nand3_1_Y_007:5 nand3_1_Y_007:6 709.26611
7 nand3_1_Y_007:6 nand3_1_Y_007:7 709.26611
8 nand3_1_Y_007:7 nand3_1_Y_007:8 709.26611
9 nand3_1_Y_007:8 nand3_1_Y_007:9 709.26611
10 nand3_1_Y_007:9 nand3_1_Y_007:10 709.26611
11 nand3_1_Y_007:10 nand3_1_Y_007:11 709.26611
12 nand3_1_Y_007:11 nand3_1_Y_007:12 709.26611
13 nand3_1_Y_007:12 nand3_1_Y_007:13 709.26611
14 nand3_1_Y_007:13 u1:B 0
*END
