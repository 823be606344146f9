// Written by abceff nets -seed 1
// Case net buf_1_X_007: buf_1 X driving a star of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "buf_1_X_007"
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

*D_NET buf_1_X_007 22.9564136
*CONN
*I u0:X O *D sky130_fd_sc_hd__buf_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 buf_1_X_007:1 0.819871915
2 buf_1_X_007:2 0.819871915
3 buf_1_X_007:3 0.819871915
4 buf_1_X_007:4 0.819871915
5 buf_1_X_007:5 0.819871915
6 buf_1_X_007:6 0.819871915
7 buf_1_X_007:7 0.819871915
8 buf_1_X_007:8 0.819871915
9 buf_1_X_007:9 0.819871915
10 buf_1_X_007:10 0.819871915
11 buf_1_X_007:11 0.819871915
12 buf_1_X_007:12 0.819871915
13 buf_1_X_007:13 0.819871915
14 buf_1_X_007:14 0.819871915
15 buf_1_X_007:15 0.409935957
16 buf_1_X_007:16 0.819871915
17 buf_1_X_007:17 0.819871915
18 buf_1_X_007:18 0.819871915
19 buf_1_X_007:19 0.819871915
20 buf_1_X_007:20 0.819871915
21 buf_1_X_007:21 0.819871915
22 buf_1_X_007:22 0.819871915
23 buf_1_X_007:23 0.819871915
24 buf_1_X_007:24 0.819871915
25 buf_1_X_007:25 0.819871915
26 buf_1_X_007:26 0.819871915
27 buf_1_X_007:27 0.819871915
28 buf_1_X_007:28 0.819871915
29 buf_1_X_007:29 0.409935957
*RES
1 u0:X buf_1_X_007:1 0
2 buf_1_X_007:1 buf_1_X_007:2 704.041059
3 buf_1_X_007:2 buf_1_X_007:3 704.041059
4 buf_1_X_007:3 buf_1_X_007:4 704.041059
5 buf_1_X_007:4 buf_1_X_007:5 704.041059
6 buf_1_X_007:5 buf_1_X_007:6 704.041059
7 buf_1_X_007:6 buf_1_X_007:7 704.041059
8 buf_1_X_007:7 buf_1_X_007:8 704.041059
9 buf_1_X_007:8 buf_1_X_007:9 704.041059
10 buf_1_X_007:9 buf_1_X_007:10 704.041059
11 buf_1_X_007:10 buf_1_X_007:11 704.041059
12 buf_1_X_007:11 buf_1_X_007:12 704.041059
13 buf_1_X_007:12 buf_1_X_007:13 704.041059
14 buf_1_X_007:13 buf_1_X_007:14 704.041059
15 buf_1_X_007:14 buf_1_X_007:15 704.041059
16 buf_1_X_007:15 u1:A 0
17 buf_1_X_007:1 buf_1_X_007:16 704.041059
18 buf_1_X_007:16 buf_1_X_007:17 704.041059
19 buf_1_X_007:17 buf_1_X_007:18 704.041059
20 buf_1_X_007:18 buf_1_X_007:19 704.041059
21 buf_1_X_007:19 buf_1_X_007:20 704.041059
22 buf_1_X_007:20 buf_1_X_007:21 704.041059
23 buf_1_X_007:21 buf_1_X_007:22 704.041059
24 buf_1_X_007:22 buf_1_X_007:23 704.041059
25 buf_1_X_007:23 buf_1_X_007:24 704.041059
26 buf_1_X_007:24 buf_1_X_007:25 704.041059
27 buf_1_X_007:25 buf_1_X_007:26 704.041059
28 buf_1_X_007:26 buf_1_X_007:27 704.041059
29 buf_1_X_007:27 buf_1_X_007:28 704.041059
30 buf_1_X_007:28 buf_1_X_007:29 704.041059
31 buf_1_X_007:29 u2:A 0
*END
