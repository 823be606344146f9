// Written by abceff nets -seed 1
// Case net a221oi_2_Y_003: a221oi_2 Y driving a star of fanout 1 in met2
*SPEF "IEEE 1481-1998"
*DESIGN "a221oi_2_Y_003"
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

*D_NET a221oi_2_Y_003 63.81359
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 a221oi_2_Y_003:1 0.389107256
2 a221oi_2_Y_003:2 0.778214512
3 a221oi_2_Y_003:3 0.778214512
4 a221oi_2_Y_003:4 0.778214512
5 a221oi_2_Y_003:5 0.778214512
6 a221oi_2_Y_003:6 0.778214512
7 a221oi_2_Y_003:7 0.778214512
8 a221oi_2_Y_003:8 0.778214512
9 a221oi_2_Y_003:9 0.778214512
10 a221oi_2_Y_003:10 0.778214512
11 a221oi_2_Y_003:11 0.778214512
12 a221oi_2_Y_003:12 0.778214512
13 a221oi_2_Y_003:13 0.778214512
14 a221oi_2_Y_003:14 0.778214512
15 a221oi_2_Y_003:15 0.778214512
16 a221oi_2_Y_003:16 0.778214512
17 a221oi_2_Y_003:17 0.778214512
18 a221oi_2_Y_003:18 0.778214512
19 a221oi_2_Y_003:19 0.778214512
20 a221oi_2_Y_003:20 0.778214512
21 a221oi_2_Y_003:21 0.778214512
22 a221oi_2_Y_003:22 0.778214512
23 a221oi_2_Y_003:23 0.778214512
24 a221oi_2_Y_003:24 0.778214512
25 a221oi_2_Y_003:25 0.778214512
26 a221oi_2_Y_003:26 0.778214512
27 a221oi_2_Y_003:27 0.778214512
28 a221oi_2_Y_003:28 0.778214512
29 a221oi_2_Y_003:29 0.778214512
30 a221oi_2_Y_003:30 0.778214512
31 a221oi_2_Y_003:31 0.778214512
32 a221oi_2_Y_003:32 0.778214512
33 a221oi_2_Y_003:33 0.778214512
34 a221oi_2_Y_003:34 0.778214512
35 a221oi_2_Y_003:35 0.778214512
36 a221oi_2_Y_003:36 0.778214512
37 a221oi_2_Y_003:37 0.778214512
38 a221oi_2_Y_003:38 0.778214512
39 a221oi_2_Y_003:39 0.778214512
40 a221oi_2_Y_003:40 0.778214512
41 a221oi_2_Y_003:41 0.778214512
42 a221oi_2_Y_003:42 0.778214512
43 a221oi_2_Y_003:43 0.778214512
44 a221oi_2_Y_003:44 0.778214512
45 a221oi_2_Y_003:45 0.778214512
46 a221oi_2_Y_003:46 0.778214512
47 a221oi_2_Y_003:47 0.778214512
48 a221oi_2_Y_003:48 0.778214512
49 a221oi_2_Y_003:49 0.778214512
50 a221oi_2_Y_003:50 0.778214512
51 a221oi_2_Y_003:51 0.778214512
52 a221oi_2_Y_003:52 0.778214512
53 a221oi_2_Y_003:53 0.778214512
54 a221oi_2_Y_003:54 0.778214512
55 a221oi_2_Y_003:55 0.778214512
56 a221oi_2_Y_003:56 0.778214512
57 a221oi_2_Y_003:57 0.778214512
58 a221oi_2_Y_003:58 0.778214512
59 a221oi_2_Y_003:59 0.778214512
60 a221oi_2_Y_003:60 0.778214512
61 a221oi_2_Y_003:61 0.778214512
62 a221oi_2_Y_003:62 0.778214512
63 a221oi_2_Y_003:63 0.778214512
64 a221oi_2_Y_003:64 0.778214512
65 a221oi_2_Y_003:65 0.778214512
66 a221oi_2_Y_003:66 0.778214512
67 a221oi_2_Y_003:67 0.778214512
68 a221oi_2_Y_003:68 0.778214512
69 a221oi_2_Y_003:69 0.778214512
70 a221oi_2_Y_003:70 0.778214512
71 a221oi_2_Y_003:71 0.778214512
72 a221oi_2_Y_003:72 0.778214512
73 a221oi_2_Y_003:73 0.778214512
74 a221oi_2_Y_003:74 0.778214512
75 a221oi_2_Y_003:75 0.778214512
76 a221oi_2_Y_003:76 0.778214512
77 a221oi_2_Y_003:77 0.778214512
78 a221oi_2_Y_003:78 0.778214512
79 a221oi_2_Y_003:79 0.778214512
80 a221oi_2_Y_003:80 0.778214512
81 a221oi_2_Y_003:81 0.778214512
82 a221oi_2_Y_003:82 0.778214512
83 a221oi_2_Y_003:83 0.389107256
*RES
1 u0:Y a221oi_2_Y_003:1 0
2 a221oi_2_Y_003:1 a221oi_2_Y_003:2 8.92072258
3 a221oi_2_Y_003:2 a221oi_2_Y_003:3 8.92072258
4 a221oi_2_Y_003:3 a221oi_2_Y_003:4 8.92072258
5 a221oi_2_Y_003:4 a221oi_2_Y_003:5 8.92072258
6 a221oi_2_Y_003:5 a221oi_2_Y_003:6 8.92072258
7 a221oi_2_Y_003:6 a221oi_2_Y_003:7 8.92072258
8 a221oi_2_Y_003:7 a221oi_2_Y_003:8 8.92072258
9 a221oi_2_Y_003:8 a221oi_2_Y_003:9 8.92072258
10 a221oi_2_Y_003:9 a221oi_2_Y_003:10 8.92072258
11 a221oi_2_Y_003:10 a221oi_2_Y_003:11 8.92072258
12 a221oi_2_Y_003:11 a221oi_2_Y_003:12 8.92072258
13 a221oi_2_Y_003:12 a221oi_2_Y_003:13 8.92072258
14 a221oi_2_Y_003:13 a221oi_2_Y_003:14 8.92072258
15 a221oi_2_Y_003:14 a221oi_2_Y_003:15 8.92072258
16 a221oi_2_Y_003:15 a221oi_2_Y_003:16 8.92072258
17 a221oi_2_Y_003:16 a221oi_2_Y_003:17 8.92072258
18 a221oi_2_Y_003:17 a221oi_2_Y_003:18 8.92072258
19 a221oi_2_Y_003:18 a221oi_2_Y_003:19 8.92072258
20 a221oi_2_Y_003:19 a221oi_2_Y_003:20 8.92072258
21 a221oi_2_Y_003:20 a221oi_2_Y_003:21 8.92072258
22 a221oi_2_Y_003:21 a221oi_2_Y_003:22 8.92072258
23 a221oi_2_Y_003:22 a221oi_2_Y_003:23 8.92072258
24 a221oi_2_Y_003:23 a221oi_2_Y_003:24 8.92072258
25 a221oi_2_Y_003:24 a221oi_2_Y_003:25 8.92072258
26 a221oi_2_Y_003:25 a221oi_2_Y_003:26 8.92072258
27 a221oi_2_Y_003:26 a221oi_2_Y_003:27 8.92072258
28 a221oi_2_Y_003:27 a221oi_2_Y_003:28 8.92072258
29 a221oi_2_Y_003:28 a221oi_2_Y_003:29 8.92072258
30 a221oi_2_Y_003:29 a221oi_2_Y_003:30 8.92072258
31 a221oi_2_Y_003:30 a221oi_2_Y_003:31 8.92072258
32 a221oi_2_Y_003:31 a221oi_2_Y_003:32 8.92072258
33 a221oi_2_Y_003:32 a221oi_2_Y_003:33 8.92072258
34 a221oi_2_Y_003:33 a221oi_2_Y_003:34 8.92072258
35 a221oi_2_Y_003:34 a221oi_2_Y_003:35 8.92072258
36 a221oi_2_Y_003:35 a221oi_2_Y_003:36 8.92072258
37 a221oi_2_Y_003:36 a221oi_2_Y_003:37 8.92072258
38 a221oi_2_Y_003:37 a221oi_2_Y_003:38 8.92072258
39 a221oi_2_Y_003:38 a221oi_2_Y_003:39 8.92072258
40 a221oi_2_Y_003:39 a221oi_2_Y_003:40 8.92072258
41 a221oi_2_Y_003:40 a221oi_2_Y_003:41 8.92072258
42 a221oi_2_Y_003:41 a221oi_2_Y_003:42 8.92072258
43 a221oi_2_Y_003:42 a221oi_2_Y_003:43 8.92072258
44 a221oi_2_Y_003:43 a221oi_2_Y_003:44 8.92072258
45 a221oi_2_Y_003:44 a221oi_2_Y_003:45 8.92072258
46 a221oi_2_Y_003:45 a221oi_2_Y_003:46 8.92072258
47 a221oi_2_Y_003:46 a221oi_2_Y_003:47 8.92072258
48 a221oi_2_Y_003:47 a221oi_2_Y_003:48 8.92072258
49 a221oi_2_Y_003:48 a221oi_2_Y_003:49 8.92072258
50 a221oi_2_Y_003:49 a221oi_2_Y_003:50 8.92072258
51 a221oi_2_Y_003:50 a221oi_2_Y_003:51 8.92072258
52 a221oi_2_Y_003:51 a221oi_2_Y_003:52 8.92072258
53 a221oi_2_Y_003:52 a221oi_2_Y_003:53 8.92072258
54 a221oi_2_Y_003:53 a221oi_2_Y_003:54 8.92072258
55 a221oi_2_Y_003:54 a221oi_2_Y_003:55 8.92072258
56 a221oi_2_Y_003:55 a221oi_2_Y_003:56 8.92072258
57 a221oi_2_Y_003:56 a221oi_2_Y_003:57 8.92072258
58 a221oi_2_Y_003:57 a221oi_2_Y_003:58 8.92072258
59 a221oi_2_Y_003:58 a221oi_2_Y_003:59 8.92072258
60 a221oi_2_Y_003:59 a221oi_2_Y_003:60 8.92072258
61 a221oi_2_Y_003:60 a221oi_2_Y_003:61 8.92072258
62 a221oi_2_Y_003:61 a221oi_2_Y_003:62 8.92072258
63 a221oi_2_Y_003:62 a221oi_2_Y_003:63 8.92072258
64 a221oi_2_Y_003:63 a221oi_2_Y_003:64 8.92072258
65 a221oi_2_Y_003:64 a221oi_2_Y_003:65 8.92072258
66 a221oi_2_Y_003:65 a221oi_2_Y_003:66 8.92072258
67 a221oi_2_Y_003:66 a221oi_2_Y_003:67 8.92072258
68 a221oi_2_Y_003:67 a221oi_2_Y_003:68 8.92072258
69 a221oi_2_Y_003:68 a221oi_2_Y_003:69 8.92072258
70 a221oi_2_Y_003:69 a221oi_2_Y_003:70 8.92072258
71 a221oi_2_Y_003:70 a221oi_2_Y_003:71 8.92072258
72 a221oi_2_Y_003:71 a221oi_2_Y_003:72 8.92072258
73 a221oi_2_Y_003:72 a221oi_2_Y_003:73 8.92072258
74 a221oi_2_Y_003:73 a221oi_2_Y_003:74 8.92072258
75 a221oi_2_Y_003:74 a221oi_2_Y_003:75 8.92072258
76 a221oi_2_Y_003:75 a221oi_2_Y_003:76 8.92072258
77 a221oi_2_Y_003:76 a221oi_2_Y_003:77 8.92072258
78 a221oi_2_Y_003:77 a221oi_2_Y_003:78 8.92072258
79 a221oi_2_Y_003:78 a221oi_2_Y_003:79 8.92072258
80 a221oi_2_Y_003:79 a221oi_2_Y_003:80 8.92072258
81 a221oi_2_Y_003:80 a221oi_2_Y_003:81 8.92072258
82 a221oi_2_Y_003:81 a221oi_2_Y_003:82 8.92072258
83 a221oi_2_Y_003:82 a221oi_2_Y_003:83 8.92072258
84 a221oi_2_Y_003:83 u1:B 0
*END
