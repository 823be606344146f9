// Written by abceff nets -seed 1
// Case net buf_1_X_026: buf_1 X driving a htree of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "buf_1_X_026"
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

*D_NET buf_1_X_026 56.732083
*CONN
*I u0:X O *D sky130_fd_sc_hd__buf_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 buf_1_X_026:1 0.429788508
2 buf_1_X_026:2 0.859577015
3 buf_1_X_026:3 0.859577015
4 buf_1_X_026:4 0.859577015
5 buf_1_X_026:5 0.859577015
6 buf_1_X_026:6 0.859577015
7 buf_1_X_026:7 0.859577015
8 buf_1_X_026:8 0.859577015
9 buf_1_X_026:9 0.859577015
10 buf_1_X_026:10 0.859577015
11 buf_1_X_026:11 0.859577015
12 buf_1_X_026:12 0.859577015
13 buf_1_X_026:13 0.859577015
14 buf_1_X_026:14 0.859577015
15 buf_1_X_026:15 0.859577015
16 buf_1_X_026:16 0.859577015
17 buf_1_X_026:17 0.859577015
18 buf_1_X_026:18 0.859577015
19 buf_1_X_026:19 0.859577015
20 buf_1_X_026:20 0.859577015
21 buf_1_X_026:21 0.859577015
22 buf_1_X_026:22 0.859577015
23 buf_1_X_026:23 0.859577015
24 buf_1_X_026:24 0.859577015
25 buf_1_X_026:25 0.859577015
26 buf_1_X_026:26 0.859577015
27 buf_1_X_026:27 0.859577015
28 buf_1_X_026:28 0.859577015
29 buf_1_X_026:29 0.859577015
30 buf_1_X_026:30 0.859577015
31 buf_1_X_026:31 0.859577015
32 buf_1_X_026:32 0.859577015
33 buf_1_X_026:33 0.859577015
34 buf_1_X_026:34 1.26408385
35 buf_1_X_026:35 0.834295338
36 buf_1_X_026:36 0.834295338
37 buf_1_X_026:37 0.834295338
38 buf_1_X_026:38 0.834295338
39 buf_1_X_026:39 0.834295338
40 buf_1_X_026:40 0.834295338
41 buf_1_X_026:41 0.834295338
42 buf_1_X_026:42 0.834295338
43 buf_1_X_026:43 0.834295338
44 buf_1_X_026:44 0.834295338
45 buf_1_X_026:45 0.834295338
46 buf_1_X_026:46 0.834295338
47 buf_1_X_026:47 0.834295338
48 buf_1_X_026:48 0.834295338
49 buf_1_X_026:49 0.834295338
50 buf_1_X_026:50 0.834295338
51 buf_1_X_026:51 0.417147669
52 buf_1_X_026:52 0.834295338
53 buf_1_X_026:53 0.834295338
54 buf_1_X_026:54 0.834295338
55 buf_1_X_026:55 0.834295338
56 buf_1_X_026:56 0.834295338
57 buf_1_X_026:57 0.834295338
58 buf_1_X_026:58 0.834295338
59 buf_1_X_026:59 0.834295338
60 buf_1_X_026:60 0.834295338
61 buf_1_X_026:61 0.834295338
62 buf_1_X_026:62 0.834295338
63 buf_1_X_026:63 0.834295338
64 buf_1_X_026:64 0.834295338
65 buf_1_X_026:65 0.834295338
66 buf_1_X_026:66 0.834295338
67 buf_1_X_026:67 0.834295338
68 buf_1_X_026:68 0.417147669
*RES
1 u0:X buf_1_X_026:1 0
2 buf_1_X_026:1 buf_1_X_026:2 738.136654
3 buf_1_X_026:2 buf_1_X_026:3 738.136654
4 buf_1_X_026:3 buf_1_X_026:4 738.136654
5 buf_1_X_026:4 buf_1_X_026:5 738.136654
6 buf_1_X_026:5 buf_1_X_026:6 738.136654
7 buf_1_X_026:6 buf_1_X_026:7 738.136654
8 buf_1_X_026:7 buf_1_X_026:8 738.136654
9 buf_1_X_026:8 buf_1_X_026:9 738.136654
10 buf_1_X_026:9 buf_1_X_026:10 738.136654
11 buf_1_X_026:10 buf_1_X_026:11 738.136654
12 buf_1_X_026:11 buf_1_X_026:12 738.136654
13 buf_1_X_026:12 buf_1_X_026:13 738.136654
14 buf_1_X_026:13 buf_1_X_026:14 738.136654
15 buf_1_X_026:14 buf_1_X_026:15 738.136654
16 buf_1_X_026:15 buf_1_X_026:16 738.136654
17 buf_1_X_026:16 buf_1_X_026:17 738.136654
18 buf_1_X_026:17 buf_1_X_026:18 738.136654
19 buf_1_X_026:18 buf_1_X_026:19 738.136654
20 buf_1_X_026:19 buf_1_X_026:20 738.136654
21 buf_1_X_026:20 buf_1_X_026:21 738.136654
22 buf_1_X_026:21 buf_1_X_026:22 738.136654
23 buf_1_X_026:22 buf_1_X_026:23 738.136654
24 buf_1_X_026:23 buf_1_X_026:24 738.136654
25 buf_1_X_026:24 buf_1_X_026:25 738.136654
26 buf_1_X_026:25 buf_1_X_026:26 738.136654
27 buf_1_X_026:26 buf_1_X_026:27 738.136654
28 buf_1_X_026:27 buf_1_X_026:28 738.136654
29 buf_1_X_026:28 buf_1_X_026:29 738.136654
30 buf_1_X_026:29 buf_1_X_026:30 738.136654
31 buf_1_X_026:30 buf_1_X_026:31 738.136654
32 buf_1_X_026:31 buf_1_X_026:32 738.136654
33 buf_1_X_026:32 buf_1_X_026:33 738.136654
34 buf_1_X_026:33 buf_1_X_026:34 738.136654
35 buf_1_X_026:34 buf_1_X_026:35 716.426752
36 buf_1_X_026:35 buf_1_X_026:36 716.426752
37 buf_1_X_026:36 buf_1_X_026:37 716.426752
38 buf_1_X_026:37 buf_1_X_026:38 716.426752
39 buf_1_X_026:38 buf_1_X_026:39 716.426752
40 buf_1_X_026:39 buf_1_X_026:40 716.426752
41 buf_1_X_026:40 buf_1_X_026:41 716.426752
42 buf_1_X_026:41 buf_1_X_026:42 716.426752
43 buf_1_X_026:42 buf_1_X_026:43 716.426752
44 buf_1_X_026:43 buf_1_X_026:44 716.426752
45 buf_1_X_026:44 buf_1_X_026:45 716.426752
46 buf_1_X_026:45 buf_1_X_026:46 716.426752
47 buf_1_X_026:46 buf_1_X_026:47 716.426752
48 buf_1_X_026:47 buf_1_X_026:48 716.426752
49 buf_1_X_026:48 buf_1_X_026:49 716.426752
50 buf_1_X_026:49 buf_1_X_026:50 716.426752
51 buf_1_X_026:50 buf_1_X_026:51 716.426752
52 buf_1_X_026:51 u1:A 0
53 buf_1_X_026:34 buf_1_X_026:52 716.426752
54 buf_1_X_026:52 buf_1_X_026:53 716.426752
55 buf_1_X_026:53 buf_1_X_026:54 716.426752
56 buf_1_X_026:54 buf_1_X_026:55 716.426752
57 buf_1_X_026:55 buf_1_X_026:56 716.426752
58 buf_1_X_026:56 buf_1_X_026:57 716.426752
59 buf_1_X_026:57 buf_1_X_026:58 716.426752
60 buf_1_X_026:58 buf_1_X_026:59 716.426752
61 buf_1_X_026:59 buf_1_X_026:60 716.426752
62 buf_1_X_026:60 buf_1_X_026:61 716.426752
63 buf_1_X_026:61 buf_1_X_026:62 716.426752
64 buf_1_X_026:62 buf_1_X_026:63 716.426752
65 buf_1_X_026:63 buf_1_X_026:64 716.426752
66 buf_1_X_026:64 buf_1_X_026:65 716.426752
67 buf_1_X_026:65 buf_1_X_026:66 716.426752
68 buf_1_X_026:66 buf_1_X_026:67 716.426752
69 buf_1_X_026:67 buf_1_X_026:68 716.426752
70 buf_1_X_026:68 u2:B 0
*END
