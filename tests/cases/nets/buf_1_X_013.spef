// Written by abceff nets -seed 1
// Case net buf_1_X_013: buf_1 X driving a chain of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "buf_1_X_013"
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

*D_NET buf_1_X_013 101.908382
*CONN
*I u0:X O *D sky130_fd_sc_hd__buf_1
*I u1:B I *D sky130_fd_sc_hd__nand3_1
*CAP
1 buf_1_X_013:1 0.435505904
2 buf_1_X_013:2 0.871011809
3 buf_1_X_013:3 0.871011809
4 buf_1_X_013:4 0.871011809
5 buf_1_X_013:5 0.871011809
6 buf_1_X_013:6 0.871011809
7 buf_1_X_013:7 0.871011809
8 buf_1_X_013:8 0.871011809
9 buf_1_X_013:9 0.871011809
10 buf_1_X_013:10 0.871011809
11 buf_1_X_013:11 0.871011809
12 buf_1_X_013:12 0.871011809
13 buf_1_X_013:13 0.871011809
14 buf_1_X_013:14 0.871011809
15 buf_1_X_013:15 0.871011809
16 buf_1_X_013:16 0.871011809
17 buf_1_X_013:17 0.871011809
18 buf_1_X_013:18 0.871011809
19 buf_1_X_013:19 0.871011809
20 buf_1_X_013:20 0.871011809
21 buf_1_X_013:21 0.871011809
22 buf_1_X_013:22 0.871011809
23 buf_1_X_013:23 0.871011809
24 buf_1_X_013:24 0.871011809
25 buf_1_X_013:25 0.871011809
26 buf_1_X_013:26 0.871011809
27 buf_1_X_013:27 0.871011809
28 buf_1_X_013:28 0.871011809
29 buf_1_X_013:29 0.871011809
30 buf_1_X_013:30 0.871011809
31 buf_1_X_013:31 0.871011809
32 buf_1_X_013:32 0.871011809
33 buf_1_X_013:33 0.871011809
34 buf_1_X_013:34 0.871011809
35 buf_1_X_013:35 0.871011809
36 buf_1_X_013:36 0.871011809
37 buf_1_X_013:37 0.871011809
38 buf_1_X_013:38 0.871011809
39 buf_1_X_013:39 0.871011809
40 buf_1_X_013:40 0.871011809
41 buf_1_X_013:41 0.871011809
42 buf_1_X_013:42 0.871011809
43 buf_1_X_013:43 0.871011809
44 buf_1_X_013:44 0.871011809
45 buf_1_X_013:45 0.871011809
46 buf_1_X_013:46 0.871011809
47 buf_1_X_013:47 0.871011809
48 buf_1_X_013:48 0.871011809
49 buf_1_X_013:49 0.871011809
50 buf_1_X_013:50 0.871011809
51 buf_1_X_013:51 0.871011809
52 buf_1_X_013:52 0.871011809
53 buf_1_X_013:53 0.871011809
54 buf_1_X_013:54 0.871011809
55 buf_1_X_013:55 0.871011809
56 buf_1_X_013:56 0.871011809
57 buf_1_X_013:57 0.871011809
58 buf_1_X_013:58 0.871011809
59 buf_1_X_013:59 0.871011809
60 buf_1_X_013:60 0.871011809
61 buf_1_X_013:61 0.871011809
62 buf_1_X_013:62 0.871011809
63 buf_1_X_013:63 0.871011809
64 buf_1_X_013:64 0.871011809
65 buf_1_X_013:65 0.871011809
66 buf_1_X_013:66 0.871011809
67 buf_1_X_013:67 0.871011809
68 buf_1_X_013:68 0.871011809
69 buf_1_X_013:69 0.871011809
70 buf_1_X_013:70 0.871011809
71 buf_1_X_013:71 0.871011809
72 buf_1_X_013:72 0.871011809
73 buf_1_X_013:73 0.871011809
74 buf_1_X_013:74 0.871011809
75 buf_1_X_013:75 0.871011809
76 buf_1_X_013:76 0.871011809
77 buf_1_X_013:77 0.871011809
78 buf_1_X_013:78 0.871011809
79 buf_1_X_013:79 0.871011809
80 buf_1_X_013:80 0.871011809
81 buf_1_X_013:81 0.871011809
82 buf_1_X_013:82 0.871011809
83 buf_1_X_013:83 0.871011809
84 buf_1_X_013:84 0.871011809
85 buf_1_X_013:85 0.871011809
86 buf_1_X_013:86 0.871011809
87 buf_1_X_013:87 0.871011809
88 buf_1_X_013:88 0.871011809
89 buf_1_X_013:89 0.871011809
90 buf_1_X_013:90 0.871011809
91 buf_1_X_013:91 0.871011809
92 buf_1_X_013:92 0.871011809
93 buf_1_X_013:93 0.871011809
94 buf_1_X_013:94 0.871011809
95 buf_1_X_013:95 0.871011809
96 buf_1_X_013:96 0.871011809
97 buf_1_X_013:97 0.871011809
98 buf_1_X_013:98 0.871011809
99 buf_1_X_013:99 0.871011809
100 buf_1_X_013:100 0.871011809
101 buf_1_X_013:101 0.871011809
102 buf_1_X_013:102 0.871011809
103 buf_1_X_013:103 0.871011809
104 buf_1_X_013:104 0.871011809
105 buf_1_X_013:105 0.871011809
106 buf_1_X_013:106 0.871011809
107 buf_1_X_013:107 0.871011809
108 buf_1_X_013:108 0.871011809
109 buf_1_X_013:109 0.871011809
110 buf_1_X_013:110 0.871011809
111 buf_1_X_013:111 0.871011809
112 buf_1_X_013:112 0.871011809
113 buf_1_X_013:113 0.871011809
114 buf_1_X_013:114 0.871011809
115 buf_1_X_013:115 0.871011809
116 buf_1_X_013:116 0.871011809
117 buf_1_X_013:117 0.871011809
118 buf_1_X_013:118 0.435505904
*RES
1 u0:X buf_1_X_013:1 0
2 buf_1_X_013:1 buf_1_X_013:2 747.955949
3 buf_1_X_013:2 buf_1_X_013:3 747.955949
4 buf_1_X_013:3 buf_1_X_013:4 747.955949
5 buf_1_X_013:4 buf_1_X_013:5 747.955949
6 buf_1_X_013:5 buf_1_X_013:6 747.955949
7 buf_1_X_013:6 buf_1_X_013:7 747.955949
8 buf_1_X_013:7 buf_1_X_013:8 747.955949
9 buf_1_X_013:8 buf_1_X_013:9 747.955949
10 buf_1_X_013:9 buf_1_X_013:10 747.955949
11 buf_1_X_013:10 buf_1_X_013:11 747.955949
12 buf_1_X_013:11 buf_1_X_013:12 747.955949
13 buf_1_X_013:12 buf_1_X_013:13 747.955949
14 buf_1_X_013:13 buf_1_X_013:14 747.955949
15 buf_1_X_013:14 buf_1_X_013:15 747.955949
16 buf_1_X_013:15 buf_1_X_013:16 747.955949
17 buf_1_X_013:16 buf_1_X_013:17 747.955949
18 buf_1_X_013:17 buf_1_X_013:18 747.955949
19 buf_1_X_013:18 buf_1_X_013:19 747.955949
20 buf_1_X_013:19 buf_1_X_013:20 747.955949
21 buf_1_X_013:20 buf_1_X_013:21 747.955949
22 buf_1_X_013:21 buf_1_X_013:22 747.955949
23 buf_1_X_013:22 buf_1_X_013:23 747.955949
24 buf_1_X_013:23 buf_1_X_013:24 747.955949
25 buf_1_X_013:24 buf_1_X_013:25 747.955949
26 buf_1_X_013:25 buf_1_X_013:26 747.955949
27 buf_1_X_013:26 buf_1_X_013:27 747.955949
28 buf_1_X_013:27 buf_1_X_013:28 747.955949
29 buf_1_X_013:28 buf_1_X_013:29 747.955949
30 buf_1_X_013:29 buf_1_X_013:30 747.955949
31 buf_1_X_013:30 buf_1_X_013:31 747.955949
32 buf_1_X_013:31 buf_1_X_013:32 747.955949
33 buf_1_X_013:32 buf_1_X_013:33 747.955949
34 buf_1_X_013:33 buf_1_X_013:34 747.955949
35 buf_1_X_013:34 buf_1_X_013:35 747.955949
36 buf_1_X_013:35 buf_1_X_013:36 747.955949
37 buf_1_X_013:36 buf_1_X_013:37 747.955949
38 buf_1_X_013:37 buf_1_X_013:38 747.955949
39 buf_1_X_013:38 buf_1_X_013:39 747.955949
40 buf_1_X_013:39 buf_1_X_013:40 747.955949
41 buf_1_X_013:40 buf_1_X_013:41 747.955949
42 buf_1_X_013:41 buf_1_X_013:42 747.955949
43 buf_1_X_013:42 buf_1_X_013:43 747.955949
44 buf_1_X_013:43 buf_1_X_013:44 747.955949
45 buf_1_X_013:44 buf_1_X_013:45 747.955949
46 buf_1_X_013:45 buf_1_X_013:46 747.955949
47 buf_1_X_013:46 buf_1_X_013:47 747.955949
48 buf_1_X_013:47 buf_1_X_013:48 747.955949
49 buf_1_X_013:48 buf_1_X_013:49 747.955949
50 buf_1_X_013:49 buf_1_X_013:50 747.955949
51 buf_1_X_013:50 buf_1_X_013:51 747.955949
52 buf_1_X_013:51 buf_1_X_013:52 747.955949
53 buf_1_X_013:52 buf_1_X_013:53 747.955949
54 buf_1_X_013:53 buf_1_X_013:54 747.955949
55 buf_1_X_013:54 buf_1_X_013:55 747.955949
56 buf_1_X_013:55 buf_1_X_013:56 747.955949
57 buf_1_X_013:56 buf_1_X_013:57 747.955949
58 buf_1_X_013:57 buf_1_X_013:58 747.955949
59 buf_1_X_013:58 buf_1_X_013:59 747.955949
60 buf_1_X_013:59 buf_1_X_013:60 747.955949
61 buf_1_X_013:60 buf_1_X_013:61 747.955949
62 buf_1_X_013:61 buf_1_X_013:62 747.955949
63 buf_1_X_013:62 buf_1_X_013:63 747.955949
64 buf_1_X_013:63 buf_1_X_013:64 747.955949
65 buf_1_X_013:64 buf_1_X_013:65 747.955949
66 buf_1_X_013:65 buf_1_X_013:66 747.955949
67 buf_1_X_013:66 buf_1_X_013:67 747.955949
68 buf_1_X_013:67 buf_1_X_013:68 747.955949
69 buf_1_X_013:68 buf_1_X_013:69 747.955949
70 buf_1_X_013:69 buf_1_X_013:70 747.955949
71 buf_1_X_013:70 buf_1_X_013:71 747.955949
72 buf_1_X_013:71 buf_1_X_013:72 747.955949
73 buf_1_X_013:72 buf_1_X_013:73 747.955949
74 buf_1_X_013:73 buf_1_X_013:74 747.955949
75 buf_1_X_013:74 buf_1_X_013:75 747.955949
76 buf_1_X_013:75 buf_1_X_013:76 747.955949
77 buf_1_X_013:76 buf_1_X_013:77 747.955949
78 buf_1_X_013:77 buf_1_X_013:78 747.955949
79 buf_1_X_013:78 buf_1_X_013:79 747.955949
80 buf_1_X_013:79 buf_1_X_013:80 747.955949
81 buf_1_X_013:80 buf_1_X_013:81 747.955949
82 buf_1_X_013:81 buf_1_X_013:82 747.955949
83 buf_1_X_013:82 buf_1_X_013:83 747.955949
84 buf_1_X_013:83 buf_1_X_013:84 747.955949
85 buf_1_X_013:84 buf_1_X_013:85 747.955949
86 buf_1_X_013:85 buf_1_X_013:86 747.955949
87 buf_1_X_013:86 buf_1_X_013:87 747.955949
88 buf_1_X_013:87 buf_1_X_013:88 747.955949
89 buf_1_X_013:88 buf_1_X_013:89 747.955949
90 buf_1_X_013:89 buf_1_X_013:90 747.955949
91 buf_1_X_013:90 buf_1_X_013:91 747.955949
92 buf_1_X_013:91 buf_1_X_013:92 747.955949
93 buf_1_X_013:92 buf_1_X_013:93 747.955949
94 buf_1_X_013:93 buf_1_X_013:94 747.955949
95 buf_1_X_013:94 buf_1_X_013:95 747.955949
96 buf_1_X_013:95 buf_1_X_013:96 747.955949
97 buf_1_X_013:96 buf_1_X_013:97 747.955949
98 buf_1_X_013:97 buf_1_X_013:98 747.955949
99 buf_1_X_013:98 buf_1_X_013:99 747.955949
100 buf_1_X_013:99 buf_1_X_013:100 747.955949
101 buf_1_X_013:100 buf_1_X_013:101 747.955949
102 buf_1_X_013:101 buf_1_X_013:102 747.955949
103 buf_1_X_013:102 buf_1_X_013:103 747.955949
104 buf_1_X_013:103 buf_1_X_013:104 747.955949
105 buf_1_X_013:104 buf_1_X_013:105 747.955949
106 buf_1_X_013:105 buf_1_X_013:106 747.955949
107 buf_1_X_013:106 buf_1_X_013:107 747.955949
108 buf_1_X_013:107 buf_1_X_013:108 747.955949
109 buf_1_X_013:108 buf_1_X_013:109 747.955949
110 buf_1_X_013:109 buf_1_X_013:110 747.955949
111 buf_1_X_013:110 buf_1_X_013:111 747.955949
112 buf_1_X_013:111 buf_1_X_013:112 747.955949
113 buf_1_X_013:112 buf_1_X_013:113 747.955949
114 buf_1_X_013:113 buf_1_X_013:114 747.955949
115 buf_1_X_013:114 buf_1_X_013:115 747.955949
116 buf_1_X_013:115 buf_1_X_013:116 747.955949
117 buf_1_X_013:116 buf_1_X_013:117 747.955949
118 buf_1_X_013:117 buf_1_X_013:118 747.955949
119 buf_1_X_013:118 u1:B 0
*END
