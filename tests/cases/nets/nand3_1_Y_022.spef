// Written by abceff nets -seed 1
// Case net nand3_1_Y_022: nand3_1 Y driving a comb of fanout 1 in li1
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

*D_NET nand3_1_Y_022 56.1272798
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand3_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 nand3_1_Y_022:1 0.431748306
2 nand3_1_Y_022:2 0.863496613
3 nand3_1_Y_022:3 0.863496613
4 nand3_1_Y_022:4 0.863496613
5 nand3_1_Y_022:5 0.863496613
6 nand3_1_Y_022:6 0.863496613
7 nand3_1_Y_022:7 0.863496613
8 nand3_1_Y_022:8 0.863496613
9 nand3_1_Y_022:9 0.863496613
10 nand3_1_Y_022:10 0.863496613
11 nand3_1_Y_022:11 0.863496613
12 nand3_1_Y_022:12 0.863496613
13 nand3_1_Y_022:13 0.863496613
14 nand3_1_Y_022:14 0.863496613
15 nand3_1_Y_022:15 0.863496613
16 nand3_1_Y_022:16 0.863496613
17 nand3_1_Y_022:17 0.863496613
18 nand3_1_Y_022:18 0.863496613
19 nand3_1_Y_022:19 0.863496613
20 nand3_1_Y_022:20 0.863496613
21 nand3_1_Y_022:21 0.863496613
22 nand3_1_Y_022:22 0.863496613
23 nand3_1_Y_022:23 0.863496613
24 nand3_1_Y_022:24 0.863496613
25 nand3_1_Y_022:25 0.863496613
26 nand3_1_Y_022:26 0.863496613
27 nand3_1_Y_022:27 0.863496613
28 nand3_1_Y_022:28 0.863496613
29 nand3_1_Y_022:29 0.863496613
30 nand3_1_Y_022:30 0.863496613
31 nand3_1_Y_022:31 0.863496613
32 nand3_1_Y_022:32 0.863496613
33 nand3_1_Y_022:33 0.863496613
34 nand3_1_Y_022:34 0.863496613
35 nand3_1_Y_022:35 0.863496613
36 nand3_1_Y_022:36 0.863496613
37 nand3_1_Y_022:37 0.863496613
38 nand3_1_Y_022:38 0.863496613
39 nand3_1_Y_022:39 0.863496613
40 nand3_1_Y_022:40 0.863496613
41 nand3_1_Y_022:41 0.863496613
42 nand3_1_Y_022:42 0.863496613
43 nand3_1_Y_022:43 0.863496613
44 nand3_1_Y_022:44 0.863496613
45 nand3_1_Y_022:45 0.863496613
46 nand3_1_Y_022:46 0.863496613
47 nand3_1_Y_022:47 0.863496613
48 nand3_1_Y_022:48 0.863496613
49 nand3_1_Y_022:49 0.863496613
50 nand3_1_Y_022:50 0.863496613
51 nand3_1_Y_022:51 0.863496613
52 nand3_1_Y_022:52 0.863496613
53 nand3_1_Y_022:53 0.863496613
54 nand3_1_Y_022:54 0.863496613
55 nand3_1_Y_022:55 0.863496613
56 nand3_1_Y_022:56 0.863496613
57 nand3_1_Y_022:57 0.863496613
58 nand3_1_Y_022:58 0.863496613
59 nand3_1_Y_022:59 0.863496613
60 nand3_1_Y_022:60 0.863496613
61 nand3_1_Y_022:61 0.863496613
62 nand3_1_Y_022:62 0.863496613
63 nand3_1_Y_022:63 0.863496613
64 nand3_1_Y_022:64 0.863496613
65 nand3_1_Y_022:65 0.863496613
66 nand3_1_Y_022:66 0.431748306
*RES
1 u0:Y nand3_1_Y_022:1 0
2 nand3_1_Y_022:1 nand3_1_Y_022:2 741.502494
3 nand3_1_Y_022:2 nand3_1_Y_022:3 741.502494
4 nand3_1_Y_022:3 nand3_1_Y_022:4 741.502494
5 nand3_1_Y_022:4 nand3_1_Y_022:5 741.502494
6 nand3_1_Y_022:5 nand3_1_Y_022:6 741.502494
7 nand3_1_Y_022:6 nand3_1_Y_022:7 741.502494
8 nand3_1_Y_022:7 nand3_1_Y_022:8 741.502494
9 nand3_1_Y_022:8 nand3_1_Y_022:9 741.502494
10 nand3_1_Y_022:9 nand3_1_Y_022:10 741.502494
11 nand3_1_Y_022:10 nand3_1_Y_022:11 741.502494
12 nand3_1_Y_022:11 nand3_1_Y_022:12 741.502494
13 nand3_1_Y_022:12 nand3_1_Y_022:13 741.502494
14 nand3_1_Y_022:13 nand3_1_Y_022:14 741.502494
15 nand3_1_Y_022:14 nand3_1_Y_022:15 741.502494
16 nand3_1_Y_022:15 nand3_1_Y_022:16 741.502494
17 nand3_1_Y_022:16 nand3_1_Y_022:17 741.502494
18 nand3_1_Y_022:17 nand3_1_Y_022:18 741.502494
19 nand3_1_Y_022:18 nand3_1_Y_022:19 741.502494
20 nand3_1_Y_022:19 nand3_1_Y_022:20 741.502494
21 nand3_1_Y_022:20 nand3_1_Y_022:21 741.502494
22 nand3_1_Y_022:21 nand3_1_Y_022:22 741.502494
23 nand3_1_Y_022:22 nand3_1_Y_022:23 741.502494
24 nand3_1_Y_022:23 nand3_1_Y_022:24 741.502494
25 nand3_1_Y_022:24 nand3_1_Y_022:25 741.502494
26 nand3_1_Y_022:25 nand3_1_Y_022:26 741.502494
27 nand3_1_Y_022:26 nand3_1_Y_022:27 741.502494
28 nand3_1_Y_022:27 nand3_1_Y_022:28 741.502494
29 nand3_1_Y_022:28 nand3_1_Y_022:29 741.502494
30 nand3_1_Y_022:29 nand3_1_Y_022:30 741.502494
31 nand3_1_Y_022:30 nand3_1_Y_022:31 741.502494
32 nand3_1_Y_022:31 nand3_1_Y_022:32 741.502494
33 nand3_1_Y_022:32 nand3_1_Y_022:33 741.502494
34 nand3_1_Y_022:33 nand3_1_Y_022:34 741.502494
35 nand3_1_Y_022:34 nand3_1_Y_022:35 741.502494
36 nand3_1_Y_022:35 nand3_1_Y_022:36 741.502494
37 nand3_1_Y_022:36 nand3_1_Y_022:37 741.502494
38 nand3_1_Y_022:37 nand3_1_Y_022:38 741.502494
39 nand3_1_Y_022:38 nand3_1_Y_022:39 741.502494
40 nand3_1_Y_022:39 nand3_1_Y_022:40 741.502494
41 nand3_1_Y_022:40 nand3_1_Y_022:41 741.502494
42 nand3_1_Y_022:41 nand3_1_Y_022:42 741.502494
43 nand3_1_Y_022:42 nand3_1_Y_022:43 741.502494
44 nand3_1_Y_022:43 nand3_1_Y_022:44 741.502494
45 nand3_1_Y_022:44 nand3_1_Y_022:45 741.502494
46 nand3_1_Y_022:45 nand3_1_Y_022:46 741.502494
47 nand3_1_Y_022:46 nand3_1_Y_022:47 741.502494
48 nand3_1_Y_022:47 nand3_1_Y_022:48 741.502494
49 nand3_1_Y_022:48 nand3_1_Y_022:49 741.502494
50 nand3_1_Y_022:49 nand3_1_Y_022:50 741.502494
51 nand3_1_Y_022:50 nand3_1_Y_022:51 741.502494
52 nand3_1_Y_022:51 nand3_1_Y_022:52 741.502494
53 nand3_1_Y_022:52 nand3_1_Y_022:53 741.502494
54 nand3_1_Y_022:53 nand3_1_Y_022:54 741.502494
55 nand3_1_Y_022:54 nand3_1_Y_022:55 741.502494
56 nand3_1_Y_022:55 nand3_1_Y_022:56 741.502494
57 nand3_1_Y_022:56 nand3_1_Y_022:57 741.502494
58 nand3_1_Y_022:57 nand3_1_Y_022:58 741.502494
59 nand3_1_Y_022:58 nand3_1_Y_022:59 741.502494
60 nand3_1_Y_022:59 nand3_1_Y_022:60 741.502494
61 nand3_1_Y_022:60 nand3_1_Y_022:61 741.502494
62 nand3_1_Y_022:61 nand3_1_Y_022:62 741.502494
63 nand3_1_Y_022:62 nand3_1_Y_022:63 741.502494
64 nand3_1_Y_022:63 nand3_1_Y_022:64 741.502494
65 nand3_1_Y_022:64 nand3_1_Y_022:65 741.502494
66 nand3_1_Y_022:65 nand3_1_Y_022:66 741.502494
67 nand3_1_Y_022:66 u1:B 0
*END
