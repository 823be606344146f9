// Written by abceff nets -seed 1
// Case net xnor2_1_Y_014: xnor2_1 Y driving a comb of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "xnor2_1_Y_014"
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

*D_NET xnor2_1_Y_014 55.1665558
*CONN
*I u0:Y O *D sky130_fd_sc_hd__xnor2_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 xnor2_1_Y_014:1 0.432678869
2 xnor2_1_Y_014:2 0.865357739
3 xnor2_1_Y_014:3 0.865357739
4 xnor2_1_Y_014:4 0.865357739
5 xnor2_1_Y_014:5 0.865357739
6 xnor2_1_Y_014:6 0.865357739
7 xnor2_1_Y_014:7 0.865357739
8 xnor2_1_Y_014:8 0.865357739
9 xnor2_1_Y_014:9 0.865357739
10 xnor2_1_Y_014:10 0.865357739
11 xnor2_1_Y_014:11 0.865357739
12 xnor2_1_Y_014:12 0.865357739
13 xnor2_1_Y_014:13 0.865357739
14 xnor2_1_Y_014:14 0.865357739
15 xnor2_1_Y_014:15 0.865357739
16 xnor2_1_Y_014:16 0.865357739
17 xnor2_1_Y_014:17 0.865357739
18 xnor2_1_Y_014:18 0.865357739
19 xnor2_1_Y_014:19 0.865357739
20 xnor2_1_Y_014:20 0.865357739
21 xnor2_1_Y_014:21 0.865357739
22 xnor2_1_Y_014:22 0.865357739
23 xnor2_1_Y_014:23 0.865357739
24 xnor2_1_Y_014:24 0.865357739
25 xnor2_1_Y_014:25 0.865357739
26 xnor2_1_Y_014:26 0.865357739
27 xnor2_1_Y_014:27 0.865357739
28 xnor2_1_Y_014:28 0.865357739
29 xnor2_1_Y_014:29 0.865357739
30 xnor2_1_Y_014:30 0.865357739
31 xnor2_1_Y_014:31 0.865357739
32 xnor2_1_Y_014:32 0.865357739
33 xnor2_1_Y_014:33 0.865357739
34 xnor2_1_Y_014:34 0.865357739
35 xnor2_1_Y_014:35 0.865357739
36 xnor2_1_Y_014:36 0.865357739
37 xnor2_1_Y_014:37 0.865357739
38 xnor2_1_Y_014:38 0.865357739
39 xnor2_1_Y_014:39 0.865357739
40 xnor2_1_Y_014:40 0.865357739
41 xnor2_1_Y_014:41 0.865357739
42 xnor2_1_Y_014:42 0.865357739
43 xnor2_1_Y_014:43 0.865357739
44 xnor2_1_Y_014:44 0.865357739
45 xnor2_1_Y_014:45 0.865357739
46 xnor2_1_Y_014:46 0.865357739
47 xnor2_1_Y_014:47 0.865357739
48 xnor2_1_Y_014:48 0.865357739
49 xnor2_1_Y_014:49 0.865357739
50 xnor2_1_Y_014:50 0.865357739
51 xnor2_1_Y_014:51 0.865357739
52 xnor2_1_Y_014:52 0.857036991
53 xnor2_1_Y_014:53 0.848716244
54 xnor2_1_Y_014:54 0.848716244
55 xnor2_1_Y_014:55 0.848716244
56 xnor2_1_Y_014:56 0.848716244
57 xnor2_1_Y_014:57 0.848716244
58 xnor2_1_Y_014:58 0.848716244
59 xnor2_1_Y_014:59 0.848716244
60 xnor2_1_Y_014:60 0.848716244
61 xnor2_1_Y_014:61 0.848716244
62 xnor2_1_Y_014:62 0.848716244
63 xnor2_1_Y_014:63 0.848716244
64 xnor2_1_Y_014:64 0.848716244
65 xnor2_1_Y_014:65 0.424358122
*RES
1 u0:Y xnor2_1_Y_014:1 0
2 xnor2_1_Y_014:1 xnor2_1_Y_014:2 743.100681
3 xnor2_1_Y_014:2 xnor2_1_Y_014:3 743.100681
4 xnor2_1_Y_014:3 xnor2_1_Y_014:4 743.100681
5 xnor2_1_Y_014:4 xnor2_1_Y_014:5 743.100681
6 xnor2_1_Y_014:5 xnor2_1_Y_014:6 743.100681
7 xnor2_1_Y_014:6 xnor2_1_Y_014:7 743.100681
8 xnor2_1_Y_014:7 xnor2_1_Y_014:8 743.100681
9 xnor2_1_Y_014:8 xnor2_1_Y_014:9 743.100681
10 xnor2_1_Y_014:9 xnor2_1_Y_014:10 743.100681
11 xnor2_1_Y_014:10 xnor2_1_Y_014:11 743.100681
12 xnor2_1_Y_014:11 xnor2_1_Y_014:12 743.100681
13 xnor2_1_Y_014:12 xnor2_1_Y_014:13 743.100681
14 xnor2_1_Y_014:13 xnor2_1_Y_014:14 743.100681
15 xnor2_1_Y_014:14 xnor2_1_Y_014:15 743.100681
16 xnor2_1_Y_014:15 xnor2_1_Y_014:16 743.100681
17 xnor2_1_Y_014:16 xnor2_1_Y_014:17 743.100681
18 xnor2_1_Y_014:17 xnor2_1_Y_014:18 743.100681
19 xnor2_1_Y_014:18 xnor2_1_Y_014:19 743.100681
20 xnor2_1_Y_014:19 xnor2_1_Y_014:20 743.100681
21 xnor2_1_Y_014:20 xnor2_1_Y_014:21 743.100681
22 xnor2_1_Y_014:21 xnor2_1_Y_014:22 743.100681
23 xnor2_1_Y_014:22 xnor2_1_Y_014:23 743.100681
24 xnor2_1_Y_014:23 xnor2_1_Y_014:24 743.100681
25 xnor2_1_Y_014:24 xnor2_1_Y_014:25 743.100681
26 xnor2_1_Y_014:25 xnor2_1_Y_014:26 743.100681
27 xnor2_1_Y_014:26 xnor2_1_Y_014:27 743.100681
28 xnor2_1_Y_014:27 xnor2_1_Y_014:28 743.100681
29 xnor2_1_Y_014:28 xnor2_1_Y_014:29 743.100681
30 xnor2_1_Y_014:29 xnor2_1_Y_014:30 743.100681
31 xnor2_1_Y_014:30 xnor2_1_Y_014:31 743.100681
32 xnor2_1_Y_014:31 xnor2_1_Y_014:32 743.100681
33 xnor2_1_Y_014:32 xnor2_1_Y_014:33 743.100681
34 xnor2_1_Y_014:33 xnor2_1_Y_014:34 743.100681
35 xnor2_1_Y_014:34 xnor2_1_Y_014:35 743.100681
36 xnor2_1_Y_014:35 xnor2_1_Y_014:36 743.100681
37 xnor2_1_Y_014:36 xnor2_1_Y_014:37 743.100681
38 xnor2_1_Y_014:37 xnor2_1_Y_014:38 743.100681
39 xnor2_1_Y_014:38 xnor2_1_Y_014:39 743.100681
40 xnor2_1_Y_014:39 xnor2_1_Y_014:40 743.100681
41 xnor2_1_Y_014:40 xnor2_1_Y_014:41 743.100681
42 xnor2_1_Y_014:41 xnor2_1_Y_014:42 743.100681
43 xnor2_1_Y_014:42 xnor2_1_Y_014:43 743.100681
44 xnor2_1_Y_014:43 xnor2_1_Y_014:44 743.100681
45 xnor2_1_Y_014:44 xnor2_1_Y_014:45 743.100681
46 xnor2_1_Y_014:45 xnor2_1_Y_014:46 743.100681
47 xnor2_1_Y_014:46 xnor2_1_Y_014:47 743.100681
48 xnor2_1_Y_014:47 xnor2_1_Y_014:48 743.100681
49 xnor2_1_Y_014:48 xnor2_1_Y_014:49 743.100681
50 xnor2_1_Y_014:49 xnor2_1_Y_014:50 743.100681
51 xnor2_1_Y_014:50 xnor2_1_Y_014:51 743.100681
52 xnor2_1_Y_014:51 xnor2_1_Y_014:52 743.100681
53 xnor2_1_Y_014:52 xnor2_1_Y_014:53 728.810284
54 xnor2_1_Y_014:53 xnor2_1_Y_014:54 728.810284
55 xnor2_1_Y_014:54 xnor2_1_Y_014:55 728.810284
56 xnor2_1_Y_014:55 xnor2_1_Y_014:56 728.810284
57 xnor2_1_Y_014:56 xnor2_1_Y_014:57 728.810284
58 xnor2_1_Y_014:57 xnor2_1_Y_014:58 728.810284
59 xnor2_1_Y_014:58 xnor2_1_Y_014:59 728.810284
60 xnor2_1_Y_014:59 xnor2_1_Y_014:60 728.810284
61 xnor2_1_Y_014:60 xnor2_1_Y_014:61 728.810284
62 xnor2_1_Y_014:61 xnor2_1_Y_014:62 728.810284
63 xnor2_1_Y_014:62 xnor2_1_Y_014:63 728.810284
64 xnor2_1_Y_014:63 xnor2_1_Y_014:64 728.810284
65 xnor2_1_Y_014:64 xnor2_1_Y_014:65 728.810284
66 xnor2_1_Y_014:65 u1:A 0
*END
