// Written by abceff nets -seed 1
// Case net fa_1_SUM_015: fa_1 SUM driving a htree of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_SUM_015"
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

*D_NET fa_1_SUM_015 101.844854
*CONN
*I u0:SUM O *D sky130_fd_sc_hd__fa_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 fa_1_SUM_015:1 0.431545991
2 fa_1_SUM_015:2 0.863091982
3 fa_1_SUM_015:3 0.863091982
4 fa_1_SUM_015:4 0.863091982
5 fa_1_SUM_015:5 0.863091982
6 fa_1_SUM_015:6 0.863091982
7 fa_1_SUM_015:7 0.863091982
8 fa_1_SUM_015:8 0.863091982
9 fa_1_SUM_015:9 0.863091982
10 fa_1_SUM_015:10 0.863091982
11 fa_1_SUM_015:11 0.863091982
12 fa_1_SUM_015:12 0.863091982
13 fa_1_SUM_015:13 0.863091982
14 fa_1_SUM_015:14 0.863091982
15 fa_1_SUM_015:15 0.863091982
16 fa_1_SUM_015:16 0.863091982
17 fa_1_SUM_015:17 0.863091982
18 fa_1_SUM_015:18 0.863091982
19 fa_1_SUM_015:19 0.863091982
20 fa_1_SUM_015:20 0.863091982
21 fa_1_SUM_015:21 0.863091982
22 fa_1_SUM_015:22 0.863091982
23 fa_1_SUM_015:23 0.863091982
24 fa_1_SUM_015:24 0.863091982
25 fa_1_SUM_015:25 0.863091982
26 fa_1_SUM_015:26 0.863091982
27 fa_1_SUM_015:27 0.863091982
28 fa_1_SUM_015:28 0.863091982
29 fa_1_SUM_015:29 0.863091982
30 fa_1_SUM_015:30 0.863091982
31 fa_1_SUM_015:31 0.863091982
32 fa_1_SUM_015:32 0.863091982
33 fa_1_SUM_015:33 0.863091982
34 fa_1_SUM_015:34 0.863091982
35 fa_1_SUM_015:35 0.863091982
36 fa_1_SUM_015:36 0.863091982
37 fa_1_SUM_015:37 0.863091982
38 fa_1_SUM_015:38 0.863091982
39 fa_1_SUM_015:39 0.863091982
40 fa_1_SUM_015:40 0.863091982
41 fa_1_SUM_015:41 0.863091982
42 fa_1_SUM_015:42 0.863091982
43 fa_1_SUM_015:43 0.863091982
44 fa_1_SUM_015:44 0.863091982
45 fa_1_SUM_015:45 0.863091982
46 fa_1_SUM_015:46 0.863091982
47 fa_1_SUM_015:47 0.863091982
48 fa_1_SUM_015:48 0.863091982
49 fa_1_SUM_015:49 0.863091982
50 fa_1_SUM_015:50 0.863091982
51 fa_1_SUM_015:51 0.863091982
52 fa_1_SUM_015:52 0.863091982
53 fa_1_SUM_015:53 0.863091982
54 fa_1_SUM_015:54 0.863091982
55 fa_1_SUM_015:55 0.863091982
56 fa_1_SUM_015:56 0.863091982
57 fa_1_SUM_015:57 0.863091982
58 fa_1_SUM_015:58 0.863091982
59 fa_1_SUM_015:59 0.863091982
60 fa_1_SUM_015:60 1.28025311
61 fa_1_SUM_015:61 0.848707116
62 fa_1_SUM_015:62 0.848707116
63 fa_1_SUM_015:63 0.848707116
64 fa_1_SUM_015:64 0.848707116
65 fa_1_SUM_015:65 0.848707116
66 fa_1_SUM_015:66 0.848707116
67 fa_1_SUM_015:67 0.848707116
68 fa_1_SUM_015:68 0.848707116
69 fa_1_SUM_015:69 0.848707116
70 fa_1_SUM_015:70 0.848707116
71 fa_1_SUM_015:71 0.848707116
72 fa_1_SUM_015:72 0.848707116
73 fa_1_SUM_015:73 0.848707116
74 fa_1_SUM_015:74 0.848707116
75 fa_1_SUM_015:75 0.848707116
76 fa_1_SUM_015:76 0.848707116
77 fa_1_SUM_015:77 0.848707116
78 fa_1_SUM_015:78 0.848707116
79 fa_1_SUM_015:79 0.848707116
80 fa_1_SUM_015:80 0.848707116
81 fa_1_SUM_015:81 0.848707116
82 fa_1_SUM_015:82 0.848707116
83 fa_1_SUM_015:83 0.848707116
84 fa_1_SUM_015:84 0.848707116
85 fa_1_SUM_015:85 0.848707116
86 fa_1_SUM_015:86 0.848707116
87 fa_1_SUM_015:87 0.848707116
88 fa_1_SUM_015:88 0.848707116
89 fa_1_SUM_015:89 0.848707116
90 fa_1_SUM_015:90 0.424353558
91 fa_1_SUM_015:91 0.848707116
92 fa_1_SUM_015:92 0.848707116
93 fa_1_SUM_015:93 0.848707116
94 fa_1_SUM_015:94 0.848707116
95 fa_1_SUM_015:95 0.848707116
96 fa_1_SUM_015:96 0.848707116
97 fa_1_SUM_015:97 0.848707116
98 fa_1_SUM_015:98 0.848707116
99 fa_1_SUM_015:99 0.848707116
100 fa_1_SUM_015:100 0.848707116
101 fa_1_SUM_015:101 0.848707116
102 fa_1_SUM_015:102 0.848707116
103 fa_1_SUM_015:103 0.848707116
104 fa_1_SUM_015:104 0.848707116
105 fa_1_SUM_015:105 0.848707116
106 fa_1_SUM_015:106 0.848707116
107 fa_1_SUM_015:107 0.848707116
108 fa_1_SUM_015:108 0.848707116
109 fa_1_SUM_015:109 0.848707116
110 fa_1_SUM_015:110 0.848707116
111 fa_1_SUM_015:111 0.848707116
112 fa_1_SUM_015:112 0.848707116
113 fa_1_SUM_015:113 0.848707116
114 fa_1_SUM_015:114 0.848707116
115 fa_1_SUM_015:115 0.848707116
116 fa_1_SUM_015:116 0.848707116
117 fa_1_SUM_015:117 0.848707116
118 fa_1_SUM_015:118 0.848707116
119 fa_1_SUM_015:119 0.848707116
120 fa_1_SUM_015:120 0.424353558
*RES
1 u0:SUM fa_1_SUM_015:1 0
2 fa_1_SUM_015:1 fa_1_SUM_015:2 741.155029
3 fa_1_SUM_015:2 fa_1_SUM_015:3 741.155029
4 fa_1_SUM_015:3 fa_1_SUM_015:4 741.155029
5 fa_1_SUM_015:4 fa_1_SUM_015:5 741.155029
6 fa_1_SUM_015:5 fa_1_SUM_015:6 741.155029
7 fa_1_SUM_015:6 fa_1_SUM_015:7 741.155029
8 fa_1_SUM_015:7 fa_1_SUM_015:8 741.155029
9 fa_1_SUM_015:8 fa_1_SUM_015:9 741.155029
10 fa_1_SUM_015:9 fa_1_SUM_015:10 741.155029
11 fa_1_SUM_015:10 fa_1_SUM_015:11 741.155029
12 fa_1_SUM_015:11 fa_1_SUM_015:12 741.155029
13 fa_1_SUM_015:12 fa_1_SUM_015:13 741.155029
14 fa_1_SUM_015:13 fa_1_SUM_015:14 741.155029
15 fa_1_SUM_015:14 fa_1_SUM_015:15 741.155029
16 fa_1_SUM_015:15 fa_1_SUM_015:16 741.155029
17 fa_1_SUM_015:16 fa_1_SUM_015:17 741.155029
18 fa_1_SUM_015:17 fa_1_SUM_015:18 741.155029
19 fa_1_SUM_015:18 fa_1_SUM_015:19 741.155029
20 fa_1_SUM_015:19 fa_1_SUM_015:20 741.155029
21 fa_1_SUM_015:20 fa_1_SUM_015:21 741.155029
22 fa_1_SUM_015:21 fa_1_SUM_015:22 741.155029
23 fa_1_SUM_015:22 fa_1_SUM_015:23 741.155029
24 fa_1_SUM_015:23 fa_1_SUM_015:24 741.155029
25 fa_1_SUM_015:24 fa_1_SUM_015:25 741.155029
26 fa_1_SUM_015:25 fa_1_SUM_015:26 741.155029
27 fa_1_SUM_015:26 fa_1_SUM_015:27 741.155029
28 fa_1_SUM_015:27 fa_1_SUM_015:28 741.155029
29 fa_1_SUM_015:28 fa_1_SUM_015:29 741.155029
30 fa_1_SUM_015:29 fa_1_SUM_015:30 741.155029
31 fa_1_SUM_015:30 fa_1_SUM_015:31 741.155029
32 fa_1_SUM_015:31 fa_1_SUM_015:32 741.155029
33 fa_1_SUM_015:32 fa_1_SUM_015:33 741.155029
34 fa_1_SUM_015:33 fa_1_SUM_015:34 741.155029
35 fa_1_SUM_015:34 fa_1_SUM_015:35 741.155029
36 fa_1_SUM_015:35 fa_1_SUM_015:36 741.155029
37 fa_1_SUM_015:36 fa_1_SUM_015:37 741.155029
38 fa_1_SUM_015:37 fa_1_SUM_015:38 741.155029
39 fa_1_SUM_015:38 fa_1_SUM_015:39 741.155029
40 fa_1_SUM_015:39 fa_1_SUM_015:40 741.155029
41 fa_1_SUM_015:40 fa_1_SUM_015:41 741.155029
42 fa_1_SUM_015:41 fa_1_SUM_015:42 741.155029
43 fa_1_SUM_015:42 fa_1_SUM_015:43 741.155029
44 fa_1_SUM_015:43 fa_1_SUM_015:44 741.155029
45 fa_1_SUM_015:44 fa_1_SUM_015:45 741.155029
46 fa_1_SUM_015:45 fa_1_SUM_015:46 741.155029
47 fa_1_SUM_015:46 fa_1_SUM_015:47 741.155029
48 fa_1_SUM_015:47 fa_1_SUM_015:48 741.155029
49 fa_1_SUM_015:48 fa_1_SUM_015:49 741.155029
50 fa_1_SUM_015:49 fa_1_SUM_015:50 741.155029
51 fa_1_SUM_015:50 fa_1_SUM_015:51 741.155029
52 fa_1_SUM_015:51 fa_1_SUM_015:52 741.155029
53 fa_1_SUM_015:52 fa_1_SUM_015:53 741.155029
54 fa_1_SUM_015:53 fa_1_SUM_015:54 741.155029
55 fa_1_SUM_015:54 fa_1_SUM_015:55 741.155029
56 fa_1_SUM_015:55 fa_1_SUM_015:56 741.155029
57 fa_1_SUM_015:56 fa_1_SUM_015:57 741.155029
58 fa_1_SUM_015:57 fa_1_SUM_015:58 741.155029
59 fa_1_SUM_015:58 fa_1_SUM_015:59 741.155029
60 fa_1_SUM_015:59 fa_1_SUM_015:60 741.155029
61 fa_1_SUM_015:60 fa_1_SUM_015:61 728.802445
62 fa_1_SUM_015:61 fa_1_SUM_015:62 728.802445
63 fa_1_SUM_015:62 fa_1_SUM_015:63 728.802445
64 fa_1_SUM_015:63 fa_1_SUM_015:64 728.802445
65 fa_1_SUM_015:64 fa_1_SUM_015:65 728.802445
66 fa_1_SUM_015:65 fa_1_SUM_015:66 728.802445
67 fa_1_SUM_015:66 fa_1_SUM_015:67 728.802445
68 fa_1_SUM_015:67 fa_1_SUM_015:68 728.802445
69 fa_1_SUM_015:68 fa_1_SUM_015:69 728.802445
70 fa_1_SUM_015:69 fa_1_SUM_015:70 728.802445
71 fa_1_SUM_015:70 fa_1_SUM_015:71 728.802445
72 fa_1_SUM_015:71 fa_1_SUM_015:72 728.802445
73 fa_1_SUM_015:72 fa_1_SUM_015:73 728.802445
74 fa_1_SUM_015:73 fa_1_SUM_015:74 728.802445
75 fa_1_SUM_015:74 fa_1_SUM_015:75 728.802445
76 fa_1_SUM_015:75 fa_1_SUM_015:76 728.802445
77 fa_1_SUM_015:76 fa_1_SUM_015:77 728.802445
78 fa_1_SUM_015:77 fa_1_SUM_015:78 728.802445
79 fa_1_SUM_015:78 fa_1_SUM_015:79 728.802445
80 fa_1_SUM_015:79 fa_1_SUM_015:80 728.802445
81 fa_1_SUM_015:80 fa_1_SUM_015:81 728.802445
82 fa_1_SUM_015:81 fa_1_SUM_015:82 728.802445
83 fa_1_SUM_015:82 fa_1_SUM_015:83 728.802445
84 fa_1_SUM_015:83 fa_1_SUM_015:84 728.802445
85 fa_1_SUM_015:84 fa_1_SUM_015:85 728.802445
86 fa_1_SUM_015:85 fa_1_SUM_015:86 728.802445
87 fa_1_SUM_015:86 fa_1_SUM_015:87 728.802445
88 fa_1_SUM_015:87 fa_1_SUM_015:88 728.802445
89 fa_1_SUM_015:88 fa_1_SUM_015:89 728.802445
90 fa_1_SUM_015:89 fa_1_SUM_015:90 728.802445
91 fa_1_SUM_015:90 u1:B 0
92 fa_1_SUM_015:60 fa_1_SUM_015:91 728.802445
93 fa_1_SUM_015:91 fa_1_SUM_015:92 728.802445
94 fa_1_SUM_015:92 fa_1_SUM_015:93 728.802445
95 fa_1_SUM_015:93 fa_1_SUM_015:94 728.802445
96 fa_1_SUM_015:94 fa_1_SUM_015:95 728.802445
97 fa_1_SUM_015:95 fa_1_SUM_015:96 728.802445
98 fa_1_SUM_015:96 fa_1_SUM_015:97 728.802445
99 fa_1_SUM_015:97 fa_1_SUM_015:98 728.802445
100 fa_1_SUM_015:98 fa_1_SUM_015:99 728.802445
101 fa_1_SUM_015:99 fa_1_SUM_015:100 728.802445
102 fa_1_SUM_015:100 fa_1_SUM_015:101 728.802445
103 fa_1_SUM_015:101 fa_1_SUM_015:102 728.802445
104 fa_1_SUM_015:102 fa_1_SUM_015:103 728.802445
105 fa_1_SUM_015:103 fa_1_SUM_015:104 728.802445
106 fa_1_SUM_015:104 fa_1_SUM_015:105 728.802445
107 fa_1_SUM_015:105 fa_1_SUM_015:106 728.802445
108 fa_1_SUM_015:106 fa_1_SUM_015:107 728.802445
109 fa_1_SUM_015:107 fa_1_SUM_015:108 728.802445
110 fa_1_SUM_015:108 fa_1_SUM_015:109 728.802445
111 fa_1_SUM_015:109 fa_1_SUM_015:110 728.802445
112 fa_1_SUM_015:110 fa_1_SUM_015:111 728.802445
113 fa_1_SUM_015:111 fa_1_SUM_015:112 728.802445
114 fa_1_SUM_015:112 fa_1_SUM_015:113 728.802445
115 fa_1_SUM_015:113 fa_1_SUM_015:114 728.802445
116 fa_1_SUM_015:114 fa_1_SUM_015:115 728.802445
117 fa_1_SUM_015:115 fa_1_SUM_015:116 728.802445
118 fa_1_SUM_015:116 fa_1_SUM_015:117 728.802445
119 fa_1_SUM_015:117 fa_1_SUM_015:118 728.802445
120 fa_1_SUM_015:118 fa_1_SUM_015:119 728.802445
121 fa_1_SUM_015:119 fa_1_SUM_015:120 728.802445
122 fa_1_SUM_015:120 u2:A 0
*END
