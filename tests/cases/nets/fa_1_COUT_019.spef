// Written by abceff nets -seed 1
// Case net fa_1_COUT_019: fa_1 COUT driving a htree of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_COUT_019"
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

*D_NET fa_1_COUT_019 11.1055618
*CONN
*I u0:COUT O *D sky130_fd_sc_hd__fa_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 fa_1_COUT_019:1 0.396627206
2 fa_1_COUT_019:2 0.793254413
3 fa_1_COUT_019:3 0.793254413
4 fa_1_COUT_019:4 0.793254413
5 fa_1_COUT_019:5 0.793254413
6 fa_1_COUT_019:6 0.793254413
7 fa_1_COUT_019:7 0.793254413
8 fa_1_COUT_019:8 1.09072482
9 fa_1_COUT_019:9 0.694097611
10 fa_1_COUT_019:10 0.694097611
11 fa_1_COUT_019:11 0.694097611
12 fa_1_COUT_019:12 0.347048805
13 fa_1_COUT_019:13 0.694097611
14 fa_1_COUT_019:14 0.694097611
15 fa_1_COUT_019:15 0.694097611
16 fa_1_COUT_019:16 0.347048805
*RES
1 u0:COUT fa_1_COUT_019:1 0
2 fa_1_COUT_019:1 fa_1_COUT_019:2 681.184056
3 fa_1_COUT_019:2 fa_1_COUT_019:3 681.184056
4 fa_1_COUT_019:3 fa_1_COUT_019:4 681.184056
5 fa_1_COUT_019:4 fa_1_COUT_019:5 681.184056
6 fa_1_COUT_019:5 fa_1_COUT_019:6 681.184056
7 fa_1_COUT_019:6 fa_1_COUT_019:7 681.184056
8 fa_1_COUT_019:7 fa_1_COUT_019:8 681.184056
9 fa_1_COUT_019:8 fa_1_COUT_019:9 596.036049
10 fa_1_COUT_019:9 fa_1_COUT_019:10 596.036049
11 fa_1_COUT_019:10 fa_1_COUT_019:11 596.036049
12 fa_1_COUT_019:11 fa_1_COUT_019:12 596.036049
13 fa_1_COUT_019:12 u1:B 0
14 fa_1_COUT_019:8 fa_1_COUT_019:13 596.036049
15 fa_1_COUT_019:13 fa_1_COUT_019:14 596.036049
16 fa_1_COUT_019:14 fa_1_COUT_019:15 596.036049
17 fa_1_COUT_019:15 fa_1_COUT_019:16 596.036049
18 fa_1_COUT_019:16 u2:B 0
*END
