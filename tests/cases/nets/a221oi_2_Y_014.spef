// Written by abceff nets -seed 1
// Case net a221oi_2_Y_014: a221oi_2 Y driving a htree of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "a221oi_2_Y_014"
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

*D_NET a221oi_2_Y_014 76.9965948
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 a221oi_2_Y_014:1 0.437480652
2 a221oi_2_Y_014:2 0.874961305
3 a221oi_2_Y_014:3 0.874961305
4 a221oi_2_Y_014:4 0.874961305
5 a221oi_2_Y_014:5 0.874961305
6 a221oi_2_Y_014:6 0.874961305
7 a221oi_2_Y_014:7 0.874961305
8 a221oi_2_Y_014:8 0.874961305
9 a221oi_2_Y_014:9 0.874961305
10 a221oi_2_Y_014:10 0.874961305
11 a221oi_2_Y_014:11 0.874961305
12 a221oi_2_Y_014:12 0.874961305
13 a221oi_2_Y_014:13 0.874961305
14 a221oi_2_Y_014:14 0.874961305
15 a221oi_2_Y_014:15 0.874961305
16 a221oi_2_Y_014:16 0.874961305
17 a221oi_2_Y_014:17 0.874961305
18 a221oi_2_Y_014:18 0.874961305
19 a221oi_2_Y_014:19 0.874961305
20 a221oi_2_Y_014:20 0.874961305
21 a221oi_2_Y_014:21 0.874961305
22 a221oi_2_Y_014:22 0.874961305
23 a221oi_2_Y_014:23 0.874961305
24 a221oi_2_Y_014:24 0.874961305
25 a221oi_2_Y_014:25 0.874961305
26 a221oi_2_Y_014:26 0.874961305
27 a221oi_2_Y_014:27 0.874961305
28 a221oi_2_Y_014:28 0.874961305
29 a221oi_2_Y_014:29 0.874961305
30 a221oi_2_Y_014:30 0.874961305
31 a221oi_2_Y_014:31 0.874961305
32 a221oi_2_Y_014:32 0.874961305
33 a221oi_2_Y_014:33 0.874961305
34 a221oi_2_Y_014:34 0.874961305
35 a221oi_2_Y_014:35 0.874961305
36 a221oi_2_Y_014:36 0.874961305
37 a221oi_2_Y_014:37 0.874961305
38 a221oi_2_Y_014:38 0.874961305
39 a221oi_2_Y_014:39 0.874961305
40 a221oi_2_Y_014:40 0.874961305
41 a221oi_2_Y_014:41 0.874961305
42 a221oi_2_Y_014:42 0.874961305
43 a221oi_2_Y_014:43 0.874961305
44 a221oi_2_Y_014:44 0.874961305
45 a221oi_2_Y_014:45 0.874961305
46 a221oi_2_Y_014:46 0.874961305
47 a221oi_2_Y_014:47 0.874961305
48 a221oi_2_Y_014:48 0.874961305
49 a221oi_2_Y_014:49 0.874961305
50 a221oi_2_Y_014:50 0.874961305
51 a221oi_2_Y_014:51 0.874961305
52 a221oi_2_Y_014:52 0.874961305
53 a221oi_2_Y_014:53 0.874961305
54 a221oi_2_Y_014:54 0.874961305
55 a221oi_2_Y_014:55 0.874961305
56 a221oi_2_Y_014:56 0.874961305
57 a221oi_2_Y_014:57 0.874961305
58 a221oi_2_Y_014:58 0.874961305
59 a221oi_2_Y_014:59 0.874961305
60 a221oi_2_Y_014:60 0.874961305
61 a221oi_2_Y_014:61 0.874961305
62 a221oi_2_Y_014:62 0.874961305
63 a221oi_2_Y_014:63 0.874961305
64 a221oi_2_Y_014:64 0.874961305
65 a221oi_2_Y_014:65 0.874961305
66 a221oi_2_Y_014:66 0.874961305
67 a221oi_2_Y_014:67 0.874961305
68 a221oi_2_Y_014:68 0.874961305
69 a221oi_2_Y_014:69 0.874961305
70 a221oi_2_Y_014:70 0.874961305
71 a221oi_2_Y_014:71 0.874961305
72 a221oi_2_Y_014:72 0.874961305
73 a221oi_2_Y_014:73 0.874961305
74 a221oi_2_Y_014:74 0.874961305
75 a221oi_2_Y_014:75 0.874961305
76 a221oi_2_Y_014:76 0.874961305
77 a221oi_2_Y_014:77 0.874961305
78 a221oi_2_Y_014:78 0.874961305
79 a221oi_2_Y_014:79 0.874961305
80 a221oi_2_Y_014:80 0.874961305
81 a221oi_2_Y_014:81 0.874961305
82 a221oi_2_Y_014:82 0.874961305
83 a221oi_2_Y_014:83 0.874961305
84 a221oi_2_Y_014:84 0.874961305
85 a221oi_2_Y_014:85 0.874961305
86 a221oi_2_Y_014:86 0.874961305
87 a221oi_2_Y_014:87 0.874961305
88 a221oi_2_Y_014:88 0.874961305
89 a221oi_2_Y_014:89 0.437480652
*RES
1 u0:Y a221oi_2_Y_014:1 0
2 a221oi_2_Y_014:1 a221oi_2_Y_014:2 751.347463
3 a221oi_2_Y_014:2 a221oi_2_Y_014:3 751.347463
4 a221oi_2_Y_014:3 a221oi_2_Y_014:4 751.347463
5 a221oi_2_Y_014:4 a221oi_2_Y_014:5 751.347463
6 a221oi_2_Y_014:5 a221oi_2_Y_014:6 751.347463
7 a221oi_2_Y_014:6 a221oi_2_Y_014:7 751.347463
8 a221oi_2_Y_014:7 a221oi_2_Y_014:8 751.347463
9 a221oi_2_Y_014:8 a221oi_2_Y_014:9 751.347463
10 a221oi_2_Y_014:9 a221oi_2_Y_014:10 751.347463
11 a221oi_2_Y_014:10 a221oi_2_Y_014:11 751.347463
12 a221oi_2_Y_014:11 a221oi_2_Y_014:12 751.347463
13 a221oi_2_Y_014:12 a221oi_2_Y_014:13 751.347463
14 a221oi_2_Y_014:13 a221oi_2_Y_014:14 751.347463
15 a221oi_2_Y_014:14 a221oi_2_Y_014:15 751.347463
16 a221oi_2_Y_014:15 a221oi_2_Y_014:16 751.347463
17 a221oi_2_Y_014:16 a221oi_2_Y_014:17 751.347463
18 a221oi_2_Y_014:17 a221oi_2_Y_014:18 751.347463
19 a221oi_2_Y_014:18 a221oi_2_Y_014:19 751.347463
20 a221oi_2_Y_014:19 a221oi_2_Y_014:20 751.347463
21 a221oi_2_Y_014:20 a221oi_2_Y_014:21 751.347463
22 a221oi_2_Y_014:21 a221oi_2_Y_014:22 751.347463
23 a221oi_2_Y_014:22 a221oi_2_Y_014:23 751.347463
24 a221oi_2_Y_014:23 a221oi_2_Y_014:24 751.347463
25 a221oi_2_Y_014:24 a221oi_2_Y_014:25 751.347463
26 a221oi_2_Y_014:25 a221oi_2_Y_014:26 751.347463
27 a221oi_2_Y_014:26 a221oi_2_Y_014:27 751.347463
28 a221oi_2_Y_014:27 a221oi_2_Y_014:28 751.347463
29 a221oi_2_Y_014:28 a221oi_2_Y_014:29 751.347463
30 a221oi_2_Y_014:29 a221oi_2_Y_014:30 751.347463
31 a221oi_2_Y_014:30 a221oi_2_Y_014:31 751.347463
32 a221oi_2_Y_014:31 a221oi_2_Y_014:32 751.347463
33 a221oi_2_Y_014:32 a221oi_2_Y_014:33 751.347463
34 a221oi_2_Y_014:33 a221oi_2_Y_014:34 751.347463
35 a221oi_2_Y_014:34 a221oi_2_Y_014:35 751.347463
36 a221oi_2_Y_014:35 a221oi_2_Y_014:36 751.347463
37 a221oi_2_Y_014:36 a221oi_2_Y_014:37 751.347463
38 a221oi_2_Y_014:37 a221oi_2_Y_014:38 751.347463
39 a221oi_2_Y_014:38 a221oi_2_Y_014:39 751.347463
40 a221oi_2_Y_014:39 a221oi_2_Y_014:40 751.347463
41 a221oi_2_Y_014:40 a221oi_2_Y_014:41 751.347463
42 a221oi_2_Y_014:41 a221oi_2_Y_014:42 751.347463
43 a221oi_2_Y_014:42 a221oi_2_Y_014:43 751.347463
44 a221oi_2_Y_014:43 a221oi_2_Y_014:44 751.347463
45 a221oi_2_Y_014:44 a221oi_2_Y_014:45 751.347463
46 a221oi_2_Y_014:45 a221oi_2_Y_014:46 751.347463
47 a221oi_2_Y_014:46 a221oi_2_Y_014:47 751.347463
48 a221oi_2_Y_014:47 a221oi_2_Y_014:48 751.347463
49 a221oi_2_Y_014:48 a221oi_2_Y_014:49 751.347463
50 a221oi_2_Y_014:49 a221oi_2_Y_014:50 751.347463
51 a221oi_2_Y_014:50 a221oi_2_Y_014:51 751.347463
52 a221oi_2_Y_014:51 a221oi_2_Y_014:52 751.347463
53 a221oi_2_Y_014:52 a221oi_2_Y_014:53 751.347463
54 a221oi_2_Y_014:53 a221oi_2_Y_014:54 751.347463
55 a221oi_2_Y_014:54 a221oi_2_Y_014:55 751.347463
56 a221oi_2_Y_014:55 a221oi_2_Y_014:56 751.347463
57 a221oi_2_Y_014:56 a221oi_2_Y_014:57 751.347463
58 a221oi_2_Y_014:57 a221oi_2_Y_014:58 751.347463
59 a221oi_2_Y_014:58 a221oi_2_Y_014:59 751.347463
60 a221oi_2_Y_014:59 a221oi_2_Y_014:60 751.347463
61 a221oi_2_Y_014:60 a221oi_2_Y_014:61 751.347463
62 a221oi_2_Y_014:61 a221oi_2_Y_014:62 751.347463
63 a221oi_2_Y_014:62 a221oi_2_Y_014:63 751.347463
64 a221oi_2_Y_014:63 a221oi_2_Y_014:64 751.347463
65 a221oi_2_Y_014:64 a221oi_2_Y_014:65 751.347463
66 a221oi_2_Y_014:65 a221oi_2_Y_014:66 751.347463
67 a221oi_2_Y_014:66 a221oi_2_Y_014:67 751.347463
68 a221oi_2_Y_014:67 a221oi_2_Y_014:68 751.347463
69 a221oi_2_Y_014:68 a221oi_2_Y_014:69 751.347463
70 a221oi_2_Y_014:69 a221oi_2_Y_014:70 751.347463
71 a221oi_2_Y_014:70 a221oi_2_Y_014:71 751.347463
72 a221oi_2_Y_014:71 a221oi_2_Y_014:72 751.347463
73 a221oi_2_Y_014:72 a221oi_2_Y_014:73 751.347463
74 a221oi_2_Y_014:73 a221oi_2_Y_014:74 751.347463
75 a221oi_2_Y_014:74 a221oi_2_Y_014:75 751.347463
76 a221oi_2_Y_014:75 a221oi_2_Y_014:76 751.347463
77 a221oi_2_Y_014:76 a221oi_2_Y_014:77 751.347463
78 a221oi_2_Y_014:77 a221oi_2_Y_014:78 751.347463
79 a221oi_2_Y_014:78 a221oi_2_Y_014:79 751.347463
80 a221oi_2_Y_014:79 a221oi_2_Y_014:80 751.347463
81 a221oi_2_Y_014:80 a221oi_2_Y_014:81 751.347463
82 a221oi_2_Y_014:81 a221oi_2_Y_014:82 751.347463
83 a221oi_2_Y_014:82 a221oi_2_Y_014:83 751.347463
84 a221oi_2_Y_014:83 a221oi_2_Y_014:84 751.347463
85 a221oi_2_Y_014:84 a221oi_2_Y_014:85 751.347463
86 a221oi_2_Y_014:85 a221oi_2_Y_014:86 751.347463
87 a221oi_2_Y_014:86 a221oi_2_Y_014:87 751.347463
88 a221oi_2_Y_014:87 a221oi_2_Y_014:88 751.347463
89 a221oi_2_Y_014:88 a221oi_2_Y_014:89 751.347463
90 a221oi_2_Y_014:89 u1:A 0
*END
