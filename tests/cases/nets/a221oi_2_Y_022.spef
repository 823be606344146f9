// Written by abceff nets -seed 1
// Case net a221oi_2_Y_022: a221oi_2 Y driving a htree of fanout 8 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "a221oi_2_Y_022"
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

*D_NET a221oi_2_Y_022 46.463913
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*I u3:B I *D sky130_fd_sc_hd__xnor2_1
*I u4:A I *D sky130_fd_sc_hd__xnor2_1
*I u5:B I *D sky130_fd_sc_hd__nand2_1
*I u6:B I *D sky130_fd_sc_hd__xnor2_1
*I u7:B I *D sky130_fd_sc_hd__xnor2_1
*I u8:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 a221oi_2_Y_022:1 0.430221416
2 a221oi_2_Y_022:2 0.860442833
3 a221oi_2_Y_022:3 0.860442833
4 a221oi_2_Y_022:4 0.860442833
5 a221oi_2_Y_022:5 0.860442833
6 a221oi_2_Y_022:6 0.860442833
7 a221oi_2_Y_022:7 0.860442833
8 a221oi_2_Y_022:8 0.860442833
9 a221oi_2_Y_022:9 0.860442833
10 a221oi_2_Y_022:10 1.20461997
11 a221oi_2_Y_022:11 0.774398549
12 a221oi_2_Y_022:12 0.774398549
13 a221oi_2_Y_022:13 0.774398549
14 a221oi_2_Y_022:14 0.774398549
15 a221oi_2_Y_022:15 1.16159782
16 a221oi_2_Y_022:16 0.774398549
17 a221oi_2_Y_022:17 0.774398549
18 a221oi_2_Y_022:18 0.774398549
19 a221oi_2_Y_022:19 0.774398549
20 a221oi_2_Y_022:20 1.0325314
21 a221oi_2_Y_022:21 0.645332124
22 a221oi_2_Y_022:22 0.645332124
23 a221oi_2_Y_022:23 0.322666062
24 a221oi_2_Y_022:24 0.645332124
25 a221oi_2_Y_022:25 0.645332124
26 a221oi_2_Y_022:26 0.322666062
27 a221oi_2_Y_022:27 0.774398549
28 a221oi_2_Y_022:28 0.774398549
29 a221oi_2_Y_022:29 0.774398549
30 a221oi_2_Y_022:30 0.774398549
31 a221oi_2_Y_022:31 1.0325314
32 a221oi_2_Y_022:32 0.645332124
33 a221oi_2_Y_022:33 0.645332124
34 a221oi_2_Y_022:34 0.322666062
35 a221oi_2_Y_022:35 0.645332124
36 a221oi_2_Y_022:36 0.645332124
37 a221oi_2_Y_022:37 0.322666062
38 a221oi_2_Y_022:38 0.774398549
39 a221oi_2_Y_022:39 0.774398549
40 a221oi_2_Y_022:40 0.774398549
41 a221oi_2_Y_022:41 0.774398549
42 a221oi_2_Y_022:42 1.16159782
43 a221oi_2_Y_022:43 0.774398549
44 a221oi_2_Y_022:44 0.774398549
45 a221oi_2_Y_022:45 0.774398549
46 a221oi_2_Y_022:46 0.774398549
47 a221oi_2_Y_022:47 1.0325314
48 a221oi_2_Y_022:48 0.645332124
49 a221oi_2_Y_022:49 0.645332124
50 a221oi_2_Y_022:50 0.322666062
51 a221oi_2_Y_022:51 0.645332124
52 a221oi_2_Y_022:52 0.645332124
53 a221oi_2_Y_022:53 0.322666062
54 a221oi_2_Y_022:54 0.774398549
55 a221oi_2_Y_022:55 0.774398549
56 a221oi_2_Y_022:56 0.774398549
57 a221oi_2_Y_022:57 0.774398549
58 a221oi_2_Y_022:58 1.0325314
59 a221oi_2_Y_022:59 0.645332124
60 a221oi_2_Y_022:60 0.645332124
61 a221oi_2_Y_022:61 0.322666062
62 a221oi_2_Y_022:62 0.645332124
63 a221oi_2_Y_022:63 0.645332124
64 a221oi_2_Y_022:64 0.322666062
*RES
1 u0:Y a221oi_2_Y_022:1 0
2 a221oi_2_Y_022:1 a221oi_2_Y_022:2 738.88015
3 a221oi_2_Y_022:2 a221oi_2_Y_022:3 738.88015
4 a221oi_2_Y_022:3 a221oi_2_Y_022:4 738.88015
5 a221oi_2_Y_022:4 a221oi_2_Y_022:5 738.88015
6 a221oi_2_Y_022:5 a221oi_2_Y_022:6 738.88015
7 a221oi_2_Y_022:6 a221oi_2_Y_022:7 738.88015
8 a221oi_2_Y_022:7 a221oi_2_Y_022:8 738.88015
9 a221oi_2_Y_022:8 a221oi_2_Y_022:9 738.88015
10 a221oi_2_Y_022:9 a221oi_2_Y_022:10 738.88015
11 a221oi_2_Y_022:10 a221oi_2_Y_022:11 664.992135
12 a221oi_2_Y_022:11 a221oi_2_Y_022:12 664.992135
13 a221oi_2_Y_022:12 a221oi_2_Y_022:13 664.992135
14 a221oi_2_Y_022:13 a221oi_2_Y_022:14 664.992135
15 a221oi_2_Y_022:14 a221oi_2_Y_022:15 664.992135
16 a221oi_2_Y_022:15 a221oi_2_Y_022:16 664.992135
17 a221oi_2_Y_022:16 a221oi_2_Y_022:17 664.992135
18 a221oi_2_Y_022:17 a221oi_2_Y_022:18 664.992135
19 a221oi_2_Y_022:18 a221oi_2_Y_022:19 664.992135
20 a221oi_2_Y_022:19 a221oi_2_Y_022:20 664.992135
21 a221oi_2_Y_022:20 a221oi_2_Y_022:21 554.160112
22 a221oi_2_Y_022:21 a221oi_2_Y_022:22 554.160112
23 a221oi_2_Y_022:22 a221oi_2_Y_022:23 554.160112
24 a221oi_2_Y_022:23 u1:A 0
25 a221oi_2_Y_022:20 a221oi_2_Y_022:24 554.160112
26 a221oi_2_Y_022:24 a221oi_2_Y_022:25 554.160112
27 a221oi_2_Y_022:25 a221oi_2_Y_022:26 554.160112
28 a221oi_2_Y_022:26 u2:B 0
29 a221oi_2_Y_022:15 a221oi_2_Y_022:27 664.992135
30 a221oi_2_Y_022:27 a221oi_2_Y_022:28 664.992135
31 a221oi_2_Y_022:28 a221oi_2_Y_022:29 664.992135
32 a221oi_2_Y_022:29 a221oi_2_Y_022:30 664.992135
33 a221oi_2_Y_022:30 a221oi_2_Y_022:31 664.992135
34 a221oi_2_Y_022:31 a221oi_2_Y_022:32 554.160112
35 a221oi_2_Y_022:32 a221oi_2_Y_022:33 554.160112
36 a221oi_2_Y_022:33 a221oi_2_Y_022:34 554.160112
37 a221oi_2_Y_022:34 u3:B 0
38 a221oi_2_Y_022:31 a221oi_2_Y_022:35 554.160112
39 a221oi_2_Y_022:35 a221oi_2_Y_022:36 554.160112
40 a221oi_2_Y_022:36 a221oi_2_Y_022:37 554.160112
41 a221oi_2_Y_022:37 u4:A 0
42 a221oi_2_Y_022:10 a221oi_2_Y_022:38 664.992135
43 a221oi_2_Y_022:38 a221oi_2_Y_022:39 664.992135
44 a221oi_2_Y_022:39 a221oi_2_Y_022:40 664.992135
45 a221oi_2_Y_022:40 a221oi_2_Y_022:41 664.992135
46 a221oi_2_Y_022:41 a221oi_2_Y_022:42 664.992135
47 a221oi_2_Y_022:42 a221oi_2_Y_022:43 664.992135
48 a221oi_2_Y_022:43 a221oi_2_Y_022:44 664.992135
49 a221oi_2_Y_022:44 a221oi_2_Y_022:45 664.992135
50 a221oi_2_Y_022:45 a221oi_2_Y_022:46 664.992135
51 a221oi_2_Y_022:46 a221oi_2_Y_022:47 664.992135
52 a221oi_2_Y_022:47 a221oi_2_Y_022:48 554.160112
53 a221oi_2_Y_022:48 a221oi_2_Y_022:49 554.160112
54 a221oi_2_Y_022:49 a221oi_2_Y_022:50 554.160112
55 a221oi_2_Y_022:50 u5:B 0
56 a221oi_2_Y_022:47 a221oi_2_Y_022:51 554.160112
57 a221oi_2_Y_022:51 a221oi_2_Y_022:52 554.160112
58 a221oi_2_Y_022:52 a221oi_2_Y_022:53 554.160112
59 a221oi_2_Y_022:53 u6:B 0
60 a221oi_2_Y_022:42 a221oi_2_Y_022:54 664.992135
61 a221oi_2_Y_022:54 a221oi_2_Y_022:55 664.992135
62 a221oi_2_Y_022:55 a221oi_2_Y_022:56 664.992135
63 a221oi_2_Y_022:56 a221oi_2_Y_022:57 664.992135
64 a221oi_2_Y_022:57 a221oi_2_Y_022:58 664.992135
65 a221oi_2_Y_022:58 a221oi_2_Y_022:59 554.160112
66 a221oi_2_Y_022:59 a221oi_2_Y_022:60 554.160112
67 a221oi_2_Y_022:60 a221oi_2_Y_022:61 554.160112
68 a221oi_2_Y_022:61 u7:B 0
69 a221oi_2_Y_022:58 a221oi_2_Y_022:62 554.160112
70 a221oi_2_Y_022:62 a221oi_2_Y_022:63 554.160112
71 a221oi_2_Y_022:63 a221oi_2_Y_022:64 554.160112
72 a221oi_2_Y_022:64 u8:A 0
*END
