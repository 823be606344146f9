// Written by abceff nets -seed 1
// Case net mux2i_4_Y_019: mux2i_4 Y driving a star of fanout 1 in met1
*SPEF "IEEE 1481-1998"
*DESIGN "mux2i_4_Y_019"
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

*D_NET mux2i_4_Y_019 21.772807
*CONN
*I u0:Y O *D sky130_fd_sc_hd__mux2i_4
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 mux2i_4_Y_019:1 0.418707827
2 mux2i_4_Y_019:2 0.837415654
3 mux2i_4_Y_019:3 0.837415654
4 mux2i_4_Y_019:4 0.837415654
5 mux2i_4_Y_019:5 0.837415654
6 mux2i_4_Y_019:6 0.837415654
7 mux2i_4_Y_019:7 0.837415654
8 mux2i_4_Y_019:8 0.837415654
9 mux2i_4_Y_019:9 0.837415654
10 mux2i_4_Y_019:10 0.837415654
11 mux2i_4_Y_019:11 0.837415654
12 mux2i_4_Y_019:12 0.837415654
13 mux2i_4_Y_019:13 0.837415654
14 mux2i_4_Y_019:14 0.837415654
15 mux2i_4_Y_019:15 0.837415654
16 mux2i_4_Y_019:16 0.837415654
17 mux2i_4_Y_019:17 0.837415654
18 mux2i_4_Y_019:18 0.837415654
19 mux2i_4_Y_019:19 0.837415654
20 mux2i_4_Y_019:20 0.837415654
21 mux2i_4_Y_019:21 0.837415654
22 mux2i_4_Y_019:22 0.837415654
23 mux2i_4_Y_019:23 0.837415654
24 mux2i_4_Y_019:24 0.837415654
25 mux2i_4_Y_019:25 0.837415654
26 mux2i_4_Y_019:26 0.837415654
27 mux2i_4_Y_019:27 0.418707827
*RES
1 u0:Y mux2i_4_Y_019:1 0
2 mux2i_4_Y_019:1 mux2i_4_Y_019:2 8.8230622
3 mux2i_4_Y_019:2 mux2i_4_Y_019:3 8.8230622
4 mux2i_4_Y_019:3 mux2i_4_Y_019:4 8.8230622
5 mux2i_4_Y_019:4 mux2i_4_Y_019:5 8.8230622
6 mux2i_4_Y_019:5 mux2i_4_Y_019:6 8.8230622
7 mux2i_4_Y_019:6 mux2i_4_Y_019:7 8.8230622
8 mux2i_4_Y_019:7 mux2i_4_Y_019:8 8.8230622
9 mux2i_4_Y_019:8 mux2i_4_Y_019:9 8.8230622
10 mux2i_4_Y_019:9 mux2i_4_Y_019:10 8.8230622
11 mux2i_4_Y_019:10 mux2i_4_Y_019:11 8.8230622
12 mux2i_4_Y_019:11 mux2i_4_Y_019:12 8.8230622
13 mux2i_4_Y_019:12 mux2i_4_Y_019:13 8.8230622
14 mux2i_4_Y_019:13 mux2i_4_Y_019:14 8.8230622
15 mux2i_4_Y_019:14 mux2i_4_Y_019:15 8.8230622
16 mux2i_4_Y_019:15 mux2i_4_Y_019:16 8.8230622
17 mux2i_4_Y_019:16 mux2i_4_Y_019:17 8.8230622
18 mux2i_4_Y_019:17 mux2i_4_Y_019:18 8.8230622
19 mux2i_4_Y_019:18 mux2i_4_Y_019:19 8.8230622
20 mux2i_4_Y_019:19 mux2i_4_Y_019:20 8.8230622
21 mux2i_4_Y_019:20 mux2i_4_Y_019:21 8.8230622
22 mux2i_4_Y_019:21 mux2i_4_Y_019:22 8.8230622
23 mux2i_4_Y_019:22 mux2i_4_Y_019:23 8.8230622
24 mux2i_4_Y_019:23 mux2i_4_Y_019:24 8.8230622
25 mux2i_4_Y_019:24 mux2i_4_Y_019:25 8.8230622
26 mux2i_4_Y_019:25 mux2i_4_Y_019:26 8.8230622
27 mux2i_4_Y_019:26 mux2i_4_Y_019:27 8.8230622
28 mux2i_4_Y_019:27 u1:A 0
*END
