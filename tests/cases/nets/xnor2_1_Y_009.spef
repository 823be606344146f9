// Written by abceff nets -seed 1
// Case net xnor2_1_Y_009: xnor2_1 Y driving a comb of fanout 8 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "xnor2_1_Y_009"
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

*D_NET xnor2_1_Y_009 43.5381047
*CONN
*I u0:Y O *D sky130_fd_sc_hd__xnor2_1
*I u1:C I *D sky130_fd_sc_hd__nand3_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*I u3:A I *D sky130_fd_sc_hd__nand2_1
*I u4:A I *D sky130_fd_sc_hd__nand2_1
*I u5:A I *D sky130_fd_sc_hd__xnor2_1
*I u6:B I *D sky130_fd_sc_hd__xnor2_1
*I u7:B I *D sky130_fd_sc_hd__nand2_1
*I u8:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 xnor2_1_Y_009:1 0.30234795
2 xnor2_1_Y_009:2 0.604695899
3 xnor2_1_Y_009:3 0.604695899
4 xnor2_1_Y_009:4 0.967513439
5 xnor2_1_Y_009:5 0.725635079
6 xnor2_1_Y_009:6 0.725635079
7 xnor2_1_Y_009:7 0.725635079
8 xnor2_1_Y_009:8 0.725635079
9 xnor2_1_Y_009:9 0.362817539
10 xnor2_1_Y_009:10 0.604695899
11 xnor2_1_Y_009:11 0.604695899
12 xnor2_1_Y_009:12 0.967513439
13 xnor2_1_Y_009:13 0.725635079
14 xnor2_1_Y_009:14 0.725635079
15 xnor2_1_Y_009:15 0.725635079
16 xnor2_1_Y_009:16 0.725635079
17 xnor2_1_Y_009:17 0.362817539
18 xnor2_1_Y_009:18 0.604695899
19 xnor2_1_Y_009:19 0.604695899
20 xnor2_1_Y_009:20 0.967513439
21 xnor2_1_Y_009:21 0.725635079
22 xnor2_1_Y_009:22 0.725635079
23 xnor2_1_Y_009:23 0.725635079
24 xnor2_1_Y_009:24 0.725635079
25 xnor2_1_Y_009:25 0.362817539
26 xnor2_1_Y_009:26 0.604695899
27 xnor2_1_Y_009:27 0.604695899
28 xnor2_1_Y_009:28 0.967513439
29 xnor2_1_Y_009:29 0.725635079
30 xnor2_1_Y_009:30 0.725635079
31 xnor2_1_Y_009:31 0.725635079
32 xnor2_1_Y_009:32 0.725635079
33 xnor2_1_Y_009:33 0.362817539
34 xnor2_1_Y_009:34 0.604695899
35 xnor2_1_Y_009:35 0.604695899
36 xnor2_1_Y_009:36 0.967513439
37 xnor2_1_Y_009:37 0.725635079
38 xnor2_1_Y_009:38 0.725635079
39 xnor2_1_Y_009:39 0.725635079
40 xnor2_1_Y_009:40 0.725635079
41 xnor2_1_Y_009:41 0.362817539
42 xnor2_1_Y_009:42 0.604695899
43 xnor2_1_Y_009:43 0.604695899
44 xnor2_1_Y_009:44 0.967513439
45 xnor2_1_Y_009:45 0.725635079
46 xnor2_1_Y_009:46 0.725635079
47 xnor2_1_Y_009:47 0.725635079
48 xnor2_1_Y_009:48 0.725635079
49 xnor2_1_Y_009:49 0.362817539
50 xnor2_1_Y_009:50 0.604695899
51 xnor2_1_Y_009:51 0.604695899
52 xnor2_1_Y_009:52 0.967513439
53 xnor2_1_Y_009:53 0.725635079
54 xnor2_1_Y_009:54 0.725635079
55 xnor2_1_Y_009:55 0.725635079
56 xnor2_1_Y_009:56 0.725635079
57 xnor2_1_Y_009:57 0.362817539
58 xnor2_1_Y_009:58 0.604695899
59 xnor2_1_Y_009:59 0.604695899
60 xnor2_1_Y_009:60 0.665165489
61 xnor2_1_Y_009:61 0.725635079
62 xnor2_1_Y_009:62 0.725635079
63 xnor2_1_Y_009:63 0.725635079
64 xnor2_1_Y_009:64 0.725635079
65 xnor2_1_Y_009:65 0.362817539
*RES
1 u0:Y xnor2_1_Y_009:1 0
2 xnor2_1_Y_009:1 xnor2_1_Y_009:2 519.264941
3 xnor2_1_Y_009:2 xnor2_1_Y_009:3 519.264941
4 xnor2_1_Y_009:3 xnor2_1_Y_009:4 519.264941
5 xnor2_1_Y_009:4 xnor2_1_Y_009:5 623.117929
6 xnor2_1_Y_009:5 xnor2_1_Y_009:6 623.117929
7 xnor2_1_Y_009:6 xnor2_1_Y_009:7 623.117929
8 xnor2_1_Y_009:7 xnor2_1_Y_009:8 623.117929
9 xnor2_1_Y_009:8 xnor2_1_Y_009:9 623.117929
10 xnor2_1_Y_009:9 u1:C 0
11 xnor2_1_Y_009:4 xnor2_1_Y_009:10 519.264941
12 xnor2_1_Y_009:10 xnor2_1_Y_009:11 519.264941
13 xnor2_1_Y_009:11 xnor2_1_Y_009:12 519.264941
14 xnor2_1_Y_009:12 xnor2_1_Y_009:13 623.117929
15 xnor2_1_Y_009:13 xnor2_1_Y_009:14 623.117929
16 xnor2_1_Y_009:14 xnor2_1_Y_009:15 623.117929
17 xnor2_1_Y_009:15 xnor2_1_Y_009:16 623.117929
18 xnor2_1_Y_009:16 xnor2_1_Y_009:17 623.117929
19 xnor2_1_Y_009:17 u2:A 0
20 xnor2_1_Y_009:12 xnor2_1_Y_009:18 519.264941
21 xnor2_1_Y_009:18 xnor2_1_Y_009:19 519.264941
22 xnor2_1_Y_009:19 xnor2_1_Y_009:20 519.264941
23 xnor2_1_Y_009:20 xnor2_1_Y_009:21 623.117929
24 xnor2_1_Y_009:21 xnor2_1_Y_009:22 623.117929
25 xnor2_1_Y_009:22 xnor2_1_Y_009:23 623.117929
26 xnor2_1_Y_009:23 xnor2_1_Y_009:24 623.117929
27 xnor2_1_Y_009:24 xnor2_1_Y_009:25 623.117929
28 xnor2_1_Y_009:25 u3:A 0
29 xnor2_1_Y_009:20 xnor2_1_Y_009:26 519.264941
30 xnor2_1_Y_009:26 xnor2_1_Y_009:27 519.264941
31 xnor2_1_Y_009:27 xnor2_1_Y_009:28 519.264941
32 xnor2_1_Y_009:28 xnor2_1_Y_009:29 623.117929
33 xnor2_1_Y_009:29 xnor2_1_Y_009:30 623.117929
34 xnor2_1_Y_009:30 xnor2_1_Y_009:31 623.117929
35 xnor2_1_Y_009:31 xnor2_1_Y_009:32 623.117929
36 xnor2_1_Y_009:32 xnor2_1_Y_009:33 623.117929
37 xnor2_1_Y_009:33 u4:A 0
38 xnor2_1_Y_009:28 xnor2_1_Y_009:34 519.264941
39 xnor2_1_Y_009:34 xnor2_1_Y_009:35 519.264941
40 xnor2_1_Y_009:35 xnor2_1_Y_009:36 519.264941
41 xnor2_1_Y_009:36 xnor2_1_Y_009:37 623.117929
42 xnor2_1_Y_009:37 xnor2_1_Y_009:38 623.117929
43 xnor2_1_Y_009:38 xnor2_1_Y_009:39 623.117929
44 xnor2_1_Y_009:39 xnor2_1_Y_009:40 623.117929
45 xnor2_1_Y_009:40 xnor2_1_Y_009:41 623.117929
46 xnor2_1_Y_009:41 u5:A 0
47 xnor2_1_Y_009:36 xnor2_1_Y_009:42 519.264941
48 xnor2_1_Y_009:42 xnor2_1_Y_009:43 519.264941
49 xnor2_1_Y_009:43 xnor2_1_Y_009:44 519.264941
50 xnor2_1_Y_009:44 xnor2_1_Y_009:45 623.117929
51 xnor2_1_Y_009:45 xnor2_1_Y_009:46 623.117929
52 xnor2_1_Y_009:46 xnor2_1_Y_009:47 623.117929
53 xnor2_1_Y_009:47 xnor2_1_Y_009:48 623.117929
54 xnor2_1_Y_009:48 xnor2_1_Y_009:49 623.117929
55 xnor2_1_Y_009:49 u6:B 0
56 xnor2_1_Y_009:44 xnor2_1_Y_009:50 519.264941
57 xnor2_1_Y_009:50 xnor2_1_Y_009:51 519.264941
58 xnor2_1_Y_009:51 xnor2_1_Y_009:52 519.264941
59 xnor2_1_Y_009:52 xnor2_1_Y_009:53 623.117929
60 xnor2_1_Y_009:53 xnor2_1_Y_009:54 623.117929
61 xnor2_1_Y_009:54 xnor2_1_Y_009:55 623.117929
62 xnor2_1_Y_009:55 xnor2_1_Y_009:56 623.117929
63 xnor2_1_Y_009:56 xnor2_1_Y_009:57 623.117929
64 xnor2_1_Y_009:57 u7:B 0
65 xnor2_1_Y_009:52 xnor2_1_Y_009:58 519.264941
66 xnor2_1_Y_009:58 xnor2_1_Y_009:59 519.264941
67 xnor2_1_Y_009:59 xnor2_1_Y_009:60 519.264941
68 xnor2_1_Y_009:60 xnor2_1_Y_009:61 623.117929
69 xnor2_1_Y_009:61 xnor2_1_Y_009:62 623.117929
70 xnor2_1_Y_009:62 xnor2_1_Y_009:63 623.117929
71 xnor2_1_Y_009:63 xnor2_1_Y_009:64 623.117929
72 xnor2_1_Y_009:64 xnor2_1_Y_009:65 623.117929
73 xnor2_1_Y_009:65 u8:A 0
*END
