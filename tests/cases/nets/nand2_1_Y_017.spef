// Written by abceff nets -seed 1
// Case net nand2_1_Y_017: nand2_1 Y driving a comb of fanout 8 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand2_1_Y_017"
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

*D_NET nand2_1_Y_017 83.8489615
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand2_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*I u3:A I *D sky130_fd_sc_hd__nand2_1
*I u4:A I *D sky130_fd_sc_hd__xnor2_1
*I u5:A I *D sky130_fd_sc_hd__nand3_1
*I u6:B I *D sky130_fd_sc_hd__xnor2_1
*I u7:A I *D sky130_fd_sc_hd__xnor2_1
*I u8:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 nand2_1_Y_017:1 0.436713341
2 nand2_1_Y_017:2 0.873426683
3 nand2_1_Y_017:3 0.873426683
4 nand2_1_Y_017:4 0.873426683
5 nand2_1_Y_017:5 1.31014002
6 nand2_1_Y_017:6 0.873426683
7 nand2_1_Y_017:7 0.873426683
8 nand2_1_Y_017:8 0.873426683
9 nand2_1_Y_017:9 0.873426683
10 nand2_1_Y_017:10 0.873426683
11 nand2_1_Y_017:11 0.873426683
12 nand2_1_Y_017:12 0.873426683
13 nand2_1_Y_017:13 0.436713341
14 nand2_1_Y_017:14 0.873426683
15 nand2_1_Y_017:15 0.873426683
16 nand2_1_Y_017:16 0.873426683
17 nand2_1_Y_017:17 1.31014002
18 nand2_1_Y_017:18 0.873426683
19 nand2_1_Y_017:19 0.873426683
20 nand2_1_Y_017:20 0.873426683
21 nand2_1_Y_017:21 0.873426683
22 nand2_1_Y_017:22 0.873426683
23 nand2_1_Y_017:23 0.873426683
24 nand2_1_Y_017:24 0.873426683
25 nand2_1_Y_017:25 0.436713341
26 nand2_1_Y_017:26 0.873426683
27 nand2_1_Y_017:27 0.873426683
28 nand2_1_Y_017:28 0.873426683
29 nand2_1_Y_017:29 1.31014002
30 nand2_1_Y_017:30 0.873426683
31 nand2_1_Y_017:31 0.873426683
32 nand2_1_Y_017:32 0.873426683
33 nand2_1_Y_017:33 0.873426683
34 nand2_1_Y_017:34 0.873426683
35 nand2_1_Y_017:35 0.873426683
36 nand2_1_Y_017:36 0.873426683
37 nand2_1_Y_017:37 0.436713341
38 nand2_1_Y_017:38 0.873426683
39 nand2_1_Y_017:39 0.873426683
40 nand2_1_Y_017:40 0.873426683
41 nand2_1_Y_017:41 1.31014002
42 nand2_1_Y_017:42 0.873426683
43 nand2_1_Y_017:43 0.873426683
44 nand2_1_Y_017:44 0.873426683
45 nand2_1_Y_017:45 0.873426683
46 nand2_1_Y_017:46 0.873426683
47 nand2_1_Y_017:47 0.873426683
48 nand2_1_Y_017:48 0.873426683
49 nand2_1_Y_017:49 0.436713341
50 nand2_1_Y_017:50 0.873426683
51 nand2_1_Y_017:51 0.873426683
52 nand2_1_Y_017:52 0.873426683
53 nand2_1_Y_017:53 1.31014002
54 nand2_1_Y_017:54 0.873426683
55 nand2_1_Y_017:55 0.873426683
56 nand2_1_Y_017:56 0.873426683
57 nand2_1_Y_017:57 0.873426683
58 nand2_1_Y_017:58 0.873426683
59 nand2_1_Y_017:59 0.873426683
60 nand2_1_Y_017:60 0.873426683
61 nand2_1_Y_017:61 0.436713341
62 nand2_1_Y_017:62 0.873426683
63 nand2_1_Y_017:63 0.873426683
64 nand2_1_Y_017:64 0.873426683
65 nand2_1_Y_017:65 1.31014002
66 nand2_1_Y_017:66 0.873426683
67 nand2_1_Y_017:67 0.873426683
68 nand2_1_Y_017:68 0.873426683
69 nand2_1_Y_017:69 0.873426683
70 nand2_1_Y_017:70 0.873426683
71 nand2_1_Y_017:71 0.873426683
72 nand2_1_Y_017:72 0.873426683
73 nand2_1_Y_017:73 0.436713341
74 nand2_1_Y_017:74 0.873426683
75 nand2_1_Y_017:75 0.873426683
76 nand2_1_Y_017:76 0.873426683
77 nand2_1_Y_017:77 1.31014002
78 nand2_1_Y_017:78 0.873426683
79 nand2_1_Y_017:79 0.873426683
80 nand2_1_Y_017:80 0.873426683
81 nand2_1_Y_017:81 0.873426683
82 nand2_1_Y_017:82 0.873426683
83 nand2_1_Y_017:83 0.873426683
84 nand2_1_Y_017:84 0.873426683
85 nand2_1_Y_017:85 0.436713341
86 nand2_1_Y_017:86 0.873426683
87 nand2_1_Y_017:87 0.873426683
88 nand2_1_Y_017:88 0.873426683
89 nand2_1_Y_017:89 0.873426683
90 nand2_1_Y_017:90 0.873426683
91 nand2_1_Y_017:91 0.873426683
92 nand2_1_Y_017:92 0.873426683
93 nand2_1_Y_017:93 0.873426683
94 nand2_1_Y_017:94 0.873426683
95 nand2_1_Y_017:95 0.873426683
96 nand2_1_Y_017:96 0.873426683
97 nand2_1_Y_017:97 0.436713341
*RES
1 u0:Y nand2_1_Y_017:1 0
2 nand2_1_Y_017:1 nand2_1_Y_017:2 750.029651
3 nand2_1_Y_017:2 nand2_1_Y_017:3 750.029651
4 nand2_1_Y_017:3 nand2_1_Y_017:4 750.029651
5 nand2_1_Y_017:4 nand2_1_Y_017:5 750.029651
6 nand2_1_Y_017:5 nand2_1_Y_017:6 750.029651
7 nand2_1_Y_017:6 nand2_1_Y_017:7 750.029651
8 nand2_1_Y_017:7 nand2_1_Y_017:8 750.029651
9 nand2_1_Y_017:8 nand2_1_Y_017:9 750.029651
10 nand2_1_Y_017:9 nand2_1_Y_017:10 750.029651
11 nand2_1_Y_017:10 nand2_1_Y_017:11 750.029651
12 nand2_1_Y_017:11 nand2_1_Y_017:12 750.029651
13 nand2_1_Y_017:12 nand2_1_Y_017:13 750.029651
14 nand2_1_Y_017:13 u1:B 0
15 nand2_1_Y_017:5 nand2_1_Y_017:14 750.029651
16 nand2_1_Y_017:14 nand2_1_Y_017:15 750.029651
17 nand2_1_Y_017:15 nand2_1_Y_017:16 750.029651
18 nand2_1_Y_017:16 nand2_1_Y_017:17 750.029651
19 nand2_1_Y_017:17 nand2_1_Y_017:18 750.029651
20 nand2_1_Y_017:18 nand2_1_Y_017:19 750.029651
21 nand2_1_Y_017:19 nand2_1_Y_017:20 750.029651
22 nand2_1_Y_017:20 nand2_1_Y_017:21 750.029651
23 nand2_1_Y_017:21 nand2_1_Y_017:22 750.029651
24 nand2_1_Y_017:22 nand2_1_Y_017:23 750.029651
25 nand2_1_Y_017:23 nand2_1_Y_017:24 750.029651
26 nand2_1_Y_017:24 nand2_1_Y_017:25 750.029651
27 nand2_1_Y_017:25 u2:A 0
28 nand2_1_Y_017:17 nand2_1_Y_017:26 750.029651
29 nand2_1_Y_017:26 nand2_1_Y_017:27 750.029651
30 nand2_1_Y_017:27 nand2_1_Y_017:28 750.029651
31 nand2_1_Y_017:28 nand2_1_Y_017:29 750.029651
32 nand2_1_Y_017:29 nand2_1_Y_017:30 750.029651
33 nand2_1_Y_017:30 nand2_1_Y_017:31 750.029651
34 nand2_1_Y_017:31 nand2_1_Y_017:32 750.029651
35 nand2_1_Y_017:32 nand2_1_Y_017:33 750.029651
36 nand2_1_Y_017:33 nand2_1_Y_017:34 750.029651
37 nand2_1_Y_017:34 nand2_1_Y_017:35 750.029651
38 nand2_1_Y_017:35 nand2_1_Y_017:36 750.029651
39 nand2_1_Y_017:36 nand2_1_Y_017:37 750.029651
40 nand2_1_Y_017:37 u3:A 0
41 nand2_1_Y_017:29 nand2_1_Y_017:38 750.029651
42 nand2_1_Y_017:38 nand2_1_Y_017:39 750.029651
43 nand2_1_Y_017:39 nand2_1_Y_017:40 750.029651
44 nand2_1_Y_017:40 nand2_1_Y_017:41 750.029651
45 nand2_1_Y_017:41 nand2_1_Y_017:42 750.029651
46 nand2_1_Y_017:42 nand2_1_Y_017:43 750.029651
47 nand2_1_Y_017:43 nand2_1_Y_017:44 750.029651
48 nand2_1_Y_017:44 nand2_1_Y_017:45 750.029651
49 nand2_1_Y_017:45 nand2_1_Y_017:46 750.029651
50 nand2_1_Y_017:46 nand2_1_Y_017:47 750.029651
51 nand2_1_Y_017:47 nand2_1_Y_017:48 750.029651
52 nand2_1_Y_017:48 nand2_1_Y_017:49 750.029651
53 nand2_1_Y_017:49 u4:A 0
54 nand2_1_Y_017:41 nand2_1_Y_017:50 750.029651
55 nand2_1_Y_017:50 nand2_1_Y_017:51 750.029651
56 nand2_1_Y_017:51 nand2_1_Y_017:52 750.029651
57 nand2_1_Y_017:52 nand2_1_Y_017:53 750.029651
58 nand2_1_Y_017:53 nand2_1_Y_017:54 750.029651
59 nand2_1_Y_017:54 nand2_1_Y_017:55 750.029651
60 nand2_1_Y_017:55 nand2_1_Y_017:56 750.029651
61 nand2_1_Y_017:56 nand2_1_Y_017:57 750.029651
62 nand2_1_Y_017:57 nand2_1_Y_017:58 750.029651
63 nand2_1_Y_017:58 nand2_1_Y_017:59 750.029651
64 nand2_1_Y_017:59 nand2_1_Y_017:60 750.029651
65 nand2_1_Y_017:60 nand2_1_Y_017:61 750.029651
66 nand2_1_Y_017:61 u5:A 0
67 nand2_1_Y_017:53 nand2_1_Y_017:62 750.029651
68 nand2_1_Y_017:62 nand2_1_Y_017:63 750.029651
69 nand2_1_Y_017:63 nand2_1_Y_017:64 750.029651
70 nand2_1_Y_017:64 nand2_1_Y_017:65 750.029651
71 nand2_1_Y_017:65 nand2_1_Y_017:66 750.029651
72 nand2_1_Y_017:66 nand2_1_Y_017:67 750.029651
73 nand2_1_Y_017:67 nand2_1_Y_017:68 750.029651
74 nand2_1_Y_017:68 nand2_1_Y_017:69 750.029651
75 nand2_1_Y_017:69 nand2_1_Y_017:70 750.029651
76 nand2_1_Y_017:70 nand2_1_Y_017:71 750.029651
77 nand2_1_Y_017:71 nand2_1_Y_017:72 750.029651
78 nand2_1_Y_017:72 nand2_1_Y_017:73 750.029651
79 nand2_1_Y_017:73 u6:B 0
80 nand2_1_Y_017:65 nand2_1_Y_017:74 750.029651
81 nand2_1_Y_017:74 nand2_1_Y_017:75 750.029651
82 nand2_1_Y_017:75 nand2_1_Y_017:76 750.029651
83 nand2_1_Y_017:76 nand2_1_Y_017:77 750.029651
84 nand2_1_Y_017:77 nand2_1_Y_017:78 750.029651
85 nand2_1_Y_017:78 nand2_1_Y_017:79 750.029651
86 nand2_1_Y_017:79 nand2_1_Y_017:80 750.029651
87 nand2_1_Y_017:80 nand2_1_Y_017:81 750.029651
88 nand2_1_Y_017:81 nand2_1_Y_017:82 750.029651
89 nand2_1_Y_017:82 nand2_1_Y_017:83 750.029651
90 nand2_1_Y_017:83 nand2_1_Y_017:84 750.029651
91 nand2_1_Y_017:84 nand2_1_Y_017:85 750.029651
92 nand2_1_Y_017:85 u7:A 0
93 nand2_1_Y_017:77 nand2_1_Y_017:86 750.029651
94 nand2_1_Y_017:86 nand2_1_Y_017:87 750.029651
95 nand2_1_Y_017:87 nand2_1_Y_017:88 750.029651
96 nand2_1_Y_017:88 nand2_1_Y_017:89 750.029651
97 nand2_1_Y_017:89 nand2_1_Y_017:90 750.029651
98 nand2_1_Y_017:90 nand2_1_Y_017:91 750.029651
99 nand2_1_Y_017:91 nand2_1_Y_017:92 750.029651
100 nand2_1_Y_017:92 nand2_1_Y_017:93 750.029651
101 nand2_1_Y_017:93 nand2_1_Y_017:94 750.029651
102 nand2_1_Y_017:94 nand2_1_Y_017:95 750.029651
103 nand2_1_Y_017:95 nand2_1_Y_017:96 750.029651
104 nand2_1_Y_017:96 nand2_1_Y_017:97 750.029651
105 nand2_1_Y_017:97 u8:B 0
*END
