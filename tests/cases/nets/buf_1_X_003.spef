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

*D_NET buf_1_X_003 91.6511031
*CONN
*I u0:X O *D sky130_fd_sc_hd__buf_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 buf_1_X_003:1 0.416595923
2 buf_1_X_003:2 0.833191847
3 buf_1_X_003:3 0.833191847
4 buf_1_X_003:4 0.833191847
5 buf_1_X_003:5 0.833191847
6 buf_1_X_003:6 0.833191847
7 buf_1_X_003:7 0.833191847
8 buf_1_X_003:8 0.833191847
9 buf_1_X_003:9 0.833191847
10 buf_1_X_003:10 0.833191847
11 buf_1_X_003:11 0.833191847
12 buf_1_X_003:12 0.833191847
13 buf_1_X_003:13 0.833191847
14 buf_1_X_003:14 0.833191847
15 buf_1_X_003:15 0.833191847
16 buf_1_X_003:16 0.833191847
17 buf_1_X_003:17 0.833191847
18 buf_1_X_003:18 0.833191847
19 buf_1_X_003:19 0.833191847
20 buf_1_X_003:20 0.833191847
21 buf_1_X_003:21 0.833191847
22 buf_1_X_003:22 0.833191847
23 buf_1_X_003:23 0.833191847
24 buf_1_X_003:24 0.833191847
25 buf_1_X_003:25 0.833191847
26 buf_1_X_003:26 0.833191847
27 buf_1_X_003:27 0.833191847
28 buf_1_X_003:28 0.833191847
29 buf_1_X_003:29 0.833191847
30 buf_1_X_003:30 0.833191847
31 buf_1_X_003:31 0.833191847
32 buf_1_X_003:32 0.833191847
33 buf_1_X_003:33 0.833191847
34 buf_1_X_003:34 0.833191847
35 buf_1_X_003:35 0.833191847
36 buf_1_X_003:36 0.833191847
37 buf_1_X_003:37 0.833191847
38 buf_1_X_003:38 0.833191847
39 buf_1_X_003:39 0.833191847
40 buf_1_X_003:40 0.833191847
41 buf_1_X_003:41 0.833191847
42 buf_1_X_003:42 0.833191847
43 buf_1_X_003:43 0.833191847
44 buf_1_X_003:44 0.833191847
45 buf_1_X_003:45 0.833191847
46 buf_1_X_003:46 0.833191847
47 buf_1_X_003:47 0.833191847
48 buf_1_X_003:48 0.833191847
49 buf_1_X_003:49 0.833191847
50 buf_1_X_003:50 0.833191847
51 buf_1_X_003:51 0.833191847
52 buf_1_X_003:52 0.833191847
53 buf_1_X_003:53 0.833191847
54 buf_1_X_003:54 0.833191847
55 buf_1_X_003:55 0.833191847
56 buf_1_X_003:56 0.833191847
57 buf_1_X_003:57 0.833191847
58 buf_1_X_003:58 0.833191847
59 buf_1_X_003:59 0.833191847
60 buf_1_X_003:60 0.833191847
61 buf_1_X_003:61 0.833191847
62 buf_1_X_003:62 0.833191847
63 buf_1_X_003:63 0.833191847
64 buf_1_X_003:64 0.833191847
65 buf_1_X_003:65 0.833191847
66 buf_1_X_003:66 0.833191847
67 buf_1_X_003:67 0.833191847
68 buf_1_X_003:68 0.833191847
69 buf_1_X_003:69 0.833191847
70 buf_1_X_003:70 0.833191847
71 buf_1_X_003:71 0.833191847
72 buf_1_X_003:72 0.833191847
73 buf_1_X_003:73 0.833191847
74 buf_1_X_003:74 0.833191847
75 buf_1_X_003:75 0.833191847
76 buf_1_X_003:76 0.833191847
77 buf_1_X_003:77 0.833191847
78 buf_1_X_003:78 0.833191847
79 buf_1_X_003:79 0.833191847
80 buf_1_X_003:80 0.833191847
81 buf_1_X_003:81 0.833191847
82 buf_1_X_003:82 0.833191847
83 buf_1_X_003:83 0.833191847
84 buf_1_X_003:84 0.833191847
85 buf_1_X_003:85 0.833191847
86 buf_1_X_003:86 0.833191847
87 buf_1_X_003:87 0.833191847
88 buf_1_X_003:88 0.833191847
89 buf_1_X_003:89 0.833191847
90 buf_1_X_003:90 0.833191847
91 buf_1_X_003:91 0.833191847
92 buf_1_X_003:92 0.833191847
93 buf_1_X_003:93 0.833191847
94 buf_1_X_003:94 0.833191847
95 buf_1_X_003:95 0.833191847
96 buf_1_X_003:96 0.833191847
97 buf_1_X_003:97 0.833191847
98 buf_1_X_003:98 0.833191847
99 buf_1_X_003:99 0.833191847
100 buf_1_X_003:100 0.833191847
101 buf_1_X_003:101 0.833191847
102 buf_1_X_003:102 0.833191847
103 buf_1_X_003:103 0.833191847
104 buf_1_X_003:104 0.833191847
105 buf_1_X_003:105 0.833191847
106 buf_1_X_003:106 0.833191847
107 buf_1_X_003:107 0.833191847
108 buf_1_X_003:108 0.833191847
109 buf_1_X_003:109 0.833191847
110 buf_1_X_003:110 0.833191847
111 buf_1_X_003:111 0.416595923
*RES
1 u0:X buf_1_X_003:1 0
2 buf_1_X_003:1 buf_1_X_003:2 8.77855991
3 buf_1_X_003:2 buf_1_X_003:3 8.77855991
4 buf_1_X_003:3 buf_1_X_003:4 8.77855991
5 buf_1_X_003:4 buf_1_X_003:5 8.77855991
6 buf_1_X_003:5 buf_1_X_003:6 8.77855991
7 buf_1_X_003:6 buf_1_X_003:7 8.77855991
8 buf_1_X_003:7 buf_1_X_003:8 8.77855991
9 buf_1_X_003:8 buf_1_X_003:9 8.77855991
10 buf_1_X_003:9 buf_1_X_003:10 8.77855991
11 buf_1_X_003:10 buf_1_X_003:11 8.77855991
12 buf_1_X_003:11 buf_1_X_003:12 8.77855991
13 buf_1_X_003:12 buf_1_X_003:13 8.77855991
14 buf_1_X_003:13 buf_1_X_003:14 8.77855991
15 buf_1_X_003:14 buf_1_X_003:15 8.77855991
16 buf_1_X_003:15 buf_1_X_003:16 8.77855991
17 buf_1_X_003:16 buf_1_X_003:17 8.77855991
18 buf_1_X_003:17 buf_1_X_003:18 8.77855991
19 buf_1_X_003:18 buf_1_X_003:19 8.77855991
20 buf_1_X_003:19 buf_1_X_003:20 8.77855991
21 buf_1_X_003:20 buf_1_X_003:21 8.77855991
22 buf_1_X_003:21 buf_1_X_003:22 8.77855991
23 buf_1_X_003:22 buf_1_X_003:23 8.77855991
24 buf_1_X_003:23 buf_1_X_003:24 8.77855991
25 buf_1_X_003:24 buf_1_X_003:25 8.77855991
26 buf_1_X_003:25 buf_1_X_003:26 8.77855991
27 buf_1_X_003:26 buf_1_X_003:27 8.77855991
28 buf_1_X_003:27 buf_1_X_003:28 8.77855991
29 buf_1_X_003:28 buf_1_X_003:29 8.77855991
30 buf_1_X_003:29 buf_1_X_003:30 8.77855991
31 buf_1_X_003:30 buf_1_X_003:31 8.77855991
32 buf_1_X_003:31 buf_1_X_003:32 8.77855991
33 buf_1_X_003:32 buf_1_X_003:33 8.77855991
34 buf_1_X_003:33 buf_1_X_003:34 8.77855991
35 buf_1_X_003:34 buf_1_X_003:35 8.77855991
36 buf_1_X_003:35 buf_1_X_003:36 8.77855991
37 buf_1_X_003:36 buf_1_X_003:37 8.77855991
38 buf_1_X_003:37 buf_1_X_003:38 8.77855991
39 buf_1_X_003:38 buf_1_X_003:39 8.77855991
40 buf_1_X_003:39 buf_1_X_003:40 8.77855991
41 buf_1_X_003:40 buf_1_X_003:41 8.77855991
42 buf_1_X_003:41 buf_1_X_003:42 8.77855991
43 buf_1_X_003:42 buf_1_X_003:43 8.77855991
44 buf_1_X_003:43 buf_1_X_003:44 8.77855991
45 buf_1_X_003:44 buf_1_X_003:45 8.77855991
46 buf_1_X_003:45 buf_1_X_003:46 8.77855991
47 buf_1_X_003:46 buf_1_X_003:47 8.77855991
48 buf_1_X_003:47 buf_1_X_003:48 8.77855991
49 buf_1_X_003:48 buf_1_X_003:49 8.77855991
50 buf_1_X_003:49 buf_1_X_003:50 8.77855991
51 buf_1_X_003:50 buf_1_X_003:51 8.77855991
52 buf_1_X_003:51 buf_1_X_003:52 8.77855991
53 buf_1_X_003:52 buf_1_X_003:53 8.77855991
54 buf_1_X_003:53 buf_1_X_003:54 8.77855991
55 buf_1_X_003:54 buf_1_X_003:55 8.77855991
56 buf_1_X_003:55 buf_1_X_003:56 8.77855991
57 buf_1_X_003:56 u1:A 0
58 buf_1_X_003:56 buf_1_X_003:57 8.77855991
59 buf_1_X_003:57 buf_1_X_003:58 8.77855991
60 buf_1_X_003:58 buf_1_X_003:59 8.77855991
61 buf_1_X_003:59 buf_1_X_003:60 8.77855991
62 buf_1_X_003:60 buf_1_X_003:61 8.77855991
63 buf_1_X_003:61 buf_1_X_003:62 8.77855991
64 buf_1_X_003:62 buf_1_X_003:63 8.77855991
65 buf_1_X_003:63 buf_1_X_003:64 8.77855991
66 buf_1_X_003:64 buf_1_X_003:65 8.77855991
67 buf_1_X_003:65 buf_1_X_003:66 8.77855991
68 buf_1_X_003:66 buf_1_X_003:67 8.77855991
69 buf_1_X_003:67 buf_1_X_003:68 8.77855991
70 buf_1_X_003:68 buf_1_X_003:69 8.77855991
71 buf_1_X_003:69 buf_1_X_003:70 8.77855991
72 buf_1_X_003:70 buf_1_X_003:71 8.77855991
73 buf_1_X_003:71 buf_1_X_003:72 8.77855991
74 buf_1_X_003:72 buf_1_X_003:73 8.77855991
75 buf_1_X_003:73 buf_1_X_003:74 8.77855991
76 buf_1_X_003:74 buf_1_X_003:75 8.77855991
77 buf_1_X_003:75 buf_1_X_003:76 8.77855991
78 buf_1_X_003:76 buf_1_X_003:77 8.77855991
79 buf_1_X_003:77 buf_1_X_003:78 8.77855991
80 buf_1_X_003:78 buf_1_X_003:79 8.77855991
81 buf_1_X_003:79 buf_1_X_003:80 8.77855991
82 buf_1_X_003:80 buf_1_X_003:81 8.77855991
83 buf_1_X_003:81 buf_1_X_003:82 8.77855991
84 buf_1_X_003:82 buf_1_X_003:83 8.77855991
85 buf_1_X_003:83 buf_1_X_003:84 8.77855991
86 buf_1_X_003:84 buf_1_X_003:85 8.77855991
87 buf_1_X_003:85 buf_1_X_003:86 8.77855991
88 buf_1_X_003:86 buf_1_X_003:87 8.77855991
89 buf_1_X_003:87 buf_1_X_003:88 8.77855991
90 buf_1_X_003:88 buf_1_X_003:89 8.77855991
91 buf_1_X_003:89 buf_1_X_003:90 8.77855991
92 buf_1_X_003:90 buf_1_X_003:91 8.77855991
93 buf_1_X_003:91 buf_1_X_003:92 8.77855991
94 buf_1_X_003:92 buf_1_X_003:93 8.77855991
95 buf_1_X_003:93 buf_1_X_003:94 8.77855991
96 buf_1_X_003:94 buf_1_X_003:95 8.77855991
97 buf_1_X_003:95 buf_1_X_003:96 8.77855991
98 buf_1_X_003:96 buf_1_X_003:97 8.77855991
99 buf_1_X_003:97 buf_1_X_003:98 8.77855991
100 buf_1_X_003:98 buf_1_X_003:99 8.77855991
101 buf_1_X_003:99 buf_1_X_003:100 8.77855991
102 buf_1_X_003:100 buf_1_X_003:101 8.77855991
103 buf_1_X_003:101 buf_1_X_003:102 8.77855991
104 buf_1_X_003:102 buf_1_X_003:103 8.77855991
105 buf_1_X_003:103 buf_1_X_003:104 8.77855991
106 buf_1_X_003:104 buf_1_X_003:105 8.77855991
107 buf_1_X_003:105 buf_1_X_003:106 8.77855991
108 buf_1_X_003:106 buf_1_X_003:107 8.77855991
109 buf_1_X_003:107 buf_1_X_003:108 8.77855991
110 buf_1_X_003:108 buf_1_X_003:109 8.77855991
111 buf_1_X_003:109 buf_1_X_003:110 8.77855991
112 buf_1_X_003:110 buf_1_X_003:111 8.77855991
113 buf_1_X_003:111 u2:A 0
*END
