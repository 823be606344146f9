// Written by abceff nets -seed 1
// Case net fa_1_COUT_008: fa_1 COUT driving a htree of fanout 2 in li1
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

*D_NET fa_1_COUT_008 10.0199832
*CONN
*I u0:COUT O *D sky130_fd_sc_hd__fa_1
*I u1:B I *D sky130_fd_sc_hd__nand3_1
*I u2:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 fa_1_COUT_008:1 0.417499298
2 fa_1_COUT_008:2 0.834998596
3 fa_1_COUT_008:3 0.834998596
4 fa_1_COUT_008:4 0.834998596
5 fa_1_COUT_008:5 0.834998596
6 fa_1_COUT_008:6 0.834998596
7 fa_1_COUT_008:7 1.25249789
8 fa_1_COUT_008:8 0.834998596
9 fa_1_COUT_008:9 0.834998596
10 fa_1_COUT_008:10 0.417499298
11 fa_1_COUT_008:11 0.834998596
12 fa_1_COUT_008:12 0.834998596
13 fa_1_COUT_008:13 0.417499298
*RES
1 u0:COUT fa_1_COUT_008:1 0
2 fa_1_COUT_008:1 fa_1_COUT_008:2 717.030655
3 fa_1_COUT_008:2 fa_1_COUT_008:3 717.030655
4 fa_1_COUT_008:3 fa_1_COUT_008:4 717.030655
5 fa_1_COUT_008:4 fa_1_COUT_008:5 717.030655
6 fa_1_COUT_008:5 fa_1_COUT_008:6 717.030655
7 fa_1_COUT_008:6 fa_1_COUT_008:7 717.030655
8 fa_1_COUT_008:7 fa_1_COUT_008:8 717.030655
9 fa_1_COUT_008:8 fa_1_COUT_008:9 717.030655
10 fa_1_COUT_008:9 fa_1_COUT_008:10 717.030655
11 fa_1_COUT_008:10 u1:B 0
12 fa_1_COUT_008:7 fa_1_COUT_008:11 717.030655
13 fa_1_COUT_008:11 fa_1_COUT_008:12 717.030655
14 fa_1_COUT_008:12 fa_1_COUT_008:13 717.030655
15 fa_1_COUT_008:13 u2:B 0
*END
