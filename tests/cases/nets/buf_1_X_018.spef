// Written by abceff nets -seed 1
// Case net buf_1_X_018: buf_1 X driving a chain of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "buf_1_X_018"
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

*D_NET buf_1_X_018 1.18168866
*CONN
*I u0:X O *D sky130_fd_sc_hd__buf_1
*I u1:A I *D sky130_fd_sc_hd__nand3_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 buf_1_X_018:1 0.295422164
2 buf_1_X_018:2 0.590844328
3 buf_1_X_018:3 0.295422164
*RES
1 u0:X buf_1_X_018:1 0
2 buf_1_X_018:1 buf_1_X_018:2 507.370308
3 buf_1_X_018:2 u1:A 0
4 buf_1_X_018:2 buf_1_X_018:3 507.370308
5 buf_1_X_018:3 u2:A 0
*END
