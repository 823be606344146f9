// Written by abceff nets -seed 1
// Case net a221oi_2_Y_026: a221oi_2 Y driving a htree of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "a221oi_2_Y_026"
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

*D_NET a221oi_2_Y_026 47.8439388
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 a221oi_2_Y_026:1 0.427178025
2 a221oi_2_Y_026:2 0.85435605
3 a221oi_2_Y_026:3 0.85435605
4 a221oi_2_Y_026:4 0.85435605
5 a221oi_2_Y_026:5 0.85435605
6 a221oi_2_Y_026:6 0.85435605
7 a221oi_2_Y_026:7 0.85435605
8 a221oi_2_Y_026:8 0.85435605
9 a221oi_2_Y_026:9 0.85435605
10 a221oi_2_Y_026:10 0.85435605
11 a221oi_2_Y_026:11 0.85435605
12 a221oi_2_Y_026:12 0.85435605
13 a221oi_2_Y_026:13 0.85435605
14 a221oi_2_Y_026:14 0.85435605
15 a221oi_2_Y_026:15 0.85435605
16 a221oi_2_Y_026:16 0.85435605
17 a221oi_2_Y_026:17 0.85435605
18 a221oi_2_Y_026:18 0.85435605
19 a221oi_2_Y_026:19 0.85435605
20 a221oi_2_Y_026:20 0.85435605
21 a221oi_2_Y_026:21 0.85435605
22 a221oi_2_Y_026:22 0.85435605
23 a221oi_2_Y_026:23 0.85435605
24 a221oi_2_Y_026:24 0.85435605
25 a221oi_2_Y_026:25 0.85435605
26 a221oi_2_Y_026:26 0.85435605
27 a221oi_2_Y_026:27 0.85435605
28 a221oi_2_Y_026:28 0.85435605
29 a221oi_2_Y_026:29 1.28153407
30 a221oi_2_Y_026:30 0.85435605
31 a221oi_2_Y_026:31 0.85435605
32 a221oi_2_Y_026:32 0.85435605
33 a221oi_2_Y_026:33 0.85435605
34 a221oi_2_Y_026:34 0.85435605
35 a221oi_2_Y_026:35 0.85435605
36 a221oi_2_Y_026:36 0.85435605
37 a221oi_2_Y_026:37 0.85435605
38 a221oi_2_Y_026:38 0.85435605
39 a221oi_2_Y_026:39 0.85435605
40 a221oi_2_Y_026:40 0.85435605
41 a221oi_2_Y_026:41 0.85435605
42 a221oi_2_Y_026:42 0.85435605
43 a221oi_2_Y_026:43 0.427178025
44 a221oi_2_Y_026:44 0.85435605
45 a221oi_2_Y_026:45 0.85435605
46 a221oi_2_Y_026:46 0.85435605
47 a221oi_2_Y_026:47 0.85435605
48 a221oi_2_Y_026:48 0.85435605
49 a221oi_2_Y_026:49 0.85435605
50 a221oi_2_Y_026:50 0.85435605
51 a221oi_2_Y_026:51 0.85435605
52 a221oi_2_Y_026:52 0.85435605
53 a221oi_2_Y_026:53 0.85435605
54 a221oi_2_Y_026:54 0.85435605
55 a221oi_2_Y_026:55 0.85435605
56 a221oi_2_Y_026:56 0.85435605
57 a221oi_2_Y_026:57 0.427178025
*RES
1 u0:Y a221oi_2_Y_026:1 0
2 a221oi_2_Y_026:1 a221oi_2_Y_026:2 733.653302
3 a221oi_2_Y_026:2 a221oi_2_Y_026:3 733.653302
4 a221oi_2_Y_026:3 a221oi_2_Y_026:4 733.653302
5 a221oi_2_Y_026:4 a221oi_2_Y_026:5 733.653302
6 a221oi_2_Y_026:5 a221oi_2_Y_026:6 733.653302
7 a221oi_2_Y_026:6 a221oi_2_Y_026:7 733.653302
8 a221oi_2_Y_026:7 a221oi_2_Y_026:8 733.653302
9 a221oi_2_Y_026:8 a221oi_2_Y_026:9 733.653302
10 a221oi_2_Y_026:9 a221oi_2_Y_026:10 733.653302
11 a221oi_2_Y_026:10 a221oi_2_Y_026:11 733.653302
12 a221oi_2_Y_026:11 a221oi_2_Y_026:12 733.653302
13 a221oi_2_Y_026:12 a221oi_2_Y_026:13 733.653302
14 a221oi_2_Y_026:13 a221oi_2_Y_026:14 733.653302
15 a221oi_2_Y_026:14 a221oi_2_Y_026:15 733.653302
16 a221oi_2_Y_026:15 a221oi_2_Y_026:16 733.653302
17 a221oi_2_Y_026:16 a221oi_2_Y_026:17 733.653302
18 a221oi_2_Y_026:17 a221oi_2_Y_026:18 733.653302
19 a221oi_2_Y_026:18 a221oi_2_Y_026:19 733.653302
20 a221oi_2_Y_026:19 a221oi_2_Y_026:20 733.653302
21 a221oi_2_Y_026:20 a221oi_2_Y_026:21 733.653302
22 a221oi_2_Y_026:21 a221oi_2_Y_026:22 733.653302
23 a221oi_2_Y_026:22 a221oi_2_Y_026:23 733.653302
24 a221oi_2_Y_026:23 a221oi_2_Y_026:24 733.653302
25 a221oi_2_Y_026:24 a221oi_2_Y_026:25 733.653302
26 a221oi_2_Y_026:25 a221oi_2_Y_026:26 733.653302
27 a221oi_2_Y_026:26 a221oi_2_Y_026:27 733.653302
28 a221oi_2_Y_026:27 a221oi_2_Y_026:28 733.653302
29 a221oi_2_Y_026:28 a221oi_2_Y_026:29 733.653302
30 a221oi_2_Y_026:29 a221oi_2_Y_026:30 733.653302
31 a221oi_2_Y_026:30 a221oi_2_Y_026:31 733.653302
32 a221oi_2_Y_026:31 a221oi_2_Y_026:32 733.653302
33 a221oi_2_Y_026:32 a221oi_2_Y_026:33 733.653302
34 a221oi_2_Y_026:33 a221oi_2_Y_026:34 733.653302
35 a221oi_2_Y_026:34 a221oi_2_Y_026:35 733.653302
36 a221oi_2_Y_026:35 a221oi_2_Y_026:36 733.653302
37 a221oi_2_Y_026:36 a221oi_2_Y_026:37 733.653302
38 a221oi_2_Y_026:37 a221oi_2_Y_026:38 733.653302
39 a221oi_2_Y_026:38 a221oi_2_Y_026:39 733.653302
40 a221oi_2_Y_026:39 a221oi_2_Y_026:40 733.653302
41 a221oi_2_Y_026:40 a221oi_2_Y_026:41 733.653302
42 a221oi_2_Y_026:41 a221oi_2_Y_026:42 733.653302
43 a221oi_2_Y_026:42 a221oi_2_Y_026:43 733.653302
44 a221oi_2_Y_026:43 u1:A 0
45 a221oi_2_Y_026:29 a221oi_2_Y_026:44 733.653302
46 a221oi_2_Y_026:44 a221oi_2_Y_026:45 733.653302
47 a221oi_2_Y_026:45 a221oi_2_Y_026:46 733.653302
48 a221oi_2_Y_026:46 a221oi_2_Y_026:47 733.653302
49 a221oi_2_Y_026:47 a221oi_2_Y_026:48 733.653302
50 a221oi_2_Y_026:48 a221oi_2_Y_026:49 733.653302
51 a221oi_2_Y_026:49 a221oi_2_Y_026:50 733.653302
52 a221oi_2_Y_026:50 a221oi_2_Y_026:51 733.653302
53 a221oi_2_Y_026:51 a221oi_2_Y_026:52 733.653302
54 a221oi_2_Y_026:52 a221oi_2_Y_026:53 733.653302
55 a221oi_2_Y_026:53 a221oi_2_Y_026:54 733.653302
56 a221oi_2_Y_026:54 a221oi_2_Y_026:55 733.653302
57 a221oi_2_Y_026:55 a221oi_2_Y_026:56 733.653302
58 a221oi_2_Y_026:56 a221oi_2_Y_026:57 733.653302
59 a221oi_2_Y_026:57 u2:B 0
*END
