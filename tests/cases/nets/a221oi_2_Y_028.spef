// Written by abceff nets -seed 1
// Case net a221oi_2_Y_028: a221oi_2 Y driving a comb of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "a221oi_2_Y_028"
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

*D_NET a221oi_2_Y_028 52.2551354
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 a221oi_2_Y_028:1 0.435459462
2 a221oi_2_Y_028:2 0.870918924
3 a221oi_2_Y_028:3 0.870918924
4 a221oi_2_Y_028:4 0.870918924
5 a221oi_2_Y_028:5 0.870918924
6 a221oi_2_Y_028:6 0.870918924
7 a221oi_2_Y_028:7 0.870918924
8 a221oi_2_Y_028:8 0.870918924
9 a221oi_2_Y_028:9 0.870918924
10 a221oi_2_Y_028:10 0.870918924
11 a221oi_2_Y_028:11 0.870918924
12 a221oi_2_Y_028:12 0.870918924
13 a221oi_2_Y_028:13 0.870918924
14 a221oi_2_Y_028:14 0.870918924
15 a221oi_2_Y_028:15 0.870918924
16 a221oi_2_Y_028:16 0.870918924
17 a221oi_2_Y_028:17 0.870918924
18 a221oi_2_Y_028:18 0.870918924
19 a221oi_2_Y_028:19 0.870918924
20 a221oi_2_Y_028:20 0.870918924
21 a221oi_2_Y_028:21 0.870918924
22 a221oi_2_Y_028:22 0.870918924
23 a221oi_2_Y_028:23 0.870918924
24 a221oi_2_Y_028:24 0.870918924
25 a221oi_2_Y_028:25 0.870918924
26 a221oi_2_Y_028:26 0.870918924
27 a221oi_2_Y_028:27 0.870918924
28 a221oi_2_Y_028:28 0.870918924
29 a221oi_2_Y_028:29 0.870918924
30 a221oi_2_Y_028:30 0.870918924
31 a221oi_2_Y_028:31 0.870918924
32 a221oi_2_Y_028:32 0.870918924
33 a221oi_2_Y_028:33 0.870918924
34 a221oi_2_Y_028:34 0.870918924
35 a221oi_2_Y_028:35 0.870918924
36 a221oi_2_Y_028:36 0.870918924
37 a221oi_2_Y_028:37 0.870918924
38 a221oi_2_Y_028:38 0.870918924
39 a221oi_2_Y_028:39 0.870918924
40 a221oi_2_Y_028:40 0.870918924
41 a221oi_2_Y_028:41 0.870918924
42 a221oi_2_Y_028:42 0.870918924
43 a221oi_2_Y_028:43 0.870918924
44 a221oi_2_Y_028:44 0.870918924
45 a221oi_2_Y_028:45 0.870918924
46 a221oi_2_Y_028:46 0.870918924
47 a221oi_2_Y_028:47 0.870918924
48 a221oi_2_Y_028:48 0.870918924
49 a221oi_2_Y_028:49 0.870918924
50 a221oi_2_Y_028:50 0.870918924
51 a221oi_2_Y_028:51 0.870918924
52 a221oi_2_Y_028:52 0.870918924
53 a221oi_2_Y_028:53 0.870918924
54 a221oi_2_Y_028:54 0.870918924
55 a221oi_2_Y_028:55 0.870918924
56 a221oi_2_Y_028:56 0.870918924
57 a221oi_2_Y_028:57 0.870918924
58 a221oi_2_Y_028:58 0.870918924
59 a221oi_2_Y_028:59 0.870918924
60 a221oi_2_Y_028:60 0.870918924
61 a221oi_2_Y_028:61 0.435459462
*RES
1 u0:Y a221oi_2_Y_028:1 0
2 a221oi_2_Y_028:1 a221oi_2_Y_028:2 747.876187
3 a221oi_2_Y_028:2 a221oi_2_Y_028:3 747.876187
4 a221oi_2_Y_028:3 a221oi_2_Y_028:4 747.876187
5 a221oi_2_Y_028:4 a221oi_2_Y_028:5 747.876187
6 a221oi_2_Y_028:5 a221oi_2_Y_028:6 747.876187
7 a221oi_2_Y_028:6 a221oi_2_Y_028:7 747.876187
8 a221oi_2_Y_028:7 a221oi_2_Y_028:8 747.876187
9 a221oi_2_Y_028:8 a221oi_2_Y_028:9 747.876187
10 a221oi_2_Y_028:9 a221oi_2_Y_028:10 747.876187
11 a221oi_2_Y_028:10 a221oi_2_Y_028:11 747.876187
12 a221oi_2_Y_028:11 a221oi_2_Y_028:12 747.876187
13 a221oi_2_Y_028:12 a221oi_2_Y_028:13 747.876187
14 a221oi_2_Y_028:13 a221oi_2_Y_028:14 747.876187
15 a221oi_2_Y_028:14 a221oi_2_Y_028:15 747.876187
16 a221oi_2_Y_028:15 a221oi_2_Y_028:16 747.876187
17 a221oi_2_Y_028:16 a221oi_2_Y_028:17 747.876187
18 a221oi_2_Y_028:17 a221oi_2_Y_028:18 747.876187
19 a221oi_2_Y_028:18 a221oi_2_Y_028:19 747.876187
20 a221oi_2_Y_028:19 a221oi_2_Y_028:20 747.876187
21 a221oi_2_Y_028:20 a221oi_2_Y_028:21 747.876187
22 a221oi_2_Y_028:21 a221oi_2_Y_028:22 747.876187
23 a221oi_2_Y_028:22 a221oi_2_Y_028:23 747.876187
24 a221oi_2_Y_028:23 a221oi_2_Y_028:24 747.876187
25 a221oi_2_Y_028:24 a221oi_2_Y_028:25 747.876187
26 a221oi_2_Y_028:25 a221oi_2_Y_028:26 747.876187
27 a221oi_2_Y_028:26 a221oi_2_Y_028:27 747.876187
28 a221oi_2_Y_028:27 a221oi_2_Y_028:28 747.876187
29 a221oi_2_Y_028:28 a221oi_2_Y_028:29 747.876187
30 a221oi_2_Y_028:29 a221oi_2_Y_028:30 747.876187
31 a221oi_2_Y_028:30 a221oi_2_Y_028:31 747.876187
32 a221oi_2_Y_028:31 a221oi_2_Y_028:32 747.876187
33 a221oi_2_Y_028:32 a221oi_2_Y_028:33 747.876187
34 a221oi_2_Y_028:33 a221oi_2_Y_028:34 747.876187
35 a221oi_2_Y_028:34 a221oi_2_Y_028:35 747.876187
36 a221oi_2_Y_028:35 a221oi_2_Y_028:36 747.876187
37 a221oi_2_Y_028:36 a221oi_2_Y_028:37 747.876187
38 a221oi_2_Y_028:37 a221oi_2_Y_028:38 747.876187
39 a221oi_2_Y_028:38 a221oi_2_Y_028:39 747.876187
40 a221oi_2_Y_028:39 a221oi_2_Y_028:40 747.876187
41 a221oi_2_Y_028:40 a221oi_2_Y_028:41 747.876187
42 a221oi_2_Y_028:41 a221oi_2_Y_028:42 747.876187
43 a221oi_2_Y_028:42 a221oi_2_Y_028:43 747.876187
44 a221oi_2_Y_028:43 a221oi_2_Y_028:44 747.876187
45 a221oi_2_Y_028:44 a221oi_2_Y_028:45 747.876187
46 a221oi_2_Y_028:45 a221oi_2_Y_028:46 747.876187
47 a221oi_2_Y_028:46 a221oi_2_Y_028:47 747.876187
48 a221oi_2_Y_028:47 a221oi_2_Y_028:48 747.876187
49 a221oi_2_Y_028:48 a221oi_2_Y_028:49 747.876187
50 a221oi_2_Y_028:49 a221oi_2_Y_028:50 747.876187
51 a221oi_2_Y_028:50 a221oi_2_Y_028:51 747.876187
52 a221oi_2_Y_028:51 a221oi_2_Y_028:52 747.876187
53 a221oi_2_Y_028:52 a221oi_2_Y_028:53 747.876187
54 a221oi_2_Y_028:53 a221oi_2_Y_028:54 747.876187
55 a221oi_2_Y_028:54 a221oi_2_Y_028:55 747.876187
56 a221oi_2_Y_028:55 a221oi_2_Y_028:56 747.876187
57 a221oi_2_Y_028:56 a221oi_2_Y_028:57 747.876187
58 a221oi_2_Y_028:57 a221oi_2_Y_028:58 747.876187
59 a221oi_2_Y_028:58 a221oi_2_Y_028:59 747.876187
60 a221oi_2_Y_028:59 a221oi_2_Y_028:60 747.876187
61 a221oi_2_Y_028:60 a221oi_2_Y_028:61 747.876187
62 a221oi_2_Y_028:61 u1:A 0
*END
