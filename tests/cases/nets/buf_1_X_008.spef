// Written by abceff nets -seed 1
// Case net buf_1_X_008: buf_1 X driving a comb of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "buf_1_X_008"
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

*D_NET buf_1_X_008 3.94824035
*CONN
*I u0:X O *D sky130_fd_sc_hd__buf_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 buf_1_X_008:1 0.394824035
2 buf_1_X_008:2 0.789648069
3 buf_1_X_008:3 0.789648069
4 buf_1_X_008:4 0.789648069
5 buf_1_X_008:5 0.789648069
6 buf_1_X_008:6 0.394824035
*RES
1 u0:X buf_1_X_008:1 0
2 buf_1_X_008:1 buf_1_X_008:2 678.087215
3 buf_1_X_008:2 buf_1_X_008:3 678.087215
4 buf_1_X_008:3 buf_1_X_008:4 678.087215
5 buf_1_X_008:4 buf_1_X_008:5 678.087215
6 buf_1_X_008:5 buf_1_X_008:6 678.087215
7 buf_1_X_008:6 u1:A 0
*END
