// Written by abceff nets -seed 1
// Case net nand3_1_Y_004: nand3_1 Y driving a chain of fanout 1 in met2
*SPEF "IEEE 1481-1998"
*DESIGN "nand3_1_Y_004"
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

*D_NET nand3_1_Y_004 38.5406931
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand3_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 nand3_1_Y_004:1 0.385406931
2 nand3_1_Y_004:2 0.770813863
3 nand3_1_Y_004:3 0.770813863
4 nand3_1_Y_004:4 0.770813863
5 nand3_1_Y_004:5 0.770813863
6 nand3_1_Y_004:6 0.770813863
7 nand3_1_Y_004:7 0.770813863
8 nand3_1_Y_004:8 0.770813863
9 nand3_1_Y_004:9 0.770813863
10 nand3_1_Y_004:10 0.770813863
11 nand3_1_Y_004:11 0.770813863
12 nand3_1_Y_004:12 0.770813863
13 nand3_1_Y_004:13 0.770813863
14 nand3_1_Y_004:14 0.770813863
15 nand3_1_Y_004:15 0.770813863
16 nand3_1_Y_004:16 0.770813863
17 nand3_1_Y_004:17 0.770813863
18 nand3_1_Y_004:18 0.770813863
19 nand3_1_Y_004:19 0.770813863
20 nand3_1_Y_004:20 0.770813863
21 nand3_1_Y_004:21 0.770813863
22 nand3_1_Y_004:22 0.770813863
23 nand3_1_Y_004:23 0.770813863
24 nand3_1_Y_004:24 0.770813863
25 nand3_1_Y_004:25 0.770813863
26 nand3_1_Y_004:26 0.770813863
27 nand3_1_Y_004:27 0.770813863
28 nand3_1_Y_004:28 0.770813863
29 nand3_1_Y_004:29 0.770813863
30 nand3_1_Y_004:30 0.770813863
31 nand3_1_Y_004:31 0.770813863
32 nand3_1_Y_004:32 0.770813863
33 nand3_1_Y_004:33 0.770813863
34 nand3_1_Y_004:34 0.770813863
35 nand3_1_Y_004:35 0.770813863
36 nand3_1_Y_004:36 0.770813863
37 nand3_1_Y_004:37 0.770813863
38 nand3_1_Y_004:38 0.770813863
39 nand3_1_Y_004:39 0.770813863
40 nand3_1_Y_004:40 0.770813863
41 nand3_1_Y_004:41 0.770813863
42 nand3_1_Y_004:42 0.770813863
43 nand3_1_Y_004:43 0.770813863
44 nand3_1_Y_004:44 0.770813863
45 nand3_1_Y_004:45 0.770813863
46 nand3_1_Y_004:46 0.770813863
47 nand3_1_Y_004:47 0.770813863
48 nand3_1_Y_004:48 0.770813863
49 nand3_1_Y_004:49 0.770813863
50 nand3_1_Y_004:50 0.770813863
51 nand3_1_Y_004:51 0.385406931
*RES
1 u0:Y nand3_1_Y_004:1 0
2 nand3_1_Y_004:1 nand3_1_Y_004:2 8.83588846
3 nand3_1_Y_004:2 nand3_1_Y_004:3 8.83588846
4 nand3_1_Y_004:3 nand3_1_Y_004:4 8.83588846
5 nand3_1_Y_004:4 nand3_1_Y_004:5 8.83588846
6 nand3_1_Y_004:5 nand3_1_Y_004:6 8.83588846
7 nand3_1_Y_004:6 nand3_1_Y_004:7 8.83588846
8 nand3_1_Y_004:7 nand3_1_Y_004:8 8.83588846
9 nand3_1_Y_004:8 nand3_1_Y_004:9 8.83588846
10 nand3_1_Y_004:9 nand3_1_Y_004:10 8.83588846
11 nand3_1_Y_004:10 nand3_1_Y_004:11 8.83588846
12 nand3_1_Y_004:11 nand3_1_Y_004:12 8.83588846
13 nand3_1_Y_004:12 nand3_1_Y_004:13 8.83588846
14 nand3_1_Y_004:13 nand3_1_Y_004:14 8.83588846
15 nand3_1_Y_004:14 nand3_1_Y_004:15 8.83588846
16 nand3_1_Y_004:15 nand3_1_Y_004:16 8.83588846
17 nand3_1_Y_004:16 nand3_1_Y_004:17 8.83588846
18 nand3_1_Y_004:17 nand3_1_Y_004:18 8.83588846
19 nand3_1_Y_004:18 nand3_1_Y_004:19 8.83588846
20 nand3_1_Y_004:19 nand3_1_Y_004:20 8.83588846
21 nand3_1_Y_004:20 nand3_1_Y_004:21 8.83588846
22 nand3_1_Y_004:21 nand3_1_Y_004:22 8.83588846
23 nand3_1_Y_004:22 nand3_1_Y_004:23 8.83588846
24 nand3_1_Y_004:23 nand3_1_Y_004:24 8.83588846
25 nand3_1_Y_004:24 nand3_1_Y_004:25 8.83588846
26 nand3_1_Y_004:25 nand3_1_Y_004:26 8.83588846
27 nand3_1_Y_004:26 nand3_1_Y_004:27 8.83588846
28 nand3_1_Y_004:27 nand3_1_Y_004:28 8.83588846
29 nand3_1_Y_004:28 nand3_1_Y_004:29 8.83588846
30 nand3_1_Y_004:29 nand3_1_Y_004:30 8.83588846
31 nand3_1_Y_004:30 nand3_1_Y_004:31 8.83588846
32 nand3_1_Y_004:31 nand3_1_Y_004:32 8.83588846
33 nand3_1_Y_004:32 nand3_1_Y_004:33 8.83588846
34 nand3_1_Y_004:33 nand3_1_Y_004:34 8.83588846
35 nand3_1_Y_004:34 nand3_1_Y_004:35 8.83588846
36 nand3_1_Y_004:35 nand3_1_Y_004:36 8.83588846
37 nand3_1_Y_004:36 nand3_1_Y_004:37 8.83588846
38 nand3_1_Y_004:37 nand3_1_Y_004:38 8.83588846
39 nand3_1_Y_004:38 nand3_1_Y_004:39 8.83588846
40 nand3_1_Y_004:39 nand3_1_Y_004:40 8.83588846
41 nand3_1_Y_004:40 nand3_1_Y_004:41 8.83588846
42 nand3_1_Y_004:41 nand3_1_Y_004:42 8.83588846
43 nand3_1_Y_004:42 nand3_1_Y_004:43 8.83588846
44 nand3_1_Y_004:43 nand3_1_Y_004:44 8.83588846
45 nand3_1_Y_004:44 nand3_1_Y_004:45 8.83588846
46 nand3_1_Y_004:45 nand3_1_Y_004:46 8.83588846
47 nand3_1_Y_004:46 nand3_1_Y_004:47 8.83588846
48 nand3_1_Y_004:47 nand3_1_Y_004:48 8.83588846
49 nand3_1_Y_004:48 nand3_1_Y_004:49 8.83588846
50 nand3_1_Y_004:49 nand3_1_Y_004:50 8.83588846
51 nand3_1_Y_004:50 nand3_1_Y_004:51 8.83588846
52 nand3_1_Y_004:51 u1:A 0
*END
