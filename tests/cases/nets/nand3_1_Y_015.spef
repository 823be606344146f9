// Written by abceff nets -seed 1
// Case net nand3_1_Y_015: nand3_1 Y driving a htree of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand3_1_Y_015"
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

*D_NET nand3_1_Y_015 56.035605
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand3_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 nand3_1_Y_015:1 0.437778164
2 nand3_1_Y_015:2 0.875556328
3 nand3_1_Y_015:3 0.875556328
4 nand3_1_Y_015:4 0.875556328
5 nand3_1_Y_015:5 0.875556328
6 nand3_1_Y_015:6 0.875556328
7 nand3_1_Y_015:7 0.875556328
8 nand3_1_Y_015:8 0.875556328
9 nand3_1_Y_015:9 0.875556328
10 nand3_1_Y_015:10 0.875556328
11 nand3_1_Y_015:11 0.875556328
12 nand3_1_Y_015:12 0.875556328
13 nand3_1_Y_015:13 0.875556328
14 nand3_1_Y_015:14 0.875556328
15 nand3_1_Y_015:15 0.875556328
16 nand3_1_Y_015:16 0.875556328
17 nand3_1_Y_015:17 0.875556328
18 nand3_1_Y_015:18 0.875556328
19 nand3_1_Y_015:19 0.875556328
20 nand3_1_Y_015:20 0.875556328
21 nand3_1_Y_015:21 0.875556328
22 nand3_1_Y_015:22 0.875556328
23 nand3_1_Y_015:23 0.875556328
24 nand3_1_Y_015:24 0.875556328
25 nand3_1_Y_015:25 0.875556328
26 nand3_1_Y_015:26 0.875556328
27 nand3_1_Y_015:27 0.875556328
28 nand3_1_Y_015:28 0.875556328
29 nand3_1_Y_015:29 0.875556328
30 nand3_1_Y_015:30 0.875556328
31 nand3_1_Y_015:31 0.875556328
32 nand3_1_Y_015:32 0.875556328
33 nand3_1_Y_015:33 0.875556328
34 nand3_1_Y_015:34 0.875556328
35 nand3_1_Y_015:35 0.875556328
36 nand3_1_Y_015:36 0.875556328
37 nand3_1_Y_015:37 0.875556328
38 nand3_1_Y_015:38 0.875556328
39 nand3_1_Y_015:39 0.875556328
40 nand3_1_Y_015:40 0.875556328
41 nand3_1_Y_015:41 0.875556328
42 nand3_1_Y_015:42 0.875556328
43 nand3_1_Y_015:43 0.875556328
44 nand3_1_Y_015:44 0.875556328
45 nand3_1_Y_015:45 0.875556328
46 nand3_1_Y_015:46 0.875556328
47 nand3_1_Y_015:47 0.875556328
48 nand3_1_Y_015:48 0.875556328
49 nand3_1_Y_015:49 0.875556328
50 nand3_1_Y_015:50 0.875556328
51 nand3_1_Y_015:51 0.875556328
52 nand3_1_Y_015:52 0.875556328
53 nand3_1_Y_015:53 0.875556328
54 nand3_1_Y_015:54 0.875556328
55 nand3_1_Y_015:55 0.875556328
56 nand3_1_Y_015:56 0.875556328
57 nand3_1_Y_015:57 0.875556328
58 nand3_1_Y_015:58 0.875556328
59 nand3_1_Y_015:59 0.875556328
60 nand3_1_Y_015:60 0.875556328
61 nand3_1_Y_015:61 0.875556328
62 nand3_1_Y_015:62 0.875556328
63 nand3_1_Y_015:63 0.875556328
64 nand3_1_Y_015:64 0.875556328
65 nand3_1_Y_015:65 0.437778164
*RES
1 u0:Y nand3_1_Y_015:1 0
2 nand3_1_Y_015:1 nand3_1_Y_015:2 751.858423
3 nand3_1_Y_015:2 nand3_1_Y_015:3 751.858423
4 nand3_1_Y_015:3 nand3_1_Y_015:4 751.858423
5 nand3_1_Y_015:4 nand3_1_Y_015:5 751.858423
6 nand3_1_Y_015:5 nand3_1_Y_015:6 751.858423
7 nand3_1_Y_015:6 nand3_1_Y_015:7 751.858423
8 nand3_1_Y_015:7 nand3_1_Y_015:8 751.858423
9 nand3_1_Y_015:8 nand3_1_Y_015:9 751.858423
10 nand3_1_Y_015:9 nand3_1_Y_015:10 751.858423
11 nand3_1_Y_015:10 nand3_1_Y_015:11 751.858423
12 nand3_1_Y_015:11 nand3_1_Y_015:12 751.858423
13 nand3_1_Y_015:12 nand3_1_Y_015:13 751.858423
14 nand3_1_Y_015:13 nand3_1_Y_015:14 751.858423
15 nand3_1_Y_015:14 nand3_1_Y_015:15 751.858423
16 nand3_1_Y_015:15 nand3_1_Y_015:16 751.858423
17 nand3_1_Y_015:16 nand3_1_Y_015:17 751.858423
18 nand3_1_Y_015:17 nand3_1_Y_015:18 751.858423
19 nand3_1_Y_015:18 nand3_1_Y_015:19 751.858423
20 nand3_1_Y_015:19 nand3_1_Y_015:20 751.858423
21 nand3_1_Y_015:20 nand3_1_Y_015:21 751.858423
22 nand3_1_Y_015:21 nand3_1_Y_015:22 751.858423
23 nand3_1_Y_015:22 nand3_1_Y_015:23 751.858423
24 nand3_1_Y_015:23 nand3_1_Y_015:24 751.858423
25 nand3_1_Y_015:24 nand3_1_Y_015:25 751.858423
26 nand3_1_Y_015:25 nand3_1_Y_015:26 751.858423
27 nand3_1_Y_015:26 nand3_1_Y_015:27 751.858423
28 nand3_1_Y_015:27 nand3_1_Y_015:28 751.858423
29 nand3_1_Y_015:28 nand3_1_Y_015:29 751.858423
30 nand3_1_Y_015:29 nand3_1_Y_015:30 751.858423
31 nand3_1_Y_015:30 nand3_1_Y_015:31 751.858423
32 nand3_1_Y_015:31 nand3_1_Y_015:32 751.858423
33 nand3_1_Y_015:32 nand3_1_Y_015:33 751.858423
34 nand3_1_Y_015:33 nand3_1_Y_015:34 751.858423
35 nand3_1_Y_015:34 nand3_1_Y_015:35 751.858423
36 nand3_1_Y_015:35 nand3_1_Y_015:36 751.858423
37 nand3_1_Y_015:36 nand3_1_Y_015:37 751.858423
38 nand3_1_Y_015:37 nand3_1_Y_015:38 751.858423
39 nand3_1_Y_015:38 nand3_1_Y_015:39 751.858423
40 nand3_1_Y_015:39 nand3_1_Y_015:40 751.858423
41 nand3_1_Y_015:40 nand3_1_Y_015:41 751.858423
42 nand3_1_Y_015:41 nand3_1_Y_015:42 751.858423
43 nand3_1_Y_015:42 nand3_1_Y_015:43 751.858423
44 nand3_1_Y_015:43 nand3_1_Y_015:44 751.858423
45 nand3_1_Y_015:44 nand3_1_Y_015:45 751.858423
46 nand3_1_Y_015:45 nand3_1_Y_015:46 751.858423
47 nand3_1_Y_015:46 nand3_1_Y_015:47 751.858423
48 nand3_1_Y_015:47 nand3_1_Y_015:48 751.858423
49 nand3_1_Y_015:48 nand3_1_Y_015:49 751.858423
50 nand3_1_Y_015:49 nand3_1_Y_015:50 751.858423
51 nand3_1_Y_015:50 nand3_1_Y_015:51 751.858423
52 nand3_1_Y_015:51 nand3_1_Y_015:52 751.858423
53 nand3_1_Y_015:52 nand3_1_Y_015:53 751.858423
54 nand3_1_Y_015:53 nand3_1_Y_015:54 751.858423
55 nand3_1_Y_015:54 nand3_1_Y_015:55 751.858423
56 nand3_1_Y_015:55 nand3_1_Y_015:56 751.858423
57 nand3_1_Y_015:56 nand3_1_Y_015:57 751.858423
58 nand3_1_Y_015:57 nand3_1_Y_015:58 751.858423
59 nand3_1_Y_015:58 nand3_1_Y_015:59 751.858423
60 nand3_1_Y_015:59 nand3_1_Y_015:60 751.858423
61 nand3_1_Y_015:60 nand3_1_Y_015:61 751.858423
62 nand3_1_Y_015:61 nand3_1_Y_015:62 751.858423
63 nand3_1_Y_015:62 nand3_1_Y_015:63 751.858423
64 nand3_1_Y_015:63 nand3_1_Y_015:64 751.858423
65 nand3_1_Y_015:64 nand3_1_Y_015:65 751.858423
66 nand3_1_Y_015:65 u1:B 0
*END
