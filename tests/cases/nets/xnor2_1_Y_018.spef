// Written by abceff nets -seed 1
// Case net xnor2_1_Y_018: xnor2_1 Y driving a star of fanout 4 in met2
*SPEF "IEEE 1481-1998"
*DESIGN "xnor2_1_Y_018"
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

*D_NET xnor2_1_Y_018 27.3667166
*CONN
*I u0:Y O *D sky130_fd_sc_hd__xnor2_1
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*I u3:B I *D sky130_fd_sc_hd__xnor2_1
*I u4:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 xnor2_1_Y_018:1 1.52037315
2 xnor2_1_Y_018:2 0.760186573
3 xnor2_1_Y_018:3 0.760186573
4 xnor2_1_Y_018:4 0.760186573
5 xnor2_1_Y_018:5 0.760186573
6 xnor2_1_Y_018:6 0.760186573
7 xnor2_1_Y_018:7 0.760186573
8 xnor2_1_Y_018:8 0.760186573
9 xnor2_1_Y_018:9 0.760186573
10 xnor2_1_Y_018:10 0.380093286
11 xnor2_1_Y_018:11 0.760186573
12 xnor2_1_Y_018:12 0.760186573
13 xnor2_1_Y_018:13 0.760186573
14 xnor2_1_Y_018:14 0.760186573
15 xnor2_1_Y_018:15 0.760186573
16 xnor2_1_Y_018:16 0.760186573
17 xnor2_1_Y_018:17 0.760186573
18 xnor2_1_Y_018:18 0.760186573
19 xnor2_1_Y_018:19 0.380093286
20 xnor2_1_Y_018:20 0.760186573
21 xnor2_1_Y_018:21 0.760186573
22 xnor2_1_Y_018:22 0.760186573
23 xnor2_1_Y_018:23 0.760186573
24 xnor2_1_Y_018:24 0.760186573
25 xnor2_1_Y_018:25 0.760186573
26 xnor2_1_Y_018:26 0.760186573
27 xnor2_1_Y_018:27 0.760186573
28 xnor2_1_Y_018:28 0.380093286
29 xnor2_1_Y_018:29 0.760186573
30 xnor2_1_Y_018:30 0.760186573
31 xnor2_1_Y_018:31 0.760186573
32 xnor2_1_Y_018:32 0.760186573
33 xnor2_1_Y_018:33 0.760186573
34 xnor2_1_Y_018:34 0.760186573
35 xnor2_1_Y_018:35 0.760186573
36 xnor2_1_Y_018:36 0.760186573
37 xnor2_1_Y_018:37 0.380093286
*RES
1 u0:Y xnor2_1_Y_018:1 0
2 xnor2_1_Y_018:1 xnor2_1_Y_018:2 8.71406716
3 xnor2_1_Y_018:2 xnor2_1_Y_018:3 8.71406716
4 xnor2_1_Y_018:3 xnor2_1_Y_018:4 8.71406716
5 xnor2_1_Y_018:4 xnor2_1_Y_018:5 8.71406716
6 xnor2_1_Y_018:5 xnor2_1_Y_018:6 8.71406716
7 xnor2_1_Y_018:6 xnor2_1_Y_018:7 8.71406716
8 xnor2_1_Y_018:7 xnor2_1_Y_018:8 8.71406716
9 xnor2_1_Y_018:8 xnor2_1_Y_018:9 8.71406716
10 xnor2_1_Y_018:9 xnor2_1_Y_018:10 8.71406716
11 xnor2_1_Y_018:10 u1:B 0
12 xnor2_1_Y_018:1 xnor2_1_Y_018:11 8.71406716
13 xnor2_1_Y_018:11 xnor2_1_Y_018:12 8.71406716
14 xnor2_1_Y_018:12 xnor2_1_Y_018:13 8.71406716
15 xnor2_1_Y_018:13 xnor2_1_Y_018:14 8.71406716
16 xnor2_1_Y_018:14 xnor2_1_Y_018:15 8.71406716
17 xnor2_1_Y_018:15 xnor2_1_Y_018:16 8.71406716
18 xnor2_1_Y_018:16 xnor2_1_Y_018:17 8.71406716
19 xnor2_1_Y_018:17 xnor2_1_Y_018:18 8.71406716
20 xnor2_1_Y_018:18 xnor2_1_Y_018:19 8.71406716
21 xnor2_1_Y_018:19 u2:B 0
22 xnor2_1_Y_018:1 xnor2_1_Y_018:20 8.71406716
23 xnor2_1_Y_018:20 xnor2_1_Y_018:21 8.71406716
24 xnor2_1_Y_018:21 xnor2_1_Y_018:22 8.71406716
25 xnor2_1_Y_018:22 xnor2_1_Y_018:23 8.71406716
26 xnor2_1_Y_018:23 xnor2_1_Y_018:24 8.71406716
27 xnor2_1_Y_018:24 xnor2_1_Y_018:25 8.71406716
28 xnor2_1_Y_018:25 xnor2_1_Y_018:26 8.71406716
29 xnor2_1_Y_018:26 xnor2_1_Y_018:27 8.71406716
30 xnor2_1_Y_018:27 xnor2_1_Y_018:28 8.71406716
31 xnor2_1_Y_018:28 u3:B 0
32 xnor2_1_Y_018:1 xnor2_1_Y_018:29 8.71406716
33 xnor2_1_Y_018:29 xnor2_1_Y_018:30 8.71406716
34 xnor2_1_Y_018:30 xnor2_1_Y_018:31 8.71406716
35 xnor2_1_Y_018:31 xnor2_1_Y_018:32 8.71406716
36 xnor2_1_Y_018:32 xnor2_1_Y_018:33 8.71406716
37 xnor2_1_Y_018:33 xnor2_1_Y_018:34 8.71406716
38 xnor2_1_Y_018:34 xnor2_1_Y_018:35 8.71406716
39 xnor2_1_Y_018:35 xnor2_1_Y_018:36 8.71406716
40 xnor2_1_Y_018:36 xnor2_1_Y_018:37 8.71406716
41 xnor2_1_Y_018:37 u4:B 0
*END
