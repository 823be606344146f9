// Written by abceff nets -seed 1
// Case net inv_1_Y_008: inv_1 Y driving a star of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "inv_1_Y_008"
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

*D_NET inv_1_Y_008 9.57431011
*CONN
*I u0:Y O *D sky130_fd_sc_hd__inv_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 inv_1_Y_008:1 0.797859176
2 inv_1_Y_008:2 0.797859176
3 inv_1_Y_008:3 0.797859176
4 inv_1_Y_008:4 0.797859176
5 inv_1_Y_008:5 0.797859176
6 inv_1_Y_008:6 0.797859176
7 inv_1_Y_008:7 0.398929588
8 inv_1_Y_008:8 0.797859176
9 inv_1_Y_008:9 0.797859176
10 inv_1_Y_008:10 0.797859176
11 inv_1_Y_008:11 0.797859176
12 inv_1_Y_008:12 0.797859176
13 inv_1_Y_008:13 0.398929588
*RES
1 u0:Y inv_1_Y_008:1 0
2 inv_1_Y_008:1 inv_1_Y_008:2 685.138262
3 inv_1_Y_008:2 inv_1_Y_008:3 685.138262
4 inv_1_Y_008:3 inv_1_Y_008:4 685.138262
5 inv_1_Y_008:4 inv_1_Y_008:5 685.138262
6 inv_1_Y_008:5 inv_1_Y_008:6 685.138262
7 inv_1_Y_008:6 inv_1_Y_008:7 685.138262
8 inv_1_Y_008:7 u1:A 0
9 inv_1_Y_008:1 inv_1_Y_008:8 685.138262
10 inv_1_Y_008:8 inv_1_Y_008:9 685.138262
11 inv_1_Y_008:9 inv_1_Y_008:10 685.138262
12 inv_1_Y_008:10 inv_1_Y_008:11 685.138262
13 inv_1_Y_008:11 inv_1_Y_008:12 685.138262
14 inv_1_Y_008:12 inv_1_Y_008:13 685.138262
15 inv_1_Y_008:13 u2:A 0
*END
