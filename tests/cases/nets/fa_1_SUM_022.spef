// Written by abceff nets -seed 1
// Case net fa_1_SUM_022: fa_1 SUM driving a chain of fanout 2 in met2
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_SUM_022"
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

*D_NET fa_1_SUM_022 89.6881417
*CONN
*I u0:SUM O *D sky130_fd_sc_hd__fa_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*I u2:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 fa_1_SUM_022:1 0.386586818
2 fa_1_SUM_022:2 0.773173635
3 fa_1_SUM_022:3 0.773173635
4 fa_1_SUM_022:4 0.773173635
5 fa_1_SUM_022:5 0.773173635
6 fa_1_SUM_022:6 0.773173635
7 fa_1_SUM_022:7 0.773173635
8 fa_1_SUM_022:8 0.773173635
9 fa_1_SUM_022:9 0.773173635
10 fa_1_SUM_022:10 0.773173635
11 fa_1_SUM_022:11 0.773173635
12 fa_1_SUM_022:12 0.773173635
13 fa_1_SUM_022:13 0.773173635
14 fa_1_SUM_022:14 0.773173635
15 fa_1_SUM_022:15 0.773173635
16 fa_1_SUM_022:16 0.773173635
17 fa_1_SUM_022:17 0.773173635
18 fa_1_SUM_022:18 0.773173635
19 fa_1_SUM_022:19 0.773173635
20 fa_1_SUM_022:20 0.773173635
21 fa_1_SUM_022:21 0.773173635
22 fa_1_SUM_022:22 0.773173635
23 fa_1_SUM_022:23 0.773173635
24 fa_1_SUM_022:24 0.773173635
25 fa_1_SUM_022:25 0.773173635
26 fa_1_SUM_022:26 0.773173635
27 fa_1_SUM_022:27 0.773173635
28 fa_1_SUM_022:28 0.773173635
29 fa_1_SUM_022:29 0.773173635
30 fa_1_SUM_022:30 0.773173635
31 fa_1_SUM_022:31 0.773173635
32 fa_1_SUM_022:32 0.773173635
33 fa_1_SUM_022:33 0.773173635
34 fa_1_SUM_022:34 0.773173635
35 fa_1_SUM_022:35 0.773173635
36 fa_1_SUM_022:36 0.773173635
37 fa_1_SUM_022:37 0.773173635
38 fa_1_SUM_022:38 0.773173635
39 fa_1_SUM_022:39 0.773173635
40 fa_1_SUM_022:40 0.773173635
41 fa_1_SUM_022:41 0.773173635
42 fa_1_SUM_022:42 0.773173635
43 fa_1_SUM_022:43 0.773173635
44 fa_1_SUM_022:44 0.773173635
45 fa_1_SUM_022:45 0.773173635
46 fa_1_SUM_022:46 0.773173635
47 fa_1_SUM_022:47 0.773173635
48 fa_1_SUM_022:48 0.773173635
49 fa_1_SUM_022:49 0.773173635
50 fa_1_SUM_022:50 0.773173635
51 fa_1_SUM_022:51 0.773173635
52 fa_1_SUM_022:52 0.773173635
53 fa_1_SUM_022:53 0.773173635
54 fa_1_SUM_022:54 0.773173635
55 fa_1_SUM_022:55 0.773173635
56 fa_1_SUM_022:56 0.773173635
57 fa_1_SUM_022:57 0.773173635
58 fa_1_SUM_022:58 0.773173635
59 fa_1_SUM_022:59 0.773173635
60 fa_1_SUM_022:60 0.773173635
61 fa_1_SUM_022:61 0.773173635
62 fa_1_SUM_022:62 0.773173635
63 fa_1_SUM_022:63 0.773173635
64 fa_1_SUM_022:64 0.773173635
65 fa_1_SUM_022:65 0.773173635
66 fa_1_SUM_022:66 0.773173635
67 fa_1_SUM_022:67 0.773173635
68 fa_1_SUM_022:68 0.773173635
69 fa_1_SUM_022:69 0.773173635
70 fa_1_SUM_022:70 0.773173635
71 fa_1_SUM_022:71 0.773173635
72 fa_1_SUM_022:72 0.773173635
73 fa_1_SUM_022:73 0.773173635
74 fa_1_SUM_022:74 0.773173635
75 fa_1_SUM_022:75 0.773173635
76 fa_1_SUM_022:76 0.773173635
77 fa_1_SUM_022:77 0.773173635
78 fa_1_SUM_022:78 0.773173635
79 fa_1_SUM_022:79 0.773173635
80 fa_1_SUM_022:80 0.773173635
81 fa_1_SUM_022:81 0.773173635
82 fa_1_SUM_022:82 0.773173635
83 fa_1_SUM_022:83 0.773173635
84 fa_1_SUM_022:84 0.773173635
85 fa_1_SUM_022:85 0.773173635
86 fa_1_SUM_022:86 0.773173635
87 fa_1_SUM_022:87 0.773173635
88 fa_1_SUM_022:88 0.773173635
89 fa_1_SUM_022:89 0.773173635
90 fa_1_SUM_022:90 0.773173635
91 fa_1_SUM_022:91 0.773173635
92 fa_1_SUM_022:92 0.773173635
93 fa_1_SUM_022:93 0.773173635
94 fa_1_SUM_022:94 0.773173635
95 fa_1_SUM_022:95 0.773173635
96 fa_1_SUM_022:96 0.773173635
97 fa_1_SUM_022:97 0.773173635
98 fa_1_SUM_022:98 0.773173635
99 fa_1_SUM_022:99 0.773173635
100 fa_1_SUM_022:100 0.773173635
101 fa_1_SUM_022:101 0.773173635
102 fa_1_SUM_022:102 0.773173635
103 fa_1_SUM_022:103 0.773173635
104 fa_1_SUM_022:104 0.773173635
105 fa_1_SUM_022:105 0.773173635
106 fa_1_SUM_022:106 0.773173635
107 fa_1_SUM_022:107 0.773173635
108 fa_1_SUM_022:108 0.773173635
109 fa_1_SUM_022:109 0.773173635
110 fa_1_SUM_022:110 0.773173635
111 fa_1_SUM_022:111 0.773173635
112 fa_1_SUM_022:112 0.773173635
113 fa_1_SUM_022:113 0.773173635
114 fa_1_SUM_022:114 0.773173635
115 fa_1_SUM_022:115 0.773173635
116 fa_1_SUM_022:116 0.773173635
117 fa_1_SUM_022:117 0.386586818
*RES
1 u0:SUM fa_1_SUM_022:1 0
2 fa_1_SUM_022:1 fa_1_SUM_022:2 8.86293868
3 fa_1_SUM_022:2 fa_1_SUM_022:3 8.86293868
4 fa_1_SUM_022:3 fa_1_SUM_022:4 8.86293868
5 fa_1_SUM_022:4 fa_1_SUM_022:5 8.86293868
6 fa_1_SUM_022:5 fa_1_SUM_022:6 8.86293868
7 fa_1_SUM_022:6 fa_1_SUM_022:7 8.86293868
8 fa_1_SUM_022:7 fa_1_SUM_022:8 8.86293868
9 fa_1_SUM_022:8 fa_1_SUM_022:9 8.86293868
10 fa_1_SUM_022:9 fa_1_SUM_022:10 8.86293868
11 fa_1_SUM_022:10 fa_1_SUM_022:11 8.86293868
12 fa_1_SUM_022:11 fa_1_SUM_022:12 8.86293868
13 fa_1_SUM_022:12 fa_1_SUM_022:13 8.86293868
14 fa_1_SUM_022:13 fa_1_SUM_022:14 8.86293868
15 fa_1_SUM_022:14 fa_1_SUM_022:15 8.86293868
16 fa_1_SUM_022:15 fa_1_SUM_022:16 8.86293868
17 fa_1_SUM_022:16 fa_1_SUM_022:17 8.86293868
18 fa_1_SUM_022:17 fa_1_SUM_022:18 8.86293868
19 fa_1_SUM_022:18 fa_1_SUM_022:19 8.86293868
20 fa_1_SUM_022:19 fa_1_SUM_022:20 8.86293868
21 fa_1_SUM_022:20 fa_1_SUM_022:21 8.86293868
22 fa_1_SUM_022:21 fa_1_SUM_022:22 8.86293868
23 fa_1_SUM_022:22 fa_1_SUM_022:23 8.86293868
24 fa_1_SUM_022:23 fa_1_SUM_022:24 8.86293868
25 fa_1_SUM_022:24 fa_1_SUM_022:25 8.86293868
26 fa_1_SUM_022:25 fa_1_SUM_022:26 8.86293868
27 fa_1_SUM_022:26 fa_1_SUM_022:27 8.86293868
28 fa_1_SUM_022:27 fa_1_SUM_022:28 8.86293868
29 fa_1_SUM_022:28 fa_1_SUM_022:29 8.86293868
30 fa_1_SUM_022:29 fa_1_SUM_022:30 8.86293868
31 fa_1_SUM_022:30 fa_1_SUM_022:31 8.86293868
32 fa_1_SUM_022:31 fa_1_SUM_022:32 8.86293868
33 fa_1_SUM_022:32 fa_1_SUM_022:33 8.86293868
34 fa_1_SUM_022:33 fa_1_SUM_022:34 8.86293868
35 fa_1_SUM_022:34 fa_1_SUM_022:35 8.86293868
36 fa_1_SUM_022:35 fa_1_SUM_022:36 8.86293868
37 fa_1_SUM_022:36 fa_1_SUM_022:37 8.86293868
38 fa_1_SUM_022:37 fa_1_SUM_022:38 8.86293868
39 fa_1_SUM_022:38 fa_1_SUM_022:39 8.86293868
40 fa_1_SUM_022:39 fa_1_SUM_022:40 8.86293868
41 fa_1_SUM_022:40 fa_1_SUM_022:41 8.86293868
42 fa_1_SUM_022:41 fa_1_SUM_022:42 8.86293868
43 fa_1_SUM_022:42 fa_1_SUM_022:43 8.86293868
44 fa_1_SUM_022:43 fa_1_SUM_022:44 8.86293868
45 fa_1_SUM_022:44 fa_1_SUM_022:45 8.86293868
46 fa_1_SUM_022:45 fa_1_SUM_022:46 8.86293868
47 fa_1_SUM_022:46 fa_1_SUM_022:47 8.86293868
48 fa_1_SUM_022:47 fa_1_SUM_022:48 8.86293868
49 fa_1_SUM_022:48 fa_1_SUM_022:49 8.86293868
50 fa_1_SUM_022:49 fa_1_SUM_022:50 8.86293868
51 fa_1_SUM_022:50 fa_1_SUM_022:51 8.86293868
52 fa_1_SUM_022:51 fa_1_SUM_022:52 8.86293868
53 fa_1_SUM_022:52 fa_1_SUM_022:53 8.86293868
54 fa_1_SUM_022:53 fa_1_SUM_022:54 8.86293868
55 fa_1_SUM_022:54 fa_1_SUM_022:55 8.86293868
56 fa_1_SUM_022:55 fa_1_SUM_022:56 8.86293868
57 fa_1_SUM_022:56 fa_1_SUM_022:57 8.86293868
58 fa_1_SUM_022:57 fa_1_SUM_022:58 8.86293868
59 fa_1_SUM_022:58 fa_1_SUM_022:59 8.86293868
60 fa_1_SUM_022:59 u1:A 0
61 fa_1_SUM_022:59 fa_1_SUM_022:60 8.86293868
62 fa_1_SUM_022:60 fa_1_SUM_022:61 8.86293868
63 fa_1_SUM_022:61 fa_1_SUM_022:62 8.86293868
64 fa_1_SUM_022:62 fa_1_SUM_022:63 8.86293868
65 fa_1_SUM_022:63 fa_1_SUM_022:64 8.86293868
66 fa_1_SUM_022:64 fa_1_SUM_022:65 8.86293868
67 fa_1_SUM_022:65 fa_1_SUM_022:66 8.86293868
68 fa_1_SUM_022:66 fa_1_SUM_022:67 8.86293868
69 fa_1_SUM_022:67 fa_1_SUM_022:68 8.86293868
70 fa_1_SUM_022:68 fa_1_SUM_022:69 8.86293868
71 fa_1_SUM_022:69 fa_1_SUM_022:70 8.86293868
72 fa_1_SUM_022:70 fa_1_SUM_022:71 8.86293868
73 fa_1_SUM_022:71 fa_1_SUM_022:72 8.86293868
74 fa_1_SUM_022:72 fa_1_SUM_022:73 8.86293868
75 fa_1_SUM_022:73 fa_1_SUM_022:74 8.86293868
76 fa_1_SUM_022:74 fa_1_SUM_022:75 8.86293868
77 fa_1_SUM_022:75 fa_1_SUM_022:76 8.86293868
78 fa_1_SUM_022:76 fa_1_SUM_022:77 8.86293868
79 fa_1_SUM_022:77 fa_1_SUM_022:78 8.86293868
80 fa_1_SUM_022:78 fa_1_SUM_022:79 8.86293868
81 fa_1_SUM_022:79 fa_1_SUM_022:80 8.86293868
82 fa_1_SUM_022:80 fa_1_SUM_022:81 8.86293868
83 fa_1_SUM_022:81 fa_1_SUM_022:82 8.86293868
84 fa_1_SUM_022:82 fa_1_SUM_022:83 8.86293868
85 fa_1_SUM_022:83 fa_1_SUM_022:84 8.86293868
86 fa_1_SUM_022:84 fa_1_SUM_022:85 8.86293868
87 fa_1_SUM_022:85 fa_1_SUM_022:86 8.86293868
88 fa_1_SUM_022:86 fa_1_SUM_022:87 8.86293868
89 fa_1_SUM_022:87 fa_1_SUM_022:88 8.86293868
90 fa_1_SUM_022:88 fa_1_SUM_022:89 8.86293868
91 fa_1_SUM_022:89 fa_1_SUM_022:90 8.86293868
92 fa_1_SUM_022:90 fa_1_SUM_022:91 8.86293868
93 fa_1_SUM_022:91 fa_1_SUM_022:92 8.86293868
94 fa_1_SUM_022:92 fa_1_SUM_022:93 8.86293868
95 fa_1_SUM_022:93 fa_1_SUM_022:94 8.86293868
96 fa_1_SUM_022:94 fa_1_SUM_022:95 8.86293868
97 fa_1_SUM_022:95 fa_1_SUM_022:96 8.86293868
98 fa_1_SUM_022:96 fa_1_SUM_022:97 8.86293868
99 fa_1_SUM_022:97 fa_1_SUM_022:98 8.86293868
100 fa_1_SUM_022:98 fa_1_SUM_022:99 8.86293868
101 fa_1_SUM_022:99 fa_1_SUM_022:100 8.86293868
102 fa_1_SUM_022:100 fa_1_SUM_022:101 8.86293868
103 fa_1_SUM_022:101 fa_1_SUM_022:102 8.86293868
104 fa_1_SUM_022:102 fa_1_SUM_022:103 8.86293868
105 fa_1_SUM_022:103 fa_1_SUM_022:104 8.86293868
106 fa_1_SUM_022:104 fa_1_SUM_022:105 8.86293868
107 fa_1_SUM_022:105 fa_1_SUM_022:106 8.86293868
108 fa_1_SUM_022:106 fa_1_SUM_022:107 8.86293868
109 fa_1_SUM_022:107 fa_1_SUM_022:108 8.86293868
110 fa_1_SUM_022:108 fa_1_SUM_022:109 8.86293868
111 fa_1_SUM_022:109 fa_1_SUM_022:110 8.86293868
112 fa_1_SUM_022:110 fa_1_SUM_022:111 8.86293868
113 fa_1_SUM_022:111 fa_1_SUM_022:112 8.86293868
114 fa_1_SUM_022:112 fa_1_SUM_022:113 8.86293868
115 fa_1_SUM_022:113 fa_1_SUM_022:114 8.86293868
116 fa_1_SUM_022:114 fa_1_SUM_022:115 8.86293868
117 fa_1_SUM_022:115 fa_1_SUM_022:116 8.86293868
118 fa_1_SUM_022:116 fa_1_SUM_022:117 8.86293868
119 fa_1_SUM_022:117 u2:B 0
*END
