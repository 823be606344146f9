// Written by abceff nets -seed 1
// Case net buf_1_X_009: buf_1 X driving a htree of fanout 4 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "buf_1_X_009"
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

*D_NET buf_1_X_009 86.689574
*CONN
*I u0:X O *D sky130_fd_sc_hd__buf_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*I u3:B I *D sky130_fd_sc_hd__nand2_1
*I u4:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 buf_1_X_009:1 0.43344787
2 buf_1_X_009:2 0.86689574
3 buf_1_X_009:3 0.86689574
4 buf_1_X_009:4 0.86689574
5 buf_1_X_009:5 0.86689574
6 buf_1_X_009:6 0.86689574
7 buf_1_X_009:7 0.86689574
8 buf_1_X_009:8 0.86689574
9 buf_1_X_009:9 0.86689574
10 buf_1_X_009:10 0.86689574
11 buf_1_X_009:11 0.86689574
12 buf_1_X_009:12 0.86689574
13 buf_1_X_009:13 0.86689574
14 buf_1_X_009:14 0.86689574
15 buf_1_X_009:15 0.86689574
16 buf_1_X_009:16 0.86689574
17 buf_1_X_009:17 0.86689574
18 buf_1_X_009:18 0.86689574
19 buf_1_X_009:19 0.86689574
20 buf_1_X_009:20 0.86689574
21 buf_1_X_009:21 0.86689574
22 buf_1_X_009:22 0.86689574
23 buf_1_X_009:23 0.86689574
24 buf_1_X_009:24 0.86689574
25 buf_1_X_009:25 0.86689574
26 buf_1_X_009:26 1.26700147
27 buf_1_X_009:27 0.833553596
28 buf_1_X_009:28 0.833553596
29 buf_1_X_009:29 0.833553596
30 buf_1_X_009:30 0.833553596
31 buf_1_X_009:31 0.833553596
32 buf_1_X_009:32 0.833553596
33 buf_1_X_009:33 0.833553596
34 buf_1_X_009:34 0.833553596
35 buf_1_X_009:35 0.833553596
36 buf_1_X_009:36 0.833553596
37 buf_1_X_009:37 0.833553596
38 buf_1_X_009:38 0.833553596
39 buf_1_X_009:39 1.25033039
40 buf_1_X_009:40 0.833553596
41 buf_1_X_009:41 0.833553596
42 buf_1_X_009:42 0.833553596
43 buf_1_X_009:43 0.833553596
44 buf_1_X_009:44 0.833553596
45 buf_1_X_009:45 0.833553596
46 buf_1_X_009:46 0.833553596
47 buf_1_X_009:47 0.833553596
48 buf_1_X_009:48 0.833553596
49 buf_1_X_009:49 0.833553596
50 buf_1_X_009:50 0.833553596
51 buf_1_X_009:51 0.833553596
52 buf_1_X_009:52 0.416776798
53 buf_1_X_009:53 0.833553596
54 buf_1_X_009:54 0.833553596
55 buf_1_X_009:55 0.833553596
56 buf_1_X_009:56 0.833553596
57 buf_1_X_009:57 0.833553596
58 buf_1_X_009:58 0.833553596
59 buf_1_X_009:59 0.833553596
60 buf_1_X_009:60 0.833553596
61 buf_1_X_009:61 0.833553596
62 buf_1_X_009:62 0.833553596
63 buf_1_X_009:63 0.833553596
64 buf_1_X_009:64 0.833553596
65 buf_1_X_009:65 0.416776798
66 buf_1_X_009:66 0.833553596
67 buf_1_X_009:67 0.833553596
68 buf_1_X_009:68 0.833553596
69 buf_1_X_009:69 0.833553596
70 buf_1_X_009:70 0.833553596
71 buf_1_X_009:71 0.833553596
72 buf_1_X_009:72 0.833553596
73 buf_1_X_009:73 0.833553596
74 buf_1_X_009:74 0.833553596
75 buf_1_X_009:75 0.833553596
76 buf_1_X_009:76 0.833553596
77 buf_1_X_009:77 0.833553596
78 buf_1_X_009:78 1.25033039
79 buf_1_X_009:79 0.833553596
80 buf_1_X_009:80 0.833553596
81 buf_1_X_009:81 0.833553596
82 buf_1_X_009:82 0.833553596
83 buf_1_X_009:83 0.833553596
84 buf_1_X_009:84 0.833553596
85 buf_1_X_009:85 0.833553596
86 buf_1_X_009:86 0.833553596
87 buf_1_X_009:87 0.833553596
88 buf_1_X_009:88 0.833553596
89 buf_1_X_009:89 0.833553596
90 buf_1_X_009:90 0.833553596
91 buf_1_X_009:91 0.416776798
92 buf_1_X_009:92 0.833553596
93 buf_1_X_009:93 0.833553596
94 buf_1_X_009:94 0.833553596
95 buf_1_X_009:95 0.833553596
96 buf_1_X_009:96 0.833553596
97 buf_1_X_009:97 0.833553596
98 buf_1_X_009:98 0.833553596
99 buf_1_X_009:99 0.833553596
100 buf_1_X_009:100 0.833553596
101 buf_1_X_009:101 0.833553596
102 buf_1_X_009:102 0.833553596
103 buf_1_X_009:103 0.833553596
104 buf_1_X_009:104 0.416776798
*RES
1 u0:X buf_1_X_009:1 0
2 buf_1_X_009:1 buf_1_X_009:2 744.421395
3 buf_1_X_009:2 buf_1_X_009:3 744.421395
4 buf_1_X_009:3 buf_1_X_009:4 744.421395
5 buf_1_X_009:4 buf_1_X_009:5 744.421395
6 buf_1_X_009:5 buf_1_X_009:6 744.421395
7 buf_1_X_009:6 buf_1_X_009:7 744.421395
8 buf_1_X_009:7 buf_1_X_009:8 744.421395
9 buf_1_X_009:8 buf_1_X_009:9 744.421395
10 buf_1_X_009:9 buf_1_X_009:10 744.421395
11 buf_1_X_009:10 buf_1_X_009:11 744.421395
12 buf_1_X_009:11 buf_1_X_009:12 744.421395
13 buf_1_X_009:12 buf_1_X_009:13 744.421395
14 buf_1_X_009:13 buf_1_X_009:14 744.421395
15 buf_1_X_009:14 buf_1_X_009:15 744.421395
16 buf_1_X_009:15 buf_1_X_009:16 744.421395
17 buf_1_X_009:16 buf_1_X_009:17 744.421395
18 buf_1_X_009:17 buf_1_X_009:18 744.421395
19 buf_1_X_009:18 buf_1_X_009:19 744.421395
20 buf_1_X_009:19 buf_1_X_009:20 744.421395
21 buf_1_X_009:20 buf_1_X_009:21 744.421395
22 buf_1_X_009:21 buf_1_X_009:22 744.421395
23 buf_1_X_009:22 buf_1_X_009:23 744.421395
24 buf_1_X_009:23 buf_1_X_009:24 744.421395
25 buf_1_X_009:24 buf_1_X_009:25 744.421395
26 buf_1_X_009:25 buf_1_X_009:26 744.421395
27 buf_1_X_009:26 buf_1_X_009:27 715.789803
28 buf_1_X_009:27 buf_1_X_009:28 715.789803
29 buf_1_X_009:28 buf_1_X_009:29 715.789803
30 buf_1_X_009:29 buf_1_X_009:30 715.789803
31 buf_1_X_009:30 buf_1_X_009:31 715.789803
32 buf_1_X_009:31 buf_1_X_009:32 715.789803
33 buf_1_X_009:32 buf_1_X_009:33 715.789803
34 buf_1_X_009:33 buf_1_X_009:34 715.789803
35 buf_1_X_009:34 buf_1_X_009:35 715.789803
36 buf_1_X_009:35 buf_1_X_009:36 715.789803
37 buf_1_X_009:36 buf_1_X_009:37 715.789803
38 buf_1_X_009:37 buf_1_X_009:38 715.789803
39 buf_1_X_009:38 buf_1_X_009:39 715.789803
40 buf_1_X_009:39 buf_1_X_009:40 715.789803
41 buf_1_X_009:40 buf_1_X_009:41 715.789803
42 buf_1_X_009:41 buf_1_X_009:42 715.789803
43 buf_1_X_009:42 buf_1_X_009:43 715.789803
44 buf_1_X_009:43 buf_1_X_009:44 715.789803
45 buf_1_X_009:44 buf_1_X_009:45 715.789803
46 buf_1_X_009:45 buf_1_X_009:46 715.789803
47 buf_1_X_009:46 buf_1_X_009:47 715.789803
48 buf_1_X_009:47 buf_1_X_009:48 715.789803
49 buf_1_X_009:48 buf_1_X_009:49 715.789803
50 buf_1_X_009:49 buf_1_X_009:50 715.789803
51 buf_1_X_009:50 buf_1_X_009:51 715.789803
52 buf_1_X_009:51 buf_1_X_009:52 715.789803
53 buf_1_X_009:52 u1:B 0
54 buf_1_X_009:39 buf_1_X_009:53 715.789803
55 buf_1_X_009:53 buf_1_X_009:54 715.789803
56 buf_1_X_009:54 buf_1_X_009:55 715.789803
57 buf_1_X_009:55 buf_1_X_009:56 715.789803
58 buf_1_X_009:56 buf_1_X_009:57 715.789803
59 buf_1_X_009:57 buf_1_X_009:58 715.789803
60 buf_1_X_009:58 buf_1_X_009:59 715.789803
61 buf_1_X_009:59 buf_1_X_009:60 715.789803
62 buf_1_X_009:60 buf_1_X_009:61 715.789803
63 buf_1_X_009:61 buf_1_X_009:62 715.789803
64 buf_1_X_009:62 buf_1_X_009:63 715.789803
65 buf_1_X_009:63 buf_1_X_009:64 715.789803
66 buf_1_X_009:64 buf_1_X_009:65 715.789803
67 buf_1_X_009:65 u2:A 0
68 buf_1_X_009:26 buf_1_X_009:66 715.789803
69 buf_1_X_009:66 buf_1_X_009:67 715.789803
70 buf_1_X_009:67 buf_1_X_009:68 715.789803
71 buf_1_X_009:68 buf_1_X_009:69 715.789803
72 buf_1_X_009:69 buf_1_X_009:70 715.789803
73 buf_1_X_009:70 buf_1_X_009:71 715.789803
74 buf_1_X_009:71 buf_1_X_009:72 715.789803
75 buf_1_X_009:72 buf_1_X_009:73 715.789803
76 buf_1_X_009:73 buf_1_X_009:74 715.789803
77 buf_1_X_009:74 buf_1_X_009:75 715.789803
78 buf_1_X_009:75 buf_1_X_009:76 715.789803
79 buf_1_X_009:76 buf_1_X_009:77 715.789803
80 buf_1_X_009:77 buf_1_X_009:78 715.789803
81 buf_1_X_009:78 buf_1_X_009:79 715.789803
82 buf_1_X_009:79 buf_1_X_009:80 715.789803
83 buf_1_X_009:80 buf_1_X_009:81 715.789803
84 buf_1_X_009:81 buf_1_X_009:82 715.789803
85 buf_1_X_009:82 buf_1_X_009:83 715.789803
86 buf_1_X_009:83 buf_1_X_009:84 715.789803
87 buf_1_X_009:84 buf_1_X_009:85 715.789803
88 buf_1_X_009:85 buf_1_X_009:86 715.789803
89 buf_1_X_009:86 buf_1_X_009:87 715.789803
90 buf_1_X_009:87 buf_1_X_009:88 715.789803
91 buf_1_X_009:88 buf_1_X_009:89 715.789803
92 buf_1_X_009:89 buf_1_X_009:90 715.789803
93 buf_1_X_009:90 buf_1_X_009:91 715.789803
94 buf_1_X_009:91 u3:B 0
95 buf_1_X_009:78 buf_1_X_009:92 715.789803
96 buf_1_X_009:92 buf_1_X_009:93 715.789803
97 buf_1_X_009:93 buf_1_X_009:94 715.789803
98 buf_1_X_009:94 buf_1_X_009:95 715.789803
99 buf_1_X_009:95 buf_1_X_009:96 715.789803
100 buf_1_X_009:96 buf_1_X_009:97 715.789803
101 buf_1_X_009:97 buf_1_X_009:98 715.789803
102 buf_1_X_009:98 buf_1_X_009:99 715.789803
103 buf_1_X_009:99 buf_1_X_009:100 715.789803
104 buf_1_X_009:100 buf_1_X_009:101 715.789803
105 buf_1_X_009:101 buf_1_X_009:102 715.789803
106 buf_1_X_009:102 buf_1_X_009:103 715.789803
107 buf_1_X_009:103 buf_1_X_009:104 715.789803
108 buf_1_X_009:104 u4:A 0
*END
