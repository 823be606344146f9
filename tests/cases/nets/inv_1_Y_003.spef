// Written by abceff nets -seed 1
// Case net inv_1_Y_003: inv_1 Y driving a comb of fanout 5 in met1
*SPEF "IEEE 1481-1998"
*DESIGN "inv_1_Y_003"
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

*D_NET inv_1_Y_003 97.2051347
*CONN
*I u0:Y O *D sky130_fd_sc_hd__inv_1
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*I u3:B I *D sky130_fd_sc_hd__nand2_1
*I u4:C I *D sky130_fd_sc_hd__nand3_1
*I u5:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 inv_1_Y_003:1 0.392748019
2 inv_1_Y_003:2 0.785496038
3 inv_1_Y_003:3 0.785496038
4 inv_1_Y_003:4 0.785496038
5 inv_1_Y_003:5 0.785496038
6 inv_1_Y_003:6 0.785496038
7 inv_1_Y_003:7 0.785496038
8 inv_1_Y_003:8 0.785496038
9 inv_1_Y_003:9 0.785496038
10 inv_1_Y_003:10 0.785496038
11 inv_1_Y_003:11 0.785496038
12 inv_1_Y_003:12 1.2009026
13 inv_1_Y_003:13 0.830813117
14 inv_1_Y_003:14 0.830813117
15 inv_1_Y_003:15 0.830813117
16 inv_1_Y_003:16 0.830813117
17 inv_1_Y_003:17 0.830813117
18 inv_1_Y_003:18 0.830813117
19 inv_1_Y_003:19 0.830813117
20 inv_1_Y_003:20 0.830813117
21 inv_1_Y_003:21 0.830813117
22 inv_1_Y_003:22 0.830813117
23 inv_1_Y_003:23 0.830813117
24 inv_1_Y_003:24 0.830813117
25 inv_1_Y_003:25 0.415406559
26 inv_1_Y_003:26 0.785496038
27 inv_1_Y_003:27 0.785496038
28 inv_1_Y_003:28 0.785496038
29 inv_1_Y_003:29 0.785496038
30 inv_1_Y_003:30 0.785496038
31 inv_1_Y_003:31 0.785496038
32 inv_1_Y_003:32 0.785496038
33 inv_1_Y_003:33 0.785496038
34 inv_1_Y_003:34 0.785496038
35 inv_1_Y_003:35 0.785496038
36 inv_1_Y_003:36 1.2009026
37 inv_1_Y_003:37 0.830813117
38 inv_1_Y_003:38 0.830813117
39 inv_1_Y_003:39 0.830813117
40 inv_1_Y_003:40 0.830813117
41 inv_1_Y_003:41 0.830813117
42 inv_1_Y_003:42 0.830813117
43 inv_1_Y_003:43 0.830813117
44 inv_1_Y_003:44 0.830813117
45 inv_1_Y_003:45 0.830813117
46 inv_1_Y_003:46 0.830813117
47 inv_1_Y_003:47 0.830813117
48 inv_1_Y_003:48 0.830813117
49 inv_1_Y_003:49 0.415406559
50 inv_1_Y_003:50 0.785496038
51 inv_1_Y_003:51 0.785496038
52 inv_1_Y_003:52 0.785496038
53 inv_1_Y_003:53 0.785496038
54 inv_1_Y_003:54 0.785496038
55 inv_1_Y_003:55 0.785496038
56 inv_1_Y_003:56 0.785496038
57 inv_1_Y_003:57 0.785496038
58 inv_1_Y_003:58 0.785496038
59 inv_1_Y_003:59 0.785496038
60 inv_1_Y_003:60 1.2009026
61 inv_1_Y_003:61 0.830813117
62 inv_1_Y_003:62 0.830813117
63 inv_1_Y_003:63 0.830813117
64 inv_1_Y_003:64 0.830813117
65 inv_1_Y_003:65 0.830813117
66 inv_1_Y_003:66 0.830813117
67 inv_1_Y_003:67 0.830813117
68 inv_1_Y_003:68 0.830813117
69 inv_1_Y_003:69 0.830813117
70 inv_1_Y_003:70 0.830813117
71 inv_1_Y_003:71 0.830813117
72 inv_1_Y_003:72 0.830813117
73 inv_1_Y_003:73 0.415406559
74 inv_1_Y_003:74 0.785496038
75 inv_1_Y_003:75 0.785496038
76 inv_1_Y_003:76 0.785496038
77 inv_1_Y_003:77 0.785496038
78 inv_1_Y_003:78 0.785496038
79 inv_1_Y_003:79 0.785496038
80 inv_1_Y_003:80 0.785496038
81 inv_1_Y_003:81 0.785496038
82 inv_1_Y_003:82 0.785496038
83 inv_1_Y_003:83 0.785496038
84 inv_1_Y_003:84 1.2009026
85 inv_1_Y_003:85 0.830813117
86 inv_1_Y_003:86 0.830813117
87 inv_1_Y_003:87 0.830813117
88 inv_1_Y_003:88 0.830813117
89 inv_1_Y_003:89 0.830813117
90 inv_1_Y_003:90 0.830813117
91 inv_1_Y_003:91 0.830813117
92 inv_1_Y_003:92 0.830813117
93 inv_1_Y_003:93 0.830813117
94 inv_1_Y_003:94 0.830813117
95 inv_1_Y_003:95 0.830813117
96 inv_1_Y_003:96 0.830813117
97 inv_1_Y_003:97 0.415406559
98 inv_1_Y_003:98 0.785496038
99 inv_1_Y_003:99 0.785496038
100 inv_1_Y_003:100 0.785496038
101 inv_1_Y_003:101 0.785496038
102 inv_1_Y_003:102 0.785496038
103 inv_1_Y_003:103 0.785496038
104 inv_1_Y_003:104 0.785496038
105 inv_1_Y_003:105 0.785496038
106 inv_1_Y_003:106 0.785496038
107 inv_1_Y_003:107 0.785496038
108 inv_1_Y_003:108 0.808154578
109 inv_1_Y_003:109 0.830813117
110 inv_1_Y_003:110 0.830813117
111 inv_1_Y_003:111 0.830813117
112 inv_1_Y_003:112 0.830813117
113 inv_1_Y_003:113 0.830813117
114 inv_1_Y_003:114 0.830813117
115 inv_1_Y_003:115 0.830813117
116 inv_1_Y_003:116 0.830813117
117 inv_1_Y_003:117 0.830813117
118 inv_1_Y_003:118 0.830813117
119 inv_1_Y_003:119 0.830813117
120 inv_1_Y_003:120 0.830813117
121 inv_1_Y_003:121 0.415406559
*RES
1 u0:Y inv_1_Y_003:1 0
2 inv_1_Y_003:1 inv_1_Y_003:2 8.27603397
3 inv_1_Y_003:2 inv_1_Y_003:3 8.27603397
4 inv_1_Y_003:3 inv_1_Y_003:4 8.27603397
5 inv_1_Y_003:4 inv_1_Y_003:5 8.27603397
6 inv_1_Y_003:5 inv_1_Y_003:6 8.27603397
7 inv_1_Y_003:6 inv_1_Y_003:7 8.27603397
8 inv_1_Y_003:7 inv_1_Y_003:8 8.27603397
9 inv_1_Y_003:8 inv_1_Y_003:9 8.27603397
10 inv_1_Y_003:9 inv_1_Y_003:10 8.27603397
11 inv_1_Y_003:10 inv_1_Y_003:11 8.27603397
12 inv_1_Y_003:11 inv_1_Y_003:12 8.27603397
13 inv_1_Y_003:12 inv_1_Y_003:13 8.75349747
14 inv_1_Y_003:13 inv_1_Y_003:14 8.75349747
15 inv_1_Y_003:14 inv_1_Y_003:15 8.75349747
16 inv_1_Y_003:15 inv_1_Y_003:16 8.75349747
17 inv_1_Y_003:16 inv_1_Y_003:17 8.75349747
18 inv_1_Y_003:17 inv_1_Y_003:18 8.75349747
19 inv_1_Y_003:18 inv_1_Y_003:19 8.75349747
20 inv_1_Y_003:19 inv_1_Y_003:20 8.75349747
21 inv_1_Y_003:20 inv_1_Y_003:21 8.75349747
22 inv_1_Y_003:21 inv_1_Y_003:22 8.75349747
23 inv_1_Y_003:22 inv_1_Y_003:23 8.75349747
24 inv_1_Y_003:23 inv_1_Y_003:24 8.75349747
25 inv_1_Y_003:24 inv_1_Y_003:25 8.75349747
26 inv_1_Y_003:25 u1:B 0
27 inv_1_Y_003:12 inv_1_Y_003:26 8.27603397
28 inv_1_Y_003:26 inv_1_Y_003:27 8.27603397
29 inv_1_Y_003:27 inv_1_Y_003:28 8.27603397
30 inv_1_Y_003:28 inv_1_Y_003:29 8.27603397
31 inv_1_Y_003:29 inv_1_Y_003:30 8.27603397
32 inv_1_Y_003:30 inv_1_Y_003:31 8.27603397
33 inv_1_Y_003:31 inv_1_Y_003:32 8.27603397
34 inv_1_Y_003:32 inv_1_Y_003:33 8.27603397
35 inv_1_Y_003:33 inv_1_Y_003:34 8.27603397
36 inv_1_Y_003:34 inv_1_Y_003:35 8.27603397
37 inv_1_Y_003:35 inv_1_Y_003:36 8.27603397
38 inv_1_Y_003:36 inv_1_Y_003:37 8.75349747
39 inv_1_Y_003:37 inv_1_Y_003:38 8.75349747
40 inv_1_Y_003:38 inv_1_Y_003:39 8.75349747
41 inv_1_Y_003:39 inv_1_Y_003:40 8.75349747
42 inv_1_Y_003:40 inv_1_Y_003:41 8.75349747
43 inv_1_Y_003:41 inv_1_Y_003:42 8.75349747
44 inv_1_Y_003:42 inv_1_Y_003:43 8.75349747
45 inv_1_Y_003:43 inv_1_Y_003:44 8.75349747
46 inv_1_Y_003:44 inv_1_Y_003:45 8.75349747
47 inv_1_Y_003:45 inv_1_Y_003:46 8.75349747
48 inv_1_Y_003:46 inv_1_Y_003:47 8.75349747
49 inv_1_Y_003:47 inv_1_Y_003:48 8.75349747
50 inv_1_Y_003:48 inv_1_Y_003:49 8.75349747
51 inv_1_Y_003:49 u2:A 0
52 inv_1_Y_003:36 inv_1_Y_003:50 8.27603397
53 inv_1_Y_003:50 inv_1_Y_003:51 8.27603397
54 inv_1_Y_003:51 inv_1_Y_003:52 8.27603397
55 inv_1_Y_003:52 inv_1_Y_003:53 8.27603397
56 inv_1_Y_003:53 inv_1_Y_003:54 8.27603397
57 inv_1_Y_003:54 inv_1_Y_003:55 8.27603397
58 inv_1_Y_003:55 inv_1_Y_003:56 8.27603397
59 inv_1_Y_003:56 inv_1_Y_003:57 8.27603397
60 inv_1_Y_003:57 inv_1_Y_003:58 8.27603397
61 inv_1_Y_003:58 inv_1_Y_003:59 8.27603397
62 inv_1_Y_003:59 inv_1_Y_003:60 8.27603397
63 inv_1_Y_003:60 inv_1_Y_003:61 8.75349747
64 inv_1_Y_003:61 inv_1_Y_003:62 8.75349747
65 inv_1_Y_003:62 inv_1_Y_003:63 8.75349747
66 inv_1_Y_003:63 inv_1_Y_003:64 8.75349747
67 inv_1_Y_003:64 inv_1_Y_003:65 8.75349747
68 inv_1_Y_003:65 inv_1_Y_003:66 8.75349747
69 inv_1_Y_003:66 inv_1_Y_003:67 8.75349747
70 inv_1_Y_003:67 inv_1_Y_003:68 8.75349747
71 inv_1_Y_003:68 inv_1_Y_003:69 8.75349747
72 inv_1_Y_003:69 inv_1_Y_003:70 8.75349747
73 inv_1_Y_003:70 inv_1_Y_003:71 8.75349747
74 inv_1_Y_003:71 inv_1_Y_003:72 8.75349747
75 inv_1_Y_003:72 inv_1_Y_003:73 8.75349747
76 inv_1_Y_003:73 u3:B 0
77 inv_1_Y_003:60 inv_1_Y_003:74 8.27603397
78 inv_1_Y_003:74 inv_1_Y_003:75 8.27603397
79 inv_1_Y_003:75 inv_1_Y_003:76 8.27603397
80 inv_1_Y_003:76 inv_1_Y_003:77 8.27603397
81 inv_1_Y_003:77 inv_1_Y_003:78 8.27603397
82 inv_1_Y_003:78 inv_1_Y_003:79 8.27603397
83 inv_1_Y_003:79 inv_1_Y_003:80 8.27603397
84 inv_1_Y_003:80 inv_1_Y_003:81 8.27603397
85 inv_1_Y_003:81 inv_1_Y_003:82 8.27603397
86 inv_1_Y_003:82 inv_1_Y_003:83 8.27603397
87 inv_1_Y_003:83 inv_1_Y_003:84 8.27603397
88 inv_1_Y_003:84 inv_1_Y_003:85 8.75349747
89 inv_1_Y_003:85 inv_1_Y_003:86 8.75349747
90 inv_1_Y_003:86 inv_1_Y_003:87 8.75349747
91 inv_1_Y_003:87 inv_1_Y_003:88 8.75349747
92 inv_1_Y_003:88 inv_1_Y_003:89 8.75349747
93 inv_1_Y_003:89 inv_1_Y_003:90 8.75349747
94 inv_1_Y_003:90 inv_1_Y_003:91 8.75349747
95 inv_1_Y_003:91 inv_1_Y_003:92 8.75349747
96 inv_1_Y_003:92 inv_1_Y_003:93 8.75349747
97 inv_1_Y_003:93 inv_1_Y_003:94 8.75349747
98 inv_1_Y_003:94 inv_1_Y_003:95 8.75349747
99 inv_1_Y_003:95 inv_1_Y_003:96 8.75349747
100 inv_1_Y_003:96 inv_1_Y_003:97 8.75349747
101 inv_1_Y_003:97 u4:C 0
102 inv_1_Y_003:84 inv_1_Y_003:98 8.27603397
103 inv_1_Y_003:98 inv_1_Y_003:99 8.27603397
104 inv_1_Y_003:99 inv_1_Y_003:100 8.27603397
105 inv_1_Y_003:100 inv_1_Y_003:101 8.27603397
106 inv_1_Y_003:101 inv_1_Y_003:102 8.27603397
107 inv_1_Y_003:102 inv_1_Y_003:103 8.27603397
108 inv_1_Y_003:103 inv_1_Y_003:104 8.27603397
109 inv_1_Y_003:104 inv_1_Y_003:105 8.27603397
110 inv_1_Y_003:105 inv_1_Y_003:106 8.27603397
111 inv_1_Y_003:106 inv_1_Y_003:107 8.27603397
112 inv_1_Y_003:107 inv_1_Y_003:108 8.27603397
113 inv_1_Y_003:108 inv_1_Y_003:109 8.75349747
114 inv_1_Y_003:109 inv_1_Y_003:110 8.75349747
115 inv_1_Y_003:110 inv_1_Y_003:111 8.75349747
116 inv_1_Y_003:111 inv_1_Y_003:112 8.75349747
117 inv_1_Y_003:112 inv_1_Y_003:113 8.75349747
118 inv_1_Y_003:113 inv_1_Y_003:114 8.75349747
119 inv_1_Y_003:114 inv_1_Y_003:115 8.75349747
120 inv_1_Y_003:115 inv_1_Y_003:116 8.75349747
121 inv_1_Y_003:116 inv_1_Y_003:117 8.75349747
122 inv_1_Y_003:117 inv_1_Y_003:118 8.75349747
123 inv_1_Y_003:118 inv_1_Y_003:119 8.75349747
124 inv_1_Y_003:119 inv_1_Y_003:120 8.75349747
125 inv_1_Y_003:120 inv_1_Y_003:121 8.75349747
126 inv_1_Y_003:121 u5:A 0
*END
