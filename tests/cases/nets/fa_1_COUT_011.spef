// Written by abceff nets -seed 1
// Case net fa_1_COUT_011: fa_1 COUT driving a chain of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_COUT_011"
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

*D_NET fa_1_COUT_011 25.0258306
*CONN
*I u0:COUT O *D sky130_fd_sc_hd__fa_1
*I u1:B I *D sky130_fd_sc_hd__nand3_1
*CAP
1 fa_1_COUT_011:1 0.431479838
2 fa_1_COUT_011:2 0.862959675
3 fa_1_COUT_011:3 0.862959675
4 fa_1_COUT_011:4 0.862959675
5 fa_1_COUT_011:5 0.862959675
6 fa_1_COUT_011:6 0.862959675
7 fa_1_COUT_011:7 0.862959675
8 fa_1_COUT_011:8 0.862959675
9 fa_1_COUT_011:9 0.862959675
10 fa_1_COUT_011:10 0.862959675
11 fa_1_COUT_011:11 0.862959675
12 fa_1_COUT_011:12 0.862959675
13 fa_1_COUT_011:13 0.862959675
14 fa_1_COUT_011:14 0.862959675
15 fa_1_COUT_011:15 0.862959675
16 fa_1_COUT_011:16 0.862959675
17 fa_1_COUT_011:17 0.862959675
18 fa_1_COUT_011:18 0.862959675
19 fa_1_COUT_011:19 0.862959675
20 fa_1_COUT_011:20 0.862959675
21 fa_1_COUT_011:21 0.862959675
22 fa_1_COUT_011:22 0.862959675
23 fa_1_COUT_011:23 0.862959675
24 fa_1_COUT_011:24 0.862959675
25 fa_1_COUT_011:25 0.862959675
26 fa_1_COUT_011:26 0.862959675
27 fa_1_COUT_011:27 0.862959675
28 fa_1_COUT_011:28 0.862959675
29 fa_1_COUT_011:29 0.862959675
30 fa_1_COUT_011:30 0.431479838
*RES
1 u0:COUT fa_1_COUT_011:1 0
2 fa_1_COUT_011:1 fa_1_COUT_011:2 741.041415
3 fa_1_COUT_011:2 fa_1_COUT_011:3 741.041415
4 fa_1_COUT_011:3 fa_1_COUT_011:4 741.041415
5 fa_1_COUT_011:4 fa_1_COUT_011:5 741.041415
6 fa_1_COUT_011:5 fa_1_COUT_011:6 741.041415
7 fa_1_COUT_011:6 fa_1_COUT_011:7 741.041415
8 fa_1_COUT_011:7 fa_1_COUT_011:8 741.041415
9 fa_1_COUT_011:8 fa_1_COUT_011:9 741.041415
10 fa_1_COUT_011:9 fa_1_COUT_011:10 741.041415
11 fa_1_COUT_011:10 fa_1_COUT_011:11 741.041415
12 fa_1_COUT_011:11 fa_1_COUT_011:12 741.041415
13 fa_1_COUT_011:12 fa_1_COUT_011:13 741.041415
14 fa_1_COUT_011:13 fa_1_COUT_011:14 741.041415
15 fa_1_COUT_011:14 fa_1_COUT_011:15 741.041415
16 fa_1_COUT_011:15 fa_1_COUT_011:16 741.041415
17 fa_1_COUT_011:16 fa_1_COUT_011:17 741.041415
18 fa_1_COUT_011:17 fa_1_COUT_011:18 741.041415
19 fa_1_COUT_011:18 fa_1_COUT_011:19 741.041415
20 fa_1_COUT_011:19 fa_1_COUT_011:20 741.041415
21 fa_1_COUT_011:20 fa_1_COUT_011:21 741.041415
22 fa_1_COUT_011:21 fa_1_COUT_011:22 741.041415
23 fa_1_COUT_011:22 fa_1_COUT_011:23 741.041415
24 fa_1_COUT_011:23 fa_1_COUT_011:24 741.041415
25 fa_1_COUT_011:24 fa_1_COUT_011:25 741.041415
26 fa_1_COUT_011:25 fa_1_COUT_011:26 741.041415
27 fa_1_COUT_011:26 fa_1_COUT_011:27 741.041415
28 fa_1_COUT_011:27 fa_1_COUT_011:28 741.041415
29 fa_1_COUT_011:28 fa_1_COUT_011:29 741.041415
30 fa_1_COUT_011:29 fa_1_COUT_011:30 741.041415
31 fa_1_COUT_011:30 u1:B 0
*END
