// Written by abceff nets -seed 1
// Case net fa_1_SUM_006: fa_1 SUM driving a star of fanout 4 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_SUM_006"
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

*D_NET fa_1_SUM_006 104.933238
*CONN
*I u0:SUM O *D sky130_fd_sc_hd__fa_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*I u3:A I *D sky130_fd_sc_hd__xnor2_1
*I u4:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 fa_1_SUM_006:1 1.74888729
2 fa_1_SUM_006:2 0.874443646
3 fa_1_SUM_006:3 0.874443646
4 fa_1_SUM_006:4 0.874443646
5 fa_1_SUM_006:5 0.874443646
6 fa_1_SUM_006:6 0.874443646
7 fa_1_SUM_006:7 0.874443646
8 fa_1_SUM_006:8 0.874443646
9 fa_1_SUM_006:9 0.874443646
10 fa_1_SUM_006:10 0.874443646
11 fa_1_SUM_006:11 0.874443646
12 fa_1_SUM_006:12 0.874443646
13 fa_1_SUM_006:13 0.874443646
14 fa_1_SUM_006:14 0.874443646
15 fa_1_SUM_006:15 0.874443646
16 fa_1_SUM_006:16 0.874443646
17 fa_1_SUM_006:17 0.874443646
18 fa_1_SUM_006:18 0.874443646
19 fa_1_SUM_006:19 0.874443646
20 fa_1_SUM_006:20 0.874443646
21 fa_1_SUM_006:21 0.874443646
22 fa_1_SUM_006:22 0.874443646
23 fa_1_SUM_006:23 0.874443646
24 fa_1_SUM_006:24 0.874443646
25 fa_1_SUM_006:25 0.874443646
26 fa_1_SUM_006:26 0.874443646
27 fa_1_SUM_006:27 0.874443646
28 fa_1_SUM_006:28 0.874443646
29 fa_1_SUM_006:29 0.874443646
30 fa_1_SUM_006:30 0.874443646
31 fa_1_SUM_006:31 0.437221823
32 fa_1_SUM_006:32 0.874443646
33 fa_1_SUM_006:33 0.874443646
34 fa_1_SUM_006:34 0.874443646
35 fa_1_SUM_006:35 0.874443646
36 fa_1_SUM_006:36 0.874443646
37 fa_1_SUM_006:37 0.874443646
38 fa_1_SUM_006:38 0.874443646
39 fa_1_SUM_006:39 0.874443646
40 fa_1_SUM_006:40 0.874443646
41 fa_1_SUM_006:41 0.874443646
42 fa_1_SUM_006:42 0.874443646
43 fa_1_SUM_006:43 0.874443646
44 fa_1_SUM_006:44 0.874443646
45 fa_1_SUM_006:45 0.874443646
46 fa_1_SUM_006:46 0.874443646
47 fa_1_SUM_006:47 0.874443646
48 fa_1_SUM_006:48 0.874443646
49 fa_1_SUM_006:49 0.874443646
50 fa_1_SUM_006:50 0.874443646
51 fa_1_SUM_006:51 0.874443646
52 fa_1_SUM_006:52 0.874443646
53 fa_1_SUM_006:53 0.874443646
54 fa_1_SUM_006:54 0.874443646
55 fa_1_SUM_006:55 0.874443646
56 fa_1_SUM_006:56 0.874443646
57 fa_1_SUM_006:57 0.874443646
58 fa_1_SUM_006:58 0.874443646
59 fa_1_SUM_006:59 0.874443646
60 fa_1_SUM_006:60 0.874443646
61 fa_1_SUM_006:61 0.437221823
62 fa_1_SUM_006:62 0.874443646
63 fa_1_SUM_006:63 0.874443646
64 fa_1_SUM_006:64 0.874443646
65 fa_1_SUM_006:65 0.874443646
66 fa_1_SUM_006:66 0.874443646
67 fa_1_SUM_006:67 0.874443646
68 fa_1_SUM_006:68 0.874443646
69 fa_1_SUM_006:69 0.874443646
70 fa_1_SUM_006:70 0.874443646
71 fa_1_SUM_006:71 0.874443646
72 fa_1_SUM_006:72 0.874443646
73 fa_1_SUM_006:73 0.874443646
74 fa_1_SUM_006:74 0.874443646
75 fa_1_SUM_006:75 0.874443646
76 fa_1_SUM_006:76 0.874443646
77 fa_1_SUM_006:77 0.874443646
78 fa_1_SUM_006:78 0.874443646
79 fa_1_SUM_006:79 0.874443646
80 fa_1_SUM_006:80 0.874443646
81 fa_1_SUM_006:81 0.874443646
82 fa_1_SUM_006:82 0.874443646
83 fa_1_SUM_006:83 0.874443646
84 fa_1_SUM_006:84 0.874443646
85 fa_1_SUM_006:85 0.874443646
86 fa_1_SUM_006:86 0.874443646
87 fa_1_SUM_006:87 0.874443646
88 fa_1_SUM_006:88 0.874443646
89 fa_1_SUM_006:89 0.874443646
90 fa_1_SUM_006:90 0.874443646
91 fa_1_SUM_006:91 0.437221823
92 fa_1_SUM_006:92 0.874443646
93 fa_1_SUM_006:93 0.874443646
94 fa_1_SUM_006:94 0.874443646
95 fa_1_SUM_006:95 0.874443646
96 fa_1_SUM_006:96 0.874443646
97 fa_1_SUM_006:97 0.874443646
98 fa_1_SUM_006:98 0.874443646
99 fa_1_SUM_006:99 0.874443646
100 fa_1_SUM_006:100 0.874443646
101 fa_1_SUM_006:101 0.874443646
102 fa_1_SUM_006:102 0.874443646
103 fa_1_SUM_006:103 0.874443646
104 fa_1_SUM_006:104 0.874443646
105 fa_1_SUM_006:105 0.874443646
106 fa_1_SUM_006:106 0.874443646
107 fa_1_SUM_006:107 0.874443646
108 fa_1_SUM_006:108 0.874443646
109 fa_1_SUM_006:109 0.874443646
110 fa_1_SUM_006:110 0.874443646
111 fa_1_SUM_006:111 0.874443646
112 fa_1_SUM_006:112 0.874443646
113 fa_1_SUM_006:113 0.874443646
114 fa_1_SUM_006:114 0.874443646
115 fa_1_SUM_006:115 0.874443646
116 fa_1_SUM_006:116 0.874443646
117 fa_1_SUM_006:117 0.874443646
118 fa_1_SUM_006:118 0.874443646
119 fa_1_SUM_006:119 0.874443646
120 fa_1_SUM_006:120 0.874443646
121 fa_1_SUM_006:121 0.437221823
*RES
1 u0:SUM fa_1_SUM_006:1 0
2 fa_1_SUM_006:1 fa_1_SUM_006:2 750.90294
3 fa_1_SUM_006:2 fa_1_SUM_006:3 750.90294
4 fa_1_SUM_006:3 fa_1_SUM_006:4 750.90294
5 fa_1_SUM_006:4 fa_1_SUM_006:5 750.90294
6 fa_1_SUM_006:5 fa_1_SUM_006:6 750.90294
7 fa_1_SUM_006:6 fa_1_SUM_006:7 750.90294
8 fa_1_SUM_006:7 fa_1_SUM_006:8 750.90294
9 fa_1_SUM_006:8 fa_1_SUM_006:9 750.90294
10 fa_1_SUM_006:9 fa_1_SUM_006:10 750.90294
11 fa_1_SUM_006:10 fa_1_SUM_006:11 750.90294
12 fa_1_SUM_006:11 fa_1_SUM_006:12 750.90294
13 fa_1_SUM_006:12 fa_1_SUM_006:13 750.90294
14 fa_1_SUM_006:13 fa_1_SUM_006:14 750.90294
15 fa_1_SUM_006:14 fa_1_SUM_006:15 750.90294
16 fa_1_SUM_006:15 fa_1_SUM_006:16 750.90294
17 fa_1_SUM_006:16 fa_1_SUM_006:17 750.90294
18 fa_1_SUM_006:17 fa_1_SUM_006:18 750.90294
19 fa_1_SUM_006:18 fa_1_SUM_006:19 750.90294
20 fa_1_SUM_006:19 fa_1_SUM_006:20 750.90294
21 fa_1_SUM_006:20 fa_1_SUM_006:21 750.90294
22 fa_1_SUM_006:21 fa_1_SUM_006:22 750.90294
23 fa_1_SUM_006:22 fa_1_SUM_006:23 750.90294
24 fa_1_SUM_006:23 fa_1_SUM_006:24 750.90294
25 fa_1_SUM_006:24 fa_1_SUM_006:25 750.90294
26 fa_1_SUM_006:25 fa_1_SUM_006:26 750.90294
27 fa_1_SUM_006:26 fa_1_SUM_006:27 750.90294
28 fa_1_SUM_006:27 fa_1_SUM_006:28 750.90294
29 fa_1_SUM_006:28 fa_1_SUM_006:29 750.90294
30 fa_1_SUM_006:29 fa_1_SUM_006:30 750.90294
31 fa_1_SUM_006:30 fa_1_SUM_006:31 750.90294
32 fa_1_SUM_006:31 u1:A 0
33 fa_1_SUM_006:1 fa_1_SUM_006:32 750.90294
34 fa_1_SUM_006:32 fa_1_SUM_006:33 750.90294
35 fa_1_SUM_006:33 fa_1_SUM_006:34 750.90294
36 fa_1_SUM_006:34 fa_1_SUM_006:35 750.90294
37 fa_1_SUM_006:35 fa_1_SUM_006:36 750.90294
38 fa_1_SUM_006:36 fa_1_SUM_006:37 750.90294
39 fa_1_SUM_006:37 fa_1_SUM_006:38 750.90294
40 fa_1_SUM_006:38 fa_1_SUM_006:39 750.90294
41 fa_1_SUM_006:39 fa_1_SUM_006:40 750.90294
42 fa_1_SUM_006:40 fa_1_SUM_006:41 750.90294
43 fa_1_SUM_006:41 fa_1_SUM_006:42 750.90294
44 fa_1_SUM_006:42 fa_1_SUM_006:43 750.90294
45 fa_1_SUM_006:43 fa_1_SUM_006:44 750.90294
46 fa_1_SUM_006:44 fa_1_SUM_006:45 750.90294
47 fa_1_SUM_006:45 fa_1_SUM_006:46 750.90294
48 fa_1_SUM_006:46 fa_1_SUM_006:47 750.90294
49 fa_1_SUM_006:47 fa_1_SUM_006:48 750.90294
50 fa_1_SUM_006:48 fa_1_SUM_006:49 750.90294
51 fa_1_SUM_006:49 fa_1_SUM_006:50 750.90294
52 fa_1_SUM_006:50 fa_1_SUM_006:51 750.90294
53 fa_1_SUM_006:51 fa_1_SUM_006:52 750.90294
54 fa_1_SUM_006:52 fa_1_SUM_006:53 750.90294
55 fa_1_SUM_006:53 fa_1_SUM_006:54 750.90294
56 fa_1_SUM_006:54 fa_1_SUM_006:55 750.90294
57 fa_1_SUM_006:55 fa_1_SUM_006:56 750.90294
58 fa_1_SUM_006:56 fa_1_SUM_006:57 750.90294
59 fa_1_SUM_006:57 fa_1_SUM_006:58 750.90294
60 fa_1_SUM_006:58 fa_1_SUM_006:59 750.90294
61 fa_1_SUM_006:59 fa_1_SUM_006:60 750.90294
62 fa_1_SUM_006:60 fa_1_SUM_006:61 750.90294
63 fa_1_SUM_006:61 u2:B 0
64 fa_1_SUM_006:1 fa_1_SUM_006:62 750.90294
65 fa_1_SUM_006:62 fa_1_SUM_006:63 750.90294
66 fa_1_SUM_006:63 fa_1_SUM_006:64 750.90294
67 fa_1_SUM_006:64 fa_1_SUM_006:65 750.90294
68 fa_1_SUM_006:65 fa_1_SUM_006:66 750.90294
69 fa_1_SUM_006:66 fa_1_SUM_006:67 750.90294
70 fa_1_SUM_006:67 fa_1_SUM_006:68 750.90294
71 fa_1_SUM_006:68 fa_1_SUM_006:69 750.90294
72 fa_1_SUM_006:69 fa_1_SUM_006:70 750.90294
73 fa_1_SUM_006:70 fa_1_SUM_006:71 750.90294
74 fa_1_SUM_006:71 fa_1_SUM_006:72 750.90294
75 fa_1_SUM_006:72 fa_1_SUM_006:73 750.90294
76 fa_1_SUM_006:73 fa_1_SUM_006:74 750.90294
77 fa_1_SUM_006:74 fa_1_SUM_006:75 750.90294
78 fa_1_SUM_006:75 fa_1_SUM_006:76 750.90294
79 fa_1_SUM_006:76 fa_1_SUM_006:77 750.90294
80 fa_1_SUM_006:77 fa_1_SUM_006:78 750.90294
81 fa_1_SUM_006:78 fa_1_SUM_006:79 750.90294
82 fa_1_SUM_006:79 fa_1_SUM_006:80 750.90294
83 fa_1_SUM_006:80 fa_1_SUM_006:81 750.90294
84 fa_1_SUM_006:81 fa_1_SUM_006:82 750.90294
85 fa_1_SUM_006:82 fa_1_SUM_006:83 750.90294
86 fa_1_SUM_006:83 fa_1_SUM_006:84 750.90294
87 fa_1_SUM_006:84 fa_1_SUM_006:85 750.90294
88 fa_1_SUM_006:85 fa_1_SUM_006:86 750.90294
89 fa_1_SUM_006:86 fa_1_SUM_006:87 750.90294
90 fa_1_SUM_006:87 fa_1_SUM_006:88 750.90294
91 fa_1_SUM_006:88 fa_1_SUM_006:89 750.90294
92 fa_1_SUM_006:89 fa_1_SUM_006:90 750.90294
93 fa_1_SUM_006:90 fa_1_SUM_006:91 750.90294
94 fa_1_SUM_006:91 u3:A 0
95 fa_1_SUM_006:1 fa_1_SUM_006:92 750.90294
96 fa_1_SUM_006:92 fa_1_SUM_006:93 750.90294
97 fa_1_SUM_006:93 fa_1_SUM_006:94 750.90294
98 fa_1_SUM_006:94 fa_1_SUM_006:95 750.90294
99 fa_1_SUM_006:95 fa_1_SUM_006:96 750.90294
100 fa_1_SUM_006:96 fa_1_SUM_006:97 750.90294
101 fa_1_SUM_006:97 fa_1_SUM_006:98 750.90294
102 fa_1_SUM_006:98 fa_1_SUM_006:99 750.90294
103 fa_1_SUM_006:99 fa_1_SUM_006:100 750.90294
104 fa_1_SUM_006:100 fa_1_SUM_006:101 750.90294
105 fa_1_SUM_006:101 fa_1_SUM_006:102 750.90294
106 fa_1_SUM_006:102 fa_1_SUM_006:103 750.90294
107 fa_1_SUM_006:103 fa_1_SUM_006:104 750.90294
108 fa_1_SUM_006:104 fa_1_SUM_006:105 750.90294
109 fa_1_SUM_006:105 fa_1_SUM_006:106 750.90294
110 fa_1_SUM_006:106 fa_1_SUM_006:107 750.90294
111 fa_1_SUM_006:107 fa_1_SUM_006:108 750.90294
112 fa_1_SUM_006:108 fa_1_SUM_006:109 750.90294
113 fa_1_SUM_006:109 fa_1_SUM_006:110 750.90294
114 fa_1_SUM_006:110 fa_1_SUM_006:111 750.90294
115 fa_1_SUM_006:111 fa_1_SUM_006:112 750.90294
116 fa_1_SUM_006:112 fa_1_SUM_006:113 750.90294
117 fa_1_SUM_006:113 fa_1_SUM_006:114 750.90294
118 fa_1_SUM_006:114 fa_1_SUM_006:115 750.90294
119 fa_1_SUM_006:115 fa_1_SUM_006:116 750.90294
120 fa_1_SUM_006:116 fa_1_SUM_006:117 750.90294
121 fa_1_SUM_006:117 fa_1_SUM_006:118 750.90294
122 fa_1_SUM_006:118 fa_1_SUM_006:119 750.90294
123 fa_1_SUM_006:119 fa_1_SUM_006:120 750.90294
124 fa_1_SUM_006:120 fa_1_SUM_006:121 750.90294
125 fa_1_SUM_006:121 u4:A 0
*END
