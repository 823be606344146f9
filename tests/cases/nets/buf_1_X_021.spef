// Written by abceff nets -seed 1
// Case net buf_1_X_021: buf_1 X driving a comb of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "buf_1_X_021"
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

*D_NET buf_1_X_021 45.7862981
*CONN
*I u0:X O *D sky130_fd_sc_hd__buf_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 buf_1_X_021:1 0.436059982
2 buf_1_X_021:2 0.872119964
3 buf_1_X_021:3 0.872119964
4 buf_1_X_021:4 0.872119964
5 buf_1_X_021:5 0.872119964
6 buf_1_X_021:6 0.872119964
7 buf_1_X_021:7 0.872119964
8 buf_1_X_021:8 0.872119964
9 buf_1_X_021:9 0.872119964
10 buf_1_X_021:10 0.872119964
11 buf_1_X_021:11 0.872119964
12 buf_1_X_021:12 0.872119964
13 buf_1_X_021:13 0.872119964
14 buf_1_X_021:14 0.872119964
15 buf_1_X_021:15 0.872119964
16 buf_1_X_021:16 0.872119964
17 buf_1_X_021:17 0.872119964
18 buf_1_X_021:18 0.872119964
19 buf_1_X_021:19 0.872119964
20 buf_1_X_021:20 0.872119964
21 buf_1_X_021:21 0.872119964
22 buf_1_X_021:22 0.872119964
23 buf_1_X_021:23 0.872119964
24 buf_1_X_021:24 0.872119964
25 buf_1_X_021:25 0.872119964
26 buf_1_X_021:26 0.872119964
27 buf_1_X_021:27 0.872119964
28 buf_1_X_021:28 0.872119964
29 buf_1_X_021:29 0.872119964
30 buf_1_X_021:30 0.872119964
31 buf_1_X_021:31 0.872119964
32 buf_1_X_021:32 0.872119964
33 buf_1_X_021:33 0.872119964
34 buf_1_X_021:34 0.872119964
35 buf_1_X_021:35 0.872119964
36 buf_1_X_021:36 0.872119964
37 buf_1_X_021:37 0.872119964
38 buf_1_X_021:38 0.872119964
39 buf_1_X_021:39 0.872119964
40 buf_1_X_021:40 0.872119964
41 buf_1_X_021:41 0.872119964
42 buf_1_X_021:42 0.872119964
43 buf_1_X_021:43 0.852299056
44 buf_1_X_021:44 0.832478148
45 buf_1_X_021:45 0.832478148
46 buf_1_X_021:46 0.832478148
47 buf_1_X_021:47 0.832478148
48 buf_1_X_021:48 0.832478148
49 buf_1_X_021:49 0.832478148
50 buf_1_X_021:50 0.832478148
51 buf_1_X_021:51 0.832478148
52 buf_1_X_021:52 0.832478148
53 buf_1_X_021:53 0.832478148
54 buf_1_X_021:54 0.416239074
*RES
1 u0:X buf_1_X_021:1 0
2 buf_1_X_021:1 buf_1_X_021:2 748.907545
3 buf_1_X_021:2 buf_1_X_021:3 748.907545
4 buf_1_X_021:3 buf_1_X_021:4 748.907545
5 buf_1_X_021:4 buf_1_X_021:5 748.907545
6 buf_1_X_021:5 buf_1_X_021:6 748.907545
7 buf_1_X_021:6 buf_1_X_021:7 748.907545
8 buf_1_X_021:7 buf_1_X_021:8 748.907545
9 buf_1_X_021:8 buf_1_X_021:9 748.907545
10 buf_1_X_021:9 buf_1_X_021:10 748.907545
11 buf_1_X_021:10 buf_1_X_021:11 748.907545
12 buf_1_X_021:11 buf_1_X_021:12 748.907545
13 buf_1_X_021:12 buf_1_X_021:13 748.907545
14 buf_1_X_021:13 buf_1_X_021:14 748.907545
15 buf_1_X_021:14 buf_1_X_021:15 748.907545
16 buf_1_X_021:15 buf_1_X_021:16 748.907545
17 buf_1_X_021:16 buf_1_X_021:17 748.907545
18 buf_1_X_021:17 buf_1_X_021:18 748.907545
19 buf_1_X_021:18 buf_1_X_021:19 748.907545
20 buf_1_X_021:19 buf_1_X_021:20 748.907545
21 buf_1_X_021:20 buf_1_X_021:21 748.907545
22 buf_1_X_021:21 buf_1_X_021:22 748.907545
23 buf_1_X_021:22 buf_1_X_021:23 748.907545
24 buf_1_X_021:23 buf_1_X_021:24 748.907545
25 buf_1_X_021:24 buf_1_X_021:25 748.907545
26 buf_1_X_021:25 buf_1_X_021:26 748.907545
27 buf_1_X_021:26 buf_1_X_021:27 748.907545
28 buf_1_X_021:27 buf_1_X_021:28 748.907545
29 buf_1_X_021:28 buf_1_X_021:29 748.907545
30 buf_1_X_021:29 buf_1_X_021:30 748.907545
31 buf_1_X_021:30 buf_1_X_021:31 748.907545
32 buf_1_X_021:31 buf_1_X_021:32 748.907545
33 buf_1_X_021:32 buf_1_X_021:33 748.907545
34 buf_1_X_021:33 buf_1_X_021:34 748.907545
35 buf_1_X_021:34 buf_1_X_021:35 748.907545
36 buf_1_X_021:35 buf_1_X_021:36 748.907545
37 buf_1_X_021:36 buf_1_X_021:37 748.907545
38 buf_1_X_021:37 buf_1_X_021:38 748.907545
39 buf_1_X_021:38 buf_1_X_021:39 748.907545
40 buf_1_X_021:39 buf_1_X_021:40 748.907545
41 buf_1_X_021:40 buf_1_X_021:41 748.907545
42 buf_1_X_021:41 buf_1_X_021:42 748.907545
43 buf_1_X_021:42 buf_1_X_021:43 748.907545
44 buf_1_X_021:43 buf_1_X_021:44 714.866293
45 buf_1_X_021:44 buf_1_X_021:45 714.866293
46 buf_1_X_021:45 buf_1_X_021:46 714.866293
47 buf_1_X_021:46 buf_1_X_021:47 714.866293
48 buf_1_X_021:47 buf_1_X_021:48 714.866293
49 buf_1_X_021:48 buf_1_X_021:49 714.866293
50 buf_1_X_021:49 buf_1_X_021:50 714.866293
51 buf_1_X_021:50 buf_1_X_021:51 714.866293
52 buf_1_X_021:51 buf_1_X_021:52 714.866293
53 buf_1_X_021:52 buf_1_X_021:53 714.866293
54 buf_1_X_021:53 buf_1_X_021:54 714.866293
55 buf_1_X_021:54 u1:B 0
*END
