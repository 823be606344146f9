// Written by abceff nets -seed 1
// Case net a221oi_2_Y_013: a221oi_2 Y driving a star of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "a221oi_2_Y_013"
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

*D_NET a221oi_2_Y_013 78.8110225
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 a221oi_2_Y_013:1 0.437839014
2 a221oi_2_Y_013:2 0.875678027
3 a221oi_2_Y_013:3 0.875678027
4 a221oi_2_Y_013:4 0.875678027
5 a221oi_2_Y_013:5 0.875678027
6 a221oi_2_Y_013:6 0.875678027
7 a221oi_2_Y_013:7 0.875678027
8 a221oi_2_Y_013:8 0.875678027
9 a221oi_2_Y_013:9 0.875678027
10 a221oi_2_Y_013:10 0.875678027
11 a221oi_2_Y_013:11 0.875678027
12 a221oi_2_Y_013:12 0.875678027
13 a221oi_2_Y_013:13 0.875678027
14 a221oi_2_Y_013:14 0.875678027
15 a221oi_2_Y_013:15 0.875678027
16 a221oi_2_Y_013:16 0.875678027
17 a221oi_2_Y_013:17 0.875678027
18 a221oi_2_Y_013:18 0.875678027
19 a221oi_2_Y_013:19 0.875678027
20 a221oi_2_Y_013:20 0.875678027
21 a221oi_2_Y_013:21 0.875678027
22 a221oi_2_Y_013:22 0.875678027
23 a221oi_2_Y_013:23 0.875678027
24 a221oi_2_Y_013:24 0.875678027
25 a221oi_2_Y_013:25 0.875678027
26 a221oi_2_Y_013:26 0.875678027
27 a221oi_2_Y_013:27 0.875678027
28 a221oi_2_Y_013:28 0.875678027
29 a221oi_2_Y_013:29 0.875678027
30 a221oi_2_Y_013:30 0.875678027
31 a221oi_2_Y_013:31 0.875678027
32 a221oi_2_Y_013:32 0.875678027
33 a221oi_2_Y_013:33 0.875678027
34 a221oi_2_Y_013:34 0.875678027
35 a221oi_2_Y_013:35 0.875678027
36 a221oi_2_Y_013:36 0.875678027
37 a221oi_2_Y_013:37 0.875678027
38 a221oi_2_Y_013:38 0.875678027
39 a221oi_2_Y_013:39 0.875678027
40 a221oi_2_Y_013:40 0.875678027
41 a221oi_2_Y_013:41 0.875678027
42 a221oi_2_Y_013:42 0.875678027
43 a221oi_2_Y_013:43 0.875678027
44 a221oi_2_Y_013:44 0.875678027
45 a221oi_2_Y_013:45 0.875678027
46 a221oi_2_Y_013:46 0.875678027
47 a221oi_2_Y_013:47 0.875678027
48 a221oi_2_Y_013:48 0.875678027
49 a221oi_2_Y_013:49 0.875678027
50 a221oi_2_Y_013:50 0.875678027
51 a221oi_2_Y_013:51 0.875678027
52 a221oi_2_Y_013:52 0.875678027
53 a221oi_2_Y_013:53 0.875678027
54 a221oi_2_Y_013:54 0.875678027
55 a221oi_2_Y_013:55 0.875678027
56 a221oi_2_Y_013:56 0.875678027
57 a221oi_2_Y_013:57 0.875678027
58 a221oi_2_Y_013:58 0.875678027
59 a221oi_2_Y_013:59 0.875678027
60 a221oi_2_Y_013:60 0.875678027
61 a221oi_2_Y_013:61 0.875678027
62 a221oi_2_Y_013:62 0.875678027
63 a221oi_2_Y_013:63 0.875678027
64 a221oi_2_Y_013:64 0.875678027
65 a221oi_2_Y_013:65 0.875678027
66 a221oi_2_Y_013:66 0.875678027
67 a221oi_2_Y_013:67 0.875678027
68 a221oi_2_Y_013:68 0.875678027
69 a221oi_2_Y_013:69 0.875678027
70 a221oi_2_Y_013:70 0.875678027
71 a221oi_2_Y_013:71 0.875678027
72 a221oi_2_Y_013:72 0.875678027
73 a221oi_2_Y_013:73 0.875678027
74 a221oi_2_Y_013:74 0.875678027
75 a221oi_2_Y_013:75 0.875678027
76 a221oi_2_Y_013:76 0.875678027
77 a221oi_2_Y_013:77 0.875678027
78 a221oi_2_Y_013:78 0.875678027
79 a221oi_2_Y_013:79 0.875678027
80 a221oi_2_Y_013:80 0.875678027
81 a221oi_2_Y_013:81 0.875678027
82 a221oi_2_Y_013:82 0.875678027
83 a221oi_2_Y_013:83 0.875678027
84 a221oi_2_Y_013:84 0.875678027
85 a221oi_2_Y_013:85 0.875678027
86 a221oi_2_Y_013:86 0.875678027
87 a221oi_2_Y_013:87 0.875678027
88 a221oi_2_Y_013:88 0.875678027
89 a221oi_2_Y_013:89 0.875678027
90 a221oi_2_Y_013:90 0.875678027
91 a221oi_2_Y_013:91 0.437839014
*RES
1 u0:Y a221oi_2_Y_013:1 0
2 a221oi_2_Y_013:1 a221oi_2_Y_013:2 751.962928
3 a221oi_2_Y_013:2 a221oi_2_Y_013:3 751.962928
4 a221oi_2_Y_013:3 a221oi_2_Y_013:4 751.962928
5 a221oi_2_Y_013:4 a221oi_2_Y_013:5 751.962928
6 a221oi_2_Y_013:5 a221oi_2_Y_013:6 751.962928
7 a221oi_2_Y_013:6 a221oi_2_Y_013:7 751.962928
8 a221oi_2_Y_013:7 a221oi_2_Y_013:8 751.962928
9 a221oi_2_Y_013:8 a221oi_2_Y_013:9 751.962928
10 a221oi_2_Y_013:9 a221oi_2_Y_013:10 751.962928
11 a221oi_2_Y_013:10 a221oi_2_Y_013:11 751.962928
12 a221oi_2_Y_013:11 a221oi_2_Y_013:12 751.962928
13 a221oi_2_Y_013:12 a221oi_2_Y_013:13 751.962928
14 a221oi_2_Y_013:13 a221oi_2_Y_013:14 751.962928
15 a221oi_2_Y_013:14 a221oi_2_Y_013:15 751.962928
16 a221oi_2_Y_013:15 a221oi_2_Y_013:16 751.962928
17 a221oi_2_Y_013:16 a221oi_2_Y_013:17 751.962928
18 a221oi_2_Y_013:17 a221oi_2_Y_013:18 751.962928
19 a221oi_2_Y_013:18 a221oi_2_Y_013:19 751.962928
20 a221oi_2_Y_013:19 a221oi_2_Y_013:20 751.962928
21 a221oi_2_Y_013:20 a221oi_2_Y_013:21 751.962928
22 a221oi_2_Y_013:21 a221oi_2_Y_013:22 751.962928
23 a221oi_2_Y_013:22 a221oi_2_Y_013:23 751.962928
24 a221oi_2_Y_013:23 a221oi_2_Y_013:24 751.962928
25 a221oi_2_Y_013:24 a221oi_2_Y_013:25 751.962928
26 a221oi_2_Y_013:25 a221oi_2_Y_013:26 751.962928
27 a221oi_2_Y_013:26 a221oi_2_Y_013:27 751.962928
28 a221oi_2_Y_013:27 a221oi_2_Y_013:28 751.962928
29 a221oi_2_Y_013:28 a221oi_2_Y_013:29 751.962928
30 a221oi_2_Y_013:29 a221oi_2_Y_013:30 751.962928
31 a221oi_2_Y_013:30 a221oi_2_Y_013:31 751.962928
32 a221oi_2_Y_013:31 a221oi_2_Y_013:32 751.962928
33 a221oi_2_Y_013:32 a221oi_2_Y_013:33 751.962928
34 a221oi_2_Y_013:33 a221oi_2_Y_013:34 751.962928
35 a221oi_2_Y_013:34 a221oi_2_Y_013:35 751.962928
36 a221oi_2_Y_013:35 a221oi_2_Y_013:36 751.962928
37 a221oi_2_Y_013:36 a221oi_2_Y_013:37 751.962928
38 a221oi_2_Y_013:37 a221oi_2_Y_013:38 751.962928
39 a221oi_2_Y_013:38 a221oi_2_Y_013:39 751.962928
40 a221oi_2_Y_013:39 a221oi_2_Y_013:40 751.962928
41 a221oi_2_Y_013:40 a221oi_2_Y_013:41 751.962928
42 a221oi_2_Y_013:41 a221oi_2_Y_013:42 751.962928
43 a221oi_2_Y_013:42 a221oi_2_Y_013:43 751.962928
44 a221oi_2_Y_013:43 a221oi_2_Y_013:44 751.962928
45 a221oi_2_Y_013:44 a221oi_2_Y_013:45 751.962928
46 a221oi_2_Y_013:45 a221oi_2_Y_013:46 751.962928
47 a221oi_2_Y_013:46 a221oi_2_Y_013:47 751.962928
48 a221oi_2_Y_013:47 a221oi_2_Y_013:48 751.962928
49 a221oi_2_Y_013:48 a221oi_2_Y_013:49 751.962928
50 a221oi_2_Y_013:49 a221oi_2_Y_013:50 751.962928
51 a221oi_2_Y_013:50 a221oi_2_Y_013:51 751.962928
52 a221oi_2_Y_013:51 a221oi_2_Y_013:52 751.962928
53 a221oi_2_Y_013:52 a221oi_2_Y_013:53 751.962928
54 a221oi_2_Y_013:53 a221oi_2_Y_013:54 751.962928
55 a221oi_2_Y_013:54 a221oi_2_Y_013:55 751.962928
56 a221oi_2_Y_013:55 a221oi_2_Y_013:56 751.962928
57 a221oi_2_Y_013:56 a221oi_2_Y_013:57 751.962928
58 a221oi_2_Y_013:57 a221oi_2_Y_013:58 751.962928
59 a221oi_2_Y_013:58 a221oi_2_Y_013:59 751.962928
60 a221oi_2_Y_013:59 a221oi_2_Y_013:60 751.962928
61 a221oi_2_Y_013:60 a221oi_2_Y_013:61 751.962928
62 a221oi_2_Y_013:61 a221oi_2_Y_013:62 751.962928
63 a221oi_2_Y_013:62 a221oi_2_Y_013:63 751.962928
64 a221oi_2_Y_013:63 a221oi_2_Y_013:64 751.962928
65 a221oi_2_Y_013:64 a221oi_2_Y_013:65 751.962928
66 a221oi_2_Y_013:65 a221oi_2_Y_013:66 751.962928
67 a221oi_2_Y_013:66 a221oi_2_Y_013:67 751.962928
68 a221oi_2_Y_013:67 a221oi_2_Y_013:68 751.962928
69 a221oi_2_Y_013:68 a221oi_2_Y_013:69 751.962928
70 a221oi_2_Y_013:69 a221oi_2_Y_013:70 751.962928
71 a221oi_2_Y_013:70 a221oi_2_Y_013:71 751.962928
72 a221oi_2_Y_013:71 a221oi_2_Y_013:72 751.962928
73 a221oi_2_Y_013:72 a221oi_2_Y_013:73 751.962928
74 a221oi_2_Y_013:73 a221oi_2_Y_013:74 751.962928
75 a221oi_2_Y_013:74 a221oi_2_Y_013:75 751.962928
76 a221oi_2_Y_013:75 a221oi_2_Y_013:76 751.962928
77 a221oi_2_Y_013:76 a221oi_2_Y_013:77 751.962928
78 a221oi_2_Y_013:77 a221oi_2_Y_013:78 751.962928
79 a221oi_2_Y_013:78 a221oi_2_Y_013:79 751.962928
80 a221oi_2_Y_013:79 a221oi_2_Y_013:80 751.962928
81 a221oi_2_Y_013:80 a221oi_2_Y_013:81 751.962928
82 a221oi_2_Y_013:81 a221oi_2_Y_013:82 751.962928
83 a221oi_2_Y_013:82 a221oi_2_Y_013:83 751.962928
84 a221oi_2_Y_013:83 a221oi_2_Y_013:84 751.962928
85 a221oi_2_Y_013:84 a221oi_2_Y_013:85 751.962928
86 a221oi_2_Y_013:85 a221oi_2_Y_013:86 751.962928
87 a221oi_2_Y_013:86 a221oi_2_Y_013:87 751.962928
88 a221oi_2_Y_013:87 a221oi_2_Y_013:88 751.962928
89 a221oi_2_Y_013:88 a221oi_2_Y_013:89 751.962928
90 a221oi_2_Y_013:89 a221oi_2_Y_013:90 751.962928
91 a221oi_2_Y_013:90 a221oi_2_Y_013:91 751.962928
92 a221oi_2_Y_013:91 u1:A 0
*END
