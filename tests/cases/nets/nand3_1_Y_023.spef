// Written by abceff nets -seed 1
// Case net nand3_1_Y_023: nand3_1 Y driving a htree of fanout 2 in li1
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

*D_NET nand3_1_Y_023 52.1085074
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand3_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 nand3_1_Y_023:1 0.434237562
2 nand3_1_Y_023:2 0.868475124
3 nand3_1_Y_023:3 0.868475124
4 nand3_1_Y_023:4 0.868475124
5 nand3_1_Y_023:5 0.868475124
6 nand3_1_Y_023:6 0.868475124
7 nand3_1_Y_023:7 0.868475124
8 nand3_1_Y_023:8 0.868475124
9 nand3_1_Y_023:9 0.868475124
10 nand3_1_Y_023:10 0.868475124
11 nand3_1_Y_023:11 0.868475124
12 nand3_1_Y_023:12 0.868475124
13 nand3_1_Y_023:13 0.868475124
14 nand3_1_Y_023:14 0.868475124
15 nand3_1_Y_023:15 0.868475124
16 nand3_1_Y_023:16 0.868475124
17 nand3_1_Y_023:17 0.868475124
18 nand3_1_Y_023:18 0.868475124
19 nand3_1_Y_023:19 0.868475124
20 nand3_1_Y_023:20 0.868475124
21 nand3_1_Y_023:21 0.868475124
22 nand3_1_Y_023:22 0.868475124
23 nand3_1_Y_023:23 0.868475124
24 nand3_1_Y_023:24 0.868475124
25 nand3_1_Y_023:25 0.868475124
26 nand3_1_Y_023:26 0.868475124
27 nand3_1_Y_023:27 0.868475124
28 nand3_1_Y_023:28 0.868475124
29 nand3_1_Y_023:29 0.868475124
30 nand3_1_Y_023:30 0.868475124
31 nand3_1_Y_023:31 1.30271269
32 nand3_1_Y_023:32 0.868475124
33 nand3_1_Y_023:33 0.868475124
34 nand3_1_Y_023:34 0.868475124
35 nand3_1_Y_023:35 0.868475124
36 nand3_1_Y_023:36 0.868475124
37 nand3_1_Y_023:37 0.868475124
38 nand3_1_Y_023:38 0.868475124
39 nand3_1_Y_023:39 0.868475124
40 nand3_1_Y_023:40 0.868475124
41 nand3_1_Y_023:41 0.868475124
42 nand3_1_Y_023:42 0.868475124
43 nand3_1_Y_023:43 0.868475124
44 nand3_1_Y_023:44 0.868475124
45 nand3_1_Y_023:45 0.868475124
46 nand3_1_Y_023:46 0.434237562
47 nand3_1_Y_023:47 0.868475124
48 nand3_1_Y_023:48 0.868475124
49 nand3_1_Y_023:49 0.868475124
50 nand3_1_Y_023:50 0.868475124
51 nand3_1_Y_023:51 0.868475124
52 nand3_1_Y_023:52 0.868475124
53 nand3_1_Y_023:53 0.868475124
54 nand3_1_Y_023:54 0.868475124
55 nand3_1_Y_023:55 0.868475124
56 nand3_1_Y_023:56 0.868475124
57 nand3_1_Y_023:57 0.868475124
58 nand3_1_Y_023:58 0.868475124
59 nand3_1_Y_023:59 0.868475124
60 nand3_1_Y_023:60 0.868475124
61 nand3_1_Y_023:61 0.434237562
*RES
1 u0:Y nand3_1_Y_023:1 0
2 nand3_1_Y_023:1 nand3_1_Y_023:2 745.777645
3 nand3_1_Y_023:2 nand3_1_Y_023:3 745.777645
4 nand3_1_Y_023:3 nand3_1_Y_023:4 745.777645
5 nand3_1_Y_023:4 nand3_1_Y_023:5 745.777645
6 nand3_1_Y_023:5 nand3_1_Y_023:6 745.777645
7 nand3_1_Y_023:6 nand3_1_Y_023:7 745.777645
8 nand3_1_Y_023:7 nand3_1_Y_023:8 745.777645
9 nand3_1_Y_023:8 nand3_1_Y_023:9 745.777645
10 nand3_1_Y_023:9 nand3_1_Y_023:10 745.777645
11 nand3_1_Y_023:10 nand3_1_Y_023:11 745.777645
12 nand3_1_Y_023:11 nand3_1_Y_023:12 745.777645
13 nand3_1_Y_023:12 nand3_1_Y_023:13 745.777645
14 nand3_1_Y_023:13 nand3_1_Y_023:14 745.777645
15 nand3_1_Y_023:14 nand3_1_Y_023:15 745.777645
16 nand3_1_Y_023:15 nand3_1_Y_023:16 745.777645
17 nand3_1_Y_023:16 nand3_1_Y_023:17 745.777645
18 nand3_1_Y_023:17 nand3_1_Y_023:18 745.777645
19 nand3_1_Y_023:18 nand3_1_Y_023:19 745.777645
20 nand3_1_Y_023:19 nand3_1_Y_023:20 745.777645
21 nand3_1_Y_023:20 nand3_1_Y_023:21 745.777645
22 nand3_1_Y_023:21 nand3_1_Y_023:22 745.777645
23 nand3_1_Y_023:22 nand3_1_Y_023:23 745.777645
24 nand3_1_Y_023:23 nand3_1_Y_023:24 745.777645
25 nand3_1_Y_023:24 nand3_1_Y_023:25 745.777645
26 nand3_1_Y_023:25 nand3_1_Y_023:26 745.777645
27 nand3_1_Y_023:26 nand3_1_Y_023:27 745.777645
28 nand3_1_Y_023:27 nand3_1_Y_023:28 745.777645
29 nand3_1_Y_023:28 nand3_1_Y_023:29 745.777645
30 nand3_1_Y_023:29 nand3_1_Y_023:30 745.777645
31 nand3_1_Y_023:30 nand3_1_Y_023:31 745.777645
32 nand3_1_Y_023:31 nand3_1_Y_023:32 745.777645
33 nand3_1_Y_023:32 nand3_1_Y_023:33 745.777645
34 nand3_1_Y_023:33 nand3_1_Y_023:34 745.777645
35 nand3_1_Y_023:34 nand3_1_Y_023:35 745.777645
36 nand3_1_Y_023:35 nand3_1_Y_023:36 745.777645
37 nand3_1_Y_023:36 nand3_1_Y_023:37 745.777645
38 nand3_1_Y_023:37 nand3_1_Y_023:38 745.777645
39 nand3_1_Y_023:38 nand3_1_Y_023:39 745.777645
40 nand3_1_Y_023:39 nand3_1_Y_023:40 745.777645
41 nand3_1_Y_023:40 nand3_1_Y_023:41 745.777645
42 nand3_1_Y_023:41 nand3_1_Y_023:42 745.777645
43 nand3_1_Y_023:42 nand3_1_Y_023:43 745.777645
44 nand3_1_Y_023:43 nand3_1_Y_023:44 745.777645
45 nand3_1_Y_023:44 nand3_1_Y_023:45 745.777645
46 nand3_1_Y_023:45 nand3_1_Y_023:46 745.777645
47 nand3_1_Y_023:46 u1:B 0
48 nand3_1_Y_023:31 nand3_1_Y_023:47 745.777645
49 nand3_1_Y_023:47 nand3_1_Y_023:48 745.777645
50 nand3_1_Y_023:48 nand3_1_Y_023:49 745.777645
51 nand3_1_Y_023:49 nand3_1_Y_023:50 745.777645
52 nand3_1_Y_023:50 nand3_1_Y_023:51 745.777645
53 nand3_1_Y_023:51 nand3_1_Y_023:52 745.777645
54 nand3_1_Y_023:52 nand3_1_Y_023:53 745.777645
55 nand3_1_Y_023:53 nand3_1_Y_023:54 745.777645
56 nand3_1_Y_023:54 nand3_1_Y_023:55 745.777645
57 nand3_1_Y_023:55 nand3_1_Y_023:56 745.777645
58 nand3_1_Y_023:56 nand3_1_Y_023:57 745.777645
59 nand3_1_Y_023:57 nand3_1_Y_023:58 745.777645
60 nand3_1_Y_023:58 nand3_1_Y_023:59 745.777645
61 nand3_1_Y_023:59 nand3_1_Y_023:60 745.777645
62 nand3_1_Y_023:60 nand3_1_Y_023:61 745.777645
63 nand3_1_Y_023:61 u2:A 0
*END
