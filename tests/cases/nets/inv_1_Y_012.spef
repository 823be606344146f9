// Written by abceff nets -seed 1
// Case net inv_1_Y_012: inv_1 Y driving a comb of fanout 4 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "inv_1_Y_012"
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

*D_NET inv_1_Y_012 87.3136017
*CONN
*I u0:Y O *D sky130_fd_sc_hd__inv_1
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*I u3:A I *D sky130_fd_sc_hd__xnor2_1
*I u4:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 inv_1_Y_012:1 0.419776931
2 inv_1_Y_012:2 0.839553862
3 inv_1_Y_012:3 0.839553862
4 inv_1_Y_012:4 0.839553862
5 inv_1_Y_012:5 0.839553862
6 inv_1_Y_012:6 0.839553862
7 inv_1_Y_012:7 0.839553862
8 inv_1_Y_012:8 0.839553862
9 inv_1_Y_012:9 0.839553862
10 inv_1_Y_012:10 0.839553862
11 inv_1_Y_012:11 0.839553862
12 inv_1_Y_012:12 0.839553862
13 inv_1_Y_012:13 0.839553862
14 inv_1_Y_012:14 1.25933079
15 inv_1_Y_012:15 0.839553862
16 inv_1_Y_012:16 0.839553862
17 inv_1_Y_012:17 0.839553862
18 inv_1_Y_012:18 0.839553862
19 inv_1_Y_012:19 0.839553862
20 inv_1_Y_012:20 0.839553862
21 inv_1_Y_012:21 0.839553862
22 inv_1_Y_012:22 0.839553862
23 inv_1_Y_012:23 0.839553862
24 inv_1_Y_012:24 0.839553862
25 inv_1_Y_012:25 0.839553862
26 inv_1_Y_012:26 0.839553862
27 inv_1_Y_012:27 0.419776931
28 inv_1_Y_012:28 0.839553862
29 inv_1_Y_012:29 0.839553862
30 inv_1_Y_012:30 0.839553862
31 inv_1_Y_012:31 0.839553862
32 inv_1_Y_012:32 0.839553862
33 inv_1_Y_012:33 0.839553862
34 inv_1_Y_012:34 0.839553862
35 inv_1_Y_012:35 0.839553862
36 inv_1_Y_012:36 0.839553862
37 inv_1_Y_012:37 0.839553862
38 inv_1_Y_012:38 0.839553862
39 inv_1_Y_012:39 0.839553862
40 inv_1_Y_012:40 1.25933079
41 inv_1_Y_012:41 0.839553862
42 inv_1_Y_012:42 0.839553862
43 inv_1_Y_012:43 0.839553862
44 inv_1_Y_012:44 0.839553862
45 inv_1_Y_012:45 0.839553862
46 inv_1_Y_012:46 0.839553862
47 inv_1_Y_012:47 0.839553862
48 inv_1_Y_012:48 0.839553862
49 inv_1_Y_012:49 0.839553862
50 inv_1_Y_012:50 0.839553862
51 inv_1_Y_012:51 0.839553862
52 inv_1_Y_012:52 0.839553862
53 inv_1_Y_012:53 0.419776931
54 inv_1_Y_012:54 0.839553862
55 inv_1_Y_012:55 0.839553862
56 inv_1_Y_012:56 0.839553862
57 inv_1_Y_012:57 0.839553862
58 inv_1_Y_012:58 0.839553862
59 inv_1_Y_012:59 0.839553862
60 inv_1_Y_012:60 0.839553862
61 inv_1_Y_012:61 0.839553862
62 inv_1_Y_012:62 0.839553862
63 inv_1_Y_012:63 0.839553862
64 inv_1_Y_012:64 0.839553862
65 inv_1_Y_012:65 0.839553862
66 inv_1_Y_012:66 1.25933079
67 inv_1_Y_012:67 0.839553862
68 inv_1_Y_012:68 0.839553862
69 inv_1_Y_012:69 0.839553862
70 inv_1_Y_012:70 0.839553862
71 inv_1_Y_012:71 0.839553862
72 inv_1_Y_012:72 0.839553862
73 inv_1_Y_012:73 0.839553862
74 inv_1_Y_012:74 0.839553862
75 inv_1_Y_012:75 0.839553862
76 inv_1_Y_012:76 0.839553862
77 inv_1_Y_012:77 0.839553862
78 inv_1_Y_012:78 0.839553862
79 inv_1_Y_012:79 0.419776931
80 inv_1_Y_012:80 0.839553862
81 inv_1_Y_012:81 0.839553862
82 inv_1_Y_012:82 0.839553862
83 inv_1_Y_012:83 0.839553862
84 inv_1_Y_012:84 0.839553862
85 inv_1_Y_012:85 0.839553862
86 inv_1_Y_012:86 0.839553862
87 inv_1_Y_012:87 0.839553862
88 inv_1_Y_012:88 0.839553862
89 inv_1_Y_012:89 0.839553862
90 inv_1_Y_012:90 0.839553862
91 inv_1_Y_012:91 0.839553862
92 inv_1_Y_012:92 0.839553862
93 inv_1_Y_012:93 0.839553862
94 inv_1_Y_012:94 0.839553862
95 inv_1_Y_012:95 0.839553862
96 inv_1_Y_012:96 0.839553862
97 inv_1_Y_012:97 0.839553862
98 inv_1_Y_012:98 0.839553862
99 inv_1_Y_012:99 0.839553862
100 inv_1_Y_012:100 0.839553862
101 inv_1_Y_012:101 0.839553862
102 inv_1_Y_012:102 0.839553862
103 inv_1_Y_012:103 0.839553862
104 inv_1_Y_012:104 0.839553862
105 inv_1_Y_012:105 0.419776931
*RES
1 u0:Y inv_1_Y_012:1 0
2 inv_1_Y_012:1 inv_1_Y_012:2 720.942356
3 inv_1_Y_012:2 inv_1_Y_012:3 720.942356
4 inv_1_Y_012:3 inv_1_Y_012:4 720.942356
5 inv_1_Y_012:4 inv_1_Y_012:5 720.942356
6 inv_1_Y_012:5 inv_1_Y_012:6 720.942356
7 inv_1_Y_012:6 inv_1_Y_012:7 720.942356
8 inv_1_Y_012:7 inv_1_Y_012:8 720.942356
9 inv_1_Y_012:8 inv_1_Y_012:9 720.942356
10 inv_1_Y_012:9 inv_1_Y_012:10 720.942356
11 inv_1_Y_012:10 inv_1_Y_012:11 720.942356
12 inv_1_Y_012:11 inv_1_Y_012:12 720.942356
13 inv_1_Y_012:12 inv_1_Y_012:13 720.942356
14 inv_1_Y_012:13 inv_1_Y_012:14 720.942356
15 inv_1_Y_012:14 inv_1_Y_012:15 720.942356
16 inv_1_Y_012:15 inv_1_Y_012:16 720.942356
17 inv_1_Y_012:16 inv_1_Y_012:17 720.942356
18 inv_1_Y_012:17 inv_1_Y_012:18 720.942356
19 inv_1_Y_012:18 inv_1_Y_012:19 720.942356
20 inv_1_Y_012:19 inv_1_Y_012:20 720.942356
21 inv_1_Y_012:20 inv_1_Y_012:21 720.942356
22 inv_1_Y_012:21 inv_1_Y_012:22 720.942356
23 inv_1_Y_012:22 inv_1_Y_012:23 720.942356
24 inv_1_Y_012:23 inv_1_Y_012:24 720.942356
25 inv_1_Y_012:24 inv_1_Y_012:25 720.942356
26 inv_1_Y_012:25 inv_1_Y_012:26 720.942356
27 inv_1_Y_012:26 inv_1_Y_012:27 720.942356
28 inv_1_Y_012:27 u1:B 0
29 inv_1_Y_012:14 inv_1_Y_012:28 720.942356
30 inv_1_Y_012:28 inv_1_Y_012:29 720.942356
31 inv_1_Y_012:29 inv_1_Y_012:30 720.942356
32 inv_1_Y_012:30 inv_1_Y_012:31 720.942356
33 inv_1_Y_012:31 inv_1_Y_012:32 720.942356
34 inv_1_Y_012:32 inv_1_Y_012:33 720.942356
35 inv_1_Y_012:33 inv_1_Y_012:34 720.942356
36 inv_1_Y_012:34 inv_1_Y_012:35 720.942356
37 inv_1_Y_012:35 inv_1_Y_012:36 720.942356
38 inv_1_Y_012:36 inv_1_Y_012:37 720.942356
39 inv_1_Y_012:37 inv_1_Y_012:38 720.942356
40 inv_1_Y_012:38 inv_1_Y_012:39 720.942356
41 inv_1_Y_012:39 inv_1_Y_012:40 720.942356
42 inv_1_Y_012:40 inv_1_Y_012:41 720.942356
43 inv_1_Y_012:41 inv_1_Y_012:42 720.942356
44 inv_1_Y_012:42 inv_1_Y_012:43 720.942356
45 inv_1_Y_012:43 inv_1_Y_012:44 720.942356
46 inv_1_Y_012:44 inv_1_Y_012:45 720.942356
47 inv_1_Y_012:45 inv_1_Y_012:46 720.942356
48 inv_1_Y_012:46 inv_1_Y_012:47 720.942356
49 inv_1_Y_012:47 inv_1_Y_012:48 720.942356
50 inv_1_Y_012:48 inv_1_Y_012:49 720.942356
51 inv_1_Y_012:49 inv_1_Y_012:50 720.942356
52 inv_1_Y_012:50 inv_1_Y_012:51 720.942356
53 inv_1_Y_012:51 inv_1_Y_012:52 720.942356
54 inv_1_Y_012:52 inv_1_Y_012:53 720.942356
55 inv_1_Y_012:53 u2:B 0
56 inv_1_Y_012:40 inv_1_Y_012:54 720.942356
57 inv_1_Y_012:54 inv_1_Y_012:55 720.942356
58 inv_1_Y_012:55 inv_1_Y_012:56 720.942356
59 inv_1_Y_012:56 inv_1_Y_012:57 720.942356
60 inv_1_Y_012:57 inv_1_Y_012:58 720.942356
61 inv_1_Y_012:58 inv_1_Y_012:59 720.942356
62 inv_1_Y_012:59 inv_1_Y_012:60 720.942356
63 inv_1_Y_012:60 inv_1_Y_012:61 720.942356
64 inv_1_Y_012:61 inv_1_Y_012:62 720.942356
65 inv_1_Y_012:62 inv_1_Y_012:63 720.942356
66 inv_1_Y_012:63 inv_1_Y_012:64 720.942356
67 inv_1_Y_012:64 inv_1_Y_012:65 720.942356
68 inv_1_Y_012:65 inv_1_Y_012:66 720.942356
69 inv_1_Y_012:66 inv_1_Y_012:67 720.942356
70 inv_1_Y_012:67 inv_1_Y_012:68 720.942356
71 inv_1_Y_012:68 inv_1_Y_012:69 720.942356
72 inv_1_Y_012:69 inv_1_Y_012:70 720.942356
73 inv_1_Y_012:70 inv_1_Y_012:71 720.942356
74 inv_1_Y_012:71 inv_1_Y_012:72 720.942356
75 inv_1_Y_012:72 inv_1_Y_012:73 720.942356
76 inv_1_Y_012:73 inv_1_Y_012:74 720.942356
77 inv_1_Y_012:74 inv_1_Y_012:75 720.942356
78 inv_1_Y_012:75 inv_1_Y_012:76 720.942356
79 inv_1_Y_012:76 inv_1_Y_012:77 720.942356
80 inv_1_Y_012:77 inv_1_Y_012:78 720.942356
81 inv_1_Y_012:78 inv_1_Y_012:79 720.942356
82 inv_1_Y_012:79 u3:A 0
83 inv_1_Y_012:66 inv_1_Y_012:80 720.942356
84 inv_1_Y_012:80 inv_1_Y_012:81 720.942356
85 inv_1_Y_012:81 inv_1_Y_012:82 720.942356
86 inv_1_Y_012:82 inv_1_Y_012:83 720.942356
87 inv_1_Y_012:83 inv_1_Y_012:84 720.942356
88 inv_1_Y_012:84 inv_1_Y_012:85 720.942356
89 inv_1_Y_012:85 inv_1_Y_012:86 720.942356
90 inv_1_Y_012:86 inv_1_Y_012:87 720.942356
91 inv_1_Y_012:87 inv_1_Y_012:88 720.942356
92 inv_1_Y_012:88 inv_1_Y_012:89 720.942356
93 inv_1_Y_012:89 inv_1_Y_012:90 720.942356
94 inv_1_Y_012:90 inv_1_Y_012:91 720.942356
95 inv_1_Y_012:91 inv_1_Y_012:92 720.942356
96 inv_1_Y_012:92 inv_1_Y_012:93 720.942356
97 inv_1_Y_012:93 inv_1_Y_012:94 720.942356
98 inv_1_Y_012:94 inv_1_Y_012:95 720.942356
99 inv_1_Y_012:95 inv_1_Y_012:96 720.942356
100 inv_1_Y_012:96 inv_1_Y_012:97 720.942356
101 inv_1_Y_012:97 inv_1_Y_012:98 720.942356
102 inv_1_Y_012:98 inv_1_Y_012:99 720.942356
103 inv_1_Y_012:99 inv_1_Y_012:100 720.942356
104 inv_1_Y_012:100 inv_1_Y_012:101 720.942356
105 inv_1_Y_012:101 inv_1_Y_012:102 720.942356
106 inv_1_Y_012:102 inv_1_Y_012:103 720.942356
107 inv_1_Y_012:103 inv_1_Y_012:104 720.942356
108 inv_1_Y_012:104 inv_1_Y_012:105 720.942356
109 inv_1_Y_012:105 u4:A 0
*END
