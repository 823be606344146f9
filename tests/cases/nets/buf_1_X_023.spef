// Written by abceff nets -seed 1
// Case net buf_1_X_023: buf_1 X driving a star of fanout 1 in met1
*SPEF "IEEE 1481-1998"
*DESIGN "buf_1_X_023"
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

*D_NET buf_1_X_023 49.3243063
*CONN
*I u0:X O *D sky130_fd_sc_hd__buf_1
*I u1:A I *D sky130_fd_sc_hd__nand3_1
*CAP
1 buf_1_X_023:1 0.418002596
2 buf_1_X_023:2 0.836005192
3 buf_1_X_023:3 0.836005192
4 buf_1_X_023:4 0.836005192
5 buf_1_X_023:5 0.836005192
6 buf_1_X_023:6 0.836005192
7 buf_1_X_023:7 0.836005192
8 buf_1_X_023:8 0.836005192
9 buf_1_X_023:9 0.836005192
10 buf_1_X_023:10 0.836005192
11 buf_1_X_023:11 0.836005192
12 buf_1_X_023:12 0.836005192
13 buf_1_X_023:13 0.836005192
14 buf_1_X_023:14 0.836005192
15 buf_1_X_023:15 0.836005192
16 buf_1_X_023:16 0.836005192
17 buf_1_X_023:17 0.836005192
18 buf_1_X_023:18 0.836005192
19 buf_1_X_023:19 0.836005192
20 buf_1_X_023:20 0.836005192
21 buf_1_X_023:21 0.836005192
22 buf_1_X_023:22 0.836005192
23 buf_1_X_023:23 0.836005192
24 buf_1_X_023:24 0.836005192
25 buf_1_X_023:25 0.836005192
26 buf_1_X_023:26 0.836005192
27 buf_1_X_023:27 0.836005192
28 buf_1_X_023:28 0.836005192
29 buf_1_X_023:29 0.836005192
30 buf_1_X_023:30 0.836005192
31 buf_1_X_023:31 0.836005192
32 buf_1_X_023:32 0.836005192
33 buf_1_X_023:33 0.836005192
34 buf_1_X_023:34 0.836005192
35 buf_1_X_023:35 0.836005192
36 buf_1_X_023:36 0.836005192
37 buf_1_X_023:37 0.836005192
38 buf_1_X_023:38 0.836005192
39 buf_1_X_023:39 0.836005192
40 buf_1_X_023:40 0.836005192
41 buf_1_X_023:41 0.836005192
42 buf_1_X_023:42 0.836005192
43 buf_1_X_023:43 0.836005192
44 buf_1_X_023:44 0.836005192
45 buf_1_X_023:45 0.836005192
46 buf_1_X_023:46 0.836005192
47 buf_1_X_023:47 0.836005192
48 buf_1_X_023:48 0.836005192
49 buf_1_X_023:49 0.836005192
50 buf_1_X_023:50 0.836005192
51 buf_1_X_023:51 0.836005192
52 buf_1_X_023:52 0.836005192
53 buf_1_X_023:53 0.836005192
54 buf_1_X_023:54 0.836005192
55 buf_1_X_023:55 0.836005192
56 buf_1_X_023:56 0.836005192
57 buf_1_X_023:57 0.836005192
58 buf_1_X_023:58 0.836005192
59 buf_1_X_023:59 0.836005192
60 buf_1_X_023:60 0.418002596
*RES
1 u0:X buf_1_X_023:1 0
2 buf_1_X_023:1 buf_1_X_023:2 8.80820148
3 buf_1_X_023:2 buf_1_X_023:3 8.80820148
4 buf_1_X_023:3 buf_1_X_023:4 8.80820148
5 buf_1_X_023:4 buf_1_X_023:5 8.80820148
6 buf_1_X_023:5 buf_1_X_023:6 8.80820148
7 buf_1_X_023:6 buf_1_X_023:7 8.80820148
8 buf_1_X_023:7 buf_1_X_023:8 8.80820148
9 buf_1_X_023:8 buf_1_X_023:9 8.80820148
10 buf_1_X_023:9 buf_1_X_023:10 8.80820148
11 buf_1_X_023:10 buf_1_X_023:11 8.80820148
12 buf_1_X_023:11 buf_1_X_023:12 8.80820148
13 buf_1_X_023:12 buf_1_X_023:13 8.80820148
14 buf_1_X_023:13 buf_1_X_023:14 8.80820148
15 buf_1_X_023:14 buf_1_X_023:15 8.80820148
16 buf_1_X_023:15 buf_1_X_023:16 8.80820148
17 buf_1_X_023:16 buf_1_X_023:17 8.80820148
18 buf_1_X_023:17 buf_1_X_023:18 8.80820148
19 buf_1_X_023:18 buf_1_X_023:19 8.80820148
20 buf_1_X_023:19 buf_1_X_023:20 8.80820148
21 buf_1_X_023:20 buf_1_X_023:21 8.80820148
22 buf_1_X_023:21 buf_1_X_023:22 8.80820148
23 buf_1_X_023:22 buf_1_X_023:23 8.80820148
24 buf_1_X_023:23 buf_1_X_023:24 8.80820148
25 buf_1_X_023:24 buf_1_X_023:25 8.80820148
26 buf_1_X_023:25 buf_1_X_023:26 8.80820148
27 buf_1_X_023:26 buf_1_X_023:27 8.80820148
28 buf_1_X_023:27 buf_1_X_023:28 8.80820148
29 buf_1_X_023:28 buf_1_X_023:29 8.80820148
30 buf_1_X_023:29 buf_1_X_023:30 8.80820148
31 buf_1_X_023:30 buf_1_X_023:31 8.80820148
32 buf_1_X_023:31 buf_1_X_023:32 8.80820148
33 buf_1_X_023:32 buf_1_X_023:33 8.80820148
34 buf_1_X_023:33 buf_1_X_023:34 8.80820148
35 buf_1_X_023:34 buf_1_X_023:35 8.80820148
36 buf_1_X_023:35 buf_1_X_023:36 8.80820148
37 buf_1_X_023:36 buf_1_X_023:37 8.80820148
38 buf_1_X_023:37 buf_1_X_023:38 8.80820148
39 buf_1_X_023:38 buf_1_X_023:39 8.80820148
40 buf_1_X_023:39 buf_1_X_023:40 8.80820148
41 buf_1_X_023:40 buf_1_X_023:41 8.80820148
42 buf_1_X_023:41 buf_1_X_023:42 8.80820148
43 buf_1_X_023:42 buf_1_X_023:43 8.80820148
44 buf_1_X_023:43 buf_1_X_023:44 8.80820148
45 buf_1_X_023:44 buf_1_X_023:45 8.80820148
46 buf_1_X_023:45 buf_1_X_023:46 8.80820148
47 buf_1_X_023:46 buf_1_X_023:47 8.80820148
48 buf_1_X_023:47 buf_1_X_023:48 8.80820148
49 buf_1_X_023:48 buf_1_X_023:49 8.80820148
50 buf_1_X_023:49 buf_1_X_023:50 8.80820148
51 buf_1_X_023:50 buf_1_X_023:51 8.80820148
52 buf_1_X_023:51 buf_1_X_023:52 8.80820148
53 buf_1_X_023:52 buf_1_X_023:53 8.80820148
54 buf_1_X_023:53 buf_1_X_023:54 8.80820148
55 buf_1_X_023:54 buf_1_X_023:55 8.80820148
56 buf_1_X_023:55 buf_1_X_023:56 8.80820148
57 buf_1_X_023:56 buf_1_X_023:57 8.80820148
58 buf_1_X_023:57 buf_1_X_023:58 8.80820148
59 buf_1_X_023:58 buf_1_X_023:59 8.80820148
60 buf_1_X_023:59 buf_1_X_023:60 8.80820148
61 buf_1_X_023:60 u1:A 0
*END
