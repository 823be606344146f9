// Written by abceff nets -seed 1
// Case net buf_1_X_020: buf_1 X driving a comb of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "buf_1_X_020"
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

*D_NET buf_1_X_020 47.0636417
*CONN
*I u0:X O *D sky130_fd_sc_hd__buf_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 buf_1_X_020:1 0.43577446
2 buf_1_X_020:2 0.87154892
3 buf_1_X_020:3 0.87154892
4 buf_1_X_020:4 0.87154892
5 buf_1_X_020:5 0.87154892
6 buf_1_X_020:6 0.87154892
7 buf_1_X_020:7 0.87154892
8 buf_1_X_020:8 0.87154892
9 buf_1_X_020:9 0.87154892
10 buf_1_X_020:10 0.87154892
11 buf_1_X_020:11 0.87154892
12 buf_1_X_020:12 0.87154892
13 buf_1_X_020:13 0.87154892
14 buf_1_X_020:14 0.87154892
15 buf_1_X_020:15 0.87154892
16 buf_1_X_020:16 0.87154892
17 buf_1_X_020:17 0.87154892
18 buf_1_X_020:18 0.87154892
19 buf_1_X_020:19 1.30732338
20 buf_1_X_020:20 0.87154892
21 buf_1_X_020:21 0.87154892
22 buf_1_X_020:22 0.87154892
23 buf_1_X_020:23 0.87154892
24 buf_1_X_020:24 0.87154892
25 buf_1_X_020:25 0.87154892
26 buf_1_X_020:26 0.87154892
27 buf_1_X_020:27 0.87154892
28 buf_1_X_020:28 0.43577446
29 buf_1_X_020:29 0.87154892
30 buf_1_X_020:30 0.87154892
31 buf_1_X_020:31 0.87154892
32 buf_1_X_020:32 0.87154892
33 buf_1_X_020:33 0.87154892
34 buf_1_X_020:34 0.87154892
35 buf_1_X_020:35 0.87154892
36 buf_1_X_020:36 0.87154892
37 buf_1_X_020:37 0.87154892
38 buf_1_X_020:38 0.87154892
39 buf_1_X_020:39 0.87154892
40 buf_1_X_020:40 0.87154892
41 buf_1_X_020:41 0.87154892
42 buf_1_X_020:42 0.87154892
43 buf_1_X_020:43 0.87154892
44 buf_1_X_020:44 0.87154892
45 buf_1_X_020:45 0.87154892
46 buf_1_X_020:46 0.87154892
47 buf_1_X_020:47 0.87154892
48 buf_1_X_020:48 0.87154892
49 buf_1_X_020:49 0.87154892
50 buf_1_X_020:50 0.87154892
51 buf_1_X_020:51 0.87154892
52 buf_1_X_020:52 0.87154892
53 buf_1_X_020:53 0.87154892
54 buf_1_X_020:54 0.87154892
55 buf_1_X_020:55 0.43577446
*RES
1 u0:X buf_1_X_020:1 0
2 buf_1_X_020:1 buf_1_X_020:2 748.417178
3 buf_1_X_020:2 buf_1_X_020:3 748.417178
4 buf_1_X_020:3 buf_1_X_020:4 748.417178
5 buf_1_X_020:4 buf_1_X_020:5 748.417178
6 buf_1_X_020:5 buf_1_X_020:6 748.417178
7 buf_1_X_020:6 buf_1_X_020:7 748.417178
8 buf_1_X_020:7 buf_1_X_020:8 748.417178
9 buf_1_X_020:8 buf_1_X_020:9 748.417178
10 buf_1_X_020:9 buf_1_X_020:10 748.417178
11 buf_1_X_020:10 buf_1_X_020:11 748.417178
12 buf_1_X_020:11 buf_1_X_020:12 748.417178
13 buf_1_X_020:12 buf_1_X_020:13 748.417178
14 buf_1_X_020:13 buf_1_X_020:14 748.417178
15 buf_1_X_020:14 buf_1_X_020:15 748.417178
16 buf_1_X_020:15 buf_1_X_020:16 748.417178
17 buf_1_X_020:16 buf_1_X_020:17 748.417178
18 buf_1_X_020:17 buf_1_X_020:18 748.417178
19 buf_1_X_020:18 buf_1_X_020:19 748.417178
20 buf_1_X_020:19 buf_1_X_020:20 748.417178
21 buf_1_X_020:20 buf_1_X_020:21 748.417178
22 buf_1_X_020:21 buf_1_X_020:22 748.417178
23 buf_1_X_020:22 buf_1_X_020:23 748.417178
24 buf_1_X_020:23 buf_1_X_020:24 748.417178
25 buf_1_X_020:24 buf_1_X_020:25 748.417178
26 buf_1_X_020:25 buf_1_X_020:26 748.417178
27 buf_1_X_020:26 buf_1_X_020:27 748.417178
28 buf_1_X_020:27 buf_1_X_020:28 748.417178
29 buf_1_X_020:28 u1:A 0
30 buf_1_X_020:19 buf_1_X_020:29 748.417178
31 buf_1_X_020:29 buf_1_X_020:30 748.417178
32 buf_1_X_020:30 buf_1_X_020:31 748.417178
33 buf_1_X_020:31 buf_1_X_020:32 748.417178
34 buf_1_X_020:32 buf_1_X_020:33 748.417178
35 buf_1_X_020:33 buf_1_X_020:34 748.417178
36 buf_1_X_020:34 buf_1_X_020:35 748.417178
37 buf_1_X_020:35 buf_1_X_020:36 748.417178
38 buf_1_X_020:36 buf_1_X_020:37 748.417178
39 buf_1_X_020:37 buf_1_X_020:38 748.417178
40 buf_1_X_020:38 buf_1_X_020:39 748.417178
41 buf_1_X_020:39 buf_1_X_020:40 748.417178
42 buf_1_X_020:40 buf_1_X_020:41 748.417178
43 buf_1_X_020:41 buf_1_X_020:42 748.417178
44 buf_1_X_020:42 buf_1_X_020:43 748.417178
45 buf_1_X_020:43 buf_1_X_020:44 748.417178
46 buf_1_X_020:44 buf_1_X_020:45 748.417178
47 buf_1_X_020:45 buf_1_X_020:46 748.417178
48 buf_1_X_020:46 buf_1_X_020:47 748.417178
49 buf_1_X_020:47 buf_1_X_020:48 748.417178
50 buf_1_X_020:48 buf_1_X_020:49 748.417178
51 buf_1_X_020:49 buf_1_X_020:50 748.417178
52 buf_1_X_020:50 buf_1_X_020:51 748.417178
53 buf_1_X_020:51 buf_1_X_020:52 748.417178
54 buf_1_X_020:52 buf_1_X_020:53 748.417178
55 buf_1_X_020:53 buf_1_X_020:54 748.417178
56 buf_1_X_020:54 buf_1_X_020:55 748.417178
57 buf_1_X_020:55 u2:A 0
*END
