// Written by abceff nets -seed 1
// Case net nand3_1_Y_019: nand3_1 Y driving a htree of fanout 8 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand3_1_Y_019"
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

*D_NET nand3_1_Y_019 33.459717
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand3_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*I u3:B I *D sky130_fd_sc_hd__xnor2_1
*I u4:A I *D sky130_fd_sc_hd__nand2_1
*I u5:B I *D sky130_fd_sc_hd__xnor2_1
*I u6:A I *D sky130_fd_sc_hd__nand2_1
*I u7:B I *D sky130_fd_sc_hd__xnor2_1
*I u8:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 nand3_1_Y_019:1 0.398329964
2 nand3_1_Y_019:2 0.796659929
3 nand3_1_Y_019:3 0.796659929
4 nand3_1_Y_019:4 0.796659929
5 nand3_1_Y_019:5 0.796659929
6 nand3_1_Y_019:6 0.796659929
7 nand3_1_Y_019:7 0.796659929
8 nand3_1_Y_019:8 1.0954074
9 nand3_1_Y_019:9 0.697077438
10 nand3_1_Y_019:10 0.697077438
11 nand3_1_Y_019:11 0.697077438
12 nand3_1_Y_019:12 1.04561616
13 nand3_1_Y_019:13 0.697077438
14 nand3_1_Y_019:14 0.697077438
15 nand3_1_Y_019:15 0.697077438
16 nand3_1_Y_019:16 1.04561616
17 nand3_1_Y_019:17 0.697077438
18 nand3_1_Y_019:18 0.348538719
19 nand3_1_Y_019:19 0.697077438
20 nand3_1_Y_019:20 0.348538719
21 nand3_1_Y_019:21 0.697077438
22 nand3_1_Y_019:22 0.697077438
23 nand3_1_Y_019:23 0.697077438
24 nand3_1_Y_019:24 1.04561616
25 nand3_1_Y_019:25 0.697077438
26 nand3_1_Y_019:26 0.348538719
27 nand3_1_Y_019:27 0.697077438
28 nand3_1_Y_019:28 0.348538719
29 nand3_1_Y_019:29 0.697077438
30 nand3_1_Y_019:30 0.697077438
31 nand3_1_Y_019:31 0.697077438
32 nand3_1_Y_019:32 1.04561616
33 nand3_1_Y_019:33 0.697077438
34 nand3_1_Y_019:34 0.697077438
35 nand3_1_Y_019:35 0.697077438
36 nand3_1_Y_019:36 1.04561616
37 nand3_1_Y_019:37 0.697077438
38 nand3_1_Y_019:38 0.348538719
39 nand3_1_Y_019:39 0.697077438
40 nand3_1_Y_019:40 0.348538719
41 nand3_1_Y_019:41 0.697077438
42 nand3_1_Y_019:42 0.697077438
43 nand3_1_Y_019:43 0.697077438
44 nand3_1_Y_019:44 1.04561616
45 nand3_1_Y_019:45 0.697077438
46 nand3_1_Y_019:46 0.348538719
47 nand3_1_Y_019:47 0.697077438
48 nand3_1_Y_019:48 0.348538719
*RES
1 u0:Y nand3_1_Y_019:1 0
2 nand3_1_Y_019:1 nand3_1_Y_019:2 684.108444
3 nand3_1_Y_019:2 nand3_1_Y_019:3 684.108444
4 nand3_1_Y_019:3 nand3_1_Y_019:4 684.108444
5 nand3_1_Y_019:4 nand3_1_Y_019:5 684.108444
6 nand3_1_Y_019:5 nand3_1_Y_019:6 684.108444
7 nand3_1_Y_019:6 nand3_1_Y_019:7 684.108444
8 nand3_1_Y_019:7 nand3_1_Y_019:8 684.108444
9 nand3_1_Y_019:8 nand3_1_Y_019:9 598.594889
10 nand3_1_Y_019:9 nand3_1_Y_019:10 598.594889
11 nand3_1_Y_019:10 nand3_1_Y_019:11 598.594889
12 nand3_1_Y_019:11 nand3_1_Y_019:12 598.594889
13 nand3_1_Y_019:12 nand3_1_Y_019:13 598.594889
14 nand3_1_Y_019:13 nand3_1_Y_019:14 598.594889
15 nand3_1_Y_019:14 nand3_1_Y_019:15 598.594889
16 nand3_1_Y_019:15 nand3_1_Y_019:16 598.594889
17 nand3_1_Y_019:16 nand3_1_Y_019:17 598.594889
18 nand3_1_Y_019:17 nand3_1_Y_019:18 598.594889
19 nand3_1_Y_019:18 u1:B 0
20 nand3_1_Y_019:16 nand3_1_Y_019:19 598.594889
21 nand3_1_Y_019:19 nand3_1_Y_019:20 598.594889
22 nand3_1_Y_019:20 u2:B 0
23 nand3_1_Y_019:12 nand3_1_Y_019:21 598.594889
24 nand3_1_Y_019:21 nand3_1_Y_019:22 598.594889
25 nand3_1_Y_019:22 nand3_1_Y_019:23 598.594889
26 nand3_1_Y_019:23 nand3_1_Y_019:24 598.594889
27 nand3_1_Y_019:24 nand3_1_Y_019:25 598.594889
28 nand3_1_Y_019:25 nand3_1_Y_019:26 598.594889
29 nand3_1_Y_019:26 u3:B 0
30 nand3_1_Y_019:24 nand3_1_Y_019:27 598.594889
31 nand3_1_Y_019:27 nand3_1_Y_019:28 598.594889
32 nand3_1_Y_019:28 u4:A 0
33 nand3_1_Y_019:8 nand3_1_Y_019:29 598.594889
34 nand3_1_Y_019:29 nand3_1_Y_019:30 598.594889
35 nand3_1_Y_019:30 nand3_1_Y_019:31 598.594889
36 nand3_1_Y_019:31 nand3_1_Y_019:32 598.594889
37 nand3_1_Y_019:32 nand3_1_Y_019:33 598.594889
38 nand3_1_Y_019:33 nand3_1_Y_019:34 598.594889
39 nand3_1_Y_019:34 nand3_1_Y_019:35 598.594889
40 nand3_1_Y_019:35 nand3_1_Y_019:36 598.594889
41 nand3_1_Y_019:36 nand3_1_Y_019:37 598.594889
42 nand3_1_Y_019:37 nand3_1_Y_019:38 598.594889
43 nand3_1_Y_019:38 u5:B 0
44 nand3_1_Y_019:36 nand3_1_Y_019:39 598.594889
45 nand3_1_Y_019:39 nand3_1_Y_019:40 598.594889
46 nand3_1_Y_019:40 u6:A 0
47 nand3_1_Y_019:32 nand3_1_Y_019:41 598.594889
48 nand3_1_Y_019:41 nand3_1_Y_019:42 598.594889
49 nand3_1_Y_019:42 nand3_1_Y_019:43 598.594889
50 nand3_1_Y_019:43 nand3_1_Y_019:44 598.594889
51 nand3_1_Y_019:44 nand3_1_Y_019:45 598.594889
52 nand3_1_Y_019:45 nand3_1_Y_019:46 598.594889
53 nand3_1_Y_019:46 u7:B 0
54 nand3_1_Y_019:44 nand3_1_Y_019:47 598.594889
55 nand3_1_Y_019:47 nand3_1_Y_019:48 598.594889
56 nand3_1_Y_019:48 u8:B 0
*END
