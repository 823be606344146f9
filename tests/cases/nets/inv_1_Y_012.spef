// Written by abceff nets -seed 1
// Case net inv_1_Y_012: inv_1 Y driving a htree of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "inv_1_Y_012"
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

*D_NET inv_1_Y_012 22.368498
*CONN
*I u0:Y O *D sky130_fd_sc_hd__inv_1
*I u1:A I *D sky130_fd_sc_hd__nand3_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 inv_1_Y_012:1 0.430163424
2 inv_1_Y_012:2 0.860326848
3 inv_1_Y_012:3 0.860326848
4 inv_1_Y_012:4 0.860326848
5 inv_1_Y_012:5 0.860326848
6 inv_1_Y_012:6 0.860326848
7 inv_1_Y_012:7 0.860326848
8 inv_1_Y_012:8 0.860326848
9 inv_1_Y_012:9 0.860326848
10 inv_1_Y_012:10 0.860326848
11 inv_1_Y_012:11 0.860326848
12 inv_1_Y_012:12 0.860326848
13 inv_1_Y_012:13 0.860326848
14 inv_1_Y_012:14 1.22903835
15 inv_1_Y_012:15 0.79887493
16 inv_1_Y_012:16 0.79887493
17 inv_1_Y_012:17 0.79887493
18 inv_1_Y_012:18 0.79887493
19 inv_1_Y_012:19 0.79887493
20 inv_1_Y_012:20 0.79887493
21 inv_1_Y_012:21 0.399437465
22 inv_1_Y_012:22 0.79887493
23 inv_1_Y_012:23 0.79887493
24 inv_1_Y_012:24 0.79887493
25 inv_1_Y_012:25 0.79887493
26 inv_1_Y_012:26 0.79887493
27 inv_1_Y_012:27 0.79887493
28 inv_1_Y_012:28 0.399437465
*RES
1 u0:Y inv_1_Y_012:1 0
2 inv_1_Y_012:1 inv_1_Y_012:2 738.780551
3 inv_1_Y_012:2 inv_1_Y_012:3 738.780551
4 inv_1_Y_012:3 inv_1_Y_012:4 738.780551
5 inv_1_Y_012:4 inv_1_Y_012:5 738.780551
6 inv_1_Y_012:5 inv_1_Y_012:6 738.780551
7 inv_1_Y_012:6 inv_1_Y_012:7 738.780551
8 inv_1_Y_012:7 inv_1_Y_012:8 738.780551
9 inv_1_Y_012:8 inv_1_Y_012:9 738.780551
10 inv_1_Y_012:9 inv_1_Y_012:10 738.780551
11 inv_1_Y_012:10 inv_1_Y_012:11 738.780551
12 inv_1_Y_012:11 inv_1_Y_012:12 738.780551
13 inv_1_Y_012:12 inv_1_Y_012:13 738.780551
14 inv_1_Y_012:13 inv_1_Y_012:14 738.780551
15 inv_1_Y_012:14 inv_1_Y_012:15 686.010512
16 inv_1_Y_012:15 inv_1_Y_012:16 686.010512
17 inv_1_Y_012:16 inv_1_Y_012:17 686.010512
18 inv_1_Y_012:17 inv_1_Y_012:18 686.010512
19 inv_1_Y_012:18 inv_1_Y_012:19 686.010512
20 inv_1_Y_012:19 inv_1_Y_012:20 686.010512
21 inv_1_Y_012:20 inv_1_Y_012:21 686.010512
22 inv_1_Y_012:21 u1:A 0
23 inv_1_Y_012:14 inv_1_Y_012:22 686.010512
24 inv_1_Y_012:22 inv_1_Y_012:23 686.010512
25 inv_1_Y_012:23 inv_1_Y_012:24 686.010512
26 inv_1_Y_012:24 inv_1_Y_012:25 686.010512
27 inv_1_Y_012:25 inv_1_Y_012:26 686.010512
28 inv_1_Y_012:26 inv_1_Y_012:27 686.010512
29 inv_1_Y_012:27 inv_1_Y_012:28 686.010512
30 inv_1_Y_012:28 u2:B 0
*END
