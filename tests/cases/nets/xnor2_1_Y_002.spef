// Written by abceff nets -seed 1
// Case net xnor2_1_Y_002: xnor2_1 Y driving a star of fanout 2 in met1
*SPEF "IEEE 1481-1998"
*DESIGN "xnor2_1_Y_002"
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

*D_NET xnor2_1_Y_002 58.4181611
*CONN
*I u0:Y O *D sky130_fd_sc_hd__xnor2_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 xnor2_1_Y_002:1 0.834545158
2 xnor2_1_Y_002:2 0.834545158
3 xnor2_1_Y_002:3 0.834545158
4 xnor2_1_Y_002:4 0.834545158
5 xnor2_1_Y_002:5 0.834545158
6 xnor2_1_Y_002:6 0.834545158
7 xnor2_1_Y_002:7 0.834545158
8 xnor2_1_Y_002:8 0.834545158
9 xnor2_1_Y_002:9 0.834545158
10 xnor2_1_Y_002:10 0.834545158
11 xnor2_1_Y_002:11 0.834545158
12 xnor2_1_Y_002:12 0.834545158
13 xnor2_1_Y_002:13 0.834545158
14 xnor2_1_Y_002:14 0.834545158
15 xnor2_1_Y_002:15 0.834545158
16 xnor2_1_Y_002:16 0.834545158
17 xnor2_1_Y_002:17 0.834545158
18 xnor2_1_Y_002:18 0.834545158
19 xnor2_1_Y_002:19 0.834545158
20 xnor2_1_Y_002:20 0.834545158
21 xnor2_1_Y_002:21 0.834545158
22 xnor2_1_Y_002:22 0.834545158
23 xnor2_1_Y_002:23 0.834545158
24 xnor2_1_Y_002:24 0.834545158
25 xnor2_1_Y_002:25 0.834545158
26 xnor2_1_Y_002:26 0.834545158
27 xnor2_1_Y_002:27 0.834545158
28 xnor2_1_Y_002:28 0.834545158
29 xnor2_1_Y_002:29 0.834545158
30 xnor2_1_Y_002:30 0.834545158
31 xnor2_1_Y_002:31 0.834545158
32 xnor2_1_Y_002:32 0.834545158
33 xnor2_1_Y_002:33 0.834545158
34 xnor2_1_Y_002:34 0.834545158
35 xnor2_1_Y_002:35 0.834545158
36 xnor2_1_Y_002:36 0.417272579
37 xnor2_1_Y_002:37 0.834545158
38 xnor2_1_Y_002:38 0.834545158
39 xnor2_1_Y_002:39 0.834545158
40 xnor2_1_Y_002:40 0.834545158
41 xnor2_1_Y_002:41 0.834545158
42 xnor2_1_Y_002:42 0.834545158
43 xnor2_1_Y_002:43 0.834545158
44 xnor2_1_Y_002:44 0.834545158
45 xnor2_1_Y_002:45 0.834545158
46 xnor2_1_Y_002:46 0.834545158
47 xnor2_1_Y_002:47 0.834545158
48 xnor2_1_Y_002:48 0.834545158
49 xnor2_1_Y_002:49 0.834545158
50 xnor2_1_Y_002:50 0.834545158
51 xnor2_1_Y_002:51 0.834545158
52 xnor2_1_Y_002:52 0.834545158
53 xnor2_1_Y_002:53 0.834545158
54 xnor2_1_Y_002:54 0.834545158
55 xnor2_1_Y_002:55 0.834545158
56 xnor2_1_Y_002:56 0.834545158
57 xnor2_1_Y_002:57 0.834545158
58 xnor2_1_Y_002:58 0.834545158
59 xnor2_1_Y_002:59 0.834545158
60 xnor2_1_Y_002:60 0.834545158
61 xnor2_1_Y_002:61 0.834545158
62 xnor2_1_Y_002:62 0.834545158
63 xnor2_1_Y_002:63 0.834545158
64 xnor2_1_Y_002:64 0.834545158
65 xnor2_1_Y_002:65 0.834545158
66 xnor2_1_Y_002:66 0.834545158
67 xnor2_1_Y_002:67 0.834545158
68 xnor2_1_Y_002:68 0.834545158
69 xnor2_1_Y_002:69 0.834545158
70 xnor2_1_Y_002:70 0.834545158
71 xnor2_1_Y_002:71 0.417272579
*RES
1 u0:Y xnor2_1_Y_002:1 0
2 xnor2_1_Y_002:1 xnor2_1_Y_002:2 8.79281848
3 xnor2_1_Y_002:2 xnor2_1_Y_002:3 8.79281848
4 xnor2_1_Y_002:3 xnor2_1_Y_002:4 8.79281848
5 xnor2_1_Y_002:4 xnor2_1_Y_002:5 8.79281848
6 xnor2_1_Y_002:5 xnor2_1_Y_002:6 8.79281848
7 xnor2_1_Y_002:6 xnor2_1_Y_002:7 8.79281848
8 xnor2_1_Y_002:7 xnor2_1_Y_002:8 8.79281848
9 xnor2_1_Y_002:8 xnor2_1_Y_002:9 8.79281848
10 xnor2_1_Y_002:9 xnor2_1_Y_002:10 8.79281848
11 xnor2_1_Y_002:10 xnor2_1_Y_002:11 8.79281848
12 xnor2_1_Y_002:11 xnor2_1_Y_002:12 8.79281848
13 xnor2_1_Y_002:12 xnor2_1_Y_002:13 8.79281848
14 xnor2_1_Y_002:13 xnor2_1_Y_002:14 8.79281848
15 xnor2_1_Y_002:14 xnor2_1_Y_002:15 8.79281848
16 xnor2_1_Y_002:15 xnor2_1_Y_002:16 8.79281848
17 xnor2_1_Y_002:16 xnor2_1_Y_002:17 8.79281848
18 xnor2_1_Y_002:17 xnor2_1_Y_002:18 8.79281848
19 xnor2_1_Y_002:18 xnor2_1_Y_002:19 8.79281848
20 xnor2_1_Y_002:19 xnor2_1_Y_002:20 8.79281848
21 xnor2_1_Y_002:20 xnor2_1_Y_002:21 8.79281848
22 xnor2_1_Y_002:21 xnor2_1_Y_002:22 8.79281848
23 xnor2_1_Y_002:22 xnor2_1_Y_002:23 8.79281848
24 xnor2_1_Y_002:23 xnor2_1_Y_002:24 8.79281848
25 xnor2_1_Y_002:24 xnor2_1_Y_002:25 8.79281848
26 xnor2_1_Y_002:25 xnor2_1_Y_002:26 8.79281848
27 xnor2_1_Y_002:26 xnor2_1_Y_002:27 8.79281848
28 xnor2_1_Y_002:27 xnor2_1_Y_002:28 8.79281848
29 xnor2_1_Y_002:28 xnor2_1_Y_002:29 8.79281848
30 xnor2_1_Y_002:29 xnor2_1_Y_002:30 8.79281848
31 xnor2_1_Y_002:30 xnor2_1_Y_002:31 8.79281848
32 xnor2_1_Y_002:31 xnor2_1_Y_002:32 8.79281848
33 xnor2_1_Y_002:32 xnor2_1_Y_002:33 8.79281848
34 xnor2_1_Y_002:33 xnor2_1_Y_002:34 8.79281848
35 xnor2_1_Y_002:34 xnor2_1_Y_002:35 8.79281848
36 xnor2_1_Y_002:35 xnor2_1_Y_002:36 8.79281848
37 xnor2_1_Y_002:36 u1:A 0
38 xnor2_1_Y_002:1 xnor2_1_Y_002:37 8.79281848
39 xnor2_1_Y_002:37 xnor2_1_Y_002:38 8.79281848
40 xnor2_1_Y_002:38 xnor2_1_Y_002:39 8.79281848
41 xnor2_1_Y_002:39 xnor2_1_Y_002:40 8.79281848
42 xnor2_1_Y_002:40 xnor2_1_Y_002:41 8.79281848
43 xnor2_1_Y_002:41 xnor2_1_Y_002:42 8.79281848
44 xnor2_1_Y_002:42 xnor2_1_Y_002:43 8.79281848
45 xnor2_1_Y_002:43 xnor2_1_Y_002:44 8.79281848
46 xnor2_1_Y_002:44 xnor2_1_Y_002:45 8.79281848
47 xnor2_1_Y_002:45 xnor2_1_Y_002:46 8.79281848
48 xnor2_1_Y_002:46 xnor2_1_Y_002:47 8.79281848
49 xnor2_1_Y_002:47 xnor2_1_Y_002:48 8.79281848
50 xnor2_1_Y_002:48 xnor2_1_Y_002:49 8.79281848
51 xnor2_1_Y_002:49 xnor2_1_Y_002:50 8.79281848
52 xnor2_1_Y_002:50 xnor2_1_Y_002:51 8.79281848
53 xnor2_1_Y_002:51 xnor2_1_Y_002:52 8.79281848
54 xnor2_1_Y_002:52 xnor2_1_Y_002:53 8.79281848
55 xnor2_1_Y_002:53 xnor2_1_Y_002:54 8.79281848
56 xnor2_1_Y_002:54 xnor2_1_Y_002:55 8.79281848
57 xnor2_1_Y_002:55 xnor2_1_Y_002:56 8.79281848
58 xnor2_1_Y_002:56 xnor2_1_Y_002:57 8.79281848
59 xnor2_1_Y_002:57 xnor2_1_Y_002:58 8.79281848
60 xnor2_1_Y_002:58 xnor2_1_Y_002:59 8.79281848
61 xnor2_1_Y_002:59 xnor2_1_Y_002:60 8.79281848
62 xnor2_1_Y_002:60 xnor2_1_Y_002:61 8.79281848
63 xnor2_1_Y_002:61 xnor2_1_Y_002:62 8.79281848
64 xnor2_1_Y_002:62 xnor2_1_Y_002:63 8.79281848
65 xnor2_1_Y_002:63 xnor2_1_Y_002:64 8.79281848
66 xnor2_1_Y_002:64 xnor2_1_Y_002:65 8.79281848
67 xnor2_1_Y_002:65 xnor2_1_Y_002:66 8.79281848
68 xnor2_1_Y_002:66 xnor2_1_Y_002:67 8.79281848
69 xnor2_1_Y_002:67 xnor2_1_Y_002:68 8.79281848
70 xnor2_1_Y_002:68 xnor2_1_Y_002:69 8.79281848
71 xnor2_1_Y_002:69 xnor2_1_Y_002:70 8.79281848
72 xnor2_1_Y_002:70 xnor2_1_Y_002:71 8.79281848
73 xnor2_1_Y_002:71 u2:B 0
*END
