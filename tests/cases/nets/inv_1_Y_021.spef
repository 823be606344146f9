// Written by abceff nets -seed 1
// Case net inv_1_Y_021: inv_1 Y driving a chain of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "inv_1_Y_021"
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

*D_NET inv_1_Y_021 11.4623807
*CONN
*I u0:Y O *D sky130_fd_sc_hd__inv_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 inv_1_Y_021:1 0.409370738
2 inv_1_Y_021:2 0.818741477
3 inv_1_Y_021:3 0.818741477
4 inv_1_Y_021:4 0.818741477
5 inv_1_Y_021:5 0.818741477
6 inv_1_Y_021:6 0.818741477
7 inv_1_Y_021:7 0.818741477
8 inv_1_Y_021:8 0.818741477
9 inv_1_Y_021:9 0.818741477
10 inv_1_Y_021:10 0.818741477
11 inv_1_Y_021:11 0.818741477
12 inv_1_Y_021:12 0.818741477
13 inv_1_Y_021:13 0.818741477
14 inv_1_Y_021:14 0.818741477
15 inv_1_Y_021:15 0.409370738
*RES
1 u0:Y inv_1_Y_021:1 0
2 inv_1_Y_021:1 inv_1_Y_021:2 703.070328
3 inv_1_Y_021:2 inv_1_Y_021:3 703.070328
4 inv_1_Y_021:3 inv_1_Y_021:4 703.070328
5 inv_1_Y_021:4 inv_1_Y_021:5 703.070328
6 inv_1_Y_021:5 inv_1_Y_021:6 703.070328
7 inv_1_Y_021:6 inv_1_Y_021:7 703.070328
8 inv_1_Y_021:7 inv_1_Y_021:8 703.070328
9 inv_1_Y_021:8 u1:A 0
10 inv_1_Y_021:8 inv_1_Y_021:9 703.070328
11 inv_1_Y_021:9 inv_1_Y_021:10 703.070328
12 inv_1_Y_021:10 inv_1_Y_021:11 703.070328
13 inv_1_Y_021:11 inv_1_Y_021:12 703.070328
14 inv_1_Y_021:12 inv_1_Y_021:13 703.070328
15 inv_1_Y_021:13 inv_1_Y_021:14 703.070328
16 inv_1_Y_021:14 inv_1_Y_021:15 703.070328
17 inv_1_Y_021:15 u2:A 0
*END
