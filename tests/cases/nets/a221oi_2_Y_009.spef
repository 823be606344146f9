// Written by abceff nets -seed 1
// Case net a221oi_2_Y_009: a221oi_2 Y driving a htree of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "a221oi_2_Y_009"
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

*D_NET a221oi_2_Y_009 76.2995397
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 a221oi_2_Y_009:1 0.433520112
2 a221oi_2_Y_009:2 0.867040224
3 a221oi_2_Y_009:3 0.867040224
4 a221oi_2_Y_009:4 0.867040224
5 a221oi_2_Y_009:5 0.867040224
6 a221oi_2_Y_009:6 0.867040224
7 a221oi_2_Y_009:7 0.867040224
8 a221oi_2_Y_009:8 0.867040224
9 a221oi_2_Y_009:9 0.867040224
10 a221oi_2_Y_009:10 0.867040224
11 a221oi_2_Y_009:11 0.867040224
12 a221oi_2_Y_009:12 0.867040224
13 a221oi_2_Y_009:13 0.867040224
14 a221oi_2_Y_009:14 0.867040224
15 a221oi_2_Y_009:15 0.867040224
16 a221oi_2_Y_009:16 0.867040224
17 a221oi_2_Y_009:17 0.867040224
18 a221oi_2_Y_009:18 0.867040224
19 a221oi_2_Y_009:19 0.867040224
20 a221oi_2_Y_009:20 0.867040224
21 a221oi_2_Y_009:21 0.867040224
22 a221oi_2_Y_009:22 0.867040224
23 a221oi_2_Y_009:23 0.867040224
24 a221oi_2_Y_009:24 0.867040224
25 a221oi_2_Y_009:25 0.867040224
26 a221oi_2_Y_009:26 0.867040224
27 a221oi_2_Y_009:27 0.867040224
28 a221oi_2_Y_009:28 0.867040224
29 a221oi_2_Y_009:29 0.867040224
30 a221oi_2_Y_009:30 0.867040224
31 a221oi_2_Y_009:31 0.867040224
32 a221oi_2_Y_009:32 0.867040224
33 a221oi_2_Y_009:33 0.867040224
34 a221oi_2_Y_009:34 0.867040224
35 a221oi_2_Y_009:35 0.867040224
36 a221oi_2_Y_009:36 0.867040224
37 a221oi_2_Y_009:37 0.867040224
38 a221oi_2_Y_009:38 0.867040224
39 a221oi_2_Y_009:39 0.867040224
40 a221oi_2_Y_009:40 0.867040224
41 a221oi_2_Y_009:41 0.867040224
42 a221oi_2_Y_009:42 0.867040224
43 a221oi_2_Y_009:43 0.867040224
44 a221oi_2_Y_009:44 0.867040224
45 a221oi_2_Y_009:45 0.867040224
46 a221oi_2_Y_009:46 0.867040224
47 a221oi_2_Y_009:47 0.867040224
48 a221oi_2_Y_009:48 0.867040224
49 a221oi_2_Y_009:49 0.867040224
50 a221oi_2_Y_009:50 0.867040224
51 a221oi_2_Y_009:51 0.867040224
52 a221oi_2_Y_009:52 0.867040224
53 a221oi_2_Y_009:53 0.867040224
54 a221oi_2_Y_009:54 0.867040224
55 a221oi_2_Y_009:55 0.867040224
56 a221oi_2_Y_009:56 0.867040224
57 a221oi_2_Y_009:57 0.867040224
58 a221oi_2_Y_009:58 0.867040224
59 a221oi_2_Y_009:59 0.867040224
60 a221oi_2_Y_009:60 0.867040224
61 a221oi_2_Y_009:61 0.867040224
62 a221oi_2_Y_009:62 0.867040224
63 a221oi_2_Y_009:63 0.867040224
64 a221oi_2_Y_009:64 0.867040224
65 a221oi_2_Y_009:65 0.867040224
66 a221oi_2_Y_009:66 0.867040224
67 a221oi_2_Y_009:67 0.867040224
68 a221oi_2_Y_009:68 0.867040224
69 a221oi_2_Y_009:69 0.867040224
70 a221oi_2_Y_009:70 0.867040224
71 a221oi_2_Y_009:71 0.867040224
72 a221oi_2_Y_009:72 0.867040224
73 a221oi_2_Y_009:73 0.867040224
74 a221oi_2_Y_009:74 0.867040224
75 a221oi_2_Y_009:75 0.867040224
76 a221oi_2_Y_009:76 0.867040224
77 a221oi_2_Y_009:77 0.867040224
78 a221oi_2_Y_009:78 0.867040224
79 a221oi_2_Y_009:79 0.867040224
80 a221oi_2_Y_009:80 0.867040224
81 a221oi_2_Y_009:81 0.867040224
82 a221oi_2_Y_009:82 0.867040224
83 a221oi_2_Y_009:83 0.867040224
84 a221oi_2_Y_009:84 0.867040224
85 a221oi_2_Y_009:85 0.867040224
86 a221oi_2_Y_009:86 0.867040224
87 a221oi_2_Y_009:87 0.867040224
88 a221oi_2_Y_009:88 0.867040224
89 a221oi_2_Y_009:89 0.433520112
*RES
1 u0:Y a221oi_2_Y_009:1 0
2 a221oi_2_Y_009:1 a221oi_2_Y_009:2 744.545467
3 a221oi_2_Y_009:2 a221oi_2_Y_009:3 744.545467
4 a221oi_2_Y_009:3 a221oi_2_Y_009:4 744.545467
5 a221oi_2_Y_009:4 a221oi_2_Y_009:5 744.545467
6 a221oi_2_Y_009:5 a221oi_2_Y_009:6 744.545467
7 a221oi_2_Y_009:6 a221oi_2_Y_009:7 744.545467
8 a221oi_2_Y_009:7 a221oi_2_Y_009:8 744.545467
9 a221oi_2_Y_009:8 a221oi_2_Y_009:9 744.545467
10 a221oi_2_Y_009:9 a221oi_2_Y_009:10 744.545467
11 a221oi_2_Y_009:10 a221oi_2_Y_009:11 744.545467
12 a221oi_2_Y_009:11 a221oi_2_Y_009:12 744.545467
13 a221oi_2_Y_009:12 a221oi_2_Y_009:13 744.545467
14 a221oi_2_Y_009:13 a221oi_2_Y_009:14 744.545467
15 a221oi_2_Y_009:14 a221oi_2_Y_009:15 744.545467
16 a221oi_2_Y_009:15 a221oi_2_Y_009:16 744.545467
17 a221oi_2_Y_009:16 a221oi_2_Y_009:17 744.545467
18 a221oi_2_Y_009:17 a221oi_2_Y_009:18 744.545467
19 a221oi_2_Y_009:18 a221oi_2_Y_009:19 744.545467
20 a221oi_2_Y_009:19 a221oi_2_Y_009:20 744.545467
21 a221oi_2_Y_009:20 a221oi_2_Y_009:21 744.545467
22 a221oi_2_Y_009:21 a221oi_2_Y_009:22 744.545467
23 a221oi_2_Y_009:22 a221oi_2_Y_009:23 744.545467
24 a221oi_2_Y_009:23 a221oi_2_Y_009:24 744.545467
25 a221oi_2_Y_009:24 a221oi_2_Y_009:25 744.545467
26 a221oi_2_Y_009:25 a221oi_2_Y_009:26 744.545467
27 a221oi_2_Y_009:26 a221oi_2_Y_009:27 744.545467
28 a221oi_2_Y_009:27 a221oi_2_Y_009:28 744.545467
29 a221oi_2_Y_009:28 a221oi_2_Y_009:29 744.545467
30 a221oi_2_Y_009:29 a221oi_2_Y_009:30 744.545467
31 a221oi_2_Y_009:30 a221oi_2_Y_009:31 744.545467
32 a221oi_2_Y_009:31 a221oi_2_Y_009:32 744.545467
33 a221oi_2_Y_009:32 a221oi_2_Y_009:33 744.545467
34 a221oi_2_Y_009:33 a221oi_2_Y_009:34 744.545467
35 a221oi_2_Y_009:34 a221oi_2_Y_009:35 744.545467
36 a221oi_2_Y_009:35 a221oi_2_Y_009:36 744.545467
37 a221oi_2_Y_009:36 a221oi_2_Y_009:37 744.545467
38 a221oi_2_Y_009:37 a221oi_2_Y_009:38 744.545467
39 a221oi_2_Y_009:38 a221oi_2_Y_009:39 744.545467
40 a221oi_2_Y_009:39 a221oi_2_Y_009:40 744.545467
41 a221oi_2_Y_009:40 a221oi_2_Y_009:41 744.545467
42 a221oi_2_Y_009:41 a221oi_2_Y_009:42 744.545467
43 a221oi_2_Y_009:42 a221oi_2_Y_009:43 744.545467
44 a221oi_2_Y_009:43 a221oi_2_Y_009:44 744.545467
45 a221oi_2_Y_009:44 a221oi_2_Y_009:45 744.545467
46 a221oi_2_Y_009:45 a221oi_2_Y_009:46 744.545467
47 a221oi_2_Y_009:46 a221oi_2_Y_009:47 744.545467
48 a221oi_2_Y_009:47 a221oi_2_Y_009:48 744.545467
49 a221oi_2_Y_009:48 a221oi_2_Y_009:49 744.545467
50 a221oi_2_Y_009:49 a221oi_2_Y_009:50 744.545467
51 a221oi_2_Y_009:50 a221oi_2_Y_009:51 744.545467
52 a221oi_2_Y_009:51 a221oi_2_Y_009:52 744.545467
53 a221oi_2_Y_009:52 a221oi_2_Y_009:53 744.545467
54 a221oi_2_Y_009:53 a221oi_2_Y_009:54 744.545467
55 a221oi_2_Y_009:54 a221oi_2_Y_009:55 744.545467
56 a221oi_2_Y_009:55 a221oi_2_Y_009:56 744.545467
57 a221oi_2_Y_009:56 a221oi_2_Y_009:57 744.545467
58 a221oi_2_Y_009:57 a221oi_2_Y_009:58 744.545467
59 a221oi_2_Y_009:58 a221oi_2_Y_009:59 744.545467
60 a221oi_2_Y_009:59 a221oi_2_Y_009:60 744.545467
61 a221oi_2_Y_009:60 a221oi_2_Y_009:61 744.545467
62 a221oi_2_Y_009:61 a221oi_2_Y_009:62 744.545467
63 a221oi_2_Y_009:62 a221oi_2_Y_009:63 744.545467
64 a221oi_2_Y_009:63 a221oi_2_Y_009:64 744.545467
65 a221oi_2_Y_009:64 a221oi_2_Y_009:65 744.545467
66 a221oi_2_Y_009:65 a221oi_2_Y_009:66 744.545467
67 a221oi_2_Y_009:66 a221oi_2_Y_009:67 744.545467
68 a221oi_2_Y_009:67 a221oi_2_Y_009:68 744.545467
69 a221oi_2_Y_009:68 a221oi_2_Y_009:69 744.545467
70 a221oi_2_Y_009:69 a221oi_2_Y_009:70 744.545467
71 a221oi_2_Y_009:70 a221oi_2_Y_009:71 744.545467
72 a221oi_2_Y_009:71 a221oi_2_Y_009:72 744.545467
73 a221oi_2_Y_009:72 a221oi_2_Y_009:73 744.545467
74 a221oi_2_Y_009:73 a221oi_2_Y_009:74 744.545467
75 a221oi_2_Y_009:74 a221oi_2_Y_009:75 744.545467
76 a221oi_2_Y_009:75 a221oi_2_Y_009:76 744.545467
77 a221oi_2_Y_009:76 a221oi_2_Y_009:77 744.545467
78 a221oi_2_Y_009:77 a221oi_2_Y_009:78 744.545467
79 a221oi_2_Y_009:78 a221oi_2_Y_009:79 744.545467
80 a221oi_2_Y_009:79 a221oi_2_Y_009:80 744.545467
81 a221oi_2_Y_009:80 a221oi_2_Y_009:81 744.545467
82 a221oi_2_Y_009:81 a221oi_2_Y_009:82 744.545467
83 a221oi_2_Y_009:82 a221oi_2_Y_009:83 744.545467
84 a221oi_2_Y_009:83 a221oi_2_Y_009:84 744.545467
85 a221oi_2_Y_009:84 a221oi_2_Y_009:85 744.545467
86 a221oi_2_Y_009:85 a221oi_2_Y_009:86 744.545467
87 a221oi_2_Y_009:86 a221oi_2_Y_009:87 744.545467
88 a221oi_2_Y_009:87 a221oi_2_Y_009:88 744.545467
89 a221oi_2_Y_009:88 a221oi_2_Y_009:89 744.545467
90 a221oi_2_Y_009:89 u1:B 0
*END
