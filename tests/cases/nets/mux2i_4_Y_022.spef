// Written by abceff nets -seed 1
// Case net mux2i_4_Y_022: mux2i_4 Y driving a chain of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "mux2i_4_Y_022"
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

*D_NET mux2i_4_Y_022 2.96355646
*CONN
*I u0:Y O *D sky130_fd_sc_hd__mux2i_4
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 mux2i_4_Y_022:1 0.370444558
2 mux2i_4_Y_022:2 0.740889116
3 mux2i_4_Y_022:3 0.740889116
4 mux2i_4_Y_022:4 0.740889116
5 mux2i_4_Y_022:5 0.370444558
*RES
1 u0:Y mux2i_4_Y_022:1 0
2 mux2i_4_Y_022:1 mux2i_4_Y_022:2 636.216888
3 mux2i_4_Y_022:2 mux2i_4_Y_022:3 636.216888
4 mux2i_4_Y_022:3 u1:B 0
5 mux2i_4_Y_022:3 mux2i_4_Y_022:4 636.216888
6 mux2i_4_Y_022:4 mux2i_4_Y_022:5 636.216888
7 mux2i_4_Y_022:5 u2:B 0
*END
