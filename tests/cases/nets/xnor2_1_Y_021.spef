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

*D_NET xnor2_1_Y_021 26.2572017
*CONN
*I u0:Y O *D sky130_fd_sc_hd__xnor2_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 xnor2_1_Y_021:1 0.386135319
2 xnor2_1_Y_021:2 0.772270638
3 xnor2_1_Y_021:3 0.772270638
4 xnor2_1_Y_021:4 0.772270638
5 xnor2_1_Y_021:5 0.772270638
6 xnor2_1_Y_021:6 0.772270638
7 xnor2_1_Y_021:7 0.772270638
8 xnor2_1_Y_021:8 0.772270638
9 xnor2_1_Y_021:9 0.772270638
10 xnor2_1_Y_021:10 0.772270638
11 xnor2_1_Y_021:11 0.772270638
12 xnor2_1_Y_021:12 0.772270638
13 xnor2_1_Y_021:13 0.772270638
14 xnor2_1_Y_021:14 0.772270638
15 xnor2_1_Y_021:15 0.772270638
16 xnor2_1_Y_021:16 0.772270638
17 xnor2_1_Y_021:17 0.772270638
18 xnor2_1_Y_021:18 0.772270638
19 xnor2_1_Y_021:19 0.772270638
20 xnor2_1_Y_021:20 0.772270638
21 xnor2_1_Y_021:21 0.772270638
22 xnor2_1_Y_021:22 0.772270638
23 xnor2_1_Y_021:23 0.772270638
24 xnor2_1_Y_021:24 0.772270638
25 xnor2_1_Y_021:25 0.772270638
26 xnor2_1_Y_021:26 0.772270638
27 xnor2_1_Y_021:27 0.772270638
28 xnor2_1_Y_021:28 0.772270638
29 xnor2_1_Y_021:29 0.772270638
30 xnor2_1_Y_021:30 0.772270638
31 xnor2_1_Y_021:31 0.772270638
32 xnor2_1_Y_021:32 0.772270638
33 xnor2_1_Y_021:33 0.772270638
34 xnor2_1_Y_021:34 0.772270638
35 xnor2_1_Y_021:35 0.386135319
*RES
1 u0:Y xnor2_1_Y_021:1 0
2 xnor2_1_Y_021:1 xnor2_1_Y_021:2 8.85258757
3 xnor2_1_Y_021:2 xnor2_1_Y_021:3 8.85258757
4 xnor2_1_Y_021:3 xnor2_1_Y_021:4 8.85258757
5 xnor2_1_Y_021:4 xnor2_1_Y_021:5 8.85258757
6 xnor2_1_Y_021:5 xnor2_1_Y_021:6 8.85258757
7 xnor2_1_Y_021:6 xnor2_1_Y_021:7 8.85258757
8 xnor2_1_Y_021:7 xnor2_1_Y_021:8 8.85258757
9 xnor2_1_Y_021:8 xnor2_1_Y_021:9 8.85258757
10 xnor2_1_Y_021:9 xnor2_1_Y_021:10 8.85258757
11 xnor2_1_Y_021:10 xnor2_1_Y_021:11 8.85258757
12 xnor2_1_Y_021:11 xnor2_1_Y_021:12 8.85258757
13 xnor2_1_Y_021:12 xnor2_1_Y_021:13 8.85258757
14 xnor2_1_Y_021:13 xnor2_1_Y_021:14 8.85258757
15 xnor2_1_Y_021:14 xnor2_1_Y_021:15 8.85258757
16 xnor2_1_Y_021:15 xnor2_1_Y_021:16 8.85258757
17 xnor2_1_Y_021:16 xnor2_1_Y_021:17 8.85258757
18 xnor2_1_Y_021:17 xnor2_1_Y_021:18 8.85258757
19 xnor2_1_Y_021:18 xnor2_1_Y_021:19 8.85258757
20 xnor2_1_Y_021:19 xnor2_1_Y_021:20 8.85258757
21 xnor2_1_Y_021:20 xnor2_1_Y_021:21 8.85258757
22 xnor2_1_Y_021:21 xnor2_1_Y_021:22 8.85258757
23 xnor2_1_Y_021:22 xnor2_1_Y_021:23 8.85258757
24 xnor2_1_Y_021:23 xnor2_1_Y_021:24 8.85258757
25 xnor2_1_Y_021:24 xnor2_1_Y_021:25 8.85258757
26 xnor2_1_Y_021:25 xnor2_1_Y_021:26 8.85258757
27 xnor2_1_Y_021:26 xnor2_1_Y_021:27 8.85258757
28 xnor2_1_Y_021:27 xnor2_1_Y_021:28 8.85258757
29 xnor2_1_Y_021:28 xnor2_1_Y_021:29 8.85258757
30 xnor2_1_Y_021:29 xnor2_1_Y_021:30 8.85258757
31 xnor2_1_Y_021:30 xnor2_1_Y_021:31 8.85258757
32 xnor2_1_Y_021:31 xnor2_1_Y_021:32 8.85258757
33 xnor2_1_Y_021:32 xnor2_1_Y_021:33 8.85258757
34 xnor2_1_Y_021:33 xnor2_1_Y_021:34 8.85258757
35 xnor2_1_Y_021:34 xnor2_1_Y_021:35 8.85258757
36 xnor2_1_Y_021:35 u1:A 0
*END
