// Written by abceff nets -seed 1
// Case net xnor2_1_Y_013: xnor2_1 Y driving a comb of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "xnor2_1_Y_013"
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

*D_NET xnor2_1_Y_013 53.5808952
*CONN
*I u0:Y O *D sky130_fd_sc_hd__xnor2_1
*I u1:C I *D sky130_fd_sc_hd__nand3_1
*CAP
1 xnor2_1_Y_013:1 0.437395063
2 xnor2_1_Y_013:2 0.874790126
3 xnor2_1_Y_013:3 0.874790126
4 xnor2_1_Y_013:4 0.874790126
5 xnor2_1_Y_013:5 0.874790126
6 xnor2_1_Y_013:6 0.874790126
7 xnor2_1_Y_013:7 0.874790126
8 xnor2_1_Y_013:8 0.874790126
9 xnor2_1_Y_013:9 0.874790126
10 xnor2_1_Y_013:10 0.874790126
11 xnor2_1_Y_013:11 0.874790126
12 xnor2_1_Y_013:12 0.874790126
13 xnor2_1_Y_013:13 0.874790126
14 xnor2_1_Y_013:14 0.874790126
15 xnor2_1_Y_013:15 0.874790126
16 xnor2_1_Y_013:16 0.874790126
17 xnor2_1_Y_013:17 0.874790126
18 xnor2_1_Y_013:18 0.874790126
19 xnor2_1_Y_013:19 0.874790126
20 xnor2_1_Y_013:20 0.874790126
21 xnor2_1_Y_013:21 0.874790126
22 xnor2_1_Y_013:22 0.874790126
23 xnor2_1_Y_013:23 0.874790126
24 xnor2_1_Y_013:24 0.874790126
25 xnor2_1_Y_013:25 0.874790126
26 xnor2_1_Y_013:26 0.874790126
27 xnor2_1_Y_013:27 0.874790126
28 xnor2_1_Y_013:28 0.874790126
29 xnor2_1_Y_013:29 0.874790126
30 xnor2_1_Y_013:30 0.874790126
31 xnor2_1_Y_013:31 0.874790126
32 xnor2_1_Y_013:32 0.874790126
33 xnor2_1_Y_013:33 0.874790126
34 xnor2_1_Y_013:34 0.874790126
35 xnor2_1_Y_013:35 0.874790126
36 xnor2_1_Y_013:36 0.874790126
37 xnor2_1_Y_013:37 0.874790126
38 xnor2_1_Y_013:38 0.874790126
39 xnor2_1_Y_013:39 0.874790126
40 xnor2_1_Y_013:40 0.874790126
41 xnor2_1_Y_013:41 0.874790126
42 xnor2_1_Y_013:42 0.874790126
43 xnor2_1_Y_013:43 0.874790126
44 xnor2_1_Y_013:44 0.874790126
45 xnor2_1_Y_013:45 0.874790126
46 xnor2_1_Y_013:46 0.874790126
47 xnor2_1_Y_013:47 0.874790126
48 xnor2_1_Y_013:48 0.874790126
49 xnor2_1_Y_013:49 0.874790126
50 xnor2_1_Y_013:50 0.849555795
51 xnor2_1_Y_013:51 0.824321465
52 xnor2_1_Y_013:52 0.824321465
53 xnor2_1_Y_013:53 0.824321465
54 xnor2_1_Y_013:54 0.824321465
55 xnor2_1_Y_013:55 0.824321465
56 xnor2_1_Y_013:56 0.824321465
57 xnor2_1_Y_013:57 0.824321465
58 xnor2_1_Y_013:58 0.824321465
59 xnor2_1_Y_013:59 0.824321465
60 xnor2_1_Y_013:60 0.824321465
61 xnor2_1_Y_013:61 0.824321465
62 xnor2_1_Y_013:62 0.824321465
63 xnor2_1_Y_013:63 0.412160732
*RES
1 u0:Y xnor2_1_Y_013:1 0
2 xnor2_1_Y_013:1 xnor2_1_Y_013:2 751.200469
3 xnor2_1_Y_013:2 xnor2_1_Y_013:3 751.200469
4 xnor2_1_Y_013:3 xnor2_1_Y_013:4 751.200469
5 xnor2_1_Y_013:4 xnor2_1_Y_013:5 751.200469
6 xnor2_1_Y_013:5 xnor2_1_Y_013:6 751.200469
7 xnor2_1_Y_013:6 xnor2_1_Y_013:7 751.200469
8 xnor2_1_Y_013:7 xnor2_1_Y_013:8 751.200469
9 xnor2_1_Y_013:8 xnor2_1_Y_013:9 751.200469
10 xnor2_1_Y_013:9 xnor2_1_Y_013:10 751.200469
11 xnor2_1_Y_013:10 xnor2_1_Y_013:11 751.200469
12 xnor2_1_Y_013:11 xnor2_1_Y_013:12 751.200469
13 xnor2_1_Y_013:12 xnor2_1_Y_013:13 751.200469
14 xnor2_1_Y_013:13 xnor2_1_Y_013:14 751.200469
15 xnor2_1_Y_013:14 xnor2_1_Y_013:15 751.200469
16 xnor2_1_Y_013:15 xnor2_1_Y_013:16 751.200469
17 xnor2_1_Y_013:16 xnor2_1_Y_013:17 751.200469
18 xnor2_1_Y_013:17 xnor2_1_Y_013:18 751.200469
19 xnor2_1_Y_013:18 xnor2_1_Y_013:19 751.200469
20 xnor2_1_Y_013:19 xnor2_1_Y_013:20 751.200469
21 xnor2_1_Y_013:20 xnor2_1_Y_013:21 751.200469
22 xnor2_1_Y_013:21 xnor2_1_Y_013:22 751.200469
23 xnor2_1_Y_013:22 xnor2_1_Y_013:23 751.200469
24 xnor2_1_Y_013:23 xnor2_1_Y_013:24 751.200469
25 xnor2_1_Y_013:24 xnor2_1_Y_013:25 751.200469
26 xnor2_1_Y_013:25 xnor2_1_Y_013:26 751.200469
27 xnor2_1_Y_013:26 xnor2_1_Y_013:27 751.200469
28 xnor2_1_Y_013:27 xnor2_1_Y_013:28 751.200469
29 xnor2_1_Y_013:28 xnor2_1_Y_013:29 751.200469
30 xnor2_1_Y_013:29 xnor2_1_Y_013:30 751.200469
31 xnor2_1_Y_013:30 xnor2_1_Y_013:31 751.200469
32 xnor2_1_Y_013:31 xnor2_1_Y_013:32 751.200469
33 xnor2_1_Y_013:32 xnor2_1_Y_013:33 751.200469
34 xnor2_1_Y_013:33 xnor2_1_Y_013:34 751.200469
35 xnor2_1_Y_013:34 xnor2_1_Y_013:35 751.200469
36 xnor2_1_Y_013:35 xnor2_1_Y_013:36 751.200469
37 xnor2_1_Y_013:36 xnor2_1_Y_013:37 751.200469
38 xnor2_1_Y_013:37 xnor2_1_Y_013:38 751.200469
39 xnor2_1_Y_013:38 xnor2_1_Y_013:39 751.200469
40 xnor2_1_Y_013:39 xnor2_1_Y_013:40 751.200469
41 xnor2_1_Y_013:40 xnor2_1_Y_013:41 751.200469
42 xnor2_1_Y_013:41 xnor2_1_Y_013:42 751.200469
43 xnor2_1_Y_013:42 xnor2_1_Y_013:43 751.200469
44 xnor2_1_Y_013:43 xnor2_1_Y_013:44 751.200469
45 xnor2_1_Y_013:44 xnor2_1_Y_013:45 751.200469
46 xnor2_1_Y_013:45 xnor2_1_Y_013:46 751.200469
47 xnor2_1_Y_013:46 xnor2_1_Y_013:47 751.200469
48 xnor2_1_Y_013:47 xnor2_1_Y_013:48 751.200469
49 xnor2_1_Y_013:48 xnor2_1_Y_013:49 751.200469
50 xnor2_1_Y_013:49 xnor2_1_Y_013:50 751.200469
51 xnor2_1_Y_013:50 xnor2_1_Y_013:51 707.86198
52 xnor2_1_Y_013:51 xnor2_1_Y_013:52 707.86198
53 xnor2_1_Y_013:52 xnor2_1_Y_013:53 707.86198
54 xnor2_1_Y_013:53 xnor2_1_Y_013:54 707.86198
55 xnor2_1_Y_013:54 xnor2_1_Y_013:55 707.86198
56 xnor2_1_Y_013:55 xnor2_1_Y_013:56 707.86198
57 xnor2_1_Y_013:56 xnor2_1_Y_013:57 707.86198
58 xnor2_1_Y_013:57 xnor2_1_Y_013:58 707.86198
59 xnor2_1_Y_013:58 xnor2_1_Y_013:59 707.86198
60 xnor2_1_Y_013:59 xnor2_1_Y_013:60 707.86198
61 xnor2_1_Y_013:60 xnor2_1_Y_013:61 707.86198
62 xnor2_1_Y_013:61 xnor2_1_Y_013:62 707.86198
63 xnor2_1_Y_013:62 xnor2_1_Y_013:63 707.86198
64 xnor2_1_Y_013:63 u1:C 0
*END
