// Written by abceff nets -seed 1
// Case net fa_1_SUM_012: fa_1 SUM driving a htree of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_SUM_012"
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

*D_NET fa_1_SUM_012 55.2294321
*CONN
*I u0:SUM O *D sky130_fd_sc_hd__fa_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 fa_1_SUM_012:1 0.431479938
2 fa_1_SUM_012:2 0.862959876
3 fa_1_SUM_012:3 0.862959876
4 fa_1_SUM_012:4 0.862959876
5 fa_1_SUM_012:5 0.862959876
6 fa_1_SUM_012:6 0.862959876
7 fa_1_SUM_012:7 0.862959876
8 fa_1_SUM_012:8 0.862959876
9 fa_1_SUM_012:9 0.862959876
10 fa_1_SUM_012:10 0.862959876
11 fa_1_SUM_012:11 0.862959876
12 fa_1_SUM_012:12 0.862959876
13 fa_1_SUM_012:13 0.862959876
14 fa_1_SUM_012:14 0.862959876
15 fa_1_SUM_012:15 0.862959876
16 fa_1_SUM_012:16 0.862959876
17 fa_1_SUM_012:17 0.862959876
18 fa_1_SUM_012:18 0.862959876
19 fa_1_SUM_012:19 0.862959876
20 fa_1_SUM_012:20 0.862959876
21 fa_1_SUM_012:21 0.862959876
22 fa_1_SUM_012:22 0.862959876
23 fa_1_SUM_012:23 0.862959876
24 fa_1_SUM_012:24 0.862959876
25 fa_1_SUM_012:25 0.862959876
26 fa_1_SUM_012:26 0.862959876
27 fa_1_SUM_012:27 0.862959876
28 fa_1_SUM_012:28 0.862959876
29 fa_1_SUM_012:29 0.862959876
30 fa_1_SUM_012:30 0.862959876
31 fa_1_SUM_012:31 0.862959876
32 fa_1_SUM_012:32 0.862959876
33 fa_1_SUM_012:33 1.29443981
34 fa_1_SUM_012:34 0.862959876
35 fa_1_SUM_012:35 0.862959876
36 fa_1_SUM_012:36 0.862959876
37 fa_1_SUM_012:37 0.862959876
38 fa_1_SUM_012:38 0.862959876
39 fa_1_SUM_012:39 0.862959876
40 fa_1_SUM_012:40 0.862959876
41 fa_1_SUM_012:41 0.862959876
42 fa_1_SUM_012:42 0.862959876
43 fa_1_SUM_012:43 0.862959876
44 fa_1_SUM_012:44 0.862959876
45 fa_1_SUM_012:45 0.862959876
46 fa_1_SUM_012:46 0.862959876
47 fa_1_SUM_012:47 0.862959876
48 fa_1_SUM_012:48 0.862959876
49 fa_1_SUM_012:49 0.431479938
50 fa_1_SUM_012:50 0.862959876
51 fa_1_SUM_012:51 0.862959876
52 fa_1_SUM_012:52 0.862959876
53 fa_1_SUM_012:53 0.862959876
54 fa_1_SUM_012:54 0.862959876
55 fa_1_SUM_012:55 0.862959876
56 fa_1_SUM_012:56 0.862959876
57 fa_1_SUM_012:57 0.862959876
58 fa_1_SUM_012:58 0.862959876
59 fa_1_SUM_012:59 0.862959876
60 fa_1_SUM_012:60 0.862959876
61 fa_1_SUM_012:61 0.862959876
62 fa_1_SUM_012:62 0.862959876
63 fa_1_SUM_012:63 0.862959876
64 fa_1_SUM_012:64 0.862959876
65 fa_1_SUM_012:65 0.431479938
*RES
1 u0:SUM fa_1_SUM_012:1 0
2 fa_1_SUM_012:1 fa_1_SUM_012:2 741.041587
3 fa_1_SUM_012:2 fa_1_SUM_012:3 741.041587
4 fa_1_SUM_012:3 fa_1_SUM_012:4 741.041587
5 fa_1_SUM_012:4 fa_1_SUM_012:5 741.041587
6 fa_1_SUM_012:5 fa_1_SUM_012:6 741.041587
7 fa_1_SUM_012:6 fa_1_SUM_012:7 741.041587
8 fa_1_SUM_012:7 fa_1_SUM_012:8 741.041587
9 fa_1_SUM_012:8 fa_1_SUM_012:9 741.041587
10 fa_1_SUM_012:9 fa_1_SUM_012:10 741.041587
11 fa_1_SUM_012:10 fa_1_SUM_012:11 741.041587
12 fa_1_SUM_012:11 fa_1_SUM_012:12 741.041587
13 fa_1_SUM_012:12 fa_1_SUM_012:13 741.041587
14 fa_1_SUM_012:13 fa_1_SUM_012:14 741.041587
15 fa_1_SUM_012:14 fa_1_SUM_012:15 741.041587
16 fa_1_SUM_012:15 fa_1_SUM_012:16 741.041587
17 fa_1_SUM_012:16 fa_1_SUM_012:17 741.041587
18 fa_1_SUM_012:17 fa_1_SUM_012:18 741.041587
19 fa_1_SUM_012:18 fa_1_SUM_012:19 741.041587
20 fa_1_SUM_012:19 fa_1_SUM_012:20 741.041587
21 fa_1_SUM_012:20 fa_1_SUM_012:21 741.041587
22 fa_1_SUM_012:21 fa_1_SUM_012:22 741.041587
23 fa_1_SUM_012:22 fa_1_SUM_012:23 741.041587
24 fa_1_SUM_012:23 fa_1_SUM_012:24 741.041587
25 fa_1_SUM_012:24 fa_1_SUM_012:25 741.041587
26 fa_1_SUM_012:25 fa_1_SUM_012:26 741.041587
27 fa_1_SUM_012:26 fa_1_SUM_012:27 741.041587
28 fa_1_SUM_012:27 fa_1_SUM_012:28 741.041587
29 fa_1_SUM_012:28 fa_1_SUM_012:29 741.041587
30 fa_1_SUM_012:29 fa_1_SUM_012:30 741.041587
31 fa_1_SUM_012:30 fa_1_SUM_012:31 741.041587
32 fa_1_SUM_012:31 fa_1_SUM_012:32 741.041587
33 fa_1_SUM_012:32 fa_1_SUM_012:33 741.041587
34 fa_1_SUM_012:33 fa_1_SUM_012:34 741.041587
35 fa_1_SUM_012:34 fa_1_SUM_012:35 741.041587
36 fa_1_SUM_012:35 fa_1_SUM_012:36 741.041587
37 fa_1_SUM_012:36 fa_1_SUM_012:37 741.041587
38 fa_1_SUM_012:37 fa_1_SUM_012:38 741.041587
39 fa_1_SUM_012:38 fa_1_SUM_012:39 741.041587
40 fa_1_SUM_012:39 fa_1_SUM_012:40 741.041587
41 fa_1_SUM_012:40 fa_1_SUM_012:41 741.041587
42 fa_1_SUM_012:41 fa_1_SUM_012:42 741.041587
43 fa_1_SUM_012:42 fa_1_SUM_012:43 741.041587
44 fa_1_SUM_012:43 fa_1_SUM_012:44 741.041587
45 fa_1_SUM_012:44 fa_1_SUM_012:45 741.041587
46 fa_1_SUM_012:45 fa_1_SUM_012:46 741.041587
47 fa_1_SUM_012:46 fa_1_SUM_012:47 741.041587
48 fa_1_SUM_012:47 fa_1_SUM_012:48 741.041587
49 fa_1_SUM_012:48 fa_1_SUM_012:49 741.041587
50 fa_1_SUM_012:49 u1:A 0
51 fa_1_SUM_012:33 fa_1_SUM_012:50 741.041587
52 fa_1_SUM_012:50 fa_1_SUM_012:51 741.041587
53 fa_1_SUM_012:51 fa_1_SUM_012:52 741.041587
54 fa_1_SUM_012:52 fa_1_SUM_012:53 741.041587
55 fa_1_SUM_012:53 fa_1_SUM_012:54 741.041587
56 fa_1_SUM_012:54 fa_1_SUM_012:55 741.041587
57 fa_1_SUM_012:55 fa_1_SUM_012:56 741.041587
58 fa_1_SUM_012:56 fa_1_SUM_012:57 741.041587
59 fa_1_SUM_012:57 fa_1_SUM_012:58 741.041587
60 fa_1_SUM_012:58 fa_1_SUM_012:59 741.041587
61 fa_1_SUM_012:59 fa_1_SUM_012:60 741.041587
62 fa_1_SUM_012:60 fa_1_SUM_012:61 741.041587
63 fa_1_SUM_012:61 fa_1_SUM_012:62 741.041587
64 fa_1_SUM_012:62 fa_1_SUM_012:63 741.041587
65 fa_1_SUM_012:63 fa_1_SUM_012:64 741.041587
66 fa_1_SUM_012:64 fa_1_SUM_012:65 741.041587
67 fa_1_SUM_012:65 u2:A 0
*END
