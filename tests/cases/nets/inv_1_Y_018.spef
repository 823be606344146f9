// Written by abceff nets -seed 1
// Case net inv_1_Y_018: inv_1 Y driving a chain of fanout 2 in met1
*SPEF "IEEE 1481-1998"
*DESIGN "inv_1_Y_018"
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

*D_NET inv_1_Y_018 8.82946624
*CONN
*I u0:Y O *D sky130_fd_sc_hd__inv_1
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 inv_1_Y_018:1 0.367894427
2 inv_1_Y_018:2 0.735788853
3 inv_1_Y_018:3 0.735788853
4 inv_1_Y_018:4 0.735788853
5 inv_1_Y_018:5 0.735788853
6 inv_1_Y_018:6 0.735788853
7 inv_1_Y_018:7 0.735788853
8 inv_1_Y_018:8 0.735788853
9 inv_1_Y_018:9 0.735788853
10 inv_1_Y_018:10 0.735788853
11 inv_1_Y_018:11 0.735788853
12 inv_1_Y_018:12 0.735788853
13 inv_1_Y_018:13 0.367894427
*RES
1 u0:Y inv_1_Y_018:1 0
2 inv_1_Y_018:1 inv_1_Y_018:2 7.75231606
3 inv_1_Y_018:2 inv_1_Y_018:3 7.75231606
4 inv_1_Y_018:3 inv_1_Y_018:4 7.75231606
5 inv_1_Y_018:4 inv_1_Y_018:5 7.75231606
6 inv_1_Y_018:5 inv_1_Y_018:6 7.75231606
7 inv_1_Y_018:6 inv_1_Y_018:7 7.75231606
8 inv_1_Y_018:7 u1:B 0
9 inv_1_Y_018:7 inv_1_Y_018:8 7.75231606
10 inv_1_Y_018:8 inv_1_Y_018:9 7.75231606
11 inv_1_Y_018:9 inv_1_Y_018:10 7.75231606
12 inv_1_Y_018:10 inv_1_Y_018:11 7.75231606
13 inv_1_Y_018:11 inv_1_Y_018:12 7.75231606
14 inv_1_Y_018:12 inv_1_Y_018:13 7.75231606
15 inv_1_Y_018:13 u2:A 0
*END
