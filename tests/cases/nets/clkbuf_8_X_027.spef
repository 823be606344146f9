// Written by abceff nets -seed 1
// Case net clkbuf_8_X_027: clkbuf_8 X driving a htree of fanout 2 in li1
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

*D_NET clkbuf_8_X_027 22.7136354
*CONN
*I u0:X O *D sky130_fd_sc_hd__clkbuf_8
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 clkbuf_8_X_027:1 0.436800681
2 clkbuf_8_X_027:2 0.873601361
3 clkbuf_8_X_027:3 0.873601361
4 clkbuf_8_X_027:4 0.873601361
5 clkbuf_8_X_027:5 0.873601361
6 clkbuf_8_X_027:6 0.873601361
7 clkbuf_8_X_027:7 0.873601361
8 clkbuf_8_X_027:8 0.873601361
9 clkbuf_8_X_027:9 0.873601361
10 clkbuf_8_X_027:10 0.873601361
11 clkbuf_8_X_027:11 0.873601361
12 clkbuf_8_X_027:12 0.873601361
13 clkbuf_8_X_027:13 0.873601361
14 clkbuf_8_X_027:14 1.24800194
15 clkbuf_8_X_027:15 0.811201264
16 clkbuf_8_X_027:16 0.811201264
17 clkbuf_8_X_027:17 0.811201264
18 clkbuf_8_X_027:18 0.811201264
19 clkbuf_8_X_027:19 0.811201264
20 clkbuf_8_X_027:20 0.811201264
21 clkbuf_8_X_027:21 0.405600632
22 clkbuf_8_X_027:22 0.811201264
23 clkbuf_8_X_027:23 0.811201264
24 clkbuf_8_X_027:24 0.811201264
25 clkbuf_8_X_027:25 0.811201264
26 clkbuf_8_X_027:26 0.811201264
27 clkbuf_8_X_027:27 0.811201264
28 clkbuf_8_X_027:28 0.405600632
*RES
1 u0:X clkbuf_8_X_027:1 0
2 clkbuf_8_X_027:1 clkbuf_8_X_027:2 750.179652
3 clkbuf_8_X_027:2 clkbuf_8_X_027:3 750.179652
4 clkbuf_8_X_027:3 clkbuf_8_X_027:4 750.179652
5 clkbuf_8_X_027:4 clkbuf_8_X_027:5 750.179652
6 clkbuf_8_X_027:5 clkbuf_8_X_027:6 750.179652
7 clkbuf_8_X_027:6 clkbuf_8_X_027:7 750.179652
8 clkbuf_8_X_027:7 clkbuf_8_X_027:8 750.179652
9 clkbuf_8_X_027:8 clkbuf_8_X_027:9 750.179652
10 clkbuf_8_X_027:9 clkbuf_8_X_027:10 750.179652
11 clkbuf_8_X_027:10 clkbuf_8_X_027:11 750.179652
12 clkbuf_8_X_027:11 clkbuf_8_X_027:12 750.179652
13 clkbuf_8_X_027:12 clkbuf_8_X_027:13 750.179652
14 clkbuf_8_X_027:13 clkbuf_8_X_027:14 750.179652
15 clkbuf_8_X_027:14 clkbuf_8_X_027:15 696.595391
16 clkbuf_8_X_027:15 clkbuf_8_X_027:16 696.595391
17 clkbuf_8_X_027:16 clkbuf_8_X_027:17 696.595391
18 clkbuf_8_X_027:17 clkbuf_8_X_027:18 696.595391
19 clkbuf_8_X_027:18 clkbuf_8_X_027:19 696.595391
20 clkbuf_8_X_027:19 clkbuf_8_X_027:20 696.595391
21 clkbuf_8_X_027:20 clkbuf_8_X_027:21 696.595391
22 clkbuf_8_X_027:21 u1:B 0
23 clkbuf_8_X_027:14 clkbuf_8_X_027:22 696.595391
24 clkbuf_8_X_027:22 clkbuf_8_X_027:23 696.595391
25 clkbuf_8_X_027:23 clkbuf_8_X_027:24 696.595391
26 clkbuf_8_X_027:24 clkbuf_8_X_027:25 696.595391
27 clkbuf_8_X_027:25 clkbuf_8_X_027:26 696.595391
28 clkbuf_8_X_027:26 clkbuf_8_X_027:27 696.595391
29 clkbuf_8_X_027:27 clkbuf_8_X_027:28 696.595391
30 clkbuf_8_X_027:28 u2:B 0
*END
