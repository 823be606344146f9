// Written by abceff nets -seed 1
// Case net fa_1_SUM_019: fa_1 SUM driving a comb of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_SUM_019"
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

*D_NET fa_1_SUM_019 12.5292072
*CONN
*I u0:SUM O *D sky130_fd_sc_hd__fa_1
*I u1:C I *D sky130_fd_sc_hd__nand3_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 fa_1_SUM_019:1 0.41764024
2 fa_1_SUM_019:2 0.83528048
3 fa_1_SUM_019:3 0.83528048
4 fa_1_SUM_019:4 0.83528048
5 fa_1_SUM_019:5 0.83528048
6 fa_1_SUM_019:6 1.18331401
7 fa_1_SUM_019:7 0.696067066
8 fa_1_SUM_019:8 0.696067066
9 fa_1_SUM_019:9 0.348033533
10 fa_1_SUM_019:10 0.83528048
11 fa_1_SUM_019:11 0.83528048
12 fa_1_SUM_019:12 0.83528048
13 fa_1_SUM_019:13 0.83528048
14 fa_1_SUM_019:14 0.765673773
15 fa_1_SUM_019:15 0.696067066
16 fa_1_SUM_019:16 0.696067066
17 fa_1_SUM_019:17 0.348033533
*RES
1 u0:SUM fa_1_SUM_019:1 0
2 fa_1_SUM_019:1 fa_1_SUM_019:2 717.272714
3 fa_1_SUM_019:2 fa_1_SUM_019:3 717.272714
4 fa_1_SUM_019:3 fa_1_SUM_019:4 717.272714
5 fa_1_SUM_019:4 fa_1_SUM_019:5 717.272714
6 fa_1_SUM_019:5 fa_1_SUM_019:6 717.272714
7 fa_1_SUM_019:6 fa_1_SUM_019:7 597.727262
8 fa_1_SUM_019:7 fa_1_SUM_019:8 597.727262
9 fa_1_SUM_019:8 fa_1_SUM_019:9 597.727262
10 fa_1_SUM_019:9 u1:C 0
11 fa_1_SUM_019:6 fa_1_SUM_019:10 717.272714
12 fa_1_SUM_019:10 fa_1_SUM_019:11 717.272714
13 fa_1_SUM_019:11 fa_1_SUM_019:12 717.272714
14 fa_1_SUM_019:12 fa_1_SUM_019:13 717.272714
15 fa_1_SUM_019:13 fa_1_SUM_019:14 717.272714
16 fa_1_SUM_019:14 fa_1_SUM_019:15 597.727262
17 fa_1_SUM_019:15 fa_1_SUM_019:16 597.727262
18 fa_1_SUM_019:16 fa_1_SUM_019:17 597.727262
19 fa_1_SUM_019:17 u2:A 0
*END
