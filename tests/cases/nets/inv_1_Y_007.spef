// Written by abceff nets -seed 1
// Case net inv_1_Y_007: inv_1 Y driving a chain of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "inv_1_Y_007"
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

*D_NET inv_1_Y_007 2.23340213
*CONN
*I u0:Y O *D sky130_fd_sc_hd__inv_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 inv_1_Y_007:1 0.279175266
2 inv_1_Y_007:2 0.558350533
3 inv_1_Y_007:3 0.558350533
4 inv_1_Y_007:4 0.558350533
5 inv_1_Y_007:5 0.279175266
*RES
1 u0:Y inv_1_Y_007:1 0
2 inv_1_Y_007:1 inv_1_Y_007:2 479.467211
3 inv_1_Y_007:2 inv_1_Y_007:3 479.467211
4 inv_1_Y_007:3 u1:A 0
5 inv_1_Y_007:3 inv_1_Y_007:4 479.467211
6 inv_1_Y_007:4 inv_1_Y_007:5 479.467211
7 inv_1_Y_007:5 u2:B 0
*END
