// Written by abceff nets -seed 1
// Case net a221oi_2_Y_005: a221oi_2 Y driving a htree of fanout 8 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "a221oi_2_Y_005"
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

*D_NET a221oi_2_Y_005 44.814119
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*I u3:B I *D sky130_fd_sc_hd__nand3_1
*I u4:B I *D sky130_fd_sc_hd__xnor2_1
*I u5:A I *D sky130_fd_sc_hd__xnor2_1
*I u6:B I *D sky130_fd_sc_hd__nand2_1
*I u7:B I *D sky130_fd_sc_hd__nand3_1
*I u8:B I *D sky130_fd_sc_hd__nand3_1
*CAP
1 a221oi_2_Y_005:1 0.414945546
2 a221oi_2_Y_005:2 0.829891092
3 a221oi_2_Y_005:3 0.829891092
4 a221oi_2_Y_005:4 0.829891092
5 a221oi_2_Y_005:5 0.829891092
6 a221oi_2_Y_005:6 0.829891092
7 a221oi_2_Y_005:7 0.829891092
8 a221oi_2_Y_005:8 0.829891092
9 a221oi_2_Y_005:9 0.829891092
10 a221oi_2_Y_005:10 1.16184753
11 a221oi_2_Y_005:11 0.746901983
12 a221oi_2_Y_005:12 0.746901983
13 a221oi_2_Y_005:13 0.746901983
14 a221oi_2_Y_005:14 0.746901983
15 a221oi_2_Y_005:15 1.12035297
16 a221oi_2_Y_005:16 0.746901983
17 a221oi_2_Y_005:17 0.746901983
18 a221oi_2_Y_005:18 0.746901983
19 a221oi_2_Y_005:19 0.746901983
20 a221oi_2_Y_005:20 0.995869311
21 a221oi_2_Y_005:21 0.622418319
22 a221oi_2_Y_005:22 0.622418319
23 a221oi_2_Y_005:23 0.31120916
24 a221oi_2_Y_005:24 0.622418319
25 a221oi_2_Y_005:25 0.622418319
26 a221oi_2_Y_005:26 0.31120916
27 a221oi_2_Y_005:27 0.746901983
28 a221oi_2_Y_005:28 0.746901983
29 a221oi_2_Y_005:29 0.746901983
30 a221oi_2_Y_005:30 0.746901983
31 a221oi_2_Y_005:31 0.995869311
32 a221oi_2_Y_005:32 0.622418319
33 a221oi_2_Y_005:33 0.622418319
34 a221oi_2_Y_005:34 0.31120916
35 a221oi_2_Y_005:35 0.622418319
36 a221oi_2_Y_005:36 0.622418319
37 a221oi_2_Y_005:37 0.31120916
38 a221oi_2_Y_005:38 0.746901983
39 a221oi_2_Y_005:39 0.746901983
40 a221oi_2_Y_005:40 0.746901983
41 a221oi_2_Y_005:41 0.746901983
42 a221oi_2_Y_005:42 1.12035297
43 a221oi_2_Y_005:43 0.746901983
44 a221oi_2_Y_005:44 0.746901983
45 a221oi_2_Y_005:45 0.746901983
46 a221oi_2_Y_005:46 0.746901983
47 a221oi_2_Y_005:47 0.995869311
48 a221oi_2_Y_005:48 0.622418319
49 a221oi_2_Y_005:49 0.622418319
50 a221oi_2_Y_005:50 0.31120916
51 a221oi_2_Y_005:51 0.622418319
52 a221oi_2_Y_005:52 0.622418319
53 a221oi_2_Y_005:53 0.31120916
54 a221oi_2_Y_005:54 0.746901983
55 a221oi_2_Y_005:55 0.746901983
56 a221oi_2_Y_005:56 0.746901983
57 a221oi_2_Y_005:57 0.746901983
58 a221oi_2_Y_005:58 0.995869311
59 a221oi_2_Y_005:59 0.622418319
60 a221oi_2_Y_005:60 0.622418319
61 a221oi_2_Y_005:61 0.31120916
62 a221oi_2_Y_005:62 0.622418319
63 a221oi_2_Y_005:63 0.622418319
64 a221oi_2_Y_005:64 0.31120916
*RES
1 u0:Y a221oi_2_Y_005:1 0
2 a221oi_2_Y_005:1 a221oi_2_Y_005:2 712.644735
3 a221oi_2_Y_005:2 a221oi_2_Y_005:3 712.644735
4 a221oi_2_Y_005:3 a221oi_2_Y_005:4 712.644735
5 a221oi_2_Y_005:4 a221oi_2_Y_005:5 712.644735
6 a221oi_2_Y_005:5 a221oi_2_Y_005:6 712.644735
7 a221oi_2_Y_005:6 a221oi_2_Y_005:7 712.644735
8 a221oi_2_Y_005:7 a221oi_2_Y_005:8 712.644735
9 a221oi_2_Y_005:8 a221oi_2_Y_005:9 712.644735
10 a221oi_2_Y_005:9 a221oi_2_Y_005:10 712.644735
11 a221oi_2_Y_005:10 a221oi_2_Y_005:11 641.380262
12 a221oi_2_Y_005:11 a221oi_2_Y_005:12 641.380262
13 a221oi_2_Y_005:12 a221oi_2_Y_005:13 641.380262
14 a221oi_2_Y_005:13 a221oi_2_Y_005:14 641.380262
15 a221oi_2_Y_005:14 a221oi_2_Y_005:15 641.380262
16 a221oi_2_Y_005:15 a221oi_2_Y_005:16 641.380262
17 a221oi_2_Y_005:16 a221oi_2_Y_005:17 641.380262
18 a221oi_2_Y_005:17 a221oi_2_Y_005:18 641.380262
19 a221oi_2_Y_005:18 a221oi_2_Y_005:19 641.380262
20 a221oi_2_Y_005:19 a221oi_2_Y_005:20 641.380262
21 a221oi_2_Y_005:20 a221oi_2_Y_005:21 534.483551
22 a221oi_2_Y_005:21 a221oi_2_Y_005:22 534.483551
23 a221oi_2_Y_005:22 a221oi_2_Y_005:23 534.483551
24 a221oi_2_Y_005:23 u1:A 0
25 a221oi_2_Y_005:20 a221oi_2_Y_005:24 534.483551
26 a221oi_2_Y_005:24 a221oi_2_Y_005:25 534.483551
27 a221oi_2_Y_005:25 a221oi_2_Y_005:26 534.483551
28 a221oi_2_Y_005:26 u2:A 0
29 a221oi_2_Y_005:15 a221oi_2_Y_005:27 641.380262
30 a221oi_2_Y_005:27 a221oi_2_Y_005:28 641.380262
31 a221oi_2_Y_005:28 a221oi_2_Y_005:29 641.380262
32 a221oi_2_Y_005:29 a221oi_2_Y_005:30 641.380262
33 a221oi_2_Y_005:30 a221oi_2_Y_005:31 641.380262
34 a221oi_2_Y_005:31 a221oi_2_Y_005:32 534.483551
35 a221oi_2_Y_005:32 a221oi_2_Y_005:33 534.483551
36 a221oi_2_Y_005:33 a221oi_2_Y_005:34 534.483551
37 a221oi_2_Y_005:34 u3:B 0
38 a221oi_2_Y_005:31 a221oi_2_Y_005:35 534.483551
39 a221oi_2_Y_005:35 a221oi_2_Y_005:36 534.483551
40 a221oi_2_Y_005:36 a221oi_2_Y_005:37 534.483551
41 a221oi_2_Y_005:37 u4:B 0
42 a221oi_2_Y_005:10 a221oi_2_Y_005:38 641.380262
43 a221oi_2_Y_005:38 a221oi_2_Y_005:39 641.380262
44 a221oi_2_Y_005:39 a221oi_2_Y_005:40 641.380262
45 a221oi_2_Y_005:40 a221oi_2_Y_005:41 641.380262
46 a221oi_2_Y_005:41 a221oi_2_Y_005:42 641.380262
47 a221oi_2_Y_005:42 a221oi_2_Y_005:43 641.380262
48 a221oi_2_Y_005:43 a221oi_2_Y_005:44 641.380262
49 a221oi_2_Y_005:44 a221oi_2_Y_005:45 641.380262
50 a221oi_2_Y_005:45 a221oi_2_Y_005:46 641.380262
51 a221oi_2_Y_005:46 a221oi_2_Y_005:47 641.380262
52 a221oi_2_Y_005:47 a221oi_2_Y_005:48 534.483551
53 a221oi_2_Y_005:48 a221oi_2_Y_005:49 534.483551
54 a221oi_2_Y_005:49 a221oi_2_Y_005:50 534.483551
55 a221oi_2_Y_005:50 u5:A 0
56 a221oi_2_Y_005:47 a221oi_2_Y_005:51 534.483551
57 a221oi_2_Y_005:51 a221oi_2_Y_005:52 534.483551
58 a221oi_2_Y_005:52 a221oi_2_Y_005:53 534.483551
59 a221oi_2_Y_005:53 u6:B 0
60 a221oi_2_Y_005:42 a221oi_2_Y_005:54 641.380262
61 a221oi_2_Y_005:54 a221oi_2_Y_005:55 641.380262
62 a221oi_2_Y_005:55 a221oi_2_Y_005:56 641.380262
63 a221oi_2_Y_005:56 a221oi_2_Y_005:57 641.380262
64 a221oi_2_Y_005:57 a221oi_2_Y_005:58 641.380262
65 a221oi_2_Y_005:58 a221oi_2_Y_005:59 534.483551
66 a221oi_2_Y_005:59 a221oi_2_Y_005:60 534.483551
67 a221oi_2_Y_005:60 a221oi_2_Y_005:61 534.483551
68 a221oi_2_Y_005:61 u7:B 0
69 a221oi_2_Y_005:58 a221oi_2_Y_005:62 534.483551
70 a221oi_2_Y_005:62 a221oi_2_Y_005:63 534.483551
71 a221oi_2_Y_005:63 a221oi_2_Y_005:64 534.483551
72 a221oi_2_Y_005:64 u8:B 0
*END
