// Written by abceff nets -seed 1
// Case net inv_1_Y_031: inv_1 Y driving a chain of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "inv_1_Y_031"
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

*D_NET inv_1_Y_031 76.3198639
*CONN
*I u0:Y O *D sky130_fd_sc_hd__inv_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 inv_1_Y_031:1 0.433635591
2 inv_1_Y_031:2 0.867271181
3 inv_1_Y_031:3 0.867271181
4 inv_1_Y_031:4 0.867271181
5 inv_1_Y_031:5 0.867271181
6 inv_1_Y_031:6 0.867271181
7 inv_1_Y_031:7 0.867271181
8 inv_1_Y_031:8 0.867271181
9 inv_1_Y_031:9 0.867271181
10 inv_1_Y_031:10 0.867271181
11 inv_1_Y_031:11 0.867271181
12 inv_1_Y_031:12 0.867271181
13 inv_1_Y_031:13 0.867271181
14 inv_1_Y_031:14 0.867271181
15 inv_1_Y_031:15 0.867271181
16 inv_1_Y_031:16 0.867271181
17 inv_1_Y_031:17 0.867271181
18 inv_1_Y_031:18 0.867271181
19 inv_1_Y_031:19 0.867271181
20 inv_1_Y_031:20 0.867271181
21 inv_1_Y_031:21 0.867271181
22 inv_1_Y_031:22 0.867271181
23 inv_1_Y_031:23 0.867271181
24 inv_1_Y_031:24 0.867271181
25 inv_1_Y_031:25 0.867271181
26 inv_1_Y_031:26 0.867271181
27 inv_1_Y_031:27 0.867271181
28 inv_1_Y_031:28 0.867271181
29 inv_1_Y_031:29 0.867271181
30 inv_1_Y_031:30 0.867271181
31 inv_1_Y_031:31 0.867271181
32 inv_1_Y_031:32 0.867271181
33 inv_1_Y_031:33 0.867271181
34 inv_1_Y_031:34 0.867271181
35 inv_1_Y_031:35 0.867271181
36 inv_1_Y_031:36 0.867271181
37 inv_1_Y_031:37 0.867271181
38 inv_1_Y_031:38 0.867271181
39 inv_1_Y_031:39 0.867271181
40 inv_1_Y_031:40 0.867271181
41 inv_1_Y_031:41 0.867271181
42 inv_1_Y_031:42 0.867271181
43 inv_1_Y_031:43 0.867271181
44 inv_1_Y_031:44 0.867271181
45 inv_1_Y_031:45 0.867271181
46 inv_1_Y_031:46 0.867271181
47 inv_1_Y_031:47 0.867271181
48 inv_1_Y_031:48 0.867271181
49 inv_1_Y_031:49 0.867271181
50 inv_1_Y_031:50 0.867271181
51 inv_1_Y_031:51 0.867271181
52 inv_1_Y_031:52 0.867271181
53 inv_1_Y_031:53 0.867271181
54 inv_1_Y_031:54 0.867271181
55 inv_1_Y_031:55 0.867271181
56 inv_1_Y_031:56 0.867271181
57 inv_1_Y_031:57 0.867271181
58 inv_1_Y_031:58 0.867271181
59 inv_1_Y_031:59 0.867271181
60 inv_1_Y_031:60 0.867271181
61 inv_1_Y_031:61 0.867271181
62 inv_1_Y_031:62 0.867271181
63 inv_1_Y_031:63 0.867271181
64 inv_1_Y_031:64 0.867271181
65 inv_1_Y_031:65 0.867271181
66 inv_1_Y_031:66 0.867271181
67 inv_1_Y_031:67 0.867271181
68 inv_1_Y_031:68 0.867271181
69 inv_1_Y_031:69 0.867271181
70 inv_1_Y_031:70 0.867271181
71 inv_1_Y_031:71 0.867271181
72 inv_1_Y_031:72 0.867271181
73 inv_1_Y_031:73 0.867271181
74 inv_1_Y_031:74 0.867271181
75 inv_1_Y_031:75 0.867271181
76 inv_1_Y_031:76 0.867271181
77 inv_1_Y_031:77 0.867271181
78 inv_1_Y_031:78 0.867271181
79 inv_1_Y_031:79 0.867271181
80 inv_1_Y_031:80 0.867271181
81 inv_1_Y_031:81 0.867271181
82 inv_1_Y_031:82 0.867271181
83 inv_1_Y_031:83 0.867271181
84 inv_1_Y_031:84 0.867271181
85 inv_1_Y_031:85 0.867271181
86 inv_1_Y_031:86 0.867271181
87 inv_1_Y_031:87 0.867271181
88 inv_1_Y_031:88 0.867271181
89 inv_1_Y_031:89 0.433635591
*RES
1 u0:Y inv_1_Y_031:1 0
2 inv_1_Y_031:1 inv_1_Y_031:2 744.743794
3 inv_1_Y_031:2 inv_1_Y_031:3 744.743794
4 inv_1_Y_031:3 inv_1_Y_031:4 744.743794
5 inv_1_Y_031:4 inv_1_Y_031:5 744.743794
6 inv_1_Y_031:5 inv_1_Y_031:6 744.743794
7 inv_1_Y_031:6 inv_1_Y_031:7 744.743794
8 inv_1_Y_031:7 inv_1_Y_031:8 744.743794
9 inv_1_Y_031:8 inv_1_Y_031:9 744.743794
10 inv_1_Y_031:9 inv_1_Y_031:10 744.743794
11 inv_1_Y_031:10 inv_1_Y_031:11 744.743794
12 inv_1_Y_031:11 inv_1_Y_031:12 744.743794
13 inv_1_Y_031:12 inv_1_Y_031:13 744.743794
14 inv_1_Y_031:13 inv_1_Y_031:14 744.743794
15 inv_1_Y_031:14 inv_1_Y_031:15 744.743794
16 inv_1_Y_031:15 inv_1_Y_031:16 744.743794
17 inv_1_Y_031:16 inv_1_Y_031:17 744.743794
18 inv_1_Y_031:17 inv_1_Y_031:18 744.743794
19 inv_1_Y_031:18 inv_1_Y_031:19 744.743794
20 inv_1_Y_031:19 inv_1_Y_031:20 744.743794
21 inv_1_Y_031:20 inv_1_Y_031:21 744.743794
22 inv_1_Y_031:21 inv_1_Y_031:22 744.743794
23 inv_1_Y_031:22 inv_1_Y_031:23 744.743794
24 inv_1_Y_031:23 inv_1_Y_031:24 744.743794
25 inv_1_Y_031:24 inv_1_Y_031:25 744.743794
26 inv_1_Y_031:25 inv_1_Y_031:26 744.743794
27 inv_1_Y_031:26 inv_1_Y_031:27 744.743794
28 inv_1_Y_031:27 inv_1_Y_031:28 744.743794
29 inv_1_Y_031:28 inv_1_Y_031:29 744.743794
30 inv_1_Y_031:29 inv_1_Y_031:30 744.743794
31 inv_1_Y_031:30 inv_1_Y_031:31 744.743794
32 inv_1_Y_031:31 inv_1_Y_031:32 744.743794
33 inv_1_Y_031:32 inv_1_Y_031:33 744.743794
34 inv_1_Y_031:33 inv_1_Y_031:34 744.743794
35 inv_1_Y_031:34 inv_1_Y_031:35 744.743794
36 inv_1_Y_031:35 inv_1_Y_031:36 744.743794
37 inv_1_Y_031:36 inv_1_Y_031:37 744.743794
38 inv_1_Y_031:37 inv_1_Y_031:38 744.743794
39 inv_1_Y_031:38 inv_1_Y_031:39 744.743794
40 inv_1_Y_031:39 inv_1_Y_031:40 744.743794
41 inv_1_Y_031:40 inv_1_Y_031:41 744.743794
42 inv_1_Y_031:41 inv_1_Y_031:42 744.743794
43 inv_1_Y_031:42 inv_1_Y_031:43 744.743794
44 inv_1_Y_031:43 inv_1_Y_031:44 744.743794
45 inv_1_Y_031:44 inv_1_Y_031:45 744.743794
46 inv_1_Y_031:45 inv_1_Y_031:46 744.743794
47 inv_1_Y_031:46 inv_1_Y_031:47 744.743794
48 inv_1_Y_031:47 inv_1_Y_031:48 744.743794
49 inv_1_Y_031:48 inv_1_Y_031:49 744.743794
50 inv_1_Y_031:49 inv_1_Y_031:50 744.743794
51 inv_1_Y_031:50 inv_1_Y_031:51 744.743794
52 inv_1_Y_031:51 inv_1_Y_031:52 744.743794
53 inv_1_Y_031:52 inv_1_Y_031:53 744.743794
54 inv_1_Y_031:53 inv_1_Y_031:54 744.743794
55 inv_1_Y_031:54 inv_1_Y_031:55 744.743794
56 inv_1_Y_031:55 inv_1_Y_031:56 744.743794
57 inv_1_Y_031:56 inv_1_Y_031:57 744.743794
58 inv_1_Y_031:57 inv_1_Y_031:58 744.743794
59 inv_1_Y_031:58 inv_1_Y_031:59 744.743794
60 inv_1_Y_031:59 inv_1_Y_031:60 744.743794
61 inv_1_Y_031:60 inv_1_Y_031:61 744.743794
62 inv_1_Y_031:61 inv_1_Y_031:62 744.743794
63 inv_1_Y_031:62 inv_1_Y_031:63 744.743794
64 inv_1_Y_031:63 inv_1_Y_031:64 744.743794
65 inv_1_Y_031:64 inv_1_Y_031:65 744.743794
66 inv_1_Y_031:65 inv_1_Y_031:66 744.743794
67 inv_1_Y_031:66 inv_1_Y_031:67 744.743794
68 inv_1_Y_031:67 inv_1_Y_031:68 744.743794
69 inv_1_Y_031:68 inv_1_Y_031:69 744.743794
70 inv_1_Y_031:69 inv_1_Y_031:70 744.743794
71 inv_1_Y_031:70 inv_1_Y_031:71 744.743794
72 inv_1_Y_031:71 inv_1_Y_031:72 744.743794
73 inv_1_Y_031:72 inv_1_Y_031:73 744.743794
74 inv_1_Y_031:73 inv_1_Y_031:74 744.743794
75 inv_1_Y_031:74 inv_1_Y_031:75 744.743794
76 inv_1_Y_031:75 inv_1_Y_031:76 744.743794
77 inv_1_Y_031:76 inv_1_Y_031:77 744.743794
78 inv_1_Y_031:77 inv_1_Y_031:78 744.743794
79 inv_1_Y_031:78 inv_1_Y_031:79 744.743794
80 inv_1_Y_031:79 inv_1_Y_031:80 744.743794
81 inv_1_Y_031:80 inv_1_Y_031:81 744.743794
82 inv_1_Y_031:81 inv_1_Y_031:82 744.743794
83 inv_1_Y_031:82 inv_1_Y_031:83 744.743794
84 inv_1_Y_031:83 inv_1_Y_031:84 744.743794
85 inv_1_Y_031:84 inv_1_Y_031:85 744.743794
86 inv_1_Y_031:85 inv_1_Y_031:86 744.743794
87 inv_1_Y_031:86 inv_1_Y_031:87 744.743794
88 inv_1_Y_031:87 inv_1_Y_031:88 744.743794
89 inv_1_Y_031:88 inv_1_Y_031:89 744.743794
90 inv_1_Y_031:89 u1:A 0
*END
