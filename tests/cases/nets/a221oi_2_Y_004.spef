// Written by abceff nets -seed 1
// Case net a221oi_2_Y_004: a221oi_2 Y driving a htree of fanout 2 in met1
*SPEF "IEEE 1481-1998"
*DESIGN "a221oi_2_Y_004"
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

*D_NET a221oi_2_Y_004 45.0680061
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 a221oi_2_Y_004:1 0.417296352
2 a221oi_2_Y_004:2 0.834592705
3 a221oi_2_Y_004:3 0.834592705
4 a221oi_2_Y_004:4 0.834592705
5 a221oi_2_Y_004:5 0.834592705
6 a221oi_2_Y_004:6 0.834592705
7 a221oi_2_Y_004:7 0.834592705
8 a221oi_2_Y_004:8 0.834592705
9 a221oi_2_Y_004:9 0.834592705
10 a221oi_2_Y_004:10 0.834592705
11 a221oi_2_Y_004:11 0.834592705
12 a221oi_2_Y_004:12 0.834592705
13 a221oi_2_Y_004:13 0.834592705
14 a221oi_2_Y_004:14 0.834592705
15 a221oi_2_Y_004:15 0.834592705
16 a221oi_2_Y_004:16 0.834592705
17 a221oi_2_Y_004:17 0.834592705
18 a221oi_2_Y_004:18 0.834592705
19 a221oi_2_Y_004:19 0.834592705
20 a221oi_2_Y_004:20 0.834592705
21 a221oi_2_Y_004:21 0.834592705
22 a221oi_2_Y_004:22 0.834592705
23 a221oi_2_Y_004:23 0.834592705
24 a221oi_2_Y_004:24 0.834592705
25 a221oi_2_Y_004:25 0.834592705
26 a221oi_2_Y_004:26 0.834592705
27 a221oi_2_Y_004:27 0.834592705
28 a221oi_2_Y_004:28 1.22208217
29 a221oi_2_Y_004:29 0.804785822
30 a221oi_2_Y_004:30 0.804785822
31 a221oi_2_Y_004:31 0.804785822
32 a221oi_2_Y_004:32 0.804785822
33 a221oi_2_Y_004:33 0.804785822
34 a221oi_2_Y_004:34 0.804785822
35 a221oi_2_Y_004:35 0.804785822
36 a221oi_2_Y_004:36 0.804785822
37 a221oi_2_Y_004:37 0.804785822
38 a221oi_2_Y_004:38 0.804785822
39 a221oi_2_Y_004:39 0.804785822
40 a221oi_2_Y_004:40 0.804785822
41 a221oi_2_Y_004:41 0.804785822
42 a221oi_2_Y_004:42 0.402392911
43 a221oi_2_Y_004:43 0.804785822
44 a221oi_2_Y_004:44 0.804785822
45 a221oi_2_Y_004:45 0.804785822
46 a221oi_2_Y_004:46 0.804785822
47 a221oi_2_Y_004:47 0.804785822
48 a221oi_2_Y_004:48 0.804785822
49 a221oi_2_Y_004:49 0.804785822
50 a221oi_2_Y_004:50 0.804785822
51 a221oi_2_Y_004:51 0.804785822
52 a221oi_2_Y_004:52 0.804785822
53 a221oi_2_Y_004:53 0.804785822
54 a221oi_2_Y_004:54 0.804785822
55 a221oi_2_Y_004:55 0.804785822
56 a221oi_2_Y_004:56 0.402392911
*RES
1 u0:Y a221oi_2_Y_004:1 0
2 a221oi_2_Y_004:1 a221oi_2_Y_004:2 8.79331943
3 a221oi_2_Y_004:2 a221oi_2_Y_004:3 8.79331943
4 a221oi_2_Y_004:3 a221oi_2_Y_004:4 8.79331943
5 a221oi_2_Y_004:4 a221oi_2_Y_004:5 8.79331943
6 a221oi_2_Y_004:5 a221oi_2_Y_004:6 8.79331943
7 a221oi_2_Y_004:6 a221oi_2_Y_004:7 8.79331943
8 a221oi_2_Y_004:7 a221oi_2_Y_004:8 8.79331943
9 a221oi_2_Y_004:8 a221oi_2_Y_004:9 8.79331943
10 a221oi_2_Y_004:9 a221oi_2_Y_004:10 8.79331943
11 a221oi_2_Y_004:10 a221oi_2_Y_004:11 8.79331943
12 a221oi_2_Y_004:11 a221oi_2_Y_004:12 8.79331943
13 a221oi_2_Y_004:12 a221oi_2_Y_004:13 8.79331943
14 a221oi_2_Y_004:13 a221oi_2_Y_004:14 8.79331943
15 a221oi_2_Y_004:14 a221oi_2_Y_004:15 8.79331943
16 a221oi_2_Y_004:15 a221oi_2_Y_004:16 8.79331943
17 a221oi_2_Y_004:16 a221oi_2_Y_004:17 8.79331943
18 a221oi_2_Y_004:17 a221oi_2_Y_004:18 8.79331943
19 a221oi_2_Y_004:18 a221oi_2_Y_004:19 8.79331943
20 a221oi_2_Y_004:19 a221oi_2_Y_004:20 8.79331943
21 a221oi_2_Y_004:20 a221oi_2_Y_004:21 8.79331943
22 a221oi_2_Y_004:21 a221oi_2_Y_004:22 8.79331943
23 a221oi_2_Y_004:22 a221oi_2_Y_004:23 8.79331943
24 a221oi_2_Y_004:23 a221oi_2_Y_004:24 8.79331943
25 a221oi_2_Y_004:24 a221oi_2_Y_004:25 8.79331943
26 a221oi_2_Y_004:25 a221oi_2_Y_004:26 8.79331943
27 a221oi_2_Y_004:26 a221oi_2_Y_004:27 8.79331943
28 a221oi_2_Y_004:27 a221oi_2_Y_004:28 8.79331943
29 a221oi_2_Y_004:28 a221oi_2_Y_004:29 8.47927231
30 a221oi_2_Y_004:29 a221oi_2_Y_004:30 8.47927231
31 a221oi_2_Y_004:30 a221oi_2_Y_004:31 8.47927231
32 a221oi_2_Y_004:31 a221oi_2_Y_004:32 8.47927231
33 a221oi_2_Y_004:32 a221oi_2_Y_004:33 8.47927231
34 a221oi_2_Y_004:33 a221oi_2_Y_004:34 8.47927231
35 a221oi_2_Y_004:34 a221oi_2_Y_004:35 8.47927231
36 a221oi_2_Y_004:35 a221oi_2_Y_004:36 8.47927231
37 a221oi_2_Y_004:36 a221oi_2_Y_004:37 8.47927231
38 a221oi_2_Y_004:37 a221oi_2_Y_004:38 8.47927231
39 a221oi_2_Y_004:38 a221oi_2_Y_004:39 8.47927231
40 a221oi_2_Y_004:39 a221oi_2_Y_004:40 8.47927231
41 a221oi_2_Y_004:40 a221oi_2_Y_004:41 8.47927231
42 a221oi_2_Y_004:41 a221oi_2_Y_004:42 8.47927231
43 a221oi_2_Y_004:42 u1:B 0
44 a221oi_2_Y_004:28 a221oi_2_Y_004:43 8.47927231
45 a221oi_2_Y_004:43 a221oi_2_Y_004:44 8.47927231
46 a221oi_2_Y_004:44 a221oi_2_Y_004:45 8.47927231
47 a221oi_2_Y_004:45 a221oi_2_Y_004:46 8.47927231
48 a221oi_2_Y_004:46 a221oi_2_Y_004:47 8.47927231
49 a221oi_2_Y_004:47 a221oi_2_Y_004:48 8.47927231
50 a221oi_2_Y_004:48 a221oi_2_Y_004:49 8.47927231
51 a221oi_2_Y_004:49 a221oi_2_Y_004:50 8.47927231
52 a221oi_2_Y_004:50 a221oi_2_Y_004:51 8.47927231
53 a221oi_2_Y_004:51 a221oi_2_Y_004:52 8.47927231
54 a221oi_2_Y_004:52 a221oi_2_Y_004:53 8.47927231
55 a221oi_2_Y_004:53 a221oi_2_Y_004:54 8.47927231
56 a221oi_2_Y_004:54 a221oi_2_Y_004:55 8.47927231
57 a221oi_2_Y_004:55 a221oi_2_Y_004:56 8.47927231
58 a221oi_2_Y_004:56 u2:B 0
*END
