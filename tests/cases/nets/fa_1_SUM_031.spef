// Written by abceff nets -seed 1
// Case net fa_1_SUM_031: fa_1 SUM driving a htree of fanout 4 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_SUM_031"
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

*D_NET fa_1_SUM_031 27.6552065
*CONN
*I u0:SUM O *D sky130_fd_sc_hd__fa_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*I u3:A I *D sky130_fd_sc_hd__nand2_1
*I u4:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 fa_1_SUM_031:1 0.432112602
2 fa_1_SUM_031:2 0.864225204
3 fa_1_SUM_031:3 0.864225204
4 fa_1_SUM_031:4 0.864225204
5 fa_1_SUM_031:5 0.864225204
6 fa_1_SUM_031:6 0.864225204
7 fa_1_SUM_031:7 0.864225204
8 fa_1_SUM_031:8 0.864225204
9 fa_1_SUM_031:9 1.29633781
10 fa_1_SUM_031:10 0.864225204
11 fa_1_SUM_031:11 0.864225204
12 fa_1_SUM_031:12 0.864225204
13 fa_1_SUM_031:13 1.29633781
14 fa_1_SUM_031:14 0.864225204
15 fa_1_SUM_031:15 0.864225204
16 fa_1_SUM_031:16 0.864225204
17 fa_1_SUM_031:17 0.432112602
18 fa_1_SUM_031:18 0.864225204
19 fa_1_SUM_031:19 0.864225204
20 fa_1_SUM_031:20 0.864225204
21 fa_1_SUM_031:21 0.432112602
22 fa_1_SUM_031:22 0.864225204
23 fa_1_SUM_031:23 0.864225204
24 fa_1_SUM_031:24 0.864225204
25 fa_1_SUM_031:25 1.29633781
26 fa_1_SUM_031:26 0.864225204
27 fa_1_SUM_031:27 0.864225204
28 fa_1_SUM_031:28 0.864225204
29 fa_1_SUM_031:29 0.432112602
30 fa_1_SUM_031:30 0.864225204
31 fa_1_SUM_031:31 0.864225204
32 fa_1_SUM_031:32 0.864225204
33 fa_1_SUM_031:33 0.432112602
*RES
1 u0:SUM fa_1_SUM_031:1 0
2 fa_1_SUM_031:1 fa_1_SUM_031:2 742.128151
3 fa_1_SUM_031:2 fa_1_SUM_031:3 742.128151
4 fa_1_SUM_031:3 fa_1_SUM_031:4 742.128151
5 fa_1_SUM_031:4 fa_1_SUM_031:5 742.128151
6 fa_1_SUM_031:5 fa_1_SUM_031:6 742.128151
7 fa_1_SUM_031:6 fa_1_SUM_031:7 742.128151
8 fa_1_SUM_031:7 fa_1_SUM_031:8 742.128151
9 fa_1_SUM_031:8 fa_1_SUM_031:9 742.128151
10 fa_1_SUM_031:9 fa_1_SUM_031:10 742.128151
11 fa_1_SUM_031:10 fa_1_SUM_031:11 742.128151
12 fa_1_SUM_031:11 fa_1_SUM_031:12 742.128151
13 fa_1_SUM_031:12 fa_1_SUM_031:13 742.128151
14 fa_1_SUM_031:13 fa_1_SUM_031:14 742.128151
15 fa_1_SUM_031:14 fa_1_SUM_031:15 742.128151
16 fa_1_SUM_031:15 fa_1_SUM_031:16 742.128151
17 fa_1_SUM_031:16 fa_1_SUM_031:17 742.128151
18 fa_1_SUM_031:17 u1:A 0
19 fa_1_SUM_031:13 fa_1_SUM_031:18 742.128151
20 fa_1_SUM_031:18 fa_1_SUM_031:19 742.128151
21 fa_1_SUM_031:19 fa_1_SUM_031:20 742.128151
22 fa_1_SUM_031:20 fa_1_SUM_031:21 742.128151
23 fa_1_SUM_031:21 u2:B 0
24 fa_1_SUM_031:9 fa_1_SUM_031:22 742.128151
25 fa_1_SUM_031:22 fa_1_SUM_031:23 742.128151
26 fa_1_SUM_031:23 fa_1_SUM_031:24 742.128151
27 fa_1_SUM_031:24 fa_1_SUM_031:25 742.128151
28 fa_1_SUM_031:25 fa_1_SUM_031:26 742.128151
29 fa_1_SUM_031:26 fa_1_SUM_031:27 742.128151
30 fa_1_SUM_031:27 fa_1_SUM_031:28 742.128151
31 fa_1_SUM_031:28 fa_1_SUM_031:29 742.128151
32 fa_1_SUM_031:29 u3:A 0
33 fa_1_SUM_031:25 fa_1_SUM_031:30 742.128151
34 fa_1_SUM_031:30 fa_1_SUM_031:31 742.128151
35 fa_1_SUM_031:31 fa_1_SUM_031:32 742.128151
36 fa_1_SUM_031:32 fa_1_SUM_031:33 742.128151
37 fa_1_SUM_031:33 u4:B 0
*END
