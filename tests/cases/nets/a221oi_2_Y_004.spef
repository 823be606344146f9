// Written by abceff nets -seed 1
// Case net a221oi_2_Y_004: a221oi_2 Y driving a comb of fanout 2 in met1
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

*D_NET a221oi_2_Y_004 49.159122
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__nand3_1
*CAP
1 a221oi_2_Y_004:1 0.40965935
2 a221oi_2_Y_004:2 0.819318701
3 a221oi_2_Y_004:3 0.819318701
4 a221oi_2_Y_004:4 0.819318701
5 a221oi_2_Y_004:5 0.819318701
6 a221oi_2_Y_004:6 0.819318701
7 a221oi_2_Y_004:7 0.819318701
8 a221oi_2_Y_004:8 0.819318701
9 a221oi_2_Y_004:9 0.819318701
10 a221oi_2_Y_004:10 0.819318701
11 a221oi_2_Y_004:11 0.819318701
12 a221oi_2_Y_004:12 0.819318701
13 a221oi_2_Y_004:13 0.819318701
14 a221oi_2_Y_004:14 0.819318701
15 a221oi_2_Y_004:15 0.819318701
16 a221oi_2_Y_004:16 0.819318701
17 a221oi_2_Y_004:17 0.819318701
18 a221oi_2_Y_004:18 0.819318701
19 a221oi_2_Y_004:19 0.819318701
20 a221oi_2_Y_004:20 0.819318701
21 a221oi_2_Y_004:21 1.22897805
22 a221oi_2_Y_004:22 0.819318701
23 a221oi_2_Y_004:23 0.819318701
24 a221oi_2_Y_004:24 0.819318701
25 a221oi_2_Y_004:25 0.819318701
26 a221oi_2_Y_004:26 0.819318701
27 a221oi_2_Y_004:27 0.819318701
28 a221oi_2_Y_004:28 0.819318701
29 a221oi_2_Y_004:29 0.819318701
30 a221oi_2_Y_004:30 0.819318701
31 a221oi_2_Y_004:31 0.40965935
32 a221oi_2_Y_004:32 0.819318701
33 a221oi_2_Y_004:33 0.819318701
34 a221oi_2_Y_004:34 0.819318701
35 a221oi_2_Y_004:35 0.819318701
36 a221oi_2_Y_004:36 0.819318701
37 a221oi_2_Y_004:37 0.819318701
38 a221oi_2_Y_004:38 0.819318701
39 a221oi_2_Y_004:39 0.819318701
40 a221oi_2_Y_004:40 0.819318701
41 a221oi_2_Y_004:41 0.819318701
42 a221oi_2_Y_004:42 0.819318701
43 a221oi_2_Y_004:43 0.819318701
44 a221oi_2_Y_004:44 0.819318701
45 a221oi_2_Y_004:45 0.819318701
46 a221oi_2_Y_004:46 0.819318701
47 a221oi_2_Y_004:47 0.819318701
48 a221oi_2_Y_004:48 0.819318701
49 a221oi_2_Y_004:49 0.819318701
50 a221oi_2_Y_004:50 0.819318701
51 a221oi_2_Y_004:51 0.819318701
52 a221oi_2_Y_004:52 0.819318701
53 a221oi_2_Y_004:53 0.819318701
54 a221oi_2_Y_004:54 0.819318701
55 a221oi_2_Y_004:55 0.819318701
56 a221oi_2_Y_004:56 0.819318701
57 a221oi_2_Y_004:57 0.819318701
58 a221oi_2_Y_004:58 0.819318701
59 a221oi_2_Y_004:59 0.819318701
60 a221oi_2_Y_004:60 0.819318701
61 a221oi_2_Y_004:61 0.40965935
*RES
1 u0:Y a221oi_2_Y_004:1 0
2 a221oi_2_Y_004:1 a221oi_2_Y_004:2 8.6323916
3 a221oi_2_Y_004:2 a221oi_2_Y_004:3 8.6323916
4 a221oi_2_Y_004:3 a221oi_2_Y_004:4 8.6323916
5 a221oi_2_Y_004:4 a221oi_2_Y_004:5 8.6323916
6 a221oi_2_Y_004:5 a221oi_2_Y_004:6 8.6323916
7 a221oi_2_Y_004:6 a221oi_2_Y_004:7 8.6323916
8 a221oi_2_Y_004:7 a221oi_2_Y_004:8 8.6323916
9 a221oi_2_Y_004:8 a221oi_2_Y_004:9 8.6323916
10 a221oi_2_Y_004:9 a221oi_2_Y_004:10 8.6323916
11 a221oi_2_Y_004:10 a221oi_2_Y_004:11 8.6323916
12 a221oi_2_Y_004:11 a221oi_2_Y_004:12 8.6323916
13 a221oi_2_Y_004:12 a221oi_2_Y_004:13 8.6323916
14 a221oi_2_Y_004:13 a221oi_2_Y_004:14 8.6323916
15 a221oi_2_Y_004:14 a221oi_2_Y_004:15 8.6323916
16 a221oi_2_Y_004:15 a221oi_2_Y_004:16 8.6323916
17 a221oi_2_Y_004:16 a221oi_2_Y_004:17 8.6323916
18 a221oi_2_Y_004:17 a221oi_2_Y_004:18 8.6323916
19 a221oi_2_Y_004:18 a221oi_2_Y_004:19 8.6323916
20 a221oi_2_Y_004:19 a221oi_2_Y_004:20 8.6323916
21 a221oi_2_Y_004:20 a221oi_2_Y_004:21 8.6323916
22 a221oi_2_Y_004:21 a221oi_2_Y_004:22 8.6323916
23 a221oi_2_Y_004:22 a221oi_2_Y_004:23 8.6323916
24 a221oi_2_Y_004:23 a221oi_2_Y_004:24 8.6323916
25 a221oi_2_Y_004:24 a221oi_2_Y_004:25 8.6323916
26 a221oi_2_Y_004:25 a221oi_2_Y_004:26 8.6323916
27 a221oi_2_Y_004:26 a221oi_2_Y_004:27 8.6323916
28 a221oi_2_Y_004:27 a221oi_2_Y_004:28 8.6323916
29 a221oi_2_Y_004:28 a221oi_2_Y_004:29 8.6323916
30 a221oi_2_Y_004:29 a221oi_2_Y_004:30 8.6323916
31 a221oi_2_Y_004:30 a221oi_2_Y_004:31 8.6323916
32 a221oi_2_Y_004:31 u1:B 0
33 a221oi_2_Y_004:21 a221oi_2_Y_004:32 8.6323916
34 a221oi_2_Y_004:32 a221oi_2_Y_004:33 8.6323916
35 a221oi_2_Y_004:33 a221oi_2_Y_004:34 8.6323916
36 a221oi_2_Y_004:34 a221oi_2_Y_004:35 8.6323916
37 a221oi_2_Y_004:35 a221oi_2_Y_004:36 8.6323916
38 a221oi_2_Y_004:36 a221oi_2_Y_004:37 8.6323916
39 a221oi_2_Y_004:37 a221oi_2_Y_004:38 8.6323916
40 a221oi_2_Y_004:38 a221oi_2_Y_004:39 8.6323916
41 a221oi_2_Y_004:39 a221oi_2_Y_004:40 8.6323916
42 a221oi_2_Y_004:40 a221oi_2_Y_004:41 8.6323916
43 a221oi_2_Y_004:41 a221oi_2_Y_004:42 8.6323916
44 a221oi_2_Y_004:42 a221oi_2_Y_004:43 8.6323916
45 a221oi_2_Y_004:43 a221oi_2_Y_004:44 8.6323916
46 a221oi_2_Y_004:44 a221oi_2_Y_004:45 8.6323916
47 a221oi_2_Y_004:45 a221oi_2_Y_004:46 8.6323916
48 a221oi_2_Y_004:46 a221oi_2_Y_004:47 8.6323916
49 a221oi_2_Y_004:47 a221oi_2_Y_004:48 8.6323916
50 a221oi_2_Y_004:48 a221oi_2_Y_004:49 8.6323916
51 a221oi_2_Y_004:49 a221oi_2_Y_004:50 8.6323916
52 a221oi_2_Y_004:50 a221oi_2_Y_004:51 8.6323916
53 a221oi_2_Y_004:51 a221oi_2_Y_004:52 8.6323916
54 a221oi_2_Y_004:52 a221oi_2_Y_004:53 8.6323916
55 a221oi_2_Y_004:53 a221oi_2_Y_004:54 8.6323916
56 a221oi_2_Y_004:54 a221oi_2_Y_004:55 8.6323916
57 a221oi_2_Y_004:55 a221oi_2_Y_004:56 8.6323916
58 a221oi_2_Y_004:56 a221oi_2_Y_004:57 8.6323916
59 a221oi_2_Y_004:57 a221oi_2_Y_004:58 8.6323916
60 a221oi_2_Y_004:58 a221oi_2_Y_004:59 8.6323916
61 a221oi_2_Y_004:59 a221oi_2_Y_004:60 8.6323916
62 a221oi_2_Y_004:60 a221oi_2_Y_004:61 8.6323916
63 a221oi_2_Y_004:61 u2:A 0
*END
