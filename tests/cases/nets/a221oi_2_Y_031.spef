// Written by abceff nets -seed 1
// Case net a221oi_2_Y_031: a221oi_2 Y driving a comb of fanout 2 in li1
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

*D_NET a221oi_2_Y_031 52.8516823
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:B I *D sky130_fd_sc_hd__nand3_1
*CAP
1 a221oi_2_Y_031:1 0.419457796
2 a221oi_2_Y_031:2 0.838915592
3 a221oi_2_Y_031:3 0.838915592
4 a221oi_2_Y_031:4 0.838915592
5 a221oi_2_Y_031:5 0.838915592
6 a221oi_2_Y_031:6 0.838915592
7 a221oi_2_Y_031:7 0.838915592
8 a221oi_2_Y_031:8 0.838915592
9 a221oi_2_Y_031:9 0.838915592
10 a221oi_2_Y_031:10 0.838915592
11 a221oi_2_Y_031:11 0.838915592
12 a221oi_2_Y_031:12 0.838915592
13 a221oi_2_Y_031:13 0.838915592
14 a221oi_2_Y_031:14 0.838915592
15 a221oi_2_Y_031:15 0.838915592
16 a221oi_2_Y_031:16 0.838915592
17 a221oi_2_Y_031:17 0.838915592
18 a221oi_2_Y_031:18 0.838915592
19 a221oi_2_Y_031:19 0.838915592
20 a221oi_2_Y_031:20 0.838915592
21 a221oi_2_Y_031:21 0.838915592
22 a221oi_2_Y_031:22 1.23930712
23 a221oi_2_Y_031:23 0.800783065
24 a221oi_2_Y_031:24 0.800783065
25 a221oi_2_Y_031:25 0.800783065
26 a221oi_2_Y_031:26 0.800783065
27 a221oi_2_Y_031:27 0.800783065
28 a221oi_2_Y_031:28 0.800783065
29 a221oi_2_Y_031:29 0.800783065
30 a221oi_2_Y_031:30 0.800783065
31 a221oi_2_Y_031:31 0.800783065
32 a221oi_2_Y_031:32 0.800783065
33 a221oi_2_Y_031:33 0.400391533
34 a221oi_2_Y_031:34 0.838915592
35 a221oi_2_Y_031:35 0.838915592
36 a221oi_2_Y_031:36 0.838915592
37 a221oi_2_Y_031:37 0.838915592
38 a221oi_2_Y_031:38 0.838915592
39 a221oi_2_Y_031:39 0.838915592
40 a221oi_2_Y_031:40 0.838915592
41 a221oi_2_Y_031:41 0.838915592
42 a221oi_2_Y_031:42 0.838915592
43 a221oi_2_Y_031:43 0.838915592
44 a221oi_2_Y_031:44 0.838915592
45 a221oi_2_Y_031:45 0.838915592
46 a221oi_2_Y_031:46 0.838915592
47 a221oi_2_Y_031:47 0.838915592
48 a221oi_2_Y_031:48 0.838915592
49 a221oi_2_Y_031:49 0.838915592
50 a221oi_2_Y_031:50 0.838915592
51 a221oi_2_Y_031:51 0.838915592
52 a221oi_2_Y_031:52 0.838915592
53 a221oi_2_Y_031:53 0.838915592
54 a221oi_2_Y_031:54 0.819849329
55 a221oi_2_Y_031:55 0.800783065
56 a221oi_2_Y_031:56 0.800783065
57 a221oi_2_Y_031:57 0.800783065
58 a221oi_2_Y_031:58 0.800783065
59 a221oi_2_Y_031:59 0.800783065
60 a221oi_2_Y_031:60 0.800783065
61 a221oi_2_Y_031:61 0.800783065
62 a221oi_2_Y_031:62 0.800783065
63 a221oi_2_Y_031:63 0.800783065
64 a221oi_2_Y_031:64 0.800783065
65 a221oi_2_Y_031:65 0.400391533
*RES
1 u0:Y a221oi_2_Y_031:1 0
2 a221oi_2_Y_031:1 a221oi_2_Y_031:2 720.394261
3 a221oi_2_Y_031:2 a221oi_2_Y_031:3 720.394261
4 a221oi_2_Y_031:3 a221oi_2_Y_031:4 720.394261
5 a221oi_2_Y_031:4 a221oi_2_Y_031:5 720.394261
6 a221oi_2_Y_031:5 a221oi_2_Y_031:6 720.394261
7 a221oi_2_Y_031:6 a221oi_2_Y_031:7 720.394261
8 a221oi_2_Y_031:7 a221oi_2_Y_031:8 720.394261
9 a221oi_2_Y_031:8 a221oi_2_Y_031:9 720.394261
10 a221oi_2_Y_031:9 a221oi_2_Y_031:10 720.394261
11 a221oi_2_Y_031:10 a221oi_2_Y_031:11 720.394261
12 a221oi_2_Y_031:11 a221oi_2_Y_031:12 720.394261
13 a221oi_2_Y_031:12 a221oi_2_Y_031:13 720.394261
14 a221oi_2_Y_031:13 a221oi_2_Y_031:14 720.394261
15 a221oi_2_Y_031:14 a221oi_2_Y_031:15 720.394261
16 a221oi_2_Y_031:15 a221oi_2_Y_031:16 720.394261
17 a221oi_2_Y_031:16 a221oi_2_Y_031:17 720.394261
18 a221oi_2_Y_031:17 a221oi_2_Y_031:18 720.394261
19 a221oi_2_Y_031:18 a221oi_2_Y_031:19 720.394261
20 a221oi_2_Y_031:19 a221oi_2_Y_031:20 720.394261
21 a221oi_2_Y_031:20 a221oi_2_Y_031:21 720.394261
22 a221oi_2_Y_031:21 a221oi_2_Y_031:22 720.394261
23 a221oi_2_Y_031:22 a221oi_2_Y_031:23 687.649067
24 a221oi_2_Y_031:23 a221oi_2_Y_031:24 687.649067
25 a221oi_2_Y_031:24 a221oi_2_Y_031:25 687.649067
26 a221oi_2_Y_031:25 a221oi_2_Y_031:26 687.649067
27 a221oi_2_Y_031:26 a221oi_2_Y_031:27 687.649067
28 a221oi_2_Y_031:27 a221oi_2_Y_031:28 687.649067
29 a221oi_2_Y_031:28 a221oi_2_Y_031:29 687.649067
30 a221oi_2_Y_031:29 a221oi_2_Y_031:30 687.649067
31 a221oi_2_Y_031:30 a221oi_2_Y_031:31 687.649067
32 a221oi_2_Y_031:31 a221oi_2_Y_031:32 687.649067
33 a221oi_2_Y_031:32 a221oi_2_Y_031:33 687.649067
34 a221oi_2_Y_031:33 u1:B 0
35 a221oi_2_Y_031:22 a221oi_2_Y_031:34 720.394261
36 a221oi_2_Y_031:34 a221oi_2_Y_031:35 720.394261
37 a221oi_2_Y_031:35 a221oi_2_Y_031:36 720.394261
38 a221oi_2_Y_031:36 a221oi_2_Y_031:37 720.394261
39 a221oi_2_Y_031:37 a221oi_2_Y_031:38 720.394261
40 a221oi_2_Y_031:38 a221oi_2_Y_031:39 720.394261
41 a221oi_2_Y_031:39 a221oi_2_Y_031:40 720.394261
42 a221oi_2_Y_031:40 a221oi_2_Y_031:41 720.394261
43 a221oi_2_Y_031:41 a221oi_2_Y_031:42 720.394261
44 a221oi_2_Y_031:42 a221oi_2_Y_031:43 720.394261
45 a221oi_2_Y_031:43 a221oi_2_Y_031:44 720.394261
46 a221oi_2_Y_031:44 a221oi_2_Y_031:45 720.394261
47 a221oi_2_Y_031:45 a221oi_2_Y_031:46 720.394261
48 a221oi_2_Y_031:46 a221oi_2_Y_031:47 720.394261
49 a221oi_2_Y_031:47 a221oi_2_Y_031:48 720.394261
50 a221oi_2_Y_031:48 a221oi_2_Y_031:49 720.394261
51 a221oi_2_Y_031:49 a221oi_2_Y_031:50 720.394261
52 a221oi_2_Y_031:50 a221oi_2_Y_031:51 720.394261
53 a221oi_2_Y_031:51 a221oi_2_Y_031:52 720.394261
54 a221oi_2_Y_031:52 a221oi_2_Y_031:53 720.394261
55 a221oi_2_Y_031:53 a221oi_2_Y_031:54 720.394261
56 a221oi_2_Y_031:54 a221oi_2_Y_031:55 687.649067
57 a221oi_2_Y_031:55 a221oi_2_Y_031:56 687.649067
58 a221oi_2_Y_031:56 a221oi_2_Y_031:57 687.649067
59 a221oi_2_Y_031:57 a221oi_2_Y_031:58 687.649067
60 a221oi_2_Y_031:58 a221oi_2_Y_031:59 687.649067
61 a221oi_2_Y_031:59 a221oi_2_Y_031:60 687.649067
62 a221oi_2_Y_031:60 a221oi_2_Y_031:61 687.649067
63 a221oi_2_Y_031:61 a221oi_2_Y_031:62 687.649067
64 a221oi_2_Y_031:62 a221oi_2_Y_031:63 687.649067
65 a221oi_2_Y_031:63 a221oi_2_Y_031:64 687.649067
66 a221oi_2_Y_031:64 a221oi_2_Y_031:65 687.649067
67 a221oi_2_Y_031:65 u2:B 0
*END
