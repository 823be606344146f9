// Written by abceff nets -seed 1
// Case net a221oi_2_Y_025: a221oi_2 Y driving a htree of fanout 1 in met2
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

*D_NET a221oi_2_Y_025 53.313827
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 a221oi_2_Y_025:1 0.386332079
2 a221oi_2_Y_025:2 0.772664159
3 a221oi_2_Y_025:3 0.772664159
4 a221oi_2_Y_025:4 0.772664159
5 a221oi_2_Y_025:5 0.772664159
6 a221oi_2_Y_025:6 0.772664159
7 a221oi_2_Y_025:7 0.772664159
8 a221oi_2_Y_025:8 0.772664159
9 a221oi_2_Y_025:9 0.772664159
10 a221oi_2_Y_025:10 0.772664159
11 a221oi_2_Y_025:11 0.772664159
12 a221oi_2_Y_025:12 0.772664159
13 a221oi_2_Y_025:13 0.772664159
14 a221oi_2_Y_025:14 0.772664159
15 a221oi_2_Y_025:15 0.772664159
16 a221oi_2_Y_025:16 0.772664159
17 a221oi_2_Y_025:17 0.772664159
18 a221oi_2_Y_025:18 0.772664159
19 a221oi_2_Y_025:19 0.772664159
20 a221oi_2_Y_025:20 0.772664159
21 a221oi_2_Y_025:21 0.772664159
22 a221oi_2_Y_025:22 0.772664159
23 a221oi_2_Y_025:23 0.772664159
24 a221oi_2_Y_025:24 0.772664159
25 a221oi_2_Y_025:25 0.772664159
26 a221oi_2_Y_025:26 0.772664159
27 a221oi_2_Y_025:27 0.772664159
28 a221oi_2_Y_025:28 0.772664159
29 a221oi_2_Y_025:29 0.772664159
30 a221oi_2_Y_025:30 0.772664159
31 a221oi_2_Y_025:31 0.772664159
32 a221oi_2_Y_025:32 0.772664159
33 a221oi_2_Y_025:33 0.772664159
34 a221oi_2_Y_025:34 0.772664159
35 a221oi_2_Y_025:35 0.772664159
36 a221oi_2_Y_025:36 0.772664159
37 a221oi_2_Y_025:37 0.772664159
38 a221oi_2_Y_025:38 0.772664159
39 a221oi_2_Y_025:39 0.772664159
40 a221oi_2_Y_025:40 0.772664159
41 a221oi_2_Y_025:41 0.772664159
42 a221oi_2_Y_025:42 0.772664159
43 a221oi_2_Y_025:43 0.772664159
44 a221oi_2_Y_025:44 0.772664159
45 a221oi_2_Y_025:45 0.772664159
46 a221oi_2_Y_025:46 0.772664159
47 a221oi_2_Y_025:47 0.772664159
48 a221oi_2_Y_025:48 0.772664159
49 a221oi_2_Y_025:49 0.772664159
50 a221oi_2_Y_025:50 0.772664159
51 a221oi_2_Y_025:51 0.772664159
52 a221oi_2_Y_025:52 0.772664159
53 a221oi_2_Y_025:53 0.772664159
54 a221oi_2_Y_025:54 0.772664159
55 a221oi_2_Y_025:55 0.772664159
56 a221oi_2_Y_025:56 0.772664159
57 a221oi_2_Y_025:57 0.772664159
58 a221oi_2_Y_025:58 0.772664159
59 a221oi_2_Y_025:59 0.772664159
60 a221oi_2_Y_025:60 0.772664159
61 a221oi_2_Y_025:61 0.772664159
62 a221oi_2_Y_025:62 0.772664159
63 a221oi_2_Y_025:63 0.772664159
64 a221oi_2_Y_025:64 0.772664159
65 a221oi_2_Y_025:65 0.772664159
66 a221oi_2_Y_025:66 0.772664159
67 a221oi_2_Y_025:67 0.772664159
68 a221oi_2_Y_025:68 0.772664159
69 a221oi_2_Y_025:69 0.772664159
70 a221oi_2_Y_025:70 0.386332079
*RES
1 u0:Y a221oi_2_Y_025:1 0
2 a221oi_2_Y_025:1 a221oi_2_Y_025:2 8.85709853
3 a221oi_2_Y_025:2 a221oi_2_Y_025:3 8.85709853
4 a221oi_2_Y_025:3 a221oi_2_Y_025:4 8.85709853
5 a221oi_2_Y_025:4 a221oi_2_Y_025:5 8.85709853
6 a221oi_2_Y_025:5 a221oi_2_Y_025:6 8.85709853
7 a221oi_2_Y_025:6 a221oi_2_Y_025:7 8.85709853
8 a221oi_2_Y_025:7 a221oi_2_Y_025:8 8.85709853
9 a221oi_2_Y_025:8 a221oi_2_Y_025:9 8.85709853
10 a221oi_2_Y_025:9 a221oi_2_Y_025:10 8.85709853
11 a221oi_2_Y_025:10 a221oi_2_Y_025:11 8.85709853
12 a221oi_2_Y_025:11 a221oi_2_Y_025:12 8.85709853
13 a221oi_2_Y_025:12 a221oi_2_Y_025:13 8.85709853
14 a221oi_2_Y_025:13 a221oi_2_Y_025:14 8.85709853
15 a221oi_2_Y_025:14 a221oi_2_Y_025:15 8.85709853
16 a221oi_2_Y_025:15 a221oi_2_Y_025:16 8.85709853
17 a221oi_2_Y_025:16 a221oi_2_Y_025:17 8.85709853
18 a221oi_2_Y_025:17 a221oi_2_Y_025:18 8.85709853
19 a221oi_2_Y_025:18 a221oi_2_Y_025:19 8.85709853
20 a221oi_2_Y_025:19 a221oi_2_Y_025:20 8.85709853
21 a221oi_2_Y_025:20 a221oi_2_Y_025:21 8.85709853
22 a221oi_2_Y_025:21 a221oi_2_Y_025:22 8.85709853
23 a221oi_2_Y_025:22 a221oi_2_Y_025:23 8.85709853
24 a221oi_2_Y_025:23 a221oi_2_Y_025:24 8.85709853
25 a221oi_2_Y_025:24 a221oi_2_Y_025:25 8.85709853
26 a221oi_2_Y_025:25 a221oi_2_Y_025:26 8.85709853
27 a221oi_2_Y_025:26 a221oi_2_Y_025:27 8.85709853
28 a221oi_2_Y_025:27 a221oi_2_Y_025:28 8.85709853
29 a221oi_2_Y_025:28 a221oi_2_Y_025:29 8.85709853
30 a221oi_2_Y_025:29 a221oi_2_Y_025:30 8.85709853
31 a221oi_2_Y_025:30 a221oi_2_Y_025:31 8.85709853
32 a221oi_2_Y_025:31 a221oi_2_Y_025:32 8.85709853
33 a221oi_2_Y_025:32 a221oi_2_Y_025:33 8.85709853
34 a221oi_2_Y_025:33 a221oi_2_Y_025:34 8.85709853
35 a221oi_2_Y_025:34 a221oi_2_Y_025:35 8.85709853
36 a221oi_2_Y_025:35 a221oi_2_Y_025:36 8.85709853
37 a221oi_2_Y_025:36 a221oi_2_Y_025:37 8.85709853
38 a221oi_2_Y_025:37 a221oi_2_Y_025:38 8.85709853
39 a221oi_2_Y_025:38 a221oi_2_Y_025:39 8.85709853
40 a221oi_2_Y_025:39 a221oi_2_Y_025:40 8.85709853
41 a221oi_2_Y_025:40 a221oi_2_Y_025:41 8.85709853
42 a221oi_2_Y_025:41 a221oi_2_Y_025:42 8.85709853
43 a221oi_2_Y_025:42 a221oi_2_Y_025:43 8.85709853
44 a221oi_2_Y_025:43 a221oi_2_Y_025:44 8.85709853
45 a221oi_2_Y_025:44 a221oi_2_Y_025:45 8.85709853
46 a221oi_2_Y_025:45 a221oi_2_Y_025:46 8.85709853
47 a221oi_2_Y_025:46 a221oi_2_Y_025:47 8.85709853
48 a221oi_2_Y_025:47 a221oi_2_Y_025:48 8.85709853
49 a221oi_2_Y_025:48 a221oi_2_Y_025:49 8.85709853
50 a221oi_2_Y_025:49 a221oi_2_Y_025:50 8.85709853
51 a221oi_2_Y_025:50 a221oi_2_Y_025:51 8.85709853
52 a221oi_2_Y_025:51 a221oi_2_Y_025:52 8.85709853
53 a221oi_2_Y_025:52 a221oi_2_Y_025:53 8.85709853
54 a221oi_2_Y_025:53 a221oi_2_Y_025:54 8.85709853
55 a221oi_2_Y_025:54 a221oi_2_Y_025:55 8.85709853
56 a221oi_2_Y_025:55 a221oi_2_Y_025:56 8.85709853
57 a221oi_2_Y_025:56 a221oi_2_Y_025:57 8.85709853
58 a221oi_2_Y_025:57 a221oi_2_Y_025:58 8.85709853
59 a221oi_2_Y_025:58 a221oi_2_Y_025:59 8.85709853
60 a221oi_2_Y_025:59 a221oi_2_Y_025:60 8.85709853
61 a221oi_2_Y_025:60 a221oi_2_Y_025:61 8.85709853
62 a221oi_2_Y_025:61 a221oi_2_Y_025:62 8.85709853
63 a221oi_2_Y_025:62 a221oi_2_Y_025:63 8.85709853
64 a221oi_2_Y_025:63 a221oi_2_Y_025:64 8.85709853
65 a221oi_2_Y_025:64 a221oi_2_Y_025:65 8.85709853
66 a221oi_2_Y_025:65 a221oi_2_Y_025:66 8.85709853
67 a221oi_2_Y_025:66 a221oi_2_Y_025:67 8.85709853
68 a221oi_2_Y_025:67 a221oi_2_Y_025:68 8.85709853
69 a221oi_2_Y_025:68 a221oi_2_Y_025:69 8.85709853
70 a221oi_2_Y_025:69 a221oi_2_Y_025:70 8.85709853
71 a221oi_2_Y_025:70 u1:B 0
*END
