// Written by abceff nets -seed 1
// Case net buf_1_X_030: buf_1 X driving a comb of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "buf_1_X_030"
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

*D_NET buf_1_X_030 47.4497644
*CONN
*I u0:X O *D sky130_fd_sc_hd__buf_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 buf_1_X_030:1 0.431361494
2 buf_1_X_030:2 0.862722989
3 buf_1_X_030:3 0.862722989
4 buf_1_X_030:4 0.862722989
5 buf_1_X_030:5 0.862722989
6 buf_1_X_030:6 0.862722989
7 buf_1_X_030:7 0.862722989
8 buf_1_X_030:8 0.862722989
9 buf_1_X_030:9 0.862722989
10 buf_1_X_030:10 0.862722989
11 buf_1_X_030:11 0.862722989
12 buf_1_X_030:12 0.862722989
13 buf_1_X_030:13 0.862722989
14 buf_1_X_030:14 0.862722989
15 buf_1_X_030:15 0.862722989
16 buf_1_X_030:16 0.862722989
17 buf_1_X_030:17 0.862722989
18 buf_1_X_030:18 0.862722989
19 buf_1_X_030:19 0.862722989
20 buf_1_X_030:20 0.862722989
21 buf_1_X_030:21 0.862722989
22 buf_1_X_030:22 0.862722989
23 buf_1_X_030:23 0.862722989
24 buf_1_X_030:24 0.862722989
25 buf_1_X_030:25 0.862722989
26 buf_1_X_030:26 0.862722989
27 buf_1_X_030:27 0.862722989
28 buf_1_X_030:28 0.862722989
29 buf_1_X_030:29 0.862722989
30 buf_1_X_030:30 0.862722989
31 buf_1_X_030:31 0.862722989
32 buf_1_X_030:32 0.862722989
33 buf_1_X_030:33 0.862722989
34 buf_1_X_030:34 0.862722989
35 buf_1_X_030:35 0.862722989
36 buf_1_X_030:36 0.862722989
37 buf_1_X_030:37 0.862722989
38 buf_1_X_030:38 0.862722989
39 buf_1_X_030:39 0.862722989
40 buf_1_X_030:40 0.862722989
41 buf_1_X_030:41 0.862722989
42 buf_1_X_030:42 0.862722989
43 buf_1_X_030:43 0.862722989
44 buf_1_X_030:44 0.862722989
45 buf_1_X_030:45 0.862722989
46 buf_1_X_030:46 0.862722989
47 buf_1_X_030:47 0.862722989
48 buf_1_X_030:48 0.862722989
49 buf_1_X_030:49 0.862722989
50 buf_1_X_030:50 0.862722989
51 buf_1_X_030:51 0.862722989
52 buf_1_X_030:52 0.862722989
53 buf_1_X_030:53 0.862722989
54 buf_1_X_030:54 0.862722989
55 buf_1_X_030:55 0.862722989
56 buf_1_X_030:56 0.431361494
*RES
1 u0:X buf_1_X_030:1 0
2 buf_1_X_030:1 buf_1_X_030:2 740.838167
3 buf_1_X_030:2 buf_1_X_030:3 740.838167
4 buf_1_X_030:3 buf_1_X_030:4 740.838167
5 buf_1_X_030:4 buf_1_X_030:5 740.838167
6 buf_1_X_030:5 buf_1_X_030:6 740.838167
7 buf_1_X_030:6 buf_1_X_030:7 740.838167
8 buf_1_X_030:7 buf_1_X_030:8 740.838167
9 buf_1_X_030:8 buf_1_X_030:9 740.838167
10 buf_1_X_030:9 buf_1_X_030:10 740.838167
11 buf_1_X_030:10 buf_1_X_030:11 740.838167
12 buf_1_X_030:11 buf_1_X_030:12 740.838167
13 buf_1_X_030:12 buf_1_X_030:13 740.838167
14 buf_1_X_030:13 buf_1_X_030:14 740.838167
15 buf_1_X_030:14 buf_1_X_030:15 740.838167
16 buf_1_X_030:15 buf_1_X_030:16 740.838167
17 buf_1_X_030:16 buf_1_X_030:17 740.838167
18 buf_1_X_030:17 buf_1_X_030:18 740.838167
19 buf_1_X_030:18 buf_1_X_030:19 740.838167
20 buf_1_X_030:19 buf_1_X_030:20 740.838167
21 buf_1_X_030:20 buf_1_X_030:21 740.838167
22 buf_1_X_030:21 buf_1_X_030:22 740.838167
23 buf_1_X_030:22 buf_1_X_030:23 740.838167
24 buf_1_X_030:23 buf_1_X_030:24 740.838167
25 buf_1_X_030:24 buf_1_X_030:25 740.838167
26 buf_1_X_030:25 buf_1_X_030:26 740.838167
27 buf_1_X_030:26 buf_1_X_030:27 740.838167
28 buf_1_X_030:27 buf_1_X_030:28 740.838167
29 buf_1_X_030:28 buf_1_X_030:29 740.838167
30 buf_1_X_030:29 buf_1_X_030:30 740.838167
31 buf_1_X_030:30 buf_1_X_030:31 740.838167
32 buf_1_X_030:31 buf_1_X_030:32 740.838167
33 buf_1_X_030:32 buf_1_X_030:33 740.838167
34 buf_1_X_030:33 buf_1_X_030:34 740.838167
35 buf_1_X_030:34 buf_1_X_030:35 740.838167
36 buf_1_X_030:35 buf_1_X_030:36 740.838167
37 buf_1_X_030:36 buf_1_X_030:37 740.838167
38 buf_1_X_030:37 buf_1_X_030:38 740.838167
39 buf_1_X_030:38 buf_1_X_030:39 740.838167
40 buf_1_X_030:39 buf_1_X_030:40 740.838167
41 buf_1_X_030:40 buf_1_X_030:41 740.838167
42 buf_1_X_030:41 buf_1_X_030:42 740.838167
43 buf_1_X_030:42 buf_1_X_030:43 740.838167
44 buf_1_X_030:43 buf_1_X_030:44 740.838167
45 buf_1_X_030:44 buf_1_X_030:45 740.838167
46 buf_1_X_030:45 buf_1_X_030:46 740.838167
47 buf_1_X_030:46 buf_1_X_030:47 740.838167
48 buf_1_X_030:47 buf_1_X_030:48 740.838167
49 buf_1_X_030:48 buf_1_X_030:49 740.838167
50 buf_1_X_030:49 buf_1_X_030:50 740.838167
51 buf_1_X_030:50 buf_1_X_030:51 740.838167
52 buf_1_X_030:51 buf_1_X_030:52 740.838167
53 buf_1_X_030:52 buf_1_X_030:53 740.838167
54 buf_1_X_030:53 buf_1_X_030:54 740.838167
55 buf_1_X_030:54 buf_1_X_030:55 740.838167
56 buf_1_X_030:55 buf_1_X_030:56 740.838167
57 buf_1_X_030:56 u1:B 0
*END
