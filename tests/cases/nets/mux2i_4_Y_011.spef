// Written by abceff nets -seed 1
// Case net mux2i_4_Y_011: mux2i_4 Y driving a comb of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "mux2i_4_Y_011"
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

*D_NET mux2i_4_Y_011 17.6660427
*CONN
*I u0:Y O *D sky130_fd_sc_hd__mux2i_4
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 mux2i_4_Y_011:1 0.420620065
2 mux2i_4_Y_011:2 0.84124013
3 mux2i_4_Y_011:3 0.84124013
4 mux2i_4_Y_011:4 0.84124013
5 mux2i_4_Y_011:5 0.84124013
6 mux2i_4_Y_011:6 0.84124013
7 mux2i_4_Y_011:7 0.84124013
8 mux2i_4_Y_011:8 1.20928269
9 mux2i_4_Y_011:9 0.736085113
10 mux2i_4_Y_011:10 0.736085113
11 mux2i_4_Y_011:11 0.736085113
12 mux2i_4_Y_011:12 0.368042557
13 mux2i_4_Y_011:13 0.84124013
14 mux2i_4_Y_011:14 0.84124013
15 mux2i_4_Y_011:15 0.84124013
16 mux2i_4_Y_011:16 0.84124013
17 mux2i_4_Y_011:17 0.84124013
18 mux2i_4_Y_011:18 0.84124013
19 mux2i_4_Y_011:19 0.788662621
20 mux2i_4_Y_011:20 0.736085113
21 mux2i_4_Y_011:21 0.736085113
22 mux2i_4_Y_011:22 0.736085113
23 mux2i_4_Y_011:23 0.368042557
*RES
1 u0:Y mux2i_4_Y_011:1 0
2 mux2i_4_Y_011:1 mux2i_4_Y_011:2 722.390389
3 mux2i_4_Y_011:2 mux2i_4_Y_011:3 722.390389
4 mux2i_4_Y_011:3 mux2i_4_Y_011:4 722.390389
5 mux2i_4_Y_011:4 mux2i_4_Y_011:5 722.390389
6 mux2i_4_Y_011:5 mux2i_4_Y_011:6 722.390389
7 mux2i_4_Y_011:6 mux2i_4_Y_011:7 722.390389
8 mux2i_4_Y_011:7 mux2i_4_Y_011:8 722.390389
9 mux2i_4_Y_011:8 mux2i_4_Y_011:9 632.091591
10 mux2i_4_Y_011:9 mux2i_4_Y_011:10 632.091591
11 mux2i_4_Y_011:10 mux2i_4_Y_011:11 632.091591
12 mux2i_4_Y_011:11 mux2i_4_Y_011:12 632.091591
13 mux2i_4_Y_011:12 u1:B 0
14 mux2i_4_Y_011:8 mux2i_4_Y_011:13 722.390389
15 mux2i_4_Y_011:13 mux2i_4_Y_011:14 722.390389
16 mux2i_4_Y_011:14 mux2i_4_Y_011:15 722.390389
17 mux2i_4_Y_011:15 mux2i_4_Y_011:16 722.390389
18 mux2i_4_Y_011:16 mux2i_4_Y_011:17 722.390389
19 mux2i_4_Y_011:17 mux2i_4_Y_011:18 722.390389
20 mux2i_4_Y_011:18 mux2i_4_Y_011:19 722.390389
21 mux2i_4_Y_011:19 mux2i_4_Y_011:20 632.091591
22 mux2i_4_Y_011:20 mux2i_4_Y_011:21 632.091591
23 mux2i_4_Y_011:21 mux2i_4_Y_011:22 632.091591
24 mux2i_4_Y_011:22 mux2i_4_Y_011:23 632.091591
25 mux2i_4_Y_011:23 u2:B 0
*END
