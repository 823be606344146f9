// Written by abceff nets -seed 1
// Case net xnor2_1_Y_001: xnor2_1 Y driving a htree of fanout 2 in met2
*SPEF "IEEE 1481-1998"
*DESIGN "xnor2_1_Y_001"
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

*D_NET xnor2_1_Y_001 46.4597964
*CONN
*I u0:Y O *D sky130_fd_sc_hd__xnor2_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 xnor2_1_Y_001:1 0.38716497
2 xnor2_1_Y_001:2 0.77432994
3 xnor2_1_Y_001:3 0.77432994
4 xnor2_1_Y_001:4 0.77432994
5 xnor2_1_Y_001:5 0.77432994
6 xnor2_1_Y_001:6 0.77432994
7 xnor2_1_Y_001:7 0.77432994
8 xnor2_1_Y_001:8 0.77432994
9 xnor2_1_Y_001:9 0.77432994
10 xnor2_1_Y_001:10 0.77432994
11 xnor2_1_Y_001:11 0.77432994
12 xnor2_1_Y_001:12 0.77432994
13 xnor2_1_Y_001:13 0.77432994
14 xnor2_1_Y_001:14 0.77432994
15 xnor2_1_Y_001:15 0.77432994
16 xnor2_1_Y_001:16 0.77432994
17 xnor2_1_Y_001:17 0.77432994
18 xnor2_1_Y_001:18 0.77432994
19 xnor2_1_Y_001:19 0.77432994
20 xnor2_1_Y_001:20 0.77432994
21 xnor2_1_Y_001:21 0.77432994
22 xnor2_1_Y_001:22 0.77432994
23 xnor2_1_Y_001:23 0.77432994
24 xnor2_1_Y_001:24 0.77432994
25 xnor2_1_Y_001:25 0.77432994
26 xnor2_1_Y_001:26 0.77432994
27 xnor2_1_Y_001:27 0.77432994
28 xnor2_1_Y_001:28 0.77432994
29 xnor2_1_Y_001:29 0.77432994
30 xnor2_1_Y_001:30 0.77432994
31 xnor2_1_Y_001:31 1.16149491
32 xnor2_1_Y_001:32 0.77432994
33 xnor2_1_Y_001:33 0.77432994
34 xnor2_1_Y_001:34 0.77432994
35 xnor2_1_Y_001:35 0.77432994
36 xnor2_1_Y_001:36 0.77432994
37 xnor2_1_Y_001:37 0.77432994
38 xnor2_1_Y_001:38 0.77432994
39 xnor2_1_Y_001:39 0.77432994
40 xnor2_1_Y_001:40 0.77432994
41 xnor2_1_Y_001:41 0.77432994
42 xnor2_1_Y_001:42 0.77432994
43 xnor2_1_Y_001:43 0.77432994
44 xnor2_1_Y_001:44 0.77432994
45 xnor2_1_Y_001:45 0.77432994
46 xnor2_1_Y_001:46 0.38716497
47 xnor2_1_Y_001:47 0.77432994
48 xnor2_1_Y_001:48 0.77432994
49 xnor2_1_Y_001:49 0.77432994
50 xnor2_1_Y_001:50 0.77432994
51 xnor2_1_Y_001:51 0.77432994
52 xnor2_1_Y_001:52 0.77432994
53 xnor2_1_Y_001:53 0.77432994
54 xnor2_1_Y_001:54 0.77432994
55 xnor2_1_Y_001:55 0.77432994
56 xnor2_1_Y_001:56 0.77432994
57 xnor2_1_Y_001:57 0.77432994
58 xnor2_1_Y_001:58 0.77432994
59 xnor2_1_Y_001:59 0.77432994
60 xnor2_1_Y_001:60 0.77432994
61 xnor2_1_Y_001:61 0.38716497
*RES
1 u0:Y xnor2_1_Y_001:1 0
2 xnor2_1_Y_001:1 xnor2_1_Y_001:2 8.87619348
3 xnor2_1_Y_001:2 xnor2_1_Y_001:3 8.87619348
4 xnor2_1_Y_001:3 xnor2_1_Y_001:4 8.87619348
5 xnor2_1_Y_001:4 xnor2_1_Y_001:5 8.87619348
6 xnor2_1_Y_001:5 xnor2_1_Y_001:6 8.87619348
7 xnor2_1_Y_001:6 xnor2_1_Y_001:7 8.87619348
8 xnor2_1_Y_001:7 xnor2_1_Y_001:8 8.87619348
9 xnor2_1_Y_001:8 xnor2_1_Y_001:9 8.87619348
10 xnor2_1_Y_001:9 xnor2_1_Y_001:10 8.87619348
11 xnor2_1_Y_001:10 xnor2_1_Y_001:11 8.87619348
12 xnor2_1_Y_001:11 xnor2_1_Y_001:12 8.87619348
13 xnor2_1_Y_001:12 xnor2_1_Y_001:13 8.87619348
14 xnor2_1_Y_001:13 xnor2_1_Y_001:14 8.87619348
15 xnor2_1_Y_001:14 xnor2_1_Y_001:15 8.87619348
16 xnor2_1_Y_001:15 xnor2_1_Y_001:16 8.87619348
17 xnor2_1_Y_001:16 xnor2_1_Y_001:17 8.87619348
18 xnor2_1_Y_001:17 xnor2_1_Y_001:18 8.87619348
19 xnor2_1_Y_001:18 xnor2_1_Y_001:19 8.87619348
20 xnor2_1_Y_001:19 xnor2_1_Y_001:20 8.87619348
21 xnor2_1_Y_001:20 xnor2_1_Y_001:21 8.87619348
22 xnor2_1_Y_001:21 xnor2_1_Y_001:22 8.87619348
23 xnor2_1_Y_001:22 xnor2_1_Y_001:23 8.87619348
24 xnor2_1_Y_001:23 xnor2_1_Y_001:24 8.87619348
25 xnor2_1_Y_001:24 xnor2_1_Y_001:25 8.87619348
26 xnor2_1_Y_001:25 xnor2_1_Y_001:26 8.87619348
27 xnor2_1_Y_001:26 xnor2_1_Y_001:27 8.87619348
28 xnor2_1_Y_001:27 xnor2_1_Y_001:28 8.87619348
29 xnor2_1_Y_001:28 xnor2_1_Y_001:29 8.87619348
30 xnor2_1_Y_001:29 xnor2_1_Y_001:30 8.87619348
31 xnor2_1_Y_001:30 xnor2_1_Y_001:31 8.87619348
32 xnor2_1_Y_001:31 xnor2_1_Y_001:32 8.87619348
33 xnor2_1_Y_001:32 xnor2_1_Y_001:33 8.87619348
34 xnor2_1_Y_001:33 xnor2_1_Y_001:34 8.87619348
35 xnor2_1_Y_001:34 xnor2_1_Y_001:35 8.87619348
36 xnor2_1_Y_001:35 xnor2_1_Y_001:36 8.87619348
37 xnor2_1_Y_001:36 xnor2_1_Y_001:37 8.87619348
38 xnor2_1_Y_001:37 xnor2_1_Y_001:38 8.87619348
39 xnor2_1_Y_001:38 xnor2_1_Y_001:39 8.87619348
40 xnor2_1_Y_001:39 xnor2_1_Y_001:40 8.87619348
41 xnor2_1_Y_001:40 xnor2_1_Y_001:41 8.87619348
42 xnor2_1_Y_001:41 xnor2_1_Y_001:42 8.87619348
43 xnor2_1_Y_001:42 xnor2_1_Y_001:43 8.87619348
44 xnor2_1_Y_001:43 xnor2_1_Y_001:44 8.87619348
45 xnor2_1_Y_001:44 xnor2_1_Y_001:45 8.87619348
46 xnor2_1_Y_001:45 xnor2_1_Y_001:46 8.87619348
47 xnor2_1_Y_001:46 u1:B 0
48 xnor2_1_Y_001:31 xnor2_1_Y_001:47 8.87619348
49 xnor2_1_Y_001:47 xnor2_1_Y_001:48 8.87619348
50 xnor2_1_Y_001:48 xnor2_1_Y_001:49 8.87619348
51 xnor2_1_Y_001:49 xnor2_1_Y_001:50 8.87619348
52 xnor2_1_Y_001:50 xnor2_1_Y_001:51 8.87619348
53 xnor2_1_Y_001:51 xnor2_1_Y_001:52 8.87619348
54 xnor2_1_Y_001:52 xnor2_1_Y_001:53 8.87619348
55 xnor2_1_Y_001:53 xnor2_1_Y_001:54 8.87619348
56 xnor2_1_Y_001:54 xnor2_1_Y_001:55 8.87619348
57 xnor2_1_Y_001:55 xnor2_1_Y_001:56 8.87619348
58 xnor2_1_Y_001:56 xnor2_1_Y_001:57 8.87619348
59 xnor2_1_Y_001:57 xnor2_1_Y_001:58 8.87619348
60 xnor2_1_Y_001:58 xnor2_1_Y_001:59 8.87619348
61 xnor2_1_Y_001:59 xnor2_1_Y_001:60 8.87619348
62 xnor2_1_Y_001:60 xnor2_1_Y_001:61 8.87619348
63 xnor2_1_Y_001:61 u2:A 0
*END
