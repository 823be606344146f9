// Written by abceff nets -seed 1
// Case net fa_1_COUT_018: fa_1 COUT driving a chain of fanout 2 in met1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_COUT_018"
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

*D_NET fa_1_COUT_018 97.8435932
*CONN
*I u0:COUT O *D sky130_fd_sc_hd__fa_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 fa_1_COUT_018:1 0.421739626
2 fa_1_COUT_018:2 0.843479252
3 fa_1_COUT_018:3 0.843479252
4 fa_1_COUT_018:4 0.843479252
5 fa_1_COUT_018:5 0.843479252
6 fa_1_COUT_018:6 0.843479252
7 fa_1_COUT_018:7 0.843479252
8 fa_1_COUT_018:8 0.843479252
9 fa_1_COUT_018:9 0.843479252
10 fa_1_COUT_018:10 0.843479252
11 fa_1_COUT_018:11 0.843479252
12 fa_1_COUT_018:12 0.843479252
13 fa_1_COUT_018:13 0.843479252
14 fa_1_COUT_018:14 0.843479252
15 fa_1_COUT_018:15 0.843479252
16 fa_1_COUT_018:16 0.843479252
17 fa_1_COUT_018:17 0.843479252
18 fa_1_COUT_018:18 0.843479252
19 fa_1_COUT_018:19 0.843479252
20 fa_1_COUT_018:20 0.843479252
21 fa_1_COUT_018:21 0.843479252
22 fa_1_COUT_018:22 0.843479252
23 fa_1_COUT_018:23 0.843479252
24 fa_1_COUT_018:24 0.843479252
25 fa_1_COUT_018:25 0.843479252
26 fa_1_COUT_018:26 0.843479252
27 fa_1_COUT_018:27 0.843479252
28 fa_1_COUT_018:28 0.843479252
29 fa_1_COUT_018:29 0.843479252
30 fa_1_COUT_018:30 0.843479252
31 fa_1_COUT_018:31 0.843479252
32 fa_1_COUT_018:32 0.843479252
33 fa_1_COUT_018:33 0.843479252
34 fa_1_COUT_018:34 0.843479252
35 fa_1_COUT_018:35 0.843479252
36 fa_1_COUT_018:36 0.843479252
37 fa_1_COUT_018:37 0.843479252
38 fa_1_COUT_018:38 0.843479252
39 fa_1_COUT_018:39 0.843479252
40 fa_1_COUT_018:40 0.843479252
41 fa_1_COUT_018:41 0.843479252
42 fa_1_COUT_018:42 0.843479252
43 fa_1_COUT_018:43 0.843479252
44 fa_1_COUT_018:44 0.843479252
45 fa_1_COUT_018:45 0.843479252
46 fa_1_COUT_018:46 0.843479252
47 fa_1_COUT_018:47 0.843479252
48 fa_1_COUT_018:48 0.843479252
49 fa_1_COUT_018:49 0.843479252
50 fa_1_COUT_018:50 0.843479252
51 fa_1_COUT_018:51 0.843479252
52 fa_1_COUT_018:52 0.843479252
53 fa_1_COUT_018:53 0.843479252
54 fa_1_COUT_018:54 0.843479252
55 fa_1_COUT_018:55 0.843479252
56 fa_1_COUT_018:56 0.843479252
57 fa_1_COUT_018:57 0.843479252
58 fa_1_COUT_018:58 0.843479252
59 fa_1_COUT_018:59 0.843479252
60 fa_1_COUT_018:60 0.843479252
61 fa_1_COUT_018:61 0.843479252
62 fa_1_COUT_018:62 0.843479252
63 fa_1_COUT_018:63 0.843479252
64 fa_1_COUT_018:64 0.843479252
65 fa_1_COUT_018:65 0.843479252
66 fa_1_COUT_018:66 0.843479252
67 fa_1_COUT_018:67 0.843479252
68 fa_1_COUT_018:68 0.843479252
69 fa_1_COUT_018:69 0.843479252
70 fa_1_COUT_018:70 0.843479252
71 fa_1_COUT_018:71 0.843479252
72 fa_1_COUT_018:72 0.843479252
73 fa_1_COUT_018:73 0.843479252
74 fa_1_COUT_018:74 0.843479252
75 fa_1_COUT_018:75 0.843479252
76 fa_1_COUT_018:76 0.843479252
77 fa_1_COUT_018:77 0.843479252
78 fa_1_COUT_018:78 0.843479252
79 fa_1_COUT_018:79 0.843479252
80 fa_1_COUT_018:80 0.843479252
81 fa_1_COUT_018:81 0.843479252
82 fa_1_COUT_018:82 0.843479252
83 fa_1_COUT_018:83 0.843479252
84 fa_1_COUT_018:84 0.843479252
85 fa_1_COUT_018:85 0.843479252
86 fa_1_COUT_018:86 0.843479252
87 fa_1_COUT_018:87 0.843479252
88 fa_1_COUT_018:88 0.843479252
89 fa_1_COUT_018:89 0.843479252
90 fa_1_COUT_018:90 0.843479252
91 fa_1_COUT_018:91 0.843479252
92 fa_1_COUT_018:92 0.843479252
93 fa_1_COUT_018:93 0.843479252
94 fa_1_COUT_018:94 0.843479252
95 fa_1_COUT_018:95 0.843479252
96 fa_1_COUT_018:96 0.843479252
97 fa_1_COUT_018:97 0.843479252
98 fa_1_COUT_018:98 0.843479252
99 fa_1_COUT_018:99 0.843479252
100 fa_1_COUT_018:100 0.843479252
101 fa_1_COUT_018:101 0.843479252
102 fa_1_COUT_018:102 0.843479252
103 fa_1_COUT_018:103 0.843479252
104 fa_1_COUT_018:104 0.843479252
105 fa_1_COUT_018:105 0.843479252
106 fa_1_COUT_018:106 0.843479252
107 fa_1_COUT_018:107 0.843479252
108 fa_1_COUT_018:108 0.843479252
109 fa_1_COUT_018:109 0.843479252
110 fa_1_COUT_018:110 0.843479252
111 fa_1_COUT_018:111 0.843479252
112 fa_1_COUT_018:112 0.843479252
113 fa_1_COUT_018:113 0.843479252
114 fa_1_COUT_018:114 0.843479252
115 fa_1_COUT_018:115 0.843479252
116 fa_1_COUT_018:116 0.843479252
117 fa_1_COUT_018:117 0.421739626
*RES
1 u0:COUT fa_1_COUT_018:1 0
2 fa_1_COUT_018:1 fa_1_COUT_018:2 8.88694863
3 fa_1_COUT_018:2 fa_1_COUT_018:3 8.88694863
4 fa_1_COUT_018:3 fa_1_COUT_018:4 8.88694863
5 fa_1_COUT_018:4 fa_1_COUT_018:5 8.88694863
6 fa_1_COUT_018:5 fa_1_COUT_018:6 8.88694863
7 fa_1_COUT_018:6 fa_1_COUT_018:7 8.88694863
8 fa_1_COUT_018:7 fa_1_COUT_018:8 8.88694863
9 fa_1_COUT_018:8 fa_1_COUT_018:9 8.88694863
10 fa_1_COUT_018:9 fa_1_COUT_018:10 8.88694863
11 fa_1_COUT_018:10 fa_1_COUT_018:11 8.88694863
12 fa_1_COUT_018:11 fa_1_COUT_018:12 8.88694863
13 fa_1_COUT_018:12 fa_1_COUT_018:13 8.88694863
14 fa_1_COUT_018:13 fa_1_COUT_018:14 8.88694863
15 fa_1_COUT_018:14 fa_1_COUT_018:15 8.88694863
16 fa_1_COUT_018:15 fa_1_COUT_018:16 8.88694863
17 fa_1_COUT_018:16 fa_1_COUT_018:17 8.88694863
18 fa_1_COUT_018:17 fa_1_COUT_018:18 8.88694863
19 fa_1_COUT_018:18 fa_1_COUT_018:19 8.88694863
20 fa_1_COUT_018:19 fa_1_COUT_018:20 8.88694863
21 fa_1_COUT_018:20 fa_1_COUT_018:21 8.88694863
22 fa_1_COUT_018:21 fa_1_COUT_018:22 8.88694863
23 fa_1_COUT_018:22 fa_1_COUT_018:23 8.88694863
24 fa_1_COUT_018:23 fa_1_COUT_018:24 8.88694863
25 fa_1_COUT_018:24 fa_1_COUT_018:25 8.88694863
26 fa_1_COUT_018:25 fa_1_COUT_018:26 8.88694863
27 fa_1_COUT_018:26 fa_1_COUT_018:27 8.88694863
28 fa_1_COUT_018:27 fa_1_COUT_018:28 8.88694863
29 fa_1_COUT_018:28 fa_1_COUT_018:29 8.88694863
30 fa_1_COUT_018:29 fa_1_COUT_018:30 8.88694863
31 fa_1_COUT_018:30 fa_1_COUT_018:31 8.88694863
32 fa_1_COUT_018:31 fa_1_COUT_018:32 8.88694863
33 fa_1_COUT_018:32 fa_1_COUT_018:33 8.88694863
34 fa_1_COUT_018:33 fa_1_COUT_018:34 8.88694863
35 fa_1_COUT_018:34 fa_1_COUT_018:35 8.88694863
36 fa_1_COUT_018:35 fa_1_COUT_018:36 8.88694863
37 fa_1_COUT_018:36 fa_1_COUT_018:37 8.88694863
38 fa_1_COUT_018:37 fa_1_COUT_018:38 8.88694863
39 fa_1_COUT_018:38 fa_1_COUT_018:39 8.88694863
40 fa_1_COUT_018:39 fa_1_COUT_018:40 8.88694863
41 fa_1_COUT_018:40 fa_1_COUT_018:41 8.88694863
42 fa_1_COUT_018:41 fa_1_COUT_018:42 8.88694863
43 fa_1_COUT_018:42 fa_1_COUT_018:43 8.88694863
44 fa_1_COUT_018:43 fa_1_COUT_018:44 8.88694863
45 fa_1_COUT_018:44 fa_1_COUT_018:45 8.88694863
46 fa_1_COUT_018:45 fa_1_COUT_018:46 8.88694863
47 fa_1_COUT_018:46 fa_1_COUT_018:47 8.88694863
48 fa_1_COUT_018:47 fa_1_COUT_018:48 8.88694863
49 fa_1_COUT_018:48 fa_1_COUT_018:49 8.88694863
50 fa_1_COUT_018:49 fa_1_COUT_018:50 8.88694863
51 fa_1_COUT_018:50 fa_1_COUT_018:51 8.88694863
52 fa_1_COUT_018:51 fa_1_COUT_018:52 8.88694863
53 fa_1_COUT_018:52 fa_1_COUT_018:53 8.88694863
54 fa_1_COUT_018:53 fa_1_COUT_018:54 8.88694863
55 fa_1_COUT_018:54 fa_1_COUT_018:55 8.88694863
56 fa_1_COUT_018:55 fa_1_COUT_018:56 8.88694863
57 fa_1_COUT_018:56 fa_1_COUT_018:57 8.88694863
58 fa_1_COUT_018:57 fa_1_COUT_018:58 8.88694863
59 fa_1_COUT_018:58 fa_1_COUT_018:59 8.88694863
60 fa_1_COUT_018:59 u1:A 0
61 fa_1_COUT_018:59 fa_1_COUT_018:60 8.88694863
62 fa_1_COUT_018:60 fa_1_COUT_018:61 8.88694863
63 fa_1_COUT_018:61 fa_1_COUT_018:62 8.88694863
64 fa_1_COUT_018:62 fa_1_COUT_018:63 8.88694863
65 fa_1_COUT_018:63 fa_1_COUT_018:64 8.88694863
66 fa_1_COUT_018:64 fa_1_COUT_018:65 8.88694863
67 fa_1_COUT_018:65 fa_1_COUT_018:66 8.88694863
68 fa_1_COUT_018:66 fa_1_COUT_018:67 8.88694863
69 fa_1_COUT_018:67 fa_1_COUT_018:68 8.88694863
70 fa_1_COUT_018:68 fa_1_COUT_018:69 8.88694863
71 fa_1_COUT_018:69 fa_1_COUT_018:70 8.88694863
72 fa_1_COUT_018:70 fa_1_COUT_018:71 8.88694863
73 fa_1_COUT_018:71 fa_1_COUT_018:72 8.88694863
74 fa_1_COUT_018:72 fa_1_COUT_018:73 8.88694863
75 fa_1_COUT_018:73 fa_1_COUT_018:74 8.88694863
76 fa_1_COUT_018:74 fa_1_COUT_018:75 8.88694863
77 fa_1_COUT_018:75 fa_1_COUT_018:76 8.88694863
78 fa_1_COUT_018:76 fa_1_COUT_018:77 8.88694863
79 fa_1_COUT_018:77 fa_1_COUT_018:78 8.88694863
80 fa_1_COUT_018:78 fa_1_COUT_018:79 8.88694863
81 fa_1_COUT_018:79 fa_1_COUT_018:80 8.88694863
82 fa_1_COUT_018:80 fa_1_COUT_018:81 8.88694863
83 fa_1_COUT_018:81 fa_1_COUT_018:82 8.88694863
84 fa_1_COUT_018:82 fa_1_COUT_018:83 8.88694863
85 fa_1_COUT_018:83 fa_1_COUT_018:84 8.88694863
86 fa_1_COUT_018:84 fa_1_COUT_018:85 8.88694863
87 fa_1_COUT_018:85 fa_1_COUT_018:86 8.88694863
88 fa_1_COUT_018:86 fa_1_COUT_018:87 8.88694863
89 fa_1_COUT_018:87 fa_1_COUT_018:88 8.88694863
90 fa_1_COUT_018:88 fa_1_COUT_018:89 8.88694863
91 fa_1_COUT_018:89 fa_1_COUT_018:90 8.88694863
92 fa_1_COUT_018:90 fa_1_COUT_018:91 8.88694863
93 fa_1_COUT_018:91 fa_1_COUT_018:92 8.88694863
94 fa_1_COUT_018:92 fa_1_COUT_018:93 8.88694863
95 fa_1_COUT_018:93 fa_1_COUT_018:94 8.88694863
96 fa_1_COUT_018:94 fa_1_COUT_018:95 8.88694863
97 fa_1_COUT_018:95 fa_1_COUT_018:96 8.88694863
98 fa_1_COUT_018:96 fa_1_COUT_018:97 8.88694863
99 fa_1_COUT_018:97 fa_1_COUT_018:98 8.88694863
100 fa_1_COUT_018:98 fa_1_COUT_018:99 8.88694863
101 fa_1_COUT_018:99 fa_1_COUT_018:100 8.88694863
102 fa_1_COUT_018:100 fa_1_COUT_018:101 8.88694863
103 fa_1_COUT_018:101 fa_1_COUT_018:102 8.88694863
104 fa_1_COUT_018:102 fa_1_COUT_018:103 8.88694863
105 fa_1_COUT_018:103 fa_1_COUT_018:104 8.88694863
106 fa_1_COUT_018:104 fa_1_COUT_018:105 8.88694863
107 fa_1_COUT_018:105 fa_1_COUT_018:106 8.88694863
108 fa_1_COUT_018:106 fa_1_COUT_018:107 8.88694863
109 fa_1_COUT_018:107 fa_1_COUT_018:108 8.88694863
110 fa_1_COUT_018:108 fa_1_COUT_018:109 8.88694863
111 fa_1_COUT_018:109 fa_1_COUT_018:110 8.88694863
112 fa_1_COUT_018:110 fa_1_COUT_018:111 8.88694863
113 fa_1_COUT_018:111 fa_1_COUT_018:112 8.88694863
114 fa_1_COUT_018:112 fa_1_COUT_018:113 8.88694863
115 fa_1_COUT_018:113 fa_1_COUT_018:114 8.88694863
116 fa_1_COUT_018:114 fa_1_COUT_018:115 8.88694863
117 fa_1_COUT_018:115 fa_1_COUT_018:116 8.88694863
118 fa_1_COUT_018:116 fa_1_COUT_018:117 8.88694863
119 fa_1_COUT_018:117 u2:B 0
*END
