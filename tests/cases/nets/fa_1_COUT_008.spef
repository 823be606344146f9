// Written by abceff nets -seed 1
// Case net fa_1_COUT_008: fa_1 COUT driving a htree of fanout 4 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_COUT_008"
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

*D_NET fa_1_COUT_008 14.4663228
*CONN
*I u0:COUT O *D sky130_fd_sc_hd__fa_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*I u3:B I *D sky130_fd_sc_hd__nand2_1
*I u4:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 fa_1_COUT_008:1 0.361658069
2 fa_1_COUT_008:2 0.723316138
3 fa_1_COUT_008:3 0.723316138
4 fa_1_COUT_008:4 0.723316138
5 fa_1_COUT_008:5 0.723316138
6 fa_1_COUT_008:6 0.964421517
7 fa_1_COUT_008:7 0.602763448
8 fa_1_COUT_008:8 0.602763448
9 fa_1_COUT_008:9 0.904145173
10 fa_1_COUT_008:10 0.602763448
11 fa_1_COUT_008:11 0.602763448
12 fa_1_COUT_008:12 0.301381724
13 fa_1_COUT_008:13 0.602763448
14 fa_1_COUT_008:14 0.602763448
15 fa_1_COUT_008:15 0.301381724
16 fa_1_COUT_008:16 0.602763448
17 fa_1_COUT_008:17 0.602763448
18 fa_1_COUT_008:18 0.904145173
19 fa_1_COUT_008:19 0.602763448
20 fa_1_COUT_008:20 0.602763448
21 fa_1_COUT_008:21 0.301381724
22 fa_1_COUT_008:22 0.602763448
23 fa_1_COUT_008:23 0.602763448
24 fa_1_COUT_008:24 0.301381724
*RES
1 u0:COUT fa_1_COUT_008:1 0
2 fa_1_COUT_008:1 fa_1_COUT_008:2 621.126606
3 fa_1_COUT_008:2 fa_1_COUT_008:3 621.126606
4 fa_1_COUT_008:3 fa_1_COUT_008:4 621.126606
5 fa_1_COUT_008:4 fa_1_COUT_008:5 621.126606
6 fa_1_COUT_008:5 fa_1_COUT_008:6 621.126606
7 fa_1_COUT_008:6 fa_1_COUT_008:7 517.605505
8 fa_1_COUT_008:7 fa_1_COUT_008:8 517.605505
9 fa_1_COUT_008:8 fa_1_COUT_008:9 517.605505
10 fa_1_COUT_008:9 fa_1_COUT_008:10 517.605505
11 fa_1_COUT_008:10 fa_1_COUT_008:11 517.605505
12 fa_1_COUT_008:11 fa_1_COUT_008:12 517.605505
13 fa_1_COUT_008:12 u1:B 0
14 fa_1_COUT_008:9 fa_1_COUT_008:13 517.605505
15 fa_1_COUT_008:13 fa_1_COUT_008:14 517.605505
16 fa_1_COUT_008:14 fa_1_COUT_008:15 517.605505
17 fa_1_COUT_008:15 u2:B 0
18 fa_1_COUT_008:6 fa_1_COUT_008:16 517.605505
19 fa_1_COUT_008:16 fa_1_COUT_008:17 517.605505
20 fa_1_COUT_008:17 fa_1_COUT_008:18 517.605505
21 fa_1_COUT_008:18 fa_1_COUT_008:19 517.605505
22 fa_1_COUT_008:19 fa_1_COUT_008:20 517.605505
23 fa_1_COUT_008:20 fa_1_COUT_008:21 517.605505
24 fa_1_COUT_008:21 u3:B 0
25 fa_1_COUT_008:18 fa_1_COUT_008:22 517.605505
26 fa_1_COUT_008:22 fa_1_COUT_008:23 517.605505
27 fa_1_COUT_008:23 fa_1_COUT_008:24 517.605505
28 fa_1_COUT_008:24 u4:B 0
*END
