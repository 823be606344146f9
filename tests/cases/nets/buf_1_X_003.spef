// Written by abceff nets -seed 1
// Case net buf_1_X_003: buf_1 X driving a chain of fanout 2 in met1
*SPEF "IEEE 1481-1998"
*DESIGN "buf_1_X_003"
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

*D_NET buf_1_X_003 93.184413
*CONN
*I u0:X O *D sky130_fd_sc_hd__buf_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 buf_1_X_003:1 0.423565514
2 buf_1_X_003:2 0.847131027
3 buf_1_X_003:3 0.847131027
4 buf_1_X_003:4 0.847131027
5 buf_1_X_003:5 0.847131027
6 buf_1_X_003:6 0.847131027
7 buf_1_X_003:7 0.847131027
8 buf_1_X_003:8 0.847131027
9 buf_1_X_003:9 0.847131027
10 buf_1_X_003:10 0.847131027
11 buf_1_X_003:11 0.847131027
12 buf_1_X_003:12 0.847131027
13 buf_1_X_003:13 0.847131027
14 buf_1_X_003:14 0.847131027
15 buf_1_X_003:15 0.847131027
16 buf_1_X_003:16 0.847131027
17 buf_1_X_003:17 0.847131027
18 buf_1_X_003:18 0.847131027
19 buf_1_X_003:19 0.847131027
20 buf_1_X_003:20 0.847131027
21 buf_1_X_003:21 0.847131027
22 buf_1_X_003:22 0.847131027
23 buf_1_X_003:23 0.847131027
24 buf_1_X_003:24 0.847131027
25 buf_1_X_003:25 0.847131027
26 buf_1_X_003:26 0.847131027
27 buf_1_X_003:27 0.847131027
28 buf_1_X_003:28 0.847131027
29 buf_1_X_003:29 0.847131027
30 buf_1_X_003:30 0.847131027
31 buf_1_X_003:31 0.847131027
32 buf_1_X_003:32 0.847131027
33 buf_1_X_003:33 0.847131027
34 buf_1_X_003:34 0.847131027
35 buf_1_X_003:35 0.847131027
36 buf_1_X_003:36 0.847131027
37 buf_1_X_003:37 0.847131027
38 buf_1_X_003:38 0.847131027
39 buf_1_X_003:39 0.847131027
40 buf_1_X_003:40 0.847131027
41 buf_1_X_003:41 0.847131027
42 buf_1_X_003:42 0.847131027
43 buf_1_X_003:43 0.847131027
44 buf_1_X_003:44 0.847131027
45 buf_1_X_003:45 0.847131027
46 buf_1_X_003:46 0.847131027
47 buf_1_X_003:47 0.847131027
48 buf_1_X_003:48 0.847131027
49 buf_1_X_003:49 0.847131027
50 buf_1_X_003:50 0.847131027
51 buf_1_X_003:51 0.847131027
52 buf_1_X_003:52 0.847131027
53 buf_1_X_003:53 0.847131027
54 buf_1_X_003:54 0.847131027
55 buf_1_X_003:55 0.847131027
56 buf_1_X_003:56 0.847131027
57 buf_1_X_003:57 0.847131027
58 buf_1_X_003:58 0.847131027
59 buf_1_X_003:59 0.847131027
60 buf_1_X_003:60 0.847131027
61 buf_1_X_003:61 0.847131027
62 buf_1_X_003:62 0.847131027
63 buf_1_X_003:63 0.847131027
64 buf_1_X_003:64 0.847131027
65 buf_1_X_003:65 0.847131027
66 buf_1_X_003:66 0.847131027
67 buf_1_X_003:67 0.847131027
68 buf_1_X_003:68 0.847131027
69 buf_1_X_003:69 0.847131027
70 buf_1_X_003:70 0.847131027
71 buf_1_X_003:71 0.847131027
72 buf_1_X_003:72 0.847131027
73 buf_1_X_003:73 0.847131027
74 buf_1_X_003:74 0.847131027
75 buf_1_X_003:75 0.847131027
76 buf_1_X_003:76 0.847131027
77 buf_1_X_003:77 0.847131027
78 buf_1_X_003:78 0.847131027
79 buf_1_X_003:79 0.847131027
80 buf_1_X_003:80 0.847131027
81 buf_1_X_003:81 0.847131027
82 buf_1_X_003:82 0.847131027
83 buf_1_X_003:83 0.847131027
84 buf_1_X_003:84 0.847131027
85 buf_1_X_003:85 0.847131027
86 buf_1_X_003:86 0.847131027
87 buf_1_X_003:87 0.847131027
88 buf_1_X_003:88 0.847131027
89 buf_1_X_003:89 0.847131027
90 buf_1_X_003:90 0.847131027
91 buf_1_X_003:91 0.847131027
92 buf_1_X_003:92 0.847131027
93 buf_1_X_003:93 0.847131027
94 buf_1_X_003:94 0.847131027
95 buf_1_X_003:95 0.847131027
96 buf_1_X_003:96 0.847131027
97 buf_1_X_003:97 0.847131027
98 buf_1_X_003:98 0.847131027
99 buf_1_X_003:99 0.847131027
100 buf_1_X_003:100 0.847131027
101 buf_1_X_003:101 0.847131027
102 buf_1_X_003:102 0.847131027
103 buf_1_X_003:103 0.847131027
104 buf_1_X_003:104 0.847131027
105 buf_1_X_003:105 0.847131027
106 buf_1_X_003:106 0.847131027
107 buf_1_X_003:107 0.847131027
108 buf_1_X_003:108 0.847131027
109 buf_1_X_003:109 0.847131027
110 buf_1_X_003:110 0.847131027
111 buf_1_X_003:111 0.423565514
*RES
1 u0:X buf_1_X_003:1 0
2 buf_1_X_003:1 buf_1_X_003:2 8.92542396
3 buf_1_X_003:2 buf_1_X_003:3 8.92542396
4 buf_1_X_003:3 buf_1_X_003:4 8.92542396
5 buf_1_X_003:4 buf_1_X_003:5 8.92542396
6 buf_1_X_003:5 buf_1_X_003:6 8.92542396
7 buf_1_X_003:6 buf_1_X_003:7 8.92542396
8 buf_1_X_003:7 buf_1_X_003:8 8.92542396
9 buf_1_X_003:8 buf_1_X_003:9 8.92542396
10 buf_1_X_003:9 buf_1_X_003:10 8.92542396
11 buf_1_X_003:10 buf_1_X_003:11 8.92542396
12 buf_1_X_003:11 buf_1_X_003:12 8.92542396
13 buf_1_X_003:12 buf_1_X_003:13 8.92542396
14 buf_1_X_003:13 buf_1_X_003:14 8.92542396
15 buf_1_X_003:14 buf_1_X_003:15 8.92542396
16 buf_1_X_003:15 buf_1_X_003:16 8.92542396
17 buf_1_X_003:16 buf_1_X_003:17 8.92542396
18 buf_1_X_003:17 buf_1_X_003:18 8.92542396
19 buf_1_X_003:18 buf_1_X_003:19 8.92542396
20 buf_1_X_003:19 buf_1_X_003:20 8.92542396
21 buf_1_X_003:20 buf_1_X_003:21 8.92542396
22 buf_1_X_003:21 buf_1_X_003:22 8.92542396
23 buf_1_X_003:22 buf_1_X_003:23 8.92542396
24 buf_1_X_003:23 buf_1_X_003:24 8.92542396
25 buf_1_X_003:24 buf_1_X_003:25 8.92542396
26 buf_1_X_003:25 buf_1_X_003:26 8.92542396
27 buf_1_X_003:26 buf_1_X_003:27 8.92542396
28 buf_1_X_003:27 buf_1_X_003:28 8.92542396
29 buf_1_X_003:28 buf_1_X_003:29 8.92542396
30 buf_1_X_003:29 buf_1_X_003:30 8.92542396
31 buf_1_X_003:30 buf_1_X_003:31 8.92542396
32 buf_1_X_003:31 buf_1_X_003:32 8.92542396
33 buf_1_X_003:32 buf_1_X_003:33 8.92542396
34 buf_1_X_003:33 buf_1_X_003:34 8.92542396
35 buf_1_X_003:34 buf_1_X_003:35 8.92542396
36 buf_1_X_003:35 buf_1_X_003:36 8.92542396
37 buf_1_X_003:36 buf_1_X_003:37 8.92542396
38 buf_1_X_003:37 buf_1_X_003:38 8.92542396
39 buf_1_X_003:38 buf_1_X_003:39 8.92542396
40 buf_1_X_003:39 buf_1_X_003:40 8.92542396
41 buf_1_X_003:40 buf_1_X_003:41 8.92542396
42 buf_1_X_003:41 buf_1_X_003:42 8.92542396
43 buf_1_X_003:42 buf_1_X_003:43 8.92542396
44 buf_1_X_003:43 buf_1_X_003:44 8.92542396
45 buf_1_X_003:44 buf_1_X_003:45 8.92542396
46 buf_1_X_003:45 buf_1_X_003:46 8.92542396
47 buf_1_X_003:46 buf_1_X_003:47 8.92542396
48 buf_1_X_003:47 buf_1_X_003:48 8.92542396
49 buf_1_X_003:48 buf_1_X_003:49 8.92542396
50 buf_1_X_003:49 buf_1_X_003:50 8.92542396
51 buf_1_X_003:50 buf_1_X_003:51 8.92542396
52 buf_1_X_003:51 buf_1_X_003:52 8.92542396
53 buf_1_X_003:52 buf_1_X_003:53 8.92542396
54 buf_1_X_003:53 buf_1_X_003:54 8.92542396
55 buf_1_X_003:54 buf_1_X_003:55 8.92542396
56 buf_1_X_003:55 buf_1_X_003:56 8.92542396
57 buf_1_X_003:56 u1:A 0
58 buf_1_X_003:56 buf_1_X_003:57 8.92542396
59 buf_1_X_003:57 buf_1_X_003:58 8.92542396
60 buf_1_X_003:58 buf_1_X_003:59 8.92542396
61 buf_1_X_003:59 buf_1_X_003:60 8.92542396
62 buf_1_X_003:60 buf_1_X_003:61 8.92542396
63 buf_1_X_003:61 buf_1_X_003:62 8.92542396
64 buf_1_X_003:62 buf_1_X_003:63 8.92542396
65 buf_1_X_003:63 buf_1_X_003:64 8.92542396
66 buf_1_X_003:64 buf_1_X_003:65 8.92542396
67 buf_1_X_003:65 buf_1_X_003:66 8.92542396
68 buf_1_X_003:66 buf_1_X_003:67 8.92542396
69 buf_1_X_003:67 buf_1_X_003:68 8.92542396
70 buf_1_X_003:68 buf_1_X_003:69 8.92542396
71 buf_1_X_003:69 buf_1_X_003:70 8.92542396
72 buf_1_X_003:70 buf_1_X_003:71 8.92542396
73 buf_1_X_003:71 buf_1_X_003:72 8.92542396
74 buf_1_X_003:72 buf_1_X_003:73 8.92542396
75 buf_1_X_003:73 buf_1_X_003:74 8.92542396
76 buf_1_X_003:74 buf_1_X_003:75 8.92542396
77 buf_1_X_003:75 buf_1_X_003:76 8.92542396
78 buf_1_X_003:76 buf_1_X_003:77 8.92542396
79 buf_1_X_003:77 buf_1_X_003:78 8.92542396
80 buf_1_X_003:78 buf_1_X_003:79 8.92542396
81 buf_1_X_003:79 buf_1_X_003:80 8.92542396
82 buf_1_X_003:80 buf_1_X_003:81 8.92542396
83 buf_1_X_003:81 buf_1_X_003:82 8.92542396
84 buf_1_X_003:82 buf_1_X_003:83 8.92542396
85 buf_1_X_003:83 buf_1_X_003:84 8.92542396
86 buf_1_X_003:84 buf_1_X_003:85 8.92542396
87 buf_1_X_003:85 buf_1_X_003:86 8.92542396
88 buf_1_X_003:86 buf_1_X_003:87 8.92542396
89 buf_1_X_003:87 buf_1_X_003:88 8.92542396
90 buf_1_X_003:88 buf_1_X_003:89 8.92542396
91 buf_1_X_003:89 buf_1_X_003:90 8.92542396
92 buf_1_X_003:90 buf_1_X_003:91 8.92542396
93 buf_1_X_003:91 buf_1_X_003:92 8.92542396
94 buf_1_X_003:92 buf_1_X_003:93 8.92542396
95 buf_1_X_003:93 buf_1_X_003:94 8.92542396
96 buf_1_X_003:94 buf_1_X_003:95 8.92542396
97 buf_1_X_003:95 buf_1_X_003:96 8.92542396
98 buf_1_X_003:96 buf_1_X_003:97 8.92542396
99 buf_1_X_003:97 buf_1_X_003:98 8.92542396
100 buf_1_X_003:98 buf_1_X_003:99 8.92542396
101 buf_1_X_003:99 buf_1_X_003:100 8.92542396
102 buf_1_X_003:100 buf_1_X_003:101 8.92542396
103 buf_1_X_003:101 buf_1_X_003:102 8.92542396
104 buf_1_X_003:102 buf_1_X_003:103 8.92542396
105 buf_1_X_003:103 buf_1_X_003:104 8.92542396
106 buf_1_X_003:104 buf_1_X_003:105 8.92542396
107 buf_1_X_003:105 buf_1_X_003:106 8.92542396
108 buf_1_X_003:106 buf_1_X_003:107 8.92542396
109 buf_1_X_003:107 buf_1_X_003:108 8.92542396
110 buf_1_X_003:108 buf_1_X_003:109 8.92542396
111 buf_1_X_003:109 buf_1_X_003:110 8.92542396
112 buf_1_X_003:110 buf_1_X_003:111 8.92542396
113 buf_1_X_003:111 u2:A 0
*END
