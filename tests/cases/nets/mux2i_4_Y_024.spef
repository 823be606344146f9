// Written by abceff nets -seed 1
// Case net mux2i_4_Y_024: mux2i_4 Y driving a chain of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "mux2i_4_Y_024"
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

*D_NET mux2i_4_Y_024 11.9794688
*CONN
*I u0:Y O *D sky130_fd_sc_hd__mux2i_4
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 mux2i_4_Y_024:1 0.427838171
2 mux2i_4_Y_024:2 0.855676342
3 mux2i_4_Y_024:3 0.855676342
4 mux2i_4_Y_024:4 0.855676342
5 mux2i_4_Y_024:5 0.855676342
6 mux2i_4_Y_024:6 0.855676342
7 mux2i_4_Y_024:7 0.855676342
8 mux2i_4_Y_024:8 0.855676342
9 mux2i_4_Y_024:9 0.855676342
10 mux2i_4_Y_024:10 0.855676342
11 mux2i_4_Y_024:11 0.855676342
12 mux2i_4_Y_024:12 0.855676342
13 mux2i_4_Y_024:13 0.855676342
14 mux2i_4_Y_024:14 0.855676342
15 mux2i_4_Y_024:15 0.427838171
*RES
1 u0:Y mux2i_4_Y_024:1 0
2 mux2i_4_Y_024:1 mux2i_4_Y_024:2 734.787065
3 mux2i_4_Y_024:2 mux2i_4_Y_024:3 734.787065
4 mux2i_4_Y_024:3 mux2i_4_Y_024:4 734.787065
5 mux2i_4_Y_024:4 mux2i_4_Y_024:5 734.787065
6 mux2i_4_Y_024:5 mux2i_4_Y_024:6 734.787065
7 mux2i_4_Y_024:6 mux2i_4_Y_024:7 734.787065
8 mux2i_4_Y_024:7 mux2i_4_Y_024:8 734.787065
9 mux2i_4_Y_024:8 u1:B 0
10 mux2i_4_Y_024:8 mux2i_4_Y_024:9 734.787065
11 mux2i_4_Y_024:9 mux2i_4_Y_024:10 734.787065
12 mux2i_4_Y_024:10 mux2i_4_Y_024:11 734.787065
13 mux2i_4_Y_024:11 mux2i_4_Y_024:12 734.787065
14 mux2i_4_Y_024:12 mux2i_4_Y_024:13 734.787065
15 mux2i_4_Y_024:13 mux2i_4_Y_024:14 734.787065
16 mux2i_4_Y_024:14 mux2i_4_Y_024:15 734.787065
17 mux2i_4_Y_024:15 u2:B 0
*END
