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

*D_NET clkbuf_8_X_004 13.6331414
*CONN
*I u0:X O *D sky130_fd_sc_hd__clkbuf_8
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 clkbuf_8_X_004:1 0.378698373
2 clkbuf_8_X_004:2 0.757396746
3 clkbuf_8_X_004:3 0.757396746
4 clkbuf_8_X_004:4 0.757396746
5 clkbuf_8_X_004:5 0.757396746
6 clkbuf_8_X_004:6 0.757396746
7 clkbuf_8_X_004:7 0.757396746
8 clkbuf_8_X_004:8 0.757396746
9 clkbuf_8_X_004:9 0.757396746
10 clkbuf_8_X_004:10 0.757396746
11 clkbuf_8_X_004:11 0.757396746
12 clkbuf_8_X_004:12 0.757396746
13 clkbuf_8_X_004:13 0.757396746
14 clkbuf_8_X_004:14 0.757396746
15 clkbuf_8_X_004:15 0.757396746
16 clkbuf_8_X_004:16 0.757396746
17 clkbuf_8_X_004:17 0.757396746
18 clkbuf_8_X_004:18 0.757396746
19 clkbuf_8_X_004:19 0.378698373
*RES
1 u0:X clkbuf_8_X_004:1 0
2 clkbuf_8_X_004:1 clkbuf_8_X_004:2 8.6820872
3 clkbuf_8_X_004:2 clkbuf_8_X_004:3 8.6820872
4 clkbuf_8_X_004:3 clkbuf_8_X_004:4 8.6820872
5 clkbuf_8_X_004:4 clkbuf_8_X_004:5 8.6820872
6 clkbuf_8_X_004:5 clkbuf_8_X_004:6 8.6820872
7 clkbuf_8_X_004:6 clkbuf_8_X_004:7 8.6820872
8 clkbuf_8_X_004:7 clkbuf_8_X_004:8 8.6820872
9 clkbuf_8_X_004:8 clkbuf_8_X_004:9 8.6820872
10 clkbuf_8_X_004:9 clkbuf_8_X_004:10 8.6820872
11 clkbuf_8_X_004:10 u1:A 0
12 clkbuf_8_X_004:10 clkbuf_8_X_004:11 8.6820872
13 clkbuf_8_X_004:11 clkbuf_8_X_004:12 8.6820872
14 clkbuf_8_X_004:12 clkbuf_8_X_004:13 8.6820872
15 clkbuf_8_X_004:13 clkbuf_8_X_004:14 8.6820872
16 clkbuf_8_X_004:14 clkbuf_8_X_004:15 8.6820872
17 clkbuf_8_X_004:15 clkbuf_8_X_004:16 8.6820872
18 clkbuf_8_X_004:16 clkbuf_8_X_004:17 8.6820872
19 clkbuf_8_X_004:17 clkbuf_8_X_004:18 8.6820872
20 clkbuf_8_X_004:18 clkbuf_8_X_004:19 8.6820872
21 clkbuf_8_X_004:19 u2:A 0
*END
