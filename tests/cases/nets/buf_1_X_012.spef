// Written by abceff nets -seed 1
// Case net buf_1_X_012: buf_1 X driving a chain of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "buf_1_X_012"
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

*D_NET buf_1_X_012 50.2982029
*CONN
*I u0:X O *D sky130_fd_sc_hd__buf_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 buf_1_X_012:1 0.433605197
2 buf_1_X_012:2 0.867210395
3 buf_1_X_012:3 0.867210395
4 buf_1_X_012:4 0.867210395
5 buf_1_X_012:5 0.867210395
6 buf_1_X_012:6 0.867210395
7 buf_1_X_012:7 0.867210395
8 buf_1_X_012:8 0.867210395
9 buf_1_X_012:9 0.867210395
10 buf_1_X_012:10 0.867210395
11 buf_1_X_012:11 0.867210395
12 buf_1_X_012:12 0.867210395
13 buf_1_X_012:13 0.867210395
14 buf_1_X_012:14 0.867210395
15 buf_1_X_012:15 0.867210395
16 buf_1_X_012:16 0.867210395
17 buf_1_X_012:17 0.867210395
18 buf_1_X_012:18 0.867210395
19 buf_1_X_012:19 0.867210395
20 buf_1_X_012:20 0.867210395
21 buf_1_X_012:21 0.867210395
22 buf_1_X_012:22 0.867210395
23 buf_1_X_012:23 0.867210395
24 buf_1_X_012:24 0.867210395
25 buf_1_X_012:25 0.867210395
26 buf_1_X_012:26 0.867210395
27 buf_1_X_012:27 0.867210395
28 buf_1_X_012:28 0.867210395
29 buf_1_X_012:29 0.867210395
30 buf_1_X_012:30 0.867210395
31 buf_1_X_012:31 0.867210395
32 buf_1_X_012:32 0.867210395
33 buf_1_X_012:33 0.867210395
34 buf_1_X_012:34 0.867210395
35 buf_1_X_012:35 0.867210395
36 buf_1_X_012:36 0.867210395
37 buf_1_X_012:37 0.867210395
38 buf_1_X_012:38 0.867210395
39 buf_1_X_012:39 0.867210395
40 buf_1_X_012:40 0.867210395
41 buf_1_X_012:41 0.867210395
42 buf_1_X_012:42 0.867210395
43 buf_1_X_012:43 0.867210395
44 buf_1_X_012:44 0.867210395
45 buf_1_X_012:45 0.867210395
46 buf_1_X_012:46 0.867210395
47 buf_1_X_012:47 0.867210395
48 buf_1_X_012:48 0.867210395
49 buf_1_X_012:49 0.867210395
50 buf_1_X_012:50 0.867210395
51 buf_1_X_012:51 0.867210395
52 buf_1_X_012:52 0.867210395
53 buf_1_X_012:53 0.867210395
54 buf_1_X_012:54 0.867210395
55 buf_1_X_012:55 0.867210395
56 buf_1_X_012:56 0.867210395
57 buf_1_X_012:57 0.867210395
58 buf_1_X_012:58 0.867210395
59 buf_1_X_012:59 0.433605197
*RES
1 u0:X buf_1_X_012:1 0
2 buf_1_X_012:1 buf_1_X_012:2 744.691596
3 buf_1_X_012:2 buf_1_X_012:3 744.691596
4 buf_1_X_012:3 buf_1_X_012:4 744.691596
5 buf_1_X_012:4 buf_1_X_012:5 744.691596
6 buf_1_X_012:5 buf_1_X_012:6 744.691596
7 buf_1_X_012:6 buf_1_X_012:7 744.691596
8 buf_1_X_012:7 buf_1_X_012:8 744.691596
9 buf_1_X_012:8 buf_1_X_012:9 744.691596
10 buf_1_X_012:9 buf_1_X_012:10 744.691596
11 buf_1_X_012:10 buf_1_X_012:11 744.691596
12 buf_1_X_012:11 buf_1_X_012:12 744.691596
13 buf_1_X_012:12 buf_1_X_012:13 744.691596
14 buf_1_X_012:13 buf_1_X_012:14 744.691596
15 buf_1_X_012:14 buf_1_X_012:15 744.691596
16 buf_1_X_012:15 buf_1_X_012:16 744.691596
17 buf_1_X_012:16 buf_1_X_012:17 744.691596
18 buf_1_X_012:17 buf_1_X_012:18 744.691596
19 buf_1_X_012:18 buf_1_X_012:19 744.691596
20 buf_1_X_012:19 buf_1_X_012:20 744.691596
21 buf_1_X_012:20 buf_1_X_012:21 744.691596
22 buf_1_X_012:21 buf_1_X_012:22 744.691596
23 buf_1_X_012:22 buf_1_X_012:23 744.691596
24 buf_1_X_012:23 buf_1_X_012:24 744.691596
25 buf_1_X_012:24 buf_1_X_012:25 744.691596
26 buf_1_X_012:25 buf_1_X_012:26 744.691596
27 buf_1_X_012:26 buf_1_X_012:27 744.691596
28 buf_1_X_012:27 buf_1_X_012:28 744.691596
29 buf_1_X_012:28 buf_1_X_012:29 744.691596
30 buf_1_X_012:29 buf_1_X_012:30 744.691596
31 buf_1_X_012:30 u1:A 0
32 buf_1_X_012:30 buf_1_X_012:31 744.691596
33 buf_1_X_012:31 buf_1_X_012:32 744.691596
34 buf_1_X_012:32 buf_1_X_012:33 744.691596
35 buf_1_X_012:33 buf_1_X_012:34 744.691596
36 buf_1_X_012:34 buf_1_X_012:35 744.691596
37 buf_1_X_012:35 buf_1_X_012:36 744.691596
38 buf_1_X_012:36 buf_1_X_012:37 744.691596
39 buf_1_X_012:37 buf_1_X_012:38 744.691596
40 buf_1_X_012:38 buf_1_X_012:39 744.691596
41 buf_1_X_012:39 buf_1_X_012:40 744.691596
42 buf_1_X_012:40 buf_1_X_012:41 744.691596
43 buf_1_X_012:41 buf_1_X_012:42 744.691596
44 buf_1_X_012:42 buf_1_X_012:43 744.691596
45 buf_1_X_012:43 buf_1_X_012:44 744.691596
46 buf_1_X_012:44 buf_1_X_012:45 744.691596
47 buf_1_X_012:45 buf_1_X_012:46 744.691596
48 buf_1_X_012:46 buf_1_X_012:47 744.691596
49 buf_1_X_012:47 buf_1_X_012:48 744.691596
50 buf_1_X_012:48 buf_1_X_012:49 744.691596
51 buf_1_X_012:49 buf_1_X_012:50 744.691596
52 buf_1_X_012:50 buf_1_X_012:51 744.691596
53 buf_1_X_012:51 buf_1_X_012:52 744.691596
54 buf_1_X_012:52 buf_1_X_012:53 744.691596
55 buf_1_X_012:53 buf_1_X_012:54 744.691596
56 buf_1_X_012:54 buf_1_X_012:55 744.691596
57 buf_1_X_012:55 buf_1_X_012:56 744.691596
58 buf_1_X_012:56 buf_1_X_012:57 744.691596
59 buf_1_X_012:57 buf_1_X_012:58 744.691596
60 buf_1_X_012:58 buf_1_X_012:59 744.691596
61 buf_1_X_012:59 u2:B 0
*END
