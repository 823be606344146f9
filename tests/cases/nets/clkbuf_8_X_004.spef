// Written by abceff nets -seed 1
// Case net clkbuf_8_X_004: clkbuf_8 X driving a chain of fanout 2 in met2
*SPEF "IEEE 1481-1998"
*DESIGN "clkbuf_8_X_004"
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

*D_NET clkbuf_8_X_004 13.796505
*CONN
*I u0:X O *D sky130_fd_sc_hd__clkbuf_8
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 clkbuf_8_X_004:1 0.38323625
2 clkbuf_8_X_004:2 0.7664725
3 clkbuf_8_X_004:3 0.7664725
4 clkbuf_8_X_004:4 0.7664725
5 clkbuf_8_X_004:5 0.7664725
6 clkbuf_8_X_004:6 0.7664725
7 clkbuf_8_X_004:7 0.7664725
8 clkbuf_8_X_004:8 0.7664725
9 clkbuf_8_X_004:9 0.7664725
10 clkbuf_8_X_004:10 0.7664725
11 clkbuf_8_X_004:11 0.7664725
12 clkbuf_8_X_004:12 0.7664725
13 clkbuf_8_X_004:13 0.7664725
14 clkbuf_8_X_004:14 0.7664725
15 clkbuf_8_X_004:15 0.7664725
16 clkbuf_8_X_004:16 0.7664725
17 clkbuf_8_X_004:17 0.7664725
18 clkbuf_8_X_004:18 0.7664725
19 clkbuf_8_X_004:19 0.38323625
*RES
1 u0:X clkbuf_8_X_004:1 0
2 clkbuf_8_X_004:1 clkbuf_8_X_004:2 8.78612314
3 clkbuf_8_X_004:2 clkbuf_8_X_004:3 8.78612314
4 clkbuf_8_X_004:3 clkbuf_8_X_004:4 8.78612314
5 clkbuf_8_X_004:4 clkbuf_8_X_004:5 8.78612314
6 clkbuf_8_X_004:5 clkbuf_8_X_004:6 8.78612314
7 clkbuf_8_X_004:6 clkbuf_8_X_004:7 8.78612314
8 clkbuf_8_X_004:7 clkbuf_8_X_004:8 8.78612314
9 clkbuf_8_X_004:8 clkbuf_8_X_004:9 8.78612314
10 clkbuf_8_X_004:9 clkbuf_8_X_004:10 8.78612314
11 clkbuf_8_X_004:10 u1:A 0
12 clkbuf_8_X_004:10 clkbuf_8_X_004:11 8.78612314
13 clkbuf_8_X_004:11 clkbuf_8_X_004:12 8.78612314
14 clkbuf_8_X_004:12 clkbuf_8_X_004:13 8.78612314
15 clkbuf_8_X_004:13 clkbuf_8_X_004:14 8.78612314
16 clkbuf_8_X_004:14 clkbuf_8_X_004:15 8.78612314
17 clkbuf_8_X_004:15 clkbuf_8_X_004:16 8.78612314
18 clkbuf_8_X_004:16 clkbuf_8_X_004:17 8.78612314
19 clkbuf_8_X_004:17 clkbuf_8_X_004:18 8.78612314
20 clkbuf_8_X_004:18 clkbuf_8_X_004:19 8.78612314
21 clkbuf_8_X_004:19 u2:A 0
*END
