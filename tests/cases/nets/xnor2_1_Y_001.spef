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

*D_NET xnor2_1_Y_001 49.4046432
*CONN
*I u0:Y O *D sky130_fd_sc_hd__xnor2_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 xnor2_1_Y_001:1 0.385973775
2 xnor2_1_Y_001:2 0.77194755
3 xnor2_1_Y_001:3 0.77194755
4 xnor2_1_Y_001:4 0.77194755
5 xnor2_1_Y_001:5 0.77194755
6 xnor2_1_Y_001:6 0.77194755
7 xnor2_1_Y_001:7 0.77194755
8 xnor2_1_Y_001:8 0.77194755
9 xnor2_1_Y_001:9 0.77194755
10 xnor2_1_Y_001:10 0.77194755
11 xnor2_1_Y_001:11 0.77194755
12 xnor2_1_Y_001:12 0.77194755
13 xnor2_1_Y_001:13 0.77194755
14 xnor2_1_Y_001:14 0.77194755
15 xnor2_1_Y_001:15 0.77194755
16 xnor2_1_Y_001:16 0.77194755
17 xnor2_1_Y_001:17 0.77194755
18 xnor2_1_Y_001:18 0.77194755
19 xnor2_1_Y_001:19 0.77194755
20 xnor2_1_Y_001:20 0.77194755
21 xnor2_1_Y_001:21 0.77194755
22 xnor2_1_Y_001:22 0.77194755
23 xnor2_1_Y_001:23 0.77194755
24 xnor2_1_Y_001:24 0.77194755
25 xnor2_1_Y_001:25 0.77194755
26 xnor2_1_Y_001:26 0.77194755
27 xnor2_1_Y_001:27 0.77194755
28 xnor2_1_Y_001:28 0.77194755
29 xnor2_1_Y_001:29 0.77194755
30 xnor2_1_Y_001:30 0.77194755
31 xnor2_1_Y_001:31 0.77194755
32 xnor2_1_Y_001:32 0.77194755
33 xnor2_1_Y_001:33 1.15792133
34 xnor2_1_Y_001:34 0.77194755
35 xnor2_1_Y_001:35 0.77194755
36 xnor2_1_Y_001:36 0.77194755
37 xnor2_1_Y_001:37 0.77194755
38 xnor2_1_Y_001:38 0.77194755
39 xnor2_1_Y_001:39 0.77194755
40 xnor2_1_Y_001:40 0.77194755
41 xnor2_1_Y_001:41 0.77194755
42 xnor2_1_Y_001:42 0.77194755
43 xnor2_1_Y_001:43 0.77194755
44 xnor2_1_Y_001:44 0.77194755
45 xnor2_1_Y_001:45 0.77194755
46 xnor2_1_Y_001:46 0.77194755
47 xnor2_1_Y_001:47 0.77194755
48 xnor2_1_Y_001:48 0.77194755
49 xnor2_1_Y_001:49 0.385973775
50 xnor2_1_Y_001:50 0.77194755
51 xnor2_1_Y_001:51 0.77194755
52 xnor2_1_Y_001:52 0.77194755
53 xnor2_1_Y_001:53 0.77194755
54 xnor2_1_Y_001:54 0.77194755
55 xnor2_1_Y_001:55 0.77194755
56 xnor2_1_Y_001:56 0.77194755
57 xnor2_1_Y_001:57 0.77194755
58 xnor2_1_Y_001:58 0.77194755
59 xnor2_1_Y_001:59 0.77194755
60 xnor2_1_Y_001:60 0.77194755
61 xnor2_1_Y_001:61 0.77194755
62 xnor2_1_Y_001:62 0.77194755
63 xnor2_1_Y_001:63 0.77194755
64 xnor2_1_Y_001:64 0.77194755
65 xnor2_1_Y_001:65 0.385973775
*RES
1 u0:Y xnor2_1_Y_001:1 0
2 xnor2_1_Y_001:1 xnor2_1_Y_001:2 8.848884
3 xnor2_1_Y_001:2 xnor2_1_Y_001:3 8.848884
4 xnor2_1_Y_001:3 xnor2_1_Y_001:4 8.848884
5 xnor2_1_Y_001:4 xnor2_1_Y_001:5 8.848884
6 xnor2_1_Y_001:5 xnor2_1_Y_001:6 8.848884
7 xnor2_1_Y_001:6 xnor2_1_Y_001:7 8.848884
8 xnor2_1_Y_001:7 xnor2_1_Y_001:8 8.848884
9 xnor2_1_Y_001:8 xnor2_1_Y_001:9 8.848884
10 xnor2_1_Y_001:9 xnor2_1_Y_001:10 8.848884
11 xnor2_1_Y_001:10 xnor2_1_Y_001:11 8.848884
12 xnor2_1_Y_001:11 xnor2_1_Y_001:12 8.848884
13 xnor2_1_Y_001:12 xnor2_1_Y_001:13 8.848884
14 xnor2_1_Y_001:13 xnor2_1_Y_001:14 8.848884
15 xnor2_1_Y_001:14 xnor2_1_Y_001:15 8.848884
16 xnor2_1_Y_001:15 xnor2_1_Y_001:16 8.848884
17 xnor2_1_Y_001:16 xnor2_1_Y_001:17 8.848884
18 xnor2_1_Y_001:17 xnor2_1_Y_001:18 8.848884
19 xnor2_1_Y_001:18 xnor2_1_Y_001:19 8.848884
20 xnor2_1_Y_001:19 xnor2_1_Y_001:20 8.848884
21 xnor2_1_Y_001:20 xnor2_1_Y_001:21 8.848884
22 xnor2_1_Y_001:21 xnor2_1_Y_001:22 8.848884
23 xnor2_1_Y_001:22 xnor2_1_Y_001:23 8.848884
24 xnor2_1_Y_001:23 xnor2_1_Y_001:24 8.848884
25 xnor2_1_Y_001:24 xnor2_1_Y_001:25 8.848884
26 xnor2_1_Y_001:25 xnor2_1_Y_001:26 8.848884
27 xnor2_1_Y_001:26 xnor2_1_Y_001:27 8.848884
28 xnor2_1_Y_001:27 xnor2_1_Y_001:28 8.848884
29 xnor2_1_Y_001:28 xnor2_1_Y_001:29 8.848884
30 xnor2_1_Y_001:29 xnor2_1_Y_001:30 8.848884
31 xnor2_1_Y_001:30 xnor2_1_Y_001:31 8.848884
32 xnor2_1_Y_001:31 xnor2_1_Y_001:32 8.848884
33 xnor2_1_Y_001:32 xnor2_1_Y_001:33 8.848884
34 xnor2_1_Y_001:33 xnor2_1_Y_001:34 8.848884
35 xnor2_1_Y_001:34 xnor2_1_Y_001:35 8.848884
36 xnor2_1_Y_001:35 xnor2_1_Y_001:36 8.848884
37 xnor2_1_Y_001:36 xnor2_1_Y_001:37 8.848884
38 xnor2_1_Y_001:37 xnor2_1_Y_001:38 8.848884
39 xnor2_1_Y_001:38 xnor2_1_Y_001:39 8.848884
40 xnor2_1_Y_001:39 xnor2_1_Y_001:40 8.848884
41 xnor2_1_Y_001:40 xnor2_1_Y_001:41 8.848884
42 xnor2_1_Y_001:41 xnor2_1_Y_001:42 8.848884
43 xnor2_1_Y_001:42 xnor2_1_Y_001:43 8.848884
44 xnor2_1_Y_001:43 xnor2_1_Y_001:44 8.848884
45 xnor2_1_Y_001:44 xnor2_1_Y_001:45 8.848884
46 xnor2_1_Y_001:45 xnor2_1_Y_001:46 8.848884
47 xnor2_1_Y_001:46 xnor2_1_Y_001:47 8.848884
48 xnor2_1_Y_001:47 xnor2_1_Y_001:48 8.848884
49 xnor2_1_Y_001:48 xnor2_1_Y_001:49 8.848884
50 xnor2_1_Y_001:49 u1:B 0
51 xnor2_1_Y_001:33 xnor2_1_Y_001:50 8.848884
52 xnor2_1_Y_001:50 xnor2_1_Y_001:51 8.848884
53 xnor2_1_Y_001:51 xnor2_1_Y_001:52 8.848884
54 xnor2_1_Y_001:52 xnor2_1_Y_001:53 8.848884
55 xnor2_1_Y_001:53 xnor2_1_Y_001:54 8.848884
56 xnor2_1_Y_001:54 xnor2_1_Y_001:55 8.848884
57 xnor2_1_Y_001:55 xnor2_1_Y_001:56 8.848884
58 xnor2_1_Y_001:56 xnor2_1_Y_001:57 8.848884
59 xnor2_1_Y_001:57 xnor2_1_Y_001:58 8.848884
60 xnor2_1_Y_001:58 xnor2_1_Y_001:59 8.848884
61 xnor2_1_Y_001:59 xnor2_1_Y_001:60 8.848884
62 xnor2_1_Y_001:60 xnor2_1_Y_001:61 8.848884
63 xnor2_1_Y_001:61 xnor2_1_Y_001:62 8.848884
64 xnor2_1_Y_001:62 xnor2_1_Y_001:63 8.848884
65 xnor2_1_Y_001:63 xnor2_1_Y_001:64 8.848884
66 xnor2_1_Y_001:64 xnor2_1_Y_001:65 8.848884
67 xnor2_1_Y_001:65 u2:A 0
*END
