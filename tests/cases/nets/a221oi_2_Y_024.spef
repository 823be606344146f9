// Written by abceff nets -seed 1
// Case net a221oi_2_Y_024: a221oi_2 Y driving a htree of fanout 1 in met2
*SPEF "IEEE 1481-1998"
*DESIGN "a221oi_2_Y_024"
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

*D_NET a221oi_2_Y_024 52.196237
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 a221oi_2_Y_024:1 0.38379586
2 a221oi_2_Y_024:2 0.76759172
3 a221oi_2_Y_024:3 0.76759172
4 a221oi_2_Y_024:4 0.76759172
5 a221oi_2_Y_024:5 0.76759172
6 a221oi_2_Y_024:6 0.76759172
7 a221oi_2_Y_024:7 0.76759172
8 a221oi_2_Y_024:8 0.76759172
9 a221oi_2_Y_024:9 0.76759172
10 a221oi_2_Y_024:10 0.76759172
11 a221oi_2_Y_024:11 0.76759172
12 a221oi_2_Y_024:12 0.76759172
13 a221oi_2_Y_024:13 0.76759172
14 a221oi_2_Y_024:14 0.76759172
15 a221oi_2_Y_024:15 0.76759172
16 a221oi_2_Y_024:16 0.76759172
17 a221oi_2_Y_024:17 0.76759172
18 a221oi_2_Y_024:18 0.76759172
19 a221oi_2_Y_024:19 0.76759172
20 a221oi_2_Y_024:20 0.76759172
21 a221oi_2_Y_024:21 0.76759172
22 a221oi_2_Y_024:22 0.76759172
23 a221oi_2_Y_024:23 0.76759172
24 a221oi_2_Y_024:24 0.76759172
25 a221oi_2_Y_024:25 0.76759172
26 a221oi_2_Y_024:26 0.76759172
27 a221oi_2_Y_024:27 0.76759172
28 a221oi_2_Y_024:28 0.76759172
29 a221oi_2_Y_024:29 0.76759172
30 a221oi_2_Y_024:30 0.76759172
31 a221oi_2_Y_024:31 0.76759172
32 a221oi_2_Y_024:32 0.76759172
33 a221oi_2_Y_024:33 0.76759172
34 a221oi_2_Y_024:34 0.76759172
35 a221oi_2_Y_024:35 0.76759172
36 a221oi_2_Y_024:36 0.76759172
37 a221oi_2_Y_024:37 0.76759172
38 a221oi_2_Y_024:38 0.76759172
39 a221oi_2_Y_024:39 0.76759172
40 a221oi_2_Y_024:40 0.76759172
41 a221oi_2_Y_024:41 0.76759172
42 a221oi_2_Y_024:42 0.76759172
43 a221oi_2_Y_024:43 0.76759172
44 a221oi_2_Y_024:44 0.76759172
45 a221oi_2_Y_024:45 0.76759172
46 a221oi_2_Y_024:46 0.76759172
47 a221oi_2_Y_024:47 0.76759172
48 a221oi_2_Y_024:48 0.76759172
49 a221oi_2_Y_024:49 0.76759172
50 a221oi_2_Y_024:50 0.76759172
51 a221oi_2_Y_024:51 0.76759172
52 a221oi_2_Y_024:52 0.76759172
53 a221oi_2_Y_024:53 0.76759172
54 a221oi_2_Y_024:54 0.76759172
55 a221oi_2_Y_024:55 0.76759172
56 a221oi_2_Y_024:56 0.76759172
57 a221oi_2_Y_024:57 0.76759172
58 a221oi_2_Y_024:58 0.76759172
59 a221oi_2_Y_024:59 0.76759172
60 a221oi_2_Y_024:60 0.76759172
61 a221oi_2_Y_024:61 0.76759172
62 a221oi_2_Y_024:62 0.76759172
63 a221oi_2_Y_024:63 0.76759172
64 a221oi_2_Y_024:64 0.76759172
65 a221oi_2_Y_024:65 0.76759172
66 a221oi_2_Y_024:66 0.76759172
67 a221oi_2_Y_024:67 0.76759172
68 a221oi_2_Y_024:68 0.76759172
69 a221oi_2_Y_024:69 0.38379586
*RES
1 u0:Y a221oi_2_Y_024:1 0
2 a221oi_2_Y_024:1 a221oi_2_Y_024:2 8.79895284
3 a221oi_2_Y_024:2 a221oi_2_Y_024:3 8.79895284
4 a221oi_2_Y_024:3 a221oi_2_Y_024:4 8.79895284
5 a221oi_2_Y_024:4 a221oi_2_Y_024:5 8.79895284
6 a221oi_2_Y_024:5 a221oi_2_Y_024:6 8.79895284
7 a221oi_2_Y_024:6 a221oi_2_Y_024:7 8.79895284
8 a221oi_2_Y_024:7 a221oi_2_Y_024:8 8.79895284
9 a221oi_2_Y_024:8 a221oi_2_Y_024:9 8.79895284
10 a221oi_2_Y_024:9 a221oi_2_Y_024:10 8.79895284
11 a221oi_2_Y_024:10 a221oi_2_Y_024:11 8.79895284
12 a221oi_2_Y_024:11 a221oi_2_Y_024:12 8.79895284
13 a221oi_2_Y_024:12 a221oi_2_Y_024:13 8.79895284
14 a221oi_2_Y_024:13 a221oi_2_Y_024:14 8.79895284
15 a221oi_2_Y_024:14 a221oi_2_Y_024:15 8.79895284
16 a221oi_2_Y_024:15 a221oi_2_Y_024:16 8.79895284
17 a221oi_2_Y_024:16 a221oi_2_Y_024:17 8.79895284
18 a221oi_2_Y_024:17 a221oi_2_Y_024:18 8.79895284
19 a221oi_2_Y_024:18 a221oi_2_Y_024:19 8.79895284
20 a221oi_2_Y_024:19 a221oi_2_Y_024:20 8.79895284
21 a221oi_2_Y_024:20 a221oi_2_Y_024:21 8.79895284
22 a221oi_2_Y_024:21 a221oi_2_Y_024:22 8.79895284
23 a221oi_2_Y_024:22 a221oi_2_Y_024:23 8.79895284
24 a221oi_2_Y_024:23 a221oi_2_Y_024:24 8.79895284
25 a221oi_2_Y_024:24 a221oi_2_Y_024:25 8.79895284
26 a221oi_2_Y_024:25 a221oi_2_Y_024:26 8.79895284
27 a221oi_2_Y_024:26 a221oi_2_Y_024:27 8.79895284
28 a221oi_2_Y_024:27 a221oi_2_Y_024:28 8.79895284
29 a221oi_2_Y_024:28 a221oi_2_Y_024:29 8.79895284
30 a221oi_2_Y_024:29 a221oi_2_Y_024:30 8.79895284
31 a221oi_2_Y_024:30 a221oi_2_Y_024:31 8.79895284
32 a221oi_2_Y_024:31 a221oi_2_Y_024:32 8.79895284
33 a221oi_2_Y_024:32 a221oi_2_Y_024:33 8.79895284
34 a221oi_2_Y_024:33 a221oi_2_Y_024:34 8.79895284
35 a221oi_2_Y_024:34 a221oi_2_Y_024:35 8.79895284
36 a221oi_2_Y_024:35 a221oi_2_Y_024:36 8.79895284
37 a221oi_2_Y_024:36 a221oi_2_Y_024:37 8.79895284
38 a221oi_2_Y_024:37 a221oi_2_Y_024:38 8.79895284
39 a221oi_2_Y_024:38 a221oi_2_Y_024:39 8.79895284
40 a221oi_2_Y_024:39 a221oi_2_Y_024:40 8.79895284
41 a221oi_2_Y_024:40 a221oi_2_Y_024:41 8.79895284
42 a221oi_2_Y_024:41 a221oi_2_Y_024:42 8.79895284
43 a221oi_2_Y_024:42 a221oi_2_Y_024:43 8.79895284
44 a221oi_2_Y_024:43 a221oi_2_Y_024:44 8.79895284
45 a221oi_2_Y_024:44 a221oi_2_Y_024:45 8.79895284
46 a221oi_2_Y_024:45 a221oi_2_Y_024:46 8.79895284
47 a221oi_2_Y_024:46 a221oi_2_Y_024:47 8.79895284
48 a221oi_2_Y_024:47 a221oi_2_Y_024:48 8.79895284
49 a221oi_2_Y_024:48 a221oi_2_Y_024:49 8.79895284
50 a221oi_2_Y_024:49 a221oi_2_Y_024:50 8.79895284
51 a221oi_2_Y_024:50 a221oi_2_Y_024:51 8.79895284
52 a221oi_2_Y_024:51 a221oi_2_Y_024:52 8.79895284
53 a221oi_2_Y_024:52 a221oi_2_Y_024:53 8.79895284
54 a221oi_2_Y_024:53 a221oi_2_Y_024:54 8.79895284
55 a221oi_2_Y_024:54 a221oi_2_Y_024:55 8.79895284
56 a221oi_2_Y_024:55 a221oi_2_Y_024:56 8.79895284
57 a221oi_2_Y_024:56 a221oi_2_Y_024:57 8.79895284
58 a221oi_2_Y_024:57 a221oi_2_Y_024:58 8.79895284
59 a221oi_2_Y_024:58 a221oi_2_Y_024:59 8.79895284
60 a221oi_2_Y_024:59 a221oi_2_Y_024:60 8.79895284
61 a221oi_2_Y_024:60 a221oi_2_Y_024:61 8.79895284
62 a221oi_2_Y_024:61 a221oi_2_Y_024:62 8.79895284
63 a221oi_2_Y_024:62 a221oi_2_Y_024:63 8.79895284
64 a221oi_2_Y_024:63 a221oi_2_Y_024:64 8.79895284
65 a221oi_2_Y_024:64 a221oi_2_Y_024:65 8.79895284
66 a221oi_2_Y_024:65 a221oi_2_Y_024:66 8.79895284
67 a221oi_2_Y_024:66 a221oi_2_Y_024:67 8.79895284
68 a221oi_2_Y_024:67 a221oi_2_Y_024:68 8.79895284
69 a221oi_2_Y_024:68 a221oi_2_Y_024:69 8.79895284
70 a221oi_2_Y_024:69 u1:B 0
*END
