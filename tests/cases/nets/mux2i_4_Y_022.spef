// Written by abceff nets -seed 1
// Case net mux2i_4_Y_022: mux2i_4 Y driving a star of fanout 1 in li1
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

*D_NET mux2i_4_Y_022 4.42941035
*CONN
*I u0:Y O *D sky130_fd_sc_hd__mux2i_4
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 mux2i_4_Y_022:1 0.369117529
2 mux2i_4_Y_022:2 0.738235058
3 mux2i_4_Y_022:3 0.738235058
4 mux2i_4_Y_022:4 0.738235058
5 mux2i_4_Y_022:5 0.738235058
6 mux2i_4_Y_022:6 0.738235058
7 mux2i_4_Y_022:7 0.369117529
*RES
1 u0:Y mux2i_4_Y_022:1 0
2 mux2i_4_Y_022:1 mux2i_4_Y_022:2 633.937793
3 mux2i_4_Y_022:2 mux2i_4_Y_022:3 633.937793
4 mux2i_4_Y_022:3 mux2i_4_Y_022:4 633.937793
5 mux2i_4_Y_022:4 mux2i_4_Y_022:5 633.937793
6 mux2i_4_Y_022:5 mux2i_4_Y_022:6 633.937793
7 mux2i_4_Y_022:6 mux2i_4_Y_022:7 633.937793
8 mux2i_4_Y_022:7 u1:B 0
*END
