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

*D_NET clkbuf_8_X_007 26.8286699
*CONN
*I u0:X O *D sky130_fd_sc_hd__clkbuf_8
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 clkbuf_8_X_007:1 0.419197967
2 clkbuf_8_X_007:2 0.838395934
3 clkbuf_8_X_007:3 0.838395934
4 clkbuf_8_X_007:4 0.838395934
5 clkbuf_8_X_007:5 0.838395934
6 clkbuf_8_X_007:6 0.838395934
7 clkbuf_8_X_007:7 0.838395934
8 clkbuf_8_X_007:8 0.838395934
9 clkbuf_8_X_007:9 0.838395934
10 clkbuf_8_X_007:10 0.838395934
11 clkbuf_8_X_007:11 0.838395934
12 clkbuf_8_X_007:12 0.838395934
13 clkbuf_8_X_007:13 0.838395934
14 clkbuf_8_X_007:14 0.838395934
15 clkbuf_8_X_007:15 0.838395934
16 clkbuf_8_X_007:16 0.838395934
17 clkbuf_8_X_007:17 0.838395934
18 clkbuf_8_X_007:18 0.838395934
19 clkbuf_8_X_007:19 0.838395934
20 clkbuf_8_X_007:20 0.838395934
21 clkbuf_8_X_007:21 0.838395934
22 clkbuf_8_X_007:22 0.838395934
23 clkbuf_8_X_007:23 0.838395934
24 clkbuf_8_X_007:24 0.838395934
25 clkbuf_8_X_007:25 0.838395934
26 clkbuf_8_X_007:26 0.838395934
27 clkbuf_8_X_007:27 0.838395934
28 clkbuf_8_X_007:28 0.838395934
29 clkbuf_8_X_007:29 0.838395934
30 clkbuf_8_X_007:30 0.838395934
31 clkbuf_8_X_007:31 0.838395934
32 clkbuf_8_X_007:32 0.838395934
33 clkbuf_8_X_007:33 0.419197967
*RES
1 u0:X clkbuf_8_X_007:1 0
2 clkbuf_8_X_007:1 clkbuf_8_X_007:2 8.83339049
3 clkbuf_8_X_007:2 clkbuf_8_X_007:3 8.83339049
4 clkbuf_8_X_007:3 clkbuf_8_X_007:4 8.83339049
5 clkbuf_8_X_007:4 clkbuf_8_X_007:5 8.83339049
6 clkbuf_8_X_007:5 clkbuf_8_X_007:6 8.83339049
7 clkbuf_8_X_007:6 clkbuf_8_X_007:7 8.83339049
8 clkbuf_8_X_007:7 clkbuf_8_X_007:8 8.83339049
9 clkbuf_8_X_007:8 clkbuf_8_X_007:9 8.83339049
10 clkbuf_8_X_007:9 clkbuf_8_X_007:10 8.83339049
11 clkbuf_8_X_007:10 clkbuf_8_X_007:11 8.83339049
12 clkbuf_8_X_007:11 clkbuf_8_X_007:12 8.83339049
13 clkbuf_8_X_007:12 clkbuf_8_X_007:13 8.83339049
14 clkbuf_8_X_007:13 clkbuf_8_X_007:14 8.83339049
15 clkbuf_8_X_007:14 clkbuf_8_X_007:15 8.83339049
16 clkbuf_8_X_007:15 clkbuf_8_X_007:16 8.83339049
17 clkbuf_8_X_007:16 clkbuf_8_X_007:17 8.83339049
18 clkbuf_8_X_007:17 clkbuf_8_X_007:18 8.83339049
19 clkbuf_8_X_007:18 clkbuf_8_X_007:19 8.83339049
20 clkbuf_8_X_007:19 clkbuf_8_X_007:20 8.83339049
21 clkbuf_8_X_007:20 clkbuf_8_X_007:21 8.83339049
22 clkbuf_8_X_007:21 clkbuf_8_X_007:22 8.83339049
23 clkbuf_8_X_007:22 clkbuf_8_X_007:23 8.83339049
24 clkbuf_8_X_007:23 clkbuf_8_X_007:24 8.83339049
25 clkbuf_8_X_007:24 clkbuf_8_X_007:25 8.83339049
26 clkbuf_8_X_007:25 clkbuf_8_X_007:26 8.83339049
27 clkbuf_8_X_007:26 clkbuf_8_X_007:27 8.83339049
28 clkbuf_8_X_007:27 clkbuf_8_X_007:28 8.83339049
29 clkbuf_8_X_007:28 clkbuf_8_X_007:29 8.83339049
30 clkbuf_8_X_007:29 clkbuf_8_X_007:30 8.83339049
31 clkbuf_8_X_007:30 clkbuf_8_X_007:31 8.83339049
32 clkbuf_8_X_007:31 clkbuf_8_X_007:32 8.83339049
33 clkbuf_8_X_007:32 clkbuf_8_X_007:33 8.83339049
34 clkbuf_8_X_007:33 u1:B 0
*END
