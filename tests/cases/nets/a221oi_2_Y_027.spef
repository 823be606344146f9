// Written by abceff nets -seed 1
// Case net a221oi_2_Y_027: a221oi_2 Y driving a chain of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "a221oi_2_Y_027"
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

*D_NET a221oi_2_Y_027 48.5343627
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 a221oi_2_Y_027:1 0.433342524
2 a221oi_2_Y_027:2 0.866685049
3 a221oi_2_Y_027:3 0.866685049
4 a221oi_2_Y_027:4 0.866685049
5 a221oi_2_Y_027:5 0.866685049
6 a221oi_2_Y_027:6 0.866685049
7 a221oi_2_Y_027:7 0.866685049
8 a221oi_2_Y_027:8 0.866685049
9 a221oi_2_Y_027:9 0.866685049
10 a221oi_2_Y_027:10 0.866685049
11 a221oi_2_Y_027:11 0.866685049
12 a221oi_2_Y_027:12 0.866685049
13 a221oi_2_Y_027:13 0.866685049
14 a221oi_2_Y_027:14 0.866685049
15 a221oi_2_Y_027:15 0.866685049
16 a221oi_2_Y_027:16 0.866685049
17 a221oi_2_Y_027:17 0.866685049
18 a221oi_2_Y_027:18 0.866685049
19 a221oi_2_Y_027:19 0.866685049
20 a221oi_2_Y_027:20 0.866685049
21 a221oi_2_Y_027:21 0.866685049
22 a221oi_2_Y_027:22 0.866685049
23 a221oi_2_Y_027:23 0.866685049
24 a221oi_2_Y_027:24 0.866685049
25 a221oi_2_Y_027:25 0.866685049
26 a221oi_2_Y_027:26 0.866685049
27 a221oi_2_Y_027:27 0.866685049
28 a221oi_2_Y_027:28 0.866685049
29 a221oi_2_Y_027:29 0.866685049
30 a221oi_2_Y_027:30 0.866685049
31 a221oi_2_Y_027:31 0.866685049
32 a221oi_2_Y_027:32 0.866685049
33 a221oi_2_Y_027:33 0.866685049
34 a221oi_2_Y_027:34 0.866685049
35 a221oi_2_Y_027:35 0.866685049
36 a221oi_2_Y_027:36 0.866685049
37 a221oi_2_Y_027:37 0.866685049
38 a221oi_2_Y_027:38 0.866685049
39 a221oi_2_Y_027:39 0.866685049
40 a221oi_2_Y_027:40 0.866685049
41 a221oi_2_Y_027:41 0.866685049
42 a221oi_2_Y_027:42 0.866685049
43 a221oi_2_Y_027:43 0.866685049
44 a221oi_2_Y_027:44 0.866685049
45 a221oi_2_Y_027:45 0.866685049
46 a221oi_2_Y_027:46 0.866685049
47 a221oi_2_Y_027:47 0.866685049
48 a221oi_2_Y_027:48 0.866685049
49 a221oi_2_Y_027:49 0.866685049
50 a221oi_2_Y_027:50 0.866685049
51 a221oi_2_Y_027:51 0.866685049
52 a221oi_2_Y_027:52 0.866685049
53 a221oi_2_Y_027:53 0.866685049
54 a221oi_2_Y_027:54 0.866685049
55 a221oi_2_Y_027:55 0.866685049
56 a221oi_2_Y_027:56 0.866685049
57 a221oi_2_Y_027:57 0.433342524
*RES
1 u0:Y a221oi_2_Y_027:1 0
2 a221oi_2_Y_027:1 a221oi_2_Y_027:2 744.24047
3 a221oi_2_Y_027:2 a221oi_2_Y_027:3 744.24047
4 a221oi_2_Y_027:3 a221oi_2_Y_027:4 744.24047
5 a221oi_2_Y_027:4 a221oi_2_Y_027:5 744.24047
6 a221oi_2_Y_027:5 a221oi_2_Y_027:6 744.24047
7 a221oi_2_Y_027:6 a221oi_2_Y_027:7 744.24047
8 a221oi_2_Y_027:7 a221oi_2_Y_027:8 744.24047
9 a221oi_2_Y_027:8 a221oi_2_Y_027:9 744.24047
10 a221oi_2_Y_027:9 a221oi_2_Y_027:10 744.24047
11 a221oi_2_Y_027:10 a221oi_2_Y_027:11 744.24047
12 a221oi_2_Y_027:11 a221oi_2_Y_027:12 744.24047
13 a221oi_2_Y_027:12 a221oi_2_Y_027:13 744.24047
14 a221oi_2_Y_027:13 a221oi_2_Y_027:14 744.24047
15 a221oi_2_Y_027:14 a221oi_2_Y_027:15 744.24047
16 a221oi_2_Y_027:15 a221oi_2_Y_027:16 744.24047
17 a221oi_2_Y_027:16 a221oi_2_Y_027:17 744.24047
18 a221oi_2_Y_027:17 a221oi_2_Y_027:18 744.24047
19 a221oi_2_Y_027:18 a221oi_2_Y_027:19 744.24047
20 a221oi_2_Y_027:19 a221oi_2_Y_027:20 744.24047
21 a221oi_2_Y_027:20 a221oi_2_Y_027:21 744.24047
22 a221oi_2_Y_027:21 a221oi_2_Y_027:22 744.24047
23 a221oi_2_Y_027:22 a221oi_2_Y_027:23 744.24047
24 a221oi_2_Y_027:23 a221oi_2_Y_027:24 744.24047
25 a221oi_2_Y_027:24 a221oi_2_Y_027:25 744.24047
26 a221oi_2_Y_027:25 a221oi_2_Y_027:26 744.24047
27 a221oi_2_Y_027:26 a221oi_2_Y_027:27 744.24047
28 a221oi_2_Y_027:27 a221oi_2_Y_027:28 744.24047
29 a221oi_2_Y_027:28 a221oi_2_Y_027:29 744.24047
30 a221oi_2_Y_027:29 a221oi_2_Y_027:30 744.24047
31 a221oi_2_Y_027:30 a221oi_2_Y_027:31 744.24047
32 a221oi_2_Y_027:31 a221oi_2_Y_027:32 744.24047
33 a221oi_2_Y_027:32 a221oi_2_Y_027:33 744.24047
34 a221oi_2_Y_027:33 a221oi_2_Y_027:34 744.24047
35 a221oi_2_Y_027:34 a221oi_2_Y_027:35 744.24047
36 a221oi_2_Y_027:35 a221oi_2_Y_027:36 744.24047
37 a221oi_2_Y_027:36 a221oi_2_Y_027:37 744.24047
38 a221oi_2_Y_027:37 a221oi_2_Y_027:38 744.24047
39 a221oi_2_Y_027:38 a221oi_2_Y_027:39 744.24047
40 a221oi_2_Y_027:39 a221oi_2_Y_027:40 744.24047
41 a221oi_2_Y_027:40 a221oi_2_Y_027:41 744.24047
42 a221oi_2_Y_027:41 a221oi_2_Y_027:42 744.24047
43 a221oi_2_Y_027:42 a221oi_2_Y_027:43 744.24047
44 a221oi_2_Y_027:43 a221oi_2_Y_027:44 744.24047
45 a221oi_2_Y_027:44 a221oi_2_Y_027:45 744.24047
46 a221oi_2_Y_027:45 a221oi_2_Y_027:46 744.24047
47 a221oi_2_Y_027:46 a221oi_2_Y_027:47 744.24047
48 a221oi_2_Y_027:47 a221oi_2_Y_027:48 744.24047
49 a221oi_2_Y_027:48 a221oi_2_Y_027:49 744.24047
50 a221oi_2_Y_027:49 a221oi_2_Y_027:50 744.24047
51 a221oi_2_Y_027:50 a221oi_2_Y_027:51 744.24047
52 a221oi_2_Y_027:51 a221oi_2_Y_027:52 744.24047
53 a221oi_2_Y_027:52 a221oi_2_Y_027:53 744.24047
54 a221oi_2_Y_027:53 a221oi_2_Y_027:54 744.24047
55 a221oi_2_Y_027:54 a221oi_2_Y_027:55 744.24047
56 a221oi_2_Y_027:55 a221oi_2_Y_027:56 744.24047
57 a221oi_2_Y_027:56 a221oi_2_Y_027:57 744.24047
58 a221oi_2_Y_027:57 u1:A 0
*END
