// Written by abceff nets -seed 1
// Case net a221oi_2_Y_039: a221oi_2 Y driving a comb of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "a221oi_2_Y_039"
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

*D_NET a221oi_2_Y_039 29.9314195
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 a221oi_2_Y_039:1 0.427591706
2 a221oi_2_Y_039:2 0.855183413
3 a221oi_2_Y_039:3 0.855183413
4 a221oi_2_Y_039:4 0.855183413
5 a221oi_2_Y_039:5 0.855183413
6 a221oi_2_Y_039:6 0.855183413
7 a221oi_2_Y_039:7 0.855183413
8 a221oi_2_Y_039:8 0.855183413
9 a221oi_2_Y_039:9 0.855183413
10 a221oi_2_Y_039:10 0.855183413
11 a221oi_2_Y_039:11 0.855183413
12 a221oi_2_Y_039:12 0.855183413
13 a221oi_2_Y_039:13 0.855183413
14 a221oi_2_Y_039:14 0.855183413
15 a221oi_2_Y_039:15 0.855183413
16 a221oi_2_Y_039:16 0.855183413
17 a221oi_2_Y_039:17 0.855183413
18 a221oi_2_Y_039:18 0.855183413
19 a221oi_2_Y_039:19 0.855183413
20 a221oi_2_Y_039:20 0.855183413
21 a221oi_2_Y_039:21 0.855183413
22 a221oi_2_Y_039:22 0.855183413
23 a221oi_2_Y_039:23 0.855183413
24 a221oi_2_Y_039:24 0.855183413
25 a221oi_2_Y_039:25 0.855183413
26 a221oi_2_Y_039:26 0.855183413
27 a221oi_2_Y_039:27 0.855183413
28 a221oi_2_Y_039:28 0.855183413
29 a221oi_2_Y_039:29 0.855183413
30 a221oi_2_Y_039:30 0.855183413
31 a221oi_2_Y_039:31 0.855183413
32 a221oi_2_Y_039:32 0.855183413
33 a221oi_2_Y_039:33 0.855183413
34 a221oi_2_Y_039:34 0.855183413
35 a221oi_2_Y_039:35 0.855183413
36 a221oi_2_Y_039:36 0.427591706
*RES
1 u0:Y a221oi_2_Y_039:1 0
2 a221oi_2_Y_039:1 a221oi_2_Y_039:2 734.363777
3 a221oi_2_Y_039:2 a221oi_2_Y_039:3 734.363777
4 a221oi_2_Y_039:3 a221oi_2_Y_039:4 734.363777
5 a221oi_2_Y_039:4 a221oi_2_Y_039:5 734.363777
6 a221oi_2_Y_039:5 a221oi_2_Y_039:6 734.363777
7 a221oi_2_Y_039:6 a221oi_2_Y_039:7 734.363777
8 a221oi_2_Y_039:7 a221oi_2_Y_039:8 734.363777
9 a221oi_2_Y_039:8 a221oi_2_Y_039:9 734.363777
10 a221oi_2_Y_039:9 a221oi_2_Y_039:10 734.363777
11 a221oi_2_Y_039:10 a221oi_2_Y_039:11 734.363777
12 a221oi_2_Y_039:11 a221oi_2_Y_039:12 734.363777
13 a221oi_2_Y_039:12 a221oi_2_Y_039:13 734.363777
14 a221oi_2_Y_039:13 a221oi_2_Y_039:14 734.363777
15 a221oi_2_Y_039:14 a221oi_2_Y_039:15 734.363777
16 a221oi_2_Y_039:15 a221oi_2_Y_039:16 734.363777
17 a221oi_2_Y_039:16 a221oi_2_Y_039:17 734.363777
18 a221oi_2_Y_039:17 a221oi_2_Y_039:18 734.363777
19 a221oi_2_Y_039:18 a221oi_2_Y_039:19 734.363777
20 a221oi_2_Y_039:19 a221oi_2_Y_039:20 734.363777
21 a221oi_2_Y_039:20 a221oi_2_Y_039:21 734.363777
22 a221oi_2_Y_039:21 a221oi_2_Y_039:22 734.363777
23 a221oi_2_Y_039:22 a221oi_2_Y_039:23 734.363777
24 a221oi_2_Y_039:23 a221oi_2_Y_039:24 734.363777
25 a221oi_2_Y_039:24 a221oi_2_Y_039:25 734.363777
26 a221oi_2_Y_039:25 a221oi_2_Y_039:26 734.363777
27 a221oi_2_Y_039:26 a221oi_2_Y_039:27 734.363777
28 a221oi_2_Y_039:27 a221oi_2_Y_039:28 734.363777
29 a221oi_2_Y_039:28 a221oi_2_Y_039:29 734.363777
30 a221oi_2_Y_039:29 a221oi_2_Y_039:30 734.363777
31 a221oi_2_Y_039:30 a221oi_2_Y_039:31 734.363777
32 a221oi_2_Y_039:31 a221oi_2_Y_039:32 734.363777
33 a221oi_2_Y_039:32 a221oi_2_Y_039:33 734.363777
34 a221oi_2_Y_039:33 a221oi_2_Y_039:34 734.363777
35 a221oi_2_Y_039:34 a221oi_2_Y_039:35 734.363777
36 a221oi_2_Y_039:35 a221oi_2_Y_039:36 734.363777
37 a221oi_2_Y_039:36 u1:B 0
*END
