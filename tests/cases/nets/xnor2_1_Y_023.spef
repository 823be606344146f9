// Written by abceff nets -seed 1
// Case net xnor2_1_Y_023: xnor2_1 Y driving a comb of fanout 4 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "xnor2_1_Y_023"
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

*D_NET xnor2_1_Y_023 23.1727936
*CONN
*I u0:Y O *D sky130_fd_sc_hd__xnor2_1
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*I u3:A I *D sky130_fd_sc_hd__nand3_1
*I u4:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 xnor2_1_Y_023:1 0.3620749
2 xnor2_1_Y_023:2 0.7241498
3 xnor2_1_Y_023:3 0.7241498
4 xnor2_1_Y_023:4 0.7241498
5 xnor2_1_Y_023:5 1.0862247
6 xnor2_1_Y_023:6 0.7241498
7 xnor2_1_Y_023:7 0.7241498
8 xnor2_1_Y_023:8 0.7241498
9 xnor2_1_Y_023:9 0.3620749
10 xnor2_1_Y_023:10 0.7241498
11 xnor2_1_Y_023:11 0.7241498
12 xnor2_1_Y_023:12 0.7241498
13 xnor2_1_Y_023:13 1.0862247
14 xnor2_1_Y_023:14 0.7241498
15 xnor2_1_Y_023:15 0.7241498
16 xnor2_1_Y_023:16 0.7241498
17 xnor2_1_Y_023:17 0.3620749
18 xnor2_1_Y_023:18 0.7241498
19 xnor2_1_Y_023:19 0.7241498
20 xnor2_1_Y_023:20 0.7241498
21 xnor2_1_Y_023:21 1.0862247
22 xnor2_1_Y_023:22 0.7241498
23 xnor2_1_Y_023:23 0.7241498
24 xnor2_1_Y_023:24 0.7241498
25 xnor2_1_Y_023:25 0.3620749
26 xnor2_1_Y_023:26 0.7241498
27 xnor2_1_Y_023:27 0.7241498
28 xnor2_1_Y_023:28 0.7241498
29 xnor2_1_Y_023:29 0.7241498
30 xnor2_1_Y_023:30 0.7241498
31 xnor2_1_Y_023:31 0.7241498
32 xnor2_1_Y_023:32 0.7241498
33 xnor2_1_Y_023:33 0.3620749
*RES
1 u0:Y xnor2_1_Y_023:1 0
2 xnor2_1_Y_023:1 xnor2_1_Y_023:2 621.842489
3 xnor2_1_Y_023:2 xnor2_1_Y_023:3 621.842489
4 xnor2_1_Y_023:3 xnor2_1_Y_023:4 621.842489
5 xnor2_1_Y_023:4 xnor2_1_Y_023:5 621.842489
6 xnor2_1_Y_023:5 xnor2_1_Y_023:6 621.842489
7 xnor2_1_Y_023:6 xnor2_1_Y_023:7 621.842489
8 xnor2_1_Y_023:7 xnor2_1_Y_023:8 621.842489
9 xnor2_1_Y_023:8 xnor2_1_Y_023:9 621.842489
10 xnor2_1_Y_023:9 u1:B 0
11 xnor2_1_Y_023:5 xnor2_1_Y_023:10 621.842489
12 xnor2_1_Y_023:10 xnor2_1_Y_023:11 621.842489
13 xnor2_1_Y_023:11 xnor2_1_Y_023:12 621.842489
14 xnor2_1_Y_023:12 xnor2_1_Y_023:13 621.842489
15 xnor2_1_Y_023:13 xnor2_1_Y_023:14 621.842489
16 xnor2_1_Y_023:14 xnor2_1_Y_023:15 621.842489
17 xnor2_1_Y_023:15 xnor2_1_Y_023:16 621.842489
18 xnor2_1_Y_023:16 xnor2_1_Y_023:17 621.842489
19 xnor2_1_Y_023:17 u2:A 0
20 xnor2_1_Y_023:13 xnor2_1_Y_023:18 621.842489
21 xnor2_1_Y_023:18 xnor2_1_Y_023:19 621.842489
22 xnor2_1_Y_023:19 xnor2_1_Y_023:20 621.842489
23 xnor2_1_Y_023:20 xnor2_1_Y_023:21 621.842489
24 xnor2_1_Y_023:21 xnor2_1_Y_023:22 621.842489
25 xnor2_1_Y_023:22 xnor2_1_Y_023:23 621.842489
26 xnor2_1_Y_023:23 xnor2_1_Y_023:24 621.842489
27 xnor2_1_Y_023:24 xnor2_1_Y_023:25 621.842489
28 xnor2_1_Y_023:25 u3:A 0
29 xnor2_1_Y_023:21 xnor2_1_Y_023:26 621.842489
30 xnor2_1_Y_023:26 xnor2_1_Y_023:27 621.842489
31 xnor2_1_Y_023:27 xnor2_1_Y_023:28 621.842489
32 xnor2_1_Y_023:28 xnor2_1_Y_023:29 621.842489
33 xnor2_1_Y_023:29 xnor2_1_Y_023:30 621.842489
34 xnor2_1_Y_023:30 xnor2_1_Y_023:31 621.842489
35 xnor2_1_Y_023:31 xnor2_1_Y_023:32 621.842489
36 xnor2_1_Y_023:32 xnor2_1_Y_023:33 621.842489
37 xnor2_1_Y_023:33 u4:B 0
*END
