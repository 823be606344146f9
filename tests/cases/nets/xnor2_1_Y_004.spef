// Written by abceff nets -seed 1
// Case net xnor2_1_Y_004: xnor2_1 Y driving a htree of fanout 2 in met1
*SPEF "IEEE 1481-1998"
*DESIGN "xnor2_1_Y_004"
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

*D_NET xnor2_1_Y_004 52.0699209
*CONN
*I u0:Y O *D sky130_fd_sc_hd__xnor2_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 xnor2_1_Y_004:1 0.419918717
2 xnor2_1_Y_004:2 0.839837435
3 xnor2_1_Y_004:3 0.839837435
4 xnor2_1_Y_004:4 0.839837435
5 xnor2_1_Y_004:5 0.839837435
6 xnor2_1_Y_004:6 0.839837435
7 xnor2_1_Y_004:7 0.839837435
8 xnor2_1_Y_004:8 0.839837435
9 xnor2_1_Y_004:9 0.839837435
10 xnor2_1_Y_004:10 0.839837435
11 xnor2_1_Y_004:11 0.839837435
12 xnor2_1_Y_004:12 0.839837435
13 xnor2_1_Y_004:13 0.839837435
14 xnor2_1_Y_004:14 0.839837435
15 xnor2_1_Y_004:15 0.839837435
16 xnor2_1_Y_004:16 0.839837435
17 xnor2_1_Y_004:17 0.839837435
18 xnor2_1_Y_004:18 0.839837435
19 xnor2_1_Y_004:19 0.839837435
20 xnor2_1_Y_004:20 0.839837435
21 xnor2_1_Y_004:21 0.839837435
22 xnor2_1_Y_004:22 0.839837435
23 xnor2_1_Y_004:23 0.839837435
24 xnor2_1_Y_004:24 0.839837435
25 xnor2_1_Y_004:25 0.839837435
26 xnor2_1_Y_004:26 0.839837435
27 xnor2_1_Y_004:27 0.839837435
28 xnor2_1_Y_004:28 0.839837435
29 xnor2_1_Y_004:29 0.839837435
30 xnor2_1_Y_004:30 0.839837435
31 xnor2_1_Y_004:31 0.839837435
32 xnor2_1_Y_004:32 1.23351123
33 xnor2_1_Y_004:33 0.813592515
34 xnor2_1_Y_004:34 0.813592515
35 xnor2_1_Y_004:35 0.813592515
36 xnor2_1_Y_004:36 0.813592515
37 xnor2_1_Y_004:37 0.813592515
38 xnor2_1_Y_004:38 0.813592515
39 xnor2_1_Y_004:39 0.813592515
40 xnor2_1_Y_004:40 0.813592515
41 xnor2_1_Y_004:41 0.813592515
42 xnor2_1_Y_004:42 0.813592515
43 xnor2_1_Y_004:43 0.813592515
44 xnor2_1_Y_004:44 0.813592515
45 xnor2_1_Y_004:45 0.813592515
46 xnor2_1_Y_004:46 0.813592515
47 xnor2_1_Y_004:47 0.813592515
48 xnor2_1_Y_004:48 0.406796257
49 xnor2_1_Y_004:49 0.813592515
50 xnor2_1_Y_004:50 0.813592515
51 xnor2_1_Y_004:51 0.813592515
52 xnor2_1_Y_004:52 0.813592515
53 xnor2_1_Y_004:53 0.813592515
54 xnor2_1_Y_004:54 0.813592515
55 xnor2_1_Y_004:55 0.813592515
56 xnor2_1_Y_004:56 0.813592515
57 xnor2_1_Y_004:57 0.813592515
58 xnor2_1_Y_004:58 0.813592515
59 xnor2_1_Y_004:59 0.813592515
60 xnor2_1_Y_004:60 0.813592515
61 xnor2_1_Y_004:61 0.813592515
62 xnor2_1_Y_004:62 0.813592515
63 xnor2_1_Y_004:63 0.813592515
64 xnor2_1_Y_004:64 0.406796257
*RES
1 u0:Y xnor2_1_Y_004:1 0
2 xnor2_1_Y_004:1 xnor2_1_Y_004:2 8.84857823
3 xnor2_1_Y_004:2 xnor2_1_Y_004:3 8.84857823
4 xnor2_1_Y_004:3 xnor2_1_Y_004:4 8.84857823
5 xnor2_1_Y_004:4 xnor2_1_Y_004:5 8.84857823
6 xnor2_1_Y_004:5 xnor2_1_Y_004:6 8.84857823
7 xnor2_1_Y_004:6 xnor2_1_Y_004:7 8.84857823
8 xnor2_1_Y_004:7 xnor2_1_Y_004:8 8.84857823
9 xnor2_1_Y_004:8 xnor2_1_Y_004:9 8.84857823
10 xnor2_1_Y_004:9 xnor2_1_Y_004:10 8.84857823
11 xnor2_1_Y_004:10 xnor2_1_Y_004:11 8.84857823
12 xnor2_1_Y_004:11 xnor2_1_Y_004:12 8.84857823
13 xnor2_1_Y_004:12 xnor2_1_Y_004:13 8.84857823
14 xnor2_1_Y_004:13 xnor2_1_Y_004:14 8.84857823
15 xnor2_1_Y_004:14 xnor2_1_Y_004:15 8.84857823
16 xnor2_1_Y_004:15 xnor2_1_Y_004:16 8.84857823
17 xnor2_1_Y_004:16 xnor2_1_Y_004:17 8.84857823
18 xnor2_1_Y_004:17 xnor2_1_Y_004:18 8.84857823
19 xnor2_1_Y_004:18 xnor2_1_Y_004:19 8.84857823
20 xnor2_1_Y_004:19 xnor2_1_Y_004:20 8.84857823
21 xnor2_1_Y_004:20 xnor2_1_Y_004:21 8.84857823
22 xnor2_1_Y_004:21 xnor2_1_Y_004:22 8.84857823
23 xnor2_1_Y_004:22 xnor2_1_Y_004:23 8.84857823
24 xnor2_1_Y_004:23 xnor2_1_Y_004:24 8.84857823
25 xnor2_1_Y_004:24 xnor2_1_Y_004:25 8.84857823
26 xnor2_1_Y_004:25 xnor2_1_Y_004:26 8.84857823
27 xnor2_1_Y_004:26 xnor2_1_Y_004:27 8.84857823
28 xnor2_1_Y_004:27 xnor2_1_Y_004:28 8.84857823
29 xnor2_1_Y_004:28 xnor2_1_Y_004:29 8.84857823
30 xnor2_1_Y_004:29 xnor2_1_Y_004:30 8.84857823
31 xnor2_1_Y_004:30 xnor2_1_Y_004:31 8.84857823
32 xnor2_1_Y_004:31 xnor2_1_Y_004:32 8.84857823
33 xnor2_1_Y_004:32 xnor2_1_Y_004:33 8.57206016
34 xnor2_1_Y_004:33 xnor2_1_Y_004:34 8.57206016
35 xnor2_1_Y_004:34 xnor2_1_Y_004:35 8.57206016
36 xnor2_1_Y_004:35 xnor2_1_Y_004:36 8.57206016
37 xnor2_1_Y_004:36 xnor2_1_Y_004:37 8.57206016
38 xnor2_1_Y_004:37 xnor2_1_Y_004:38 8.57206016
39 xnor2_1_Y_004:38 xnor2_1_Y_004:39 8.57206016
40 xnor2_1_Y_004:39 xnor2_1_Y_004:40 8.57206016
41 xnor2_1_Y_004:40 xnor2_1_Y_004:41 8.57206016
42 xnor2_1_Y_004:41 xnor2_1_Y_004:42 8.57206016
43 xnor2_1_Y_004:42 xnor2_1_Y_004:43 8.57206016
44 xnor2_1_Y_004:43 xnor2_1_Y_004:44 8.57206016
45 xnor2_1_Y_004:44 xnor2_1_Y_004:45 8.57206016
46 xnor2_1_Y_004:45 xnor2_1_Y_004:46 8.57206016
47 xnor2_1_Y_004:46 xnor2_1_Y_004:47 8.57206016
48 xnor2_1_Y_004:47 xnor2_1_Y_004:48 8.57206016
49 xnor2_1_Y_004:48 u1:A 0
50 xnor2_1_Y_004:32 xnor2_1_Y_004:49 8.57206016
51 xnor2_1_Y_004:49 xnor2_1_Y_004:50 8.57206016
52 xnor2_1_Y_004:50 xnor2_1_Y_004:51 8.57206016
53 xnor2_1_Y_004:51 xnor2_1_Y_004:52 8.57206016
54 xnor2_1_Y_004:52 xnor2_1_Y_004:53 8.57206016
55 xnor2_1_Y_004:53 xnor2_1_Y_004:54 8.57206016
56 xnor2_1_Y_004:54 xnor2_1_Y_004:55 8.57206016
57 xnor2_1_Y_004:55 xnor2_1_Y_004:56 8.57206016
58 xnor2_1_Y_004:56 xnor2_1_Y_004:57 8.57206016
59 xnor2_1_Y_004:57 xnor2_1_Y_004:58 8.57206016
60 xnor2_1_Y_004:58 xnor2_1_Y_004:59 8.57206016
61 xnor2_1_Y_004:59 xnor2_1_Y_004:60 8.57206016
62 xnor2_1_Y_004:60 xnor2_1_Y_004:61 8.57206016
63 xnor2_1_Y_004:61 xnor2_1_Y_004:62 8.57206016
64 xnor2_1_Y_004:62 xnor2_1_Y_004:63 8.57206016
65 xnor2_1_Y_004:63 xnor2_1_Y_004:64 8.57206016
66 xnor2_1_Y_004:64 u2:B 0
*END
