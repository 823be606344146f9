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

*D_NET xnor2_1_Y_004 53.9823957
*CONN
*I u0:Y O *D sky130_fd_sc_hd__xnor2_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 xnor2_1_Y_004:1 0.421737467
2 xnor2_1_Y_004:2 0.843474933
3 xnor2_1_Y_004:3 0.843474933
4 xnor2_1_Y_004:4 0.843474933
5 xnor2_1_Y_004:5 0.843474933
6 xnor2_1_Y_004:6 0.843474933
7 xnor2_1_Y_004:7 0.843474933
8 xnor2_1_Y_004:8 0.843474933
9 xnor2_1_Y_004:9 0.843474933
10 xnor2_1_Y_004:10 0.843474933
11 xnor2_1_Y_004:11 0.843474933
12 xnor2_1_Y_004:12 0.843474933
13 xnor2_1_Y_004:13 0.843474933
14 xnor2_1_Y_004:14 0.843474933
15 xnor2_1_Y_004:15 0.843474933
16 xnor2_1_Y_004:16 0.843474933
17 xnor2_1_Y_004:17 0.843474933
18 xnor2_1_Y_004:18 0.843474933
19 xnor2_1_Y_004:19 0.843474933
20 xnor2_1_Y_004:20 0.843474933
21 xnor2_1_Y_004:21 0.843474933
22 xnor2_1_Y_004:22 0.843474933
23 xnor2_1_Y_004:23 0.843474933
24 xnor2_1_Y_004:24 0.843474933
25 xnor2_1_Y_004:25 0.843474933
26 xnor2_1_Y_004:26 0.843474933
27 xnor2_1_Y_004:27 0.843474933
28 xnor2_1_Y_004:28 0.843474933
29 xnor2_1_Y_004:29 0.843474933
30 xnor2_1_Y_004:30 0.843474933
31 xnor2_1_Y_004:31 0.843474933
32 xnor2_1_Y_004:32 0.843474933
33 xnor2_1_Y_004:33 1.2652124
34 xnor2_1_Y_004:34 0.843474933
35 xnor2_1_Y_004:35 0.843474933
36 xnor2_1_Y_004:36 0.843474933
37 xnor2_1_Y_004:37 0.843474933
38 xnor2_1_Y_004:38 0.843474933
39 xnor2_1_Y_004:39 0.843474933
40 xnor2_1_Y_004:40 0.843474933
41 xnor2_1_Y_004:41 0.843474933
42 xnor2_1_Y_004:42 0.843474933
43 xnor2_1_Y_004:43 0.843474933
44 xnor2_1_Y_004:44 0.843474933
45 xnor2_1_Y_004:45 0.843474933
46 xnor2_1_Y_004:46 0.843474933
47 xnor2_1_Y_004:47 0.843474933
48 xnor2_1_Y_004:48 0.843474933
49 xnor2_1_Y_004:49 0.421737467
50 xnor2_1_Y_004:50 0.843474933
51 xnor2_1_Y_004:51 0.843474933
52 xnor2_1_Y_004:52 0.843474933
53 xnor2_1_Y_004:53 0.843474933
54 xnor2_1_Y_004:54 0.843474933
55 xnor2_1_Y_004:55 0.843474933
56 xnor2_1_Y_004:56 0.843474933
57 xnor2_1_Y_004:57 0.843474933
58 xnor2_1_Y_004:58 0.843474933
59 xnor2_1_Y_004:59 0.843474933
60 xnor2_1_Y_004:60 0.843474933
61 xnor2_1_Y_004:61 0.843474933
62 xnor2_1_Y_004:62 0.843474933
63 xnor2_1_Y_004:63 0.843474933
64 xnor2_1_Y_004:64 0.843474933
65 xnor2_1_Y_004:65 0.421737467
*RES
1 u0:Y xnor2_1_Y_004:1 0
2 xnor2_1_Y_004:1 xnor2_1_Y_004:2 8.88690313
3 xnor2_1_Y_004:2 xnor2_1_Y_004:3 8.88690313
4 xnor2_1_Y_004:3 xnor2_1_Y_004:4 8.88690313
5 xnor2_1_Y_004:4 xnor2_1_Y_004:5 8.88690313
6 xnor2_1_Y_004:5 xnor2_1_Y_004:6 8.88690313
7 xnor2_1_Y_004:6 xnor2_1_Y_004:7 8.88690313
8 xnor2_1_Y_004:7 xnor2_1_Y_004:8 8.88690313
9 xnor2_1_Y_004:8 xnor2_1_Y_004:9 8.88690313
10 xnor2_1_Y_004:9 xnor2_1_Y_004:10 8.88690313
11 xnor2_1_Y_004:10 xnor2_1_Y_004:11 8.88690313
12 xnor2_1_Y_004:11 xnor2_1_Y_004:12 8.88690313
13 xnor2_1_Y_004:12 xnor2_1_Y_004:13 8.88690313
14 xnor2_1_Y_004:13 xnor2_1_Y_004:14 8.88690313
15 xnor2_1_Y_004:14 xnor2_1_Y_004:15 8.88690313
16 xnor2_1_Y_004:15 xnor2_1_Y_004:16 8.88690313
17 xnor2_1_Y_004:16 xnor2_1_Y_004:17 8.88690313
18 xnor2_1_Y_004:17 xnor2_1_Y_004:18 8.88690313
19 xnor2_1_Y_004:18 xnor2_1_Y_004:19 8.88690313
20 xnor2_1_Y_004:19 xnor2_1_Y_004:20 8.88690313
21 xnor2_1_Y_004:20 xnor2_1_Y_004:21 8.88690313
22 xnor2_1_Y_004:21 xnor2_1_Y_004:22 8.88690313
23 xnor2_1_Y_004:22 xnor2_1_Y_004:23 8.88690313
24 xnor2_1_Y_004:23 xnor2_1_Y_004:24 8.88690313
25 xnor2_1_Y_004:24 xnor2_1_Y_004:25 8.88690313
26 xnor2_1_Y_004:25 xnor2_1_Y_004:26 8.88690313
27 xnor2_1_Y_004:26 xnor2_1_Y_004:27 8.88690313
28 xnor2_1_Y_004:27 xnor2_1_Y_004:28 8.88690313
29 xnor2_1_Y_004:28 xnor2_1_Y_004:29 8.88690313
30 xnor2_1_Y_004:29 xnor2_1_Y_004:30 8.88690313
31 xnor2_1_Y_004:30 xnor2_1_Y_004:31 8.88690313
32 xnor2_1_Y_004:31 xnor2_1_Y_004:32 8.88690313
33 xnor2_1_Y_004:32 xnor2_1_Y_004:33 8.88690313
34 xnor2_1_Y_004:33 xnor2_1_Y_004:34 8.88690313
35 xnor2_1_Y_004:34 xnor2_1_Y_004:35 8.88690313
36 xnor2_1_Y_004:35 xnor2_1_Y_004:36 8.88690313
37 xnor2_1_Y_004:36 xnor2_1_Y_004:37 8.88690313
38 xnor2_1_Y_004:37 xnor2_1_Y_004:38 8.88690313
39 xnor2_1_Y_004:38 xnor2_1_Y_004:39 8.88690313
40 xnor2_1_Y_004:39 xnor2_1_Y_004:40 8.88690313
41 xnor2_1_Y_004:40 xnor2_1_Y_004:41 8.88690313
42 xnor2_1_Y_004:41 xnor2_1_Y_004:42 8.88690313
43 xnor2_1_Y_004:42 xnor2_1_Y_004:43 8.88690313
44 xnor2_1_Y_004:43 xnor2_1_Y_004:44 8.88690313
45 xnor2_1_Y_004:44 xnor2_1_Y_004:45 8.88690313
46 xnor2_1_Y_004:45 xnor2_1_Y_004:46 8.88690313
47 xnor2_1_Y_004:46 xnor2_1_Y_004:47 8.88690313
48 xnor2_1_Y_004:47 xnor2_1_Y_004:48 8.88690313
49 xnor2_1_Y_004:48 xnor2_1_Y_004:49 8.88690313
50 xnor2_1_Y_004:49 u1:A 0
51 xnor2_1_Y_004:33 xnor2_1_Y_004:50 8.88690313
52 xnor2_1_Y_004:50 xnor2_1_Y_004:51 8.88690313
53 xnor2_1_Y_004:51 xnor2_1_Y_004:52 8.88690313
54 xnor2_1_Y_004:52 xnor2_1_Y_004:53 8.88690313
55 xnor2_1_Y_004:53 xnor2_1_Y_004:54 8.88690313
56 xnor2_1_Y_004:54 xnor2_1_Y_004:55 8.88690313
57 xnor2_1_Y_004:55 xnor2_1_Y_004:56 8.88690313
58 xnor2_1_Y_004:56 xnor2_1_Y_004:57 8.88690313
59 xnor2_1_Y_004:57 xnor2_1_Y_004:58 8.88690313
60 xnor2_1_Y_004:58 xnor2_1_Y_004:59 8.88690313
61 xnor2_1_Y_004:59 xnor2_1_Y_004:60 8.88690313
62 xnor2_1_Y_004:60 xnor2_1_Y_004:61 8.88690313
63 xnor2_1_Y_004:61 xnor2_1_Y_004:62 8.88690313
64 xnor2_1_Y_004:62 xnor2_1_Y_004:63 8.88690313
65 xnor2_1_Y_004:63 xnor2_1_Y_004:64 8.88690313
66 xnor2_1_Y_004:64 xnor2_1_Y_004:65 8.88690313
67 xnor2_1_Y_004:65 u2:B 0
*END
