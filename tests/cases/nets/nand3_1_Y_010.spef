// Written by abceff nets -seed 1
// Case net nand3_1_Y_010: nand3_1 Y driving a comb of fanout 8 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand3_1_Y_010"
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

*D_NET nand3_1_Y_010 86.4730539
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand3_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*I u3:A I *D sky130_fd_sc_hd__nand2_1
*I u4:B I *D sky130_fd_sc_hd__xnor2_1
*I u5:B I *D sky130_fd_sc_hd__xnor2_1
*I u6:B I *D sky130_fd_sc_hd__nand2_1
*I u7:B I *D sky130_fd_sc_hd__nand2_1
*I u8:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 nand3_1_Y_010:1 0.360304391
2 nand3_1_Y_010:2 0.720608783
3 nand3_1_Y_010:3 0.720608783
4 nand3_1_Y_010:4 0.720608783
5 nand3_1_Y_010:5 0.720608783
6 nand3_1_Y_010:6 1.120947
7 nand3_1_Y_010:7 0.800676425
8 nand3_1_Y_010:8 0.800676425
9 nand3_1_Y_010:9 0.800676425
10 nand3_1_Y_010:10 0.800676425
11 nand3_1_Y_010:11 0.800676425
12 nand3_1_Y_010:12 0.800676425
13 nand3_1_Y_010:13 0.800676425
14 nand3_1_Y_010:14 0.800676425
15 nand3_1_Y_010:15 0.400338213
16 nand3_1_Y_010:16 0.720608783
17 nand3_1_Y_010:17 0.720608783
18 nand3_1_Y_010:18 0.720608783
19 nand3_1_Y_010:19 0.720608783
20 nand3_1_Y_010:20 1.120947
21 nand3_1_Y_010:21 0.800676425
22 nand3_1_Y_010:22 0.800676425
23 nand3_1_Y_010:23 0.800676425
24 nand3_1_Y_010:24 0.800676425
25 nand3_1_Y_010:25 0.800676425
26 nand3_1_Y_010:26 0.800676425
27 nand3_1_Y_010:27 0.800676425
28 nand3_1_Y_010:28 0.800676425
29 nand3_1_Y_010:29 0.400338213
30 nand3_1_Y_010:30 0.720608783
31 nand3_1_Y_010:31 0.720608783
32 nand3_1_Y_010:32 0.720608783
33 nand3_1_Y_010:33 0.720608783
34 nand3_1_Y_010:34 1.120947
35 nand3_1_Y_010:35 0.800676425
36 nand3_1_Y_010:36 0.800676425
37 nand3_1_Y_010:37 0.800676425
38 nand3_1_Y_010:38 0.800676425
39 nand3_1_Y_010:39 0.800676425
40 nand3_1_Y_010:40 0.800676425
41 nand3_1_Y_010:41 0.800676425
42 nand3_1_Y_010:42 0.800676425
43 nand3_1_Y_010:43 0.400338213
44 nand3_1_Y_010:44 0.720608783
45 nand3_1_Y_010:45 0.720608783
46 nand3_1_Y_010:46 0.720608783
47 nand3_1_Y_010:47 0.720608783
48 nand3_1_Y_010:48 1.120947
49 nand3_1_Y_010:49 0.800676425
50 nand3_1_Y_010:50 0.800676425
51 nand3_1_Y_010:51 0.800676425
52 nand3_1_Y_010:52 0.800676425
53 nand3_1_Y_010:53 0.800676425
54 nand3_1_Y_010:54 0.800676425
55 nand3_1_Y_010:55 0.800676425
56 nand3_1_Y_010:56 0.800676425
57 nand3_1_Y_010:57 0.400338213
58 nand3_1_Y_010:58 0.720608783
59 nand3_1_Y_010:59 0.720608783
60 nand3_1_Y_010:60 0.720608783
61 nand3_1_Y_010:61 0.720608783
62 nand3_1_Y_010:62 1.120947
63 nand3_1_Y_010:63 0.800676425
64 nand3_1_Y_010:64 0.800676425
65 nand3_1_Y_010:65 0.800676425
66 nand3_1_Y_010:66 0.800676425
67 nand3_1_Y_010:67 0.800676425
68 nand3_1_Y_010:68 0.800676425
69 nand3_1_Y_010:69 0.800676425
70 nand3_1_Y_010:70 0.800676425
71 nand3_1_Y_010:71 0.400338213
72 nand3_1_Y_010:72 0.720608783
73 nand3_1_Y_010:73 0.720608783
74 nand3_1_Y_010:74 0.720608783
75 nand3_1_Y_010:75 0.720608783
76 nand3_1_Y_010:76 1.120947
77 nand3_1_Y_010:77 0.800676425
78 nand3_1_Y_010:78 0.800676425
79 nand3_1_Y_010:79 0.800676425
80 nand3_1_Y_010:80 0.800676425
81 nand3_1_Y_010:81 0.800676425
82 nand3_1_Y_010:82 0.800676425
83 nand3_1_Y_010:83 0.800676425
84 nand3_1_Y_010:84 0.800676425
85 nand3_1_Y_010:85 0.400338213
86 nand3_1_Y_010:86 0.720608783
87 nand3_1_Y_010:87 0.720608783
88 nand3_1_Y_010:88 0.720608783
89 nand3_1_Y_010:89 0.720608783
90 nand3_1_Y_010:90 1.120947
91 nand3_1_Y_010:91 0.800676425
92 nand3_1_Y_010:92 0.800676425
93 nand3_1_Y_010:93 0.800676425
94 nand3_1_Y_010:94 0.800676425
95 nand3_1_Y_010:95 0.800676425
96 nand3_1_Y_010:96 0.800676425
97 nand3_1_Y_010:97 0.800676425
98 nand3_1_Y_010:98 0.800676425
99 nand3_1_Y_010:99 0.400338213
100 nand3_1_Y_010:100 0.720608783
101 nand3_1_Y_010:101 0.720608783
102 nand3_1_Y_010:102 0.720608783
103 nand3_1_Y_010:103 0.720608783
104 nand3_1_Y_010:104 0.760642604
105 nand3_1_Y_010:105 0.800676425
106 nand3_1_Y_010:106 0.800676425
107 nand3_1_Y_010:107 0.800676425
108 nand3_1_Y_010:108 0.800676425
109 nand3_1_Y_010:109 0.800676425
110 nand3_1_Y_010:110 0.800676425
111 nand3_1_Y_010:111 0.800676425
112 nand3_1_Y_010:112 0.800676425
113 nand3_1_Y_010:113 0.400338213
*RES
1 u0:Y nand3_1_Y_010:1 0
2 nand3_1_Y_010:1 nand3_1_Y_010:2 618.801744
3 nand3_1_Y_010:2 nand3_1_Y_010:3 618.801744
4 nand3_1_Y_010:3 nand3_1_Y_010:4 618.801744
5 nand3_1_Y_010:4 nand3_1_Y_010:5 618.801744
6 nand3_1_Y_010:5 nand3_1_Y_010:6 618.801744
7 nand3_1_Y_010:6 nand3_1_Y_010:7 687.557493
8 nand3_1_Y_010:7 nand3_1_Y_010:8 687.557493
9 nand3_1_Y_010:8 nand3_1_Y_010:9 687.557493
10 nand3_1_Y_010:9 nand3_1_Y_010:10 687.557493
11 nand3_1_Y_010:10 nand3_1_Y_010:11 687.557493
12 nand3_1_Y_010:11 nand3_1_Y_010:12 687.557493
13 nand3_1_Y_010:12 nand3_1_Y_010:13 687.557493
14 nand3_1_Y_010:13 nand3_1_Y_010:14 687.557493
15 nand3_1_Y_010:14 nand3_1_Y_010:15 687.557493
16 nand3_1_Y_010:15 u1:B 0
17 nand3_1_Y_010:6 nand3_1_Y_010:16 618.801744
18 nand3_1_Y_010:16 nand3_1_Y_010:17 618.801744
19 nand3_1_Y_010:17 nand3_1_Y_010:18 618.801744
20 nand3_1_Y_010:18 nand3_1_Y_010:19 618.801744
21 nand3_1_Y_010:19 nand3_1_Y_010:20 618.801744
22 nand3_1_Y_010:20 nand3_1_Y_010:21 687.557493
23 nand3_1_Y_010:21 nand3_1_Y_010:22 687.557493
24 nand3_1_Y_010:22 nand3_1_Y_010:23 687.557493
25 nand3_1_Y_010:23 nand3_1_Y_010:24 687.557493
26 nand3_1_Y_010:24 nand3_1_Y_010:25 687.557493
27 nand3_1_Y_010:25 nand3_1_Y_010:26 687.557493
28 nand3_1_Y_010:26 nand3_1_Y_010:27 687.557493
29 nand3_1_Y_010:27 nand3_1_Y_010:28 687.557493
30 nand3_1_Y_010:28 nand3_1_Y_010:29 687.557493
31 nand3_1_Y_010:29 u2:A 0
32 nand3_1_Y_010:20 nand3_1_Y_010:30 618.801744
33 nand3_1_Y_010:30 nand3_1_Y_010:31 618.801744
34 nand3_1_Y_010:31 nand3_1_Y_010:32 618.801744
35 nand3_1_Y_010:32 nand3_1_Y_010:33 618.801744
36 nand3_1_Y_010:33 nand3_1_Y_010:34 618.801744
37 nand3_1_Y_010:34 nand3_1_Y_010:35 687.557493
38 nand3_1_Y_010:35 nand3_1_Y_010:36 687.557493
39 nand3_1_Y_010:36 nand3_1_Y_010:37 687.557493
40 nand3_1_Y_010:37 nand3_1_Y_010:38 687.557493
41 nand3_1_Y_010:38 nand3_1_Y_010:39 687.557493
42 nand3_1_Y_010:39 nand3_1_Y_010:40 687.557493
43 nand3_1_Y_010:40 nand3_1_Y_010:41 687.557493
44 nand3_1_Y_010:41 nand3_1_Y_010:42 687.557493
45 nand3_1_Y_010:42 nand3_1_Y_010:43 687.557493
46 nand3_1_Y_010:43 u3:A 0
47 nand3_1_Y_010:34 nand3_1_Y_010:44 618.801744
48 nand3_1_Y_010:44 nand3_1_Y_010:45 618.801744
49 nand3_1_Y_010:45 nand3_1_Y_010:46 618.801744
50 nand3_1_Y_010:46 nand3_1_Y_010:47 618.801744
51 nand3_1_Y_010:47 nand3_1_Y_010:48 618.801744
52 nand3_1_Y_010:48 nand3_1_Y_010:49 687.557493
53 nand3_1_Y_010:49 nand3_1_Y_010:50 687.557493
54 nand3_1_Y_010:50 nand3_1_Y_010:51 687.557493
55 nand3_1_Y_010:51 nand3_1_Y_010:52 687.557493
56 nand3_1_Y_010:52 nand3_1_Y_010:53 687.557493
57 nand3_1_Y_010:53 nand3_1_Y_010:54 687.557493
58 nand3_1_Y_010:54 nand3_1_Y_010:55 687.557493
59 nand3_1_Y_010:55 nand3_1_Y_010:56 687.557493
60 nand3_1_Y_010:56 nand3_1_Y_010:57 687.557493
61 nand3_1_Y_010:57 u4:B 0
62 nand3_1_Y_010:48 nand3_1_Y_010:58 618.801744
63 nand3_1_Y_010:58 nand3_1_Y_010:59 618.801744
64 nand3_1_Y_010:59 nand3_1_Y_010:60 618.801744
65 nand3_1_Y_010:60 nand3_1_Y_010:61 618.801744
66 nand3_1_Y_010:61 nand3_1_Y_010:62 618.801744
67 nand3_1_Y_010:62 nand3_1_Y_010:63 687.557493
68 nand3_1_Y_010:63 nand3_1_Y_010:64 687.557493
69 nand3_1_Y_010:64 nand3_1_Y_010:65 687.557493
70 nand3_1_Y_010:65 nand3_1_Y_010:66 687.557493
71 nand3_1_Y_010:66 nand3_1_Y_010:67 687.557493
72 nand3_1_Y_010:67 nand3_1_Y_010:68 687.557493
73 nand3_1_Y_010:68 nand3_1_Y_010:69 687.557493
74 nand3_1_Y_010:69 nand3_1_Y_010:70 687.557493
75 nand3_1_Y_010:70 nand3_1_Y_010:71 687.557493
76 nand3_1_Y_010:71 u5:B 0
77 nand3_1_Y_010:62 nand3_1_Y_010:72 618.801744
78 nand3_1_Y_010:72 nand3_1_Y_010:73 618.801744
79 nand3_1_Y_010:73 nand3_1_Y_010:74 618.801744
80 nand3_1_Y_010:74 nand3_1_Y_010:75 618.801744
81 nand3_1_Y_010:75 nand3_1_Y_010:76 618.801744
82 nand3_1_Y_010:76 nand3_1_Y_010:77 687.557493
83 nand3_1_Y_010:77 nand3_1_Y_010:78 687.557493
84 nand3_1_Y_010:78 nand3_1_Y_010:79 687.557493
85 nand3_1_Y_010:79 nand3_1_Y_010:80 687.557493
86 nand3_1_Y_010:80 nand3_1_Y_010:81 687.557493
87 nand3_1_Y_010:81 nand3_1_Y_010:82 687.557493
88 nand3_1_Y_010:82 nand3_1_Y_010:83 687.557493
89 nand3_1_Y_010:83 nand3_1_Y_010:84 687.557493
90 nand3_1_Y_010:84 nand3_1_Y_010:85 687.557493
91 nand3_1_Y_010:85 u6:B 0
92 nand3_1_Y_010:76 nand3_1_Y_010:86 618.801744
93 nand3_1_Y_010:86 nand3_1_Y_010:87 618.801744
94 nand3_1_Y_010:87 nand3_1_Y_010:88 618.801744
95 nand3_1_Y_010:88 nand3_1_Y_010:89 618.801744
96 nand3_1_Y_010:89 nand3_1_Y_010:90 618.801744
97 nand3_1_Y_010:90 nand3_1_Y_010:91 687.557493
98 nand3_1_Y_010:91 nand3_1_Y_010:92 687.557493
99 nand3_1_Y_010:92 nand3_1_Y_010:93 687.557493
100 nand3_1_Y_010:93 nand3_1_Y_010:94 687.557493
101 nand3_1_Y_010:94 nand3_1_Y_010:95 687.557493
102 nand3_1_Y_010:95 nand3_1_Y_010:96 687.557493
103 nand3_1_Y_010:96 nand3_1_Y_010:97 687.557493
104 nand3_1_Y_010:97 nand3_1_Y_010:98 687.557493
105 nand3_1_Y_010:98 nand3_1_Y_010:99 687.557493
106 nand3_1_Y_010:99 u7:B 0
107 nand3_1_Y_010:90 nand3_1_Y_010:100 618.801744
108 nand3_1_Y_010:100 nand3_1_Y_010:101 618.801744
109 nand3_1_Y_010:101 nand3_1_Y_010:102 618.801744
110 nand3_1_Y_010:102 nand3_1_Y_010:103 618.801744
111 nand3_1_Y_010:103 nand3_1_Y_010:104 618.801744
112 nand3_1_Y_010:104 nand3_1_Y_010:105 687.557493
113 nand3_1_Y_010:105 nand3_1_Y_010:106 687.557493
114 nand3_1_Y_010:106 nand3_1_Y_010:107 687.557493
115 nand3_1_Y_010:107 nand3_1_Y_010:108 687.557493
116 nand3_1_Y_010:108 nand3_1_Y_010:109 687.557493
117 nand3_1_Y_010:109 nand3_1_Y_010:110 687.557493
118 nand3_1_Y_010:110 nand3_1_Y_010:111 687.557493
119 nand3_1_Y_010:111 nand3_1_Y_010:112 687.557493
120 nand3_1_Y_010:112 nand3_1_Y_010:113 687.557493
121 nand3_1_Y_010:113 u8:A 0
*END
