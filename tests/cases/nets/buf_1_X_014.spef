// Written by abceff nets -seed 1
// Case net buf_1_X_014: buf_1 X driving a comb of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "buf_1_X_014"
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

*D_NET buf_1_X_014 99.9857813
*CONN
*I u0:X O *D sky130_fd_sc_hd__buf_1
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 buf_1_X_014:1 0.427289664
2 buf_1_X_014:2 0.854579327
3 buf_1_X_014:3 0.854579327
4 buf_1_X_014:4 0.854579327
5 buf_1_X_014:5 0.854579327
6 buf_1_X_014:6 0.854579327
7 buf_1_X_014:7 0.854579327
8 buf_1_X_014:8 0.854579327
9 buf_1_X_014:9 0.854579327
10 buf_1_X_014:10 0.854579327
11 buf_1_X_014:11 0.854579327
12 buf_1_X_014:12 0.854579327
13 buf_1_X_014:13 0.854579327
14 buf_1_X_014:14 0.854579327
15 buf_1_X_014:15 0.854579327
16 buf_1_X_014:16 0.854579327
17 buf_1_X_014:17 0.854579327
18 buf_1_X_014:18 0.854579327
19 buf_1_X_014:19 0.854579327
20 buf_1_X_014:20 0.854579327
21 buf_1_X_014:21 0.854579327
22 buf_1_X_014:22 0.854579327
23 buf_1_X_014:23 0.854579327
24 buf_1_X_014:24 0.854579327
25 buf_1_X_014:25 0.854579327
26 buf_1_X_014:26 0.854579327
27 buf_1_X_014:27 0.854579327
28 buf_1_X_014:28 0.854579327
29 buf_1_X_014:29 0.854579327
30 buf_1_X_014:30 0.854579327
31 buf_1_X_014:31 0.854579327
32 buf_1_X_014:32 0.854579327
33 buf_1_X_014:33 0.854579327
34 buf_1_X_014:34 0.854579327
35 buf_1_X_014:35 0.854579327
36 buf_1_X_014:36 0.854579327
37 buf_1_X_014:37 0.854579327
38 buf_1_X_014:38 0.854579327
39 buf_1_X_014:39 0.854579327
40 buf_1_X_014:40 1.27118675
41 buf_1_X_014:41 0.833214844
42 buf_1_X_014:42 0.833214844
43 buf_1_X_014:43 0.833214844
44 buf_1_X_014:44 0.833214844
45 buf_1_X_014:45 0.833214844
46 buf_1_X_014:46 0.833214844
47 buf_1_X_014:47 0.833214844
48 buf_1_X_014:48 0.833214844
49 buf_1_X_014:49 0.833214844
50 buf_1_X_014:50 0.833214844
51 buf_1_X_014:51 0.833214844
52 buf_1_X_014:52 0.833214844
53 buf_1_X_014:53 0.833214844
54 buf_1_X_014:54 0.833214844
55 buf_1_X_014:55 0.833214844
56 buf_1_X_014:56 0.833214844
57 buf_1_X_014:57 0.833214844
58 buf_1_X_014:58 0.833214844
59 buf_1_X_014:59 0.833214844
60 buf_1_X_014:60 0.416607422
61 buf_1_X_014:61 0.854579327
62 buf_1_X_014:62 0.854579327
63 buf_1_X_014:63 0.854579327
64 buf_1_X_014:64 0.854579327
65 buf_1_X_014:65 0.854579327
66 buf_1_X_014:66 0.854579327
67 buf_1_X_014:67 0.854579327
68 buf_1_X_014:68 0.854579327
69 buf_1_X_014:69 0.854579327
70 buf_1_X_014:70 0.854579327
71 buf_1_X_014:71 0.854579327
72 buf_1_X_014:72 0.854579327
73 buf_1_X_014:73 0.854579327
74 buf_1_X_014:74 0.854579327
75 buf_1_X_014:75 0.854579327
76 buf_1_X_014:76 0.854579327
77 buf_1_X_014:77 0.854579327
78 buf_1_X_014:78 0.854579327
79 buf_1_X_014:79 0.854579327
80 buf_1_X_014:80 0.854579327
81 buf_1_X_014:81 0.854579327
82 buf_1_X_014:82 0.854579327
83 buf_1_X_014:83 0.854579327
84 buf_1_X_014:84 0.854579327
85 buf_1_X_014:85 0.854579327
86 buf_1_X_014:86 0.854579327
87 buf_1_X_014:87 0.854579327
88 buf_1_X_014:88 0.854579327
89 buf_1_X_014:89 0.854579327
90 buf_1_X_014:90 0.854579327
91 buf_1_X_014:91 0.854579327
92 buf_1_X_014:92 0.854579327
93 buf_1_X_014:93 0.854579327
94 buf_1_X_014:94 0.854579327
95 buf_1_X_014:95 0.854579327
96 buf_1_X_014:96 0.854579327
97 buf_1_X_014:97 0.854579327
98 buf_1_X_014:98 0.854579327
99 buf_1_X_014:99 0.843897085
100 buf_1_X_014:100 0.833214844
101 buf_1_X_014:101 0.833214844
102 buf_1_X_014:102 0.833214844
103 buf_1_X_014:103 0.833214844
104 buf_1_X_014:104 0.833214844
105 buf_1_X_014:105 0.833214844
106 buf_1_X_014:106 0.833214844
107 buf_1_X_014:107 0.833214844
108 buf_1_X_014:108 0.833214844
109 buf_1_X_014:109 0.833214844
110 buf_1_X_014:110 0.833214844
111 buf_1_X_014:111 0.833214844
112 buf_1_X_014:112 0.833214844
113 buf_1_X_014:113 0.833214844
114 buf_1_X_014:114 0.833214844
115 buf_1_X_014:115 0.833214844
116 buf_1_X_014:116 0.833214844
117 buf_1_X_014:117 0.833214844
118 buf_1_X_014:118 0.833214844
119 buf_1_X_014:119 0.416607422
*RES
1 u0:X buf_1_X_014:1 0
2 buf_1_X_014:1 buf_1_X_014:2 733.845035
3 buf_1_X_014:2 buf_1_X_014:3 733.845035
4 buf_1_X_014:3 buf_1_X_014:4 733.845035
5 buf_1_X_014:4 buf_1_X_014:5 733.845035
6 buf_1_X_014:5 buf_1_X_014:6 733.845035
7 buf_1_X_014:6 buf_1_X_014:7 733.845035
8 buf_1_X_014:7 buf_1_X_014:8 733.845035
9 buf_1_X_014:8 buf_1_X_014:9 733.845035
10 buf_1_X_014:9 buf_1_X_014:10 733.845035
11 buf_1_X_014:10 buf_1_X_014:11 733.845035
12 buf_1_X_014:11 buf_1_X_014:12 733.845035
13 buf_1_X_014:12 buf_1_X_014:13 733.845035
14 buf_1_X_014:13 buf_1_X_014:14 733.845035
15 buf_1_X_014:14 buf_1_X_014:15 733.845035
16 buf_1_X_014:15 buf_1_X_014:16 733.845035
17 buf_1_X_014:16 buf_1_X_014:17 733.845035
18 buf_1_X_014:17 buf_1_X_014:18 733.845035
19 buf_1_X_014:18 buf_1_X_014:19 733.845035
20 buf_1_X_014:19 buf_1_X_014:20 733.845035
21 buf_1_X_014:20 buf_1_X_014:21 733.845035
22 buf_1_X_014:21 buf_1_X_014:22 733.845035
23 buf_1_X_014:22 buf_1_X_014:23 733.845035
24 buf_1_X_014:23 buf_1_X_014:24 733.845035
25 buf_1_X_014:24 buf_1_X_014:25 733.845035
26 buf_1_X_014:25 buf_1_X_014:26 733.845035
27 buf_1_X_014:26 buf_1_X_014:27 733.845035
28 buf_1_X_014:27 buf_1_X_014:28 733.845035
29 buf_1_X_014:28 buf_1_X_014:29 733.845035
30 buf_1_X_014:29 buf_1_X_014:30 733.845035
31 buf_1_X_014:30 buf_1_X_014:31 733.845035
32 buf_1_X_014:31 buf_1_X_014:32 733.845035
33 buf_1_X_014:32 buf_1_X_014:33 733.845035
34 buf_1_X_014:33 buf_1_X_014:34 733.845035
35 buf_1_X_014:34 buf_1_X_014:35 733.845035
36 buf_1_X_014:35 buf_1_X_014:36 733.845035
37 buf_1_X_014:36 buf_1_X_014:37 733.845035
38 buf_1_X_014:37 buf_1_X_014:38 733.845035
39 buf_1_X_014:38 buf_1_X_014:39 733.845035
40 buf_1_X_014:39 buf_1_X_014:40 733.845035
41 buf_1_X_014:40 buf_1_X_014:41 715.49891
42 buf_1_X_014:41 buf_1_X_014:42 715.49891
43 buf_1_X_014:42 buf_1_X_014:43 715.49891
44 buf_1_X_014:43 buf_1_X_014:44 715.49891
45 buf_1_X_014:44 buf_1_X_014:45 715.49891
46 buf_1_X_014:45 buf_1_X_014:46 715.49891
47 buf_1_X_014:46 buf_1_X_014:47 715.49891
48 buf_1_X_014:47 buf_1_X_014:48 715.49891
49 buf_1_X_014:48 buf_1_X_014:49 715.49891
50 buf_1_X_014:49 buf_1_X_014:50 715.49891
51 buf_1_X_014:50 buf_1_X_014:51 715.49891
52 buf_1_X_014:51 buf_1_X_014:52 715.49891
53 buf_1_X_014:52 buf_1_X_014:53 715.49891
54 buf_1_X_014:53 buf_1_X_014:54 715.49891
55 buf_1_X_014:54 buf_1_X_014:55 715.49891
56 buf_1_X_014:55 buf_1_X_014:56 715.49891
57 buf_1_X_014:56 buf_1_X_014:57 715.49891
58 buf_1_X_014:57 buf_1_X_014:58 715.49891
59 buf_1_X_014:58 buf_1_X_014:59 715.49891
60 buf_1_X_014:59 buf_1_X_014:60 715.49891
61 buf_1_X_014:60 u1:B 0
62 buf_1_X_014:40 buf_1_X_014:61 733.845035
63 buf_1_X_014:61 buf_1_X_014:62 733.845035
64 buf_1_X_014:62 buf_1_X_014:63 733.845035
65 buf_1_X_014:63 buf_1_X_014:64 733.845035
66 buf_1_X_014:64 buf_1_X_014:65 733.845035
67 buf_1_X_014:65 buf_1_X_014:66 733.845035
68 buf_1_X_014:66 buf_1_X_014:67 733.845035
69 buf_1_X_014:67 buf_1_X_014:68 733.845035
70 buf_1_X_014:68 buf_1_X_014:69 733.845035
71 buf_1_X_014:69 buf_1_X_014:70 733.845035
72 buf_1_X_014:70 buf_1_X_014:71 733.845035
73 buf_1_X_014:71 buf_1_X_014:72 733.845035
74 buf_1_X_014:72 buf_1_X_014:73 733.845035
75 buf_1_X_014:73 buf_1_X_014:74 733.845035
76 buf_1_X_014:74 buf_1_X_014:75 733.845035
77 buf_1_X_014:75 buf_1_X_014:76 733.845035
78 buf_1_X_014:76 buf_1_X_014:77 733.845035
79 buf_1_X_014:77 buf_1_X_014:78 733.845035
80 buf_1_X_014:78 buf_1_X_014:79 733.845035
81 buf_1_X_014:79 buf_1_X_014:80 733.845035
82 buf_1_X_014:80 buf_1_X_014:81 733.845035
83 buf_1_X_014:81 buf_1_X_014:82 733.845035
84 buf_1_X_014:82 buf_1_X_014:83 733.845035
85 buf_1_X_014:83 buf_1_X_014:84 733.845035
86 buf_1_X_014:84 buf_1_X_014:85 733.845035
87 buf_1_X_014:85 buf_1_X_014:86 733.845035
88 buf_1_X_014:86 buf_1_X_014:87 733.845035
89 buf_1_X_014:87 buf_1_X_014:88 733.845035
90 buf_1_X_014:88 buf_1_X_014:89 733.845035
91 buf_1_X_014:89 buf_1_X_014:90 733.845035
92 buf_1_X_014:90 buf_1_X_014:91 733.845035
93 buf_1_X_014:91 buf_1_X_014:92 733.845035
94 buf_1_X_014:92 buf_1_X_014:93 733.845035
95 buf_1_X_014:93 buf_1_X_014:94 733.845035
96 buf_1_X_014:94 buf_1_X_014:95 733.845035
97 buf_1_X_014:95 buf_1_X_014:96 733.845035
98 buf_1_X_014:96 buf_1_X_014:97 733.845035
99 buf_1_X_014:97 buf_1_X_014:98 733.845035
100 buf_1_X_014:98 buf_1_X_014:99 733.845035
101 buf_1_X_014:99 buf_1_X_014:100 715.49891
102 buf_1_X_014:100 buf_1_X_014:101 715.49891
103 buf_1_X_014:101 buf_1_X_014:102 715.49891
104 buf_1_X_014:102 buf_1_X_014:103 715.49891
105 buf_1_X_014:103 buf_1_X_014:104 715.49891
106 buf_1_X_014:104 buf_1_X_014:105 715.49891
107 buf_1_X_014:105 buf_1_X_014:106 715.49891
108 buf_1_X_014:106 buf_1_X_014:107 715.49891
109 buf_1_X_014:107 buf_1_X_014:108 715.49891
110 buf_1_X_014:108 buf_1_X_014:109 715.49891
111 buf_1_X_014:109 buf_1_X_014:110 715.49891
112 buf_1_X_014:110 buf_1_X_014:111 715.49891
113 buf_1_X_014:111 buf_1_X_014:112 715.49891
114 buf_1_X_014:112 buf_1_X_014:113 715.49891
115 buf_1_X_014:113 buf_1_X_014:114 715.49891
116 buf_1_X_014:114 buf_1_X_014:115 715.49891
117 buf_1_X_014:115 buf_1_X_014:116 715.49891
118 buf_1_X_014:116 buf_1_X_014:117 715.49891
119 buf_1_X_014:117 buf_1_X_014:118 715.49891
120 buf_1_X_014:118 buf_1_X_014:119 715.49891
121 buf_1_X_014:119 u2:B 0
*END
