// Written by abceff nets -seed 1
// Case net a221oi_2_Y_029: a221oi_2 Y driving a htree of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "a221oi_2_Y_029"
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

*D_NET a221oi_2_Y_029 51.9188927
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:C I *D sky130_fd_sc_hd__nand3_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 a221oi_2_Y_029:1 0.432657439
2 a221oi_2_Y_029:2 0.865314879
3 a221oi_2_Y_029:3 0.865314879
4 a221oi_2_Y_029:4 0.865314879
5 a221oi_2_Y_029:5 0.865314879
6 a221oi_2_Y_029:6 0.865314879
7 a221oi_2_Y_029:7 0.865314879
8 a221oi_2_Y_029:8 0.865314879
9 a221oi_2_Y_029:9 0.865314879
10 a221oi_2_Y_029:10 0.865314879
11 a221oi_2_Y_029:11 0.865314879
12 a221oi_2_Y_029:12 0.865314879
13 a221oi_2_Y_029:13 0.865314879
14 a221oi_2_Y_029:14 0.865314879
15 a221oi_2_Y_029:15 0.865314879
16 a221oi_2_Y_029:16 0.865314879
17 a221oi_2_Y_029:17 0.865314879
18 a221oi_2_Y_029:18 0.865314879
19 a221oi_2_Y_029:19 0.865314879
20 a221oi_2_Y_029:20 0.865314879
21 a221oi_2_Y_029:21 0.865314879
22 a221oi_2_Y_029:22 0.865314879
23 a221oi_2_Y_029:23 0.865314879
24 a221oi_2_Y_029:24 0.865314879
25 a221oi_2_Y_029:25 0.865314879
26 a221oi_2_Y_029:26 0.865314879
27 a221oi_2_Y_029:27 0.865314879
28 a221oi_2_Y_029:28 0.865314879
29 a221oi_2_Y_029:29 0.865314879
30 a221oi_2_Y_029:30 0.865314879
31 a221oi_2_Y_029:31 1.29797232
32 a221oi_2_Y_029:32 0.865314879
33 a221oi_2_Y_029:33 0.865314879
34 a221oi_2_Y_029:34 0.865314879
35 a221oi_2_Y_029:35 0.865314879
36 a221oi_2_Y_029:36 0.865314879
37 a221oi_2_Y_029:37 0.865314879
38 a221oi_2_Y_029:38 0.865314879
39 a221oi_2_Y_029:39 0.865314879
40 a221oi_2_Y_029:40 0.865314879
41 a221oi_2_Y_029:41 0.865314879
42 a221oi_2_Y_029:42 0.865314879
43 a221oi_2_Y_029:43 0.865314879
44 a221oi_2_Y_029:44 0.865314879
45 a221oi_2_Y_029:45 0.865314879
46 a221oi_2_Y_029:46 0.432657439
47 a221oi_2_Y_029:47 0.865314879
48 a221oi_2_Y_029:48 0.865314879
49 a221oi_2_Y_029:49 0.865314879
50 a221oi_2_Y_029:50 0.865314879
51 a221oi_2_Y_029:51 0.865314879
52 a221oi_2_Y_029:52 0.865314879
53 a221oi_2_Y_029:53 0.865314879
54 a221oi_2_Y_029:54 0.865314879
55 a221oi_2_Y_029:55 0.865314879
56 a221oi_2_Y_029:56 0.865314879
57 a221oi_2_Y_029:57 0.865314879
58 a221oi_2_Y_029:58 0.865314879
59 a221oi_2_Y_029:59 0.865314879
60 a221oi_2_Y_029:60 0.865314879
61 a221oi_2_Y_029:61 0.432657439
*RES
1 u0:Y a221oi_2_Y_029:1 0
2 a221oi_2_Y_029:1 a221oi_2_Y_029:2 743.063877
3 a221oi_2_Y_029:2 a221oi_2_Y_029:3 743.063877
4 a221oi_2_Y_029:3 a221oi_2_Y_029:4 743.063877
5 a221oi_2_Y_029:4 a221oi_2_Y_029:5 743.063877
6 a221oi_2_Y_029:5 a221oi_2_Y_029:6 743.063877
7 a221oi_2_Y_029:6 a221oi_2_Y_029:7 743.063877
8 a221oi_2_Y_029:7 a221oi_2_Y_029:8 743.063877
9 a221oi_2_Y_029:8 a221oi_2_Y_029:9 743.063877
10 a221oi_2_Y_029:9 a221oi_2_Y_029:10 743.063877
11 a221oi_2_Y_029:10 a221oi_2_Y_029:11 743.063877
12 a221oi_2_Y_029:11 a221oi_2_Y_029:12 743.063877
13 a221oi_2_Y_029:12 a221oi_2_Y_029:13 743.063877
14 a221oi_2_Y_029:13 a221oi_2_Y_029:14 743.063877
15 a221oi_2_Y_029:14 a221oi_2_Y_029:15 743.063877
16 a221oi_2_Y_029:15 a221oi_2_Y_029:16 743.063877
17 a221oi_2_Y_029:16 a221oi_2_Y_029:17 743.063877
18 a221oi_2_Y_029:17 a221oi_2_Y_029:18 743.063877
19 a221oi_2_Y_029:18 a221oi_2_Y_029:19 743.063877
20 a221oi_2_Y_029:19 a221oi_2_Y_029:20 743.063877
21 a221oi_2_Y_029:20 a221oi_2_Y_029:21 743.063877
22 a221oi_2_Y_029:21 a221oi_2_Y_029:22 743.063877
23 a221oi_2_Y_029:22 a221oi_2_Y_029:23 743.063877
24 a221oi_2_Y_029:23 a221oi_2_Y_029:24 743.063877
25 a221oi_2_Y_029:24 a221oi_2_Y_029:25 743.063877
26 a221oi_2_Y_029:25 a221oi_2_Y_029:26 743.063877
27 a221oi_2_Y_029:26 a221oi_2_Y_029:27 743.063877
28 a221oi_2_Y_029:27 a221oi_2_Y_029:28 743.063877
29 a221oi_2_Y_029:28 a221oi_2_Y_029:29 743.063877
30 a221oi_2_Y_029:29 a221oi_2_Y_029:30 743.063877
31 a221oi_2_Y_029:30 a221oi_2_Y_029:31 743.063877
32 a221oi_2_Y_029:31 a221oi_2_Y_029:32 743.063877
33 a221oi_2_Y_029:32 a221oi_2_Y_029:33 743.063877
34 a221oi_2_Y_029:33 a221oi_2_Y_029:34 743.063877
35 a221oi_2_Y_029:34 a221oi_2_Y_029:35 743.063877
36 a221oi_2_Y_029:35 a221oi_2_Y_029:36 743.063877
37 a221oi_2_Y_029:36 a221oi_2_Y_029:37 743.063877
38 a221oi_2_Y_029:37 a221oi_2_Y_029:38 743.063877
39 a221oi_2_Y_029:38 a221oi_2_Y_029:39 743.063877
40 a221oi_2_Y_029:39 a221oi_2_Y_029:40 743.063877
41 a221oi_2_Y_029:40 a221oi_2_Y_029:41 743.063877
42 a221oi_2_Y_029:41 a221oi_2_Y_029:42 743.063877
43 a221oi_2_Y_029:42 a221oi_2_Y_029:43 743.063877
44 a221oi_2_Y_029:43 a221oi_2_Y_029:44 743.063877
45 a221oi_2_Y_029:44 a221oi_2_Y_029:45 743.063877
46 a221oi_2_Y_029:45 a221oi_2_Y_029:46 743.063877
47 a221oi_2_Y_029:46 u1:C 0
48 a221oi_2_Y_029:31 a221oi_2_Y_029:47 743.063877
49 a221oi_2_Y_029:47 a221oi_2_Y_029:48 743.063877
50 a221oi_2_Y_029:48 a221oi_2_Y_029:49 743.063877
51 a221oi_2_Y_029:49 a221oi_2_Y_029:50 743.063877
52 a221oi_2_Y_029:50 a221oi_2_Y_029:51 743.063877
53 a221oi_2_Y_029:51 a221oi_2_Y_029:52 743.063877
54 a221oi_2_Y_029:52 a221oi_2_Y_029:53 743.063877
55 a221oi_2_Y_029:53 a221oi_2_Y_029:54 743.063877
56 a221oi_2_Y_029:54 a221oi_2_Y_029:55 743.063877
57 a221oi_2_Y_029:55 a221oi_2_Y_029:56 743.063877
58 a221oi_2_Y_029:56 a221oi_2_Y_029:57 743.063877
59 a221oi_2_Y_029:57 a221oi_2_Y_029:58 743.063877
60 a221oi_2_Y_029:58 a221oi_2_Y_029:59 743.063877
61 a221oi_2_Y_029:59 a221oi_2_Y_029:60 743.063877
62 a221oi_2_Y_029:60 a221oi_2_Y_029:61 743.063877
63 a221oi_2_Y_029:61 u2:A 0
*END
