// Written by abceff nets -seed 1
// Case net buf_1_X_001: buf_1 X driving a chain of fanout 1 in met1
*SPEF "IEEE 1481-1998"
*DESIGN "buf_1_X_001"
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

*D_NET buf_1_X_001 93.1883473
*CONN
*I u0:X O *D sky130_fd_sc_hd__buf_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 buf_1_X_001:1 0.423583397
2 buf_1_X_001:2 0.847166793
3 buf_1_X_001:3 0.847166793
4 buf_1_X_001:4 0.847166793
5 buf_1_X_001:5 0.847166793
6 buf_1_X_001:6 0.847166793
7 buf_1_X_001:7 0.847166793
8 buf_1_X_001:8 0.847166793
9 buf_1_X_001:9 0.847166793
10 buf_1_X_001:10 0.847166793
11 buf_1_X_001:11 0.847166793
12 buf_1_X_001:12 0.847166793
13 buf_1_X_001:13 0.847166793
14 buf_1_X_001:14 0.847166793
15 buf_1_X_001:15 0.847166793
16 buf_1_X_001:16 0.847166793
17 buf_1_X_001:17 0.847166793
18 buf_1_X_001:18 0.847166793
19 buf_1_X_001:19 0.847166793
20 buf_1_X_001:20 0.847166793
21 buf_1_X_001:21 0.847166793
22 buf_1_X_001:22 0.847166793
23 buf_1_X_001:23 0.847166793
24 buf_1_X_001:24 0.847166793
25 buf_1_X_001:25 0.847166793
26 buf_1_X_001:26 0.847166793
27 buf_1_X_001:27 0.847166793
28 buf_1_X_001:28 0.847166793
29 buf_1_X_001:29 0.847166793
30 buf_1_X_001:30 0.847166793
31 buf_1_X_001:31 0.847166793
32 buf_1_X_001:32 0.847166793
33 buf_1_X_001:33 0.847166793
34 buf_1_X_001:34 0.847166793
35 buf_1_X_001:35 0.847166793
36 buf_1_X_001:36 0.847166793
37 buf_1_X_001:37 0.847166793
38 buf_1_X_001:38 0.847166793
39 buf_1_X_001:39 0.847166793
40 buf_1_X_001:40 0.847166793
41 buf_1_X_001:41 0.847166793
42 buf_1_X_001:42 0.847166793
43 buf_1_X_001:43 0.847166793
44 buf_1_X_001:44 0.847166793
45 buf_1_X_001:45 0.847166793
46 buf_1_X_001:46 0.847166793
47 buf_1_X_001:47 0.847166793
48 buf_1_X_001:48 0.847166793
49 buf_1_X_001:49 0.847166793
50 buf_1_X_001:50 0.847166793
51 buf_1_X_001:51 0.847166793
52 buf_1_X_001:52 0.847166793
53 buf_1_X_001:53 0.847166793
54 buf_1_X_001:54 0.847166793
55 buf_1_X_001:55 0.847166793
56 buf_1_X_001:56 0.847166793
57 buf_1_X_001:57 0.847166793
58 buf_1_X_001:58 0.847166793
59 buf_1_X_001:59 0.847166793
60 buf_1_X_001:60 0.847166793
61 buf_1_X_001:61 0.847166793
62 buf_1_X_001:62 0.847166793
63 buf_1_X_001:63 0.847166793
64 buf_1_X_001:64 0.847166793
65 buf_1_X_001:65 0.847166793
66 buf_1_X_001:66 0.847166793
67 buf_1_X_001:67 0.847166793
68 buf_1_X_001:68 0.847166793
69 buf_1_X_001:69 0.847166793
70 buf_1_X_001:70 0.847166793
71 buf_1_X_001:71 0.847166793
72 buf_1_X_001:72 0.847166793
73 buf_1_X_001:73 0.847166793
74 buf_1_X_001:74 0.847166793
75 buf_1_X_001:75 0.847166793
76 buf_1_X_001:76 0.847166793
77 buf_1_X_001:77 0.847166793
78 buf_1_X_001:78 0.847166793
79 buf_1_X_001:79 0.847166793
80 buf_1_X_001:80 0.847166793
81 buf_1_X_001:81 0.847166793
82 buf_1_X_001:82 0.847166793
83 buf_1_X_001:83 0.847166793
84 buf_1_X_001:84 0.847166793
85 buf_1_X_001:85 0.847166793
86 buf_1_X_001:86 0.847166793
87 buf_1_X_001:87 0.847166793
88 buf_1_X_001:88 0.847166793
89 buf_1_X_001:89 0.847166793
90 buf_1_X_001:90 0.847166793
91 buf_1_X_001:91 0.847166793
92 buf_1_X_001:92 0.847166793
93 buf_1_X_001:93 0.847166793
94 buf_1_X_001:94 0.847166793
95 buf_1_X_001:95 0.847166793
96 buf_1_X_001:96 0.847166793
97 buf_1_X_001:97 0.847166793
98 buf_1_X_001:98 0.847166793
99 buf_1_X_001:99 0.847166793
100 buf_1_X_001:100 0.847166793
101 buf_1_X_001:101 0.847166793
102 buf_1_X_001:102 0.847166793
103 buf_1_X_001:103 0.847166793
104 buf_1_X_001:104 0.847166793
105 buf_1_X_001:105 0.847166793
106 buf_1_X_001:106 0.847166793
107 buf_1_X_001:107 0.847166793
108 buf_1_X_001:108 0.847166793
109 buf_1_X_001:109 0.847166793
110 buf_1_X_001:110 0.847166793
111 buf_1_X_001:111 0.423583397
*RES
1 u0:X buf_1_X_001:1 0
2 buf_1_X_001:1 buf_1_X_001:2 8.9258008
3 buf_1_X_001:2 buf_1_X_001:3 8.9258008
4 buf_1_X_001:3 buf_1_X_001:4 8.9258008
5 buf_1_X_001:4 buf_1_X_001:5 8.9258008
6 buf_1_X_001:5 buf_1_X_001:6 8.9258008
7 buf_1_X_001:6 buf_1_X_001:7 8.9258008
8 buf_1_X_001:7 buf_1_X_001:8 8.9258008
9 buf_1_X_001:8 buf_1_X_001:9 8.9258008
10 buf_1_X_001:9 buf_1_X_001:10 8.9258008
11 buf_1_X_001:10 buf_1_X_001:11 8.9258008
12 buf_1_X_001:11 buf_1_X_001:12 8.9258008
13 buf_1_X_001:12 buf_1_X_001:13 8.9258008
14 buf_1_X_001:13 buf_1_X_001:14 8.9258008
15 buf_1_X_001:14 buf_1_X_001:15 8.9258008
16 buf_1_X_001:15 buf_1_X_001:16 8.9258008
17 buf_1_X_001:16 buf_1_X_001:17 8.9258008
18 buf_1_X_001:17 buf_1_X_001:18 8.9258008
19 buf_1_X_001:18 buf_1_X_001:19 8.9258008
20 buf_1_X_001:19 buf_1_X_001:20 8.9258008
21 buf_1_X_001:20 buf_1_X_001:21 8.9258008
22 buf_1_X_001:21 buf_1_X_001:22 8.9258008
23 buf_1_X_001:22 buf_1_X_001:23 8.9258008
24 buf_1_X_001:23 buf_1_X_001:24 8.9258008
25 buf_1_X_001:24 buf_1_X_001:25 8.9258008
26 buf_1_X_001:25 buf_1_X_001:26 8.9258008
27 buf_1_X_001:26 buf_1_X_001:27 8.9258008
28 buf_1_X_001:27 buf_1_X_001:28 8.9258008
29 buf_1_X_001:28 buf_1_X_001:29 8.9258008
30 buf_1_X_001:29 buf_1_X_001:30 8.9258008
31 buf_1_X_001:30 buf_1_X_001:31 8.9258008
32 buf_1_X_001:31 buf_1_X_001:32 8.9258008
33 buf_1_X_001:32 buf_1_X_001:33 8.9258008
34 buf_1_X_001:33 buf_1_X_001:34 8.9258008
35 buf_1_X_001:34 buf_1_X_001:35 8.9258008
36 buf_1_X_001:35 buf_1_X_001:36 8.9258008
37 buf_1_X_001:36 buf_1_X_001:37 8.9258008
38 buf_1_X_001:37 buf_1_X_001:38 8.9258008
39 buf_1_X_001:38 buf_1_X_001:39 8.9258008
40 buf_1_X_001:39 buf_1_X_001:40 8.9258008
41 buf_1_X_001:40 buf_1_X_001:41 8.9258008
42 buf_1_X_001:41 buf_1_X_001:42 8.9258008
43 buf_1_X_001:42 buf_1_X_001:43 8.9258008
44 buf_1_X_001:43 buf_1_X_001:44 8.9258008
45 buf_1_X_001:44 buf_1_X_001:45 8.9258008
46 buf_1_X_001:45 buf_1_X_001:46 8.9258008
47 buf_1_X_001:46 buf_1_X_001:47 8.9258008
48 buf_1_X_001:47 buf_1_X_001:48 8.9258008
49 buf_1_X_001:48 buf_1_X_001:49 8.9258008
50 buf_1_X_001:49 buf_1_X_001:50 8.9258008
51 buf_1_X_001:50 buf_1_X_001:51 8.9258008
52 buf_1_X_001:51 buf_1_X_001:52 8.9258008
53 buf_1_X_001:52 buf_1_X_001:53 8.9258008
54 buf_1_X_001:53 buf_1_X_001:54 8.9258008
55 buf_1_X_001:54 buf_1_X_001:55 8.9258008
56 buf_1_X_001:55 buf_1_X_001:56 8.9258008
57 buf_1_X_001:56 buf_1_X_001:57 8.9258008
58 buf_1_X_001:57 buf_1_X_001:58 8.9258008
59 buf_1_X_001:58 buf_1_X_001:59 8.9258008
60 buf_1_X_001:59 buf_1_X_001:60 8.9258008
61 buf_1_X_001:60 buf_1_X_001:61 8.9258008
62 buf_1_X_001:61 buf_1_X_001:62 8.9258008
63 buf_1_X_001:62 buf_1_X_001:63 8.9258008
64 buf_1_X_001:63 buf_1_X_001:64 8.9258008
65 buf_1_X_001:64 buf_1_X_001:65 8.9258008
66 buf_1_X_001:65 buf_1_X_001:66 8.9258008
67 buf_1_X_001:66 buf_1_X_001:67 8.9258008
68 buf_1_X_001:67 buf_1_X_001:68 8.9258008
69 buf_1_X_001:68 buf_1_X_001:69 8.9258008
70 buf_1_X_001:69 buf_1_X_001:70 8.9258008
71 buf_1_X_001:70 buf_1_X_001:71 8.9258008
72 buf_1_X_001:71 buf_1_X_001:72 8.9258008
73 buf_1_X_001:72 buf_1_X_001:73 8.9258008
74 buf_1_X_001:73 buf_1_X_001:74 8.9258008
75 buf_1_X_001:74 buf_1_X_001:75 8.9258008
76 buf_1_X_001:75 buf_1_X_001:76 8.9258008
77 buf_1_X_001:76 buf_1_X_001:77 8.9258008
78 buf_1_X_001:77 buf_1_X_001:78 8.9258008
79 buf_1_X_001:78 buf_1_X_001:79 8.9258008
80 buf_1_X_001:79 buf_1_X_001:80 8.9258008
81 buf_1_X_001:80 buf_1_X_001:81 8.9258008
82 buf_1_X_001:81 buf_1_X_001:82 8.9258008
83 buf_1_X_001:82 buf_1_X_001:83 8.9258008
84 buf_1_X_001:83 buf_1_X_001:84 8.9258008
85 buf_1_X_001:84 buf_1_X_001:85 8.9258008
86 buf_1_X_001:85 buf_1_X_001:86 8.9258008
87 buf_1_X_001:86 buf_1_X_001:87 8.9258008
88 buf_1_X_001:87 buf_1_X_001:88 8.9258008
89 buf_1_X_001:88 buf_1_X_001:89 8.9258008
90 buf_1_X_001:89 buf_1_X_001:90 8.9258008
91 buf_1_X_001:90 buf_1_X_001:91 8.9258008
92 buf_1_X_001:91 buf_1_X_001:92 8.9258008
93 buf_1_X_001:92 buf_1_X_001:93 8.9258008
94 buf_1_X_001:93 buf_1_X_001:94 8.9258008
95 buf_1_X_001:94 buf_1_X_001:95 8.9258008
96 buf_1_X_001:95 buf_1_X_001:96 8.9258008
97 buf_1_X_001:96 buf_1_X_001:97 8.9258008
98 buf_1_X_001:97 buf_1_X_001:98 8.9258008
99 buf_1_X_001:98 buf_1_X_001:99 8.9258008
100 buf_1_X_001:99 buf_1_X_001:100 8.9258008
101 buf_1_X_001:100 buf_1_X_001:101 8.9258008
102 buf_1_X_001:101 buf_1_X_001:102 8.9258008
103 buf_1_X_001:102 buf_1_X_001:103 8.9258008
104 buf_1_X_001:103 buf_1_X_001:104 8.9258008
105 buf_1_X_001:104 buf_1_X_001:105 8.9258008
106 buf_1_X_001:105 buf_1_X_001:106 8.9258008
107 buf_1_X_001:106 buf_1_X_001:107 8.9258008
108 buf_1_X_001:107 buf_1_X_001:108 8.9258008
109 buf_1_X_001:108 buf_1_X_001:109 8.9258008
110 buf_1_X_001:109 buf_1_X_001:110 8.9258008
111 buf_1_X_001:110 buf_1_X_001:111 8.9258008
112 buf_1_X_001:111 u1:B 0
*END
