// Written by abceff nets -seed 1
// Case net buf_1_X_029: buf_1 X driving a star of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "buf_1_X_029"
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

*D_NET buf_1_X_029 64.3522831
*CONN
*I u0:X O *D sky130_fd_sc_hd__buf_1
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 buf_1_X_029:1 0.434812723
2 buf_1_X_029:2 0.869625447
3 buf_1_X_029:3 0.869625447
4 buf_1_X_029:4 0.869625447
5 buf_1_X_029:5 0.869625447
6 buf_1_X_029:6 0.869625447
7 buf_1_X_029:7 0.869625447
8 buf_1_X_029:8 0.869625447
9 buf_1_X_029:9 0.869625447
10 buf_1_X_029:10 0.869625447
11 buf_1_X_029:11 0.869625447
12 buf_1_X_029:12 0.869625447
13 buf_1_X_029:13 0.869625447
14 buf_1_X_029:14 0.869625447
15 buf_1_X_029:15 0.869625447
16 buf_1_X_029:16 0.869625447
17 buf_1_X_029:17 0.869625447
18 buf_1_X_029:18 0.869625447
19 buf_1_X_029:19 0.869625447
20 buf_1_X_029:20 0.869625447
21 buf_1_X_029:21 0.869625447
22 buf_1_X_029:22 0.869625447
23 buf_1_X_029:23 0.869625447
24 buf_1_X_029:24 0.869625447
25 buf_1_X_029:25 0.869625447
26 buf_1_X_029:26 0.869625447
27 buf_1_X_029:27 0.869625447
28 buf_1_X_029:28 0.869625447
29 buf_1_X_029:29 0.869625447
30 buf_1_X_029:30 0.869625447
31 buf_1_X_029:31 0.869625447
32 buf_1_X_029:32 0.869625447
33 buf_1_X_029:33 0.869625447
34 buf_1_X_029:34 0.869625447
35 buf_1_X_029:35 0.869625447
36 buf_1_X_029:36 0.869625447
37 buf_1_X_029:37 0.869625447
38 buf_1_X_029:38 0.869625447
39 buf_1_X_029:39 0.869625447
40 buf_1_X_029:40 0.869625447
41 buf_1_X_029:41 0.869625447
42 buf_1_X_029:42 0.869625447
43 buf_1_X_029:43 0.869625447
44 buf_1_X_029:44 0.869625447
45 buf_1_X_029:45 0.869625447
46 buf_1_X_029:46 0.869625447
47 buf_1_X_029:47 0.869625447
48 buf_1_X_029:48 0.869625447
49 buf_1_X_029:49 0.869625447
50 buf_1_X_029:50 0.869625447
51 buf_1_X_029:51 0.869625447
52 buf_1_X_029:52 0.869625447
53 buf_1_X_029:53 0.869625447
54 buf_1_X_029:54 0.869625447
55 buf_1_X_029:55 0.869625447
56 buf_1_X_029:56 0.869625447
57 buf_1_X_029:57 0.869625447
58 buf_1_X_029:58 0.869625447
59 buf_1_X_029:59 0.869625447
60 buf_1_X_029:60 0.869625447
61 buf_1_X_029:61 0.869625447
62 buf_1_X_029:62 0.869625447
63 buf_1_X_029:63 0.869625447
64 buf_1_X_029:64 0.869625447
65 buf_1_X_029:65 0.869625447
66 buf_1_X_029:66 0.869625447
67 buf_1_X_029:67 0.869625447
68 buf_1_X_029:68 0.869625447
69 buf_1_X_029:69 0.869625447
70 buf_1_X_029:70 0.869625447
71 buf_1_X_029:71 0.869625447
72 buf_1_X_029:72 0.869625447
73 buf_1_X_029:73 0.869625447
74 buf_1_X_029:74 0.869625447
75 buf_1_X_029:75 0.434812723
*RES
1 u0:X buf_1_X_029:1 0
2 buf_1_X_029:1 buf_1_X_029:2 746.765451
3 buf_1_X_029:2 buf_1_X_029:3 746.765451
4 buf_1_X_029:3 buf_1_X_029:4 746.765451
5 buf_1_X_029:4 buf_1_X_029:5 746.765451
6 buf_1_X_029:5 buf_1_X_029:6 746.765451
7 buf_1_X_029:6 buf_1_X_029:7 746.765451
8 buf_1_X_029:7 buf_1_X_029:8 746.765451
9 buf_1_X_029:8 buf_1_X_029:9 746.765451
10 buf_1_X_029:9 buf_1_X_029:10 746.765451
11 buf_1_X_029:10 buf_1_X_029:11 746.765451
12 buf_1_X_029:11 buf_1_X_029:12 746.765451
13 buf_1_X_029:12 buf_1_X_029:13 746.765451
14 buf_1_X_029:13 buf_1_X_029:14 746.765451
15 buf_1_X_029:14 buf_1_X_029:15 746.765451
16 buf_1_X_029:15 buf_1_X_029:16 746.765451
17 buf_1_X_029:16 buf_1_X_029:17 746.765451
18 buf_1_X_029:17 buf_1_X_029:18 746.765451
19 buf_1_X_029:18 buf_1_X_029:19 746.765451
20 buf_1_X_029:19 buf_1_X_029:20 746.765451
21 buf_1_X_029:20 buf_1_X_029:21 746.765451
22 buf_1_X_029:21 buf_1_X_029:22 746.765451
23 buf_1_X_029:22 buf_1_X_029:23 746.765451
24 buf_1_X_029:23 buf_1_X_029:24 746.765451
25 buf_1_X_029:24 buf_1_X_029:25 746.765451
26 buf_1_X_029:25 buf_1_X_029:26 746.765451
27 buf_1_X_029:26 buf_1_X_029:27 746.765451
28 buf_1_X_029:27 buf_1_X_029:28 746.765451
29 buf_1_X_029:28 buf_1_X_029:29 746.765451
30 buf_1_X_029:29 buf_1_X_029:30 746.765451
31 buf_1_X_029:30 buf_1_X_029:31 746.765451
32 buf_1_X_029:31 buf_1_X_029:32 746.765451
33 buf_1_X_029:32 buf_1_X_029:33 746.765451
34 buf_1_X_029:33 buf_1_X_029:34 746.765451
35 buf_1_X_029:34 buf_1_X_029:35 746.765451
36 buf_1_X_029:35 buf_1_X_029:36 746.765451
37 buf_1_X_029:36 buf_1_X_029:37 746.765451
38 buf_1_X_029:37 buf_1_X_029:38 746.765451
39 buf_1_X_029:38 buf_1_X_029:39 746.765451
40 buf_1_X_029:39 buf_1_X_029:40 746.765451
41 buf_1_X_029:40 buf_1_X_029:41 746.765451
42 buf_1_X_029:41 buf_1_X_029:42 746.765451
43 buf_1_X_029:42 buf_1_X_029:43 746.765451
44 buf_1_X_029:43 buf_1_X_029:44 746.765451
45 buf_1_X_029:44 buf_1_X_029:45 746.765451
46 buf_1_X_029:45 buf_1_X_029:46 746.765451
47 buf_1_X_029:46 buf_1_X_029:47 746.765451
48 buf_1_X_029:47 buf_1_X_029:48 746.765451
49 buf_1_X_029:48 buf_1_X_029:49 746.765451
50 buf_1_X_029:49 buf_1_X_029:50 746.765451
51 buf_1_X_029:50 buf_1_X_029:51 746.765451
52 buf_1_X_029:51 buf_1_X_029:52 746.765451
53 buf_1_X_029:52 buf_1_X_029:53 746.765451
54 buf_1_X_029:53 buf_1_X_029:54 746.765451
55 buf_1_X_029:54 buf_1_X_029:55 746.765451
56 buf_1_X_029:55 buf_1_X_029:56 746.765451
57 buf_1_X_029:56 buf_1_X_029:57 746.765451
58 buf_1_X_029:57 buf_1_X_029:58 746.765451
59 buf_1_X_029:58 buf_1_X_029:59 746.765451
60 buf_1_X_029:59 buf_1_X_029:60 746.765451
61 buf_1_X_029:60 buf_1_X_029:61 746.765451
62 buf_1_X_029:61 buf_1_X_029:62 746.765451
63 buf_1_X_029:62 buf_1_X_029:63 746.765451
64 buf_1_X_029:63 buf_1_X_029:64 746.765451
65 buf_1_X_029:64 buf_1_X_029:65 746.765451
66 buf_1_X_029:65 buf_1_X_029:66 746.765451
67 buf_1_X_029:66 buf_1_X_029:67 746.765451
68 buf_1_X_029:67 buf_1_X_029:68 746.765451
69 buf_1_X_029:68 buf_1_X_029:69 746.765451
70 buf_1_X_029:69 buf_1_X_029:70 746.765451
71 buf_1_X_029:70 buf_1_X_029:71 746.765451
72 buf_1_X_029:71 buf_1_X_029:72 746.765451
73 buf_1_X_029:72 buf_1_X_029:73 746.765451
74 buf_1_X_029:73 buf_1_X_029:74 746.765451
75 buf_1_X_029:74 buf_1_X_029:75 746.765451
76 buf_1_X_029:75 u1:B 0
*END
