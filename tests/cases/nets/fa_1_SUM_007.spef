// Written by abceff nets -seed 1
// Case net fa_1_SUM_007: fa_1 SUM driving a chain of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_SUM_007"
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

*D_NET fa_1_SUM_007 5.40935273
*CONN
*I u0:SUM O *D sky130_fd_sc_hd__fa_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 fa_1_SUM_007:1 0.386382338
2 fa_1_SUM_007:2 0.772764675
3 fa_1_SUM_007:3 0.772764675
4 fa_1_SUM_007:4 0.772764675
5 fa_1_SUM_007:5 0.772764675
6 fa_1_SUM_007:6 0.772764675
7 fa_1_SUM_007:7 0.772764675
8 fa_1_SUM_007:8 0.386382338
*RES
1 u0:SUM fa_1_SUM_007:1 0
2 fa_1_SUM_007:1 fa_1_SUM_007:2 663.589093
3 fa_1_SUM_007:2 fa_1_SUM_007:3 663.589093
4 fa_1_SUM_007:3 fa_1_SUM_007:4 663.589093
5 fa_1_SUM_007:4 fa_1_SUM_007:5 663.589093
6 fa_1_SUM_007:5 fa_1_SUM_007:6 663.589093
7 fa_1_SUM_007:6 fa_1_SUM_007:7 663.589093
8 fa_1_SUM_007:7 fa_1_SUM_007:8 663.589093
9 fa_1_SUM_007:8 u1:A 0
*END
