// Written by abceff nets -seed 1
// Case net buf_1_X_019: buf_1 X driving a chain of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "buf_1_X_019"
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

*D_NET buf_1_X_019 5.90304769
*CONN
*I u0:X O *D sky130_fd_sc_hd__buf_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 buf_1_X_019:1 0.421646264
2 buf_1_X_019:2 0.843292528
3 buf_1_X_019:3 0.843292528
4 buf_1_X_019:4 0.843292528
5 buf_1_X_019:5 0.843292528
6 buf_1_X_019:6 0.843292528
7 buf_1_X_019:7 0.843292528
8 buf_1_X_019:8 0.421646264
*RES
1 u0:X buf_1_X_019:1 0
2 buf_1_X_019:1 buf_1_X_019:2 724.152826
3 buf_1_X_019:2 buf_1_X_019:3 724.152826
4 buf_1_X_019:3 buf_1_X_019:4 724.152826
5 buf_1_X_019:4 buf_1_X_019:5 724.152826
6 buf_1_X_019:5 buf_1_X_019:6 724.152826
7 buf_1_X_019:6 buf_1_X_019:7 724.152826
8 buf_1_X_019:7 buf_1_X_019:8 724.152826
9 buf_1_X_019:8 u1:A 0
*END
