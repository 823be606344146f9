// Written by abceff nets -seed 1
// Case net nand2_1_Y_017: nand2_1 Y driving a comb of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand2_1_Y_017"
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

*D_NET nand2_1_Y_017 3.83462942
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand2_1
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 nand2_1_Y_017:1 0.319552452
2 nand2_1_Y_017:2 0.639104903
3 nand2_1_Y_017:3 0.958657355
4 nand2_1_Y_017:4 0.319552452
5 nand2_1_Y_017:5 0.639104903
6 nand2_1_Y_017:6 0.639104903
7 nand2_1_Y_017:7 0.319552452
*RES
1 u0:Y nand2_1_Y_017:1 0
2 nand2_1_Y_017:1 nand2_1_Y_017:2 548.812668
3 nand2_1_Y_017:2 nand2_1_Y_017:3 548.812668
4 nand2_1_Y_017:3 nand2_1_Y_017:4 548.812668
5 nand2_1_Y_017:4 u1:B 0
6 nand2_1_Y_017:3 nand2_1_Y_017:5 548.812668
7 nand2_1_Y_017:5 nand2_1_Y_017:6 548.812668
8 nand2_1_Y_017:6 nand2_1_Y_017:7 548.812668
9 nand2_1_Y_017:7 u2:B 0
*END
