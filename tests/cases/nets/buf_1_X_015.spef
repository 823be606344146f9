// Written by abceff nets -seed 1
// Case net buf_1_X_015: buf_1 X driving a chain of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "buf_1_X_015"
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

*D_NET buf_1_X_015 87.751625
*CONN
*I u0:X O *D sky130_fd_sc_hd__buf_1
*I u1:C I *D sky130_fd_sc_hd__nand3_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 buf_1_X_015:1 0.430155024
2 buf_1_X_015:2 0.860310049
3 buf_1_X_015:3 0.860310049
4 buf_1_X_015:4 0.860310049
5 buf_1_X_015:5 0.860310049
6 buf_1_X_015:6 0.860310049
7 buf_1_X_015:7 0.860310049
8 buf_1_X_015:8 0.860310049
9 buf_1_X_015:9 0.860310049
10 buf_1_X_015:10 0.860310049
11 buf_1_X_015:11 0.860310049
12 buf_1_X_015:12 0.860310049
13 buf_1_X_015:13 0.860310049
14 buf_1_X_015:14 0.860310049
15 buf_1_X_015:15 0.860310049
16 buf_1_X_015:16 0.860310049
17 buf_1_X_015:17 0.860310049
18 buf_1_X_015:18 0.860310049
19 buf_1_X_015:19 0.860310049
20 buf_1_X_015:20 0.860310049
21 buf_1_X_015:21 0.860310049
22 buf_1_X_015:22 0.860310049
23 buf_1_X_015:23 0.860310049
24 buf_1_X_015:24 0.860310049
25 buf_1_X_015:25 0.860310049
26 buf_1_X_015:26 0.860310049
27 buf_1_X_015:27 0.860310049
28 buf_1_X_015:28 0.860310049
29 buf_1_X_015:29 0.860310049
30 buf_1_X_015:30 0.860310049
31 buf_1_X_015:31 0.860310049
32 buf_1_X_015:32 0.860310049
33 buf_1_X_015:33 0.860310049
34 buf_1_X_015:34 0.860310049
35 buf_1_X_015:35 0.860310049
36 buf_1_X_015:36 0.860310049
37 buf_1_X_015:37 0.860310049
38 buf_1_X_015:38 0.860310049
39 buf_1_X_015:39 0.860310049
40 buf_1_X_015:40 0.860310049
41 buf_1_X_015:41 0.860310049
42 buf_1_X_015:42 0.860310049
43 buf_1_X_015:43 0.860310049
44 buf_1_X_015:44 0.860310049
45 buf_1_X_015:45 0.860310049
46 buf_1_X_015:46 0.860310049
47 buf_1_X_015:47 0.860310049
48 buf_1_X_015:48 0.860310049
49 buf_1_X_015:49 0.860310049
50 buf_1_X_015:50 0.860310049
51 buf_1_X_015:51 0.860310049
52 buf_1_X_015:52 0.860310049
53 buf_1_X_015:53 0.860310049
54 buf_1_X_015:54 0.860310049
55 buf_1_X_015:55 0.860310049
56 buf_1_X_015:56 0.860310049
57 buf_1_X_015:57 0.860310049
58 buf_1_X_015:58 0.860310049
59 buf_1_X_015:59 0.860310049
60 buf_1_X_015:60 0.860310049
61 buf_1_X_015:61 0.860310049
62 buf_1_X_015:62 0.860310049
63 buf_1_X_015:63 0.860310049
64 buf_1_X_015:64 0.860310049
65 buf_1_X_015:65 0.860310049
66 buf_1_X_015:66 0.860310049
67 buf_1_X_015:67 0.860310049
68 buf_1_X_015:68 0.860310049
69 buf_1_X_015:69 0.860310049
70 buf_1_X_015:70 0.860310049
71 buf_1_X_015:71 0.860310049
72 buf_1_X_015:72 0.860310049
73 buf_1_X_015:73 0.860310049
74 buf_1_X_015:74 0.860310049
75 buf_1_X_015:75 0.860310049
76 buf_1_X_015:76 0.860310049
77 buf_1_X_015:77 0.860310049
78 buf_1_X_015:78 0.860310049
79 buf_1_X_015:79 0.860310049
80 buf_1_X_015:80 0.860310049
81 buf_1_X_015:81 0.860310049
82 buf_1_X_015:82 0.860310049
83 buf_1_X_015:83 0.860310049
84 buf_1_X_015:84 0.860310049
85 buf_1_X_015:85 0.860310049
86 buf_1_X_015:86 0.860310049
87 buf_1_X_015:87 0.860310049
88 buf_1_X_015:88 0.860310049
89 buf_1_X_015:89 0.860310049
90 buf_1_X_015:90 0.860310049
91 buf_1_X_015:91 0.860310049
92 buf_1_X_015:92 0.860310049
93 buf_1_X_015:93 0.860310049
94 buf_1_X_015:94 0.860310049
95 buf_1_X_015:95 0.860310049
96 buf_1_X_015:96 0.860310049
97 buf_1_X_015:97 0.860310049
98 buf_1_X_015:98 0.860310049
99 buf_1_X_015:99 0.860310049
100 buf_1_X_015:100 0.860310049
101 buf_1_X_015:101 0.860310049
102 buf_1_X_015:102 0.860310049
103 buf_1_X_015:103 0.430155024
*RES
1 u0:X buf_1_X_015:1 0
2 buf_1_X_015:1 buf_1_X_015:2 738.766125
3 buf_1_X_015:2 buf_1_X_015:3 738.766125
4 buf_1_X_015:3 buf_1_X_015:4 738.766125
5 buf_1_X_015:4 buf_1_X_015:5 738.766125
6 buf_1_X_015:5 buf_1_X_015:6 738.766125
7 buf_1_X_015:6 buf_1_X_015:7 738.766125
8 buf_1_X_015:7 buf_1_X_015:8 738.766125
9 buf_1_X_015:8 buf_1_X_015:9 738.766125
10 buf_1_X_015:9 buf_1_X_015:10 738.766125
11 buf_1_X_015:10 buf_1_X_015:11 738.766125
12 buf_1_X_015:11 buf_1_X_015:12 738.766125
13 buf_1_X_015:12 buf_1_X_015:13 738.766125
14 buf_1_X_015:13 buf_1_X_015:14 738.766125
15 buf_1_X_015:14 buf_1_X_015:15 738.766125
16 buf_1_X_015:15 buf_1_X_015:16 738.766125
17 buf_1_X_015:16 buf_1_X_015:17 738.766125
18 buf_1_X_015:17 buf_1_X_015:18 738.766125
19 buf_1_X_015:18 buf_1_X_015:19 738.766125
20 buf_1_X_015:19 buf_1_X_015:20 738.766125
21 buf_1_X_015:20 buf_1_X_015:21 738.766125
22 buf_1_X_015:21 buf_1_X_015:22 738.766125
23 buf_1_X_015:22 buf_1_X_015:23 738.766125
24 buf_1_X_015:23 buf_1_X_015:24 738.766125
25 buf_1_X_015:24 buf_1_X_015:25 738.766125
26 buf_1_X_015:25 buf_1_X_015:26 738.766125
27 buf_1_X_015:26 buf_1_X_015:27 738.766125
28 buf_1_X_015:27 buf_1_X_015:28 738.766125
29 buf_1_X_015:28 buf_1_X_015:29 738.766125
30 buf_1_X_015:29 buf_1_X_015:30 738.766125
31 buf_1_X_015:30 buf_1_X_015:31 738.766125
32 buf_1_X_015:31 buf_1_X_015:32 738.766125
33 buf_1_X_015:32 buf_1_X_015:33 738.766125
34 buf_1_X_015:33 buf_1_X_015:34 738.766125
35 buf_1_X_015:34 buf_1_X_015:35 738.766125
36 buf_1_X_015:35 buf_1_X_015:36 738.766125
37 buf_1_X_015:36 buf_1_X_015:37 738.766125
38 buf_1_X_015:37 buf_1_X_015:38 738.766125
39 buf_1_X_015:38 buf_1_X_015:39 738.766125
40 buf_1_X_015:39 buf_1_X_015:40 738.766125
41 buf_1_X_015:40 buf_1_X_015:41 738.766125
42 buf_1_X_015:41 buf_1_X_015:42 738.766125
43 buf_1_X_015:42 buf_1_X_015:43 738.766125
44 buf_1_X_015:43 buf_1_X_015:44 738.766125
45 buf_1_X_015:44 buf_1_X_015:45 738.766125
46 buf_1_X_015:45 buf_1_X_015:46 738.766125
47 buf_1_X_015:46 buf_1_X_015:47 738.766125
48 buf_1_X_015:47 buf_1_X_015:48 738.766125
49 buf_1_X_015:48 buf_1_X_015:49 738.766125
50 buf_1_X_015:49 buf_1_X_015:50 738.766125
51 buf_1_X_015:50 buf_1_X_015:51 738.766125
52 buf_1_X_015:51 buf_1_X_015:52 738.766125
53 buf_1_X_015:52 u1:C 0
54 buf_1_X_015:52 buf_1_X_015:53 738.766125
55 buf_1_X_015:53 buf_1_X_015:54 738.766125
56 buf_1_X_015:54 buf_1_X_015:55 738.766125
57 buf_1_X_015:55 buf_1_X_015:56 738.766125
58 buf_1_X_015:56 buf_1_X_015:57 738.766125
59 buf_1_X_015:57 buf_1_X_015:58 738.766125
60 buf_1_X_015:58 buf_1_X_015:59 738.766125
61 buf_1_X_015:59 buf_1_X_015:60 738.766125
62 buf_1_X_015:60 buf_1_X_015:61 738.766125
63 buf_1_X_015:61 buf_1_X_015:62 738.766125
64 buf_1_X_015:62 buf_1_X_015:63 738.766125
65 buf_1_X_015:63 buf_1_X_015:64 738.766125
66 buf_1_X_015:64 buf_1_X_015:65 738.766125
67 buf_1_X_015:65 buf_1_X_015:66 738.766125
68 buf_1_X_015:66 buf_1_X_015:67 738.766125
69 buf_1_X_015:67 buf_1_X_015:68 738.766125
70 buf_1_X_015:68 buf_1_X_015:69 738.766125
71 buf_1_X_015:69 buf_1_X_015:70 738.766125
72 buf_1_X_015:70 buf_1_X_015:71 738.766125
73 buf_1_X_015:71 buf_1_X_015:72 738.766125
74 buf_1_X_015:72 buf_1_X_015:73 738.766125
75 buf_1_X_015:73 buf_1_X_015:74 738.766125
76 buf_1_X_015:74 buf_1_X_015:75 738.766125
77 buf_1_X_015:75 buf_1_X_015:76 738.766125
78 buf_1_X_015:76 buf_1_X_015:77 738.766125
79 buf_1_X_015:77 buf_1_X_015:78 738.766125
80 buf_1_X_015:78 buf_1_X_015:79 738.766125
81 buf_1_X_015:79 buf_1_X_015:80 738.766125
82 buf_1_X_015:80 buf_1_X_015:81 738.766125
83 buf_1_X_015:81 buf_1_X_015:82 738.766125
84 buf_1_X_015:82 buf_1_X_015:83 738.766125
85 buf_1_X_015:83 buf_1_X_015:84 738.766125
86 buf_1_X_015:84 buf_1_X_015:85 738.766125
87 buf_1_X_015:85 buf_1_X_015:86 738.766125
88 buf_1_X_015:86 buf_1_X_015:87 738.766125
89 buf_1_X_015:87 buf_1_X_015:88 738.766125
90 buf_1_X_015:88 buf_1_X_015:89 738.766125
91 buf_1_X_015:89 buf_1_X_015:90 738.766125
92 buf_1_X_015:90 buf_1_X_015:91 738.766125
93 buf_1_X_015:91 buf_1_X_015:92 738.766125
94 buf_1_X_015:92 buf_1_X_015:93 738.766125
95 buf_1_X_015:93 buf_1_X_015:94 738.766125
96 buf_1_X_015:94 buf_1_X_015:95 738.766125
97 buf_1_X_015:95 buf_1_X_015:96 738.766125
98 buf_1_X_015:96 buf_1_X_015:97 738.766125
99 buf_1_X_015:97 buf_1_X_015:98 738.766125
100 buf_1_X_015:98 buf_1_X_015:99 738.766125
101 buf_1_X_015:99 buf_1_X_015:100 738.766125
102 buf_1_X_015:100 buf_1_X_015:101 738.766125
103 buf_1_X_015:101 buf_1_X_015:102 738.766125
104 buf_1_X_015:102 buf_1_X_015:103 738.766125
105 buf_1_X_015:103 u2:A 0
*END
