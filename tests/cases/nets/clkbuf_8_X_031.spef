// Written by abceff nets -seed 1
// Case net clkbuf_8_X_031: clkbuf_8 X driving a comb of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "clkbuf_8_X_031"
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

*D_NET clkbuf_8_X_031 18.9587011
*CONN
*I u0:X O *D sky130_fd_sc_hd__clkbuf_8
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 clkbuf_8_X_031:1 0.42130447
2 clkbuf_8_X_031:2 0.84260894
3 clkbuf_8_X_031:3 0.84260894
4 clkbuf_8_X_031:4 0.84260894
5 clkbuf_8_X_031:5 0.84260894
6 clkbuf_8_X_031:6 0.84260894
7 clkbuf_8_X_031:7 0.84260894
8 clkbuf_8_X_031:8 0.84260894
9 clkbuf_8_X_031:9 0.84260894
10 clkbuf_8_X_031:10 0.84260894
11 clkbuf_8_X_031:11 0.84260894
12 clkbuf_8_X_031:12 0.84260894
13 clkbuf_8_X_031:13 0.84260894
14 clkbuf_8_X_031:14 0.84260894
15 clkbuf_8_X_031:15 0.84260894
16 clkbuf_8_X_031:16 0.84260894
17 clkbuf_8_X_031:17 0.84260894
18 clkbuf_8_X_031:18 0.84260894
19 clkbuf_8_X_031:19 0.800478493
20 clkbuf_8_X_031:20 0.758348046
21 clkbuf_8_X_031:21 0.758348046
22 clkbuf_8_X_031:22 0.758348046
23 clkbuf_8_X_031:23 0.758348046
24 clkbuf_8_X_031:24 0.379174023
*RES
1 u0:X clkbuf_8_X_031:1 0
2 clkbuf_8_X_031:1 clkbuf_8_X_031:2 723.565815
3 clkbuf_8_X_031:2 clkbuf_8_X_031:3 723.565815
4 clkbuf_8_X_031:3 clkbuf_8_X_031:4 723.565815
5 clkbuf_8_X_031:4 clkbuf_8_X_031:5 723.565815
6 clkbuf_8_X_031:5 clkbuf_8_X_031:6 723.565815
7 clkbuf_8_X_031:6 clkbuf_8_X_031:7 723.565815
8 clkbuf_8_X_031:7 clkbuf_8_X_031:8 723.565815
9 clkbuf_8_X_031:8 clkbuf_8_X_031:9 723.565815
10 clkbuf_8_X_031:9 clkbuf_8_X_031:10 723.565815
11 clkbuf_8_X_031:10 clkbuf_8_X_031:11 723.565815
12 clkbuf_8_X_031:11 clkbuf_8_X_031:12 723.565815
13 clkbuf_8_X_031:12 clkbuf_8_X_031:13 723.565815
14 clkbuf_8_X_031:13 clkbuf_8_X_031:14 723.565815
15 clkbuf_8_X_031:14 clkbuf_8_X_031:15 723.565815
16 clkbuf_8_X_031:15 clkbuf_8_X_031:16 723.565815
17 clkbuf_8_X_031:16 clkbuf_8_X_031:17 723.565815
18 clkbuf_8_X_031:17 clkbuf_8_X_031:18 723.565815
19 clkbuf_8_X_031:18 clkbuf_8_X_031:19 723.565815
20 clkbuf_8_X_031:19 clkbuf_8_X_031:20 651.209233
21 clkbuf_8_X_031:20 clkbuf_8_X_031:21 651.209233
22 clkbuf_8_X_031:21 clkbuf_8_X_031:22 651.209233
23 clkbuf_8_X_031:22 clkbuf_8_X_031:23 651.209233
24 clkbuf_8_X_031:23 clkbuf_8_X_031:24 651.209233
25 clkbuf_8_X_031:24 u1:B 0
*END
