// Written by abceff nets -seed 1
// Case net fa_1_COUT_007: fa_1 COUT driving a comb of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_COUT_007"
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

*D_NET fa_1_COUT_007 11.9863058
*CONN
*I u0:COUT O *D sky130_fd_sc_hd__fa_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 fa_1_COUT_007:1 0.399543525
2 fa_1_COUT_007:2 0.799087051
3 fa_1_COUT_007:3 0.799087051
4 fa_1_COUT_007:4 0.799087051
5 fa_1_COUT_007:5 0.799087051
6 fa_1_COUT_007:6 1.13203999
7 fa_1_COUT_007:7 0.665905876
8 fa_1_COUT_007:8 0.665905876
9 fa_1_COUT_007:9 0.332952938
10 fa_1_COUT_007:10 0.799087051
11 fa_1_COUT_007:11 0.799087051
12 fa_1_COUT_007:12 0.799087051
13 fa_1_COUT_007:13 0.799087051
14 fa_1_COUT_007:14 0.732496463
15 fa_1_COUT_007:15 0.665905876
16 fa_1_COUT_007:16 0.665905876
17 fa_1_COUT_007:17 0.332952938
*RES
1 u0:COUT fa_1_COUT_007:1 0
2 fa_1_COUT_007:1 fa_1_COUT_007:2 686.192664
3 fa_1_COUT_007:2 fa_1_COUT_007:3 686.192664
4 fa_1_COUT_007:3 fa_1_COUT_007:4 686.192664
5 fa_1_COUT_007:4 fa_1_COUT_007:5 686.192664
6 fa_1_COUT_007:5 fa_1_COUT_007:6 686.192664
7 fa_1_COUT_007:6 fa_1_COUT_007:7 571.82722
8 fa_1_COUT_007:7 fa_1_COUT_007:8 571.82722
9 fa_1_COUT_007:8 fa_1_COUT_007:9 571.82722
10 fa_1_COUT_007:9 u1:A 0
11 fa_1_COUT_007:6 fa_1_COUT_007:10 686.192664
12 fa_1_COUT_007:10 fa_1_COUT_007:11 686.192664
13 fa_1_COUT_007:11 fa_1_COUT_007:12 686.192664
14 fa_1_COUT_007:12 fa_1_COUT_007:13 686.192664
15 fa_1_COUT_007:13 fa_1_COUT_007:14 686.192664
16 fa_1_COUT_007:14 fa_1_COUT_007:15 571.82722
17 fa_1_COUT_007:15 fa_1_COUT_007:16 571.82722
18 fa_1_COUT_007:16 fa_1_COUT_007:17 571.82722
19 fa_1_COUT_007:17 u2:B 0
*END
