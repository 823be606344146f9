// Written by abceff nets -seed 1
// Case net nand3_1_Y_022: nand3_1 Y driving a comb of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand3_1_Y_022"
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

*D_NET nand3_1_Y_022 40.9098858
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand3_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 nand3_1_Y_022:1 0.426144644
2 nand3_1_Y_022:2 0.852289288
3 nand3_1_Y_022:3 0.852289288
4 nand3_1_Y_022:4 0.852289288
5 nand3_1_Y_022:5 0.852289288
6 nand3_1_Y_022:6 0.852289288
7 nand3_1_Y_022:7 0.852289288
8 nand3_1_Y_022:8 0.852289288
9 nand3_1_Y_022:9 0.852289288
10 nand3_1_Y_022:10 0.852289288
11 nand3_1_Y_022:11 0.852289288
12 nand3_1_Y_022:12 0.852289288
13 nand3_1_Y_022:13 0.852289288
14 nand3_1_Y_022:14 0.852289288
15 nand3_1_Y_022:15 0.852289288
16 nand3_1_Y_022:16 0.852289288
17 nand3_1_Y_022:17 1.27843393
18 nand3_1_Y_022:18 0.852289288
19 nand3_1_Y_022:19 0.852289288
20 nand3_1_Y_022:20 0.852289288
21 nand3_1_Y_022:21 0.852289288
22 nand3_1_Y_022:22 0.852289288
23 nand3_1_Y_022:23 0.852289288
24 nand3_1_Y_022:24 0.852289288
25 nand3_1_Y_022:25 0.426144644
26 nand3_1_Y_022:26 0.852289288
27 nand3_1_Y_022:27 0.852289288
28 nand3_1_Y_022:28 0.852289288
29 nand3_1_Y_022:29 0.852289288
30 nand3_1_Y_022:30 0.852289288
31 nand3_1_Y_022:31 0.852289288
32 nand3_1_Y_022:32 0.852289288
33 nand3_1_Y_022:33 0.852289288
34 nand3_1_Y_022:34 0.852289288
35 nand3_1_Y_022:35 0.852289288
36 nand3_1_Y_022:36 0.852289288
37 nand3_1_Y_022:37 0.852289288
38 nand3_1_Y_022:38 0.852289288
39 nand3_1_Y_022:39 0.852289288
40 nand3_1_Y_022:40 0.852289288
41 nand3_1_Y_022:41 0.852289288
42 nand3_1_Y_022:42 0.852289288
43 nand3_1_Y_022:43 0.852289288
44 nand3_1_Y_022:44 0.852289288
45 nand3_1_Y_022:45 0.852289288
46 nand3_1_Y_022:46 0.852289288
47 nand3_1_Y_022:47 0.852289288
48 nand3_1_Y_022:48 0.852289288
49 nand3_1_Y_022:49 0.426144644
*RES
1 u0:Y nand3_1_Y_022:1 0
2 nand3_1_Y_022:1 nand3_1_Y_022:2 731.878532
3 nand3_1_Y_022:2 nand3_1_Y_022:3 731.878532
4 nand3_1_Y_022:3 nand3_1_Y_022:4 731.878532
5 nand3_1_Y_022:4 nand3_1_Y_022:5 731.878532
6 nand3_1_Y_022:5 nand3_1_Y_022:6 731.878532
7 nand3_1_Y_022:6 nand3_1_Y_022:7 731.878532
8 nand3_1_Y_022:7 nand3_1_Y_022:8 731.878532
9 nand3_1_Y_022:8 nand3_1_Y_022:9 731.878532
10 nand3_1_Y_022:9 nand3_1_Y_022:10 731.878532
11 nand3_1_Y_022:10 nand3_1_Y_022:11 731.878532
12 nand3_1_Y_022:11 nand3_1_Y_022:12 731.878532
13 nand3_1_Y_022:12 nand3_1_Y_022:13 731.878532
14 nand3_1_Y_022:13 nand3_1_Y_022:14 731.878532
15 nand3_1_Y_022:14 nand3_1_Y_022:15 731.878532
16 nand3_1_Y_022:15 nand3_1_Y_022:16 731.878532
17 nand3_1_Y_022:16 nand3_1_Y_022:17 731.878532
18 nand3_1_Y_022:17 nand3_1_Y_022:18 731.878532
19 nand3_1_Y_022:18 nand3_1_Y_022:19 731.878532
20 nand3_1_Y_022:19 nand3_1_Y_022:20 731.878532
21 nand3_1_Y_022:20 nand3_1_Y_022:21 731.878532
22 nand3_1_Y_022:21 nand3_1_Y_022:22 731.878532
23 nand3_1_Y_022:22 nand3_1_Y_022:23 731.878532
24 nand3_1_Y_022:23 nand3_1_Y_022:24 731.878532
25 nand3_1_Y_022:24 nand3_1_Y_022:25 731.878532
26 nand3_1_Y_022:25 u1:B 0
27 nand3_1_Y_022:17 nand3_1_Y_022:26 731.878532
28 nand3_1_Y_022:26 nand3_1_Y_022:27 731.878532
29 nand3_1_Y_022:27 nand3_1_Y_022:28 731.878532
30 nand3_1_Y_022:28 nand3_1_Y_022:29 731.878532
31 nand3_1_Y_022:29 nand3_1_Y_022:30 731.878532
32 nand3_1_Y_022:30 nand3_1_Y_022:31 731.878532
33 nand3_1_Y_022:31 nand3_1_Y_022:32 731.878532
34 nand3_1_Y_022:32 nand3_1_Y_022:33 731.878532
35 nand3_1_Y_022:33 nand3_1_Y_022:34 731.878532
36 nand3_1_Y_022:34 nand3_1_Y_022:35 731.878532
37 nand3_1_Y_022:35 nand3_1_Y_022:36 731.878532
38 nand3_1_Y_022:36 nand3_1_Y_022:37 731.878532
39 nand3_1_Y_022:37 nand3_1_Y_022:38 731.878532
40 nand3_1_Y_022:38 nand3_1_Y_022:39 731.878532
41 nand3_1_Y_022:39 nand3_1_Y_022:40 731.878532
42 nand3_1_Y_022:40 nand3_1_Y_022:41 731.878532
43 nand3_1_Y_022:41 nand3_1_Y_022:42 731.878532
44 nand3_1_Y_022:42 nand3_1_Y_022:43 731.878532
45 nand3_1_Y_022:43 nand3_1_Y_022:44 731.878532
46 nand3_1_Y_022:44 nand3_1_Y_022:45 731.878532
47 nand3_1_Y_022:45 nand3_1_Y_022:46 731.878532
48 nand3_1_Y_022:46 nand3_1_Y_022:47 731.878532
49 nand3_1_Y_022:47 nand3_1_Y_022:48 731.878532
50 nand3_1_Y_022:48 nand3_1_Y_022:49 731.878532
51 nand3_1_Y_022:49 u2:A 0
*END
