// Written by abceff nets -seed 1
// Case net a221oi_2_Y_031: a221oi_2 Y driving a star of fanout 4 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "a221oi_2_Y_031"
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

*D_NET a221oi_2_Y_031 46.3926986
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*I u3:A I *D sky130_fd_sc_hd__nand2_1
*I u4:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 a221oi_2_Y_031:1 1.65688209
2 a221oi_2_Y_031:2 0.828441046
3 a221oi_2_Y_031:3 0.828441046
4 a221oi_2_Y_031:4 0.828441046
5 a221oi_2_Y_031:5 0.828441046
6 a221oi_2_Y_031:6 0.828441046
7 a221oi_2_Y_031:7 0.828441046
8 a221oi_2_Y_031:8 0.828441046
9 a221oi_2_Y_031:9 0.828441046
10 a221oi_2_Y_031:10 0.828441046
11 a221oi_2_Y_031:11 0.828441046
12 a221oi_2_Y_031:12 0.828441046
13 a221oi_2_Y_031:13 0.828441046
14 a221oi_2_Y_031:14 0.828441046
15 a221oi_2_Y_031:15 0.414220523
16 a221oi_2_Y_031:16 0.828441046
17 a221oi_2_Y_031:17 0.828441046
18 a221oi_2_Y_031:18 0.828441046
19 a221oi_2_Y_031:19 0.828441046
20 a221oi_2_Y_031:20 0.828441046
21 a221oi_2_Y_031:21 0.828441046
22 a221oi_2_Y_031:22 0.828441046
23 a221oi_2_Y_031:23 0.828441046
24 a221oi_2_Y_031:24 0.828441046
25 a221oi_2_Y_031:25 0.828441046
26 a221oi_2_Y_031:26 0.828441046
27 a221oi_2_Y_031:27 0.828441046
28 a221oi_2_Y_031:28 0.828441046
29 a221oi_2_Y_031:29 0.414220523
30 a221oi_2_Y_031:30 0.828441046
31 a221oi_2_Y_031:31 0.828441046
32 a221oi_2_Y_031:32 0.828441046
33 a221oi_2_Y_031:33 0.828441046
34 a221oi_2_Y_031:34 0.828441046
35 a221oi_2_Y_031:35 0.828441046
36 a221oi_2_Y_031:36 0.828441046
37 a221oi_2_Y_031:37 0.828441046
38 a221oi_2_Y_031:38 0.828441046
39 a221oi_2_Y_031:39 0.828441046
40 a221oi_2_Y_031:40 0.828441046
41 a221oi_2_Y_031:41 0.828441046
42 a221oi_2_Y_031:42 0.828441046
43 a221oi_2_Y_031:43 0.414220523
44 a221oi_2_Y_031:44 0.828441046
45 a221oi_2_Y_031:45 0.828441046
46 a221oi_2_Y_031:46 0.828441046
47 a221oi_2_Y_031:47 0.828441046
48 a221oi_2_Y_031:48 0.828441046
49 a221oi_2_Y_031:49 0.828441046
50 a221oi_2_Y_031:50 0.828441046
51 a221oi_2_Y_031:51 0.828441046
52 a221oi_2_Y_031:52 0.828441046
53 a221oi_2_Y_031:53 0.828441046
54 a221oi_2_Y_031:54 0.828441046
55 a221oi_2_Y_031:55 0.828441046
56 a221oi_2_Y_031:56 0.828441046
57 a221oi_2_Y_031:57 0.414220523
*RES
1 u0:Y a221oi_2_Y_031:1 0
2 a221oi_2_Y_031:1 a221oi_2_Y_031:2 711.39955
3 a221oi_2_Y_031:2 a221oi_2_Y_031:3 711.39955
4 a221oi_2_Y_031:3 a221oi_2_Y_031:4 711.39955
5 a221oi_2_Y_031:4 a221oi_2_Y_031:5 711.39955
6 a221oi_2_Y_031:5 a221oi_2_Y_031:6 711.39955
7 a221oi_2_Y_031:6 a221oi_2_Y_031:7 711.39955
8 a221oi_2_Y_031:7 a221oi_2_Y_031:8 711.39955
9 a221oi_2_Y_031:8 a221oi_2_Y_031:9 711.39955
10 a221oi_2_Y_031:9 a221oi_2_Y_031:10 711.39955
11 a221oi_2_Y_031:10 a221oi_2_Y_031:11 711.39955
12 a221oi_2_Y_031:11 a221oi_2_Y_031:12 711.39955
13 a221oi_2_Y_031:12 a221oi_2_Y_031:13 711.39955
14 a221oi_2_Y_031:13 a221oi_2_Y_031:14 711.39955
15 a221oi_2_Y_031:14 a221oi_2_Y_031:15 711.39955
16 a221oi_2_Y_031:15 u1:B 0
17 a221oi_2_Y_031:1 a221oi_2_Y_031:16 711.39955
18 a221oi_2_Y_031:16 a221oi_2_Y_031:17 711.39955
19 a221oi_2_Y_031:17 a221oi_2_Y_031:18 711.39955
20 a221oi_2_Y_031:18 a221oi_2_Y_031:19 711.39955
21 a221oi_2_Y_031:19 a221oi_2_Y_031:20 711.39955
22 a221oi_2_Y_031:20 a221oi_2_Y_031:21 711.39955
23 a221oi_2_Y_031:21 a221oi_2_Y_031:22 711.39955
24 a221oi_2_Y_031:22 a221oi_2_Y_031:23 711.39955
25 a221oi_2_Y_031:23 a221oi_2_Y_031:24 711.39955
26 a221oi_2_Y_031:24 a221oi_2_Y_031:25 711.39955
27 a221oi_2_Y_031:25 a221oi_2_Y_031:26 711.39955
28 a221oi_2_Y_031:26 a221oi_2_Y_031:27 711.39955
29 a221oi_2_Y_031:27 a221oi_2_Y_031:28 711.39955
30 a221oi_2_Y_031:28 a221oi_2_Y_031:29 711.39955
31 a221oi_2_Y_031:29 u2:A 0
32 a221oi_2_Y_031:1 a221oi_2_Y_031:30 711.39955
33 a221oi_2_Y_031:30 a221oi_2_Y_031:31 711.39955
34 a221oi_2_Y_031:31 a221oi_2_Y_031:32 711.39955
35 a221oi_2_Y_031:32 a221oi_2_Y_031:33 711.39955
36 a221oi_2_Y_031:33 a221oi_2_Y_031:34 711.39955
37 a221oi_2_Y_031:34 a221oi_2_Y_031:35 711.39955
38 a221oi_2_Y_031:35 a221oi_2_Y_031:36 711.39955
39 a221oi_2_Y_031:36 a221oi_2_Y_031:37 711.39955
40 a221oi_2_Y_031:37 a221oi_2_Y_031:38 711.39955
41 a221oi_2_Y_031:38 a221oi_2_Y_031:39 711.39955
42 a221oi_2_Y_031:39 a221oi_2_Y_031:40 711.39955
43 a221oi_2_Y_031:40 a221oi_2_Y_031:41 711.39955
44 a221oi_2_Y_031:41 a221oi_2_Y_031:42 711.39955
45 a221oi_2_Y_031:42 a221oi_2_Y_031:43 711.39955
46 a221oi_2_Y_031:43 u3:A 0
47 a221oi_2_Y_031:1 a221oi_2_Y_031:44 711.39955
48 a221oi_2_Y_031:44 a221oi_2_Y_031:45 711.39955
49 a221oi_2_Y_031:45 a221oi_2_Y_031:46 711.39955
50 a221oi_2_Y_031:46 a221oi_2_Y_031:47 711.39955
51 a221oi_2_Y_031:47 a221oi_2_Y_031:48 711.39955
52 a221oi_2_Y_031:48 a221oi_2_Y_031:49 711.39955
53 a221oi_2_Y_031:49 a221oi_2_Y_031:50 711.39955
54 a221oi_2_Y_031:50 a221oi_2_Y_031:51 711.39955
55 a221oi_2_Y_031:51 a221oi_2_Y_031:52 711.39955
56 a221oi_2_Y_031:52 a221oi_2_Y_031:53 711.39955
57 a221oi_2_Y_031:53 a221oi_2_Y_031:54 711.39955
58 a221oi_2_Y_031:54 a221oi_2_Y_031:55 711.39955
59 a221oi_2_Y_031:55 a221oi_2_Y_031:56 711.39955
60 a221oi_2_Y_031:56 a221oi_2_Y_031:57 711.39955
61 a221oi_2_Y_031:57 u4:A 0
*END
