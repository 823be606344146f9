// Written by abceff nets -seed 1
// Case net clkbuf_8_X_003: clkbuf_8 X driving a chain of fanout 2 in met2
*SPEF "IEEE 1481-1998"
*DESIGN "clkbuf_8_X_003"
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

*D_NET clkbuf_8_X_003 14.34008
*CONN
*I u0:X O *D sky130_fd_sc_hd__clkbuf_8
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 clkbuf_8_X_003:1 0.358502
2 clkbuf_8_X_003:2 0.717004
3 clkbuf_8_X_003:3 0.717004
4 clkbuf_8_X_003:4 0.717004
5 clkbuf_8_X_003:5 0.717004
6 clkbuf_8_X_003:6 0.717004
7 clkbuf_8_X_003:7 0.717004
8 clkbuf_8_X_003:8 0.717004
9 clkbuf_8_X_003:9 0.717004
10 clkbuf_8_X_003:10 0.717004
11 clkbuf_8_X_003:11 0.717004
12 clkbuf_8_X_003:12 0.717004
13 clkbuf_8_X_003:13 0.717004
14 clkbuf_8_X_003:14 0.717004
15 clkbuf_8_X_003:15 0.717004
16 clkbuf_8_X_003:16 0.717004
17 clkbuf_8_X_003:17 0.717004
18 clkbuf_8_X_003:18 0.717004
19 clkbuf_8_X_003:19 0.717004
20 clkbuf_8_X_003:20 0.717004
21 clkbuf_8_X_003:21 0.358502
*RES
1 u0:X clkbuf_8_X_003:1 0
2 clkbuf_8_X_003:1 clkbuf_8_X_003:2 8.21906257
3 clkbuf_8_X_003:2 clkbuf_8_X_003:3 8.21906257
4 clkbuf_8_X_003:3 clkbuf_8_X_003:4 8.21906257
5 clkbuf_8_X_003:4 clkbuf_8_X_003:5 8.21906257
6 clkbuf_8_X_003:5 clkbuf_8_X_003:6 8.21906257
7 clkbuf_8_X_003:6 clkbuf_8_X_003:7 8.21906257
8 clkbuf_8_X_003:7 clkbuf_8_X_003:8 8.21906257
9 clkbuf_8_X_003:8 clkbuf_8_X_003:9 8.21906257
10 clkbuf_8_X_003:9 clkbuf_8_X_003:10 8.21906257
11 clkbuf_8_X_003:10 clkbuf_8_X_003:11 8.21906257
12 clkbuf_8_X_003:11 u1:A 0
13 clkbuf_8_X_003:11 clkbuf_8_X_003:12 8.21906257
14 clkbuf_8_X_003:12 clkbuf_8_X_003:13 8.21906257
15 clkbuf_8_X_003:13 clkbuf_8_X_003:14 8.21906257
16 clkbuf_8_X_003:14 clkbuf_8_X_003:15 8.21906257
17 clkbuf_8_X_003:15 clkbuf_8_X_003:16 8.21906257
18 clkbuf_8_X_003:16 clkbuf_8_X_003:17 8.21906257
19 clkbuf_8_X_003:17 clkbuf_8_X_003:18 8.21906257
20 clkbuf_8_X_003:18 clkbuf_8_X_003:19 8.21906257
21 clkbuf_8_X_003:19 clkbuf_8_X_003:20 8.21906257
22 clkbuf_8_X_003:20 clkbuf_8_X_003:21 8.21906257
23 clkbuf_8_X_003:21 u2:A 0
*END
