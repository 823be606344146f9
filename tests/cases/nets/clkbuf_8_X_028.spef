// Written by abceff nets -seed 1
// Case net clkbuf_8_X_028: clkbuf_8 X driving a htree of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "clkbuf_8_X_028"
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

*D_NET clkbuf_8_X_028 15.8236639
*CONN
*I u0:X O *D sky130_fd_sc_hd__clkbuf_8
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 clkbuf_8_X_028:1 0.416412207
2 clkbuf_8_X_028:2 0.832824415
3 clkbuf_8_X_028:3 0.832824415
4 clkbuf_8_X_028:4 0.832824415
5 clkbuf_8_X_028:5 0.832824415
6 clkbuf_8_X_028:6 0.832824415
7 clkbuf_8_X_028:7 0.832824415
8 clkbuf_8_X_028:8 0.832824415
9 clkbuf_8_X_028:9 0.832824415
10 clkbuf_8_X_028:10 0.832824415
11 clkbuf_8_X_028:11 0.832824415
12 clkbuf_8_X_028:12 0.832824415
13 clkbuf_8_X_028:13 0.832824415
14 clkbuf_8_X_028:14 0.832824415
15 clkbuf_8_X_028:15 0.832824415
16 clkbuf_8_X_028:16 0.832824415
17 clkbuf_8_X_028:17 0.832824415
18 clkbuf_8_X_028:18 0.832824415
19 clkbuf_8_X_028:19 0.832824415
20 clkbuf_8_X_028:20 0.416412207
*RES
1 u0:X clkbuf_8_X_028:1 0
2 clkbuf_8_X_028:1 clkbuf_8_X_028:2 715.16364
3 clkbuf_8_X_028:2 clkbuf_8_X_028:3 715.16364
4 clkbuf_8_X_028:3 clkbuf_8_X_028:4 715.16364
5 clkbuf_8_X_028:4 clkbuf_8_X_028:5 715.16364
6 clkbuf_8_X_028:5 clkbuf_8_X_028:6 715.16364
7 clkbuf_8_X_028:6 clkbuf_8_X_028:7 715.16364
8 clkbuf_8_X_028:7 clkbuf_8_X_028:8 715.16364
9 clkbuf_8_X_028:8 clkbuf_8_X_028:9 715.16364
10 clkbuf_8_X_028:9 clkbuf_8_X_028:10 715.16364
11 clkbuf_8_X_028:10 clkbuf_8_X_028:11 715.16364
12 clkbuf_8_X_028:11 clkbuf_8_X_028:12 715.16364
13 clkbuf_8_X_028:12 clkbuf_8_X_028:13 715.16364
14 clkbuf_8_X_028:13 clkbuf_8_X_028:14 715.16364
15 clkbuf_8_X_028:14 clkbuf_8_X_028:15 715.16364
16 clkbuf_8_X_028:15 clkbuf_8_X_028:16 715.16364
17 clkbuf_8_X_028:16 clkbuf_8_X_028:17 715.16364
18 clkbuf_8_X_028:17 clkbuf_8_X_028:18 715.16364
19 clkbuf_8_X_028:18 clkbuf_8_X_028:19 715.16364
20 clkbuf_8_X_028:19 clkbuf_8_X_028:20 715.16364
21 clkbuf_8_X_028:20 u1:B 0
*END
