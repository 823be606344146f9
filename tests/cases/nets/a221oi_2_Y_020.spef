// Written by abceff nets -seed 1
// Case net a221oi_2_Y_020: a221oi_2 Y driving a htree of fanout 2 in met2
*SPEF "IEEE 1481-1998"
*DESIGN "a221oi_2_Y_020"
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

*D_NET a221oi_2_Y_020 53.1309338
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 a221oi_2_Y_020:1 0.37950667
2 a221oi_2_Y_020:2 0.759013341
3 a221oi_2_Y_020:3 0.759013341
4 a221oi_2_Y_020:4 0.759013341
5 a221oi_2_Y_020:5 0.759013341
6 a221oi_2_Y_020:6 0.759013341
7 a221oi_2_Y_020:7 0.759013341
8 a221oi_2_Y_020:8 0.759013341
9 a221oi_2_Y_020:9 0.759013341
10 a221oi_2_Y_020:10 0.759013341
11 a221oi_2_Y_020:11 0.759013341
12 a221oi_2_Y_020:12 0.759013341
13 a221oi_2_Y_020:13 0.759013341
14 a221oi_2_Y_020:14 0.759013341
15 a221oi_2_Y_020:15 0.759013341
16 a221oi_2_Y_020:16 0.759013341
17 a221oi_2_Y_020:17 0.759013341
18 a221oi_2_Y_020:18 0.759013341
19 a221oi_2_Y_020:19 0.759013341
20 a221oi_2_Y_020:20 0.759013341
21 a221oi_2_Y_020:21 0.759013341
22 a221oi_2_Y_020:22 0.759013341
23 a221oi_2_Y_020:23 0.759013341
24 a221oi_2_Y_020:24 0.759013341
25 a221oi_2_Y_020:25 0.759013341
26 a221oi_2_Y_020:26 0.759013341
27 a221oi_2_Y_020:27 0.759013341
28 a221oi_2_Y_020:28 0.759013341
29 a221oi_2_Y_020:29 0.759013341
30 a221oi_2_Y_020:30 0.759013341
31 a221oi_2_Y_020:31 0.759013341
32 a221oi_2_Y_020:32 0.759013341
33 a221oi_2_Y_020:33 0.759013341
34 a221oi_2_Y_020:34 0.759013341
35 a221oi_2_Y_020:35 0.759013341
36 a221oi_2_Y_020:36 1.11743631
37 a221oi_2_Y_020:37 0.737929637
38 a221oi_2_Y_020:38 0.737929637
39 a221oi_2_Y_020:39 0.737929637
40 a221oi_2_Y_020:40 0.737929637
41 a221oi_2_Y_020:41 0.737929637
42 a221oi_2_Y_020:42 0.737929637
43 a221oi_2_Y_020:43 0.737929637
44 a221oi_2_Y_020:44 0.737929637
45 a221oi_2_Y_020:45 0.737929637
46 a221oi_2_Y_020:46 0.737929637
47 a221oi_2_Y_020:47 0.737929637
48 a221oi_2_Y_020:48 0.737929637
49 a221oi_2_Y_020:49 0.737929637
50 a221oi_2_Y_020:50 0.737929637
51 a221oi_2_Y_020:51 0.737929637
52 a221oi_2_Y_020:52 0.737929637
53 a221oi_2_Y_020:53 0.737929637
54 a221oi_2_Y_020:54 0.368964818
55 a221oi_2_Y_020:55 0.737929637
56 a221oi_2_Y_020:56 0.737929637
57 a221oi_2_Y_020:57 0.737929637
58 a221oi_2_Y_020:58 0.737929637
59 a221oi_2_Y_020:59 0.737929637
60 a221oi_2_Y_020:60 0.737929637
61 a221oi_2_Y_020:61 0.737929637
62 a221oi_2_Y_020:62 0.737929637
63 a221oi_2_Y_020:63 0.737929637
64 a221oi_2_Y_020:64 0.737929637
65 a221oi_2_Y_020:65 0.737929637
66 a221oi_2_Y_020:66 0.737929637
67 a221oi_2_Y_020:67 0.737929637
68 a221oi_2_Y_020:68 0.737929637
69 a221oi_2_Y_020:69 0.737929637
70 a221oi_2_Y_020:70 0.737929637
71 a221oi_2_Y_020:71 0.737929637
72 a221oi_2_Y_020:72 0.368964818
*RES
1 u0:Y a221oi_2_Y_020:1 0
2 a221oi_2_Y_020:1 a221oi_2_Y_020:2 8.70061833
3 a221oi_2_Y_020:2 a221oi_2_Y_020:3 8.70061833
4 a221oi_2_Y_020:3 a221oi_2_Y_020:4 8.70061833
5 a221oi_2_Y_020:4 a221oi_2_Y_020:5 8.70061833
6 a221oi_2_Y_020:5 a221oi_2_Y_020:6 8.70061833
7 a221oi_2_Y_020:6 a221oi_2_Y_020:7 8.70061833
8 a221oi_2_Y_020:7 a221oi_2_Y_020:8 8.70061833
9 a221oi_2_Y_020:8 a221oi_2_Y_020:9 8.70061833
10 a221oi_2_Y_020:9 a221oi_2_Y_020:10 8.70061833
11 a221oi_2_Y_020:10 a221oi_2_Y_020:11 8.70061833
12 a221oi_2_Y_020:11 a221oi_2_Y_020:12 8.70061833
13 a221oi_2_Y_020:12 a221oi_2_Y_020:13 8.70061833
14 a221oi_2_Y_020:13 a221oi_2_Y_020:14 8.70061833
15 a221oi_2_Y_020:14 a221oi_2_Y_020:15 8.70061833
16 a221oi_2_Y_020:15 a221oi_2_Y_020:16 8.70061833
17 a221oi_2_Y_020:16 a221oi_2_Y_020:17 8.70061833
18 a221oi_2_Y_020:17 a221oi_2_Y_020:18 8.70061833
19 a221oi_2_Y_020:18 a221oi_2_Y_020:19 8.70061833
20 a221oi_2_Y_020:19 a221oi_2_Y_020:20 8.70061833
21 a221oi_2_Y_020:20 a221oi_2_Y_020:21 8.70061833
22 a221oi_2_Y_020:21 a221oi_2_Y_020:22 8.70061833
23 a221oi_2_Y_020:22 a221oi_2_Y_020:23 8.70061833
24 a221oi_2_Y_020:23 a221oi_2_Y_020:24 8.70061833
25 a221oi_2_Y_020:24 a221oi_2_Y_020:25 8.70061833
26 a221oi_2_Y_020:25 a221oi_2_Y_020:26 8.70061833
27 a221oi_2_Y_020:26 a221oi_2_Y_020:27 8.70061833
28 a221oi_2_Y_020:27 a221oi_2_Y_020:28 8.70061833
29 a221oi_2_Y_020:28 a221oi_2_Y_020:29 8.70061833
30 a221oi_2_Y_020:29 a221oi_2_Y_020:30 8.70061833
31 a221oi_2_Y_020:30 a221oi_2_Y_020:31 8.70061833
32 a221oi_2_Y_020:31 a221oi_2_Y_020:32 8.70061833
33 a221oi_2_Y_020:32 a221oi_2_Y_020:33 8.70061833
34 a221oi_2_Y_020:33 a221oi_2_Y_020:34 8.70061833
35 a221oi_2_Y_020:34 a221oi_2_Y_020:35 8.70061833
36 a221oi_2_Y_020:35 a221oi_2_Y_020:36 8.70061833
37 a221oi_2_Y_020:36 a221oi_2_Y_020:37 8.45893448
38 a221oi_2_Y_020:37 a221oi_2_Y_020:38 8.45893448
39 a221oi_2_Y_020:38 a221oi_2_Y_020:39 8.45893448
40 a221oi_2_Y_020:39 a221oi_2_Y_020:40 8.45893448
41 a221oi_2_Y_020:40 a221oi_2_Y_020:41 8.45893448
42 a221oi_2_Y_020:41 a221oi_2_Y_020:42 8.45893448
43 a221oi_2_Y_020:42 a221oi_2_Y_020:43 8.45893448
44 a221oi_2_Y_020:43 a221oi_2_Y_020:44 8.45893448
45 a221oi_2_Y_020:44 a221oi_2_Y_020:45 8.45893448
46 a221oi_2_Y_020:45 a221oi_2_Y_020:46 8.45893448
47 a221oi_2_Y_020:46 a221oi_2_Y_020:47 8.45893448
48 a221oi_2_Y_020:47 a221oi_2_Y_020:48 8.45893448
49 a221oi_2_Y_020:48 a221oi_2_Y_020:49 8.45893448
50 a221oi_2_Y_020:49 a221oi_2_Y_020:50 8.45893448
51 a221oi_2_Y_020:50 a221oi_2_Y_020:51 8.45893448
52 a221oi_2_Y_020:51 a221oi_2_Y_020:52 8.45893448
53 a221oi_2_Y_020:52 a221oi_2_Y_020:53 8.45893448
54 a221oi_2_Y_020:53 a221oi_2_Y_020:54 8.45893448
55 a221oi_2_Y_020:54 u1:A 0
56 a221oi_2_Y_020:36 a221oi_2_Y_020:55 8.45893448
57 a221oi_2_Y_020:55 a221oi_2_Y_020:56 8.45893448
58 a221oi_2_Y_020:56 a221oi_2_Y_020:57 8.45893448
59 a221oi_2_Y_020:57 a221oi_2_Y_020:58 8.45893448
60 a221oi_2_Y_020:58 a221oi_2_Y_020:59 8.45893448
61 a221oi_2_Y_020:59 a221oi_2_Y_020:60 8.45893448
62 a221oi_2_Y_020:60 a221oi_2_Y_020:61 8.45893448
63 a221oi_2_Y_020:61 a221oi_2_Y_020:62 8.45893448
64 a221oi_2_Y_020:62 a221oi_2_Y_020:63 8.45893448
65 a221oi_2_Y_020:63 a221oi_2_Y_020:64 8.45893448
66 a221oi_2_Y_020:64 a221oi_2_Y_020:65 8.45893448
67 a221oi_2_Y_020:65 a221oi_2_Y_020:66 8.45893448
68 a221oi_2_Y_020:66 a221oi_2_Y_020:67 8.45893448
69 a221oi_2_Y_020:67 a221oi_2_Y_020:68 8.45893448
70 a221oi_2_Y_020:68 a221oi_2_Y_020:69 8.45893448
71 a221oi_2_Y_020:69 a221oi_2_Y_020:70 8.45893448
72 a221oi_2_Y_020:70 a221oi_2_Y_020:71 8.45893448
73 a221oi_2_Y_020:71 a221oi_2_Y_020:72 8.45893448
74 a221oi_2_Y_020:72 u2:A 0
*END
