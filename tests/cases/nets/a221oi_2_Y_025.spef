// Written by abceff nets -seed 1
// Case net a221oi_2_Y_025: a221oi_2 Y driving a star of fanout 1 in met1
*SPEF "IEEE 1481-1998"
*DESIGN "a221oi_2_Y_025"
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

*D_NET a221oi_2_Y_025 54.0002129
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 a221oi_2_Y_025:1 0.421876663
2 a221oi_2_Y_025:2 0.843753327
3 a221oi_2_Y_025:3 0.843753327
4 a221oi_2_Y_025:4 0.843753327
5 a221oi_2_Y_025:5 0.843753327
6 a221oi_2_Y_025:6 0.843753327
7 a221oi_2_Y_025:7 0.843753327
8 a221oi_2_Y_025:8 0.843753327
9 a221oi_2_Y_025:9 0.843753327
10 a221oi_2_Y_025:10 0.843753327
11 a221oi_2_Y_025:11 0.843753327
12 a221oi_2_Y_025:12 0.843753327
13 a221oi_2_Y_025:13 0.843753327
14 a221oi_2_Y_025:14 0.843753327
15 a221oi_2_Y_025:15 0.843753327
16 a221oi_2_Y_025:16 0.843753327
17 a221oi_2_Y_025:17 0.843753327
18 a221oi_2_Y_025:18 0.843753327
19 a221oi_2_Y_025:19 0.843753327
20 a221oi_2_Y_025:20 0.843753327
21 a221oi_2_Y_025:21 0.843753327
22 a221oi_2_Y_025:22 0.843753327
23 a221oi_2_Y_025:23 0.843753327
24 a221oi_2_Y_025:24 0.843753327
25 a221oi_2_Y_025:25 0.843753327
26 a221oi_2_Y_025:26 0.843753327
27 a221oi_2_Y_025:27 0.843753327
28 a221oi_2_Y_025:28 0.843753327
29 a221oi_2_Y_025:29 0.843753327
30 a221oi_2_Y_025:30 0.843753327
31 a221oi_2_Y_025:31 0.843753327
32 a221oi_2_Y_025:32 0.843753327
33 a221oi_2_Y_025:33 0.843753327
34 a221oi_2_Y_025:34 0.843753327
35 a221oi_2_Y_025:35 0.843753327
36 a221oi_2_Y_025:36 0.843753327
37 a221oi_2_Y_025:37 0.843753327
38 a221oi_2_Y_025:38 0.843753327
39 a221oi_2_Y_025:39 0.843753327
40 a221oi_2_Y_025:40 0.843753327
41 a221oi_2_Y_025:41 0.843753327
42 a221oi_2_Y_025:42 0.843753327
43 a221oi_2_Y_025:43 0.843753327
44 a221oi_2_Y_025:44 0.843753327
45 a221oi_2_Y_025:45 0.843753327
46 a221oi_2_Y_025:46 0.843753327
47 a221oi_2_Y_025:47 0.843753327
48 a221oi_2_Y_025:48 0.843753327
49 a221oi_2_Y_025:49 0.843753327
50 a221oi_2_Y_025:50 0.843753327
51 a221oi_2_Y_025:51 0.843753327
52 a221oi_2_Y_025:52 0.843753327
53 a221oi_2_Y_025:53 0.843753327
54 a221oi_2_Y_025:54 0.843753327
55 a221oi_2_Y_025:55 0.843753327
56 a221oi_2_Y_025:56 0.843753327
57 a221oi_2_Y_025:57 0.843753327
58 a221oi_2_Y_025:58 0.843753327
59 a221oi_2_Y_025:59 0.843753327
60 a221oi_2_Y_025:60 0.843753327
61 a221oi_2_Y_025:61 0.843753327
62 a221oi_2_Y_025:62 0.843753327
63 a221oi_2_Y_025:63 0.843753327
64 a221oi_2_Y_025:64 0.843753327
65 a221oi_2_Y_025:65 0.421876663
*RES
1 u0:Y a221oi_2_Y_025:1 0
2 a221oi_2_Y_025:1 a221oi_2_Y_025:2 8.88983631
3 a221oi_2_Y_025:2 a221oi_2_Y_025:3 8.88983631
4 a221oi_2_Y_025:3 a221oi_2_Y_025:4 8.88983631
5 a221oi_2_Y_025:4 a221oi_2_Y_025:5 8.88983631
6 a221oi_2_Y_025:5 a221oi_2_Y_025:6 8.88983631
7 a221oi_2_Y_025:6 a221oi_2_Y_025:7 8.88983631
8 a221oi_2_Y_025:7 a221oi_2_Y_025:8 8.88983631
9 a221oi_2_Y_025:8 a221oi_2_Y_025:9 8.88983631
10 a221oi_2_Y_025:9 a221oi_2_Y_025:10 8.88983631
11 a221oi_2_Y_025:10 a221oi_2_Y_025:11 8.88983631
12 a221oi_2_Y_025:11 a221oi_2_Y_025:12 8.88983631
13 a221oi_2_Y_025:12 a221oi_2_Y_025:13 8.88983631
14 a221oi_2_Y_025:13 a221oi_2_Y_025:14 8.88983631
15 a221oi_2_Y_025:14 a221oi_2_Y_025:15 8.88983631
16 a221oi_2_Y_025:15 a221oi_2_Y_025:16 8.88983631
17 a221oi_2_Y_025:16 a221oi_2_Y_025:17 8.88983631
18 a221oi_2_Y_025:17 a221oi_2_Y_025:18 8.88983631
19 a221oi_2_Y_025:18 a221oi_2_Y_025:19 8.88983631
20 a221oi_2_Y_025:19 a221oi_2_Y_025:20 8.88983631
21 a221oi_2_Y_025:20 a221oi_2_Y_025:21 8.88983631
22 a221oi_2_Y_025:21 a221oi_2_Y_025:22 8.88983631
23 a221oi_2_Y_025:22 a221oi_2_Y_025:23 8.88983631
24 a221oi_2_Y_025:23 a221oi_2_Y_025:24 8.88983631
25 a221oi_2_Y_025:24 a221oi_2_Y_025:25 8.88983631
26 a221oi_2_Y_025:25 a221oi_2_Y_025:26 8.88983631
27 a221oi_2_Y_025:26 a221oi_2_Y_025:27 8.88983631
28 a221oi_2_Y_025:27 a221oi_2_Y_025:28 8.88983631
29 a221oi_2_Y_025:28 a221oi_2_Y_025:29 8.88983631
30 a221oi_2_Y_025:29 a221oi_2_Y_025:30 8.88983631
31 a221oi_2_Y_025:30 a221oi_2_Y_025:31 8.88983631
32 a221oi_2_Y_025:31 a221oi_2_Y_025:32 8.88983631
33 a221oi_2_Y_025:32 a221oi_2_Y_025:33 8.88983631
34 a221oi_2_Y_025:33 a221oi_2_Y_025:34 8.88983631
35 a221oi_2_Y_025:34 a221oi_2_Y_025:35 8.88983631
36 a221oi_2_Y_025:35 a221oi_2_Y_025:36 8.88983631
37 a221oi_2_Y_025:36 a221oi_2_Y_025:37 8.88983631
38 a221oi_2_Y_025:37 a221oi_2_Y_025:38 8.88983631
39 a221oi_2_Y_025:38 a221oi_2_Y_025:39 8.88983631
40 a221oi_2_Y_025:39 a221oi_2_Y_025:40 8.88983631
41 a221oi_2_Y_025:40 a221oi_2_Y_025:41 8.88983631
42 a221oi_2_Y_025:41 a221oi_2_Y_025:42 8.88983631
43 a221oi_2_Y_025:42 a221oi_2_Y_025:43 8.88983631
44 a221oi_2_Y_025:43 a221oi_2_Y_025:44 8.88983631
45 a221oi_2_Y_025:44 a221oi_2_Y_025:45 8.88983631
46 a221oi_2_Y_025:45 a221oi_2_Y_025:46 8.88983631
47 a221oi_2_Y_025:46 a221oi_2_Y_025:47 8.88983631
48 a221oi_2_Y_025:47 a221oi_2_Y_025:48 8.88983631
49 a221oi_2_Y_025:48 a221oi_2_Y_025:49 8.88983631
50 a221oi_2_Y_025:49 a221oi_2_Y_025:50 8.88983631
51 a221oi_2_Y_025:50 a221oi_2_Y_025:51 8.88983631
52 a221oi_2_Y_025:51 a221oi_2_Y_025:52 8.88983631
53 a221oi_2_Y_025:52 a221oi_2_Y_025:53 8.88983631
54 a221oi_2_Y_025:53 a221oi_2_Y_025:54 8.88983631
55 a221oi_2_Y_025:54 a221oi_2_Y_025:55 8.88983631
56 a221oi_2_Y_025:55 a221oi_2_Y_025:56 8.88983631
57 a221oi_2_Y_025:56 a221oi_2_Y_025:57 8.88983631
58 a221oi_2_Y_025:57 a221oi_2_Y_025:58 8.88983631
59 a221oi_2_Y_025:58 a221oi_2_Y_025:59 8.88983631
60 a221oi_2_Y_025:59 a221oi_2_Y_025:60 8.88983631
61 a221oi_2_Y_025:60 a221oi_2_Y_025:61 8.88983631
62 a221oi_2_Y_025:61 a221oi_2_Y_025:62 8.88983631
63 a221oi_2_Y_025:62 a221oi_2_Y_025:63 8.88983631
64 a221oi_2_Y_025:63 a221oi_2_Y_025:64 8.88983631
65 a221oi_2_Y_025:64 a221oi_2_Y_025:65 8.88983631
66 a221oi_2_Y_025:65 u1:B 0
*END
