// Written by abceff nets -seed 1
// Case net fa_1_SUM_008: fa_1 SUM driving a comb of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_SUM_008"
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

*D_NET fa_1_SUM_008 5.27097654
*CONN
*I u0:SUM O *D sky130_fd_sc_hd__fa_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 fa_1_SUM_008:1 0.421678124
2 fa_1_SUM_008:2 0.843356247
3 fa_1_SUM_008:3 0.843356247
4 fa_1_SUM_008:4 0.843356247
5 fa_1_SUM_008:5 0.843356247
6 fa_1_SUM_008:6 0.685226951
7 fa_1_SUM_008:7 0.527097654
8 fa_1_SUM_008:8 0.263548827
*RES
1 u0:SUM fa_1_SUM_008:1 0
2 fa_1_SUM_008:1 fa_1_SUM_008:2 724.207543
3 fa_1_SUM_008:2 fa_1_SUM_008:3 724.207543
4 fa_1_SUM_008:3 fa_1_SUM_008:4 724.207543
5 fa_1_SUM_008:4 fa_1_SUM_008:5 724.207543
6 fa_1_SUM_008:5 fa_1_SUM_008:6 724.207543
7 fa_1_SUM_008:6 fa_1_SUM_008:7 452.629715
8 fa_1_SUM_008:7 fa_1_SUM_008:8 452.629715
9 fa_1_SUM_008:8 u1:A 0
*END
