// Written by abceff nets -seed 1
// Case net xnor2_1_Y_026: xnor2_1 Y driving a comb of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "xnor2_1_Y_026"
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

*D_NET xnor2_1_Y_026 28.4904278
*CONN
*I u0:Y O *D sky130_fd_sc_hd__xnor2_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 xnor2_1_Y_026:1 0.438314274
2 xnor2_1_Y_026:2 0.876628549
3 xnor2_1_Y_026:3 0.876628549
4 xnor2_1_Y_026:4 0.876628549
5 xnor2_1_Y_026:5 0.876628549
6 xnor2_1_Y_026:6 0.876628549
7 xnor2_1_Y_026:7 0.876628549
8 xnor2_1_Y_026:8 0.876628549
9 xnor2_1_Y_026:9 0.876628549
10 xnor2_1_Y_026:10 0.876628549
11 xnor2_1_Y_026:11 0.876628549
12 xnor2_1_Y_026:12 0.876628549
13 xnor2_1_Y_026:13 0.876628549
14 xnor2_1_Y_026:14 0.876628549
15 xnor2_1_Y_026:15 0.876628549
16 xnor2_1_Y_026:16 0.876628549
17 xnor2_1_Y_026:17 0.876628549
18 xnor2_1_Y_026:18 0.876628549
19 xnor2_1_Y_026:19 0.876628549
20 xnor2_1_Y_026:20 0.876628549
21 xnor2_1_Y_026:21 0.876628549
22 xnor2_1_Y_026:22 0.876628549
23 xnor2_1_Y_026:23 0.876628549
24 xnor2_1_Y_026:24 0.876628549
25 xnor2_1_Y_026:25 0.876628549
26 xnor2_1_Y_026:26 0.876628549
27 xnor2_1_Y_026:27 0.845320386
28 xnor2_1_Y_026:28 0.814012224
29 xnor2_1_Y_026:29 0.814012224
30 xnor2_1_Y_026:30 0.814012224
31 xnor2_1_Y_026:31 0.814012224
32 xnor2_1_Y_026:32 0.814012224
33 xnor2_1_Y_026:33 0.814012224
34 xnor2_1_Y_026:34 0.407006112
*RES
1 u0:Y xnor2_1_Y_026:1 0
2 xnor2_1_Y_026:1 xnor2_1_Y_026:2 752.77916
3 xnor2_1_Y_026:2 xnor2_1_Y_026:3 752.77916
4 xnor2_1_Y_026:3 xnor2_1_Y_026:4 752.77916
5 xnor2_1_Y_026:4 xnor2_1_Y_026:5 752.77916
6 xnor2_1_Y_026:5 xnor2_1_Y_026:6 752.77916
7 xnor2_1_Y_026:6 xnor2_1_Y_026:7 752.77916
8 xnor2_1_Y_026:7 xnor2_1_Y_026:8 752.77916
9 xnor2_1_Y_026:8 xnor2_1_Y_026:9 752.77916
10 xnor2_1_Y_026:9 xnor2_1_Y_026:10 752.77916
11 xnor2_1_Y_026:10 xnor2_1_Y_026:11 752.77916
12 xnor2_1_Y_026:11 xnor2_1_Y_026:12 752.77916
13 xnor2_1_Y_026:12 xnor2_1_Y_026:13 752.77916
14 xnor2_1_Y_026:13 xnor2_1_Y_026:14 752.77916
15 xnor2_1_Y_026:14 xnor2_1_Y_026:15 752.77916
16 xnor2_1_Y_026:15 xnor2_1_Y_026:16 752.77916
17 xnor2_1_Y_026:16 xnor2_1_Y_026:17 752.77916
18 xnor2_1_Y_026:17 xnor2_1_Y_026:18 752.77916
19 xnor2_1_Y_026:18 xnor2_1_Y_026:19 752.77916
20 xnor2_1_Y_026:19 xnor2_1_Y_026:20 752.77916
21 xnor2_1_Y_026:20 xnor2_1_Y_026:21 752.77916
22 xnor2_1_Y_026:21 xnor2_1_Y_026:22 752.77916
23 xnor2_1_Y_026:22 xnor2_1_Y_026:23 752.77916
24 xnor2_1_Y_026:23 xnor2_1_Y_026:24 752.77916
25 xnor2_1_Y_026:24 xnor2_1_Y_026:25 752.77916
26 xnor2_1_Y_026:25 xnor2_1_Y_026:26 752.77916
27 xnor2_1_Y_026:26 xnor2_1_Y_026:27 752.77916
28 xnor2_1_Y_026:27 xnor2_1_Y_026:28 699.00922
29 xnor2_1_Y_026:28 xnor2_1_Y_026:29 699.00922
30 xnor2_1_Y_026:29 xnor2_1_Y_026:30 699.00922
31 xnor2_1_Y_026:30 xnor2_1_Y_026:31 699.00922
32 xnor2_1_Y_026:31 xnor2_1_Y_026:32 699.00922
33 xnor2_1_Y_026:32 xnor2_1_Y_026:33 699.00922
34 xnor2_1_Y_026:33 xnor2_1_Y_026:34 699.00922
35 xnor2_1_Y_026:34 u1:A 0
*END
