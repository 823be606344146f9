// Written by abceff nets -seed 1
// Case net nand2_1_Y_019: nand2_1 Y driving a chain of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand2_1_Y_019"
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

*D_NET nand2_1_Y_019 52.7833288
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand2_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 nand2_1_Y_019:1 0.432650236
2 nand2_1_Y_019:2 0.865300472
3 nand2_1_Y_019:3 0.865300472
4 nand2_1_Y_019:4 0.865300472
5 nand2_1_Y_019:5 0.865300472
6 nand2_1_Y_019:6 0.865300472
7 nand2_1_Y_019:7 0.865300472
8 nand2_1_Y_019:8 0.865300472
9 nand2_1_Y_019:9 0.865300472
10 nand2_1_Y_019:10 0.865300472
11 nand2_1_Y_019:11 0.865300472
12 nand2_1_Y_019:12 0.865300472
13 nand2_1_Y_019:13 0.865300472
14 nand2_1_Y_019:14 0.865300472
15 nand2_1_Y_019:15 0.865300472
16 nand2_1_Y_019:16 0.865300472
17 nand2_1_Y_019:17 0.865300472
18 nand2_1_Y_019:18 0.865300472
19 nand2_1_Y_019:19 0.865300472
20 nand2_1_Y_019:20 0.865300472
21 nand2_1_Y_019:21 0.865300472
22 nand2_1_Y_019:22 0.865300472
23 nand2_1_Y_019:23 0.865300472
24 nand2_1_Y_019:24 0.865300472
25 nand2_1_Y_019:25 0.865300472
26 nand2_1_Y_019:26 0.865300472
27 nand2_1_Y_019:27 0.865300472
28 nand2_1_Y_019:28 0.865300472
29 nand2_1_Y_019:29 0.865300472
30 nand2_1_Y_019:30 0.865300472
31 nand2_1_Y_019:31 0.865300472
32 nand2_1_Y_019:32 0.865300472
33 nand2_1_Y_019:33 0.865300472
34 nand2_1_Y_019:34 0.865300472
35 nand2_1_Y_019:35 0.865300472
36 nand2_1_Y_019:36 0.865300472
37 nand2_1_Y_019:37 0.865300472
38 nand2_1_Y_019:38 0.865300472
39 nand2_1_Y_019:39 0.865300472
40 nand2_1_Y_019:40 0.865300472
41 nand2_1_Y_019:41 0.865300472
42 nand2_1_Y_019:42 0.865300472
43 nand2_1_Y_019:43 0.865300472
44 nand2_1_Y_019:44 0.865300472
45 nand2_1_Y_019:45 0.865300472
46 nand2_1_Y_019:46 0.865300472
47 nand2_1_Y_019:47 0.865300472
48 nand2_1_Y_019:48 0.865300472
49 nand2_1_Y_019:49 0.865300472
50 nand2_1_Y_019:50 0.865300472
51 nand2_1_Y_019:51 0.865300472
52 nand2_1_Y_019:52 0.865300472
53 nand2_1_Y_019:53 0.865300472
54 nand2_1_Y_019:54 0.865300472
55 nand2_1_Y_019:55 0.865300472
56 nand2_1_Y_019:56 0.865300472
57 nand2_1_Y_019:57 0.865300472
58 nand2_1_Y_019:58 0.865300472
59 nand2_1_Y_019:59 0.865300472
60 nand2_1_Y_019:60 0.865300472
61 nand2_1_Y_019:61 0.865300472
62 nand2_1_Y_019:62 0.432650236
*RES
1 u0:Y nand2_1_Y_019:1 0
2 nand2_1_Y_019:1 nand2_1_Y_019:2 743.051506
3 nand2_1_Y_019:2 nand2_1_Y_019:3 743.051506
4 nand2_1_Y_019:3 nand2_1_Y_019:4 743.051506
5 nand2_1_Y_019:4 nand2_1_Y_019:5 743.051506
6 nand2_1_Y_019:5 nand2_1_Y_019:6 743.051506
7 nand2_1_Y_019:6 nand2_1_Y_019:7 743.051506
8 nand2_1_Y_019:7 nand2_1_Y_019:8 743.051506
9 nand2_1_Y_019:8 nand2_1_Y_019:9 743.051506
10 nand2_1_Y_019:9 nand2_1_Y_019:10 743.051506
11 nand2_1_Y_019:10 nand2_1_Y_019:11 743.051506
12 nand2_1_Y_019:11 nand2_1_Y_019:12 743.051506
13 nand2_1_Y_019:12 nand2_1_Y_019:13 743.051506
14 nand2_1_Y_019:13 nand2_1_Y_019:14 743.051506
15 nand2_1_Y_019:14 nand2_1_Y_019:15 743.051506
16 nand2_1_Y_019:15 nand2_1_Y_019:16 743.051506
17 nand2_1_Y_019:16 nand2_1_Y_019:17 743.051506
18 nand2_1_Y_019:17 nand2_1_Y_019:18 743.051506
19 nand2_1_Y_019:18 nand2_1_Y_019:19 743.051506
20 nand2_1_Y_019:19 nand2_1_Y_019:20 743.051506
21 nand2_1_Y_019:20 nand2_1_Y_019:21 743.051506
22 nand2_1_Y_019:21 nand2_1_Y_019:22 743.051506
23 nand2_1_Y_019:22 nand2_1_Y_019:23 743.051506
24 nand2_1_Y_019:23 nand2_1_Y_019:24 743.051506
25 nand2_1_Y_019:24 nand2_1_Y_019:25 743.051506
26 nand2_1_Y_019:25 nand2_1_Y_019:26 743.051506
27 nand2_1_Y_019:26 nand2_1_Y_019:27 743.051506
28 nand2_1_Y_019:27 nand2_1_Y_019:28 743.051506
29 nand2_1_Y_019:28 nand2_1_Y_019:29 743.051506
30 nand2_1_Y_019:29 nand2_1_Y_019:30 743.051506
31 nand2_1_Y_019:30 nand2_1_Y_019:31 743.051506
32 nand2_1_Y_019:31 nand2_1_Y_019:32 743.051506
33 nand2_1_Y_019:32 nand2_1_Y_019:33 743.051506
34 nand2_1_Y_019:33 nand2_1_Y_019:34 743.051506
35 nand2_1_Y_019:34 nand2_1_Y_019:35 743.051506
36 nand2_1_Y_019:35 nand2_1_Y_019:36 743.051506
37 nand2_1_Y_019:36 nand2_1_Y_019:37 743.051506
38 nand2_1_Y_019:37 nand2_1_Y_019:38 743.051506
39 nand2_1_Y_019:38 nand2_1_Y_019:39 743.051506
40 nand2_1_Y_019:39 nand2_1_Y_019:40 743.051506
41 nand2_1_Y_019:40 nand2_1_Y_019:41 743.051506
42 nand2_1_Y_019:41 nand2_1_Y_019:42 743.051506
43 nand2_1_Y_019:42 nand2_1_Y_019:43 743.051506
44 nand2_1_Y_019:43 nand2_1_Y_019:44 743.051506
45 nand2_1_Y_019:44 nand2_1_Y_019:45 743.051506
46 nand2_1_Y_019:45 nand2_1_Y_019:46 743.051506
47 nand2_1_Y_019:46 nand2_1_Y_019:47 743.051506
48 nand2_1_Y_019:47 nand2_1_Y_019:48 743.051506
49 nand2_1_Y_019:48 nand2_1_Y_019:49 743.051506
50 nand2_1_Y_019:49 nand2_1_Y_019:50 743.051506
51 nand2_1_Y_019:50 nand2_1_Y_019:51 743.051506
52 nand2_1_Y_019:51 nand2_1_Y_019:52 743.051506
53 nand2_1_Y_019:52 nand2_1_Y_019:53 743.051506
54 nand2_1_Y_019:53 nand2_1_Y_019:54 743.051506
55 nand2_1_Y_019:54 nand2_1_Y_019:55 743.051506
56 nand2_1_Y_019:55 nand2_1_Y_019:56 743.051506
57 nand2_1_Y_019:56 nand2_1_Y_019:57 743.051506
58 nand2_1_Y_019:57 nand2_1_Y_019:58 743.051506
59 nand2_1_Y_019:58 nand2_1_Y_019:59 743.051506
60 nand2_1_Y_019:59 nand2_1_Y_019:60 743.051506
61 nand2_1_Y_019:60 nand2_1_Y_019:61 743.051506
62 nand2_1_Y_019:61 nand2_1_Y_019:62 743.051506
63 nand2_1_Y_019:62 u1:A 0
*END
