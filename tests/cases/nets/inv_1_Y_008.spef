// Written by abceff nets -seed 1
// Case net inv_1_Y_008: inv_1 Y driving a chain of fanout 2 in li1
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

*D_NET inv_1_Y_008 8.53487681
*CONN
*I u0:Y O *D sky130_fd_sc_hd__inv_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 inv_1_Y_008:1 0.42674384
2 inv_1_Y_008:2 0.853487681
3 inv_1_Y_008:3 0.853487681
4 inv_1_Y_008:4 0.853487681
5 inv_1_Y_008:5 0.853487681
6 inv_1_Y_008:6 0.853487681
7 inv_1_Y_008:7 0.853487681
8 inv_1_Y_008:8 0.853487681
9 inv_1_Y_008:9 0.853487681
10 inv_1_Y_008:10 0.853487681
11 inv_1_Y_008:11 0.42674384
*RES
1 u0:Y inv_1_Y_008:1 0
2 inv_1_Y_008:1 inv_1_Y_008:2 732.907616
3 inv_1_Y_008:2 inv_1_Y_008:3 732.907616
4 inv_1_Y_008:3 inv_1_Y_008:4 732.907616
5 inv_1_Y_008:4 inv_1_Y_008:5 732.907616
6 inv_1_Y_008:5 inv_1_Y_008:6 732.907616
7 inv_1_Y_008:6 u1:A 0
8 inv_1_Y_008:6 inv_1_Y_008:7 732.907616
9 inv_1_Y_008:7 inv_1_Y_008:8 732.907616
10 inv_1_Y_008:8 inv_1_Y_008:9 732.907616
11 inv_1_Y_008:9 inv_1_Y_008:10 732.907616
12 inv_1_Y_008:10 inv_1_Y_008:11 732.907616
13 inv_1_Y_008:11 u2:A 0
*END
