// Written by abceff nets -seed 1
// Case net xnor2_1_Y_018: xnor2_1 Y driving a chain of fanout 3 in li1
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

*D_NET xnor2_1_Y_018 28.1210691
*CONN
*I u0:Y O *D sky130_fd_sc_hd__xnor2_1
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*I u3:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 xnor2_1_Y_018:1 0.426076804
2 xnor2_1_Y_018:2 0.852153608
3 xnor2_1_Y_018:3 0.852153608
4 xnor2_1_Y_018:4 0.852153608
5 xnor2_1_Y_018:5 0.852153608
6 xnor2_1_Y_018:6 0.852153608
7 xnor2_1_Y_018:7 0.852153608
8 xnor2_1_Y_018:8 0.852153608
9 xnor2_1_Y_018:9 0.852153608
10 xnor2_1_Y_018:10 0.852153608
11 xnor2_1_Y_018:11 0.852153608
12 xnor2_1_Y_018:12 0.852153608
13 xnor2_1_Y_018:13 0.852153608
14 xnor2_1_Y_018:14 0.852153608
15 xnor2_1_Y_018:15 0.852153608
16 xnor2_1_Y_018:16 0.852153608
17 xnor2_1_Y_018:17 0.852153608
18 xnor2_1_Y_018:18 0.852153608
19 xnor2_1_Y_018:19 0.852153608
20 xnor2_1_Y_018:20 0.852153608
21 xnor2_1_Y_018:21 0.852153608
22 xnor2_1_Y_018:22 0.852153608
23 xnor2_1_Y_018:23 0.852153608
24 xnor2_1_Y_018:24 0.852153608
25 xnor2_1_Y_018:25 0.852153608
26 xnor2_1_Y_018:26 0.852153608
27 xnor2_1_Y_018:27 0.852153608
28 xnor2_1_Y_018:28 0.852153608
29 xnor2_1_Y_018:29 0.852153608
30 xnor2_1_Y_018:30 0.852153608
31 xnor2_1_Y_018:31 0.852153608
32 xnor2_1_Y_018:32 0.852153608
33 xnor2_1_Y_018:33 0.852153608
34 xnor2_1_Y_018:34 0.426076804
*RES
1 u0:Y xnor2_1_Y_018:1 0
2 xnor2_1_Y_018:1 xnor2_1_Y_018:2 731.76202
3 xnor2_1_Y_018:2 xnor2_1_Y_018:3 731.76202
4 xnor2_1_Y_018:3 xnor2_1_Y_018:4 731.76202
5 xnor2_1_Y_018:4 xnor2_1_Y_018:5 731.76202
6 xnor2_1_Y_018:5 xnor2_1_Y_018:6 731.76202
7 xnor2_1_Y_018:6 xnor2_1_Y_018:7 731.76202
8 xnor2_1_Y_018:7 xnor2_1_Y_018:8 731.76202
9 xnor2_1_Y_018:8 xnor2_1_Y_018:9 731.76202
10 xnor2_1_Y_018:9 xnor2_1_Y_018:10 731.76202
11 xnor2_1_Y_018:10 xnor2_1_Y_018:11 731.76202
12 xnor2_1_Y_018:11 xnor2_1_Y_018:12 731.76202
13 xnor2_1_Y_018:12 u1:B 0
14 xnor2_1_Y_018:12 xnor2_1_Y_018:13 731.76202
15 xnor2_1_Y_018:13 xnor2_1_Y_018:14 731.76202
16 xnor2_1_Y_018:14 xnor2_1_Y_018:15 731.76202
17 xnor2_1_Y_018:15 xnor2_1_Y_018:16 731.76202
18 xnor2_1_Y_018:16 xnor2_1_Y_018:17 731.76202
19 xnor2_1_Y_018:17 xnor2_1_Y_018:18 731.76202
20 xnor2_1_Y_018:18 xnor2_1_Y_018:19 731.76202
21 xnor2_1_Y_018:19 xnor2_1_Y_018:20 731.76202
22 xnor2_1_Y_018:20 xnor2_1_Y_018:21 731.76202
23 xnor2_1_Y_018:21 xnor2_1_Y_018:22 731.76202
24 xnor2_1_Y_018:22 xnor2_1_Y_018:23 731.76202
25 xnor2_1_Y_018:23 u2:A 0
26 xnor2_1_Y_018:23 xnor2_1_Y_018:24 731.76202
27 xnor2_1_Y_018:24 xnor2_1_Y_018:25 731.76202
28 xnor2_1_Y_018:25 xnor2_1_Y_018:26 731.76202
29 xnor2_1_Y_018:26 xnor2_1_Y_018:27 731.76202
30 xnor2_1_Y_018:27 xnor2_1_Y_018:28 731.76202
31 xnor2_1_Y_018:28 xnor2_1_Y_018:29 731.76202
32 xnor2_1_Y_018:29 xnor2_1_Y_018:30 731.76202
33 xnor2_1_Y_018:30 xnor2_1_Y_018:31 731.76202
34 xnor2_1_Y_018:31 xnor2_1_Y_018:32 731.76202
35 xnor2_1_Y_018:32 xnor2_1_Y_018:33 731.76202
36 xnor2_1_Y_018:33 xnor2_1_Y_018:34 731.76202
37 xnor2_1_Y_018:34 u3:A 0
*END
