// Written by abceff nets -seed 1
// Case net clkbuf_8_X_027: clkbuf_8 X driving a chain of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "clkbuf_8_X_027"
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

*D_NET clkbuf_8_X_027 18.6270697
*CONN
*I u0:X O *D sky130_fd_sc_hd__clkbuf_8
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 clkbuf_8_X_027:1 0.423342493
2 clkbuf_8_X_027:2 0.846684986
3 clkbuf_8_X_027:3 0.846684986
4 clkbuf_8_X_027:4 0.846684986
5 clkbuf_8_X_027:5 0.846684986
6 clkbuf_8_X_027:6 0.846684986
7 clkbuf_8_X_027:7 0.846684986
8 clkbuf_8_X_027:8 0.846684986
9 clkbuf_8_X_027:9 0.846684986
10 clkbuf_8_X_027:10 0.846684986
11 clkbuf_8_X_027:11 0.846684986
12 clkbuf_8_X_027:12 0.846684986
13 clkbuf_8_X_027:13 0.846684986
14 clkbuf_8_X_027:14 0.846684986
15 clkbuf_8_X_027:15 0.846684986
16 clkbuf_8_X_027:16 0.846684986
17 clkbuf_8_X_027:17 0.846684986
18 clkbuf_8_X_027:18 0.846684986
19 clkbuf_8_X_027:19 0.846684986
20 clkbuf_8_X_027:20 0.846684986
21 clkbuf_8_X_027:21 0.846684986
22 clkbuf_8_X_027:22 0.846684986
23 clkbuf_8_X_027:23 0.423342493
*RES
1 u0:X clkbuf_8_X_027:1 0
2 clkbuf_8_X_027:1 clkbuf_8_X_027:2 727.066001
3 clkbuf_8_X_027:2 clkbuf_8_X_027:3 727.066001
4 clkbuf_8_X_027:3 clkbuf_8_X_027:4 727.066001
5 clkbuf_8_X_027:4 clkbuf_8_X_027:5 727.066001
6 clkbuf_8_X_027:5 clkbuf_8_X_027:6 727.066001
7 clkbuf_8_X_027:6 clkbuf_8_X_027:7 727.066001
8 clkbuf_8_X_027:7 clkbuf_8_X_027:8 727.066001
9 clkbuf_8_X_027:8 clkbuf_8_X_027:9 727.066001
10 clkbuf_8_X_027:9 clkbuf_8_X_027:10 727.066001
11 clkbuf_8_X_027:10 clkbuf_8_X_027:11 727.066001
12 clkbuf_8_X_027:11 clkbuf_8_X_027:12 727.066001
13 clkbuf_8_X_027:12 clkbuf_8_X_027:13 727.066001
14 clkbuf_8_X_027:13 clkbuf_8_X_027:14 727.066001
15 clkbuf_8_X_027:14 clkbuf_8_X_027:15 727.066001
16 clkbuf_8_X_027:15 clkbuf_8_X_027:16 727.066001
17 clkbuf_8_X_027:16 clkbuf_8_X_027:17 727.066001
18 clkbuf_8_X_027:17 clkbuf_8_X_027:18 727.066001
19 clkbuf_8_X_027:18 clkbuf_8_X_027:19 727.066001
20 clkbuf_8_X_027:19 clkbuf_8_X_027:20 727.066001
21 clkbuf_8_X_027:20 clkbuf_8_X_027:21 727.066001
22 clkbuf_8_X_027:21 clkbuf_8_X_027:22 727.066001
23 clkbuf_8_X_027:22 clkbuf_8_X_027:23 727.066001
24 clkbuf_8_X_027:23 u1:B 0
*END
