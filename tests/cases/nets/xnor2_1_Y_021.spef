// Written by abceff nets -seed 1
// Case net xnor2_1_Y_021: xnor2_1 Y driving a htree of fanout 1 in met1
*SPEF "IEEE 1481-1998"
*DESIGN "xnor2_1_Y_021"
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

*D_NET xnor2_1_Y_021 27.4699698
*CONN
*I u0:Y O *D sky130_fd_sc_hd__xnor2_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 xnor2_1_Y_021:1 0.416211663
2 xnor2_1_Y_021:2 0.832423327
3 xnor2_1_Y_021:3 0.832423327
4 xnor2_1_Y_021:4 0.832423327
5 xnor2_1_Y_021:5 0.832423327
6 xnor2_1_Y_021:6 0.832423327
7 xnor2_1_Y_021:7 0.832423327
8 xnor2_1_Y_021:8 0.832423327
9 xnor2_1_Y_021:9 0.832423327
10 xnor2_1_Y_021:10 0.832423327
11 xnor2_1_Y_021:11 0.832423327
12 xnor2_1_Y_021:12 0.832423327
13 xnor2_1_Y_021:13 0.832423327
14 xnor2_1_Y_021:14 0.832423327
15 xnor2_1_Y_021:15 0.832423327
16 xnor2_1_Y_021:16 0.832423327
17 xnor2_1_Y_021:17 0.832423327
18 xnor2_1_Y_021:18 0.832423327
19 xnor2_1_Y_021:19 0.832423327
20 xnor2_1_Y_021:20 0.832423327
21 xnor2_1_Y_021:21 0.832423327
22 xnor2_1_Y_021:22 0.832423327
23 xnor2_1_Y_021:23 0.832423327
24 xnor2_1_Y_021:24 0.832423327
25 xnor2_1_Y_021:25 0.832423327
26 xnor2_1_Y_021:26 0.832423327
27 xnor2_1_Y_021:27 0.832423327
28 xnor2_1_Y_021:28 0.832423327
29 xnor2_1_Y_021:29 0.832423327
30 xnor2_1_Y_021:30 0.832423327
31 xnor2_1_Y_021:31 0.832423327
32 xnor2_1_Y_021:32 0.832423327
33 xnor2_1_Y_021:33 0.832423327
34 xnor2_1_Y_021:34 0.416211663
*RES
1 u0:Y xnor2_1_Y_021:1 0
2 xnor2_1_Y_021:1 xnor2_1_Y_021:2 8.77046273
3 xnor2_1_Y_021:2 xnor2_1_Y_021:3 8.77046273
4 xnor2_1_Y_021:3 xnor2_1_Y_021:4 8.77046273
5 xnor2_1_Y_021:4 xnor2_1_Y_021:5 8.77046273
6 xnor2_1_Y_021:5 xnor2_1_Y_021:6 8.77046273
7 xnor2_1_Y_021:6 xnor2_1_Y_021:7 8.77046273
8 xnor2_1_Y_021:7 xnor2_1_Y_021:8 8.77046273
9 xnor2_1_Y_021:8 xnor2_1_Y_021:9 8.77046273
10 xnor2_1_Y_021:9 xnor2_1_Y_021:10 8.77046273
11 xnor2_1_Y_021:10 xnor2_1_Y_021:11 8.77046273
12 xnor2_1_Y_021:11 xnor2_1_Y_021:12 8.77046273
13 xnor2_1_Y_021:12 xnor2_1_Y_021:13 8.77046273
14 xnor2_1_Y_021:13 xnor2_1_Y_021:14 8.77046273
15 xnor2_1_Y_021:14 xnor2_1_Y_021:15 8.77046273
16 xnor2_1_Y_021:15 xnor2_1_Y_021:16 8.77046273
17 xnor2_1_Y_021:16 xnor2_1_Y_021:17 8.77046273
18 xnor2_1_Y_021:17 xnor2_1_Y_021:18 8.77046273
19 xnor2_1_Y_021:18 xnor2_1_Y_021:19 8.77046273
20 xnor2_1_Y_021:19 xnor2_1_Y_021:20 8.77046273
21 xnor2_1_Y_021:20 xnor2_1_Y_021:21 8.77046273
22 xnor2_1_Y_021:21 xnor2_1_Y_021:22 8.77046273
23 xnor2_1_Y_021:22 xnor2_1_Y_021:23 8.77046273
24 xnor2_1_Y_021:23 xnor2_1_Y_021:24 8.77046273
25 xnor2_1_Y_021:24 xnor2_1_Y_021:25 8.77046273
26 xnor2_1_Y_021:25 xnor2_1_Y_021:26 8.77046273
27 xnor2_1_Y_021:26 xnor2_1_Y_021:27 8.77046273
28 xnor2_1_Y_021:27 xnor2_1_Y_021:28 8.77046273
29 xnor2_1_Y_021:28 xnor2_1_Y_021:29 8.77046273
30 xnor2_1_Y_021:29 xnor2_1_Y_021:30 8.77046273
31 xnor2_1_Y_021:30 xnor2_1_Y_021:31 8.77046273
32 xnor2_1_Y_021:31 xnor2_1_Y_021:32 8.77046273
33 xnor2_1_Y_021:32 xnor2_1_Y_021:33 8.77046273
34 xnor2_1_Y_021:33 xnor2_1_Y_021:34 8.77046273
35 xnor2_1_Y_021:34 u1:A 0
*END
