// Written by abceff nets -seed 1
// Case net nand3_1_Y_011: nand3_1 Y driving a htree of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand3_1_Y_011"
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

*D_NET nand3_1_Y_011 29.8555079
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand3_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 nand3_1_Y_011:1 0.414659832
2 nand3_1_Y_011:2 0.829319664
3 nand3_1_Y_011:3 0.829319664
4 nand3_1_Y_011:4 0.829319664
5 nand3_1_Y_011:5 0.829319664
6 nand3_1_Y_011:6 0.829319664
7 nand3_1_Y_011:7 0.829319664
8 nand3_1_Y_011:8 0.829319664
9 nand3_1_Y_011:9 0.829319664
10 nand3_1_Y_011:10 0.829319664
11 nand3_1_Y_011:11 0.829319664
12 nand3_1_Y_011:12 0.829319664
13 nand3_1_Y_011:13 0.829319664
14 nand3_1_Y_011:14 0.829319664
15 nand3_1_Y_011:15 0.829319664
16 nand3_1_Y_011:16 0.829319664
17 nand3_1_Y_011:17 0.829319664
18 nand3_1_Y_011:18 0.829319664
19 nand3_1_Y_011:19 1.2439795
20 nand3_1_Y_011:20 0.829319664
21 nand3_1_Y_011:21 0.829319664
22 nand3_1_Y_011:22 0.829319664
23 nand3_1_Y_011:23 0.829319664
24 nand3_1_Y_011:24 0.829319664
25 nand3_1_Y_011:25 0.829319664
26 nand3_1_Y_011:26 0.829319664
27 nand3_1_Y_011:27 0.829319664
28 nand3_1_Y_011:28 0.414659832
29 nand3_1_Y_011:29 0.829319664
30 nand3_1_Y_011:30 0.829319664
31 nand3_1_Y_011:31 0.829319664
32 nand3_1_Y_011:32 0.829319664
33 nand3_1_Y_011:33 0.829319664
34 nand3_1_Y_011:34 0.829319664
35 nand3_1_Y_011:35 0.829319664
36 nand3_1_Y_011:36 0.829319664
37 nand3_1_Y_011:37 0.414659832
*RES
1 u0:Y nand3_1_Y_011:1 0
2 nand3_1_Y_011:1 nand3_1_Y_011:2 712.154038
3 nand3_1_Y_011:2 nand3_1_Y_011:3 712.154038
4 nand3_1_Y_011:3 nand3_1_Y_011:4 712.154038
5 nand3_1_Y_011:4 nand3_1_Y_011:5 712.154038
6 nand3_1_Y_011:5 nand3_1_Y_011:6 712.154038
7 nand3_1_Y_011:6 nand3_1_Y_011:7 712.154038
8 nand3_1_Y_011:7 nand3_1_Y_011:8 712.154038
9 nand3_1_Y_011:8 nand3_1_Y_011:9 712.154038
10 nand3_1_Y_011:9 nand3_1_Y_011:10 712.154038
11 nand3_1_Y_011:10 nand3_1_Y_011:11 712.154038
12 nand3_1_Y_011:11 nand3_1_Y_011:12 712.154038
13 nand3_1_Y_011:12 nand3_1_Y_011:13 712.154038
14 nand3_1_Y_011:13 nand3_1_Y_011:14 712.154038
15 nand3_1_Y_011:14 nand3_1_Y_011:15 712.154038
16 nand3_1_Y_011:15 nand3_1_Y_011:16 712.154038
17 nand3_1_Y_011:16 nand3_1_Y_011:17 712.154038
18 nand3_1_Y_011:17 nand3_1_Y_011:18 712.154038
19 nand3_1_Y_011:18 nand3_1_Y_011:19 712.154038
20 nand3_1_Y_011:19 nand3_1_Y_011:20 712.154038
21 nand3_1_Y_011:20 nand3_1_Y_011:21 712.154038
22 nand3_1_Y_011:21 nand3_1_Y_011:22 712.154038
23 nand3_1_Y_011:22 nand3_1_Y_011:23 712.154038
24 nand3_1_Y_011:23 nand3_1_Y_011:24 712.154038
25 nand3_1_Y_011:24 nand3_1_Y_011:25 712.154038
26 nand3_1_Y_011:25 nand3_1_Y_011:26 712.154038
27 nand3_1_Y_011:26 nand3_1_Y_011:27 712.154038
28 nand3_1_Y_011:27 nand3_1_Y_011:28 712.154038
29 nand3_1_Y_011:28 u1:A 0
30 nand3_1_Y_011:19 nand3_1_Y_011:29 712.154038
31 nand3_1_Y_011:29 nand3_1_Y_011:30 712.154038
32 nand3_1_Y_011:30 nand3_1_Y_011:31 712.154038
33 nand3_1_Y_011:31 nand3_1_Y_011:32 712.154038
34 nand3_1_Y_011:32 nand3_1_Y_011:33 712.154038
35 nand3_1_Y_011:33 nand3_1_Y_011:34 712.154038
36 nand3_1_Y_011:34 nand3_1_Y_011:35 712.154038
37 nand3_1_Y_011:35 nand3_1_Y_011:36 712.154038
38 nand3_1_Y_011:36 nand3_1_Y_011:37 712.154038
39 nand3_1_Y_011:37 u2:B 0
*END
