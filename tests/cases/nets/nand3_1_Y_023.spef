// Written by abceff nets -seed 1
// Case net nand3_1_Y_023: nand3_1 Y driving a chain of fanout 4 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand3_1_Y_023"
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

*D_NET nand3_1_Y_023 43.1321085
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand3_1
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:B I *D sky130_fd_sc_hd__nand2_1
*I u3:A I *D sky130_fd_sc_hd__xnor2_1
*I u4:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 nand3_1_Y_023:1 0.414731813
2 nand3_1_Y_023:2 0.829463626
3 nand3_1_Y_023:3 0.829463626
4 nand3_1_Y_023:4 0.829463626
5 nand3_1_Y_023:5 0.829463626
6 nand3_1_Y_023:6 0.829463626
7 nand3_1_Y_023:7 0.829463626
8 nand3_1_Y_023:8 0.829463626
9 nand3_1_Y_023:9 0.829463626
10 nand3_1_Y_023:10 0.829463626
11 nand3_1_Y_023:11 0.829463626
12 nand3_1_Y_023:12 0.829463626
13 nand3_1_Y_023:13 0.829463626
14 nand3_1_Y_023:14 0.829463626
15 nand3_1_Y_023:15 0.829463626
16 nand3_1_Y_023:16 0.829463626
17 nand3_1_Y_023:17 0.829463626
18 nand3_1_Y_023:18 0.829463626
19 nand3_1_Y_023:19 0.829463626
20 nand3_1_Y_023:20 0.829463626
21 nand3_1_Y_023:21 0.829463626
22 nand3_1_Y_023:22 0.829463626
23 nand3_1_Y_023:23 0.829463626
24 nand3_1_Y_023:24 0.829463626
25 nand3_1_Y_023:25 0.829463626
26 nand3_1_Y_023:26 0.829463626
27 nand3_1_Y_023:27 0.829463626
28 nand3_1_Y_023:28 0.829463626
29 nand3_1_Y_023:29 0.829463626
30 nand3_1_Y_023:30 0.829463626
31 nand3_1_Y_023:31 0.829463626
32 nand3_1_Y_023:32 0.829463626
33 nand3_1_Y_023:33 0.829463626
34 nand3_1_Y_023:34 0.829463626
35 nand3_1_Y_023:35 0.829463626
36 nand3_1_Y_023:36 0.829463626
37 nand3_1_Y_023:37 0.829463626
38 nand3_1_Y_023:38 0.829463626
39 nand3_1_Y_023:39 0.829463626
40 nand3_1_Y_023:40 0.829463626
41 nand3_1_Y_023:41 0.829463626
42 nand3_1_Y_023:42 0.829463626
43 nand3_1_Y_023:43 0.829463626
44 nand3_1_Y_023:44 0.829463626
45 nand3_1_Y_023:45 0.829463626
46 nand3_1_Y_023:46 0.829463626
47 nand3_1_Y_023:47 0.829463626
48 nand3_1_Y_023:48 0.829463626
49 nand3_1_Y_023:49 0.829463626
50 nand3_1_Y_023:50 0.829463626
51 nand3_1_Y_023:51 0.829463626
52 nand3_1_Y_023:52 0.829463626
53 nand3_1_Y_023:53 0.414731813
*RES
1 u0:Y nand3_1_Y_023:1 0
2 nand3_1_Y_023:1 nand3_1_Y_023:2 712.277661
3 nand3_1_Y_023:2 nand3_1_Y_023:3 712.277661
4 nand3_1_Y_023:3 nand3_1_Y_023:4 712.277661
5 nand3_1_Y_023:4 nand3_1_Y_023:5 712.277661
6 nand3_1_Y_023:5 nand3_1_Y_023:6 712.277661
7 nand3_1_Y_023:6 nand3_1_Y_023:7 712.277661
8 nand3_1_Y_023:7 nand3_1_Y_023:8 712.277661
9 nand3_1_Y_023:8 nand3_1_Y_023:9 712.277661
10 nand3_1_Y_023:9 nand3_1_Y_023:10 712.277661
11 nand3_1_Y_023:10 nand3_1_Y_023:11 712.277661
12 nand3_1_Y_023:11 nand3_1_Y_023:12 712.277661
13 nand3_1_Y_023:12 nand3_1_Y_023:13 712.277661
14 nand3_1_Y_023:13 nand3_1_Y_023:14 712.277661
15 nand3_1_Y_023:14 u1:B 0
16 nand3_1_Y_023:14 nand3_1_Y_023:15 712.277661
17 nand3_1_Y_023:15 nand3_1_Y_023:16 712.277661
18 nand3_1_Y_023:16 nand3_1_Y_023:17 712.277661
19 nand3_1_Y_023:17 nand3_1_Y_023:18 712.277661
20 nand3_1_Y_023:18 nand3_1_Y_023:19 712.277661
21 nand3_1_Y_023:19 nand3_1_Y_023:20 712.277661
22 nand3_1_Y_023:20 nand3_1_Y_023:21 712.277661
23 nand3_1_Y_023:21 nand3_1_Y_023:22 712.277661
24 nand3_1_Y_023:22 nand3_1_Y_023:23 712.277661
25 nand3_1_Y_023:23 nand3_1_Y_023:24 712.277661
26 nand3_1_Y_023:24 nand3_1_Y_023:25 712.277661
27 nand3_1_Y_023:25 nand3_1_Y_023:26 712.277661
28 nand3_1_Y_023:26 nand3_1_Y_023:27 712.277661
29 nand3_1_Y_023:27 u2:B 0
30 nand3_1_Y_023:27 nand3_1_Y_023:28 712.277661
31 nand3_1_Y_023:28 nand3_1_Y_023:29 712.277661
32 nand3_1_Y_023:29 nand3_1_Y_023:30 712.277661
33 nand3_1_Y_023:30 nand3_1_Y_023:31 712.277661
34 nand3_1_Y_023:31 nand3_1_Y_023:32 712.277661
35 nand3_1_Y_023:32 nand3_1_Y_023:33 712.277661
36 nand3_1_Y_023:33 nand3_1_Y_023:34 712.277661
37 nand3_1_Y_023:34 nand3_1_Y_023:35 712.277661
38 nand3_1_Y_023:35 nand3_1_Y_023:36 712.277661
39 nand3_1_Y_023:36 nand3_1_Y_023:37 712.277661
40 nand3_1_Y_023:37 nand3_1_Y_023:38 712.277661
41 nand3_1_Y_023:38 nand3_1_Y_023:39 712.277661
42 nand3_1_Y_023:39 nand3_1_Y_023:40 712.277661
43 nand3_1_Y_023:40 u3:A 0
44 nand3_1_Y_023:40 nand3_1_Y_023:41 712.277661
45 nand3_1_Y_023:41 nand3_1_Y_023:42 712.277661
46 nand3_1_Y_023:42 nand3_1_Y_023:43 712.277661
47 nand3_1_Y_023:43 nand3_1_Y_023:44 712.277661
48 nand3_1_Y_023:44 nand3_1_Y_023:45 712.277661
49 nand3_1_Y_023:45 nand3_1_Y_023:46 712.277661
50 nand3_1_Y_023:46 nand3_1_Y_023:47 712.277661
51 nand3_1_Y_023:47 nand3_1_Y_023:48 712.277661
52 nand3_1_Y_023:48 nand3_1_Y_023:49 712.277661
53 nand3_1_Y_023:49 nand3_1_Y_023:50 712.277661
54 nand3_1_Y_023:50 nand3_1_Y_023:51 712.277661
55 nand3_1_Y_023:51 nand3_1_Y_023:52 712.277661
56 nand3_1_Y_023:52 nand3_1_Y_023:53 712.277661
57 nand3_1_Y_023:53 u4:B 0
*END
