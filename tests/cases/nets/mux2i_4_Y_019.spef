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

*D_NET mux2i_4_Y_019 21.3688059
*CONN
*I u0:Y O *D sky130_fd_sc_hd__mux2i_4
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 mux2i_4_Y_019:1 0.410938576
2 mux2i_4_Y_019:2 0.821877152
3 mux2i_4_Y_019:3 0.821877152
4 mux2i_4_Y_019:4 0.821877152
5 mux2i_4_Y_019:5 0.821877152
6 mux2i_4_Y_019:6 0.821877152
7 mux2i_4_Y_019:7 0.821877152
8 mux2i_4_Y_019:8 0.821877152
9 mux2i_4_Y_019:9 0.821877152
10 mux2i_4_Y_019:10 0.821877152
11 mux2i_4_Y_019:11 0.821877152
12 mux2i_4_Y_019:12 0.821877152
13 mux2i_4_Y_019:13 0.821877152
14 mux2i_4_Y_019:14 0.821877152
15 mux2i_4_Y_019:15 0.821877152
16 mux2i_4_Y_019:16 0.821877152
17 mux2i_4_Y_019:17 0.821877152
18 mux2i_4_Y_019:18 0.821877152
19 mux2i_4_Y_019:19 0.821877152
20 mux2i_4_Y_019:20 0.821877152
21 mux2i_4_Y_019:21 0.821877152
22 mux2i_4_Y_019:22 0.821877152
23 mux2i_4_Y_019:23 0.821877152
24 mux2i_4_Y_019:24 0.821877152
25 mux2i_4_Y_019:25 0.821877152
26 mux2i_4_Y_019:26 0.821877152
27 mux2i_4_Y_019:27 0.410938576
*RES
1 u0:Y mux2i_4_Y_019:1 0
2 mux2i_4_Y_019:1 mux2i_4_Y_019:2 8.6593476
3 mux2i_4_Y_019:2 mux2i_4_Y_019:3 8.6593476
4 mux2i_4_Y_019:3 mux2i_4_Y_019:4 8.6593476
5 mux2i_4_Y_019:4 mux2i_4_Y_019:5 8.6593476
6 mux2i_4_Y_019:5 mux2i_4_Y_019:6 8.6593476
7 mux2i_4_Y_019:6 mux2i_4_Y_019:7 8.6593476
8 mux2i_4_Y_019:7 mux2i_4_Y_019:8 8.6593476
9 mux2i_4_Y_019:8 mux2i_4_Y_019:9 8.6593476
10 mux2i_4_Y_019:9 mux2i_4_Y_019:10 8.6593476
11 mux2i_4_Y_019:10 mux2i_4_Y_019:11 8.6593476
12 mux2i_4_Y_019:11 mux2i_4_Y_019:12 8.6593476
13 mux2i_4_Y_019:12 mux2i_4_Y_019:13 8.6593476
14 mux2i_4_Y_019:13 mux2i_4_Y_019:14 8.6593476
15 mux2i_4_Y_019:14 mux2i_4_Y_019:15 8.6593476
16 mux2i_4_Y_019:15 mux2i_4_Y_019:16 8.6593476
17 mux2i_4_Y_019:16 mux2i_4_Y_019:17 8.6593476
18 mux2i_4_Y_019:17 mux2i_4_Y_019:18 8.6593476
19 mux2i_4_Y_019:18 mux2i_4_Y_019:19 8.6593476
20 mux2i_4_Y_019:19 mux2i_4_Y_019:20 8.6593476
21 mux2i_4_Y_019:20 mux2i_4_Y_019:21 8.6593476
22 mux2i_4_Y_019:21 mux2i_4_Y_019:22 8.6593476
23 mux2i_4_Y_019:22 mux2i_4_Y_019:23 8.6593476
24 mux2i_4_Y_019:23 mux2i_4_Y_019:24 8.6593476
25 mux2i_4_Y_019:24 mux2i_4_Y_019:25 8.6593476
26 mux2i_4_Y_019:25 mux2i_4_Y_019:26 8.6593476
27 mux2i_4_Y_019:26 mux2i_4_Y_019:27 8.6593476
28 mux2i_4_Y_019:27 u1:A 0
*END
