// Written by abceff nets -seed 1
// Case net xnor2_1_Y_019: xnor2_1 Y driving a star of fanout 4 in met2
*SPEF "IEEE 1481-1998"
*DESIGN "xnor2_1_Y_019"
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

*D_NET xnor2_1_Y_019 23.6101966
*CONN
*I u0:Y O *D sky130_fd_sc_hd__xnor2_1
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*I u3:B I *D sky130_fd_sc_hd__xnor2_1
*I u4:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 xnor2_1_Y_019:1 1.47563729
2 xnor2_1_Y_019:2 0.737818644
3 xnor2_1_Y_019:3 0.737818644
4 xnor2_1_Y_019:4 0.737818644
5 xnor2_1_Y_019:5 0.737818644
6 xnor2_1_Y_019:6 0.737818644
7 xnor2_1_Y_019:7 0.737818644
8 xnor2_1_Y_019:8 0.737818644
9 xnor2_1_Y_019:9 0.368909322
10 xnor2_1_Y_019:10 0.737818644
11 xnor2_1_Y_019:11 0.737818644
12 xnor2_1_Y_019:12 0.737818644
13 xnor2_1_Y_019:13 0.737818644
14 xnor2_1_Y_019:14 0.737818644
15 xnor2_1_Y_019:15 0.737818644
16 xnor2_1_Y_019:16 0.737818644
17 xnor2_1_Y_019:17 0.368909322
18 xnor2_1_Y_019:18 0.737818644
19 xnor2_1_Y_019:19 0.737818644
20 xnor2_1_Y_019:20 0.737818644
21 xnor2_1_Y_019:21 0.737818644
22 xnor2_1_Y_019:22 0.737818644
23 xnor2_1_Y_019:23 0.737818644
24 xnor2_1_Y_019:24 0.737818644
25 xnor2_1_Y_019:25 0.368909322
26 xnor2_1_Y_019:26 0.737818644
27 xnor2_1_Y_019:27 0.737818644
28 xnor2_1_Y_019:28 0.737818644
29 xnor2_1_Y_019:29 0.737818644
30 xnor2_1_Y_019:30 0.737818644
31 xnor2_1_Y_019:31 0.737818644
32 xnor2_1_Y_019:32 0.737818644
33 xnor2_1_Y_019:33 0.368909322
*RES
1 u0:Y xnor2_1_Y_019:1 0
2 xnor2_1_Y_019:1 xnor2_1_Y_019:2 8.45766217
3 xnor2_1_Y_019:2 xnor2_1_Y_019:3 8.45766217
4 xnor2_1_Y_019:3 xnor2_1_Y_019:4 8.45766217
5 xnor2_1_Y_019:4 xnor2_1_Y_019:5 8.45766217
6 xnor2_1_Y_019:5 xnor2_1_Y_019:6 8.45766217
7 xnor2_1_Y_019:6 xnor2_1_Y_019:7 8.45766217
8 xnor2_1_Y_019:7 xnor2_1_Y_019:8 8.45766217
9 xnor2_1_Y_019:8 xnor2_1_Y_019:9 8.45766217
10 xnor2_1_Y_019:9 u1:B 0
11 xnor2_1_Y_019:1 xnor2_1_Y_019:10 8.45766217
12 xnor2_1_Y_019:10 xnor2_1_Y_019:11 8.45766217
13 xnor2_1_Y_019:11 xnor2_1_Y_019:12 8.45766217
14 xnor2_1_Y_019:12 xnor2_1_Y_019:13 8.45766217
15 xnor2_1_Y_019:13 xnor2_1_Y_019:14 8.45766217
16 xnor2_1_Y_019:14 xnor2_1_Y_019:15 8.45766217
17 xnor2_1_Y_019:15 xnor2_1_Y_019:16 8.45766217
18 xnor2_1_Y_019:16 xnor2_1_Y_019:17 8.45766217
19 xnor2_1_Y_019:17 u2:B 0
20 xnor2_1_Y_019:1 xnor2_1_Y_019:18 8.45766217
21 xnor2_1_Y_019:18 xnor2_1_Y_019:19 8.45766217
22 xnor2_1_Y_019:19 xnor2_1_Y_019:20 8.45766217
23 xnor2_1_Y_019:20 xnor2_1_Y_019:21 8.45766217
24 xnor2_1_Y_019:21 xnor2_1_Y_019:22 8.45766217
25 xnor2_1_Y_019:22 xnor2_1_Y_019:23 8.45766217
26 xnor2_1_Y_019:23 xnor2_1_Y_019:24 8.45766217
27 xnor2_1_Y_019:24 xnor2_1_Y_019:25 8.45766217
28 xnor2_1_Y_019:25 u3:B 0
29 xnor2_1_Y_019:1 xnor2_1_Y_019:26 8.45766217
30 xnor2_1_Y_019:26 xnor2_1_Y_019:27 8.45766217
31 xnor2_1_Y_019:27 xnor2_1_Y_019:28 8.45766217
32 xnor2_1_Y_019:28 xnor2_1_Y_019:29 8.45766217
33 xnor2_1_Y_019:29 xnor2_1_Y_019:30 8.45766217
34 xnor2_1_Y_019:30 xnor2_1_Y_019:31 8.45766217
35 xnor2_1_Y_019:31 xnor2_1_Y_019:32 8.45766217
36 xnor2_1_Y_019:32 xnor2_1_Y_019:33 8.45766217
37 xnor2_1_Y_019:33 u4:B 0
*END
