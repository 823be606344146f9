// Written by abceff nets -seed 1
// Case net xnor2_1_Y_021: xnor2_1 Y driving a chain of fanout 1 in met2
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

*D_NET xnor2_1_Y_021 25.3516116
*CONN
*I u0:Y O *D sky130_fd_sc_hd__xnor2_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 xnor2_1_Y_021:1 0.384115328
2 xnor2_1_Y_021:2 0.768230655
3 xnor2_1_Y_021:3 0.768230655
4 xnor2_1_Y_021:4 0.768230655
5 xnor2_1_Y_021:5 0.768230655
6 xnor2_1_Y_021:6 0.768230655
7 xnor2_1_Y_021:7 0.768230655
8 xnor2_1_Y_021:8 0.768230655
9 xnor2_1_Y_021:9 0.768230655
10 xnor2_1_Y_021:10 0.768230655
11 xnor2_1_Y_021:11 0.768230655
12 xnor2_1_Y_021:12 0.768230655
13 xnor2_1_Y_021:13 0.768230655
14 xnor2_1_Y_021:14 0.768230655
15 xnor2_1_Y_021:15 0.768230655
16 xnor2_1_Y_021:16 0.768230655
17 xnor2_1_Y_021:17 0.768230655
18 xnor2_1_Y_021:18 0.768230655
19 xnor2_1_Y_021:19 0.768230655
20 xnor2_1_Y_021:20 0.768230655
21 xnor2_1_Y_021:21 0.768230655
22 xnor2_1_Y_021:22 0.768230655
23 xnor2_1_Y_021:23 0.768230655
24 xnor2_1_Y_021:24 0.768230655
25 xnor2_1_Y_021:25 0.768230655
26 xnor2_1_Y_021:26 0.768230655
27 xnor2_1_Y_021:27 0.768230655
28 xnor2_1_Y_021:28 0.768230655
29 xnor2_1_Y_021:29 0.768230655
30 xnor2_1_Y_021:30 0.768230655
31 xnor2_1_Y_021:31 0.768230655
32 xnor2_1_Y_021:32 0.768230655
33 xnor2_1_Y_021:33 0.768230655
34 xnor2_1_Y_021:34 0.384115328
*RES
1 u0:Y xnor2_1_Y_021:1 0
2 xnor2_1_Y_021:1 xnor2_1_Y_021:2 8.80627699
3 xnor2_1_Y_021:2 xnor2_1_Y_021:3 8.80627699
4 xnor2_1_Y_021:3 xnor2_1_Y_021:4 8.80627699
5 xnor2_1_Y_021:4 xnor2_1_Y_021:5 8.80627699
6 xnor2_1_Y_021:5 xnor2_1_Y_021:6 8.80627699
7 xnor2_1_Y_021:6 xnor2_1_Y_021:7 8.80627699
8 xnor2_1_Y_021:7 xnor2_1_Y_021:8 8.80627699
9 xnor2_1_Y_021:8 xnor2_1_Y_021:9 8.80627699
10 xnor2_1_Y_021:9 xnor2_1_Y_021:10 8.80627699
11 xnor2_1_Y_021:10 xnor2_1_Y_021:11 8.80627699
12 xnor2_1_Y_021:11 xnor2_1_Y_021:12 8.80627699
13 xnor2_1_Y_021:12 xnor2_1_Y_021:13 8.80627699
14 xnor2_1_Y_021:13 xnor2_1_Y_021:14 8.80627699
15 xnor2_1_Y_021:14 xnor2_1_Y_021:15 8.80627699
16 xnor2_1_Y_021:15 xnor2_1_Y_021:16 8.80627699
17 xnor2_1_Y_021:16 xnor2_1_Y_021:17 8.80627699
18 xnor2_1_Y_021:17 xnor2_1_Y_021:18 8.80627699
19 xnor2_1_Y_021:18 xnor2_1_Y_021:19 8.80627699
20 xnor2_1_Y_021:19 xnor2_1_Y_021:20 8.80627699
21 xnor2_1_Y_021:20 xnor2_1_Y_021:21 8.80627699
22 xnor2_1_Y_021:21 xnor2_1_Y_021:22 8.80627699
23 xnor2_1_Y_021:22 xnor2_1_Y_021:23 8.80627699
24 xnor2_1_Y_021:23 xnor2_1_Y_021:24 8.80627699
25 xnor2_1_Y_021:24 xnor2_1_Y_021:25 8.80627699
26 xnor2_1_Y_021:25 xnor2_1_Y_021:26 8.80627699
27 xnor2_1_Y_021:26 xnor2_1_Y_021:27 8.80627699
28 xnor2_1_Y_021:27 xnor2_1_Y_021:28 8.80627699
29 xnor2_1_Y_021:28 xnor2_1_Y_021:29 8.80627699
30 xnor2_1_Y_021:29 xnor2_1_Y_021:30 8.80627699
31 xnor2_1_Y_021:30 xnor2_1_Y_021:31 8.80627699
32 xnor2_1_Y_021:31 xnor2_1_Y_021:32 8.80627699
33 xnor2_1_Y_021:32 xnor2_1_Y_021:33 8.80627699
34 xnor2_1_Y_021:33 xnor2_1_Y_021:34 8.80627699
35 xnor2_1_Y_021:34 u1:A 0
*END
