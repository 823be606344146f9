// Written by abceff nets -seed 1
// Case net buf_1_X_028: buf_1 X driving a htree of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "buf_1_X_028"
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

*D_NET buf_1_X_028 21.3760379
*CONN
*I u0:X O *D sky130_fd_sc_hd__buf_1
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 buf_1_X_028:1 0.411077651
2 buf_1_X_028:2 0.822155302
3 buf_1_X_028:3 0.822155302
4 buf_1_X_028:4 0.822155302
5 buf_1_X_028:5 0.822155302
6 buf_1_X_028:6 0.822155302
7 buf_1_X_028:7 0.822155302
8 buf_1_X_028:8 0.822155302
9 buf_1_X_028:9 0.822155302
10 buf_1_X_028:10 0.822155302
11 buf_1_X_028:11 0.822155302
12 buf_1_X_028:12 0.822155302
13 buf_1_X_028:13 0.822155302
14 buf_1_X_028:14 1.17450757
15 buf_1_X_028:15 0.763429924
16 buf_1_X_028:16 0.763429924
17 buf_1_X_028:17 0.763429924
18 buf_1_X_028:18 0.763429924
19 buf_1_X_028:19 0.763429924
20 buf_1_X_028:20 0.763429924
21 buf_1_X_028:21 0.381714962
22 buf_1_X_028:22 0.763429924
23 buf_1_X_028:23 0.763429924
24 buf_1_X_028:24 0.763429924
25 buf_1_X_028:25 0.763429924
26 buf_1_X_028:26 0.763429924
27 buf_1_X_028:27 0.763429924
28 buf_1_X_028:28 0.381714962
*RES
1 u0:X buf_1_X_028:1 0
2 buf_1_X_028:1 buf_1_X_028:2 706.001851
3 buf_1_X_028:2 buf_1_X_028:3 706.001851
4 buf_1_X_028:3 buf_1_X_028:4 706.001851
5 buf_1_X_028:4 buf_1_X_028:5 706.001851
6 buf_1_X_028:5 buf_1_X_028:6 706.001851
7 buf_1_X_028:6 buf_1_X_028:7 706.001851
8 buf_1_X_028:7 buf_1_X_028:8 706.001851
9 buf_1_X_028:8 buf_1_X_028:9 706.001851
10 buf_1_X_028:9 buf_1_X_028:10 706.001851
11 buf_1_X_028:10 buf_1_X_028:11 706.001851
12 buf_1_X_028:11 buf_1_X_028:12 706.001851
13 buf_1_X_028:12 buf_1_X_028:13 706.001851
14 buf_1_X_028:13 buf_1_X_028:14 706.001851
15 buf_1_X_028:14 buf_1_X_028:15 655.573148
16 buf_1_X_028:15 buf_1_X_028:16 655.573148
17 buf_1_X_028:16 buf_1_X_028:17 655.573148
18 buf_1_X_028:17 buf_1_X_028:18 655.573148
19 buf_1_X_028:18 buf_1_X_028:19 655.573148
20 buf_1_X_028:19 buf_1_X_028:20 655.573148
21 buf_1_X_028:20 buf_1_X_028:21 655.573148
22 buf_1_X_028:21 u1:B 0
23 buf_1_X_028:14 buf_1_X_028:22 655.573148
24 buf_1_X_028:22 buf_1_X_028:23 655.573148
25 buf_1_X_028:23 buf_1_X_028:24 655.573148
26 buf_1_X_028:24 buf_1_X_028:25 655.573148
27 buf_1_X_028:25 buf_1_X_028:26 655.573148
28 buf_1_X_028:26 buf_1_X_028:27 655.573148
29 buf_1_X_028:27 buf_1_X_028:28 655.573148
30 buf_1_X_028:28 u2:A 0
*END
