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

*D_NET clkbuf_8_X_003 15.44982
*CONN
*I u0:X O *D sky130_fd_sc_hd__clkbuf_8
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 clkbuf_8_X_003:1 0.3862455
2 clkbuf_8_X_003:2 0.772491
3 clkbuf_8_X_003:3 0.772491
4 clkbuf_8_X_003:4 0.772491
5 clkbuf_8_X_003:5 0.772491
6 clkbuf_8_X_003:6 0.772491
7 clkbuf_8_X_003:7 0.772491
8 clkbuf_8_X_003:8 0.772491
9 clkbuf_8_X_003:9 0.772491
10 clkbuf_8_X_003:10 0.772491
11 clkbuf_8_X_003:11 0.772491
12 clkbuf_8_X_003:12 0.772491
13 clkbuf_8_X_003:13 0.772491
14 clkbuf_8_X_003:14 0.772491
15 clkbuf_8_X_003:15 0.772491
16 clkbuf_8_X_003:16 0.772491
17 clkbuf_8_X_003:17 0.772491
18 clkbuf_8_X_003:18 0.772491
19 clkbuf_8_X_003:19 0.772491
20 clkbuf_8_X_003:20 0.772491
21 clkbuf_8_X_003:21 0.3862455
*RES
1 u0:X clkbuf_8_X_003:1 0
2 clkbuf_8_X_003:1 clkbuf_8_X_003:2 8.85511359
3 clkbuf_8_X_003:2 clkbuf_8_X_003:3 8.85511359
4 clkbuf_8_X_003:3 clkbuf_8_X_003:4 8.85511359
5 clkbuf_8_X_003:4 clkbuf_8_X_003:5 8.85511359
6 clkbuf_8_X_003:5 clkbuf_8_X_003:6 8.85511359
7 clkbuf_8_X_003:6 clkbuf_8_X_003:7 8.85511359
8 clkbuf_8_X_003:7 clkbuf_8_X_003:8 8.85511359
9 clkbuf_8_X_003:8 clkbuf_8_X_003:9 8.85511359
10 clkbuf_8_X_003:9 clkbuf_8_X_003:10 8.85511359
11 clkbuf_8_X_003:10 clkbuf_8_X_003:11 8.85511359
12 clkbuf_8_X_003:11 u1:A 0
13 clkbuf_8_X_003:11 clkbuf_8_X_003:12 8.85511359
14 clkbuf_8_X_003:12 clkbuf_8_X_003:13 8.85511359
15 clkbuf_8_X_003:13 clkbuf_8_X_003:14 8.85511359
16 clkbuf_8_X_003:14 clkbuf_8_X_003:15 8.85511359
17 clkbuf_8_X_003:15 clkbuf_8_X_003:16 8.85511359
18 clkbuf_8_X_003:16 clkbuf_8_X_003:17 8.85511359
19 clkbuf_8_X_003:17 clkbuf_8_X_003:18 8.85511359
20 clkbuf_8_X_003:18 clkbuf_8_X_003:19 8.85511359
21 clkbuf_8_X_003:19 clkbuf_8_X_003:20 8.85511359
22 clkbuf_8_X_003:20 clkbuf_8_X_003:21 8.85511359
23 clkbuf_8_X_003:21 u2:A 0
*END
