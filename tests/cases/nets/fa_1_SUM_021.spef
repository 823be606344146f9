// Written by abceff nets -seed 1
// Case net fa_1_SUM_021: fa_1 SUM driving a chain of fanout 2 in met2
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_SUM_021"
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

*D_NET fa_1_SUM_021 90.5193617
*CONN
*I u0:SUM O *D sky130_fd_sc_hd__fa_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*I u2:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 fa_1_SUM_021:1 0.383556617
2 fa_1_SUM_021:2 0.767113235
3 fa_1_SUM_021:3 0.767113235
4 fa_1_SUM_021:4 0.767113235
5 fa_1_SUM_021:5 0.767113235
6 fa_1_SUM_021:6 0.767113235
7 fa_1_SUM_021:7 0.767113235
8 fa_1_SUM_021:8 0.767113235
9 fa_1_SUM_021:9 0.767113235
10 fa_1_SUM_021:10 0.767113235
11 fa_1_SUM_021:11 0.767113235
12 fa_1_SUM_021:12 0.767113235
13 fa_1_SUM_021:13 0.767113235
14 fa_1_SUM_021:14 0.767113235
15 fa_1_SUM_021:15 0.767113235
16 fa_1_SUM_021:16 0.767113235
17 fa_1_SUM_021:17 0.767113235
18 fa_1_SUM_021:18 0.767113235
19 fa_1_SUM_021:19 0.767113235
20 fa_1_SUM_021:20 0.767113235
21 fa_1_SUM_021:21 0.767113235
22 fa_1_SUM_021:22 0.767113235
23 fa_1_SUM_021:23 0.767113235
24 fa_1_SUM_021:24 0.767113235
25 fa_1_SUM_021:25 0.767113235
26 fa_1_SUM_021:26 0.767113235
27 fa_1_SUM_021:27 0.767113235
28 fa_1_SUM_021:28 0.767113235
29 fa_1_SUM_021:29 0.767113235
30 fa_1_SUM_021:30 0.767113235
31 fa_1_SUM_021:31 0.767113235
32 fa_1_SUM_021:32 0.767113235
33 fa_1_SUM_021:33 0.767113235
34 fa_1_SUM_021:34 0.767113235
35 fa_1_SUM_021:35 0.767113235
36 fa_1_SUM_021:36 0.767113235
37 fa_1_SUM_021:37 0.767113235
38 fa_1_SUM_021:38 0.767113235
39 fa_1_SUM_021:39 0.767113235
40 fa_1_SUM_021:40 0.767113235
41 fa_1_SUM_021:41 0.767113235
42 fa_1_SUM_021:42 0.767113235
43 fa_1_SUM_021:43 0.767113235
44 fa_1_SUM_021:44 0.767113235
45 fa_1_SUM_021:45 0.767113235
46 fa_1_SUM_021:46 0.767113235
47 fa_1_SUM_021:47 0.767113235
48 fa_1_SUM_021:48 0.767113235
49 fa_1_SUM_021:49 0.767113235
50 fa_1_SUM_021:50 0.767113235
51 fa_1_SUM_021:51 0.767113235
52 fa_1_SUM_021:52 0.767113235
53 fa_1_SUM_021:53 0.767113235
54 fa_1_SUM_021:54 0.767113235
55 fa_1_SUM_021:55 0.767113235
56 fa_1_SUM_021:56 0.767113235
57 fa_1_SUM_021:57 0.767113235
58 fa_1_SUM_021:58 0.767113235
59 fa_1_SUM_021:59 0.767113235
60 fa_1_SUM_021:60 0.767113235
61 fa_1_SUM_021:61 0.767113235
62 fa_1_SUM_021:62 0.767113235
63 fa_1_SUM_021:63 0.767113235
64 fa_1_SUM_021:64 0.767113235
65 fa_1_SUM_021:65 0.767113235
66 fa_1_SUM_021:66 0.767113235
67 fa_1_SUM_021:67 0.767113235
68 fa_1_SUM_021:68 0.767113235
69 fa_1_SUM_021:69 0.767113235
70 fa_1_SUM_021:70 0.767113235
71 fa_1_SUM_021:71 0.767113235
72 fa_1_SUM_021:72 0.767113235
73 fa_1_SUM_021:73 0.767113235
74 fa_1_SUM_021:74 0.767113235
75 fa_1_SUM_021:75 0.767113235
76 fa_1_SUM_021:76 0.767113235
77 fa_1_SUM_021:77 0.767113235
78 fa_1_SUM_021:78 0.767113235
79 fa_1_SUM_021:79 0.767113235
80 fa_1_SUM_021:80 0.767113235
81 fa_1_SUM_021:81 0.767113235
82 fa_1_SUM_021:82 0.767113235
83 fa_1_SUM_021:83 0.767113235
84 fa_1_SUM_021:84 0.767113235
85 fa_1_SUM_021:85 0.767113235
86 fa_1_SUM_021:86 0.767113235
87 fa_1_SUM_021:87 0.767113235
88 fa_1_SUM_021:88 0.767113235
89 fa_1_SUM_021:89 0.767113235
90 fa_1_SUM_021:90 0.767113235
91 fa_1_SUM_021:91 0.767113235
92 fa_1_SUM_021:92 0.767113235
93 fa_1_SUM_021:93 0.767113235
94 fa_1_SUM_021:94 0.767113235
95 fa_1_SUM_021:95 0.767113235
96 fa_1_SUM_021:96 0.767113235
97 fa_1_SUM_021:97 0.767113235
98 fa_1_SUM_021:98 0.767113235
99 fa_1_SUM_021:99 0.767113235
100 fa_1_SUM_021:100 0.767113235
101 fa_1_SUM_021:101 0.767113235
102 fa_1_SUM_021:102 0.767113235
103 fa_1_SUM_021:103 0.767113235
104 fa_1_SUM_021:104 0.767113235
105 fa_1_SUM_021:105 0.767113235
106 fa_1_SUM_021:106 0.767113235
107 fa_1_SUM_021:107 0.767113235
108 fa_1_SUM_021:108 0.767113235
109 fa_1_SUM_021:109 0.767113235
110 fa_1_SUM_021:110 0.767113235
111 fa_1_SUM_021:111 0.767113235
112 fa_1_SUM_021:112 0.767113235
113 fa_1_SUM_021:113 0.767113235
114 fa_1_SUM_021:114 0.767113235
115 fa_1_SUM_021:115 0.767113235
116 fa_1_SUM_021:116 0.767113235
117 fa_1_SUM_021:117 0.767113235
118 fa_1_SUM_021:118 0.767113235
119 fa_1_SUM_021:119 0.383556617
*RES
1 u0:SUM fa_1_SUM_021:1 0
2 fa_1_SUM_021:1 fa_1_SUM_021:2 8.79346793
3 fa_1_SUM_021:2 fa_1_SUM_021:3 8.79346793
4 fa_1_SUM_021:3 fa_1_SUM_021:4 8.79346793
5 fa_1_SUM_021:4 fa_1_SUM_021:5 8.79346793
6 fa_1_SUM_021:5 fa_1_SUM_021:6 8.79346793
7 fa_1_SUM_021:6 fa_1_SUM_021:7 8.79346793
8 fa_1_SUM_021:7 fa_1_SUM_021:8 8.79346793
9 fa_1_SUM_021:8 fa_1_SUM_021:9 8.79346793
10 fa_1_SUM_021:9 fa_1_SUM_021:10 8.79346793
11 fa_1_SUM_021:10 fa_1_SUM_021:11 8.79346793
12 fa_1_SUM_021:11 fa_1_SUM_021:12 8.79346793
13 fa_1_SUM_021:12 fa_1_SUM_021:13 8.79346793
14 fa_1_SUM_021:13 fa_1_SUM_021:14 8.79346793
15 fa_1_SUM_021:14 fa_1_SUM_021:15 8.79346793
16 fa_1_SUM_021:15 fa_1_SUM_021:16 8.79346793
17 fa_1_SUM_021:16 fa_1_SUM_021:17 8.79346793
18 fa_1_SUM_021:17 fa_1_SUM_021:18 8.79346793
19 fa_1_SUM_021:18 fa_1_SUM_021:19 8.79346793
20 fa_1_SUM_021:19 fa_1_SUM_021:20 8.79346793
21 fa_1_SUM_021:20 fa_1_SUM_021:21 8.79346793
22 fa_1_SUM_021:21 fa_1_SUM_021:22 8.79346793
23 fa_1_SUM_021:22 fa_1_SUM_021:23 8.79346793
24 fa_1_SUM_021:23 fa_1_SUM_021:24 8.79346793
25 fa_1_SUM_021:24 fa_1_SUM_021:25 8.79346793
26 fa_1_SUM_021:25 fa_1_SUM_021:26 8.79346793
27 fa_1_SUM_021:26 fa_1_SUM_021:27 8.79346793
28 fa_1_SUM_021:27 fa_1_SUM_021:28 8.79346793
29 fa_1_SUM_021:28 fa_1_SUM_021:29 8.79346793
30 fa_1_SUM_021:29 fa_1_SUM_021:30 8.79346793
31 fa_1_SUM_021:30 fa_1_SUM_021:31 8.79346793
32 fa_1_SUM_021:31 fa_1_SUM_021:32 8.79346793
33 fa_1_SUM_021:32 fa_1_SUM_021:33 8.79346793
34 fa_1_SUM_021:33 fa_1_SUM_021:34 8.79346793
35 fa_1_SUM_021:34 fa_1_SUM_021:35 8.79346793
36 fa_1_SUM_021:35 fa_1_SUM_021:36 8.79346793
37 fa_1_SUM_021:36 fa_1_SUM_021:37 8.79346793
38 fa_1_SUM_021:37 fa_1_SUM_021:38 8.79346793
39 fa_1_SUM_021:38 fa_1_SUM_021:39 8.79346793
40 fa_1_SUM_021:39 fa_1_SUM_021:40 8.79346793
41 fa_1_SUM_021:40 fa_1_SUM_021:41 8.79346793
42 fa_1_SUM_021:41 fa_1_SUM_021:42 8.79346793
43 fa_1_SUM_021:42 fa_1_SUM_021:43 8.79346793
44 fa_1_SUM_021:43 fa_1_SUM_021:44 8.79346793
45 fa_1_SUM_021:44 fa_1_SUM_021:45 8.79346793
46 fa_1_SUM_021:45 fa_1_SUM_021:46 8.79346793
47 fa_1_SUM_021:46 fa_1_SUM_021:47 8.79346793
48 fa_1_SUM_021:47 fa_1_SUM_021:48 8.79346793
49 fa_1_SUM_021:48 fa_1_SUM_021:49 8.79346793
50 fa_1_SUM_021:49 fa_1_SUM_021:50 8.79346793
51 fa_1_SUM_021:50 fa_1_SUM_021:51 8.79346793
52 fa_1_SUM_021:51 fa_1_SUM_021:52 8.79346793
53 fa_1_SUM_021:52 fa_1_SUM_021:53 8.79346793
54 fa_1_SUM_021:53 fa_1_SUM_021:54 8.79346793
55 fa_1_SUM_021:54 fa_1_SUM_021:55 8.79346793
56 fa_1_SUM_021:55 fa_1_SUM_021:56 8.79346793
57 fa_1_SUM_021:56 fa_1_SUM_021:57 8.79346793
58 fa_1_SUM_021:57 fa_1_SUM_021:58 8.79346793
59 fa_1_SUM_021:58 fa_1_SUM_021:59 8.79346793
60 fa_1_SUM_021:59 fa_1_SUM_021:60 8.79346793
61 fa_1_SUM_021:60 u1:A 0
62 fa_1_SUM_021:60 fa_1_SUM_021:61 8.79346793
63 fa_1_SUM_021:61 fa_1_SUM_021:62 8.79346793
64 fa_1_SUM_021:62 fa_1_SUM_021:63 8.79346793
65 fa_1_SUM_021:63 fa_1_SUM_021:64 8.79346793
66 fa_1_SUM_021:64 fa_1_SUM_021:65 8.79346793
67 fa_1_SUM_021:65 fa_1_SUM_021:66 8.79346793
68 fa_1_SUM_021:66 fa_1_SUM_021:67 8.79346793
69 fa_1_SUM_021:67 fa_1_SUM_021:68 8.79346793
70 fa_1_SUM_021:68 fa_1_SUM_021:69 8.79346793
71 fa_1_SUM_021:69 fa_1_SUM_021:70 8.79346793
72 fa_1_SUM_021:70 fa_1_SUM_021:71 8.79346793
73 fa_1_SUM_021:71 fa_1_SUM_021:72 8.79346793
74 fa_1_SUM_021:72 fa_1_SUM_021:73 8.79346793
75 fa_1_SUM_021:73 fa_1_SUM_021:74 8.79346793
76 fa_1_SUM_021:74 fa_1_SUM_021:75 8.79346793
77 fa_1_SUM_021:75 fa_1_SUM_021:76 8.79346793
78 fa_1_SUM_021:76 fa_1_SUM_021:77 8.79346793
79 fa_1_SUM_021:77 fa_1_SUM_021:78 8.79346793
80 fa_1_SUM_021:78 fa_1_SUM_021:79 8.79346793
81 fa_1_SUM_021:79 fa_1_SUM_021:80 8.79346793
82 fa_1_SUM_021:80 fa_1_SUM_021:81 8.79346793
83 fa_1_SUM_021:81 fa_1_SUM_021:82 8.79346793
84 fa_1_SUM_021:82 fa_1_SUM_021:83 8.79346793
85 fa_1_SUM_021:83 fa_1_SUM_021:84 8.79346793
86 fa_1_SUM_021:84 fa_1_SUM_021:85 8.79346793
87 fa_1_SUM_021:85 fa_1_SUM_021:86 8.79346793
88 fa_1_SUM_021:86 fa_1_SUM_021:87 8.79346793
89 fa_1_SUM_021:87 fa_1_SUM_021:88 8.79346793
90 fa_1_SUM_021:88 fa_1_SUM_021:89 8.79346793
91 fa_1_SUM_021:89 fa_1_SUM_021:90 8.79346793
92 fa_1_SUM_021:90 fa_1_SUM_021:91 8.79346793
93 fa_1_SUM_021:91 fa_1_SUM_021:92 8.79346793
94 fa_1_SUM_021:92 fa_1_SUM_021:93 8.79346793
95 fa_1_SUM_021:93 fa_1_SUM_021:94 8.79346793
96 fa_1_SUM_021:94 fa_1_SUM_021:95 8.79346793
97 fa_1_SUM_021:95 fa_1_SUM_021:96 8.79346793
98 fa_1_SUM_021:96 fa_1_SUM_021:97 8.79346793
99 fa_1_SUM_021:97 fa_1_SUM_021:98 8.79346793
100 fa_1_SUM_021:98 fa_1_SUM_021:99 8.79346793
101 fa_1_SUM_021:99 fa_1_SUM_021:100 8.79346793
102 fa_1_SUM_021:100 fa_1_SUM_021:101 8.79346793
103 fa_1_SUM_021:101 fa_1_SUM_021:102 8.79346793
104 fa_1_SUM_021:102 fa_1_SUM_021:103 8.79346793
105 fa_1_SUM_021:103 fa_1_SUM_021:104 8.79346793
106 fa_1_SUM_021:104 fa_1_SUM_021:105 8.79346793
107 fa_1_SUM_021:105 fa_1_SUM_021:106 8.79346793
108 fa_1_SUM_021:106 fa_1_SUM_021:107 8.79346793
109 fa_1_SUM_021:107 fa_1_SUM_021:108 8.79346793
110 fa_1_SUM_021:108 fa_1_SUM_021:109 8.79346793
111 fa_1_SUM_021:109 fa_1_SUM_021:110 8.79346793
112 fa_1_SUM_021:110 fa_1_SUM_021:111 8.79346793
113 fa_1_SUM_021:111 fa_1_SUM_021:112 8.79346793
114 fa_1_SUM_021:112 fa_1_SUM_021:113 8.79346793
115 fa_1_SUM_021:113 fa_1_SUM_021:114 8.79346793
116 fa_1_SUM_021:114 fa_1_SUM_021:115 8.79346793
117 fa_1_SUM_021:115 fa_1_SUM_021:116 8.79346793
118 fa_1_SUM_021:116 fa_1_SUM_021:117 8.79346793
119 fa_1_SUM_021:117 fa_1_SUM_021:118 8.79346793
120 fa_1_SUM_021:118 fa_1_SUM_021:119 8.79346793
121 fa_1_SUM_021:119 u2:B 0
*END
