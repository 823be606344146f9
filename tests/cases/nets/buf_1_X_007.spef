// Written by abceff nets -seed 1
// Case net buf_1_X_007: buf_1 X driving a htree of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "buf_1_X_007"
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

*D_NET buf_1_X_007 2.69817231
*CONN
*I u0:X O *D sky130_fd_sc_hd__buf_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 buf_1_X_007:1 0.337271539
2 buf_1_X_007:2 0.674543077
3 buf_1_X_007:3 0.674543077
4 buf_1_X_007:4 0.674543077
5 buf_1_X_007:5 0.337271539
*RES
1 u0:X buf_1_X_007:1 0
2 buf_1_X_007:1 buf_1_X_007:2 579.244165
3 buf_1_X_007:2 buf_1_X_007:3 579.244165
4 buf_1_X_007:3 buf_1_X_007:4 579.244165
5 buf_1_X_007:4 buf_1_X_007:5 579.244165
6 buf_1_X_007:5 u1:B 0
*END
