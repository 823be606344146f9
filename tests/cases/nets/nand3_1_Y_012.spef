// Written by abceff nets -seed 1
// Case net nand3_1_Y_012: nand3_1 Y driving a chain of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand3_1_Y_012"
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

*D_NET nand3_1_Y_012 39.2911482
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand3_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 nand3_1_Y_012:1 0.436568313
2 nand3_1_Y_012:2 0.873136626
3 nand3_1_Y_012:3 0.873136626
4 nand3_1_Y_012:4 0.873136626
5 nand3_1_Y_012:5 0.873136626
6 nand3_1_Y_012:6 0.873136626
7 nand3_1_Y_012:7 0.873136626
8 nand3_1_Y_012:8 0.873136626
9 nand3_1_Y_012:9 0.873136626
10 nand3_1_Y_012:10 0.873136626
11 nand3_1_Y_012:11 0.873136626
12 nand3_1_Y_012:12 0.873136626
13 nand3_1_Y_012:13 0.873136626
14 nand3_1_Y_012:14 0.873136626
15 nand3_1_Y_012:15 0.873136626
16 nand3_1_Y_012:16 0.873136626
17 nand3_1_Y_012:17 0.873136626
18 nand3_1_Y_012:18 0.873136626
19 nand3_1_Y_012:19 0.873136626
20 nand3_1_Y_012:20 0.873136626
21 nand3_1_Y_012:21 0.873136626
22 nand3_1_Y_012:22 0.873136626
23 nand3_1_Y_012:23 0.873136626
24 nand3_1_Y_012:24 0.873136626
25 nand3_1_Y_012:25 0.873136626
26 nand3_1_Y_012:26 0.873136626
27 nand3_1_Y_012:27 0.873136626
28 nand3_1_Y_012:28 0.873136626
29 nand3_1_Y_012:29 0.873136626
30 nand3_1_Y_012:30 0.873136626
31 nand3_1_Y_012:31 0.873136626
32 nand3_1_Y_012:32 0.873136626
33 nand3_1_Y_012:33 0.873136626
34 nand3_1_Y_012:34 0.873136626
35 nand3_1_Y_012:35 0.873136626
36 nand3_1_Y_012:36 0.873136626
37 nand3_1_Y_012:37 0.873136626
38 nand3_1_Y_012:38 0.873136626
39 nand3_1_Y_012:39 0.873136626
40 nand3_1_Y_012:40 0.873136626
41 nand3_1_Y_012:41 0.873136626
42 nand3_1_Y_012:42 0.873136626
43 nand3_1_Y_012:43 0.873136626
44 nand3_1_Y_012:44 0.873136626
45 nand3_1_Y_012:45 0.873136626
46 nand3_1_Y_012:46 0.436568313
*RES
1 u0:Y nand3_1_Y_012:1 0
2 nand3_1_Y_012:1 nand3_1_Y_012:2 749.780574
3 nand3_1_Y_012:2 nand3_1_Y_012:3 749.780574
4 nand3_1_Y_012:3 nand3_1_Y_012:4 749.780574
5 nand3_1_Y_012:4 nand3_1_Y_012:5 749.780574
6 nand3_1_Y_012:5 nand3_1_Y_012:6 749.780574
7 nand3_1_Y_012:6 nand3_1_Y_012:7 749.780574
8 nand3_1_Y_012:7 nand3_1_Y_012:8 749.780574
9 nand3_1_Y_012:8 nand3_1_Y_012:9 749.780574
10 nand3_1_Y_012:9 nand3_1_Y_012:10 749.780574
11 nand3_1_Y_012:10 nand3_1_Y_012:11 749.780574
12 nand3_1_Y_012:11 nand3_1_Y_012:12 749.780574
13 nand3_1_Y_012:12 nand3_1_Y_012:13 749.780574
14 nand3_1_Y_012:13 nand3_1_Y_012:14 749.780574
15 nand3_1_Y_012:14 nand3_1_Y_012:15 749.780574
16 nand3_1_Y_012:15 nand3_1_Y_012:16 749.780574
17 nand3_1_Y_012:16 nand3_1_Y_012:17 749.780574
18 nand3_1_Y_012:17 nand3_1_Y_012:18 749.780574
19 nand3_1_Y_012:18 nand3_1_Y_012:19 749.780574
20 nand3_1_Y_012:19 nand3_1_Y_012:20 749.780574
21 nand3_1_Y_012:20 nand3_1_Y_012:21 749.780574
22 nand3_1_Y_012:21 nand3_1_Y_012:22 749.780574
23 nand3_1_Y_012:22 nand3_1_Y_012:23 749.780574
24 nand3_1_Y_012:23 nand3_1_Y_012:24 749.780574
25 nand3_1_Y_012:24 nand3_1_Y_012:25 749.780574
26 nand3_1_Y_012:25 nand3_1_Y_012:26 749.780574
27 nand3_1_Y_012:26 nand3_1_Y_012:27 749.780574
28 nand3_1_Y_012:27 nand3_1_Y_012:28 749.780574
29 nand3_1_Y_012:28 nand3_1_Y_012:29 749.780574
30 nand3_1_Y_012:29 nand3_1_Y_012:30 749.780574
31 nand3_1_Y_012:30 nand3_1_Y_012:31 749.780574
32 nand3_1_Y_012:31 nand3_1_Y_012:32 749.780574
33 nand3_1_Y_012:32 nand3_1_Y_012:33 749.780574
34 nand3_1_Y_012:33 nand3_1_Y_012:34 749.780574
35 nand3_1_Y_012:34 nand3_1_Y_012:35 749.780574
36 nand3_1_Y_012:35 nand3_1_Y_012:36 749.780574
37 nand3_1_Y_012:36 nand3_1_Y_012:37 749.780574
38 nand3_1_Y_012:37 nand3_1_Y_012:38 749.780574
39 nand3_1_Y_012:38 nand3_1_Y_012:39 749.780574
40 nand3_1_Y_012:39 nand3_1_Y_012:40 749.780574
41 nand3_1_Y_012:40 nand3_1_Y_012:41 749.780574
42 nand3_1_Y_012:41 nand3_1_Y_012:42 749.780574
43 nand3_1_Y_012:42 nand3_1_Y_012:43 749.780574
44 nand3_1_Y_012:43 nand3_1_Y_012:44 749.780574
45 nand3_1_Y_012:44 nand3_1_Y_012:45 749.780574
46 nand3_1_Y_012:45 nand3_1_Y_012:46 749.780574
47 nand3_1_Y_012:46 u1:B 0
*END
