// Written by abceff nets -seed 1
// Case net fa_1_SUM_008: fa_1 SUM driving a comb of fanout 2 in li1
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

*D_NET fa_1_SUM_008 2.55923169
*CONN
*I u0:SUM O *D sky130_fd_sc_hd__fa_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 fa_1_SUM_008:1 0.426538614
2 fa_1_SUM_008:2 1.06634654
3 fa_1_SUM_008:3 0.213269307
4 fa_1_SUM_008:4 0.639807922
5 fa_1_SUM_008:5 0.213269307
*RES
1 u0:SUM fa_1_SUM_008:1 0
2 fa_1_SUM_008:1 fa_1_SUM_008:2 732.555152
3 fa_1_SUM_008:2 fa_1_SUM_008:3 366.277576
4 fa_1_SUM_008:3 u1:A 0
5 fa_1_SUM_008:2 fa_1_SUM_008:4 732.555152
6 fa_1_SUM_008:4 fa_1_SUM_008:5 366.277576
7 fa_1_SUM_008:5 u2:B 0
*END
