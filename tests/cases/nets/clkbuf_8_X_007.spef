// Written by abceff nets -seed 1
// Case net clkbuf_8_X_007: clkbuf_8 X driving a chain of fanout 1 in met1
*SPEF "IEEE 1481-1998"
*DESIGN "clkbuf_8_X_007"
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

*D_NET clkbuf_8_X_007 26.7970309
*CONN
*I u0:X O *D sky130_fd_sc_hd__clkbuf_8
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 clkbuf_8_X_007:1 0.418703607
2 clkbuf_8_X_007:2 0.837407214
3 clkbuf_8_X_007:3 0.837407214
4 clkbuf_8_X_007:4 0.837407214
5 clkbuf_8_X_007:5 0.837407214
6 clkbuf_8_X_007:6 0.837407214
7 clkbuf_8_X_007:7 0.837407214
8 clkbuf_8_X_007:8 0.837407214
9 clkbuf_8_X_007:9 0.837407214
10 clkbuf_8_X_007:10 0.837407214
11 clkbuf_8_X_007:11 0.837407214
12 clkbuf_8_X_007:12 0.837407214
13 clkbuf_8_X_007:13 0.837407214
14 clkbuf_8_X_007:14 0.837407214
15 clkbuf_8_X_007:15 0.837407214
16 clkbuf_8_X_007:16 0.837407214
17 clkbuf_8_X_007:17 0.837407214
18 clkbuf_8_X_007:18 0.837407214
19 clkbuf_8_X_007:19 0.837407214
20 clkbuf_8_X_007:20 0.837407214
21 clkbuf_8_X_007:21 0.837407214
22 clkbuf_8_X_007:22 0.837407214
23 clkbuf_8_X_007:23 0.837407214
24 clkbuf_8_X_007:24 0.837407214
25 clkbuf_8_X_007:25 0.837407214
26 clkbuf_8_X_007:26 0.837407214
27 clkbuf_8_X_007:27 0.837407214
28 clkbuf_8_X_007:28 0.837407214
29 clkbuf_8_X_007:29 0.837407214
30 clkbuf_8_X_007:30 0.837407214
31 clkbuf_8_X_007:31 0.837407214
32 clkbuf_8_X_007:32 0.837407214
33 clkbuf_8_X_007:33 0.418703607
*RES
1 u0:X clkbuf_8_X_007:1 0
2 clkbuf_8_X_007:1 clkbuf_8_X_007:2 8.82297328
3 clkbuf_8_X_007:2 clkbuf_8_X_007:3 8.82297328
4 clkbuf_8_X_007:3 clkbuf_8_X_007:4 8.82297328
5 clkbuf_8_X_007:4 clkbuf_8_X_007:5 8.82297328
6 clkbuf_8_X_007:5 clkbuf_8_X_007:6 8.82297328
7 clkbuf_8_X_007:6 clkbuf_8_X_007:7 8.82297328
8 clkbuf_8_X_007:7 clkbuf_8_X_007:8 8.82297328
9 clkbuf_8_X_007:8 clkbuf_8_X_007:9 8.82297328
10 clkbuf_8_X_007:9 clkbuf_8_X_007:10 8.82297328
11 clkbuf_8_X_007:10 clkbuf_8_X_007:11 8.82297328
12 clkbuf_8_X_007:11 clkbuf_8_X_007:12 8.82297328
13 clkbuf_8_X_007:12 clkbuf_8_X_007:13 8.82297328
14 clkbuf_8_X_007:13 clkbuf_8_X_007:14 8.82297328
15 clkbuf_8_X_007:14 clkbuf_8_X_007:15 8.82297328
16 clkbuf_8_X_007:15 clkbuf_8_X_007:16 8.82297328
17 clkbuf_8_X_007:16 clkbuf_8_X_007:17 8.82297328
18 clkbuf_8_X_007:17 clkbuf_8_X_007:18 8.82297328
19 clkbuf_8_X_007:18 clkbuf_8_X_007:19 8.82297328
20 clkbuf_8_X_007:19 clkbuf_8_X_007:20 8.82297328
21 clkbuf_8_X_007:20 clkbuf_8_X_007:21 8.82297328
22 clkbuf_8_X_007:21 clkbuf_8_X_007:22 8.82297328
23 clkbuf_8_X_007:22 clkbuf_8_X_007:23 8.82297328
24 clkbuf_8_X_007:23 clkbuf_8_X_007:24 8.82297328
25 clkbuf_8_X_007:24 clkbuf_8_X_007:25 8.82297328
26 clkbuf_8_X_007:25 clkbuf_8_X_007:26 8.82297328
27 clkbuf_8_X_007:26 clkbuf_8_X_007:27 8.82297328
28 clkbuf_8_X_007:27 clkbuf_8_X_007:28 8.82297328
29 clkbuf_8_X_007:28 clkbuf_8_X_007:29 8.82297328
30 clkbuf_8_X_007:29 clkbuf_8_X_007:30 8.82297328
31 clkbuf_8_X_007:30 clkbuf_8_X_007:31 8.82297328
32 clkbuf_8_X_007:31 clkbuf_8_X_007:32 8.82297328
33 clkbuf_8_X_007:32 clkbuf_8_X_007:33 8.82297328
34 clkbuf_8_X_007:33 u1:B 0
*END
