// Written by abceff nets -seed 1
// Case net xnor2_1_Y_012: xnor2_1 Y driving a comb of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "xnor2_1_Y_012"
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

*D_NET xnor2_1_Y_012 35.1859807
*CONN
*I u0:Y O *D sky130_fd_sc_hd__xnor2_1
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 xnor2_1_Y_012:1 0.418880723
2 xnor2_1_Y_012:2 0.837761446
3 xnor2_1_Y_012:3 0.837761446
4 xnor2_1_Y_012:4 0.837761446
5 xnor2_1_Y_012:5 0.837761446
6 xnor2_1_Y_012:6 0.837761446
7 xnor2_1_Y_012:7 0.837761446
8 xnor2_1_Y_012:8 0.837761446
9 xnor2_1_Y_012:9 0.837761446
10 xnor2_1_Y_012:10 0.837761446
11 xnor2_1_Y_012:11 0.837761446
12 xnor2_1_Y_012:12 0.837761446
13 xnor2_1_Y_012:13 0.837761446
14 xnor2_1_Y_012:14 0.837761446
15 xnor2_1_Y_012:15 1.25664217
16 xnor2_1_Y_012:16 0.837761446
17 xnor2_1_Y_012:17 0.837761446
18 xnor2_1_Y_012:18 0.837761446
19 xnor2_1_Y_012:19 0.837761446
20 xnor2_1_Y_012:20 0.837761446
21 xnor2_1_Y_012:21 0.837761446
22 xnor2_1_Y_012:22 0.418880723
23 xnor2_1_Y_012:23 0.837761446
24 xnor2_1_Y_012:24 0.837761446
25 xnor2_1_Y_012:25 0.837761446
26 xnor2_1_Y_012:26 0.837761446
27 xnor2_1_Y_012:27 0.837761446
28 xnor2_1_Y_012:28 0.837761446
29 xnor2_1_Y_012:29 0.837761446
30 xnor2_1_Y_012:30 0.837761446
31 xnor2_1_Y_012:31 0.837761446
32 xnor2_1_Y_012:32 0.837761446
33 xnor2_1_Y_012:33 0.837761446
34 xnor2_1_Y_012:34 0.837761446
35 xnor2_1_Y_012:35 0.837761446
36 xnor2_1_Y_012:36 0.837761446
37 xnor2_1_Y_012:37 0.837761446
38 xnor2_1_Y_012:38 0.837761446
39 xnor2_1_Y_012:39 0.837761446
40 xnor2_1_Y_012:40 0.837761446
41 xnor2_1_Y_012:41 0.837761446
42 xnor2_1_Y_012:42 0.837761446
43 xnor2_1_Y_012:43 0.418880723
*RES
1 u0:Y xnor2_1_Y_012:1 0
2 xnor2_1_Y_012:1 xnor2_1_Y_012:2 719.403171
3 xnor2_1_Y_012:2 xnor2_1_Y_012:3 719.403171
4 xnor2_1_Y_012:3 xnor2_1_Y_012:4 719.403171
5 xnor2_1_Y_012:4 xnor2_1_Y_012:5 719.403171
6 xnor2_1_Y_012:5 xnor2_1_Y_012:6 719.403171
7 xnor2_1_Y_012:6 xnor2_1_Y_012:7 719.403171
8 xnor2_1_Y_012:7 xnor2_1_Y_012:8 719.403171
9 xnor2_1_Y_012:8 xnor2_1_Y_012:9 719.403171
10 xnor2_1_Y_012:9 xnor2_1_Y_012:10 719.403171
11 xnor2_1_Y_012:10 xnor2_1_Y_012:11 719.403171
12 xnor2_1_Y_012:11 xnor2_1_Y_012:12 719.403171
13 xnor2_1_Y_012:12 xnor2_1_Y_012:13 719.403171
14 xnor2_1_Y_012:13 xnor2_1_Y_012:14 719.403171
15 xnor2_1_Y_012:14 xnor2_1_Y_012:15 719.403171
16 xnor2_1_Y_012:15 xnor2_1_Y_012:16 719.403171
17 xnor2_1_Y_012:16 xnor2_1_Y_012:17 719.403171
18 xnor2_1_Y_012:17 xnor2_1_Y_012:18 719.403171
19 xnor2_1_Y_012:18 xnor2_1_Y_012:19 719.403171
20 xnor2_1_Y_012:19 xnor2_1_Y_012:20 719.403171
21 xnor2_1_Y_012:20 xnor2_1_Y_012:21 719.403171
22 xnor2_1_Y_012:21 xnor2_1_Y_012:22 719.403171
23 xnor2_1_Y_012:22 u1:B 0
24 xnor2_1_Y_012:15 xnor2_1_Y_012:23 719.403171
25 xnor2_1_Y_012:23 xnor2_1_Y_012:24 719.403171
26 xnor2_1_Y_012:24 xnor2_1_Y_012:25 719.403171
27 xnor2_1_Y_012:25 xnor2_1_Y_012:26 719.403171
28 xnor2_1_Y_012:26 xnor2_1_Y_012:27 719.403171
29 xnor2_1_Y_012:27 xnor2_1_Y_012:28 719.403171
30 xnor2_1_Y_012:28 xnor2_1_Y_012:29 719.403171
31 xnor2_1_Y_012:29 xnor2_1_Y_012:30 719.403171
32 xnor2_1_Y_012:30 xnor2_1_Y_012:31 719.403171
33 xnor2_1_Y_012:31 xnor2_1_Y_012:32 719.403171
34 xnor2_1_Y_012:32 xnor2_1_Y_012:33 719.403171
35 xnor2_1_Y_012:33 xnor2_1_Y_012:34 719.403171
36 xnor2_1_Y_012:34 xnor2_1_Y_012:35 719.403171
37 xnor2_1_Y_012:35 xnor2_1_Y_012:36 719.403171
38 xnor2_1_Y_012:36 xnor2_1_Y_012:37 719.403171
39 xnor2_1_Y_012:37 xnor2_1_Y_012:38 719.403171
40 xnor2_1_Y_012:38 xnor2_1_Y_012:39 719.403171
41 xnor2_1_Y_012:39 xnor2_1_Y_012:40 719.403171
42 xnor2_1_Y_012:40 xnor2_1_Y_012:41 719.403171
43 xnor2_1_Y_012:41 xnor2_1_Y_012:42 719.403171
44 xnor2_1_Y_012:42 xnor2_1_Y_012:43 719.403171
45 xnor2_1_Y_012:43 u2:B 0
*END
