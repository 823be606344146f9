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

*D_NET inv_1_Y_031 76.3177174
*CONN
*I u0:Y O *D sky130_fd_sc_hd__inv_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 inv_1_Y_031:1 0.433623394
2 inv_1_Y_031:2 0.867246788
3 inv_1_Y_031:3 0.867246788
4 inv_1_Y_031:4 0.867246788
5 inv_1_Y_031:5 0.867246788
6 inv_1_Y_031:6 0.867246788
7 inv_1_Y_031:7 0.867246788
8 inv_1_Y_031:8 0.867246788
9 inv_1_Y_031:9 0.867246788
10 inv_1_Y_031:10 0.867246788
11 inv_1_Y_031:11 0.867246788
12 inv_1_Y_031:12 0.867246788
13 inv_1_Y_031:13 0.867246788
14 inv_1_Y_031:14 0.867246788
15 inv_1_Y_031:15 0.867246788
16 inv_1_Y_031:16 0.867246788
17 inv_1_Y_031:17 0.867246788
18 inv_1_Y_031:18 0.867246788
19 inv_1_Y_031:19 0.867246788
20 inv_1_Y_031:20 0.867246788
21 inv_1_Y_031:21 0.867246788
22 inv_1_Y_031:22 0.867246788
23 inv_1_Y_031:23 0.867246788
24 inv_1_Y_031:24 0.867246788
25 inv_1_Y_031:25 0.867246788
26 inv_1_Y_031:26 0.867246788
27 inv_1_Y_031:27 0.867246788
28 inv_1_Y_031:28 0.867246788
29 inv_1_Y_031:29 0.867246788
30 inv_1_Y_031:30 0.867246788
31 inv_1_Y_031:31 0.867246788
32 inv_1_Y_031:32 0.867246788
33 inv_1_Y_031:33 0.867246788
34 inv_1_Y_031:34 0.867246788
35 inv_1_Y_031:35 0.867246788
36 inv_1_Y_031:36 0.867246788
37 inv_1_Y_031:37 0.867246788
38 inv_1_Y_031:38 0.867246788
39 inv_1_Y_031:39 0.867246788
40 inv_1_Y_031:40 0.867246788
41 inv_1_Y_031:41 0.867246788
42 inv_1_Y_031:42 0.867246788
43 inv_1_Y_031:43 0.867246788
44 inv_1_Y_031:44 0.867246788
45 inv_1_Y_031:45 0.867246788
46 inv_1_Y_031:46 0.867246788
47 inv_1_Y_031:47 0.867246788
48 inv_1_Y_031:48 0.867246788
49 inv_1_Y_031:49 0.867246788
50 inv_1_Y_031:50 0.867246788
51 inv_1_Y_031:51 0.867246788
52 inv_1_Y_031:52 0.867246788
53 inv_1_Y_031:53 0.867246788
54 inv_1_Y_031:54 0.867246788
55 inv_1_Y_031:55 0.867246788
56 inv_1_Y_031:56 0.867246788
57 inv_1_Y_031:57 0.867246788
58 inv_1_Y_031:58 0.867246788
59 inv_1_Y_031:59 0.867246788
60 inv_1_Y_031:60 0.867246788
61 inv_1_Y_031:61 0.867246788
62 inv_1_Y_031:62 0.867246788
63 inv_1_Y_031:63 0.867246788
64 inv_1_Y_031:64 0.867246788
65 inv_1_Y_031:65 0.867246788
66 inv_1_Y_031:66 0.867246788
67 inv_1_Y_031:67 0.867246788
68 inv_1_Y_031:68 0.867246788
69 inv_1_Y_031:69 0.867246788
70 inv_1_Y_031:70 0.867246788
71 inv_1_Y_031:71 0.867246788
72 inv_1_Y_031:72 0.867246788
73 inv_1_Y_031:73 0.867246788
74 inv_1_Y_031:74 0.867246788
75 inv_1_Y_031:75 0.867246788
76 inv_1_Y_031:76 0.867246788
77 inv_1_Y_031:77 0.867246788
78 inv_1_Y_031:78 0.867246788
79 inv_1_Y_031:79 0.867246788
80 inv_1_Y_031:80 0.867246788
81 inv_1_Y_031:81 0.867246788
82 inv_1_Y_031:82 0.867246788
83 inv_1_Y_031:83 0.867246788
84 inv_1_Y_031:84 0.867246788
85 inv_1_Y_031:85 0.867246788
86 inv_1_Y_031:86 0.867246788
87 inv_1_Y_031:87 0.867246788
88 inv_1_Y_031:88 0.867246788
89 inv_1_Y_031:89 0.433623394
*RES
1 u0:Y inv_1_Y_031:1 0
2 inv_1_Y_031:1 inv_1_Y_031:2 744.722848
3 inv_1_Y_031:2 inv_1_Y_031:3 744.722848
4 inv_1_Y_031:3 inv_1_Y_031:4 744.722848
5 inv_1_Y_031:4 inv_1_Y_031:5 744.722848
6 inv_1_Y_031:5 inv_1_Y_031:6 744.722848
7 inv_1_Y_031:6 inv_1_Y_031:7 744.722848
8 inv_1_Y_031:7 inv_1_Y_031:8 744.722848
9 inv_1_Y_031:8 inv_1_Y_031:9 744.722848
10 inv_1_Y_031:9 inv_1_Y_031:10 744.722848
11 inv_1_Y_031:10 inv_1_Y_031:11 744.722848
12 inv_1_Y_031:11 inv_1_Y_031:12 744.722848
13 inv_1_Y_031:12 inv_1_Y_031:13 744.722848
14 inv_1_Y_031:13 inv_1_Y_031:14 744.722848
15 inv_1_Y_031:14 inv_1_Y_031:15 744.722848
16 inv_1_Y_031:15 inv_1_Y_031:16 744.722848
17 inv_1_Y_031:16 inv_1_Y_031:17 744.722848
18 inv_1_Y_031:17 inv_1_Y_031:18 744.722848
19 inv_1_Y_031:18 inv_1_Y_031:19 744.722848
20 inv_1_Y_031:19 inv_1_Y_031:20 744.722848
21 inv_1_Y_031:20 inv_1_Y_031:21 744.722848
22 inv_1_Y_031:21 inv_1_Y_031:22 744.722848
23 inv_1_Y_031:22 inv_1_Y_031:23 744.722848
24 inv_1_Y_031:23 inv_1_Y_031:24 744.722848
25 inv_1_Y_031:24 inv_1_Y_031:25 744.722848
26 inv_1_Y_031:25 inv_1_Y_031:26 744.722848
27 inv_1_Y_031:26 inv_1_Y_031:27 744.722848
28 inv_1_Y_031:27 inv_1_Y_031:28 744.722848
29 inv_1_Y_031:28 inv_1_Y_031:29 744.722848
30 inv_1_Y_031:29 inv_1_Y_031:30 744.722848
31 inv_1_Y_031:30 inv_1_Y_031:31 744.722848
32 inv_1_Y_031:31 inv_1_Y_031:32 744.722848
33 inv_1_Y_031:32 inv_1_Y_031:33 744.722848
34 inv_1_Y_031:33 inv_1_Y_031:34 744.722848
35 inv_1_Y_031:34 inv_1_Y_031:35 744.722848
36 inv_1_Y_031:35 inv_1_Y_031:36 744.722848
37 inv_1_Y_031:36 inv_1_Y_031:37 744.722848
38 inv_1_Y_031:37 inv_1_Y_031:38 744.722848
39 inv_1_Y_031:38 inv_1_Y_031:39 744.722848
40 inv_1_Y_031:39 inv_1_Y_031:40 744.722848
41 inv_1_Y_031:40 inv_1_Y_031:41 744.722848
42 inv_1_Y_031:41 inv_1_Y_031:42 744.722848
43 inv_1_Y_031:42 inv_1_Y_031:43 744.722848
44 inv_1_Y_031:43 inv_1_Y_031:44 744.722848
45 inv_1_Y_031:44 inv_1_Y_031:45 744.722848
46 inv_1_Y_031:45 inv_1_Y_031:46 744.722848
47 inv_1_Y_031:46 inv_1_Y_031:47 744.722848
48 inv_1_Y_031:47 inv_1_Y_031:48 744.722848
49 inv_1_Y_031:48 inv_1_Y_031:49 744.722848
50 inv_1_Y_031:49 inv_1_Y_031:50 744.722848
51 inv_1_Y_031:50 inv_1_Y_031:51 744.722848
52 inv_1_Y_031:51 inv_1_Y_031:52 744.722848
53 inv_1_Y_031:52 inv_1_Y_031:53 744.722848
54 inv_1_Y_031:53 inv_1_Y_031:54 744.722848
55 inv_1_Y_031:54 inv_1_Y_031:55 744.722848
56 inv_1_Y_031:55 inv_1_Y_031:56 744.722848
57 inv_1_Y_031:56 inv_1_Y_031:57 744.722848
58 inv_1_Y_031:57 inv_1_Y_031:58 744.722848
59 inv_1_Y_031:58 inv_1_Y_031:59 744.722848
60 inv_1_Y_031:59 inv_1_Y_031:60 744.722848
61 inv_1_Y_031:60 inv_1_Y_031:61 744.722848
62 inv_1_Y_031:61 inv_1_Y_031:62 744.722848
63 inv_1_Y_031:62 inv_1_Y_031:63 744.722848
64 inv_1_Y_031:63 inv_1_Y_031:64 744.722848
65 inv_1_Y_031:64 inv_1_Y_031:65 744.722848
66 inv_1_Y_031:65 inv_1_Y_031:66 744.722848
67 inv_1_Y_031:66 inv_1_Y_031:67 744.722848
68 inv_1_Y_031:67 inv_1_Y_031:68 744.722848
69 inv_1_Y_031:68 inv_1_Y_031:69 744.722848
70 inv_1_Y_031:69 inv_1_Y_031:70 744.722848
71 inv_1_Y_031:70 inv_1_Y_031:71 744.722848
72 inv_1_Y_031:71 inv_1_Y_031:72 744.722848
73 inv_1_Y_031:72 inv_1_Y_031:73 744.722848
74 inv_1_Y_031:73 inv_1_Y_031:74 744.722848
75 inv_1_Y_031:74 inv_1_Y_031:75 744.722848
76 inv_1_Y_031:75 inv_1_Y_031:76 744.722848
77 inv_1_Y_031:76 inv_1_Y_031:77 744.722848
78 inv_1_Y_031:77 inv_1_Y_031:78 744.722848
79 inv_1_Y_031:78 inv_1_Y_031:79 744.722848
80 inv_1_Y_031:79 inv_1_Y_031:80 744.722848
81 inv_1_Y_031:80 inv_1_Y_031:81 744.722848
82 inv_1_Y_031:81 inv_1_Y_031:82 744.722848
83 inv_1_Y_031:82 inv_1_Y_031:83 744.722848
84 inv_1_Y_031:83 inv_1_Y_031:84 744.722848
85 inv_1_Y_031:84 inv_1_Y_031:85 744.722848
86 inv_1_Y_031:85 inv_1_Y_031:86 744.722848
87 inv_1_Y_031:86 inv_1_Y_031:87 744.722848
88 inv_1_Y_031:87 inv_1_Y_031:88 744.722848
89 inv_1_Y_031:88 inv_1_Y_031:89 744.722848
90 inv_1_Y_031:89 u1:A 0
*END
