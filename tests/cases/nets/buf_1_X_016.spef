// Written by abceff nets -seed 1
// Case net buf_1_X_016: buf_1 X driving a comb of fanout 3 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "buf_1_X_016"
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

*D_NET buf_1_X_016 102.537704
*CONN
*I u0:X O *D sky130_fd_sc_hd__buf_1
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*I u3:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 buf_1_X_016:1 0.424586765
2 buf_1_X_016:2 0.849173531
3 buf_1_X_016:3 0.849173531
4 buf_1_X_016:4 0.849173531
5 buf_1_X_016:5 0.849173531
6 buf_1_X_016:6 0.849173531
7 buf_1_X_016:7 0.849173531
8 buf_1_X_016:8 0.849173531
9 buf_1_X_016:9 0.849173531
10 buf_1_X_016:10 0.849173531
11 buf_1_X_016:11 0.849173531
12 buf_1_X_016:12 0.849173531
13 buf_1_X_016:13 0.849173531
14 buf_1_X_016:14 0.849173531
15 buf_1_X_016:15 0.849173531
16 buf_1_X_016:16 0.849173531
17 buf_1_X_016:17 0.849173531
18 buf_1_X_016:18 0.849173531
19 buf_1_X_016:19 0.849173531
20 buf_1_X_016:20 0.849173531
21 buf_1_X_016:21 0.849173531
22 buf_1_X_016:22 0.849173531
23 buf_1_X_016:23 0.849173531
24 buf_1_X_016:24 1.28000422
25 buf_1_X_016:25 0.861661377
26 buf_1_X_016:26 0.861661377
27 buf_1_X_016:27 0.861661377
28 buf_1_X_016:28 0.861661377
29 buf_1_X_016:29 0.861661377
30 buf_1_X_016:30 0.861661377
31 buf_1_X_016:31 0.861661377
32 buf_1_X_016:32 0.861661377
33 buf_1_X_016:33 0.861661377
34 buf_1_X_016:34 0.861661377
35 buf_1_X_016:35 0.861661377
36 buf_1_X_016:36 0.861661377
37 buf_1_X_016:37 0.861661377
38 buf_1_X_016:38 0.861661377
39 buf_1_X_016:39 0.861661377
40 buf_1_X_016:40 0.861661377
41 buf_1_X_016:41 0.430830688
42 buf_1_X_016:42 0.849173531
43 buf_1_X_016:43 0.849173531
44 buf_1_X_016:44 0.849173531
45 buf_1_X_016:45 0.849173531
46 buf_1_X_016:46 0.849173531
47 buf_1_X_016:47 0.849173531
48 buf_1_X_016:48 0.849173531
49 buf_1_X_016:49 0.849173531
50 buf_1_X_016:50 0.849173531
51 buf_1_X_016:51 0.849173531
52 buf_1_X_016:52 0.849173531
53 buf_1_X_016:53 0.849173531
54 buf_1_X_016:54 0.849173531
55 buf_1_X_016:55 0.849173531
56 buf_1_X_016:56 0.849173531
57 buf_1_X_016:57 0.849173531
58 buf_1_X_016:58 0.849173531
59 buf_1_X_016:59 0.849173531
60 buf_1_X_016:60 0.849173531
61 buf_1_X_016:61 0.849173531
62 buf_1_X_016:62 0.849173531
63 buf_1_X_016:63 0.849173531
64 buf_1_X_016:64 1.28000422
65 buf_1_X_016:65 0.861661377
66 buf_1_X_016:66 0.861661377
67 buf_1_X_016:67 0.861661377
68 buf_1_X_016:68 0.861661377
69 buf_1_X_016:69 0.861661377
70 buf_1_X_016:70 0.861661377
71 buf_1_X_016:71 0.861661377
72 buf_1_X_016:72 0.861661377
73 buf_1_X_016:73 0.861661377
74 buf_1_X_016:74 0.861661377
75 buf_1_X_016:75 0.861661377
76 buf_1_X_016:76 0.861661377
77 buf_1_X_016:77 0.861661377
78 buf_1_X_016:78 0.861661377
79 buf_1_X_016:79 0.861661377
80 buf_1_X_016:80 0.861661377
81 buf_1_X_016:81 0.430830688
82 buf_1_X_016:82 0.849173531
83 buf_1_X_016:83 0.849173531
84 buf_1_X_016:84 0.849173531
85 buf_1_X_016:85 0.849173531
86 buf_1_X_016:86 0.849173531
87 buf_1_X_016:87 0.849173531
88 buf_1_X_016:88 0.849173531
89 buf_1_X_016:89 0.849173531
90 buf_1_X_016:90 0.849173531
91 buf_1_X_016:91 0.849173531
92 buf_1_X_016:92 0.849173531
93 buf_1_X_016:93 0.849173531
94 buf_1_X_016:94 0.849173531
95 buf_1_X_016:95 0.849173531
96 buf_1_X_016:96 0.849173531
97 buf_1_X_016:97 0.849173531
98 buf_1_X_016:98 0.849173531
99 buf_1_X_016:99 0.849173531
100 buf_1_X_016:100 0.849173531
101 buf_1_X_016:101 0.849173531
102 buf_1_X_016:102 0.849173531
103 buf_1_X_016:103 0.849173531
104 buf_1_X_016:104 0.855417454
105 buf_1_X_016:105 0.861661377
106 buf_1_X_016:106 0.861661377
107 buf_1_X_016:107 0.861661377
108 buf_1_X_016:108 0.861661377
109 buf_1_X_016:109 0.861661377
110 buf_1_X_016:110 0.861661377
111 buf_1_X_016:111 0.861661377
112 buf_1_X_016:112 0.861661377
113 buf_1_X_016:113 0.861661377
114 buf_1_X_016:114 0.861661377
115 buf_1_X_016:115 0.861661377
116 buf_1_X_016:116 0.861661377
117 buf_1_X_016:117 0.861661377
118 buf_1_X_016:118 0.861661377
119 buf_1_X_016:119 0.861661377
120 buf_1_X_016:120 0.861661377
121 buf_1_X_016:121 0.430830688
*RES
1 u0:X buf_1_X_016:1 0
2 buf_1_X_016:1 buf_1_X_016:2 729.202966
3 buf_1_X_016:2 buf_1_X_016:3 729.202966
4 buf_1_X_016:3 buf_1_X_016:4 729.202966
5 buf_1_X_016:4 buf_1_X_016:5 729.202966
6 buf_1_X_016:5 buf_1_X_016:6 729.202966
7 buf_1_X_016:6 buf_1_X_016:7 729.202966
8 buf_1_X_016:7 buf_1_X_016:8 729.202966
9 buf_1_X_016:8 buf_1_X_016:9 729.202966
10 buf_1_X_016:9 buf_1_X_016:10 729.202966
11 buf_1_X_016:10 buf_1_X_016:11 729.202966
12 buf_1_X_016:11 buf_1_X_016:12 729.202966
13 buf_1_X_016:12 buf_1_X_016:13 729.202966
14 buf_1_X_016:13 buf_1_X_016:14 729.202966
15 buf_1_X_016:14 buf_1_X_016:15 729.202966
16 buf_1_X_016:15 buf_1_X_016:16 729.202966
17 buf_1_X_016:16 buf_1_X_016:17 729.202966
18 buf_1_X_016:17 buf_1_X_016:18 729.202966
19 buf_1_X_016:18 buf_1_X_016:19 729.202966
20 buf_1_X_016:19 buf_1_X_016:20 729.202966
21 buf_1_X_016:20 buf_1_X_016:21 729.202966
22 buf_1_X_016:21 buf_1_X_016:22 729.202966
23 buf_1_X_016:22 buf_1_X_016:23 729.202966
24 buf_1_X_016:23 buf_1_X_016:24 729.202966
25 buf_1_X_016:24 buf_1_X_016:25 739.926539
26 buf_1_X_016:25 buf_1_X_016:26 739.926539
27 buf_1_X_016:26 buf_1_X_016:27 739.926539
28 buf_1_X_016:27 buf_1_X_016:28 739.926539
29 buf_1_X_016:28 buf_1_X_016:29 739.926539
30 buf_1_X_016:29 buf_1_X_016:30 739.926539
31 buf_1_X_016:30 buf_1_X_016:31 739.926539
32 buf_1_X_016:31 buf_1_X_016:32 739.926539
33 buf_1_X_016:32 buf_1_X_016:33 739.926539
34 buf_1_X_016:33 buf_1_X_016:34 739.926539
35 buf_1_X_016:34 buf_1_X_016:35 739.926539
36 buf_1_X_016:35 buf_1_X_016:36 739.926539
37 buf_1_X_016:36 buf_1_X_016:37 739.926539
38 buf_1_X_016:37 buf_1_X_016:38 739.926539
39 buf_1_X_016:38 buf_1_X_016:39 739.926539
40 buf_1_X_016:39 buf_1_X_016:40 739.926539
41 buf_1_X_016:40 buf_1_X_016:41 739.926539
42 buf_1_X_016:41 u1:B 0
43 buf_1_X_016:24 buf_1_X_016:42 729.202966
44 buf_1_X_016:42 buf_1_X_016:43 729.202966
45 buf_1_X_016:43 buf_1_X_016:44 729.202966
46 buf_1_X_016:44 buf_1_X_016:45 729.202966
47 buf_1_X_016:45 buf_1_X_016:46 729.202966
48 buf_1_X_016:46 buf_1_X_016:47 729.202966
49 buf_1_X_016:47 buf_1_X_016:48 729.202966
50 buf_1_X_016:48 buf_1_X_016:49 729.202966
51 buf_1_X_016:49 buf_1_X_016:50 729.202966
52 buf_1_X_016:50 buf_1_X_016:51 729.202966
53 buf_1_X_016:51 buf_1_X_016:52 729.202966
54 buf_1_X_016:52 buf_1_X_016:53 729.202966
55 buf_1_X_016:53 buf_1_X_016:54 729.202966
56 buf_1_X_016:54 buf_1_X_016:55 729.202966
57 buf_1_X_016:55 buf_1_X_016:56 729.202966
58 buf_1_X_016:56 buf_1_X_016:57 729.202966
59 buf_1_X_016:57 buf_1_X_016:58 729.202966
60 buf_1_X_016:58 buf_1_X_016:59 729.202966
61 buf_1_X_016:59 buf_1_X_016:60 729.202966
62 buf_1_X_016:60 buf_1_X_016:61 729.202966
63 buf_1_X_016:61 buf_1_X_016:62 729.202966
64 buf_1_X_016:62 buf_1_X_016:63 729.202966
65 buf_1_X_016:63 buf_1_X_016:64 729.202966
66 buf_1_X_016:64 buf_1_X_016:65 739.926539
67 buf_1_X_016:65 buf_1_X_016:66 739.926539
68 buf_1_X_016:66 buf_1_X_016:67 739.926539
69 buf_1_X_016:67 buf_1_X_016:68 739.926539
70 buf_1_X_016:68 buf_1_X_016:69 739.926539
71 buf_1_X_016:69 buf_1_X_016:70 739.926539
72 buf_1_X_016:70 buf_1_X_016:71 739.926539
73 buf_1_X_016:71 buf_1_X_016:72 739.926539
74 buf_1_X_016:72 buf_1_X_016:73 739.926539
75 buf_1_X_016:73 buf_1_X_016:74 739.926539
76 buf_1_X_016:74 buf_1_X_016:75 739.926539
77 buf_1_X_016:75 buf_1_X_016:76 739.926539
78 buf_1_X_016:76 buf_1_X_016:77 739.926539
79 buf_1_X_016:77 buf_1_X_016:78 739.926539
80 buf_1_X_016:78 buf_1_X_016:79 739.926539
81 buf_1_X_016:79 buf_1_X_016:80 739.926539
82 buf_1_X_016:80 buf_1_X_016:81 739.926539
83 buf_1_X_016:81 u2:A 0
84 buf_1_X_016:64 buf_1_X_016:82 729.202966
85 buf_1_X_016:82 buf_1_X_016:83 729.202966
86 buf_1_X_016:83 buf_1_X_016:84 729.202966
87 buf_1_X_016:84 buf_1_X_016:85 729.202966
88 buf_1_X_016:85 buf_1_X_016:86 729.202966
89 buf_1_X_016:86 buf_1_X_016:87 729.202966
90 buf_1_X_016:87 buf_1_X_016:88 729.202966
91 buf_1_X_016:88 buf_1_X_016:89 729.202966
92 buf_1_X_016:89 buf_1_X_016:90 729.202966
93 buf_1_X_016:90 buf_1_X_016:91 729.202966
94 buf_1_X_016:91 buf_1_X_016:92 729.202966
95 buf_1_X_016:92 buf_1_X_016:93 729.202966
96 buf_1_X_016:93 buf_1_X_016:94 729.202966
97 buf_1_X_016:94 buf_1_X_016:95 729.202966
98 buf_1_X_016:95 buf_1_X_016:96 729.202966
99 buf_1_X_016:96 buf_1_X_016:97 729.202966
100 buf_1_X_016:97 buf_1_X_016:98 729.202966
101 buf_1_X_016:98 buf_1_X_016:99 729.202966
102 buf_1_X_016:99 buf_1_X_016:100 729.202966
103 buf_1_X_016:100 buf_1_X_016:101 729.202966
104 buf_1_X_016:101 buf_1_X_016:102 729.202966
105 buf_1_X_016:102 buf_1_X_016:103 729.202966
106 buf_1_X_016:103 buf_1_X_016:104 729.202966
107 buf_1_X_016:104 buf_1_X_016:105 739.926539
108 buf_1_X_016:105 buf_1_X_016:106 739.926539
109 buf_1_X_016:106 buf_1_X_016:107 739.926539
110 buf_1_X_016:107 buf_1_X_016:108 739.926539
111 buf_1_X_016:108 buf_1_X_016:109 739.926539
112 buf_1_X_016:109 buf_1_X_016:110 739.926539
113 buf_1_X_016:110 buf_1_X_016:111 739.926539
114 buf_1_X_016:111 buf_1_X_016:112 739.926539
115 buf_1_X_016:112 buf_1_X_016:113 739.926539
116 buf_1_X_016:113 buf_1_X_016:114 739.926539
117 buf_1_X_016:114 buf_1_X_016:115 739.926539
118 buf_1_X_016:115 buf_1_X_016:116 739.926539
119 buf_1_X_016:116 buf_1_X_016:117 739.926539
120 buf_1_X_016:117 buf_1_X_016:118 739.926539
121 buf_1_X_016:118 buf_1_X_016:119 739.926539
122 buf_1_X_016:119 buf_1_X_016:120 739.926539
123 buf_1_X_016:120 buf_1_X_016:121 739.926539
124 buf_1_X_016:121 u3:B 0
*END
