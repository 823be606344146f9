// Written by abceff nets -seed 1
// Case net a221oi_2_Y_015: a221oi_2 Y driving a star of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "a221oi_2_Y_015"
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

*D_NET a221oi_2_Y_015 77.9558319
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 a221oi_2_Y_015:1 0.437954112
2 a221oi_2_Y_015:2 0.875908224
3 a221oi_2_Y_015:3 0.875908224
4 a221oi_2_Y_015:4 0.875908224
5 a221oi_2_Y_015:5 0.875908224
6 a221oi_2_Y_015:6 0.875908224
7 a221oi_2_Y_015:7 0.875908224
8 a221oi_2_Y_015:8 0.875908224
9 a221oi_2_Y_015:9 0.875908224
10 a221oi_2_Y_015:10 0.875908224
11 a221oi_2_Y_015:11 0.875908224
12 a221oi_2_Y_015:12 0.875908224
13 a221oi_2_Y_015:13 0.875908224
14 a221oi_2_Y_015:14 0.875908224
15 a221oi_2_Y_015:15 0.875908224
16 a221oi_2_Y_015:16 0.875908224
17 a221oi_2_Y_015:17 0.875908224
18 a221oi_2_Y_015:18 0.875908224
19 a221oi_2_Y_015:19 0.875908224
20 a221oi_2_Y_015:20 0.875908224
21 a221oi_2_Y_015:21 0.875908224
22 a221oi_2_Y_015:22 0.875908224
23 a221oi_2_Y_015:23 0.875908224
24 a221oi_2_Y_015:24 0.875908224
25 a221oi_2_Y_015:25 0.875908224
26 a221oi_2_Y_015:26 0.875908224
27 a221oi_2_Y_015:27 0.875908224
28 a221oi_2_Y_015:28 0.875908224
29 a221oi_2_Y_015:29 0.875908224
30 a221oi_2_Y_015:30 0.875908224
31 a221oi_2_Y_015:31 0.875908224
32 a221oi_2_Y_015:32 0.875908224
33 a221oi_2_Y_015:33 0.875908224
34 a221oi_2_Y_015:34 0.875908224
35 a221oi_2_Y_015:35 0.875908224
36 a221oi_2_Y_015:36 0.875908224
37 a221oi_2_Y_015:37 0.875908224
38 a221oi_2_Y_015:38 0.875908224
39 a221oi_2_Y_015:39 0.875908224
40 a221oi_2_Y_015:40 0.875908224
41 a221oi_2_Y_015:41 0.875908224
42 a221oi_2_Y_015:42 0.875908224
43 a221oi_2_Y_015:43 0.875908224
44 a221oi_2_Y_015:44 0.875908224
45 a221oi_2_Y_015:45 0.875908224
46 a221oi_2_Y_015:46 0.875908224
47 a221oi_2_Y_015:47 0.875908224
48 a221oi_2_Y_015:48 0.875908224
49 a221oi_2_Y_015:49 0.875908224
50 a221oi_2_Y_015:50 0.875908224
51 a221oi_2_Y_015:51 0.875908224
52 a221oi_2_Y_015:52 0.875908224
53 a221oi_2_Y_015:53 0.875908224
54 a221oi_2_Y_015:54 0.875908224
55 a221oi_2_Y_015:55 0.875908224
56 a221oi_2_Y_015:56 0.875908224
57 a221oi_2_Y_015:57 0.875908224
58 a221oi_2_Y_015:58 0.875908224
59 a221oi_2_Y_015:59 0.875908224
60 a221oi_2_Y_015:60 0.875908224
61 a221oi_2_Y_015:61 0.875908224
62 a221oi_2_Y_015:62 0.875908224
63 a221oi_2_Y_015:63 0.875908224
64 a221oi_2_Y_015:64 0.875908224
65 a221oi_2_Y_015:65 0.875908224
66 a221oi_2_Y_015:66 0.875908224
67 a221oi_2_Y_015:67 0.875908224
68 a221oi_2_Y_015:68 0.875908224
69 a221oi_2_Y_015:69 0.875908224
70 a221oi_2_Y_015:70 0.875908224
71 a221oi_2_Y_015:71 0.875908224
72 a221oi_2_Y_015:72 0.875908224
73 a221oi_2_Y_015:73 0.875908224
74 a221oi_2_Y_015:74 0.875908224
75 a221oi_2_Y_015:75 0.875908224
76 a221oi_2_Y_015:76 0.875908224
77 a221oi_2_Y_015:77 0.875908224
78 a221oi_2_Y_015:78 0.875908224
79 a221oi_2_Y_015:79 0.875908224
80 a221oi_2_Y_015:80 0.875908224
81 a221oi_2_Y_015:81 0.875908224
82 a221oi_2_Y_015:82 0.875908224
83 a221oi_2_Y_015:83 0.875908224
84 a221oi_2_Y_015:84 0.875908224
85 a221oi_2_Y_015:85 0.875908224
86 a221oi_2_Y_015:86 0.875908224
87 a221oi_2_Y_015:87 0.875908224
88 a221oi_2_Y_015:88 0.875908224
89 a221oi_2_Y_015:89 0.875908224
90 a221oi_2_Y_015:90 0.437954112
*RES
1 u0:Y a221oi_2_Y_015:1 0
2 a221oi_2_Y_015:1 a221oi_2_Y_015:2 752.160603
3 a221oi_2_Y_015:2 a221oi_2_Y_015:3 752.160603
4 a221oi_2_Y_015:3 a221oi_2_Y_015:4 752.160603
5 a221oi_2_Y_015:4 a221oi_2_Y_015:5 752.160603
6 a221oi_2_Y_015:5 a221oi_2_Y_015:6 752.160603
7 a221oi_2_Y_015:6 a221oi_2_Y_015:7 752.160603
8 a221oi_2_Y_015:7 a221oi_2_Y_015:8 752.160603
9 a221oi_2_Y_015:8 a221oi_2_Y_015:9 752.160603
10 a221oi_2_Y_015:9 a221oi_2_Y_015:10 752.160603
11 a221oi_2_Y_015:10 a221oi_2_Y_015:11 752.160603
12 a221oi_2_Y_015:11 a221oi_2_Y_015:12 752.160603
13 a221oi_2_Y_015:12 a221oi_2_Y_015:13 752.160603
14 a221oi_2_Y_015:13 a221oi_2_Y_015:14 752.160603
15 a221oi_2_Y_015:14 a221oi_2_Y_015:15 752.160603
16 a221oi_2_Y_015:15 a221oi_2_Y_015:16 752.160603
17 a221oi_2_Y_015:16 a221oi_2_Y_015:17 752.160603
18 a221oi_2_Y_015:17 a221oi_2_Y_015:18 752.160603
19 a221oi_2_Y_015:18 a221oi_2_Y_015:19 752.160603
20 a221oi_2_Y_015:19 a221oi_2_Y_015:20 752.160603
21 a221oi_2_Y_015:20 a221oi_2_Y_015:21 752.160603
22 a221oi_2_Y_015:21 a221oi_2_Y_015:22 752.160603
23 a221oi_2_Y_015:22 a221oi_2_Y_015:23 752.160603
24 a221oi_2_Y_015:23 a221oi_2_Y_015:24 752.160603
25 a221oi_2_Y_015:24 a221oi_2_Y_015:25 752.160603
26 a221oi_2_Y_015:25 a221oi_2_Y_015:26 752.160603
27 a221oi_2_Y_015:26 a221oi_2_Y_015:27 752.160603
28 a221oi_2_Y_015:27 a221oi_2_Y_015:28 752.160603
29 a221oi_2_Y_015:28 a221oi_2_Y_015:29 752.160603
30 a221oi_2_Y_015:29 a221oi_2_Y_015:30 752.160603
31 a221oi_2_Y_015:30 a221oi_2_Y_015:31 752.160603
32 a221oi_2_Y_015:31 a221oi_2_Y_015:32 752.160603
33 a221oi_2_Y_015:32 a221oi_2_Y_015:33 752.160603
34 a221oi_2_Y_015:33 a221oi_2_Y_015:34 752.160603
35 a221oi_2_Y_015:34 a221oi_2_Y_015:35 752.160603
36 a221oi_2_Y_015:35 a221oi_2_Y_015:36 752.160603
37 a221oi_2_Y_015:36 a221oi_2_Y_015:37 752.160603
38 a221oi_2_Y_015:37 a221oi_2_Y_015:38 752.160603
39 a221oi_2_Y_015:38 a221oi_2_Y_015:39 752.160603
40 a221oi_2_Y_015:39 a221oi_2_Y_015:40 752.160603
41 a221oi_2_Y_015:40 a221oi_2_Y_015:41 752.160603
42 a221oi_2_Y_015:41 a221oi_2_Y_015:42 752.160603
43 a221oi_2_Y_015:42 a221oi_2_Y_015:43 752.160603
44 a221oi_2_Y_015:43 a221oi_2_Y_015:44 752.160603
45 a221oi_2_Y_015:44 a221oi_2_Y_015:45 752.160603
46 a221oi_2_Y_015:45 a221oi_2_Y_015:46 752.160603
47 a221oi_2_Y_015:46 a221oi_2_Y_015:47 752.160603
48 a221oi_2_Y_015:47 a221oi_2_Y_015:48 752.160603
49 a221oi_2_Y_015:48 a221oi_2_Y_015:49 752.160603
50 a221oi_2_Y_015:49 a221oi_2_Y_015:50 752.160603
51 a221oi_2_Y_015:50 a221oi_2_Y_015:51 752.160603
52 a221oi_2_Y_015:51 a221oi_2_Y_015:52 752.160603
53 a221oi_2_Y_015:52 a221oi_2_Y_015:53 752.160603
54 a221oi_2_Y_015:53 a221oi_2_Y_015:54 752.160603
55 a221oi_2_Y_015:54 a221oi_2_Y_015:55 752.160603
56 a221oi_2_Y_015:55 a221oi_2_Y_015:56 752.160603
57 a221oi_2_Y_015:56 a221oi_2_Y_015:57 752.160603
58 a221oi_2_Y_015:57 a221oi_2_Y_015:58 752.160603
59 a221oi_2_Y_015:58 a221oi_2_Y_015:59 752.160603
60 a221oi_2_Y_015:59 a221oi_2_Y_015:60 752.160603
61 a221oi_2_Y_015:60 a221oi_2_Y_015:61 752.160603
62 a221oi_2_Y_015:61 a221oi_2_Y_015:62 752.160603
63 a221oi_2_Y_015:62 a221oi_2_Y_015:63 752.160603
64 a221oi_2_Y_015:63 a221oi_2_Y_015:64 752.160603
65 a221oi_2_Y_015:64 a221oi_2_Y_015:65 752.160603
66 a221oi_2_Y_015:65 a221oi_2_Y_015:66 752.160603
67 a221oi_2_Y_015:66 a221oi_2_Y_015:67 752.160603
68 a221oi_2_Y_015:67 a221oi_2_Y_015:68 752.160603
69 a221oi_2_Y_015:68 a221oi_2_Y_015:69 752.160603
70 a221oi_2_Y_015:69 a221oi_2_Y_015:70 752.160603
71 a221oi_2_Y_015:70 a221oi_2_Y_015:71 752.160603
72 a221oi_2_Y_015:71 a221oi_2_Y_015:72 752.160603
73 a221oi_2_Y_015:72 a221oi_2_Y_015:73 752.160603
74 a221oi_2_Y_015:73 a221oi_2_Y_015:74 752.160603
75 a221oi_2_Y_015:74 a221oi_2_Y_015:75 752.160603
76 a221oi_2_Y_015:75 a221oi_2_Y_015:76 752.160603
77 a221oi_2_Y_015:76 a221oi_2_Y_015:77 752.160603
78 a221oi_2_Y_015:77 a221oi_2_Y_015:78 752.160603
79 a221oi_2_Y_015:78 a221oi_2_Y_015:79 752.160603
80 a221oi_2_Y_015:79 a221oi_2_Y_015:80 752.160603
81 a221oi_2_Y_015:80 a221oi_2_Y_015:81 752.160603
82 a221oi_2_Y_015:81 a221oi_2_Y_015:82 752.160603
83 a221oi_2_Y_015:82 a221oi_2_Y_015:83 752.160603
84 a221oi_2_Y_015:83 a221oi_2_Y_015:84 752.160603
85 a221oi_2_Y_015:84 a221oi_2_Y_015:85 752.160603
86 a221oi_2_Y_015:85 a221oi_2_Y_015:86 752.160603
87 a221oi_2_Y_015:86 a221oi_2_Y_015:87 752.160603
88 a221oi_2_Y_015:87 a221oi_2_Y_015:88 752.160603
89 a221oi_2_Y_015:88 a221oi_2_Y_015:89 752.160603
90 a221oi_2_Y_015:89 a221oi_2_Y_015:90 752.160603
91 a221oi_2_Y_015:90 u1:A 0
*END
