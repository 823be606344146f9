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

*D_NET buf_1_X_001 91.3881036
*CONN
*I u0:X O *D sky130_fd_sc_hd__buf_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 buf_1_X_001:1 0.423093072
2 buf_1_X_001:2 0.846186145
3 buf_1_X_001:3 0.846186145
4 buf_1_X_001:4 0.846186145
5 buf_1_X_001:5 0.846186145
6 buf_1_X_001:6 0.846186145
7 buf_1_X_001:7 0.846186145
8 buf_1_X_001:8 0.846186145
9 buf_1_X_001:9 0.846186145
10 buf_1_X_001:10 0.846186145
11 buf_1_X_001:11 0.846186145
12 buf_1_X_001:12 0.846186145
13 buf_1_X_001:13 0.846186145
14 buf_1_X_001:14 0.846186145
15 buf_1_X_001:15 0.846186145
16 buf_1_X_001:16 0.846186145
17 buf_1_X_001:17 0.846186145
18 buf_1_X_001:18 0.846186145
19 buf_1_X_001:19 0.846186145
20 buf_1_X_001:20 0.846186145
21 buf_1_X_001:21 0.846186145
22 buf_1_X_001:22 0.846186145
23 buf_1_X_001:23 0.846186145
24 buf_1_X_001:24 0.846186145
25 buf_1_X_001:25 0.846186145
26 buf_1_X_001:26 0.846186145
27 buf_1_X_001:27 0.846186145
28 buf_1_X_001:28 0.846186145
29 buf_1_X_001:29 0.846186145
30 buf_1_X_001:30 0.846186145
31 buf_1_X_001:31 0.846186145
32 buf_1_X_001:32 0.846186145
33 buf_1_X_001:33 0.846186145
34 buf_1_X_001:34 0.846186145
35 buf_1_X_001:35 0.846186145
36 buf_1_X_001:36 0.846186145
37 buf_1_X_001:37 0.846186145
38 buf_1_X_001:38 0.846186145
39 buf_1_X_001:39 0.846186145
40 buf_1_X_001:40 0.846186145
41 buf_1_X_001:41 0.846186145
42 buf_1_X_001:42 0.846186145
43 buf_1_X_001:43 0.846186145
44 buf_1_X_001:44 0.846186145
45 buf_1_X_001:45 0.846186145
46 buf_1_X_001:46 0.846186145
47 buf_1_X_001:47 0.846186145
48 buf_1_X_001:48 0.846186145
49 buf_1_X_001:49 0.846186145
50 buf_1_X_001:50 0.846186145
51 buf_1_X_001:51 0.846186145
52 buf_1_X_001:52 0.846186145
53 buf_1_X_001:53 0.846186145
54 buf_1_X_001:54 0.846186145
55 buf_1_X_001:55 0.846186145
56 buf_1_X_001:56 0.846186145
57 buf_1_X_001:57 0.846186145
58 buf_1_X_001:58 0.846186145
59 buf_1_X_001:59 0.846186145
60 buf_1_X_001:60 0.846186145
61 buf_1_X_001:61 0.846186145
62 buf_1_X_001:62 0.846186145
63 buf_1_X_001:63 0.846186145
64 buf_1_X_001:64 0.846186145
65 buf_1_X_001:65 0.846186145
66 buf_1_X_001:66 0.846186145
67 buf_1_X_001:67 0.846186145
68 buf_1_X_001:68 0.846186145
69 buf_1_X_001:69 0.846186145
70 buf_1_X_001:70 0.846186145
71 buf_1_X_001:71 0.846186145
72 buf_1_X_001:72 0.846186145
73 buf_1_X_001:73 0.846186145
74 buf_1_X_001:74 0.846186145
75 buf_1_X_001:75 0.846186145
76 buf_1_X_001:76 0.846186145
77 buf_1_X_001:77 0.846186145
78 buf_1_X_001:78 0.846186145
79 buf_1_X_001:79 0.846186145
80 buf_1_X_001:80 0.846186145
81 buf_1_X_001:81 0.846186145
82 buf_1_X_001:82 0.846186145
83 buf_1_X_001:83 0.846186145
84 buf_1_X_001:84 0.846186145
85 buf_1_X_001:85 0.846186145
86 buf_1_X_001:86 0.846186145
87 buf_1_X_001:87 0.846186145
88 buf_1_X_001:88 0.846186145
89 buf_1_X_001:89 0.846186145
90 buf_1_X_001:90 0.846186145
91 buf_1_X_001:91 0.846186145
92 buf_1_X_001:92 0.846186145
93 buf_1_X_001:93 0.846186145
94 buf_1_X_001:94 0.846186145
95 buf_1_X_001:95 0.846186145
96 buf_1_X_001:96 0.846186145
97 buf_1_X_001:97 0.846186145
98 buf_1_X_001:98 0.846186145
99 buf_1_X_001:99 0.846186145
100 buf_1_X_001:100 0.846186145
101 buf_1_X_001:101 0.846186145
102 buf_1_X_001:102 0.846186145
103 buf_1_X_001:103 0.846186145
104 buf_1_X_001:104 0.846186145
105 buf_1_X_001:105 0.846186145
106 buf_1_X_001:106 0.846186145
107 buf_1_X_001:107 0.846186145
108 buf_1_X_001:108 0.846186145
109 buf_1_X_001:109 0.423093072
*RES
1 u0:X buf_1_X_001:1 0
2 buf_1_X_001:1 buf_1_X_001:2 8.91546862
3 buf_1_X_001:2 buf_1_X_001:3 8.91546862
4 buf_1_X_001:3 buf_1_X_001:4 8.91546862
5 buf_1_X_001:4 buf_1_X_001:5 8.91546862
6 buf_1_X_001:5 buf_1_X_001:6 8.91546862
7 buf_1_X_001:6 buf_1_X_001:7 8.91546862
8 buf_1_X_001:7 buf_1_X_001:8 8.91546862
9 buf_1_X_001:8 buf_1_X_001:9 8.91546862
10 buf_1_X_001:9 buf_1_X_001:10 8.91546862
11 buf_1_X_001:10 buf_1_X_001:11 8.91546862
12 buf_1_X_001:11 buf_1_X_001:12 8.91546862
13 buf_1_X_001:12 buf_1_X_001:13 8.91546862
14 buf_1_X_001:13 buf_1_X_001:14 8.91546862
15 buf_1_X_001:14 buf_1_X_001:15 8.91546862
16 buf_1_X_001:15 buf_1_X_001:16 8.91546862
17 buf_1_X_001:16 buf_1_X_001:17 8.91546862
18 buf_1_X_001:17 buf_1_X_001:18 8.91546862
19 buf_1_X_001:18 buf_1_X_001:19 8.91546862
20 buf_1_X_001:19 buf_1_X_001:20 8.91546862
21 buf_1_X_001:20 buf_1_X_001:21 8.91546862
22 buf_1_X_001:21 buf_1_X_001:22 8.91546862
23 buf_1_X_001:22 buf_1_X_001:23 8.91546862
24 buf_1_X_001:23 buf_1_X_001:24 8.91546862
25 buf_1_X_001:24 buf_1_X_001:25 8.91546862
26 buf_1_X_001:25 buf_1_X_001:26 8.91546862
27 buf_1_X_001:26 buf_1_X_001:27 8.91546862
28 buf_1_X_001:27 buf_1_X_001:28 8.91546862
29 buf_1_X_001:28 buf_1_X_001:29 8.91546862
30 buf_1_X_001:29 buf_1_X_001:30 8.91546862
31 buf_1_X_001:30 buf_1_X_001:31 8.91546862
32 buf_1_X_001:31 buf_1_X_001:32 8.91546862
33 buf_1_X_001:32 buf_1_X_001:33 8.91546862
34 buf_1_X_001:33 buf_1_X_001:34 8.91546862
35 buf_1_X_001:34 buf_1_X_001:35 8.91546862
36 buf_1_X_001:35 buf_1_X_001:36 8.91546862
37 buf_1_X_001:36 buf_1_X_001:37 8.91546862
38 buf_1_X_001:37 buf_1_X_001:38 8.91546862
39 buf_1_X_001:38 buf_1_X_001:39 8.91546862
40 buf_1_X_001:39 buf_1_X_001:40 8.91546862
41 buf_1_X_001:40 buf_1_X_001:41 8.91546862
42 buf_1_X_001:41 buf_1_X_001:42 8.91546862
43 buf_1_X_001:42 buf_1_X_001:43 8.91546862
44 buf_1_X_001:43 buf_1_X_001:44 8.91546862
45 buf_1_X_001:44 buf_1_X_001:45 8.91546862
46 buf_1_X_001:45 buf_1_X_001:46 8.91546862
47 buf_1_X_001:46 buf_1_X_001:47 8.91546862
48 buf_1_X_001:47 buf_1_X_001:48 8.91546862
49 buf_1_X_001:48 buf_1_X_001:49 8.91546862
50 buf_1_X_001:49 buf_1_X_001:50 8.91546862
51 buf_1_X_001:50 buf_1_X_001:51 8.91546862
52 buf_1_X_001:51 buf_1_X_001:52 8.91546862
53 buf_1_X_001:52 buf_1_X_001:53 8.91546862
54 buf_1_X_001:53 buf_1_X_001:54 8.91546862
55 buf_1_X_001:54 buf_1_X_001:55 8.91546862
56 buf_1_X_001:55 buf_1_X_001:56 8.91546862
57 buf_1_X_001:56 buf_1_X_001:57 8.91546862
58 buf_1_X_001:57 buf_1_X_001:58 8.91546862
59 buf_1_X_001:58 buf_1_X_001:59 8.91546862
60 buf_1_X_001:59 buf_1_X_001:60 8.91546862
61 buf_1_X_001:60 buf_1_X_001:61 8.91546862
62 buf_1_X_001:61 buf_1_X_001:62 8.91546862
63 buf_1_X_001:62 buf_1_X_001:63 8.91546862
64 buf_1_X_001:63 buf_1_X_001:64 8.91546862
65 buf_1_X_001:64 buf_1_X_001:65 8.91546862
66 buf_1_X_001:65 buf_1_X_001:66 8.91546862
67 buf_1_X_001:66 buf_1_X_001:67 8.91546862
68 buf_1_X_001:67 buf_1_X_001:68 8.91546862
69 buf_1_X_001:68 buf_1_X_001:69 8.91546862
70 buf_1_X_001:69 buf_1_X_001:70 8.91546862
71 buf_1_X_001:70 buf_1_X_001:71 8.91546862
72 buf_1_X_001:71 buf_1_X_001:72 8.91546862
73 buf_1_X_001:72 buf_1_X_001:73 8.91546862
74 buf_1_X_001:73 buf_1_X_001:74 8.91546862
75 buf_1_X_001:74 buf_1_X_001:75 8.91546862
76 buf_1_X_001:75 buf_1_X_001:76 8.91546862
77 buf_1_X_001:76 buf_1_X_001:77 8.91546862
78 buf_1_X_001:77 buf_1_X_001:78 8.91546862
79 buf_1_X_001:78 buf_1_X_001:79 8.91546862
80 buf_1_X_001:79 buf_1_X_001:80 8.91546862
81 buf_1_X_001:80 buf_1_X_001:81 8.91546862
82 buf_1_X_001:81 buf_1_X_001:82 8.91546862
83 buf_1_X_001:82 buf_1_X_001:83 8.91546862
84 buf_1_X_001:83 buf_1_X_001:84 8.91546862
85 buf_1_X_001:84 buf_1_X_001:85 8.91546862
86 buf_1_X_001:85 buf_1_X_001:86 8.91546862
87 buf_1_X_001:86 buf_1_X_001:87 8.91546862
88 buf_1_X_001:87 buf_1_X_001:88 8.91546862
89 buf_1_X_001:88 buf_1_X_001:89 8.91546862
90 buf_1_X_001:89 buf_1_X_001:90 8.91546862
91 buf_1_X_001:90 buf_1_X_001:91 8.91546862
92 buf_1_X_001:91 buf_1_X_001:92 8.91546862
93 buf_1_X_001:92 buf_1_X_001:93 8.91546862
94 buf_1_X_001:93 buf_1_X_001:94 8.91546862
95 buf_1_X_001:94 buf_1_X_001:95 8.91546862
96 buf_1_X_001:95 buf_1_X_001:96 8.91546862
97 buf_1_X_001:96 buf_1_X_001:97 8.91546862
98 buf_1_X_001:97 buf_1_X_001:98 8.91546862
99 buf_1_X_001:98 buf_1_X_001:99 8.91546862
100 buf_1_X_001:99 buf_1_X_001:100 8.91546862
101 buf_1_X_001:100 buf_1_X_001:101 8.91546862
102 buf_1_X_001:101 buf_1_X_001:102 8.91546862
103 buf_1_X_001:102 buf_1_X_001:103 8.91546862
104 buf_1_X_001:103 buf_1_X_001:104 8.91546862
105 buf_1_X_001:104 buf_1_X_001:105 8.91546862
106 buf_1_X_001:105 buf_1_X_001:106 8.91546862
107 buf_1_X_001:106 buf_1_X_001:107 8.91546862
108 buf_1_X_001:107 buf_1_X_001:108 8.91546862
109 buf_1_X_001:108 buf_1_X_001:109 8.91546862
110 buf_1_X_001:109 u1:B 0
*END
