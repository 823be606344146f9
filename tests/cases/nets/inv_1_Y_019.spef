// Written by abceff nets -seed 1
// Case net inv_1_Y_019: inv_1 Y driving a star of fanout 1 in met2
*SPEF "IEEE 1481-1998"
*DESIGN "inv_1_Y_019"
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

*D_NET inv_1_Y_019 6.4670407
*CONN
*I u0:Y O *D sky130_fd_sc_hd__inv_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 inv_1_Y_019:1 0.359280039
2 inv_1_Y_019:2 0.718560078
3 inv_1_Y_019:3 0.718560078
4 inv_1_Y_019:4 0.718560078
5 inv_1_Y_019:5 0.718560078
6 inv_1_Y_019:6 0.718560078
7 inv_1_Y_019:7 0.718560078
8 inv_1_Y_019:8 0.718560078
9 inv_1_Y_019:9 0.718560078
10 inv_1_Y_019:10 0.359280039
*RES
1 u0:Y inv_1_Y_019:1 0
2 inv_1_Y_019:1 inv_1_Y_019:2 8.23689999
3 inv_1_Y_019:2 inv_1_Y_019:3 8.23689999
4 inv_1_Y_019:3 inv_1_Y_019:4 8.23689999
5 inv_1_Y_019:4 inv_1_Y_019:5 8.23689999
6 inv_1_Y_019:5 inv_1_Y_019:6 8.23689999
7 inv_1_Y_019:6 inv_1_Y_019:7 8.23689999
8 inv_1_Y_019:7 inv_1_Y_019:8 8.23689999
9 inv_1_Y_019:8 inv_1_Y_019:9 8.23689999
10 inv_1_Y_019:9 inv_1_Y_019:10 8.23689999
11 inv_1_Y_019:10 u1:A 0
*END
