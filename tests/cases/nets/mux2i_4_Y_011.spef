// Written by abceff nets -seed 1
// Case net mux2i_4_Y_011: mux2i_4 Y driving a comb of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "mux2i_4_Y_011"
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

*D_NET mux2i_4_Y_011 17.0898
*CONN
*I u0:Y O *D sky130_fd_sc_hd__mux2i_4
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 mux2i_4_Y_011:1 0.4069
2 mux2i_4_Y_011:2 0.8138
3 mux2i_4_Y_011:3 0.8138
4 mux2i_4_Y_011:4 0.8138
5 mux2i_4_Y_011:5 0.8138
6 mux2i_4_Y_011:6 0.8138
7 mux2i_4_Y_011:7 0.8138
8 mux2i_4_Y_011:8 1.1698375
9 mux2i_4_Y_011:9 0.712075
10 mux2i_4_Y_011:10 0.712075
11 mux2i_4_Y_011:11 0.712075
12 mux2i_4_Y_011:12 0.3560375
13 mux2i_4_Y_011:13 0.8138
14 mux2i_4_Y_011:14 0.8138
15 mux2i_4_Y_011:15 0.8138
16 mux2i_4_Y_011:16 0.8138
17 mux2i_4_Y_011:17 0.8138
18 mux2i_4_Y_011:18 0.8138
19 mux2i_4_Y_011:19 0.7629375
20 mux2i_4_Y_011:20 0.712075
21 mux2i_4_Y_011:21 0.712075
22 mux2i_4_Y_011:22 0.712075
23 mux2i_4_Y_011:23 0.3560375
*RES
1 u0:Y mux2i_4_Y_011:1 0
2 mux2i_4_Y_011:1 mux2i_4_Y_011:2 698.826979
3 mux2i_4_Y_011:2 mux2i_4_Y_011:3 698.826979
4 mux2i_4_Y_011:3 mux2i_4_Y_011:4 698.826979
5 mux2i_4_Y_011:4 mux2i_4_Y_011:5 698.826979
6 mux2i_4_Y_011:5 mux2i_4_Y_011:6 698.826979
7 mux2i_4_Y_011:6 mux2i_4_Y_011:7 698.826979
8 mux2i_4_Y_011:7 mux2i_4_Y_011:8 698.826979
9 mux2i_4_Y_011:8 mux2i_4_Y_011:9 611.473607
10 mux2i_4_Y_011:9 mux2i_4_Y_011:10 611.473607
11 mux2i_4_Y_011:10 mux2i_4_Y_011:11 611.473607
12 mux2i_4_Y_011:11 mux2i_4_Y_011:12 611.473607
13 mux2i_4_Y_011:12 u1:B 0
14 mux2i_4_Y_011:8 mux2i_4_Y_011:13 698.826979
15 mux2i_4_Y_011:13 mux2i_4_Y_011:14 698.826979
16 mux2i_4_Y_011:14 mux2i_4_Y_011:15 698.826979
17 mux2i_4_Y_011:15 mux2i_4_Y_011:16 698.826979
18 mux2i_4_Y_011:16 mux2i_4_Y_011:17 698.826979
19 mux2i_4_Y_011:17 mux2i_4_Y_011:18 698.826979
20 mux2i_4_Y_011:18 mux2i_4_Y_011:19 698.826979
21 mux2i_4_Y_011:19 mux2i_4_Y_011:20 611.473607
22 mux2i_4_Y_011:20 mux2i_4_Y_011:21 611.473607
23 mux2i_4_Y_011:21 mux2i_4_Y_011:22 611.473607
24 mux2i_4_Y_011:22 mux2i_4_Y_011:23 611.473607
25 mux2i_4_Y_011:23 u2:B 0
*END
