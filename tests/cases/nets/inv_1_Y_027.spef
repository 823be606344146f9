// Written by abceff nets -seed 1
// Case net inv_1_Y_027: inv_1 Y driving a htree of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "inv_1_Y_027"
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

*D_NET inv_1_Y_027 104.277546
*CONN
*I u0:Y O *D sky130_fd_sc_hd__inv_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 inv_1_Y_027:1 0.434489776
2 inv_1_Y_027:2 0.868979552
3 inv_1_Y_027:3 0.868979552
4 inv_1_Y_027:4 0.868979552
5 inv_1_Y_027:5 0.868979552
6 inv_1_Y_027:6 0.868979552
7 inv_1_Y_027:7 0.868979552
8 inv_1_Y_027:8 0.868979552
9 inv_1_Y_027:9 0.868979552
10 inv_1_Y_027:10 0.868979552
11 inv_1_Y_027:11 0.868979552
12 inv_1_Y_027:12 0.868979552
13 inv_1_Y_027:13 0.868979552
14 inv_1_Y_027:14 0.868979552
15 inv_1_Y_027:15 0.868979552
16 inv_1_Y_027:16 0.868979552
17 inv_1_Y_027:17 0.868979552
18 inv_1_Y_027:18 0.868979552
19 inv_1_Y_027:19 0.868979552
20 inv_1_Y_027:20 0.868979552
21 inv_1_Y_027:21 0.868979552
22 inv_1_Y_027:22 0.868979552
23 inv_1_Y_027:23 0.868979552
24 inv_1_Y_027:24 0.868979552
25 inv_1_Y_027:25 0.868979552
26 inv_1_Y_027:26 0.868979552
27 inv_1_Y_027:27 0.868979552
28 inv_1_Y_027:28 0.868979552
29 inv_1_Y_027:29 0.868979552
30 inv_1_Y_027:30 0.868979552
31 inv_1_Y_027:31 0.868979552
32 inv_1_Y_027:32 0.868979552
33 inv_1_Y_027:33 0.868979552
34 inv_1_Y_027:34 0.868979552
35 inv_1_Y_027:35 0.868979552
36 inv_1_Y_027:36 0.868979552
37 inv_1_Y_027:37 0.868979552
38 inv_1_Y_027:38 0.868979552
39 inv_1_Y_027:39 0.868979552
40 inv_1_Y_027:40 0.868979552
41 inv_1_Y_027:41 0.868979552
42 inv_1_Y_027:42 0.868979552
43 inv_1_Y_027:43 0.868979552
44 inv_1_Y_027:44 0.868979552
45 inv_1_Y_027:45 0.868979552
46 inv_1_Y_027:46 0.868979552
47 inv_1_Y_027:47 0.868979552
48 inv_1_Y_027:48 0.868979552
49 inv_1_Y_027:49 0.868979552
50 inv_1_Y_027:50 0.868979552
51 inv_1_Y_027:51 0.868979552
52 inv_1_Y_027:52 0.868979552
53 inv_1_Y_027:53 0.868979552
54 inv_1_Y_027:54 0.868979552
55 inv_1_Y_027:55 0.868979552
56 inv_1_Y_027:56 0.868979552
57 inv_1_Y_027:57 0.868979552
58 inv_1_Y_027:58 0.868979552
59 inv_1_Y_027:59 0.868979552
60 inv_1_Y_027:60 0.868979552
61 inv_1_Y_027:61 1.30346933
62 inv_1_Y_027:62 0.868979552
63 inv_1_Y_027:63 0.868979552
64 inv_1_Y_027:64 0.868979552
65 inv_1_Y_027:65 0.868979552
66 inv_1_Y_027:66 0.868979552
67 inv_1_Y_027:67 0.868979552
68 inv_1_Y_027:68 0.868979552
69 inv_1_Y_027:69 0.868979552
70 inv_1_Y_027:70 0.868979552
71 inv_1_Y_027:71 0.868979552
72 inv_1_Y_027:72 0.868979552
73 inv_1_Y_027:73 0.868979552
74 inv_1_Y_027:74 0.868979552
75 inv_1_Y_027:75 0.868979552
76 inv_1_Y_027:76 0.868979552
77 inv_1_Y_027:77 0.868979552
78 inv_1_Y_027:78 0.868979552
79 inv_1_Y_027:79 0.868979552
80 inv_1_Y_027:80 0.868979552
81 inv_1_Y_027:81 0.868979552
82 inv_1_Y_027:82 0.868979552
83 inv_1_Y_027:83 0.868979552
84 inv_1_Y_027:84 0.868979552
85 inv_1_Y_027:85 0.868979552
86 inv_1_Y_027:86 0.868979552
87 inv_1_Y_027:87 0.868979552
88 inv_1_Y_027:88 0.868979552
89 inv_1_Y_027:89 0.868979552
90 inv_1_Y_027:90 0.868979552
91 inv_1_Y_027:91 0.434489776
92 inv_1_Y_027:92 0.868979552
93 inv_1_Y_027:93 0.868979552
94 inv_1_Y_027:94 0.868979552
95 inv_1_Y_027:95 0.868979552
96 inv_1_Y_027:96 0.868979552
97 inv_1_Y_027:97 0.868979552
98 inv_1_Y_027:98 0.868979552
99 inv_1_Y_027:99 0.868979552
100 inv_1_Y_027:100 0.868979552
101 inv_1_Y_027:101 0.868979552
102 inv_1_Y_027:102 0.868979552
103 inv_1_Y_027:103 0.868979552
104 inv_1_Y_027:104 0.868979552
105 inv_1_Y_027:105 0.868979552
106 inv_1_Y_027:106 0.868979552
107 inv_1_Y_027:107 0.868979552
108 inv_1_Y_027:108 0.868979552
109 inv_1_Y_027:109 0.868979552
110 inv_1_Y_027:110 0.868979552
111 inv_1_Y_027:111 0.868979552
112 inv_1_Y_027:112 0.868979552
113 inv_1_Y_027:113 0.868979552
114 inv_1_Y_027:114 0.868979552
115 inv_1_Y_027:115 0.868979552
116 inv_1_Y_027:116 0.868979552
117 inv_1_Y_027:117 0.868979552
118 inv_1_Y_027:118 0.868979552
119 inv_1_Y_027:119 0.868979552
120 inv_1_Y_027:120 0.868979552
121 inv_1_Y_027:121 0.434489776
*RES
1 u0:Y inv_1_Y_027:1 0
2 inv_1_Y_027:1 inv_1_Y_027:2 746.210808
3 inv_1_Y_027:2 inv_1_Y_027:3 746.210808
4 inv_1_Y_027:3 inv_1_Y_027:4 746.210808
5 inv_1_Y_027:4 inv_1_Y_027:5 746.210808
6 inv_1_Y_027:5 inv_1_Y_027:6 746.210808
7 inv_1_Y_027:6 inv_1_Y_027:7 746.210808
8 inv_1_Y_027:7 inv_1_Y_027:8 746.210808
9 inv_1_Y_027:8 inv_1_Y_027:9 746.210808
10 inv_1_Y_027:9 inv_1_Y_027:10 746.210808
11 inv_1_Y_027:10 inv_1_Y_027:11 746.210808
12 inv_1_Y_027:11 inv_1_Y_027:12 746.210808
13 inv_1_Y_027:12 inv_1_Y_027:13 746.210808
14 inv_1_Y_027:13 inv_1_Y_027:14 746.210808
15 inv_1_Y_027:14 inv_1_Y_027:15 746.210808
16 inv_1_Y_027:15 inv_1_Y_027:16 746.210808
17 inv_1_Y_027:16 inv_1_Y_027:17 746.210808
18 inv_1_Y_027:17 inv_1_Y_027:18 746.210808
19 inv_1_Y_027:18 inv_1_Y_027:19 746.210808
20 inv_1_Y_027:19 inv_1_Y_027:20 746.210808
21 inv_1_Y_027:20 inv_1_Y_027:21 746.210808
22 inv_1_Y_027:21 inv_1_Y_027:22 746.210808
23 inv_1_Y_027:22 inv_1_Y_027:23 746.210808
24 inv_1_Y_027:23 inv_1_Y_027:24 746.210808
25 inv_1_Y_027:24 inv_1_Y_027:25 746.210808
26 inv_1_Y_027:25 inv_1_Y_027:26 746.210808
27 inv_1_Y_027:26 inv_1_Y_027:27 746.210808
28 inv_1_Y_027:27 inv_1_Y_027:28 746.210808
29 inv_1_Y_027:28 inv_1_Y_027:29 746.210808
30 inv_1_Y_027:29 inv_1_Y_027:30 746.210808
31 inv_1_Y_027:30 inv_1_Y_027:31 746.210808
32 inv_1_Y_027:31 inv_1_Y_027:32 746.210808
33 inv_1_Y_027:32 inv_1_Y_027:33 746.210808
34 inv_1_Y_027:33 inv_1_Y_027:34 746.210808
35 inv_1_Y_027:34 inv_1_Y_027:35 746.210808
36 inv_1_Y_027:35 inv_1_Y_027:36 746.210808
37 inv_1_Y_027:36 inv_1_Y_027:37 746.210808
38 inv_1_Y_027:37 inv_1_Y_027:38 746.210808
39 inv_1_Y_027:38 inv_1_Y_027:39 746.210808
40 inv_1_Y_027:39 inv_1_Y_027:40 746.210808
41 inv_1_Y_027:40 inv_1_Y_027:41 746.210808
42 inv_1_Y_027:41 inv_1_Y_027:42 746.210808
43 inv_1_Y_027:42 inv_1_Y_027:43 746.210808
44 inv_1_Y_027:43 inv_1_Y_027:44 746.210808
45 inv_1_Y_027:44 inv_1_Y_027:45 746.210808
46 inv_1_Y_027:45 inv_1_Y_027:46 746.210808
47 inv_1_Y_027:46 inv_1_Y_027:47 746.210808
48 inv_1_Y_027:47 inv_1_Y_027:48 746.210808
49 inv_1_Y_027:48 inv_1_Y_027:49 746.210808
50 inv_1_Y_027:49 inv_1_Y_027:50 746.210808
51 inv_1_Y_027:50 inv_1_Y_027:51 746.210808
52 inv_1_Y_027:51 inv_1_Y_027:52 746.210808
53 inv_1_Y_027:52 inv_1_Y_027:53 746.210808
54 inv_1_Y_027:53 inv_1_Y_027:54 746.210808
55 inv_1_Y_027:54 inv_1_Y_027:55 746.210808
56 inv_1_Y_027:55 inv_1_Y_027:56 746.210808
57 inv_1_Y_027:56 inv_1_Y_027:57 746.210808
58 inv_1_Y_027:57 inv_1_Y_027:58 746.210808
59 inv_1_Y_027:58 inv_1_Y_027:59 746.210808
60 inv_1_Y_027:59 inv_1_Y_027:60 746.210808
61 inv_1_Y_027:60 inv_1_Y_027:61 746.210808
62 inv_1_Y_027:61 inv_1_Y_027:62 746.210808
63 inv_1_Y_027:62 inv_1_Y_027:63 746.210808
64 inv_1_Y_027:63 inv_1_Y_027:64 746.210808
65 inv_1_Y_027:64 inv_1_Y_027:65 746.210808
66 inv_1_Y_027:65 inv_1_Y_027:66 746.210808
67 inv_1_Y_027:66 inv_1_Y_027:67 746.210808
68 inv_1_Y_027:67 inv_1_Y_027:68 746.210808
69 inv_1_Y_027:68 inv_1_Y_027:69 746.210808
70 inv_1_Y_027:69 inv_1_Y_027:70 746.210808
71 inv_1_Y_027:70 inv_1_Y_027:71 746.210808
72 inv_1_Y_027:71 inv_1_Y_027:72 746.210808
73 inv_1_Y_027:72 inv_1_Y_027:73 746.210808
74 inv_1_Y_027:73 inv_1_Y_027:74 746.210808
75 inv_1_Y_027:74 inv_1_Y_027:75 746.210808
76 inv_1_Y_027:75 inv_1_Y_027:76 746.210808
77 inv_1_Y_027:76 inv_1_Y_027:77 746.210808
78 inv_1_Y_027:77 inv_1_Y_027:78 746.210808
79 inv_1_Y_027:78 inv_1_Y_027:79 746.210808
80 inv_1_Y_027:79 inv_1_Y_027:80 746.210808
81 inv_1_Y_027:80 inv_1_Y_027:81 746.210808
82 inv_1_Y_027:81 inv_1_Y_027:82 746.210808
83 inv_1_Y_027:82 inv_1_Y_027:83 746.210808
84 inv_1_Y_027:83 inv_1_Y_027:84 746.210808
85 inv_1_Y_027:84 inv_1_Y_027:85 746.210808
86 inv_1_Y_027:85 inv_1_Y_027:86 746.210808
87 inv_1_Y_027:86 inv_1_Y_027:87 746.210808
88 inv_1_Y_027:87 inv_1_Y_027:88 746.210808
89 inv_1_Y_027:88 inv_1_Y_027:89 746.210808
90 inv_1_Y_027:89 inv_1_Y_027:90 746.210808
91 inv_1_Y_027:90 inv_1_Y_027:91 746.210808
92 inv_1_Y_027:91 u1:B 0
93 inv_1_Y_027:61 inv_1_Y_027:92 746.210808
94 inv_1_Y_027:92 inv_1_Y_027:93 746.210808
95 inv_1_Y_027:93 inv_1_Y_027:94 746.210808
96 inv_1_Y_027:94 inv_1_Y_027:95 746.210808
97 inv_1_Y_027:95 inv_1_Y_027:96 746.210808
98 inv_1_Y_027:96 inv_1_Y_027:97 746.210808
99 inv_1_Y_027:97 inv_1_Y_027:98 746.210808
100 inv_1_Y_027:98 inv_1_Y_027:99 746.210808
101 inv_1_Y_027:99 inv_1_Y_027:100 746.210808
102 inv_1_Y_027:100 inv_1_Y_027:101 746.210808
103 inv_1_Y_027:101 inv_1_Y_027:102 746.210808
104 inv_1_Y_027:102 inv_1_Y_027:103 746.210808
105 inv_1_Y_027:103 inv_1_Y_027:104 746.210808
106 inv_1_Y_027:104 inv_1_Y_027:105 746.210808
107 inv_1_Y_027:105 inv_1_Y_027:106 746.210808
108 inv_1_Y_027:106 inv_1_Y_027:107 746.210808
109 inv_1_Y_027:107 inv_1_Y_027:108 746.210808
110 inv_1_Y_027:108 inv_1_Y_027:109 746.210808
111 inv_1_Y_027:109 inv_1_Y_027:110 746.210808
112 inv_1_Y_027:110 inv_1_Y_027:111 746.210808
113 inv_1_Y_027:111 inv_1_Y_027:112 746.210808
114 inv_1_Y_027:112 inv_1_Y_027:113 746.210808
115 inv_1_Y_027:113 inv_1_Y_027:114 746.210808
116 inv_1_Y_027:114 inv_1_Y_027:115 746.210808
117 inv_1_Y_027:115 inv_1_Y_027:116 746.210808
118 inv_1_Y_027:116 inv_1_Y_027:117 746.210808
119 inv_1_Y_027:117 inv_1_Y_027:118 746.210808
120 inv_1_Y_027:118 inv_1_Y_027:119 746.210808
121 inv_1_Y_027:119 inv_1_Y_027:120 746.210808
122 inv_1_Y_027:120 inv_1_Y_027:121 746.210808
123 inv_1_Y_027:121 u2:A 0
*END
