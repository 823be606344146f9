// Written by abceff nets -seed 1
// Case net inv_1_Y_024: inv_1 Y driving a htree of fanout 4 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "inv_1_Y_024"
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

*D_NET inv_1_Y_024 80.1556057
*CONN
*I u0:Y O *D sky130_fd_sc_hd__inv_1
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*I u3:B I *D sky130_fd_sc_hd__xnor2_1
*I u4:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 inv_1_Y_024:1 0.435628292
2 inv_1_Y_024:2 0.871256583
3 inv_1_Y_024:3 0.871256583
4 inv_1_Y_024:4 0.871256583
5 inv_1_Y_024:5 0.871256583
6 inv_1_Y_024:6 0.871256583
7 inv_1_Y_024:7 0.871256583
8 inv_1_Y_024:8 0.871256583
9 inv_1_Y_024:9 0.871256583
10 inv_1_Y_024:10 0.871256583
11 inv_1_Y_024:11 0.871256583
12 inv_1_Y_024:12 0.871256583
13 inv_1_Y_024:13 0.871256583
14 inv_1_Y_024:14 0.871256583
15 inv_1_Y_024:15 0.871256583
16 inv_1_Y_024:16 0.871256583
17 inv_1_Y_024:17 0.871256583
18 inv_1_Y_024:18 0.871256583
19 inv_1_Y_024:19 0.871256583
20 inv_1_Y_024:20 0.871256583
21 inv_1_Y_024:21 0.871256583
22 inv_1_Y_024:22 0.871256583
23 inv_1_Y_024:23 0.871256583
24 inv_1_Y_024:24 1.27058252
25 inv_1_Y_024:25 0.834954226
26 inv_1_Y_024:26 0.834954226
27 inv_1_Y_024:27 0.834954226
28 inv_1_Y_024:28 0.834954226
29 inv_1_Y_024:29 0.834954226
30 inv_1_Y_024:30 0.834954226
31 inv_1_Y_024:31 0.834954226
32 inv_1_Y_024:32 0.834954226
33 inv_1_Y_024:33 0.834954226
34 inv_1_Y_024:34 0.834954226
35 inv_1_Y_024:35 0.834954226
36 inv_1_Y_024:36 1.25243134
37 inv_1_Y_024:37 0.834954226
38 inv_1_Y_024:38 0.834954226
39 inv_1_Y_024:39 0.834954226
40 inv_1_Y_024:40 0.834954226
41 inv_1_Y_024:41 0.834954226
42 inv_1_Y_024:42 0.834954226
43 inv_1_Y_024:43 0.834954226
44 inv_1_Y_024:44 0.834954226
45 inv_1_Y_024:45 0.834954226
46 inv_1_Y_024:46 0.834954226
47 inv_1_Y_024:47 0.834954226
48 inv_1_Y_024:48 0.417477113
49 inv_1_Y_024:49 0.834954226
50 inv_1_Y_024:50 0.834954226
51 inv_1_Y_024:51 0.834954226
52 inv_1_Y_024:52 0.834954226
53 inv_1_Y_024:53 0.834954226
54 inv_1_Y_024:54 0.834954226
55 inv_1_Y_024:55 0.834954226
56 inv_1_Y_024:56 0.834954226
57 inv_1_Y_024:57 0.834954226
58 inv_1_Y_024:58 0.834954226
59 inv_1_Y_024:59 0.834954226
60 inv_1_Y_024:60 0.417477113
61 inv_1_Y_024:61 0.834954226
62 inv_1_Y_024:62 0.834954226
63 inv_1_Y_024:63 0.834954226
64 inv_1_Y_024:64 0.834954226
65 inv_1_Y_024:65 0.834954226
66 inv_1_Y_024:66 0.834954226
67 inv_1_Y_024:67 0.834954226
68 inv_1_Y_024:68 0.834954226
69 inv_1_Y_024:69 0.834954226
70 inv_1_Y_024:70 0.834954226
71 inv_1_Y_024:71 0.834954226
72 inv_1_Y_024:72 1.25243134
73 inv_1_Y_024:73 0.834954226
74 inv_1_Y_024:74 0.834954226
75 inv_1_Y_024:75 0.834954226
76 inv_1_Y_024:76 0.834954226
77 inv_1_Y_024:77 0.834954226
78 inv_1_Y_024:78 0.834954226
79 inv_1_Y_024:79 0.834954226
80 inv_1_Y_024:80 0.834954226
81 inv_1_Y_024:81 0.834954226
82 inv_1_Y_024:82 0.834954226
83 inv_1_Y_024:83 0.834954226
84 inv_1_Y_024:84 0.417477113
85 inv_1_Y_024:85 0.834954226
86 inv_1_Y_024:86 0.834954226
87 inv_1_Y_024:87 0.834954226
88 inv_1_Y_024:88 0.834954226
89 inv_1_Y_024:89 0.834954226
90 inv_1_Y_024:90 0.834954226
91 inv_1_Y_024:91 0.834954226
92 inv_1_Y_024:92 0.834954226
93 inv_1_Y_024:93 0.834954226
94 inv_1_Y_024:94 0.834954226
95 inv_1_Y_024:95 0.834954226
96 inv_1_Y_024:96 0.417477113
*RES
1 u0:Y inv_1_Y_024:1 0
2 inv_1_Y_024:1 inv_1_Y_024:2 748.166142
3 inv_1_Y_024:2 inv_1_Y_024:3 748.166142
4 inv_1_Y_024:3 inv_1_Y_024:4 748.166142
5 inv_1_Y_024:4 inv_1_Y_024:5 748.166142
6 inv_1_Y_024:5 inv_1_Y_024:6 748.166142
7 inv_1_Y_024:6 inv_1_Y_024:7 748.166142
8 inv_1_Y_024:7 inv_1_Y_024:8 748.166142
9 inv_1_Y_024:8 inv_1_Y_024:9 748.166142
10 inv_1_Y_024:9 inv_1_Y_024:10 748.166142
11 inv_1_Y_024:10 inv_1_Y_024:11 748.166142
12 inv_1_Y_024:11 inv_1_Y_024:12 748.166142
13 inv_1_Y_024:12 inv_1_Y_024:13 748.166142
14 inv_1_Y_024:13 inv_1_Y_024:14 748.166142
15 inv_1_Y_024:14 inv_1_Y_024:15 748.166142
16 inv_1_Y_024:15 inv_1_Y_024:16 748.166142
17 inv_1_Y_024:16 inv_1_Y_024:17 748.166142
18 inv_1_Y_024:17 inv_1_Y_024:18 748.166142
19 inv_1_Y_024:18 inv_1_Y_024:19 748.166142
20 inv_1_Y_024:19 inv_1_Y_024:20 748.166142
21 inv_1_Y_024:20 inv_1_Y_024:21 748.166142
22 inv_1_Y_024:21 inv_1_Y_024:22 748.166142
23 inv_1_Y_024:22 inv_1_Y_024:23 748.166142
24 inv_1_Y_024:23 inv_1_Y_024:24 748.166142
25 inv_1_Y_024:24 inv_1_Y_024:25 716.992553
26 inv_1_Y_024:25 inv_1_Y_024:26 716.992553
27 inv_1_Y_024:26 inv_1_Y_024:27 716.992553
28 inv_1_Y_024:27 inv_1_Y_024:28 716.992553
29 inv_1_Y_024:28 inv_1_Y_024:29 716.992553
30 inv_1_Y_024:29 inv_1_Y_024:30 716.992553
31 inv_1_Y_024:30 inv_1_Y_024:31 716.992553
32 inv_1_Y_024:31 inv_1_Y_024:32 716.992553
33 inv_1_Y_024:32 inv_1_Y_024:33 716.992553
34 inv_1_Y_024:33 inv_1_Y_024:34 716.992553
35 inv_1_Y_024:34 inv_1_Y_024:35 716.992553
36 inv_1_Y_024:35 inv_1_Y_024:36 716.992553
37 inv_1_Y_024:36 inv_1_Y_024:37 716.992553
38 inv_1_Y_024:37 inv_1_Y_024:38 716.992553
39 inv_1_Y_024:38 inv_1_Y_024:39 716.992553
40 inv_1_Y_024:39 inv_1_Y_024:40 716.992553
41 inv_1_Y_024:40 inv_1_Y_024:41 716.992553
42 inv_1_Y_024:41 inv_1_Y_024:42 716.992553
43 inv_1_Y_024:42 inv_1_Y_024:43 716.992553
44 inv_1_Y_024:43 inv_1_Y_024:44 716.992553
45 inv_1_Y_024:44 inv_1_Y_024:45 716.992553
46 inv_1_Y_024:45 inv_1_Y_024:46 716.992553
47 inv_1_Y_024:46 inv_1_Y_024:47 716.992553
48 inv_1_Y_024:47 inv_1_Y_024:48 716.992553
49 inv_1_Y_024:48 u1:B 0
50 inv_1_Y_024:36 inv_1_Y_024:49 716.992553
51 inv_1_Y_024:49 inv_1_Y_024:50 716.992553
52 inv_1_Y_024:50 inv_1_Y_024:51 716.992553
53 inv_1_Y_024:51 inv_1_Y_024:52 716.992553
54 inv_1_Y_024:52 inv_1_Y_024:53 716.992553
55 inv_1_Y_024:53 inv_1_Y_024:54 716.992553
56 inv_1_Y_024:54 inv_1_Y_024:55 716.992553
57 inv_1_Y_024:55 inv_1_Y_024:56 716.992553
58 inv_1_Y_024:56 inv_1_Y_024:57 716.992553
59 inv_1_Y_024:57 inv_1_Y_024:58 716.992553
60 inv_1_Y_024:58 inv_1_Y_024:59 716.992553
61 inv_1_Y_024:59 inv_1_Y_024:60 716.992553
62 inv_1_Y_024:60 u2:A 0
63 inv_1_Y_024:24 inv_1_Y_024:61 716.992553
64 inv_1_Y_024:61 inv_1_Y_024:62 716.992553
65 inv_1_Y_024:62 inv_1_Y_024:63 716.992553
66 inv_1_Y_024:63 inv_1_Y_024:64 716.992553
67 inv_1_Y_024:64 inv_1_Y_024:65 716.992553
68 inv_1_Y_024:65 inv_1_Y_024:66 716.992553
69 inv_1_Y_024:66 inv_1_Y_024:67 716.992553
70 inv_1_Y_024:67 inv_1_Y_024:68 716.992553
71 inv_1_Y_024:68 inv_1_Y_024:69 716.992553
72 inv_1_Y_024:69 inv_1_Y_024:70 716.992553
73 inv_1_Y_024:70 inv_1_Y_024:71 716.992553
74 inv_1_Y_024:71 inv_1_Y_024:72 716.992553
75 inv_1_Y_024:72 inv_1_Y_024:73 716.992553
76 inv_1_Y_024:73 inv_1_Y_024:74 716.992553
77 inv_1_Y_024:74 inv_1_Y_024:75 716.992553
78 inv_1_Y_024:75 inv_1_Y_024:76 716.992553
79 inv_1_Y_024:76 inv_1_Y_024:77 716.992553
80 inv_1_Y_024:77 inv_1_Y_024:78 716.992553
81 inv_1_Y_024:78 inv_1_Y_024:79 716.992553
82 inv_1_Y_024:79 inv_1_Y_024:80 716.992553
83 inv_1_Y_024:80 inv_1_Y_024:81 716.992553
84 inv_1_Y_024:81 inv_1_Y_024:82 716.992553
85 inv_1_Y_024:82 inv_1_Y_024:83 716.992553
86 inv_1_Y_024:83 inv_1_Y_024:84 716.992553
87 inv_1_Y_024:84 u3:B 0
88 inv_1_Y_024:72 inv_1_Y_024:85 716.992553
89 inv_1_Y_024:85 inv_1_Y_024:86 716.992553
90 inv_1_Y_024:86 inv_1_Y_024:87 716.992553
91 inv_1_Y_024:87 inv_1_Y_024:88 716.992553
92 inv_1_Y_024:88 inv_1_Y_024:89 716.992553
93 inv_1_Y_024:89 inv_1_Y_024:90 716.992553
94 inv_1_Y_024:90 inv_1_Y_024:91 716.992553
95 inv_1_Y_024:91 inv_1_Y_024:92 716.992553
96 inv_1_Y_024:92 inv_1_Y_024:93 716.992553
97 inv_1_Y_024:93 inv_1_Y_024:94 716.992553
98 inv_1_Y_024:94 inv_1_Y_024:95 716.992553
99 inv_1_Y_024:95 inv_1_Y_024:96 716.992553
100 inv_1_Y_024:96 u4:B 0
*END
